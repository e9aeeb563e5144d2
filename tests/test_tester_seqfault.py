"""The planted sequencer fault (tests/faults/seq_dcl_bit_order.patch) against the sequencer's bench
around the model alone: applied to a copy of rtl/, the bench must count failures, and on the clean
copy none. Icarus, `make` and `patch` are required (never skipped); about a second."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "seq_dcl_bit_order.patch"


def model_bench_failures(tmp_path: Path, patched: bool) -> int:
    for part in ("rtl", "model", "benches/seqsim", "tests/cases/seqsim", "mk"):
        shutil.copytree(ROOT / part, tmp_path / part)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    if patched:
        assert PATCH.read_text().lower().startswith("deliberate test bug")
        proc = subprocess.run(["patch", "-p1", "--batch", "-d", str(tmp_path), "-i", str(PATCH)],
                              capture_output=True, text=True)
        assert proc.returncode == 0, f"the patch no longer applies to rtl/seq.sv: {proc.stdout}{proc.stderr}"
    proc = subprocess.run(["make", "-s", "seqsim"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    log = (tmp_path / "build" / "seqsim" / "seq_model_tb.log").read_text()
    m = re.search(r"^seq_model_tb: failures = (\d+)$", log, re.M)
    assert m, log[-2000:]
    assert re.search(r"^failures = \d+$", proc.stdout, re.M), proc.stdout
    return int(m.group(1))


def test_bench_around_the_model_is_clean(tmp_path):
    assert model_bench_failures(tmp_path, patched=False) == 0


def test_bench_around_the_model_catches_the_planted_fault(tmp_path):
    assert model_bench_failures(tmp_path, patched=True) > 0
