"""The logic bench's cases: the RTL closed around model.plant, each self-checking. Each case writes one
JSON line of what it saw to $PAM4TX_LOGIC_OUT/<case>.json for the bench's report."""
import json
import os
from pathlib import Path

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import (CTRL, FAIL, READY, REG, STATUS_ERROR, TIMEOUTS, Logic4Tx, calibrate, make_plant,
                     signed, stop, unknown_bits)
from harness import STATES
from model.plant import Curves, Plant, resistive_curves, rlm
from pam4tx import prbs
from pam4tx.calibrate import diff_levels, ideal_codes, ladder_volts

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
OUT = Path(os.environ.get("PAM4TX_LOGIC_OUT", "."))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ZCAL_TARGET_HALF_CODES = 1024
# a trim passes when RLM at its codes is within this of the best pair of trim codes
TRIM_SHORTFALL = 0.005
# noise seeds of the cases that judge the trim
TRIM_SEEDS = (1, 2, 3)
TRIMS = range(-16, 17)


def record(case: str, **info):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{case}.json").write_text(json.dumps(info) + "\n")


def corner_curves(corner: str) -> Curves:
    return Curves.load_json(CASES / f"curves_{corner}.json")


def base_curves() -> tuple[Curves, str]:
    """The tt curves once they are committed, the resistive stand-in before."""
    path = CASES / "curves_tt.json"
    if path.is_file():
        return Curves.load_json(path), "tt"
    return resistive_curves(), "stand-in"


def check_codes(result: dict, plant: Plant, curves: Curves) -> dict:
    """Impedance codes within one of the codes a perfect comparator would pick; returns the ideal codes."""
    target = ladder_volts(curves.ladder_v, ZCAL_TARGET_HALF_CODES)
    ideal = ideal_codes(plant, target, result["zpu"], result["zpd"], result["trim_outer"])
    for key in ("zpu", "zpd"):
        assert abs(result[key] - ideal[key]) <= 1, f"{key} {result[key]} is not within one code of {ideal[key]}"
    return {k: ideal[k] for k in ("zpu", "zpd")}


def best_pair(plant: Plant, zpu: int, zpd: int) -> tuple[tuple[int, int], float]:
    """The pair of trim codes (inner, outer) of highest RLM on the plant, by exhaustive search."""
    table = {(ti, to): rlm(diff_levels(plant, zpu, zpd, ti, to)) for ti in TRIMS for to in TRIMS}
    pair = max(table, key=table.get)
    return pair, table[pair]


def trim_figures(result: dict, plant: Plant) -> dict:
    """RLM before trim, at the codes found and at the best pair."""
    zpu, zpd = result["zpu"], result["zpd"]
    pair, best = best_pair(plant, zpu, zpd)
    found = rlm(diff_levels(plant, zpu, zpd, result["trim_inner"], result["trim_outer"]))
    return {"rlm_before": round(rlm(diff_levels(plant, zpu, zpd, 0, 0)), 4), "rlm": round(found, 4),
            "best_pair": list(pair), "rlm_best": round(best, 4), "shortfall": round(best - found, 4)}


def timeout_figures(result: dict, registers: dict | None = None) -> dict:
    """Each calibrating state's ckcal cycles against its time-out."""
    names = {"ZCAL_PU": "timeout_zpu", "ZCAL_PD": "timeout_zpd", "LEVELS": "timeout_levels",
             "TRIM_OUTER": "timeout_outer", "TRIM_INNER": "timeout_inner"}
    registers = registers or {}
    return {state: [result["state_cycles"].get(state, 0), registers.get(names[state], limit)]
            for state, limit in TIMEOUTS.items()}


async def check_mission_mode(dut, cycles: int = 64):
    """READY: selector off, ckcal stopped, FFE codes as their registers."""
    tx = Logic4Tx(dut)
    pre, post = await tx.read(REG["ffe_pre"]), await tx.read(REG["ffe_post"])
    for _ in range(cycles):
        await RisingEdge(dut.ck1g)
        assert int(dut.cal_sel.value) == 0 and int(dut.ckcal.value) == 0, "calibration path active in READY"
        assert (int(dut.ffe_pre.value), int(dut.ffe_post.value)) == (pre, post), "FFE pins differ from registers"


async def ready_case(dut, case: str, curves: Curves, where: str, faults: dict | None = None, seed: int = 1,
                     check_rlm: bool = True, registers: dict | None = None):
    plant = make_plant(curves, faults, seed)
    result, trace, _ = await calibrate(dut, plant, curves.ladder_v, registers)
    info = {k: result[k] for k in ("end_state", "cause", "zpu", "zpd", "trim_inner", "trim_outer",
                                   "decisions", "ckcal_cycles", "early_decisions_offered",
                                   "early_wrong_decisions_offered")}
    info.update(curves=where, status=result["status"])
    record(case, **info)
    assert result["end_state"] == "READY", f"ended in {result['end_state']} ({result['cause']})"
    await check_mission_mode(dut)
    ideal = check_codes(result, plant, curves)
    levels = diff_levels(plant, result["zpu"], result["zpd"], result["trim_inner"], result["trim_outer"])
    info.update(ideal=ideal, rlm=round(rlm(levels), 4), state_cycles=timeout_figures(result, registers))
    record(case, **info)
    if check_rlm:
        assert rlm(levels) >= 0.95, f"RLM after trim {rlm(levels):.4f}"
    assert not result["status"]["compression"], "compression beyond trim reported"
    assert not result["status"]["rlm_low"], "low RLM reported after trim"
    return result, info


def quiet_plant(curves: Curves, faults: dict | None = None) -> Plant:
    return make_plant(curves, dict(faults or {}, noise=False), 1)


async def trim_case(dut, case: str, curves: Curves, where: str, faults: dict | None = None,
                    outer_codes: range | None = None, inner_codes: tuple | None = None,
                    compression: bool = False, moved: bool = False, rlm_min: float | None = None):
    """One calibration a noise seed of TRIM_SEEDS. Each must end in READY with its trim within
    TRIM_SHORTFALL of the best pair on the plant, and its codes in the ranges given; with `moved`, codes
    other than (0, 0), and with `rlm_min`, RLM after trim at least that on the quiet plant."""
    quiet = quiet_plant(curves, faults)
    runs, misses = [], []
    for seed in TRIM_SEEDS:
        plant = make_plant(curves, faults, seed)
        result, _, comparator = await calibrate(dut, plant, curves.ladder_v)
        stop(comparator)
        run = {"seed": seed, "end_state": result["end_state"], "trim_inner": result["trim_inner"],
               "trim_outer": result["trim_outer"], "decisions": result["decisions"],
               "ckcal_cycles": result["ckcal_cycles"]}
        if result["end_state"] == "READY":
            run.update(trim_figures(result, quiet))
        runs.append(run)
        if result["end_state"] != "READY":
            misses.append(f"seed {seed} ended in {result['end_state']} ({result['cause']})")
            continue
        if run["shortfall"] > TRIM_SHORTFALL:
            misses.append(f"seed {seed}: RLM {run['rlm']} at ({run['trim_inner']}, {run['trim_outer']}), "
                          f"{run['shortfall']} short of {run['rlm_best']} at {tuple(run['best_pair'])}")
        if outer_codes is not None and run["trim_outer"] not in outer_codes:
            misses.append(f"seed {seed}: outer code {run['trim_outer']} outside "
                          f"{outer_codes.start}..{outer_codes.stop - 1}")
        if inner_codes is not None and run["trim_inner"] not in inner_codes:
            misses.append(f"seed {seed}: inner code {run['trim_inner']} not in {inner_codes}")
        if moved and (run["trim_inner"], run["trim_outer"]) == (0, 0):
            misses.append(f"seed {seed}: trim codes (0, 0)")
        if rlm_min is not None and run["rlm"] < rlm_min:
            misses.append(f"seed {seed}: RLM after trim {run['rlm']} below {rlm_min}")
        if result["status"]["compression"] != compression:
            misses.append(f"seed {seed}: compression bit {result['status']['compression']}")
    record(case, curves=where, runs=runs)
    assert not misses, "; ".join(misses)



async def fail_case(dut, case: str, faults: dict, cause: str, state: str, registers: dict | None = None):
    curves, where = base_curves()
    plant = make_plant(curves, faults, 1)
    result, _, comparator = await calibrate(dut, plant, curves.ladder_v, registers)
    record(case, curves=where, end_state=result["end_state"], cause=result["cause"],
           fail_state=result["fail_state"], decisions=result["decisions"], ckcal_cycles=comparator.cycles,
           ckcal_cycles_stuck=comparator.cycles_stuck or None)
    assert result["end_state"] == "FAIL", f"ended in {result['end_state']}"
    assert (result["cause"], result["fail_state"]) == (cause, state), \
        f"FAIL({result['cause']}) in {result['fail_state']}, expected FAIL({cause}) in {state}"
    return result, comparator


# ---- reset: first, while the simulator's state is still unknown ----
@cocotb.test()
async def reset_unknowns(dut):
    tx = Logic4Tx(dut)
    dut.rstb.value = 0
    await Timer(2, unit="ns")
    during = unknown_bits(dut)
    dut.clocks.value = 1
    await Timer(0.1, unit="ns")
    dut.rstb.value = 1
    for _ in range(64):
        await RisingEdge(dut.ck1g)
    after = unknown_bits(dut)
    worst = max(sum(during.values()), sum(after.values()))
    record("reset_unknowns", unknown_output_bits=worst, during=during, after=after)
    assert worst == 0, f"unknown output bits: during reset {during}, after {after}"
    await tx.read(REG["id"])


# ---- calibration at each corner ----
def corner_test(corner: str):
    async def run(dut):
        path = CASES / f"curves_{corner}.json"
        if not path.is_file():
            record(f"nominal_{corner}", error=f"no curves file tests/cases/curves_{corner}.json")
            raise AssertionError(f"no curves file tests/cases/curves_{corner}.json")
        await ready_case(dut, f"nominal_{corner}", corner_curves(corner), corner)
    return cocotb.test(name=f"nominal_{corner}")(run)


for _corner in CORNERS:
    globals()[f"nominal_{_corner}"] = corner_test(_corner)


# ---- the trim judged against the best pair of codes, over noise seeds ----
def trim_corner_test(corner: str):
    async def run(dut):
        await trim_case(dut, f"trim_{corner}", corner_curves(corner), corner)
    return cocotb.test(name=f"trim_{corner}")(run)


for _corner in CORNERS:
    globals()[f"trim_{_corner}"] = trim_corner_test(_corner)


def fine_offset_curves(corner: str) -> Curves:
    """A corner's curves with the steepest offset curve of the attempts record (mc4 at ss_cold, fine)."""
    curves = corner_curves(corner)
    fine = json.loads((CASES / "offset_mc4_ss_cold_fine.json").read_text())
    curves.cmp_cm_v = np.array(fine["cmp_cm_v"])
    curves.cmp_offset_v = np.array(fine["cmp_offset_v"])
    return curves


# ff_cold's outer levels lie 1.7 outer codes short of three inner spans
@cocotb.test()
async def trim_ff_cold_fine_offset(dut):
    await trim_case(dut, "trim_ff_cold_fine_offset", fine_offset_curves("ff_cold"), "ff_cold, mc4 fine offset",
                    outer_codes=range(1, 4), inner_codes=(0,))


def outer_error_codes(curves: Curves, compression: float) -> float:
    """The outer code that the plant's levels need with the given outer compression (inner code 0)."""
    plant = quiet_plant(curves, {"outer_compression": compression})
    zpu, zpd = curves.pad["zpu"], curves.pad["zpd"]

    def error(to):
        lv = diff_levels(plant, zpu, zpd, 0, to)
        return (lv[3] - lv[0]) - 3 * (lv[2] - lv[1])
    return -error(0) / (error(1) - error(0))


def compression_for(curves: Curves, codes: float) -> float:
    """The outer compression (a share of the level step) whose levels need `codes` outer codes."""
    low, high = outer_error_codes(curves, 0.0), outer_error_codes(curves, 0.05)
    return 0.05 * (codes - low) / (high - low)


def compression_trim_test(name: str, codes: float, inner_codes: tuple | None, compression: bool):
    async def run(dut):
        curves, where = base_curves()
        faults = {"outer_compression": compression_for(curves, codes)}
        await trim_case(dut, name, curves, f"{where}, outer levels {codes} codes short", faults,
                        inner_codes=inner_codes, compression=compression)
    return cocotb.test(name=name)(run)


trim_outer_0p96 = compression_trim_test("trim_outer_0p96", 0.96, (0,), False)
trim_outer_1p3 = compression_trim_test("trim_outer_1p3", 1.3, (0,), False)
# beyond the outer trim's reach: the outer code at its rail, the inner one takes the rest
trim_outer_17p45 = compression_trim_test("trim_outer_17p45", 17.45, None, False)


# the driver bench's LSB resistor condition (LSB sub-leg resistors 2 % high or low, seed mc1): untrimmed
# RLM near 0.973, which the outer trim recovers; the codes must move and RLM after trim reach 0.99. The
# driver bench runs the condition at tt on transistors; ss_hot's and ff_cold's curves are cases here
LSB_RLM_MIN = 0.99


def lsb_trim_test(sign: str, corner: str):
    name = f"trim_lsb_{sign}_{corner}"

    async def run(dut):
        path = CASES / f"curves_lsb_{sign}_{corner}.json"
        if not path.is_file():
            record(name, error=f"no curves file tests/cases/{path.name}")
            raise AssertionError(f"no curves file tests/cases/{path.name}")
        await trim_case(dut, name, Curves.load_json(path), f"{corner}, LSB resistors 2 % {sign}",
                        moved=True, rlm_min=LSB_RLM_MIN)
    return cocotb.test(name=name)(run)


for _sign in ("plus", "minus"):
    for _corner in ("ss_hot", "ff_cold"):
        globals()[f"trim_lsb_{_sign}_{_corner}"] = lsb_trim_test(_sign, _corner)


@cocotb.test()
async def nominal_standin(dut):
    await ready_case(dut, "nominal_standin", resistive_curves(), "stand-in")


# ---- comparator offsets with level errors (R3) ----
def offset_name(offset_mv: int) -> str:
    return f"offset_{'p' if offset_mv > 0 else 'm'}{abs(offset_mv)}mv"


def offset_test(offset_mv: int, level_error_mv: int):
    name = offset_name(offset_mv)

    async def run(dut):
        curves, where = base_curves()
        shift = {1: level_error_mv * 1e-3, -1: -level_error_mv * 1e-3}
        await ready_case(dut, name, curves, where,
                         {"offset_v": offset_mv * 1e-3, "level_shift_v": shift})
    return cocotb.test(name=name)(run)


for _offset, _error in ((30, 8), (-30, -8), (65, -8), (-65, 8)):
    globals()[offset_name(_offset)] = offset_test(_offset, _error)


# an offset that moves with common mode, on replicas whose node A at zpu_init is far from the target
def offset_slope_test(name: str, vdd: float, strength: float):
    async def run(dut):
        curves = resistive_curves(vdd=vdd, strength=strength)
        curves.cmp_offset_v = np.array([0.020, -0.025])
        await ready_case(dut, name, curves, f"stand-in {vdd} V, strength {strength}")
    return cocotb.test(name=name)(run)


offset_slope_weak = offset_slope_test("offset_slope_weak", 0.665, 0.78)
offset_slope_strong = offset_slope_test("offset_slope_strong", 0.735, 1.25)


# R31: ckcal_half written (4 to 8) on the very edge that steps the ladder by 128 codes or more, with
# single votes. The write must not let any decision count before the ladder code has stood 7 ns.
@cocotb.test()
async def ckcal_half_write(dut):
    curves, where = base_curves()
    plant = make_plant(curves, {}, 1)
    seen = {}

    async def writer():
        seq, search = dut.dut.u_sequencer, dut.dut.u_search
        while True:
            await FallingEdge(dut.ck1g)
            if not seq.state.value.is_resolvable or STATES[int(seq.state.value)] != "ZCAL_PU":
                continue
            if not (int(search.active.value) and int(search.mode.value) == 2 and int(search.bit_index.value) >= 7
                    and not int(search.discard.value) and not int(search.early.value)
                    and int(search.count.value) == int(search.half.value)):
                continue
            # the next rising edge counts a single vote and steps the ladder
            ladder = int(dut.ladder_code.value)
            dut.addr.value, dut.wdata.value, dut.we.value = REG["ckcal_half"], 8, 1
            await RisingEdge(dut.ck1g)
            await ReadOnly()
            seen.update(ladder_before=ladder, ladder_after=int(dut.ladder_code.value))
            await FallingEdge(dut.ck1g)
            dut.we.value = 0
            return

    registers = {"nvote": 1}
    cocotb.start_soon(writer())
    result, _, comparator = await calibrate(dut, plant, curves.ladder_v, registers)
    tx = Logic4Tx(dut)
    half = await tx.read(REG["ckcal_half"])
    info = dict(curves=where, end_state=result["end_state"], cause=result["cause"],
                ladder_age_min_ns=result["ladder_age_min_ns"], ckcal_half_after=half,
                refused=result["status"]["register_error"], **seen)
    record("ckcal_half_write", **info)
    assert seen and abs(seen["ladder_after"] - seen["ladder_before"]) >= 128, f"no large ladder step written on: {seen}"
    assert result["end_state"] == "READY", f"ended in {result['end_state']} ({result['cause']})"
    assert result["ladder_age_min_ns"] >= 7.0, f"a vote counted {result['ladder_age_min_ns']} ns after a ladder step"
    assert info["refused"] and half == 4, f"the write while calibrating was taken (ckcal_half {half})"
    check_codes(result, plant, curves)


@cocotb.test()
async def nvote15_fast_ckcal(dut):
    curves, where = base_curves()
    await ready_case(dut, "nvote15_fast_ckcal", curves, where, {"offset_v": -0.030},
                     registers={"nvote": 15, "ckcal_half": 2})


# single votes and no noise, so each counted decision sets a bit by itself. The comparator's offset
# puts pad P's -3 level (swap 0) 3.2 codes above tap 256, inside the error left 3 ns after the search's
# step from 512, so a decision taken then is wrong.
@cocotb.test()
async def ladder_settling(dut):
    curves, where = base_curves()
    plain = make_plant(curves, {"noise": False}, 1)
    target = ladder_volts(curves.ladder_v, ZCAL_TARGET_HALF_CODES)
    zpu = ideal_codes(plain, target, 32, 32, 0)["zpu"]
    zpd = ideal_codes(plain, target, zpu, 32, 0)["zpd"]
    pad = plain.pads(-3, zpu, zpd, (0, 0), (0, 0))[0]
    offset = float(curves.ladder_v[256]) + 3.2 * plain.lsb_v - pad
    result, info = await ready_case(dut, "ladder_settling", curves, where,
                                    {"noise": False, "offset_v": offset}, registers={"nvote": 1})
    info.update(offset_mv=round(offset * 1e3, 2), early_wrong_step_codes=result["early_wrong_step_codes"])
    record("ladder_settling", **info)
    assert result["early_wrong_step_codes"] >= 256, \
        "no early decision after a step of 256 codes would have been wrong: the plant's ladder does not settle"


# ---- a calibration that can't succeed ----
@cocotb.test()
async def rext_open(dut):
    await fail_case(dut, "rext_open", {"rext_open": True}, "rail", "ZCAL_PU")


def load_name(load: str, offset_mv: int) -> str:
    return f"load_{load}_{'p' if offset_mv > 0 else 'm'}{abs(offset_mv)}mv"


def load_test(load: str, offset_mv: int):
    name = load_name(load, offset_mv)

    async def run(dut):
        await fail_case(dut, name, {"load": load, "offset_v": offset_mv * 1e-3}, "load", "LEVELS")
    return cocotb.test(name=name)(run)


for _load in ("open", "ground", "short"):
    for _offset in (30, -30):
        globals()[load_name(_load, _offset)] = load_test(_load, _offset)


def stuck_test(value: int):
    name = f"comparator_stuck_{value}"

    async def run(dut):
        result, comparator = await fail_case(dut, name, {"stuck": value}, "comparator", "ZCAL_PU")
        assert comparator.cycles < TIMEOUTS["ZCAL_PU"], f"{comparator.cycles} ckcal cycles, beyond ZCAL_PU's time-out"
        tx = Logic4Tx(dut)
        await tx.write(REG["ctrl"], CTRL["autostart"] | CTRL["run_in"] | CTRL["start"])
        await RisingEdge(dut.ck1g)
        await RisingEdge(dut.ck1g)
        assert tx.state() == 0, "a start from FAIL did not go back through RESET"
        assert await tx.wait_end(200000) == FAIL
    return cocotb.test(name=name)(run)


comparator_stuck_1 = stuck_test(1)
comparator_stuck_0 = stuck_test(0)


# a comparator that sticks once a search has started must still end in FAIL, within that state's time-out
STUCK_LATE = {state: ("comparator", TIMEOUTS[state]) for state in ("ZCAL_PU", "ZCAL_PD", "TRIM_OUTER", "TRIM_INNER")}


def stuck_late_test(state: str, value: int):
    name = f"stuck_{value}_{state.lower()}"
    cause, timeout = STUCK_LATE[state]

    async def run(dut):
        result, comparator = await fail_case(dut, name, {"stuck_from": {"state": state, "value": value}},
                                             cause, state)
        assert 0 < comparator.cycles_stuck < timeout, \
            f"{comparator.cycles_stuck} ckcal cycles stuck, against {state}'s time-out of {timeout}"
    return cocotb.test(name=name)(run)


for _state in STUCK_LATE:
    for _value in (1, 0):
        globals()[f"stuck_{_value}_{_state.lower()}"] = stuck_late_test(_state, _value)


@cocotb.test()
async def levels_timeout(dut):
    await fail_case(dut, "levels_timeout", {}, "timeout", "LEVELS", registers={"timeout_levels": 100})


# ---- outer compression (R14) ----
@cocotb.test()
async def compression_0p3(dut):
    curves, where = base_curves()
    await ready_case(dut, "compression_0p3", curves, where, {"outer_compression": 0.3})


@cocotb.test()
async def compression_0p5(dut):
    curves, where = base_curves()
    plant = make_plant(curves, {"outer_compression": 0.5}, 1)
    result, _, _ = await calibrate(dut, plant, curves.ladder_v)
    levels = diff_levels(plant, result["zpu"], result["zpd"], result["trim_inner"], result["trim_outer"])
    record("compression_0p5", curves=where, end_state=result["end_state"], cause=result["cause"],
           status=result["status"], trim_inner=result["trim_inner"], trim_outer=result["trim_outer"],
           rlm=round(rlm(levels), 4))
    assert result["end_state"] == "READY", f"ended in {result['end_state']} ({result['cause']})"
    assert result["status"]["compression"], "compression beyond trim not reported"
    assert abs(result["trim_outer"]) == 16 and abs(result["trim_inner"]) == 16
    # RLM 0.90 after both trims: reported, and READY all the same (R14)
    assert result["status"]["rlm_low"], "RLM below 0.95 after trim not reported"


# ---- a second start from READY ----
@cocotb.test()
async def restart_same_codes(dut):
    curves, where = base_curves()
    plant = make_plant(curves, {"noise": False}, 1)
    first, _, _ = await calibrate(dut, plant, curves.ladder_v)
    assert first["end_state"] == "READY"
    tx = Logic4Tx(dut)
    await tx.write(REG["ffe_pre"], 4)
    await tx.write(REG["ffe_post"], 12)
    await check_mission_mode(dut, 8)
    assert (int(dut.ffe_pre.value), int(dut.ffe_post.value)) == (4, 12), "FFE codes not applied in READY"
    await tx.write(REG["ctrl"], CTRL["autostart"] | CTRL["run_in"] | CTRL["start"])
    await RisingEdge(dut.ck1g)
    await RisingEdge(dut.ck1g)
    assert tx.state() == 0, "a start from READY did not go back through RESET"
    while tx.state() not in (2, READY, FAIL):
        await RisingEdge(dut.ck1g)
        assert (int(dut.ffe_pre.value), int(dut.ffe_post.value)) == (0, 0), "FFE codes applied while calibrating"
    await tx.wait_end(200000)
    second = await tx.results()
    keys = ("end_state", "zpu", "zpd", "trim_inner", "trim_outer", "pins")
    record("restart_same_codes", curves=where, first={k: first[k] for k in keys[:5]},
           second={k: second[k] for k in keys[:5]})
    for key in keys[:5]:
        assert first[key] == second[key], f"{key}: {first[key]} then {second[key]}"
    for pin in first["pins"]:
        if not pin.startswith("ffe"):
            assert first["pins"][pin] == second["pins"][pin], f"pin {pin} differs after the restart"


# ---- data path ----
async def ready_by_bypass(dut, ctrl: int) -> Logic4Tx:
    tx = Logic4Tx(dut)
    dut.word.value = 0
    await tx.reset()
    await tx.write(REG["ctrl"], ctrl | CTRL["bypass"])
    await tx.write(REG["ctrl"], ctrl | CTRL["bypass"] | CTRL["start"])
    for _ in range(64):
        await RisingEdge(dut.ck1g)
    assert tx.state() == READY, "bypass did not reach READY"
    return tx


async def capture_d2g(dut, cycles: int) -> np.ndarray:
    rows = []
    for _ in range(cycles):
        await FallingEdge(dut.ck2g)
        value = dut.d2g.value
        assert value.is_resolvable, f"d2g unknown: {value}"
        v = int(value)
        rows.append([(v >> i) & 1 for i in range(48)])
    return np.array(rows, dtype=np.int8)


def find_stream(captured: np.ndarray, expected: np.ndarray) -> int:
    """Index in captured where expected starts, or -1."""
    for i in range(captured.shape[0] - expected.shape[0] + 1):
        if np.array_equal(captured[i:i + expected.shape[0]], expected):
            return i
    return -1


@cocotb.test()
async def serializer_lane_stream(dut):
    n_idle, n_prbs = 32, 256
    stream, first = prbs.lane_stream(n_idle, n_prbs)
    words = [sum(((int(s) + 3) // 2) << (2 * k) for k, s in enumerate(stream[16 * w:16 * w + 16]))
             for w in range(len(stream) // 16)]
    await ready_by_bypass(dut, CTRL["run_in"])

    async def drive():
        for w in words + [0] * 8:
            await RisingEdge(dut.ck1g)
            dut.word.value = w

    expected = prbs.d2g_cycles(stream)[n_idle // 8 - 1:]
    cocotb.start_soon(drive())
    captured = await capture_d2g(dut, 2 * len(words) + 24)
    at = find_stream(captured, expected)
    record("serializer_lane_stream", cycles_compared=int(expected.shape[0]), found_at=at)
    assert at >= 0, "the lane's reference stream is not on d2g, line for line"


@cocotb.test()
async def prbs_generator(dut):
    n_prbs = 384
    tx = await ready_by_bypass(dut, CTRL["run_in"] | CTRL["check_loop"] | CTRL["check_enable"])
    capture = cocotb.start_soon(capture_d2g(dut, 16 + n_prbs // 8 + 8))
    await tx.write(REG["ctrl"], CTRL["run_in"] | CTRL["check_loop"] | CTRL["check_enable"] | CTRL["prbs"]
                   | CTRL["bypass"])
    captured = await capture
    stream, _ = prbs.lane_stream(8, n_prbs)
    expected = prbs.d2g_cycles(stream)
    at = find_stream(captured, expected[:-1])
    errors = await tx.read(REG["check_errors"])
    status = await tx.read(REG["status"])
    record("prbs_generator", d2g_found_at=at, loop_errors=errors, loop_locked=bool(status >> 11 & 1))
    assert at >= 0, "the PRBS on d2g differs from pam4tx.prbs (run-in then PRBS7 from all ones)"
    assert status >> 11 & 1 and errors == 0, f"checker on the generator: locked {status >> 11 & 1}, {errors} errors"


@cocotb.test()
async def prbs_checker(dut):
    tx = await ready_by_bypass(dut, CTRL["run_in"] | CTRL["check_enable"])
    words = prbs.words(80)
    flip_word, flip_bit = 30, 13

    async def drive():
        for i, w in enumerate(words):
            await RisingEdge(dut.ck1g)
            dut.word.value = w ^ ((1 << flip_bit) if i == flip_word else 0)

    await tx.write(REG["ctrl"], CTRL["run_in"] | CTRL["check_enable"] | CTRL["bypass"] | CTRL["check_clear"])
    cocotb.start_soon(drive())
    for _ in range(flip_word - 8):
        await RisingEdge(dut.ck1g)
    before = await tx.read(REG["check_errors"])
    status = await tx.read(REG["status"])
    for _ in range(16):
        await RisingEdge(dut.ck1g)
    after = await tx.read(REG["check_errors"])
    record("prbs_checker", locked=bool(status >> 11 & 1), errors_before=before, errors_after_one_flip=after)
    assert status >> 11 & 1 and before == 0, f"pam4tx.prbs words: locked {status >> 11 & 1}, {before} errors"
    assert after == 3, f"one flipped bit counted as {after} errors, not 3 (b[n] = b[n-7] ^ b[n-6])"


# ---- registers ----
@cocotb.test()
async def registers(dut):
    tx = Logic4Tx(dut)
    await tx.reset()
    await tx.write(REG["ctrl"], CTRL["run_in"])
    assert await tx.read(REG["id"]) == 0x7A41
    legal = {"ffe_pre": 10, "ffe_post": 18, "nvote": 9, "ckcal_half": 6, "span": 200, "pad_low": 100,
             "pad_high": 900, "swing_low": 120, "swing_high": 800, "mid_low": 450, "mid_high": 570,
             "zcal_target": 1020, "zinit": (30 << 8) | 33, "timeout_zpu": 1000, "timeout_inner": 65535,
             "repeats": 3 | 2 << 3 | 2 << 6 | 1 << 8,
             "ovr_zpu": 0x8000 | 40, "ovr_zpd": 20, "ovr_inner": 0x8000 | (-16 & 63),
             "ovr_outer": 0x8000 | 16, "ovr_ladder": 0x8000 | 777, "ovr_cal": 0x8000 | 0x10 | 4}
    for name, value in legal.items():
        await tx.write(REG[name], value)
        got = await tx.read(REG[name])
        assert got == value, f"{name}: wrote {value:#06x}, read {got:#06x}"
    assert not (await tx.read(REG["status"])) & STATUS_ERROR, "a legal write set the error bit"
    assert int(dut.dut.zpu.value) == 40 and int(dut.dut.ladder_code.value) == 777
    assert int(dut.dut.cal_sel.value) == 4 and int(dut.dut.cal_swap.value) == 1

    refused = {"ffe_post": 19, "ffe_pre": 11, "ovr_inner": 0x8000 | (-17 & 63), "ovr_outer": 0x8000 | 17,
               "nvote": 8, "ckcal_half": 1, "span": 0, "timeout_levels": 0, "ovr_cal": 0x8000 | 3,
               "ctrl": 1 << 12, "found_zpu": 5, "id": 0, "repeats": 5}
    seen = []
    for name, value in refused.items():
        before = await tx.read(REG[name])
        await tx.write(REG[name], value)
        after = await tx.read(REG[name])
        status = await tx.read(REG["status"])
        seen.append(name)
        assert status & STATUS_ERROR, f"{name} = {value:#06x} was not refused"
        assert after == before, f"{name} changed from {before:#06x} to {after:#06x} on a refused write"
        await tx.write(REG["ctrl"], CTRL["run_in"] | CTRL["clear_error"])
        assert not (await tx.read(REG["status"])) & STATUS_ERROR, "the error bit did not clear"
    assert int(dut.dut.ffe_post.value) == 0, "FFE applied outside READY"

    # while ckcal runs (here forced on), legal writes of nvote and ckcal_half are refused too
    await tx.write(REG["ctrl"], CTRL["run_in"] | CTRL["ckcal_force"])
    for name, value in (("nvote", 3), ("ckcal_half", 5), ("repeats", 0x4D)):
        before = await tx.read(REG[name])
        await tx.write(REG[name], value)
        assert await tx.read(REG[name]) == before, f"{name} written while ckcal runs"
        assert (await tx.read(REG["status"])) & STATUS_ERROR, f"{name} written while ckcal runs without the error bit"
        await tx.write(REG["ctrl"], CTRL["run_in"] | CTRL["ckcal_force"] | CTRL["clear_error"])
        seen.append(name)
    await tx.write(REG["ctrl"], CTRL["run_in"])
    record("registers", legal=len(legal), refused=len(seen))


@cocotb.test()
async def gray_mapping(dut):
    await ready_by_bypass(dut, CTRL["run_in"] | CTRL["gray"])
    gray = [0, 1, 3, 2]                       # 00 -3, 01 -1, 11 +1, 10 +3
    dut.word.value = sum(gray[k % 4] << (2 * k) for k in range(16))
    captured = await capture_d2g(dut, 16)
    main = [[int(row[16 + 2 * j + 1]) * 2 + int(row[16 + 2 * j]) for j in range(8)] for row in captured]
    want = [0, 1, 2, 3, 0, 1, 2, 3]
    record("gray_mapping", cycles_matched=sum(m == want for m in main))
    assert main[-1] == want, f"Gray word sent as main codes {main[-1]}, expected {want}"
    dut.word.value = 0
