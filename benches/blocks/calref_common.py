"""Curves of the reference ladder and the impedance replica, and the deck pieces their benches share.

The driver and lane benches call ladder_taps, replica_curves and crossing_codes once per corner and
mismatch seed; the block benches (refladder_block.py, replica_block.py) build on the same decks.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from pam4tx import calref, spice  # noqa: E402

LADDER_CODES = 1024
REPLICA_CODES = 64
REXT_UNIT_OHM = 3000.0
# the code register's output, as in the driver's benches
CODE_SOURCE_OHM = 10
# straight to source stepping: the first Newton attempt from zero meets a singular matrix and gmin
# stepping takes five times as many iterations (doc/failures.md)
DC_OPTIONS = ".options klu abstol=1e-10 noopiter gminsteps=0"
FALLBACK_OPTIONS = ".options klu abstol=1e-10"
# the ladder at rest: supplies ramp from 0 in 1 ns (a 100 ps ramp stopped with "timestep too small"
# at ff_cold) and the transient runs until every tap stays within
# REST_DRIFT_V over the last REST_KEEP; gear, because trapezoidal steps ring by 25 uV near vdd. With
# the junctions the taps still moved 4.5 uV in the last 0.2 ns of 6 ns at ss_cold
RAMP = 1e-9
REST_T = 9e-9
REST_KEEP = 0.2e-9
REST_STEP = "50p"
REST_DRIFT_V = 2e-6
REST_OPTIONS = ".options klu abstol=1e-10 method=gear"


def _cells_text(cells: Path, seed: str | None) -> str:
    text = Path(cells).read_text()
    if seed is None:
        return text
    from pam4tx import mismatch
    return mismatch.apply(text, seed)


def bench_cells(workdir: Path, cells: Path, seed: str | None) -> Path:
    """The cells the deck includes: as given, or a copy with the seed's threshold shifts."""
    if seed is None:
        return Path(cells).resolve()
    out = Path(workdir) / f"cells_{seed}.spice"
    out.write_text(_cells_text(cells, seed))
    return out.resolve()


def ladder_ports() -> list[str]:
    return [f"code{i}" for i in range(9, -1, -1)] + [f"code_b{i}" for i in range(9, -1, -1)]


def replica_ports() -> list[str]:
    return ([f"en_pu{i}" for i in range(5, -1, -1)] + [f"en_pu_b{i}" for i in range(5, -1, -1)]
            + [f"en_pd{i}" for i in range(5, -1, -1)] + [f"en_pd_b{i}" for i in range(5, -1, -1)])


def code_levels(prefix: str, code: int, bits: int, vdd: float) -> dict[str, float]:
    """Pin voltages of a code word: prefix<i> high for a 1 bit, prefix_b<i> its complement."""
    if not 0 <= code < 1 << bits:
        raise ValueError(f"code {code} out of range for {bits} bits")
    out = {}
    for i in range(bits):
        b = (code >> i) & 1
        out[f"{prefix}{i}"] = vdd * b
        out[f"{prefix}_b{i}"] = vdd * (1 - b)
    return out


def code_sources(levels: dict[str, float]) -> list[str]:
    """A source and the register's output resistance on each code pin."""
    lines = []
    for pin, v in levels.items():
        lines.append(f"vc_{pin} cs_{pin} 0 {v:.6g}")
        lines.append(f"rc_{pin} cs_{pin} {pin} {CODE_SOURCE_OHM}")
    return lines


def code_alters(levels: dict[str, float]) -> list[str]:
    return [f"alter vc_{pin} dc = {v:.6g}" for pin, v in levels.items()]


def replica_nr(cells_text: str) -> int:
    """The replica's unit count, the default of its `nr` parameter in the cell."""
    line = re.search(r"^\.subckt\s+replica\b[^\n]*(?:\n\+[^\n]*)*", cells_text, re.M | re.I)
    m = re.search(r"\bnr\s*=\s*(\d+)", line.group(0), re.I) if line else None
    if not m:
        raise spice.SimError("no replica subcircuit with an nr parameter in the cells")
    return int(m.group(1))


def _printed(log: str, name: str, count: int) -> np.ndarray:
    """The values of `print name` lines in a log, in order; exactly `count` of them."""
    pat = re.compile(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
    vals = [float(v) for v in pat.findall(log)]
    if len(vals) != count:
        raise spice.SimError(f"expected {count} values of {name} in the log, found {len(vals)}")
    return np.array(vals)


def ladder_taps(workdir: Path, header: Path, cells: Path, vdd: float, seed: str | None = None,
                code: int = 512) -> np.ndarray:
    """The 1024 tap voltages of the ladder (V, code 0 first), at rest with vref on `code`.

    The taps are the string's nodes. The switch tree carries only leakage at rest, so vref equals the
    selected tap within the error that the block bench prints; it is checked here at `code` (a wrong
    tap or a broken tree fails the call).
    """
    taps, vref, _ = ladder_rest(workdir, header, cells, vdd, seed, code)
    if abs(vref - taps[code]) > 0.25 * vdd / LADDER_CODES:
        raise spice.SimError(f"vref {vref:.6f} V is not tap {code} ({taps[code]:.6f} V)")
    return taps


def ladder_rest(workdir: Path, header: Path, cells: Path, vdd: float, seed: str | None,
                code: int) -> tuple[np.ndarray, float, float]:
    """The taps, vref and the supply current of the ladder at rest on one code.

    Rest is reached by a transient from zero: an operating point of the ladder fails at ss_cold under
    both kinds of stepping (doc/failures.md).
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    net = bench_cells(workdir, cells, seed)
    ramp = f"PWL(0 0 {RAMP:.3g} {{v}})"
    lines = [f"* ladder at rest on code {code}, seed {seed}", f".include {Path(header).resolve()}",
             f".include {net}", f"vsup vdd 0 {ramp.format(v='{vdd}')}"]
    for pin, v in code_levels("code", code, 10, vdd).items():
        lines += [f"vc_{pin} cs_{pin} 0 {ramp.format(v=f'{v:.6g}')}", f"rc_{pin} cs_{pin} {pin} {CODE_SOURCE_OHM}"]
    lines += [f"xl {' '.join(ladder_ports())} vref vdd 0 refladder", REST_OPTIONS, ".control",
              f"tran 1p {REST_T:.4g} {REST_T - REST_KEEP:.4g} {REST_STEP} uic", "set wr_singlescale",
              "let isup = -i(vsup)",
              "wrdata ladder_taps.dat isup v(vref) " + " ".join(f"v(xl.t{k})" for k in range(1, LADDER_CODES)),
              ".endc", ".end"]
    deck = workdir / "ladder_taps.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice.run(deck, workdir)
    t, rows = rest_rows(workdir / "ladder_taps.dat", LADDER_CODES + 1)
    drift = np.max(np.abs(rows[-1, 1:] - rows[0, 1:]))
    if drift > REST_DRIFT_V:
        raise spice.SimError(f"ladder not at rest: taps moved {1e6 * drift:.2f} uV in the last "
                             f"{1e12 * (t[-1] - t[0]):.0f} ps")
    return np.concatenate([[0.0], rows[-1, 2:]]), float(rows[-1, 1]), float(rows[-1, 0])


def rest_rows(path: Path, ncols: int) -> tuple[np.ndarray, np.ndarray]:
    """Times and rows of a single-scale wrdata file of `ncols` signals, at least two rows."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError(f"simulation output missing: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise spice.SimError(f"simulation output garbled: {path}: {e}") from e
    if data.shape[0] < 2 or data.shape[1] != ncols + 1 or not np.all(np.isfinite(data)):
        raise spice.SimError(f"simulation output has {data.shape} values, expected {ncols} signals: {path}")
    return data[:, 0], data[:, 1:]


def replica_deck(header: Path, net: Path, vdd: float, rext_ohm: float, pu: int, pd: int, title: str,
                 options: str = DC_OPTIONS) -> list[str]:
    levels = {**code_levels("en_pu", pu, 6, vdd), **code_levels("en_pd", pd, 6, vdd)}
    return [f"* {title}", f".include {Path(header).resolve()}", f".include {net}",
            "vsup vdd 0 {vdd}", *code_sources(levels),
            f"xr {' '.join(replica_ports())} node_a node_b rext vdd 0 replica",
            "* bench resistor, 1 %", f"rext rext 0 {rext_ohm:.6g}", options]


def _sweep(workdir: Path, name: str, head: list[str], prefix: str, vdd: float, node: str) -> np.ndarray:
    """The node at each of the 64 codes on `prefix`, one operating point each.

    Source stepping finds each point in about 65 iterations; should it fail, the sweep is run again
    with gmin stepping first, which takes about five times as long.
    """
    body = [".control", "set numdgt=10"]
    for c in range(REPLICA_CODES):
        body += code_alters(code_levels(prefix, c, 6, vdd))
        body += ["op", f"print v({node})"]
    body += [".endc", ".end"]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(head + body) + "\n")
    try:
        log = spice.run(deck, workdir)
    except spice.SimError:
        head = [FALLBACK_OPTIONS if line == DC_OPTIONS else line for line in head]
        deck = workdir / f"{name}_gmin.sp"
        deck.write_text("\n".join(head + body) + "\n")
        log = spice.run(deck, workdir)
    return _printed(log, f"v({node})", REPLICA_CODES)


def replica_curves(workdir: Path, header: Path, cells: Path, vdd: float, rext_scale: float,
                   seed: str | None = None, pu_for_b: int | None = None) -> dict:
    """Node A against the pull-up code, and node B against the pull-down code at one pull-up code.

    node_b_pu_code is pu_for_b, or by default the pull-up code whose node A is nearest vdd/2.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    net = bench_cells(workdir, cells, seed)
    nr = replica_nr(net.read_text())
    rext = REXT_UNIT_OHM / nr * rext_scale
    head = replica_deck(header, net, vdd, rext, 0, 0, f"replica node A against the pull-up code, seed {seed}")
    node_a = _sweep(workdir, "replica_a", head, "en_pu", vdd, "node_a")
    pu_b = calref.nearest_code(node_a, vdd / 2) if pu_for_b is None else int(pu_for_b)
    if not 0 <= pu_b < REPLICA_CODES:
        raise ValueError(f"pull-up code for node B out of range: {pu_b}")
    head = replica_deck(header, net, vdd, rext, pu_b, 0,
                        f"replica node B against the pull-down code at pull-up {pu_b}, seed {seed}")
    node_b = _sweep(workdir, "replica_b", head, "en_pd", vdd, "node_b")
    return {"node_a_v": node_a, "node_b_pu_code": pu_b, "node_b_v": node_b, "rext_ohm": rext, "nr": nr}


def crossing_codes(curves: dict, vdd: float) -> tuple[int, int]:
    """The pull-up code where node A crosses vdd/2, and the pull-down code where node B crosses node A
    at the pull-up code that B was measured at (each the nearer code).

    B's target is node A at B's own pull-up code, as in the logic's pull-down search; with the default
    curves that code is the first crossing. Node A must rise with its code and node B fall with its.
    """
    for key in ("node_a_v", "node_b_v", "node_b_pu_code"):
        if key not in curves:
            raise ValueError(f"replica curves without {key}")
    node_a = np.asarray(curves["node_a_v"], dtype=float)
    node_b = np.asarray(curves["node_b_v"], dtype=float)
    if node_a.shape != (REPLICA_CODES,) or node_b.shape != (REPLICA_CODES,):
        raise ValueError("replica curves must hold 64 values each")
    if not node_a[-1] > node_a[0]:
        raise ValueError("node A does not rise with the pull-up code")
    if not node_b[-1] < node_b[0]:
        raise ValueError("node B does not fall with the pull-down code")
    pu = calref.nearest_code(node_a, vdd / 2)
    pu_b = int(curves["node_b_pu_code"])
    if not 0 <= pu_b < REPLICA_CODES:
        raise ValueError(f"node B's pull-up code out of range: {pu_b}")
    pd = calref.nearest_code(node_b, node_a[pu_b])
    return pu, pd
