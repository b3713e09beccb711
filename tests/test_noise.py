import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BOLTZMANN = 1.380649e-23


def write_raw(path, frequency, vectors, points=None, axis="frequency"):
    names = [axis] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(frequency)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = np.column_stack([frequency] + [vectors[name] for name in vectors]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def grid():
    return np.logspace(1, 9, 81)


# integration

def test_white_density_over_band():
    frequency = grid()
    psd = np.full_like(frequency, 4e-24)
    assert noise.band_power(frequency, psd, 100, 8e3) == pytest.approx(4e-24 * 7900, rel=1e-9)
    assert noise.band_density(frequency, psd) == pytest.approx(4e-24, rel=1e-9)


def test_coherent_power_of_flat_product():
    frequency = grid()
    product = np.full_like(frequency, 3e-24)
    delay = 2.5e-6
    expected = 3e-24 * (math.sin(2 * math.pi * 1e6 * delay) - math.sin(2 * math.pi * 8e3 * delay)) / (2 * math.pi * delay)
    assert noise.coherent_power(frequency, product, delay, 8e3, 1e6) == pytest.approx(expected, rel=1e-3)
    assert noise.coherent_power(frequency, product, -delay, 8e3, 1e6) == pytest.approx(expected, rel=1e-3)
    assert noise.coherent_power(frequency, product, 0.0, 8e3, 1e6) == pytest.approx(3e-24 * 992e3, rel=1e-9)


def test_coherent_power_of_one_pole():
    frequency = grid()
    pole, delay = 2e5, 1e-6
    product = 1e-24 / (1 + (frequency / pole) ** 2)
    fine = np.linspace(8e3, 1e7, 2_000_001)
    expected = np.trapezoid(1e-24 / (1 + (fine / pole) ** 2) * np.cos(2 * math.pi * fine * delay), fine)
    assert noise.coherent_power(frequency, product, delay, 8e3, 1e7) == pytest.approx(expected, rel=0.01)


def test_coherent_power_of_a_long_delay_to_a_high_frequency():
    frequency = grid()
    pole, delay = 3e6, 7.5e-6
    product = 1e-24 / (1 + (frequency / pole) ** 2)
    fine = np.linspace(8e3, 1e9, 20_000_001)
    expected = np.trapezoid(1e-24 / (1 + (fine / pole) ** 2) * np.cos(2 * math.pi * fine * delay), fine)
    assert noise.coherent_power(frequency, product, delay, 8e3, 1e9) == pytest.approx(expected, rel=0.02, abs=1e-22)


def test_coherent_power_rejects_bad_input():
    frequency = grid()
    with pytest.raises(noise.NoiseError):
        noise.coherent_power(frequency, np.ones(81), 1e-6, 1e3, 1e10)
    with pytest.raises(noise.NoiseError):
        noise.coherent_power(frequency, -np.ones(81), 1e-6, 1e4, 1e6)


def events_of_one_period(period=10e-6, duty=0.5):
    slope = 0.8
    span = slope * period / 2
    turn = 2 / slope
    return [
        ("bottom", noise.edge_gain(turn, 1 - duty, period, span), 0.0),
        ("crossing_up", -noise.edge_gain(1 / slope, 1.0, period, span), period / 4),
        ("top", noise.edge_gain(turn, duty, period, span), period / 2),
        ("crossing_down", -noise.edge_gain(1 / slope, 1.0, period, span), 3 * period / 4),
    ]


def products_of(magnitudes):
    names = ["bottom", "crossing_up", "top", "crossing_down"]
    return {(first, second): magnitudes[first] * magnitudes[second]
            for k, first in enumerate(names) for second in names[k:]}


def one_pole(frequency, pole, level=1e-12):
    return level / np.sqrt(1 + (frequency / pole) ** 2)


def test_one_event_alone_is_its_own_variance():
    frequency = grid()
    zero = np.zeros(81)
    density = one_pole(frequency, 1e6, 2e-12)
    magnitudes = {"bottom": zero, "crossing_up": zero, "top": density, "crossing_down": zero}
    shares, alone = noise.event_variances(frequency, products_of(magnitudes), events_of_one_period())
    expected = 0.5 ** 2 * 4e-24 * 1e6 * (math.pi / 2 - math.atan(8e3 / 1e6))
    assert shares["top"] == pytest.approx(expected, rel=0.01)
    assert alone["top"] == pytest.approx(expected, rel=0.01)
    assert shares["crossing_up"] == 0 and shares["bottom"] == 0


def test_common_ratio_cancels_below_the_carrier():
    frequency = grid()
    shape = one_pole(frequency, 2e4, 1e-12) * np.sqrt(1e3 / frequency)
    levels = {"bottom": 0.5e-6, "crossing_up": 2.5e-6, "top": 4.5e-6, "crossing_down": 2.5e-6}
    common, alone = noise.event_variances(
        frequency, products_of({name: level / 1e-6 * shape for name, level in levels.items()}),
        events_of_one_period())
    assert 0 <= sum(common.values()) < 0.05 * sum(alone.values())


def test_common_noise_at_high_frequency_adds_as_if_independent():
    frequency = grid()
    density = np.where(frequency < 1e8, 1e-12, 0.0)
    magnitudes = {name: density for name in ("bottom", "crossing_up", "top", "crossing_down")}
    events = events_of_one_period()
    common, _ = noise.event_variances(frequency, products_of(magnitudes), events, low=1e7, high=1e8)
    independent = sum(weight ** 2 for _, weight, _ in events) * 1e-24 * (1e8 - 1e7)
    assert sum(common.values()) == pytest.approx(independent, rel=0.02)


def test_noise_that_does_not_roll_off_fails():
    frequency = grid()
    flat = np.full(81, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.event_variances(frequency, products_of({name: flat for name in
                                                      ("bottom", "crossing_up", "top", "crossing_down")}),
                              events_of_one_period())


def test_missing_product_fails():
    frequency = grid()
    products = products_of({name: one_pole(frequency, 1e6) for name in
                            ("bottom", "crossing_up", "top", "crossing_down")})
    del products[("crossing_up", "top")]
    with pytest.raises(noise.NoiseError):
        noise.event_variances(frequency, products, events_of_one_period())


# decision node and slew

def test_one_pole_node_voltage():
    frequency = np.logspace(1, 10, 181)
    density, pole = 3e-18, 2e5
    node = density / (1 + (frequency / pole) ** 2)
    assert noise.band_power(frequency, node, 10, 1e10) == pytest.approx(density * pole * math.pi / 2, rel=0.01)


def test_slew_of_a_known_ramp():
    time = np.linspace(0, 1e-6, 1001)
    rising = np.clip(0.6 + 2e7 * (time - 0.4e-6), 0, 1.2)
    crossing, slew = noise.trip_slew(time, rising, 0.6, 0.2e-6, 1e-6)
    assert crossing == pytest.approx(0.4e-6, abs=1e-12)
    assert slew == pytest.approx(2e7, rel=1e-6)
    crossing, slew = noise.trip_slew(time, 1.2 - rising, 0.6, 0.2e-6, 1e-6)
    assert slew == pytest.approx(-2e7, rel=1e-6)


def test_slew_of_a_curved_edge_is_its_local_slope():
    time = np.linspace(0, 1e-6, 20001)
    voltage = 1.2 / (1 + np.exp(-(time - 0.5e-6) / 20e-9))
    _, slew = noise.trip_slew(time, voltage, 0.6, 0, 1e-6)
    assert slew == pytest.approx(1.2 / (4 * 20e-9), rel=0.01)


def test_transient_without_a_crossing_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(noise.NoiseError):
        noise.trip_slew(time, np.full(101, 0.1), 0.6, 0, 1e-6)
    with pytest.raises(noise.NoiseError):
        noise.trip_slew(time, np.linspace(0, 1.2, 101), 0.6, 0.8e-6, 1e-6)
    with pytest.raises(noise.NoiseError):
        noise.trip_slew(time, np.linspace(0, 1.2, 50), 0.6, 0, 1e-6)


def test_known_slew_gives_the_known_jitter():
    frequency = grid()
    gain = one_pole(frequency, 1e6, 1e8)
    slope, slew = 0.8, 4e7
    referral = noise.event_referral(gain, slew, slope)
    node = 2e-6 * np.ones(81)
    assert referral[-1] * node[-1] == pytest.approx(node[-1] * slope / slew)
    assert referral[0] == pytest.approx(1 / 1e8)
    sigma_v, weight = 0.05, 0.5
    variance = (weight * sigma_v * slope / slew) ** 2
    assert noise.jitter(variance, weight, slope) == pytest.approx(sigma_v / slew)
    assert noise.jitter(variance, -weight, slope) == pytest.approx(sigma_v / slew)
    with pytest.raises(noise.NoiseError):
        noise.event_referral(gain, 0.0, slope)
    with pytest.raises(noise.NoiseError):
        noise.jitter(variance, 0.0, slope)


def test_large_signal_gain_stops_at_the_low_frequency_gain():
    frequency = grid()
    gain = one_pole(frequency, 1e6, 1e8)
    referral = noise.event_referral(gain, 1e9, 0.8)
    assert np.allclose(referral, 1 / 1e8)


def test_noise_bandwidth_of_one_pole_and_of_a_fast_node():
    frequency = np.logspace(1, 10, 181)
    pole = 1e6
    gain = one_pole(frequency, pole, 1e8)
    quasi_static = noise.event_referral(gain, 1e8 * 0.8, 0.8)
    assert noise.noise_bandwidth(frequency, gain, quasi_static) == pytest.approx(
        pole * (math.pi / 2 - math.atan(8e3 / pole)), rel=0.01)
    fast = noise.event_referral(gain, 0.25e8 * 0.8, 0.8)
    corner = pole * math.sqrt(15)
    expected = corner - 8e3 + 16 * pole * (math.pi / 2 - math.atan(corner / pole))
    assert noise.noise_bandwidth(frequency, gain, fast) == pytest.approx(expected, rel=0.01)


def test_shot_floor_of_two_currents():
    assert noise.shot_floor(4e-6, 1e6) == pytest.approx(math.sqrt(4 * 1.602176634e-19 * 4e-6 * 1e6))
    with pytest.raises(noise.NoiseError):
        noise.shot_floor(4e-6, 0)


def test_ramp_follows_the_triangle_through_zero():
    points, windows = noise.ramp(-2e-6, [("up", 1.0, 2e-6), ("down", 0.5, -1e-6)])
    assert points[:3] == [(0.0, 0.0), (noise.RAMP_JUMP, -2e-6), (noise.RAMP_SETTLE, -2e-6)]
    assert windows[0] == pytest.approx(("up", noise.RAMP_SETTLE + 2e-6, noise.RAMP_SETTLE + 4e-6))
    assert windows[1][1] == pytest.approx(noise.RAMP_SETTLE + 8e-6)
    assert points[-1] == pytest.approx((noise.RAMP_SETTLE + 10e-6, -1e-6))
    with pytest.raises(noise.NoiseError):
        noise.ramp(1e-6, [("up", 1.0, 2e-6)])


def test_one_over_f_over_band():
    frequency = grid()
    assert noise.band_power(frequency, 1e-20 / frequency, 100, 8e3) == pytest.approx(1e-20 * math.log(80), rel=1e-9)


def test_band_outside_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(noise.NoiseError):
        noise.band_power(frequency, np.ones(31), 100, 8e3)


def test_corner_of_one_pole():
    frequency = grid()
    gain = 1e5 / np.sqrt(1 + (frequency / 3e5) ** 2)
    assert noise.corner_frequency(frequency, gain) == pytest.approx(3e5, rel=0.02)
    with pytest.raises(noise.NoiseError):
        noise.corner_frequency(frequency, np.ones_like(frequency))


# referral

def test_sampled_white_noise_density():
    assert noise.sampled_density(1e-16, 1e5) == pytest.approx(2e-21)


def test_held_samples_have_the_stated_density():
    rate, hold = 1e5, 64
    samples = np.random.default_rng(1).normal(0, 1e-8, 4096)
    signal = np.repeat(samples, hold)
    step = 1 / (rate * hold)
    spectrum = np.abs(np.fft.rfft(signal)) ** 2 * 2 * step / len(signal)
    frequency = np.fft.rfftfreq(len(signal), step)
    low = spectrum[(frequency > 0) & (frequency < 0.1 * rate)].mean()
    assert low == pytest.approx(noise.sampled_density(1e-16, rate), rel=0.1)


def test_crossing_edge_gain_is_half():
    slope, period = 0.8, 10e-6
    span = slope * period / 2
    assert noise.edge_gain(1 / slope, 1.0, period, span) == pytest.approx(0.5)


def test_reversal_edge_gain_follows_its_stretch():
    slope, period = 0.8, 10e-6
    span = slope * period / 2
    top = noise.edge_gain(2 / slope, 0.3, period, span)
    bottom = noise.edge_gain(2 / slope, 0.7, period, span)
    assert top == pytest.approx(0.3)
    assert bottom == pytest.approx(0.7)


def test_capacitor_leg_of_white_noise():
    slope, density, icap = 0.8, 2e-24, 2e-7
    currents = [0.5e-6, 2.5e-6]
    duration = 2e-6 / slope
    expected = (slope / icap) ** 2 * density / 2 * duration
    assert noise.leg_variance(currents, [density] * 2, [icap, -icap], slope) == pytest.approx(expected)
    with pytest.raises(noise.NoiseError):
        noise.leg_variance(currents[::-1], [density] * 2, [icap] * 2, slope)
    with pytest.raises(noise.NoiseError):
        noise.leg_variance(currents, [density] * 2, [icap, 0], slope)


def test_capacitor_leg_weights_the_low_current_end():
    rising = noise.leg_variance([1e-6, 2e-6], [1e-24, 1e-24], [1e-7, 2e-7], 1.0)
    assert rising == pytest.approx(1e-6 * 0.5 * (5e-24 / 1e-14 + 5e-24 / 4e-14))


def test_dynamic_range_of_known_noise():
    density = (noise.FULL_SCALE_RMS / 1000) ** 2 / 7900
    assert noise.dynamic_range_db(density) == pytest.approx(60.0)
    assert noise.FULL_SCALE_RMS == pytest.approx(1.4142e-6, rel=1e-4)


def test_terms_largest_first_in_both_orders():
    for terms in ({"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}):
        ordered = noise.largest_first(terms)
        assert [name for name, _, _ in ordered] == ["b", "a"]
        assert [share for _, _, share in ordered] == pytest.approx([75.0, 25.0])


# spectrum files

def test_raw_file_and_device_totals(tmp_path):
    frequency = grid()
    first, second = np.full(81, 3e-9), np.full(81, 4e-9)
    vectors = {"inoise_spectrum": np.full(81, 1e-12), "onoise_spectrum": np.full(81, 5e-9),
               "onoise_n.xa.m1.nsg13_lv_nmos": first, "onoise_n.xa.m1.nsg13_lv_nmos_idid": first,
               "onoise_r2": second, "onoise_r2_thermal": second}
    path = tmp_path / "plot.raw"
    write_raw(path, frequency, vectors)
    read_frequency, read_vectors = noise.read_raw(str(path))
    assert np.allclose(read_frequency, frequency)
    totals = noise.device_densities(read_vectors)
    assert sorted(totals) == ["n.xa.m1.nsg13_lv_nmos", "r2"]


def test_device_totals_must_add_up(tmp_path):
    vectors = {"inoise_spectrum": np.ones(3), "onoise_spectrum": np.full(3, 2.0), "onoise_r1": np.ones(3)}
    with pytest.raises(noise.NoiseError):
        noise.device_densities(vectors)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(tmp_path / "absent.raw"))


def test_truncated_spectrum_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, grid(), {"inoise_spectrum": np.ones(81), "onoise_spectrum": np.ones(81)}, points=90)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(path))


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: test\nNo. Variables: two\nBinary:\n" + bytes(64))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(path))
    path.write_text("frequency onoise_spectrum\n1 2\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(path))


def test_spectrum_without_output_fails(tmp_path):
    path = tmp_path / "plain.raw"
    write_raw(path, grid(), {"inoise_spectrum": np.ones(81)})
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(path))


def test_non_finite_spectrum_fails(tmp_path):
    path = tmp_path / "nan.raw"
    values = np.ones(81)
    values[5] = np.nan
    write_raw(path, grid(), {"inoise_spectrum": values, "onoise_spectrum": np.ones(81)})
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(path))


def test_transient_file(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "tran.raw"
    write_raw(path, time, {"v(decision)": time * 1e6, "v(vdd)": np.full(11, 1.2)}, axis="time")
    read_time, vectors = noise.read_transient(str(path), ["v(decision)", "v(vdd)"])
    assert np.allclose(read_time, time) and np.allclose(vectors["v(decision)"], time * 1e6)
    with pytest.raises(noise.NoiseError):
        noise.read_transient(str(path), ["v(resetq)"])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(str(path))
    write_raw(path, time[::-1], {"v(decision)": time}, axis="time")
    with pytest.raises(noise.NoiseError):
        noise.read_transient(str(path), ["v(decision)"])
    with pytest.raises(noise.NoiseError):
        noise.read_transient(str(tmp_path / "absent.raw"), ["v(decision)"])


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vcapacitor) = -2.3e-07\n")
    with pytest.raises(noise.NoiseError):
        noise.read_op(str(path))
    path.write_text("i(vcapacitor) = -2.3e-07\ni(vsense) = 2.4e-06\n")
    assert noise.read_op(str(path)) == (-2.3e-7, 2.4e-6)


def test_missing_parameter_fails(tmp_path, monkeypatch):
    params = tmp_path / "short.params"
    params.write_text("vdd_v 1.2\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(params))
    monkeypatch.setenv("SIGNOFF_HEADER", str(params))
    assert noise.main([str(params)]) == 1
    assert noise.main([str(tmp_path / "absent.params")]) == 1


def test_missing_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.main([os.path.join(CASES, "model_ideal.params")]) == 1


# ngspice

def test_resistor_noise_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(os.path.join(CASES, "noise_resistor.cir"), tmp_path)
    subprocess.run(["ngspice", "-b", "noise_resistor.cir"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    frequency, vectors = noise.read_raw(str(tmp_path / "noise_resistor.raw"))
    totals = noise.device_densities(vectors)
    current = {name: (density / (vectors["onoise_spectrum"] / vectors["inoise_spectrum"])) ** 2
               for name, density in totals.items()}
    kt4 = 4 * BOLTZMANN * 300.15
    assert np.allclose(current["r1"], kt4 / 1e6, rtol=0.01)
    assert np.allclose(current["r2"], kt4 / 3e6, rtol=0.01)


# one device alone

def kept_for(magnitudes, other=None):
    """What estimate() keeps, for one device 'dev' with the given magnitude at each comparison."""
    frequency = grid()
    events = {name: (weight, time, 0.8) for name, weight, time in events_of_one_period()}
    owner = {"bottom": "bottom", "crossing_up": "crossing", "top": "top", "crossing_down": "crossing"}
    decision = {name: {"dev": magnitude} for name, magnitude in magnitudes.items()}
    if other is not None:
        for name in decision:
            decision[name]["other"] = other
    referral = {name: np.ones(81) for name in events}
    return {"frequency": frequency, "decision": decision, "referral": referral, "owner": owner,
            "events": events, "span": 4e-6, "period": 10e-6}


def test_device_spread_of_one_event():
    frequency = grid()
    zero = np.zeros(81)
    for level in (2e-12, 4e-12):
        kept = kept_for({"bottom": zero, "crossing": zero, "top": one_pole(frequency, 1e6, level)},
                        other=one_pole(frequency, 1e6, 50e-12))
        spread, alone = noise.device_spread(kept, "dev")
        variance = 0.5 ** 2 * level ** 2 * 1e6 * (math.pi / 2 - math.atan(8e3 / 1e6))
        assert spread == pytest.approx(math.sqrt(variance) / 4e-6, rel=0.01)
        assert alone["top"] == pytest.approx(variance, rel=0.01)


def test_device_spread_without_the_device_fails():
    frequency = grid()
    kept = kept_for({"bottom": one_pole(frequency, 1e6), "crossing": one_pole(frequency, 1e6),
                     "top": one_pole(frequency, 1e6)})
    del kept["decision"]["bottom"]["dev"]
    with pytest.raises(noise.NoiseError):
        noise.device_spread(kept, "dev")


def test_find_device_by_instance_path():
    densities = {"n.xcompander.xmvb.nsg13_lv_pmos": 1, "n.xcompander.xmvbx.nsg13_lv_pmos": 2}
    assert noise.find_device(densities, "xcompander.xmvb") == "n.xcompander.xmvb.nsg13_lv_pmos"
    with pytest.raises(noise.NoiseError):
        noise.find_device(densities, "xcompander.xmr")
    with pytest.raises(noise.NoiseError):
        noise.find_device({"n.xa.xm1.n": 1, "m.xa.xm1.m": 2}, "xa.xm1")


def test_white_density_of_a_flat_and_of_a_sloped_device():
    frequency = grid()
    assert noise.white_density(frequency, np.full(81, 0.37e-12)) == pytest.approx(0.37e-12, rel=1e-6)
    assert noise.white_density(frequency, np.full(81, 0.74e-12)) == pytest.approx(0.74e-12, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.white_density(frequency, 0.37e-12 * np.sqrt(1e6 / frequency))
    with pytest.raises(noise.NoiseError):
        noise.white_density(frequency, np.zeros(81))


def test_device_needs_its_nodes():
    with pytest.raises(SystemExit):
        noise.main([os.path.join(CASES, "model_ideal.params"), "--device", "xcompander.xmvb"])
