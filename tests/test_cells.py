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


# FLIP-FLOP

def test_dfrtp_arcs():
    spec = cells.read_cell("dfrtp_1")
    clock, clear = spec.arcs
    assert (clock.related_pin, clock.pin, clock.timing_type, clock.timing_sense) == ("CLK", "Q", "rising_edge", "non_unate")
    assert clock.side_states == (((("D", 1), ("RESET_B", 1)), (("D", 0), ("RESET_B", 1))),)
    assert (clear.related_pin, clear.timing_type, clear.timing_sense) == ("RESET_B", "clear", "positive_unate")
    assert clear.side_states == tuple(((("CLK", c), ("D", d))) for c in (0, 1) for d in (0, 1))
    assert spec.pins["CLK"].clock and not spec.pins["D"].clock
    assert spec.sequential.attributes == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}


def test_dfrtp_leakage_states_follow_the_kit():
    states = cells.read_cell("dfrtp_1").leakage_states()
    assert len(states) == 12
    whens = {when for when, _, _ in states}
    assert "!CLK&!D&!RESET_B&!Q" in whens and "CLK&D&RESET_B&Q" in whens
    # a cleared flip-flop never holds a 1
    assert not any(levels["RESET_B"] == 0 and stored == 1 for _, levels, stored in states)


def test_pin_states_leave_the_output_still():
    spec = cells.read_cell("dfrtp_1")
    assert spec.pin_states("CLK") == [((("D", 0), ("RESET_B", 1)), 0), ((("D", 1), ("RESET_B", 1)), 1)]
    assert len(spec.pin_states("D")) == 4
    assert all(stored == 0 for _, stored in spec.pin_states("RESET_B"))


def flop_pins(clock=True, output="IQ"):
    return {"CK": PinSpec("CK", "input", clock=clock), "D": PinSpec("D", "input"), "SB": PinSpec("SB", "input"),
            "Q": PinSpec("Q", "output", output)}


def test_preset_and_inverted_output():
    sequential = cells.Sequential("ff", ("IQ", "IQ_N"), "CK", "D", preset="!SB")
    preset = [arc for arc in cells.sequential_arcs(flop_pins(), sequential) if arc.timing_type == "preset"][0]
    assert preset.timing_sense == "negative_unate"
    inverted = cells.sequential_arcs(flop_pins(output="IQ_N"), sequential)
    clock = [arc for arc in inverted if arc.timing_type == "rising_edge"][0]
    # QN rises when D = 0 is clocked in
    assert dict(clock.side_states[0][0])["D"] == 0
    preset = [arc for arc in inverted if arc.timing_type == "preset"][0]
    assert preset.timing_sense == "positive_unate"


def test_falling_clock():
    sequential = cells.Sequential("ff", ("IQ", "IQ_N"), "!CK", "D")
    assert cells.sequential_arcs(flop_pins(), sequential)[0].timing_type == "falling_edge"


@pytest.mark.parametrize("sequential, message", [
    (cells.Sequential("ff", ("IQ", "IQ_N"), "CLK", "D"), "not an input"),
    (cells.Sequential("ff", ("IQ", "IQ_N"), "CK", "X"), "not data inputs"),
    (cells.Sequential("ff", ("IQ", "IQ_N"), "CK", "D", clear="!CK"), "not a data input"),
    (cells.Sequential("ff", ("IQ", "IQ_N"), "CK", "D&!D"), "constant"),
    (cells.Sequential("ff", ("IQ", "IQ_N"), "CK&D", "D"), "exactly one pin"),
])
def test_bad_flip_flop_raises(sequential, message):
    with pytest.raises(CellError, match=message):
        cells.sequential_arcs(flop_pins(), sequential)


def test_output_function_must_name_the_state():
    sequential = cells.Sequential("ff", ("IQ", "IQ_N"), "CK", "D")
    with pytest.raises(CellError, match="must name only"):
        cells.sequential_arcs(flop_pins(output="D"), sequential)


@pytest.mark.parametrize("text, message", [
    ('[ff]\nnames = ["IQ"]\nclocked_on = "CK"\nnext_state = "D"\n', "two state names"),
    ('[ff]\nnames = ["IQ", "IQ_N"]\nnext_state = "D"\n', "needs clocked_on"),
    ('[ff]\nnames = ["IQ", "IQ_N"]\nclocked_on = "CK"\nnext_state = "D"\nenable = "G"\n', "unknown keys"),
    ('[ff]\nnames = ["IQ", "IQ_N"]\nclocked_on = "CK"\nnext_state = "D"\nclear = 1\n', "must be a string"),
])
def test_garbled_ff_group_raises(tmp_path, text, message):
    pins = ('[pins.CK]\ndirection = "input"\nclock = true\n[pins.D]\ndirection = "input"\n'
            '[pins.Q]\ndirection = "output"\nfunction = "IQ"\n')
    (tmp_path / "flop.toml").write_text(pins + text)
    with pytest.raises(CellError, match=message):
        cells.read_cell("flop", tmp_path)


@pytest.mark.parametrize("pins, message", [
    ('[pins.CK]\ndirection = "input"\n', "needs clock = true"),
    ('[pins.CK]\ndirection = "input"\nclock = true\n[pins.E]\ndirection = "input"\nclock = true\n', "only the clock"),
    ('[pins.CK]\ndirection = "input"\nclock = "yes"\n', "clock flag"),
])
def test_clock_flag_must_match_the_ff_group(tmp_path, pins, message):
    text = (pins + '[pins.D]\ndirection = "input"\n[pins.Q]\ndirection = "output"\nfunction = "IQ"\n'
            '[ff]\nnames = ["IQ", "IQ_N"]\nclocked_on = "CK"\nnext_state = "D"\n')
    (tmp_path / "flop.toml").write_text(text)
    with pytest.raises(CellError, match=message):
        cells.read_cell("flop", tmp_path)


def test_clock_without_ff_group_raises(tmp_path):
    (tmp_path / "gate.toml").write_text('[pins.A]\ndirection = "input"\nclock = true\n'
                                        '[pins.Y]\ndirection = "output"\nfunction = "!A"\n')
    with pytest.raises(CellError, match="needs an ff group"):
        cells.read_cell("gate", tmp_path)


# DESCRIPTIONS AGAINST THE NETLISTS

# cells of the list without a description stand in signoff/pending
DESCRIBED = [base for base in cells.read_list(cells.CELLS / "release1.list") if (cells.CELLS / f"{base}.toml").is_file()]


@pytest.mark.parametrize("library", ["hdll", "hd"])
@pytest.mark.parametrize("base", DESCRIBED)
def test_every_netlist_port_is_described(library, base):
    from shelfchar import netlist

    spec = cells.read_cell(base)
    ports = netlist.read_subckt(library, base).ports
    signals = [port for port in ports if port not in cells.SUPPLY_PORTS]
    assert sorted(signals) == sorted(spec.pins)


# LATCH

# when strings of the kit's sky130_fd_sc_hd__dlrtp_1 leakage groups
KIT_LATCH_STATES = ["RESET_B&D&GATE&Q", "RESET_B&!D&!GATE&!Q", "!RESET_B&!D&GATE&!Q", "RESET_B&!D&GATE&!Q",
                    "RESET_B&D&!GATE&Q", "!RESET_B&D&GATE&!Q", "!RESET_B&D&!GATE&!Q", "!RESET_B&!D&!GATE&!Q",
                    "RESET_B&D&!GATE&!Q", "RESET_B&!D&!GATE&Q"]


def test_dlrtp_latch_group():
    spec = cells.read_cell("dlrtp_1")
    sequential = spec.sequential
    assert (sequential.kind, sequential.latch) == ("latch", True)
    assert list(sequential.attributes.items()) == [("clear", "!RESET_B"), ("data_in", "D"), ("enable", "GATE")]
    assert sequential.clock == ("GATE", "rise") and sequential.check_edge == "fall"
    assert [name for name, pin in spec.pins.items() if pin.clock] == ["GATE"]


def test_check_edge_of_a_falling_latch_and_of_a_flip_flop():
    assert cells.Sequential("latch", ("IQ", "IQ_N"), "!GATE_N", "D").check_edge == "rise"
    assert cells.Sequential("ff", ("IQ", "IQ_N"), "CLK", "D").check_edge == "rise"
    assert cells.Sequential("ff", ("IQ", "IQ_N"), "!CLK_N", "D").check_edge == "fall"
    assert not cells.read_cell("dfrtp_1").sequential.latch


def test_dlrtp_arcs():
    data, gate, clear = cells.read_cell("dlrtp_1").arcs
    assert data == ArcSpec("D", "Q", "combinational", "positive_unate", ((("GATE", 1), ("RESET_B", 1)),))
    assert (gate.related_pin, gate.pin, gate.timing_type, gate.timing_sense) == ("GATE", "Q", "rising_edge",
                                                                                 "non_unate")
    assert gate.side_states == (((("D", 1), ("RESET_B", 1)), (("D", 0), ("RESET_B", 1))),)
    assert (clear.related_pin, clear.timing_type, clear.timing_sense) == ("RESET_B", "clear", "positive_unate")
    # an open latch with D = 0 already holds the cleared value, so that state moves nothing; the open latch with
    # D = 1 comes first, because its release makes the second edge
    assert clear.side_states == ((("D", 1), ("GATE", 1)), (("D", 0), ("GATE", 0)), (("D", 1), ("GATE", 0)))
    spec = cells.read_cell("dlrtp_1")
    assert [spec.releases("RESET_B", dict(state)) for state in clear.side_states] == [True, False, False]
    assert spec.input_edges(clear) == {"fall": "fall", "rise": "rise"}


def test_dlrtp_leakage_states_follow_the_kit():
    states = cells.read_cell("dlrtp_1").leakage_states()
    assert len(states) == 10
    assert {frozenset(when.split("&")) for when, _, _ in states} == {frozenset(when.split("&"))
                                                                    for when in KIT_LATCH_STATES}
    # an open latch that is not cleared stores its data
    assert all(stored == levels["D"] for _, levels, stored in states if levels["GATE"] and levels["RESET_B"])
    assert sum(1 for _, levels, _ in states if levels["GATE"] == 0 and levels["RESET_B"] == 1) == 4


def test_dlrtp_pin_states_leave_the_output_still():
    spec = cells.read_cell("dlrtp_1")
    assert spec.pin_states("D") == [((("GATE", 0), ("RESET_B", 1)), 0), ((("GATE", 0), ("RESET_B", 1)), 1)]
    assert spec.pin_states("GATE") == [((("D", 0), ("RESET_B", 1)), 0), ((("D", 1), ("RESET_B", 1)), 1)]
    assert spec.pin_states("RESET_B") == [((("D", 0), ("GATE", 0)), 0), ((("D", 0), ("GATE", 1)), 0),
                                          ((("D", 1), ("GATE", 0)), 0)]


def latch_pins(output="IQ"):
    return {"D": PinSpec("D", "input"), "G": PinSpec("G", "input"), "Q": PinSpec("Q", "output", output)}


@pytest.mark.parametrize("output, sense, edges", [
    ("IQ", "positive_unate", {"rise": "rise", "fall": "fall"}),
    ("IQ_N", "negative_unate", {"rise": "fall", "fall": "rise"}),
])
def test_input_edges_of_a_latch_data_arc(output, sense, edges):
    sequential = cells.Sequential("latch", ("IQ", "IQ_N"), "G", "D")
    arcs = cells.sequential_arcs(latch_pins(output), sequential)
    spec = cells.CellSpec("latch", latch_pins(output), arcs, sequential)
    data = next(arc for arc in arcs if arc.timing_type == "combinational")
    assert (data.related_pin, data.timing_sense) == ("D", sense)
    assert spec.input_edges(data) == edges
    with pytest.raises(cells.CellError, match="non_unate arc D to Q"):
        spec.input_edges(ArcSpec("D", "Q", "combinational", "non_unate", ()))


def test_an_inverter_input_has_no_energy_of_its_own():
    gate = cells.read_cell("inv_8")
    assert gate.pin_states("A") == []
    assert gate.input_edges(gate.arcs[0]) is None


def test_a21oi_pin_states_leave_y_still():
    spec = cells.read_cell("a21oi_2")
    assert spec.pin_states("A1") == [((("A2", 0), ("B1", 0)), None), ((("A2", 0), ("B1", 1)), None),
                                     ((("A2", 1), ("B1", 1)), None)]
    assert spec.pin_states("A2") == [((("A1", 0), ("B1", 0)), None), ((("A1", 0), ("B1", 1)), None),
                                     ((("A1", 1), ("B1", 1)), None)]
    assert spec.pin_states("B1") == [((("A1", 1), ("A2", 1)), None)]
    # Y falls as an input rises, so its rise is made by the input's fall
    assert all(spec.input_edges(arc) == {"rise": "fall", "fall": "rise"} for arc in spec.arcs)


def test_a_combinational_pin_state_leaves_every_output_still():
    pins = {"A": PinSpec("A", "input"), "B": PinSpec("B", "input"), "X": PinSpec("X", "output", "A&B"),
            "Y": PinSpec("Y", "output", "A|B")}
    spec = cells.CellSpec("two", pins, cells.combinational_arcs(pins))
    # with B=0 A moves X never but Y always, and with B=1 the reverse, so A has no state of its own
    assert spec.pin_states("A") == [] and spec.pin_states("B") == []
    pins["Y"] = PinSpec("Y", "output", "A&B&A")
    spec = cells.CellSpec("two", pins, cells.combinational_arcs(pins))
    assert spec.pin_states("A") == [((("B", 0),), None)]


def test_cell_with_an_ff_and_a_latch_group_raises():
    with pytest.raises(CellError, match="cells_latch_and_ff.toml: a cell has an ff group or a latch group, not both"):
        cells.read_cell("cells_latch_and_ff", CASES)


LATCH_PINS = ('[pins.D]\ndirection = "input"\n[pins.GATE]\ndirection = "input"\nclock = true\n'
              '[pins.Q]\ndirection = "output"\nfunction = "IQ"\n')
LATCH_GROUP = '[latch]\nnames = ["IQ", "IQ_N"]\nenable = "GATE"\ndata_in = "D"\n'


@pytest.mark.parametrize("text, message", [
    (LATCH_PINS.replace('[pins.GATE]\ndirection = "input"\nclock = true\n', '[pins.GATE]\ndirection = "input"\n')
     + LATCH_GROUP, "the clock GATE needs clock = true"),
    (LATCH_PINS.replace('[pins.D]\ndirection = "input"\n', '[pins.D]\ndirection = "input"\nclock = true\n')
     + LATCH_GROUP, "only the clock GATE may have clock = true"),
    (LATCH_PINS + LATCH_GROUP.replace('enable = "GATE"\n', ""), r"\[latch\] needs enable"),
    (LATCH_PINS + LATCH_GROUP.replace('data_in = "D"\n', ""), r"\[latch\] needs data_in"),
    (LATCH_PINS + LATCH_GROUP.replace('enable = "GATE"\n', 'clocked_on = "GATE"\n'),
     r"\[latch\] has unknown keys clocked_on"),
    (LATCH_PINS + LATCH_GROUP + 'next_state = "D"\n', r"\[latch\] has unknown keys next_state"),
    (LATCH_PINS + LATCH_GROUP.replace('enable = "GATE"', 'enable = "GATE&D"'), "enable 'GATE&D' must name exactly"),
    (LATCH_PINS + LATCH_GROUP.replace('enable = "GATE"', 'enable = "G"'), "enable names G, which is not an input"),
    (LATCH_PINS + LATCH_GROUP.replace('data_in = "D"', 'data_in = "D&!D"'), "data_in 'D&!D' is constant"),
    (LATCH_PINS + '[latch]\nnames = "IQ"\nenable = "GATE"\ndata_in = "D"\n', r"\[latch\] names must be two"),
])
def test_garbled_latch_group_raises(tmp_path, text, message):
    (tmp_path / "latch.toml").write_text(text)
    with pytest.raises(CellError, match=message):
        cells.read_cell("latch", tmp_path)


def test_latch_group_as_written_reads(tmp_path):
    (tmp_path / "latch.toml").write_text(LATCH_PINS + LATCH_GROUP)
    spec = cells.read_cell("latch", tmp_path)
    assert spec.sequential.latch and [arc.timing_type for arc in spec.arcs] == ["combinational", "rising_edge"]


def test_unknown_sequential_group_kind_raises():
    with pytest.raises(CellError, match=r"\[statetable\] is not a sequential group"):
        cells.read_sequential({}, "cell.toml", "statetable")
