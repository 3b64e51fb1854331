import pytest

import klayout.db as db

from letra import rules


def draw(path, shapes, cell="letra_case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def nmos(x, y, width=2.0):
    """An N+ active area with no well or p+ implant over it."""
    return [(rules.ACTIV, (x, y, x + width, y + 1.0))]


def tie(x, y):
    return [(rules.ACTIV, (x, y, x + 1.0, y + 1.0)), (rules.PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (rules.CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def lines(layer, first_width, second_width, space, run=5.0):
    """Two parallel horizontal lines, the first below the second."""
    return [(layer, (0, 0, run, first_width)),
            (layer, (0, first_width + space, run, first_width + space + second_width))]


def test_clean_case_has_no_violation(tmp_path):
    shapes = nmos(0, 0) + tie(10, 0) + lines(rules.METALS["Metal1"], 0.5, 0.2, 0.25, run=2.0)
    ties, spaces = rules.check(draw(tmp_path / "clean.gds", shapes), "letra_case")
    assert ties == [] and spaces == []


def test_n_active_just_inside_reach_passes(tmp_path):
    # the far corner of the active area is 19.5 um from the tie's near edge
    shapes = nmos(0, 0, width=2.0) + tie(19.5, 0)
    assert rules.check(draw(tmp_path / "near.gds", shapes), "letra_case")[0] == []


def test_n_active_beyond_reach_is_found(tmp_path):
    shapes = nmos(0, 0, width=2.0) + tie(23.0, 0)
    ties, _ = rules.check(draw(tmp_path / "far.gds", shapes), "letra_case")
    assert len(ties) == 1
    assert ties[0].value == pytest.approx(23.0, abs=0.05)


def test_n_active_with_no_tie_is_found(tmp_path):
    ties, _ = rules.check(draw(tmp_path / "none.gds", nmos(0, 0)), "letra_case")
    assert len(ties) == 1


def test_n_active_inside_a_well_needs_no_tie(tmp_path):
    shapes = nmos(0, 0) + [(rules.NWELL, (-1, -1, 4, 3))]
    assert rules.check(draw(tmp_path / "well.gds", shapes), "letra_case")[0] == []


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = nmos(0, 0) + tie(5, 0)[:2]
    assert len(rules.check(draw(tmp_path / "open.gds", shapes), "letra_case")[0]) == 1


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = nmos(0, 0) + tie(5, 0) + [(rules.NWELL, (4, -1, 7, 2))]
    assert len(rules.check(draw(tmp_path / "welltie.gds", shapes), "letra_case")[0]) == 1


@pytest.mark.parametrize("order", ["wide first", "wide second"])
def test_metal1_space_beside_wide_line_is_found_in_either_order(tmp_path, order):
    widths = (0.5, 0.2) if order == "wide first" else (0.2, 0.5)
    shapes = lines(rules.METALS["Metal1"], *widths, space=0.2)
    _, spaces = rules.check(draw(tmp_path / "m1.gds", shapes), "letra_case")
    assert len(spaces) == 1
    assert spaces[0].value == pytest.approx(0.2)
    assert spaces[0].rule.startswith("Metal1")


def test_metal1_narrow_lines_at_minimum_space_pass(tmp_path):
    shapes = lines(rules.METALS["Metal1"], 0.3, 0.3, space=0.18)
    assert rules.check(draw(tmp_path / "narrow.gds", shapes), "letra_case")[1] == []


def test_short_run_beside_wide_line_passes(tmp_path):
    shapes = lines(rules.METALS["Metal1"], 0.5, 0.2, space=0.2, run=0.9)
    assert rules.check(draw(tmp_path / "short.gds", shapes), "letra_case")[1] == []


def test_metal2_limit_differs_from_metal1(tmp_path):
    # 0.23 um meets Metal1's 0.22 um but not the 0.24 um of Metal2
    for name, expected in (("Metal1", 0), ("Metal2", 1), ("Metal5", 1)):
        shapes = lines(rules.METALS[name], 0.5, 0.2, space=0.23)
        assert len(rules.check(draw(tmp_path / f"{name}.gds", shapes), "letra_case")[1]) == expected, name


def test_metal2_line_of_0_35_um_is_not_wide(tmp_path):
    shapes = lines(rules.METALS["Metal2"], 0.35, 0.2, space=0.21)
    assert rules.check(draw(tmp_path / "m2narrow.gds", shapes), "letra_case")[1] == []


def test_ten_micron_rule(tmp_path):
    shapes = lines(rules.METALS["Metal3"], 11.0, 0.5, space=0.5, run=12.0)
    _, spaces = rules.check(draw(tmp_path / "ten.gds", shapes), "letra_case")
    assert [violation.rule for violation in spaces] == ["Metal3 wide space 0.6"]


def test_top_metal2_rule(tmp_path):
    shapes = lines(rules.METALS["TopMetal2"], 6.0, 2.0, space=4.0, run=60.0)
    _, spaces = rules.check(draw(tmp_path / "tm2.gds", shapes), "letra_case")
    assert len(spaces) == 1 and spaces[0].value == pytest.approx(4.0)
    shapes = lines(rules.METALS["TopMetal2"], 6.0, 2.0, space=4.0, run=40.0)
    assert rules.check(draw(tmp_path / "tm2short.gds", shapes), "letra_case")[1] == []


@pytest.mark.parametrize("order", ["closer first", "closer second"])
def test_two_violations_are_both_reported(tmp_path, order):
    spaces = (0.1, 0.2) if order == "closer first" else (0.2, 0.1)
    shapes = [(rules.METALS["Metal1"], (0, 0, 5, 0.5)),
              (rules.METALS["Metal1"], (0, 0.5 + spaces[0], 5, 0.7 + spaces[0])),
              (rules.METALS["Metal1"], (0, -spaces[1] - 0.2, 5, -spaces[1]))]
    _, found = rules.check(draw(tmp_path / "two.gds", shapes), "letra_case")
    assert sorted(round(violation.value, 3) for violation in found) == [0.1, 0.2]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        rules.check(tmp_path / "absent.gds", "letra_case")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream file")
    with pytest.raises(SystemExit, match="unreadable"):
        rules.check(path, "letra_case")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="no cell"):
        rules.check(draw(tmp_path / "other.gds", nmos(0, 0), cell="letra_other"), "letra_case")


def test_command_exits_non_zero_on_a_violation(tmp_path, capsys):
    path = draw(tmp_path / "far.gds", nmos(0, 0) + tie(30, 0))
    assert rules.main(["rules.py", str(path), "letra_case"]) == 1
    assert "lu_b_violations = 1" in capsys.readouterr().out
