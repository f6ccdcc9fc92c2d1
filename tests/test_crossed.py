"""The crossed-corner study's reading of bench logs (benches/crossed.py)."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossed  # noqa: E402
from crossed import Check, CrossedError  # noqa: E402


def bench(name):
    return next(b for b in crossed.benches() if b.name == name)


def write_run(root, corner, name, log, rc=0):
    d = root / corner / name
    d.mkdir(parents=True)
    (d / "bench.log").write_text(log)
    (d / "run.json").write_text(json.dumps({"rc": rc, "start": 0.0, "end": 10.0, "cpu_s": 9.0, "wall_s": 10.0}))
    return d


def test_figures_take_the_value_before_a_note_and_the_worst_element():
    f = crossed.figures("# worst element: g2.select\nck2g_b_after_ck2g_ps = 5.0   (ck2g_b fall)\n"
                        "found_codes = zpu=38 zpd=37\n")
    assert crossed.number(f, "ck2g_b_after_ck2g_ps") == 5.0
    assert crossed.pairs(f, "found_codes") == {"zpu": 38, "zpd": 37}
    assert f["worst_element"] == "g2.select" and len(f) == 3


def test_missing_or_garbled_figures_fail():
    f = crossed.figures("a = abc\nb = zpu38\n")
    with pytest.raises(CrossedError):
        crossed.number(f, "a")
    with pytest.raises(CrossedError):
        crossed.number(f, "missing")
    with pytest.raises(CrossedError):
        crossed.pairs(f, "b")
    with pytest.raises(CrossedError):
        crossed.matching(f, r"kick_.*")


def test_worst_in_both_orders():
    for text in ("a = 3\nb = 5\n", "a = 5\nb = 3\n"):
        f = crossed.figures(text)
        assert crossed.worst(f, ["a", "b"]) == 5
        assert crossed.worst(f, ["a", "b"], min) == 3


def test_driver_codes_keep_pull_up_and_pull_down_apart():
    log = "code_pu_p = 40\ncode_pd_p = 39\ncode_pu_n = 40\ncode_pd_n = 39\n"
    assert crossed.driver_codes(log) == (40, 39)
    with pytest.raises(CrossedError, match="differ"):
        crossed.driver_codes(log.replace("code_pu_n = 40", "code_pu_n = 41"))
    with pytest.raises(CrossedError):
        crossed.driver_codes("code_pu_p = 40\n")


def test_codes_of_a_failed_driver_run_are_refused(tmp_path):
    d = write_run(tmp_path, "x", "driver_block", "code_pu_p = 40\ncode_pd_p = 39\ncode_pu_n = 40\ncode_pd_n = 39\n",
                  rc=1)
    with pytest.raises(CrossedError, match="failed"):
        crossed.codes_of_run(d / "bench.log")
    with pytest.raises(CrossedError):
        crossed.codes_of_run(tmp_path / "none" / "bench.log")


def test_checks_hold_at_their_limit_and_miss_beyond():
    edge = bench("clkbuf").checks[0]
    corner = {"vdd": 0.7}
    assert edge.evaluate(crossed.figures("clkbuf_rise_20_80_ps = 15.0\nclkbuf_fall_20_80_ps = 9\n"), corner)[2]
    assert not edge.evaluate(crossed.figures("clkbuf_rise_20_80_ps = 9\nclkbuf_fall_20_80_ps = 16\n"), corner)[2]
    margin = Check("m", "row", ">=", 40, "ps", "", crossed.fig("m"))
    assert margin.evaluate({"m": "40"}, corner)[2] and not margin.evaluate({"m": "39.9"}, corner)[2]


def test_row_limits_come_from_the_tables():
    assert crossed.row_limit("zout_low")[:2] == (">=", 45.0)
    assert crossed.row_limit("zout_high")[:2] == ("<=", 55.0)
    assert crossed.row_limit("ser21_margin")[:2] == (">=", 40.0)
    with pytest.raises(CrossedError):
        crossed.row_limit("no_such_row")


def test_kick_limit_is_a_quarter_of_the_crossings_ladder_step():
    assert crossed.quarter_lsb_uv({"vdd": 0.7}) == pytest.approx(170.9, abs=0.1)
    assert crossed.quarter_lsb_uv({"vdd": 0.665}) == pytest.approx(162.4, abs=0.1)


def test_found_code_against_the_crossing():
    f = crossed.figures("found_codes = zpu=38 zpd=40 trim_inner=0 trim_outer=1\nreplica_crossing = zpu=40 zpd=40\n")
    assert crossed.code_gap(f, "zpu") == 2 and crossed.code_gap(f, "zpd") == 0


def test_judge_pass_miss_failed_and_not_run(tmp_path):
    corner = "x_ss_cold_fastrc"
    write_run(tmp_path, corner, "clkbuf", "clkbuf_rise_20_80_ps = 9.5\nclkbuf_fall_20_80_ps = 9.2\n")
    assert crossed.judge(bench("clkbuf"), corner, tmp_path).status == "pass"
    write_run(tmp_path, corner, "ser21", "ser21_margin_min_ps = 38.0\n")
    assert crossed.judge(bench("ser21"), corner, tmp_path).status == "miss"
    write_run(tmp_path, corner, "clkdiv", "t_div_rise_ps = 40\n")
    r = crossed.judge(bench("clkdiv"), corner, tmp_path)
    assert r.status == "miss" and r.checks[0][3].startswith("missing")
    write_run(tmp_path, corner, "mux4", "bench failed: no edge to time\n", rc=1)
    r = crossed.judge(bench("mux4"), corner, tmp_path)
    assert r.status == "failed" and "no edge" in r.error
    assert crossed.judge(bench("timing"), corner, tmp_path).status == "not run"


def test_a_budget_over_its_line_does_not_gate(tmp_path):
    corner = "x_ss_cold_fastrc"
    write_run(tmp_path, corner, "mux4", "mux4_main_slot_order_ok = 1\nmux4_prepost_slot_order_ok = 1\n"
                                        "mux4_main_ddj_ps = 2.0\nmux4_prepost_ddj_ps = 4.3\n")
    r = crossed.judge(bench("mux4"), corner, tmp_path)
    assert r.status == "pass" and r.checks[1][3] == "over"
    write_run(tmp_path, corner, "comparator", "decision_errors = 1\ndecision_time_max_ps = 900\n")
    assert crossed.judge(bench("comparator"), corner, tmp_path).status == "miss"


def test_run_records_exit_code_and_times(tmp_path):
    d = tmp_path / "x" / "b"
    assert crossed.run(d, [sys.executable, "-c", "print('v = 1')"]) == 0
    rec = json.loads((d / "run.json").read_text())
    assert rec["rc"] == 0 and rec["crossing"] == "x" and rec["bench"] == "b"
    assert (d / "bench.log").read_text() == "v = 1\n"
    assert crossed.run(d, [sys.executable, "-c", "import sys; sys.exit(3)"]) == 0
    assert json.loads((d / "run.json").read_text())["rc"] == 3


def test_run_without_codes_is_recorded_as_not_run(tmp_path):
    d = tmp_path / "x" / "driver_tran"
    crossed.run(d, [sys.executable, "-c", "print(1)"], codes_from=tmp_path / "x" / "driver_block" / "bench.log")
    assert json.loads((d / "run.json").read_text())["rc"] == 2
    assert "not run" in (d / "bench.log").read_text()


def test_reasons_are_the_comment_above_each_corner(tmp_path):
    f = tmp_path / "t.toml"
    f.write_text("# table note\n\n# first reason\n[[corner]]\nname = \"a\"\n\n[[corner]]\nname = \"b\"\n"
                 "\n# third reason\n[[corner]]\nname = \"c\"\n")
    assert crossed.reasons(f) == {"a": "first reason", "b": "", "c": "third reason"}


def test_command_line_passes_the_codes_to_the_command(tmp_path):
    drv = write_run(tmp_path, "x", "driver_block", "code_pu_p = 40\ncode_pd_p = 39\ncode_pu_n = 40\ncode_pd_n = 39\n")
    d = tmp_path / "x" / "driver_tran"
    crossed.main(["run", str(d), "--codes-from", str(drv / "bench.log"), "--",
                  sys.executable, "-c", "import sys; print(' '.join(sys.argv[1:]))"])
    assert json.loads((d / "run.json").read_text())["rc"] == 0
    assert (d / "bench.log").read_text() == "--zpu 40 --zpd 39\n"


def test_busy_time_counts_overlaps_once_in_any_order():
    spans = [(0, 10), (5, 20), (30, 40)]
    assert crossed.busy_time(spans) == 30
    assert crossed.busy_time(spans[::-1]) == 30
    assert crossed.busy_time([]) == 0


def test_run_records_the_commit(tmp_path):
    d = tmp_path / "x" / "b"
    crossed.run(d, [sys.executable, "-c", "print(1)"])
    rec = json.loads((d / "run.json").read_text())
    assert len(rec["commit"]) >= 7 and isinstance(rec["circuits_changed"], list)


def test_sources_group_the_runs_by_commit():
    recs = [{"bench": "mux4", "crossing": "a", "commit": "aaa", "circuits_changed": []},
            {"bench": "mux4", "crossing": "b", "commit": "aaa", "circuits_changed": []},
            {"bench": "clkbuf", "crossing": "a", "commit": "aaa", "circuits_changed": []},
            {"bench": "clkbuf", "crossing": "b", "commit": "bbb", "circuits_changed": ["circuits/mux4.sp"]}]
    assert crossed.sources(recs, ["a", "b"]) == [
        "On commit aaa (no circuit file changed): clkbuf at a; mux4 at every crossing.",
        "On commit bbb (changed in the working tree: circuits/mux4.sp): clkbuf at b."]
