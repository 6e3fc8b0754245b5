"""RSD and binary select coding of the FlexCode array, stage 1 first."""

STAGES = 8
LEVEL = 128
HALF_UNITS = (64, 32, 16, 8, 4, 2, 1, 0.5)


def _check(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"code must be an int, got {code!r}")
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0..255")


def digits(code):
    """Signed digits (S_1, ..., S_8) of a code."""
    _check(code)
    residue = 2 * code - 255
    result = []

    # stages 1 to 7
    for _ in range(STAGES - 1):
        if residue >= LEVEL:
            digit = 1
        elif residue <= -LEVEL:
            digit = -1
        else:
            digit = 0
        result.append(digit)
        residue = 2 * residue - 2 * LEVEL * digit

    # stage 8 takes the sign of a residue of +128 or -128
    assert abs(residue) == LEVEL, residue
    result.append(1 if residue > 0 else -1)
    return tuple(result)


def selects(code):
    """Select bits (a, b) of the RSD coding; a bit at 1 steers its half to outp."""
    stage_digits = digits(code)
    a = tuple(int(digit >= 0) for digit in stage_digits)
    b = tuple(int(digit == 1) for digit in stage_digits)
    return a, b


def binary_selects(code):
    """Select bits (a, b) of plain binary coding, where both halves follow the bit."""
    _check(code)
    bits = tuple((code >> (STAGES - stage)) & 1 for stage in range(1, STAGES + 1))
    return bits, bits
