"""A long bench's progress on stderr: its phases with the elapsed time, the decks each has run, and a
transient's simulated time against its stop time (from ngspice's " Reference value : t" lines).

Nothing is said until start() is called, so a bench under signoff prints exactly what it printed before.
"""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

from pam4tx import spice

REFERENCE = re.compile(r"^\s*Reference value\s*:\s*(\S+)\s*$")


def stamp(seconds: float) -> str:
    s = max(0, int(seconds))
    return f"{s // 60:3d}:{s % 60:02d}"


class Progress:
    def __init__(self, stream=None, clock=time.monotonic):
        self.stream = stream
        self.clock = clock
        self.start = clock()
        self.name = None
        self.since = self.start
        self.decks = 0

    def say(self, text: str) -> None:
        print(f"[{stamp(self.clock() - self.start)}] {text}", file=self.stream or sys.stderr, flush=True)

    def phase(self, name: str) -> None:
        self.done()
        self.name, self.since, self.decks = name, self.clock(), 0
        self.say(f"{name}: start")

    def done(self) -> None:
        if self.name is None:
            return
        decks = f", {self.decks} deck{'s' if self.decks > 1 else ''}" if self.decks else ""
        self.say(f"{self.name}: done in {self.clock() - self.since:.0f} s{decks}")
        self.name = None

    def deck_done(self, deck: Path) -> None:
        self.decks += 1
        if self.name is not None:
            self.say(f"{self.name}: deck {self.decks} done ({Path(deck).stem}, "
                     f"{self.clock() - self.since:.0f} s)")

    def transient(self, stop_s: float, step: float = 0.05) -> "Transient":
        return Transient(self, stop_s, step)


class Transient:
    """A watch for spice.run: says how far the run has simulated each time it passes another `step` of
    its stop time. Lines that are not ngspice's reference value are left alone."""

    def __init__(self, progress: Progress, stop_s: float, step: float = 0.05):
        if not stop_s > 0 or not 0 < step <= 1:
            raise ValueError(f"stop time {stop_s} s, step {step}")
        self.progress, self.stop_s, self.step = progress, stop_s, step
        self.reached = 0
        self.time_s = None

    def __call__(self, line: str) -> None:
        m = REFERENCE.match(line)
        if not m:
            return
        try:
            t = float(m.group(1))
        except ValueError:
            return
        self.time_s = t
        k = int(t / self.stop_s / self.step + 1e-9)
        if k > self.reached:
            self.reached = k
            self.progress.say(f"{self.progress.name or 'transient'}: {t * 1e9:.2f} of "
                              f"{self.stop_s * 1e9:.2f} ns simulated ({100 * t / self.stop_s:.0f} %)")


active: Progress | None = None


def start(stream=None, clock=time.monotonic) -> Progress:
    global active
    stop()
    active = Progress(stream, clock)
    spice.RUN_HOOKS.append(active.deck_done)
    return active


def stop() -> None:
    global active
    if active is not None:
        active.done()
        if active.deck_done in spice.RUN_HOOKS:
            spice.RUN_HOOKS.remove(active.deck_done)
    active = None


def phase(name: str) -> None:
    if active is not None:
        active.phase(name)


def done() -> None:
    if active is not None:
        active.done()


def transient(stop_s: float):
    """A watch for spice.run while progress is on, else None."""
    return active.transient(stop_s) if active is not None else None
