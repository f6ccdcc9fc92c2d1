"""The bench channel: a 34 AWG twin-axial cable, two substrate traces and two connectors.

One side of the differential pair, ground-referenced, 50 ohm (the odd mode of the 100 ohm pair; the two
sides are taken as uncoupled lines). Loss is |S21| in dB between 50 ohm single-ended ports, the same as
between 100 ohm differential ports for the pair. The channel is a bench part, not IP: passive, and the same
at every corner.

Per unit length of each line (telegrapher's equations):

    R(f) = R_dc + R_s * sqrt(f)                         skin effect
    L(f) = L + R_s * sqrt(f) / (2 pi f)                 with its internal inductance (X = R of the skin term)
    G(f) = 2 pi f * C(f) * tan_d                        dielectric loss
    C(f) = C * (f / f_ref) ** (-(2/pi) atan(tan_d))     the causal partner of a constant tan_d
    L = Z0 sqrt(eps_eff) / c0,  C = sqrt(eps_eff) / (Z0 c0),  Z0 = 50 ohm at f_ref = 1 GHz
    gamma = sqrt((R + j w L)(G + j w C)),  Zc = sqrt((R + j w L) / (G + j w C))

The two added terms keep the model causal: a skin-effect resistance rising as sqrt(f) comes with an equal
reactance, and a loss tangent that is flat over frequency with a capacitance falling by
(2/pi) tan_d per neper of frequency. Without them the inverse FFT of S21 has a precursor and the SPICE
pulse (a causal circuit) could not match it.

Numbers, and where they come from:
  Cable (34 AWG twin-axial):
    R_dc  = rho_Cu / (pi d^2 / 4) = 0.855 ohm/m per conductor: annealed copper, rho = 1.72e-8 ohm m at
            20 C, 34 AWG wire of d = 0.160 mm. (A round 0.27 ohm/m would be a 29 AWG wire, not 34 AWG.)
    R_s   = sqrt(pi mu0 rho_Cu) / (pi d) = 5.18e-4 ohm/(m sqrt(Hz)): the smooth-copper skin resistance of
            the same wire (skin depth 1.3 um at 2.56 GHz, well under the radius).
    eps_eff = 1.75 (foamed fluoropolymer insulation; 4.4 ns/m).
    tan_d : fitted so that 5 m of cable loses 17 dB at 2.56 GHz, the loss figure of "A gigabit
            transceiver for the ATLAS inner tracker pixel detector readout upgrade" (C. Chen et al.,
            section 2). One figure fixes one number: R_s is the wire's physics, tan_d the fitted number.
            It comes out near 3.4e-3, above a foamed fluoropolymer's own (~1e-3), because it also carries
            the loss that the smooth-wire R_s leaves out (proximity effect in the pair, plating, braid).
  Substrate trace (one at each end, 6 mm each): 50 ohm microstrip on a build-up film, eps_eff = 3.0,
    tan_d = 0.005; copper strip 50 um x 15 um: R_dc = 22.9 ohm/m, R_s = 1.5 x (surface resistance over
    the strip width) = 7.8e-3 ohm/(m sqrt(Hz)), the 1.5 for the return plane and the strip's edges.
  Connector (one at each end of the cable): a pi of 0.10 pF shunt, 0.5 nH + 20 mohm series, 0.10 pF
    shunt (pads and pin; 50 ohm at low frequency, resonant far above 16 GHz).
  The cable length is then set (`tuned_channel`) so that trace + connector + cable + connector + trace
    lose 10 dB at 8 GHz (about 1.2 m), and longer for the 14 dB channel of the stretch row.

SPICE form (`netlist_text`, the file model/spice/channel.sp): each lossy line is a lossless T line
(its delay, `T` element, rel=10) behind a cascade of identical constant-resistance bridged-T sections
that hold the loss with the delay taken out. Each section is R0 - R0 in series, bridged by
Za = R_f + sum_k (R_k || L_k) (the skin effect as a ladder of R-L branches), with Zb = R0^2 / Za from the
middle to ground (R0^2/R_f in parallel with series R-C branches, the dual); its transfer is
R0 / (R0 + Za) and its ports are R0 at every frequency. The R_k are a vector fit with fixed real poles and
non-negative residues (so every element is positive: passive) of the model's own S21 between 50 ohm ports,
times exp(j w tau), the n-th root for n sections. The connectors are their own L and C.
Why this form: an RLGC ladder must keep its sections short against the 62.5 ps symbol and its cut-off
(1/(pi t_section)) above ~30 GHz, i.e. ~5 ps a section: ~1100 sections of ~20 elements for the 10 dB
channel, ~20,000 elements and ~10,000 nodes a side (an estimate; that ladder was not built). The
bridged-T cascade is ~300 elements and three T lines a side: 1.1 s of ngspice for 18 ns at 1 ps, one
channel alone (channel bench), against ~15 minutes for the lane. Its error against the model is the
channel bench's pulse_error_pct. A general vector fit is realised with controlled sources, which the
project does not use; the bridged-T realises this one with R, L and C alone.

The far end (the lane bench's, not in these subcircuits): 100 ohm differential with 150 fF per side,
i.e. 50 ohm and 150 fF from each side's `out` to ground.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.optimize import brentq, minimize_scalar, nnls

C0 = 299_792_458.0          # m/s
MU0 = 4e-7 * np.pi          # H/m
RHO_CU = 1.72e-8            # ohm m, annealed copper at 20 C
Z_REF = 50.0                # ohm, the ports (one side of 100 ohm differential)

AWG34_D = 0.160e-3          # m, 34 AWG wire diameter
SURFACE_R = np.sqrt(np.pi * MU0 * RHO_CU)   # ohm / sqrt(Hz): copper's surface resistance per sqrt(f)

# The loss figure that the cable is fitted to (the paper cited in the module docstring, section 2).
CABLE_FIT_LENGTH = 5.0      # m
CABLE_FIT_FREQ = 2.56e9     # Hz
CABLE_FIT_LOSS_DB = 17.0    # dB

CHANNEL_FREQ = 8e9          # Hz, the Nyquist frequency of 16 GBd
SYMBOL = 62.5e-12           # s, one UI at 16 GBd
EDGE = 15e-12               # s, 0-100 % edge of the bench pulse (real edges, as the lane's sources)

ROOT = Path(__file__).resolve().parent.parent
SPICE_DIR = ROOT / "model" / "spice"


# ---------------------------------------------------------------------------------------- lines

@dataclass(frozen=True)
class Line:
    """RLGC per metre of one side of the pair: R = R_dc + R_s sqrt(f), G = 2 pi f C tan_d."""
    r_dc: float             # ohm/m
    r_s: float              # ohm/(m sqrt(Hz))
    tan_d: float
    eps_eff: float
    z0: float = Z_REF       # ohm, lossless impedance at f_ref
    f_ref: float = 1e9      # Hz

    @property
    def l(self) -> float:   # H/m
        return self.z0 * np.sqrt(self.eps_eff) / C0

    @property
    def c(self) -> float:   # F/m
        return np.sqrt(self.eps_eff) / (self.z0 * C0)

    def rlgc(self, f):
        f = np.asarray(f, dtype=float)
        w = 2 * np.pi * f
        r = self.r_dc + self.r_s * np.sqrt(f)
        l = self.l + self.r_s * np.sqrt(f) / w
        a = 2 / np.pi * np.arctan(self.tan_d)
        c = self.c * (f / self.f_ref) ** (-a)
        g = w * c * self.tan_d
        return r, l, g, c

    def z_y(self, f):
        """Series impedance and shunt admittance per metre."""
        r, l, g, c = self.rlgc(f)
        w = 2 * np.pi * np.asarray(f, dtype=float)
        return r + 1j * w * l, g + 1j * w * c

    def gamma(self, f):
        z, y = self.z_y(f)
        return np.sqrt(z * y)

    def zc(self, f):
        z, y = self.z_y(f)
        return np.sqrt(z / y)


@dataclass(frozen=True)
class Connector:
    """A pi: shunt C, series L + R, shunt C."""
    c_shunt: float = 0.10e-12
    l_series: float = 0.5e-9
    r_series: float = 0.02


def cable_line(tan_d: float) -> Line:
    """34 AWG copper in foamed fluoropolymer; tan_d is the fitted number."""
    return Line(r_dc=RHO_CU / (np.pi * AWG34_D ** 2 / 4), r_s=SURFACE_R / (np.pi * AWG34_D),
                tan_d=tan_d, eps_eff=1.75)


TRACE = Line(r_dc=RHO_CU / (50e-6 * 15e-6), r_s=1.5 * SURFACE_R / 50e-6, tan_d=0.005, eps_eff=3.0)
TRACE_LENGTH = 6e-3         # m, each of the two
CONNECTOR = Connector()


# -------------------------------------------------------------------------------- networks

def frequency(f) -> rf.Frequency:
    return rf.Frequency.from_f(np.atleast_1d(np.asarray(f, dtype=float)), unit="Hz")


def _safe_f(f):
    """The model at f = 0 is its limit: evaluate DC at 1 Hz (R, C defined there)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return np.where(f <= 0, 1.0, f)


def line_network(line: Line, length: float, f) -> rf.Network:
    """A length of line between 50 ohm ports."""
    f = _safe_f(f)
    media = rf.media.DefinedGammaZ0(frequency(f), z0_port=Z_REF, z0=line.zc(f), gamma=line.gamma(f))
    return media.line(length, unit="m", name=f"line {length:g} m")


def connector_network(conn: Connector, f) -> rf.Network:
    media = rf.media.DefinedGammaZ0(frequency(_safe_f(f)), z0_port=Z_REF, z0=Z_REF)
    return (media.shunt_capacitor(conn.c_shunt) ** media.inductor(conn.l_series)
            ** media.resistor(conn.r_series) ** media.shunt_capacitor(conn.c_shunt))


@dataclass(frozen=True)
class Channel:
    """trace - connector - cable - connector - trace."""
    name: str
    cable: Line
    cable_length: float             # m
    trace: Line = TRACE
    trace_length: float = TRACE_LENGTH
    connector: Connector = CONNECTOR

    def network(self, f) -> rf.Network:
        t = line_network(self.trace, self.trace_length, f)
        c = connector_network(self.connector, f)
        n = t ** c ** line_network(self.cable, self.cable_length, f) ** c ** t
        n.name = self.name
        return n


def loss_db(ntwk: rf.Network, f0: float | None = None):
    """-20 log10 |S21| (dB), at f0 by linear interpolation of |S21| in dB, or over the network's band."""
    db = -20 * np.log10(np.abs(ntwk.s[:, 1, 0]))
    if f0 is None:
        return db
    fs = ntwk.frequency.f
    if not fs[0] <= f0 <= fs[-1]:
        raise ValueError(f"{f0:g} Hz is outside the network's band")
    return float(np.interp(f0, fs, db))


def cable_loss_db(tan_d: float, length: float = CABLE_FIT_LENGTH, f0: float = CABLE_FIT_FREQ) -> float:
    return loss_db(line_network(cable_line(tan_d), length, [f0]), f0)


@functools.lru_cache(maxsize=None)
def fitted_tan_d(target_db: float = CABLE_FIT_LOSS_DB) -> float:
    """The cable's tan_d for `target_db` over 5 m at 2.56 GHz."""
    return brentq(lambda td: cable_loss_db(td) - target_db, 0.0, 0.05, xtol=1e-9)


def cable(target_db: float = CABLE_FIT_LOSS_DB) -> Line:
    return cable_line(fitted_tan_d(target_db))


def channel_loss_db(ch: Channel, f0: float = CHANNEL_FREQ) -> float:
    return loss_db(ch.network([f0]), f0)


@functools.lru_cache(maxsize=None)
def tuned_channel(target_db: float) -> Channel:
    """The channel whose cable length makes the whole lose `target_db` at 8 GHz."""
    base = Channel(name=f"channel_{target_db:g}db", cable=cable(), cable_length=1.0)
    length = brentq(lambda x: channel_loss_db(replace(base, cable_length=x)) - target_db, 0.05, 10.0,
                    xtol=1e-6)
    return replace(base, cable_length=round(length, 4))


def channel_10db() -> Channel:
    return tuned_channel(10.0)


def channel_14db() -> Channel:
    return tuned_channel(14.0)


# ------------------------------------------------------------------------------ pulse response

def transfer(ntwk: rf.Network, zs: float = Z_REF, zl: float = Z_REF, cs: float = 0.0,
             cl: float = 0.0):
    """V(far end) / V(source EMF): source EMF through zs, shunt cs, the channel, zl || cl."""
    f = ntwk.frequency.f
    w = 2 * np.pi * f
    a = ntwk.a
    A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    yl = 1 / zl + 1j * w * cl
    # shunt cs at the input: [A', B'; C', D'] = [1, 0; j w cs, 1] @ [A, B; C, D]
    C2 = C + 1j * w * cs * A
    D2 = D + 1j * w * cs * B
    # V_l = V_s / (A + B yl + zs (C2 + D2 yl))
    return 1 / (A + B * yl + zs * (C2 + D2 * yl))


def pulse_source(t, t0: float = 0.1e-9, width: float = SYMBOL, edge: float = EDGE):
    """The bench's 1 V pulse: width at 50 % = `width`, linear 0-100 % edges of `edge`
    (ngspice PULSE(0 1 t0 edge edge width-edge ...))."""
    t = np.asarray(t, dtype=float)
    top = width - edge
    rise = np.clip((t - t0) / edge, 0, 1)
    fall = np.clip((t - (t0 + edge + top)) / edge, 0, 1)
    return rise - fall


def pulse_response(ch: Channel | rf.Network, dt: float = 1e-12, n: int = 1 << 16,
                   zs: float = Z_REF, zl: float = Z_REF, cs: float = 0.0, cl: float = 0.0,
                   t0: float = 0.1e-9, width: float = SYMBOL, edge: float = EDGE, f_max: float = 200e9):
    """Far-end voltage for the bench pulse, by inverse FFT of S21 with the given terminations.

    n samples of dt (65.5 ns at 1 ps: the window outlasts the response, so nothing wraps). The channel
    is evaluated up to f_max (its loss there is far beyond 100 dB) and taken as zero above.
    """
    t = np.arange(n) * dt
    x = np.fft.rfft(pulse_source(t, t0, width, edge))
    f = np.fft.rfftfreq(n, dt)
    band = f <= f_max
    ntwk = ch.network(f[band]) if isinstance(ch, Channel) else ch
    if len(ntwk.frequency.f) != band.sum():
        raise ValueError("the network must be given on the FFT grid up to f_max")
    h = np.zeros_like(x)
    h[band] = transfer(ntwk, zs, zl, cs, cl)
    return t, np.fft.irfft(x * h, n)


def far_end_delay(ch: Channel, zl: float = Z_REF, cl: float = 0.0) -> float:
    """Time from the source pulse's centre to the far end's pulse peak (model, 50 ohm source)."""
    t0 = 0.1e-9
    t, v = pulse_response(ch, zl=zl, cl=cl, t0=t0)
    return float(t[np.argmax(v)] - (t0 + SYMBOL / 2 + EDGE / 2))


def pulse_error_pct(reference, other) -> float:
    """max |other - reference| as percent of the reference's peak |value| (same time grid)."""
    ref = np.asarray(reference, dtype=float)
    oth = np.asarray(other, dtype=float)
    if ref.shape != oth.shape or ref.size == 0:
        raise ValueError("pulse error: the two waveforms must have the same, non-empty, grid")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(oth))):
        raise ValueError("pulse error: non-finite samples")
    peak = np.max(np.abs(ref))
    if peak <= 0:
        raise ValueError("pulse error: the reference has no pulse")
    return float(100 * np.max(np.abs(oth - ref)) / peak)


# ------------------------------------------------------------------- SPICE realisation (the fit)

FIT_F = np.logspace(4, 11, 701)                     # Hz, 10 kHz .. 100 GHz
FIT_POLES = 2 * np.pi * np.logspace(6, 11, 11)      # rad/s, 2 a decade, 1 MHz .. 100 GHz


@dataclass(frozen=True)
class LineFit:
    """A matched line: n bridged-T sections (R0, Za = r_f + sum r_k s/(s + w_k)) and a delay tau."""
    tau: float
    n: int
    r_f: float
    r_k: tuple
    w_k: tuple
    r0: float = Z_REF

    def za(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.r_f + sum(r * s / (s + w) for r, w in zip(self.r_k, self.w_k))

    def s21(self, f):
        f = np.asarray(f, dtype=float)
        return (self.r0 / (self.r0 + self.za(f))) ** self.n * np.exp(-2j * np.pi * f * self.tau)


def _log_s21(s21, f, tau0):
    """ln S21 with its phase unwrapped: the bulk delay tau0 is taken out first, so that what is left
    turns slowly enough for the log-spaced grid."""
    rest = s21 * np.exp(2j * np.pi * f * tau0)
    return np.log(np.abs(s21)) + 1j * (np.unwrap(np.angle(rest)) - 2 * np.pi * f * tau0)


def _section_target(lg, f, tau, n, r0):
    """Za of one of n sections that make S21 * exp(j w tau), from ln S21."""
    return r0 * (np.exp(-(lg + 2j * np.pi * f * tau) / n) - 1)


def _nnls_fit(target, f, poles, weight):
    s = 2j * np.pi * f
    basis = np.column_stack([np.ones_like(s)] + [s / (s + w) for w in poles])
    a = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    b = np.concatenate([(target * weight).real, (target * weight).imag])
    x, res = nnls(a, b, maxiter=50 * a.shape[1])
    return x, res


def fit_line(line: Line, length: float, n: int | None = None) -> LineFit:
    """Fit the bridged-T cascade and delay to the model line's S21 between 50 ohm ports."""
    f = FIT_F
    s21 = line_network(line, length, f).s[:, 1, 0]
    if n is None:   # about 3 dB at 8 GHz a section keeps each section's Za well inside its fit
        n = max(1, int(np.ceil(loss_db(line_network(line, length, [CHANNEL_FREQ]), CHANNEL_FREQ) / 3)))
    lg = _log_s21(s21, f, length * np.sqrt(line.l * line.c))
    tau_hi = -lg[-1].imag / (2 * np.pi * f[-1])  # phase delay at 100 GHz, an upper bound of tau
    # weight: error in the whole line's S21 (|S21| / |R0 + Za| per unit error of Za), and the fit's
    # band stops counting beyond 40 GHz, where the pulse has little and the channel loses most
    mag = np.abs(s21)
    roll = np.where(f > 40e9, (40e9 / f) ** 2, 1.0)

    def resid(tau):
        tgt = _section_target(lg, f, tau, n, Z_REF)
        w = np.maximum(mag, 1e-3) / np.abs(Z_REF + tgt) * roll
        return _nnls_fit(tgt, f, FIT_POLES, w)

    best = minimize_scalar(lambda tau: resid(tau)[1], bounds=(0.97 * tau_hi, tau_hi),
                           method="bounded", options={"xatol": 1e-15})
    x, _ = resid(best.x)
    keep = x[1:] > 1e-9
    return LineFit(tau=float(best.x), n=n, r_f=float(x[0]), r_k=tuple(x[1:][keep]),
                   w_k=tuple(FIT_POLES[keep]))


@dataclass(frozen=True)
class ChannelFit:
    """The SPICE form of a Channel: its lines as LineFits, its connectors as they are."""
    channel: Channel
    trace: LineFit
    cable: LineFit

    def network(self, f) -> rf.Network:
        """The realised circuit's network (what ngspice simulates), for checks in Python."""
        f = _safe_f(f)
        media = rf.media.DefinedGammaZ0(frequency(f), z0_port=Z_REF, z0=Z_REF)

        def matched(fit):
            s21 = fit.s21(f)
            s = np.zeros((len(f), 2, 2), dtype=complex)
            s[:, 0, 1] = s[:, 1, 0] = s21
            return rf.Network(frequency=media.frequency, s=s, z0=Z_REF)

        t = matched(self.trace)
        c = connector_network(self.channel.connector, f)
        return t ** c ** matched(self.cable) ** c ** t

    def delay(self) -> float:
        """Delay of the T lines end to end (the lossless flight time that the T elements hold)."""
        return 2 * self.trace.tau + self.cable.tau


@functools.lru_cache(maxsize=None)
def fit_channel(target_db: float) -> ChannelFit:
    ch = tuned_channel(target_db)
    return ChannelFit(ch, fit_line(ch.trace, ch.trace_length), fit_line(ch.cable, ch.cable_length))


# ------------------------------------------------------------------------------------ netlist

def _v(x: float) -> str:
    return f"{x:.6g}"


def _hz(f: float) -> str:
    return f"{f / 1e9:.3g} GHz" if f >= 1e9 else f"{f / 1e6:.3g} MHz"


def _line_subckts(name: str, fit: LineFit, what: str) -> list[str]:
    r0 = fit.r0
    sec = [f"* {what}: one of {fit.n} identical constant-resistance bridged-T sections,",
           f"* transfer R0/(R0+Za), ports R0 = {_v(r0)} ohm (Rin, Rout) at every frequency",
           f".subckt {name}_sec a b",
           f"Rin a m {_v(r0)}",
           f"Rout m b {_v(r0)}",
           "* Za, a to b: R_f and the R||L ladder of the skin effect and the dielectric loss"]
    nodes = ["a"] + [f"z{k}" for k in range(1, len(fit.r_k) + (1 if fit.r_f > 0 else 0))] + ["b"]
    i = 0
    if fit.r_f > 0:
        sec.append(f"Rf {nodes[i]} {nodes[i + 1]} {_v(fit.r_f)}")
        i += 1
    for k, (r, w) in enumerate(zip(fit.r_k, fit.w_k)):
        sec.append(f"Ra{k} {nodes[i]} {nodes[i + 1]} {_v(r)}")
        sec.append(f"La{k} {nodes[i]} {nodes[i + 1]} {_v(r / w)}   "
                   f"$ corner {_hz(w / (2 * np.pi))}")
        i += 1
    sec.append("* Zb = R0^2/Za, m to ground: R0^2/R_f and series R-C branches (the dual)")
    if fit.r_f > 0:
        sec.append(f"Rbf m 0 {_v(r0 ** 2 / fit.r_f)}")
    for k, (r, w) in enumerate(zip(fit.r_k, fit.w_k)):
        sec.append(f"Rb{k} m y{k} {_v(r0 ** 2 / r)}")
        sec.append(f"Cb{k} y{k} 0 {_v(r / w / r0 ** 2)}")
    sec.append(f".ends {name}_sec")
    top = [f"* {what}: the loss above, then its delay as a lossless T line",
           f".subckt {name} a b"]
    prev = "a"
    for k in range(fit.n):
        top.append(f"X{k} {prev} s{k + 1} {name}_sec")
        prev = f"s{k + 1}"
    top.append(f"T1 {prev} 0 b 0 z0={_v(r0)} td={_v(fit.tau)} rel=10")
    top.append(f".ends {name}")
    return sec + [""] + top


def channel_subckt(name: str, cf: ChannelFit) -> str:
    ch = cf.channel
    cn = ch.connector
    lines = [f"* ---- {name}: trace {ch.trace_length * 1e3:g} mm, connector, cable "
             f"{ch.cable_length:g} m, connector, trace {ch.trace_length * 1e3:g} mm",
             f"*      model loss at 8 GHz {channel_loss_db(ch):.3f} dB; T-line delay end to end "
             f"{cf.delay() * 1e12:.1f} ps",
             f"*      far-end delay {far_end_delay(ch) * 1e12:.0f} ps (model: peak of the 62.5 ps pulse "
             f"response, 50 ohm each end, after the source pulse's centre)"]
    lines += _line_subckts(f"{name}_trace", cf.trace,
                           f"substrate trace, {ch.trace_length * 1e3:g} mm")
    lines.append("")
    lines += _line_subckts(f"{name}_cable", cf.cable, f"34 AWG twin-axial cable, {ch.cable_length:g} m")
    lines += ["",
              "* connector: shunt C, series L + R, shunt C",
              f".subckt {name}_conn a b",
              f"C1 a 0 {_v(cn.c_shunt)}",
              f"L1 a x {_v(cn.l_series)}",
              f"R1 x b {_v(cn.r_series)}",
              f"C2 b 0 {_v(cn.c_shunt)}",
              f".ends {name}_conn",
              "",
              f"* the channel, one side of the pair, ground-referenced: in (driver's pad) to out (far end)",
              f".subckt {name} in out",
              f"Xt1 in n1 {name}_trace",
              f"Xc1 n1 n2 {name}_conn",
              f"Xcab n2 n3 {name}_cable",
              f"Xc2 n3 n4 {name}_conn",
              f"Xt2 n4 out {name}_trace",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


NETLIST_HEADER = """\
* GENERATED FILE -- do not edit. Written by model/channel.py (`make channel-netlist`, i.e.
* `python3 -m model.channel --write-netlists`); the netlist is written in Python because it is a fit.
*
* The bench channel of pam4tx, one side of the differential pair, ground-referenced: the lane
* instantiates one per side (X... pad_p far_p channel_10db, X... pad_n far_n channel_10db).
* Passive and the same at every corner (no res_scale / cap_scale: it is the bench's cable, not IP).
*
* Far-end termination convention (the lane bench writes it, not these subcircuits): 100 ohm
* differential with 150 fF per side, i.e. from each side's `out`: 50 ohm to ground and 150 fF to ground.
*
* Form: each lossy line is a cascade of constant-resistance bridged-T sections holding its loss (a
* vector fit with fixed real poles and non-negative residues of the model's S21, the delay taken out)
* and a lossless T line (rel=10) holding the delay; connectors are their own L and C. No LTRA, TXL or
* CPL, no controlled source. Why not an RLGC ladder: sections short against 62.5 ps with a cut-off above
* ~30 GHz need ~1100 sections (~20,000 elements) a side; this form is ~300 elements a side and costs
* ~1 s of ngspice for 18 ns at 1 ps a side (channel bench), next to the lane's ~15 minutes.
*
* Cable fit: R_dc = {r_dc:.4g} ohm/m, R_s = {r_s:.4g} ohm/(m sqrt(Hz)), tan_d = {tan_d:.4g},
* eps_eff = {eps:g}; 5 m lose {l5:.3f} dB at 2.56 GHz (model).
"""


def netlist_text() -> str:
    cab = cable()
    text = NETLIST_HEADER.format(r_dc=cab.r_dc, r_s=cab.r_s, tan_d=cab.tan_d, eps=cab.eps_eff,
                                 l5=cable_loss_db(cab.tan_d))
    for db in (10.0, 14.0):
        text += "\n" + channel_subckt(f"channel_{db:g}db", fit_channel(db))
    return text


def cable_netlist_text(length: float, name: str) -> str:
    """A cable alone (no traces, no connectors), same form: for the bench's 5 m check."""
    fit = fit_line(cable(), length)
    return (f"* {name}: {length:g} m of the cable model alone, written by model/channel.py for the "
            f"channel bench\n" + "\n".join(_line_subckts(name, fit, f"cable {length:g} m")) + "\n")


def write_netlists(directory: Path = SPICE_DIR) -> Path:
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / "channel.sp"
    path.write_text(netlist_text())
    return path


def summary() -> str:
    cab = cable()
    out = [f"cable: R_dc = {cab.r_dc:.4g} ohm/m, R_s = {cab.r_s:.4g} ohm/(m sqrt(Hz)), "
           f"tan_d = {cab.tan_d:.4g}, eps_eff = {cab.eps_eff:g}, L = {cab.l * 1e9:.1f} nH/m, "
           f"C = {cab.c * 1e12:.2f} pF/m (at 1 GHz)",
           f"5 m at 2.56 GHz: {cable_loss_db(cab.tan_d):.3f} dB (model)"]
    for db in (10.0, 14.0):
        cf = fit_channel(db)
        ch = cf.channel
        out.append(f"{ch.name}: cable {ch.cable_length:g} m, loss at 8 GHz {channel_loss_db(ch):.3f} dB "
                   f"(model), {-20 * np.log10(abs(cf.network([8e9]).s[0, 1, 0])):.3f} dB (realised); "
                   f"T-line delay {cf.delay() * 1e12:.1f} ps, far-end delay {far_end_delay(ch) * 1e12:.0f} ps "
                   f"(50 ohm), {far_end_delay(ch, cl=150e-15) * 1e12:.0f} ps (50 ohm || 150 fF); sections trace {cf.trace.n} x "
                   f"{len(cf.trace.r_k)} branches, cable {cf.cable.n} x {len(cf.cable.r_k)} branches")
    return "\n".join(out)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write-netlists", action="store_true", help="write model/spice/channel.sp")
    args = ap.parse_args()
    print(summary())
    if args.write_netlists:
        print(f"wrote {write_netlists().relative_to(ROOT)}")
