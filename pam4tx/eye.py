"""Far-end PAM4 eye of a transient run, compared symbol by symbol with what was sent.

Input: the sampled far-end differential waveform (time, v), the symbol period, the list of levels sent
(idle, run-in, PRBS, as pam4tx.prbs.lane_stream) and the index of the first PRBS symbol.

Definitions (all at the far end, differential):
- Delay: found once, from the known start, as the lag at which the ideal NRZ waveform of the last idle
  symbol and the run-in word (nothing of the PRBS) best matches the received one (largest
  cross-correlation, mean removed). For a pulse response h that lag puts h's peak half a UI after the
  start of its symbol window, so symbol k is sampled at t_k = delay + (k + 1/2) UI + phase. The delay is
  never refitted per symbol.
- Phase grid: -1 UI .. +1 UI in steps of UI/400. At each phase the symbols compared give, per sent level,
  a mean, a lowest and a highest sample. Eye i (i = 0, 1, 2) lies between levels i and i+1 of
  (-3, -1, +1, +3); its threshold is the mean of those two level means; its height is the lowest sample
  of the upper level minus the highest sample of the lower level.
- Slicer instant: the middle eye (between -1 and +1) is taken at the phase, within +-UI/2, where its
  height is largest; its threshold there is its threshold. The slicer instant is the centre of the range
  of phases, around that one, where the middle eye is open at that threshold (every +1 sample above it,
  every -1 sample below). If the middle eye is closed everywhere, the phase of its largest height.
- At the slicer instant: three thresholds (level means there), the decisions, `symbol_errors` against
  the levels sent, each eye's height, and each eye's width: the range of phases around the slicer
  instant over which that eye stays open at its own threshold (0 if it is closed at the slicer instant).
- `eye_height_min_mv` and `eye_width_min_ui` are the smallest of the three.

Energy per bit: the supply power integrated over whole PRBS periods (127 symbols = 254 bits).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LEVELS = np.array([-3, -1, 1, 3])
PHASE_STEPS_PER_UI = 400


class EyeError(ValueError):
    """An input from which no eye can be measured."""


@dataclass
class Eye:
    delay_s: float
    phase_ui: float                 # slicer phase, from the symbol window's centre
    slicer_times_s: np.ndarray      # sample instant of each compared symbol
    thresholds_v: np.ndarray        # 3
    level_means_v: np.ndarray       # 4
    heights_mv: np.ndarray          # 3 (negative: closed)
    widths_ui: np.ndarray           # 3
    symbol_errors: int
    symbols_compared: int
    sent: np.ndarray                # levels of the symbols compared
    decided: np.ndarray
    first_index: int                # stream index of the first compared symbol
    extra: dict = field(default_factory=dict)

    @property
    def eye_height_min_mv(self) -> float:
        return float(np.min(self.heights_mv))

    @property
    def eye_width_min_ui(self) -> float:
        return float(np.min(self.widths_ui))


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10:
        raise EyeError("waveform: time and value must be 1-D arrays of equal length (at least 10 points)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EyeError("waveform has non-finite values")
    if np.any(np.diff(t) <= 0):
        raise EyeError("waveform time is not strictly increasing")
    return t, v


def _check_stream(stream, first):
    s = np.asarray(stream)
    if s.ndim != 1 or s.size == 0 or not np.all(np.isin(s, LEVELS)):
        raise EyeError("the stream sent must be a list of levels among -3, -1, +1, +3")
    if not 0 < first < s.size:
        raise EyeError("the first PRBS symbol must lie inside the stream, after at least one symbol")
    return s.astype(int)


def find_delay(t, v, ui: float, stream, first: int, run_in: int = 16, lag_range=None) -> float:
    """Time at which stream symbol 0's window starts at the far end (see the module's definition)."""
    t, v = _check_waveform(t, v)
    s = _check_stream(stream, first)
    k0 = max(first - run_in - 1, 0)           # the last idle symbol before the run-in
    dt = ui / 32
    tu = np.arange(t[0], t[-1], dt)
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    n_tmpl = int(round((first - k0) * ui / dt))   # the known start only: idle symbol and run-in
    x = s[k0 + (np.arange(n_tmpl) * dt / ui).astype(int)].astype(float)
    lo, hi = (lag_range if lag_range is not None else (t[0], t[-1]))
    # lag of the template's start (symbol k0) on the uniform grid
    n_avail = vu.size
    lags = np.arange(0, n_avail)
    starts = tu[lags]
    ok = (starts >= lo) & (starts <= hi)
    # cross-correlation through the FFT, over lags where at least the run-in and 32 symbols overlap
    need = int(round((run_in + 1 + 32) * ui / dt))
    if n_avail < need:
        raise EyeError("waveform shorter than the run-in and 32 symbols")
    xm = x - x.mean()
    nfft = 1 << int(np.ceil(np.log2(n_avail + xm.size)))
    corr = np.fft.irfft(np.fft.rfft(vu, nfft) * np.conj(np.fft.rfft(xm, nfft)), nfft)[:n_avail]
    ok &= (n_avail - lags) >= need
    if not ok.any():
        raise EyeError("no lag leaves the run-in and 32 symbols inside the waveform")
    idx = np.flatnonzero(ok)
    best_lag = idx[np.argmax(corr[idx])]
    return float(tu[best_lag] - k0 * ui)


def _open_range(f, grid, i0):
    """Length of the range around grid[i0] where f > 0, edges interpolated; 0 if f[i0] <= 0."""
    if f[i0] <= 0:
        return 0.0, grid[i0], grid[i0]
    n = f.size
    a = i0
    while a > 0 and f[a - 1] > 0:
        a -= 1
    b = i0
    while b < n - 1 and f[b + 1] > 0:
        b += 1
    left = grid[a] if a == 0 else grid[a - 1] + (grid[a] - grid[a - 1]) * (0 - f[a - 1]) / (f[a] - f[a - 1])
    right = grid[b] if b == n - 1 else grid[b] + (grid[b + 1] - grid[b]) * f[b] / (f[b] - f[b + 1])
    return right - left, left, right


def measure(t, v, ui: float, stream, first: int, delay: float | None = None,
            n_max: int | None = None, min_symbols: int = 127) -> Eye:
    """Eye, decisions and errors of the PRBS symbols stream[first:] found in (t, v); see the module."""
    t, v = _check_waveform(t, v)
    s = _check_stream(stream, first)
    if ui <= 0:
        raise EyeError("the symbol period must be positive")
    if delay is None:
        delay = find_delay(t, v, ui, s, first)
    # symbols whose whole phase grid (+-1 UI around the window centre) lies inside the waveform
    k = np.arange(first, s.size if n_max is None else min(s.size, first + n_max))
    centre = delay + (k + 0.5) * ui
    inside = (centre - ui >= t[0]) & (centre + ui <= t[-1])
    k = k[inside]
    if k.size < min_symbols or k.size == 0:
        raise EyeError(f"only {k.size} symbols lie inside the waveform; {min_symbols} are needed")
    if k[0] != first or np.any(np.diff(k) != 1):
        raise EyeError("the first PRBS symbols fall outside the waveform (run too short or delay wrong)")
    sent = s[k]
    if not all(np.any(sent == L) for L in LEVELS):
        raise EyeError("the symbols compared do not hold all four levels")
    grid = np.linspace(-1.0, 1.0, 2 * PHASE_STEPS_PER_UI + 1)           # in UI
    times = centre[k - first][:, None] + grid[None, :] * ui               # [symbols, phases]
    y = np.interp(times, t, v)
    means = np.stack([y[sent == L].mean(axis=0) for L in LEVELS])        # [4, phases]
    lows = np.stack([y[sent == L].min(axis=0) for L in LEVELS])
    highs = np.stack([y[sent == L].max(axis=0) for L in LEVELS])
    heights = lows[1:] - highs[:-1]                                       # [3, phases]
    ths = 0.5 * (means[1:] + means[:-1])
    half = np.flatnonzero(np.abs(grid) <= 0.5 + 1e-12)
    iv = half[np.argmax(heights[1, half])]
    th_mid = ths[1, iv]
    f_mid = np.minimum(lows[2] - th_mid, th_mid - highs[1])
    w, left, right = _open_range(f_mid, grid, iv)
    phase = 0.5 * (left + right) if w > 0 else grid[iv]
    # the slicer instant's samples, thresholds, decisions and eyes
    ys = np.interp(centre[k - first] + phase * ui, t, v)
    m_s = np.array([ys[sent == L].mean() for L in LEVELS])
    th_s = 0.5 * (m_s[1:] + m_s[:-1])
    h_s = np.array([ys[sent == LEVELS[i + 1]].min() - ys[sent == LEVELS[i]].max() for i in range(3)])
    decided = LEVELS[np.sum(ys[:, None] > th_s[None, :], axis=1)]
    errors = int(np.sum(decided != sent))
    widths = np.zeros(3)
    ip = int(np.argmin(np.abs(grid - phase)))
    for i in range(3):
        f = np.minimum(lows[i + 1] - th_s[i], th_s[i] - highs[i])
        if h_s[i] > 0:
            widths[i] = _open_range(f, grid, ip)[0]
    return Eye(delay_s=float(delay), phase_ui=float(phase), slicer_times_s=centre[k - first] + phase * ui,
               thresholds_v=th_s, level_means_v=m_s, heights_mv=1e3 * h_s, widths_ui=widths,
               symbol_errors=errors, symbols_compared=int(k.size), sent=sent, decided=decided,
               first_index=int(k[0]), extra={"grid_ui": grid, "heights_grid_mv": 1e3 * heights})


def energy_pj_per_bit(t, power_w, t_start: float, ui: float, n_symbols: int = 127,
                      bits_per_symbol: int = 2) -> float:
    """Energy per bit (pJ) of the power drawn over [t_start, t_start + n_symbols UI]: whole PRBS periods."""
    t, p = _check_waveform(t, power_w)
    t_end = t_start + n_symbols * ui
    if n_symbols <= 0 or ui <= 0:
        raise EyeError("the energy window needs a positive symbol count and period")
    if t_start < t[0] or t_end > t[-1]:
        raise EyeError(f"energy window {t_start:.4g}..{t_end:.4g} s lies outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    inner = (t > t_start) & (t < t_end)
    tt = np.concatenate([[t_start], t[inner], [t_end]])
    pp = np.interp(tt, t, p)
    e = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))
    return e / (n_symbols * bits_per_symbol) * 1e12


def plot_eye(eye: Eye, t, v, path: Path, title: str) -> Path:
    """PNG of the compared symbols' traces over +-1 UI around the slicer instant, with thresholds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, v = _check_waveform(t, v)
    ui = (eye.slicer_times_s[1] - eye.slicer_times_s[0])
    grid = np.linspace(-1.0, 1.0, 201)
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    colours = {-3: "tab:blue", -1: "tab:green", 1: "tab:orange", 3: "tab:red"}
    for ts, lev in zip(eye.slicer_times_s, eye.sent):
        ax.plot(grid * ui * 1e12, 1e3 * np.interp(ts + grid * ui, t, v), lw=0.5, alpha=0.45,
                color=colours[int(lev)])
    for i, th in enumerate(eye.thresholds_v):
        ax.axhline(1e3 * th, color="k", lw=0.6, ls="--")
        ax.text(ui * 1e12 * 0.52, 1e3 * th, f"eye {i}: {eye.heights_mv[i]:.1f} mV, {eye.widths_ui[i]:.2f} UI",
                fontsize=7, va="bottom", bbox=dict(facecolor="white", edgecolor="none", alpha=0.8, pad=1))
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from slicer instant (ps)")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    path = Path(path)
    # a 64-colour palette keeps the plot small (many translucent traces make a large true-colour PNG)
    from PIL import Image
    fig.canvas.draw()
    rgb = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    rgb.quantize(colors=64).save(path, optimize=True)
    plt.close(fig)
    return path
