import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_sweep  # noqa: E402
import pwm  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_ideal.params")


def write_trace(path, intervals, stop, high=1.2):
    """A trace as the run driver writes it: a line at zero, two lines at each edge, a line at the stop."""
    lines = ["0.000000000000e+00 0"]
    for rise, fall in intervals:
        lines += [f"{rise:.12e} 0", f"{rise:.12e} {high}", f"{fall:.12e} {high}", f"{fall:.12e} 0"]
    lines.append(f"{stop:.12e} 0")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# summary

def planted(components):
    frequencies = 50.0 * np.arange(3001)
    amplitudes = np.full_like(frequencies, 1e-7)
    for frequency, amplitude in components.items():
        amplitudes[int(round(frequency / 50.0))] = amplitude
    return frequencies, amplitudes


@pytest.mark.parametrize("second, third, order", [(2e-3, 4e-3, 3), (4e-3, 2e-3, 2)])
def test_summary_takes_the_largest_harmonic(second, third, order):
    frequencies, amplitudes = planted({1e3: 0.4, 2e3: second, 3e3: third, 20e3: 0.01, 100e3: 0.4})
    summary = model_sweep.spectrum_summary(frequencies, amplitudes, 1e3, 100e3, 500.0)
    assert summary["tone"] == pytest.approx(0.4)
    assert summary["harmonic_order"] == order
    assert summary["harmonic_db"] == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("low, high, frequency", [(0.04, 0.004, 60e3), (0.004, 0.04, 90e3)])
def test_summary_takes_the_largest_component_below_the_carrier(low, high, frequency):
    frequencies, amplitudes = planted({1e3: 0.4, 19.5e3: 0.2, 60e3: low, 90e3: high, 99.7e3: 0.3, 100e3: 0.4,
                                       120e3: 0.3})
    summary = model_sweep.spectrum_summary(frequencies, amplitudes, 1e3, 100e3, 500.0)
    assert summary["band_hz"] == frequency
    assert summary["band_db"] == pytest.approx(-20.0, abs=1e-9)
    assert summary["carrier_hz"] == 100e3
    assert summary["carrier_db"] == pytest.approx(0.0, abs=1e-9)


def test_summary_without_a_tone_or_off_the_grid_fails():
    frequencies, amplitudes = planted({100e3: 0.4})
    amplitudes[20] = 0.0
    with pytest.raises(pwm.MeasurementError):
        model_sweep.spectrum_summary(frequencies, amplitudes, 1e3, 100e3, 500.0)
    frequencies, amplitudes = planted({1e3: 0.4, 100e3: 0.4})
    with pytest.raises(pwm.MeasurementError):
        model_sweep.spectrum_summary(frequencies, amplitudes, 1025.0, 100e3, 500.0)


# pulse count

def test_pulse_errors_count_lost_and_split_pulses():
    centres = 10e-6 * np.arange(40) + 5e-6
    assert model_sweep.pulse_errors(centres, 10e-6, 0.0, 400e-6) == (0, 0)
    lost = np.delete(centres, [10, 20, 21])
    assert model_sweep.pulse_errors(lost, 10e-6, 0.0, 400e-6) == (3, 0)
    split = np.sort(np.append(centres, [100.5e-6, 250.2e-6]))
    assert model_sweep.pulse_errors(split, 10e-6, 0.0, 400e-6) == (0, 2)
    assert model_sweep.pulse_errors(split, 10e-6, 200e-6, 400e-6) == (0, 1)


# static runs

def test_held_level_reads_only_a_trace_without_edges(tmp_path):
    low = tmp_path / "low.txt"
    low.write_text("0.000000000000e+00 0\n1.000000000000e-04 0\n")
    assert model_sweep.held_level(str(low)) == 0.0
    high = tmp_path / "high.txt"
    high.write_text("0.000000000000e+00 1.2\n1.000000000000e-04 1.2\n")
    assert model_sweep.held_level(str(high)) == 1.2
    edges = write_trace(tmp_path / "edges.txt", [(2e-5, 3e-5)], 1e-4)
    assert model_sweep.held_level(edges) is None
    for name, text in (("changed.txt", "0 0\n1e-4 1.2\n"), ("garbled.txt", "0 0\n1e-4 x\n"),
                       ("late.txt", "1e-6 0\n1e-4 0\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(pwm.MeasurementError):
            model_sweep.held_level(str(tmp_path / name))
    with pytest.raises(pwm.MeasurementError):
        model_sweep.held_level(str(tmp_path / "absent.txt"))


def test_static_run_on_the_ideal_file(tmp_path):
    middle = model_sweep.static_run(str(tmp_path / "zero"), IDEAL, 0.0)
    assert middle["pdm"] == "pulses"
    assert middle["duty_pct"] == pytest.approx(50.0, abs=0.5)
    raised = model_sweep.static_run(str(tmp_path / "raised"), IDEAL, 1.0)
    assert raised["duty_pct"] == pytest.approx(75.0, abs=0.5)
    below = model_sweep.static_run(str(tmp_path / "below"), IDEAL, -2.2)
    assert below == {"duty_pct": None, "pdm": "held low"}


# parameter files

def write_params(run, corners):
    for corner in corners:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.params").write_text(open(IDEAL).read())


def test_missing_corner_parameter_file_fails(tmp_path, capsys):
    run = tmp_path / "run"
    write_params(run, ("ss_cold", "tt"))
    with pytest.raises(model_sweep.SweepError, match="ff_hot"):
        model_sweep.parameter_files(str(run))
    assert model_sweep.main([str(run), str(tmp_path / "out")]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_corner_parameter_file_fails_before_any_run(tmp_path):
    run = tmp_path / "run"
    write_params(run, model_sweep.CORNERS)
    with open(run / "spec" / "model" / "tt" / "model.params", "a") as handle:
        handle.write("ibias_a x\n")
    assert model_sweep.main([str(run), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_parameter_files_of_every_corner(tmp_path):
    run = tmp_path / "run"
    write_params(run, model_sweep.CORNERS)
    files = model_sweep.parameter_files(str(run))
    assert list(files) == ["ss_cold", "tt", "ff_hot"]
    for corner, path in files.items():
        assert os.path.isabs(path) and path.endswith(os.path.join(corner, "model.params"))


def test_corner_files_are_written_as_csv(tmp_path):
    tone = {"thd_pct": 0.5, "duty_h2_pct": 0.1, "duty_h3_pct": 0.2, "duty_h5_pct": 0.05,
            "duty_fundamental_pct": 38.0, "duty_mean_pct": 49.5, "missing_pulses": 0, "extra_pulses": 1}
    frequencies = np.array([0.0, 50.0, 100.0])
    amplitudes = np.array([0.6, 0.3, 0.0])
    duties = {-2.0: {"duty_pct": None, "pdm": "held low"}, 0.0: {"duty_pct": 49.5, "pdm": "pulses"}}
    model_sweep.write_corner(str(tmp_path), {3.2: tone}, (frequencies, amplitudes, 0.3), duties)
    assert (tmp_path / "thd.csv").read_text().splitlines()[1] == "3.2,0.5,0.1,0.2,0.05,38,49.5,0,1"
    spectrum_lines = (tmp_path / "spectrum.csv").read_text().splitlines()
    assert spectrum_lines[1:] == ["0.0,0.6,6.02", "50.0,0.3,0.00", f"100.0,0,{spectrum.FLOOR_DB:.2f}"]
    assert (tmp_path / "duty.csv").read_text().splitlines() == ["input_ua,duty_pct,pdm", "-2.0,,held low",
                                                                 "+0.0,49.5,pulses"]
