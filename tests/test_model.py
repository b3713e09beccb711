import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_params  # noqa: E402
import model_sim  # noqa: E402
import pwm  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_ideal.params")
RECORDED_TT = os.path.join(CASES, "model_tt.params")

STATIC_S = 150e-6
SETTLED_S = 30e-6
ITHMIN, ITHMAX, IBIAS = 0.5e-6, 4.5e-6, 2.5e-6


def ideal_text():
    with open(IDEAL) as handle:
        return handle.read()


def variant(tmp_path, name, changes):
    """The ideal file with whole lines replaced, written into tmp_path."""
    lines = ideal_text().splitlines()
    for old, new in changes:
        assert old in lines, old
        lines = [new if line == old else line for line in lines]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def with_delays(tmp_path, name, td_rise=0.0, td_fall=0.0, td_high=0.0, td_low=0.0):
    return variant(tmp_path, name, [
        ("td_rise 0.775e-6 0", f"td_rise 0.775e-6 {td_rise!r}"),
        ("td_rise 3.975e-6 0", f"td_rise 3.975e-6 {td_rise!r}"),
        ("td_fall 0.775e-6 0", f"td_fall 0.775e-6 {td_fall!r}"),
        ("td_fall 3.975e-6 0", f"td_fall 3.975e-6 {td_fall!r}"),
        ("td_high_s 0", f"td_high_s {td_high!r}"),
        ("td_low_s 0", f"td_low_s {td_low!r}"),
    ])


def static_run(folder, params, iin):
    """Mean duty and carrier period of the settled part of a static run."""
    path = model_sim.pdm_trace(str(folder), params, STATIC_S, iin_dc=iin)
    time, (value,) = pwm.read_wrdata(path, 1)
    centres, duties, period = pwm.period_duties(time, value)
    settled = centres > SETTLED_S
    assert np.count_nonzero(settled) >= 8
    return float(np.mean(duties[settled])), period


def ideal_duty(iin):
    return (IBIAS + iin - ITHMIN) / (ITHMAX - ITHMIN)


# self-check

def test_self_check_passes_on_the_recorded_tt_file(tmp_path):
    assert os.path.isfile(RECORDED_TT), "tests/cases/model_tt.params, the recorded tt parameter file, is missing"
    assert "PASS" in model_sim.self_check(str(tmp_path), RECORDED_TT).splitlines()


def test_self_check_passes_on_the_ideal_file(tmp_path):
    text = model_sim.self_check(str(tmp_path), IDEAL)
    assert "carrier 100.000 kHz, duty 50.000 %" in text


@pytest.mark.parametrize("name, changes, failing", [
    ("offset.params", [("ibias_a 2.5e-6", "ibias_a 2.6e-6")], "zero-input duty"),
    ("slow.params", [("ramp_up 5e-6 0.4", "ramp_up 5e-6 0.25"), ("ramp_down 5e-6 -0.4", "ramp_down 5e-6 -0.25")],
     "carrier"),
    ("fast.params", [("ramp_up 5e-6 0.4", "ramp_up 5e-6 0.55"), ("ramp_down 5e-6 -0.4", "ramp_down 5e-6 -0.55")],
     "carrier"),
    ("inverted.params", [("amplifier -1.6e-6 -1.6e-6", "amplifier -1.6e-6 1.6e-6"),
                         ("amplifier 1.6e-6 1.6e-6", "amplifier 1.6e-6 -1.6e-6")], "positive input"),
])
def test_self_check_fails_on_a_modulator_out_of_range(tmp_path, name, changes, failing):
    params = variant(tmp_path, name, changes)
    with pytest.raises(model_sim.SimulationError, match=f"FAIL  {failing}"):
        model_sim.self_check(str(tmp_path), params)


def test_self_check_limits_hold_just_inside(tmp_path):
    params = variant(tmp_path, "inside.params", [("ibias_a 2.5e-6", "ibias_a 2.56e-6")])
    text = model_sim.self_check(str(tmp_path), params)
    duty = float(re.search(r"zero input: .* duty ([0-9.]+) %", text).group(1))
    assert duty == pytest.approx(51.5, abs=0.05)
    assert "PASS" in text.splitlines()


def test_run_without_its_trace_fails(tmp_path):
    executable = model_sim.compile_model(str(tmp_path), model_sim.CHECK, "check")
    with pytest.raises(model_sim.SimulationError, match="wrote no"):
        model_sim.run(executable, {"params": IDEAL}, out=str(tmp_path / "pdm.txt"))


@pytest.mark.parametrize("bench", ["run", "check"])
def test_garbled_file_fails(tmp_path, bench):
    params = variant(tmp_path, "garbled.params", [("ithmax_a 4.5e-6", "ithmax_a 4.5e-6 uA")])
    line = ideal_text().splitlines().index("ithmax_a 4.5e-6") + 1
    with pytest.raises(model_sim.SimulationError, match=f"garbled.params:{line}: not a number"):
        if bench == "run":
            model_sim.pdm_trace(str(tmp_path), params, 1e-6)
        else:
            model_sim.self_check(str(tmp_path), params)


@pytest.mark.parametrize("bench", ["run", "check"])
def test_missing_file_fails(tmp_path, bench):
    params = str(tmp_path / "absent.params")
    with pytest.raises(model_sim.SimulationError, match="absent.params"):
        if bench == "run":
            model_sim.pdm_trace(str(tmp_path), params, 1e-6)
        else:
            model_sim.self_check(str(tmp_path), params)


@pytest.mark.parametrize("plusargs", [
    {"stop_s": "1e-6", "iin_dc": "1x"},
    {"stop_s": "1e-6", "tone_hz": "1k"},
    {"stop_s": "1e-6", "preset": "2"},
    {"iin_dc": "0"},
])
def test_garbled_or_missing_plusarg_fails(tmp_path, plusargs):
    executable = model_sim.compile_model(str(tmp_path))
    with pytest.raises(model_sim.SimulationError, match="pdm_modulator_run"):
        model_sim.run(executable, dict(params=IDEAL, **plusargs), out=str(tmp_path / "pdm.txt"))


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_sim.SimulationError, match="iverilog"):
        model_sim.compile_model(str(tmp_path))


# the model reads what the python reader reads

LINE = "ithmax_a 4.5e-6"

FILE_VARIANTS = {
    "plain": [(LINE, LINE)],
    "exponent in capitals": [(LINE, "ithmax_a 4.5E-6")],
    "signed": [(LINE, "ithmax_a +4.5e-6")],
    "no leading digit": [(LINE, "ithmax_a .45e-5")],
    "no trailing digit": [(LINE, "ithmax_a 45.e-7")],
    "underscores": [(LINE, "ithmax_a 0.000_004_5")],
    "underscore in exponent": [(LINE, "ithmax_a 45e-0_7")],
    "tabs": [(LINE, "\tithmax_a\t4.5e-6\t")],
    "unit separator between fields": [(LINE, "ithmax_a\x1f4.5e-6")],
    "no-break space between fields": [(LINE, "ithmax_a\u00a04.5e-6")],
    "trailing comment": [(LINE, "ithmax_a 4.5e-6 # upper threshold")],
    "comment without a space": [(LINE, "ithmax_a 4.5e-6#upper")],
    "comment in UTF-8": [(LINE, "ithmax_a 4.5e-6 # 4.5 \u00b5A")],
    "form feed ends a comment": [(LINE, "# upper threshold\fithmax_a 4.5e-6")],
    "vertical tab ends a comment": [(LINE, "# upper threshold\vithmax_a 4.5e-6")],
    "file separator ends a comment": [(LINE, "# upper threshold\x1cithmax_a 4.5e-6")],
    "line separator ends a comment": [(LINE, "# upper threshold\u2028ithmax_a 4.5e-6")],
    "next line ends a comment": [(LINE, "# upper threshold\u0085ithmax_a 4.5e-6")],
    "form feed splits a line": [(LINE, "ithmax_a 4.5e-6\ftemp_c 27")],
    "rows of a table apart": [("ramp_up 5e-6 0.4", ""), ("ramp_down 5e-6 -0.4", "ramp_down 5e-6 -0.4\nramp_up 5e-6 0.4")],
    "three fields": [(LINE, "ithmax_a 4.5e-6 1")],
    "four fields": [("ramp_up 5e-6 0.4", "ramp_up 5e-6 0.4 1")],
    "one field": [(LINE, "ithmax_a")],
    "word": [(LINE, "ithmax_a four")],
    "comma": [(LINE, "ithmax_a 4,5e-6")],
    "double point": [(LINE, "ithmax_a 4..5e-6")],
    "bare exponent": [(LINE, "ithmax_a 4.5e")],
    "trailing underscore": [(LINE, "ithmax_a 4.5e-6_")],
    "double underscore": [(LINE, "ithmax_a 4__5e-7")],
    "underscore beside the point": [(LINE, "ithmax_a 4_.5e-6")],
    "hexadecimal": [(LINE, "ithmax_a 0x1p-18")],
    "not a number": [(LINE, "ithmax_a nan")],
    "infinity": [(LINE, "ithmax_a -Infinity")],
    "overflow": [(LINE, "ithmax_a 1e999")],
    "capital name": [(LINE, "Ithmax_a 4.5e-6")],
    "missing scalar": [(LINE, "")],
    "duplicate scalar": [("ibias_a 2.5e-6", "ibias_a 2.5e-6\nibias_a 2.6e-6")],
    "table name as a scalar": [(LINE, "ithmax_a 4.5e-6\nramp_up 1")],
    "scalar name as a table": [(LINE, "ithmax_a 4.5e-6\nperiod_s 1 2")],
    "unknown table": [("td_fall 0.775e-6 0", "td_fell 0.775e-6 0")],
    "x repeated": [("ramp_up 5e-6 0.4", "ramp_up 0 0.4")],
    "x falling": [("ramp_up 5e-6 0.4", "ramp_up -1e-6 0.4")],
    "table of one row": [("amplifier 1.6e-6 1.6e-6", "")],
    "missing table": [("amplifier 1.6e-6 1.6e-6", ""), ("amplifier -1.6e-6 -1.6e-6", "")],
}


def python_accepts(path):
    try:
        model_params.read(path)
    except Exception:
        return False
    return True


@pytest.fixture(scope="module")
def run_executable(tmp_path_factory):
    return model_sim.compile_model(str(tmp_path_factory.mktemp("model")))


def model_accepts(executable, path, folder):
    try:
        model_sim.run(executable, {"params": path, "stop_s": "1e-7"}, out=str(folder / "pdm.txt"))
    except model_sim.SimulationError:
        return False
    return True


@pytest.mark.parametrize("case", sorted(FILE_VARIANTS))
def test_model_and_reader_agree(run_executable, tmp_path, case):
    text = ideal_text()
    for old, new in FILE_VARIANTS[case]:
        assert old + "\n" in text
        text = text.replace(old + "\n", new + "\n", 1)
    path = tmp_path / "case.params"
    path.write_bytes(text.encode("utf-8"))
    assert model_accepts(run_executable, str(path), tmp_path) == python_accepts(str(path))


@pytest.mark.parametrize("ending", [b"\r\n", b"\r"])
def test_other_line_endings_agree(run_executable, tmp_path, ending):
    path = tmp_path / "case.params"
    path.write_bytes(ideal_text().encode().replace(b"\n", ending))
    assert python_accepts(str(path))
    assert model_accepts(run_executable, str(path), tmp_path)


def test_invalid_utf8_in_a_comment_is_refused_by_both(run_executable, tmp_path):
    path = tmp_path / "case.params"
    path.write_bytes(ideal_text().encode() + b"# \xff\n")
    assert not python_accepts(str(path))
    assert not model_accepts(run_executable, str(path), tmp_path)


def test_compander_that_does_not_rise_is_refused(run_executable, tmp_path):
    params = variant(tmp_path, "flat.params", [("compander 0.50 5.0", "compander 0.50 4.9")])
    with pytest.raises(model_sim.SimulationError, match="compander ratio must rise"):
        model_sim.run(run_executable, {"params": params, "stop_s": "1e-7"}, out=str(tmp_path / "pdm.txt"))


# trace format

def test_trace_has_a_pair_of_lines_at_each_edge(tmp_path):
    stop = 40e-6
    path = model_sim.pdm_trace(str(tmp_path), IDEAL, stop)
    rows = np.loadtxt(path)
    time, level = rows[:, 0], rows[:, 1]
    assert time[0] == 0.0 and level[0] == 0.0
    assert time[-1] == pytest.approx(stop, abs=1e-12)
    edges = rows[1:-1].reshape(-1, 2, 2)
    assert len(edges) >= 6
    assert np.all(edges[:, 0, 0] == edges[:, 1, 0])
    assert np.all(edges[:, 0, 1] != edges[:, 1, 1])
    assert set(level) == {0.0, 1.2}
    assert np.all(np.diff(time) >= 0)


# known answers on the ideal modulator

@pytest.mark.parametrize("iin", [-1.6e-6, 0.0, 1.6e-6])
def test_ideal_duty_and_carrier(tmp_path, iin):
    duty, period = static_run(tmp_path, IDEAL, iin)
    assert 1 / period == pytest.approx(100e3, rel=1e-3)
    assert 100 * duty == pytest.approx(100 * ideal_duty(iin), abs=0.3)


@pytest.mark.parametrize("td_rise, td_fall, shift_pp", [(0.0, 100e-9, 1.0), (100e-9, 0.0, -1.0)])
def test_output_delay_difference_moves_every_duty(tmp_path, td_rise, td_fall, shift_pp):
    params = with_delays(tmp_path, "output.params", td_rise=td_rise, td_fall=td_fall)
    for iin in (-1.6e-6, 0.0, 1.6e-6):
        duty, period = static_run(tmp_path, params, iin)
        assert 1 / period == pytest.approx(100e3, rel=1e-3)
        assert 100 * duty - 100 * ideal_duty(iin) == pytest.approx(shift_pp, abs=0.1)


@pytest.mark.parametrize("td_high, td_low, period_us", [
    (100e-9, 100e-9, 10.4),
    (100e-9, 0.0, 10.2),
    (0.0, 100e-9, 10.2),
])
def test_window_delays_lengthen_the_period(tmp_path, td_high, td_low, period_us):
    params = with_delays(tmp_path, "window.params", td_high=td_high, td_low=td_low)
    duty, period = static_run(tmp_path, params, 0.0)
    assert 1e6 * period == pytest.approx(period_us, abs=0.01)


# A td_high of 7 us carries the ideal ramp past over_trip (9 uA) for its last 1.375 us. A sink stronger
# than the ramp holds itri_out at the trip, so the period is 5 + 7 us up and 10.625 us down. A sink of
# 0.05 V/us lets u climb 0.04125 V further, which it leaves again at 0.13 V/us.
@pytest.mark.parametrize("over_slew, period_us", [(1e5, 5 + 7 + 10.625), (5e4, 5 + 7 + 0.04125 / 0.13 + 10.625)])
def test_over_range_sink_trips_and_pulls_down(tmp_path, over_slew, period_us):
    params = variant(tmp_path, "over.params", [("td_high_s 0", "td_high_s 7e-6"),
                                               ("over_slew_v_s 1e5", f"over_slew_v_s {over_slew!r}")])
    path = model_sim.pdm_trace(str(tmp_path), params, 200e-6)
    time, (value,) = pwm.read_wrdata(path, 1)
    _, _, period = pwm.period_duties(time, value)
    assert 1e6 * period == pytest.approx(period_us, abs=0.02)


def test_ideal_tone_has_the_duty_swing_and_no_distortion(tmp_path):
    path = model_sim.pdm_trace(str(tmp_path), IDEAL, 1.2e-3, iin_amp=1.6e-6, tone_hz=1e3)
    figures = pwm.thd(path, 1e3, 0.1e-3, 1)
    assert figures["duty_fundamental_pct"] == pytest.approx(40.0, abs=0.3)
    assert figures["duty_mean_pct"] == pytest.approx(50.0, abs=0.3)
    assert figures["thd_pct"] < 0.2


def test_positive_tone_half_raises_the_duty(tmp_path):
    path = model_sim.pdm_trace(str(tmp_path), IDEAL, 0.85e-3, iin_amp=1.6e-6, tone_hz=1e3)
    time, (value,) = pwm.read_wrdata(path, 1)
    centres, duties, _ = pwm.period_duties(time, value)
    positive = duties[(centres > 0.2e-3) & (centres < 0.3e-3)]
    negative = duties[(centres > 0.7e-3) & (centres < 0.8e-3)]
    assert positive.mean() > 0.8 and negative.mean() < 0.2


def test_power_up_holds_pdm_low_through_the_ramp(tmp_path):
    path = model_sim.pdm_trace(str(tmp_path), IDEAL, 40e-6, preset=0)
    rows = np.loadtxt(path)
    first_edge = rows[1, 0]
    assert first_edge > 10e-6
    assert rows[0, 1] == 0.0 and rows[1, 1] == 0.0 and rows[2, 1] == 1.2


# inertial output

def test_self_check_catches_a_transport_output(tmp_path):
    # the recorded tt file's output delays differ enough for a bump of one step to leave a runt
    source = open(os.path.join(model_sim.MODEL, "pdm_modulator.sv")).read()
    inertial = source.index("  task schedule_edge(")
    end = source.index("  endtask", inertial) + len("  endtask")
    transport = """  task schedule_edge(input real time_s, input bit level);
    while (edge_time.size() > 0 && edge_time[edge_time.size() - 1] >= time_s) begin
      void'(edge_time.pop_back());
      void'(edge_level.pop_back());
    end
    edge_time.push_back(time_s);
    edge_level.push_back(level);
  endtask"""
    (tmp_path / "pdm_modulator.sv").write_text(source[:inertial] + transport + source[end:])
    (tmp_path / "pdm_modulator_check.sv").write_text(
        open(os.path.join(model_sim.MODEL, "pdm_modulator_check.sv")).read())
    executable = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(tmp_path / "pdm_modulator.sv"),
                    str(tmp_path / "pdm_modulator_check.sv")], check=True)
    with pytest.raises(model_sim.SimulationError, match="FAIL  a bump shorter than the output delay is dropped"):
        model_sim.run(str(executable), {"params": RECORDED_TT})


def test_self_check_measures_the_output_delay(tmp_path):
    text = model_sim.self_check(str(tmp_path), RECORDED_TT)
    delay = float(re.search(r"output delay ([0-9.]+) ns", text).group(1))
    assert 200 < delay < 400
    assert "ok    a bump shorter than the output delay is dropped" in text.splitlines()


# noise

NOISE_OFF = dict.fromkeys(model_sim.NOISE, 0.0)
# a record of 20 ms from 100 us, read from 100 Hz to 40 kHz for the timing noise and to 8 kHz for the input
RECORD_START, RECORD = 100e-6, 20e-3
RECORD_STOP = RECORD_START + RECORD + 20e-6
EDGE_RATE = 2 * 100e3
HEIGHT = 1.2


def noisy_power(tmp_path, params, noise, high_hz, seed=3):
    path = model_sim.pdm_trace(str(tmp_path), params, RECORD_STOP, noise=dict(NOISE_OFF, **noise), seed=seed)
    intervals, low, high = spectrum.read_train(path, RECORD_START, RECORD)
    return spectrum.band_power(intervals, RECORD_START, RECORD, 100.0, high_hz, high, low)


def test_zero_noise_leaves_the_run_exactly_as_it_was(tmp_path):
    plain = model_sim.pdm_trace(str(tmp_path), RECORDED_TT, 1.2e-3, iin_amp=1.6e-6, tone_hz=1e3, name="plain")
    quiet = model_sim.pdm_trace(str(tmp_path), RECORDED_TT, 1.2e-3, iin_amp=1.6e-6, tone_hz=1e3, name="quiet",
                                noise=NOISE_OFF, seed=5)
    assert open(plain).read() == open(quiet).read()


def test_same_seed_same_noise(tmp_path):
    noise = dict(NOISE_OFF, noise_jitter_top_ns=20.0, noise_input_pa_rthz=50.0)
    first = model_sim.pdm_trace(str(tmp_path), RECORDED_TT, 0.2e-3, name="first", noise=noise, seed=4)
    again = model_sim.pdm_trace(str(tmp_path), RECORDED_TT, 0.2e-3, name="again", noise=noise, seed=4)
    other = model_sim.pdm_trace(str(tmp_path), RECORDED_TT, 0.2e-3, name="other", noise=noise, seed=5)
    assert open(first).read() == open(again).read()
    assert open(first).read() != open(other).read()


# With 100 ns output and window delays the ideal modulator keeps every draw of 5 ns above zero delay.
# A crossing moved by t moves the area by HEIGHT t. A reversal moved by t lengthens the period by 2 t
# at equal ramps, and moves the area of the period by 2 t times the duty (one half), so each event
# adds the one-sided density 2 fc (HEIGHT sigma)^2.
@pytest.mark.parametrize("names", [
    ("noise_jitter_crossing_up_ns", "noise_jitter_crossing_down_ns"),
    ("noise_jitter_top_ns",),
    ("noise_jitter_bottom_ns",),
])
def test_timing_noise_gives_its_density(tmp_path, names):
    params = with_delays(tmp_path, "delays.params", 100e-9, 100e-9, 100e-9, 100e-9)
    sigma = 5e-9
    power = noisy_power(tmp_path, params, dict.fromkeys(names, 1e9 * sigma), 40e3)
    expected = len(names) * EDGE_RATE / 2 * 2 * (HEIGHT * sigma) ** 2 * (40e3 - 100.0)
    assert power == pytest.approx(expected, rel=0.2)


def test_input_noise_gives_its_density_through_the_gain(tmp_path):
    # read to 20 kHz through the driver's 30 kHz Butterworth, because the windowed estimate of a
    # 20 ms record to 8 kHz alone scatters by 14% from seed to seed
    density = 200e-12
    power = noisy_power(tmp_path, IDEAL, {"noise_input_pa_rthz": 1e12 * density}, 20e3)
    gain = HEIGHT / (ITHMAX - ITHMIN)
    frequency = np.linspace(100.0, 20e3, 2001)
    shape = np.trapezoid(1 / (1 + (frequency / 30e3) ** 4), frequency)
    assert power == pytest.approx((gain * density) ** 2 * shape, rel=0.2)


@pytest.mark.parametrize("plusargs, message", [
    ({"noise_jitter_top_ns": "5"}, "needs a \\+seed"),
    ({"noise_input_pa_rthz": "5"}, "needs a \\+seed"),
    ({"noise_jitter_top_ns": "5x", "seed": "1"}, "not a number"),
    ({"noise_jitter_bottom_ns": "-1", "seed": "1"}, "must not be negative"),
    ({"noise_input_pa_rthz": "-1", "seed": "1"}, "must not be negative"),
    ({"noise_jitter_top_ns": "5", "seed": "1.5"}, "not a seed"),
])
def test_garbled_or_unseeded_noise_fails(run_executable, tmp_path, plusargs, message):
    with pytest.raises(model_sim.SimulationError, match=message):
        model_sim.run(run_executable, dict(params=IDEAL, stop_s="1e-6", **plusargs), out=str(tmp_path / "pdm.txt"))


def test_noise_without_every_size_or_a_seed_is_refused(tmp_path):
    with pytest.raises(model_sim.SimulationError, match="exactly"):
        model_sim.pdm_trace(str(tmp_path), IDEAL, 1e-6, noise={"noise_jitter_top_ns": 5.0}, seed=1)
    with pytest.raises(model_sim.SimulationError, match="seed"):
        model_sim.pdm_trace(str(tmp_path), IDEAL, 1e-6, noise=NOISE_OFF)
