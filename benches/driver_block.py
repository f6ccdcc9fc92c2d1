"""Block bench of the SST driver at one corner.

    python3 benches/driver_block.py [--corner tt] [--quick] [--table] [--codes-only] [--trim-range]
                                    [--zcode N] [--lane-codes]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
from pam4tx import driverdc as dd  # noqa: E402
from pam4tx import spice  # noqa: E402
import driver_common as dc  # noqa: E402
import driver_levels  # noqa: E402
from pam4tx.runname import run_name  # noqa: E402

HOLD = 250e-12  # the level settles to < 0.3 mV in ~200 ps after a data change (slow tail, doc/failures.md)
DVT = 0.02
RT = 50.0
LEVELS = {"m3": (0, 0), "m1": (0, 1), "p1": (1, 0), "p3": (1, 1)}


class Bench:
    def __init__(self, corner: str, wd: Path):
        self.corner, self.wd = corner, Path(wd).resolve()
        env = spice.signoff_env()
        self.vdd = env["vdd"] if env else spice.corner_params(corner)["vdd"]
        self.hdr, self.cells = (Path(x).resolve() for x in spice.header_and_cells(self.wd, corner, cells=dc.CELLS))
        self.drv = dc.netlist(self.wd / "driver.sp")
        self.runs = 0

    def states(self, name: str, states: list[dict]):
        """One transient through the states, each carrying its codes, trim and FFE codes (pins)."""
        deck = self.wd / f"{name}.sp"
        deck.write_text(dc.states_deck(self.hdr, self.cells, self.drv, states, self.vdd, HOLD, f"{name}.dat",
                                       f"driver block bench, {name}, corner {self.corner}"))
        spice.run(deck, self.wd)
        self.runs += 1
        return dc.sample_states(self.wd / f"{name}.dat", len(states), HOLD)

    def z_at_code(self, c: int):
        """Impedances at code c on all four (pull-up and pull-down, both sides): P up / N down at +3.

        One run per level with the data static from the operating point on, so only the 20 mV
        termination step moves the pad (a data change leaves a slow tail: doc/failures.md).
        """
        z = {}
        for lvl, kp, kn in (("p3", "pu_p", "pd_n"), ("m3", "pd_p", "pu_n")):
            m, l = LEVELS[lvl]
            codes = {k: c for k in ("pu_p", "pd_p", "pu_n", "pd_n")}
            st = [{"bits": {"mainm": m, "mainl": l}, "dvt": dvt, "codes": codes, "ffe": (0, 0)}
                  for dvt in (0.0, DVT)]
            vp, vn = self.states(f"z{c:02d}{lvl}", st)
            vt0, vt1 = self.vdd / 2, self.vdd / 2 + DVT
            z[kp] = dd.zout_two_terms(vp[0], vt0, vp[1], vt1, RT)
            z[kn] = dd.zout_two_terms(vn[0], vt0, vn[1], vt1, RT)
        return z

    def code_search(self):
        table = {}
        for c in list(range(0, 61, 4)) + [63]:
            table[c] = self.z_at_code(c)
        keys = ("pu_p", "pd_p", "pu_n", "pd_n")
        near = {}
        for k in keys:
            cs = sorted(table)
            near[k] = dd.nearest_code(cs, [table[c][k] for c in cs])
        fine = set()
        for k in keys:
            fine |= {c for c in range(near[k] - 3, near[k] + 4) if 0 <= c <= 63}
        for c in sorted(fine - set(table)):
            table[c] = self.z_at_code(c)
        found, step = {}, {}
        for k in keys:
            cs = [c for c in sorted(table) if abs(c - near[k]) <= 4]
            found[k] = dd.nearest_code(cs, [table[c][k] for c in cs])
            zs = {c: table[c][k] for c in cs}
            c0 = found[k]
            nb = [abs(zs[c0] - zs[c]) / zs[c0] for c in (c0 - 1, c0 + 1) if c in zs]
            if not nb:
                raise spice.SimError(f"no neighbour of code {c0} measured for {k}")
            step[k] = 100 * max(nb)
        return table, found, step

    def levels(self, codes: dict, name="lv", trim: tuple[int, int] = (0, 0)):
        """Levels and impedances at the codes, FFE codes 0, the trim code (ti, to) on both sides."""
        pins = {"codes": codes, "trim": {"p": tuple(trim), "n": tuple(trim)}, "ffe": (0, 0)}
        vt0, vt1 = self.vdd / 2, self.vdd / 2 + DVT
        lv, zp, zn, vps, vns = [], [], [], [], []
        for lvl in ("m3", "m1", "p1", "p3"):
            m, l = LEVELS[lvl]
            st = [{"bits": {"mainm": m, "mainl": l}, "dvt": dvt, **pins} for dvt in (0.0, DVT)]
            vp, vn = self.states(f"{name}_{lvl}", st)
            lv.append(vp[0] - vn[0]); vps.append(vp[0]); vns.append(vn[0])
            zp.append(dd.zout_two_terms(vp[0], vt0, vp[1], vt1, RT))
            zn.append(dd.zout_two_terms(vn[0], vt0, vn[1], vt1, RT))
        return np.array(lv), zp, zn, np.array(vps), np.array(vns)

    def ffe_row(self, codes: dict, tap: str, k: int):
        """Steady levels (tap stream = inverted main, the logic's negative tap) and the +3 transition, with
        k units on the tap by the FFE code pins (the other tap's code 0)."""
        tm, tl = ("postm", "postl") if tap == "post" else ("prem", "prel")
        pins = {"codes": codes, "ffe": (0, k) if tap == "post" else (k, 0)}
        st = []
        for lvl in ("m3", "m1", "p1", "p3"):
            m, l = LEVELS[lvl]
            st.append({"bits": {"mainm": m, "mainl": l, tm: 1 - m, tl: 1 - l}, **pins})
        st.append({"bits": {"mainm": 1, "mainl": 1, tm: 1, tl: 1}, **pins})
        vp, vn = self.states(f"{tap}{k:02d}", st)
        d = vp - vn
        steady = d[:4]
        return {"deemph_db": dd.deemphasis_db(d[4], steady[3]),
                "ratio": dd.inner_outer_ratio(steady), "v3_steady": steady[3], "v3_trans": d[4]}

    def ac(self, codes: dict):
        """Pad admittances less the termination, level +1, FFE codes 0, neutral trim."""
        head = dc.deck_head(self.hdr, self.cells, self.drv,
                            f"driver block bench, .ac at the pads, corner {self.corner}",
                            pins=dc.pin_levels(self.drv, self.vdd, codes))
        lines = []
        for line in head:
            name = line.split()[0] if line.strip() else ""
            if name == "v_mainm":  # level +1: MSB 1, LSB 0 (source low -> stream high)
                parts = line.split("\n")
                parts[0] = "v_mainm s_mainm 0 0"
                line = "\n".join(parts)
            elif name == "v_mainl" or name in ("v_postm", "v_postl", "v_prem", "v_prel"):
                parts = line.split("\n")
                parts[0] = f"{name} s_{name[2:]} 0 {self.vdd}"
                line = "\n".join(parts)
            lines.append(line)
        lines += ["iacp 0 padp dc 0 ac 1", "iacn 0 padn dc 0 ac -1", ".options noopiter gminsteps=0",
                  ".control", "set noaskquit", "ac dec 40 10meg 8g",
                  "let zpr = real(v(padp))", "let zpi = imag(v(padp))",
                  "let znr = real(-v(padn))", "let zni = imag(-v(padn))",
                  "wrdata ac.dat zpr zpi znr zni", ".endc", ".end"]
        deck = self.wd / "ac.sp"
        deck.write_text("\n".join(lines) + "\n")
        spice.run(deck, self.wd)
        self.runs += 1
        f, (zpr, zpi, znr, zni) = spice.read_wrdata(self.wd / "ac.dat", 4)
        zp_tot, zn_tot = zpr + 1j * zpi, znr + 1j * zni
        yp = 1 / zp_tot - 1 / RT
        yn = 1 / zn_tot - 1 / RT
        return f, yp, yn


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--table", action="store_true", help="also the R2 table (doc/driver_dc_table.md)")
    ap.add_argument("--codes-only", action="store_true", help="code search, levels and impedance only")
    ap.add_argument("--quick", action="store_true",
                    help="the corner's first-cut codes (benches/lane_codes.toml) instead of a code search")
    ap.add_argument("--trim-range", action="store_true",
                    help="levels at the trim code's four extremes (second review of the plan, case 4)")
    ap.add_argument("--zcode", type=int, default=None,
                    help="impedance code for all four legs instead of the corner's first-cut codes (with --trim-range)")
    ap.add_argument("--lane-codes", action="store_true",
                    help="code search at the five corners, one after another -> benches/lane_codes.toml")
    a = ap.parse_args(argv)
    if a.lane_codes:
        return lane_codes()
    if a.trim_range:
        return trim_range(a.corner, a.zcode)
    wd = Path(__import__("os").environ.get("SIGNOFF_DIR") or ROOT / "build" / "driver_block" / a.corner)
    t0 = time.time()
    try:
        b = Bench(a.corner, wd)
        if a.quick:
            codes, step, table = first_cut_codes(a.corner), None, {}
        else:
            table, codes, step = b.code_search()
        lv, zp, zn, vp, vn = b.levels(codes)
        out = {"codes": codes, "step": step, "levels": lv, "zp": zp, "zn": zn, "vp": vp, "vn": vn,
               "table": table, "vdd": b.vdd}
        print(f"corner = {a.corner}")
        for k in ("pu_p", "pd_p", "pu_n", "pd_n"):
            print(f"code_{k} = {codes[k]}")
            if step is not None:
                print(f"code_step_{k}_pct = {step[k]:.3g}")
        for name, v in zip(("m3", "m1", "p1", "p3"), lv):
            print(f"level_{name}_mv = {1e3 * v:.2f}")
        print(f"swing_vppd = {dd.swing_vppd(lv):.4f}")
        print(f"inner_outer_ratio = {dd.inner_outer_ratio(lv):.5f}")
        print(f"rlm_before_trim = {dd.rlm(lv):.4f}")
        for name, z1, z2 in zip(("m3", "m1", "p1", "p3"), zp, zn):
            print(f"zout_p_{name}_ohm = {z1:.2f}")
            print(f"zout_n_{name}_ohm = {z2:.2f}")
        print(f"zout_min_ohm = {min(zp + zn):.2f}")
        print(f"zout_max_ohm = {max(zp + zn):.2f}")
        print(f"trim_step_mv = {1e3 * dd.trim_step_v(b.vdd):.3f}")
        if not a.codes_only:
            f, yp, yn = b.ac(codes)
            cs = 150e-15 * spice.corner_params(a.corner)["cap_scale"] if not spice.signoff_env() \
                else 150e-15 * spice.signoff_env()["cap_scale"]
            cp = dd.cap_from_admittance(f, yp) - cs
            cn = dd.cap_from_admittance(f, yn) - cs
            i1 = int(np.argmin(np.abs(f - 1e9)))
            print(f"pad_node_cap_p_1g_ff = {1e15 * cp[i1]:.1f}")
            print(f"pad_node_cap_n_1g_ff = {1e15 * cn[i1]:.1f}")
            print(f"pad_node_cap_p_8g_ff = {1e15 * cp[-1]:.1f}")
            print(f"pad_node_cap_n_8g_ff = {1e15 * cn[-1]:.1f}")
            zdd = 1 / yp + 1 / yn
            rl = dd.return_loss_db(zdd)
            print(f"rl_min_db = {rl.min():.2f}")
            print(f"rl_min_at_ghz = {f[int(np.argmin(rl))] / 1e9:.2f}")
            rl55 = dd.return_loss_db(1 / dd.at_source_impedance(yp, 55.0) + 1 / dd.at_source_impedance(yn, 55.0))
            print(f"rl_min_55_ohm_db = {rl55.min():.2f}")
            out.update(f=f, rl=rl)
            if a.table:
                png = driver_levels.plot_return_loss(
                    f, rl, ROOT / "build" / "plots" / "driver_rl.png",
                    f"driver + pad, schematic, {a.corner}, first-cut codes\n{run_name()}")
                print(f"driver_rl_png = {png}")
        if a.table:
            rows = []
            for tap, ks in (("post", range(0, 19)), ("pre", range(1, 11))):
                for k in ks:
                    r = b.ffe_row(codes, tap, k)
                    rows.append((tap, k, r))
                    print(f"{tap}_{k:02d}_db = {r['deemph_db']:.3f}")
            write_table(rows, a.corner, codes)
        print(f"runs = {b.runs}")
        print(f"bench_seconds = {time.time() - t0:.0f}")
        main.result = out
    except (spice.SimError, ValueError, RuntimeError) as e:
        print(f"driver_block: FAILED: {e}", file=sys.stderr)
        return 1
    return 0


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def first_cut_codes(corner: str) -> dict:
    """The corner's first-cut codes (benches/lane_codes.toml, made by make driver-codes)."""
    import tomllib
    with open(ROOT / "benches" / "lane_codes.toml", "rb") as f:
        table = tomllib.load(f)
    if corner not in table:
        raise spice.SimError(f"benches/lane_codes.toml holds no first-cut codes for corner {corner}: "
                             "run without --quick for the code search")
    return dc.codes_from_options(table[corner])[0]


def trim_range(corner: str, zcode: int | None) -> int:
    """Levels at the trim extremes, inner (ti) and outer (to) each +-16 alone, and at the first code of each.

    Prints each shift of the inner and outer levels as a percentage of the neutral level step
    (differential), the figure that the plan asks to reach +-8 % (the second review of the plan found
    that two units of trim give only +-5 %; the driver has four). The first codes (1, 0) and (0, 1)
    give the measured trim step, 0.67 % of a level step when the 1/8-unit segments weigh right.
    """
    env = spice.signoff_env()
    if env:
        corner = env["corner"]
    wd = Path(__import__("os").environ.get("SIGNOFF_DIR") or ROOT / "build" / "driver_trim" / corner)
    try:
        b = Bench(corner, wd)
        if zcode is not None:
            codes = dc.codes_from_options({"zpu": zcode, "zpd": zcode})[0]
        else:
            codes = first_cut_codes(corner)
        lv0 = b.levels(codes, name="t0", trim=(0, 0))[0]
        step = (lv0[3] - lv0[0]) / 3
        print(f"corner = {corner}")
        print("codes = " + " ".join(f"{k}={v}" for k, v in codes.items()))
        print(f"level_step_mv = {1e3 * step:.2f}")
        worst, first = [], {}
        for ti, to in ((16, 0), (-16, 0), (0, 16), (0, -16), (1, 0), (0, 1)):
            lv = b.levels(codes, name=f"t{ti:+d}_{to:+d}", trim=(ti, to))[0]
            inner, outer = dd.trim_shift_pct(lv0, lv)
            tag = f"ti{ti:+d}_to{to:+d}".replace("+", "p").replace("-", "m")
            print(f"{tag}_inner_shift_pct = {inner:.3f}")
            print(f"{tag}_outer_shift_pct = {outer:.3f}")
            if abs(ti) == 16 or abs(to) == 16:
                worst.append(abs(inner) if ti else abs(outer))
            else:
                first["inner" if ti else "outer"] = inner if ti else outer
        print(f"trim_range_min_pct = {min(worst):.2f}")
        # the first code moves only the last 1/8-unit segment, from -M to -L or +L
        for k, v in first.items():
            print(f"trim_step_{k}_pct = {v:.3f}")
            print(f"trim_step_{k}_mv = {v / 100 * 1e3 * step:.3f}")
    except (spice.SimError, ValueError, RuntimeError) as e:
        print(f"driver_block: FAILED: {e}", file=sys.stderr)
        return 1
    return 0


def _corner_codes(c):
    """One corner's code search, in its own run folder (one ngspice job at a time)."""
    b = Bench(c, ROOT / "build" / "driver_block" / c)
    table, codes, step = b.code_search()
    lv, zp, zn, vp, vn = b.levels(codes)
    return codes, step, lv, zp, zn


def lane_codes() -> int:
    """First-cut static codes per corner (nearest 50 ohm), from one code search each, FFE off."""
    res = {}
    t0 = time.time()
    jobs = int(__import__("os").environ.get("JOBS", "1"))
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {c: ex.submit(_corner_codes, c) for c in CORNERS}
        for c in CORNERS:
            try:
                res[c] = futs[c].result()
            except (spice.SimError, ValueError, RuntimeError) as e:
                print(f"driver_block: FAILED at {c}: {e}", file=sys.stderr)
                return 1
    for c in CORNERS:
        codes, step, lv, zp, zn = res[c]
        print(f"{c}.codes = {codes}")
        print(f"{c}.swing_vppd = {dd.swing_vppd(lv):.4f}")
        print(f"{c}.zout_min_ohm = {min(zp + zn):.2f}")
        print(f"{c}.zout_max_ohm = {max(zp + zn):.2f}")
    out = ["# First-cut static driver codes per corner. GENERATED by `make driver-codes`",
           f"# (benches/driver_block.py --lane-codes, schematic, {time.strftime('%Y-%m-%d')}, "
           f"{time.time() - t0:.0f} s): one impedance code search",
           "# per corner (every 4th code and the codes around the nearest), FFE off, neutral trim, each pad",
           "# 50 ohm to vdd/2; the code nearest 50 ohm per side. Not the calibration logic's codes. Do not edit.", ""]
    for c, (codes, step, lv, zp, zn) in res.items():
        out += [f"[{c}]", f"zpu_p = {codes['pu_p']}", f"zpd_p = {codes['pd_p']}",
                f"zpu_n = {codes['pu_n']}", f"zpd_n = {codes['pd_n']}", 'trim_p = "0,0"', 'trim_n = "0,0"',
                f"code_step_max_pct = {max(step.values()):.3f}",
                f"zout_min_ohm = {min(zp + zn):.2f}", f"zout_max_ohm = {max(zp + zn):.2f}",
                f"swing_vppd = {dd.swing_vppd(lv):.4f}",
                f"levels_mv = [{', '.join(f'{1e3 * v:.2f}' for v in lv)}]",
                f"rlm_before_trim = {dd.rlm(lv):.4f}", ""]
    (ROOT / "benches" / "lane_codes.toml").write_text("\n".join(out))
    return 0


def write_table(rows, corner, codes):
    post = [r for t, k, r in rows if t == "post"]
    pre = [r for t, k, r in rows if t == "pre"]
    lines = ["# Driver DC table (R2)", "",
             f"Generated by `make driver-dc-table` (benches/driver_block.py --table) at corner {corner}, schematic",
             f"(transistors), {time.strftime('%Y-%m-%d')}. Do not edit: rerun the target.", "",
             f"Codes: pull-up P {codes['pu_p']}, pull-down P {codes['pd_p']}, pull-up N {codes['pu_n']}, "
             f"pull-down N {codes['pd_n']} (nearest 50 ohm, this run's search); trim neutral (0,0).",
             "Loads: each pad 50 ohm to vdd/2. De-emphasis = 20 log10(V(+3, transition) / V(+3, steady)),",
             "steady = the tap's stream the inverse of main (the logic's negative tap). The trim's 4 units cancel",
             "at the neutral code, so the ideal is 20 log10(56 / (56 - 2k)) (56 tap units), not 60 / (60 - 2k).",
             "Ratio = (V(+1) - V(-1)) / (V(+3) - V(-3)) in the steady state, against 1/3.", "",
             "| tap | units | de-emphasis (dB) | ideal (dB) | step (dB) | inner/outer | error vs 1/3 (%) |",
             "|---|---|---|---|---|---|---|"]
    prev = {}
    for t, k, r in rows:
        base = prev.get(t, rows[0][2]["deemph_db"] if t == "pre" else None)
        step = "" if base is None else f"{r['deemph_db'] - base:.3f}"
        prev[t] = r["deemph_db"]
        err = 100 * (r["ratio"] * 3 - 1)
        lines.append(f"| {t} | {k} | {r['deemph_db']:.3f} | {dd.ideal_deemphasis_db(k):.3f} | {step} | "
                     f"{r['ratio']:.5f} | {err:+.2f} |")
    pd_ = [r["deemph_db"] for r in post]
    pr_ = [post[0]["deemph_db"]] + [r["deemph_db"] for r in pre]
    worst = max(abs(r["ratio"] * 3 - 1) for _, _, r in rows) * 100
    lines += ["", f"post_max_db = {pd_[-1]:.3f}", f"post_step_max_db = {dd.steps_db(pd_):.3f}",
              f"pre_max_db = {pr_[-1]:.3f}", f"pre_step_max_db = {dd.steps_db(pr_):.3f}",
              f"ratio_error_max_pct = {worst:.3f}", ""]
    for l in lines[-6:-1]:
        print(l)
    (ROOT / "doc" / "driver_dc_table.md").write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
