"""Exact spectrum of a pulse train from its edge times, and the figures taken from it."""

import math

import numpy as np

import pwm

# minimum 4-term Blackman-Harris window, sidelobes at -92 dB (Harris, On the use of windows
# for harmonic analysis with the discrete Fourier transform, Proc. IEEE 66, 1978)
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4
# noise-equivalent bandwidth of the window in bins, 2.004
NOISE_BINS = 1 + sum(value ** 2 for value in WINDOW[1:]) / (2 * WINDOW[0] ** 2)
# levels are written no lower than this, because an exact zero has no decibel value
FLOOR_DB = -200.0


def rectangular_transform(starts, ends, frequencies):
    """Fourier transform of unit pulses from starts to ends, summed over the pulses."""
    widths = ends - starts
    centres = 0.5 * (starts + ends)
    result = np.empty(len(frequencies), dtype=complex)
    for first in range(0, len(frequencies), 256):
        chunk = frequencies[first:first + 256, None]
        terms = widths * np.sinc(chunk * widths) * np.exp(-2j * np.pi * chunk * centres)
        result[first:first + 256] = terms.sum(axis=1)
    return result


def windowed_transform(intervals, start, duration, frequencies, high=1.0, low=0.0, remove_mean=False):
    """Windowed transform of a pulse train, scaled so that a sinusoid of amplitude A reads A/2.

    intervals holds the start and end of each high pulse, and the train is low
    elsewhere. The window runs from start for duration and is the minimum
    4-term Blackman-Harris window, written as a sum of complex exponentials at
    multiples of 1/duration, so the windowed transform is a sum of shifted
    transforms of the pulses clipped to the window, each summed in closed form
    over the pulses. Nothing is resampled, so nothing aliases. With remove_mean
    the train's mean over the window is taken off first, so the main lobe of the
    mean leaves the bins next to zero frequency.
    """
    intervals = np.asarray(intervals, dtype=float).reshape(-1, 2)
    frequencies = np.asarray(frequencies, dtype=float)
    if not duration > 0:
        raise pwm.MeasurementError("the spectrum window must have a positive length")
    if not np.all(np.isfinite(intervals)) or np.any(intervals[:, 1] < intervals[:, 0]):
        raise pwm.MeasurementError("a pulse ends before it starts")
    if np.any(intervals[1:, 0] < intervals[:-1, 1]):
        raise pwm.MeasurementError("the pulses overlap or are out of order")
    if np.any(frequencies < 0):
        raise pwm.MeasurementError("negative frequency")

    # clip to the window, with time counted from its start
    starts = np.clip(intervals[:, 0] - start, 0.0, duration)
    ends = np.clip(intervals[:, 1] - start, 0.0, duration)
    keep = ends > starts
    starts, ends = starts[keep], ends[keep]
    level = low
    if remove_mean:
        level = -(high - low) * float(np.sum(ends - starts)) / duration

    windowed = np.zeros(len(frequencies), dtype=complex)
    for order, coefficient in enumerate(WINDOW):
        sign = -1 if order % 2 else 1
        shifts = (0,) if order == 0 else (order, -order)
        for shift in shifts:
            weight = sign * coefficient / len(shifts)
            shifted = frequencies - shift / duration
            windowed += weight * ((high - low) * rectangular_transform(starts, ends, shifted)
                                  + level * rectangular_transform(np.zeros(1), np.full(1, duration), shifted))
    return windowed / (WINDOW[0] * duration)


def pulse_spectrum(intervals, start, duration, frequencies, high=1.0, low=0.0):
    """Amplitude of each sinusoidal component of a pulse train (the mean at zero frequency).

    A component that lies on a multiple of 1/duration is read at its exact
    amplitude. The carrier and its sidebands do not, and the window holds their
    leakage 92 dB below them, far under the tone's harmonics.
    """
    amplitude = np.abs(windowed_transform(intervals, start, duration, frequencies, high, low))
    return np.where(np.asarray(frequencies) > 0, 2 * amplitude, amplitude)


def high_intervals(time_s, value):
    """Start and end of every stretch above the logic level, bounded by the record."""
    level = pwm.logic_level(value)
    above = value > level
    index = np.flatnonzero(above[:-1] != above[1:])
    before, after = time_s[index], time_s[index + 1]
    moments = before + (level - value[index]) * (after - before) / (value[index + 1] - value[index])
    edges = ([time_s[0]] if above[0] else []) + list(moments) + ([time_s[-1]] if above[-1] else [])
    return np.array(edges).reshape(-1, 2), float(np.min(value)), float(np.max(value))


def read_train(path, start, duration):
    """High intervals, low and high level of the pulse train in a two-column trace that covers the window."""
    time_s, (value,) = pwm.read_wrdata(path, 1)
    if start < time_s[0] or start + duration > time_s[-1]:
        raise pwm.MeasurementError(
            f"{path}: the record from {time_s[0]:.6g} to {time_s[-1]:.6g} s does not cover the window")
    return high_intervals(time_s, value)


def trace_spectrum(path, start, duration, step_hz, stop_hz):
    """Frequencies, amplitudes and pulse height of the pulse train in a two-column trace."""
    intervals, low, high = read_train(path, start, duration)
    frequencies = step_hz * np.arange(int(round(stop_hz / step_hz)) + 1)
    return frequencies, pulse_spectrum(intervals, start, duration, frequencies, high, low), high - low


def decibels(amplitudes, reference):
    with np.errstate(divide="ignore"):
        return np.maximum(20 * np.log10(np.asarray(amplitudes) / reference), FLOOR_DB)


def bin_index(frequency, duration):
    """Index of frequency on the grid of 1/duration, which it must lie on."""
    index = int(round(frequency * duration))
    if index < 0 or abs(index - frequency * duration) > 1e-6:
        raise pwm.MeasurementError(f"{frequency:.6g} Hz is not on the grid of {1 / duration:.6g} Hz")
    return index


def harmonic_distortion(intervals, start, duration, tone_hz, high=1.0, low=0.0, orders=range(2, 9)):
    """THD in percent and the amplitude of the tone and of each harmonic, read on their own bins."""
    first = bin_index(tone_hz, duration)
    if first < MAIN_LOBE_BINS:
        raise pwm.MeasurementError("the tone lies in the main lobe of the mean")
    frequencies = tone_hz * np.array([1] + list(orders), dtype=float)
    for frequency in frequencies:
        bin_index(frequency, duration)
    amplitudes = pulse_spectrum(intervals, start, duration, frequencies, high, low)
    if not amplitudes[0] > 0:
        raise pwm.MeasurementError("no tone in the spectrum")
    harmonics = dict(zip(orders, amplitudes[1:]))
    thd = 100 * math.sqrt(sum(value ** 2 for value in harmonics.values())) / amplitudes[0]
    return thd, float(amplitudes[0]), harmonics


def band_power(intervals, start, duration, low_hz, high_hz, high=1.0, low=0.0):
    """Power of the pulse train from low_hz to high_hz, mean removed, in the square of the levels' unit.

    The band's ends must lie on the grid of 1/duration, above zero frequency.
    Because the mean is removed, the band may start inside the main lobe of
    zero frequency. Each bin holds the power of the noise-equivalent
    bandwidth of the window, and the bins are summed as a trapezoid, so white
    noise reads its density times high_hz - low_hz and a sinusoid on a bin
    inside the band reads its own power.
    """
    first, last = bin_index(low_hz, duration), bin_index(high_hz, duration)
    if first < 1 or last <= first:
        raise pwm.MeasurementError(f"band {low_hz:.6g} to {high_hz:.6g} Hz is empty or starts at zero frequency")
    frequencies = np.arange(first, last + 1) / duration
    amplitudes = 2 * np.abs(windowed_transform(intervals, start, duration, frequencies, high, low, remove_mean=True))
    weights = np.ones(len(frequencies))
    weights[[0, -1]] = 0.5
    return float(np.sum(weights * amplitudes ** 2 / 2)) / NOISE_BINS


def dynamic_range_db(tone_amplitude, idle_power):
    """Full-scale sine of the given amplitude against the idle channel's band power."""
    if not tone_amplitude > 0 or not idle_power > 0:
        raise pwm.MeasurementError("the tone and the idle channel's noise must both be above zero")
    return 10 * math.log10(tone_amplitude ** 2 / 2 / idle_power)
