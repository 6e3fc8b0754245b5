import numpy as np
import pytest

from flexcode import measure
from flexcode.measure import LSB_VOLTS, MeasureError

PERIOD = 10e-9
TAU = 125e-12


def dac_waveform(codes, delay=0.3e-9, first_edge=5e-9, points_per_period=400):
    """v_d of an ideal DAC that moves to codes[k] at falling edge k plus delay, with one time constant."""
    codes = np.asarray(codes, dtype=float)
    edges = first_edge + PERIOD * np.arange(codes.size)
    time = np.linspace(0, edges[-1] + 1.5 * PERIOD, int((codes.size + 2) * points_per_period))
    level = np.full_like(time, (codes[0] - 127.5) * LSB_VOLTS)
    previous = codes[0]
    for edge, code in zip(edges, codes):
        start = edge + delay
        moving = time >= start
        level[moving] += (code - previous) * LSB_VOLTS * (1 - np.exp(-(time[moving] - start) / TAU))
        previous = code
    return time, level, edges


def clock(time, edges, supply=1.8, edge_time=100e-12):
    """A clock that falls through vdd/2 at each edge and rises half a period later."""
    value = np.full_like(time, supply)
    for edge in edges:
        fall = np.clip((time - (edge - edge_time / 2)) / edge_time, 0, 1)
        rise = np.clip((time - (edge + PERIOD / 2 - edge_time / 2)) / edge_time, 0, 1)
        inside = (time > edge - PERIOD / 2 + edge_time) & (time < edge + PERIOD / 2 + edge_time)
        value[inside] = supply * (1 - fall[inside] + rise[inside])
    return value


RAMP = np.arange(0, 256, 5)


# output sign (review R7)

def test_code_255_reads_positive():
    outp = np.array([1.800, 1.601])
    outn = np.array([1.601, 1.800])
    v_d = measure.differential(outp, outn)
    assert v_d[1] == pytest.approx(0.199)
    assert v_d[0] == pytest.approx(-0.199)


def test_swapped_outputs_fail_at_codes_0_and_255():
    outp = np.array([1.601, 1.800])
    outn = np.array([1.800, 1.601])
    v_d = measure.differential(outp, outn)
    with pytest.raises(MeasureError, match="swapped"):
        measure.fit_line([0, 255], v_d)
    levels = np.linspace(v_d[0], v_d[1], 256)
    with pytest.raises(MeasureError, match="swapped"):
        measure.linearity(levels)


def test_swapped_ramp_fails_tracking():
    time, v_d, edges = dac_waveform(RAMP)
    with pytest.raises(MeasureError, match="swapped"):
        measure.tracking_error(RAMP, measure.readings(time, -v_d, edges))


# windows

def test_window_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-9, 11)
    value = time * 1e9
    assert measure.window_mean(time, value, 2e-9, 6e-9) == pytest.approx(4.0)
    assert measure.window_mean(time, value, 2.5e-9, 3.5e-9) == pytest.approx(3.0)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.window_mean(time, time, 5e-9, 11e-9)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, np.full(11, np.nan), 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(time, np.ones(10), 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(time[::-1], np.ones(11), 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.window_mean([], [], 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.differential(["a", "b"], [1, 2])


def test_clock_edges_find_falling_fifty_percent_points():
    time = np.linspace(0, 40e-9, 4001)
    edges = 5e-9 + PERIOD * np.arange(3)
    found = measure.clock_edges(time, clock(time, edges), 1.8)
    assert found == pytest.approx(edges, abs=2e-12)
    rising = measure.clock_edges(time, clock(time, edges), 1.8, falling=False)
    assert rising[0] == pytest.approx(edges[0] + PERIOD / 2, abs=2e-12)


# tracking (review R3)

def test_tracking_of_a_clean_ramp_is_small():
    time, v_d, edges = dac_waveform(RAMP)
    error = measure.tracking_error(RAMP, measure.readings(time, v_d, edges))
    assert error < 0.05


def test_one_reading_off_by_0p7_lsb_in_either_place():
    values = np.column_stack([RAMP, RAMP]).astype(float) * LSB_VOLTS
    for row, column in ((0, 0), (len(RAMP) - 1, 1), (20, 1)):
        bent = values.copy()
        bent[row, column] += 0.7 * LSB_VOLTS
        error = measure.tracking_error(RAMP, bent)
        assert 0.6 < error < 0.7


def test_tracking_is_in_steps_of_the_line():
    values = np.column_stack([RAMP, RAMP]).astype(float) * LSB_VOLTS
    values[10, 0] += 0.5 * LSB_VOLTS
    assert measure.tracking_error(RAMP, values) == pytest.approx(measure.tracking_error(RAMP, 2 * values))


def test_output_5ns_late_fails_tracking():
    time, v_d, edges = dac_waveform(RAMP, delay=5.3e-9)
    assert measure.tracking_error(RAMP, measure.readings(time, v_d, edges)) > 1.0


def test_output_4ns_early_fails_tracking():
    time, v_d, edges = dac_waveform(RAMP, delay=-4e-9)
    assert measure.tracking_error(RAMP, measure.readings(time, v_d, edges)) > 1.0


def test_tracking_needs_matching_rows():
    with pytest.raises(MeasureError):
        measure.tracking_error([0, 5, 10], np.zeros((2, 2)))


# linearity

def test_inl_and_dnl_of_one_bent_code():
    levels = (np.arange(256) - 127.5) * LSB_VOLTS
    levels[100] += 0.4 * LSB_VOLTS
    inl, dnl = measure.linearity(levels)
    assert np.max(np.abs(inl)) == pytest.approx(0.4)
    assert np.argmax(np.abs(inl)) == 100
    assert dnl[99] == pytest.approx(0.4)
    assert dnl[100] == pytest.approx(-0.4)


def test_inl_uses_the_endpoint_line():
    levels = (np.arange(256) - 127.5) * LSB_VOLTS * 1.1 + 0.02
    inl, dnl = measure.linearity(levels)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-9)
    assert np.max(np.abs(dnl)) == pytest.approx(0, abs=1e-9)


def test_linearity_needs_256_levels():
    with pytest.raises(MeasureError):
        measure.linearity(np.arange(255.0))


# settling

def test_settling_of_a_full_scale_step():
    time, v_d, edges = dac_waveform([0, 255, 255, 255], delay=0.3e-9, points_per_period=4000)
    expected = 0.3e-9 + TAU * np.log(255 / 0.5)
    assert measure.settling_time(time, v_d, edges[1], edges[1] + 3 * PERIOD) == pytest.approx(expected, rel=0.01)


def test_worst_settling_in_either_order():
    slow_time = 0.3e-9 + TAU * np.log(255 / 0.5) + 1e-9
    for delays in ((0.3e-9, 1.3e-9), (1.3e-9, 0.3e-9)):
        time = np.linspace(0, 80e-9, 40001)
        v_d = np.full_like(time, -127.5 * LSB_VOLTS)
        steps = []
        for edge, delay, sign in ((5e-9, delays[0], 1), (45e-9, delays[1], -1)):
            moving = time >= edge + delay
            v_d[moving] += sign * 255 * LSB_VOLTS * (1 - np.exp(-(time[moving] - edge - delay) / TAU))
            steps.append((edge, edge + 30e-9))
        worst, index = measure.worst_settling(time, v_d, steps)
        assert worst == pytest.approx(slow_time, rel=0.01)
        assert index == delays.index(1.3e-9)


def test_unsettled_step_fails():
    time, v_d, edges = dac_waveform([0, 255], delay=0.3e-9)
    ramp = v_d + np.where(time > edges[1], (time - edges[1]) * 1e7, 0)
    with pytest.raises(MeasureError, match="settled"):
        measure.settling_time(time, ramp, edges[1], time[-1])


# glitch

def test_glitch_of_a_pulse_and_of_a_late_step():
    time = np.linspace(0, 20e-9, 20001)
    pulse = np.where((time > 2e-9) & (time < 3e-9), -2e-3, 0.0)
    assert measure.glitch_impulse(time, pulse, 1e-9, 0.0) == pytest.approx(2e-12, rel=1e-3)
    step = np.where(time > 1.6e-9, LSB_VOLTS, 0.0)
    assert measure.glitch_impulse(time, step, 1e-9, LSB_VOLTS) == pytest.approx(0.6e-9 * LSB_VOLTS, rel=1e-3)


def test_worst_glitch_in_either_order():
    for sizes in ((1e-3, 3e-3), (3e-3, 1e-3)):
        time = np.linspace(0, 40e-9, 40001)
        v_d = np.zeros_like(time)
        transitions = []
        for edge, size in zip((2e-9, 22e-9), sizes):
            v_d[(time > edge + 1e-9) & (time < edge + 2e-9)] = size
            transitions.append((edge, edge + 12e-9, edge + 14e-9))
        area, index = measure.worst_glitch(time, v_d, transitions)
        assert area == pytest.approx(3e-12, rel=1e-3)
        assert index == sizes.index(3e-3)


# power

def test_average_power_of_two_supplies():
    time = np.linspace(0, 100e-9, 101)
    ripple = 1e-3 * np.sin(2 * np.pi * time / 10e-9)
    supplies = {"avdd": (1.8, 4e-3 + ripple), "dvdd": (1.8, np.full_like(time, 1e-3))}
    assert measure.average_power(time, supplies, 0, 100e-9) == pytest.approx(9e-3, rel=1e-3)


def test_power_needs_a_supply():
    with pytest.raises(MeasureError):
        measure.average_power(np.linspace(0, 1, 3), {}, 0, 1)


# ngspice files

def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    columns = measure.read_columns(path, ["outp", "outn"])
    assert list(columns["outn"]) == [2, 4]
    assert list(columns["time"]) == [0, 1e-9]


@pytest.mark.parametrize("text", ["", " 0 1 0\n 1 2 1\n", " 0 1 0 x\n 1 2 1 3\n", " 0 1 0 2\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["outp", "outn"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "none.txt", ["outp"])


# excursion outside the settled band (binary mode)

def test_straight_steps_make_no_excursion():
    time, v_d, edges = dac_waveform([127, 128, 127, 255, 0])
    for edge, before, after in zip(edges[1:], [127, 128, 127, 255], [128, 127, 255, 0]):
        found = measure.band_excursion(time, v_d, edge, (before - 127.5) * LSB_VOLTS, (after - 127.5) * LSB_VOLTS)
        assert found == pytest.approx(0.0, abs=1e-9)


def test_excursion_on_either_side_of_the_band():
    time = np.linspace(0, 20e-9, 20001)
    step = np.where(time > 1.5e-9, LSB_VOLTS, 0.0)
    above = step + np.where((time > 2e-9) & (time < 2.5e-9), 6e-3, 0.0)
    below = step - np.where((time > 2e-9) & (time < 2.5e-9), 6e-3, 0.0)
    assert measure.band_excursion(time, above, 1e-9, 0.0, LSB_VOLTS) == pytest.approx(6e-3)
    assert measure.band_excursion(time, below, 1e-9, 0.0, LSB_VOLTS) == pytest.approx(6e-3 - LSB_VOLTS)
    # the same waveforms falling: the band does not care which level comes first
    assert measure.band_excursion(time, LSB_VOLTS - above, 1e-9, LSB_VOLTS, 0.0) == pytest.approx(6e-3)


def test_excursion_only_inside_its_span():
    time = np.linspace(0, 30e-9, 30001)
    v_d = np.where((time > 12e-9) & (time < 13e-9), 5e-3, 0.0)
    assert measure.band_excursion(time, v_d, 1e-9, 0.0, 0.0) == 0.0
    assert measure.band_excursion(time, v_d, 3e-9, 0.0, 0.0) == pytest.approx(5e-3)


def test_worst_excursion_in_either_order():
    for sizes in ((1e-3, 4e-3), (4e-3, 1e-3)):
        time = np.linspace(0, 40e-9, 40001)
        v_d = np.zeros_like(time)
        transitions = []
        for edge, size in zip((12e-9, 24e-9), sizes):
            v_d[(time > edge + 1e-9) & (time < edge + 2e-9)] = -size
            transitions.append((edge, (edge - 4e-9, edge), (edge + 6e-9, edge + 9.5e-9)))
        found, index = measure.worst_excursion(time, v_d, transitions)
        assert found == pytest.approx(4e-3)
        assert index == sizes.index(4e-3)


def test_excursion_needs_a_record_and_a_transition():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(MeasureError):
        measure.band_excursion(time, np.zeros(200), 1e-9, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.band_excursion(time, np.zeros_like(time), 15e-9, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.band_excursion(time, np.full_like(time, np.nan), 1e-9, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.worst_excursion(time, np.zeros_like(time), [])
