import pytest

from pam4tx import flowreport as fr

SESSION = """\
OpenROAD v2.0
sta: setup_slack 1.250000e-11
sta: hold_slack 3.100000e-12
sta: setup_violations 0.000000e+00
sta: hold_violations 0.000000e+00
sta: d2g_latest 1.182000e-10
sta: d2g_earliest 6.400000e-11
sta: derate_late 1.050000e+00
sta: derate_early 9.500000e-01
sta: done 1
"""


def test_session_values():
    v = fr.sta_values(SESSION)
    assert v["setup_slack"] == pytest.approx(12.5e-12)
    assert v["d2g_latest"] == pytest.approx(118.2e-12)
    assert v["d2g_earliest"] == pytest.approx(64e-12)


def test_session_cut_short_fails():
    with pytest.raises(fr.FlowReportError, match="end"):
        fr.sta_values(SESSION.replace("sta: done 1\n", ""))


def test_session_missing_key_fails():
    with pytest.raises(fr.FlowReportError, match="hold_slack"):
        fr.sta_values(SESSION.replace("sta: hold_slack 3.100000e-12\n", ""))


def test_session_power_needs_cells():
    with pytest.raises(fr.FlowReportError, match="cells"):
        fr.sta_values(SESSION, power=True)
    assert fr.sta_values(SESSION.replace("sta: done", "sta: cells 7345\nsta: done"), power=True)["cells"] == 7345


def test_session_garbled_and_repeated_fail():
    with pytest.raises(fr.FlowReportError, match="garbled"):
        fr.sta_values(SESSION.replace("1.250000e-11", "NaNx"))
    with pytest.raises(fr.FlowReportError, match="garbled"):
        fr.sta_values(SESSION.replace("sta: hold_slack 3.100000e-12", "sta: hold_slack"))
    with pytest.raises(fr.FlowReportError, match="twice"):
        fr.sta_values(SESSION + "sta: setup_slack 0\n")


def test_derate_takes_the_smaller_side():
    assert fr.derate_pct(1.05, 0.95) == pytest.approx(5.0)
    assert fr.derate_pct(1.05, 0.98) == pytest.approx(2.0)
    assert fr.derate_pct(1.02, 0.95) == pytest.approx(2.0)
    assert fr.derate_pct(1.0, 1.0) == pytest.approx(0.0)
    with pytest.raises(fr.FlowReportError):
        fr.derate_pct(0.0, 0.95)


def test_design_area():
    log = "report_design_area\nDesign area 1523.42 um^2 46% utilization.\n"
    assert fr.design_area(log) == (pytest.approx(1523.42), pytest.approx(46.0))
    with pytest.raises(fr.FlowReportError):
        fr.design_area("Design area unknown\n")


POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.10e-04   1.00e-05   1.00e-07   2.20e-04  61.1%
Combinational          6.00e-05   4.00e-05   2.00e-07   1.00e-04  27.8%
Clock                  3.00e-05   1.00e-05   0.00e+00   4.00e-05  11.1%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  3.00e-04   6.00e-05   3.00e-07   3.60e-04 100.0%
                          83.3%      16.6%       0.1%
"""


def test_power_total_is_the_fourth_column():
    assert fr.total_power(POWER) == pytest.approx(3.6e-4)


def test_power_missing_or_garbled_fails():
    with pytest.raises(fr.FlowReportError):
        fr.total_power(POWER.replace("Total  ", "Sum  "))
    with pytest.raises(fr.FlowReportError):
        fr.total_power(POWER.replace("3.60e-04", "n/a"))


DRC = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.3 ) on Layer M2
violation type: Metal Spacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 1.0, 1.0 ) - ( 1.1, 1.0 ) on Layer M3
"""


def test_drc_markers_counted():
    assert fr.drc_markers(DRC) == 2
    assert fr.drc_markers("") == 0


def test_drc_unread_line_fails():
    with pytest.raises(fr.FlowReportError):
        fr.drc_markers("Total violations: 3\n")


def test_router_count_is_the_last_iteration():
    log = "[INFO DRT-0199]   Number of violations = 2716.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert fr.router_violations(log) == 0
    assert fr.router_violations(log.replace("= 0.", "= 12.")) == 12
    with pytest.raises(fr.FlowReportError):
        fr.router_violations("Start detail routing.\n")
