#!/usr/bin/env python3
"""flow: the logic through the kit's stock OpenROAD flow, then OpenSTA on the routed design.

    python3 benches/flow.py [--work DIR] [--sta-only]
"""
from __future__ import annotations

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pam4tx import flowreport  # noqa: E402

DESIGN = "pam4tx_logic"
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}


class BenchError(RuntimeError):
    pass


def orfs_vars(work: Path, names: list[str]) -> dict[str, str]:
    """Variables as the flow's Makefile sets them for this design (make print-NAME)."""
    values = {}
    for name in names:
        out = make(work, [f"print-{name}"], capture=True)
        line = [x for x in out.splitlines() if x.startswith(f"{name}: ")]
        if len(line) != 1:
            raise BenchError(f"the flow does not give {name}")
        values[name] = line[0].split(": ", 1)[1].strip()
    return values


def make(work: Path, targets: list[str], capture: bool = False) -> str:
    cmd = ["make", "--no-print-directory", "-C", str(ROOT), f"FLOW_WORK={work}"]
    if targets[0].startswith("print-"):
        cmd = ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}"]
    proc = subprocess.run(cmd + targets, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    if not capture:
        (work / "flow.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"{' '.join(targets)} failed (exit {proc.returncode}); see {work}")
    return log


def sta(work: Path, results: Path, libs: str, name: str, power: bool) -> str:
    env = dict(os.environ, FLOW_RESULTS=str(results), STA_LIBS=libs,
               FLOW_SDC=str(ROOT / "flow" / "pam4tx_logic.sdc"))
    if power:
        env["STA_POWER"] = "1"
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                          cwd=work, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (work / f"sta_{name}.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"OpenSTA at {name} exited {proc.returncode}; see {work}/sta_{name}.log")
    return log


def children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", default=None, help="run folder (default: $SIGNOFF_DIR or build/flow/bench)")
    ap.add_argument("--sta-only", action="store_true", help="time a flow already run in --work")
    a = ap.parse_args()
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"

    try:
        if not a.sta_only:
            make(work, ["flow"])
        for f in ("6_final.odb", "6_final.spef"):
            if not (results / f).is_file():
                raise BenchError(f"the flow left no {f} in {results}")
        libs = orfs_vars(work, list(CORNER_LIBS.values()))
        figures = {}
        for corner, var in CORNER_LIBS.items():
            log = sta(work, results, libs[var], corner, power=corner == "typical")
            figures[corner] = (flowreport.sta_values(log, power=corner == "typical"), log)
        drc = reports / "5_route_drc.rpt"
        if not drc.is_file():
            raise BenchError(f"no detailed-route report {drc}")
        violations = flowreport.drc_markers(drc.read_text())
        route_log = work / "logs" / "asap7" / DESIGN / "base" / "5_2_route.log"
        if not route_log.is_file():
            raise BenchError(f"no detailed-route log {route_log}")
        counted = flowreport.router_violations(route_log.read_text())
        if counted != violations:
            raise BenchError(f"the router counted {counted} violations and its report holds {violations}")
        area, util = flowreport.design_area(figures["typical"][1])
        power = flowreport.total_power(figures["typical"][1])
    except (BenchError, flowreport.FlowReportError) as e:
        print(f"flow bench: {e}", file=sys.stderr)
        return 1

    slow, fast, typ = (figures[c][0] for c in ("slow", "fast", "typical"))
    print(f"# {DESIGN} through ORFS asap7 (flow/config.mk), OpenSTA on the routed design, extracted")
    print(f"setup_slack_slow_ns = {slow['setup_slack'] * 1e9:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack'] * 1e9:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack'] * 1e9:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_slack'] * 1e9:.4f}")
    print(f"derate_pct = {flowreport.derate_pct(slow['derate_late'], slow['derate_early']):.2f}")
    print(f"derate_fast_pct = {flowreport.derate_pct(fast['derate_late'], fast['derate_early']):.2f}")
    print(f"route_violations = {violations}")
    for corner, v in (("slow", slow), ("fast", fast)):
        print(f"d2g_latest_{corner}_ps = {v['d2g_latest'] * 1e12:.1f}")
        print(f"d2g_earliest_{corner}_ps = {v['d2g_earliest'] * 1e12:.1f}")
    print(f"setup_violations = {int(slow['setup_violations'] + fast['setup_violations'])}")
    print(f"hold_violations = {int(slow['hold_violations'] + fast['hold_violations'])}")
    print(f"cells = {int(typ['cells'])}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {util:.1f}")
    print(f"power_tt_uw = {power * 1e6:.1f}")
    print(f"flow_cpu_s = {children_cpu():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
