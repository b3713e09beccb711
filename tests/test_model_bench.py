import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402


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
