#!/usr/bin/env python3
"""Model bench: fits the real-number model at the corner, runs it, and holds it against the transistors.

Runs as a signoff command bench in $SIGNOFF_DIR. The block runs write the
parameter file, the noise estimate reads it and sizes the model's noise,
Icarus runs the model on the tone, on three static inputs and on the idle and
full-scale runs of the dynamic range, and one transistor run steps the whole
modulator through the static inputs. Figures are printed as 'name = number'
lines.
"""

import math
import os
import subprocess
import sys
import time

import loop_gain
import model_fit
import model_sim
import pwm
import spectrum

ROOT = os.getcwd()

# static inputs of the gain, and the transistor run's segments
INPUTS_A = (-1.6e-6, 0.0, 1.6e-6)
# tone of the thd row, 3.2 uApp at 1 kHz, fitted over ten tone periods after the start
TONE_HZ = 1e3
TONE_AMPLITUDE_A = 1.6e-6
TONE_START_S = 100e-6
TONE_PERIODS = 10
STATIC_STOP_S = 100e-6
STATIC_START_S = 30e-6

# dynamic range: idle channel against a full-scale sine on a bin of the record, noise on, fixed seeds
BAND_HZ = (100.0, 8e3)
RANGE_TONE_HZ = 1e3
FULL_SCALE_A = 2.0e-6
RANGE_START_S = TONE_START_S
# one windowed record of 20 ms scatters by about 15% in band power from seed to seed, so the idle
# channel runs three times as long
IDLE_WINDOW_S = 60e-3
FULL_SCALE_WINDOW_S = 20e-3
IDLE_SEED = 1
FULL_SCALE_SEED = 2
HARMONICS = range(2, 9)

# figures that the model needs from the noise estimate
NOISE_FIGURES = ("dr_analytic_db",) + model_sim.NOISE

# each segment holds at least one whole period at the slowest carrier (79 kHz at ss_cold)
SETTLE_S = 3e-6
SEGMENT_S = SETTLE_S + 28e-6
FIRST_SETTLE_S = 5e-6


class BenchError(Exception):
    pass


def transistor_steps(folder, header, netlist):
    """Duty of the whole modulator at each static input, from one preset-start run."""
    first = FIRST_SETTLE_S + SEGMENT_S - SETTLE_S
    second = first + SEGMENT_S
    stop = second + SEGMENT_S
    text = "\n".join([
        "whole modulator from a preset start, input stepped for the model's gain",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(os.environ['PDK_ROOT'], model_fit.STDCELLS)}",
        f".include {os.path.join(ROOT, 'cells/pdm_modulator.spice')}",
        ".param input_dc=0 tone_amplitude=0 preset=1",
        f".param t_first={first:.6g} t_second={second:.6g} t_stop={stop:.6g}",
        ".csparam t_stop={t_stop}",
        f".include {os.path.join(ROOT, 'benches/fixture.cir')}",
        f".include {os.path.join(ROOT, 'benches/model_steps.cir')}",
        ".end",
        "",
    ])
    deck = os.path.join(folder, "model_steps.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    loop_gain.run_ngspice(folder, deck, "model_steps.log")
    time_s, (pdm, slope) = pwm.read_wrdata(os.path.join(folder, "model_steps.txt"), 2)
    windows = {0.0: (FIRST_SETTLE_S, first), INPUTS_A[0]: (first + SETTLE_S, second),
               INPUTS_A[2]: (second + SETTLE_S, stop)}
    return {level: pwm.segment_duty(time_s, pdm, *span, marks=slope) for level, span in windows.items()}


def model_runs(folder, params):
    """THD and harmonics of the tone, and the duty at each static input, from the model in Icarus."""
    stop = TONE_START_S + TONE_PERIODS / TONE_HZ + 50e-6
    tone = model_sim.pdm_trace(folder, params, stop, iin_amp=TONE_AMPLITUDE_A, tone_hz=TONE_HZ, name="model_tone")
    figures = pwm.thd(tone, TONE_HZ, TONE_START_S, TONE_PERIODS)
    duration = TONE_PERIODS / TONE_HZ
    intervals, low, high = spectrum.read_train(tone, TONE_START_S, duration)
    figures["thd_exact_pct"], _, _ = spectrum.harmonic_distortion(intervals, TONE_START_S, duration, TONE_HZ,
                                                                 high, low, HARMONICS)
    static = {}
    for level in INPUTS_A:
        path = model_sim.pdm_trace(folder, params, STATIC_STOP_S, iin_dc=level, name=f"model_static_{level * 1e6:+.1f}")
        time_s, (pdm,) = pwm.read_wrdata(path, 1)
        static[level] = pwm.segment_duty(time_s, pdm, STATIC_START_S, STATIC_STOP_S)
    return figures, static


def dynamic_range(folder, params, noise_figures):
    """Dynamic range from the spectra of the idle and the full-scale run, with the model's noise on."""
    noise = {name: noise_figures[name] for name in model_sim.NOISE}
    idle = model_sim.pdm_trace(folder, params, RANGE_START_S + IDLE_WINDOW_S + 50e-6, name="model_idle",
                               noise=noise, seed=IDLE_SEED)
    full = model_sim.pdm_trace(folder, params, RANGE_START_S + FULL_SCALE_WINDOW_S + 50e-6, iin_amp=FULL_SCALE_A,
                               tone_hz=RANGE_TONE_HZ, name="model_full_scale", noise=noise, seed=FULL_SCALE_SEED)
    intervals, low, high = spectrum.read_train(idle, RANGE_START_S, IDLE_WINDOW_S)
    power = spectrum.band_power(intervals, RANGE_START_S, IDLE_WINDOW_S, *BAND_HZ, high, low)
    intervals, low, high = spectrum.read_train(full, RANGE_START_S, FULL_SCALE_WINDOW_S)
    _, tone, _ = spectrum.harmonic_distortion(intervals, RANGE_START_S, FULL_SCALE_WINDOW_S, RANGE_TONE_HZ,
                                              high, low)
    return {
        "dr_db": spectrum.dynamic_range_db(tone, power),
        "model_full_scale_pct": 100 * tone / (high - low),
        "model_idle_noise_na_rms": 1e9 * math.sqrt(power) * FULL_SCALE_A / tone,
    }


def gain(duties):
    """Duty-versus-input gain in percent per microampere, from the outer static inputs."""
    low, high = INPUTS_A[0], INPUTS_A[-1]
    return (duties[high] - duties[low]) / ((high - low) * 1e6)


def gain_error(model, transistor):
    """Magnitude of the model's gain error against the transistors' gain, in percent."""
    if transistor == 0:
        raise BenchError("the transistors' duty does not move with the input")
    return 100 * abs(model - transistor) / abs(transistor)


def read_figures(text):
    """'name = number' lines of a script's output; any other line is an error."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        try:
            if not equals or not name.strip():
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"unreadable line: {line}")
    return figures


def noise(folder, params):
    """The noise estimate's figures, from its own script on the same parameter file."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/noise.py"), params], cwd=ROOT,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "noise.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the noise estimate failed, see noise.log: {result.stderr.strip()}")
    figures = read_figures(result.stdout)
    missing = [name for name in NOISE_FIGURES if name not in figures]
    if missing:
        raise BenchError("the noise estimate printed no " + ", ".join(missing))
    for name in model_sim.NOISE:
        if not 0 < figures[name] < math.inf:
            raise BenchError(f"the noise estimate printed {name} = {figures[name]}, which sizes no noise")
    if not math.isfinite(figures["dr_analytic_db"]):
        raise BenchError("the noise estimate printed no finite dr_analytic_db")
    # dr_db is the model's own figure
    figures.pop("dr_db", None)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    params = os.path.join(folder, "model.params")
    figures, seconds = {}, {}
    try:
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

        start = time.monotonic()
        model_fit.fit_corner("model.params")
        seconds["fit"] = time.monotonic() - start

        start = time.monotonic()
        noise_figures = noise(folder, params)
        seconds["noise"] = time.monotonic() - start

        start = time.monotonic()
        tone, static = model_runs(os.path.join(folder, "model"), params)
        seconds["model"] = time.monotonic() - start
        model_duties = {level: result["duty_pct"] for level, result in static.items()}
        figures["thd_pct"] = tone["thd_pct"]
        figures["thd_exact_pct"] = tone["thd_exact_pct"]
        for name in ("duty_h2_pct", "duty_h3_pct", "duty_h5_pct", "duty_fundamental_pct", "duty_mean_pct"):
            figures[f"model_{name}"] = tone[name]
        figures["model_duty_zero_pct"] = model_duties[0.0]
        figures["model_duty_negative_pct"] = model_duties[INPUTS_A[0]]
        figures["model_duty_positive_pct"] = model_duties[INPUTS_A[2]]
        figures["model_carrier_khz"] = static[0.0]["carrier_khz"]
        figures["model_gain_pct_ua"] = gain(model_duties)

        start = time.monotonic()
        figures.update(dynamic_range(os.path.join(folder, "model"), params, noise_figures))
        figures["dr_analytic_db"] = noise_figures["dr_analytic_db"]
        seconds["dynamic range"] = time.monotonic() - start

        start = time.monotonic()
        transistor = transistor_steps(folder, header, netlist)
        seconds["transistors"] = time.monotonic() - start
        duties = {level: result["duty_pct"] for level, result in transistor.items()}
        figures["transistor_duty_zero_pct"] = duties[0.0]
        figures["transistor_duty_negative_pct"] = duties[INPUTS_A[0]]
        figures["transistor_duty_positive_pct"] = duties[INPUTS_A[2]]
        figures["transistor_carrier_khz"] = transistor[0.0]["carrier_khz"]
        figures["transistor_gain_pct_ua"] = gain(duties)
        figures["gain_error_pct"] = gain_error(figures["model_gain_pct_ua"], figures["transistor_gain_pct_ua"])
        figures.update({name: value for name, value in noise_figures.items() if name not in figures})
    except (BenchError, model_fit.FitError, loop_gain.LoopError, model_sim.SimulationError, pwm.MeasurementError,
            OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in seconds.items():
        print(f"ran the {name} in {value:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
