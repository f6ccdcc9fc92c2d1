"""Threshold mismatch on a netlist: a per-device `delvtrand` from a named seed.

ASAP7 has no mismatch models, so each BSIM-CMG device gets its own threshold shift, drawn from
N(0, sigma / sqrt(m)) with m the device's own multiplicity (a device with m = 4 stands for four
devices in parallel, whose shifts average). A subcircuit instanced more than once must not share its
draws, so every instance of a subcircuit that holds devices becomes its own copy (`<name>_mm<k>`),
down the hierarchy. Subcircuits that the text defines but never instances are taken as the deck's top
level (instanced once by the deck).

The seeds are named, and each name stands for a fixed integer, so a run is repeatable.
"""
from __future__ import annotations

import math
import re

import numpy as np

SIGMA_V = 0.015
SEEDS = {"mc1": 1101, "mc2": 2203, "mc3": 3307, "mc4": 4409, "mc5": 5501}
DEVICE_MODELS = ("nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt", "nmos_rvt", "pmos_rvt",
                 "nmos_sram", "pmos_sram")


class MismatchError(ValueError):
    """A netlist or seed that mismatch can't be applied to."""


def seed_value(name: str) -> int:
    if name not in SEEDS:
        raise MismatchError(f"unknown mismatch seed {name!r}; the seeds are {', '.join(SEEDS)}")
    return SEEDS[name]


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    """Positional tokens and k=v parameters (a `params:` keyword is dropped)."""
    pos, par = [], {}
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    for tok in re.findall(r"\S+=\{[^}]*\}|\S+", joined):
        if tok.lower() == "params:":
            continue
        if "=" in tok:
            k, v = tok.split("=", 1)
            par[k.lower()] = v
        else:
            pos.append(tok)
    return pos, par


def _eval(expr: str, env: dict[str, float]) -> float:
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]
    try:
        return float(eval(e, {"__builtins__": {}}, {"sqrt": math.sqrt, **env}))
    except Exception as err:
        raise MismatchError(f"can't evaluate {expr!r} with {env}") from err


def _is_device(line: str) -> bool:
    toks = line.partition(";")[0].split()
    return bool(toks) and toks[0][0] in "Nn" and any(t.lower() in DEVICE_MODELS for t in toks[1:7])


class _Subckt:
    def __init__(self, name: str, ports: list[str], defaults: dict[str, str], body: list[str]):
        self.name, self.ports, self.defaults, self.body = name, ports, defaults, body

    def has_devices(self, table: dict[str, "_Subckt"]) -> bool:
        for line in self.body:
            if _is_device(line):
                return True
            inst = _instance(line)
            if inst and inst[0] in table and table[inst[0]].has_devices(table):
                return True
        return False


def _instance(line: str):
    """(subckt name, index of that token, params) of an X line, or None."""
    toks = line.partition(";")[0].split()
    if not toks or toks[0][0] not in "Xx":
        return None
    first_kv = next((i for i, t in enumerate(toks) if "=" in t), len(toks))
    if toks[first_kv - 1].lower() == "params:":
        first_kv -= 1
    k = first_kv - 1
    _, par = split_params(toks[first_kv:])
    return toks[k].lower(), k, par


def _parse(text: str):
    lines = _join_continuations(text)
    table: dict[str, _Subckt] = {}
    top: list[str] = []
    cur = None
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise MismatchError("nested .subckt definitions")
            toks = line.split()
            pos, par = split_params(toks[1:])
            cur = _Subckt(pos[0].lower(), pos[1:], par, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise MismatchError(".ends without .subckt")
            table[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.body.append(line)
        else:
            top.append(line)
    if cur is not None:
        raise MismatchError(f"subckt {cur.name} has no .ends")
    return lines, table, top


def apply(text: str, seed: str, sigma: float = SIGMA_V) -> str:
    """The netlist text with a threshold shift on every device, per instance, from the named seed."""
    rng = np.random.default_rng(seed_value(seed))
    _, table, top = _parse(text)
    if not table and not any(_is_device(l) for l in top):
        raise MismatchError("the text holds no devices and no subcircuits")
    used = {inst[0] for sc in table.values() for inst in map(_instance, sc.body) if inst}
    used |= {inst[0] for inst in map(_instance, top) if inst}
    copies: list[str] = []
    count = [0]

    def shift(line: str, env: dict[str, float]) -> str:
        line, _, comment = line.partition(";")
        line = line.rstrip()
        toks = line.split()
        _, par = split_params(toks[1:])
        m = _eval(par["m"], env) if "m" in par else 1.0
        if m <= 0:
            raise MismatchError(f"device with m = {m}: {line.strip()}")
        value = float(rng.standard_normal()) * sigma / math.sqrt(m)
        if "delvtrand" in par:
            value += _eval(par["delvtrand"], env)
            line = re.sub(r"(?i)delvtrand\s*=\s*(\{[^}]*\}|\S+)", "", line).rstrip()
        return f"{line} delvtrand={value:.6g}" + (f" ;{comment}" if comment else "")

    def body_of(sc: _Subckt, env: dict[str, float]) -> list[str]:
        out = []
        for line in sc.body:
            if _is_device(line):
                out.append(shift(line, env))
                continue
            inst = _instance(line)
            if inst and inst[0] in table and table[inst[0]].has_devices(table):
                name, k, par = inst
                child = table[name]
                child_env = {kk: _eval(v, env) for kk, v in child.defaults.items()}
                child_env.update({kk: _eval(v, env) for kk, v in par.items()})
                count[0] += 1
                new = f"{name}_mm{count[0]}"
                copies.append(f".subckt {new} {' '.join(child.ports)}"
                              + (" params: " + " ".join(f"{a}={b}" for a, b in child.defaults.items())
                                 if child.defaults else ""))
                copies.extend(body_of(child, child_env))
                copies.append(f".ends {new}")
                toks = line.partition(";")[0].split()
                toks[k] = new
                line = " ".join(toks)
            out.append(line)
        return out

    out_top = []
    for line in top:
        if _is_device(line):
            out_top.append(shift(line, {}))
            continue
        inst = _instance(line)
        if inst and inst[0] in table and table[inst[0]].has_devices(table):
            fake = _Subckt("top", [], {}, [line])
            out_top.extend(body_of(fake, {}))
        else:
            out_top.append(line)
    # subcircuits never instanced here stand for the deck's top level, instanced once by it
    roots = []
    for name, sc in table.items():
        if name in used or not sc.has_devices(table):
            continue
        env = {k: _eval(v, {}) for k, v in sc.defaults.items()}
        roots.append(f".subckt {sc.name} {' '.join(sc.ports)}"
                     + (" params: " + " ".join(f"{a}={b}" for a, b in sc.defaults.items()) if sc.defaults else ""))
        roots.extend(body_of(sc, env))
        roots.append(f".ends {sc.name}")
    defs = []
    for name, sc in table.items():
        if name in used or not sc.has_devices(table):
            defs.append(f".subckt {sc.name} {' '.join(sc.ports)}"
                        + (" params: " + " ".join(f"{a}={b}" for a, b in sc.defaults.items()) if sc.defaults else ""))
            defs.extend(sc.body)
            defs.append(f".ends {sc.name}")
    header = [f"* threshold mismatch: seed {seed}, sigma {sigma * 1e3:g} mV / sqrt(m), written by pam4tx.mismatch"]
    return "\n".join(header + defs + copies + roots + out_top) + "\n"
