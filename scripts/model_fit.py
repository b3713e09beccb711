#!/usr/bin/env python3
"""Parameter file of the real-number model, fitted from the block benches at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_gain  # noqa: E402
import model_params  # noqa: E402

BENCHES = ("compander", "integrator", "window", "output_comparator", "amplifier")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

IREF_A = 0.475e-6
ITUN_A = 570e-9
ITUN_T_K = 300.15
OVER_SLEW_V_S = 1e5

COMPANDER_LOW_A = 0.05e-6
COMPANDER_TOP = 2.5
START_S = 60e-6
FINE_STEP_S = 10e-9
FINE_SPAN_S = 1e-6
COARSE_STEP_S = 50e-9

# input copy levels of the output comparator bench, with the suffix of each figure
DELAY_LEVELS = (
    (0.775e-6, "_m1p6"),
    (1.575e-6, "_m0p8"),
    (2.375e-6, ""),
    (3.175e-6, "_p0p8"),
    (3.975e-6, "_p1p6"),
)

WINDOW_FIGURES = ("iconst_ua", "ibias_ua", "ithmax_ua", "ithmin_ua", "td_high_ns", "td_low_ns")
INTEGRATOR_FIGURES = ("slope_up_ua_us", "slope_down_ua_us")
AMPLIFIER_FIGURES = ("ib0_a",) + tuple(f"{kind}{k}_a" for k in range(1, 6) for kind in ("is", "ic"))
DELAY_FIGURES = tuple(f"td_{edge}{suffix}_ns" for _, suffix in DELAY_LEVELS for edge in ("rise", "fall"))

FIGURES = {
    "compander": (),
    "integrator": INTEGRATOR_FIGURES,
    "window": WINDOW_FIGURES,
    "output_comparator": DELAY_FIGURES,
    "amplifier": AMPLIFIER_FIGURES,
}
# the triangle is settled by 60 us and the bench measures its first period after that, which ends
# before 92 us even at the slowest carrier, so the fit stops the trace at 100 us instead of 160 us
SHORTENED = {"integrator": ("tran 20n 160u 0 10n", "tran 20n 100u 0 10n")}
OUTPUTS = {"compander": ("compander.txt",), "integrator": ("triangle.txt",)}


class FitError(Exception):
    pass


def parse_figures(text, names, origin="<log>"):
    """Values of the named `name = number` lines; a name that is missing, garbled or printed twice with two values fails."""
    figures = {}
    for name in names:
        values = set()
        for line in text.splitlines():
            match = re.match(rf"\s*{re.escape(name)}\s*=(.*)$", line)
            if not match:
                continue
            fields = match.group(1).split()
            try:
                value = float(fields[0]) if len(fields) == 1 else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value):
                raise FitError(f"{origin}: garbled figure: {line.strip()}")
            values.add(value)
        if not values:
            raise FitError(f"{origin}: no figure {name}")
        if len(values) > 1:
            raise FitError(f"{origin}: {name} printed with {len(values)} different values")
        figures[name] = values.pop()
    return figures


def read_wrdata(path, count):
    """Scale and vectors of an ngspice wrdata file of count real vectors, each written beside its own scale column."""
    if not os.path.isfile(path):
        raise FitError(f"no result file {path}")
    if os.path.getsize(path) == 0:
        raise FitError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}")
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise FitError(f"{path}: expected {2 * count} columns and two rows or more, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: value is not finite")
    scale = data[:, 0]
    if any(not np.array_equal(data[:, 2 * k], scale) for k in range(1, count)):
        raise FitError(f"{path}: the vectors have different scales")
    if np.any(np.diff(scale) <= 0):
        raise FitError(f"{path}: scale does not increase")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


def build_deck(bench, title, header, netlist, stdcells):
    """The bench's text with the corner's header and the cells, as signoff builds a block deck."""
    lines = bench.splitlines()
    if not lines or not lines[0].strip():
        raise FitError(f"{title}: the bench has no title line")
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".lib"):
            if len(fields) == 2 and os.path.basename(fields[1].strip("'\"")) == "sg13g2_stdcell.spice":
                deck.append(f".include {stdcells}")
                continue
            raise FitError(f"{title}: unexpected {fields[0]} in the bench: {line.strip()}")
        deck.append(line)
    return "\n".join(deck) + "\n"


def run_bench(name, root, folder, header, netlist, stdcells):
    """Write and run one block deck; returns its log and the wall time in seconds."""
    with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
        bench = handle.read()
    if name in SHORTENED:
        old, new = SHORTENED[name]
        if bench.count(old) != 1:
            raise FitError(f"{name}: the bench no longer holds '{old}' once")
        bench = bench.replace(old, new)
    deck = os.path.join(folder, f"fit_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(build_deck(bench, name, header, netlist, stdcells))
    for output in OUTPUTS.get(name, ()):
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    start = time.monotonic()
    try:
        text = loop_gain.run_ngspice(folder, deck, f"fit_{name}.log")
    except loop_gain.LoopError as error:
        raise FitError(str(error))
    return text, time.monotonic() - start


def compander_table(vtri, vconst, itri, iconst, itri_top, itri_need):
    """u and itri/iconst over the monotonic part of the sweep, from 0.05 uA to the first point at or above itri_top."""
    u = vtri - vconst
    ratio = itri / iconst
    start = np.nonzero(itri >= COMPANDER_LOW_A)[0]
    if start.size == 0:
        raise FitError(f"the compander sweep never reaches {COMPANDER_LOW_A:.3g} A")
    stop = start[0]
    while stop + 1 < len(u) and itri[stop] < itri_top and u[stop + 1] > u[stop] and ratio[stop + 1] > ratio[stop]:
        stop += 1
    if itri[stop] < itri_need:
        raise FitError(f"the compander is monotonic only to {itri[stop]:.3g} A, short of {itri_need:.3g} A")
    if np.any(iconst[start[0]:stop + 1] <= 0):
        raise FitError("iconst of the compander bench is not positive")
    return u[start[0]:stop + 1].copy(), ratio[start[0]:stop + 1].copy()


def inverse_compander(table_u, table_ratio, ratio):
    """u for each ratio, ln(ratio) linear in u between rows and along the end segments beyond them."""
    ratio = np.asarray(ratio, dtype=float)
    if np.any(ratio <= 0):
        raise FitError("a current ratio is not positive, so it has no u")
    level = np.log(table_ratio)
    target = np.log(ratio)
    u = np.interp(target, level, table_u)
    below, above = target < level[0], target > level[-1]
    u[below] = table_u[0] + (target[below] - level[0]) * (table_u[1] - table_u[0]) / (level[1] - level[0])
    u[above] = table_u[-1] + (target[above] - level[-1]) * (table_u[-1] - table_u[-2]) / (level[-1] - level[-2])
    return u


def crossings(time_s, signal, level):
    """Rising and falling times at which signal crosses level, interpolated between samples."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time_s[index] + fraction * (time_s[index + 1] - time_s[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def last_period(rising, falling, start):
    """Rising edge, falling edge and next rising edge of the last whole period that starts after start."""
    rising = rising[rising >= start]
    if len(rising) < 2:
        raise FitError(f"no whole carrier period starts after {start:.3g} s")
    first, last = rising[-2], rising[-1]
    between = falling[(falling > first) & (falling < last)]
    if len(between) != 1:
        raise FitError(f"{len(between)} falling slope edges between the rising edges at {first:.6g} s "
                       f"and {last:.6g} s")
    return first, between[0], last


def ramp_times(duration):
    """Sample times of a ramp: fine steps over its first microsecond, then about 50 ns to its end."""
    if duration <= FINE_SPAN_S:
        count = max(1, math.ceil(duration / FINE_STEP_S - 1e-9))
        return np.linspace(0, duration, count + 1)
    fine = np.arange(round(FINE_SPAN_S / FINE_STEP_S) + 1) * FINE_STEP_S
    count = max(1, math.ceil((duration - FINE_SPAN_S) / COARSE_STEP_S - 1e-9))
    return np.concatenate([fine, np.linspace(FINE_SPAN_S, duration, count + 1)[1:]])


def ramps(time_s, itri, slope, vdd, start=START_S):
    """Carrier period and both ramps of itri, (tau, itri) from each slope edge of the last whole period after start."""
    rising, falling = crossings(time_s, slope, vdd / 2)
    first, middle, last = last_period(rising, falling, start)
    result = {"period_s": last - first}
    for name, edge, end in (("ramp_up", first, middle), ("ramp_down", middle, last)):
        tau = ramp_times(end - edge)
        result[name] = (tau, np.interp(edge + tau, time_s, itri))
    result["edges_s"] = (first, middle, last)
    return result


def amplifier_table(figures):
    """iin and iin_copy - ibias of the amplifier bench, in order of iin."""
    iin = np.array([figures[f"is{k}_a"] for k in range(1, 6)])
    copy = np.array([figures[f"ic{k}_a"] for k in range(1, 6)]) - figures["ib0_a"]
    order = np.argsort(iin)
    if np.any(np.diff(iin[order]) <= 0):
        raise FitError("two amplifier input levels are equal")
    return iin[order], copy[order]


def delay_tables(figures):
    """td_rise and td_fall in seconds against the input copy level in amperes."""
    levels = np.array([level for level, _ in DELAY_LEVELS])
    tables = {}
    for edge in ("rise", "fall"):
        delay = np.array([figures[f"td_{edge}{suffix}_ns"] for _, suffix in DELAY_LEVELS]) * 1e-9
        if np.any(delay <= 0):
            raise FitError(f"a td_{edge} of the output comparator bench is not positive")
        tables[f"td_{edge}"] = (levels, delay)
    return tables


def measured_scalars(figures, period_s):
    scalars = {
        "iconst_a": figures["iconst_ua"] * 1e-6,
        "ibias_a": figures["ibias_ua"] * 1e-6,
        "ithmax_a": figures["ithmax_ua"] * 1e-6,
        "ithmin_a": figures["ithmin_ua"] * 1e-6,
        "td_high_s": figures["td_high_ns"] * 1e-9,
        "td_low_s": figures["td_low_ns"] * 1e-9,
        "period_s": period_s,
        "slope_up_a_s": figures["slope_up_ua_us"],
        "slope_down_a_s": figures["slope_down_ua_us"],
    }
    for name, value in scalars.items():
        if value <= 0:
            raise FitError(f"{name} is {value:.6g}, not positive")
    scalars["over_trip_a"] = 2 * scalars["ithmax_a"]
    return scalars


def parameters(figures, folder, vdd, temp):
    """Scalars and tables of the parameter file from the bench figures and the two result files in folder;
    also returns the slope edges that bound the ramps."""
    scalars = {
        "vdd_v": vdd,
        "temp_c": temp,
        "iref_a": IREF_A,
        "itun_a": ITUN_A * (temp + 273.15) / ITUN_T_K,
        "over_slew_v_s": OVER_SLEW_V_S,
        "release_a": 0.5 * IREF_A,
    }

    _, (vtri, vconst, itri, iconst) = read_wrdata(os.path.join(folder, "compander.txt"), 4)
    ithmax = figures["ithmax_ua"] * 1e-6
    compander = compander_table(vtri, vconst, itri, iconst, COMPANDER_TOP * ithmax, 2 * ithmax)

    time_s, (itri_trace, slope) = read_wrdata(os.path.join(folder, "triangle.txt"), 2)
    triangle = ramps(time_s, itri_trace, slope, vdd)
    scalars.update(measured_scalars(figures, triangle["period_s"]))

    tables = {"compander": compander}
    for name in ("ramp_up", "ramp_down"):
        tau, current = triangle[name]
        tables[name] = (tau, inverse_compander(*compander, current / scalars["iconst_a"]))
    tables["amplifier"] = amplifier_table(figures)
    tables.update(delay_tables(figures))
    return scalars, tables, triangle["edges_s"]


def fit(out_path, folder, root, corner, vdd, temp, header, netlist, stdcells):
    """Run the block benches and write the parameter file; returns the figures read, the scalars written and
    each bench's wall time."""
    figures, seconds = {}, {}
    for name in BENCHES:
        text, seconds[name] = run_bench(name, root, folder, header, netlist, stdcells)
        figures.update(parse_figures(text, FIGURES[name], f"fit_{name}.log"))

    scalars, tables, (first, middle, last) = parameters(figures, folder, vdd, temp)
    comment = (
        f"generated by scripts/model_fit.py at corner {corner} ({vdd:g} V, {temp:g} C)",
        f"from the block benches {', '.join(BENCHES)}",
        f"ramps from the slope edges at {first * 1e6:.4f}, {middle * 1e6:.4f} and {last * 1e6:.4f} us "
        "of the integrator trace",
    )
    try:
        model_params.write(out_path, scalars, tables, comment)
    except model_params.ParamError as error:
        raise FitError(f"parameter set refused: {error}")
    return figures, scalars, seconds


def fit_corner(out, environment=None):
    """The fit at the corner that signoff's environment names; out is relative to $SIGNOFF_DIR."""
    environment = os.environ if environment is None else environment
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "PDK_ROOT"):
        if not environment.get(key):
            raise FitError(f"{key} is not set")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise FitError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    stdcells = os.path.join(environment["PDK_ROOT"], STDCELLS)
    if not os.path.isfile(stdcells):
        raise FitError(f"no standard cells at {stdcells}")
    folder = environment["SIGNOFF_DIR"]
    return fit(os.path.join(folder, out), folder, os.getcwd(), environment["SIGNOFF_CORNER"], vdd, temp,
               environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], stdcells)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="parameter file to write, in $SIGNOFF_DIR unless absolute")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        _, scalars, seconds = fit_corner(arguments.out)
    except (FitError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in seconds.items():
        print(f"ran {name} in {value:.1f} s")
    print(f"wrote {arguments.out} in {time.monotonic() - start:.1f} s")
    print(f"period_us = {scalars['period_s'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
