import argparse
import datetime
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import bisect, characterise, fit, kitref, liberty, plan, runner, validate
from .study import model_load

LIBRARIES = ("hdll", "hd")
CELL = "dfrtp_1"
REPORT = Path("reports/constraint_study.md")
BOUND = 3e-12  # seconds, the constraint class bound of the specification
SETTING_BOUND = 0.25e-12  # tight setting against a 1 ps largest step, at every point
REFINED = bisect.RESOLUTION / 8  # the study narrows every confirmed bracket to this width at its setting
PREVIOUS_BOUND = 1e-12  # a change of method against the passing ends of the report it replaces


class StudyError(Exception):
    pass


def _jobs(library, corner, design, pulse, forms, build_tag):
    job = characterise.plan_cell(library, corner, CELL, characterise.read_grid())
    return job, characterise.constraint_jobs(job, design=design, pulse=pulse, forms=forms, tag=build_tag)


# points between the 5 by 5 grid points, on the grid with a log midpoint inserted again in each interval:
# the middle of each diagonal cell and of the two far corner cells
BETWEEN = ((1, 1), (3, 3), (5, 5), (7, 7), (1, 7), (7, 1))


def study_pulse_index(job):
    """The pulse index with a log midpoint in each interval, so that every other transition lies off it."""
    return plan.insert_midpoints(job.axes["pulse"], "pulse")


def full_grid(corner, workers, build, confirm=bisect.TIGHT, tag="study"):
    """Bisected values of every table point of dfrtp_1 in both libraries, with the traces.

    Two-axis tables are bisected on their 5 by 5 grid and pulse widths on the pulse index with a log
    midpoint in each interval, each point confirmed at the confirm setting.
    """
    full = [(i, j) for i in range(plan.CONSTRAINT_SIZE) for j in range(plan.CONSTRAINT_SIZE)]
    # the kit's levels first, so that later points are predicted from them, then the points between
    order = plan.constraint_fit_points("kit_levels") + [point for point in full
                                                         if point not in plan.constraint_fit_points("kit_levels")]
    order = [(2 * i, 2 * j) for i, j in order] + list(BETWEEN)
    work, owners = [], []
    plans, grid_axes = {}, {}
    for library in LIBRARIES:
        job = characterise.plan_cell(library, corner, CELL, characterise.read_grid())
        grid_axes[library] = job.axes["constraint"]
        job.axes["constraint"] = tuple(plan.insert_midpoints(axis, "constraint") for axis in job.axes["constraint"])
        job.axes["pulse"] = study_pulse_index(job)
        pulse = plan.pulse_order(job.axes["pulse"], job.axes["pulse_kit"])
        parts = characterise.constraint_jobs(job, design=order, pulse=pulse,
                                             forms={"pulse": bisect.NEIGHBOURS}, tag=tag)
        plans[library] = job
        for part in parts:
            part.confirm, part.refine = confirm, REFINED
            work.append((job.bench, part))
            owners.append(library)
    results = runner.run_jobs(work, workers=workers, root=build)
    grids = {}
    for library, result in zip(owners, results):
        job = plans[library]
        related, constrained = job.axes["constraint"]
        for key, traces in result["traces"].items():
            constraint = bisect.constraints(job.spec)[key[0]]
            name = (library, constraint.pin, constraint.timing_type, key[1], key[2])
            values, between = {}, {}
            for trace in traces:
                if constraint.two_axis:
                    i = related.index(trace.point.related_slew)
                    j = constrained.index(trace.point.constrained_slew)
                    if i % 2 or j % 2:
                        between[i, j] = trace
                    else:
                        values[i // 2, j // 2] = trace
                else:
                    values[job.axes["pulse"].index(trace.point.related_slew)] = trace
            axes = grid_axes[library] if constraint.two_axis else (job.axes["pulse"], None)
            grids[name] = {"constraint": constraint, "traces": values, "axes": axes, "kit": job.axes["pulse_kit"],
                           "between": between}
    return grids


def judge_between(entry):
    """Errors of the bisected 5 by 5 grid read by bilinear interpolation, as OpenSTA reads a table, at the
    points between grid points; the worst first."""
    related, constrained = entry["axes"]
    values = np.array([[entry["traces"][i, j].value for j in range(len(constrained))] for i in range(len(related))])
    table = liberty.Table(np.array(related), values, np.array(constrained))
    errors = []
    for trace in entry["between"].values():
        point = trace.point
        read = kitref.interpolate(table, point.related_slew, point.constrained_slew)
        errors.append((read - trace.value, point.related_slew, point.constrained_slew))
    return sorted(errors, key=lambda item: (-abs(item[0]), item[1], item[2]))


def judge(entry, form, design):
    """Worst and every error of a form fitted on the design and judged at the other points."""
    constraint = entry["constraint"]
    related, constrained = entry["axes"]
    traces = entry["traces"]
    if constraint.two_axis:
        try:
            fitted = fit.fit_constraint([related[i] for i, _ in design], [constrained[j] for _, j in design],
                                        [traces[point].value for point in design], form, levels=(related, constrained))
        except fit.FitError:
            return {"worst": float("inf"), "where": None, "errors": {}}
        others = [point for point in traces if point not in design]
        errors = {point: float(fitted(related[point[0]], constrained[point[1]])) - traces[point].value
                  for point in others}
    else:
        fitted = fit.fit_constraint([related[i] for i in design], None, [traces[i].value for i in design], form)
        others = [i for i in traces if i not in design]
        errors = {i: float(fitted(related[i])) - traces[i].value for i in others}
    worst = max(errors.items(), key=lambda item: (abs(item[1]), item[0]))
    return {"worst": abs(worst[1]), "where": worst[0], "errors": errors}


def two_axis_forms():
    """Every candidate: the smooth forms, and the separable ones that hold a value at each grid level."""
    return {**fit.CONSTRAINT_FORMS, **{name: ("levels",) + terms for name, terms in fit.SEPARABLE_FORMS.items()}}


def size(form):
    """Coefficients of a form on the 5 by 5 grid."""
    terms = two_axis_forms()[form]
    if terms[:1] == ("levels",):
        return 1 + 2 * (plan.CONSTRAINT_SIZE - 1) + len(terms) - 1
    return len(terms)


def study(grids):
    results = {}
    for name, entry in grids.items():
        if entry["constraint"].two_axis:
            for design_name in plan.CONSTRAINT_DESIGNS:
                design = plan.constraint_fit_points(design_name)
                for form in two_axis_forms():
                    results[name, design_name, form] = judge(entry, form, design)
        else:
            transitions = entry["axes"][0]
            kit_points = [transitions.index(value) for value in entry["kit"]]
            for form in fit.PULSE_FORMS:
                results[name, "pulse", form] = judge(entry, form, kit_points)
            for index_name, index in pulse_indices(entry["kit"]).items():
                results[name, "index", index_name] = judge_index(entry, index)
    return results


def pulse_indices(kit_transitions):
    """Candidate pulse-width indices, each a part of the study's transitions: the kit's, the two-axis
    tables' five and the geometric steps of at most 2 and of the grid spec's ratio."""
    step = characterise.read_grid()["pulse"]["step"]
    return {"kit": list(kit_transitions), "five": plan.insert_midpoints(kit_transitions, "pulse"),
            "step 2": plan.pulse_index(kit_transitions, 2.0), f"step {step:g}": plan.pulse_index(kit_transitions, step)}


def judge_index(entry, index):
    """Worst error of a pulse index read by linear interpolation, at every study transition off it."""
    transitions = entry["axes"][0]
    traces = entry["traces"]
    positions = []
    for value in index:
        found = [position for position, transition in enumerate(transitions) if math.isclose(transition, value,
                                                                                             rel_tol=1e-9)]
        if not found:
            raise StudyError(f"index point {value * 1e12:.4g} ps is not a study transition")
        positions.append(found[0])
    on = [traces[position].value for position in positions]
    errors = {position: float(np.interp(transitions[position], index, on)) - traces[position].value
              for position in traces if position not in positions}
    worst = max(errors.items(), key=lambda item: (abs(item[1]), item[0]))
    return {"worst": abs(worst[1]), "where": transitions[worst[0]], "errors": errors, "points": len(index)}


def adopted_index_name():
    return f"step {characterise.read_grid()['pulse']['step']:g}"


def index_rows(results, pulses):
    """Pulse indices by size then worst error over every pulse table, with where the worst falls."""
    rows = []
    names = sorted({key[2] for key in results if key[1] == "index"})
    for index_name in names:
        entries = [results[name, "index", index_name] for name in pulses]
        worst = max(entries, key=lambda entry: entry["worst"])
        rows.append((index_name, worst["points"], worst["worst"], worst["where"]))
    rows.sort(key=lambda row: (row[1], row[2]))
    return rows


def smallest(results, grids, design, forms):
    """Forms by size then worst error, with the worst over every table; the first within the bound adopts."""
    rows = []
    for form in forms:
        worst = max(results[name, design, form]["worst"] for name in grids
                    if (name, design, form) in results)
        rows.append((size(form) if forms is not fit.PULSE_FORMS else len(forms[form]), worst, form))
    rows.sort()
    chosen = next((form for _, worst, form in rows if worst <= BOUND), None)
    return rows, chosen


# SETTINGS AND THE PREVIOUS METHOD
def study_points(entry, refined=False):
    """Passing end of every bisected point of a study table, keyed by its transitions in seconds: the end at
    the bisection's resolution, or the refined one."""
    traces = list(entry["traces"].values()) + list(entry.get("between", {}).values())
    found = {}
    for trace in traces:
        value = trace.refined if refined else trace.value
        if value is None:
            raise StudyError(f"{trace.point.text()} has no refined passing end")
        found[trace.point.related_slew, trace.point.constrained_slew] = value
    return found


def setting_differences(tight, fine, refined=True):
    """Each point's passing end at the tight setting and at a 1 ps largest step, the largest difference first.

    Two bisections whose boundaries fall either side of one bracket edge differ by a whole final bracket at
    the 0.5 ps resolution, so the settings are compared on the refined passing ends.
    """
    rows = []
    for name, entry in tight.items():
        if name not in fine:
            raise StudyError(f"{name}: no table at the 1 ps setting")
        mine, theirs = study_points(entry, refined), study_points(fine[name], refined)
        if set(mine) != set(theirs):
            raise StudyError(f"{name}: the two settings bisected different points")
        rows += [(abs(mine[where] - theirs[where]), name, where, mine[where], theirs[where]) for where in mine]
    if not rows:
        raise StudyError("no point was bisected at both settings")
    return sorted(rows, key=lambda row: (-row[0], row[1], row[2]))


def _ps_text(value):
    return f"{value * 1e12:.4g}"


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def _table_rows(lines, row, width):
    """Cells of every table row from line row on, each of width cells, and the line after the table."""
    found = []
    while row < len(lines) and lines[row].startswith("|"):
        cells = _cells(lines[row])
        if len(cells) != width:
            raise StudyError(f"previous report line {row + 1}: {len(cells)} cells, expected {width}")
        found.append(cells)
        row += 1
    return found, row


def previous_report(text):
    """Passing ends in a constraint study report: its run line, the two-axis grids by table name, the pulse
    widths by column label, the errors between grid points by table label, all in ps, and its budget rows."""
    lines = text.splitlines()
    run = next((line for line in lines if line.startswith("Run ")), None)
    if run is None:
        raise StudyError("the previous report has no run line")
    grids, pulses, between, budget = {}, {}, {}, []
    number = 0
    while number < len(lines):
        line = lines[number]
        heading = line[4:].split() if line.startswith("### ") else []
        if len(heading) == 6 and heading[4] == "(state" and heading[5].endswith(")"):
            library, pin, timing_type, table = heading[:4]
            columns = _cells(lines[number + 2])[1:]
            rows, number = _table_rows(lines, number + 4, len(columns) + 1)
            grids[library, pin, timing_type, table, int(heading[5][:-1])] = {
                (cells[0], column): float(cell) for cells in rows for column, cell in zip(columns, cells[1:])}
        elif line.startswith("| Transition, ps | On the index |"):
            labels = _cells(line)[2:]
            rows, number = _table_rows(lines, number + 2, len(labels) + 2)
            for cells in rows:
                for label, cell in zip(labels, cells[2:]):
                    pulses.setdefault(label, {})[cells[0]] = float(cell)
        elif line.startswith("| Library | Table | Points fit |"):
            header = _cells(line)
            rows, number = _table_rows(lines, number + 2, len(header))
            budget += [dict(zip(header, cells)) for cells in rows]
        elif line.startswith("## Between grid points"):
            row = number + 1
            while row < len(lines) and not lines[row].startswith("| Library |"):
                row += 1
            rows, number = _table_rows(lines, row + 2, 5)
            for cells in rows:
                between[cells[0], cells[1]] = [float(item) for item in cells[4].split(",")]
        else:
            number += 1
    if not grids or not pulses or not between:
        raise StudyError("the previous report lacks its two-axis grids, its pulse widths or its points between grid "
                         "points")
    return {"run": run, "grids": grids, "pulses": pulses, "between": between, "budget": budget}


def previous_costs(previous):
    """Core seconds a point of the replaced report's fit design, per library and kind of table: each table's
    mean, as that report gives sums per table only."""
    found = {}
    for row in previous["budget"]:
        try:
            mean = float(row["Core s fit"]) / float(row["Points fit"])
        except (KeyError, ValueError, ZeroDivisionError) as error:
            raise StudyError(f"the previous report's budget row {row} is garbled ({error})") from None
        kind = "pulse width" if "min_pulse_width" in row["Table"] else "two-axis"
        found.setdefault((row["Library"], kind), []).append(mean)
    return found


def previous_differences(grids, previous):
    """Each study point's passing end against the report this run replaces, the largest difference first.

    The replaced report prints passing ends to 0.1 ps, and a point between grid points only as its error
    against its grid read bilinearly, so such a value is rebuilt from both and is marked.
    """
    rows = []
    for name, entry in grids.items():
        label = f"{name[0]} {_label(grids, name)}"
        if entry["constraint"].two_axis:
            old = previous["grids"].get(name)
            if old is None:
                raise StudyError(f"the previous report has no table {label}")
            for trace in entry["traces"].values():
                key = (_ps_text(trace.point.related_slew), _ps_text(trace.point.constrained_slew))
                if key not in old:
                    raise StudyError(f"the previous report has no point {key} of {label}")
                rows.append((name, trace.point, trace.value, old[key] * 1e-12, False))
            errors = previous["between"].get((name[0], _label(grids, name)))
            ordered = sorted(entry["between"].values(), key=lambda trace: (trace.point.related_slew,
                                                                           trace.point.constrained_slew))
            if errors is None or len(errors) != len(ordered):
                raise StudyError(f"the previous report has no points between the grid points of {label}")
            related, constrained = entry["axes"]
            values = np.array([[old[_ps_text(x), _ps_text(y)] for y in constrained] for x in related]) * 1e-12
            table = liberty.Table(np.array(related), values, np.array(constrained))
            for trace, error in zip(ordered, errors):
                read = kitref.interpolate(table, trace.point.related_slew, trace.point.constrained_slew)
                rows.append((name, trace.point, trace.value, read - error * 1e-12, True))
        else:
            old = previous["pulses"].get(label)
            if old is None:
                raise StudyError(f"the previous report has no pulse width {label}")
            for trace in entry["traces"].values():
                key = _ps_text(trace.point.related_slew)
                if key not in old:
                    raise StudyError(f"the previous report has no transition {key} ps of {label}")
                rows.append((name, trace.point, trace.value, old[key] * 1e-12, False))
    return sorted(rows, key=lambda row: (-abs(row[2] - row[3]), row[0], row[1].related_slew,
                                         row[1].constrained_slew))


# BUDGET
def point_costs(result):
    """Runs, tight runs and core seconds of each bisected point of a session, its share of the start runs and
    references it used included, keyed like the session's traces."""
    shared = result.get("shared", {})
    costs = {}
    for key, traces in result["traces"].items():
        for trace in traces:
            runs, seconds = float(trace.simulated), trace.seconds
            for name in trace.shared:
                entry = shared[name]
                runs += entry["runs"] / entry["users"]
                seconds += entry["seconds"] / entry["users"]
            tight = sum(1 for _, is_tight, _ in trace.runs if is_tight)
            costs.setdefault(key, []).append({"point": trace.point, "runs": runs, "tight": tight, "seconds": seconds,
                                              "own_runs": trace.simulated})
    return costs


def validation_jobs(job, fit_results):
    """The own validation's bisections of one library, predicted from the fit as the record predicts them, with
    one scan a session; returns the jobs and the validation parts that had no points."""
    traces = characterise.constraint_traces(fit_results)
    record = []
    characterise.constraint_timings(job, traces, record)
    entries = {(entry["timing_type"], entry["pin"], entry["related_pin"], entry["table"],
                tuple(sorted(entry["side_state"].items()))): entry for entry in record}
    checks = plan.pulse_check_transitions(job.axes["pulse"], job.axes["pulse_kit"])
    related, constrained = job.axes["constraint"]
    groups = {}
    for number, constraint in enumerate(bisect.constraints(job.spec)):
        part = "validation_" + characterise.session_part(constraint.timing_type, constraint.pin)
        groups.setdefault(part, [])
        for table, states in constraint.tables:
            for index, state in enumerate(states):
                if constraint.two_axis:
                    points = tuple(bisect.Point(constraint, table, state, related[i], constrained[j])
                                   for i, j in plan.constraint_check_points())
                else:
                    points = tuple(bisect.Point(constraint, table, state, transition, transition)
                                   for transition in checks)
                if points:
                    groups[part].append(((number, table, index), points))
    jobs, empty = [], []
    for part, tables in groups.items():
        if not tables:
            empty.append(part)
            continue
        predictions = {}
        for (number, table, index), points in tables:
            for point in points:
                entry = entries[(point.constraint.timing_type, point.constraint.pin, point.constraint.related_pin,
                                 table, point.state)]
                predictions[point] = validate.record_value(entry, point, "the budget's fit")
        key, points = tables[0]
        jobs.append(bisect.Job(job.bench, job.header, job.spec, job.axes["delay"][1][0], tuple(tables), part,
                               predictions=predictions, scans=((key, points[0], None),)))
    return jobs, empty


def budget(corner, workers, build):
    """Runs and core seconds of every bisected point that `make` bisects for dfrtp_1, in a cache of its own.

    The fit design runs as the characterisation runs it, and the held-out points as the own validation runs
    them, predicted from the fit's record and with one scan a kind. Returns the costs keyed by
    (library, stage, table key), the validation parts with no points per library, the scans' runs and core
    seconds per library, and the model load of a session per library.
    """
    root = Path(build) / "constraint_budget"
    shutil.rmtree(root, ignore_errors=True)
    plans = {library: _jobs(library, corner, None, None, None, "fit") for library in LIBRARIES}
    fit_work = [(library, part) for library, (_, parts) in plans.items() for part in parts]
    fitted = runner.run_jobs([(plans[library][0].bench, part) for library, part in fit_work], workers=workers,
                             root=root)
    costs, results = {}, {}
    for (library, _), result in zip(fit_work, fitted):
        results.setdefault(library, []).append(result)
        for key, entries in point_costs(result).items():
            costs[(library, "fit", key)] = entries

    check_work, empty = [], {}
    for library, (job, _) in plans.items():
        parts, empty[library] = validation_jobs(job, results[library])
        check_work += [(library, part) for part in parts]
    checked = runner.run_jobs([(plans[library][0].bench, part) for library, part in check_work], workers=workers,
                              root=root)
    scans = {library: [0, 0.0] for library in LIBRARIES}
    for (library, _), result in zip(check_work, checked):
        for key, entries in point_costs(result).items():
            costs[(library, "validation", key)] = entries
        for scan in result["scans"]:
            scans[library][0] += scan["runs"]
            scans[library][1] += scan["seconds"]
    for library in LIBRARIES:
        for stage in ("fit", "validation"):
            if not any(key[:2] == (library, stage) for key in costs):
                raise StudyError(f"the budget bisected no {stage} point of {library}")
    loads = {library: model_load(library, corner, root) for library in LIBRARIES}
    return costs, empty, scans, loads


def cost_summary(costs):
    """Median and largest core seconds a point, and median runs a point, per library, stage and kind of table."""
    if not costs:
        raise StudyError("the budget bisected no point")
    groups = {}
    for (library, stage, key), entries in costs.items():
        kind = "two-axis" if entries[0]["point"].constraint.two_axis else "pulse width"
        groups.setdefault((library, stage, kind), []).extend(entries)
    return {group: {"points": len(entries), "median": float(np.median([one["seconds"] for one in entries])),
                    "largest": max(one["seconds"] for one in entries),
                    "runs": float(np.median([one["runs"] for one in entries])),
                    "tight": float(np.median([one["tight"] for one in entries]))}
            for group, entries in sorted(groups.items())}


# REPORT
def table_label(constraint, table, index):
    """Pin, timing type and table, and the side state where the table has several."""
    states = dict(constraint.tables)[table]
    text = f"{constraint.pin} {constraint.timing_type} {table}"
    if len(states) > 1:
        text += " " + " ".join(f"{pin}={level}" for pin, level in states[index])
    return text


def _label(grids, name):
    return table_label(grids[name]["constraint"], name[3], name[4])


def _ps(value, digits=1):
    return f"{value * 1e12:.{digits}f}"


def report(corner, grids, results, stamp, version, settings=None, previous=None, costs=None):
    """The study's text. settings: setting_differences rows, refined and at the resolution; previous: (run line,
    previous_differences rows);
    costs: budget's result, or None where the budget was not rerun."""
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    pulses = [name for name, entry in grids.items() if not entry["constraint"].two_axis]
    lines = [f"<!-- generated by python -m shelfchar.constraint_study (make bench); do not edit -->",
             "# Constraint form study", "",
             f"Run {stamp}, {version}, corner {corner}, cell {CELL}, both libraries. Every point of every two-axis "
             "constraint table was bisected (5 by 5), and each pulse width at every point of the adopted pulse "
             "index and at the log midpoint of each of its intervals, with the criteria of the architecture's "
             "section Constraints by bisection, each confirmed at the tight setting, and bisected again with its "
             "confirmation at a 1 ps largest step. Values are the passing ends in ps at the tight setting. Rows of a "
             "two-axis table are the related pin's transition, columns the constrained pin's.", ""]
    for name in two_axis:
        entry = grids[name]
        library, pin, timing_type, table, state = name
        related, constrained = entry["axes"]
        lines.append(f"### {library} {pin} {timing_type} {table} (state {state})")
        lines.append("")
        lines.append("| related \\ constrained, ps | " + " | ".join(f"{value * 1e12:.4g}" for value in constrained)
                     + " |")
        lines.append("|---" * (len(constrained) + 1) + "|")
        for i, value in enumerate(related):
            row = [_ps(entry["traces"][i, j].value, 2) for j in range(len(constrained))]
            lines.append(f"| {value * 1e12:.4g} | " + " | ".join(row) + " |")
        lines.append("")
    if pulses:
        transitions = grids[pulses[0]]["axes"][0]
        adopted = pulse_indices(grids[pulses[0]]["kit"])[adopted_index_name()]
        lines += ["### Pulse widths", "",
                  "| Transition, ps | On the index | " + " | ".join(f"{name[0]} {_label(grids, name)}" for name in pulses)
                  + " |", "|---" * (len(pulses) + 2) + "|"]
        for position, transition in enumerate(transitions):
            on = any(math.isclose(transition, value, rel_tol=1e-9) for value in adopted)
            lines.append(f"| {transition * 1e12:.4g} | {'yes' if on else 'no'} | "
                         + " | ".join(_ps(grids[name]["traces"][position].value, 2) for name in pulses) + " |")
        lines.append("")

    lines += ["## Forms", "",
              "Each form is fitted by least squares on the design's points and judged at every other point of "
              "the grid. The worst error is over every two-axis table of both libraries. Terms: x is the related "
              "pin's transition and y the constrained pin's, in ns; r is a square root and l a logarithm.", ""]
    chosen = {}
    for design in plan.CONSTRAINT_DESIGNS:
        rows, form = smallest(results, {name: None for name in two_axis}, design, two_axis_forms())
        chosen[design] = form
        points = plan.constraint_fit_points(design)
        lines += [f"Design {design} ({len(points)} points: {', '.join(f'({i},{j})' for i, j in points)}):", "",
                  "| Form | Terms | Coefficients | Worst error, ps | Within 3 ps |", "|---|---|---|---|---|"]
        for count, worst, name in rows:
            worst_text = "not determined" if worst == float("inf") else f"{worst * 1e12:.2f}"
            lines.append(f"| {name} | {' '.join(two_axis_forms()[name])} | {count} | {worst_text} | "
                         f"{'yes' if worst <= BOUND else 'no'} |")
        lines.append("")
    rows, _ = smallest(results, {name: None for name in pulses}, "pulse", fit.PULSE_FORMS)
    lines += ["Pulse widths, fitted on the kit's three transitions and judged at every other transition of the study:",
              "", "| Form | Terms | Worst error, ps | Within 3 ps |", "|---|---|---|---|"]
    for count, worst, name in rows:
        lines.append(f"| {name} | {' '.join(fit.PULSE_FORMS[name])} | {worst * 1e12:.2f} | "
                     f"{'yes' if worst <= BOUND else 'no'} |")
    lines.append("")
    indices = index_rows(results, pulses)
    lines += ["Pulse-width indices, every point bisected and the table read by linear interpolation as OpenSTA "
              "reads it, judged at every study transition off the index:", "",
              "| Index | Points | Worst error, ps | At, ps | Within 3 ps |", "|---|---|---|---|---|"]
    for index_name, points, worst, where in indices:
        lines.append(f"| {index_name} | {points} | {worst * 1e12:.2f} | {where * 1e12:.4g} | "
                     f"{'yes' if worst <= BOUND else 'no'} |")
    lines.append("")

    design = next((name for name in sorted(plan.CONSTRAINT_DESIGNS, key=lambda name: len(plan.CONSTRAINT_DESIGNS[name]))
                   if chosen[name]), None)
    lines += ["## Adopted", ""]
    if design is None:
        lines.append("No form of any design comes within 3 ps of every table.")
    else:
        lines.append(f"The smallest design with a form within 3 ps is {design} "
                     f"({len(plan.CONSTRAINT_DESIGNS[design])} points), and its smallest such form is {chosen[design]}.")
    best = min(rows, key=lambda row: (row[1], row[2]))
    smallest_index = next((row for row in indices if row[2] <= BOUND), None)
    lines.append(f"No pulse-width form on the kit's three transitions comes within 3 ps (the best, {best[2]}, misses "
                 f"by {best[1] * 1e12:.1f} ps). "
                 + ("No pulse index comes within 3 ps." if smallest_index is None else
                    f"The smallest pulse index within 3 ps is {smallest_index[0]} ({smallest_index[1]} points)."))
    lines.append(f"The characteriser writes form {fit.CONSTRAINT_ADOPTED} on design {plan.CONSTRAINT_DESIGN}, and "
                 f"pulse widths bisected at every point of index {adopted_index_name()}.")
    adopted_two = [(name, results[name, plan.CONSTRAINT_DESIGN, fit.CONSTRAINT_ADOPTED]) for name in two_axis]
    lines += ["", "Worst error per table of the adopted two-axis form (grid indices) and of the adopted pulse index "
              "(transition in ps), and at the two held-out transitions of the own validation:", "",
              "| Library | Table | Worst, ps | At | At the held-out transitions, ps |", "|---|---|---|---|---|"]
    for name, entry in adopted_two:
        library = name[0]
        lines.append(f"| {library} | {_label(grids, name)} | {entry['worst'] * 1e12:.2f} | {entry['where']} | |")
    for name in pulses:
        library = name[0]
        entry = results[name, "index", adopted_index_name()]
        transitions = grids[name]["axes"][0]
        checks = plan.pulse_check_transitions(pulse_indices(grids[name]["kit"])[adopted_index_name()],
                                              grids[name]["kit"])
        held = [entry["errors"][next(position for position, value in enumerate(transitions)
                                     if math.isclose(value, check, rel_tol=1e-9))] for check in checks]
        lines.append(f"| {library} | {_label(grids, name)} | {entry['worst'] * 1e12:.2f} | "
                     f"{entry['where'] * 1e12:.4g} | "
                     + ", ".join(f"{error * 1e12:+.2f} at {check * 1e12:.4g}" for error, check in zip(held, checks))
                     + " |")
    lines.append("")

    lines += ["## Between grid points", "",
              "OpenSTA reads a two-axis table by bilinear interpolation between its points. Each two-axis table "
              "was bisected at six points between grid points (the log middle of each diagonal cell of the grid and "
              "of its two far corner cells), and the bisected 5 by 5 grid read there is compared with the "
              "bisection. This judges the grid, not the form, and no check of CI covers it. A positive error is a "
              "table value above the bisected one.", "",
              "| Library | Table | Worst, ps | At, ps | Every point, ps |", "|---|---|---|---|---|"]
    worst_between = None
    for name in two_axis:
        library = name[0]
        errors = judge_between(grids[name])
        if not errors:
            raise StudyError(f"{name}: no point between grid points was bisected")
        error, related, constrained = errors[0]
        if worst_between is None or abs(error) > abs(worst_between[0]):
            worst_between = (error, library, _label(grids, name), related, constrained)
        every = ", ".join(f"{item[0] * 1e12:+.2f}" for item in sorted(errors, key=lambda item: (item[1], item[2])))
        lines.append(f"| {library} | {_label(grids, name)} | {abs(error) * 1e12:.2f} | "
                     f"{related * 1e12:.4g} by {constrained * 1e12:.4g} | {every} |")
    lines += ["", f"The worst is {worst_between[0] * 1e12:+.1f} ps, {worst_between[1]} {worst_between[2]} at "
              f"{worst_between[3] * 1e12:.4g} ps by {worst_between[4] * 1e12:.4g} ps, against the class's 3 ps.", ""]

    if settings is not None:
        lines += setting_lines(*settings)
    if previous is not None:
        lines += previous_lines(grids, *previous)
    if costs is not None:
        lines += budget_lines(grids, *costs)
    return "\n".join(lines)


def setting_lines(rows, coarse):
    worst = rows[0]
    over = [row for row in rows if row[0] > SETTING_BOUND]
    steps = sorted({round(row[0] * 1e15) for row in coarse if row[0] > SETTING_BOUND})
    lines = ["## Tight setting against a 1 ps step", "",
             f"Every point of the study was bisected again with its confirmation stage at a 1 ps largest step "
             f"(reltol as at the tight setting), against the tight setting's {bisect.TIGHT.step() * 1e12:g} ps. At "
             f"the bisection's 0.5 ps resolution {sum(1 for row in coarse if row[0] > SETTING_BOUND)} of "
             f"{len(coarse)} passing ends differ by more than {SETTING_BOUND * 1e12:g} ps, every one of them by a "
             f"whole final bracket ({', '.join(f'{step / 1000:.3f}' for step in steps) or 'none'} ps), which is "
             "where the two boundaries fall either side of one bracket edge. So the study narrows every confirmed "
             f"bracket further, at its own setting, to {REFINED * 1e12:.4g} ps, and compares those refined passing "
             f"ends. The largest difference is {worst[0] * 1e12:.3f} ps, at {worst[2][0] * 1e12:.4g} ps by "
             f"{worst[2][1] * 1e12:.4g} ps of {worst[1][0]} {worst[1][1]} {worst[1][2]} {worst[1][3]} "
             f"(state {worst[1][4]}), against {SETTING_BOUND * 1e12:g} ps. "
             + (f"{len(over)} points differ by more, so the tight step must be halved." if over else
                "No point differs by more."), "",
             "| Library | Table | At, ps | Tight, ps | 1 ps step, ps | Difference, ps |", "|---|---|---|---|---|---|"]
    for difference, name, where, tight, fine in rows[:10]:
        lines.append(f"| {name[0]} | {name[1]} {name[2]} {name[3]} (state {name[4]}) | {where[0] * 1e12:.4g} by "
                     f"{where[1] * 1e12:.4g} | {tight * 1e12:.3f} | {fine * 1e12:.3f} | {difference * 1e12:.3f} |")
    return lines + ["", "The ten largest differences of the refined passing ends are listed.", ""]


def previous_lines(grids, run, rows):
    over = [row for row in rows if abs(row[2] - row[3]) > PREVIOUS_BOUND]
    worst = rows[0]
    lines = ["## Against the previous method", "",
             f"The passing ends of this run against those of the report it replaced ({', '.join(run.split(', ')[:2])}), "
             f"at every point of the study. That report prints passing ends to 0.1 ps, and a point between grid "
             f"points only as its error against the grid, so the previous value of such a point is rebuilt from "
             f"both (marked b). Differences are this run less the previous one, in ps. Over {len(rows)} points the "
             f"largest is {(worst[2] - worst[3]) * 1e12:+.2f} ps ({worst[0][0]} {_label(grids, worst[0])} at "
             f"{worst[1].related_slew * 1e12:.4g} ps"
             + (f" by {worst[1].constrained_slew * 1e12:.4g} ps" if worst[0] in grids and
                grids[worst[0]]["constraint"].two_axis else "")
             + f"), against {PREVIOUS_BOUND * 1e12:g} ps; "
             + (f"{len(over)} points move further." if over else "no point moves further."), ""]
    by_name = {}
    for name, point, new, old, rebuilt in rows:
        by_name.setdefault(name, []).append((point, new - old, rebuilt))
    two_axis = [name for name in grids if grids[name]["constraint"].two_axis]
    for name in two_axis:
        related, constrained = grids[name]["axes"]
        found = {(point.related_slew, point.constrained_slew): (difference, rebuilt)
                 for point, difference, rebuilt in by_name[name]}
        lines += [f"{name[0]} {_label(grids, name)}: on the grid, then between grid points", "",
                  "| related \\ constrained, ps | " + " | ".join(_ps_text(value) for value in constrained) + " |",
                  "|---" * (len(constrained) + 1) + "|"]
        for x in related:
            lines.append(f"| {_ps_text(x)} | " + " | ".join(f"{found[x, y][0] * 1e12:+.2f}" for y in constrained)
                         + " |")
        between = sorted(where for where in found if where[0] not in related or where[1] not in constrained)
        lines += ["", "Between: " + ", ".join(f"{_ps_text(x)} by {_ps_text(y)} {found[x, y][0] * 1e12:+.2f} b"
                                              for x, y in between), ""]
    pulses = [name for name in grids if not grids[name]["constraint"].two_axis]
    if pulses:
        transitions = grids[pulses[0]]["axes"][0]
        lines += ["Pulse widths:", "", "| Transition, ps | " + " | ".join(f"{name[0]} {_label(grids, name)}"
                                                                       for name in pulses) + " |",
                  "|---" * (len(pulses) + 1) + "|"]
        found = {name: {point.related_slew: difference for point, difference, _ in by_name[name]} for name in pulses}
        for transition in transitions:
            lines.append(f"| {_ps_text(transition)} | "
                         + " | ".join(f"{found[name][transition] * 1e12:+.2f}" for name in pulses) + " |")
        lines.append("")
    return lines


def budget_lines(grids, costs, empty, scans, loads, before=None):
    summary = cost_summary(costs)
    lines = ["## Budget", "",
             "What `make` bisects for dfrtp_1, of which CI bisects the hdll rows: the fit design of every two-axis "
             "table and every index point of each pulse width in the characterisation, and the held-out points in "
             "the own validation (four a two-axis table, two a pulse width), each predicted from the fit's record as "
             "the validation predicts it. Every run was simulated in a cache of its own. A point's cost is its own "
             "runs, normal and at the confirmation setting, and its share of the start runs and references it used "
             "(each divided among the points that used it). Core seconds are process time without the model load of "
             "each session, which is given once per library below.", "",
             "| Library | Stage | Tables | Points | Median runs a point | Median tight runs | Median core s a point "
             "| Largest core s a point |", "|---|---|---|---|---|---|---|---|"]
    for (library, stage, kind), entry in summary.items():
        lines.append(f"| {library} | {stage} | {kind} | {entry['points']} | {entry['runs']:.1f} | "
                     f"{entry['tight']:.0f} | {entry['median']:.2f} | {entry['largest']:.2f} |")
    lines += ["", "| Library | Table | Points fit | Runs fit | Core s fit | Validation points | Validation runs | "
              "Validation core s |", "|---|---|---|---|---|---|---|---|"]
    tables = sorted({(library, key) for library, _, key in costs}, key=lambda item: (item[0], str(item[1])))
    totals = {}
    for library, key in tables:
        constraint = bisect.constraints(grids_spec(grids, library))[key[0]]
        cells = []
        for stage in ("fit", "validation"):
            entries = costs.get((library, stage, key), [])
            runs, seconds = sum(one["runs"] for one in entries), sum(one["seconds"] for one in entries)
            cells += [str(len(entries)), f"{runs:.0f}", f"{seconds:.1f}"]
            total = totals.setdefault(library, [0.0, 0.0])
            total[0] += runs
            total[1] += seconds
        lines.append(f"| {library} | {table_label(constraint, key[1], key[2])} | " + " | ".join(cells) + " |")
    lines.append("")
    for library, (runs, seconds) in totals.items():
        missing = empty.get(library) or []
        lines.append(f"- {library}: {runs:.0f} runs and {seconds:.0f} core seconds of bisected points, "
                     f"{scans[library][0]} runs and {scans[library][1]:.1f} core seconds of the validation's scans "
                     f"(one a kind), and a model load of {loads[library]:.1f} s for each session. "
                     + ("Every validation part had points." if not missing else
                        f"Validation parts with no points, so not budgeted: {', '.join(missing)}."))
    lines.append("")
    if before:
        lines += ["Before this method, the replaced report's budget gives sums per table only. Its mean core seconds "
                  "a point of the fit design, over the tables of each kind (least, median, largest):", ""]
        for (library, kind), means in sorted(before.items()):
            lines.append(f"- {library} {kind}: {min(means):.2f}, {float(np.median(means)):.2f}, {max(means):.2f} "
                         f"({len(means)} tables)")
        lines.append("")
    return lines


def grids_spec(grids, library):
    for name, entry in grids.items():
        if name[0] == library:
            return entry["spec"]
    raise StudyError(f"no table of {library}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shelfchar.constraint_study")
    parser.add_argument("--build", default=os.environ.get("SHELFCHAR_BUILD", "build"))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--output", type=Path, default=REPORT)
    parser.add_argument("--previous", type=Path, help="the report this run replaces (default: the output)")
    parser.add_argument("--no-budget", action="store_true", help="skip the budget rerun")
    arguments = parser.parse_args(argv)
    os.environ["SHELFCHAR_BUILD"] = arguments.build
    runner.BUILD = Path(arguments.build)

    # the report this run replaces is read first, because the run overwrites it
    previous_path = arguments.previous or arguments.output
    try:
        previous = previous_report(previous_path.read_text())
    except OSError as error:
        raise StudyError(f"no previous report to compare with: {error}") from None

    version = runner.ngspice_version()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    grids = full_grid(arguments.corner, arguments.jobs, arguments.build)
    fine = full_grid(arguments.corner, arguments.jobs, arguments.build, bisect.FINE, "study_fine")
    for name, entry in grids.items():
        entry["spec"] = characterise.plan_cell(name[0], arguments.corner, CELL, characterise.read_grid()).spec
    results = study(grids)
    settings = setting_differences(grids, fine)
    coarse = setting_differences(grids, fine, refined=False)
    moved = previous_differences(grids, previous)
    costs = None
    if not arguments.no_budget:
        costs = (*budget(arguments.corner, arguments.jobs, arguments.build), previous_costs(previous))
    text = report(arguments.corner, grids, results, stamp, version, (settings, coarse), (previous["run"], moved),
                  costs)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    return verdict(grids, results, settings, moved, costs)


def verdict(grids, results, settings, moved, costs):
    """Exit status of the study: 1 where a gate of the study is missed, with each miss printed."""
    pulses = [name for name, entry in grids.items() if not entry["constraint"].two_axis]
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    if not pulses or not two_axis:
        raise StudyError("the study judged no pulse-width table or no two-axis table")
    misses = [f"the adopted form misses 3 ps on {name}" for name in two_axis
              if results[name, plan.CONSTRAINT_DESIGN, fit.CONSTRAINT_ADOPTED]["worst"] > BOUND]
    misses += [f"the adopted pulse index misses 3 ps on {name}" for name in pulses
               if results[name, "index", adopted_index_name()]["worst"] > BOUND]
    misses += [f"{name} at {where[0] * 1e12:.4g} by {where[1] * 1e12:.4g} ps moves {difference * 1e12:.3f} ps at a "
               "1 ps step" for difference, name, where, _, _ in settings if difference > SETTING_BOUND]
    misses += [f"{name} at {point.text()} moves {(new - old) * 1e12:+.2f} ps against the previous method"
               for name, point, new, old, _ in moved if abs(new - old) > PREVIOUS_BOUND]
    for miss in misses:
        print(miss, file=sys.stderr)
    if costs is not None:
        for (library, stage, kind), entry in cost_summary(costs[0]).items():
            print(f"{library} {stage} {kind}: median {entry['median']:.2f} core s a point, largest "
                  f"{entry['largest']:.2f}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
