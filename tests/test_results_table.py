import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table as rt  # noqa: E402
from wire_study import StudyError  # noqa: E402

FIGURES = {
    "lane": ["found_codes = zpu={k} zpd=2{k} trim_inner=0 trim_outer=-{k}", "symbol_errors = 0",
             "symbols_compared = 127", "eye_height_min_mv = 5{k}.00", "eye_width_min_ui = 0.3{k}0",
             "energy_pj_per_bit = 0.4{k}00", "model_eye_error_pct = {k}.50", "cpu_s_per_bit = 0.{k}1"],
    "model": ["pattern_eye_height_min_mv = 6{k}.00", "eye_height_1e12_mv = 3{k}.00",
              "eye_height_14db_1e12_mv = 1{k}.00"],
    "driver": ["swing_vppd = 0.6{k}00", "rlm_before_trim = 0.99{k}0", "rlm_after_trim = 0.99{k}1",
               "rlm_trim_change_min = -0.000{k}", "code_error_max = 1", "zout_min_ohm = 49.{k}0",
               "zout_max_ohm = 50.{k}0", "post_max_db = 8.9{k}", "post_step_max_db = 0.8{k}",
               "pre_max_db = 3.8{k}", "pre_step_max_db = 0.4{k}", "rl_min_db = 11.{k}0",
               "trim_range_min_pct = 10.{k}0"],
    "comparator": ["decision_errors = 0", "decisions_total = 36"],
    "timing": ["ser21_margin_min_ps = {k}0.0", "mux4_delay_spread_ps = 0.{k}"],
}
FLOW = ["setup_slack_slow_ns = -0.0080", "hold_slack_slow_ns = 0.0343", "setup_slack_fast_ns = 0.0524",
        "hold_slack_fast_ns = 0.0158", "d2g_earliest_slow_ps = 97.0", "d2g_latest_slow_ps = 138.0",
        "d2g_earliest_fast_ps = 54.9", "d2g_latest_fast_ps = 74.6"]


def make_run(tmp_path, drop=None):
    for bench, lines in FIGURES.items():
        for k, corner in enumerate(rt.CORNERS, start=1):
            p = tmp_path / "spec" / bench / corner / "command.log"
            p.parent.mkdir(parents=True)
            p.write_text("".join(l.format(k=k) + "\n" for l in lines if not (drop and l.startswith(drop))))
    p = tmp_path / "spec" / "flow" / "tt" / "command.log"
    p.parent.mkdir(parents=True)
    p.write_text("\n".join(FLOW) + "\n")
    return tmp_path


def test_each_corner_in_its_column(tmp_path):
    rows = dict(rt.corner_rows(make_run(tmp_path)))
    assert rows["smallest far-end eye height, mV (>= 20 at ss), schematic"] == \
        ["51.00", "52.00", "53.00", "54.00", "55.00"]
    assert rows["codes found by the logic, zpu/zpd, trim inner/outer (lane)"][2] == "3/23, 0/-3"
    assert rows["output impedance, every level and side, five seeds, ohm (45..55)"][4] == "49.50..50.50"
    assert rows["RLM before / after trim, worst of five seeds (after >= 0.95)"][0] == "0.9910 / 0.9911"


def test_flow_slow_and_fast_not_swapped(tmp_path):
    rows = dict(rt.flow_rows(make_run(tmp_path)))
    assert rows["worst setup slack, 5 % derate, ns (>= 0)"] == ["-0.0080", "0.0524"]
    assert rows["d2g arrival after the launching ck2g fall F at its port, ps (window F + 60 to F + 400)"] == \
        ["97.0 to 138.0", "54.9 to 74.6"]


def test_missing_figure_fails(tmp_path):
    with pytest.raises(StudyError):
        rt.corner_rows(make_run(tmp_path, drop="eye_width_min_ui"))


def test_missing_run_fails(tmp_path):
    assert rt.main([str(tmp_path / "nothing")]) == 1


def test_markdown_has_a_column_a_corner():
    text = rt.markdown(["figure", "a", "b"], [("x", ["1", "2"])])
    assert text.splitlines() == ["| figure | a | b |", "|---|---|---|", "| x | 1 | 2 |"]
