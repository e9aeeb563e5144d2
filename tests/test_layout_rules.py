"""The project's own rule script (layout/rules.py) on the drawn column and on copies of it with a
violation planted by the test: a wide metal plate too near another wire (each metal layer's
wide-metal spacing rule), an N+ island too far from every substrate tie (LU.b).

The tests build the GDS themselves (make layout) and run the script with $PYTHON_EXE, which has the
klayout module. Without klayout, $PYTHON_EXE or the kit they fail, they are never skipped.
"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "col.gds"
W = 5.72          # the column's pitch (layout/col.py)

# plant: copy the column's GDS and add boxes (layer, datatype, x1, y1, x2, y2 in um) to its top cell
PLANT = """
import sys, klayout.db as kdb
src, dst = sys.argv[1], sys.argv[2]
ly = kdb.Layout(); ly.read(src)
top = ly.top_cells()[0]
for spec in sys.argv[3:]:
    l, d, x1, y1, x2, y2 = spec.split(",")
    idx = ly.layer(int(l), int(d))
    top.shapes(idx).insert(kdb.DBox(float(x1), float(y1), float(x2), float(y2)))
ly.write(dst)
"""


def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set (the Python that has the klayout module)"
    proc = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    assert proc.returncode == 0, f"{exe} has no klayout module: {proc.stderr}"
    return exe


@pytest.fixture(scope="module")
def column_gds() -> Path:
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    proc = subprocess.run(["make", "-C", str(ROOT), "layout"], capture_output=True, text=True)
    assert proc.returncode == 0, f"make layout failed:\n{proc.stdout}{proc.stderr}"
    assert GDS.is_file(), f"make layout wrote no {GDS}"
    return GDS


def rules(gds: Path) -> subprocess.CompletedProcess:
    return subprocess.run([python_exe(), str(ROOT / "layout" / "rules.py"), str(gds), "col"],
                          capture_output=True, text=True)


def planted(tmp_path: Path, gds: Path, *boxes) -> Path:
    out = tmp_path / "planted.gds"
    specs = [",".join(str(v) for v in b) for b in boxes]
    proc = subprocess.run([python_exe(), "-c", PLANT, str(gds), str(out), *specs],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return out


def test_the_column_passes(column_gds):
    proc = rules(column_gds)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "hold" in proc.stdout


# a 0.3 um line and, beside it, a plate wider than the rule's width, over a 3 um run (60 um for
# TopMetal2), outside the column; the space is 0.01 um under the rule (never under the layer's
# plain minimum space)
WIDE = [
    # rule, layer/datatype, plate width, line width, space, run
    ("M1.e", (8, 0), 1.0, 0.3, 0.21, 3.0),
    ("M2.e", (10, 0), 1.0, 0.3, 0.23, 3.0),
    ("M3.e", (30, 0), 1.0, 0.3, 0.23, 3.0),
    ("M4.e", (50, 0), 1.0, 0.3, 0.23, 3.0),
    ("M5.e", (67, 0), 1.0, 0.3, 0.23, 3.0),
    ("M1.f", (8, 0), 11.0, 0.3, 0.59, 12.0),
    ("M3.f", (30, 0), 11.0, 0.3, 0.59, 12.0),
    ("TM2.bR", (134, 0), 6.0, 2.0, 4.9, 60.0),
]


def wide_pair(layer, plate, line, space, run, x0=W + 3.0, y0=2.0):
    l, d = layer
    return [(l, d, x0, y0, x0 + line, y0 + run),
            (l, d, x0 + line + space, y0, x0 + line + space + plate, y0 + run)]


@pytest.mark.parametrize("rule,layer,plate,line,space,run", WIDE, ids=[w[0] for w in WIDE])
def test_wide_plate_too_near_a_wire_fails(column_gds, tmp_path, rule, layer, plate, line, space, run):
    proc = rules(planted(tmp_path, column_gds, *wide_pair(layer, plate, line, space, run)))
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert f"{rule}:" in proc.stdout, proc.stdout
    # it says where: the gap between the line and the plate
    x = W + 3.0 + line
    assert f"({x:.3f}, " in proc.stdout, proc.stdout


def test_wide_plate_at_the_rule_passes(column_gds, tmp_path):
    # M2.e is 0.24 um: exactly that much space is legal
    proc = rules(planted(tmp_path, column_gds, *wide_pair((10, 0), 1.0, 0.3, 0.24, 3.0)))
    assert proc.returncode == 0, proc.stdout + proc.stderr


def test_nplus_island_far_from_every_tie_fails(column_gds, tmp_path):
    # the nearest substrate ties are at the column's right edge (Activ to x = W + 0.18)
    island = (1, 0, W + 24.0, 20.0, W + 24.3, 20.3)
    proc = rules(planted(tmp_path, column_gds, island))
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "LU.b:" in proc.stdout
    assert f"({W + 24.0:.3f}, 20.000)" in proc.stdout, proc.stdout


def test_nplus_island_within_reach_of_a_tie_passes(column_gds, tmp_path):
    # 19 um beside the tie of the first pair (centre y = 2.8, Activ to x = W + 0.18)
    island = (1, 0, W + 0.18 + 18.7, 2.65, W + 0.18 + 19.0, 2.95)
    proc = rules(planted(tmp_path, column_gds, island))
    assert proc.returncode == 0, proc.stdout + proc.stderr


def test_missing_gds_is_an_error(tmp_path):
    proc = rules(tmp_path / "none.gds")
    assert proc.returncode == 2 and "does not exist" in proc.stderr
