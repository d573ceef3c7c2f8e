import dataclasses
import math
import re

import numpy as np
import pytest

from shelfchar import bisect, cells, characterise, fit, measure, plan, sample

CORNER = "tt_025C_1v80"
VDD = 1.8
REFERENCE = 200e-12
EDGE = 123.4e-12  # boundary of the fake cell
TRANSITIONS = [10e-12, 70.71e-12, 500e-12, 866.03e-12, 1500e-12]
NAME = "D setup_rising CLK rise_constraint RESET_B=1 at 10 ps by 10 ps"


def figures(delay=REFERENCE, crossings=1, final=VDD, expected=1):
    return {"delay": delay, "crossings": crossings, "final": final, "expected": expected}


def boundary(normal, tight=None, log=None):
    """A fake cell that passes from normal up, or from tight up at the tight setting."""
    def run(skew, setting):
        if log is not None:
            log.append((skew, setting.tight))
        return skew >= (tight if setting.tight and tight is not None else normal)
    return run


# CRITERION

@pytest.mark.parametrize("share, passed", [(1.09, True), (1.11, False)])
def test_pushout_allowance_at_109_and_111_percent(share, passed):
    assert bisect.passes(bisect.CAPTURE, figures(delay=share * REFERENCE), REFERENCE, VDD) == passed


@pytest.mark.parametrize("kind", [bisect.CAPTURE, bisect.KEEP, bisect.FORCE])
@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("distance, passed", [(0.099, True), (0.101, False)])
def test_settle_band_at_ten_percent_of_the_rail(kind, expected, distance, passed):
    final = VDD * expected + (distance if expected == 0 else -distance) * VDD
    run = figures(final=final, expected=expected, crossings=0 if kind == bisect.KEEP else 1)
    assert bisect.passes(kind, run, REFERENCE, VDD) == passed


def test_each_kind_of_check_judges_its_own_figures():
    assert not bisect.passes(bisect.CAPTURE, figures(delay=None), REFERENCE, VDD)
    assert bisect.passes(bisect.KEEP, figures(delay=None, crossings=0), REFERENCE, VDD)
    assert not bisect.passes(bisect.KEEP, figures(delay=None, crossings=2), REFERENCE, VDD)
    assert not bisect.passes(bisect.FORCE, figures(delay=5 * REFERENCE), REFERENCE, VDD)
    assert not bisect.passes(bisect.FORCE, figures(delay=None), REFERENCE, VDD)


@pytest.mark.parametrize("share, passed", [(1.09, True), (1.11, False)])
def test_forced_delay_allowance_at_109_and_111_percent_of_the_wide_pulse(share, passed):
    assert bisect.passes(bisect.FORCE, figures(delay=share * REFERENCE, expected=0, final=0.0), REFERENCE, VDD) \
        == passed


@pytest.mark.parametrize("missing", ["delay", "crossings", "final", "expected"])
def test_criterion_refuses_a_missing_figure(missing):
    run = figures()
    del run[missing]
    with pytest.raises(bisect.BisectError, match=missing):
        bisect.passes(bisect.CAPTURE, run, REFERENCE, VDD)


@pytest.mark.parametrize("reference", [0.0, -1e-12, float("nan"), float("inf"), None, "200p"])
def test_criterion_refuses_a_reference_that_is_no_positive_time(reference):
    with pytest.raises(bisect.BisectError, match="reference"):
        bisect.passes(bisect.CAPTURE, figures(), reference, VDD)


def test_criterion_refuses_an_unknown_kind():
    with pytest.raises(bisect.BisectError, match="unknown kind"):
        bisect.passes("glitch", figures(), REFERENCE, VDD)


# BISECTION

@pytest.mark.parametrize("prediction", [None, EDGE - 30e-12, EDGE + 30e-12])
def test_bisection_ends_on_a_confirmed_bracket_half_a_picosecond_wide(prediction):
    runs = []
    passing, failing, reforms = bisect.bisect(boundary(EDGE, log=runs), prediction)
    assert failing < EDGE <= passing
    assert passing - failing <= bisect.RESOLUTION
    assert reforms == 0
    assert (passing, True) in runs and (failing, True) in runs


def reach(doublings):
    """Far end of a bracket around a prediction of zero after so many doublings toward the failing side."""
    width, end = 2 * bisect.HALF_BRACKET, bisect.HALF_BRACKET
    for _ in range(doublings):
        width *= 2
        end += width
    return end


@pytest.mark.parametrize("sign", [1, -1])
def test_bracket_forms_after_eight_doublings(sign):
    edge, runs = sign * (reach(bisect.DOUBLINGS) - 1e-12), []
    passing, failing, _ = bisect.bisect(boundary(edge, log=runs), 0.0, what=NAME)
    assert failing < edge <= passing
    assert passing - failing <= bisect.RESOLUTION
    assert max(sign * skew for skew, _ in runs) == pytest.approx(reach(bisect.DOUBLINGS))


@pytest.mark.parametrize("sign", [1, -1])
def test_bracket_that_needs_nine_doublings_is_an_error(sign):
    edge = sign * (reach(bisect.DOUBLINGS) + 1e-12)
    with pytest.raises(bisect.BisectError, match=re.escape(NAME) + ".* after 8 doublings"):
        bisect.bisect(boundary(edge), 0.0, what=NAME)


@pytest.mark.parametrize("prediction", [None, bisect.HALF_BRACKET / 2])
def test_pulse_width_bracket_never_goes_below_the_floor(prediction):
    runs = []
    passing, failing, _ = bisect.bisect(boundary(80e-12, log=runs), prediction, floor=0.0)
    assert failing < 80e-12 <= passing
    assert min(skew for skew, _ in runs) == 0.0


def test_pulse_prediction_below_the_floor_keeps_the_bracket_on_it():
    runs = []
    passing, failing, _ = bisect.bisect(boundary(80e-12, log=runs), -200e-12, floor=0.0)
    assert failing < 80e-12 <= passing
    assert min(skew for skew, _ in runs) >= 0.0


@pytest.mark.parametrize("prediction", [None, 30e-12])
def test_floor_that_passes_is_an_error(prediction):
    with pytest.raises(bisect.BisectError, match="CLK min_pulse_width: passes at the failing floor"):
        bisect.bisect(boundary(-1e-9), prediction, floor=0.0, what="CLK min_pulse_width")


@pytest.mark.parametrize("prediction", [None, EDGE])
def test_bracket_that_passes_low_and_fails_high_is_an_error(prediction):
    def inverted(skew, setting):
        return skew < EDGE
    with pytest.raises(bisect.BisectError, match=re.escape(NAME) + ": passes at .* and fails at"):
        bisect.bisect(inverted, prediction, what=NAME)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_confirmation_forms_the_bracket_again_where_the_tight_setting_moves_it(shift):
    runs = []
    passing, failing, reforms = bisect.bisect(boundary(EDGE, EDGE + shift, runs), EDGE)
    assert failing < EDGE + shift <= passing
    assert passing - failing <= bisect.RESOLUTION
    assert reforms == 1
    assert (passing, True) in runs and (failing, True) in runs


@pytest.mark.parametrize("tight", [False, True])
def test_confirmation_that_never_agrees_is_an_error(tight):
    def run(skew, setting):
        return tight if setting.tight else skew >= EDGE
    with pytest.raises(bisect.BisectError, match=re.escape(NAME)):
        bisect.bisect(run, EDGE, what=NAME)


@pytest.mark.parametrize("tight", [False, True])
def test_confirmation_that_never_agrees_is_an_error_of_the_tight_setting(tight):
    def run(skew, setting):
        return tight if setting.tight else skew >= EDGE
    with pytest.raises(bisect.BisectError, match=f"at the tight setting, {NAME}"):
        bisect.bisect(run, EDGE, what=NAME)


def test_tight_setting_divides_reltol_and_takes_a_quarter_of_the_step():
    normal, tight = dict(bisect.NORMAL.options()), dict(bisect.TIGHT.options())
    assert tight["reltol"] == pytest.approx(normal["reltol"] / 10)
    assert tight["gmin"] == normal["gmin"]
    assert bisect.NORMAL.step() == sample.STEP_MOST
    assert bisect.TIGHT.step() == pytest.approx(sample.STEP_MOST / 4)


def test_fine_setting_is_tight_with_a_picosecond_step():
    assert dict(bisect.FINE.options()) == dict(bisect.TIGHT.options())
    assert bisect.FINE.step() == pytest.approx(1e-12)
    assert {bisect.NORMAL.label, bisect.TIGHT.label, bisect.FINE.label} == {"", " tight", " tight step 1 ps"}


def test_confirmation_runs_at_the_setting_it_is_given():
    runs = []
    passing, failing, _ = bisect.bisect(boundary(EDGE, log=runs), EDGE, confirm=bisect.FINE)
    assert failing < EDGE <= passing
    assert {tight for _, tight in runs} == {False, True}


# SCAN

def test_scan_steps_across_the_centre_at_the_tight_setting():
    runs = []
    found = bisect.scan(boundary(100.1e-12, log=runs), 100e-12)
    assert len(found) == 17
    assert found[0][0] == pytest.approx(98e-12) and found[-1][0] == pytest.approx(102e-12)
    assert all(tight for _, tight in runs)
    assert bisect.scan_boundary(found) == pytest.approx(100.125e-12)


def flagged(pattern):
    return [(float(number), flag == "P") for number, flag in enumerate(pattern)]


@pytest.mark.parametrize("pattern, middle", [("FPPP", 0.5), ("FFFP", 2.5)])
def test_scan_boundary_at_either_end(pattern, middle):
    assert bisect.scan_boundary(flagged(pattern)) == middle


@pytest.mark.parametrize("pattern", ["", "FFFF", "PPPP", "PPFF", "FPPF", "FPFP"])
def test_scan_that_does_not_change_once_from_fail_to_pass_is_an_error(pattern):
    with pytest.raises(bisect.BisectError):
        bisect.scan_boundary(flagged(pattern))


# PREDICTION

SETUP = bisect.Constraint("setup_rising", "D", "CLK", (("rise_constraint", ((("RESET_B", 1),),)),))
PULSE = bisect.Constraint("min_pulse_width", "CLK", "CLK", (("rise_constraint", ((("D", 1), ("RESET_B", 1)),)),))


def point(related, constrained=None, constraint=SETUP):
    return bisect.Point(constraint, "rise_constraint", constraint.tables[0][1][0], related,
                        related if constrained is None else constrained)


def bilinear(x, y):
    return -50e-12 + 30e-12 * x / 1e-9 + 20e-12 * y / 1e-9 + 5e-12 * x * y / 1e-18


@pytest.mark.parametrize("order", [1, -1])
def test_prediction_takes_the_nearest_point_in_log_transition(order):
    target = point(70.71e-12, 500e-12)
    done = [(point(10e-12, 500e-12), -80e-12), (point(866.03e-12, 500e-12), 40e-12)]
    assert bisect.predict(done[::order], target) == -80e-12
    done = [(point(70.71e-12, 866.03e-12), 5e-12), (point(70.71e-12, 10e-12), 9e-12)]
    assert bisect.predict(done[::order], target) == 5e-12


def test_first_point_has_no_prediction():
    assert bisect.predict([], point(10e-12, 10e-12), "bilinear") is None


def test_prediction_follows_the_form_once_it_is_determined():
    corners = [point(x, y) for x in (10e-12, 1500e-12) for y in (10e-12, 1500e-12)]
    done = [(one, bilinear(one.related_slew, one.constrained_slew)) for one in corners]
    target = point(500e-12, 70.71e-12)
    assert bisect.predict(done, target, "bilinear") == pytest.approx(bilinear(500e-12, 70.71e-12), abs=1e-15)
    # three points do not determine the form, so the nearest one is taken
    assert bisect.predict(done[:3], target, "bilinear") == done[2][1]
    # four points in one row leave the form undetermined
    row = [(point(x, 10e-12), bilinear(x, 10e-12)) for x in TRANSITIONS[:4]]
    assert bisect.predict(row, point(1500e-12, 70.71e-12), "bilinear") == row[3][1]


def test_pulse_prediction_follows_its_one_axis_form():
    def width(x):
        return 90e-12 + 40e-12 * math.sqrt(x / 1e-9) + 60e-12 * x / 1e-9
    done = [(point(x, constraint=PULSE), width(x)) for x in (10e-12, 1500e-12, 500e-12)]
    assert bisect.predict(done, point(70.71e-12, constraint=PULSE), "root") == pytest.approx(width(70.71e-12),
                                                                                           abs=1e-15)


# CONSTRAINT FORMS

COEFFICIENTS = {"1": 40e-12, "x": 90e-12, "y": -35e-12, "xy": 12e-12, "rx": -60e-12, "ry": 25e-12,
                "rxry": 18e-12, "rxy": -22e-12, "xry": 9e-12, "lx": -14e-12, "ly": 6e-12, "lxly": 2e-12,
                "lxy": -7e-12, "xly": 4e-12, "xx": 11e-12, "yy": -13e-12, "x32": 5e-12}


def term(name, x, y):
    x, y = x / 1e-9, y / 1e-9
    floor = fit.CONSTRAINT_LOG_FLOOR / fit.CONSTRAINT_SLEW_UNIT
    lx, ly = math.log(x + floor), math.log(y + floor)
    return {"1": 1.0, "x": x, "y": y, "xy": x * y, "rx": math.sqrt(x), "ry": math.sqrt(y),
            "rxry": math.sqrt(x * y), "rxy": math.sqrt(x) * y, "xry": x * math.sqrt(y), "lx": lx, "ly": ly,
            "lxly": lx * ly, "lxy": lx * y, "xly": x * ly, "xx": x * x, "yy": y * y, "x32": x ** 1.5}[name]


def surface(terms, x, y):
    return sum(COEFFICIENTS[name] * term(name, x, y) for name in terms)


OFF_GRID = [(1200e-12, 1200e-12), (30e-12, 1200e-12), (1200e-12, 30e-12), (250e-12, 700e-12)]


@pytest.mark.parametrize("form", sorted(fit.CONSTRAINT_FORMS))
def test_constraint_fit_recovers_each_form(form):
    terms = fit.CONSTRAINT_FORMS[form]
    corners = [surface(terms, x, y) for x in (10e-12, 1500e-12) for y in (10e-12, 1500e-12)]
    assert len({round(value * 1e15) for value in corners}) == 4

    design = plan.constraint_fit_points()
    related = [TRANSITIONS[i] for i, _ in design]
    constrained = [TRANSITIONS[j] for _, j in design]
    model = fit.fit_constraint(related, constrained, [surface(terms, x, y) for x, y in zip(related, constrained)],
                               form)
    assert model.parameters == pytest.approx({name: COEFFICIENTS[name] for name in terms}, rel=1e-6, abs=1e-18)
    every = [(x, y) for x in TRANSITIONS for y in TRANSITIONS] + OFF_GRID
    for x, y in every:
        assert float(model(x, y)) == pytest.approx(surface(terms, x, y), abs=1e-15)


@pytest.mark.parametrize("form", sorted(fit.PULSE_FORMS))
def test_pulse_fit_recovers_each_form(form):
    terms = fit.PULSE_FORMS[form]
    related = [TRANSITIONS[i] for i in (0, 2, 4)]
    model = fit.fit_constraint(related, None, [surface(terms, x, x) for x in related], form)
    for x in [TRANSITIONS[i] for i in (1, 3)] + [30e-12, 1200e-12]:
        assert float(model(x)) == pytest.approx(surface(terms, x, x), abs=1e-15)


def test_constraint_fit_needs_as_many_distinct_points_as_terms():
    related, constrained = [10e-12, 500e-12, 1500e-12] * 2, [10e-12, 500e-12, 10e-12] * 2
    with pytest.raises(fit.FitError, match="distinct"):
        fit.fit_constraint(related, constrained, [1e-12] * 6, "bilinear")
    with pytest.raises(fit.FitError, match="distinct"):
        fit.fit_constraint([10e-12, 500e-12] * 2, None, [1e-12] * 4, "root")
    with pytest.raises(fit.FitError, match="not determined"):
        fit.fit_constraint(TRANSITIONS, [10e-12] * 5, [1e-12] * 5, "bilinear")


@pytest.mark.parametrize("form, constrained", [("cubic", TRANSITIONS), ("root", TRANSITIONS), ("bilinear", None)])
def test_constraint_fit_refuses_an_unknown_form(form, constrained):
    with pytest.raises(fit.FitError, match="unknown constraint form"):
        fit.fit_constraint(TRANSITIONS, constrained, [1e-12] * 5, form)


@pytest.mark.parametrize("related, constrained", [
    ([0.0] + TRANSITIONS[1:], TRANSITIONS),
    (TRANSITIONS, [-10e-12] + TRANSITIONS[1:]),
    ([-10e-12] + TRANSITIONS[1:], None),
])
def test_constraint_fit_refuses_non_positive_transitions(related, constrained):
    form = "linear" if constrained is None else "bilinear"
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_constraint(related, constrained, [1e-12] * 5, form)


# FORM STUDY DESIGNS ON THE BASE INDEX

def test_constraint_designs_lie_on_the_grid_apart_from_the_check_points():
    checks = plan.constraint_check_points()
    assert checks == [(1, 1), (1, 3), (3, 1), (3, 3)]
    for design in plan.CONSTRAINT_DESIGNS:
        fits = plan.constraint_fit_points(design)
        assert not set(fits) & set(checks)
        assert {(0, 0), (0, 4), (4, 0), (4, 4)} <= set(fits)


def test_constraint_design_refuses_another_size():
    with pytest.raises(plan.PlanError):
        plan.constraint_check_points(7)
    with pytest.raises(plan.PlanError):
        plan.constraint_fit_points(size=3)


# PULSE WIDTH INDEX

KIT = [10e-12, 500e-12, 1500e-12]


def test_pulse_index_keeps_the_kit_and_its_log_midpoints_within_its_step():
    index = plan.pulse_index(KIT, 1.4)
    assert len(index) == 17
    assert [round(value * 1e12, 2) for value in index[::4]] == [10.0, 36.84, 135.72, 500.0, 1500.0]
    ratios = [later / earlier for earlier, later in zip(index, index[1:])]
    assert max(ratios) <= 1.4 and min(ratios) > 1.3
    five = plan.insert_midpoints(KIT)
    assert all(any(math.isclose(value, point, rel_tol=1e-12) for point in index) for value in five)


@pytest.mark.parametrize("step, count", [(1.3856, 17), (1.3854, 19), (2.0, 9), (50.0, 5)])
def test_pulse_index_steps_just_either_side_of_the_ratio(step, count):
    # 50 ** (1 / 12) is 1.38555, so a step just below it needs 14 steps in the first kit interval
    assert len(plan.pulse_index(KIT, step)) == count


@pytest.mark.parametrize("kit, step", [([10e-12], 1.4), ([500e-12, 10e-12], 1.4), (KIT, 1.0), (KIT, float("nan")),
                                       (["a", 1e-9], 1.4)])
def test_pulse_index_refuses_a_garbled_kit_or_step(kit, step):
    with pytest.raises(plan.PlanError):
        plan.pulse_index(kit, step)


def test_pulse_order_puts_each_later_point_between_two_earlier_ones():
    index = plan.pulse_index(KIT, 1.4)
    order = plan.pulse_order(index, KIT)
    assert order[:3] == [0, 12, 16] and sorted(order) == list(range(17))
    for number, position in enumerate(order[3:], 3):
        earlier = order[:number]
        assert any(other < position for other in earlier) and any(other > position for other in earlier)


def test_pulse_order_refuses_a_kit_transition_off_the_index():
    index = plan.pulse_index(KIT, 1.4)
    with pytest.raises(plan.PlanError, match="not a point"):
        plan.pulse_order(index, [10e-12, 400e-12, 1500e-12])
    with pytest.raises(plan.PlanError, match="start and end"):
        plan.pulse_order(index, [index[1], 500e-12, 1500e-12])


def test_pulse_checks_lie_between_index_points_below_the_kit_middle_and_in_the_last_interval():
    index = plan.pulse_index(KIT, 1.4)
    checks = plan.pulse_check_transitions(index, KIT)
    assert [round(value * 1e12, 2) for value in checks] == [424.8, 1307.53]
    assert not any(math.isclose(check, value, rel_tol=1e-6) for check in checks for value in index)
    with pytest.raises(plan.PlanError, match="apart from the last"):
        plan.pulse_check_transitions(KIT[:2], KIT[:2])
    with pytest.raises(plan.PlanError, match="not a point"):
        plan.pulse_check_transitions(index, [10e-12, 450e-12, 1500e-12])


@pytest.mark.parametrize("order", [1, -1])
def test_neighbour_prediction_interpolates_between_the_bisected_transitions_on_either_side(order):
    done = [(point(10e-12, constraint=PULSE), 80e-12), (point(500e-12, constraint=PULSE), 180e-12),
            (point(1500e-12, constraint=PULSE), 260e-12), (point(100e-12, constraint=PULSE), 95e-12)][::order]
    assert bisect.predict(done, point(300e-12, constraint=PULSE), bisect.NEIGHBOURS) == pytest.approx(
        95e-12 + 85e-12 * 200 / 400, abs=1e-18)
    # the last interval, and a transition already bisected
    assert bisect.predict(done, point(1250e-12, constraint=PULSE), bisect.NEIGHBOURS) == pytest.approx(
        180e-12 + 80e-12 * 750 / 1000, abs=1e-18)
    assert bisect.predict(done, point(500e-12, constraint=PULSE), bisect.NEIGHBOURS) == 180e-12
    # outside the bisected span the nearest point is taken
    lower = [(point(10e-12, constraint=PULSE), 80e-12), (point(500e-12, constraint=PULSE), 180e-12)][::order]
    assert bisect.predict(lower, point(2000e-12, constraint=PULSE), bisect.NEIGHBOURS) == 180e-12
    assert bisect.predict(lower, point(5e-12, constraint=PULSE), bisect.NEIGHBOURS) == 80e-12
    with pytest.raises(bisect.BisectError):
        bisect.predict([(point(10e-12, 10e-12), 1e-12)], point(20e-12, 20e-12), bisect.NEIGHBOURS)


# GRID PREDICTION
PS = 1e-12
GRID_VALUES = {(100, 100): 10, (100, 300): 14, (100, 500): 30,
               (200, 100): 20, (200, 300): 26, (200, 500): 50,
               (400, 100): 60, (400, 300): 61, (400, 500): 95}  # ps at (related, constrained) in ps


def grid_done(values=GRID_VALUES):
    return [(point(x * PS, y * PS), value * PS) for (x, y), value in values.items()]


@pytest.mark.parametrize("x, y, expected", [
    (150, 200, (10 + 20 + 14 + 26) / 4),  # off the grid in both axes
    (300, 450, 0.125 * 26 + 0.125 * 61 + 0.375 * 50 + 0.375 * 95),  # the last interval of both, u 1/2 and v 3/4
    (200, 400, (26 + 50) / 2),  # on a level of one axis
    (400, 500, 95),  # on a point
])
def test_grid_prediction_reads_the_bisected_rectangle_around_the_point(x, y, expected):
    for done in (grid_done(), grid_done()[::-1]):
        assert bisect.grid_prediction(done, point(x * PS, y * PS)) == pytest.approx(expected * PS, abs=1e-18)
        assert bisect.predict(done, point(x * PS, y * PS), bisect.GRID) == pytest.approx(expected * PS, abs=1e-18)


def test_grid_prediction_needs_every_corner():
    done = grid_done({key: value for key, value in GRID_VALUES.items() if key != (400, 500)})
    target = point(300 * PS, 450 * PS)
    assert bisect.grid_prediction(done, target) is None
    assert bisect.grid_prediction(grid_done(), point(50 * PS, 200 * PS)) is None
    assert bisect.grid_prediction(grid_done(), point(300 * PS, 600 * PS)) is None
    # the predictor form takes over
    assert bisect.predict(done, target, bisect.GRID) == bisect.predict(done, target, fit.CONSTRAINT_PREDICTOR)
    assert bisect.predict(done[:2], target, bisect.GRID) == bisect.predict(done[:2], target)
    assert bisect.predict([], target, bisect.GRID) is None


def test_grid_prediction_is_for_two_axis_tables():
    with pytest.raises(bisect.BisectError, match="two-axis"):
        bisect.predict([(point(10e-12, constraint=PULSE), 80e-12)], point(20e-12, constraint=PULSE), bisect.GRID)


def test_every_point_after_the_kit_is_predicted_from_its_grid():
    job = characterise.plan_cell("hd", CORNER, "dfrtp_1", characterise.read_grid())
    related, constrained = job.axes["constraint"]
    order = plan.constraint_order(related, constrained, *job.axes["constraint_kit"])
    done = []
    for number, (i, j) in enumerate(order):
        target = point(related[i], constrained[j])
        if number >= 9:
            # a bilinear surface is read back exactly from any rectangle
            assert bisect.grid_prediction(done, target) == pytest.approx(bilinear(related[i], constrained[j]),
                                                                         abs=1e-18), (i, j)
        done.append((target, bilinear(related[i], constrained[j])))


# MEASUREMENT

THRESHOLDS = {"output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0}


def request(kind="check", expected=1, before=0, edge=2e-9, stop=4e-9):
    return {"type": kind, "output": "Q", "vdd": VDD, "thresholds": THRESHOLDS, "watch": 1e-9, "edge": edge,
            "stop": stop, "expected": expected, "before": before}


def wave(times, volts):
    return {"time": np.array(times), "q": np.array(volts)}


RISE = wave([0.0, 2.1e-9, 2.3e-9, 4e-9], [0.0, 0.0, VDD, VDD])
GLITCH = wave([0.0, 2.1e-9, 2.3e-9, 2.5e-9, 2.7e-9, 4e-9], [0.0, 0.0, VDD, VDD, 0.0, 0.0])


def test_check_reads_delay_crossings_and_final_level():
    found = measure.measure(RISE, request(), "run")
    assert found == {"delay": pytest.approx(0.2e-9), "crossings": 1, "final": VDD, "expected": 1}
    found = measure.measure(GLITCH, request(expected=0), "run")
    assert found == {"delay": pytest.approx(0.6e-9), "crossings": 2, "final": 0.0, "expected": 0}
    found = measure.check(wave([0.0, 4e-9], [0.0, 0.0]), request(), "run")
    assert found["delay"] is None and found["crossings"] == 0


def test_check_refuses_a_run_that_ends_before_its_window_closes():
    with pytest.raises(measure.MeasureError, match="before its window closes"):
        measure.check(wave([0.0, 2.1e-9, 2.3e-9, 3.9e-9], [0.0, 0.0, VDD, VDD]), request(), "run")


def test_check_refuses_a_state_the_preamble_did_not_set():
    with pytest.raises(measure.MeasureError, match="preamble"):
        measure.check(RISE, request(before=1), "run")


def test_reference_gives_the_delay_of_a_settled_run():
    assert measure.measure(RISE, request("reference"), "run")["delay"] == pytest.approx(0.2e-9)


@pytest.mark.parametrize("volts", [[0.0, 0.0, 0.8, 0.8], [0.0, 0.0, VDD, 0.97 * VDD]])
def test_reference_where_q_never_settles_asks_for_a_longer_window(volts):
    with pytest.raises(measure.WindowError):
        measure.reference(wave([0.0, 2.1e-9, 2.3e-9, 4e-9], volts), request("reference"), "run")


def test_reference_that_crosses_before_the_edge_is_an_error():
    with pytest.raises(measure.MeasureError, match="before the measured edge") as error:
        measure.reference(RISE, request("reference", edge=2.5e-9), "run")
    assert not isinstance(error.value, measure.WindowError)


# PULSES

def test_path_sets_the_points_and_the_level():
    timeline = sample.Timeline(("CLK",), VDD, {"CLK": 0})
    timeline.path("CLK", [(1e-9, 0), (1.1e-9, 0.5), (1.2e-9, 1)])
    timeline.move("CLK", 2e-9, 0.1e-9, 0)
    assert dict(timeline.waveforms())["CLK"] == pytest.approx(
        (0.0, 0.0, 1e-9, 0.0, 1.1e-9, 0.9, 1.2e-9, VDD, 2e-9, VDD, 2.1e-9, 0.0))


@pytest.mark.parametrize("points", [[(1e-9, 0), (2e-9, 1), (1.5e-9, 0)], [(1e-9, 0), (1e-9, 1)], [(0.0, 1)]])
def test_path_refuses_going_back_in_time(points):
    timeline = sample.Timeline(("CLK",), VDD, {"CLK": 0})
    with pytest.raises(cells.CellError, match="before its last point"):
        timeline.path("CLK", points)


def test_path_refuses_ending_off_a_rail():
    timeline = sample.Timeline(("CLK",), VDD, {"CLK": 0})
    with pytest.raises(cells.CellError, match="not at a rail"):
        timeline.path("CLK", [(1e-9, 0), (1.1e-9, 0.5)])


def pulse(width, rest, ramps, threshold=0.9):
    timeline = sample.Timeline(("CLK",), VDD, {"CLK": rest})
    end = bisect._pulse(timeline, "CLK", 1e-9, width, rest, ramps, threshold, VDD)
    points = dict(timeline.waveforms())["CLK"]
    return np.array(points[0::2]), np.array(points[1::2]), end


RAMPS = [{"rise": 100e-12, "fall": 60e-12}, {"rise": 60e-12, "fall": 100e-12}]


@pytest.mark.parametrize("ramps", RAMPS)
@pytest.mark.parametrize("rest", [0, 1])
@pytest.mark.parametrize("threshold", [0.9, 0.6])
@pytest.mark.parametrize("width, trapezoid", [(40e-12, False), (300e-12, True)])
def test_pulse_crosses_the_threshold_width_apart(ramps, rest, threshold, width, trapezoid):
    time, volts, end = pulse(width, rest, ramps, threshold)
    away = 1 if rest == 0 else -1
    assert measure.crossings(time, volts, threshold, away) == pytest.approx([1e-9], abs=1e-18)
    assert measure.crossings(time, volts, threshold, -away) == pytest.approx([1e-9 + width], abs=1e-18)

    # edges at the ramps' rates, ending back at rest
    first, second = ("rise", "fall") if rest == 0 else ("fall", "rise")
    slopes = np.diff(volts) / np.diff(time)
    assert abs(slopes[1]) == pytest.approx(VDD / ramps[first])
    assert abs(slopes[-1]) == pytest.approx(VDD / ramps[second])
    assert volts[-1] == VDD * rest and end == time[-1]

    height = np.abs(volts - VDD * rest)
    if trapezoid:
        assert np.sum(height == VDD) == 2
    else:
        assert height.max() < VDD and len(time) == 4


@pytest.mark.parametrize("rest", [0, 1])
def test_zero_width_pulse_touches_the_threshold_without_crossing(rest):
    _, volts, _ = pulse(0.0, rest, RAMPS[0])
    side = volts - 0.9 if rest == 0 else 0.9 - volts
    assert side.max() == 0.0


# RUNS OF DFRTP_1

def planned(base):
    job = characterise.plan_cell("hdll", CORNER, base, characterise.read_grid())
    return job.bench, job.header, job.spec


def held_at_mid_rail(cell):
    bench, _, _ = cell
    return {node: 0.9 for node in bisect.held_nodes(bench)}


@pytest.fixture(scope="module")
def flop():
    return planned("dfrtp_1")


@pytest.fixture(scope="module")
def held(flop):
    return held_at_mid_rail(flop)


def named(spec, timing_type, pin):
    return next(one for one in bisect.constraints(spec) if one.timing_type == timing_type and one.pin == pin)


def input_crossings(run, header, pin, direction):
    points = dict(run.inputs)[pin]
    level = sample.vdd(header) * header.input_threshold_pct_rise / 100
    return measure.crossings(points[0::2], points[1::2], level, direction)


def test_constraints_of_dfrtp_1(flop):
    _, _, spec = flop
    found = {(one.timing_type, one.pin): (one.related_pin, tuple(table for table, _ in one.tables), one.check)
             for one in bisect.constraints(spec)}
    assert found == {
        ("setup_rising", "D"): ("CLK", ("rise_constraint", "fall_constraint"), bisect.CAPTURE),
        ("hold_rising", "D"): ("CLK", ("rise_constraint", "fall_constraint"), bisect.CAPTURE),
        ("recovery_rising", "RESET_B"): ("CLK", ("rise_constraint",), bisect.CAPTURE),
        ("removal_rising", "RESET_B"): ("CLK", ("rise_constraint",), bisect.KEEP),
        ("min_pulse_width", "CLK"): ("CLK", ("rise_constraint", "fall_constraint"), bisect.CAPTURE),
        ("min_pulse_width", "RESET_B"): ("RESET_B", ("fall_constraint",), bisect.FORCE),
    }
    assert dict(named(spec, "setup_rising", "D").tables)["rise_constraint"] == ((("RESET_B", 1),),)
    assert dict(named(spec, "recovery_rising", "RESET_B").tables)["rise_constraint"] == ((("D", 1),),)
    assert not named(spec, "min_pulse_width", "CLK").two_axis and named(spec, "hold_rising", "D").two_axis
    assert bisect.constraints(cells.read_cell("inv_8")) == []


# skew is sign times (clock crossing minus constrained crossing)
EDGES = [
    ("setup_rising", "D", "rise_constraint", 1, 1),
    ("setup_rising", "D", "fall_constraint", 1, 0),
    ("hold_rising", "D", "rise_constraint", -1, 0),
    ("hold_rising", "D", "fall_constraint", -1, 1),
    ("recovery_rising", "RESET_B", "rise_constraint", 1, 1),
    ("removal_rising", "RESET_B", "rise_constraint", -1, 0),
]


@pytest.mark.parametrize("timing_type, pin, table, sign, expected", EDGES)
@pytest.mark.parametrize("skew", [-120e-12, 0.0, 45e-12])
def test_check_run_places_the_edges_skew_apart(flop, held, timing_type, pin, table, sign, expected, skew):
    bench, header, spec = flop
    constraint = named(spec, timing_type, pin)
    point = bisect.Point(constraint, table, dict(constraint.tables)[table][0], 70.71e-12, 866.03e-12)
    run = bisect.check_sample(bench, header, spec, point, skew, 1e-15, REFERENCE, start=held)
    assert all(np.all(np.diff(points[0::2]) > 0) for _, points in run.inputs)
    assert min(points[2] for _, points in run.inputs if len(points) > 2) >= sample.START * (1 - 1e-9)

    clock = input_crossings(run, header, "CLK", 1)[-1]
    data = input_crossings(run, header, pin, 1 if table == "rise_constraint" else -1)[-1]
    assert sign * (clock - data) == pytest.approx(skew, abs=1e-16)
    assert run.request["type"] == "check"
    assert run.request["edge"] == pytest.approx(clock, abs=1e-16)
    assert run.request["expected"] == expected
    assert run.request["stop"] == pytest.approx(max(clock, data) + bisect.WINDOW_DELAYS * REFERENCE)


# the clock's high pulse captures at its first edge, its low pulse at its second
PULSES = [("CLK", "rise_constraint", 1, 0), ("CLK", "fall_constraint", -1, 1), ("RESET_B", "fall_constraint", -1, 0)]


@pytest.mark.parametrize("pin, table, away, measured", PULSES)
@pytest.mark.parametrize("width", [40e-12, 900e-12])
def test_pulse_run_crosses_the_threshold_width_apart(flop, held, pin, table, away, measured, width):
    bench, header, spec = flop
    constraint = named(spec, "min_pulse_width", pin)
    point = bisect.Point(constraint, table, dict(constraint.tables)[table][0], 70.71e-12, 70.71e-12)
    run = bisect.check_sample(bench, header, spec, point, width, 1e-15, REFERENCE, start=held)
    edges = (input_crossings(run, header, pin, away)[-1], input_crossings(run, header, pin, -away)[-1])
    assert edges[1] - edges[0] == pytest.approx(width, abs=1e-16)
    assert run.request["edge"] == pytest.approx(edges[measured], abs=1e-16)


def test_reference_run_at_the_tight_setting(flop, held):
    bench, header, spec = flop
    constraint = named(spec, "setup_rising", "D")
    point = bisect.Point(constraint, "rise_constraint", (("RESET_B", 1),), 10e-12, 10e-12)
    run = bisect.check_sample(bench, header, spec, point, bisect.REFERENCE_SKEW, 1e-15, None, bisect.TIGHT,
                              start=held)
    assert run.request["type"] == "reference"
    assert run.options == bisect.TIGHT.options()
    assert float(run.analysis.split()[-1]) == pytest.approx(bisect.TIGHT.step())
    assert run.rebuild(4e-9).request["stop"] - run.request["stop"] == pytest.approx(4e-9 - bisect.REFERENCE_SETTLE)


def test_removal_takes_the_reference_of_recovery(flop, held):
    bench, header, spec = flop
    constraint = named(spec, "removal_rising", "RESET_B")
    point = bisect.Point(constraint, "rise_constraint", (("D", 1),), 10e-12, 10e-12)
    with pytest.raises(bisect.BisectError, match="recovery"):
        bisect.check_sample(bench, header, spec, point, bisect.REFERENCE_SKEW, 1e-15, start=held)
    serving = bisect.reference_point(point)
    assert (serving.constraint.timing_type, serving.constraint.check) == ("recovery_rising", bisect.CAPTURE)
    assert bisect.check_sample(bench, header, spec, serving, bisect.REFERENCE_SKEW, 1e-15,
                               start=held).request["expected"] == 1


# HELD STATE
def test_start_run_ends_where_the_measured_edges_would_begin(flop):
    bench, header, spec = flop
    constraint = named(spec, "setup_rising", "D")
    point = bisect.Point(constraint, "rise_constraint", (("RESET_B", 1),), 70.71e-12, 866.03e-12)
    start = bisect.start_sample(bench, header, spec, point, 1e-15)
    assert start.request["type"] == "hold"
    assert start.request["levels"] == {"Q": 0}
    assert set(start.request["nodes"]) == set(start.saves) == set(sample.internal_nets(bench))
    assert [node for node, _ in start.held] == list(bisect.held_nodes(bench)) and not start.holding
    # the preamble stores 0 and D goes back to the level it leaves at the measured edge
    levels = {pin: points[-1] / VDD for pin, points in start.inputs}
    assert levels == {"CLK": 0, "D": 0, "RESET_B": 1}
    assert float(start.analysis.split()[2]) >= start.request["stop"]


def test_check_run_starts_from_the_held_voltages_and_the_start_run_levels(flop):
    bench, header, spec = flop
    constraint = named(spec, "hold_rising", "D")
    point = bisect.Point(constraint, "fall_constraint", (("RESET_B", 1),), 10e-12, 10e-12)
    voltages = {node: 0.001 * number for number, node in enumerate(bisect.held_nodes(bench))}
    run = bisect.check_sample(bench, header, spec, point, 20e-12, 1e-15, REFERENCE, start=voltages)
    start = bisect.start_sample(bench, header, spec, point, 1e-15)
    assert run.holding and dict(run.held) == voltages
    assert {pin: points[1] for pin, points in run.inputs} == {pin: points[-1] for pin, points in start.inputs}
    deck = bench.deck(run)
    assert "Vrelease release 0 pwl(0 1 1e-12 1 2e-12 0)" in deck
    assert "alter vheld_3 = 0.003" in bench.commands(run)


@pytest.mark.parametrize("drop", [None, "q", "xdut.s0"])
def test_check_run_without_every_held_voltage_is_an_error(flop, held, drop):
    bench, header, spec = flop
    point = bisect.Point(named(spec, "setup_rising", "D"), "rise_constraint", (("RESET_B", 1),), 10e-12, 10e-12)
    start = None if drop is None else {node: volts for node, volts in held.items() if node != drop}
    with pytest.raises(bisect.BisectError, match="held voltage of every node"):
        bisect.check_sample(bench, header, spec, point, 0.0, 1e-15, REFERENCE, start=start)


def test_decks_without_a_held_state_carry_no_pull(flop):
    bench, header, spec = flop
    arc = spec.arcs[0]
    one = sample.edge_sample(bench, header, spec, arc, arc.side_states[0], 10e-12, 1e-15, 1e-9)
    assert "release" not in bench.deck(one) and not any("vheld" in line for line in bench.commands(one))


# SEPARABLE FORM OF THE FORM STUDY
GRID = [10e-12, 70.71e-12, 500e-12, 866.03e-12, 1500e-12]


def separable_table():
    """Levels that bend between the kit's transitions, and a coupling of each adopted term."""
    related_effect = [0.0, -18e-12, -74e-12, -96e-12, -117e-12]
    constrained_effect = [0.0, 20e-12, 161e-12, 252e-12, 379e-12]
    values = np.zeros((5, 5))
    for i, x in enumerate(GRID):
        for j, y in enumerate(GRID):
            u, v = x / 1e-9, y / 1e-9
            values[i, j] = 86e-12 + related_effect[i] + constrained_effect[j] + 1e-12 * (3 * u * v - 2 * u * v ** 0.5
                                                                                         + u ** 0.5 * v)
    return values


def test_separable_form_recovers_the_table_from_its_design():
    values = separable_table()
    design = plan.constraint_fit_points()
    fitted = fit.fit_constraint([GRID[i] for i, _ in design], [GRID[j] for _, j in design],
                                [values[i, j] for i, j in design], "levels_coupled_3", levels=(GRID, GRID))
    related, constrained = np.meshgrid(GRID, GRID, indexing="ij")
    assert np.allclose(fitted(related, constrained), values, atol=1e-18, rtol=0)
    for i, j in plan.constraint_check_points():
        assert float(fitted(GRID[i], GRID[j])) == pytest.approx(values[i, j], abs=1e-18)


def test_separable_form_is_known_at_grid_levels_only():
    values = separable_table()
    design = plan.constraint_fit_points()
    fitted = fit.fit_constraint([GRID[i] for i, _ in design], [GRID[j] for _, j in design],
                                [values[i, j] for i, j in design], "levels_coupled_3", levels=(GRID, GRID))
    with pytest.raises(fit.FitError, match="grid levels only"):
        fitted(200e-12, GRID[0])
    with pytest.raises(fit.FitError, match="grid levels only"):
        fitted(GRID[0], 1200e-12)


def test_separable_form_needs_every_level_and_the_levels():
    values = separable_table()
    design = [point for point in plan.constraint_fit_points() if point[0] != 3]
    with pytest.raises(fit.FitError):
        fit.fit_constraint([GRID[i] for i, _ in design], [GRID[j] for _, j in design],
                           [values[i, j] for i, j in design], "levels_coupled_3", levels=(GRID, GRID))
    design = plan.constraint_fit_points()
    with pytest.raises(fit.FitError, match="grid levels"):
        fit.fit_constraint([GRID[i] for i, _ in design], [GRID[j] for _, j in design],
                           [values[i, j] for i, j in design], "levels_coupled_3")


# SHARED RUNS OF A SESSION
class FakeRuns:
    """A session that answers start, reference and check runs; each check passes from its point's boundary up."""

    def __init__(self, boundaries):
        self.boundaries = boundaries  # point text (without the skew) to boundary in seconds
        self.ran = self.cached = 0
        self.seconds = 0.0
        self.kinds = []

    def one(self, run):
        request = run.request
        self.ran += 1
        self.seconds += 0.1
        self.kinds.append((request["type"], run.title))
        if request["type"] == "hold":
            names = request["nodes"] + [output.lower() for output in request["levels"]]
            return {"nodes": {name: 0.0 for name in names}}
        if request["type"] == "reference":
            return {"delay": REFERENCE, "crossings": 1, "final": VDD * request["expected"],
                    "expected": request["expected"]}
        found = re.search(r"^(.*) skew (\S+) ps", run.title)
        skew = float(found[2]) * 1e-12
        passed = skew >= self.boundaries[found[1]]
        # a capture crosses once when it passes; a kept value never crosses unless it fails
        keep = "removal" in run.title
        return {"delay": REFERENCE if passed else None, "crossings": int(passed != keep),
                "final": VDD * request["expected"], "expected": request["expected"]}


def session_points(spec):
    setup, recovery = named(spec, "setup_rising", "D"), named(spec, "recovery_rising", "RESET_B")
    points = [bisect.Point(setup, "rise_constraint", (("RESET_B", 1),), related, constrained)
              for related in (10e-12, 500e-12) for constrained in (10e-12, 70.71e-12)]
    points += [bisect.Point(recovery, "rise_constraint", (("D", 1),), related, 10e-12) for related in (10e-12, 500e-12)]
    return points


def test_a_session_shares_references_by_timed_pin_and_transition_and_start_runs_by_state(flop):
    bench, header, spec = flop
    points = session_points(spec)
    runs, shared = FakeRuns({point.text(): 40e-12 + 10e-12 * number for number, point in enumerate(points)}), \
        bisect.Shared()
    traces = [bisect.bisect_point(runs, bench, header, spec, point, 1e-15, None, shared) for point in points]
    assert [trace.value for trace in traces] == pytest.approx([40e-12 + 10e-12 * n for n in range(len(points))],
                                                               abs=bisect.RESOLUTION)
    references = [title for kind, title in runs.kinds if kind == "reference"]
    starts = [title for kind, title in runs.kinds if kind == "hold"]
    # a reference for each pair of transitions of each pin, at the normal and the tight setting, and one start
    # run a pin and setting
    assert len(references) == (4 + 2) * 2 and len(set(references)) == len(references)
    assert len(starts) == 2 * 2
    record = shared.record()
    assert sum(entry["users"] for name, entry in record.items() if name.startswith("reference")) == 2 * len(points)
    # every setup point shares its start runs and none of its references
    starts_of = [{name for name in trace.shared if name.startswith("start")} for trace in traces]
    assert starts_of[0] == starts_of[1] == starts_of[3] != starts_of[4]
    assert not set(traces[0].shared) - starts_of[0] & set(traces[1].shared) - starts_of[1]


def test_points_that_share_every_transition_share_their_reference(flop):
    bench, header, spec = flop
    point = session_points(spec)[0]
    again = bisect.Point(point.constraint, point.table, point.state, point.related_slew, point.constrained_slew)
    runs, shared = FakeRuns({point.text(): 40e-12}), bisect.Shared()
    first = bisect.bisect_point(runs, bench, header, spec, point, 1e-15, None, shared)
    second = bisect.bisect_point(runs, bench, header, spec, again, 1e-15, 45e-12, shared)
    assert first.shared == second.shared
    assert sum(1 for kind, _ in runs.kinds if kind == "reference") == 2


def test_points_of_another_setting_take_references_of_their_own(flop):
    bench, header, spec = flop
    point = session_points(spec)[0]
    runs, shared = FakeRuns({point.text(): 40e-12}), bisect.Shared()
    bisect.bisect_point(runs, bench, header, spec, point, 1e-15, None, shared, bisect.FINE)
    titles = [title for kind, title in runs.kinds if kind in ("reference", "hold")]
    assert any("tight step 1 ps" in title for title in titles)
    assert not any(" tight load" in title for title in titles)


@pytest.mark.parametrize("timing_type, pin, state", [("setup_rising", "D", (("RESET_B", 1),)),
                                                     ("recovery_rising", "RESET_B", (("D", 1),))])
def test_reference_point_of_a_flip_flop_setup_or_recovery_keeps_both_transitions(flop, timing_type, pin, state):
    _, _, spec = flop
    constraint = named(spec, timing_type, pin)
    table = constraint.tables[-1][0]
    first, second, third = (bisect.Point(constraint, table, state, related, constrained)
                            for related, constrained in ((70.71e-12, 10e-12), (70.71e-12, 1500e-12),
                                                         (1500e-12, 10e-12)))
    assert bisect.reference_point(first, spec) == first
    assert bisect.reference_point(first, spec) != bisect.reference_point(second, spec)
    assert bisect.reference_point(first, spec) != bisect.reference_point(third, spec)


def test_reference_point_of_a_flip_flop_hold_shares_across_the_constrained_transition(flop):
    _, _, spec = flop
    hold = named(spec, "hold_rising", "D")
    first, second, third = (bisect.Point(hold, "rise_constraint", (("RESET_B", 1),), related, constrained)
                            for related, constrained in ((70.71e-12, 10e-12), (70.71e-12, 1500e-12),
                                                         (1500e-12, 10e-12)))
    serving = bisect.Point(hold, "rise_constraint", (("RESET_B", 1),), 70.71e-12, 70.71e-12)
    assert bisect.reference_point(first, spec) == bisect.reference_point(second, spec) == serving
    assert bisect.reference_point(third, spec) != serving
    # without the cell the transitions stay as they are
    assert bisect.reference_point(first) == first


def test_reference_point_serves_both_clock_pulse_tables(flop):
    _, _, spec = flop
    pulse = named(spec, "min_pulse_width", "CLK")
    high, low = (bisect.Point(pulse, table, (("D", 1), ("RESET_B", 1)), 70.71e-12, 70.71e-12)
                 for table in ("rise_constraint", "fall_constraint"))
    assert bisect.reference_point(low, spec) == bisect.reference_point(high, spec)
    reset = named(spec, "min_pulse_width", "RESET_B")
    one = bisect.Point(reset, "fall_constraint", (("CLK", 0), ("D", 1)), 70.71e-12, 70.71e-12)
    assert bisect.reference_point(one, spec) == one


@pytest.mark.parametrize("boundary", [40.1e-12, 40.4e-12])
def test_refined_passing_end_narrows_the_confirmed_bracket(flop, boundary):
    bench, header, spec = flop
    point = session_points(spec)[0]
    runs = FakeRuns({point.text(): boundary})
    trace = bisect.bisect_point(runs, bench, header, spec, point, 1e-15, 41e-12, refine=bisect.RESOLUTION / 8)
    assert trace.bracket[0] < boundary <= trace.value and trace.value - trace.bracket[0] <= bisect.RESOLUTION
    assert boundary <= trace.refined <= boundary + bisect.RESOLUTION / 8 and trace.refined <= trace.value


def test_removal_shares_the_start_run_of_the_recovery_that_serves_it(flop):
    bench, header, spec = flop
    removal, recovery = named(spec, "removal_rising", "RESET_B"), named(spec, "recovery_rising", "RESET_B")
    point = bisect.Point(removal, "rise_constraint", (("D", 1),), 10e-12, 10e-12)
    serving = bisect.reference_point(point, spec)
    assert serving.constraint.timing_type == recovery.timing_type
    assert bisect.start_name(bench, header, spec, point) == bisect.start_name(bench, header, spec, serving)
    runs, shared = FakeRuns({point.text(): 150e-12}), bisect.Shared()
    bisect.bisect_point(runs, bench, header, spec, point, 1e-15, 150e-12, shared)
    assert sum(1 for kind, _ in runs.kinds if kind == "hold") == 2  # one a setting


def test_start_runs_of_other_preparing_edges_are_told_apart(flop):
    bench, header, spec = flop
    pulse = named(spec, "min_pulse_width", "CLK")
    names = {bisect.start_name(bench, header, spec, bisect.Point(pulse, table, state, 10e-12, 10e-12))
             for table, states in pulse.tables for state in states}
    setup = named(spec, "setup_rising", "D")
    names |= {bisect.start_name(bench, header, spec, bisect.Point(setup, table, (("RESET_B", 1),), 10e-12, 10e-12))
              for table in ("rise_constraint", "fall_constraint")}
    assert len(names) == 6


def test_start_run_saves_the_internal_nets_and_holds_the_outputs_too(flop):
    bench, header, spec = flop
    point = bisect.Point(named(spec, "recovery_rising", "RESET_B"), "rise_constraint", (("D", 1),), 10e-12, 10e-12)
    start = bisect.start_sample(bench, header, spec, point, 1e-15)
    assert list(start.saves) == start.request["nodes"] == sample.internal_nets(bench)
    assert [node for node, _ in start.held] == sample.internal_nets(bench) + ["q"]


# RUNS OF DLRTP_1
@pytest.fixture(scope="module")
def latch():
    return planned("dlrtp_1")


@pytest.fixture(scope="module")
def latch_held(latch):
    return held_at_mid_rail(latch)


def test_constraints_of_dlrtp_1(latch):
    _, _, spec = latch
    found = {(one.timing_type, one.pin): (one.related_pin, one.tables, one.check)
             for one in bisect.constraints(spec)}
    data = ((("RESET_B", 1),),)
    assert found == {
        ("setup_falling", "D"): ("GATE", (("rise_constraint", data), ("fall_constraint", data)), bisect.CAPTURE),
        ("hold_falling", "D"): ("GATE", (("rise_constraint", data), ("fall_constraint", data)), bisect.KEEP),
        ("recovery_falling", "RESET_B"): ("GATE", (("rise_constraint", ((("D", 1),),)),), bisect.CAPTURE),
        ("removal_falling", "RESET_B"): ("GATE", (("rise_constraint", ((("D", 1),),)),), bisect.KEEP),
        # the enable's high pulse opens the latch on a 1 and on a 0
        ("min_pulse_width", "GATE"): ("GATE", (("rise_constraint", ((("D", 1), ("RESET_B", 1)),
                                                                    (("D", 0), ("RESET_B", 1)))),), bisect.CAPTURE),
        ("min_pulse_width", "RESET_B"): ("RESET_B", (("fall_constraint", ((("D", 1), ("GATE", 0)),)),), bisect.FORCE),
    }


# skew is sign times (closing crossing minus constrained crossing); the measured edge is the timed one
LATCH_EDGES = [
    ("setup_falling", "D", "rise_constraint", 1, "D", 1, 0),
    ("setup_falling", "D", "fall_constraint", 1, "D", 0, 1),
    ("hold_falling", "D", "rise_constraint", -1, "GATE", 0, 0),
    ("hold_falling", "D", "fall_constraint", -1, "GATE", 1, 1),
    ("recovery_falling", "RESET_B", "rise_constraint", 1, "RESET_B", 1, 0),
    ("removal_falling", "RESET_B", "rise_constraint", -1, "GATE", 0, 0),
]


@pytest.mark.parametrize("timing_type, pin, table, sign, measured, expected, before", LATCH_EDGES)
@pytest.mark.parametrize("skew", [-120e-12, 0.0, 45e-12])
def test_latch_run_closes_the_open_latch_skew_from_the_constrained_edge(latch, latch_held, timing_type, pin, table,
                                                                        sign, measured, expected, before, skew):
    bench, header, spec = latch
    constraint = named(spec, timing_type, pin)
    point = bisect.Point(constraint, table, dict(constraint.tables)[table][0], 70.71e-12, 866.03e-12)
    run = bisect.check_sample(bench, header, spec, point, skew, 1e-15, REFERENCE, start=latch_held)
    start = bisect.start_sample(bench, header, spec, point, 1e-15)
    assert dict(start.inputs)["GATE"][-1] == VDD and dict(run.inputs)["GATE"][1] == VDD

    # one edge of the enable, a fall
    assert input_crossings(run, header, "GATE", 1).size == 0
    [closing] = input_crossings(run, header, "GATE", -1)
    [other] = input_crossings(run, header, pin, 1 if table == "rise_constraint" else -1)
    assert sign * (closing - other) == pytest.approx(skew, abs=1e-16)
    assert run.request["edge"] == pytest.approx({"GATE": closing, pin: other}[measured], abs=1e-16)
    assert (run.request["expected"], run.request["before"]) == (expected, before)


def test_latch_setup_at_a_positive_skew_puts_the_data_first(latch, latch_held):
    bench, header, spec = latch
    point = bisect.Point(named(spec, "setup_falling", "D"), "rise_constraint", (("RESET_B", 1),), 10e-12, 10e-12)
    run = bisect.check_sample(bench, header, spec, point, 45e-12, 1e-15, REFERENCE, start=latch_held)
    [closing], [data] = input_crossings(run, header, "GATE", -1), input_crossings(run, header, "D", 1)
    assert data < closing and closing - data == pytest.approx(45e-12, abs=1e-16)
    assert run.request["edge"] == pytest.approx(data, abs=1e-16)


def test_latch_hold_has_no_reference_run_of_its_own(latch, latch_held):
    bench, header, spec = latch
    hold, setup = named(spec, "hold_falling", "D"), named(spec, "setup_falling", "D")
    point = bisect.Point(hold, "rise_constraint", (("RESET_B", 1),), 10e-12, 10e-12)
    with pytest.raises(bisect.BisectError, match="hold_falling keeps the output still"):
        bisect.check_sample(bench, header, spec, point, bisect.REFERENCE_SKEW, 1e-15, start=latch_held)
    serving = bisect.reference_point(point, spec)
    assert serving.constraint == setup and setup.check == bisect.CAPTURE
    run = bisect.check_sample(bench, header, spec, serving, bisect.REFERENCE_SKEW, 1e-15, start=latch_held)
    assert run.request["type"] == "reference"


def test_latch_recovery_on_a_pin_that_is_not_asynchronous_fails(latch, latch_held):
    bench, header, spec = latch
    wrong = bisect.Constraint("recovery_falling", "D", "GATE", (("rise_constraint", ((("RESET_B", 1),),)),))
    point = bisect.Point(wrong, "rise_constraint", (("RESET_B", 1),), 10e-12, 10e-12)
    with pytest.raises(bisect.BisectError, match="D is no asynchronous pin of the latch"):
        bisect.check_sample(bench, header, spec, point, 0.0, 1e-15, REFERENCE, start=latch_held)


@pytest.mark.parametrize("timing_type, pin, state, serving_type", [
    ("setup_falling", "D", (("RESET_B", 1),), "setup_falling"),
    ("hold_falling", "D", (("RESET_B", 1),), "setup_falling"),
    ("recovery_falling", "RESET_B", (("D", 1),), "recovery_falling"),
    ("removal_falling", "RESET_B", (("D", 1),), "recovery_falling"),
])
def test_latch_points_share_one_reference_across_the_closing_transition(latch, timing_type, pin, state,
                                                                       serving_type):
    _, _, spec = latch
    constraint = named(spec, timing_type, pin)
    serving = named(spec, serving_type, pin)
    points = [bisect.Point(constraint, "rise_constraint", state, related, 866.03e-12)
              for related in (10e-12, 1500e-12)]
    assert [bisect.reference_point(point, spec) for point in points] == [
        bisect.Point(serving, "rise_constraint", state, 866.03e-12, 866.03e-12)] * 2
    other = bisect.Point(constraint, "rise_constraint", state, 10e-12, 10e-12)
    assert bisect.reference_point(other, spec) != bisect.reference_point(points[0], spec)


# HISTORIES
class FakeHeldRuns(FakeRuns):
    """FakeRuns that also solves held operating points, each node at a voltage of its own."""

    def __init__(self, boundaries):
        super().__init__(boundaries)
        self.decks = []
        self.checks = []

    def points(self, deck):
        self.ran += 1
        self.decks.append(deck)
        return {"states": [{"name": state["name"], "nodes": {node: 0.25 for node in state["nodes"]}}
                           for state in deck.request["states"]]}

    def one(self, run):
        if run.request["type"] == "check":
            self.checks.append(run)
        return super().one(run)


def test_held_long_points_start_from_the_operating_point_solved_once_a_session(flop):
    bench, header, spec = flop
    points = [bisect.Point(one.constraint, one.table, one.state, one.related_slew, one.constrained_slew,
                           bisect.LONG) for one in session_points(spec)]
    runs = FakeHeldRuns({point.text(): 40e-12 for point in points})
    job = bisect.Job(bench, header, spec, 1e-15, (("setup", tuple(points[:4])), ("recovery", tuple(points[4:]))),
                     "setup_long")
    result = job.run(runs)
    # one deck for every state of the session, each node seeded by its held-brief start run (0 V in FakeRuns)
    assert len(runs.decks) == 1 and len(runs.decks[0].request["states"]) == 2
    nodesets = [text for text in runs.decks[0].lines if text.startswith(".nodeset")]
    assert sorted(nodesets) == sorted(f".nodeset v(x{number}.{node})=0" for number in range(2)
                                      for node in bisect.held_nodes(bench))
    assert all(title.startswith("start") for kind, title in runs.kinds if kind == "hold")
    assert all(dict(run.held) == {node: 0.25 for node in bisect.held_nodes(bench)} for run in runs.checks)
    assert all("held long" in run.title for run in runs.checks)
    assert [trace.value for traces in result["traces"].values() for trace in traces] == pytest.approx(
        [40e-12] * len(points), abs=bisect.RESOLUTION)


def test_held_brief_points_solve_no_operating_point(flop):
    bench, header, spec = flop
    points = session_points(spec)[:2]
    runs = FakeHeldRuns({point.text(): 40e-12 for point in points})
    bisect.Job(bench, header, spec, 1e-15, (("setup", tuple(points)),), "setup").run(runs)
    assert not runs.decks
    assert all(dict(run.held) == {node: 0.0 for node in bisect.held_nodes(bench)} for run in runs.checks)


def test_held_long_reference_is_held_long_too(flop):
    _, _, spec = flop
    point = bisect.Point(named(spec, "removal_rising", "RESET_B"), "rise_constraint", (("D", 1),), 10e-12, 10e-12,
                         bisect.LONG)
    assert bisect.reference_point(point, spec).history == bisect.LONG
    assert point.briefly().history == bisect.BRIEF and point.briefly().text() + " held long" == point.text()


class FakeForcedRuns(FakeRuns):
    """A pulse on an asynchronous pin that always forces Q, 1.11 times the wide pulse's delay just short of its
    state's boundary and 1.09 times just past it."""

    def one(self, run):
        request = run.request
        if request["type"] != "check":
            return super().one(run)
        self.ran += 1
        found = re.search(r"^(.*) skew (\S+) ps", run.title)
        skew = float(found[2]) * 1e-12
        share = 1.09 if skew >= self.boundaries[found[1]] else 1.11
        return {"delay": share * REFERENCE, "crossings": 1, "final": VDD * request["expected"],
                "expected": request["expected"]}


@pytest.mark.parametrize("widths", [(120e-12, 190e-12), (190e-12, 120e-12)])
def test_asynchronous_pulse_is_bisected_to_the_forced_delay_limit_in_each_clock_state(flop, widths):
    bench, header, spec = flop
    pulse = named(spec, "min_pulse_width", "RESET_B")
    table, states = pulse.tables[0]
    assert sorted(dict(state)["CLK"] for state in states) == [0, 1]
    points = [bisect.Point(pulse, table, state, 70.71e-12, 70.71e-12) for state in states]
    runs = FakeForcedRuns({point.text(): width for point, width in zip(points, widths)})
    job = bisect.Job(bench, header, spec, 1e-15, tuple(((index,), (point,)) for index, point in enumerate(points)),
                     "pulse_RESET_B")
    result = job.run(runs)
    values = [result["traces"][(index,)][0].value for index in range(len(points))]
    # each state passes from the width where its forced delay drops from 1.11 to 1.09 times its reference
    assert values == pytest.approx(list(widths), abs=bisect.RESOLUTION)
    assert all(width <= value for width, value in zip(widths, values))
    references = [title for kind, title in runs.kinds if kind == "reference"]
    assert len(references) == 2 * 2 and all(sum(f"CLK={level}" in title for title in references) == 2
                                             for level in (0, 1))


def test_held_operating_points_out_of_order_are_an_error(flop):
    bench, header, spec = flop
    points = [bisect.Point(one.constraint, one.table, one.state, one.related_slew, one.constrained_slew,
                           bisect.LONG) for one in session_points(spec)]

    class Reversed(FakeHeldRuns):
        def points(self, deck):
            found = super().points(deck)
            return {"states": found["states"][::-1]}

    runs = Reversed({point.text(): 40e-12 for point in points})
    with pytest.raises(bisect.BisectError, match="in order"):
        bisect.held_long(runs, bisect.Shared(), bench, header, spec, [points[0], points[-1]], 1e-15)


# HISTORY AFTER A CLEAR
LATCH_KINDS = [("setup_falling", "D"), ("hold_falling", "D"), ("recovery_falling", "RESET_B"),
               ("removal_falling", "RESET_B"), ("min_pulse_width", "GATE"), ("min_pulse_width", "RESET_B")]


def cleared(point):
    return bisect.Point(point.constraint, point.table, point.state, point.related_slew, point.constrained_slew,
                        bisect.CLEARED)


def pairs(points):
    return list(zip(points[0::2], points[1::2]))


@pytest.mark.parametrize("timing_type, pin", LATCH_KINDS)
def test_start_run_after_a_clear_releases_reset_b_a_quiet_time_before_the_preamble(latch, timing_type, pin):
    bench, header, spec = latch
    constraint = named(spec, timing_type, pin)
    table, states = constraint.tables[-1]
    brief = bisect.Point(constraint, table, states[-1], 10e-12, 10e-12)
    first, second = (bisect.start_sample(bench, header, spec, one, 1e-15) for one in (brief, cleared(brief)))
    ramp = header.ramp(sample.PREAMBLE_SLEW, "rise")
    shift = ramp + sample.QUIET
    for (name, before), (other, after) in zip(first.inputs, second.inputs):
        assert name == other
        old, new = pairs(before), pairs(after)
        if name == "RESET_B":
            # asserted from the operating point, released by a fast edge at the first edge time
            assert np.ravel(new[:3]) == pytest.approx([0.0, 0.0, sample.START, 0.0, sample.START + ramp, VDD])
            assert old[0] == (0.0, VDD)
            new = [old[0]] + new[3:]
        # every later edge is the brief history's, later by the release and a quiet time
        assert new[0] == old[0]
        assert np.ravel([(time - shift, volts) for time, volts in new[1:]]) == pytest.approx(np.ravel(old[1:]))
    assert second.request["stop"] == pytest.approx(first.request["stop"] + shift)
    assert second.request["levels"] == first.request["levels"]
    assert bisect.start_name(bench, header, spec, brief) != bisect.start_name(bench, header, spec, cleared(brief))


@pytest.mark.parametrize("timing_type, pin", LATCH_KINDS[:3])
def test_check_runs_after_a_clear_differ_from_the_brief_ones_only_in_their_held_state(latch, latch_held, timing_type,
                                                                                      pin):
    bench, header, spec = latch
    constraint = named(spec, timing_type, pin)
    table, states = constraint.tables[0]
    brief = bisect.Point(constraint, table, states[0], 70.71e-12, 866.03e-12)
    first, second = (bisect.check_sample(bench, header, spec, one, 20e-12, 1e-15, REFERENCE, start=latch_held)
                     for one in (brief, cleared(brief)))
    assert first.inputs == second.inputs and first.request == second.request
    assert second.title == first.title.replace(" skew", " after a clear skew")


def test_latch_session_after_a_clear_takes_start_runs_and_references_of_its_own(latch):
    bench, header, spec = latch
    setup = named(spec, "setup_falling", "D")
    briefs = [bisect.Point(setup, table, (("RESET_B", 1),), related, 86.6e-12)
              for table in ("rise_constraint", "fall_constraint") for related in (10e-12, 750e-12)]
    points = briefs + [cleared(point) for point in briefs]
    values = [30e-12 + 2e-12 * number for number in range(len(points))]
    runs = FakeHeldRuns({point.text(): value for point, value in zip(points, values)})
    job = bisect.Job(bench, header, spec, 1e-15, ((("brief",), tuple(briefs)), (("cleared",), tuple(points[4:]))),
                     "setup")
    result = job.run(runs)
    assert [trace.value for key in (("brief",), ("cleared",)) for trace in result["traces"][key]] == pytest.approx(
        values, abs=bisect.RESOLUTION)
    assert not runs.decks
    starts = [title for kind, title in runs.kinds if kind == "hold"]
    references = [title for kind, title in runs.kinds if kind == "reference"]
    # a start run a table and setting in each history, and a reference a table and setting in each history
    assert len(starts) == len(set(starts)) == 2 * 2 * 2
    assert len(references) == len(set(references)) == 2 * 2 * 2
    assert sum("after a clear" in title for title in references) == 2 * 2
    assert all(("after a clear" in run.title) == (run.title.split(" skew")[0] in {one.text() for one in points[4:]})
               for run in runs.checks)


def test_a_latch_without_an_asynchronous_pin_has_no_history_after_a_clear(latch):
    bench, header, spec = latch
    bare = dataclasses.replace(spec, sequential=dataclasses.replace(spec.sequential, clear=None))
    assert bisect.further_histories(bare) == () and bisect.further_histories(spec) == (bisect.CLEARED,)
    point = bisect.Point(named(bare, "setup_falling", "D"), "rise_constraint", (), 10e-12, 10e-12, bisect.CLEARED)
    with pytest.raises(bisect.BisectError, match="no asynchronous pin to clear it with"):
        bisect.start_sample(bench, header, bare, point, 1e-15)
