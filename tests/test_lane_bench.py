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
    edges = 780e-12 + 500e-12 * np.arange(lines.shape[0])
    lane.write_stim(tmp_path / "stim.sp", lines, edges, 0.7)
    text = (tmp_path / "stim.sp").read_text()
    mid = edges + 250e-12                                # the serialiser's capture instant
    for i in (0, 17, 23, 47):
        v = pwl_values(text, f"d2g{i}", mid)
        assert np.array_equal(v > 0.35, lines[:, i] == 1), i
        # the edge starts at R + LOGIC_TCQ, not before
        ch = np.flatnonzero(np.diff(lines[:, i]))[0] + 1
        before = pwl_values(text, f"d2g{i}", np.array([edges[ch] + lane.LOGIC_TCQ - 1e-12]))
        assert (before[0] > 0.35) == (lines[ch - 1, i] == 1)
    with pytest.raises(lane.BenchError):
        lane.write_stim(tmp_path / "s.sp", lines, edges[:3], 0.7)


def tcl(*args):
    return subprocess.run(["tclsh", str(ROOT / "circuits/top/lane.tcl"), *map(str, args)],
                          capture_output=True, text=True)


def test_lane_tcl_wires_the_bench_and_fails_on_missing_files(tmp_path):
    f = {}
    for n in ("header", "cells", "ser", "drv", "chan", "stim"):
        f[n] = tmp_path / f"{n}.sp"
        f[n].write_text(f"* {n}\n")
    deck = tmp_path / "lane.sp"
    r = tcl("-out", deck, "-header", f["header"], "-cells", f["cells"], "-serializer", f["ser"],
            "-driver", f["drv"], "-channel", f["chan"], "-stim", f["stim"], "-stop", "16n")
    assert r.returncode == 0, r.stderr
    d = deck.read_text()
    assert "Vvdd_tx vdd_tx 0 PWL(0 0 50p {vdd})" in d and "vdd_tx 0 serializer" in d and "vdd_tx 0 driver" in d
    assert len(re.findall(r"^Rd2g\d+ d2g_src\d+ d2g_in\d+ 1k$", d, re.M)) == 48
    assert len(re.findall(r"^N\S+ .* (n|p)mos_lvt l=20n", d, re.M)) == 48 * 4 + 4
    for ck, td in (("ck0", "0 {vdd} 92.5p"), ("ck90", "0 {vdd} 155.0p"), ("ck180", "0 {vdd} 217.5p"),
                   ("ck270", "0 {vdd} 280.0p")):
        assert f"V{ck} {ck}_src 0 PULSE({td} 15p 15p 110p 250p)" in d
        assert f"R{ck} {ck}_src {ck} 50" in d
    assert "Rfarp farp farcm 50" in d and "Cfarn farn 0 150f" in d
    assert ".tran 1p 16n" in d
    # nothing behavioural in the deck: no B, E, F, G, H sources, no XSPICE A parts, no switches
    assert not re.search(r"^[BEFGHAS]\S*\s", d.split(".control")[0], re.M | re.I)
    f["chan"].unlink()
    r = tcl("-out", deck, "-header", f["header"], "-cells", f["cells"], "-serializer", f["ser"],
            "-driver", f["drv"], "-channel", f["chan"], "-stim", f["stim"], "-stop", "16n")
    assert r.returncode != 0 and "no such file" in r.stderr


def test_standins_refused_under_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.sp"))
    for k, v in (("VDD", "0.7"), ("TEMP", "25"), ("RES_SCALE", "1"), ("CAP_SCALE", "1"),
                 ("REXT_SCALE", "1"), ("WIRE_SCALE", "1")):
        monkeypatch.setenv(f"SIGNOFF_{k}", v)
    with pytest.raises(lane.BenchError):
        lane.main(["--standin", "driver"])


def test_driver_codes_keep_only_netlister_options():
    entry = {"zpu_p": 30, "zpd_p": 27, "zpu_n": 31, "zpd_n": 26, "trim_p": "0,0", "trim_n": "1,-1",
             "swing_vppd": 0.61, "levels_mv": [1.0, 2.0]}
    assert lane.driver_codes(entry) == {"zpu_p": 30, "zpd_p": 27, "zpu_n": 31, "zpd_n": 26,
                                        "trim_p": "0,0", "trim_n": "1,-1"}
    with pytest.raises(lane.BenchError):
        lane.driver_codes({"zpu": 28, "swing_vppd": 0.6})          # no pull-down code
    with pytest.raises(lane.BenchError):
        lane.read_codes("tt", ROOT / "no_such_codes.toml")
