import itertools
from pathlib import Path

import pytest

from shelfchar import cells
from shelfchar.cells import ArcSpec, CellError, Function, PinSpec

CASES = Path(__file__).parent / "cases"


def truth_table(text, names):
    function = Function(text)
    return [function(dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def expected_table(rule, count):
    return [int(rule(*levels)) for levels in itertools.product((0, 1), repeat=count)]


# FUNCTIONS

@pytest.mark.parametrize("text, names, rule", [
    ("!A", ["A"], lambda a: not a),
    ("A'", ["A"], lambda a: not a),
    ("(A1&A2)|B1", ["A1", "A2", "B1"], lambda a1, a2, b1: (a1 and a2) or b1),
    ("!((A1&A2)|B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1)),
    ("(!A1&!A2) | (!B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: (not a1 and not a2) or not b1),
    ("A B", ["A", "B"], lambda a, b: a and b),
    ("A*B+C", ["A", "B", "C"], lambda a, b, c: (a and b) or c),
    ("A|B&C", ["A", "B", "C"], lambda a, b, c: a or (b and c)),
    ("A^B", ["A", "B"], lambda a, b: a != b),
    ("(A&!B) | (!A&B)", ["A", "B"], lambda a, b: a != b),
])
def test_function_truth_table(text, names, rule):
    assert truth_table(text, names) == expected_table(rule, len(names))


def test_xor_binds_tighter_than_and():
    # The Liberty Reference Manual (pin group, function attribute) orders inversion, XOR, AND, then OR
    assert truth_table("A^B&C", ["A", "B", "C"]) == expected_table(lambda a, b, c: (a != b) and c, 3)


def test_function_constants():
    assert Function("1")({}) == 1
    assert Function("0")({}) == 0
    assert Function("A&1").inputs == ["A"]
    assert truth_table("A&1", ["A"]) == [0, 1]
    assert truth_table("A|0", ["A"]) == [0, 1]
    assert truth_table("A&0", ["A"]) == [0, 0]
    assert truth_table("A|1", ["A"]) == [1, 1]


def test_function_inputs_are_sorted_and_unique():
    assert Function("!((A1&A2)|B1)").inputs == ["A1", "A2", "B1"]
    assert Function("(A&!B) | (!A&B)").inputs == ["A", "B"]


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "", "A)", "&A", "A||B", "()"])
def test_garbled_function_raises(text):
    with pytest.raises(CellError):
        Function(text)


def test_function_without_a_value_raises():
    with pytest.raises(CellError, match="B"):
        Function("A&B")({"A": 1})


# ARCS

def test_inverter_arc():
    assert cells.read_cell("inv_8").arcs == [ArcSpec("A", "Y", "combinational", "negative_unate", ((),))]


def test_a21oi_arcs():
    arcs = {arc.related_pin: arc for arc in cells.read_cell("cells_a21oi", CASES).arcs}
    assert sorted(arcs) == ["A1", "A2", "B1"]
    assert all(arc.pin == "Y" and arc.timing_sense == "negative_unate" for arc in arcs.values())
    assert arcs["A1"].side_states == ((("A2", 1), ("B1", 0)),)
    assert arcs["A2"].side_states == ((("A1", 1), ("B1", 0)),)
    assert arcs["B1"].side_states == ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)))


def test_xor_arcs_are_non_unate():
    pins = {"A": PinSpec("A", "input"), "B": PinSpec("B", "input"), "X": PinSpec("X", "output", "A^B")}
    arcs = cells.combinational_arcs(pins)
    assert [(arc.related_pin, arc.timing_sense) for arc in arcs] == [("A", "non_unate"), ("B", "non_unate")]
    assert arcs[0].side_states == ((("B", 0),), (("B", 1),))


def test_positive_unate_arc():
    pins = {"A": PinSpec("A", "input"), "X": PinSpec("X", "output", "A")}
    assert cells.combinational_arcs(pins)[0].timing_sense == "positive_unate"


def test_input_without_effect_has_no_arc():
    pins = {"A": PinSpec("A", "input"), "B": PinSpec("B", "input"), "X": PinSpec("X", "output", "A|(B&!B)")}
    assert [arc.related_pin for arc in cells.combinational_arcs(pins)] == ["A"]


# CELL DESCRIPTIONS

def test_missing_cell_raises():
    with pytest.raises(CellError, match="cells_missing"):
        cells.read_cell("cells_missing", CASES)


def test_bad_direction_raises():
    with pytest.raises(CellError, match="pin A needs direction"):
        cells.read_cell("cells_bad_direction", CASES)


def test_function_of_unknown_pin_raises():
    with pytest.raises(CellError, match="not inputs: B"):
        cells.read_cell("cells_unknown_pin", CASES)


def test_garbled_description_raises():
    with pytest.raises(CellError, match="cells_garbled"):
        cells.read_cell("cells_garbled", CASES)
