"""Junction areas, local loads and whole fins on every block and netlister (pam4tx.junction)."""
import subprocess
from pathlib import Path

import pytest

from pam4tx.junction import (NetlistRuleError, instance_misses, junction_params, read_blocks,
                             rule_misses, shared_terminals)

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = sorted((ROOT / "circuits").glob("*.sp"))

JUNCTION_1FIN = "asej=918a adej=918a psej=95n pdej=95n"

STACK = f"""* two-high stack
.subckt st a b y vdd vss params: mult=1
Nn1 y a s vss nmos_lvt l=20n nfin=2 {junction_params(2, True, False)}
Nn2 s b vss vss nmos_lvt l=20n nfin=2 {junction_params(2, False, True)}
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 m={{mult}} {junction_params(2)}
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 m={{mult}} {junction_params(2)}
Cs s vss {{0.15f*cap_scale}}
.ends st
"""


def test_geometry_of_one_fin():
    assert junction_params(1) == JUNCTION_1FIN
    assert junction_params(3) == "asej=2754a adej=2754a psej=285n pdej=285n"
    # half of a shared diffusion: half the area, its two sides only
    assert junction_params(1, source_shared=True) == "asej=459a adej=918a psej=34n pdej=95n"
    assert junction_params(1, drain_shared=True) == "asej=918a adej=459a psej=95n pdej=34n"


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
    assert {"clkbuf", "clkdiv", "ser21", "mux4", "predrv", "sst_unit", "sst_trim", "pad", "selector",
            "comparator", "refladder", "replica"} <= names


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.stem)
def test_every_block_keeps_the_rules(path):
    assert rule_misses(path.read_text(), path.name) == []


def _all_blocks():
    blocks = []
    for path in BLOCKS:
        blocks += read_blocks(path.read_text())
    return blocks


@pytest.mark.parametrize("args", [
    ["-kpost", "0", "-kpre", "0", "-trim", "0,0"],
    ["-kpost", "9", "-kpre", "5", "-trim", "3,-7"],
    ["-kpost", "18", "-kpre", "10", "-trim", "-16,16", "-trimnets", "pins", "-codes", "pins"],
], ids=["neutral", "ffe_trim", "pins"])
def test_driver_netlister_keeps_the_rules(tmp_path, args):
    out = tmp_path / "driver.sp"
    subprocess.run(["tclsh", str(ROOT / "circuits/top/driver.tcl"), "-out", str(out)] + args,
                   check=True, capture_output=True, text=True)
    text = out.read_text()
    assert rule_misses(text, "driver.sp") == []
    assert instance_misses(text, _all_blocks(), "driver.sp") == []
