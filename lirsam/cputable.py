"""The README's bench table: CPU minutes of every bench of one sign-off run.

Reads, after `signoff run signoff/lirsam.toml` (or `make test`):
- each command bench run's own figure `cpu_s` (its ngspice children's user + system CPU plus its
  own), from build/signoff/lirsam/spec/BENCH/RUN/command.log;
- the GNU time lines that the Makefile's signoff-run target prints for each whole signoff run
  ("time: CMD: W s wall, U s user, S s system"), from the CI log given as the argument.
What no bench prints (plain decks run by signoff itself, DRC, LVS and extraction, planted faults,
signoff's own work) is the remainder of the measured total, and is printed as such, never guessed.

Usage: python3 -m lirsam.cputable CI_LOG [OUT_DIR]   (prints a Markdown table; generated text)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
TIME = re.compile(r"^time: (.*?): ([0-9.]+) s wall, ([0-9.]+) s user, ([0-9.]+) s system$", re.M)


def bench_cpu(spec: Path) -> dict[str, list[tuple[str, float]]]:
    """{bench: [(run, cpu seconds)]} over every run folder that printed cpu_s."""
    out: dict[str, list[tuple[str, float]]] = {}
    for log in sorted(spec.glob("*/*/command.log")):
        found = CPU.findall(log.read_text(errors="replace"))
        if found:
            out.setdefault(log.parent.parent.name, []).append((log.parent.name, float(found[-1])))
    return out


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    ci_log = Path(argv[0])
    out_dir = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/lirsam")
    spec = out_dir / "spec"
    if not ci_log.is_file() or not spec.is_dir():
        print(f"cputable: {ci_log} or {spec} is missing", file=sys.stderr)
        return 1
    runs = TIME.findall(ci_log.read_text(errors="replace"))
    if not runs:
        print(f"cputable: {ci_log} holds no GNU time line of a signoff run", file=sys.stderr)
        return 1
    benches = bench_cpu(spec)
    if not benches:
        print(f"cputable: no run under {spec} printed cpu_s", file=sys.stderr)
        return 1
    print("| bench | runs | CPU minutes in all | CPU minutes per run |")
    print("|---|---|---|---|")
    total_benches = 0.0
    for name, items in sorted(benches.items(), key=lambda kv: -sum(c for _, c in kv[1])):
        cpu = [c for _, c in items]
        total_benches += sum(cpu)
        print(f"| {name} | {len(cpu)} | {sum(cpu) / 60:.1f} | "
              f"{min(cpu) / 60:.1f}-{max(cpu) / 60:.1f} |")
    for cmd, wall, user, system in runs:
        cpu = float(user) + float(system)
        label = cmd.split()[-3] if len(cmd.split()) >= 3 else cmd
        print(f"| whole `signoff run` of {label} (GNU time) | 1 | {cpu / 60:.1f} | "
              f"wall {float(wall) / 60:.1f} min |")
    lirsam = [r for r in runs if "lirsam.toml" in r[0]]
    if lirsam:
        cpu = float(lirsam[-1][2]) + float(lirsam[-1][3])
        print(f"| of which no bench printed its CPU (plain decks, faults, signoff itself) | | "
              f"{(cpu - total_benches) / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
