#!/usr/bin/env python3
"""Block bench of the reference ladder at a corner (default tt): taps, LSB, INL and DNL, vref against
its tap at chosen codes, static current, and settling after code steps against the comparator's
kickback at the comparator's clock (ckcal, 125 MHz).

    python3 benches/blocks/refladder_block.py [--corner tt]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calref_common as cc  # noqa: E402
import comparator_common as cmpc  # noqa: E402
from calref_common import ROOT  # noqa: E402
from pam4tx import calref, spice  # noqa: E402
from pam4tx.junction import junction_params  # noqa: E402

CELLS = ["refladder", "comparator", "selector"]

CKCAL = 8e-9
EDGE = 30e-12
T_FIRST = 2e-9
# the logic registers the next code one ck1g cycle after the decision
CODE_DELAY = 1e-9
# a larger step than any search makes (top of the comparator's window to a quarter of the scale),
# the two full-scale steps and the major carry
STEPS = [906, 256, 0, 1023, 511, 512]
CHECK_CODES = [0, 1, 31, 32, 256, 511, 512, 906, 1022, 1023]
# the comparator's input window (R15)
WINDOW_V = (0.10, 0.62)

# wires of circuits/wires.md: code lines from the logic, vref and ckcal to the comparator
CODE_WIRE_F = 20e-15
VREF_WIRE_F = 2e-15
CKCAL_WIRE_F = 20e-15
# the selected node, a pad at mid-range
INP_V = 0.35
# steps of 10 ps or more stop with "timestep too small" at decisions and code steps (doc/failures.md)
MAX_STEP = "5p"
METHOD = "gear"

def cpu_seconds() -> float:
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def bench_inverter(name: str, fins: int, what: str) -> list[str]:
    return [f".subckt {name} in out vddb vss", f"* {what}",
            f"Np out in vddb vddb pmos_lvt l=20n nfin={fins} {junction_params(fins)}",
            f"Nn out in vss vss nmos_lvt l=20n nfin={fins} {junction_params(fins)}",
            f".ends {name}"]


def vref_at_codes(work: Path, hdr: Path, net: Path, vdd: float, codes: list[int]):
    """vref and the supply current at rest on each code, one transient from zero each."""
    rest = [cc.ladder_rest(work / f"rest_{c:04d}", hdr, net, vdd, None, c) for c in codes]
    return np.array([r[1] for r in rest]), np.array([r[2] for r in rest])


def stepped(levels: list[float], t_change: list[float], edge: float = EDGE) -> str:
    """A PWL holding levels[k] from t_change[k-1] on, with real edges."""
    tv = [(0.0, levels[0])]
    for prev, level, t in zip(levels, levels[1:], t_change):
        tv += [(t, prev), (t + edge, level)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in tv) + ")"


def code_pwl(codes: list[int], bit: int, comp: bool, vdd: float, t_change: list[float]) -> str:
    """The register's input for one code pin (the bench inverter inverts it)."""
    return stepped([0.0 if ((c >> bit) & 1) ^ comp else vdd for c in codes], t_change)


def settling_deck(hdr: Path, net: Path, vdd: float, codes: list[int]) -> tuple[str, float, list[float]]:
    n = len(codes) - 1
    t_change = [T_FIRST + k * CKCAL + CODE_DELAY for k in range(n)]
    t_stop = T_FIRST + n * CKCAL + 0.3e-9
    L = [f"* refladder settling after code steps, against the comparator's kickback", f".include {hdr}",
         f".include {net}", f"vsup vdd 0 PWL(0 0 {cc.RAMP:.3g} {{vdd}})",
         f"vbench vdd_bench 0 PWL(0 0 {cc.RAMP:.3g} {{vdd}})",
         *bench_inverter("bench_inv", 2, "bench stand-in for the code register's output stage"),
         *bench_inverter("bench_ckinv", 8, "bench stand-in for the logic's ckcal inverter, into the 20 fF wire")]
    for bit in range(10):
        for comp in (False, True):
            pin = f"code_b{bit}" if comp else f"code{bit}"
            L += [f"vs_{pin} s_{pin} 0 {code_pwl(codes, bit, comp, vdd, t_change)}",
                  f"rs_{pin} s_{pin} i_{pin} 100", f"xs_{pin} i_{pin} {pin} vdd_bench 0 bench_inv",
                  f"cw_{pin} {pin} 0 {{{CODE_WIRE_F * 1e15:g}f*cap_scale}}"]
    L += [f"xl {' '.join(cc.ladder_ports())} vref vdd 0 refladder",
          f"cw_vref vref 0 {{{VREF_WIRE_F * 1e15:g}f*cap_scale}}",
          "* ckcal from the logic's inverter",
          f"vck s_ck 0 PULSE({{vdd}} 0 {T_FIRST - EDGE / 2:.5g} {EDGE:.3g} {EDGE:.3g} {CKCAL / 2 - EDGE:.5g} {CKCAL:.5g})",
          "rck s_ck i_ck 100", "xck i_ck ck vdd_bench 0 bench_ckinv",
          f"cw_ck ck 0 {{{CKCAL_WIRE_F * 1e15:g}f*cap_scale}}",
          "* inp: a pad-like node through the selector (pad P selected); select and swap lines from the logic's flops",
          f"vinp s_inp 0 {INP_V}", f"rinp s_inp padp {cmpc.NODE_OHM}",
          f"cinp padp 0 {{{cmpc.NODE_CAP}*cap_scale}}", "vmid vmid 0 {vdd/2}",
          f"von s_on 0 {{vdd}}", f"ron s_on sel_on {cmpc.CONTROL_OHM}",
          f"voff s_off 0 0", f"roff s_off sel_off {cmpc.CONTROL_OHM}",
          f"csel_on sel_on 0 {{{cmpc.WIRE['select']}f*cap_scale}}",
          f"csel_off sel_off 0 {{{cmpc.WIRE['select']}f*cap_scale}}",
          "xsel vmid vmid padp vmid sel_off sel_on sel_off sel_off sel_on sel_off sel_on sel_on inp vdd 0 selector",
          f"ccin inp 0 {{{cmpc.WIRE['cin']}f*cap_scale}}",
          f"vsw s_sw 0 0", f"rsw s_sw swap {cmpc.CONTROL_OHM}", f"vswb s_swb 0 {{vdd}}",
          f"rswb s_swb swap_b {cmpc.CONTROL_OHM}", f"csw swap 0 {{{cmpc.WIRE['swap']}f*cap_scale}}",
          f"cswb swap_b 0 {{{cmpc.WIRE['swap']}f*cap_scale}}",
          "xcmp inp vref swap swap_b ck outp outn vdd 0 comparator",
          f"cop outp 0 {{{cmpc.WIRE['cmp_out']}f*cap_scale}}", f"con outn 0 {{{cmpc.WIRE['cmp_out']}f*cap_scale}}"]
    # no operating point: it fails at ss_cold (doc/failures.md); supplies ramp from 0 instead
    L += [f".options klu abstol=1e-10 method={METHOD}", ".control",
          f"tran 1p {t_stop:.5g} 0 {MAX_STEP} uic", "wrdata settle.dat v(vref) v(ck)", ".endc", ".end"]
    return "\n".join(L) + "\n", t_stop, t_change


def settling(work: Path, hdr: Path, net: Path, vdd: float, rest: dict[int, float], codes: list[int]):
    """Each code step: the time until vref stays within 0.25 LSB of its rest value, and vref's error
    against that value just before the next decision."""
    text, t_stop, t_change = settling_deck(hdr, net, vdd, codes)
    deck = work / "settle.sp"
    deck.write_text(text)
    spice.run(deck, work)
    t, (vref, ck) = spice.read_wrdata(work / "settle.dat", 2)
    if t[-1] < t_stop * 0.999:
        raise spice.SimError(f"settling transient ended at {t[-1]:.4g} s")
    lsb = vdd / cc.LADDER_CODES
    rows = []
    for k, tc in enumerate(t_change):
        code = codes[k + 1]
        t_dec = T_FIRST + (k + 1) * CKCAL - 10e-12
        err = calref.value_at(t, vref, t_dec) - rest[code]
        ts = calref.settle_time(t, vref, tc, t_dec, rest[code], 0.25 * lsb)
        rows.append({"from": codes[k], "to": code, "settle_ns": ts * 1e9, "error_lsb": err / lsb})
    return rows, (t, vref, ck, t_change)


def plot_settling(path: Path, trace, rest, codes, vdd, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, vref, ck, t_change = trace
    lsb = vdd / cc.LADDER_CODES
    fig, ax = plt.subplots(figsize=(5.5, 3.0), dpi=100)
    for k, tc in enumerate(t_change):
        sel = (t >= tc) & (t <= tc + CKCAL)
        ax.plot((t[sel] - tc) * 1e9, (vref[sel] - rest[codes[k + 1]]) / lsb, lw=1,
                label=f"{codes[k]} -> {codes[k + 1]}")
    ax.axhspan(-0.25, 0.25, color="0.85")
    ax.axvline((CKCAL - CODE_DELAY) * 1e9, color="r", ls="--", lw=1)
    ax.set_ylim(-3, 3)
    ax.set_xlabel("time after the code step (ns)")
    ax.set_ylabel("vref - vref at rest (LSB)")
    ax.set_title(f"refladder settling, schematic, {corner} (refladder_block.py)", fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)


def bench(corner: str, plot: Path | None = None, folder: Path | None = None) -> int:
    work = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "calref" / "refladder" / corner).resolve()
    hdr, net = (Path(p).resolve() for p in spice.header_and_cells(work, corner, cells=CELLS))
    env = spice.signoff_env()
    vdd = env["vdd"] if env else spice.corner_params(corner)["vdd"]
    t0 = cpu_seconds()
    taps = cc.ladder_taps(work, hdr, net, vdd)
    lsb = vdd / cc.LADDER_CODES
    inl, dnl = calref.inl_dnl(taps, vdd)
    edges = [int(round(v / lsb)) for v in WINDOW_V]
    check = sorted(set(CHECK_CODES + edges + STEPS))
    vref, isup = vref_at_codes(work, hdr, net, vdd, check)
    dev = (vref - taps[check]) / lsb
    inside = np.array([edges[0] <= c <= edges[1] for c in check])
    rest = dict(zip(check, vref))
    rows, trace = settling(work, hdr, net, vdd, rest, STEPS)
    print(f"# refladder block bench, corner {corner}, schematic; load on vref: comparator cell")
    print(f"ladder_lsb_mv = {1e3 * calref.ladder_lsb(taps):.4f}")
    print(f"ladder_lsb_ideal_mv = {1e3 * lsb:.4f}")
    print(f"ladder_inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"ladder_dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"ladder_tap0_v = {taps[0]:.6f}")
    print(f"ladder_tap512_v = {taps[512]:.6f}")
    print(f"ladder_tap1023_v = {taps[1023]:.6f}")
    for c, d in zip(check, dev):
        print(f"vref_minus_tap_{c:04d}_lsb = {d:+.4f}")
    print(f"vref_minus_tap_max_lsb = {np.max(np.abs(dev)):.4f}")
    print(f"vref_minus_tap_window_max_lsb = {np.max(np.abs(dev[inside])):.4f}")
    print(f"ladder_static_current_ua = {1e6 * np.max(isup):.2f}")
    for r in rows:
        print(f"settle_{r['from']:04d}_{r['to']:04d}_ns = {r['settle_ns']:.3f}")
        print(f"error_at_decision_{r['from']:04d}_{r['to']:04d}_lsb = {r['error_lsb']:+.4f}")
    worst_t = max(r["settle_ns"] for r in rows)
    worst_e = max(abs(r["error_lsb"]) for r in rows)
    print(f"settle_max_ns = {worst_t:.3f}")
    print(f"settle_window_ns = {(CKCAL - CODE_DELAY) * 1e9:.3f}")
    print(f"error_at_decision_max_lsb = {worst_e:.4f}")
    print(f"bench_cpu_seconds = {cpu_seconds() - t0:.0f}")
    if plot is not None:
        plot_settling(plot, trace, rest, STEPS, vdd, corner)
    ok = worst_e <= 0.25 and worst_t <= (CKCAL - CODE_DELAY) * 1e9
    print(f"settle_ok = {int(ok)}")
    return 0 if ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--plot", type=Path, default=None, help="settling plot (PNG)")
    ap.add_argument("--dir", type=Path, default=None, help="run folder (default build/calref/refladder/<corner>)")
    a = ap.parse_args(argv)
    env = spice.signoff_env()
    corner = env["corner"] if env else a.corner
    try:
        return bench(corner, a.plot, a.dir)
    except (spice.SimError, calref.CurveError, ValueError) as e:
        print(f"refladder_block: FAILED: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
