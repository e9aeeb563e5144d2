"""The area estimate's parts: the netlist walk and the figures' own errors."""
import json

import pytest

from lirsam import area


def test_column_devices_match_the_drawn_column():
    # LVS of the drawn column matches 108 devices (signoff/column.toml); the walk finds the same
    subs = area.read_cells()
    assert len(area.devices(subs, "col")) == 108


def test_periphery_leaves_the_columns_out():
    subs = area.read_cells()
    per = area.devices(subs, "lirsam", skip="col")
    assert per and not any(".XCOL" in p for _, _, _, p in per)


def test_estimate_from_a_report(tmp_path):
    rep = tmp_path / "report.json"
    rep.write_text(json.dumps({"figures": {"col.area_um2": 337.42}}))
    e = area.estimate(area.column_area(rep))
    # the drawn column is 6.28 x 53.73 um (pitch 5.72 plus the shared edge lines; the header slice
    # with its cut-off switch); the array is 17 columns, the spare included
    assert e["col_height_um"] == pytest.approx(53.73, abs=0.01)
    assert e["array_um2"] == pytest.approx((17 * 5.72 + 0.56) * 53.73, rel=1e-3)
    assert e["periphery_um2"] > 0 and e["total_um2"] > e["array_um2"]


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(SystemExit, match="no col.area_um2"):
        area.column_area(tmp_path / "nothing.json")


@pytest.mark.parametrize("text", ["x1.2", "{wq*2}", "abc", "1..2u"])
def test_bad_values_are_errors(text):
    with pytest.raises(ValueError):
        area.number(text, {"wp": 1e-6})


def test_values():
    assert area.number("0.34u", {}) == pytest.approx(0.34e-6)
    assert area.number("{2*(wp+0.34e-6)}", {"wp": 1e-6}) == pytest.approx(2.68e-6)
    assert area.number("{wn*0.5}", {"wn": 2e-6}) == pytest.approx(1e-6)
