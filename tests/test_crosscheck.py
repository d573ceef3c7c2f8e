import copy
import dataclasses
import io
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from shelfchar import cells, characterise, crosscheck, datasheet, kit, sample
from shelfchar import deck as decks
from test_datasheet import CORNER, make_record, put_in_build

CASES = Path(__file__).parent / "cases"
LN2 = math.log(2)
HAS_NGSPICE = shutil.which("ngspice") is not None

# value of each figure for the tolerance cases, in its own unit
SECOND = {"r_eq": 1300.0, "c_int": 9e-15, "energy": 40e-15, "leakage": 20e-12}
JUST = 1e-6  # share past or short of a bound


@pytest.fixture(scope="module")
def record():
    return make_record()


def case_build(build, base):
    """A build folder holding the hd record and Liberty file of a cell, as the characterisation wrote them."""
    folder = characterise.cell_folder(build, "hd", CORNER)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"crosscheck_{base}.json", folder / f"{base}.json")
    shutil.copy(CASES / f"crosscheck_{base}.lib", folder / f"{base}.lib")
    return folder


@pytest.fixture(scope="module")
def flip_flop(tmp_path_factory):
    build = tmp_path_factory.mktemp("dfrtp_1")
    case_build(build, "dfrtp_1")
    return crosscheck.prepare("hd", CORNER, "dfrtp_1", build)


@pytest.fixture(scope="module")
def side_states(tmp_path_factory):
    build = tmp_path_factory.mktemp("a21oi_2")
    case_build(build, "a21oi_2")
    return crosscheck.prepare("hd", CORNER, "a21oi_2", build)


# COMPARISON

@pytest.mark.parametrize("figure", sorted(crosscheck.TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_tolerance_passes(figure, sign):
    second = SECOND[figure]
    bound = max(crosscheck.TOLERANCES[figure].relative * second, crosscheck.TOLERANCES[figure].floor)
    found = crosscheck.compare(figure, "A to Y, rise", second + sign * bound * (1 - JUST), second,
                               crosscheck.TOLERANCES[figure])
    assert found["passed"]
    assert found["tolerance"] == pytest.approx(bound)


@pytest.mark.parametrize("figure", sorted(crosscheck.TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(figure, sign):
    second = SECOND[figure]
    bound = max(crosscheck.TOLERANCES[figure].relative * second, crosscheck.TOLERANCES[figure].floor)
    found = crosscheck.compare(figure, "A to Y, rise", second + sign * bound * (1 + JUST), second,
                               crosscheck.TOLERANCES[figure])
    assert not found["passed"]
    assert found["difference"] == pytest.approx(sign * bound * (1 + JUST))


@pytest.mark.parametrize("sign", [1, -1])
def test_energy_floor_holds_near_zero(sign):
    tolerance = crosscheck.TOLERANCES["energy"]
    second = -3e-15  # a falling output can return charge to the supply
    assert tolerance.relative * abs(second) < tolerance.floor
    inside = crosscheck.compare("energy", "A to Y, fall", second + sign * tolerance.floor * (1 - JUST), second,
                                tolerance)
    past = crosscheck.compare("energy", "A to Y, fall", second + sign * tolerance.floor * (1 + JUST), second,
                              tolerance)
    assert inside["passed"] and not past["passed"]


@pytest.mark.parametrize("figure", sorted(crosscheck.TOLERANCES))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(figure, factor):
    second = SECOND[figure]
    assert not crosscheck.compare(figure, "x", factor * second, second, crosscheck.TOLERANCES[figure])["passed"]


def test_swapped_rise_and_fall_r_eq_fails():
    fitted = {"rise": 1340.0, "fall": 583.0}
    second = {"rise": 1327.0, "fall": 579.0}
    tolerance = crosscheck.TOLERANCES["r_eq"]
    assert all(crosscheck.compare("r_eq", edge, fitted[edge], second[edge], tolerance)["passed"]
               for edge in fitted)
    swapped = {"rise": fitted["fall"], "fall": fitted["rise"]}
    assert not any(crosscheck.compare("r_eq", edge, swapped[edge], second[edge], tolerance)["passed"]
                   for edge in swapped)


@pytest.mark.parametrize("characterised, second", [(math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0), (1.0, None)])
def test_comparison_of_a_value_that_is_not_a_number_fails(characterised, second):
    with pytest.raises(crosscheck.CrosscheckError, match="not a finite number"):
        crosscheck.compare("r_eq", "x", characterised, second, crosscheck.TOLERANCES["r_eq"])


def test_tolerance_that_allows_nothing_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="allows nothing"):
        crosscheck.compare("r_eq", "x", 1.0, 1.0, crosscheck.Tolerance(0.0, 0.0))


# STEP LAW

def test_step_pair_recovers_r_and_c_int():
    r_eq, c_int, loads = 1300.0, 9e-15, (0.0, 290e-15, 1035e-15)
    delays = [LN2 * r_eq * (c_int + load) for load in loads]
    resistance = crosscheck.step_resistance(delays[1:], loads[1:], LN2)
    assert resistance == pytest.approx(r_eq)
    assert crosscheck.step_capacitance(delays[0], resistance, LN2) == pytest.approx(c_int)


@pytest.mark.parametrize("loads", [(1e-12, 1e-12), (1e-12, 2.9e-13)])
def test_step_pair_with_loads_that_do_not_rise_fails(loads):
    with pytest.raises(crosscheck.CrosscheckError, match="must rise"):
        crosscheck.step_resistance((1e-10, 4e-10), loads, LN2)


@pytest.mark.parametrize("delays", [(4e-10, 1e-10), (1e-10, 1e-10), (1e-10, math.nan)])
def test_step_pair_with_delays_that_do_not_grow_fails(delays):
    with pytest.raises(crosscheck.CrosscheckError, match="gives R"):
        crosscheck.step_resistance(delays, (2.9e-13, 1e-12), LN2)


@pytest.mark.parametrize("unloaded", [0.0, -1e-12, math.nan])
def test_unloaded_delay_that_is_not_positive_fails(unloaded):
    with pytest.raises(crosscheck.CrosscheckError, match="not positive"):
        crosscheck.step_capacitance(unloaded, 1300.0, LN2)


# ENERGY AND LEAKAGE ARITHMETIC

def test_edge_energy_takes_off_the_load_on_a_rising_output_only():
    volts = {"VPWR": 1.8, "VPB": 1.8}
    charges = {"VPWR": -60e-15, "VPB": -1e-16}  # ngspice gives supply current into its plus node
    load, moved = 20e-15, 1.79
    supplied = 1.8 * 60e-15 + 1.8 * 1e-16
    assert crosscheck.edge_energy(charges, volts, load, 1.8, moved, False) == pytest.approx(supplied)
    rising = crosscheck.edge_energy(charges, volts, load, 1.8, moved, True)
    assert rising == pytest.approx(supplied - load * 1.8 * moved)


def test_state_power_sums_the_supplies():
    assert crosscheck.state_power({"VPWR": -1e-12, "VPB": -2e-12}, {"VPWR": 1.8, "VPB": 1.8}) == pytest.approx(
        5.4e-12)


def window(owner, prefix, output, load=10e-15):
    request = {"output": "Y", "supplies": ["VPWR"], "load": load, "vdd": 1.8}
    return owner, prefix, {"output": output, "start": 1e-9, "stop": 2e-9}, request


def energy_values(prefix, energy, output, load=10e-15):
    """Measurements of one window that give the energy, with the output swinging rail to rail."""
    start, end = (0.0, 1.8) if output == "rise" else (1.8, 0.0)
    taken = load * 1.8 * 1.8 if output == "rise" else 0.0
    return {f"q{prefix}_vpwr": -(energy + taken) / 1.8, f"v{prefix}_a": start, f"v{prefix}_b": end}


@pytest.mark.parametrize("first, second", [(10e-15, 14e-15), (14e-15, 10e-15)])
def test_arc_energy_is_the_mean_over_side_states(first, second):
    windows = [window(0, "0_0_0", "rise"), window(0, "0_1_0", "rise"), window(1, "1_0_0", "rise")]
    values = {**energy_values("0_0_0", first, "rise"), **energy_values("0_1_0", second, "rise"),
              **energy_values("1_0_0", 99e-15, "rise")}
    found = crosscheck.arc_energies(values, windows, {"VPWR": 1.8}, 0)
    assert found == {"rise": pytest.approx(12e-15)}


@pytest.mark.parametrize("output, start, end", [("rise", 0.0, 0.0), ("rise", 1.8, 0.0), ("fall", 0.0, 1.8),
                                                ("fall", 1.0, 0.5)])
def test_window_in_which_the_output_does_not_switch_fails(output, start, end):
    values = {**energy_values("0_0_0", 10e-15, output), "v0_0_0_a": start, "v0_0_0_b": end}
    with pytest.raises(crosscheck.CrosscheckError, match="did not switch"):
        crosscheck.arc_energies(values, [window(0, "0_0_0", output)], {"VPWR": 1.8}, 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_held_power_that_has_settled_passes(sign):
    before = 1 + sign * crosscheck.LEAKAGE_DRIFT * (1 - JUST)
    values = {"l0_vpwr": -1e-11, "m0_vpwr": -before * 1e-11}
    found = crosscheck.held_power(values, 0, ["VPWR"], {"VPWR": 1.8}, "A")
    assert found == pytest.approx(1.8e-11)


@pytest.mark.parametrize("sign", [1, -1])
def test_held_power_that_still_drifts_fails(sign):
    before = 1 + sign * crosscheck.LEAKAGE_DRIFT * (1 + JUST)
    values = {"l0_vpwr": -1e-11, "m0_vpwr": -before * 1e-11}
    with pytest.raises(crosscheck.CrosscheckError, match="still drifts"):
        crosscheck.held_power(values, 0, ["VPWR"], {"VPWR": 1.8}, "A")


# NGSPICE OUTPUT

def test_measurements_are_read_from_ngspice_output():
    text = (CASES / "crosscheck_step_output.txt").read_text()
    found = crosscheck.parse_results(text, ["d0_0_0_0", "d0_0_1_0", "q0_0_0_vpwr"])
    assert found == {"d0_0_0_0": 3.932183e-12, "d0_0_1_0": 1.225750e-10, "q0_0_0_vpwr": 9.50767e-15}


def test_failed_measurement_fails():
    text = (CASES / "crosscheck_step_output.txt").read_text()
    with pytest.raises(crosscheck.CrosscheckError, match="no value for d0_0_1_1"):
        crosscheck.parse_results(text, ["d0_0_0_0", "d0_0_1_1"])


def test_measurement_given_twice_fails():
    text = (CASES / "crosscheck_step_output.txt").read_text()
    with pytest.raises(crosscheck.CrosscheckError, match="twice"):
        crosscheck.parse_results(text + "d0_0_0_0 = 4e-12\n", ["d0_0_0_0"])


def test_measurement_that_is_not_a_number_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="not a number"):
        crosscheck.parse_results("d0_0_0_0            =  3.93e-1x targ= 1\n", ["d0_0_0_0"])


# WRITTEN INDEX

@pytest.mark.parametrize("candidates", [(2.27538e-14, 8.1236e-14), (8.1236e-14, 2.27538e-14)])
def test_written_index_maps_to_the_nearest_simulated_value(candidates):
    assert crosscheck.exact_index(0.022754e-12, candidates, "load") == 2.27538e-14
    assert crosscheck.exact_index(0.081236e-12, candidates, "load") == 8.1236e-14


def test_written_index_that_matches_nothing_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="matches no simulated index"):
        crosscheck.exact_index(0.05e-12, (2.27538e-14, 8.1236e-14), "load")


# DECKS OF A FLIP-FLOP

def test_step_runs_check_the_first_side_state_of_a_sequential_arc_only(flip_flop):
    names = [name for name in flip_flop.names if name.startswith("d")]
    # CLK to Q makes two edges, the clear arc one, each at three loads
    assert sorted({name.split("_")[0] + "_" + name.split("_")[1] for name in names}) == ["d0_0", "d1_0"]
    assert len(names) == 3 * 2 + 3 * 1


def test_step_runs_check_every_side_state_of_a_combinational_arc(side_states):
    names = [name for name in side_states.names if name.startswith("d")]
    states = {tuple(name.split("_")[:2]) for name in names}
    assert states == {("d0", "0"), ("d1", "0"), ("d2", "0"), ("d2", "1"), ("d2", "2")}


def test_energy_deck_holds_every_side_state_and_pin_state(flip_flop):
    spec = flip_flop.setup.spec
    owners = [owner for owner, _, _, _ in flip_flop.windows]
    assert owners.count(0) == 2 * len(spec.arcs[0].side_states)
    assert owners.count(1) == len(spec.arcs[1].side_states) == 4
    for pin in spec.inputs:
        assert owners.count(pin) == 2 * len(spec.pin_states(pin))


def test_arc_energy_points_are_the_middle_of_the_tables(flip_flop):
    kit_slews, kit_loads = kit.kit_index("hd", CORNER, "dfrtp_1")
    for _, slew, load in flip_flop.points:
        assert (slew, load) == (kit_slews[3], kit_loads[3])
    assert flip_flop.pin_slew == kit_slews[3]
    assert set(flip_flop.written_energy[0]) == {"rise", "fall"}
    assert set(flip_flop.written_energy[1]) == {"fall"}


def largest_step(one):
    return float(one.analysis.split()[4])


@pytest.mark.parametrize("settles", [(4e-11, 2.3e-9), (4e-7, 9e-7)])
def test_step_run_stays_under_the_deck_step_limit(flip_flop, settles):
    setup = dataclasses.replace(flip_flop.setup, drive=sample.Drive((5e-16, 1.74876e-13), settles))
    arc = setup.spec.arcs[0]
    for load in crosscheck.step_loads(setup):
        one = crosscheck.step_sample(setup, arc, arc.side_states[0], load)
        decks.check_steps(one.analysis, one.title)
        stop = one.request["edges"][-1]["stop"]
        assert largest_step(one) == pytest.approx(max(crosscheck.STEP_LEAST, one.settle / crosscheck.STEP_POINTS,
                                                      stop / crosscheck.STEP_BUDGET), rel=1e-6)


def test_step_run_of_a_short_window_uses_the_least_step(flip_flop):
    setup = dataclasses.replace(flip_flop.setup, drive=sample.Drive((5e-16, 1.74876e-13), (1e-10, 2e-10)))
    arc = setup.spec.arcs[1]
    one = crosscheck.step_sample(setup, arc, arc.side_states[0], 0.0)
    assert largest_step(one) == pytest.approx(crosscheck.STEP_LEAST)
    points = dict(one.inputs)["RESET_B"]  # held inactive, then the one measured edge
    assert len(points) == 6
    assert points[4] - points[2] == pytest.approx(crosscheck.STEP_RAMP, rel=1e-6)


def level_at(one, pin, time):
    points = dict(one.inputs)[pin]
    return float(np.interp(time, points[0::2], points[1::2]))


def rising_crossings(one, pin, start, stop, vdd):
    points = dict(one.inputs)[pin]
    times, values = np.array(points[0::2]), np.array(points[1::2])
    found = []
    for index in range(len(times) - 1):
        if values[index] < vdd / 2 <= values[index + 1]:
            share = (vdd / 2 - values[index]) / (values[index + 1] - values[index])
            crossing = times[index] + share * (times[index + 1] - times[index])
            if start <= crossing < stop:
                found.append(crossing)
    return found


def test_leakage_walk_clocks_each_stored_value_in_before_its_levels(flip_flop):
    setup = flip_flop.setup
    spec, vdd = setup.spec, sample.vdd(setup.header)
    one, windows = crosscheck.leakage_sample(setup)
    states = spec.leakage_states()
    assert [when for when, _, _, _ in windows] == [when for when, _, _ in states]
    previous = 0.0
    for (when, levels, stored), (_, start, stop, outputs) in zip(states, windows):
        assert stop - start == pytest.approx(crosscheck.LEAKAGE_WINDOW * crosscheck.LEAKAGE_HOLD)
        assert outputs == {"Q": stored}
        for pin, level in levels.items():
            assert level_at(one, pin, start) == pytest.approx(vdd * level), f"{when} {pin}"
        edges = rising_crossings(one, "CLK", previous, start, vdd)
        assert len(edges) == 1, when
        assert level_at(one, "D", edges[0]) == pytest.approx(vdd * stored)
        assert level_at(one, "RESET_B", edges[0]) == pytest.approx(vdd)
        previous = stop


def test_leakage_walk_of_a_combinational_cell_has_no_clock(side_states):
    one, windows = crosscheck.leakage_sample(side_states.setup)
    for (when, start, _, outputs), (_, levels, stored) in zip(windows, side_states.setup.spec.leakage_states()):
        assert stored is None
        assert outputs == {"Y": cells.Function("(!A1&!B1) | (!A2&!B1)")(levels)}


def test_leakage_walk_that_misses_a_stored_level_fails(flip_flop):
    values = {f"o{number}_q": 1.8 * outputs["Q"] for number, (_, _, _, outputs) in
              enumerate(flip_flop.leakage_windows)}
    crosscheck.held_levels(values, flip_flop.leakage_windows, 1.8)
    values["o2_q"] = 1.8 * (1 - flip_flop.leakage_windows[2][3]["Q"])
    with pytest.raises(crosscheck.CrosscheckError, match="not at its level"):
        crosscheck.held_levels(values, flip_flop.leakage_windows, 1.8)


# CHECKS FROM MEASUREMENTS

def agreeing(prepared):
    """Measurements that reproduce every written figure exactly."""
    setup = prepared.setup
    spec, vdd = setup.spec, sample.vdd(setup.header)
    factor = {edge: -math.log(1 - share) for edge, share in datasheet.output_shares(setup.header).items()}
    values = {}
    for number, arc in enumerate(spec.arcs):
        for state, side in enumerate(crosscheck.step_states(arc)):
            for edge_number, edge in enumerate(crosscheck.output_edges(setup, arc)):
                entry = crosscheck.record_fit(setup, arc, side, f"cell_{edge}")
                for position, load in enumerate(crosscheck.step_loads(setup)):
                    values[f"d{number}_{state}_{position}_{edge_number}"] = (
                        factor[edge] * entry["r_eq"] * (entry["c_int"] + load))
    for owner, prefix, edge, request in prepared.windows:
        if isinstance(owner, int):
            arc, slew, _ = prepared.points[owner]
            energy = prepared.written_energy[owner][edge["output"]]
            edges = spec.input_edges(arc)
            if edges:
                energy += crosscheck.value_at(crosscheck.pin_tables(setup, arc.related_pin)[edges[edge["output"]]],
                                              slew, "pin")
            found = energy_values(prefix, energy, edge["output"], request["load"])
        else:
            energy = crosscheck.value_at(crosscheck.pin_tables(setup, owner)[edge["input"]], prepared.pin_slew, "pin")
            found = {f"q{prefix}_vpwr": -energy / vdd}
        found[f"q{prefix}_vpb"] = 0.0
        values.update(found)
    for number, (when, _, _, outputs) in enumerate(prepared.leakage_windows):
        current = -prepared.written_leakage[when] / vdd
        values.update({f"l{number}_vpwr": current, f"m{number}_vpwr": current, f"l{number}_vpb": 0.0,
                       f"m{number}_vpb": 0.0})
        values.update({f"o{number}_{output.lower()}": vdd * level for output, level in outputs.items()})
    return values


def test_measurements_that_agree_pass_every_check_of_a_flip_flop(flip_flop):
    checks = flip_flop.finish(agreeing(flip_flop))
    assert all(check["passed"] for check in checks)
    figures = [check["figure"] for check in checks]
    assert figures.count("r_eq") == figures.count("c_int") == 3
    assert figures.count("energy") == 3 + 2 * 3
    assert figures.count("leakage") == 12


def test_measurements_that_agree_pass_every_check_of_side_states(side_states):
    checks = side_states.finish(agreeing(side_states))
    assert all(check["passed"] for check in checks)
    assert [check["figure"] for check in checks].count("r_eq") == 5 * 2


def scaled_step(values, number, edge_number, figure, scale):
    """Step delays whose R or C_int is the written one over scale, the other one kept."""
    found = dict(values)
    names = [f"d{number}_0_{position}_{edge_number}" for position in range(3)]
    for name in names[:1] if figure == "c_int" else names:
        found[name] /= scale
    return found


@pytest.mark.parametrize("figure", ["r_eq", "c_int"])
@pytest.mark.parametrize("number, edge_number, where", [(0, 0, "CLK to Q rising_edge D=1 RESET_B=1, rise"),
                                                        (0, 1, "CLK to Q rising_edge D=0 RESET_B=1, fall"),
                                                        (1, 0, "RESET_B to Q clear CLK=0 D=0, fall")])
@pytest.mark.parametrize("past", [False, True])
def test_step_figure_at_the_tolerance_of_a_sequential_arc(flip_flop, figure, number, edge_number, where, past):
    relative = crosscheck.TOLERANCES[figure].relative
    scale = 1 + relative * (1 + JUST if past else 1 - JUST)
    checks = flip_flop.finish(scaled_step(agreeing(flip_flop), number, edge_number, figure, scale))
    missed = [(check["figure"], check["where"]) for check in checks if not check["passed"]]
    assert missed == ([(figure, where)] if past else [])


@pytest.mark.parametrize("figure", ["r_eq", "c_int"])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_step_figure_a_factor_of_two_off_fails(side_states, figure, scale):
    checks = side_states.finish(scaled_step(agreeing(side_states), 2, 0, figure, scale))
    assert [(check["figure"], check["where"]) for check in checks if not check["passed"]] == [
        (figure, "B1 to Y A1=0 A2=0, fall")]


def shifted_energy(prepared, values, owner, edge, shift):
    """Measurements in which every simulated edge of an arc's output edge, or of a pin's input edge, moves by shift."""
    found = dict(values)
    for name, prefix, window_edge, _ in prepared.windows:
        if name == owner and window_edge["output" if isinstance(owner, int) else "input"] == edge:
            found[f"q{prefix}_vpwr"] -= shift / sample.vdd(prepared.setup.header)
    return found


def boundary(total, sign, tolerance):
    """Shift of the second value that puts it exactly on the bound around total."""
    shift = sign * tolerance.floor
    if tolerance.relative * abs(total + shift) > tolerance.floor:
        shift = sign * tolerance.relative * total / (1 - sign * tolerance.relative)
    return shift


@pytest.mark.parametrize("owner, edge, where", [
    (0, "rise", "CLK to Q rising_edge, rise_power plus CLK rise_power"),
    (0, "fall", "CLK to Q rising_edge, fall_power plus CLK rise_power"),
    (1, "fall", "RESET_B to Q clear, fall_power plus RESET_B fall_power"),
    ("CLK", "rise", "pin CLK, rise_power"), ("D", "fall", "pin D, fall_power")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_flip_flop_energy_at_the_tolerance(flip_flop, owner, edge, where, sign, past):
    values = agreeing(flip_flop)
    total = next(check["second"] for check in flip_flop.finish(values) if check["where"].startswith(where))
    shift = boundary(total, sign, crosscheck.TOLERANCES["energy"]) * (1 + JUST if past else 1 - JUST)
    checks = flip_flop.finish(shifted_energy(flip_flop, values, owner, edge, shift))
    missed = [check["where"] for check in checks if not check["passed"]]
    assert len(missed) == (1 if past else 0)
    assert all(name.startswith(where) for name in missed)


@pytest.mark.parametrize("cell, owner, edge", [("flip_flop", 0, "rise"), ("flip_flop", 0, "fall"),
                                               ("flip_flop", 1, "fall"), ("side_states", 0, "rise"),
                                               ("side_states", 0, "fall"), ("side_states", 2, "rise")])
def test_output_energy_checked_without_its_pin_energy_fails(request, cell, owner, edge):
    """A table written with the pin's energy left in, or a check that forgot to add it, is caught, on dfrtp_1's
    clocked and clear arcs and on a21oi_2's A1 and B1 arcs, whose pins' own edges are all past the floor."""
    prepared = request.getfixturevalue(cell)
    arc, slew, _ = prepared.points[owner]
    input_edge = prepared.setup.spec.input_edges(arc)[edge]
    pin = crosscheck.value_at(crosscheck.pin_tables(prepared.setup, arc.related_pin)[input_edge], slew, "pin")
    assert abs(pin) > crosscheck.TOLERANCES["energy"].floor
    checks = prepared.finish(shifted_energy(prepared, agreeing(prepared), owner, edge, -pin))
    assert [check["passed"] for check in checks].count(False) == 1


def test_a_combinational_cell_checks_the_own_energy_of_each_input(side_states):
    kit_slews, _ = kit.kit_index("hd", CORNER, "a21oi_2")
    assert side_states.pin_slew == kit_slews[3]
    owners = [owner for owner, _, _, _ in side_states.windows]
    spec = side_states.setup.spec
    assert {pin: owners.count(pin) for pin in spec.inputs} == {"A1": 2 * 3, "A2": 2 * 3, "B1": 2 * 1}
    checks = side_states.finish(agreeing(side_states))
    pins = [check["where"] for check in checks if check["where"].startswith("pin ")]
    assert len(pins) == 6 and all(check["passed"] for check in checks)
    assert sum(" plus " in check["where"] for check in checks) == 2 * 3


def test_swapped_rise_and_fall_energy_fails(side_states):
    values = agreeing(side_states)
    swapped = dict(values)
    rises = [prefix for owner, prefix, edge, _ in side_states.windows if owner == 0 and edge["output"] == "rise"]
    falls = [prefix for owner, prefix, edge, _ in side_states.windows if owner == 0 and edge["output"] == "fall"]
    for rise, fall in zip(rises, falls):
        for supply in ("vpwr", "vpb"):
            first, second = f"q{rise}_{supply}", f"q{fall}_{supply}"
            swapped[first], swapped[second] = values[second], values[first]
    missed = [check["where"] for check in side_states.finish(swapped) if not check["passed"]]
    assert len(missed) == 2 and all(where.startswith("A1 to Y,") for where in missed)


@pytest.mark.parametrize("past", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_at_the_tolerance(flip_flop, past, sign):
    """The second value sits at written / (1 +- 10%), so the difference is 10% of it."""
    values = agreeing(flip_flop)
    share = crosscheck.TOLERANCES["leakage"].relative * (1 + JUST if past else 1 - JUST)
    for name in ("l4_vpwr", "m4_vpwr"):
        values[name] /= 1 + sign * share
    missed = [check["where"] for check in flip_flop.finish(values) if not check["passed"]]
    assert missed == ([f"state {flip_flop.leakage_windows[4][0]}"] if past else [])


def test_output_that_does_not_switch_in_an_energy_window_cannot_be_checked(flip_flop):
    values = agreeing(flip_flop)
    prefix = flip_flop.windows[0][1]
    values[f"v{prefix}_b"] = values[f"v{prefix}_a"]
    with pytest.raises(crosscheck.CrosscheckError, match="did not switch"):
        flip_flop.finish(values)


def test_record_without_the_fits_of_a_checked_state_fails(flip_flop):
    prepared = copy.copy(flip_flop)
    record = copy.deepcopy(flip_flop.setup.record)
    record["arcs"] = [arc for arc in record["arcs"] if arc["side_state"] != {"CLK": 0, "D": 0}]
    prepared.setup = dataclasses.replace(flip_flop.setup, record=record)
    with pytest.raises(crosscheck.CrosscheckError, match="no fits for positive_unate clear arc RESET_B to Q"):
        prepared.finish(agreeing(flip_flop))


# CHECKS THAT CANNOT RUN

def test_missing_record_fails_and_leaves_a_failed_report(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="no fit record"):
        crosscheck.cell("hd", CORNER, "inv_8", tmp_path, "test run")
    report = json.loads(datasheet.report_path(tmp_path, "hd", CORNER, "inv_8").read_text())
    assert report["passed"] is False
    assert "no fit record" in report["error"]


def test_garbled_record_fails(tmp_path, record):
    broken = json.loads(json.dumps(record))
    broken["arcs"][0]["fits"]["cell_rise"]["r_eq"] *= 2
    put_in_build(tmp_path, broken)
    with pytest.raises(crosscheck.CrosscheckError, match="disagrees"):
        crosscheck.cell("hd", CORNER, "inv_8", tmp_path, "test run")


def broken_case(build, change, base="dfrtp_1"):
    folder = case_build(build, base)
    record = json.loads((folder / f"{base}.json").read_text())
    change(record)
    (folder / f"{base}.json").write_text(json.dumps(record))


def drop_fall_edge(record):
    for table in ("cell_fall", "fall_transition", "fall_energy"):
        del record["arcs"][0]["fits"][table]


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("drive"), "no drive"),
    (lambda record: record["drive"].update(loads=[1.74876e-13, 5e-16]), "do not rise"),
    (drop_fall_edge, "fits of 1 output edges"),
    (lambda record: record["arcs"][0].update(side_state={"D": 1, "RESET_B": 1}), "needs a rise and a fall"),
    (lambda record: record["arcs"][1].update(side_state={"rise": {"CLK": 0}, "fall": {"CLK": 0}}), "not 0 or 1"),
    (lambda record: record["pins"].pop("CLK"), "no input pin energy of CLK")])
def test_garbled_flip_flop_record_cannot_be_checked(tmp_path, change, message):
    broken_case(tmp_path, change)
    with pytest.raises(crosscheck.CrosscheckError, match=message):
        crosscheck.cell("hd", CORNER, "dfrtp_1", tmp_path, "test run")
    assert crosscheck.cli([("hd", "dfrtp_1")], CORNER, tmp_path, "test run", stream=io.StringIO()) == 2


def swap_sense(record):
    for arc in record["arcs"]:
        if arc["related_pin"] == "B1":
            arc["timing_sense"] = "positive_unate"


def test_record_whose_arc_has_the_other_sense_cannot_be_checked(tmp_path, side_states):
    broken_case(tmp_path, swap_sense, "a21oi_2")
    prepared = crosscheck.prepare("hd", CORNER, "a21oi_2", tmp_path)
    with pytest.raises(crosscheck.CrosscheckError, match="no fits for negative_unate combinational arc B1 to Y"):
        prepared.finish(agreeing(side_states))


def test_liberty_without_the_clock_pin_energy_cannot_be_checked(tmp_path):
    folder = case_build(tmp_path, "dfrtp_1")
    text = (folder / "dfrtp_1.lib").read_text()
    start = text.index("internal_power", text.index('pin ("CLK")'))
    end = text.index('pin ("D")')
    (folder / "dfrtp_1.lib").write_text(text[:start] + "}\n        " + text[end:])
    with pytest.raises(crosscheck.CrosscheckError, match="0 internal_power groups of pin CLK without related_pin"):
        crosscheck.prepare("hd", CORNER, "dfrtp_1", tmp_path)


def test_missing_liberty_file_fails(tmp_path, record):
    put_in_build(tmp_path, record)
    with pytest.raises(crosscheck.CrosscheckError, match="no Liberty file"):
        crosscheck.cell("hd", CORNER, "inv_8", tmp_path, "test run")


def test_command_reports_a_check_that_cannot_run_with_status_2(tmp_path, capsys):
    assert crosscheck.cli([("hd", "inv_8")], CORNER, tmp_path, "test run") == 2
    assert "cannot run" in capsys.readouterr().out


def test_no_cell_cannot_run(tmp_path):
    assert crosscheck.cli([], CORNER, tmp_path, "test run") == 2


# SIMULATION

def inv_8_setup(build):
    header = kit.read_header("hd", CORNER)
    spec = cells.read_cell("inv_8")
    drive = sample.Drive((5e-16, 1.03547e-12), (4.2e-11, 2.32e-9))
    return crosscheck.CellSetup("hd", CORNER, "inv_8", build, header, spec, sample.bench("hd", CORNER, spec, header),
                                None, None, None, drive)


@pytest.mark.spice
@pytest.mark.skipif(not HAS_NGSPICE, reason="ngspice is not installed")
def test_step_runs_of_hd_inv_8(tmp_path):
    setup = inv_8_setup(tmp_path)
    lines, names = crosscheck.step_deck(setup)
    figures = crosscheck.step_figures(setup, 0, 0, crosscheck.run_deck(tmp_path / "step", lines, names))
    pull_up, pull_down = figures["rise"], figures["fall"]
    assert 1.5 < pull_up["r_eq"] / pull_down["r_eq"] < 3.0
    for found in (pull_up, pull_down):
        assert 200.0 < found["r_eq"] < 5000.0
        assert 1e-15 < found["c_int"] < 50e-15


@pytest.mark.spice
@pytest.mark.skipif(not HAS_NGSPICE, reason="ngspice is not installed")
def test_every_check_of_hd_dfrtp_1_runs(tmp_path):
    """Step runs and energy agree with the record; the clear arc and CLK to Q fall share the output driver."""
    case_build(tmp_path, "dfrtp_1")
    checks = crosscheck.check_cell("hd", CORNER, "dfrtp_1", tmp_path)
    found = {(check["figure"], check["where"]): check for check in checks}
    assert all(check["passed"] for check in checks if check["figure"] != "leakage")
    clock_fall = found[("r_eq", "CLK to Q rising_edge D=0 RESET_B=1, fall")]["second"]
    clock_rise = found[("r_eq", "CLK to Q rising_edge D=1 RESET_B=1, rise")]["second"]
    clear = found[("r_eq", "RESET_B to Q clear CLK=0 D=0, fall")]["second"]
    assert clear == pytest.approx(clock_fall, rel=0.1)
    assert clock_rise > 1.5 * clock_fall
    leakage = [check["second"] for check in checks if check["figure"] == "leakage"]
    assert len(leakage) == 12 and all(1e-12 < value < 100e-12 for value in leakage)


def test_deck_without_ngspice_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(crosscheck.CrosscheckError, match="ngspice did not start"):
        crosscheck.run_deck(tmp_path / "deck", ["* empty", ".end"], ["d0"])


@pytest.mark.spice
@pytest.mark.skipif(not HAS_NGSPICE, reason="ngspice is not installed")
def test_deck_that_ngspice_rejects_fails(tmp_path):
    lines = ["* unknown subcircuit", "X1 a 0 nokit_cell", "V1 a 0 1", ".control", "op", "quit", ".endc", ".end"]
    with pytest.raises(crosscheck.CrosscheckError, match=r"failed \(status"):
        crosscheck.run_deck(tmp_path / "deck", lines, ["d0"])


# LISTED MISSES
CELL = "sky130_fd_sc_hdll__dfstp_2"
KEY = f"shelfchar:crosscheck:{CELL}/R_eq/SET_B/preset/rise"


def step_check(passed, figure="r_eq", edge="rise"):
    return {"figure": figure, "passed": passed, "arc": {"related_pin": "SET_B", "timing_type": "preset", "edge": edge}}


def test_listed_miss_does_not_fail_the_cell():
    checks = [step_check(False), step_check(True, "c_int")]
    assert crosscheck.apply_listed(CELL, checks, {KEY: "not met: 38% low"})
    assert checks[0]["listed"] == "not met: 38% low" and "listed" not in checks[1]
    assert "MISS (listed)" in crosscheck._line({**checks[0], "where": "here", "characterised": 3e3,
                                                 "second": 5e3, "difference": -2e3, "tolerance": 1e3})


@pytest.mark.parametrize("order", [1, -1])
def test_unlisted_miss_fails_beside_a_listed_one(order):
    checks = [step_check(False), step_check(False, edge="fall")][::order]
    assert not crosscheck.apply_listed(CELL, checks, {KEY: "not met"})


def test_listed_check_that_passes_fails_as_a_stale_row():
    checks = [step_check(True)]
    assert not crosscheck.apply_listed(CELL, checks, {KEY: "not met"})
    assert checks[0]["stale"]


def test_listed_check_that_was_not_made_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="did not make"):
        crosscheck.apply_listed(CELL, [step_check(False, edge="fall")], {KEY: "not met"})


def test_garbled_pending_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("shelfchar:crosscheck:nokit__x/R_eq/A/preset/rise not met\n")
    with pytest.raises(crosscheck.CrosscheckError, match="not the full name"):
        crosscheck.listed_rows(path)
    with pytest.raises(crosscheck.CrosscheckError, match="pending list"):
        crosscheck.listed_rows(tmp_path / "none")
