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
