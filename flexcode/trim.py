"""Production trim of the six top-stage halves, as the tester runs it at 27 C and 1.8 V."""

import functools

import numpy as np

from flexcode import coding

TRIMMED = ("1a", "1b", "2a", "2b", "3a", "3b")
TRIM_BITS = 5
TRIM_MID = 16
TRIM_MAX = 2 ** TRIM_BITS - 1
TRIM_STEP_UNITS = 4 / 31
PAIRS_PER_HALF = 3
TESTER_TEMP = 27.0
TESTER_VDD = 1.8


def half_index(name):
    """Position of half '1a' ... '8b' in the 16 select bits, a halves first."""
    stage, side = int(name[:-1]), name[-1]
    return stage - 1 + 8 * (side == "b")


@functools.cache
def _bits(code):
    a, b = coding.selects(code)
    return tuple(a) + tuple(b)


@functools.cache
def _mask(code):
    return sum(bit << index for index, bit in enumerate(_bits(code)))


def isolating_pairs(name):
    """Every code pair (low, high) whose selects differ only in the bit of this half."""
    moved = 1 << half_index(name)
    return [(low, high) for low in range(256) for high in range(low + 1, 256) if _mask(low) ^ _mask(high) == moved]


def tester_pairs():
    """The pairs that the tester measures: the first, middle and last isolating pair of each trimmed half."""
    chosen = {}
    for name in TRIMMED:
        pairs = isolating_pairs(name)
        if not pairs:
            raise ValueError(f"no code pair isolates half {name}")
        picks = np.linspace(0, len(pairs) - 1, PAIRS_PER_HALF).round().astype(int)
        chosen[name] = [pairs[pick] for pick in dict.fromkeys(picks)]
    return chosen


def tester_codes():
    codes = {0, 255}
    for pairs in tester_pairs().values():
        for pair in pairs:
            codes.update(pair)
    return sorted(codes)


def solve(levels):
    """The six half errors in units u, from v_d at the tester's codes.

    Each isolating pair moves one half across, so its step is 2 R I_h. The full-scale step is the sum of
    all 16 halves, so it also gives the ten untrimmed halves together, whose 31 units set the unit that
    the trimmed halves are held to. Unknowns: 2 R I_h for the six halves, then 2 R I for the other ten."""
    pairs = tester_pairs()
    missing = [code for code in tester_codes() if code not in levels]
    if missing:
        raise ValueError(f"no level at codes {missing}")
    rows, steps = [], []
    for position, name in enumerate(TRIMMED):
        index = half_index(name)
        for low, high in pairs[name]:
            sign = _bits(high)[index] - _bits(low)[index]
            row = np.zeros(len(TRIMMED) + 1)
            row[position] = sign
            rows.append(row)
            steps.append(levels[high] - levels[low])
    rows.append(np.ones(len(TRIMMED) + 1))
    steps.append(levels[255] - levels[0])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(steps), rcond=None)
    lower_units = 2 * sum(coding.HALF_UNITS[3:])
    unit = solution[-1] / lower_units
    if unit <= 0:
        raise ValueError("the untrimmed halves add up to no current: are outp and outn swapped?")
    return {name: solution[position] / unit - coding.HALF_UNITS[int(name[0]) - 1]
            for position, name in enumerate(TRIMMED)}


def trim_codes(errors, present=None):
    """Codes that take each half's error out, from the codes it was measured at (mid code by default)."""
    present = present or dict.fromkeys(TRIMMED, TRIM_MID)
    return {name: int(np.clip(round(present[name] - errors[name] / TRIM_STEP_UNITS), 0, TRIM_MAX)) for name in TRIMMED}
