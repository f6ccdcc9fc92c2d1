import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_table  # noqa: E402
from wire_study import StudyError  # noqa: E402


def write_run(root: Path, outer_by_corner: dict, rlm_after=0.99) -> Path:
    for corner in trim_table.CORNERS:
        d = root / "spec" / "driver" / corner
        d.mkdir(parents=True)
        lines = ["seeds = mc1 mc2"]
        for k, seed in enumerate(("mc1", "mc2")):
            outer = outer_by_corner.get(corner, 0) + k
            lines += [f"{seed}.codes = zpu=27 zpd=27 trim_inner=0 trim_outer={outer}",
                      f"{seed}.rlm_before_trim = {0.98 + 0.001 * k:.4f}",
                      f"{seed}.rlm_after_trim = {rlm_after + 0.002 * k:.4f}",
                      f"{seed}.decisions = {5000 + 100 * k}"]
        (d / "command.log").write_text("\n".join(lines) + "\n")
    return root


def test_each_corner_shows_both_runs(tmp_path):
    before = write_run(tmp_path / "a", {})
    after = write_run(tmp_path / "b", {"ff_cold": 2}, rlm_after=0.996)
    text = trim_table.table([before, after], ["before", "after"])
    row = next(line for line in text.splitlines() if line.startswith("| ff_cold"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[1] == "(0, 0) (0, 1)" and cells[4] == "(0, 2) (0, 3)"
    assert cells[2] == "0.9800 / 0.9900" and cells[5] == "0.9800 / 0.9960"
    assert cells[3] == "5000 to 5100"


def test_least_rlm_whatever_the_seed_order(tmp_path):
    run = write_run(tmp_path / "a", {})
    log = run / "spec/driver/tt/command.log"
    log.write_text(log.read_text().replace("mc1.rlm_after_trim = 0.9900", "mc1.rlm_after_trim = 0.9950"))
    assert trim_table.corner_figures(run, "tt")["after"] == pytest.approx(0.992)


def test_a_missing_or_garbled_figure_fails(tmp_path):
    run = write_run(tmp_path / "a", {})
    log = run / "spec/driver/ss_hot/command.log"
    log.write_text(log.read_text().replace("mc2.decisions = 5100\n", ""))
    with pytest.raises(StudyError, match="mc2.decisions"):
        trim_table.corner_figures(run, "ss_hot")
    log.write_text("seeds = mc1\nmc1.codes = zpu=1\n")
    with pytest.raises(StudyError, match="no trim codes"):
        trim_table.corner_figures(run, "ss_hot")
    r = subprocess.run([sys.executable, str(ROOT / "scripts/trim_table.py"), str(tmp_path / "none"),
                        str(run), "--names", "a", "b"], capture_output=True, text=True)
    assert r.returncode == 1 and "FAILED" in r.stderr


def test_one_run_alone_and_names_that_do_not_match(tmp_path):
    run = write_run(tmp_path / "a", {"ff_cold": 1})
    r = subprocess.run([sys.executable, str(ROOT / "scripts/trim_table.py"), str(run), "--names", "only"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    row = next(line for line in r.stdout.splitlines() if line.startswith("| ff_cold"))
    assert "(0, 1) (0, 2)" in row and row.count("|") == 5
    r = subprocess.run([sys.executable, str(ROOT / "scripts/trim_table.py"), str(run), "--names", "a", "b"],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "1 runs and 2 names" in r.stderr
