import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pwm  # noqa: E402

CARRIER_HZ = 100e3
TONE_HZ = 1e3
STEP = 10e-9
VDD = 1.2


def triangle(t):
    phase = (t * CARRIER_HZ) % 1.0
    return np.where(phase < 0.5, 1 - 4 * phase, -3 + 4 * phase)


def natural_pwm(stop, modulation):
    """Double-edge naturally sampled PWM, high while the input is above the triangle."""
    t = np.arange(0.0, stop, STEP)
    return t, np.where(modulation(t) > triangle(t), VDD, 0.0)


def write(path, t, *values):
    columns = []
    for value in values:
        columns += [t, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def sine(amplitude, offset=0.0, second=0.0):
    w = 2 * np.pi * TONE_HZ
    return lambda t: offset + amplitude * (np.sin(w * t) + second * np.sin(2 * w * t))


def test_ideal_natural_pwm_has_no_distortion(tmp_path):
    path = tmp_path / "pdm.txt"
    write(path, *natural_pwm(1.3e-3, sine(0.8)))
    figures = pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)
    assert figures["thd_pct"] < 0.2
    assert figures["duty_fundamental_pct"] == pytest.approx(40.0, abs=0.5)
    assert figures["duty_mean_pct"] == pytest.approx(50.0, abs=0.2)


def test_planted_second_harmonic_is_found(tmp_path):
    path = tmp_path / "pdm.txt"
    write(path, *natural_pwm(1.3e-3, sine(0.8, second=0.02)))
    figures = pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)
    assert figures["thd_pct"] == pytest.approx(2.0, rel=0.1)
    assert figures["duty_h2_pct"] == pytest.approx(0.8, rel=0.1)


def test_offset_sets_the_sense_of_the_duty(tmp_path):
    path = tmp_path / "pdm.txt"
    write(path, *natural_pwm(1.3e-3, sine(0.6, offset=0.2)))
    figures = pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)
    assert figures["duty_mean_pct"] == pytest.approx(60.0, abs=0.3)
    assert figures["duty_fundamental_pct"] == pytest.approx(30.0, abs=0.5)


def test_window_one_carrier_period_short_fails(tmp_path):
    path = tmp_path / "pdm.txt"
    stop = 0.2e-3 + 1 / TONE_HZ - 1 / CARRIER_HZ
    write(path, *natural_pwm(stop, sine(0.8)))
    with pytest.raises(pwm.MeasurementError):
        pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)


def test_window_that_fits_passes(tmp_path):
    path = tmp_path / "pdm.txt"
    stop = 0.2e-3 + 1 / TONE_HZ + 2 / CARRIER_HZ
    write(path, *natural_pwm(stop, sine(0.8)))
    assert pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)["thd_pct"] < 0.2


def test_missing_file_fails(tmp_path):
    with pytest.raises(pwm.MeasurementError):
        pwm.thd(str(tmp_path / "absent.txt"), TONE_HZ, 0.0, 1)
    assert pwm.main(["thd", str(tmp_path / "absent.txt"), "--tone-hz", "1000", "--start", "0"]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "pdm.txt"
    write(path, *natural_pwm(1.3e-3, sine(0.8)))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "1.0e-4 x.y"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pwm.MeasurementError):
        pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)


def test_short_line_fails(tmp_path):
    path = tmp_path / "pdm.txt"
    write(path, *natural_pwm(1.3e-3, sine(0.8)))
    with open(path, "a") as handle:
        handle.write("1.4e-3\n")
    with pytest.raises(pwm.MeasurementError):
        pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)


def slope_and_pdm(periods, drop=(), stuck=()):
    """Slope rises at each carrier period; pdm pulses mid-period except where dropped or stuck high."""
    t = np.arange(0.0, periods / CARRIER_HZ, STEP)
    phase = (t * CARRIER_HZ) % 1.0
    index = np.floor(t * CARRIER_HZ).astype(int)
    slope = np.where(phase < 0.5, VDD, 0.0)
    pdm = np.where((phase > 0.4) & (phase < 0.6), VDD, 0.0)
    for k in drop:
        pdm[index == k] = 0.0
    for k in stuck:
        pdm[index == k] = VDD
    return t, pdm, slope


def test_missing_pulses_counts_dropped_and_stuck_periods(tmp_path):
    path = tmp_path / "steps.txt"
    write(path, *slope_and_pdm(12, drop=(4,), stuck=(7,)))
    figures = pwm.missing_pulses(str(path), 0.0)
    assert figures["missing_pulses"] == 2
    assert figures["counted_periods"] == 10


def test_missing_pulses_none(tmp_path):
    path = tmp_path / "steps.txt"
    write(path, *slope_and_pdm(12))
    assert pwm.missing_pulses(str(path), 0.0)["missing_pulses"] == 0


def test_missing_pulses_adds_both_files(tmp_path):
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    write(first, *slope_and_pdm(12, drop=(3,)))
    write(second, *slope_and_pdm(12, drop=(5, 8)))
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert pwm.main(["missing", "a.txt", "b.txt", "--start", "0"]) == 0
        assert pwm.main(["missing", "b.txt", "a.txt", "--start", "0"]) == 0
    finally:
        del os.environ["SIGNOFF_DIR"]
    assert pwm.missing_pulses(str(first), 0.0)["missing_pulses"] == 1
    assert pwm.missing_pulses(str(second), 0.0)["missing_pulses"] == 2


def test_missing_pulses_flat_pdm_fails(tmp_path):
    path = tmp_path / "steps.txt"
    t, pdm, slope = slope_and_pdm(12)
    write(path, t, np.zeros_like(pdm), slope)
    with pytest.raises(pwm.MeasurementError):
        pwm.missing_pulses(str(path), 0.0)


def test_fifth_harmonic_is_reported(tmp_path):
    path = tmp_path / "pdm.txt"
    w = 2 * np.pi * TONE_HZ
    write(path, *natural_pwm(1.3e-3, lambda t: 0.8 * np.sin(w * t) + 0.016 * np.sin(5 * w * t)))
    figures = pwm.thd(str(path), TONE_HZ, 0.2e-3, 1)
    assert figures["duty_h5_pct"] == pytest.approx(0.8, rel=0.1)
    assert figures["duty_h3_pct"] < 0.1


def pulse_train(duty, period, stop, delay=0.0):
    t = np.arange(0.0, stop, STEP)
    phase = ((t - delay) / period) % 1.0
    return t, np.where(phase < duty, VDD, 0.0)


@pytest.mark.parametrize("duty", [0.11, 0.5, 0.89])
def test_segment_duty_known_answer(tmp_path, duty):
    t, value = pulse_train(duty, 10e-6, 100e-6, delay=1.234e-6)
    figures = pwm.segment_duty(t, value, 5e-6, 95e-6)
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert figures["carrier_khz"] == pytest.approx(100.0, rel=1e-3)


def test_segment_duty_reads_each_segment_alone():
    t, low = pulse_train(0.2, 10e-6, 100e-6, delay=0.333e-6)
    _, high = pulse_train(0.7, 12.5e-6, 100e-6, delay=0.333e-6)
    value = np.where(t < 50e-6, low, high)
    first = pwm.segment_duty(t, value, 0.0, 49e-6)
    second = pwm.segment_duty(t, value, 51e-6, 100e-6)
    assert first["duty_pct"] == pytest.approx(20.0, abs=0.05)
    assert second["duty_pct"] == pytest.approx(70.0, abs=0.05)
    assert second["carrier_khz"] == pytest.approx(80.0, rel=1e-3)


def test_segment_duty_too_short_fails():
    t, value = pulse_train(0.5, 10e-6, 100e-6, delay=0.333e-6)
    assert pwm.segment_duty(t, value, 5e-6, 25e-6)["duty_pct"] == pytest.approx(50.0, abs=0.05)
    with pytest.raises(pwm.MeasurementError):
        pwm.segment_duty(t, value, 12e-6, 25e-6)
    with pytest.raises(pwm.MeasurementError):
        pwm.segment_duty(t, value, 5e-6, 25e-6, least_periods=2)


def test_segment_duty_flat_fails():
    t = np.arange(0.0, 100e-6, STEP)
    with pytest.raises(pwm.MeasurementError):
        pwm.segment_duty(t, np.zeros_like(t), 0.0, 100e-6)


def test_segment_duty_counts_a_lost_pulse_against_the_slope():
    t, pdm, slope = slope_and_pdm(12, drop=(5,), stuck=(8,))
    plain = pwm.segment_duty(t, pdm, 0.0, 12 / CARRIER_HZ, marks=slope)
    assert plain["carrier_khz"] == pytest.approx(100.0, rel=1e-3)
    # ten whole periods between the rising slope edges: eight pulses of 20%, one lost, one stuck high
    assert plain["duty_pct"] == pytest.approx((8 * 20 + 0 + 100) / 10, abs=0.05)


def test_high_fraction_known_answer():
    t, value = pulse_train(0.3, 10e-6, 100e-6, delay=0.333e-6)
    assert pwm.high_fraction(t, value, 10.333e-6, 50.333e-6, 0.6) == pytest.approx(0.3, abs=1e-3)
    assert pwm.high_fraction(t, value, 10.333e-6, 13.333e-6, 0.6) == pytest.approx(1.0, abs=1e-3)
    assert pwm.high_fraction(t, value, 13.433e-6, 20.233e-6, 0.6) == pytest.approx(0.0, abs=1e-3)
