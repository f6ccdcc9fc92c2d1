import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import row_compare as rc  # noqa: E402
from margin_table import MarginError  # noqa: E402


def run_with(folder, items):
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return folder


def item(name, text):
    return {"name": name, "status": "pass", "text": text}


def test_share_of_margin_lower_and_upper_bars(tmp_path):
    before = run_with(tmp_path / "a", [item("eye", "50 mV (at least 20) at ss_cold"),
                                       item("energy", "0.4 pJ/bit (at most 0.5) at tt")])
    after = run_with(tmp_path / "b", [item("eye", "47 mV (at least 20) at ss_hot"),
                                      item("energy", "0.45 pJ/bit (at most 0.5) at tt")])
    rows = {r["name"]: r for r in rc.compare(rc.read_report(before), rc.read_report(after))}
    assert rows["eye"]["move"] == pytest.approx(-3) and rows["eye"]["share"] == pytest.approx(0.1)
    assert rows["eye"]["within"] and rows["eye"]["where_after"] == "ss_hot"
    assert rows["energy"]["share"] == pytest.approx(0.5) and not rows["energy"]["within"]
    assert rc.main([str(before), str(after)]) == 3


def test_zero_margin_allows_no_move_in_either_order(tmp_path):
    zero = run_with(tmp_path / "a", [item("prbs", "0 symbols (at most 0) at tt")])
    one = run_with(tmp_path / "b", [item("prbs", "0 symbols (at most 0) at tt")])
    assert rc.main([str(zero), str(one)]) == 0
    worse = run_with(tmp_path / "c", [item("prbs", "1 symbols (at most 0) at tt")])
    assert rc.main([str(zero), str(worse)]) == 3
    assert rc.main([str(worse), str(zero)]) == 3


def test_row_in_one_run_only_fails(tmp_path):
    a = run_with(tmp_path / "a", [item("eye", "50 mV (at least 20) at tt")])
    b = run_with(tmp_path / "b", [item("eye", "50 mV (at least 20) at tt"), item("swing", "0.6 V (at least 0.4) at tt")])
    with pytest.raises(MarginError, match="swing"):
        rc.compare(rc.read_report(a), rc.read_report(b))


def test_changed_limit_and_garbled_item_fail(tmp_path):
    a = run_with(tmp_path / "a", [item("eye", "50 mV (at least 20) at tt")])
    b = run_with(tmp_path / "b", [item("eye", "50 mV (at least 10) at tt")])
    with pytest.raises(MarginError, match="other limits"):
        rc.compare(rc.read_report(a), rc.read_report(b))
    c = run_with(tmp_path / "c", [item("eye", "fifty mV at tt")])
    with pytest.raises(MarginError):
        rc.read_report(c)
    with pytest.raises(MarginError):
        rc.read_report(tmp_path / "missing")
