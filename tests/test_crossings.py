import numpy as np
import pytest

from pam4tx import crossings as cx

UI = 62.5e-12


def pam4_wave(shift_s=0.0, offset_v=0.0, symbols=(-3, 1, 3, -1, -3, 3, 1, -1), step=0.1e-12):
    """Levels of 0.1 V a step, 20 ps linear edges centred on each symbol boundary."""
    t = np.arange(0, (len(symbols) + 1) * UI, step)
    v = np.full(t.shape, 0.1 * symbols[0])
    for k in range(1, len(symbols)):
        edge = k * UI + shift_s
        ramp = np.clip((t - edge + 10e-12) / 20e-12, 0, 1)
        v = v + 0.1 * (symbols[k] - symbols[k - 1]) * ramp
    return t, v + offset_v


def test_crossings_of_a_known_ramp():
    t = np.linspace(0, 10e-12, 101)
    tc, d = cx.crossings(t, t * 1e11 - 0.5, 0.0, 0, 10e-12)
    assert tc == pytest.approx([5e-12]) and list(d) == [1]
    tc, d = cx.crossings(t, 0.5 - t * 1e11, 0.0, 0, 10e-12)
    assert list(d) == [-1]


def test_shift_of_a_delayed_copy():
    ref = pam4_wave()
    late = pam4_wave(shift_s=0.3e-12)
    s = cx.shift(ref, late, (-0.2, 0.0, 0.2), 20e-12, 8 * UI, UI / 4)
    assert s.largest_s == pytest.approx(0.3e-12, abs=0.01e-12)
    assert s.mean_s == pytest.approx(0.3e-12, abs=0.01e-12)
    assert s.unpaired == 0 and s.paired > 10
    early = cx.shift(late, ref, (-0.2, 0.0, 0.2), 20e-12, 8 * UI, UI / 4)
    assert early.mean_s == pytest.approx(-0.3e-12, abs=0.01e-12)


def test_offset_moves_crossings_by_the_edge_rate():
    # 2 mV on an edge of 0.1 V / 20 ps (a level step) moves its crossing by 0.4 ps; larger steps less
    s = cx.shift(pam4_wave(), pam4_wave(offset_v=2e-3), (0.0,), 20e-12, 8 * UI, UI / 4)
    assert 0.1e-12 < s.largest_s < 0.45e-12


def test_missing_crossing_is_unpaired():
    ref = pam4_wave(symbols=(-3, 3, -3, 3))
    flat = pam4_wave(symbols=(-3, 3, 3, 3))
    s = cx.shift(ref, flat, (0.0,), 20e-12, 4 * UI, UI / 4)
    assert s.unpaired == 2 and s.paired == 1


def test_bad_inputs_fail():
    t, v = pam4_wave()
    with pytest.raises(cx.CrossingError):
        cx.crossings(t, v[:-1], 0.0, 0, 1e-10)
    with pytest.raises(cx.CrossingError):
        cx.crossings(t[::-1], v, 0.0, 0, 1e-10)
    with pytest.raises(cx.CrossingError):
        cx.crossings(t, v, 0.0, 0, 1e-6)
    with pytest.raises(cx.CrossingError):
        cx.shift((t, v), (t, v), (5.0,), 20e-12, 8 * UI, UI / 4)
    with pytest.raises(cx.CrossingError):
        cx.shift((t, v), (t, v), (0.0,), 20e-12, 8 * UI, 0)
