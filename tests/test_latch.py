import pytest

from shelfchar import cells, kit, sample

CORNER = "tt_025C_1v80"
VDD = 1.8
START, RAMP = 1e-9, 10e-12


def moves(points):
    """(start, end) of every ramp of one input's piecewise-linear points."""
    times, volts = points[0::2], points[1::2]
    return [(times[n], times[n + 1]) for n in range(len(times) - 1) if volts[n] != volts[n + 1]]


def only_move(timeline, pin):
    [found] = moves(dict(timeline.waveforms())[pin])
    return found


# ENTERING A STATE

@pytest.fixture(scope="module")
def latch():
    return cells.read_cell("dlrtp_1")


def latch_timeline(gate, data=0):
    return sample.Timeline(("D", "GATE", "RESET_B"), VDD, {"D": data, "GATE": gate, "RESET_B": 1})


def test_closing_enable_moves_before_the_data(latch):
    timeline = latch_timeline(gate=1)
    end = sample.enter(timeline, latch, {"D": 1, "GATE": 0, "RESET_B": 1}, START, RAMP)
    gate, data = only_move(timeline, "GATE"), only_move(timeline, "D")
    assert gate == pytest.approx((START, START + RAMP))
    assert data[0] == pytest.approx(gate[1] + sample.QUIET)
    assert end == pytest.approx(data[1]) and timeline.level == {"D": 1, "GATE": 0, "RESET_B": 1}


def test_opening_enable_moves_after_the_data(latch):
    timeline = latch_timeline(gate=0)
    end = sample.enter(timeline, latch, {"GATE": 1, "D": 1}, START, RAMP)
    gate, data = only_move(timeline, "GATE"), only_move(timeline, "D")
    assert data == pytest.approx((START, START + RAMP))
    assert gate[0] == pytest.approx(data[1] + sample.QUIET)
    assert end == pytest.approx(gate[1])


@pytest.mark.parametrize("gate, levels", [
    (1, {"GATE": 0, "D": 0}),  # closing, the data already there
    (0, {"GATE": 1, "D": 0}),  # opening, the data already there
    (1, {"GATE": 1, "D": 1}),  # the enable already there
    (0, {"D": 1, "RESET_B": 0}),  # no enable level given
])
def test_latch_entry_with_one_side_still_takes_no_quiet_time(latch, gate, levels):
    timeline = latch_timeline(gate)
    end = sample.enter(timeline, latch, levels, START, RAMP)
    assert end == pytest.approx(START + RAMP)
    every = [move for _, points in timeline.waveforms() for move in moves(points)]
    assert every and all(move == pytest.approx((START, START + RAMP)) for move in every)
    assert all(timeline.level[pin] == level for pin, level in levels.items())


@pytest.mark.parametrize("levels", [{"CLK": 1, "D": 1, "RESET_B": 0}, {"CLK": 0, "D": 1}, {"D": 1}])
def test_flip_flop_entry_moves_every_pin_at_once(levels):
    spec = cells.read_cell("dfrtp_1")
    entered, reference = (sample.Timeline(("CLK", "D", "RESET_B"), VDD, {"CLK": 1, "D": 0, "RESET_B": 1})
                          for _ in range(2))
    assert sample.enter(entered, spec, levels, START, RAMP) == pytest.approx(START + RAMP)
    reference.set(levels, START, RAMP)
    assert entered.waveforms() == reference.waveforms()


@pytest.mark.parametrize("levels", [{"GATE": 0, "X": 1}, {"X": 1}])
def test_entry_of_a_pin_the_cell_lacks_fails(latch, levels):
    with pytest.raises(KeyError, match="X"):
        sample.enter(latch_timeline(gate=1), latch, levels, START, RAMP)


# SAMPLES OF DLRTP_1

@pytest.fixture(scope="module")
def latch_bench(latch):
    header = kit.read_header("hdll", CORNER)
    return sample.bench("hdll", CORNER, latch, header), header


def apart(run):
    """Least time from the end of one move of GATE or D to the start of a move of the other, or None."""
    found = {pin: moves(points) for pin, points in run.inputs}
    gaps = [max(second[0] - first[1], first[0] - second[1]) for first in found["GATE"] for second in found["D"]]
    return min(gaps) if gaps else None


def latch_samples(spec, bench, header):
    settle, slew, load = 1e-9, 10e-12, 1e-15
    found = [sample.held_sample(bench, header, spec, levels, stored, load, settle)
             for _, levels, stored in spec.leakage_states()]
    clear = next(arc for arc in spec.arcs if arc.timing_type == "clear")
    found += [sample.asynchronous_sample(bench, header, spec, clear, side, slew, load, settle)
              for side in clear.side_states]
    found += [sample.pin_sample(bench, header, spec, pin, state, slew, load, settle)
              for pin in spec.inputs for state in spec.pin_states(pin)]
    return found


def test_latch_samples_never_move_the_enable_and_the_data_together(latch, latch_bench):
    bench, header = latch_bench
    runs = latch_samples(latch, bench, header)
    assert len(runs) == 10 + 3 + 7
    gaps = [apart(run) for run in runs]
    assert all(gap is None or gap >= sample.QUIET * (1 - 1e-9) for gap in gaps), gaps
    # eight of the runs move both, seven of them the data a quiet time after the enable closes
    assert sum(gap is not None for gap in gaps) == 8
    assert sum(gap == pytest.approx(sample.QUIET) for gap in gaps if gap is not None) == 7


def test_held_latch_state_closes_before_its_data_moves(latch, latch_bench):
    bench, header = latch_bench
    run = sample.held_sample(bench, header, latch, {"D": 1, "GATE": 0, "RESET_B": 1}, 0, 1e-15, 1e-9)
    found = {pin: moves(points) for pin, points in run.inputs}
    (opening, closing), [data] = found["GATE"], found["D"]
    assert opening[0] == pytest.approx(sample.START) and closing[1] < data[0]
    assert data[0] - closing[1] == pytest.approx(sample.QUIET)


# RELEASE THROUGH THE OPEN LATCH
def test_clear_sample_of_the_open_latch_times_the_release_as_well(latch, latch_bench):
    bench, header = latch_bench
    clear = latch.arcs[2]
    first, second = (sample.asynchronous_sample(bench, header, latch, clear, state, 1e-10, 1e-15, 1e-9)
                     for state in clear.side_states[:2])
    edges = first.request["edges"]
    assert [(edge["input"], edge["output"]) for edge in edges] == [("fall", "fall"), ("rise", "rise")]
    assert edges[1]["start"] == pytest.approx(edges[0]["stop"])
    reset = moves(dict(first.inputs)["RESET_B"])
    assert len(reset) == 2 and reset[1][0] == pytest.approx(edges[0]["stop"])
    # a closed latch keeps the cleared value, so only the clear is timed
    assert [(edge["input"], edge["output"]) for edge in second.request["edges"]] == [("fall", "fall")]


def test_flip_flop_clear_sample_times_the_clear_only():
    spec = cells.read_cell("dfrtp_1")
    header = kit.read_header("hdll", CORNER)
    bench = sample.bench("hdll", CORNER, spec, header)
    clear = next(arc for arc in spec.arcs if arc.timing_type == "clear")
    for state in clear.side_states:
        one = sample.asynchronous_sample(bench, header, spec, clear, state, 1e-10, 1e-15, 1e-9)
        assert [edge["output"] for edge in one.request["edges"]] == ["fall"]
