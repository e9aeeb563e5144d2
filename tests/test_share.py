"""Whole-macro runs shared between benches (lirsam.share, through lirsam.macro.run): the key, and
one deck run in two folders simulated once. No ngspice: the runner is replaced by one that writes
a waveform file and counts its calls."""
import threading
from pathlib import Path

import pytest

from lirsam import macro, share, spice

LOG = """Initial Transient Solution
--------------------------
Node                                   Voltage
----                                   -------
a                                          1.2

"""


def folder(tmp_path, name, bench, corner_line="* tt"):
    d = tmp_path / name
    d.mkdir()
    (d / "header.spice").write_text(f"{corner_line}\n.temp 27\n.param vdd=1.2\n")
    (d / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt inv A Y\nR1 A Y 1k\n.ends\n")
    return d


def deck(d):
    return (f"* test deck\n.include {d}/header.spice\n.include {d}/cells.spice\n"
            f"V1 a 0 1.2\n.control\ntran 1n 10n 0 @TMAX@\nwrdata {d}/@OUT@ v(a)\n.endc\n.end\n")


def env_of(d):
    return {"vdd": 1.2, "vdda": 1.2, "dir": str(d), "header": str(d / "header.spice"),
            "netlist": str(d / "cells.spice"), "corner": "tt", "rep": None, "defects": []}


def test_key_ignores_the_folder_and_comment_lines(tmp_path):
    a = folder(tmp_path, "a", "read")
    b = folder(tmp_path, "b", "function", corner_line="* tt temp=27")
    assert share.key(deck(a), a, spice.TMAX_RETRY) == share.key(deck(b), b, spice.TMAX_RETRY)


def test_key_follows_what_the_simulation_reads(tmp_path):
    a = folder(tmp_path, "a", "read")
    b = folder(tmp_path, "b", "read")
    k = share.key(deck(a), a, spice.TMAX_RETRY)
    (b / "cells.spice").write_text((b / "cells.spice").read_text().replace("1k", "2k"))
    assert share.key(deck(b), b, spice.TMAX_RETRY) != k
    assert share.key(deck(a), a, ("40p",)) != k
    assert share.key(deck(a).replace("10n", "20n"), a, spice.TMAX_RETRY) != k


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(share, "STORE", tmp_path / "store")
    calls = []

    def run(text, rundir, name, tmax=None):
        calls.append(Path(rundir))
        out = Path(rundir) / f"{name}.dat"
        out.write_text("time v(a)\n0 1.2\n1e-8 1.2\n")
        return LOG

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_the_same_deck_in_two_folders_is_simulated_once(tmp_path, fake_ngspice):
    a = folder(tmp_path, "a", "read")
    b = folder(tmp_path, "b", "function")
    wa = macro.run(env_of(a), deck(a), "read_wr_cb")
    wb = macro.run(env_of(b), deck(b), "operate_wr_cb")
    assert fake_ngspice == [a]
    assert list(wb["v(a)"]) == list(wa["v(a)"])
    note = (b / "operate_wr_cb.shared.txt").read_text()
    assert str(a / "read_wr_cb.sp") in note
    assert (b / "operate_wr_cb.sp").is_file() and (b / "operate_wr_cb.dat").is_file()


def test_a_changed_deck_is_simulated_again(tmp_path, fake_ngspice):
    a = folder(tmp_path, "a", "read")
    b = folder(tmp_path, "b", "read")
    (b / "cells.spice").write_text((b / "cells.spice").read_text().replace("1k", "2k"))
    macro.run(env_of(a), deck(a), "x")
    macro.run(env_of(b), deck(b), "x")
    assert fake_ngspice == [a, b]


def test_a_second_run_waits_for_the_first(tmp_path, monkeypatch):
    monkeypatch.setattr(share, "STORE", tmp_path / "store")
    a = folder(tmp_path, "a", "read")
    b = folder(tmp_path, "b", "function")
    started, release, calls = threading.Event(), threading.Event(), []

    def run(text, rundir, name, tmax=None):
        calls.append(Path(rundir))
        started.set()
        release.wait(10)
        (Path(rundir) / f"{name}.dat").write_text("time v(a)\n0 1.2\n1e-8 1.2\n")
        return LOG

    monkeypatch.setattr(spice, "run", run)
    first = threading.Thread(target=macro.run, args=(env_of(a), deck(a), "x"))
    first.start()
    assert started.wait(10)
    second = threading.Thread(target=macro.run, args=(env_of(b), deck(b), "y"))
    second.start()
    second.join(0.5)
    assert second.is_alive()          # held by the first run's lock
    release.set()
    first.join(10)
    second.join(10)
    assert calls == [a]
    assert (b / "y.dat").is_file()


def test_a_failed_run_stores_nothing(tmp_path, fake_ngspice, monkeypatch):
    a = folder(tmp_path, "a", "read")
    b = folder(tmp_path, "b", "read")

    def fail(text, rundir, name, tmax=None):
        fake_ngspice.append(Path(rundir))
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(spice, "run", fail)
    with pytest.raises(SystemExit):
        macro.run(env_of(a), deck(a), "x")
    with pytest.raises(SystemExit):
        macro.run(env_of(b), deck(b), "x")
    assert fake_ngspice == [a, b]
