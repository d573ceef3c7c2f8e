from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from shelfchar import kit, liberty, limits

CASES = Path(__file__).parent / "cases"
SAMPLES = Path(__file__).parent.parent / "liberty" / "samples"
TWO_ARCS = CASES / "limits_two_arcs.lib"
UNITS = SimpleNamespace(time_unit=1e-9, capacitive_load_unit=1e-12, energy_unit=1e-15)
NS, PF = 1e-9, 1e-12

# The tables of tests/cases/limits_two_arcs.lib, in ns and pF. Every entry of each table differs.
SLEWS = [0.1, 0.5, 1.0]
LOADS = [0.01, 0.05, 0.2]
A_RISE = [[0.1, 0.4, 1.3], [0.15, 0.5, 1.6], [0.25, 0.65, 2.1]]
B_RISE = [[0.1, 0.3, 1.0], [0.12, 0.35, 1.25], [0.2, 0.5, 1.6]]
FALL = [[0.05, 0.2, 0.6], [0.08, 0.25, 0.7], [0.12, 0.3, 0.8]]

# A_RISE read at A's max_transition of 0.7 ns runs 0.19, 0.56 and 1.8 ns over LOADS, so it reaches 1.5 ns at
# 0.05 + 0.15 * 0.94 / 1.24 pF. B_RISE at B's 1.5 ns, past its index, runs 0.28, 0.65 and 1.95 ns, and
# reaches 1.5 ns at 0.05 + 0.15 * 0.85 / 1.3 pF. Every other corner slew crosses later or never.
A_CROSSING = 203 / 1240  # pF, 0.16370967
B_CROSSING = 77 / 520  # pF, 0.14807692


def table(values, slews=SLEWS, loads=LOADS):
    return liberty.Table(np.array(slews) * NS, np.array(values) * NS, np.array(loads) * PF)


def timing(related, rise=None, fall=FALL, timing_type="combinational"):
    tables = {"fall_transition": table(fall)} if fall is not None else {}
    if rise is not None:
        tables["rise_transition"] = table(rise)
    return liberty.Timing(related, timing_type, "positive_unate", tables)


def and2(timings, limit_a=0.7, limit_b=1.5):
    output = liberty.Pin("Y", "output", function="(A&B)", max_transition=1.5 * NS, timings=timings)
    pins = {"A": liberty.Pin("A", "input", capacitance=1.5e-15, max_transition=limit_a * NS),
            "B": liberty.Pin("B", "input", capacitance=1.6e-15, max_transition=limit_b * NS),
            "Y": output}
    return output, pins


def pf(text):
    return liberty.quantity(text, PF)


# WRITER RULE

def test_every_entry_of_the_tables_differs():
    for values in (A_RISE, B_RISE):
        assert len({value for row in values for value in row}) == 9


def test_crossing_off_the_grid_in_the_last_interval():
    found = limits.table_crossing(table(A_RISE), 1.5 * NS, 0.7 * NS)
    assert found == pytest.approx(A_CROSSING * PF, rel=1e-12)
    assert LOADS[-2] < A_CROSSING < LOADS[-1] and 0.7 not in SLEWS


def test_crossing_past_the_slew_index():
    assert limits.table_crossing(table(B_RISE), 1.5 * NS, 1.5 * NS) == pytest.approx(B_CROSSING * PF, rel=1e-12)


def test_max_capacitance_is_rounded_down():
    output, pins = and2([timing("A", A_RISE)])
    assert liberty.number(A_CROSSING) == "0.16371"  # to nearest, past the crossing
    assert limits.max_capacitance(output, pins, UNITS) == pf("0.1637")


def test_written_file_holds_the_rounded_down_value_and_passes_its_check():
    header = kit.read_header("hd", "tt_025C_1v80")
    output, pins = and2([timing("A", A_RISE), timing("B", B_RISE)])
    output.max_capacitance = limits.max_capacitance(output, pins, header)
    cell = liberty.Cell(kit.cell_name("hd", "and2_1"), 6.256, list(pins.values()))
    text = liberty.write_library(header, [cell])
    assert "max_capacitance : 0.14807;" in text
    limits.check_library(liberty.parse(text), header)
    with pytest.raises(limits.LimitError, match="past max_transition"):
        limits.check_library(liberty.parse(text.replace("0.14807;", "0.14808;")), header)


def test_rule_reads_the_tables_as_written():
    # 1.500004 ns is written as 1.5, which does not pass the limit, so the whole index is allowed
    values = [[0.2, 1.2], [0.3, 1.500004]]
    output = liberty.Pin("Y", "output", max_transition=1.5 * NS, timings=[liberty.Timing(
        "A", "combinational", "negative_unate", {"rise_transition": table(values, [0.1, 1.5], [0.01, 0.1])})])
    pins = {"A": liberty.Pin("A", "input", max_transition=1.5 * NS), "Y": output}
    assert limits.max_capacitance(output, pins, UNITS) == pf("0.1")


@pytest.mark.parametrize("limit_b, expected", [(1.5, "0.14807"), (1.0, "0.1637")])
@pytest.mark.parametrize("order", ["A first", "B first"])
def test_least_crossing_wins_in_either_order(order, limit_b, expected):
    timings = [timing("A", A_RISE), timing("B", B_RISE)]
    if order == "B first":
        timings.reverse()
    output, pins = and2(timings, limit_b=limit_b)
    assert limits.max_capacitance(output, pins, UNITS) == pf(expected)


@pytest.mark.parametrize("timing_type", ["combinational", "rising_edge", "clear", "preset"])
def test_every_timing_type_limits_the_output(timing_type):
    # the tight table is the only one, a fall transition, in a group of that type
    output, pins = and2([timing("A", A_RISE, FALL), timing("B", None, B_RISE, timing_type)])
    assert limits.max_capacitance(output, pins, UNITS) == pf("0.14807")


def test_rule_stops_at_the_last_load():
    output, pins = and2([timing("A", None), timing("B", None)])
    assert limits.max_capacitance(output, pins, UNITS) == pf("0.2")


@pytest.mark.parametrize("values", [
    [[0.1, 0.4, 1.3], [0.15, 0.5, 1.6], [1.55, 1.6, 2.1]],  # past the limit at the first load
    [[0.1, 0.4, 1.3], [0.15, 0.5, 1.6], [1.45, 1.0, 1.2]],  # past it at zero load, extrapolated
])
def test_transition_past_the_limit_by_the_first_load_fails(values):
    output, pins = and2([timing("A", values)], limit_a=1.0)
    with pytest.raises(limits.LimitError, match="no max_capacitance can be given"):
        limits.max_capacitance(output, pins, UNITS)


@pytest.mark.parametrize("change, message", [
    (lambda output, pins: setattr(output, "max_transition", None), "Y has no max_transition"),
    (lambda output, pins: setattr(pins["B"], "max_transition", None), "from B, which is no pin"),
    (lambda output, pins: pins.pop("B"), "from B, which is no pin"),
    (lambda output, pins: setattr(output, "timings", []), "Y has no transition table"),
    (lambda output, pins: setattr(output, "timings", [liberty.Timing("A", "combinational", "positive_unate", {
        "cell_rise": table(A_RISE)})]), "Y has no transition table"),
])
def test_rule_without_its_inputs_fails(change, message):
    output, pins = and2([timing("A", A_RISE), timing("B", B_RISE)])
    change(output, pins)
    with pytest.raises(limits.LimitError, match=message):
        limits.max_capacitance(output, pins, UNITS)


# CHECK OF A WRITTEN FILE

def case_text(max_capacitance="0.14807", order="A first", limit_b="1.5"):
    text = TWO_ARCS.read_text().replace("max_capacitance : 0.14807;", f"max_capacitance : {max_capacitance};")
    text = text.replace('capacitance : 0.0016;\n            max_transition : 1.5;',
                        f'capacitance : 0.0016;\n            max_transition : {limit_b};')
    if order == "B first":
        first = text.index("            timing () {")
        second = text.index("            timing () {", first + 1)
        end = text.rindex("            }\n") + len("            }\n")
        text = text[:first] + text[second:end] + text[first:second] + text[end:]
    return text


def check(text):
    limits.check_library(liberty.parse(text), UNITS, "limits_two_arcs.lib")


def test_case_file_passes():
    check(TWO_ARCS.read_text())


@pytest.mark.parametrize("order", ["A first", "B first"])
@pytest.mark.parametrize("limit_b, max_capacitance, passes", [
    ("1.5", "0.14807", True),  # a hair below B's crossing
    ("1.5", "0.14808", False),  # a hair above it
    ("1.5", "0.1637", False),  # below A's crossing, above B's
    ("1.0", "0.1637", True),  # B crosses later at 1.0 ns, so A's crossing binds
    ("1.0", "0.16371", False),
])
def test_check_just_either_side_of_the_crossing(order, limit_b, max_capacitance, passes):
    text = case_text(max_capacitance, order, limit_b)
    if passes:
        check(text)
    else:
        with pytest.raises(limits.LimitError, match="past max_transition"):
            check(text)


def test_check_names_the_worst_point_of_the_first_table_past_the_limit():
    with pytest.raises(limits.LimitError, match="rise_transition of A to Y reaches 1800 ps at 700 ps and 200 fF"):
        check(case_text("0.2"))


@pytest.mark.parametrize("max_capacitance, passes", [("0.17", True), ("0.17001", False)])
def test_check_allows_a_max_capacitance_exactly_at_the_crossing(max_capacitance, passes):
    # A at 0.5 ns with 1.75 ns at the last load reaches 1.5 ns at 0.05 + 0.15 / 1.25 = 0.17 pF exactly
    text = case_text(max_capacitance, limit_b="1.0").replace("max_transition : 0.7;", "max_transition : 0.5;")
    text = text.replace('"0.15, 0.5, 1.6"', '"0.15, 0.5, 1.75"')
    if passes:
        check(text)
    else:
        with pytest.raises(limits.LimitError, match="past max_transition"):
            check(text)


def without(text, line):
    assert text.count(line) == 1
    return text.replace(line, "")


@pytest.mark.parametrize("change, message", [
    (lambda text: without(text, "            max_capacitance : 0.14807;\n"), "pin Y has no max_capacitance"),
    (lambda text: text.replace("0.14807;\n            max_transition : 1.5;", "0.14807;"), "pin Y has no max_transition"),
    (lambda text: text.replace("0.0016;\n            max_transition : 1.5;", "0.0016;"), "pin B has no max_transition"),
    (lambda text: text.replace('related_pin : "B";', 'related_pin : "C";'), "related_pin C of Y is no pin"),
    (lambda text: without(text, '                related_pin : "B";\n'), "has no related_pin"),
    (lambda text: text.replace('"0.12, 0.35, 1.25"', '"0.12, 0.35"'), "row 2 has 2 values"),
    (lambda text: text.replace('"0.2, 0.5, 1.6"', '"0.2, 0.5, 1.6x"'), "not a number"),
    (lambda text: text.replace("max_capacitance : 0.14807;", "max_capacitance : 0.14807pf;"), "not a number"),
    (lambda text: text.replace("max_capacitance : 0.14807;", "max_capacitance : 0;"), "not positive"),
    (lambda text: text.replace("max_transition : 0.7;", "max_transition : -0.7;"), "not positive"),
    (lambda text: text.replace("variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;",
                               "variable_1 : total_output_net_capacitance;\n        variable_2 : input_net_transition;"),
     "not input_net_transition"),
    (lambda text: text.replace('lu_table_template ("delay_3x3")', 'lu_table_template ("delay_13x13")'),
     "does not declare"),
    (lambda text: text.replace(
        'rise_transition ("delay_3x3") {\n                    index_1 ("0.1, 0.5, 1.0");\n'
        '                    index_2 ("0.01, 0.05, 0.2");\n                    values ("0.1, 0.3, 1.0", \\\n'
        '                        "0.12, 0.35, 1.25", \\\n                        "0.2, 0.5, 1.6");',
        'rise_transition ("delay_3x3") {\n                    index_1 ("0.1, 0.5, 1.0");\n'
        '                    values ("0.1, 0.3, 1.0");'), "has no load index"),
    (lambda text: text[:text.rindex("rise_transition")] + text[text.rindex("rise_transition"):].replace(
        "rise_transition", "cell_rise").replace("fall_transition", "cell_fall"), "has no transition table"),
    (lambda text: text[:text.index("            timing () {")] + "        }\n    }\n}\n", "Y has no timing group"),
    (lambda text: text.replace('direction : "output";', 'direction : "input";'), "has no output pin"),
    (lambda text: text[:text.index("    cell (")] + "}\n", "has no cell"),
])
def test_missing_or_garbled_input_fails(change, message):
    text = change(TWO_ARCS.read_text())
    with pytest.raises(limits.LimitError, match=message):
        check(text)


# COMMITTED SAMPLES

@pytest.mark.parametrize("path", sorted(SAMPLES.glob("*.lib")), ids=lambda path: path.stem)
def test_committed_samples_keep_their_limits(path):
    library, corner, _ = path.stem.split("__")
    limits.check_library(liberty.parse(path.read_text()), kit.read_header(library, corner), path.name)


def test_samples_are_found():
    assert sorted(SAMPLES.glob("*.lib"))
