# -----------------------------------------------------------------------------
# test_rules.py: LU.b and wide-line spacing on small drawn cases
# -----------------------------------------------------------------------------

import pytest

import klayout.db as db

from tsuru import rules

UM = 1000  # database units per um


@pytest.fixture(scope="module")
def numbers():
    return rules.layer_numbers(rules.kit_layer_file())


def draw(path, numbers, shapes):
    """Write a one-cell GDS of (layer key, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    top = layout.create_cell("case")
    for key, x1, y1, x2, y2 in shapes:
        index = layout.layer(*numbers[key])
        top.shapes(index).insert(db.Box(round(x1 * UM), round(y1 * UM),
                                        round(x2 * UM), round(y2 * UM)))
    layout.write(str(path))
    return path


def counts(path):
    _, far, spacing = rules.check(path)
    return far.count(), len(spacing)


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_n_plus_within_reach_is_clean(tmp_path, numbers):
    shapes = tie(0, 0) + [("activ", 2, 0, 20.5, 1)]
    assert counts(draw(tmp_path / "near.gds", numbers, shapes)) == (0, 0)


def test_n_plus_beyond_reach_is_found(tmp_path, numbers):
    shapes = tie(0, 0) + [("activ", 2, 0, 21.5, 1)]
    assert counts(draw(tmp_path / "far.gds", numbers, shapes)) == (1, 0)


def test_far_part_found_on_either_side(tmp_path, numbers):
    shapes = tie(30, 0) + [("activ", 5, 0, 28, 1)]
    assert counts(draw(tmp_path / "left.gds", numbers, shapes)) == (1, 0)
    shapes = tie(0, 0) + tie(40, 0) + [("activ", 2, 0, 38, 1)]
    assert counts(draw(tmp_path / "between.gds", numbers, shapes)) == (0, 0)


def test_n_plus_in_nwell_and_p_plus_are_no_n_plus(tmp_path, numbers):
    shapes = tie(0, 0) + [
        ("activ", 40, 0, 45, 1), ("nwell", 39, -1, 46, 2),
        ("activ", 40, 10, 45, 11), ("psd", 39.8, 9.8, 45.2, 11.2)]
    assert counts(draw(tmp_path / "wells.gds", numbers, shapes)) == (0, 0)


def test_tie_inside_nwell_is_no_tie(tmp_path, numbers):
    shapes = tie(0, 0) + [("nwell", -1, -1, 2, 2), ("activ", 3, 0, 5, 1)]
    assert counts(draw(tmp_path / "welltie.gds", numbers, shapes)) == (1, 0)


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, space, run, expected", [
    ("metal1", 0.5,  0.20, 2.0, 1),    # under 0.22 beside a wide line
    ("metal1", 0.5,  0.23, 2.0, 0),
    ("metal1", 0.3,  0.20, 2.0, 0),    # 0.3 um is not wider than 0.3 um
    ("metal1", 0.5,  0.20, 0.8, 0),    # run under 1 um
    ("metal2", 0.5,  0.23, 2.0, 1),    # under 0.24
    ("metal2", 0.5,  0.25, 2.0, 0),
    ("metal4", 0.39, 0.22, 2.0, 0),
    ("metal5", 0.45, 0.22, 2.0, 1),
    ("metal3", 12.0, 0.50, 12.0, 1),   # under 0.6 beside a 12 um line
    ("metal3", 12.0, 0.65, 12.0, 0),
    ("metal3", 12.0, 0.50, 8.0, 0),    # run under 10 um keeps 0.24
    ("topmetal2", 6.0, 4.0, 60.0, 1),  # under 5 um
    ("topmetal2", 6.0, 5.5, 60.0, 0),
    ("topmetal2", 6.0, 4.0, 40.0, 0),  # run under 50 um
])
def test_wide_space(tmp_path, numbers, layer, width, space, run, expected):
    wide = (layer, 0, 0, width, run + 4)
    beside = (layer, width + space, 2, width + space + 0.3, 2 + run)
    path = draw(tmp_path / "left.gds", numbers, [wide, beside])
    assert counts(path) == (0, expected)

    # the wide line on the other side
    beside = (layer, -space - 0.3, 2, -space, 2 + run)
    path = draw(tmp_path / "right.gds", numbers, [wide, beside])
    assert counts(path) == (0, expected)


def test_wide_notch_is_found(tmp_path, numbers):
    shapes = [("metal2", 0, 0, 1, 5), ("metal2", 1, 0, 2, 1), ("metal2", 1.2, 1, 2, 5)]
    assert counts(draw(tmp_path / "notch.gds", numbers, shapes)) == (0, 1)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_prints_counts_and_fails_on_violation(tmp_path, numbers, capsys):
    clean = draw(tmp_path / "clean.gds", numbers, tie(0, 0) + [("activ", 2, 0, 10, 1)])
    assert rules.main([str(clean)]) == 0
    output = capsys.readouterr().out
    assert "lu_b_violations = 0" in output
    assert "wide_space_violations = 0" in output

    bad = draw(tmp_path / "bad.gds", numbers, tie(0, 0) + [
        ("activ", 2, 0, 30, 1), ("metal1", 0, 5, 0.5, 10), ("metal1", 0.7, 6, 1.0, 9)])
    assert rules.main([str(bad)]) == 1
    output = capsys.readouterr().out
    assert "lu_b_violations = 1" in output
    assert "wide_space_violations = 1" in output
    assert rules.main([str(bad), "--count-only"]) == 0


def test_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no stream file\n")
    assert rules.main([str(path)]) == 2


def test_empty_layout_fails(tmp_path, numbers):
    path = draw(tmp_path / "empty.gds", numbers, [])
    assert rules.main([str(path)]) == 2


def test_missing_layer_file_fails(tmp_path, numbers):
    clean = draw(tmp_path / "clean.gds", numbers, tie(0, 0))
    assert rules.main([str(clean), "--layers", str(tmp_path / "none.lyp")]) == 2
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                       "<source>1/0@1</source></properties></layer-properties>")
    assert rules.main([str(clean), "--layers", str(partial)]) == 2


def test_netlist_must_hold_the_top_cell(tmp_path, numbers):
    clean = draw(tmp_path / "clean.gds", numbers, tie(0, 0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n.SUBCKT case a\n.ends\n")
    assert rules.main([str(clean), "--netlist", str(netlist)]) == 0
    netlist.write_text(".subckt other a b\n.ends\n")
    assert rules.main([str(clean), "--netlist", str(netlist)]) == 2
    assert rules.main([str(clean), "--netlist", str(tmp_path / "none.spice")]) == 2
