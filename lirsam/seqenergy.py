"""The sequencer's own energy per clock cycle, on the kit's transistors, from its routed netlist.

The whole-macro decks cosimulate the sequencer (rtl/seq.sv) as RTL (benches/lib/seq.sp, d_cosim),
so what it draws from VDD is in none of their figures. This module routes the sequencer with the
kit's OpenROAD flow (flow/seqroute.sh, the same make step as flow/seqflow.sh) and simulates the
routed netlist on transistors with the same clock and input waveforms as a whole-macro deck
(lirsam.macro.input_waves):

- every instance of the routed Verilog (results/.../6_final.v) is an X line on the kit's own
  subcircuit (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, .included where it lies), its
  pins by name from the subcircuit's header; fill cells hold no device and are left out (each
  counted in a comment); decap and antenna cells are simulated like any other;
- every net carries its extracted capacitance from 6_final.spef (the net's total: ground and
  coupling capacitance, the coupling taken to VSS); every port the load that flow/constraint.sdc
  gives it (set_load, pF), read from that file, so it stays the one source;
- the cells' supply is one source, VVDD, that feeds nothing else: its current is the
  sequencer's alone (the input pins' drivers, the buf_4 resistances of macro.input_waves, are on
  sources of their own).

The energy of a window is the integral of -VDD * i(VVDD) over it. The run also checks that the
transistor sequencer did what the RTL does: at the end KILL0..16 and SH1..16 at the levels of
macro.kill_sh(env["rep"]), and in every window given (read windows of a selected, active macro)
ARM and PCH_EN above 90% of VDD and BS_N below 10% throughout; a mismatch is an error exit that
names the net.

Readers: read_verilog (module, ports, wires, instances with named connections, assign), read_spef
(each net's total capacitance, *NAME_MAP and the file's units, its connections checked against the
netlist), read_loads (flow/constraint.sdc). What they can't read is an error, never skipped.

Hand bench: `signoff sim signoff/lirsam.toml seqenergy --corner tt` (python3 -m lirsam.seqenergy,
env from macro.env_corner(); --repair K sets REP_EN and REP_COL): the read bench's cycles (reset,
16 reads of the checkerboard, an idle cycle) at 4 ns; prints seq_energy_pj (the mean over the 16
read cycles, each window from edge k to edge k + 1) and cpu_s, the route's and the deck's CPU as
comment lines.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lirsam import macro, spice

ROOT = spice.ROOT
ROUTE_SCRIPT = ROOT / "flow" / "seqroute.sh"
SDC = ROOT / "flow" / "constraint.sdc"
COSIM = ROOT / "benches" / "lib" / "seq.sp"
RESULTS = Path("results") / "ihp-sg13g2" / "seq" / "base"

# the sequencer's inputs in the whole-macro decks (macro.deck, the Xseq line)
SEQ_INPUTS = ("CLK", "RST_N", "CS", "LVL1", "LVL0", "REP_EN", "REP_COL0", "REP_COL1", "REP_COL2",
              "REP_COL3")
# the kit's cells' supply pins, which the routed netlist leaves out: each on the deck's node
SUPPLY_PINS = {"VDD": "VDD", "VSS": "0"}
# cells whose devices are diodes (dantenna, dpantenna) of the kit's diodes.lib, which the corner
# header does not load (fill cells, with no device, are known by their empty subcircuit)
ANTENNA = {"sg13g2_antennanp"}



class SeqEnergyError(ValueError):
    """A file that can't be read, or a netlist the kit's cells can't carry."""


# --- the kit's cells ------------------------------------------------------------------------------

def stdcell_spice() -> Path:
    """The kit's transistor netlists of its standard cells; a missing file is an error."""
    path = spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SeqEnergyError(f"no standard-cell netlist at {path}")
    return path


def diodes_lib() -> Path:
    path = spice.kit_root() / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    if not path.is_file():
        raise SeqEnergyError(f"no diode models at {path} (antenna cells need them)")
    return path


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: int


def read_subckts(path: Path) -> dict[str, Subckt]:
    """Every .subckt of a SPICE file: its pins (continuation lines joined) and its device count."""
    out: dict[str, Subckt] = {}
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cur = None
    for line in lines:
        toks = line.split()
        if not toks or toks[0].startswith("*"):
            continue
        key = toks[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise SeqEnergyError(f"{path}: .subckt {toks[1]} inside .subckt {cur.name}")
            pins = [t for t in toks[2:] if "=" not in t and t.lower() != "params:"]
            cur = Subckt(toks[1], pins, 0)
        elif key == ".ends":
            if cur is None:
                raise SeqEnergyError(f"{path}: .ends outside any .subckt")
            out[cur.name] = cur
            cur = None
        elif cur is not None and not key.startswith("."):
            cur.devices += 1
    if cur is not None:
        raise SeqEnergyError(f"{path}: .subckt {cur.name} has no .ends")
    return out


# --- the routed Verilog netlist ---------------------------------------------------------------------

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str]        # pin -> net (bit name)
    line: int


@dataclass
class Netlist:
    module: str
    ports: dict[str, str]                   # port bit (e.g. 'kill[3]') -> input | output | inout
    wires: list[str]                        # wire bits, in the file's order
    instances: list[Instance] = field(default_factory=list)
    assigns: list[tuple[str, str]] = field(default_factory=list)    # (left, right) bit names

    def nets(self) -> list[str]:
        """Every net bit, ports first."""
        return list(self.ports) + [w for w in self.wires if w not in self.ports]


_TOKEN = re.compile(r"""
    (?P<ws>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]:;,.=])
""", re.X | re.S)


def _tokens(text: str, path) -> list[tuple[str, str, int]]:
    """(kind, text, line) of every token; a character that starts no token is an error."""
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None:
            raise SeqEnergyError(f"{path}:{line}: cannot parse {text[pos:].splitlines()[0][:60]!r}")
        kind = m.lastgroup
        if kind not in ("ws", "comment"):
            out.append((kind, m.group(), line))
        line += m.group().count("\n")
        pos = m.end()
    return out


def _statements(toks, path):
    """Tokens grouped into statements (each up to its ';'; 'endmodule' alone)."""
    stmts, cur = [], []
    for tok in toks:
        if not cur and tok[:2] == ("ident", "endmodule"):
            stmts.append([tok])
            continue
        cur.append(tok)
        if tok[1] == ";":
            stmts.append(cur)
            cur = []
    if cur:
        raise SeqEnergyError(f"{path}:{cur[0][2]}: statement with no ';': "
                             + " ".join(t[1] for t in cur)[:80])
    return stmts


class _Unparsed(Exception):
    pass


class _Reader:
    """A cursor over one statement's tokens."""

    def __init__(self, stmt):
        self.toks, self.i = stmt, 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else ("end", "", 0)

    def take(self, kind=None, text=None):
        tok = self.peek()
        if (kind and tok[0] != kind) or (text is not None and tok[1] != text):
            raise _Unparsed()
        self.i += 1
        return tok

    def accept(self, text):
        if self.peek()[1] == text:
            self.i += 1
            return True
        return False

    def name(self):
        tok = self.peek()
        if tok[0] == "ident":
            self.i += 1
            return tok[1]
        if tok[0] == "escaped":
            self.i += 1
            return tok[1][1:]
        raise _Unparsed()

    def ref(self):
        """A net reference: name, name[index], or a constant (kept as such, refused later)."""
        tok = self.peek()
        if tok[0] == "const":
            self.i += 1
            return ("const", tok[1])
        if tok[0] == "escaped":
            self.i += 1
            return ("net", tok[1][1:], None)
        base = self.take("ident")[1]
        if self.accept("["):
            index = int(self.take("number")[1])
            self.take(text="]")
            return ("net", base, index)
        return ("net", base, None)

    def range(self):
        if self.accept("["):
            msb = int(self.take("number")[1])
            self.take(text=":")
            lsb = int(self.take("number")[1])
            self.take(text="]")
            return msb, lsb
        return None

    def done(self):
        if self.i != len(self.toks):
            raise _Unparsed()


def read_verilog(path: Path) -> Netlist:
    """The routed netlist's one module: ports, wires, cell instances with named connections and
    assign statements (net = net). A statement of any other form, a second module, an undeclared
    net, a constant, a positional or repeated connection is an error naming the file and line."""
    path = Path(path)
    stmts = _statements(_tokens(path.read_text(), path), path)
    module, header_ports = None, []
    decl: dict[str, tuple[str, tuple | None, int]] = {}     # name -> (kind, range, line)
    raw_insts, raw_assigns, ended = [], [], False
    for stmt in stmts:
        line = stmt[0][2]
        text = " ".join(t[1] for t in stmt)
        r = _Reader(stmt)
        try:
            if ended:
                raise SeqEnergyError(f"{path}:{line}: text after endmodule: {text[:80]}")
            head = stmt[0]
            if head[:2] == ("ident", "endmodule"):
                if module is None:
                    raise _Unparsed()
                ended = True
                continue
            if head[:2] == ("ident", "module"):
                if module is not None:
                    raise SeqEnergyError(f"{path}:{line}: a second module; one flat module expected")
                r.take()
                module = r.name()
                if r.accept("("):
                    if not r.accept(")"):
                        header_ports.append(r.name())
                        while r.accept(","):
                            header_ports.append(r.name())
                        r.take(text=")")
                r.take(text=";")
                r.done()
                continue
            if module is None:
                raise _Unparsed()
            if head[0] == "ident" and head[1] in ("input", "output", "inout", "wire"):
                r.take()
                rng = r.range()
                names = [r.name()]
                while r.accept(","):
                    names.append(r.name())
                r.take(text=";")
                r.done()
                for n in names:
                    if n in decl and not (head[1] == "wire" and decl[n][0] != "wire"):
                        raise SeqEnergyError(f"{path}:{line}: {n} declared twice")
                    if n in decl:          # 'wire' after a port's direction: the same net
                        if decl[n][1] != rng:
                            raise SeqEnergyError(f"{path}:{line}: {n} declared with two ranges")
                        continue
                    decl[n] = (head[1], rng, line)
                continue
            if head[:2] == ("ident", "assign"):
                r.take()
                left = r.ref()
                r.take(text="=")
                right = r.ref()
                r.take(text=";")
                r.done()
                raw_assigns.append((left, right, line))
                continue
            if head[0] in ("ident", "escaped"):
                cell = r.name()
                inst = r.name()
                r.take(text="(")
                conns = []
                if not r.accept(")"):
                    while True:
                        if r.peek()[1] != ".":
                            raise SeqEnergyError(f"{path}:{line}: {inst}: a connection not by name: "
                                                 f"{text[:80]}")
                        r.take(text=".")
                        pin = r.name()
                        r.take(text="(")
                        ref = None if r.peek()[1] == ")" else r.ref()
                        r.take(text=")")
                        conns.append((pin, ref))
                        if r.accept(")"):
                            break
                        r.take(text=",")
                r.take(text=";")
                r.done()
                raw_insts.append((cell, inst, conns, line))
                continue
            raise _Unparsed()
        except _Unparsed:
            raise SeqEnergyError(f"{path}:{line}: cannot parse: {text[:100]}") from None
    if module is None:
        raise SeqEnergyError(f"{path}: no module")
    if not ended:
        raise SeqEnergyError(f"{path}: no endmodule")

    def bits(name):
        kind, rng, _ = decl[name]
        if rng is None:
            return [name]
        lo, hi = min(rng), max(rng)
        return [f"{name}[{i}]" for i in range(lo, hi + 1)]

    ports: dict[str, str] = {}
    for p in header_ports:
        if p not in decl or decl[p][0] == "wire":
            raise SeqEnergyError(f"{path}: port {p} has no input or output declaration")
        for b in bits(p):
            ports[b] = decl[p][0]
    for n, (kind, _, line) in decl.items():
        if kind != "wire" and n not in header_ports:
            raise SeqEnergyError(f"{path}:{line}: {kind} {n} is not in the module's port list")
    wires = [b for n, (kind, _, _) in decl.items() if kind == "wire" for b in bits(n)]
    known = set(ports) | set(wires)
    if len(known) != len(ports) + len(wires):
        twice = sorted(b for b in known if (b in ports) + wires.count(b) > 1)
        raise SeqEnergyError(f"{path}: net {twice[0]} is declared twice (an escaped name and a bus bit?)")

    def resolve(ref, line, what):
        if ref[0] == "const":
            raise SeqEnergyError(f"{path}:{line}: {what}: constant {ref[1]} (a routed netlist ties "
                                 "through tie cells; no constant is simulated here)")
        _, base, index = ref
        if base not in decl:
            raise SeqEnergyError(f"{path}:{line}: {what}: net {base} is not declared")
        if index is None:
            if decl[base][1] is not None:
                raise SeqEnergyError(f"{path}:{line}: {what}: the whole bus {base} (bit by bit only)")
            return base
        bit = f"{base}[{index}]"
        if bit not in known:
            raise SeqEnergyError(f"{path}:{line}: {what}: {bit} is outside {base}'s range")
        return bit

    net = Netlist(module, ports, wires)
    names = set()
    for cell, inst, conns, line in raw_insts:
        if inst in names:
            raise SeqEnergyError(f"{path}:{line}: instance {inst} appears twice")
        names.add(inst)
        pins = {}
        for pin, ref in conns:
            if pin in pins:
                raise SeqEnergyError(f"{path}:{line}: {inst}: pin {pin} connected twice")
            if ref is None:
                raise SeqEnergyError(f"{path}:{line}: {inst} ({cell}): pin {pin} is left open")
            pins[pin] = resolve(ref, line, f"{inst}.{pin}")
        net.instances.append(Instance(cell, inst, pins, line))
    for left, right, line in raw_assigns:
        net.assigns.append((resolve(left, line, "assign"), resolve(right, line, "assign")))
    used = {n for i in net.instances for n in i.pins.values()} | {n for a in net.assigns for n in a}
    for w in wires:
        if w not in used and w not in ports:
            raise SeqEnergyError(f"{path}: wire {w} connects nothing")
    return net


def check_cells(netlist: Netlist, subckts: dict[str, Subckt], where="the kit's cell file") -> None:
    """Every instance's cell must have a subcircuit, every pin named must be one of its pins, and
    every pin but the supplies (VDD, VSS: the deck's own) must be connected."""
    for inst in netlist.instances:
        sub = subckts.get(inst.cell)
        if sub is None:
            raise SeqEnergyError(f"line {inst.line}: instance {inst.name}: cell {inst.cell} has no "
                                 f"subcircuit in {where}")
        for pin in inst.pins:
            if pin not in sub.pins:
                raise SeqEnergyError(f"line {inst.line}: instance {inst.name}: pin {pin} is not a pin "
                                     f"of {inst.cell} ({' '.join(sub.pins)})")
            if pin in SUPPLY_PINS:
                raise SeqEnergyError(f"line {inst.line}: instance {inst.name}: supply pin {pin} in "
                                     "the netlist (the reader takes netlists without power pins)")
        missing = [p for p in sub.pins if p not in SUPPLY_PINS and p not in inst.pins]
        if missing:
            raise SeqEnergyError(f"line {inst.line}: instance {inst.name} ({inst.cell}): pin "
                                 f"{', '.join(missing)} not connected")


# --- the SPEF -------------------------------------------------------------------------------------

_C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


@dataclass
class Spef:
    caps: dict[str, float]                          # net -> total capacitance, F
    conns: dict[str, list[tuple[str, str]]]         # net -> [(instance, pin)], ports as ('', port)


def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path: Path) -> Spef:
    """Each *D_NET's total capacitance (in farads, by the file's *C_UNIT) and its *CONN entries,
    names through *NAME_MAP and with SPEF's escapes removed, so that they read as the netlist's
    (rst_sync\\[0\\] -> rst_sync[0]). The total is checked against the sum of the net's *CAP
    entries. An unknown section or line is an error."""
    path = Path(path)
    lines = path.read_text().splitlines()
    name_map: dict[str, str] = {}
    c_unit, delim, bus = None, ":", "[]"
    caps: dict[str, float] = {}
    conns: dict[str, list] = {}
    section, part, cur, cur_sum = None, None, None, 0.0

    def name(tok):
        if tok.startswith("*"):
            if tok[1:] not in name_map:
                raise SeqEnergyError(f"{path}: {tok} is not in the name map")
            return name_map[tok[1:]]
        return _unescape(tok)

    def pin(tok):
        # instance:pin (the delimiter unescaped), or a port
        m = re.fullmatch(r"(.*[^\\])" + re.escape(delim) + r"([^" + re.escape(delim) + r"]+)", tok)
        if m:
            return name(m.group(1)), m.group(2)
        return "", name(tok)

    header = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
              "*DIVIDER", "*T_UNIT", "*R_UNIT", "*L_UNIT"}
    for no, raw in enumerate(lines, 1):
        toks = raw.split()
        if not toks or raw.startswith("//"):
            continue
        key = toks[0]
        where = f"{path}:{no}"
        if section == "net":
            if key in ("*CONN", "*CAP", "*RES"):
                part = key
                continue
            if key == "*END":
                if abs(cur_sum - caps[cur]) > 1e-4 * abs(caps[cur]) + 1e-21:   # 6 digits an entry
                    raise SeqEnergyError(f"{where}: net {cur}: total {caps[cur]:.6g} F but its *CAP "
                                         f"entries add to {cur_sum:.6g} F")
                section, cur = None, None
                continue
            if part == "*CONN" and key in ("*I", "*P") and len(toks) >= 3 and toks[2] in ("I", "O", "B"):
                conns[cur].append(pin(toks[1]))
                continue
            if part == "*CAP" and len(toks) in (3, 4):
                try:
                    cur_sum += float(toks[-1]) * c_unit
                    continue
                except ValueError:
                    pass
            if part == "*RES" and len(toks) == 4:
                try:
                    float(toks[3])
                    continue
                except ValueError:
                    pass
            raise SeqEnergyError(f"{where}: cannot parse in net {cur}: {raw.strip()[:80]}")
        if key in header:
            section = None
            continue
        if key == "*DELIMITER" and len(toks) == 2:
            delim = toks[1]
            section = None
            continue
        if key == "*BUS_DELIMITER":
            bus = "".join(toks[1:])
            if bus != "[]":
                raise SeqEnergyError(f"{where}: bus delimiter {bus!r}; the netlist's is []")
            section = None
            continue
        if key == "*C_UNIT":
            if len(toks) != 3 or toks[2].upper() not in _C_UNITS:
                raise SeqEnergyError(f"{where}: cannot read the capacitance unit: {raw.strip()}")
            c_unit = float(toks[1]) * _C_UNITS[toks[2].upper()]
            section = None
            continue
        if key == "*NAME_MAP":
            section = "map"
            continue
        if key == "*PORTS":
            section = "ports"
            continue
        if key == "*D_NET":
            if c_unit is None:
                raise SeqEnergyError(f"{where}: *D_NET before *C_UNIT")
            if len(toks) != 3:
                raise SeqEnergyError(f"{where}: cannot parse: {raw.strip()[:80]}")
            cur = name(toks[1])
            if cur in caps:
                raise SeqEnergyError(f"{where}: net {cur} appears twice")
            caps[cur] = float(toks[2]) * c_unit
            conns[cur] = []
            cur_sum, part = 0.0, None
            section = "net"
            continue
        if section == "map" and len(toks) == 2 and re.fullmatch(r"\*\d+", key):
            name_map[key[1:]] = _unescape(toks[1])
            continue
        if section == "ports" and len(toks) >= 2 and toks[1] in ("I", "O", "B"):
            continue
        raise SeqEnergyError(f"{where}: cannot parse: {raw.strip()[:80]}")
    if section == "net":
        raise SeqEnergyError(f"{path}: net {cur} has no *END")
    if not caps:
        raise SeqEnergyError(f"{path}: no *D_NET")
    return Spef(caps, conns)


def net_caps(netlist: Netlist, spef: Spef, path="the SPEF") -> dict[str, float]:
    """Each net's SPEF capacitance by the netlist's net name. Nets joined by an assign are one
    wire: the SPEF names one of them. A net (or joined group) of the netlist missing from the
    SPEF, a SPEF net the netlist lacks, or a SPEF connection the netlist does not make is an
    error that names it."""
    parent = {n: n for n in netlist.nets()}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b in netlist.assigns:
        parent[find(a)] = find(b)
    extra = sorted(n for n in spef.caps if n not in parent)
    if extra:
        raise SeqEnergyError(f"{path}: net {extra[0]} is not in the netlist"
                             + (f" (and {len(extra) - 1} more)" if len(extra) > 1 else ""))
    groups: dict[str, list[str]] = {}
    for n in netlist.nets():
        groups.setdefault(find(n), []).append(n)
    for members in groups.values():
        if not any(n in spef.caps for n in members):
            raise SeqEnergyError(f"{path}: net {members[0]} of the netlist is missing"
                                 + (f" (nor is {', '.join(members[1:])}, joined to it by assign)"
                                    if len(members) > 1 else ""))
    by_pin = {(i.name, p): n for i in netlist.instances for p, n in i.pins.items()}
    for n, entries in spef.conns.items():
        for inst, pin in entries:
            if inst == "":
                if pin not in netlist.ports or find(pin) != find(n):
                    raise SeqEnergyError(f"{path}: net {n} connects port {pin}, which the netlist "
                                         "does not")
                continue
            got = by_pin.get((inst, pin))
            if got is None or find(got) != find(n):
                raise SeqEnergyError(f"{path}: net {n} connects {inst}:{pin}, which the netlist "
                                     f"connects to {got}")
    return dict(spef.caps)


# --- the loads of flow/constraint.sdc -------------------------------------------------------------

def read_loads(path: Path, ports) -> dict[str, float]:
    """The set_load of each port (farads; the SDC's unit is the Liberty's pF), from lines
    `set_load VALUE [get_ports PATTERN]` (PATTERN a name, a glob such as kill[*], or a braced list).
    A set_load of any other form, a pattern that matches no port, a port loaded twice, or an
    output with no load is an error."""
    path = Path(path)
    text = re.sub(r"\\\n", " ", path.read_text())
    loads: dict[str, float] = {}
    for no, raw in enumerate(text.splitlines(), 1):
        line = "" if raw.strip().startswith("#") else raw.strip()
        if re.match(r"set_units\b", line) and "-cap" in line:
            raise SeqEnergyError(f"{path}:{no}: set_units for capacitance: only pF is read here")
        if not re.match(r"set_load\b", line):
            continue
        m = re.fullmatch(r"set_load\s+([0-9.eE+-]+)\s+\[get_ports\s+(\{[^}]*\}|[^\s\]]+)\s*\]\s*;?", line)
        if m is None:
            raise SeqEnergyError(f"{path}:{no}: cannot parse: {line}")
        value = float(m.group(1)) * 1e-12
        for pattern in m.group(2).strip("{}").split():
            rx = re.compile(re.escape(pattern).replace(r"\*", ".*").replace(r"\?", "."))
            hit = [p for p in ports if rx.fullmatch(p) or rx.fullmatch(p.split("[")[0])]
            if not hit:
                raise SeqEnergyError(f"{path}:{no}: set_load on {pattern}: no such port")
            for p in hit:
                if p in loads:
                    raise SeqEnergyError(f"{path}:{no}: port {p} has a second set_load")
                loads[p] = value
    missing = [p for p, d in ports.items() if d == "output" and p not in loads]
    if missing:
        raise SeqEnergyError(f"{path}: no set_load for output {', '.join(missing)}")
    return loads


# --- the deck ---------------------------------------------------------------------------------------

def pin_name(bit: str) -> str:
    """A port bit as the macro names the net: kill[3] -> KILL3, rst_n -> RST_N."""
    m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?", bit)
    if m is None:
        raise SeqEnergyError(f"port {bit!r}: not a name the macro's decks can carry")
    return m.group(1).upper() + (m.group(2) or "")


def cosim_pins(path: Path = COSIM) -> list[str]:
    """The pins of seq_cosim (benches/lib/seq.sp), the sequencer as the whole-macro decks hold it."""
    subs = read_subckts(path)
    if "seq_cosim" not in subs:
        raise SeqEnergyError(f"{path}: no .subckt seq_cosim")
    return subs["seq_cosim"].pins


def _node_names(netlist: Netlist) -> dict[str, str]:
    """A SPICE node for every net: ports by the macro's names, inner nets w_<name>; two nets on
    one node name (ngspice ignores case) is an error."""
    out, seen = {}, {}
    for n in netlist.nets():
        node = pin_name(n) if n in netlist.ports else "w_" + re.sub(r"[^A-Za-z0-9_]", "_", n)
        key = node.lower()
        if key in seen:
            raise SeqEnergyError(f"nets {seen[key]} and {n} would share the node {node}")
        seen[key] = n
        out[n] = node
    return out


def input_sources(input_lines, pins):
    """The given PWL source lines (macro.input_waves) of the sequencer's input pins only: each
    entry is a source on the pin, or a source on PIN_drv with a resistor from PIN_drv to the pin.
    Every input pin needs exactly one; an entry of another form is an error."""
    out, found = [], {}
    for entry in input_lines:
        rows = [r.split() for r in entry.splitlines() if r.strip()]
        if len(rows) == 1 and rows[0][0][:1].upper() == "V" and len(rows[0]) >= 4:
            pin = rows[0][1]
        elif (len(rows) == 2 and rows[0][0][:1].upper() == "V" and rows[1][0][:1].upper() == "R"
              and len(rows[1]) == 4 and rows[1][1] == rows[0][1] and rows[0][1] == rows[1][2] + "_drv"):
            pin = rows[1][2]
        else:
            raise SeqEnergyError(f"an input line of unknown form: {entry[:80]!r}")
        if pin.upper() not in pins:
            continue
        if pin.upper() in found:
            raise SeqEnergyError(f"two sources for the sequencer's input {pin}")
        found[pin.upper()] = entry
        out.append(entry)
    missing = [p for p in pins if p not in found]
    if missing:
        raise SeqEnergyError(f"no source line for the sequencer's input {', '.join(missing)}")
    return out


def saves() -> list[str]:
    """What the run keeps: the supply current and the outputs that cycle_energies checks."""
    nets = ["ARM", "PCH_EN", "BS_N"] + list(macro.kill_sh(None))
    return ["i(vvdd)"] + [f"v({n.lower()})" for n in nets]


def _fmt_f(c: float) -> str:
    return f"{c * 1e15:.6g}f"


def deck(env, results: Path, input_lines, tstop: float, windows, name="seqenergy") -> str:
    """A transient deck of the routed sequencer in RESULTS (6_final.v, 6_final.spef) on the kit's
    transistors, with the corner of env["header"], the inputs of INPUT_LINES (only the sequencer's
    pins kept), the loads of flow/constraint.sdc and its supply on VVDD alone, run to TSTOP; the
    WINDOWS (t0, t1) must lie inside the run. Waveforms to NAME.dat in the run's folder."""
    results = Path(results)
    for t0, t1 in windows:
        if not 0 <= t0 < t1 <= tstop:
            raise SeqEnergyError(f"window {t0:.4g}-{t1:.4g} s is not inside the run (0-{tstop:.4g} s)")
    verilog, spef_path = results / "6_final.v", results / "6_final.spef"
    for f in (verilog, spef_path):
        if not f.is_file():
            raise SeqEnergyError(f"no {f}")
    netlist = read_verilog(verilog)
    cells = stdcell_spice()
    subckts = read_subckts(cells)
    check_cells(netlist, subckts, str(cells))
    caps = net_caps(netlist, read_spef(spef_path), str(spef_path))
    loads = read_loads(SDC, netlist.ports)
    pins = {pin_name(p): d for p, d in netlist.ports.items()}
    want = cosim_pins()
    if sorted(pins) != sorted(want):
        raise SeqEnergyError(f"{verilog}: ports {sorted(pins)} are not seq_cosim's {sorted(want)}")
    inputs = sorted(p for p, d in pins.items() if d == "input")
    if inputs != sorted(SEQ_INPUTS):
        raise SeqEnergyError(f"{verilog}: inputs {inputs} are not the sequencer's {sorted(SEQ_INPUTS)}")
    node = _node_names(netlist)
    vdd = env["vdd"]

    L = [f"* seqenergy: the routed sequencer ({verilog}) on the kit's transistors,",
         f"* its wire capacitance from {spef_path.name}, its loads from flow/constraint.sdc",
         "* windows (s): " + " ".join(f"{t0:.6g}-{t1:.6g}" for t0, t1 in windows),
         f".include {env['header']}",
         f".include {cells}"]
    if any(i.cell in ANTENNA for i in netlist.instances):
        L.append(f"* antenna cells: their diodes (dantenna, dpantenna) from the kit's models")
        L.append(f".include {diodes_lib()}")
    L.append("* the cells' one supply: its current is the sequencer's alone")
    L.append(f"VVDD VDD 0 {vdd:.6g}")
    fill = {}
    L.append(f"* {len(netlist.instances)} cells of {verilog.name}, each on the kit's subcircuit, "
             "pins in its header's order")
    inst_seen = {}
    for inst in netlist.instances:
        sub = subckts[inst.cell]
        if sub.devices == 0:
            fill[inst.cell] = fill.get(inst.cell, 0) + 1
            continue
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst.name)
        if xname.lower() in inst_seen:
            raise SeqEnergyError(f"instances {inst_seen[xname.lower()]} and {inst.name} would share "
                                 f"the name {xname}")
        inst_seen[xname.lower()] = inst.name
        conn = [SUPPLY_PINS[p] if p in SUPPLY_PINS else node[inst.pins[p]] for p in sub.pins]
        L.append(f"{xname} {' '.join(conn)} {inst.cell}")
    for cell, count in sorted(fill.items()):
        L.append(f"* {count} x {cell}: no device in the kit's subcircuit, left out")
    for k, (a, b) in enumerate(netlist.assigns):
        L.append(f"* assign {a} = {b}: one net")
        L.append(f"VASSIGN{k} {node[a]} {node[b]} 0")
    L.append(f"* wire capacitance of each net ({spef_path.name}: its total, coupling taken to VSS)")
    for k, (n, c) in enumerate(sorted(caps.items())):
        L.append(f"CW{k} {node[n]} 0 {_fmt_f(c)}")
    L.append("* the loads the macro puts on the sequencer's pins (flow/constraint.sdc, set_load);")
    L.append("* an input's load (CLK's) is charged by its outside driver, not from VVDD")
    for p, c in loads.items():
        L.append(f"CL{pin_name(p)} {pin_name(p)} 0 {_fmt_f(c)}")
    L.append("* inputs: the whole-macro deck's sources of the sequencer's pins (macro.input_waves)")
    L += input_sources(input_lines, SEQ_INPUTS)
    sv = saves()
    L += [".option klu",
          ".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=7",
          "save " + " ".join(sv),
          # a 100 ps step limit (the print step): the read cycles' mean within 0.1% of a 10 ps
          # limit's at tt (0.3022 pJ both; 2,359 time points against 9,298, half the CPU); a
          # 1 ns limit took more CPU for fewer points (rejected steps at the edges)
          f"tran 100p {tstop:.6g}",
          f"wrdata {name}.dat " + " ".join(sv),
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


# --- route, run, energies -------------------------------------------------------------------------

def route(folder: Path) -> Path:
    """The sequencer routed in FOLDER by flow/seqroute.sh (no DRC, no STA); returns the results
    folder. A failed flow, or a missing 6_final.v or 6_final.spef, is an error. Prints the route's
    CPU time as a comment line, from the script's own rusage (its make, yosys and openroad
    included), so that runs beside it in other threads do not count."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "seqroute.out"
    with open(log, "w") as out:
        proc = subprocess.Popen(["bash", str(ROUTE_SCRIPT), str(folder)], cwd=ROOT,
                                stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    proc.returncode = code
    print(f"# seqenergy: route (flow/seqroute.sh) {usage.ru_utime + usage.ru_stime:.1f} CPU-s",
          flush=True)
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise SeqEnergyError(f"flow/seqroute.sh {folder} failed (exit {code}; see "
                             f"{folder / 'flow.log'}):\n{tail}")
    results = folder / RESULTS
    for f in ("6_final.v", "6_final.spef"):
        if not (results / f).is_file() or (results / f).stat().st_size == 0:
            raise SeqEnergyError(f"the route left no {results / f}")
    return results


_ROUTED: dict[Path, Path] = {}


def routed(folder: Path) -> Path:
    """route(FOLDER / 'seqroute'), once a process."""
    key = Path(folder).resolve()
    if key not in _ROUTED:
        _ROUTED[key] = route(key / "seqroute")
    return _ROUTED[key]


def window_energy(t, p, t0, t1) -> float:
    """The integral of P over [T0, T1], P taken linearly between samples and at the ends."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    pw = np.concatenate([[np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]])
    return float(np.trapezoid(pw, tw))


def check_outputs(w, env, windows) -> list[str]:
    """What the RTL does, against the transistors: KILL and SH at the end as macro.kill_sh gives
    them; in every window ARM and PCH_EN above 0.9 VDD and BS_N below 0.1 VDD throughout."""
    vdd, t, bad = env["vdd"], w["time"], []
    for n, v in macro.kill_sh(env["rep"]).items():
        got = float(w[f"v({n.lower()})"][-1])
        if abs(got - v * vdd) > 0.1 * vdd:
            bad.append(f"{n} = {got:.3f} V at the end, not {v * vdd:.3f} V")
    for t0, t1 in windows:
        m = (t > t0) & (t < t1)
        for n, high in (("ARM", True), ("PCH_EN", True), ("BS_N", False)):
            v = w[f"v({n.lower()})"]
            x = np.concatenate([[np.interp(t0, t, v)], v[m], [np.interp(t1, t, v)]])
            if high and x.min() < 0.9 * vdd:
                bad.append(f"{n} falls to {x.min():.3f} V in the read window {t0:.4g}-{t1:.4g} s")
            if not high and x.max() > 0.1 * vdd:
                bad.append(f"{n} rises to {x.max():.3f} V in the read window {t0:.4g}-{t1:.4g} s")
    return bad


def cycle_energies(env, cycles, period, t_first, windows, folder) -> list[float]:
    """The energy (J) that the routed sequencer draws from VDD in each window (t0, t1), for the
    clock and inputs of CYCLES as a whole-macro deck gives them (macro.input_waves with a buf_4's
    resistance, REP pins from env["rep"]). The windows must be reads of a selected, active macro:
    ARM, PCH_EN and BS_N are checked in each; KILL and SH at the end. Routes in FOLDER/seqroute
    (once a process) and runs the deck in FOLDER. A mismatch, or a run that fails, exits."""
    folder = Path(folder)
    try:
        results = routed(folder)
        waves, edges = macro.input_waves(cycles, period, t_first, env["vdd"], rep=env["rep"],
                                         r=macro.drive_ohms(env))
        tstop = edges[-1] + period
        text = deck(env, results, waves, tstop, windows)
        out = folder / "seqenergy.dat"
        out.unlink(missing_ok=True)
        spice.run(text, folder, "seqenergy")
        if not out.is_file():
            raise spice.SimulationError(f"ngspice wrote no waveforms for {folder / 'seqenergy.sp'}")
        w = spice.read_wrdata(out)
    except (SeqEnergyError, spice.SimulationError) as err:
        sys.exit(f"error: {err}")
    t = w["time"]
    if len(t) < 2 or t[-1] < 0.999 * tstop:
        sys.exit(f"error: the transient of {folder / 'seqenergy.sp'} stopped short of its end")
    bad = check_outputs(w, env, windows)
    if bad:
        sys.exit(f"error: {folder / 'seqenergy.sp'}: the transistor sequencer does not do what the "
                 "RTL does: " + "; ".join(bad[:6]))
    p = -env["vdd"] * w["i(vvdd)"]
    return [window_energy(t, p, t0, t1) for t0, t1 in windows]


def main(argv=None):
    from lirsam import die
    env = macro.env_corner()
    d, switched = die.parse_options(sys.argv[1:] if argv is None else argv, "seqenergy")
    if d.defects or switched:
        sys.exit("seqenergy: a defect is a die's, not the sequencer's: only --repair K")
    env["rep"] = d.rep
    from lirsam import read        # read runs this module beside its decks
    e = np.array(read.sequencer_job(env, corners=None)()) * 1e12
    print(f"# corner {env['corner']}, VDD {env['vdd']:g} V, repair "
          f"{'column %d' % env['rep'] if env['rep'] is not None else 'off'}")
    print(f"# {len(e)} read cycles of the read bench, edge k to edge k + 1: "
          f"{e.min():.4f} to {e.max():.4f} pJ")
    print("# the transistor sequencer matched the RTL: KILL and SH at the end, ARM and PCH_EN high "
          "and BS_N low in every read cycle")
    print(spice.figure("seq_energy_pj", float(e.mean()), "{:.4f}"))
    print(spice.cpu_figure())


if __name__ == "__main__":
    sys.exit(main())
