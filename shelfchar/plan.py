import math

import numpy as np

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


LATTICE = {"combinational": 7, "rising_edge": 5, "falling_edge": 5, "clear": 7, "preset": 7}  # levels per axis


def fit_points(n_slews, n_loads, levels=5):
    """Simulated for the fit: the base points grown to a lattice of evenly spaced levels.

    The 5 by 5 lattice holds the base design and two of the check points on the
    default grid, which stay check points, so it has 23 points. The 7 by 7
    lattice (every other level of the default grid) holds no check point.
    """
    base = base_fit_points(n_slews, n_loads)
    checks = set(check_points(n_slews, n_loads))
    if levels == 5:
        slew_levels = sorted({i for i, _ in base})
        load_levels = sorted({j for _, j in base})
    else:
        slew_levels, load_levels = _levels(n_slews, levels, "slews"), _levels(n_loads, levels, "loads")
    lattice = [(i, j) for i in slew_levels for j in load_levels if (i, j) not in base and (i, j) not in checks]
    points = [point for point in base if levels == 5 or (point[0] in slew_levels and point[1] in load_levels)]
    return _disjoint(_distinct(points + lattice, n_slews, n_loads), checks)


def _levels(count, levels, name):
    if not 2 <= levels <= count:
        raise PlanError(f"{name}: a lattice of {levels} levels does not fit {count} points")
    found = sorted({round(position) for position in np.linspace(0, count - 1, levels)})
    if len(found) != levels:
        raise PlanError(f"{name}: {levels} distinct levels do not fit {count} points")
    return found


# ENERGY DESIGN

def _energy_levels(count, name):
    if count < LEAST_ENERGY_AXIS:
        raise PlanError(f"{name}: the energy design needs at least {LEAST_ENERGY_AXIS} levels, got {count}")
    last = count - 1
    return last, last // 2


def energy_fit_points(n_slews, n_loads, dense=False):
    """Corners, edge midpoints and centre of the kit index, or every point but the check points when dense.

    On the default grid these sit on even indices of the delay grid, where the
    delay fit points already give the energy, so they cost no extra run. An
    arc on the 7 by 7 delay lattice has every such point simulated, so its
    energy is fitted on all of them.
    """
    if dense:
        checks = set(energy_check_points(n_slews, n_loads))
        return [(i, j) for i in range(n_slews) for j in range(n_loads) if (i, j) not in checks]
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
    slew_last, slew_middle = _energy_levels(n_slews, "slews")
    load_last, load_middle = _energy_levels(n_loads, "loads")
    sparse = [(0, 0), (0, load_last), (slew_last, 0), (slew_last, load_last), (0, load_middle), (slew_middle, 0),
              (slew_last, load_middle), (slew_middle, load_last), (slew_middle, load_middle)]
    return _disjoint(_distinct(points, n_slews, n_loads), sparse)


# INPUT PIN ENERGY DESIGN

def pin_fit_points(n_slews):
    """Both ends, the middle (where pin capacitance is read) and one interior level of a 7-point index."""
    last, middle = _energy_levels(n_slews, "slews")
    return _distinct_axis([0, middle - 1, middle, last], n_slews)


def pin_check_points(n_slews):
    last, middle = _energy_levels(n_slews, "slews")
    points = _distinct_axis([1, last - 1], n_slews)
    shared = sorted(set(points) & set(pin_fit_points(n_slews)))
    if shared:
        raise PlanError(f"slews {shared} are both fit and check points")
    return points


def _distinct_axis(points, count):
    if any(not 0 <= point < count for point in points) or len(set(points)) != len(points):
        raise PlanError(f"a {count}-point index is too small for distinct design points: {points}")
    return points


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


# CONSTRAINT DESIGN
# The form study's designs live on the 5 by 5 base index (the kit's three transitions and a log midpoint in each
# interval), indexed by (related pin transition, constrained pin transition). The written two-axis index is the
# base with levels inserted where the study of points between index points needs them, and every point of it is
# bisected.
CONSTRAINT_SIZE = 5
CONSTRAINT_DESIGNS = {
    "kit_levels": ((0, 0), (0, 4), (4, 0), (4, 4), (2, 2), (0, 2), (2, 0), (4, 2), (2, 4)),
    "kit_levels_and_edges": ((0, 0), (0, 4), (4, 0), (4, 4), (2, 2), (0, 2), (2, 0), (4, 2), (2, 4),
                             (1, 0), (0, 1), (3, 4), (4, 3)),
    "kit_levels_and_lines": ((0, 0), (1, 0), (2, 0), (3, 0), (4, 0), (0, 1), (0, 2), (0, 3), (0, 4),
                             (2, 2), (2, 4), (4, 2), (4, 4), (4, 1), (1, 4)),
}
CONSTRAINT_DESIGN = "kit_levels_and_lines"  # the form study's smallest design within 3 ps at grid points
LEVEL_TOLERANCE = 0.005  # an inserted level given in ps must be this close to a log midpoint
WRITTEN_TOLERANCE = 1e-4  # an index as a file holds it, at five significant digits


def constraint_check_points(size=CONSTRAINT_SIZE):
    """Interior points of the base index that no form design of the study holds."""
    if size != CONSTRAINT_SIZE:
        raise PlanError(f"the base constraint index is {CONSTRAINT_SIZE} by {CONSTRAINT_SIZE}, not {size}")
    return [(1, 1), (1, 3), (3, 1), (3, 3)]


def constraint_fit_points(design=None, size=CONSTRAINT_SIZE):
    points = list(CONSTRAINT_DESIGNS[design or CONSTRAINT_DESIGN])
    _distinct(points, size, size)
    return _disjoint(points, constraint_check_points(size))


def constraint_axis(kit_transitions, inserted=(), name="constraint"):
    """The base index of one axis with each inserted level.

    Each inserted value (seconds) must be the log midpoint of two neighbouring levels of the base or of other
    inserted levels, within LEVEL_TOLERANCE, and is placed exactly there, so an index is fixed by the kit's
    transitions and the set of values.
    """
    axis = insert_midpoints(kit_transitions, name)
    waiting = []
    for value in inserted:
        try:
            waiting.append(float(value))
        except (TypeError, ValueError):
            raise PlanError(f"{name}: inserted level {value!r} is not a number") from None
    if len({round(value * 1e15) for value in waiting}) != len(waiting):
        raise PlanError(f"{name}: an inserted level is given twice")
    while waiting:
        placed = []
        for value in waiting:
            found = [math.sqrt(low * high) for low, high in zip(axis, axis[1:])
                     if abs(math.sqrt(low * high) - value) <= LEVEL_TOLERANCE * value]
            if found:
                axis = sorted(axis + found[:1])
                placed.append(value)
        if not placed:
            raise PlanError(f"{name}: inserted level {waiting[0] * 1e12:.4g} ps is no log midpoint of two "
                            f"neighbouring levels of {', '.join(f'{level * 1e12:.4g}' for level in axis)} ps")
        waiting = [value for value in waiting if value not in placed]
    return axis


def carry_levels(levels, given_for, kit_transitions, name="constraint"):
    """Inserted levels (seconds) given for one kit's transitions, carried to another kit's.

    Each level keeps its log position within its interval of the base index (the kit's transitions with their log
    midpoints), so a log midpoint of two neighbours stays one and the index keeps its shape.
    """
    source = insert_midpoints(given_for, f"{name} levels given for")
    target = insert_midpoints(kit_transitions, name)
    if len(source) != len(target):
        raise PlanError(f"{name}: levels given for {len(given_for)} kit transitions cannot be carried to "
                        f"{len(kit_transitions)}")
    carried = []
    for value in levels:
        value = float(value)
        found = [number for number, (low, high) in enumerate(zip(source, source[1:])) if low < value < high]
        if not found:
            raise PlanError(f"{name}: inserted level {value * 1e12:.4g} ps lies on no interval of "
                            f"{', '.join(f'{level * 1e12:.4g}' for level in source)} ps")
        number = found[0]
        share = math.log(value / source[number]) / math.log(source[number + 1] / source[number])
        carried.append(target[number] * (target[number + 1] / target[number]) ** share)
    return carried


def level_depths(axis, kit_transitions):
    """How many log midpoints deep each level of an index lies below the kit's transitions (which are 0)."""
    axis = _axis(axis, "constraint index")
    depths = {}
    for value in _axis(kit_transitions, "kit transition"):
        depths[_position(axis, value, "kit transition", "constraint index")] = 0
    if 0 not in depths or len(axis) - 1 not in depths:
        raise PlanError("the constraint index must start and end on the kit's transitions")
    depth = 0
    while len(depths) < len(axis):
        depth += 1
        known = sorted(depths)
        found = {}
        for low, high in zip(known, known[1:]):
            for position in range(low + 1, high):
                middle = math.sqrt(axis[low] * axis[high])
                if abs(axis[position] - middle) <= 1e-6 * middle:
                    found[position] = depth
        if not found:
            raise PlanError("the constraint index holds a level that is no nested log midpoint of the kit's "
                            "transitions")
        depths.update(found)
    return [depths[position] for position in range(len(axis))]


def constraint_order(related, constrained, kit_related, kit_constrained):
    """Every (i, j) point of a two-axis index, coarse to fine: the kit's levels first, then each depth of log
    midpoints, so that every later point lies inside a rectangle of earlier ones."""
    rows, columns = level_depths(related, kit_related), level_depths(constrained, kit_constrained)
    points = [(i, j) for i in range(len(rows)) for j in range(len(columns))]
    return sorted(points, key=lambda point: (max(rows[point[0]], columns[point[1]]),
                                             rows[point[0]] + columns[point[1]], point))


def log_middle(axis, low):
    return math.sqrt(axis[low] * axis[low + 1])


def constraint_between_points(related, constrained, kit_related, kit_constrained):
    """Held-out points between index points in both axes: the log middle of the interval that ends at the kit's
    second transition on each axis, where the tables bend, and of the last interval on each axis."""
    related, constrained = _axis(related, "related index"), _axis(constrained, "constrained index")
    bend = []
    for axis, kit in ((related, kit_related), (constrained, kit_constrained)):
        position = _position(axis, _axis(kit, "kit transition")[1], "kit transition", "constraint index")
        if position == 0:
            raise PlanError("the constraint index has no interval below the kit's second transition")
        bend.append(log_middle(axis, position - 1))
    last = (log_middle(related, len(related) - 2), log_middle(constrained, len(constrained) - 2))
    if tuple(bend) == last:
        raise PlanError("the bend and the last interval of the constraint index are one interval")
    return [tuple(bend), last]


def constraint_held_out(related, constrained, kit_related, kit_constrained):
    """Every point of a two-axis table that the validation bisects, as (related, constrained, on the index): the
    four index points where the log midpoints of the kit's intervals meet, which the characterisation bisects as
    well, then the two held out by constraint_between_points."""
    related, constrained = _axis(related, "related index"), _axis(constrained, "constrained index")
    rows = [related[_position(related, value, "related transition", "table's index", WRITTEN_TOLERANCE)]
            for value in insert_midpoints(kit_related, "kit transition")][1::2]
    columns = [constrained[_position(constrained, value, "constrained transition", "table's index", WRITTEN_TOLERANCE)]
               for value in insert_midpoints(kit_constrained, "kit transition")][1::2]
    points = [(x, y, True) for x in rows for y in columns]
    return points + [(x, y, False) for x, y in constraint_between_points(related, constrained, kit_related,
                                                                          kit_constrained)]


def constraint_study_between(related, constrained):
    """Points between index points that the study bisects: on the diagonal, one in every interval of either
    axis (the interval's log middle, paired with the log middle of the other axis's interval that holds it),
    and in the two far corner cells."""
    related, constrained = _axis(related, "related index"), _axis(constrained, "constrained index")

    def interval(axis, value):
        for low in range(len(axis) - 1):
            if axis[low] <= value < axis[low + 1] or (low == len(axis) - 2 and value == axis[-1]):
                return low
        raise PlanError(f"{value * 1e12:.4g} ps lies outside the index")

    points = []
    for low in range(len(related) - 1):
        x = log_middle(related, low)
        points.append((x, log_middle(constrained, interval(constrained, x))))
    for low in range(len(constrained) - 1):
        y = log_middle(constrained, low)
        points.append((log_middle(related, interval(related, y)), y))
    points += [(log_middle(related, 0), log_middle(constrained, len(constrained) - 2)),
               (log_middle(related, len(related) - 2), log_middle(constrained, 0))]
    return sorted(set(points))


# PULSE WIDTH INDEX
# A pulse-width table is bisected at every point of its own index and read by linear interpolation, so its
# index is dense: the kit's transitions with geometric steps between them, an even number of steps per kit
# interval (which keeps the two-axis index's log midpoints on it) and no step above the grid spec's ratio.
def pulse_index(kit_transitions, step):
    axis = _axis(kit_transitions, "pulse transition")
    if not (math.isfinite(step) and step > 1):
        raise PlanError(f"pulse index step {step} must be a ratio above 1")
    index = []
    for low, high in zip(axis, axis[1:]):
        steps = max(2, math.ceil(math.log(high / low) / math.log(step) - 1e-9))
        steps += steps % 2
        index += [low * (high / low) ** (number / steps) for number in range(steps)]
    return index + [axis[-1]]


def pulse_order(index, kit_transitions):
    """Positions of a pulse index, the kit's transitions first and then coarse to fine, so that each later
    point lies between two earlier ones."""
    index = _axis(index, "pulse index")
    kit = [_position(index, value, "kit transition") for value in _axis(kit_transitions, "kit transition")]
    if kit[0] != 0 or kit[-1] != len(index) - 1:
        raise PlanError("the pulse index must start and end on the kit's transitions")
    order, gaps = list(kit), list(zip(kit, kit[1:]))
    while gaps:
        wider = []
        for low, high in gaps:
            if high - low > 1:
                middle = (low + high) // 2
                order.append(middle)
                wider += [(low, middle), (middle, high)]
        gaps = wider
    return order


def pulse_check_transitions(index, kit_transitions):
    """Held-out pulse-width transitions, on no index point: the log midpoints of the interval that ends at
    the kit's second transition, where the study's widths bend most, and of the last interval. Every kit
    transition must be a point of the index."""
    index = _axis(index, "pulse index")
    kit = _axis(kit_transitions, "kit transition")
    position = [_position(index, value, "kit transition") for value in kit][1]
    if position == 0 or len(index) < 3:
        raise PlanError("the pulse index has no interval below the kit's second transition apart from the last")
    return [math.sqrt(index[position - 1] * index[position]), math.sqrt(index[-2] * index[-1])]


def index_position(index, value, name, tolerance=1e-6):
    return _position(_axis(index, "index"), value, name, "table's index", tolerance)


def _position(index, value, name, what="pulse index", tolerance=1e-6):
    for position, point in enumerate(index):
        if abs(point - value) <= tolerance * value:
            return position
    raise PlanError(f"{name} {value:.6g} is not a point of the {what}")


# POINTS BETWEEN INDEX POINTS OF A DELAY OR TRANSITION TABLE
# OpenSTA reads a table between its index points by linear interpolation in both axes. A timing group's index
# gains the log midpoint of an interval wherever the fitted tables, read that way, miss the fit itself by more
# than INSERT_TARGET of the delay bound at BETWEEN_SHARES of an interval. The rest of the bound is left to the
# fit's own error.
BETWEEN_SHARES = (0.25, 0.5, 0.75)
INSERT_TARGET = 0.5
MOST_INSERTED = 4  # index points a timing group may gain on each axis


def read_between(index_1, index_2, values, points_1, points_2):
    """A two-axis table read at every pair of points_1 and points_2 by linear interpolation in both axes, which
    on a rectangular index is linear interpolation along one axis and then the other."""
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise PlanError(f"a table of shape {values.shape} does not fit an index of {len(index_1)} by {len(index_2)}")
    across = np.array([np.interp(points_1, index_1, values[:, column]) for column in range(len(index_2))]).T
    return np.array([np.interp(points_2, index_2, row) for row in across])


def between_axis(index):
    """The index with BETWEEN_SHARES of every interval added, and the interval each point judges (an index point
    the interval that starts at it, the last point the last interval)."""
    index = _axis(index, "index")
    points, intervals = [], []
    for number, (low, high) in enumerate(zip(index, index[1:])):
        points += [low] + [low + share * (high - low) for share in BETWEEN_SHARES]
        intervals += [number] * (1 + len(BETWEEN_SHARES))
    return np.array(points + [index[-1]]), np.array(intervals + [len(index) - 2])


def between_ratios(index_1, index_2, evaluate, ratio):
    """Worst share of the bound, in each interval pair, by which the tables of evaluate(points_1, points_2) read
    between index points miss evaluate itself there. evaluate gives a dict of tables over the mesh of its two
    point lists; ratio(read, value) gives the share of the bound."""
    fine_1, interval_1 = between_axis(index_1)
    fine_2, interval_2 = between_axis(index_2)
    on, fine = evaluate(list(index_1), list(index_2)), evaluate(list(fine_1), list(fine_2))
    if not on or set(on) != set(fine):
        raise PlanError("the tables to read between index points are missing or differ between calls")
    worst = np.zeros((len(index_1) - 1, len(index_2) - 1))
    for name in sorted(on):
        shares = np.asarray(ratio(read_between(index_1, index_2, on[name], fine_1, fine_2), np.asarray(fine[name])))
        if shares.shape != (len(fine_1), len(fine_2)) or not np.all(np.isfinite(shares)):
            raise PlanError(f"{name}: the shares of the bound between index points are not finite")
        np.maximum.at(worst, (interval_1[:, None], interval_2[None, :]), shares)
    return worst


def refine_index(index_1, index_2, evaluate, ratio, target=INSERT_TARGET, most=MOST_INSERTED):
    """The index of a timing group, with log midpoints inserted while its tables read between index points miss
    the fit by more than target of the bound (between_ratios), at most `most` a axis.

    Each round takes the interval pair of the worst share and inserts the log midpoint of its slew interval, of its
    load interval, or of both, whichever leaves the smallest worst share (ties to the fewer points, then the slew).
    A round that would not lower the worst share inserts nothing and ends the search: a jump where the written side
    state changes (written_state_tables) only narrows as points are added. Returns the two axes and the worst share
    left.
    """
    axes = [_axis(index_1, "slews"), _axis(index_2, "loads")]
    added = [0, 0]
    shares = between_ratios(*axes, evaluate, ratio)
    while shares.max() > target:
        row, column = np.unravel_index(int(np.argmax(shares)), shares.shape)
        options = []
        for split in ((True, False), (False, True), (True, True)):
            if any(wanted and added[axis] >= most for axis, wanted in enumerate(split)):
                continue
            trial = [_split(axis, place) if wanted else axis
                     for axis, place, wanted in zip(axes, (row, column), split)]
            found = between_ratios(*trial, evaluate, ratio)
            options.append((float(found.max()), sum(split), not split[0], trial, found, split))
        if not options:
            break
        left, _, _, trial, found, split = min(options, key=lambda option: option[:3])
        if left >= shares.max():
            break
        axes, shares = trial, found
        added = [count + wanted for count, wanted in zip(added, split)]
    return axes[0], axes[1], float(shares.max())


def _split(axis, place):
    return axis[:place + 1] + [log_middle(axis, place)] + axis[place + 1:]


def _quadratic(point, xs, ys):
    """Lagrange read at point through three (x, y) pairs, ys stacked on the first axis."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (point - x1) * (point - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (point - x0) * (point - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (point - x0) * (point - x1) / ((x2 - x0) * (x2 - x1)))


def quadratic_read(index_1, index_2, values, row, column, point_1, point_2):
    """A table read at a point of interval pair (row, column) through three index points an axis: the interval's
    own two and the next, or the one before at the last interval; along index_1 first, then index_2."""
    first_row, first_column = min(row, len(index_1) - 3), min(column, len(index_2) - 3)
    stencil = np.asarray(values, float)[first_row:first_row + 3, first_column:first_column + 3]
    across = _quadratic(point_1, index_1[first_row:first_row + 3], stencil)
    return float(_quadratic(point_2, index_2[first_column:first_column + 3], across))


def bend_interval(index_1, index_2, values, ratio):
    """The interval pair at whose log centre the quadratic read of the table (quadratic_read) departs most from
    the bilinear read, as a share of the bound by ratio(read, value). Ties go to the first pair. Needs three
    points an axis."""
    index_1, index_2 = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    values = np.asarray(values, float)
    if min(len(index_1), len(index_2)) < 3 or values.shape != (len(index_1), len(index_2)):
        raise PlanError(f"a bend needs a table of at least 3 by 3 on its index, got {values.shape}")
    best = None
    for row in range(len(index_1) - 1):
        for column in range(len(index_2) - 1):
            slew, load = log_centre(index_1, index_2, row, column)
            curved = quadratic_read(index_1, index_2, values, row, column, slew, load)
            straight = read_between(index_1, index_2, values, [slew], [load])[0, 0]
            share = float(np.asarray(ratio(np.array([straight]), np.array([curved])))[0])
            if not math.isfinite(share):
                raise PlanError(f"the bend share at interval ({row}, {column}) is not finite")
            if best is None or share > best[0]:
                best = (share, row, column)
    return best[1], best[2]


def log_centre(index_1, index_2, row, column):
    """The point at the log middle of interval row of index_1 and interval column of index_2."""
    return log_middle(index_1, row), log_middle(index_2, column)
