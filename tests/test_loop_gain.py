import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_gain  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def analytic_margin(gm, r1=1e5, c1=1e-9, r2=1e3, c2=1e-9):
    frequency = np.logspace(0, 9, 400001)
    s = 2j * np.pi * frequency
    gain = gm * r1 / ((1 + s * r1 * c1) * (1 + s * r2 * c2))
    k = np.argmax(np.abs(gain) < 1)
    return 180 + np.degrees(np.angle(gain[k])), frequency[k]


def run(tmp_path, monkeypatch, capsys, config_text):
    for name in ("two_pole_cell.spice", "two_pole_bench.cir"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    config = tmp_path / "loops.toml"
    config.write_text(config_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status = loop_gain.main([str(config)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def config(cases, device="e2", terminal=3, device_drives="false"):
    return f"""template = "two_pole_bench.cir"
netlist = "two_pole_cell.spice"
sweep = "dec 50 1 1e9"
[[loop]]
name = "loop"
cell = "two_pole"
device = "{device}"
terminal = {terminal}
instance = "xdut"
device_drives = {device_drives}
cases = [{cases}]
"""




def test_margin_and_crossover_match_the_analytic_loop(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is required"
    status, figures = run(tmp_path, monkeypatch, capsys, config('{name = "a"}'))
    margin, crossing = analytic_margin(1e-3)
    assert status == 0
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_loop_a_mhz"] * 1e6 == pytest.approx(crossing, rel=0.01)
    assert figures["dc_gain_loop_a_db"] == pytest.approx(40.0, abs=0.1)


def test_break_at_a_loaded_terminal_gives_the_same_loop(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys, config('{name = "a"}', device="r2", terminal=1))
    assert status == 0
    assert figures["phase_margin_deg"] == pytest.approx(analytic_margin(1e-3)[0], abs=0.3)


def test_break_at_a_driving_terminal(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys,
                          config('{name = "a"}', device="g1", terminal=1, device_drives="true"))
    assert status == 0
    assert figures["phase_margin_deg"] == pytest.approx(analytic_margin(1e-3)[0], abs=0.3)


def test_break_in_the_wrong_direction_fails(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys, config('{name = "a"}', device="g1", terminal=1))
    assert status == 1


def test_least_margin_in_both_orders(tmp_path, monkeypatch, capsys):
    low, high = analytic_margin(1e-3)[0], analytic_margin(1e-4)[0]
    assert high - low > 20
    for cases in ('{name = "a"}, {name = "b", gm = "0.1m"}', '{name = "b", gm = "0.1m"}, {name = "a"}'):
        status, figures = run(tmp_path, monkeypatch, capsys, config(cases))
        assert status == 0
        assert figures["phase_margin_deg"] == pytest.approx(low, abs=0.3)
        assert figures["pm_loop_b_deg"] == pytest.approx(high, abs=0.3)


def test_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, monkeypatch, capsys, config('{name = "a", gm = "-1m"}'))
    assert status == 1


def test_loop_gain_below_one_fails(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, monkeypatch, capsys, config('{name = "a", gm = "1u"}'))
    assert status == 1


def test_missing_device_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.insert_probe(".subckt a x\nr1 x 0 1k\n.ends a\n", "a", "r9", 1)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.insert_probe(".subckt a x\nr1 x 0 1k\n.ends a\n", "b", "r1", 1)


def test_probe_goes_between_net_and_terminal():
    text, net = loop_gain.insert_probe(".subckt a x y\nm1 d g s b nmos\n.ends a\n", "a", "m1", 2)
    assert net == "g"
    assert "m1 d loop_y s b nmos" in text
    assert "vloop_probe g loop_y dc 0 ac {loop_v}" in text
    text, net = loop_gain.insert_probe(".subckt a x y\nm1 d g s b nmos\n.ends a\n", "a", "m1", 1, True)
    assert net == "loop_y"
    assert "vloop_probe loop_y d dc 0 ac {loop_v}" in text
    assert "iloop_probe 0 d dc 0 ac {loop_i}" in text


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("1 2 3\n1 x 3\n")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_complex(str(path))
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_complex(str(tmp_path / "absent.txt"))


def test_with_schematic_replaces_one_cell():
    netlist = ".subckt a x\nr1 x 0 1k\n.ends a\n.subckt b y\nx1 y 0 z\n.ends b\n"
    schematic = ".subckt b y\nrload y 0 2k\n.ends b\n"
    result = loop_gain.with_schematic(netlist, "b", schematic)
    assert "rload y 0 2k" in result and "x1 y 0 z" not in result
    assert "r1 x 0 1k" in result


def test_with_schematic_missing_cell_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.with_schematic(".subckt a x\n.ends a\n", "b", ".subckt b y\n.ends b\n")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.with_schematic(".subckt b y\n.ends b\n", "b", ".subckt c y\n.ends c\n")
