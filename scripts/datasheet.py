#!/usr/bin/env python3
"""Tables and plots of the datasheet, from the run folders of its sweeps and of a whole signoff run.

Usage: python3 scripts/datasheet.py SWEEPS RUN DOC

SWEEPS is the folder of the datasheet's make targets (build/datasheet), RUN the
folder of a whole `signoff run signoff/pdm.toml` (build/signoff/pdm) and DOC the
documents' folder. The script writes its plots into DOC/plots and replaces each
generated table of DOC/datasheet.rst, between the comment lines
".. generated NAME" and ".. end generated", so those tables are generated
files and must not be edited by hand.
"""

import csv
import decimal
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORNERS = ("ss_cold", "tt", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CARRIER_KHZ = (75.0, 125.0)
DUTY_MOVE_PP = 0.5


class DatasheetError(Exception):
    pass


def read_figures(path, empty=False):
    """The 'name = number' lines that a bench echoed into its run.log; none is an error unless empty."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no run log {path}")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: unreadable figure line: {line.strip()}")
    if not figures and not empty:
        raise DatasheetError(f"{path}: no figures")
    return figures


def run_figures(folder):
    """Figures of one run: its deck's run.log, and the post script's post.log where it has one."""
    post = os.path.join(folder, "post.log")
    if not os.path.exists(post):
        return read_figures(os.path.join(folder, "run.log"))
    figures = read_figures(os.path.join(folder, "run.log"), empty=True)
    figures.update(read_figures(post))
    return figures


def sweep(folder, bench, parameter):
    """{corner: [(value, figures), ...]} in rising value, from folder/spec/BENCH/CORNER_PARAMETER_VALUE."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise DatasheetError(f"no run folders in {base}")
    points = {corner: [] for corner in CORNERS}
    for name in sorted(os.listdir(base)):
        for corner in CORNERS:
            prefix = f"{corner}_{parameter}_"
            if name.startswith(prefix):
                try:
                    value = float(name[len(prefix):])
                except ValueError:
                    raise DatasheetError(f"{base}/{name}: unreadable {parameter}")
                points[corner].append((value, run_figures(os.path.join(base, name))))
    for corner, found in points.items():
        if not found:
            raise DatasheetError(f"{base}: no runs at {corner}")
        found.sort(key=lambda point: point[0])
    return points


def nominal(run, bench="zero"):
    """{corner: figures} of a bench in a whole signoff run."""
    return {corner: run_figures(os.path.join(run, "spec", bench, corner)) for corner in CORNERS}


def crossing(values, figures, level):
    """Parameter value at which the figure first passes level, by linear interpolation; None if it never does."""
    values, figures = np.asarray(values, float), np.asarray(figures, float)
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise DatasheetError("a crossing needs two or more rising parameter values")
    above = figures >= level
    for index in range(values.size - 1):
        if above[index] != above[index + 1]:
            low, high = figures[index], figures[index + 1]
            return values[index] + (level - low) * (values[index + 1] - values[index]) / (high - low)
    return None


def itun_window(points, limits=CARRIER_KHZ):
    """Lowest and highest itun scale for which the carrier stays inside limits at every corner.

    The carrier rises with itun, and each corner's carrier is interpolated
    linearly against the scale. Returns
    (lowest, lowest_reached, highest, highest_reached); a side whose limit no
    corner crosses inside the swept range is the range's end, with reached False,
    so the result never claims more than was run.
    """
    lowest, highest = (-math.inf, False), (math.inf, False)
    for corner, found in points.items():
        scales = [value for value, _ in found]
        carrier = [figures["carrier_khz"] for _, figures in found]
        if not limits[0] <= np.interp(1.0, scales, carrier) <= limits[1]:
            raise DatasheetError(f"{corner}: the carrier is outside its limits at the nominal itun")
        low = crossing(scales, carrier, limits[0])
        high = crossing(scales, carrier, limits[1])
        lowest = max(lowest, (low, True) if low is not None else (scales[0], False))
        highest = min(highest, (high, True) if high is not None else (scales[-1], False))
    return lowest[0], lowest[1], highest[0], highest[1]


def least_source(points, reference, move_pp=DUTY_MOVE_PP):
    """Least swept source impedance for which the zero-input duty moves by less than move_pp at every corner.

    reference is the impedance taken as an ideal source. Returns the least
    passing impedance of the sweep and, for each corner, the duty move at each
    impedance.
    """
    moves = {}
    for corner, found in points.items():
        duty = {value: figures["duty_pct"] for value, figures in found}
        if reference not in duty:
            raise DatasheetError(f"{corner}: no run at the reference impedance {reference:g}")
        moves[corner] = {value: duty[value] - duty[reference] for value in duty}
    common = set.intersection(*(set(move) for move in moves.values()))
    passing = sorted(value for value in common - {reference}
                     if all(abs(moves[corner][value]) < move_pp for corner in moves))
    if not passing:
        raise DatasheetError("no swept source impedance keeps the duty move below the limit")
    least = passing[0]
    for value in sorted(common - {reference}):
        if value > least and value not in passing:
            raise DatasheetError(f"the duty move is not monotonic in the source impedance near {value:g}")
    return least, moves


WRITTEN = "\n.. written by scripts/datasheet.py from the run folders (make datasheet)\n\n"


def replace_generated(text, name, table):
    """Replace the block between '.. generated NAME' and '.. end generated'."""
    pattern = re.compile(rf"(^\.\. generated {re.escape(name)}\n)(.*?)(^\.\. end generated\n)", re.S | re.M)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"the datasheet has no single generated block named {name}")
    return pattern.sub(lambda match: match.group(1) + WRITTEN + table + "\n" + match.group(3), text)


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


DECIMALS = {"%": 2, "kHz": 1, "uA": 1, "us": 1, "deg": 1, "dB": 1, "mV": 1, "ns": 1, "V": 3, "pp": 3,
            "ratio": 3, "nA": 2, "flag": 0, "periods": 0}


def number(value, unit):
    if unit not in DECIMALS:
        raise DatasheetError(f"no format for the unit {unit}")
    # half up from the printed digits, as the figure reads in the run's table
    step = decimal.Decimal(1).scaleb(-DECIMALS[unit])
    text = str(decimal.Decimal(repr(float(value))).quantize(step, rounding=decimal.ROUND_HALF_UP))
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


def rows_of(*configs):
    """{row: spec entry} in the order of the configurations, included files first."""
    rows = {}
    for path in configs:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        if "include" in config:
            rows.update(rows_of(os.path.join(ROOT, config["include"])))
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a run's spec/values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable value {line['value']!r} of {line['row']}")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    if spec.get("samples"):
        text += f" ({spec.get('statistic', 'every sample')})"
    return text + (" (stretch)" if spec.get("stretch") else "")


def characteristics(values, rows, view):
    """Table rows: name, about, limit, min, typ, max, unit, bench and view, over the corners."""
    table = []
    for name, spec in rows.items():
        if name not in values:
            raise DatasheetError(f"row {name} has no value in the run")
        found = values[name]
        unit = found[0][2]
        corners = {where: value for where, value, _, _ in found if where in CORNERS}
        others = [value for where, value, _, _ in found if where not in CORNERS]
        if corners:
            spread = list(corners.values())
            typical = corners.get("tt")
        else:
            spread = others
            typical = others[0] if len(others) == 1 else None
        bench = spec["figure"].split(".")[0]
        low, high = ("", "") if len(spread) == 1 else (number(min(spread), unit), number(max(spread), unit))
        table.append([name, spec.get("about", ""), limit_text(spec), low,
                      "" if typical is None else number(typical, unit), high, unit,
                      bench, view(bench, found[0][3])])
    return table


def corner_columns(points, key, unit):
    """One cell a corner, for every parameter value of a sweep."""
    values = sorted({value for found in points.values() for value, _ in found})
    rows = []
    for value in values:
        cells = []
        for corner in CORNERS:
            match = [figures for swept, figures in points[corner] if swept == value]
            cells.append(number(match[0][key], unit) if match and key in match[0] else "no result")
        rows.append((value, cells))
    return rows


def merged(*sweeps):
    """Sweeps of one parameter (and nominal points) joined per corner, rising in value."""
    joined = {corner: [] for corner in CORNERS}
    for points in sweeps:
        for corner in CORNERS:
            joined[corner] += points[corner]
    for corner in CORNERS:
        joined[corner].sort(key=lambda point: point[0])
    return joined


def bias_tables(folder, run):
    """Carrier, zero-input duty and supply current with iref and itun moved at each corner."""
    base = nominal(run)
    at_one = {corner: [(1.0, base[corner])] for corner in CORNERS}
    iref = merged(sweep(os.path.join(folder, "iref"), "zero", "iref_scale"), at_one)
    itun = merged(sweep(os.path.join(folder, "itun"), "zero", "itun_scale"), at_one)
    tables = {}
    for name, points in (("iref", iref), ("itun", itun)):
        header = [f"{name} change"] + [f"{quantity}, {corner}" for quantity in ("carrier (kHz)", "duty (%)", "current (uA)")
                                       for corner in CORNERS]
        rows = []
        carrier = dict(corner_columns(points, "carrier_khz", "kHz"))
        duty = dict(corner_columns(points, "duty_pct", "%"))
        current = dict(corner_columns(points, "idd_ua", "uA"))
        for value in carrier:
            rows.append([f"{100 * (value - 1):+.0f}%" if value != 1 else "nominal"]
                        + carrier[value] + duty[value] + current[value])
        tables[name] = list_table(f"{name} moved, zero bench", header, rows)
    return tables, itun


def source_tables(folder, reference=1e12):
    points = merged(sweep(os.path.join(folder, "source"), "zero", "rsource"),
                    sweep(os.path.join(folder, "source_least"), "zero", "rsource"))
    least, moves = least_source(points, reference)
    rows = []
    for value in sorted(moves["tt"], reverse=True):
        label = "ideal (1 TOhm)" if value == reference else f"{value / 1e6:g} MOhm"
        rows.append([label] + [f"{moves[corner][value]:+.2f}" for corner in CORNERS])
    header = ["source impedance"] + [f"duty move, {corner} (pp)" for corner in CORNERS]
    node = [[corner, number(dict(points[corner])[reference]["iin_v"], "V")] for corner in CORNERS]
    steps = sweep(os.path.join(folder, "source_least"), "steps", "rsource")
    step_rows = []
    for label, key, unit in (("duty at -1.6 uA (%), at most 15", "duty_negative_pct", "%"),
                             ("duty at +1.6 uA (%), at least 85", "duty_positive_pct", "%"),
                             ("periods without a pulse, 0", "missing_pulses", "periods")):
        cells = []
        for corner in CORNERS:
            found = dict(steps[corner])
            if least not in found:
                raise DatasheetError(f"{corner}: no steps run at the least source impedance {least:g}")
            cells.append(number(found[least][key], unit))
        step_rows.append([label] + cells)
    return {"source": list_table("Zero-input duty against the source impedance to vss, zero bench", header, rows),
            "source_steps": list_table(f"Step rows with a {least / 1e6:g} MOhm source, steps bench",
                                       ["row"] + list(CORNERS), step_rows),
            "summing_node": list_table("Summing node voltage at zero input, zero bench, ideal source",
                                       ["corner", "iin (V)"], node)}, least


def swept_table(points, parameter, unit, title):
    header = [parameter] + [f"{quantity}, {corner}" for quantity in ("carrier (kHz)", "duty (%)", "current (uA)")
                            for corner in CORNERS]
    carrier = corner_columns(points, "carrier_khz", "kHz")
    duty = dict(corner_columns(points, "duty_pct", "%"))
    current = dict(corner_columns(points, "idd_ua", "uA"))
    rows = [[f"{value:g} {unit}".strip()] + cells + duty[value] + current[value] for value, cells in carrier]
    return list_table(title, header, rows)


def transfer_table(points, model=None):
    header = ["input (uA)"] + [f"duty, {corner} (%)" for corner in CORNERS] + [f"iin, {corner} (V)" for corner in CORNERS]
    duty = corner_columns(points, "duty_pct", "%")
    node = dict(corner_columns(points, "iin_v", "V"))
    rows = [[f"{value * 1e6:+.1f}"] + cells + node[value] for value, cells in duty]
    return list_table("Duty against a static input, zero bench", header, rows)


def curves(axis, points, key, labels):
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        values = [value for value, figures in points[corner] if key in figures]
        figures = [figures[key] for _, figures in points[corner] if key in figures]
        axis.plot(values, figures, "o-", color=colour, markersize=3, label=labels[corner])


def against(points, label, labels, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    curves(axes[0], points, "carrier_khz", labels)
    curves(axes[1], points, "duty_pct", labels)
    axes[0].axhline(CARRIER_KHZ[0], color="gray", linestyle=":", linewidth=0.8)
    axes[0].axhline(CARRIER_KHZ[1], color="gray", linestyle=":", linewidth=0.8)
    axes[1].axhline(48, color="gray", linestyle=":", linewidth=0.8)
    axes[1].axhline(52, color="gray", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel("carrier (kHz)")
    axes[1].set_ylabel("zero-input duty (%)")
    for axis in axes:
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


NOISE_TERMS = (("reversal_top", "top reversal, sampled"), ("crossing_down", "falling crossing, sampled"),
               ("crossing_up", "rising crossing, sampled"), ("reversal_bottom", "bottom reversal, sampled"),
               ("capacitor", "capacitor, both legs"), ("copies", "Itri copies, in band"),
               ("ratio_group", "ratio group, in band"), ("amplifier", "input amplifier, in band"))


def share(percent):
    return f"{percent:.1f}" if percent >= 1 else f"{percent:.2f}"


def noise_table(model):
    rows = []
    for key, label in NOISE_TERMS:
        rows.append([label] + [f"{model[corner][f'noise_{key}_pa_rthz']:.1f} ({share(model[corner][f'noise_{key}_share_pct'])}%)"
                               for corner in CORNERS])
    rows.append(["total"] + [f"{model[corner]['noise_total_pa_rthz']:.1f}" for corner in CORNERS])
    rows.append(["in 100 Hz to 8 kHz (nA rms)"] + [f"{model[corner]['noise_total_na_rms']:.2f}" for corner in CORNERS])
    rows.append(["dynamic range, analytic (dB)"] + [f"{model[corner]['dr_analytic_db']:.1f}" for corner in CORNERS])
    rows.append(["dynamic range, spectrum of the model's pulse train (dB)"]
                + [f"{model[corner]['dr_db']:.1f}" for corner in CORNERS])
    header = ["term"] + [f"{corner} (pA/rtHz, share)" for corner in CORNERS]
    return list_table("Input-referred noise, model bench", header, rows)


MODEL_FIGURES = (("zero-input duty (%)", "model_duty_zero_pct", "transistor_duty_zero_pct", "%"),
                 ("carrier (kHz)", "model_carrier_khz", "transistor_carrier_khz", "kHz"),
                 ("duty at -1.6 uA (%)", "model_duty_negative_pct", "transistor_duty_negative_pct", "%"),
                 ("duty at +1.6 uA (%)", "model_duty_positive_pct", "transistor_duty_positive_pct", "%"),
                 ("gain (%/uA)", "model_gain_pct_ua", "transistor_gain_pct_ua", "%"))


def model_table(model):
    rows = [[label] + [f"{number(model[corner][ours], unit)} / {number(model[corner][theirs], unit)}" for corner in CORNERS]
            for label, ours, theirs, unit in MODEL_FIGURES]
    rows.append(["h2, h3, h5 of the model (% of duty)"]
                + [", ".join(f"{model[corner][f'model_duty_h{n}_pct']:.3f}" for n in (2, 3, 5)) for corner in CORNERS])
    header = ["figure, model / transistors"] + list(CORNERS)
    return list_table("Model against transistors, model bench", header, rows)


# the loop benches probe devices by name, so they run the integrator's schematic
SCHEMATIC_ONLY = ("compander", "window", "output_comparator", "amplifier", "amplifier_loop", "follower_loop")


def view(bench, netlist):
    if bench == "model":
        return "model"
    if netlist == "layout":
        return "extracted core, analog configuration"
    if netlist != "schematic":
        raise DatasheetError(f"unknown netlist {netlist} of bench {bench}")
    return "schematic" if bench in SCHEMATIC_ONLY else "schematic blocks, extracted core"


def characteristics_table(run):
    rows = rows_of(os.path.join(ROOT, "signoff", "pdm.toml"))
    table = characteristics(read_values(os.path.join(run, "spec", "values.csv")), rows, view)
    integrator = os.path.join(os.path.dirname(os.path.normpath(run)), "integrator", "spec", "values.csv")
    table += characteristics(read_values(integrator), rows_of(os.path.join(ROOT, "signoff", "integrator.toml")), view)
    header = ["row", "condition", "limit", "min", "typ", "max", "unit", "bench", "view"]
    return list_table("Electrical characteristics", header, table, widths=(10, 30, 10, 6, 6, 6, 5, 9, 12))


def itun_table(itun):
    lowest, low_reached, highest, high_reached = itun_window(itun)
    def side(scale, reached):
        change = f"{100 * (scale - 1):+.1f}%"
        return change if reached else f"beyond {change}, the end of the sweep"
    error = min(1 - lowest, highest - 1)
    rows = [["lowest itun, the carrier at 75 kHz", side(lowest, low_reached)],
            ["highest itun, the carrier at 125 kHz", side(highest, high_reached)],
            ["largest error either way", f"{100 * error:.1f}%" + ("" if low_reached or high_reached else " or more")]]
    return list_table("itun error that keeps the carrier inside 75 to 125 kHz at every corner, "
                      "interpolated in the itun sweep", ["case", "itun change"], rows)


def generate(sweeps, run, doc):
    tables = {"characteristics": characteristics_table(run)}
    model = {corner: read_figures(os.path.join(run, "spec", "model", corner, "command.log")) for corner in CORNERS}
    tables["noise"] = noise_table(model)
    tables["model"] = model_table(model)

    bias, itun = bias_tables(sweeps, run)
    tables["bias_iref"], tables["bias_itun"] = bias["iref"], bias["itun"]
    tables["itun_window"] = itun_table(itun)
    edge = sweep(os.path.join(sweeps, "itun_edge"), "zero", "itun_scale")
    tables["itun_edge"] = swept_table(edge, "itun scale", "", "Zero bench at the lowest itun")

    source, least = source_tables(sweeps)
    tables.update(source)

    plots = os.path.join(doc, "plots")
    os.makedirs(plots, exist_ok=True)
    supply = sweep(os.path.join(sweeps, "supply"), "zero", "vdd")
    tables["supply"] = swept_table(supply, "supply", "V", "Carrier, zero-input duty and supply current against the supply, zero bench")
    against(supply, "supply (V)", {"ss_cold": "ss, 0 C", "tt": "tt, 27 C", "ff_hot": "ff, 70 C"},
            os.path.join(plots, "supply.png"), "Zero bench against the supply, extracted core")
    temperature = sweep(os.path.join(sweeps, "temperature"), "zero", "temp")
    tables["temperature"] = swept_table(temperature, "temperature", "C",
                                        "Carrier, zero-input duty and supply current against temperature, zero bench")
    against(temperature, "temperature (C)", {"ss_cold": "ss, 1.0 V", "tt": "tt, 1.2 V", "ff_hot": "ff, 1.32 V"},
            os.path.join(plots, "temperature.png"), "Zero bench against temperature, extracted core")

    transfer = merged(sweep(os.path.join(sweeps, "transfer"), "zero", "input_dc"),
                      {corner: [(0.0, figures)] for corner, figures in nominal(run).items()})
    tables["transfer"] = transfer_table(transfer)
    curves = model_curves(os.path.join(sweeps, "model"))
    tables["thd_amplitude"] = thd_table(curves)
    model_plots(curves, transfer, plots)

    tables.update(startup_tables(sweeps, run))
    startup_plot(sweeps, os.path.join(plots, "startup_slow.png"))
    tables["overload"] = overload_table(sweeps)

    path = os.path.join(doc, "datasheet.rst")
    with open(path) as handle:
        text = handle.read()
    for name, table in tables.items():
        text = replace_generated(text, name, table)
    with open(path, "w") as handle:
        handle.write(text)
    return least


def read_csv(path, columns):
    """Rows of a CSV file as dicts, which must have the given columns."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or ())
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def model_curves(folder):
    """{corner: (thd rows, spectrum rows, duty rows)} of the model's sweeps."""
    curves = {}
    for corner in CORNERS:
        base = os.path.join(folder, corner)
        curves[corner] = (read_csv(os.path.join(base, "thd.csv"),
                                   ("amplitude_uapp", "thd_pct", "h2_pct", "h3_pct", "h5_pct", "missing_pulses", "extra_pulses")),
                          read_csv(os.path.join(base, "spectrum.csv"), ("frequency_hz", "level_db")),
                          read_csv(os.path.join(base, "duty.csv"), ("input_ua", "duty_pct", "pdm")))
    return curves


def thd_table(curves):
    amplitudes = [row["amplitude_uapp"] for row in curves["tt"][0]]
    rows = []
    for index, amplitude in enumerate(amplitudes):
        cells = [f"{float(amplitude):g}"]
        for corner in CORNERS:
            row = curves[corner][0][index]
            if row["amplitude_uapp"] != amplitude:
                raise DatasheetError(f"{corner}: the THD sweep has other amplitudes")
            lost, extra = int(row["missing_pulses"]), int(row["extra_pulses"])
            text = (f"{float(row['thd_pct']):.3f} ({float(row['h2_pct']):.3f}, {float(row['h3_pct']):.3f}, "
                    f"{float(row['h5_pct']):.3f})")
            if lost or extra:
                text += f", {lost} lost and {extra} extra pulses, not a valid per-period figure"
            cells.append(text)
        rows.append(cells)
    header = ["amplitude (uApp)"] + [f"THD (h2, h3, h5), {corner} (%)" for corner in CORNERS]
    return list_table("THD of a 1 kHz tone against its amplitude, model", header, rows)


def model_plots(curves, transfer, plots):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colours = dict(zip(CORNERS, ("tab:blue", "tab:green", "tab:red")))

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        line = [(float(row["input_ua"]), float(row["duty_pct"])) for row in curves[corner][2] if row["duty_pct"]]
        axis.plot(*zip(*line), "-", color=colours[corner], linewidth=1, label=f"{corner}, model")
        points = [(value * 1e6, figures["duty_pct"]) for value, figures in transfer[corner] if "duty_pct" in figures]
        axis.plot(*zip(*points), "o", color=colours[corner], markersize=4, fillstyle="none",
                  label=f"{corner}, transistors")
    axis.set_xlabel("static input (uA)")
    axis.set_ylabel("duty (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Duty against input; transistors: zero bench, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(plots, "transfer.png"))
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        valid = [int(row["missing_pulses"]) == 0 and int(row["extra_pulses"]) == 0 for row in curves[corner][0]]
        points = [(float(row["amplitude_uapp"]), float(row["thd_pct"])) for row in curves[corner][0]]
        axis.semilogy(*zip(*[point for point, good in zip(points, valid) if good]), "o-", color=colours[corner],
                      markersize=3, label=corner)
        flagged = [point for point, good in zip(points, valid) if not good]
        if flagged:
            axis.semilogy(*zip(*flagged), "x", color=colours[corner], markersize=6)
    axis.axhline(3, color="gray", linestyle=":", linewidth=0.8)
    axis.axhline(1, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("1 kHz tone amplitude (uApp)")
    axis.set_ylabel("THD (%)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title("THD against amplitude, model (x: run with lost or extra pulses)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(plots, "thd_amplitude.png"))
    plt.close(figure)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    frequency = np.array([float(row["frequency_hz"]) for row in curves["tt"][1]])
    level = np.array([float(row["level_db"]) for row in curves["tt"][1]])
    audio = frequency <= 20e3
    axes[0].plot(frequency[audio] / 1e3, level[audio], linewidth=0.7)
    axes[0].set_xlabel("frequency (kHz)")
    axes[0].set_ylim(-140, 10)
    axes[1].plot(frequency / 1e3, level, linewidth=0.5)
    axes[1].set_xlabel("frequency (kHz)")
    axes[1].set_ylim(-140, 10)
    for axis in axes:
        axis.set_ylabel("relative to the tone (dB)")
        axis.grid(alpha=0.3)
    figure.suptitle("Spectrum of pdm, 1 kHz at 3.2 uApp, model, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(plots, "spectrum_tt.png"))
    plt.close(figure)


def corner_table(title, figures, lines):
    """One row a figure, one column a corner; lines are (label, key, unit)."""
    rows = [[label] + [number(figures[corner][key], unit) for corner in CORNERS] for label, key, unit in lines]
    return list_table(title, ["figure"] + list(CORNERS), rows)


def startup_tables(sweeps, run):
    fast = nominal(run, "startup")
    slow = {corner: run_figures(os.path.join(sweeps, "startup_slow", "spec", "startup_slow", corner)) for corner in CORNERS}
    fast_lines = (("supply at the first rising slope edge (V)", "vdd_first_v", "V"),
                  ("highest pdm before the first rising slope edge (V)", "early_pdm_v", "V"),
                  ("two whole carrier periods after the end of the ramp (us)", "start_cold_us", "us"))
    slow_lines = (("first rising slope edge (us)", "first_us", "us"),
                  ("supply there (V)", "vdd_first_v", "V"),
                  ("highest pdm before it (V)", "early_pdm_v", "V"),
                  ("pdm first above half the supply (us)", "pdm_rise_us", "us"),
                  ("supply there (V)", "vdd_pdm_rise_v", "V"),
                  ("first reversal at the top (us)", "reversal_us", "us"),
                  ("supply there (V)", "vdd_reversal_v", "V"),
                  ("time pdm is high before it, from 0.1 V of supply (us)", "pdm_high_us", "us"),
                  ("third rising slope edge (us)", "third_us", "us"),
                  ("supply there (V)", "vdd_third_v", "V"),
                  ("carrier at the end of the run (kHz)", "carrier_end_khz", "kHz"),
                  ("zero-input duty at the end of the run (%)", "duty_end_pct", "%"))
    return {"startup_fast": corner_table("Cold start on the 10 us ramp, startup bench of the signoff run", fast, fast_lines),
            "startup_slow": corner_table("Cold start with the supply, iref and itun rising together over 1 ms, "
                                         "startup_slow bench", slow, slow_lines)}


def overload_table(sweeps):
    figures = {corner: run_figures(os.path.join(sweeps, "overload", "spec", "overload", corner)) for corner in CORNERS}
    lines = [("zero-input duty before the overloads (%)", "zero_duty_pct", "%")]
    for name, sign in (("positive", "+"), ("negative", "-")):
        lines += [(f"duty during {sign}4 uA (%)", f"{name}_duty_pct", "%"),
                  (f"periods without a pulse during {sign}4 uA", f"{name}_missing_pulses", "periods"),
                  (f"whole periods in {sign}4 uA", f"{name}_periods", "periods"),
                  (f"recovery after {sign}4 uA (us)", f"{name}_recovery_us", "us")]
    return corner_table("Overload of twice the full-scale peak and recovery, overload bench", figures, lines)


def startup_plot(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import pwm
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), dpi=100, sharex=True)
    for axis, corner in zip(axes, CORNERS):
        trace = os.path.join(sweeps, "startup_slow", "spec", "startup_slow", corner, "startup_slow.txt")
        try:
            time, (slope, vdd, pdm) = pwm.read_wrdata(trace, 3)
        except pwm.MeasurementError as error:
            raise DatasheetError(str(error))
        step = max(1, time.size // 20000)
        axis.plot(time[::step] * 1e6, vdd[::step], color="gray", linewidth=0.8, label="vdd")
        axis.plot(time[::step] * 1e6, slope[::step], color="tab:orange", linewidth=0.5, label="slope")
        axis.plot(time[::step] * 1e6, pdm[::step], color="tab:blue", linewidth=0.7, label="pdm")
        axis.set_ylabel(f"{corner} (V)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="upper left")
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("Supply, iref and itun rising over 1 ms, startup_slow bench, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        generate(*argv)
    except (DatasheetError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
