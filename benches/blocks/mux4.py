#!/usr/bin/env python3
"""Block bench of mux4, a main and a pre/post stream into their stated loads.

    python3 benches/blocks/mux4.py [--corner tt] [--stream-loads]
"""
import sys
from pathlib import Path

import numpy as np

from serializer_common import (PRELUDE, PERIOD, ROOT, T_CK0, UI, EDGE, main, phase_sources, power_uw, run, setup,
                               edge_time, spice, timing)
from pam4tx.junction import junction_params  # noqa: E402 (serializer_common puts the project on sys.path)
from pam4tx.prbs import prbs7_bits  # noqa: E402
import driver_common as dc  # noqa: E402

NSYM = 48
STREAMS = ("prem", "prel", "mainm", "mainl", "postm", "postl")
# the driver's own stream wires (circuits/top/driver.tcl), fF before cap_scale and wire_scale
WIRE_FF = {"main": 8.0, "prepost": 6.0}
# predrv and trim inputs of both sides on one stream, fF (Floorplan and wire loads): gate capacitance,
# which follows the device models and not cap_scale, so the largest of the five corners
PREDRV_FF = {"main": 19.0, "prepost": 5.0}
# driver settings whose selects load each stream most, as FFE codes (pre, post) and trim (ti, to): every
# unit and trim segment on main MSB, every trim segment on main LSB, every pre and post unit on its tap
LOAD_CASES = {"msb": ((0, 0), (0, 0)), "lsb": ((0, 0), (-16, 16)), "taps": ((10, 18), (0, 0))}
# impedance code of every leg in the load cases
LOAD_CODE = 28
LOAD_SPAN = 100e-12
# clock-to-y is looked for in [25, 87.5) ps: 5 gates take at least 25 ps, and 64 ps at ss_hot
MUX_DELAY_MIN = 25e-12


def case_pins(drv: Path, vdd: float, case: str) -> dict[str, float]:
    """The control pins of one load case: its FFE and trim codes (both sides), impedance code LOAD_CODE."""
    ffe, trim = LOAD_CASES[case]
    codes = {k: LOAD_CODE for k in ("pu_p", "pd_p", "pu_n", "pd_n")}
    return dc.pin_levels(drv, vdd, codes, {"p": trim, "n": trim}, ffe)


def stream_load_deck(work: Path, hdr: Path, net: Path, vdd: float) -> tuple[str, dict]:
    """A copy of the driver netlist for each case, its control pins held through 1 kOhm and its six
    streams stepped one after another through 100 ohm."""
    L = [f".include {hdr}", f".include {net}", "* stream loads of the driver (benches/blocks/mux4.py)",
         "Vtx vdd_tx 0 {vdd}", "Vmid mid 0 {vdd/2}"]
    try:
        drv = dc.netlist(work / "driver.sp")
    except RuntimeError as e:
        raise spice.SimError(str(e)) from e
    controls = dc.ffe_ports(drv) + dc.code_ports(drv) + dc.trim_ports(drv)
    times = {}
    for case in LOAD_CASES:
        out = work / f"driver_{case}.sp"
        text = drv.read_text().replace(".subckt driver ", f".subckt driver_{case} ")
        out.write_text(text.replace(".ends driver", f".ends driver_{case}"))
        L.append(f".include {out}")
        try:
            pins = case_pins(drv, vdd, case)
        except ValueError as e:
            raise spice.SimError(f"load case {case}: {e}") from e
        for c in controls:
            L.append(f"Vc_{c}_{case} cs_{c}_{case} 0 {pins[c]:.6g}")
            L.append(f"Rc_{c}_{case} cs_{c}_{case} {c}_{case} 1k")
        nets = " ".join(f"{s}_{case}" for s in STREAMS)
        ctl = " ".join(f"{c}_{case}" for c in controls)
        L.append(f"Xd_{case} {nets} padp_{case} padn_{case} {ctl} vdd_tx vdd_tx 0 driver_{case}")
        for side in ("p", "n"):
            L.append(f"Rt{side}_{case} pad{side}_{case} mid 50")
        for k, s in enumerate(STREAMS):
            rise = 200e-12 + 100e-12 * k
            fall = rise + 700e-12
            times[(case, s)] = (rise, fall)
            L.append(f"Vs_{s}_{case} src_{s}_{case} 0 PWL(0 0 {rise:.4e} 0 {rise + EDGE:.4e} {{vdd}} "
                     f"{fall:.4e} {{vdd}} {fall + EDGE:.4e} 0)")
            L.append(f"Rs_{s}_{case} src_{s}_{case} {s}_{case} 100")
    return "\n".join(L), times


def stream_loads(corner: str) -> dict[str, float]:
    """Largest charge each stream takes from its source on an edge, over the swing, less the driver's
    own wire: the predrv and trim inputs of both sides (fF), the larger of MSB and LSB, pre and post."""
    work = (ROOT / "build" / "blocks" / "mux4" / corner / "loads").resolve()
    hdr, net = spice.header_and_cells(work, corner, cells=dc.CELLS)
    par = spice.corner_params(corner)
    text, times = stream_load_deck(work, Path(hdr).resolve(), Path(net).resolve(), par["vdd"])
    vec = [f"i(vs_{s}_{case})" for case, s in times]
    t_stop = max(f for _, f in times.values()) + LOAD_SPAN + 50e-12
    deck = work / "loads.sp"
    deck.write_text(text + "\n" + "\n".join([".control", f"tran 1p {t_stop:.4e} 0 1p",
                                                f"wrdata loads.dat {' '.join(vec)}", "quit", ".endc", ".end"]) + "\n")
    spice.run(deck, work)
    t, ys = spice.read_wrdata(work / "loads.dat", ncols=len(vec))
    out = {"main": 0.0, "prepost": 0.0}
    for ((case, s), (rise, fall)), i in zip(times.items(), ys):
        kind = "main" if s.startswith("main") else "prepost"
        c = timing.switched_capacitance(t, -i, par["vdd"], [rise], [fall], LOAD_SPAN)
        wire = WIRE_FF[kind] * 1e-15 * par["cap_scale"] * par["wire_scale"]
        out[kind] = max(out[kind], (c - wire) * 1e15)
    return out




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
        L.append(f"Ndp{i} d{i} ds{i} vdd_bench vdd_bench pmos_lvt l=20n nfin=3 {junction_params(3)}")
        L.append(f"Ndn{i} d{i} ds{i} 0 0 nmos_lvt l=20n nfin=2 {junction_params(2)}")
        L.append(f"Cd{i} d{i} 0 {{2f*cap_scale}}")
    L += ["xmain d0 d1 d2 d3 ckb0 ckb90 ckb180 ckb270 ymain vdd_tx 0 mux4 drive=1",
          f"Cwmain ymain 0 {{{WIRE_FF['main']:g}f*cap_scale*wire_scale}}   ; the driver's stream wire",
          f"Cmain ymain 0 {PREDRV_FF['main']:g}f   ; predrv and trim inputs (stand-in, gate capacitance)",
          "xpp d0 d1 d2 d3 ckb0 ckb90 ckb180 ckb270 ypp vdd_tx 0 mux4 drive=0.5",
          f"Cwpp ypp 0 {{{WIRE_FF['prepost']:g}f*cap_scale*wire_scale}}",
          f"Cpp ypp 0 {PREDRV_FF['prepost']:g}f"]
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
        d = timing.delays_after(ye, allr, least=MUX_DELAY_MIN)
        tmux = float(np.median(d))
        got = timing.sample_bits(t, y, t0 + np.arange(NSYM) * UI + tmux + UI / 2, vdd / 2)
        order = int(np.array_equal(got, bits))
        ok &= bool(order)
        tr = edge_time(t[t > t0], y[t > t0], vdd, "rise")
        tf = edge_time(t[t > t0], y[t > t0], vdd, "fall")
        yr = timing.crossings(t, y, vdd / 2, "rise"); yr = yr[yr > t0]
        yf = timing.crossings(t, y, vdd / 2, "fall"); yf = yf[yf > t0]
        dr = timing.delays_after(yr, allr, least=MUX_DELAY_MIN); df = timing.delays_after(yf, allr, least=MUX_DELAY_MIN)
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


def print_stream_loads(corner: str) -> int:
    loads = stream_loads(corner)
    print(f"# {Path(__file__).stem} --stream-loads, corner {corner}, schematic")
    for kind in ("main", "prepost"):
        print(f"mux4_stream_load_{kind}_ff = {loads[kind]:.2f}   (predrv and trim inputs, both sides; "
              f"stand-in {PREDRV_FF[kind]:g})")
    return 0 if all(loads[k] <= PREDRV_FF[k] for k in loads) else 1


if __name__ == "__main__":
    sys.exit(main(bench, {"--stream-loads": ("measure the predrv inputs on each stream instead",
                                             print_stream_loads)}))
