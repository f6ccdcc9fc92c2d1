#!/usr/bin/env python3
"""The trim: codes, RLM and decisions of the driver bench in one sign-off run or more, side by side.

    python3 scripts/trim_table.py [BEFORE_RUN] AFTER_RUN --names ["release of 5e88bc3"] "CI of <commit>"

Reads `mcN.codes`, `mcN.rlm_before_trim`, `mcN.rlm_after_trim` and `mcN.decisions` from each run's
<run>/spec/driver/<corner>/command.log at nominal wires.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wire_study import StudyError, read_log  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = re.compile(r"trim_inner=(-?\d+) trim_outer=(-?\d+)")


def corner_figures(run: Path, corner: str) -> dict:
    path = run / "spec" / "driver" / corner / "command.log"
    values = read_log(path)
    seeds = values.get("seeds", "").split()
    if not seeds:
        raise StudyError(f"{path}: no seeds line")
    codes, before, after, decisions = [], [], [], []
    for seed in seeds:
        try:
            m = CODES.search(values[f"{seed}.codes"])
            if not m:
                raise StudyError(f"{path}: {seed}.codes has no trim codes")
            codes.append((int(m.group(1)), int(m.group(2))))
            before.append(float(values[f"{seed}.rlm_before_trim"]))
            after.append(float(values[f"{seed}.rlm_after_trim"]))
            decisions.append(int(values[f"{seed}.decisions"]))
        except KeyError as err:
            raise StudyError(f"{path}: no figure {err.args[0]}") from err
        except ValueError as err:
            raise StudyError(f"{path}: {seed}: {err}") from err
    return {"codes": codes, "before": min(before), "after": min(after), "decisions": decisions}


def table(runs: list[Path], names: list[str]) -> str:
    head = ["corner"]
    for name in names:
        head += [f"codes (inner, outer) by seed, {name}", f"least RLM untrimmed / trimmed, {name}",
                 f"decisions, {name}"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in CORNERS:
        cells = [corner]
        for run in runs:
            f = corner_figures(run, corner)
            cells += [" ".join(f"({i}, {o})" for i, o in f["codes"]),
                      f"{f['before']:.4f} / {f['after']:.4f}",
                      f"{min(f['decisions'])} to {max(f['decisions'])}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", type=Path, nargs="+")
    ap.add_argument("--names", nargs="+", required=True)
    a = ap.parse_args(argv)
    if len(a.names) != len(a.runs):
        raise StudyError(f"{len(a.runs)} runs and {len(a.names)} names")
    print(table(a.runs, a.names))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as err:
        print(f"trim_table: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
