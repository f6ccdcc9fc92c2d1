"""Sample-to-edge timing of the serialiser (architecture, section 2, R1).

A sampling element (flop, latch pair or select) samples its data input on edges of its clock. Its
margin at one sample is the time to the nearest edge of the data input, before (setup side) or after
(hold side); the element's margin is the least over its samples, and the block's figure the least over
its elements. Edges are crossings of a threshold (vdd/2), linearly interpolated between points.

Every function here fails (TimingError) on a missing, empty or garbled input, and on a data input with
no edge at all: a check that can't see edges can't pass.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class TimingError(ValueError):
    """An input that the timing measurement can't use."""


def _wave(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise TimingError("a waveform is two 1-D arrays")
    if t.size < 2 or t.size != v.size:
        raise TimingError(f"waveform of {t.size} times and {v.size} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise TimingError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise TimingError("waveform times do not increase")
    return t, v


def crossings(t, v, level: float, direction: str = "both") -> np.ndarray:
    """Times at which v crosses `level`: direction 'rise', 'fall' or 'both'."""
    if direction not in ("rise", "fall", "both"):
        raise TimingError(f"direction must be rise, fall or both, not {direction!r}")
    if not np.isfinite(level):
        raise TimingError("crossing level is not finite")
    t, v = _wave(t, v)
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[idx + 1]
    if direction == "rise":
        idx = idx[rising]
    elif direction == "fall":
        idx = idx[~rising]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _gaps(points, marks, no_points: str, no_marks: str) -> tuple[np.ndarray, np.ndarray]:
    """Per point: (time since the last mark before it, time to the first mark after it); inf where
    no mark lies on that side."""
    p = np.asarray(points, dtype=float)
    m = np.sort(np.asarray(marks, dtype=float))
    if p.size == 0:
        raise TimingError(no_points)
    if m.size == 0:
        raise TimingError(no_marks)
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(m))):
        raise TimingError("non-finite edge times")
    k = np.searchsorted(m, p, side="right")   # m[k-1] <= p < m[k]
    before = np.where(k > 0, p - m[np.clip(k - 1, 0, m.size - 1)], np.inf)
    after = np.where(k < m.size, m[np.clip(k, 0, m.size - 1)] - p, np.inf)
    return before, after


def sample_margins(samples, edges) -> tuple[np.ndarray, np.ndarray]:
    """Per sample: (time since the last edge before it, time to the first edge after it).

    inf where no edge lies on that side. Fails when there are no samples or no edges.
    """
    return _gaps(samples, edges, "no sampling edge in the window",
                 "the data input has no edge: nothing to measure against")


def edge_margins(samples, edges) -> tuple[np.ndarray, np.ndarray]:
    """Per data edge: (time since the last sample before it, time to the first sample after it).

    The first is the hold side of that sample, the second the setup side of the next one, so a margin
    can be charged to the edge (and to the launch that made it). inf where no sample lies on that side.
    """
    return _gaps(edges, samples, "no data edge to measure",
                 "no sampling edge: nothing to measure against")


def assign_edges(edges, expected, tol: float) -> np.ndarray:
    """For each edge, the index of the expected time it lies within `tol` of.

    Fails on an edge near no expected time and on two edges near one: either means the line did not
    change where and as often as it was meant to. No edges give an empty result (a line that holds).
    """
    e = np.asarray(edges, dtype=float)
    x = np.asarray(expected, dtype=float)
    if e.ndim != 1 or x.ndim != 1:
        raise TimingError("edge times are 1-D arrays")
    if x.size == 0:
        raise TimingError("no expected edge times")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(x))) or not (np.isfinite(tol) and tol > 0):
        raise TimingError("non-finite edge times or tolerance")
    if x.size > 1 and np.min(np.diff(np.sort(x))) <= 2 * tol:
        raise TimingError("expected edge times closer than twice the tolerance")
    idx = np.argmin(np.abs(e[:, None] - x[None, :]), axis=1) if e.size else np.zeros(0, dtype=int)
    off = np.abs(e - x[idx]) if e.size else np.zeros(0)
    if np.any(off > tol):
        bad = int(np.argmax(off))
        raise TimingError(f"an edge at {e[bad] * 1e12:.1f} ps lies {off[bad] * 1e12:.1f} ps from the "
                          f"nearest expected time, more than {tol * 1e12:.0f} ps")
    if np.unique(idx).size != idx.size:
        raise TimingError("two edges near one expected time")
    return idx


@dataclass
class Element:
    """One sampling element: its clock edges (times) and its data input's edges (times)."""
    name: str
    samples: np.ndarray
    edges: np.ndarray


@dataclass
class Margin:
    name: str
    setup: float   # least time from a data edge to the sample that follows it
    hold: float    # least time from a sample to the data edge that follows it

    @property
    def least(self) -> float:
        return min(self.setup, self.hold)


def element_margin(el: Element) -> Margin:
    before, after = sample_margins(el.samples, el.edges)
    return Margin(el.name, float(np.min(before)), float(np.min(after)))


def worst(elements: list[Element]) -> tuple[Margin, list[Margin]]:
    """The element with the least margin, and every element's margin."""
    if not elements:
        raise TimingError("no elements to measure")
    ms = [element_margin(el) for el in elements]
    least = min(ms, key=lambda m: m.least)
    if not np.isfinite(least.least):
        raise TimingError("no element has a data edge on either side of a sample")
    return least, ms


def low_time(rises: np.ndarray, falls: np.ndarray) -> float:
    """ck2g's low time, from the fall between its first two rises to the second; F_k = R_k less it."""
    if rises.size < 2:
        raise TimingError("fewer than two ck2g rises")
    between = falls[(falls > rises[0]) & (falls < rises[1])]
    if between.size != 1:
        raise TimingError(f"{between.size} ck2g falls between its first two rises")
    return float(rises[1] - between[0])


def quarter_phase_skew(rises: list, period: float) -> float:
    """Largest |error| of phases 1..3 from k*period/4 after phase 0, over their rising edges.

    rises: four arrays of rising-edge times (phase 0, 90, 180, 270). Each edge of phase k is paired
    with the latest phase-0 edge before it.
    """
    if len(rises) != 4:
        raise TimingError("four quarter phases are needed")
    r0 = np.sort(np.asarray(rises[0], dtype=float))
    if r0.size == 0:
        raise TimingError("phase 0 has no rising edge")
    worst_err = 0.0
    for k in (1, 2, 3):
        rk = np.asarray(rises[k], dtype=float)
        i = np.searchsorted(r0, rk, side="right") - 1
        ok = i >= 0
        if not np.any(ok):
            raise TimingError(f"phase {k * 90} has no rising edge after one of phase 0")
        err = (rk[ok] - r0[i[ok]]) - k * period / 4
        worst_err = max(worst_err, float(np.max(np.abs(err))))
    return worst_err


def delays_after(events, references, least: float = 0.0) -> np.ndarray:
    """For each event, the time since the latest reference edge at least `least` before it.

    With references every T, the delay is found in [least, least + T): a delay close to T is not
    mistaken for one close to 0 when `least` is set below the smallest physical delay.
    """
    ev = np.asarray(events, dtype=float)
    ref = np.sort(np.asarray(references, dtype=float))
    if ev.size == 0 or ref.size == 0:
        raise TimingError("no events or no reference edges")
    i = np.searchsorted(ref, ev - least, side="right") - 1
    if np.any(i < 0):
        raise TimingError("an event comes before every reference edge")
    return ev - ref[i]


def sample_bits(t, v, times, level: float) -> np.ndarray:
    """Logic values (v > level) of a waveform at the given times (all inside its span)."""
    t, v = _wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise TimingError("no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise TimingError("a sampling time lies outside the waveform")
    return (np.interp(times, t, v) > level).astype(int)


def switched_capacitance(t, i, swing: float, rises, falls, span: float) -> float:
    """Largest charge a load takes on one edge of its input, over the swing (farads).

    i is the current into the load. Each edge's charge is integrated over `span` from its start, so
    the span must cover the load's settling. The load must take charge on every rise and give it
    back on every fall: a charge of the wrong sign means swapped edges or a reversed current.
    """
    t, i = _wave(t, i)
    if not (np.isfinite(swing) and swing > 0) or not (np.isfinite(span) and span > 0):
        raise TimingError("swing and span must be positive")
    starts = [(float(x), 1.0) for x in np.atleast_1d(np.asarray(rises, dtype=float))]
    starts += [(float(x), -1.0) for x in np.atleast_1d(np.asarray(falls, dtype=float))]
    if not starts:
        raise TimingError("no edge to integrate")
    q_all = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    largest = 0.0
    for start, sign in starts:
        if not np.isfinite(start) or start < t[0] or start + span > t[-1]:
            raise TimingError("an edge's span lies outside the waveform")
        q = float(np.interp(start + span, t, q_all) - np.interp(start, t, q_all)) * sign
        if q <= 0:
            raise TimingError(f"the load gave charge on the edge at {start * 1e12:.1f} ps where it should take it")
        largest = max(largest, q / swing)
    return largest
