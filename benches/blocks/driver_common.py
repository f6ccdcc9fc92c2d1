"""Shared deck pieces of the driver's benches (benches/driver_block.py, benches/blocks/driver_tran.py).

Data enter each stream through a source, 100 ohm and a bench inverter (8-fin, on vdd_bench), so the
streams have a real source impedance; the stream's wire and the driver's inputs load it. Each pad is
terminated by 50 ohm to a bench node at vdd/2 (equivalent to 100 ohm across for the differential signal).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STREAMS = ("prem", "prel", "mainm", "mainl", "postm", "postl")
CELLS = ["ffe_decode", "predrv", "sst_unit", "sst_trim", "pad"]
# Options of the driver decks with an AC analysis: gmin stepping, not source stepping, which failed on
# their operating point at ss_cold and ff_cold (Design failures, the driver's AC operating point at the
# cold corners).
AC_OP_OPTIONS = ".options noopiter"


def netlist(path: Path) -> Path:
    """The driver netlist of the design (circuits/top/driver.tcl): every code, trim select and FFE code on
    its pins, which a bench drives (deck_head, pin_levels)."""
    args = ["tclsh", str(ROOT / "circuits/top/driver.tcl"), "-out", str(path)]
    p = subprocess.run(args, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"driver netlister failed: {p.stderr.strip()}")
    return path


def code_ports(path: Path) -> list[str]:
    return _ports(path, "* code ports, in order:")


def trim_ports(path: Path) -> list[str]:
    return _ports(path, "* trim ports, in order:")


def ffe_ports(path: Path) -> list[str]:
    """The FFE code inputs of the driver netlist (ffe_pre3..0, ffe_post4..0), or [] where it has none."""
    return _ports(path, "* ffe ports, in order:")


def ffe_pin_values(ports: list[str], pre: int, post: int) -> dict[str, int]:
    """Logic levels of the FFE code pins for `pre` units on the pre tap and `post` on the post tap."""
    if not (0 <= pre <= 10 and 0 <= post <= 18):
        raise ValueError(f"FFE codes pre {pre} (0..10) and post {post} (0..18) out of range")
    out = {}
    for pin in ports:
        m = re.fullmatch(r"ffe_(pre|post)(\d)", pin)
        if not m:
            raise ValueError(f"not an FFE code pin: {pin!r}")
        out[pin] = ((pre if m.group(1) == "pre" else post) >> int(m.group(2))) & 1
    return out


def _ports(path: Path, tag: str) -> list[str]:
    for line in Path(path).read_text().splitlines():
        if line.startswith(tag):
            return line.split(":", 1)[1].split()
    return []


def trim_pin_values(trim: dict) -> dict[str, int]:
    """Logic levels of the trim pins for {"p": (ti, to), "n": (ti, to)}; pad N's pos is inverted."""
    from pam4tx.driverdc import trim_segments
    out = {}
    for side, (ti, to) in trim.items():
        for i, c in enumerate(trim_segments(ti, to)):
            plus = (c % 2 == 0) != (side == "n")
            out[f"tselm_{side}{i}"] = int(c < 2)
            out[f"tsell_{side}{i}"] = int(c >= 2)
            out[f"tpos_{side}{i}"] = int(plus)
            out[f"tposb_{side}{i}"] = int(not plus)
    return out


def code_pin_values(ports: list[str], codes: dict[str, int]) -> dict[str, int]:
    """Logic levels of the impedance code pins (en_pu_p5, en_pu_b_p5, ...) for codes {"pu_p": c, ...}."""
    out = {}
    for c in ports:
        parts = c.split("_")
        if len(parts) not in (3, 4) or parts[0] != "en" or parts[1] not in ("pu", "pd"):
            raise ValueError(f"not an impedance code pin: {c!r}")
        comp, sb = parts[2] == "b", parts[-1]
        key = f"{parts[1]}_{sb[0]}"
        if key not in codes:
            raise ValueError(f"no code for {key}")
        v = (codes[key] >> int(sb[1:])) & 1
        out[c] = 1 - v if comp else v
    return out


def pin_levels(drv: Path, vdd: float, codes: dict[str, int], trim: dict | None = None,
               ffe: tuple[int, int] = (0, 0)) -> dict[str, float]:
    """The voltage of every control pin of the driver netlist: impedance codes {"pu_p": c, ...}, trim codes
    {"p": (ti, to), "n": (ti, to)} (neutral when None) and FFE codes (pre, post), FFE off by default."""
    levels = {**code_pin_values(code_ports(drv), codes), **ffe_pin_values(ffe_ports(drv), *ffe)}
    trims = trim_ports(drv)
    if trims:
        tv = trim_pin_values(trim or {"p": (0, 0), "n": (0, 0)})
        levels.update({c: tv[c] for c in trims})
    return {c: vdd * v for c, v in levels.items()}


def codes_from_options(opts: dict) -> tuple[dict[str, int], dict[str, tuple[int, int]]]:
    """Impedance codes {"pu_p": c, ...} and trim codes {"p": (ti, to), "n": (ti, to)} from the codes of a
    calibration or of benches/lane_codes.toml: zpu/zpd or zpu_p, zpd_p, zpu_n, zpd_n (0..63), and
    trim or trim_p, trim_n as "TI,TO" (-16..16; neutral where none is given)."""
    codes, trim = {}, {}
    for side in ("p", "n"):
        for d in ("pu", "pd"):
            v = opts.get(f"z{d}_{side}", opts.get(f"z{d}"))
            if v is None:
                raise ValueError(f"no z{d} code for side {side} in {opts}")
            if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= 63:
                raise ValueError(f"z{d} code of side {side} must be an integer 0..63, not {v!r}")
            codes[f"{d}_{side}"] = v
        t = str(opts.get(f"trim_{side}", opts.get("trim", "0,0")))
        parts = t.split(",")
        try:
            ti, to = (int(x) for x in parts)
        except ValueError:
            raise ValueError(f"trim code of side {side} must be TI,TO, not {t!r}") from None
        if len(parts) != 2 or not (-16 <= ti <= 16 and -16 <= to <= 16):
            raise ValueError(f"trim code of side {side} out of range: {t!r}")
        trim[side] = (ti, to)
    return codes, trim


def mismatched_netlist(path: Path, cells: Path, drv: Path, seed: str) -> Path:
    """One file with the cells and the driver wiring, each device shifted by the named seed."""
    from pam4tx import mismatch
    Path(path).write_text(mismatch.apply(Path(cells).read_text() + "\n" + Path(drv).read_text(), seed))
    return Path(path)


def deck_head(hdr: Path, cells: Path, drv: Path, title: str, rterm: float = 50.0,
              netlist: Path | None = None, extra: list[str] = (), pins: dict[str, float] | None = None) -> list[str]:
    """The bench around the driver; `netlist` replaces the cells and wiring (a mismatched copy). Each
    control pin's source holds its voltage in `pins` (pin_levels), 0 V where none is given."""
    from pam4tx.junction import junction_params
    codes = code_ports(drv)
    trims = trim_ports(drv)
    ffes = ffe_ports(drv)
    includes = [f".include {netlist}"] if netlist else [f".include {cells}", f".include {drv}"]
    # Code and trim pins are driven through 1 kOhm, about a register flop's output. An ideal source on
    # the gates stops the transient at its first time point, and 10 ohm made Newton take ~27 iterations
    # a point (design failures, ideal sources on the code pins).
    return [
        f"* {title}",
        f".include {hdr}", *includes, *extra,
        ".subckt bench_inv in out vddb vss",
        "* bench stand-in for the mux4 output stage (8-fin inverter on vdd_bench)",
        f"Np out in vddb vddb pmos_lvt l=20n nfin=8 {junction_params(8)}",
        f"Nn out in vss vss nmos_lvt l=20n nfin=8 {junction_params(8)}",
        ".ends bench_inv",
        "vtx vdd_tx 0 {vdd}", "vbench vdd_bench 0 {vdd}", "vterm vmid 0 {vdd/2}",
        *[f"v_{s} s_{s} 0 0\nr_{s} s_{s} i_{s} 100\nxb_{s} i_{s} {s} vdd_bench 0 bench_inv" for s in STREAMS],
        *[f"vc_{c} cs_{c} 0 {(pins or {}).get(c, 0.0):.6g}\nrc_{c} cs_{c} {c} 1k" for c in ffes + codes + trims],
        f"xdrv {' '.join(STREAMS)} padp padn {' '.join(ffes + codes + trims)} vdd_tx vdd_tx 0 driver",
        f"rlp padp vmid {rterm}", f"rln padn vmid {rterm}",
    ]


def pwl(times_values: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in times_values) + ")"


def stepped(values: list[float], hold: float, edge: float = 15e-12, changes_only: bool = False) -> str:
    """A PWL that holds values[k] over [k*hold, (k+1)*hold) with `edge` transitions (real edges).

    With changes_only, a corner is written only where the value changes, so a source that holds its
    value puts no breakpoint into the transient; one that never changes is a DC value.
    """
    if len(values) == 0 or not 0 < edge < hold:
        raise ValueError(f"stepped needs values and 0 < edge < hold, not {len(values)} values, "
                         f"edge {edge:.3g} s, hold {hold:.3g} s")
    tv = [(0.0, values[0])]
    for k in range(1, len(values)):
        if changes_only and values[k] == values[k - 1]:
            continue
        t = k * hold
        tv.append((t, values[k - 1]))
        tv.append((t + edge, values[k]))
    if changes_only and len(tv) == 1:
        return f"{values[0]:.6g}"
    return pwl(tv)


def states_deck(hdr: Path, cells: Path, drv: Path, states: list[dict], vdd: float, hold: float,
                out: str, title: str, netlist: Path | None = None, maxstep: float | None = None,
                extra: list[str] = (), ramp: bool = False, changes_only: bool = False) -> str:
    """A transient that steps through static states, each held `hold`; writes v(padp) v(padn) to out.

    A state: {"bits": {stream: 0|1}, "codes": {"pu_p": c, ...} (code pins), "trim": {"p": (ti, to),
    "n": (ti, to)} (trim pins), "ffe": (pre, post) (FFE code pins), "dvt": termination offset}. Unset
    bits are 0; codes, trims and FFE codes carry over from the previous state, the trim from neutral
    and the FFE codes from (0, 0), FFE off; the first state must give the codes; dvt defaults to 0. A state that sets FFE codes on a netlist without FFE inputs is
    refused. With changes_only, each source has breakpoints only where its value changes (see stepped).
    """
    codes = code_ports(drv)
    trims = trim_ports(drv)
    ffes = ffe_ports(drv)
    head = deck_head(hdr, cells, drv, title, netlist=netlist, extra=extra)
    n = len(states)
    src = {}
    for s in STREAMS:
        src[f"v_{s}"] = [0.0 if st.get("bits", {}).get(s, 0) else vdd for st in states]
    cur, cur_trim, cur_ffe = {}, {}, (0, 0)
    pins = {c: [] for c in ffes + codes + trims}
    for st in states:
        cur.update(st.get("codes", {}))
        cur_trim.update(st.get("trim", {}))
        if "ffe" in st:
            if not ffes:
                raise ValueError(f"{drv} has no FFE inputs to set FFE codes {st['ffe']} on")
            cur_ffe = tuple(st["ffe"])
        if cur_trim and set(cur_trim) != {"p", "n"}:
            raise ValueError("state without a trim code for both sides")
        for c, v in pin_levels(drv, vdd, cur, cur_trim or None, cur_ffe).items():
            pins[c].append(v)
    vt = [vdd / 2 + st.get("dvt", 0.0) for st in states]
    lines = []
    for line in head:
        name = line.split()[0] if line.strip() else ""
        if name.startswith("v_") and name in src:
            parts = line.split("\n")
            parts[0] = f"{name} s_{name[2:]} 0 {stepped(src[name], hold, changes_only=changes_only)}"
            line = "\n".join(parts)
        elif name.startswith("vc_"):
            parts = line.split("\n")
            parts[0] = f"{name} cs_{name[3:]} 0 {stepped(pins[name[3:]], hold, changes_only=changes_only)}"
            line = "\n".join(parts)
        elif name == "vterm":
            line = f"vterm vmid 0 {stepped(vt, hold, changes_only=changes_only)}"
        elif ramp and name in ("vtx", "vbench"):
            line = f"{line.split()[0]} {line.split()[1]} 0 PWL(0 0 50p {{vdd}})"
        lines.append(line)
    T = n * hold
    step = f" 0 {maxstep:.4g}" if maxstep else ""
    # Straight to source stepping: the plain first Newton attempt from zero hits a singular matrix,
    # and gmin stepping took 2513 iterations on the driver at tt against 1098 (the same levels to 63 nV).
    # abstol 100 pA and vntol 10 uV (the lane's) stop the "timestep too small" met at data steps with
    # a 10 ps maximum step; the levels read are mA and mV.
    tol = " abstol=1e-10 vntol=1e-5" if maxstep else ""
    # With ramp, the supplies rise from zero in 50 ps and no operating point is solved (uic): the
    # driver settles to 1 uV within 300 ps, for fewer Newton iterations than the operating point takes.
    start = " uic" if ramp else ""
    lines += [f".options noopiter gminsteps=0{tol}", ".control", "set noaskquit", f"tran 1p {T:.4g}{step}{start}",
              f"wrdata {out} v(padp) v(padn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_states(path: Path, n: int, hold: float, before: float = 3e-12):
    """(vp, vn) at the end of each held state, from the wrdata file."""
    import numpy as np
    from pam4tx import spice
    t, (vp, vn) = spice.read_wrdata(path, 2)
    if t[-1] < n * hold - 2 * before:
        raise spice.SimError(f"{path}: transient ended at {t[-1]:.3g} s, before its {n} states")
    ts = np.arange(1, n + 1) * hold - before
    return np.interp(ts, t, vp), np.interp(ts, t, vn)
