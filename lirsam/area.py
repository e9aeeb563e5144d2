"""Lirsam's area: the drawn column's area as signoff measures it, and the whole macro's area
ESTIMATED from it and the periphery's devices.

Only the column (16 cells, its header slice and its piece of the VM line) is drawn. The rest is
estimated, and every figure that this module prints says so:

  array       = 17 columns (16 and the spare) abutted at their 5.72 um pitch: the drawn column's area over its drawn
                width (the pitch plus the halves of the shared VSS lines on both edges, 0.28 um
                each, which neighbours share) gives its height; the array is (17 x pitch + 0.56) x
                that height;
  periphery   = sum over the periphery's devices of a device footprint, divided by the drawn
                column's own density (hand-drawn periphery at the density, wiring and ties included,
                of the hand-drawn column):
                  footprint(W, L) = (W + 2 * END) * (L + 2 * SD)
                  density         = sum of footprints of col's devices / col's drawn area
                  periphery       = sum of footprints(periphery) / density
                END (active and gate end cap beyond the channel) and SD (a source or drain with its
                contact) are a first guess from the kit's minimum rules, and the calibration on the
                drawn column absorbs most of their error;
  std cells   = the kit's standard cells that ctrl uses (its latches and flops): their LEF size over
                a row utilisation of ROW_UTIL = 0.7 (an assumption, not a measurement);
  sequencer   = the routed sequencer's core area from its flow, when given (the flow's own figure).

The devices are counted from the hand-written netlists in cells/ (the schematic), subcircuit by
subcircuit, with their parameters, from the top cell `lirsam` down; col's devices are the
schematic's (the drawn column has the same 108 devices: LVS matches them).

    python3 -m lirsam.area [--column-report build/signoff/column/report.json] [--sequencer-um2 N]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path("cells")
TOP = "lirsam"
DRAWN = "col"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
STDCELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
END = 0.18e-6     # m, each side of W
SD = 0.48e-6      # m, each side of L (source or drain with its contact)
ROW_UTIL = 0.7    # standard cells in rows with their routing (assumption)
COLUMNS = 17      # 16 data columns and the spare
PITCH = 5.72e-6   # layout/col.py: the column pitch W
EDGE = 0.28e-6    # layout/col.py: the VSS lines centred on both edges reach this far past the pitch
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


@dataclass
class Subckt:
    name: str
    ports: list[str]
    params: dict[str, str]
    lines: list[str] = field(default_factory=list)


def number(text: str, params: dict[str, float]) -> float:
    """A SPICE value: a number with a scale suffix, or an expression in braces over params."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expr = re.sub(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[tgkmunpf])\b",
                      lambda m: f"({m.group(1)}*{SCALE[m.group(2)]})", text[1:-1], flags=re.I)
        try:
            return float(eval(expr, {"__builtins__": {}}, dict(params)))
        except Exception as err:
            raise ValueError(f"can't evaluate {text!r} with {params}: {err}") from None
    m = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text, re.I)
    if m is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def read_cells(folder: Path = CELLS) -> dict[str, Subckt]:
    """Every .subckt in cells/*.sp, continuation lines joined, comments dropped."""
    subs: dict[str, Subckt] = {}
    for path in sorted(folder.glob("*.sp")):
        lines: list[str] = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        cur = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                cur = Subckt(words[1], ports, params)
                subs[cur.name] = cur
            elif words[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur.lines.append(line)
    return subs


def stdcell_sizes() -> dict[str, float]:
    """{cell: area in m2} from the kit's standard-cell LEF (under $PDK_ROOT)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set (the kit's standard-cell LEF gives ctrl's latches' size)")
    lef = Path(root) / STDCELL_LEF
    try:
        text = lef.read_text()
    except OSError as err:
        sys.exit(f"error: can't read {lef}: {err}")
    return {m.group(1): float(m.group(2)) * float(m.group(3)) * 1e-12
            for m in re.finditer(r"MACRO (\S+)\s.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}


def devices(subs: dict[str, Subckt], name: str, overrides: dict[str, str] | None = None,
            outer: dict[str, float] | None = None, skip: str | None = None
            ) -> list[tuple[str, float, float, str]]:
    """(model, W, L, path) of every MOS device (and kit standard cell, with W = L = 0) under
    subcircuit NAME, parameters applied; instances of subcircuit SKIP left out."""
    if name not in subs:
        raise KeyError(f"subcircuit {name!r} is not in cells/")
    sub = subs[name]
    params: dict[str, float] = {}
    for k, v in sub.params.items():
        params[k] = number(v, params)
    for k, v in (overrides or {}).items():
        params[k] = number(v, outer or {})
    out = []
    for line in sub.lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        pos = [w for w in words[1:] if "=" not in w]
        kv = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = pos[-1]
        if model in MOS:
            m = number(kv.get("m", "1"), params) * number(kv.get("nf", "1"), params)
            w, l = number(kv["w"], params), number(kv["l"], params)
            out += [(model, w, l, f"{name}.{words[0]}")] * int(round(m))
        elif model.startswith("sg13g2_"):
            out.append((model, 0.0, 0.0, f"{name}.{words[0]}"))     # a kit standard cell
        elif model == skip:
            continue
        elif model in subs:
            out += [(mo, w, l, f"{name}.{words[0]}.{p.split('.', 1)[1]}")
                    for mo, w, l, p in devices(subs, model, kv, params, skip)]
        else:
            raise KeyError(f"{name}: instance {words[0]} of {model!r}, which is neither a kit "
                           "device nor a subcircuit in cells/")
    return out


def footprint(w: float, l: float) -> float:
    return (w + 2 * END) * (l + 2 * SD)


def column_area(report: Path) -> float:
    try:
        figures = json.loads(report.read_text())["figures"]
        return float(figures[f"{DRAWN}.area_um2"])
    except (OSError, ValueError, KeyError) as err:
        sys.exit(f"error: no {DRAWN}.area_um2 in {report} ({err}): run `signoff run "
                 "signoff/column.toml` first")


def estimate(col_um2: float, sequencer_um2: float | None = None, folder: Path = CELLS) -> dict:
    subs = read_cells(folder)
    col_dev = devices(subs, DRAWN)
    density = sum(footprint(w, l) for _, w, l, _ in col_dev) * 1e12 / col_um2
    periphery = devices(subs, TOP, skip=DRAWN)
    # the top-level instances of col in the array: X...COLk of subcircuit col
    n_cols = sum(1 for line in subs["array"].lines if line.split()[-1] == DRAWN)
    if n_cols != COLUMNS:
        raise ValueError(f"the array holds {n_cols} columns, not {COLUMNS}")
    sizes = stdcell_sizes()
    per_um2: dict[str, float] = {}
    for model, w, l, path in periphery:
        parts = path.split(".")
        block = parts[1] if parts[1] != "XARR" else f"XARR.{re.sub(r'[0-9]+$', 'k', parts[2])}"
        if model in MOS:
            a = footprint(w, l) * 1e12 / density
        elif model in sizes:
            a = sizes[model] * 1e12 / ROW_UTIL
        else:
            raise KeyError(f"{path}: {model} is not in the kit's standard-cell LEF")
        per_um2[block] = per_um2.get(block, 0.0) + a
    height_um = col_um2 / ((PITCH + 2 * EDGE) * 1e6)
    array_um2 = (COLUMNS * PITCH + 2 * EDGE) * 1e6 * height_um
    periph_um2 = sum(per_um2.values())
    total = array_um2 + periph_um2 + (sequencer_um2 or 0.0)
    return {"col_um2": col_um2, "col_height_um": height_um, "col_devices": len(col_dev), "density": density,
            "array_um2": array_um2, "periphery_devices": len(periphery),
            "periphery_um2": periph_um2, "blocks_um2": per_um2,
            "sequencer_um2": sequencer_um2, "total_um2": total}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--column-report", default="build/signoff/column/report.json", type=Path)
    ap.add_argument("--sequencer-um2", type=float, default=None,
                    help="the routed sequencer's core area from its flow, if run")
    a = ap.parse_args(argv)
    e = estimate(column_area(a.column_report), a.sequencer_um2)
    print(f"# drawn column (signoff, {a.column_report}): {e['col_um2']:.2f} um2, {e['col_devices']} devices")
    print(f"# density of the drawn column: {e['density']:.3f} (device footprints over its area)")
    for b, v in sorted(e["blocks_um2"].items()):
        print(f"# periphery {b}: {v:.1f} um2 (estimate)")
    print(f"area_col_um2 = {e['col_um2']:.2f}")
    print(f"area_array_um2 = {e['array_um2']:.1f}")
    print(f"area_periphery_estimate_um2 = {e['periphery_um2']:.1f}")
    if e["sequencer_um2"] is not None:
        print(f"area_sequencer_um2 = {e['sequencer_um2']:.1f}")
    else:
        print("# the sequencer's area is not included (no flow figure given)")
    print(f"area_macro_estimate_um2 = {e['total_um2']:.1f}")


if __name__ == "__main__":
    sys.exit(main())
