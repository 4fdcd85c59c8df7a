from pathlib import Path

import numpy as np
import pytest

from sanquil import measure
from sanquil.measure import MeasureError, settled_level
from sanquil.wave import read_ascii_raw, read_wrdata


def sine_record(gain_v_ff=0.025, sign=1.0, ripple=0.01):
    time = np.linspace(0, 200e-6, 200001)
    cs_ff = 25.7 + 5.6 * np.sin(2 * np.pi * 10e3 * time)
    response = measure.first_order_gain(10e3, 20e3)
    lag = np.arctan(10e3 / 20e3)
    output = (sign * gain_v_ff * 5.6 * response * np.sin(2 * np.pi * 10e3 * time - lag)
              + 0.003 + ripple * np.sign(np.sin(2 * np.pi * 1e6 * time)))
    return time, output, cs_ff


# TONE AND GAIN
def test_tone_amplitude_and_phase():
    time = np.linspace(0, 100e-6, 50001)
    value = 0.123 * np.sin(2 * np.pi * 10e3 * time + 0.3) + 0.5
    amplitude, phase = measure.tone(time, value, 10e3, 0, 100e-6)
    assert amplitude == pytest.approx(0.123, rel=1e-4)
    assert phase == pytest.approx(0.3, abs=1e-3)


def test_sine_gain_known_answer():
    time, output, cs_ff = sine_record()
    gain, lag = measure.sine_gain(time, output, cs_ff, 10e3, 5.6, 20e3, 100e-6, 200e-6)
    assert gain == pytest.approx(0.025, rel=2e-3)
    assert lag == pytest.approx(np.degrees(np.arctan(0.5)), abs=0.5)


def test_sine_gain_inverted_output_is_negative():
    time, output, cs_ff = sine_record(sign=-1.0)
    gain, _ = measure.sine_gain(time, output, cs_ff, 10e3, 5.6, 20e3, 100e-6, 200e-6)
    assert gain == pytest.approx(-0.025, rel=2e-3)


def test_sine_gain_over_half_a_period_with_a_start_transient():
    # the LPF starts 8 mV off its steady state and relaxes with its own time constant
    time, output, cs_ff = sine_record()
    output = output + 0.008 * np.exp(-time / (1 / (2 * np.pi * 20e3)))
    gain, _ = measure.sine_gain(time, output, cs_ff, 10e3, 5.6, 20e3, 2e-6, 52e-6, ripple_period=1e-6)
    assert gain == pytest.approx(0.025, rel=2e-3)


def test_tone_shorter_than_half_a_period_fails():
    time, output, _ = sine_record()
    with pytest.raises(MeasureError, match="half a period"):
        measure.tone(time, output, 10e3, 0, 40e-6)


def test_first_order_gain_at_half_the_pole():
    assert measure.first_order_gain(10e3, 20e3) == pytest.approx(1 / np.sqrt(1.25))


def test_tone_window_outside_record_fails():
    time, output, _ = sine_record()
    with pytest.raises(MeasureError, match="outside"):
        measure.tone(time, output, 10e3, 100e-6, 300e-6)


# AVERAGES
def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_period_mean_rejects_ripple():
    time = np.linspace(0, 10e-6, 100001)
    value = 2e-4 + 1e-4 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.period_mean(time, value, 1e-6, 5) == pytest.approx(2e-4, rel=1e-3)


def test_period_average_removes_square_ripple():
    time = np.linspace(0, 20e-6, 20001)
    value = 0.1 + 0.02 * np.sign(np.sin(2 * np.pi * 1e6 * time))
    grid, mean = measure.period_average(time, value, 1e-6)
    assert grid[0] == pytest.approx(1e-6, abs=2e-9)
    assert grid[-1] == time[-1]
    assert np.max(np.abs(mean[10:] - 0.1)) < 1e-3


def test_period_average_needs_two_periods():
    time = np.linspace(0, 1.5e-6, 1501)
    with pytest.raises(MeasureError, match="shorter"):
        measure.period_average(time, time, 1e-6)


# SETTLING
def exponential_step(final, tau=8e-6, at=10e-6, before=0.0):
    time = np.linspace(0, 100e-6, 100001)
    value = np.where(time < at, before, final + (before - final) * np.exp(-(time - at) / tau))
    return time, value


@pytest.mark.parametrize("final", [0.25, -0.25])
def test_settle_time_of_first_order_step(final):
    time, value = exponential_step(final)
    settle = measure.settle_time(time, value, 10e-6, 0.005, 90e-6, 100e-6)
    assert settle == pytest.approx(8e-6 * np.log(200), rel=0.01)


def test_settle_time_never_settles_fails():
    time = np.linspace(0, 100e-6, 10001)
    value = np.where(time < 10e-6, 0.0, 1.0 + 0.1 * np.sin(2 * np.pi * 50e3 * time))
    with pytest.raises(MeasureError, match="never settled"):
        measure.settle_time(time, value, 10e-6, 0.005, 90e-6, 100e-6 - 1e-6)


def test_settle_time_without_step_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError, match="did not step"):
        measure.settle_time(time, np.zeros_like(time), 10e-6, 0.005, 90e-6, 100e-6, initial=0.0)


# SPREAD, LINEARITY, WORST
@pytest.mark.parametrize("values", [[24.0, 24.5, 25.0], [25.0, 24.5, 24.0]])
def test_spread_percent_either_order(values):
    assert measure.spread_percent(values) == pytest.approx(100 * 1.0 / 24.5)


def test_spread_of_nan_fails():
    with pytest.raises(MeasureError):
        measure.spread_percent([1.0, float("nan")])


def test_best_fit_inl_of_bow():
    inputs = np.array([15.7, 20.7, 25.7, 30.7, 35.7])
    outputs = 0.025 * (inputs - 25.7) + 1e-4 * (inputs - 25.7) ** 2
    residual = 1e-4 * ((inputs - 25.7) ** 2 - np.mean((inputs - 25.7) ** 2))
    expected = 100 * np.max(np.abs(residual)) / (0.025 * 20)
    assert measure.best_fit_inl(inputs, outputs) == pytest.approx(expected, rel=1e-6)
    assert measure.best_fit_inl(inputs, -outputs) == pytest.approx(expected, rel=1e-6)


def test_best_fit_inl_of_flat_output_fails():
    with pytest.raises(MeasureError, match="does not move"):
        measure.best_fit_inl([1, 2, 3], [0.5, 0.5, 0.5])


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.3], [0.3, -0.4, 0.1]])
def test_worst_picks_largest_magnitude_either_order(values):
    assert measure.worst(values) == -0.4


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


# TRIM
def test_trim_code_moves_against_offset():
    assert measure.trim_code(offset=0.003, lsb=0.001, mid_code=16) == 13
    assert measure.trim_code(offset=0.003, lsb=-0.001, mid_code=16) == 19


def test_trim_code_clips_to_range():
    assert measure.trim_code(offset=1.0, lsb=-0.001, mid_code=16) == 31
    assert measure.trim_code(offset=1.0, lsb=0.001, mid_code=16) == 0


def test_trim_code_zero_lsb_fails():
    with pytest.raises(MeasureError):
        measure.trim_code(offset=0.001, lsb=0.0, mid_code=16)


# PHASE MARGIN
def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 10, 4001)
    s = 2j * np.pi * frequency
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 10e6)))
    margin, crossing = measure.phase_margin(frequency, loop)
    unity = np.abs(loop)
    k = np.argmin(np.abs(unity - 1))
    expected = 180 + np.degrees(np.angle(loop[k]))
    assert crossing == pytest.approx(frequency[k], rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 70


def test_phase_margin_of_inverted_loop_is_negative():
    frequency = np.logspace(0, 10, 4001)
    s = 2j * np.pi * frequency
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 10e6)))
    margin, _ = measure.phase_margin(frequency, loop)
    inverted, _ = measure.phase_margin(frequency, -loop)
    assert inverted == pytest.approx(margin - 180, abs=0.01)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(frequency, np.full(10, 10.0 + 0j))


# INPUT FILES
def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.dat", 1)


def test_wrdata_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)


def test_wrdata_column_count_checked(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text("\n".join(f"{k} {k * 2} {k} {k * 3}" for k in range(5)))
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, 1)
    time, (a, b) = read_wrdata(path, 2)
    assert list(b) == [0, 3, 6, 9, 12]


def test_non_monotonic_time_fails():
    with pytest.raises(MeasureError, match="monotonic"):
        measure.window_mean([0, 2, 1, 3], [0, 0, 0, 0], 0.5, 1.5)


def test_settled_level_extrapolates_a_first_order_settling():
    # 8 us time constant sampled over 10 periods of 1 us, with a 1 MHz ripple on top
    time = np.linspace(0, 12e-6, 12001)
    ratio = np.exp(-1 / 8)
    value = 0.25 - 0.04 * np.exp(-time / 8e-6) + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    level, fitted, error = settled_level(time, value, 2e-6, 12e-6, 1e-6)
    assert level == pytest.approx(0.25, abs=2e-5)
    assert fitted == pytest.approx(ratio, abs=2e-3)
    assert error < 1e-5


def test_settled_level_keeps_the_sign_of_a_falling_settling():
    time = np.linspace(0, 12e-6, 12001)
    value = -0.1 + 0.05 * np.exp(-time / 8e-6)
    level, _, _ = settled_level(time, value, 2e-6, 12e-6, 1e-6)
    assert level == pytest.approx(-0.1, abs=2e-5)


def test_settled_level_with_a_given_ratio_over_four_periods():
    # a few millivolts of decay under 50 uV of period-to-period scatter, where a free ratio is lost
    time = np.linspace(0, 6e-6, 60001)
    ratio = np.exp(-2 * np.pi * 20e3 * 1e-6)
    scatter = 5e-5 * np.sign(np.sin(2 * np.pi * 0.37e6 * time))
    value = 0.2429 + 0.0053 * np.exp(-time / 7.96e-6) + scatter
    level, fitted, _ = settled_level(time, value, 2e-6, 6e-6, 1e-6, ratio=ratio)
    assert level == pytest.approx(0.2429, abs=3e-4)
    assert fitted == ratio


def test_settled_level_refuses_a_ratio_outside_zero_to_one():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(MeasureError, match="ratio"):
        settled_level(time, np.zeros_like(time), 2e-6, 8e-6, 1e-6, ratio=1.2)


def test_settled_level_needs_five_periods():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(MeasureError):
        settled_level(time, np.zeros_like(time), 2e-6, 5e-6, 1e-6)


def test_settled_level_refuses_a_window_outside_the_run():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(MeasureError):
        settled_level(time, np.zeros_like(time), 5e-6, 15e-6, 1e-6)


def test_settle_time_takes_a_given_final_value():
    # a slow tail that is 0.3% of the step short of the true final value at the end of the run
    time = np.linspace(0, 60e-6, 60001)
    value = np.where(time < 10e-6, 0.0, 1.0 - np.exp(-(time - 10e-6) / 8.6e-6))
    given = measure.settle_time(time, value, 10e-6, 0.005, 55e-6, 60e-6, final=1.0)
    assert given == pytest.approx(8.6e-6 * np.log(200), rel=2e-3)
    from_window = measure.settle_time(time, value, 10e-6, 0.005, 55e-6, 60e-6)
    assert from_window < given


def test_ascii_raw_gives_names_and_points():
    names, data = read_ascii_raw(Path(__file__).parent / "cases" / "two_nodes.raw")
    assert names == ["time", "v(vdd)", "v(xdut.ca_outp)"]
    assert data.shape == (3, 3)
    assert data[1, 2] == pytest.approx(2.1)
    assert data[2, 2] == pytest.approx(-0.1)
    assert data[2, 0] == pytest.approx(2e-9)


def test_ascii_raw_with_missing_values_fails(tmp_path):
    text = (Path(__file__).parent / "cases" / "two_nodes.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "short.raw")


def test_ascii_raw_that_is_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "none.raw")
