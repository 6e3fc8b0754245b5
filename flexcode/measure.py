"""FlexCode measurements, shared by every bench."""

import numpy as np

LSB_VOLTS = 1.5625e-3
READ_WINDOWS = ((3e-9, 4e-9), (9e-9, 10e-9))


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


def differential(outp, outn):
    """v_d = v(outn) - v(outp), which rises with the code."""
    outp, outn = _array(outp, "outp"), _array(outn, "outn")
    if outp.shape != outn.shape:
        raise MeasureError(f"outp has {outp.size} points and outn {outn.size}")
    return outn - outp


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _waveform(time, value):
    time, value = _array(time, "time"), _array(value, "value")
    if time.shape != value.shape:
        raise MeasureError(f"time has {time.size} points and the value {value.size}")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise, with two points or more")
    return time, value


def _resample(time, value, start, stop):
    """The waveform on [start, stop], with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, value)


def window_mean(time, value, start, stop):
    time, value = _waveform(time, value)
    points, samples = _resample(time, value, start, stop)
    return float(np.trapezoid(samples, points) / (stop - start))


def window_area(time, value, start, stop):
    time, value = _waveform(time, value)
    points, samples = _resample(time, value, start, stop)
    return float(np.trapezoid(samples, points))


def crossings(time, value, level, falling=True):
    """Times at which the waveform crosses level in one direction, linearly interpolated."""
    time, value = _waveform(time, value)
    above = value > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_edges(time, clock, supply, falling=True):
    """50 % points of the clock's edges at the macro pin."""
    return crossings(time, clock, supply / 2, falling)


def readings(time, v_d, edges):
    """Each code read twice, as the mean of v_d 3 to 4 ns and 9 to 10 ns after the edge that should move it."""
    edges = _array(edges, "edges")
    return np.array([[window_mean(time, v_d, edge + start, edge + stop) for start, stop in READ_WINDOWS] for edge in edges])


def fit_line(codes, values):
    """Least-squares line through (code, value). The slope must be positive, since v_d rises with the code."""
    codes, values = _array(codes, "codes"), _array(values, "values")
    if codes.shape != values.shape or np.unique(codes).size < 2:
        raise MeasureError("a line needs values at two different codes or more, one value for each code")
    slope, offset = np.polyfit(codes, values, 1)
    if slope <= 0:
        raise MeasureError(f"v_d falls by {-slope * 1e3:.4g} mV a code: are outp and outn swapped?")
    return slope, offset


def tracking_error(codes, values):
    """Largest distance of any reading from the least-squares line of the record, in steps of that line.

    values holds one row a code, with one column a reading."""
    values = np.atleast_2d(np.asarray(values, dtype=float))
    codes = _array(codes, "codes")
    if values.shape[0] != codes.size:
        raise MeasureError(f"{codes.size} codes and {values.shape[0]} rows of readings")
    flat_codes = np.repeat(codes, values.shape[1])
    flat_values = _array(values.reshape(-1), "readings")
    slope, offset = fit_line(flat_codes, flat_values)
    return float(np.max(np.abs(flat_values - (offset + slope * flat_codes))) / slope)


def linearity(levels):
    """INL and DNL in LSB against the endpoint line through codes 0 and 255.

    levels is v_d at codes 0 to 255 in order. Returns (inl, dnl) arrays."""
    levels = _array(levels, "levels")
    if levels.size != 256:
        raise MeasureError(f"linearity needs 256 levels, not {levels.size}")
    step = (levels[-1] - levels[0]) / 255
    if step <= 0:
        raise MeasureError("v_d at code 255 is not above v_d at code 0: are outp and outn swapped?")
    inl = (levels - (levels[0] + step * np.arange(256))) / step
    dnl = np.diff(levels) / step - 1
    return inl, dnl


def settling_time(time, v_d, edge, stop, tolerance_lsb=0.5, final_span=1e-9):
    """Time from the clock edge until v_d last leaves 0.5 LSB of its final value, in seconds.

    The final value is the mean of the last final_span before stop, and one LSB is the nominal
    1.5625 mV of v_d."""
    time, v_d = _waveform(time, v_d)
    final = window_mean(time, v_d, stop - final_span, stop)
    points, samples = _resample(time, v_d, edge, stop)
    outside = np.nonzero(np.abs(samples - final) > tolerance_lsb * LSB_VOLTS)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if points[last] >= stop - final_span:
        raise MeasureError(f"v_d has not settled by {stop - final_span:.4g} s, where its final value is taken")
    # interpolate the exit between the last point outside and the next one inside
    band = tolerance_lsb * LSB_VOLTS
    before, after = samples[last] - final, samples[last + 1] - final
    target = np.sign(before) * band
    share = (before - target) / (before - after) if before != after else 0.0
    return float(points[last] + share * (points[last + 1] - points[last]) - edge)


def glitch_impulse(time, v_d, edge, settled, span=10e-9):
    """Magnitude of the net area of v_d less its settled level after the transition, over span from the edge, in V.s."""
    time, v_d = _waveform(time, v_d)
    return abs(window_area(time, v_d - settled, edge, edge + span))


def worst_settling(time, v_d, steps):
    """Longest settling time of several steps, each given as (edge, stop). Returns (seconds, index)."""
    times = [settling_time(time, v_d, edge, stop) for edge, stop in steps]
    if not times:
        raise MeasureError("no step was given")
    index = int(np.argmax(times))
    return times[index], index


def worst_glitch(time, v_d, transitions, span=10e-9):
    """Largest glitch impulse of several transitions. Returns (V.s, index).

    Each transition is (edge, settled_start, settled_stop): the settled level is the mean of v_d
    over that window, which lies after the transition has settled."""
    areas = [glitch_impulse(time, v_d, edge, window_mean(time, v_d, start, stop), span) for edge, start, stop in transitions]
    if not areas:
        raise MeasureError("no transition was given")
    index = int(np.argmax(areas))
    return areas[index], index


def average_power(time, supplies, start, stop):
    """Mean of the sum of every supply's voltage times the current it delivers, in W.

    supplies maps a name to (volts, amperes delivered), each a waveform on time or a constant."""
    if not supplies:
        raise MeasureError("no supply was given")
    time = _array(time, "time")
    total = np.zeros_like(time)
    for name, (volts, amperes) in supplies.items():
        volts = np.broadcast_to(np.asarray(volts, dtype=float), time.shape)
        amperes = _array(np.broadcast_to(np.asarray(amperes, dtype=float), time.shape), f"current of {name}")
        total = total + volts * amperes
    return window_mean(time, total, start, stop)


def read_columns(path, names):
    """Columns of an ngspice wrdata file, which holds one (x, y) pair of columns for each vector."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not rows or any(len(row) != 2 * len(names) for row in rows):
        raise MeasureError(f"{path} does not hold {2 * len(names)} columns on every line")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a word that is not a number") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def band_excursion(time, v_d, edge, before, after, span=10e-9):
    """Largest excursion of v_d outside the band between its settled levels before and after a transition,
    over span from the falling edge, in V.

    before and after are the settled levels. A move that runs straight from one level to the other reads 0,
    however large it is, so only overshoot and halves that move against each other count."""
    time, v_d = _waveform(time, v_d)
    low, high = min(before, after), max(before, after)
    _, samples = _resample(time, v_d, edge, edge + span)
    return float(max(np.max(samples) - high, low - np.min(samples), 0.0))


def worst_excursion(time, v_d, transitions, span=10e-9):
    """Largest band_excursion() of several transitions. Returns (V, index).

    Each transition is (edge, before, after), with before and after the (start, stop) windows over which
    v_d is averaged for its settled levels."""
    found = [band_excursion(time, v_d, edge, window_mean(time, v_d, *before), window_mean(time, v_d, *after), span)
             for edge, before, after in transitions]
    if not found:
        raise MeasureError("no transition was given")
    index = int(np.argmax(found))
    return found[index], index
