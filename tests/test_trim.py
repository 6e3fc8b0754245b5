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
