#!/usr/bin/env python3
"""Every spec row of two sign-off runs side by side: the worst figure before and after, its move, and
the move as a share of the margin the first run left.

    python3 scripts/row_compare.py BEFORE_RUN AFTER_RUN --names "CI of A" "CI of B"
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from margin_table import MarginError, read_report

SHARE_ALLOWED = 0.1


def compare(before: list[dict], after: list[dict]) -> list[dict]:
    """One line a row; a row in one run only is an error, not a skip."""
    old = {r["name"]: r for r in before}
    new = {r["name"]: r for r in after}
    if len(old) != len(before) or len(new) != len(after):
        raise MarginError("a row is named twice in one report")
    if old.keys() != new.keys():
        missing = sorted(old.keys() ^ new.keys())
        raise MarginError(f"rows in one run only: {', '.join(missing)}")
    rows = []
    for name in sorted(old):
        a, b = old[name], new[name]
        if a["limits"] != b["limits"]:
            raise MarginError(f"row {name} has other limits after: {a['limits']!r} against {b['limits']!r}")
        move = float(b["value"]) - float(a["value"])
        if a["margin"] > 0:
            share = abs(move) / a["margin"]
        else:
            share = 0.0 if move == 0 else float("inf")
        rows.append({"name": name, "unit": a["unit"], "limits": a["limits"], "before": a["value"],
                     "after": b["value"], "where_before": a["where"], "where_after": b["where"],
                     "move": move, "margin": a["margin"], "share": share,
                     "within": share <= SHARE_ALLOWED})
    return rows


def table(rows: list[dict], names: tuple[str, str]) -> str:
    out = [f"Worst figure of every row in the {names[0]} (before) and the {names[1]} (after); the share is",
           "the move against the margin the first run left, and at most a tenth is allowed.",
           "",
           "| row | limit | unit | before | at | after | at | move | share of margin | within |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        share = "none" if r["move"] == 0 else ("no margin" if r["share"] == float("inf") else f"{r['share']:.3f}")
        out.append(f"| `{r['name']}` | {r['limits']} | {r['unit']} | {r['before']} | {r['where_before']} | "
                   f"{r['after']} | {r['where_after']} | {r['move']:+.4g} | {share} | "
                   f"{'yes' if r['within'] else 'no'} |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("before", help="the first sign-off run folder")
    ap.add_argument("after", help="the second sign-off run folder")
    ap.add_argument("--names", nargs=2, default=("first run", "second run"))
    a = ap.parse_args(argv)
    rows = compare(read_report(Path(a.before)), read_report(Path(a.after)))
    print(table(rows, tuple(a.names)))
    moved = [r["name"] for r in rows if not r["within"]]
    if moved:
        print(f"row_compare: moved by more than a tenth of the margin: {', '.join(moved)}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MarginError as err:
        print(f"row_compare: {err}", file=sys.stderr)
        sys.exit(1)
