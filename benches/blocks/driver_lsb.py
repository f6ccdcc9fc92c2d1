"""The driver with the resistors of every unit's LSB sub-leg off by a fraction, a level error of the kind
that the level trim exists for: its pad curves for the plant, the logic's calibration on them, and the
levels on transistors at neutral trim and at the codes found.

The error is written into the bench's own copy of the seed's netlist, so no block carries it as a
parameter. The replica, the comparator and the trim's steps are those of the seed without the error:
the edit touches only sst_unit's LSB resistors, which none of them holds, and it moves a trim step by
about a hundredth of itself.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for p in (ROOT, ROOT / "benches", ROOT / "benches" / "blocks"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import calcurves  # noqa: E402
import driver_common as dc  # noqa: E402
import driver_levels as dl  # noqa: E402
from model.plant import Curves, rlm  # noqa: E402
from pam4tx import calibrate, mismatch  # noqa: E402

CONDITIONS = (("plus", 1.02), ("minus", 0.98))
LSB_RESISTORS = ("Rlb", "Rl5", "Rl4", "Rl3", "Rl2", "Rl1", "Rl0")
RESISTOR = re.compile(r"^(R\w+)\s+(\S+)\s+(\S+)\s+\{(.+)\}\s*$")
UNIT = re.compile(r"sst_unit(_mm\d+)?")


def scaled_lsb(text: str, scale: float) -> str:
    """The netlist text with each LSB sub-leg resistor of every sst_unit copy times `scale`."""
    if not 0.5 < scale < 2:
        raise ValueError(f"an LSB resistor scale of {scale} is not an error of a few percent")
    out, block, count = [], None, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            block = words[1] if len(words) > 1 and UNIT.fullmatch(words[1]) else None
        elif words[:1] and words[0].lower() == ".ends":
            block = None
        elif block and words and words[0] in LSB_RESISTORS:
            m = RESISTOR.match(line)
            if not m:
                raise ValueError(f"an LSB resistor of {block} is not written as R a b {{value}}: {line!r}")
            line = f"{m[1]} {m[2]} {m[3]} {{({m[4]})*{scale:.6g}}}"
            count.setdefault(block, set()).add(m[1])
        out.append(line)
    if not count or any(names != set(LSB_RESISTORS) for names in count.values()):
        raise ValueError(f"not every sst_unit holds the LSB resistors {', '.join(LSB_RESISTORS)}")
    return "\n".join(out) + "\n"


def netlist(path: Path, cells: Path, seed: str, scale: float) -> Path:
    """The seed's mismatched cells and wiring with the LSB error; the seed's draws are unchanged."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drv = dl.wiring(path.parent)
    nominal = dc.mismatched_netlist(path.with_name(path.stem + "_nominal.sp"), cells, drv, seed)
    path.write_text(scaled_lsb(nominal.read_text(), scale))
    return path


def condition(workdir: Path, header: Path, cells: Path, vdd: float, curves: Curves, crossing, reference,
              seed: str, scale: float, extra: list[str]) -> dict:
    """One sign of the condition at the seed whose curves and trim records are given."""
    workdir = Path(workdir)
    net = netlist(workdir / f"driver_{seed}.sp", cells, seed, scale)
    pu, pd = crossing
    codes = {"pu_p": pu, "pd_p": pd, "pu_n": pu, "pd_n": pd}
    (neutral,) = dl.levels(workdir, "pads", header, cells, vdd, codes, [(0, 0)], seed, netlist=net)
    d = curves.to_dict()
    d["pad"] = calcurves.pad_curves(calcurves.with_reference_trim(neutral, reference), codes)
    d["notes"] = {**curves.notes, "condition": f"LSB sub-leg resistors of every sst_unit x{scale:g}",
                  "trim_steps": "the seed's trim records without the error"}
    lsb_curves = Curves.from_dict(d)
    cal = calibrate.run_calibration(lsb_curves, workdir / "cal", seed=mismatch.seed_value(seed))
    out = {"curves": lsb_curves, "end_state": cal["end_state"], "cause": cal.get("cause"),
           "decisions": cal["decisions"], "rlm_neutral_crossing": rlm(neutral["diff"])}
    if cal["end_state"] != "READY":
        return out
    found = {"pu_p": cal["zpu"], "pd_p": cal["zpd"], "pu_n": cal["zpu"], "pd_n": cal["zpd"]}
    trim = (cal["trim_inner"], cal["trim_outer"])
    trims = [(0, 0), trim] if trim != (0, 0) else [(0, 0)]
    records = dl.levels(workdir, "after", header, cells, vdd, found, trims, seed, extra,
                        impedance=[False] * len(trims), netlist=net)
    before, after = records[0]["diff"], records[-1]["diff"]
    out.update({"codes": found, "trim": trim, "levels_before": before, "levels_after": after,
                "rlm_before": rlm(before), "rlm_after": rlm(after)})
    out["rlm_change"] = out["rlm_after"] - out["rlm_before"]
    return out
