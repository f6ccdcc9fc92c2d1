"""Testbench side of the logic: clocks and reset, register access, the plant on the comparator and the
calibration trace. Used by the cocotb modules of the logic bench and by pam4tx.calibrate."""
from __future__ import annotations

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

# the cases import make_plant from here
from pam4tx.calibrate import SETTLED_LSB, SettlingPlant, make_plant  # noqa: F401

STATES = ("RESET", "ZCAL_PU", "ZCAL_PD", "LEVELS", "TRIM_OUTER", "TRIM_INNER", "READY", "FAIL")
CAUSES = ("none", "timeout", "rail", "comparator", "load", "levels")
READY, FAIL = 6, 7
DECIDE, SEARCH, MEASURE = 0, 1, 2
# the request that starts each state's search: a stuck_from fault sticks from its first decision
FIRST_TRIAL = {"ZCAL_PU": DECIDE, "ZCAL_PD": DECIDE, "TRIM_OUTER": MEASURE, "TRIM_INNER": MEASURE}

REG = {
    "ctrl": 0x00, "status": 0x01, "cause": 0x02, "ffe_pre": 0x03, "ffe_post": 0x04, "nvote": 0x05,
    "ckcal_half": 0x06, "span": 0x07, "pad_low": 0x08, "pad_high": 0x09, "swing_low": 0x0A,
    "swing_high": 0x0B, "mid_low": 0x0C, "mid_high": 0x0D, "zcal_target": 0x0E, "zinit": 0x0F,
    "timeout_zpu": 0x10, "timeout_zpd": 0x11, "timeout_levels": 0x12, "timeout_outer": 0x13,
    "timeout_inner": 0x14, "repeats": 0x15, "ovr_zpu": 0x18, "ovr_zpd": 0x19, "ovr_inner": 0x1A, "ovr_outer": 0x1B,
    "ovr_ladder": 0x1C, "ovr_cal": 0x1D, "found_zpu": 0x20, "found_zpd": 0x21, "found_inner": 0x22,
    "found_outer": 0x23, "node_a": 0x24, "offset_a": 0x25, "offset_b": 0x26, "check_errors": 0x27,
    "pad_level": 0x28, "pad_offset": 0x30, "outer_level": 0x38, "decisions_low": 0x3C,
    "decisions_high": 0x3D, "id": 0x3F,
}
CTRL = {"start": 1 << 0, "autostart": 1 << 1, "prbs": 1 << 2, "run_in": 1 << 3, "gray": 1 << 4,
        "check_loop": 1 << 5, "check_enable": 1 << 6, "check_clear": 1 << 7, "bypass": 1 << 8,
        "ckcal_force": 1 << 9, "clear_error": 1 << 15}
STATUS_ERROR = 1 << 9
PAD_SLOTS = [(lev, side) for lev in (-3, -1, 1, 3) for side in ("p", "n")]
OUTER_SLOTS = [(3, "p"), (3, "n"), (-3, "n"), (-3, "p")]
OUTPUTS = ("d2g", "rdata", "cal_sel", "cal_swap", "ladder_code", "ckcal", "zpu", "zpd",
           "trim_selm_p", "trim_sell_p", "trim_pos_p", "trim_selm_n", "trim_sell_n", "trim_pos_n",
           "ffe_pre", "ffe_post")
CK1G_NS = 1.0
# a counted decision's ladder code must have stood this long at its ckcal rise (cal_search's rule)
LADDER_AGE_NS = 7 * CK1G_NS


def signed(value: int, bits: int) -> int:
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def held_level(d2g: int) -> int | None:
    """The level held on the main lines (d2g[31:16]) when all eight slots agree, else None."""
    if not 0 <= d2g < 1 << 48:
        raise ValueError(f"d2g must be a 48-bit value, not {d2g!r}")
    codes = {(d2g >> (16 + 2 * j)) & 3 for j in range(8)}
    return 2 * codes.pop() - 3 if len(codes) == 1 else None


def count_unknown(bits: str) -> int:
    """Bits of a simulator value string that are not 0 or 1 (x, z, u, w, -)."""
    if not bits or any(ch not in "01xzXZuUwWlLhH-" for ch in bits):
        raise ValueError(f"not a logic value: {bits!r}")
    return sum(ch not in "01" for ch in bits)


def unknown_bits(dut) -> dict[str, int]:
    """Output bits that are x or z, by port."""
    out = {}
    for name in OUTPUTS:
        n = count_unknown(str(getattr(dut.dut, name).value))
        if n:
            out[name] = n
    return out


class Logic4Tx:
    """The DUT (pam4tx_logic inside logic_tb) with its register port."""

    def __init__(self, dut):
        self.dut = dut
        self.core = dut.dut

    async def reset(self, cycles_low_ns: float = 5.0):
        self.dut.we.value = 0
        self.dut.re.value = 0
        self.dut.rstb.value = 0
        await Timer(cycles_low_ns, unit="ns")
        self.dut.clocks.value = 1
        await Timer(0.1, unit="ns")
        self.dut.rstb.value = 1
        for _ in range(4):
            await RisingEdge(self.dut.ck1g)

    async def write(self, addr: int, value: int):
        await FallingEdge(self.dut.ck1g)
        self.dut.addr.value = addr
        self.dut.wdata.value = value & 0xFFFF
        self.dut.we.value = 1
        await FallingEdge(self.dut.ck1g)
        self.dut.we.value = 0

    async def read(self, addr: int) -> int:
        await FallingEdge(self.dut.ck1g)
        self.dut.addr.value = addr
        self.dut.re.value = 1
        await FallingEdge(self.dut.ck1g)
        self.dut.re.value = 0
        value = self.dut.rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"rdata of address {addr:#04x} is unknown: {value}")
        return int(value)

    def state(self) -> int:
        return int(self.core.u_sequencer.state.value)

    async def wait_end(self, limit_cycles: int) -> int:
        """Wait for READY or FAIL; returns the state, or raises after limit_cycles of ck1g."""
        state_signal = self.core.u_sequencer.state
        deadline = round(cocotb.utils.get_sim_time("ps")) + round(limit_cycles * CK1G_NS * 1000)
        while True:
            # read settled values only: a netlist's gates can pass through other codes within a step
            await ReadOnly()
            value = state_signal.value
            if value.is_resolvable and int(value) in (READY, FAIL):
                return int(value)
            left = deadline - round(cocotb.utils.get_sim_time("ps"))
            if left <= 0:
                raise TimeoutError(f"no READY or FAIL within {limit_cycles} ck1g cycles "
                                   f"(state {STATES[int(value)] if value.is_resolvable else value})")
            await First(state_signal.value_change, Timer(left, unit="ps"))

    async def results(self) -> dict:
        """Codes, status and measurements, read through the register port."""
        status = await self.read(REG["status"])
        cause = await self.read(REG["cause"])
        out = {
            "end_state": STATES[status & 7],
            "cause": CAUSES[cause & 7] if (cause & 7) < len(CAUSES) else f"code {cause & 7}",
            "fail_state": STATES[(cause >> 4) & 7] if status & 7 == FAIL else None,
            "status": {"compression": bool(status >> 6 & 1), "outer_rail": bool(status >> 7 & 1),
                       "inner_rail": bool(status >> 8 & 1), "register_error": bool(status >> 9 & 1),
                       "rlm_low": bool(status >> 12 & 1)},
            "zpu": await self.read(REG["found_zpu"]),
            "zpd": await self.read(REG["found_zpd"]),
            "trim_inner": signed(await self.read(REG["found_inner"]), 16),
            "trim_outer": signed(await self.read(REG["found_outer"]), 16),
            "decisions": (await self.read(REG["decisions_high"])) << 16 | await self.read(REG["decisions_low"]),
            "node_a_half_codes": await self.read(REG["node_a"]),
            "offset_a_half_codes": signed(await self.read(REG["offset_a"]), 16),
            "offset_b_half_codes": signed(await self.read(REG["offset_b"]), 16),
            "pad_level_half_codes": {}, "pad_offset_half_codes": {}, "outer_level_half_codes": {},
        }
        for i, (lev, side) in enumerate(PAD_SLOTS):
            key = f"{side}{lev:+d}"
            # LEVELS keeps 32nds of a code
            out["pad_level_half_codes"][key] = await self.read(REG["pad_level"] + i) / 16
            out["pad_offset_half_codes"][key] = signed(await self.read(REG["pad_offset"] + i), 16) / 16
        for i, (lev, side) in enumerate(OUTER_SLOTS):
            out["outer_level_half_codes"][f"{side}{lev:+d}"] = await self.read(REG["outer_level"] + i)
        out["pins"] = {name: int(getattr(self.core, name).value) for name in
                       ("zpu", "zpd", "trim_selm_p", "trim_sell_p", "trim_pos_p",
                        "trim_selm_n", "trim_sell_n", "trim_pos_n", "ffe_pre", "ffe_post")}
        return out


class Comparator:
    """The plant answers cmp_out: it decides on each ckcal rise and the SR latch holds the decision until
    the next one is ready. The decision is x when no node is selected, when a control pin is unknown, on
    the first rise after a change of select or swap, and within SETTLE_NS of a change of the level held
    on d2g (the serialiser, driver and pad after it); a monitor fails the case if the logic ever counts
    one in a vote. The plant's ladder settles after each code change, and a decision taken while vref
    stood more than SETTLED_LSB from its tap is answered from the unsettled vref and fails the case
    too if the logic counts it. The monitor also keeps the shortest time that a ladder code had stood
    at the rise of a counted decision (`ladder_age_min_ns`).

    A plant with `stuck_from` answers normally until the sequencer, in the named state, starts the
    first request of that state's search (FIRST_TRIAL), and from then on always gives the stuck value."""

    SETTLE_NS = 1.0

    def __init__(self, dut, plant: SettlingPlant, decide_ps: int = 400):
        self.dut, self.core, self.plant = dut, dut.dut, plant
        self.decide_ps = decide_ps
        self.cycles = 0
        self.undefined = 0
        self.counted_unknown = 0
        self.last_path = None
        self.level, self.level_ns = None, -1e9
        self.early = self.early_wrong = self.early_wrong_step = 0
        self.counted_early = self.counted_early_wrong = 0
        self.last_early = self.last_wrong = False
        self.ladder_ns = None
        self.last_age_ns = self.ladder_age_min_ns = float("inf")
        self.cycles_stuck = 0
        self.state_cycles: dict[str, int] = {}
        self.tasks = []
        c = self.core
        # the pins the plant reads, each read once a decision (a read of a handle's value is the
        # harness's largest cost)
        self.pins = (c.cal_sel, c.cal_swap, c.ladder_code, c.zpu, c.zpd, c.trim_selm_p, c.trim_sell_p,
                     c.trim_pos_p, c.trim_selm_n, c.trim_sell_n, c.trim_pos_n)

    def arm_stuck(self):
        """Stick the comparator once the named state's search has started (plant.stuck_from)."""
        fault = self.plant.stuck_from
        if fault is None or self.plant.stuck is not None:
            return
        seq, search = self.core.u_sequencer, self.core.u_search
        if not (seq.state.value.is_resolvable and search.mode.value.is_resolvable):
            return
        if (STATES[int(seq.state.value)] == fault["state"] and int(search.active.value)
                and int(search.mode.value) == FIRST_TRIAL[fault["state"]]):
            self.plant.stuck = fault["value"]

    def answer(self):
        self.last_early = self.last_wrong = False
        now = cocotb.utils.get_sim_time("ns")
        self.last_age_ns = now - self.ladder_ns if self.ladder_ns is not None else float("inf")
        self.arm_stuck()
        self.cycles_stuck += self.plant.stuck is not None and self.plant.stuck_from is not None
        try:
            # int() of a value with an X or Z bit raises ValueError
            sel, swap, code, zpu, zpd, selm_p, sell_p, pos_p, selm_n, sell_n, pos_n = \
                [int(pin.value) for pin in self.pins]
        except ValueError:
            self.last_path = None
            self.undefined += 1
            return Logic("X")
        path = (sel, swap)
        changed, self.last_path = path != self.last_path, path
        settling = now - self.level_ns < self.SETTLE_NS
        level = self.level
        if changed or settling or sel not in (1, 2, 4, 8) or (sel in (4, 8) and level is None):
            self.undefined += 1
            return Logic("X")
        decision = self.plant.decide_at(now, sel, swap, code, zpu, zpd, level if level is not None else -3,
                                        (selm_p, sell_p, pos_p), (selm_n, sell_n, pos_n))
        if self.plant.error_lsb > SETTLED_LSB:
            self.last_early, self.last_wrong = True, self.plant.wrong
            self.early += 1
            self.early_wrong += self.plant.wrong
            if self.plant.wrong:
                self.early_wrong_step = max(self.early_wrong_step, self.plant.step_codes)
        return decision

    async def watch_ladder(self):
        code = self.core.ladder_code
        while True:
            await ReadOnly()
            value = code.value
            if value.is_resolvable:
                self.plant.set_ladder(int(value), cocotb.utils.get_sim_time("ns"))
            self.ladder_ns = cocotb.utils.get_sim_time("ns")
            await code.value_change

    async def watch_level(self):
        d2g = self.core.d2g
        while True:
            await ReadOnly()
            value = d2g.value
            level = held_level(int(value)) if value.is_resolvable else None
            if level != self.level:
                self.level, self.level_ns = level, cocotb.utils.get_sim_time("ns")
            await d2g.value_change

    async def run(self):
        cocotb.start_soon(self.watch_level())
        cocotb.start_soon(self.watch_ladder())
        while True:
            await RisingEdge(self.core.ckcal)
            await ReadOnly()
            self.cycles += 1
            state = self.core.u_sequencer.state.value
            name = STATES[int(state)] if state.is_resolvable else "unknown"
            self.state_cycles[name] = self.state_cycles.get(name, 0) + 1
            decision = self.answer()
            await Timer(self.decide_ps, unit="ps")
            self.dut.cmp_out.value = decision

    async def monitor(self):
        search = self.core.u_search
        while True:
            await RisingEdge(search.decision)
            await ReadOnly()
            if not search.cmp_sampled.value.is_resolvable:
                self.counted_unknown += 1
            self.counted_early += self.last_early
            self.counted_early_wrong += self.last_wrong
            self.ladder_age_min_ns = min(self.ladder_age_min_ns, self.last_age_ns)


class Trace:
    """Each finished search or decision of the engine: decision count, state, codes, what was measured."""

    def __init__(self, dut, ladder_v):
        self.core = dut.dut
        self.ladder_v = np.asarray(ladder_v, dtype=float)
        self.rows: list[dict] = []

    def volts(self, half_codes: float) -> float:
        return float(np.interp(half_codes / 2.0, np.arange(self.ladder_v.size), self.ladder_v))

    async def run(self):
        seq, search = self.core.u_sequencer, self.core.u_search
        while True:
            await RisingEdge(search.done)
            await ReadOnly()
            mode = int(search.mode.value)
            sel = int(search.sel.value)
            row = {
                "decisions": int(seq.decisions.value),
                "state": STATES[int(seq.state.value)],
                "zpu": int(seq.zpu.value), "zpd": int(seq.zpd.value),
                "trim_inner": signed(int(seq.trim_inner.value), 6),
                "trim_outer": signed(int(seq.trim_outer.value), 6),
                "node": {1: "A", 2: "B", 4: "P", 8: "N"}.get(sel, "?"),
                "level": 2 * int(search.level.value) - 3,
            }
            code_a, code_b = int(search.code_a.value), int(search.code_b.value)
            if mode == 2:
                row["kind"] = "measure"
                row["code_a"], row["code_b"] = code_a, code_b
                row["node_v"] = self.volts(code_a + code_b + 1)
                row["offset_v"] = self.volts(code_a + 1) - self.volts(code_b + 1)
            elif mode == 1:
                row["kind"] = "search"
                row["code_a"] = code_a
                row["swap"] = int(search.swap.value)
            else:
                row["kind"] = "decide"
                row["ladder"] = int(search.ladder.value)
                row["above"] = int(search.above.value)
            self.rows.append(row)


async def calibrate(dut, plant: SettlingPlant, ladder_v, registers: dict | None = None,
                    limit_cycles: int | None = None) -> tuple[dict, list[dict], Comparator]:
    """Reset, write the registers, let the autostart calibration run to READY or FAIL."""
    tx = Logic4Tx(dut)
    comparator = Comparator(dut, plant)
    trace = Trace(dut, ladder_v)
    if registers:
        # hold the first calibration until the registers are written
        await tx.reset()
        await tx.write(REG["ctrl"], CTRL["run_in"])
        for name, value in registers.items():
            await tx.write(REG[name] if isinstance(name, str) else int(name), int(value))
    else:
        await tx.reset()
    comparator.tasks = [cocotb.start_soon(comparator.run()), cocotb.start_soon(comparator.monitor()),
                        cocotb.start_soon(trace.run())]
    if registers:
        await tx.write(REG["ctrl"], CTRL["run_in"] | CTRL["autostart"] | CTRL["start"])
    limit = limit_cycles if limit_cycles is not None else default_limit_cycles()
    t0 = cocotb.utils.get_sim_time("ns")
    await tx.wait_end(limit)
    out = await tx.results()
    if comparator.counted_unknown:
        raise AssertionError(f"{comparator.counted_unknown} votes counted an undefined decision "
                             "(no node, a level in change, or the first decision after a change)")
    if comparator.counted_early:
        raise AssertionError(f"{comparator.counted_early} votes counted a decision taken with the ladder more "
                             f"than {SETTLED_LSB} LSB from its tap, {comparator.counted_early_wrong} of them "
                             "other than the settled tap's")
    if comparator.ladder_age_min_ns < LADDER_AGE_NS:
        raise AssertionError(f"a vote counted a decision taken {comparator.ladder_age_min_ns} ns after a ladder "
                             f"step, under {LADDER_AGE_NS} ns")
    out["ckcal_cycles"] = comparator.cycles
    out["undefined_decisions_offered"] = comparator.undefined
    out["early_decisions_offered"] = comparator.early
    out["early_wrong_decisions_offered"] = comparator.early_wrong
    out["early_wrong_step_codes"] = comparator.early_wrong_step
    age = comparator.ladder_age_min_ns
    out["ladder_age_min_ns"] = round(age, 3) if age != float("inf") else None
    out["ckcal_cycles_stuck"] = comparator.cycles_stuck
    out["state_cycles"] = dict(comparator.state_cycles)
    out["sim_ns"] = cocotb.utils.get_sim_time("ns") - t0
    return out, trace.rows, comparator


# each state's time-out register at reset: ZCAL_PU, ZCAL_PD, LEVELS, TRIM_OUTER, TRIM_INNER
TIMEOUTS = {"ZCAL_PU": 2048, "ZCAL_PD": 2048, "LEVELS": 21504, "TRIM_OUTER": 5120, "TRIM_INNER": 2560}


def stop(comparator: Comparator) -> None:
    """End the plant, monitor and trace of a calibration, so that another can run in the same case."""
    for task in getattr(comparator, "tasks", []):
        task.cancel()


def default_limit_cycles(timeouts=tuple(TIMEOUTS.values()), half: int = 4) -> int:
    """ck1g cycles within which every state's own time-out has passed, with room for RESET."""
    return sum(timeouts) * 2 * half + 1000
