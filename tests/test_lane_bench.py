"""The lane bench's own measurements and stimulus (benches/lane.py) and its deck netlister (lane.tcl)."""
import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pam4tx import prbs

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def wr(path, t, *ys):
    cols = []
    for y in ys:
        cols += [t, y]
    np.savetxt(path, np.column_stack(cols))


def square(t, period, t_first_rise, vdd=0.7, edge=15e-12):
    ph = np.mod(t - t_first_rise + edge / 2, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - period / 2) / edge, 0, 1)
    return vdd * (up - down) * (t >= t_first_rise - edge / 2)


def test_rising_edges_known_times_not_falling():
    t = np.arange(0, 3e-9, 1e-12)
    v = square(t, 500e-12, 780e-12)
    e = lane.rising_edges(t, v, 0.35)
    np.testing.assert_allclose(e, 780e-12 + 500e-12 * np.arange(e.size), atol=0.2e-12)
    e2 = lane.rising_edges(t, 0.7 - v, 0.35)         # inverted: the rises are the old falls
    np.testing.assert_allclose(e2, 1030e-12 + 500e-12 * np.arange(e2.size), atol=0.2e-12)


def test_ck2g_edges_extrapolates_and_fails(tmp_path):
    t = np.arange(0, lane.CLOCK_RUN, 1e-12)
    wr(tmp_path / "ck2g.txt", t, square(t, 500e-12, 780e-12), square(t, 250e-12, 0.0))
    e = lane.ck2g_edges(tmp_path, 0.7, 20)
    assert e.size == 20
    np.testing.assert_allclose(e, 780e-12 + 500e-12 * np.arange(20), atol=0.3e-12)
    wr(tmp_path / "ck2g.txt", t, np.zeros_like(t), square(t, 250e-12, 0.0))
    with pytest.raises(lane.BenchError):
        lane.ck2g_edges(tmp_path, 0.7, 20)             # the divider does not run
    wr(tmp_path / "ck2g.txt", t, square(t, 250e-12, 780e-12), square(t, 250e-12, 0.0))
    with pytest.raises(lane.BenchError):
        lane.ck2g_edges(tmp_path, 0.7, 20)             # wrong period: not divided
    (tmp_path / "ck2g.txt").write_text("garbage\n")
    with pytest.raises(lane.spice.SimError):
        lane.ck2g_edges(tmp_path, 0.7, 20)


def test_ck2g_low_time_from_the_clock_run(tmp_path):
    t = np.arange(0, lane.CLOCK_RUN, 1e-12)
    # rises at 780 + 500 k ps, high for 253 ps: low 247 ps
    ck = 0.7 * ((((t - 780e-12) % 500e-12) < 253e-12) & (t >= 780e-12))
    wr(tmp_path / "ck2g.txt", t, ck, square(t, 250e-12, 0.0))
    assert lane.ck2g_low_time(tmp_path, 0.7) == pytest.approx(247e-12, abs=1.5e-12)
    wr(tmp_path / "ck2g.txt", t, np.zeros_like(t), square(t, 250e-12, 0.0))
    with pytest.raises(lane.BenchError):
        lane.ck2g_low_time(tmp_path, 0.7)              # no clock


def test_flight_time_known_delay(tmp_path):
    t = np.arange(0, 12e-9, 1e-12)
    vin = 0.35 * np.clip((t - 100e-12) / 20e-12, 0, 1)
    far = 0.15 * np.clip((t - 5.61e-9) / 40e-12, 0, 1)   # 50 % at 5.63 ns
    wr(tmp_path / "flight.txt", t, vin, far)
    assert lane.flight_time(tmp_path) == pytest.approx(5.63e-9 - 110e-12, abs=0.5e-12)
    wr(tmp_path / "flight.txt", t, vin, np.zeros_like(t))
    with pytest.raises(lane.BenchError):
        lane.flight_time(tmp_path)


def pwl_values(text, name, times):
    m = re.search(rf"^V{name} \S+ 0 PWL\((.*?)\)", text, re.M | re.S)
    nums = m.group(1).replace("\n+", " ").replace("p", "e-12").split()
    tv = np.array(nums, dtype=float).reshape(-1, 2)
    return np.interp(times, tv[:, 0], tv[:, 1])


def test_stimulus_lines_follow_the_stream_on_ck2g_edges(tmp_path):
    stream, first = prbs.lane_stream(8, 64)
    lines = prbs.d2g_cycles(stream)
    edges = 780e-12 + 500e-12 * np.arange(lines.shape[0])     # the launching falls F
    lane.write_stim(tmp_path / "stim.sp", lines, edges, 0.7)
    text = (tmp_path / "stim.sp").read_text()
    mid = edges + 500e-12                                # the serialiser's capture instant, F + 500
    for i in (0, 17, 23, 47):
        v = pwl_values(text, f"d2g{i}", mid)
        # each source carries its line's complement (the deck's one inverter restores it)
        assert np.array_equal(v < 0.35, lines[:, i] == 1), i
        # the edge starts at F + LOGIC_TCQ, not before
        ch = np.flatnonzero(np.diff(lines[:, i]))[0] + 1
        before = pwl_values(text, f"d2g{i}", np.array([edges[ch] + lane.LOGIC_TCQ - 1e-12]))
        assert (before[0] < 0.35) == (lines[ch - 1, i] == 1)
    with pytest.raises(lane.BenchError):
        lane.write_stim(tmp_path / "s.sp", lines, edges[:3], 0.7)


def tcl(*args):
    return subprocess.run(["tclsh", str(ROOT / "circuits/top/lane.tcl"), *map(str, args)],
                          capture_output=True, text=True)


CODES = {"zpu_p": 27, "zpd_p": 5, "zpu_n": 27, "zpd_n": 40, "trim_p": "0,0", "trim_n": "3,-5"}


def lane_inputs(tmp_path, *extra):
    """Placeholder files for the deck's includes, the driver netlist of circuits/top/driver.tcl and its
    pins file at CODES, FFE pre 1 post 15."""
    f = {}
    for n in ("header", "cells", "ser", "chan", "stim", *extra):
        f[n] = tmp_path / f"{n}.sp"
        f[n].write_text(f"* {n}\n")
    f["drv"] = lane.driver_netlist(tmp_path)
    f["pins"] = lane.write_pins(tmp_path / "driver_pins.sp", f["drv"], lane.pin_levels(f["drv"], 0.7, CODES, 1, 15))
    return f


def lane_args(f):
    return ["-header", f["header"], "-cells", f["cells"], "-serializer", f["ser"], "-driver", f["drv"],
            "-pins", f["pins"], "-channel", f["chan"], "-stim", f["stim"], "-stop", "16n"]


def test_lane_tcl_wires_the_bench_and_fails_on_missing_files(tmp_path):
    d = lane_deck_text(tmp_path)
    f = lane_inputs(tmp_path)
    deck = tmp_path / "lane.sp"
    # one supply a block group, each feeding its group only and written to its own file
    for g in lane.SUPPLY_GROUPS:
        assert f"Vvdd_{g} vdd_{g} 0 PWL(0 0 50p {{vdd}})" in d
        assert f"wrdata supply_{g}.txt v(vdd_{g}) i(vvdd_{g})" in d
        assert f"i(vvdd_{g})" in re.search(r"^save .*$", d, re.M).group(0)
    assert "ck2g ck1g vdd_clock vdd_ser vdd_mux 0 serializer" in d
    assert re.search(r"^\+ .*tposb_n5 vdd_predrv vdd_out 0 driver$", d, re.M)
    assert not re.search(r"^[^*].*\bvdd_tx\b", d, re.M)     # no calibration path without -padload
    assert not re.search(r"^wrdata supply\.txt", d, re.M)
    assert len(re.findall(r"^Rd2g\d+ d2g_src\d+ d2g_in\d+ 1k$", d, re.M)) == 48
    assert len(re.findall(r"^Nd2g_[pn]\d+ d2g\d+ d2g_in\d+ ", d, re.M)) == 48 * 2
    assert len(re.findall(r"^N\S+ .* (n|p)mos_lvt l=20n", d, re.M)) == 48 * 2 + 4
    assert not re.search(r"^Cd2g", d, re.M)             # the d2g wire is the serialiser's own
    for ck in ("ck0", "ck90", "ck180", "ck270"):
        assert re.search(rf"^B{ck} {ck}_src 0 V = time < ", d, re.M)
        assert f"R{ck} {ck}_src {ck} 50" in d
    assert "Rfarp farp farcm 50" in d and "Cfarn farn 0 150f" in d
    assert ".tran 1p 16n 0 2.4p" in d
    assert ".option abstol=1e-9 vntol=1e-3 reltol=1e-2" in d
    # nothing behavioural in the deck: no E, F, G, H sources, no XSPICE A parts, no switches, and the
    # only B sources are the clocks, functions of time alone (independent sources)
    body = d.split(".control")[0]
    assert not re.search(r"^[EFGHAS]\S*\s", body, re.M | re.I)
    bsrc = re.findall(r"^B.*$", body, re.M)
    assert len(bsrc) == 4 and not any(re.search(r"\b[vi]\s*\(", b, re.I) for b in bsrc)
    for k in ("chan", "pins"):
        f[k].unlink()
        r = tcl("-out", deck, *lane_args(f))
        assert r.returncode != 0 and "no such file" in r.stderr
    args = lane_args(f)
    i = args.index("-pins")
    r = tcl("-out", deck, *args[:i], *args[i + 2:])
    assert r.returncode == 1 and "-pins" in r.stderr


def test_lane_tcl_puts_the_calibration_path_on_its_own_supply(tmp_path):
    f = lane_inputs(tmp_path, "padload")
    deck = tmp_path / "lane.sp"
    r = tcl("-out", deck, *lane_args(f), "-padload", f["padload"])
    assert r.returncode == 0, r.stderr
    d = deck.read_text()
    assert "Vvdd_tx vdd_tx 0 PWL(0 0 50p {vdd})" in d
    assert f"wrdata supply_{lane.CALPATH}.txt v(vdd_tx) i(vvdd_tx)" in d
    sources = re.findall(r"^V(vdd_\w+) ", d, re.M)
    assert sorted(sources) == sorted([f"vdd_{g}" for g in lane.SUPPLY_GROUPS] + ["vdd_tx", "vdd_bench"])


def test_lane_tcl_clock_mode_has_the_serialiser_supplies_only(tmp_path):
    d = clock_deck(tmp_path)
    assert sorted(re.findall(r"^V(vdd_\w+) ", d, re.M)) == ["vdd_bench", "vdd_clock", "vdd_mux", "vdd_ser"]
    assert "vdd_clock vdd_ser vdd_mux 0 serializer" in d


def supplies(path, t, watts, vdd=0.7):
    """supply_<group>.txt files of constant supplies: each source's current flows into its + node."""
    for g, w in watts.items():
        wr(path / f"supply_{g}.txt", t, np.full_like(t, vdd), np.full_like(t, -w / vdd))


def test_energy_by_group_known_constant_power(tmp_path):
    t = np.arange(0, 12e-9, 2e-12)
    watts = {"clock": 1.0e-3, "ser": 2.0e-3, "mux": 0.5e-3, "predrv": 3.0e-3, "out": 4.0e-3}
    supplies(tmp_path, t, watts)
    e = lane.energy_by_group(tmp_path, tuple(watts), 2e-9, 127)
    # constant power P over 127 symbols of 2 bits at 62.5 ps: P * 31.25 ps a bit
    for g, w in watts.items():
        assert e[g] == pytest.approx(w * 31.25e-12 * 1e12, rel=1e-9), g
    assert e["clock"] == pytest.approx(0.03125, rel=1e-9)
    assert e["total"] == pytest.approx(sum(watts.values()) * 31.25, rel=1e-9)
    assert e["total"] == pytest.approx(sum(e[g] for g in watts), rel=1e-12)


def test_energy_by_group_window_is_the_prbs_period(tmp_path):
    t = np.arange(0, 12e-9, 1e-12)
    w = np.where((t >= 2e-9) & (t < 2e-9 + 127 * lane.UI), 2e-3, 50e-3)    # other power outside the window
    wr(tmp_path / "supply_out.txt", t, np.full_like(t, 0.7), -w / 0.7)
    e = lane.energy_by_group(tmp_path, ("out",), 2e-9, 127)
    assert e["out"] == pytest.approx(2e-3 * 31.25, rel=2e-3)


def test_energy_by_group_fails_on_a_swapped_sign(tmp_path):
    t = np.arange(0, 12e-9, 2e-12)
    supplies(tmp_path, t, {"clock": 1e-3, "ser": 2e-3})
    wr(tmp_path / "supply_ser.txt", t, np.full_like(t, 0.7), np.full_like(t, 2e-3 / 0.7))   # sign swapped
    with pytest.raises(lane.BenchError):
        lane.energy_by_group(tmp_path, ("clock", "ser"), 2e-9, 127)
    with pytest.raises(lane.BenchError):
        lane.energy_by_group(tmp_path, ("ser", "clock"), 2e-9, 127)


def test_energy_by_group_fails_on_a_missing_column_file_or_grid(tmp_path):
    t = np.arange(0, 12e-9, 2e-12)
    supplies(tmp_path, t, {"clock": 1e-3, "mux": 1e-3})
    wr(tmp_path / "supply_mux.txt", t, np.full_like(t, 0.7))                 # the current column missing
    with pytest.raises(lane.spice.SimError):
        lane.energy_by_group(tmp_path, ("clock", "mux"), 2e-9, 127)
    with pytest.raises(lane.spice.SimError):
        lane.energy_by_group(tmp_path, ("clock", "predrv"), 2e-9, 127)      # no such file
    supplies(tmp_path, t, {"mux": 1e-3})
    supplies(tmp_path, t[::2], {"clock": 1e-3})                             # another run's grid
    with pytest.raises(lane.BenchError):
        lane.energy_by_group(tmp_path, ("clock", "mux"), 2e-9, 127)
    supplies(tmp_path, t[t < 5e-9], {"clock": 1e-3})                        # ends inside the window
    with pytest.raises(lane.eye.EyeError):
        lane.energy_by_group(tmp_path, ("clock",), 2e-9, 127)


def clock_deck(tmp_path):
    """The clock-mode deck that lane.tcl writes around placeholder includes."""
    f = {}
    for n in ("header", "cells", "ser", "stim"):
        f[n] = tmp_path / f"{n}.sp"
        f[n].write_text(f"* {n}\n")
    deck = tmp_path / "clock.sp"
    r = tcl("-out", deck, "-mode", "clock", "-header", f["header"], "-cells", f["cells"], "-serializer",
            f["ser"], "-stim", f["stim"], "-stop", "2n")
    assert r.returncode == 0, r.stderr
    return deck.read_text()


def test_lane_tcl_clock_mode_loads_each_stream_once(tmp_path):
    d = clock_deck(tmp_path)
    wires = {"prem": 6, "prel": 6, "mainm": 8, "mainl": 8, "postm": 6, "postl": 6}
    gates = {"prem": 5, "prel": 5, "mainm": 19, "mainl": 19, "postm": 5, "postl": 5}
    for s, c in wires.items():
        caps = re.findall(rf"^C\S* {s} 0 (\S+)$", d, re.M)
        # the driver's wire, as circuits/top/driver.tcl writes it, and the predrv inputs' stand-in
        assert sorted(caps) == sorted([f"{{{c}f*cap_scale*wire_scale}}", f"{gates[s]}f"]), (s, caps)
    # the lane mode leaves the stream wires to the driver's netlist
    r = tcl("-out", tmp_path / "lane.sp", *lane_args(lane_inputs(tmp_path)))
    assert r.returncode == 0, r.stderr
    assert not re.search(r"^C\S* (pre|main|post)[ml] ", (tmp_path / "lane.sp").read_text(), re.M)


def clock_sources(tmp_path):
    return {m.group(1): m.group(2) for m in re.finditer(r"^B(ck\d+) \S+ 0 V = (.*)$", clock_deck(tmp_path), re.M)}


def evaluate(expr, time, vdd=0.7):
    """An ngspice B-source expression of time, evaluated in Python (a ? b : c as b if a else c)."""
    cond, rest = expr.replace("{vdd}", repr(vdd)).split("?", 1)
    yes, no = rest.split(":", 1)
    env = {"time": time, "floor": np.floor, "max": max, "min": min}
    return eval(yes, env) if eval(cond, env) else eval(no, env)


def test_clock_sources_are_the_quarter_phase_trapezoids(tmp_path):
    src = clock_sources(tmp_path)
    assert sorted(src) == ["ck0", "ck180", "ck270", "ck90"]
    for k, ck in enumerate(("ck0", "ck90", "ck180", "ck270")):
        t50 = 100e-12 + 62.5e-12 * k                   # first rise, 50 %
        for n in range(3):
            r = t50 + 250e-12 * n
            assert evaluate(src[ck], r) == pytest.approx(0.35, abs=1e-6)
            assert evaluate(src[ck], r - 7.5e-12) == pytest.approx(0.0, abs=1e-6)     # 15 ps edge
            assert evaluate(src[ck], r + 7.5e-12) == pytest.approx(0.7, abs=1e-6)
            assert evaluate(src[ck], r + 3.75e-12) == pytest.approx(0.525, abs=1e-6)
            assert evaluate(src[ck], r + 62.5e-12) == pytest.approx(0.7, abs=1e-6)
            assert evaluate(src[ck], r + 125e-12) == pytest.approx(0.35, abs=1e-6)   # falls at +125 ps
            assert evaluate(src[ck], r + 187.5e-12) == pytest.approx(0.0, abs=1e-6)
        assert evaluate(src[ck], t50 - 70e-12) == 0.0   # all four low before their first rise
        assert evaluate(src[ck], 0.0) == 0.0


def test_run_timed_counts_the_jobs_cpu_not_its_wall_time(monkeypatch, tmp_path):
    burn = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5: pass\n"
    monkeypatch.setattr(lane.spice, "run", lambda deck, wd: subprocess.run(["python3", "-c", burn], check=True))
    assert 0.5 <= lane.run_timed(tmp_path / "x.sp", tmp_path) < 0.75
    monkeypatch.setattr(lane.spice, "run", lambda deck, wd: subprocess.run(["sleep", "0.6"], check=True))
    assert lane.run_timed(tmp_path / "x.sp", tmp_path) < 0.1

    def fails(deck, wd):
        raise lane.spice.SimError("ngspice reported a failure")
    monkeypatch.setattr(lane.spice, "run", fails)
    with pytest.raises(lane.spice.SimError):
        lane.run_timed(tmp_path / "x.sp", tmp_path)


def test_delay_near_skips_an_earlier_better_match():
    ui = lane.UI
    stream, first = prbs.lane_stream(8, 200)
    t = np.arange(0, 22e-9, 1e-12)

    def placed(levels, start):
        k = np.floor((t - start) / ui).astype(int)
        inside = (k >= 0) & (k < levels.size)
        return np.where(inside, levels[np.clip(k, 0, levels.size - 1)], 0.0)

    d_true = 7.0e-9
    v = 0.04 * placed(stream.astype(float), d_true)
    k0 = first - len(prbs.RUN_IN) - 1
    v += 0.12 * placed(stream[k0:first].astype(float), d_true - 2.4e-9 + k0 * ui)   # a larger copy, early
    assert abs(lane.eye.find_delay(t, v, ui, stream, first) - (d_true - 2.4e-9)) < ui / 8
    assert lane.delay_near(t, v, stream, first, d_true + 0.1e-9) == pytest.approx(d_true, abs=ui / 16)
    # nothing is sought outside the window
    d = lane.delay_near(t, v, stream, first, d_true + 1.5e-9)
    assert abs(d - (d_true + 1.5e-9)) <= 8 * ui + ui / 16


def test_standins_refused_under_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.sp"))
    for k, v in (("VDD", "0.7"), ("TEMP", "25"), ("RES_SCALE", "1"), ("CAP_SCALE", "1"),
                 ("REXT_SCALE", "1"), ("WIRE_SCALE", "1")):
        monkeypatch.setenv(f"SIGNOFF_{k}", v)
    with pytest.raises(lane.BenchError):
        lane.main(["--standin", "driver"])


def test_driver_codes_keep_only_the_codes():
    entry = {"zpu_p": 30, "zpd_p": 27, "zpu_n": 31, "zpd_n": 26, "trim_p": "0,0", "trim_n": "1,-1",
             "swing_vppd": 0.61, "levels_mv": [1.0, 2.0]}
    assert lane.driver_codes(entry) == {"zpu_p": 30, "zpd_p": 27, "zpu_n": 31, "zpd_n": 26,
                                        "trim_p": "0,0", "trim_n": "1,-1"}
    with pytest.raises(lane.BenchError):
        lane.driver_codes({"zpu": 28, "swing_vppd": 0.6})          # no pull-down code
    with pytest.raises(lane.BenchError):
        lane.read_codes("tt", ROOT / "no_such_codes.toml")


def test_gear_copy_puts_gear_before_tran(tmp_path):
    deck = tmp_path / "lane.sp"
    deck.write_text("* lane\n.option klu\n.tran 1p 100p 0 2p\n.control\nrun\n.endc\n.end\n")
    out = lane.gear_copy(deck)
    assert out.name == "lane_gear.sp"
    lines = out.read_text().splitlines()
    i = lines.index(".option method=gear")
    assert lines[i + 1].startswith(".tran 1p 100p")
    assert deck.read_text().count("gear") == 0          # the first deck is left as it was
    assert out.read_text().count(".option method=gear") == 1


def test_gear_copy_without_tran_fails(tmp_path):
    deck = tmp_path / "lane.sp"
    deck.write_text("* lane\n.option klu\n.end\n")
    with pytest.raises(lane.BenchError):
        lane.gear_copy(deck)


def test_run_lane_does_not_retry_other_failures(tmp_path, monkeypatch):
    deck = tmp_path / "lane.sp"
    deck.write_text("* lane\n.tran 1p 100p\n.end\n")
    calls = []

    def fake_run(d, w, **kw):
        calls.append(Path(d).name)
        (w / (Path(d).stem + ".log")).write_text("Error: unknown subckt: mux4\n")
        raise lane.spice.SimError("failed")

    monkeypatch.setattr(lane.spice, "run", fake_run)
    with pytest.raises(lane.spice.SimError):
        lane.run_lane(deck, tmp_path)
    assert calls == ["lane.sp"]


def test_run_lane_retries_a_timestep_stop_with_gear(tmp_path, monkeypatch):
    deck = tmp_path / "lane.sp"
    deck.write_text("* lane\n.tran 1p 100p\n.end\n")
    calls = []

    def fake_run(d, w, **kw):
        calls.append(Path(d).name)
        if Path(d).name == "lane.sp":
            (w / "lane.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.1e-09\n")
            raise lane.spice.SimError("failed")
        return ""

    monkeypatch.setattr(lane.spice, "run", fake_run)
    lane.run_lane(deck, tmp_path)
    assert calls == ["lane.sp", "lane_gear.sp"]


def test_lane_tcl_reference_accuracy(tmp_path):
    common = lane_args(lane_inputs(tmp_path))
    r = tcl("-out", tmp_path / "ref.sp", "-accuracy", "reference", *common)
    assert r.returncode == 0, r.stderr
    d = (tmp_path / "ref.sp").read_text()
    assert ".option abstol=1e-12 vntol=1e-6 reltol=1e-3" in d and ".tran 0.1p 16n 0 0.5p" in d
    assert "reltol=1e-2" not in d
    r = tcl("-out", tmp_path / "bad.sp", "-accuracy", "loose", *common)
    assert r.returncode != 0 and "accuracy" in r.stderr


def pam4_run(folder, stream, t_sym0, shift=0.0, offset=0.0, vdd=0.7):
    """far.txt, pads.txt (common mode vdd/2), termination.txt and supplies of a clean PAM4 wave (20 ps
    ramps, 0.1 V a level step) whose symbol 0 starts at t_sym0 at both ends (no flight)."""
    folder.mkdir()
    t = np.arange(0, t_sym0 + (len(stream) + 2) * lane.UI, 0.25e-12)
    k = np.clip(np.floor((t - t_sym0 - shift) / lane.UI).astype(int), 0, len(stream) - 1)
    ideal = 0.1 * np.asarray(stream, dtype=float)[k]
    n = int(round(20e-12 / 0.25e-12))
    v = np.convolve(ideal, np.ones(n) / n, mode="same") + offset
    wr(folder / "far.txt", t, v / 2, -v / 2)
    wr(folder / "pads.txt", t, vdd / 2 + v / 2, vdd / 2 - v / 2)
    wr(folder / "termination.txt", t, np.full_like(t, vdd / 2), np.full_like(t, 20e-6))
    supplies(folder, t, {g: 1e-3 for g in lane.SUPPLY_GROUPS}, vdd)
    return folder


def test_reference_figures_known_shift_and_offset(tmp_path):
    stream, first = prbs.lane_stream(8, 160)
    edges = np.array([1e-9])
    t0 = edges[0] + lane.SLOT0
    ref = lane.measure_run(pam4_run(tmp_path / "ref", stream, t0), stream, first, edges, 0.0, lane.SUPPLY_GROUPS,
                           pads=True)
    bench = lane.measure_run(pam4_run(tmp_path / "bench", stream, t0, shift=0.3e-12, offset=1e-3), stream, first,
                             edges, 0.0, lane.SUPPLY_GROUPS, pads=True)
    assert lane.measure_run(tmp_path / "ref", stream, first, edges, 0.0, lane.SUPPLY_GROUPS)["pad"] is None
    fig = dict(line.split(" = ") for line in lane.reference_figures(bench, ref))
    assert float(fig["reference_far_level_mean_moved_max_mv"]) == pytest.approx(1.0, abs=0.02)
    assert float(fig["reference_far_crossing_moved_mean_ps"]) == pytest.approx(0.3, abs=0.05)
    assert 0.4 < float(fig["reference_far_crossing_moved_max_ps"]) < 0.7     # 0.3 ps and 1 mV on 5 mV/ps
    assert int(fig["reference_far_crossings_unpaired"]) == 0
    assert float(fig["reference_energy_moved_pct"]) == pytest.approx(0.0, abs=1e-6)
    # the pads' common mode, the termination and the far-end levels' centre over the same window
    assert ref["pad_cm"]["min"] == pytest.approx(0.35, abs=1e-9)
    assert ref["pad_cm"]["max"] == pytest.approx(0.35, abs=1e-9)
    assert ref["pad_cm"]["drift"] == pytest.approx(0.0, abs=1e-9)
    assert ref["termination"]["i"] == pytest.approx(20e-6, rel=1e-9)
    assert lane.level_centre(ref["far"].level_means_v) == pytest.approx(0.0, abs=1e-6)
    assert lane.level_centre(bench["far"].level_means_v) == pytest.approx(1e-3, abs=1e-6)
    # the other way round the crossings move early
    back = dict(line.split(" = ") for line in lane.reference_figures(ref, bench))
    assert float(back["reference_far_crossing_moved_mean_ps"]) == pytest.approx(-0.3, abs=0.05)
    (tmp_path / "bench" / "far.txt").write_text("garbled\n")
    with pytest.raises(Exception):
        lane.measure_run(tmp_path / "bench", stream, first, edges, 0.0, lane.SUPPLY_GROUPS)


def lane_deck_text(tmp_path):
    deck = tmp_path / "lane.sp"
    r = tcl("-out", deck, *lane_args(lane_inputs(tmp_path)))
    assert r.returncode == 0, r.stderr
    return deck.read_text()


def test_lane_tcl_holds_the_far_end_centre_at_half_vdd(tmp_path):
    d = lane_deck_text(tmp_path)
    # a DC source (up in the operating point) behind a real source impedance, on the far end's centre only
    assert "Vrx_term rx_term 0 {vdd/2}" in d
    assert "Rrx_term rx_term farcm 5" in d
    assert len(re.findall(r"^\S+ .*\bfarcm\b", d.split(".control")[0], re.M)) == 3
    assert "wrdata termination.txt v(farcm) i(vrx_term)" in d
    save = re.search(r"^save .*$", d, re.M).group(0)
    assert "v(farcm)" in save and "i(vrx_term)" in save
    assert "rx_term" not in clock_deck(tmp_path)


def test_lane_tcl_operating_point_by_source_stepping(tmp_path):
    # gmin stepping is skipped: with the far end held it took 25 to 40 CPU-s of every lane run
    for d in (lane_deck_text(tmp_path), clock_deck(tmp_path)):
        options = re.findall(r"^\.options? .*$", d, re.M)
        assert ".option noopiter gminsteps=0" in options
        assert not any("gminsteps" in o and "gminsteps=0" not in o for o in options)


def test_lane_tcl_logs_the_solver_counts(tmp_path):
    control = lane_deck_text(tmp_path).split(".control")[1].splitlines()
    counts = [i for i, line in enumerate(control) if line.startswith("rusage ")]
    assert len(counts) == 1 and control.index("run") < counts[0]
    for key in ("traniter", "tranpoints", "rejected"):
        assert key in control[counts[0]].split()


def test_symbol_means_of_a_ramp_and_a_sine():
    t = np.arange(0, 12e-9, 0.7e-12)
    t0 = 2.0137e-9
    v = 0.3 + 1e7 * t + 0.05 * np.sin(2 * np.pi * (t - t0) / lane.UI)
    m = lane.symbol_means(t, v, t0, 127)
    want = 0.3 + 1e7 * (t0 + (np.arange(127) + 0.5) * lane.UI)
    np.testing.assert_allclose(m, want, atol=2e-6)
    assert m.size == 127
    with pytest.raises(lane.BenchError):
        lane.symbol_means(t, v, 11.9e-9, 127)                 # the window runs past the end
    with pytest.raises(lane.BenchError):
        lane.symbol_means(t, v, t0, 0)
    v[100] = np.nan
    with pytest.raises(lane.eye.EyeError):
        lane.symbol_means(t, v, t0, 127)


@pytest.mark.parametrize("rising", [True, False])
def test_common_mode_lowest_highest_and_mean(rising):
    t = np.arange(0, 12e-9, 1e-12)
    t0 = 2e-9
    d = 0.15 * np.sign(np.sin(2 * np.pi * t / (3 * lane.UI)))       # a differential swing, no common mode
    step = 0.020 * (t >= t0 + 64 * lane.UI)
    cm = 0.35 + (step if rising else 0.020 - step)
    f = lane.common_mode(t, cm + d, cm - d, t0, 127)
    assert f["min"] == pytest.approx(0.35, abs=1e-9)
    assert f["max"] == pytest.approx(0.37, abs=1e-9)
    share_high = (63 if rising else 64) / 127
    assert f["mean"] == pytest.approx(0.35 + 0.020 * share_high, abs=2e-5)
    assert f["drift"] == pytest.approx(0.020 if rising else -0.020, abs=1e-9)
    with pytest.raises(lane.eye.EyeError):
        lane.common_mode(t, cm + d, (cm - d)[:-1], t0, 127)
    with pytest.raises(lane.BenchError):
        lane.common_mode(t, cm + d, cm - d, t0, 3)


def test_common_mode_drift_of_a_ramp():
    t = np.arange(0, 12e-9, 1e-12)
    t0 = 2e-9
    slope = 1e6                                                      # 1 mV a ns
    f = lane.common_mode(t, 0.3 + slope * t, 0.3 + slope * t, t0, 128)
    # quarters of 32 symbols, their centres 96 symbols apart
    assert f["drift"] == pytest.approx(slope * 96 * lane.UI, rel=1e-6)
    assert f["min"] == pytest.approx(0.3 + slope * (t0 + 0.5 * lane.UI), rel=1e-6)


def test_level_centre_keeps_its_sign_and_fails_on_garbled_levels():
    levels = np.array([-0.3, -0.1, 0.1, 0.3])
    assert lane.level_centre(levels) == pytest.approx(0.0, abs=1e-15)
    assert lane.level_centre(levels + 0.002) == pytest.approx(0.002, rel=1e-9)
    assert lane.level_centre(levels - 0.002) == pytest.approx(-0.002, rel=1e-9)
    assert lane.level_centre([-0.3, -0.1, 0.1, 0.5]) == pytest.approx(0.05, rel=1e-9)
    for bad in ([-0.3, -0.1, 0.1], [-0.3, -0.1, np.nan, 0.3], [0.3, 0.1, -0.1, -0.3]):
        with pytest.raises(lane.BenchError):
            lane.level_centre(bad)


def test_termination_means_and_a_missing_file(tmp_path):
    t = np.arange(0, 12e-9, 1e-12)
    i = np.where(t < 2e-9, 1e-3, 40e-6)                              # start-up current outside the window
    wr(tmp_path / "termination.txt", t, np.full_like(t, 0.35), i)
    f = lane.termination(tmp_path, 3e-9, 127)
    assert f["v"] == pytest.approx(0.35, rel=1e-9)
    assert f["i"] == pytest.approx(40e-6, rel=1e-9)
    (tmp_path / "termination.txt").unlink()
    with pytest.raises(lane.spice.SimError):
        lane.termination(tmp_path, 3e-9, 127)


def side_power(g, vdd=0.7):
    return vdd ** 2 * g * (3 - 2 * g) / 200


def test_pull_up_share_takes_pre_from_the_next_symbol_and_post_from_the_last():
    s = [-3, -3, 3, 3]
    # symbol 1 (-3): next +3, complemented on the pre tap; last -3, complemented on the post tap
    assert lane.pull_up_share(s, 10, 0, None)[1] == pytest.approx(0.0)
    assert lane.pull_up_share(s, 0, 10, None)[1] == pytest.approx(10 / 60)
    # symbol 2 (+3): the other way round
    assert lane.pull_up_share(s, 10, 0, None)[2] == pytest.approx(50 / 60)
    assert lane.pull_up_share(s, 0, 10, None)[2] == pytest.approx(60 / 60)
    np.testing.assert_allclose(lane.pull_up_share([-3, -1, 1, 3], 0, 0, None), [0, 1 / 3, 2 / 3, 1])
    with pytest.raises(lane.BenchError):
        lane.pull_up_share(s, 30, 30, None)
    with pytest.raises(ValueError):
        lane.pull_up_share([-3, 2, 1], 0, 0, None)


def test_sst_static_known_levels_trim_and_ffe():
    vdd, bit = 0.7, lane.UI / 2 * 1e12
    neutral = lane.driverdc.trim_segments(0, 0)
    top = lane.sst_static([3] * 200, 10, 127, 0, 0, neutral, neutral, vdd)
    # one side fully up into 50 ohm to vdd/2, the other fully down: vdd^2 / 200
    assert top["ideal"] == pytest.approx(vdd ** 2 / 200 * bit, rel=1e-12)
    inner = lane.sst_static([-1] * 200, 10, 127, 0, 0, neutral, neutral, vdd)
    assert inner["ideal"] == pytest.approx(17 / 9 * vdd ** 2 / 200 * bit, rel=1e-12)
    # the neutral trim holds 2 units up and 2 down on each side whatever the data
    want = (side_power(58 / 60) + side_power(2 / 60)) * bit
    assert top["ideal"] + top["trim"] == pytest.approx(want, rel=1e-12)
    assert top["trim"] > 0 and top["ffe"] == 0
    ffe = lane.sst_static([3] * 200, 10, 127, 1, 15, neutral, neutral, vdd)
    assert ffe["total"] == pytest.approx((side_power(42 / 60) + side_power(18 / 60)) * bit, rel=1e-12)
    assert ffe["ffe"] == pytest.approx(ffe["total"] - top["ideal"] - top["trim"], rel=1e-12)
    assert ffe["ffe"] > 0
    # a trim that moves the outer levels, side P alone
    outer = lane.driverdc.trim_segments(0, 8)
    one = lane.sst_static([3] * 200, 10, 127, 0, 0, outer, neutral, vdd)
    g = lane.pull_up_share([3] * 200, 0, 0, outer)[50]
    assert one["total"] == pytest.approx((side_power(g) + side_power(2 / 60)) * bit, rel=1e-12)
    assert g == pytest.approx(59 / 60)        # 32 eighths split so that +M - -M = +L - -L = 8: 24 up
    with pytest.raises(lane.BenchError):
        lane.sst_static([3] * 100, 10, 127, 0, 0, neutral, neutral, vdd)


def test_trim_choices_from_the_codes():
    assert lane.trim_choices({"trim_p": "3,-7", "trim_n": "0,0"}, "p") == lane.driverdc.trim_segments(3, -7)
    assert lane.trim_choices({"trim_p": "3,-7", "trim_n": "0,0"}, "n") == lane.driverdc.trim_segments(0, 0)
    assert lane.trim_choices({"pre": 2}, "p") == lane.driverdc.trim_segments(0, 0)
    with pytest.raises(lane.BenchError):
        lane.trim_choices({"trim_p": "3"}, "p")


def pins_file(path):
    """{pin: volts} of the pins file, every source checked to reach its pin through 1 kOhm."""
    text = Path(path).read_text()
    volts = {m.group(1): float(m.group(2)) for m in re.finditer(r"^Vc_(\S+) cs_\1 0 (\S+)$", text, re.M)}
    tied = re.findall(r"^Rc_(\S+) cs_\1 \1 1k$", text, re.M)
    assert sorted(tied) == sorted(volts)
    assert len(re.findall(r"^[^*]", text, re.M)) == 2 * len(volts)
    return volts


def test_pins_file_holds_the_codes_and_the_ffe_setting(tmp_path):
    f = lane_inputs(tmp_path)
    v = pins_file(f["pins"])
    ports = lane.dc.ffe_ports(f["drv"]) + lane.dc.code_ports(f["drv"]) + lane.dc.trim_ports(f["drv"])
    assert len(ports) == 9 + 48 + 48 and sorted(v) == sorted(ports)
    high = {p for p, x in v.items() if x == pytest.approx(0.7)}
    assert all(x == pytest.approx(0.7) or x == 0.0 for x in v.values())
    # pull-up 27 = 011011 on both sides, its complement on the _b pins
    for side in "pn":
        assert {p for p in high if p.startswith(f"en_pu_{side}")} == {f"en_pu_{side}{i}" for i in (4, 3, 1, 0)}
        assert {p for p in high if p.startswith(f"en_pu_b_{side}")} == {f"en_pu_b_{side}{i}" for i in (5, 2)}
    # pull-down 5 = 000101 on P and 40 = 101000 on N
    assert {p for p in high if p.startswith("en_pd_p")} == {"en_pd_p2", "en_pd_p0"}
    assert {p for p in high if p.startswith("en_pd_n")} == {"en_pd_n5", "en_pd_n3"}
    assert {p for p in high if p.startswith("en_pd_b_n")} == {f"en_pd_b_n{i}" for i in (4, 2, 1, 0)}
    # FFE pre 1, post 15 = 01111
    assert {p for p in high if p.startswith("ffe_")} == {"ffe_pre0", "ffe_post3", "ffe_post2", "ffe_post1",
                                                          "ffe_post0"}
    # trim: P neutral, N at 3,-5; each segment one tap bit and one sign
    for side, code in (("p", (0, 0)), ("n", (3, -5))):
        for i, c in enumerate(lane.driverdc.trim_segments(*code)):
            assert (f"tselm_{side}{i}" in high) == (c < 2) != (f"tsell_{side}{i}" in high)
            assert (f"tpos_{side}{i}" in high) != (f"tposb_{side}{i}" in high)
            assert (f"tpos_{side}{i}" in high) == ((c % 2 == 0) != (side == "n"))
    assert lane.driverdc.trim_segments(3, -5) != lane.driverdc.trim_segments(0, 0)


def test_pins_of_garbled_codes_fail(tmp_path):
    drv = lane.driver_netlist(tmp_path)
    for bad in ({**CODES, "zpu_p": "27x"}, {**CODES, "zpd_n": 64}, {**CODES, "trim_n": "3"},
                {k: v for k, v in CODES.items() if k != "zpd_p"} | {"zpd": None}):
        with pytest.raises(lane.BenchError):
            lane.pin_levels(drv, 0.7, bad, 1, 15)
    for pre, post in ((11, 0), (0, 19), (-1, 4)):
        with pytest.raises(lane.BenchError):
            lane.pin_levels(drv, 0.7, CODES, pre, post)
    with pytest.raises(lane.BenchError):
        lane.driver_codes({"zpu_p": 27, "zpu_n": 27})                  # no pull-down code
    (tmp_path / "bare.sp").write_text(".subckt driver prem padp vss\n.ends driver\n")
    with pytest.raises(lane.BenchError):
        lane.pin_levels(tmp_path / "bare.sp", 0.7, CODES, 1, 15)     # a netlist without control pins


def xdrv_nets(deck_text):
    text = re.sub(r"\n\+", " ", deck_text)
    line = re.search(r"^Xdrv (.*) driver$", text, re.M).group(1)
    return line.split()


def test_lane_tcl_wires_every_driver_port_by_name(tmp_path):
    f = lane_inputs(tmp_path)
    r = tcl("-out", tmp_path / "lane.sp", *lane_args(f))
    assert r.returncode == 0, r.stderr
    d = (tmp_path / "lane.sp").read_text()
    ports = re.sub(r"\n\+", " ", f["drv"].read_text())
    ports = re.search(r"^\.subckt driver (.*)$", ports, re.M).group(1).split()
    nets = xdrv_nets(d)
    assert len(ports) == 8 + 9 + 48 + 48 + 3
    assert nets == ports[:-3] + ["vdd_predrv", "vdd_out", "0"]
    assert f".include {f['pins'].resolve()}" in d
    # the pin sources stay out of the supply groups and their probes
    assert not re.search(r"^\S+ .*\bcs_", d.split(".control")[0], re.M)
    assert "cs_" not in d.split(".control")[1]


def test_lane_tcl_refuses_an_undriven_control_pin(tmp_path):
    f = lane_inputs(tmp_path)
    good = f["pins"].read_text()
    cases = {"ffe_post4": re.sub(r"^Vc_ffe_post4 .*\n", "", good, flags=re.M),
             "en_pu_p0": re.sub(r"^Rc_en_pu_p0 .*\n", "", good, flags=re.M),
             "tposb_n5": good.replace("Rc_tposb_n5 cs_tposb_n5 tposb_n5 1k", "Rc_tposb_n5 cs_tposb_n5 tpos_n5 1k")}
    for pin, text in cases.items():
        f["pins"].write_text(text)
        r = tcl("-out", tmp_path / "lane.sp", *lane_args(f))
        assert r.returncode == 1 and pin in r.stderr and "not driven" in r.stderr, (pin, r.stderr)
    f["pins"].write_text(good)
    f["drv"].write_text("* no driver here\n")
    r = tcl("-out", tmp_path / "lane.sp", *lane_args(f))
    assert r.returncode == 1 and ".subckt driver" in r.stderr
    f["drv"].write_text(".subckt driver prem prel mainm mainl postm postl padp padn vdd_out vss\n.ends\n")
    r = tcl("-out", tmp_path / "lane.sp", *lane_args(f))
    assert r.returncode == 1 and "vdd_predrv" in r.stderr


def standin_ports(text):
    text = re.sub(r"\n\+", " ", text)
    return re.search(r"^\.subckt driver (.*)$", text, re.M).group(1).split()


def test_standin_driver_has_the_driver_ports(tmp_path):
    text = lane.standin_text({"driver"})
    assert "test only" in text and "TEST STAND-IN" in lane.STANDINS.read_text()
    real = re.sub(r"\n\+", " ", lane.driver_netlist(tmp_path).read_text())
    assert standin_ports(text) == re.search(r"^\.subckt driver (.*)$", real, re.M).group(1).split()
    assert "npre" not in standin_ports(text) and "params:" not in text


@pytest.mark.parametrize("pre,post,want", [(1, 15, 43), (10, 0, 58), (0, 18, 40)])
def test_standin_driver_takes_its_taps_from_the_ffe_pins(tmp_path, pre, post, want):
    # streams: main +3, pre +3, post -3; the P side pulls up 2 trim units, main and pre units of 60
    drv = lane.driver_netlist(tmp_path)
    pins = lane.write_pins(tmp_path / "pins.sp", drv, lane.pin_levels(drv, 0.7, CODES, pre, post))
    (tmp_path / "standin.sp").write_text(lane.standin_text({"driver"}))
    deck = tmp_path / "standin_op.sp"
    deck.write_text("\n".join([
        "* stand-in driver at DC", ".param vdd=0.7", f".include {tmp_path / 'standin.sp'}", f".include {pins}",
        "Vpredrv vdd_predrv 0 0.7", "Vout vdd_out 0 0.7",
        *[f"V{s} {s} 0 {0.7 if s[:-1] in ('pre', 'main') else 0}" for s in lane.dc.STREAMS],
        "Xdrv " + " ".join(standin_ports(lane.standin_text({"driver"}))[:-1]) + " 0 driver",
        ".control", "op", "print v(padp) v(padn)", ".endc", ".end"]) + "\n")
    log = lane.spice.run(deck, tmp_path)
    vp = float(re.search(r"v\(padp\) = (\S+)", log).group(1))
    vn = float(re.search(r"v\(padn\) = (\S+)", log).group(1))
    assert vp == pytest.approx(0.7 * want / 60, abs=1e-6)
    assert vn == pytest.approx(0.7 * (60 - want) / 60, abs=1e-6)
