import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wire_study as ws  # noqa: E402


def lane_log(height, energy, heights=None):
    heights = heights or (height + 3, height + 8, height)
    return (f"kind = schematic\nffe_pre_units = 1\nffe_post_units = 15\nsymbol_errors = 0\n"
            f"eye_height_min_mv = {height}\neye_width_min_ui = 0.34\nenergy_pj_per_bit = {energy}\n"
            f"eye_heights_mv = {' '.join(str(h) for h in heights)}\ncodes = zpu_p=27\n")


def driver_log(zmin, zmax, rlm=(0.99, 0.98), rl=None):
    text = ""
    for seed, r in zip(("mc1", "mc2"), rlm):
        text += (f"{seed}.codes = zpu=27 zpd=27 trim_inner=0 trim_outer=0\n{seed}.rlm_before_trim = {r}\n"
                 f"{seed}.rlm_after_trim = {r}\n{seed}.zout_min_ohm = {zmin}\n{seed}.zout_max_ohm = {zmax}\n")
    if rl is not None:
        text += f"rl_min_db = {rl}\npad_node_cap_1g_ff = 50.0\n"
    return text + "seeds = mc1 mc2\n"


def make_run(tmp_path, drop=None):
    for c in ws.LANE_CORNERS:
        for s, h, e in ((1.0, 50.0, 0.30), (2.0, 47.0, 0.32)):
            d = Path(ws.folder(tmp_path, "lane", c, s))
            d.parent.mkdir(parents=True)
            d.write_text(lane_log(h, e))
    for c in ws.DRIVER_CORNERS:
        for s, z in ((1.0, (48.0, 52.0)), (2.0, (47.0, 53.5))):
            d = Path(ws.folder(tmp_path, "driver", c, s))
            d.parent.mkdir(parents=True)
            d.write_text(driver_log(*z, rl=12.0 if s == 1.0 else 11.0))
    if drop:
        Path(ws.folder(tmp_path, *drop)).unlink()
    return tmp_path


def test_known_run(tmp_path):
    lanes, drivers = ws.study(make_run(tmp_path))
    assert [r["height"] for r in lanes] == [50.0, 47.0, 50.0, 47.0]
    assert [r["energy"] for r in lanes][:2] == [0.30, 0.32]
    d2 = [r for r in drivers if r["scale"] == 2.0]
    assert all(r["zmin"] == 47.0 and r["zmax"] == 53.5 and r["rl"] == 11.0 for r in d2)
    text = ws.table(lanes, drivers, "test run")
    assert "| ss_hot | 2x | 50.00, 55.00, 47.00 | 47.00 |" in text and "47.00-53.50" in text


def test_worst_over_seeds_in_both_orders(tmp_path):
    for rlm in ((0.99, 0.97), (0.97, 0.99)):
        d = ws.folder(tmp_path, "driver", "tt", 1.0)
        d.parent.mkdir(parents=True, exist_ok=True)
        d.write_text(driver_log(48.0, 52.0, rlm=rlm))
        assert ws.driver_row(tmp_path, "tt", 1.0, ["mc1", "mc2"])["rlm_after"] == 0.97


def test_missing_log_fails(tmp_path):
    with pytest.raises(ws.StudyError):
        ws.study(make_run(tmp_path, drop=("lane", "ss_hot", 2.0)))


def test_garbled_figure_fails(tmp_path):
    run = make_run(tmp_path)
    p = ws.folder(run, "lane", "ss_cold", 1.0)
    p.write_text(p.read_text().replace("eye_width_min_ui = 0.34", "eye_width_min_ui = n/a"))
    with pytest.raises(ws.StudyError):
        ws.study(run)


def test_missing_seed_figure_fails(tmp_path):
    run = make_run(tmp_path)
    p = ws.folder(run, "driver", "ff_cold", 2.0)
    p.write_text(p.read_text().replace("mc2.zout_max_ohm", "mc2.zout_maxx"))
    with pytest.raises(ws.StudyError):
        ws.study(run)
