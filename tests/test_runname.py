from pathlib import Path

from pam4tx.runname import ENV, run_name


def test_the_environment_names_the_run(monkeypatch):
    monkeypatch.setenv(ENV, "CI of abc1234")
    assert run_name(Path("build/x")) == "CI of abc1234"


def test_the_run_folder_stands_in(monkeypatch):
    monkeypatch.delenv(ENV, raising=False)
    assert run_name(Path("build/signoff/pam4tx/spec/channel/tt")) == \
        "run folder build/signoff/pam4tx/spec/channel/tt"
    assert run_name() == "by hand"


def test_a_blank_name_is_not_a_name(monkeypatch):
    monkeypatch.setenv(ENV, "  ")
    assert run_name(Path("d")) == "run folder d"
