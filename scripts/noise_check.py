#!/usr/bin/env python3
"""Transistor cross-check of the noise estimate at one device.

Compares the per-period duty spread that a seeded noise current across one device
adds to a whole-modulator transient with the spread that the estimate gives for
that device alone.
"""

import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
CORNER = "tt"
# two-sided 95% point of the normal distribution, for the interval of the measured spread
NORMAL_95 = 1.96


class CheckError(Exception):
    pass


def read_figures(path):
    """The 'name = number' lines of a log; a log without any is an error."""
    if not os.path.isfile(path):
        raise CheckError(f"no log {path}")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise CheckError(f"{path}: unreadable figure line: {line.strip()}")
            if not math.isfinite(value):
                raise CheckError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    if not figures:
        raise CheckError(f"{path}: no figures")
    return figures


def need(figures, name, path):
    if name not in figures:
        raise CheckError(f"{path}: no {name}")
    return figures[name]


def estimate_log(folder):
    return os.path.join(folder, "estimate", "spec", "noise_device", CORNER, "command.log")


def transient_log(folder, scale):
    """post.log of the transient run at one noise scale; exactly one run folder must match."""
    base = os.path.join(folder, "transient", "spec", "noise_check")
    if not os.path.isdir(base):
        raise CheckError(f"no transient runs in {base}")
    found = []
    for name in os.listdir(base):
        match = re.search(r"_noise_scale_([-+.\deE]+)$", name)
        if name.startswith(CORNER + "_") and match and float(match.group(1)) == scale:
            found.append(name)
    if len(found) != 1:
        raise CheckError(f"{len(found)} transient runs at noise_scale {scale:g} in {base}")
    return os.path.join(base, found[0], "post.log")


def measured_spread(quiet, noisy, scale):
    """Spread that the source adds, referred back to scale 1, with an approximate 95% interval.

    quiet and noisy are (spread, periods) of the runs without and with the source. The
    source's share is the difference of their powers. Each sample variance has a relative
    standard error of sqrt(2/(n - 1)) for independent periods.
    """
    (spread_quiet, periods_quiet), (spread_noisy, periods_noisy) = quiet, noisy
    if scale <= 0:
        raise CheckError("the noise scale must be positive")
    if min(periods_quiet, periods_noisy) < 2 or spread_quiet < 0 or spread_noisy < 0:
        raise CheckError("each run needs a spread over at least two periods")
    power = spread_noisy ** 2 - spread_quiet ** 2
    error = math.sqrt(2 * spread_noisy ** 4 / (periods_noisy - 1) + 2 * spread_quiet ** 4 / (periods_quiet - 1))
    if power <= NORMAL_95 * error:
        raise CheckError(f"the source's spread is lost in the run's own ({spread_noisy:.4g} against "
                         f"{spread_quiet:.4g} pp); raise the scale")
    low = math.sqrt(power - NORMAL_95 * error) / scale
    high = math.sqrt(power + NORMAL_95 * error) / scale
    return math.sqrt(power) / scale, low, high


def density(folder):
    path = estimate_log(folder)
    value = need(read_figures(path), "noise_device_density_pa_rthz", path)
    if value <= 0:
        raise CheckError(f"{path}: the device's density is not positive")
    return value * 1e-12


def compare(folder, scale):
    path = estimate_log(folder)
    estimate = read_figures(path)
    expected = need(estimate, "noise_device_duty_spread_pp", path)
    runs = {}
    for level in (0.0, scale):
        log = transient_log(folder, level)
        figures = read_figures(log)
        runs[level] = (need(figures, "duty_spread_pp", log), int(need(figures, "spread_periods", log)))
    measured, low, high = measured_spread(runs[0.0], runs[scale], scale)
    if expected <= 0:
        raise CheckError(f"{path}: the estimate's spread is not positive")
    return {
        "device_density_pa_rthz": need(estimate, "noise_device_density_pa_rthz", path),
        "device_share_pct": need(estimate, "noise_device_share_pct", path),
        "estimate_spread_pp": expected,
        "measured_spread_pp": measured,
        "measured_low_pp": low,
        "measured_high_pp": high,
        "spread_quiet_pp": runs[0.0][0],
        "spread_noisy_pp": runs[scale][0],
        "periods": min(runs[0.0][1], runs[scale][1]),
        "ratio": measured / expected,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("density", help="the device's drain current density in A/rtHz, for the deck")
    sizing.add_argument("folder")
    check = commands.add_parser("compare", help="measured and estimated duty spread of the device")
    check.add_argument("folder")
    check.add_argument("--scale", type=float, required=True, help="noise_scale of the run with the source")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "density":
            print(f"{density(arguments.folder):.4g}")
            return 0
        figures = compare(arguments.folder, arguments.scale)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
