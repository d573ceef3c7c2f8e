import numpy as np
import pytest

from shelfchar import bisect, characterise, histories, history_study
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
    assert histories.bisected({}, "sky130_fd_sc_hd", "dfrtp_1", "removal") == bisect.HISTORIES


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
                assert part.part == kind + ("" if point.history == bisect.BRIEF else "_long")
    assert found
    for kind, bisected in found.items():
        assert tuple(sorted(bisected)) == tuple(sorted(histories.bisected(decisions, job.bench.library, base, kind)))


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


def test_study_without_points_is_an_error():
    with pytest.raises(history_study.StudyError):
        history_study.decide("sky130_fd_sc_hdll", "dfrtp_1", "setup", [])


@pytest.mark.parametrize("rounding", [1 - 1e-12, 1 + 1e-12])
def test_study_takes_a_difference_of_the_bound_with_rounding_as_reaching_it(rounding):
    exact = (0.25e-12 + 0.125e-12 + 0.125e-12) * rounding
    assert history_study.decide("sky130_fd_sc_hdll", "dlrtp_1", "pulse_RESET_B",
                                study_points((exact, 0.1e-12)))["written"] == "both"
