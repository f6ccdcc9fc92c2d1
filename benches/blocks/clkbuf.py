#!/usr/bin/env python3
"""Block bench of clkbuf, the CK0 buffer with its real loads.

    python3 benches/blocks/clkbuf.py [--corner tt]
"""
import sys
from pathlib import Path

import numpy as np

from serializer_common import PRELUDE, PERIOD, T_CK0, main, phase_sources, power_uw, run, setup, edge_time, timing


def bench(corner: str) -> int:
    work, hdr, net, vdd = setup("clkbuf", corner, ["clkbuf", "clkdiv", "ser21", "mux4"])
    L = [f".include {hdr}", f".include {net}", "* clkbuf block bench (benches/blocks/clkbuf.py)"]
    L += [*PRELUDE]
    L += [l for l in phase_sources() if not l.startswith("xcb0 ")]
    L += ["xdut ck0 ckb0 vdd_tx 0 clkbuf", "Cw ckb0 0 {12f*cap_scale}"]
    for k in range(6):
        L.append(f"xm{k} lo hi lo hi ckb0 ckb90 ckb180 ckb270 y{k} vdd_bench 0 mux4")
        L.append(f"Cy{k} y{k} 0 {{20f*cap_scale}}")
        L.append(f"xs{k} lo hi lo hi lo ckb0 q{k} vdd_bench 0 ser21")
    L += ["Vlo lo 0 0", "Rhi vdd_bench hi 100",
          "Vrst rstb_src 0 PWL(0 0 300p 0 315p {vdd})", "Rrst rstb_src rstb 200",
          "xdiv ckb0 ckb180 rstb c2 c2b s23 c1 vdd_bench 0 clkdiv",
          "Cc2 c2 0 30f", "Cc2b c2b 0 30f", "Cs23 s23 0 13f"]
    t, (vin, vout, i) = run(work, "clkbuf", L, 1.2e-9, ["v(ck0)", "v(ckb0)", "i(vtx)"])
    tr = edge_time(t, vout, vdd, "rise")
    tf = edge_time(t, vout, vdd, "fall")
    rin = timing.crossings(t, vin, vdd / 2, "rise")
    rout = timing.crossings(t, vout, vdd / 2, "rise")
    fin = timing.crossings(t, vin, vdd / 2, "fall")
    fout = timing.crossings(t, vout, vdd / 2, "fall")
    drise = timing.delays_after(rout[rout > 0.4e-9], rin)
    dfall = timing.delays_after(fout[fout > 0.4e-9], fin)
    if np.max(drise) > PERIOD / 4 or np.max(dfall) > PERIOD / 4:
        raise timing.TimingError("out does not follow in (polarity or delay)")
    p = power_uw(t, i, vdd, T_CK0 + 2 * PERIOD, T_CK0 + 4 * PERIOD)
    print(f"# {Path(__file__).stem} block bench, corner {corner}, schematic")
    print(f"clkbuf_rise_20_80_ps = {np.max(tr[1:]) * 1e12:.1f}")
    print(f"clkbuf_fall_20_80_ps = {np.max(tf[1:]) * 1e12:.1f}")
    print(f"clkbuf_delay_rise_ps = {np.median(drise) * 1e12:.1f}")
    print(f"clkbuf_delay_fall_ps = {np.median(dfall) * 1e12:.1f}")
    print(f"clkbuf_power_uw = {p:.0f}")
    ok = max(np.max(tr[1:]), np.max(tf[1:])) <= 15e-12
    print(f"clkbuf_edge_ok = {int(ok)}")
    high = timing.delays_after(fout[fout > 0.4e-9], rout)
    print(f"clkbuf_duty_cycle_pct = {100 * np.median(high) / PERIOD:.2f}")
    print(f"clkbuf_dcd_ps = {(np.median(dfall) - np.median(drise)) * 1e12:.2f}   "
          "(delay of the falling edge less that of the rising edge)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(bench))
