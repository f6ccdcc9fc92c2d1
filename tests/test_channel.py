"""Known answers for the channel model, its SPICE form and the channel bench's measurements."""
from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf as rf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel as ch     # noqa: E402
from pam4tx import spice            # noqa: E402

_spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def media(f):
    return rf.media.DefinedGammaZ0(ch.frequency(f), z0_port=50.0, z0=50.0)


# ---- the model

def test_lossless_line_delay_is_length_sqrt_lc():
    line = ch.Line(r_dc=0.0, r_s=0.0, tan_d=0.0, eps_eff=1.75)
    f = np.linspace(10e6, 5e9, 500)
    s21 = ch.line_network(line, 1.3, f).s[:, 1, 0]
    delay = -np.unwrap(np.angle(s21)) / (2 * np.pi * f)
    expect = 1.3 * np.sqrt(line.l * line.c)
    assert np.allclose(np.abs(s21), 1.0, atol=1e-9)
    assert np.all(np.abs(delay / expect - 1) < 0.01)
    assert expect == pytest.approx(1.3 * np.sqrt(1.75) / ch.C0, rel=1e-12)


def test_pure_r_attenuator_model():
    f = np.array([1e6, 8e9])
    att = media(f).resistor(50.0)       # series 50 ohm between 50 ohm ports: |S21| = 100/150
    assert ch.loss_db(att, 8e9) == pytest.approx(-20 * np.log10(2 / 3), abs=1e-6)
    # from the source EMF, 50 ohm each end: V_l / V_s = 50 / 150
    assert np.allclose(np.abs(ch.transfer(att)), 1 / 3, atol=1e-9)
    # shunt 50 ohm instead: |S21| = 2 / (2 + 50/50) = 2/3 as well
    assert np.allclose(np.abs(media(f).shunt_resistor(50.0).s[:, 1, 0]), 2 / 3, atol=1e-9)


def test_cable_fit_and_factor_two_caught():
    lo, hi = bench.LIMITS["cable_5m_loss_db"]
    td = ch.fitted_tan_d()
    assert ch.cable_loss_db(td) == pytest.approx(17.0, abs=1e-4)
    assert 1e-3 < td < 1e-2
    assert not lo <= ch.cable_loss_db(td, length=10.0) <= hi      # doubled length
    assert not lo <= ch.cable_loss_db(td, length=2.5) <= hi       # halved length
    assert not lo <= ch.cable_loss_db(2 * td) <= hi               # doubled tan_d
    assert not lo <= ch.cable_loss_db(td, f0=2 * 2.56e9) <= hi    # doubled frequency
    # R_dc of 34 AWG copper from its diameter, R_s from the same wire's skin depth
    cab = ch.cable()
    assert cab.r_dc == pytest.approx(0.855, rel=0.01)
    assert cab.r_s == pytest.approx(5.18e-4, rel=0.01)


def test_channels_tuned_to_10_and_14_db():
    c10, c14 = ch.channel_10db(), ch.channel_14db()
    assert ch.channel_loss_db(c10) == pytest.approx(10.0, abs=0.01)
    assert ch.channel_loss_db(c14) == pytest.approx(14.0, abs=0.01)
    assert 1.0 < c10.cable_length < 1.5 < c14.cable_length
    # loss rises with frequency: 8 GHz loses more than 2.56 GHz
    assert ch.channel_loss_db(c10, 2.56e9) < ch.channel_loss_db(c10)


def test_pulse_response_of_a_thru_and_of_a_delay():
    n, dt = 1 << 14, 1e-12
    f = np.fft.rfftfreq(n, dt)                                     # the whole band, to 500 GHz
    thru = media(f).thru()
    t, v = ch.pulse_response(thru, n=n, f_max=np.inf)
    assert np.max(np.abs(v - ch.pulse_source(t) / 2)) < 1e-6      # 50 ohm divider: half the pulse
    air = rf.media.DefinedGammaZ0(ch.frequency(f), z0_port=50.0, z0=50.0, gamma=2j * np.pi * f / ch.C0)
    delayed = air.line(1e-9 * ch.C0, unit="m")                     # 1 ns of lossless 50 ohm line
    _, vd = ch.pulse_response(delayed, n=n, f_max=np.inf)
    shift = np.sum(t * vd) / np.sum(vd) - np.sum(t * v) / np.sum(v)     # centroids (flat tops)
    assert shift == pytest.approx(1e-9, abs=2e-12)                 # later, not earlier


def test_pulse_error_known_values():
    t = np.arange(2000) * 1e-12
    a = ch.pulse_source(t, t0=0.5e-9)
    assert ch.pulse_error_pct(a, a) == 0.0
    assert ch.pulse_error_pct(a, 1.1 * a) == pytest.approx(10.0, abs=1e-9)
    assert ch.pulse_error_pct(1.1 * a, a) == pytest.approx(100 * 0.1 / 1.1, abs=1e-9)
    assert ch.pulse_error_pct(a, -a) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        ch.pulse_error_pct(a, a[:-1])
    with pytest.raises(ValueError):
        ch.pulse_error_pct(a, np.where(t > 1e-9, np.nan, a))
    with pytest.raises(ValueError):
        ch.pulse_error_pct(np.zeros_like(a), a)


# ---- the SPICE form

def test_fit_follows_the_model():
    cf = ch.fit_channel(10.0)
    f = np.array([1e6, 100e6, 1e9, 2.56e9, 8e9, 16e9])
    model = ch.loss_db(cf.channel.network(f))
    realised = ch.loss_db(cf.network(f))
    assert np.all(np.abs(realised - model) < 0.1)
    for fit in (cf.trace, cf.cable):
        assert fit.r_f >= 0 and all(r > 0 for r in fit.r_k) and all(w > 0 for w in fit.w_k)


def test_committed_netlist_is_current_and_allowed():
    text = (ROOT / "model" / "spice" / "channel.sp").read_text()
    assert text.startswith("* GENERATED FILE")
    fresh = ch.netlist_text()
    a, b = text.split(), fresh.split()
    assert len(a) == len(b)
    for x, y in zip(a, b):
        if x != y:      # the fit's last digits may differ by machine: values within 1e-3
            assert float(x.split("=")[-1]) == pytest.approx(float(y.split("=")[-1]), rel=1e-3), (x, y)
    names = re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)
    assert ("channel_10db", "in out") in names and ("channel_14db", "in out") in names
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        kind = line[0].upper()
        assert kind in "RLCTX", line                         # no sources, no LTRA/TXL/CPL (O, Y, P)
        if kind in "RLC":
            assert float(line.split()[3]) > 0, line
        if kind == "T":
            assert "rel=10" in line


def test_bridged_t_is_a_constant_resistance_attenuator_in_ngspice(tmp_path):
    """A bridged-T with Za = 50 ohm: Zin = 50 ohm and S21 = 50/(50+50), -6.02 dB, at all frequencies."""
    fit = ch.LineFit(tau=10e-12, n=1, r_f=50.0, r_k=(), w_k=())
    net = tmp_path / "bt.sp"
    net.write_text("\n".join(ch._line_subckts("bt", fit, "test")) + "\n")
    deck = tmp_path / "ac_bt.sp"
    deck.write_text(bench.ac_deck(net, "bt", 8e9, "bt"))
    spice.run(deck, tmp_path)
    assert bench.loss_at(tmp_path / "bt_point.txt", 8e9) == pytest.approx(20 * np.log10(2), abs=1e-3)
    f, (loss,) = spice.read_wrdata(tmp_path / "bt_sweep.txt", 1)
    assert np.allclose(loss, 20 * np.log10(2), atol=1e-3)


# ---- missing or garbled simulator output must fail

def test_missing_or_garbled_ac_output_fails(tmp_path):
    with pytest.raises(spice.SimError):
        bench.loss_at(tmp_path / "nothing.txt", 8e9)
    bad = tmp_path / "bad.txt"
    bad.write_text(" 8.0e9 oops\n 1.6e10 1.0\n")
    with pytest.raises(spice.SimError):
        bench.loss_at(bad, 8e9)
    other = tmp_path / "other.txt"
    other.write_text(" 7.0e9 9.0\n 1.4e10 15.0\n")      # readable, but no point at 8 GHz
    with pytest.raises(spice.SimError):
        bench.loss_at(other, 8e9)
    nan = tmp_path / "nan.txt"
    nan.write_text(" 8.0e9 nan\n 1.6e10 1.0\n")
    with pytest.raises(spice.SimError):
        bench.loss_at(nan, 8e9)


def test_short_or_missing_transient_fails(tmp_path):
    t = np.arange(0, 18e-9 + 1e-13, 1e-12)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([t[:5000], np.zeros(5000)]))
    with pytest.raises(spice.SimError):
        bench.spice_pulse_on(short, t)
    with pytest.raises(spice.SimError):
        bench.spice_pulse_on(tmp_path / "missing.txt", t)
    with pytest.raises(spice.SimError):
        bench.analysis_seconds("ngspice log without the time line")


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nX1 a 0 no_such_channel\nR1 a 0 50\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path)
