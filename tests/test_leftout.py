import json
from types import SimpleNamespace

import pytest

from shelfchar import characterise, kit, leftout, liberty

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfrtp_1"
RECOVERY = f"shelfchar:arc:{CELL}/RESET_B/recovery_rising/rise_constraint"
SETUP_RISE = f"shelfchar:arc:{CELL}/D/setup_rising/rise_constraint"
SETUP_FALL = f"shelfchar:arc:{CELL}/D/setup_rising/fall_constraint"
FINDING = "shelfchar:arc:dfrtp_1/between_grid_points  misses 3 ps between grid points\n"
PS = 1e-12


def table(*values):
    return liberty.Table([10 * PS, 1500 * PS], [[value * PS for value in values[:2]],
                                                [value * PS for value in values[2:]]], [10 * PS, 1500 * PS])


def flop():
    """A built dfrtp_1 in the characteriser's own form, small tables throughout."""
    delay = liberty.Table([10 * PS, 1500 * PS], [[0.3e-9, 0.9e-9], [0.5e-9, 1.1e-9]], [0.5e-15, 100e-15])
    pins = [
        liberty.Pin("CLK", "input", clock=True, capacitance=1.7e-15),
        liberty.Pin("D", "input", capacitance=1.1e-15, timings=[
            liberty.Timing("CLK", "setup_rising", None, {"rise_constraint": table(41, 160, 45, 117),
                                                         "fall_constraint": table(84, 553, 9, 475)}),
            liberty.Timing("CLK", "hold_rising", None, {"rise_constraint": table(-31, -92, -10, -60),
                                                        "fall_constraint": table(-50, -260, -30, -200)})]),
        liberty.Pin("RESET_B", "input", capacitance=1.6e-15, timings=[
            liberty.Timing("CLK", "recovery_rising", None, {"rise_constraint": table(-120, -80, -310, -270)})]),
        liberty.Pin("Q", "output", function="IQ", timings=[
            liberty.Timing("CLK", "rising_edge", None, {"cell_rise": delay, "rise_transition": delay,
                                                        "cell_fall": delay, "fall_transition": delay})]),
    ]
    sequential = liberty.Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D",
                                                           "clear": "!RESET_B"})
    cell = liberty.Cell(CELL, 25.024, pins, [liberty.Leakage(20e-12)], 20e-12, sequential)
    return characterise.CellResult(cell, {"cell": CELL})


@pytest.fixture
def header():
    return kit.read_header("hd", CORNER)


def write(tmp_path, header, text, name="build"):
    """Write the flop as the characteriser does, under a pending list that holds text."""
    listed = tmp_path / f"{name}.pending"
    listed.write_text(text)
    job = SimpleNamespace(library="hd", corner=CORNER, base="dfrtp_1", header=header,
                          bench=SimpleNamespace(cell=CELL, subckt=f".subckt {CELL} CLK D RESET_B Q\n.ends\n"))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(leftout, "PENDING", listed)
        path = characterise.write_cell(job, flop(), tmp_path / name, "shelfchar test")
    return path.read_text(), json.loads(path.with_suffix(".json").read_text())


def cut(text, group):
    """The text without the whole lines of one parsed group."""
    start, end = group.span
    return text[:text.rfind("\n", 0, start) + 1] + text[text.index("\n", end) + 1:]


def timing_of(text, pin, timing_type):
    groups = liberty.parse(text).group("cell").group("pin", pin).find("timing")
    return next(group for group in groups if group.attributes["timing_type"] == timing_type)


def test_nothing_listed_writes_every_table(tmp_path, header, capsys):
    text, record = write(tmp_path, header, FINDING)
    assert record["left_out"] == []
    assert timing_of(text, "RESET_B", "recovery_rising").find("rise_constraint")
    assert "left out" not in capsys.readouterr().out


def test_listed_table_is_left_out_and_the_rest_unchanged(tmp_path, header, capsys):
    whole, _ = write(tmp_path, header, FINDING, "whole")
    text, record = write(tmp_path, header, FINDING + f"{SETUP_FALL}  misses by 4.2 ps between grid points\n")
    assert text == cut(whole, timing_of(whole, "D", "setup_rising").group("fall_constraint"))
    assert record["left_out"] == [{"pin": "D", "timing_type": "setup_rising", "table": "fall_constraint",
                                   "reason": "misses by 4.2 ps between grid points"}]
    printed = [line for line in capsys.readouterr().out.splitlines() if "left out" in line]
    assert printed == [f"shelfchar: {CELL} D setup_rising fall_constraint is left out, as listed: "
                       "misses by 4.2 ps between grid points"]


def test_group_of_its_only_table_is_left_out(tmp_path, header):
    whole, _ = write(tmp_path, header, FINDING, "whole")
    text, record = write(tmp_path, header, f"{RECOVERY}  misses by 17.5 ps between grid points\n")
    assert text == cut(whole, timing_of(whole, "RESET_B", "recovery_rising"))
    assert "recovery_rising" not in text
    assert [entry["table"] for entry in record["left_out"]] == ["rise_constraint"]


@pytest.mark.parametrize("order", [(SETUP_RISE, SETUP_FALL), (SETUP_FALL, SETUP_RISE)])
def test_two_tables_of_one_group(tmp_path, header, capsys, order):
    whole, _ = write(tmp_path, header, FINDING, "whole")
    text, record = write(tmp_path, header, "".join(f"{key}  misses by 4.2 ps\n" for key in order))
    assert text == cut(whole, timing_of(whole, "D", "setup_rising"))
    assert [entry["table"] for entry in record["left_out"]] == [key.split("/")[-1] for key in order]
    assert len([line for line in capsys.readouterr().out.splitlines() if "left out" in line]) == 2


def test_rows_of_other_cells_are_not_applied(tmp_path, header):
    whole, _ = write(tmp_path, header, FINDING, "whole")
    other = "shelfchar:arc:sky130_fd_sc_hdll__dfrtp_1/RESET_B/recovery_rising/rise_constraint  misses\n"
    text, record = write(tmp_path, header, other)
    assert text == whole and record["left_out"] == []


@pytest.mark.parametrize("key, message", [
    (f"shelfchar:arc:{CELL}/RESET_B/recovery_rising/fall_constraint", "has no fall_constraint"),
    (f"shelfchar:arc:{CELL}/RESET_B/removal_rising/rise_constraint", "0 removal_rising timing groups"),
    (f"shelfchar:arc:{CELL}/SET_B/recovery_rising/rise_constraint", "has no pin SET_B"),
    (f"shelfchar:arc:{CELL}/Q/rising_edge/rise_constraint", "has no rise_constraint"),
])
def test_row_naming_what_the_cell_lacks_fails(tmp_path, header, key, message):
    with pytest.raises(leftout.LeftOutError, match=message):
        write(tmp_path, header, f"{key}  misses\n")
    assert not (tmp_path / "build" / "cells" / "sky130_fd_sc_hd" / CORNER / "dfrtp_1.lib").exists()


def test_missing_list_fails(tmp_path):
    with pytest.raises(leftout.LeftOutError, match="cannot be read"):
        leftout.listed(tmp_path / "none")
    with pytest.raises(leftout.LeftOutError, match="cannot be read"):
        leftout.listed(tmp_path)


def test_garbled_list_fails(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text(f"{RECOVERY}\n")
    with pytest.raises(leftout.LeftOutError, match="not a key and a reason"):
        leftout.listed(listed)


def test_project_list_reads():
    leftout.listed()


def test_pin_rows_are_read_apart_from_table_rows(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text(f"{RECOVERY}  misses\nshelfchar:pin_power:sky130_fd_sc_hd__a21oi_2/A1  no table\n")
    assert [(row.cell, row.pin) for row in leftout.listed_pins(listed)] == [("sky130_fd_sc_hd__a21oi_2", "A1")]
    assert [row.key for row in leftout.listed(listed)] == [RECOVERY]


def test_missing_or_garbled_list_of_pins_fails(tmp_path):
    with pytest.raises(leftout.LeftOutError, match="cannot be read"):
        leftout.listed_pins(tmp_path / "none")
    listed = tmp_path / "pending"
    listed.write_text("shelfchar:pin_power:sky130_fd_sc_hd__a21oi_2 no pin\n")
    with pytest.raises(leftout.LeftOutError, match="exactly one cell"):
        leftout.listed_pins(listed)
