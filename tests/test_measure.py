import numpy as np
import pytest

from shelfchar import measure

TIME = [0.0, 1.0, 2.0, 3.0]
TRIANGLE = [0.0, 2.0, 0.0, 2.0]


# CROSSINGS

def test_rising_and_falling_crossings():
    assert measure.crossings(TIME, TRIANGLE, 1.0, 1) == pytest.approx([0.5, 2.5])
    assert measure.crossings(TIME, TRIANGLE, 1.0, -1) == pytest.approx([1.5])
    assert measure.crossings(TIME, [3.0, 2.0, 1.0, 0.0], 1.5, -1) == pytest.approx([1.5])
    assert measure.crossings(TIME, [3.0, 2.0, 1.0, 0.0], 1.5, 1).size == 0


def test_level_exactly_at_a_sample_counts_once():
    assert list(measure.crossings(TIME, [0.0, 1.0, 2.0, 3.0], 1.0, 1)) == [1.0]
    assert list(measure.crossings(TIME, [3.0, 2.0, 1.0, 0.0], 1.0, -1)) == [2.0]


def test_crossings_need_equal_shapes():
    with pytest.raises(measure.MeasureError):
        measure.crossings(TIME, TRIANGLE[:3], 1.0, 1)
    with pytest.raises(measure.MeasureError):
        measure.crossings(TIME[:3], TRIANGLE, 1.0, 1)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [0.0], 1.0, 1)


def test_first_crossing_in_window():
    assert measure.crossing(TIME, TRIANGLE, 1.0, 1, 0.0, 3.0, "Y") == pytest.approx(0.5)
    assert measure.crossing(TIME, TRIANGLE, 1.0, 1, 0.5, 3.0, "Y") == pytest.approx(0.5)
    assert measure.crossing(TIME, TRIANGLE, 1.0, 1, 0.5 + 1e-12, 3.0, "Y") == pytest.approx(2.5)
    assert measure.crossing(TIME, TRIANGLE, 1.0, -1, 0.0, 3.0, "Y") == pytest.approx(1.5)


def test_no_crossing_in_window_is_an_error():
    with pytest.raises(measure.MeasureError, match="Y never crosses 1 V rising"):
        measure.crossing(TIME, TRIANGLE, 1.0, 1, 0.6, 2.4, "Y")
    with pytest.raises(measure.MeasureError, match="falling"):
        measure.crossing(TIME, TRIANGLE, 1.0, -1, 1.6, 3.0, "Y")
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, TRIANGLE, 2.5, 1, 0.0, 3.0, "Y")


# INTEGRAL

def test_integral_of_a_trapezoid():
    values = [0.0, 2.0, 2.0, 0.0]
    assert measure.integral(TIME, values, 0.0, 3.0) == pytest.approx(4.0)
    assert measure.integral(TIME, values, 0.5, 2.5) == pytest.approx(3.5)
    assert measure.integral(TIME, values, 1.2, 1.7) == pytest.approx(1.0)
    assert measure.mean_over(TIME, values, 1.0, 2.0) == pytest.approx(2.0)


def test_integral_window_at_the_limits():
    values = [0.0, 2.0, 2.0, 0.0]
    assert measure.integral(TIME, values, -1e-10, 3.0 + 1e-10) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, values, 0.0, 3.0 + 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, values, -1e-6, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, values, 4.0, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, values, 2.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, values, 2.0, 1.0)


def test_integral_of_unequal_shapes_raises():
    with pytest.raises((measure.MeasureError, ValueError, IndexError)):
        measure.integral(TIME, [0.0, 2.0, 2.0], 0.0, 3.0)


# ONE EDGE

def edge_vectors(output_stop):
    """Ideal ramps on a 1 ps grid, A rising from 1 to 2 ns and Y falling from 1.5 ns to output_stop."""
    time = np.linspace(0.0, 5e-9, 5001)
    zero = np.zeros_like(time)
    return {
        "time": time,
        "a": np.interp(time, [1e-9, 2e-9], [0.0, 1.8]),
        "y": np.interp(time, [1.5e-9, output_stop], [1.8, 0.0]),
        "vsup_vpwr#branch": zero,
        "vin_a#branch": zero,
    }


def edge_request():
    thresholds = {}
    for edge in ("rise", "fall"):
        thresholds.update({f"input_threshold_pct_{edge}": 50.0, f"output_threshold_pct_{edge}": 50.0,
                           f"slew_lower_threshold_pct_{edge}": 20.0, f"slew_upper_threshold_pct_{edge}": 80.0})
    return {"type": "arc", "pin": "A", "output": "Y", "vdd": 1.8, "thresholds": thresholds, "slew_derate": 0.75,
            "load": 1e-15, "supplies": ["VPWR"],
            "edges": [{"input": "rise", "output": "fall", "start": 0.0, "stop": 5e-9}]}


def test_edge_of_ideal_ramps():
    [figures] = measure.measure(edge_vectors(2.5e-9), edge_request(), "ramp")
    assert figures["delay"] == pytest.approx(0.5e-9, rel=1e-9)
    assert figures["transition"] == pytest.approx(0.6e-9 / 0.75, rel=1e-9)
    assert figures["energy"] == 0.0
    assert figures["input_charge"] == 0.0


def test_edge_that_has_not_settled_is_an_error():
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.measure(edge_vectors(5.1e-9), edge_request(), "ramp")


def test_unknown_measurement_is_an_error():
    with pytest.raises(measure.MeasureError, match="unknown measurement"):
        measure.measure({}, {"type": "noise"}, "sample")


def test_window_errors_are_the_ones_a_longer_window_can_cure():
    with pytest.raises(measure.WindowError, match="not settled"):
        measure.measure(edge_vectors(5.1e-9), edge_request(), "ramp")
    request = edge_request()
    request["edges"][0]["stop"] = 1.9e-9
    with pytest.raises(measure.WindowError, match="never crosses"):
        measure.measure(edge_vectors(2.5e-9), request, "ramp")
    # an input that never moves is no window problem
    request = edge_request()
    request["edges"][0]["input"] = "fall"
    with pytest.raises(measure.MeasureError) as error:
        measure.measure(edge_vectors(2.5e-9), request, "ramp")
    assert not isinstance(error.value, measure.WindowError)


# SETTLING

@pytest.mark.parametrize("band, expected", [(0.1, 2.0), (0.35, 1.0), (2.5, 0.0)])
def test_settle_time(band, expected):
    wave = [0.0, 1.5, 1.75, 1.8]
    assert measure.settle_time(TIME, wave, 1.8, band, 0.0, 3.0) == pytest.approx(expected)


def test_settle_time_counts_the_last_excursion():
    # back out of the band after entering it: the later excursion counts, whichever comes first
    assert measure.settle_time([0, 1, 2, 3, 4], [0.0, 1.8, 1.0, 1.8, 1.8], 1.8, 0.1, 0.0, 4.0) == pytest.approx(3.0)
    assert measure.settle_time([0, 1, 2, 3, 4], [1.0, 1.8, 1.8, 0.0, 1.8], 1.8, 0.1, 0.0, 4.0) == pytest.approx(4.0)


# ENERGY

def supply_vectors(current, output):
    time = np.linspace(0.0, 5e-9, 5001)
    return {"time": time, "a": np.interp(time, [1e-9, 1.1e-9], [0.0, 1.8]),
            "y": np.interp(time, [1.05e-9, 2e-9], output), "vsup_vpwr#branch": np.full_like(time, -current),
            "vin_a#branch": np.zeros_like(time)}


def test_rising_output_energy_takes_off_the_charge_the_load_received():
    request = edge_request()
    request["edges"][0]["output"] = "rise"
    request["load"] = 10e-15
    # a constant 1 uA for 5 ns is 9 fJ from the supply; the load rose 1.8 V, so 32.4 fJ went into it
    [figures] = measure.measure(supply_vectors(1e-6, [0.0, 1.8]), request, "ramp")
    assert figures["energy"] == pytest.approx(1e-6 * 1.8 * 5e-9 - 10e-15 * 1.8 * 1.8, rel=1e-6)
    # a falling output gives the supply nothing back
    [figures] = measure.measure(supply_vectors(1e-6, [1.8, 0.0]), edge_request() | {"load": 10e-15}, "ramp")
    assert figures["energy"] == pytest.approx(1e-6 * 1.8 * 5e-9, rel=1e-6)


def still_request(levels):
    return {"type": "still", "pin": "A", "vdd": 1.8, "supplies": ["VPWR"], "levels": levels,
            "thresholds": {"output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 40.0},
            "edges": [{"input": "rise", "start": 0.0, "stop": 2.5e-9}, {"input": "fall", "start": 2.5e-9, "stop": 5e-9}]}


def pulse_vectors(level, peak, end):
    """The output leaves its level by peak volts at 1.5 ns and is end volts from it at 2.5 ns and after."""
    vectors = supply_vectors(1e-6, [0.0, 0.0])
    sign = -1 if level else 1
    rail = 1.8 * level
    vectors["y"] = rail + sign * np.interp(vectors["time"], [1e-9, 1.5e-9, 2.4e-9], [0.0, peak, end])
    return vectors


# a high output meets the fall threshold (40 %) 1.08 V below it, a low one the rise threshold (50 %) 0.9 V above
@pytest.mark.parametrize("level, peak, end, passes", [
    (1, 1.07, 0.0, True), (1, 1.09, 0.0, False), (0, 0.89, 0.0, True), (0, 0.91, 0.0, False),
    (1, 0.5, 0.17, True), (1, 0.5, 0.19, False), (0, 0.5, 0.17, True), (0, 0.5, 0.19, False),
])
def test_pin_edge_must_leave_the_output_still(level, peak, end, passes):
    vectors = pulse_vectors(level, peak, end)
    if passes:
        rise, fall = measure.measure(vectors, still_request({"Y": level}), "pin")
        assert rise["energy"] == pytest.approx(1e-6 * 1.8 * 2.5e-9, rel=1e-6)
        assert (rise["input"], fall["input"]) == ("rise", "fall")
    else:
        with pytest.raises(measure.MeasureError, match="does not leave it still"):
            measure.measure(vectors, still_request({"Y": level}), "pin")
    with pytest.raises(measure.MeasureError, match=f"stored level {1 - level}"):
        measure.measure(vectors, still_request({"Y": 1 - level}), "pin")


def test_pin_edge_without_a_time_step_in_its_window_fails():
    request = still_request({"Y": 1})
    request["edges"][1] = {"input": "fall", "start": 6e-9, "stop": 7e-9}
    with pytest.raises(measure.MeasureError, match="no time step"):
        measure.measure(supply_vectors(1e-6, [1.8, 1.8]), request, "pin")


def hold_request(level):
    return {"type": "hold", "vdd": 1.8, "levels": {"Y": level}, "nodes": ["a"], "stop": 5e-9}


def test_held_state_gives_its_node_voltages_and_keeps_its_level():
    vectors = supply_vectors(2e-12, [1.8, 1.8])
    assert measure.measure(vectors, hold_request(1), "hold")["nodes"] == {"a": pytest.approx(1.8), "y": pytest.approx(1.8)}
    with pytest.raises(measure.MeasureError, match="not at its stored level"):
        measure.measure(vectors, hold_request(0), "hold")


def points_request(levels):
    return {"type": "operating_points", "vdd": 1.8, "supplies": {"VPWR": 1.8, "VPB": 1.8},
            "states": [{"when": "A", "levels": {"Y": levels[0]}}, {"when": "!A", "levels": {"Y": levels[1]}}]}


def points_vectors():
    return {"v.x0.vsup_vpwr#branch": np.array([-10e-12]), "v.x0.vsup_vpb#branch": np.array([-1e-12]),
            "x0.y": np.array([0.01]), "v.x1.vsup_vpwr#branch": np.array([-3e-12]),
            "v.x1.vsup_vpb#branch": np.array([0.0]), "x1.y": np.array([1.79])}


def test_operating_points_give_each_state_its_power():
    first, second = measure.measure(points_vectors(), points_request((0, 1)), "leakage")
    assert (first["when"], second["when"]) == ("A", "!A")
    assert first["power"] == pytest.approx(1.8 * 11e-12) and second["power"] == pytest.approx(1.8 * 3e-12)


def test_operating_point_that_loses_its_state_fails():
    with pytest.raises(measure.MeasureError, match="lost its stored level"):
        measure.measure(points_vectors(), points_request((1, 1)), "leakage")
    vectors = points_vectors()
    del vectors["v.x1.vsup_vpb#branch"]
    with pytest.raises(measure.MeasureError, match="no operating point current"):
        measure.measure(vectors, points_request((0, 1)), "leakage")


def held_points_request(levels):
    return {"type": "held_points", "vdd": 1.8,
            "states": [{"name": f"held long {number}", "levels": {"Q": level}, "nodes": ["q", "xdut.a_1"]}
                       for number, level in enumerate(levels)]}


def held_points_vectors():
    return {"x0.q": np.array([0.002]), "x0.xdut.a_1": np.array([-0.15]), "x1.q": np.array([1.797]),
            "x1.xdut.a_1": np.array([0.81])}


def test_held_points_give_every_node_of_each_state():
    first, second = measure.measure(held_points_vectors(), held_points_request((0, 1)), "held")["states"]
    assert first == {"name": "held long 0", "nodes": {"q": pytest.approx(0.002), "xdut.a_1": pytest.approx(-0.15)}}
    assert second["nodes"]["xdut.a_1"] == pytest.approx(0.81)


def test_held_point_that_loses_its_state_or_a_node_fails():
    with pytest.raises(measure.MeasureError, match="lost its stored level"):
        measure.measure(held_points_vectors(), held_points_request((1, 1)), "held")
    vectors = held_points_vectors()
    del vectors["x1.xdut.a_1"]
    with pytest.raises(measure.MeasureError, match="no operating point voltage for xdut.a_1"):
        measure.measure(vectors, held_points_request((0, 1)), "held")


# AN EDGE THAT NEVER CAME

def still_vectors(start, moved):
    """A rising from 1 to 2 ns, a constant supply current, and Y leaving its rail start by moved volts at 3 ns."""
    time = np.linspace(0.0, 5e-9, 5001)
    toward = 1.0 if start == 0.0 else -1.0
    return {"time": time, "a": np.interp(time, [1e-9, 2e-9], [0.0, 1.8]),
            "y": np.interp(time, [3e-9, 3.5e-9], [start, start + toward * moved]),
            "vsup_vpwr#branch": np.full_like(time, -1e-6), "vin_a#branch": np.zeros_like(time)}


def step_of(output):
    return {"input": "rise", "output": output, "start": 0.0, "stop": 5e-9}


@pytest.mark.parametrize("output, rail", [("fall", 1.8), ("rise", 0.0)])
@pytest.mark.parametrize("moved", [0.0, 0.17])
def test_output_that_stays_at_its_rail_never_came(output, rail, moved):
    vectors, request = still_vectors(rail, moved), edge_request() | {"edges": [step_of(output)]}
    figures = measure.edge(vectors, request, step_of(output), "ramp")
    assert figures["never"] is True and figures["delay"] is None and figures["transition"] is None
    assert (figures["input"], figures["output"], figures["settle"]) == ("rise", output, 0.0)
    assert figures["energy"] == pytest.approx(1e-6 * 1.8 * 5e-9, rel=1e-6)
    assert measure.measure(vectors, request, "ramp") == [figures]


@pytest.mark.parametrize("output, rail", [("fall", 1.8), ("rise", 0.0)])
@pytest.mark.parametrize("moved", [0.19, 0.8])
def test_output_that_began_its_edge_and_did_not_cross_is_a_window_too_short(output, rail, moved):
    with pytest.raises(measure.WindowError, match="never crosses"):
        measure.edge(still_vectors(rail, moved), edge_request(), step_of(output), "ramp")


@pytest.mark.parametrize("output, rail", [("fall", 1.8), ("rise", 0.0)])
def test_output_that_moved_before_the_input_crossing_only_still_never_came(output, rail):
    vectors = still_vectors(rail, 0.0)
    away = 0.5 if rail == 0.0 else 1.3
    vectors["y"] = np.interp(vectors["time"], [0.5e-9, 0.8e-9, 1.1e-9], [rail, away, rail])
    assert measure.edge(vectors, edge_request(), step_of(output), "ramp")["never"] is True
    # the same excursion after the input crossing is an edge that began
    vectors["y"] = np.interp(vectors["time"], [1.6e-9, 1.8e-9, 2.1e-9], [rail, away, rail])
    with pytest.raises(measure.WindowError):
        measure.edge(vectors, edge_request(), step_of(output), "ramp")


def test_input_that_never_crosses_is_no_absent_edge():
    vectors = still_vectors(1.8, 0.0)
    vectors["a"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="input A never crosses") as error:
        measure.edge(vectors, edge_request(), step_of("fall"), "ramp")
    assert not isinstance(error.value, measure.WindowError)
