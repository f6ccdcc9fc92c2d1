"""The model's eyes: the lane-condition pattern eye, the statistical eye at 1e-12 and the FFE choice.

Far end of a symbol stream a_n through the linear model (model.pulse, model.ffe), with l(a) the
driver's measured source level of symbol a in level units and u_h the far-end unit step of one
symbol's response h:

    v(t) = v_off + sum_n (l(a_n) - l(a_n-1)) u_h(t - n UI),   l(a_-1) = 0

Lane-condition eye: v(t) for the lane's own stream (idle, run-in, PRBS7), no noise, no jitter,
measured by pam4tx.eye.measure over the 127 PRBS symbols, exactly as the lane's far end is. Before the
stream the source rests at its midpoint, or, when given, repeats the lane's own start-up: its pads
before the stream, FFE off, one level a UI. The cable's slow tail carries that start-up into the
compared symbols.

Statistical eye: at a sampling instant t_s the cursors are c_k = h(t_s + k UI). For the level l sent,
the sample is c_0 l + D + n, with D = sum over k != 0 of c_k a_k (every a_k independent and uniform
over the four levels) and n Gaussian noise. The distribution of D is the convolution of the
per-cursor distributions (four equal masses at c_k l(a)), on a grid of DV with each mass split
between its two neighbouring bins. Eye i lies between levels i and i+1; at symbol error rate b its
height is

    (c_0 l_i+1 + q_b) - (c_0 l_i + q_1-b)

with q_b and q_1-b the quantiles of D + n at b and 1 - b: the error rate of each level against each
neighbouring threshold, given that level, is b. Jitter is a Gaussian offset of the sampling instant
(the same for every cursor of one decision), averaged over Gauss-Hermite nodes; it moves the cursors
within NEAR of the main one, and the tail beyond is taken at the nominal instant. The instant is the
one, within half a UI of h's peak, where the smallest eye is largest. Every figure of it is an estimate.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from model import ffe as mffe
from model import pulse as mp
from pam4tx import eye as peye
from pam4tx import prbs

UI = mp.UI
OVERSAMPLE = mp.OVERSAMPLE
BER = 1e-12
NOISE_V = 1e-3
JITTER_UI = 0.01
DV = 1e-5
NEAR = (-6, 32)
JITTER_NODES = 16
NOISE_REACH = 9.0
LANE_IDLE = prbs.SLOTS
LANE_COMPARED = 127
LANE_TAIL = 16
LANE_FFE = (2, 14)
CODE_KEYS = ("zpu_p", "zpd_p", "zpu_n", "zpd_n", "trim_p", "trim_n")


class ModelEyeError(ValueError):
    """An input from which no model eye can be made."""


class NoAgreementFigure(ValueError):
    """The agreement figure has no meaning: the lane's eye is not open."""


def model_eye_error_pct(model_mv, lane_mv) -> float:
    """100 |model - lane| / lane, the model's eye against the transistor lane's."""
    try:
        m, l = float(model_mv), float(lane_mv)
    except (TypeError, ValueError) as e:
        raise ModelEyeError(f"eye heights must be numbers, not {model_mv!r} and {lane_mv!r}") from e
    if not (np.isfinite(m) and np.isfinite(l)):
        raise ModelEyeError("eye heights must be finite")
    if l <= 0:
        raise NoAgreementFigure(f"the lane's eye is {l:g} mV: no agreement figure for a closed eye")
    return 100 * abs(m - l) / l


# ------------------------------------------------------------------ ISI distribution

@dataclass
class Distribution:
    """Masses p on the values (lo + i) dv."""
    lo: int
    p: np.ndarray
    dv: float

    def values(self) -> np.ndarray:
        return (self.lo + np.arange(self.p.size)) * self.dv


def _levels(levels) -> np.ndarray:
    lv = np.asarray(levels, dtype=float)
    if lv.shape != (4,) or not np.all(np.isfinite(lv)) or not np.all(np.diff(lv) > 0):
        raise ModelEyeError(f"four increasing finite levels are needed, not {levels!r}")
    return lv


def isi_distribution(cursors, levels, dv: float = DV, start: Distribution | None = None) -> Distribution:
    """Distribution of sum_k c_k a_k, each a_k uniform over the levels, by convolution."""
    lv = _levels(levels)
    c = np.atleast_1d(np.asarray(cursors, dtype=float))
    if c.ndim != 1 or not np.all(np.isfinite(c)):
        raise ModelEyeError("cursors must be a finite 1-D array")
    if not dv > 0:
        raise ModelEyeError("the grid step must be positive")
    d = start if start is not None else Distribution(0, np.ones(1), dv)
    if d.dv != dv:
        raise ModelEyeError("a distribution can only grow on its own grid")
    lo, p = d.lo, d.p
    w = 1.0 / lv.size
    for ck in c:
        s = ck * lv / dv
        f = np.floor(s).astype(int)
        r = s - f
        new_lo = lo + int(f.min())
        out = np.zeros(p.size + int(f.max() - f.min()) + 2)
        n = p.size
        for fj, rj in zip(f, r):
            i0 = lo + fj - new_lo
            out[i0:i0 + n] += (w * (1 - rj)) * p
            out[i0 + 1:i0 + 1 + n] += (w * rj) * p
        nz = np.flatnonzero(out)
        lo, p = new_lo + int(nz[0]), out[nz[0]:nz[-1] + 1]
    return Distribution(lo, p, dv)


def tails(d: Distribution, sigma: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(x, F, S): P(D + n <= x) and P(D + n >= x) on a grid, n Gaussian of rms sigma."""
    if sigma < 0 or not np.isfinite(sigma):
        raise ModelEyeError("the noise must be a finite rms value >= 0")
    p = d.p
    n = p.size
    if sigma == 0:
        return d.values(), np.cumsum(p), np.cumsum(p[::-1])[::-1]
    # masses more than m bins away count as wholly on one side
    m = int(np.ceil(NOISE_REACH * sigma / d.dv))
    z = np.arange(-m, m + 1) * d.dv / sigma
    k = np.arange(n + 2 * m)
    x = (d.lo - m + k) * d.dv
    cum = np.cumsum(p)
    rev = np.cumsum(p[::-1])[::-1]
    below = np.where(k - 2 * m - 1 >= 0, cum[np.clip(k - 2 * m - 1, 0, n - 1)], 0.0)
    above = np.where(k + 1 <= n - 1, rev[np.clip(k + 1, 0, n - 1)], 0.0)
    f = np.convolve(p, ndtr(z)) + below
    s = np.convolve(p, ndtr(-z)) + above
    return x, f, s


def quantile_low(x, f, b: float, exact: bool) -> float:
    """The x where F first reaches b (interpolated in log F unless exact)."""
    k = int(np.argmax(f >= b))
    if f[k] < b:
        raise ModelEyeError("the distribution never reaches the error rate")
    if exact or k == 0 or f[k - 1] <= 0:
        return float(x[k])
    a, c = np.log(f[k - 1]), np.log(f[k])
    return float(x[k - 1] + (x[k] - x[k - 1]) * (np.log(b) - a) / (c - a))


def quantile_high(x, s, b: float, exact: bool) -> float:
    """The x where S last reaches b."""
    r = quantile_low(-x[::-1], s[::-1], b, exact)
    return -r


def worst_case_heights(c0: float, isi_cursors, levels) -> np.ndarray:
    """Eye heights of the worst pattern: c0 (l_i+1 - l_i) - sum |c_k| (l_max - l_min)."""
    lv = _levels(levels)
    c = np.asarray(isi_cursors, dtype=float)
    return c0 * np.diff(lv) - np.sum(np.abs(c)) * (lv[-1] - lv[0])


def level_pair_heights(c0s, dists, weights, levels, sigma: float, ber: float) -> np.ndarray:
    """Heights (V) of the three eyes at error rate ber, mixing the given instants by weight."""
    lv = _levels(levels)
    if not 0 < ber < 0.5:
        raise ModelEyeError("the error rate must lie in (0, 0.5)")
    exact = sigma == 0 and len(dists) == 1
    tl = [tails(d, sigma) for d in dists]
    heights = []
    for i in range(3):
        if len(dists) == 1:
            x, f, s = tl[0]
            hi = c0s[0] * lv[i + 1] + quantile_low(x, f, ber, exact)
            lo = c0s[0] * lv[i] + quantile_high(x, s, ber, exact)
        else:
            dv = dists[0].dv
            xs_hi = [x + c * lv[i + 1] for (x, _, _), c in zip(tl, c0s)]
            xs_lo = [x + c * lv[i] for (x, _, _), c in zip(tl, c0s)]
            g_hi = np.arange(min(x[0] for x in xs_hi), max(x[-1] for x in xs_hi) + dv, dv)
            g_lo = np.arange(min(x[0] for x in xs_lo), max(x[-1] for x in xs_lo) + dv, dv)
            f_mix = sum(w * np.interp(g_hi, xh, f, left=0.0, right=1.0)
                        for w, xh, (_, f, _) in zip(weights, xs_hi, tl))
            s_mix = sum(w * np.interp(g_lo, xl, s, left=1.0, right=0.0)
                        for w, xl, (_, _, s) in zip(weights, xs_lo, tl))
            hi = quantile_low(g_hi, f_mix, ber, False)
            lo = quantile_high(g_lo, s_mix, ber, False)
        heights.append(hi - lo)
    return np.array(heights)


@dataclass
class StatEye:
    """The statistical eye at one error rate (an estimate of the model)."""
    channel: str
    ffe: tuple[int, int]
    phase_ui: float             # sampling instant from h's peak
    heights_mv: np.ndarray      # three eyes at the error rate
    worst_case_mv: np.ndarray   # three eyes of the worst pattern of every cursor, no noise
    ber: float
    noise_v: float
    jitter_ui: float
    cursors: int
    bathtub: dict = field(default_factory=dict)     # phase_ui -> smallest height (mV)

    @property
    def eye_height_min_mv(self) -> float:
        return float(np.min(self.heights_mv))


def _cursor_values(h: np.ndarray, index: float, k: np.ndarray) -> np.ndarray:
    pos = index + k * OVERSAMPLE
    return np.interp(pos, np.arange(h.size), h)


def statistical_eye(h, peak: int, levels, ber: float = BER, noise_v: float = NOISE_V,
                    jitter_ui: float = JITTER_UI, dv: float = DV, near=NEAR, phases_ui=None,
                    channel: str = "", ffe=(0, 0), oversample: int = OVERSAMPLE) -> StatEye:
    """Statistical eye of a per-symbol response h (V per level unit, `oversample` samples a UI).

    phases_ui: the instants (UI from sample `peak`) tried; by default a search over +-UI/2.
    """
    if oversample != OVERSAMPLE:
        raise ModelEyeError(f"the model's responses have {OVERSAMPLE} samples a UI")
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or h.size < 3 * OVERSAMPLE or not np.all(np.isfinite(h)):
        raise ModelEyeError("the response must be a finite 1-D array of at least three UI")
    if not 0 <= peak < h.size:
        raise ModelEyeError("the peak index lies outside the response")
    if jitter_ui < 0 or not np.isfinite(jitter_ui):
        raise ModelEyeError("the jitter must be a finite rms value >= 0")
    lv = _levels(levels)
    k_all = np.arange(-(peak // OVERSAMPLE), (h.size - 1 - peak) // OVERSAMPLE + 1)
    k_all = k_all[(peak + k_all * OVERSAMPLE + OVERSAMPLE // 2 < h.size)
                  & (peak + k_all * OVERSAMPLE - OVERSAMPLE // 2 >= 0)]
    is_near = (k_all >= near[0]) & (k_all <= near[1]) & (k_all != 0)
    is_far = (k_all < near[0]) | (k_all > near[1])
    if jitter_ui > 0:
        xg, wg = np.polynomial.hermite.hermgauss(JITTER_NODES)
        offsets = np.sqrt(2) * jitter_ui * xg
        wts = wg / np.sqrt(np.pi)
    else:
        offsets, wts = np.zeros(1), np.ones(1)

    @functools.lru_cache(maxsize=None)
    def far_at(phase: float) -> Distribution:
        return isi_distribution(_cursor_values(h, peak + phase * OVERSAMPLE, k_all[is_far]), lv, dv)

    def heights_at(phase: float, with_jitter: bool) -> np.ndarray:
        far = far_at(phase)
        offs, ws = (offsets, wts) if with_jitter else (np.zeros(1), np.ones(1))
        c0s, dists = [], []
        for o in offs:
            idx = peak + (phase + o) * OVERSAMPLE
            c0s.append(float(_cursor_values(h, idx, np.array([0]))[0]))
            dists.append(isi_distribution(_cursor_values(h, idx, k_all[is_near]), lv, dv, start=far))
        return level_pair_heights(c0s, dists, ws, lv, noise_v, ber)

    if phases_ui is None:
        coarse = np.arange(-0.5, 0.5 + 1e-9, 4 / OVERSAMPLE)
        hc = {float(p): heights_at(float(p), False).min() for p in coarse}
        best = max(hc, key=hc.get)
        fine = best + np.arange(-3, 4) / OVERSAMPLE
        hf = {float(p): heights_at(float(p), False).min() for p in fine if abs(p) <= 0.5 + 1e-9}
        phase = max(hf, key=hf.get)
        tub = dict(hc)
    else:
        ph = np.atleast_1d(np.asarray(phases_ui, dtype=float))
        if ph.size == 0 or not np.all(np.isfinite(ph)):
            raise ModelEyeError("no sampling instant given")
        tub = {float(p): heights_at(float(p), jitter_ui > 0).min() for p in ph}
        phase = max(tub, key=tub.get)
    final = heights_at(phase, jitter_ui > 0)
    idx = peak + phase * OVERSAMPLE
    c0 = float(_cursor_values(h, idx, np.array([0]))[0])
    isi = _cursor_values(h, idx, k_all[k_all != 0])
    return StatEye(channel=channel, ffe=tuple(ffe), phase_ui=float(phase), heights_mv=1e3 * final,
                   worst_case_mv=1e3 * worst_case_heights(c0, isi, lv), ber=ber, noise_v=noise_v,
                   jitter_ui=jitter_ui, cursors=int(k_all.size),
                   bathtub={p: 1e3 * v for p, v in sorted(tub.items())})


# ------------------------------------------------------------------ lane-condition pattern eye

def lane_stream(idle: int = LANE_IDLE) -> tuple[np.ndarray, int]:
    """The lane's stream: idle, the run-in word, PRBS7 (the compared symbols and a tail)."""
    return prbs.lane_stream(idle, LANE_COMPARED + LANE_TAIL)


def synthesise(step: np.ndarray, values, start: int, n_symbols: int, peak: int) -> np.ndarray:
    """Far-end waveform (no offset) of source levels `values` from record symbol `start` on, through a
    unit step response; the record holds n_symbols and the flight, and the source rests at its
    midpoint before the values and returns to it after them."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ModelEyeError("source levels must be a finite 1-D array")
    if start < 0 or start + x.size > n_symbols:
        raise ModelEyeError("the source levels fall outside the record")
    delta = np.diff(np.concatenate([[0.0], x, [0.0]]))
    n = n_symbols * OVERSAMPLE + peak + 3 * OVERSAMPLE
    imp = np.zeros(n)
    at = (start + np.arange(delta.size)) * OVERSAMPLE
    keep = at < n
    imp[at[keep]] = delta[keep]
    u = np.asarray(step, dtype=float)[:n]
    size = 1 << int(np.ceil(np.log2(2 * n)))
    return np.fft.irfft(np.fft.rfft(imp, size) * np.fft.rfft(u, size), size)[:n]


def symbol_levels(stream, levels) -> np.ndarray:
    """The source level of each symbol of a stream."""
    lv = _levels(levels)
    s = np.asarray(stream)
    if s.ndim != 1 or s.size == 0 or not np.all(np.isin(s, prbs.LEVELS)):
        raise ModelEyeError("the stream must be a list of levels among -3, -1, +1, +3")
    return lv[(s.astype(int) + 3) // 2]


def startup_history(t, v_pads, t_stream, pad_levels, t_from: float = 0.0) -> np.ndarray:
    """The lane's pads before its stream, as FFE-off source levels, one a UI, earliest first.

    v_pads is the lane's differential pad voltage, t_stream the start of stream symbol 0 at the pads
    (the lane's pad delay) and pad_levels the driver's four static differential pad levels at FFE off.
    Each UI from t_from up to t_stream is sampled at its centre.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v_pads, dtype=float)
    lv = _levels(pad_levels)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise ModelEyeError("the pads' record must be finite time and voltage arrays of one length")
    if not t[0] <= t_from < t_stream <= t[-1]:
        raise ModelEyeError("the stream must start inside the pads' record, after t_from")
    n = int(np.floor((t_stream - t_from) / UI))
    centres = t_stream - (np.arange(n, 0, -1) - 0.5) * UI
    unit = (lv[3] - lv[0]) / 6
    return (np.interp(centres, t, v) - 0.5 * (lv[3] + lv[0])) / unit


# ------------------------------------------------------------------ the model

@dataclass(frozen=True)
class FfeChoice:
    pre: int
    post: int
    eye: peye.Eye
    table: dict                 # (pre, post) -> smallest pattern eye (mV)


class LinkModel:
    """The driver's measured step, the channel network and the FFE, at one corner."""

    def __init__(self, source: mp.DriverSource, codes: dict, corner: str, ffe=None,
                 idle: int = LANE_IDLE, responses: dict | None = None, history=None):
        self.source = source
        self.codes = dict(codes)
        self.corner = corner
        self.idle = idle
        self.history = np.zeros(0) if history is None else np.asarray(history, dtype=float)
        h = self.history
        if h.ndim != 1 or not np.all(np.isfinite(h)) or np.any(np.abs(h) > 4):
            raise ModelEyeError("the start-up history must be finite source levels within +-4 units")
        self._ffe = None if ffe is None else mffe.check(*ffe)
        self._far = dict(responses or {})
        self._best = {}
        self._lane = {}

    # responses
    def far_end(self, channel: str = "10db") -> mp.FarEnd:
        if channel not in self._far:
            self._far[channel] = mp.far_end(self.source, channel)
        return self._far[channel]

    def response(self, ffe, channel: str = "10db") -> tuple[np.ndarray, int]:
        """One symbol's far-end response (V per level unit) and its peak index."""
        h = mffe.combine(self.far_end(channel).pulse, *mffe.check(*ffe), OVERSAMPLE)
        return h, int(np.argmax(h))

    @property
    def offset_v(self) -> float:
        return self.source.offset_v * self.far_end("10db").gain

    # lane-condition eye
    def _taps(self, channel: str):
        """The record of one tap's stream, the FFE-off start-up history, and the stream sent."""
        if channel not in self._lane:
            fe = self.far_end(channel)
            stream, first = lane_stream(self.idle)
            lead = self.history.size
            n = lead + stream.size
            v0 = synthesise(fe.step, symbol_levels(stream, self.source.levels), lead, n, fe.peak_index)
            vh = synthesise(fe.step, self.history, 0, n, fe.peak_index)
            self._lane[channel] = (np.arange(v0.size) * mp.DT, v0, vh, stream, first)
        return self._lane[channel]

    def lane_waveform(self, ffe=None, channel: str = "10db") -> tuple[np.ndarray, np.ndarray]:
        """The far end of the lane's stream at an FFE setting, after the start-up history if any."""
        t, v0, vh, _, _ = self._taps(channel)
        pre, post = self.ffe if ffe is None else mffe.check(*ffe)
        off = self.source.offset_v * self.far_end(channel).gain
        return t, off + vh + mffe.combine(v0, pre, post, OVERSAMPLE)

    def pattern_eye(self, ffe=None, channel: str = "10db") -> peye.Eye:
        """The lane-condition eye: the lane's stream, codes and FFE, no noise, no jitter.

        With a start-up history, the stream's delay is found on its own record (without the history),
        where it starts `history.size` symbols in: the history's levels can mimic the stream's known
        start and draw the search to a false lag."""
        t, v = self.lane_waveform(ffe, channel)
        _, v0, _, stream, first = self._taps(channel)
        delay = None
        if self.history.size:
            pre, post = self.ffe if ffe is None else mffe.check(*ffe)
            delay = peye.find_delay(t, mffe.combine(v0, pre, post, OVERSAMPLE), UI, stream, first)
        return peye.measure(t, v, UI, stream, first, delay=delay, n_max=LANE_COMPARED,
                            min_symbols=LANE_COMPARED)

    def best_ffe(self, channel: str = "10db", pre_max: int = mffe.PRE_MAX,
                 post_max: int = mffe.POST_MAX) -> FfeChoice:
        """The setting whose smallest lane-condition eye is largest (ties: fewer units)."""
        key = (channel, pre_max, post_max)
        if key not in self._best:
            table = {}
            for s in mffe.settings(pre_max, post_max):
                try:
                    table[s] = self.pattern_eye(s, channel).eye_height_min_mv
                except peye.EyeError:
                    table[s] = -np.inf
            best = max(table, key=lambda s: (table[s], -sum(s)))
            self._best[key] = FfeChoice(best[0], best[1], self.pattern_eye(best, channel), table)
        return self._best[key]

    @property
    def ffe(self) -> tuple[int, int]:
        if self._ffe is None:
            b = self.best_ffe()
            self._ffe = (b.pre, b.post)
        return self._ffe

    # statistical eye
    def stat_eye(self, channel: str = "10db", ffe=None, ber: float = BER, noise_v: float = NOISE_V,
                 jitter_ui: float = JITTER_UI, phases_ui=None) -> StatEye:
        """The statistical eye estimate; ffe None takes the best setting for that channel."""
        if ffe is None:
            b = self.best_ffe(channel)
            ffe = (b.pre, b.post)
        h, peak = self.response(ffe, channel)
        return statistical_eye(h, peak, self.source.levels, ber, noise_v, jitter_ui,
                               phases_ui=phases_ui, channel=channel, ffe=ffe)

    def eye_1e12(self, channel: str = "10db", ffe=None) -> StatEye:
        return self.stat_eye(channel, ffe)

    # output
    def report(self) -> list[str]:
        out = [f"model_corner = {self.corner}",
               "model_codes = " + " ".join(f"{k}={v}" for k, v in self.codes.items()),
               f"model_source_unit_mv = {1e3 * self.source.unit_v:.3f}",
               f"model_source_z_ohm = {self.source.z_ohm:.2f}",
               f"model_source_cpad_ff = {1e15 * self.source.c_f:.1f}",
               "model_levels_units = " + " ".join(f"{x:.4f}" for x in self.source.levels)]
        pre, post = self.ffe
        e = self.pattern_eye()
        out += [f"model_ffe_pre_units = {pre}", f"model_ffe_post_units = {post}",
                f"model_eye_height_min_mv = {e.eye_height_min_mv:.2f}",
                f"model_eye_width_min_ui = {e.eye_width_min_ui:.3f}",
                "model_eye_heights_mv = " + " ".join(f"{x:.2f}" for x in e.heights_mv),
                "model_eye_widths_ui = " + " ".join(f"{x:.3f}" for x in e.widths_ui),
                "model_level_means_mv = " + " ".join(f"{1e3 * x:.2f}" for x in e.level_means_v),
                f"model_symbol_errors = {e.symbol_errors}",
                f"model_symbols_compared = {e.symbols_compared}"]
        b = self.best_ffe()
        out += [f"model_best_ffe_pre_units = {b.pre}", f"model_best_ffe_post_units = {b.post}",
                f"model_best_eye_height_min_mv = {b.eye.eye_height_min_mv:.2f}"]
        for ch, tag in (("10db", ""), ("14db", "14db_")):
            s = self.stat_eye(ch)
            out += [f"eye_height_{tag}1e12_estimate_mv = {s.eye_height_min_mv:.2f}",
                    f"eye_heights_{tag}1e12_estimate_mv = " + " ".join(f"{x:.2f}" for x in s.heights_mv),
                    f"eye_{tag}1e12_estimate_ffe_pre_units = {s.ffe[0]}",
                    f"eye_{tag}1e12_estimate_ffe_post_units = {s.ffe[1]}",
                    f"eye_{tag}1e12_estimate_phase_ui = {s.phase_ui:.3f}",
                    f"eye_{tag}worst_pattern_mv = {np.min(s.worst_case_mv):.2f}"]
        return out

    def plot_bathtub(self, path: Path, run: str | None = None) -> Path:
        """PNG: the smallest 1e-12 eye estimate against the sampling instant, 10 and 14 dB."""
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from PIL import Image

        fig, ax = plt.subplots(figsize=(5.2, 3.0), dpi=90)
        for ch, colour in (("10db", "tab:blue"), ("14db", "tab:red")):
            b = self.best_ffe(ch)
            phases = np.arange(-0.3, 0.3 + 1e-9, 2 / OVERSAMPLE)
            s = self.stat_eye(ch, (b.pre, b.post), phases_ui=phases)
            ph = np.array(list(s.bathtub))
            ax.plot(ph, list(s.bathtub.values()), color=colour, lw=1.2,
                    label=f"{ch[:-2]} dB, pre {b.pre} post {b.post}")
        ax.axhline(0, color="k", lw=0.6)
        top = ax.get_ylim()[1]
        ax.set_ylim(-20, top)
        ax.set_xlabel("sampling instant from the pulse peak (UI)")
        ax.set_ylabel("smallest eye at 1e-12 (mV)")
        ax.set_title(f"model estimate, {self.corner}: 1 mV rms noise, 0.01 UI rms jitter"
                     + (f"\n{run}" if run else ""), fontsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        fig.tight_layout()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        fig.canvas.draw()
        Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB").quantize(colors=32).save(
            path, optimize=True)
        plt.close(fig)
        return path


def build(step: dict, codes: dict, corner: str, ffe=None, idle: int = LANE_IDLE,
          history=None) -> LinkModel:
    """The model at one corner from the driver's measured step (benches/blocks/driver_step.py).

    codes: the driver codes of that step; ffe: (pre, post) units, or None for the best setting;
    history: the lane's pads before its stream (startup_history), or None for a source at rest.
    """
    if not isinstance(codes, dict) or any(k not in codes for k in CODE_KEYS):
        raise ModelEyeError(f"the codes must give {', '.join(CODE_KEYS)}")
    if isinstance(step, dict) and "codes" in step:
        mine = {k: str(step["codes"][k]) for k in CODE_KEYS if k in step["codes"]}
        if mine != {k: str(codes[k]) for k in CODE_KEYS}:
            raise ModelEyeError(f"the step was measured at codes {step['codes']}, not {codes}")
    if isinstance(step, dict) and step.get("corner") and corner and step["corner"] != corner:
        raise ModelEyeError(f"the step is from corner {step['corner']}, not {corner}")
    if not isinstance(idle, (int, np.integer)) or idle < 1:
        raise ModelEyeError("at least one idle symbol precedes the run-in")
    return LinkModel(mp.source_from_step(step), codes, corner, ffe, idle, history=history)
