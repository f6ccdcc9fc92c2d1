"""The driver step bench's measurements (benches/blocks/driver_step.py) on known signals."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
_spec = importlib.util.spec_from_file_location("driver_step", ROOT / "benches/blocks/driver_step.py")
ds = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ds)

CODES = dict(zpu_p=27, zpd_p=27, zpu_n=27, zpd_n=27, trim_p="0,0", trim_n="0,0")


def test_zout_from_the_termination_step():
    # a 40 ohm source into 50 ohm: the pad follows 40/90 of the termination's move
    assert ds.zout(0.30, 0.30 + 0.02 * 40 / 90) == pytest.approx(40.0)
    assert ds.zout(0.30, 0.30 + 0.02 * 60 / 110) == pytest.approx(60.0)
    with pytest.raises(ds.StepError):
        ds.zout(0.30, 0.29)


def test_pad_capacitance_of_a_known_node():
    f = np.logspace(8, np.log10(16e9), 30)
    y = 1 / 48.0 + 2j * np.pi * f * 196e-15
    z = 1 / (y + 1 / 50.0)
    assert ds.pad_capacitance(f, z) == pytest.approx(196e-15, rel=1e-3)
    with pytest.raises(ds.StepError):
        ds.pad_capacitance(f, 1 / (1 / 48.0 + 1 / 50.0 + 0 * f))


def test_rise_and_fall_of_known_ramps_not_swapped():
    t = np.arange(-100e-12, 300e-12, 0.5e-12)
    up = np.clip((t - 50e-12) / 10e-12, 0, 1)
    down = 1 - np.clip((t - 50e-12) / 20e-12, 0, 1)
    step = {"up": {"t_s": t, "vp_v": 0.2 + 0.3 * up, "vn_v": 0.5 - 0.3 * up},
            "down": {"t_s": t, "vp_v": 0.2 + 0.3 * down, "vn_v": 0.5 - 0.3 * down}}
    rise, fall = ds.rise_fall_ps(step)
    assert rise == pytest.approx(6.0, abs=0.1)
    assert fall == pytest.approx(12.0, abs=0.1)


@pytest.mark.parametrize("bad", [{"zpu_p": 64}, {"zpd_n": -1}, {"zpu_n": 27.0}, {"trim_p": "0"},
                                 {"trim_n": "a,b"}, {"zpd_p": None}, {"trim_p": "17,0"}, {"trim_n": "0,-17"}])
def test_garbled_codes_fail(bad, tmp_path):
    with pytest.raises(ds.StepError):
        ds.check_codes(dict(CODES, **bad))
    with pytest.raises(ds.StepError):
        ds.check_codes({k: v for k, v in CODES.items() if k != "trim_n"})
    with pytest.raises(ds.StepError):
        ds.control_pins(tmp_path / "driver.sp", 0.7, dict(CODES, **bad))


def test_control_pins_hold_the_codes_with_the_ffe_off(tmp_path):
    drv = ds.dc.netlist(tmp_path / "driver.sp")
    # 27 = 011011 on P pull-up, 40 = 101000 on N pull-down; trim moved on side P only
    pins = ds.control_pins(drv, 0.7, dict(CODES, zpu_p=27, zpd_n=40, trim_p="16,0"))
    assert set(pins) == set(ds.dc.ffe_ports(drv) + ds.dc.code_ports(drv) + ds.dc.trim_ports(drv))
    assert [pins[f"en_pu_p{b}"] for b in range(5, -1, -1)] == [0, 0.7, 0.7, 0, 0.7, 0.7]
    assert [pins[f"en_pu_b_p{b}"] for b in range(5, -1, -1)] == [0.7, 0, 0, 0.7, 0, 0]
    assert [pins[f"en_pd_n{b}"] for b in range(5, -1, -1)] == [0.7, 0, 0.7, 0, 0, 0]
    assert all(pins[c] == 0 for c in ds.dc.ffe_ports(drv))
    neutral = ds.control_pins(drv, 0.7, CODES)
    moved = {c for c in ds.dc.trim_ports(drv) if pins[c] != neutral[c]}
    assert moved and all(c[-2] == "p" for c in moved)


def test_deck_drives_every_control_pin_at_its_level(tmp_path):
    drv = ds.dc.netlist(tmp_path / "driver.sp")
    pins = ds.control_pins(drv, 0.7, CODES)
    deck = ds.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", drv, 0.7, "tt", pins)
    assert "vc_en_pu_p0 cs_en_pu_p0 0 0.7\nrc_en_pu_p0 cs_en_pu_p0 en_pu_p0 1k" in deck
    assert "vc_en_pu_p2 cs_en_pu_p2 0 0\n" in deck and "vc_en_pu_b_p2 cs_en_pu_b_p2 0 0.7\n" in deck
    assert "vc_ffe_post4 cs_ffe_post4 0 0\n" in deck
    assert deck.count("\nvc_") == len(pins)


def test_schedule_holds_the_steps_and_levels():
    t0 = ds.starts()
    levels = [lv for _, lv, _ in ds.SCHEDULE]
    assert levels[ds.UP_STATE - 1] == -3 and levels[ds.UP_STATE] == 3
    assert levels[ds.DOWN_STATE - 1] == 3 and levels[ds.DOWN_STATE] == -3
    assert sorted(set(levels)) == [-3, -1, 1, 3]
    assert t0[ds.UP_STATE + 1] - t0[ds.UP_STATE] >= 500e-12


def pwl_of(deck, name):
    (line,) = [x for x in deck.splitlines() if x.startswith(f"{name} ")]
    pts = [float(x) for x in line[line.index("PWL(") + 4:-1].split()]
    return list(zip(pts[::2], pts[1::2]))


def test_tap_streams_are_the_inverse_of_main_one_ui_either_side(tmp_path):
    drv = ds.dc.netlist(tmp_path / "driver.sp")
    deck = ds.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", drv, 0.7, "tt",
                        ds.control_pins(drv, 0.7, CODES))
    t0 = ds.starts()
    main, post, pre = (pwl_of(deck, f"v_{s}m") for s in ("main", "post", "pre"))
    # the up step: main's source falls at the state's start (stream to 1), the taps' sources rise
    assert main[1:3] == [pytest.approx((t0[ds.UP_STATE], 0.7)), pytest.approx((t0[ds.UP_STATE] + ds.EDGE, 0))]
    assert post[1:3] == [pytest.approx((t0[ds.UP_STATE] + 62.5e-12, 0)),
                         pytest.approx((t0[ds.UP_STATE] + 62.5e-12 + ds.EDGE, 0.7))]
    assert pre[1:3] == [pytest.approx((t0[ds.UP_STATE] - 62.5e-12, 0)),
                        pytest.approx((t0[ds.UP_STATE] - 62.5e-12 + ds.EDGE, 0.7))]
    assert all(a[1] + b[1] == pytest.approx(0.7) for a, b in zip(main, post))
    lsb, post_l, pre_l = (pwl_of(deck, f"v_{s}l") for s in ("main", "post", "pre"))
    assert len(lsb) == len(post_l) == len(pre_l) > 3
    for (t, v), (tp, vp), (tr, vr) in zip(lsb[1:], post_l[1:], pre_l[1:]):
        assert (tp, vp) == pytest.approx((t + 62.5e-12, 0.7 - v))
        assert (tr, vr) == pytest.approx((t - 62.5e-12, 0.7 - v))
