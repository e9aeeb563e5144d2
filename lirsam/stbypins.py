"""Bench `stbypins`: the whole macro's standby current at its two supply pins, VDD and VDDA, by
block, at L3, L2 and L1 and in the held state (selected, no access), and the static gate inputs
that float in each settled state (design review R20, R27; architecture, "Standby current at the
macro's pins").

For each state, two ngspice runs, one after the other; the four states run two at a time:

1. the whole macro's settled standby state holding the inverse checkerboard (lirsam.macro.standby_dc:
   the unclamped DC solution, design review R13); for the held state its level 0 (Q1 on, VM at
   VDDA), where the precharge is then switched on;
2. a transient from it: .ic on every cell node, VM and (in standby) the bitlines at their settled
   values, checked at t = 0 (R14), and .nodeset on every other node of the same solution. Nothing
   is clocked, so the sequencer is not cosimulated: its outputs are bench sources at their STBY
   values (ACTIVE for the held state) through the routed output cells' resistances (R18), and the
   pins are held as the tester holds them in standby: CLK stopped low, RST_N high, CS low (high
   when held), CE, WE, A and D low, each through a buf_4's resistance. The operating point is a DC
   solution at these pins, so the run starts settled.

The current of a pin is the charge it delivers over the window, over the window's length (the
trapezoidal sum of i dt over the saved points, never a point: the whole-macro deck's supply
current rings from step to step, R27). The blocks are told apart by their own supply sources, one a
block and pin, on a copy of the wiring of `array` and `lirsam` that the bench writes from cells/array.sp
and cells/lirsam.sp (the same instances and inner nets; only each block's VDD and VDDA pin goes
to a net of its own); the product netlists are not touched. A pin's current is the sum of its
blocks'; the bench checks that the pin's own source feeds nothing.

A static gate input is a net that drives the gate of at least one NMOS and one PMOS inside one
leaf instance (a gate of ctrl, rowdec or hdrdrv, a kit cell, or a block of the column periphery:
prech, wdrv, sa, dout); the columns themselves (cells and header slices) are not periphery. Its
settled voltage (the mean over the window) must lie outside 10-90% of its gate's supply (the
PMOS's n-well).

Prints (N = 3, 2, 1): i_vdd_lN_na, i_vdda_lN_na, i_vdd_held_na, i_vdda_held_na, and by block
i_vdd_<state>_<block>_na and i_vdda_<state>_<block>_na for the blocks that have that pin (cols: the
17 columns with their precharge, write driver and sense amplifier; rowdec; ctrl; hdrdrv; dout: the
output latches); vm_lN_v (the lowest live column's VM); floating_inputs (the static gate inputs
that float in any of the four states); cpu_s. Comment lines give the finer split of the columns,
the window's two halves and each floating input with its voltage.
Run: signoff sim signoff/lirsam.toml stbypins --corner tt
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lirsam import macro, nets, spice

STATES = ("l3", "l2", "l1", "held")
SEQ_NETS = ("BS_N", "DCL_N1", "DCL_N2", "DCL_N3", "PCH_EN", "ARM")
DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}     # kit devices: ports d g s b
SKIP = ("col",)                 # the columns: not periphery (the gate-input check leaves them out)
LO, HI = 0.1, 0.9               # a gate input between these fractions of its supply floats

# The transient: the operating point is the settled state, so the run only has to show that it
# stays there. The window is the run's last three quarters; the step limit lets ngspice stride.
TSTOP = 20e-9
T_WINDOW = 5e-9
TMAX = ("1n", "100p")
SETTLE_NA, SETTLE_REL = 0.5, 0.02   # the window's halves must agree within 0.5 nA + 2%
BARE_A = 1e-12                      # the most that a pin's own source may carry (A)

# blocks by instance name in `lirsam` and `array` (the name's letters; the column number follows)
TOP_BLOCKS = {"xctrl": "ctrl", "xdec": "rowdec", "xhd": "hdrdrv"}
ARRAY_BLOCKS = {"xcol": "col", "xpc": "pch", "xbc": None, "xwd": "wdrv", "xsa": "sa", "xdo": "dout"}
# the figures' blocks: the columns with their periphery in one, and the rest
FIGURE_BLOCKS = {"col": "cols", "colcut": "cols", "pch": "cols", "pchcut": "cols", "wdrv": "cols",
                 "sa": "cols", "dout": "dout", "ctrl": "ctrl", "rowdec": "rowdec", "hdrdrv": "hdrdrv"}
PINS = ("VDD", "VDDA")


class BenchError(RuntimeError):
    """A netlist the bench can't split by block, or a result it can't accept."""


# --- the wiring copy with a sense net a block and pin ---------------------------------------------

def _instance(line: str) -> tuple[str, list[int], str]:
    """An X line's name, the indices of its net tokens, and its subcircuit."""
    tokens = line.split()
    plain = [i for i, t in enumerate(tokens) if i > 0 and "=" not in t and t.lower() != "params:"]
    if len(plain) < 2:
        raise BenchError(f"not an instance line: {line!r}")
    return tokens[0], plain[:-1], tokens[plain[-1]]


def array_block(inst: str, cut: int) -> str | None:
    """The block of an instance of `array`: XCOLi, XPCi (the cut column's apart), XWDi, XSAi,
    XDOi; XBCi (blclamp) has no supply pin."""
    name = inst.lower()
    for prefix, block in ARRAY_BLOCKS.items():
        if name.startswith(prefix) and name[len(prefix):].isdigit():
            if block in ("col", "pch") and int(name[len(prefix):]) == cut:
                return block + "cut"
            return block
    raise BenchError(f"array: no block for instance {inst}")


def top_block(inst: str) -> str | None:
    name = inst.lower()
    if name == "xarr":
        return None
    if name not in TOP_BLOCKS:
        raise BenchError(f"lirsam: no block for instance {inst}")
    return TOP_BLOCKS[name]


def sense_net(pin: str, block: str) -> str:
    return f"{pin}_{block}"


def rewire(name: str, new_name: str, text: str, block_of, extra: dict[str, list[str]] | None = None
           ) -> tuple[str, list[str]]:
    """The subcircuit NAME of TEXT as NEW_NAME, each instance's VDD and VDDA on its block's own
    net (a port, appended); instances of subcircuits named in EXTRA get those nets appended and
    their subcircuit renamed. Returns the text and the new ports in order. An element on VDD or
    VDDA that has no block is an error."""
    found = nets.subcircuit(text, name)
    if found is None:
        raise BenchError(f"no subcircuit {name}")
    ports, body = found
    extra = extra or {}
    new_ports: list[str] = []
    out = []
    for line in body:
        tokens = line.split()
        if tokens[0].lower().startswith("x"):
            inst, idx, sub = _instance(line)
            # an instance of a rewired subcircuit keeps its own supply ports (unused inside)
            block = None if sub.lower() in extra else block_of(inst)
            for i in (idx if sub.lower() not in extra else []):
                if tokens[i].upper() in PINS:
                    if block is None:
                        raise BenchError(f"{name}: {inst} is on {tokens[i]} but has no block")
                    tokens[i] = sense_net(tokens[i].upper(), block)
                    if tokens[i] not in new_ports:
                        new_ports.append(tokens[i])
            if sub.lower() in extra:
                new_sub, nets_in = extra[sub.lower()]
                at = tokens.index(sub)
                tokens = tokens[:at] + nets_in + [new_sub] + tokens[at + 1:]
                new_ports += [n for n in nets_in if n not in new_ports]
        elif any(t.upper() in PINS for t in tokens[1:3]):
            raise BenchError(f"{name}: {tokens[0]} is on a supply and has no block")
        out.append(" ".join(tokens))
    head = f".subckt {new_name} " + " ".join(ports + new_ports)
    return "\n".join([head] + out + [f".ends {new_name}"]) + "\n", new_ports


@dataclass
class Wiring:
    text: str                       # the two subcircuits, array_pins and lirsam_pins
    ports: list[str]                # lirsam_pins' sense nets, after lirsam's own ports
    blocks: dict[str, tuple[str, str]] = field(default_factory=dict)   # sense net -> (pin, block)


def sense_wiring(array_text: str, top_text: str, cut: int) -> Wiring:
    """`array` and `lirsam` as `array_pins` and `lirsam_pins`, each block's supply pins on nets of
    their own (ports of lirsam_pins, in the returned order)."""
    arr, arr_ports = rewire("array", "array_pins", array_text, lambda i: array_block(i, cut))
    top, top_ports = rewire("lirsam", "lirsam_pins", top_text, top_block,
                            extra={"array": ("array_pins", arr_ports)})
    blocks = {}
    for net in top_ports:
        pin, block = net.split("_", 1)
        blocks[net] = (pin, block)
    return Wiring(arr + top, top_ports, blocks)


# --- static gate inputs of the periphery ---------------------------------------------------------

@dataclass
class GateInput:
    net: str                        # ngspice's name of the net (lower case)
    supply: str                     # the net of its gate's PMOS n-well
    where: list[str]                # the leaf instances whose gates it drives


def gate_inputs(text: str, top_line: str, skip=SKIP) -> list[GateInput]:
    """The static gate inputs under the instance TOP_LINE (a deck's X line), its subcircuits from
    TEXT: nets that reach the gate of an NMOS and of a PMOS inside one leaf instance, with the
    PMOS's n-well as the gate's supply. Instances of SKIP are left out; a subcircuit that TEXT
    does not hold is an error."""
    subs = nets.subcircuits(text)
    found: dict[tuple[str, str], GateInput] = {}

    def expand(sub: str, path: str, netmap: dict[str, str]) -> None:
        ports, body = subs[sub]
        gates: dict[str, dict[str, str]] = {}      # net -> {"n": "", "p": n-well}
        for line in body:
            if not line.lower().startswith("x"):
                continue
            tokens = line.split()
            inst, idx, child = _instance(line)
            conn = [mapped(tokens[i], path, netmap) for i in idx]
            child = child.lower()
            if child in DEVICES:
                if len(conn) != 4:
                    raise BenchError(f"{path}.{inst}: a device with {len(conn)} terminals")
                kind = DEVICES[child]
                g = gates.setdefault(conn[1], {})
                if kind == "p":
                    g.setdefault("p", conn[3])
                else:
                    g["n"] = ""
            elif child in skip:
                continue
            elif child in subs:
                cports = subs[child][0]
                if len(cports) != len(conn):
                    raise BenchError(f"{path}.{inst}: {len(conn)} nets for {child}'s {len(cports)} ports")
                expand(child, f"{path}.{inst.lower()}" if path else inst.lower(),
                       {p.lower(): n for p, n in zip(cports, conn)})
            else:
                raise BenchError(f"{path}.{inst}: no subcircuit {child}")
        for net, g in gates.items():
            if "n" in g and "p" in g and net != "0":
                key = (net, g["p"])
                found.setdefault(key, GateInput(net, g["p"], [])).where.append(path)

    def mapped(node: str, path: str, netmap: dict[str, str]) -> str:
        n = node.lower()
        if n in netmap:
            return netmap[n]
        if n == "0" or not path:
            return n
        return f"{path}.{n}"

    inst, idx, sub = _instance(top_line)
    tokens = top_line.split()
    if sub.lower() not in subs:
        raise BenchError(f"no subcircuit {sub}")
    cports = subs[sub.lower()][0]
    conn = [tokens[i].lower() for i in idx]
    if len(conn) != len(cports):
        raise BenchError(f"{inst}: {len(conn)} nets for {sub}'s {len(cports)} ports")
    expand(sub.lower(), inst.lower(), {p.lower(): n for p, n in zip(cports, conn)})
    return sorted(found.values(), key=lambda g: g.net)


def floating(inputs: list[GateInput], volts: dict[str, float], lo=LO, hi=HI) -> list[tuple[GateInput, float, float]]:
    """The gate inputs whose voltage lies strictly between LO and HI of their supply's:
    (input, volts, supply volts)."""
    out = []
    for g in inputs:
        v, s = volts[g.net], volts[g.supply]
        if lo * s < v < hi * s:
            out.append((g, v, s))
    return out


# --- averages -------------------------------------------------------------------------------------

def window_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """The mean of Y over [T0, T1]: the trapezoidal sum of y dt over the saved points (the ends
    interpolated), over T1 - T0. With ngspice's trapezoidal rule this is exactly the charge its
    capacitors took over the window, however the current rings from step to step."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise BenchError(f"window {t0:g}-{t1:g} s outside the run's {t[0]:g}-{t[-1]:g} s")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


# --- the deck ---------------------------------------------------------------------------------------

def held_gates(env) -> dict[str, float]:
    """The sequencer's outputs in ACTIVE (selected): Q1 on, no path, precharge on, armed."""
    g = macro.standby_gates(env, 0)
    g["PCH_EN"] = g["ARM"] = env["vdd"]
    return g


def pin_values(env, held: bool) -> dict[str, float]:
    """The macro's input pins: CLK stopped low, RST_N high, CS low in standby and high when held,
    CE, WE, A and D low."""
    vdd = env["vdd"]
    pins = {"CLK": 0.0, "RST_N": vdd, "CS": vdd if held else 0.0, "CE": 0.0, "WE": 0.0}
    pins.update({f"A{i}": 0.0 for i in range(4)})
    pins.update({f"D{i}": 0.0 for i in range(macro.BITS)})
    return pins


def top_line(wiring: Wiring) -> str:
    a = " ".join(f"A{i}" for i in range(4))
    d = " ".join(f"D{i}" for i in range(macro.BITS))
    q = " ".join(f"Q{i}" for i in range(macro.BITS))
    return (f"Xtop VDD VDDA 0 CLK RST_N CS CE WE {a} {d} {q} ARM PCH_EN BS_N DCL_N1 DCL_N2 DCL_N3 "
            f"{macro.REPAIR_NETS} {' '.join(wiring.ports)} lirsam_pins")


def deck(env, state: str, standby: macro.Standby, wiring: Wiring, saves: list[str]) -> str:
    held = state == "held"
    root = Path.cwd()
    L = [f"* lirsam at its supply pins, {'held (selected, no access)' if held else 'standby at ' + state.upper()}:"
         " the settled state, unclocked",
         f".include {env['header']}", f".include {env['netlist']}",
         f"* the wiring of {root}/cells/array.sp and cells/lirsam.sp, each block's supply on a net of its own",
         wiring.text,
         "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdda}"]
    # each block's supply from a source of its own, at the pin's voltage: the pin's current is
    # their sum. (0 V sense sources in series from the pin stalled ngspice's time steps: design
    # notes.) The pins' own sources now feed only the ports that nothing inside uses.
    for net, (pin, block) in wiring.blocks.items():
        L.append(f"VS_{net} {net} 0 {{{pin.lower()}}}")
    L.append(top_line(wiring))
    gates = held_gates(env) if held else macro.standby_gates(env, standby.level)
    # the sequencer's outputs and the static repair decode, each through its routed cell (R18)
    for n, v in gates.items():
        L.append(f"V{n} {n}_drv 0 {v:.4g}")
        L.append(f"R{n} {n}_drv {n} {macro.drive_ohms(env, n):g}")
    # the pins, each through a buf_4's output resistance (R18)
    for n, v in pin_values(env, held).items():
        L.append(f"V{n} {n}_drv 0 {v:.4g}")
        L.append(f"R{n} {n}_drv {n} {macro.drive_ohms(env):g}")
    for i in range(macro.BITS):
        L.append(f"CQ{i} Q{i} 0 20f")
    values = dict(standby.values)
    if held:
        # the precharge is on: the bitlines find VDDA in the operating point
        values = {n: v for n, v in values.items() if ".bl" not in n}
    L += macro.settled_states(values)
    # the output latches from a set state (a DC solution leaves them metastable)
    L += [f".ic v(xtop.xarr.xdo{i}.y)=0" for i in range(macro.BITS)]
    L += [f".nodeset v({n})={v:.6g}" for n, v in sorted(standby.guess.items())]
    L += macro.defect_lines(env)
    L.append(".option reltol=1e-3 method=gear")
    L.append(".option klu")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
          "save " + " ".join(saves),
          f"tran {TSTOP / 200:.4g} {TSTOP:.4g} 0 @TMAX@",
          f"wrdata {env['dir']}/@OUT@ " + " ".join(saves),
          ".endc", ".end", ""]
    return "\n".join(L)


# --- one state -------------------------------------------------------------------------------------

@dataclass
class Result:
    state: str
    vm: float
    lost: int
    pin: dict[str, float]                     # pin -> A into the macro
    block: dict[str, float]                   # sense net -> A
    halves: dict[str, tuple[float, float]]    # pin -> mean A over the window's two halves
    ring: dict[str, float]                    # pin -> largest step-to-step change, A
    volts: dict[str, float]                   # saved node -> mean V over the window
    points: int
    bare: dict[str, float]                    # pin -> largest current of the pin's own source, A


def run_state(env, state: str, wiring: Wiring, inputs: list[GateInput]) -> Result:
    level = 0 if state == "held" else int(state[1])
    standby = macro.standby_dc(env, level, macro.checkerboard(True), f"standby_l{level}")
    nodes = sorted({g.net for g in inputs} | {g.supply for g in inputs})
    currents = ["i(vvdd)", "i(vvdda)"] + [f"i(vs_{n.lower()})" for n in wiring.blocks]
    saves = currents + [f"v({n})" for n in nodes] + macro.vm_saves(env)
    w = macro.run(env, deck(env, state, standby, wiring, saves), f"pins_{state}", tmax=TMAX)
    t = w["time"]
    t0, t1 = T_WINDOW, TSTOP
    tm = (t0 + t1) / 2
    pin, halves, ring, bare = {}, {}, {}, {}
    for p, src in (("VDD", "i(vvdd)"), ("VDDA", "i(vvdda)")):
        # a source's current flows into its + node: the current it supplies is -i
        y = -sum(w[f"i(vs_{n.lower()})"] for n, (q, b) in wiring.blocks.items() if q == p)
        bare[p] = float(np.max(np.abs(w[src])))
        pin[p] = window_mean(t, y, t0, t1)
        halves[p] = (window_mean(t, y, t0, tm), window_mean(t, y, tm, t1))
        m = t >= t0
        ring[p] = float(np.max(np.abs(np.diff(y[m])))) if m.sum() > 1 else 0.0
    block = {n: -window_mean(t, w[f"i(vs_{n.lower()})"], t0, t1) for n in wiring.blocks}
    volts = {n: window_mean(t, w[f"v({n})"], t0, t1) for n in nodes}
    vm = min(window_mean(t, w[s], t0, t1) for s in macro.vm_saves(env))
    return Result(state, vm, standby.lost, pin, block, halves, ring, volts, int((t >= t0).sum()), bare)


def check(res: Result, wiring: Wiring) -> list[str]:
    """Nothing is left on the pins' own sources (every element on a supply is in a block), and
    the window's halves agree (the state is settled)."""
    bad = []
    for p in PINS:
        if res.bare[p] > BARE_A:
            bad.append(f"{res.state}: {res.bare[p]:.3g} A from the bare {p} source: an element on "
                       f"{p} is in no block")
        a, b = res.halves[p]
        if abs(a - b) > SETTLE_NA * 1e-9 + SETTLE_REL * abs(res.pin[p]):
            bad.append(f"{res.state}: {p} is not settled: {a * 1e9:.3f} nA in the window's first "
                       f"half, {b * 1e9:.3f} nA in its second")
    return bad


def figures(res: Result, wiring: Wiring) -> list[str]:
    nano = 1e9
    out = [spice.figure(f"i_vdd_{res.state}_na", res.pin["VDD"] * nano),
           spice.figure(f"i_vdda_{res.state}_na", res.pin["VDDA"] * nano)]
    sums: dict[tuple[str, str], float] = {}
    for n, v in res.block.items():
        pin, block = wiring.blocks[n]
        key = (pin, FIGURE_BLOCKS[block])
        sums[key] = sums.get(key, 0.0) + v
    for (pin, block), v in sorted(sums.items(), key=lambda kv: (kv[0][0], kv[0][1])):
        out.append(spice.figure(f"i_{pin.lower()}_{res.state}_{block}_na", v * nano))
    if res.state != "held":
        out.append(spice.figure(f"vm_{res.state}_v", res.vm, "{:.4f}"))
    return out


def main() -> int:
    env = macro.repair_options(macro.env_corner(), sys.argv[1:], "stbypins")
    root = Path.cwd()
    try:
        wiring = sense_wiring((root / "cells" / "array.sp").read_text(),
                              (root / "cells" / "lirsam.sp").read_text(), macro.cut_col(env["rep"]))
        text = Path(env["netlist"]).read_text() + "\n" + wiring.text
        inputs = gate_inputs(text, top_line(wiring))
    except (BenchError, nets.NetError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"# {len(inputs)} static gate inputs in the periphery; {len(wiring.blocks)} block supplies")
    jobs = [lambda s=s: run_state(env, s, wiring, inputs) for s in STATES]
    results = macro.in_parallel(jobs)
    bad, lines, floats = [], [], {}
    for res in results:
        bad += check(res, wiring)
        label = "held" if res.state == "held" else f"standby at {res.state.upper()}"
        print(f"# {label}: lowest live VM {res.vm:.4f} V, {res.lost} of 256 cells lost in the settled "
              f"state; {res.points} points in the {(TSTOP - T_WINDOW) * 1e9:.0f} ns window")
        for p in PINS:
            a, b = res.halves[p]
            print(f"#   {p}: {res.pin[p] * 1e9:.3f} nA (halves {a * 1e9:.3f}, {b * 1e9:.3f}; largest "
                  f"step-to-step change {res.ring[p] * 1e9:.3g} nA)")
        print("#   by block: " + ", ".join(f"{n} {v * 1e9:.3f}" for n, v in sorted(res.block.items())))
        for g, v, s in floating(inputs, res.volts):
            print(f"#   floating gate input {g.net}: {v:.3f} V of {s:.3f} V, into {', '.join(g.where)}")
            floats.setdefault(g.net, []).append(res.state)
        lines += figures(res, wiring)
    if bad:
        for b in bad:
            print(f"error: {b}", file=sys.stderr)
        return 1
    for net, states in sorted(floats.items()):
        print(f"# floating in {', '.join(states)}: {net}")
    print("\n".join(lines))
    print(spice.figure("floating_inputs", len(floats), "{:d}"))
    print(spice.cpu_figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
