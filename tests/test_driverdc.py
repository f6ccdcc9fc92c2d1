"""Tests of the driver's measurements (pam4tx.driverdc) on signals with known answers."""
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pam4tx import driverdc as dd

ROOT = Path(__file__).resolve().parents[1]


def test_trim_neutral_moves_nothing():
    ch = dd.trim_segments(0, 0)
    assert dd.trim_sums(ch) == (0, 0)
    assert sorted(set(ch)) == [0, 1]          # +M 2 units against -M 2 units


@pytest.mark.parametrize("ti,to", [(16, 0), (0, 16), (-16, 0), (0, -16), (5, -3), (-7, 9), (16, 16), (-16, 16)])
def test_trim_reaches_and_signs(ti, to):
    a, b = dd.trim_sums(dd.trim_segments(ti, to))
    assert a - b == 2 * ti      # inner levels move by 2 ti eighths
    assert a + b == 2 * to      # outer levels by 2 to eighths


def test_trim_every_code_reachable():
    for ti in range(-16, 17, 3):
        for to in range(-16, 17, 5):
            a, b = dd.trim_sums(dd.trim_segments(ti, to))
            assert (a, b) == (ti + to, to - ti)


@pytest.mark.parametrize("bad", [(17, 0), (0, -17), (1.5, 0), (True, 0)])
def test_trim_out_of_range_fails(bad):
    with pytest.raises(ValueError):
        dd.trim_segments(*bad)


def test_trim_map_matches_tcl_netlister():
    codes = [(0, 0), (16, 0), (-5, 7), (3, -16), (11, 11)]
    env = dict(os.environ, PAM4TX_TRIMMAP=";".join(f"{a},{b}" for a, b in codes))
    p = subprocess.run(["tclsh", str(ROOT / "circuits/top/driver.tcl"), "-out", "-"], env=env,
                       capture_output=True, text=True, check=True)
    lines = p.stdout.split("\n")
    for (a, b), line in zip(codes, lines):
        key, *ch = line.split()
        assert key == f"{a},{b}"
        assert tuple(int(c) for c in ch) == dd.trim_segments(a, b)


def test_trim_shift_known_levels():
    neutral = [-0.3, -0.1, 0.1, 0.3]                      # level step 0.2 V
    assert dd.trim_shift_pct(neutral, [-0.3, -0.102, 0.102, 0.3]) == pytest.approx((1.0, 0.0))
    assert dd.trim_shift_pct(neutral, [-0.296, -0.1, 0.1, 0.296]) == pytest.approx((0.0, -2.0))
    # an offset common to every level is no trim
    assert dd.trim_shift_pct(neutral, [-0.25, -0.05, 0.15, 0.35]) == pytest.approx((0.0, 0.0))


def test_trim_shift_swapped_inputs_change_sign():
    neutral, trimmed = [-0.3, -0.1, 0.1, 0.3], [-0.3, -0.104, 0.104, 0.3]
    inner, _ = dd.trim_shift_pct(neutral, trimmed)
    back, _ = dd.trim_shift_pct(trimmed, neutral)
    assert inner == pytest.approx(2.0) and back == pytest.approx(-2.0)


@pytest.mark.parametrize("bad", [[-0.3, -0.1, 0.1], [-0.3, float("nan"), 0.1, 0.3], [0.3, 0.1, -0.1, -0.3], None])
def test_trim_shift_garbled_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        dd.trim_shift_pct([-0.3, -0.1, 0.1, 0.3], bad)
    with pytest.raises((ValueError, TypeError)):
        dd.trim_shift_pct(bad, [-0.3, -0.1, 0.1, 0.3])


def test_bench_stand_ins_carry_junctions(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import driver_common as dc
    from pam4tx.junction import read_blocks, rule_misses
    drv = dc.netlist(tmp_path / "driver.sp")
    text = "\n".join(dc.deck_head(tmp_path / "header.spice", tmp_path / "cells.spice", drv, "stand-ins"))
    (inverter,) = [b for b in read_blocks(text) if b.name == "bench_inv"]
    assert len(inverter.devices) == 2
    assert rule_misses(text, "deck") == []


def test_trim_step_is_073_mv_at_tt():
    assert dd.trim_step_v(0.7) == pytest.approx(0.729e-3, rel=0.01)


def test_levels_ratio_rlm_swing():
    even = [-0.3, -0.1, 0.1, 0.3]
    assert dd.inner_outer_ratio(even) == pytest.approx(1 / 3)
    assert dd.rlm(even) == pytest.approx(1.0)
    assert dd.swing_vppd(even) == pytest.approx(0.6)


@pytest.mark.parametrize("levels,expect", [
    ([-0.300, -0.108, 0.108, 0.300], 0.920),      # ES = 0.36: 2 - 3 ES, not the 0.960 of step over mean step
    ([-0.3, -0.14, 0.1, 0.3], 0.6),               # ES1 = 0.467 sets it; ES2 = 1/3 alone would give 1.0
    ([-0.3, -0.1, 0.14, 0.3], 0.6),               # the same fault on the upper side
    ([-0.3, -0.06, 0.06, 0.3], 0.6),              # inner levels compressed: 3 ES = 0.6
    ([-0.3, -0.12, 0.12, 0.3], 0.8),              # inner levels spread: 2 - 3 ES = 0.8
    ([0.1, 0.3, 0.5, 0.7], 1.0),                  # an offset moves nothing
])
def test_rlm_es_formula_both_orders(levels, expect):
    assert dd.rlm(levels) == pytest.approx(expect, abs=1e-9)
    assert dd.rlm(levels[::-1]) == pytest.approx(expect, abs=1e-9)


@pytest.mark.parametrize("bad", [[-0.3, 0.1, -0.1, 0.3], [-0.3, -0.1, 0.1], [-0.3, -0.1, 0.1, 0.3, 0.5],
                                 [-0.3, float("nan"), 0.1, 0.3], [-0.3, -0.3, 0.1, 0.3], None, "levels"])
def test_rlm_garbled_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        dd.rlm(bad)


@pytest.mark.parametrize("bad", [[0.3, 0.1, -0.1, -0.3], [-0.3, -0.1, 0.1], [-0.3, float("nan"), 0.1, 0.3], None])
def test_levels_garbled_fail(bad):
    with pytest.raises((ValueError, TypeError)):
        dd.inner_outer_ratio(bad)


def test_zout_two_terms_known():
    # Thevenin 0.525 V behind 50 ohm into 50 ohm to vt: v = (0.525 + vt) / 2
    z = dd.zout_two_terms((0.525 + 0.35) / 2, 0.35, (0.525 + 0.37) / 2, 0.37, 50.0)
    assert z == pytest.approx(50.0)
    z = dd.zout_two_terms(0.525 - (0.525 - 0.35) * 100 / 125, 0.35, 0.525 - (0.525 - 0.37) * 100 / 125, 0.37, 25.0)
    assert z == pytest.approx(100.0)


def test_zout_garbled_fails():
    with pytest.raises(ValueError):
        dd.zout_two_terms(0.4, 0.35, 0.4, 0.35, 50)      # no step
    with pytest.raises(ValueError):
        dd.zout_two_terms(0.45, 0.35, 0.43, 0.37, 50)    # pad moved against the termination
    with pytest.raises(ValueError):
        dd.zout_two_terms(float("nan"), 0.35, 0.4, 0.37, 50)


def test_zout_two_loads_known():
    vth, z, vt = 0.6, 40.0, 0.35
    v = lambda r: vt + (vth - vt) * r / (r + z)
    assert dd.zout_two_loads(v(50), 50, v(40), 40, vt) == pytest.approx(40.0)
    assert dd.zout_two_loads(v(40), 40, v(50), 50, vt) == pytest.approx(40.0)


def test_deemphasis_and_steps():
    assert dd.deemphasis_db(0.6, 0.3) == pytest.approx(20 * math.log10(2))
    assert dd.deemphasis_db(0.3, 0.6) < 0                 # swapped inputs give the opposite sign
    assert dd.ideal_deemphasis_db(18, 60) == pytest.approx(7.96, abs=0.01)
    assert dd.ideal_deemphasis_db(10, 60) == pytest.approx(3.52, abs=0.01)
    assert dd.steps_db([0, 0.5, 1.7, 2.0]) == pytest.approx(1.2)
    assert dd.steps_db([2.0, 1.7, 0.5, 0]) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        dd.steps_db([1.0])
    with pytest.raises(ValueError):
        dd.deemphasis_db(0.5, 0)


def test_cap_from_admittance():
    f = np.array([1e9, 8e9])
    y = 1 / 50 + 2j * np.pi * f * 100e-15
    assert dd.cap_from_admittance(f, y) == pytest.approx([100e-15, 100e-15])
    with pytest.raises(ValueError):
        dd.cap_from_admittance(f, y[:1])


def test_return_loss_known():
    assert dd.return_loss_db([100.0]) [0] > 100
    # 50 ohm per side with 300 fF at 8 GHz: x = w C R = 0.754; |G| = x / sqrt(4 + x^2)
    w = 2 * np.pi * 8e9
    zside = 50 / (1 + 1j * w * 300e-15 * 50)
    x = w * 300e-15 * 50
    assert dd.return_loss_db([2 * zside])[0] == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), rel=1e-6)
    # 150 ohm and 66.7 ohm are both |G| = 0.2: 13.98 dB, whichever side of 100
    assert dd.return_loss_db([150.0])[0] == pytest.approx(13.98, abs=0.01)
    assert dd.return_loss_db([200 / 3])[0] == pytest.approx(13.98, abs=0.01)
    with pytest.raises(ValueError):
        dd.return_loss_db([])


def test_source_impedance_moved_to_55_ohm():
    f = np.array([1e7, 1e9, 8e9])
    y = 1 / 50 + 2j * np.pi * f * 200e-15
    y55 = dd.at_source_impedance(y, 55.0)
    assert y55 == pytest.approx(1 / 55 + 2j * np.pi * f * 200e-15)
    # 55 ohm with the same capacitance reflects more than 50 ohm at 8 GHz
    assert dd.return_loss_db([2 / y55[-1]])[0] < dd.return_loss_db([2 / y[-1]])[0]
    assert dd.at_source_impedance(y, 45.0)[0].real == pytest.approx(1 / 45)


@pytest.mark.parametrize("y,z", [([], 55.0), ([0.02, float("nan")], 55.0), ([0.02], -55.0), ([-0.02 + 0j], 55.0)])
def test_source_impedance_garbled_fails(y, z):
    with pytest.raises(ValueError):
        dd.at_source_impedance(y, z)


def test_nearest_code_and_step():
    codes = [0, 1, 2, 3]
    assert dd.nearest_code(codes, [60, 52, 48.5, 45]) == 2
    assert dd.nearest_code(codes[::-1], [45, 48.5, 52, 60]) == 2
    assert dd.code_step_pct([60, 52, 48.5, 45], 2) == pytest.approx(100 * 3.5 / 48.5)
    with pytest.raises(ValueError):
        dd.nearest_code(codes, [50, 51])
    with pytest.raises(ValueError):
        dd.nearest_code(codes, [50, 51, float("nan"), 49])


def _blocks():
    import sys
    if str(ROOT / "benches" / "blocks") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import driver_common as dc
    import driver_levels as dl
    return dc, dl


def _pwl_points(text):
    inner = text[text.index("PWL(") + 4:text.rindex(")")].split()
    v = [float(x) for x in inner]
    return np.array(v[0::2]), np.array(v[1::2])


def test_stepped_changes_only_same_waveform_fewer_corners():
    dc, _ = _blocks()
    values, hold, edge = [0.0, 0.0, 0.7, 0.7, 0.7, 0.0], 1e-9, 15e-12
    t_all, v_all = _pwl_points(dc.stepped(values, hold, edge))
    t_few, v_few = _pwl_points(dc.stepped(values, hold, edge, changes_only=True))
    assert len(t_all) == 11 and len(t_few) == 5
    grid = np.linspace(0, 6 * hold, 6001)
    assert np.interp(grid, t_few, v_few) == pytest.approx(np.interp(grid, t_all, v_all))
    # the rise starts at the third state's start, the fall at the sixth's
    at = lambda t: float(np.interp(t, t_few, v_few))
    assert at(2 * hold - 1e-12) == 0.0 and at(2 * hold + edge) == 0.7
    assert at(5 * hold - 1e-12) == 0.7 and at(5 * hold + edge) == 0.0
    assert at(2.5 * hold) == 0.7 and at(1.5 * hold) == 0.0


def test_stepped_constant_is_dc():
    dc, _ = _blocks()
    assert dc.stepped([0.35] * 4, 1e-9, changes_only=True) == "0.35"
    assert dc.stepped([0.35] * 4, 1e-9).startswith("PWL(")


@pytest.mark.parametrize("values,hold,edge", [([], 1e-9, 15e-12), ([0.0, 0.7], 10e-12, 15e-12),
                                              ([0.0, 0.7], 1e-9, 0.0), ([0.0, 0.7], -1e-9, 15e-12)])
def test_stepped_garbled_fails(values, hold, edge):
    dc, _ = _blocks()
    with pytest.raises(ValueError):
        dc.stepped(values, hold, edge, changes_only=True)


def test_states_deck_breakpoints_only_at_changes(tmp_path):
    dc, dl = _blocks()
    drv = dc.netlist(tmp_path / "driver.sp")
    codes = {"pu_p": 41, "pd_p": 40, "pu_n": 41, "pd_n": 40}
    states = dl.level_states(codes, (0, 0)) + dl.level_states(codes, (16, 0))
    vdd, hold = 0.7, dl.HOLD
    every = dc.states_deck(tmp_path / "h.spice", tmp_path / "c.spice", drv, states, vdd, hold, "x.dat", "t")
    few = dc.states_deck(tmp_path / "h.spice", tmp_path / "c.spice", drv, states, vdd, hold, "x.dat", "t",
                         changes_only=True)
    source = lambda deck, name: next(l for l in deck.splitlines() if l.split()[:1] == [name])
    # the codes never change: DC; trim (16, 0) moves pad P's 1-unit segment from -M to -L at the fifth level
    code = dc.code_ports(drv)[0]
    assert "PWL" not in source(few, f"vc_{code}")
    assert "PWL" not in source(few, "vc_tselm_p0")
    t, v = _pwl_points(source(few, "vc_tselm_p1"))
    assert len(t) == 3 and t[1] == pytest.approx(8 * hold) and list(v) == [vdd, vdd, 0.0]
    # the termination steps at every state, the MSB at each level change
    assert len(_pwl_points(source(few, "vterm"))[0]) == 1 + 2 * 15
    assert len(_pwl_points(source(few, "v_mainm"))[0]) == 1 + 2 * 3
    grid = np.linspace(0, 16 * hold, 4001)
    for name in ("vterm", "v_mainm", "v_mainl", "vc_tselm_p1", "vc_tsell_p1"):
        ta, va = _pwl_points(source(every, name))
        tf, vf = _pwl_points(source(few, name))
        assert np.interp(grid, tf, vf) == pytest.approx(np.interp(grid, ta, va)), name


def _fake_run(dl, calls, fail_first_with):
    from pam4tx import spice

    def run(deck, workdir, *a, **k):
        text = Path(deck).read_text()
        tran = next(l for l in text.splitlines() if l.startswith("tran "))
        step, stop = float(tran.split()[4].replace("p", "e-12")), float(tran.split()[2])
        calls.append(step)
        log = Path(workdir) / (Path(deck).stem + ".log")
        if len(calls) == 1 and fail_first_with:
            log.write_text(fail_first_with)
            raise spice.SimError("ngspice reported a failure")
        # pad P reads 10 mV times the hold's index, pad N its negative
        t = np.arange(0, stop + 1e-15, 1e-12)
        idx = np.floor(t / dl.HOLD)
        data = np.column_stack([t, 0.01 * idx, t, -0.01 * idx])
        np.savetxt(Path(workdir) / f"{Path(deck).stem}.dat", data)
        log.write_text("ok")
        return "ok"
    return run


def test_states_run_reads_after_settling_and_steps_down(tmp_path, monkeypatch):
    dc, dl = _blocks()
    drv = dc.netlist(tmp_path / "driver.sp")
    codes = {"pu_p": 41, "pd_p": 40, "pu_n": 41, "pd_n": 40}
    states = dl.level_states(codes, (0, 0))[:3]          # -3 at two terminations, then -1
    calls = []
    monkeypatch.setattr(dl.spice, "run", _fake_run(dl, calls, "Error: Timestep too small; trouble with node i_prem"))
    vp, vn = dl.states_run(tmp_path, "lv", tmp_path / "h.spice", tmp_path / "c.spice", drv, 0.7, states)
    # holds: -3 four times (ramp and settling), -3 at dvt once, -1 three times
    assert vp == pytest.approx([0.03, 0.04, 0.07])
    assert vn == pytest.approx([-0.03, -0.04, -0.07])
    assert calls == [10e-12, 5e-12]


def test_states_run_other_failure_is_not_retried(tmp_path, monkeypatch):
    dc, dl = _blocks()
    from pam4tx import spice
    drv = dc.netlist(tmp_path / "driver.sp")
    codes = {"pu_p": 41, "pd_p": 40, "pu_n": 41, "pd_n": 40}
    calls = []
    monkeypatch.setattr(dl.spice, "run", _fake_run(dl, calls, "Error: unknown subckt driver"))
    with pytest.raises(spice.SimError):
        dl.states_run(tmp_path, "lv", tmp_path / "h.spice", tmp_path / "c.spice", drv, 0.7,
                      dl.level_states(codes, (0, 0)))
    assert calls == [10e-12]


STEP = 0.7e-3        # one trim code's differential shift of a level, about the tt figure


def _extremes(step=STEP, inner_step=None):
    inner = np.array([0.0, -1.0, 1.0, 0.0]) * 16 * (step if inner_step is None else inner_step)
    outer = np.array([-1.0, 0.0, 0.0, 1.0]) * 16 * step
    return {(16, 0): inner, (-16, 0): -inner, (0, 16): outer, (0, -16): -outer}


def test_trim_shift_linear_from_its_own_extreme():
    ext = _extremes()
    ext[(-16, 0)] = ext[(-16, 0)] * 0.5                  # the negative inner trim half as strong
    assert dd.trim_shift(ext, (0, 0)) == pytest.approx([0, 0, 0, 0])
    assert dd.trim_shift(ext, (4, 0)) == pytest.approx([0, -4 * STEP, 4 * STEP, 0])
    assert dd.trim_shift(ext, (-4, 0)) == pytest.approx([0, 2 * STEP, -2 * STEP, 0])
    assert dd.trim_shift(ext, (0, -3)) == pytest.approx([3 * STEP, 0, 0, -3 * STEP])


@pytest.mark.parametrize("ext,trim", [
    ({(16, 0): [0, 0, 0, 0]}, (0, 0)),                                  # extremes missing
    ({**_extremes(), (0, 16): [0.0, 0.0, 0.01]}, (0, 1)),               # three levels
    ({**_extremes(), (0, -16): [0.0, float("nan"), 0.0, 0.0]}, (0, -1)),
    (_extremes(), (17, 0)), (_extremes(), (0, 1.5)), (_extremes(), (True, 0)),
])
def test_trim_shift_garbled_fails(ext, trim):
    with pytest.raises(ValueError):
        dd.trim_shift(ext, trim)


def _compressed(codes_short):
    # outer levels short of three inner spans by codes_short outer codes on each side
    return np.array([-0.33, -0.11, 0.11, 0.33]) + np.array([1, 0, 0, -1]) * codes_short * STEP


def test_best_trim_recovers_a_known_outer_compression():
    best, r = dd.best_trim(_compressed(2), _extremes(), (0, 0))
    assert best == (0, 2) and r == pytest.approx(1.0)
    # a step twice as large reaches the same levels at one code; one of the wrong sign at -2
    assert dd.best_trim(_compressed(2), _extremes(2 * STEP), (0, 0))[0] == (0, 1)
    assert dd.best_trim(_compressed(2), _extremes(-STEP), (0, 0))[0] == (0, -2)


def test_best_trim_on_the_line_of_equal_rlm_moves_least():
    # (0, 2) and (-1, -1) both give evenly spaced levels
    lv = _compressed(2)
    for pair in ((0, 2), (-1, -1)):
        assert dd.rlm(lv + dd.trim_shift(_extremes(), pair)) == pytest.approx(1.0)
    assert dd.best_trim(lv, _extremes(), (0, 0))[0] == (0, 2)
    assert dd.best_trim(lv, _extremes(), (0, -3))[0] == (-1, -1)


def test_best_trim_stays_within_reach_and_range():
    # with no inner trim the best pair (0, 2) lies five codes from (0, -3): the search stops at (0, 1)
    ext = _extremes(inner_step=0.0)
    best, r = dd.best_trim(_compressed(2), ext, (0, -3))
    assert best == (0, 1) and r < 1.0
    best, _ = dd.best_trim(_compressed(20), ext, (0, 14))
    assert best == (0, 16)


def test_best_trim_keeps_the_found_pair_on_a_tie():
    even = np.array([-0.33, -0.11, 0.11, 0.33])
    assert dd.best_trim(even, _extremes(), (0, 0)) == ((0, 0), pytest.approx(1.0))
    # inner levels compressed by three codes: (3, 0) and (2, -3) both even them, (3, 0) in fewer codes
    inner_low = even + np.array([0, 3, -3, 0]) * STEP
    assert dd.best_trim(inner_low, _extremes(), (0, 0))[0] == (3, 0)


@pytest.mark.parametrize("neutral,found", [([-0.3, -0.1, 0.1], (0, 0)), ([0.33, 0.11, -0.11, -0.33], (0, 0)),
                                           ([-0.33, -0.11, 0.11, 0.33], (0, 17))])
def test_best_trim_garbled_fails(neutral, found):
    with pytest.raises(ValueError):
        dd.best_trim(neutral, _extremes(), found)


def test_trim_shortfall_known_and_both_orders():
    assert dd.trim_shortfall(0.990, 0.996) == pytest.approx(0.006)
    # a best pair measured below the found one gains nothing
    assert dd.trim_shortfall(0.996, 0.990) == 0.0
    for bad in ((float("nan"), 0.99), (0.99, 1.2), (0.0, 0.99), (None, 0.99)):
        with pytest.raises((ValueError, TypeError)):
            dd.trim_shortfall(*bad)


def test_worst_picks_in_both_orders():
    assert dd.worst([0.001, 0.0062, 0.0]) == pytest.approx(0.0062)
    assert dd.worst([0.0062, 0.001, 0.0]) == pytest.approx(0.0062)
    assert dd.worst([0.012, 0.030], largest=False) == pytest.approx(0.012)
    assert dd.worst([0.030, 0.012], largest=False) == pytest.approx(0.012)
    for bad in ([], [0.001, float("nan")], [[0.1, 0.2]]):
        with pytest.raises(ValueError):
            dd.worst(bad)
