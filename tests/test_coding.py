"""Tests of the Python coding reference."""

import pytest

from flexcode.coding import HALF_UNITS, binary_selects, digits, selects


def differential_units(a, b):
    return sum(weight * ((2 * bit_a - 1) + (2 * bit_b - 1))
               for weight, bit_a, bit_b in zip(HALF_UNITS, a, b))


def moved_halves(code):
    """Halves that move between code and code + 1, as (stage, weight) pairs."""
    before, after = selects(code), selects(code + 1)
    moved = []
    for half in (0, 1):
        for stage in range(8):
            if before[half][stage] != after[half][stage]:
                moved.append((stage + 1, HALF_UNITS[stage]))
    return moved


def test_sum_rule_every_code():
    for code in range(256):
        stage_digits = digits(code)
        assert len(stage_digits) == 8
        assert set(stage_digits) <= {-1, 0, 1}
        total = sum(digit * 2 ** (8 - stage)
                    for stage, digit in enumerate(stage_digits, start=1))
        assert total == 2 * code - 255, code


def test_selects_give_the_differential_current():
    for code in range(256):
        assert differential_units(*selects(code)) == 2 * code - 255, code
        assert differential_units(*binary_selects(code)) == 2 * code - 255, code


def test_no_residue_on_a_decision_level():
    for code in range(256):
        residue = 2 * code - 255
        for stage, digit in enumerate(digits(code), start=1):
            if stage < 8:
                assert abs(residue) != 128, (code, stage)
                expected = 1 if residue > 128 else -1 if residue < -128 else 0
                assert digit == expected, (code, stage)
            else:
                assert residue == 128 * digit, code
            residue = 2 * residue - 256 * digit


def test_codes_around_mid_scale():
    assert digits(127) == (0, 0, 0, 0, 0, 0, 0, -1)
    assert digits(128) == (0, 0, 0, 0, 0, 0, 0, 1)
    assert digits(0) == (-1,) * 8
    assert digits(255) == (1,) * 8
    assert selects(127) == ((1, 1, 1, 1, 1, 1, 1, 0), (0,) * 8)
    assert selects(128) == ((1,) * 8, (0, 0, 0, 0, 0, 0, 0, 1))


def test_binary_selects_follow_the_bits():
    assert binary_selects(0b10110001) == ((1, 0, 1, 1, 0, 0, 0, 1),) * 2
    assert binary_selects(1) == ((0, 0, 0, 0, 0, 0, 0, 1),) * 2


def test_half_weights():
    assert HALF_UNITS == (64, 32, 16, 8, 4, 2, 1, 0.5)
    assert 2 * sum(HALF_UNITS) == 255


def test_fourteen_transitions_move_a_top_three_half():
    moving = [code for code in range(255)
              if any(stage <= 3 for stage, _ in moved_halves(code))]
    assert len(moving) == 14
    assert 63 in moving and 191 in moving and 127 not in moving


def test_heaviest_transitions():
    moved_current = {code: sum(weight for _, weight in moved_halves(code))
                     for code in range(255)}
    heaviest = max(moved_current.values())
    assert sorted(code for code, current in moved_current.items()
                  if current == heaviest) == [63, 191]
    assert heaviest == 64 + 32 + 16 + 8 + 4 + 2 + 1

    # at 63/64 half 1a rises while one half of stages 2 to 7 falls
    before, after = selects(63), selects(64)
    assert (before[0][0], after[0][0]) == (0, 1)
    for stage in range(1, 7):
        assert before[0][stage] + before[1][stage] - after[0][stage] - after[1][stage] == 1


@pytest.mark.parametrize("bad", [-1, 256, 1000, 3.0, "7", None, True])
def test_bad_code_raises(bad):
    for function in (digits, selects, binary_selects):
        with pytest.raises(ValueError):
            function(bad)
