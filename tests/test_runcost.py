import os
import shutil
from pathlib import Path

import pytest

from pam4tx import runcost as rc

CASE = Path(__file__).parent / "cases" / "runcost"

# start (command.log.cmd) and end (command.log) of each run, whole seconds of the run's own file times
TIMES = {
    "spec/flow/tt": (1798018372, 1798021463),
    "spec/comparator/ss_hot": (1798019943, 1798021472),
    "spec/lane/tt": (1798016673, 1798017648),
    "spec/driver/tt_wire_scale_2.0": (1798018574, 1798019943),
    "spec/logic/tt": (1798018324, 1798019437),
    "spec/model/tt": (1798017653, 1798018026),
    "faults/logic_offset_swap_sign/run/spec/logic/tt": (1798021473, 1798022111),
    "faults/predrv_msb_buffer_one_fin/run/spec/model/ss_hot": (1798021473, 1798021869),
}

ORDER = [
    ("flow", "tt", "", 10216, 3091),
    ("comparator", "ss_hot", "", 984, 1529),
    ("lane", "tt", "", 972, 975),
    ("driver", "tt_wire_scale_2.0", "", 914, 1369),
    ("logic", "tt", "", 816.7, 1113),
    ("logic", "tt", "logic_offset_swap_sign", 637.8, 638),
    ("model", "ss_hot", "predrv_msb_buffer_one_fin", 395, 396),
    ("model", "tt", "", 372, 373),
]


def set_times(root: Path, times: dict) -> None:
    for folder, (start, end) in times.items():
        os.utime(root / folder / rc.CMD, (start, start))
        os.utime(root / folder / rc.LOG, (end, end))


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "pam4tx"
    shutil.copytree(CASE, root)
    set_times(root, TIMES)
    return root


def make_run(root: Path, folder: str, cpu: str, start: float, end: float) -> None:
    d = root / folder
    d.mkdir(parents=True)
    (d / rc.CMD).write_text("python3 benches/x.py\n")
    (d / rc.LOG).write_text(f"corner = tt\n{cpu}\n")
    set_times(root, {folder: (start, end)})


def test_known_tree_order_and_sums(tree):
    runs = rc.read_tree(tree)
    assert [(r.bench, r.corner, r.fault, r.cpu_s, r.wall_s) for r in runs] == ORDER
    assert sum(r.cpu_s for r in runs) == pytest.approx(15307.5, abs=1e-9)
    assert sum(r.wall_s for r in runs) == 9484


def test_known_tree_table(tree):
    lines = rc.table(rc.read_tree(tree), "t").splitlines()
    assert lines[2].split() == ["flow", "tt", "10216", "3091"]
    assert lines[7].split() == ["logic", "tt", "logic_offset_swap_sign", "638", "638"]
    assert lines[-2].split() == ["sum", "of", "8", "runs", "15308", "9484"]
    assert lines[-1].split()[-1] == "5438"


def test_order_follows_the_cpu_both_ways(tmp_path):
    for first, second in ((10, 20), (20, 10)):
        root = tmp_path / f"r{first}"
        make_run(root, "spec/alpha/tt", f"cpu_seconds = {first}", 100, 150)
        make_run(root, "spec/beta/tt", f"cpu_seconds = {second}", 100, 130)
        runs = rc.read_tree(root)
        assert [r.cpu_s for r in runs] == [20, 10]
        assert runs[0].bench == ("beta" if second > first else "alpha")
        assert runs[0].wall_s == (30 if second > first else 50)


def test_cpu_figure_keys():
    assert rc.cpu_figure("mc1.cpu_seconds = 221\ncpu_seconds = 914\n") == 914
    assert rc.cpu_figure("lane_cpu_seconds = 625\ncpu_s_per_bit = 1.31\ncpu_seconds = 972\n") == 972
    assert rc.cpu_figure("flow_cpu_s = 10216\n") == 10216
    assert rc.cpu_figure("# cpu_s = 3\ncpu_s = 816.7\n") == 816.7


@pytest.mark.parametrize("text", [
    "serializer_power_uw = 977\n",
    "cpu_seconds = \n",
    "cpu_seconds = 97 2\n",
    "cpu_seconds = nan\n",
    "cpu_seconds = -4\n",
    "cpu_seconds = 12\ncpu_s = 12\n",
    "cpu_seconds = 12\ncpu_seconds = 12\n",
])
def test_garbled_or_missing_cpu_fails(text):
    with pytest.raises(rc.RunCostError):
        rc.cpu_figure(text)


def test_a_run_without_its_log_fails(tree):
    (tree / "spec/lane/tt" / rc.LOG).unlink()
    with pytest.raises(rc.RunCostError, match="missing"):
        rc.read_tree(tree)


def test_a_bench_that_prints_no_cpu_fails(tree):
    make_run(tree, "spec/timing/tt", "ser21_margin_min_ps = 52.0", 100, 300)
    with pytest.raises(rc.RunCostError, match="no CPU figure"):
        rc.read_tree(tree)


def test_a_fault_without_its_run_fails(tree):
    shutil.rmtree(tree / "faults/logic_offset_swap_sign/run/spec")
    with pytest.raises(rc.RunCostError, match="logic_offset_swap_sign"):
        rc.read_tree(tree)


def test_empty_trees_fail(tmp_path):
    with pytest.raises(rc.RunCostError):
        rc.read_tree(tmp_path / "none")
    (tmp_path / "spec").mkdir()
    with pytest.raises(rc.RunCostError, match="no bench run"):
        rc.read_tree(tmp_path)


def test_cli_exit_status(tree, tmp_path, capsys):
    assert rc.main([str(tree)]) == 0
    assert "sum of 8 runs" in capsys.readouterr().out
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    assert rc.main([str(tmp_path / "empty")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no bench run" in captured.err
