#!/usr/bin/env python3
"""lane: a 127-symbol PRBS7 through the transistor lane and the channel, after its own calibration.

    python3 benches/lane.py [--corner tt] [--wire-scale 2.0] [--model-only] [--first-cut] [--pre 2 --post 6]
                            [--deck-only]
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from pam4tx import crossings, driverdc, eye, prbs, progress, spice, timing  # noqa: E402
from pam4tx.runname import run_name  # noqa: E402

import driver_common as dc  # noqa: E402

UI = 62.5e-12
CK2G_PERIOD = 500e-12
LOGIC_TCQ = 60e-12          # the logic launches d2g on the ck2g fall F, one cycle before the 2:1 stage
#                             captures it: the edge starts 60 ps after F at the port (source 50 % at
#                             F + 70 ps, d2g at the serialiser about F + 85 ps, inside F + 60 to
#                             F + 400 ps; architecture, section 2)
LOGIC_EDGE = 20e-12         # d2g source edge (0-100 %), before the 1 kOhm and the inverter pair
RST_RELEASE = 755e-12       # rstb's ramp starts here, 50 % at 765 ps: low for 3 CK0 periods and
#                             40 ps after the raw CK0 falls (100 + 125 + 2*250 ps, 50 % points), as the
#                             serialiser's header asks (CK0 low at the divider, >= 40 ps before its rise)
LAUNCH_EDGE = 1             # the run-in is the word of this ck2g rise's cycle after the release (0 = first),
#                             launched on the fall before it
SLOT0 = 500e-12             # a word's ck2g rise R to its slot 0 at the mux4 outputs (the serialiser's contract)
PIPELINE = 700e-12          # R to pad: 500 ps to slot 0 at the mux, + mux, pre-driver and pad, bound
MARGIN = 300e-12            # after the last compared symbol (the eye's +-1 UI grid and settling)
CLOCK_RUN = 2.2e-9          # three ck2g rises after the release (the third at 1.92 ns at ss_hot)
FLIGHT_RUN = 12e-9
N_COMPARE = 127

SERIALIZER = ROOT / "circuits/top/serializer.sp"
DRIVER_TCL = ROOT / "circuits/top/driver.tcl"
CHANNEL = ROOT / "model/spice/channel.sp"
LANE_TCL = ROOT / "circuits/top/lane.tcl"
CODES = ROOT / "benches/lane_codes.toml"
STANDINS = ROOT / "tests/cases/standins.sp"
SER_CELLS = ["clkbuf", "clkdiv", "ser21", "mux4"]
DRV_CELLS = ["ffe_decode", "predrv", "sst_unit", "sst_trim", "pad"]
CAL_CELLS = ["selector", "comparator", "refladder", "replica"]
# the IP's block groups, each on its own supply in the lane deck (supply_<group>.txt); calpath is the
# calibration path in mission mode, on the pads only when the bench calibrates
SUPPLY_GROUPS = ("clock", "ser", "mux", "predrv", "out")
CALPATH = "calpath"
FFE_UNITS = 56              # units of the three taps a side; with the trim's 4 units, 60 units of 50 ohm
TRIM_UNITS = 4
SIDE_OHM = 50.0


class BenchError(RuntimeError):
    pass


def fmt(x: float) -> str:
    return f"{x * 1e12:.3f}p"


# ---- stand-ins (tests only: never under signoff) ----------------------------------------------
def standin_text(names: set[str]) -> str:
    """The stand-in subcircuits asked for, cut from tests/cases/standins.sp."""
    text = STANDINS.read_text()
    blocks = {m.group(1).lower(): m.group(0)
              for m in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    out = ["* stand-ins cut from tests/cases/standins.sp (behavioural; test only)"]
    if "serializer" in names:
        out += re.findall(r"(?im)^\.model\s+sb_.*$", text)
        out += [blocks["sb_ser21"], blocks["sb_mux4"], blocks["serializer"]]
    if "driver" in names:
        out.append(blocks["driver"])
    return "\n".join(out) + "\n"


# ---- codes ----------------------------------------------------------------------------------
def read_codes(corner: str, path: Path = CODES) -> dict:
    if not path.is_file():
        raise BenchError(f"no driver codes: {path}")
    with open(path, "rb") as f:
        table = tomllib.load(f)
    if corner not in table:
        raise BenchError(f"{path} holds no codes for corner {corner}")
    return table[corner]


DRIVER_CODE_KEYS = ("zpu", "zpd", "zpu_p", "zpd_p", "zpu_n", "zpd_n", "trim", "trim_p", "trim_n")


def driver_codes(entry: dict) -> dict:
    """The driver codes of a lane_codes.toml entry (its other keys are notes of the search)."""
    codes = {k: entry[k] for k in DRIVER_CODE_KEYS if k in entry}
    if not any(k.startswith("zpu") for k in codes) or not any(k.startswith("zpd") for k in codes):
        raise BenchError(f"the codes {entry} hold no pull-up or pull-down impedance code")
    return codes


def driver_netlist(workdir: Path) -> Path:
    """The driver netlist of the design (circuits/top/driver.tcl), every control on a pin."""
    if not DRIVER_TCL.is_file():
        raise BenchError(f"driver netlister missing: {DRIVER_TCL}")
    try:
        return dc.netlist(workdir / "driver.sp")
    except RuntimeError as err:
        raise BenchError(str(err)) from err


def control_pins(drv: Path) -> list[str]:
    return dc.ffe_ports(drv) + dc.code_ports(drv) + dc.trim_ports(drv)


def pin_levels(drv: Path, vdd: float, codes: dict, pre: int, post: int) -> dict[str, float]:
    """Every control pin's voltage: the codes (an option dict of lane_codes.toml or of the calibration)
    and the lane's FFE setting."""
    try:
        impedance, trim = dc.codes_from_options(codes)
        levels = dc.pin_levels(drv, vdd, impedance, trim, ffe=(pre, post))
    except ValueError as err:
        raise BenchError(f"driver codes {codes}, FFE pre {pre} post {post}: {err}") from err
    pins = control_pins(drv)
    if not pins or set(levels) != set(pins):
        raise BenchError(f"{drv}: the pin levels do not cover its control pins")
    return levels


def write_pins(path: Path, drv: Path, levels: dict[str, float]) -> Path:
    """One DC source through 1 kOhm on each control pin, the register flop's output as the driver's
    benches model it."""
    out = ["* driver control pins: DC source through 1 kOhm each (written by benches/lane.py)"]
    for pin in control_pins(drv):
        out += [f"Vc_{pin} cs_{pin} 0 {levels[pin]:.6g}", f"Rc_{pin} cs_{pin} {pin} 1k"]
    path.write_text("\n".join(out) + "\n")
    return path


# ---- decks ----------------------------------------------------------------------------------
def lane_deck(workdir: Path, mode: str, header: Path, cells: Path, ser: Path, drv: Path | None,
              chan: Path | None, stim: Path, stop: float, padload: Path | None = None,
              accuracy: str = "bench", pins: Path | None = None) -> Path:
    deck = workdir / f"{mode}.sp"
    args = ["tclsh", str(LANE_TCL), "-out", str(deck), "-mode", mode, "-header", str(header),
            "-cells", str(cells), "-serializer", str(ser), "-stim", str(stim), "-stop", fmt(stop),
            "-rst_release", f"{RST_RELEASE:.6g}", "-accuracy", accuracy]
    if mode == "lane":
        if pins is None:
            raise BenchError("the lane deck needs the driver's control pins file")
        args += ["-driver", str(drv), "-channel", str(chan), "-pins", str(pins)]
        if padload is not None:
            args += ["-padload", str(padload)]
    p = subprocess.run(args, capture_output=True, text=True, cwd=ROOT)
    if p.returncode != 0:
        raise BenchError(f"lane.tcl failed: {p.stderr.strip()}")
    return deck


def flight_deck(workdir: Path, header: Path, chan: Path, vdd: float) -> Path:
    """A step through one side of the channel into the far end's 50 ohm || 150 fF (written by lane.tcl)."""
    deck = workdir / "flight.sp"
    args = ["tclsh", str(LANE_TCL), "-out", str(deck), "-mode", "flight", "-header", str(header),
            "-channel", str(chan), "-stop", fmt(FLIGHT_RUN)]
    p = subprocess.run(args, capture_output=True, text=True, cwd=ROOT)
    if p.returncode != 0:
        raise BenchError(f"lane.tcl failed: {p.stderr.strip()}")
    return deck


def write_stim(path: Path, lines: np.ndarray, edges: np.ndarray, vdd: float) -> None:
    """48 PWL sources: cycle c's values from edges[c] + LOGIC_TCQ, LOGIC_EDGE ramps; before: cycle 0.

    `edges` are the launching ck2g falls, each a low time before the rise of its cycle.

    Each source carries its line's complement: the deck's stand-in flop output is one inverter.
    """
    if len(edges) < lines.shape[0]:
        raise BenchError("fewer ck2g edges than stimulus cycles")
    out = ["* d2g stimulus, written by benches/lane.py from pam4tx.prbs: line i = tap*16 + slot*2 + bit,",
           "* each source the line's complement (one inverter in the deck restores it)",
           f"* launched at each ck2g falling edge + {LOGIC_TCQ * 1e12:.0f} ps, {LOGIC_EDGE * 1e12:.0f} ps edges"]
    for i in range(48):
        pts = [(0.0, lines[0, i])]
        for c in range(1, lines.shape[0]):
            if lines[c, i] != lines[c - 1, i]:
                t0 = edges[c] + LOGIC_TCQ
                pts += [(t0, lines[c - 1, i]), (t0 + LOGIC_EDGE, lines[c, i])]
        body = " ".join(f"{fmt(t)} {vdd * (1 - b):g}" for t, b in pts)
        words = body.split()
        rows = [" ".join(words[j:j + 16]) for j in range(0, len(words), 16)]
        out.append(f"Vd2g{i} d2g_src{i} 0 PWL(" + "\n+ ".join(rows) + ")")
    path.write_text("\n".join(out) + "\n")


def cpu_now() -> float:
    """CPU seconds of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def run_timed(deck: Path, workdir: Path) -> float:
    """One ngspice job through pam4tx.spice.run; its CPU seconds (user + system, the finished child's)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def gear_copy(deck: Path) -> Path:
    """A copy of the lane deck with gear integration, beside it."""
    text = deck.read_text()
    if "\n.tran " not in text:
        raise BenchError(f"no .tran line in {deck}")
    out = deck.with_name(deck.stem + "_gear.sp")
    out.write_text(text.replace("\n.tran ", "\n* run again with gear (benches/lane.py)\n.option method=gear\n.tran ", 1))
    return out


def run_lane(deck: Path, workdir: Path, watch=None) -> float:
    """The lane deck with the trapezoidal rule and, if it stops with "timestep too small", once more
    with gear; the CPU seconds of both. At ff_cold one set of codes stopped the trapezoidal rule at
    3.1 ns and another stopped gear at 8.4 ns, whatever the solver, tolerances or shunts (Design
    failures, lane bench); each ran through with the other method."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        spice.run(deck, workdir, watch=watch)
    except spice.SimError:
        log = (workdir / (deck.stem + ".log")).read_text().lower()
        if "timestep too small" not in log:
            raise
        print("# lane: timestep too small with the trapezoidal rule, run again with gear", flush=True)
        spice.run(gear_copy(deck), workdir, watch=watch)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def rising_edges(t, v, level, after=0.0):
    """Times where v rises through level (linear interpolation), after `after`."""
    te, direction = crossings.crossings(t, v, level, t[0], t[-1])
    te = te[direction > 0]
    return te[te > after]


def ck2g_edges(workdir: Path, vdd: float, n_total: int) -> np.ndarray:
    t, (ck2g, _ck0) = spice.read_wrdata(workdir / "ck2g.txt", ncols=2)
    e = rising_edges(t, ck2g, vdd / 2, RST_RELEASE)
    if e.size < 3:
        raise BenchError(f"ck2g rose {e.size} times after rstb's release in {CLOCK_RUN * 1e9:.1f} ns; "
                         "the divider does not run")
    per = np.diff(e)
    if np.any(np.abs(per - CK2G_PERIOD) > 3e-12):
        raise BenchError(f"ck2g periods after release {np.round(per * 1e12, 1)} ps, not 500 ps")
    return np.concatenate([e, e[-1] + CK2G_PERIOD * np.arange(1, n_total - e.size + 1)])


def ck2g_low_time(workdir: Path, vdd: float) -> float:
    """ck2g's low time in the clock run; the fall that launches cycle c is its rise less this."""
    t, (ck2g, _ck0) = spice.read_wrdata(workdir / "ck2g.txt", ncols=2)
    rises = rising_edges(t, ck2g, vdd / 2, RST_RELEASE)
    falls = rising_edges(t, vdd - ck2g, vdd / 2, RST_RELEASE)
    try:
        return timing.low_time(rises, falls)
    except timing.TimingError as err:
        raise BenchError(f"ck2g in the clock run: {err}") from err


def flight_time(workdir: Path) -> float:
    t, (vin, vout) = spice.read_wrdata(workdir / "flight.txt", ncols=2)
    half = 0.5 * vout[-1]
    if not half > 0.05 * vin.max():
        raise BenchError("the channel passes no step (far end under 5 % of the source)")
    ti = rising_edges(t, vin, 0.5 * vin[-1])
    to = rising_edges(t, vout, half)
    if ti.size < 1 or to.size < 1:
        raise BenchError("no 50 % crossing in the flight run")
    return float(to[0] - ti[0])


def energy_by_group(workdir: Path, groups, t_start: float, n_symbols: int = N_COMPARE) -> dict[str, float]:
    """Energy per bit (pJ) of each group's supply over n_symbols from t_start, and under "total" that of
    their summed power. Every group must deliver energy, and all must come from one run (one time grid).
    """
    out, total, grid = {}, None, None
    for g in groups:
        t, (v, i) = spice.read_wrdata(workdir / f"supply_{g}.txt", ncols=2)
        if grid is None:
            grid = t
        elif t.shape != grid.shape or not np.array_equal(t, grid):
            raise BenchError(f"supply_{g}.txt has another time grid than supply_{groups[0]}.txt")
        # ngspice's source current flows into its + node: the power delivered is -v * i
        p = -v * i
        out[g] = eye.energy_pj_per_bit(t, p, t_start, UI, n_symbols)
        if not out[g] > 0:
            raise BenchError(f"supply {g} delivers {out[g]:.4g} pJ a bit: a current of the wrong sign or no load")
        total = p if total is None else total + p
    if grid is None:
        raise BenchError("no supply groups to measure")
    out["total"] = eye.energy_pj_per_bit(grid, total, t_start, UI, n_symbols)
    return out


def symbol_means(t, v, t_start: float, n_symbols: int, ui: float = UI) -> np.ndarray:
    """The mean of v over each of n_symbols symbol periods from t_start (trapezoidal, linear between points)."""
    t, v = eye._check_waveform(t, v)
    if n_symbols <= 0 or ui <= 0:
        raise BenchError("symbol means need a positive symbol count and period")
    edges = t_start + ui * np.arange(n_symbols + 1)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise BenchError(f"window {edges[0]:.4g}..{edges[-1]:.4g} s lies outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    k = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    ve = np.interp(edges, t, v)
    at_edges = area[k] + 0.5 * (v[k] + ve) * (edges - t[k])
    return np.diff(at_edges) / ui


def common_mode(t, vp, vn, t_start: float, n_symbols: int) -> dict[str, float]:
    """Lowest, highest and mean of the common mode (vp + vn) / 2 averaged over each symbol, and its drift,
    the last quarter's mean less the first quarter's (V)."""
    t, vp = eye._check_waveform(t, vp)
    _, vn = eye._check_waveform(t, vn)
    if n_symbols < 4:
        raise BenchError("the common mode's drift needs at least four symbols")
    cm = symbol_means(t, 0.5 * (vp + vn), t_start, n_symbols)
    quarter = n_symbols // 4
    return {"min": float(cm.min()), "max": float(cm.max()), "mean": float(cm.mean()),
            "drift": float(cm[-quarter:].mean() - cm[:quarter].mean())}


def level_centre(level_means) -> float:
    """Where the four level means are centred: their mean (V); 0 for levels symmetric about zero."""
    m = np.asarray(level_means, dtype=float)
    if m.shape != (4,) or not np.all(np.isfinite(m)) or np.any(np.diff(m) <= 0):
        raise BenchError(f"level means must be four rising finite values, not {level_means!r}")
    return float(m.mean())


def termination(workdir: Path, t_start: float, n_symbols: int) -> dict[str, float]:
    """Mean voltage of the far end's common node and mean current into the receiver's termination supply."""
    t, (v, i) = spice.read_wrdata(workdir / "termination.txt", ncols=2)
    return {"v": float(symbol_means(t, v, t_start, n_symbols).mean()),
            "i": float(symbol_means(t, i, t_start, n_symbols).mean())}


def trim_choices(codes: dict, side: str) -> tuple[int, ...]:
    """Segment choices of one side's trim code ("ti,to" under trim_<side> or trim; neutral when absent)."""
    text = str(codes.get(f"trim_{side}", codes.get("trim", "0,0")))
    try:
        ti, to = (int(x) for x in text.split(","))
    except ValueError as err:
        raise BenchError(f"trim code of side {side} is not TI,TO: {text!r}") from err
    return driverdc.trim_segments(ti, to)


def pull_up_share(stream, pre: int, post: int, trim) -> np.ndarray:
    """Side P's pull-up share of its conductance at each symbol of the stream.

    Each FFE unit pulls up with 2/3 of its conductance on its tap's MSB and 1/3 on its LSB, as the logic
    drives them (pre and post complemented). The trim segments take the main tap's bits by their choices
    (0 +M, 1 -M, 2 +L, 3 -L); with `trim` None the trim's units follow the main tap as FFE units do.
    Side N's share at the same code is one less this.
    """
    if pre < 0 or post < 0 or pre + post > FFE_UNITS:
        raise BenchError(f"pre {pre} and post {post} units do not fit in {FFE_UNITS}")
    bits = prbs.tap_bits(stream)
    share = {k: (2 * m + l) / 3 for k, (m, l) in bits.items()}
    main = FFE_UNITS - pre - post
    up = main * share["main"] + pre * share["pre"] + post * share["post"]
    if trim is None:
        up = up + TRIM_UNITS * share["main"]
    else:
        msb, lsb = bits["main"]
        if sum(driverdc.TRIM_WEIGHTS) != 8 * TRIM_UNITS:
            raise BenchError("the trim segments do not make the trim's units")
        for w, c in zip(driverdc.TRIM_WEIGHTS, trim):
            x = {0: msb, 1: 1 - msb, 2: lsb, 3: 1 - lsb}[c]
            up = up + w / 8 * x
    return up / (FFE_UNITS + TRIM_UNITS)


def sst_static(stream, first: int, n_symbols: int, pre: int, post: int, trim_p, trim_n,
               vdd: float) -> dict[str, float]:
    """Energy per bit (pJ) of an ideal SST over n_symbols from `first`: each side a 50 ohm source at its
    pull-up share of vdd into 50 ohm to vdd/2. "ideal" has every unit on the main tap, "trim" is what
    the trim segments at their codes add, "ffe" what the pre and post taps add, "total" their sum."""
    s = np.asarray(stream)
    if first < 0 or first + n_symbols > s.size or n_symbols <= 0:
        raise BenchError(f"symbols {first}..{first + n_symbols} lie outside the stream of {s.size}")

    def side(g):
        return vdd ** 2 * g * (3 - 2 * g) / (4 * SIDE_OHM)

    def energy(g_p, g_n):
        p = side(g_p) + side(g_n)
        return float(p[first:first + n_symbols].mean() * UI / 2 * 1e12)

    ideal = energy(pull_up_share(s, 0, 0, None), 1 - pull_up_share(s, 0, 0, None))
    trimmed = energy(pull_up_share(s, 0, 0, trim_p), 1 - pull_up_share(s, 0, 0, trim_n))
    total = energy(pull_up_share(s, pre, post, trim_p), 1 - pull_up_share(s, pre, post, trim_n))
    return {"ideal": ideal, "trim": trimmed - ideal, "ffe": total - trimmed, "total": total}


def delay_near(t, v, stream, first: int, expect: float) -> float:
    """eye.find_delay with the known start sought within 8 UI of where symbol 0 is expected to start.

    Over every lag, the start-up state and its tail through the cable can match the template better
    than the run-in does: a stand-in lane locked 2.4 ns early, a lane with the stream inverted 1 ns early.
    """
    start = expect + (first - len(prbs.RUN_IN) - 1) * UI
    return eye.find_delay(t, v, UI, stream, first, lag_range=(start - 8 * UI, start + 8 * UI))


def measure_run(outdir: Path, stream, first: int, edges: np.ndarray, flight: float, groups,
                pads: bool = False) -> dict:
    """Far-end eye and energy of the lane outputs in outdir (far.txt, pads.txt, supplies), and with
    `pads` the eye at the pads too."""
    t, (vp, vn) = spice.read_wrdata(outdir / "far.txt", ncols=2)
    tp, (pp, pn) = spice.read_wrdata(outdir / "pads.txt", ncols=2)
    # symbol 0 (the idle word) is the word of the first ck2g rise and leaves the mux4 SLOT0 after it
    pad_delay = delay_near(tp, pp - pn, stream, first, edges[0] + SLOT0)
    far = eye.measure(t, vp - vn, UI, stream, first, delay=delay_near(t, vp - vn, stream, first, pad_delay + flight),
                      n_max=N_COMPARE, min_symbols=N_COMPARE)
    pad = eye.measure(tp, pp - pn, UI, stream, first, delay=pad_delay, n_max=N_COMPARE,
                      min_symbols=N_COMPARE) if pads else None
    window = pad_delay + first * UI
    return {"far": far, "pad": pad, "pad_delay": pad_delay, "far_wave": (t, vp - vn), "pad_wave": (tp, pp - pn),
            "energy": energy_by_group(outdir, groups, window, N_COMPARE),
            "pad_cm": common_mode(tp, pp, pn, window, N_COMPARE),
            "termination": termination(outdir, window + flight, N_COMPARE)}


def reference_figures(bench: dict, ref: dict) -> list[str]:
    """How far the bench deck's figures lie from the reference deck's: level means and the crossings of
    each eye's thresholds at the far end and at the pads, over the compared symbols."""
    out = []
    for where in ("far", "pad"):
        eb, er = bench[where], ref[where]
        moved = 1e3 * np.abs(eb.level_means_v - er.level_means_v)
        sh = crossings.shift(ref[f"{where}_wave"], bench[f"{where}_wave"], er.thresholds_v,
                             er.slicer_times_s[0] - UI, er.slicer_times_s[-1] + UI, UI / 4)
        out += [f"reference_{where}_level_mean_moved_max_mv = {moved.max():.3f}",
                f"reference_{where}_crossing_moved_max_ps = {sh.largest_s * 1e12:.3f}",
                f"reference_{where}_crossing_moved_mean_ps = {sh.mean_s * 1e12:.3f}",
                f"reference_{where}_crossings_paired = {sh.paired}",
                f"reference_{where}_crossings_unpaired = {sh.unpaired}"]
    eb, er = bench["far"], ref["far"]
    out += ["reference_eye_heights_mv = " + " ".join(f"{h:.2f}" for h in er.heights_mv),
            "reference_eye_widths_ui = " + " ".join(f"{w:.3f}" for w in er.widths_ui),
            "reference_level_means_mv = " + " ".join(f"{1e3 * x:.2f}" for x in er.level_means_v),
            f"reference_symbol_errors = {er.symbol_errors}",
            f"reference_eye_height_moved_max_mv = {np.max(np.abs(eb.heights_mv - er.heights_mv)):.3f}",
            f"reference_eye_width_moved_max_ui = {np.max(np.abs(eb.widths_ui - er.widths_ui)):.4f}",
            f"reference_energy_moved_pct = {100 * (bench['energy']['total'] / ref['energy']['total'] - 1):.3f}"]
    return out


# ---- main -----------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire-scale", type=float, default=None)
    ap.add_argument("--pre", type=int, default=2, help="pre-cursor units of the lane's FFE setting")
    ap.add_argument("--post", type=int, default=14, help="post-cursor units of the lane's FFE setting")
    ap.add_argument("--codes", default=str(CODES), help="driver codes per corner (TOML)")
    ap.add_argument("--standin", default="", help="test only: serializer,driver stand-ins")
    ap.add_argument("--deck-only", action="store_true", help="write the lane deck (runs the clock run)")
    ap.add_argument("--measure-only", action="store_true",
                    help="measure the outputs already in the run folder again (no simulation)")
    ap.add_argument("--dir", default=None, help="run folder (default build/lane/<corner>)")
    ap.add_argument("--model-only", action="store_true",
                    help="calibrate and build the model, print its figures and stop (the `model` bench)")
    ap.add_argument("--first-cut", action="store_true",
                    help="first-cut static codes and --pre/--post, no calibration and no model")
    ap.add_argument("--reference", action="store_true",
                    help="run the lane deck once more at the reference accuracy and print how far the bench "
                         "deck's level means and crossings lie from it (make lane-reference)")
    a = ap.parse_args(argv)
    t_wall = time.time()
    cpu_start = cpu_now()

    env = spice.signoff_env()
    if not env:
        progress.start()
    standins = {s for s in a.standin.split(",") if s}
    if standins - {"serializer", "driver"}:
        raise BenchError(f"unknown stand-in {standins}")
    if env and (standins or a.first_cut):
        raise BenchError("stand-ins and first-cut codes are refused under signoff")
    if a.model_only and (standins or a.first_cut):
        raise BenchError("the model needs the transistor driver and its calibration")
    if a.reference and (env or a.measure_only or a.deck_only or a.model_only):
        raise BenchError("--reference runs both decks by hand: not under signoff, nor with --measure-only, "
                         "--deck-only or --model-only")
    calibrate = not (standins or a.first_cut)
    corner = env["corner"] if env else a.corner
    if env:
        vdd = env["vdd"]
        workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/lane" / corner)
        wire = env["wire_scale"]
    else:
        over = {} if a.wire_scale is None else {"wire_scale": a.wire_scale}
        p = spice.corner_params(corner, **over)
        vdd, wire = p["vdd"], p["wire_scale"]
        sub = corner if wire == 1.0 else f"{corner}_wires{wire:g}"
        workdir = Path(a.dir) if a.dir else ROOT / "build/lane" / sub
    workdir.mkdir(parents=True, exist_ok=True)
    workdir = workdir.resolve()
    cells = ([] if "serializer" in standins else SER_CELLS) + ([] if "driver" in standins else DRV_CELLS)
    cells += CAL_CELLS if calibrate else []
    over = {} if (env or a.wire_scale is None) else {"wire_scale": a.wire_scale}
    header, cellnet = spice.header_and_cells(workdir, corner, cells=cells, **over)
    header, cellnet = Path(header).resolve(), Path(cellnet).resolve()

    # calibration and model at this corner
    model = None
    padload = None
    if calibrate:
        import driver_levels
        import lane_model
        corner_env = env or spice.corner_params(corner, **over)
        model = lane_model.run(workdir / "model", header, cellnet, corner_env)
        for line in lane_model.report(model):
            print(line, flush=True)
        if a.model_only:
            if corner == "tt" and wire == 1.0:
                png = model["model"].plot_bathtub(workdir / "bathtub.png", run_name(workdir))
                print(f"bathtub_png = {png}")
            print(f"cpu_seconds = {cpu_now() - cpu_start:.0f}")
            progress.stop()
            return 0
        padload = workdir / "padload.sp"
        padload.write_text("* the calibration path on the pads, mission mode\n"
                           + "\n".join(driver_levels.calpath_load()) + "\n")
        a.pre, a.post = model["best"].pre, model["best"].post

    st = {}
    for name in standins:
        st[name] = workdir / f"standin_{name}.sp"
        st[name].write_text(standin_text({name}))
    ser = st.get("serializer", SERIALIZER)
    if not ser.is_file():
        raise BenchError(f"serialiser missing: {ser}")
    # the driver netlist's control pins at the codes and the lane's FFE setting; the stand-in driver has
    # the same pins and takes the corner's first-cut codes
    codes = dict(model["codes"]) if calibrate else driver_codes(read_codes(corner, Path(a.codes)))
    net = driver_netlist(workdir)
    pins = write_pins(workdir / "driver_pins.sp", net, pin_levels(net, vdd, codes, a.pre, a.post))
    drv = st.get("driver", net)
    if not CHANNEL.is_file():
        raise BenchError(f"channel missing: {CHANNEL}")

    # 1. clock run: ck2g edges after release, d2g held idle
    progress.phase("clock and flight runs")
    idle = prbs.idle_lines()[None, :]
    stim0 = workdir / "stim_idle.sp"
    write_stim(stim0, idle, np.array([0.0]), vdd)
    clock = lane_deck(workdir, "clock", header, cellnet, ser, None, None, stim0, CLOCK_RUN)
    cpu = 0.0
    if not a.measure_only:
        cpu += run_timed(clock, workdir)

    # 2. flight through the channel
    fdeck = flight_deck(workdir, header, CHANNEL, vdd)
    if not a.measure_only:
        cpu += run_timed(fdeck, workdir)
    flight = flight_time(workdir)

    # 3. the lane
    n_probe = 64
    edges = ck2g_edges(workdir, vdd, n_probe)
    t_launch = edges[LAUNCH_EDGE]
    stop = t_launch + PIPELINE + (len(prbs.RUN_IN) + N_COMPARE) * UI + flight + MARGIN
    n_cyc = int(np.ceil((stop - edges[0]) / CK2G_PERIOD)) + 2
    edges = ck2g_edges(workdir, vdd, n_cyc)
    n_idle = prbs.SLOTS * LAUNCH_EDGE
    stream, first = prbs.lane_stream(n_idle, prbs.SLOTS * n_cyc - n_idle - len(prbs.RUN_IN))
    lines = prbs.d2g_cycles(stream)
    stim = workdir / "stim.sp"
    if a.measure_only:
        stim = workdir / "stim_check.sp"
    write_stim(stim, lines, edges - ck2g_low_time(workdir, vdd), vdd)
    if a.measure_only and stim.read_text() != (workdir / "stim.sp").read_text():
        raise BenchError("the run folder's stimulus differs from the one this bench would write")
    deck = workdir / "lane.sp" if a.measure_only else \
        lane_deck(workdir, "lane", header, cellnet, ser, drv, CHANNEL, stim, stop, padload, pins=pins)
    kind = "stand-ins " + "+".join(sorted(standins)) if standins else "schematic"
    print(f"lane_deck = {deck}")
    print(f"kind = {kind}")
    if a.deck_only:
        return 0
    progress.phase("lane transient")
    t_sim = time.time()
    cpu_lane = 0.0
    if not a.measure_only:
        cpu_lane = run_lane(deck, workdir, progress.transient(stop))
        cpu += cpu_lane
    t_sim = time.time() - t_sim

    progress.phase("measurements")
    # the lane's own ck2g must rise where the clock run said (the stimulus is timed on those edges)
    tc, (ck,) = spice.read_wrdata(workdir / "ck2g_lane.txt", ncols=1)
    seen = rising_edges(tc, ck, vdd / 2, RST_RELEASE)
    n = min(seen.size, edges.size)
    if n < 3 or np.max(np.abs(seen[:n] - edges[:n])) > 3e-12:
        raise BenchError("the lane's ck2g edges differ from the clock run's by more than 3 ps")
    groups = SUPPLY_GROUPS + ((CALPATH,) if padload is not None else ())
    run = measure_run(workdir, stream, first, edges, flight, groups, pads=a.reference)
    e, pad_delay, energy = run["far"], run["pad_delay"], run["energy"]
    t, v_far = run["far_wave"]
    bits = 2 * e.symbols_compared
    # bits that left the pads in the simulated time, from the run-in on (the rest of the PRBS goes on
    # through the cable's flight); only the compared ones are judged
    sent = 2 * int((stop - pad_delay) / UI - (first - len(prbs.RUN_IN)))
    title = f"lane bench, {corner}, {kind}, {bits} bits compared\n{run_name(workdir)}"
    png = eye.plot_eye(e, t, v_far, workdir / "eye.png", title)

    print(f"corner = {corner}")
    print(f"wire_scale = {wire:g}")
    print("codes = " + " ".join(f"{k}={v}" for k, v in sorted(codes.items())))
    print(f"ffe_pre_units = {a.pre}")
    print(f"ffe_post_units = {a.post}")
    print(f"symbol_errors = {e.symbol_errors}")
    print(f"symbols_compared = {e.symbols_compared}")
    print(f"eye_height_min_mv = {e.eye_height_min_mv:.2f}")
    print(f"eye_width_min_ui = {e.eye_width_min_ui:.3f}")
    print(f"energy_pj_per_bit = {energy['total']:.4f}")
    for g in SUPPLY_GROUPS:
        print(f"energy_{g}_pj_per_bit = {energy[g]:.4f}")
    print(f"energy_sum_pj_per_bit = {sum(energy[g] for g in SUPPLY_GROUPS):.4f}")
    if CALPATH in energy:
        print(f"energy_{CALPATH}_pj_per_bit = {energy[CALPATH]:.4f}")
    if "driver" not in standins:
        static = sst_static(stream, first, N_COMPARE, a.pre, a.post, trim_choices(codes, "p"),
                            trim_choices(codes, "n"), vdd)
        print(f"energy_out_static_ideal_pj_per_bit = {static['ideal']:.4f}")
        print(f"energy_out_static_trim_pj_per_bit = {static['trim']:.4f}")
        print(f"energy_out_static_ffe_pj_per_bit = {static['ffe']:.4f}")
        print(f"energy_out_switching_pj_per_bit = {energy['out'] - static['total']:.4f}")
    cm, term = run["pad_cm"], run["termination"]
    print(f"pad_cm_min_mv = {1e3 * cm['min']:.2f}")
    print(f"pad_cm_max_mv = {1e3 * cm['max']:.2f}")
    print(f"pad_cm_mean_mv = {1e3 * cm['mean']:.2f}")
    print(f"pad_cm_drift_mv = {1e3 * cm['drift']:.2f}")
    print(f"far_cm_mean_mv = {1e3 * term['v']:.2f}")
    print(f"far_termination_current_ua = {1e6 * term['i']:.2f}")
    print(f"far_level_centre_mv = {1e3 * level_centre(e.level_means_v):.3f}")
    print(f"bits_compared = {bits}")
    print(f"bits_simulated = {sent}")
    if model is not None:
        from model import eye as meye
        agreement = meye.model_eye_error_pct(model["best"].eye.eye_height_min_mv, e.eye_height_min_mv)
        print(f"model_eye_error_pct = {agreement:.2f}")
        print(f"model_eye_height_min_mv = {model['best'].eye.eye_height_min_mv:.2f}")
    if not a.measure_only:
        print(f"cpu_seconds = {cpu_now() - cpu_start:.0f}")
        print(f"lane_cpu_seconds = {cpu:.0f}")
        print(f"cpu_s_per_bit = {cpu / sent:.2f}")
    print("eye_heights_mv = " + " ".join(f"{h:.2f}" for h in e.heights_mv))
    print("eye_widths_ui = " + " ".join(f"{w:.3f}" for w in e.widths_ui))
    print("thresholds_mv = " + " ".join(f"{1e3 * x:.2f}" for x in e.thresholds_v))
    print(f"level_means_mv = " + " ".join(f"{1e3 * x:.2f}" for x in e.level_means_v))
    print(f"far_end_delay_ns = {e.delay_s * 1e9:.4f}")
    print(f"pad_delay_ns = {pad_delay * 1e9:.4f}")
    print(f"channel_flight_ns = {flight * 1e9:.4f}")
    print(f"slicer_phase_ui = {e.phase_ui:.3f}")
    print(f"sim_stop_ns = {stop * 1e9:.3f}")
    if a.measure_only:
        print("measure_only = 1 (outputs of an earlier run measured again)")
    else:
        print(f"lane_run_wall_s = {t_sim:.0f}")
    print(f"bench_wall_s = {time.time() - t_wall:.0f}")
    print(f"eye_png = {png}")
    if a.reference:
        progress.phase("reference transient")
        refdir = workdir / "reference"
        refdir.mkdir(exist_ok=True)
        rdeck = lane_deck(refdir, "lane", header, cellnet, ser, drv, CHANNEL, stim, stop, padload, "reference",
                          pins=pins)
        t_ref = time.time()
        cpu_ref = run_timed(rdeck, refdir)
        for line in reference_figures(run, measure_run(refdir, stream, first, edges, flight, groups, pads=True)):
            print(line)
        print(f"reference_cpu_seconds = {cpu_ref:.0f}")
        print(f"reference_wall_s = {time.time() - t_ref:.0f}")
    progress.stop()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimError, eye.EyeError, RuntimeError, ValueError) as err:
        print(f"lane: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
