import math

import numpy as np
import pytest

from shelfchar import cells, characterise, kit, runner, sample

CORNER = "tt_025C_1v80"
BRIEF = "brief"  # the history of every table these tests build


# TIMELINE

def test_timeline_moves_and_refuses_a_move_into_the_past():
    timeline = sample.Timeline(("A", "B"), 1.8, {"A": 0, "B": 1})
    timeline.move("A", 1e-9, 1e-10, 1)
    timeline.move("B", 1e-9, 1e-10, 1)  # already there, so no point is added
    timeline.set({"A": 0, "B": 0}, 2e-9, 1e-10)
    waveforms = dict(timeline.waveforms())
    assert waveforms["A"] == pytest.approx((0.0, 0.0, 1e-9, 0.0, 1.1e-9, 1.8, 2e-9, 1.8, 2.1e-9, 0.0))
    assert waveforms["B"] == pytest.approx((0.0, 1.8, 2e-9, 1.8, 2.1e-9, 0.0))
    with pytest.raises(cells.CellError, match="before its last point"):
        timeline.move("A", 1.5e-9, 1e-10, 1)
    with pytest.raises(cells.CellError, match="no starting level"):
        sample.Timeline(("A", "B"), 1.8, {"A": 0})


# DRIVE

def test_drive_window_grows_with_load_and_keeps_a_floor():
    drive = sample.Drive((1e-15, 101e-15), (0.2e-9, 2.2e-9))
    assert drive.settle(1e-15) == pytest.approx(sample.SETTLE_MARGIN * 0.2e-9 + sample.SETTLE_FLOOR)
    assert drive.settle(51e-15) == pytest.approx(sample.SETTLE_MARGIN * 1.2e-9 + sample.SETTLE_FLOOR)
    # below the lightest probe the window never shrinks under the light probe's settle time
    assert drive.settle(0.0) == pytest.approx(drive.settle(1e-15))
    with pytest.raises(ValueError):
        sample.Drive((1e-15, 1e-15), (1e-10, 1e-10)).settle(1e-15)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_probe_drive_takes_the_slowest_probe_at_each_load(order):
    slow, fast = [{"settle": 3e-10}], [{"settle": 1e-10}]
    pair = {1: slow, 2: fast}
    figures = [pair[order[0]], [{"settle": 9e-10}], pair[order[1]], [{"settle": 8e-10}]]
    drive = sample.probe_drive((1e-15, 1e-13), figures)
    assert drive.settles == (3e-10, 9e-10)


def test_probe_without_a_settle_time_fails():
    with pytest.raises(ValueError):
        sample.probe_drive((1e-15, 1e-13), [[{"delay": 1e-10}], [{"delay": 1e-10}]])


@pytest.mark.parametrize("order", [1, -1])
def test_probe_drive_leaves_out_an_edge_that_never_came(order):
    edges = [{"settle": 7e-10, "never": True}, {"settle": 1e-10}][::order]
    drive = sample.probe_drive((1e-15, 1e-13), [edges, [{"settle": 2e-10}, {"settle": 0.0, "never": True}]])
    assert drive.settles == (1e-10, 2e-10)
    # a load whose every edge never came has no settle time at all
    with pytest.raises(ValueError, match="no settle time"):
        sample.probe_drive((1e-15, 1e-13), [[{"settle": 7e-10, "never": True}], [{"settle": 2e-10}]])


def measured_edge(output, never=False):
    if never:
        return {"input": "rise", "output": output, "delay": None, "transition": None, "energy": 1e-15,
                "input_charge": 1e-16, "leakage_after": 0.0, "settle": 0.0, "never": True}
    return {"input": "rise", "output": output, "delay": 1e-10, "transition": 2e-10, "energy": 1e-15,
            "input_charge": 1e-16, "leakage_after": 0.0, "settle": 3e-10}


def arc_run(edges):
    return {"roles": [("arc", 0, 1, 1e-11, 1e-15, ("delay_fit",)), ("pin", "D", 0, 1e-11, ("energy",))],
            "figures": [edges, [{"input": "rise", "energy": 1e-16, "input_charge": 1e-17}]]}


def test_arc_records_take_each_measured_edge():
    records = characterise.arc_records(arc_run([measured_edge("rise"), measured_edge("fall")]))
    [(key, found)] = records.items()
    assert key == (0, 1)
    purposes, named = found[(1e-11, 1e-15)]
    assert purposes == {"delay_fit"} and named["cell_rise"] == named["cell_fall"] == 1e-10


@pytest.mark.parametrize("never", [0, 1])
def test_arc_record_of_an_edge_that_never_came_fails(never):
    edges = [measured_edge(output, number == never) for number, output in enumerate(("rise", "fall"))]
    with pytest.raises(characterise.CharacteriseError, match="arc 0 in side state 1 at .* never came"):
        characterise.arc_records(arc_run(edges))


# ONE SESSION OF DFRTP_1

@pytest.fixture(scope="module")
def flop_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("flop")
    job = characterise.plan_cell("hdll", CORNER, "dfrtp_1", characterise.read_grid())
    slews, loads = job.axes["delay"]
    spec, bench, header = job.spec, job.bench, job.header
    clock, clear = spec.arcs
    settle = 1e-9
    samples = [
        characterise.render(bench, header, spec, clock, clock.side_states[0], slews[0], loads[0], settle),
        characterise.render(bench, header, spec, clear, clear.side_states[-1], slews[0], loads[0], settle),
        sample.pin_sample(bench, header, spec, "CLK", spec.pin_states("CLK")[1], slews[0], loads[0], settle),
        sample.pin_sample(bench, header, spec, "RESET_B", spec.pin_states("RESET_B")[0], slews[0], loads[0], settle),
        sample.held_sample(bench, header, spec, {"CLK": 0, "D": 0, "RESET_B": 1}, 1, loads[0], settle),
        sample.held_sample(bench, header, spec, {"CLK": 0, "D": 0, "RESET_B": 1}, 0, loads[0], settle),
    ]
    figures = runner.run_bench(bench, samples, root / "session", root / "cache")
    states = [(when, {"CLK": 0, "D": 0, "RESET_B": 1}, found["nodes"])
              for when, found in zip(("!CLK&!D&RESET_B&Q", "!CLK&!D&RESET_B&!Q"), figures[4:6])]
    runs = runner._Runs(bench, root / "points", root / "cache")
    try:
        leakage = runs.points(sample.operating_points(bench, header, states, loads[0]))
    finally:
        runs.close()
    return bench, samples, figures + [leakage], root


@pytest.mark.spice
def test_clock_edges_move_q_both_ways(flop_runs):
    _, _, figures, _ = flop_runs
    rise, fall = figures[0]
    assert (rise["output"], fall["output"]) == ("rise", "fall")
    assert 50e-12 < rise["delay"] < 1e-9 and 50e-12 < fall["delay"] < 1e-9
    assert 0 < rise["settle"] < 1e-9


@pytest.mark.spice
def test_clear_pulls_a_stored_one_down(flop_runs):
    _, _, figures, _ = flop_runs
    [edge] = figures[1]
    assert (edge["input"], edge["output"]) == ("fall", "fall")
    assert 20e-12 < edge["delay"] < 1e-9


@pytest.mark.spice
def test_pin_edges_leave_q_still_and_draw_energy(flop_runs):
    _, _, figures, _ = flop_runs
    for found in figures[2:4]:
        assert [edge["input"] for edge in found] in (["rise", "fall"], ["fall", "rise"])
        # one edge can hand charge back to the supply, but a full cycle draws energy
        assert 0 < sum(edge["energy"] for edge in found) < 100e-15


@pytest.mark.spice
def test_held_states_keep_their_value_and_leak_picowatts(flop_runs):
    _, _, figures, _ = flop_runs
    assert figures[4]["nodes"]["q"] > 1.7 and figures[5]["nodes"]["q"] < 0.1
    stored_one, stored_zero = figures[6]
    assert (stored_one["when"], stored_zero["when"]) == ("!CLK&!D&RESET_B&Q", "!CLK&!D&RESET_B&!Q")
    for state in (stored_one, stored_zero):
        assert 1e-12 < state["power"] < 1e-10
    # the two stored values leak differently, so the operating point did not fall into one state for both
    assert stored_one["power"] != pytest.approx(stored_zero["power"], rel=0.02)


@pytest.mark.spice
def test_session_agrees_with_a_standalone_deck(flop_runs):
    bench, samples, figures, root = flop_runs
    replayed = runner.replay(bench, samples[0], root / "replay")
    for session_edge, replay_edge in zip(figures[0], replayed, strict=True):
        for name in ("delay", "transition", "energy"):
            assert replay_edge[name] == pytest.approx(session_edge[name], rel=1e-3), name


@pytest.mark.spice
def test_pin_that_moves_q_is_refused(flop_runs, tmp_path):
    bench, _, _, _ = flop_runs
    job = characterise.plan_cell("hdll", CORNER, "dfrtp_1", characterise.read_grid())
    slews, loads = job.axes["delay"]
    # D = 1 with a stored 0: the clock edge captures it, so the clock is no quiet pin here
    wrong = sample.pin_sample(bench, job.header, job.spec, "CLK", ((("D", 1), ("RESET_B", 1)), 0), slews[0],
                              loads[0], 1e-9)
    with pytest.raises(runner.RunError, match="does not leave it still"):
        runner.run_bench(bench, [wrong], tmp_path / "run", tmp_path / "cache")


# CONSTRAINT TABLES
def constraint_job(library="hd"):
    return characterise.plan_cell(library, CORNER, "dfrtp_1", characterise.read_grid())


def traces_of(job, surfaces):
    """Traces of every constraint at every point of its index, each table state from its own surface function."""
    from shelfchar import bisect, plan

    found = {}
    for number, constraint in enumerate(bisect.constraints(job.spec)):
        for table, states in constraint.tables:
            for index, state in enumerate(states):
                design = (characterise.two_axis_order(job) if constraint.two_axis
                          else plan.pulse_order(job.axes["pulse"], job.axes["pulse_kit"]))
                points = characterise.constraint_points(job, constraint, table, state, design)
                surface = surfaces(constraint, table, index)
                found[(number, table, index, BRIEF)] = [
                    bisect.Trace(point, value=surface(point.related_slew, point.constrained_slew)) for point in points]
    return found


@pytest.mark.parametrize("first_larger", [True, False])
def test_written_constraint_is_the_largest_state(first_larger, monkeypatch):
    from shelfchar import bisect

    job = constraint_job()
    clock_rise = next(number for number, constraint in enumerate(bisect.constraints(job.spec))
                      if constraint.timing_type == "setup_rising")
    traces = traces_of(job, lambda constraint, table, index: (lambda x, y: 40e-12 + 0.1 * x + 0.2 * y))
    # a second state of D's setup, above the first everywhere or below it everywhere
    shift = 5e-12 if not first_larger else -5e-12
    key = (clock_rise, "rise_constraint", 0, BRIEF)
    traces[(clock_rise, "rise_constraint", 1, BRIEF)] = [bisect.Trace(trace.point, value=trace.value + shift)
                                                  for trace in traces[key]]
    spec = job.spec
    constraints = bisect.constraints(spec)
    setup = constraints[clock_rise]
    two_states = bisect.Constraint(setup.timing_type, setup.pin, setup.related_pin,
                                   (("rise_constraint", setup.tables[0][1] * 2), setup.tables[1]), setup.check)
    original = bisect.constraints
    monkeypatch.setattr(bisect, "constraints",
                        lambda cell: [two_states if item == setup else item for item in original(cell)])
    timings = characterise.constraint_timings(job, traces, [], only=BRIEF)
    table = next(timing for timing in timings["D"] if timing.timing_type == "setup_rising").tables["rise_constraint"]
    related, constrained = job.axes["constraint"]
    assert list(table.index_1) == related and list(table.index_2) == constrained
    expected = [[40e-12 + 0.1 * x + 0.2 * y + max(shift, 0.0) for y in constrained] for x in related]
    assert table.values == pytest.approx(np.array(expected), abs=1e-18)


def test_grids_read_the_kit_constraint_index_once(monkeypatch):
    from shelfchar import kitref

    read = []
    original = kitref.read_kit_cell
    monkeypatch.setattr(kitref, "read_kit_cell", lambda path, name: read.append(name) or original(path, name))
    axes = characterise.grids("hd", CORNER, "dfrtp_1", characterise.read_grid(), constraints=True)
    assert read == ["sky130_fd_sc_hd__dfrtp_1"]
    kit_related, kit_constrained = axes["constraint_kit"]
    assert axes["pulse_kit"] == kit_related == kit_constrained == [1e-11, 5e-10, 1.5e-9]
    related, constrained = axes["constraint"]
    assert (len(related), len(constrained)) == (10, 9)
    assert set(kit_related) <= set(related) and set(kit_constrained) <= set(constrained)
    assert set(axes["pulse_kit"]) <= set(axes["pulse"])


def test_pulse_widths_are_written_as_bisected_on_their_own_index():
    job = constraint_job()

    def width(constraint, table, index):
        # high and low pulses apart by more than the class bound, so a swap would show, and the second state
        # of each pulse (CLK storing a 0, RESET_B with the clock at its active level) wider than the first
        offset = 30e-12 if table == "fall_constraint" else 0.0
        return lambda x, y: 80e-12 + offset + 20e-12 * index + 0.1 * x + 50e-12 * math.sqrt(x / 1e-9)

    traces = traces_of(job, width)
    record = []
    timings = characterise.constraint_timings(job, traces, record, only=BRIEF)
    clock = next(timing for timing in timings["CLK"] if timing.timing_type == "min_pulse_width")
    assert set(clock.tables) == {"rise_constraint", "fall_constraint"}
    for table in ("rise_constraint", "fall_constraint"):
        written = clock.tables[table]
        assert list(written.index_1) == job.axes["pulse"] and written.index_2 is None
        expected = [width(None, table, 1)(x, x) for x in job.axes["pulse"]]
        assert list(written.values) == pytest.approx(expected, abs=1e-18)
    reset = next(timing for timing in timings["RESET_B"] if timing.timing_type == "min_pulse_width")
    assert set(reset.tables) == {"fall_constraint"}
    expected = [width(None, "fall_constraint", 1)(x, x) for x in job.axes["pulse"]]
    assert list(reset.tables["fall_constraint"].values) == pytest.approx(expected, abs=1e-18)
    pulses = [entry for entry in record if entry["timing_type"] == "min_pulse_width"]
    assert len(pulses) == 6 and all(entry["form"] == "bisected" and len(entry["points"]) == 17 for entry in pulses)
    assert sorted(entry["side_state"].get("CLK") for entry in pulses if entry["pin"] == "RESET_B") == [0, 1]
    assert sorted(entry["side_state"]["D"] for entry in pulses if entry["pin"] == "CLK") == [0, 0, 1, 1]


def test_pulse_width_missing_an_index_point_is_an_error():
    from shelfchar import bisect

    job = constraint_job()
    traces = traces_of(job, lambda constraint, table, index: (lambda x, y: 80e-12 + 0.1 * x))
    key = next(key for key in traces if bisect.constraints(job.spec)[key[0]].timing_type == "min_pulse_width")
    traces[key] = traces[key][:-1]
    with pytest.raises(characterise.CharacteriseError, match="not at the 17"):
        characterise.constraint_timings(job, traces, [], only=BRIEF)
    # the same transition twice is no substitute for a missing one
    traces[key] = traces[key] + traces[key][:1]
    with pytest.raises(characterise.CharacteriseError, match="distinct"):
        characterise.constraint_timings(job, traces, [], only=BRIEF)


def plan_between(job):
    from shelfchar import plan

    return plan.constraint_between_points(*job.axes["constraint"], *job.axes["constraint_kit"])


def test_two_axis_tables_are_bisected_at_every_index_point_coarse_to_fine():
    from shelfchar import bisect

    job = constraint_job()
    related, constrained = job.axes["constraint"]
    order = characterise.two_axis_order(job)
    sessions = {session.part: session for session in characterise.constraint_jobs(job)}
    kinds = ("setup", "hold", "recovery", "removal", "pulse_CLK", "pulse_RESET_B")
    assert set(sessions) == set(kinds) | {f"{kind}_long" for kind in kinds}
    for part in ("setup", "hold", "recovery", "removal", "setup_long", "removal_long"):
        assert sessions[part].forms == {"two_axis": bisect.GRID, "pulse": bisect.NEIGHBOURS}
        for _, points in sessions[part].tables:
            assert [(point.related_slew, point.constrained_slew) for point in points] == [
                (related[i], constrained[j]) for i, j in order]


def test_record_of_a_two_axis_table_holds_its_bisected_grid():
    from shelfchar import bisect, kitref, validate

    job = constraint_job()

    def setup(constraint, table, index):
        return lambda x, y: 40e-12 + 30e-12 * math.sqrt(x / 1e-9) + 0.2 * y + 9e-12 * x * y / 1e-18

    record = []
    timings = characterise.constraint_timings(job, traces_of(job, setup), record, only=BRIEF)
    two_axis = [entry for entry in record if entry["timing_type"] != "min_pulse_width"]
    states = sum(len(states) for constraint in bisect.constraints(job.spec) if constraint.two_axis
                 for _, states in constraint.tables)
    assert len(two_axis) == states == 6
    assert all(entry["form"] == "bisected" and "fit" not in entry and len(entry["points"]) == 90
               for entry in two_axis)

    # the validation reads the record between index points as the written table is read
    setup_rising = next(constraint for constraint in bisect.constraints(job.spec)
                        if constraint.timing_type == "setup_rising")
    entry = next(entry for entry in two_axis if entry["timing_type"] == "setup_rising"
                 and entry["table"] == "fall_constraint")
    table = next(timing for timing in timings["D"] if timing.timing_type == "setup_rising").tables["fall_constraint"]
    for x, y in plan_between(job):
        point = bisect.Point(setup_rising, "fall_constraint", tuple(entry["side_state"].items()), x, y)
        assert validate.record_value(entry, point, "test") == pytest.approx(kitref.interpolate(table, x, y),
                                                                             abs=1e-18)


def test_two_axis_table_missing_a_point_or_bisected_twice_is_an_error():
    from shelfchar import bisect

    job = constraint_job()
    traces = traces_of(job, lambda constraint, table, index: (lambda x, y: 40e-12 + 0.1 * x + 0.2 * y))
    key = next(key for key in traces if bisect.constraints(job.spec)[key[0]].two_axis)
    full = traces[key]
    traces[key] = full[:-1]
    with pytest.raises(characterise.CharacteriseError, match="at 89 distinct points, not at the 90 of its index"):
        characterise.constraint_timings(job, traces, [], only=BRIEF)
    # a point twice is no substitute for a missing one, nor is a point off the index
    traces[key] = full[:-1] + full[:1]
    with pytest.raises(characterise.CharacteriseError, match="at 89 distinct points"):
        characterise.constraint_timings(job, traces, [], only=BRIEF)
    x, y = plan_between(job)[0]
    off = bisect.Point(full[-1].point.constraint, full[-1].point.table, full[-1].point.state, x, y)
    traces[key] = full[:-1] + [bisect.Trace(off, value=full[-1].value)]
    with pytest.raises(characterise.CharacteriseError, match="at 90 distinct points, not at the 90 of its index"):
        characterise.constraint_timings(job, traces, [], only=BRIEF)


# GRID SPEC
DEFAULT_SPEC = (characterise.GRIDS / "default.toml").read_text()
RELATED_LINE = "related = [115.3, 188.0, 306.6, 658.0, 1139.8]\n"


@pytest.mark.parametrize("old, new, message", [
    (RELATED_LINE, "related = 188.0\n", "related must be a list"),
    (RELATED_LINE, "related = true\n", "related must be a list"),
    (RELATED_LINE, 'related = ["188.0"]\n', "related must be a list"),
    ("constrained = [188.0, ", "constrained = [true, ", "constrained must be a list"),
    (RELATED_LINE, RELATED_LINE + "levels = [188.0]\n", "unknown keys levels"),
    ('index = "kit"\ninsert = true\ngiven_for', 'index = "kit"\ninsert = false\ngiven_for', "need insert = true"),
    ("given_for = [10.0, 500.0, 1500.0]\n", "", "levels need given_for"),
    ("given_for = [10.0, 500.0, 1500.0]\n", "given_for = [10.0, 1500.0]\n", "levels need given_for"),
    ("given_for = [10.0, 500.0, 1500.0]\n", "given_for = [500.0, 10.0, 1500.0]\n", "levels need given_for"),
])
def test_grid_spec_refuses_garbled_constraint_levels(tmp_path, old, new, message):
    assert DEFAULT_SPEC.count(old) == 1
    path = tmp_path / "grid.toml"
    path.write_text(DEFAULT_SPEC.replace(old, new))
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_grid(path)


def test_grid_spec_without_levels_gives_the_base_index(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text(DEFAULT_SPEC.replace(RELATED_LINE, "").replace("constrained = [188.0, 306.6, 658.0, 1139.8]\n",
                                                                    ""))
    axes = characterise.grids("hd", CORNER, "dfrtp_1", characterise.read_grid(path), constraints=True)
    assert [round(value * 1e12, 2) for value in axes["constraint"][0]] == [10.0, 70.71, 500.0, 866.03, 1500.0]
    assert axes["constraint"][1] == axes["constraint"][0]


def test_grid_spec_level_that_is_no_midpoint_fails_when_the_index_is_built(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text(DEFAULT_SPEC.replace(RELATED_LINE, "related = [200.0]\n"))
    spec = characterise.read_grid(path)
    with pytest.raises(characterise.CharacteriseError, match=r"grid spec \[constraint\]: related: inserted level 200"):
        characterise.grids("hd", CORNER, "dfrtp_1", spec, constraints=True)


# EDGES THAT SOME STATES MAKE
class _Plane:
    def __init__(self, value):
        self.value = value

    def __call__(self, slews, loads):
        return self.value + 0 * slews


def _samples(values, points=((1e-11, 1e-15), (1e-10, 1e-14))):
    """A state's delay samples: each table's value at every point, or a function of the point's number."""
    return {point: ({"delay_fit"}, {name: value(number) if callable(value) else value
                                    for name, value in values.items()})
            for number, point in enumerate(points)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_of_an_edge_that_one_state_makes(order):
    releasing = {"cell_fall": _Plane(2e-10), "fall_transition": _Plane(3e-11), "cell_rise": _Plane(4e-10),
                 "rise_transition": _Plane(5e-11), "fall_energy": _Plane(1e-14), "rise_energy": _Plane(2e-14)}
    clearing = {"cell_fall": _Plane(2.5e-10), "fall_transition": _Plane(2e-11), "fall_energy": _Plane(3e-14)}
    samples = [_samples({"cell_fall": 2e-10, "cell_rise": 4e-10}), _samples({"cell_fall": 2.5e-10})]
    fits, samples = [releasing, clearing][::order], samples[::order]
    tables, written = characterise.written_state_tables(fits, samples, [1e-11, 1e-10], [1e-15, 1e-14])
    assert np.allclose(tables["cell_rise"], 4e-10) and np.allclose(tables["rise_transition"], 5e-11)
    assert np.allclose(tables["cell_fall"], 2.5e-10) and np.allclose(tables["fall_transition"], 2e-11)
    assert (written["fall"] == (1 if order == 1 else 0)).all() and (written["rise"] == (0 if order == 1 else 1)).all()
    energy = characterise.energy_tables(fits, [1e-11, 1e-10], [1e-15, 1e-14])
    assert np.allclose(energy["rise"], 2e-14) and np.allclose(energy["fall"], 2e-14)


def _clear_state(delay, transition, sampled):
    return ({"cell_fall": _Plane(delay), "fall_transition": _Plane(transition)},
            _samples({"cell_fall": sampled}, points=tuple((1e-11 * (1 + n), 1e-15) for n in range(3))))


@pytest.mark.parametrize("order", [1, -1])
def test_states_that_tie_within_the_margin_keep_the_one_most_often_slowest(order):
    """The second state is slower by 0.2% where the table is written, inside a quarter of the 5% bound, but the
    first is the slowest at two of three samples: the first state's delay and its own transition are written."""
    first = _clear_state(400e-12, 70e-12, lambda n: 400.5e-12 if n < 2 else 399.5e-12)
    second = _clear_state(400.8e-12, 90e-12, lambda n: 400e-12)
    states = [first, second][::order]
    tables, written = characterise.written_state_tables([fits for fits, _ in states], [one for _, one in states],
                                                        [1e-11, 1e-10], [1e-15, 1e-14])
    assert np.allclose(tables["cell_fall"], 400e-12) and np.allclose(tables["fall_transition"], 70e-12)
    assert (written["fall"] == (0 if order == 1 else 1)).all()


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gap, kept", [(0.24, True), (0.26, False)])
def test_a_state_slower_by_more_than_the_margin_is_written(order, gap, kept):
    """A quarter of the bound (5% of 400 ps, 20 ps) is 5 ps: 4.8 ps slower keeps the preferred state, 5.2 ps
    slower writes the slower one, with its own transition."""
    first = _clear_state(400e-12, 70e-12, lambda n: 401e-12)
    second = _clear_state(400e-12 + gap * 20e-12, 90e-12, lambda n: 400e-12)
    states = [first, second][::order]
    tables, written = characterise.written_state_tables([fits for fits, _ in states], [one for _, one in states],
                                                        [1e-11, 1e-10], [1e-15, 1e-14])
    assert np.allclose(tables["fall_transition"], 70e-12 if kept else 90e-12)
    assert np.allclose(tables["cell_fall"], 400e-12 if kept else 400e-12 + gap * 20e-12)
    preferred = 0 if order == 1 else 1
    assert (written["fall"] == (preferred if kept else 1 - preferred)).all()


def test_states_equally_often_slowest_prefer_the_first():
    first = _clear_state(400e-12, 70e-12, lambda n: 400e-12)
    second = _clear_state(400e-12, 90e-12, lambda n: 400e-12)
    assert characterise.preferred_states([first[1], second[1]], "fall") == [0, 1]
    assert characterise.preferred_states([second[1], first[1]], "fall") == [0, 1]


def test_states_without_a_shared_sample_are_an_error():
    first = _clear_state(400e-12, 70e-12, lambda n: 400e-12)
    other = ({"cell_fall": _Plane(4e-10), "fall_transition": _Plane(7e-11)},
             _samples({"cell_fall": 4e-10}, points=((5e-10, 1e-15), (5e-10, 2e-15))))
    with pytest.raises(characterise.CharacteriseError, match="shared"):
        characterise.written_state_tables([first[0], other[0]], [first[1], other[1]], [1e-11], [1e-15])
