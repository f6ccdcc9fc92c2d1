"""Measurements of the SST driver: DC levels, output impedance, de-emphasis, trim code, pad-node
capacitance and return loss. Pure functions on numbers that the driver's benches read from ngspice.

Conventions: a level is the differential DC voltage v(padp) - v(padn) with the symbol held; the four
levels are given in the order -3, -1, +1, +3. Impedances in ohm, capacitances in farad.
"""
from __future__ import annotations

import itertools
import math

import numpy as np

# Trim segments of one side, in 1/8 unit: 2, 1, 1/2, 1/4, 1/8, 1/8 unit (circuits/sst_trim.sp).
TRIM_WEIGHTS = (16, 8, 4, 2, 1, 1)
TRIM_CHOICES = ("+M", "-M", "+L", "-L")
TRIM_RANGE = 16          # |ti|, |to| <= 16 steps of 1/4 unit (2 units)


def _finite(name, *xs):
    for x in xs:
        if x is None or not np.all(np.isfinite(np.asarray(x, dtype=float))):
            raise ValueError(f"{name}: missing or non-finite input")


def trim_sums(choices) -> tuple[int, int]:
    """Signed sums (a on M, b on L), in 1/8 unit, of one side's segment choices (0 +M, 1 -M, 2 +L, 3 -L)."""
    if len(choices) != len(TRIM_WEIGHTS) or any(c not in (0, 1, 2, 3) for c in choices):
        raise ValueError(f"trim choices must be {len(TRIM_WEIGHTS)} values of 0..3, not {choices!r}")
    a = b = 0
    for w, c in zip(TRIM_WEIGHTS, choices):
        if c == 0:
            a += w
        elif c == 1:
            a -= w
        elif c == 2:
            b += w
        else:
            b -= w
    return a, b


def trim_segments(ti: int, to: int) -> tuple[int, ...]:
    """Segment choices for a trim code: inner shift ti and outer shift to, -16..16 steps of 1/4 unit.

    a = ti + to on M and b = to - ti on L (1/8 unit), so inner levels move by a - b = 2 ti and outer by
    a + b = 2 to eighths. Search: all 4^6 assignments in order (segment 0 the most significant digit),
    the fewest distinct choices, then the first. The same search is in circuits/top/driver.tcl.
    """
    for name, v in (("ti", ti), ("to", to)):
        if not isinstance(v, (int, np.integer)) or isinstance(v, bool) or abs(v) > TRIM_RANGE:
            raise ValueError(f"trim {name} must be an integer within +-{TRIM_RANGE}, not {v!r}")
    a, b = ti + to, to - ti
    best, bestk = None, 99
    for ch in itertools.product(range(4), repeat=len(TRIM_WEIGHTS)):
        if trim_sums(ch) == (a, b):
            k = len(set(ch))
            if k < bestk:
                best, bestk = ch, k
    if best is None:
        raise ValueError(f"trim code {ti},{to} is out of reach")
    return best


def trim_shift_pct(neutral, trimmed) -> tuple[float, float]:
    """Inner and outer level shifts of a trim code, in % of the neutral code's level step.

    Each is half the change of the inner span (V+1 - V-1) or of the outer span (V+3 - V-3), so a code
    that moves both inner levels outward by s gives an inner shift of s over the step (V+3 - V-3) / 3.
    """
    lv0, lv = levels_check(neutral), levels_check(trimmed)
    step = (lv0[3] - lv0[0]) / 3
    inner = ((lv[2] - lv[1]) - (lv0[2] - lv0[1])) / 2 / step * 100
    outer = ((lv[3] - lv[0]) - (lv0[3] - lv0[0])) / 2 / step * 100
    return float(inner), float(outer)


TRIM_EXTREMES = ((16, 0), (-16, 0), (0, 16), (0, -16))


def trim_shift(extremes: dict, trim) -> np.ndarray:
    """Shift of each level at a trim code, linear in the code from the level shifts at the extremes.

    extremes: {(16, 0): shift, (-16, 0): ..., (0, 16): ..., (0, -16): ...}, each the four levels at that
    code less those at (0, 0). Each trim takes the extreme on its own side of zero.
    """
    if set(extremes) != set(TRIM_EXTREMES):
        raise ValueError(f"trim extremes must be {TRIM_EXTREMES}, not {sorted(extremes)}")
    ti, to = trim
    for name, v in (("inner", ti), ("outer", to)):
        if not isinstance(v, (int, np.integer)) or isinstance(v, bool) or abs(v) > TRIM_RANGE:
            raise ValueError(f"trim {name} must be an integer within +-{TRIM_RANGE}, not {v!r}")
    shifts = {}
    for key, d in extremes.items():
        a = np.asarray(d, dtype=float)
        if a.shape != (4,):
            raise ValueError(f"the shift at trim {key} must hold four levels, not {a.shape}")
        _finite(f"trim shift at {key}", a)
        shifts[key] = a
    inner = shifts[(TRIM_RANGE, 0)] if ti >= 0 else shifts[(-TRIM_RANGE, 0)]
    outer = shifts[(0, TRIM_RANGE)] if to >= 0 else shifts[(0, -TRIM_RANGE)]
    return inner * abs(ti) / TRIM_RANGE + outer * abs(to) / TRIM_RANGE


def best_trim(neutral, extremes: dict, found, reach: int = 4) -> tuple[tuple[int, int], float]:
    """The trim pair within `reach` codes of `found` (each code alone, inside the trim range) whose
    predicted levels, neutral levels plus trim_shift, give the highest RLM; with that RLM.

    RLM does not change with the levels' scale, so pairs along a line of about three outer codes to an
    inner one reach nearly the same RLM. Within 1e-9 of RLM the pair that moves the codes least in all
    wins, then the one that moves the inner code least, so the found pair keeps its place against an
    equal.
    """
    lv = levels_check(neutral)
    ti0, to0 = found
    if abs(ti0) > TRIM_RANGE or abs(to0) > TRIM_RANGE or reach < 0:
        raise ValueError(f"found trim {found!r} or reach {reach} out of range")
    best, best_rlm, best_moves = None, -np.inf, None
    for ti in range(max(-TRIM_RANGE, ti0 - reach), min(TRIM_RANGE, ti0 + reach) + 1):
        for to in range(max(-TRIM_RANGE, to0 - reach), min(TRIM_RANGE, to0 + reach) + 1):
            r = rlm(lv + trim_shift(extremes, (ti, to)))
            moves = (abs(ti - ti0) + abs(to - to0), abs(ti - ti0))
            if r > best_rlm + 1e-9 or (r > best_rlm - 1e-9 and moves < best_moves):
                best, best_rlm, best_moves = (ti, to), max(r, best_rlm), moves
    return best, float(best_rlm)


def trim_shortfall(rlm_found: float, rlm_best: float) -> float:
    """RLM that the best pair gains over the found pair, never below zero (the found pair is one of
    those searched)."""
    _finite("trim shortfall", rlm_found, rlm_best)
    for r in (rlm_found, rlm_best):
        if not 0 < r <= 1:
            raise ValueError(f"an RLM must lie in (0, 1], not {r}")
    return max(0.0, float(rlm_best) - float(rlm_found))


def worst(values, largest: bool = True) -> float:
    """The largest (or least) of a per-seed figure; every seed must have given one."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size == 0:
        raise ValueError("no per-seed figures given")
    _finite("per-seed figures", v)
    return float(v.max() if largest else v.min())


def trim_step_v(vdd: float, units: int = 60) -> float:
    """Single-ended pad step of one trim code step (1/4 unit of the side's sum) into 50 ohm to vdd/2."""
    return vdd / (units * 16)


def levels_check(levels):
    lv = np.asarray(levels, dtype=float)
    if lv.shape != (4,):
        raise ValueError(f"four levels (-3, -1, +1, +3) are needed, not {lv.shape}")
    _finite("levels", lv)
    if not (lv[0] < lv[1] < lv[2] < lv[3]):
        raise ValueError(f"levels are not increasing from -3 to +3: {lv}")
    return lv


def inner_outer_ratio(levels) -> float:
    """(V(+1) - V(-1)) / (V(+3) - V(-3)); 1/3 for evenly spaced levels."""
    lv = levels_check(levels)
    return (lv[2] - lv[1]) / (lv[3] - lv[0])


def rlm(levels) -> float:
    """Ratio of level mismatch: min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2), with
    ES1 = (V-1 - Vmid) / (V-3 - Vmid), ES2 = (V+1 - Vmid) / (V+3 - Vmid), Vmid = (V+3 + V-3) / 2.

    The four levels may be given from -3 up or from +3 down; they must be strictly monotonic.
    """
    lv = np.asarray(levels, dtype=float)
    if lv.shape == (4,) and np.all(np.isfinite(lv)) and np.all(np.diff(lv) < 0):
        lv = lv[::-1]
    lv = levels_check(lv)
    mid = 0.5 * (lv[3] + lv[0])
    es1 = (lv[1] - mid) / (lv[0] - mid)
    es2 = (lv[2] - mid) / (lv[3] - mid)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def swing_vppd(levels) -> float:
    lv = levels_check(levels)
    return float(lv[3] - lv[0])


def zout_two_loads(v1: float, r1: float, v2: float, r2: float, vt: float) -> float:
    """Source impedance from the pad voltage into two load resistors to the termination voltage vt.

    I = (v - vt) / r leaves the pad; v = Vth - Z I, so Z = -(v1 - v2) / (I1 - I2).
    """
    _finite("zout", v1, r1, v2, r2, vt)
    if r1 <= 0 or r2 <= 0 or r1 == r2:
        raise ValueError("zout needs two different positive loads")
    i1, i2 = (v1 - vt) / r1, (v2 - vt) / r2
    if i1 == i2:
        raise ValueError("zout: equal currents into the two loads (is the driver connected?)")
    z = -(v1 - v2) / (i1 - i2)
    if z <= 0:
        raise ValueError(f"zout: non-positive source impedance {z:.3g} ohm (garbled input)")
    return z


def deemphasis_db(v_transition: float, v_steady: float) -> float:
    """20 log10 of the transition amplitude over the steady amplitude (both positive)."""
    _finite("deemphasis", v_transition, v_steady)
    if v_steady <= 0 or v_transition <= 0:
        raise ValueError("de-emphasis needs positive amplitudes")
    return 20 * math.log10(v_transition / v_steady)


def steps_db(values) -> float:
    """Largest absolute step between adjacent entries of a code table (dB)."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2:
        raise ValueError("a table of at least two codes is needed")
    _finite("steps", v)
    return float(np.abs(np.diff(v)).max())


def ideal_deemphasis_db(k: int, units: int = 56) -> float:
    """20 log10(units / (units - 2k)): k units of `units` on the opposite tap."""
    return 20 * math.log10(units / (units - 2 * k))


def cap_from_admittance(f, y) -> np.ndarray:
    """Capacitance Im(Y) / (2 pi f) of an admittance at each frequency."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.shape != y.shape or f.size == 0:
        raise ValueError("frequency and admittance must be the same non-empty shape")
    _finite("cap", f, y.real, y.imag)
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    return y.imag / (2 * np.pi * f)


def at_source_impedance(y, z: float) -> np.ndarray:
    """A side's admittance (lowest frequency first) with its DC conductance moved to 1 / z.

    The capacitive part and the frequency-dependent conductance of the leg nodes are kept, so a driver
    measured near 50 ohm can be read at the ends of its calibrated range (55 ohm).
    """
    yy = np.asarray(y, dtype=complex)
    if yy.ndim != 1 or yy.size == 0:
        raise ValueError("no admittance given")
    _finite("admittance", yy.real, yy.imag, z)
    if z <= 0 or yy[0].real <= 0:
        raise ValueError("a positive source impedance and DC conductance are needed")
    return yy - yy[0].real + 1 / z


def return_loss_db(zdiff, z0: float = 100.0) -> np.ndarray:
    """Differential return loss -20 log10 |(Z - Z0) / (Z + Z0)| at each frequency."""
    z = np.asarray(zdiff, dtype=complex)
    if z.size == 0:
        raise ValueError("no impedance given")
    _finite("return loss", z.real, z.imag)
    gamma = np.abs((z - z0) / (z + z0))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(np.maximum(gamma, 1e-12))


def nearest_code(codes, z, target: float = 50.0) -> int:
    """The code whose impedance is nearest the target (the lower code on a tie)."""
    c = np.asarray(codes)
    zz = np.asarray(z, dtype=float)
    if c.shape != zz.shape or c.size == 0:
        raise ValueError("codes and impedances must be the same non-empty shape")
    _finite("nearest_code", zz)
    i = int(np.argmin(np.abs(zz - target) + 1e-12 * np.arange(zz.size)))
    return int(c[i])


def code_step_pct(z, code: int) -> float:
    """Largest relative impedance step (%) to either neighbour of `code` in a table indexed by code."""
    zz = np.asarray(z, dtype=float)
    _finite("code_step", zz)
    if not 0 <= code < zz.size:
        raise ValueError("code outside the table")
    steps = []
    if code > 0:
        steps.append(abs(zz[code] - zz[code - 1]) / zz[code])
    if code < zz.size - 1:
        steps.append(abs(zz[code + 1] - zz[code]) / zz[code])
    return 100 * max(steps)


def zout_two_terms(v1: float, vt1: float, v2: float, vt2: float, r: float) -> float:
    """Source impedance from the pad voltage with its load r returned to two termination voltages.

    v = (Vth r + vt Z) / (r + Z), so k = dv / dvt = Z / (r + Z) and Z = r k / (1 - k).
    """
    _finite("zout", v1, vt1, v2, vt2, r)
    if r <= 0 or vt1 == vt2:
        raise ValueError("zout needs a positive load and two different termination voltages")
    k = (v2 - v1) / (vt2 - vt1)
    if not 0 < k < 1:
        raise ValueError(f"zout: pad moved by {k:.3g} of the termination step (garbled input)")
    return r * k / (1 - k)
