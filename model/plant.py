"""The calibration plant: what the comparator decides, from block curves measured on transistors.

The logic's calibration runs in a logic simulator with this plant answering its comparator. Each
decision follows the comparator convention of the calibration path:

    V+ - V- + V_os(V_cm) + n > 0,   n ~ N(0, sigma)

with V+ the selected node and V- the ladder tap when `swap` = 0, the other way round when `swap` = 1,
V_cm the mean of the two inputs and V_os the measured input-referred offset at that common mode.

Nodes:

    node A = the replica's pull-up against R_ext, measured against the pull-up code
    node B = the replica's pull-up over its pull-down, measured against the pull-down code at one
             pull-up code; at another pull-up code it is rebuilt from the conductances:
             G_pu(c) = V_A / ((vdd - V_A) R_ext),  G_pd(c) = G_pu(c_B) (vdd - V_B) / V_B,
             V_B = vdd G_pu / (G_pu + G_pd)
    pad P, pad N = each side's Thevenin source (V_th, Z) into the pads' load

Each side's Thevenin source is measured at one pair of impedance codes (zpu0, zpd0) and a few trim
codes. Its conductance splits into what pulls up and what pulls down,

    G_up = V_th / (vdd Z),   G_dn = (vdd - V_th) / (vdd Z),

and another pair of codes scales the two parts by the replica's own conductance ratios,
G_pu(zpu) / G_pu(zpu0) and G_pd(zpd) / G_pd(zpd0). The trim moves V_th linearly in the signed
segment sums (a on the MSB, b on the LSB, in eighths of a unit; pam4tx.driverdc.trim_sums), fitted by
least squares over the measured trim codes.

The trim arrives as the logic's decoded pins. Bit i of each 6-bit pin word (`selm`, `sell`, `pos`)
belongs to segment i of pam4tx.driverdc.TRIM_WEIGHTS, so bit 0 is the 2-unit segment. Pad N's `pos`
pin is the inverse of its own sense, because pad N follows the inverted data.

Load cases for the logic's fault tests replace the measured load: an open far end, the far end tied
to ground, and a short between the pads.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LEVELS = (-3, -1, 1, 3)
NODE_A, NODE_B, PAD_P, PAD_N = range(4)
CODES = 64
LADDER_CODES = 1024
TRIM_WEIGHTS = (16, 8, 4, 2, 1, 1)
FAULT_LOADS = {
    "open": {"kind": "open"},
    "ground": {"kind": "to_v", "ohm": 5.0, "v": 0.0},
    "short": {"kind": "diff", "ohm": 1.0},
}


class PlantError(ValueError):
    """Curves or a request that the plant can't answer."""


def _array(name, x, n=None):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size == 0 or (n is not None and a.size != n):
        raise PlantError(f"{name}: expected {n or 'some'} values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise PlantError(f"{name}: non-finite values")
    return a


@dataclass
class Curves:
    corner: str
    seed: str | None
    vdd: float
    ladder_v: np.ndarray
    node_a_v: np.ndarray
    node_b_pu_code: int
    node_b_v: np.ndarray
    rext_ohm: float
    pad: dict
    load: dict
    cmp_cm_v: np.ndarray
    cmp_offset_v: np.ndarray
    cmp_sigma_v: float
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.ladder_v = _array("ladder_v", self.ladder_v, LADDER_CODES)
        if np.any(np.diff(self.ladder_v) <= 0):
            raise PlantError("ladder_v does not rise with its code")
        self.node_a_v = _array("node_a_v", self.node_a_v, CODES)
        self.node_b_v = _array("node_b_v", self.node_b_v, CODES)
        self.cmp_cm_v = _array("cmp_cm_v", self.cmp_cm_v)
        self.cmp_offset_v = _array("cmp_offset_v", self.cmp_offset_v, self.cmp_cm_v.size)
        if np.any(np.diff(self.cmp_cm_v) <= 0):
            raise PlantError("cmp_cm_v must rise")
        if not (0 < self.vdd < 2) or not (self.rext_ohm > 0) or not (self.cmp_sigma_v >= 0):
            raise PlantError("vdd, rext_ohm or cmp_sigma_v out of range")
        if not 0 <= int(self.node_b_pu_code) < CODES:
            raise PlantError("node_b_pu_code out of range")
        p = self.pad
        for key in ("zpu", "zpd", "trim", "v_th", "z"):
            if key not in p:
                raise PlantError(f"pad curves lack {key!r}")
        n = len(p["trim"])
        for side in ("p", "n"):
            for key in ("v_th", "z"):
                a = np.asarray(p[key][side], dtype=float)
                if a.shape != (n, 4) or not np.all(np.isfinite(a)):
                    raise PlantError(f"pad {key} of side {side}: shape {a.shape}, expected ({n}, 4)")
        if self.load.get("kind") not in ("to_v", "diff", "open"):
            raise PlantError(f"unknown load {self.load}")

    @classmethod
    def from_dict(cls, d: dict) -> "Curves":
        keys = {f for f in cls.__dataclass_fields__}
        missing = keys - set(d) - {"notes"}
        if missing:
            raise PlantError(f"curves lack {sorted(missing)}")
        return cls(**{k: d[k] for k in keys if k in d})

    @classmethod
    def load_json(cls, path) -> "Curves":
        path = Path(path)
        if not path.is_file():
            raise PlantError(f"no curves file {path}")
        try:
            d = json.loads(path.read_text())
        except json.JSONDecodeError as e:
            raise PlantError(f"curves file {path} is not JSON: {e}") from e
        return cls.from_dict(d)

    def to_dict(self) -> dict:
        out = {}
        for k in self.__dataclass_fields__:
            v = getattr(self, k)
            out[k] = v.tolist() if isinstance(v, np.ndarray) else v
        return out

    def save_json(self, path) -> None:
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")


def trim_sums(choices) -> tuple[int, int]:
    """Signed sums (a on M, b on L) of six segment choices (0 +M, 1 -M, 2 +L, 3 -L), in eighths."""
    if len(choices) != len(TRIM_WEIGHTS) or any(c not in (0, 1, 2, 3) for c in choices):
        raise PlantError(f"six choices of 0..3 are needed, not {choices!r}")
    a = b = 0
    for w, c in zip(TRIM_WEIGHTS, choices):
        sign = 1 if c in (0, 2) else -1
        if c < 2:
            a += sign * w
        else:
            b += sign * w
    return a, b


def choices_from_pins(selm: int, sell: int, pos: int, side: str) -> tuple[int, ...]:
    """Each segment's choice, in its own side's sense, from the logic's decoded pin words."""
    if side not in ("p", "n"):
        raise PlantError(f"side must be p or n, not {side!r}")
    out = []
    for i in range(len(TRIM_WEIGHTS)):
        m, l, plus = (selm >> i) & 1, (sell >> i) & 1, (pos >> i) & 1
        if m == l:
            raise PlantError(f"segment {i} selects {'both' if m else 'neither'} of M and L")
        if side == "n":
            plus = 1 - plus
        out.append((0 if m else 2) + (0 if plus else 1))
    return tuple(out)


def ab_from_code(ti: int, to: int) -> tuple[int, int]:
    """The segment sums of a trim code: a = ti + to on M, b = to - ti on L."""
    return ti + to, to - ti


class Plant:
    def __init__(self, curves: Curves, *, load: str | dict | None = None, offset_v: float | None = None,
                 extra_offset_v: float = 0.0, outer_compression: float = 0.0,
                 level_shift_v: dict | None = None, stuck: int | None = None, rext_open: bool = False,
                 noise: bool = True, noise_seed: int = 1):
        self.c = curves
        if isinstance(load, str):
            if load not in FAULT_LOADS:
                raise PlantError(f"unknown load case {load!r}; cases: {', '.join(FAULT_LOADS)}")
            load = FAULT_LOADS[load]
        self.load = dict(load or curves.load)
        self.offset_v, self.extra_offset_v = offset_v, extra_offset_v
        self.outer_compression = outer_compression
        self.level_shift_v = dict(level_shift_v or {})
        if stuck not in (None, 0, 1):
            raise PlantError("stuck must be None, 0 or 1")
        self.stuck, self.rext_open = stuck, rext_open
        self.noise = noise and curves.cmp_sigma_v > 0
        self.rng = np.random.default_rng(noise_seed)
        self.decisions = 0
        self._fit_pads()
        # the pads' voltages depend only on the held settings, which stay put for many decisions
        self._pads_seen: dict = {}

    @staticmethod
    def _code(code: int) -> int:
        if not 0 <= int(code) < CODES:
            raise PlantError(f"impedance code {code} out of range")
        return int(code)

    # replica
    def g_pu(self, code: int) -> float:
        v = self.c.node_a_v[self._code(code)]
        return v / ((self.c.vdd - v) * self.c.rext_ohm)

    def g_pd(self, code: int) -> float:
        v = self.c.node_b_v[self._code(code)]
        return self.g_pu(self.c.node_b_pu_code) * (self.c.vdd - v) / v

    def node_a(self, zpu: int) -> float:
        if self.rext_open:
            return self.c.vdd
        return float(self.c.node_a_v[self._code(zpu)])

    def node_b(self, zpu: int, zpd: int) -> float:
        if zpu == self.c.node_b_pu_code:
            return float(self.c.node_b_v[self._code(zpd)])
        gu, gd = self.g_pu(zpu), self.g_pd(zpd)
        return self.c.vdd * gu / (gu + gd)

    # pads
    def _fit_pads(self):
        p = self.c.pad
        ab = np.array([ab_from_code(*t) for t in p["trim"]], dtype=float)
        basis = np.column_stack([np.ones(len(ab)), ab])
        if np.linalg.matrix_rank(basis) < 3:
            self._trim_fit = False
            basis = basis[:, :1]
        else:
            self._trim_fit = True
        self._coef = {}
        for side in ("p", "n"):
            vth = np.asarray(p["v_th"][side], dtype=float)
            z = np.asarray(p["z"][side], dtype=float)
            self._coef[side] = (np.linalg.lstsq(basis, vth, rcond=None)[0],
                                np.linalg.lstsq(basis, z, rcond=None)[0])

    def thevenin(self, side: str, level: int, zpu: int, zpd: int, ab: tuple[int, int]) -> tuple[float, float]:
        """V_th and Z of one side at a level, impedance codes and trim sums (own sense)."""
        if level not in LEVELS:
            raise PlantError(f"level {level} is not one of {LEVELS}")
        k = LEVELS.index(level)
        cv, cz = self._coef[side]
        if self._trim_fit:
            x = np.array([1.0, ab[0], ab[1]])
        elif tuple(ab) == ab_from_code(*self.c.pad["trim"][0]):
            x = np.array([1.0])
        else:
            raise PlantError("the pad curves hold one trim code only, so no other trim can be answered")
        vth, z = float(x @ cv[:, k]), float(x @ cz[:, k])
        vth = self._compress(side, level, vth, x, cv)
        vth += self.level_shift_v.get(level, 0.0) * (0.5 if side == "p" else -0.5)
        vdd = self.c.vdd
        g_up, g_dn = vth / (vdd * z), (vdd - vth) / (vdd * z)
        alpha = self.g_pu(zpu) / self.g_pu(self.c.pad["zpu"])
        beta = self.g_pd(zpd) / self.g_pd(self.c.pad["zpd"])
        g_up, g_dn = alpha * g_up, beta * g_dn
        return vdd * g_up / (g_up + g_dn), 1.0 / (g_up + g_dn)

    def _compress(self, side, level, vth, x, cv):
        if not self.outer_compression or level not in (-3, 3):
            return vth
        v3, vm3 = float(x @ cv[:, 3]), float(x @ cv[:, 0])
        step = abs(v3 - vm3) / 3
        mid = 0.5 * (v3 + vm3)
        return vth - np.sign(vth - mid) * self.outer_compression * step

    def pads(self, level: int, zpu: int, zpd: int, ab_p, ab_n) -> tuple[float, float]:
        """Pad P and pad N voltages at a held level, with the load."""
        key = (level, zpu, zpd, tuple(ab_p), tuple(ab_n))
        if key not in self._pads_seen:
            self._pads_seen[key] = self._pads(level, zpu, zpd, ab_p, ab_n)
        return self._pads_seen[key]

    def _pads(self, level: int, zpu: int, zpd: int, ab_p, ab_n) -> tuple[float, float]:
        vp, zp = self.thevenin("p", level, zpu, zpd, ab_p)
        vn, zn = self.thevenin("n", level, zpu, zpd, ab_n)
        kind = self.load["kind"]
        if kind == "open":
            return vp, vn
        if kind == "to_v":
            r, v = self.load["ohm"], self.load["v"]
            return (vp * r + v * zp) / (r + zp), (vn * r + v * zn) / (r + zn)
        i = (vp - vn) / (zp + zn + self.load["ohm"])
        return vp - zp * i, vn + zn * i

    def node(self, select: int, zpu: int, zpd: int, level: int, ab_p, ab_n) -> float:
        if select == NODE_A:
            return self.node_a(zpu)
        if select == NODE_B:
            return self.node_b(zpu, zpd)
        if select in (PAD_P, PAD_N):
            return self.pads(level, zpu, zpd, ab_p, ab_n)[select - PAD_P]
        raise PlantError(f"no node {select}")

    # comparator
    def offset(self, cm: float) -> float:
        if self.offset_v is not None:
            return self.offset_v
        return float(np.interp(cm, self.c.cmp_cm_v, self.c.cmp_offset_v)) + self.extra_offset_v

    def ladder(self, code: int) -> float:
        if not 0 <= int(code) < LADDER_CODES:
            raise PlantError(f"ladder code {code} out of range")
        return float(self.c.ladder_v[int(code)])

    def decide(self, select: int, swap: int, ladder_code: int, zpu: int, zpd: int, level: int,
               ab_p=(0, 0), ab_n=(0, 0)) -> int:
        """The comparator's decision `outp` for the logic's settings at one `ckcal` rising edge."""
        self.decisions += 1
        if self.stuck is not None:
            return self.stuck
        v_node = self.node(select, zpu, zpd, level, ab_p, ab_n)
        v_ref = self.ladder(ladder_code)
        pos, neg = (v_node, v_ref) if not swap else (v_ref, v_node)
        n = self.rng.normal(0.0, self.c.cmp_sigma_v) if self.noise else 0.0
        return int(pos - neg + self.offset(0.5 * (v_node + v_ref)) + n > 0)

    def decide_pins(self, cal_sel: int, swap: int, ladder_code: int, zpu: int, zpd: int, level: int,
                    trim_p: tuple[int, int, int], trim_n: tuple[int, int, int]) -> int:
        """decide() from the logic's pins: one-hot select and each side's (selm, sell, pos) words."""
        if cal_sel not in (1, 2, 4, 8):
            raise PlantError(f"cal_sel {cal_sel:#x} is not one-hot: the comparator input floats")
        ab_p = trim_sums(choices_from_pins(*trim_p, "p"))
        ab_n = trim_sums(choices_from_pins(*trim_n, "n"))
        return self.decide(cal_sel.bit_length() - 1, swap, ladder_code, zpu, zpd, level, ab_p, ab_n)


def rlm(levels) -> float:
    """Ratio of level mismatch by the ES formula, levels in either order."""
    v = np.sort(np.asarray(levels, dtype=float))
    if v.shape != (4,) or not np.all(np.isfinite(v)):
        raise PlantError("four finite levels are needed")
    mid = 0.5 * (v[3] + v[0])
    es1 = (v[1] - mid) / (v[0] - mid)
    es2 = (v[2] - mid) / (v[3] - mid)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def resistive_curves(vdd: float = 0.7, strength: float = 1.0, corner: str = "resistive") -> Curves:
    """Stand-in curves of an ideal resistive driver, for tests of the logic before measured ones exist.

    Each unit is 3 kOhm / strength at its nominal conductance, with the code range of the unit (base
    0.645 and 63 steps of 0.0125 of nominal); the replica has 4 units against R_ext = 750 ohm; the
    ladder is exact; the comparator has no offset and 0.3 mV rms noise; each pad sees 50 ohm to vdd/2.
    """
    def g_unit(c):
        return strength * (0.645 + 0.0125 * c) / 3000.0

    codes = np.arange(CODES)
    n_r, rext = 4, 750.0
    ga = n_r * g_unit(codes)
    node_a = vdd * ga * rext / (1 + ga * rext)
    pu_b = int(np.argmin(np.abs(node_a - vdd / 2)))
    gb = n_r * g_unit(pu_b)
    node_b = vdd * gb / (gb + n_r * g_unit(codes))
    z0 = 1 / (60 * g_unit(pu_b))
    trims = [(0, 0), (16, 0), (-16, 0), (0, 16), (0, -16)]
    vth = {"p": [], "n": []}
    for ti, to in trims:
        a, b = ab_from_code(ti, to)
        row_p, row_n = [], []
        for level in LEVELS:
            m, l = ((level + 3) // 2) >> 1, ((level + 3) // 2) & 1
            for side, rows in (("p", row_p), ("n", row_n)):
                mm, ll = (m, l) if side == "p" else (1 - m, 1 - l)
                up = 56 * (2 * mm + ll) / 3 + (16 + a * (mm - 0.5) + b * (ll - 0.5)) / 8
                rows.append(vdd * up / 60)
        vth["p"].append(row_p)
        vth["n"].append(row_n)
    pad = {"zpu": pu_b, "zpd": pu_b, "trim": trims, "v_th": vth,
           "z": {s: [[z0] * 4 for _ in trims] for s in ("p", "n")}}
    return Curves(corner=corner, seed=None, vdd=vdd, ladder_v=vdd * (np.arange(LADDER_CODES) + 0.5) / 1024,
                  node_a_v=node_a, node_b_pu_code=pu_b, node_b_v=node_b, rext_ohm=rext, pad=pad,
                  load={"kind": "to_v", "ohm": 50.0, "v": vdd / 2},
                  cmp_cm_v=np.array([0.1, 0.62]), cmp_offset_v=np.array([0.0, 0.0]), cmp_sigma_v=0.3e-3,
                  notes={"kind": "resistive stand-in, not measured"})
