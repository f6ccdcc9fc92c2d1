"""benches/logic/trim_model.py: the sequencer's level and trim arithmetic on the plant, on known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

from model.plant import Plant, resistive_curves
from pam4tx import calibrate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import trim_model as tm  # noqa: E402


def test_divide_truncates_toward_zero_and_saturates():
    assert tm.divide(7, 2) == 3 and tm.divide(-7, 2) == -3 and tm.divide(7, -2) == -3
    assert tm.divide(10**6, 3) == 1023 and tm.divide(-10**6, 3) == -1023


def test_code_hold_rounding_and_rail():
    assert tm.Emulator.code(7 * 100, 100, 8) == (0, False)       # 7 eighths, under a hold of one code
    assert tm.Emulator.code(12 * 100, 100, 8) == (2, False)      # 1.5 codes round up
    assert tm.Emulator.code(-11 * 100, 100, 8) == (-1, False)
    assert tm.Emulator.code(5 * 100, 100, 4) == (1, False)       # no hold beyond rounding
    assert tm.Emulator.code(200 * 100, 100, 8) == (16, True)
    assert tm.Emulator.code(-200 * 100, 100, 8) == (-16, True)


def test_settings_refuse_counts_the_register_cannot_hold():
    for bad in ({"inner_repeats": 12}, {"outer_repeats": 32}, {"gain_repeats": 8}, {"nvote": 8},
                {"outer_gain_repeats": 0}):
        with pytest.raises(ValueError):
            tm.Settings(**bad)


def levels_plant(**faults):
    return Plant(resistive_curves(), noise=False, **faults)


def test_levels_without_noise_read_the_pads():
    plant = levels_plant()
    emu = tm.Emulator(plant, 28, 28, tm.Settings(inner_repeats=1, outer_repeats=1), seed=1)
    level, offset = emu.levels()
    ladder = plant.c.ladder_v
    for slot, (lev, side) in enumerate(tm.SLOTS):
        v = plant.pads(lev, 28, 28, (0, 0), (0, 0))[0 if side == "p" else 1]
        # a node between taps k and k + 1 reads k + 1/2: within half a ladder step
        assert calibrate.ladder_volts(ladder, level[slot] / 16) == pytest.approx(v, abs=0.6 * 0.7 / 1024)
        assert offset[slot] == 0


def outer_codes(plant, seeds=range(1, 6)):
    return [tm.Emulator(plant, 28, 28, seed=s).run()["trim_outer"] for s in seeds]


def test_outer_code_follows_compression_in_both_signs():
    # 0.02 of a level step is about 3.6 outer codes on the stand-in
    squeezed = outer_codes(Plant(resistive_curves(), noise=True, outer_compression=0.02))
    stretched = outer_codes(Plant(resistive_curves(), noise=True, outer_compression=-0.02))
    assert all(3 <= c <= 5 for c in squeezed), squeezed
    assert all(-5 <= c <= -3 for c in stretched), stretched
    assert outer_codes(Plant(resistive_curves(), noise=True)) == [0] * 5


def test_inner_code_only_once_the_outer_one_rails():
    small = tm.Emulator(Plant(resistive_curves(), noise=True, outer_compression=0.02), 28, 28, seed=1).run()
    assert small["trim_inner"] == 0 and not small["outer_rail"]
    large = tm.Emulator(Plant(resistive_curves(), noise=True, outer_compression=0.3), 28, 28, seed=1).run()
    # the outer rail leaves about 40 outer codes, a third as many inner ones, which widen the inner span
    assert large["trim_inner"] <= -8 and large["trim_outer"] >= 8


def test_offset_slope_bias_is_taken_off():
    # an offset falling 50 mV over 0.52 V reads every pad high by s o / 2; the correction takes it off
    curves = resistive_curves()
    curves.cmp_offset_v = np.array([0.020, -0.030])
    plant = Plant(curves, noise=False)
    fixed = tm.Emulator(plant, 28, 28, seed=1).run()
    plain = tm.Emulator(plant, 28, 28, tm.Settings(slope=False), seed=1).run()
    assert any(s != 0 for s in fixed["slopes"]) and all(s == 0 for s in plain["slopes"])
    assert fixed["trim_outer"] == 0


def test_cross_pairs_read_a_pad_at_one_common_mode():
    # an offset stepping 20 mV across pad P's +1 level (0.404 V on the stand-in): a plain pair of
    # swapped searches reads it about s o / 2 off, a cross pair at opposite trim codes near the pad
    curves = resistive_curves()
    curves.cmp_cm_v = np.array([0.10, 0.39, 0.43, 0.62])
    curves.cmp_offset_v = np.array([-0.012, -0.012, 0.008, 0.008])
    plant = Plant(curves, noise=False)
    v = plant.pads(1, 28, 28, (0, 0), (0, 0))[0]
    slot = tm.SLOTS.index((1, "p"))
    errors = {}
    for cross in (False, True):
        emu = tm.Emulator(plant, 28, 28, tm.Settings(inner_repeats=16, cross=cross), seed=1)
        level, _ = emu.levels()
        errors[cross] = calibrate.ladder_volts(curves.ladder_v, level[slot] / 16) - v
    lsb = 0.7 / 1024
    assert abs(errors[False]) > 1.5 * lsb, errors
    assert abs(errors[True]) < 0.6 * lsb and abs(errors[True]) < abs(errors[False]) / 4, errors
    # the swap-0 search's pad moved against the offset, by about half of it in trim codes
    assert emu.cross_sum[slot] != 0
