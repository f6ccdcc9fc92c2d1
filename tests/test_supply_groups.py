"""Each block group on its own supply: the serialiser and driver wiring, and sst_trim's front end."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SERIALIZER = {"clkbuf": "vdd_clock", "clkdiv": "vdd_ser", "ser21": "vdd_ser", "mux4": "vdd_mux"}
DRIVER = {"ffe_decode": ["vdd_predrv"], "predrv": ["vdd_predrv"], "sst_unit": ["vdd_out"],
          "sst_trim": ["vdd_predrv", "vdd_out"], "pad": ["vdd_out"]}


def instances(text):
    """(subckt, positional nets) of every X line, joined continuations, comments and params left out."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        f = [t for t in line.split(";")[0].split() if "=" not in t]
        if f and f[0][0] in "Xx":
            out.append((f[-1], f[1:-1]))
    return out


def subckt_ports(text, name):
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    return [t for t in m.group(1).split() if "=" not in t and t != "params:"]


def test_serializer_groups():
    text = (ROOT / "circuits/top/serializer.sp").read_text()
    assert subckt_ports(text, "serializer")[-4:] == ["vdd_clock", "vdd_ser", "vdd_mux", "vss"]
    seen = {}
    for cell, nets in instances(text):
        assert nets[-2:] == [SERIALIZER[cell], "vss"], (cell, nets)
        seen[cell] = seen.get(cell, 0) + 1
    assert seen == {"clkbuf": 4, "clkdiv": 1, "ser21": 24, "mux4": 6}


def test_driver_groups():
    p = subprocess.run(["tclsh", str(ROOT / "circuits/top/driver.tcl"), "-out", "-"],
                       capture_output=True, text=True, check=True)
    text = p.stdout
    assert subckt_ports(text, "driver")[-3:] == ["vdd_predrv", "vdd_out", "vss"]
    seen = {}
    for cell, nets in instances(text):
        k = len(DRIVER[cell])
        assert nets[-k - 1:] == DRIVER[cell] + ["vss"], (cell, nets)
        seen[cell] = seen.get(cell, 0) + 1
    assert seen == {"ffe_decode": 1, "predrv": 10, "sst_unit": 20, "sst_trim": 12, "pad": 2}
    # the control pins are inputs only: no supply net of the IP among them
    controls = subckt_ports(text, "driver")[8:-3]
    assert len(controls) == 9 + 48 + 48 and not any(c.startswith("vdd") for c in controls)
    # no net of the old single supply is left
    assert not re.search(r"\bvdd\b", text.split(".subckt", 1)[1])


def test_sst_trim_front_end_on_its_own_supply():
    text = (ROOT / "circuits/sst_trim.sp").read_text()
    assert subckt_ports(text, "sst_trim")[-4:] == ["out", "vdd_front", "vdd", "vss"]
    front, legs = text.split("* legs, m = mult units", 1)
    devices = lambda part: [line.split() for line in part.splitlines() if line.startswith("N")]
    assert len(devices(front)) == 20 and len(devices(legs)) == 26
    for d in devices(front):
        assert "vdd" not in d[1:5], d
    for d in devices(legs):
        assert "vdd_front" not in d[1:5], d
    # wells: the front end's on vdd_front, the legs' on vdd
    assert {d[4] for d in devices(front) if d[5] == "pmos_lvt"} == {"vdd_front"}
    assert {d[4] for d in devices(legs) if d[5] == "pmos_lvt"} == {"vdd"}
