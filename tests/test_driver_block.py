"""The driver block benches (benches/driver_block.py, benches/blocks/driver_tran.py) on the one driver
netlist: the states and pins they set, on known levels."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import driver_block as db  # noqa: E402
import driver_tran  # noqa: E402

CODES = {"pu_p": 27, "pd_p": 26, "pu_n": 25, "pd_n": 24}


def bare_bench(tmp_path, answers):
    """A Bench without its header and cells, whose runs return the given (vp, vn) and keep their states."""
    b = object.__new__(db.Bench)
    b.corner, b.wd, b.vdd, b.runs = "tt", tmp_path, 0.7, 0
    b.seen = []

    def states(name, st):
        b.seen.append((name, st))
        return answers(st)

    b.states = states
    return b


@pytest.mark.parametrize("tap, ffe, stream", [("post", (0, 5), "postm"), ("pre", (5, 0), "prem")])
def test_ffe_row_sets_the_tap_on_the_ffe_pins(tmp_path, tap, ffe, stream):
    # steady levels -0.3, -0.1, 0.1, 0.3 and a +3 transition of 0.375: 20 log10(1.25) = 1.938 dB
    diff = np.array([-0.3, -0.1, 0.1, 0.3, 0.375])
    b = bare_bench(tmp_path, lambda st: (0.35 + diff / 2, 0.35 - diff / 2))
    r = b.ffe_row(CODES, tap, 5)
    assert r["deemph_db"] == pytest.approx(20 * math.log10(1.25))
    assert r["ratio"] == pytest.approx(1 / 3)
    (name, st), = b.seen
    assert name == f"{tap}05"
    assert all(s["ffe"] == ffe and s["codes"] == CODES for s in st)
    # held levels: the tap's stream the inverse of main; the last state every stream at +3
    assert [s["bits"][stream] for s in st] == [1, 1, 0, 0, 1]
    assert [s["bits"]["mainm"] for s in st] == [0, 0, 1, 1, 1]


def test_ffe_row_swapped_levels_fail(tmp_path):
    diff = np.array([0.3, 0.1, -0.1, -0.3, -0.375])
    b = bare_bench(tmp_path, lambda st: (0.35 + diff / 2, 0.35 - diff / 2))
    with pytest.raises(ValueError):
        b.ffe_row(CODES, "post", 5)


def test_levels_hold_the_trim_on_both_sides_with_the_ffe_off(tmp_path):
    # a 45 ohm source: the pad follows 45/95 of the 20 mV termination step
    def answers(st):
        k = 45 / 95
        return np.array([0.5, 0.5 + k * db.DVT]), np.array([0.2, 0.2 + k * db.DVT])

    b = bare_bench(tmp_path, answers)
    lv, zp, zn, vp, vn = b.levels(CODES, name="t", trim=(3, -5))
    assert zp == pytest.approx([45.0] * 4) and zn == pytest.approx([45.0] * 4)
    assert lv == pytest.approx([0.3] * 4)
    for _, st in b.seen:
        assert [s["dvt"] for s in st] == [0.0, db.DVT]
        assert all(s["trim"] == {"p": (3, -5), "n": (3, -5)} and s["ffe"] == (0, 0) and s["codes"] == CODES
                   for s in st)


def test_ac_deck_holds_the_codes_on_the_pins(tmp_path, monkeypatch):
    import driver_common as dc
    b = bare_bench(tmp_path, None)
    b.hdr, b.cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    b.drv = dc.netlist(tmp_path / "driver.sp")

    def stop(deck, wd):
        raise db.spice.SimError("stopped")

    monkeypatch.setattr(db.spice, "run", stop)
    with pytest.raises(db.spice.SimError):
        b.ac(CODES)
    deck = (tmp_path / "ac.sp").read_text()
    # 26 = 011010 on P pull-down, FFE codes 0
    assert "vc_en_pd_p1 cs_en_pd_p1 0 0.7\n" in deck and "vc_en_pd_p0 cs_en_pd_p0 0 0\n" in deck
    assert "vc_en_pd_b_p0 cs_en_pd_b_p0 0 0.7\n" in deck and "vc_ffe_pre1 cs_ffe_pre1 0 0\n" in deck


def write_codes(root, text):
    (root / "benches").mkdir()
    (root / "benches" / "lane_codes.toml").write_text(text)


def test_first_cut_codes_read_and_checked(tmp_path, monkeypatch):
    monkeypatch.setattr(db, "ROOT", tmp_path)
    write_codes(tmp_path, '[tt]\nzpu_p = 27\nzpd_p = 26\nzpu_n = 25\nzpd_n = 24\ntrim_p = "0,0"\n'
                          'trim_n = "0,0"\n[ss_hot]\nzpu_p = 64\nzpd_p = 26\nzpu_n = 25\nzpd_n = 24\n')
    assert db.first_cut_codes("tt") == CODES
    with pytest.raises(ValueError):
        db.first_cut_codes("ss_hot")
    with pytest.raises(db.spice.SimError):
        db.first_cut_codes("ff_cold")


def test_driver_tran_refuses_a_code_out_of_range(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def never(deck, wd):
        raise AssertionError("a deck ran at a code out of range")

    monkeypatch.setattr(driver_tran.spice, "run", never)
    assert driver_tran.main(["--corner", "tt", "--zpu", "64", "--zpd", "27"]) == 1
    assert "0..63" in capsys.readouterr().err


def test_ac_split_groups_edit_their_block_of_the_driver_cells():
    import driver_ac_split as ac
    import driver_common as dc
    text = "\n".join((ROOT / "circuits" / f"{c}.sp").read_text() for c in dc.CELLS)
    lines = text.splitlines()
    decode, inside = set(), False
    for i, line in enumerate(lines):
        inside = (inside or line.split()[:2] == [".subckt", "ffe_decode"]) and line.split()[:1] != [".ends"]
        if inside:
            decode.add(i)
    assert len(decode) > 10
    for name, (_, block, edit) in ac.GROUPS.items():
        if block is None:
            continue
        edited = ac.edit_block(text, block, edit).splitlines()
        changed = {i for i, (a, b) in enumerate(zip(lines, edited)) if a != b}
        assert changed and not changed & decode, name


def test_driver_tran_streams_as_the_logic_sends_them():
    bits = driver_tran.stream_bits([-3, 3, -1])
    assert bits["mainm"] == [0, 1, 0] and bits["mainl"] == [0, 1, 1]
    # post: the inverse of -3, -3, 3; pre: the inverse of 3, -1, -1
    assert bits["postm"] == [1, 1, 0] and bits["postl"] == [1, 1, 0]
    assert bits["prem"] == [0, 1, 1] and bits["prel"] == [0, 0, 0]


@pytest.mark.parametrize("pattern", [[], [-3, 2, 1], [3, None]])
def test_driver_tran_garbled_pattern_fails(pattern):
    with pytest.raises(ValueError):
        driver_tran.stream_bits(pattern)
