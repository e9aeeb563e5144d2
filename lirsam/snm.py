"""Static noise margin of 256 cell draws from one DC sweep (Seevinck's largest square).

Each cell is a pair of `bitcell_half` instances, open loop: half A (IN = QB, OUT = Q) gives the
curve Q = fA(QB), half B (IN = Q, OUT = QB) the curve QB = fB(Q). In coordinates turned by 45
degrees, s = (QB - Q) / sqrt(2) and t = (QB + Q) / sqrt(2), both curves are functions t(s); a
square with its diagonal corners on the two curves has side |tA - tB| / sqrt(2). The margin of
each lobe is the largest such square in it, and the cell's margin is the smaller lobe's. The
lobes are split at the crossing of the curves nearest s = 0 (the metastable point); a cell with
one lobe only gets a margin of zero or less there.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

CELLS = 256
SQ2 = np.sqrt(2.0)


def snm(vin: np.ndarray, out_a: np.ndarray, out_b: np.ndarray, points: int = 2001) -> float:
    """SNM (V) of one cell from its halves' transfer curves OUT_A(vin), OUT_B(vin)."""
    vin = np.asarray(vin, float)
    # curve A: (QB, Q) = (vin, out_a); curve B: (QB, Q) = (out_b, vin)
    s_a, t_a = (vin - out_a) / SQ2, (vin + out_a) / SQ2
    s_b, t_b = (out_b - vin) / SQ2, (out_b + vin) / SQ2
    # s_a rises with vin and s_b falls (falling transfer curves): sort each for interpolation
    ia, ib = np.argsort(s_a), np.argsort(s_b)
    s_a, t_a, s_b, t_b = s_a[ia], t_a[ia], s_b[ib], t_b[ib]
    lo, hi = max(s_a[0], s_b[0]), min(s_a[-1], s_b[-1])
    if not hi > lo:
        raise ValueError("the two curves share no range of s")
    s = np.linspace(lo, hi, points)
    dt = np.interp(s, s_a, t_a) - np.interp(s, s_b, t_b)
    above = dt > 0
    cross = np.nonzero(above[:-1] != above[1:])[0]      # dt leaves (0, inf) or enters it
    if len(cross) == 0:
        # no crossing: a single lobe, the cell is not bistable
        return -float(np.min(np.abs(dt))) / SQ2
    # the metastable crossing: nearest s = 0
    k = cross[np.argmin(np.abs(s[cross]))]
    upper = dt[: k + 1]          # Q high, QB low: tA > tB inside the lobe
    lower = -dt[k + 1:]          # Q low, QB high: tB > tA inside the lobe
    return float(min(upper.max(), lower.max())) / SQ2


@dataclass
class Butterfly:
    snm_v: np.ndarray       # one margin a cell (V)

    @property
    def weakest(self) -> float:
        return float(self.snm_v.min())

    @property
    def median(self) -> float:
        return float(np.median(self.snm_v))


def deck(setup: spice.Setup, vdda: float, vm: float, wl: float, bl: float, step: float,
         cells: int = CELLS) -> str:
    halves = "\n".join(f"XH{i} in out{i} bl wl vm vdda 0 bitcell_half" for i in range(2 * cells))
    saves = ["v(in)"] + [f"v(out{i})" for i in range(2 * cells)]
    save_lines = "\n".join(".save " + " ".join(saves[i:i + 16]) for i in range(0, len(saves), 16))
    return spice.fill("butterfly.sp", includes=setup.includes(), vdda=f"{vdda:.6g}",
                      vm=f"{vm:.6g}", wl=f"{wl:.6g}", bl=f"{bl:.6g}", vmax=f"{vm:.6g}",
                      step=f"{step:.6g}", halves=halves, saves=save_lines)


def run(setup: spice.Setup, vdda: float, vm: float, wl: float, bl: float, name: str,
        step: float = 0.01, cells: int = CELLS) -> Butterfly:
    """Sweep every half's input from 0 to VM in STEP volts; the margins of the CELLS cells."""
    rundir = Path(setup.rundir)
    (rundir / "butterfly.txt").unlink(missing_ok=True)
    spice.run(deck(setup, vdda, vm, wl, bl, step, cells), rundir, name)
    path = rundir / "butterfly.txt"
    if not path.is_file():
        raise spice.SimulationError(f"{name}: the sweep wrote no data")
    data = spice.read_wrdata(path)
    vin = data["in"]
    # ngspice's sweep ends at the last whole step at or below VM, one step short at most when VM is
    # not a multiple of STEP and the summed steps round below it: allow up to two steps
    if vin.size < 10 or abs(vin[-1] - vm) > 2 * step:
        raise spice.SimulationError(f"{name}: the sweep stopped at {vin[-1]:.3f} V of {vm:.3f} V")
    margins = np.array([snm(vin, data[f"out{2 * k}"], data[f"out{2 * k + 1}"])
                        for k in range(cells)])
    return Butterfly(margins)
