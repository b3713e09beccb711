#!/usr/bin/env python3
"""Loop gain of feedback loops inside the project's cells, by double injection.

A copy of the cell netlist gets a probe at one device terminal: a series
voltage source and a shunt current source (Middlebrook's double injection,
as in Tian's method). The cells themselves are never changed. Each loop and
operating point is an AC run pair; the least phase margin is printed.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np


class LoopError(Exception):
    pass


def insert_probe(netlist, cell, device, terminal, device_drives=False):
    """Return the netlist with a probe between a device terminal and its net.

    The device terminal moves to the new net loop_y. The probe's plus side is
    on the driving side: the original net, or loop_y where the device drives.
    Returns the text and the driving side's net.
    """
    lines = netlist.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)), None)
    if start is None:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    stop = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if stop is None:
        raise LoopError(f"subcircuit {cell} has no .ends")
    found = [k for k in range(start + 1, stop) if lines[k].split() and lines[k].split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise LoopError(f"device {device} found {len(found)} times in {cell}")
    fields = lines[found[0]].split()
    if terminal < 1 or terminal >= len(fields):
        raise LoopError(f"device {device} has no terminal {terminal}")
    net = fields[terminal]
    fields[terminal] = "loop_y"
    lines[found[0]] = " ".join(fields)
    driving, driven = ("loop_y", net) if device_drives else (net, "loop_y")
    probe = [f"vloop_probe {driving} {driven} dc 0 ac {{loop_v}}",
             f"iloop_probe 0 {driven} dc 0 ac {{loop_i}}"]
    lines[stop:stop] = probe
    return "\n".join(lines) + "\n", driving


def with_schematic(netlist, cell, schematic):
    """The netlist with one subcircuit replaced by its schematic, for a loop probed by device name."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*", re.I | re.M | re.S)
    replacement = pattern.search(schematic)
    if replacement is None:
        raise LoopError(f"no subcircuit {cell} in its schematic")
    if pattern.search(netlist) is None:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    return pattern.sub(lambda match: replacement.group(0), netlist, count=1)


def loop_gain(v_run_x, i_run_probe):
    """Loop gain T from the two injections (positive real at DC for negative feedback).

    v_run_x: voltage of the driving side with 1 V injected in series.
    i_run_probe: probe current (driving side to driven side) with 1 A injected
    into the driven side. This is Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) with
    Tv = vx/(1 - vx) and Ti = -i/(1 + i), cleared of fractions so that a driven
    side that draws no current (Ti infinite) stays finite.
    """
    return (v_run_x - 1 - i_run_probe) / (2 + i_run_probe - v_run_x)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover frequency of loop gain T."""
    magnitude = np.abs(gain)
    if gain[0].real <= 0:
        raise LoopError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}: not negative feedback")
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1: no crossover")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError("loop gain stays above 1 over the whole sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    fraction = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossing = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
    return 180 + crossing_phase, crossing


def read_complex(path):
    """Frequency and one complex vector from an ngspice wrdata file of a complex vector."""
    if not os.path.isfile(path):
        raise LoopError(f"no result file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: {error}")
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise LoopError(f"{path}: unexpected shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: value is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def node_name(netlist, cell, body, instance, net):
    """Hierarchical name of a cell's net: the bench's own net where it is a port."""
    header = next((line for line in netlist.splitlines()
                   if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)), "")
    ports = header.split()[2:]
    if net not in ports:
        return f"{instance}.{net}"
    line = next((line for line in body.splitlines()
                 if line.split() and line.split()[0].lower() == instance.lower()), None)
    if line is None:
        raise LoopError(f"no instance {instance} in the bench")
    nodes = line.split()[1:1 + len(ports)]
    if len(nodes) != len(ports):
        raise LoopError(f"instance {instance} does not match the ports of {cell}")
    return nodes[ports.index(net)]


def run_ngspice(folder, deck, log_name, timeout=None):
    """Run one deck in batch mode in folder and return its log, failing on any error that the log reports."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout)
    if result.returncode != 0:
        raise LoopError(f"ngspice failed on {deck}, see {log_name}")
    with open(log_path) as log:
        text = log.read()
    if re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: |interrupted due to error|"
                 r"Timestep too small|Unable to open input file", text, re.M):
        raise LoopError(f"ngspice reported an error on {deck}, see {log_name}")
    return text


def run_case(folder, name, header, netlist_path, body, instance, node, params, sweep):
    """Write the deck of one loop and operating point, run ngspice, return T."""
    probe = f"v.{instance}.vloop_probe"
    assignments = " ".join(f"{key}={value}" for key, value in params.items())
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"loop gain {name}\n")
        if header:
            handle.write(f".include {header}\n")
        handle.write(f".include {netlist_path}\n")
        handle.write(".param loop_v=1 loop_i=0\n")
        handle.write(body)
        if assignments:
            handle.write(f"\n.param {assignments}\n")
        handle.write(f"""
.control
ac {sweep}
wrdata {name}_v.txt v({node})
alterparam loop_v=0
alterparam loop_i=1
reset
ac {sweep}
wrdata {name}_i.txt i({probe})
.endc
.end
""")
    for suffix in ("_v.txt", "_i.txt"):
        path = os.path.join(folder, name + suffix)
        if os.path.exists(path):
            os.remove(path)
    run_ngspice(folder, deck, f"{name}.log", timeout=600)
    frequency, voltage = read_complex(os.path.join(folder, f"{name}_v.txt"))
    frequency_i, current = read_complex(os.path.join(folder, f"{name}_i.txt"))
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise LoopError(f"the two runs of {name} have different sweeps")
    return frequency, loop_gain(voltage, current)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="TOML file with the template and the loops")
    parser.add_argument("--figure", default="phase_margin_deg")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.config, "rb") as handle:
            config = tomllib.load(handle)
        root = os.path.dirname(os.path.abspath(arguments.config))
        with open(os.path.join(root, config["template"])) as handle:
            body = handle.read()
        folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
        header = os.environ.get("SIGNOFF_HEADER", "")
        source = os.environ.get("SIGNOFF_NETLIST") or os.path.join(root, config["netlist"])
        with open(source) as handle:
            netlist = handle.read()
        sweep = config.get("sweep", "dec 20 10 1e10")
        margins = []
        for loop in config["loop"]:
            source_netlist = netlist
            if loop.get("schematic"):
                # an extracted cell has renumbered devices, so this loop runs on the cell's schematic
                with open(os.path.join(root, loop["schematic"])) as handle:
                    source_netlist = with_schematic(netlist, loop["cell"], handle.read())
            probed, net = insert_probe(source_netlist, loop["cell"], loop["device"], int(loop["terminal"]),
                                       bool(loop.get("device_drives", False)))
            netlist_path = os.path.join(folder, f"loop_{loop['name']}.spice")
            with open(netlist_path, "w") as handle:
                handle.write(probed)
            if not loop.get("cases"):
                raise LoopError(f"loop {loop['name']} has no operating point")
            for case in loop["cases"]:
                label = f"{loop['name']}_{case['name']}"
                params = {key: value for key, value in case.items() if key != "name"}
                node = node_name(netlist, loop["cell"], body, loop["instance"], net)
                frequency, gain = run_case(folder, label, header, netlist_path, body,
                                           loop["instance"], node, params, sweep)
                margin, crossing = phase_margin(frequency, gain)
                margins.append(margin)
                print(f"pm_{label}_deg = {margin:.4g}")
                print(f"ugf_{label}_mhz = {crossing / 1e6:.4g}")
                print(f"dc_gain_{label}_db = {20 * math.log10(abs(gain[0])):.4g}")
    except (LoopError, OSError, KeyError, subprocess.TimeoutExpired, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.figure} = {min(margins):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
