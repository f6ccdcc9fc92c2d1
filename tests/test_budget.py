"""The link budget's arithmetic and measurements (benches/budget.py) on known signals."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from model import channel as mch
from model import eye as me
from model import pulse as mp

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("budget", ROOT / "benches/budget.py")
bg = importlib.util.module_from_spec(_spec)
sys.modules["budget"] = bg
_spec.loader.exec_module(bg)

OS = mp.OVERSAMPLE
EVEN = [-3.0, -1.0, 1.0, 3.0]
CODES = dict(zpu_p=27, zpd_p=27, zpu_n=27, zpd_n=27, trim_p="0,0", trim_n="0,0")


def flat_response(cursors, first=-1, n_ui=40):
    """Cursor k held over [k - 1/2, k + 1/2) UI around the peak sample."""
    h = np.zeros(n_ui * OS)
    peak = (n_ui // 2) * OS
    for k, c in enumerate(cursors, start=first):
        h[peak + k * OS - OS // 2:peak + k * OS + OS // 2] = c
    return h, peak


def known_model(cursors):
    pulse = np.zeros(mp.N_FFT)
    i0 = 40 * OS
    for k, c in enumerate(cursors):
        pulse[i0 + k * OS:i0 + (k + 1) * OS] = c
    far = mp.FarEnd("10db", pulse, mp.step_from_pulse(pulse), gain=1.0)
    zero = np.zeros(mp.N_FFT)
    src = mp.DriverSource(edge=zero, rise=zero, fall=zero, unit_v=1.0, offset_v=0.0,
                          levels=np.array(EVEN), z_ohm=50.0, c_f=150e-15)
    return me.LinkModel(src, CODES, "tt", ffe=(0, 0), responses={"10db": far})


# ---- level placement

def test_level_placement_of_the_architectures_example():
    # steps 192, 216, 192 mV against a mean of 200: the outer eyes lose 4 %, the middle one gains 8 %
    np.testing.assert_allclose(bg.level_placement([-0.300, -0.108, 0.108, 0.300]), [0.04, -0.08, 0.04],
                               atol=1e-12)


def test_level_placement_of_equal_steps_is_zero():
    np.testing.assert_allclose(bg.level_placement([-3, -1, 1, 3]), 0, atol=1e-15)


def test_level_placement_is_per_eye():
    np.testing.assert_allclose(bg.level_placement([-3.0, -0.9, 1.0, 3.0]), [-0.05, 0.05, 0.0], atol=1e-12)
    np.testing.assert_allclose(bg.level_placement([-3.0, -1.0, 0.9, 3.0]), [0.0, 0.05, -0.05], atol=1e-12)


@pytest.mark.parametrize("levels", [[0.3, 0.1, -0.1, -0.3], [-0.3, -0.1, 0.1], [-0.3, np.nan, 0.1, 0.3]])
def test_level_placement_garbled_fails(levels):
    with pytest.raises(bg.BudgetError):
        bg.level_placement(levels)


# ---- cursors and FFE loss

def test_cursors_at_the_peak_of_a_known_response():
    h, peak = flat_response([0.1, 1.0, 0.5, -0.2])
    c0, isi = bg.cursors_at(h, peak + 10.5)
    assert c0 == 1.0
    assert sorted(isi[isi != 0]) == [-0.2, 0.1, 0.5]


def test_cursors_outside_the_response_fail():
    h, _ = flat_response([1.0])
    with pytest.raises(bg.BudgetError):
        bg.cursors_at(h, h.size + 3)
    with pytest.raises(bg.BudgetError):
        bg.cursors_at(h[:10], 2)


def test_ffe_loss_of_a_known_pulse():
    # h = 40/56 p(t) - 1/56 p(t + UI) - 15/56 p(t - UI): at the peak 40/56 - 0.5/56 - 1.5/56 = 38/56
    h, peak = flat_response([0.1, 1.0, 0.5])
    assert bg.ffe_loss(h, peak, 1, 15) == pytest.approx(2 * 18 / 56, abs=1e-12)
    # the pre-cursor and post-cursor swapped: the post tap now meets 0.5
    h, peak = flat_response([0.5, 1.0, 0.1])
    assert bg.ffe_loss(h, peak, 1, 15) == pytest.approx(2 * (1 - 32.4 / 56), abs=1e-12)
    assert bg.ffe_loss(h, peak, 0, 0) == 0.0


def test_ffe_loss_outside_the_drivers_reach_fails():
    h, peak = flat_response([0.1, 1.0, 0.5])
    with pytest.raises(ValueError):
        bg.ffe_loss(h, peak, 11, 0)


# ---- ISI

def test_pattern_isi_is_what_the_eye_lacks():
    np.testing.assert_allclose(bg.pattern_isi(0.05, EVEN, [0.04, 0.03, 0.02]), [0.06, 0.07, 0.08], atol=1e-15)


def test_pattern_isi_needs_three_heights():
    with pytest.raises(bg.BudgetError):
        bg.pattern_isi(0.05, EVEN, [0.04, 0.03])


def test_worst_case_isi_counts_every_cursor_at_its_worst_sign():
    assert bg.worst_case_isi([0.01, -0.02], EVEN) == pytest.approx(0.18)
    assert bg.worst_case_isi([-0.02, 0.01], EVEN) == pytest.approx(0.18)
    assert bg.worst_case_isi([0.01, -0.02], [-0.3, -0.1, 0.1, 0.3]) == pytest.approx(0.018)


def test_isi_split_adds_up_and_scales_by_the_main_cursor():
    isi = np.array([0.010, 0.008, 0.012])
    parts = bg.isi_split(0.04, isi, ideal=(0.08, np.array([0.016, 0.010, 0.020])),
                         no_bounce=(0.05, np.array([0.0125, 0.0125, 0.0125])))
    np.testing.assert_allclose(parts["residual"], [0.008, 0.005, 0.010])
    np.testing.assert_allclose(parts["pad_lowpass"], [0.002, 0.005, 0.0])
    np.testing.assert_allclose(parts["reflections"], [0.0, -0.002, 0.002], atol=1e-15)
    np.testing.assert_allclose(parts["residual"] + parts["pad_lowpass"] + parts["reflections"], isi)


def test_isi_split_without_a_main_cursor_fails():
    with pytest.raises(bg.BudgetError):
        bg.isi_split(0.04, np.zeros(3), ideal=(0.0, np.zeros(3)), no_bounce=(0.05, np.zeros(3)))


def test_the_eyes_of_a_known_model_come_apart_exactly():
    # two cursors: the PRBS7 holds the worst neighbour of every level, so each eye lacks 6 c1
    m = known_model([0.05, 0.01])
    eyes = bg.model_eyes(m, (0, 0))
    assert eyes.c0 == pytest.approx(0.05)
    np.testing.assert_allclose(eyes.isi, [0.06, 0.06, 0.06], atol=5e-5)
    assert eyes.worst == pytest.approx(0.06)
    np.testing.assert_allclose(2 * eyes.c0 - eyes.isi, eyes.eye.heights_mv / 1e3, atol=1e-12)


# ---- timing closing the eye vertically

GRID = np.linspace(-1, 1, 801)


def test_vertical_closure_takes_the_worse_side():
    # height 10 - 20|x| before the centre, 10 - 40 x after it: at +-0.05 UI, 9 and 8
    h = np.where(GRID < 0, 10 + 20 * GRID, 10 - 40 * GRID)
    assert bg.vertical_closure(GRID, [h, h, h], 0.0, 0.1)[0] == pytest.approx(2.0)
    assert bg.vertical_closure(GRID, [h[::-1]], 0.0, 0.1)[0] == pytest.approx(2.0)
    assert bg.vertical_closure(GRID, [h], 0.0, 0.0)[0] == 0.0


def test_vertical_closure_outside_the_grid_or_negative_fails():
    h = 10 - 20 * np.abs(GRID)
    with pytest.raises(bg.BudgetError):
        bg.vertical_closure(GRID, [h], 0.95, 0.2)
    with pytest.raises(bg.BudgetError):
        bg.vertical_closure(GRID, [h], 0.0, -0.1)
    with pytest.raises(bg.BudgetError):
        bg.vertical_closure(GRID[::-1], [h], 0.0, 0.1)


# ---- the terminated channel

F = np.array([1e6, 2e9, 8e9, 16e9])


def test_terminated_transfer_with_bounces_is_the_abcd_transfer():
    ntwk = mch.channel_10db().network(F)
    ref = mch.transfer(ntwk, zs=45.0, zl=50.0, cs=200e-15, cl=150e-15)
    got = bg.terminated_transfer(ntwk, zs=45.0, cs=200e-15, zl=50.0, cl=150e-15)
    np.testing.assert_allclose(got, ref, rtol=1e-9)


def test_matched_terminations_send_nothing_back():
    ntwk = mch.channel_10db().network(F)
    a = bg.terminated_transfer(ntwk, zs=50.0, cs=0.0, zl=50.0, cl=0.0, bounces=True)
    b = bg.terminated_transfer(ntwk, zs=50.0, cs=0.0, zl=50.0, cl=0.0, bounces=False)
    np.testing.assert_allclose(a, b, rtol=1e-12)
    np.testing.assert_allclose(a, ntwk.s[:, 1, 0] / 2, rtol=1e-12)


def test_a_mismatched_source_on_a_line_reflects():
    ntwk = mch.connector_network(mch.CONNECTOR, F)
    a = bg.terminated_transfer(ntwk, zs=25.0, cs=0.0, zl=100.0, cl=0.0, bounces=True)
    b = bg.terminated_transfer(ntwk, zs=25.0, cs=0.0, zl=100.0, cl=0.0, bounces=False)
    # near DC the bounces restore the divider 100 / 125; the forward path alone, with G_s = -1/3 and
    # G_l = 1/3, gives (4/3) (4/3) / 2 = 8/9
    assert abs(a[0]) == pytest.approx(100 / 125, rel=1e-3)
    assert abs(b[0]) == pytest.approx(8 / 9, rel=1e-3)


# ---- printed figures and the lane's run

def test_figures_read_values_and_drop_comments():
    text = "# a comment\nmux4_main_ddj_ps = 1.60   (max - min)\neye_heights_mv = 1 2 3\nnot a figure\n"
    f = bg.figures(text)
    assert bg.number(f, "mux4_main_ddj_ps", "test") == 1.6
    np.testing.assert_allclose(bg.numbers(f, "eye_heights_mv", "test", 3), [1, 2, 3])


@pytest.mark.parametrize("text", ["", "mux4_main_ddj_ps = fast", "mux4_main_ddj_ps = nan", "mux4_main_ddj_ps = 1 2"])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(bg.BudgetError):
        bg.number(bg.figures(text), "mux4_main_ddj_ps", "test")


def test_codes_of_the_lane_log():
    c = bg.parse_codes("trim_n=0,1 trim_p=0,1 zpd_n=40 zpd_p=40 zpu_n=42 zpu_p=42")
    assert c == dict(zpu_p=42, zpd_p=40, zpu_n=42, zpd_n=40, trim_p="0,1", trim_n="0,1")
    with pytest.raises(bg.BudgetError):
        bg.parse_codes("zpu_p=42 zpd_p=40")


LANE_LOG = """corner = tt
kind = schematic
codes = trim_n=0,0 trim_p=0,0 zpd_n=27 zpd_p=27 zpu_n=27 zpu_p=27
ffe_pre_units = 1
ffe_post_units = 15
symbols_compared = 127
eye_heights_mv = 59.62 64.21 56.51
eye_widths_ui = 0.397 0.478 0.343
far_end_delay_ns = 7.0313
pad_delay_ns = 1.4414
pattern_eye_heights_mv = 62.44 67.48 61.38
"""


def test_a_lane_run_without_its_waveforms_fails(tmp_path):
    (tmp_path / "command.log").write_text(LANE_LOG)
    with pytest.raises(bg.BudgetError):
        bg.read_lane(tmp_path)


def test_a_lane_run_missing_or_incomplete_fails(tmp_path):
    with pytest.raises(bg.BudgetError):
        bg.read_lane(tmp_path / "nothing")
    (tmp_path / "command.log").write_text(LANE_LOG.replace("eye_widths_ui = 0.397 0.478 0.343\n", ""))
    with pytest.raises(bg.BudgetError):
        bg.read_lane(tmp_path)
    (tmp_path / "command.log").write_text(LANE_LOG.replace("kind = schematic", "kind = stand-ins driver"))
    with pytest.raises(bg.BudgetError):
        bg.read_lane(tmp_path)


# ---- the width budget in ps


def width_budget(fixed_ps, isi_ui, lane_ui, eye_mv=(60.0, 60.0, 60.0)):
    """A Budget with the rows the shares read: fixed_ps = (skew, dcd, ser21, mux4, tail) in ps, the same
    for every eye; isi_ui and lane_ui per eye."""
    ui = lambda ps: np.full(3, ps * 1e-12 / bg.UI)
    b = bg.Budget("tt", CODES, (1, 15), "known")
    row = lambda key, v: bg.Row(key, key, np.asarray(v, float), "", "", "closure")
    b.voltage = [row(k, np.zeros(3)) for k in ("residual_isi_mv", "level_placement_mv", "pads_mismatch_mv",
                                                 "timing_vertical_mv")] + [row("budget_eye_mv", eye_mv)]
    keys = ("quarter_phase_skew_ui", "dcd_ui", "ser21_ddj_ui", "mux4_ddj_ui", "startup_tail_ui")
    b.jitter = [row(k, ui(x)) for k, x in zip(keys, fixed_ps)] + [row("isi_jitter_ui", isi_ui)]
    total = sum(r.values for r in b.jitter)
    b.jitter += [row("jitter_sum_ui", total), row("lane_closure_ui", lane_ui),
                 row("jitter_difference_ui", total - np.asarray(lane_ui, float))]
    return b


def test_shares_in_ps_from_rows_in_ui():
    b = width_budget((0.5, 1.0, 0.5, 1.0, 1.0), [0.60, 0.50, 0.62], [0.60, 0.55, 0.65])
    # 4 ps in all: 0.064 UI at 62.5 ps
    assert bg.share_value(b, "ps", ("quarter_phase_skew_ui", "dcd_ui", "ser21_ddj_ui", "mux4_ddj_ui",
                                    "startup_tail_ui")) == pytest.approx(np.full(3, 4.0))
    assert bg.share_value(b, "UI", ("isi_jitter_ui",)) == pytest.approx([0.60, 0.50, 0.62])
    ok, misses = bg.adds_up(b)
    assert ok and misses == []


def test_width_budget_misses_a_share_and_a_lane_that_closes_more():
    # mux4 at 2 ps against its 1.7 ps share
    ok, misses = bg.adds_up(width_budget((0.5, 1.0, 0.5, 2.0, 1.0), [0.60, 0.50, 0.62], [0.60, 0.55, 0.65]))
    assert not ok and any("mux4" in m for m in misses)
    # ISI over 0.65 UI on the upper eye only
    ok, misses = bg.adds_up(width_budget((0.5, 1.0, 0.5, 1.0, 1.0), [0.60, 0.50, 0.66], [0.60, 0.55, 0.70]))
    assert not ok and any("ISI" in m for m in misses)
    # the linear sums are 0.664, 0.564 and 0.684 UI: a lane whose smallest eye is closed 0.70 UI is
    # narrower than the budget, in either order of the eyes; one eye of the lane closed more than its
    # own sum but less than the largest sum leaves the smallest widths in order
    for lane in ([0.60, 0.70, 0.65], [0.70, 0.60, 0.65]):
        ok, misses = bg.adds_up(width_budget((0.5, 1.0, 0.5, 1.0, 1.0), [0.60, 0.50, 0.62], lane))
        assert not ok and any("wider than the lane" in m for m in misses)
    ok, _ = bg.adds_up(width_budget((0.5, 1.0, 0.5, 1.0, 1.0), [0.60, 0.50, 0.62], [0.60, 0.60, 0.65]))
    assert ok
    # the voltage shares are expectations, not the width's: a budget eye under 44 mV leaves it adding up
    ok, misses = bg.adds_up(width_budget((0.5, 1.0, 0.5, 1.0, 1.0), [0.60, 0.50, 0.62], [0.60, 0.55, 0.65],
                                         eye_mv=(40.0, 60.0, 60.0)))
    assert ok


def test_summary_table_names_what_misses():
    good = width_budget((0.5, 1.0, 0.5, 1.0, 1.0), [0.60, 0.50, 0.62], [0.60, 0.55, 0.65])
    bad = width_budget((0.5, 1.0, 0.5, 2.0, 1.0), [0.60, 0.50, 0.62], [0.60, 0.55, 0.65])
    bad.corner = "ss_hot"
    rows = [l for l in bg.summary_table([good, bad]) if l.startswith("| tt") or l.startswith("| ss_hot")]
    assert rows[0].endswith("| yes |") and "4.00 ps" in rows[0] and "0.620 UI" in rows[0]
    assert "no: data-dependent delay of mux4" in rows[1]
