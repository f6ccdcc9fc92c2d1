"""Decks and measurements of the comparator and the selector, shared by their benches.

The driver and lane benches call offset_curve, noise_sigma and selector_off_cap once per corner
(and mismatch seed). The comparator's decks are clocked at ckcal (125 MHz) through the logic's
inverter and the clock wire; inp comes from a pad-like node through the selector (pad P selected)
and the cin wire; the outputs drive the wires to the logic. In the offset and noise decks inn is the
reference ladder's vref at a code, its code lines driven by the logic's register stand-ins; the
command bench's decision lanes take inn from a source behind LADDER_OHM instead.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from pam4tx import comparator as cmp  # noqa: E402
from pam4tx import spice  # noqa: E402
from pam4tx.junction import junction_params  # noqa: E402

CELLS = ["comparator", "selector", "refladder"]

# The calibration decks take the ladder reduced to its selected tap (circuits/refladder_reduced.sp,
# a generated bench model of the refladder cell): its offsets, decision times and noise match the
# whole ladder's at every corner (make ladder-reduced-check) for a small part of the CPU time.
WHOLE = "refladder"
REDUCED = "refladder_reduced"
REDUCED_FILE = ROOT / "circuits" / "refladder_reduced.sp"

PERIOD = 8e-9            # ckcal = ck1g / 8
T_FIRST = 2.5e-9         # first rising edge: the supply ramps from zero and vref settles first
# first rising edge after an operating point: nothing moves before it, and every 5 ps step of the
# ladder's 2600 devices costs (0.45 ns of rest took 5 of a deck's 15 CPU-s at tt)
T_FIRST_REST = 0.2e-9
RAMP = 50e-12            # supply ramp at the start of a transient (no operating point is solved)
EDGE = 40e-12
T_INPUT = 4.5e-9         # inputs change 0.5 ns into the reset half
INPUT_RAMP = 100e-12
T_SAMPLE = 2.5e-9        # decision read 2.5 ns after the edge, before the reset half
CLOCK_OHM = 300          # output resistance of the logic's clock inverter
CONTROL_OHM = 1000       # swap and select lines: the logic's flop outputs
NODE_OHM = 25            # pad P: 50 ohm far end against the driver's 50 ohm
NODE_CAP = "150f"
LADDER_OHM = 5000        # the decision lanes' stand-in of the ladder, Thevenin, no decoupling
LADDER_CODES = 1024
CODE_OHM = 100           # edge of the logic's code register ahead of its output stage
WIRE = {"ckcal": 20.0, "swap": 20.0, "cmp_out": 20.0, "select": 20.0, "cin": 2.0, "vref": 2.0,
        "code": 20.0}

# A maximum step of 5 ps. Larger steps, or breakpoints that bound the step only around the clock
# edges, stop ngspice with "timestep too small" where the latch regenerates (doc/failures.md).
STEP_MAX = "5p"
RUN_TIMEOUT_S = 900


@dataclass
class Lane:
    """One comparator with its own input sources; `cycles` holds (inp node, inn) per cycle.

    With a ladder code, inn is the reference ladder's vref at that code and the inn values of
    `cycles` are left unused.
    """
    cycles: list[tuple[float, float]]
    swap: int = 0
    subckt: str = "comparator"
    probes: list[str] = field(default_factory=list)
    ladder_code: int | None = None
    ladder: str = REDUCED


def ladder_code(v: float, vdd: float) -> int:
    """The ladder code whose tap lies nearest v (tap k at k vdd / 1024)."""
    code = int(round(v * LADDER_CODES / vdd))
    if not 0 < code < LADDER_CODES:
        raise ValueError(f"{v:.4f} V lies outside the ladder's taps at {vdd:g} V")
    return code


def ladder_ports() -> list[str]:
    return [f"code{i}" for i in range(9, -1, -1)] + [f"code_b{i}" for i in range(9, -1, -1)]


def code_register() -> str:
    """Bench stand-in for the output stage of the logic's code register, on the bench supply."""
    return "\n".join([".subckt code_register d q vddb vss",
                      f"Np q d vddb vddb pmos_lvt l=20n nfin=2 {junction_params(2)}",
                      f"Nn q d vss vss nmos_lvt l=20n nfin=2 {junction_params(2)}",
                      ".ends code_register"])


def pin_level(code: int, pin: str) -> int:
    """1 when a ladder code pin (code<i> or code_b<i>) is high at `code`."""
    bit = (code >> int(re.search(r"\d+$", pin).group())) & 1
    return 1 - bit if pin.startswith("code_b") else bit


def ladder_lines(i: int, code: int, ladder: str = REDUCED) -> list[str]:
    """Lane i's ladder at `code`: each code pin from the register stand-in into its wire, and vref."""
    if not 0 <= code < LADDER_CODES:
        raise ValueError(f"ladder code {code} out of range")
    if ladder not in (WHOLE, REDUCED):
        raise ValueError(f"unknown ladder {ladder!r}")
    L = [f"* lane {i}: inn from the reference ladder at code {code}"]
    for pin in ladder_ports():
        # the register's stage inverts: its input is the complement of the pin
        L += [f"vr{i}_{pin} r{i}_{pin}_src 0 {0 if pin_level(code, pin) else '{vdd}'}",
              f"rr{i}_{pin} r{i}_{pin}_src r{i}_{pin} {CODE_OHM}",
              f"xr{i}_{pin} r{i}_{pin} l{i}_{pin} vdd_bench 0 code_register",
              f"cr{i}_{pin} l{i}_{pin} 0 {{{WIRE['code']}f*cap_scale}}"]
    L.append(f"xl{i} {' '.join(f'l{i}_{p}' for p in ladder_ports())} vref{i} vdd_tx 0 {ladder}"
             + (f" tap={code}" if ladder == REDUCED else ""))
    return L


def tap_node(i: int, code: int, ladder: str = REDUCED) -> str:
    """The string node of lane i's selected tap."""
    return f"xl{i}.t" if ladder == REDUCED else f"xl{i}.t{code}"


def ladder_include(ladder: str) -> str:
    return f".include {REDUCED_FILE}" if ladder == REDUCED else ""


def ladder_rest(i: int, code: int, vdd: float, ladder: str = REDUCED) -> dict[str, float]:
    """Node voltages of lane i's ladder at rest on `code`.

    Every row bus (each joined to its row's tap in the selected column), vref, the decoders' selects
    and predecodes, and the code lines; stack nodes inside the decoders start at zero and settle
    within picoseconds. The string's own 1023 taps are left out: the string is linear and needs no
    hint, and with the sparse solver of the .noise decks each held node costs a search of its row at
    every iteration (the operating point took 13.4 CPU-s with them and 3.8 without, in as many
    iterations, at tt). The reduced ladder holds its row bus, vref and the code lines.
    """
    tap = [k * vdd / LADDER_CODES for k in range(LADDER_CODES)]
    row, col = code >> 5, code & 31
    if ladder == REDUCED:
        v = {f"xl{i}.b": tap[code], f"vref{i}": tap[code]}
        v.update({f"l{i}_{pin}": vdd * pin_level(code, pin) for pin in ladder_ports()})
        return v
    v = {f"xl{i}.b{r}": tap[32 * r + col] for r in range(32)}
    v[f"vref{i}"] = tap[code]
    for tag, sel in (("c", col), ("r", row)):
        for j in range(32):
            v[f"xl{i}.{tag}{j}"] = vdd if j == sel else 0.0
            v[f"xl{i}.{tag}b{j}"] = 0.0 if j == sel else vdd
        # predecodes are active low
        for k in range(4):
            v[f"xl{i}.{tag}h{k}"] = 0.0 if k == sel >> 3 else vdd
        for m in range(8):
            v[f"xl{i}.{tag}l{m}"] = 0.0 if m == sel & 7 else vdd
    for pin in ladder_ports():
        v[f"l{i}_{pin}"] = vdd * pin_level(code, pin)
    return v


def lane_rest(i: int, lane: Lane, vdd: float) -> list[str]:
    """.ic lines that hold a ladder lane's settled nodes while the operating point is solved: the
    ladder at rest, the input side, and the comparator reset with clk low.

    The operating point of a ladder or a comparator found alone failed at ss_cold under every kind
    of stepping; with these nodes held it needs none. The nodes are released at the start of the
    transient and the comparator's tail and latch-supply nodes settle before the first edge.
    """
    v = ladder_rest(i, lane.ladder_code, vdd, lane.ladder)
    inp, inn = lane.cycles[0][0], v[f"vref{i}"]
    pos, neg = (inp, inn) if lane.swap == 0 else (inn, inp)
    v.update({f"padp{i}": inp, f"cin{i}": inp, f"xc{i}.pos": pos, f"xc{i}.neg": neg})
    high = [f"xc{i}.{n}" for n in ("clkb", "dp", "dn", "s1", "s2", "qb")] + [f"outn{i}"]
    low = [f"xc{i}.{n}" for n in ("ep", "en", "lp", "ln", "q")] + [f"outp{i}"]
    v.update({n: vdd for n in high})
    v.update({n: 0.0 for n in low})
    return node_lines(".ic", v)


def node_lines(card: str, values: dict[str, float]) -> list[str]:
    """`.ic` or `.nodeset` lines of 16 nodes each."""
    names = list(values)
    return [card + " " + " ".join(f"v({n})={values[n]:.6g}" for n in names[k:k + 16])
            for k in range(0, len(names), 16)]


def subckt_text(cells_text: str, name: str) -> str:
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", cells_text, re.M | re.S | re.I)
    if not m:
        raise spice.SimError(f"subcircuit {name} missing from the cells")
    return m.group(0)


def variant(cells_text: str, name: str, shifts: dict[str, float]) -> str:
    """A copy of the comparator named `name` with delvtrand (V) on the devices named in `shifts`."""
    text = subckt_text(cells_text, "comparator")
    text = re.sub(r"^\.subckt\s+comparator\b", f".subckt {name}", text, flags=re.M | re.I)
    for dev, dv in shifts.items():
        text, n = re.subn(rf"^({dev}\s[^\n;]*?)(\s*;[^\n]*)?$", rf"\1 delvtrand={dv:.6g}\2", text,
                          flags=re.M)
        if n != 1:
            raise spice.SimError(f"device {dev} not found once in the comparator")
    return text


def seeded_cells(cells: Path, seed: str | None) -> str:
    """The cells text, with the seed's threshold shifts when a seed is given."""
    text = Path(cells).read_text()
    if seed is None:
        return text
    try:
        from pam4tx import mismatch
    except ImportError as e:
        raise spice.SimError("a mismatch seed was asked for, but pam4tx.mismatch is missing") from e
    # mismatch.apply appends the shift at the end of a line, so an inline comment would swallow it
    text = re.sub(r"[ \t]*;[^\n]*", "", text)
    return mismatch.apply(text, seed)


def without_shifts(text: str, name: str) -> str:
    """The cells text with the threshold shifts (delvtrand) taken off one subcircuit's devices."""
    out, inside = [], False
    for line in text.splitlines():
        head = line.split()[:2]
        if len(head) == 2 and head[0].lower() == ".subckt":
            inside = head[1].lower() == name
        elif inside and line.lower().startswith(".ends"):
            inside = False
        elif inside:
            line = re.sub(r"\s*delvtrand\s*=\s*\S+", "", line)
        out.append(line)
    return "\n".join(out) + "\n"


def _pwl(values: list[float], t_first: float = T_FIRST) -> str:
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t0 = t_first + (k - 1) * PERIOD + T_INPUT
        pts += [(t0, values[k - 1]), (t0 + INPUT_RAMP, values[k])]
    return "PWL(" + " ".join(f"{t:.6e} {v:.7f}" for t, v in pts) + ")"


def deck_lines(header: Path, cells: Path, vdd: float, lanes: list[Lane], extra_cells: str = "",
               probes: list[str] | None = None) -> tuple[list[str], list[str]]:
    """Deck lines and the wrdata vectors: clock, then outp and outn of each lane, then probes.

    Decks of ladder lanes start from an operating point (see start_time); every lane of a deck must
    then take inn from a ladder.
    """
    n = len(lanes[0].cycles)
    if any(len(l.cycles) != n for l in lanes):
        raise ValueError("every lane needs the same number of cycles")
    rest = at_rest(lanes)
    t_first = start_time(lanes)
    L = [f"* comparator deck ({len(lanes)} lanes, {n} cycles)", f".include {header}",
         f".include {cells}", extra_cells,
         *sorted({ladder_include(l.ladder) for l in lanes if l.ladder_code is not None} - {""}),
         # abstol and vntol as in benches/timing.py: at the default 1 pA ngspice crawls where
         # devices settle at Vds = 0 (doc/failures.md)
         ".option abstol=1e-10 vntol=1e-5"]
    if rest:
        # klu takes a third less CPU than the default solver with the ladder's 2600 devices.
        # rshunt (1 TOhm on every node, a few uV on the taps) keeps the nodes between off devices
        # in the ladder's decoders from leaving the operating point singular: without it the
        # operating point at ss_cold needed gmin stepping. With a seed's threshold shifts on the
        # ladder it still fails, so the seeds' curves take the ladder's shift without mismatch
        # (offset_curve)
        L += [".option klu rshunt=1e12", code_register(),
              "vtx vdd_tx 0 {vdd}", "vbench vdd_bench 0 {vdd}", "vmid vmid 0 {vdd/2}"]
    else:
        # the latches have no operating point to trust (at ss_cold every stepping failed): the
        # transient starts from zero (uic) with the supplies ramped, as the serialiser's decks do
        L += [f"vtx vdd_tx 0 PWL(0 0 {RAMP:.3e} {{vdd}})", f"vbench vdd_bench 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
              f"vmid vmid 0 PWL(0 0 {RAMP:.3e} {{vdd/2}})"]
    L += ["* ckcal: the logic's clock inverter as an edge behind its output resistance, the wire",
          f"vck ck_src 0 PULSE(0 {{vdd}} {t_first - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
          f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
          f"rck ck_src ckcal {CLOCK_OHM}",
          f"cckw ckcal 0 {{{WIRE['ckcal']}f*cap_scale}}",
          "* select lines: pad P",
          f"vsel_on sel_on_src 0 {{vdd}}", f"rsel_on sel_on_src sel_on {CONTROL_OHM}",
          f"vsel_off sel_off_src 0 0", f"rsel_off sel_off_src sel_off {CONTROL_OHM}",
          f"csel_on sel_on 0 {{{WIRE['select']}f*cap_scale}}",
          f"csel_off sel_off 0 {{{WIRE['select']}f*cap_scale}}"]
    for i, lane in enumerate(lanes):
        L += [f"* lane {i}: swap {lane.swap}, {lane.subckt}",
              f"vsw{i} sw{i}_src 0 {'{vdd}' if lane.swap else 0}",
              f"rsw{i} sw{i}_src swap{i} {CONTROL_OHM}",
              f"vswb{i} swb{i}_src 0 {0 if lane.swap else '{vdd}'}",
              f"rswb{i} swb{i}_src swap_b{i} {CONTROL_OHM}",
              f"csw{i} swap{i} 0 {{{WIRE['swap']}f*cap_scale}}",
              f"cswb{i} swap_b{i} 0 {{{WIRE['swap']}f*cap_scale}}",
              f"vnode{i} node{i}_src 0 {_pwl([c[0] for c in lane.cycles], t_first)}",
              f"rnode{i} node{i}_src padp{i} {NODE_OHM}",
              f"cnode{i} padp{i} 0 {{{NODE_CAP}*cap_scale}}",
              f"xsel{i} vmid vmid padp{i} vmid sel_off sel_on sel_off sel_off "
              f"sel_on sel_off sel_on sel_on cin{i} vdd_tx 0 selector",
              f"ccin{i} cin{i} 0 {{{WIRE['cin']}f*cap_scale}}",
              *(ladder_lines(i, lane.ladder_code, lane.ladder) if rest else
                [f"vlad{i} lad{i}_src 0 {_pwl([c[1] for c in lane.cycles], t_first)}",
                 f"rlad{i} lad{i}_src vref{i} {LADDER_OHM}"]),
              f"cvref{i} vref{i} 0 {{{WIRE['vref']}f*cap_scale}}",
              f"xc{i} cin{i} vref{i} swap{i} swap_b{i} ckcal outp{i} outn{i} vdd_tx 0 {lane.subckt}",
              f"cop{i} outp{i} 0 {{{WIRE['cmp_out']}f*cap_scale}}",
              f"con{i} outn{i} 0 {{{WIRE['cmp_out']}f*cap_scale}}",
              *(lane_rest(i, lane, vdd) if rest else [f".ic v(xc{i}.q)=0 v(xc{i}.qb)={vdd:g}"])]
    vectors = ["v(ckcal)"]
    for i in range(len(lanes)):
        vectors += [f"v(outp{i})", f"v(outn{i})"]
    vectors += probes or []
    return L, vectors


def at_rest(lanes: list[Lane]) -> bool:
    """True for a deck of ladder lanes, which starts from an operating point."""
    ladders = [l.ladder_code is not None for l in lanes]
    if any(ladders) and not all(ladders):
        raise ValueError("a deck takes inn from ladders on every lane or on none")
    return all(ladders)


def start_time(lanes: list[Lane]) -> float:
    """The first rising edge of ckcal: after the supply ramp, or soon after an operating point."""
    return T_FIRST_REST if at_rest(lanes) else T_FIRST


def sample_times(ncycles: int, t_first: float = T_FIRST) -> list[float]:
    return [t_first + k * PERIOD + T_SAMPLE for k in range(ncycles)]


def edge_times(ncycles: int, t_first: float = T_FIRST) -> list[float]:
    """Times just before each rising edge of ckcal."""
    return [t_first + k * PERIOD - 100e-12 for k in range(ncycles)]


@dataclass
class Result:
    t: np.ndarray
    clk: np.ndarray
    outp: list[np.ndarray]
    outn: list[np.ndarray]
    probes: list[np.ndarray]
    probe_names: list[str]
    decisions: list[list[int]]
    log: str
    t_first: float = T_FIRST


def decision_stops(vdd: float) -> list[str]:
    """ngspice breakpoints that end a deck of one lane and one decision once the decision is final
    either way (pam4tx.comparator.final_decision)."""
    high, latched, low = cmp.FINAL_OUT * vdd, cmp.FINAL_LATCH * vdd, (1 - cmp.FINAL_OUT) * vdd
    # gate on the clock, not on time: a time condition puts a breakpoint into the transient, which
    # moves its steps after the edge and with them the noise's integration points
    return [f"stop when ckcal > {vdd / 2:.6f} when {up} > {high:.6f} when {down} < {low:.6f} "
            f"when xc0.{latch_up} > {latched:.6f} when xc0.{latch_down} < {low:.6f}"
            for up, down, latch_up, latch_down in (("outp0", "outn0", "lp", "ln"),
                                                   ("outn0", "outp0", "ln", "lp"))]


def all_decided_probe(nlanes: int, vdd: float) -> tuple[list[str], list[str]]:
    """Deck lines and the ngspice breakpoint that end a deck of several lanes and one decision once
    every lane's decision is final either way (pam4tx.comparator.final_decision).

    ngspice's breakpoints can only AND their conditions, so a behavioural source holds the product of
    the lanes' final flags on a node of its own. It drives nothing, and its 1 nV full scale stays below
    vntol, so it never holds back Newton's convergence nor moves a time step.
    """
    high, latched, low = cmp.FINAL_OUT * vdd, cmp.FINAL_LATCH * vdd, (1 - cmp.FINAL_OUT) * vdd
    flags = []
    for i in range(nlanes):
        sides = []
        for up, down, latch_up, latch_down in ((f"outp{i}", f"outn{i}", "lp", "ln"),
                                               (f"outn{i}", f"outp{i}", "ln", "lp")):
            sides.append(f"u(v({up})-{high:.6f})*u({low:.6f}-v({down}))"
                         f"*u(v(xc{i}.{latch_up})-{latched:.6f})*u({low:.6f}-v(xc{i}.{latch_down}))")
        flags.append(f"({sides[0]}+{sides[1]})")
    lines = ["* every lane's decision final: a flag for the breakpoint, loading nothing",
             f"bdecided decided 0 v=1e-9*{'*'.join(flags)}"]
    return lines, [f"stop when ckcal > {vdd / 2:.6f} when decided > 0.5e-9"]


def stopped_on_decision(log: str) -> bool:
    """True when ngspice ended the transient on a breakpoint of decision_stops; fails on an
    interruption without one."""
    low = log.lower()
    met = low.count("condition met: stop")
    interrupted = low.count("simulation interrupted")
    if interrupted > met or met > 1:
        raise spice.SimError("the transient was interrupted without its decision")
    return met == 1


def run_lanes(workdir: Path, name: str, header: Path, cells: Path, vdd: float, lanes: list[Lane],
              extra_cells: str = "", probes: list[str] | None = None,
              stop_at_decision: bool = False) -> Result:
    """Run the lanes in one transient; decisions of every lane and cycle (fails on any undecided).

    With stop_at_decision, a deck of one decision a lane ends once every latch has decided, and
    the decision that the logic reads at the sample time is read from the record's end.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    n = len(lanes[0].cycles)
    if stop_at_decision and n != 1:
        raise ValueError("only a deck of one decision a lane stops at its decisions")
    latch = [f"v(xc{i}.{side})" for i in range(len(lanes)) for side in ("lp", "ln")] if stop_at_decision else []
    L, vectors = deck_lines(Path(header).resolve(), Path(cells).resolve(), vdd, lanes, extra_cells,
                            list(probes or []) + latch)
    t_first = start_time(lanes)
    t_stop = t_first + (n - 1) * PERIOD + T_SAMPLE + 0.2e-9
    stops = []
    if stop_at_decision and len(lanes) == 1:
        stops = decision_stops(vdd)
    elif stop_at_decision:
        probe, stops = all_decided_probe(len(lanes), vdd)
        L += probe
    L += [".control", *stops, f"tran 1p {t_stop:.6e} 0 {STEP_MAX}" + ("" if at_rest(lanes) else " uic"),
          f"wrdata {name}.dat " + " ".join(vectors), "quit", ".endc", ".end"]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(L) + "\n")
    # ngspice reports a breakpoint as an interrupted simulation: stopped_on_decision checks it
    log = spice.run(deck, workdir, timeout_s=RUN_TIMEOUT_S,
                    may_fail=("tran simulation interrupted",) if stops else ())
    stopped = stopped_on_decision(log)
    t, ys = spice.read_wrdata(workdir / f"{name}.dat", ncols=len(vectors))
    if t[-1] < t_stop * 0.999 and not stopped:
        raise spice.SimError(f"{name}: the transient stopped at {t[-1]:.4g} s of {t_stop:.4g} s")
    clk = ys[0]
    outp = ys[1:1 + 2 * len(lanes):2]
    outn = ys[2:2 + 2 * len(lanes):2]
    probed = ys[1 + 2 * len(lanes):len(ys) - len(latch)]
    dec = []
    for i in range(len(lanes)):
        try:
            if stop_at_decision:
                k = len(ys) - len(latch) + 2 * i
                dec.append([cmp.final_decision(t, outp[i], outn[i], ys[k], ys[k + 1],
                                               sample_times(1, t_first)[0], t_first, vdd)])
            else:
                dec.append(cmp.decisions(t, outp[i], outn[i], sample_times(n, t_first), vdd))
        except cmp.ComparatorError as e:
            raise cmp.ComparatorError(f"{name}, lane {i}: {e}") from e
    return Result(t, clk, outp, outn, probed, list(probes or []), dec, log, t_first)


def preamp_difference(res: Result, lane: int, vdd: float) -> list[float]:
    """V(dp) - V(dn) of a lane where the mean of the two crosses 0.85 vdd after each edge.

    The preamplifier's integrated difference, linear in the input; it leaves out the latch, so it
    only places the first guess of a search. Needs the probes of probe_names(lane).
    """
    i = res.probe_names.index(f"v(xc{lane}.dp)")
    dp, dn = res.probes[i], res.probes[i + 1]
    out = []
    for e in edge_times(len(res.decisions[lane]), res.t_first):
        tc = cmp.crossing(res.t, 0.5 * (dp + dn), 0.85 * vdd, e, rising=False)
        if np.isnan(tc):
            raise cmp.ComparatorError(f"lane {lane}: the d nodes did not fall after {e:.4g} s")
        out.append(float(np.interp(tc, res.t, dp - dn)))
    return out


def search_trips(workdir: Path, name: str, header: Path, cells: Path, vdd: float,
                 specs: list[tuple[str, int, float, str]], extra_cells: str = "",
                 reach: float = 0.09, resolution: float = 0.25e-3, max_rounds: int = 14,
                 resolutions: list[float] | None = None,
                 stop_at_decision: bool = False) -> list[tuple[float, float]]:
    """Brackets (V, on vd = inp - inn) of the trip points of several comparators, side by side.

    specs: (subckt, swap, anchor, placement) for each lane (placement as in `levels`).
    Round 0 decides at -reach and +reach. Each later round is a run of one decision a lane, which
    halves the lane's bracket; the first one splits it at the zero of the preamplifier's d-node
    difference, on a line through the two decisions of round 0 (that guess leaves out the latch's
    own offset). A lane sits out once its bracket is within `resolution` (or its own in
    `resolutions`). With stop_at_decision, the runs after round 0 end once every lane has decided.
    Fails when a trip point lies beyond +-reach, the decisions are not monotonic or the rounds run out.
    """
    known: list[list[tuple[float, int]]] = [[] for _ in specs]
    guesses = [None] * len(specs)
    res_of = list(resolutions) if resolutions is not None else [resolution] * len(specs)
    for r in range(1 + max_rounds):
        todo, inputs = [], []
        for i, (sub, swap, anchor, mode) in enumerate(specs):
            if r == 0:
                ins = [-reach, reach]
            else:
                lo, hi = _bracket(known[i], swap)
                if hi - lo <= res_of[i] * (1 + 1e-9):
                    continue
                split = 0.5 * (lo + hi)
                if r == 1 and guesses[i] is not None:
                    split = min(max(guesses[i], lo + 0.1 * (hi - lo)), hi - 0.1 * (hi - lo))
                ins = [split]
            todo.append(i)
            inputs.append(ins)
        if not todo:
            break
        lanes = [Lane([levels(vd, specs[i][2], specs[i][3]) for vd in ins], specs[i][1], specs[i][0])
                 for i, ins in zip(todo, inputs)]
        probes = [f"v(xc{k}.{n})" for k in range(len(lanes)) for n in ("dp", "dn")] if r == 0 else []
        res = run_lanes(workdir, f"{name}_r{r}", header, cells, vdd, lanes, extra_cells, probes,
                        stop_at_decision=stop_at_decision and r > 0)
        for k, (i, ins) in enumerate(zip(todo, inputs)):
            known[i] += list(zip(ins, res.decisions[k]))
            _bracket(known[i], specs[i][1])
            if r == 0:
                d0, d1 = preamp_difference(res, k, vdd)
                if d0 != d1:
                    guesses[i] = ins[0] + (ins[1] - ins[0]) * d0 / (d0 - d1)
    brackets = [_bracket(k, spec[1]) for k, spec in zip(known, specs)]
    wide = [i for i, (lo, hi) in enumerate(brackets) if hi - lo > res_of[i] * (1 + 1e-9)]
    if wide:
        raise cmp.ComparatorError(f"{name}: lanes {wide} not resolved in {max_rounds} rounds")
    return brackets


def ladder_decision(workdir: Path, name: str, header: Path, cells: Path, vdd: float, code: int,
                    vd: float, swap: int = 0, ladder: str = REDUCED) -> tuple[int, float]:
    """One decision with inn on the ladder at `code` and inp at vd above its nominal tap.

    Returns the decision and vd against the tap as the deck measured it just before the edge.
    """
    tap = code * vdd / LADDER_CODES
    lane = Lane([(tap + vd, tap)], swap, ladder_code=code, ladder=ladder)
    res = run_lanes(workdir, name, header, cells, vdd, [lane], probes=[f"v({tap_node(0, code, ladder)})"],
                    stop_at_decision=True)
    measured = float(np.interp(edge_times(1, res.t_first)[0], res.t, res.probes[0]))
    return res.decisions[0][0], tap + vd - measured


def ladder_bracket(workdir: Path, name: str, header: Path, cells: Path, vdd: float, code: int,
                   start: float, width: float, max_decks: int = 12,
                   ladder: str = REDUCED) -> tuple[float, float, float]:
    """A bracket `width` wide (V, on vd against the measured tap) of the trip point on the ladder.

    The first two decisions sit width/2 either side of `start`; while every decision falls on one
    side, the next one steps a further `width` outward. Each decision is a deck of its own, from an
    operating point. Returns the bracket and the tap voltage the decks measured.
    """
    tap = code * vdd / LADDER_CODES
    known: list[tuple[float, int]] = []
    tried: list[float] = []
    measured = []
    todo = [start - width / 2, start + width / 2]
    for k in range(max_decks):
        x = todo.pop(0)
        d, vd = ladder_decision(workdir, f"{name}_{k}", header, cells, vdd, code, x, ladder=ladder)
        known.append((vd, d))
        tried.append(x)
        measured.append(tap + x - vd)
        if todo:
            continue
        if len({dec for _, dec in known}) > 1:
            lo, hi = _bracket(known, 0)
            return lo, hi, float(np.mean(measured))
        todo.append(max(tried) + width if known[0][1] == 0 else min(tried) - width)
    raise cmp.ComparatorError(f"{name}: no trip point within {max_decks} decisions on the ladder")


def _bracket(points: list[tuple[float, int]], swap: int) -> tuple[float, float]:
    xs, ds = zip(*points)
    return cmp.trip_bracket(list(xs), list(ds), 1 if swap == 0 else -1)


def levels(vd: float, anchor: float, mode: str) -> tuple[float, float]:
    """(inp, inn) with inp - inn = vd, placed by `mode` around anchor."""
    if mode == "cm":
        return anchor + vd / 2, anchor - vd / 2
    if mode == "low":
        return (anchor + vd, anchor) if vd >= 0 else (anchor, anchor - vd)
    if mode == "high":
        return (anchor, anchor - vd) if vd >= 0 else (anchor + vd, anchor)
    if mode == "fixed":
        return anchor + vd, anchor
    raise ValueError(f"unknown placement {mode!r}")


NOISE_CMS = (0.10, 0.36, 0.62)


def noise_copy(cells_text: str) -> str:
    """The comparator with its d and e nodes brought out, for the frozen .noise run."""
    text = subckt_text(cells_text, "comparator")
    return re.sub(r"^\.subckt\s+comparator\s+(.*?)\s+vdd\s+vss",
                  r".subckt comparator_frozen \1 dp dn ep en vdd vss", text, count=1,
                  flags=re.M | re.I)


def integration_points(workdir: Path, header: Path, cells: Path, vdd: float,
                       cms=NOISE_CMS, ladder: str = REDUCED) -> list[dict]:
    """At each common mode, from one clocked decision on +1 mV against the ladder's tap nearest it
    (a deck each): the integration time (clock edge to the latch taking 10 % of vdd between its
    sides) and the d and e node voltages half way through it, where the d nodes have fallen half
    way to their value at the decision."""
    out = []
    for cm in cms:
        code = ladder_code(cm, vdd)
        tap = code * vdd / LADDER_CODES
        probes = [f"v(xc0.{n})" for n in ("dp", "dn", "ep", "en", "lp", "ln")]
        res = run_lanes(workdir, f"noise_tran_{cm:.2f}", header, cells, vdd,
                        [Lane([(tap + 1e-3, tap)], ladder_code=code, ladder=ladder)], probes=probes,
                        stop_at_decision=True)
        tc = cmp.crossing(res.t, res.clk, vdd / 2, edge_times(1, res.t_first)[0], rising=True)
        dp, dn, ep, en, lp, ln = res.probes
        tr = cmp.crossing(res.t, np.abs(lp - ln), 0.1 * vdd, tc, rising=True)
        if np.isnan(tr):
            raise cmp.ComparatorError(f"noise: no decision at {cm} V")
        d_mean = 0.5 * (dp + dn)
        v_rel = float(np.interp(tr, res.t, d_mean))
        tm = cmp.crossing(res.t, d_mean, 0.5 * (vdd + v_rel), tc, rising=False)
        out.append({"cm": cm, "code": code, "tap": tap, "t_int": tr - tc, "v_d": 0.5 * (vdd + v_rel),
                    "v_e": float(np.interp(tm, res.t, 0.5 * (ep + en)))})
    return out


def frozen_noise(workdir: Path, header: Path, cells: Path, vdd: float, point: dict,
                 tag: str, ladder: str = REDUCED) -> tuple[np.ndarray, np.ndarray]:
    """Input-referred noise density (V/sqrt(Hz)) of the comparator frozen at the decision instant.

    clk is held high, the d and e nodes are held at their voltages at that instant through 1 MH
    (a DC path that is open at the frequencies of interest), and the inputs see the bench's
    source network: the pad-like node through the selector, and the ladder at the point's code.
    The frozen latches need gmin stepping for their operating point, which took 1.5 minutes with
    the ladder's 2600 devices in the deck, so the operating point is first found with the ladder's
    stand-in at the tap's voltage and given to the ladder's deck as .nodeset hints.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cm, tap = point["cm"], point["tap"]
    head = [f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}",
            noise_copy(Path(cells).read_text()),
            "vtx vdd_tx 0 {vdd}", "vmid vmid 0 {vdd/2}",
            "vck ckcal 0 {vdd}", "vsw swap 0 0", "vswb swap_b 0 {vdd}",
            "vsel_on sel_on 0 {vdd}", "vsel_off sel_off 0 0",
            f"vnode node_src 0 dc {tap:.6f} ac 1",
            f"rnode node_src padp {NODE_OHM}", f"cnode padp 0 {{{NODE_CAP}*cap_scale}}",
            "xsel vmid vmid padp vmid sel_off sel_on sel_off sel_off sel_on sel_off sel_on sel_on "
            "cin vdd_tx 0 selector",
            f"ccin cin 0 {{{WIRE['cin']}f*cap_scale}}",
            f"cvref vref0 0 {{{WIRE['vref']}f*cap_scale}}",
            "xc cin vref0 swap swap_b ckcal outp outn dp dn ep en vdd_tx 0 comparator_frozen",
            f"cop outp 0 {{{WIRE['cmp_out']}f*cap_scale}}", f"con outn 0 {{{WIRE['cmp_out']}f*cap_scale}}",
            f"vbd bd 0 {point['v_d']:.6f}", f"vbe be 0 {point['v_e']:.6f}",
            "lbdp dp bd 1e6", "lbdn dn bd 1e6", "lbep ep be 1e6", "lben en be 1e6"]
    hint = [f"* frozen comparator at {cm} V, operating point on the ladder's stand-in", *head,
            ".options sparse", f"vlad lad_src 0 {tap:.6f}", f"rlad lad_src vref0 {LADDER_OHM}",
            ".control", "set numdgt=10", "op", "print all", "quit", ".endc", ".end"]
    deck = workdir / f"noise_hint_{tag}.sp"
    deck.write_text("\n".join(hint) + "\n")
    log = spice.run(deck, workdir, timeout_s=RUN_TIMEOUT_S)
    found = {k: v for k, v in spice.meas_values(log).items() if k.startswith(("xc.", "xsel.", "cin", "padp"))}
    if not any(k.startswith("xc.") for k in found):
        raise spice.SimError(f"no operating point of the frozen comparator printed: {deck}")
    L = [f"* frozen comparator for .noise at {cm} V", *head,
         # klu breaks .noise; rshunt as in the ladder's transient decks
         ".options sparse rshunt=1e12",
         ladder_include(ladder), code_register(), "vbench vdd_bench 0 {vdd}",
         *ladder_lines(0, point["code"], ladder),
         *node_lines(".nodeset", {**ladder_rest(0, point["code"], vdd, ladder), **found}),
         ".control", "noise v(dp,dn) vnode dec 20 1e6 1e12", "setplot noise1",
         f"wrdata noise_{tag}.dat inoise_spectrum", "quit", ".endc", ".end"]
    deck = workdir / f"noise_{tag}.sp"
    deck.write_text("\n".join(L) + "\n")
    spice.run(deck, workdir, timeout_s=RUN_TIMEOUT_S)
    f, (s,) = spice.read_wrdata(workdir / f"noise_{tag}.dat", ncols=1)
    return f, s


def noise_sigma(workdir: Path, header: Path, cells: Path, vdd: float, detail: bool = False,
                ladder: str = REDUCED):
    """Input-referred rms noise of one decision (V), the largest over NOISE_CMS.

    The decision integrates the frozen input-referred density over the integration time T:
    sigma^2 = S / (2 T), S the density's mean square from 10 MHz to 1 / (2 pi T). With detail,
    also each common mode's figures.
    """
    rows = []
    for p in integration_points(workdir, header, cells, vdd, ladder=ladder):
        f, s = frozen_noise(workdir, header, cells, vdd, p, f"{p['cm']:.2f}", ladder)
        rows.append({**p, "sigma": cmp.integrated_noise(f, s, p["t_int"]),
                     "density_1g": float(np.interp(1e9, f, s))})
    worst = max(r["sigma"] for r in rows)
    return (worst, rows) if detail else worst


# the hand-over of the n and p input pairs lies between 0.28 and 0.36 V (ss_cold with mismatch), so
# the curve is denser there: the plant draws straight lines between its points
OFFSET_CMS = (0.10, 0.23, 0.26, 0.30, 0.33, 0.36, 0.49, 0.62)


def offset_curve(workdir: Path, header: Path, cells: Path, vdd: float, seed: str | None = None,
                 cms=OFFSET_CMS, resolution: float = 0.5e-3, ladder_shift: list[float] | None = None,
                 detail: bool = False, ladder: str = REDUCED, stop_at_decision: bool = False):
    """Input-referred offset (V) against common mode (V) with inn on the reference ladder, sign as
    in doc/calibration.md.

    Each point holds the ladder at the code whose tap lies nearest its common mode and moves inp,
    swap = 0, Vos = -trip. A search on the ladder's stand-in (a source at the tap's nominal voltage
    behind LADDER_OHM) brackets the trip to resolution / 2 first. Without `ladder_shift`, two or
    more decisions on the ladder itself then bracket it to `resolution`, starting from that
    bracket's middle; with it (V for each point, from a run without `ladder_shift` at the same
    corner), the stand-in's trip plus that shift is taken. The common mode returned is that of the
    inputs at the trip point. With a seed, the cells carry that seed's threshold shifts
    (pam4tx.mismatch), except the ladder's in its decks: with them its operating point failed, and
    they move its taps only through leakage. With detail, also each point's stand-in trip, ladder
    bracket, tap and shift. stop_at_decision ends the stand-in's runs once every lane has decided
    (search_trips). Fails on any failed simulation or unresolved trip point.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if ladder_shift is not None and len(ladder_shift) != len(cms):
        raise ValueError(f"{len(ladder_shift)} ladder shifts for {len(cms)} points")
    text = seeded_cells(cells, seed)
    tag = seed or "nominal"
    net = workdir / f"cells_{tag}.spice"
    net.write_text(text)
    codes = [ladder_code(cm, vdd) for cm in cms]
    taps = [c * vdd / LADDER_CODES for c in codes]
    specs = [("comparator", 0, tap, "fixed") for tap in taps]
    standin = search_trips(workdir, f"offset_{tag}", header, net, vdd, specs, reach=0.07,
                           resolution=resolution / 2, stop_at_decision=stop_at_decision)
    ladder_net = net
    if seed is not None and ladder_shift is None:
        ladder_net = workdir / f"cells_{tag}_ladder.spice"
        ladder_net.write_text(without_shifts(text, "refladder"))
    rows = []
    for k, (code, tap, (lo, hi)) in enumerate(zip(codes, taps, standin)):
        row = {"code": code, "standin_trip": 0.5 * (lo + hi)}
        if ladder_shift is None:
            l_lo, l_hi, measured = ladder_bracket(workdir, f"ladder_{tag}_{code}", header, ladder_net, vdd,
                                                  code, row["standin_trip"], resolution, ladder=ladder)
            row.update({"trip": 0.5 * (l_lo + l_hi), "ladder_bracket": (l_lo, l_hi), "tap": measured})
            row["shift"] = row["trip"] - row["standin_trip"]
        else:
            row.update({"trip": row["standin_trip"] + ladder_shift[k], "tap": tap, "shift": ladder_shift[k]})
        rows.append(row)
    cm_out = [r["tap"] + r["trip"] / 2 for r in rows]
    if np.any(np.diff(cm_out) <= 0):
        raise cmp.ComparatorError("common modes at the trip points do not rise: "
                                  + " ".join(f"{1e3 * x:.2f}" for x in cm_out) + " mV")
    offsets = [cmp.offset_from_trip(r["trip"], 0) for r in rows]
    return (cm_out, offsets, rows) if detail else (cm_out, offsets)


def selector_deck(header: Path, cells: Path, selected: int | None) -> list[str]:
    """The selector with its select lines (one-hot, or all low) behind the logic's outputs and
    their wires, cin loaded by the wire and a comparator input."""
    L = [f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}",
         ".option abstol=1e-10 vntol=1e-5 noopiter", "vtx vdd_tx 0 {vdd}"]
    for k in range(4):
        on = selected == k
        L += [f"vs{k} s{k}_src 0 {'{vdd}' if on else 0}", f"rs{k} s{k}_src s{k} {CONTROL_OHM}",
              f"cs{k} s{k} 0 {{{WIRE['select']}f*cap_scale}}",
              f"vsb{k} sb{k}_src 0 {0 if on else '{vdd}'}", f"rsb{k} sb{k}_src s_b{k} {CONTROL_OHM}",
              f"csb{k} s_b{k} 0 {{{WIRE['select']}f*cap_scale}}"]
    L += ["xsel node_a node_b padp padn s3 s2 s1 s0 s_b3 s_b2 s_b1 s_b0 cin vdd_tx 0 selector",
          f"ccin cin 0 {{{WIRE['cin']}f*cap_scale}}",
          "vlad vref 0 {vdd/2}", "vsw swap 0 0", "vswb swap_b 0 {vdd}", "vck ckcal 0 0",
          "xc cin vref swap swap_b ckcal outp outn vdd_tx 0 comparator",
          f"cop outp 0 {{{WIRE['cmp_out']}f*cap_scale}}",
          f"con outn 0 {{{WIRE['cmp_out']}f*cap_scale}}"]
    return L


PAD_NODES = ("padp", "padn")


def selector_off_cap(workdir: Path, header: Path, cells: Path, vdd: float,
                     freqs=(1e9, 8e9), detail: bool = False):
    """Capacitance (F) the selector puts on each pad in mission mode (every select low).

    Each pad in turn is driven by an AC source at vdd/2 (the other nodes held at vdd/2); the
    capacitance is Im(I) / (2 pi f V), its wire included. Returns the largest over both pads and
    `freqs`; with detail, also each figure.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {}
    for pad in PAD_NODES:
        L = [f"* selector off-state capacitance on {pad}"] + selector_deck(header, cells, None)
        for node in ("node_a", "node_b", "padp", "padn"):
            L.append(f"v_{node} {node} 0 dc {{vdd/2}}" + (" ac 1" if node == pad else ""))
        f0, f1 = min(freqs), max(freqs)
        L += [".control", f"ac lin 15 {f0 / 2:.4e} {f1 * 1.25:.4e}",
              f"wrdata cap_{pad}.dat i(v_{pad})", "quit", ".endc", ".end"]
        deck = workdir / f"cap_{pad}.sp"
        deck.write_text("\n".join(L) + "\n")
        spice.run(deck, workdir, timeout_s=RUN_TIMEOUT_S)
        data = np.loadtxt(workdir / f"cap_{pad}.dat", ndmin=2)
        if data.shape[0] < 3 or data.shape[1] < 3 or not np.all(np.isfinite(data)):
            raise spice.SimError(f"selector .ac output missing or garbled: cap_{pad}.dat")
        f = data[:, 0]
        # the source's current flows out of its + node: the node draws -i
        c = -data[:, 2] / (2 * np.pi * f)
        for fq in freqs:
            figures[(pad, fq)] = float(np.interp(fq, f, c))
    worst = max(figures.values())
    if not worst > 0:
        raise spice.SimError("selector off-state capacitance not positive")
    return (worst, figures) if detail else worst
