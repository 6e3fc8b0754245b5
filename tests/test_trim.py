import numpy as np
import pytest

from flexcode import coding, trim

HALVES = [f"{stage}{side}" for side in "ab" for stage in range(1, 9)]
RESISTANCE = 50.0
UNIT = 15.625e-6


def levels_of(currents):
    """v_d of an ideal macro whose sixteen halves carry the given currents."""
    levels = {}
    for code in range(256):
        a, b = coding.selects(code)
        steer = list(a) + list(b)
        levels[code] = RESISTANCE * sum((2 * bit - 1) * currents[name] for bit, name in zip(steer, HALVES))
    return levels


def nominal():
    return {name: coding.HALF_UNITS[int(name[0]) - 1] * UNIT for name in HALVES}


def test_pairs_isolate_one_half():
    for name, pairs in trim.tester_pairs().items():
        assert len(pairs) == trim.PAIRS_PER_HALF
        index = trim.half_index(name)
        for low, high in pairs:
            a_low, b_low = coding.selects(low)
            a_high, b_high = coding.selects(high)
            changed = [k for k, (x, y) in enumerate(zip(a_low + b_low, a_high + b_high)) if x != y]
            assert changed == [index]


def test_known_errors_are_found():
    currents = nominal()
    made = {"1a": 0.9, "1b": -1.3, "2a": 0.25, "2b": -0.4, "3a": 0.0, "3b": 0.6}
    for name, error in made.items():
        currents[name] += error * UNIT
    found = trim.solve(levels_of(currents))
    for name, error in made.items():
        assert found[name] == pytest.approx(error, abs=1e-9)


def test_errors_are_held_to_the_untrimmed_halves():
    currents = {name: value * 1.03 for name, value in nominal().items()}
    currents["1a"] += 0.5 * UNIT
    found = trim.solve(levels_of(currents))
    assert found["1a"] == pytest.approx(0.5 / 1.03, abs=1e-9)
    assert found["2b"] == pytest.approx(0, abs=1e-9)


def test_trim_codes_take_the_error_out():
    codes = trim.trim_codes({"1a": 0.9, "1b": -1.3, "2a": 0.0, "2b": 0.06, "3a": 5.0, "3b": -5.0})
    assert codes["1a"] == 16 - 7
    assert codes["1b"] == 16 + 10
    assert codes["2a"] == 16
    assert codes["2b"] == 16
    assert codes["3a"] == 0
    assert codes["3b"] == 31


def test_swapped_outputs_fail():
    levels = {code: -value for code, value in levels_of(nominal()).items()}
    with pytest.raises(ValueError, match="swapped"):
        trim.solve(levels)


def test_missing_level_fails():
    levels = levels_of(nominal())
    del levels[255]
    with pytest.raises(ValueError, match="no level"):
        trim.solve(levels)


# a synthetic macro whose trim DACs have unequal steps

def dac_currents(steps):
    """Trim DAC current at codes 0 to 31, in u, with the given 31 steps and exactly 2u at mid code."""
    current = np.concatenate(([0.0], np.cumsum(steps)))
    return current - current[trim.TRIM_MID] + 2.0


def synthetic_measure(mismatch, steps, log=None):
    """measure() for tester_routine: the trimmed halves carry (nominal - 2 + mismatch) u plus their DAC."""
    dac = dac_currents(steps)

    def measure(codes):
        if log is not None:
            log.append(dict(codes))
        currents = nominal()
        for name in trim.TRIMMED:
            currents[name] += (mismatch[name] - 2 + dac[codes[name]]) * UNIT
        levels = levels_of(currents)
        return {code: levels[code] for code in trim.tester_codes()}
    return measure


MISMATCH = {"1a": 0.71, "1b": -0.64, "2a": 0.23, "2b": -0.31, "3a": 0.05, "3b": -0.12}
NOMINAL_STEPS = np.full(31, trim.TRIM_STEP_UNITS)


def best_code(mismatch, steps):
    dac = dac_currents(steps)
    return int(np.argmin(np.abs(mismatch - 2 + dac)))


@pytest.mark.parametrize("scale", [np.full(31, 1.5), np.full(31, 1 / 1.5), np.where(np.arange(31) % 2, 1.5, 1.0),
                                   np.where(np.arange(31) % 2, 1.0, 1.5), np.where(np.arange(31) == 15, 1.5, 1.0)],
                         ids=["all_large", "all_small", "odd_large", "even_large", "carry_large"])
def test_routine_lands_within_one_step_when_steps_are_unequal(scale):
    steps = NOMINAL_STEPS * scale
    codes, first, measured = trim.tester_routine(synthetic_measure(MISMATCH, steps))
    dac = dac_currents(steps)
    for name in trim.TRIMMED:
        left = abs(MISMATCH[name] - 2 + dac[codes[name]])
        local = max(steps[max(codes[name] - 1, 0)], steps[min(codes[name], 30)])
        assert left <= local / 2 + 1e-12
        assert codes[name] == best_code(MISMATCH[name], steps)
        assert measured[name][codes[name]] == pytest.approx(MISMATCH[name] - 2 + dac[codes[name]], abs=1e-9)


def test_first_pass_alone_misses_when_steps_are_large():
    steps = NOMINAL_STEPS * 1.5
    first = trim.trim_codes(trim.solve(synthetic_measure(MISMATCH, steps)(dict.fromkeys(trim.TRIMMED, 16))))
    assert first["1a"] != best_code(MISMATCH["1a"], steps)


def test_routine_measures_each_half_on_both_sides_of_its_code():
    log = []
    codes, first, measured = trim.tester_routine(synthetic_measure(MISMATCH, NOMINAL_STEPS, log))
    assert log[0] == dict.fromkeys(trim.TRIMMED, 16)
    for name in trim.TRIMMED:
        assert {codes[name] - 1, codes[name], codes[name] + 1} <= set(measured[name])
    assert len(log) <= 1 + 3 * trim.REFINE_PASSES


def test_refine_reads_the_local_step_in_both_orders():
    assert trim.refine({10: -0.3, 11: -0.1}) == 12
    assert trim.refine({11: -0.1, 10: -0.3}) == 12
    assert trim.refine({12: 0.25, 13: 0.5}) == 11
    assert trim.refine({20: 0.4, 19: 0.2, 18: 0.0}) == 18


def test_refine_needs_two_codes():
    with pytest.raises(ValueError, match="two codes"):
        trim.refine({16: 0.1})


def test_untrimmed_levels_are_derived_exactly():
    currents = nominal()
    errors = {"1a": 0.4, "1b": -0.7, "2a": 0.2, "2b": 0.0, "3a": -0.3, "3b": 0.1}
    written = {"1a": -0.35, "1b": 0.75, "2a": -0.125, "2b": 0.0, "3a": 0.25, "3b": -0.125}
    mid, trimmed = dict(currents), dict(currents)
    for name in trim.TRIMMED:
        mid[name] += errors[name] * UNIT
        trimmed[name] += (errors[name] + written[name]) * UNIT
    levels_mid, levels_trimmed = levels_of(mid), levels_of(trimmed)
    steps_mid, _ = trim.half_steps(levels_mid)
    steps_trimmed, _ = trim.half_steps(levels_trimmed)
    derived = trim.untrimmed_levels(levels_trimmed, steps_trimmed, steps_mid)
    assert derived == pytest.approx([levels_mid[code] for code in range(256)], abs=1e-12)
    swapped = trim.untrimmed_levels(levels_trimmed, steps_mid, steps_trimmed)
    assert np.max(np.abs(swapped - [levels_mid[code] for code in range(256)])) > 1e-4
