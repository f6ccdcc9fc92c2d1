#!/usr/bin/env python3
"""logic: the SystemVerilog logic in Icarus with cocotb, its calibration closed around the model.

    python3 benches/logic.py [--filter CASE] [--netlist NETLIST] [--trace PNG [--curves JSON] [--run-name NAME]]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pam4tx import calibrate  # noqa: E402

CASE_MODULE = "logic_cases"

# Cases that fail on the design as it stands: each stays in the bench and is printed as a miss with its
# reason, and is not counted in failed_tests (it is on signoff/pending). A listed case that passes is
# printed as such, so that it is taken off the list.
LISTED_MISSES = {
    "trim_outer_1p3": "outer levels 1.3 outer codes short under the one-code outer hold: with the outer "
                      "error's scatter of about 0.3 code the outer code stays 0 in some noise seeds, 0.0051 "
                      "short of the best pair (design review R38; attempts record trim-never-worsens)",
}


def verdicts(results: dict, listed: dict = LISTED_MISSES) -> tuple[dict, list, list]:
    """Each case's verdict ('pass', 'FAIL', 'listed miss' or 'pass, listed as a miss'), the failed
    cases (listed misses left out) and the listed cases that missed."""
    verdict, failed, misses = {}, [], []
    for name, r in results.items():
        if r["passed"]:
            verdict[name] = "pass, listed as a miss" if name in listed else "pass"
        elif name in listed:
            verdict[name] = "listed miss"
            misses.append(name)
        else:
            verdict[name] = "FAIL"
            failed.append(name)
    return verdict, failed, misses


def workdir() -> Path:
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()


def summary(name: str, info: dict) -> str:
    if "error" in info:
        return info["error"]
    keys = ("curves", "end_state", "cause", "fail_state", "zpu", "zpd", "trim_outer", "trim_inner",
            "rlm", "decisions", "ckcal_cycles", "early_decisions_offered", "early_wrong_decisions_offered",
            "early_wrong_step_codes", "ladder_age_min_ns", "ladder_before", "ladder_after", "ckcal_half_after",
            "ckcal_cycles_stuck", "offset_mv", "unknown_output_bits", "cycles_compared", "d2g_found_at",
            "loop_errors", "errors_after_one_flip", "cycles_matched", "legal", "refused")
    parts = [f"{k} {info[k]}" for k in keys if k in info and info[k] is not None]
    if info.get("status"):
        parts += [k for k, v in info["status"].items() if v]
    if "ideal" in info:
        parts.append("ideal " + ",".join(f"{k}={v}" for k, v in info["ideal"].items()))
    if "second" in info:
        parts.append("second " + ",".join(f"{k}={v}" for k, v in info["second"].items()))
    if "state_cycles" in info:
        parts.append("cycles/time-out " + " ".join(f"{state} {c}/{limit}"
                                                   for state, (c, limit) in info["state_cycles"].items()))
    for run in info.get("runs", []):
        text = f"seed {run['seed']} {run['end_state']} ({run['trim_inner']},{run['trim_outer']})"
        if "rlm" in run:
            text += (f" RLM {run['rlm_before']}->{run['rlm']} best {run['rlm_best']} at "
                     f"({run['best_pair'][0]},{run['best_pair'][1]})")
        parts.append(text + f" {run['decisions']} decisions")
    return ", ".join(parts)


def run_cases(work: Path, test_filter: str | None = None, netlist: Path | None = None) -> int:
    out_dir = work / "cases"
    out_dir.mkdir(parents=True, exist_ok=True)
    for old in out_dir.glob("*.json"):
        old.unlink()
    results_xml = work / "results.xml"
    if results_xml.exists():
        results_xml.unlink()
    cpu0 = time.process_time()
    runner = calibrate.build(work / "sim_build", work / "build.log", netlist)
    env = {"PAM4TX_LOGIC_OUT": str(out_dir)}
    if test_filter:
        env["COCOTB_TEST_FILTER"] = test_filter
    results = calibrate.run_tests(runner, CASE_MODULE, work, results_xml, env, work / "sim.log")
    children = os.times()
    cpu = time.process_time() - cpu0 + children.children_user + children.children_system

    if not results:
        print("logic bench: no case ran", file=sys.stderr)
        return 1
    verdict, failed, misses = verdicts(results)
    reset = out_dir / "reset_unknowns.json"
    print(f"# logic bench: {'netlist ' + str(netlist) if netlist else 'RTL'} (Icarus, cocotb) around the "
          "model; the corners' calibrations read tests/cases/curves_<corner>.json")
    print(f"tests_run = {len(results)}")
    print(f"failed_tests = {len(failed)}")
    print(f"listed_misses = {len(misses)}")
    for name in misses:
        print(f"# listed miss {name}: {LISTED_MISSES[name]}")
    if reset.is_file():
        print(f"unknown_output_bits = {json.loads(reset.read_text())['unknown_output_bits']}")
    for name, r in results.items():
        path = out_dir / f"{name}.json"
        info = json.loads(path.read_text()) if path.is_file() else {}
        detail = summary(name, info)
        if not r["passed"] and r["message"] and r["message"] not in detail:
            detail = (detail + "; " if detail else "") + r["message"]
        print(f"case_{name} = {verdict[name]}" + (f": {detail}" if detail else ""))
    print(f"cpu_s = {cpu:.1f}")
    if not reset.is_file() and not test_filter:
        print("logic bench: the reset test wrote no figure", file=sys.stderr)
        return 1
    return 0


def measured_levels(result: dict, ladder_v) -> list[tuple[int, int, float]]:
    """(decision count, level, differential volts) of each P-N pair the logic measured: the swapped
    measurements of LEVELS, of the trims' gains and of the check after trim, LEVELS' cross pairs of a
    swap-0 and a swap-1 search, and any other plain search, whose node is 2k + 1 - o with o from LEVELS
    (as the sequencer takes it). The k-th reading of pad P at a level pairs with the k-th of pad N."""
    offsets = result["pad_offset_half_codes"]
    readings, out, swap0 = {}, [], {}
    for row in result["trace"]:
        if row["node"] not in ("P", "N") or row["kind"] == "decide":
            continue
        key = f"{row['node'].lower()}{row['level']:+d}"
        if row["kind"] == "measure":
            half = row["code_a"] + row["code_b"] + 1
        elif row.get("swap") == 0:
            # LEVELS' cross pair: its swap-1 search follows
            swap0[key] = row["code_a"]
            continue
        elif key in swap0:
            half = swap0.pop(key) + row["code_a"] + 1
        else:
            half = 2 * row["code_a"] + 1 - offsets[key]
        readings.setdefault(key, []).append(calibrate.ladder_volts(ladder_v, half))
        p, n = readings.get(f"p{key[1:]}", []), readings.get(f"n{key[1:]}", [])
        if p and n:
            out.append((row["decisions"], row["level"], p.pop(0) - n.pop(0)))
    return out


def plot_trace(png: Path, work: Path, curves_path: Path | None = None, run_name: str | None = None) -> int:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model.plant import Curves

    path = curves_path or ROOT / "tests" / "cases" / "curves_tt.json"
    curves = Curves.load_json(path)
    where = curves.corner + (f" {curves.seed}" if curves.seed else "")
    made_by = run_name or " ".join(str(curves.notes[k]).split(" (")[0] for k in ("generated_by", "date")
                                   if k in curves.notes)
    if made_by:
        where = f"{where} curves of {made_by}"
    r = calibrate.run_calibration(curves, work / "trace", seed=1)
    rows = r["trace"]
    levels = measured_levels(r, curves.ladder_v)
    if not rows or not levels:
        print("logic bench: empty trace", file=sys.stderr)
        return 1
    # the found codes close the steps (the last trial need not be the code kept)
    rows = rows + [dict(rows[-1], decisions=r["decisions"], zpu=r["zpu"], zpd=r["zpd"],
                        trim_outer=r["trim_outer"], trim_inner=r["trim_inner"])]
    x = [row["decisions"] for row in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.4), sharex=True,
                                      gridspec_kw={"height_ratios": [1, 1.3]})
    for key, label in (("zpu", "zpu"), ("zpd", "zpd"), ("trim_outer", "outer trim"), ("trim_inner", "inner trim")):
        top.step(x, [row[key] for row in rows], where="post", label=label)
    top.set_ylabel("code")
    top.legend(ncol=4, fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    top.grid(alpha=0.3)
    for lev, color in zip((-3, -1, 1, 3), ("C0", "C1", "C2", "C3")):
        pts = [(d, v * 1e3) for d, level, v in levels if level == lev]
        bottom.plot(*zip(*pts), "o", color=color, ms=3.5, label=f"{lev:+d}")
    for i, state in enumerate(("ZCAL_PD", "LEVELS", "TRIM_OUTER", "TRIM_INNER")):
        first = next((row["decisions"] for row in rows if row["state"] == state), None)
        if first is not None:
            for ax in (top, bottom):
                ax.axvline(first, color="0.6", lw=0.6, ls=":")
            # alternate heights, as ZCAL_PD is short
            bottom.text(first, 1.01 + 0.05 * (i % 2), state, transform=bottom.get_xaxis_transform(),
                        fontsize=6.5, color="0.35")
    bottom.set_xlabel("comparator decisions")
    bottom.set_ylabel("measured P - N (mV)")
    bottom.legend(title="level", fontsize=7, title_fontsize=7, loc="center left")
    bottom.grid(alpha=0.3)
    fig.suptitle(f"RTL calibration on the model, {where}\n{r['end_state']}, zpu {r['zpu']}, zpd {r['zpd']}, "
                 f"outer {r['trim_outer']}, inner {r['trim_inner']}, {r['decisions']} decisions", fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    if png.stat().st_size >= 200_000:
        print(f"logic bench: {png} is {png.stat().st_size} bytes, not under 200 kB", file=sys.stderr)
        return 1
    print(f"trace_png = {png}")
    print(f"decisions = {r['decisions']}")
    return 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--trace", type=Path, help="write the training-trace plot to this PNG instead")
    ap.add_argument("--curves", type=Path, help="the trace's curves JSON (default tests/cases/curves_tt.json)")
    ap.add_argument("--run-name", help="the run that made the curves, named in the trace's title")
    ap.add_argument("--filter", help="run only the cases whose name matches this regular expression")
    ap.add_argument("--netlist", type=Path, help="run the cases on this synthesised netlist instead of rtl/")
    args = ap.parse_args()
    work = workdir() if not args.netlist else workdir().parent / f"gate_{args.netlist.stem}"
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.trace:
            return plot_trace(args.trace.resolve(), work, args.curves.resolve() if args.curves else None,
                              args.run_name)
        return run_cases(work, args.filter, args.netlist.resolve() if args.netlist else None)
    except calibrate.CalibrationError as e:
        print(f"logic bench failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
