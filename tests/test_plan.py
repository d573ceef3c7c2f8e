import math

import pytest

from shelfchar import characterise, plan

KIT_SLEWS = [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9]
KIT_LOADS = [0.5e-15, 1.7851e-15, 6.3732e-15, 22.754e-15, 81.236e-15, 290.03e-15, 1035.47e-15]


# GRID

def test_grid_inserts_geometric_midpoints():
    slews, loads = plan.delay_grid(KIT_SLEWS, KIT_LOADS)
    assert len(slews) == len(loads) == 13
    assert slews[::2] == KIT_SLEWS
    assert loads[::2] == KIT_LOADS
    assert slews[1] == pytest.approx(math.sqrt(KIT_SLEWS[0] * KIT_SLEWS[1]))
    assert loads[11] == pytest.approx(math.sqrt(KIT_LOADS[5] * KIT_LOADS[6]))


@pytest.mark.parametrize("index", [
    [1e-11],
    [1e-11, 1e-11, 2e-11],
    [2e-11, 1e-11],
    [0.0, 1e-11],
    [1e-11, float("nan")],
    ["fast", 1e-11],
    None,
])
def test_grid_refuses_bad_index(index):
    with pytest.raises(plan.PlanError):
        plan.delay_grid(index, KIT_LOADS)


# DELAY DESIGN

def test_design_on_default_grid():
    fits, checks = plan.fit_points(13, 13), plan.check_points(13, 13)
    base = plan.base_fit_points(13, 13)
    assert len(base) == 12 and len(fits) == 23 and len(checks) == 6
    assert set(base) <= set(fits)
    assert {(0, 0), (0, 12), (12, 0), (12, 12)} <= set(base)
    assert {(0, 6), (6, 0), (12, 6), (6, 12), (6, 6)} <= set(base)


@pytest.mark.parametrize("size", [(9, 9), (13, 13), (13, 9), (9, 15)])
def test_design_is_disjoint_and_inside(size):
    n_slews, n_loads = size
    fits, checks = plan.fit_points(n_slews, n_loads), plan.check_points(n_slews, n_loads)
    assert not set(fits) & set(checks)
    assert len(set(fits)) == len(fits) and len(set(checks)) == len(checks)
    for i, j in fits + checks:
        assert 0 <= i < n_slews and 0 <= j < n_loads


def test_checks_reach_last_interval_and_inserted_points():
    checks = plan.check_points(13, 13)
    assert any(i == 11 for i, _ in checks)
    assert any(j == 11 for _, j in checks)
    assert sum(1 for i, j in checks if i % 2 and j % 2) >= 3


def test_design_is_fixed():
    assert plan.fit_points(13, 13) == plan.fit_points(13, 13)
    assert plan.check_points(13, 13) == plan.check_points(13, 13)


@pytest.mark.parametrize("size", [(8, 13), (13, 8), (2, 2)])
def test_design_refuses_small_grid(size):
    with pytest.raises(plan.PlanError):
        plan.fit_points(*size)
    with pytest.raises(plan.PlanError):
        plan.check_points(*size)


# ENERGY DESIGN

def test_energy_design():
    fits, checks = plan.energy_fit_points(7, 7), plan.energy_check_points(7, 7)
    assert not set(fits) & set(checks)
    assert {(0, 0), (0, 6), (6, 0), (6, 6)} <= set(fits)
    for i, j in fits + checks:
        assert 0 <= i < 7 and 0 <= j < 7


def test_energy_fit_points_reuse_delay_runs():
    # kit index k is delay grid index 2 k on the default grid
    assert {(2 * i, 2 * j) for i, j in plan.energy_fit_points(7, 7)} <= set(plan.fit_points(13, 13))


@pytest.mark.parametrize("size", [(4, 7), (7, 4)])
def test_energy_design_refuses_small_grid(size):
    with pytest.raises(plan.PlanError):
        plan.energy_fit_points(*size)
    with pytest.raises(plan.PlanError):
        plan.energy_check_points(*size)


# PULSE WIDTH CHECKS
PULSE_KIT = [10e-12, 500e-12, 1500e-12]


@pytest.mark.parametrize("step", [1.2, 2.0])
def test_pulse_checks_follow_the_index_they_are_given(step):
    index = plan.pulse_index(PULSE_KIT, step)
    middle = index.index(PULSE_KIT[1])
    checks = plan.pulse_check_transitions(index, PULSE_KIT)
    assert checks == pytest.approx([math.sqrt(index[middle - 1] * index[middle]), math.sqrt(index[-2] * index[-1])])
    assert not any(math.isclose(check, point, rel_tol=1e-6) for check in checks for point in index)


@pytest.mark.parametrize("index", [
    [10e-12, 100e-12, 500e-12, 1000e-12],  # ends short of the kit's last transition
    [20e-12, 100e-12, 500e-12, 1500e-12],  # starts past the kit's first
    [10e-12, 100e-12, 450e-12, 1500e-12],  # no kit's second transition
])
def test_pulse_checks_need_every_kit_transition_on_the_index(index):
    with pytest.raises(plan.PlanError, match="is not a point of the pulse index"):
        plan.pulse_check_transitions(index, PULSE_KIT)


# CONSTRAINT INDEX
KIT = [10e-12, 500e-12, 1500e-12]
RELATED_LEVELS = [115.3e-12, 188.0e-12, 306.6e-12, 658.0e-12, 1139.8e-12]
CONSTRAINED_LEVELS = [188.0e-12, 306.6e-12, 658.0e-12, 1139.8e-12]


def middle(low, high):
    return math.sqrt(low * high)


def default_index():
    spec = characterise.read_grid()["constraint"]
    return (plan.constraint_axis(KIT, [value * 1e-12 for value in spec["related"]], "related"),
            plan.constraint_axis(KIT, [value * 1e-12 for value in spec["constrained"]], "constrained"))


def test_default_constraint_index_is_10_by_9():
    related, constrained = default_index()
    assert [round(value * 1e12, 2) for value in related] == [10.0, 70.71, 115.31, 188.03, 306.62, 500.0, 658.04,
                                                              866.03, 1139.75, 1500.0]
    assert [round(value * 1e12, 2) for value in constrained] == [10.0, 70.71, 188.03, 306.62, 500.0, 658.04, 866.03,
                                                                  1139.75, 1500.0]
    # each inserted level sits exactly on its log midpoint, not on the value given in ps
    assert related[2] == middle(related[1], related[3]) and related[3] == middle(related[1], related[5])
    assert constrained[7] == middle(constrained[6], constrained[8])


def test_inserted_levels_may_come_in_any_order():
    expected = plan.constraint_axis(KIT, RELATED_LEVELS)
    assert plan.constraint_axis(KIT, RELATED_LEVELS[::-1]) == expected
    # 115.3 ps is a midpoint only once 188 ps is placed
    assert plan.constraint_axis(KIT, [115.3e-12, 1139.8e-12, 306.6e-12, 188.0e-12, 658.0e-12]) == expected
    assert plan.constraint_axis(KIT) == plan.insert_midpoints(KIT)


@pytest.mark.parametrize("levels, message", [
    ([200e-12], "200 ps is no log midpoint"),
    ([188.0e-12, 115.3e-12, 70.71e-12], "70.71 ps is no log midpoint"),  # already a level of the base
    ([115.3e-12], "115.3 ps is no log midpoint"),  # its neighbour 188 ps is not inserted
    ([188.0e-12, 306.6e-12, 188.0e-12], "given twice"),
    ([188.0e-12, "fast"], "'fast' is not a number"),
    ([None], "None is not a number"),
])
def test_inserted_level_that_is_no_midpoint_twice_or_no_number_fails(levels, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.constraint_axis(KIT, levels, "related")


@pytest.mark.parametrize("share, snaps", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_inserted_level_snaps_to_its_midpoint_within_half_a_percent(share, snaps):
    exact = middle(middle(10e-12, 500e-12), 500e-12)
    if snaps:
        axis = plan.constraint_axis(KIT, [exact * share])
        assert axis[2] == exact and len(axis) == 6
    else:
        with pytest.raises(plan.PlanError, match="no log midpoint"):
            plan.constraint_axis(KIT, [exact * share])


# the hdll latch's kit table has its middle transition at 750 ps
LATCH_KIT = [10e-12, 750e-12, 1500e-12]
CARRIED_LEVELS = [148.6e-12, 254.9e-12, 437.2e-12, 891.9e-12, 1261.3e-12]


def test_levels_carried_to_another_kit_index_keep_their_log_position():
    carried = plan.carry_levels(RELATED_LEVELS, KIT, LATCH_KIT, "related")
    assert carried == pytest.approx(CARRIED_LEVELS, abs=0.1e-12)
    axis = plan.constraint_axis(LATCH_KIT, carried, "related")
    assert len(axis) == 10 and [round(value * 1e12, 1) for value in axis[:3]] == [10.0, 86.6, 148.6]
    assert axis[2] == middle(axis[1], axis[3]) and axis[8] == middle(axis[7], axis[9])
    # carried back, and to the same index, they are the levels given
    assert plan.carry_levels(carried, LATCH_KIT, KIT) == pytest.approx(RELATED_LEVELS, rel=1e-12)
    assert plan.carry_levels(RELATED_LEVELS, KIT, KIT) == pytest.approx(RELATED_LEVELS, rel=1e-12)


@pytest.mark.parametrize("level, carries", [(10.001e-12, True), (9.999e-12, False), (1499.9e-12, True),
                                            (1500.1e-12, False), (500e-12, False),
                                            (middle(10e-12, 500e-12), False)])
def test_carried_level_must_lie_inside_an_interval(level, carries):
    if carries:
        [carried] = plan.carry_levels([level], KIT, LATCH_KIT)
        assert LATCH_KIT[0] < carried < LATCH_KIT[-1]
    else:
        with pytest.raises(plan.PlanError, match="lies on no interval"):
            plan.carry_levels([level], KIT, LATCH_KIT)


@pytest.mark.parametrize("given_for, kit, message", [
    (KIT, LATCH_KIT[:2], "levels given for 3 kit transitions cannot be carried to 2"),
    (KIT[:2], LATCH_KIT, "levels given for 2 kit transitions cannot be carried to 3"),
    ([500e-12, 10e-12, 1500e-12], LATCH_KIT, "levels given for"),
    (KIT, [10e-12, "slow", 1500e-12], "related"),
])
def test_levels_carried_between_unlike_or_garbled_indexes_fail(given_for, kit, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.carry_levels(RELATED_LEVELS, given_for, kit, "related")


def test_constraint_index_of_the_latches():
    grid = characterise.read_grid()
    latch = characterise.grids("hdll", "tt_025C_1v80", "dlrtp_1", grid, constraints=True)
    related, constrained = latch["constraint"]
    assert (len(related), len(constrained)) == (10, 9)
    assert [round(value * 1e12, 1) for value in related[:3]] == [10.0, 86.6, 148.6]
    assert latch["constraint_kit"] == (LATCH_KIT, LATCH_KIT)
    # the hd latch shares the flip-flop's kit transitions, so it takes the levels as given
    hd_latch = characterise.grids("hd", "tt_025C_1v80", "dlrtp_1", grid, constraints=True)
    hd_flop = characterise.grids("hd", "tt_025C_1v80", "dfrtp_1", grid, constraints=True)
    assert hd_latch["constraint"] == hd_flop["constraint"]


def test_level_depths_of_the_default_index():
    related, constrained = default_index()
    assert plan.level_depths(related, KIT) == [0, 1, 3, 2, 3, 0, 2, 1, 2, 0]
    assert plan.level_depths(constrained, KIT) == [0, 1, 2, 3, 0, 2, 1, 2, 0]


@pytest.mark.parametrize("axis, message", [
    ([70.71e-12, 500e-12, 1500e-12], "not a point of the constraint index"),
    ([10e-12, 500e-12, 1500e-12, 2000e-12], "start and end"),
    ([10e-12, 100e-12, 500e-12, 1500e-12], "no nested log midpoint"),
])
def test_level_depths_refuse_an_index_off_the_kit(axis, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.level_depths(axis, KIT)


def test_constraint_order_goes_coarse_to_fine_over_every_point_once():
    related, constrained = default_index()
    order = plan.constraint_order(related, constrained, KIT, KIT)
    assert len(order) == 90 and sorted(order) == [(i, j) for i in range(10) for j in range(9)]
    assert set(order[:9]) == {(i, j) for i in (0, 5, 9) for j in (0, 4, 8)}
    for number, (i, j) in enumerate(order[9:], 9):
        earlier = set(order[:number])
        rows = {row for row, _ in earlier}
        columns = {column for _, column in earlier}
        # a rectangle of earlier points around it, which may be a line along one of its own levels
        found = [(low, high, left, right)
                 for low in rows for high in rows if low <= i <= high
                 for left in columns for right in columns if left <= j <= right
                 and (low, high, left, right) != (i, i, j, j)
                 and {(low, left), (low, right), (high, left), (high, right)} <= earlier]
        assert found, (i, j)


def test_constraint_order_of_the_base_index_starts_with_the_kit():
    base = plan.insert_midpoints(KIT)
    order = plan.constraint_order(base, base, KIT, KIT)
    assert set(order[:9]) == {(i, j) for i in (0, 2, 4) for j in (0, 2, 4)} and len(order) == 25


def test_between_points_lie_in_the_bend_and_the_last_interval_of_each_axis():
    related, constrained = default_index()
    points = plan.constraint_between_points(related, constrained, KIT, KIT)
    assert points == [(middle(related[4], related[5]), middle(constrained[3], constrained[4])),
                      (middle(related[8], related[9]), middle(constrained[7], constrained[8]))]
    assert [(round(x * 1e12, 1), round(y * 1e12, 1)) for x, y in points] == [(391.5, 391.5), (1307.5, 1307.5)]

    # axes whose bend intervals differ
    base = plan.insert_midpoints(KIT)
    points = plan.constraint_between_points(related, base, KIT, KIT)
    assert points == [(middle(related[4], related[5]), middle(base[1], base[2])),
                      (middle(related[8], related[9]), middle(base[3], base[4]))]
    for x, y in points:
        assert not any(math.isclose(x, level, rel_tol=1e-6) for level in related)
        assert not any(math.isclose(y, level, rel_tol=1e-6) for level in base)


@pytest.mark.parametrize("related, constrained, kit, message", [
    ([500e-12, 866e-12, 1500e-12], [10e-12, 500e-12, 1500e-12], KIT, "no interval below the kit's second"),
    ([10e-12, 500e-12, 1500e-12], [500e-12, 1500e-12], KIT, "no interval below the kit's second"),
    ([10e-12, 400e-12, 1500e-12], [10e-12, 500e-12, 1500e-12], KIT, "not a point of the constraint index"),
    ([10e-12, 500e-12], [10e-12, 500e-12], KIT[:2], "one interval"),
])
def test_between_points_need_a_bend_of_their_own(related, constrained, kit, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.constraint_between_points(related, constrained, kit, kit)


# POINTS BETWEEN INDEX POINTS OF A DELAY OR TRANSITION TABLE
INDEX_1, INDEX_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
CORNERS = [[1.0, 2.0, 4.0], [3.0, 7.0, 9.0], [5.0, 8.0, 13.0]]  # every value differs


@pytest.mark.parametrize("point_1, point_2, expected", [
    (1.5, 15.0, (1 + 2 + 3 + 7) / 4),  # off the index in both axes, first intervals
    (3.0, 35.0, (7 + 9 + 8 + 13) / 4),  # off the index in both axes, last intervals
    (2.0, 35.0, (7 + 9) / 2),  # on index_1, off index_2
    (3.0, 20.0, (7 + 8) / 2),  # off index_1, on index_2
    (4.0, 50.0, 13.0),  # the last corner
])
def test_read_between_is_bilinear(point_1, point_2, expected):
    assert plan.read_between(INDEX_1, INDEX_2, CORNERS, [point_1], [point_2])[0, 0] == pytest.approx(expected)


def test_read_between_needs_a_table_that_fits_its_index():
    with pytest.raises(plan.PlanError, match="does not fit"):
        plan.read_between(INDEX_1, INDEX_2[:2], CORNERS, [1.5], [15.0])


def test_between_axis_adds_the_shares_of_every_interval():
    points, intervals = plan.between_axis([1.0, 2.0, 4.0])
    assert points.tolist() == [1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0]
    assert intervals.tolist() == [0, 0, 0, 0, 1, 1, 1, 1, 1]
    with pytest.raises(plan.PlanError):
        plan.between_axis([2.0, 1.0])


def _table_of(function):
    import numpy as np

    def evaluate(points_1, points_2):
        slews, loads = np.meshgrid(np.array(points_1), np.array(points_2), indexing="ij")
        return {"cell_rise": function(slews, loads)}
    return evaluate


def _absolute(read, value):
    return abs(read - value)


def test_between_ratios_of_a_curve_fall_in_its_intervals():
    # s squared, read linearly: 0.25 off at 1.5 in [1, 2] and 1.0 off at 3 in [2, 4], whatever the load
    shares = plan.between_ratios([1.0, 2.0, 4.0], [1.0, 2.0], _table_of(lambda s, c: s * s), _absolute)
    assert shares.tolist() == [[0.25], [1.0]]
    flat = plan.between_ratios([1.0, 2.0, 4.0], [1.0, 2.0], _table_of(lambda s, c: 3 * s + 2 * c + s * c),
                               _absolute)
    assert flat.max() == pytest.approx(0.0, abs=1e-12)


def test_between_ratios_fail_on_a_table_that_is_not_finite_or_changes():
    with pytest.raises(plan.PlanError, match="not finite"):
        plan.between_ratios([1.0, 2.0], [1.0, 2.0], _table_of(lambda s, c: s * c),
                            lambda read, value: read * math.nan)
    calls = []

    def changing(points_1, points_2):
        calls.append(1)
        return _table_of(lambda s, c: s)(points_1, points_2) if len(calls) == 1 else {}
    with pytest.raises(plan.PlanError, match="missing or differ"):
        plan.between_ratios([1.0, 2.0], [1.0, 2.0], changing, _absolute)


def test_refine_inserts_where_the_read_misses_just_past_the_target():
    evaluate = _table_of(lambda s, c: s * s)
    kept = plan.refine_index([1.0, 2.0, 4.0], [1.0, 2.0], evaluate, _absolute, target=1.0)
    assert kept == ([1.0, 2.0, 4.0], [1.0, 2.0], pytest.approx(1.0))
    slews, loads, left = plan.refine_index([1.0, 2.0, 4.0], [1.0, 2.0], evaluate, _absolute, target=0.99)
    assert slews == pytest.approx([1.0, 2.0, math.sqrt(8.0), 4.0]) and loads == [1.0, 2.0]
    assert left < 0.99


def test_refine_inserts_in_the_worst_interval_whichever_end_it_is():
    # s squared bends most in the last interval, 16 / s in the first
    last = plan.refine_index([1.0, 2.0, 4.0], [1.0, 2.0], _table_of(lambda s, c: s * s), _absolute, target=0.9)
    first = plan.refine_index([1.0, 2.0, 4.0], [1.0, 2.0], _table_of(lambda s, c: 16 / s), _absolute, target=0.9)
    assert last[0] == pytest.approx([1.0, 2.0, math.sqrt(8.0), 4.0])
    assert first[0] == pytest.approx([1.0, math.sqrt(2.0), 2.0, 4.0])
    # the same along the loads
    loads = plan.refine_index([1.0, 2.0], [1.0, 2.0, 4.0], _table_of(lambda s, c: c * c), _absolute, target=0.9)
    assert loads[:2] == ([1.0, 2.0], pytest.approx([1.0, 2.0, math.sqrt(8.0), 4.0]))


def test_refine_stops_at_the_cap_and_where_no_insertion_helps():
    capped = plan.refine_index([1.0, 2.0, 4.0], [1.0, 2.0, 4.0], _table_of(lambda s, c: s * s + c * c), _absolute,
                               target=0.0, most=1)
    assert len(capped[0]) == len(capped[1]) == 4
    none = plan.refine_index([1.0, 2.0, 4.0], [1.0, 2.0], _table_of(lambda s, c: s * s), _absolute, target=0.5,
                             most=0)
    assert none == ([1.0, 2.0, 4.0], [1.0, 2.0], pytest.approx(1.0))
    # a step at 1.7 inside [1, 2]: the log midpoint leaves the worst share at 0.5, so nothing is inserted
    step = plan.refine_index([1.0, 2.0], [1.0, 2.0], _table_of(lambda s, c: (s > 1.7) * 1.0), _absolute,
                             target=0.1)
    assert step == ([1.0, 2.0], [1.0, 2.0], pytest.approx(0.5))


@pytest.mark.parametrize("row, column, point_1, point_2", [
    (0, 0, 1.5, 15.0),  # off the index in both axes, first intervals
    (2, 2, 6.0, 80.0),  # off the index in both axes, last intervals (the stencil takes the point before)
    (1, 2, 2.0, 80.0),  # on index_1, off index_2
])
def test_quadratic_read_is_exact_on_a_quadratic_surface(row, column, point_1, point_2):
    import numpy as np
    index_1, index_2 = [1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 50.0, 100.0]

    def surface(s, c):
        return 3 + s * s + 0.5 * s * c + 0.01 * c * c  # every corner differs

    values = surface(np.array(index_1)[:, None], np.array(index_2)[None, :])
    assert plan.quadratic_read(index_1, index_2, values, row, column, point_1, point_2) == pytest.approx(
        surface(point_1, point_2))


def test_bend_is_found_at_either_end_and_ties_go_first():
    import numpy as np
    index_1, index_2 = [1.0, 2.0, 4.0, 8.0], [1.0, 2.0, 4.0, 8.0]
    flat = np.add.outer(np.array(index_1), 2 * np.array(index_2))
    bent_last = flat.copy()
    bent_last[3, 3] += 5.0
    bent_first = flat.copy()
    bent_first[0, 0] += 5.0
    assert plan.bend_interval(index_1, index_2, bent_last, _absolute) == (2, 2)
    assert plan.bend_interval(index_1, index_2, bent_first, _absolute) == (0, 0)
    assert plan.bend_interval(index_1, index_2, np.full((4, 4), 7.0), _absolute) == (0, 0)


def test_bend_needs_three_points_an_axis_and_a_table_that_fits():
    with pytest.raises(plan.PlanError, match="at least 3 by 3"):
        plan.bend_interval([1.0, 2.0], [1.0, 2.0, 4.0], [[1, 2, 3], [4, 5, 6]], _absolute)
    with pytest.raises(plan.PlanError, match="at least 3 by 3"):
        plan.bend_interval([1.0, 2.0, 4.0], [1.0, 2.0, 4.0], [[1, 2, 3], [4, 5, 6]], _absolute)


def test_log_centre():
    assert plan.log_centre([1.0, 4.0, 16.0], [2.0, 8.0], 1, 0) == pytest.approx((8.0, 4.0))
