"""The real-number model (model/lirsam.sv) in Icarus: its read bench, its parameter table's
errors, the retention loss it schedules, and the access rule.

The cases compile the model with the sequencer's RTL and its own bench (model/model_tb.sv), and
run it on the hand-written typical table in tests/cases/model/ (or a variant written here)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
TABLE = CASES / "tt_example.txt"
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "lirsam.sv", ROOT / "rtl" / "seq.sv"]


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    out = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(out)]
                          + [str(p) for p in SOURCES], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    assert "warning" not in (comp.stdout + comp.stderr).lower(), comp.stdout + comp.stderr
    return out


def run(vvp, *args):
    proc = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    return proc.returncode, text, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def table(tmp_path, drop=None, extra=""):
    lines = [line for line in TABLE.read_text().splitlines()
             if drop is None or not line.startswith(drop + " ")]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_read_bench_clean(vvp):
    code, text, fig = run(vvp, f"+params={TABLE}")
    assert code == 0, text
    assert fig["reads"] == 32 and fig["errors"] == 0 and fig["model_errors"] == 0, text
    # Q after the sum of the stage delays: 0.57 + 0.58 + 0.30 ns in the example table
    assert fig["access_ns"] == pytest.approx(1.45, abs=1e-3)


def test_missing_table_is_fatal(vvp, tmp_path):
    code, text, _ = run(vvp)
    assert code != 0 and "no parameter table given" in text
    code, text, _ = run(vvp, f"+params={tmp_path / 'none.txt'}")
    assert code != 0 and "cannot open the parameter table" in text


@pytest.mark.parametrize("name", ["t_sae_q_ns", "vret_v", "vm_l2_v", "vdd_v"])
def test_missing_parameter_is_fatal(vvp, tmp_path, name):
    code, text, _ = run(vvp, f"+params={table(tmp_path, drop=name)}")
    assert code != 0 and f"has no parameter {name}" in text


@pytest.mark.parametrize("extra, words", [("t_wl_sae_ns 0.5x\n", "does not parse"),
                                          ("t_wl_sae_ns\n", "does not parse"),
                                          ("t_wl_sea_ns 0.5\n", "unknown parameter"),
                                          ("vret_v 0.3\n", "given twice")])
def test_bad_line_is_fatal(vvp, tmp_path, extra, words):
    path = table(tmp_path, drop="t_wl_sae_ns" if extra.startswith("t_wl_sae_ns") else None, extra=extra)
    code, text, _ = run(vvp, f"+params={path}")
    assert code != 0 and words in text


def test_standby_keeps_data_above_retention(vvp):
    # L3 of the example table: VM settles at 0.59 V, every cell retains at 0.30 V but two at 0.70 V
    code, text, fig = run(vvp, f"+params={TABLE}", "+wait_ms=1", "+lvl=3")
    assert code == 0 and fig["lost_bits"] == 0 and fig["model_errors"] == 0, text
    assert fig["vm_stby_v"] == pytest.approx(0.59, abs=1e-4)


def test_weak_cells_lost_at_deep_level_only(vvp):
    weak = CASES / "vret_two_weak.txt"
    code, text, fig = run(vvp, f"+params={TABLE}", f"+vret={weak}", "+wait_ms=1", "+lvl=3")
    assert code == 0 and fig["lost_bits"] == 2, text
    code, text, fig = run(vvp, f"+params={TABLE}", f"+vret={weak}", "+wait_ms=1", "+lvl=2")
    assert code == 0 and fig["lost_bits"] == 0, text
    # a short standby: VM (tau_fall 25 us) has not reached 0.70 V after 50 ns
    code, text, fig = run(vvp, f"+params={TABLE}", f"+vret={weak}", "+wait_ms=0.00005", "+lvl=3")
    assert code == 0 and fig["lost_bits"] == 0, text


def test_loss_time_follows_the_exponential(vvp, tmp_path):
    # from VDDA = 1.2 V towards 0.59 V with tau 25 us: VM crosses 0.70 V at
    # tau ln((1.2 - 0.59) / (0.70 - 0.59)) = 42.8 us; waits on either side of it
    weak = CASES / "vret_two_weak.txt"
    lost = {}
    for wait_ms in (0.0420, 0.0440):
        code, text, fig = run(vvp, f"+params={TABLE}", f"+vret={weak}", f"+wait_ms={wait_ms}", "+lvl=3")
        assert code == 0, text
        lost[wait_ms] = fig["lost_bits"]
    assert lost == {0.0420: 0, 0.0440: 2}


def test_bad_retention_file_is_fatal(vvp, tmp_path):
    path = tmp_path / "vret.txt"
    path.write_text("".join(f"{r} {c} 0.3\n" for r in range(16) for c in range(16) if (r, c) != (5, 5)))
    code, text, _ = run(vvp, f"+params={TABLE}", f"+vret={path}")
    assert code != 0 and "gives 255 cells, not 256" in text


def test_access_at_unrestored_vm_is_reported(vvp, tmp_path):
    # a header ten times too slow (tau_restore 3 ns): at the first allowed read after the wake,
    # 5.15 ns after BS_N falls, VM is still about 110 mV under VDDA; the model reports each read
    # and reads X
    path = table(tmp_path, drop="tau_restore_ns", extra="tau_restore_ns 3.0\n")
    code, text, fig = run(vvp, f"+params={path}", "+wait_ms=1", "+lvl=3")
    assert code == 0, text
    assert fig["model_errors"] >= 1 and "below VDDA (needs <= 30 mV)" in text
    assert fig["lost_bits"] >= 1
