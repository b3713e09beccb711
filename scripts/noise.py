#!/usr/bin/env python3
"""Dynamic range of the modulator, estimated from .noise at frozen operating points.

ngspice has no periodic noise analysis, so every figure printed here is an estimate.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_gain  # noqa: E402
import model_params  # noqa: E402

BAND = (100.0, 8e3)
FULL_SCALE_RMS = 4e-6 / (2 * math.sqrt(2))
ELECTRON = 1.602176634e-19
SWEEP = "dec 10 10 1e9"
# the capacitor legs need only a tenth to once their inverse length, so the sweep is short
CAPACITOR_SWEEP = "dec 10 1e4 1e6"
# the probe jumps from the frozen point to the far end of the window, settles, and follows the
# triangle through the decision, because the decision node's slew depends on the whole ramp before it.
# the bottom ramp stops early, because itri_low is only about 0.5 uA there
RAMP_JUMP = 20e-9
RAMP_SETTLE = 0.6e-6
RAMP_AFTER = 0.6e-6
RAMP_STEP = 5e-9
BLOCKS = r"^\w\.x(window|compander|integrator|amplifier|comparator)\."
ICONST_SOURCE = r"^\w\.xwindow\.xconst\."


class NoiseError(Exception):
    pass


# spectra

def read_binary(path, axis):
    """Axis and named vectors of an ngspice binary raw file of one real plot."""
    if not os.path.isfile(path):
        raise NoiseError(f"no raw file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise NoiseError(f"{path}: not a binary raw file")
    try:
        lines = head.decode().splitlines()
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + count]]
    except (KeyError, ValueError, IndexError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: garbled header ({error})")
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path}: complex plot")
    if len(names) != count or names[:1] != [axis] or points < 2:
        raise NoiseError(f"{path}: garbled variable list")
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: value is not finite")
    vectors = {}
    for index, name in enumerate(names[1:], 1):
        vectors.setdefault(name, values[:, index])
    return values[:, 0], vectors


def read_raw(path):
    """Frequency and named vectors of an ngspice binary raw file of one real noise plot."""
    frequency, vectors = read_binary(path, "frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency does not increase")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no {name}")
    return frequency, vectors


def read_transient(path, names):
    """Time and the named vectors of an ngspice binary raw file of one transient."""
    time, vectors = read_binary(path, "time")
    if np.any(np.diff(time) < 0) or time[0] != 0:
        raise NoiseError(f"{path}: time does not increase from zero")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    return time, vectors


def device_densities(vectors):
    """Output noise density of each device, from the per-generator vectors of a noise plot.

    A device's total is the vector of which its generators' names are extensions
    (onoise_DEVICE and onoise_DEVICE_GENERATOR). The totals must add up, in power,
    to the output spectrum.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(name != other and name.startswith(other + "_") for other in names):
            totals[name[len("onoise_"):]] = vectors[name]
    if not totals:
        raise NoiseError("the noise plot has no device contributions")
    power = sum(density ** 2 for density in totals.values())
    spectrum = vectors["onoise_spectrum"] ** 2
    if np.max(np.abs(power - spectrum)) > 1e-3 * np.max(spectrum):
        raise NoiseError("device contributions do not add up to the output spectrum")
    return totals


# referral arithmetic

def band_power(frequency, psd, low, high):
    """Integral of a power density from low to high.

    Each interval between points is taken as a power law, which is exact for
    white, 1/f and one-pole roll-offs at the sweep's points. An interval with a
    zero end is taken as linear.
    """
    frequency = np.asarray(frequency, float)
    psd = np.asarray(psd, float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:.3g} to {high:.3g} Hz is outside the sweep "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    total = 0.0
    for k in range(len(frequency) - 1):
        f1, f2 = frequency[k], frequency[k + 1]
        a, b = max(f1, low), min(f2, high)
        if a >= b:
            continue
        s1, s2 = psd[k], psd[k + 1]
        if s1 <= 0 or s2 <= 0:
            def value(f):
                return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
            total += 0.5 * (value(a) + value(b)) * (b - a)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        scale = s1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * math.log(b / a)
        else:
            total += scale * (b ** (exponent + 1) - a ** (exponent + 1)) / (exponent + 1)
    return total


def band_density(frequency, psd, low=BAND[0], high=BAND[1]):
    """Mean power density over a band, the white density with the same power."""
    return band_power(frequency, psd, low, high) / (high - low)


def corner_frequency(frequency, gain):
    """First frequency at which |gain| falls 3 dB below its value at the first point."""
    magnitude = np.abs(np.asarray(gain, float))
    if magnitude[0] <= 0:
        raise NoiseError("gain is zero at the first point")
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise NoiseError("gain never falls 3 dB within the sweep")
    k = below[0]
    target = math.log(magnitude[0] / math.sqrt(2))
    fraction = (math.log(magnitude[k - 1]) - target) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction


def coherent_power(frequency, product, delay, low, high):
    """Integral of product(f) cos(2 pi f delay) from low to high.

    product is the sum over devices of the magnitudes that one device gives at
    two events. It is taken as a power law between the sweep's points, on a grid
    of 200 points a decade, and as linear within each step of that grid, where
    the cosine is integrated exactly, so any delay is fine up to the sweep's end.
    """
    frequency = np.asarray(frequency, float)
    product = np.asarray(product, float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:.3g} to {high:.3g} Hz is outside the sweep "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if np.any(product < 0):
        raise NoiseError("a product of magnitudes is negative")
    if delay == 0:
        return band_power(frequency, product, low, high)
    grid = np.geomspace(low, high, max(2, int(math.ceil(200 * math.log10(high / low)))) + 1)
    floor = 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(product, floor))))
    values[values <= 2 * floor] = 0
    omega = 2 * math.pi * abs(delay)
    a, b = grid[:-1], grid[1:]
    first, last = values[:-1], values[1:]
    slope = (last - first) / (b - a)
    middle, half = omega * (a + b) / 2, omega * (b - a) / 2
    # differences of sines and cosines as products, so a short delay loses no digits
    steps = (last * np.sin(omega * b) - first * np.sin(omega * a)) / omega \
        - slope * 2 * np.sin(middle) * np.sin(half) / omega ** 2
    return float(np.sum(steps))


def event_variances(frequency, products, events, low=BAND[1], high=None):
    """Input-referred variance of the held current sample that each event contributes.

    events are (name, weight, time) within one period, weight being the input
    current per ampere of itri error at that event (negative at the crossings,
    where itri reading high moves the edge the other way). products[(a, b)] is
    the sum over devices of the magnitudes of the itri error that each device
    gives at events a and b, so a device that moves every itri copy, or every
    threshold and ibias, by the same ratio adds coherently. Because the weights
    times the levels sum to zero, its slow part cancels and only its change
    between events counts, as the loop sees it. The total is shared among the
    events in proportion to the variance that each would give alone, so no
    share is negative.
    """
    high = frequency[-1] if high is None else high
    total, alone = 0.0, {}
    for first, weight_first, time_first in events:
        for second, weight_second, time_second in events:
            key = (first, second) if (first, second) in products else (second, first)
            if key not in products:
                raise NoiseError(f"no product of the {first} and {second} magnitudes")
            power = weight_first * weight_second * coherent_power(
                frequency, products[key], time_first - time_second, low, high)
            total += power
            if first == second:
                alone[first] = power
            if first == second and high == frequency[-1]:
                tail = weight_first ** 2 * band_power(frequency, products[key], high / 10, high)
                if tail > 0.02 * power:
                    raise NoiseError(f"the {first} event's noise does not roll off within the sweep "
                                     f"({100 * tail / power:.0f}% in its last decade)")
    if total < 0 or sum(alone.values()) <= 0:
        raise NoiseError("sampled variance is not positive")
    return {name: total * value / sum(alone.values()) for name, value in alone.items()}, alone


def trip_slew(time, voltage, level, start, stop):
    """Time and signed slope at which voltage first crosses level between start and stop.

    The slope is a straight-line fit to the points within 5% of the level on
    either side of the crossing, or the crossing step alone where fewer lie there.
    """
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise NoiseError("transient vectors are empty or of unequal length")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise NoiseError(f"the transient holds no points from {start:.3g} to {stop:.3g} s")
    above = voltage[inside] >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise NoiseError(f"the decision node never crosses {level:.3g} V from {start:.3g} to {stop:.3g} s")
    k = inside[changes[0]]
    t1, t2, v1, v2 = time[k], time[k + 1], voltage[k], voltage[k + 1]
    crossing = t1 + (level - v1) * (t2 - t1) / (v2 - v1) if v2 != v1 else t1
    window = 0.05 * abs(level)
    low, high = k, k + 1
    while low > 0 and abs(voltage[low - 1] - level) <= window:
        low -= 1
    while high < time.size - 1 and abs(voltage[high + 1] - level) <= window:
        high += 1
    if high - low >= 3:
        slew = np.polyfit(time[low:high + 1] - crossing, voltage[low:high + 1], 1)[0]
    else:
        slew = (v2 - v1) / (t2 - t1)
    if slew == 0 or np.sign(slew) != np.sign(v2 - v1):
        raise NoiseError("the decision node's slope at the crossing has no clear sign")
    return crossing, slew


def event_referral(gain, slew, slope):
    """Factor from a device's density at the decision node to its itri error density at one event.

    The node's small-signal gain |H(f)| from the frozen point holds only as long
    as the node follows the input. At the event the node passes the trip level
    with the slew of the ramp, so above the band the density is divided by the
    large-signal gain slew/slope, where that is the larger. Below it a slow
    error shifts the event by exactly its own size over the slope, so the
    large-signal gain is never taken above the low-frequency gain.
    """
    gain = np.abs(np.asarray(gain, float))
    if slope <= 0 or slew == 0 or gain[0] <= 0:
        raise NoiseError("slope, slew and low-frequency gain must be non-zero")
    large_signal = min(abs(slew) / slope, gain[0])
    return 1 / np.maximum(gain, large_signal)


def noise_bandwidth(frequency, gain, referral, low=BAND[1], high=None):
    """Bandwidth over which white input current noise reaches one event whole."""
    high = frequency[-1] if high is None else high
    return band_power(frequency, (np.abs(gain) * referral) ** 2, low, high)


def jitter(variance, weight, slope):
    """Rms timing error of one event that gives the held input-current variance alone.

    weight is the input current per ampere of itri error at the event, and a
    timing error t is an itri error slope t.
    """
    if variance < 0 or weight == 0 or slope <= 0:
        raise NoiseError("variance, weight and slope do not give a timing error")
    return math.sqrt(variance) / abs(weight) / slope


def shot_floor(level, bandwidth):
    """Rms of the shot noise of two compared currents at the same level over a bandwidth."""
    if level <= 0 or bandwidth <= 0:
        raise NoiseError("level and bandwidth must be positive")
    return math.sqrt(2 * 2 * ELECTRON * level * bandwidth)


def sampled_density(variance, rate):
    """One-sided density, below half the rate, of independent samples held between events.

    A sequence of independent samples of the given variance, each held for
    1/rate, has the white density 2 variance/rate at low frequency.
    """
    if rate <= 0:
        raise NoiseError("sample rate must be positive")
    return 2 * variance / rate


def edge_gain(shift, weight, period, span):
    """Input current, held over one period, per unit of current error at one event.

    shift is the time that one ampere of error moves the event (1/slope for a
    crossing, 1/slope_up + 1/slope_down for a reversal, whose triangle turns late
    and comes back late). Time moved at an edge of the pulse counts whole
    (weight 1). Time added inside a high or low stretch shifts the rest of the
    pulse train, and counts as 1 - duty or duty of it. The duty gain is
    1/span, so a width error w over one period is the input w span/period.
    """
    return weight * shift * span / period


def leg_variance(currents, densities, capacitor_currents, slope):
    """Variance of the itri error that the capacitor's noise builds along one leg.

    A noise charge q on vtri moves itri by slope q/ic, where ic is the capacitor
    current at that point of the ramp (dItri/dt = slope = (dItri/dq) ic). White
    current noise of one-sided density S gives a charge variance S/2 a second,
    and the leg passes each current once at dt = dI/slope, so the variance is the
    integral of slope S/(2 ic^2) over the leg's currents (trapezoid).
    """
    currents = np.asarray(currents, float)
    densities = np.asarray(densities, float)
    capacitor_currents = np.abs(np.asarray(capacitor_currents, float))
    if slope <= 0 or np.any(capacitor_currents <= 0):
        raise NoiseError("slope and capacitor current must be positive")
    if np.any(np.diff(currents) <= 0):
        raise NoiseError("leg currents must increase")
    rate = slope * densities / (2 * capacitor_currents ** 2)
    return float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(currents)))


def dynamic_range_db(density, low=BAND[0], high=BAND[1], full_scale=FULL_SCALE_RMS):
    """Full-scale sine against white input noise of the given density over the band."""
    if density <= 0:
        raise NoiseError("noise density must be positive")
    return 20 * math.log10(full_scale / math.sqrt(density * (high - low)))


def largest_first(terms):
    """Terms as (name, density) pairs, largest first, and their shares of the total power."""
    total = sum(terms.values())
    if total <= 0:
        raise NoiseError("no noise")
    ordered = sorted(terms.items(), key=lambda item: item[1], reverse=True)
    return [(name, value, 100 * value / total) for name, value in ordered]


def ramp(start, legs):
    """PWL points of a probe current that jumps to start, settles and follows the triangle.

    legs are (name, slope, end), each a straight ramp from the last current to
    end that must pass the frozen point (zero). Returns the points, and for each
    leg its name, the time at which it passes zero and the time at which it ends.
    """
    if not legs:
        raise NoiseError("a ramp needs at least one leg")
    points = [(0.0, 0.0), (RAMP_JUMP, start), (RAMP_SETTLE, start)]
    time, current, windows = RAMP_SETTLE, start, []
    for name, slope, end in legs:
        if slope <= 0 or current * end >= 0:
            raise NoiseError(f"the ramp of {name} does not pass the frozen point")
        zero = time + abs(current) / slope
        time += abs(end - current) / slope
        current = end
        points.append((time, current))
        windows.append((name, zero, time))
    return points, windows


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


# operating points

class Run:
    def __init__(self, name, output, source):
        self.name, self.output, self.source = name, output, source


def deck_control(runs, points, operating_point=False, sweep=SWEEP, transient=None):
    """Control block: the noise runs at each point, with the capacitor current printed where asked.

    transient is (name, stop time, vectors), a run after the last point that writes name_tran.raw.
    """
    lines = [".control", "set filetype=binary"]
    for point, params in points:
        if params:
            lines += [f"alterparam {key}={value}" for key, value in params.items()]
            lines.append("reset")
        if operating_point:
            lines.append("op")
            lines.append(f"print i(vcapacitor) i(vsense) > {point}_op.txt")
        for run in runs:
            lines.append(f"noise {run.output} {run.source} {sweep} 1")
            lines.append("setplot previous")
            lines.append(f"write {point}_{run.name}.raw")
            lines.append("setplot const")
    if transient:
        name, stop, vectors = transient
        lines.append(f"tran {RAMP_STEP:.3g} {stop:.6g} 0 {RAMP_STEP:.3g}")
        lines.append(f"write {name}_tran.raw {' '.join(vectors)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, name, header, netlist, fixture, template, params, control):
    """Write and run one deck in folder, checking the log."""
    deck = os.path.join(folder, f"noise_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"noise at frozen operating points, {name}\n")
        if header:
            handle.write(f".include {header}\n")
        handle.write(f".include {netlist}\n")
        handle.write(fixture)
        handle.write(template)
        if params:
            handle.write(".param " + " ".join(f"{key}={value}" for key, value in params.items()) + "\n")
        handle.write(control)
    try:
        text = loop_gain.run_ngspice(folder, deck, f"noise_{name}.log", timeout=300)
    except loop_gain.LoopError as error:
        raise NoiseError(str(error))
    if re.search(r"^\s*Error|singular matrix|KLU", text, re.M | re.I):
        raise NoiseError(f"ngspice reported an error on {deck}, see noise_{name}.log")


def read_op(path):
    """Capacitor current and itri_out of an operating point printout."""
    if not os.path.isfile(path):
        raise NoiseError(f"no operating point file {path}")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for match in re.finditer(r"^\s*i\((\w+)\)\s*=\s*(\S+)", text, re.M):
        values[match.group(1)] = float(match.group(2))
    if set(values) != {"vcapacitor", "vsense"}:
        raise NoiseError(f"{path}: garbled operating point")
    return values["vcapacitor"], values["vsense"]


def spectra(folder, name):
    frequency, vectors = read_raw(os.path.join(folder, name + ".raw"))
    gain = vectors["onoise_spectrum"] / np.where(vectors["inoise_spectrum"] > 0, vectors["inoise_spectrum"], np.nan)
    if not np.all(np.isfinite(gain)):
        raise NoiseError(f"{name}: zero input-referred density")
    return frequency, gain, device_densities(vectors)


def grouped_power(densities, pattern, exclude=None):
    """Sum of the squared densities of the devices whose names match pattern."""
    chosen = [name for name in densities if re.search(pattern, name)
              and not (exclude and re.search(exclude, name))]
    if not chosen:
        raise NoiseError(f"no device matches {pattern}")
    return sum(densities[name] ** 2 for name in chosen)


# in-band groups of each comparison. the expander, the vref follower and the
# references are left out in band, because a slow change in them moves every
# itri copy, or every threshold and ibias, by the same ratio, which leaves the duty.
# above the band the same devices are kept, and event_variances lets them cancel
# only as far as they stay alike from one event to the next
INBAND = {
    "crossing": {
        "amplifier": r"^\w\.xamplifier\.",
        "ratio_group": r"^\w\.xwindow\.xbias",
        "copies": r"^\w\.(xcompander\.xmpo|xcomparator)\.",
    },
    "top": {
        "ratio_group": r"^\w\.xwindow\.xthmax\.",
        "copies": r"^\w\.(xcompander\.xmph|xwindow\.xh(diode|copy|cas))\.",
    },
    "bottom": {
        "ratio_group": r"^\w\.xwindow\.xthmin",
        "copies": r"^\w\.(xcompander\.xmpl|xwindow\.xl(diode|copy))\.",
    },
}

# terms that the model adds as one white current at iin; the sampled terms it applies as jitter
INPUT_TERMS = ("amplifier", "ratio_group", "copies", "capacitor")

POLY_RESISTOR = r"^\w\.xcomparator\.xshunt\."


# each comparison: its decision node, the probe on its itri side, and its events with the
# direction in which the decision node passes its trip level there
COMPARISONS = {
    "crossing": ("xcomparator.decision", "iprobe_out", "itri_diode", {"crossing_up": 1, "crossing_down": -1}),
    "top": ("xwindow.resetq", "iprobe_high", "itri_high", {"top": 1}),
    "bottom": ("xwindow.setq_b", "iprobe_low", "itri_low", {"bottom": -1}),
}


def estimate(folder, header, netlist, benches, scalars, keep=None):
    """Terms, figures, zero-input duty and event jitters of the estimate.

    keep, where given, receives what the sampled terms were computed from, so that
    device_spread can take one device through the same arithmetic.
    """
    with open(os.path.join(benches, "noise_fixture.cir")) as handle:
        fixture = handle.read()

    period = scalars["period_s"]
    up, down = scalars["slope_up_a_s"], scalars["slope_down_a_s"]
    top = scalars["ithmax_a"] + up * scalars["td_high_s"]
    bottom = scalars["ithmin_a"] - down * scalars["td_low_s"]
    span = top - bottom
    duty = (scalars["ibias_a"] - bottom) / span
    if span <= 0 or not 0 < duty < 1:
        raise NoiseError(f"window span {span:.3g} A and zero-input duty {duty:.3g} make no sense")
    turn = 1 / up + 1 / down
    levels = {"crossing": scalars["ibias_a"], "top": scalars["ithmax_a"], "bottom": scalars["ithmin_a"]}
    ibias, low_end = scalars["ibias_a"], min(down * RAMP_AFTER, 0.6 * scalars["ithmin_a"])
    ramps = {
        "crossing": (bottom - ibias, [("crossing_up", up, top - ibias), ("crossing_down", down, -down * RAMP_AFTER)]),
        "top": (bottom - levels["top"], [("top", up, up * RAMP_AFTER)]),
        "bottom": (top - levels["bottom"], [("bottom", down, -low_end)]),
    }

    # one period at zero input, from the bottom reversal: weight, time and slope of each event
    rising = (scalars["ibias_a"] - bottom) / up
    events = {
        "bottom": (edge_gain(turn, 1 - duty, period, span), 0.0, down),
        "crossing_up": (-edge_gain(1 / up, 1.0, period, span), rising, up),
        "top": (edge_gain(turn, duty, period, span), span / up, up),
        "crossing_down": (-edge_gain(1 / down, 1.0, period, span), span / up + (top - scalars["ibias_a"]) / down,
                          down),
    }

    # each comparison at its decision node: .noise at the frozen point, then the ramp for its slews
    terms, figures, decision, referral, owner = {}, {}, {}, {}, {}
    for name, (node, source, probe_node, directions) in COMPARISONS.items():
        with open(os.path.join(benches, f"noise_{name}.cir")) as handle:
            template = handle.read()
        points, windows = ramp(*ramps[name])
        template += f"iramp 0 {probe_node} {pwl(points)}\n"
        vectors = [f"v({node})", "v(vdd)"]
        control = deck_control([Run("node", f"v({node})", source)], [(name, {})],
                               transient=(name, points[-1][0], vectors))
        run_deck(folder, name, header, netlist, fixture, template, {}, control)
        frequency, gain, densities = spectra(folder, f"{name}_node")
        if name == "crossing" and np.max(grouped_power(densities, POLY_RESISTOR)) <= 0:
            raise NoiseError("the kit's poly resistor in the output comparator makes no noise")

        to_input = (1 / gain) ** 2
        weight = {"crossing": 1.0, "top": duty, "bottom": 1 - duty}[name]
        for term, pattern in INBAND[name].items():
            power = band_density(frequency, grouped_power(densities, pattern) * to_input)
            terms[term] = terms.get(term, 0.0) + weight ** 2 * power
        figures[f"{name}_pole_khz"] = corner_frequency(frequency[frequency >= BAND[0]],
                                                       gain[frequency >= BAND[0]]) / 1e3

        time, trace = read_transient(os.path.join(folder, f"{name}_tran.raw"), vectors)
        level = 0.5 * trace["v(vdd)"][0]
        for event, zero, stop in windows:
            slope = events[event][2]
            crossing, slew = trip_slew(time, trace[f"v({node})"], level, zero - 0.2e-6, stop)
            if np.sign(slew) != directions[event]:
                raise NoiseError(f"{event}: the decision node moves the wrong way at its trip level")
            referral[event] = event_referral(gain, slew, slope)
            owner[event] = name
            figures[f"{event}_slew_v_us"] = abs(slew) * 1e-6
            figures[f"{event}_delay_ns"] = (crossing - zero) * 1e9
            figures[f"{event}_gain_ratio"] = abs(slew) / slope / abs(gain[0])
            figures[f"{event}_bandwidth_mhz"] = noise_bandwidth(frequency, gain, referral[event]) / 1e6
        decision[name] = {device: density for device, density in densities.items()
                          if re.search(BLOCKS, device) and not re.search(ICONST_SOURCE, device)}

    # sampled terms, every device taken coherently over the four events
    products = {}
    names = list(events)
    for k, first in enumerate(names):
        for second in names[k:]:
            one, other = decision[owner[first]], decision[owner[second]]
            common = set(one) & set(other)
            products[(first, second)] = referral[first] * referral[second] * sum(
                one[device] * other[device] for device in common)
    if keep is not None:
        keep.update(frequency=frequency, decision=decision, referral=referral, owner=owner, events=events,
                    span=span, period=period)
    shares, alone = event_variances(frequency, products, [(name, events[name][0], events[name][1])
                                                          for name in names])
    jitters, floor = {}, 0.0
    for name in names:
        weight, _, slope = events[name]
        label = name if name.startswith("crossing") else f"reversal_{name}"
        terms[label] = sampled_density(shares[name], 1 / period)
        jitters[name] = jitter(shares[name], weight, slope)
        figures[f"{name}_na"] = math.sqrt(shares[name]) / abs(weight) * 1e9
        figures[f"{name}_alone_na"] = math.sqrt(alone[name]) / abs(weight) * 1e9
        shot = shot_floor(levels[owner[name]], figures[f"{name}_bandwidth_mhz"] * 1e6)
        figures[f"{name}_floor_na"] = shot * 1e9
        floor += (weight * shot) ** 2
    figures["dr_floor_db"] = dynamic_range_db(sampled_density(floor, 1 / period))

    # capacitor over both legs of each pulse
    # every block device counts here: the pair and its follower loop, the slope mirror, the steering
    # and dump devices, and the compander and references through vconst. the servo and the bench's
    # own sources hold the frozen point only, so they are left out
    legs = [bottom, scalars["ibias_a"], top]
    points = []
    for slope_level, direction in ((1, "up"), (0, "down")):
        for k, level in enumerate(legs):
            points.append((f"capacitor_{direction}{k}", {"slope_level": slope_level, "itri_target": f"{level:.6g}"}))
    with open(os.path.join(benches, "noise_capacitor.cir")) as handle:
        template = handle.read()
    run = Run("vtri", "v(vtri)", "iprobe_vtri")
    run_deck(folder, "capacitor", header, netlist, fixture, template, {},
             deck_control([run], points, operating_point=True, sweep=CAPACITOR_SWEEP))
    capacitor = 0.0
    for direction, slope in (("up", up), ("down", down)):
        currents, densities, capacitor_currents = [], [], []
        for k, level in enumerate(legs):
            point = f"capacitor_{direction}{k}"
            icap, itri = read_op(os.path.join(folder, f"{point}_op.txt"))
            if abs(itri - level) > 0.02 * level:
                raise NoiseError(f"{point}: servo reached itri {itri:.4g} A, not {level:.4g} A")
            frequency, gain, devices = spectra(folder, f"{point}_vtri")
            current = grouped_power(devices, BLOCKS) / gain ** 2
            leg = period / 4
            densities.append(band_density(frequency, current, 0.1 / leg, 1 / leg))
            currents.append(itri)
            capacitor_currents.append(icap)
        order = np.argsort(currents)
        currents = np.array(currents)[order]
        densities = np.array(densities)[order]
        capacitor_currents = np.array(capacitor_currents)[order]
        low_leg = leg_variance(currents[:2], densities[:2], capacitor_currents[:2], slope)
        high_leg = leg_variance(currents[1:], densities[1:], capacitor_currents[1:], slope)
        capacitor += sampled_density(edge_gain(1 / slope, 1 - duty, period, span) ** 2 * low_leg, 1 / period)
        capacitor += sampled_density(edge_gain(1 / slope, duty, period, span) ** 2 * high_leg, 1 / period)
        figures[f"capacitor_{direction}_mid_pa_rthz"] = math.sqrt(densities[1]) * 1e12
        figures[f"capacitor_{direction}_mid_na"] = abs(capacitor_currents[1]) * 1e9
    terms["capacitor"] = capacitor
    return terms, figures, duty, jitters


# one device alone

# the drain current density of one device is read as white from half the carrier to 3 MHz. above
# that its referral through the drain-source test source is swamped by its gate-side generators
DEVICE_BAND = (50e3, 3e6)
DEVICE_FLATNESS = 1.5
SAMPLED_TERMS = ("reversal_bottom", "crossing_up", "reversal_top", "crossing_down")


def find_device(densities, path):
    """Name of the one device whose instance path (xcompander.xmvb) is given."""
    pattern = r"^\w\." + re.escape(path) + r"\."
    found = [name for name in densities if re.search(pattern, name)]
    if len(found) != 1:
        raise NoiseError(f"{len(found)} devices match {path}")
    return found[0]


def device_spread(kept, device):
    """Standard deviation of the duty of one period that one device gives alone.

    kept is what estimate() stored for its sampled terms, and the device goes through
    the same coherent sum over the four events. Returns the spread as a fraction and
    the variance that each event would give alone.
    """
    decision, referral, owner, events = kept["decision"], kept["referral"], kept["owner"], kept["events"]
    names = list(events)
    products = {}
    for k, first in enumerate(names):
        for second in names[k:]:
            one, other = decision[owner[first]], decision[owner[second]]
            if device not in one or device not in other:
                raise NoiseError(f"{device} does not reach the {first} and {second} decisions")
            products[(first, second)] = referral[first] * referral[second] * one[device] * other[device]
    shares, alone = event_variances(kept["frequency"], products,
                                    [(name, events[name][0], events[name][1]) for name in names])
    if kept["span"] <= 0:
        raise NoiseError("window span must be positive")
    return math.sqrt(sum(shares.values())) / kept["span"], alone


def white_density(frequency, density, low=DEVICE_BAND[0], high=DEVICE_BAND[1], flatness=DEVICE_FLATNESS):
    """Rms density over low..high of a density that must be flat there within flatness."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(density[inside])) or np.min(density[inside]) <= 0:
        raise NoiseError(f"no usable density from {low:.3g} to {high:.3g} Hz")
    if np.max(density[inside]) > flatness * np.min(density[inside]):
        raise NoiseError(f"the density is not white from {low:.3g} to {high:.3g} Hz "
                         f"({np.min(density[inside]):.3g} to {np.max(density[inside]):.3g})")
    return math.sqrt(band_density(frequency, density ** 2, low, high))


def device_current_density(folder, header, netlist, benches, path, drain, source):
    """Drain current density of one device, in A/rtHz, at the top comparison's frozen point.

    A test current across the device's drain and source is the input of the noise run, so
    the device's own contribution at the decision node, referred to that input, is the
    current that it adds between its drain and source.
    """
    with open(os.path.join(benches, "noise_fixture.cir")) as handle:
        fixture = handle.read()
    with open(os.path.join(benches, "noise_top.cir")) as handle:
        template = handle.read()
    template += f"itest {source} {drain} dc 0 ac 1\n"
    node = COMPARISONS["top"][0]
    run_deck(folder, "device", header, netlist, fixture, template, {},
             deck_control([Run("device", f"v({node})", "itest")], [("top", {})]))
    frequency, gain, densities = spectra(folder, "top_device")
    return frequency, densities[find_device(densities, path)] / np.abs(gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file of the model at this corner")
    parser.add_argument("--device", help="instance path of one device (xcompander.xmvb), to print its share alone")
    parser.add_argument("--across", help="that device's drain and source nodes in the noise decks (xcompander.vb,vdd)")
    arguments = parser.parse_args(argv)
    if bool(arguments.device) != bool(arguments.across):
        parser.error("--device and --across go together")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        scalars, _ = model_params.read(arguments.params)
        folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
        header = os.environ.get("SIGNOFF_HEADER", "")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not os.path.isfile(netlist):
            raise NoiseError("SIGNOFF_NETLIST is not set or missing")
        if not header or not os.path.isfile(header):
            raise NoiseError("SIGNOFF_HEADER is not set or missing")
        kept = {} if arguments.device else None
        terms, figures, duty, jitters = estimate(folder, header, netlist, os.path.join(root, "benches"), scalars,
                                                 keep=kept)
        if arguments.device:
            nodes = arguments.across.split(",")
            if len(nodes) != 2 or not all(nodes):
                raise NoiseError(f"--across needs a drain and a source node, not {arguments.across}")
            frequency, current = device_current_density(folder, header, netlist, os.path.join(root, "benches"),
                                                        arguments.device, *nodes)
            device = find_device(kept["decision"]["top"], arguments.device)
            spread, _ = device_spread(kept, device)
            sampled = sum(terms[name] for name in SAMPLED_TERMS) / (2 * kept["period"])
            figures["device_density_pa_rthz"] = white_density(frequency, current) * 1e12
            figures["device_duty_spread_pp"] = 100 * spread
            figures["sampled_duty_spread_pp"] = 100 * math.sqrt(sampled) / kept["span"]
            figures["device_share_pct"] = 100 * (spread * kept["span"]) ** 2 / sampled
        total = sum(terms.values())
        ordered = largest_first(terms)
        dr = dynamic_range_db(total)
        white = sum(terms[name] for name in INPUT_TERMS)
    except (NoiseError, model_params.ParamError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dr_analytic_db = {dr:.4g}")
    print(f"noise_input_pa_rthz = {math.sqrt(white) * 1e12:.4g}")
    for name in ("bottom", "crossing_up", "top", "crossing_down"):
        print(f"noise_jitter_{name}_ns = {jitters[name] * 1e9:.4g}")
    print(f"noise_total_pa_rthz = {math.sqrt(total) * 1e12:.4g}")
    print(f"noise_total_na_rms = {math.sqrt(total * (BAND[1] - BAND[0])) * 1e9:.4g}")
    for name, value, share in ordered:
        print(f"noise_{name}_pa_rthz = {math.sqrt(value) * 1e12:.4g}")
        print(f"noise_{name}_share_pct = {share:.4g}")
    for name, value in figures.items():
        print(f"noise_{name} = {value:.4g}")
    print(f"noise_duty_zero_pct = {100 * duty:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
