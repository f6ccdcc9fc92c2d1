"""The RTL calibration on the model: pam4tx_logic in Icarus (cocotb), model.plant.Plant on its comparator.

run_calibration() builds the RTL into its own run folder, runs one calibration from reset and returns what
the logic found (end state, cause, status bits, codes and pins, decision count, the ladder measurements of
the pad levels) with its trace. Levels are converted from the logic's half ladder codes to volts on the
curves' own ladder.
"""
from __future__ import annotations

import json
import math
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.plant import Plant, PlantError  # noqa: E402

RTL_DIR = ROOT / "rtl"
HARNESS_DIR = ROOT / "benches" / "logic"
TOPLEVEL = "logic_tb"
LEVELS = (-3, -1, 1, 3)


class CalibrationError(RuntimeError):
    """The simulation did not run, or did not end in READY or FAIL within its time-out."""


def sources(netlist: Path | None = None) -> list[Path]:
    """The RTL, or a synthesised netlist of pam4tx_logic, and the harness."""
    if netlist is not None:
        if not Path(netlist).is_file():
            raise CalibrationError(f"no netlist {netlist}")
        return [Path(netlist), HARNESS_DIR / "logic_tb.sv"]
    rtl = sorted(RTL_DIR.glob("*.sv"))
    if not rtl:
        raise CalibrationError(f"no RTL under {RTL_DIR}")
    return rtl + [HARNESS_DIR / "logic_tb.sv"]


def build(build_dir: Path, log_file: Path | None = None, netlist: Path | None = None):
    """Compile the RTL (or a netlist) and the harness with Icarus; returns the cocotb runner."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(netlist), hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), log_file=log_file or build_dir / "build.log")
    return runner


def run_tests(runner, test_module: str, test_dir: Path, results_xml: Path, extra_env: dict | None = None,
              log_file: Path | None = None) -> dict[str, dict]:
    """Run cocotb test modules of benches/logic/ on a built runner; returns results_passed()."""
    # cocotb hands the simulator this process's sys.path as PYTHONPATH
    added = [str(p) for p in (HARNESS_DIR, ROOT) if str(p) not in sys.path]
    sys.path[:0] = added
    try:
        env = {"COCOTB_LOG_LEVEL": "WARNING"}
        env.update(extra_env or {})
        try:
            runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, test_dir=test_dir,
                        build_dir=Path(test_dir) / "sim_build", results_xml=str(results_xml),
                        extra_env=env, log_file=log_file)
        except SystemExit:
            # the runner exits when a case fails; the results file says which
            pass
    finally:
        for p in added:
            sys.path.remove(p)
    return results_passed(results_xml)


def results_passed(results_xml: Path) -> dict[str, dict]:
    """Test name -> {'passed': bool, 'message': str, 'sim_ns': float} from cocotb's xUnit file."""
    if not Path(results_xml).is_file():
        raise CalibrationError(f"no results file {results_xml}: the simulation did not run")
    out = {}
    for case in ET.parse(results_xml).getroot().iter("testcase"):
        failure = case.find("failure")
        error = case.find("error")
        bad = failure if failure is not None else error
        message = ""
        if bad is not None:
            message = (bad.get("message") or bad.text or "failed").strip().splitlines()[0][:200]
        out[case.get("name")] = {"passed": bad is None, "message": message,
                                 "sim_ns": float(case.get("sim_time_ns") or 0.0)}
    return out


def _curves_dict(curves) -> dict:
    from model.plant import Curves

    if isinstance(curves, Curves):
        return curves.to_dict()
    if isinstance(curves, (str, Path)):
        return Curves.load_json(curves).to_dict()
    if isinstance(curves, dict):
        return Curves.from_dict(curves).to_dict()
    raise TypeError(f"curves must be Curves, a dict or a JSON path, not {type(curves).__name__}")


STUCK_STATES = ("ZCAL_PU", "ZCAL_PD", "TRIM_OUTER", "TRIM_INNER")
# slowest step (1023 to 511) to 0.25 LSB with the junctions: 6.88 ns at ss_cold, 6.68 at ss_hot (ladder
# bench by hand, schematic)
LADDER_SETTLE_NS = 6.9
SETTLE_STEP_CODES = 512
SETTLED_LSB = 0.25


class SettlingPlant(Plant):
    """model.plant.Plant with a reference ladder that settles. When the code changes to k at t0,

        vref(t) = V_k + (vref(t0) - V_k) exp(-(t - t0) / tau),   tau = t_settle / ln(512 / 0.25),

    from wherever vref stood, so a step of 512 codes comes within 0.25 LSB of its tap in t_settle
    (ladder_settle_ns, 0 for the plain plant). The harness reports each code change (set_ladder) and
    decides at a time (decide_at). After each decision `error_lsb` is |vref - V_k| and `wrong` is set
    when the settled tap would have decided otherwise, noise aside.

    stuck_from = {"state": name, "value": 0 or 1} names a comparator that sticks during a calibrating
    state; the harness sets `stuck` when that state's search starts."""

    def __init__(self, curves, *, ladder_settle_ns: float = LADDER_SETTLE_NS, stuck_from: dict | None = None,
                 **faults):
        super().__init__(curves, **faults)
        if not (isinstance(ladder_settle_ns, (int, float)) and 0 <= ladder_settle_ns < 1e3):
            raise PlantError(f"ladder_settle_ns must be a time in ns, not {ladder_settle_ns!r}")
        if stuck_from is not None:
            if (not isinstance(stuck_from, dict) or set(stuck_from) != {"state", "value"}
                    or stuck_from["state"] not in STUCK_STATES or stuck_from["value"] not in (0, 1)):
                raise PlantError(f"stuck_from must be {{'state': one of {', '.join(STUCK_STATES)}, "
                                 f"'value': 0 or 1}}, not {stuck_from!r}")
            if self.stuck is not None:
                raise PlantError("stuck and stuck_from exclude each other")
        self.stuck_from = dict(stuck_from) if stuck_from is not None else None
        self.ladder_settle_ns = float(ladder_settle_ns)
        self.tau_ns = self.ladder_settle_ns / math.log(SETTLE_STEP_CODES / SETTLED_LSB)
        lv = self.c.ladder_v
        self.lsb_v = float(lv[-1] - lv[0]) / (lv.size - 1)
        self.code, self.code_ns, self.start_v = None, 0.0, 0.0
        self.step_codes = 0
        self.now_ns = 0.0
        self.error_lsb, self.wrong = 0.0, False

    def tap(self, code: int) -> float:
        return super().ladder(code)

    def vref(self, t_ns: float) -> float:
        if t_ns < self.code_ns:
            raise PlantError(f"time {t_ns} ns lies before the last code change at {self.code_ns} ns")
        tap = self.tap(self.code)
        if self.tau_ns == 0.0:
            return tap
        return tap + (self.start_v - tap) * math.exp(-(t_ns - self.code_ns) / self.tau_ns)

    def set_ladder(self, code: int, t_ns: float) -> None:
        """The logic drives code k from t_ns; the first code is taken as settled."""
        start = self.tap(code) if self.code is None else self.vref(t_ns)
        self.step_codes = 0 if self.code is None else abs(int(code) - self.code)
        self.code, self.code_ns, self.start_v = int(code), float(t_ns), start

    def ladder(self, code: int) -> float:
        # a change that the harness did not report is taken as made now
        if code != self.code:
            self.set_ladder(code, self.now_ns)
        return self.vref(self.now_ns)

    def decide(self, select, swap, ladder_code, zpu, zpd, level, ab_p=(0, 0), ab_n=(0, 0)) -> int:
        decision = super().decide(select, swap, ladder_code, zpu, zpd, level, ab_p, ab_n)
        v_ref, v_tap = self.ladder(ladder_code), self.tap(ladder_code)
        self.error_lsb = float(abs(v_ref - v_tap) / self.lsb_v)
        v_node = self.node(select, zpu, zpd, level, ab_p, ab_n)
        sense = -1.0 if swap else 1.0

        def above(v):
            return sense * (v_node - v) + self.offset(0.5 * (v_node + v)) > 0

        self.wrong = bool(self.stuck is None and above(v_ref) != above(v_tap))
        return decision

    def decide_at(self, t_ns: float, *pins) -> int:
        """decide_pins() at t_ns."""
        self.now_ns = float(t_ns)
        return self.decide_pins(*pins)


PLANT_FAULTS = ("load", "offset_v", "extra_offset_v", "outer_compression", "level_shift_v", "stuck",
                "rext_open", "noise", "ladder_settle_ns", "stuck_from")


def make_plant(curves, faults: dict | None = None, seed: int = 1) -> SettlingPlant:
    """The plant on the curves, with a case's fault settings (its keyword arguments)."""
    from model.plant import Curves

    if not isinstance(curves, Curves):
        curves = Curves.from_dict(_curves_dict(curves))
    kwargs = dict(faults or {})
    unknown = set(kwargs) - set(PLANT_FAULTS)
    if unknown:
        raise PlantError(f"unknown fault settings {sorted(unknown)}; known: {', '.join(PLANT_FAULTS)}")
    if "level_shift_v" in kwargs:
        kwargs["level_shift_v"] = {int(k): float(v) for k, v in kwargs["level_shift_v"].items()}
    return SettlingPlant(curves, noise_seed=seed, **kwargs)


def ladder_volts(ladder_v, half_codes: float) -> float:
    """A level the logic measured in half ladder codes, in volts on the ladder's own taps."""
    lv = np.asarray(ladder_v, dtype=float)
    return float(np.interp(half_codes / 2.0, np.arange(lv.size), lv))


def diff_levels(plant, zpu: int, zpd: int, ti: int, to: int) -> np.ndarray:
    """The plant's differential levels (-3, -1, +1, +3), volts, at the given codes (both sides alike)."""
    ab = (ti + to, to - ti)
    return np.array([np.subtract(*plant.pads(lev, zpu, zpd, ab, ab)) for lev in LEVELS])


# the outer code stays neutral while its error is under this many codes, and the inner code, set only
# once the outer one is at its rail, is the nearer code (cal_sequencer's HOLD_OUTER and HOLD_INNER, in
# eighths there)
HOLD_OUTER_CODES = 1
HOLD_INNER_CODES = 0.5
TRIM_RAIL = 16


def ideal_codes(plant, target_v: float, zpu: int, zpd: int, trim_outer: int | None = None,
                hold: tuple[float, float] = (HOLD_OUTER_CODES, HOLD_INNER_CODES)) -> dict:
    """The codes a perfect comparator and ladder would pick on the plant, each search given the codes
    found before it (as the sequencer runs them): pull-up against target_v, pull-down against node A at
    zpu, outer trim (inner at 0) against three inner spacings at neutral trim. The inner code stays 0
    unless that outer code is at its rail; then it takes the nearer code to the same error, and the outer
    code is chosen again with it. Ties go to the lower code. A trim code stays 0 while the error at 0, in
    codes of that trim (linear between codes 0 and 1), is under its hold (outer, inner); hold (0, 0)
    gives the plain nearest codes. trim_outer is not used (the order of the former sequencer)."""
    codes = np.arange(64)
    node_a = np.array([plant.node_a(c) for c in codes])
    ideal_zpu = int(np.argmin(np.abs(node_a - target_v)))
    node_b = np.array([plant.node_b(zpu, c) for c in codes])
    ideal_zpd = int(np.argmin(np.abs(node_b - plant.node_a(zpu))))
    trims = np.arange(-TRIM_RAIL, TRIM_RAIL + 1)

    def error(ti, to):
        lv = diff_levels(plant, zpu, zpd, int(ti), int(to))
        return (lv[3] - lv[0]) - 3 * (lv[2] - lv[1])

    ideal_outer = held_code(trims, np.array([error(0, to) for to in trims]), hold[0])
    ideal_inner = 0
    if abs(ideal_outer) == TRIM_RAIL:
        ideal_inner = held_code(trims, np.array([error(ti, ideal_outer) for ti in trims]), hold[1])
        ideal_outer = held_code(trims, np.array([error(ideal_inner, to) for to in trims]), hold[0])
    return {"zpu": ideal_zpu, "zpd": ideal_zpd, "trim_outer": ideal_outer, "trim_inner": ideal_inner}


def held_code(trims, errors, hold: float) -> int:
    """The trim code of least |error|, or 0 while the root of the error between codes 0 and 1 lies
    within hold codes of 0."""
    zero = int(np.flatnonzero(trims == 0)[0])
    slope = errors[zero + 1] - errors[zero]
    if slope != 0 and abs(errors[zero] / slope) < hold:
        return 0
    return int(trims[int(np.argmin(np.abs(errors)))])


def run_calibration(curves, workdir: Path, *, seed: int = 1, faults: dict | None = None,
                    timeout_cycles: int | None = None, registers: dict | None = None,
                    netlist: Path | None = None) -> dict:
    """One calibration from reset on the model; returns the logic's end state, codes and trace.

    curves: model.plant.Curves, its dict or a JSON path. faults: keyword arguments of
    model.plant.Plant (load, offset_v, extra_offset_v, outer_compression, level_shift_v, stuck,
    rext_open, noise) and SettlingPlant's ladder_settle_ns and stuck_from. seed: the comparator noise
    seed.
    timeout_cycles: ck1g cycles the simulation may take (default: every state's own register
    time-out, with room). registers: name or address -> value, written before the calibration
    starts. netlist: a synthesised netlist of pam4tx_logic to run instead of rtl/ (with its hierarchy
    kept). Raises CalibrationError when the simulation does not end in READY or FAIL.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    curves_d = _curves_dict(curves)
    make_plant(curves_d, faults, seed)
    request = {"curves": curves_d, "seed": int(seed), "faults": faults or {},
               "timeout_cycles": timeout_cycles, "registers": registers or {}}
    inp, out = workdir / "calibration_in.json", workdir / "calibration_out.json"
    inp.write_text(json.dumps(request) + "\n")
    if out.exists():
        out.unlink()

    runner = build(workdir / "sim_build", workdir / "build.log", netlist)
    results_xml = workdir / "results.xml"
    if results_xml.exists():
        results_xml.unlink()
    passed = run_tests(runner, "calibration_run", workdir, results_xml,
                       {"PAM4TX_CAL_IN": str(inp), "PAM4TX_CAL_OUT": str(out)}, workdir / "sim.log")
    if not out.is_file():
        raise CalibrationError(f"the calibration wrote no results (see {workdir / 'sim.log'})")
    result = json.loads(out.read_text())
    if "error" in result:
        raise CalibrationError(result["error"])
    if not passed.get("calibration", {}).get("passed", False):
        raise CalibrationError(f"calibration test failed: {passed.get('calibration')}")
    if result["end_state"] not in ("READY", "FAIL"):
        raise CalibrationError(f"ended in {result['end_state']}")

    ladder = curves_d["ladder_v"]
    pads = {k: ladder_volts(ladder, v) for k, v in result["pad_level_half_codes"].items()}
    result["pad_levels_v"] = pads
    result["diff_levels_v"] = [pads[f"p{lev:+d}"] - pads[f"n{lev:+d}"] for lev in LEVELS]
    result["outer_levels_v"] = {k: ladder_volts(ladder, v)
                                for k, v in result["outer_level_half_codes"].items()}
    result["node_a_v"] = ladder_volts(ladder, result["node_a_half_codes"])
    result["corner"] = curves_d.get("corner")
    result["seed"] = int(seed)
    result["faults"] = faults or {}
    return result


def main(argv=None) -> int:
    import argparse

    sys.path.insert(0, str(ROOT))
    from model.plant import resistive_curves

    ap = argparse.ArgumentParser(description="one RTL calibration on the model")
    ap.add_argument("--curves", help="curves JSON (default: the resistive stand-in)")
    ap.add_argument("--workdir", default=str(ROOT / "build" / "logic" / "calibrate"))
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args(argv)
    curves = args.curves or resistive_curves()
    r = run_calibration(curves, Path(args.workdir), seed=args.seed)
    for key in ("end_state", "cause", "zpu", "zpd", "trim_inner", "trim_outer", "decisions", "cpu_s"):
        print(f"{key} = {r[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
