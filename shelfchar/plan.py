import math

LEAST_DELAY_AXIS = 9
LEAST_ENERGY_AXIS = 5


class PlanError(ValueError):
    pass


def _axis(values, name):
    try:
        axis = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise PlanError(f"{name}: index does not parse ({error})") from None
    if len(axis) < 2:
        raise PlanError(f"{name}: index needs at least two values, got {len(axis)}")
    if not all(math.isfinite(value) and value > 0 for value in axis):
        raise PlanError(f"{name}: index values must be finite and positive: {axis}")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise PlanError(f"{name}: index must rise strictly: {axis}")
    return axis


def insert_midpoints(values, name="index"):
    axis = _axis(values, name)
    grid = []
    for earlier, later in zip(axis, axis[1:]):
        grid += [earlier, math.sqrt(earlier * later)]
    return grid + [axis[-1]]


def delay_grid(kit_slews, kit_loads):
    """Kit index with the geometric mean inserted in every interval (7 by 7 gives 13 by 13)."""
    return insert_midpoints(kit_slews, "slew"), insert_midpoints(kit_loads, "load")


# DELAY AND TRANSITION DESIGN

def _delay_levels(count, name):
    if count < LEAST_DELAY_AXIS:
        raise PlanError(f"{name}: the delay design needs at least {LEAST_DELAY_AXIS} levels, got {count}")
    last = count - 1
    middle = last // 2
    lower = count // 4
    return last, middle, lower, last - lower


def base_fit_points(n_slews, n_loads):
    """Corners, edge midpoints, centre and three interior points (12 runs)."""
    slew_last, slew_middle, slew_lower, slew_upper = _delay_levels(n_slews, "slews")
    load_last, load_middle, load_lower, load_upper = _delay_levels(n_loads, "loads")
    points = [
        (0, 0), (0, load_last), (slew_last, 0), (slew_last, load_last),
        (0, load_middle), (slew_middle, 0), (slew_last, load_middle), (slew_middle, load_last),
        (slew_middle, load_middle),
        (slew_lower, load_lower), (slew_upper, load_lower), (slew_upper, load_upper),
    ]
    return _distinct(points, n_slews, n_loads)


def check_points(n_slews, n_loads):
    """Simulated for validation only, never fitted."""
    slew_last, slew_middle, slew_lower, slew_upper = _delay_levels(n_slews, "slews")
    load_last, load_middle, load_lower, load_upper = _delay_levels(n_loads, "loads")
    points = [
        (1, load_last - 1), (slew_last - 1, 1), (slew_last - 1, load_last - 1),
        (slew_lower, load_upper), (slew_middle + 1, load_middle - 1), (slew_last, load_upper),
    ]
    return _disjoint(_distinct(points, n_slews, n_loads), base_fit_points(n_slews, n_loads))


def fit_points(n_slews, n_loads):
    """Simulated for the fit: the base points grown to the 5 by 5 lattice of their levels.

    The lattice holds two of the check points on the default grid, and they stay
    check points, so the default design has 23 points.
    """
    base = base_fit_points(n_slews, n_loads)
    checks = set(check_points(n_slews, n_loads))
    slew_levels = sorted({i for i, _ in base})
    load_levels = sorted({j for _, j in base})
    lattice = [(i, j) for i in slew_levels for j in load_levels if (i, j) not in base and (i, j) not in checks]
    return _disjoint(_distinct(base + lattice, n_slews, n_loads), checks)


# ENERGY DESIGN

def _energy_levels(count, name):
    if count < LEAST_ENERGY_AXIS:
        raise PlanError(f"{name}: the energy design needs at least {LEAST_ENERGY_AXIS} levels, got {count}")
    last = count - 1
    return last, last // 2


def energy_fit_points(n_slews, n_loads):
    """Corners, edge midpoints and centre of the kit index.

    On the default grid these sit on even indices of the delay grid, where the
    delay fit points already give the energy, so they cost no extra run.
    """
    slew_last, slew_middle = _energy_levels(n_slews, "slews")
    load_last, load_middle = _energy_levels(n_loads, "loads")
    points = [
        (0, 0), (0, load_last), (slew_last, 0), (slew_last, load_last),
        (0, load_middle), (slew_middle, 0), (slew_last, load_middle), (slew_middle, load_last),
        (slew_middle, load_middle),
    ]
    return _distinct(points, n_slews, n_loads)


def energy_check_points(n_slews, n_loads):
    slew_last, slew_middle = _energy_levels(n_slews, "slews")
    load_last, load_middle = _energy_levels(n_loads, "loads")
    points = [
        (1, load_last - 1), (slew_last - 1, 1), (slew_last - 1, load_last - 1),
        (slew_middle - 1, load_middle - 1),
    ]
    return _disjoint(_distinct(points, n_slews, n_loads), energy_fit_points(n_slews, n_loads))


# GUARDS

def _distinct(points, n_slews, n_loads):
    for i, j in points:
        if not (0 <= i < n_slews and 0 <= j < n_loads):
            raise PlanError(f"point ({i}, {j}) lies outside a {n_slews} by {n_loads} grid")
    if len(set(points)) != len(points):
        raise PlanError(f"a {n_slews} by {n_loads} grid is too small for distinct design points: {points}")
    return points


def _disjoint(points, others):
    shared = sorted(set(points) & set(others))
    if shared:
        raise PlanError(f"points {shared} are both fit and check points")
    return points
