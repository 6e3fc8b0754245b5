"""The error model against cases with known answers."""

import math
import re
import types

import numpy as np
import pytest

from flexcode import bench, blocks, coding, model


def mismatched(seed=1, spread=0.02):
    ideal = model.Halves.ideal()
    draw = np.random.default_rng(seed).normal(0, spread, 16)
    return model.Halves(ideal.current * (1 + draw), np.zeros(16), np.zeros(16))


def test_ideal_halves_give_the_code():
    codes = np.arange(256)
    for name in ("rsd", "binary"):
        output = model.settled(model.steering(codes, name), model.Halves.ideal())
        assert np.allclose(output, model.UNIT * (2 * codes - 255), rtol=0, atol=1e-12)


def test_one_late_half_gives_minus_two_current_delay():
    # half 1a alone moves from outn to outp at sample 1, 20 ps late against the mean
    current = model.Halves.ideal().current
    delay = np.full(16, -20e-12 / 15)
    delay[0] = 20e-12
    halves = model.Halves(current, delay, np.zeros(16))
    s = -np.ones((2, 16))
    s[1, 0] = 1
    area = model.error_area(s, halves)
    assert area[1] == pytest.approx(-2 * current[0] * 20e-12, rel=1e-12)
    assert area[1] == pytest.approx(-40e-15, rel=1e-12)


def test_glitch_charge_adds_on_both_moves():
    charge = np.zeros(16)
    charge[1] = 3e-15
    halves = model.Halves(model.Halves.ideal().current, np.zeros(16), charge)
    s = -np.ones((3, 16))
    s[1, 1] = 1
    assert model.error_area(s, halves).tolist() == pytest.approx([0, 3e-15, 3e-15], abs=1e-30)


def test_parked_stage_does_not_move():
    # codes 64 to 191 park stage 1 with one half on each side, so its halves never move
    s = model.steering(range(64, 192))
    assert np.all(s[:, 0] == 1) and np.all(s[:, 8] == -1)


def test_ideal_halves_give_the_quantization_floor_at_the_worst_carrier():
    halves = model.Halves.ideal()
    power = model.averaged_spectrum(halves)
    assert model.mtpr_db(power) == pytest.approx(43.66, abs=0.01)
    assert model.mean_mtpr_db(power) == pytest.approx(44.87, abs=0.01)
    assert model.mtpr(halves) == model.mtpr_db(power)
    assert model.mtpr(halves, "binary") == pytest.approx(model.mtpr(halves), abs=1e-9)


def test_other_symbol_sets_stay_in_the_ideal_range():
    halves = model.Halves.ideal()
    for start in (3000, 5000, 7000):
        power = model.averaged_spectrum(halves, seeds=range(start, start + model.SYMBOLS))
        assert 42.8 <= model.mtpr_db(power) <= 43.9
        assert 44.3 <= model.mean_mtpr_db(power) <= 44.9


def test_one_record_reads_its_worst_carrier_far_below_the_average():
    # seed 2026 alone, read as mean over mean and at its own worst carrier
    halves = model.Halves.ideal()
    one = model.power_spectrum(model.output(model.multitone(), halves))
    averaged = model.mtpr(halves)
    assert model.mean_mtpr_db(one) == pytest.approx(45.55, abs=0.01)
    assert model.mtpr_db(one) == pytest.approx(37.91, abs=0.01)
    assert averaged - model.mtpr_db(one) > 5
    worst = [model.mtpr_db(model.power_spectrum(model.output(model.multitone(seed), halves)))
             for seed in model.SYMBOL_SEEDS[:16]]
    assert 35 < min(worst) and max(worst) < 42 and max(worst) < averaged


def test_mtpr_reads_the_worst_missing_bin():
    # active bins at 1, missing bins at 1e-5 but one at 1e-4: 40 dB worst, and the mean is known
    for worst_bin in (model.MISSING[0], model.MISSING[-1]):
        power = np.zeros(model.POINTS // 2 + 1)
        power[list(model.ACTIVE)] = 1.0
        power[list(model.MISSING)] = 1e-5
        power[worst_bin] = 1e-4
        assert model.mtpr_db(power) == pytest.approx(40.0, abs=1e-9)
        assert model.worst_missing(power) == worst_bin
        mean = (31 * 1e-5 + 1e-4) / 32
        assert model.mean_mtpr_db(power) == pytest.approx(-10 * math.log10(mean), abs=1e-9)


def test_active_bins_are_averaged():
    power = np.zeros(model.POINTS // 2 + 1)
    power[list(model.ACTIVE)] = np.linspace(1, 3, len(model.ACTIVE))
    power[list(model.MISSING)] = 2e-4
    assert model.mtpr_db(power) == pytest.approx(40.0, abs=1e-9)
    assert model.mean_mtpr_db(power) == pytest.approx(40.0, abs=1e-9)


def test_garbled_spectrum_fails():
    power = np.ones(model.POINTS // 2 + 1)
    with pytest.raises(model.ModelError):
        model.mtpr_db(power[:-1])
    for bad in (math.nan, -1.0, math.inf):
        broken = power.copy()
        broken[model.MISSING[3]] = bad
        with pytest.raises(model.ModelError):
            model.mtpr_db(broken)
    with pytest.raises(model.ModelError):
        model.mtpr_db(np.zeros(model.POINTS // 2 + 1))


def test_spectrum_is_averaged_over_the_symbols():
    halves = mismatched()
    seeds = model.SYMBOL_SEEDS[:3]
    each = [model.power_spectrum(model.output(model.multitone(seed), halves)) for seed in seeds]
    assert np.allclose(model.averaged_spectrum(halves, seeds=seeds), np.mean(each, axis=0), rtol=1e-12, atol=0)
    assert len(model.SYMBOL_SEEDS) == len(set(model.SYMBOL_SEEDS)) == 64


def test_record_has_96_carriers_and_32_missing():
    assert len(model.ACTIVE) == 96 and len(model.MISSING) == 32
    assert model.MISSING[0] == 35 and model.MISSING[-1] == 159
    codes = model.multitone()
    assert codes.size == 1024 and codes.min() > 0 and codes.max() < 255
    assert not np.array_equal(codes, model.multitone(model.PHASE_SEED + 1))
    assert np.std(codes) == pytest.approx(127.5 / 6, rel=0.01)
    assert np.array_equal(codes, model.multitone())


def test_binary_and_rsd_agree_where_no_stage_parks():
    halves = mismatched()
    unparked = [code for code in range(256) if 0 not in coding.digits(code)]
    assert unparked
    for code in unparked:
        rsd = model.settled(model.steering([code]), halves)
        binary = model.settled(model.steering([code], "binary"), halves)
        assert rsd == pytest.approx(binary, abs=1e-15)
    parked = [code for code in range(256) if 0 in coding.digits(code)]
    differ = [code for code in parked
              if abs(model.settled(model.steering([code]), halves) - model.settled(model.steering([code], "binary"), halves)) > 1e-9]
    assert differ


def test_mismatch_costs_mtpr():
    assert model.mtpr(mismatched(spread=0.05)) < model.mtpr(model.Halves.ideal())


def test_missing_half_fails():
    table = {half: {"current": 1e-4, "delay": 0.0, "charge": 0.0} for half in model.HALVES}
    model.Halves.from_table(table)
    del table["3b"]
    with pytest.raises(model.ModelError, match="3b"):
        model.Halves.from_table(table)


def test_garbled_parameters_fail():
    table = {half: {"current": 1e-4, "delay": 0.0, "charge": 0.0} for half in model.HALVES}
    table["2a"]["current"] = "1e-4 A"
    with pytest.raises(model.ModelError):
        model.Halves.from_table(table)
    table["2a"]["current"] = 1e-4
    del table["5b"]["charge"]
    with pytest.raises(model.ModelError, match="charge"):
        model.Halves.from_table(table)
    with pytest.raises(model.ModelError):
        model.Halves(np.full(15, 1e-4), np.zeros(15), np.zeros(15))
    with pytest.raises(model.ModelError):
        model.Halves(np.full(16, math.nan), np.zeros(16), np.zeros(16))
    with pytest.raises(model.ModelError):
        model.Halves(np.full(16, 1e-4), np.full(16, 1e-12), np.zeros(16))


def test_record_must_be_whole():
    with pytest.raises(model.ModelError):
        model.power_spectrum(np.zeros(1000))
    with pytest.raises(model.ModelError):
        model.power_spectrum(np.full(model.POINTS, math.nan))
    with pytest.raises(model.ModelError):
        model.steering([0, 256])
    with pytest.raises(model.ModelError):
        model.steering([1.5])


def test_halves_table_reads_back(tmp_path):
    halves = mismatched()
    halves.write(tmp_path / "halves.txt")
    again = model.Halves.read(tmp_path / "halves.txt")
    assert np.allclose(again.current, halves.current, rtol=1e-6, atol=0)
    lines = (tmp_path / "halves.txt").read_text().splitlines()
    (tmp_path / "twice.txt").write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(model.ModelError):
        model.Halves.read(tmp_path / "twice.txt")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:3] + [lines[3] + " extra"] + lines[4:]) + "\n")
    with pytest.raises(model.ModelError):
        model.Halves.read(tmp_path / "garbled.txt")


# block simulations behind the model

def clock_record(time, vdd=1.8):
    """The switching run's clock at the pin, as its deck writes it."""
    start, cycles = blocks.switching_schedule()
    points = [(0.0, 0.0)]
    for rise in [blocks.SWITCH_FIRST_RISE] + [rise for rise, _, _ in cycles]:
        points += [(rise, 0), (rise + blocks.EDGE, vdd), (rise + blocks.SWITCH_HIGH, vdd),
                   (rise + blocks.SWITCH_HIGH + blocks.EDGE, 0)]
    return np.interp(time, *zip(*points))


def switching_record(delay, charge, current, skip=None, output_lag=120e-12):
    """Each half's I_p - I_n in the switching run, stepping delay[h] after its falling clock edge and adding
    charge[h] in a narrow pulse 1 ns later, and the load currents' I_p - I_n, which follow the halves
    output_lag later. skip names a half whose select never acts."""
    start, cycles = blocks.switching_schedule()
    time = np.arange(0, cycles[-1][0] + blocks.SWITCH_CYCLE + 2e-9, 2e-12)
    halves, output = {}, np.zeros(time.size)
    for index, half in enumerate(model.HALVES):
        level = 2 * start[half] - 1
        for lag, record in ((0.0, halves.setdefault(half, np.zeros(time.size))), (output_lag, output)):
            moving = level
            record += moving * current[index]
            for rise, changes, _ in cycles:
                if half == skip or half not in changes or 2 * changes[half] - 1 == moving:
                    continue
                edge = rise + blocks.SWITCH_HIGH + blocks.EDGE / 2 + lag
                step = 2 * changes[half] - 1 - moving
                # a 20 ps ramp centred on the move, whose area is that of a step at its centre
                record += step * current[index] * np.clip((time - edge - delay[index]) / 20e-12 + 0.5, 0, 1)
                width = 30e-12
                record += charge[index] * np.exp(-0.5 * ((time - edge - 1e-9) / width) ** 2) / (width * math.sqrt(2 * math.pi))
                moving = 2 * changes[half] - 1
    return time, clock_record(time), halves, output


def test_switching_areas_give_delay_and_charge():
    current = blocks.NOMINAL
    delay = 500e-12 + np.linspace(-30e-12, 30e-12, 16)
    charge = np.linspace(-1e-15, 3e-15, 16)
    switching = blocks.Switching(*switching_record(delay, charge, current), 1.8)
    assert np.allclose(switching.current, current, rtol=1e-9, atol=0)
    assert np.allclose(switching.delay, delay, rtol=0, atol=0.02e-12)
    assert np.allclose(switching.charge, charge, rtol=0, atol=0.02e-15)
    assert np.allclose(switching.relative_delay, delay - np.mean(delay), rtol=0, atol=0.02e-12)
    up, down = switching.up["1a"], switching.down["1a"]
    assert up == pytest.approx(-2 * current[0] * delay[0] + charge[0], rel=1e-6)
    assert down == pytest.approx(2 * current[0] * delay[0] + charge[0], rel=1e-6)

    # the b halves' step on the load current, weighted by current, and the output's own lag
    b_halves = slice(8, 16)
    expected = current[b_halves] @ delay[b_halves] / current[b_halves].sum() + 120e-12
    assert switching.common_delay == pytest.approx(expected, abs=0.05e-12)


def test_early_half_reads_its_lead():
    # stage 2 moving with its select, 1 ns after the rising edge, is 4 ns early
    delay = np.full(16, 500e-12)
    delay[[1, 9]] = blocks.SELECT_DELAY + blocks.EDGE - blocks.SWITCH_HIGH - blocks.EDGE / 2
    switching = blocks.Switching(*switching_record(delay, np.zeros(16), blocks.NOMINAL), 1.8)
    assert switching.delay[1] == pytest.approx(-3.95e-9, abs=0.02e-12)
    assert switching.relative_delay[1] < -3.4e-9 < 0.4e-9 < switching.relative_delay[0]


def test_half_that_does_not_move_fails():
    record = switching_record(np.full(16, 500e-12), np.zeros(16), blocks.NOMINAL, skip="3b")
    with pytest.raises(blocks.BlockError, match="3b"):
        blocks.Switching(*record, 1.8)
    time, clock, halves, output = switching_record(np.full(16, 500e-12), np.zeros(16), blocks.NOMINAL)
    with pytest.raises(blocks.BlockError, match="falling clock edge"):
        blocks.Switching(time, np.zeros_like(clock), halves, output, 1.8)
    del halves["5a"]
    with pytest.raises(blocks.BlockError, match="5a"):
        blocks.Switching(time, clock, halves, output, 1.8)


def test_halves_cross_with_the_outputs_held_then_the_output_steps():
    start, cycles = blocks.switching_schedule()
    levels = dict(start)
    moves = {half: [] for half in model.HALVES}
    for rise, changes, purpose in cycles:
        before = sum((2 * levels[half] - 1) * blocks.NOMINAL[index] for index, half in enumerate(model.HALVES))
        for half, level in changes.items():
            if purpose == "halves":
                moves[half].append(level)
        levels.update(changes)
        after = sum((2 * levels[half] - 1) * blocks.NOMINAL[index] for index, half in enumerate(model.HALVES))
        if purpose == "halves":
            assert after == pytest.approx(before, abs=1e-12)
        else:
            assert after - before == pytest.approx(2 * blocks.NOMINAL[8:].sum(), rel=1e-12)
    assert all(sorted(found) == [0, 1] for found in moves.values())
    assert [purpose for _, _, purpose in cycles] == ["halves", "halves", "output"]
    rises = [rise for rise, _, _ in cycles]
    assert np.allclose(np.diff(rises), blocks.SWITCH_CYCLE) and rises[0] > blocks.SWITCH_FIRST_RISE


def test_sense_sources_go_on_every_pair(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (bench.ROOT / "spice" / "switch_core.spice").read_text()
    netlist.write_text(text)
    sensed = blocks.sensed(netlist)
    assert sensed.startswith(".subckt switch_core_sensed d1a d1b")
    assert "Xsw_4a gp4a gn4a h4a sp_4a sn_4a vss switch_pair_4" in sensed
    for half in model.HALVES:
        assert f"Vsense_p{half} sp_{half} outp 0" in sensed
        assert f"Vsense_n{half} sn_{half} outn 0" in sensed
    netlist.write_text(text.replace("Xsw_3b gp3b gn3b h3b outp outn", "Xsw_3b gp3b gn3b h3b outp outp"))
    with pytest.raises(blocks.BlockError):
        blocks.sensed(netlist)


def test_sense_sources_go_on_every_extracted_device(tmp_path, extracted_switch_core):
    """An extraction gives each pair as devices on the half node, with drain and source either way round."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_switch_core)
    sensed = blocks.sensed(netlist)
    assert "X1 sp_1a gp1a h1a vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15" in sensed
    assert "X2 h1a gn1a sn_1a vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15" in sensed
    assert "C0 outp vss 1e-15" in sensed and "X99 gp1a xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in sensed
    assert len(re.findall(r"(?m)^Vsense_", sensed)) == 32


def test_block_decks_take_the_macro_as_it_is_instanced():
    array = blocks.core_lines(r"Xarray\s")
    words = array[0].split() if len(array) == 1 else []
    assert words[1] == "iref" and words[31:34] == ["trim_3b0", "h1a", "h1b"] and words[-4:] == ["h8b", "avdd", "0", "source_array"]
    assert not any(re.search(r"\bvss\b", line) for line in array)
    switch = blocks.core_lines(r"Xswitch\s")
    assert len(switch) == 1 and switch[0].endswith("outp outn dvdd 0 switch_core") and "+" not in switch[0]
    loads = blocks.core_lines(r"Xload_[pn]\d\s")
    assert len(loads) == 8 and all("res_high_po W=5.73 L=2.24" in line for line in loads)
    with pytest.raises(blocks.BlockError):
        blocks.core_lines(r"Xnothing\s")


def test_block_decks_hold_what_the_model_needs(tmp_path):
    run = types.SimpleNamespace(corner="tt", header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                folder=tmp_path)
    array = blocks.array_deck(run).splitlines()
    assert array.index(f".include {run.header}") < array.index(".temp 27") < array.index(f".include {run.netlist}")
    assert len([line for line in array if line.startswith("Vhold_")]) == 16
    assert len([line for line in array if line.startswith("Vtrim_")]) == 30
    run.netlist.write_text((bench.ROOT / "spice" / "switch_core.spice").read_text())
    switching = blocks.switching_deck(run, np.full(16, 100e-15))
    assert ".subckt switch_core_sensed" in switching and "Xdrv_2a d2a clk_drv" in switching
    assert re.search(r"(?m)^Xswitch .* outp outn dvdd 0 switch_core_sensed$", switching)
    assert "Vsense_p1a sp_1a outp 0" in switching
    assert "Ihalf_1a h1a 0 0.001\n" in switching and "Ihalf_8b h8b 0 7.8125e-06\n" in switching
    assert len(re.findall(r"(?m)^Vsel_\d[ab] sel_[ab]\d 0 pwl", switching)) == 16
    assert len(re.findall(r"(?m)^Xbuf_[ab]\d sel_[ab]\d 0 0 dvdd dvdd d\d[ab] sky130_fd_sc_hd__buf_2$", switching)) == 16
    assert "Xdrive_clk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_4" in switching
    assert len(re.findall(r"(?m)^Xload_[pn]\d avdd out[pn] 0 sky130_fd_pr__res_high_po", switching)) == 8
    assert not re.search(r"(?m)^Cwire_", switching)
    wired = blocks.switching_deck(run, np.r_[0.0, np.full(15, 100e-15)], output_wire=(40e-15, 0.0))
    assert "Chalf_1a" not in wired and "Chalf_1b h1b 0 1e-13" in wired
    assert "Cwire_p outp 0 4e-14" in wired and "Cwire_n" not in wired


def test_wire_is_the_core_less_its_blocks(tmp_path, extracted_flexcode_core, extracted_switch_core):
    array = ("* source_array, extracted by Magic\n.subckt source_array h1a h1b avdd vss\n"
             "X0 h1a vcas net_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5\nC0 h1a vss 70f\nC1 h1a h1b 0.5f\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(array + extracted_switch_core + extracted_flexcode_core)
    halves, outputs = blocks.wire_capacitance(netlist)
    # h1a: 100 + 2 fF in the core, 70 + 0.5 in the array; outp: 30 fF in the core, 1 in switch_core
    assert halves[0] == pytest.approx(31.5e-15) and halves[1] == pytest.approx(101.5e-15)
    assert halves[15] == pytest.approx(100e-15)
    assert outputs[0] == pytest.approx(29e-15) and outputs[1] == pytest.approx(30e-15)
    # a core with no capacitor on a node is no extraction
    netlist.write_text(array + extracted_switch_core + extracted_flexcode_core.replace("C17 outp vss 3e-14\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.wire_capacitance(netlist)


def test_no_wire_on_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((bench.ROOT / "spice/flexcode_core.spice").read_text())
    halves, outputs = blocks.wire_capacitance(netlist)
    assert not np.any(halves) and not np.any(outputs) and halves.size == 16


def test_spice_numbers():
    assert blocks.spice_number("2.5p") == pytest.approx(2.5e-12)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("1.3067e-13") == pytest.approx(1.3067e-13)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("fast")


def test_net_area_is_signed():
    # v_d steps up by 2 mV 0.6 ns after the edge, then a 1 pV.s bump
    time = np.arange(0, 20e-9, 1e-12)
    edge = 2e-9
    for sign in (1, -1):
        v_d = sign * np.where(time >= edge + 0.6e-9, 2e-3, 0.0)
        v_d = v_d + np.where((time >= edge + 1e-9) & (time < edge + 1.5e-9), 2e-3, 0.0)
        area = blocks.net_area(time, v_d, edge, bench.GLITCH_SETTLED)
        assert area == pytest.approx(-sign * 2e-3 * 0.6e-9 + 1e-12, abs=5e-15)


def test_model_area_holds_the_common_delay():
    # ideal halves: only the settled step held for t_0 is left
    codes = [127, 128, 127]
    areas = blocks.model_areas(codes, model.Halves.ideal(), 0.5e-9)
    assert areas[1] == pytest.approx(-50 * 2 * model.UNIT * 0.5e-9, rel=1e-12)
    assert areas[2] == pytest.approx(50 * 2 * model.UNIT * 0.5e-9, rel=1e-12)
    late = model.Halves(model.Halves.ideal().current, np.r_[20e-12, np.full(15, -20e-12 / 15)], np.zeros(16))
    step = blocks.model_areas([0, 255], late, 0.0)
    assert step[1] == pytest.approx(-50 * 2 * late.current[0] * 20e-12 + 50 * 2 * late.current[1:] @ late.delay[1:])


def test_largest_picks_the_magnitude_in_either_order():
    assert blocks.largest([0.1, -0.3, 0.2]) == (pytest.approx(0.3), 1)
    assert blocks.largest([0.2, 0.3, -0.1]) == (pytest.approx(0.3), 1)
    assert blocks.largest([-0.3, 0.1]) == (pytest.approx(0.3), 0)
    assert blocks.largest([0.1, -0.3]) == (pytest.approx(0.3), 1)
    for bad in ([], [0.1, math.nan], [[0.1]]):
        with pytest.raises(blocks.BlockError):
            blocks.largest(bad)
