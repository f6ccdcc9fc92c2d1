"""Deck helpers of the comparator benches: variants, input placement, trip brackets from decisions."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import comparator_common as cc  # noqa: E402
from pam4tx import spice  # noqa: E402

CELLS = (Path(__file__).resolve().parents[1] / "circuits" / "comparator.sp").read_text()


def test_variant_shifts_only_the_named_devices():
    text = cc.variant(CELLS, "cmp_hi", {"NNi1": -0.07, "NPi1": 0.07})
    assert text.startswith(".subckt cmp_hi ")
    lines = {l.split()[0]: l for l in text.splitlines() if l.startswith("N")}
    assert "delvtrand=-0.07" in lines["NNi1"]
    assert "delvtrand=0.07" in lines["NPi1"]
    assert "delvtrand" not in lines["NNi2"] and "delvtrand" not in lines["NPi2"]
    # the comment beside a device stays a comment, after the parameter
    assert lines["NNi1"].index("delvtrand") < lines["NNi1"].index(";")


def test_variant_fails_on_a_missing_device():
    with pytest.raises(spice.SimError):
        cc.variant(CELLS, "cmp_x", {"NXX9": 0.01})
    with pytest.raises(spice.SimError):
        cc.subckt_text("* nothing here\n", "comparator")


def test_levels_place_the_inputs():
    assert cc.levels(0.02, 0.36, "cm") == pytest.approx((0.37, 0.35))
    # lower input at the anchor, both signs
    assert cc.levels(0.065, 0.10, "low") == pytest.approx((0.165, 0.10))
    assert cc.levels(-0.065, 0.10, "low") == pytest.approx((0.10, 0.165))
    # higher input at the anchor, both signs
    assert cc.levels(0.065, 0.62, "high") == pytest.approx((0.62, 0.555))
    assert cc.levels(-0.065, 0.62, "high") == pytest.approx((0.555, 0.62))
    with pytest.raises(ValueError):
        cc.levels(0.0, 0.3, "middle")


def test_bracket_follows_swap():
    pts = [(-1e-3, 0), (1e-3, 1), (3e-3, 1)]
    assert cc._bracket(pts, 0) == (-1e-3, 1e-3)
    pts = [(-1e-3, 1), (1e-3, 0), (3e-3, 0)]
    assert cc._bracket(pts, 1) == (-1e-3, 1e-3)


def test_seeded_cells_without_a_seed_is_the_file(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(CELLS)
    assert cc.seeded_cells(f, None) == CELLS


def test_seeded_cells_keep_every_shift_beside_commented_devices(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(CELLS)
    text = cc.seeded_cells(f, "mc1")
    devices = [l for l in text.splitlines() if l.startswith("N")]
    assert devices and all(";" not in l and "delvtrand=" in l for l in devices)


def test_command_bench_expects_the_side_of_the_trip_point():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "comparator.py"
    spec = importlib.util.spec_from_file_location("comparator_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    # swap = 0: 1 above the trip point; swap = 1: 1 below it (the positive side sees inn)
    assert bench.expected(0.071, 0.070, 0) == 1 and bench.expected(0.069, 0.070, 0) == 0
    assert bench.expected(-0.071, -0.070, 1) == 1 and bench.expected(-0.069, -0.070, 1) == 0


def test_ladder_code_is_the_nearest_tap():
    assert cc.ladder_code(0.33, 0.665) == 508
    assert cc.ladder_code(0.10, 0.7) == 146
    # half an LSB either side of tap 512 at 0.7 V
    assert cc.ladder_code(0.35 + 0.3e-3, 0.7) == 512 and cc.ladder_code(0.35 - 0.4e-3, 0.7) == 511
    with pytest.raises(ValueError):
        cc.ladder_code(0.0, 0.7)
    with pytest.raises(ValueError):
        cc.ladder_code(0.7, 0.7)


def test_code_pins_of_a_code():
    # 508 = 0b0111111100: code9 and code1, code0 low
    assert cc.pin_level(508, "code9") == 0 and cc.pin_level(508, "code8") == 1
    assert cc.pin_level(508, "code0") == 0 and cc.pin_level(508, "code_b0") == 1
    assert cc.pin_level(508, "code_b8") == 0


def test_ladder_lines_drive_every_pin_through_the_register_stand_in():
    lines = cc.ladder_lines(3, 508, cc.WHOLE)
    inst = [l for l in lines if l.startswith("xl3 ")]
    assert len(inst) == 1 and inst[0].split()[1:21] == [f"l3_{p}" for p in cc.ladder_ports()]
    assert inst[0].split()[-1] == "refladder"
    regs = [l for l in lines if l.startswith("xr3_")]
    assert len(regs) == 20
    # the register's stage inverts: code9 (low at 508) has a high input, code8 a low one
    src = {l.split()[0]: l.split()[-1] for l in lines if l.startswith("vr3_")}
    assert src["vr3_code9"] == "{vdd}" and src["vr3_code8"] == "0"
    with pytest.raises(ValueError):
        cc.ladder_lines(0, 1024)
    with pytest.raises(ValueError):
        cc.ladder_lines(0, 508, "refladder_small")


def test_reduced_ladder_takes_its_tap_from_the_code():
    lines = cc.ladder_lines(2, 508)
    (inst,) = [l for l in lines if l.startswith("xl2 ")]
    assert inst.split()[1:21] == [f"l2_{p}" for p in cc.ladder_ports()]
    assert inst.split()[-2:] == ["refladder_reduced", "tap=508"]
    assert cc.tap_node(2, 508) == "xl2.t" and cc.tap_node(2, 508, cc.WHOLE) == "xl2.t508"
    v = cc.ladder_rest(2, 508, 0.665)
    assert v["xl2.b"] == pytest.approx(508 * 0.665 / 1024) and v["vref2"] == v["xl2.b"]
    assert v["l2_code9"] == 0.0 and v["l2_code_b9"] == 0.665
    assert not any(k.startswith(("xl2.c", "xl2.r")) for k in v)


def test_ladder_decks_include_the_reduced_ladder_only_when_they_use_it():
    reduced = "\n".join(cc.deck_lines(Path("h"), Path("c"), 0.665, [cc.Lane([(0.34, 0.33)], ladder_code=508)])[0])
    assert f".include {cc.REDUCED_FILE}" in reduced and "refladder_reduced tap=508" in reduced
    whole = "\n".join(cc.deck_lines(Path("h"), Path("c"), 0.665,
                                    [cc.Lane([(0.34, 0.33)], ladder_code=508, ladder=cc.WHOLE)])[0])
    assert "refladder_reduced" not in whole and "vdd_tx 0 refladder" in whole


def test_code_register_carries_junctions():
    from pam4tx.junction import rule_misses
    assert rule_misses(cc.code_register() + "\n") == []


def test_ladder_rest_joins_each_row_to_its_tap_in_the_selected_column():
    v = cc.ladder_rest(0, 508, 0.665, cc.WHOLE)
    lsb = 0.665 / 1024
    # 508 = row 15, column 28
    assert v["vref0"] == pytest.approx(508 * lsb)
    assert v["xl0.b15"] == pytest.approx(508 * lsb) and v["xl0.b0"] == pytest.approx(28 * lsb)
    assert v["xl0.c28"] == 0.665 and v["xl0.cb28"] == 0.0 and v["xl0.c27"] == 0.0
    assert v["xl0.r15"] == 0.665 and v["xl0.rb14"] == 0.665
    # predecodes active low: top bits of 28 (0b11100) are 3, low bits 4
    assert v["xl0.ch3"] == 0.0 and v["xl0.ch2"] == 0.665 and v["xl0.cl4"] == 0.0 and v["xl0.cl5"] == 0.665
    assert v["l0_code9"] == 0.0 and v["l0_code_b9"] == 0.665
    # the string's taps are not held (linear; each held node costs the sparse solver a row search)
    assert not any(re.fullmatch(r"xl0\.t\d+", k) for k in v)


def test_lane_rest_holds_the_inputs_on_their_sides():
    lane = cc.Lane([(0.34, 0.33)], swap=0, ladder_code=508)
    text = " ".join(cc.lane_rest(0, lane, 0.665))
    assert "v(xc0.pos)=0.34 " in text and f"v(xc0.neg)={508 * 0.665 / 1024:.6g}" in text
    lane = cc.Lane([(0.34, 0.33)], swap=1, ladder_code=508)
    text = " ".join(cc.lane_rest(0, lane, 0.665))
    assert "v(xc0.neg)=0.34 " in text and "v(xc0.dp)=0.665" in text and "v(xc0.q)=0 " in text


def test_a_deck_mixes_no_ladder_and_stand_in_lanes():
    mixed = [cc.Lane([(0.3, 0.3)]), cc.Lane([(0.3, 0.3)], ladder_code=462)]
    with pytest.raises(ValueError):
        cc.at_rest(mixed)
    assert cc.start_time([cc.Lane([(0.3, 0.3)], ladder_code=462)]) == cc.T_FIRST_REST
    assert cc.start_time([cc.Lane([(0.3, 0.3)])]) == cc.T_FIRST


def test_ladder_deck_starts_from_an_operating_point():
    lanes = [cc.Lane([(0.34, 0.33)], ladder_code=508)]
    lines, vectors = cc.deck_lines(Path("h"), Path("c"), 0.665, lanes)
    text = "\n".join(lines)
    assert "PWL(0 0" not in text.split("* lane 0")[0]
    assert "rshunt" in text and "vlad0" not in text and ".subckt code_register" in text
    stand_in = "\n".join(cc.deck_lines(Path("h"), Path("c"), 0.665, [cc.Lane([(0.34, 0.33)])])[0])
    assert "vlad0" in stand_in and "refladder" not in stand_in


def test_fixed_placement_holds_inn():
    assert cc.levels(0.02, 0.33, "fixed") == pytest.approx((0.35, 0.33))
    assert cc.levels(-0.02, 0.33, "fixed") == pytest.approx((0.31, 0.33))


def fake_ladder(trip, tap_error=0.0):
    """A ladder decision with its trip point at `trip` (vd against the true tap)."""
    calls = []

    def decide(workdir, name, header, cells, vdd, code, vd, swap=0, ladder=cc.REDUCED):
        true_vd = vd - tap_error
        calls.append(vd)
        return int(true_vd > trip), true_vd
    return decide, calls


@pytest.mark.parametrize("trip", [0.1e-3, -0.2e-3, 1.3e-3, -2.2e-3])
def test_ladder_bracket_closes_on_the_trip_either_way(monkeypatch, trip):
    decide, calls = fake_ladder(trip, tap_error=2e-6)
    monkeypatch.setattr(cc, "ladder_decision", decide)
    lo, hi, tap = cc.ladder_bracket(Path("."), "t", Path("h"), Path("c"), 0.665, 508, 0.0, 0.5e-3)
    assert lo < trip < hi and hi - lo == pytest.approx(0.5e-3)
    assert tap == pytest.approx(508 * 0.665 / 1024 + 2e-6)
    # both first decisions straddle the start; each further one steps a bracket outward
    assert calls[:2] == pytest.approx([-0.25e-3, 0.25e-3])
    assert len(calls) == {0.1e-3: 2, -0.2e-3: 2, 1.3e-3: 5, -2.2e-3: 6}[trip]


def test_ladder_bracket_gives_up(monkeypatch):
    decide, _ = fake_ladder(0.1)
    monkeypatch.setattr(cc, "ladder_decision", decide)
    with pytest.raises(cc.cmp.ComparatorError):
        cc.ladder_bracket(Path("."), "t", Path("h"), Path("c"), 0.665, 508, 0.0, 0.5e-3, max_decks=4)


def test_offset_curve_wants_a_shift_for_every_point(tmp_path):
    with pytest.raises(ValueError):
        cc.offset_curve(tmp_path, tmp_path / "h", tmp_path / "c", 0.665, ladder_shift=[0.0, 0.0])


def fake_standin(trips):
    def search(workdir, name, header, cells, vdd, specs, **kw):
        assert all(mode == "fixed" for *_, mode in specs)
        half = kw["resolution"] / 2
        return [(t - half, t + half) for t in trips]
    return search


def test_offset_curve_on_the_ladder_from_the_stand_in(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    cms = (0.10, 0.33, 0.62)
    # stand-in trips -1, +20, +30 mV; on the ladder each lies 0.1 mV further from zero
    standin = [-1e-3, 20e-3, 30e-3]
    trips = {cc.ladder_code(cm, 0.665): t + (0.1e-3 if t > 0 else -0.1e-3) for cm, t in zip(cms, standin)}
    monkeypatch.setattr(cc, "search_trips", fake_standin(standin))

    def decide(workdir, name, header, c, vdd, code, vd, swap=0, ladder=cc.REDUCED):
        return int(vd > trips[code]), vd
    monkeypatch.setattr(cc, "ladder_decision", decide)
    cm, off, rows = cc.offset_curve(tmp_path / "run", tmp_path / "h", cells, 0.665, cms=cms, detail=True)
    assert off[0] == pytest.approx(1.1e-3, abs=0.25e-3) and off[2] == pytest.approx(-30.1e-3, abs=0.25e-3)
    assert [r["shift"] for r in rows] == pytest.approx([-0.1e-3, 0.1e-3, 0.1e-3], abs=0.25e-3)
    # the common mode is that of the inputs at the trip point: tap + trip / 2
    assert cm[2] == pytest.approx(cc.ladder_code(0.62, 0.665) * 0.665 / 1024 + 15.05e-3, abs=0.2e-3)


def test_offset_curve_with_a_given_shift(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setattr(cc, "search_trips", fake_standin([2e-3, -3e-3]))
    monkeypatch.setattr(cc, "ladder_decision", None)
    cm, off = cc.offset_curve(tmp_path / "run", tmp_path / "h", cells, 0.665, cms=(0.2, 0.4),
                              ladder_shift=[0.5e-3, -0.5e-3])
    assert off == pytest.approx([-2.5e-3, 3.5e-3])
    assert cm[0] == pytest.approx(cc.ladder_code(0.2, 0.665) * 0.665 / 1024 + 1.25e-3)


def test_offset_curve_fails_when_the_common_modes_fold(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    # a trip 60 mV up at the lower point puts its common mode above the next point's
    monkeypatch.setattr(cc, "search_trips", fake_standin([60e-3, -10e-3]))
    with pytest.raises(cc.cmp.ComparatorError):
        cc.offset_curve(tmp_path / "run", tmp_path / "h", cells, 0.665, cms=(0.30, 0.33),
                        ladder_shift=[0.0, 0.0])


def test_without_shifts_clears_one_subcircuit_only():
    text = (".subckt refladder a vdd vss\nN1 a a vss vss nmos_lvt nfin=1 delvtrand=0.01\n.ends refladder\n"
            ".subckt comparator a vdd vss\nN1 a a vss vss nmos_lvt nfin=1 delvtrand=-0.02\n.ends comparator\n")
    out = cc.without_shifts(text, "refladder")
    assert "delvtrand=0.01" not in out and "delvtrand=-0.02" in out
    assert out.count(".ends") == 2


def test_decision_stops_end_the_deck_either_way_with_the_clock_high():
    lines = cc.decision_stops(0.7)
    # no time condition: ngspice would add a breakpoint and move the transient's steps
    assert len(lines) == 2 and all(l.startswith("stop when ckcal > 0.350000 ") for l in lines)
    assert not any("time" in l for l in lines)
    assert lines[0].endswith("when outp0 > 0.630000 when outn0 < 0.070000 "
                             "when xc0.lp > 0.420000 when xc0.ln < 0.070000")
    assert lines[1].endswith("when outn0 > 0.630000 when outp0 < 0.070000 "
                             "when xc0.ln > 0.420000 when xc0.lp < 0.070000")


def test_stopped_on_decision_reads_the_log():
    log = "1 : condition met: stop  when ckcal > 0.3325\ntran simulation interrupted\n"
    assert cc.stopped_on_decision(log)
    assert not cc.stopped_on_decision("ngspice-45 done\n")
    with pytest.raises(spice.SimError):
        cc.stopped_on_decision("tran simulation interrupted\n")


PS = 1e-12


def ladder_record(decision, t_decide, t_end, vdd=0.665):
    """clk, outp, outn, tap probe, lp, ln of a ladder deck: the latch decides at t_decide from rest."""
    t = np.arange(0, t_end + PS / 2, PS)
    ramp = lambda t0, edge=30 * PS: np.clip((t - t0) / edge, 0.0, 1.0)
    clk = vdd * ramp(cc.T_FIRST_REST - 20 * PS, 40 * PS)
    up, down = vdd * ramp(t_decide), np.zeros_like(t)
    lp, ln = (up, down) if decision else (down, up)
    outp = vdd * ramp(t_decide + 40 * PS) if decision else np.zeros_like(t)
    return t, [clk, outp, vdd - outp, np.full_like(t, 0.1), lp, ln]


def fake_spice(monkeypatch, record, log="ngspice-45 done\n", data=True):
    """spice.run writing `record` (t, columns) as the deck's wrdata file; returns the calls."""
    calls = []

    def run(deck, workdir, timeout_s=0, may_fail=()):
        text = Path(deck).read_text()
        calls.append({"deck": text, "may_fail": may_fail})
        name = re.search(r"^wrdata (\S+)", text, re.M).group(1)
        if data is True:
            t, cols = record
            np.savetxt(Path(workdir) / name, np.column_stack([c for y in cols for c in (t, y)]))
        elif data:
            (Path(workdir) / name).write_text(data)
        return log
    monkeypatch.setattr(cc.spice, "run", run)
    return calls


STOPPED = ("1 : condition met: stop  when ckcal > 0.3325\n"
           "doAnalyses: pause requested\ntran simulation interrupted\n")


def decide(tmp_path):
    return cc.ladder_decision(tmp_path, "d", Path("h"), Path("c"), 0.665, 154, 0.4e-3)


@pytest.mark.parametrize("decision", [1, 0])
def test_a_ladder_deck_that_stops_once_decided_returns_its_decision(monkeypatch, tmp_path, decision):
    calls = fake_spice(monkeypatch, ladder_record(decision, 0.8e-9, 0.9e-9), STOPPED)
    d, vd = decide(tmp_path)
    assert d == decision
    assert vd == pytest.approx(154 * 0.665 / 1024 + 0.4e-3 - 0.1)
    deck = calls[0]["deck"]
    assert deck.count("\nstop when ") == 2 and deck.index("stop when") < deck.index("\ntran ")
    assert "v(xc0.lp) v(xc0.ln)" in deck and calls[0]["may_fail"]


def test_swapped_outputs_give_the_opposite_decision(monkeypatch, tmp_path):
    t, (clk, outp, outn, tap, lp, ln) = ladder_record(1, 0.8e-9, 0.9e-9)
    fake_spice(monkeypatch, (t, [clk, outn, outp, tap, ln, lp]), STOPPED)
    assert decide(tmp_path)[0] == 0


def test_a_ladder_deck_that_never_decides_fails(monkeypatch, tmp_path):
    # runs to its end with the latch at balance and the outputs between the levels
    t, (clk, outp, outn, tap, lp, ln) = ladder_record(1, 5e-9, 3.2e-9)
    half = np.full_like(t, 0.665 / 2)
    fake_spice(monkeypatch, (t, [clk, half, half, tap, half, half]))
    with pytest.raises(cc.cmp.ComparatorError):
        decide(tmp_path)


def test_a_ladder_deck_stopped_without_a_final_decision_fails(monkeypatch, tmp_path):
    # the record ends with the outputs still at rest and the latch undecided
    fake_spice(monkeypatch, ladder_record(0, 0.8e-9, 0.79e-9), STOPPED)
    with pytest.raises(cc.cmp.ComparatorError, match="is final"):
        decide(tmp_path)
    # cut short with no breakpoint met
    fake_spice(monkeypatch, ladder_record(1, 0.8e-9, 0.9e-9))
    with pytest.raises(spice.SimError, match="stopped at"):
        decide(tmp_path)
    # interrupted, but not by a breakpoint
    fake_spice(monkeypatch, ladder_record(1, 0.8e-9, 0.9e-9), "tran simulation interrupted\n")
    with pytest.raises(spice.SimError, match="without its decision"):
        decide(tmp_path)


def test_a_ladder_deck_without_its_data_fails(monkeypatch, tmp_path):
    fake_spice(monkeypatch, None, STOPPED, data=False)
    with pytest.raises(spice.SimError, match="missing"):
        decide(tmp_path)
    fake_spice(monkeypatch, None, STOPPED, data="1e-12 0.1 1e-12 zz\n2e-12 0.1 2e-12 0.2\n")
    with pytest.raises(spice.SimError, match="garbled"):
        decide(tmp_path)
    # a column short
    t, cols = ladder_record(1, 0.8e-9, 0.9e-9)
    fake_spice(monkeypatch, (t, cols[:-1]), STOPPED)
    with pytest.raises(spice.SimError, match="expected"):
        decide(tmp_path)


def test_only_a_single_decision_stops_early(tmp_path):
    lane = cc.Lane([(0.1, 0.1), (0.1, 0.1)], ladder_code=154)
    with pytest.raises(ValueError):
        cc.run_lanes(tmp_path, "x", Path("h"), Path("c"), 0.665, [lane], stop_at_decision=True)


def test_integration_points_from_a_deck_that_stops_at_its_decision(monkeypatch, tmp_path):
    vdd = 0.7
    t = np.arange(0, 1.2e-9, PS)
    tc = cc.T_FIRST_REST
    clk = vdd * np.clip((t - tc + 20 * PS) / (40 * PS), 0, 1)
    # d nodes fall to zero over 400 ps, e nodes rise to vdd over 500 ps, the latch leaves its
    # balance 300 ps after the edge
    d = vdd * (1 - np.clip((t - tc) / (400 * PS), 0, 1))
    e = vdd * np.clip((t - tc) / (500 * PS), 0, 1)
    lp = 0.1 * vdd * np.clip((t - tc) / (300 * PS), 0, None)
    seen = []

    def run(workdir, name, header, cells, vdd_, lanes, extra_cells="", probes=None, stop_at_decision=False):
        seen.append(stop_at_decision)
        return cc.Result(t, clk, [lp], [0 * t], [d, d, e, e, lp, 0 * t], probes, [[1]], "", tc)
    monkeypatch.setattr(cc, "run_lanes", run)
    (p,) = cc.integration_points(tmp_path, Path("h"), Path("c"), vdd, cms=(0.36,))
    assert seen == [True]
    assert p["t_int"] == pytest.approx(300 * PS, abs=0.5 * PS)
    # the d nodes half way to their value at the decision (0.25 vdd): 0.625 vdd, 150 ps after the edge
    assert p["v_d"] == pytest.approx(0.625 * vdd, abs=1e-3)
    assert p["v_e"] == pytest.approx(0.3 * vdd, abs=2e-3)


def test_all_decided_probe_ands_every_lane_either_way():
    lines, stops = cc.all_decided_probe(3, 0.7)
    probe = next(l for l in lines if l.startswith("bdecided "))
    # one flag a lane, each side with its outputs and its latch, none of them on time
    assert probe.count("u(v(outp2)-0.630000)") == 1 and probe.count("u(0.070000-v(outp2))") == 1
    assert "u(v(xc1.lp)-0.420000)" in probe and "u(v(xc1.ln)-0.420000)" in probe
    assert "xc3." not in probe and "time" not in probe
    assert probe.count(")+(") == 0 and probe.count("+u(") == 3
    assert stops == ["stop when ckcal > 0.350000 when decided > 0.5e-9"]


def lanes_record(decisions, t_decide, t_end, vdd=0.665):
    """clk, each lane's outp and outn, then each lane's lp and ln, of a stand-in deck of one cycle."""
    t = np.arange(0, t_end + PS / 2, PS)
    ramp = lambda t0, edge=30 * PS: np.clip((t - t0) / edge, 0.0, 1.0)
    clk = vdd * ramp(cc.T_FIRST - 20 * PS, 40 * PS)
    outs, latches = [], []
    for d, td in zip(decisions, t_decide):
        up, down = vdd * ramp(td), np.zeros_like(t)
        outp = vdd * ramp(td + 40 * PS) if d else np.zeros_like(t)
        outs += [outp, vdd - outp]
        latches += [up, down] if d else [down, up]
    return t, [clk, *outs, *latches]


def standin_lanes(n):
    return [cc.Lane([(0.3 + 1e-3 * k, 0.3)]) for k in range(n)]


def test_a_stand_in_deck_of_several_lanes_stops_once_all_have_decided(monkeypatch, tmp_path):
    t_edge = cc.T_FIRST
    rec = lanes_record([1, 0, 1], [t_edge + 0.3e-9, t_edge + 0.9e-9, t_edge + 0.5e-9], t_edge + 1.0e-9)
    calls = fake_spice(monkeypatch, rec, STOPPED)
    res = cc.run_lanes(tmp_path, "s", Path("h"), Path("c"), 0.665, standin_lanes(3), stop_at_decision=True)
    assert res.decisions == [[1], [0], [1]]
    deck = calls[0]["deck"]
    assert deck.count("\nstop when ") == 1 and "\nbdecided decided 0 " in deck
    assert "v(xc0.lp) v(xc0.ln) v(xc1.lp) v(xc1.ln) v(xc2.lp) v(xc2.ln)" in deck
    assert calls[0]["may_fail"]


def test_a_stand_in_deck_stopped_with_a_lane_undecided_fails(monkeypatch, tmp_path):
    t_edge = cc.T_FIRST
    # the second lane's latch decides only after the record ends
    rec = lanes_record([1, 1], [t_edge + 0.3e-9, t_edge + 1.5e-9], t_edge + 1.0e-9)
    fake_spice(monkeypatch, rec, STOPPED)
    with pytest.raises(cc.cmp.ComparatorError, match="lane 1"):
        cc.run_lanes(tmp_path, "s", Path("h"), Path("c"), 0.665, standin_lanes(2), stop_at_decision=True)


def test_a_search_stops_its_runs_after_round_0_only(monkeypatch, tmp_path):
    seen = []

    def run(workdir, name, header, cells, vdd, lanes, extra_cells="", probes=None, stop_at_decision=False):
        seen.append((len(lanes[0].cycles), stop_at_decision))
        trip = 2e-3
        dec = [[int(inp - inn > trip) for inp, inn in lane.cycles] for lane in lanes]
        t = np.linspace(0, 1e-9, 11)
        d = [np.full_like(t, 0.7 - 0.01 * k) for k in range(2 * len(lanes))]
        return cc.Result(t, t, [], [], d, probes or [], dec, "", cc.T_FIRST)
    monkeypatch.setattr(cc, "run_lanes", run)
    monkeypatch.setattr(cc, "preamp_difference", lambda res, lane, vdd: [-1.0, 1.0])
    (lo, hi), = cc.search_trips(tmp_path, "x", Path("h"), Path("c"), 0.7, [("comparator", 0, 0.3, "fixed")],
                                reach=0.07, resolution=0.25e-3, stop_at_decision=True)
    assert lo < 2e-3 < hi and hi - lo <= 0.25e-3 * (1 + 1e-9)
    assert seen[0] == (2, False) and all(s == (1, True) for s in seen[1:])
