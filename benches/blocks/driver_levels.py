"""The driver's DC levels and each side's Thevenin source, at given codes, trims and mismatch seed.

One transient holds each state 0.35 ns and reads the pads at its end; a state that changes the data, a code or
a trim is held three times, for the slow tail after a data change. The time step is held to 10 ps, and each source
has breakpoints only where it changes; where ngspice stops on "timestep too small" after a data step, the run is
made again at 5 ps and then at 2 ps. Each level is held at two termination voltages,
vdd/2 and vdd/2 + 20 mV, through 50 ohm a side, so each side's Thevenin source follows:

    k = dv / dvt = Z / (r + Z)          Z = r k / (1 - k)
    V_th = (v (r + Z) - vt Z) / r

The driver's netlist has its impedance codes, trim segments and FFE codes on pins, so one netlist (and
one mismatch draw) serves every code, trim and FFE setting of a seed.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import driver_common as dc  # noqa: E402
from pam4tx import driverdc as dd  # noqa: E402
from pam4tx import spice  # noqa: E402

LEVELS = (-3, -1, 1, 3)
LEVEL_BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 0), 3: (1, 1)}
HOLD = 0.35e-9
# A change leaves a tail with a time constant of about 0.3 ns at ss_cold, 0.45 mV at 0.35 ns (by
# estimate the smallest legs' inner nodes, 0.35 to 0.7 MOhm against about 0.3 fF), so its state is
# held three times before it is read.
SETTLE_HOLDS = 2
# A held state needs no fine step, and ngspice shortens the step at every breakpoint, so the sources
# break only where they change. A 20 ps step stopped on "timestep too small" at tt in three decks of
# 25, both after a data step and in the supplies' ramp; 10 ps ran them all.
MAXSTEPS = (10e-12, 5e-12, 2e-12)
DVT = 0.02
RTERM = 50.0


def wiring(workdir: Path) -> Path:
    """The driver netlist of the design, with the codes, trims and FFE codes on pins (one for every state)."""
    return dc.netlist(Path(workdir) / "driver.sp")


def netlist_for(workdir: Path, cells: Path, drv: Path, seed: str | None) -> Path | None:
    if seed is None:
        return None
    return dc.mismatched_netlist(Path(workdir) / f"driver_{seed}.sp", cells, drv, seed)


def run_states(workdir: Path, name: str, header: Path, cells: Path, vdd: float, states: list[dict],
               seed: str | None = None, extra: list[str] = (),
               netlist: Path | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Pad P and pad N at the end of each state (see driver_common.states_deck); `netlist` replaces
    the seed's cells and wiring (a bench's own edited copy)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, cells = Path(header).resolve(), Path(cells).resolve()
    drv = wiring(workdir)
    net = Path(netlist).resolve() if netlist else netlist_for(workdir, cells, drv, seed)
    return states_run(workdir, name, header, cells, drv, vdd, states, net, extra)


def states_run(workdir: Path, name: str, header: Path, cells: Path, drv: Path, vdd: float,
               states: list[dict], net: Path | None = None, extra: list[str] = ()):
    deck = workdir / f"{name}.sp"
    # the first state is held twice: the supplies ramp up from zero during the first hold
    held, read = [states[0]], []
    for k, state in enumerate(states):
        if k == 0 or _data(state) != _data(states[k - 1]):
            held += [state] * SETTLE_HOLDS
        held.append(state)
        read.append(len(held) - 1)
    for i, step in enumerate(MAXSTEPS):
        deck.write_text(dc.states_deck(header, cells, drv, held, vdd, HOLD, f"{name}.dat",
                                       f"driver levels, {name}", netlist=net, maxstep=step, extra=extra,
                                       ramp=True, changes_only=True))
        try:
            spice.run(deck, workdir)
            break
        except spice.SimError as err:
            log = (workdir / f"{name}.log").read_text() if (workdir / f"{name}.log").is_file() else ""
            if i + 1 == len(MAXSTEPS) or "timestep too small" not in log.lower():
                raise
            print(f"# {name}: timestep too small at a {step * 1e12:g} ps maximum step, run again at "
                  f"{MAXSTEPS[i + 1] * 1e12:g} ps ({err})", file=sys.stderr)
    vp, vn = dc.sample_states(workdir / f"{name}.dat", len(held), HOLD)
    return vp[read], vn[read]


def _data(state: dict) -> str:
    return repr({k: v for k, v in state.items() if k != "dvt"})


def level_states(codes: dict, trim: tuple[int, int], impedance: bool = True) -> list[dict]:
    """Each level held as the logic holds it while calibrating (FFE codes 0), at vdd/2 and, for the
    impedance, at vdd/2 + DVT."""
    out = []
    for level in LEVELS:
        for dvt in ((0.0, DVT) if impedance else (0.0,)):
            out.append({"bits": held_level(level), "dvt": dvt, "codes": codes, "ffe": (0, 0),
                        "trim": {"p": trim, "n": trim}})
    return out


def thevenin_from_pair(v0: float, v1: float, vt0: float, vt1: float, r: float = RTERM) -> tuple[float, float]:
    z = dd.zout_two_terms(v0, vt0, v1, vt1, r)
    return (v0 * (r + z) - vt0 * z) / r, z


def levels(workdir: Path, name: str, header: Path, cells: Path, vdd: float, codes: dict,
           trims: list[tuple[int, int]], seed: str | None = None, extra: list[str] = (),
           impedance: list[bool] | None = None, netlist: Path | None = None) -> list[dict]:
    """For each trim code: pad voltages at vdd/2 termination and differential levels, and where
    `impedance` asks (default: every trim), each side's V_th and Z."""
    imp = [True] * len(trims) if impedance is None else list(impedance)
    states = [s for t, z in zip(trims, imp) for s in level_states(codes, t, z)]
    vp, vn = run_states(workdir, name, header, cells, vdd, states, seed, extra, netlist)
    vt0, vt1 = vdd / 2, vdd / 2 + DVT
    out = []
    i = 0
    for t, z_too in zip(trims, imp):
        rec = {"trim": tuple(t), "vp": [], "vn": [], "v_th": {"p": [], "n": []}, "z": {"p": [], "n": []}}
        for _ in LEVELS:
            rec["vp"].append(float(vp[i]))
            rec["vn"].append(float(vn[i]))
            if z_too:
                for side, v in (("p", vp), ("n", vn)):
                    vth, z = thevenin_from_pair(v[i], v[i + 1], vt0, vt1)
                    rec["v_th"][side].append(vth)
                    rec["z"][side].append(z)
            i += 2 if z_too else 1
        rec["diff"] = [a - b for a, b in zip(rec["vp"], rec["vn"])]
        out.append(rec)
    return out


def calpath_load() -> list[str]:
    """The calibration path on the pads in mission mode: the selector off, into the comparator's input.

    The replica nodes behind the selector's other switches sit near vdd/2 in mission mode; here a
    bench divider stands for them, and another for the ladder on the comparator's other input.
    """
    return ["* calibration path in mission mode: selector off, comparator clock stopped",
            "xsel cal_a cal_b padp padn 0 0 0 0 vdd_tx vdd_tx vdd_tx vdd_tx cal_in vdd_tx 0 selector",
            "xcmp cal_in cal_ref 0 vdd_tx 0 cal_outp cal_outn vdd_tx 0 comparator",
            "rcal_a1 vdd_tx cal_a 1.5k", "rcal_a0 cal_a 0 1.5k",
            "rcal_b1 vdd_tx cal_b 1.5k", "rcal_b0 cal_b 0 1.5k",
            "rcal_r1 vdd_tx cal_ref 20k", "rcal_r0 cal_ref 0 20k"]


def held_level(level: int) -> dict[str, int]:
    """The stream bits of a level held as the logic sends it: main at the level, pre and post its inverse."""
    m, l = LEVEL_BITS[level]
    return {"mainm": m, "mainl": l, "prem": 1 - m, "prel": 1 - l, "postm": 1 - m, "postl": 1 - l}


def shipped_ffe(workdir: Path, header: Path, cells: Path, vdd: float, codes: dict, trim: tuple[int, int],
                extra: list[str] = ()) -> dict:
    """The driver netlist with the FFE codes set on its inputs: the DC swing of the held levels -3 and
    +3 at FFE codes 0 (as the logic holds them outside READY), and the de-emphasis (dB) at every post
    code 0..18 and pre code 0..10, all in one transient.

    At FFE code k the deck sets post k and pre min(k, 10); it reads the post tap with the post stream
    inverted and the pre stream following main, the pre tap the other way round, each against the
    level with every stream at +3. A netlist without FFE inputs gets the same states at every code, so
    its de-emphasis is the same at every code (its steps are 0), and its rows fail.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, cells = Path(header).resolve(), Path(cells).resolve()
    drv = wiring(workdir)
    inputs = len(dc.ffe_ports(drv))
    base = {"codes": codes, "trim": {"p": tuple(trim), "n": tuple(trim)}}

    def state(bits, ffe):
        return {**base, "bits": bits, **({"ffe": ffe} if inputs else {})}

    main = {"mainm": 1, "mainl": 1}
    post_inverted = {**main, "prem": 1, "prel": 1, "postm": 0, "postl": 0}
    pre_inverted = {**main, "prem": 0, "prel": 0, "postm": 1, "postl": 1}
    full = {**main, "prem": 1, "prel": 1, "postm": 1, "postl": 1}
    states = [state(held_level(-3), (0, 0)), state(held_level(3), (0, 0))]
    at = {}
    for k in range(19):
        ffe = (min(k, 10), k)
        # past the pre range the deck holds no pre state
        taps = (("post", post_inverted), ("pre", pre_inverted), ("full", full)) if k <= 10 else \
            (("post", post_inverted), ("full", full))
        for tap, bits in taps:
            at[(tap, k)] = len(states)
            states.append(state(bits, ffe))
    vp, vn = states_run(workdir, "shipped", header, cells, drv, vdd, states, extra=extra)
    d = vp - vn
    post = {k: dd.deemphasis_db(d[at[("full", k)]], d[at[("post", k)]]) for k in range(19)}
    pre = {k: dd.deemphasis_db(d[at[("full", k)]], d[at[("pre", k)]]) for k in range(11)}
    return {"netlist": drv, "ffe_inputs": inputs, "swing": float(d[1] - d[0]), "levels": [float(d[0]), float(d[1])],
            "post": post, "pre": pre}


def ffe_figures(ffe: dict) -> dict:
    """Range (dB at the top code less at code 0) and the largest and smallest step between neighbouring
    codes (signed: a step that lowers the de-emphasis is negative) of the post and pre taps."""
    post = [ffe["post"][k] for k in range(19)]
    pre = [ffe["pre"][k] for k in range(11)]
    steps = list(np.diff(post)) + list(np.diff(pre))
    return {"post_range_db": post[-1] - post[0], "pre_range_db": pre[-1] - pre[0],
            "step_max_db": float(max(np.abs(steps))), "step_min_db": float(min(steps))}


def return_loss(workdir: Path, header: Path, cells: Path, vdd: float, codes: dict, trim: tuple[int, int],
                cap_scale: float, extra: list[str] = ()) -> dict:
    """Differential return loss at the pads, 10 MHz to 8 GHz, data static at +1, FFE codes 0, and the
    pad-node capacitance beside the 150 fF pad (from each pad's admittance, less 50 ohm and the pad)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    drv = wiring(workdir)
    head = dc.deck_head(Path(header).resolve(), Path(cells).resolve(), drv, "driver return loss, .ac at the pads",
                        rterm=RTERM, extra=list(extra),
                        pins=dc.pin_levels(drv, vdd, codes, {"p": tuple(trim), "n": tuple(trim)}))
    lines = []
    for line in head:
        name = line.split()[0] if line.strip() else ""
        if name.startswith("v_"):
            # level +1: MSB 1 (source low), LSB 0; the negative taps the inverse
            low = name in ("v_mainm", "v_postl", "v_prel")
            parts = line.split("\n")
            parts[0] = f"{name} s_{name[2:]} 0 {0.0 if low else vdd}"
            line = "\n".join(parts)
        lines.append(line)
    lines += ["iacp 0 padp dc 0 ac 1", "iacn 0 padn dc 0 ac -1", dc.AC_OP_OPTIONS,
              ".control", "set noaskquit", "ac dec 40 10meg 8g",
              "let zpr = real(v(padp))", "let zpi = imag(v(padp))",
              "let znr = real(-v(padn))", "let zni = imag(-v(padn))",
              "wrdata ac.dat zpr zpi znr zni", ".endc", ".end"]
    deck = workdir / "ac.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice.run(deck, workdir)
    f, (zpr, zpi, znr, zni) = spice.read_wrdata(workdir / "ac.dat", 4)
    yp = 1 / (zpr + 1j * zpi) - 1 / RTERM
    yn = 1 / (znr + 1j * zni) - 1 / RTERM
    rl = dd.return_loss_db(1 / yp + 1 / yn)
    cpad = 150e-15 * cap_scale
    cp = dd.cap_from_admittance(f, yp) - cpad
    cn = dd.cap_from_admittance(f, yn) - cpad
    i1 = int(np.argmin(np.abs(f - 1e9)))
    return {"f": f, "rl_db": rl, "rl_min_db": float(rl.min()), "rl_min_at_hz": float(f[int(np.argmin(rl))]),
            "pad_node_cap_1g_f": float(max(cp[i1], cn[i1])), "pad_node_cap_8g_f": float(max(cp[-1], cn[-1]))}


def plot_return_loss(f, rl_db, path: Path, title: str) -> Path:
    """PNG: the differential return loss at the pads against frequency, with the 8 dB limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.2, 2.8), dpi=100)
    ax.semilogx(np.asarray(f) / 1e9, rl_db, lw=1.5)
    ax.axhline(8, color="r", ls="--", lw=1)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential RL (dB)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    finite = np.isfinite(rl_db)
    ax.set_ylim(0, max(30, float(np.max(rl_db[finite])) + 2) if finite.any() else 30)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def running_trim(workdir: Path, header: Path, cells: Path, vdd: float, codes: dict, trim: tuple[int, int],
                 n_symbols: int = 24, extra: list[str] = ()) -> dict:
    """The trim acting with data running: PRBS7 on main at 16 GBd, neutral trim for the first half of
    the run and `trim` for the second; each level's mean at the symbol centres in each half."""
    from pam4tx import prbs
    ui, edge = 62.5e-12, 15e-12
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    drv = wiring(workdir)
    head = dc.deck_head(Path(header).resolve(), Path(cells).resolve(), drv,
                        f"trim with data running, code {trim[0]},{trim[1]}", rterm=RTERM, extra=list(extra))
    # PRBS7 from its 12th symbol: its first symbols are mostly -3, and this stretch holds every level
    symbols = np.tile(prbs.prbs7_symbols(11 + n_symbols)[11:], 2)
    msb, lsb = prbs.symbol_bits(symbols)
    t_switch = n_symbols * ui
    stop = (2 * n_symbols + 3) * ui

    def stream(bits):
        tv = [(0.0, 0.0 if bits[0] else vdd)]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                tv += [(k * ui, 0.0 if bits[k - 1] else vdd), (k * ui + edge, 0.0 if bits[k] else vdd)]
        return dc.pwl(tv)

    # FFE codes 0 (every unit on main), the impedance codes held, the trim pins switching at t_switch
    before = dc.pin_levels(drv, vdd, codes)
    after = dc.pin_levels(drv, vdd, codes, {"p": tuple(trim), "n": tuple(trim)})
    lines = []
    for line in head:
        name = line.split()[0] if line.strip() else ""
        parts = line.split("\n")
        if name == "v_mainm":
            parts[0] = f"v_mainm s_mainm 0 {stream(msb)}"
        elif name == "v_mainl":
            parts[0] = f"v_mainl s_mainl 0 {stream(lsb)}"
        elif name.startswith("vc_"):
            pin = name[3:]
            v0, v1 = before[pin], after[pin]
            wave = f"{v0:.6g}" if v0 == v1 else dc.pwl([(0.0, v0), (t_switch, v0), (t_switch + edge, v1)])
            parts[0] = f"{name} cs_{pin} 0 {wave}"
        lines.append("\n".join(parts))
    # a 2 ps step is fine for levels read at the eye's centre, and costs half of 1 ps
    lines += [".options noopiter gminsteps=0", ".control", "set noaskquit", f"tran 1p {stop:.4g} 0 2p",
              "wrdata running.dat v(padp) v(padn)", ".endc", ".end"]
    deck = workdir / "running.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice.run(deck, workdir)
    t, (vp, vn) = spice.read_wrdata(workdir / "running.dat", 2)
    # sampling phase: the widest smallest gap between adjacent levels over the neutral half
    def gap(delay):
        v = np.interp((np.arange(8, n_symbols) + 0.5) * ui + delay, t, vp - vn)
        s = symbols[8:n_symbols]
        return min(v[s == hi].min() - v[s == lo].max() for lo, hi in zip(LEVELS, LEVELS[1:]))

    delays = np.arange(0.0, 2 * ui, 1e-12)
    delay = delays[int(np.argmax([gap(d) for d in delays]))]
    v = np.interp((np.arange(2 * n_symbols) + 0.5) * ui + delay, t, vp - vn)
    out = {"delay_s": float(delay), "gap_v": float(gap(delay))}
    # each half leaves out its first 8 symbols (settling) and its last 2: the sample of the neutral
    # half's last symbol falls after the trim pins begin to move (Design failures, driver)
    for half, sl in (("neutral", slice(8, n_symbols - 2)),
                     ("trimmed", slice(n_symbols + 8, 2 * n_symbols - 2))):
        if any(not np.any(symbols[sl] == lev) for lev in LEVELS):
            raise ValueError("the running trim's symbols do not hold all four levels")
        out[half] = [float(np.mean(v[sl][symbols[sl] == lev])) for lev in LEVELS]
    return out
