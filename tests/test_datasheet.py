import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from shelfchar import datasheet, fit

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
SHARES = {"rise": 0.5, "fall": 0.5}
PULL_UP, PULL_DOWN = 1300.0, 600.0  # ohms
C_INT_RISE, C_INT_FALL = 9e-15, 12e-15  # farads


def delay_fit(r_eq, c_int):
    """The adopted basis fitted to a pure step law with a linear slew term."""
    slews, loads = np.meshgrid(np.geomspace(1e-11, 1.5e-9, 5), np.geomspace(5e-16, 1e-12, 5), indexing="ij")
    values = math.log(2) * r_eq * (c_int + loads) + 0.4 * slews
    return fit.fit_delay(slews.ravel(), loads.ravel(), values.ravel())


def make_record():
    fits = {}
    for edge, r_eq, c_int in (("rise", PULL_UP, C_INT_RISE), ("fall", PULL_DOWN, C_INT_FALL)):
        one = delay_fit(r_eq, c_int)
        fits[f"cell_{edge}"] = {"basis": one.basis, **one.parameters}
    return {
        "library": "sky130_fd_sc_hd", "corner": CORNER, "cell": "sky130_fd_sc_hd__inv_8", "samples": 35,
        "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "side_state": {},
                  "fits": fits}],
        "leakage": {"!A": 1.5e-12, "A": 2.0e-11},
        "capacitance": {"A": {"rise": 16e-15, "fall": 15e-15}},
    }


@pytest.fixture(scope="module")
def record():
    return make_record()


def put(folder, record, name="inv_8.json"):
    path = Path(folder) / name
    path.write_text(json.dumps(record))
    return path


def put_in_build(build, record):
    path = datasheet.record_path(build, "hd", CORNER, "inv_8")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


# RECORD

def test_good_record_reads(tmp_path, record):
    found = datasheet.read_record(put(tmp_path, record), SHARES)
    fits = found["arcs"][0]["fits"]
    assert fits["cell_rise"]["r_eq"] == pytest.approx(PULL_UP, rel=1e-3)
    assert fits["cell_fall"]["r_eq"] == pytest.approx(PULL_DOWN, rel=1e-3)
    assert fits["cell_fall"]["c_int"] == pytest.approx(C_INT_FALL, rel=1e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no fit record"):
        datasheet.read_record(tmp_path / "inv_8.json", SHARES)


def test_record_that_is_not_json_fails():
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_record(CASES / "datasheet_not_json.json", SHARES)


@pytest.mark.parametrize("path", [("arcs",), ("leakage",), ("capacitance",), ("cell",), ("samples",),
                                  ("arcs", 0, "fits", "cell_fall"), ("arcs", 0, "fits", "cell_rise", "r_eq"),
                                  ("arcs", 0, "fits", "cell_rise", "basis"), ("arcs", 0, "side_state"),
                                  ("capacitance", "A", "fall")])
def test_record_missing_a_field_fails(tmp_path, record, path):
    broken = copy.deepcopy(record)
    place = broken
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_record(put(tmp_path, broken), SHARES)


@pytest.mark.parametrize("value", ["1.3k", None, True, [1300.0]])
def test_record_with_a_garbled_number_fails(tmp_path, record, value):
    broken = copy.deepcopy(record)
    broken["arcs"][0]["fits"]["cell_rise"]["r_eq"] = value
    with pytest.raises(datasheet.DatasheetError, match="r_eq"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_record_with_a_value_that_is_not_finite_fails(tmp_path, record):
    path = put(tmp_path, record)
    text = path.read_text().replace(json.dumps(record["leakage"]["A"]), "NaN")
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="leakage A"):
        datasheet.read_record(path, SHARES)


def test_record_with_a_negative_r_eq_fails(tmp_path, record):
    broken = copy.deepcopy(record)
    broken["arcs"][0]["fits"]["cell_fall"]["r_eq"] = -PULL_DOWN
    with pytest.raises(datasheet.DatasheetError, match="not positive"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


@pytest.mark.parametrize("name, scale", [("r_eq", 2.0), ("r_eq", 0.5), ("c_int", 2.0), ("r_eq", 1 + 1e-6)])
def test_stored_figure_that_disagrees_with_its_parameters_fails(tmp_path, record, name, scale):
    broken = copy.deepcopy(record)
    broken["arcs"][0]["fits"]["cell_rise"][name] *= scale
    with pytest.raises(datasheet.DatasheetError, match="disagrees"):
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


def test_unknown_basis_fails(tmp_path, record):
    broken = copy.deepcopy(record)
    broken["arcs"][0]["fits"]["cell_rise"]["basis"] = "nokit"
    with pytest.raises(datasheet.DatasheetError, match="unknown basis"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_side_state_level_that_is_not_a_bit_fails(tmp_path, record):
    broken = copy.deepcopy(record)
    broken["arcs"][0]["side_state"] = {"B": 2}
    with pytest.raises(datasheet.DatasheetError, match="not 0 or 1"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


def test_record_without_arcs_fails(tmp_path, record):
    broken = copy.deepcopy(record)
    broken["arcs"] = []
    with pytest.raises(datasheet.DatasheetError, match="no arcs"):
        datasheet.read_record(put(tmp_path, broken), SHARES)


# TEXT

def rows(text, heading):
    section = text.split(f"## {heading}")[1].split("\n## ")[0]
    return [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| ---")]


def test_rise_row_is_the_pull_up_and_fall_row_the_pull_down(record):
    text = datasheet.render(record, "first", "cells/x.json")
    rise, fall = rows(text, "Arc A to Y")[1:]
    assert rise.startswith("| rise | pull-up | 1.3 | 9 |")
    assert fall.startswith("| fall | pull-down | 0.6 | 12 |")


def test_leakage_and_capacitance_are_in_pw_and_ff(record):
    text = datasheet.render(record, "first", "cells/x.json")
    assert rows(text, "Leakage")[1:] == ["| !A | 1.5 |", "| A | 20 |"]
    assert rows(text, "Pin capacitance")[1:] == ["| A | 16 | 15 |"]


def test_text_without_checks_says_so(record):
    text = datasheet.render(record, "first", "cells/x.json")
    assert "No second-simulation checks have been run" in text


# OUTPUT

def test_write_names_command_and_run_on_the_first_line(tmp_path, record):
    put_in_build(tmp_path, record)
    path = datasheet.write("hd", CORNER, "inv_8", tmp_path)
    assert path == tmp_path / "datasheets" / "sky130_fd_sc_hd" / "inv_8.md"
    first = path.read_text().splitlines()[0]
    assert first.startswith("Generated by shelfchar datasheet, run ")
    assert "cells/sky130_fd_sc_hd/tt_025C_1v80/inv_8.json" in path.read_text()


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
