"""The reduced reference ladder against the whole one: offset, decision time and noise.

Every figure is read at the same corner and code with each ladder in turn. The offset is
compared through trip points on vd against the deck's measured tap (swap = 0, decision 1 above
the trip point).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from pam4tx import comparator as cmp

OFFSET_V = 0.1e-3
DECISION_TIME = 0.02
NOISE = 0.02


class MatchError(RuntimeError):
    """Figures that are missing, garbled or give no comparison."""


def offset_bound(reduced: tuple[float, float], whole: list[tuple[float, int]]) -> float:
    """Largest distance (V) between the two ladders' trip points.

    reduced: the reduced ladder's bracket of its trip point; whole: the whole ladder's decisions as
    (vd, decision), which must bracket its own trip point.
    """
    lo, hi = sorted(reduced)
    if not all(math.isfinite(x) for x in (lo, hi)):
        raise MatchError("reduced ladder's bracket is not finite")
    if len(whole) < 2:
        raise MatchError("the whole ladder needs two decisions or more")
    try:
        w_lo, w_hi = cmp.trip_bracket([v for v, _ in whole], [d for _, d in whole], 1)
    except cmp.ComparatorError as e:
        raise MatchError(f"whole ladder: {e}") from e
    return max(w_hi - lo, hi - w_lo)


def relative_difference(reduced: float, whole: float) -> float:
    """|reduced - whole| / whole, for a positive figure of the whole ladder."""
    if not (math.isfinite(reduced) and math.isfinite(whole)) or whole <= 0 or reduced <= 0:
        raise MatchError(f"figures not positive and finite: {reduced!r} against {whole!r}")
    return abs(reduced - whole) / whole


def read_figures(path: Path) -> dict[str, float]:
    """`name = value` lines of a check's output; comments (#) and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"figures missing: {path}")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*", line)
        if not m:
            raise MatchError(f"{path}:{n}: not a figure: {line!r}")
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise MatchError(f"{path}:{n}: not a number: {line!r}") from None
    if not out:
        raise MatchError(f"no figures in {path}")
    return out


def misses(figures: dict[str, float]) -> list[str]:
    """The figures of one corner that break the match, or that are missing."""
    wanted = {"offset_difference_max_mv": OFFSET_V * 1e3,
              "integration_difference_max_pct": DECISION_TIME * 100,
              "noise_difference_max_pct": NOISE * 100}
    out = []
    for name, limit in wanted.items():
        if name not in figures:
            out.append(f"{name} missing")
        elif not figures[name] <= limit:
            out.append(f"{name} = {figures[name]:g} above {limit:g}")
    return out
