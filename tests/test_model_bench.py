import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
import model_sim  # noqa: E402


def test_gain_from_the_outer_inputs():
    duties = {-1.6e-6: 11.0, 0.0: 50.0, 1.6e-6: 89.0}
    assert model_bench.gain(duties) == pytest.approx(78.0 / 3.2)
    swapped = {-1.6e-6: 89.0, 0.0: 50.0, 1.6e-6: 11.0}
    assert model_bench.gain(swapped) == pytest.approx(-78.0 / 3.2)


def test_gain_error_is_a_magnitude_against_the_transistors():
    assert model_bench.gain_error(22.0, 24.0) == pytest.approx(100 * 2 / 24)
    assert model_bench.gain_error(26.0, 24.0) == pytest.approx(100 * 2 / 24)
    assert model_bench.gain_error(24.0, 12.0) == pytest.approx(100.0)
    assert model_bench.gain_error(12.0, 24.0) == pytest.approx(50.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_error(24.0, 0.0)


def test_figures_are_read_and_garbled_lines_fail():
    assert model_bench.read_figures("dr_db = 61.5\nnoise_total_pa_rthz = 12\n") == {
        "dr_db": 61.5, "noise_total_pa_rthz": 12.0}
    for text in ("dr_db = x\n", "dr_db 61.5\n", " = 3\n", "dr_db = 61.5\nran the noise\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_figures(text)


def test_shortened_integrator_bench_must_hold_its_run_line(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "integrator.sp").write_text("triangle loop\n.control\ntran 20n 150u 0 10n\n.endc\n.end\n")
    with pytest.raises(model_fit.FitError):
        model_fit.run_bench("integrator", str(tmp_path), str(tmp_path), "header.spice", "cells.spice", "std.spice")


def test_shortened_integrator_bench_is_the_project_bench():
    old, new = model_fit.SHORTENED["integrator"]
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "integrator.sp")) as handle:
        assert handle.read().count(old) == 1
    assert "100u" in new


# noise estimate's figures

CASES = os.path.join(os.path.dirname(__file__), "cases")


def interface_figures():
    with open(os.path.join(CASES, "noise_tt.figures")) as handle:
        return "".join(line for line in handle if not line.startswith("#"))


def fake_noise(monkeypatch, tmp_path, text):
    """A noise estimate that prints text, in a project root of its own."""
    (tmp_path / "scripts").mkdir(exist_ok=True)
    (tmp_path / "scripts" / "noise.py").write_text(f"import sys\nsys.stdout.write({text!r})\n")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    return model_bench.noise(str(tmp_path), "model.params")


def test_noise_figures_of_the_interface_are_passed_on(monkeypatch, tmp_path):
    figures = fake_noise(monkeypatch, tmp_path, interface_figures() + "dr_db = 46.7\nnoise_total_pa_rthz = 73.4\n")
    assert figures["dr_analytic_db"] == 46.72
    assert figures["noise_jitter_top_ns"] == 30.0
    assert figures["noise_total_pa_rthz"] == 73.4
    assert "dr_db" not in figures


@pytest.mark.parametrize("name", model_bench.NOISE_FIGURES)
def test_noise_estimate_without_a_figure_fails(monkeypatch, tmp_path, name):
    text = "".join(line + "\n" for line in interface_figures().splitlines() if not line.startswith(name + " "))
    with pytest.raises(model_bench.BenchError, match=f"printed no {name}"):
        fake_noise(monkeypatch, tmp_path, text)


@pytest.mark.parametrize("value", ["0", "-3", "nan", "inf"])
def test_noise_estimate_that_sizes_no_noise_fails(monkeypatch, tmp_path, value):
    text = interface_figures().replace("noise_jitter_bottom_ns = 7.2", f"noise_jitter_bottom_ns = {value}")
    with pytest.raises(model_bench.BenchError, match="noise_jitter_bottom_ns"):
        fake_noise(monkeypatch, tmp_path, text)
    text = interface_figures().replace("dr_analytic_db = 46.72", "dr_analytic_db = nan")
    with pytest.raises(model_bench.BenchError, match="dr_analytic_db"):
        fake_noise(monkeypatch, tmp_path, text)


def test_noise_estimate_that_fails_or_garbles_fails(monkeypatch, tmp_path):
    with pytest.raises(model_bench.BenchError, match="unreadable"):
        fake_noise(monkeypatch, tmp_path, interface_figures() + "noise of the top\n")
    (tmp_path / "scripts").mkdir(exist_ok=True)
    (tmp_path / "scripts" / "noise.py").write_text("import sys\nsys.exit(1)\n")
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.noise(str(tmp_path), "model.params")


def test_dynamic_range_of_the_ideal_modulator_with_input_noise(monkeypatch, tmp_path):
    # 0.3 V/uA from 1.2 V over the 4 uA window: the full-scale sine reads 0.6 V, and 100 pA/rtHz
    # reads 0.03 uV/rtHz over 7.9 kHz. The timing noise is too small to count.
    monkeypatch.setattr(model_bench, "IDLE_WINDOW_S", 20e-3)
    noise = dict.fromkeys(model_sim.NOISE, 1e-3)
    noise["noise_input_pa_rthz"] = 100.0
    figures = model_bench.dynamic_range(str(tmp_path), os.path.join(CASES, "model_ideal.params"), noise)
    expected = 10 * math.log10(0.6 ** 2 / 2 / ((0.3e6 * 100e-12) ** 2 * (8e3 - 100)))
    assert figures["dr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["model_full_scale_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["model_idle_noise_na_rms"] == pytest.approx(100e-12 * math.sqrt(7.9e3) * 1e9, rel=0.1)
