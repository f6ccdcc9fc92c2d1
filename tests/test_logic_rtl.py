"""Quick RTL checks in Icarus: the reset test, the serialiser, PRBS generator and checker, registers
(the logic bench's own cases, without the calibrations)."""
import json
import shutil
import subprocess

import pytest

from pam4tx import calibrate

QUICK = "reset_unknowns|serializer_lane_stream|prbs_generator|prbs_checker|registers"


def test_quick_rtl_cases(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    runner = calibrate.build(tmp_path / "sim_build", tmp_path / "build.log")
    results = calibrate.run_tests(runner, "logic_cases", tmp_path, tmp_path / "results.xml",
                                  {"PAM4TX_LOGIC_OUT": str(tmp_path / "cases"),
                                   "COCOTB_TEST_FILTER": QUICK}, tmp_path / "sim.log")
    assert set(results) == set(QUICK.split("|"))
    failed = {name: r["message"] for name, r in results.items() if not r["passed"]}
    assert not failed, failed
    reset = json.loads((tmp_path / "cases" / "reset_unknowns.json").read_text())
    assert reset["unknown_output_bits"] == 0


def run_iverilog(tmp_path, top_sv: str, modules: list[str], vectors: list[str]) -> list[str]:
    """Compile a small testbench with RTL modules, feed it vector lines, return its output lines."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "vectors.txt").write_text("\n".join(vectors) + "\n")
    (tmp_path / "tb.sv").write_text(top_sv)
    rtl = [str(calibrate.RTL_DIR / m) for m in modules]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.sv"), *rtl],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, check=True,
                         capture_output=True, text=True).stdout
    return [line for line in out.splitlines() if line.startswith("r ")]


ARITH_TB = """`timescale 1ns/1ps
module tb;
  logic ck1g = 0, rst_n = 0, start = 0, divide = 0;
  logic signed [23:0] a; logic signed [15:0] b;
  wire busy, done; wire signed [25:0] result;
  integer fd, d, x, y;
  cal_arith u (.*);
  always #0.5 ck1g = ~ck1g;
  initial begin
    #2.2 rst_n = 1;
    fd = $fopen("vectors.txt", "r");
    while ($fscanf(fd, "%d %d %d\\n", d, x, y) == 3) begin
      @(negedge ck1g); divide = d; a = x; b = y; start = 1;
      @(negedge ck1g); start = 0;
      while (!done) @(negedge ck1g);
      $display("r %0d", result);
    end
    $finish;
  end
endmodule
"""


def test_cal_arith_signs_truncation_and_saturation(tmp_path):
    cases = [  # (divide, a, b, expected)
        (0, 300, 7, 2100), (0, -300, 7, -2100), (0, 300, -7, -2100), (0, -300, -7, 2100),
        (0, 1000, 384, 384000), (0, 0, -384, 0), (0, 32767, 1023, 33520641),
        (1, 7 << 8, 64, 28), (1, -(7 << 8), 64, -28), (1, 7 << 8, -64, -28), (1, 100, 7, 14),
        (1, -100, 7, -14), (1, 6, 7, 0), (1, 5120, 5, 1023), (1, -999999, 3, -1023), (1, 1024 * 9, 9, 1023),
        (1, 1023 * 9, 9, 1023), (1, 1022 * 9 + 8, 9, 1022),
    ]
    got = run_iverilog(tmp_path, ARITH_TB, ["cal_arith.sv"], [f"{d} {a} {b}" for d, a, b, _ in cases])
    assert len(got) == len(cases)
    for (d, a, b, want), line in zip(cases, got):
        assert int(line.split()[1]) == want, f"{'divide' if d else 'multiply'} {a}, {b}: {line} not {want}"


CHECK_TB = """`timescale 1ns/1ps
module tb;
  logic ck1g = 0, rst_n = 0;
  logic [3:0][11:0] level;
  wire ok;
  integer fd, m3, m1, p1, p3;
  cal_level_check u (.*);
  always #0.5 ck1g = ~ck1g;
  initial begin
    #2.2 rst_n = 1;
    fd = $fopen("vectors.txt", "r");
    while ($fscanf(fd, "%d %d %d %d\\n", m3, m1, p1, p3) == 4) begin
      @(negedge ck1g); level = {12'(p3), 12'(p1), 12'(m1), 12'(m3)};
      repeat (3) @(negedge ck1g);
      $display("r %0d", ok);
    end
    $finish;
  end
endmodule
"""


def test_level_check_rlm_095_both_sides_and_orders(tmp_path):
    from fractions import Fraction

    def rlm_exact(v):
        mid = Fraction(v[3] + v[0], 2)
        es1, es2 = (v[1] - mid) / (v[0] - mid), (v[2] - mid) / (v[3] - mid)
        return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)

    cases = [
        [-900, -300, 300, 900],        # RLM 1
        [-900, -324, 324, 900],        # the review's [-300, -108, 108, 300]: 0.920
        [-900, -285, 300, 900],        # 3 ES1 = 0.95 exactly: met
        [-900, -284, 300, 900],        # 0.9467: not met
        [-900, -300, 315, 900],        # 3 ES2 = 1.05, so 2 - 3 ES2 = 0.95: met
        [-900, -300, 316, 900],        # 0.9467 on the other term: not met
        [-600, -200, 180, 620],        # asymmetric outer levels
        [900, 300, -300, -900],        # levels in the wrong order: no span
        [-300, -300, 300, 300],        # inner at the outer levels
        [0, 0, 0, 0],
    ]
    got = run_iverilog(tmp_path, CHECK_TB, ["cal_level_check.sv"], [" ".join(map(str, c)) for c in cases])
    assert len(got) == len(cases)
    for levels, line in zip(cases, got):
        want = levels[3] > levels[0] and rlm_exact(levels) >= Fraction(95, 100)
        assert int(line.split()[1]) == int(want), f"levels {levels}: ok {line.split()[1]}, RLM {float(rlm_exact(levels)) if levels[3] != levels[0] else None}"
