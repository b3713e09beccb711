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


OVERLOAD_PERIOD = 10e-6


def overload_record(duties, positive, negative, level=4e-6):
    """Slope rises at each period start, pdm is centred in each period, and the drive steps to
    +level over the positive span and -level over the negative span with 100 ns edges."""
    t = np.arange(0.0, len(duties) * OVERLOAD_PERIOD, STEP)
    index = np.floor(t / OVERLOAD_PERIOD).astype(int)
    phase = t / OVERLOAD_PERIOD - index
    duty = np.asarray(duties)[index] / 100
    slope = np.where(phase < 0.5, VDD, 0.0)
    pdm = np.where((duty > 0) & (np.abs(phase - 0.5) <= duty / 2), VDD, 0.0)
    corners, values = [0.0], [0.0]
    for (onset, release), sign in ((positive, 1), (negative, -1)):
        corners += [onset, onset + 100e-9, release, release + 100e-9]
        values += [0.0, sign * level, sign * level, 0.0]
    drive = np.interp(t, corners, values)
    return t, pdm, slope, drive


def overload_duties(positive_held=100, negative_held=0, positive_after=(90, 62, 51.6, 50.4),
                    negative_after=(5, 40, 49.5)):
    """Forty periods of 10 us: zero input at 50%, positive overload from 103 us, negative from 253 us."""
    duties = [50.0] * 40
    duties[10] = 75
    duties[11:16] = [positive_held] * 5
    duties[16:16 + len(positive_after)] = positive_after
    duties[25] = 20
    duties[26:31] = [negative_held] * 5
    duties[31:31 + len(negative_after)] = negative_after
    return duties


def write_overload(path, duties):
    write(path, *overload_record(duties, (103e-6, 163e-6), (253e-6, 313e-6)))


def test_overload_known_answer(tmp_path):
    path = tmp_path / "overload.txt"
    write_overload(path, overload_duties())
    figures = pwm.overload(str(path), 15e-6)
    assert figures["zero_duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["positive_drive_ua"] == pytest.approx(4.0, abs=1e-3)
    assert figures["negative_drive_ua"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["positive_duty_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["negative_duty_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["positive_missing_pulses"] == 5
    assert figures["negative_missing_pulses"] == 5
    assert figures["positive_periods"] == 5
    assert figures["negative_periods"] == 5
    # settled after the periods ending at 190 us and 330 us, releases at 163.05 and 313.05 us
    assert figures["positive_recovery_us"] == pytest.approx(26.95, abs=0.02)
    assert figures["negative_recovery_us"] == pytest.approx(16.95, abs=0.02)


def test_overload_duty_with_pulses(tmp_path):
    path = tmp_path / "overload.txt"
    write_overload(path, overload_duties(positive_held=93, negative_held=4))
    figures = pwm.overload(str(path), 15e-6)
    assert figures["positive_duty_pct"] == pytest.approx(93.0, abs=0.1)
    assert figures["negative_duty_pct"] == pytest.approx(4.0, abs=0.1)
    assert figures["positive_missing_pulses"] == 0
    assert figures["negative_missing_pulses"] == 0


def test_overload_recovery_waits_for_a_late_excursion(tmp_path):
    path = tmp_path / "overload.txt"
    write_overload(path, overload_duties(positive_after=(90, 50.3, 48.2, 50.4), negative_after=(5, 49.6, 50.2, 51.7)))
    figures = pwm.overload(str(path), 15e-6)
    assert figures["positive_recovery_us"] == pytest.approx(26.95, abs=0.02)
    assert figures["negative_recovery_us"] == pytest.approx(36.95, abs=0.02)


@pytest.mark.parametrize("duties, settled", [
    ((70, 50.2, 52.0, 50.1, 49.9, 50.0), 3),
    ((70, 52.0, 50.2, 50.1, 49.9, 50.0), 2),
    ((30, 48.5, 50.5, 49.8, 50.0, 50.1), 2),
    ((30, 50.5, 48.5, 49.8, 50.0, 50.1), 3),
])
def test_recovery_picks_the_period_after_which_all_settle(duties, settled):
    periods = [(10e-6 * k, 10e-6 * (k + 1), duty) for k, duty in enumerate(duties)]
    assert pwm.recovery(periods, 4e-6, 50.0, 1.0, 3) == pytest.approx(10e-6 * settled - 4e-6)


def test_recovery_inside_the_release_period_is_zero():
    periods = [(10e-6 * k, 10e-6 * (k + 1), 50.3) for k in range(5)]
    assert pwm.recovery(periods, 4e-6, 50.0, 1.0, 3) == 0.0


def test_recovery_that_never_settles_fails():
    periods = [(10e-6 * k, 10e-6 * (k + 1), duty) for k, duty in enumerate((70, 50.2, 50.1, 50.0, 53.0))]
    with pytest.raises(pwm.MeasurementError):
        pwm.recovery(periods, 4e-6, 50.0, 1.0, 3)
    with pytest.raises(pwm.MeasurementError):
        pwm.recovery(periods[:3], 4e-6, 50.0, 1.0, 3)


def test_overload_without_a_negative_drive_fails(tmp_path):
    path = tmp_path / "overload.txt"
    t, pdm, slope, drive = overload_record(overload_duties(), (103e-6, 163e-6), (253e-6, 313e-6))
    write(path, t, pdm, slope, np.maximum(drive, 0.0))
    with pytest.raises(pwm.MeasurementError):
        pwm.overload(str(path), 15e-6)


def test_overload_missing_or_garbled_file_fails(tmp_path):
    assert pwm.main(["overload", str(tmp_path / "absent.txt"), "--zero-from", "15e-6"]) == 1
    path = tmp_path / "overload.txt"
    write_overload(path, overload_duties())
    lines = path.read_text().splitlines()
    lines[len(lines) // 3] = lines[len(lines) // 3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pwm.main(["overload", str(path), "--zero-from", "15e-6"]) == 1
    t, pdm, slope, _ = overload_record(overload_duties(), (103e-6, 163e-6), (253e-6, 313e-6))
    write(path, t, pdm, slope)
    with pytest.raises(pwm.MeasurementError):
        pwm.overload(str(path), 15e-6)


def spread_record(duties, period=10e-6):
    """Slope rising at the start of each period and a centred pdm pulse of the given duty in each."""
    t = np.arange(0.0, (len(duties) + 0.5) * period, STEP)
    phase = (t % period) / period
    index = np.minimum((t // period).astype(int), len(duties) - 1)
    width = np.asarray(duties)[index]
    slope = np.where(phase < 0.5, VDD, 0.0)
    pdm = np.where(np.abs(phase - 0.5) < width / 2, VDD, 0.0)
    return t, pdm, slope


def planted_duties(spread, mean=0.3, count=64):
    return mean + spread * np.random.default_rng(3).standard_normal(count)


@pytest.mark.parametrize("spread", [0.01, 0.02])
def test_duty_spread_known_answer(tmp_path, spread):
    path = tmp_path / "noise_check.txt"
    duties = planted_duties(spread)
    write(path, *spread_record(duties))
    figures = pwm.duty_spread(str(path), 0.0, 60)
    assert figures["duty_spread_pp"] == pytest.approx(100 * np.std(duties[1:], ddof=1), rel=0.01)
    assert figures["duty_mean_pct"] == pytest.approx(30.0, abs=0.5)
    assert figures["spread_periods"] == 63
    assert figures["carrier_khz"] == pytest.approx(100.0, rel=1e-3)


def test_duty_spread_too_few_periods_fails(tmp_path):
    path = tmp_path / "noise_check.txt"
    write(path, *spread_record(planted_duties(0.01, count=40)))
    with pytest.raises(pwm.MeasurementError):
        pwm.duty_spread(str(path), 0.0, 60)


def test_duty_spread_missing_or_garbled_file_fails(tmp_path):
    assert pwm.main(["spread", str(tmp_path / "absent.txt"), "--start", "0", "--periods", "60"]) == 1
    path = tmp_path / "noise_check.txt"
    write(path, *spread_record(planted_duties(0.01)))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pwm.main(["spread", str(path), "--start", "0", "--periods", "60"]) == 1
    t, pdm, _ = spread_record(planted_duties(0.01))
    write(path, t, pdm)
    with pytest.raises(pwm.MeasurementError):
        pwm.duty_spread(str(path), 0.0, 60)
