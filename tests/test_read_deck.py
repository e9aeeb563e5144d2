"""The read bench's whole-macro deck with the cut-off column as the chip has it in use
(lirsam.macro.deck, in_use): deck text only, no simulation. Needs `make cosim` (the deck names the
cosimulated sequencer's build; `make test` builds it first)."""
import re
from pathlib import Path

from lirsam import macro, read

CASES = Path(__file__).parent / "cases" / "nets"


def env(tmp_path, rep=None):
    return {"vdd": 1.2, "vdda": 1.2, "dir": str(tmp_path), "header": str(tmp_path / "header.spice"),
            "netlist": str(CASES / "col_flat.sp"), "corner": "tt", "rep": rep, "defects": []}


def read_deck(e, in_use):
    cyc = read.read_cycles(False)
    return macro.deck(e, cyc, read.PERIOD, 0.5e-9, ["v(clk)"], start=macro.checkerboard(),
                      q_init=0, in_use=in_use)[0]


def test_in_use_holds_kill_and_sh_at_the_decode_from_the_operating_point(tmp_path):
    e = env(tmp_path)
    text = read_deck(e, True)
    for n, v in macro.kill_sh(None).items():
        assert f"\nV{n} {n}_dec 0 {v * 1.2:.4g}\n" in text
        assert f"\nR{n} {n}_dec {n} {macro.drive_ohms(e, n):g}\n" in text
        # the sequencer's own output drives nothing of the macro
        assert not re.search(rf"^R{n} {n} S{n} ", text, re.M)
    # the spare (column 16) is the cut one, at VDD from the start
    assert "\nVKILL16 KILL16_dec 0 1.2\n" in text


def test_in_use_cut_column_holds_both_values(tmp_path):
    e = env(tmp_path)
    text = read_deck(e, True)
    for w in range(macro.WORDS):
        side = "qb" if w % 2 else "q"
        assert f".ic v(xtop.xarr.xcol16.xc{w}_{side})=0" in text
    assert read_deck(e, False).count(".ic v(xtop.xarr.xcol16.xc1_q)=0") == 1


def test_without_in_use_kill_comes_from_the_sequencer(tmp_path):
    text = read_deck(env(tmp_path), False)
    assert re.search(r"^RKILL16 KILL16 SKILL16 ", text, re.M)
    assert "KILL16_dec" not in text


def test_repaired_die_cuts_the_replaced_column(tmp_path):
    text = read_deck(env(tmp_path, rep=5), True)
    assert "\nVKILL5 KILL5_dec 0 1.2\n" in text and "\nVKILL16 KILL16_dec 0 0\n" in text
    assert ".ic v(xtop.xarr.xcol5.xc3_qb)=0" in text


def test_sequencer_energy_runs_at_its_corners_only(tmp_path):
    assert read.sequencer_job(env(tmp_path)) is not None
    assert read.sequencer_job(dict(env(tmp_path), corner="ss")) is None


def test_write_first_reads_the_opposite_then_writes_and_reads_the_pattern():
    for inverse in (False, True):
        pattern = macro.checkerboard(inverse)
        other = macro.checkerboard(not inverse)
        cyc = read.read_cycles(inverse)
        reads = macro.expected_reads(cyc)
        first = min(reads)
        assert reads[first] == other[0]
        writes = [c for c in cyc if c.we and c.ce and c.note.startswith("write")]
        assert [c.a for c in writes] == list(range(16))
        assert all(c.d == macro.word_value(pattern[c.a]) for c in writes)
        later = [reads[k] for k in sorted(reads) if k > first]
        assert later == [pattern[w] for w in range(16)]
        # every bit of Q moves in every read, from a start at the complement of the first word
        words = [macro.complement(other[0])] + [macro.word_value(reads[k]) for k in sorted(reads)]
        assert all(a ^ b == 0xFFFF for a, b in zip(words, words[1:]))


class _Stop(Exception):
    pass


def test_the_function_read_and_model_benches_run_the_same_decks(tmp_path, monkeypatch):
    from lirsam import function, model
    e = env(tmp_path)
    texts = {}

    def run(env_, text, name, tmax=None):
        texts.setdefault(name.split("_", 1)[0], []).append(text)
        raise _Stop

    monkeypatch.setattr(macro, "run", run)
    for inverse in (False, True):
        for call in (lambda: function.check_phase_a(e, inverse),
                     lambda: read.read_run(e, read.PERIOD, inverse, "read")):
            try:
                call()
            except _Stop:
                pass
    try:
        model.transistor_read(e)
    except _Stop:
        pass
    assert texts["operate"] == texts["read"]
    assert sorted(texts["macro"]) == sorted(texts["read"])
    assert all("method=gear" in t for t in texts["read"])
