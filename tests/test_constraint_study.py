import math

import pytest

from shelfchar import constraint_study, fit, plan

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
