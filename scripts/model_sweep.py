#!/usr/bin/env python3
"""Datasheet sweeps of the real-number model at the signoff corners.

Reads the parameter files that the model bench wrote into a signoff run folder
and writes THD against amplitude, the spectrum of the pulse train and the duty
against static input as CSV files, one folder per corner.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_params  # noqa: E402
import model_sim  # noqa: E402
import pwm  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
AMPLITUDES_UAPP = (0.2, 0.4, 0.8, 1.6, 2.4, 3.2, 3.6, 4.0)
SPECTRUM_UAPP = 3.2
INPUTS_UA = tuple(round(-2.0 + 0.2 * step, 1) for step in range(21))
AUDIO_HZ = 20e3
SPECTRUM_STOP_HZ = 500e3
# icarus runs at once, compile and simulation alike
PROCESSES = 2

class SweepError(Exception):
    pass


# spectrum

def spectrum_summary(frequencies, amplitudes, tone_hz, carrier_hz, guard_hz):
    """The tone, its largest harmonic below 20 kHz and the largest component from 20 kHz to the carrier.

    Harmonics are read at their own frequencies, which must lie on the grid.
    The search below the carrier stops guard_hz short of it, so that the
    carrier's main lobe is not taken for a component.
    """
    step = frequencies[1] - frequencies[0]

    def at(frequency):
        index = int(round(frequency / step))
        if abs(index * step - frequency) > 1e-6 * step or index >= len(frequencies):
            raise pwm.MeasurementError(f"{frequency:.6g} Hz is not on the spectrum's grid")
        return amplitudes[index]

    tone = at(tone_hz)
    if tone <= 0:
        raise pwm.MeasurementError("no tone in the spectrum")
    orders = range(2, int(math.ceil(AUDIO_HZ / tone_hz)))
    harmonics = {order: at(order * tone_hz) for order in orders}
    worst = max(harmonics, key=harmonics.get)

    band = (frequencies >= AUDIO_HZ) & (frequencies <= carrier_hz - guard_hz)
    near = np.abs(frequencies - carrier_hz) <= guard_hz
    if not np.any(band) or not np.any(near):
        raise pwm.MeasurementError(f"no spectrum between {AUDIO_HZ:.6g} Hz and the carrier at {carrier_hz:.6g} Hz")
    largest = np.flatnonzero(band)[np.argmax(amplitudes[band])]
    carrier = np.flatnonzero(near)[np.argmax(amplitudes[near])]
    return {
        "tone": float(tone),
        "harmonic_order": worst,
        "harmonic_db": float(spectrum.decibels(harmonics[worst], tone)),
        "band_hz": float(frequencies[largest]),
        "band_db": float(spectrum.decibels(amplitudes[largest], tone)),
        "carrier_hz": float(frequencies[carrier]),
        "carrier_db": float(spectrum.decibels(amplitudes[carrier], tone)),
    }


# pulse count

def pulse_errors(centres, period, start, stop):
    """Carrier periods without a pulse, and extra pulses, between start and stop.

    A gap between pulse centres of k periods counts k - 1 missing pulses, and a
    gap under half a period counts one extra pulse (a split pulse).
    """
    inside = centres[(centres >= start) & (centres < stop)]
    gaps = np.diff(inside) / period
    missing = int(np.sum(np.maximum(np.round(gaps) - 1, 0)))
    extra = int(np.count_nonzero(gaps < 0.5))
    return missing, extra


# runs

def held_level(path):
    """Level of a trace that holds one level from time zero to the stop, or None when it has edges."""
    if not os.path.isfile(path):
        raise pwm.MeasurementError(f"no trace {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2:
        return None
    try:
        (first, level), (stop, last) = [[float(field) for field in fields] for fields in lines]
    except ValueError:
        raise pwm.MeasurementError(f"{path}: garbled trace")
    if first != 0 or not stop > 0 or level != last or not math.isfinite(level):
        raise pwm.MeasurementError(f"{path}: garbled trace")
    return level


def tone_run(folder, params, amplitude_uapp):
    """THD figures and pulse errors of one tone, exactly as the model bench runs and fits it."""
    stop = model_bench.TONE_START_S + model_bench.TONE_PERIODS / model_bench.TONE_HZ + 50e-6
    path = model_sim.pdm_trace(folder, params, stop, iin_amp=amplitude_uapp * 0.5e-6,
                               tone_hz=model_bench.TONE_HZ, name="pdm")
    figures = pwm.thd(path, model_bench.TONE_HZ, model_bench.TONE_START_S, model_bench.TONE_PERIODS)
    time_s, (value,) = pwm.read_wrdata(path, 1)
    centres, _, period = pwm.period_duties(time_s, value)
    window_stop = model_bench.TONE_START_S + model_bench.TONE_PERIODS / model_bench.TONE_HZ
    figures["missing_pulses"], figures["extra_pulses"] = pulse_errors(
        centres, period, model_bench.TONE_START_S, window_stop)
    figures["carrier_hz"] = 1 / period
    figures["path"] = path
    return figures


def static_run(folder, params, input_ua):
    """Duty at one static input, from the run and the segment that the model bench uses."""
    path = model_sim.pdm_trace(folder, params, model_bench.STATIC_STOP_S, iin_dc=input_ua * 1e-6, name="pdm")
    level = held_level(path)
    if level is not None:
        return {"duty_pct": None, "pdm": "held high" if level > 0 else "held low"}
    time_s, (value,) = pwm.read_wrdata(path, 1)
    result = pwm.segment_duty(time_s, value, model_bench.STATIC_START_S, model_bench.STATIC_STOP_S)
    return {"duty_pct": float(result["duty_pct"]), "pdm": "pulses"}


def parameter_files(run):
    files = {corner: os.path.abspath(os.path.join(run, "spec", "model", corner, "model.params"))
             for corner in CORNERS}
    missing = [path for path in files.values() if not os.path.isfile(path)]
    if missing:
        raise SweepError("no parameter file " + ", ".join(missing))
    for path in files.values():
        model_params.read(path)
    return files


def run_all(files, out):
    """Every tone and static run of every corner, at most PROCESSES at once, longest first."""
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        for corner, params in files.items():
            for amplitude in AMPLITUDES_UAPP:
                folder = os.path.join(out, corner, "runs", f"tone_{amplitude:.1f}uapp")
                jobs[corner, "tone", amplitude] = pool.submit(tone_run, folder, params, amplitude)
        for corner, params in files.items():
            for level in INPUTS_UA:
                folder = os.path.join(out, corner, "runs", f"static_{level:+.1f}ua")
                jobs[corner, "static", level] = pool.submit(static_run, folder, params, level)
        concurrent.futures.wait(jobs.values(), return_when=concurrent.futures.FIRST_EXCEPTION)
        try:
            return {key: job.result() for key, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


# output

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def write_corner(folder, tones, lines, duties):
    os.makedirs(folder, exist_ok=True)
    write_csv(os.path.join(folder, "thd.csv"),
              ["amplitude_uapp", "thd_pct", "h2_pct", "h3_pct", "h5_pct", "fundamental_pct", "mean_pct",
               "missing_pulses", "extra_pulses"],
              [[f"{amplitude:.1f}", number(tone["thd_pct"]), number(tone["duty_h2_pct"]),
                number(tone["duty_h3_pct"]), number(tone["duty_h5_pct"]), number(tone["duty_fundamental_pct"]),
                number(tone["duty_mean_pct"]), tone["missing_pulses"], tone["extra_pulses"]]
               for amplitude, tone in tones.items()])
    frequencies, amplitudes, tone = lines
    write_csv(os.path.join(folder, "spectrum.csv"), ["frequency_hz", "amplitude_v", "level_db"],
              [[f"{frequency:.1f}", number(amplitude), f"{level:.2f}"]
               for frequency, amplitude, level in zip(frequencies, amplitudes, spectrum.decibels(amplitudes, tone))])
    write_csv(os.path.join(folder, "duty.csv"), ["input_ua", "duty_pct", "pdm"],
              [[f"{level:+.1f}", number(result["duty_pct"]), result["pdm"]] for level, result in duties.items()])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder that holds spec/model/CORNER/model.params")
    parser.add_argument("out", help="folder for the CSV files, one subfolder per corner")
    arguments = parser.parse_args(argv)

    began = time.monotonic()
    try:
        files = parameter_files(arguments.run)
        results = run_all(files, arguments.out)
        summaries = {}
        for corner in CORNERS:
            tones = {amplitude: results[corner, "tone", amplitude] for amplitude in AMPLITUDES_UAPP}
            duties = {level: results[corner, "static", level] for level in INPUTS_UA}
            tone = tones[SPECTRUM_UAPP]
            duration = model_bench.TONE_PERIODS / model_bench.TONE_HZ
            # half a bin, so an off-grid carrier is read within 0.25 dB
            step = 0.5 / duration
            frequencies, amplitudes, height = spectrum.trace_spectrum(tone["path"], model_bench.TONE_START_S,
                                                                      duration, step, SPECTRUM_STOP_HZ)
            summary = spectrum_summary(frequencies, amplitudes, model_bench.TONE_HZ, tone["carrier_hz"],
                                       (spectrum.MAIN_LOBE_BINS + 1) / duration)
            write_corner(os.path.join(arguments.out, corner), tones, (frequencies, amplitudes, summary["tone"]),
                         duties)
            summary["height"] = height
            summaries[corner] = (tones, summary, duties)
    except (SweepError, model_params.ParamError, model_sim.SimulationError, pwm.MeasurementError,
            OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, (tones, summary, _) in summaries.items():
        print(f"{corner}: 1 kHz tone, ten periods from {model_bench.TONE_START_S * 1e6:.0f} us, duty in percent")
        print(f"{'uApp':>6} {'thd':>7} {'h2':>7} {'h3':>7} {'h5':>7} {'missing':>8} {'extra':>6}")
        for amplitude, tone in tones.items():
            print(f"{amplitude:6.1f} {tone['thd_pct']:7.3f} {tone['duty_h2_pct']:7.3f} {tone['duty_h3_pct']:7.3f} "
                  f"{tone['duty_h5_pct']:7.3f} {tone['missing_pulses']:8d} {tone['extra_pulses']:6d}")
        print(f"spectrum of pdm at {SPECTRUM_UAPP} uApp: tone {summary['tone'] * 1e3:.1f} mV "
              f"({100 * summary['tone'] / summary['height']:.2f}% of the pulse height), "
              f"largest harmonic below 20 kHz h{summary['harmonic_order']} at {summary['harmonic_db']:.1f} dB, "
              f"largest from 20 kHz to the carrier {summary['band_hz'] / 1e3:.1f} kHz at {summary['band_db']:.1f} dB, "
              f"carrier {summary['carrier_hz'] / 1e3:.2f} kHz at {summary['carrier_db']:.1f} dB")
        print()
    print("duty against static input (%)")
    print(f"{'uA':>6}" + "".join(f"{corner:>10}" for corner in summaries))
    for level in INPUTS_UA:
        cells = []
        for _, _, duties in summaries.values():
            result = duties[level]
            cells.append(f"{result['duty_pct']:10.2f}" if result["duty_pct"] is not None else f"{result['pdm']:>10}")
        print(f"{level:+6.1f}" + "".join(cells))
    print(f"\nran the sweeps in {time.monotonic() - began:.1f} s, CSV files in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
