"""Reading ngspice logs for failures (pam4tx.spice.log_failures) and its output files."""
import pytest

from pam4tx.spice import SimError, log_failures, read_wrdata


def test_recovered_singular_matrix_in_gmin_stepping_is_no_failure():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node i_prel\n\n"
           "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\n")
    assert log_failures(log) == []


def test_unrecovered_singular_matrix_fails():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
           "Warning: Dynamic gmin stepping failed\nError: Transient op failed\n")
    bad = log_failures(log)
    assert bad and "singular matrix" in bad[0]


def test_singular_matrix_in_transient_fails():
    assert log_failures("Warning: singular matrix:  check node n1\ntimestep too small\n")


def test_error_lines_fail_unless_listed():
    log = "Error: measure tdel failed\n"
    assert log_failures(log)
    assert log_failures(log, may_fail=("tdel",)) == []
    assert log_failures("Circuit: * fine\nNo. of Data Rows : 5\n") == []


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "none.txt")
    f = tmp_path / "g.txt"
    f.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(SimError):
        read_wrdata(f)


def test_singular_matrix_then_source_stepping_completes_is_no_failure():
    log = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Warning: singular matrix:  check nodes n.xc1.ns1na#t and vtx#branch\n\n"
           "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    assert log_failures(log) == []


def test_singular_matrix_when_every_stepping_fails_is_a_failure():
    log = ("Warning: singular matrix:  check nodes a and b\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n")
    bad = log_failures(log)
    assert bad and "singular matrix" in bad[0]


def test_singular_matrix_then_transient_op_finishes_is_no_failure():
    log = ("Warning: singular matrix:  check nodes n.xc4.ns1na#t and xc3.q\n\nNote: Starting dynamic gmin stepping\n"
           "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    assert log_failures(log) == []


def fake_kit(tmp_path, monkeypatch):
    osdi = tmp_path / "asap7/models/osdi/bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def header_lines(corner):
    from pam4tx import spice
    return spice.header_text(corner).splitlines()


def test_crossed_corner_header_carries_its_own_model_supply_and_scales(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    cold = header_lines("x_ss_cold_fastrc")
    assert cold[1].endswith("asap7/models/ngspice/7nm_SS.pm")
    assert cold[2:] == [".temp -20", ".param vdd=0.665", ".param res_scale=0.85", ".param cap_scale=0.85",
                        ".param rext_scale=0.99", ".param wire_scale=1"]
    fast = header_lines("x_ff_cold_slowrc")
    assert fast[1].endswith("asap7/models/ngspice/7nm_FF.pm")
    assert fast[2:] == [".temp -20", ".param vdd=0.735", ".param res_scale=1.15", ".param cap_scale=1.15",
                        ".param rext_scale=1.01", ".param wire_scale=1"]
    assert "crossed corner table" in cold[0]
    assert "locked corner table" in header_lines("ss_hot")[0]


def test_locked_corners_come_first_and_unchanged():
    from pam4tx import spice
    names = list(spice.corners())
    assert names[:5] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert names[5:] == spice.crossed_corners() and len(names) > 5
    p = spice.corner_params("ss_hot")
    assert (p["process"], p["vdd"], p["temp"], p["res_scale"], p["rext_scale"]) == ("ss", 0.665, 85.0, 1.15, 1.01)


def test_unknown_corner_fails():
    from pam4tx import spice
    with pytest.raises(SimError, match="no corner named"):
        spice.corner_params("x_ss_cold")
    with pytest.raises(SimError):
        spice.header_text("ss")


def crossed_table(tmp_path, monkeypatch, name="x_trial", vdd=0.7, temp=25, res=1.0, process="tt"):
    from pam4tx import spice
    f = tmp_path / "crossed.toml"
    f.write_text(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f"params = {{ res_scale = {res}, cap_scale = 1.0, rext_scale = 1.0, wire_scale = 1.0 }}\n")
    monkeypatch.setattr(spice, "CROSSED", f)
    return spice


def test_crossed_corner_outside_the_ranges_or_clashing_fails(tmp_path, monkeypatch):
    spice = crossed_table(tmp_path, monkeypatch)
    assert spice.corner_params("x_trial")["vdd"] == 0.7
    for kw in ({"vdd": 0.6}, {"temp": 125}, {"res": 1.3}, {"name": "tt"}, {"process": "sf"}):
        spice = crossed_table(tmp_path, monkeypatch, **kw)
        with pytest.raises(SimError):
            spice.corners()


def test_garbled_crossed_table_fails(tmp_path, monkeypatch):
    spice = crossed_table(tmp_path, monkeypatch)
    spice.CROSSED.write_text('[[corner]]\nname = "x"\nprocess = "ss"\n')
    with pytest.raises(SimError, match="lacks"):
        spice.corner_params("tt")
    spice.CROSSED.write_text("[[corner\n")
    with pytest.raises(SimError, match="unreadable"):
        spice.corner_params("tt")
