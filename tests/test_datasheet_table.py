import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table as dt  # noqa: E402
from wire_study import StudyError  # noqa: E402


def make_run(tmp_path, per_corner):
    for c, text in per_corner.items():
        p = tmp_path / "spec" / "driver" / c / "command.log"
        p.parent.mkdir(parents=True)
        p.write_text(text)
    return tmp_path


def seeds_log(values):
    return "".join(f"{s}.zout_min_ohm = {v}\n" for s, v in zip(dt.SEEDS, values))


def test_min_typ_max_over_corners_and_seeds(tmp_path):
    logs = {c: seeds_log([50.0, 49.0, 51.0, 50.5, 49.5]) for c in dt.CORNERS}
    logs["ss_hot"] = seeds_log([47.0, 48.0, 52.0, 50.0, 50.0])
    logs["ff_cold"] = seeds_log([53.0, 50.0, 50.0, 50.0, 50.0])
    spec = ("impedance", "driver", "{seed}.zout_min_ohm", "ohm", ">= 45", "schematic", 2)
    r = dt.row(make_run(tmp_path, logs), spec)
    assert (r["min"], r["typ"], r["max"]) == (47.0, 50.0, 53.0)
    assert (r["min_at"], r["max_at"]) == ("ss_hot", "ff_cold")
    line = dt.table([r], "run x")
    assert "| 47.00 (ss_hot) | 50.00 | 53.00 (ff_cold) |" in line


def test_missing_seed_fails(tmp_path):
    logs = {c: seeds_log([50.0] * 5) for c in dt.CORNERS}
    logs["tt"] = seeds_log([50.0] * 4)
    with pytest.raises(StudyError):
        dt.row(make_run(tmp_path, logs), ("z", "driver", "{seed}.zout_min_ohm", "ohm", "", "schematic", 2))


def test_missing_corner_fails(tmp_path):
    logs = {c: seeds_log([50.0] * 5) for c in dt.CORNERS if c != "ff_hot"}
    with pytest.raises(StudyError):
        dt.row(make_run(tmp_path, logs), ("z", "driver", "{seed}.zout_min_ohm", "ohm", "", "schematic", 2))
