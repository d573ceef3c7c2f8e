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
