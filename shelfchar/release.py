import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import kit

REPORT = Path("reports/release_run.md")
CORNER = "tt_025C_1v80"
LIBRARIES = ("hdll", "hd")
CONFIGS = ("hdll", "hd")
RELEASE_CELLS = ("dfrtp_1", "dfstp_2", "sdfrtp_1", "dlrtp_1", "a21oi_2", "inv_8")
WALL_GOAL = 30 * 60  # seconds, the whole first release on eight cores
GOAL_CORES = 8

# Constraint state tables a library of each flip-flop of the first release: two-axis, pulse width, and the
# two-axis state tables of its largest session (setup; sdfrtp_1 bisects D, SCD and SCE in two states each).
# Every two-axis state table is bisected at every index point, and the validation bisects six of its points again
# (two of them held out between index points); every pulse-width state table at every pulse index point, with two
# held out.
PLANNED_TABLES = {"dfrtp_1": (6, 6, 2), "dfstp_2": (6, 6, 2), "dlrtp_1": (6, 3, 2), "sdfrtp_1": (32, 6, 12)}
TWO_AXIS_CHECKED = 6
PULSE_CHECKED = 2
# Delay, energy, capacitance and leakage work of a cell not built yet, in units of dfrtp_1's measured session:
# dfstp_2 and dlrtp_1 have as many arcs and states, and sdfrtp_1 sixteen clear states where dfrtp_1 has one.
DELAY_SHARE = {"dfstp_2": 1.0, "dlrtp_1": 1.0, "sdfrtp_1": 4.0}

SESSION = re.compile(r"^shelfchar: (?P<library>\S+) (?P<cell>\S+) (?P<corner>\S+)(?: (?P<part>\S+))?: "
                     r"(?P<runs>\d+) runs, (?P<cached>\d+) from the cache, (?P<simulating>[\d.]+) s simulating, "
                     r"(?P<wall>[\d.]+) s in all$")
STAGE = re.compile(r"^make: stage (?P<stage>\S+) took (?P<seconds>\d+) s$")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b")
CONSTRAINT_PARTS = ("setup", "hold", "recovery", "removal", "pulse", "constraints")


class ReleaseError(Exception):
    pass


# RUN
def run(command, log_path):
    """Run the command with its output teed to the log; returns the exit status, wall seconds and lines."""
    started = time.monotonic()
    lines = []
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            log.write(line)
            lines.append(line.rstrip("\n"))
        status = process.wait()
    return status, time.monotonic() - started, lines


# LOG
def sessions(lines):
    """Every cell session's progress line: library, cell, part, runs, cached, simulating and wall seconds."""
    found = []
    for line in lines:
        match = SESSION.match(line)
        if match:
            entry = match.groupdict()
            for name in ("runs", "cached"):
                entry[name] = int(entry[name])
            for name in ("simulating", "wall"):
                entry[name] = float(entry[name])
            entry["part"] = entry["part"] or ""
            found.append(entry)
    return found


def stages(lines):
    return [(match["stage"], int(match["seconds"])) for match in map(STAGE.match, lines) if match]


def signoff_verdicts(lines, configs):
    """The verdict line of each signoff run, the last SIGNOFF line before its stage ends."""
    found, last = {}, None
    for line in lines:
        if VERDICT.match(line.strip()):
            last = line.strip()
        match = STAGE.match(line)
        if match and match["stage"].startswith("signoff-"):
            found[match["stage"][len("signoff-"):]] = last
            last = None
    missing = [config for config in configs if not found.get(config)]
    if missing:
        raise ReleaseError(f"no signoff verdict in the log for {', '.join(missing)}")
    return {config: found[config] for config in configs}


def is_constraint(part, validation=False):
    name = part[len("check_"):] if part.startswith("check_") else part
    return (part.startswith("check_") == validation) and name.split("_")[0] in CONSTRAINT_PARTS


# BUILD
def validation_summary(build, library, corner):
    """Per cell: passed, and per class its points and worst share of the bound."""
    path = Path(build) / "reports" / f"validation_{kit.library_name(library)}_{corner}.json"
    try:
        document = json.loads(path.read_text())
        cells = document["cells"]
        return {base: {"passed": one["passed"],
                       "classes": {name: (entry["points"], entry["worst_ratio"])
                                   for name, entry in one["classes"].items()}}
                for base, one in cells.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReleaseError(f"no validation summary of {library} in {path} ({error})") from None


def bisected_points(build, library, corner, base):
    """Points the characterisation bisected for a cell, from its record."""
    path = Path(build) / "cells" / kit.library_name(library) / corner / f"{base}.json"
    try:
        record = json.loads(path.read_text())
        return sum(len(entry["points"]) for entry in record.get("constraints", []))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReleaseError(f"no record of {base} in {path} ({error})") from None


def validation_points(build, library, corner, base):
    """Points the own validation bisected for a cell: every side state of every checked constraint entry."""
    from . import validate

    path = Path(build) / "cells" / kit.library_name(library) / corner / f"{base}.lib"
    try:
        return sum(len(entry.points) for entry in validate.read_cell_file(path, library, corner, base).constraints)
    except validate.ValidationError as error:
        raise ReleaseError(f"no check points of {base}: {error}") from None


def cell_costs(found, build, corner, summaries, checked_points=None):
    """Per built cell and library: bisected points, constraint core seconds and core seconds a point, the
    validation's own with its scans, and the core seconds of its other sessions."""
    checked_points = checked_points or validation_points
    costs = {}
    for library in summaries:
        full = kit.library_name(library)
        for base, summary in summaries[library].items():
            mine = [one for one in found if one["library"] == full and one["cell"] == base]
            points = bisected_points(build, library, corner, base)
            checked = checked_points(build, library, corner, base) if "constraint" in summary["classes"] else 0
            seconds = sum(one["simulating"] for one in mine if is_constraint(one["part"]))
            validation = sum(one["simulating"] for one in mine if is_constraint(one["part"], True))
            other = sum(one["simulating"] for one in mine if not one["part"])
            if points and not seconds:
                raise ReleaseError(f"{full} {base}: {points} bisected points but no constraint session in the log")
            costs[library, base] = {"points": points, "seconds": seconds,
                                    "per_point": seconds / points if points else None,
                                    "checked": checked, "validation": validation,
                                    "validation_per_point": validation / checked if checked else None,
                                    "delay": other}
    return costs


# PROJECTION
def index_points(corner=CORNER):
    """Points of a two-axis constraint table and of a pulse-width table on the grid spec's indices, taken from
    dfrtp_1 in each library, which must agree."""
    from . import characterise

    found = set()
    for library in LIBRARIES:
        axes = characterise.grids(library, corner, "dfrtp_1", characterise.read_grid(), constraints=True)
        found.add((len(axes["constraint"][0]) * len(axes["constraint"][1]), len(axes["pulse"])))
    if len(found) != 1:
        raise ReleaseError(f"the libraries' constraint indices differ in size: {sorted(found)}")
    return found.pop()


def planned_points(base, two_axis_points, pulse_points):
    """Bisected points of one flip-flop in one library, characterisation and validation, and of its largest
    characterisation session."""
    two_axis, pulse, largest = PLANNED_TABLES[base]
    points = two_axis * (two_axis_points + TWO_AXIS_CHECKED) + pulse * (pulse_points + PULSE_CHECKED)
    return points, largest * two_axis_points


def projection(costs, wall, cores, indices=None):
    """Core seconds and wall time of the whole first release on GOAL_CORES cores, from the measured run.

    The cells not built are added at the measured mean core seconds a bisected point (characterisation and
    validation together, the validation's scans and every shared run included), with their points on the grid
    spec's indices, and at dfrtp_1's measured delay session. A session runs on one core, so the wall time is at
    least the largest session's.
    """
    two_axis_points, pulse_points = index_points() if indices is None else indices
    points = sum(one["points"] + one["checked"] for one in costs.values())
    if not points:
        raise ReleaseError("no bisected point was measured, so nothing can be projected")
    cost = sum(one["seconds"] + one["validation"] for one in costs.values()) / points
    delay = {library: one["delay"] for (library, base), one in costs.items() if base == "dfrtp_1"}
    if set(delay) != set(LIBRARIES):
        raise ReleaseError("dfrtp_1 was not built in both libraries, so its delay session cannot be scaled")
    rows, added, longest = [], 0.0, (0.0, None)
    for library in LIBRARIES:
        for base in PLANNED_TABLES:
            if (library, base) in costs:
                continue
            extra_points, session = planned_points(base, two_axis_points, pulse_points)
            extra = extra_points * cost + DELAY_SHARE[base] * delay[library]
            rows.append((library, base, "not built", extra_points, extra))
            added += extra
            longest = max(longest, (session * cost, f"{library} {base} setup ({session} points)"))
    measured = wall * cores
    total = measured + added
    return {"cost": cost, "rows": rows, "added": added, "measured_core": measured, "total_core": total,
            "wall": max(total / GOAL_CORES, longest[0]), "packed": total / GOAL_CORES, "longest": longest,
            "indices": (two_axis_points, pulse_points)}


# REPORT
def _minutes(seconds):
    return f"{int(seconds // 60)} min {int(round(seconds % 60))} s"


def report(stamp, commit, cores, jobs, status, wall, found, stage_times, verdicts, summaries, costs, projected):
    lines = ["<!-- generated by python -m shelfchar.release (make release-run); do not edit -->",
             "# Release run", "",
             f"The whole `make test` of both libraries at {CORNER}, run from an empty build folder on {stamp}, at "
             f"commit {commit}, on a machine of {cores} cores with {jobs} workers. It took {_minutes(wall)} "
             f"and exited with status {status}.", "",
             "| Signoff configuration | Last line |", "|---|---|"]
    lines += [f"| {config} | `{line}` |" for config, line in verdicts.items()]
    lines += ["", "## Validation", "",
              "| Library | Cell | Passed | Class: points, worst share of its bound |", "|---|---|---|---|"]
    for library, cells in summaries.items():
        for base, summary in sorted(cells.items()):
            classes = "; ".join(f"{name}: {points}, {share:.2f}" for name, (points, share)
                                in sorted(summary["classes"].items()))
            lines.append(f"| {library} | {base} | {'yes' if summary['passed'] else 'no'} | {classes} |")
    lines += ["", "## Where the time goes", "",
              "| Stage | Wall s |", "|---|---|"] + [f"| {stage} | {seconds} |" for stage, seconds in stage_times]
    longest = sorted(found, key=lambda one: -one["wall"])[:6]
    lines += ["", "Longest sessions:", "", "| Library | Cell | Part | Runs | Core s simulating | Wall s |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {one['library']} | {one['cell']} | {one['part'] or 'delay and power'} | {one['runs']} | "
              f"{one['simulating']:.1f} | {one['wall']:.1f} |" for one in longest]
    lines += ["", "Core seconds are process time of the runs, model load left out. The validation's core seconds a "
              "point include its scans, one for each kind of constraint, and delay and power include the validation's own delay "
              "session.", "",
              "| Library | Cell | Bisected points | Core s | Core s a point | Validation points | "
              "Validation core s a point | Delay and power core s |", "|---|---|---|---|---|---|---|---|"]
    for (library, base), one in sorted(costs.items()):
        per_point = f"{one['per_point']:.2f}" if one["per_point"] else ""
        checked = f"{one['validation_per_point']:.2f}" if one["validation_per_point"] else ""
        lines.append(f"| {library} | {base} | {one['points']} | {one['seconds']:.0f} | {per_point} | "
                     f"{one['checked']} | {checked} | {one['delay']:.0f} |")
    two_axis_points, pulse_points = projected["indices"]
    lines += ["", "## The whole first release", "",
              f"This run built what is built today. The whole first release adds {_cells_text(projected['rows'])}. "
              f"Their constraints are projected at the measured mean of {projected['cost']:.2f} core "
              f"seconds a bisected point, with {two_axis_points} points a two-axis state table and {pulse_points} a "
              f"pulse-width state table on the grid spec's indices, {TWO_AXIS_CHECKED} and {PULSE_CHECKED} more that "
              "the validation bisects, and the state tables of each cell as below, and the delay work of a cell not built at dfrtp_1's "
              "measured session scaled as below. The run itself is counted as its wall time on all its cores "
              f"({projected['measured_core']:.0f} core s).", "",
              "| Library | Cell | Now | Points added | Core s added |", "|---|---|---|---|---|"]
    lines += [f"| {library} | {base} | {state} | {points} | {seconds:.0f} |"
              for library, base, state, points, seconds in projected["rows"]]
    verdict = "within" if projected["wall"] <= WALL_GOAL else "past"
    seconds, session = projected["longest"]
    lines += ["", f"In all about {projected['total_core']:.0f} core seconds, {_minutes(projected['packed'])} on "
              f"{GOAL_CORES} cores if the sessions pack without idle cores. A session runs on one core, and the "
              f"largest, {session}, takes about {_minutes(seconds)}, so the release takes at least "
              f"{_minutes(projected['wall'])}, {verdict} the {WALL_GOAL // 60} minutes the plan holds it to. The "
              "state tables a library are " + ", ".join(
                  f"{two_axis} two-axis and {pulse} pulse width for {base}"
                  for base, (two_axis, pulse, _) in PLANNED_TABLES.items())
              + ". The delay work of a cell not built is dfrtp_1's measured session times "
              + ", ".join(f"{share:g} for {base}" for base, share in DELAY_SHARE.items()) + ".", ""]
    return "\n".join(lines)


def commit_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReleaseError(f"no commit to record ({error})") from None
    return commit + (" with uncommitted changes" if dirty else "")


def _cells_text(rows):
    """The cells not built, and the libraries they are missing from."""
    missing = {}
    for library, base, *_ in rows:
        missing.setdefault(base, []).append(library)
    if not missing:
        return "nothing"
    parts = [f"{base} in {'both libraries' if set(libraries) == set(LIBRARIES) else ' and '.join(libraries)}"
             for base, libraries in missing.items()]
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shelfchar.release")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--output", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)

    # a release run starts from an empty build folder, so that every sample is simulated and timed
    commit = commit_text()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    shutil.rmtree(build, ignore_errors=True)
    status, wall, lines = run(["make", "test", f"JOBS={arguments.jobs}", f"BUILD={build}"],
                              build / "release_run.log")
    found = sessions(lines)
    summaries = {library: validation_summary(build, library, CORNER) for library in LIBRARIES}
    costs = cell_costs(found, build, CORNER, summaries)
    projected = projection(costs, wall, os.cpu_count())
    text = report(stamp, commit, os.cpu_count(), arguments.jobs, status, wall, found, stages(lines),
                  signoff_verdicts(lines, CONFIGS), summaries, costs, projected)
    arguments.output.write_text(text)
    print(f"shelfchar: wrote {arguments.output}")
    return status


if __name__ == "__main__":
    sys.exit(main())
