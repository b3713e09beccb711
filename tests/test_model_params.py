import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_params  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_ideal.params")


def ideal_text():
    with open(IDEAL) as handle:
        return handle.read()


def test_ideal_file_reads_back():
    scalars, tables = model_params.read(IDEAL)
    assert scalars["ithmax_a"] == pytest.approx(4.5e-6)
    x, y = tables["ramp_down"]
    assert list(x) == [0, 5e-6] and list(y) == [0, -0.4]


def test_write_then_read_is_exact(tmp_path):
    scalars, tables = model_params.read(IDEAL)
    path = tmp_path / "copy.params"
    model_params.write(path, scalars, tables, ["written by the test"])
    again, again_tables = model_params.read(path)
    assert again == scalars
    assert all((again_tables[name][k] == tables[name][k]).all() for name in tables for k in (0, 1))


@pytest.mark.parametrize("change", [
    ("ithmax_a 4.5e-6", "ithmax_a 4.5e-6 1"),
    ("ithmax_a 4.5e-6", "ithmax_a four"),
    ("ithmax_a 4.5e-6", "ithmax_a nan"),
    ("ithmax_a 4.5e-6", ""),
    ("ibias_a 2.5e-6", "ibias_a 2.5e-6\nibias_a 2.6e-6"),
    ("ramp_up 5e-6 0.4", "ramp_up 0 0.4"),
    ("amplifier 1.6e-6 1.6e-6", ""),
    ("td_fall 0.775e-6 0", "td_fell 0.775e-6 0"),
    ("itun_a 570e-9", "itun_a 0"),
    ("iconst_a 1e-6", "iconst_a -1e-6"),
    ("compander 0.50 5.0", "compander 0.50 4.9"),
    ("compander 0.001 0.01", "compander 0.001 0"),
])
def test_garbled_text_is_refused(change):
    old, new = change
    text = ideal_text()
    assert old in text
    with pytest.raises(model_params.ParamError):
        model_params.parse(text.replace(old, new, 1))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(model_params.ParamError):
        model_params.read(tmp_path / "absent.params")


def test_bad_set_is_not_written(tmp_path):
    scalars, tables = model_params.read(IDEAL)
    del scalars["period_s"]
    path = tmp_path / "bad.params"
    with pytest.raises(model_params.ParamError):
        model_params.write(path, scalars, tables)
    assert not path.exists()
