#!/usr/bin/env python3
"""Pulse-train measurements for the modulator benches.

Reads ngspice wrdata files (time, value pairs) written by a bench into its run
folder and prints figures as 'name = number' lines for signoff.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, columns):
    """Return time and the named number of value columns from a wrdata file."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasurementError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}:{number}: value is not finite")
            rows.append([values[0]] + values[1::2])
    if len(rows) < 3:
        raise MeasurementError(f"{path}: too few samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, [data[:, k + 1] for k in range(columns)]


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(value):
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.2:
        raise MeasurementError("the pulse train never swings between logic levels")
    return 0.5 * (low + high)


def pulses(time, value):
    """Rising and falling edge of each whole high pulse, in order."""
    level = logic_level(value)
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return np.array(pairs).reshape(-1, 2)


def period_duties(time, value):
    """Duty of each carrier period, placed at its pulse centre.

    The period of a pulse is the mean of the spacings to its neighbours, so the
    first and last pulse of the record give no duty.
    """
    edges = pulses(time, value)
    if len(edges) < 3:
        raise MeasurementError("fewer than three whole pulses")
    centres = edges.mean(axis=1)
    widths = edges[:, 1] - edges[:, 0]
    periods = 0.5 * (centres[2:] - centres[:-2])
    return centres[1:-1], widths[1:-1] / periods, float(np.median(periods))


def harmonic_fit(centres, duties, tone_hz, start, tone_periods, carrier_period, harmonics=8):
    """Least-squares fit of DC and harmonics 1..harmonics to the duty samples.

    The window is a whole number of tone periods. The record must reach both
    ends of it within one carrier period, or the fit is refused.
    """
    stop = start + tone_periods / tone_hz
    inside = (centres >= start) & (centres < stop)
    if not np.any(inside):
        raise MeasurementError("no pulse inside the analysis window")
    first, last = centres[inside][0], centres[inside][-1]
    if first - start > carrier_period or stop - last > carrier_period:
        raise MeasurementError(
            f"the record does not cover the window {start:.6g} to {stop:.6g} s "
            f"(pulses from {first:.6g} to {last:.6g} s)")
    t = centres[inside]
    columns = [np.ones_like(t)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * tone_hz * t), np.sin(2 * np.pi * k * tone_hz * t)]
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] * 2:
        raise MeasurementError("too few carrier periods in the window for the fit")
    coefficients, *_ = np.linalg.lstsq(matrix, duties[inside], rcond=None)
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    return coefficients[0], amplitudes


def thd(path, tone_hz, start, tone_periods):
    time, (value,) = read_wrdata(path, 1)
    centres, duties, carrier_period = period_duties(time, value)
    mean, amplitudes = harmonic_fit(centres, duties, tone_hz, start, tone_periods, carrier_period)
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental in the duty")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]
    return {
        "thd_pct": 100 * distortion,
        "duty_mean_pct": 100 * mean,
        "duty_fundamental_pct": 100 * amplitudes[0],
        "duty_h2_pct": 100 * amplitudes[1],
        "duty_h3_pct": 100 * amplitudes[2],
        "duty_h5_pct": 100 * amplitudes[4],
    }


def high_fraction(time, value, begin, end, level):
    """Share of begin..end that value spends above level, with interpolated edges."""
    edges = sorted([(t, True) for t in crossings(time, value, level, True)]
                   + [(t, False) for t in crossings(time, value, level, False)])
    earlier = [rising for moment, rising in edges if moment <= begin]
    state = earlier[-1] if earlier else bool(value[0] > level)
    high, last = 0.0, begin
    for moment, rising in edges:
        if moment <= begin:
            continue
        if moment >= end:
            break
        if state:
            high += moment - last
        state, last = rising, moment
    if state:
        high += end - last
    return high / (end - begin)


def segment_duty(time, value, start, stop, marks=None, least_periods=1):
    """Duty and carrier over the whole periods that start and end inside start..stop.

    A period runs from one rising edge of marks (the slope signal) to the next,
    or of the pulse train itself where no marks are given. With marks, a period
    that lost its pulse counts with its true duty of 0 or 100%.
    """
    level = logic_level(value)
    reference = value if marks is None else marks
    edges = crossings(time, reference, logic_level(reference), True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least_periods + 1:
        raise MeasurementError(f"fewer than {least_periods} whole periods between {start:.6g} and {stop:.6g} s")
    span = edges[-1] - edges[0]
    return {"duty_pct": 100 * high_fraction(time, value, edges[0], edges[-1], level),
            "carrier_khz": (len(edges) - 1) / span / 1e3}


def missing_pulses(path, start):
    """Carrier periods after start, between rising slope edges, without one whole pdm pulse and gap."""
    time, (pdm, slope) = read_wrdata(path, 2)
    marks = crossings(time, slope, logic_level(slope), True)
    marks = marks[marks >= start]
    if len(marks) < 3:
        raise MeasurementError("fewer than two whole carrier periods after the start")
    level = logic_level(pdm)
    missing = sum(lost_pulse(time, pdm, level, begin, end) for begin, end in zip(marks[:-1], marks[1:]))
    return {"missing_pulses": missing, "counted_periods": len(marks) - 1}


def duty_spread(path, start, least_periods):
    """Spread of the duty of each carrier period after start, from one rising slope edge to the next."""
    time, (pdm, slope) = read_wrdata(path, 2)
    marks = crossings(time, slope, logic_level(slope), True)
    marks = marks[marks >= start]
    if len(marks) < least_periods + 1:
        raise MeasurementError(f"{max(len(marks) - 1, 0)} whole carrier periods after {start:.6g} s, "
                               f"fewer than {least_periods}")
    level = logic_level(pdm)
    duties = np.array([high_fraction(time, pdm, begin, end, level) for begin, end in zip(marks[:-1], marks[1:])])
    return {"duty_spread_pp": 100 * float(np.std(duties, ddof=1)),
            "duty_mean_pct": 100 * float(np.mean(duties)),
            "spread_periods": len(duties),
            "carrier_khz": (len(marks) - 1) / (marks[-1] - marks[0]) / 1e3}


def lost_pulse(time, value, level, begin, end):
    """True where begin..end holds no whole pulse and gap, so pdm stayed at one level."""
    segment = value[(time >= begin) & (time <= end)]
    return bool(segment.size < 2 or not (np.any(segment > level) and np.any(segment < level)))


def overload_edges(time, drive, sign):
    """Onset and release of the one overload of the given sign, at half its peak."""
    peak = float(np.max(sign * drive))
    if peak <= 0:
        raise MeasurementError(f"no overload of sign {sign:+d} in the drive current")
    onsets = crossings(time, sign * drive, 0.5 * peak, True)
    releases = crossings(time, sign * drive, 0.5 * peak, False)
    if len(onsets) != 1 or len(releases) != 1 or releases[0] <= onsets[0]:
        raise MeasurementError(f"expected one overload of sign {sign:+d}, found {len(onsets)} onsets "
                               f"and {len(releases)} releases")
    return float(onsets[0]), float(releases[0]), sign * peak


def recovery(periods, release, reference, tolerance, least_settled):
    """Time from release to the slope edge after which every listed period is within tolerance."""
    settled = len(periods)
    while settled > 0 and abs(periods[settled - 1][2] - reference) <= tolerance:
        settled -= 1
    if len(periods) - settled < least_settled:
        raise MeasurementError(f"fewer than {least_settled} periods within {tolerance:g} pp of the zero-input duty "
                               f"at the end of the window after the release at {release:.6g} s")
    return max(0.0, periods[settled][0] - release)


def overload(path, zero_from, tolerance=1.0, least_settled=3):
    """Duty under overload of either sign and the recovery after each release.

    Recovery is the time from the release, where the drive current falls through
    half its peak, to the rising slope edge after which every whole carrier period up
    to the next overload or the end of the record has a duty within 1 pp (tolerance)
    of the zero-input duty measured from zero_from to the first overload.

    The period that spans the release is counted, so where it already has the
    zero-input duty the recovery is 0.
    """
    time, (pdm, slope, drive) = read_wrdata(path, 3)
    level = logic_level(pdm)
    marks = crossings(time, slope, logic_level(slope), True)
    periods = [(begin, end, 100 * high_fraction(time, pdm, begin, end, level))
               for begin, end in zip(marks[:-1], marks[1:])]

    events = {name: overload_edges(time, drive, sign) for name, sign in (("positive", 1), ("negative", -1))}
    onsets = sorted(onset for onset, _, _ in events.values())
    if onsets[0] <= zero_from:
        raise MeasurementError(f"the first overload at {onsets[0]:.6g} s starts before the zero-input window")
    zero = segment_duty(time, pdm, zero_from, onsets[0], marks=slope, least_periods=3)["duty_pct"]

    figures = {"zero_duty_pct": zero}
    for name, (onset, release, peak) in events.items():
        held = [period for period in periods if period[0] >= onset and period[1] <= release]
        if len(held) < 2:
            raise MeasurementError(f"fewer than two whole periods in the {name} overload")
        later = [moment for moment in onsets if moment > release]
        stop = later[0] if later else time[-1]
        after = [period for period in periods if period[1] > release and period[1] <= stop]
        figures[f"{name}_drive_ua"] = 1e6 * peak
        figures[f"{name}_duty_pct"] = 100 * high_fraction(time, pdm, held[0][0], held[-1][1], level)
        figures[f"{name}_missing_pulses"] = sum(lost_pulse(time, pdm, level, begin, end) for begin, end, _ in held)
        figures[f"{name}_periods"] = len(held)
        figures[f"{name}_recovery_us"] = 1e6 * recovery(after, release, zero, tolerance, least_settled)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    tone = commands.add_parser("thd", help="THD of the duty of each carrier period")
    tone.add_argument("file")
    tone.add_argument("--tone-hz", type=float, required=True)
    tone.add_argument("--start", type=float, required=True, help="window start, s")
    tone.add_argument("--periods", type=int, default=1, help="whole tone periods in the window")
    steps = commands.add_parser("missing", help="carrier periods without a pulse")
    steps.add_argument("files", nargs="+")
    steps.add_argument("--start", type=float, required=True)
    overloads = commands.add_parser("overload", help="duty under overload and recovery after it")
    overloads.add_argument("file")
    overloads.add_argument("--zero-from", type=float, required=True, help="start of the zero-input window, s")
    overloads.add_argument("--tolerance", type=float, default=1.0, help="settled duty band, pp")
    spreads = commands.add_parser("spread", help="spread of the duty of each carrier period")
    spreads.add_argument("file")
    spreads.add_argument("--start", type=float, required=True)
    spreads.add_argument("--periods", type=int, required=True, help="least number of whole periods")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments.command == "thd":
            figures = thd(os.path.join(folder, arguments.file), arguments.tone_hz,
                          arguments.start, arguments.periods)
        elif arguments.command == "spread":
            figures = duty_spread(os.path.join(folder, arguments.file), arguments.start, arguments.periods)
        elif arguments.command == "overload":
            figures = overload(os.path.join(folder, arguments.file), arguments.zero_from, arguments.tolerance)
        else:
            figures = {"missing_pulses": 0, "counted_periods": 0}
            for name in arguments.files:
                result = missing_pulses(os.path.join(folder, name), arguments.start)
                for key in figures:
                    figures[key] += result[key]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
