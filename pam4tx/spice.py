"""Running ngspice for the project's benches.

A bench run under `signoff run` gets its corner header ($SIGNOFF_HEADER: models, .temp, .param vdd,
res_scale, cap_scale, rext_scale, wire_scale) and its cells ($SIGNOFF_NETLIST). Run by hand (make
targets), the same two files are written here from the locked corner table and the cell files, so a
bench sees the same deck either way. By hand a bench also takes the crossed corners of
benches/crossed_corners.toml (make crossed), which signoff never sees.
"""
from __future__ import annotations

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pam4tx.limits.toml"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
CROSSED = ROOT / "benches" / "crossed_corners.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
SCALES = ("res_scale", "cap_scale", "rext_scale", "wire_scale")
# the specification's ranges, which bound every crossed corner
RANGES = {"vdd": (0.665, 0.735), "temp": (-20.0, 85.0), "res_scale": (0.85, 1.15), "cap_scale": (0.85, 1.15),
          "rext_scale": (0.99, 1.01), "wire_scale": (1.0, 1.0)}


class SimError(RuntimeError):
    """A simulation that did not run to its end, or whose output can't be read."""


# called with the deck of every ngspice run that ends well (the lane bench's progress counts them)
RUN_HOOKS: list = []


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    p = Path(root)
    if not (p / OSDI).is_file():
        raise SimError(f"the ASAP7 OSDI model is missing: {p / OSDI}")
    return p


def corners() -> dict[str, dict]:
    """The locked corners, then the crossed corners of the hand-run study, by name."""
    table = {c["name"]: c for c in _corner_table(LIMITS)}
    if CROSSED.is_file():
        for c in _corner_table(CROSSED):
            if c["name"] in table:
                raise SimError(f"{CROSSED.name}: {c['name']!r} is already a corner")
            _check_range(c)
            table[c["name"]] = c
    return table


def crossed_corners() -> list[str]:
    """Names of the crossed corners, in the order of their table (none without the table)."""
    return [c["name"] for c in _corner_table(CROSSED)] if CROSSED.is_file() else []


def _corner_table(path: Path) -> list[dict]:
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SimError(f"corner table unreadable: {path}: {e}") from e
    rows = data.get("corner")
    if not rows:
        raise SimError(f"corner table holds no [[corner]]: {path}")
    for c in rows:
        missing = [k for k in ("name", "process", "vdd", "temp") if k not in c]
        missing += [k for k in SCALES if k not in c.get("params", {})]
        if missing:
            raise SimError(f"{path.name}: corner {c.get('name', '?')!r} lacks {', '.join(missing)}")
        if c["process"] not in MODELS:
            raise SimError(f"{path.name}: corner {c['name']!r} has no process model {c['process']!r}")
    return rows


def _check_range(c: dict) -> None:
    """A crossing must stay inside the specification's ranges of supply, temperature and passives."""
    p = c["params"]
    values = {"vdd": c["vdd"], "temp": c["temp"], **{k: p[k] for k in RANGES if k in p}}
    for k, (lo, hi) in RANGES.items():
        if not lo - 1e-9 <= float(values[k]) <= hi + 1e-9:
            raise SimError(f"{CROSSED.name}: corner {c['name']!r} has {k} = {values[k]}, outside {lo}..{hi}")


def corner_params(corner: str, **override) -> dict:
    """vdd, temp, process and the passive scales of one corner, with overrides (wire_scale=2.0)."""
    table = corners()
    if corner not in table:
        raise SimError(f"no corner named {corner!r}; the corners are {', '.join(table)}")
    c = table[corner]
    p = {"corner": corner, "process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"])}
    p.update({k: float(v) for k, v in c.get("params", {}).items()})
    p.update({k: float(v) for k, v in override.items()})
    return p


def header_text(corner: str, **override) -> str:
    p = corner_params(corner, **override)
    table = "crossed corner table" if corner in crossed_corners() else "locked corner table"
    lines = [f"* corner {corner} (written by pam4tx.spice from the {table})",
             f".include {pdk_root() / 'asap7/models/ngspice' / MODELS[p['process']]}",
             f".temp {p['temp']:g}", f".param vdd={p['vdd']:g}"]
    for k in SCALES:
        lines.append(f".param {k}={p[k]:g}")
    return "\n".join(lines) + "\n"


def signoff_env() -> dict | None:
    """The corner that signoff gave this bench, or None when run by hand."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return None
    env = {"corner": os.environ.get("SIGNOFF_CORNER", "")}
    for k in ("VDD", "TEMP"):
        env[k.lower()] = float(os.environ[f"SIGNOFF_{k}"])
    for k in ("RES_SCALE", "CAP_SCALE", "REXT_SCALE", "WIRE_SCALE"):
        env[k.lower()] = float(os.environ[f"SIGNOFF_{k}"])
    env["process"] = os.environ.get("SIGNOFF_PROCESS", "")
    return env


def header_and_cells(workdir: Path, corner: str = "tt", cells: list[str] | None = None,
                     **override) -> tuple[Path, Path]:
    """Paths of the corner header and the cells netlist for a bench.

    Under signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as given. By hand: written into workdir,
    the header from the locked table at `corner` and the cells from circuits/<cell>.sp.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    hdr = workdir / "header.spice"
    hdr.write_text(header_text(corner, **override))
    net = workdir / "cells.spice"
    names = cells if cells is not None else sorted(p.stem for p in (ROOT / "circuits").glob("*.sp"))
    text = []
    for n in names:
        f = ROOT / "circuits" / f"{n}.sp"
        if not f.is_file():
            raise SimError(f"cell file missing: {f}")
        text.append(f.read_text())
    net.write_text("* cells of the bench\n" + "\n".join(text))
    return hdr, net


ERROR_PATTERNS = [r"^\s*error", r"fatal", r"aborted", r"singular matrix", r"timestep too small",
                  r"no convergence", r"could not find", r"unknown subckt", r"unable to find definition",
                  r"is not defined", r"simulation interrupted", r"measure .* failed"]


def run(deck: Path, workdir: Path, timeout_s: float = 3600, may_fail: tuple[str, ...] = (),
        watch=None) -> str:
    """Run `ngspice -b deck` in workdir with one thread and the ASAP7 OSDI model; return the log.

    Fails (SimError) on a non-zero exit, a time-out, or an error line in the log: ngspice aborts some
    ASAP7 runs with exit code 0, so the log is read. `may_fail` lists measure names allowed to fail, and
    log lines the caller checks itself ("tran simulation interrupted" after a `stop when` breakpoint).
    `watch` is handed each line of ngspice's output as it comes (its progress, " Reference value : t",
    is on stdout, which ngspice buffers on a pipe: the lines come a few kilobytes at a time).
    """
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {pdk_root() / OSDI}\n")
    args = ["ngspice", "-b", str(deck)]
    try:
        if watch is None:
            proc = subprocess.run(args, cwd=workdir, capture_output=True, text=True, timeout=timeout_s)
            code, out, err = proc.returncode, proc.stdout, proc.stderr
        else:
            code, out, err = run_watched(args, workdir, timeout_s, watch)
    except FileNotFoundError as e:
        raise SimError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise SimError(f"ngspice timed out after {timeout_s} s on {deck}") from e
    log = out + err
    (workdir / (Path(deck).stem + ".log")).write_text(log)
    if code != 0:
        raise SimError(f"ngspice exited {code} on {deck}; see {workdir}")
    bad = log_failures(log, may_fail)
    if bad:
        raise SimError(f"ngspice reported a failure on {deck}: {bad[0]}")
    for hook in RUN_HOOKS:
        hook(Path(deck))
    return log


def run_watched(args: list[str], workdir: Path, timeout_s: float, watch) -> tuple[int, str, str]:
    """A command's exit code, stdout and stderr as subprocess.run gives them, with each line of either
    (ended by CR or LF) handed to `watch` as it comes."""
    proc = subprocess.Popen(args, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    out: list[str] = []
    err: list[str] = []
    lock = threading.Lock()
    broken = []

    def pump(stream, sink):
        for line in stream:
            sink.append(line)
            with lock:
                if broken:
                    continue
                try:
                    watch(line)
                except Exception as e:
                    # a broken progress report must not stop the pipes being drained
                    broken.append(e)

    threads = [threading.Thread(target=pump, args=(proc.stdout, out), daemon=True),
               threading.Thread(target=pump, args=(proc.stderr, err), daemon=True)]
    for t in threads:
        t.start()
    try:
        proc.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        raise
    finally:
        for t in threads:
            t.join()
    return proc.returncode, "".join(out), "".join(err)


def log_failures(log: str, may_fail: tuple[str, ...] = ()) -> list[str]:
    """The lines of an ngspice log that say a run failed.

    A "singular matrix" warning met while ngspice steps gmin or sources for the operating point is no
    failure when a stepping method then completes or the transient operating point finishes (the point
    was found), though earlier methods may have given up on the way ("gmin stepping failed", then
    source stepping completes); anywhere else it is one.
    """
    lines = log.splitlines()
    out = []
    for i, line in enumerate(lines):
        low = line.lower()
        if not any(re.search(p, low) for p in ERROR_PATTERNS):
            continue
        if any(m.lower() in low for m in may_fail):
            continue
        if "singular matrix" in low and "warning" in low:
            rest = [x.lower() for x in lines[i + 1:]]
            done = next((j for j, x in enumerate(rest)
                         if "stepping completed" in x or "transient op finished successfully" in x), None)
            failed = next((j for j, x in enumerate(rest)
                           if ("failed" in x and "stepping failed" not in x) or "error" in x), None)
            if done is not None and (failed is None or done < failed):
                continue
        out.append(line.strip())
    return out


def read_wrdata(path: Path, ncols: int | None = None):
    """Read an ngspice `wrdata` file: columns of (x, y) pairs; returns x and the y columns.

    Fails on a missing, empty or garbled file.
    """
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimError(f"simulation output missing: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SimError(f"simulation output garbled: {path}: {e}") from e
    if data.size == 0 or data.shape[0] < 2:
        raise SimError(f"simulation output empty: {path}")
    if data.shape[1] % 2:
        raise SimError(f"simulation output has an odd column count: {path}")
    if ncols is not None and data.shape[1] != 2 * ncols:
        raise SimError(f"simulation output has {data.shape[1] // 2} signals, expected {ncols}: {path}")
    if not np.all(np.isfinite(data)):
        raise SimError(f"simulation output has non-finite values: {path}")
    x = data[:, 0]
    ys = [data[:, 2 * i + 1] for i in range(data.shape[1] // 2)]
    return x, ys


def meas_values(log: str) -> dict[str, float]:
    """`name = value` lines of ngspice's .meas/print output."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out
