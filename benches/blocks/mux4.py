#!/usr/bin/env python3
"""Block bench of mux4 at a corner (default tt).

Two mux4 on vdd_tx: drive 1 into 37 fF (predrv inputs, stand-in) + 8 fF wire (a main stream) and
drive 0.5 into 14 fF + 6 fF (pre/post). Phases: raw PULSE (15 ps edges, 50 ohm) through clkbuf.
Data: PRBS7 from PWL sources through one transistor inverter each (the ser21 output stand-in),
changing 125 ps before each input's window, as the ser21 retime does.
Prints the output edges (20-80 %), the clock-to-y delay and its data-dependent spread over all
edges of both outputs (rise and fall, every branch, every preceding bit), the slot order and power.
"""
import sys
from pathlib import Path

import numpy as np

from serializer_common import PRELUDE, PERIOD, T_CK0, UI, EDGE, main, phase_sources, power_uw, run, setup, edge_time, timing
from pam4tx.prbs import prbs7_bits  # noqa: E402 (serializer_common puts the project on sys.path)

NSYM = 48




def bench(corner: str) -> int:
    work, hdr, net, vdd = setup("mux4", corner, ["clkbuf", "mux4"])
    bits = prbs7_bits(NSYM, 0x3C).astype(int)
    t_first = T_CK0 + 3 * PERIOD          # CK0 rise (raw) of symbol 0
    L = [f".include {hdr}", f".include {net}", "* mux4 block bench (benches/blocks/mux4.py)",
         *PRELUDE]
    L += phase_sources()
    for k in range(4):
        L.append(f"Cw{k} ckb{(0, 90, 180, 270)[k]} 0 {{12f*cap_scale}}")
    for i in range(4):
        v = 1 - bits[i]
        pts = [(0.0, v)]
        for n in range(i, NSYM, 4):
            tc = t_first + n * UI - 125e-12 + 20e-12       # retime edge + its clock-to-q
            nv = 1 - bits[n]
            pts += [(tc - EDGE / 2, v), (tc + EDGE / 2, nv)]
            v = nv
        pts.append((t_first + NSYM * UI + 1e-9, v))
        L.append(f"Vd{i} ds{i} 0 PWL(" + " ".join(f"{a:.4e} {{{b}*vdd}}" for a, b in pts) + ")")
        L.append(f"Ndp{i} d{i} ds{i} vdd_bench vdd_bench pmos_lvt l=20n nfin=3")
        L.append(f"Ndn{i} d{i} ds{i} 0 0 nmos_lvt l=20n nfin=2")
        L.append(f"Cd{i} d{i} 0 {{2f*cap_scale}}")
    L += ["xmain d0 d1 d2 d3 ckb0 ckb90 ckb180 ckb270 ymain vdd_tx 0 mux4 drive=1",
          "Cmain ymain 0 {(37f+8f)*cap_scale}   ; predrv inputs (stand-in) + wire",
          "xpp d0 d1 d2 d3 ckb0 ckb90 ckb180 ckb270 ypp vdd_tx 0 mux4 drive=0.5",
          "Cpp ypp 0 {(14f+6f)*cap_scale}   ; predrv inputs (stand-in) + wire"]
    t_stop = t_first + NSYM * UI + 150e-12
    vec = ["v(ymain)", "v(ypp)", "v(ckb0)", "v(ckb90)", "v(ckb180)", "v(ckb270)", "i(vtx)"]
    t, ys = run(work, "mux4", L, t_stop, vec)
    ymain, ypp, c0, c90, c180, c270, i = ys
    rises = [timing.crossings(t, c, vdd / 2, "rise") for c in (c0, c90, c180, c270)]
    allr = np.sort(np.concatenate(rises))
    t0 = float(rises[0][rises[0] > t_first - 30e-12][0])
    print(f"# {Path(__file__).stem} block bench, corner {corner}, schematic")
    ok = True
    for name, y in (("main", ymain), ("prepost", ypp)):
        ye = timing.crossings(t, y, vdd / 2)
        ye = ye[ye > t0]
        d = timing.delays_after(ye, allr, least=15e-12)
        tmux = float(np.median(d))
        got = timing.sample_bits(t, y, t0 + np.arange(NSYM) * UI + tmux + UI / 2, vdd / 2)
        order = int(np.array_equal(got, bits))
        ok &= bool(order)
        tr = edge_time(t[t > t0], y[t > t0], vdd, "rise")
        tf = edge_time(t[t > t0], y[t > t0], vdd, "fall")
        yr = timing.crossings(t, y, vdd / 2, "rise"); yr = yr[yr > t0]
        yf = timing.crossings(t, y, vdd / 2, "fall"); yf = yf[yf > t0]
        dr = timing.delays_after(yr, allr, least=15e-12); df = timing.delays_after(yf, allr, least=15e-12)
        print(f"mux4_{name}_slot_order_ok = {order}")
        print(f"mux4_{name}_rise_20_80_ps = {np.max(tr) * 1e12:.1f}")
        print(f"mux4_{name}_fall_20_80_ps = {np.max(tf) * 1e12:.1f}")
        print(f"mux4_{name}_delay_ps = {tmux * 1e12:.1f}")
        print(f"mux4_{name}_delay_rise_fall_ps = {np.median(dr) * 1e12:.1f} {np.median(df) * 1e12:.1f}")
        print(f"mux4_{name}_ddj_ps = {(np.max(d) - np.min(d)) * 1e12:.2f}   "
              "(max - min of clock-to-y over every edge: rise/fall, branch, preceding bits)")
    p = power_uw(t, i, vdd, t0, t0 + 8 * PERIOD) / 2
    print(f"mux4_power_uw_each = {p:.0f}   (mean of the two, PRBS)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(bench))
