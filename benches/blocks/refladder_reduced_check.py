#!/usr/bin/env python3
"""The reduced reference ladder against the whole one at one corner, at the codes of the offset
and noise searches; or, with --summary, the verdict over the corners' figure files.

    python3 benches/blocks/refladder_reduced_check.py --corner tt [--dir build/ladder_reduced/tt]
    python3 benches/blocks/refladder_reduced_check.py --summary build/ladder_reduced/*/figures.txt
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "blocks")]
import comparator_common as cc  # noqa: E402
from pam4tx import comparator as cmp  # noqa: E402
from pam4tx import laddermatch as lm  # noqa: E402
from pam4tx import spice  # noqa: E402

# the reduced ladder's trip point to 0.02 mV, then the whole ladder's decisions 0.05 mV either side
# of it, each further one 0.1 mV outward while they fall on one side; where that bracket leaves the
# two trips possibly more than OFFSET_V apart, up to MAX_SPLIT more halve it
RESOLUTION = 0.02e-3
HALF = 0.05e-3
MAX_WHOLE = 6
MAX_SPLIT = 3


def child_cpu() -> float:
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def reduced_trip(work: Path, hdr: Path, net: Path, vdd: float, code: int) -> tuple[float, float, float]:
    """Bracket (V, vd against the measured tap) on the reduced ladder and the tap's measured rise."""
    lo, hi, measured = cc.ladder_bracket(work, f"reduced_{code}", hdr, net, vdd, code, 0.0, 0.5e-3,
                                         max_decks=16, ladder=cc.REDUCED)
    rise = measured - code * vdd / cc.LADDER_CODES
    k = 0
    while hi - lo > RESOLUTION * (1 + 1e-9):
        d, vd = cc.ladder_decision(work, f"reduced_{code}_b{k}", hdr, net, vdd, code,
                                   0.5 * (lo + hi) + rise, ladder=cc.REDUCED)
        lo, hi = (lo, vd) if d else (vd, hi)
        k += 1
    return lo, hi, rise


def whole_decisions(work: Path, hdr: Path, net: Path, vdd: float, code: int,
                    centre: float) -> list[tuple[float, int]]:
    """The whole ladder's decisions (vd, decision) around `centre` (V, on the deck's input)."""
    points, tried = [], []
    todo = [centre - HALF, centre + HALF]
    for k in range(MAX_WHOLE):
        x = todo.pop(0)
        tried.append(x)
        points.append(cc.ladder_decision(work, f"whole_{code}_{k}", hdr, net, vdd, code, x,
                                         ladder=cc.WHOLE)[::-1])
        if todo:
            continue
        if len({d for _, d in points}) > 1:
            break
        todo.append(max(tried) + 2 * HALF if points[0][1] == 0 else min(tried) - 2 * HALF)
    return points


def check(corner: str, work: Path) -> int:
    t0 = time.process_time()
    hdr, net = spice.header_and_cells(work, corner, cc.CELLS)
    env = spice.signoff_env()
    vdd = env["vdd"] if env else spice.corner_params(corner)["vdd"]
    cpu = {cc.REDUCED: 0.0, cc.WHOLE: 0.0}
    print(f"# reduced against whole reference ladder, corner {corner}, schematic")

    worst_offset = 0.0
    for cm in cc.OFFSET_CMS:
        tag = f"cm{round(cm * 1000):03d}"
        code = cc.ladder_code(cm, vdd)
        c0 = child_cpu()
        lo, hi, rise = reduced_trip(work / "offset", hdr, net, vdd, code)
        c1 = child_cpu()
        points = whole_decisions(work / "offset", hdr, net, vdd, code, 0.5 * (lo + hi) + rise)
        for k in range(MAX_SPLIT):
            if lm.offset_bound((lo, hi), points) <= lm.OFFSET_V:
                break
            w_lo, w_hi = cmp.trip_bracket([v for v, _ in points], [d for _, d in points], 1)
            d, vd = cc.ladder_decision(work / "offset", f"whole_{code}_s{k}", hdr, net, vdd, code,
                                       0.5 * (w_lo + w_hi) + rise, ladder=cc.WHOLE)
            points.append((vd, d))
        c2 = child_cpu()
        cpu[cc.REDUCED] += c1 - c0
        cpu[cc.WHOLE] += c2 - c1
        bound = lm.offset_bound((lo, hi), points)
        w_lo, w_hi = cmp.trip_bracket([v for v, _ in points], [d for _, d in points], 1)
        worst_offset = max(worst_offset, bound)
        print(f"offset_{tag}_code = {code}")
        print(f"offset_{tag}_reduced_mv = {-0.5 * (lo + hi) * 1e3:.4f}")
        print(f"offset_{tag}_whole_low_mv = {-w_hi * 1e3:.4f}")
        print(f"offset_{tag}_whole_high_mv = {-w_lo * 1e3:.4f}")
        print(f"offset_{tag}_difference_max_mv = {bound * 1e3:.4f}")

    rows = {}
    for ladder in (cc.REDUCED, cc.WHOLE):
        c0 = child_cpu()
        _, rows[ladder] = cc.noise_sigma(work / f"noise_{ladder}", hdr, net, vdd, detail=True, ladder=ladder)
        cpu[ladder] += child_cpu() - c0
    worst_time = worst_noise = 0.0
    for red, whole in zip(rows[cc.REDUCED], rows[cc.WHOLE]):
        tag = f"cm{round(red['cm'] * 1000):03d}"
        dt = lm.relative_difference(red["t_int"], whole["t_int"])
        dn = lm.relative_difference(red["sigma"], whole["sigma"])
        worst_time, worst_noise = max(worst_time, dt), max(worst_noise, dn)
        print(f"integration_{tag}_reduced_ps = {red['t_int'] * 1e12:.2f}")
        print(f"integration_{tag}_whole_ps = {whole['t_int'] * 1e12:.2f}")
        print(f"noise_{tag}_reduced_mv = {red['sigma'] * 1e3:.4f}")
        print(f"noise_{tag}_whole_mv = {whole['sigma'] * 1e3:.4f}")

    print(f"offset_difference_max_mv = {worst_offset * 1e3:.4f}")
    print(f"integration_difference_max_pct = {worst_time * 100:.3f}")
    print(f"noise_difference_max_pct = {worst_noise * 100:.3f}")
    print(f"cpu_reduced_s = {cpu[cc.REDUCED]:.1f}")
    print(f"cpu_whole_s = {cpu[cc.WHOLE]:.1f}")
    print(f"cpu_s = {time.process_time() - t0 + child_cpu():.0f}")
    return 0


def summary(paths: list[Path]) -> int:
    failed = 0
    for path in paths:
        figures = lm.read_figures(path)
        bad = lm.misses(figures)
        failed += bool(bad)
        print(f"{path.parent.name}: offset {figures.get('offset_difference_max_mv', float('nan')):.4f} mV, "
              f"integration {figures.get('integration_difference_max_pct', float('nan')):.3f} %, "
              f"noise {figures.get('noise_difference_max_pct', float('nan')):.3f} %"
              + (": " + "; ".join(bad) if bad else ""))
    print("reduced ladder matches the whole one" if not failed else f"{failed} corners do not match")
    return 1 if failed else 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", type=Path, default=None)
    ap.add_argument("--summary", type=Path, nargs="+")
    args = ap.parse_args()
    if args.summary:
        return summary(args.summary)
    work = (args.dir or ROOT / "build" / "ladder_reduced" / args.corner).resolve()
    return check(args.corner, work)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, cmp.ComparatorError, lm.MatchError, OSError, ValueError) as e:
        print(f"refladder_reduced_check: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
