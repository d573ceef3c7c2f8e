import shutil
from pathlib import Path

import pytest

from shelfchar import liberty, pending

CASES = Path(__file__).parent / "cases"
WRITTEN = CASES / "pending_dfrtp_1.lib"
LEFT_OUT = CASES / "pending_dfrtp_1_left_out.lib"
GARBLED = CASES / "pending_garbled.lib"
RECOVERY = "shelfchar:arc:sky130_fd_sc_hd__dfrtp_1/RESET_B/recovery_rising/rise_constraint"
SETUP_RISE = "shelfchar:arc:sky130_fd_sc_hd__dfrtp_1/D/setup_rising/rise_constraint"
SETUP_FALL = "shelfchar:arc:sky130_fd_sc_hd__dfrtp_1/D/setup_rising/fall_constraint"


def place(build, case, library="sky130_fd_sc_hd", base="dfrtp_1"):
    folder = Path(build) / "cells" / library / "tt_025C_1v80"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(case, folder / f"{base}.lib")
    return Path(build)


def run(tmp_path, text, build):
    listed = tmp_path / "pending"
    listed.write_text(text)
    return pending.main([str(listed), "--build", str(build)])


def test_cell_and_own_rows_are_allowed():
    found = pending.rows("hdll:liberty:sky130_fd_sc_hdll__a21oi_2/tt/present   not built yet\n"
                         "shelfchar:feature:compare   not built yet\n# note\n\n")
    assert len(found) == 2
    assert pending.accuracy_rows(found) == []


@pytest.mark.parametrize("key", ["hdll:arcs:sky130_fd_sc_hdll__inv_8/tt/delay/A-Y/fall", "hd:reference",
                                 "hd:reference:tt/plain", "shelfchar:accuracy:held_out"])
def test_accuracy_rows_are_found(key):
    found = pending.rows(f"{key}  7% at a held-out point\n")
    assert pending.accuracy_rows(found) == [(key, "7% at a held-out point")]


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("hdll:liberty:sky130_fd_sc_hdll__inv_8/tt/present\n")


def test_garbled_key_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("no key here at all\n")


def test_main_fails_on_missing_file_and_accuracy_row(tmp_path):
    build = place(tmp_path / "build", LEFT_OUT)
    assert pending.main([str(tmp_path / "none"), "--build", str(build)]) == 1
    listed = tmp_path / "pending"
    listed.write_text("hd:arcs:x  missed\n")
    assert pending.main([str(listed), "--build", str(build)]) == 1
    listed.write_text("shelfchar:feature:compare  not built yet\n")
    assert pending.main([str(listed), "--build", str(build)]) == 0


ENERGY = "hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/energy/Q"


@pytest.mark.parametrize("key, reason, gate", [
    (ENERGY, "tool: signoff compares Q with the whole supply energy", False),
    (ENERGY, "misses by 40%", True),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/capacitance/CLK", "tool: charge read differently", False),
    ("hd:arcs:sky130_fd_sc_hd__dfrtp_1/tt/leakage/mean", "tool: states weighted differently", False),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/delay/CLK-Q/rise", "tool: whatever it says", True),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/slew/CLK-Q/fall", "tool: whatever it says", True),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/energy*", "tool: a wildcard may hide a delay", True),
    ("hdll:arcs:energy", "tool: no cell named", True),
    ("hd:reference:tt/plain", "tool: the median", True),
])
def test_only_rough_tool_rows_of_arcs_are_no_gate(key, reason, gate):
    found = pending.rows(f"{key}  {reason}\n")
    assert (pending.accuracy_rows(found) != []) is gate


# TABLES LEFT OUT
def test_table_key_is_a_key_and_other_arc_items_stay_findings():
    found = pending.rows(f"{RECOVERY}  misses by 17.5 ps between grid points\n"
                         "shelfchar:arc:dfrtp_1/between_grid_points  not met\n")
    assert len(found) == 2
    assert pending.accuracy_rows(found) == []
    tables = pending.table_rows(found)
    assert [(row.cell, row.pin, row.timing_type, row.table) for row in tables] == [
        ("sky130_fd_sc_hd__dfrtp_1", "RESET_B", "recovery_rising", "rise_constraint")]
    assert tables[0].reason == "misses by 17.5 ps between grid points"


@pytest.mark.parametrize("key, message", [
    ("shelfchar:arc:dfrtp_1/RESET_B/recovery_rising/rise_constraint", "not the full name"),
    ("shelfchar:arc:nokit__dfrtp_1/RESET_B/recovery_rising/rise_constraint", "not the full name"),
    ("shelfchar:arc:sky130_fd_sc_hd__dfrtp_1/RESET_B/recovery_rising/rise_constrain", "not a timing table"),
    ("shelfchar:arc:sky130_fd_sc_hd__dfrtp_1/*/recovery_rising/rise_constraint", "exactly one"),
    ("shelfchar:arc:sky130_fd_sc_hd__dfrtp_1//recovery_rising/rise_constraint", "exactly one"),
    ("shelfchar:arc:sky130_fd_sc_hd__dfrtp_1/RESET_B/recovery_rising", "would leave nothing out"),
    ("shelfchar:arc:sky130_fd_sc_hdll__dfrtp_1/RESET_B/recovery_rising/rise_constraint/x", "would leave nothing out"),
])
def test_garbled_table_row_fails(key, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.table_rows(pending.rows(f"{key}  misses\n"))


def test_table_listed_twice_fails():
    with pytest.raises(pending.PendingError, match="listed twice"):
        pending.table_rows(pending.rows(f"{RECOVERY}  misses\n{RECOVERY}  misses again\n"))


def test_listed_table_still_written_fails(tmp_path, capsys):
    build = place(tmp_path / "build", WRITTEN)
    assert run(tmp_path, f"{RECOVERY}  misses by 17.5 ps\n", build) == 1
    assert RECOVERY in capsys.readouterr().err


def test_listed_table_left_out_passes(tmp_path):
    build = place(tmp_path / "build", LEFT_OUT)
    assert run(tmp_path, f"{RECOVERY}  misses by 17.5 ps\n", build) == 0


def test_listed_cell_without_a_file_passes(tmp_path):
    build = place(tmp_path / "build", WRITTEN)
    key = "shelfchar:arc:sky130_fd_sc_hdll__dfrtp_1/RESET_B/recovery_rising/rise_constraint"
    assert run(tmp_path, f"{key}  misses by 17.5 ps\n", build) == 0


@pytest.mark.parametrize("make", [
    lambda build: build,
    lambda build: (build / "cells" / "sky130_fd_sc_hd" / "tt_025C_1v80").mkdir(parents=True),
    lambda build: (build.mkdir(), build.joinpath("other.lib").write_text("library (x) {\n}\n")),
])
def test_build_without_per_cell_files_fails(tmp_path, capsys, make):
    build = tmp_path / "build"
    make(build)
    assert run(tmp_path, "shelfchar:feature:compare  not built yet\n", build) == 1
    assert "no per-cell Liberty file" in capsys.readouterr().err


def test_garbled_per_cell_file_fails(tmp_path, capsys):
    build = place(tmp_path / "build", LEFT_OUT)
    place(build, GARBLED, base="inv_8")
    assert run(tmp_path, f"{RECOVERY}  misses by 17.5 ps\n", build) == 1
    assert "inv_8.lib" in capsys.readouterr().err


def without_group(text, timing_type):
    """The text with one timing group cut out, as the characteriser writes a group whose tables are all left out."""
    cell = liberty.parse(text).group("cell")
    found = [timing for pin in cell.find("pin") for timing in pin.find("timing")
             if timing.attributes["timing_type"] == timing_type]
    start, end = found[0].span
    return text[:text.rfind("\n", 0, start) + 1] + text[text.index("\n", end) + 1:]


@pytest.mark.parametrize("order", [(SETUP_RISE, SETUP_FALL), (SETUP_FALL, SETUP_RISE)])
def test_two_tables_of_one_group(tmp_path, capsys, order):
    text = "".join(f"{key}  misses by 4.2 ps\n" for key in order)
    build = place(tmp_path / "build", WRITTEN)
    assert run(tmp_path, text, build) == 1
    err = capsys.readouterr().err
    assert SETUP_RISE in err and SETUP_FALL in err

    place(build, LEFT_OUT)
    assert run(tmp_path, text, build) == 1
    err = capsys.readouterr().err
    assert SETUP_RISE in err and SETUP_FALL not in err

    path = build / "cells" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "dfrtp_1.lib"
    path.write_text(without_group(LEFT_OUT.read_text(), "setup_rising"))
    assert "setup_rising" not in path.read_text()
    assert run(tmp_path, text, build) == 0


def test_build_folder_from_the_environment(tmp_path, monkeypatch):
    build = place(tmp_path / "elsewhere", WRITTEN)
    listed = tmp_path / "pending"
    listed.write_text(f"{RECOVERY}  misses by 17.5 ps\n")
    monkeypatch.setenv("SHELFCHAR_BUILD", str(build))
    assert pending.main([str(listed)]) == 1
    monkeypatch.setenv("SHELFCHAR_BUILD", str(tmp_path / "none"))
    assert pending.main([str(listed)]) == 1
    assert pending.main([str(listed), "--build", str(place(tmp_path / "build", LEFT_OUT))]) == 0


# CROSSCHECK ROWS
CROSS = "shelfchar:crosscheck:sky130_fd_sc_hdll__dfstp_2/R_eq/SET_B/preset/rise"


def test_crosscheck_row_is_read_with_its_reason():
    found = pending.crosscheck_rows(pending.rows(f"{CROSS} not met: 38% low\nshelfchar:feature:x not built\n"))
    assert found == {CROSS: "not met: 38% low"}


@pytest.mark.parametrize("key, message", [
    ("shelfchar:crosscheck:sky130_fd_sc_hdll__dfstp_2/R_eq/SET_B/rise", "exactly CELL/FIGURE"),
    ("shelfchar:crosscheck:dfstp_2/R_eq/SET_B/preset/rise", "not the full name"),
    ("shelfchar:crosscheck:nokit__dfstp_2/R_eq/SET_B/preset/rise", "not the full name"),
    ("shelfchar:crosscheck:sky130_fd_sc_hdll__dfstp_2/energy/SET_B/preset/rise", "the figure must be"),
    ("shelfchar:crosscheck:sky130_fd_sc_hdll__dfstp_2/R_eq/SET_B/preset/up", "the figure must be"),
    ("shelfchar:crosscheck:sky130_fd_sc_hdll__*/R_eq/SET_B/preset/rise", "exactly CELL/FIGURE"),
])
def test_garbled_crosscheck_row_fails(key, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.crosscheck_rows(pending.rows(f"{key} not met\n"))


def test_crosscheck_row_listed_twice_fails():
    with pytest.raises(pending.PendingError, match="listed twice"):
        pending.crosscheck_rows(pending.rows(f"{CROSS} one\n{CROSS} two\n"))


def test_main_fails_on_a_garbled_crosscheck_row(tmp_path):
    build = place(tmp_path / "build", LEFT_OUT)
    listed = tmp_path / "pending"
    listed.write_text(f"{CROSS} not met: 38% low\n")
    assert pending.main([str(listed), "--build", str(build)]) == 0
    listed.write_text("shelfchar:crosscheck:sky130_fd_sc_hdll__dfstp_2/R_eq/SET_B/rise not met\n")
    assert pending.main([str(listed), "--build", str(build)]) == 1


# PIN ROWS
PIN = "shelfchar:pin_power:sky130_fd_sc_hd__dfrtp_1/D"
OWN_ENERGY = CASES / "validate_dfrtp_1.lib"  # D has an internal_power group without related_pin


def test_pin_row_is_read_with_its_reason():
    found = pending.pin_rows(pending.rows(f"{PIN} not met: no table\n{RECOVERY}  misses\n"))
    assert [(row.cell, row.pin, row.reason) for row in found] == [("sky130_fd_sc_hd__dfrtp_1", "D", "not met: no table")]


@pytest.mark.parametrize("key, message", [
    ("shelfchar:pin_power:sky130_fd_sc_hd__dfrtp_1", "exactly one cell and one input pin"),
    ("shelfchar:pin_power:sky130_fd_sc_hd__dfrtp_1/D/rise_power", "exactly one cell and one input pin"),
    ("shelfchar:pin_power:sky130_fd_sc_hd__*/D", "exactly one cell and one input pin"),
    ("shelfchar:pin_power:dfrtp_1/D", "not the full name"),
    ("shelfchar:pin_power:nokit__dfrtp_1/D", "not the full name"),
])
def test_garbled_pin_row_fails(key, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.pin_rows(pending.rows(f"{key} not met\n"))


def test_pin_row_listed_twice_fails():
    with pytest.raises(pending.PendingError, match="listed twice"):
        pending.pin_rows(pending.rows(f"{PIN} one\n{PIN} two\n"))


def test_listed_pin_whose_own_energy_is_written_fails(tmp_path, capsys):
    build = place(tmp_path / "build", OWN_ENERGY)
    assert run(tmp_path, f"{PIN}  no table\n", build) == 1
    assert PIN in capsys.readouterr().err


def test_listed_pin_without_its_own_energy_passes(tmp_path):
    assert "internal_power" not in LEFT_OUT.read_text()
    build = place(tmp_path / "build", LEFT_OUT)
    assert run(tmp_path, f"{PIN}  no table\n", build) == 0


@pytest.mark.parametrize("pin", ["D1", "Q"])
def test_listed_pin_that_is_no_input_of_the_built_cell_fails(tmp_path, capsys, pin):
    build = place(tmp_path / "build", LEFT_OUT)
    assert run(tmp_path, f"shelfchar:pin_power:sky130_fd_sc_hd__dfrtp_1/{pin}  no table\n", build) == 1
    assert "stale or misspelt" in capsys.readouterr().err


def test_main_fails_on_a_garbled_pin_row(tmp_path, capsys):
    build = place(tmp_path / "build", LEFT_OUT)
    assert run(tmp_path, "shelfchar:pin_power:sky130_fd_sc_hd__dfrtp_1 no table\n", build) == 1
    assert "exactly one cell" in capsys.readouterr().err
