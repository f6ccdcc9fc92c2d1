#!/usr/bin/env python3
"""Command bench `comparator`: decisions on 1 mV at both ends of the input range, with and without
65 mV between the inputs, the offset against common mode and the noise on the reference ladder, and
the decision time.

Run by signoff (reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST) or by hand:
    python3 benches/comparator.py --corner tt [--dir build/comparator/tt]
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
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT))
import comparator_common as cc  # noqa: E402
from pam4tx import comparator as cmp  # noqa: E402
from pam4tx import spice  # noqa: E402

# A threshold shift on one input device of each pair, both on the positive side, puts the trip
# point about 70 mV from equal inputs: "hi" needs inp 70 mV above inn, "lo" 70 mV below.
SHIFT_V = 0.070
SHIFTS = {"cmp_hi": {"NNi1": -SHIFT_V, "NPi1": SHIFT_V},
          "cmp_lo": {"NNi1": SHIFT_V, "NPi1": -SHIFT_V}}
LOW, MID, HIGH = 0.10, 0.36, 0.62
CASES = [  # name, subckt, swap, anchor, placement
    ("cm010", "comparator", 0, LOW, "cm"),
    ("cm036", "comparator", 0, MID, "cm"),
    ("cm062", "comparator", 0, HIGH, "cm"),
    ("hi_low", "cmp_hi", 0, LOW, "low"),
    ("hi_high", "cmp_hi", 0, HIGH, "high"),
    ("lo_low", "cmp_lo", 0, LOW, "low"),
    ("lo_high", "cmp_lo", 0, HIGH, "high"),
    ("hi_low_swap", "cmp_hi", 1, LOW, "low"),
    ("lo_high_swap", "cmp_lo", 1, HIGH, "high"),
]
STEP_MV = 1.0
REPEATS = 2


def expected(vd: float, trip: float, swap: int) -> int:
    above = vd > trip
    return int(above) if swap == 0 else int(not above)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", type=Path, default=None, help="run folder (default build/comparator/<corner>)")
    args = ap.parse_args()
    t0 = time.process_time()
    work = Path(args.dir or os.environ.get("SIGNOFF_DIR", ROOT / "build" / "comparator" / args.corner)).resolve()
    hdr, net = spice.header_and_cells(work, args.corner, cc.CELLS)
    env = spice.signoff_env()
    vdd = env["vdd"] if env else spice.corner_params(args.corner)["vdd"]
    text = Path(net).read_text()
    extra = "".join(cc.variant(text, name, shifts) for name, shifts in SHIFTS.items())

    # the decision cases place both inputs anywhere in the range, so inn comes from the ladder's
    # stand-in (LADDER_OHM) here; the offset curve and the noise below take it from the ladder
    specs = [(sub, swap, anchor, mode) for _, sub, swap, anchor, mode in CASES]
    brackets = cc.search_trips(work, "trip", hdr, net, vdd, specs, extra_cells=extra, reach=0.10,
                               resolution=0.25e-3)

    # decisions 1 mV beyond each side of the bracket, alternating, so that every one flips the output
    lanes, inputs, wanted = [], [], []
    for (name, sub, swap, anchor, mode), (lo, hi) in zip(CASES, brackets):
        vds = [lo - STEP_MV * 1e-3, hi + STEP_MV * 1e-3] * REPEATS
        lanes.append(cc.Lane([cc.levels(v, anchor, mode) for v in vds], swap, sub))
        inputs.append(vds)
        wanted.append([expected(v, 0.5 * (lo + hi), swap) for v in vds])
    res = cc.run_lanes(work, "decide", hdr, net, vdd, lanes, extra_cells=extra)
    errors = 0
    worst_time = 0.0
    n = len(lanes[0].cycles)
    for i, (name, *_rest) in enumerate(CASES):
        got = res.decisions[i]
        errors += sum(int(a != b) for a, b in zip(got, wanted[i]))
        times = cmp.decision_times(res.t, res.clk, res.outp[i], res.outn[i], cc.edge_times(n), vdd,
                                   cc.T_SAMPLE)
        # the first decision may repeat the initial state; every later one flips the outputs
        later = times[1:]
        if any(np.isnan(x) for x in later):
            raise cmp.ComparatorError(f"{name}: a decision did not change the outputs")
        worst_time = max([worst_time] + later)
        lo, hi = brackets[i]
        print(f"trip_{name}_mv = {0.5 * (lo + hi) * 1e3:.3f}")
        print(f"decisions_{name} = {''.join(str(d) for d in got)}")
        print(f"inputs_{name}_mv = " + " ".join(f"{v * 1e3:.3f}" for v in inputs[i]))

    cms, offsets, rows = cc.offset_curve(work / "offset", hdr, net, vdd, detail=True)
    for point, cm, o, r in zip(cc.OFFSET_CMS, cms, offsets, rows):
        tag = f"cm{round(point * 1000):03d}"
        print(f"offset_{tag}_code = {r['code']}")
        print(f"offset_{tag}_at_v = {cm:.4f}")
        print(f"offset_{tag}_mv = {o * 1e3:.3f}")
        print(f"offset_{tag}_ladder_shift_mv = {r['shift'] * 1e3:+.3f}")
    span = (max(offsets) - min(offsets)) * 1e3

    sigma, rows = cc.noise_sigma(work, hdr, net, vdd, detail=True)
    for r in rows:
        print(f"noise_cm{round(r['cm'] * 1000):03d}_mv = {r['sigma'] * 1e3:.3f}")
        print(f"integration_cm{round(r['cm'] * 1000):03d}_ps = {r['t_int'] * 1e12:.0f}")

    cpu = time.process_time() - t0 + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# comparator bench, corner {args.corner}, schematic (ngspice, ASAP7 BSIM-CMG)")
    print(f"decision_errors = {errors}")
    print(f"decisions_total = {len(CASES) * n}")
    print(f"trip_step_mv = {STEP_MV:.3f}")
    print(f"offset_span_mv = {span:.3f}")
    print(f"noise_sigma_mv = {sigma * 1e3:.3f}")
    print(f"decision_time_max_ps = {worst_time * 1e12:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, cmp.ComparatorError, OSError, ValueError) as e:
        print(f"comparator bench failed: {e}", file=sys.stderr)
        sys.exit(1)
