#!/usr/bin/env python3
"""Block bench of the comparator at one corner: decision time against input size, offset on the
reference ladder, kick charge into the ladder's stand-in and the disturbance it leaves on the ladder,
supply current clocked and idle."""
from __future__ import annotations

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_common as cc  # noqa: E402
from comparator_common import ROOT, cmp, spice  # noqa: E402

SIZES_MV = (0.5, 1.0, 4.0, 16.0, 64.0)
KICK_CMS = (0.10, 0.36, 0.62)


def decision_time_table(work, hdr, net, vdd):
    (lo, hi), = cc.search_trips(work, "dt_trip", hdr, net, vdd, [("comparator", 0, 0.36, "cm")])
    trip = 0.5 * (lo + hi)
    vds = []
    for s in SIZES_MV:
        vds += [trip - s * 1e-3, trip + s * 1e-3]
    res = cc.run_lanes(work, "dt", hdr, net, vdd, [cc.Lane([cc.levels(v, 0.36, "cm") for v in vds])])
    times = cmp.decision_times(res.t, res.clk, res.outp[0], res.outn[0], cc.edge_times(len(vds)),
                               vdd, cc.T_SAMPLE)
    if res.decisions[0] != [0, 1] * len(SIZES_MV):
        raise cmp.ComparatorError(f"wrong decisions in the delay table: {res.decisions[0]}")
    out = {}
    for k, s in enumerate(SIZES_MV):
        ts = [x for x in times[2 * k:2 * k + 2] if not np.isnan(x)]
        out[s] = max(ts)
    return trip, out


def kickback(work, hdr, net, vdd):
    """Charge into inn in each half of the third cycle, the largest disturbance of vref, and what is
    left of it at the next decision, for inn behind LADDER_OHM and its wire (the charge needs the
    stand-in's resistor to be read)."""
    lanes = [cc.Lane([cc.levels(1e-3 * (-1) ** k, cm, "cm") for k in range(4)]) for cm in KICK_CMS]
    probes = [f"v(lad{i}_src)" for i in range(len(lanes))] + [f"v(vref{i})" for i in range(len(lanes))]
    res = cc.run_lanes(work, "kick", hdr, net, vdd, lanes, probes=probes)
    out = []
    e = cc.T_FIRST + 2 * cc.PERIOD
    for i, cm in enumerate(KICK_CMS):
        src, ref = res.probes[i], res.probes[len(lanes) + i]
        current = (src - ref) / cc.LADDER_OHM
        parts = []
        for a, b in ((e - 50e-12, e + cc.PERIOD / 2 - 50e-12), (e + cc.PERIOD / 2 - 50e-12, e + cc.T_INPUT - 10e-12)):
            m = (res.t >= a) & (res.t <= b)
            parts.append(float(np.trapezoid(current[m], res.t[m])))
        m = (res.t >= e - 50e-12) & (res.t <= e + cc.PERIOD - 50e-12)
        peak = float(np.max(np.abs(ref[m] - src[m])))
        settle = float(np.interp(e + cc.PERIOD - 20e-12, res.t, ref - src))
        out.append((cm, parts[0], parts[1], peak, settle))
    return out


def ladder_kick(work, hdr, net, vdd):
    """The largest disturbance of vref on the ladder itself in the third of four decisions, and what
    is left of it at the fourth, against the tap; a deck for each common mode."""
    out = []
    for cm in KICK_CMS:
        code = cc.ladder_code(cm, vdd)
        tap = code * vdd / cc.LADDER_CODES
        # the whole ladder: its settling from one decision to the next is what this bench reports
        lane = cc.Lane([(tap + 1e-3 * (-1) ** k, tap) for k in range(4)], ladder_code=code, ladder=cc.WHOLE)
        res = cc.run_lanes(work, f"kick_ladder_{cm:.2f}", hdr, net, vdd, [lane],
                           probes=["v(vref0)", f"v(xl0.t{code})"])
        ref = res.probes[0] - res.probes[1]
        e = res.t_first + 2 * cc.PERIOD
        m = (res.t >= e - 50e-12) & (res.t <= e + cc.PERIOD - 50e-12)
        rest = float(np.interp(e - 50e-12, res.t, ref))
        peak = float(np.max(np.abs(ref[m] - rest)))
        left = float(np.interp(e + cc.PERIOD - 20e-12, res.t, ref)) - rest
        out.append((cm, code, peak, left))
    return out


def supply(work, hdr, net, vdd):
    """Mean current of one comparator and selector from vdd_tx, clocked at ckcal, and with the
    clock stopped low."""
    lane = cc.Lane([cc.levels(1e-3 * (-1) ** k, 0.36, "cm") for k in range(4)])
    res = cc.run_lanes(work, "supply", hdr, net, vdd, [lane], probes=["i(vtx)"])
    i_tx = -res.probes[0]
    a = cc.T_FIRST + cc.PERIOD
    m = (res.t >= a) & (res.t <= a + 2 * cc.PERIOD)
    clocked = float(np.trapezoid(i_tx[m], res.t[m]) / (res.t[m][-1] - res.t[m][0]))
    L, _ = cc.deck_lines(Path(hdr).resolve(), Path(net).resolve(), vdd, [lane])
    L = [x.replace("PULSE(0 {vdd}", "PULSE(0 0") if x.startswith("vck ") else x for x in L]
    # the SR latch holds its last decision while the clock is stopped: a transient from the held
    # state after the supply ramp, since an operating point settles at the latch's balance
    L += [".control", f"tran 1p 3n 0 {cc.STEP_MAX} uic", "meas tran idle avg i(vtx) from=2n to=3n",
          "quit", ".endc", ".end"]
    deck = Path(work) / "idle.sp"
    deck.write_text("\n".join(L) + "\n")
    log = spice.run(deck, Path(work), timeout_s=cc.RUN_TIMEOUT_S)
    vals = spice.meas_values(log)
    if "idle" not in vals:
        raise spice.SimError("idle supply current not measured")
    vals["idle"] = -vals["idle"]
    return clocked, vals["idle"]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--dir", type=Path, default=None, help="run folder (default build/comparator/block/<corner>)")
    args = ap.parse_args()
    t0 = time.process_time()
    work = (args.dir or ROOT / "build" / "comparator" / "block" / args.corner).resolve()
    hdr, net = spice.header_and_cells(work, args.corner, cc.CELLS)
    vdd = spice.corner_params(args.corner)["vdd"]
    print(f"# comparator block bench, corner {args.corner}, schematic")
    trip, table = decision_time_table(work, hdr, net, vdd)
    print(f"trip_cm036_mv = {trip * 1e3:.3f}")
    for s, t in table.items():
        print(f"decision_time_{str(s).replace('.', 'p')}mv_ps = {t * 1e12:.0f}")
    cms, offs = cc.offset_curve(work, hdr, net, vdd, cms=KICK_CMS, resolution=0.5e-3, ladder=cc.WHOLE)
    for point, o in zip(KICK_CMS, offs):
        print(f"offset_cm{round(point * 1000):03d}_mv = {o * 1e3:.3f}")
    print(f"# kickback on inn behind {cc.LADDER_OHM} ohm and {cc.WIRE['vref']} fF, no decoupling")
    for cm, q_eval, q_reset, peak, left in kickback(work, hdr, net, vdd):
        tag = f"cm{round(cm * 1000):03d}"
        print(f"kick_charge_eval_{tag}_fc = {q_eval * 1e15:.3f}")
        print(f"kick_charge_reset_{tag}_fc = {q_reset * 1e15:.3f}")
        print(f"kick_peak_{tag}_mv = {peak * 1e3:.3f}")
        print(f"kick_left_at_next_edge_{tag}_uv = {left * 1e6:.2f}")
    print("# disturbance of vref on the ladder itself, against its tap")
    for cm, code, peak, left in ladder_kick(work, hdr, net, vdd):
        tag = f"cm{round(cm * 1000):03d}"
        print(f"ladder_kick_code_{tag} = {code}")
        print(f"ladder_kick_peak_{tag}_mv = {peak * 1e3:.3f}")
        print(f"ladder_kick_left_at_next_edge_{tag}_uv = {left * 1e6:.2f}")
    clocked, idle = supply(work, hdr, net, vdd)
    print(f"supply_clocked_ua = {clocked * 1e6:.2f}")
    print(f"supply_idle_na = {idle * 1e9:.2f}")
    cpu = time.process_time() - t0 + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, cmp.ComparatorError) as e:
        print(f"comparator block bench failed: {e}", file=sys.stderr)
        sys.exit(1)
