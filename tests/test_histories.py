import numpy as np
import pytest

from shelfchar import bisect, cells, characterise, histories, history_study
from shelfchar.__main__ import built_cells

CORNER = "tt_025C_1v80"


def row(largest, written="brief", **changes):
    fields = {"library": "sky130_fd_sc_hdll", "cell": "dfrtp_1", "kind": "setup", "points": 18,
              "largest_ps": largest, "written": written, **changes}
    return "[[kind]]\n" + "\n".join(f"{key} = {value!r}".replace("'", '"') for key, value in fields.items()) + "\n"


def test_a_history_is_dropped_just_below_the_bound_and_not_at_it(tmp_path):
    path = tmp_path / "histories.toml"
    path.write_text(row(0.49))
    assert histories.read(path) == {("sky130_fd_sc_hdll", "dfrtp_1", "setup"): (bisect.BRIEF,)}
    path.write_text(row(0.49, "long"))
    assert histories.read(path) == {("sky130_fd_sc_hdll", "dfrtp_1", "setup"): (bisect.LONG,)}
    path.write_text(row(0.5))
    with pytest.raises(histories.HistoryError, match="not less than 0.5 ps"):
        histories.read(path)
    path.write_text(row(11.0, "both"))
    assert histories.read(path)[("sky130_fd_sc_hdll", "dfrtp_1", "setup")] == bisect.HISTORIES


@pytest.mark.parametrize("text", [
    "[[kind]\n", "", row(0.2, "sometimes"), row(0.2) + row(0.3), row(0.2).replace("points = 18\n", ""),
    row(0.2, points=0), row(-0.1), row("0.2"), row(0.2) + "extra = 1\n",
])
def test_garbled_history_decisions_are_refused(tmp_path, text):
    path = tmp_path / "histories.toml"
    path.write_text(text)
    with pytest.raises(histories.HistoryError):
        histories.read(path)


def test_missing_history_decisions_are_refused(tmp_path):
    with pytest.raises(histories.HistoryError, match="cannot read"):
        histories.read(tmp_path / "none.toml")


def test_a_kind_the_study_has_not_seen_takes_both_histories():
    spec = cells.read_cell("dfrtp_1")
    assert histories.bisected({}, "sky130_fd_sc_hd", "dfrtp_1", "removal", spec) == bisect.HISTORIES


@pytest.mark.parametrize("decided", [(bisect.BRIEF,), (bisect.LONG,), bisect.HISTORIES])
def test_the_latch_takes_the_history_after_a_clear_whatever_the_study_decided(decided):
    spec = cells.read_cell("dlrtp_1")
    decisions = {("sky130_fd_sc_hdll", "dlrtp_1", "hold"): decided}
    assert histories.bisected(decisions, "sky130_fd_sc_hdll", "dlrtp_1", "hold", spec) == decided + (bisect.CLEARED,)


@pytest.mark.parametrize("base, further", [("dlrtp_1", (bisect.CLEARED,)), ("dfrtp_1", ()), ("dfstp_2", ()),
                                           ("inv_8", ())])
def test_only_a_latch_with_an_asynchronous_pin_is_bisected_after_a_clear(base, further):
    assert bisect.further_histories(cells.read_cell(base)) == further


@pytest.mark.parametrize("library", ["hdll", "hd"])
@pytest.mark.parametrize("base", [base for base in built_cells("cells/release1.list")[0]
                                  if base not in ("inv_8", "a21oi_2")])
def test_every_session_bisects_both_histories_where_the_study_dropped_neither(library, base):
    decisions = histories.read()
    job = characterise.plan_cell(library, CORNER, base, characterise.read_grid())
    found = {}
    for part in characterise.constraint_jobs(job, decisions=decisions):
        for _, points in part.tables:
            for point in points:
                kind = characterise.session_part(point.constraint.timing_type, point.constraint.pin)
                found.setdefault(kind, set()).add(point.history)
                assert part.part == kind + ("" if point.history == bisect.BRIEF else f"_{point.history}")
    assert found
    for kind, bisected in found.items():
        assert tuple(sorted(bisected)) == tuple(sorted(histories.bisected(decisions, job.bench.library, base, kind,
                                                                          job.spec)))
        assert (bisect.CLEARED in bisected) == (base == "dlrtp_1")


@pytest.mark.parametrize("brief, long", [(12e-12, 15e-12), (15e-12, 12e-12)])
def test_the_larger_history_is_written_at_each_point(brief, long):
    job = characterise.plan_cell("hdll", CORNER, "dfrtp_1", characterise.read_grid())
    constraints = bisect.constraints(job.spec)
    related, constrained = job.axes["constraint"]
    pulse = job.axes["pulse"]
    traces = {}
    for number, constraint in enumerate(constraints):
        for table, states in constraint.tables:
            for index, state in enumerate(states):
                for history, value in ((bisect.BRIEF, brief), (bisect.LONG, long)):
                    if constraint.two_axis:
                        points = [bisect.Point(constraint, table, state, x, y, history) for x in related
                                  for y in constrained]
                    else:
                        points = [bisect.Point(constraint, table, state, x, x, history) for x in pulse]
                    # the other history is larger at the first point, so the maximum is taken point by point
                    values = [value] * len(points)
                    values[0] = brief + long - value
                    traces[(number, table, index, history)] = [bisect.Trace(point, value=one)
                                                                for point, one in zip(points, values)]
    timings = characterise.constraint_timings(job, traces, [], decisions={})
    recovery = next(one for one in timings["RESET_B"] if one.timing_type == "recovery_rising")
    values = np.asarray(recovery.tables["rise_constraint"].values)
    assert values.flat[0] == pytest.approx(max(brief, long)) and values.flat[1] == pytest.approx(max(brief, long))


@pytest.mark.parametrize("largest", bisect.EVERY_HISTORY)
def test_the_latch_writes_the_largest_of_its_three_histories_at_each_point(largest):
    job = characterise.plan_cell("hdll", CORNER, "dlrtp_1", characterise.read_grid())
    related, constrained = job.axes["constraint"]
    pulse = job.axes["pulse"]
    others = [history for history in bisect.EVERY_HISTORY if history != largest]
    values = {largest: 15e-12, others[0]: 12e-12, others[1]: 9e-12}
    traces = {}
    for number, constraint in enumerate(bisect.constraints(job.spec)):
        for table, states in constraint.tables:
            for index, state in enumerate(states):
                for history, value in values.items():
                    if constraint.two_axis:
                        points = [bisect.Point(constraint, table, state, x, y, history) for x in related
                                  for y in constrained]
                    else:
                        points = [bisect.Point(constraint, table, state, x, x, history) for x in pulse]
                    traces[(number, table, index, history)] = [bisect.Trace(point, value=value) for point in points]
    timings = characterise.constraint_timings(job, traces, [], decisions={})
    hold = next(one for one in timings["D"] if one.timing_type == "hold_falling")
    assert np.asarray(hold.tables["fall_constraint"].values) == pytest.approx(15e-12)
    pulse_width = next(one for one in timings["RESET_B"] if one.timing_type == "min_pulse_width")
    assert np.asarray(pulse_width.tables["fall_constraint"].values) == pytest.approx(15e-12)


def test_latch_timings_refuse_a_missing_history_after_a_clear():
    job = characterise.plan_cell("hdll", CORNER, "dlrtp_1", characterise.read_grid())
    related, constrained = job.axes["constraint"]
    traces = {}
    for number, constraint in enumerate(bisect.constraints(job.spec)):
        for table, states in constraint.tables:
            for index, state in enumerate(states):
                for history in bisect.HISTORIES:
                    points = ([bisect.Point(constraint, table, state, x, y, history) for x in related
                               for y in constrained] if constraint.two_axis else
                              [bisect.Point(constraint, table, state, x, x, history) for x in job.axes["pulse"]])
                    traces[(number, table, index, history)] = [bisect.Trace(point, value=1e-12) for point in points]
    with pytest.raises(characterise.CharacteriseError, match="after a clear"):
        characterise.constraint_timings(job, traces, [], decisions={})


def test_constraint_timings_refuse_a_history_that_was_not_bisected():
    job = characterise.plan_cell("hdll", CORNER, "dfrtp_1", characterise.read_grid())
    with pytest.raises(characterise.CharacteriseError, match="held brief"):
        characterise.constraint_timings(job, {}, [], decisions={})


def study_points(differences):
    point = bisect.Point(bisect.constraints(characterise.plan_cell(
        "hdll", CORNER, "dfrtp_1", characterise.read_grid()).spec)[0], "rise_constraint", (), 10e-12, 10e-12)
    return [(point, 50e-12, 50e-12 + difference) for difference in differences]


@pytest.mark.parametrize("differences, written", [
    ((0.2e-12, -0.49e-12), "brief"), ((-0.49e-12, 0.2e-12), "brief"), ((0.2e-12, 0.49e-12), "long"),
    ((0.49e-12, 0.0), "long"), ((0.2e-12, 0.5e-12), "both"), ((-0.5e-12, 0.2e-12), "both"),
    ((0.0, 11e-12), "both"),
])
def test_study_drops_a_history_only_within_the_bound_in_either_direction(differences, written):
    decided = history_study.decide("sky130_fd_sc_hdll", "dfrtp_1", "setup", study_points(differences))
    assert decided["written"] == written and decided["points"] == 2


def test_the_history_study_leaves_the_latch_history_after_a_clear_out():
    job = characterise.plan_cell("hdll", CORNER, "dlrtp_1", characterise.read_grid())
    histories_run = {point.history for part in history_study.study_jobs(job) for _, points in part.tables
                     for point in points}
    assert histories_run == set(bisect.HISTORIES)


def test_study_without_points_is_an_error():
    with pytest.raises(history_study.StudyError):
        history_study.decide("sky130_fd_sc_hdll", "dfrtp_1", "setup", [])


@pytest.mark.parametrize("rounding", [1 - 1e-12, 1 + 1e-12])
def test_study_takes_a_difference_of_the_bound_with_rounding_as_reaching_it(rounding):
    exact = (0.25e-12 + 0.125e-12 + 0.125e-12) * rounding
    assert history_study.decide("sky130_fd_sc_hdll", "dlrtp_1", "pulse_RESET_B",
                                study_points((exact, 0.1e-12)))["written"] == "both"
