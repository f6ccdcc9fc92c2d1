#!/usr/bin/env python3
"""The datasheet's margin table from one sign-off run: each binding row's worst figure over corners and
seeds, its limit, the margin and where it is set, as the run's report states them.

    python3 scripts/margin_table.py build/signoff/pam4tx --name "release run of <commit>"
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pam4tx.limits.toml"

ITEM = re.compile(r"^(?P<value>-?[0-9.]+(?:e[-+]?[0-9]+)?)(?: (?P<unit>[^(]+?))? "
                  r"\((?P<limits>at (?:least|most) [^)]*)\) at (?P<where>[^;]+?)"
                  r"(?:; (?P<count>\d+) values from .*)?$")
BAR = re.compile(r"at (least|most) (-?[0-9.]+(?:e[-+]?[0-9]+)?)")


class MarginError(ValueError):
    pass


def parse_item(item: dict) -> dict:
    """One spec item of report.json: its row, worst value, unit, bars, corner and count of values."""
    for key in ("name", "status", "text"):
        if key not in item:
            raise MarginError(f"spec item without '{key}': {item}")
    m = ITEM.match(item["text"])
    if not m:
        raise MarginError(f"unparsed spec item {item['name']}: {item['text']!r}")
    bars = {word: float(v) for word, v in BAR.findall(m["limits"])}
    if not bars:
        raise MarginError(f"spec item {item['name']} states no limit: {item['text']!r}")
    value = float(m["value"])
    margin, bar = min((value - b, b) if word == "least" else (b - value, b) for word, b in bars.items())
    return {"name": item["name"], "status": item["status"], "value": m["value"], "unit": (m["unit"] or "").strip(),
            "limits": m["limits"], "where": m["where"].strip(), "count": int(m["count"] or 1),
            "margin": margin, "bar": bar}


def read_report(run: Path) -> list[dict]:
    path = run / "report.json"
    if not path.is_file():
        raise MarginError(f"no report: {path}")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise MarginError(f"{path} holds no spec items ({err})") from err
    if not items:
        raise MarginError(f"{path}: the spec check has no items")
    return [parse_item(i) for i in items]


def locked_rows(path: Path = LIMITS) -> set[str]:
    with open(path, "rb") as f:
        return {row["name"] for row in tomllib.load(f).get("spec", []) if not row.get("stretch")}


def relative(row: dict) -> str:
    """The margin as a share of the nearer limit, where that limit is not zero."""
    if row["bar"] == 0:
        return ""
    return f"{100 * row['margin'] / abs(row['bar']):.0f} %"


def table(rows: list[dict], locked: set[str], name: str) -> str:
    out = [f"From the sign-off of the {name}. Worst over the corners and seeds each row binds, as the run's",
           "report gives it; the margin is the distance to the nearer limit, negative where a row is missed.",
           "",
           "| row | locked | worst | unit | limit | margin | share of the limit | set at | values |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (r["name"] not in locked, r["name"])):
        out.append(f"| `{r['name']}` | {'yes' if r['name'] in locked else 'project'} | {r['value']} | {r['unit']} | "
                   f"{r['limits']} | {r['margin']:.4g} | {relative(r)} | {r['where']} | {r['count']} |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="a sign-off run folder (build/signoff/pam4tx)")
    ap.add_argument("--name", default="sign-off run", help="the run's name in the table's caption")
    a = ap.parse_args(argv)
    print(table(read_report(Path(a.run)), locked_rows(), a.name))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MarginError as err:
        print(f"margin_table: {err}", file=sys.stderr)
        sys.exit(1)
