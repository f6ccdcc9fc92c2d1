import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import margin_table as mt  # noqa: E402


def run_with(tmp_path, items):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return tmp_path


def test_lower_bar_margin_and_corner():
    r = mt.parse_item({"name": "eye_height", "status": "pass",
                       "text": "51.72 mV (at least 20) at ss_cold; 2 values from 51.72 to 53.13"})
    assert r["margin"] == pytest.approx(31.72)
    assert (r["where"], r["unit"], r["count"]) == ("ss_cold", "mV", 2)
    assert mt.relative(r) == "159 %"


def test_upper_bar_margin_sign():
    r = mt.parse_item({"name": "energy", "status": "pass", "text": "0.4003 pJ/bit (at most 0.5) at tt"})
    assert r["margin"] == pytest.approx(0.0997)
    missed = mt.parse_item({"name": "energy", "status": "fail", "text": "0.6 pJ/bit (at most 0.5) at tt"})
    assert missed["margin"] == pytest.approx(-0.1)


def test_two_bars_take_the_nearer_in_both_orders():
    low = mt.parse_item({"name": "z", "status": "pass", "text": "46 ohm (at least 45, at most 55) at ff_hot"})
    high = mt.parse_item({"name": "z", "status": "pass", "text": "54.5 ohm (at least 45, at most 55) at ss_cold"})
    assert low["margin"] == pytest.approx(1.0) and low["bar"] == 45
    assert high["margin"] == pytest.approx(0.5) and high["bar"] == 55


def test_zero_bar_and_no_unit():
    r = mt.parse_item({"name": "prbs_corners", "status": "pass", "text": "0 symbols (at most 0) at tt; 5 values from 0 to 0"})
    assert r["margin"] == 0 and mt.relative(r) == ""
    r = mt.parse_item({"name": "rlm", "status": "pass", "text": "0.9926 (at least 0.95) at ff_cold"})
    assert r["unit"] == "" and r["margin"] == pytest.approx(0.0426)


def test_table_lists_locked_rows_first(tmp_path):
    run = run_with(tmp_path, [{"name": "ser21_margin", "status": "pass", "text": "44 ps (at least 40) at ss_hot"},
                              {"name": "energy", "status": "pass", "text": "0.4 pJ/bit (at most 0.5) at tt"}])
    text = mt.table(mt.read_report(run), {"energy"}, "run x")
    lines = [line for line in text.splitlines() if line.startswith("| `")]
    assert lines[0].startswith("| `energy` | yes | 0.4 ")
    assert lines[1].startswith("| `ser21_margin` | project | 44 | ps | at least 40 | 4 |")


def test_unparsed_item_fails(tmp_path):
    with pytest.raises(mt.MarginError):
        mt.parse_item({"name": "x", "status": "fail", "text": "the bench printed no figure"})
    with pytest.raises(mt.MarginError):
        mt.parse_item({"name": "x", "status": "pass"})


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(mt.MarginError):
        mt.read_report(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(mt.MarginError):
        mt.read_report(tmp_path)
    with pytest.raises(mt.MarginError):
        mt.read_report(run_with(tmp_path, []))


def test_locked_rows_are_the_binding_ones():
    rows = mt.locked_rows()
    assert {"eye_height", "energy", "rlm_after_trim"} <= rows
    assert "ser_eye" not in rows and "rlm_before_trim" not in rows
