#!/usr/bin/env python3
"""Block bench of clkdiv with its 24 ser21 and the floorplan's wires.

    python3 benches/blocks/clkdiv.py [--corner tt]
"""
import sys
from pathlib import Path

import numpy as np

from serializer_common import PRELUDE, PERIOD, T_CK0, EDGE, main, phase_sources, power_uw, run, setup, edge_time, timing

T_REL = T_CK0 + 1.5 * PERIOD + 40e-12


def bench(corner: str) -> int:
    work, hdr, net, vdd = setup("clkdiv", corner, ["clkbuf", "clkdiv", "ser21"])
    L = [f".include {hdr}", f".include {net}", "* clkdiv block bench (benches/blocks/clkdiv.py)",
         *PRELUDE]
    L += phase_sources()
    L += [f"Vrst rstb_src 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + EDGE:.4e} {{vdd}})", "Rrst rstb_src rstb 200",
          "xdut ckb0 ckb180 rstb ck2g ck2g_b sel23 ck1g vdd_tx 0 clkdiv",
          "Cw1 ck2g 0 {(16f+3f)*cap_scale}", "Cw2 ck2g_b 0 {16f*cap_scale}",
          "Cw3 sel23 0 {8f*cap_scale}", "Cw4 ck1g 0 {3f*cap_scale}", "Vlo lo 0 0"]
    for k in range(24):
        sel = "ck2g" if k % 4 < 2 else "sel23"
        ckr = ("ckb180", "ckb270", "ckb0", "ckb90")[k % 4]
        L.append(f"xs{k} lo lo ck2g ck2g_b {sel} {ckr} q{k} vdd_bench 0 ser21")
    t_stop = T_REL + 7 * PERIOD
    vec = ["v(ckb0)", "v(ckb180)", "v(ck2g)", "v(ck2g_b)", "v(sel23)", "v(ck1g)", "v(rstb)", "i(vtx)"]
    t, ys = run(work, "clkdiv", L, t_stop, vec)
    ckb0, ckb180, ck2g, ck2gb, sel23, ck1g, rstb, i = ys
    cr = lambda v, d: timing.crossings(t, v, vdd / 2, d)
    rel = float(cr(rstb, "rise")[0])
    before = (t > 200e-12) & (t < rel)
    reset_ok = bool(np.all(ck2g[before] < 0.1 * vdd) and np.all(ck1g[before] < 0.1 * vdd))
    r0 = cr(ckb0, "rise")
    first_ck0 = float(r0[r0 > rel][0])
    r2 = cr(ck2g, "rise")
    first_r = float(r2[r2 > rel][0])
    f2 = cr(ck2g, "fall"); f2 = f2[f2 > first_r]
    first_ok = 0 < first_r - first_ck0 < 100e-12
    r1 = cr(ck1g, "rise")
    ck1_ok = r1.size > 0 and 0 < r1[0] - first_r < 100e-12
    tdr = timing.delays_after(r2[r2 > rel], r0)
    tdf = timing.delays_after(f2, r0)
    rb = cr(ck2gb, "fall"); rb = rb[rb > rel]
    skew = float(np.median(rb[:tdr.size] - r2[r2 > rel][:rb.size][:tdr.size])) if rb.size else np.nan
    s23 = cr(sel23, "both"); s23 = s23[s23 > first_r]
    ds23 = timing.delays_after(s23, cr(ckb180, "rise"))
    d1 = timing.delays_after(r1, r2)
    edg = edge_time(t[t > rel], ck2g[t > rel], vdd, "rise")
    period_ok = np.allclose(np.diff(r2[r2 > rel]), 2 * PERIOD, atol=2e-12)
    print(f"# {Path(__file__).stem} block bench, corner {corner}, schematic")
    print(f"clkdiv_reset_ok = {int(reset_ok and first_ok and ck1_ok and period_ok)}")
    print(f"t_div_rise_ps = {np.median(tdr) * 1e12:.1f}")
    print(f"t_div_fall_ps = {np.median(tdf) * 1e12:.1f}")
    print(f"ck2g_b_after_ck2g_ps = {skew * 1e12:.1f}   (ck2g_b fall - ck2g rise, median)")
    print(f"sel23_after_ck180_ps = {np.median(ds23) * 1e12:.1f}")
    print(f"ck1g_after_ck2g_ps = {np.median(d1) * 1e12:.1f}")
    print(f"ck2g_rise_20_80_ps = {np.max(edg) * 1e12:.1f}")
    print(f"clkdiv_power_uw = {power_uw(t, i, vdd, first_r, first_r + 4 * PERIOD):.0f}")
    return 0 if (reset_ok and first_ok and ck1_ok and period_ok) else 1


if __name__ == "__main__":
    sys.exit(main(bench))
