#!/usr/bin/env python3
"""The datasheet's electrical table from one sign-off run: minimum, typical and maximum over the corners
and seeds of the benches' printed figures.

    python3 scripts/datasheet_table.py build/signoff/pam4tx --name "CI of <commit>"

Typical is the tt corner (the median of its seeds where a figure is printed a seed); minimum and maximum
are over the five locked corners and every seed, at nominal wires.
"""
from __future__ import annotations

import argparse
import statistics
import sys
from pathlib import Path

from wire_study import StudyError, read_log

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SEEDS = ("mc1", "mc2", "mc3", "mc4", "mc5")

# parameter, bench, figure (a {seed} figure is read for every seed), unit, limit, kind, digits
ROWS = [
    ("symbol errors, 127 PRBS7 symbols compared", "lane", "symbol_errors", "symbols", "0", "schematic", 0),
    ("smallest far-end eye height", "lane", "eye_height_min_mv", "mV", ">= 20 at ss", "schematic", 2),
    ("smallest far-end eye width", "lane", "eye_width_min_ui", "UI", ">= 0.25 at ss", "schematic", 3),
    ("energy, retimer to pad, PRBS at the lane's FFE", "lane", "energy_pj_per_bit", "pJ/bit", "<= 0.5 at tt",
     "schematic", 4),
    ("model against lane, smallest eye", "lane", "model_eye_error_pct", "%", "<= 20", "model and schematic", 2),
    ("lane-condition eye at the model's FFE", "model", "pattern_eye_height_min_mv", "mV", ">= 30 at ss_hot",
     "model", 2),
    ("eye at 1e-12, 10 dB channel, estimate", "model", "eye_height_1e12_mv", "mV", ">= 10 (stretch)", "model", 2),
    ("eye at 1e-12, 14 dB channel, estimate", "model", "eye_height_14db_1e12_mv", "mV", ">= 0 (stretch)",
     "model", 2),
    ("DC swing, FFE off, 100 ohm differential", "driver", "{seed}.swing_vppd", "Vppd", ">= 0.40 at ss",
     "schematic", 3),
    ("RLM before trim", "driver", "{seed}.rlm_before_trim", "", "(stretch)", "schematic", 4),
    ("RLM after trim", "driver", "{seed}.rlm_after_trim", "", ">= 0.95", "schematic", 4),
    ("RLM after trim less RLM before", "driver", "{seed}.rlm_trim_change", "", ">= -0.005", "schematic", 4),
    ("found impedance code from the replica's crossing", "driver", "{seed}.code_error", "codes", "<= 1",
     "schematic", 0),
    ("output impedance, lowest level and side", "driver", "{seed}.zout_min_ohm", "ohm", ">= 45", "schematic", 2),
    ("output impedance, highest level and side", "driver", "{seed}.zout_max_ohm", "ohm", "<= 55", "schematic", 2),
    ("post-cursor de-emphasis range", "driver", "post_max_db", "dB", ">= 7", "schematic", 2),
    ("post-cursor largest step", "driver", "post_step_max_db", "dB", "<= 1", "schematic", 2),
    ("pre-cursor de-emphasis range", "driver", "pre_max_db", "dB", ">= 3", "schematic", 2),
    ("pre-cursor largest step", "driver", "pre_step_max_db", "dB", "<= 1", "schematic", 2),
    ("differential return loss, 10 MHz to 8 GHz", "driver", "rl_min_db", "dB", ">= 8", "schematic", 2),
    ("pad-node capacitance beside the pad, 1 GHz", "driver", "pad_node_cap_1g_ff", "fF", "", "schematic", 1),
    ("level step, differential", "driver", "level_step_mv", "mV", "", "schematic", 1),
    ("level trim reach, least of inner and outer", "driver", "trim_range_min_pct", "% of a step", ">= 8",
     "schematic", 2),
    ("level trim step, single-ended", "driver", "trim_step_single_ended_mv", "mV", "", "schematic", 3),
    ("reference ladder step", "driver", "ladder_lsb_mv", "mV", "", "schematic", 3),
    ("selector off-state load on each pad", "driver", "selector_off_cap_ff", "fF", "<= 15", "schematic", 2),
    ("comparator wrong decisions, 1 mV at 0.10 and 0.62 V", "comparator", "decision_errors", "of 36", "0",
     "schematic", 0),
    ("comparator noise, rms", "comparator", "noise_sigma_mv", "mV", "", "schematic", 2),
    ("comparator offset span over 0.10-0.62 V", "comparator", "offset_span_mv", "mV", "", "schematic", 2),
    ("comparator decision time after the clock edge", "comparator", "decision_time_max_ps", "ps", "", "schematic", 0),
    ("2:1 stage, least sample-to-edge margin", "timing", "ser21_margin_min_ps", "ps", ">= 40", "schematic", 1),
    ("quarter-phase skew at the mux4 inputs", "timing", "quarter_phase_skew_ps", "ps", "", "schematic", 2),
    ("mux4 delay spread over the slots", "timing", "mux4_delay_spread_ps", "ps", "", "schematic", 1),
    ("serialiser power, clkbuf to mux4", "timing", "serializer_power_uw", "uW", "", "schematic", 0),
]


def values(run: Path, bench: str, figure: str, corner: str) -> list[float]:
    path = run / "spec" / bench / corner / "command.log"
    log = read_log(path)
    keys = [figure.format(seed=s) for s in SEEDS] if "{seed}" in figure else [figure]
    out = []
    for k in keys:
        if k not in log:
            raise StudyError(f"{path}: no figure {k}")
        try:
            out.append(float(log[k].split()[0]))
        except ValueError as err:
            raise StudyError(f"{path}: {k} = {log[k]!r} is not a number") from err
    return out


def row(run: Path, spec: tuple) -> dict:
    label, bench, figure, unit, limit, kind, digits = spec
    by_corner = {c: values(run, bench, figure, c) for c in CORNERS}
    every = [x for v in by_corner.values() for x in v]
    lo, hi = min(every), max(every)
    return {"label": label, "unit": unit, "limit": limit, "kind": kind, "bench": bench, "digits": digits,
            "min": lo, "typ": statistics.median(by_corner["tt"]), "max": hi,
            "min_at": next(c for c in CORNERS if lo in by_corner[c]),
            "max_at": next(c for c in CORNERS if hi in by_corner[c])}


def table(rows: list[dict], run_name: str) -> str:
    out = ["| parameter | min | typ | max | unit | limit | kind | bench |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        d = r["digits"]
        lo, hi = f"{r['min']:.{d}f}", f"{r['max']:.{d}f}"
        if lo != hi:
            lo, hi = f"{lo} ({r['min_at']})", f"{hi} ({r['max_at']})"
        out.append(f"| {r['label']} | {lo} | {r['typ']:.{d}f} | {hi} | {r['unit']} | {r['limit']} | {r['kind']} | "
                   f"`{r['bench']}`, {run_name} |")
    return "\n".join(out) + "\n"


def lane_table(run: Path) -> str:
    """One row a lane run: codes found, errors, the three eyes, width, energy, agreement, CPU a bit."""
    out = ["| corner | codes found zpu/zpd, trim inner/outer | FFE pre/post | errors / compared | eyes lower, middle, "
           "upper (mV) | smallest width (UI) | energy (pJ/bit) | model agreement (%) | lane CPU-s a bit |",
           "|---|---|---|---|---|---|---|---|---|"]
    folders = [(c, c) for c in CORNERS] + [(f"{c}, wires x2", f"{c}_wire_scale_2.0") for c in ("ss_cold", "ss_hot")]
    for label, name in folders:
        path = run / "spec" / "lane" / name / "command.log"
        log = read_log(path)
        need = ("found_codes", "ffe_pre_units", "ffe_post_units", "symbol_errors", "symbols_compared",
                "eye_heights_mv", "eye_width_min_ui", "energy_pj_per_bit", "model_eye_error_pct", "cpu_s_per_bit")
        missing = [k for k in need if k not in log]
        if missing:
            raise StudyError(f"{path}: no figure {', '.join(missing)}")
        codes = dict(kv.split("=") for kv in log["found_codes"].split())
        out.append(f"| {label} | {codes['zpu']}/{codes['zpd']}, {codes['trim_inner']}/{codes['trim_outer']} | "
                   f"{log['ffe_pre_units']}/{log['ffe_post_units']} | {log['symbol_errors']} / {log['symbols_compared']} | "
                   f"{', '.join(log['eye_heights_mv'].split())} | {log['eye_width_min_ui']} | {log['energy_pj_per_bit']} | "
                   f"{log['model_eye_error_pct']} | {log['cpu_s_per_bit']} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("run", type=Path)
    ap.add_argument("--name", default="")
    ap.add_argument("--lanes", action="store_true", help="the table of lane runs in place of the electrical table")
    a = ap.parse_args(argv)
    try:
        if a.lanes:
            sys.stdout.write(lane_table(a.run))
            return 0
        rows = [row(a.run, spec) for spec in ROWS]
    except StudyError as err:
        print(f"datasheet_table: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(table(rows, a.name or str(a.run)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
