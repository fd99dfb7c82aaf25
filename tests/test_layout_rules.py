import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_rules  # noqa: E402


def write(tmp_path, shapes, name="cell"):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def n_plus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def rules_of(violations):
    return sorted(line.split()[0] for line in violations)


# latch-up ties

@pytest.mark.parametrize("gap, caught", [(19.9, False), (20.0, False), (20.1, True)])
def test_tie_distance_at_its_edge(tmp_path, gap, caught):
    # the tie's near edge is gap um from the N+ area's far edge
    path = write(tmp_path, n_plus(0, 0) + tie(gap, 0))
    assert rules_of(layout_rules.check(path)) == (["LU.b"] if caught else [])


def test_n_plus_without_any_tie(tmp_path):
    violations = layout_rules.check(write(tmp_path, n_plus(0, 0)))
    assert rules_of(violations) == ["LU.b"] and "(0.000, 0.000) to (1.000, 1.000)" in violations[0]


def test_long_n_plus_area_is_judged_in_every_part(tmp_path):
    # a 50 um strip with a tie at one end: the far part is out of reach
    path = write(tmp_path, [(ACTIV, 0, 0, 50, 1)] + tie(-2, 0))
    violations = layout_rules.check(path)
    assert rules_of(violations) == ["LU.b"] and "(19.000, 0.000)" in violations[0]


def test_n_plus_in_an_n_well_needs_no_substrate_tie(tmp_path):
    path = write(tmp_path, n_plus(0, 0) + [(NWELL, -1, -1, 2, 2)])
    assert layout_rules.check(path) == []


def test_p_plus_in_an_n_well_is_no_substrate_tie(tmp_path):
    path = write(tmp_path, n_plus(0, 0) + tie(5, 0) + [(NWELL, 4, -1, 7, 2)])
    assert rules_of(layout_rules.check(path)) == ["LU.b"]


# wide-line spacing

def pair(layer, wide, space, run=5.0, narrow=0.2):
    return [(layer, 0, 0, wide, run), (layer, wide + space, 0, wide + space + narrow, run)]


@pytest.mark.parametrize("space, caught", [(0.21, True), (0.23, False)])
def test_metal1_beside_a_wide_line(tmp_path, space, caught):
    path = write(tmp_path, pair(M1, 0.5, space))
    assert rules_of(layout_rules.check(path)) == (["M1.e"] if caught else [])


def test_metal1_narrow_lines_are_not_judged(tmp_path):
    assert layout_rules.check(write(tmp_path, pair(M1, 0.2, 0.19))) == []


def test_metal1_short_run_is_not_judged(tmp_path):
    assert layout_rules.check(write(tmp_path, pair(M1, 0.5, 0.19, run=0.9))) == []


@pytest.mark.parametrize("layer, rule", [(M2, "M2.e"), (M3, "M3.e"), (M4, "M4.e"), (M5, "M5.e")])
@pytest.mark.parametrize("space, caught", [(0.23, True), (0.25, False)])
def test_upper_metal_beside_a_wide_line(tmp_path, layer, rule, space, caught):
    path = write(tmp_path, pair(layer, 0.5, space))
    assert rules_of(layout_rules.check(path)) == ([rule] if caught else [])


def test_upper_metal_width_is_judged_above_its_own_limit(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    assert layout_rules.check(write(tmp_path, pair(M2, 0.35, 0.22))) == []


@pytest.mark.parametrize("layer, rules", [(M1, ["M1.e", "M1.f"]), (M3, ["M3.e", "M3.f"])])
@pytest.mark.parametrize("space, caught", [(0.59, True), (0.61, False)])
def test_very_wide_lines(tmp_path, layer, rules, space, caught):
    path = write(tmp_path, pair(layer, 11, space, run=11))
    found = rules_of(layout_rules.check(path))
    assert found == ([rules[1]] if caught else [])


def test_very_wide_short_run_needs_only_the_wide_space(tmp_path):
    assert layout_rules.check(write(tmp_path, pair(M2, 11, 0.3, run=9))) == []


@pytest.mark.parametrize("space, run, caught", [(4.9, 60, True), (5.1, 60, False), (4.9, 40, False)])
def test_top_metal2_wide_line(tmp_path, space, run, caught):
    path = write(tmp_path, pair(TM2, 6, space, run=run, narrow=2))
    assert rules_of(layout_rules.check(path)) == (["TM2.bR"] if caught else [])


# the command

def test_command_fails_on_a_violation(tmp_path, capsys):
    assert layout_rules.main([write(tmp_path, n_plus(0, 0))]) == 1
    assert "layout rules: 1 violations in 1 cells" in capsys.readouterr().out


def test_command_passes_a_clean_cell(tmp_path):
    assert layout_rules.main([write(tmp_path, n_plus(0, 0) + tie(3, 0))]) == 0


def test_unreadable_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout")
    assert layout_rules.main([str(bad)]) == 2
    assert layout_rules.main([str(tmp_path / "missing.gds")]) == 2
    assert layout_rules.main([]) == 2


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert layout_rules.main([path]) == 2
