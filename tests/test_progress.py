import io
import subprocess
import sys
from pathlib import Path

import pytest

from pam4tx import progress, spice


class Clock:
    def __init__(self, now=0.0):
        self.now = now

    def __call__(self):
        return self.now


@pytest.fixture(autouse=True)
def no_progress_left():
    yield
    progress.stop()


def test_phases_decks_and_elapsed_time():
    out, clock = io.StringIO(), Clock(100)
    p = progress.Progress(out, clock)
    clock.now = 101
    p.phase("block curves")
    clock.now = 130
    p.deck_done(Path("build/x/offset_r0.sp"))
    clock.now = 190
    p.deck_done(Path("build/x/noise_0.10.sp"))
    clock.now = 400
    p.phase("RTL calibration")
    clock.now = 425
    p.done()
    p.done()
    assert out.getvalue().splitlines() == [
        "[  0:01] block curves: start",
        "[  0:30] block curves: deck 1 done (offset_r0, 29 s)",
        "[  1:30] block curves: deck 2 done (noise_0.10, 89 s)",
        "[  5:00] block curves: done in 299 s, 2 decks",
        "[  5:00] RTL calibration: start",
        "[  5:25] RTL calibration: done in 25 s",
    ]


def test_transient_against_its_stop_time():
    out = io.StringIO()
    p = progress.Progress(out, Clock())
    p.phase("lane transient")
    watch = p.transient(16.958e-9, step=0.25)
    for line in [" Reference value :  0.00000e+00\n", "Doing analysis at TEMP = 25\n",
                 " Reference value :  4.00000e-09\n", " Reference value :  4.24000e-09\n",
                 " Reference value :  garbled\n", " Reference value :  8.47900e-09\n",
                 " Reference value :  8.50000e-09\n", " Reference value :  1.69580e-08\n"]:
        watch(line)
    lines = [x.split("] ", 1)[1] for x in out.getvalue().splitlines()]
    assert lines == ["lane transient: start",
                     "lane transient: 4.24 of 16.96 ns simulated (25 %)",
                     "lane transient: 8.48 of 16.96 ns simulated (50 %)",
                     "lane transient: 16.96 of 16.96 ns simulated (100 %)"]
    assert watch.time_s == pytest.approx(16.958e-9)


def test_a_transient_needs_a_stop_time():
    p = progress.Progress(io.StringIO())
    with pytest.raises(ValueError):
        p.transient(0.0)


def test_silent_until_started(capsys):
    progress.stop()
    progress.phase("block curves")
    progress.done()
    assert progress.transient(1e-9) is None
    assert capsys.readouterr() == ("", "")


def test_started_progress_goes_to_stderr_only(capsys):
    progress.start()
    progress.phase("model")
    progress.stop()
    got = capsys.readouterr()
    assert got.out == ""
    assert "model: start" in got.err and "model: done in" in got.err


SCRIPT = ("import sys\n"
          "sys.stdout.write(' Reference value :  1.0e-09\\r Reference value :  2.0e-09\\n')\n"
          "sys.stdout.flush()\n"
          "sys.stderr.write('Note: warning\\nlast')\n")


def test_run_watched_hands_over_each_line_and_keeps_the_output(tmp_path):
    seen = []
    code, out, err = spice.run_watched([sys.executable, "-c", SCRIPT], tmp_path, 30, seen.append)
    plain = subprocess.run([sys.executable, "-c", SCRIPT], capture_output=True, text=True)
    assert (code, out, err) == (0, plain.stdout, plain.stderr)
    # the two pipes are read side by side: each keeps its own order
    assert [x for x in seen if "Reference" in x] == [" Reference value :  1.0e-09\n", " Reference value :  2.0e-09\n"]
    assert [x for x in seen if "Reference" not in x] == ["Note: warning\n", "last"]


def test_a_broken_watch_still_drains_the_output(tmp_path):
    def broken(line):
        raise RuntimeError("no")
    code, out, err = spice.run_watched([sys.executable, "-c", SCRIPT], tmp_path, 30, broken)
    assert code == 0 and err.endswith("last")


def test_spice_run_tells_the_progress_of_each_deck(tmp_path, monkeypatch):
    # a stand-in ngspice on the PATH: the plumbing only, no simulation
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho ' Reference value :  5.0e-10'\necho ' Reference value :  1.0e-09'\n")
    fake.chmod(0o755)
    osdi = tmp_path / "pdk" / spice.OSDI
    osdi.parent.mkdir(parents=True)
    osdi.write_text("")
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    out = io.StringIO()
    p = progress.start(out)
    p.phase("lane transient")
    deck = tmp_path / "lane.sp"
    deck.write_text("* lane\n.end\n")
    spice.run(deck, tmp_path, watch=progress.transient(1e-9))
    lines = [x.split("] ", 1)[1] for x in out.getvalue().splitlines()]
    assert lines == ["lane transient: start",
                     "lane transient: 0.50 of 1.00 ns simulated (50 %)",
                     "lane transient: 1.00 of 1.00 ns simulated (100 %)",
                     "lane transient: deck 1 done (lane, 0 s)"]
    progress.stop()
    assert p.deck_done not in spice.RUN_HOOKS
