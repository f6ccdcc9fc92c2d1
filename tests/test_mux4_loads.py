"""The stream-load deck of benches/blocks/mux4.py: three settings of the one driver netlist, each on its
control pins."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import mux4  # noqa: E402


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    work = tmp_path_factory.mktemp("loads")
    text, times = mux4.stream_load_deck(work, work / "header.spice", work / "cells.spice", 0.7)
    return work, text, times


def pin(text, case, name):
    (line,) = [x for x in text.splitlines() if x.startswith(f"Vc_{name}_{case} ")]
    return float(line.split()[-1])


def test_each_case_sets_its_ffe_and_trim_codes(deck):
    work, text, _ = deck
    # pre 10 = 1010, post 18 = 10010
    assert [pin(text, "taps", f"ffe_pre{b}") for b in (3, 2, 1, 0)] == [0.7, 0, 0.7, 0]
    assert [pin(text, "taps", f"ffe_post{b}") for b in (4, 3, 2, 1, 0)] == [0.7, 0, 0, 0.7, 0]
    for case in ("msb", "lsb"):
        assert all(pin(text, case, f"ffe_pre{b}") == 0 for b in range(4))
        assert all(pin(text, case, f"ffe_post{b}") == 0 for b in range(5))
    # trim -16,16 puts every segment on main LSB, neutral every segment on MSB
    for side in ("p", "n"):
        assert all(pin(text, "lsb", f"tsell_{side}{i}") == 0.7 for i in range(6))
        assert all(pin(text, "msb", f"tselm_{side}{i}") == 0.7 for i in range(6))
    # impedance code 28 = 011100
    for case in mux4.LOAD_CASES:
        assert [pin(text, case, f"en_pu_n{b}") for b in range(5, -1, -1)] == [0, 0.7, 0.7, 0.7, 0, 0]


def test_each_copy_is_wired_through_every_port(deck):
    work, text, times = deck
    for case in mux4.LOAD_CASES:
        sub = (work / f"driver_{case}.sp").read_text()
        (head,) = [x for x in sub.splitlines() if x.startswith(f".subckt driver_{case} ")]
        (inst,) = [x for x in text.splitlines() if x.startswith(f"Xd_{case} ")]
        ports, nodes = head.split()[2:], inst.split()[1:-1]
        assert len(nodes) == len(ports)
        assert all(n == f"{p}_{case}" for p, n in zip(ports, nodes) if p.startswith(("en_", "ffe_", "t")))
        assert f".ends driver_{case}" in sub
        assert all(f"Rc_{p}_{case} cs_{p}_{case} {p}_{case} 1k" in text
                   for p in ports if p.startswith(("en_", "ffe_", "tsel", "tpos")))
    assert len(times) == 3 * len(mux4.STREAMS)


@pytest.mark.parametrize("case", [((11, 0), (0, 0)), ((0, 19), (0, 0)), ((0, 0), (17, 0))])
def test_a_case_out_of_range_fails(tmp_path, monkeypatch, case):
    monkeypatch.setitem(mux4.LOAD_CASES, "taps", case)
    with pytest.raises(mux4.spice.SimError):
        mux4.stream_load_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7)
