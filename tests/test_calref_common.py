"""The calibration references' curve functions (benches/blocks/calref_common.py): codes, parsing and
crossings on known curves, and failures on missing or garbled input."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import calref_common as cc  # noqa: E402
from pam4tx import spice  # noqa: E402


def test_code_levels_bits_and_complements():
    lv = cc.code_levels("code", 5, 10, 0.7)
    assert lv["code0"] == 0.7 and lv["code1"] == 0.0 and lv["code2"] == 0.7 and lv["code9"] == 0.0
    assert lv["code_b0"] == 0.0 and lv["code_b1"] == 0.7 and lv["code_b9"] == 0.7
    assert len(lv) == 20
    with pytest.raises(ValueError):
        cc.code_levels("en_pu", 64, 6, 0.7)
    with pytest.raises(ValueError):
        cc.code_levels("en_pu", -1, 6, 0.7)


def test_ports_high_bit_first():
    assert cc.ladder_ports()[:2] == ["code9", "code8"] and cc.ladder_ports()[10] == "code_b9"
    assert cc.replica_ports()[0] == "en_pu5" and cc.replica_ports()[-1] == "en_pd_b0"


def test_replica_nr_from_the_cell():
    assert cc.replica_nr((ROOT / "circuits" / "replica.sp").read_text()) >= 1
    text = ".subckt replica a b\n+ c vdd vss params: nr=3\n.ends replica\n"
    assert cc.replica_nr(text) == 3
    with pytest.raises(spice.SimError):
        cc.replica_nr(".subckt other a b params: nr=3\n.ends\n")


def curves(pu_cross=27.3, pd_cross=30.6, pu_b=None):
    c = np.arange(64)
    node_a = 0.35 + 0.002 * (c - pu_cross)
    pu = int(round(pu_cross))
    node_b = node_a[pu if pu_b is None else pu_b] - 0.002 * (c - pd_cross)
    return {"node_a_v": node_a, "node_b_v": node_b, "node_b_pu_code": pu if pu_b is None else pu_b,
            "rext_ohm": 1500.0}


def test_crossing_codes_on_known_curves():
    assert cc.crossing_codes(curves(27.3, 30.6), 0.7) == (27, 31)
    assert cc.crossing_codes(curves(27.7, 30.4), 0.7) == (28, 30)


def test_node_b_targets_node_a_at_its_own_pull_up_code():
    c = curves(27.3, 30.6, pu_b=29)
    assert cc.crossing_codes(c, 0.7) == (27, 31)
    c["node_b_v"] = c["node_b_v"] + 0.002 * 2
    assert cc.crossing_codes(c, 0.7) == (27, 33)


def test_swapped_curves_fail():
    c = curves()
    c["node_a_v"] = c["node_a_v"][::-1]
    with pytest.raises(ValueError):
        cc.crossing_codes(c, 0.7)
    c = curves()
    c["node_b_v"] = c["node_b_v"][::-1]
    with pytest.raises(ValueError):
        cc.crossing_codes(c, 0.7)


@pytest.mark.parametrize("change", [{"node_a_v": np.zeros(63)}, {"node_b_pu_code": 64}, {"node_b_v": None}])
def test_garbled_curves_fail(change):
    c = curves()
    for k, v in change.items():
        if v is None:
            del c[k]
        else:
            c[k] = v
    with pytest.raises(ValueError):
        cc.crossing_codes(c, 0.7)


def test_no_crossing_fails():
    c = curves()
    c["node_a_v"] = c["node_a_v"] + 0.2
    with pytest.raises(ValueError):
        cc.crossing_codes(c, 0.7)


def test_printed_values_are_counted():
    log = "v(node_a) = 3.1e-01\nv(node_a) = 3.2e-01\nother = 1\n"
    assert list(cc._printed(log, "v(node_a)", 2)) == [0.31, 0.32]
    with pytest.raises(spice.SimError):
        cc._printed(log, "v(node_a)", 3)


def test_rest_rows_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SimError):
        cc.rest_rows(tmp_path / "none.dat", 2)
    bad = tmp_path / "bad.dat"
    bad.write_text("1e-9 0.1 0.2\n2e-9 0.1 x\n")
    with pytest.raises(spice.SimError):
        cc.rest_rows(bad, 2)
    short = tmp_path / "short.dat"
    short.write_text("1e-9 0.1 0.2\n")
    with pytest.raises(spice.SimError):
        cc.rest_rows(short, 2)
    good = tmp_path / "good.dat"
    good.write_text("1e-9 0.1 0.2\n2e-9 0.1 0.3\n")
    t, rows = cc.rest_rows(good, 2)
    assert rows.shape == (2, 2) and t[-1] == 2e-9


def test_ladder_taps_without_the_ladder_fails(tmp_path):
    hdr, _ = spice.header_and_cells(tmp_path, "tt", cells=["pad"])
    cells = tmp_path / "nothing.spice"
    cells.write_text("* no ladder here\n")
    with pytest.raises(spice.SimError):
        cc.ladder_taps(tmp_path / "run", hdr, cells, 0.7)


def test_replica_nr_reads_only_the_replica_line():
    text = ".subckt replica a b\n+ c vdd vss\nR1 a b 1k\n.ends replica\n.subckt other x params: nr=5\n.ends\n"
    with pytest.raises(spice.SimError):
        cc.replica_nr(text)


def test_refladder_bench_loads_vref_with_the_comparator_cell():
    import refladder_block as rb
    from pam4tx.junction import rule_misses
    text, t_stop, t_change = rb.settling_deck(Path("h"), Path("n"), 0.7, [906, 256, 0])
    assert "cmp_standin" not in text and text.count(" comparator\n") == 1 and " selector\n" in text
    assert rule_misses(text) == []
    assert len(t_change) == 2 and t_stop > t_change[-1] + rb.CKCAL - rb.CODE_DELAY
    top, inside = [], False
    for line in text.splitlines():
        inside = (inside or line.startswith(".subckt")) and not line.startswith(".ends")
        if line and not inside and line[0] not in "*.":
            top.append(line.split()[0].lower())
    assert len(top) == len(set(top))
    # the code lines step at the changes: code1 of 906 is 1, of 256 is 0
    line = next(l for l in text.splitlines() if l.startswith("vs_code1 "))
    assert line.split("PWL(")[1].split()[1] == "0"
