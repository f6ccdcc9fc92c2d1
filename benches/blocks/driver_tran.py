"""Block bench: a 16 GBd transient of the driver alone, FFE off, neutral trim.

    python3 benches/blocks/driver_tran.py [--corner tt] [--zpu N --zpd N]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from pam4tx import spice  # noqa: E402
import driver_common as dc  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
LEAD = 300e-12
PATTERN = [-3, -3, 3, 3, -1, -1, 1, 1, 3, -3, 1, -1, -3, 3, -1, 1]
LEVEL_BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 0), 3: (1, 1)}


def stream_bits(pattern: list[int]) -> dict[str, list[int]]:
    """Each stream's bit a symbol as the logic sends it: main the symbol, post the inverse of the symbol
    before, pre the inverse of the one after (the first and last symbol held beyond the pattern)."""
    if not pattern or any(s not in LEVEL_BITS for s in pattern):
        raise ValueError(f"a pattern of PAM4 levels -3, -1, 1, 3, not {pattern!r}")
    n = len(pattern)
    before = [pattern[max(k - 1, 0)] for k in range(n)]
    after = [pattern[min(k + 1, n - 1)] for k in range(n)]
    out = {}
    for tap, symbols, invert in (("main", pattern, 0), ("post", before, 1), ("pre", after, 1)):
        out[f"{tap}m"] = [LEVEL_BITS[s][0] ^ invert for s in symbols]
        out[f"{tap}l"] = [LEVEL_BITS[s][1] ^ invert for s in symbols]
    return out


def crossing(t, v, level, t0, rising=True):
    """First time after t0 at which v crosses level in the given direction (linear interpolation)."""
    i0 = int(np.searchsorted(t, t0))
    s = v[i0:] - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    if idx.size == 0:
        raise spice.SimError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {t0:.3g}")
    i = i0 + idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--zpu", type=int, default=None)
    ap.add_argument("--zpd", type=int, default=None)
    a = ap.parse_args(argv)
    if (a.zpu is None) != (a.zpd is None):
        ap.error("give both --zpu and --zpd, or neither")
    wd = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "driver_tran" / a.corner).resolve()
    try:
        hdr, cells = (Path(x).resolve() for x in spice.header_and_cells(wd, a.corner, cells=dc.CELLS))
        env = spice.signoff_env()
        vdd = env["vdd"] if env else spice.corner_params(a.corner)["vdd"]
        if a.zpu is None:
            sys.path.insert(0, str(ROOT / "benches"))
            from driver_block import first_cut_codes
            first = first_cut_codes(a.corner)
            a.zpu, a.zpd = first["pu_p"], first["pd_p"]
        drv = dc.netlist(wd / "driver.sp")
        codes, trim = dc.codes_from_options({"zpu": a.zpu, "zpd": a.zpd})
        head = dc.deck_head(hdr, cells, drv, f"driver transient, 16 GBd PAM4, corner {a.corner}",
                            pins=dc.pin_levels(drv, vdd, codes, trim))
        # With the FFE off the tap streams still reach the tap select (AOI) in the predrv of every
        # tap-capable unit, whose pull-up is weaker while the unselected input is high. So they run as
        # the logic sends them and are not held.
        src = {}
        for name, bits in stream_bits(PATTERN).items():
            tv = [(0.0, 0.0 if bits[0] else vdd)]
            for k in range(1, len(bits)):
                t = LEAD + k * UI
                tv += [(t, 0.0 if bits[k - 1] else vdd), (t + EDGE, 0.0 if bits[k] else vdd)]
            src[name] = dc.pwl(tv)
        lines = []
        for line in head:
            name = line.split()[0] if line.strip() else ""
            if name.startswith("v_") and name[2:] in src:
                parts = line.split("\n")
                parts[0] = f"{name} s_{name[2:]} 0 {src[name[2:]]}"
                line = "\n".join(parts)
            lines.append(line)
        T = LEAD + len(PATTERN) * UI + 150e-12
        lines += [".options noopiter gminsteps=0", ".control", "set noaskquit", f"tran 1p {T:.4g}",
                  "wrdata tran.dat v(padp) v(padn) v(xdrv.pm_main) v(mainm)", ".endc", ".end"]
        deck = wd / "tran.sp"
        deck.write_text("\n".join(lines) + "\n")
        spice.run(deck, wd)
        t, (vp, vn, pm, sm) = spice.read_wrdata(wd / "tran.dat", 4)
        vd = vp - vn
        # latency: source edge of symbol 2 (-3 -> +3) to the differential zero crossing
        te = LEAD + 2 * UI + EDGE / 2
        tz = crossing(t, vd, 0.0, te, rising=True)
        lat = tz - te
        centre = lambda k: float(np.interp(LEAD + (k + 0.5) * UI + lat, t, vd))
        lo, hi = centre(1), centre(3)
        r20 = crossing(t, vd, lo + 0.2 * (hi - lo), te, True)
        r80 = crossing(t, vd, lo + 0.8 * (hi - lo), te, True)
        tf = LEAD + 9 * UI + EDGE / 2          # symbol 9: +3 -> -3
        f80 = crossing(t, vd, centre(9) + 0.8 * (centre(8) - centre(9)), tf, False)
        f20 = crossing(t, vd, centre(9) + 0.2 * (centre(8) - centre(9)), tf, False)
        print(f"corner = {a.corner}")
        print(f"codes_pu_pd = {a.zpu} {a.zpd}")
        print(f"pad_rise_20_80_ps = {1e12 * (r80 - r20):.1f}")
        print(f"pad_fall_80_20_ps = {1e12 * (f20 - f80):.1f}")
        print(f"latency_source_to_pad_ps = {1e12 * lat:.1f}")
        # predriver data line (main MSB, P side) 20-80 % edge
        pl, ph = float(np.min(pm)), float(np.max(pm))
        p1 = crossing(t, pm, pl + 0.8 * (ph - pl), te, False)
        p2 = crossing(t, pm, pl + 0.2 * (ph - pl), te, False)
        print(f"predrv_fall_80_20_ps = {1e12 * (p2 - p1):.1f}")
        for k, s in enumerate(PATTERN):
            print(f"sym{k:02d}_{'p' if s > 0 else 'm'}{abs(s)}_mv = {1e3 * centre(k):.1f}")
        # settling: the first of each repeated pair against the second
        dev = max(abs(centre(k) - centre(k + 1)) for k in (0, 2, 4, 6))
        print(f"pair_settle_max_mv = {1e3 * dev:.2f}")
        plot(t, vd, a.corner)
    except (spice.SimError, ValueError, RuntimeError) as e:
        print(f"driver_tran: FAILED: {e}", file=sys.stderr)
        return 1
    return 0


def plot(t, vd, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 2.6), dpi=90)
    ax.plot(1e9 * t, 1e3 * vd, lw=1)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("v(padp) - v(padn) (mV)")
    ax.set_title(f"driver alone, 16 GBd PAM4, schematic, {corner} (benches/blocks/driver_tran.py)", fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    out = ROOT / "build" / "driver_tran" / f"tran_{corner}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    sys.exit(main())
