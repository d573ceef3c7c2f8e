import json

import pytest

from shelfchar import release

LOG = """\
make: stage unit took 31 s
shelfchar: sky130_fd_sc_hdll dfrtp_1 tt_025C_1v80 setup: 410 runs, 0 from the cache, 44.2 s simulating, 50.9 s in all
shelfchar: sky130_fd_sc_hdll dfrtp_1 tt_025C_1v80 pulse_CLK: 900 runs, 2 from the cache, 90.5 s simulating, 99.0 s in all
shelfchar: sky130_fd_sc_hdll dfrtp_1 tt_025C_1v80: 369 runs, 0 from the cache, 68.2 s simulating, 85.7 s in all
shelfchar: sky130_fd_sc_hdll dfrtp_1 tt_025C_1v80 check_setup: 104 runs, 5 from the cache, 13.4 s simulating, 19.9 s in all
shelfchar: sky130_fd_sc_hd dfrtp_1 tt_025C_1v80 setup: 400 runs, 0 from the cache, 40.0 s simulating, 47.0 s in all
shelfchar: sky130_fd_sc_hd dfrtp_1 tt_025C_1v80: 300 runs, 0 from the cache, 60.0 s simulating, 70.0 s in all
make: stage characterise took 160 s
SIGNOFF OPEN
make: stage signoff-hdll took 300 s
note: something
SIGNOFF PASS
make: stage signoff-hd took 200 s
"""


def test_sessions_and_stages_are_read_from_the_log():
    found = release.sessions(LOG.splitlines())
    assert [(one["cell"], one["part"]) for one in found][:4] == [("dfrtp_1", "setup"), ("dfrtp_1", "pulse_CLK"),
                                                                  ("dfrtp_1", ""), ("dfrtp_1", "check_setup")]
    assert found[1]["simulating"] == pytest.approx(90.5) and found[1]["runs"] == 900
    assert release.stages(LOG.splitlines())[:2] == [("unit", 31), ("characterise", 160)]


def test_each_signoff_run_gives_its_own_last_line():
    assert release.signoff_verdicts(LOG.splitlines(), ("hdll", "hd")) == {"hdll": "SIGNOFF OPEN",
                                                                           "hd": "SIGNOFF PASS"}


@pytest.mark.parametrize("drop", ["SIGNOFF PASS", "make: stage signoff-hd "])
def test_a_signoff_run_without_its_verdict_fails(drop):
    lines = [line for line in LOG.splitlines() if not line.startswith(drop)]
    with pytest.raises(release.ReleaseError, match="no signoff verdict"):
        release.signoff_verdicts(lines, ("hdll", "hd"))


@pytest.mark.parametrize("part, validation, expected", [
    ("setup", False, True), ("pulse_CLK", False, True), ("", False, False), ("check_setup", False, False),
    ("check_pulse_RESET_B", True, True), ("setup", True, False), ("fit_removal", False, False),
    ("check_constraints", True, True), ("check_constraints", False, False)])
def test_constraint_sessions_are_told_apart(part, validation, expected):
    assert release.is_constraint(part, validation) == expected


def place(build, library, base, points, classes=None):
    folder = build / "cells" / f"sky130_fd_sc_{library}" / release.CORNER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{base}.json").write_text(json.dumps({"constraints": [{"points": [{}] * points}]} if points else {}))
    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / f"validation_sky130_fd_sc_{library}_{release.CORNER}.json"
    document = json.loads(path.read_text()) if path.exists() else {"cells": {}}
    document["cells"][base] = {"passed": True, "classes": {
        name: {"points": count, "worst_ratio": 0.5} for name, count in (classes or {"delay": 18}).items()}}
    path.write_text(json.dumps(document))


def checked(build, library, corner, base):
    """Stands in for the held-out points of the file: twelve bisections for ten entries."""
    return 12


def built(tmp_path):
    build = tmp_path / "build"
    place(build, "hdll", "dfrtp_1", 100, {"delay": 18, "constraint": 10})
    place(build, "hd", "dfrtp_1", 80, {"delay": 18})
    summaries = {library: release.validation_summary(build, library, release.CORNER) for library in ("hdll", "hd")}
    return build, summaries




def test_cell_costs_divide_each_cells_sessions_by_its_points(tmp_path):
    build, summaries = built(tmp_path)
    costs = release.cell_costs(release.sessions(LOG.splitlines()), build, release.CORNER, summaries, checked)
    hdll, hd = costs["hdll", "dfrtp_1"], costs["hd", "dfrtp_1"]
    assert hdll["per_point"] == pytest.approx((44.2 + 90.5) / 100)
    assert hdll["validation_per_point"] == pytest.approx(13.4 / 12)
    assert hd["per_point"] == pytest.approx(40.0 / 80) and hd["validation_per_point"] is None
    assert (hdll["delay"], hd["delay"]) == (pytest.approx(68.2), pytest.approx(60.0))


def test_points_with_no_session_in_the_log_fail(tmp_path):
    build, summaries = built(tmp_path)
    lines = [line for line in LOG.splitlines() if "sky130_fd_sc_hd " not in line]
    with pytest.raises(release.ReleaseError, match="no constraint session"):
        release.cell_costs(release.sessions(lines), build, release.CORNER, summaries, checked)


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_missing_or_garbled_build_files_fail(tmp_path, change):
    build, _ = built(tmp_path)
    path = build / "reports" / f"validation_sky130_fd_sc_hd_{release.CORNER}.json"
    record = build / "cells" / "sky130_fd_sc_hd" / release.CORNER / "dfrtp_1.json"
    if change == "missing":
        path.unlink()
        record.unlink()
    else:
        path.write_text("{ cells")
        record.write_text('{"constraints": [{"no points": 1}]}')
    with pytest.raises(release.ReleaseError, match="no validation summary"):
        release.validation_summary(build, "hd", release.CORNER)
    with pytest.raises(release.ReleaseError, match="no record"):
        release.bisected_points(build, "hd", release.CORNER, "dfrtp_1")


def test_projection_adds_the_cells_not_built_at_the_mean_cost_a_point(tmp_path):
    build, summaries = built(tmp_path)
    costs = release.cell_costs(release.sessions(LOG.splitlines()), build, release.CORNER, summaries, checked)
    projected = release.projection(costs, 600.0, 8, indices=(90, 17))
    mean = (44.2 + 90.5 + 13.4 + 40.0) / (100 + 12 + 80)
    assert projected["cost"] == pytest.approx(mean)
    rows = {(library, base): (state, points, seconds) for library, base, state, points, seconds in projected["rows"]}
    assert ("hdll", "dfrtp_1") not in rows
    # 32 two-axis state tables of 90 points and 6 held out, 6 pulse-width state tables of 17 and 2
    points = 32 * (90 + 6) + 6 * (17 + 2)
    assert rows["hd", "sdfrtp_1"] == ("not built", points, pytest.approx(points * mean + 4.0 * 60.0))
    assert projected["packed"] == pytest.approx((600.0 * 8 + projected["added"]) / 8)
    assert projected["longest"][0] == pytest.approx(12 * 90 * mean)
    assert projected["wall"] == pytest.approx(max(projected["packed"], 12 * 90 * mean))


@pytest.mark.parametrize("cost_scale, session_binds", [(1.0, False), (100.0, True)])
def test_projected_wall_is_the_largest_session_where_that_is_longer(monkeypatch, cost_scale, session_binds):
    monkeypatch.setattr(release, "PLANNED_TABLES", {"sdfrtp_1": (32, 6, 12)})
    costs = {(library, "dfrtp_1"): {"points": 100, "checked": 0, "seconds": 100.0 * cost_scale, "validation": 0.0,
                                    "delay": 60.0} for library in release.LIBRARIES}
    projected = release.projection(costs, 600.0, 8, indices=(90, 17))
    assert (projected["wall"] == pytest.approx(projected["longest"][0])) == session_binds
    assert "sdfrtp_1 setup (1080 points)" in projected["longest"][1]


def test_index_points_come_from_the_grid_spec():
    assert release.index_points() == (90, 17)


def test_projection_without_a_measured_point_or_dfrtp_1_fails(tmp_path):
    with pytest.raises(release.ReleaseError, match="no bisected point"):
        release.projection({("hd", "inv_8"): {"points": 0, "checked": 0, "seconds": 0.0, "validation": 0.0,
                                              "delay": 9.0}}, 60.0, 8)
    build, summaries = built(tmp_path)
    costs = release.cell_costs(release.sessions(LOG.splitlines()), build, release.CORNER, summaries, checked)
    del costs["hd", "dfrtp_1"]
    with pytest.raises(release.ReleaseError, match="dfrtp_1 was not built in both libraries"):
        release.projection(costs, 600.0, 8)


def test_report_names_the_run_and_each_verdict(tmp_path):
    build, summaries = built(tmp_path)
    found = release.sessions(LOG.splitlines())
    costs = release.cell_costs(found, build, release.CORNER, summaries, checked)
    text = release.report("2026-01-01 00:00 UTC", "abc123", 8, 8, 0, 754.0, found, release.stages(LOG.splitlines()),
                          {"hdll": "SIGNOFF OPEN", "hd": "SIGNOFF PASS"}, summaries, costs,
                          release.projection(costs, 754.0, 8))
    assert text.startswith("<!-- generated by python -m shelfchar.release")
    assert "commit abc123" in text and "12 min 34 s" in text and "`SIGNOFF OPEN`" in text


def test_validation_points_of_a_missing_file_fail(tmp_path):
    with pytest.raises(release.ReleaseError, match="no check points"):
        release.validation_points(tmp_path / "build", "hd", release.CORNER, "dfrtp_1")


def test_cells_not_built_are_named_with_their_libraries():
    assert release._cells_text([("hdll", "sdfrtp_1", "not built", 1, 1.0), ("hd", "sdfrtp_1", "not built", 1, 1.0)]) \
        == "sdfrtp_1 in both libraries"
    assert release._cells_text([("hdll", "dfstp_2", "not built", 1, 1.0), ("hdll", "sdfrtp_1", "not built", 1, 1.0),
                                ("hd", "sdfrtp_1", "not built", 1, 1.0)]) \
        == "dfstp_2 in hdll and sdfrtp_1 in both libraries"
    assert release._cells_text([]) == "nothing"
