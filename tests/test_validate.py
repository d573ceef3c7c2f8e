import json
import math
import re
import shutil
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

from shelfchar import bisect, cells, characterise, kit, kitref, leftout, liberty, plan, validate

CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"
GOOD = CASES / "validate_inv_8.lib"
GARBLED = CASES / "validate_garbled.lib"
PS, FJ = 1e-12, 1e-15
COMMITTED_ARC_CASES = validate.ARC_CASES
COMMITTED_PIN_CASES = validate.PIN_CASES


@pytest.fixture(autouse=True)
def no_listing_and_no_arc_cases(tmp_path, monkeypatch):
    """No table or pin is listed, and no arc probe or pin energy case is held to the cells these tests validate,
    unless a test says so: the project's own list and cases change as tables pass and probes find misses. Tests of
    the committed cases read them by path."""
    listed = tmp_path / "empty_pending"
    listed.write_text("# no rows\n")
    monkeypatch.setattr(leftout, "PENDING", listed)
    cases = tmp_path / "arc_cases.toml"
    cases.write_text('[[case]]\nname = "a cell no test here validates"\nlibrary = "sky130_fd_sc_hdll"\n'
                     'cell = "dlrtp_1"\nrelated_pin = "RESET_B"\npin = "Q"\ntiming_type = "clear"\n'
                     'table = "fall_transition"\nslew_ps = 1500.0\nload_ff = 4.7043\n')
    monkeypatch.setattr(validate, "ARC_CASES", cases)
    pins = tmp_path / "pin_cases.toml"
    pins.write_text('[[case]]\nname = "a cell no test here validates"\nlibrary = "sky130_fd_sc_hdll"\n'
                    'cell = "dlrtp_1"\npin = "D"\ntable = "rise_power"\nslew_ps = 10.0\n')
    monkeypatch.setattr(validate, "PIN_CASES", pins)


FIGURES = {"cell_rise": "cell_rise", "cell_fall": "cell_fall", "rise_transition": "rise_transition",
           "fall_transition": "fall_transition", "rise_power": "rise_energy", "fall_power": "fall_energy"}


def point(table, value, simulated, row=0, column=0, cell="inv_8"):
    return validate.Point(cell, table, "A", "Y", row, column, 1e-11, 1e-15, value, simulated)


# BOUNDS

@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("simulated, value, passes", [
    (100, 105.1, False), (100, 104.9, True), (100, 94.9, False), (100, 95.1, True),
    (10, 12.1, False), (10, 11.9, True), (10, 7.9, False), (10, 8.1, True),
    (-41, -43.0, True), (-41, -43.1, False),
])
def test_delay_and_transition_bound(table, simulated, value, passes):
    judged = point(table, value * PS, simulated * PS)
    assert (judged.ratio <= 1) is passes
    summary = validate.summarise([judged])
    assert summary["passed"] is passes
    assert validate.verdict({judged.kind: summary}) is passes


@pytest.mark.parametrize("simulated", [0.5, 40.0, -15.0])
@pytest.mark.parametrize("offset, passes", [(2.1, False), (1.9, True), (-2.1, False), (-1.9, True)])
def test_energy_bound(simulated, offset, passes):
    for table in ("rise_power", "fall_power"):
        judged = point(table, (simulated + offset) * FJ, simulated * FJ)
        assert (judged.ratio <= 1) is passes
        assert validate.summarise([judged])["passed"] is passes


def test_bound_floor_takes_over_below_40_ps():
    assert validate.delay_ratio(41 * PS, 40 * PS) == pytest.approx(0.5)
    assert validate.delay_ratio(101 * PS, 100 * PS) == pytest.approx(0.2)


@pytest.mark.parametrize("value, simulated", [(float("nan"), 1e-11), (1e-11, float("inf")), ("fast", 1e-11)])
def test_non_number_fails(value, simulated):
    with pytest.raises(validate.ValidationError):
        validate.delay_ratio(value, simulated)
    with pytest.raises(validate.ValidationError):
        validate.energy_ratio(value, simulated)


# WORST, HISTOGRAM, VERDICT

def test_worst_does_not_depend_on_order():
    points = [point("cell_rise", 103 * PS, 100 * PS, row=1), point("cell_rise", 104 * PS, 100 * PS, row=2),
              point("cell_rise", 90 * PS, 91 * PS, row=3)]
    for ordered in (points, points[::-1], [points[1], points[0], points[2]]):
        assert validate.worst(ordered).row == 2
        assert validate.summarise(ordered)["worst_at"]["row"] == 2


def test_worst_tie_goes_to_same_point_in_both_orders():
    first, second = point("cell_fall", 103 * PS, 100 * PS, row=4), point("cell_fall", 103 * PS, 100 * PS, row=1)
    assert validate.worst([first, second]) == validate.worst([second, first]) == second


def test_largest_error_and_worst_ratio_can_differ():
    small = point("cell_rise", 13 * PS, 10 * PS, row=1)  # 3 ps, share 1.5
    large = point("cell_rise", 1040 * PS, 1000 * PS, row=2)  # 40 ps, share 0.8
    for ordered in ([small, large], [large, small]):
        summary = validate.summarise(ordered)
        assert summary["worst_at"]["row"] == 1 and summary["worst_ratio"] == pytest.approx(1.5)
        assert summary["largest_at"]["row"] == 2 and summary["largest_error"] == pytest.approx(40)


def test_empty_and_mixed_summaries_fail():
    with pytest.raises(validate.ValidationError):
        validate.worst([])
    with pytest.raises(validate.ValidationError):
        validate.summarise([])
    with pytest.raises(validate.ValidationError):
        validate.summarise([point("cell_rise", 1e-11, 1e-11), point("rise_power", 1e-14, 1e-14)])


def test_histogram_bins():
    assert validate.histogram([0.0, 0.05, 0.1, 0.95, 1.0, 1.0001, 7.0]) == [2, 1, 0, 0, 0, 0, 0, 0, 0, 2, 2]
    assert validate.histogram([7.0, 0.05, 1.0]) == validate.histogram([1.0, 0.05, 7.0])
    with pytest.raises(validate.ValidationError):
        validate.histogram([-0.1])
    with pytest.raises(validate.ValidationError):
        validate.histogram([float("nan")])


def test_histogram_counts_an_edge_that_never_came_past_the_bound():
    assert validate.histogram([math.inf]) == [0] * validate.BINS + [1]
    assert validate.histogram([0.05, math.inf, 1.0001]) == validate.histogram([math.inf, 1.0001, 0.05])
    assert validate.histogram([0.05, math.inf, 1.0001])[-1] == 2
    for ratio in (-math.inf, -0.001, float("nan")):
        with pytest.raises(validate.ValidationError):
            validate.histogram([math.inf, ratio])


def test_cell_passes_only_when_every_class_passes():
    inside = {"passed": True}
    outside = {"passed": False}
    assert validate.verdict({"delay": inside, "transition": inside, "energy": inside})
    assert not validate.verdict({"delay": inside, "transition": inside, "energy": outside})
    assert not validate.verdict({"delay": outside, "transition": inside, "energy": inside})
    with pytest.raises(validate.ValidationError):
        validate.verdict({})
    judged = validate.judge_cell([point("cell_rise", 100 * PS, 100 * PS), point("rise_power", 23 * FJ, 20 * FJ)])
    assert judged["classes"]["delay"]["passed"] and not judged["classes"]["energy"]["passed"]
    assert not judged["passed"]


# SIDE STATES

def test_slowest_state_gives_delay_and_its_own_transition():
    fast = {"cell_rise": 50 * PS, "rise_transition": 90 * PS, "rise_energy": 10 * FJ}
    slow = {"cell_rise": 60 * PS, "rise_transition": 70 * PS, "rise_energy": 14 * FJ}
    for states in ([fast, slow], [slow, fast]):
        assert validate.simulated_value("cell_rise", states) == 60 * PS
        assert validate.simulated_value("rise_transition", states) == 70 * PS
        assert validate.simulated_value("rise_power", states) == pytest.approx(12 * FJ)


def test_missing_or_non_finite_figure_fails():
    with pytest.raises(validate.ValidationError):
        validate.simulated_value("cell_fall", [{"cell_rise": 1e-11}])
    with pytest.raises(validate.ValidationError):
        validate.simulated_value("cell_fall", [{"cell_fall": float("nan"), "fall_transition": 1e-11}])
    with pytest.raises(validate.ValidationError):
        validate.simulated_value("cell_fall", [])


# FILES

def place(build, text_or_path, library="hd", base="inv_8"):
    folder = Path(build) / "cells" / kit.library_name(library) / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{base}.lib"
    if isinstance(text_or_path, Path):
        shutil.copy(text_or_path, path)
    else:
        path.write_text(text_or_path)
    write_written(path, base)
    return path


def write_written(path, base, state=0):
    """The record's written side state of every arc with several, one state over the whole delay index; a file
    that does not parse, or has no such arc, gets no record."""
    spec = cells.read_cell(base)
    multi = {(arc.related_pin, arc.pin) for arc in spec.arcs if len(arc.side_states) > 1}
    try:
        cell = liberty.parse(Path(path).read_text()).group("cell")
        rows = []
        for pin in cell.find("pin"):
            for group in pin.find("timing"):
                related = group.attributes.get("related_pin")
                if (related, pin.name) not in multi:
                    continue
                for inner in group.groups:
                    if inner.kind.startswith("cell_"):
                        table = liberty.read_table(inner, kit.read_header("hd", CORNER))
                        slews, loads = list(map(float, table.index_1)), list(map(float, table.index_2))
                        rows.append({"related_pin": related, "pin": pin.name, "edge": inner.kind[5:],
                                     "slews": slews, "loads": loads, "states": [[state] * len(loads)] * len(slews)})
    except (liberty.LibertyError, KeyError, AttributeError):
        return
    if not rows:
        return
    record_path = Path(path).with_suffix(".json")
    record = json.loads(record_path.read_text()) if record_path.exists() else {}
    record["written"] = rows
    record_path.write_text(json.dumps(record))


def reference_tables(path):
    header = kit.read_header("hd", CORNER)
    output = liberty.parse(Path(path).read_text()).group("cell").group("pin", "Y")
    groups = output.group("timing").groups + output.group("internal_power").groups
    return {group.kind: liberty.read_table(group, header) for group in groups}


def at(table, slew, load):
    """The untouched table on an index point, and read as OpenSTA reads it between points."""
    rows = np.flatnonzero(np.isclose(table.index_1, slew, rtol=1e-9, atol=0))
    columns = np.flatnonzero(np.isclose(table.index_2, load, rtol=1e-9, atol=0))
    if rows.size and columns.size:
        return float(table.values[rows[0], columns[0]])
    return kitref.interpolate(table, slew, load)


def simulate_from(path):
    """Stands in for ngspice: every probe gets the tables of an untouched file."""
    tables = reference_tables(path)
    calls = []

    def simulate(cell_files):
        calls.append(cell_files)
        return [[{FIGURES[kind]: at(table, probe.slew, probe.load) for kind, table in tables.items()}
                 for probe in cell_file.probes] for cell_file in cell_files]
    simulate.calls = calls
    return simulate


def run(build, reports, simulate):
    return validate.main([("hd", "inv_8")], CORNER, build, 1, reports, "2000-01-01 00:00 UTC, ngspice test",
                         simulate=simulate)


def move_entry(text, kind, row, column, factor=1.0, offset=0.0):
    lines = text.split("\n")
    start = next(number for number, line in enumerate(lines) if line.strip().startswith(f"{kind} ("))
    first = next(number for number in range(start, len(lines)) if lines[number].strip().startswith("values ("))
    before, row_text, after = lines[first + row].split('"')
    values = row_text.split(", ")
    values[column] = liberty.number(float(values[column]) * factor + offset)
    lines[first + row] = '"'.join([before, ", ".join(values), after])
    return "\n".join(lines)


def largest_check_point(kind):
    table = reference_tables(GOOD)[kind]
    points = (plan.energy_check_points if kind in liberty.POWER_TABLES else plan.check_points)(
        len(table.index_1), len(table.index_2))
    return max(points, key=lambda place: abs(table.values[place]))


def test_matching_file_passes(tmp_path):
    place(tmp_path / "build", GOOD)
    simulate = simulate_from(GOOD)
    assert run(tmp_path / "build", tmp_path / "reports", simulate) == []
    assert len(simulate.calls) == 1

    verdicts = validate.read_verdicts(tmp_path / "build", "hd", CORNER)
    assert verdicts["inv_8"]["passed"] is True
    classes = verdicts["inv_8"]["classes"]
    # 6 check points and 8 points between index points (6 beside the check points, 2 more where tables bend)
    assert {name: classes[name]["points"] for name in classes} == {"delay": 28, "transition": 28, "energy": 8}
    assert all(classes[name]["worst_ratio"] == 0 for name in classes)

    report = (tmp_path / "reports" / f"accuracy_sky130_fd_sc_hd_{CORNER}.md").read_text()
    assert report.splitlines()[0] == "Generated by python -m shelfchar validate, run 2000-01-01 00:00 UTC, ngspice test."
    assert "/tmp" not in report and str(tmp_path) not in report
    assert "| inv_8 |" in report and "2 fJ per edge" in report


@pytest.mark.parametrize("kind, factor, offset, passes", [
    *[(kind, factor, 0.0, passes) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
      for factor, passes in ((1.06, False), (0.94, False), (1.04, True), (0.96, True))],
    *[(kind, 1.0, offset, passes) for kind in ("rise_power", "fall_power")
      for offset, passes in ((2.1, False), (-2.1, False), (1.9, True), (-1.9, True))],
    ("rise_power", 1.06, 0.0, False),
])
def test_moved_entry_at_a_check_point(tmp_path, kind, factor, offset, passes):
    row, column = largest_check_point(kind)
    offset *= FJ / kit.read_header("hd", CORNER).energy_unit
    place(tmp_path / "build", move_entry(GOOD.read_text(), kind, row, column, factor, offset))
    missed = run(tmp_path / "build", tmp_path / "reports", simulate_from(GOOD))
    assert (missed == []) is passes
    verdict = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["inv_8"]
    assert verdict["passed"] is passes
    worst = verdict["classes"][validate.CLASS_OF[kind]]["worst_at"]
    if not passes:
        assert (worst["table"], worst["row"], worst["column"]) == (kind, row, column)


def test_moved_entry_away_from_check_points_is_seen_where_the_table_bends(tmp_path):
    # the moved corner bends the table most, so its interval pair is held out between index points
    place(tmp_path / "build", move_entry(GOOD.read_text(), "cell_rise", 0, 0, 1.5))
    found = run(tmp_path / "build", tmp_path / "reports", simulate_from(GOOD))
    assert len(found) == 1 and "cell_rise at 12.32 ps, 0.6873 fF" in found[0]
    points = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["inv_8"]["points"]
    worst = max(points, key=lambda one: one["ratio"])
    assert worst.get("between") is True and (worst["row"], worst["column"]) == (0, 0)


def test_missing_file_fails(tmp_path):
    (tmp_path / "build").mkdir()
    with pytest.raises(validate.ValidationError, match="no per-cell file"):
        run(tmp_path / "build", tmp_path / "reports", simulate_from(GOOD))
    assert not (tmp_path / "reports").exists()


def test_garbled_table_fails(tmp_path):
    place(tmp_path / "build", GARBLED)
    simulate = simulate_from(GOOD)
    with pytest.raises(validate.ValidationError, match="row 4 has 12 values"):
        run(tmp_path / "build", tmp_path / "reports", simulate)
    assert simulate.calls == []


def drop_group(text, kind):
    dropped, count = re.subn(rf"\n([ ]*){kind} \([^\n]*\{{.*?\n\1\}}", "", text, count=1, flags=re.S)
    assert count == 1
    return dropped


@pytest.mark.parametrize("change, message", [
    (lambda text: drop_group(text, "fall_transition"), "0 fall_transition tables"),
    (lambda text: drop_group(text, "rise_power"), "0 rise_power tables"),
    (lambda text: drop_group(text, "internal_power"), "no internal_power group"),
    (lambda text: drop_group(text, "timing"), "no timing group"),
    (lambda text: text.replace('timing_type : "combinational"', 'timing_type : "setup_rising"'), "setup_rising"),
    (lambda text: text.replace('timing_type : "combinational";\n', ""), "no timing_type"),
    (lambda text: text.replace("negative_unate", "positive_unate"), "disagrees with the function"),
    (lambda text: text.replace('function : "!A"', 'function : "A"'), "disagrees with the function"),
    (lambda text: text.replace('function : "!A";\n', ""), "no combinational arc"),
    (lambda text: text.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90"),
     "header disagrees"),
    (lambda text: text.replace("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_4"), "expected the one cell"),
    (lambda text: text.replace('"0.01, 0.023051, ', '"0.01, 0.009, ', 1), "not strictly increasing"),
    (lambda text: text[:len(text) // 2], "not closed"),
    (lambda text: text.replace("max_transition : 1.5;\n", "", 1), "pin A has no max_transition"),
    (lambda text: text.replace("1.0355;\n            max_transition : 1.5;", "1.0355;"), "pin Y has no max_transition"),
    (lambda text: text.replace("max_capacitance : 1.0355;\n", ""), "pin Y has no max_capacitance"),
])
def test_incomplete_file_fails(tmp_path, change, message):
    place(tmp_path / "build", change(GOOD.read_text()))
    simulate = simulate_from(GOOD)
    with pytest.raises(validate.ValidationError, match=message):
        run(tmp_path / "build", tmp_path / "reports", simulate)
    assert simulate.calls == []


def test_short_simulation_result_fails(tmp_path):
    place(tmp_path / "build", GOOD)

    def short(cell_files):
        return [[{}] * (len(cell_file.probes) - 1) for cell_file in cell_files]
    with pytest.raises(validate.ValidationError):
        run(tmp_path / "build", tmp_path / "reports", short)


# VERDICT FILE

def test_read_verdicts_missing_fails(tmp_path):
    with pytest.raises(validate.ValidationError, match="run validate first"):
        validate.read_verdicts(tmp_path, "hd", CORNER)


@pytest.mark.parametrize("text", [
    "{not json",
    "[]",
    json.dumps({"library": "sky130_fd_sc_hd", "corner": CORNER, "cells": {}}),
    json.dumps({"library": "sky130_fd_sc_hdll", "corner": CORNER, "cells": {"inv_8": {"passed": True}}}),
    json.dumps({"library": "sky130_fd_sc_hd", "corner": CORNER, "cells": {"inv_8": {"passed": "yes"}}}),
    json.dumps({"library": "sky130_fd_sc_hd", "corner": CORNER, "cells": {"inv_8": {"passed": True}}}),
])
def test_read_verdicts_garbled_fails(tmp_path, text):
    path = validate.verdict_path(tmp_path, "hd", CORNER)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(validate.ValidationError):
        validate.read_verdicts(tmp_path, "hd", CORNER)


def test_read_verdicts_of_a_changed_file_fails(tmp_path):
    path = place(tmp_path / "build", GOOD)
    run(tmp_path / "build", tmp_path / "reports", simulate_from(GOOD))
    assert validate.read_verdicts(tmp_path / "build", "hd", CORNER)["inv_8"]["passed"]
    path.write_text(move_entry(GOOD.read_text(), "cell_rise", 0, 0, 1.5))
    with pytest.raises(validate.ValidationError, match="changed"):
        validate.read_verdicts(tmp_path / "build", "hd", CORNER)
    path.unlink()
    with pytest.raises(validate.ValidationError):
        validate.read_verdicts(tmp_path / "build", "hd", CORNER)


# FLIP-FLOP

FLOP = CASES / "validate_dfrtp_1.lib"
EDGE_OF = {"clear": "fall", "preset": "fall", "rising_edge": "rise"}
# what dfrtp_1 bears out: RESET_B clears, so a preset claimed on it asserts against a stored 0 that stays
TRUE_TYPES = {"RESET_B": "clear", "CLK": "rising_edge"}


def flop_groups(path):
    header = kit.read_header("hd", CORNER)
    cell = liberty.parse(Path(path).read_text()).group("cell")
    timing, power, own = {}, {}, {}
    for pin in cell.find("pin"):
        for group in pin.find("timing"):
            if group.attribute("timing_type") in validate.CONSTRAINT_TYPES:
                continue
            timing[group.attribute("related_pin")] = {inner.kind: liberty.read_table(inner, header)
                                                     for inner in group.groups}
        for group in pin.find("internal_power"):
            tables = {inner.kind: liberty.read_table(inner, header) for inner in group.groups}
            if "related_pin" in group.attributes:
                power[group.attribute("related_pin")] = tables
            else:
                own[pin.name] = tables
    return timing, power, own


def at_slew(table, slew):
    rows = np.flatnonzero(np.isclose(table.index_1, slew, rtol=1e-9, atol=0))
    return float(table.values[rows[0]]) if rows.size else 0.0


def simulate_flop(path):
    """Stands in for ngspice on dfrtp_1: each probe gets the untouched file's values, energy with the pin's own added."""
    timing, power, own = flop_groups(path)
    constraints = flop_constraints(path)

    def simulate(cell_files):
        found = []
        for cell_file in cell_files:
            figures = []
            for probe in cell_file.probes:
                if probe.timing_type == "input_pin":
                    figures.append({f"{edge}_energy": at_slew(own[probe.related][f"{edge}_power"], probe.slew)
                                    for edge in ("rise", "fall")})
                    continue
                tables = timing[probe.related]
                named = {kind: at(table, probe.slew, probe.load) for kind, table in tables.items()}
                input_edge = EDGE_OF[probe.timing_type]
                if probe.timing_type != TRUE_TYPES[probe.related]:
                    # the edge the label asks for never comes, as ngspice shows on the cell
                    figures.append({"cell_rise": None, "rise_transition": None, "rise_energy": 0.0})
                    continue
                for kind, table in power[probe.related].items():
                    edge = kind.split("_")[0]
                    named[f"{edge}_energy"] = (at(table, probe.slew, probe.load)
                                               + at_slew(own[probe.related][f"{input_edge}_power"], probe.slew))
                figures.append(named)
            traces = {number: [bisect.Trace(point, value=constraint_value(constraints, entry)) for point in entry.points]
                      for number, entry in enumerate(cell_file.constraints)}
            kinds = sorted({characterise.session_part(entry.timing_type, entry.pin)
                            for entry in cell_file.constraints})
            scans = [{"point": f"a {kind} point", "centre": 50 * PS,
                      "results": [(50 * PS + step * 0.25 * PS, step >= 0) for step in range(-8, 9)]}
                     for kind in kinds]
            found.append({"figures": figures, "traces": traces, "scans": scans})
        return found
    return simulate


def flop_constraints(path):
    """Constraint tables of the file, by pin, timing type and table."""
    header = kit.read_header("hd", CORNER)
    cell = liberty.parse(Path(path).read_text()).group("cell")
    found = {}
    for pin in cell.find("pin"):
        for group in pin.find("timing"):
            if group.attribute("timing_type") in validate.CONSTRAINT_TYPES:
                for inner in group.groups:
                    found[pin.name, group.attribute("timing_type"), inner.kind] = liberty.read_table(inner, header)
    return found


def constraint_value(constraints, entry):
    """A held-out entry as the untouched file gives it, read on or between its points as OpenSTA reads it."""
    table = constraints[entry.pin, entry.timing_type, entry.table]
    if table.index_2 is None:
        return kitref.interpolate(table, entry.related_slew)
    return kitref.interpolate(table, entry.related_slew, entry.constrained_slew)


def run_flop(build, reports, simulate):
    return validate.main([("hd", "dfrtp_1")], CORNER, build, 1, reports, "2000-01-01 00:00 UTC, ngspice test",
                         simulate=simulate, compare_kit=False)


def test_flip_flop_file_passes(tmp_path):
    place(tmp_path / "build", FLOP, base="dfrtp_1")
    assert run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(FLOP)) == []
    verdict = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["dfrtp_1"]
    assert verdict["passed"] and all(entry["worst_ratio"] < 1e-9 for entry in verdict["classes"].values())
    kinds = {(point["timing_type"], point["table"]) for point in verdict["points"]}
    assert ("clear", "cell_fall") in kinds and ("clear", "cell_rise") not in kinds
    setup = [point for point in verdict["points"] if (point["timing_type"], point["table"])
             == ("setup_rising", "fall_constraint")]
    assert len(setup) == 6
    assert ("rising_edge", "rise_power") in kinds and ("input_pin", "fall_power") in kinds
    report = (tmp_path / "reports" / f"accuracy_sky130_fd_sc_hd_{CORNER}.md").read_text()
    for name in ("clock-to-output", "clear", "input pin"):
        assert f"| {name} |" in report


def test_kit_comparison_of_a_missing_label_is_reported_not_made(tmp_path):
    """The kit has no preset group on RESET_B to pair with, which for a file that misses is reported, not raised."""
    text = FLOP.read_text().replace('timing_type : "clear";', 'timing_type : "preset";')
    place(tmp_path / "build", text, base="dfrtp_1")
    missed = validate.main([("hd", "dfrtp_1")], CORNER, tmp_path / "build", 1, tmp_path / "reports",
                           "2000-01-01 00:00 UTC, ngspice test", simulate=simulate_flop(FLOP), compare_kit=True)
    assert missed
    verdict = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["dfrtp_1"]
    assert verdict["kit"] == {} and "no timing group for RESET_B->Q preset" in verdict["kit_error"]
    report = (tmp_path / "reports" / f"accuracy_sky130_fd_sc_hd_{CORNER}.md").read_text()
    assert "The kit comparison of dfrtp_1, which misses, was not made" in report


def test_clear_written_as_preset_misses_where_the_claimed_edge_never_comes(tmp_path):
    """The label changes and no number does: the claimed preset asserts RESET_B against a stored 0, Q never rises,
    and every entry of the arc misses with its table value beside the reason, not as an error."""
    text = FLOP.read_text().replace('timing_type : "clear";', 'timing_type : "preset";')
    place(tmp_path / "build", text, base="dfrtp_1")
    missed = run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(FLOP))
    assert any("delay misses its bound, share never came" in line and "preset from RESET_B claims never came" in line
               and "the table gives" in line for line in missed)
    verdict = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["dfrtp_1"]
    preset = [point for point in verdict["points"] if point["timing_type"] == "preset"]
    assert preset and all(point["simulated"] is None and point["ratio"] == math.inf for point in preset)
    assert {point["table"] for point in preset} == {"cell_fall", "fall_transition", "fall_power"}
    assert all("never came" in point["note"] for point in preset)
    assert not verdict["passed"]
    report = (tmp_path / "reports" / f"accuracy_sky130_fd_sc_hd_{CORNER}.md").read_text()
    assert "| latch" not in report and "| preset |" in report and "never came" in report


# A clock-to-Q transition moved up passes max_transition within max_capacitance, so the file fails on reading,
# before any simulation; moved down, it is left to the accuracy check.
@pytest.mark.parametrize("related, kind, section, factor, outcome", [
    ("RESET_B", "cell_fall", "timing", 1.06, "miss"),
    ("CLK", "rise_transition", "timing", 0.94, "miss"),
    ("CLK", "rise_transition", "timing", 1.06, "past max_transition"),
    ("CLK", "fall_power", "power", 1.0, "miss"),
    ("CLK", "rise_power", "own", 1.0, "miss"),
])
def test_moved_flip_flop_entry_misses(tmp_path, related, kind, section, factor, outcome):
    text = FLOP.read_text()
    timing, power, own = flop_groups(FLOP)
    table = {"timing": timing, "power": power, "own": own}[section][related][kind]
    # find the group of that related pin (or own pin) and scale its first check point
    if section == "own":
        row = plan.pin_check_points(len(table.index_1))[0]
        anchor = f'pin ("{related}")'
    else:
        checks = (plan.energy_check_points if kind in liberty.POWER_TABLES else plan.check_points)(
            len(table.index_1), len(table.index_2))
        row, column = max(checks, key=lambda place: abs(table.values[place]))
        anchor = f'related_pin : "{related}"'
    start = text.index(anchor)
    if section == "power":
        start = text.rindex("internal_power", 0, text.index(anchor, text.index('pin ("Q")')))
    elif section == "timing":
        start = text.index(anchor, text.index("timing ()", text.index('pin ("Q")')))
        start = text.rindex("timing ()", 0, start)
    head, tail = text[:start], text[start:]
    if section == "own":
        lines = tail.split("\n")
        first = next(number for number, line in enumerate(lines) if line.strip().startswith(f"{kind} ("))
        values = next(number for number in range(first, len(lines)) if lines[number].strip().startswith("values ("))
        before, row_text, after = lines[values].split('"')
        entries = row_text.split(", ")
        entries[row] = liberty.number(float(entries[row]) + 0.0025)
        lines[values] = '"'.join([before, ", ".join(entries), after])
        tail = "\n".join(lines)
    else:
        offset = 0.0 if section == "timing" else 0.0025
        tail = move_entry(tail, kind, row, column, factor, offset)
    place(tmp_path / "build", head + tail, base="dfrtp_1")
    simulate = simulate_flop(FLOP)
    if outcome == "miss":
        assert run_flop(tmp_path / "build", tmp_path / "reports", simulate) != []
    else:
        with pytest.raises(validate.ValidationError, match=outcome):
            run_flop(tmp_path / "build", tmp_path / "reports", simulate)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('timing_sense : "non_unate";', 'timing_sense : "positive_unate";'), "disagrees"),
    (lambda text: text.replace('clocked_on : "CLK";', ""), "no clocked_on"),
    (lambda text: text.replace('clock : "true";', 'clock : "yes";'), "clock 'yes'"),
    (lambda text: drop_group(text.split('pin ("D")')[0], "internal_power") + 'pin ("D")'
     + text.split('pin ("D")', 1)[1], "of its own"),
    # a clear group that holds a rise delay without its rise transition
    (lambda text: text.replace('timing_type : "clear";', 'timing_type : "clear";\n        cell_rise ("x") {}'),
     "has cell_rise but no rise_transition"),
    # Q allowed the last load of the index, where its clock-to-Q rise transition passes 1.5 ns
    (lambda text: text.replace("max_capacitance : 0.14221;", "max_capacitance : 0.17488;"), "past max_transition"),
    (lambda text: text.replace("max_capacitance : 0.14221;", "max_capacitance : 0.14222;"), "past max_transition"),
    (lambda text: text.replace("max_capacitance : 0.14221;\n", ""), "pin Q has no max_capacitance"),
])
def test_garbled_flip_flop_file_fails(tmp_path, change, message):
    place(tmp_path / "build", change(FLOP.read_text()), base="dfrtp_1")
    simulate = simulate_flop(FLOP)
    with pytest.raises(validate.ValidationError, match=message):
        run_flop(tmp_path / "build", tmp_path / "reports", simulate)


# CONSTRAINTS
def constraint_group_span(text, pin, timing_type):
    start = text.index(f'timing_type : "{timing_type}";', text.index(f'pin ("{pin}")'))
    return text.rindex("timing ()", 0, start), start


# Index positions of the D setup table: (1, 1) is 70.7 ps by 70.7 ps, where the kit's first midpoints meet. The
# bend cell (306.6 to 500 ps of both transitions) and the last cell hold a between point each and no held-out
# index point, so every corner of such a cell is moved to move the table read inside it.
@pytest.mark.parametrize("offset_ps, passes", [(2.9, True), (3.1, False), (-3.1, False)])
@pytest.mark.parametrize("rows, columns, related_ps", [((1,), (1,), 70.711), ((4, 5), (3, 4), 391.55),
                                                      ((8, 9), (7, 8), 1307.55)])
def test_moved_constraint_entry_against_the_bound(tmp_path, offset_ps, passes, rows, columns, related_ps):
    text = FLOP.read_text()
    start, _ = constraint_group_span(text, "D", "setup_rising")
    head, tail = text[:start], text[start:]
    for row in rows:
        for column in columns:
            tail = move_entry(tail, "fall_constraint", row, column, 1.0, offset_ps * 1e-3)
    place(tmp_path / "build", head + tail, base="dfrtp_1")
    missed = run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(FLOP))
    assert (missed == []) is passes
    if not passes:
        assert any("constraint misses its bound" in line for line in missed)
        worst = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["dfrtp_1"]["classes"]["constraint"]
        assert worst["worst_at"]["related_ps"] == pytest.approx(related_ps, abs=0.01)
        assert worst["worst_error"] == pytest.approx(abs(offset_ps), abs=0.01)


def test_recovery_and_removal_exchanged_miss(tmp_path):
    text = FLOP.read_text().replace('"recovery_rising"', '"swap"').replace('"removal_rising"', '"recovery_rising"')
    place(tmp_path / "build", text.replace('"swap"', '"removal_rising"'), base="dfrtp_1")
    missed = run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(FLOP))
    assert any("constraint misses its bound" in line for line in missed)


def test_constraint_report_and_verdict(tmp_path):
    place(tmp_path / "build", FLOP, base="dfrtp_1")
    assert run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(FLOP)) == []
    verdict = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["dfrtp_1"]
    kinds = {point["timing_type"] for point in verdict["points"] if point["table"].endswith("_constraint")}
    assert kinds == {"setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"}
    assert verdict["scans"][0]["passed"] and verdict["scans"][0]["distance_ps"] == pytest.approx(0.125)
    report = (tmp_path / "reports" / f"accuracy_sky130_fd_sc_hd_{CORNER}.md").read_text()
    assert "| constraint |" in report and "Second method for constraints" in report


@pytest.mark.parametrize("results, passes", [
    ([(step * 0.25 * PS, step >= 2) for step in range(-8, 9)], True),   # boundary 0.375 ps away
    ([(step * 0.25 * PS, step >= 3) for step in range(-8, 9)], False),  # 0.625 ps away
    ([(step * 0.25 * PS, step <= -3) for step in range(-8, 9)], False),  # passes below, fails above
    ([(step * 0.25 * PS, True) for step in range(-8, 9)], False),       # never fails
])
def test_scan_verdict(results, passes):
    found = validate.scan_verdicts([{"point": "p", "centre": 0.0, "results": results}])
    assert found[0]["passed"] is passes


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('related_pin : "CLK";\n                timing_type : "recovery_rising";',
                               'related_pin : "D";\n                timing_type : "recovery_rising";'),
     "not a constraint of this cell"),
    (lambda text: text.replace('timing_type : "removal_rising";', 'timing_type : "setup_rising";'),
     "not a constraint of this cell"),
    (lambda text: text.replace('timing_type : "hold_rising";', 'timing_type : "clear";'), "no timing group for D hold_rising"),
])
def test_garbled_constraint_group_fails(tmp_path, change, message):
    changed = change(FLOP.read_text())
    assert changed != FLOP.read_text()
    place(tmp_path / "build", changed, base="dfrtp_1")
    with pytest.raises(validate.ValidationError, match=message):
        run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(FLOP))


# TABLES LEFT OUT BY SIGNOFF/PENDING
def without(text, pin, timing_type, table=None):
    """The file with one constraint table cut out, or the whole timing group when table is None."""
    groups = liberty.parse(text).group("cell").group("pin", pin).find("timing")
    group = next(one for one in groups if one.attributes["timing_type"] == timing_type)
    start, end = (group if table is None else group.group(table)).span
    return text[:text.rfind("\n", 0, start) + 1] + text[text.index("\n", end) + 1:]


def listing(monkeypatch, tmp_path, *items):
    listed = tmp_path / "pending"
    listed.write_text("".join(f"shelfchar:arc:sky130_fd_sc_hd__dfrtp_1/{item}  misses by 4.2 ps\n" for item in items))
    monkeypatch.setattr(leftout, "PENDING", listed)


@pytest.mark.parametrize("pin, timing_type, table, cut, message", [
    ("D", "setup_rising", "fall_constraint", "fall_constraint", "0 fall_constraint tables"),
    ("RESET_B", "recovery_rising", "rise_constraint", None, "no timing group for RESET_B recovery_rising"),
])
def test_listed_constraint_table_may_be_left_out(tmp_path, monkeypatch, pin, timing_type, table, cut, message):
    text = without(FLOP.read_text(), pin, timing_type, cut)
    path = place(tmp_path / "build", text, base="dfrtp_1")
    listing(monkeypatch, tmp_path)
    with pytest.raises(validate.ValidationError, match=message):
        validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")

    listing(monkeypatch, tmp_path, f"{pin}/{timing_type}/{table}")
    claimed = {(entry.pin, entry.timing_type, entry.table)
               for entry in validate.read_cell_file(path, "hd", CORNER, "dfrtp_1").constraints}
    assert (pin, timing_type, table) not in claimed
    assert {("D", "hold_rising", "fall_constraint"), ("CLK", "min_pulse_width", "rise_constraint")} <= claimed
    assert run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(path)) == []


@pytest.mark.parametrize("pin, timing_type, table, message", [
    ("D", "setup_rising", "rise_constraint", "0 rise_constraint tables"),
    ("D", "hold_rising", "fall_constraint", "0 fall_constraint tables"),
    ("RESET_B", "removal_rising", None, "no timing group for RESET_B removal_rising"),
])
def test_a_listed_table_excuses_no_other(tmp_path, monkeypatch, pin, timing_type, table, message):
    path = place(tmp_path / "build", without(FLOP.read_text(), pin, timing_type, table), base="dfrtp_1")
    listing(monkeypatch, tmp_path, "D/setup_rising/fall_constraint", "RESET_B/recovery_rising/rise_constraint")
    with pytest.raises(validate.ValidationError, match=message):
        validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")


def test_listed_delay_table_may_be_left_out(tmp_path, monkeypatch):
    text = GOOD.read_text()
    cell = liberty.parse(text).group("cell").group("pin", "Y").group("timing")
    start, end = cell.group("cell_fall").span
    path = place(tmp_path / "build", text[:text.rfind("\n", 0, start) + 1] + text[text.index("\n", end) + 1:])
    with pytest.raises(validate.ValidationError, match="0 cell_fall tables"):
        validate.read_cell_file(path, "hd", CORNER, "inv_8")

    listed = tmp_path / "pending"
    listed.write_text("shelfchar:arc:sky130_fd_sc_hd__inv_8/Y/combinational/cell_fall  misses by 2.2 ps\n")
    monkeypatch.setattr(leftout, "PENDING", listed)
    cell_file = validate.read_cell_file(path, "hd", CORNER, "inv_8")
    assert "cell_fall" not in {entry.table for entry in cell_file.entries}
    assert {"cell_rise", "fall_transition"} <= {entry.table for entry in cell_file.entries}
    assert cell_file.unchecked == ["A to Y combinational cell_fall is not checked: it is left out and listed in "
                                   "signoff/pending"]
    assert run(tmp_path / "build", tmp_path / "reports", simulate_from(GOOD)) == []

    # a listed table that the file still holds is an error: the listing is stale or the file is not the build's
    place(tmp_path / "build", GOOD)
    with pytest.raises(validate.ValidationError, match="cell_fall in timing is an edge the arc does not make"):
        validate.read_cell_file(path, "hd", CORNER, "inv_8")


def test_a_garbled_list_fails_the_validation(tmp_path, monkeypatch):
    path = place(tmp_path / "build", FLOP, base="dfrtp_1")
    monkeypatch.setattr(leftout, "PENDING", tmp_path / "none")
    with pytest.raises(validate.ValidationError, match="pending list"):
        validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")


def test_kit_constraints_read_our_pulse_widths_at_the_kit_transitions(tmp_path):
    place(tmp_path / "build", FLOP, base="dfrtp_1")
    path = tmp_path / "build" / "cells" / "sky130_fd_sc_hd" / CORNER / "dfrtp_1.lib"
    cell_file = validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")
    rows = validate.kit_constraints(cell_file)
    ours = flop_constraints(FLOP)
    pulses = [row for row in rows if row.timing_type == "min_pulse_width"]
    assert {(row.pin, row.table) for row in pulses} == {("CLK", "rise_constraint"), ("CLK", "fall_constraint"),
                                                        ("RESET_B", "fall_constraint")}
    for row in pulses:
        table = ours[row.pin, row.timing_type, row.table]
        assert len(table.index_1) == 17 and row.related in (1e-11, 5e-10, 1.5e-9)
        position = int(np.argmin(abs(np.array(table.index_1) - row.related)))
        assert row.ours == pytest.approx(float(table.values[position]), rel=1e-9)
    assert {row.timing_type for row in rows} >= {"setup_rising", "hold_rising", "recovery_rising", "removal_rising"}
    assert not any(row.missing_from for row in rows)


def test_kit_constraints_fail_on_a_garbled_file(tmp_path):
    place(tmp_path / "build", FLOP, base="dfrtp_1")
    path = tmp_path / "build" / "cells" / "sky130_fd_sc_hd" / CORNER / "dfrtp_1.lib"
    cell_file = validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")
    text = path.read_text()
    start = text.index('timing_type : "min_pulse_width";')
    values = text.index("values (\"", start) + len("values (\"")
    path.write_text(text[:values] + "0.0x" + text[values + 4:])
    with pytest.raises(validate.ValidationError, match="no constraint comparison with the kit"):
        validate.kit_constraints(cell_file)
    path.unlink()
    with pytest.raises(validate.ValidationError, match="no constraint comparison with the kit"):
        validate.kit_constraints(cell_file)


def test_a_missing_scan_fails(tmp_path):
    place(tmp_path / "build", FLOP, base="dfrtp_1")
    simulate = simulate_flop(FLOP)

    def one_scan_short(cell_files):
        found = simulate(cell_files)
        for result in found:
            result["scans"] = result["scans"][1:]
        return found
    with pytest.raises(validate.ValidationError, match="5 scans for 6 sessions of constraints"):
        run_flop(tmp_path / "build", tmp_path / "reports", one_scan_short)


# PULSE WIDTHS BETWEEN INDEX POINTS

def pulse_table():
    index = [10e-12, 100e-12, 500e-12, 1500e-12]
    return liberty.Table(np.array(index), np.array([80e-12, 95e-12, 190e-12, 250e-12]))


@pytest.mark.parametrize("transition, interval, expected", [
    (55e-12, 0, 80e-12 + 15e-12 * 45 / 90),       # off the grid in the first interval
    (300e-12, 1, 95e-12 + 95e-12 * 200 / 400),    # in the middle
    (1400e-12, 2, 190e-12 + 60e-12 * 900 / 1000),  # in the last interval
])
def test_pulse_width_is_read_between_index_points_as_a_line(transition, interval, expected):
    row, value = validate.pulse_at(pulse_table(), transition, "test")
    assert row == interval
    assert value == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("transition, message", [
    (100e-12, "is a point of the table"),
    (100.00001e-12, "is a point of the table"),
    (5e-12, "outside the table's index"),
    (1600e-12, "outside the table's index"),
])
def test_pulse_width_check_on_an_index_point_or_outside_fails(transition, message):
    with pytest.raises(liberty.LibertyError, match=message):
        validate.pulse_at(pulse_table(), transition, "test")


def flop_pulse_table():
    return flop_constraints(FLOP)["CLK", "min_pulse_width", "rise_constraint"]


def flop_setup_table():
    return flop_constraints(FLOP)["D", "setup_rising", "fall_constraint"]


def test_pulse_checks_of_an_unknown_cell_fail(tmp_path):
    claims = validate.CellFile("sky130_fd_sc_hd", CORNER, "nokit_cell", tmp_path / "x.lib", "", None, None)
    with pytest.raises(liberty.LibertyError, match="test: no kit constraint transitions"):
        validate.pulse_checks(claims, flop_pulse_table(), "test")
    with pytest.raises(liberty.LibertyError, match="test: no kit constraint transitions"):
        validate.two_axis_checks(claims, flop_setup_table(), "test")


def test_pulse_checks_of_the_default_index():
    claims = validate.CellFile("sky130_fd_sc_hd", CORNER, "dfrtp_1", Path("x.lib"), "", None, None)
    checks = validate.pulse_checks(claims, flop_pulse_table(), "test")
    # the index as written to five digits, so the last interval is 1139.8 to 1500 ps
    assert [round(value * 1e12, 1) for value in checks] == [424.8, 1307.6]


def test_validation_takes_the_pulse_index_from_the_file(tmp_path, monkeypatch):
    derived = []
    original = plan.pulse_index
    monkeypatch.setattr(plan, "pulse_index", lambda *arguments: derived.append(arguments) or original(*arguments))
    axes = characterise.grids("hd", CORNER, "dfrtp_1", characterise.read_grid(), constraints=True)
    assert len(derived) == 1

    path = place(tmp_path / "build", FLOP, base="dfrtp_1")
    cell_file = validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")
    assert len(derived) == 1
    assert list(flop_pulse_table().index_1) == pytest.approx(axes["pulse"], rel=1e-4)
    assert any(entry.timing_type == "min_pulse_width" for entry in cell_file.constraints)


# TWO-AXIS TABLES BETWEEN INDEX POINTS

def flop_claims():
    return validate.CellFile("sky130_fd_sc_hd", CORNER, "dfrtp_1", Path("x.lib"), "", None, None)


def part_of(table, rows=None, columns=None):
    rows = range(len(table.index_1)) if rows is None else rows
    columns = range(len(table.index_2)) if columns is None else columns
    return liberty.Table([table.index_1[row] for row in rows], table.values[np.ix_(list(rows), list(columns))],
                         [table.index_2[column] for column in columns])


def test_two_axis_checks_of_the_written_index():
    # the index as written to five digits, so 70.7 ps is 0.070711 ns and the last interval 1139.8 to 1500 ps
    table = flop_setup_table()
    assert (len(table.index_1), len(table.index_2)) == (10, 9)
    checks = validate.two_axis_checks(flop_claims(), table, "test")
    assert [(row, column) for row, column, *_ in checks] == [(1, 1), (1, 6), (7, 1), (7, 6), (4, 3), (8, 7)]
    for row, column, related, constrained, value in checks[:4]:
        assert (related, constrained, value) == (table.index_1[row], table.index_2[column], table.values[row, column])
    for row, column, related, constrained, value in checks[4:]:
        assert table.index_1[row] < related < table.index_1[row + 1]
        assert table.index_2[column] < constrained < table.index_2[column + 1]
        assert value == kitref.interpolate(table, related, constrained)
    assert [(round(related / PS, 2), round(constrained / PS, 2)) for _, _, related, constrained, _ in checks[4:]] == [
        (391.55, 391.55), (1307.55, 1307.55)]

    # bilinear reading from the four corners of the bend cell, 306.62 to 500 ps on both axes
    _, _, related, constrained, value = checks[4]
    u = (related - 306.62 * PS) / (500 * PS - 306.62 * PS)
    v = (constrained - 306.62 * PS) / (500 * PS - 306.62 * PS)
    corners = table.values[4:6, 3:5]
    expected = ((1 - u) * (1 - v) * corners[0, 0] + u * (1 - v) * corners[1, 0] + (1 - u) * v * corners[0, 1]
                + u * v * corners[1, 1])
    assert value == pytest.approx(expected, abs=1e-18)


def test_two_axis_checks_follow_the_index_of_each_axis():
    # the constrained axis of the 5 by 5 base: its bend interval is 70.7 to 500 ps
    table = part_of(flop_setup_table(), columns=(0, 1, 4, 6, 8))
    checks = validate.two_axis_checks(flop_claims(), table, "test")
    assert [(row, column) for row, column, *_ in checks] == [(1, 1), (1, 3), (7, 1), (7, 3), (4, 1), (8, 3)]
    between = [(related, constrained) for _, _, related, constrained, _ in checks[4:]]
    expected = [(math.sqrt(306.62 * 500) * PS, math.sqrt(70.711 * 500) * PS),
                (math.sqrt(1139.8 * 1500) * PS, math.sqrt(866.03 * 1500) * PS)]
    assert np.array(between) == pytest.approx(np.array(expected), rel=1e-9)
    assert [value for *_, value in checks[4:]] == [kitref.interpolate(table, x, y) for x, y in between]


@pytest.mark.parametrize("rows, columns, message", [
    ((0, 2, 3, 4, 5, 6, 7, 8, 9), None, "related transition 7.07107e-11 is not a point of the table's index"),
    (None, (0, 1, 2, 3, 4, 5, 7, 8), "constrained transition 8.66025e-10 is not a point of the table's index"),
    ((1, 2, 3, 4, 5, 6, 7, 8, 9), None, "related transition 1e-11 is not a point"),
])
def test_two_axis_checks_need_the_kit_transitions_and_midpoints_on_the_index(rows, columns, message):
    table = part_of(flop_setup_table(), rows, columns)
    with pytest.raises(liberty.LibertyError, match="test: no held-out points: " + re.escape(message)):
        validate.two_axis_checks(flop_claims(), table, "test")


@pytest.mark.parametrize("level, found", [(70.711e-12, True), (70.7107e-12 * 1.00009, True),
                                          (70.7107e-12 * 0.99989, False)])
def test_two_axis_checks_allow_the_rounding_of_a_written_level(level, found):
    table = flop_setup_table()
    table = liberty.Table([table.index_1[0], level, *table.index_1[2:]], table.values, table.index_2)
    if found:
        assert validate.two_axis_checks(flop_claims(), table, "test")[0][2] == level
    else:
        with pytest.raises(liberty.LibertyError, match="no held-out points"):
            validate.two_axis_checks(flop_claims(), table, "test")


TWO_AXIS = re.compile(r'"constraint_template"\) \{(\s*)index_1 \("([^"]*)"\);(\s*)index_2 \("([^"]*)"\);(\s*)'
                      r'values \(([^;]*)\);')


def with_two_axis_part(text, rows, columns):
    """The flip-flop file with every two-axis table cut to the given rows and columns of its index."""
    def cut(match):
        index_1, index_2 = match.group(2).split(", "), match.group(4).split(", ")
        values = [row.split(", ") for row in re.findall(r'"([^"]*)"', match.group(6))]
        written = ", \\\n                        ".join(
            '"' + ", ".join(values[row][column] for column in columns) + '"' for row in rows)
        return (f'"constraint_template") {{{match.group(1)}index_1 ("{", ".join(index_1[row] for row in rows)}");'
                f'{match.group(3)}index_2 ("{", ".join(index_2[column] for column in columns)}");{match.group(5)}'
                f'values ({written});')

    changed, count = TWO_AXIS.subn(cut, text)
    assert count == 6
    return changed


def test_a_file_on_the_base_index_is_held_out_between_its_own_points(tmp_path):
    path = place(tmp_path / "build", with_two_axis_part(FLOP.read_text(), (0, 1, 5, 7, 9), (0, 1, 4, 6, 8)),
                 base="dfrtp_1")
    cell_file = validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")
    setup = [entry for entry in cell_file.constraints if (entry.timing_type, entry.table)
             == ("setup_rising", "fall_constraint")]
    assert [(entry.row, entry.column) for entry in setup] == [(1, 1), (1, 3), (3, 1), (3, 3), (1, 1), (3, 3)]
    assert [(round(entry.related_slew / PS, 2), round(entry.constrained_slew / PS, 2)) for entry in setup[4:]] == [
        (188.03, 188.03), (1139.76, 1139.76)]
    assert run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(path)) == []


# PULSE WIDTHS ON ANOTHER INDEX
ONE_AXIS = re.compile(r'index_1 \("([^"]*)"\);(\s*)values \("([^"]*)"\);')


def with_pulse_indices(text, indices):
    """The flip-flop file with its pulse-width tables, in file order, written on other indices: in seconds,
    with each width read off the old table by line, or as index_1 text, with flat widths."""
    indices = iter(indices)

    def rewrite(match):
        old = [float(value) for value in match.group(1).split(", ")]
        if len(old) != 17:
            return match.group(0)
        index = next(indices)
        if isinstance(index, str):
            written, widths = index, [0.1] * len(index.split(", "))
        else:
            at = [float(liberty.number(value / 1e-9)) for value in index]
            written = ", ".join(map(liberty.number, at))
            widths = np.interp(at, old, [float(value) for value in match.group(3).split(", ")])
        return f'index_1 ("{written}");{match.group(2)}values ("{", ".join(map(liberty.number, widths))}");'

    changed = ONE_AXIS.sub(rewrite, text)
    assert next(indices, None) is None
    return changed


def pulse_transitions(cell_file):
    found = {}
    for entry in cell_file.constraints:
        if entry.timing_type == "min_pulse_width":
            found.setdefault((entry.pin, entry.table), []).append(entry.related_slew)
    return found


@pytest.mark.parametrize("steps", [(2.0, 2.0, 2.0), (1.2, 2.0, 1.2)])
def test_pulse_widths_are_judged_between_the_points_of_their_own_index(tmp_path, steps):
    kit_transitions, _ = kitref.constraint_index("hd", CORNER, "dfrtp_1")
    indices = [plan.pulse_index(kit_transitions, step) for step in steps]
    path = place(tmp_path / "build", with_pulse_indices(FLOP.read_text(), indices), base="dfrtp_1")
    cell_file = validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")
    default = plan.pulse_check_transitions(flop_pulse_table().index_1, kit_transitions)

    found = pulse_transitions(cell_file)
    tables = [("CLK", "rise_constraint"), ("CLK", "fall_constraint"), ("RESET_B", "fall_constraint")]
    assert sorted(found) == sorted(tables)
    written_tables = flop_constraints(path)
    for (pin, table), index in zip(tables, indices):
        written = written_tables[pin, "min_pulse_width", table].index_1
        transitions = found[pin, table]
        assert transitions == pytest.approx(plan.pulse_check_transitions(written, kit_transitions), rel=1e-12)
        assert not np.isclose(np.array(transitions)[:, None], written[None, :], rtol=1e-6, atol=0).any()
        assert not np.isclose(transitions, default, rtol=1e-3, atol=0).any()
        assert len(written) == len(index) != 17

    assert run_flop(tmp_path / "build", tmp_path / "reports", simulate_flop(path)) == []
    verdict = validate.read_verdicts(tmp_path / "build", "hd", CORNER)["dfrtp_1"]
    judged = {round(point["related_ps"], 3) for point in verdict["points"]
              if point["timing_type"] == "min_pulse_width"}
    assert judged == {round(value / 1e-12, 3) for values in found.values() for value in values}


@pytest.mark.parametrize("index, message", [
    ("0.01, 0.45, 0.86603, 1.5", "no held-out pulse-width transitions: kit transition 5e-10 is not a point"),
    ("0.5, 0.86603, 1.5", "no held-out pulse-width transitions: kit transition 1e-11 is not a point"),
    ("0.01, 0.070711, 0.5", "no held-out pulse-width transitions: kit transition 1.5e-09 is not a point"),
    ("0.01, 1.5", "no held-out pulse-width transitions: kit transition 5e-10 is not a point"),
    ("0.01, 0.5, 0.5, 1.5", "index_1 is not strictly increasing"),
    ("0.01, 0.5x, 1.5", "'0.5x' is not a number"),
])
def test_garbled_or_short_pulse_index_fails(tmp_path, index, message):
    kit_transitions, _ = kitref.constraint_index("hd", CORNER, "dfrtp_1")
    default = plan.pulse_index(kit_transitions, characterise.read_grid()["pulse"]["step"])
    path = place(tmp_path / "build", with_pulse_indices(FLOP.read_text(), [index, default, default]),
                 base="dfrtp_1")
    with pytest.raises(validate.ValidationError, match=re.escape(message)):
        validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")


# PREDICTION FROM THE RECORD
def write_record(path, value_of, tables=None):
    """A characterisation record beside the file: every constraint table bisected on its whole index, with the
    value that value_of(timing_type, table, related, constrained) gives."""
    tables = tables or flop_constraints(path)
    spec = cells.read_cell("dfrtp_1")
    entries = []
    for constraint in bisect.constraints(spec):
        for table_name, states in constraint.tables:
            table = tables[constraint.pin, constraint.timing_type, table_name]
            if table.index_2 is None:
                pairs = [(float(x), float(x)) for x in table.index_1]
            else:
                pairs = [(float(x), float(y)) for x in table.index_1 for y in table.index_2]
            for state, history in ((state, history) for state in states for history in bisect.HISTORIES):
                entries.append({"timing_type": constraint.timing_type, "pin": constraint.pin,
                                "related_pin": constraint.related_pin, "table": table_name, "side_state": dict(state),
                                "history": history, "form": "bisected",
                                "points": [{"related": x, "constrained": y,
                                            "value": value_of(constraint.timing_type, table_name, x, y)}
                                           for x, y in pairs]})
    record_path = Path(path).with_suffix(".json")
    record = json.loads(record_path.read_text()) if record_path.exists() else {}
    record["constraints"] = entries
    record_path.write_text(json.dumps(record))


def flop_file(tmp_path, text=None):
    path = place(tmp_path / "build", FLOP if text is None else text, base="dfrtp_1")
    return path, validate.read_cell_file(path, "hd", CORNER, "dfrtp_1")


def surface(timing_type, table, related, constrained):
    """Unequal values for every type, edge and corner: a separable surface with one coupling term."""
    offset = {"setup_rising": 40, "hold_rising": -20, "recovery_rising": -100, "removal_rising": 190,
              "min_pulse_width": 80}[timing_type] + (7 if table == "fall_constraint" else 0)
    x, y = related / 1e-9, constrained / 1e-9
    return (offset + 30 * math.sqrt(x) - 12 * x + 50 * y + 9 * x * y) * PS


def surface_table(table, timing_type, table_name):
    """The surface on a table's own index, as a record of every point of it gives it."""
    grid = np.array([[surface(timing_type, table_name, x, y) for y in table.index_2] for x in table.index_1])
    return liberty.Table(list(table.index_1), grid, list(table.index_2))


def test_record_predicts_each_held_out_point_by_its_own_type_and_edge(tmp_path):
    path, cell_file = flop_file(tmp_path)
    write_record(path, surface)
    predictions = validate.record_predictions(cell_file)
    assert set(predictions) == {point for entry in cell_file.constraints for point in entry.points}
    tables = flop_constraints(path)
    between = 0
    for point, value in predictions.items():
        if point.constraint.two_axis:
            timing_type, table_name = point.constraint.timing_type, point.table
            table = tables[point.constraint.pin, timing_type, table_name]
            on_index = point.related_slew in table.index_1 and point.constrained_slew in table.index_2
            between += not on_index
            expected = kitref.interpolate(surface_table(table, timing_type, table_name), point.related_slew,
                                          point.constrained_slew)
            assert value == pytest.approx(expected, abs=1e-18)
            if on_index:
                assert value == pytest.approx(surface(timing_type, table_name, point.related_slew,
                                                      point.constrained_slew), abs=1e-18)
    assert between == 2 * 6 * len(bisect.HISTORIES)


def test_record_prediction_ignores_the_labels_of_the_table_under_test(tmp_path):
    path, clean = flop_file(tmp_path)
    write_record(path, surface)
    expected = validate.record_predictions(clean)
    text = FLOP.read_text()
    exchanged = (text.replace('timing_type : "recovery_rising"', 'timing_type : "swap_rising"')
                 .replace('timing_type : "removal_rising"', 'timing_type : "recovery_rising"')
                 .replace('timing_type : "swap_rising"', 'timing_type : "removal_rising"'))
    assert exchanged != text
    _, faulty = flop_file(tmp_path, exchanged)
    found = validate.record_predictions(faulty)
    assert found == expected


SETUP = bisect.Constraint("setup_rising", "D", "CLK", (("rise_constraint", ((),)),))
RECORD_RELATED = [10e-12, 70.71e-12, 188e-12, 500e-12, 1500e-12]
RECORD_CONSTRAINED = [10e-12, 500e-12, 1500e-12]


def record_entry(related=RECORD_RELATED, constrained=RECORD_CONSTRAINED):
    points = [{"related": x, "constrained": y, "value": surface("setup_rising", "rise_constraint", x, y)}
              for x in related for y in constrained]
    return {"form": "bisected", "points": points[::-1]}


def test_record_reads_a_point_between_levels_as_the_table_is_read():
    grid = np.array([[surface("setup_rising", "rise_constraint", x, y) for y in RECORD_CONSTRAINED]
                     for x in RECORD_RELATED])
    table = liberty.Table(RECORD_RELATED, grid, RECORD_CONSTRAINED)
    for x, y in ((129.3e-12, 26.59e-12), (1140e-12, 1140e-12), (70.71e-12, 1140e-12), (500e-12, 500e-12)):
        point = bisect.Point(SETUP, "rise_constraint", (), x, y)
        assert validate.record_value(record_entry(), point, "test") == pytest.approx(
            kitref.interpolate(table, x, y), abs=1e-18)

    # bilinear reading from the four corners at 344 ps by 1000 ps, halfway between 188 and 500 ps and between
    # 500 ps and 1.5 ns
    corners = [surface("setup_rising", "rise_constraint", x, y) for x in (188e-12, 500e-12)
               for y in (500e-12, 1500e-12)]
    point = bisect.Point(SETUP, "rise_constraint", (), 344e-12, 1000e-12)
    assert validate.record_value(record_entry(), point, "test") == pytest.approx(sum(corners) / 4, abs=1e-18)


@pytest.mark.parametrize("change, message", [
    (lambda points: points[1:], "does not hold every point of its index"),
    (lambda points: points[1:] + points[2:3], "does not hold every point of its index"),
    (lambda points: points + points[:1], "does not hold every point of its index"),
    (lambda points: [one for one in points if one["related"] < 1e-9], "gives no prediction"),
])
def test_record_without_its_whole_grid_fails(change, message):
    entry = record_entry()
    entry["points"] = change(entry["points"])
    point = bisect.Point(SETUP, "rise_constraint", (), 1140e-12, 1140e-12)
    with pytest.raises(validate.ValidationError, match=message):
        validate.record_value(entry, point, "test")


def test_record_reads_a_pulse_width_between_its_bisected_transitions():
    constraint = bisect.Constraint("min_pulse_width", "CLK", "CLK", (("rise_constraint", ((),)),))
    entry = {"form": "bisected", "points": [{"related": x, "constrained": x, "value": value}
                                            for x, value in ((100e-12, 80e-12), (200e-12, 100e-12))]}
    for x, expected in ((150e-12, 90e-12), (190e-12, 98e-12)):
        point = bisect.Point(constraint, "rise_constraint", (), x, x)
        assert validate.record_value(entry, point, "test") == pytest.approx(expected)


@pytest.mark.parametrize("change, message", [
    ("missing", "no characterisation record"),
    ("not json", "no characterisation record"),
    ("no constraints", "no characterisation record"),
    ("no entry", "0 records of"),
    ("twice", "2 records of"),
    ("garbled point", "garbled bisected point"),
    ("no points", "no bisected point"),
    ("too few points", "gives no prediction"),
])
def test_missing_or_garbled_record_fails(tmp_path, change, message):
    path, cell_file = flop_file(tmp_path)
    write_record(path, surface)
    record_path = path.with_suffix(".json")
    record = json.loads(record_path.read_text())
    entries = record["constraints"]
    if change == "missing":
        record_path.unlink()
    elif change == "not json":
        record_path.write_text("{ constraints")
    else:
        if change == "no constraints":
            record = {"cell": "dfrtp_1"}
        elif change == "no entry":
            record["constraints"] = [entry for entry in entries if entry["timing_type"] != "hold_rising"]
        elif change == "twice":
            record["constraints"] = entries + [entries[0]]
        elif change == "garbled point":
            entries[0]["points"][3]["value"] = "fast"
        elif change == "no points":
            entries[0]["points"] = []
        elif change == "too few points":
            entries[0]["points"] = entries[0]["points"][:3]
        record_path.write_text(json.dumps(record))
    with pytest.raises(validate.ValidationError, match=message):
        validate.record_predictions(cell_file)


def test_a_cell_without_constraints_needs_no_record(tmp_path):
    path = place(tmp_path / "build", CASES / "validate_inv_8.lib")
    cell_file = validate.read_cell_file(path, "hd", CORNER, "inv_8")
    assert not path.with_suffix(".json").exists()
    assert validate.record_predictions(cell_file) == {}
    assert validate.constraint_jobs(cell_file, None) == []


# LATCH AND ARC CLASSES
LATCH_CELL = """cell ("sky130_fd_sc_hd__dlrtp_1") {
    latch ("IQ","IQ_N") {
        clear : "!RESET_B";
        data_in : "D";
        enable : "GATE";
    }
    pin ("D") { direction : "input"; }
    pin ("GATE") { direction : "input"; clock : "true"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
    pin ("RESET_B") { direction : "input"; }
}
"""


def test_latch_group_of_a_liberty_cell_reads_as_the_description():
    spec = validate._spec(liberty.parse(LATCH_CELL), "dlrtp_1")
    described = cells.read_cell("dlrtp_1")
    assert spec.sequential == described.sequential and spec.arcs == described.arcs
    assert sorted(spec.pins.items()) == sorted(described.pins.items())


@pytest.mark.parametrize("old, new, message", [
    ('    pin ("D")', '    ff ("IQ","IQ_N") { clocked_on : "GATE"; next_state : "D"; }\n    pin ("D")',
     "both an ff group and a latch group"),
    ('        enable : "GATE";\n', "", "latch IQ has no enable"),
    ('        data_in : "D";\n', "", "latch IQ has no data_in"),
    ('        enable : "GATE";\n', '        clocked_on : "GATE";\n', r"latch attributes \['clocked_on'\]"),
    ('latch ("IQ","IQ_N")', 'latch ("IQ")', "one latch group with two state names"),
    ('enable : "GATE"', 'enable : "G"', "enable names G, which is not an input"),
])
def test_garbled_latch_group_of_a_liberty_cell_fails(old, new, message):
    assert LATCH_CELL.count(old) == 1
    with pytest.raises((liberty.LibertyError, cells.CellError), match=message):
        validate._spec(liberty.parse(LATCH_CELL.replace(old, new)), "dlrtp_1")


@pytest.mark.parametrize("timing_type, group, name", [
    ("combinational", "latch", "latch data-to-output"),
    ("combinational", "ff", "combinational"),
    ("combinational", None, "combinational"),
    ("rising_edge", "latch", "latch enable-to-output"),
    ("rising_edge", "ff", "clock-to-output"),
    ("preset", "ff", "preset"),
    ("clear", "ff", "clear"),
    ("clear", "latch", "latch clear"),
    ("setup_falling", "latch", "latch constraint"),
    ("input_pin", "latch", "input pin"),
])
def test_arc_class_of_a_timing_type_in_its_group(timing_type, group, name):
    assert validate.arc_class(timing_type, group) == name
    assert name in validate.class_order()


def test_arc_class_of_an_unknown_timing_type_fails():
    with pytest.raises(KeyError):
        validate.arc_class("three_state_enable", "latch")


def claimed(table, expected, timing_type="preset"):
    expected = (expected,) if isinstance(expected, str) else expected
    return validate.Entry(table, "RESET_B", "Q", 0, 0, 1e-11, 1e-15, 1e-10, (0, 1), timing_type, expected=expected)


# a preset claims the rise of Q
SEEN = {"cell_rise": 1e-10, "rise_transition": 2e-10, "rise_energy": 1e-15}
NEVER = {"cell_rise": None, "rise_transition": None, "rise_energy": 1e-15}


def test_claimed_miss_of_an_arc_without_a_label_is_empty():
    assert validate.claimed_miss(claimed("cell_rise", None, "combinational"), [NEVER]) == ""
    assert validate.claimed_miss(claimed("cell_rise", None, "rising_edge"), []) == ""


@pytest.mark.parametrize("order", [1, -1])
def test_claimed_miss_where_a_state_never_made_the_claimed_edge(order):
    note = validate.claimed_miss(claimed("cell_rise", "rise"), [SEEN, NEVER][::order])
    assert note == "the rise of Q that preset from RESET_B claims never came"
    # the edge that never came outweighs a table of the other edge
    assert validate.claimed_miss(claimed("fall_power", "rise"), [NEVER]).endswith("never came")
    assert validate.claimed_miss(claimed("cell_rise", "rise"), [SEEN, SEEN]) == ""


def test_claimed_miss_of_a_latch_release_judges_only_the_states_that_make_it():
    # the clearing fall comes in every state, the release's rise only where the latch is open with D high
    falls = {"cell_fall": 1e-10, "fall_transition": 2e-10, "fall_energy": 1e-15}
    both = {**falls, **SEEN}
    assert validate.claimed_miss(claimed("cell_rise", ("fall", "rise"), "clear"), [both, falls]) == ""
    assert validate.claimed_miss(claimed("cell_rise", ("fall", "rise"), "clear"), [falls, both]) == ""
    assert validate.claimed_miss(claimed("cell_rise", ("fall", "rise"), "clear"), [falls, falls]).endswith(
        "never came")
    assert validate.claimed_miss(claimed("cell_rise", ("fall", "rise"), "clear"), [{**falls, **NEVER}]).endswith(
        "never came")


@pytest.mark.parametrize("table", ["cell_fall", "fall_transition", "fall_power"])
def test_claimed_miss_of_a_table_of_the_other_edge(table):
    assert validate.claimed_miss(claimed(table, "rise"), [SEEN]) == (
        "preset from RESET_B makes Q rise, so a fall table has no edge to hold")
    assert validate.claimed_miss(claimed(table.replace("fall", "rise"), "rise"), [SEEN]) == ""


def test_claimed_miss_without_a_simulated_state_fails():
    with pytest.raises(validate.ValidationError, match="no side state was simulated"):
        validate.claimed_miss(claimed("cell_rise", "rise"), [])


def test_a_state_without_the_edge_fails_unless_a_clear_or_preset_release_explains_it():
    falls = {"cell_fall": 1e-10, "fall_transition": 2e-10, "fall_energy": 1e-15}
    both = {**falls, "cell_rise": 3e-10, "rise_transition": 4e-10, "rise_energy": 2e-15}
    # a latch's clear judges its release rise on the one state that makes it, in either order
    for states in ([both, falls], [falls, both]):
        entry = claimed("cell_rise", ("fall", "rise"), "clear")
        assert validate.simulated_value("cell_rise", validate.making_states(entry, states)) == 3e-10
    # any other arc needs the edge in every state
    entry = claimed("cell_rise", None, "rising_edge")
    assert validate.making_states(entry, [both, falls]) == [both, falls]
    with pytest.raises(validate.ValidationError, match="gave no cell_rise"):
        validate.simulated_value("cell_rise", [both, falls])


# PROBE CASES
CASE_ROW = {"name": "recovery at 75.6 by 260.7 ps", "library": "sky130_fd_sc_hd", "cell": "dfrtp_1",
            "pin": "RESET_B", "timing_type": "recovery_rising", "table": "rise_constraint", "related_ps": 75.6,
            "constrained_ps": 260.7, "probe_ps": -47.858}


def garbled_or_missing_fails(reader, tmp_path, text):
    """A case file of that text fails to read, and so does one that is not there."""
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(validate.ValidationError):
        reader(path)
    with pytest.raises(validate.ValidationError, match="cannot read"):
        reader(tmp_path / "none.toml")


def row_text(row, **changes):
    """One [[case]] row of a case file, with the changed keys; a key changed to None is left out."""
    row = {**row, **changes}
    return "[[case]]\n" + "".join(f"{key} = {json.dumps(value)}\n" for key, value in row.items() if value is not None)


def case_text(**changes):
    return row_text(CASE_ROW, **changes)


def test_committed_probe_cases_are_read():
    cases = validate.read_cases()
    assert {case.cell for case in cases} == {"dfstp_2", "dlrtp_1"} and len(cases) == 8
    assert all(case.related > 0 and case.constrained > 0 for case in cases)


@pytest.mark.parametrize("text", ["", "[[case]\n", case_text(probe_ps=None), case_text(related_ps="slow"),
                                  case_text(library="hd"), case_text(library="nokit"), case_text(cell="dfrtp_9"),
                                  case_text(related_ps=0.0), case_text(probe_ps=float("nan")).replace("NaN", "nan"),
                                  case_text() + "extra = 1\n"])
def test_garbled_probe_cases_fail(tmp_path, text):
    garbled_or_missing_fails(validate.read_cases, tmp_path, text)


def test_a_probe_case_is_bisected_in_every_history_and_held_to_the_probe(tmp_path, monkeypatch):
    case = validate.ProbeCase("recovery", "sky130_fd_sc_hd", "dfrtp_1", "RESET_B", "recovery_rising",
                              "rise_constraint", 75.6e-12, 260.7e-12, -47.858e-12)
    monkeypatch.setattr(validate, "read_cases", lambda path=None: [case])
    _, cell_file = flop_file(tmp_path)
    entry = next(one for one in cell_file.constraints if one.probe == case)
    assert {point.history for point in entry.points} == set(bisect.HISTORIES)
    assert (entry.related_slew, entry.constrained_slew) == (case.related, case.constrained)
    traces = {number: [bisect.Trace(point, value=-50e-12) for point in one.points]
              for number, one in enumerate(cell_file.constraints)}
    found = [point for point in validate.compare_constraints(cell_file, traces) if point.note]
    assert len(found) == 1 and found[0].simulated == case.probe and "probe case recovery" in found[0].note


def test_a_probe_case_on_a_table_the_file_lacks_is_an_error(tmp_path, monkeypatch):
    case = validate.ProbeCase("setup", "sky130_fd_sc_hd", "dfrtp_1", "D", "setup_rising", "rise_constraint",
                              75.6e-12, 260.7e-12, 0.0)
    monkeypatch.setattr(validate, "read_cases", lambda path=None: [case])
    text = FLOP.read_text()
    start = text.index('timing_type : "setup_rising"')
    table = text.index("rise_constraint", start)
    cut = text.index("}", table) + 1
    with pytest.raises(validate.ValidationError):
        flop_file(tmp_path, text[:table] + text[cut:])


def test_a_probe_case_of_a_pulse_width_is_bisected_at_its_transition(tmp_path, monkeypatch):
    case = validate.ProbeCase("pulse", "sky130_fd_sc_hd", "dfrtp_1", "RESET_B", "min_pulse_width",
                              "fall_constraint", 424.8e-12, 424.8e-12, 150e-12)
    monkeypatch.setattr(validate, "read_cases", lambda path=None: [case])
    _, cell_file = flop_file(tmp_path)
    entry = next(one for one in cell_file.constraints if one.probe == case)
    assert {point.history for point in entry.points} == set(bisect.HISTORIES)
    assert entry.related_slew == entry.constrained_slew == case.related


def test_held_out_points_are_bisected_in_a_session_a_history_with_the_scans_in_the_first(tmp_path):
    path, cell_file = flop_file(tmp_path)
    write_record(path, surface)
    jobs = validate.constraint_jobs(cell_file, None)
    assert [job.part for job in jobs] == ["check_constraints", "check_constraints_long"]
    for job, history in zip(jobs, bisect.HISTORIES):
        assert all(point.history == history for _, points in job.tables for point in points)
        assert all(key[1] == history for key, _ in job.tables)
    wanted = sorted(point.text() for entry in cell_file.constraints for point in entry.points)
    assert sorted(point.text() for job in jobs for _, points in job.tables for point in points) == wanted
    kinds = {characterise.session_part(entry.timing_type, entry.pin) for entry in cell_file.constraints}
    assert len(jobs[0].scans) == len(kinds) and not jobs[1].scans


def test_latch_points_are_also_bisected_after_a_clear_in_a_session_of_their_own():
    spec = cells.read_cell("dlrtp_1")
    cell_file = validate.CellFile("sky130_fd_sc_hdll", CORNER, "dlrtp_1", None, "", None, spec, decisions={})
    for model in bisect.constraints(spec):
        for table, states in model.tables:
            cell_file.add_constraint(table, model.related_pin, model.pin, model.timing_type, 0, 0, 10e-12, 10e-12,
                                     -30e-12, model, states)
    assert all({point.history for point in entry.points} == set(bisect.EVERY_HISTORY)
               for entry in cell_file.constraints)
    predictions = {point: -30e-12 for entry in cell_file.constraints for point in entry.points}
    jobs = validate.constraint_jobs(cell_file, None, predictions)
    assert [job.part for job in jobs] == ["check_constraints", "check_constraints_long", "check_constraints_cleared"]
    for job, history in zip(jobs, bisect.EVERY_HISTORY):
        assert all(point.history == history for _, points in job.tables for point in points)
    assert jobs[0].scans and not jobs[1].scans and not jobs[2].scans


# ARC PROBE CASES AND THE WRITTEN SIDE STATE
ARC_CASE_ROW = {"name": "clear at 1500 ps, 15.235 fF", "library": "sky130_fd_sc_hd", "cell": "dfrtp_1",
                "related_pin": "RESET_B", "pin": "Q", "timing_type": "clear", "table": "fall_transition",
                "slew_ps": 1500.0, "load_ff": 15.235}


def arc_case_text(**changes):
    return row_text(ARC_CASE_ROW, **changes)


def test_committed_arc_probe_cases_are_read():
    cases = validate.read_arc_cases(COMMITTED_ARC_CASES)
    assert {(case.library, case.cell) for case in cases} == {("sky130_fd_sc_hdll", "dlrtp_1"),
                                                             ("sky130_fd_sc_hd", "dfrtp_1"),
                                                             ("sky130_fd_sc_hd", "dlrtp_1"),
                                                             ("sky130_fd_sc_hdll", "a21oi_2"),
                                                             ("sky130_fd_sc_hd", "a21oi_2"),
                                                             ("sky130_fd_sc_hd", "inv_8")}
    clears = [case for case in cases if case.timing_type == "clear"]
    assert len(clears) == 4 and all(case.table == "fall_transition" and case.related == "RESET_B" for case in clears)
    slow = [case for case in cases if case.cell == "a21oi_2"]
    assert len(slow) == 5 and all((case.timing_type, case.table) == ("combinational", "rise_transition")
                                  and case.slew >= 428e-12 and case.load <= 1.2e-15 for case in slow)


@pytest.mark.parametrize("text", ["", "[[case]\n", arc_case_text(load_ff=None), arc_case_text(slew_ps="slow"),
                                  arc_case_text(library="hd"), arc_case_text(library="nokit"),
                                  arc_case_text(cell="dfrtp_9"), arc_case_text(load_ff=0.0),
                                  arc_case_text(slew_ps=float("nan")).replace("NaN", "nan"),
                                  arc_case_text(table="fall_constraint"), arc_case_text() + "extra = 1\n"])
def test_garbled_arc_probe_cases_fail(tmp_path, text):
    garbled_or_missing_fails(validate.read_arc_cases, tmp_path, text)


def flop_clear_table(table="fall_transition"):
    header = kit.read_header("hd", CORNER)
    pin = liberty.parse(FLOP.read_text()).group("cell").group("pin", "Q")
    for group in pin.find("timing"):
        if group.attributes.get("timing_type") == "clear":
            return liberty.read_table(group.group(table), header)
    raise AssertionError("the flop fixture has no clear group")


@pytest.mark.parametrize("where", ["on", "between", "last"])
def test_an_arc_probe_case_is_held_on_or_between_index_points(tmp_path, monkeypatch, where):
    table = flop_clear_table()
    slews, loads = [float(x) for x in table.index_1], [float(x) for x in table.index_2]
    slew, load = {"on": (slews[2], loads[3]), "between": (math.sqrt(slews[2] * slews[3]), math.sqrt(loads[3] * loads[4])),
                  "last": (math.sqrt(slews[-2] * slews[-1]), math.sqrt(loads[-2] * loads[-1]))}[where]
    case = validate.ArcCase("probe", "sky130_fd_sc_hd", "dfrtp_1", "RESET_B", "Q", "clear", "fall_transition",
                            slew, load)
    monkeypatch.setattr(validate, "read_arc_cases", lambda path=None: [case])
    _, cell_file = flop_file(tmp_path)
    found = [entry for entry in cell_file.entries if entry.case == "probe"]
    assert len(found) == 1 and found[0].table == "fall_transition" and len(found[0].probes) == 4
    assert found[0].value == pytest.approx(kitref.interpolate(table, slew, load), rel=1e-12)
    assert (found[0].slew, found[0].load) == pytest.approx((slew, load))


def test_an_arc_probe_case_on_a_table_the_file_lacks_is_an_error(tmp_path, monkeypatch):
    case = validate.ArcCase("probe", "sky130_fd_sc_hd", "dfrtp_1", "RESET_B", "Q", "clear", "rise_transition",
                            1e-9, 1e-14)
    monkeypatch.setattr(validate, "read_arc_cases", lambda path=None: [case])
    with pytest.raises(validate.ValidationError, match="probe case probe"):
        flop_file(tmp_path)


def test_an_arc_probe_case_outside_the_index_is_an_error(tmp_path, monkeypatch):
    case = validate.ArcCase("probe", "sky130_fd_sc_hd", "dfrtp_1", "RESET_B", "Q", "clear", "fall_transition",
                            5e-9, 1e-14)
    monkeypatch.setattr(validate, "read_arc_cases", lambda path=None: [case])
    with pytest.raises(validate.ValidationError, match="outside"):
        flop_file(tmp_path)


# PIN ENERGY CASES
PIN_CASE_ROW = {"name": "issue 36 hd a21oi_2 A1 fall_power at 10 ps", "library": "sky130_fd_sc_hd",
                "cell": "a21oi_2", "pin": "A1", "table": "fall_power", "slew_ps": 10.0}


def pin_case_text(**changes):
    return row_text(PIN_CASE_ROW, **changes)


def test_committed_pin_energy_cases_are_read():
    cases = validate.read_pin_cases(COMMITTED_PIN_CASES)
    assert {(case.library, case.cell) for case in cases} == {("sky130_fd_sc_hdll", "a21oi_2"),
                                                             ("sky130_fd_sc_hd", "a21oi_2")}
    assert {(case.pin, case.table) for case in cases} == {(pin, table) for pin in ("A1", "A2", "B1")
                                                          for table in ("rise_power", "fall_power")}
    assert len({case.name for case in cases}) == len(cases)


@pytest.mark.parametrize("text", ["", "[[case]\n", pin_case_text(slew_ps=None), pin_case_text(slew_ps="slow"),
                                  pin_case_text(library="nokit"), pin_case_text(cell="a21oi_9"),
                                  pin_case_text(slew_ps=0.0), pin_case_text(slew_ps=-10.0),
                                  pin_case_text(slew_ps=float("nan")).replace("NaN", "nan"),
                                  pin_case_text(table="cell_fall"), pin_case_text(table="fall_energy"),
                                  pin_case_text() + "load_ff = 1.0\n"])
def test_garbled_pin_energy_cases_fail(tmp_path, text):
    garbled_or_missing_fails(validate.read_pin_cases, tmp_path, text)


def flop_pin_table(pin="D", table="rise_power"):
    header = kit.read_header("hd", CORNER)
    group = liberty.parse(FLOP.read_text()).group("cell").group("pin", pin)
    for power in group.find("internal_power"):
        if "related_pin" not in power.attributes:
            return liberty.read_table(power.group(table), header)
    raise AssertionError(f"the flop fixture has no internal_power of {pin}'s own")


@pytest.mark.parametrize("where", ["first", "on", "between", "last", "end"])
@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_a_pin_energy_case_is_read_on_or_between_index_points(tmp_path, monkeypatch, where, table):
    written = flop_pin_table(table=table)
    slews = [float(x) for x in written.index_1]
    assert len(set(float(x) for x in written.values)) == len(slews)
    slew, row = {"first": (slews[0], 0), "on": (slews[3], 3), "between": (math.sqrt(slews[2] * slews[3]), 2),
                 "last": (math.sqrt(slews[-2] * slews[-1]), len(slews) - 2),
                 "end": (slews[-1], len(slews) - 1)}[where]
    case = validate.PinCase("probe", "sky130_fd_sc_hd", "dfrtp_1", "D", table, slew)
    monkeypatch.setattr(validate, "read_pin_cases", lambda path=None: [case])
    _, cell_file = flop_file(tmp_path)
    found = [entry for entry in cell_file.entries if entry.case == "probe"]
    assert len(found) == 1 and (found[0].table, found[0].related, found[0].timing_type) == (table, "D", "input_pin")
    assert found[0].row == row and found[0].slew == pytest.approx(slew)
    expected = float(np.interp(slew, slews, [float(x) for x in written.values]))
    assert found[0].value == pytest.approx(expected, rel=1e-12)
    if where in ("between", "last"):
        assert all(found[0].value != pytest.approx(float(x), rel=1e-9, abs=0) for x in written.values)
    assert len(found[0].probes) == len(cells.read_cell("dfrtp_1").pin_states("D"))


def test_a_pin_energy_case_outside_the_index_is_an_error(tmp_path, monkeypatch):
    case = validate.PinCase("probe", "sky130_fd_sc_hd", "dfrtp_1", "D", "rise_power", 5e-9)
    monkeypatch.setattr(validate, "read_pin_cases", lambda path=None: [case])
    with pytest.raises(validate.ValidationError, match="outside"):
        flop_file(tmp_path)


def test_a_pin_energy_case_of_a_pin_without_its_own_energy_is_an_error_unless_listed(tmp_path, monkeypatch):
    case = validate.PinCase("probe", "sky130_fd_sc_hd", "inv_8", "A", "fall_power", 1e-11)
    monkeypatch.setattr(validate, "read_pin_cases", lambda path=None: [case])
    path = place(tmp_path / "build", GOOD)
    with pytest.raises(validate.ValidationError, match="pin energy case probe"):
        validate.read_cell_file(path, "hd", CORNER, "inv_8")
    listed = tmp_path / "pending"
    listed.write_text("shelfchar:pin_power:sky130_fd_sc_hd__inv_8/A  not met: no table of its own\n")
    monkeypatch.setattr(leftout, "PENDING", listed)
    cell_file = validate.read_cell_file(path, "hd", CORNER, "inv_8")
    assert not any(entry.case for entry in cell_file.entries)
    assert any("pin energy case probe is not checked" in line for line in cell_file.unchecked)


def test_a_pin_energy_case_is_judged_against_the_mean_over_still_states():
    entry = validate.Entry("fall_power", "D", "D", 2, 0, 1e-10, 0.0, 5 * FJ, (0, 1), "input_pin", case="probe")
    cell_file = SimpleNamespace(base="dfrtp_1", entries=[entry], probes=[None, None],
                                spec=cells.read_cell("dfrtp_1"))
    figures = [{"fall_energy": 4 * FJ, "rise_energy": -9 * FJ}, {"fall_energy": 7.2 * FJ, "rise_energy": -1 * FJ}]
    [judged] = validate.compare(cell_file, figures)
    assert judged.simulated == pytest.approx(5.6 * FJ) and judged.note == "pin energy case probe"
    assert judged.ratio == pytest.approx(0.3)


GATE = CASES / "crosscheck_a21oi_2.lib"  # hd a21oi_2 as the characterisation wrote it, with each input's own energy


def own_power_removed(text, pin):
    """The file without the internal_power group of pin's own (the one without related_pin)."""
    head, rest = text.split(f'pin ("{pin}") {{', 1)
    start = rest.index("internal_power () {")
    depth = 0
    for end in range(rest.index("{", start), len(rest)):
        depth += {"{": 1, "}": -1}.get(rest[end], 0)
        if depth == 0:
            break
    assert "related_pin" not in rest[start:end]
    return head + f'pin ("{pin}") {{' + rest[:start] + rest[end + 1:]


def test_each_input_of_a_combinational_cell_is_held_to_its_own_energy(tmp_path):
    path = place(tmp_path / "build", GATE, base="a21oi_2")
    cell_file = validate.read_cell_file(path, "hd", CORNER, "a21oi_2")
    spec = cells.read_cell("a21oi_2")
    own = [entry for entry in cell_file.entries if entry.timing_type == "input_pin"]
    assert {(entry.related, entry.table) for entry in own} == {(pin, table) for pin in ("A1", "A2", "B1")
                                                              for table in ("rise_power", "fall_power")}
    assert len(own) == 3 * 2 * len(plan.pin_check_points(7))
    assert all(len(entry.probes) == len(spec.pin_states(entry.related)) for entry in own)
    arcs = [entry for entry in cell_file.entries if entry.table in liberty.POWER_TABLES and entry.timing_type != "input_pin"]
    # Y rises as its input falls, so a rise_power entry is written less the input's fall
    assert arcs and all(entry.less and entry.input_edge == ("fall" if entry.table == "rise_power" else "rise")
                        for entry in arcs)
    assert all(cell_file.probes[entry.less[0]].related == entry.related for entry in arcs)


@pytest.mark.parametrize("pin", ["A1", "B1"])
def test_an_input_that_can_leave_the_output_still_without_its_own_energy_fails(tmp_path, pin):
    path = place(tmp_path / "build", own_power_removed(GATE.read_text(), pin), base="a21oi_2")
    with pytest.raises(validate.ValidationError, match=f"input {pin} has no internal_power group of its own"):
        validate.read_cell_file(path, "hd", CORNER, "a21oi_2")


def test_an_inverter_input_with_energy_of_its_own_fails(tmp_path):
    own = ('internal_power () {\n rise_power ("input_energy_template") {\n index_1 ("0.01, 1.5");\n'
           ' values ("-0.001, -0.002");\n }\n fall_power ("input_energy_template") {\n index_1 ("0.01, 1.5");\n'
           ' values ("0.001, 0.002");\n }\n }\n')
    text = GOOD.read_text().replace('pin ("A") {', 'pin ("A") {\n' + own, 1)
    path = place(tmp_path / "build", text)
    with pytest.raises(validate.ValidationError, match="every edge of which moves an output"):
        validate.read_cell_file(path, "hd", CORNER, "inv_8")


def clear_entries(cell_file):
    return [entry for entry in cell_file.entries if entry.timing_type == "clear" and entry.table in liberty.DELAY_TABLES]


def test_the_record_names_the_written_state_of_each_clear_entry(tmp_path):
    path, cell_file = flop_file(tmp_path)
    write_written(path, "dfrtp_1", state=2)
    validate.record_written(cell_file)
    assert clear_entries(cell_file) and all(entry.written == 2 for entry in clear_entries(cell_file))
    assert all(entry.written is None for entry in cell_file.entries if entry.timing_type != "clear")


def test_between_points_whose_corners_differ_no_state_is_named(tmp_path, monkeypatch):
    table = flop_clear_table()
    slews, loads = [float(x) for x in table.index_1], [float(x) for x in table.index_2]
    case = validate.ArcCase("probe", "sky130_fd_sc_hd", "dfrtp_1", "RESET_B", "Q", "clear", "fall_transition",
                            math.sqrt(slews[2] * slews[3]), math.sqrt(loads[3] * loads[4]))
    monkeypatch.setattr(validate, "read_arc_cases", lambda path=None: [case])
    path, cell_file = flop_file(tmp_path)
    record = json.loads(path.with_suffix(".json").read_text())
    for row in record["written"]:
        row["states"][3][4] = 1
    path.with_suffix(".json").write_text(json.dumps(record))
    validate.record_written(cell_file)
    assert next(entry for entry in cell_file.entries if entry.case == "probe").written is None
    assert {entry.written for entry in clear_entries(cell_file) if not entry.case} == {0}


@pytest.mark.parametrize("damage", ["none", "no_rows", "no_row", "shape", "state", "garbled"])
def test_a_missing_or_garbled_record_of_written_states_fails(tmp_path, damage):
    path, cell_file = flop_file(tmp_path)
    record_path = path.with_suffix(".json")
    record = json.loads(record_path.read_text())
    if damage == "none":
        record_path.unlink()
    elif damage == "no_rows":
        del record["written"]
    elif damage == "no_row":
        record["written"] = []
    elif damage == "shape":
        record["written"][0]["states"] = record["written"][0]["states"][1:]
    elif damage == "state":
        record["written"][0]["states"][0][0] = 4
    else:
        record["written"][0]["slews"][0] = "fast"
    if damage != "none":
        record_path.write_text(json.dumps(record))
    with pytest.raises(validate.ValidationError):
        validate.record_written(cell_file)


def _state(delay, transition):
    return {"cell_fall": delay, "fall_transition": transition}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gap, own", [(0.049, True), (0.051, False)])
def test_a_transition_is_judged_against_the_written_state_within_the_delay_bound(order, gap, own):
    """The written state is slower than the slowest by 4.9% (within the 5% bound) or 5.1% (past it)."""
    slowest = _state(400e-12, 70e-12)
    written = _state(400e-12 * (1 - gap), 90e-12)
    states = [slowest, written][::order]
    value = validate.simulated_value("fall_transition", states, written=written)
    assert value == (90e-12 if own else 70e-12)
    assert validate.simulated_value("cell_fall", states, written=written) == 400e-12
    assert validate.simulated_value("fall_transition", states) == 70e-12


def test_a_written_state_that_does_not_make_the_edge_is_an_error():
    with pytest.raises(validate.ValidationError, match="written state"):
        validate.simulated_value("fall_transition", [_state(4e-10, 7e-11)], written=_state(4e-10, 7e-11))


def test_probe_cases_of_cells_outside_the_run_are_named_as_not_checked(monkeypatch):
    monkeypatch.setattr(validate, "ARC_CASES", COMMITTED_ARC_CASES)
    lines = validate.cases_outside({("sky130_fd_sc_hd", "dfrtp_1")})
    assert any("arc probe case issue 33 hdll dlrtp_1" in line and "not checked" in line for line in lines)
    assert not any("hd dfrtp_1 RESET_B clear" in line for line in lines)
    everything = {(case.library, case.cell) for case in validate.read_cases() + validate.read_arc_cases()}
    assert validate.cases_outside(everything) == []


# CHECK POINTS ON THE GRID AND BETWEEN INDEX POINTS
def _delay_tables(slews, loads):
    values = np.add.outer(np.array(slews) * 1e3, np.array(loads) * 1e9)  # seconds, every corner differs
    return {kind: liberty.Table(list(slews), values.copy(), list(loads)) for kind in ("cell_rise", "rise_transition")}


def test_check_points_are_the_grids_wherever_the_written_index_puts_them():
    kit_index = kit.kit_index("hd", CORNER, "inv_8")
    slews, loads = plan.delay_grid(*kit_index)
    on_grid = validate.grid_check_points(_delay_tables(slews, loads), kit_index, 1)
    assert on_grid == plan.check_points(len(slews), len(loads))
    inserted = validate.grid_check_points(
        _delay_tables(slews[:12] + [math.sqrt(slews[11] * slews[12])] + slews[12:],
                      loads[:1] + [math.sqrt(loads[0] * loads[1])] + loads[1:]), kit_index, 1)
    # every check point moves one load on; those past the inserted slew move one slew on
    assert inserted == [(row + (row >= 12), column + 1) for row, column in on_grid]


def test_a_written_index_without_a_grid_point_or_with_unequal_tables_fails():
    kit_index = kit.kit_index("hd", CORNER, "inv_8")
    slews, loads = plan.delay_grid(*kit_index)
    with pytest.raises(liberty.LibertyError, match="does not hold the grid point"):
        validate.grid_check_points(_delay_tables(slews[:6] + slews[7:], loads), kit_index, 1)
    tables = _delay_tables(slews, loads)
    tables["rise_transition"] = _delay_tables(slews, loads[:12] + [loads[12] * 1.01])["rise_transition"]
    with pytest.raises(liberty.LibertyError, match="different indices"):
        validate.grid_check_points(tables, kit_index, 1)


def test_between_points_sit_beside_the_check_points_and_at_the_bend():
    slews, loads = plan.delay_grid(*kit.kit_index("hd", CORNER, "inv_8"))
    tables = _delay_tables(slews, loads)
    tables["cell_rise"].values[5, 7] += 1e-9  # a bend where no check point is
    checks = [(1, 11), (11, 1), (12, 9)]

    def bend(kind):
        return plan.bend_interval(slews, loads, tables[kind].values,
                                  lambda read, value: abs(read - value) / np.maximum(0.05 * abs(value), 2e-12))
    # the pair whose quadratic read runs through the bent point
    assert bend("cell_rise")[0] in (3, 4, 5) and bend("cell_rise")[1] in (5, 6, 7)
    # beside each check point (the last index point takes the interval below it), and the bend of each table
    assert validate.between_points(tables, checks) == sorted({(1, 11), (11, 1), (11, 9), bend("cell_rise"),
                                                              bend("rise_transition")})
