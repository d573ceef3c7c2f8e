import pytest

from shelfchar import kitref, merge
from shelfchar.liberty import LibertyError

ARC = kitref.Arc("Y", "A", "combinational", None)


def result(cell, errors):
    """A cell whose points sit at the given relative errors against a kit value of 100 ps."""
    points = [kitref.Point(cell, ARC, "cell_rise", number, 0, 1e-11, 1e-15, (100 + 100 * error) * 1e-12, 100e-12)
              for number, error in enumerate(errors)]
    return kitref.CellResult(cell, points)


def test_library_within_the_bound_keeps_every_cell():
    kept, left = merge.within_kit_median({"a": result("a", [0.1, 0.2, 0.3]), "b": result("b", [0.2, 0.24, 0.1])})
    assert kept == ["a", "b"] and left == {}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_cell_with_the_largest_median_leaves_first(order):
    cells = {"slow": result("slow", [0.40, 0.42, 0.44]), "fast": result("fast", [0.10, 0.12, 0.30])}
    kept, left = merge.within_kit_median({name: cells[name] for name in order})
    assert kept == ["fast"]
    assert set(left) == {"slow"}
    assert left["slow"]["median"] == pytest.approx(0.42)
    assert left["slow"]["library_median"] == pytest.approx(0.35)


@pytest.mark.parametrize("median, kept", [(0.2501, []), (0.2499, ["a"])])
def test_just_past_the_bound(median, kept):
    assert merge.within_kit_median({"a": result("a", [median])})[0] == kept


def test_negative_errors_count_by_size():
    kept, left = merge.within_kit_median({"a": result("a", [-0.3, -0.3, 0.0])})
    assert kept == [] and left["a"]["median"] == pytest.approx(0.3)


def test_nothing_compared_fails():
    empty = kitref.CellResult("a", [kitref.Point("a", ARC, "cell_rise", 0, 0, 1e-11, 1e-15, 1e-12, 0.5e-12)])
    with pytest.raises(LibertyError):
        merge.within_kit_median({"a": empty})
    with pytest.raises(LibertyError):
        merge.within_kit_median({})
