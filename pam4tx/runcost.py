"""What each bench run of a sign-off cost, from its run folder.

    python3 -m pam4tx.runcost build/signoff/pam4tx [build/signoff/OTHER ...]

Every run folder under spec/<bench>/<corner or condition>/ and faults/<fault>/run/spec/<bench>/<corner>/
must hold the bench's command.log with exactly one CPU figure (`cpu_seconds`, `cpu_s` or
`flow_cpu_s`) and the command line command.log.cmd. A run's wall time is taken from the files' times:
command.log.cmd is written as the run starts, and command.log last as the bench prints its figures.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CPU_KEYS = ("cpu_seconds", "cpu_s", "flow_cpu_s")
LOG = "command.log"
CMD = "command.log.cmd"
LINE = re.compile(r"^([A-Za-z_][\w.]*) = (.*)$")


class RunCostError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    fault: str
    cpu_s: float
    start: float
    end: float

    @property
    def wall_s(self) -> float:
        return self.end - self.start


def cpu_figure(text: str, where: str = LOG) -> float:
    """The one CPU figure among a bench's printed `name = value` lines."""
    found = []
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in CPU_KEYS:
            found.append((m.group(1), m.group(2).strip()))
    if not found:
        raise RunCostError(f"{where}: no CPU figure ({', '.join(CPU_KEYS)})")
    if len(found) > 1:
        raise RunCostError(f"{where}: more than one CPU figure: {found}")
    key, value = found[0]
    try:
        cpu = float(value)
    except ValueError:
        raise RunCostError(f"{where}: {key} = {value!r} is not a number") from None
    if not math.isfinite(cpu) or cpu < 0:
        raise RunCostError(f"{where}: {key} = {value}")
    return cpu


def read_run(folder: Path, bench: str, corner: str, fault: str = "") -> Run:
    log, cmd = folder / LOG, folder / CMD
    for path in (log, cmd):
        if not path.is_file():
            raise RunCostError(f"missing {path}")
    start, end = cmd.stat().st_mtime, log.stat().st_mtime
    if end < start:
        raise RunCostError(f"{log} is older than {cmd}")
    return Run(bench, corner, fault, cpu_figure(log.read_text(errors="replace"), str(log)), start, end)


def spec_runs(spec: Path, fault: str = "") -> list[Run]:
    return [read_run(corner, bench.name, corner.name, fault)
            for bench in sorted(p for p in spec.iterdir() if p.is_dir())
            for corner in sorted(p for p in bench.iterdir() if p.is_dir())]


def read_tree(root: Path) -> list[Run]:
    """Every bench run of one sign-off folder, the costliest first."""
    root = Path(root)
    spec = root / "spec"
    if not spec.is_dir():
        raise RunCostError(f"no sign-off run folder: {spec}")
    runs = spec_runs(spec)
    faults = root / "faults"
    if faults.is_dir():
        for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
            rerun = fault / "run" / "spec"
            found = spec_runs(rerun, fault.name) if rerun.is_dir() else []
            if not found:
                raise RunCostError(f"fault {fault.name} holds no bench run under {rerun}")
            runs += found
    if not runs:
        raise RunCostError(f"no bench run under {spec}")
    return sorted(runs, key=lambda r: (-r.cpu_s, r.bench, r.corner, r.fault))


def table(runs: list[Run], title: str) -> str:
    if not runs:
        raise RunCostError("no bench runs to list")
    head = ("bench", "corner or condition", "fault", "CPU-s", "wall-s")
    rows = [(r.bench, r.corner, r.fault, f"{r.cpu_s:.0f}", f"{r.wall_s:.0f}") for r in runs]
    span = max(r.end for r in runs) - min(r.start for r in runs)
    rows.append((f"sum of {len(runs)} runs", "", "", f"{sum(r.cpu_s for r in runs):.0f}",
                 f"{sum(r.wall_s for r in runs):.0f}"))
    rows.append(("first start to last end", "", "", "", f"{span:.0f}"))
    width = [max(len(row[i]) for row in [head] + rows) for i in range(5)]

    def line(row):
        return "  ".join(row[i].ljust(width[i]) if i < 3 else row[i].rjust(width[i]) for i in range(5)).rstrip()

    return "\n".join([title, line(head)] + [line(row) for row in rows])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("roots", nargs="+", type=Path, help="sign-off folders (build/signoff/NAME)")
    a = ap.parse_args(argv)
    try:
        for root in a.roots:
            print(table(read_tree(root), f"bench runs of {root}, the costliest first (wall time from the "
                                         "run folders' file times)"))
    except (RunCostError, OSError) as err:
        print(f"runcost: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
