"""The lane's own calibration and model: block curves, the logic's calibration on the plant, the
driver's step and the model's eyes, all at the bench's corner without mismatch.

During calibration the pads see the lane's far end at DC, 100 ohm across the pair through the
channel's series resistance, with no path to ground.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for p in (ROOT, ROOT / "benches", ROOT / "benches" / "blocks"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import calcurves  # noqa: E402
import driver_levels  # noqa: E402
import driver_step  # noqa: E402
from model import channel as mch  # noqa: E402
from model import eye as meye  # noqa: E402
from pam4tx import calibrate, progress  # noqa: E402

FAR_END_OHM = 100.0


class LaneModelError(RuntimeError):
    pass


def channel_dc_ohm() -> float:
    """Series resistance of one side of the 10 dB channel at DC (the B term of its ABCD matrix)."""
    return float(mch.channel_10db().network([1e3]).a[0, 0, 1].real)


def driver_codes(cal: dict) -> dict:
    """The driver netlister's options from the logic's found codes."""
    if cal["end_state"] != "READY":
        raise LaneModelError(f"calibration ended in {cal['end_state']} ({cal['cause']})")
    trim = f"{cal['trim_inner']},{cal['trim_outer']}"
    return {"zpu_p": cal["zpu"], "zpd_p": cal["zpd"], "zpu_n": cal["zpu"], "zpd_n": cal["zpd"],
            "trim_p": trim, "trim_n": trim}


def run(workdir: Path, header: Path, cells: Path, env: dict) -> dict:
    workdir = Path(workdir)
    vdd = env["vdd"]
    progress.phase("block curves")
    shared = calcurves.corner_parts(workdir / "shared", header, cells, vdd)
    load = {"kind": "diff", "ohm": FAR_END_OHM + 2 * channel_dc_ohm()}
    curves, info = calcurves.measure(workdir / "curves", header, cells, env, shared, load,
                                     trims=calcurves.FIT_POINTS)
    curves.save_json(workdir / "curves.json")
    progress.phase("RTL calibration")
    cal = calibrate.run_calibration(curves, workdir / "cal")
    codes = driver_codes(cal)
    progress.phase("model")
    driver_step.PAD_LOAD[:] = driver_levels.calpath_load()
    step = driver_step.step_response(workdir / "step", header, cells, vdd, codes, corner=env["corner"])
    model = meye.build(step, codes, env["corner"])
    best = model.best_ffe()
    return {"cal": cal, "codes": codes, "crossing": info["crossing"], "model": model, "best": best,
            "eye_10db": model.eye_1e12("10db"), "eye_14db": model.eye_1e12("14db"),
            "load_ohm": load["ohm"]}


def report(r: dict) -> list[str]:
    cal, best = r["cal"], r["best"]
    e10, e14 = r["eye_10db"], r["eye_14db"]
    out = [f"found_codes = zpu={cal['zpu']} zpd={cal['zpd']} trim_inner={cal['trim_inner']} trim_outer={cal['trim_outer']}",
           f"replica_crossing = zpu={r['crossing'][0]} zpd={r['crossing'][1]}",
           f"calibration_decisions = {cal['decisions']}",
           f"calibration_load_ohm = {r['load_ohm']:.2f}",
           f"model_ffe_pre_units = {best.pre}",
           f"model_ffe_post_units = {best.post}",
           f"pattern_eye_height_min_mv = {best.eye.eye_height_min_mv:.2f}",
           f"pattern_eye_width_min_ui = {best.eye.eye_width_min_ui:.3f}",
           "pattern_eye_heights_mv = " + " ".join(f"{x:.2f}" for x in best.eye.heights_mv),
           f"eye_height_1e12_mv = {e10.eye_height_min_mv:.2f}",
           f"eye_height_14db_1e12_mv = {e14.eye_height_min_mv:.2f}",
           f"eye_1e12_ffe = pre {e10.ffe[0]} post {e10.ffe[1]}",
           f"eye_14db_1e12_ffe = pre {e14.ffe[0]} post {e14.ffe[1]}",
           "eye_1e12_note = model estimate with 1 mV rms noise and 0.01 UI rms jitter"]
    return out
