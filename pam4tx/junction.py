"""Source and drain junctions of the kit's FinFETs, and the netlist rules that every block keeps.

The geometry comes from the kit's design rules (Conventions, junction areas): every source or drain lies
between two gate tracks, so its length is the gate pitch less the gate length. The perimeter is read per
fin, as if each fin's slice of active had its own sides, which overstates it for a device of several
fins. A diffusion shared by two devices in series (or in parallel, on the same net) is one diffusion:
each of the two terminals carries half of it. Supply terminals keep their own diffusions.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from pam4tx.mismatch import split_params

FIN_PITCH_NM = 27.0
GATE_PITCH_NM = 54.0
GATE_LENGTH_NM = 20.0
DIFFUSION_NM = GATE_PITCH_NM - GATE_LENGTH_NM

# per fin: own diffusion (outer edge and both sides), and half of a shared one (its two sides)
OWN_AREA_NM2 = FIN_PITCH_NM * DIFFUSION_NM
OWN_PERIMETER_NM = FIN_PITCH_NM + 2 * DIFFUSION_NM
SHARED_AREA_NM2 = OWN_AREA_NM2 / 2
SHARED_PERIMETER_NM = DIFFUSION_NM

JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
FINFET_MODELS = ("nmos_lvt", "pmos_lvt")
# supply nets of the blocks, of sst_trim's front end and of the benches' stand-ins
SUPPLY_NETS = ("vdd", "vss", "0", "gnd", "vdd_front", "vddb", "vdd_bench")


class NetlistRuleError(ValueError):
    """A netlist that can't be read for the rules."""


def _number(value: float) -> str:
    return f"{value:g}"


def junction_params(nfin: str | int, source_shared: bool = False, drain_shared: bool = False) -> str:
    """`asej adej psej pdej` for a device of `nfin` fins; areas in nm^2 ('a'), perimeters in nm ('n')."""
    def one(area: float, count: str) -> str:
        return f"{_number(area * int(count))}" if count.isdigit() else f"{{{_number(area)}e-18*({count})}}"

    fins = str(nfin).strip("{}")
    sa, sp = (SHARED_AREA_NM2, SHARED_PERIMETER_NM) if source_shared else (OWN_AREA_NM2, OWN_PERIMETER_NM)
    da, dp = (SHARED_AREA_NM2, SHARED_PERIMETER_NM) if drain_shared else (OWN_AREA_NM2, OWN_PERIMETER_NM)
    if fins.isdigit():
        n = int(fins)
        return (f"asej={_number(sa * n)}a adej={_number(da * n)}a "
                f"psej={_number(sp * n)}n pdej={_number(dp * n)}n")
    return (f"asej={{{_number(sa)}e-18*({fins})}} adej={{{_number(da)}e-18*({fins})}} "
            f"psej={{{_number(sp)}e-9*({fins})}} pdej={{{_number(dp)}e-9*({fins})}}")


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict[str, str]
    line: int


@dataclass
class Block:
    name: str
    ports: list[str]
    defaults: dict[str, str]
    devices: list[Device] = field(default_factory=list)
    capacitors: list[tuple[str, str]] = field(default_factory=list)
    nets: set[str] = field(default_factory=set)
    device_nets: set[str] = field(default_factory=set)


def _logical_lines(text: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.partition(";")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append((number, line.strip()))
    return out


def read_blocks(text: str) -> list[Block]:
    """Every `.subckt` of a netlist with its FinFETs, capacitors and nets."""
    blocks: list[Block] = []
    current: Block | None = None
    for number, line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            positional, named = split_params(tokens[1:])
            if not positional:
                raise NetlistRuleError(f"line {number}: a .subckt with no name")
            current = Block(positional[0], positional[1:], named)
            continue
        if head == ".ends":
            if current is None:
                raise NetlistRuleError(f"line {number}: .ends with no .subckt")
            blocks.append(current)
            current = None
            continue
        if current is None or head.startswith("."):
            continue
        kind = head[0]
        if kind == "n":
            positional, named = split_params(tokens[1:])
            if len(positional) < 5 or positional[4].lower() not in FINFET_MODELS:
                raise NetlistRuleError(f"line {number}: {tokens[0]} is not a FinFET line: {line}")
            d, g, s, b, model = positional[:5]
            current.devices.append(Device(tokens[0], d, g, s, b, model.lower(), named, number))
            current.nets.update((d, g, s))
            current.device_nets.update((d, g, s))
        elif kind == "c":
            if len(tokens) < 4:
                raise NetlistRuleError(f"line {number}: a capacitor needs two nodes and a value: {line}")
            current.capacitors.append((tokens[1], tokens[2]))
            current.nets.update(tokens[1:3])
        elif kind in "rx":
            positional, _ = split_params(tokens[1:])
            nodes = positional[:-1]
            current.nets.update(nodes)
    if current is not None:
        raise NetlistRuleError(f".subckt {current.name} has no .ends")
    return blocks


def shared_terminals(block: Block) -> set[tuple[str, str]]:
    """(device, 'source' or 'drain') pairs that sit on a diffusion shared with another device.

    On each signal net the source and drain terminals of one polarity are paired in the order written;
    each pair shares one diffusion and an odd one out keeps its own.
    """
    by_net: dict[tuple[str, str], list[tuple[str, str]]] = {}
    for dev in block.devices:
        for role, net in (("drain", dev.drain), ("source", dev.source)):
            if net.lower() in SUPPLY_NETS or dev.drain == dev.source:
                continue
            by_net.setdefault((net, dev.model), []).append((dev.name, role))
    shared: set[tuple[str, str]] = set()
    for terminals in by_net.values():
        for k in range(0, len(terminals) - 1, 2):
            shared.update(terminals[k:k + 2])
    return shared


def _fins_times_multiplier(dev: Device, defaults: dict[str, str],
                           overrides: dict[str, str] | None = None) -> float | None:
    env = {}
    for key, value in {**defaults, **(overrides or {})}.items():
        try:
            env[key] = float(str(value).strip("{}"))
        except ValueError:
            pass
    try:
        fins = float(eval(dev.params.get("nfin", "1").strip("{}"),
                          {"__builtins__": {}, "max": max, "min": min, "nint": round}, env))
        mult = float(eval(dev.params.get("m", "1").strip("{}"),
                          {"__builtins__": {}, "max": max, "min": min, "nint": round}, env))
    except Exception:
        return None
    return fins * mult


def rule_misses(text: str, source: str = "netlist") -> list[str]:
    """Every device without the junctions of the conventions or below one fin, and every device's local
    net without a load."""
    misses: list[str] = []
    for block in read_blocks(text):
        shared = shared_terminals(block)
        for dev in block.devices:
            missing = [k for k in JUNCTION_KEYS if k not in dev.params]
            if missing:
                misses.append(f"{source}:{dev.line}: {block.name}.{dev.name} has no {' '.join(missing)}")
            else:
                want = junction_params(dev.params.get("nfin", "1"), (dev.name, "source") in shared,
                                       (dev.name, "drain") in shared)
                have = " ".join(f"{k}={dev.params[k]}" for k in JUNCTION_KEYS)
                if have != want:
                    misses.append(f"{source}:{dev.line}: {block.name}.{dev.name} has {have}, not {want}")
            fins = _fins_times_multiplier(dev, block.defaults)
            if fins is None:
                misses.append(f"{source}:{dev.line}: {block.name}.{dev.name}: fins times m can't be evaluated")
            elif fins < 1:
                misses.append(f"{source}:{dev.line}: {block.name}.{dev.name} has {fins:g} fin (below one)")
        loaded = {n for pair in block.capacitors for n in pair}
        ports = {p.lower() for p in block.ports}
        # nets that only join instances are wires, stated once by the block that owns them
        for net in sorted(block.device_nets):
            if net.lower() in ports or net.lower() in SUPPLY_NETS or net in loaded:
                continue
            misses.append(f"{source}: {block.name}.{net} is a local net without a load")
    return misses


def instance_misses(text: str, blocks: list[Block], source: str = "netlist") -> list[str]:
    """Instances whose parameters put a device of their block below one fin (a fractional `mult`)."""
    table = {b.name.lower(): b for b in blocks}
    misses: list[str] = []
    for number, line in _logical_lines(text):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        positional, named = split_params(tokens[1:])
        block = table.get(positional[-1].lower()) if positional else None
        if block is None:
            continue
        for dev in block.devices:
            fins = _fins_times_multiplier(dev, block.defaults, named)
            if fins is None:
                misses.append(f"{source}:{number}: {tokens[0]}: fins of {block.name}.{dev.name} can't be evaluated")
            elif fins < 1:
                misses.append(f"{source}:{number}: {tokens[0]} puts {block.name}.{dev.name} at {fins:g} fin")
    return misses
