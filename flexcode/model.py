"""Error model of the FlexCode array: settled halves plus the error area of every half that moves."""

import functools
import math
from pathlib import Path

import numpy as np

from flexcode import coding

HALVES = tuple(f"{stage}{side}" for side in "ab" for stage in range(1, coding.STAGES + 1))
PERIOD = 10e-9
UNIT = 15.625e-6

# multitone symbols, each one 1024-point record with its own phase seed
POINTS = 1024
FIRST_BIN = 32
LAST_BIN = 159
MISSING = tuple(range(35, LAST_BIN + 1, 4))
ACTIVE = tuple(k for k in range(FIRST_BIN, LAST_BIN + 1) if k not in MISSING)
PHASE_SEED = 2026
SYMBOLS = 64
SYMBOL_SEEDS = tuple(range(PHASE_SEED, PHASE_SEED + SYMBOLS))
MIDSCALE = 127.5
RMS_CODES = MIDSCALE / 6


class ModelError(ValueError):
    """A parameter of the model is missing, garbled or out of its range."""


class Halves:
    """Current I_h (A), switching delay less the mean d_h (s) and glitch charge q_h (C) of the 16 halves."""

    def __init__(self, current, delay, charge):
        self.current = _vector(current, "current")
        self.delay = _vector(delay, "delay")
        self.charge = _vector(charge, "charge")
        if np.any(self.current <= 0):
            raise ModelError("every half current must be positive")
        if abs(np.mean(self.delay)) > 1e-15:
            raise ModelError(f"the delays must have zero mean, not {np.mean(self.delay):.3g} s")

    @classmethod
    def from_table(cls, table):
        """Halves from a mapping {half: {"current": ..., "delay": ..., "charge": ...}} of all 16 halves."""
        if set(table) != set(HALVES):
            missing, extra = sorted(set(HALVES) - set(table)), sorted(set(table) - set(HALVES))
            raise ModelError(f"halves missing {missing}, unknown {extra}")
        columns = {}
        for name in ("current", "delay", "charge"):
            try:
                columns[name] = [table[half][name] for half in HALVES]
            except (KeyError, TypeError):
                raise ModelError(f"a half has no {name}") from None
        return cls(**columns)

    @classmethod
    def static(cls, current):
        """Halves that switch with no delay and no glitch."""
        return cls(current, np.zeros(len(HALVES)), np.zeros(len(HALVES)))

    @classmethod
    def ideal(cls, unit=UNIT):
        return cls.static([coding.HALF_UNITS[stage] * unit for stage in range(coding.STAGES)] * 2)

    def write(self, path):
        """The parameters as a table, one half a line, which read() takes back."""
        lines = ["# half current_A delay_s charge_C"]
        for half, current, delay, charge in zip(HALVES, self.current, self.delay, self.charge):
            lines.append(f"{half} {current:.6e} {delay:.6e} {charge:.6e}")
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        lines = Path(path).read_text().splitlines()
        if not lines or not lines[0].startswith("#"):
            raise ModelError(f"{path} does not begin with a '#' header line")
        table = {}
        for number, line in enumerate(lines[1:], start=2):
            words = line.split()
            if len(words) != 4 or words[0] in table:
                raise ModelError(f"{path} line {number} is not one new half and three numbers: {line!r}")
            table[words[0]] = dict(zip(("current", "delay", "charge"), words[1:]))
        return cls.from_table(table)


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if array.shape != (len(HALVES),):
        raise ModelError(f"{name} needs {len(HALVES)} values, one a half, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _steering_table(coding_name):
    select = {"rsd": coding.selects, "binary": coding.binary_selects}[coding_name]
    rows = []
    for code in range(256):
        a, b = select(code)
        rows.append([2 * bit - 1 for bit in a + b])
    return np.array(rows, dtype=float)


_STEERING = {name: _steering_table(name) for name in ("rsd", "binary")}


def steering(codes, coding_name="rsd"):
    """s_h[n] for each code: +1 where half h is on outp, -1 where it is on outn, a halves first.

    codes may be one record or a stack of records, one a row."""
    codes = np.asarray(codes)
    if codes.dtype.kind not in "iu" or codes.size == 0 or codes.min() < 0 or codes.max() > 255:
        raise ModelError("codes must be integers from 0 to 255")
    return _STEERING[coding_name][codes]


def settled(s, halves):
    """y[n] = sum over h of s_h[n] I_h."""
    return s @ halves.current


def error_area(s, halves):
    """A[n] = sum over h of -(s_h[n] - s_h[n-1]) I_h d_h + |s_h[n] - s_h[n-1]| / 2 q_h, over a periodic record."""
    moved = s - np.roll(s, 1, axis=-2)
    return -moved @ (halves.current * halves.delay) + np.abs(moved) / 2 @ halves.charge


def output(codes, halves, coding_name="rsd"):
    """The record of the output current, y[n] + A[n] / T."""
    s = steering(codes, coding_name)
    return settled(s, halves) + error_area(s, halves) / PERIOD


@functools.cache
def multitone(seed=PHASE_SEED):
    """Codes of one symbol: 96 carriers with phases from the seed, rms one sixth of full scale."""
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, len(ACTIVE))
    n = np.arange(POINTS)
    wave = sum(np.cos(2 * math.pi * k * n / POINTS + phase) for k, phase in zip(ACTIVE, phases))
    wave *= RMS_CODES / np.sqrt(np.mean(wave ** 2))
    codes = np.clip(np.round(MIDSCALE + wave), 0, 255).astype(int)
    codes.flags.writeable = False
    return codes


def symbols(seeds=SYMBOL_SEEDS):
    """Codes of several symbols, one a row."""
    return np.stack([multitone(seed) for seed in seeds])


def power_spectrum(records):
    """Power in each bin of a record, or of each row of a stack of records, its mean taken out."""
    records = np.asarray(records, dtype=float)
    if records.ndim not in (1, 2) or records.shape[-1] != POINTS or not np.all(np.isfinite(records)):
        raise ModelError(f"a record needs {POINTS} finite points")
    return np.abs(np.fft.rfft(records - records.mean(axis=-1, keepdims=True), axis=-1)) ** 2


def averaged_spectrum(halves, coding_name="rsd", seeds=SYMBOL_SEEDS):
    """Power in each bin averaged over the symbols, as a spectrum analyser with averaging shows it."""
    return power_spectrum(output(symbols(seeds), halves, coding_name)).mean(axis=0)


def _bins(power):
    power = np.asarray(power, dtype=float)
    if power.shape != (POINTS // 2 + 1,) or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise ModelError(f"a power spectrum needs {POINTS // 2 + 1} finite bins, none negative")
    active = np.mean(power[list(ACTIVE)])
    if active <= 0:
        raise ModelError("the active bins hold no power")
    return active, power[list(MISSING)]


def worst_missing(power):
    """The missing bin that holds the most power."""
    _, missing = _bins(power)
    return MISSING[int(np.argmax(missing))]


def mtpr_db(power):
    """Mean power of the active bins over the power of the worst missing bin."""
    active, missing = _bins(power)
    return math.inf if missing.max() == 0 else 10 * math.log10(active / missing.max())


def mean_mtpr_db(power):
    """Mean power of the active bins over the mean power of the missing bins."""
    active, missing = _bins(power)
    return math.inf if missing.mean() == 0 else 10 * math.log10(active / missing.mean())


def mtpr(halves, coding_name="rsd", seeds=SYMBOL_SEEDS):
    return mtpr_db(averaged_spectrum(halves, coding_name, seeds))
