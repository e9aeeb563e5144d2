"""Bench rnm (row read_margin): read static noise margin of 256 cell draws on one die.

One ngspice run at signoff's corner and sample: 512 `bitcell_half` instances open loop
(benches/butterfly.sp), word line, bitline, VM and VDDA all at the corner's vdd (a read with both
bitlines precharged), every input swept together from 0 to vdd in 10 mV steps. Each cell's margin
is the larger square of the smaller lobe of its butterfly (lirsam.snm).

Prints: snm_mv (the die's weakest cell), snm_median_mv. Exits non-zero if a simulation fails.
Run: signoff sim signoff/lirsam.toml rnm --corner fs --samples 10
"""
from __future__ import annotations

import sys

from . import snm, spice

# V: sweep step. Nominal fs, 1.08 V, 85 C: 203.4 mV at 1 mV steps, 203.2 mV at 10 mV steps. The ten
# fs dies (signoff sim rnm --corner fs, commit 5b65a16 at 5 mV against its working tree at 10 mV,
# 2026-12-25 21:55 UTC): each 0.01-0.23 mV lower at 10 mV, never higher; 8.6-9.7 -> 6.0-6.4 CPU-s
# a die (design review R10: the planted fault driver_narrow reruns all 50 dies after every row)
STEP = 0.010


def main() -> int:
    setup = spice.Setup.from_signoff()
    vdda = setup.vdda
    try:
        # VM at VDDA (selected), bitlines precharged to VDDA, word line driven to VDD
        cells = snm.run(setup, vdda=vdda, vm=vdda, wl=setup.vdd, bl=vdda, name="rnm", step=STEP)
    except spice.SimulationError as err:
        print(f"rnm: {err}", file=sys.stderr)
        return 1
    print(spice.figure("snm_mv", cells.weakest * 1e3, "{:.2f}"))
    print(spice.figure("snm_median_mv", cells.median * 1e3, "{:.2f}"))
    print(spice.cpu_figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
