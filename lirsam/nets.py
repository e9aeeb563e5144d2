"""Names of the column's inner nets for the netlist in use (design review R14).

Benches that start cells from a state (.ic) or hold them (bench clamps) name each cell's storage
nodes. Two netlists of `col` exist:

- the schematic (cells/col.sp): `col` instantiates XC0 .. XC15 of `bitcell` (or, in a planted
  copy, another cell subcircuit), whose inner nets are Q and QB, so cell r of column instance P
  has the nets P.xcR.q and P.xcR.qb;
- the extracted column, which signoff hands as one flat subcircuit `col` with the schematic's
  port order, where an inner net x1/n of the schematic becomes x1_n: P.xcR_q and P.xcR_qb.

`ColNets` reads the `col` subcircuit from the netlist text (the file in $SIGNOFF_NETLIST, or the
cells of a hand run), decides which of the two it is, and names every net from what it finds
there: a name that the netlist does not hold is an error, never a guess. ngspice takes a missed
.ic with a warning only (the runner fails on it), and a B-source clamp on a missing name makes a
new node of its own that holds the pattern by itself; so the names are checked here, against the
text, and the benches check the levels of the named nodes at their first point as well.
"""
from __future__ import annotations

import re
from pathlib import Path

ROWS = 16
STORAGE = ("q", "qb")        # the cell's storage nodes: Q on the BL side, QB on the BLB side


class NetError(RuntimeError):
    """The netlist does not hold a net that a bench must name."""


def _lines(text: str) -> list[str]:
    """Netlist lines with continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """(ports, body lines) of every `.subckt` in TEXT, by lower-case name; the first of a name
    counts, as in ngspice. A subcircuit without its .ends raises NetError."""
    out: dict[str, tuple[list[str], list[str]]] = {}
    lines = _lines(text)
    i = 0
    while i < len(lines):
        tokens = lines[i].split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            name = tokens[1].lower()
            ports = [t for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
            body = []
            i += 1
            while i < len(lines) and lines[i].split()[0].lower() != ".ends":
                body.append(lines[i])
                i += 1
            if i == len(lines):
                raise NetError(f"subcircuit {name} has no .ends")
            out.setdefault(name, (ports, body))
        i += 1
    return out


def subcircuit(text: str, name: str) -> tuple[list[str], list[str]] | None:
    """(ports, body lines) of the first `.subckt NAME` in TEXT, or None."""
    return subcircuits(text).get(name.lower())


def _nets(body: list[str]) -> set[str]:
    """Every token of the body's element lines that can be a net name (lower case)."""
    nets: set[str] = set()
    for line in body:
        tokens = line.split()
        if tokens[0].startswith("."):
            continue
        for token in tokens[1:]:
            if "=" in token or token.startswith("("):
                continue
            nets.add(token.lower())
    return nets


class ColNets:
    """The nets of `col` in one netlist: the schematic's hierarchy or the extracted flat column."""

    def __init__(self, text: str, source: str = "netlist"):
        col = subcircuit(text, "col")
        if col is None:
            raise NetError(f"{source} holds no subcircuit col")
        self.ports, body = col
        self.source = source
        cells = {}
        for line in body:
            tokens = [t for t in line.split() if "=" not in t]
            name = tokens[0].lower()
            if re.fullmatch(r"xc\d+", name) and len(tokens) > 2:
                cells[name] = tokens[-1].lower()
        if cells:
            # the schematic (or a planted copy of it): XC0 .. XC15, each a cell subcircuit with
            # storage nets Q and QB
            self.style = "schematic"
            missing = [f"xc{r}" for r in range(ROWS) if f"xc{r}" not in cells]
            if missing:
                raise NetError(f"{source}: col instantiates cells, but not as {', '.join(missing)}")
            for inst, cell in sorted(cells.items()):
                sub = subcircuit(text, cell)
                if sub is None:
                    raise NetError(f"{source}: col's {inst} is a {cell}, which the netlist lacks")
                lost = [n for n in STORAGE if n not in _nets(sub[1])]
                if lost:
                    raise NetError(f"{source}: {cell} (col's {inst}) has no net {', '.join(lost)}")
        else:
            self.style = "flat"
            nets = _nets(body)
            self._nets = nets
            missing = [self._flat(r, n) for r in range(ROWS) for n in STORAGE
                       if self._flat(r, n) not in nets]
            if missing:
                sample = sorted(n for n in nets if n.startswith("xc"))[:8]
                raise NetError(f"{source}: col is flat (no bitcell instances) but names no net "
                               f"{', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''} "
                               f"(inner net xcR/q of the schematic should be xcR_q; its xc nets: "
                               f"{', '.join(sample) or 'none'})")

    @staticmethod
    def _flat(row: int, net: str) -> str:
        return f"xc{row}_{net}"

    @classmethod
    def from_file(cls, path: str | Path) -> "ColNets":
        path = Path(path)
        if not path.is_file():
            raise NetError(f"no netlist at {path}")
        return cls(path.read_text(), str(path))

    def rail(self, column: str) -> str:
        """The ngspice name of the header slice's rail (between the cut-off switch and Q1 and the
        path switches) in the col instance COLUMN."""
        if self.style == "schematic":
            return f"{column}.xh.vh".lower()
        if "xh_vh" not in self._nets:
            raise NetError(f"{self.source}: the flat col names no header rail xh_vh")
        return f"{column}.xh_vh".lower()

    def cell(self, column: str, row: int, net: str) -> str:
        """The ngspice name of cell ROW's net NET (q or qb) in the col instance COLUMN (its full
        path, such as xtop.xarr.xcol3 or xcol3)."""
        if net not in STORAGE:
            raise NetError(f"no cell net {net!r}: only {', '.join(STORAGE)}")
        if not 0 <= row < ROWS:
            raise NetError(f"no row {row} in col")
        if self.style == "schematic":
            return f"{column}.xc{row}.{net}".lower()
        return f"{column}.{self._flat(row, net)}".lower()


def check_levels(values: dict[str, float], wanted: dict[str, float], tol: float,
                 what: str) -> list[str]:
    """Nodes whose value is missing or further than TOL from what the bench set: one line each."""
    bad = []
    for node, want in wanted.items():
        got = values.get(node)
        if got is None:
            bad.append(f"{what}: {node} is not in the simulation's output")
        elif abs(got - want) > tol:
            bad.append(f"{what}: {node} at {got:.4f} V, set to {want:.4f} V")
    return bad
