import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

NUT = 0.0356
VDD = 1.2


def exponential_table(nut=NUT, start=-0.1, stop=0.08, step=1e-3):
    u = np.arange(start, stop + step / 2, step)
    return u, np.exp(u / nut)


def write_columns(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# figure parser

def test_figures_are_read_from_echo_and_meas_lines():
    text = "td_high_ns = 99.37\nithmax              =  4.272796e-06\nt_cross = 1\nt_cross = 2\n"
    figures = model_fit.parse_figures(text, ["td_high_ns", "ithmax"])
    assert figures == {"td_high_ns": 99.37, "ithmax": 4.272796e-06}


def test_a_name_is_not_matched_inside_a_longer_name():
    with pytest.raises(FitError, match="no figure td_rise_ns"):
        model_fit.parse_figures("td_rise_m1p6_ns = 80\n", ["td_rise_ns"])


@pytest.mark.parametrize("line", ["iconst_ua = ", "iconst_ua = 0.95.1", "iconst_ua = nan", "iconst_ua = 0.95 uA",
                                  "iconst_ua = inf"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(FitError, match="garbled"):
        model_fit.parse_figures(line + "\n", ["iconst_ua"])


def test_a_missing_figure_fails():
    with pytest.raises(FitError, match="no figure ibias_ua"):
        model_fit.parse_figures("iconst_ua = 0.95\n", ["iconst_ua", "ibias_ua"])


def test_a_figure_printed_with_two_values_fails():
    with pytest.raises(FitError, match="different values"):
        model_fit.parse_figures("td_low_ns = 100\ntd_low_ns = 120\n", ["td_low_ns"])


# wrdata files

def test_wrdata_columns_are_split_into_scale_and_vectors(tmp_path):
    path = tmp_path / "two.txt"
    scale = np.linspace(0, 1e-6, 11)
    write_columns(path, scale, 2 * scale, -scale)
    read_scale, (first, second) = model_fit.read_wrdata(str(path), 2)
    assert np.allclose(read_scale, scale)
    assert np.allclose(first, 2 * scale)
    assert np.allclose(second, -scale)


def test_a_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(FitError, match="no result file"):
        model_fit.read_wrdata(str(tmp_path / "absent.txt"), 2)


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1 x 1 3\n",
    "0 1 0 2\n1 2 1\n",
    "0 1 0\n1 2 1\n",
    "0 1 0 2\n1 nan 1 3\n",
    "0 1 0 2\n",
    "",
    "0 1 0 2\n1 2 2 3\n",
    "1 1 1 2\n0 2 0 3\n",
])
def test_a_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        model_fit.read_wrdata(str(path), 2)


# compander table and its inverse

def test_inverse_of_an_exponential_law_gives_u_back():
    table = exponential_table()
    u = np.array([-0.0913, -0.02, 0.0, 0.0137, 0.0799])
    assert np.allclose(model_fit.inverse_compander(*table, np.exp(u / NUT)), u, atol=1e-12)


def test_inverse_extrapolates_along_the_end_segments():
    table = exponential_table()
    u = np.array([-0.15, 0.12])
    assert np.allclose(model_fit.inverse_compander(*table, np.exp(u / NUT)), u, atol=1e-12)


def test_inverse_follows_a_changed_slope_factor():
    u_table = np.linspace(-0.1, 0.1, 21)
    ratio = np.exp(np.where(u_table < 0, u_table / NUT, u_table / (2 * NUT)))
    assert model_fit.inverse_compander(u_table, ratio, [np.exp(0.05 / (2 * NUT))])[0] == pytest.approx(0.05)
    assert model_fit.inverse_compander(u_table, ratio, [np.exp(-0.05 / NUT)])[0] == pytest.approx(-0.05)


def test_inverse_refuses_a_ratio_that_is_not_positive():
    with pytest.raises(FitError, match="not positive"):
        model_fit.inverse_compander(*exponential_table(), [0.5, 0.0])


def sweep(iconst=1e-6):
    vtri = np.arange(0, 0.8001, 1e-3)
    vconst = np.full_like(vtri, 0.25)
    itri = iconst * np.exp((vtri - vconst) / NUT)
    # the expander saturates above 12 uA and the copies fold back
    itri = np.where(itri > 12e-6, 24e-6 - itri, itri)
    return vtri, vconst, itri, np.full_like(vtri, iconst)


def test_compander_table_spans_the_monotonic_part():
    vtri, vconst, itri, iconst = sweep()
    u, ratio = model_fit.compander_table(vtri, vconst, itri, iconst, 10e-6, 8e-6)
    assert itri[np.searchsorted(vtri, u[0] + 0.25 - 1e-9)] >= 0.05e-6
    assert ratio[0] * 1e-6 == pytest.approx(0.05e-6, rel=0.03)
    assert ratio[-1] * 1e-6 >= 10e-6 and ratio[-2] * 1e-6 < 10e-6
    assert np.allclose(ratio, np.exp(u / NUT))
    assert np.all(np.diff(u) > 0)


def test_compander_table_stops_where_the_law_folds_back():
    vtri, vconst, itri, iconst = sweep()
    u, ratio = model_fit.compander_table(vtri, vconst, itri, iconst, 20e-6, 8e-6)
    assert ratio[-1] * 1e-6 == pytest.approx(12e-6, rel=0.03)
    assert np.all(np.diff(ratio) > 0)


def test_compander_short_of_the_over_range_trip_fails():
    vtri, vconst, itri, iconst = sweep()
    with pytest.raises(FitError, match="monotonic only"):
        model_fit.compander_table(vtri, vconst, itri, iconst, 20e-6, 13e-6)


# slope edges and ramps

def synthetic_trace(period=10e-6, duty=0.45, first_rise=3.0012e-6, stop=160e-6, step=5e-9):
    """A triangle whose ramps are known functions of the time since each slope edge."""
    time_s = np.arange(0, stop, step)
    since = (time_s - first_rise) % period
    high = duty * period
    up = since < high
    distance = np.where(up, np.minimum(since, high - since), -np.minimum(since - high, period - since))
    slope = VDD * np.clip(0.5 + distance / 20e-9, 0, 1)
    # quadratic up and linear down, so that swapped or rescaled ramps show
    itri_up = 0.5e-6 + 0.2 * since + 5e3 * since ** 2
    itri_down = up_end(high) - down_rate(period, duty) * (since - high)
    return time_s, np.where(up, itri_up, itri_down), slope


def up_end(tau):
    return 0.5e-6 + 0.2 * tau + 5e3 * tau ** 2


def down_rate(period, duty):
    return (up_end(duty * period) - 0.5e-6) / ((1 - duty) * period)


def test_slope_edges_are_interpolated():
    time_s = np.array([0, 1, 2, 3, 4]) * 1e-8
    slope = np.array([0, 0.3, 1.2, 0.9, 0.0])
    rising, falling = model_fit.crossings(time_s, slope, 0.6)
    assert rising == pytest.approx([1e-8 + 1e-8 / 3])
    assert falling == pytest.approx([3e-8 + 1e-8 / 3])


def test_last_period_is_the_last_whole_one():
    rising = np.array([3, 13, 23, 33, 43]) * 1e-6
    falling = np.array([8, 18, 28, 38]) * 1e-6
    assert model_fit.last_period(rising, falling, 20e-6) == pytest.approx((33e-6, 38e-6, 43e-6))


def test_a_trace_without_a_whole_period_after_the_start_fails():
    with pytest.raises(FitError, match="no whole carrier period"):
        model_fit.last_period(np.array([3e-6, 13e-6, 23e-6]), np.array([8e-6, 18e-6]), 20e-6)


def test_a_missing_falling_edge_fails():
    with pytest.raises(FitError, match="0 falling"):
        model_fit.last_period(np.array([3e-6, 13e-6, 23e-6]), np.array([8e-6]), 0)


def test_ramp_times_are_fine_then_coarse():
    tau = model_fit.ramp_times(4.5e-6)
    assert tau[0] == 0 and tau[-1] == pytest.approx(4.5e-6)
    assert np.allclose(np.diff(tau[:101]), 10e-9)
    assert tau[100] == pytest.approx(1e-6)
    assert np.allclose(np.diff(tau[100:]), 50e-9)


def test_ramp_times_reach_an_end_that_is_off_the_grid():
    tau = model_fit.ramp_times(5.53e-6)
    assert tau[-1] == pytest.approx(5.53e-6)
    coarse = np.diff(tau[100:])
    assert np.all(coarse <= 50e-9 + 1e-15) and np.all(coarse > 45e-9)


def test_ramps_of_a_known_trace():
    period, duty = 10e-6, 0.45
    time_s, itri, slope = synthetic_trace(period, duty)
    result = model_fit.ramps(time_s, itri, slope, VDD)
    first, middle, last = result["edges_s"]
    assert result["period_s"] == pytest.approx(period, rel=1e-3)
    assert first == pytest.approx(143.0012e-6, abs=1e-12)
    assert middle - first == pytest.approx(duty * period, abs=1e-12)
    assert last == pytest.approx(153.0012e-6, abs=1e-12)

    tau, current = result["ramp_up"]
    assert tau[-1] == pytest.approx(duty * period, abs=1e-12)
    assert np.allclose(current, up_end(tau), rtol=0, atol=1e-9)

    tau, current = result["ramp_down"]
    assert tau[-1] == pytest.approx((1 - duty) * period, abs=1e-12)
    assert np.allclose(current, up_end(duty * period) - down_rate(period, duty) * tau, rtol=0, atol=1e-9)


def test_ramps_start_at_the_given_time():
    time_s, itri, slope = synthetic_trace(stop=60e-6)
    with pytest.raises(FitError, match="no whole carrier period"):
        model_fit.ramps(time_s, itri, slope, VDD)
    assert model_fit.ramps(time_s, itri, slope, VDD, start=30e-6)["edges_s"][0] == pytest.approx(43.0012e-6, abs=1e-12)


# amplifier and delay tables

def test_amplifier_table_is_in_order_of_input():
    figures = {"ib0_a": 2.2e-6}
    for k, iin in enumerate((0.8e-6, -1.6e-6, 0.0, 1.6e-6, -0.8e-6), 1):
        figures[f"is{k}_a"] = iin
        figures[f"ic{k}_a"] = 2.2e-6 + 1.01 * iin + 1e-9
    iin, copy = model_fit.amplifier_table(figures)
    assert np.allclose(iin, [-1.6e-6, -0.8e-6, 0, 0.8e-6, 1.6e-6])
    assert np.allclose(copy, 1.01 * iin + 1e-9, atol=1e-15)


def test_amplifier_table_with_two_equal_inputs_fails():
    figures = {"ib0_a": 2.2e-6}
    for k, iin in enumerate((0.0, -1.6e-6, 0.0, 1.6e-6, -0.8e-6), 1):
        figures[f"is{k}_a"] = iin
        figures[f"ic{k}_a"] = 2.2e-6 + iin
    with pytest.raises(FitError, match="equal"):
        model_fit.amplifier_table(figures)


def delay_figures():
    figures = {}
    for k, (_, suffix) in enumerate(model_fit.DELAY_LEVELS):
        figures[f"td_rise{suffix}_ns"] = 80 + k
        figures[f"td_fall{suffix}_ns"] = 90 - k
    return figures


def test_delay_tables_in_seconds_against_the_copy_level():
    tables = model_fit.delay_tables(delay_figures())
    levels, rise = tables["td_rise"]
    assert np.allclose(levels, [0.775e-6, 1.575e-6, 2.375e-6, 3.175e-6, 3.975e-6])
    assert np.allclose(rise, np.array([80, 81, 82, 83, 84]) * 1e-9)
    assert np.allclose(tables["td_fall"][1], np.array([90, 89, 88, 87, 86]) * 1e-9)


def test_a_delay_that_is_not_positive_fails():
    figures = delay_figures()
    figures["td_fall_p0p8_ns"] = -3
    with pytest.raises(FitError, match="td_fall"):
        model_fit.delay_tables(figures)


def test_scalars_are_converted_to_si():
    figures = {"iconst_ua": 0.95, "ibias_ua": 2.37, "ithmax_ua": 4.27, "ithmin_ua": 0.47,
               "td_high_ns": 99, "td_low_ns": 105, "slope_up_ua_us": 0.87, "slope_down_ua_us": 0.77}
    scalars = model_fit.measured_scalars(figures, 9.9e-6)
    assert scalars["iconst_a"] == pytest.approx(0.95e-6)
    assert scalars["ithmax_a"] == pytest.approx(4.27e-6)
    assert scalars["over_trip_a"] == pytest.approx(8.54e-6)
    assert scalars["td_low_s"] == pytest.approx(105e-9)
    assert scalars["slope_up_a_s"] == pytest.approx(0.87)
    assert scalars["period_s"] == pytest.approx(9.9e-6)
    figures["slope_down_ua_us"] = -0.77
    with pytest.raises(FitError, match="slope_down_a_s"):
        model_fit.measured_scalars(figures, 9.9e-6)


# decks

def test_deck_has_header_netlist_and_standard_cells_in_order():
    bench = "title line\n.include sg13g2_stdcell.spice\nvdd vdd 0 {vdd}\n.end\n"
    deck = model_fit.build_deck(bench, "bench", "/run/header.spice", "/run/cells.spice", "/kit/cells.spice")
    assert deck.splitlines() == ["title line", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".include /kit/cells.spice", "vdd vdd 0 {vdd}", ".end"]


def test_deck_with_its_own_models_fails():
    with pytest.raises(FitError, match="unexpected"):
        model_fit.build_deck("title\n.lib models.lib tt\n", "bench", "h", "n", "s")


def test_fit_without_the_environment_fails():
    with pytest.raises(FitError, match="SIGNOFF_DIR"):
        model_fit.fit_corner("model.params", {"PDK_ROOT": "/kit"})



@pytest.mark.parametrize("name", model_fit.BENCHES)
def test_every_block_bench_builds_a_deck(name):
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", f"{name}.sp")) as handle:
        bench = handle.read()
    deck = model_fit.build_deck(bench, name, "/run/header.spice", "/run/cells.spice", "/kit/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert (".include /kit/cells.spice" in lines) == ("sg13g2_stdcell.spice" in bench)


def test_delay_levels_are_those_of_the_output_comparator_bench():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "output_comparator.sp")) as handle:
        bench = handle.read()
    levels = re.search(r"set levels = \((.*)\)", bench).group(1).split()
    names = re.search(r"set names = \((.*)\)", bench).group(1).split()
    assert [float(level.rstrip("u")) * 1e-6 for level in levels] == pytest.approx(
        [level for level, _ in model_fit.DELAY_LEVELS])
    assert [f"_{name}" if name != "zero" else "" for name in names] == [
        suffix for _, suffix in model_fit.DELAY_LEVELS]


def bench_figures():
    figures = {"iconst_ua": 0.95, "ibias_ua": 2.37, "ithmax_ua": 4.27, "ithmin_ua": 0.47, "td_high_ns": 99,
               "td_low_ns": 105, "slope_up_ua_us": 0.87, "slope_down_ua_us": 0.77, "ib0_a": 2.2e-6}
    for k, iin in enumerate((-1.6e-6, -0.8e-6, 0.0, 0.8e-6, 1.6e-6), 1):
        figures[f"is{k}_a"] = iin
        figures[f"ic{k}_a"] = 2.2e-6 + iin
    figures.update(delay_figures())
    return figures


def test_parameters_from_known_files_round_trip(tmp_path):
    import model_params
    vtri, vconst, itri, iconst = sweep()
    write_columns(tmp_path / "compander.txt", vtri, vtri, vconst, itri, iconst)
    time_s, current, slope = synthetic_trace()
    write_columns(tmp_path / "triangle.txt", time_s, current, slope)

    scalars, tables, edges = model_fit.parameters(bench_figures(), str(tmp_path), VDD, 0.0)
    assert edges == pytest.approx((143.0012e-6, 147.5012e-6, 153.0012e-6), abs=1e-12)
    assert scalars["period_s"] == pytest.approx(10e-6, abs=1e-12)
    assert scalars["itun_a"] == pytest.approx(570e-9 * 273.15 / 300.15)
    assert scalars["iconst_a"] == pytest.approx(0.95e-6)
    assert scalars["release_a"] == pytest.approx(0.2375e-6)

    # the compander bench's iconst is 1 uA, the window's 0.95 uA, so u = nUT ln(itri/0.95 uA)
    tau, u = tables["ramp_up"]
    assert np.allclose(u, NUT * np.log(up_end(tau) / 0.95e-6), rtol=0, atol=50e-6)
    tau, u = tables["ramp_down"]
    assert np.allclose(u, NUT * np.log((up_end(4.5e-6) - down_rate(10e-6, 0.45) * tau) / 0.95e-6),
                       rtol=0, atol=50e-6)

    path = tmp_path / "model.params"
    model_params.write(str(path), scalars, tables)
    read_scalars, read_tables = model_params.read(str(path))
    assert read_scalars["ithmax_a"] == pytest.approx(4.27e-6)
    assert np.allclose(read_tables["amplifier"][1], read_tables["amplifier"][0])
    assert len(read_tables["compander"][0]) > 100


def test_parameters_without_the_trace_fail(tmp_path):
    vtri, vconst, itri, iconst = sweep()
    write_columns(tmp_path / "compander.txt", vtri, vtri, vconst, itri, iconst)
    with pytest.raises(FitError, match="no result file"):
        model_fit.parameters(bench_figures(), str(tmp_path), VDD, 27.0)


def test_recorded_parameter_file_reads_back():
    import model_params
    scalars, tables = model_params.read(os.path.join(os.path.dirname(__file__), "cases", "model_tt.params"))
    assert scalars["vdd_v"] == pytest.approx(1.2)
    assert len(tables["ramp_up"][0]) > 100
