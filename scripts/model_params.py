"""Parameter files of the real-number model: read, check and write.

A line is `name value` (a scalar) or `name x y` (a row of a table); `#` starts a
comment. Values are SI. The model itself reads the same format in SystemVerilog.
"""

import math

import numpy as np

SCALARS = (
    "vdd_v", "temp_c", "iref_a", "itun_a", "iconst_a", "ibias_a", "ithmax_a", "ithmin_a",
    "td_high_s", "td_low_s", "over_trip_a", "over_slew_v_s", "release_a", "period_s",
    "slope_up_a_s", "slope_down_a_s",
)
TABLES = ("compander", "ramp_up", "ramp_down", "amplifier", "td_rise", "td_fall")


class ParamError(Exception):
    pass


def parse(text, origin="<text>"):
    """Scalars and tables of a parameter file's text, checked against the lists above."""
    scalars, rows = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{origin}:{number}"
        name, values = fields[0], fields[1:]
        if len(values) not in (1, 2):
            raise ParamError(f"{where}: expected 'name value' or 'name x y', got {len(fields)} fields")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ParamError(f"{where}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in numbers):
            raise ParamError(f"{where}: value is not finite")
        if len(numbers) == 1:
            if name not in SCALARS:
                raise ParamError(f"{where}: unknown scalar {name}")
            if name in scalars:
                raise ParamError(f"{where}: {name} given twice")
            scalars[name] = numbers[0]
        else:
            if name not in TABLES:
                raise ParamError(f"{where}: unknown table {name}")
            table = rows.setdefault(name, [])
            if table and numbers[0] <= table[-1][0]:
                raise ParamError(f"{where}: x of {name} does not increase")
            table.append(numbers)
    missing = [name for name in SCALARS if name not in scalars]
    missing += [name for name in TABLES if len(rows.get(name, [])) < 2]
    if missing:
        raise ParamError(f"{origin}: missing or too short: {', '.join(missing)}")
    tables = {name: (np.array([row[0] for row in table]), np.array([row[1] for row in table]))
              for name, table in rows.items()}

    # the model works in u through the inverse expander, and scales by these three
    ratio = tables["compander"][1]
    if np.any(ratio <= 0) or np.any(np.diff(ratio) <= 0):
        raise ParamError(f"{origin}: the compander ratio must be positive and rise with u")
    for name in ("iref_a", "itun_a", "iconst_a"):
        if scalars[name] <= 0:
            raise ParamError(f"{origin}: {name} must be positive")
    return scalars, tables


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}")
    return parse(text, path)


def write(path, scalars, tables, comment=()):
    """Write a parameter file; it is parsed back first, so a bad set is never written."""
    lines = [f"# {line}" for line in comment]
    lines += [f"{name} {scalars[name]:.9g}" for name in SCALARS if name in scalars]
    for name in TABLES:
        if name in tables:
            lines.append("")
            lines += [f"{name} {x:.9g} {y:.9g}" for x, y in zip(*tables[name])]
    text = "\n".join(lines) + "\n"
    parse(text, path)
    with open(path, "w") as handle:
        handle.write(text)
