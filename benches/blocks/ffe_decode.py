#!/usr/bin/env python3
"""Block bench of ffe_decode, the FFE codes into the unit groups' tap selects, into its real loads.

    python3 benches/blocks/ffe_decode.py [--corner tt]

One transient steps FFE_POST through 0..31 and FFE_PRE through 0..15 together (pre = post mod 16), each
code pin from a source with 15 ps edges through 1 kOhm (about a register flop's output) into the
driver's 20 fF code line; each select pair carries its group's predrv (mult = the group's units) and
the driver's 4 fF select line. At the end of each 300 ps code the bench reads every select pair and
counts the units each tap takes; a legal code (post 0..18, pre 0..10) must take exactly its units,
with each pair complementary.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from serializer_common import ROOT, main, setup, spice  # noqa: F401 (ROOT puts the project on sys.path)

HOLD = 300e-12
EDGE = 15e-12
# group name: (units, tap)
GROUPS = {"po1": (1, "post"), "po2": (2, "post"), "po4": (4, "post"), "po8": (8, "post"), "po3": (3, "post"),
          "pr1": (1, "pre"), "pr2": (2, "pre"), "pr4": (4, "pre"), "pr3": (3, "pre")}
CODE_PINS = ["pre3", "pre2", "pre1", "pre0", "post4", "post3", "post2", "post1", "post0"]
POST_MAX, PRE_MAX = 18, 10


class DecodeError(ValueError):
    pass


def codes() -> list[tuple[int, int]]:
    """(pre, post) of each held code: post 0..31, pre = post mod 16."""
    return [(k % 16, k) for k in range(32)]


def pin_bit(pin: str, pre: int, post: int) -> int:
    tap, bit = pin[:-1], int(pin[-1])
    return ((pre if tap == "pre" else post) >> bit) & 1


def units_on_taps(levels: dict[str, tuple[float, float]], vdd: float) -> dict[str, int]:
    """Units on the post and pre taps from each group's (sel, selb) voltages.

    A group is on its tap when selb is high and sel low, on main the other way round; a pair that is
    not complementary within 20 % of vdd of the rails raises.
    """
    missing = set(GROUPS) - set(levels)
    if missing:
        raise DecodeError(f"no select levels for groups {sorted(missing)}")
    out = {"post": 0, "pre": 0}
    for g, (n, tap) in GROUPS.items():
        sel, selb = levels[g]
        if not (np.isfinite(sel) and np.isfinite(selb)):
            raise DecodeError(f"group {g}: select levels {sel!r}, {selb!r}")
        hi, lo = 0.8 * vdd, 0.2 * vdd
        if selb >= hi and sel <= lo:
            out[tap] += n
        elif not (sel >= hi and selb <= lo):
            raise DecodeError(f"group {g}: sel {sel:.3f} V and selb {selb:.3f} V are not a logic pair")
    return out


def deck(hdr: Path, net: Path, vdd: float) -> tuple[list[str], list[str]]:
    seq = codes()
    L = [f".include {hdr}", f".include {net}", "* ffe_decode block bench (benches/blocks/ffe_decode.py)",
         "Vtx vdd_tx 0 PWL(0 0 50p {vdd})"]
    for pin in CODE_PINS:
        vals = [vdd * pin_bit(pin, pre, post) for pre, post in seq]
        tv = [(0.0, vals[0])]
        for k in range(1, len(vals)):
            if vals[k] != vals[k - 1]:
                tv += [(k * HOLD, vals[k - 1]), (k * HOLD + EDGE, vals[k])]
        L.append(f"Vc_{pin} cs_{pin} 0 PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in tv) + ")")
        L.append(f"Rc_{pin} cs_{pin} {pin} 1k")
        L.append(f"Cw_{pin} {pin} 0 {{20f*cap_scale}}")
    sel = [f"{p}_{g}" for g in GROUPS for p in ("sel", "selb")]
    L.append(f"Xdut {' '.join(CODE_PINS)} {' '.join(sel)} vdd_tx 0 ffe_decode")
    L.append("* each group's predrv (its select gates), streams held, and the driver's select lines")
    L.append("Vlo lo 0 0")
    for g, (n, _) in GROUPS.items():
        L.append(f"Xpd_{g} lo lo lo lo sel_{g} selb_{g} pm_{g} pl_{g} nm_{g} nl_{g} vdd_tx 0 predrv mult={n}")
        L.append(f"Cw_sel_{g} sel_{g} 0 {{4f*cap_scale}}")
        L.append(f"Cw_selb_{g} selb_{g} 0 {{4f*cap_scale}}")
    return L, [f"v({s})" for s in sel]


def bench(corner: str) -> int:
    work, hdr, net, vdd = setup("ffe_decode", corner, ["ffe_decode", "predrv"])
    lines, vectors = deck(hdr, net, vdd)
    seq = codes()
    body = lines + [".option abstol=1e-10 vntol=1e-5", ".control",
                    f"tran 1p {len(seq) * HOLD:.4e} 0 5p uic",
                    "wrdata ffe_decode.dat " + " ".join(vectors), "quit", ".endc", ".end"]
    d = work / "ffe_decode.sp"
    d.write_text("\n".join(body) + "\n")
    spice.run(d, work)
    t, ys = spice.read_wrdata(work / "ffe_decode.dat", ncols=len(vectors))
    if t[-1] < len(seq) * HOLD - 10e-12:
        raise spice.SimError(f"the transient ended at {t[-1]:.3g} s, before its {len(seq)} codes")
    errors, legal = 0, 0
    print(f"# ffe_decode block bench, corner {corner}, schematic")
    for k, (pre, post) in enumerate(seq):
        at = (k + 1) * HOLD - 5e-12
        v = [float(np.interp(at, t, y)) for y in ys]
        levels = {g: (v[2 * i], v[2 * i + 1]) for i, g in enumerate(GROUPS)}
        try:
            units = units_on_taps(levels, vdd)
        except DecodeError as err:
            print(f"code pre {pre} post {post}: {err}")
            errors += 1
            continue
        want = {"post": post if post <= POST_MAX else None, "pre": pre if pre <= PRE_MAX else None}
        for tap in ("post", "pre"):
            if want[tap] is None:
                continue
            legal += 1
            if units[tap] != want[tap]:
                print(f"code {tap} {want[tap]}: {units[tap]} units on the tap")
                errors += 1
    print(f"ffe_decode_codes_checked = {legal}")
    print(f"ffe_decode_errors = {errors}")
    return 0 if errors == 0 and legal == (POST_MAX + 1) + 2 * (PRE_MAX + 1) else 1


if __name__ == "__main__":
    sys.exit(main(bench))
