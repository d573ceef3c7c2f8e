import contextlib
import dataclasses
import io
import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from shelfchar import cells, deck, kit, measure, runner, sample

CORNER = "tt_025C_1v80"
FAST = (10e-12, 0.5e-15)
AGREEMENT = 1e-3
SETTLE = 5e-9  # ample for inv_8 at its largest load


def inverter(library):
    header = kit.read_header(library, CORNER)
    spec = cells.read_cell("inv_8")
    return header, sample.bench(library, CORNER, spec, header), spec.arcs[0]


def arc_sample(library, slew, load, sense=None, settle=SETTLE):
    header, bench, arc = inverter(library)
    return bench, sample.arc_sample(bench, header, arc.related_pin, arc.pin, sense or arc.timing_sense,
                                    arc.side_states[0], slew, load, settle)


def written_vectors(folder):
    """Vectors of a standalone run, read back from the file its wrdata wrote."""
    lines = (Path(folder) / deck.OUTPUT_FILE).read_text().split("\n")
    table = np.loadtxt(lines[1:], ndmin=2)
    return {name.lower(): table[:, column] for column, name in enumerate(lines[0].split())}


def deck_in_message(error):
    match = re.search(r"\(deck (.+\.sp)\)", str(error))
    assert match, f"no deck named in: {error}"
    return Path(match[1])


def cache_files(cache):
    return sorted(path.relative_to(cache) for path in Path(cache).rglob("*") if path.is_file())


def ramp_indices(header, request, vectors):
    """Slew index of each input edge, from the simulated input and the library's own thresholds and derate."""
    supply = header.voltage_map["VPWR"]
    indices = []
    for step in request["edges"]:
        edge = step["input"]
        lower = supply * getattr(header, f"slew_lower_threshold_pct_{edge}") / 100
        upper = supply * getattr(header, f"slew_upper_threshold_pct_{edge}") / 100
        sense = 1 if edge == "rise" else -1
        first, second = (lower, upper) if sense > 0 else (upper, lower)
        wave = vectors[request["pin"].lower()]
        start = measure.crossing(vectors["time"], wave, first, sense, step["start"], step["stop"], "ramp")
        stop = measure.crossing(vectors["time"], wave, second, sense, start, step["stop"], "ramp")
        indices.append((stop - start) / header.slew_derate)
    return indices


# ONE SESSION, TWO SAMPLES

@pytest.fixture(scope="module")
def hd_runs(tmp_path_factory):
    """A fast and a slow inv_8 sample in one session, then each replayed as its own batch deck."""
    root = tmp_path_factory.mktemp("hd")
    header, bench, arc = inverter("hd")
    _, loads = kit.kit_index("hd", CORNER, "inv_8")
    points = [FAST, (1.5e-9, max(loads))]
    samples = [sample.arc_sample(bench, header, arc.related_pin, arc.pin, arc.timing_sense, arc.side_states[0],
                                 slew, load, SETTLE) for slew, load in points]
    cache = root / "cache"
    figures = runner.run_bench(bench, samples, root / "session", cache)
    replays, vectors = [], []
    for number, item in enumerate(samples):
        folder = root / f"replay{number}"
        replays.append(runner.replay(bench, item, folder))
        # each run of the sample, the first in folder and the one after it in folder/part1
        vectors.append([written_vectors(folder), written_vectors(folder / "part1")])
    return SimpleNamespace(header=header, bench=bench, points=points, samples=samples, cache=cache,
                           figures=figures, replays=replays, vectors=vectors)


@pytest.mark.spice
def test_session_agrees_with_standalone_decks(hd_runs):
    for session, replay in zip(hd_runs.figures, hd_runs.replays):
        for session_edge, replay_edge in zip(session, replay, strict=True):
            for name in ("delay", "transition", "energy"):
                assert replay_edge[name] == pytest.approx(session_edge[name], rel=AGREEMENT), name


@pytest.mark.spice
def test_cache_holds_finished_files_only(hd_runs):
    # a file a run: each sample's rising and falling edges
    digests = [deck.key(hd_runs.bench, part) for item in hd_runs.samples for part in item.parts]
    expected = sorted(runner.cache_path(digest, hd_runs.cache).relative_to(hd_runs.cache) for digest in digests)
    assert cache_files(hd_runs.cache) == expected
    report = io.StringIO()
    assert [runner.cache_read(digest, hd_runs.cache, report) for digest in digests] == [
        [edge] for figures in hd_runs.figures for edge in figures]
    assert report.getvalue() == ""


@pytest.mark.spice
def test_cached_samples_start_no_session(hd_runs, tmp_path, monkeypatch):
    def refuse(folder):
        raise AssertionError("a cached sample started ngspice")

    monkeypatch.setattr(runner, "Session", refuse)
    assert runner.run_bench(hd_runs.bench, hd_runs.samples, tmp_path, hd_runs.cache) == hd_runs.figures


# INPUT RAMP ROUND TRIP

@pytest.mark.spice
def test_ramp_round_trip_hd(hd_runs):
    assert hd_runs.header.slew_derate == 1.0
    for (slew, _), item, vectors in zip(hd_runs.points, hd_runs.samples, hd_runs.vectors):
        indices = [index for part, found in zip(item.parts, vectors, strict=True)
                   for index in ramp_indices(hd_runs.header, part.request, found)]
        assert indices == pytest.approx([slew, slew], rel=AGREEMENT)


@pytest.mark.spice
def test_ramp_round_trip_hdll(tmp_path):
    header, _, _ = inverter("hdll")
    assert header.slew_derate == 0.75
    bench, item = arc_sample("hdll", 0.1e-9, 5e-15)
    runner.replay(bench, item, tmp_path)
    first, second = item.parts
    indices = (ramp_indices(header, first.request, written_vectors(tmp_path))
               + ramp_indices(header, second.request, written_vectors(tmp_path / "part1")))
    assert indices == pytest.approx([0.1e-9, 0.1e-9], rel=AGREEMENT)


# EACH EDGE FROM ITS OWN OPERATING POINT

@pytest.mark.parametrize("sense, answers", [("negative_unate", ["fall", "rise"]), ("positive_unate", ["rise", "fall"])])
def test_arc_sample_runs_each_edge_from_the_level_before_it(sense, answers):
    bench, item = arc_sample("hdll", 0.1e-9, 5e-15, sense=sense)
    first, second = item.parts
    assert first.then is second and second.then is None
    for part, edge, answer in zip(item.parts, ("rise", "fall"), answers):
        (step,) = part.request["edges"]
        assert (step["input"], step["output"], step["start"]) == (edge, answer, sample.START)
        points = dict(part.inputs)["A"]
        # a flat level from the operating point up to the edge, then one ramp to the other rail
        before, after = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
        assert points[1] == before and points[-1] == after and len(points) == 6
        assert part.analysis.split()[2] == f"{step['stop'] + 2 * float(part.analysis.split()[4]):.9g}"
    # each run is rebuilt on its own, with the window doubled and nothing after it
    longer = second.rebuild(settle=2 * second.settle)
    assert longer.then is None and longer.request["edges"][0]["input"] == "fall" and longer.settle == 2 * second.settle


def test_arc_edge_of_another_name_is_refused():
    header, bench, arc = inverter("hd")
    with pytest.raises(cells.CellError, match="'step'"):
        sample.arc_edge_sample(bench, header, "A", "Y", "negative_unate", (), "step", *FAST, SETTLE)


def test_sample_runs_come_back_in_order(tmp_path):
    bench, item = arc_sample("hd", *FAST)
    first, second = item.parts
    runner.cache_write(deck.key(bench, second), [{"delay": 2e-11}], tmp_path / "cache")
    runner.cache_write(deck.key(bench, first), [{"delay": 1e-11}], tmp_path / "cache")
    assert runner.run_bench(bench, [item], tmp_path / "run", tmp_path / "cache") == [[{"delay": 1e-11},
                                                                                     {"delay": 2e-11}]]


# FAILURES NAME THE DECK

@pytest.mark.spice
def test_output_edge_in_wrong_direction_names_the_deck(tmp_path):
    bench, item = arc_sample("hd", *FAST, sense="positive_unate", settle=0.2e-9)
    with pytest.raises(runner.RunError, match="never crosses") as error:
        runner.run_bench(bench, [item], tmp_path / "run", tmp_path / "cache")
    assert f"after {runner.MAX_EXTENSIONS} extensions" in str(error.value)
    path = deck_in_message(error.value)
    assert path.is_file()
    assert path.read_text() == bench.deck(item.rebuild(settle=item.settle * 2 ** runner.MAX_EXTENSIONS))
    assert runner.cache_read(deck.key(bench, item), tmp_path / "cache") is None


@pytest.mark.spice
def test_window_too_short_for_the_output_is_extended(hd_runs, tmp_path):
    item = hd_runs.samples[0]
    request = item.request
    rise = request["edges"][0]
    rise["stop"] = rise["start"] + 0.6 * hd_runs.header.ramp(FAST[0], "rise")
    short = dataclasses.replace(item, measure=json.dumps(request, sort_keys=True))
    with pytest.raises(measure.WindowError, match="output Y never crosses"):
        runner.evaluate(hd_runs.bench, short, hd_runs.vectors[0][0], tmp_path)

    # too short by a factor of 2 to 4: extended twice, each short run kept as a marker
    _, light = arc_sample("hd", *FAST, settle=SETTLE)
    tight = light.rebuild(settle=measure_settle(hd_runs) / 3)
    cache = tmp_path / "cache"
    figures = runner.run_bench(hd_runs.bench, [tight], tmp_path / "run", cache)[0]
    assert figures[0]["delay"] == pytest.approx(hd_runs.figures[0][0]["delay"], rel=AGREEMENT)
    markers = [path for path in Path(cache).rglob("*.json") if "window" in json.loads(path.read_text())]
    assert 1 <= len(markers) <= 2

    # a second run reads the markers and starts no session
    def refuse(folder):
        raise AssertionError("a recorded short window started ngspice")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(runner, "Session", refuse)
        assert runner.run_bench(hd_runs.bench, [tight], tmp_path / "again", cache)[0] == figures


def measure_settle(runs):
    """Time after the input ramp that the light sample's first run (the run that its rebuild makes again) took to
    settle, from its own figures; a settle figure counts from the start of the ramp."""
    return runs.figures[0][0]["settle"] - runs.header.ramp(FAST[0], "rise")


@pytest.mark.spice
def test_window_without_rebuild_is_not_extended(hd_runs, tmp_path):
    _, light = arc_sample("hd", *FAST, settle=SETTLE)
    short = dataclasses.replace(light.rebuild(settle=measure_settle(hd_runs) / 3), rebuild=None)
    with pytest.raises(runner.RunError, match="after 0 extensions") as error:
        runner.run_bench(hd_runs.bench, [short], tmp_path / "run", tmp_path / "cache")
    assert deck_in_message(error.value).is_file()


@pytest.mark.spice
def test_garbled_analysis_is_an_error(tmp_path):
    bench, item = arc_sample("hd", *FAST)
    garbled = dataclasses.replace(item, analysis="tran 0 -1")
    with pytest.raises(deck.DeckError, match=re.escape(item.title)):
        runner.run_bench(bench, [garbled], tmp_path / "run", tmp_path / "cache")
    assert cache_files(tmp_path / "cache") == []


# STEP COUNT

@pytest.mark.parametrize("stop, passes", [(deck.STEP_COUNT_LIMIT * 1e-12 * 1.001, False),
                                           (deck.STEP_COUNT_LIMIT * 1e-12 * 0.999, True)])
def test_step_count_limit(stop, passes):
    analysis = f"tran 1e-12 {stop:.9g} 0 1e-12"
    if passes:
        deck.check_steps(analysis, "probe")
    else:
        with pytest.raises(deck.DeckError, match="probe"):
            deck.check_steps(analysis, "probe")


@pytest.mark.parametrize("analysis", ["tran 1e-12 1e-9", "tran 1e-12 1e-9 0 0", "tran 1e-12 fast 0 1e-12"])
def test_garbled_transient_is_refused(analysis):
    with pytest.raises(deck.DeckError):
        deck.check_steps(analysis, "probe")


def test_ramp_in_the_wrong_unit_is_refused_by_name():
    bench, item = arc_sample("hd", 10e-3, 0.5e-15)
    for render in (bench.deck, bench.commands):
        with pytest.raises(deck.DeckError, match=re.escape(item.title)):
            render(item)
    deck.check_steps("op", "leakage")


def test_progress_line_per_session(tmp_path, capsys):
    bench, item = arc_sample("hd", *FAST)
    for delay, part in zip((1e-11, 2e-11), item.parts, strict=True):
        runner.cache_write(deck.key(bench, part), [{"delay": delay}], tmp_path / "cache")
    assert runner.run_bench(bench, [item], tmp_path / "run", tmp_path / "cache") == [[{"delay": 1e-11},
                                                                                     {"delay": 2e-11}]]
    line = capsys.readouterr().err.strip().splitlines()[-1]
    assert line.startswith("shelfchar: sky130_fd_sc_hd inv_8 tt_025C_1v80: 0 runs, 2 from the cache")


# CACHE FILES

@pytest.mark.spice
def test_corrupt_cache_is_reported_and_simulated_again(hd_runs, tmp_path, capsys):
    cache = tmp_path / "cache"
    shutil.copytree(hd_runs.cache, cache)
    fast, slow = (deck.key(hd_runs.bench, item) for item in hd_runs.samples)
    runner.cache_path(fast, cache).write_bytes(b"\x00\xff{not json")
    runner.cache_path(slow, cache).write_text(json.dumps({"hash": fast, "figures": hd_runs.figures[0][:1]}))

    assert runner.run_bench(hd_runs.bench, hd_runs.samples, tmp_path / "run", cache) == hd_runs.figures
    report = io.StringIO()
    assert [runner.cache_read(digest, cache, report) for digest in (fast, slow)] == [
        figures[:1] for figures in hd_runs.figures]
    assert report.getvalue() == ""

    stderr = capsys.readouterr().err
    for digest in (fast, slow):
        assert f"{runner.cache_path(digest, cache)} is unusable" in stderr


@pytest.mark.parametrize("text", ["", "{\"hash\": ", "[1, 2]", "{\"figures\": []}"])
def test_unusable_cache_file_is_reported(tmp_path, text):
    digest = "ab" * 32
    path = runner.cache_path(digest, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    report = io.StringIO()
    assert runner.cache_read(digest, tmp_path, report) is None
    assert str(path) in report.getvalue()


def test_cache_file_with_another_hash_is_reported(tmp_path):
    digest, other = "ab" * 32, "cd" * 32
    runner.cache_write(digest, [{"delay": 1e-11}], tmp_path)
    runner.cache_path(digest, tmp_path).write_text(json.dumps({"hash": other, "figures": [{"delay": 1e-11}]}))
    report = io.StringIO()
    assert runner.cache_read(digest, tmp_path, report) is None
    assert "unusable" in report.getvalue()


def test_cache_report_follows_redirected_stderr(tmp_path):
    digest = "ab" * 32
    path = runner.cache_path(digest, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("garbage")
    stream = io.StringIO()
    with contextlib.redirect_stderr(stream):
        assert runner.cache_read(digest, tmp_path) is None
    assert str(path) in stream.getvalue()


def test_cache_round_trip(tmp_path):
    digest = "ab" * 32
    figures = [{"delay": 1.25e-11, "energy": -3.5e-15}]
    runner.cache_write(digest, figures, tmp_path)
    assert runner.cache_read(digest, tmp_path, io.StringIO()) == figures
    assert cache_files(tmp_path) == [Path("ab") / f"{digest}.json"]


def test_failed_cache_write_leaves_no_file(tmp_path):
    digest = "ab" * 32
    with pytest.raises(TypeError):
        runner.cache_write(digest, [{"delay": {1e-11}}], tmp_path)
    assert not runner.cache_path(digest, tmp_path).exists()
    assert cache_files(tmp_path) == []


def test_cached_tries_follow_the_recorded_windows(tmp_path):
    bench, item = arc_sample("hd", *FAST, settle=1e-10)
    assert runner.cached_tries(bench, item, tmp_path) == (item, None, [])
    runner.cache_window(deck.key(bench, item), "too short", tmp_path, seconds=0.5)
    longer = item.rebuild(settle=2e-10)
    assert runner.cached_tries(bench, item, tmp_path)[1:] == (None, [0.5])
    runner.cache_write(deck.key(bench, longer), [{"delay": 1e-11}], tmp_path, seconds=0.25)
    # the falling run has no figures yet, so the sample has none
    assert runner.cached_tries(bench, item, tmp_path)[1:] == (None, [0.5, 0.25])
    second = item.parts[1]
    runner.cache_write(deck.key(bench, second), [{"delay": 2e-11}], tmp_path, seconds=0.125)
    found, figures, seconds = runner.cached_tries(bench, item, tmp_path)
    assert [deck.key(bench, part) for part in found.parts] == [deck.key(bench, longer), deck.key(bench, second)]
    assert figures == [{"delay": 1e-11}, {"delay": 2e-11}] and seconds == [0.5, 0.25, 0.125]
    # a sample that cannot be rebuilt stops at its own short window
    fixed = dataclasses.replace(item, rebuild=None)
    assert runner.cached_tries(bench, fixed, tmp_path)[1] is None
