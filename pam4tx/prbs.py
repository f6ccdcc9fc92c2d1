"""The logic's reference streams: PRBS7 symbols, the three taps and the 48 d2g lines.

What the logic sends, written once in Python so that the lane bench can drive the serialiser with it and
compare the far end against it (architecture section 2).

- PRBS7, polynomial x^7 + x^6 + 1, seed all ones: a 7-bit register `a` starts at 0x7f and each step
  makes `b = ((a >> 6) ^ (a >> 5)) & 1`, `a = ((a << 1) | b) & 0x7f`; the bits b are the stream, so
  b[n] = b[n-7] ^ b[n-6]. Its period is 127 bits.
- Words fill LSB first: word[i] = b[32 w + i]. Symbol k of a word is word[2k+1:2k], MSB = bit 2k+1,
  symbol 0 first in time, so PRBS symbol n has LSB b[2n] and MSB b[2n+1]. Since 127 is odd, the symbols
  also repeat every 127 (254 bits = two bit periods).
- Level = 2 MSB + LSB -> -3, -1, +1, +3 (binary; Gray mapping is off).
- Taps: pre = s[n+1], main = s[n], post = s[n-1], across word boundaries. Pre and post are negative taps,
  inverted in the logic (both bits complemented), so the six analog paths are alike.
- In 2 GHz cycle c the logic drives slots j = 0..7 = symbols 8c + j on line tap*16 + j*2 + bit
  (tap 0 pre, 1 main, 2 post; bit 1 = MSB).

The lane's stream: idle symbols (-3, the level the logic holds before it sends), then one run-in word
(RUN_IN: eight +3 then eight -3, a wide pulse that makes the start plain to see), then the PRBS.
"""
from __future__ import annotations

import numpy as np

PERIOD = 127
SEED = 0x7F
SYMBOLS_PER_WORD = 16
SLOTS = 8                      # symbols per 2 GHz cycle
TAPS = ("pre", "main", "post")
IDLE = -3
RUN_IN = [3] * 8 + [-3] * 8    # one 32-bit word
LEVELS = (-3, -1, 1, 3)


def prbs7_bits(n: int, seed: int = SEED) -> np.ndarray:
    """The first n bits of PRBS7 (x^7 + x^6 + 1) from `seed`."""
    if not 0 < seed < 128:
        raise ValueError("the PRBS7 seed must be a non-zero 7-bit value")
    a = seed
    out = np.empty(n, dtype=np.int8)
    for i in range(n):
        b = ((a >> 6) ^ (a >> 5)) & 1
        a = ((a << 1) | b) & 0x7F
        out[i] = b
    return out


def bits_to_symbols(bits) -> np.ndarray:
    """Pairs of bits -> levels: LSB b[2n], MSB b[2n+1], level = 2*(2 MSB + LSB) - 3."""
    bits = np.asarray(bits, dtype=int)
    if bits.size % 2:
        raise ValueError("an odd number of bits makes no whole symbol")
    lsb, msb = bits[0::2], bits[1::2]
    return 2 * (2 * msb + lsb) - 3


def symbol_bits(level) -> tuple[np.ndarray, np.ndarray]:
    """Levels -> (MSB, LSB) arrays."""
    lev = np.asarray(level, dtype=int)
    if not np.all(np.isin(lev, LEVELS)):
        raise ValueError(f"levels must be among {LEVELS}")
    code = (lev + 3) // 2
    return (code >> 1) & 1, code & 1


def prbs7_symbols(n: int, seed: int = SEED) -> np.ndarray:
    """The first n PRBS7 symbols (period 127)."""
    return bits_to_symbols(prbs7_bits(2 * n, seed))


def words(n_words: int, seed: int = SEED) -> list[int]:
    """The 32-bit words of the PRBS, word[i] = b[32 w + i]."""
    bits = prbs7_bits(32 * n_words, seed)
    return [int(sum(int(bits[32 * w + i]) << i for i in range(32))) for w in range(n_words)]


def word_symbols(word: int) -> list[int]:
    """Symbol k of a word is word[2k+1:2k], MSB = bit 2k+1."""
    return [2 * ((word >> (2 * k)) & 3) - 3 for k in range(SYMBOLS_PER_WORD)]


def lane_stream(n_idle: int, n_prbs: int, seed: int = SEED) -> tuple[np.ndarray, int]:
    """Idle, one run-in word, then n_prbs PRBS symbols; returns (levels, index of PRBS symbol 0)."""
    if n_idle < 1:
        raise ValueError("at least one idle symbol precedes the run-in (it sets the first post tap)")
    s = np.concatenate([np.full(n_idle, IDLE), RUN_IN, prbs7_symbols(n_prbs, seed)]).astype(int)
    return s, n_idle + len(RUN_IN)


def taps(stream) -> dict[str, np.ndarray]:
    """pre = s[n+1], main = s[n], post = s[n-1]; idle (-3) beyond either end of the stream."""
    s = np.asarray(stream, dtype=int)
    pad = np.concatenate([[IDLE], s, [IDLE]])
    return {"pre": pad[2:], "main": pad[1:-1], "post": pad[:-2]}


def tap_bits(stream) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """(MSB, LSB) of each tap as the logic drives them: pre and post complemented (negative taps)."""
    out = {}
    for name, lev in taps(stream).items():
        msb, lsb = symbol_bits(lev)
        if name != "main":
            msb, lsb = 1 - msb, 1 - lsb
        out[name] = (msb, lsb)
    return out


def line_index(tap: int, slot: int, bit: int) -> int:
    """d2g line = tap*16 + slot*2 + bit (tap 0 pre, 1 main, 2 post; bit 1 = MSB)."""
    if not (0 <= tap < 3 and 0 <= slot < SLOTS and bit in (0, 1)):
        raise ValueError(f"no d2g line for tap {tap}, slot {slot}, bit {bit}")
    return tap * 16 + slot * 2 + bit


def d2g_cycles(stream) -> np.ndarray:
    """The 48 d2g lines for each 2 GHz cycle: array [cycles, 48] of 0/1; cycle c carries symbols 8c..8c+7.

    The stream is padded with idle symbols to whole cycles.
    """
    s = np.asarray(stream, dtype=int)
    n_cyc = -(-s.size // SLOTS)
    s = np.concatenate([s, np.full(n_cyc * SLOTS - s.size, IDLE)])
    tb = tap_bits(s)
    lines = np.zeros((n_cyc, 48), dtype=np.int8)
    for t, name in enumerate(TAPS):
        msb, lsb = tb[name]
        for j in range(SLOTS):
            lines[:, line_index(t, j, 1)] = msb[j::SLOTS]
            lines[:, line_index(t, j, 0)] = lsb[j::SLOTS]
    return lines


def idle_lines() -> np.ndarray:
    """The 48 lines while the logic holds the idle level (before the first launch)."""
    return d2g_cycles([IDLE] * SLOTS)[0]
