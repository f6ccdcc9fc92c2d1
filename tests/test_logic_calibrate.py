"""pam4tx.calibrate: level conversion, ideal codes, result parsing and one RTL calibration on the stand-in."""
import json

import numpy as np
import pytest

from model.plant import Plant, PlantError, resistive_curves
from pam4tx import calibrate


@pytest.fixture(scope="module")
def curves():
    return resistive_curves()


def test_ladder_volts_half_codes():
    ladder = 0.7 * (np.arange(1024) + 0.5) / 1024
    assert calibrate.ladder_volts(ladder, 1023) == pytest.approx(0.35, abs=1e-12)
    assert calibrate.ladder_volts(ladder, 2 * 100) == pytest.approx(ladder[100])
    # a factor of 2 in the half-code scale would land on code 1023 (0.70 V) or 255.75 (0.175 V)
    assert calibrate.ladder_volts(ladder, 1023) != pytest.approx(calibrate.ladder_volts(ladder, 511.5))


def test_diff_levels_and_trim_sense(curves):
    plant = Plant(curves, noise=False)
    lv = calibrate.diff_levels(plant, 28, 28, 0, 0)
    assert np.all(np.diff(lv) > 0) and lv[0] == pytest.approx(-lv[3], rel=1e-6)
    outer = calibrate.diff_levels(plant, 28, 28, 0, 8)
    inner = calibrate.diff_levels(plant, 28, 28, 8, 0)
    # a positive outer code widens the outer levels only, a positive inner code the inner ones only
    assert outer[3] - outer[0] > lv[3] - lv[0] and outer[2] - outer[1] == pytest.approx(lv[2] - lv[1])
    assert inner[2] - inner[1] > lv[2] - lv[1] and inner[3] - inner[0] == pytest.approx(lv[3] - lv[0])


def test_ideal_codes_known_answers_both_signs(curves):
    target = calibrate.ladder_volts(curves.ladder_v, 1023)
    plant = Plant(curves, noise=False)
    ideal = calibrate.ideal_codes(plant, target, 28, 28, 0)
    assert ideal == {"zpu": 28, "zpd": 28, "trim_outer": 0, "trim_inner": 0}
    # compressed outer levels want a positive outer code, stretched ones a negative one
    squeezed = calibrate.ideal_codes(Plant(curves, noise=False, outer_compression=0.05), target, 28, 28, 0)
    stretched = calibrate.ideal_codes(Plant(curves, noise=False, outer_compression=-0.05), target, 28, 28, 0)
    assert squeezed["trim_outer"] > 0 > stretched["trim_outer"]
    assert abs(squeezed["trim_outer"] + stretched["trim_outer"]) <= 1
    # inner levels pushed apart (+4 mV differential) want wider outer levels, the inner code kept at 0
    wide = Plant(curves, noise=False, level_shift_v={1: 4e-3, -1: -4e-3})
    wide_codes = calibrate.ideal_codes(wide, target, 28, 28, 0)
    assert wide_codes["trim_inner"] == 0 and wide_codes["trim_outer"] > 0
    # a lower pull-up target wants a weaker pull-up
    assert calibrate.ideal_codes(plant, target - 0.02, 28, 28, 0)["zpu"] < 28


def test_results_passed_reads_xunit(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite name="s">'
                   '<testcase name="good" classname="m" sim_time_ns="10"/>'
                   '<testcase name="bad" classname="m" sim_time_ns="20"><failure message="zpu 40 off"/></testcase>'
                   '</testsuite></testsuites>')
    r = calibrate.results_passed(xml)
    assert r["good"]["passed"] and not r["bad"]["passed"]
    assert r["bad"]["message"] == "zpu 40 off" and r["bad"]["sim_ns"] == 20
    with pytest.raises(calibrate.CalibrationError):
        calibrate.results_passed(tmp_path / "missing.xml")
    xml.write_text("<testsuites><testcase")
    with pytest.raises(Exception):
        calibrate.results_passed(xml)


def test_run_calibration_ready_on_the_standin(curves, tmp_path):
    r = calibrate.run_calibration(curves, tmp_path / "nominal", seed=3)
    assert (r["end_state"], r["cause"]) == ("READY", "none")
    assert (r["zpu"], r["zpd"]) == (28, 28) and abs(r["trim_outer"]) <= 1 and abs(r["trim_inner"]) <= 1
    assert not any(r["status"].values())
    assert r["pins"]["zpu"] == 28 and r["pins"]["ffe_pre"] == 0
    assert 6000 < r["decisions"] < 12000 and r["trace"][-1]["state"] == "TRIM_INNER"
    lv = r["diff_levels_v"]
    assert lv[0] < lv[1] < 0 < lv[2] < lv[3]
    assert r["pad_levels_v"]["p+3"] == pytest.approx(0.35 + lv[3] / 2, abs=2e-3)
    json.dumps(r)


def test_run_calibration_fail_and_bad_inputs(curves, tmp_path):
    r = calibrate.run_calibration(curves, tmp_path / "open", faults={"rext_open": True})
    assert (r["end_state"], r["cause"], r["fail_state"]) == ("FAIL", "rail", "ZCAL_PU")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.run_calibration(curves, tmp_path / "short", timeout_cycles=500)
    broken = curves.to_dict()
    del broken["ladder_v"]
    with pytest.raises(PlantError):
        calibrate.run_calibration(broken, tmp_path / "broken")
    with pytest.raises(PlantError):
        calibrate.run_calibration(curves, tmp_path / "fault", faults={"stuck_at": 1})


def test_settling_plant_time_constant_and_direction(curves):
    plant = calibrate.make_plant(curves, {"noise": False}, 1)
    lsb = plant.lsb_v
    settle = 6.9
    assert calibrate.LADDER_SETTLE_NS == settle
    assert plant.tau_ns == pytest.approx(settle / np.log(2048), rel=1e-12)
    plant.set_ladder(1023, 0.0)
    assert plant.vref(50.0) == pytest.approx(plant.tap(1023), abs=1e-12)
    # 1023 to 511: 0.25 LSB left after the settling time, 512/sqrt(2048) = 11.3 LSB after half of it,
    # and from above
    plant.set_ladder(511, 100.0)
    assert (plant.vref(100.0 + settle) - plant.tap(511)) / lsb == pytest.approx(0.25, rel=1e-6)
    assert (plant.vref(100.0 + settle / 2) - plant.tap(511)) / lsb == pytest.approx(512 / np.sqrt(2048), rel=1e-6)
    # a step up approaches from below, and a step taken before the last settled starts where vref stood
    plant.set_ladder(767, 100.0 + settle / 2)
    assert plant.vref(100.0 + settle / 2) == pytest.approx(plant.tap(511) + 512 / np.sqrt(2048) * lsb, rel=1e-9)
    assert plant.vref(100.0 + settle) < plant.tap(767)
    assert plant.step_codes == 256
    with pytest.raises(PlantError):
        plant.vref(100.0)


def test_settling_plant_early_decision_is_wrong(curves):
    # node A at code 28 sits near vdd/2: a step from 0 to its tap minus 2 codes, taken 3 ns later
    plant = calibrate.make_plant(curves, {"noise": False, "offset_v": 0.0}, 1)
    node = plant.node_a(28)
    code = int(np.searchsorted(curves.ladder_v, node)) + 2
    pins = (1, 0, code, 28, 28, -3, (63, 0, 0), (63, 0, 0))
    plant.set_ladder(0, 0.0)
    plant.set_ladder(code, 10.0)
    assert plant.decide_at(13.0, *pins) == 1 and plant.wrong and plant.error_lsb > 10
    assert plant.decide_at(20.0, *pins) == 0 and not plant.wrong and plant.error_lsb < 0.25
    # swapped inputs: the same early error, the other answer
    plant.set_ladder(0, 30.0)
    plant.set_ladder(code, 40.0)
    assert plant.decide_at(43.0, *pins[:1], 1, *pins[2:]) == 0 and plant.wrong
    plain = calibrate.make_plant(curves, {"noise": False, "offset_v": 0.0, "ladder_settle_ns": 0}, 1)
    plain.set_ladder(0, 0.0)
    plain.set_ladder(code, 10.0)
    assert plain.decide_at(10.0, *pins) == 0 and plain.error_lsb == 0 and not plain.wrong


def test_settling_plant_bad_settings(curves):
    for bad in (-1.0, "6.2", float("nan")):
        with pytest.raises(PlantError):
            calibrate.make_plant(curves, {"ladder_settle_ns": bad}, 1)
    with pytest.raises(PlantError):
        calibrate.make_plant(curves, {"ladder_settle": 6.2}, 1)


def test_stuck_from_settings(curves):
    plant = calibrate.make_plant(curves, {"stuck_from": {"state": "TRIM_INNER", "value": 1},
                                          "ladder_settle_ns": 0}, 1)
    assert plant.stuck is None and plant.stuck_from == {"state": "TRIM_INNER", "value": 1}
    # answers normally until the harness sets stuck
    assert plant.decide(0, 0, 0, 28, 28, -3) == 1 and plant.decide(0, 0, 1023, 28, 28, -3) == 0
    plant.stuck = plant.stuck_from["value"]
    assert plant.decide(0, 0, 1023, 28, 28, -3) == 1
    for bad in ({"state": "LEVELS", "value": 1}, {"state": "TRIM_INNER", "value": 2}, {"state": "TRIM_INNER"},
                ["TRIM_INNER", 1]):
        with pytest.raises(PlantError):
            calibrate.make_plant(curves, {"stuck_from": bad}, 1)
    with pytest.raises(PlantError):
        calibrate.make_plant(curves, {"stuck": 0, "stuck_from": {"state": "ZCAL_PU", "value": 1}}, 1)


def test_held_code_keeps_neutral_under_the_hold_both_signs():
    trims = np.arange(-16, 17)
    # error = 10 (code + 1.6): root at -1.6
    errors = 10.0 * (trims + 1.6)
    assert calibrate.held_code(trims, errors, 1) == -2
    assert calibrate.held_code(trims, errors, 3) == 0
    assert calibrate.held_code(trims, -errors, 1) == -2
    assert calibrate.held_code(trims, 10.0 * (trims - 1.6), 1) == 2
    # at the hold itself the code moves; a flat error keeps the nearest code
    assert calibrate.held_code(trims, 10.0 * (trims - 1.0), 1) == 1
    assert calibrate.held_code(trims, 10.0 * (trims - 0.99), 1) == 0
    assert calibrate.held_code(trims, np.abs(trims - 5.0), 0) == 5


def test_ideal_codes_hold_matches_the_rtl():
    text = (calibrate.RTL_DIR / "cal_sequencer.sv").read_text()
    assert f"HOLD_INNER = 10'd{round(8 * calibrate.HOLD_INNER_CODES)}" in text
    assert f"HOLD_OUTER = 10'd{round(8 * calibrate.HOLD_OUTER_CODES)}" in text


def test_ideal_codes_inner_only_at_the_outer_rail(curves):
    target = calibrate.ladder_volts(curves.ladder_v, 1023)
    # about 3.6 outer codes short: the outer code takes it all
    small = calibrate.ideal_codes(Plant(curves, noise=False, outer_compression=0.02), target, 28, 28)
    assert small["trim_inner"] == 0 and 3 <= small["trim_outer"] <= 4
    # beyond the outer rail the inner code takes the rest, inward for compressed outer levels
    large = calibrate.ideal_codes(Plant(curves, noise=False, outer_compression=0.3), target, 28, 28)
    assert large["trim_inner"] < -4 and large["trim_outer"] >= 8
