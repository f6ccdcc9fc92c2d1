"""Figures of the logic's OpenROAD flow: the lines of flow/sta.tcl and the reports of OpenROAD."""
from __future__ import annotations

import re

STA_KEYS = ("setup_slack", "hold_slack", "setup_violations", "hold_violations", "d2g_latest",
            "d2g_earliest", "derate_late", "derate_early")
POWER_KEYS = ("cells",)


class FlowReportError(ValueError):
    pass


def sta_values(log: str, power: bool = False) -> dict[str, float]:
    """The `sta: NAME VALUE` lines of one session; every key must be there, once, and the run whole."""
    values: dict[str, float] = {}
    for line in log.splitlines():
        if not line.startswith("sta: "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowReportError(f"garbled line: {line!r}")
        try:
            value = float(parts[2])
        except ValueError as e:
            raise FlowReportError(f"garbled value: {line!r}") from e
        if parts[1] in values:
            raise FlowReportError(f"{parts[1]} given twice")
        values[parts[1]] = value
    if values.get("done") != 1:
        raise FlowReportError("the session did not reach its end")
    missing = [k for k in STA_KEYS + (POWER_KEYS if power else ()) if k not in values]
    if missing:
        raise FlowReportError(f"missing: {', '.join(missing)}")
    return values


def derate_pct(late: float, early: float) -> float:
    """The smaller of the late and early derates as applied, in percent."""
    if not (late > 0 and early > 0):
        raise FlowReportError(f"derate ratios {late}, {early}")
    return 100.0 * min(late - 1.0, 1.0 - early)


def design_area(log: str) -> tuple[float, float]:
    """Area (um^2) and utilisation (%) from OpenROAD's report_design_area."""
    found = re.findall(r"^Design area ([0-9.eE+-]+) um\^2 ([0-9.eE+-]+)% utilization\.", log, re.M)
    if len(found) != 1:
        raise FlowReportError(f"{len(found)} design area lines")
    return float(found[0][0]), float(found[0][1])


def total_power(log: str) -> float:
    """Total power (W) from OpenSTA's report_power: the row Total, fourth number."""
    rows = [line.split() for line in log.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise FlowReportError(f"{len(rows)} power totals")
    try:
        return float(rows[0][4])
    except ValueError as e:
        raise FlowReportError(f"garbled power total: {rows[0]}") from e


def drc_markers(report: str) -> int:
    """Violations in the detailed router's report (one `violation type:` line each)."""
    count = 0
    for line in report.splitlines():
        if line.lstrip().lower().startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")) and "violation" in line.lower():
            raise FlowReportError(f"unread line: {line!r}")
    return count


def router_violations(log: str) -> int:
    """The detailed router's own count after its last iteration (`Number of violations = N`)."""
    found = re.findall(r"Number of violations = (\d+)", log)
    if not found:
        raise FlowReportError("the detailed router gave no violation count")
    return int(found[-1])

