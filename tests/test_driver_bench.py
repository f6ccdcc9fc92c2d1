"""Tests of the driver bench's trim shortfall and LSB resistor condition on known signals."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches", ROOT / "benches" / "blocks"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import driver as bench  # noqa: E402
import driver_common as dc  # noqa: E402
import driver_lsb  # noqa: E402
from pam4tx import driverdc as dd  # noqa: E402

STEP = 0.7e-3
EVEN = np.array([-0.33, -0.11, 0.11, 0.33])


def _records(step=STEP):
    inner = np.array([0.0, -1.0, 1.0, 0.0]) * 16 * step
    outer = np.array([-1.0, 0.0, 0.0, 1.0]) * 16 * step
    shifts = {(0, 0): 0 * inner, (16, 0): inner, (-16, 0): -inner, (0, 16): outer, (0, -16): -outer}
    return [{"trim": t, "diff": list(EVEN + d)} for t, d in shifts.items()]


def _resistor_values(text, block_pattern):
    out, block = {}, None
    for line in text.splitlines():
        w = line.split()
        if w[:1] == [".subckt"]:
            block = w[1] if re.fullmatch(block_pattern, w[1]) else None
        elif w[:1] == [".ends"]:
            block = None
        elif block and w and w[0].startswith("R"):
            expr = line[line.index("{") + 1:line.rindex("}")]
            expr = re.sub(r"(\d)k", r"\1e3", expr)
            out[(block, w[0])] = eval(expr, {"sqrt": np.sqrt, "nint": round},
                                      {"res_scale": 1.0, "mult": 1.0, "weight": 0.5})
    return out


@pytest.fixture(scope="module")
def mismatched(tmp_path_factory):
    from pam4tx import spice
    wd = tmp_path_factory.mktemp("lsb")
    _, cells = spice.header_and_cells(wd, "tt", cells=dc.CELLS)
    drv = dc.netlist(wd / "driver.sp")
    return dc.mismatched_netlist(wd / "m.sp", cells, drv, "mc1").read_text()


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_scaled_lsb_moves_only_the_lsb_resistors(mismatched, scale):
    before = _resistor_values(mismatched, r"sst_(unit|trim)\w*")
    after = _resistor_values(driver_lsb.scaled_lsb(mismatched, scale), r"sst_(unit|trim)\w*")
    assert before.keys() == after.keys()
    moved = {k for k in before if after[k] != pytest.approx(before[k])}
    units = {b for b, _ in before if b.startswith("sst_unit")}
    assert len(units) >= 3
    assert moved == {(b, r) for b in units for r in driver_lsb.LSB_RESISTORS}
    for k in moved:
        assert after[k] == pytest.approx(before[k] * scale, rel=1e-9)


def test_scaled_lsb_keeps_the_mismatch_draws(mismatched):
    draws = lambda t: re.findall(r"delvtrand=\S+", t)
    assert draws(driver_lsb.scaled_lsb(mismatched, 1.02)) == draws(mismatched)


def test_scaled_lsb_garbled_fails(mismatched):
    with pytest.raises(ValueError):
        driver_lsb.scaled_lsb(mismatched.replace("Rl3 ", "Rx3 "), 1.02)
    with pytest.raises(ValueError):
        driver_lsb.scaled_lsb(".subckt pad out pad vdd vss\nRw out pad {1*res_scale}\n.ends pad\n", 1.02)
    with pytest.raises(ValueError):
        driver_lsb.scaled_lsb(mismatched, 2.5)
    with pytest.raises(ValueError):
        driver_lsb.scaled_lsb(re.sub(r"(Rlb \S+ \S+) \{[^}]*\}", r"\1 11.6k", mismatched, count=1), 1.02)


def test_trim_extremes_from_records():
    ext = bench.trim_extremes(_records())
    assert ext[(0, 16)] == pytest.approx([-16 * STEP, 0, 0, 16 * STEP])
    assert bench.dc_trim_shift(_records(), (-2, 3)) == pytest.approx(
        [-3 * STEP, 2 * STEP, -2 * STEP, 3 * STEP])
    with pytest.raises(bench.BenchError):
        bench.trim_extremes(_records()[:-1])


def _fake_levels(calls, measured):
    def levels(workdir, name, header, cells, vdd, codes, trims, seed=None, extra=(), impedance=None, netlist=None):
        calls.append((name, list(trims)))
        return [{"trim": t, "diff": list(measured[tuple(t)])} for t in trims]
    return levels


def test_shortfall_measures_the_best_pair(monkeypatch):
    # outer levels two codes short: the prediction picks (0, 2); its measurement replaces the prediction
    neutral = EVEN + np.array([1, 0, 0, -1]) * 2 * STEP
    measured_best = EVEN + np.array([1, 0, 0, -1]) * 0.5 * STEP
    calls = []
    monkeypatch.setattr(bench.dl, "levels", _fake_levels(calls, {(0, 2): measured_best}))
    ext = bench.trim_extremes(_records())
    r = bench.shortfall(Path("."), None, None, 0.7, {}, (0, 0), "mc1", [], list(neutral), dd.rlm(neutral), ext)
    assert calls == [("best", [(0, 2)])]
    assert r["best"] == (0, 2) and r["rlm_predicted"] == pytest.approx(1.0)
    assert r["rlm_best"] == pytest.approx(dd.rlm(measured_best))
    assert r["shortfall"] == pytest.approx(dd.rlm(measured_best) - dd.rlm(neutral))
    assert 0.002 < r["shortfall"] < 0.005


def test_shortfall_without_a_better_pair_runs_nothing(monkeypatch):
    calls = []
    monkeypatch.setattr(bench.dl, "levels", _fake_levels(calls, {}))
    ext = bench.trim_extremes(_records())
    r = bench.shortfall(Path("."), None, None, 0.7, {}, (0, 0), "mc1", [], list(EVEN), 1.0, ext)
    assert calls == [] and r["best"] == (0, 0) and r["shortfall"] == 0.0


def _lsb_result(trim, before, after, end="READY"):
    return {"curves": _Curves(), "end_state": end, "cause": "levels" if end != "READY" else None,
            "decisions": 5000, "rlm_neutral_crossing": before, "codes": {"pu_p": 27, "pd_p": 27},
            "trim": trim, "levels_before": list(EVEN), "levels_after": list(EVEN),
            "rlm_before": before, "rlm_after": after, "rlm_change": after - before}


class _Curves:
    notes = {}

    def save_json(self, path):
        Path(path).write_text("{}\n")


def _run_lsb(monkeypatch, tmp_path, results):
    it = iter(results)
    monkeypatch.setattr(bench.driver_lsb, "condition", lambda *a, **k: next(it))
    out = {}
    bench.lsb_conditions(lambda n, v: out.__setitem__(n, str(v)), tmp_path, None, None,
                         {"vdd": 0.7, "corner": "tt"}, None, {"crossing": (27, 27)}, [], "mc1", [], "bench")
    return out


@pytest.mark.parametrize("order", [0, 1])
def test_lsb_worst_over_signs_both_orders(monkeypatch, tmp_path, order):
    results = [_lsb_result((0, 4), 0.973, 0.996), _lsb_result((0, 0), 0.975, 0.975)]
    if order:
        results = results[::-1]
    out = _run_lsb(monkeypatch, tmp_path, results)
    assert out["lsb_trim_moved_min"] == "0"
    assert out["lsb_rlm_after_trim_min"] == "0.9750"
    assert out["lsb_rlm_trim_change_min"] == "0.0000"
    sign = "plus" if order == 0 else "minus"
    assert out[f"lsb_{sign}.codes"] == "zpu=27 zpd=27 trim_inner=0 trim_outer=4"
    assert out[f"lsb_{sign}.rlm_trim_change"] == "0.0230"


def test_lsb_failed_calibration_leaves_the_rows_unprinted(monkeypatch, tmp_path):
    out = _run_lsb(monkeypatch, tmp_path, [_lsb_result((0, 4), 0.973, 0.996),
                                          _lsb_result((0, 0), 0.973, 0.973, end="FAIL")])
    assert out["lsb_minus.end_state"] == "FAIL (levels)"
    assert not any(k.startswith("lsb_") and k.endswith("_min") for k in out)


def test_ac_split_groups_touch_only_their_lines():
    import driver_ac_split as ac
    unit = (ROOT / "circuits/sst_unit.sp").read_text()
    small = ac.edit_block(unit, "sst_unit", ac._small_legs)
    changed = [a.split()[0] for a, b in zip(unit.splitlines(), small.splitlines()) if a != b]
    assert sorted(changed) == sorted(f"{k}{s}{b}" for s in "ml" for b in range(4) for k in ("NP", "NN", "Cx"))
    assert "NPm3 xm3 gpm3 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=0 adej=0 psej=0 pdej=0" in small
    assert "* Cxl0 xl0 vss {0.15f*cap_scale*mult}" in small
    assert "Cgpm3 gpm3 vss {0.15f*cap_scale*mult}" in small          # a gate node is no leg node
    assert "Rm3 xm3 out {36.7k*res_scale/mult}" in small
    junctions = ac.edit_block(unit, "sst_unit", ac._no_junctions)
    assert "psej=95n" not in junctions and "asej=0" in junctions and junctions.count("\n") == unit.count("\n")
    pad = ac.edit_block((ROOT / "circuits/pad.sp").read_text(), "pad", ac._wire)
    assert "* Cw1 " in pad and "* Cw2 " in pad and "\nCpad pad vss" in pad


def test_ac_split_missing_block_fails():
    import driver_ac_split as ac
    with pytest.raises(ValueError):
        ac.edit_block((ROOT / "circuits/pad.sp").read_text(), "sst_unit", ac._no_junctions)


def test_ac_split_codes_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.ac_split(lambda *a: None, tmp_path, None, None, {"vdd": 0.7, "cap_scale": 1.0}, "16", [])


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_lsb_cases_carry_the_error_in_its_sign(corner):
    from model.plant import Curves
    from pam4tx import calibrate
    spans = {}
    for sign in ("plus", "minus"):
        c = Curves.load_json(ROOT / f"tests/cases/curves_lsb_{sign}_{corner}.json")
        assert c.corner == corner and c.seed == "mc1" and "LSB" in c.notes["condition"]
        plant = calibrate.make_plant(c)
        lv = calibrate.diff_levels(plant, c.pad["zpu"], c.pad["zpd"], 0, 0)
        spans[sign] = (lv[3] - lv[0]) - 3 * (lv[2] - lv[1])
        assert dd.rlm(lv) < 0.985
        # an outer code moves each outer level by about 1.45 mV differential, the span twice that
        up = calibrate.diff_levels(plant, c.pad["zpu"], c.pad["zpd"], 0, 4)
        assert ((up[3] - up[0]) - (lv[3] - lv[0])) / 4 == pytest.approx(2.9e-3, rel=0.2)
    # LSB resistors high weaken the LSB: inner levels spread, the outer span falls short of three inner
    assert spans["plus"] < -4e-3 and spans["minus"] > 4e-3


def _level_record(trim, diff, z=50.0):
    return {"trim": trim, "diff": list(diff), "z": {"p": [z] * 4, "n": [z] * 4}}


@pytest.mark.parametrize("trim", [(0, 0), (0, 2)])
def test_after_calibration_reads_a_neutral_trim_once(monkeypatch, trim):
    shifted = EVEN + np.array([-1, 0, 0, 1]) * 2 * STEP
    calls = []

    def levels(workdir, name, header, cells, vdd, codes, trims, seed=None, extra=(), impedance=None):
        calls.append((list(trims), impedance))
        return [_level_record(t, EVEN if t == (0, 0) else shifted, 49.0 if t == (0, 0) else 51.0)
                for t in trims]
    monkeypatch.setattr(bench.dl, "levels", levels)
    r = bench.after_calibration(Path("."), "after", None, None, 0.7, {}, trim, "mc1", [])
    if trim == (0, 0):
        assert calls == [([(0, 0)], None)]
        assert r["rlm_before"] == r["rlm_after"] == pytest.approx(dd.rlm(EVEN))
        assert r["zmin"] == r["zmax"] == 49.0
    else:
        assert calls == [([(0, 0), (0, 2)], [False, True])]
        assert r["rlm_after"] == pytest.approx(dd.rlm(shifted)) and r["rlm_after"] != r["rlm_before"]
        assert r["zmin"] == r["zmax"] == 51.0


# ---- the shipped netlist with the FFE codes on its inputs -------------------------------------------
FFE_PORTS = ["ffe_pre3", "ffe_pre2", "ffe_pre1", "ffe_pre0",
             "ffe_post4", "ffe_post3", "ffe_post2", "ffe_post1", "ffe_post0"]


def test_ffe_pin_values_are_the_binary_codes():
    v = dc.ffe_pin_values(FFE_PORTS, 10, 18)
    assert [v[p] for p in FFE_PORTS] == [1, 0, 1, 0, 1, 0, 0, 1, 0]
    # pre and post swapped give other pins: a swapped pair of codes is caught
    w = dc.ffe_pin_values(FFE_PORTS, 3, 5)
    assert [w[p] for p in FFE_PORTS] == [0, 0, 1, 1, 0, 0, 1, 0, 1]
    assert dc.ffe_pin_values([], 3, 5) == {}


@pytest.mark.parametrize("pre, post", [(11, 0), (0, 19), (-1, 0)])
def test_ffe_codes_out_of_range_fail(pre, post):
    with pytest.raises(ValueError):
        dc.ffe_pin_values(FFE_PORTS, pre, post)


def test_garbled_ffe_pin_fails():
    with pytest.raises(ValueError):
        dc.ffe_pin_values(["ffe_mid0"], 0, 0)


def _ideal_driver(units_by_state):
    """states_run stand-in: differential level 0.6 * (on-tap units counted against) / 56 per state."""
    def states_run(workdir, name, header, cells, drv, vdd, states, net=None, extra=()):
        d = np.array([units_by_state(s) for s in states])
        return d / 2, -d / 2
    return states_run


def _ffe_units(state, has_inputs=True):
    pre, post = state.get("ffe", (0, 0)) if has_inputs else (1, 15)
    b = state["bits"]
    sign = lambda bit: 1 if bit else -1  # noqa: E731 (the MSB's sign carries the level here)
    main = 56 - pre - post
    return 0.6 * (main * sign(b["mainm"]) + pre * sign(b["prem"]) + post * sign(b["postm"])) / 56


def test_shipped_ffe_reads_swing_and_every_code(monkeypatch, tmp_path):
    import driver_levels as dl
    seen = []

    def netlist(path, **kw):
        Path(path).write_text("* ffe ports, in order: " + " ".join(FFE_PORTS) + "\n")
        return Path(path)

    def run(workdir, name, header, cells, drv, vdd, states, net=None, extra=()):
        seen.extend(states)
        return _ideal_driver(_ffe_units)(workdir, name, header, cells, drv, vdd, states)
    monkeypatch.setattr(dl.dc, "netlist", netlist)
    monkeypatch.setattr(dl, "states_run", run)
    sh = dl.shipped_ffe(tmp_path, tmp_path / "h", tmp_path / "c", 0.7, {"pu_p": 27}, (0, 0))
    # FFE off: every unit on main, the held levels +-0.6 whatever the inverted taps carry
    assert sh["swing"] == pytest.approx(1.2) and sh["ffe_inputs"] == 9
    assert seen[0]["ffe"] == seen[1]["ffe"] == (0, 0)
    assert seen[0]["bits"]["mainm"] == 0 and seen[0]["bits"]["postm"] == 1
    assert sh["post"][0] == pytest.approx(0.0) and sh["pre"][0] == pytest.approx(0.0)
    assert sh["post"][18] == pytest.approx(dd.deemphasis_db(0.6, 0.6 * 20 / 56))
    assert sh["pre"][10] == pytest.approx(dd.deemphasis_db(0.6, 0.6 * 36 / 56))
    fig = dl.ffe_figures(sh)
    assert fig["post_range_db"] == pytest.approx(sh["post"][18])
    assert fig["step_min_db"] == pytest.approx(dd.deemphasis_db(56, 54), rel=0.01)
    assert 0.8 < fig["step_max_db"] < 0.9


def test_shipped_ffe_of_a_netlist_without_inputs_has_no_range(monkeypatch, tmp_path):
    import driver_levels as dl
    monkeypatch.setattr(dl.dc, "netlist", lambda path, **kw: Path(path).write_text("* no ffe\n") and Path(path))
    monkeypatch.setattr(dl, "states_run", _ideal_driver(lambda s: _ffe_units(s, has_inputs=False)))
    sh = dl.shipped_ffe(tmp_path, tmp_path / "h", tmp_path / "c", 0.7, {"pu_p": 27}, (0, 0))
    fig = dl.ffe_figures(sh)
    assert sh["ffe_inputs"] == 0
    # 16 FFE units held against 40: the de-emphasised level, not the swing of FFE off
    assert sh["swing"] == pytest.approx(1.2 * (40 - 16) / 56)
    assert fig["post_range_db"] == pytest.approx(0.0) and fig["step_min_db"] == pytest.approx(0.0)


def test_ffe_figures_pick_the_smallest_signed_step_in_both_orders():
    import driver_levels as dl
    a = {"post": {k: 0.4 * k for k in range(19)}, "pre": {k: 0.3 * k for k in range(11)}}
    b = {"post": dict(a["post"]), "pre": dict(a["pre"])}
    a["post"][7] = a["post"][6] - 0.1          # a post code that lowers the de-emphasis
    b["pre"][4] = b["pre"][3] - 0.2            # a pre code that lowers it more
    fa, fb = dl.ffe_figures(a), dl.ffe_figures(b)
    assert fa["step_min_db"] == pytest.approx(-0.1) and fb["step_min_db"] == pytest.approx(-0.2)
    assert fa["step_max_db"] == pytest.approx(0.9) and fb["step_max_db"] == pytest.approx(0.8)
    assert fa["post_range_db"] == pytest.approx(7.2) and fb["pre_range_db"] == pytest.approx(3.0)


def test_ffe_figures_of_a_short_table_fail():
    import driver_levels as dl
    with pytest.raises(KeyError):
        dl.ffe_figures({"post": {k: 0.0 for k in range(18)}, "pre": {k: 0.0 for k in range(11)}})


# ---- control pins of the one driver netlist -----------------------------------------------------------
@pytest.fixture(scope="module")
def one_netlist(tmp_path_factory):
    return dc.netlist(tmp_path_factory.mktemp("drv") / "driver.sp")


def test_netlist_lists_every_control_pin(one_netlist):
    assert dc.ffe_ports(one_netlist) == FFE_PORTS
    assert len(dc.code_ports(one_netlist)) == 48 and len(dc.trim_ports(one_netlist)) == 48
    head = next(l for l in one_netlist.read_text().splitlines() if l.startswith(".subckt driver"))
    assert head.split()[2:] == (list(dc.STREAMS) + ["padp", "padn"] + FFE_PORTS + dc.code_ports(one_netlist)
                                + dc.trim_ports(one_netlist) + ["vdd_predrv", "vdd_out", "vss"])


def test_pin_levels_of_known_codes(one_netlist):
    codes = {"pu_p": 27, "pd_p": 40, "pu_n": 27, "pd_n": 40}          # 011011 and 101000
    v = dc.pin_levels(one_netlist, 0.7, codes, {"p": (0, 2), "n": (0, 2)}, ffe=(1, 15))
    assert set(v) == set(dc.ffe_ports(one_netlist) + dc.code_ports(one_netlist) + dc.trim_ports(one_netlist))
    assert [v[f"en_pu_p{i}"] for i in range(5, -1, -1)] == [0, 0.7, 0.7, 0, 0.7, 0.7]
    assert [v[f"en_pd_n{i}"] for i in range(5, -1, -1)] == [0.7, 0, 0.7, 0, 0, 0]
    assert all(v[f"en_pd_b_n{i}"] == 0.7 - v[f"en_pd_n{i}"] for i in range(6))
    assert [v[p] for p in FFE_PORTS] == [0, 0, 0, 0.7, 0, 0.7, 0.7, 0.7, 0.7]
    # the default: neutral trim, FFE off
    off = dc.pin_levels(one_netlist, 0.7, codes)
    assert all(off[p] == 0 for p in FFE_PORTS)
    assert {p: off[p] for p in dc.trim_ports(one_netlist)} == \
        {p: 0.7 * x for p, x in dc.trim_pin_values({"p": (0, 0), "n": (0, 0)}).items()}


def test_pin_levels_without_a_code_fail(one_netlist):
    with pytest.raises(ValueError):
        dc.pin_levels(one_netlist, 0.7, {"pu_p": 27, "pd_p": 27, "pu_n": 27})


@pytest.mark.parametrize("opts, codes, trim", [
    ({"zpu": 27, "zpd": 26}, {"pu_p": 27, "pd_p": 26, "pu_n": 27, "pd_n": 26}, {"p": (0, 0), "n": (0, 0)}),
    ({"zpu_p": 40, "zpd_p": 39, "zpu_n": 41, "zpd_n": 38, "trim_p": "0,1", "trim_n": "-3,2"},
     {"pu_p": 40, "pd_p": 39, "pu_n": 41, "pd_n": 38}, {"p": (0, 1), "n": (-3, 2)}),
])
def test_codes_from_options(opts, codes, trim):
    assert dc.codes_from_options(opts) == (codes, trim)


@pytest.mark.parametrize("opts", [{"zpu": 27}, {"zpu": 64, "zpd": 1}, {"zpu": "27", "zpd": 27},
                                  {"zpu": 27, "zpd": 27, "trim": "1"}, {"zpu": 27, "zpd": 27, "trim": "0,17"},
                                  {"zpu": 27, "zpd": 27, "trim": "a,b"}])
def test_garbled_code_options_fail(opts):
    with pytest.raises(ValueError):
        dc.codes_from_options(opts)
