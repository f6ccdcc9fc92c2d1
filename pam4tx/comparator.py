"""Measurements of the clocked comparator: decisions, trip point, offset, decision time.

Sign convention (doc/calibration.md): outp = 1 when V(positive side) - V(negative side) + Vos > 0,
and with swap = 0 the positive side sees inp. A trip point is the differential input vd = inp - inn
at which the decision changes.
"""
from __future__ import annotations

import numpy as np


class ComparatorError(RuntimeError):
    """A decision that can't be read, or decisions that give no single trip point."""


def crossing(t, v, level: float, after: float, rising: bool | None = None) -> float:
    """First time after `after` at which v crosses `level` (linear interpolation); nan if none."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i0 = int(np.searchsorted(t, after))
    if i0 < 1:
        i0 = 1
    above = v >= level
    change = np.nonzero(above[i0:] != above[i0 - 1:-1])[0] + i0
    for i in change:
        up = bool(above[i])
        if rising is not None and up != rising:
            continue
        f = (level - v[i - 1]) / (v[i] - v[i - 1])
        return float(t[i - 1] + f * (t[i] - t[i - 1]))
    return float("nan")


def decisions(t, outp, outn, times, vdd: float) -> list[int]:
    """The decision (1 when outp is high) read at each of `times`.

    Fails when the outputs are not complementary full-swing levels there (no decision, a
    metastable or a stuck output), or when a time lies outside the record.
    """
    t = np.asarray(t, float)
    if t.size < 2:
        raise ComparatorError("empty record")
    out = []
    for ts in times:
        if ts < t[0] or ts > t[-1]:
            raise ComparatorError(f"sample time {ts:.4g} s outside the record")
        p = float(np.interp(ts, t, outp))
        n = float(np.interp(ts, t, outn))
        if p > 0.8 * vdd and n < 0.2 * vdd:
            out.append(1)
        elif n > 0.8 * vdd and p < 0.2 * vdd:
            out.append(0)
        else:
            raise ComparatorError(f"no decision at {ts:.4g} s: outp {p:.3f} V, outn {n:.3f} V")
    return out


# A decision is final once the outputs are beyond FINAL_OUT and 1 - FINAL_OUT of vdd and the latch
# has regenerated, its losing node below 1 - FINAL_OUT and its winning node above FINAL_LATCH. The
# winning node then creeps on to vdd only as the d nodes discharge, which can take 0.7 ns at ss_cold.
FINAL_OUT = 0.9
FINAL_LATCH = 0.6


def final_decision(t, outp, outn, latch_p, latch_n, sample: float, edge: float, vdd: float) -> int:
    """The decision read at `sample`, from a record that may end before it.

    A record that reaches `sample` is read there as `decisions` reads it. One that ends earlier (a
    transient stopped once the decision was made) must end after the clock edge at `edge` with the
    decision final (FINAL_OUT, FINAL_LATCH): outp and latch_p high, outn and latch_n low, for a 1.
    """
    t = np.asarray(t, float)
    rows = [np.asarray(v, float) for v in (outp, outn, latch_p, latch_n)]
    if t.size < 2 or any(v.shape != t.shape for v in rows) or \
            not all(np.all(np.isfinite(v)) for v in [t, *rows]):
        raise ComparatorError("record missing or garbled")
    if t[-1] >= sample:
        return decisions(t, outp, outn, [sample], vdd)[0]
    if t[-1] <= edge:
        raise ComparatorError(f"record ends at {t[-1]:.4g} s, before the clock edge at {edge:.4g} s")
    # 1 uV for the digits of the simulator's output file
    high, latched, low = FINAL_OUT * vdd - 1e-6, FINAL_LATCH * vdd - 1e-6, (1 - FINAL_OUT) * vdd + 1e-6
    p, n, a, b = (float(v[-1]) for v in rows)
    if p >= high and n <= low and a >= latched and b <= low:
        return 1
    if n >= high and p <= low and b >= latched and a <= low:
        return 0
    raise ComparatorError(f"record ends at {t[-1]:.4g} s before its decision is final: outp {p:.3f} V, "
                          f"outn {n:.3f} V, latch {a:.3f} / {b:.3f} V")


def trip_bracket(vd, dec, polarity: int = 1) -> tuple[float, float]:
    """The two neighbouring inputs between which the decision changes.

    vd: differential inputs (any order); dec: the decisions at them. polarity +1 when the decision
    is 1 above the trip point (swap = 0), -1 when it is 1 below it (swap = 1). Fails when the
    decisions do not change exactly once across the sorted inputs.
    """
    if len(vd) != len(dec) or len(vd) < 2:
        raise ComparatorError("need at least two inputs with a decision each")
    if polarity not in (1, -1):
        raise ComparatorError("polarity is +1 or -1")
    order = np.argsort(vd)
    x = np.asarray(vd, float)[order]
    d = np.asarray(dec, int)[order]
    if polarity < 0:
        d = 1 - d
    steps = np.nonzero(np.diff(d) != 0)[0]
    if steps.size == 0:
        side = "above" if d[0] == 0 else "below"
        raise ComparatorError(f"the trip point lies {side} the inputs tried "
                              f"({x[0] * 1e3:.3f} .. {x[-1] * 1e3:.3f} mV)")
    if steps.size > 1 or d[steps[0]] != 0:
        raise ComparatorError("decisions are not monotonic in the input: "
                              + " ".join(f"{v * 1e3:.3f}:{k}" for v, k in zip(x, d)))
    i = int(steps[0])
    return float(x[i]), float(x[i + 1])


def refine(lo: float, hi: float, count: int) -> list[float]:
    """`count` inputs evenly inside the bracket (lo, hi), ends excluded."""
    if not hi > lo or count < 1:
        raise ComparatorError("refine needs lo < hi and a positive count")
    return [lo + (hi - lo) * (k + 1) / (count + 1) for k in range(count)]


def offset_from_trip(trip: float, swap: int) -> float:
    """Input-referred offset Vos from the trip point vd = inp - inn, by the sign convention."""
    if swap not in (0, 1):
        raise ComparatorError("swap is 0 or 1")
    return -trip if swap == 0 else trip


def decision_times(t, clk, outp, outn, edges, vdd: float, window: float) -> list[float]:
    """Time from each clock edge (clk rising through vdd/2) to an output rising through vdd/2.

    `edges` are times just before each rising clock edge; an output must rise within `window` of
    its edge. Only a decision that changes the outputs has a time; the others are nan.
    """
    res = []
    for e in edges:
        tc = crossing(t, clk, vdd / 2, e, rising=True)
        if np.isnan(tc) or tc > e + window:
            raise ComparatorError(f"no clock edge within {window:.3g} s after {e:.4g} s")
        ts = [crossing(t, v, vdd / 2, tc, rising=True) for v in (outp, outn)]
        ts = [x for x in ts if not np.isnan(x) and x < e + window]
        res.append(float(min(ts) - tc) if ts else float("nan"))
    return res


def integrated_noise(f, density, t_int: float, f_low: float = 10e6) -> float:
    """rms of an input noise of one-sided density `density` (V/sqrt(Hz)) averaged over t_int.

    An average over t_int passes white noise of density S as S^2 / (2 t_int); S is taken as the
    rms of the density over f_low .. 1 / (2 pi t_int), the band the average passes, where the
    frozen circuit's density is the preamplifier's own (above it, noise made behind the input
    network is referred through that network's roll-off and no longer stands for an input).
    """
    f = np.asarray(f, float)
    d = np.asarray(density, float)
    if f.size < 2 or f.size != d.size or np.any(~np.isfinite(d)) or np.any(d < 0):
        raise ComparatorError("noise density missing or garbled")
    if not t_int > 0:
        raise ComparatorError("integration time must be positive")
    f_high = 1.0 / (2 * np.pi * t_int)
    band = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(band) < 2:
        raise ComparatorError(f"the noise record does not cover {f_low:.3g} .. {f_high:.3g} Hz")
    s2 = np.trapezoid(d[band] ** 2, np.log(f[band])) / (np.log(f[band][-1]) - np.log(f[band][0]))
    return float(np.sqrt(s2 / (2 * t_int)))
