#!/usr/bin/env python3
"""Block bench of ser21, groups 0 and 2, each into a real mux4.

    python3 benches/blocks/ser21.py [--corner tt]
"""
import sys
from pathlib import Path

import numpy as np

from serializer_common import PRELUDE, PERIOD, T_CK0, EDGE, main, phase_sources, power_uw, run, setup, timing
from pam4tx.junction import junction_params  # noqa: E402 (serializer_common puts the project on sys.path)
from pam4tx.prbs import prbs7_bits  # noqa: E402

NW = 4
T_REL = T_CK0 + 1.5 * PERIOD + 40e-12




def bench(corner: str) -> int:
    work, hdr, net, vdd = setup("ser21", corner, ["clkbuf", "clkdiv", "ser21", "mux4"])
    bits = prbs7_bits(4 * (NW + 1), 0x15).astype(int).reshape(NW + 1, 4)     # per word: da0, db0, da2, db2
    bits[0] = 1 - bits[1]
    r_raw = [T_CK0 + 2 * PERIOD + 2 * PERIOD * k for k in range(NW)]   # raw CK0 rises that make R_k
    L = [f".include {hdr}", f".include {net}", "* ser21 block bench (benches/blocks/ser21.py)",
         *PRELUDE]
    L += phase_sources()
    L += [f"Vrst rstb_src 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + EDGE:.4e} {{vdd}})", "Rrst rstb_src rstb 200",
          "xdiv ckb0 ckb180 rstb ck2g ck2g_b sel23 ck1g vdd_bench 0 clkdiv",
          "Cl_ck2g ck2g 0 {(16f+3f+24f)*cap_scale}   ; wire, logic, ~330 gate fins of 22 other ser21 (stand-in)",
          "Cl_ck2g_b ck2g_b 0 {(16f+14.5f)*cap_scale}   ; ~200 gate fins",
          "Cl_sel23 sel23 0 {(8f+9.6f)*cap_scale}   ; ~130 gate fins",
          "Cl_ck1g ck1g 0 {3f*cap_scale}"]
    for k in range(4):
        L.append(f"Cw{k} ckb{(0, 90, 180, 270)[k]} 0 {{20f*cap_scale}}")
    names = ["da0", "db0", "da2", "db2"]
    for j, n in enumerate(names):
        v = 1 - bits[0, j]
        pts = [(0.0, v)]
        for k in range(1, NW + 1):
            tl = r_raw[k - 1] + 100e-12
            nv = 1 - bits[k, j]
            pts += [(tl - EDGE / 2, v), (tl + EDGE / 2, nv)]
            v = nv
        pts.append((10e-9, v))
        L.append(f"V{n} s{n} 0 PWL(" + " ".join(f"{a:.4e} {{{b}*vdd}}" for a, b in pts) + ")")
        L.append(f"Np{n} {n} s{n} vdd_bench vdd_bench pmos_lvt l=20n nfin=3 {junction_params(3)}")
        L.append(f"Nn{n} {n} s{n} 0 0 nmos_lvt l=20n nfin=3 {junction_params(3)}")
        L.append(f"Cw{n} {n} 0 {{6f*cap_scale}}")
    L += ["xg0 da0 db0 ck2g ck2g_b ck2g ckb180 q0 vdd_tx 0 ser21",
          "xg2 da2 db2 ck2g ck2g_b sel23 ckb0 q2 vdd_tx 0 ser21",
          "Cq0 q0 0 {2f*cap_scale}", "Cq2 q2 0 {2f*cap_scale}",
          "Vlo lo 0 0",
          "xm q0 lo q2 lo ckb0 ckb90 ckb180 ckb270 y vdd_bench 0 mux4", "Cy y 0 {45f*cap_scale}"]
    t_stop = r_raw[-1] + 3 * PERIOD + 100e-12
    vec = ["v(ck2g)", "v(sel23)", "v(ckb0)", "v(ckb180)", "v(da0)", "v(db0)", "v(da2)", "v(db2)",
           "v(xg0.b2)", "v(xg0.x)", "v(xg2.b2)", "v(xg2.x)", "v(q0)", "v(q2)",
           "v(xg0.a1)", "v(xg0.b1)", "i(vtx)"]
    t, ys = run(work, "ser21", L, t_stop, vec)
    w = dict(zip([v[2:-1] for v in vec[:-1]] + ["ivtx"], ys))
    cr = lambda n, d="both": timing.crossings(t, w[n], vdd / 2, d)
    r = cr("ck2g", "rise"); r = r[r > T_REL]
    if r.size < NW:
        raise timing.TimingError("too few ck2g edges")
    win_c = (r[0] + 100e-12, t_stop)
    win_r = (r[1] - 200e-12, t_stop)
    inside = lambda x, wdw: x[(x >= wdw[0]) & (x <= wdw[1])]
    els = []
    for g, sel, ckret in (("0", "ck2g", "ckb180"), ("2", "sel23", "ckb0")):
        els += [timing.Element(f"g{g}.capture_da", inside(cr("ck2g", "fall"), win_c), cr(f"da{g}")),
                timing.Element(f"g{g}.capture_db", inside(cr("ck2g", "fall"), win_c), cr(f"db{g}")),
                timing.Element(f"g{g}.retime_db", inside(cr("ck2g", "rise"), win_r), cr(f"xg{g}.b2")),
                timing.Element(f"g{g}.select", inside(cr(ckret, "rise"), win_r), cr(sel)),
                timing.Element(f"g{g}.retime", inside(cr(ckret, "rise"), win_r), cr(f"xg{g}.x"))]
    least, _ = timing.worst(els)
    print(f"# {Path(__file__).stem} block bench, corner {corner}, schematic")
    for g, ckret in (("0", "ckb180"), ("2", "ckb0")):
        ck = inside(cr(ckret, "rise"), win_r)
        qr = cr(f"q{g}", "rise"); qf = cr(f"q{g}", "fall")
        dr = timing.delays_after(qr[qr > ck[0]], ck); df = timing.delays_after(qf[qf > ck[0]], ck)
        if max(np.max(dr), np.max(df)) > 100e-12:
            raise timing.TimingError(f"q of group {g} moves away from its retime edge")
        print(f"ser21_g{g}_tcq_rise_ps = {np.median(dr) * 1e12:.1f}")
        print(f"ser21_g{g}_tcq_fall_ps = {np.median(df) * 1e12:.1f}")
        print(f"ser21_g{g}_tcq_spread_ps = {(max(np.max(dr), np.max(df)) - min(np.min(dr), np.min(df))) * 1e12:.2f}")
    # dynamic nodes: largest distance from the nearer rail while the node holds, from 30 ps after
    # the closing edge to 25 ps before the (50 %) opening edge, whose slope starts conduction
    # earlier: leakage droop and coupling together
    fall2, rise2 = cr("ck2g", "fall"), cr("ck2g", "rise")
    s_r, s_f = cr("sel23", "rise"), cr("sel23", "fall")

    def windows(closes, opens):
        out = []
        for c in closes:
            later = opens[opens > c]
            if later.size and c > r[0]:
                out.append((c + 30e-12, later[0] - 25e-12))
        return out

    def droop(node, wins):
        v = w[node]
        worst_v = 0.0
        for a, b in wins:
            sel = (t >= a) & (t <= b)
            if np.count_nonzero(sel) < 3:
                continue
            worst_v = max(worst_v, float(np.max(np.minimum(np.abs(v[sel]), np.abs(vdd - v[sel])))))
        return worst_v

    hold_low = windows(fall2, rise2)          # a1, b1 hold while ck2g is low
    hold_high = windows(rise2, fall2)         # b2 holds while ck2g is high
    hold_x = windows(rise2, s_r) + windows(fall2, s_f)   # group 2's select node: both legs off
    if not (hold_low and hold_high and hold_x):
        raise timing.TimingError("no hold window for the dynamic nodes")
    dd = {"a1": droop("xg0.a1", hold_low), "b1": droop("xg0.b1", hold_low),
          "b2": droop("xg0.b2", hold_high), "x(g2)": droop("xg2.x", hold_x)}
    for k, v in dd.items():
        print(f"ser21_hold_{k.replace('(', '_').replace(')', '')}_dev_mv = {v * 1e3:.1f}")
    print(f"ser21_margin_min_ps = {least.least * 1e12:.1f}")
    print(f"# worst element: {least.name}")
    print(f"ser21_power_uw_each = {power_uw(t, w['ivtx'], vdd, r[1], r[1] + 4 * PERIOD) / 2:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(bench))
