import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pwm  # noqa: E402
import spectrum  # noqa: E402

DURATION = 1e-3
START = 0.2e-3
PERIOD = DURATION / 10
STEP_HZ = 0.5 / DURATION


def train(duty, period=PERIOD, delay=0.0, first=0.0, stop=1.5e-3):
    starts = np.arange(first, stop, period) + delay
    return np.column_stack([starts, starts + duty * period])


def line_spectrum(intervals, stop_hz=100e3, **levels):
    frequencies = STEP_HZ * np.arange(int(stop_hz / STEP_HZ) + 1)
    return frequencies, spectrum.pulse_spectrum(intervals, START, DURATION, frequencies, **levels)


def at(frequencies, amplitudes, frequency):
    return amplitudes[int(round(frequency / STEP_HZ))]


def bessel(order, x):
    angle = np.linspace(0.0, np.pi, 20001)
    return float(np.trapezoid(np.cos(order * angle - x * np.sin(angle)), angle) / np.pi)


def write_trace(path, intervals, stop, high=1.2):
    """A trace as the run driver writes it: a line at zero, two lines at each edge, a line at the stop."""
    lines = ["0.000000000000e+00 0"]
    for rise, fall in intervals:
        lines += [f"{rise:.12e} 0", f"{rise:.12e} {high}", f"{fall:.12e} {high}", f"{fall:.12e} 0"]
    lines.append(f"{stop:.12e} 0")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# spectrum known answers

def test_square_wave_has_odd_harmonics_at_one_over_n():
    frequencies, amplitudes = line_spectrum(train(0.5), high=1.2)
    fundamental = 1.2 * 2 / np.pi
    assert at(frequencies, amplitudes, 10e3) == pytest.approx(fundamental, rel=1e-9)
    for order in (3, 5, 7, 9):
        assert at(frequencies, amplitudes, order * 10e3) == pytest.approx(fundamental / order, rel=1e-9)
    for order in (2, 4, 6):
        assert at(frequencies, amplitudes, order * 10e3) < 1e-9
    assert amplitudes[0] == pytest.approx(0.6, rel=1e-9)


def test_quarter_duty_and_its_complement_differ_only_in_the_mean():
    frequencies, quarter = line_spectrum(train(0.25))
    _, complement = line_spectrum(train(0.75, delay=0.25 * PERIOD))
    assert quarter[0] == pytest.approx(0.25, rel=1e-9)
    assert complement[0] == pytest.approx(0.75, rel=1e-9)
    for order in (1, 2, 3):
        expected = 2 / (order * np.pi) * abs(np.sin(order * np.pi * 0.25))
        assert at(frequencies, quarter, order * 10e3) == pytest.approx(expected, rel=1e-9)
        assert at(frequencies, complement, order * 10e3) == pytest.approx(expected, rel=1e-9)
    assert at(frequencies, quarter, 40e3) < 1e-9


def test_low_level_moves_only_the_mean():
    frequencies, amplitudes = line_spectrum(train(0.25), high=1.2, low=0.2)
    assert amplitudes[0] == pytest.approx(0.2 + 0.25, rel=1e-9)
    assert at(frequencies, amplitudes, 10e3) == pytest.approx(2 / np.pi * np.sin(np.pi / 4), rel=1e-9)


def test_shifted_train_keeps_its_magnitudes():
    frequencies, plain = line_spectrum(train(0.3, first=-PERIOD))
    _, shifted = line_spectrum(train(0.3, delay=3.7e-6, first=-PERIOD))
    harmonics = np.arange(0, 100e3 + 1, 10e3)
    for frequency in harmonics:
        assert at(frequencies, shifted, frequency) == pytest.approx(at(frequencies, plain, frequency), abs=1e-12)
    assert at(frequencies, plain, 10e3) > 0.1


def test_window_clips_a_pulse_that_covers_it():
    frequencies, amplitudes = line_spectrum(np.array([[0.0, 2e-3]]), high=1.2)
    assert amplitudes[0] == pytest.approx(1.2, rel=1e-12)
    beyond = frequencies > spectrum.MAIN_LOBE_BINS / DURATION
    on_bins = np.abs(frequencies * DURATION - np.round(frequencies * DURATION)) < 1e-9
    assert np.max(amplitudes[beyond & on_bins]) < 1e-12
    # between the bins the sidelobes of the window stay 92 dB down
    assert np.max(amplitudes[beyond]) < 2 * 1.2 * 10 ** (-91 / 20)


def natural_pwm(modulation, carrier_hz, stop):
    """Edges of double-edge naturally sampled PWM, high while modulation is above a triangle of -1 to 1.

    The triangle falls from 1 over the first half of each carrier period. The
    edges are solved by fixed-point iteration, which converges because the
    modulation moves little within a carrier period.
    """
    period = 1 / carrier_hz
    pulses = []
    for start in np.arange(0.0, stop, period):
        rise = fall = start
        for _ in range(30):
            rise = start + period * (1 - modulation(rise)) / 4
            fall = start + period * (3 + modulation(fall)) / 4
        pulses.append((rise, fall))
    return np.array(pulses)


def test_natural_pwm_gives_its_tone_and_no_baseband_harmonics():
    tone_hz, carrier_hz, depth = 5e3, 100e3, 0.8
    edges = natural_pwm(lambda t: depth * np.sin(2 * np.pi * tone_hz * t), carrier_hz, 1.5e-3)
    frequencies, amplitudes = line_spectrum(edges, stop_hz=300e3, high=1.2)
    assert at(frequencies, amplitudes, tone_hz) == pytest.approx(1.2 * depth / 2, rel=1e-6)
    assert amplitudes[0] == pytest.approx(0.6, rel=1e-6)
    for order in (2, 3, 4, 5):
        assert at(frequencies, amplitudes, order * tone_hz) < 1e-6
    # carrier and its sidebands as in the closed-form series of double-edge natural sampling
    x = np.pi * depth / 2
    assert at(frequencies, amplitudes, carrier_hz) == pytest.approx(1.2 * 2 / np.pi * bessel(0, x), rel=1e-5)
    for sign in (-1, 1):
        sideband = carrier_hz + sign * 2 * tone_hz
        assert at(frequencies, amplitudes, sideband) == pytest.approx(1.2 * 2 / np.pi * abs(bessel(2, x)), rel=1e-5)
        assert at(frequencies, amplitudes, carrier_hz + sign * tone_hz) < 1e-6


def test_overlapping_or_reversed_pulses_fail():
    with pytest.raises(pwm.MeasurementError):
        line_spectrum(np.array([[3e-4, 2e-4]]))
    with pytest.raises(pwm.MeasurementError):
        line_spectrum(np.array([[2e-4, 4e-4], [3e-4, 5e-4]]))
    with pytest.raises(pwm.MeasurementError):
        line_spectrum(np.array([[2e-4, np.nan]]))


# traces

def test_trace_gives_the_spectrum_of_its_edges(tmp_path):
    intervals = train(0.25, stop=1.3e-3)
    path = write_trace(tmp_path / "pdm.txt", intervals, 1.35e-3)
    frequencies, amplitudes, height = spectrum.trace_spectrum(path, START, DURATION, STEP_HZ, 100e3)
    _, expected = line_spectrum(intervals, high=1.2)
    assert height == pytest.approx(1.2)
    assert np.allclose(amplitudes, expected, rtol=1e-9, atol=1e-12)
    assert at(frequencies, amplitudes, 10e3) == pytest.approx(1.2 * 2 / np.pi * np.sin(np.pi / 4), rel=1e-9)


def test_trace_that_starts_and_ends_high_is_bounded_by_the_record():
    time_s = np.array([0.0, 1e-6, 1e-6, 3e-6, 3e-6, 5e-6])
    value = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    intervals, low, high = spectrum.high_intervals(time_s, value)
    assert intervals.tolist() == [[0.0, 1e-6], [3e-6, 5e-6]]
    assert (low, high) == (0.0, 1.2)


def test_glitch_of_no_width_keeps_the_edges_in_order():
    time_s = np.array([0.0, 1e-6, 1e-6, 2e-6, 2e-6, 2e-6, 2e-6, 3e-6, 3e-6, 5e-6])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 1.2, 0.0, 0.0, 1.2, 1.2])
    intervals, _, _ = spectrum.high_intervals(time_s, value)
    assert intervals.tolist() == [[1e-6, 2e-6], [2e-6, 2e-6], [3e-6, 5e-6]]


def test_missing_trace_fails(tmp_path):
    with pytest.raises(pwm.MeasurementError):
        spectrum.trace_spectrum(str(tmp_path / "absent.txt"), START, DURATION, STEP_HZ, 100e3)


def test_garbled_trace_fails(tmp_path):
    path = write_trace(tmp_path / "pdm.txt", train(0.25, stop=1.3e-3), 1.35e-3)
    lines = open(path).read().splitlines()
    lines[40] = "5.0e-4 x"
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(pwm.MeasurementError):
        spectrum.trace_spectrum(path, START, DURATION, STEP_HZ, 100e3)


def test_flat_or_short_trace_fails(tmp_path):
    flat = write_trace(tmp_path / "flat.txt", [], 1.35e-3)
    with pytest.raises(pwm.MeasurementError):
        spectrum.trace_spectrum(flat, START, DURATION, STEP_HZ, 100e3)
    short = write_trace(tmp_path / "short.txt", train(0.25, stop=1.0e-3), 1.1e-3)
    with pytest.raises(pwm.MeasurementError):
        spectrum.trace_spectrum(short, START, DURATION, STEP_HZ, 100e3)




# exact distortion

@pytest.mark.parametrize("second, third, expected_pct", [(0.0, 0.008, 1.0), (0.006, 0.008, 1.25), (0.016, 0.0, 2.0)])
def test_exact_thd_reads_the_planted_harmonics(second, third, expected_pct):
    tone_hz, depth = 5e3, 0.8
    omega = 2 * np.pi * tone_hz
    edges = natural_pwm(lambda t: depth * np.sin(omega * t) + second * np.sin(2 * omega * t)
                        - third * np.sin(3 * omega * t), 100e3, 1.5e-3)
    thd, tone, harmonics = spectrum.harmonic_distortion(edges, START, DURATION, tone_hz, 1.2, 0.0, range(2, 4))
    assert thd == pytest.approx(expected_pct, rel=1e-4)
    assert tone == pytest.approx(1.2 * depth / 2, rel=1e-6)
    assert harmonics[3] == pytest.approx(1.2 * third / 2, abs=1e-7)


def test_exact_thd_refuses_a_tone_off_the_grid_or_missing():
    edges = natural_pwm(lambda t: 0.8 * np.sin(2 * np.pi * 5e3 * t), 100e3, 1.5e-3)
    with pytest.raises(pwm.MeasurementError):
        spectrum.harmonic_distortion(edges, START, DURATION, 5.5e3 - 250.0)
    with pytest.raises(pwm.MeasurementError):
        spectrum.harmonic_distortion(edges, START, DURATION, 2e3)
    with pytest.raises(pwm.MeasurementError):
        spectrum.harmonic_distortion(np.empty((0, 2)), START, DURATION, 5e3)


# band power and dynamic range

RANGE_START, RANGE_DURATION = 0.1e-3, 5e-3


def test_band_power_of_a_sine_is_its_own_power_whatever_the_levels():
    depth = 0.1
    edges = natural_pwm(lambda t: depth * np.sin(2 * np.pi * 2e3 * t), 100e3, 5.2e-3)
    power = spectrum.band_power(edges, RANGE_START, RANGE_DURATION, 200.0, 8e3, high=1.2, low=0.2)
    assert power == pytest.approx((1.0 * depth / 2) ** 2 / 2, rel=1e-4)
    # a tone outside the band leaves almost nothing
    outside = spectrum.band_power(edges, RANGE_START, RANGE_DURATION, 3e3, 8e3, high=1.2, low=0.2)
    assert outside < 1e-9 * power


def test_idle_train_has_no_band_power_at_any_level():
    # a sign slip in removing the mean leaves the main lobe of zero frequency in the lowest bins
    for low in (0.0, 0.2, -0.5):
        power = spectrum.band_power(train(0.3, period=10e-6, stop=5.2e-3), RANGE_START, RANGE_DURATION,
                                    200.0, 8e3, high=1.2, low=low)
        assert power < 1e-20


def test_band_power_of_white_timing_error():
    # every edge moved by its own gaussian error of sigma moves the area by height times the error,
    # so the one-sided density is 2 edge_rate height^2 sigma^2
    carrier_hz, height, sigma = 100e3, 1.2, 5e-9
    generator = np.random.default_rng(7)
    edges = train(0.5, period=1 / carrier_hz, stop=20.2e-3)
    edges = edges + generator.normal(0.0, sigma, edges.shape)
    power = spectrum.band_power(edges, RANGE_START, 20e-3, 100.0, 40e3, high=height)
    expected = 2 * (2 * carrier_hz) * height ** 2 * sigma ** 2 * (40e3 - 100.0)
    assert power == pytest.approx(expected, rel=0.12)


def test_band_off_the_grid_or_at_zero_fails():
    edges = train(0.5, period=10e-6, stop=5.2e-3)
    for low, high in ((250.0, 8e3), (200.0, 8.1e3), (0.0, 8e3), (8e3, 200.0)):
        with pytest.raises(pwm.MeasurementError):
            spectrum.band_power(edges, RANGE_START, RANGE_DURATION, low, high)
    with pytest.raises(pwm.MeasurementError):
        spectrum.band_power(np.array([[2e-4, 4e-4], [3e-4, 5e-4]]), RANGE_START, RANGE_DURATION, 200.0, 8e3)


def test_dynamic_range_is_the_sine_power_over_the_noise():
    assert spectrum.dynamic_range_db(0.5, 1.25e-7) == pytest.approx(60.0, abs=1e-9)
    assert spectrum.dynamic_range_db(1.0, 1.25e-7) == pytest.approx(66.0206, abs=1e-4)
    for tone, power in ((0.0, 1e-7), (0.5, 0.0), (0.5, -1e-7), (float("nan"), 1e-7)):
        with pytest.raises(pwm.MeasurementError):
            spectrum.dynamic_range_db(tone, power)


def test_read_train_of_a_missing_or_short_trace_fails(tmp_path):
    with pytest.raises(pwm.MeasurementError):
        spectrum.read_train(str(tmp_path / "absent.txt"), START, DURATION)
    short = write_trace(tmp_path / "short.txt", train(0.25, stop=1.0e-3), 1.1e-3)
    with pytest.raises(pwm.MeasurementError):
        spectrum.read_train(short, START, DURATION)
