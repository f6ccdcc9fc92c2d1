#!/usr/bin/env python3
"""Block bench of the selector at one corner: on-resistance at the input levels, off-state
capacitance on each pad at 1 and 8 GHz, leakage in mission mode, and settling of cin after a
select change."""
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

NODES = ("node_a", "node_b", "padp", "padn")
LEVELS = (0.10, 0.175, 0.292, 0.408, 0.525, 0.62)
PROBE_A = 1e-6
# source impedance of each node, for what its leakage moves it by: the pads see 25 ohm (50 ohm far
# end against the driver's 50 ohm); the replica nodes are taken at 1 kohm, above R_ext
NODE_OHM = {"node_a": 1000.0, "node_b": 1000.0, "padp": 25.0, "padn": 25.0}


def on_resistance(work, hdr, net, vdd):
    out = {}
    for k, node in enumerate(NODES):
        L = [f"* selector on-resistance, {node} selected"] + cc.selector_deck(hdr, net, k)
        for other in NODES:
            L.append(f"v_{other} {other} 0 {{vdd/2}}")
        L.append(f"iprobe cin 0 {PROBE_A}")
        L += [".control", f"dc v_{node} {LEVELS[0]} {LEVELS[-1]} 0.001",
              f"wrdata ron_{node}.dat v(cin) v({node})", "quit", ".endc", ".end"]
        deck = Path(work) / f"ron_{node}.sp"
        deck.write_text("\n".join(L) + "\n")
        spice.run(deck, Path(work), timeout_s=cc.RUN_TIMEOUT_S)
        x, (vcin, vnode) = spice.read_wrdata(Path(work) / f"ron_{node}.dat", ncols=2)
        r = (vnode - vcin) / PROBE_A
        out[node] = [float(np.interp(v, x, r)) for v in LEVELS]
    return out


def leakage(work, hdr, net, vdd):
    """Current each node sends into the selector with every select low, cin at the far end of the
    range from it (the worst drop across the off switch)."""
    L = ["* selector leakage, every select low"] + cc.selector_deck(hdr, net, None)
    L += [f"v_{n} {n} 0 {LEVELS[-1] if n in ('node_a', 'padp') else LEVELS[0]}" for n in NODES]
    L += ["vcin cin_src 0 {vdd/2}", "rcin cin_src cin 1e9",
          ".control", "op"] + [f"let leak_{n} = i(v_{n})" for n in NODES]
    L += [f"print leak_{n}" for n in NODES] + ["quit", ".endc", ".end"]
    deck = Path(work) / "leak.sp"
    deck.write_text("\n".join(L) + "\n")
    log = spice.run(deck, Path(work), timeout_s=cc.RUN_TIMEOUT_S)
    vals = spice.meas_values(log)
    out = {}
    for n in NODES:
        key = f"leak_{n}"
        if key not in vals:
            raise spice.SimError(f"leakage of {n} not printed")
        out[n] = -vals[key]
    return out


def settling(work, hdr, net, vdd):
    """Time for cin to come within 0.1 mV of pad P after the select moves from node A (0.62 V) to
    pad P (0.10 V), the comparator's input hanging on cin with its clock stopped."""
    L = ["* selector settling"] + cc.selector_deck(hdr, net, None)
    L = [x for x in L if not x.startswith(("vs0 ", "vsb0 ", "vs2 ", "vsb2 "))]
    t0 = 1e-9
    L += [f"vs0 s0_src 0 PWL(0 {{vdd}} {t0:.3e} {{vdd}} {t0 + 40e-12:.3e} 0)",
          f"vsb0 sb0_src 0 PWL(0 0 {t0:.3e} 0 {t0 + 40e-12:.3e} {{vdd}})",
          f"vs2 s2_src 0 PWL(0 0 {t0:.3e} 0 {t0 + 40e-12:.3e} {{vdd}})",
          f"vsb2 sb2_src 0 PWL(0 {{vdd}} {t0:.3e} {{vdd}} {t0 + 40e-12:.3e} 0)",
          "v_node_a node_a 0 0.62", "v_node_b node_b 0 {vdd/2}", "v_padn padn 0 {vdd/2}",
          f"vpad pad_src 0 0.10", f"rpad pad_src padp {cc.NODE_OHM}",
          f"cpad padp 0 {{{cc.NODE_CAP}*cap_scale}}",
          ".control", "tran 1p 6n 0 5p", "wrdata settle.dat v(cin) v(xc.pos)", "quit", ".endc", ".end"]
    deck = Path(work) / "settle.sp"
    deck.write_text("\n".join(L) + "\n")
    spice.run(deck, Path(work), timeout_s=cc.RUN_TIMEOUT_S)
    t, (vcin, vpos) = spice.read_wrdata(Path(work) / "settle.dat", ncols=2)
    out = []
    for v in (vcin, vpos):
        bad = np.nonzero(np.abs(v - 0.10) > 1e-4)[0]
        if bad.size == 0 or bad[-1] == t.size - 1:
            raise spice.SimError("cin did not settle within the run")
        out.append(float(t[bad[-1] + 1] - t0))
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--dir", type=Path, default=None, help="run folder (default build/comparator/selector/<corner>)")
    args = ap.parse_args()
    t0 = time.process_time()
    work = (args.dir or ROOT / "build" / "comparator" / "selector" / args.corner).resolve()
    hdr, net = spice.header_and_cells(work, args.corner, cc.CELLS)
    vdd = spice.corner_params(args.corner)["vdd"]
    print(f"# selector block bench, corner {args.corner}, schematic")
    for node, rs in on_resistance(work, hdr, net, vdd).items():
        for v, r in zip(LEVELS, rs):
            print(f"ron_{node}_{round(v * 1000):03d}mv_ohm = {r:.0f}")
    worst, caps = cc.selector_off_cap(work, hdr, net, vdd, detail=True)
    for (pad, f), c in caps.items():
        print(f"off_cap_{pad}_{f / 1e9:.0f}ghz_ff = {c * 1e15:.3f}")
    print(f"off_cap_max_ff = {worst * 1e15:.3f}")
    for n, i in leakage(work, hdr, net, vdd).items():
        print(f"leak_{n}_pa = {i * 1e12:.1f}")
        print(f"leak_{n}_shift_uv = {abs(i) * NODE_OHM[n] * 1e6:.3f}")
    t_cin, t_pos = settling(work, hdr, net, vdd)
    print(f"settle_cin_0p1mv_ps = {t_cin * 1e12:.0f}")
    print(f"settle_comparator_input_0p1mv_ps = {t_pos * 1e12:.0f}")
    cpu = time.process_time() - t0 + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, cmp.ComparatorError) as e:
        print(f"selector block bench failed: {e}", file=sys.stderr)
        sys.exit(1)
