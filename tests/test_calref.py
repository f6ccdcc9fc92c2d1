"""Measurements of the calibration references (pam4tx.calref) on signals with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from pam4tx import calref
from pam4tx.calref import CurveError


def test_nearest_code_rising_and_falling():
    v = 0.3 + 0.002 * np.arange(64)
    assert calref.nearest_code(v, 0.3 + 0.002 * 10.4) == 10
    assert calref.nearest_code(v, 0.3 + 0.002 * 10.6) == 11
    assert calref.nearest_code(v[::-1], 0.3 + 0.002 * 10.4) == 63 - 10
    assert calref.nearest_code(v[::-1], 0.3 + 0.002 * 10.6) == 63 - 11


def test_nearest_code_at_the_ends_of_the_span():
    v = np.linspace(0.2, 0.4, 64)
    assert calref.nearest_code(v, 0.2) == 0
    assert calref.nearest_code(v, 0.4) == 63


@pytest.mark.parametrize("target", [0.19, 0.41, float("nan")])
def test_nearest_code_without_a_crossing_fails(target):
    with pytest.raises(CurveError):
        calref.nearest_code(np.linspace(0.2, 0.4, 64), target)


@pytest.mark.parametrize("bad", [[], [0.3], [[0.1, 0.2], [0.3, 0.4]], [0.1, float("nan"), 0.3], "abc"])
def test_garbled_curves_fail(bad):
    with pytest.raises((CurveError, ValueError)):
        calref.nearest_code(bad, 0.2)


def test_crossing_is_fractional_both_ways():
    v = 1.0 + 0.5 * np.arange(10)
    assert calref.crossing(v, 3.25) == pytest.approx(4.5)
    assert calref.crossing(v[::-1], 3.25) == pytest.approx(4.5)
    with pytest.raises(CurveError):
        calref.crossing(v, 10.0)
    with pytest.raises(CurveError):
        calref.crossing([0.0, 1.0, 0.5, 2.0], 0.7)


def test_ideal_ladder_has_no_error():
    vdd = 0.7
    taps = np.arange(1024) * vdd / 1024
    inl, dnl = calref.inl_dnl(taps, vdd)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9
    assert calref.ladder_lsb(taps) == pytest.approx(0.6836e-3, rel=1e-3)


def test_one_tap_high_by_half_an_lsb():
    vdd = 0.7
    lsb = vdd / 1024
    taps = np.arange(1024) * lsb
    taps[300] += 0.5 * lsb
    inl, dnl = calref.inl_dnl(taps, vdd)
    assert inl[300] == pytest.approx(0.5) and np.argmax(np.abs(inl)) == 300
    assert dnl[299] == pytest.approx(0.5) and dnl[300] == pytest.approx(-0.5)


def test_half_the_span_shows_as_half_the_lsb():
    vdd = 0.7
    taps = np.arange(1024) * vdd / 2048
    inl, dnl = calref.inl_dnl(taps, vdd)
    assert dnl == pytest.approx(-0.5 * np.ones(1023))
    assert inl[1023] == pytest.approx(-511.5)
    assert calref.ladder_lsb(taps) == pytest.approx(vdd / 2048)


def test_inl_needs_a_supply():
    with pytest.raises(CurveError):
        calref.inl_dnl(np.arange(1024) * 1e-3, 0.0)


def exp_step(t0=1e-9, tau=0.2e-9, v0=0.1, v1=0.4, t_end=8e-9):
    t = np.linspace(0, t_end, 8001)
    v = np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-(t - t0) / tau))
    return t, v


@pytest.mark.parametrize("v0,v1", [(0.1, 0.4), (0.4, 0.1)])
def test_settle_time_of_an_exponential(v0, v1):
    tau, tol = 0.2e-9, 0.17e-3
    t, v = exp_step(tau=tau, v0=v0, v1=v1)
    ts = calref.settle_time(t, v, 1e-9, 8e-9, v1, tol)
    assert ts == pytest.approx(tau * math.log(0.3 / tol), rel=0.01)


def test_a_later_kick_counts():
    t, v = exp_step()
    kick = 2e-3 * np.exp(-np.clip(t - 5e-9, 0, None) / 0.1e-9) * (t >= 5e-9)
    ts = calref.settle_time(t, v + kick, 1e-9, 8e-9, 0.4, 0.17e-3)
    assert ts == pytest.approx(4e-9 + 0.1e-9 * math.log(2e-3 / 0.17e-3), rel=0.01)


def test_wrong_final_value_never_settles():
    t, v = exp_step()
    assert calref.settle_time(t, v, 1e-9, 8e-9, 0.401, 0.17e-3) == math.inf


def test_settle_window_and_trace_checks():
    t, v = exp_step()
    with pytest.raises(CurveError):
        calref.settle_time(t, v, 1e-9, 9e-9, 0.4, 1e-4)
    with pytest.raises(CurveError):
        calref.settle_time(t, v[:-1], 1e-9, 8e-9, 0.4, 1e-4)
    with pytest.raises(CurveError):
        calref.settle_time(t[::-1], v, 1e-9, 8e-9, 0.4, 1e-4)
    with pytest.raises(CurveError):
        calref.settle_time(t, v, 1e-9, 8e-9, 0.4, 0.0)


def test_value_at():
    t, v = exp_step()
    assert calref.value_at(t, v, 0.5e-9) == pytest.approx(0.1)
    assert calref.value_at(t, v, 1e-9 + 0.2e-9) == pytest.approx(0.4 - 0.3 / math.e, rel=1e-3)
    with pytest.raises(CurveError):
        calref.value_at(t, v, 9e-9)


def test_replica_resistances_of_known_dividers():
    vdd, rext = 0.7, 1500.0
    r_pu = np.array([3000.0, 1500.0, 750.0])
    r_pd = np.array([750.0, 1500.0, 3000.0])
    va = vdd * rext / (rext + r_pu)
    vb = vdd * r_pd / (r_pu[1] + r_pd)
    pu, pd = calref.replica_resistances(va, vb, rext, 1, vdd)
    assert pu == pytest.approx(r_pu) and pd == pytest.approx(r_pd)
    # node B measured under the 3 kOhm pull-up: the same node voltages read as twice the pull-down
    pu, pd = calref.replica_resistances(va, vb, rext, 0, vdd)
    assert pd == pytest.approx(2 * r_pd)


def test_replica_resistances_reject_garbage():
    va = np.array([0.3, 0.35, 0.4])
    with pytest.raises(CurveError):
        calref.replica_resistances(va, np.array([0.3, 0.7, 0.2]), 1500.0, 1, 0.7)
    with pytest.raises(CurveError):
        calref.replica_resistances(va, va, 1500.0, 3, 0.7)
    with pytest.raises(CurveError):
        calref.replica_resistances(va, va, 0.0, 1, 0.7)


def test_refladder_is_what_its_generator_writes(tmp_path):
    import subprocess
    root = Path(__file__).resolve().parents[1]
    out = tmp_path / "refladder.sp"
    subprocess.run(["tclsh", str(root / "scripts" / "refladder.tcl"), str(out)], check=True)
    assert out.read_text() == (root / "circuits" / "refladder.sp").read_text()


def test_refladder_junctions_follow_the_shared_diffusions():
    from pam4tx.junction import junction_params, read_blocks, shared_terminals
    root = Path(__file__).resolve().parents[1]
    (block,) = read_blocks((root / "circuits" / "refladder.sp").read_text())
    shared = shared_terminals(block)
    wrong = []
    for dev in block.devices:
        want = junction_params(dev.params["nfin"], (dev.name, "source") in shared, (dev.name, "drain") in shared)
        got = " ".join(f"{k}={dev.params[k]}" for k in ("asej", "adej", "psej", "pdej"))
        if got != want:
            wrong.append(f"{dev.name}: {got}, not {want}")
    assert not wrong, wrong[:3]
    by_name = {d.name: d for d in block.devices}
    # a NAND2's stack node is shared, its NMOS output drain is not; row buses pair the column switches
    assert by_name["Nch0n1"].params["asej"] == "918a" and by_name["Nch0n1"].params["adej"] == "1836a"
    assert by_name["Nch0n2"].params["adej"] == "918a"
    assert by_name["Nsn33"].params["asej"] == "918a" and by_name["Nsn33"].params["adej"] == "1836a"
    assert len(block.devices) == 2624


def test_reduced_refladder_is_what_its_generator_writes(tmp_path):
    import subprocess
    root = Path(__file__).resolve().parents[1]
    out = tmp_path / "refladder_reduced.sp"
    subprocess.run(["tclsh", str(root / "scripts" / "refladder.tcl"), "-reduced", str(out)], check=True)
    text = out.read_text()
    assert text == (root / "circuits" / "refladder_reduced.sp").read_text()
    assert text.startswith("* refladder_reduced:") and "written by scripts/refladder.tcl" in text.splitlines()[0]


def test_reduced_refladder_keeps_the_selected_path_and_the_off_loads():
    from pam4tx.junction import read_blocks, rule_misses
    root = Path(__file__).resolve().parents[1]
    text = (root / "circuits" / "refladder_reduced.sp").read_text()
    assert rule_misses(text) == []
    (whole,) = read_blocks((root / "circuits" / "refladder.sp").read_text())
    (reduced,) = read_blocks(text)
    full = {d.name: d for d in whole.devices}
    part = {d.name: d for d in reduced.devices}
    keys = ("nfin", "asej", "adej", "psej", "pdej")
    # the selected switches and their copies carry the junctions of the whole ladder's switches
    for name, twin in (("Nsn", "Nsn139"), ("Nsp", "Nsp139"), ("Nsnx", "Nsn140"), ("Nspx", "Nsp140"),
                       ("Nrn", "Nrn4"), ("Nrp", "Nrp4"), ("Nrn7", "Nrn11"), ("Nrp31", "Nrp3")):
        assert [part[name].params[k] for k in keys] == [full[twin].params[k] for k in keys], name
    assert part["Nsnx"].params["m"] == "31" and part["Nspx"].params["m"] == "31"
    # 31 other row switches, one a row
    assert sum(n.startswith("Nrn") for n in part) == 32 and sum(n.startswith("Nrp") for n in part) == 32
    assert len(reduced.devices) == 68
