import copy
import math
import statistics
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from shelfchar import kit, kitref, liberty

CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"
OURS = CASES / "kitref_ours.lib"
KIT = CASES / "kitref_kit.lib"
SAMPLES = Path(__file__).parent.parent / "liberty" / "samples"
OUR_UNITS = SimpleNamespace(time_unit=1e-9, capacitive_load_unit=1e-12, energy_unit=1e-21)
KIT_UNITS = SimpleNamespace(time_unit=1e-12, capacitive_load_unit=1e-15, energy_unit=1e-27)
PS = 1e-12

# bilinear values of our buf_1 cell_rise at the kit's grid, from its four neighbouring entries (ps)
BUF_RISE = [[20, 27.5, 72.5], [25, 34.375, 84.375], [160, 191.875, 283.125]]


def own_cell(name):
    return liberty.parse(OURS.read_text()).group("cell", name)


def kit_cell(name):
    return kitref.read_kit_cell(KIT, name)


def compare(ours, theirs=None):
    return kitref.compare_cells(own_cell(ours), OUR_UNITS, kit_cell(theirs or ours), KIT_UNITS)


def at(result, table, row, column, arc_pin=None):
    found = [point for point in result.points if point.table == table and (point.row, point.column) == (row, column)
             and (arc_pin is None or point.arc.pin == arc_pin)]
    assert len(found) == 1
    return found[0]


# INTERPOLATION

TABLE = liberty.Table([1.0, 2.0, 4.0], [[1, 2, 4], [3, 5, 11], [6, 10, 19]], [10.0, 20.0, 40.0])


@pytest.mark.parametrize("index_1, index_2, expected", [
    (1.0, 10.0, 1.0),
    (4.0, 40.0, 19.0),
    (2.0, 20.0, 5.0),
    (1.5, 15.0, 2.75),
    (3.5, 25.0, 10.8125),  # last interval of both, unequal fractions
    (1.25, 35.0, 5.0),  # first interval of index_1, last of index_2
    (3.0, 12.0, 5.1),  # last interval of index_1, first of index_2
    (3.0, 30.0, 11.25),
])
def test_bilinear_off_the_grid(index_1, index_2, expected):
    assert kitref.interpolate(TABLE, index_1, index_2) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index_1, index_2, expected", [
    (0.0, 10.0, -1.0),  # below index_1, first interval carried on
    (6.0, 40.0, 27.0),  # above index_1, last interval carried on
    (3.0, 60.0, 22.5),  # above index_2
    (0.0, 0.0, -1.0),  # below both
    (1.5, 15.0, 2.75),  # inside, as without extrapolation
])
def test_bilinear_extrapolated_past_the_index(index_1, index_2, expected):
    assert kitref.interpolate(TABLE, index_1, index_2, extrapolate=True) == pytest.approx(expected, rel=1e-12)
    if not (1.0 <= index_1 <= 4.0 and 10.0 <= index_2 <= 40.0):
        with pytest.raises(kitref.KitRefError):
            kitref.interpolate(TABLE, index_1, index_2)


def test_linear_on_one_index():
    table = liberty.Table([1.0, 2.0, 4.0], [1.0, 3.0, 6.0])
    assert kitref.interpolate(table, 1.5) == pytest.approx(2.0)
    assert kitref.interpolate(table, 3.0) == pytest.approx(4.5)
    with pytest.raises(kitref.KitRefError, match="index_2"):
        kitref.interpolate(table, 1.5, 10.0)


def test_index_ends_allow_five_digit_rounding_only():
    inside = 1 + kitref.SLACK / 2
    outside = 1 + kitref.SLACK * 2
    assert kitref.interpolate(TABLE, 4.0 * inside, 40.0 * inside) == pytest.approx(19.0)
    assert kitref.interpolate(TABLE, 1.0 / inside, 10.0 / inside) == pytest.approx(1.0)
    for index_1, index_2, message in [
        (4.0 * outside, 20.0, "index_1 .* above"),
        (1.0 / outside, 20.0, "index_1 .* below"),
        (2.0, 40.0 * outside, "index_2 .* above"),
        (2.0, 10.0 / outside, "index_2 .* below"),
    ]:
        with pytest.raises(kitref.KitRefError, match=message):
            kitref.interpolate(TABLE, index_1, index_2)


def test_kit_point_just_past_our_last_load_fails():
    with pytest.raises(kitref.KitRefError, match="cell_rise: index_2 .* above our index"):
        compare("lib__buf_1", "lib__wide_1")


# READING THE KIT

def test_kit_cell_is_cut_out_by_its_exact_name():
    cell = kit_cell("lib__buf_1")
    assert cell.kind == "cell" and cell.name == "lib__buf_1"
    assert cell.attributes["cell_footprint"] == "buf}"
    assert [pin.name for pin in cell.find("pin")] == ["A", "X"]
    assert kit_cell("lib__buf_10").name == "lib__buf_10"


def test_missing_kit_cell_names_the_file():
    with pytest.raises(kitref.KitRefError, match=r"kitref_kit\.lib: no cell lib__nand2_1"):
        kit_cell("lib__nand2_1")


def test_unclosed_kit_cell_fails():
    with pytest.raises(kitref.KitRefError, match="not closed"):
        kitref.read_kit_cell(CASES / "kitref_unclosed.lib", "lib__buf_1")


# COMPARISON

def test_buf_points_against_hand_values():
    result = compare("lib__buf_1")
    assert len(result.points) == 36
    assert not result.slowest_of and not result.one_sided
    for row in range(3):
        for column in range(3):
            point = at(result, "cell_rise", row, column)
            assert point.ours == pytest.approx(BUF_RISE[row][column] * PS, rel=1e-9)
            assert point.arc.timing_type == "combinational"
    assert at(result, "cell_rise", 0, 1).error == pytest.approx(0.1)
    assert at(result, "cell_rise", 2, 0).error == pytest.approx(-0.2)
    assert at(result, "cell_rise", 1, 2).error == pytest.approx(0.125)
    assert at(result, "cell_fall", 1, 1).error == pytest.approx((34.375 + 1.01) / 1.01)
    assert at(result, "rise_transition", 2, 2).error == pytest.approx(1 / 1.2 - 1)
    assert at(result, "fall_transition", 0, 0).error == pytest.approx(1 / 1.25 - 1)


def test_buf_summary():
    summary = compare("lib__buf_1").summary()
    delay, transition, overall = summary["delay"], summary["transition"], summary["overall"]
    assert "constraint" not in summary
    assert (delay["points"], delay["not_compared"]) == (17, 1)
    assert delay["median_abs"] == pytest.approx(0.2)
    assert delay["median_signed"] == pytest.approx(0.125)
    assert (delay["worst"].table, delay["worst"].row, delay["worst"].column) == ("cell_fall", 1, 1)
    assert (transition["points"], transition["not_compared"]) == (18, 0)
    assert transition["median_abs"] == pytest.approx((1 / 6 + 0.2) / 2)
    assert transition["median_signed"] == pytest.approx(-(1 / 6 + 0.2) / 2)
    assert (overall["points"], overall["not_compared"]) == (35, 1)
    assert overall["median_abs"] == pytest.approx(0.2)


def test_floor_on_the_kit_value():
    def point(kit_value):
        arc = kitref.Arc("X", "A", "combinational")
        return kitref.Point("cell", arc, "cell_rise", 0, 0, 1e-11, 1e-15, 5 * PS, kit_value)

    for kit_value in (0.99 * PS, -0.99 * PS, 0.0):
        assert not point(kit_value).compared
        with pytest.raises(kitref.KitRefError, match="floor"):
            point(kit_value).error
    assert point(1.01 * PS).compared and point(-1.01 * PS).compared
    assert point(-1.01 * PS).error == pytest.approx((5 + 1.01) / 1.01)
    assert kitref.summarise([point(0.99 * PS)]) == {
        "points": 0, "not_compared": 1, "median_abs": None, "median_signed": None, "worst": None}

    result = compare("lib__buf_1")
    assert not at(result, "cell_fall", 0, 0).compared
    assert at(result, "cell_fall", 1, 1).compared


def test_worst_point_whichever_order():
    arc = kitref.Arc("X", "A", "combinational")
    nanosecond = 2.0 ** -30  # near enough, and exact in binary so that the tie is exact
    small = kitref.Point("cell", arc, "cell_rise", 0, 0, 1e-11, 1e-15, 1.25 * nanosecond, nanosecond)
    large = kitref.Point("cell", arc, "cell_rise", 1, 0, 2e-11, 1e-15, 0.5 * nanosecond, nanosecond)
    tie = kitref.Point("cell", arc, "cell_rise", 0, 1, 1e-11, 2e-15, 1.5 * nanosecond, nanosecond)
    assert abs(large.error) == abs(tie.error) > abs(small.error)
    for points in ([small, large], [large, small]):
        assert kitref.worst(points) is large
        assert kitref.summarise(points)["worst"] is large
    for points in ([large, tie], [tie, large]):
        assert kitref.worst(points) is tie  # equal size, first in place order


def test_slowest_of_when_groups_whichever_comes_first():
    ours = own_cell("lib__dff_1")
    theirs = kit_cell("lib__dff_1")
    swapped = copy.deepcopy(theirs)
    output = swapped.group("pin", "Q")
    output.groups.reverse()
    for cell in (theirs, swapped):
        result = kitref.compare_cells(ours, OUR_UNITS, cell, KIT_UNITS)
        rises = [point for point in result.points if point.table == "cell_rise"]
        falls = [point for point in result.points if point.table == "cell_fall"]
        assert len(rises) == 4 and len(falls) == 4
        assert [point.kit / PS for point in sorted(rises, key=lambda point: point.place)] == \
            pytest.approx([40, 50, 70, 90])
        assert all(point.error == pytest.approx(0.1) for point in rises)
        assert all(point.error == pytest.approx(-0.1) for point in falls)
        assert [(arc.pin, arc.related_pin, arc.timing_type, sorted(whens)) for arc, whens in result.slowest_of] == \
            [("Q", "CLK", "rising_edge", ["!D", "D", "S"])]


def test_constraints_are_their_own_class():
    result = kitref.compare_cells(own_cell("lib__dff_1"), OUR_UNITS, kit_cell("lib__dff_1"), KIT_UNITS)
    constraint = result.summary()["constraint"]
    assert (constraint["points"], constraint["not_compared"]) == (8, 1)
    assert constraint["median_abs"] == pytest.approx(0.0, abs=1e-12)
    assert constraint["worst"].error == pytest.approx(0.25)
    assert (constraint["worst"].row, constraint["worst"].column) == (2, 2)
    assert result.summary()["overall"]["points"] == 8
    assert [(arc.pin, table, side) for arc, table, side in result.one_sided] == [("D", "fall_constraint", "ours")]


def test_kit_groups_split_by_sense():
    result = compare("lib__xor2_1")
    assert all(point.error == pytest.approx(0.1) for point in result.points)
    ours = own_cell("lib__xor2_1")
    ours.group("pin", "X").group("timing").attributes["timing_sense"] = "non_unate"
    with pytest.raises(kitref.KitRefError, match="2 timing groups"):
        kitref.compare_cells(ours, OUR_UNITS, kit_cell("lib__xor2_1"), KIT_UNITS)


def test_pooled_medians():
    buf, dff = compare("lib__buf_1"), compare("lib__dff_1")
    pooled = kitref.pool([buf, dff])
    assert pooled["delay"]["points"] == 17 + 8
    assert pooled["constraint"]["points"] == 8
    assert pooled["overall"]["points"] == 35 + 8
    errors = [abs(point.error) for point in buf.points + dff.points
              if point.compared and point.kind in ("delay", "transition")]
    assert pooled["overall"]["median_abs"] == pytest.approx(statistics.median(errors))
    with pytest.raises(kitref.KitRefError):
        kitref.pool([])


# FAILURES

def test_arc_without_partner_fails():
    with pytest.raises(kitref.KitRefError, match="no timing group for B->X combinational"):
        compare("lib__orphan_1", "lib__buf_1")


def test_garbled_rows_fail():
    with pytest.raises(kitref.KitRefError, match="row 3 has 2 values"):
        compare("lib__buf_1", "lib__garbled_1")
    with pytest.raises(kitref.KitRefError, match="not a number"):
        compare("lib__garbled_1", "lib__buf_1")


def test_missing_delay_table_fails():
    ours = own_cell("lib__buf_1")
    timing = ours.group("pin", "X").group("timing")
    timing.groups = [group for group in timing.groups if group.kind != "fall_transition"]
    with pytest.raises(kitref.KitRefError, match="fall_transition: only kit"):
        kitref.compare_cells(ours, OUR_UNITS, kit_cell("lib__buf_1"), KIT_UNITS)


def test_missing_delay_table_listed_as_left_out_is_one_sided():
    ours = own_cell("lib__buf_1")
    timing = ours.group("pin", "X").group("timing")
    timing.groups = [group for group in timing.groups if group.kind != "fall_transition"]
    result = kitref.compare_cells(ours, OUR_UNITS, kit_cell("lib__buf_1"), KIT_UNITS,
                                  left_out={("X", "combinational", "fall_transition")})
    assert [(arc.pin, kind, side) for arc, kind, side in result.one_sided] == [("X", "fall_transition", "kit")]
    assert "fall_transition" not in {point.table for point in result.points}
    # a listed table that our file still holds is compared, and a listing of another table excuses nothing
    full = kitref.compare_cells(own_cell("lib__buf_1"), OUR_UNITS, kit_cell("lib__buf_1"), KIT_UNITS,
                                left_out={("X", "combinational", "fall_transition")})
    assert "fall_transition" in {point.table for point in full.points} and not full.one_sided
    with pytest.raises(kitref.KitRefError, match="fall_transition: only kit"):
        kitref.compare_cells(ours, OUR_UNITS, kit_cell("lib__buf_1"), KIT_UNITS,
                             left_out={("X", "combinational", "rise_transition")})


# THE REAL KIT

def test_shipped_inv_8_against_our_sample():
    theirs, header = kitref.kit_cell("hd", CORNER, "inv_8")
    assert theirs.name == "sky130_fd_sc_hd__inv_8"
    assert header.path == str(kit.find_liberty("hd", CORNER))
    result = kitref.compare_file(SAMPLES / "sky130_fd_sc_hd__tt_025C_1v80__inv_8.lib", "hd", CORNER)
    assert len(result.points) == 4 * 49
    median = result.summary()["overall"]["median_abs"]
    assert math.isfinite(median) and 0 < median < 1


def test_command_line(capsys, tmp_path):
    files = [str(SAMPLES / f"{kit.library_name(library)}__{CORNER}__inv_8.lib") for library in ("hd", "hdll")]
    assert kitref.main(["--library", "hd", "--corner", CORNER, files[0]]) == 0
    output = capsys.readouterr().out
    assert "pooled over 1 file:" in output and "overall     median" in output
    assert kitref.main(["--library", "hdll", "--corner", CORNER, files[1]]) == 0

    assert kitref.main(["--library", "hd", "--corner", CORNER, files[1]]) == 2
    assert "sky130_fd_sc_hdll__inv_8 is not a sky130_fd_sc_hd cell" in capsys.readouterr().err

    assert kitref.main(["--library", "hd", "--corner", CORNER, str(tmp_path / "absent.lib")]) == 2
    assert "absent.lib" in capsys.readouterr().err

    renamed = tmp_path / "inv_99.lib"
    renamed.write_text(Path(files[0]).read_text().replace("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_99"))
    assert kitref.main(["--library", "hd", "--corner", CORNER, files[0], str(renamed)]) == 2
    error = capsys.readouterr().err
    assert "no cell sky130_fd_sc_hd__inv_99" in error and str(kit.find_liberty("hd", CORNER)) in error


# CONSTRAINT TABLES

CONSTRAINT_OURS = CASES / "kitref_constraint_ours.lib"
CONSTRAINT_KIT = CASES / "kitref_constraint_kit.lib"
NS = 1e-9


def constraint_inputs():
    ours, our_header = kitref.read_own_file(CONSTRAINT_OURS, "hdll", CORNER)
    kit_header = kit.header_from_group(liberty.parse(CONSTRAINT_KIT.read_text()), "hdll", CORNER,
                                       CONSTRAINT_KIT, "tt")
    return ours, our_header, kitref.read_kit_cell(CONSTRAINT_KIT, "lib__dfrtp_1"), kit_header


def constraint_rows(ours=None, theirs=None):
    mine, our_header, kits, kit_header = constraint_inputs()
    return kitref.constraint_rows(ours or mine, our_header, theirs or kits, kit_header)


def grid(rows, pin, timing_type, table):
    """Compared rows of one table, by the kit's row and column."""
    found = {(row.row, row.column): row for row in rows
             if (row.pin, row.timing_type, row.table) == (pin, timing_type, table) and row.missing_from is None}
    assert found
    return found


def drop_constraints(cell):
    for pin in cell.find("pin"):
        pin.groups = [group for group in pin.groups
                      if group.kind != "timing" or group.attributes.get("timing_type") not in kitref.CONSTRAINT_TYPES]
    return cell


def test_setup_on_the_kit_grid_with_signed_differences():
    setup = grid(constraint_rows(), "D", "setup_rising", "rise_constraint")
    assert len(setup) == 9
    corner = setup[(0, 2)]
    assert (corner.related_pin, corner.related, corner.constrained) == ("CLK", 10 * PS, 1500 * PS)
    # corners of our 5 by 5 table all differ, so a transposed index would show here
    ours = [[60, 160, 250], [0, 90, 180], [-30, 55, 120]]
    theirs = [[50, 170, 240], [5, 90, 160], [-30, 60, 130]]
    for (row, column), found in setup.items():
        assert found.ours == pytest.approx(ours[row][column] * PS, abs=1e-18)
        assert found.kit == pytest.approx(theirs[row][column] * PS, abs=1e-18)
        assert found.difference == pytest.approx((ours[row][column] - theirs[row][column]) * PS, abs=1e-18)
        assert not found.ramp_floor
    assert setup[(0, 0)].difference > 0  # ours above the kit
    assert setup[(0, 1)].difference < 0  # ours below the kit


def test_hold_interpolated_off_our_grid_by_hand():
    hold = grid(constraint_rows(), "D", "hold_rising", "rise_constraint")
    # 0.5 ns lies a fifth of the way from our 0.4 ns row to our 0.9 ns row
    assert hold[(1, 1)].ours == pytest.approx((0.8 * -100 + 0.2 * -50) * PS, rel=1e-9)
    assert hold[(1, 1)].difference == pytest.approx(-10 * PS, rel=1e-9)
    assert hold[(1, 0)].ours == pytest.approx((0.8 * 10 + 0.2 * 30) * PS, rel=1e-9)


def test_pulse_width_on_the_ramp_floor():
    rows = constraint_rows()
    kit_header = constraint_inputs()[3]
    assert kit_header.ramp(500 * PS, "rise") == pytest.approx(625 * PS)
    assert kit_header.ramp(500 * PS, "fall") == pytest.approx(468.75 * PS)  # the case's fall span is 10 to 90 %
    rise = grid(rows, "CLK", "min_pulse_width", "rise_constraint")
    fall = grid(rows, "CLK", "min_pulse_width", "fall_constraint")
    assert [row.related for row in rise.values()] == [10 * PS, 500 * PS, 1500 * PS]
    assert all(row.constrained is None for row in rise.values())
    # 631.2 ps is 6.2 ps over a 625 ps ramp, 1856.2 ps is 18.8 ps under 1875 ps
    assert [row.ramp_floor for row in rise.values()] == [False, True, False]
    # 627 ps would sit on the rising ramp but is far from the falling one, 1420.2 ps is 13.95 ps over 1406.25 ps
    assert [row.ramp_floor for row in fall.values()] == [False, False, True]
    assert rise[(1, 0)].difference == pytest.approx(8.8 * PS, rel=1e-9)
    assert fall[(1, 0)].difference == pytest.approx(-27 * PS, rel=1e-9)


def test_constraint_groups_missing_on_either_side():
    rows = constraint_rows()
    assert [(row.pin, row.timing_type, row.table, row.missing_from) for row in rows if row.missing_from] == [
        ("D", "setup_rising", "fall_constraint", "kit"),
        ("RESET_B", "recovery_rising", "rise_constraint", "ours"),
        ("RESET_B", "removal_rising", "rise_constraint", "kit"),
    ]
    for row in rows:
        if row.missing_from:
            assert row.ours is row.kit is row.difference is None and not row.ramp_floor

    ours = constraint_inputs()[0]
    removal = ours.group("pin", "RESET_B").group("timing")
    removal.groups = []
    found = [row for row in constraint_rows(ours=ours) if row.timing_type == "removal_rising"]
    assert [(row.table, row.missing_from) for row in found] == [(None, "kit")]


def test_garbled_constraint_table_fails():
    def garble(cell):
        table = cell.group("pin", "D").find("timing")[0].group("rise_constraint")
        name, rows = table.complex_attributes[-1]
        assert name == "values"
        rows[1] = rows[1].rsplit(",", 1)[0]
        return cell

    _, _, theirs, _ = constraint_inputs()
    with pytest.raises(kitref.KitRefError, match="lib__dfrtp_1 in the kit: .*row 2 has 2 values"):
        constraint_rows(theirs=garble(theirs))
    ours = constraint_inputs()[0]
    with pytest.raises(kitref.KitRefError, match="row 2 has 4 values"):
        constraint_rows(ours=garble(ours))


def test_two_groups_of_one_constraint_fail():
    ours = constraint_inputs()[0]
    pin = ours.group("pin", "D")
    pin.groups.append(copy.deepcopy(pin.find("timing")[0]))
    with pytest.raises(kitref.KitRefError, match="two setup_rising groups of pin D"):
        constraint_rows(ours=ours)


def test_constraint_report():
    text = kitref.constraint_report(constraint_rows(), "hdll")
    lines = text.splitlines()
    assert lines[0] == "## Constraint tables of sky130_fd_sc_hdll against the kit"
    assert "We compared 24 points, and the differences range from -27.0 ps to +79.8 ps." in text
    assert "2 kit values lie on the ramp floor, and 3 tables are held by one side only." in text
    assert "### lib__dfrtp_1" in lines
    for line in [
        "| D | setup_rising | CLK | rise_constraint | 10 | 10 | 60.0 | 50.0 | +10.0 |  |",
        "| D | setup_rising | CLK | rise_constraint | 10 | 500 | 160.0 | 170.0 | -10.0 |  |",
        "| D | setup_rising | CLK | rise_constraint | 500 | 500 | 90.0 | 90.0 | 0.0 |  |",
        "| CLK | min_pulse_width | CLK | rise_constraint | 500 |  | 640.0 | 631.2 | +8.8 | on the kit's ramp floor |",
        "| D | setup_rising | CLK | fall_constraint |  |  |  |  |  | not in the kit |",
        "| RESET_B | recovery_rising | CLK | rise_constraint |  |  |  |  |  | not in our file |",
    ]:
        assert line in lines
    assert len([line for line in lines if line.startswith("| ")]) == 1 + 27
    assert "Neither side has a constraint table." in kitref.constraint_report([], "hd")


def test_kit_median_ignores_constraint_tables():
    cases = [(own_cell("lib__dff_1"), OUR_UNITS, kit_cell("lib__dff_1"), KIT_UNITS)]
    shipped, header = kitref.kit_cell("hdll", CORNER, "dfrtp_1")
    cases.append((shipped, header, copy.deepcopy(shipped), header))
    for ours, our_header, theirs, kit_header in cases:
        full = kitref.compare_cells(ours, our_header, theirs, kit_header)
        bare = kitref.compare_cells(drop_constraints(copy.deepcopy(ours)), our_header,
                                    drop_constraints(copy.deepcopy(theirs)), kit_header)
        assert any(point.kind == "constraint" for point in full.points)
        assert [point for point in full.points if point.kind in kitref.OVERALL] == bare.points
        assert full.summary()["overall"] == bare.summary()["overall"]


@pytest.mark.parametrize("library, ramp", [("hdll", 0.625), ("hd", 0.8333333)])
def test_shipped_dfrtp_1_against_itself(library, ramp):
    shipped, header = kitref.kit_cell(library, CORNER, "dfrtp_1")
    rows = kitref.constraint_rows(shipped, header, copy.deepcopy(shipped), header)
    assert len(rows) == 2 * 3 + 4 * 9 + 2 * 9 + 3
    assert all(row.missing_from is None and row.difference == 0 for row in rows)
    floors = [(row.pin, row.table, row.related) for row in rows if row.ramp_floor]
    assert floors == [("CLK", "rise_constraint", 5e-10), ("CLK", "rise_constraint", 1.5e-9),
                      ("CLK", "fall_constraint", 5e-10), ("CLK", "fall_constraint", 1.5e-9),
                      ("RESET_B", "fall_constraint", 5e-10), ("RESET_B", "fall_constraint", 1.5e-9)]
    assert header.ramp(0.5 * NS, "rise") == pytest.approx(ramp * NS, rel=1e-6)
    if library == "hdll":
        pulse = grid(rows, "CLK", "min_pulse_width", "rise_constraint")
        assert [row.kit / NS for row in pulse.values()] == pytest.approx([0.1278139, 0.627, 1.877])


def test_constraint_file_against_the_shipped_cell(tmp_path):
    name = "sky130_fd_sc_hdll__dfrtp_1"
    with kit._open(kit.find_liberty("hdll", CORNER)) as source:
        text = source.read()
    start = text.index(f'cell ("{name}")')
    cell = text[start:start + kitref._Braces().feed(text[start:])]
    header = CONSTRAINT_OURS.read_text().split('    cell ("')[0]
    path = tmp_path / "dfrtp_1.lib"
    path.write_text(f"{header}    {cell}\n}}\n")

    rows = kitref.constraint_file(path, "hdll", CORNER)
    shipped, kit_header = kitref.kit_cell("hdll", CORNER, "dfrtp_1")
    assert rows == kitref.constraint_rows(shipped, kit_header, copy.deepcopy(shipped), kit_header)
    assert "the differences range from 0.0 ps to 0.0 ps." in kitref.constraint_report(rows, "hdll")

    with pytest.raises(kitref.KitRefError, match="lib__dfrtp_1 is not a sky130_fd_sc_hdll cell"):
        kitref.constraint_file(CONSTRAINT_OURS, "hdll", CORNER)
