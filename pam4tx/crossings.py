"""Threshold crossings of two runs of one waveform, paired one to one, and how far each moved.

Used to hold a cheaper lane deck against a reference run of the same deck at tight tolerances: the same
stimulus gives the same sequence of crossings, so each crossing of the reference is paired with the
nearest crossing of the other run through the same threshold in the same direction.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class CrossingError(ValueError):
    pass


@dataclass
class Shift:
    largest_s: float        # largest |t_other - t_reference| over the paired crossings
    mean_s: float           # mean of t_other - t_reference (a common delay shows here)
    paired: int
    unpaired: int           # crossings of either run with no partner within the pairing window


def crossings(t, v, level: float, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Times (linear interpolation) and directions (+1 rising, -1 falling) where v crosses level in
    [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CrossingError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise CrossingError("the waveform is not finite or its time does not increase")
    if not (t[0] <= start < stop <= t[-1]):
        raise CrossingError(f"window {start:.4g}..{stop:.4g} s lies outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    s = v - level
    i = np.flatnonzero(((s[:-1] < 0) & (s[1:] >= 0)) | ((s[:-1] >= 0) & (s[1:] < 0)))
    tc = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    direction = np.where(s[i + 1] > s[i], 1, -1)
    keep = (tc >= start) & (tc <= stop)
    return tc[keep], direction[keep]


def shift(ref: tuple, other: tuple, levels, start: float, stop: float, pair_within: float) -> Shift:
    """Crossings of `other` (t, v) against those of `ref` (t, v) through each level in [start, stop]."""
    if pair_within <= 0:
        raise CrossingError("the pairing window must be positive")
    deltas, unpaired = [], 0
    for level in levels:
        tr, dr = crossings(*ref, level, start, stop)
        to, do = crossings(*other, level, start, stop)
        used = np.zeros(to.size, dtype=bool)
        for t0, d0 in zip(tr, dr):
            cand = np.flatnonzero((do == d0) & ~used & (np.abs(to - t0) <= pair_within))
            if cand.size == 0:
                unpaired += 1
                continue
            j = cand[np.argmin(np.abs(to[cand] - t0))]
            used[j] = True
            deltas.append(to[j] - t0)
        unpaired += int(np.sum(~used))
    if not deltas:
        raise CrossingError("no crossing of the reference could be paired")
    d = np.asarray(deltas)
    return Shift(largest_s=float(np.max(np.abs(d))), mean_s=float(np.mean(d)), paired=int(d.size),
                 unpaired=unpaired)
