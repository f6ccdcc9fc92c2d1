#!/usr/bin/env python3
"""Block bench of the impedance replica at a corner (default tt): node A and node B against their
codes, the crossing codes, the replica's dc resistance there, and the driver's small-signal output
impedance at those codes with its error from 50 ohm; with --seeds, the replica's spread over the
named mismatch seeds.

    python3 benches/blocks/replica_block.py [--corner tt] [--seeds]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calref_common as cc  # noqa: E402
from calref_common import ROOT  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import driver_block  # noqa: E402
from pam4tx import calref, mismatch, spice  # noqa: E402

UNITS = 60
Z_TARGET = 50.0


def cpu_seconds() -> float:
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def resistances(curves: dict, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    return calref.replica_resistances(curves["node_a_v"], curves["node_b_v"], curves["rext_ohm"],
                                      curves["node_b_pu_code"], vdd)


def bench(corner: str, seeds: bool, folder: Path | None = None) -> int:
    work = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "calref" / "replica" / corner).resolve()
    env = spice.signoff_env()
    params = env if env else spice.corner_params(corner)
    vdd, rext_scale = params["vdd"], params["rext_scale"]
    hdr, net = (Path(p).resolve() for p in spice.header_and_cells(work, corner, cells=["replica"]))

    t0 = cpu_seconds()
    curves = cc.replica_curves(work / "curves", hdr, net, vdd, rext_scale)
    t_curves = cpu_seconds() - t0
    pu, pd = cc.crossing_codes(curves, vdd)
    nr = curves["nr"]
    va, vb = curves["node_a_v"], curves["node_b_v"]
    r_pu, r_pd = resistances(curves, vdd)
    z_pu, z_pd = r_pu * nr / UNITS, r_pd * nr / UNITS

    print(f"# replica block bench, corner {corner}, schematic")
    print(f"replica_nr = {nr}")
    print(f"rext_ohm = {curves['rext_ohm']:.2f}")
    print(f"node_a_code0_v = {va[0]:.5f}")
    print(f"node_a_code63_v = {va[-1]:.5f}")
    print(f"node_b_code0_v = {vb[0]:.5f}")
    print(f"node_b_code63_v = {vb[-1]:.5f}")
    print(f"crossing_pu_code = {pu}")
    print(f"crossing_pd_code = {pd}")
    print(f"crossing_pu_fraction = {calref.crossing(va, vdd / 2):.3f}")
    print(f"crossing_pd_fraction = {calref.crossing(vb, va[pu]):.3f}")
    print(f"node_a_at_crossing_v = {va[pu]:.5f}")
    print(f"node_b_at_crossing_v = {vb[pd]:.5f}")
    print(f"replica_z_pu_ohm = {z_pu[pu]:.3f}")
    print(f"replica_z_pd_ohm = {z_pd[pd]:.3f}")
    step_pu = max(abs(z_pu[c] / z_pu[pu] - 1) for c in (pu - 1, pu + 1) if 0 <= c < 64)
    step_pd = max(abs(z_pd[c] / z_pd[pd] - 1) for c in (pd - 1, pd + 1) if 0 <= c < 64)
    print(f"replica_step_pu_pct = {100 * step_pu:.3f}")
    print(f"replica_step_pd_pct = {100 * step_pd:.3f}")
    print(f"replica_current_a_ua = {1e6 * va[pu] / curves['rext_ohm']:.1f}")
    print(f"replica_current_b_ua = {1e6 * (vdd - vb[pd]) / r_pu[curves['node_b_pu_code']]:.1f}")
    print(f"curves_cpu_seconds = {t_curves:.1f}")

    drv = driver_block.Bench(corner, work / "driver")
    z_at_pu = drv.z_at_code(pu)
    z_at_pd = z_at_pu if pd == pu else drv.z_at_code(pd)
    zd = {"pu_p": z_at_pu["pu_p"], "pu_n": z_at_pu["pu_n"], "pd_p": z_at_pd["pd_p"], "pd_n": z_at_pd["pd_n"]}
    print(f"driver_z_pu_code = {pu}")
    print(f"driver_z_pd_code = {pd}")
    for k, z in zd.items():
        rep = z_pu[pu] if k.startswith("pu") else z_pd[pd]
        print(f"driver_z_{k}_ohm = {z:.3f}")
        print(f"driver_z_{k}_error_pct = {100 * (z / Z_TARGET - 1):+.3f}")
        print(f"driver_z_{k}_against_replica_pct = {100 * (z / rep - 1):+.3f}")
    worst = max(abs(z / Z_TARGET - 1) for z in zd.values())
    print(f"driver_z_error_max_pct = {100 * worst:.3f}")
    dcss = max(abs(zd[k] / (z_pu[pu] if k.startswith("pu") else z_pd[pd]) - 1) for k in zd)
    print(f"driver_z_against_replica_max_pct = {100 * dcss:.3f}")

    if seeds:
        dev = []
        for s in mismatch.SEEDS:
            c = cc.replica_curves(work / f"seed_{s}", hdr, net, vdd, rext_scale, seed=s)
            spu, spd = cc.crossing_codes(c, vdd)
            s_pu, s_pd = resistances(c, vdd)
            d_pu = 100 * (s_pu[pu] / r_pu[pu] - 1)
            d_pd = 100 * (s_pd[pd] / r_pd[pd] - 1)
            dev.append((d_pu, d_pd))
            print(f"seed_{s}_crossing = {spu} {spd}")
            print(f"seed_{s}_pu_shift_pct = {d_pu:+.3f}")
            print(f"seed_{s}_pd_shift_pct = {d_pd:+.3f}")
        dev = np.array(dev)
        print(f"seed_pu_shift_rms_pct = {np.sqrt(np.mean(dev[:, 0] ** 2)):.3f}")
        print(f"seed_pd_shift_rms_pct = {np.sqrt(np.mean(dev[:, 1] ** 2)):.3f}")
        print(f"seed_shift_max_pct = {np.max(np.abs(dev)):.3f}")
    print(f"bench_cpu_seconds = {cpu_seconds() - t0:.0f}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seeds", action="store_true", help="also the replica over the named mismatch seeds")
    ap.add_argument("--dir", type=Path, default=None, help="run folder (default build/calref/replica/<corner>)")
    a = ap.parse_args(argv)
    env = spice.signoff_env()
    corner = env["corner"] if env else a.corner
    try:
        return bench(corner, a.seeds, a.dir)
    except (spice.SimError, calref.CurveError, ValueError, RuntimeError) as e:
        print(f"replica_block: FAILED: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
