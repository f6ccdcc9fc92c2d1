#!/usr/bin/env python3
"""Runs of the crossed-corner study (make crossed) and its summary, doc/crossed_corners.md.

    python3 benches/crossed.py run DIR [--codes-from LOG] -- COMMAND ...
    python3 benches/crossed.py summary [--out doc/crossed_corners.md]
"""
from __future__ import annotations

import argparse
import json
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pam4tx import spice  # noqa: E402

RUNS = ROOT / "build" / "crossed"
TABLE = ROOT / "benches" / "crossed_corners.toml"
LOCKED = ROOT / "signoff" / "pam4tx.limits.toml"
PROJECT = ROOT / "signoff" / "pam4tx.toml"
OUT = ROOT / "doc" / "crossed_corners.md"

# kinds of comparison: budgets, stretch rows, review items and notes are printed and gate nothing
GATING = ("row", "first cut", "bench")
KIND_TEXT = {"row": "sign-off row", "first cut": "first-cut constraint", "bench": "the bench's own test",
             "budget": "budget", "stretch": "stretch row", "review": "design review",
             "note": "cross-check with another document"}


class CrossedError(RuntimeError):
    pass


# the bench logs
def figures(text: str) -> dict[str, str]:
    """`name = value` lines of a bench's output (the value's text, up to any note after it)."""
    out = {}
    for m in re.finditer(r"^([A-Za-z_][\w.]*) = (.+?)\s*$", text, re.M):
        out[m.group(1)] = m.group(2)
    # the timing benches name their worst element in a comment
    m = re.search(r"^# worst element: (.+?)\s*$", text, re.M)
    if m:
        out["worst_element"] = m.group(1)
    return out


def number(figs: dict[str, str], name: str) -> float:
    if name not in figs:
        raise CrossedError(f"{name} not printed")
    token = figs[name].split()[0]
    try:
        return float(token)
    except ValueError as e:
        raise CrossedError(f"{name} is not a number: {figs[name]!r}") from e


def pairs(figs: dict[str, str], name: str) -> dict[str, int]:
    """`zpu=38 zpd=37 ...` of one figure."""
    if name not in figs:
        raise CrossedError(f"{name} not printed")
    out = {}
    for item in figs[name].split():
        key, sep, value = item.partition("=")
        if not sep:
            raise CrossedError(f"{name} is garbled: {figs[name]!r}")
        try:
            out[key] = int(value)
        except ValueError as e:
            raise CrossedError(f"{name} is garbled: {figs[name]!r}") from e
    return out


def worst(figs: dict[str, str], names: list[str], pick=max) -> float:
    return pick(number(figs, n) for n in names)


def matching(figs: dict[str, str], pattern: str) -> list[str]:
    names = [n for n in figs if re.fullmatch(pattern, n)]
    if not names:
        raise CrossedError(f"no figure {pattern} printed")
    return names


def driver_codes(log: str) -> tuple[int, int]:
    """Pull-up and pull-down codes of the driver block bench's search, the same on both sides."""
    figs = figures(log)
    pu_p, pu_n = int(number(figs, "code_pu_p")), int(number(figs, "code_pu_n"))
    pd_p, pd_n = int(number(figs, "code_pd_p")), int(number(figs, "code_pd_n"))
    if pu_p != pu_n or pd_p != pd_n:
        raise CrossedError(f"the sides' codes differ (pull-up {pu_p}/{pu_n}, pull-down {pd_p}/{pd_n}): "
                           "driver_tran takes one code pair for both")
    return pu_p, pd_p


def codes_of_run(log: Path) -> tuple[int, int]:
    """The codes of a driver_block run that passed, from its log."""
    rec = log.parent / "run.json"
    if not log.is_file() or not rec.is_file():
        raise CrossedError(f"no driver_block run at {log.parent}")
    rc = json.loads(rec.read_text()).get("rc")
    if rc != 0:
        raise CrossedError(f"the driver_block run at {log.parent} failed (exit {rc}), so it found no codes")
    return driver_codes(log.read_text())


# comparisons
def row_limit(name: str) -> tuple[str, float, str, str]:
    """Operator, limit, unit and table of a locked or project row."""
    for path, table in ((LOCKED, "locked"), (PROJECT, "project")):
        with open(path, "rb") as f:
            for spec in tomllib.load(f).get("spec", []):
                if spec["name"] == name:
                    if "min" in spec:
                        return ">=", float(spec["min"]), spec.get("unit", ""), table
                    if "max" in spec:
                        return "<=", float(spec["max"]), spec.get("unit", ""), table
                    raise CrossedError(f"row {name} has no limit")
    raise CrossedError(f"no row named {name}")


@dataclass
class Check:
    label: str
    kind: str
    op: str
    limit: float | Callable[[dict], float]
    unit: str
    source: str
    value: Callable[[dict[str, str]], float]
    limit_note: str = ""

    def evaluate(self, figs: dict[str, str], corner: dict) -> tuple[float, float, bool]:
        v = self.value(figs)
        lim = self.limit(corner) if callable(self.limit) else self.limit
        ok = v >= lim if self.op == ">=" else v <= lim
        return v, lim, ok

    def limit_text(self) -> str:
        lim = self.limit_note if callable(self.limit) else f"{self.limit:g}"
        return f"{self.op} {lim} {self.unit}".strip()


def row(name: str, label: str, value, note: str = "") -> Check:
    op, lim, unit, table = row_limit(name)
    src = f"{table} row `{name}`" + (f", {note}" if note else "")
    return Check(label, "row", op, lim, unit, src, value)


def fig(name: str):
    return lambda f: number(f, name)


def code_gap(f: dict[str, str], key: str) -> float:
    return abs(pairs(f, "found_codes")[key] - pairs(f, "replica_crossing")[key])


def passed_codes(f: dict[str, str]) -> str:
    m = re.search(r"--zpu (\d+) --zpd (\d+)", f.get("command", ""))
    if not m:
        raise CrossedError("no codes in the command")
    return f"{m.group(1)}/{m.group(2)}"


def quarter_lsb_uv(corner: dict) -> float:
    return 0.25 * corner["vdd"] / 1024 * 1e6


@dataclass
class Bench:
    name: str
    script: str
    folder: str
    key: list[str | tuple[str, Callable[[dict[str, str]], float | str]]]
    checks: list[Check] = field(default_factory=list)

    def key_values(self, figs: dict[str, str]) -> list[str]:
        out = []
        for k in self.key:
            if isinstance(k, str):
                out.append(figs.get(k, "-").split("   ")[0])
                continue
            try:
                v = k[1](figs)
                out.append(v if isinstance(v, str) else fmt(v))
            except CrossedError:
                out.append("-")
        return out

    def key_labels(self) -> list[str]:
        return [k if isinstance(k, str) else k[0] for k in self.key]


def benches() -> list[Bench]:
    cross_folder = "build/crossed/<crossing>/<bench>"
    return [
        Bench("clkbuf", "benches/blocks/clkbuf.py", "build/blocks/clkbuf/<crossing>",
              ["clkbuf_rise_20_80_ps", "clkbuf_fall_20_80_ps", "clkbuf_delay_rise_ps", "clkbuf_power_uw"],
              [Check("output edge", "first cut", "<=", 15, "ps", "architecture, section 3 (clkbuf)",
                     lambda f: worst(f, ["clkbuf_rise_20_80_ps", "clkbuf_fall_20_80_ps"]))]),
        Bench("clkdiv", "benches/blocks/clkdiv.py", "build/blocks/clkdiv/<crossing>",
              ["t_div_rise_ps", "t_div_fall_ps", "ck2g_b_after_ck2g_ps", "sel23_after_ck180_ps",
               "ck2g_rise_20_80_ps"],
              [Check("reset, first edges, period", "bench", ">=", 1, "", "clkdiv_reset_ok",
                     fig("clkdiv_reset_ok"))]),
        Bench("ser21", "benches/blocks/ser21.py", "build/blocks/ser21/<crossing>",
              ["worst_element", "ser21_g0_tcq_rise_ps", "ser21_g2_tcq_rise_ps",
               ("held node from its rail, mV", lambda f: worst(f, matching(f, r"ser21_hold_.*_dev_mv")))],
              [Check("sample-to-edge margin", "first cut", ">=", 40, "ps", "architecture, section 2 (ser21)",
                     fig("ser21_margin_min_ps"))]),
        Bench("mux4", "benches/blocks/mux4.py", "build/blocks/mux4/<crossing>",
              ["mux4_main_delay_ps", "mux4_main_rise_20_80_ps", "mux4_prepost_rise_20_80_ps"],
              [Check("slot order, both outputs", "bench", ">=", 1, "", "mux4_*_slot_order_ok",
                     lambda f: worst(f, ["mux4_main_slot_order_ok", "mux4_prepost_slot_order_ok"], min)),
               Check("data-dependent delay", "budget", "<=", 3.125, "ps", "architecture, section 4 (0.05 UI)",
                     lambda f: worst(f, ["mux4_main_ddj_ps", "mux4_prepost_ddj_ps"]))]),
        Bench("timing", "benches/timing.py", cross_folder,
              ["worst_element", "t_div_ps", "mux4_delay_ps", "slot0_after_r_ps", "serializer_power_uw"],
              [row("ser21_margin", "2:1 stage margin", fig("ser21_margin_min_ps")),
               row("slot_order", "slot order", fig("mux4_slot_order_ok")),
               Check("quarter-phase skew", "budget", "<=", 1.875, "ps", "architecture, section 4 (0.03 UI)",
                     fig("quarter_phase_skew_ps"))]),
        Bench("driver_block", "benches/driver_block.py", cross_folder,
              ["code_pu_p", "code_pd_p", "rlm_before_trim", "trim_step_mv", "rl_min_at_ghz"],
              [row("zout_low", "impedance, lowest", fig("zout_min_ohm"), "at the bench's nearest-50-ohm codes"),
               row("zout_high", "impedance, highest", fig("zout_max_ohm"), "at the bench's nearest-50-ohm codes"),
               row("swing", "swing, FFE off", fig("swing_vppd"), "a row of the slow corners"),
               row("return_loss", "return loss", fig("rl_min_db"), "at the bench's codes"),
               Check("pad-node capacitance beside the pad, 1 GHz", "first cut", "<=", 115, "fF",
                     "architecture, section 4 (the driver's share)",
                     lambda f: worst(f, ["pad_node_cap_p_1g_ff", "pad_node_cap_n_1g_ff"])),
               Check("half the largest code step", "budget", "<=", 1.3, "%",
                     "architecture, section 4 (code quantisation)",
                     lambda f: worst(f, matching(f, r"code_step_p[ud]_[pn]_pct")) / 2)]),
        Bench("driver_tran", "benches/blocks/driver_tran.py", cross_folder,
              [("codes pu/pd", passed_codes), "pad_rise_20_80_ps", "pad_fall_80_20_ps", "latency_source_to_pad_ps",
               "predrv_fall_80_20_ps", "pair_settle_max_mv"]),
        Bench("comparator_block", "benches/blocks/comparator_block.py", "build/comparator/block/<crossing>",
              ["trip_cm036_mv", "decision_time_1p0mv_ps", "supply_clocked_ua", "supply_idle_na",
               ("offset span, no mismatch, mV", lambda f: worst(f, matching(f, r"offset_cm\d+_mv"))
                - worst(f, matching(f, r"offset_cm\d+_mv"), min))],
              [Check("decision on 0.5 mV", "first cut", "<=", 4000, "ps",
                     "Logic, comparator timing (sampled half a ckcal period after the edge)",
                     fig("decision_time_0p5mv_ps")),
               Check("kick left at the next edge", "first cut", "<=", quarter_lsb_uv, "uV",
                     "architecture, section 3 (refladder: 0.25 LSB against the kickback)",
                     lambda f: worst(f, matching(f, r"kick_left_at_next_edge_cm\d+_uv")),
                     "vdd / 4096 (0.25 LSB)")]),
        Bench("selector_block", "benches/blocks/selector_block.py", "build/comparator/selector/<crossing>",
              ["settle_cin_0p1mv_ps", ("on-resistance, highest, ohm", lambda f: worst(f, matching(f, r"ron_.*_ohm"))),
               ("leakage shift, largest, uV", lambda f: worst(f, matching(f, r"leak_.*_shift_uv")))],
              [Check("off-state load on each pad", "first cut", "<=", 15, "fF", "architecture, section 3 (selector)",
                     fig("off_cap_max_ff")),
               Check("comparator input within 0.1 mV after a select change", "first cut", "<=", 8000, "ps",
                     "architecture, section 5 (one ckcal cycle)", fig("settle_comparator_input_0p1mv_ps"))]),
        Bench("refladder", "benches/blocks/refladder_block.py", cross_folder,
              ["ladder_lsb_mv", "ladder_inl_max_lsb", "vref_minus_tap_window_max_lsb", "ladder_static_current_ua"],
              [Check("error at the next decision", "first cut", "<=", 0.25, "LSB", "architecture, section 3 (refladder)",
                     fig("error_at_decision_max_lsb")),
               Check("settling to 0.25 LSB", "first cut", "<=", 7, "ns",
                     "architecture, section 3 (one ckcal period, less the bench's 1 ns code delay)",
                     fig("settle_max_ns")),
               Check("settling, the logic's window", "note", "<=", 7, "ns",
                     "Logic, comparator timing (7 `ck1g` cycles, 11 ns at the default `ckcal_half`)",
                     fig("settle_max_ns"))]),
        Bench("replica", "benches/blocks/replica_block.py", cross_folder,
              ["rext_ohm", "crossing_pu_code", "crossing_pd_code", "replica_step_pu_pct", "replica_step_pd_pct"],
              [row("zout_low", "driver impedance at the crossings, lowest",
                   lambda f: worst(f, matching(f, r"driver_z_p[ud]_[pn]_ohm"), min),
                   "levels +-3, no comparator"),
               row("zout_high", "driver impedance at the crossings, highest",
                   lambda f: worst(f, matching(f, r"driver_z_p[ud]_[pn]_ohm")), "levels +-3, no comparator"),
               Check("crossing codes off the lower rail", "first cut", ">=", 1, "",
                     "architecture, section 5 (FAIL at a rail)",
                     lambda f: worst(f, ["crossing_pu_code", "crossing_pd_code"], min)),
               Check("crossing codes off the upper rail", "first cut", "<=", 62, "",
                     "architecture, section 5 (FAIL at a rail)",
                     lambda f: worst(f, ["crossing_pu_code", "crossing_pd_code"])),
               Check("driver against replica", "budget", "<=", 1.7, "%", "architecture, section 4",
                     fig("driver_z_against_replica_max_pct"))]),
        Bench("comparator", "benches/comparator.py", cross_folder,
              ["decisions_total", "offset_span_mv", "noise_sigma_mv"],
              [row("comparator_decisions", "wrong decisions", fig("decision_errors")),
               Check("slowest decision", "first cut", "<=", 4000, "ps",
                     "Logic, comparator timing (sampled half a ckcal period after the edge)",
                     fig("decision_time_max_ps"))]),
        Bench("model", "benches/lane.py --model-only", cross_folder,
              ["found_codes", "replica_crossing", "calibration_decisions", "model_ffe_pre_units",
               "model_ffe_post_units", "pattern_eye_width_min_ui"],
              [row("pattern_eye_ss_hot", "lane-condition eye", fig("pattern_eye_height_min_mv"),
                   "a row of ss_hot"),
               Check("1e-12 eye, 10 dB", "stretch", *row_limit("ser_eye")[:3], "locked row `ser_eye`",
                     fig("eye_height_1e12_mv")),
               Check("1e-12 eye, 14 dB", "stretch", *row_limit("eye_14db")[:3], "locked row `eye_14db`",
                     fig("eye_height_14db_1e12_mv")),
               Check("found pull-up code from the crossing", "review", "<=", 1, "codes", "R4",
                     lambda f: code_gap(f, "zpu")),
               Check("found pull-down code from the crossing", "review", "<=", 1, "codes", "R4",
                     lambda f: code_gap(f, "zpd"))]),
    ]


# one run
def source_state() -> dict:
    """The commit and the circuit files that differ from it, as the run starts."""
    def git(*args):
        p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            raise CrossedError(f"git {' '.join(args)} failed: {p.stderr.strip()}")
        return p.stdout
    changed = [line[3:] for line in git("status", "--porcelain", "--", "circuits").splitlines()]
    return {"commit": git("rev-parse", "--short", "HEAD").strip(), "circuits_changed": changed}


def run(directory: Path, command: list[str], codes_from: Path | None = None) -> int:
    """Run one bench into DIR/bench.log and DIR/run.json; a failed bench is recorded, not raised."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    log = directory / "bench.log"
    record = {"crossing": directory.parent.name, "bench": directory.name, **source_state(), "start": time.time()}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if codes_from is not None:
            zpu, zpd = codes_of_run(Path(codes_from))
            command = command + ["--zpu", str(zpu), "--zpd", str(zpd)]
        record["command"] = " ".join(command)
        with open(log, "w") as out:
            rc = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    except (CrossedError, OSError) as e:
        record["command"] = " ".join(command)
        log.write_text(f"crossed: not run: {e}\n")
        rc = 2
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record.update(rc=rc, end=time.time(),
                  cpu_s=(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
    record["wall_s"] = record["end"] - record["start"]
    (directory / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{record['crossing']} {record['bench']}: rc {rc}, {record['wall_s']:.0f} s wall, "
          f"{record['cpu_s']:.0f} CPU-s")
    return 0


# the summary
def reasons(path: Path = TABLE) -> dict[str, str]:
    """The comment line above each [[corner]] of the crossed table, by corner name."""
    out, comment, pending = {}, "", None
    for line in path.read_text().splitlines():
        s = line.strip()
        if s.startswith("#"):
            comment = s.lstrip("# ")
        elif s == "[[corner]]":
            pending = comment
        elif s.startswith("name") and pending is not None:
            out[s.split("=", 1)[1].strip().strip('"')] = pending
            pending, comment = None, ""
        elif not s:
            comment = comment if pending is not None else ""
    return out


@dataclass
class Result:
    status: str                      # pass, miss, failed, not run
    figs: dict[str, str]
    checks: list[tuple[Check, float | None, float | None, str]]
    record: dict
    error: str = ""


def judge(bench: Bench, corner: str, runs: Path = RUNS) -> Result:
    d = runs / corner / bench.name
    rec_path, log_path = d / "run.json", d / "bench.log"
    if not rec_path.is_file() or not log_path.is_file():
        return Result("not run", {}, [], {}, "no run.json and bench.log")
    try:
        record = json.loads(rec_path.read_text())
    except json.JSONDecodeError as e:
        return Result("failed", {}, [], {}, f"run.json garbled: {e}")
    text = log_path.read_text()
    figs = figures(text)
    figs["command"] = record.get("command", "")
    params = spice.corner_params(corner)
    done = []
    for c in bench.checks:
        try:
            v, lim, ok = c.evaluate(figs, params)
            done.append((c, v, lim, "pass" if ok else ("miss" if c.kind in GATING or c.kind == "stretch" else "over")))
        except CrossedError as e:
            done.append((c, None, None, f"missing ({e})"))
    if record.get("rc") != 0:
        tail = [l for l in text.splitlines() if l.strip()][-3:]
        return Result("failed", figs, done, record, " / ".join(tail) or f"exit {record.get('rc')}")
    gate_bad = [x for x in done if x[0].kind in GATING and x[3] != "pass"]
    missing = [x for x in done if x[3].startswith("missing")]
    return Result("miss" if gate_bad or missing else "pass", figs, done, record)


def busy_time(spans: list[tuple[float, float]]) -> float:
    """Length of the union of the runs' (start, end) spans."""
    total, reach = 0.0, None
    for start, end in sorted(spans):
        if reach is None or start > reach:
            total += end - start
            reach = end
        elif end > reach:
            total += end - reach
            reach = end
    return total


def cell(r: Result) -> str:
    if r.status in ("pass", "miss"):
        bad = [c.label for c, _, _, s in r.checks if s != "pass" and c.kind in GATING]
        other = [c.label for c, _, _, s in r.checks if s != "pass" and c.kind not in GATING]
        text = "pass" if not bad else "miss: " + ", ".join(bad)
        if other:
            text += "; over, not gating: " + ", ".join(other)
        return text
    return r.status


def fmt(v: float | None) -> str:
    if v is None:
        return "-"
    return f"{v:.4g}"


def sources(records: list[dict], crossings: list[str]) -> list[str]:
    """Which commit, and which circuit files changed against it, the runs were made on."""
    groups: dict[tuple, dict[str, set]] = {}
    for r in records:
        key = (r.get("commit", "an unrecorded commit"), tuple(r.get("circuits_changed", [])))
        groups.setdefault(key, {}).setdefault(r["bench"], set()).add(r["crossing"])
    out = []
    for (commit, changed), benches_at in sorted(groups.items()):
        state = "no circuit file changed" if not changed else "changed in the working tree: " + ", ".join(changed)
        by_set: dict[tuple, list[str]] = {}
        for name, where in benches_at.items():
            by_set.setdefault(tuple(c for c in crossings if c in where), []).append(name)
        parts = []
        for where, names in by_set.items():
            at = "every crossing" if len(where) == len(crossings) else ", ".join(where)
            parts.append(f"{', '.join(sorted(names))} at {at}")
        out.append(f"On commit {commit} ({state}): {'; '.join(sorted(parts))}.")
    return out


def summary(out: Path = OUT, runs: Path = RUNS) -> int:
    crossings = spice.crossed_corners()
    if not crossings:
        raise CrossedError(f"no crossed corners: {TABLE}")
    why = reasons()
    table = spice.corners()
    all_benches = benches()
    results = {(b.name, c): judge(b, c, runs) for b in all_benches for c in crossings}
    records = [r.record for r in results.values() if r.record]
    L = ["# Crossed corners", "",
         "Generated by `make crossed` (benches/crossed.py summary) from the runs in build/crossed/. Do not edit:",
         "rerun the target. The reading of these results is in Corners and crossings.", "",
         "The locked corners move transistors, supply, temperature and passives together. Each crossing below sets",
         "them apart inside the specification's ranges, with `wire_scale` 1, and every block's shortest bench ran",
         "once at each, by hand and outside CI. None of them is a sign-off corner. Every figure is schematic",
         "(ngspice 45, ASAP7 BSIM-CMG) except those of the model bench, which are model estimates from block",
         "curves measured at the crossing and codes found by the RTL on them.", "",
         "## Crossings", "",
         "| crossing | process | vdd (V) | temp (C) | res_scale | cap_scale | rext_scale | reason |",
         "|---|---|---|---|---|---|---|---|"]
    for c in crossings:
        p = table[c]["params"]
        L.append(f"| {c} | {table[c]['process']} | {table[c]['vdd']:g} | {table[c]['temp']:g} | "
                 f"{p['res_scale']:g} | {p['cap_scale']:g} | {p['rext_scale']:g} | {why.get(c, '')} |")
    L += ["", "## Benches and comparisons", "",
          "A bench's row passes when it ran to its end and every sign-off row, first-cut constraint and test of",
          "its own below holds. Budgets, stretch rows and design-review items are printed beside and gate nothing.",
          "A row's limit is applied at every crossing, though some rows bind at named corners only, as noted.", "",
          "| bench | script | decks in | comparison | kind | limit | from |", "|---|---|---|---|---|---|---|"]
    for b in all_benches:
        if not b.checks:
            L.append(f"| {b.name} | {b.script} | {b.folder} | figures reported | | no limit | |")
        for i, c in enumerate(b.checks):
            head = f"| {b.name} | {b.script} | {b.folder} " if i == 0 else "| | | "
            limit = c.limit_text()
            L.append(f"{head}| {c.label} | {KIND_TEXT[c.kind]} | {limit} | {c.source} |")
    L += ["", "driver_tran runs at the codes that driver_block's own search found at the same crossing (nearest",
          "50 ohm, the same on both sides), because benches/lane_codes.toml holds codes for the locked corners only.",
          "Each run's log and record are in build/crossed/<crossing>/<bench>/ (bench.log, run.json).", "",
          "## Results", "",
          "| bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for b in all_benches:
        L.append(f"| {b.name} | " + " | ".join(cell(results[(b.name, c)]) for c in crossings) + " |")
    for b in all_benches:
        L += ["", f"### {b.name}", ""]
        cols = b.key_labels() + [c.label + (f" ({c.unit})" if c.unit else "") for c in b.checks]
        L.append("| crossing | status | " + " | ".join(cols) + " |")
        L.append("|---|---|" + "---|" * len(cols))
        for c in crossings:
            r = results[(b.name, c)]
            vals = b.key_values(r.figs)
            for chk, v, lim, s in r.checks:
                vals.append(fmt(v) + ("" if s == "pass" else f" ({s.split(' (')[0]})"))
            if not r.checks and b.checks:
                vals += ["-"] * len(b.checks)
            L.append(f"| {c} | {r.status} | " + " | ".join(vals) + " |")
        failed = [(c, results[(b.name, c)]) for c in crossings if results[(b.name, c)].status in ("failed", "not run")]
        for c, r in failed:
            L.append(f"\n{c}: {r.status}: {r.error}")
    cpu = sum(r.get("cpu_s", 0) for r in records)
    wall = busy_time([(r["start"], r["end"]) for r in records])
    L += ["", "The runs were made on these sources:", ""] + [f"- {x}" for x in sources(records, crossings)]
    L += ["", "## Time", "",
          f"{len(records)} runs of {len(results)}, {cpu:.0f} CPU-s in all ({cpu / 3600:.2f} CPU-h), "
          f"{wall:.0f} s ({wall / 3600:.2f} h) of wall time with at least one run going"
          + (f", from {time.strftime('%Y-%m-%d', time.localtime(min(r['start'] for r in records)))}." if records else "."),
          "", "| bench | runs | CPU-s, sum | CPU-s, largest | wall-s, largest |", "|---|---|---|---|---|"]
    for b in all_benches:
        rs = [results[(b.name, c)].record for c in crossings if results[(b.name, c)].record]
        if rs:
            L.append(f"| {b.name} | {len(rs)} | {sum(r['cpu_s'] for r in rs):.0f} | "
                     f"{max(r['cpu_s'] for r in rs):.0f} | {max(r['wall_s'] for r in rs):.0f} |")
        else:
            L.append(f"| {b.name} | 0 | - | - | - |")
    out.write_text("\n".join(L) + "\n")
    bad = [k for k, r in results.items() if r.status != "pass"]
    for name, c in bad:
        print(f"crossed: {name} at {c}: {cell(results[(name, c)])}", file=sys.stderr)
    print(f"summary: {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}, "
          f"{len(results) - len(bad)} of {len(results)} pass")
    return 1 if bad else 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    command = []
    if "--" in argv:
        i = argv.index("--")
        argv, command = argv[:i], argv[i + 1:]
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("dir", type=Path)
    r.add_argument("--codes-from", type=Path, default=None,
                   help="append --zpu/--zpd from this driver_block log")
    s = sub.add_parser("summary")
    s.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    if a.what == "run":
        if not command:
            ap.error("no command to run (after --)")
        return run(a.dir, command, a.codes_from)
    return summary(a.out)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, spice.SimError) as e:
        print(f"crossed: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
