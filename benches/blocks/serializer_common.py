"""Shared pieces of the serialiser's block benches (clkbuf, clkdiv, ser21, mux4)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from pam4tx import spice, timing  # noqa: E402

PERIOD = 250e-12
UI = PERIOD / 4
EDGE = 15e-12
T_CK0 = 100e-12

# Supplies ramp in 50 ps and runs start without an operating point (uic); abstol/vntol as in
# benches/timing.py (doc/failures.md).
PRELUDE = ["Vtx vdd_tx 0 PWL(0 0 50p {vdd})", "Vbench vdd_bench 0 PWL(0 0 50p {vdd})",
           ".option abstol=1e-10 vntol=1e-5"]


def setup(name: str, corner: str, cells: list[str]):
    work = (ROOT / "build" / "blocks" / name / corner).resolve()
    hdr, net = spice.header_and_cells(work, corner, cells=cells)
    vdd = spice.corner_params(corner)["vdd"]
    return work, Path(hdr).resolve(), Path(net).resolve(), vdd


def phase_sources(buffered: bool = True) -> list[str]:
    """The four raw quarter phases (PULSE, 15 ps edges, 50 ohm), and clkbuf copies -> ckb<ph>."""
    L = []
    for k, ph in enumerate((0, 90, 180, 270)):
        td = T_CK0 + k * UI - EDGE / 2
        L.append(f"Vck{ph} ck{ph}_src 0 PULSE(0 {{vdd}} {td:.4e} {EDGE:.1e} {EDGE:.1e} "
                 f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
        L.append(f"Rck{ph} ck{ph}_src ck{ph} 50")
        if buffered:
            L.append(f"xcb{ph} ck{ph} ckb{ph} vdd_bench 0 clkbuf")
    return L


def run(work: Path, name: str, lines: list[str], t_stop: float, vectors: list[str]):
    deck = work / f"{name}.sp"
    body = lines + [".control", f"tran 1p {t_stop:.4e} 0 1p uic",
                    f"wrdata {name}.dat " + " ".join(vectors), "quit", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    spice.run(deck, work)
    t, ys = spice.read_wrdata(work / f"{name}.dat", ncols=len(vectors))
    return t, ys


def edge_time(t, v, vdd, direction):
    """20-80 % transition times of every full edge in one direction."""
    lo = timing.crossings(t, v, 0.2 * vdd, direction)
    hi = timing.crossings(t, v, 0.8 * vdd, direction)
    if lo.size == 0 or hi.size == 0:
        raise timing.TimingError("no edge to time")
    a, b = (lo, hi) if direction == "rise" else (hi, lo)
    out = []
    for x in a:
        later = b[b > x]
        if later.size and later[0] - x < 100e-12:
            out.append(later[0] - x)
    if not out:
        raise timing.TimingError("no complete edge")
    return np.array(out)


def power_uw(t, i, vdd, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise timing.TimingError("too few points for the power")
    return -float(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])) * vdd * 1e6


def main(fn, modes: dict | None = None):
    """Run fn(corner), or the function of a mode flag given on the command line (modes: flag ->
    (help, function))."""
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    for flag, (text, _) in (modes or {}).items():
        ap.add_argument(flag, action="store_true", help=text)
    a = ap.parse_args()
    chosen = [f for f in (modes or {}) if getattr(a, f.lstrip("-").replace("-", "_"))]
    if len(chosen) > 1:
        ap.error("one mode at a time")
    run_fn = modes[chosen[0]][1] if chosen else fn
    try:
        return run_fn(a.corner)
    except (spice.SimError, timing.TimingError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        return 1
