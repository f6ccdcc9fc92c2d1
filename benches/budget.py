#!/usr/bin/env python3
"""The link budget: voltage and jitter per block at a corner, against the transistor lane's far-end eye.

    python3 benches/budget.py --lane-run DIR [--lane-name NAME] [--corner tt] [--corner ss_hot]
                              [--zpu 27 --zpd 27 --trim 0,0 --pre 1 --post 15] [--doc doc/link_budget.md]
"""
from __future__ import annotations

import argparse
import contextlib
import datetime
import importlib
import io
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for p in (ROOT, ROOT / "benches", ROOT / "benches" / "blocks"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import channel as mch  # noqa: E402
from model import eye as meye  # noqa: E402
from model import ffe as mffe  # noqa: E402
from model import pulse as mp  # noqa: E402
from pam4tx import eye as peye  # noqa: E402
from pam4tx import prbs, spice, timing  # noqa: E402

UI = mp.UI
DT = mp.DT
OS = mp.OVERSAMPLE
EYES = ("lower", "middle", "upper")
CHANNEL = "10db"
CODE_KEYS = meye.CODE_KEYS
LANE_KEYS = ("corner", "kind", "codes", "ffe_pre_units", "ffe_post_units", "eye_heights_mv", "eye_widths_ui",
             "far_end_delay_ns", "pad_delay_ns", "symbols_compared", "pattern_eye_heights_mv")
SER_BLOCKS = ("clkbuf", "ser21", "mux4")


class BudgetError(RuntimeError):
    pass


# measurements

def _levels(levels) -> np.ndarray:
    lv = np.asarray(levels, dtype=float)
    if lv.shape != (4,) or not np.all(np.isfinite(lv)) or not np.all(np.diff(lv) > 0):
        raise BudgetError(f"four increasing finite levels are needed, not {levels!r}")
    return lv


def level_placement(levels) -> np.ndarray:
    """Closure of each eye by its level step against equal steps, as a fraction of the mean step."""
    lv = _levels(levels)
    return 1 - np.diff(lv) / ((lv[3] - lv[0]) / 3)


def cursors_at(h, index: float) -> tuple[float, np.ndarray]:
    """Main cursor and every other whole-UI cursor of a response sampled at a (fractional) index."""
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or h.size < 3 * OS or not np.all(np.isfinite(h)):
        raise BudgetError("a response must be a finite 1-D array of at least three UI")
    if not 0 <= index <= h.size - 1:
        raise BudgetError(f"sampling index {index} lies outside the response")
    k = np.arange(-int(index // OS), int((h.size - 1 - index) // OS) + 1)
    c = np.interp(index + k * OS, np.arange(h.size), h)
    return float(c[k == 0][0]), c[k != 0]


def ffe_loss(pulse, index: float, pre: int, post: int) -> float:
    """Loss of the two-level step at one instant from the FFE: 2 (p(t) - h(t)), h the FFE's sum."""
    p = np.asarray(pulse, dtype=float)
    h = mffe.combine(p, *mffe.check(pre, post), OS)
    return 2 * (cursors_at(p, index)[0] - cursors_at(h, index)[0])


def pattern_isi(c0: float, levels, heights_v) -> np.ndarray:
    """What the pattern's other symbols take from each eye: c0 (l_i+1 - l_i) - height_i."""
    hv = np.asarray(heights_v, dtype=float)
    if hv.shape != (3,) or not np.all(np.isfinite(hv)):
        raise BudgetError("three finite eye heights are needed")
    return c0 * np.diff(_levels(levels)) - hv


def worst_case_isi(isi_cursors, levels) -> float:
    """The worst pattern of every cursor: sum |c_k| (l_max - l_min)."""
    c = np.asarray(isi_cursors, dtype=float)
    lv = _levels(levels)
    if c.ndim != 1 or not np.all(np.isfinite(c)):
        raise BudgetError("cursors must be a finite 1-D array")
    return float(np.sum(np.abs(c)) * (lv[3] - lv[0]))


def isi_split(c0: float, isi, ideal: tuple[float, np.ndarray], no_bounce: tuple[float, np.ndarray]) -> dict:
    """The pattern ISI split by two reference responses, each taken relative to its own main cursor.

    ideal: (c0, isi) with matched terminations and no pad capacitance; no_bounce: the same terminations
    as the real one with the waves they reflect removed. The three parts sum to isi exactly.
    """
    isi = np.asarray(isi, dtype=float)
    for name, (c, _) in (("ideal", ideal), ("no-bounce", no_bounce)):
        if not c > 0:
            raise BudgetError(f"the {name} reference has no positive main cursor")
    residual = c0 * np.asarray(ideal[1], dtype=float) / ideal[0]
    before_bounce = c0 * np.asarray(no_bounce[1], dtype=float) / no_bounce[0]
    return {"residual": residual, "pad_lowpass": before_bounce - residual, "reflections": isi - before_bounce}


def vertical_closure(grid_ui, heights, phase_ui: float, jitter_ui: float) -> np.ndarray:
    """Height lost by each eye when the sampling instant moves by half the peak-to-peak jitter either way
    (the worse side)."""
    g = np.asarray(grid_ui, dtype=float)
    hg = np.atleast_2d(np.asarray(heights, dtype=float))
    if g.ndim != 1 or hg.shape[1] != g.size or np.any(np.diff(g) <= 0) or not np.all(np.isfinite(hg)):
        raise BudgetError("the eye's heights must be given on an increasing phase grid")
    if not jitter_ui >= 0:
        raise BudgetError(f"peak-to-peak jitter must be >= 0, not {jitter_ui}")
    lo, hi = phase_ui - jitter_ui / 2, phase_ui + jitter_ui / 2
    if lo < g[0] or hi > g[-1]:
        raise BudgetError("the moved sampling instant falls outside the phase grid")
    at = lambda x: np.array([np.interp(x, g, row) for row in hg])
    return at(phase_ui) - np.minimum(at(lo), at(hi))


def slicer_index(eye: peye.Eye, lead: int = 0) -> float:
    """Index into the model's per-symbol response of the eye's slicer instant (lead: history symbols)."""
    return (eye.delay_s + (0.5 + eye.phase_ui) * UI) / DT - lead * OS


def terminated_transfer(ntwk, zs: float, cs: float, zl: float, cl: float, bounces: bool = True) -> np.ndarray:
    """Far-end over source voltage through a two-port, the source behind zs with cs at its node and
    the load zl || cl, from the S-parameters. Without bounces the waves that the terminations reflect
    back into the network are left out, and the forward path through both terminations remains."""
    z0 = np.asarray(ntwk.z0)
    if not np.allclose(z0, z0.flat[0]) or abs(np.imag(z0.flat[0])) > 1e-9:
        raise BudgetError("the network must be referred to one real impedance")
    z0 = float(np.real(z0.flat[0]))
    w = 2 * np.pi * ntwk.frequency.f
    s = ntwk.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    node = 1 / (1 + 1j * w * cs * zs)
    zsrc = zs * node
    zload = 1 / (1 / zl + 1j * w * cl)
    gs = (zsrc - z0) / (zsrc + z0)
    gl = (zload - z0) / (zload + z0)
    forward = 0.5 * (1 - gs) * node * s21 * (1 + gl)
    if not bounces:
        return forward
    return forward / ((1 - s11 * gs) * (1 - s22 * gl) - s12 * s21 * gs * gl)


# printed figures

def figures(text: str) -> dict[str, str]:
    """`name = value` lines of a bench's output (comments after the value kept out)."""
    out = {}
    for line in text.splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        name, value = line.split(" = ", 1)
        name = name.strip()
        if name and " " not in name:
            out[name] = value.split("   (")[0].strip()
    return out


def numbers(figs: dict, name: str, where: str, n: int | None = None) -> np.ndarray:
    if name not in figs:
        raise BudgetError(f"{where} printed no {name}")
    try:
        v = np.array([float(x) for x in figs[name].split()])
    except ValueError as e:
        raise BudgetError(f"{where}: {name} = {figs[name]!r} is not a number") from e
    if v.size == 0 or (n is not None and v.size != n) or not np.all(np.isfinite(v)):
        raise BudgetError(f"{where}: {name} = {figs[name]!r} is not {n or 'a list of'} finite numbers")
    return v


def number(figs: dict, name: str, where: str) -> float:
    return float(numbers(figs, name, where, 1)[0])


def parse_codes(text: str) -> dict:
    """`zpu_p=27 ... trim_p=0,1` as the driver step takes them."""
    out = {}
    for item in text.split():
        if "=" not in item:
            raise BudgetError(f"codes: {item!r} is not name=value")
        k, v = item.split("=", 1)
        out[k] = v if k.startswith("trim") else int(v)
    missing = [k for k in CODE_KEYS if k not in out]
    if missing:
        raise BudgetError(f"codes lack {', '.join(missing)}")
    return {k: out[k] for k in CODE_KEYS}


# the lane run, read

def read_lane(folder: Path) -> dict:
    """Figures and waveforms of a transistor lane's run folder; its eye is measured again from far.txt and
    must agree with the log."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise BudgetError(f"no lane log: {log}")
    figs = figures(log.read_text())
    where = f"the lane run {folder}"
    missing = [k for k in LANE_KEYS if k not in figs]
    if missing:
        raise BudgetError(f"{where} lacks {', '.join(missing)}")
    if figs["kind"] != "schematic":
        raise BudgetError(f"{where} is of kind {figs['kind']!r}, not schematic")
    lane = {"figures": figs, "folder": folder, "corner": figs["corner"], "codes": parse_codes(figs["codes"]),
            "ffe": (int(number(figs, "ffe_pre_units", where)), int(number(figs, "ffe_post_units", where))),
            "heights_mv": numbers(figs, "eye_heights_mv", where, 3),
            "widths_ui": numbers(figs, "eye_widths_ui", where, 3),
            "model_heights_mv": numbers(figs, "pattern_eye_heights_mv", where, 3),
            "pad_delay_s": 1e-9 * number(figs, "pad_delay_ns", where)}
    n = int(number(figs, "symbols_compared", where))
    try:
        t, (vp, vn) = spice.read_wrdata(folder / "far.txt", ncols=2)
        tp, (pp, pn) = spice.read_wrdata(folder / "pads.txt", ncols=2)
        stream, first = prbs.lane_stream(prbs.SLOTS, n + meye.LANE_TAIL)
        e = peye.measure(t, vp - vn, UI, stream, first, delay=1e-9 * number(figs, "far_end_delay_ns", where),
                         n_max=n, min_symbols=n)
    except (spice.SimError, peye.EyeError) as err:
        raise BudgetError(f"{where}: {err}") from err
    if np.max(np.abs(e.heights_mv - lane["heights_mv"])) > 0.01 or \
            np.max(np.abs(e.widths_ui - lane["widths_ui"])) > 0.001:
        raise BudgetError(f"{where}: far.txt gives eyes {e.heights_mv} mV, {e.widths_ui} UI, not those of its log")
    lane.update(eye=e, pads=(tp, pp - pn))
    return lane


# runs

@dataclass
class Run:
    key: str
    what: str
    folder: Path
    kind: str
    cpu_s: float = 0.0


def cpu_now() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def step_run(workdir: Path, corner: str, codes: dict) -> dict:
    """The driver's step at the codes, with the calibration path on the pads as in the lane's model."""
    import driver_common as dc
    import driver_levels
    import driver_step
    hdr, cells = spice.header_and_cells(workdir, corner, cells=dc.CELLS + ["selector", "comparator"])
    driver_step.PAD_LOAD[:] = driver_levels.calpath_load()
    try:
        return driver_step.step_response(workdir, hdr, cells, spice.corner_params(corner)["vdd"], codes, corner)
    except (spice.SimError, driver_step.StepError, RuntimeError) as e:
        raise BudgetError(f"driver step at {corner}: {e}") from e


def block_run(name: str, corner: str, workdir: Path) -> dict:
    """A serialiser block bench, its figures as printed."""
    module = importlib.import_module(name)

    # The block benches keep their decks in build/blocks/<name>/<corner>. The budget gives each its
    # own folder so that it never shares a deck with a hand run of the same bench.
    def setup(bench_name, bench_corner, cells):
        hdr, net = spice.header_and_cells(workdir, bench_corner, cells=cells)
        return workdir.resolve(), Path(hdr).resolve(), Path(net).resolve(), \
            spice.corner_params(bench_corner)["vdd"]

    module.setup = setup
    out = io.StringIO()
    try:
        with contextlib.redirect_stdout(out):
            rc = module.bench(corner)
    except (spice.SimError, timing.TimingError) as e:
        raise BudgetError(f"{name} bench at {corner}: {e}") from e
    if rc != 0:
        raise BudgetError(f"{name} bench at {corner} failed its own check:\n{out.getvalue()}")
    (workdir / f"{name}.out").write_text(out.getvalue())
    return figures(out.getvalue())


def timing_run(corner: str, workdir: Path) -> dict:
    """The whole serialiser's timing bench (benches/timing.py), for the phases under their real loads."""
    p = subprocess.run([sys.executable, str(ROOT / "benches/timing.py"), "--corner", corner,
                        "--workdir", str(workdir)], capture_output=True, text=True, cwd=ROOT)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "timing.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BudgetError(f"timing bench at {corner} failed: {p.stderr.strip()[-400:]}")
    return figures(p.stdout)


# the model's eyes

@dataclass
class Eyes:
    """A pattern eye of the model, and its cursors at the slicer instant."""
    eye: peye.Eye
    index: float
    c0: float
    isi_cursors: np.ndarray
    isi: np.ndarray             # pattern ISI of each eye (V)
    worst: float                # worst pattern of every cursor (V)


def model_eyes(model: meye.LinkModel, ffe: tuple[int, int]) -> Eyes:
    e = model.pattern_eye(ffe, CHANNEL)
    h, _ = model.response(ffe, CHANNEL)
    index = slicer_index(e, model.history.size)
    c0, isi_c = cursors_at(h, index)
    lv = model.source.levels
    return Eyes(e, index, c0, isi_c, pattern_isi(c0, lv, e.heights_mv / 1e3), worst_case_isi(isi_c, lv))


def far_end_through(source: mp.DriverSource, ntwk, band, **terms) -> mp.FarEnd:
    h = np.zeros(band.size, dtype=complex)
    h[band] = terminated_transfer(ntwk, **terms)
    far = np.fft.irfft(np.fft.rfft(source.unit_v * source.pulse()) * h, mp.N_FFT)
    return mp.FarEnd(CHANNEL, far, mp.step_from_pulse(far), float(h[0].real))


# one corner

@dataclass
class Row:
    key: str
    label: str
    values: np.ndarray          # per eye: mV (voltage) or UI (jitter)
    kind: str
    source: str
    role: str                   # start, closure, total, info


@dataclass
class Budget:
    corner: str
    codes: dict
    ffe: tuple[int, int]
    lane_name: str
    voltage: list[Row] = field(default_factory=list)
    jitter: list[Row] = field(default_factory=list)
    runs: list[Run] = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    def row(self, table: str, key: str) -> Row:
        for r in getattr(self, table):
            if r.key == key:
                return r
        raise KeyError(key)


def per_eye(x) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    return np.full(3, float(a)) if a.ndim == 0 else a


def corner_budget(corner: str, lane_dir: Path, lane_name: str, workdir: Path, codes: dict | None = None,
                  ffe: tuple[int, int] | None = None) -> Budget:
    lane = read_lane(lane_dir)
    if lane["corner"] != corner:
        raise BudgetError(f"the lane run {lane_dir} is of corner {lane['corner']}, not {corner}")
    codes = dict(lane["codes"]) if codes is None else codes
    ffe = lane["ffe"] if ffe is None else mffe.check(*ffe)
    b = Budget(corner, codes, ffe, lane_name)
    b.notes["as_lane"] = codes == lane["codes"] and tuple(ffe) == tuple(lane["ffe"])
    workdir = Path(workdir).resolve()
    lane_src = f"lane, {lane_name}"
    b.runs.append(Run("lane", f"the transistor lane at {corner} (read, not run)", Path(lane_dir), "schematic"))

    # driver step and model
    c = cpu_now()
    step = step_run(workdir / "step", corner, codes)
    b.runs.append(Run("step", "driver step bench (benches/blocks/driver_step.py), the lane's pad load",
                      workdir / "step", "schematic", cpu_now() - c))
    model = meye.build(step, codes, corner, ffe=ffe)
    src = model.source
    lv = src.levels
    actual = model_eyes(model, ffe)
    fe = model.far_end(CHANNEL)
    f = np.fft.rfftfreq(mp.N_FFT, DT)
    band = f <= mp.F_MAX
    ntwk = mch.channel_10db().network(f[band])
    variants = {}
    for name, terms in (("no_bounce", dict(zs=src.z_ohm, cs=src.c_f, zl=mp.FAR_R, cl=mp.FAR_C, bounces=False)),
                        ("ideal", dict(zs=float(np.real(ntwk.z0[0, 0])), cs=0.0, zl=mp.FAR_R, cl=0.0))):
        m = meye.LinkModel(src, codes, corner, ffe=ffe, responses={CHANNEL: far_end_through(src, ntwk, band, **terms)})
        variants[name] = model_eyes(m, ffe)
    split = isi_split(actual.c0, actual.isi, (variants["ideal"].c0, variants["ideal"].isi),
                      (variants["no_bounce"].c0, variants["no_bounce"].isi))
    tp, vpads = lane["pads"]
    history = meye.startup_history(tp, vpads, lane["pad_delay_s"], step["levels_v"])
    started = meye.LinkModel(src, codes, corner, ffe=ffe, responses={CHANNEL: fe}, history=history)
    e_hist = started.pattern_eye(ffe, CHANNEL)
    h, peak = model.response(ffe, CHANNEL)
    stat = model.stat_eye(CHANNEL, ffe)
    quiet = {(n, j): meye.statistical_eye(h, peak, lv, noise_v=n, jitter_ui=j, phases_ui=[stat.phase_ui]).heights_mv
             for n, j in ((0.0, 0.0), (meye.NOISE_V, 0.0), (meye.NOISE_V, meye.JITTER_UI))}

    # serialiser block benches and the serialiser's timing bench
    blocks = {}
    for name in SER_BLOCKS:
        c = cpu_now()
        blocks[name] = block_run(name, corner, workdir / name)
        b.runs.append(Run(name, f"{name} block bench (benches/blocks/{name}.py)", workdir / name, "schematic",
                          cpu_now() - c))
    c = cpu_now()
    tfig = timing_run(corner, workdir / "timing")
    b.runs.append(Run("timing", "serialiser timing bench (benches/timing.py)", workdir / "timing", "schematic",
                      cpu_now() - c))
    skew_ps = number(tfig, "quarter_phase_skew_ps", "timing bench")
    dcd_ps = abs(number(blocks["clkbuf"], "clkbuf_dcd_ps", "clkbuf bench"))
    ser21_ps = max(number(blocks["ser21"], f"ser21_g{g}_tcq_spread_ps", "ser21 bench") for g in (0, 2))
    mux_main_ps = number(blocks["mux4"], "mux4_main_ddj_ps", "mux4 bench")
    mux_pp_ps = number(blocks["mux4"], "mux4_prepost_ddj_ps", "mux4 bench")
    mux_ps = max(mux_main_ps, mux_pp_ps)
    spread_ps = number(tfig, "mux4_delay_spread_ps", "timing bench")
    dj_ui = (skew_ps + dcd_ps + ser21_ps + mux_ps) * 1e-12 / UI

    # voltage, mV at the far end's slicer instant
    step_src = "driver step, budget run"
    model_src = "model of the budget's step"
    mv = lambda x: 1e3 * per_eye(x)
    swing = 1e3 * (step["levels_v"][3] - step["levels_v"][0])
    c0_off = cursors_at(fe.pulse, actual.index)[0]
    nominal = 2 * c0_off
    placement = 2 * actual.c0 * level_placement(lv)
    vertical = vertical_closure(actual.eye.extra["grid_ui"], actual.eye.extra["heights_grid_mv"],
                                actual.eye.phase_ui, dj_ui)
    tail = actual.eye.heights_mv - e_hist.heights_mv
    loss = ffe_loss(fe.pulse, actual.index, *ffe)
    eye_sum = 1e3 * (nominal - loss - placement - actual.isi)
    if np.max(np.abs(eye_sum - actual.eye.heights_mv)) > 1e-6:
        raise BudgetError(f"the voltage lines do not add up to the model's eye: {eye_sum} against "
                          f"{actual.eye.heights_mv}")
    budget_eye = actual.eye.heights_mv - vertical - tail
    V = b.voltage
    V += [Row("pad_eye_mv", f"pad eye at equal steps, swing / 3 (swing {swing:.2f} mV)", mv(swing / 3e3),
              "schematic", step_src, "start"),
          Row("channel_loss_mv", "channel and pads on the main cursor, FFE off", mv(swing / 3e3 - nominal),
              "model", model_src, "closure"),
          Row("far_eye_no_ffe_mv", "far-end eye without FFE, 2 c0", mv(nominal), "model", model_src, "total"),
          Row("ffe_loss_mv", f"FFE loss, pre {ffe[0]} post {ffe[1]} units", mv(loss),
              "model", model_src, "closure"),
          Row("nominal_eye_ffe_mv", "far-end eye with FFE, 2 c0", mv(2 * actual.c0), "model", model_src, "total"),
          Row("level_placement_mv", "level placement, static levels against equal steps", mv(placement),
              "model", "model, levels of the budget's step", "closure"),
          Row("residual_isi_mv", "residual ISI, PRBS pattern, matched terminations", mv(split["residual"]),
              "model", model_src, "closure"),
          Row("pads_mismatch_mv", "reflections and pad nodes, PRBS pattern",
              mv(split["pad_lowpass"] + split["reflections"]), "model", model_src, "closure"),
          Row("reflections_mv", "of which reflections (waves sent back by the terminations)",
              mv(split["reflections"]), "model", model_src, "info"),
          Row("pad_lowpass_mv", "of which the pads' low-pass and the impedance on the forward path",
              mv(split["pad_lowpass"]), "model", model_src, "info"),
          Row("model_eye_mv", "model's lane-condition eye", per_eye(actual.eye.heights_mv), "model", model_src,
              "total"),
          Row("timing_vertical_mv", f"clock phase, DCD and data-dependent delay ({dj_ui:.3f} UI peak to peak)",
              per_eye(vertical), "model", "model with the serialiser's timing figures", "closure"),
          Row("startup_tail_mv", "the lane's start-up through the cable's tail", per_eye(tail), "model",
              f"model with the pads of the {lane_src}", "closure"),
          Row("budget_eye_mv", "budget eye", per_eye(budget_eye), "", "sum", "total"),
          Row("lane_eye_mv", "lane eye", per_eye(lane["heights_mv"]), "schematic", lane_src, "total"),
          Row("eye_difference_mv", "lane less budget", per_eye(lane["heights_mv"] - budget_eye), "", "", "total"),
          Row("isi_worst_mv", "ISI of the worst pattern of every cursor (not in the sum)", mv(actual.worst),
              "model", model_src, "info"),
          Row("residual_isi_worst_mv", "the same, matched terminations (not in the sum)",
              mv(actual.c0 * variants["ideal"].worst / variants["ideal"].c0), "model", model_src, "info"),
          Row("noise_1e12_mv", f"noise, {1e3 * meye.NOISE_V:g} mV rms at 1e-12 (not in the sum, the lane has none)",
              per_eye(quiet[(0.0, 0.0)] - quiet[(meye.NOISE_V, 0.0)]), "model", model_src + ", statistical eye", "info"),
          Row("random_jitter_1e12_mv", f"random jitter, {meye.JITTER_UI:g} UI rms at 1e-12 (not in the sum)",
              per_eye(quiet[(meye.NOISE_V, 0.0)] - quiet[(meye.NOISE_V, meye.JITTER_UI)]), "model",
              model_src + ", statistical eye", "info"),
          Row("model_eye_1e12_mv", "model's eye at 1e-12 with both (an estimate, not in the sum)",
              per_eye(quiet[(meye.NOISE_V, meye.JITTER_UI)]), "model", model_src + ", statistical eye", "info")]
    b.notes.update(pad_levels_mv=1e3 * np.asarray(step["levels_v"]), model_lane_run_mv=lane["model_heights_mv"])

    # jitter, UI
    ui = lambda ps: per_eye(ps * 1e-12 / UI)
    isi_ui = 1 - actual.eye.widths_ui
    tail_ui = actual.eye.widths_ui - e_hist.widths_ui
    sum_ui = isi_ui + tail_ui + ui(skew_ps + dcd_ps + ser21_ps + mux_ps)
    lane_ui = 1 - lane["widths_ui"]
    J = b.jitter
    J += [Row("isi_jitter_ui", "ISI, model eye width closure", per_eye(isi_ui), "model", model_src, "closure"),
          Row("startup_tail_ui", f"the lane's start-up through the cable's tail, up to {tail_ui.max() * UI * 1e12:.2f} ps",
              per_eye(tail_ui), "model",
              f"model with the pads of the {lane_src}", "closure"),
          Row("quarter_phase_skew_ui", f"quarter-phase skew, {skew_ps:.2f} ps", ui(skew_ps), "schematic",
              "timing bench, budget run", "closure"),
          Row("dcd_ui", f"duty-cycle distortion of clkbuf, {dcd_ps:.2f} ps", ui(dcd_ps), "schematic",
              "clkbuf bench, budget run", "closure"),
          Row("ser21_ddj_ui", f"ser21 data-dependent delay, {ser21_ps:.2f} ps", ui(ser21_ps), "schematic",
              "ser21 bench, budget run", "closure"),
          Row("mux4_ddj_ui", f"mux4 data-dependent delay, {mux_ps:.2f} ps (main {mux_main_ps:.2f}, pre/post "
              f"{mux_pp_ps:.2f})", ui(mux_ps), "schematic", "mux4 bench, budget run", "closure"),
          Row("jitter_sum_ui", "linear sum", per_eye(sum_ui), "", "sum", "total"),
          Row("lane_closure_ui", "lane, 1 - eye width", per_eye(lane_ui), "schematic", lane_src, "total"),
          Row("jitter_difference_ui", "budget less lane", per_eye(sum_ui - lane_ui), "", "", "total"),
          Row("serialiser_spread_ui", f"serialiser's clock-to-output spread, {spread_ps:.1f} ps (not in the sum)",
              ui(spread_ps), "schematic", "timing bench, budget run", "info")]
    return b


# output

def report(b: Budget) -> list[str]:
    out = [f"corner = {b.corner}", "codes = " + " ".join(f"{k}={v}" for k, v in b.codes.items()),
           f"ffe_pre_units = {b.ffe[0]}", f"ffe_post_units = {b.ffe[1]}",
           f"codes_as_lane = {int(b.notes['as_lane'])}",
           "model_eye_lane_run_mv = " + " ".join(f"{x:.2f}" for x in b.notes["model_lane_run_mv"])]
    for r in b.voltage:
        out.append(f"{r.key} = " + " ".join(f"{x:.2f}" for x in r.values))
    for r in b.jitter:
        out.append(f"{r.key} = " + " ".join(f"{x:.4f}" for x in r.values))
    v = b.row("voltage", "budget_eye_mv").values
    lane = b.row("voltage", "lane_eye_mv").values
    out += [f"budget_eye_min_mv = {v.min():.2f}", f"lane_eye_min_mv = {lane.min():.2f}",
            f"eye_min_difference_mv = {lane.min() - v.min():.2f}"]
    j = b.row("jitter", "jitter_sum_ui").values
    lj = b.row("jitter", "lane_closure_ui").values
    out += [f"jitter_sum_max_ui = {j.max():.4f}", f"lane_closure_max_ui = {lj.max():.4f}",
            f"jitter_max_difference_ui = {j.max() - lj.max():.4f}"]
    fixed = FIXED_TERMS
    ok, misses = adds_up(b)
    out += [f"fixed_terms_max_ps = {share_value(b, 'ps', fixed).max():.2f}",
            f"isi_max_ui = {b.row('jitter', 'isi_jitter_ui').values.max():.4f}",
            f"width_budget_adds_up = {int(ok)}"]
    out += [f"# width budget miss: {m}" for m in misses]
    for r in b.runs:
        if r.key != "lane":
            out.append(f"{r.key}_cpu_s = {r.cpu_s:.0f}")
    return out


BLOCKS = {"pad_eye_mv": "driver", "channel_loss_mv": "channel, pads", "ffe_loss_mv": "driver (FFE)",
          "level_placement_mv": "driver (levels, trim)", "residual_isi_mv": "channel",
          "pads_mismatch_mv": "driver, pads", "reflections_mv": "driver, pads", "pad_lowpass_mv": "driver, pads",
          "timing_vertical_mv": "serialiser", "startup_tail_mv": "lane bench", "isi_worst_mv": "channel, pads",
          "residual_isi_worst_mv": "channel", "noise_1e12_mv": "allowance", "random_jitter_1e12_mv": "allowance",
          "model_eye_1e12_mv": "estimate",
          "isi_jitter_ui": "channel, pads", "startup_tail_ui": "lane bench", "quarter_phase_skew_ui": "clkbuf x4",
          "dcd_ui": "clkbuf", "ser21_ddj_ui": "ser21", "mux4_ddj_ui": "mux4", "serialiser_spread_ui": "serialiser"}


def _cell(x: float, digits: int, role: str) -> str:
    s = f"{x:.{digits}f}"
    return f"**{s}**" if role == "total" else s


def table(rows: list[Row], digits: int) -> list[str]:
    out = ["| line | block | lower | middle | upper | kind | source |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        label = f"**{r.label}**" if r.role == "total" else r.label
        out.append(f"| {label} | {BLOCKS.get(r.key, '')} | " + " | ".join(_cell(x, digits, r.role) for x in r.values)
                   + f" | {r.kind} | {r.source} |")
    return out


def sums_text(b: Budget) -> str:
    v = b.row("voltage", "budget_eye_mv").values
    lane = b.row("voltage", "lane_eye_mv").values
    j = b.row("jitter", "jitter_sum_ui").values
    lj = b.row("jitter", "lane_closure_ui").values
    iv, il = int(np.argmin(v)), int(np.argmin(lane))
    jv, jl = int(np.argmax(j)), int(np.argmax(lj))
    dv, dj = lane[il] - v[iv], j[jv] - lj[jl]
    side = lambda d, unit: f"{abs(d):.{2 if unit == 'mV' else 3}f} {unit}"
    text = [f"The smallest budget eye is the {EYES[iv]} one at {v[iv]:.2f} mV. The lane's smallest eye is its "
            f"{EYES[il]} one at {lane[il]:.2f} mV, {side(dv, 'mV')} "
            + ("above the budget, so the budget is conservative by that much." if dv >= 0 else
               "below the budget, so the lines leave out a closure of that size.")]
    text.append(f"The jitter lines close the {EYES[jv]} eye most, by {j[jv]:.3f} UI, and the lane's {EYES[jl]} eye "
                f"is closed by {lj[jl]:.3f} UI (width {1 - lj[jl]:.3f} UI). The linear sum is {side(dj, 'UI')} "
                + ("more than the lane shows, so the deterministic parts do not all reach their peaks together."
                   if dj >= 0 else "less than the lane shows, so a closure is missing from the lines."))
    # what the transistor lane loses beyond the model and its start-up, against the serialiser's lines
    model_eye = b.row("voltage", "model_eye_mv").values
    tail = b.row("voltage", "startup_tail_mv").values
    vertical = b.row("voltage", "timing_vertical_mv").values
    rest = model_eye - tail - lane
    closed = b.row("jitter", "isi_jitter_ui").values + b.row("jitter", "startup_tail_ui").values
    rest_ui = lj - closed
    timing_ui = j - closed
    text.append(f"Beyond the model and the start-up, the lane's {EYES[il]} eye loses {rest[il]:.2f} mV and "
                f"{rest_ui[il]:.3f} UI to everything the linear model leaves out, the serialiser's timing and the "
                f"driver's unequal edges among them. The serialiser's lines claim {vertical[il]:.2f} mV and "
                f"{timing_ui[il]:.3f} UI of that eye.")
    if not b.notes["as_lane"]:
        text.append("The codes or FFE setting differ from the lane's, so the comparison is not like for like.")
    ref = b.notes["model_lane_run_mv"]
    text.append(f"The lane run's own model gave {ref[0]:.2f}, {ref[1]:.2f} and {ref[2]:.2f} mV, and this "
                f"budget's model repeats them within {np.max(np.abs(ref - model_eye)):.2f} mV.")
    return " ".join(text)


# shares of the architecture's budgets (Budgets): (line, limit, unit, rows summed per eye, worst).
# The width's terms fixed in time are shares in ps, so that they hold at both rates; ISI takes the
# rest of the width, in UI at the rate.
# the jitter rows of the width's terms fixed in time
FIXED_TERMS = ("quarter_phase_skew_ui", "dcd_ui", "ser21_ddj_ui", "mux4_ddj_ui", "startup_tail_ui")
SHARES = [("residual ISI after FFE", 24.0, "mV", ("residual_isi_mv",), max),
          ("level placement, reflections, clock phase and DCD", 12.0, "mV",
           ("level_placement_mv", "pads_mismatch_mv", "timing_vertical_mv"), max),
          ("smallest eye, about 44 mV expected at the slow corners (limit 20 mV)", 44.0, "mV", ("budget_eye_mv",), min),
          ("quarter-phase skew", 0.6, "ps", ("quarter_phase_skew_ui",), max),
          ("clkbuf duty-cycle distortion", 1.7, "ps", ("dcd_ui",), max),
          ("data-dependent delay of ser21", 1.0, "ps", ("ser21_ddj_ui",), max),
          ("data-dependent delay of mux4", 1.7, "ps", ("mux4_ddj_ui",), max),
          ("start-up through the cable's tail", 1.25, "ps", ("startup_tail_ui",), max),
          ("terms fixed in time, in all", 6.25, "ps", FIXED_TERMS, max),
          ("ISI, the rest of the width at 16 GBd", 0.65, "UI", ("isi_jitter_ui",), max)]


def share_value(b: Budget, unit: str, keys) -> np.ndarray:
    """The rows' sum per eye, in the share's unit (the jitter rows are in UI)."""
    table_name = "voltage" if unit == "mV" else "jitter"
    total = sum(b.row(table_name, k).values for k in keys)
    return total * UI * 1e12 if unit == "ps" else total


def shares_table(b: Budget) -> list[str]:
    out = ["| share in the architecture | architecture | this budget, worst eye |", "|---|---|---|"]
    for label, limit, unit, keys, worst in SHARES:
        digits = {"mV": 2, "ps": 2, "UI": 3}[unit]
        out.append(f"| {label} | {limit:g} {unit} | {worst(share_value(b, unit, keys)):.{digits}f} {unit} |")
    width = 1 - b.row("jitter", "jitter_sum_ui").values.max()
    lane = 1 - b.row("jitter", "lane_closure_ui").values.max()
    out.append(f"| smallest eye width, limit 0.25 UI | 0.25 UI | {width:.3f} UI (1 - linear sum); the lane's "
               f"{lane:.3f} UI |")
    return out


def adds_up(b: Budget) -> tuple[bool, list[str]]:
    """The width budget adds up against the lane: every share of the width met (ps and UI; the voltage
    shares are expectations), and the budget's smallest eye width, 1 less the largest linear sum, no
    wider than the lane's smallest eye (the eye that the width row judges). Returns the verdict and what
    misses."""
    misses = [f"{label}: {worst(share_value(b, unit, keys)):.3f} {unit} against {limit:g}"
              for label, limit, unit, keys, worst in SHARES
              if unit != "mV" and worst(share_value(b, unit, keys)) > limit]
    budget = b.row("jitter", "jitter_sum_ui").values.max()
    lane = b.row("jitter", "lane_closure_ui").values.max()
    if budget < lane:
        misses.append(f"the budget's smallest eye is {lane - budget:.3f} UI wider than the lane's")
    return not misses, misses


def corner_markdown(b: Budget) -> list[str]:
    out = [f"## {b.corner}", "",
           f"Codes {', '.join(f'{k} {v}' for k, v in b.codes.items())}, FFE pre {b.ffe[0]} and post {b.ffe[1]} "
           "units. The static differential pad levels are "
           + ", ".join(f"{x:.2f}" for x in b.notes["pad_levels_mv"]) + " mV (FFE off, 50 ohm a side).", "",
           "Voltage in mV, differential at the far end's slicer instant:", ""]
    out += table(b.voltage, 2)
    out += ["", "Jitter in UI (62.5 ps):", ""]
    out += table(b.jitter, 3)
    out += ["", sums_text(b), "", "Against the shares of the architecture's budgets:", ""]
    out += shares_table(b)
    out += [""]
    return out


LEAD_IN = """\
# Link budget

This budget follows the lane's signal from the driver's swing at the pads to the far-end eye, one line
a block or effect, at each corner below, and compares the sum with the transistor lane's eye at the
same codes, FFE setting and stream (127 PRBS7 symbols). The voltage lines come from the driver's step
response and the model built on it. The jitter lines come from the serialiser's block benches and its
timing bench. Every line names its run and says whether it is a model or a schematic figure.

This document is generated by `make link-budget` (benches/budget.py) and is not edited by hand. Its
runs are listed at the end.

## Method

The far end of one symbol is the model's response h, sampled at the slicer instant of the model's
lane-condition eye, so c0 is the main cursor with FFE and the other cursors are the ISI. The eye between
levels i and i + 1 is then exactly c0 (l(i+1) - l(i)) less the pattern's ISI on it. The voltage lines
take this apart in order. The pad eye is a third of the static differential swing. The channel and the
pads reduce it to 2 c0 of the FFE-off pulse (the eye without FFE), and the FFE takes 2 (c0 without FFE
less c0 with it), both at the same instant. The eye with FFE, 2 c0, is the nominal eye of the
architecture's voltage budget (Budgets). Level placement is c0 times the step each eye loses against
equal steps of the driver's static source levels. The ISI is what the PRBS pattern takes from each eye,
and the ISI of the worst pattern of every cursor is given beside it.

Reflections are split off the ISI by two more runs of the model with the same source and FFE. One has
matched terminations (the driver at the network's 50 ohm, no capacitance at either pad), which leaves
the cable, traces and connectors. Its pattern ISI, scaled by the ratio of the main cursors, is the
residual ISI. The other keeps the real terminations but leaves out the waves that they reflect back
into the channel. It is computed from the channel's S-parameters as the forward path
(1 - G_s) S21 (1 + G_l) / 2, without the denominator of the multiple bounces. The real ISI less this
run's is the reflections line, and this run's less the matched one's is what the pads' low-pass and the
driver's impedance do on the forward path. The three parts add up to the real ISI exactly. A line
measured on a pattern is a difference of two largest and smallest samples, so a small effect can come
out negative. The figures of the worst pattern cannot.

The serialiser's timing (quarter-phase skew, clkbuf duty-cycle distortion, ser21 and mux4
data-dependent delay, summed linearly) closes the eye vertically as well. That line is the height each
eye of the model loses when its sampling instant moves by half that sum either way. The lane's
transient holds no noise, so the noise and random-jitter allowances of the model's 1e-12 estimate are
given and kept out of the sum. The start-up line is the model's eye less the same eye with the lane's
own pads before its stream (the start-up history of the model), which the cable's slow tail carries
into the compared symbols. The budget eye is the model's eye less the serialiser's timing line and the
start-up line. The lane less budget line is positive where the budget is conservative, as is the budget
less lane line of the jitter table.

The jitter lines add linearly, as deterministic parts do at their peaks. ISI is 1 less the model's eye
width. The mux4 line takes the larger of its main and pre/post outputs. The mux4 bench drives its
phases through bench clkbufs, so its figure already holds some duty-cycle distortion, and ser21's
output reaches mux4 125 ps before its window, where a clock edge and not the data sets the output's
edge. Both lines therefore count at most what they can add. The quarter-phase skew is the timing
bench's, where every clkbuf carries its real load. In the clkbuf bench only the buffer under test does.

The width is budgeted as the architecture's revised section 4 gives it (Budgets): the terms fixed in time
in ps, so that they hold at both rates (quarter-phase skew 0.6, clkbuf duty-cycle distortion 1.7, ser21
data-dependent delay 1.0, mux4 data-dependent delay 1.7, start-up through the cable's tail 1.25, 6.25 ps
in all), and ISI, at the model's best FFE, as the rest of the width: at most 0.65 UI at 16 GBd. The
budget adds up at a corner when every share holds and the linear sum closes each eye at least as far
as the lane's transient does.
"""


def git_state() -> str:
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, cwd=ROOT,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a working tree outside git"
    return f"the working tree at commit {rev}" + (" with uncommitted changes" if dirty else "")


def summary_table(budgets: list[Budget]) -> list[str]:
    """The width budget at every corner: ISI at the model's best FFE, the terms fixed in time, the
    linear sum, the lane's width and whether it adds up."""
    fixed = FIXED_TERMS
    out = ["## Width at every corner", "",
           "| corner | FFE pre/post | ISI at the model's FFE, worst eye (<= 0.65 UI) | terms fixed in time (<= 6.25 ps) "
           "| budget width, 1 - linear sum | lane's smallest width | adds up |", "|---|---|---|---|---|---|---|"]
    for b in budgets:
        ok, misses = adds_up(b)
        width = 1 - b.row("jitter", "jitter_sum_ui").values.max()
        lane = 1 - b.row("jitter", "lane_closure_ui").values.max()
        out.append(f"| {b.corner} | {b.ffe[0]}/{b.ffe[1]} | {b.row('jitter', 'isi_jitter_ui').values.max():.3f} UI | "
                   f"{share_value(b, 'ps', fixed).max():.2f} ps | {width:.3f} UI | {lane:.3f} UI | "
                   + ("yes" if ok else "no: " + "; ".join(misses)) + " |")
    return out + [""]


def document(budgets: list[Budget], when: str, tree: str) -> str:
    out = [LEAD_IN]
    out += summary_table(budgets)
    for b in budgets:
        out += corner_markdown(b)
    out += ["## Runs", "",
            f"Run by `make link-budget` on {when} from {tree}, one ngspice job at a time. The lane runs were "
            "read from their folders and not run again.", "",
            "| corner | run | kind | folder | CPU (s) |", "|---|---|---|---|---|"]
    for b in budgets:
        for r in b.runs:
            name = f"{r.what}, {b.lane_name}" if r.key == "lane" else r.what
            cpu = "" if r.key == "lane" else f"{r.cpu_s:.0f}"
            folder = r.folder.relative_to(ROOT) if r.folder.is_relative_to(ROOT) else r.folder
            out.append(f"| {b.corner} | {name} | {r.kind} | {folder} | {cpu} |")
    return "\n".join(out) + "\n"


# main

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="corner (repeat for several, run one after another)")
    ap.add_argument("--lane-run", required=True, help="folder holding <corner>/ of a transistor lane's runs")
    ap.add_argument("--lane-name", default="", help="the lane run's name for the tables")
    ap.add_argument("--zpu", type=int, help="impedance codes and trim, both sides (default: the lane's)")
    ap.add_argument("--zpd", type=int)
    ap.add_argument("--trim", help="inner,outer")
    ap.add_argument("--pre", type=int, help="FFE pre and post units (default: the lane's)")
    ap.add_argument("--post", type=int)
    ap.add_argument("--dir", default=str(ROOT / "build" / "budget"))
    ap.add_argument("--doc", default="", help="write the budget document here")
    a = ap.parse_args(argv)
    corners = a.corner or ["tt"]
    lane_name = a.lane_name or str(a.lane_run)
    budgets = []
    try:
        for corner in corners:
            lane_dir = Path(a.lane_run) / corner
            codes = None
            if a.zpu is not None or a.zpd is not None or a.trim is not None:
                if a.zpu is None or a.zpd is None or a.trim is None:
                    raise BudgetError("--zpu, --zpd and --trim go together")
                codes = {"zpu_p": a.zpu, "zpd_p": a.zpd, "zpu_n": a.zpu, "zpd_n": a.zpd,
                         "trim_p": a.trim, "trim_n": a.trim}
            if (a.pre is None) != (a.post is None):
                raise BudgetError("--pre and --post go together")
            ffe = None if a.pre is None else (a.pre, a.post)
            wd = Path(a.dir) / corner
            wd.mkdir(parents=True, exist_ok=True)
            b = corner_budget(corner, lane_dir, lane_name, wd, codes, ffe)
            for line in report(b):
                print(line, flush=True)
            (wd / "budget.md").write_text("\n".join(corner_markdown(b)) + "\n")
            budgets.append(b)
    except (BudgetError, meye.ModelEyeError, mp.ModelInputError, peye.EyeError, mffe.FfeError) as e:
        print(f"budget: FAILED: {e}", file=sys.stderr)
        return 1
    if a.doc:
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        Path(a.doc).write_text(document(budgets, when, git_state()))
        print(f"budget_doc = {a.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
