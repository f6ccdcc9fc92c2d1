#!/usr/bin/env python3
"""timing: the serialiser on transistors, d2g launched at both ends of its window.

    python3 benches/timing.py [--corner tt] [--workdir DIR] [--launch-ps EARLY LATE]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pam4tx import spice, timing  # noqa: E402
from pam4tx.junction import junction_params  # noqa: E402
from pam4tx.prbs import prbs7_bits  # noqa: E402

TOP = ROOT / "circuits" / "top" / "serializer.sp"
CELLS = ["clkbuf", "clkdiv", "ser21", "mux4"]
PERIOD = 250e-12          # 4 GHz quarter phases
UI = PERIOD / 4
T_CK0 = 100e-12           # first raw CK0 rise (50 % point of the source)
EDGE = 15e-12             # source edges
T_RELEASE = T_CK0 + 1.5 * PERIOD + 40e-12   # rstb release: raw CK0 falling edge + 40 ps
# d2g is launched on the ck2g fall F and captured on the fall C = F + 500 ps; at the serialiser's
# ports the lines may change within F + 60 to F + 400 ps (architecture, section 2). F is measured
# as the ck2g rise R at the port less the clock's low time.
WINDOW = (60e-12, 400e-12)
# Aim 10 ps past each end: run 1 puts R 1 to 7 ps later than the main run does, and a launch that
# falls short of an end fails the bench.
LAUNCH_GUARD = 10e-12
LAUNCH_TOL = 25e-12           # a d2g edge this far from where it was aimed means a bad launch
PROBE_SOURCE = (T_RELEASE + 300e-12, T_RELEASE + 800e-12)   # run 1's d2g sources fall, then rise
NWORDS = 4
MUX_DELAY_MIN = 25e-12    # clock-to-y of the mux4 is looked for in [25, 87.5) ps (5 gates, >= 25 ps)
STREAMS = [("prem", 0, 1), ("prel", 0, 0), ("mainm", 1, 1), ("mainl", 1, 0),
           ("postm", 2, 1), ("postl", 2, 0)]
# the driver's stream wires (times cap_scale and wire_scale) and the predrv and trim inputs of both
# sides on each output; the inputs are gate capacitance, which follows the device models and not
# cap_scale, so they are given at the largest of the five corners
WIRES = {"prem": 6e-15, "prel": 6e-15, "mainm": 8e-15, "mainl": 8e-15, "postm": 6e-15, "postl": 6e-15}
LOADS = {"prem": 5e-15, "prel": 5e-15, "mainm": 19e-15, "mainl": 19e-15, "postm": 5e-15, "postl": 5e-15}





def phase_source(ph: int) -> list[str]:
    """One 4 GHz quarter phase from the bench: a PULSE with real edges through 50 ohm."""
    td = T_CK0 + (ph // 90) * UI - EDGE / 2
    return [f"Vck{ph} ck{ph}_src 0 PULSE(0 {{vdd}} {td:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})", f"Rck{ph} ck{ph}_src ck{ph} 50"]

def words(nwords: int) -> np.ndarray:
    """words[k, line]: word 0 is held before reset, words 1..nwords are launched on R_1..R_n.

    Every line toggles into the first word (a late launch) and into the last (an early one).
    """
    if nwords < 3:
        raise ValueError("the bench needs at least three words")
    seq = prbs7_bits(127, 0x5A).astype(int)   # x^7 + x^6 + 1, fixed seed
    w = np.zeros((nwords + 1, 48), dtype=int)
    for k in range(1, nwords):
        for n in range(48):
            w[k, n] = seq[(48 * k + 5 * n) % 127]
    w[0] = 1 - w[1]
    w[nwords] = 1 - w[nwords - 1]
    return w


def launch_plan(nwords: int, early: float = WINDOW[0], late: float = WINDOW[1],
                guard: float = LAUNCH_GUARD) -> list[tuple[str, float]]:
    """(end, aimed d2g port crossing after F) of words 1..nwords: late, early, late, ...

    Word 1 has no capture before it, so it takes the late end, whose setup side it tests.
    """
    return [("late", late + guard) if k % 2 else ("early", early - guard) for k in range(1, nwords + 1)]


def ends_reached(launched: dict[str, list[float]], early: float, late: float) -> tuple[float, float]:
    """The latest early and the earliest late d2g crossing after F; fails unless every early one
    lies at or before `early` and every late one at or after `late`."""
    for end in ("early", "late"):
        if not launched.get(end):
            raise timing.TimingError(f"no d2g edge was launched at the {end} end")
    last_early, first_late = max(launched["early"]), min(launched["late"])
    if last_early > early or first_late < late:
        raise timing.TimingError(f"the launches fell short of the window: early edges up to F + "
                                 f"{last_early * 1e12:.1f} ps, late from F + {first_late * 1e12:.1f} ps")
    return last_early, first_late


def short_windows(w: np.ndarray, plan: list[tuple[str, float]]) -> int:
    """Captures of a line whose word was launched late and replaced by an early launch (160 ps)."""
    n = 0
    for k in range(1, len(plan)):
        if plan[k - 1][0] == "late" and plan[k][0] == "early":
            n += int(np.count_nonzero((w[k] != w[k - 1]) & (w[k + 1] != w[k])))
    return n


def ser21_instances(top: Path) -> list[dict]:
    """The ser21 instances of the serialiser as written (da, db, sel, ckret nets), read from the file
    that the bench includes, so the bench measures the wiring as it is."""
    if not top.is_file():
        raise spice.SimError(f"serialiser netlist missing: {top}")
    inst = []
    for line in top.read_text().splitlines():
        line = line.split(";")[0].strip()
        f = line.split()
        if len(f) >= 11 and f[0].lower().startswith("x") and f[-1].lower() == "ser21":
            inst.append({"name": f[0].lower(), "da": f[1].lower(), "db": f[2].lower(),
                         "ck2g": f[3].lower(), "sel": f[5].lower(), "ckret": f[6].lower(),
                         "q": f[7].lower()})
    if len(inst) != 24:
        raise spice.SimError(f"expected 24 ser21 instances in {top}, found {len(inst)}")
    return inst


def d2g_source_times(wordtab: np.ndarray, f_times: list[float], plan: list[tuple[str, float]],
                     t_drv: dict[str, float]) -> np.ndarray:
    """50 % times of the d2g sources (line n, word k) that put the driven port edge at F_k + the
    plan's offset: the port rises when its bit goes 0 -> 1 and the source, inverted, falls."""
    if len(f_times) != len(plan) or wordtab.shape[0] != len(plan) + 1:
        raise ValueError("one F and one launch per word")
    t = np.zeros((len(plan), wordtab.shape[1]))
    for k, (r, (_, off)) in enumerate(zip(f_times, plan), start=1):
        rising = wordtab[k] > wordtab[k - 1]
        t[k - 1] = r + off - np.where(rising, t_drv["rise"], t_drv["fall"])
    return t


def deck_text(hdr: Path, net: Path, t_stop: float, wr: str, vectors: list[str],
              wordtab: np.ndarray | None, f_times: list[float], vdd: float,
              plan: list[tuple[str, float]] | None = None, t_drv: dict[str, float] | None = None) -> str:
    L = [f"* timing bench of the serialiser (benches/timing.py), {len(f_times)} launches",
         f".include {hdr}", f".include {net}", f".include {TOP}",
         # supplies ramp up in 50 ps and the run starts without an operating point (uic): the
         # dynamic nodes of the TSPC flops and C2MOS latches have none, and ngspice's operating
         # point of the whole serialiser fails (doc/failures.md)
         "Vtx vdd_tx 0 PWL(0 0 50p {vdd})", "Vbench vdd_bench 0 PWL(0 0 50p {vdd})",
         # default abstol (1 pA) makes ngspice take ~25 Newton iterations a point on ASAP7 (same file)
         ".option abstol=1e-10 vntol=1e-5"]
    for ph in (0, 90, 180, 270):
        L += phase_source(ph)
    L.append(f"Vrst rstb_src 0 PWL(0 0 {T_RELEASE - EDGE / 2:.4e} 0 {T_RELEASE + EDGE / 2:.4e} {{vdd}})")
    L.append("Rrst rstb_src rstb 200")
    # d2g drivers: PWL (the complement of the bit) into an inverter, standing for the logic's flops
    if wordtab is not None:
        t_src = d2g_source_times(wordtab, f_times, plan, t_drv)
    for n in range(48):
        pts = []
        if wordtab is None:
            pts = [(0.0, 1), (t_stop, 1)]
        else:
            v = 1 - wordtab[0, n]
            pts = [(0.0, v)]
            for k in range(1, len(f_times) + 1):
                nv = 1 - wordtab[k, n]
                t = t_src[k - 1, n] - EDGE / 2
                pts += [(t, v), (t + EDGE, nv)]
                v = nv
            pts.append((t_stop, v))
        pwl = " ".join(f"{t:.4e} {{{val}*vdd}}" for t, val in pts)
        L.append(f"Vd{n} ds{n} 0 PWL({pwl})")
        L.append(f"Ndp{n} d2g{n} ds{n} vdd_bench vdd_bench pmos_lvt l=20n nfin=3 {junction_params(3)}")
        L.append(f"Ndn{n} d2g{n} ds{n} 0 0 nmos_lvt l=20n nfin=3 {junction_params(3)}")
    ports = " ".join(f"d2g{n}" for n in range(47, -1, -1))
    # the serialiser's three supply groups on one source
    L.append(f"xser {ports} ck0 ck90 ck180 ck270 rstb prem prel mainm mainl postm postl ck2g ck1g "
             "vdd_tx vdd_tx vdd_tx 0 serializer")
    for o, c in LOADS.items():
        L.append(f"Cw_{o} {o} 0 {{{WIRES[o]:.3e}*cap_scale*wire_scale}}   ; the driver's stream wire")
        L.append(f"Cl_{o} {o} 0 {c:.3e}   ; stand-in for the predrv and trim inputs of both sides")
    L.append("Cl_ck2g ck2g 0 {3f*cap_scale}   ; stand-in for the logic's clock input")
    L.append("Cl_ck1g ck1g 0 {3f*cap_scale}   ; stand-in for the logic's clock input")
    L += [".control", f"tran 1p {t_stop:.4e} 0 1p uic",
          f"wrdata {wr} " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def edges_deck(hdr: Path, net: Path, t_stop: float, wr: str) -> str:
    """Run 1: the clock buffers and the divider alone, with lumped stand-ins for the gates of
    the 24 ser21 and 6 mux4 that they drive (the main run checks the edges it predicts), and two
    d2g drivers into one ser21 with the serialiser's 6 fF d2g wires, for the drivers' delay."""
    L = ["* timing bench, run 1: ck2g edges after reset (benches/timing.py)",
         f".include {hdr}", f".include {net}",
         "Vtx vdd_tx 0 PWL(0 0 50p {vdd})", "Vbench vdd_bench 0 PWL(0 0 50p {vdd})",
         ".option abstol=1e-10 vntol=1e-5"]
    t_fall, t_rise = PROBE_SOURCE
    for line in ("pda", "pdb"):
        L.append(f"Vs_{line} s_{line} 0 PWL(0 {{vdd}} {t_fall - EDGE / 2:.4e} {{vdd}} {t_fall + EDGE / 2:.4e} 0 "
                 f"{t_rise - EDGE / 2:.4e} 0 {t_rise + EDGE / 2:.4e} {{vdd}})")
        L.append(f"Np_{line} {line} s_{line} vdd_bench vdd_bench pmos_lvt l=20n nfin=3 {junction_params(3)}")
        L.append(f"Nn_{line} {line} s_{line} 0 0 nmos_lvt l=20n nfin=3 {junction_params(3)}")
        L.append(f"Cw_{line} {line} 0 {{6f*cap_scale}}")
    L.append("xprobe pda pdb ck2g ck2g_b sel23 ckb0 pq vdd_tx 0 ser21")
    L.append("Cl_pq pq 0 {2f*cap_scale}")
    for ph in (0, 90, 180, 270):
        L += phase_source(ph)
        L.append(f"xcb{ph} ck{ph} ckb{ph} vdd_tx 0 clkbuf")
        L.append(f"Cl_ckb{ph} ckb{ph} 0 {{(12f+9f)*cap_scale}}   ; wire + the gates of 6 ser21 and 6 mux4")
    L.append(f"Vrst rstb_src 0 PWL(0 0 {T_RELEASE - EDGE / 2:.4e} 0 {T_RELEASE + EDGE / 2:.4e} {{vdd}})")
    L.append("Rrst rstb_src rstb 200")
    L.append("xdiv ckb0 ckb180 rstb ck2g ck2g_b sel23 ck1g vdd_tx 0 clkdiv")
    L.append("Cl_ck2g ck2g 0 {(16f+3f+18f)*cap_scale}   ; wire + logic + ~360 gate fins")
    L.append("Cl_ck2g_b ck2g_b 0 {(16f+10f)*cap_scale}   ; wire + ~220 gate fins")
    L.append("Cl_sel23 sel23 0 {(8f+7f)*cap_scale}   ; wire + ~140 gate fins")
    L.append("Cl_ck1g ck1g 0 {3f*cap_scale}")
    L += [".control", f"tran 1p {t_stop:.4e} 0 1p uic", f"wrdata {wr} v(ck2g) v(pda) v(pdb)",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def driver_delays(t: np.ndarray, lines: list[np.ndarray], vth: float) -> dict[str, float]:
    """Delay of the d2g drivers of run 1 from the source's 50 % time to the port's crossing,
    for a rising and a falling port, averaged over the probe lines."""
    t_fall, t_rise = PROBE_SOURCE
    d = {"rise": [], "fall": []}
    for v in lines:
        for kind, t_src in (("rise", t_fall), ("fall", t_rise)):
            c = timing.crossings(t, v, vth, kind)
            c = c[(c > t_src - 5e-12) & (c < t_src + 100e-12)]
            if c.size != 1:
                raise timing.TimingError(f"the d2g probe gave {c.size} {kind} crossings after its source")
            d[kind].append(float(c[0] - t_src))
    out = {k: float(np.mean(x)) for k, x in d.items()}
    if not all(0 < x < 50e-12 for x in out.values()):
        raise timing.TimingError(f"d2g driver delays out of range: {out}")
    return out


def load(path: Path, names: list[str]) -> tuple[np.ndarray, dict]:
    t, ys = spice.read_wrdata(path, ncols=len(names))
    return t, dict(zip(names, ys))


def launch_ends(values: list[float] | None) -> tuple[float, float]:
    """(early, late) window ends after F, in seconds, from --launch-ps (ps)."""
    if not values:
        return WINDOW
    if len(values) != 2 or values[0] > values[1]:
        raise ValueError("--launch-ps takes two values, EARLY <= LATE")
    return values[0] * 1e-12, values[1] * 1e-12


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--launch-ps", type=float, nargs=2, default=None, metavar=("EARLY", "LATE"),
                    help="window ends of the d2g ports after the launching ck2g fall F (default 60 400); "
                         "the launches aim 10 ps past them")
    a = ap.parse_args()
    try:
        early, late = launch_ends(a.launch_ps)
    except ValueError as err:
        ap.error(str(err))
    plan = launch_plan(NWORDS, early, late)
    env = spice.signoff_env()
    corner = env["corner"] if env else a.corner
    vdd = env["vdd"] if env else spice.corner_params(corner)["vdd"]
    work = Path(a.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "timing" / corner).resolve()
    hdr, net = spice.header_and_cells(work, corner, cells=CELLS)
    hdr, net = Path(hdr).resolve(), Path(net).resolve()
    vth = vdd / 2
    inst = ser21_instances(TOP)

    # run 1: the ck2g rising edges at the serialiser's ck2g port, and the d2g drivers' delay
    t1_stop = T_RELEASE + 5 * PERIOD
    names1 = ["ck2g", "pda", "pdb"]
    d1 = work / "edges.sp"
    d1.write_text(edges_deck(hdr, net, t1_stop, "edges.dat"))
    spice.run(d1, work)
    t, w = load(work / "edges.dat", names1)
    r = timing.crossings(t, w["ck2g"], vth, "rise")
    r = r[r > T_RELEASE]
    if r.size < 2:
        raise spice.SimError("the divider gave fewer than two ck2g rising edges after reset")
    r1 = float(r[0])
    if abs((r[1] - r[0]) - 2 * PERIOD) > 3e-12:
        raise spice.SimError(f"ck2g period after reset is {(r[1] - r[0]) * 1e12:.1f} ps, not 500")
    r_times = [r1 + 2 * PERIOD * k for k in range(NWORDS)]
    # word k is launched on the fall F_k before R_k and captured on the fall after R_k
    low = timing.low_time(r, timing.crossings(t, w["ck2g"], vth, "fall"))
    f_times = [x - low for x in r_times]
    t_drv = driver_delays(t, [w["pda"], w["pdb"]], vth)

    # run 2: the whole serialiser, four words
    t_stop = r_times[-1] + 2 * PERIOD * 2 + 100e-12
    sigs = ["ck2g", "xser.sel23", "xser.ckb0", "xser.ckb90", "xser.ckb180", "xser.ckb270"]
    sigs += [f"d2g{n}" for n in range(48)]
    sigs += [f"xser.{i['name']}.b2" for i in inst] + [f"xser.{i['name']}.x" for i in inst]
    sigs += [o for o, _, _ in STREAMS]
    wt = words(NWORDS)
    n_short = short_windows(wt, plan)
    if n_short == 0:
        raise timing.TimingError("no line is launched late and then early: the short window goes untested")
    d2 = work / "timing.sp"
    d2.write_text(deck_text(hdr, net, t_stop, "timing.dat", [f"v({s})" for s in sigs] + ["vtx#branch"],
                          wt, f_times, vdd, plan, t_drv))
    spice.run(d2, work)
    t, w = load(work / "timing.dat", sigs + ["ivtx"])

    def net_wave(n: str) -> np.ndarray:
        n = n.lower()
        key = n if n in w else f"xser.{n}"
        if key not in w:
            raise timing.TimingError(f"net {n} was not saved by the bench")
        return w[key]

    edges = {}
    def e(n, d="both"):
        k = (n.lower(), d)
        if k not in edges:
            edges[k] = timing.crossings(t, net_wave(n), vth, d)
        return edges[k]

    r_meas = e("ck2g", "rise")
    r_meas = r_meas[r_meas > T_RELEASE]
    # run 1's lumped loads put R 1 to 7 ps after the main run's, so 25 ps is a loose check of the
    # clocks; the d2g edges are checked one by one below
    if r_meas.size < NWORDS + 1 or np.max(np.abs(r_meas[:NWORDS] - np.array(r_times))) > 25e-12:
        raise timing.TimingError("the ck2g edges of the main run are not where run 1 put them")
    ckb0 = e("ckb0", "rise")
    tdiv = timing.delays_after(r_meas, ckb0)
    t_div = float(np.median(tdiv))

    # d2g edges at the ports: each within 25 ps of its aim, on exactly the words that change the line
    f_words = r_meas[:NWORDS] - timing.low_time(r_meas, e("ck2g", "fall"))
    expected = f_words + np.array([off for _, off in plan])
    line_edges = {}
    launched = {"early": [], "late": []}
    for n in range(48):
        en = e(f"d2g{n}")
        en = en[en > T_RELEASE]
        try:
            k = timing.assign_edges(en, expected, LAUNCH_TOL)
        except timing.TimingError as err:
            raise timing.TimingError(f"d2g{n}: {err}") from err
        if not np.array_equal(np.sort(k), np.nonzero(wt[1:, n] != wt[:-1, n])[0]):
            raise timing.TimingError(f"d2g{n} did not toggle on the words that change it")
        line_edges[f"d2g{n}"] = (en, k)
        for x, j in zip(en, k):
            launched[plan[j][0]].append(x - f_words[j])
    last_early, first_late = ends_reached(launched, early, late)
    # samples taken on the words sent: captures from R_1, re-time from R_2 - 200 ps
    win_cap = (r_times[0] + 100e-12, t_stop)
    win_ret = (r_times[1] - 200e-12, t_stop)

    def within(x, win):
        return x[(x >= win[0]) & (x <= win[1])]

    els = []
    by_end = {"early": (np.inf, ""), "late": (np.inf, "")}
    for i in inst:
        nm = i["name"]
        ck = i["ck2g"]
        cap = within(e(ck, "fall"), win_cap)
        for port in ("da", "db"):
            els.append(timing.Element(f"{nm}.capture_{port}", cap, e(i[port])))
            en, k = line_edges[i[port]]
            hold, setup = timing.edge_margins(cap, en)
            for x_hold, x_setup, j in zip(hold, setup, k):
                m = min(x_hold, x_setup)
                if m < by_end[plan[j][0]][0]:
                    side = "hold" if x_hold <= x_setup else "setup"
                    by_end[plan[j][0]] = (m, f"{nm}.capture_{port} ({i[port]}), word {j + 1}, {side} side")
        els.append(timing.Element(f"{nm}.retime_db", within(e(ck, "rise"), win_ret), e(f"{nm}.b2")))
        els.append(timing.Element(f"{nm}.select", within(e(i["ckret"], "rise"), win_ret), e(i["sel"])))
        els.append(timing.Element(f"{nm}.retime", within(e(i["ckret"], "rise"), win_ret), e(f"{nm}.x")))
    least, _ = timing.worst(els)
    side = "setup" if least.setup <= least.hold else "hold"
    for end, (m, _) in by_end.items():
        if not np.isfinite(m):
            raise timing.TimingError(f"no capture lies next to a d2g edge of the {end} end")

    # slot order at the six outputs
    rises = [e(f"ckb{p}", "rise") for p in (0, 90, 180, 270)]
    allrise = np.sort(np.concatenate(rises))
    t0s = [float(ckb0[ckb0 <= rr + 1e-12][-1]) for rr in r_meas[1:]]   # T0 of word k = CK0 before R_{k+1}
    order_ok = {"early": 1, "late": 1}
    checked = {"early": 0, "late": 0}
    spread = 0.0
    dly_all = []
    for o, tap, bit in STREAMS:
        ye = e(o)
        ye = ye[ye > t0s[0] - 10e-12]
        dl = timing.delays_after(ye, allrise, least=MUX_DELAY_MIN)
        dly_all.append(dl)
        spread = max(spread, float(np.max(dl) - np.min(dl)))
        tmux = float(np.median(dl))
        for k, t0 in enumerate(t0s[:NWORDS], start=1):
            ts = t0 + np.arange(8) * UI + tmux + UI / 2
            if ts[-1] > t[-1]:
                continue
            got = timing.sample_bits(t, net_wave(o), ts, vth)
            want = np.array([wt[k, tap * 16 + j * 2 + bit] for j in range(8)])
            end = plan[k - 1][0]
            checked[end] += 1
            if not np.array_equal(got, want):
                order_ok[end] = 0
    nchecked = sum(checked.values())
    if nchecked < 6 * (NWORDS - 1) or min(checked.values()) == 0:
        raise timing.TimingError(f"only {nchecked} words reached the outputs within the run ({checked})")
    ok = min(order_ok.values())
    tmux_all = float(np.median(np.concatenate(dly_all)))
    skew = timing.quarter_phase_skew(rises, PERIOD)
    # power over whole 2 GHz cycles of the word traffic
    sel = (t >= r_times[1]) & (t <= r_times[1] + 3 * 2 * PERIOD)
    if np.count_nonzero(sel) < 10:
        raise timing.TimingError("too few points for the power")
    p_uw = -float(np.trapezoid(w["ivtx"][sel], t[sel]) / (t[sel][-1] - t[sel][0])) * vdd * 1e6

    print(f"# timing bench, corner {corner}, schematic (ngspice, ASAP7)")
    print(f"# d2g launches alternate late/early, window F + {late * 1e12:.0f} / {early * 1e12:.0f} ps at the "
          f"d2g ports (F the launching ck2g fall); driver delay from run 1: rise {t_drv['rise'] * 1e12:.1f}, "
          f"fall {t_drv['fall'] * 1e12:.1f} ps")
    print(f"ser21_margin_min_ps = {least.least * 1e12:.1f}")
    print(f"# worst element: {least.name}, {side} side")
    print(f"ser21_margin_early_ps = {by_end['early'][0] * 1e12:.1f}")
    print(f"# worst early capture: {by_end['early'][1]}")
    print(f"ser21_margin_late_ps = {by_end['late'][0] * 1e12:.1f}")
    print(f"# worst late capture: {by_end['late'][1]}")
    print(f"mux4_slot_order_ok = {ok}")
    print(f"mux4_slot_order_early_ok = {order_ok['early']}")
    print(f"mux4_slot_order_late_ok = {order_ok['late']}")
    print(f"words_checked = {nchecked}")
    print(f"short_windows = {n_short}")
    print(f"d2g_launch_early_after_f_ps = {last_early * 1e12:.1f}")
    print(f"d2g_launch_late_after_f_ps = {first_late * 1e12:.1f}")
    print(f"# d2g port crossings after F: early {min(launched['early']) * 1e12:.1f} to "
          f"{max(launched['early']) * 1e12:.1f} ps, late {min(launched['late']) * 1e12:.1f} to "
          f"{max(launched['late']) * 1e12:.1f} ps")
    print(f"t_div_ps = {t_div * 1e12:.1f}")
    print(f"t0_after_r_ps = {(t0s[0] - r_meas[0]) * 1e12:.1f}")
    print(f"mux4_delay_ps = {tmux_all * 1e12:.1f}")
    print(f"slot0_after_r_ps = {(t0s[0] - r_meas[0] + tmux_all) * 1e12:.1f}")
    print(f"mux4_delay_spread_ps = {spread * 1e12:.1f}")
    print(f"quarter_phase_skew_ps = {skew * 1e12:.2f}")
    print(f"serializer_power_uw = {p_uw:.0f}")
    cpu = os.times()
    print(f"cpu_seconds = {cpu.user + cpu.system + cpu.children_user + cpu.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, timing.TimingError) as err:
        print(f"timing bench failed: {err}", file=sys.stderr)
        sys.exit(1)
