"""Block bench: the driver's step response into its known load, for the model.

    python3 benches/blocks/driver_step.py [--corner tt] [--model] [--pre 2 --post 14] [--plot PNG] [--lane-mv MV]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from pam4tx import spice  # noqa: E402
import driver_common as dc  # noqa: E402

EDGE = 15e-12
UI = 62.5e-12
RTERM = 50.0
DVT = 0.02
SAMPLE_BEFORE = 3e-12
STEP_LEAD = 100e-12
AC_FREQ = (1e8, 16e9)
C_FREQ = 4e9
CODE_KEYS = ("zpu_p", "zpd_p", "zpu_n", "zpd_n", "trim_p", "trim_n")
LEVEL_BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 0), 3: (1, 1)}

# held states: (duration, level, termination offset); each data step opens a 500 ps window, and the
# pads settle within 5 uV in 300 ps at tt
SCHEDULE = [
    (300e-12, -3, 0.0),
    (200e-12, -3, DVT),
    (300e-12, -3, 0.0),
    (500e-12, 3, 0.0),
    (200e-12, 3, DVT),
    (300e-12, 3, 0.0),
    (500e-12, -3, 0.0),
    (350e-12, -1, 0.0),
    (350e-12, 1, 0.0),
]
UP_STATE, DOWN_STATE = 3, 6

# Loads on the pads beside the 50 ohm terminations. The calibration selector's off-state load is to be
# added here; the .ac measures the pad-node capacitance with it, so the model takes it up unchanged.
PAD_LOAD: list[str] = []


class StepError(RuntimeError):
    pass


def starts() -> np.ndarray:
    return np.concatenate([[0.0], np.cumsum([d for d, _, _ in SCHEDULE])])


def stepped_source(values: list[float], shift: float = 0.0) -> str:
    """A PWL holding values[k] over state k, each change `shift` after the state's start."""
    t0 = starts()
    tv = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            tv += [(t0[k] + shift, values[k - 1]), (t0[k] + shift + EDGE, values[k])]
    return dc.pwl(tv)


def deck_text(header: Path, cells: Path, drv: Path, vdd: float, corner: str, pins: dict[str, float]) -> str:
    head = dc.deck_head(header, cells, drv, f"driver step response into 50 ohm per side, corner {corner}",
                        rterm=RTERM, pins=pins)
    # a stream bit of 1 is a low source: the bench inverter inverts it
    msb = [0.0 if LEVEL_BITS[lv][0] else vdd for _, lv, _ in SCHEDULE]
    lsb = [0.0 if LEVEL_BITS[lv][1] else vdd for _, lv, _ in SCHEDULE]
    term = [vdd / 2 + dv for _, _, dv in SCHEDULE]
    swap = {"v_mainm": f"v_mainm s_mainm 0 {stepped_source(msb)}",
            "v_mainl": f"v_mainl s_mainl 0 {stepped_source(lsb)}",
            "vterm": f"vterm vmid 0 {stepped_source(term)}"}
    # The tap streams run as the logic sends them with the FFE off, the inverse of main, pre one UI
    # ahead and post one UI behind: they still reach the tap select of every tap-capable unit, whose
    # pull-up is weaker while the unselected input is high.
    for tap, shift in (("pre", -UI), ("post", UI)):
        for bit, values in (("m", msb), ("l", lsb)):
            inverse = [vdd - v for v in values]
            swap[f"v_{tap}{bit}"] = f"v_{tap}{bit} s_{tap}{bit} 0 {stepped_source(inverse, shift)}"
    lines = []
    for line in head:
        name = line.split()[0] if line.strip() else ""
        if name in swap:
            parts = line.split("\n")
            parts[0] = swap[name]
            line = "\n".join(parts)
        lines.append(line)
    stop = starts()[-1]
    lines += PAD_LOAD
    lines += ["iacp 0 padp dc 0 ac 1", "iacn 0 padn dc 0 ac -1",
              dc.AC_OP_OPTIONS,
              ".control", "set noaskquit",
              f"ac dec 10 {AC_FREQ[0]:.4g} {AC_FREQ[1]:.4g}",
              "let zpr = real(v(padp))", "let zpi = imag(v(padp))",
              "let znr = real(-v(padn))", "let zni = imag(-v(padn))",
              "wrdata step_ac.dat zpr zpi znr zni",
              f"tran 1p {stop:.6g}",
              "wrdata step_tran.dat v(padp) v(padn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_codes(corner: str, path: Path = ROOT / "benches/lane_codes.toml") -> dict:
    if not path.is_file():
        raise StepError(f"no driver codes: {path}")
    with open(path, "rb") as f:
        table = tomllib.load(f)
    if corner not in table:
        raise StepError(f"{path} holds no codes for corner {corner}")
    return {k: table[corner][k] for k in CODE_KEYS}


def check_codes(codes: dict) -> dict:
    missing = [k for k in CODE_KEYS if k not in codes]
    if missing:
        raise StepError(f"driver codes missing: {', '.join(missing)}")
    out = {}
    for k in CODE_KEYS[:4]:
        v = codes[k]
        if not isinstance(v, (int, np.integer)) or isinstance(v, bool) or not 0 <= v <= 63:
            raise StepError(f"code {k} must be an integer 0..63, not {v!r}")
        out[k] = int(v)
    for k in CODE_KEYS[4:]:
        parts = str(codes[k]).split(",")
        if len(parts) != 2 or not all(p.strip().lstrip("-").isdigit() for p in parts):
            raise StepError(f"trim code {k} must be 'TI,TO', not {codes[k]!r}")
        out[k] = f"{int(parts[0])},{int(parts[1])}"
    try:
        dc.codes_from_options(out)
    except ValueError as e:
        raise StepError(str(e)) from None
    return out


def control_pins(drv: Path, vdd: float, codes: dict) -> dict[str, float]:
    """The driver's control pins at the codes (check_codes' form), FFE codes 0: the step is taken with the
    FFE off, and the model adds the taps by superposition."""
    impedance, trim = dc.codes_from_options(check_codes(codes))
    return dc.pin_levels(drv, vdd, impedance, trim, ffe=(0, 0))


def source_admittance(f, z_total, rterm: float = RTERM):
    """The driver's own admittance at the pad: the measured pad impedance less the termination."""
    return 1 / np.asarray(z_total, dtype=complex) - 1 / rterm


def pad_capacitance(f, z_total, f0: float = C_FREQ, rterm: float = RTERM) -> float:
    y = source_admittance(f, z_total, rterm)
    c = y.imag / (2 * np.pi * np.asarray(f, dtype=float))
    if not np.all(np.isfinite(c)) or not f[0] <= f0 <= f[-1]:
        raise StepError("pad capacitance: garbled .ac output")
    value = float(np.interp(f0, f, c))
    if not 10e-15 < value < 2e-12:
        raise StepError(f"pad capacitance {value * 1e15:.1f} fF is not a pad's")
    return value


def zout(v0: float, v1: float, dvt: float = DVT, rterm: float = RTERM) -> float:
    """Source impedance from the pad's move k = dv/dvt when the termination moves: Z = R k / (1 - k)."""
    k = (v1 - v0) / dvt
    if not 0 < k < 1:
        raise StepError(f"zout: the pad moved {k:.3g} of the termination step")
    return rterm * k / (1 - k)


def analyse(workdir: Path, vdd: float) -> dict:
    f, (zpr, zpi, znr, zni) = spice.read_wrdata(workdir / "step_ac.dat", 4)
    t, (vp, vn) = spice.read_wrdata(workdir / "step_tran.dat", 2)
    t0 = starts()
    if t[-1] < t0[-1] - SAMPLE_BEFORE:
        raise StepError(f"the transient ended at {t[-1]:.4g} s, before its last state")
    end = lambda k: t0[k + 1] - SAMPLE_BEFORE
    at = lambda w, k: float(np.interp(end(k), t, w))
    out = {"vdd": vdd, "rterm_ohm": RTERM, "vterm_v": vdd / 2, "edge_s": EDGE}
    levels_p = {-3: at(vp, 0), 3: at(vp, 3), -1: at(vp, 7), 1: at(vp, 8)}
    levels_n = {-3: at(vn, 0), 3: at(vn, 3), -1: at(vn, 7), 1: at(vn, 8)}
    out["levels_p_v"] = [levels_p[a] for a in (-3, -1, 1, 3)]
    out["levels_n_v"] = [levels_n[a] for a in (-3, -1, 1, 3)]
    out["levels_v"] = [levels_p[a] - levels_n[a] for a in (-3, -1, 1, 3)]
    # -3: P pulls down, N pulls up; +3 the other way round
    out["zout_p_ohm"] = {"pd": zout(at(vp, 0), at(vp, 1)), "pu": zout(at(vp, 3), at(vp, 4))}
    out["zout_n_ohm"] = {"pu": zout(at(vn, 0), at(vn, 1)), "pd": zout(at(vn, 3), at(vn, 4))}
    out["cpad_p_f"] = pad_capacitance(f, zpr + 1j * zpi)
    out["cpad_n_f"] = pad_capacitance(f, znr + 1j * zni)
    for name, k in (("up", UP_STATE), ("down", DOWN_STATE)):
        lo, hi = t0[k] - STEP_LEAD, t0[k + 1] - SAMPLE_BEFORE
        keep = (t >= lo) & (t <= hi)
        out[name] = {"t_s": (t[keep] - t0[k] - EDGE / 2).tolist(), "vp_v": vp[keep].tolist(),
                     "vn_v": vn[keep].tolist()}
    return out


def step_response(workdir: Path, header: Path, cells: Path, vdd: float, codes: dict,
                  corner: str = "") -> dict:
    """The driver's -3 -> +3 and +3 -> -3 steps into its known load, with levels, impedance and pad C.

    Time axes start from the source edge's midpoint. Raises on a failed simulation.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    c = check_codes(codes)
    drv = dc.netlist(workdir / "step_drv.sp")
    deck = workdir / "step.sp"
    deck.write_text(deck_text(Path(header).resolve(), Path(cells).resolve(), drv, vdd, corner,
                              control_pins(drv, vdd, c)))
    spice.run(deck, workdir)
    out = analyse(workdir, vdd)
    out["codes"] = c
    out["corner"] = corner
    return out


def rise_fall_ps(step: dict) -> tuple[float, float]:
    """20-80 % times of the differential pad voltage for the up and the down step."""
    res = []
    for name in ("up", "down"):
        t = np.asarray(step[name]["t_s"])
        v = np.asarray(step[name]["vp_v"]) - np.asarray(step[name]["vn_v"])
        if name == "down":
            v = -v
        lo, hi = v[0], v[-1]
        x = (v - lo) / (hi - lo)
        i20 = np.flatnonzero(x >= 0.2)[0]
        i80 = np.flatnonzero(x >= 0.8)[0]
        t20 = np.interp(0.2, x[i20 - 1:i20 + 1], t[i20 - 1:i20 + 1])
        t80 = np.interp(0.8, x[i80 - 1:i80 + 1], t[i80 - 1:i80 + 1])
        res.append(1e12 * (t80 - t20))
    return res[0], res[1]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--model", action="store_true", help="go on to the model's eyes")
    ap.add_argument("--pre", type=int, default=2)
    ap.add_argument("--post", type=int, default=14)
    ap.add_argument("--plot", default="", help="with --model: write the model's bathtub PNG here")
    ap.add_argument("--lane-mv", type=float, default=None,
                    help="with --model: the transistor lane's smallest eye at this corner, for the agreement")
    a = ap.parse_args(argv)
    env = spice.signoff_env()
    corner = env["corner"] if env else a.corner
    wd = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner).resolve()
    t_cpu = time.process_time()
    try:
        hdr, cells = spice.header_and_cells(wd, corner, cells=dc.CELLS)
        vdd = env["vdd"] if env else spice.corner_params(corner)["vdd"]
        codes = read_codes(corner)
        t_run = time.time()
        step = step_response(wd, hdr, cells, vdd, codes, corner)
        t_run = time.time() - t_run
        (wd / "step.json").write_text(json.dumps(step))
    except (spice.SimError, StepError, RuntimeError, ValueError) as e:
        print(f"driver_step: FAILED: {e}", file=sys.stderr)
        return 1
    rise, fall = rise_fall_ps(step)
    print(f"corner = {corner}")
    print("codes = " + " ".join(f"{k}={v}" for k, v in step["codes"].items()))
    print("levels_mv = " + " ".join(f"{1e3 * v:.2f}" for v in step["levels_v"]))
    for side in ("p", "n"):
        z = step[f"zout_{side}_ohm"]
        print(f"zout_{side}_pu_ohm = {z['pu']:.2f}")
        print(f"zout_{side}_pd_ohm = {z['pd']:.2f}")
        print(f"cpad_{side}_ff = {1e15 * step[f'cpad_{side}_f']:.1f}")
    print(f"pad_rise_20_80_ps = {rise:.1f}")
    print(f"pad_fall_80_20_ps = {fall:.1f}")
    print(f"step_run_wall_s = {t_run:.1f}")
    if a.model:
        from model import eye as meye
        m = meye.build(step, step["codes"], corner, ffe=(a.pre, a.post))
        for line in m.report():
            print(line)
        if a.lane_mv is not None:
            try:
                pct = meye.model_eye_error_pct(m.pattern_eye().eye_height_min_mv, a.lane_mv)
                print(f"model_eye_error_pct = {pct:.2f}")
            except meye.NoAgreementFigure as e:
                print(f"model_eye_error_pct: none ({e})")
        if a.plot:
            print(f"bathtub_png = {m.plot_bathtub(Path(a.plot))}")
    print(f"python_cpu_s = {time.process_time() - t_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
