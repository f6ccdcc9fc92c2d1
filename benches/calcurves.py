"""Block curves of the calibration path at the bench's corner and mismatch seed, for the model's plant.

The driver and lane benches measure these on transistors in their own run, build the plant from
them and let the logic calibrate on it. The ladder, the comparator's noise and its offset curve
without mismatch, all with inn on the ladder, are measured once a run; the replica, the
comparator's offset and the driver's levels are measured for each seed. A seed's offset is searched
on the ladder's stand-in and moved by what the ladder itself changed at each point without mismatch
(the ladder's source impedance against the comparator's kick, a tenth of a millivolt at ss_cold).
For a seed, the trim's effect on each level is taken from the run's nominal trim points (the trim
segments' conductance barely moves with threshold), added to the seed's own neutral levels.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for p in (ROOT, ROOT / "benches" / "blocks"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import calref_common  # noqa: E402
import comparator_common  # noqa: E402
import driver_levels  # noqa: E402
from model.plant import Curves  # noqa: E402

TRIM_POINTS = [(0, 0), (16, 0), (-16, 0), (0, 16), (0, -16)]
# enough for the plant's fit, which is linear in the trim code
FIT_POINTS = [(0, 0), (16, 0), (0, 16)]
CELLS = ["ffe_decode", "predrv", "sst_unit", "sst_trim", "pad", "selector", "comparator", "refladder", "replica"]


def corner_parts(workdir: Path, header: Path, cells: Path, vdd: float) -> dict:
    """What every seed of the run shares: the ladder's taps, the comparator's noise, and its offset
    curve without mismatch on the ladder with the ladder's shift at each point."""
    workdir = Path(workdir)
    cm, offset, rows = comparator_common.offset_curve(workdir / "comparator", header, cells, vdd,
                                                      detail=True)
    return {"ladder_v": calref_common.ladder_taps(workdir / "ladder", header, cells, vdd),
            "cmp_sigma_v": comparator_common.noise_sigma(workdir / "noise", header, cells, vdd),
            "cmp_cm_v": cm, "cmp_offset_v": offset, "cmp_ladder_shift_v": [r["shift"] for r in rows]}


def pad_curves(records: list[dict], codes: dict) -> dict:
    return {"zpu": codes["pu_p"], "zpd": codes["pd_p"], "trim": [list(r["trim"]) for r in records],
            "v_th": {s: [r["v_th"][s] for r in records] for s in ("p", "n")},
            "z": {s: [r["z"][s] for r in records] for s in ("p", "n")}}


def with_reference_trim(neutral: dict, reference: list[dict]) -> list[dict]:
    """The seed's neutral record, plus the reference's trim points moved by the seed's own offset."""
    ref0 = next(r for r in reference if tuple(r["trim"]) == (0, 0))
    out = [neutral]
    for r in reference:
        if tuple(r["trim"]) == (0, 0):
            continue
        rec = {"trim": r["trim"], "v_th": {}, "z": {}}
        for s in ("p", "n"):
            rec["v_th"][s] = list(np.add(neutral["v_th"][s], np.subtract(r["v_th"][s], ref0["v_th"][s])))
            rec["z"][s] = list(np.add(neutral["z"][s], np.subtract(r["z"][s], ref0["z"][s])))
        out.append(rec)
    return out


def measure(workdir: Path, header: Path, cells: Path, env: dict, shared: dict, load: dict,
            seed: str | None = None, reference: list[dict] | None = None,
            trims: list[tuple[int, int]] = TRIM_POINTS) -> tuple[Curves, dict]:
    """The plant's curves at one seed; with no reference, the driver is measured at `trims`.

    Returns the curves and what was measured on the way: the replica's crossing codes and the
    driver's level records (each trim point's pad voltages, levels and Thevenin sources).
    """
    workdir = Path(workdir)
    vdd = env["vdd"]
    tag = seed or "nominal"
    replica = calref_common.replica_curves(workdir / f"replica_{tag}", header, cells, vdd, env["rext_scale"], seed)
    pu, pd = calref_common.crossing_codes(replica, vdd)
    if seed is None:
        cm, offset = shared["cmp_cm_v"], shared["cmp_offset_v"]
    else:
        cm, offset = comparator_common.offset_curve(workdir / f"comparator_{tag}", header, cells, vdd, seed,
                                                    ladder_shift=shared["cmp_ladder_shift_v"],
                                                    stop_at_decision=True)
    codes = {"pu_p": pu, "pd_p": pd, "pu_n": pu, "pd_n": pd}
    trims = [(0, 0)] if reference else trims
    records = driver_levels.levels(workdir / f"levels_{tag}", "pads", header, cells, vdd, codes, trims, seed)
    pad_records = with_reference_trim(records[0], reference) if reference else records
    curves = Curves(corner=env["corner"], seed=seed, vdd=vdd, ladder_v=shared["ladder_v"],
                    node_a_v=replica["node_a_v"], node_b_pu_code=replica["node_b_pu_code"],
                    node_b_v=replica["node_b_v"], rext_ohm=replica["rext_ohm"],
                    pad=pad_curves(pad_records, codes), load=load, cmp_cm_v=cm, cmp_offset_v=offset,
                    cmp_sigma_v=shared["cmp_sigma_v"],
                    notes={"kind": "measured", "replica_nr": replica.get("nr")})
    return curves, {"crossing": (pu, pd), "records": records}


def main(argv=None) -> int:
    """Write one corner's nominal curves (driver bench load) as a test case for the logic bench."""
    import argparse
    import datetime

    from pam4tx import spice

    ap = argparse.ArgumentParser(description="measure the calibration path's curves at one corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--dir", type=Path, default=None, help="run folder (default build/curves/<corner>)")
    a = ap.parse_args(argv)
    env = spice.corner_params(a.corner)
    workdir = (a.dir or ROOT / "build" / "curves" / a.corner).resolve()
    header, cells = spice.header_and_cells(workdir, a.corner, cells=CELLS)
    shared = corner_parts(workdir, header, cells, env["vdd"])
    load = {"kind": "to_v", "ohm": driver_levels.RTERM, "v": env["vdd"] / 2}
    curves, info = measure(workdir, header, cells, env, shared, load)
    curves.notes.update({"generated_by": "make curves-cases (benches/calcurves.py), schematic, no mismatch",
                         "date": datetime.date.today().isoformat(),
                         "replica_crossing": list(info["crossing"]),
                         "cmp_offset": "inn on the reference ladder at the code nearest each point",
                         "cmp_ladder_shift_v": shared["cmp_ladder_shift_v"]})
    curves.save_json(a.out)
    print(f"{a.corner}: crossing codes {info['crossing']}, written to {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
