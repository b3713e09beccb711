"""Compile and run the real-number model in Icarus Verilog."""

import os
import re
import shutil
import subprocess

MODEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model")
RUN = ("pdm_modulator.sv", "pdm_modulator_run.sv")
CHECK = ("pdm_modulator.sv", "pdm_modulator_check.sv")
FAILURE = re.compile(r"\b(FATAL|ERROR|FAIL)\b")
# plusargs of the noise, named as the noise estimate's figures
NOISE = ("noise_input_pa_rthz", "noise_jitter_bottom_ns", "noise_jitter_crossing_up_ns", "noise_jitter_top_ns",
         "noise_jitter_crossing_down_ns")


class SimulationError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on PATH")
    return path


def compile_model(folder, sources=RUN, name="pdm_modulator_run"):
    """Compile the model with a top level into folder/name.vvp and return its path."""
    os.makedirs(folder, exist_ok=True)
    executable = os.path.join(folder, f"{name}.vvp")
    paths = [os.path.join(MODEL, source) for source in sources]
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", executable] + paths,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(executable):
        raise SimulationError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return executable


def run(executable, plusargs, log=None, out=None):
    """Run a compiled model; plusargs is a dict. Returns out, which must have been written, or the log text."""
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    if out is not None:
        arguments.append(f"+out={out}")
        if os.path.exists(out):
            os.remove(out)
    result = subprocess.run([tool("vvp"), "-n", executable] + arguments, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log is not None:
        with open(log, "w") as handle:
            handle.write(text)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}:\n{text}")
    if FAILURE.search(text):
        raise SimulationError(f"the run reported a failure:\n{text}")
    if out is None:
        return text
    if not os.path.isfile(out):
        raise SimulationError(f"the run wrote no {out}")
    return out


def pdm_trace(folder, params, stop_s, iin_dc=0.0, iin_amp=0.0, tone_hz=0.0, preset=1, name="pdm",
              noise=None, seed=None):
    """Compile the run driver into folder, run it and return the path of the pdm trace.

    noise maps each name of NOISE to its size, and needs a seed.
    """
    executable = compile_model(folder)
    plusargs = {"params": params, "stop_s": f"{stop_s:.9g}", "iin_dc": f"{iin_dc:.9g}",
                "iin_amp": f"{iin_amp:.9g}", "tone_hz": f"{tone_hz:.9g}", "preset": preset}
    if noise is not None:
        if set(noise) != set(NOISE):
            raise SimulationError("the noise needs exactly " + ", ".join(NOISE))
        if not isinstance(seed, int) or seed < 0:
            raise SimulationError("the noise needs a seed of zero or more")
        plusargs.update({key: f"{value:.9g}" for key, value in noise.items()})
        plusargs["seed"] = seed
    return run(executable, plusargs, log=os.path.join(folder, f"{name}.log"),
               out=os.path.join(folder, f"{name}.txt"))


def self_check(folder, params):
    """Compile and run the self-checking bench; returns its log text, which ends in PASS."""
    executable = compile_model(folder, CHECK, "pdm_modulator_check")
    text = run(executable, {"params": params}, log=os.path.join(folder, "check.log"))
    if "PASS" not in text.split():
        raise SimulationError(f"the self-check did not pass:\n{text}")
    return text
