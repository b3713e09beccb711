import os
import sys

import pytest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(tmp_path, check, shapes):
    return layout_rules.main([check, write(tmp_path / "case.gds", shapes)])


def nplus(box):
    return [(ACTIV, box)]


def tie(box):
    return [(ACTIV, box), (PSD, box)]


# latch-up: a 1 um N+ square at a given far-edge distance from a 1 um tie

def test_latchup_far_edge_at_the_reach(tmp_path, capsys):
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((20.1, 0, 21.1, 1))) == 1
    assert "lu_b_violations = 1" in capsys.readouterr().out
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((19.9, 0, 20.9, 1))) == 0
    assert "lu_b_violations = 0" in capsys.readouterr().out


def test_latchup_threshold_both_orders(tmp_path):
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((1.5, 0, 20.9, 1))) == 0
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((1.5, 0, 21.1, 1))) == 1
    assert run(tmp_path, "latchup", tie((30, 0, 31, 1)) + nplus((10.1, 0, 29.5, 1))) == 0
    assert run(tmp_path, "latchup", tie((30, 0, 31, 1)) + nplus((9.9, 0, 29.5, 1))) == 1


def test_latchup_counts_every_part_of_a_long_area(tmp_path):
    # the near end touches the reach but the far end lies 29 um out
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((2, 0, 30, 1))) == 1


def test_latchup_distance_is_euclidean(tmp_path):
    # 14 um in x and y is 19.8 um, 14.3 um in both is 20.2 um
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((15, 15, 15.05, 15.05))) == 0
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((15.3, 15.3, 15.35, 15.35))) == 1


def test_latchup_ignores_nwell_and_well_ties(tmp_path):
    well = [(NWELL, (40, -5, 60, 5))]
    assert run(tmp_path, "latchup", tie((0, 0, 1, 1)) + nplus((45, 0, 46, 1)) + well) == 0
    # a p+ area inside the well is no substrate tie
    assert run(tmp_path, "latchup", tie((41, 0, 42, 1)) + nplus((20, 0, 21, 1)) + well) == 1


# wide-metal spacing: a wide line beside a narrow one over a parallel run

def pair(layer, width, space, run_um, narrow=0.16, wide_first=True):
    if wide_first:
        return [(layer, (0, 0, width, run_um)), (layer, (width + space, 0, width + space + narrow, run_um))]
    return [(layer, (0, 0, narrow, run_um)), (layer, (narrow + space, 0, narrow + space + width, run_um))]


@pytest.mark.parametrize("layer,width,run_um,space", [
    (METAL1, 0.30, 1.0, 0.22),
    (METAL2, 0.39, 1.0, 0.24),
    (METAL5, 0.39, 1.0, 0.24),
    (METAL1, 10.0, 10.0, 0.60),
    (METAL2, 10.0, 10.0, 0.60),
    (TOPMETAL2, 5.0, 50.0, 5.0),
])
@pytest.mark.parametrize("wide_first", [True, False])
def test_spacing_thresholds(tmp_path, layer, width, run_um, space, wide_first):
    over = width + 0.01
    longer = run_um + 0.01
    # space just below and exactly at the rule
    assert run(tmp_path, "spacing", pair(layer, over, space - 0.005, longer, wide_first=wide_first)) == 1
    assert run(tmp_path, "spacing", pair(layer, over, space, longer, wide_first=wide_first)) == 0
    # the line exactly at the width, and the run exactly at its length, are not wide or long
    assert run(tmp_path, "spacing", pair(layer, width, space - 0.005, longer, wide_first=wide_first)) == 0
    assert run(tmp_path, "spacing", pair(layer, over, space - 0.005, run_um, wide_first=wide_first)) == 0


def test_spacing_prints_each_rule(tmp_path, capsys):
    assert run(tmp_path, "spacing", pair(METAL2, 0.4, 0.2, 2.0)) == 1
    out = capsys.readouterr().out
    assert "mn_e_violations = 1" in out
    assert "m1_e_violations = 0" in out
    assert "tm2_br_violations = 0" in out


def test_spacing_two_wide_lines_and_a_notch(tmp_path):
    assert run(tmp_path, "spacing", pair(METAL1, 0.5, 0.21, 5.0, narrow=0.5)) == 1
    notch = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.87, 5.5)), (METAL1, (0, 5, 0.87, 5.5))]
    assert run(tmp_path, "spacing", notch) == 1


def test_spacing_parallel_run_is_the_overlap(tmp_path):
    shapes = [(METAL1, (0, 0, 0.31, 5)), (METAL1, (0.52, 4.0, 0.68, 9))]
    assert run(tmp_path, "spacing", shapes) == 0
    shapes = [(METAL1, (0, 0, 0.31, 5)), (METAL1, (0.52, 3.9, 0.68, 9))]
    assert run(tmp_path, "spacing", shapes) == 1


def test_missing_and_garbled_layouts_fail(tmp_path):
    assert layout_rules.main(["latchup", str(tmp_path / "none.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    assert layout_rules.main(["spacing", str(garbled)]) == 2
    assert layout_rules.main(["latchup", str(garbled)]) == 2


def test_layout_without_the_layers_fails(tmp_path):
    assert run(tmp_path, "latchup", [(METAL1, (0, 0, 1, 1))]) == 2
    assert run(tmp_path, "spacing", [(ACTIV, (0, 0, 1, 1))]) == 2
