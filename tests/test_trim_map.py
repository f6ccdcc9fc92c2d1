"""The RTL's trim decode against circuits/top/driver.tcl and pam4tx.driverdc.trim_segments, every code,
and the weights of the wired segments."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from model.plant import choices_from_pins
from pam4tx.driverdc import trim_segments, trim_sums

ROOT = Path(__file__).resolve().parent.parent
CODES = [(ti, to) for ti in range(-16, 17) for to in range(-16, 17)]

TB = """`timescale 1ns / 1ps
module trim_map_tb;
    logic signed [5:0] inner, outer;
    wire [5:0] selm, sell, pos_p, pos_n;
    trim_decode dut (.inner(inner), .outer(outer), .selm(selm), .sell(sell), .pos_p(pos_p), .pos_n(pos_n));
    initial begin
        for (int ti = -16; ti <= 16; ti++)
            for (int to = -16; to <= 16; to++) begin
                inner = ti[5:0];
                outer = to[5:0];
                #1 $display("%0d,%0d %0d %0d %0d %0d", ti, to, selm, sell, pos_p, pos_n);
            end
        $finish;
    end
endmodule
"""


def parse_tcl_map(text: str) -> dict:
    """Lines 'ti,to c0 c1 c2 c3 c4 c5' -> {(ti, to): (c0, ..., c5)}."""
    out = {}
    for line in text.strip().splitlines():
        fields = line.split()
        if len(fields) != 7:
            raise ValueError(f"unparsed trim map line {line!r}")
        ti, to = (int(x) for x in fields[0].split(","))
        out[(ti, to)] = tuple(int(x) for x in fields[1:])
    return out


def parse_rtl_map(text: str) -> dict:
    """Lines 'ti,to selm sell pos_p pos_n' -> {(ti, to): (choices of side P, choices of side N)}."""
    out = {}
    for line in text.strip().splitlines():
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"unparsed RTL line {line!r}")
        ti, to = (int(x) for x in fields[0].split(","))
        selm, sell, pos_p, pos_n = (int(x) for x in fields[1:])
        out[(ti, to)] = (choices_from_pins(selm, sell, pos_p, "p"), choices_from_pins(selm, sell, pos_n, "n"))
    return out


def rtl_map(tmp: Path) -> dict:
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    tb = tmp / "trim_map_tb.sv"
    tb.write_text(TB)
    vvp = tmp / "trim_map.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "trim_map_tb", str(tb),
                    str(ROOT / "rtl" / "trim_decode.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    return parse_rtl_map("\n".join(l for l in run.stdout.splitlines() if "," in l and "$finish" not in l))


def test_rtl_decode_matches_driver_tcl_and_python(tmp_path):
    env = dict(os.environ, PAM4TX_TRIMMAP=";".join(f"{a},{b}" for a, b in CODES))
    tcl = subprocess.Popen(["tclsh", str(ROOT / "circuits" / "top" / "driver.tcl"), "-out", "-"], env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT)
    rtl = rtl_map(tmp_path)
    python = {code: tuple(trim_segments(*code)) for code in CODES}
    out, err = tcl.communicate(timeout=600)
    assert tcl.returncode == 0, err
    tcl_map = parse_tcl_map(out)

    assert set(rtl) == set(tcl_map) == set(python) == set(CODES)
    for code in CODES:
        choices_p, choices_n = rtl[code]
        assert choices_p == tcl_map[code] == python[code], f"trim {code}: RTL {choices_p}, " \
            f"driver.tcl {tcl_map[code]}, trim_segments {python[code]}"
        assert choices_n == choices_p, f"trim {code}: side N decodes to {choices_n}, side P to {choices_p}"


def test_known_codes_and_pin_sense(tmp_path):
    rtl = rtl_map(tmp_path)
    # neutral: the 2-unit segment +M, the rest -M; one step of inner trim moves the last 1/8 to -L
    assert rtl[(0, 0)][0] == (0, 1, 1, 1, 1, 1)
    assert rtl[(1, 0)][0] == (0, 1, 1, 1, 1, 3)
    assert rtl[(0, 1)][0] == (0, 1, 1, 1, 1, 2)
    assert rtl[(16, 16)][0] == (0, 0, 0, 0, 0, 0)
    assert rtl[(-16, 16)][0] == (2, 2, 2, 2, 2, 2)


@pytest.mark.parametrize("code", [(0, 0), (1, 0), (0, 1), (3, -7), (16, 16), (-16, 16), (-5, -11)])
def test_netlister_weights_follow_the_map(code):
    """The wired trim segments' signed conductance, in units, with their select pins at the levels the
    benches give a code, equals the map's sums on M and L."""
    import sys
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import driver_common as dc
    p = subprocess.run(["tclsh", str(ROOT / "circuits" / "top" / "driver.tcl"), "-out", "-"],
                       capture_output=True, text=True, check=True)
    pins = dc.trim_pin_values({"p": code, "n": code})
    a, b = trim_sums(trim_segments(*code))
    for side in ("p", "n"):
        sums, total, segments = {"m": 0.0, "l": 0.0}, 0.0, 0
        for line in p.stdout.splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith(f"Xt_{side}_"):
                continue
            params = dict(f.split("=") for f in fields if "=" in f)
            mult, weight = int(params["mult"]), float(params["weight"])
            assert mult == 1
            selm, sell, pos, posb = (pins[n] for n in fields[3:7])
            assert selm != sell and pos != posb, fields[0]
            plus = pos if side == "p" else not pos
            sums["m" if selm else "l"] += weight * (1 if plus else -1)
            total += weight
            segments += 1
        assert segments == 6 and total == pytest.approx(4.0)
        assert (sums["m"], sums["l"]) == pytest.approx((a / 8, b / 8)), side


def test_garbled_maps_fail():
    with pytest.raises(ValueError):
        parse_tcl_map("0,0 0 1 1 1 1")
    with pytest.raises(ValueError):
        parse_rtl_map("0,0 63 0 1")
    with pytest.raises(ValueError):
        parse_rtl_map("0,0 63 63 1 62")       # a segment selecting both M and L
