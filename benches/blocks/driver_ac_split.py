"""The pad-node capacitance by device group: the driver bench's AC deck again with one group's
capacitance taken out of the cells each time (junctions, local nets, the calibration path, the wire).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import driver_levels as dl  # noqa: E402

JUNCTION = re.compile(r"\b(asej|adej|psej|pdej)=\S+")
LOCAL_NET = re.compile(r"^C\w+ \S+ vss \{0\.15f\*cap_scale")
# the drain nodes of bits 0 to 3 in both sub-legs, with their devices and local loads
SMALL_LEG = re.compile(r"^(N[PN][ml][0-3]|Cx[ml][0-3]) ")
WIRE = re.compile(r"^Cw[12] ")


def _no_junctions(line):
    return JUNCTION.sub(lambda m: f"{m[1]}=0", line) if line.startswith("N") else line


def _no_load(line):
    return "* " + line if LOCAL_NET.match(line) else line


def _small_legs(line):
    return _no_load(_no_junctions(line)) if SMALL_LEG.match(line) else line


def _wire(line):
    return "* " + line if WIRE.match(line) else line


GROUPS = {
    "calibration_path": ("selector, comparator and their bench dividers off the pads", None, None),
    "unit_junctions": ("junctions of every sst_unit device", "sst_unit", _no_junctions),
    "unit_local_nets": ("0.15 fF local nets of sst_unit", "sst_unit", _no_load),
    "unit_small_legs": ("junctions and local nets of the bit 0-3 leg nodes of sst_unit", "sst_unit", _small_legs),
    "trim_junctions": ("junctions of every sst_trim device", "sst_trim", _no_junctions),
    "trim_local_nets": ("0.15 fF local nets of sst_trim", "sst_trim", _no_load),
    "predrv_junctions": ("junctions of every predrv device", "predrv", _no_junctions),
    "pad_wire": ("the 2 + 2 fF wire of the pad block", "pad", _wire),
}


def edit_block(text: str, block: str, edit) -> str:
    """The cells text with `edit` applied to each line of one subcircuit."""
    out, inside, seen = [], False, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", block]:
            inside = seen = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside:
            line = edit(line)
        out.append(line)
    if not seen:
        raise ValueError(f"no subcircuit {block} in the cells")
    return "\n".join(out) + "\n"


def split(workdir: Path, header: Path, cells: Path, vdd: float, codes: dict, trim, cap_scale: float,
          extra: list[str]) -> dict:
    """Pad-node capacitance at 1 and 8 GHz and return loss, in full and without each group."""
    workdir = Path(workdir)
    out = {"full": dl.return_loss(workdir / "full", header, cells, vdd, codes, trim, cap_scale, extra)}
    text = Path(cells).read_text()
    for name, (_, block, edit) in GROUPS.items():
        wd = workdir / name
        wd.mkdir(parents=True, exist_ok=True)
        if block is None:
            out[name] = dl.return_loss(wd, header, cells, vdd, codes, trim, cap_scale, [])
            continue
        edited = wd / "cells.spice"
        edited.write_text(edit_block(text, block, edit))
        out[name] = dl.return_loss(wd, header, edited, vdd, codes, trim, cap_scale, extra)
    return out
