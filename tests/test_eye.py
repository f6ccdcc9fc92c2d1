"""The far-end eye measurement (pam4tx.eye) on waveforms whose eye is known by construction."""
import warnings

import numpy as np
import pytest

from pam4tx import eye, prbs
from pam4tx.spice import SimError, read_wrdata

UI = 62.5e-12
TR = 15e-12                     # linear edges centred on the symbol boundaries
DELAY = 2.3037e-9               # far-end start of stream symbol 0
STEP = 0.05                     # V per level unit: levels +-150 and +-50 mV, eyes of 100 mV


def waveform(stream, volts=None, delay=DELAY, tr=TR, dt=0.5e-12):
    volts = volts or {L: STEP * L for L in (-3, -1, 1, 3)}
    lv = np.array([volts[int(s)] for s in stream])
    b = delay + np.arange(1, lv.size) * UI
    tp = np.concatenate([[0.0], np.ravel(np.column_stack([b - tr / 2, b + tr / 2])), [delay + lv.size * UI + 1e-9]])
    vp = np.concatenate([[lv[0]], np.ravel(np.column_stack([lv[:-1], lv[1:]])), [lv[-1]]])
    t = np.arange(0, tp[-1], dt)
    return t, np.interp(t, tp, vp)


@pytest.fixture(scope="module")
def sent():
    return prbs.lane_stream(40, 140)


def test_ideal_eye_known_height_width_and_instant(sent):
    stream, first = sent
    t, v = waveform(stream)
    e = eye.measure(t, v, UI, stream, first)
    assert e.symbol_errors == 0
    assert e.symbols_compared == 140
    assert abs(e.delay_s - DELAY) < UI / 32
    # slicer instant at the window centre
    assert abs(e.slicer_times_s[0] - (DELAY + (first + 0.5) * UI)) < 0.5e-12
    np.testing.assert_allclose(e.heights_mv, [100, 100, 100], atol=0.2)
    np.testing.assert_allclose(e.thresholds_v, [-0.1, 0.0, 0.1], atol=1e-4)
    # outer eyes open UI - 2 tr/3 at their thresholds, the middle one UI - tr/2
    np.testing.assert_allclose(e.widths_ui, [1 - 2 * TR / 3 / UI, 1 - TR / 2 / UI, 1 - 2 * TR / 3 / UI],
                               atol=0.006)
    assert e.eye_height_min_mv == pytest.approx(100, abs=0.2)
    assert e.eye_width_min_ui == pytest.approx(1 - 2 * TR / 3 / UI, abs=0.006)


def test_filtered_and_glitched_start_keeps_alignment(sent):
    stream, first = sent
    t, v = waveform(stream)
    v = v.copy()
    v[(t > 0.3e-9) & (t < 0.5e-9)] = 0.2              # a start-up glitch before the stream
    a = np.exp(-(t[1] - t[0]) / 12e-12)               # 12 ps RC low-pass: a causal channel
    y = np.empty_like(v)
    acc = v[0]
    for i, x in enumerate(v):
        acc = a * acc + (1 - a) * x
        y[i] = acc
    e = eye.measure(t, y, UI, stream, first)
    assert e.symbol_errors == 0
    assert 60 < e.eye_height_min_mv < 100
    # the eye centre moves later by about the filter's delay, never by a whole UI
    assert 0 < e.slicer_times_s[0] - (DELAY + (first + 0.5) * UI) < 0.5 * UI


def test_delay_comes_from_the_known_start_alone(sent):
    """The delay is taken from the idle symbol and the run-in only: garbling every PRBS symbol leaves
    it where it was, and every garbled symbol is then counted as an error (no realignment)."""
    stream, first = sent
    t, v = waveform(stream)
    d0 = eye.find_delay(t, v, UI, stream, first)
    garbled = stream.copy()
    garbled[first:] = -garbled[first:]
    tg, vg = waveform(garbled)
    d1 = eye.find_delay(tg, vg, UI, stream, first)
    assert abs(d0 - DELAY) < UI / 32 and abs(d1 - d0) <= UI / 32 + 1e-15   # one step of its grid
    e = eye.measure(tg, vg, UI, stream, first)
    assert e.symbol_errors == 140


def test_swapped_symbols_are_counted(sent):
    stream, first = sent
    k = first + 10
    while stream[k] == stream[k + 1]:
        k += 1
    wrong = stream.copy()
    wrong[[k, k + 1]] = wrong[[k + 1, k]]
    t, v = waveform(wrong)
    e = eye.measure(t, v, UI, stream, first, delay=DELAY)
    assert e.symbol_errors == 2
    assert e.eye_height_min_mv < 0


def test_sign_flip_is_counted(sent):
    stream, first = sent
    t, v = waveform(stream)
    e = eye.measure(t, -v, UI, stream, first, delay=DELAY)
    assert e.symbol_errors > 100
    assert e.eye_height_min_mv < -100


def test_factor_two_amplitude_doubles_height(sent):
    stream, first = sent
    t, v = waveform(stream)
    e1 = eye.measure(t, v, UI, stream, first)
    e2 = eye.measure(t, 2 * v, UI, stream, first)
    assert e2.eye_height_min_mv == pytest.approx(2 * e1.eye_height_min_mv, rel=0.005)
    assert e2.eye_width_min_ui == pytest.approx(e1.eye_width_min_ui, abs=0.006)


@pytest.mark.parametrize("squeezed", ["top", "bottom"])
def test_unequal_eyes_smallest_picked_in_both_orders(sent, squeezed):
    stream, first = sent
    volts = {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}
    if squeezed == "top":
        volts[3] = 0.12
    else:
        volts[-3] = -0.12
    t, v = waveform(stream, volts)
    e = eye.measure(t, v, UI, stream, first)
    assert e.symbol_errors == 0
    i = 2 if squeezed == "top" else 0
    assert e.heights_mv[i] == pytest.approx(70, abs=0.3)
    assert e.heights_mv[2 - i] == pytest.approx(100, abs=0.3)
    assert e.eye_height_min_mv == pytest.approx(70, abs=0.3)
    assert int(np.argmin(e.widths_ui)) == i
    assert e.eye_width_min_ui == pytest.approx(e.widths_ui[i])


def test_too_short_or_garbled_waveform_fails(sent):
    stream, first = sent
    t, v = waveform(stream)
    cut = t < DELAY + (first + 60) * UI
    with pytest.raises(eye.EyeError):
        eye.measure(t[cut], v[cut], UI, stream, first)
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(eye.EyeError):
        eye.measure(t, bad, UI, stream, first)
    with pytest.raises(eye.EyeError):
        eye.measure(t[::-1], v, UI, stream, first)
    with pytest.raises(eye.EyeError):
        eye.measure(t, v, UI, np.where(stream == 1, 2, stream), first)


def test_missing_or_garbled_ngspice_output_fails(tmp_path):
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "far.txt", ncols=2)
    (tmp_path / "far.txt").write_text(" 0.0 0.1 0.0 0.2\n 1e-12 0.1 garbage\n")
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "far.txt", ncols=2)
    (tmp_path / "far.txt").write_text("")
    with warnings.catch_warnings(), pytest.raises(SimError):
        warnings.simplefilter("ignore")                 # numpy warns of an empty file before we fail
        read_wrdata(tmp_path / "far.txt", ncols=2)


def test_energy_known_values():
    t = np.arange(0, 20e-9, 1e-12)
    p = np.full_like(t, 11.2e-3)                        # 11.2 mW at 32 Gb/s is 0.35 pJ/bit
    assert eye.energy_pj_per_bit(t, p, 2e-9, UI) == pytest.approx(0.35, rel=1e-6)
    # a step outside the window changes nothing; one inside counts by its share
    p2 = np.where(t < 1.9e-9, 1.0, 11.2e-3)
    assert eye.energy_pj_per_bit(t, p2, 2e-9, UI) == pytest.approx(0.35, rel=1e-3)
    p3 = np.where(t < 2e-9 + 63.5 * UI, 0.0, 22.4e-3)   # zero for the first half, double for the second
    assert eye.energy_pj_per_bit(t, p3, 2e-9, UI) == pytest.approx(0.35, rel=0.02)
    with pytest.raises(eye.EyeError):
        eye.energy_pj_per_bit(t, p, 15e-9, UI)          # window past the end of the run


def test_plot_writes_small_png(sent, tmp_path):
    stream, first = sent
    t, v = waveform(stream)
    e = eye.measure(t, v, UI, stream, first)
    out = eye.plot_eye(e, t, v, tmp_path / "eye.png", "known eye")
    assert out.stat().st_size < 150_000
