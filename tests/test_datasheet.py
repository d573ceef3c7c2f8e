import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from shelfchar import datasheet, fit, sample

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
SHARES = {"rise": 0.5, "fall": 0.5}
PULL_UP, PULL_DOWN = 1300.0, 600.0  # ohms
C_INT_RISE, C_INT_FALL = 9e-15, 12e-15  # farads
DRIVE = {"loads": [5e-16, 1.03547e-12], "settles": [4e-11, 2.3e-9]}
ENERGY = {"basis": "crossover_log", "internal": 1.6e-14, "coupling": 1.3e-15, "short_circuit": 1.0e-7,
          "r_out": 1.7e4, "c_out": 1e-17}


def delay_fit(r_eq, c_int):
    """The adopted basis fitted to a pure step law with a linear slew term."""
    slews, loads = np.meshgrid(np.geomspace(1e-11, 1.5e-9, 5), np.geomspace(5e-16, 1e-12, 5), indexing="ij")
    values = math.log(2) * r_eq * (c_int + loads) + 0.4 * slews
    return fit.fit_delay(slews.ravel(), loads.ravel(), values.ravel())


def edge_fits(edge, r_eq, c_int):
    one = delay_fit(r_eq, c_int)
    entry = {"basis": one.basis, **one.parameters}
    return {f"cell_{edge}": entry, f"{edge}_transition": dict(entry), f"{edge}_energy": dict(ENERGY)}


def arc_fits():
    return {**edge_fits("rise", PULL_UP, C_INT_RISE), **edge_fits("fall", PULL_DOWN, C_INT_FALL)}


def make_record():
    return {
        "library": "sky130_fd_sc_hd", "corner": CORNER, "cell": "sky130_fd_sc_hd__inv_8", "samples": 35,
        "drive": copy.deepcopy(DRIVE), "pins": {},
        "arcs": [{"related_pin": "A", "pin": "Y", "timing_type": "combinational", "timing_sense": "negative_unate",
                  "side_state": {}, "fits": arc_fits()}],
        "leakage": {"!A": 1.5e-12, "A": 2.0e-11},
        "capacitance": {"A": {"rise": 16e-15, "fall": 15e-15}},
    }


def pin_fit(internal):
    return {"basis": "pin_log", "internal": internal, "short_circuit": 4.7e-6, "tau": 1e-9}


def make_sequential_record():
    """A flip-flop with a clock-to-Q arc and a clear arc in two side states."""
    clear = edge_fits("fall", 5000.0, 30e-15)
    return {
        "library": "sky130_fd_sc_hd", "corner": CORNER, "cell": "sky130_fd_sc_hd__dfrtp_1", "samples": 241,
        "drive": copy.deepcopy(DRIVE),
        "pins": {name: {"rise": pin_fit(6.3e-15), "fall": pin_fit(10.6e-15)} for name in ("CLK", "D", "RESET_B")},
        "arcs": [
            {"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "side_state": {"rise": {"D": 1, "RESET_B": 1}, "fall": {"D": 0, "RESET_B": 1}},
             "fits": {**edge_fits("rise", 10800.0, 21e-15), **edge_fits("fall", 4900.0, 55e-15)}},
            {"related_pin": "RESET_B", "pin": "Q", "timing_type": "clear", "timing_sense": "positive_unate",
             "side_state": {"CLK": 0, "D": 0}, "fits": copy.deepcopy(clear)},
            {"related_pin": "RESET_B", "pin": "Q", "timing_type": "clear", "timing_sense": "positive_unate",
             "side_state": {"CLK": 1, "D": 0}, "fits": copy.deepcopy(clear)},
        ],
        "leakage": {"!CLK&!D&RESET_B&!Q": 1.66e-11, "CLK&D&RESET_B&Q": 2.4e-11},
        "capacitance": {name: {"rise": 1.3e-15, "fall": 1.3e-15} for name in ("CLK", "D", "RESET_B")},
    }


@pytest.fixture(scope="module")
def record():
    return make_record()


@pytest.fixture(scope="module")
def sequential():
    return make_sequential_record()


def put(folder, record, name="inv_8.json"):
    path = Path(folder) / name
    path.write_text(json.dumps(record))
    return path


def put_in_build(build, record, base="inv_8"):
    path = datasheet.record_path(build, "hd", CORNER, base)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def changed(record, path, value=None, delete=False):
    broken = copy.deepcopy(record)
    place = broken
    for key in path[:-1]:
        place = place[key]
    if delete:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return broken


# RECORD

def test_good_record_reads(tmp_path, record):
    found = datasheet.read_record(put(tmp_path, record), SHARES)
    fits = found["arcs"][0]["fits"]
    assert fits["cell_rise"]["r_eq"] == pytest.approx(PULL_UP, rel=1e-3)
    assert fits["cell_fall"]["r_eq"] == pytest.approx(PULL_DOWN, rel=1e-3)
    assert fits["cell_fall"]["c_int"] == pytest.approx(C_INT_FALL, rel=1e-3)


def test_good_sequential_record_reads(tmp_path, sequential):
    found = datasheet.read_record(put(tmp_path, sequential), SHARES)
    assert [datasheet.arc_edges(arc) for arc in found["arcs"]] == [["rise", "fall"], ["fall"], ["fall"]]


def test_record_written_by_the_characterisation_reads():
    found = datasheet.read_record(CASES / "crosscheck_dfrtp_1.json", SHARES)
    assert {arc["timing_type"] for arc in found["arcs"]} == {"rising_edge", "clear"}


def test_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no fit record"):
        datasheet.read_record(tmp_path / "inv_8.json", SHARES)


def test_record_that_is_not_json_fails():
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_record(CASES / "datasheet_not_json.json", SHARES)


@pytest.mark.parametrize("path", [("arcs",), ("leakage",), ("capacitance",), ("cell",), ("samples",), ("drive",),
                                  ("drive", "settles"), ("pins",), ("arcs", 0, "timing_type"),
                                  ("arcs", 0, "fits", "cell_fall"), ("arcs", 0, "fits", "cell_rise", "r_eq"),
                                  ("arcs", 0, "fits", "cell_rise", "basis"), ("arcs", 0, "fits", "rise_transition"),
                                  ("arcs", 0, "fits", "fall_energy"), ("arcs", 0, "fits", "fall_energy", "r_out"),
                                  ("arcs", 0, "side_state"), ("capacitance", "A", "fall")])
def test_record_missing_a_field_fails(tmp_path, record, path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_record(put(tmp_path, changed(record, path, delete=True)), SHARES)


@pytest.mark.parametrize("path", [("pins", "CLK"), ("pins", "CLK", "fall"), ("pins", "D", "rise", "tau"),
                                  ("arcs", 1, "fits", "fall_transition")])
def test_sequential_record_missing_a_field_fails(tmp_path, sequential, path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_record(put(tmp_path, changed(sequential, path, delete=True)), SHARES)


@pytest.mark.parametrize("value", ["1.3k", None, True, [1300.0]])
def test_record_with_a_garbled_number_fails(tmp_path, record, value):
    with pytest.raises(datasheet.DatasheetError, match="r_eq"):
        datasheet.read_record(put(tmp_path, changed(record, ("arcs", 0, "fits", "cell_rise", "r_eq"), value)), SHARES)


def test_record_with_a_value_that_is_not_finite_fails(tmp_path, record):
    path = put(tmp_path, record)
    text = path.read_text().replace(json.dumps(record["leakage"]["A"]), "NaN")
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="leakage A"):
        datasheet.read_record(path, SHARES)


def test_record_with_a_negative_r_eq_fails(tmp_path, record):
    broken = changed(record, ("arcs", 0, "fits", "cell_fall", "r_eq"), -PULL_DOWN)
    with pytest.raises(datasheet.DatasheetError, match="not positive"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


@pytest.mark.parametrize("name, scale", [("r_eq", 2.0), ("r_eq", 0.5), ("c_int", 2.0), ("r_eq", 1 + 1e-6)])
def test_stored_figure_that_disagrees_with_its_parameters_fails(tmp_path, record, name, scale):
    broken = copy.deepcopy(record)
    broken["arcs"][0]["fits"]["cell_rise"][name] *= scale
    with pytest.raises(datasheet.DatasheetError, match="disagrees"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_stored_figure_of_a_clear_arc_that_disagrees_fails(tmp_path, sequential):
    broken = copy.deepcopy(sequential)
    broken["arcs"][2]["fits"]["cell_fall"]["c_int"] *= 2
    with pytest.raises(datasheet.DatasheetError, match="arc 2 cell_fall: stored c_int"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_stored_figure_inside_the_rounding_of_its_parameters_reads(tmp_path, record):
    near = copy.deepcopy(record)
    near["arcs"][0]["fits"]["cell_rise"]["r_eq"] *= 1 + 1e-10
    datasheet.read_record(put(tmp_path, near), SHARES)


def test_swapped_rise_and_fall_figures_fail(tmp_path, record):
    broken = copy.deepcopy(record)
    fits = broken["arcs"][0]["fits"]
    for name in ("r_eq", "c_int"):
        fits["cell_rise"][name], fits["cell_fall"][name] = fits["cell_fall"][name], fits["cell_rise"][name]
    with pytest.raises(datasheet.DatasheetError, match="disagrees"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition", "rise_energy"])
def test_unknown_basis_fails(tmp_path, record, table):
    broken = changed(record, ("arcs", 0, "fits", table, "basis"), "nokit")
    with pytest.raises(datasheet.DatasheetError, match="unknown basis"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_unknown_fit_fails(tmp_path, record):
    broken = changed(record, ("arcs", 0, "fits", "cell_rise_extra"), {})
    with pytest.raises(datasheet.DatasheetError, match="unknown fits cell_rise_extra"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


@pytest.mark.parametrize("timing_type", ["nokit", "setup_rising", ""])
def test_unknown_timing_type_fails(tmp_path, record, timing_type):
    with pytest.raises(datasheet.DatasheetError, match="unknown timing_type"):
        datasheet.read_record(put(tmp_path, changed(record, ("arcs", 0, "timing_type"), timing_type)), SHARES)


# EDGES OF AN ARC

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_arc_with_one_edge_only_fails(tmp_path, sequential, edge):
    broken = copy.deepcopy(sequential)
    for table in (f"cell_{edge}", f"{edge}_transition", f"{edge}_energy"):
        del broken["arcs"][0]["fits"][table]
    with pytest.raises(datasheet.DatasheetError, match="fits of 1 output edges, where a rising_edge arc makes 2"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_combinational_arc_with_one_edge_only_fails(tmp_path, record):
    broken = copy.deepcopy(record)
    for table in ("cell_rise", "rise_transition", "rise_energy"):
        del broken["arcs"][0]["fits"][table]
    with pytest.raises(datasheet.DatasheetError, match="fits of 1 output edges"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_clear_arc_with_both_edges_fails(tmp_path, sequential):
    broken = copy.deepcopy(sequential)
    broken["arcs"][1]["fits"].update(edge_fits("rise", 5000.0, 30e-15))
    with pytest.raises(datasheet.DatasheetError, match="fits of 2 output edges, where a clear arc makes 1"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


@pytest.mark.parametrize("table", ["fall_transition", "fall_energy"])
def test_edge_without_one_of_its_tables_fails(tmp_path, sequential, table):
    broken = changed(sequential, ("arcs", 1, "fits", table), delete=True)
    with pytest.raises(datasheet.DatasheetError, match=f"no {table}"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


# SIDE STATES

@pytest.mark.parametrize("side", [{"B": 2}, {"B": True}, {"B": "1"}])
def test_side_state_level_that_is_not_a_bit_fails(tmp_path, record, side):
    with pytest.raises(datasheet.DatasheetError, match="not 0 or 1"):
        datasheet.read_record(put(tmp_path, changed(record, ("arcs", 0, "side_state"), side)), SHARES)


@pytest.mark.parametrize("side", [{"D": 1, "RESET_B": 1}, {"rise": {"D": 1}}, {"fall": {"D": 0}},
                                  {"rise": {"D": 1}, "fall": {"D": 0}, "hold": {"D": 1}}, {}])
def test_edge_arc_side_state_of_neither_form_fails(tmp_path, sequential, side):
    with pytest.raises(datasheet.DatasheetError, match="needs a rise and a fall state"):
        datasheet.read_record(put(tmp_path, changed(sequential, ("arcs", 0, "side_state"), side)), SHARES)


@pytest.mark.parametrize("side", [{"rise": {"D": 2}, "fall": {"D": 0}}, {"rise": {"D": 1}, "fall": [0]},
                                  {"rise": {"D": 1}, "fall": {"D": None}}])
def test_edge_arc_with_a_garbled_state_fails(tmp_path, sequential, side):
    with pytest.raises(datasheet.DatasheetError, match="fall state|rise state"):
        datasheet.read_record(put(tmp_path, changed(sequential, ("arcs", 0, "side_state"), side)), SHARES)


@pytest.mark.parametrize("index", [1, 0])
def test_edge_form_on_an_arc_that_is_not_an_edge_arc_fails(tmp_path, sequential, record, index):
    """The edge form on a clear arc, and on a combinational one."""
    chosen = sequential if index == 1 else record
    side = {"rise": {"D": 1}, "fall": {"D": 0}}
    with pytest.raises(datasheet.DatasheetError, match="not 0 or 1"):
        datasheet.read_record(put(tmp_path, changed(chosen, ("arcs", index, "side_state"), side)), SHARES)


def test_side_state_that_is_a_list_fails(tmp_path, record):
    with pytest.raises(datasheet.DatasheetError, match="side_state is not a dict"):
        datasheet.read_record(put(tmp_path, changed(record, ("arcs", 0, "side_state"), [["B", 1]])), SHARES)


# DRIVE AND INPUT PINS

def test_drive_rebuilds_the_probe_settle_times(record):
    drive = datasheet.read_drive(record, "record")
    expected = sample.Drive(tuple(DRIVE["loads"]), tuple(DRIVE["settles"]))
    assert drive == expected
    assert drive.settle(0.3e-12) == pytest.approx(expected.settle(0.3e-12))


@pytest.mark.parametrize("loads, passes", [([5e-16, 1e-12], True), ([1e-12, 5e-16], False), ([1e-12, 1e-12], False),
                                           ([-1e-15, 1e-12], False)])
def test_drive_loads_must_rise(tmp_path, record, loads, passes):
    path = put(tmp_path, changed(record, ("drive", "loads"), loads))
    if passes:
        datasheet.read_record(path, SHARES)
        return
    with pytest.raises(datasheet.DatasheetError, match="do not rise"):
        datasheet.read_record(path, SHARES)


@pytest.mark.parametrize("settles", [[0.0, 2.3e-9], [4e-11, -2.3e-9]])
def test_drive_settle_that_is_not_positive_fails(tmp_path, record, settles):
    with pytest.raises(datasheet.DatasheetError, match="not all positive"):
        datasheet.read_record(put(tmp_path, changed(record, ("drive", "settles"), settles)), SHARES)


@pytest.mark.parametrize("settles", [[4e-11], [4e-11, 2e-9, 3e-9], ["4e-11", 2e-9], "4e-11 2e-9"])
def test_garbled_drive_fails(tmp_path, record, settles):
    with pytest.raises(datasheet.DatasheetError, match="drive"):
        datasheet.read_record(put(tmp_path, changed(record, ("drive", "settles"), settles)), SHARES)


@pytest.mark.parametrize("name, value, message", [("basis", "pin_linear", "unknown basis"),
                                                  ("tau", 0.0, "not positive"), ("tau", -1e-9, "not positive"),
                                                  ("internal", "6fJ", "internal")])
def test_garbled_pin_fit_fails(tmp_path, sequential, name, value, message):
    broken = changed(sequential, ("pins", "CLK", "rise", name), value)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_record(put(tmp_path, broken), SHARES)


@pytest.mark.parametrize("pin", ["CLK", "RESET_B"])
def test_sequential_arc_without_its_related_pin_energy_fails(tmp_path, sequential, pin):
    with pytest.raises(datasheet.DatasheetError, match=f"no input pin energy of {pin}"):
        datasheet.read_record(put(tmp_path, changed(sequential, ("pins", pin), delete=True)), SHARES)


def test_record_without_arcs_fails(tmp_path, record):
    with pytest.raises(datasheet.DatasheetError, match="no arcs"):
        datasheet.read_record(put(tmp_path, changed(record, ("arcs",), [])), SHARES)


# TEXT

def rows(text, heading):
    section = text.split(f"## {heading}")[1].split("\n## ")[0]
    return [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| ---")]


def unloaded(entry, share=0.5):
    """Step delay at zero load in ps, which the step law makes -ln(1 - share) R_eq C_int."""
    return f"{-math.log(1 - share) * entry['r_eq'] * entry['c_int'] / 1e-12:.4g}"


def test_rise_row_is_the_pull_up_and_fall_row_the_pull_down(record):
    text = datasheet.render(record, SHARES, "first", "cells/x.json")
    rise, fall = rows(text, "Arc A to Y")[1:]
    fits = record["arcs"][0]["fits"]
    assert rise.startswith(f"| rise | pull-up | 1.3 | 9 | {unloaded(fits['cell_rise'])} |")
    assert fall.startswith(f"| fall | pull-down | 0.6 | 12 | {unloaded(fits['cell_fall'])} |")
    assert unloaded(fits["cell_rise"]) == "8.11"


def test_step_delay_at_zero_load_follows_the_threshold(record):
    """t0 is the step law's intercept, so a 40% threshold gives ln(1 / 0.6) R C."""
    shares = {"rise": 0.4, "fall": 0.5}
    broken = copy.deepcopy(record)
    rebuilt = datasheet.fit_from_record(broken["arcs"][0]["fits"]["cell_rise"], 0.4)
    broken["arcs"][0]["fits"]["cell_rise"].update(r_eq=rebuilt.r_eq, c_int=rebuilt.c_int)
    rise = rows(datasheet.render(broken, shares, "first", "cells/x.json"), "Arc A to Y")[1]
    assert rise.split(" | ")[4] == unloaded(broken["arcs"][0]["fits"]["cell_rise"], 0.4)
    assert rise.split(" | ")[4] != unloaded(broken["arcs"][0]["fits"]["cell_rise"], 0.5)


def test_edge_arc_names_its_states_and_both_edges(sequential):
    text = datasheet.render(sequential, SHARES, "first", "cells/x.json")
    assert "Q rises with D=1, RESET_B=1 and falls with D=0, RESET_B=1." in text
    rise, fall = rows(text, "Arc CLK to Q, rising edge")[1:]
    fits = sequential["arcs"][0]["fits"]
    assert rise.startswith(f"| rise | pull-up | 10.8 | 21 | {unloaded(fits['cell_rise'])} |")
    assert fall.startswith(f"| fall | pull-down | 4.9 | 55 | {unloaded(fits['cell_fall'])} |")


def test_clear_arc_has_the_falling_edge_only(sequential):
    text = datasheet.render(sequential, SHARES, "first", "cells/x.json")
    expected = f"| fall | pull-down | 5 | 30 | {unloaded(sequential['arcs'][1]['fits']['cell_fall'])} | {fit.ADOPTED} |"
    assert rows(text, "Arc RESET_B to Q, clear, with CLK=0, D=0")[1:] == [expected]
    assert rows(text, "Arc RESET_B to Q, clear, with CLK=1, D=0")[1:] == [expected]


def test_internal_stage_reading_is_given_for_sequential_cells_only(record, sequential):
    note = "C_int = t0 / (0.69 R_eq) is an equivalent capacitance"
    assert note in datasheet.render(sequential, SHARES, "first", "cells/x.json")
    assert note not in datasheet.render(record, SHARES, "first", "cells/x.json")


def test_input_pin_energy_is_in_fj_fj_per_ns_and_ps(sequential):
    found = rows(datasheet.render(sequential, SHARES, "first", "cells/x.json"), "Input pin energy")
    assert found[1:3] == ["| CLK | rise | 6.3 | 4.7 | 1000 |", "| CLK | fall | 10.6 | 4.7 | 1000 |"]
    assert len(found) == 1 + 3 * 2


def test_combinational_cell_has_no_input_pin_energy(record):
    assert "## Input pin energy" not in datasheet.render(record, SHARES, "first", "cells/x.json")


def test_leakage_and_capacitance_are_in_pw_and_ff(record):
    text = datasheet.render(record, SHARES, "first", "cells/x.json")
    assert rows(text, "Leakage")[1:] == ["| !A | 1.5 |", "| A | 20 |"]
    assert rows(text, "Pin capacitance")[1:] == ["| A | 16 | 15 |"]


def test_text_without_checks_says_so(record):
    text = datasheet.render(record, SHARES, "first", "cells/x.json")
    assert "No second-simulation checks have been run" in text


# OUTPUT

def test_write_names_command_and_run_on_the_first_line(tmp_path, record):
    put_in_build(tmp_path, record)
    path = datasheet.write("hd", CORNER, "inv_8", tmp_path)
    assert path == tmp_path / "datasheets" / "sky130_fd_sc_hd" / "inv_8.md"
    first = path.read_text().splitlines()[0]
    assert first.startswith("Generated by shelfchar datasheet, run ")
    assert "cells/sky130_fd_sc_hd/tt_025C_1v80/inv_8.json" in path.read_text()


def test_write_of_a_sequential_record(tmp_path, sequential):
    put_in_build(tmp_path, sequential, "dfrtp_1")
    text = datasheet.write("hd", CORNER, "dfrtp_1", tmp_path).read_text()
    assert "## Arc CLK to Q, rising edge" in text
    assert "after the stored value was clocked in" in text


def test_write_without_a_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no fit record"):
        datasheet.write("hd", CORNER, "inv_8", tmp_path)


def test_write_of_a_record_of_another_cell_fails(tmp_path, record):
    put_in_build(tmp_path, {**record, "cell": "sky130_fd_sc_hd__inv_1"})
    with pytest.raises(datasheet.DatasheetError, match="expected"):
        datasheet.write("hd", CORNER, "inv_8", tmp_path)


# CHECKS REPORT

def report_for(record_path, checks, **extra):
    return {"run": "test run", "record_sha256": datasheet.digest(record_path),
            "methods": {"r_eq": "step pair", "leakage": "held transient"}, "checks": checks, **extra}


def check(figure, passed, where="A to Y, rise"):
    return {"figure": figure, "where": where, "characterised": 1300.0, "second": 1290.0, "difference": 10.0,
            "tolerance": 258.0, "passed": passed}


def put_report(build, report):
    path = datasheet.report_path(build, "hd", CORNER, "inv_8")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))
    return path


def test_checks_of_this_record_are_written(tmp_path, record):
    record_path = put_in_build(tmp_path, record)
    put_report(tmp_path, report_for(record_path, [check("r_eq", True), check("r_eq", False, "A to Y, fall")]))
    text = datasheet.write("hd", CORNER, "inv_8", tmp_path).read_text()
    found = rows(text, "Checks")
    assert found[1] == "| R_eq (kohm) | A to Y, rise | 1.3 | 1.29 | 0.01 | 0.258 | pass |"
    assert found[2].endswith("| FAIL |")
    assert "1 of 2 checks miss their tolerance." in text
    assert "- R_eq: step pair" in text


def test_checks_of_another_record_are_not_shown(tmp_path, record):
    record_path = put_in_build(tmp_path, record)
    report = report_for(record_path, [check("r_eq", True)])
    report["record_sha256"] = "0" * 64
    put_report(tmp_path, report)
    text = datasheet.write("hd", CORNER, "inv_8", tmp_path).read_text()
    assert "made on another record" in text
    assert "| pass |" not in text


def test_checks_that_could_not_run_are_written_as_failed(tmp_path, record):
    record_path = put_in_build(tmp_path, record)
    put_report(tmp_path, report_for(record_path, [], error="ngspice -b failed"))
    text = datasheet.write("hd", CORNER, "inv_8", tmp_path).read_text()
    assert "could not run, so they count as failed" in text
    assert "ngspice -b failed" in text


@pytest.mark.parametrize("change", ["not json", "unknown figure", "missing passed", "text value"])
def test_garbled_report_fails(tmp_path, record, change):
    record_path = put_in_build(tmp_path, record)
    report = report_for(record_path, [check("r_eq", True)])
    if change == "unknown figure":
        report["checks"][0]["figure"] = "nokit"
    elif change == "missing passed":
        del report["checks"][0]["passed"]
    elif change == "text value":
        report["checks"][0]["second"] = "1.29k"
    path = put_report(tmp_path, report)
    if change == "not json":
        path.write_text(path.read_text()[:-5])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write("hd", CORNER, "inv_8", tmp_path)
