"""Production trim of the six top-stage halves, as the tester runs it at 27 C and 1.8 V."""

import functools

import numpy as np

from flexcode import coding

TRIMMED = ("1a", "1b", "2a", "2b", "3a", "3b")
TRIM_BITS = 5
TRIM_MID = 16
TRIM_MAX = 2 ** TRIM_BITS - 1
TRIM_STEP_UNITS = 1 / 8
PAIRS_PER_HALF = 3
REFINE_PASSES = 3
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


def steering(code):
    """+1 for each of the 16 halves that the code sends to outp, -1 for each on outn, a halves first."""
    return np.array([2 * bit - 1 for bit in _bits(code)])


def isolating_pairs(name):
    """Every code pair (low, high) whose selects differ only in the bit of this half."""
    moved = 1 << half_index(name)
    return [(low, high) for low in range(256) for high in range(low + 1, 256) if _mask(low) ^ _mask(high) == moved]


@functools.cache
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


@functools.cache
def tester_codes():
    codes = {0, 255}
    for pairs in tester_pairs().values():
        for pair in pairs:
            codes.update(pair)
    return tuple(sorted(codes))


def half_steps(levels):
    """Step of v_d as each trimmed half moves across (2 R I_h, in volts), and the same for one unit u.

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
            row = np.zeros(len(TRIMMED) + 1)
            row[position] = _bits(high)[index] - _bits(low)[index]
            rows.append(row)
            steps.append(levels[high] - levels[low])
    rows.append(np.ones(len(TRIMMED) + 1))
    steps.append(levels[255] - levels[0])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(steps), rcond=None)
    unit = solution[-1] / (2 * sum(coding.HALF_UNITS[3:]))
    if unit <= 0:
        raise ValueError("the untrimmed halves add up to no current: are outp and outn swapped?")
    return dict(zip(TRIMMED, solution[:-1])), unit


def solve(levels):
    """The six half errors in units u, from v_d at the tester's codes."""
    steps, unit = half_steps(levels)
    return {name: steps[name] / unit - coding.HALF_UNITS[int(name[0]) - 1] for name in TRIMMED}


def trim_codes(errors, present=None):
    """Codes that take each half's error out with the nominal step, from the codes it was measured at."""
    present = present or dict.fromkeys(TRIMMED, TRIM_MID)
    return {name: int(np.clip(round(present[name] - errors[name] / TRIM_STEP_UNITS), 0, TRIM_MAX)) for name in TRIMMED}


def refine(measured):
    """Next trim code of one half from its errors measured at several codes (u, by code).

    The error rises with the code, and the local step is read from the best code and its nearest
    measured neighbour, so the nominal step is never relied on."""
    if len(measured) < 2:
        raise ValueError("refining a trim code needs errors at two codes or more")
    best = min(sorted(measured), key=lambda code: abs(measured[code]))
    nearest = min((code for code in measured if code != best), key=lambda code: (abs(code - best), code))
    slope = (measured[best] - measured[nearest]) / (best - nearest)
    if slope <= 0:
        return best
    return int(np.clip(round(best - measured[best] / slope), 0, TRIM_MAX))


def _around(code):
    return sorted({int(np.clip(code + offset, 0, TRIM_MAX)) for offset in (-1, 0, 1)})


def tester_routine(measure):
    """The tester's two passes. measure(trim codes) gives v_d at the tester's codes.

    The first pass measures at mid code and writes codes from the nominal step. The second measures
    each half at its written code and the codes on either side, all six halves at once because a trim
    DAC adds current to its own half alone, and corrects from the measured steps. It repeats while a
    correction lands on a code not measured yet, at most REFINE_PASSES times. Returns the codes, the
    first pass's errors and every error measured, by half and code."""
    first = solve(measure(dict.fromkeys(TRIMMED, TRIM_MID)))
    measured = {name: {TRIM_MID: first[name]} for name in TRIMMED}
    target = trim_codes(first)
    for _ in range(REFINE_PASSES):
        wanted = {name: [code for code in _around(target[name]) if code not in measured[name]] for name in TRIMMED}
        for trial in range(max(len(codes) for codes in wanted.values())):
            codes = {name: wanted[name][trial] if trial < len(wanted[name]) else target[name] for name in TRIMMED}
            for name, error in solve(measure(codes)).items():
                measured[name].setdefault(codes[name], error)
        target = {name: refine(measured[name]) for name in TRIMMED}
        if all(set(_around(target[name])) <= set(measured[name]) for name in TRIMMED):
            break
    best = {name: min(sorted(measured[name]), key=lambda code: abs(measured[name][code])) for name in TRIMMED}
    return best, first, measured


def untrimmed_levels(trimmed, steps_trimmed, steps_mid):
    """v_d at codes 0 to 255 with every trim DAC at mid code, derived from the trimmed sweep.

    A trim DAC adds current to its own half alone, so moving half h from its written code back to mid
    code changes v_d by s_h (R I_h at mid - R I_h written) at every code, where s_h is +1 while the
    half is on outp. The step changes come from the isolating pairs measured both ways at the corner."""
    levels = np.array([trimmed[code] for code in range(256)], dtype=float)
    change = np.array([(steps_mid[name] - steps_trimmed[name]) / 2 for name in TRIMMED])
    columns = [half_index(name) for name in TRIMMED]
    return levels + np.array([steering(code)[columns] @ change for code in range(256)])
