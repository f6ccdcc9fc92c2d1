#!/usr/bin/env python3
"""driver: the SST driver after calibration by the logic on the model, at one corner and five seeds.

    python3 benches/driver.py [--corner tt] [--wire-scale 2] [--seeds mc1,mc2] [--dir DIR]
    python3 benches/driver.py --corner ss_hot --lsb-only [--cases tests/cases]
    python3 benches/driver.py --corner ff_hot --ac-split 16,16
    python3 benches/driver.py --corner ss_hot --shipped-only 42,41

Under `signoff run` the corner comes from $SIGNOFF_HEADER and the run folder is $SIGNOFF_DIR.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for p in (ROOT, ROOT / "benches", ROOT / "benches" / "blocks"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import calcurves  # noqa: E402
import comparator_common  # noqa: E402
import driver_levels as dl  # noqa: E402
import driver_ac_split  # noqa: E402
import driver_lsb  # noqa: E402
from model.plant import rlm  # noqa: E402
from pam4tx import calibrate, mismatch, spice  # noqa: E402
from pam4tx.runname import run_name  # noqa: E402
from pam4tx import driverdc as dd  # noqa: E402

SEEDS = list(mismatch.SEEDS)
RUNNING_TRIM = (8, 8)
STUDY_SEEDS = 2
SHORTFALL_REACH = 4


class BenchError(RuntimeError):
    pass


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def setup(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire-scale", type=float, default=None)
    ap.add_argument("--seeds", default=",".join(SEEDS))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--lsb-only", action="store_true",
                    help="the first seed's curves and the LSB resistor condition only (by hand)")
    ap.add_argument("--cases", type=Path, default=None,
                    help="with --lsb-only, also write the condition's curves here as logic-bench cases")
    ap.add_argument("--shipped-only", default=None, metavar="ZPU,ZPD",
                    help="only the shipped netlist's FFE deck at these codes and neutral trim (by hand)")
    ap.add_argument("--ac-split", default=None, metavar="ZPU,ZPD",
                    help="only the AC deck at these codes and neutral trim, in full and without each device group")
    a = ap.parse_args(argv)
    env = spice.signoff_env()
    if env:
        workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/driver" / env["corner"])
        over = {}
    else:
        over = {} if a.wire_scale is None else {"wire_scale": a.wire_scale}
        env = spice.corner_params(a.corner, **over)
        sub = a.corner if env["wire_scale"] == 1.0 else f"{a.corner}_wires{env['wire_scale']:g}"
        if a.lsb_only:
            sub += "_lsb"
        elif a.ac_split:
            sub += "_ac_split"
        elif a.shipped_only:
            sub += "_shipped"
        workdir = Path(a.dir) if a.dir else ROOT / "build/driver" / sub
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, cells = spice.header_and_cells(workdir, env["corner"], cells=calcurves.CELLS, **over)
    seeds = [s for s in a.seeds.split(",") if s]
    if env["wire_scale"] != 1.0 and a.seeds == ",".join(SEEDS):
        # the wire-load study compares the first two seeds with the same seeds at nominal wires
        seeds = seeds[:STUDY_SEEDS]
    for s in seeds:
        mismatch.seed_value(s)
    if a.cases and not a.lsb_only:
        raise BenchError("--cases goes with --lsb-only")
    return env, workdir, Path(header).resolve(), Path(cells).resolve(), seeds, a


def found_codes(cal: dict) -> tuple[dict, tuple[int, int]]:
    if cal["end_state"] != "READY":
        raise BenchError(f"calibration ended in {cal['end_state']} ({cal['cause']})")
    z = {"pu_p": cal["zpu"], "pd_p": cal["zpd"], "pu_n": cal["zpu"], "pd_n": cal["zpd"]}
    return z, (cal["trim_inner"], cal["trim_outer"])


def after_calibration(workdir, name, header, cells, vdd, codes, trim, seed, extra):
    """Levels at the found codes with neutral trim (before) and at the found trim (after), and the
    impedances after. A neutral trim found is one state, read for both."""
    if tuple(trim) == (0, 0):
        (after,) = dl.levels(workdir, name, header, cells, vdd, codes, [(0, 0)], seed, extra)
        before = after
    else:
        before, after = dl.levels(workdir, name, header, cells, vdd, codes, [(0, 0), trim], seed, extra,
                                  impedance=[False, True])
    zs = after["z"]["p"] + after["z"]["n"]
    return {"rlm_before": rlm(before["diff"]), "rlm_after": rlm(after["diff"]),
            "swing": dd.swing_vppd(after["diff"]), "zmin": min(zs), "zmax": max(zs),
            "levels_before": before["diff"], "levels_after": after["diff"]}


def report_trim(say, records):
    """The trim's reach, each of inner and outer alone at its extremes, and its step (R10)."""
    neutral = records[0]["diff"]
    step = (neutral[3] - neutral[0]) / 3
    reach = []
    for r in records[1:]:
        ti, to = r["trim"]
        inner = ((r["diff"][2] - r["diff"][1]) - (neutral[2] - neutral[1])) / 2 / step * 100
        outer = ((r["diff"][3] - r["diff"][0]) - (neutral[3] - neutral[0])) / 2 / step * 100
        reach.append(abs(inner) if ti else abs(outer))
    say("level_step_mv", f"{1e3 * step:.2f}")
    say("trim_range_min_pct", f"{min(reach):.2f}")
    inner = [r for r in records if r["trim"][1] == 0 and r["trim"][0]]
    # both pads move, so one code moves the differential level twice the single-ended step
    say("trim_step_single_ended_mv",
        f"{1e3 * max(abs(r['diff'][2] - neutral[2]) / abs(r['trim'][0]) / 2 for r in inner):.4f}")


def trim_extremes(records) -> dict:
    """Each level's shift at the trim extremes from the first seed's trim points."""
    by = {tuple(r["trim"]): np.asarray(r["diff"], dtype=float) for r in records}
    missing = [t for t in ((0, 0), *dd.TRIM_EXTREMES) if t not in by]
    if missing:
        raise BenchError(f"the trim records lack the points {missing}")
    return {t: by[t] - by[(0, 0)] for t in dd.TRIM_EXTREMES}


def dc_trim_shift(records, trim):
    """The DC shift of each level at a trim code, from the first seed's trim points (linear in the code)."""
    return dd.trim_shift(trim_extremes(records), trim)


def shortfall(workdir, header, cells, vdd, codes, trim, seed, extra, neutral, rlm_found, extremes):
    """The best pair within SHORTFALL_REACH codes of the found one, predicted from the seed's neutral
    levels, measured where it is not the found pair; and the RLM it gains over the found pair."""
    best, predicted = dd.best_trim(neutral, extremes, trim, SHORTFALL_REACH)
    measured = rlm_found
    if best != tuple(trim):
        (rec,) = dl.levels(workdir, "best", header, cells, vdd, codes, [best], seed, extra, impedance=[False])
        measured = rlm(rec["diff"])
    return {"best": best, "rlm_predicted": predicted, "rlm_best": max(measured, rlm_found),
            "shortfall": dd.trim_shortfall(rlm_found, measured)}


def lsb_conditions(say, wd, header, cells, env, curves, info, reference, seed, extra, command, cases=None):
    """The LSB resistor condition in both signs at the seed whose curves and records are given."""
    t0 = cpu_seconds()
    moved, after, change = [], [], []
    for sign, scale in driver_lsb.CONDITIONS:
        r = driver_lsb.condition(wd / f"lsb_{sign}", header, cells, env["vdd"], curves, info["crossing"],
                                 reference, seed, scale, extra)
        folder = wd.relative_to(ROOT) if wd.is_relative_to(ROOT) else wd
        r["curves"].notes["generated_by"] = f"{command}, run folder {folder}, schematic"
        r["curves"].save_json(wd / f"curves_lsb_{sign}.json")
        if cases:
            r["curves"].save_json(Path(cases) / f"curves_lsb_{sign}_{env['corner']}.json")
        tag = f"lsb_{sign}"
        say(f"{tag}.resistor_scale", f"{scale:g}")
        say(f"{tag}.end_state", r["end_state"] if r["end_state"] == "READY" else f"{r['end_state']} ({r['cause']})")
        say(f"{tag}.decisions", r["decisions"])
        say(f"{tag}.rlm_at_crossing_codes", f"{r['rlm_neutral_crossing']:.4f}")
        if r["end_state"] != "READY":
            continue
        say(f"{tag}.codes", f"zpu={r['codes']['pu_p']} zpd={r['codes']['pd_p']} "
                            f"trim_inner={r['trim'][0]} trim_outer={r['trim'][1]}")
        say(f"{tag}.levels_before_mv", fmt_levels(r["levels_before"]))
        say(f"{tag}.levels_after_mv", fmt_levels(r["levels_after"]))
        say(f"{tag}.rlm_before_trim", f"{r['rlm_before']:.4f}")
        say(f"{tag}.rlm_after_trim", f"{r['rlm_after']:.4f}")
        say(f"{tag}.rlm_trim_change", f"{r['rlm_change']:.4f}")
        moved.append(int(tuple(r["trim"]) != (0, 0)))
        after.append(r["rlm_after"])
        change.append(r["rlm_change"])
    # a sign whose calibration did not end READY leaves the worst figures unprinted, so their rows fail
    if len(moved) == len(driver_lsb.CONDITIONS):
        say("lsb_trim_moved_min", int(dd.worst(moved, largest=False)))
        say("lsb_rlm_after_trim_min", f"{dd.worst(after, largest=False):.4f}")
        say("lsb_rlm_trim_change_min", f"{dd.worst(change, largest=False):.4f}")
    say("lsb_cpu_seconds", f"{cpu_seconds() - t0:.0f}")


def codes_pair(text, option):
    try:
        zpu, zpd = (int(x) for x in text.split(","))
    except ValueError:
        raise BenchError(f"{option} takes ZPU,ZPD, not {text!r}") from None
    return zpu, zpd


def ac_split(say, wd, header, cells, env, codes_arg, extra):
    zpu, zpd = codes_pair(codes_arg, "--ac-split")
    codes = {"pu_p": zpu, "pd_p": zpd, "pu_n": zpu, "pd_n": zpd}
    say("ac_split_codes", f"zpu={zpu} zpd={zpd} trim_inner=0 trim_outer=0")
    for name, r in driver_ac_split.split(wd / "ac_split", header, cells, env["vdd"], codes, (0, 0),
                                         env["cap_scale"], extra).items():
        say(f"ac_split.{name}", f"cap_1g_ff={1e15 * r['pad_node_cap_1g_f']:.1f} "
                                f"cap_8g_ff={1e15 * r['pad_node_cap_8g_f']:.1f} rl_min_db={r['rl_min_db']:.2f}")


def shipped(say, wd, header, cells, vdd, codes, trim, extra):
    """The shipped driver netlist with the logic's FFE codes on its inputs: swing at FFE codes 0 and the
    de-emphasis at every code (the project's rows shipped_*)."""
    sh = dl.shipped_ffe(wd / "shipped", header, cells, vdd, codes, trim, extra)
    fig = dl.ffe_figures(sh)
    post = [sh["post"][k] for k in range(19)]
    pre = [sh["pre"][k] for k in range(11)]
    say("shipped_ffe_inputs", sh["ffe_inputs"])
    if not sh["ffe_inputs"]:
        say("shipped_note", "the shipped driver netlist has no FFE inputs: every code held the same deck")
    say("shipped_swing_ffe_off_vppd", f"{sh['swing']:.4f}")
    say("shipped_levels_ffe_off_mv", fmt_levels(sh["levels"]))
    say("shipped_post_range_db", f"{fig['post_range_db']:.3f}")
    say("shipped_pre_range_db", f"{fig['pre_range_db']:.3f}")
    say("shipped_ffe_step_max_db", f"{fig['step_max_db']:.3f}")
    say("shipped_ffe_step_min_db", f"{fig['step_min_db']:.3f}")
    # the specification's FFE rows, from the same deck
    say("post_max_db", f"{post[-1]:.3f}")
    say("post_step_max_db", f"{dd.steps_db(post):.3f}")
    say("pre_max_db", f"{pre[-1]:.3f}")
    say("pre_step_max_db", f"{dd.steps_db(pre):.3f}")
    say("post_db", " ".join(f"{x:.3f}" for x in post))
    say("pre_db", " ".join(f"{x:.3f}" for x in pre))


def fmt_levels(v) -> str:
    return " ".join(f"{1e3 * x:.2f}" for x in v)


def main(argv=None) -> int:
    t0 = cpu_seconds()
    env, wd, header, cells, seeds, opts = setup(argv)
    vdd, corner = env["vdd"], env["corner"]
    extra = dl.calpath_load()
    out = []

    def say(name, value):
        out.append(f"{name} = {value}")
        print(out[-1], flush=True)

    say("corner", corner)
    say("wire_scale", f"{env['wire_scale']:g}")
    say("kind", "schematic")

    if opts.ac_split:
        ac_split(say, wd, header, cells, env, opts.ac_split, extra)
        say("cpu_seconds", f"{cpu_seconds() - t0:.0f}")
        return 0
    if opts.shipped_only:
        zpu, zpd = codes_pair(opts.shipped_only, "--shipped-only")
        say("shipped_codes", f"zpu={zpu} zpd={zpd} trim_inner=0 trim_outer=0")
        shipped(say, wd, header, cells, vdd, {"pu_p": zpu, "pd_p": zpd, "pu_n": zpu, "pd_n": zpd}, (0, 0), extra)
        say("cpu_seconds", f"{cpu_seconds() - t0:.0f}")
        return 0

    # seed-independent parts
    shared = calcurves.corner_parts(wd / "shared", header, cells, vdd)
    load = {"kind": "to_v", "ohm": dl.RTERM, "v": vdd / 2}
    say("ladder_lsb_mv", f"{1e3 * float(np.mean(np.diff(shared['ladder_v']))):.4f}")
    say("ladder_step_max_mv", f"{1e3 * float(np.max(np.diff(shared['ladder_v']))):.4f}")
    say("comparator_noise_mv", f"{1e3 * shared['cmp_sigma_v']:.3f}")
    if opts.lsb_only:
        seed = seeds[0]
        cs, si = calcurves.measure(wd / seed, header, cells, env, shared, load, seed)
        cs.save_json(wd / f"curves_{seed}.json")
        say("lsb_seed", seed)
        lsb_conditions(say, wd, header, cells, env, cs, si, si["records"], seed, extra,
                       f"benches/driver.py --corner {corner} --lsb-only", opts.cases)
        say("cpu_seconds", f"{cpu_seconds() - t0:.0f}")
        return 0
    say("selector_off_cap_ff", f"{1e15 * comparator_common.selector_off_cap(wd / 'selector', header, cells, vdd):.2f}")

    # the wire-load study's rows read RLM and impedance only, so its runs measure no best trim pair
    nominal_wires = env["wire_scale"] == 1.0

    # Each seed: its own curves, calibration on the model and transistor check. The first seed is
    # measured at every trim point; the others take its trim steps on their own neutral levels.
    worst = {"rlm_before": [], "rlm_after": [], "swing": [], "zmin": [], "zmax": []}
    trim_change, code_error, short = [], [], []
    reference = extremes = None
    first_codes = first_curves = None
    for seed in seeds:
        t_seed = cpu_seconds()
        cs, si = calcurves.measure(wd / seed, header, cells, env, shared, load, seed, reference=reference)
        cs.save_json(wd / f"curves_{seed}.json")
        if reference is None:
            reference = si["records"]
            extremes = trim_extremes(reference)
            first_curves = (seed, cs, si)
            report_trim(say, reference)
        cal = calibrate.run_calibration(cs, wd / f"cal_{seed}", seed=mismatch.seed_value(seed))
        codes_s, trim_s = found_codes(cal)
        first_codes = first_codes or (codes_s, trim_s)
        r = after_calibration(wd / seed, "after", header, cells, vdd, codes_s, trim_s, seed, extra)
        for k in worst:
            worst[k].append(r[k])
        trim_change.append(r["rlm_after"] - r["rlm_before"])
        code_error.append(max(abs(codes_s["pu_p"] - si["crossing"][0]), abs(codes_s["pd_p"] - si["crossing"][1])))
        if nominal_wires:
            sf = shortfall(wd / seed, header, cells, vdd, codes_s, trim_s, seed, extra,
                           r["levels_before"], r["rlm_after"], extremes)
            short.append(sf["shortfall"])
        say(f"{seed}.codes", f"zpu={codes_s['pu_p']} zpd={codes_s['pd_p']} "
                             f"trim_inner={trim_s[0]} trim_outer={trim_s[1]}")
        say(f"{seed}.replica_crossing", f"zpu={si['crossing'][0]} zpd={si['crossing'][1]}")
        say(f"{seed}.comparator_offset_mv", " ".join(f"{1e3 * x:.2f}" for x in cs.cmp_offset_v))
        say(f"{seed}.rlm_before_trim", f"{r['rlm_before']:.4f}")
        say(f"{seed}.rlm_after_trim", f"{r['rlm_after']:.4f}")
        say(f"{seed}.rlm_trim_change", f"{trim_change[-1]:.4f}")
        say(f"{seed}.code_error", code_error[-1])
        if nominal_wires:
            say(f"{seed}.trim_best_codes", f"trim_inner={sf['best'][0]} trim_outer={sf['best'][1]}")
            say(f"{seed}.rlm_best_predicted", f"{sf['rlm_predicted']:.4f}")
            say(f"{seed}.rlm_best", f"{sf['rlm_best']:.4f}")
            say(f"{seed}.trim_shortfall", f"{sf['shortfall']:.4f}")
        say(f"{seed}.swing_vppd", f"{r['swing']:.4f}")
        say(f"{seed}.zout_min_ohm", f"{r['zmin']:.2f}")
        say(f"{seed}.zout_max_ohm", f"{r['zmax']:.2f}")
        say(f"{seed}.levels_before_mv", fmt_levels(r["levels_before"]))
        say(f"{seed}.levels_after_mv", fmt_levels(r["levels_after"]))
        say(f"{seed}.decisions", cal["decisions"])
        say(f"{seed}.cpu_seconds", f"{cpu_seconds() - t_seed:.0f}")

    # return loss at every wire scale; FFE table and the trim with data running at nominal wires only,
    # once a corner, no mismatch, at the first seed's codes
    codes, trim = first_codes
    rl = dl.return_loss(wd / "ac", header, cells, vdd, codes, trim, env["cap_scale"], extra)
    say("rl_min_db", f"{rl['rl_min_db']:.2f}")
    say("rl_min_at_ghz", f"{rl['rl_min_at_hz'] / 1e9:.2f}")
    say("pad_node_cap_1g_ff", f"{1e15 * rl['pad_node_cap_1g_f']:.1f}")
    say("pad_node_cap_8g_ff", f"{1e15 * rl['pad_node_cap_8g_f']:.1f}")
    if env["corner"] == "tt" and env["wire_scale"] == 1.0:
        png = dl.plot_return_loss(rl["f"], rl["rl_db"], wd / "driver_rl.png",
                                  f"driver + pad, schematic, tt, {seeds[0]}'s codes {codes['pu_p']}/"
                                  f"{codes['pd_p']}, trim {trim[0]},{trim[1]}\n{run_name(wd)}")
        say("driver_rl_png", png)
    if not nominal_wires:
        say("note", f"wire-load study at wire_scale {env['wire_scale']:g}: seeds {' '.join(seeds)}; FFE table, "
                    "running trim and trim shortfall not run (the study covers RLM, impedance and return loss)")
    else:
        say("ffe_codes", f"zpu={codes['pu_p']} zpd={codes['pd_p']} trim_inner={trim[0]} trim_outer={trim[1]}")
        shipped(say, wd, header, cells, vdd, codes, trim, extra)
        # the trim with data running is shown once, at typical
        if corner == "tt":
            run = dl.running_trim(wd / "running", header, cells, vdd, codes, RUNNING_TRIM, extra=extra)
            say("running_trim_code", f"{RUNNING_TRIM[0]},{RUNNING_TRIM[1]}")
            say("running_levels_neutral_mv", fmt_levels(run["neutral"]))
            say("running_levels_trimmed_mv", fmt_levels(run["trimmed"]))
            say("running_shift_mv", fmt_levels(np.subtract(run["trimmed"], run["neutral"])))
            say("dc_shift_mv", fmt_levels(dc_trim_shift(reference, RUNNING_TRIM)))
            seed, cs, si = first_curves
            say("lsb_seed", seed)
            lsb_conditions(say, wd, header, cells, env, cs, si, reference, seed, extra,
                           f"benches/driver.py --corner {corner}")

    say("seeds", " ".join(seeds))
    say("rlm_before_trim", f"{min(worst['rlm_before']):.4f}")
    say("rlm_after_trim", f"{min(worst['rlm_after']):.4f}")
    say("rlm_trim_change_min", f"{min(trim_change):.4f}")
    say("code_error_max", max(code_error))
    if nominal_wires:
        say("trim_shortfall", f"{dd.worst(short):.4f}")
    say("swing_vppd", f"{min(worst['swing']):.4f}")
    say("zout_min_ohm", f"{min(worst['zmin']):.2f}")
    say("zout_max_ohm", f"{max(worst['zmax']):.2f}")
    say("cpu_seconds", f"{cpu_seconds() - t0:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimError, calibrate.CalibrationError, ValueError) as err:
        print(f"driver: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
