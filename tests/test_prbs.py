"""The logic's reference streams (pam4tx.prbs) against values worked out by hand."""
import numpy as np
import pytest

from pam4tx import prbs


def test_bits_follow_the_recurrence_and_period():
    b = prbs.prbs7_bits(600)
    # x^7 + x^6 + 1 from seed all ones: the register shifts out 0s while 0x7f's top bits agree.
    assert "".join(map(str, b[:16])) == "0000001000001100"
    assert all(b[n] == b[n - 7] ^ b[n - 6] for n in range(7, 600))
    assert np.array_equal(b[:127], b[127:254])
    assert not any(np.array_equal(b[:200], b[p:p + 200]) for p in range(1, 127))
    assert b[:127].sum() == 64                     # a maximal-length sequence: 64 ones, 63 zeros


def test_symbols_period_127_and_first_values():
    s = prbs.prbs7_symbols(400)
    assert [p for p in range(1, 200) if np.array_equal(s[:200], s[p:p + 200])] == [127]
    # bits 00 00 00 10 00 00 11 00 -> (LSB, MSB) pairs -> levels
    assert list(s[:8]) == [-3, -3, -3, -1, -3, -3, 3, -3]
    counts = {int(k): int(v) for k, v in zip(*np.unique(s[:127], return_counts=True))}
    assert counts == {-3: 31, -1: 32, 1: 32, 3: 32}


def test_word_mapping_msb_is_bit_2k_plus_1():
    assert prbs.word_symbols(0b10) == [1] + [-3] * 15        # MSB 0, LSB... bit 1 set = MSB of symbol 0
    assert prbs.word_symbols(0b01) == [-1] + [-3] * 15       # bit 0 = LSB of symbol 0
    assert prbs.word_symbols(0b11 << 30) == [-3] * 15 + [3]  # symbol 15 is the top two bits
    w = prbs.words(3)
    flat = sum((prbs.word_symbols(x) for x in w), [])
    assert flat == list(prbs.prbs7_symbols(48))


def test_taps_relations_and_inversion():
    stream, first = prbs.lane_stream(5, 200)
    t = prbs.taps(stream)
    n = np.arange(1, stream.size - 1)
    assert np.array_equal(t["pre"][n], stream[n + 1])
    assert np.array_equal(t["post"][n], stream[n - 1])
    assert np.array_equal(t["main"], stream)
    tb = prbs.tap_bits(stream)
    msb, lsb = prbs.symbol_bits(stream)
    assert np.array_equal(tb["main"][0], msb) and np.array_equal(tb["main"][1], lsb)
    # pre carries the complement of the next symbol's bits: next +3 (11) -> 00
    k = first + 6                                  # PRBS symbol 7 is -3, PRBS symbol 6 is +3
    assert stream[k + 1] == -3 and stream[k] == 3
    assert (tb["pre"][0][k], tb["pre"][1][k]) == (1, 1)
    assert (tb["post"][0][k + 1], tb["post"][1][k + 1]) == (0, 0)
    assert list(stream[first - 16:first]) == prbs.RUN_IN


def test_line_mapping():
    assert prbs.line_index(0, 0, 0) == 0
    assert prbs.line_index(1, 3, 1) == 23
    assert prbs.line_index(2, 7, 1) == 47
    with pytest.raises(ValueError):
        prbs.line_index(3, 0, 0)
    stream = np.array([-3, -1, 1, 3, 3, 1, -1, -3, 1, 1, 1, 1, 1, 1, 1, 1])
    lines = prbs.d2g_cycles(stream)
    assert lines.shape == (2, 48)
    # cycle 0 slot 3 is +3: main MSB and LSB set
    assert lines[0, 16 + 7] == 1 and lines[0, 16 + 6] == 1
    # cycle 0 slot 1 is -1 (01): main MSB 0, LSB 1
    assert lines[0, 16 + 3] == 0 and lines[0, 16 + 2] == 1
    # pre of slot 2 is s[3] = +3, complemented -> 00; post of slot 2 is s[1] = -1 (01) -> 10
    assert lines[0, 5] == 0 and lines[0, 4] == 0
    assert lines[0, 32 + 5] == 1 and lines[0, 32 + 4] == 0
    # pre of the last slot of cycle 0 looks across the boundary at cycle 1 slot 0 (+1 = 10 -> 01)
    assert lines[0, 15] == 0 and lines[0, 14] == 1
    # idle: main 00, pre and post complemented 11
    idle = prbs.idle_lines()
    assert idle[16:32].sum() == 0 and idle[:16].sum() == 16 and idle[32:].sum() == 16


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        prbs.symbol_bits([0, 2])
    with pytest.raises(ValueError):
        prbs.bits_to_symbols([1, 0, 1])
