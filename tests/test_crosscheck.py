import json
import math
import shutil
from pathlib import Path

import pytest

from shelfchar import cells, crosscheck, datasheet, kit, sample
from test_datasheet import CORNER, make_record, put_in_build

CASES = Path(__file__).parent / "cases"
LN2 = math.log(2)

# value of each figure for the tolerance cases, in its own unit
SECOND = {"r_eq": 1300.0, "c_int": 9e-15, "energy": 40e-15, "leakage": 20e-12}


@pytest.fixture(scope="module")
def record():
    return make_record()


# COMPARISON

@pytest.mark.parametrize("figure", sorted(crosscheck.TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_tolerance_passes(figure, sign):
    second = SECOND[figure]
    bound = max(crosscheck.TOLERANCES[figure].relative * second, crosscheck.TOLERANCES[figure].floor)
    found = crosscheck.compare(figure, "A to Y, rise", second + sign * bound * (1 - 1e-6), second,
                               crosscheck.TOLERANCES[figure])
    assert found["passed"]
    assert found["tolerance"] == pytest.approx(bound)


@pytest.mark.parametrize("figure", sorted(crosscheck.TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(figure, sign):
    second = SECOND[figure]
    bound = max(crosscheck.TOLERANCES[figure].relative * second, crosscheck.TOLERANCES[figure].floor)
    found = crosscheck.compare(figure, "A to Y, rise", second + sign * bound * (1 + 1e-6), second,
                               crosscheck.TOLERANCES[figure])
    assert not found["passed"]
    assert found["difference"] == pytest.approx(sign * bound * (1 + 1e-6))


@pytest.mark.parametrize("sign", [1, -1])
def test_energy_floor_holds_near_zero(sign):
    tolerance = crosscheck.TOLERANCES["energy"]
    second = -3e-15  # a falling output can return charge to the supply
    assert tolerance.relative * abs(second) < tolerance.floor
    inside = crosscheck.compare("energy", "A to Y, fall", second + sign * tolerance.floor * (1 - 1e-6), second,
                                tolerance)
    past = crosscheck.compare("energy", "A to Y, fall", second + sign * tolerance.floor * (1 + 1e-6), second,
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

def test_edge_energy_takes_off_leakage_and_the_load_on_a_rising_output():
    volts = {"VPWR": 1.8, "VPB": 1.8}
    charges = {"VPWR": -60e-15, "VPB": -1e-16}  # ngspice gives supply current into its plus node
    tails = {"VPWR": -10e-12, "VPB": 0.0}
    window, load = 4e-9, 20e-15
    supplied = 1.8 * 60e-15 + 1.8 * 1e-16
    leaked = 1.8 * 10e-12 * window
    rising = crosscheck.edge_energy(charges, tails, volts, window, load, 1.8, True)
    falling = crosscheck.edge_energy(charges, tails, volts, window, load, 1.8, False)
    assert falling == pytest.approx(supplied - leaked)
    assert rising == pytest.approx(supplied - leaked - load * 1.8 ** 2)


def test_state_power_sums_the_supplies():
    assert crosscheck.state_power({"VPWR": -1e-12, "VPB": -2e-12}, {"VPWR": 1.8, "VPB": 1.8}) == pytest.approx(
        5.4e-12)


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


def test_missing_liberty_file_fails(tmp_path, record):
    put_in_build(tmp_path, record)
    with pytest.raises(crosscheck.CrosscheckError, match="no Liberty file"):
        crosscheck.cell("hd", CORNER, "inv_8", tmp_path, "test run")


def test_command_reports_a_check_that_cannot_run_with_status_2(tmp_path, capsys):
    assert crosscheck.cli(["hd"], CORNER, ["inv_8"], tmp_path, "test run") == 2
    assert "cannot run" in capsys.readouterr().out


# STEP RUNS

@pytest.mark.spice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_step_runs_of_hd_inv_8(tmp_path):
    header = kit.read_header("hd", CORNER)
    spec = cells.read_cell("inv_8")
    setup = crosscheck.CellSetup("hd", CORNER, "inv_8", tmp_path, header, spec,
                                 sample.bench("hd", CORNER, spec, header), None, None, None)
    lines, names = crosscheck.step_deck(setup)
    figures = crosscheck.step_figures(setup, crosscheck.run_deck(tmp_path / "step", lines, names))
    pull_up, pull_down = figures[(0, 0, "rise")], figures[(0, 0, "fall")]
    assert 1.5 < pull_up["r_eq"] / pull_down["r_eq"] < 3.0
    for found in (pull_up, pull_down):
        assert 200.0 < found["r_eq"] < 5000.0
        assert 1e-15 < found["c_int"] < 50e-15


def test_deck_without_ngspice_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(crosscheck.CrosscheckError, match="ngspice did not start"):
        crosscheck.run_deck(tmp_path / "deck", ["* empty", ".end"], ["d0"])


@pytest.mark.spice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_that_ngspice_rejects_fails(tmp_path):
    lines = ["* unknown subcircuit", "X1 a 0 nokit_cell", "V1 a 0 1", ".control", "op", "quit", ".endc", ".end"]
    with pytest.raises(crosscheck.CrosscheckError, match=r"failed \(status"):
        crosscheck.run_deck(tmp_path / "deck", lines, ["d0"])


def test_no_cell_cannot_run(tmp_path):
    assert crosscheck.cli(["hd"], CORNER, [], tmp_path, "test run") == 2
