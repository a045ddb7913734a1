"""Model bench: its fits, its parameter file and the model itself"""

import numpy as np
import pytest

from meas import linearity, model
from meas.conversion import Conversion
from meas.waves import PERIOD, MeasureError

NOMINAL = model.ROOT / "model" / "nominal.params"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_printed_values():
    text = "vstart = 1.100000e+00\nnoise1.f10k = 1.0e+04\nnoise_rms_mv = 3.5e-01\n"
    assert model.printed(text, ["vstart", "noise_rms_mv", "f10k"]) == {"vstart": 1.1, "noise_rms_mv": 0.35, "f10k": 1e4}


@pytest.mark.parametrize("text", ["vstart = 1.1\n", "offset_ramp_mv = nan\n", "offset_ramp_mv 0.3\n"])
def test_printed_value_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        model.printed(text, ["offset_ramp_mv"])


def test_current_line_of_a_known_mirror():
    level = np.arange(0.3, 1.45, 0.01)
    current = 40e-6 + 2e-6 * (level - 1.1)
    at_vstart, slope, residual = model.current_line(level, current, 1.1)
    assert at_vstart == pytest.approx(40e-6, rel=1e-9)
    assert slope == pytest.approx(2e-6, rel=1e-6)
    assert residual < 1e-9


def test_current_line_without_points_in_the_swing_fails():
    level = np.arange(1.3, 1.45, 0.01)
    with pytest.raises(MeasureError):
        model.current_line(level, 40e-6 + 0 * level, 1.1)


def test_capacitance_of_a_known_ramp():
    # 40 uA + 4 uA/V (V - 1.1) into 0.75 pF: RAMP falls as an exponential
    current, slope, capacitance, vstart = 40e-6, 4e-6, 0.75e-12, 1.1
    time = np.linspace(0, 10e-9, 2001)
    ramp = vstart + (current * np.exp(-slope * time / capacitance) - current) / slope
    found = model.capacitance(time, ramp, (current, slope), vstart, 1e-9, 9e-9)
    assert found == pytest.approx(capacitance, rel=1e-4)
    # twice the current gives twice the capacitance
    assert model.capacitance(time, ramp, (2 * current, 2 * slope), vstart, 1e-9, 9e-9) == pytest.approx(2 * capacitance, rel=1e-4)


def test_capacitance_of_a_flat_ramp_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        model.capacitance(time, 1.1 + 0 * time, (40e-6, 0), 1.1, 1e-9, 9e-9)


def ramp_wave(capture, e0, start, stop, recharge, fall=53.3e6, rise=1.667e6, idle=1.1):
    """RAMP of one conversion with known switch delays, and its crossing."""
    time = np.arange(0, e0 + 400e-9, 10e-12)
    bottom = idle - fall * (e0 + stop - capture - start)
    ramp = np.full_like(time, idle)
    falling = (time > capture + start) & (time <= e0 + stop)
    ramp[falling] = idle - fall * (time[falling] - capture - start)
    holding = (time > e0 + stop) & (time <= e0 + PERIOD / 2 + recharge)
    ramp[holding] = bottom
    rising = time > e0 + PERIOD / 2 + recharge
    ramp[rising] = np.minimum(idle, bottom + rise * (time[rising] - e0 - PERIOD / 2 - recharge))
    cross = e0 + PERIOD / 2 + recharge + (idle - bottom) / rise
    return {"time": time, "ramp": ramp}, cross


def test_switch_delays_of_a_known_conversion():
    capture, e0 = 20e-9 + 0.4 * PERIOD, 20e-9 + 1.5 * PERIOD
    waves, cross = ramp_wave(capture, e0, 0.3e-9, 0.2e-9, 0.5e-9)
    one = Conversion(1, capture, e0, e0 + 300e-9, 30, False, False, cross - 1e-9)
    start, stop, recharge = model.switch_delays(waves, one)
    assert start == pytest.approx(0.3e-9, abs=2e-12)
    assert stop == pytest.approx(0.2e-9, abs=2e-12)
    assert recharge == pytest.approx(0.5e-9, abs=2e-12)


def test_switch_delays_swapped_start_and_stop():
    capture, e0 = 20e-9 + 0.4 * PERIOD, 20e-9 + 1.5 * PERIOD
    waves, cross = ramp_wave(capture, e0, 0.2e-9, 0.6e-9, 0.1e-9)
    one = Conversion(1, capture, e0, e0 + 300e-9, 30, False, False, cross - 1e-9)
    start, stop, recharge = model.switch_delays(waves, one)
    assert (start, stop, recharge) == pytest.approx((0.2e-9, 0.6e-9, 0.1e-9), abs=2e-12)


def test_parameters_written_and_read_back(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(model.NAMES)}
    path = tmp_path / "model.params"
    model.write_parameters(path, values)
    assert model.read_parameters(path) == values


@pytest.mark.parametrize("change", ["drop", "garble", "twice", "unknown"])
def test_parameter_file_garbled_fails(tmp_path, change):
    lines = NOMINAL.read_text().split("\n")
    if change == "drop":
        lines = [line for line in lines if not line.startswith("recharge_capacitance")]
    elif change == "garble":
        lines = [line.replace("= 0.75e-12", "= 0.75pF") for line in lines]
    elif change == "twice":
        lines.append("vstart = 1.0")
    else:
        lines.append("vstop = 1.0")
    path = tmp_path / "model.params"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "none.params")


def test_model_converts_a_known_ramp(program, tmp_path):
    # 40 uA into 0.75 pF and 1.25 uA out: 32 times the interval, recharge from the falling edge after E0
    intervals = [0.6 * PERIOD, 1.0 * PERIOD, 1.4 * PERIOD]
    records = model.convert(program, NOMINAL, intervals, tmp_path, "known", 1.8)
    for interval, record in zip(intervals, records):
        assert record["crossing"] - record["e0"] == pytest.approx(32 * interval + PERIOD / 2, abs=2e-12)
        assert record["code"] == round(32 * interval / PERIOD)
        assert not (record["ovf"] or record["unf"] or record["miss"])
    assert model.model_stretch(records) == pytest.approx(32, rel=1e-5)


def test_model_with_a_slower_recharge_stretches_more(program, tmp_path):
    text = NOMINAL.read_text().replace("source_current = 1.25e-6", "source_current = 0.625e-6")
    path = tmp_path / "slow.params"
    path.write_text(text)
    records = model.convert(program, path, [0.6 * PERIOD, 1.4 * PERIOD], tmp_path, "slow", 1.8)
    assert model.model_stretch(records) == pytest.approx(64, rel=1e-5)


@pytest.mark.parametrize("change", ["drop", "garble"])
def test_model_refuses_a_garbled_parameter_file(program, tmp_path, change):
    lines = NOMINAL.read_text().split("\n")
    if change == "drop":
        lines = [line for line in lines if not line.startswith("discharge_capacitance")]
    else:
        lines = [line.replace("sink_current = 40e-6", "sink_current = forty") for line in lines]
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        model.convert(program, path, [PERIOD], tmp_path, "bad", 1.8)


def test_model_without_a_parameter_file_fails(program, tmp_path):
    with pytest.raises(MeasureError):
        model.convert(program, tmp_path / "none.params", [PERIOD], tmp_path, "none", 1.8)


def test_even_histogram_has_no_dnl(program, tmp_path):
    records = model.convert(program, NOMINAL, model.even_intervals(), tmp_path, "histogram", 1.8)
    found = linearity.linearity([record["code"] for record in records])
    assert (found.codes[0], found.codes[-1]) == (17, 47)
    assert np.max(np.abs(found.dnl)) < 0.02
    assert np.max(np.abs(found.inl)) < 0.02


@pytest.mark.parametrize("order", [1, -1])
def test_stretch_of_the_model_in_either_order(order):
    records = [{"interval": 0.6 * PERIOD, "e0": 100e-9, "crossing": 100e-9 + 32 * 0.6 * PERIOD},
               {"interval": 1.4 * PERIOD, "e0": 400e-9, "crossing": 400e-9 + 32 * 1.4 * PERIOD}][::order]
    assert model.model_stretch(records) == pytest.approx(32, rel=1e-9)


def test_model_output_garbled_fails():
    text = "conversion interval_ns=3.75 code=19 ovf=0 unf=0 miss=0 e0_ns=100 crossing_ns=223\nconversions = 2\n"
    with pytest.raises(MeasureError):
        model.conversions(text, 2)
    with pytest.raises(MeasureError):
        model.conversions(text.replace("conversions = 2", "conversions = 1"), 1, returncode=1)


def test_capacitance_between_levels_of_a_known_recharge():
    # 1.25 uA into 0.96 pF from 0.7 V up past VSTART
    current, capacitance, vstart = 1.25e-6, 0.96e-12, 1.1
    time = np.linspace(0, 400e-9, 40001)
    waves = {"time": time, "ramp": 0.7 + current * time / capacitance}
    found = model.capacitance_between_levels(waves, (current, 0.0), vstart, 0, 400e-9, 0.8, 1.0)
    assert found == pytest.approx(capacitance, rel=1e-4)
    with pytest.raises(MeasureError):
        model.capacitance_between_levels(waves, (current, 0.0), vstart, 0, 400e-9, 0.5, 0.6)
