"""The ffe_decode block bench's reading of the select pairs on known levels."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "blocks"), str(ROOT)]

import ffe_decode as fd  # noqa: E402

VDD = 0.7


def _levels(on: set[str]) -> dict:
    return {g: ((0.01, 0.69) if g in on else (0.69, 0.01)) for g in fd.GROUPS}


def test_units_are_counted_by_tap():
    assert fd.units_on_taps(_levels(set()), VDD) == {"post": 0, "pre": 0}
    assert fd.units_on_taps(_levels({"po8", "po3", "po4"}), VDD) == {"post": 15, "pre": 0}
    # the same group names on the other tap: a swapped tap is caught
    assert fd.units_on_taps(_levels({"pr4", "pr3", "pr2", "pr1"}), VDD) == {"post": 0, "pre": 10}


def test_the_group_sizes_make_the_taps():
    assert sum(n for n, tap in fd.GROUPS.values() if tap == "post") == fd.POST_MAX
    assert sum(n for n, tap in fd.GROUPS.values() if tap == "pre") == fd.PRE_MAX


@pytest.mark.parametrize("pair", [(0.35, 0.35), (0.69, 0.69), (0.01, 0.01), (float("nan"), 0.7)])
def test_a_pair_that_is_not_complementary_fails(pair):
    lv = _levels(set())
    lv["po2"] = pair
    with pytest.raises(fd.DecodeError):
        fd.units_on_taps(lv, VDD)


def test_missing_group_fails():
    lv = _levels(set())
    del lv["pr3"]
    with pytest.raises(fd.DecodeError):
        fd.units_on_taps(lv, VDD)


def test_code_pins_are_the_binary_codes():
    seq = fd.codes()
    assert len(seq) == 32 and seq[18] == (2, 18) and seq[10] == (10, 10)
    assert [fd.pin_bit(p, 10, 18) for p in fd.CODE_PINS] == [1, 0, 1, 0, 1, 0, 0, 1, 0]
