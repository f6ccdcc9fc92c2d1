"""pam4tx.timing on known signals: edge trains with known margins."""
import numpy as np
import pytest

from pam4tx import timing

PS = 1e-12


def square(t, t_rise, period, width, vdd=0.7, edge=10 * PS):
    """A trapezoid clock: rises at t_rise + k*period (50 % point), high for `width`."""
    ph = np.mod(t - t_rise + edge / 2, period)
    v = np.where(ph < edge, ph / edge,
                 np.where(ph < width, 1.0,
                          np.where(ph < width + edge, 1.0 - (ph - width) / edge, 0.0)))
    return vdd * v


T = np.arange(0, 2000) * PS


def test_crossings_rise_and_fall_are_not_swapped():
    v = square(T, 100 * PS, 250 * PS, 125 * PS)
    r = timing.crossings(T, v, 0.35, "rise")
    f = timing.crossings(T, v, 0.35, "fall")
    assert r[:3] == pytest.approx(np.array([100, 350, 600]) * PS, abs=0.2 * PS)
    assert f[:3] == pytest.approx(np.array([225, 475, 725]) * PS, abs=0.2 * PS)
    both = timing.crossings(T, v, 0.35)
    assert both.size == r.size + f.size


def test_margin_known_setup_and_hold():
    # samples every 250 ps at 100 + k*250; data edges 40 ps after each sample and 210 before the next
    clk = square(T, 100 * PS, 250 * PS, 125 * PS)
    data = square(T, 140 * PS, 500 * PS, 250 * PS)
    s = timing.crossings(T, clk, 0.35, "rise")
    e = timing.crossings(T, data, 0.35)
    m = timing.element_margin(timing.Element("ff", s, e))
    assert m.hold == pytest.approx(40 * PS, abs=0.5 * PS)      # a factor of 2 would give 20 or 80
    assert m.setup == pytest.approx(210 * PS, abs=0.5 * PS)
    assert m.least == pytest.approx(40 * PS, abs=0.5 * PS)


def test_margin_on_the_falling_edge_differs():
    # the same data sampled on the clock's falling edge (225 + k*250): 85 ps after an edge at 140
    clk = square(T, 100 * PS, 250 * PS, 125 * PS)
    data = square(T, 140 * PS, 500 * PS, 250 * PS)
    s = timing.crossings(T, clk, 0.35, "fall")
    e = timing.crossings(T, data, 0.35)
    m = timing.element_margin(timing.Element("ff", s, e))
    assert m.setup == pytest.approx(85 * PS, abs=0.5 * PS)
    assert m.hold == pytest.approx(165 * PS, abs=0.5 * PS)


def test_worst_picks_the_least_in_both_orders():
    s = np.array([100, 350, 600]) * PS
    a = timing.Element("a", s, np.array([130, 380, 630]) * PS)     # hold 30 ps
    b = timing.Element("b", s, np.array([50, 300, 550]) * PS)      # setup 50 ps
    for order in ([a, b], [b, a]):
        least, ms = timing.worst(order)
        assert least.name == "a"
        assert least.least == pytest.approx(30 * PS)
        assert len(ms) == 2
    c = timing.Element("c", s, np.array([80, 330, 580]) * PS)      # setup 20 ps beats hold 30
    for order in ([a, c], [c, a]):
        least, _ = timing.worst(order)
        assert least.name == "c" and least.setup == pytest.approx(20 * PS)


def test_a_data_input_without_edges_fails():
    with pytest.raises(timing.TimingError):
        timing.element_margin(timing.Element("stuck", np.array([1e-10]), np.array([])))
    with pytest.raises(timing.TimingError):
        timing.element_margin(timing.Element("no clock", np.array([]), np.array([1e-10])))
    with pytest.raises(timing.TimingError):
        timing.worst([])


def test_garbled_waveforms_fail():
    v = square(T, 100 * PS, 250 * PS, 125 * PS)
    with pytest.raises(timing.TimingError):
        timing.crossings(T[:-1], v, 0.35)                  # length mismatch
    bad = v.copy(); bad[10] = np.nan
    with pytest.raises(timing.TimingError):
        timing.crossings(T, bad, 0.35)                     # non-finite
    with pytest.raises(timing.TimingError):
        timing.crossings(T[::-1], v, 0.35)                 # time running backwards
    with pytest.raises(timing.TimingError):
        timing.crossings(T, v, 0.35, "up")                 # unknown direction
    with pytest.raises(timing.TimingError):
        timing.crossings(np.array([]), np.array([]), 0.35)


def test_quarter_phase_skew_known():
    r0 = np.array([100, 350, 600]) * PS
    good = [r0, r0 + 62.5 * PS, r0 + 125 * PS, r0 + 187.5 * PS]
    assert timing.quarter_phase_skew(good, 250 * PS) == pytest.approx(0, abs=1e-15)
    late = [r0, r0 + 62.5 * PS, r0 + 128 * PS, r0 + 187.5 * PS - 1 * PS]
    assert timing.quarter_phase_skew(late, 250 * PS) == pytest.approx(3 * PS)
    early = [r0, r0 + 60.5 * PS, r0 + 125 * PS, r0 + 187.5 * PS]   # sign: early counts too
    assert timing.quarter_phase_skew(early, 250 * PS) == pytest.approx(2 * PS)
    with pytest.raises(timing.TimingError):
        timing.quarter_phase_skew(good[:3], 250 * PS)


def test_delays_after_reference():
    ref = np.array([0, 62.5, 125, 187.5]) * PS
    ev = np.array([30, 92.5, 160]) * PS
    assert timing.delays_after(ev, ref) == pytest.approx(np.array([30, 30, 35]) * PS)
    with pytest.raises(timing.TimingError):
        timing.delays_after(np.array([-1 * PS]), ref)
    # a delay of 61 ps, 1 ps short of a UI: found as 61 (and 64 as 64) once delays below 15 ps
    # are ruled out; without that it wraps to ~0
    ev2 = np.array([61, 62.5 + 64, 125 + 61]) * PS
    assert timing.delays_after(ev2, ref, least=15 * PS) == pytest.approx(np.array([61, 64, 61]) * PS)
    assert timing.delays_after(ev2, ref)[1] == pytest.approx(1.5 * PS)


def test_sample_bits_reads_a_known_pattern_in_order():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t = np.arange(0, 8 * 62.5, 0.5) * PS
    v = 0.7 * np.array(bits)[np.minimum((t / (62.5 * PS)).astype(int), 7)]
    got = timing.sample_bits(t, v, (np.arange(8) * 62.5 + 31.25) * PS, 0.35)
    assert list(got) == bits
    assert list(got[::-1]) != bits                          # the order is seen
    with pytest.raises(timing.TimingError):
        timing.sample_bits(t, v, np.array([1e-6]), 0.35)    # outside the waveform


def test_edge_margins_charge_each_edge_with_its_own_sides():
    # captures on the ck2g falls C = 250, 750, 1250; the word captured at C is launched on the fall
    # F = C - 500: a late edge at F + 400 (150) and an early one at F + 60 for the next word (310):
    # setup 100 for the late edge, hold 60 for the early one
    caps = np.array([250, 750, 1250]) * PS
    edges = np.array([150, 310]) * PS
    since, until = timing.edge_margins(caps, edges)
    assert since[0] == np.inf                               # no capture before the first edge
    assert until[0] == pytest.approx(100 * PS)
    assert since[1] == pytest.approx(60 * PS)
    assert until[1] == pytest.approx(440 * PS)
    since2, until2 = timing.edge_margins(caps[::-1], edges)  # order of the samples does not matter
    assert np.allclose(since2, since) and np.allclose(until2, until)
    with pytest.raises(timing.TimingError):
        timing.edge_margins(caps, np.array([]))
    with pytest.raises(timing.TimingError):
        timing.edge_margins(np.array([]), edges)
    with pytest.raises(timing.TimingError):
        timing.edge_margins(caps, np.array([np.nan]))


def test_assign_edges_known_and_bad_lines():
    expected = np.array([140, 440, 1140, 1440]) * PS
    got = timing.assign_edges(np.array([1443, 137, 1150]) * PS, expected, 25 * PS)
    assert list(got) == [3, 0, 2]
    assert timing.assign_edges(np.array([]), expected, 25 * PS).size == 0
    with pytest.raises(timing.TimingError):                 # 30 ps off its end
        timing.assign_edges(np.array([170]) * PS, expected, 25 * PS)
    with pytest.raises(timing.TimingError):                 # a glitch: two edges on one launch
        timing.assign_edges(np.array([135, 145]) * PS, expected, 25 * PS)
    with pytest.raises(timing.TimingError):                 # ends too close to tell apart
        timing.assign_edges(np.array([140]) * PS, np.array([140, 180]) * PS, 25 * PS)
    with pytest.raises(timing.TimingError):
        timing.assign_edges(np.array([140]) * PS, np.array([]), 25 * PS)
    with pytest.raises(timing.TimingError):
        timing.assign_edges(np.array([np.nan]), expected, 25 * PS)
    with pytest.raises(timing.TimingError):
        timing.assign_edges(np.array([[140]]) * PS, expected, 25 * PS)


def rc_current(t, c, r, swing, rise, fall, edge=15 * PS):
    """Current into c behind r from a trapezoid source (rise and fall start times), by exact steps."""
    src = swing * (np.clip((t - rise) / edge, 0, 1) - np.clip((t - fall) / edge, 0, 1))
    v = np.zeros_like(t)
    for k in range(1, t.size):
        dt = t[k] - t[k - 1]
        v[k] = v[k - 1] + (src[k - 1] - v[k - 1]) * (1 - np.exp(-dt / (r * c)))
    return np.gradient(v, t) * c


def test_switched_capacitance_known_load():
    t = np.arange(0, 1000) * PS
    i = rc_current(t, 20e-15, 100, 0.7, 100 * PS, 500 * PS)
    c = timing.switched_capacitance(t, i, 0.7, [100 * PS], [500 * PS], 100 * PS)
    assert c == pytest.approx(20e-15, rel=0.01)             # half or double would be 10 or 40 fF
    assert timing.switched_capacitance(t, i, 0.35, [100 * PS], [], 100 * PS) == pytest.approx(40e-15, rel=0.01)


def test_switched_capacitance_takes_the_larger_edge_in_both_orders():
    t = np.arange(0, 1000) * PS
    small = rc_current(t, 10e-15, 100, 0.7, 100 * PS, 500 * PS)
    big = rc_current(t, 30e-15, 100, 0.7, 100 * PS, 500 * PS)
    # charge of 30 fF on the rise and of 10 fF on the fall, then the other way round
    a = np.where(t < 400 * PS, big, small)
    b = np.where(t < 400 * PS, small, big)
    for i in (a, b):
        c = timing.switched_capacitance(t, i, 0.7, [100 * PS], [500 * PS], 150 * PS)
        assert c == pytest.approx(30e-15, rel=0.01)


def test_switched_capacitance_fails_on_swapped_or_missing_input():
    t = np.arange(0, 1000) * PS
    i = rc_current(t, 20e-15, 100, 0.7, 100 * PS, 500 * PS)
    with pytest.raises(timing.TimingError):                 # rise and fall swapped
        timing.switched_capacitance(t, i, 0.7, [500 * PS], [100 * PS], 100 * PS)
    with pytest.raises(timing.TimingError):                 # the source's own current sign
        timing.switched_capacitance(t, -i, 0.7, [100 * PS], [500 * PS], 100 * PS)
    with pytest.raises(timing.TimingError):                 # no edge
        timing.switched_capacitance(t, i, 0.7, [], [], 100 * PS)
    with pytest.raises(timing.TimingError):                 # span past the end of the run
        timing.switched_capacitance(t, i, 0.7, [950 * PS], [], 100 * PS)
    with pytest.raises(timing.TimingError):
        timing.switched_capacitance(t, i, 0.0, [100 * PS], [], 100 * PS)
    bad = i.copy(); bad[3] = np.nan
    with pytest.raises(timing.TimingError):
        timing.switched_capacitance(t, bad, 0.7, [100 * PS], [], 100 * PS)
    with pytest.raises(timing.TimingError):
        timing.switched_capacitance(t[:-1], i, 0.7, [100 * PS], [], 100 * PS)


# --- the timing bench's own inputs: the wiring it reads and the words it sends -------------------
import importlib.util  # noqa: E402
import re  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

_spec = importlib.util.spec_from_file_location(
    "timing_bench", Path(__file__).resolve().parent.parent / "benches" / "timing.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_bench_reads_the_wiring_as_written(tmp_path):
    inst = bench.ser21_instances(bench.TOP)
    assert len(inst) == 24
    by = {i["name"]: i for i in inst}
    # main MSB, group 2: slots 2 and 6 -> lines 16 + 2*2 + 1 = 21 and 16 + 6*2 + 1 = 29
    g = by["xs1_1_2"]
    assert (g["da"], g["db"], g["sel"], g["ckret"]) == ("d2g21", "d2g29", "sel23", "ckb0")
    g = by["xs2_0_1"]          # post LSB, group 1: lines 32 + 2 = 34, 32 + 10 = 42
    assert (g["da"], g["db"], g["sel"], g["ckret"]) == ("d2g34", "d2g42", "ck2g", "ckb270")
    # a netlist with an instance missing can't be measured
    bad = tmp_path / "s.sp"
    bad.write_text("\n".join(l for l in bench.TOP.read_text().splitlines()
                             if not l.startswith("xs1_1_2 ")))
    with pytest.raises(bench.spice.SimError):
        bench.ser21_instances(bad)
    with pytest.raises(bench.spice.SimError):
        bench.ser21_instances(tmp_path / "missing.sp")


def test_bench_words_toggle_every_line():
    w = bench.words(bench.NWORDS)
    assert w.shape == (bench.NWORDS + 1, 48)
    assert np.all(w.max(axis=0) == 1) and np.all(w.min(axis=0) == 0)
    assert 0.3 < w[1:].mean() < 0.7
    # every line toggles into the first word and into the last
    assert np.all(w[1] != w[0]) and np.all(w[-1] != w[-2])
    # the middle words are PRBS: neither a copy nor the complement of the word before
    for k in range(2, bench.NWORDS):
        assert 0 < np.count_nonzero(w[k] != w[k - 1]) < 48
    assert not np.array_equal(w[1], w[3]) and not np.array_equal(w[2], w[4])
    with pytest.raises(ValueError):
        bench.words(2)


def test_bench_launch_plan_alternates_from_the_late_end():
    plan = bench.launch_plan(4)
    assert [end for end, _ in plan] == ["late", "early", "late", "early"]
    # after the launching fall F: the late end F + 400 and the early end F + 60, 10 ps past each
    assert [off for _, off in plan] == pytest.approx([410 * PS, 50 * PS, 410 * PS, 50 * PS])
    assert [off for _, off in bench.launch_plan(2, guard=0)] == pytest.approx([400 * PS, 60 * PS])
    assert bench.launch_ends(None) == pytest.approx((60 * PS, 400 * PS))
    assert bench.launch_ends([50.0, 390.0]) == pytest.approx((50 * PS, 390 * PS))
    for bad in ([40.0], [1.0, 2.0, 3.0], [400.0, 60.0]):
        with pytest.raises(ValueError):
            bench.launch_ends(bad)


def test_bench_ends_reached_takes_the_least_extreme_edge():
    got = {"early": [54 * PS, 57 * PS], "late": [406 * PS, 411 * PS]}
    assert bench.ends_reached(got, 60 * PS, 400 * PS) == pytest.approx((57 * PS, 406 * PS))
    swapped = {"early": got["late"], "late": got["early"]}
    with pytest.raises(bench.timing.TimingError):
        bench.ends_reached(swapped, 60 * PS, 400 * PS)
    for short in ({"early": [54 * PS, 63 * PS], "late": got["late"]},
                  {"early": got["early"], "late": [399 * PS, 411 * PS]},
                  {"early": got["early"], "late": []}, {"early": got["early"]}):
        with pytest.raises(bench.timing.TimingError):
            bench.ends_reached(short, 60 * PS, 400 * PS)


def test_bench_low_time_from_the_fall_between_the_first_rises():
    rises = np.array([1000, 1500, 2000]) * PS
    # a 3 ps duty-cycle error: high 253 ps, low 247 ps
    assert timing.low_time(rises, np.array([1253, 1753]) * PS) == pytest.approx(247 * PS)
    assert timing.low_time(rises, np.array([900, 1253, 1753]) * PS) == pytest.approx(247 * PS)
    with pytest.raises(timing.TimingError):
        timing.low_time(rises, np.array([1753]) * PS)              # no fall between the first rises
    with pytest.raises(timing.TimingError):
        timing.low_time(rises[:1], np.array([1253]) * PS)


def test_bench_counts_short_windows():
    # one line toggling on every word, one never after word 1, one toggling into words 2 and 3
    w = np.array([[0, 0, 1], [1, 1, 1], [0, 1, 0], [1, 1, 1]])
    late_first = [("late", 400 * PS), ("early", 60 * PS), ("late", 400 * PS)]
    early_first = [("early", 60 * PS), ("late", 400 * PS), ("early", 60 * PS)]
    assert bench.short_windows(w, late_first) == 1          # line 0 into word 2, word 1 held 160 ps
    assert bench.short_windows(w, early_first) == 2         # lines 0 and 2 into words 2 and 3
    wb = bench.words(bench.NWORDS)
    assert bench.short_windows(wb, bench.launch_plan(bench.NWORDS)) > 24


def test_bench_sources_lead_the_port_by_the_driver_delay():
    w = np.array([[0, 1], [1, 0], [1, 1]])                  # line 0 rises into word 1, line 1 falls
    f = [1000 * PS, 1500 * PS]                              # the launching falls
    plan = bench.launch_plan(2, guard=0)
    t = bench.d2g_source_times(w, f, plan, {"rise": 8 * PS, "fall": 5 * PS})
    assert t[0] == pytest.approx(np.array([1392, 1395]) * PS)      # F + 400 less rise / fall
    assert t[1, 1] == pytest.approx((1500 + 60 - 8) * PS)          # line 1 rises into word 2
    with pytest.raises(ValueError):
        bench.d2g_source_times(w, f[:1], plan, {"rise": 8 * PS, "fall": 5 * PS})


def test_bench_driver_delays_from_known_probe_edges():
    t_fall, t_rise = bench.PROBE_SOURCE
    t = np.arange(0, 4000) * 0.5 * PS

    def port(d_rise, d_fall):          # port rises d_rise after the source falls, falls d_fall after it rises
        return 0.7 * np.clip((t - (t_fall + d_rise)) / (6 * PS) + 0.5, 0, 1) * \
            np.clip(((t_rise + d_fall) - t) / (6 * PS) + 0.5, 0, 1)

    d = bench.driver_delays(t, [port(9 * PS, 6 * PS), port(11 * PS, 4 * PS)], 0.35)
    assert d["rise"] == pytest.approx(10 * PS, abs=0.2 * PS)
    assert d["fall"] == pytest.approx(5 * PS, abs=0.2 * PS)
    with pytest.raises(bench.timing.TimingError):          # a line that never moves
        bench.driver_delays(t, [np.zeros_like(t)], 0.35)
    with pytest.raises(bench.timing.TimingError):          # a delay past 50 ps
        bench.driver_delays(t, [port(60 * PS, 6 * PS)], 0.35)


def test_bench_deck_puts_each_source_edge_where_the_plan_says(tmp_path):
    w = bench.words(bench.NWORDS)
    r = [1000 * PS + k * 500 * PS for k in range(bench.NWORDS)]
    plan = bench.launch_plan(bench.NWORDS)
    drv = {"rise": 20 * PS, "fall": 15 * PS}
    text = bench.deck_text(tmp_path / "h", tmp_path / "n", 4000 * PS, "x.dat", ["v(ck2g)"], w, r, 0.7,
                           plan, drv)
    # a line that rises into word 1 (late, F + 410 less the rising delay) and falls into word 4 (early)
    n = next(n for n in range(48) if w[1, n] > w[0, n] and w[4, n] < w[3, n])
    line = next(l for l in text.splitlines() if l.startswith(f"Vd{n} "))
    pts = [float(x) for x in line[line.index("(") + 1:line.rindex(")")].split()[::2]]
    mids = [(pts[1 + 2 * k] + pts[2 + 2 * k]) / 2 for k in range(bench.NWORDS)]
    assert mids[0] == pytest.approx((1000 + 410 - 20) * PS, abs=0.1 * PS)
    assert mids[3] == pytest.approx((2500 + 50 - 15) * PS, abs=0.1 * PS)


def test_stream_loads_stated_once():
    """The predrv stand-ins and the stream wires agree between the benches and Floorplan and wire loads,
    and the serialiser wiring leaves the stream wires to the driver's netlister."""
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("mux4_bench", root / "benches" / "blocks" / "mux4.py")
    saved = list(sys.path)
    sys.path.insert(0, str(root / "benches" / "blocks"))
    try:
        mux4 = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mux4)
    finally:
        sys.path[:] = saved
    wires_md = (root / "circuits" / "wires.md").read_text()
    m = re.search(r"stand-in of (\d+) fF\s+\(main\) or (\d+) fF \(pre, post\)", wires_md)
    main_ff, pp_ff = float(m.group(1)), float(m.group(2))
    assert mux4.PREDRV_FF == {"main": main_ff, "prepost": pp_ff}
    for stream in ("mainm", "mainl"):
        assert bench.LOADS[stream] == pytest.approx(main_ff * 1e-15)
        assert bench.WIRES[stream] == pytest.approx(mux4.WIRE_FF["main"] * 1e-15)
    for stream in ("prem", "prel", "postm", "postl"):
        assert bench.LOADS[stream] == pytest.approx(pp_ff * 1e-15)
        assert bench.WIRES[stream] == pytest.approx(mux4.WIRE_FF["prepost"] * 1e-15)
    # the driver's netlister writes the stream wires; the serialiser wiring does not
    driver = (root / "circuits" / "top" / "driver.tcl").read_text()
    assert "foreach {n c} {mainm 8 mainl 8 postm 6 postl 6 prem 6 prel 6}" in driver
    assert not re.search(r"^C\S* (pre|main|post)[ml] ", bench.TOP.read_text(), re.M)
