"""The sequencer's level measurements and trim arithmetic in Python, on model.plant, for statistics over
many noise seeds (the RTL takes seconds a calibration, this takes milliseconds).

The comparator is asked as cal_search asks it: each measurement is a 10-bit search with swap 0 and one
with swap 1, each bit the majority of nvote decisions, and the plant's noise and offset at each
decision's common mode. The ladder settles, and discarded decisions are not drawn. The arithmetic is
that of cal_sequencer, in integers with its truncations: LEVELS' sums, the trims' gains and pooled slopes,
each level less slope times half its offset, and the codes with their holds.
"""
from __future__ import annotations

import math
import random
from dataclasses import dataclass

import numpy as np

LEVELS = (-3, -1, 1, 3)
# pad slots {level, side}: level 0..3 for -3, -1, +1, +3, side 0 P, 1 N
SLOTS = [(lev, side) for lev in LEVELS for side in ("p", "n")]
INNER_PARTS = (4, 5, 3, 2)     # P+1, N+1, N-1, P-1, signs + - + -
OUTER_PARTS = (6, 7, 1, 0)     # P+3, N+3, N-3, P-3
SLOPE_MAX = 384
SLOPE_MIN_NODE = 16
SLOPE_MIN_OFFSET = 6
TRIM_RAIL = 16


def divide(a: int, b: int) -> int:
    """cal_arith's division: truncated toward zero, saturated at 1023."""
    q = min(abs(a) // abs(b), 1023)
    return -q if (a < 0) != (b < 0) else q


def multiply(a: int, b: int) -> int:
    return a * b


@dataclass
class Settings:
    """Repeat counts (powers of two, as the REPEATS register gives them), holds in eighths of a code."""
    nvote: int = 7
    inner_repeats: int = 16         # each inner pad in LEVELS
    outer_repeats: int = 2          # each outer pad in LEVELS
    gain_repeats: int = 1           # each inner pad at each inner trim rail in TRIM_OUTER
    outer_gain_repeats: int = 1     # each outer pad at each outer trim rail
    hold_outer: int = 8
    hold_inner: int = 4
    inner_on_rail_only: bool = True
    slope: bool = True
    cross: bool = True              # repeats after the first: swap 0 and swap 1 at opposite trim codes

    def __post_init__(self):
        for name, top in (("inner_repeats", 16), ("outer_repeats", 16), ("gain_repeats", 4),
                          ("outer_gain_repeats", 4)):
            n = getattr(self, name)
            if not isinstance(n, int) or n < 1 or n > top or n & (n - 1):
                raise ValueError(f"{name} must be a power of two up to {top}, not {n!r}")
        if not isinstance(self.nvote, int) or self.nvote < 1 or self.nvote > 15 or self.nvote % 2 == 0:
            raise ValueError(f"nvote must be odd, 1 to 15, not {self.nvote!r}")


class Emulator:
    """One calibration's LEVELS and trims on a plant (model.plant.Plant) at given impedance codes."""

    def __init__(self, plant, zpu: int, zpd: int, settings: Settings | None = None, seed: int = 1):
        self.plant, self.zpu, self.zpd = plant, zpu, zpd
        self.s = settings or Settings()
        self.rng = random.Random(seed)
        self.sigma = float(plant.c.cmp_sigma_v) if plant.noise else 0.0
        self.ladder = np.asarray(plant.c.ladder_v, dtype=float)
        self.cm = np.asarray(plant.c.cmp_cm_v, dtype=float)
        self.decisions = 0
        self.measurements = 0

    # comparator
    def above(self, v_node: float, swap: int, code: int) -> bool:
        """One majority vote: does the node lie above the tap (after the swap)?"""
        tap = float(self.ladder[code])
        pos, neg = (v_node, tap) if not swap else (tap, v_node)
        x = pos - neg + self.plant.offset(0.5 * (v_node + tap))
        need = (self.s.nvote + 1) // 2
        ones = zeros = 0
        while ones < need and zeros < need:
            self.decisions += 1
            n = self.rng.gauss(0.0, self.sigma) if self.sigma else 0.0
            if x + n > 0:
                ones += 1
            else:
                zeros += 1
        return (ones >= need) != bool(swap)

    def search(self, v_node: float, swap: int) -> int:
        result, ladder = 0, 512
        for bit in range(9, -1, -1):
            kept = ladder if self.above(v_node, swap, ladder) else result
            result = kept
            if bit:
                ladder = kept | (1 << (bit - 1))
        return result

    def pad(self, slot: int, ti: int, to: int) -> float:
        lev, side = SLOTS[slot]
        ab = (ti + to, to - ti)
        return self.plant.pads(lev, self.zpu, self.zpd, ab, ab)[0 if side == "p" else 1]

    def measure(self, slot: int, ti: int = 0, to: int = 0, cross: int = 0) -> tuple[int, int]:
        """(node, offset) of one pad in half codes: k_a + k_b + 1 and k_a - k_b. With cross = c the
        swap-0 search runs at the pad's trim code c and the swap-1 search at -c."""
        self.measurements += 1
        if not cross:
            v = self.pad(slot, ti, to)
            k_a, k_b = self.search(v, 0), self.search(v, 1)
        else:
            inner = abs(SLOTS[slot][0]) == 1
            k_a = self.search(self.pad(slot, cross if inner else 0, 0 if inner else cross), 0)
            k_b = self.search(self.pad(slot, -cross if inner else 0, 0 if inner else -cross), 1)
        return k_a + k_b + 1, k_a - k_b

    # LEVELS: sums in 32nds of a code (half codes times 16 over the repeats)
    def levels(self) -> tuple[list[int], list[int]]:
        level, offset = [0] * 8, [0] * 8
        self.cross_sum = [0] * 8
        for slot in range(8):
            lev = SLOTS[slot][0]
            n = self.s.inner_repeats if abs(lev) == 1 else self.s.outer_repeats
            scale = 16 // n
            # the pad's direction with its trim code: P+1, N-1, P+3, N-3 rise
            up = 1 if (slot >> 2 & 1) ^ (slot & 1) else -1
            cross = 0
            for i in range(n):
                node, off = self.measure(slot, cross=cross)
                level[slot] += node * scale
                offset[slot] += off * scale
                self.cross_sum[slot] += cross * scale
                if i == 0 and self.s.cross:
                    # about a ladder code a trim code: the swap-0 pad moved by half the offset
                    c = min(TRIM_RAIL, (abs(off) + 2) >> 2)
                    cross = -up * c if off > 0 else up * c
        return level, offset

    # TRIM_OUTER's gains and slopes, summed over the repeats
    def gains(self, inner: bool) -> tuple[int, list[int]]:
        parts = INNER_PARTS if inner else OUTER_PARTS
        n = self.s.gain_repeats if inner else self.s.outer_gain_repeats
        sums = {}
        for code in (-TRIM_RAIL, TRIM_RAIL):
            for slot in parts:
                node = off = 0
                for _ in range(n):
                    a, b = self.measure(slot, code if inner else 0, 0 if inner else code)
                    node, off = node + a, off + b
                sums[code, slot] = (node, off)
        delta_node = [sums[TRIM_RAIL, p][0] - sums[-TRIM_RAIL, p][0] for p in parts]
        delta_off = [sums[TRIM_RAIL, p][1] - sums[-TRIM_RAIL, p][1] for p in parts]
        gain = delta_node[0] - delta_node[1] + delta_node[2] - delta_node[3]
        slopes = [0] * 8
        for p in (0, 1):
            sn = delta_node[p] + delta_node[p + 2]
            so = delta_off[p] + delta_off[p + 2]
            if not self.s.slope or abs(sn) < SLOPE_MIN_NODE * n or abs(so) < SLOPE_MIN_OFFSET * n:
                s = 0
            else:
                s = max(-SLOPE_MAX, min(SLOPE_MAX, divide(so << 8, sn)))
            slopes[parts[p]] = slopes[parts[p + 2]] = s
            self.pair_move[parts[p]] = self.pair_move[parts[p + 2]] = (sn, n)
        return gain, slopes

    def run(self) -> dict:
        self.pair_move = [(0, 1)] * 8
        level, offset = self.levels()
        inner_gain, inner_slopes = self.gains(True)
        outer_gain, outer_slopes = self.gains(False)
        slopes = [i + o for i, o in zip(inner_slopes, outer_slopes)]
        # each level less slope x offset / 2 (32nds)
        # twice the spread of the two searches' common modes: the offset plus the pad's move between the
        # cross codes, a pad's move a code being the pair's change over 32 codes / 128 repeats
        rest = [off + ((move * cs + (16 << n.bit_length())) >> (5 + n.bit_length()))
                for off, cs, (move, n) in zip(offset, self.cross_sum, self.pair_move)]
        fixed = [max(0, lv - ((r * s + 256) >> 9)) for lv, r, s in zip(level, rest, slopes)]
        inner_span = fixed[4] - fixed[5] - fixed[2] + fixed[3]
        outer_span = fixed[6] - fixed[7] - fixed[0] + fixed[1]
        error = outer_span - 3 * inner_span
        if inner_gain <= 0 or outer_gain <= 0:
            return {"fail": "levels"}
        n_i, n_o = self.s.gain_repeats, self.s.outer_gain_repeats
        # a code moves its span by gain / 2 32nds a repeat, so a code in eighths is -16 n error / gain
        outer_code, outer_rail = self.code(-16 * n_o * error, outer_gain, self.s.hold_outer)
        inner_code, inner_rail = 0, False
        if outer_rail or not self.s.inner_on_rail_only:
            rest = error + outer_code * (outer_gain // n_o) // 2
            inner_code, inner_rail = self.code(16 * n_i * rest, 3 * inner_gain, self.s.hold_inner)
            product = inner_code * (inner_gain // n_i)
            outer_code, outer_rail = self.code(-(16 * n_o * error - 24 * n_o * product), outer_gain,
                                               self.s.hold_outer)
        return {"trim_outer": outer_code, "trim_inner": inner_code, "outer_rail": outer_rail,
                "compression": outer_rail and inner_rail, "error_32nds": error,
                "outer_eighths": divide(-16 * n_o * error, outer_gain),
                "outer_gain": outer_gain, "inner_gain": inner_gain, "slopes": slopes,
                "levels": level, "offsets": offset, "fixed": fixed,
                "decisions": self.decisions, "measurements": self.measurements}

    @staticmethod
    def code(numerator: int, gain: int, hold: int) -> tuple[int, bool]:
        """A trim code from its eighths: 0 within the hold, rounded, clamped at the rail."""
        eighths = divide(numerator, gain)
        mag = abs(eighths)
        if mag < hold:
            return 0, False
        rounded = (mag + 4) >> 3
        rail = rounded >= TRIM_RAIL
        code = TRIM_RAIL if rail else rounded
        return (code if eighths >= 0 else -code), rail
