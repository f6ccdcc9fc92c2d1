"""The model's eyes (model.eye) on responses whose eyes are known by hand."""
import numpy as np
import pytest
from scipy.special import ndtri

from model import eye as me
from model import ffe as mffe
from model import pulse as mp

OS = mp.OVERSAMPLE
EVEN = [-3.0, -1.0, 1.0, 3.0]
Q12 = -ndtri(1e-12)             # 7.034


def response(cursors, first=-2, n_ui=40):
    """A per-symbol response, flat over each UI: cursor k over [k - 1/2, k + 1/2) UI around the peak."""
    h = np.zeros(n_ui * OS)
    peak = (n_ui // 2) * OS
    for k, c in enumerate(cursors, start=first):
        h[peak + k * OS - OS // 2:peak + k * OS + OS // 2] = c
    return h, peak


def stat(h, peak, levels=EVEN, noise=0.0, jitter=0.0, ber=1e-12, dv=me.DV):
    return me.statistical_eye(h, peak, levels, ber=ber, noise_v=noise, jitter_ui=jitter, phases_ui=[0.0],
                              dv=dv)


# ---- agreement figure (R6)

def test_agreement_identical_eyes_is_zero():
    assert me.model_eye_error_pct(52.6, 52.6) == 0.0


def test_agreement_ten_percent_both_ways():
    assert me.model_eye_error_pct(0.9 * 52.6, 52.6) == pytest.approx(10.0)
    assert me.model_eye_error_pct(1.1 * 52.6, 52.6) == pytest.approx(10.0)


@pytest.mark.parametrize("lane", [0.0, -3.0])
def test_agreement_closed_lane_eye_gives_no_figure(lane):
    with pytest.raises(me.NoAgreementFigure):
        me.model_eye_error_pct(40.0, lane)


@pytest.mark.parametrize("bad", [(None, 50.0), ("x", 50.0), (50.0, float("nan")), (float("inf"), 50.0)])
def test_agreement_garbled_fails(bad):
    with pytest.raises(me.ModelEyeError):
        me.model_eye_error_pct(*bad)


# ---- statistical eye

def test_ideal_channel_gives_the_full_level_spacing():
    h, peak = response([0, 0, 0.05, 0, 0])
    s = stat(h, peak)
    np.testing.assert_allclose(s.heights_mv, [100, 100, 100], atol=1e-6)
    np.testing.assert_allclose(s.worst_case_mv, [100, 100, 100], atol=1e-6)


def test_two_cursor_pulse_hand_computed():
    # main 50 mV, post 10 mV per level unit: 2 * 50 - 6 * 10 = 40 mV each
    h, peak = response([0, 0, 0.05, 0.01, 0])
    s = stat(h, peak)
    np.testing.assert_allclose(s.heights_mv, [40, 40, 40], atol=0.02)
    assert s.eye_height_min_mv == pytest.approx(40, abs=0.02)


@pytest.mark.parametrize("levels,worst", [([-3, -1.2, 1, 3], 0), ([-3, -1, 1.2, 3], 2)])
def test_smallest_eye_is_picked_on_either_side(levels, worst):
    # eyes c0 * spacing - 6 * c1 with spacings 1.8/2.2/2.0 or 2.0/2.2/1.8
    h, peak = response([0, 0, 0.05, 0.01, 0])
    s = stat(h, peak, levels)
    spacing = np.diff(levels)
    np.testing.assert_allclose(s.heights_mv, 1e3 * (0.05 * spacing - 0.01 * 6), atol=0.02)
    assert int(np.argmin(s.heights_mv)) == worst
    assert s.eye_height_min_mv == pytest.approx(1e3 * (0.05 * 1.8 - 0.06), abs=0.02)


def test_no_noise_equals_the_worst_pattern():
    rng = np.random.default_rng(7)
    cursors = [0.004, 0, 0.06] + list(rng.uniform(-0.006, 0.006, 5))
    h, peak = response(cursors)
    hand = 1e3 * (2 * 0.06 - 6 * np.sum(np.abs(cursors[:2] + cursors[3:])))
    fine = stat(h, peak, dv=1e-7)
    np.testing.assert_allclose(fine.worst_case_mv, hand, atol=1e-6)
    np.testing.assert_allclose(fine.heights_mv, hand, atol=1e-3)
    # on the model's grid each cursor's masses may sit up to one step outward
    coarse = stat(h, peak)
    assert np.all(np.abs(coarse.heights_mv - hand) <= 2 * 6 * 1e3 * me.DV)


@pytest.mark.parametrize("sigma", [0.5e-3, 1e-3, 2e-3])
def test_noise_shrinks_an_isolated_pair_by_two_q(sigma):
    h, peak = response([0, 0, 0.05, 0, 0])
    s = stat(h, peak, noise=sigma)
    np.testing.assert_allclose(s.heights_mv, 100 - 2 * Q12 * 1e3 * sigma, atol=0.03)
    assert Q12 == pytest.approx(7.034, abs=1e-3)


def test_noise_and_isi_both_count():
    h, peak = response([0, 0, 0.05, 0.01, 0])
    s = stat(h, peak, noise=1e-3)
    # the 1e-12 tail of ISI plus noise lies inside the worst pattern plus 7 sigma, outside it alone
    assert 40 - 2 * Q12 - 0.05 < s.eye_height_min_mv < 40
    assert s.eye_height_min_mv < 40 - 2 * 4.0


def test_jitter_on_a_flat_pulse_moves_nothing_and_on_a_ramp_it_does():
    flat, peak = response([0, 0, 0.05, 0, 0])
    assert stat(flat, peak, jitter=0.01).eye_height_min_mv == pytest.approx(100, abs=0.01)
    ramp = np.zeros_like(flat)
    ramp[peak - OS:peak + OS + 1] = 0.05 * (1 - np.abs(np.arange(-OS, OS + 1)) / OS)
    clean = stat(ramp, peak).eye_height_min_mv
    jittered = stat(ramp, peak, jitter=0.05).eye_height_min_mv
    assert clean == pytest.approx(100, abs=0.01)
    assert jittered < clean - 1.0


def test_search_finds_the_open_instant_on_either_side():
    for side in (1, -1):
        h, peak = response([0, 0, 0.05, 0, 0])
        # a post cursor that spoils the instants on one side of the peak (and the peak) only
        lo, hi = (peak - OS // 8, peak + OS // 2) if side > 0 else (peak - OS // 2, peak + OS // 8)
        h[lo + OS:hi + OS] = 0.02
        s = me.statistical_eye(h, peak, EVEN, noise_v=0.0, jitter_ui=0.0)
        assert s.eye_height_min_mv == pytest.approx(100, abs=0.01)
        assert np.sign(s.phase_ui) == -side


def test_ffe_cancels_a_known_post_cursor():
    # channel: main 1, post 1/3 (V per unit): closed at FFE off; post 14 of 56 units cancels cursor 1,
    # leaving main 0.75 and cursor 2 at -1/12: 2 * 0.75 - 6/12 = 1.0
    p, peak = response([0, 0, 1.0, 1 / 3, 0, 0])
    off = stat(p, peak)
    on = stat(mffe.combine(p, 0, 14, OS), peak)
    np.testing.assert_allclose(off.heights_mv, 0.0, atol=0.05)
    np.testing.assert_allclose(on.heights_mv, 1000.0, atol=0.1)


@pytest.mark.parametrize("bad", [
    dict(levels=[-3, 1, -1, 3]), dict(levels=[-3, -1, 1]), dict(noise_v=-1e-3), dict(jitter_ui=float("nan")),
    dict(ber=0.7), dict(h=np.full(10, np.nan)), dict(peak=10 ** 6), dict(phases_ui=[])])
def test_statistical_eye_garbled_fails(bad):
    h, peak = response([0, 0, 0.05, 0, 0])
    args = dict(h=h, peak=peak, levels=EVEN, noise_v=0.0, jitter_ui=0.0, phases_ui=[0.0])
    args.update(bad)
    with pytest.raises(me.ModelEyeError):
        me.statistical_eye(**args)


def test_isi_distribution_is_a_distribution():
    d = me.isi_distribution([0.013, -0.0071, 0.002], EVEN, dv=1e-4)
    assert d.p.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.sum(d.p * d.values()) == pytest.approx(0.0, abs=1e-12)
    var = np.sum(d.p * d.values() ** 2)
    assert var == pytest.approx(5 * (0.013 ** 2 + 0.0071 ** 2 + 0.002 ** 2), rel=0.01)


# ---- lane-condition pattern eye on a model with known responses

def known_model(cursors, levels=EVEN, unit=1.0, history=None):
    n = mp.N_FFT
    pulse = np.zeros(n)
    i0 = 40 * OS
    for k, c in enumerate(cursors):
        pulse[i0 + k * OS:i0 + (k + 1) * OS] = c
    far = mp.FarEnd("10db", pulse, mp.step_from_pulse(pulse), gain=1.0)
    zero = np.zeros(n)
    src = mp.DriverSource(edge=zero, rise=zero, fall=zero, unit_v=unit, offset_v=0.0,
                          levels=np.asarray(levels, dtype=float), z_ohm=50.0, c_f=150e-15)
    codes = dict(zpu_p=27, zpd_p=27, zpu_n=27, zpd_n=27, trim_p="0,0", trim_n="0,0")
    return me.LinkModel(src, codes, "tt", ffe=(0, 0), responses={"10db": far}, history=history)


def test_pattern_eye_of_an_ideal_channel():
    e = known_model([0.05]).pattern_eye()
    assert e.symbol_errors == 0
    assert e.symbols_compared == 127
    np.testing.assert_allclose(e.heights_mv, [100, 100, 100], atol=0.05)


def test_pattern_eye_of_two_cursors_is_the_worst_pattern():
    # 127 PRBS7 symbols hold every pair of neighbours: the worst pattern is there
    e = known_model([0.05, 0.01]).pattern_eye()
    np.testing.assert_allclose(e.heights_mv, [40, 40, 40], atol=0.05)


def test_best_ffe_opens_the_known_post_cursor():
    m = known_model([1.0, 1 / 3])
    b = m.best_ffe(pre_max=3, post_max=18)
    assert (b.pre, b.post) == (0, 14)
    assert b.eye.eye_height_min_mv == pytest.approx(1000.0, abs=0.5)
    assert b.table[(0, 0)] == pytest.approx(0.0, abs=0.5)
    assert b.table[(0, 13)] < b.table[(0, 14)] and b.table[(0, 15)] < b.table[(0, 14)]


def test_best_ffe_prefers_fewer_units_on_a_tie():
    m = known_model([0.05])
    b = m.best_ffe(pre_max=2, post_max=2)
    assert (b.pre, b.post) == (0, 0)


def test_build_refuses_missing_or_mismatched_codes():
    step = {"codes": dict(zpu_p=27, zpd_p=27, zpu_n=27, zpd_n=27, trim_p="0,0", trim_n="0,0")}
    with pytest.raises(me.ModelEyeError):
        me.build(step, {"zpu_p": 27}, "tt")
    with pytest.raises(me.ModelEyeError):
        me.build(step, dict(step["codes"], zpu_p=30), "tt")
    with pytest.raises(mp.ModelInputError):
        me.build(step, step["codes"], "tt")


# ---- the lane's start-up before its stream

def test_startup_history_reads_the_pads_earliest_first():
    ui = mp.UI
    t = np.arange(0, 12 * ui, ui / 50)
    v = np.where(t < 4 * ui, -0.3, 0.3)
    hist = me.startup_history(t, v, 8 * ui, [-0.3, -0.1, 0.1, 0.3])
    np.testing.assert_allclose(hist, [-3] * 4 + [3] * 4, atol=1e-9)
    with pytest.raises(me.ModelEyeError):
        me.startup_history(t, v, 20 * ui, [-0.3, -0.1, 0.1, 0.3])
    with pytest.raises(me.ModelEyeError):
        me.startup_history(t, v[:-1], 8 * ui, [-0.3, -0.1, 0.1, 0.3])


def test_startup_history_shifts_the_levels_through_a_long_tail():
    # a flat tail of 0.5 mV a UI over 600 UI: 20 symbols at -3 before the stream lower every compared
    # symbol by 20 * 3 * 0.5 mV = 30 mV and leave the eyes as they were
    cursors = [0.05] + [0.0005] * 600
    plain = known_model(cursors).pattern_eye()
    shifted = known_model(cursors, history=np.full(20, -3.0)).pattern_eye()
    np.testing.assert_allclose(1e3 * (shifted.level_means_v - plain.level_means_v), -30.0, atol=0.01)
    np.testing.assert_allclose(shifted.heights_mv, plain.heights_mv, atol=0.01)


def test_startup_history_like_the_streams_start_does_not_move_the_eye():
    # a history that repeats the stream's known start (its idle symbols and run-in) would match the
    # delay search as well as the stream itself does; the eye must still be the stream's
    cursors = [0.05]
    stream, first = me.lane_stream(me.LANE_IDLE)
    plain = known_model(cursors).pattern_eye()
    # the copy at 4/3 of the stream's levels correlates better with the known start than the stream does
    for history in (np.asarray(stream[:first], float), 4 / 3 * np.asarray(stream[:first], float)):
        copied = known_model(cursors, history=history).pattern_eye()
        np.testing.assert_allclose(copied.heights_mv, plain.heights_mv, atol=0.01)
        assert copied.symbol_errors == 0


def test_startup_history_garbled_fails():
    for bad in ([np.nan], [9.0], [[1.0, 2.0]]):
        with pytest.raises(me.ModelEyeError):
            me.LinkModel(known_model([0.05]).source, {}, "tt", history=bad)
