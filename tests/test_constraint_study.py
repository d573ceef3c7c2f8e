import math
from pathlib import Path

import pytest

from shelfchar import cells, constraint_study, fit, plan

PS = 1e-12


def results_for(worsts, design="kit_levels_and_lines"):
    """Study results of one table, from each form's worst error."""
    return {(("hd", "D", "setup_rising", "rise_constraint", 0), design, form): {"worst": worst, "where": (1, 1)}
            for form, worst in worsts.items()}


def test_size_counts_the_levels_of_a_separable_form():
    assert constraint_study.size("bilinear") == 4
    assert constraint_study.size("levels") == 1 + 2 * (plan.CONSTRAINT_SIZE - 1)
    assert constraint_study.size("levels_coupled_4") == 13


@pytest.mark.parametrize("smaller_first", [True, False])
def test_smallest_form_within_the_bound_is_chosen(smaller_first):
    worsts = {"levels_coupled_3": 2.9 * PS, "levels_coupled_4": 2.5 * PS, "root_biquadratic": 20 * PS}
    if not smaller_first:
        worsts = dict(reversed(list(worsts.items())))
    results = results_for(worsts)
    forms = {name: constraint_study.two_axis_forms()[name] for name in worsts}
    rows, chosen = constraint_study.smallest(results, {("hd", "D", "setup_rising", "rise_constraint", 0): None},
                                             "kit_levels_and_lines", forms)
    assert chosen == "levels_coupled_3"
    assert [row[2] for row in rows] == ["root_biquadratic", "levels_coupled_3", "levels_coupled_4"]


def test_a_form_just_past_the_bound_is_not_chosen():
    worsts = {"levels_coupled_3": 3.01 * PS, "levels_coupled_4": 2.99 * PS}
    forms = {name: constraint_study.two_axis_forms()[name] for name in worsts}
    _, chosen = constraint_study.smallest(results_for(worsts), {("hd", "D", "setup_rising", "rise_constraint", 0): None},
                                          "kit_levels_and_lines", forms)
    assert chosen == "levels_coupled_4"


def test_undetermined_form_is_never_chosen():
    worsts = {"levels_coupled_3": math.inf}
    forms = {"levels_coupled_3": constraint_study.two_axis_forms()["levels_coupled_3"]}
    _, chosen = constraint_study.smallest(results_for(worsts, "kit_levels"), {("hd", "D", "setup_rising",
                                                                               "rise_constraint", 0): None},
                                          "kit_levels", forms)
    assert chosen is None


def test_judge_reports_the_worst_point_off_the_design():
    from shelfchar import bisect

    related = [10e-12, 70.71e-12, 500e-12, 866.03e-12, 1500e-12]
    constraint = bisect.Constraint("setup_rising", "D", "CLK", (("rise_constraint", ((),)),))
    traces = {}
    for i, x in enumerate(related):
        for j, y in enumerate(related):
            value = 40 * PS + 0.1 * x + 0.2 * y + (4 * PS if (i, j) == (3, 3) else 0.0)
            traces[i, j] = bisect.Trace(bisect.Point(constraint, "rise_constraint", (), x, y), value=value)
    entry = {"constraint": constraint, "traces": traces, "axes": (related, related)}
    judged = constraint_study.judge(entry, "bilinear", plan.constraint_fit_points())
    assert judged["where"] == (3, 3)
    assert judged["worst"] == pytest.approx(4 * PS, rel=0.2)
    assert fit.CONSTRAINT_ADOPTED in constraint_study.two_axis_forms()


# PULSE INDEX

def pulse_entry(widths):
    from shelfchar import bisect

    constraint = bisect.Constraint("min_pulse_width", "CLK", "CLK", (("rise_constraint", ((),)),))
    kit = [10e-12, 500e-12, 1500e-12]
    transitions = plan.insert_midpoints(plan.pulse_index(kit, 2.0))
    traces = {position: bisect.Trace(bisect.Point(constraint, "rise_constraint", (), x, x), value=widths(x))
              for position, x in enumerate(transitions)}
    return {"constraint": constraint, "traces": traces, "axes": (transitions, None), "kit": kit}, transitions


@pytest.mark.parametrize("first_larger", [True, False])
def test_judge_index_finds_the_worst_transition_off_the_index(first_larger):
    entry, transitions = pulse_entry(lambda x: 80 * PS + 0.2 * x)
    # two bumps off the index, of unequal size and opposite sign
    bumps = {3: 1.5 * PS, 13: -2.5 * PS} if first_larger else {3: 2.5 * PS, 13: -1.5 * PS}
    for position, bump in bumps.items():
        entry["traces"][position].value += bump
    index = plan.pulse_index(entry["kit"], 2.0)
    judged = constraint_study.judge_index(entry, index)
    assert judged["points"] == 9 and len(judged["errors"]) == len(transitions) - 9
    assert judged["worst"] == pytest.approx(2.5 * PS, abs=1e-18)
    assert judged["where"] == transitions[13 if first_larger else 3]


def test_judge_index_reads_the_table_between_points_as_a_line():
    entry, transitions = pulse_entry(lambda x: 80 * PS + 3e-2 * x * x / 1e-9)
    judged = constraint_study.judge_index(entry, entry["kit"])
    # a parabola read by chords: the error is largest in the widest interval, at its log midpoint
    low, high = 500e-12, 1500e-12
    middle = [x for x in transitions if low < x < high]
    chord = {x: 80 * PS + 3e-2 * (low * low + (high * high - low * low) * (x - low) / (high - low)) / 1e-9
             for x in middle}
    assert judged["worst"] == pytest.approx(max(chord[x] - (80 * PS + 3e-2 * x * x / 1e-9) for x in middle),
                                            rel=1e-9)


def test_judge_index_refuses_an_index_off_the_study_transitions():
    entry, _ = pulse_entry(lambda x: 80 * PS)
    with pytest.raises(constraint_study.StudyError, match="not a study transition"):
        constraint_study.judge_index(entry, [10e-12, 400e-12, 1500e-12])


@pytest.mark.parametrize("smaller_first", [True, False])
def test_index_rows_put_the_smallest_index_first_and_one_just_past_the_bound_is_not_within(smaller_first):
    names = [("few", 5, 3.01 * PS), ("many", 17, 2.99 * PS)]
    if not smaller_first:
        names.reverse()
    results = {(("hd", "CLK", "min_pulse_width", "rise_constraint", 0), "index", name):
               {"worst": worst, "where": 1e-10, "points": points} for name, points, worst in names}
    rows = constraint_study.index_rows(results, [("hd", "CLK", "min_pulse_width", "rise_constraint", 0)])
    assert [row[0] for row in rows] == ["few", "many"]
    assert next(row[0] for row in rows if row[2] <= constraint_study.BOUND) == "many"


# BETWEEN GRID POINTS

@pytest.mark.parametrize("first_larger", [True, False])
def test_between_grid_points_the_bisected_grid_is_read_bilinearly(first_larger):
    from shelfchar import bisect

    constraint = bisect.Constraint("setup_rising", "D", "CLK", (("rise_constraint", ((),)),))
    grid = [10e-12, 70.71e-12, 500e-12, 866.03e-12, 1500e-12]
    fine = plan.insert_midpoints(grid)

    def surface(x, y):
        return 40 * PS + 0.1 * x - 0.2 * y + 3e-2 * x * y / 1e-9  # bilinear, so the grid reads it exactly
    traces = {(i, j): bisect.Trace(bisect.Point(constraint, "rise_constraint", (), x, y), value=surface(x, y))
              for i, x in enumerate(grid) for j, y in enumerate(grid)}
    bumps = {(1, 1): 2.0 * PS, (7, 7): -3.5 * PS} if first_larger else {(1, 1): 3.5 * PS, (7, 7): -2.0 * PS}
    between = {}
    for i, j in constraint_study.BETWEEN:
        x, y = fine[i], fine[j]
        between[i, j] = bisect.Trace(bisect.Point(constraint, "rise_constraint", (), x, y),
                                     value=surface(x, y) - bumps.get((i, j), 0.0))
    errors = constraint_study.judge_between({"traces": traces, "between": between, "axes": (grid, grid)})
    assert len(errors) == 6
    worst = errors[0]
    assert worst[0] == pytest.approx(3.5 * PS if not first_larger else -3.5 * PS, abs=1e-16)
    assert (worst[1], worst[2]) == ((fine[7], fine[7]) if first_larger else (fine[1], fine[1]))
    assert all(abs(error) < 1e-16 for error, _, _ in errors[2:])


def test_table_label_names_the_state_only_where_a_table_has_several():
    from shelfchar import bisect

    one = bisect.Constraint("min_pulse_width", "CLK", "CLK", (("rise_constraint", ((("D", 1),),)),))
    two = bisect.Constraint("min_pulse_width", "RESET_B", "RESET_B",
                            (("fall_constraint", ((("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 1)))),))
    assert constraint_study.table_label(one, "rise_constraint", 0) == "CLK min_pulse_width rise_constraint"
    assert constraint_study.table_label(two, "fall_constraint", 1) == "RESET_B min_pulse_width fall_constraint CLK=1 D=1"


# SETTINGS AND THE PREVIOUS METHOD
from shelfchar import bisect  # noqa: E402

GRID = [10e-12, 70.71e-12, 500e-12, 866.03e-12, 1500e-12]
SETUP = bisect.Constraint("setup_rising", "D", "CLK", (("rise_constraint", ((("RESET_B", 1),),)),))
PULSE = bisect.Constraint("min_pulse_width", "CLK", "CLK", (("rise_constraint", ((("D", 1), ("RESET_B", 1)),)),))
NAME = ("hdll", "D", "setup_rising", "rise_constraint", 0)
PULSE_NAME = ("hdll", "CLK", "min_pulse_width", "rise_constraint", 0)


def grid_surface(x, y):
    return 40 * PS + 0.1 * x - 0.2 * y + 3e-2 * x * y / 1e-9


def study_grids(shift=None, pulse_shift=None):
    """A study of one two-axis table and one pulse width, with unequal values everywhere."""
    shift = shift or {}
    fine = plan.insert_midpoints(GRID)
    def trace(constraint, state, x, y, value):
        # the passing end at the resolution lies above the refined one
        return bisect.Trace(bisect.Point(constraint, "rise_constraint", state, x, y), value=value + 0.2 * PS,
                            refined=value)

    traces = {(i, j): trace(SETUP, (("RESET_B", 1),), x, y, grid_surface(x, y) + shift.get((x, y), 0.0))
              for i, x in enumerate(GRID) for j, y in enumerate(GRID)}
    between = {}
    for i, j in constraint_study.BETWEEN:
        x, y = fine[i], fine[j]
        between[i, j] = trace(SETUP, (("RESET_B", 1),), x, y, grid_surface(x, y) + 1.5 * PS + shift.get((x, y), 0.0))
    pulse_shift = pulse_shift or {}
    pulses = {position: trace(PULSE, (("D", 1), ("RESET_B", 1)), x, x, 80 * PS + 0.05 * x + pulse_shift.get(x, 0.0))
              for position, x in enumerate(fine)}
    dense = {(trace.point.related_slew, trace.point.constrained_slew): trace
             for trace in list(traces.values()) + list(between.values())}
    return {NAME: {"constraint": SETUP, "traces": traces, "between": between, "axes": (GRID, GRID), "dense": dense,
                   "index": (GRID, GRID), "dense_axes": (fine, fine)},
            PULSE_NAME: {"constraint": PULSE, "traces": pulses, "between": {}, "axes": (fine, None)}}


def grid_search(grids):
    """A finished index search that ends on the grid spec's index of the study grids."""
    return [(GRID, GRID, 0.0, NAME, (GRID[0], GRID[0]), None)]


@pytest.mark.parametrize("moved, over", [(0.24 * PS, False), (0.26 * PS, True)])
@pytest.mark.parametrize("in_fine", [True, False])
def test_setting_difference_just_either_side_of_a_quarter_picosecond(moved, over, in_fine):
    where = (GRID[3], GRID[1])
    tight = study_grids(None if in_fine else {where: moved})
    fine = study_grids({where: moved} if in_fine else None)
    rows = constraint_study.setting_differences(tight, fine)
    assert rows[0][0] == pytest.approx(moved) and rows[0][2] == where
    assert all(row[0] == 0 for row in rows[1:])
    assert (rows[0][0] > constraint_study.SETTING_BOUND) == over


def test_setting_difference_of_a_missing_point_or_table_or_refined_end_fails():
    tight, fine = study_grids(), study_grids()
    fine[NAME]["traces"][1, 2].refined = None
    with pytest.raises(constraint_study.StudyError, match="no refined passing end"):
        constraint_study.setting_differences(tight, fine)
    assert constraint_study.setting_differences(tight, fine, refined=False)[0][0] == 0
    del fine[NAME]["traces"][1, 2]
    with pytest.raises(constraint_study.StudyError, match="different points"):
        constraint_study.setting_differences(tight, fine)
    del fine[NAME]
    with pytest.raises(constraint_study.StudyError, match="no table at the 1 ps setting"):
        constraint_study.setting_differences(tight, fine)


def previous_text(grids):
    """The parts of a study report that the comparison reads, in the form the study writes them."""
    return "\n".join(["# Constraint form study", "", "Run 2026-01-01 00:00 UTC, ngspice-45, corner tt.", ""]
                     + previous_sections(grids))


def previous_sections(grids):
    lines = []
    name, entry = NAME, grids[NAME]
    lines += [f"### hdll D setup_rising rise_constraint (state 0)", "",
              "| related \\ constrained, ps | " + " | ".join(f"{y * 1e12:.4g}" for y in GRID) + " |",
              "|---" * 6 + "|"]
    for i, x in enumerate(GRID):
        lines.append(f"| {x * 1e12:.4g} | " + " | ".join(f"{entry['traces'][i, j].value * 1e12:.1f}"
                                                         for j in range(5)) + " |")
    lines += ["", "| Transition, ps | On the index | hdll CLK min_pulse_width rise_constraint |", "|---|---|---|"]
    for trace in grids[PULSE_NAME]["traces"].values():
        lines.append(f"| {trace.point.related_slew * 1e12:.4g} | yes | {trace.value * 1e12:.1f} |")
    errors = constraint_study.judge_between(entry)
    every = ", ".join(f"{item[0] * 1e12:+.1f}" for item in sorted(errors, key=lambda item: (item[1], item[2])))
    lines += ["", "## Between grid points", "", "| Library | Table | Worst, ps | At, ps | Every point, ps |",
              "|---|---|---|---|---|", f"| hdll | D setup_rising rise_constraint | 1 | 1 by 1 | {every} |", "",
              "## Budget", "", "| Library | Table | Points fit | Runs fit | Tight runs fit | Core s fit | "
              "Validation points | Validation runs | Validation core s |", "|---|---|---|---|---|---|---|---|---|",
              "| hdll | D setup_rising rise_constraint | 15 | 229 | 36 | 142.5 | 4 | 58 | 38.0 |",
              "| hdll | CLK min_pulse_width rise_constraint | 17 | 250 | 40 | 170.0 | 2 | 28 | 22.0 |", ""]
    return lines


def test_previous_report_is_read_back_and_its_between_points_rebuilt():
    grids = study_grids()
    previous = constraint_study.previous_report(previous_text(grids))
    assert previous["run"].startswith("Run 2026-01-01 00:00 UTC")
    rows = constraint_study.previous_differences(grids, previous)
    assert len(rows) == 25 + 6 + len(grids[PULSE_NAME]["traces"])
    # grid points printed to 0.1 ps, and between points rebuilt from the grid and their error
    assert max(abs(new - old) for _, _, new, old, _ in rows) <= 0.1 * PS
    assert sum(1 for row in rows if row[4]) == 6
    costs = constraint_study.previous_costs(previous)
    assert costs == {("hdll", "two-axis"): [pytest.approx(9.5)], ("hdll", "pulse width"): [pytest.approx(10.0)]}


# the previous values are printed to 0.1 ps, so the cases lie that far either side of the bound
@pytest.mark.parametrize("moved, over", [(0.85 * PS, False), (1.15 * PS, True)])
@pytest.mark.parametrize("pulse", [False, True])
def test_a_point_that_moves_past_a_picosecond_is_a_finding(moved, over, pulse):
    previous = constraint_study.previous_report(previous_text(study_grids()))
    if pulse:
        grids = study_grids(pulse_shift={plan.insert_midpoints(GRID)[4]: -moved})
    else:
        grids = study_grids({(GRID[2], GRID[1]): -moved})
    rows = constraint_study.previous_differences(grids, previous)
    assert rows[0][2] - rows[0][3] == pytest.approx(-moved, abs=0.1 * PS)
    results = {(NAME, plan.CONSTRAINT_DESIGN, "levels_coupled_4"): {"worst": 1 * PS},
               (PULSE_NAME, "index", constraint_study.adopted_index_name()): {"worst": 1 * PS}}
    status = constraint_study.verdict(grids, results, [(0.0, NAME, (GRID[0], GRID[0]), 0, 0)], rows, None,
                                      grid_search(grids))
    assert status == (1 if over else 0)


@pytest.mark.parametrize("drop", ["Run ", "### hdll", "| Transition, ps", "## Between"])
def test_previous_report_without_a_part_fails(drop):
    lines = [line for line in previous_text(study_grids()).splitlines() if not line.startswith(drop)]
    with pytest.raises(constraint_study.StudyError):
        constraint_study.previous_report("\n".join(lines))


def test_previous_report_with_a_short_row_fails():
    text = previous_text(study_grids()).replace("| 500 | ", "| 500 | 1.0 | ", 1)
    with pytest.raises(constraint_study.StudyError, match="cells, expected"):
        constraint_study.previous_report(text)


def test_previous_report_without_a_table_of_the_study_fails():
    grids = study_grids()
    previous = constraint_study.previous_report(previous_text(grids))
    grids[("hd",) + NAME[1:]] = grids.pop(NAME)
    with pytest.raises(constraint_study.StudyError, match="no table"):
        constraint_study.previous_differences(grids, previous)


def test_study_that_judged_no_pulse_width_fails():
    grids = study_grids()
    del grids[PULSE_NAME]
    with pytest.raises(constraint_study.StudyError, match="no pulse-width table"):
        constraint_study.verdict(grids, {}, [], [], None, grid_search(grids))


# BUDGET
def test_a_point_carries_its_share_of_the_runs_it_shares():
    point = bisect.Point(SETUP, "rise_constraint", (("RESET_B", 1),), 10e-12, 10e-12)
    first = bisect.Trace(point, runs=[(0, False, True)] * 8 + [(0, True, True)] * 2, simulated=10, seconds=1.0,
                         shared=["start a", "reference b"])
    second = bisect.Trace(point, runs=[(0, False, True)] * 6, simulated=6, seconds=0.6, shared=["start a"])
    result = {"traces": {("key",): [first, second]},
              "shared": {"start a": {"runs": 2, "seconds": 0.4, "users": 2},
                         "reference b": {"runs": 2, "seconds": 0.9, "users": 1}}}
    costs = constraint_study.point_costs(result)[("key",)]
    assert [one["seconds"] for one in costs] == pytest.approx([1.0 + 0.2 + 0.9, 0.6 + 0.2])
    assert [one["runs"] for one in costs] == pytest.approx([10 + 1 + 2, 6 + 1])
    assert [one["tight"] for one in costs] == [2, 0]


@pytest.mark.parametrize("order", [1, -1])
def test_cost_summary_gives_the_median_and_largest_point_by_kind(order):
    setup = bisect.Point(SETUP, "rise_constraint", (), 10e-12, 10e-12)
    pulse = bisect.Point(PULSE, "rise_constraint", (), 10e-12, 10e-12)
    seconds = [1.0, 3.5, 2.0][::order]
    costs = {("hdll", "fit", (0,)): [{"point": setup, "runs": 10, "tight": 2, "seconds": value} for value in seconds],
             ("hdll", "fit", (1,)): [{"point": pulse, "runs": 12, "tight": 2, "seconds": 1.5}]}
    summary = constraint_study.cost_summary(costs)
    assert summary["hdll", "fit", "two-axis"]["median"] == pytest.approx(2.0)
    assert summary["hdll", "fit", "two-axis"]["largest"] == pytest.approx(3.5)
    assert summary["hdll", "fit", "pulse width"]["points"] == 1


@pytest.mark.parametrize("empty", [[], ["validation_pulse_RESET_B"]])
def test_budget_says_which_validation_parts_had_no_points(empty):
    grids = study_grids()
    grids[NAME]["spec"] = grids[PULSE_NAME]["spec"] = cells.read_cell("dfrtp_1")
    setup = bisect.Point(SETUP, "rise_constraint", (), 10e-12, 10e-12)
    costs = {("hdll", "fit", (0, "rise_constraint", 0)): [{"point": setup, "runs": 10, "tight": 2, "seconds": 2.0}]}
    lines = constraint_study.budget_lines(grids, costs, {"hdll": empty}, {"hdll": [17, 3.0]}, {"hdll": 6.0})
    text = "\n".join(lines)
    if empty:
        assert "Validation parts with no points, so not budgeted: validation_pulse_RESET_B." in text
    else:
        assert "Every validation part had points." in text


def test_a_budget_that_bisected_nothing_fails():
    with pytest.raises(constraint_study.StudyError, match="bisected no point"):
        constraint_study.cost_summary({})


# THE WRITTEN INDEX
def dense_grids(bumps=None, surface=grid_surface):
    """One two-axis table bisected at every point of the 17 by 17 study grid on GRID, with bumps added."""
    bumps = bumps or {}
    axis = constraint_study.dense_axis(GRID)
    dense = {}
    for x in axis:
        for y in axis:
            value = surface(x, y) + bumps.get((x, y), 0.0)
            dense[x, y] = bisect.Trace(bisect.Point(SETUP, "rise_constraint", (("RESET_B", 1),), x, y), value=value)
    return {NAME: {"constraint": SETUP, "dense": dense, "dense_axes": (axis, axis), "index": (GRID, GRID),
                   "axes": (GRID, GRID), "traces": {}, "between": {}}}


def test_off_index_errors_read_the_table_bilinearly_at_every_point_off_it():
    axis = constraint_study.dense_axis(GRID)
    where = (axis[5], axis[2])
    grids = dense_grids({where: 1.2 * PS})
    errors = constraint_study.off_index_errors(grids[NAME], GRID, GRID)
    assert len(errors) == 17 * 17 - 25
    assert errors[where] == pytest.approx(-1.2 * PS, abs=1e-16)
    assert all(abs(error) < 1e-16 for point, error in errors.items() if point != where)


@pytest.mark.parametrize("bump, steps", [(2.49 * PS, 1), (2.51 * PS, 3)])
def test_index_search_inserts_where_a_point_misses_and_stops_within_the_bound(bump, steps):
    axis = constraint_study.dense_axis(GRID)
    where = (axis[6], axis[6])  # the middle of the cell from 70.7 to 500 ps of both transitions
    search = constraint_study.search_index(dense_grids({where: bump}))
    assert len(search) == steps
    assert search[-1][5] is None and abs(search[-1][2]) <= constraint_study.INDEX_BOUND
    if steps == 3:
        # both edge midpoints read the surface exactly, so the related axis goes first, then the constrained
        assert [step[5] for step in search] == [0, 1, None]
        assert search[-1][0] == sorted(GRID + [axis[6]]) and search[-1][1] == sorted(GRID + [axis[6]])


@pytest.mark.parametrize("axis_bent", [0, 1])
def test_index_search_inserts_into_the_axis_that_bends(axis_bent):
    def surface(x, y):
        bent, flat = (x, y) if axis_bent == 0 else (y, x)
        return 100 * PS * math.sqrt(bent / 1e-9) + 0.05 * flat
    search = constraint_study.search_index(dense_grids(surface=surface))
    inserted = {step[5] for step in search if step[5] is not None}
    assert inserted == {axis_bent}
    final = search[-1]
    assert len(final[1 - axis_bent]) == 5 and len(final[axis_bent]) > 5


def test_index_search_needs_one_study_grid_for_both_libraries():
    grids = dense_grids()
    other = dict(grids[NAME])
    other["dense_axes"] = (constraint_study.dense_axis(GRID[:-1] + [1400e-12]),) * 2
    grids[("hd",) + NAME[1:]] = other
    with pytest.raises(constraint_study.StudyError, match="study grids differ"):
        constraint_study.search_index(grids)


@pytest.mark.parametrize("error, missed", [(2.99 * PS, False), (3.01 * PS, True)])
def test_written_index_past_three_picoseconds_between_points_is_a_miss(error, missed):
    axis = constraint_study.dense_axis(GRID)
    grids = dense_grids({(axis[2], axis[2]): -error})  # the log middle of the first cell, on the diagonal
    search = [(GRID, GRID, 0.0, NAME, (GRID[0], GRID[0]), None)]
    misses = constraint_study.index_misses(grids, search)
    assert bool(misses) == missed
    if missed:
        assert "misses 3 ps between its points, +3.01 ps at 26.59 by 26.59" in misses[0]


def test_an_index_other_than_the_search_s_is_a_miss():
    grids = dense_grids()
    axis = constraint_study.dense_axis(GRID)
    search = [(sorted(GRID + [axis[6]]), GRID, 0.0, NAME, (GRID[0], GRID[0]), None)]
    assert any("not the one the search ends at" in miss for miss in constraint_study.index_misses(grids, search))


def test_the_form_on_the_index_fits_a_surface_in_its_span():
    def surface(x, y):
        return 30 * PS + 40 * PS * math.sqrt(x / 1e-9) - 0.1 * y + 2e-2 * x * y / 1e-9
    axis = constraint_study.dense_axis(GRID)
    index = sorted(GRID + [axis[6]])
    grids = dense_grids(surface=surface)
    points, on_index, off, residual = constraint_study.form_on_index(grids[NAME], index, GRID)
    assert points == 15 + 2
    assert abs(on_index[1]) < 1e-15 and abs(residual[1]) < 1e-15
    # off the index the form reads as the bisected grid does, since it equals it on the index
    grid_worst = constraint_study._worst(constraint_study.off_index_errors(grids[NAME], index, GRID))
    assert off[1] == pytest.approx(grid_worst[1], abs=1e-15)


# A REPORT'S POINTS BETWEEN GRID POINTS
def test_between_points_are_read_as_a_list_or_by_their_points():
    assert constraint_study._between_cell("+0.99, -2.55", 10) == [0.99, -2.55]
    assert constraint_study._between_cell("+0.99 at 26.59 by 26.59, -2.55 at 391.5 by 391.5 v", 10) == {
        ("26.59", "26.59"): 0.99, ("391.5", "391.5"): -2.55}
    for garbled in ("+0.99, fast", "+0.99 at 26.59", "at 1 by 2"):
        with pytest.raises(constraint_study.StudyError, match="garbled errors"):
            constraint_study._between_cell(garbled, 10)


def test_previous_points_named_by_their_transitions_are_rebuilt_from_the_grid():
    grids = study_grids()
    text = previous_text(grids)
    entry = grids[NAME]
    table = constraint_study.index_table(entry, GRID, GRID)
    from shelfchar import kitref
    named = ", ".join(f"{(kitref.interpolate(table, *key) - trace.value) * 1e12:+.2f} at "
                      f"{key[0] * 1e12:.4g} by {key[1] * 1e12:.4g}" for key, trace in sorted(entry["dense"].items())
                      if key not in {(x, y) for x in GRID for y in GRID})
    lines = text.splitlines()
    row = next(number for number, line in enumerate(lines) if line.startswith("| hdll | D setup_rising"))
    lines[row] = f"| hdll | D setup_rising rise_constraint | 1 | 1 by 1 | {named} |"
    previous = constraint_study.previous_report("\n".join(lines))
    rows = constraint_study.previous_differences(grids, previous)
    rebuilt = [row for row in rows if row[4]]
    assert len(rebuilt) == 6
    assert max(abs(new - old) for _, _, new, old, _ in rebuilt) <= 0.11 * PS


# SIZE OF THE LARGEST CELL
CASE = Path(__file__).parent / "cases" / "size_dfrtp_1.lib"


def test_size_projection_adds_the_scan_pins_their_tables_and_the_kit_states():
    parts = constraint_study.size_projection(CASE, 5)
    text = CASE.read_text()
    found = constraint_study.blocks(text)
    tables = [end - start for kind, _, start, end, _ in found if kind in ("rise_constraint", "fall_constraint")
              and "index_2" in text[start:end]]
    assert parts["two-axis table"] == pytest.approx(sum(tables) / 2)
    timing = next(one for one in found if one[0] == "timing")
    assert parts["timing group"] == pytest.approx(timing[3] - timing[2] - sum(tables))
    pin = next(one for one in found if one[0] == "pin" and one[1] == "D")
    assert parts["input pin"] == pin[3] - pin[2] - (timing[3] - timing[2])
    assert parts["leakage groups"] == 2
    expected = (len(text.encode()) + 2 * (2 * parts["timing group"] + 4 * parts["two-axis table"])
                + 2 * parts["input pin"] + 3 * parts["leakage group"])
    assert parts["projected"] == pytest.approx(expected)


@pytest.mark.parametrize("change, message", [("    }\n}\n", "unclosed group"), ('pin ("D")', "no pin D")])
def test_size_projection_of_a_garbled_file_fails(tmp_path, change, message):
    text = CASE.read_text()
    text = text[:-len(change)] if change.startswith("    }") else text.replace(change, 'pin ("E")')
    path = tmp_path / "case.lib"
    path.write_text(text)
    with pytest.raises(constraint_study.StudyError, match=message):
        constraint_study.size_projection(path, 5)
