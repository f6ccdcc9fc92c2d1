"""Junction areas, local loads and whole fins on every block and netlister (pam4tx.junction)."""
import subprocess
import sys
from pathlib import Path

import pytest

from pam4tx.junction import (SUPPLY_NETS, NetlistRuleError, instance_misses, junction_params, read_blocks,
                             rule_misses, shared_terminals)

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "blocks")]
BLOCKS = sorted((ROOT / "circuits").glob("*.sp"))

JUNCTION_1FIN = "asej=918a adej=918a psej=95n pdej=95n"

STACK = f"""* two-high stack
.subckt st a b y vdd vss params: mult=1
Nn1 y a s vss nmos_lvt l=20n nfin=2 {junction_params(2, True, False)}
Nn2 s b vss vss nmos_lvt l=20n nfin=2 {junction_params(2, False, True)}
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 m={{mult}} {junction_params(2, False, True)}
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 m={{mult}} {junction_params(2, False, True)}
Cs s vss {{0.15f*cap_scale}}
.ends st
"""


def test_geometry_of_one_fin():
    assert junction_params(1) == JUNCTION_1FIN
    assert junction_params(3) == "asej=2754a adej=2754a psej=285n pdej=285n"
    # half of a shared diffusion: half the area, its two sides only
    assert junction_params(1, source_shared=True) == "asej=459a adej=918a psej=34n pdej=95n"
    assert junction_params(1, drain_shared=True) == "asej=918a adej=459a psej=95n pdej=34n"


def test_geometry_of_eight_fins():
    # the per-fin reading: both 34 nm sides of every fin, 760 nm where one slice of active has 284 nm
    assert junction_params(8) == "asej=7344a adej=7344a psej=760n pdej=760n"
    assert junction_params(8, True, True) == "asej=3672a adej=3672a psej=272n pdej=272n"


def test_geometry_of_an_expression():
    p = junction_params("{max(1,nint(16*drive))}")
    assert "asej={918e-18*(max(1,nint(16*drive)))}" in p and "pdej={95e-9*(max(1,nint(16*drive)))}" in p


def test_stack_node_is_shared_and_outputs_are_not():
    (block,) = read_blocks(STACK)
    shared = shared_terminals(block)
    assert ("Nn1", "source") in shared and ("Nn2", "drain") in shared
    # y: one NMOS drain (own) and two PMOS drains (one shared pair)
    assert ("Nn1", "drain") not in shared
    assert ("Np1", "drain") in shared and ("Np2", "drain") in shared


def _parallel_pair(net: str, model: str, source_shared: bool) -> str:
    body = "vss" if model == "nmos_lvt" else net
    return "\n".join([
        f".subckt par a b y {net} vss",
        f"N1 y a {net} {body} {model} l=20n nfin=8 {junction_params(8, source_shared, True)}",
        f"N2 y b {net} {body} {model} l=20n nfin=8 {junction_params(8, source_shared, True)}",
        ".ends par", ""])


@pytest.mark.parametrize("net", ["vdd", "vss", "vdd_front", "vddb", "vdd_bench"])
def test_supply_terminal_keeps_its_own_diffusion(net):
    assert net in SUPPLY_NETS
    model = "nmos_lvt" if net == "vss" else "pmos_lvt"
    (block,) = read_blocks(_parallel_pair(net, model, False))
    shared = shared_terminals(block)
    assert ("N1", "source") not in shared and ("N2", "source") not in shared
    assert ("N1", "drain") in shared and ("N2", "drain") in shared
    assert rule_misses(_parallel_pair(net, model, False)) == []
    misses = rule_misses(_parallel_pair(net, model, True))
    assert len(misses) == 2 and all("asej=3672a" in m and "not asej=7344a" in m for m in misses)


def test_signal_net_pairs_its_terminals():
    (block,) = read_blocks(_parallel_pair("vdd_x", "pmos_lvt", True))
    assert {("N1", "source"), ("N2", "source")} <= shared_terminals(block)
    assert rule_misses(_parallel_pair("vdd_x", "pmos_lvt", True)) == []
    assert len(rule_misses(_parallel_pair("vdd_x", "pmos_lvt", False))) == 2


def test_wrong_pairing_is_listed():
    text = STACK.replace(f"Nn1 y a s vss nmos_lvt l=20n nfin=2 {junction_params(2, True, False)}",
                         f"Nn1 y a s vss nmos_lvt l=20n nfin=2 {junction_params(2)}")
    misses = rule_misses(text)
    assert len(misses) == 1 and "st.Nn1 has asej=1836a" in misses[0] and "not asej=918a" in misses[0]


def test_clean_block_has_no_miss():
    assert rule_misses(STACK) == []


def test_missing_junction_key_is_listed():
    text = STACK.replace(f"Nn2 s b vss vss nmos_lvt l=20n nfin=2 {junction_params(2, False, True)}",
                         "Nn2 s b vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n")
    misses = rule_misses(text)
    assert len(misses) == 1 and "st.Nn2 has no pdej" in misses[0]


def test_local_net_without_load_is_listed():
    misses = rule_misses(STACK.replace("Cs s vss {0.15f*cap_scale}\n", ""))
    assert misses == ["netlist: st.s is a local net without a load"]


def test_device_below_one_fin_is_listed():
    text = STACK.replace("Nn1 y a s vss nmos_lvt l=20n nfin=2", "Nn1 y a s vss nmos_lvt l=20n nfin=2 m=0.25")
    misses = rule_misses(text)
    assert len(misses) == 1 and "0.5 fin" in misses[0]


def test_fractional_instance_multiplier_is_listed():
    blocks = read_blocks(STACK)
    assert instance_misses("X1 a b y vdd vss st mult=2\n", blocks) == []
    misses = instance_misses("X1 a b y vdd vss st mult=0.125\n", blocks)
    assert len(misses) == 2 and all("0.25 fin" in m for m in misses)


def test_garbled_netlist_fails():
    with pytest.raises(NetlistRuleError):
        read_blocks(".subckt st a vdd vss\nNn1 y a vss vss resistor_lvt nfin=1\n.ends st\n")
    with pytest.raises(NetlistRuleError):
        read_blocks(".subckt st a vdd vss\nNn1 y a vss vss nmos_lvt nfin=1\n")


def test_blocks_are_present():
    names = {p.stem for p in BLOCKS}
    assert {"clkbuf", "clkdiv", "ser21", "mux4", "ffe_decode", "predrv", "sst_unit", "sst_trim", "pad", "selector",
            "comparator", "refladder", "replica"} <= names


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.stem)
def test_every_block_keeps_the_rules(path):
    assert rule_misses(path.read_text(), path.name) == []


def _all_blocks():
    blocks = []
    for path in BLOCKS:
        blocks += read_blocks(path.read_text())
    return blocks


def test_driver_netlister_keeps_the_rules(tmp_path):
    out = tmp_path / "driver.sp"
    subprocess.run(["tclsh", str(ROOT / "circuits/top/driver.tcl"), "-out", str(out)],
                   check=True, capture_output=True, text=True)
    text = out.read_text()
    assert rule_misses(text, "driver.sp") == []
    assert instance_misses(text, _all_blocks(), "driver.sp") == []


@pytest.mark.parametrize("args", [["-kpost", "15"], ["-codes", "ties"], ["-out"]])
def test_driver_netlister_refuses_old_options(tmp_path, args):
    p = subprocess.run(["tclsh", str(ROOT / "circuits/top/driver.tcl"), "-out", str(tmp_path / "d.sp"), *args],
                       capture_output=True, text=True)
    assert p.returncode != 0 and not (tmp_path / "d.sp").exists()


def test_bench_standins_keep_the_rules(tmp_path):
    import comparator_common
    import driver_common
    import refladder_block
    drv = tmp_path / "driver.sp"
    subprocess.run(["tclsh", str(ROOT / "circuits/top/driver.tcl"), "-out", str(drv)], check=True)
    texts = {"code_register": comparator_common.code_register(),
             "bench_inverter": "\n".join(refladder_block.bench_inverter("inv8", 8, "eight fins")),
             "deck_head": "\n".join(driver_common.deck_head(drv, drv, drv, "stand-ins"))}
    for name, text in texts.items():
        assert read_blocks(text), name
        assert rule_misses(text, name) == []


def test_lane_deck_bench_devices_keep_own_diffusions(tmp_path):
    files = {}
    for name in ("header", "cells", "serializer", "stim"):
        files[name] = tmp_path / f"{name}.sp"
        files[name].write_text("* empty\n")
    deck = tmp_path / "clock.sp"
    subprocess.run(["tclsh", str(ROOT / "circuits/top/lane.tcl"), "-out", str(deck), "-mode", "clock",
                    "-header", str(files["header"]), "-cells", str(files["cells"]),
                    "-serializer", str(files["serializer"]), "-stim", str(files["stim"]), "-stop", "1n"],
                   check=True, capture_output=True, text=True)
    lines = [line.partition(";")[0] for line in deck.read_text().splitlines() if line.startswith("N")]
    assert len(lines) == 100
    (block,) = read_blocks(".subckt bench vdd_bench\n" + "\n".join(lines) + "\n.ends bench\n")
    shared = shared_terminals(block)
    assert not shared
    for dev in block.devices:
        want = junction_params(dev.params["nfin"])
        assert " ".join(f"{k}={dev.params[k]}" for k in ("asej", "adej", "psej", "pdej")) == want, dev.name
