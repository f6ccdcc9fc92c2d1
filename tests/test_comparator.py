"""pam4tx.comparator on known signals: decisions, trip brackets, offsets and decision times."""
import numpy as np
import pytest

from pam4tx import comparator as cmp

PS = 1e-12
VDD = 0.7


def step(t, t0, v0, v1, edge=20 * PS):
    return v0 + (v1 - v0) * np.clip((t - t0) / edge, 0.0, 1.0)


T = np.arange(0, 4000) * PS


def test_crossing_direction_and_interpolation():
    v = step(T, 1000 * PS, 0.0, VDD, 100 * PS) - step(T, 2000 * PS, 0.0, VDD, 100 * PS)
    assert cmp.crossing(T, v, VDD / 2, 0.0, rising=True) == pytest.approx(1050 * PS, abs=0.1 * PS)
    assert cmp.crossing(T, v, VDD / 2, 0.0, rising=False) == pytest.approx(2050 * PS, abs=0.1 * PS)
    assert np.isnan(cmp.crossing(T, v, VDD / 2, 2100 * PS))


def test_decisions_read_both_levels():
    outp = step(T, 1000 * PS, 0.0, VDD) - step(T, 3000 * PS, 0.0, VDD)
    outn = VDD - outp
    assert cmp.decisions(T, outp, outn, [500 * PS, 2000 * PS, 3500 * PS], VDD) == [0, 1, 0]


def test_decisions_fail_without_a_decision():
    half = np.full_like(T, VDD / 2)
    with pytest.raises(cmp.ComparatorError):
        cmp.decisions(T, half, half, [2000 * PS], VDD)
    both_high = np.full_like(T, VDD)
    with pytest.raises(cmp.ComparatorError):
        cmp.decisions(T, both_high, both_high, [2000 * PS], VDD)
    with pytest.raises(cmp.ComparatorError):
        cmp.decisions(T, both_high, 0 * T, [5000 * PS], VDD)


def test_trip_bracket_swap_zero_and_one():
    vd = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert cmp.trip_bracket(vd, [0, 0, 1, 1, 1], 1) == (-1e-3, 0.0)
    # swap = 1: the decision is 1 below the trip point
    assert cmp.trip_bracket(vd, [1, 1, 1, 0, 0], -1) == (0.0, 1e-3)


def test_trip_bracket_unsorted_inputs_in_both_orders():
    vd = [2e-3, -2e-3, 0.5e-3, -0.5e-3]
    dec = [1, 0, 1, 0]
    assert cmp.trip_bracket(vd, dec, 1) == (-0.5e-3, 0.5e-3)
    assert cmp.trip_bracket(vd[::-1], dec[::-1], 1) == (-0.5e-3, 0.5e-3)


def test_trip_bracket_fails_on_no_change_or_non_monotonic():
    with pytest.raises(cmp.ComparatorError, match="above"):
        cmp.trip_bracket([-1e-3, 1e-3], [0, 0], 1)
    with pytest.raises(cmp.ComparatorError, match="monotonic"):
        cmp.trip_bracket([-2e-3, -1e-3, 1e-3, 2e-3], [0, 1, 0, 1], 1)
    with pytest.raises(cmp.ComparatorError, match="monotonic"):
        cmp.trip_bracket([-1e-3, 1e-3], [1, 0], 1)
    with pytest.raises(cmp.ComparatorError):
        cmp.trip_bracket([1e-3], [1], 1)


def test_refine_splits_inside():
    assert cmp.refine(0.0, 4e-3, 3) == pytest.approx([1e-3, 2e-3, 3e-3])
    with pytest.raises(cmp.ComparatorError):
        cmp.refine(1e-3, 0.0, 3)


def test_offset_sign_convention():
    # outp = 1 when V(pos) - V(neg) + Vos > 0; swap 0 puts inp on pos, so a trip at vd = -3 mV
    # is Vos = +3 mV, and the same comparator swapped trips at vd = +3 mV
    assert cmp.offset_from_trip(-3e-3, 0) == pytest.approx(3e-3)
    assert cmp.offset_from_trip(3e-3, 1) == pytest.approx(3e-3)
    with pytest.raises(cmp.ComparatorError):
        cmp.offset_from_trip(0.0, 2)


def test_decision_times_from_the_clock_edge():
    clk = step(T, 1000 * PS, 0.0, VDD, 40 * PS) - step(T, 2500 * PS, 0.0, VDD, 40 * PS)
    outp = step(T, 1300 * PS, 0.0, VDD, 20 * PS)      # 50 % at 1310 ps, clock 50 % at 1020 ps
    outn = VDD - outp
    times = cmp.decision_times(T, clk, outp, outn, [900 * PS], VDD, 1500 * PS)
    assert times == pytest.approx([290 * PS], abs=0.2 * PS)
    # outn rising instead: the same time, from the other output
    times = cmp.decision_times(T, clk, outn, outp, [900 * PS], VDD, 1500 * PS)
    assert times == pytest.approx([290 * PS], abs=0.2 * PS)


def test_decision_times_nan_when_nothing_changes_and_fail_without_clock():
    clk = step(T, 1000 * PS, 0.0, VDD, 40 * PS)
    high = np.full_like(T, VDD)
    low = np.zeros_like(T)
    assert np.isnan(cmp.decision_times(T, clk, high, low, [900 * PS], VDD, 1500 * PS)[0])
    with pytest.raises(cmp.ComparatorError):
        cmp.decision_times(T, low, high, low, [900 * PS], VDD, 1500 * PS)


F = np.logspace(5, 12, 400)


def test_integrated_noise_white_density():
    # 20 nV/sqrt(Hz) averaged over 250 ps: 20e-9 / sqrt(2 * 250e-12) = 0.894 mV
    d = np.full_like(F, 20e-9)
    assert cmp.integrated_noise(F, d, 250e-12) == pytest.approx(0.894e-3, rel=1e-3)
    # twice the window, sqrt(2) less: a factor of 2 in time is caught
    assert cmp.integrated_noise(F, d, 500e-12) == pytest.approx(0.894e-3 / np.sqrt(2), rel=1e-3)


def test_integrated_noise_ignores_the_rise_above_the_band():
    d = np.where(F > 1e10, 20e-9 * (F / 1e10) ** 2, 20e-9)
    assert cmp.integrated_noise(F, d, 250e-12) == pytest.approx(0.894e-3, rel=1e-3)


def test_integrated_noise_fails_on_bad_records():
    with pytest.raises(cmp.ComparatorError):
        cmp.integrated_noise(F, np.full_like(F, np.nan), 250e-12)
    with pytest.raises(cmp.ComparatorError):
        cmp.integrated_noise(F[:1], np.full(1, 1e-8), 250e-12)
    with pytest.raises(cmp.ComparatorError):
        cmp.integrated_noise(F, np.full_like(F, 1e-8), 0.0)
    with pytest.raises(cmp.ComparatorError, match="cover"):
        cmp.integrated_noise(np.logspace(10, 12, 50), np.full(50, 1e-8), 250e-12)


def latch_record(decision, t_decide, t_end, vdd=VDD):
    """Outputs and latch nodes from rest (outp low): the latch decides at t_decide, the outputs follow."""
    t = np.arange(0, t_end, PS)
    up = step(t, t_decide, 0.0, vdd, 30 * PS)
    down = np.zeros_like(t)
    lp, ln = (up, down) if decision else (down, up)
    outp = step(t, t_decide + 40 * PS, 0.0, vdd) if decision else np.zeros_like(t)
    return t, outp, vdd - outp, lp, ln


def test_final_decision_from_a_record_that_stops_once_decided():
    for d in (1, 0):
        t, p, n, lp, ln = latch_record(d, 800 * PS, 900 * PS)
        assert cmp.final_decision(t, p, n, lp, ln, 3000 * PS, 500 * PS, VDD) == d
        # outp and outn swapped, latch nodes with them: the other decision
        assert cmp.final_decision(t, n, p, ln, lp, 3000 * PS, 500 * PS, VDD) == 1 - d


def test_final_decision_reads_a_whole_record_at_the_sample_time():
    t, p, n, lp, ln = latch_record(1, 800 * PS, 3200 * PS)
    assert cmp.final_decision(t, p, n, lp, ln, 3000 * PS, 500 * PS, VDD) == 1
    # the latch decides after the sample time: the outputs there still hold the rest state
    t, p, n, lp, ln = latch_record(1, 3100 * PS, 3200 * PS)
    assert cmp.final_decision(t, p, n, lp, ln, 3000 * PS, 500 * PS, VDD) == 0
    # outputs between the levels at the sample time
    t, p, n, lp, ln = latch_record(1, 2945 * PS, 3200 * PS)
    with pytest.raises(cmp.ComparatorError, match="no decision"):
        cmp.final_decision(t, p, n, lp, ln, 3000 * PS, 500 * PS, VDD)


def test_final_decision_fails_on_a_record_that_ends_undecided():
    # outputs still at rest (they read as a 0) but the latch has not decided
    t, p, n, lp, ln = latch_record(0, 800 * PS, 790 * PS)
    with pytest.raises(cmp.ComparatorError, match="is final"):
        cmp.final_decision(t, p, n, lp, ln, 3000 * PS, 500 * PS, VDD)
    # latch decided 1, outputs not there yet
    t, p, n, lp, ln = latch_record(1, 800 * PS, 845 * PS)
    with pytest.raises(cmp.ComparatorError, match="is final"):
        cmp.final_decision(t, p, n, lp, ln, 3000 * PS, 500 * PS, VDD)
    # latch and outputs disagree
    t, p, n, lp, ln = latch_record(1, 800 * PS, 900 * PS)
    with pytest.raises(cmp.ComparatorError):
        cmp.final_decision(t, p, n, ln, lp, 3000 * PS, 500 * PS, VDD)


def test_final_decision_fails_before_the_edge_or_on_garbled_records():
    t, p, n, lp, ln = latch_record(1, 300 * PS, 400 * PS)
    with pytest.raises(cmp.ComparatorError, match="before the clock edge"):
        cmp.final_decision(t, p, n, lp, ln, 3000 * PS, 500 * PS, VDD)
    t, p, n, lp, ln = latch_record(1, 800 * PS, 900 * PS)
    with pytest.raises(cmp.ComparatorError):
        cmp.final_decision(t, p[:-1], n, lp, ln, 3000 * PS, 500 * PS, VDD)
    bad = p.copy()
    bad[-1] = np.nan
    with pytest.raises(cmp.ComparatorError):
        cmp.final_decision(t, bad, n, lp, ln, 3000 * PS, 500 * PS, VDD)
    with pytest.raises(cmp.ComparatorError):
        cmp.final_decision(t[:1], p[:1], n[:1], lp[:1], ln[:1], 3000 * PS, 500 * PS, VDD)


def test_final_decision_needs_a_regenerated_latch():
    t, p, n, lp, ln = latch_record(1, 800 * PS, 900 * PS)
    # the winning node still on its way to vdd, above 0.6 vdd: final
    assert cmp.final_decision(t, p, n, np.minimum(lp, 0.65 * VDD), ln, 3000 * PS, 500 * PS, VDD) == 1
    with pytest.raises(cmp.ComparatorError, match="is final"):
        cmp.final_decision(t, p, n, np.minimum(lp, 0.55 * VDD), ln, 3000 * PS, 500 * PS, VDD)
    # the losing node not yet down
    with pytest.raises(cmp.ComparatorError, match="is final"):
        cmp.final_decision(t, p, n, lp, np.full_like(t, 0.12 * VDD), 3000 * PS, 500 * PS, VDD)
    # outputs short of 0.9 vdd
    with pytest.raises(cmp.ComparatorError, match="is final"):
        cmp.final_decision(t, 0.85 * p, n, lp, ln, 3000 * PS, 500 * PS, VDD)
