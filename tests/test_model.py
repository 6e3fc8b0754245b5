"""The error model against cases with known answers."""

import math

import numpy as np
import pytest

from flexcode import bench, coding, model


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


def test_ideal_record_is_quantization_limited():
    halves = model.Halves.ideal()
    value = model.mtpr(halves)
    assert 43.5 <= value <= 45.6
    assert model.mtpr(halves, "binary") == pytest.approx(value, abs=1e-9)


def test_record_has_96_carriers_and_32_missing():
    assert len(model.ACTIVE) == 96 and len(model.MISSING) == 32
    assert model.MISSING[0] == 35 and model.MISSING[-1] == 159
    codes = model.multitone()
    assert codes.size == 1024 and codes.min() > 0 and codes.max() < 255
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
        model.mtpr_db(np.zeros(1000))


def test_areas_give_delay_and_charge():
    current = model.Halves.ideal().current
    delay = np.linspace(-30e-12, 30e-12, 16)
    charge = np.linspace(0, 4e-15, 16)
    found = {half: (-2 * current[index] * (delay[index] + 0.4e-9) + charge[index],
                    2 * current[index] * (delay[index] + 0.4e-9) + charge[index], current[index])
             for index, half in enumerate(model.HALVES)}
    found_delay, found_charge = bench.switching_halves(found)
    assert np.allclose(found_delay, delay - delay.mean(), rtol=0, atol=1e-18)
    assert np.allclose(found_charge, charge, rtol=0, atol=1e-24)


def test_sense_sources_go_on_every_pair():
    text = (bench.ROOT / "spice" / "flexcode.spice").read_text()
    sensed = bench.sensed(text)
    for half in model.HALVES:
        assert f"Vsense_p{half} sp_{half} outp 0" in sensed
        assert f"Vsense_n{half} sn_{half} outn 0" in sensed
    with pytest.raises(SystemExit):
        bench.sensed(text.replace("Xsw_3b", "Xswitch_3b"))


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
