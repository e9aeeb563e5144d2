"""Bench `fast` (stretch row read_330mhz): every word of the checkerboard and of its inverse read at
330 MHz (3.0 ns), each pattern's run starting with the array holding it (no writes: the row asks
for reads); prints errors (bits read wrong), access_ns and cpu_s (the bench's CPU seconds, its ngspice runs
included)."""
import sys

from lirsam import spice
from lirsam.read import measure

PERIOD = 3.0e-9


def main():
    access, splits, energies, errors = measure(PERIOD, "fast", write_first=False)
    print(f"access_ns = {max(access) * 1e9:.4f}")
    print(f"errors = {errors}")
    print(spice.cpu_figure())


if __name__ == "__main__":
    sys.exit(main())
