#!/usr/bin/env python3
"""The README's table of results, a column a corner, and the logic's flow table, from one sign-off run.

    python3 scripts/results_table.py build/signoff/pam4tx
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from wire_study import StudyError, read_log

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def corner_logs(run: Path, bench: str) -> dict[str, dict[str, str]]:
    return {c: read_log(run / "spec" / bench / c / "command.log") for c in CORNERS}


def first(log: dict[str, str], key: str) -> str:
    if key not in log:
        raise StudyError(f"no figure {key}")
    return log[key].split()[0]


def codes(log: dict[str, str]) -> str:
    found = dict(item.split("=") for item in log["found_codes"].split())
    return f"{found['zpu']}/{found['zpd']}, {found['trim_inner']}/{found['trim_outer']}"


def corner_rows(run: Path) -> list[tuple[str, list[str]]]:
    lane, model, drv = corner_logs(run, "lane"), corner_logs(run, "model"), corner_logs(run, "driver")
    cmp, tim = corner_logs(run, "comparator"), corner_logs(run, "timing")

    def each(logs, fn):
        return [fn(logs[c]) for c in CORNERS]

    def key(logs, name):
        return each(logs, lambda d: first(d, name))

    def pair(logs, a, b, sep):
        return each(logs, lambda d: f"{first(d, a)}{sep}{first(d, b)}")

    return [
        ("codes found by the logic, zpu/zpd, trim inner/outer (lane)", each(lane, codes)),
        ("symbol errors / symbols compared (0 / >= 127), schematic",
         pair(lane, "symbol_errors", "symbols_compared", " / ")),
        ("smallest far-end eye height, mV (>= 20 at ss), schematic", key(lane, "eye_height_min_mv")),
        ("smallest far-end eye width, UI (>= 0.25 at ss), schematic", key(lane, "eye_width_min_ui")),
        ("energy retimer to pad, pJ/bit (<= 0.5 at tt), schematic", key(lane, "energy_pj_per_bit")),
        ("model against lane, smallest eye, % (<= 20)", key(lane, "model_eye_error_pct")),
        ("model's lane-condition eye at its FFE, mV (>= 30 at ss_hot)", key(model, "pattern_eye_height_min_mv")),
        ("model, 1e-12 eye at 10 dB, estimate, mV (stretch, >= 10)", key(model, "eye_height_1e12_mv")),
        ("model, 1e-12 eye at 14 dB, estimate, mV (stretch, >= 0)", key(model, "eye_height_14db_1e12_mv")),
        ("DC swing, FFE off, worst of five seeds, Vppd (>= 0.40 at ss)", key(drv, "swing_vppd")),
        ("RLM before / after trim, worst of five seeds (after >= 0.95)",
         pair(drv, "rlm_before_trim", "rlm_after_trim", " / ")),
        ("least RLM change by trim, five seeds (>= -0.005)", key(drv, "rlm_trim_change_min")),
        ("found code's largest distance from the replica's crossing, five seeds (<= 1)",
         key(drv, "code_error_max")),
        ("output impedance, every level and side, five seeds, ohm (45..55)",
         pair(drv, "zout_min_ohm", "zout_max_ohm", "..")),
        ("post-cursor range / largest step, dB (>= 7 / <= 1)", pair(drv, "post_max_db", "post_step_max_db", " / ")),
        ("pre-cursor range / largest step, dB (>= 3 / <= 1)", pair(drv, "pre_max_db", "pre_step_max_db", " / ")),
        ("differential return loss to 8 GHz, dB (>= 8)", key(drv, "rl_min_db")),
        ("level trim reach, least of inner and outer, % of a level step (>= 8)", key(drv, "trim_range_min_pct")),
        ("comparator: wrong decisions on 1 mV at 0.10 and 0.62 V, 65 mV apart (0)",
         pair(cmp, "decision_errors", "decisions_total", " / ")),
        ("2:1 stage, least sample-to-edge margin, both ends of the d2g window, ps (>= 40)",
         key(tim, "ser21_margin_min_ps")),
        ("mux4 delay spread over the slots, ps", key(tim, "mux4_delay_spread_ps")),
        ("lane CPU seconds a simulated bit", key(lane, "cpu_s_per_bit")),
    ]


FLOW_ROWS = [
    ("worst setup slack, 5 % derate, ns (>= 0)", "setup_slack_slow_ns", "setup_slack_fast_ns"),
    ("worst hold slack, 5 % derate, ns (>= 0)", "hold_slack_slow_ns", "hold_slack_fast_ns"),
]


def flow_rows(run: Path) -> list[tuple[str, list[str]]]:
    log = read_log(run / "spec" / "flow" / "tt" / "command.log")
    rows = [(label, [first(log, slow), first(log, fast)]) for label, slow, fast in FLOW_ROWS]
    rows.append(("d2g arrival after the launching ck2g fall F at its port, ps (window F + 60 to F + 400)",
                 [f"{first(log, 'd2g_earliest_slow_ps')} to {first(log, 'd2g_latest_slow_ps')}",
                  f"{first(log, 'd2g_earliest_fast_ps')} to {first(log, 'd2g_latest_fast_ps')}"]))
    return rows


def markdown(head: list[str], rows: list[tuple[str, list[str]]]) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join([label, *vals]) + " |" for label, vals in rows]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    a = ap.parse_args(argv)
    try:
        print(markdown(["figure (limit)", *CORNERS], corner_rows(a.run)))
        print()
        print(markdown(["figure (limit)", "slow (SS, 0.63 V, 100 C)", "fast (FF, 0.77 V, 0 C)"], flow_rows(a.run)))
    except (StudyError, KeyError, ValueError) as err:
        print(f"results_table: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
