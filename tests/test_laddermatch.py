"""The reduced ladder's comparison with the whole one (pam4tx.laddermatch)."""
import pytest

from pam4tx import laddermatch as lm


def test_offset_bound_from_the_whole_ladders_bracket():
    # reduced trip in 0.10 .. 0.12 mV, whole trip between 0.06 and 0.16 mV
    whole = [(0.06e-3, 0), (0.16e-3, 1)]
    assert lm.offset_bound((0.10e-3, 0.12e-3), whole) == pytest.approx(0.06e-3)
    assert lm.offset_bound((0.12e-3, 0.10e-3), whole[::-1]) == pytest.approx(0.06e-3)


def test_offset_bound_takes_the_far_side_either_way():
    assert lm.offset_bound((0.0, 0.02e-3), [(0.05e-3, 0), (0.15e-3, 1)]) == pytest.approx(0.15e-3)
    assert lm.offset_bound((0.0, 0.02e-3), [(-0.15e-3, 0), (-0.05e-3, 1)]) == pytest.approx(0.17e-3)


def test_offset_bound_uses_the_closest_pair_of_several():
    whole = [(-0.25e-3, 0), (-0.05e-3, 0), (0.05e-3, 1), (0.15e-3, 1)]
    assert lm.offset_bound((-0.01e-3, 0.01e-3), whole) == pytest.approx(0.06e-3)


@pytest.mark.parametrize("whole", [[(0.0, 1), (0.1e-3, 1)], [(0.0, 1), (0.1e-3, 0)], [(0.0, 1)]])
def test_offset_bound_fails_without_a_bracket(whole):
    with pytest.raises(lm.MatchError):
        lm.offset_bound((0.0, 0.02e-3), whole)


def test_offset_bound_fails_on_a_garbled_bracket():
    with pytest.raises(lm.MatchError):
        lm.offset_bound((float("nan"), 0.0), [(0.0, 0), (0.1e-3, 1)])


def test_relative_difference():
    assert lm.relative_difference(510e-12, 500e-12) == pytest.approx(0.02)
    assert lm.relative_difference(500e-12, 510e-12) == pytest.approx(10 / 510)
    assert lm.relative_difference(1.0e-3, 2.0e-3) == pytest.approx(0.5)
    for bad in ((float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, float("inf"))):
        with pytest.raises(lm.MatchError):
            lm.relative_difference(*bad)


def test_figures_are_read_and_judged(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# corner tt\noffset_difference_max_mv = 0.0600\nintegration_difference_max_pct = 0.500\n"
                    "noise_difference_max_pct = 2.500\n")
    figures = lm.read_figures(path)
    assert figures["offset_difference_max_mv"] == pytest.approx(0.06)
    assert lm.misses(figures) == ["noise_difference_max_pct = 2.5 above 2"]
    del figures["offset_difference_max_mv"]
    assert "offset_difference_max_mv missing" in lm.misses(figures)
    assert lm.misses({"offset_difference_max_mv": float("nan"), "integration_difference_max_pct": 0.0,
                      "noise_difference_max_pct": 0.0}) == ["offset_difference_max_mv = nan above 0.1"]


@pytest.mark.parametrize("text", ["offset_difference_max_mv 0.06\n", "offset_difference_max_mv = 0.06 mV\n",
                                  "noise_difference_max_pct = x\n", "# only a comment\n", ""])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(lm.MatchError):
        lm.read_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(lm.MatchError):
        lm.read_figures(tmp_path / "none.txt")
