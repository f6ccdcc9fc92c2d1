#!/usr/bin/env python3
"""The wire-load study's table and plot from one sign-off run: lanes and drivers at 1x and 2x wires.

    python3 scripts/wire_study.py build/signoff/pam4tx [--plot doc/plots/wire_study.png] [--run NAME]

Reads the `name = value` lines of each run's command.log under <run>/spec/{lane,driver}/<folder>/.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

LANE_CORNERS = ("ss_cold", "ss_hot")
DRIVER_CORNERS = ("tt", "ss_hot", "ff_cold")
LINE = re.compile(r"^([A-Za-z0-9_.]+) = (.+)$")


class StudyError(RuntimeError):
    """A run folder, log or figure the study needs is missing or can't be read."""


def read_log(path: Path) -> dict[str, str]:
    if not path.is_file():
        raise StudyError(f"no log: {path}")
    values = {}
    for line in path.read_text().splitlines():
        m = LINE.match(line.strip())
        if m:
            values[m.group(1)] = m.group(2).strip()
    return values


def number(values: dict[str, str], key: str, where: Path) -> float:
    if key not in values:
        raise StudyError(f"{where}: no figure {key}")
    try:
        return float(values[key].split()[0])
    except ValueError as err:
        raise StudyError(f"{where}: {key} = {values[key]!r} is not a number") from err


def folder(run: Path, bench: str, corner: str, scale: float) -> Path:
    name = corner if scale == 1.0 else f"{corner}_wire_scale_{scale:.1f}"
    return run / "spec" / bench / name / "command.log"


def lane_row(run: Path, corner: str, scale: float) -> dict:
    path = folder(run, "lane", corner, scale)
    v = read_log(path)
    heights = [float(x) for x in v.get("eye_heights_mv", "").split()]
    if len(heights) != 3:
        raise StudyError(f"{path}: eye_heights_mv needs three eyes")
    return {"corner": corner, "scale": scale, "heights": heights,
            "height": number(v, "eye_height_min_mv", path), "width": number(v, "eye_width_min_ui", path),
            "energy": number(v, "energy_pj_per_bit", path), "errors": number(v, "symbol_errors", path),
            "ffe": f"{int(number(v, 'ffe_pre_units', path))}/{int(number(v, 'ffe_post_units', path))}",
            "codes": v.get("codes", "")}


def driver_row(run: Path, corner: str, scale: float, seeds: list[str]) -> dict:
    path = folder(run, "driver", corner, scale)
    v = read_log(path)
    return {"corner": corner, "scale": scale, "seeds": seeds,
            "rlm_before": min(number(v, f"{s}.rlm_before_trim", path) for s in seeds),
            "rlm_after": min(number(v, f"{s}.rlm_after_trim", path) for s in seeds),
            "zmin": min(number(v, f"{s}.zout_min_ohm", path) for s in seeds),
            "zmax": max(number(v, f"{s}.zout_max_ohm", path) for s in seeds),
            "rl": number(v, "rl_min_db", path) if "rl_min_db" in v else None,
            "cap": number(v, "pad_node_cap_1g_ff", path) if "pad_node_cap_1g_ff" in v else None,
            "codes": " ".join(v.get(f"{s}.codes", "?").split()[0] for s in seeds)}


def study(run: Path) -> tuple[list[dict], list[dict]]:
    lanes = [lane_row(run, c, s) for c in LANE_CORNERS for s in (1.0, 2.0)]
    # the 2x driver runs take the first seeds only, so the 1x figures are taken on the same seeds
    drivers = []
    for c in DRIVER_CORNERS:
        twice = read_log(folder(run, "driver", c, 2.0))
        seeds = twice.get("seeds", "").split()
        if not seeds:
            raise StudyError(f"{folder(run, 'driver', c, 2.0)}: no seeds line")
        drivers += [driver_row(run, c, 1.0, seeds), driver_row(run, c, 2.0, seeds)]
    return lanes, drivers


def table(lanes: list[dict], drivers: list[dict], run_name: str) -> str:
    def f(x, fmt):
        return "not run" if x is None else format(x, fmt)
    out = [f"Lane (sign-off `lane` bench, {run_name}, schematic, 254 bits compared a run)", "",
           "| corner | wires | eyes (mV) | smallest eye (mV) | width (UI) | energy (pJ/bit) | FFE pre/post | errors |",
           "|---|---|---|---|---|---|---|---|"]
    for r in lanes:
        out.append(f"| {r['corner']} | {r['scale']:g}x | {', '.join(f'{h:.2f}' for h in r['heights'])} | "
                   f"{r['height']:.2f} | {r['width']:.3f} | {r['energy']:.4f} | {r['ffe']} | {r['errors']:.0f} |")
    out += ["", f"Driver (sign-off `driver` bench, {run_name}, schematic; worst over the seeds named)", "",
            "| corner | wires | seeds | RLM before trim | RLM after trim | impedance (ohm) | return loss to 8 GHz (dB) "
            "| pad-node C at 1 GHz (fF) |", "|---|---|---|---|---|---|---|---|"]
    for r in drivers:
        out.append(f"| {r['corner']} | {r['scale']:g}x | {' '.join(r['seeds'])} | {r['rlm_before']:.4f} | "
                   f"{r['rlm_after']:.4f} | {r['zmin']:.2f}-{r['zmax']:.2f} | {f(r['rl'], '.2f')} | "
                   f"{f(r['cap'], '.1f')} |")
    return "\n".join(out) + "\n"


def plot(lanes: list[dict], drivers: list[dict], path: Path, run_name: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    fig, ax = plt.subplots(1, 3, figsize=(9.6, 3.0), dpi=80)
    colours = {1.0: "tab:blue", 2.0: "tab:orange"}
    x = np.arange(len(LANE_CORNERS))
    for k, s in enumerate((1.0, 2.0)):
        rows = [r for r in lanes if r["scale"] == s]
        ax[0].bar(x + (k - 0.5) * 0.38, [r["height"] for r in rows], 0.38, color=colours[s], label=f"{s:g}x")
        ax[1].bar(x + (k - 0.5) * 0.38, [r["energy"] for r in rows], 0.38, color=colours[s])
    ax[0].axhline(20, color="k", lw=0.8, ls="--")
    ax[0].set(xticks=x, xticklabels=LANE_CORNERS, ylabel="smallest far-end eye (mV)", title="lane eye")
    ax[1].set(xticks=x, xticklabels=LANE_CORNERS, ylabel="pJ/bit", title="lane energy")
    x = np.arange(len(DRIVER_CORNERS))
    for k, s in enumerate((1.0, 2.0)):
        rows = [r for r in drivers if r["scale"] == s]
        pos = x + (k - 0.5) * 0.38
        lo = np.array([r["zmin"] for r in rows])
        hi = np.array([r["zmax"] for r in rows])
        ax[2].bar(pos, hi - lo, 0.38, bottom=lo, color=colours[s])
    ax[2].axhline(45, color="k", lw=0.8, ls="--")
    ax[2].axhline(55, color="k", lw=0.8, ls="--")
    ax[2].set(xticks=x, xticklabels=DRIVER_CORNERS, ylim=(40, 60), ylabel="ohm", title="impedance after calibration")
    ax[0].legend(title="wires", fontsize=8, loc="lower center")
    fig.suptitle(f"wire loads doubled, schematic ({run_name})", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("run", type=Path, help="a sign-off run folder, e.g. build/signoff/pam4tx")
    ap.add_argument("--plot", type=Path, default=None)
    ap.add_argument("--name", default="", help="the run's name for the captions")
    a = ap.parse_args(argv)
    try:
        lanes, drivers = study(a.run)
    except StudyError as err:
        print(f"wire_study: {err}", file=sys.stderr)
        return 1
    name = a.name or str(a.run)
    sys.stdout.write(table(lanes, drivers, name))
    if a.plot:
        plot(lanes, drivers, a.plot, name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
