"""channel: the committed SPICE channels against their model in ngspice.

    python3 benches/channel.py [--plot doc/plots/channel_loss.png]

The loss plot is drawn into the run folder as channel_loss.png as well, titled with the run's name.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel as ch          # noqa: E402
from pam4tx import spice                # noqa: E402
from pam4tx.runname import run_name     # noqa: E402

NETLIST = ROOT / "model" / "spice" / "channel.sp"
T_STOP = 18e-9          # s, the lane's transient length; also the cost measurement
T_PULSE = 0.1e-9        # s, pulse start
LIMITS = {"cable_5m_loss_db": (16.5, 17.5), "loss_8g_db": (9.5, 10.5), "pulse_error_pct": (None, 5.0)}


def note(msg: str) -> None:
    print(f"# {msg}", file=sys.stderr)


def run_folder() -> Path:
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "channel"
    d.mkdir(parents=True, exist_ok=True)
    return d


def ac_deck(include: Path, subckt: str, f_point: float, name: str) -> str:
    """1 V AC through 50 ohm into `subckt`, 50 ohm far end; loss = -dB(2 V(out)): |S21| at 50 ohm."""
    return f"""* channel bench: {subckt} between 50 ohm terminations, .ac
.include {include}
Vs s 0 dc 0 ac 1
Rs s a 50
X1 a b {subckt}
Rl b 0 50
.control
ac lin 3 {f_point:g} {2 * f_point:g}
let loss = -db(2*v(b))
wrdata {name}_point.txt loss
ac dec 40 10meg 16g
let loss = -db(2*v(b))
wrdata {name}_sweep.txt loss
.endc
.end
"""


def tran_deck(include: Path, subckt: str, name: str) -> str:
    """The model's pulse_source through 50 ohm, far end 50 ohm."""
    top = ch.SYMBOL - ch.EDGE
    return f"""* channel bench: pulse response of {subckt}, 62.5 ps pulse, 15 ps edges, 50 ohm each end
.include {include}
Vs s 0 dc 0 pulse(0 1 {T_PULSE:g} {ch.EDGE:g} {ch.EDGE:g} {top:g} 1)
Rs s a 50
X1 a b {subckt}
Rl b 0 50
.control
tran 1p {T_STOP:g}
wrdata {name}.txt v(b)
rusage trantime tranpoints
.endc
.end
"""


def loss_at(path: Path, f0: float) -> float:
    f, (loss,) = spice.read_wrdata(path, 1)
    hit = np.isclose(f, f0, rtol=1e-9)
    if not hit.any():
        raise spice.SimError(f"{path}: no point at {f0:g} Hz")
    return float(loss[hit][0])


def analysis_seconds(log: str) -> float:
    m = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not m:
        raise spice.SimError("ngspice printed no transient analysis time")
    return float(m.group(1))


def model_pulse():
    """Model: inverse FFT of S21 of channel_10db with the bench's 50 ohm source and load, 1 ps grid."""
    t, v = ch.pulse_response(ch.channel_10db(), dt=1e-12, zs=50.0, zl=50.0, t0=T_PULSE)
    keep = t <= T_STOP + 1e-15
    return t[keep], v[keep]


def spice_pulse_on(path: Path, t_grid):
    ts, (vs,) = spice.read_wrdata(path, 1)
    if ts[-1] < t_grid[-1] - 1e-13:
        raise spice.SimError(f"{path}: the transient stops at {ts[-1]:g} s, before {t_grid[-1]:g} s")
    return np.interp(t_grid, ts, vs)


def check(name: str, value: float) -> None:
    if not np.isfinite(value):
        raise spice.SimError(f"{name} is not a number")
    lo, hi = LIMITS.get(name, (None, None))
    if (lo is not None and value < lo) or (hi is not None and value > hi):
        note(f"{name} = {value:.3f} is outside {lo}..{hi}")


def plot(png: Path, sweeps: dict, name: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(10e6, 16e9, 400)
    curves = [("5 m cable alone", ch.line_network(ch.cable(), 5.0, f), "cable5m", ch.CABLE_FIT_FREQ),
              (f"10 dB channel ({ch.channel_10db().cable_length:.3g} m cable)", ch.channel_10db().network(f),
               "ch10", ch.CHANNEL_FREQ),
              (f"14 dB channel ({ch.channel_14db().cable_length:.3g} m cable)", ch.channel_14db().network(f),
               "ch14", ch.CHANNEL_FREQ)]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for i, ((label, ntwk, key, fm), color) in enumerate(zip(curves, ("C0", "C1", "C3"))):
        ax.plot(f / 1e9, ch.loss_db(ntwk), color=color, lw=1.4, label=label)
        fs, ls = sweeps[key]
        sel = fs >= 0.3e9
        ax.plot(fs[sel][::3] / 1e9, ls[sel][::3], "o", ms=2.5, color=color,
                label="dots: ngspice .ac" if i == 0 else None)
        lm = ch.loss_db(ntwk, fm)
        ax.plot([fm / 1e9], [lm], "kx", ms=8)
        ax.annotate(f"{lm:.1f} dB at {fm / 1e9:g} GHz", (fm / 1e9, lm), textcoords="offset points",
                    xytext=(6, -12), fontsize=7)
    ax.set_xlim(0, 16)
    ax.set_ylim(0, 45)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("loss, -|S21| (dB), 50 ohm single-ended")
    ax.set_title("Channel loss: model/channel.py, scikit-rf model (lines) and ngspice .ac of\n"
                 f"model/spice/channel.sp and a 5 m cable netlist (dots); {name}",
                 fontsize=8.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    plt.close(fig)
    note(f"wrote {png} ({png.stat().st_size // 1024} kB)")


def main() -> int:
    ap = argparse.ArgumentParser(description="channel bench")
    ap.add_argument("--plot", type=Path, help="also write the loss plot (PNG) here")
    args = ap.parse_args()
    wd = run_folder()
    if not NETLIST.is_file():
        raise spice.SimError(f"the committed channel netlist is missing: {NETLIST}")
    netlist = NETLIST.resolve()

    # 5 m of cable alone: ngspice .ac of a 5 m netlist written here by the model's netlister
    cable5 = wd / "cable_5m.sp"
    cable5.write_text(ch.cable_netlist_text(ch.CABLE_FIT_LENGTH, "cable_5m"))
    deck = wd / "ac_cable5m.sp"
    deck.write_text(ac_deck(cable5, "cable_5m", ch.CABLE_FIT_FREQ, "cable5m"))
    spice.run(deck, wd)
    figures = {"cable_5m_loss_db": loss_at(wd / "cable5m_point.txt", ch.CABLE_FIT_FREQ)}
    note("cable_5m_loss_db: ngspice .ac of 5 m of the cable model (bridged-T fit + T line, written "
         "by model/channel.py into the run folder), 50 ohm ports, 2.56 GHz")

    sweeps = {"cable5m": spice.read_wrdata(wd / "cable5m_sweep.txt", 1)}
    sweeps["cable5m"] = (sweeps["cable5m"][0], sweeps["cable5m"][1][0])
    for sub, key, fig in (("channel_10db", "ch10", "loss_8g_db"),
                          ("channel_14db", "ch14", "eye_14db_loss_8g_db")):
        deck = wd / f"ac_{sub}.sp"
        deck.write_text(ac_deck(netlist, sub, ch.CHANNEL_FREQ, key))
        spice.run(deck, wd)
        figures[fig] = loss_at(wd / f"{key}_point.txt", ch.CHANNEL_FREQ)
        fs, (ls,) = spice.read_wrdata(wd / f"{key}_sweep.txt", 1)
        sweeps[key] = (fs, ls)
    note("loss_8g_db, eye_14db_loss_8g_db: ngspice .ac of model/spice/channel.sp, 50 ohm ports, 8 GHz")

    # pulse: SPICE transient against the model's inverse FFT
    deck = wd / "tran_channel_10db.sp"
    deck.write_text(tran_deck(netlist, "channel_10db", "pulse10"))
    t0 = time.monotonic()
    log = spice.run(deck, wd)
    wall = time.monotonic() - t0
    t, v_model = model_pulse()
    v_spice = spice_pulse_on(wd / "pulse10.txt", t)
    figures["pulse_error_pct"] = ch.pulse_error_pct(v_model, v_spice)
    peak = int(np.argmax(v_model))
    note(f"pulse: model peak {v_model[peak] * 1e3:.1f} mV at {t[peak] * 1e12:.0f} ps (source pulse "
         f"centre at {(T_PULSE + ch.SYMBOL / 2 + ch.EDGE / 2) * 1e12:.1f} ps); SPICE peak "
         f"{v_spice.max() * 1e3:.1f} mV at {t[int(np.argmax(v_spice))] * 1e12:.0f} ps")
    note(f"transient cost: one channel_10db, 18 ns at 1 ps: {analysis_seconds(log):.2f} s analysis "
         f"({wall:.2f} s wall, ngspice one thread)")

    for name in ("cable_5m_loss_db", "loss_8g_db", "pulse_error_pct", "eye_14db_loss_8g_db"):
        check(name, figures[name])
        print(f"{name} = {figures[name]:.3f}")
    plot(wd / "channel_loss.png", sweeps, run_name(wd))
    if args.plot:
        plot(args.plot, sweeps, run_name(wd))
    cpu = os.times()
    print(f"cpu_seconds = {cpu.user + cpu.system + cpu.children_user + cpu.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, OSError) as e:
        print(f"channel bench FAILED: {e}", file=sys.stderr)
        sys.exit(1)
