import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402


def write_run(folder, figures):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        handle.write("tstart              =  4.7e-05\n")
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")


def zero_sweep(root, parameter, table):
    """table: {corner: {value: {figure: number}}}"""
    for corner, points in table.items():
        for value, figures in points.items():
            write_run(os.path.join(root, "spec", "zero", f"{corner}_{parameter}_{value}"), figures)
    return root


# run logs

def test_figures_are_the_echoed_lines(tmp_path):
    write_run(tmp_path, {"carrier_khz": 96.4657, "duty_pct": 49.9174})
    assert datasheet.read_figures(tmp_path / "run.log") == {"carrier_khz": 96.4657, "duty_pct": 49.9174}


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path / "run.log")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, {"carrier_khz": "9x6.4"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path / "run.log")


def test_log_without_figures_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path / "run.log")


def test_sweep_reads_every_corner_in_rising_value(tmp_path):
    table = {corner: {1.1: {"duty_pct": 2.0}, 0.9: {"duty_pct": 1.0}} for corner in datasheet.CORNERS}
    points = datasheet.sweep(zero_sweep(tmp_path, "iref_scale", table), "zero", "iref_scale")
    assert [value for value, _ in points["ss_cold"]] == [0.9, 1.1]
    assert points["tt"][0][1]["duty_pct"] == 1.0


def test_sweep_missing_a_corner_fails(tmp_path):
    table = {corner: {1.1: {"duty_pct": 2.0}} for corner in ("ss_cold", "tt")}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sweep(zero_sweep(tmp_path, "iref_scale", table), "zero", "iref_scale")


# interpolation

def test_crossing_rising_and_falling():
    assert datasheet.crossing([0.9, 1.0, 1.1], [70, 80, 90], 75) == pytest.approx(0.95)
    assert datasheet.crossing([0.9, 1.0, 1.1], [90, 80, 70], 75) == pytest.approx(1.05)
    assert datasheet.crossing([0.9, 1.0, 1.1], [80, 90, 100], 75) is None


def test_crossing_needs_rising_values():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing([1.1, 0.9], [70, 90], 75)


def carrier_points(slow, fast):
    """Carrier proportional to the itun scale, at slow and fast corners."""
    scales = (0.9, 0.95, 1.0, 1.05, 1.1)
    return {"ss_cold": [(s, {"carrier_khz": slow * s}) for s in scales],
            "tt": [(s, {"carrier_khz": 100 * s}) for s in scales],
            "ff_hot": [(s, {"carrier_khz": fast * s}) for s in scales]}


def test_itun_window_takes_the_tighter_corner_each_side():
    lowest, low_reached, highest, high_reached = datasheet.itun_window(carrier_points(80, 120))
    assert lowest == pytest.approx(75 / 80) and low_reached
    assert highest == pytest.approx(125 / 120) and high_reached
    lowest, low_reached, highest, high_reached = datasheet.itun_window(carrier_points(120, 80))
    assert lowest == pytest.approx(75 / 80) and low_reached
    assert highest == pytest.approx(125 / 120) and high_reached


def test_itun_window_stops_at_the_swept_range():
    assert datasheet.itun_window(carrier_points(100, 100)) == (0.9, False, 1.1, False)


def test_itun_window_fails_outside_at_nominal():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.itun_window(carrier_points(70, 100))


def source_points(gains):
    """Duty falling as the impedance falls, by gain pp per 1/MOhm at each corner."""
    impedances = (1e12, 1e8, 3e7, 1e7, 3e6)
    return {corner: [(r, {"duty_pct": 50 - gain * 1e6 / r}) for r in impedances]
            for corner, gain in zip(datasheet.CORNERS, gains)}


def test_least_source_is_set_by_the_worst_corner():
    least, moves = datasheet.least_source(source_points((1, 3, 2)), 1e12)
    assert least == 1e7
    assert moves["tt"][1e7] == pytest.approx(-0.3, abs=1e-5)
    least, _ = datasheet.least_source(source_points((3, 1, 2)), 1e12)
    assert least == 1e7
    least, _ = datasheet.least_source(source_points((6, 1, 1)), 1e12)
    assert least == 3e7


def test_least_source_needs_the_reference():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_source(source_points((1, 1, 1)), 1e13)


def test_least_source_fails_when_none_passes():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_source(source_points((1e5, 1, 1)), 1e12)


def test_least_source_fails_when_not_monotonic():
    points = source_points((1, 1, 1))
    points["tt"][2] = (3e7, {"duty_pct": 49.0})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_source(points, 1e12)


# tables

def test_generated_block_is_replaced():
    text = "intro\n.. generated bias\nold\n.. end generated\nafter\n"
    assert datasheet.replace_generated(text, "bias", "new\n") == ("intro\n.. generated bias\n" + datasheet.WRITTEN
                                                                  + "new\n\n.. end generated\nafter\n")


def test_missing_or_doubled_block_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_generated("intro\n", "bias", "new\n")
    doubled = ".. generated bias\n.. end generated\n" * 2
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_generated(doubled, "bias", "new\n")


def write_values(path, lines, header="row,where,value,unit,netlist"):
    path.write_text(header + "\n" + "".join(line + "\n" for line in lines))
    return path


def test_characteristics_min_typ_max(tmp_path):
    rows = {"carrier": {"name": "carrier", "figure": "zero.carrier_khz", "min": 75, "max": 125, "about": "carrier"}}
    for order in (1, -1):
        lines = ["carrier,ss_cold,79.4477,kHz,schematic", "carrier,tt,96.4657,kHz,schematic",
                 "carrier,ff_hot,110.841,kHz,schematic"][::order]
        values = datasheet.read_values(write_values(tmp_path / "values.csv", lines))
        table = datasheet.characteristics(values, rows, datasheet.view)
        assert table == [["carrier", "carrier", "75 to 125", "79.4", "96.5", "110.8", "kHz", "zero",
                          "schematic blocks, extracted core"]]


def test_characteristics_of_samples_give_their_range(tmp_path):
    rows = {"supply": {"name": "supply", "figure": "zero.idd_ua", "max": 40, "samples": 30}}
    lines = ["supply,tt sample 1,33.2,uA,schematic", "supply,tt sample 2,30.3,uA,schematic"]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", lines))
    assert datasheet.characteristics(values, rows, datasheet.view)[0][2:6] == ["at most 40 (every sample)", "30.3", "", "33.2"]


def test_values_with_other_columns_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "values.csv", ["carrier,tt,96.4,kHz"], "row,where,value,unit"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "values.csv", ["carrier,tt,nine,kHz,schematic"]))


def test_row_without_value_fails(tmp_path):
    rows = {"carrier": {"name": "carrier", "figure": "zero.carrier_khz", "min": 75}}
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ["duty,tt,50,%,schematic"]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics(values, rows, datasheet.view)


def test_unknown_unit_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.number(1.0, "furlong")


def test_numbers_round_half_up_from_their_digits():
    assert datasheet.number(104.55, "ns") == "104.6"
    assert datasheet.number(-0.475, "nA") == "-0.48"
    assert datasheet.number(-0.001, "%") == "0.00"
    assert datasheet.number(0.0, "periods") == "0"


def test_run_figures_add_the_post_script(tmp_path):
    write_run(tmp_path, {"duty_positive_pct": 88.6859})
    (tmp_path / "post.log").write_text("missing_pulses = 0\ncounted_periods = 24\n")
    assert datasheet.run_figures(tmp_path) == {"duty_positive_pct": 88.6859, "missing_pulses": 0, "counted_periods": 24}


def test_empty_post_log_fails(tmp_path):
    write_run(tmp_path, {"duty_positive_pct": 88.6859})
    (tmp_path / "post.log").write_text("error: fewer than two whole carrier periods after the start\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figures(tmp_path)


def test_characteristics_of_one_corner_give_only_typ(tmp_path):
    rows = {"tone_thd": {"name": "tone_thd", "figure": "tone.thd_pct", "max": 3}}
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ["tone_thd,tt,0.795589,%,schematic"]))
    assert datasheet.characteristics(values, rows, datasheet.view)[0][3:6] == ["", "0.80", ""]


# noise table

def noise_figures(top):
    figures = {"noise_total_pa_rthz": 48.7, "noise_total_na_rms": 4.33, "dr_db": 50.2, "dr_analytic_db": 50.3}
    for key, _ in datasheet.NOISE_TERMS:
        figures[f"noise_{key}_pa_rthz"] = 1.0
        figures[f"noise_{key}_share_pct"] = 0.5
    figures["noise_reversal_top_pa_rthz"] = top
    figures["noise_reversal_top_share_pct"] = 52.83
    return figures


def test_noise_table_gives_each_crossing_and_both_ranges():
    model = {corner: noise_figures(35.39 + k) for k, corner in enumerate(datasheet.CORNERS)}
    model["ff_hot"]["dr_db"] = 51.5
    text = datasheet.noise_table(model)
    assert "falling crossing, sampled" in text and "rising crossing, sampled" in text
    assert "35.4 (52.8%)" in text and "37.4 (52.8%)" in text
    assert "dynamic range, analytic (dB)\n     - 50.3\n     - 50.3\n     - 50.3" in text
    assert "pulse train (dB)\n     - 50.2\n     - 50.2\n     - 51.5" in text


def test_noise_table_without_a_term_fails():
    model = {corner: noise_figures(35.39) for corner in datasheet.CORNERS}
    del model["tt"]["noise_crossing_up_share_pct"]
    with pytest.raises(KeyError):
        datasheet.noise_table(model)
