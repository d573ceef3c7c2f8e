import argparse
import datetime
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from . import bisect, characterise, fit, kit, kitref, liberty, plan, runner, validate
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
    return job, characterise.constraint_jobs(job, design=design, pulse=pulse, forms=forms, tag=build_tag,
                                             only=bisect.BRIEF)


# points between the 5 by 5 grid points, on the grid with a log midpoint inserted again in each interval:
# the middle of each diagonal cell and of the two far corner cells
BETWEEN = ((1, 1), (3, 3), (5, 5), (7, 7), (1, 7), (7, 1))
INDEX_BOUND = 2.5e-12  # the index search's bound, leaving the validation's 0.5 ps resolution inside 3 ps


def study_pulse_index(job):
    """The pulse index with a log midpoint in each interval, so that every other transition lies off it."""
    return plan.insert_midpoints(job.axes["pulse"], "pulse")


def dense_axis(base):
    """The study grid of one axis: the base index with a log midpoint inserted twice in every interval."""
    return plan.insert_midpoints(plan.insert_midpoints(base, "constraint"), "constraint")


def study_order():
    """Points of the 17 by 17 study grid, coarse to fine: the base 5 by 5 (the kit's levels first), the six
    points between base points that earlier reports bisected, the rest of the 9 by 9 grid, then the rest of
    the 17 by 17 grid, the first base interval last. Earlier points keep their places, so their bisections
    keep their predictions."""
    kit_levels = plan.constraint_fit_points("kit_levels")
    base = kit_levels + [(i, j) for i in range(plan.CONSTRAINT_SIZE) for j in range(plan.CONSTRAINT_SIZE)
                         if (i, j) not in kit_levels]
    nine = [(2 * i, 2 * j) for i, j in base] + list(BETWEEN)
    nine += [(i, j) for i in range(9) for j in range(9) if (i, j) not in nine]
    order = [(2 * i, 2 * j) for i, j in nine]
    late = (1, 3)
    order += [(i, j) for i in range(17) for j in range(17)
              if (i, j) not in order and i not in late and j not in late]
    order += [(i, j) for i in range(17) for j in range(17) if (i, j) not in order]
    return order


def full_grid(corner, workers, build, confirm=bisect.TIGHT, tag="study", dense=True):
    """Bisected values of dfrtp_1's constraint tables in both libraries, with the traces.

    Two-axis tables are bisected on the 17 by 17 study grid (dense) or on the 5 by 5 base with six points
    between (not dense), and, when dense, at the study points between levels of the written index that the
    study grid lacks. Pulse widths are bisected on the pulse index with a log midpoint in each interval.
    Each point is confirmed at the confirm setting.
    """
    work, owners = [], []
    plans, base_axes = {}, {}
    for library in LIBRARIES:
        job = characterise.plan_cell(library, corner, CELL, characterise.read_grid())
        index = job.axes["constraint"]
        base_axes[library] = tuple(plan.insert_midpoints(axis, "constraint") for axis in job.axes["constraint_kit"])
        axes = tuple(dense_axis(axis) for axis in base_axes[library])
        if dense:
            order = study_order()
        else:
            legacy = plan.constraint_fit_points("kit_levels") + [
                (i, j) for i in range(plan.CONSTRAINT_SIZE) for j in range(plan.CONSTRAINT_SIZE)
                if (i, j) not in plan.constraint_fit_points("kit_levels")]
            order = [(4 * i, 4 * j) for i, j in legacy] + [(2 * i, 2 * j) for i, j in BETWEEN]
        job.axes["pulse"] = study_pulse_index(job)
        pulse = plan.pulse_order(job.axes["pulse"], job.axes["pulse_kit"])
        parts = characterise.constraint_jobs(job, design=[], pulse=pulse, forms={"pulse": bisect.NEIGHBOURS},
                                             tag=tag, only=bisect.BRIEF)
        two_axis = {}
        for number, constraint in enumerate(bisect.constraints(job.spec)):
            if not constraint.two_axis:
                continue
            for table, states in constraint.tables:
                for state_number, state in enumerate(states):
                    points = [bisect.Point(constraint, table, state, axes[0][i], axes[1][j]) for i, j in order]
                    if dense:
                        on_grid = {(point.related_slew, point.constrained_slew) for point in points}
                        points += [bisect.Point(constraint, table, state, x, y)
                                   for x, y in plan.constraint_study_between(*index)
                                   if not any(math.isclose(x, a, rel_tol=1e-9) and math.isclose(y, b, rel_tol=1e-9)
                                              for a, b in on_grid)]
                    part = characterise.session_part(constraint.timing_type, constraint.pin)
                    two_axis.setdefault(part, []).append(((number, table, state_number), tuple(points)))
        for part_name, tables in two_axis.items():
            parts.append(bisect.Job(job.bench, job.header, job.spec, job.axes["delay"][1][0], tuple(tables),
                                    f"{tag}_{part_name}", {"pulse": bisect.NEIGHBOURS}))
        plans[library] = (job, index, axes)
        for part in parts:
            part.confirm, part.refine = confirm, REFINED
            work.append((job.bench, part))
            owners.append(library)
    results = runner.run_jobs(work, workers=workers, root=build)
    grids = {}
    for library, result in zip(owners, results):
        job, index, axes = plans[library]
        related, constrained = base_axes[library]
        for key, traces in result["traces"].items():
            constraint = bisect.constraints(job.spec)[key[0]]
            name = (library, constraint.pin, constraint.timing_type, key[1], key[2])
            values, between, every = {}, {}, {}
            for trace in traces:
                if constraint.two_axis:
                    x, y = trace.point.related_slew, trace.point.constrained_slew
                    every[x, y] = trace
                    if x in axes[0] and y in axes[1]:
                        i, j = axes[0].index(x), axes[1].index(y)
                        if i % 4 == 0 and j % 4 == 0:
                            values[i // 4, j // 4] = trace
                        elif (i // 2, j // 2) in BETWEEN and i % 2 == 0 and j % 2 == 0:
                            between[i // 2, j // 2] = trace
                else:
                    values[job.axes["pulse"].index(trace.point.related_slew)] = trace
            grid_axes = (related, constrained) if constraint.two_axis else (job.axes["pulse"], None)
            grids[name] = {"constraint": constraint, "traces": values, "axes": grid_axes,
                           "kit": job.axes["pulse_kit"], "between": between, "dense": every,
                           "dense_axes": axes, "index": index}
    return grids


# THE WRITTEN INDEX
def dense_value(entry, x, y):
    for (a, b), trace in entry["dense"].items():
        if math.isclose(a, x, rel_tol=1e-9) and math.isclose(b, y, rel_tol=1e-9):
            return trace.value
    raise StudyError(f"{x * 1e12:.4g} by {y * 1e12:.4g} ps was not bisected")


def index_table(entry, related, constrained, written=None):
    """The table on an index as written: the bisected values, or the given ones."""
    if written is None:
        written = np.array([[dense_value(entry, x, y) for y in constrained] for x in related])
    return liberty.Table(np.array(related), written, np.array(constrained))


def off_index_errors(entry, related, constrained, written=None, points=None):
    """Errors of a table on an index read by bilinear interpolation, at every bisected point off it (or at the
    given points), keyed by (related, constrained) in seconds. A positive error is a table value above the
    bisected one."""
    table = index_table(entry, related, constrained, written)
    on = {(x, y) for x in related for y in constrained}
    if points is None:
        points = [key for key in entry["dense"] if key not in on]
    return {(x, y): kitref.interpolate(table, x, y) - dense_value(entry, x, y) for x, y in points}


def _worst(errors):
    return max(errors.items(), key=lambda item: (abs(item[1]), item[0]))


def search_index(grids, bound=INDEX_BOUND):
    """Levels inserted into the 5-point base, one at a time, until the bisected grid of every two-axis table
    of both libraries read bilinearly holds the bound at every point of the study grid off the index.

    The worst point's cell gets the log midpoint of the axis whose midpoint on the cell's edges misses more.
    Returns the steps, each (related, constrained, worst error, table name, point, axis inserted or None).
    """
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    if not two_axis:
        raise StudyError("no two-axis table to choose an index for")
    dense = {tuple(grids[name]["dense_axes"][0]) for name in two_axis} | {tuple(grids[name]["dense_axes"][1])
                                                                         for name in two_axis}
    if len(dense) != 1:
        raise StudyError("the libraries' study grids differ, so one index cannot serve both")
    levels = list(dense.pop())
    related = constrained = [levels[position] for position in range(0, len(levels), 4)]
    steps = []
    while True:
        worst = None
        for name in two_axis:
            point, error = _worst(off_index_errors(grids[name], related, constrained))
            if worst is None or abs(error) > abs(worst[1]):
                worst = (name, error, point)
        name, error, (x, y) = worst
        if abs(error) <= bound:
            steps.append((related, constrained, error, name, (x, y), None))
            return steps
        edges = {}
        for axis, index, value in ((0, related, x), (1, constrained, y)):
            low = max(level for level in index if level <= value)
            high = min(level for level in index if level >= value)
            if low == high:
                continue
            middle = next((level for level in levels if math.isclose(level, math.sqrt(low * high), rel_tol=1e-6)),
                          None)
            if middle is None:
                continue
            others = (constrained if axis == 0 else related)
            other = y if axis == 0 else x
            ends = [max(level for level in others if level <= other), min(level for level in others if level >= other)]
            points = [(middle, end) if axis == 0 else (end, middle) for end in ends]
            found = off_index_errors(grids[name], related, constrained, points=points)
            edges[axis] = (max(abs(value) for value in found.values()), middle)
        if not edges:
            steps.append((related, constrained, error, name, (x, y), None))
            return steps
        axis = max(edges, key=lambda one: (edges[one][0], -one))
        steps.append((related, constrained, error, name, (x, y), axis))
        if axis == 0:
            related = sorted(related + [edges[axis][1]])
        else:
            constrained = sorted(constrained + [edges[axis][1]])


def form_on_index(entry, related, constrained):
    """The adopted separable form on an index, fitted on the study's design with two points of its own for each
    inserted level (on the first and the last level of the other axis), as written and read between points:
    its worst error at index points off the design and at every other bisected point, and its worst residual when
    fitted on every index point."""
    base_related, base_constrained = entry["axes"]
    design = [(base_related[i], base_constrained[j]) for i, j in plan.constraint_fit_points()]
    design += [(x, edge) for x in related if x not in base_related for edge in (base_constrained[0],
                                                                                 base_constrained[-1])]
    design += [(edge, y) for y in constrained if y not in base_constrained for edge in (base_related[0],
                                                                                     base_related[-1])]
    fitted = fit.fit_constraint([x for x, _ in design], [y for _, y in design],
                                [dense_value(entry, x, y) for x, y in design], fit.CONSTRAINT_ADOPTED,
                                levels=(related, constrained))
    written = np.array([[float(fitted(x, y)) for y in constrained] for x in related])
    on_index = {(x, y): written[i, j] - dense_value(entry, x, y) for i, x in enumerate(related)
                for j, y in enumerate(constrained) if (x, y) not in design}
    off = off_index_errors(entry, related, constrained, written)
    every = [(x, y) for x in related for y in constrained]
    whole = fit.fit_constraint([x for x, _ in every], [y for _, y in every],
                               [dense_value(entry, x, y) for x, y in every], fit.CONSTRAINT_ADOPTED,
                               levels=(related, constrained))
    residual = {(x, y): float(whole(x, y)) - dense_value(entry, x, y) for x, y in every}
    return len(design), _worst(on_index), _worst(off), _worst(residual)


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


def _between_cell(text, row):
    """Errors between grid points as a report prints them: a list in the order of its points, or, where each
    names its point, a dict keyed by the two transitions as printed."""
    items = [item.strip() for item in text.split(",")]
    try:
        if all(" at " in item for item in items):
            found = {}
            for item in items:
                error, where = item.split(" at ")
                related, constrained = where.split()[0], where.split()[2]
                found[related, constrained] = float(error)
            return found
        return [float(item) for item in items]
    except (ValueError, IndexError):
        raise StudyError(f"previous report line {row + 1}: garbled errors between grid points {text!r}") from None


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
                between[cells[0], cells[1]] = _between_cell(cells[4], row)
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
            printed = {(_ps_text(key[0]), _ps_text(key[1])): trace for key, trace in entry["dense"].items()}
            for key, value in old.items():
                if key not in printed:
                    raise StudyError(f"{label}: the previous report's point {key[0]} by {key[1]} ps was not bisected")
                trace = printed[key]
                rows.append((name, trace.point, trace.value, value * 1e-12, False))
            errors = previous["between"].get((name[0], _label(grids, name)))
            if errors is None:
                raise StudyError(f"the previous report has no points between the grid points of {label}")
            columns = sorted({key[1] for key in old}, key=float)
            rows_ps = sorted({key[0] for key in old}, key=float)
            values = np.array([[old[x, y] for y in columns] for x in rows_ps]) * 1e-12
            table = liberty.Table(np.array([float(x) for x in rows_ps]) * 1e-12, values,
                                  np.array([float(y) for y in columns]) * 1e-12)
            if isinstance(errors, dict):
                for (x, y), error in errors.items():
                    trace = next((one for key, one in entry["dense"].items()
                                  if (_ps_text(key[0]), _ps_text(key[1])) == (x, y)), None)
                    if trace is None:
                        raise StudyError(f"{label}: the previous report's point {x} by {y} ps was not bisected")
                    read = kitref.interpolate(table, trace.point.related_slew, trace.point.constrained_slew)
                    rows.append((name, trace.point, trace.value, read - error * 1e-12, True))
            else:
                ordered = sorted(entry["between"].values(), key=lambda trace: (trace.point.related_slew,
                                                                               trace.point.constrained_slew))
                if len(errors) != len(ordered):
                    raise StudyError(f"the previous report has {len(errors)} points between the grid points of "
                                     f"{label}, this run {len(ordered)}")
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
    characterise.constraint_timings(job, traces, record, only=bisect.BRIEF)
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
                    points = tuple(bisect.Point(constraint, table, state, x, y) for x, y, _ in
                                   plan.constraint_held_out(related, constrained, *job.axes["constraint_kit"]))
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


def report(corner, grids, results, stamp, version, settings=None, previous=None, costs=None, search=None, sizes=None):
    """The study's text. settings: setting_differences rows, refined and at the resolution; previous: (run line,
    previous_differences rows); costs: budget's result, or None where the budget was not rerun; search:
    search_index's steps; sizes: size_lines' arguments, or None."""
    search = search_index(grids) if search is None else search
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    pulses = [name for name, entry in grids.items() if not entry["constraint"].two_axis]
    lines = [f"<!-- generated by python -m shelfchar.constraint_study (make bench); do not edit -->",
             "# Constraint form study", "",
             f"Run {stamp}, {version}, corner {corner}, cell {CELL}, both libraries. Every two-axis constraint table "
             "was bisected at every point of a 17 by 17 study grid (the 5-point base index of the kit's three "
             "transitions and their log midpoints, with a log midpoint inserted twice in every interval) and at "
             "the points between levels of the written index that the grid lacks. Each pulse width was bisected at "
             "every point of the adopted pulse index and at the log midpoint of each of its intervals. The criteria "
             "are the architecture's section Constraints by bisection, and each point is confirmed at the tight "
             "setting. The base 5 by 5 and six points between its levels were bisected again with the "
             "confirmation at a 1 ps largest step. Values are the passing ends in ps at the tight setting, shown on "
             "the written index. Rows of a two-axis table are the related pin's transition, columns the "
             "constrained pin's.", ""]
    for name in two_axis:
        entry = grids[name]
        library, pin, timing_type, table, state = name
        related, constrained = entry["index"]
        lines.append(f"### {library} {pin} {timing_type} {table} (state {state})")
        lines.append("")
        lines.append("| related \\ constrained, ps | " + " | ".join(f"{value * 1e12:.4g}" for value in constrained)
                     + " |")
        lines.append("|---" * (len(constrained) + 1) + "|")
        for value in related:
            row = [_ps(dense_value(entry, value, other), 2) for other in constrained]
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
              "the 5 by 5 base grid, whose grid indices the designs give. The worst error is over every two-axis table of both libraries. Terms: x is the related "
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
    lines.append(f"On the written index every point of each two-axis table is bisected and its passing end written "
                 f"(next section), and pulse widths are bisected at every point of index {adopted_index_name()}.")
    lines += ["", "Worst error per pulse-width table of the adopted pulse index (transition in ps), and at the two "
              "held-out transitions of the own validation:", "",
              "| Library | Table | Worst, ps | At | At the held-out transitions, ps |", "|---|---|---|---|---|"]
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
    lines += index_lines(grids, two_axis, search)
    lines += between_lines(grids, two_axis)
    if settings is not None:
        lines += setting_lines(*settings)
    if previous is not None:
        lines += previous_lines(grids, *previous)
    if costs is not None:
        lines += budget_lines(grids, *costs)
    if sizes is not None:
        lines += size_lines(*sizes)
    return "\n".join(lines)


def _levels_text(levels):
    return ", ".join(f"{level * 1e12:.4g}" for level in levels)


def _where_text(point):
    return f"{point[0] * 1e12:.4g} by {point[1] * 1e12:.4g}"


def index_lines(grids, two_axis, search):
    """The search for the written index, step by step, and the form on it."""
    related, constrained = grids[two_axis[0]]["index"]
    final = search[-1]
    lines = ["## Written index", "",
             "OpenSTA reads a two-axis table by bilinear interpolation between its points, so the written index must "
             f"hold the class's 3 ps between its points as well as on them. Starting from the 5-point base, the "
             f"search inserts one level at a time until the bisected grid of every two-axis table of both libraries, "
             f"read as OpenSTA reads it, holds {INDEX_BOUND * 1e12:g} ps at every point of the study grid off the "
             "index, which leaves the validation's 0.5 ps resolution inside 3 ps. The worst point's cell gets the log "
             "midpoint of the axis whose midpoint on the cell's two edges misses more.", "",
             "| Step | Related levels, ps | Constrained levels, ps | Points a table | Worst off the index, ps | At | "
             "Inserted |", "|---|---|---|---|---|---|---|"]
    for number, (rows, columns, error, name, point, axis) in enumerate(search, 1):
        inserted = "none" if axis is None else ("related" if axis == 0 else "constrained")
        lines.append(f"| {number} | {_levels_text(rows)} | {_levels_text(columns)} | {len(rows) * len(columns)} | "
                     f"{error * 1e12:+.2f} | {name[0]} {_label(grids, name)} at {_where_text(point)} | {inserted} |")
    same = (len(final[0]) == len(related) and len(final[1]) == len(constrained)
            and all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(final[0], related))
            and all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(final[1], constrained)))
    lines += ["", f"The grid spec writes {len(related)} related levels ({_levels_text(related)} ps) by "
              f"{len(constrained)} constrained levels ({_levels_text(constrained)} ps), "
              + ("the index the search ends at." if same else "which is not the index the search ends at."), "",
              "The adopted separable form cannot serve this index. Fitted on the study's 15-point design with two "
              "points of its own for each inserted level (on the first and the last level of the other axis) and "
              "written at every index point, it misses at index points off its design and between them, where the "
              "bisected grid holds:", "",
              "| Library | Table | Form design points | Form, worst at index points off the design, ps | Form, worst "
              "off the index, ps | Form fitted on every index point, worst residual, ps | Bisected grid, worst off "
              "the index, ps |", "|---|---|---|---|---|---|---|"]
    for name in two_axis:
        entry = grids[name]
        points, on_index, off, residual = form_on_index(entry, related, constrained)
        _, bisected = _worst(off_index_errors(entry, related, constrained))
        lines.append(f"| {name[0]} | {_label(grids, name)} | {points} | {on_index[1] * 1e12:+.2f} at "
                     f"{_where_text(on_index[0])} | {off[1] * 1e12:+.2f} at {_where_text(off[0])} | "
                     f"{residual[1] * 1e12:+.2f} at {_where_text(residual[0])} | {bisected * 1e12:+.2f} |")
    return lines + [""]


def between_lines(grids, two_axis):
    """Errors between index points, on the 5-point base and on the written index."""
    lines = ["## Between grid points", "",
             "Each two-axis table read as OpenSTA reads it is compared with the bisection at points between index "
             "points. On the written index these are the study's points: the log middle of every interval of either "
             "axis on the diagonal (paired with the log middle of the other axis's interval that holds it), the "
             "middles of the two far corner cells and of the last cell. The own validation holds out the two marked "
             "v (the bend below the kit's 500 ps and the last interval, both axes). A positive error is a table value "
             "above the bisected one.", "",
             "| Library | Table | Worst, ps | At, ps | Every point, ps |", "|---|---|---|---|---|"]
    worst = None
    for name in two_axis:
        entry = grids[name]
        related, constrained = entry["index"]
        held = plan.constraint_between_points(related, constrained, *_kit_axes(entry))
        points = plan.constraint_study_between(related, constrained)
        errors = off_index_errors(entry, related, constrained, points=points)
        where, error = _worst(errors)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, name, where)
        every = ", ".join(f"{errors[point] * 1e12:+.2f} at {_where_text(point)}"
                          + (" v" if any(math.isclose(point[0], x, rel_tol=1e-9) and math.isclose(point[1], y,
                                                                                                   rel_tol=1e-9)
                                         for x, y in held) else "")
                          for point in sorted(errors))
        lines.append(f"| {name[0]} | {_label(grids, name)} | {abs(error) * 1e12:.2f} | {_where_text(where)} | "
                     f"{every} |")
    lines += ["", f"The worst on the written index is {worst[0] * 1e12:+.2f} ps, {worst[1][0]} {_label(grids, worst[1])} "
              f"at {_where_text(worst[2])} ps, against the class's 3 ps.", "",
              "Before and after, the worst error of each table at every point of the study grid off the index, and "
              "on the 5-point base at its six points between levels that the replaced reports bisected:", "",
              "| Library | Table | Base, six points, ps | Base, every study point, ps | Written index, every study "
              "point, ps |", "|---|---|---|---|---|"]
    for name in two_axis:
        entry = grids[name]
        base = entry["axes"]
        six = judge_between(entry)[0]
        every_base = _worst(off_index_errors(entry, *base))
        every_index = _worst(off_index_errors(entry, *entry["index"]))
        lines.append(f"| {name[0]} | {_label(grids, name)} | {six[0] * 1e12:+.2f} at {_where_text(six[1:])} | "
                     f"{every_base[1] * 1e12:+.2f} at {_where_text(every_base[0])} | "
                     f"{every_index[1] * 1e12:+.2f} at {_where_text(every_index[0])} |")
    return lines + [""]


def _kit_axes(entry):
    base_related, base_constrained = entry["axes"]
    return base_related[::2], base_constrained[::2]


def setting_lines(rows, coarse):
    worst = rows[0]
    over = [row for row in rows if row[0] > SETTING_BOUND]
    steps = sorted({round(row[0] * 1e15) for row in coarse if row[0] > SETTING_BOUND})
    lines = ["## Tight setting against a 1 ps step", "",
             f"The base 5 by 5 grid, its six points between levels and every pulse-width point of the study were "
             f"bisected again with their confirmation stage at a 1 ps largest step "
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
             f"at every point that report printed. That report prints passing ends to 0.1 ps, and a point between grid "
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
        related, constrained = grids[name]["index"]
        found = {(point.related_slew, point.constrained_slew): (difference, rebuilt)
                 for point, difference, rebuilt in by_name[name]}
        lines += [f"{name[0]} {_label(grids, name)}: on the grid (blank where the previous report has no point), "
                  "then between grid points", "",
                  "| related \\ constrained, ps | " + " | ".join(_ps_text(value) for value in constrained) + " |",
                  "|---" * (len(constrained) + 1) + "|"]
        for x in related:
            lines.append(f"| {_ps_text(x)} | " + " | ".join(f"{found[x, y][0] * 1e12:+.2f}" if (x, y) in found else ""
                                                           for y in constrained) + " |")
        between = sorted(where for where, (_, rebuilt) in found.items() if rebuilt)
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


def budget_lines(grids, costs, empty, scans, loads, before=None, before_rows=None):
    summary = cost_summary(costs)
    lines = ["## Budget", "",
             "What `make` bisects for dfrtp_1, of which CI bisects the hdll rows: every index point of each two-axis "
             "table and of each pulse width in the characterisation, and the points of the own validation (six a "
             "two-axis table, four index points bisected again and two held out between them, and two a pulse "
             "width held out), each predicted from the characterisation's record as the validation predicts it. The "
             "index points the validation bisects again mostly replay the characterisation's runs from the cache, "
             "as they do in `make`. Every run was simulated in "
             "a cache of its own. A point's cost is its own runs, normal and at the confirmation setting, and its "
             "share of the start runs and references it used (each divided among the points that used it). Core "
             "seconds are process time without the model load of each session, which is given once per library "
             "below.", "",
             "| Library | Stage | Tables | Points | Median runs a point | Median tight runs | Median core s a point "
             "| Largest core s a point |", "|---|---|---|---|---|---|---|---|"]
    for (library, stage, kind), entry in summary.items():
        lines.append(f"| {library} | {stage} | {kind} | {entry['points']} | {entry['runs']:.1f} | "
                     f"{entry['tight']:.0f} | {entry['median']:.2f} | {entry['largest']:.2f} |")
    old = {(row.get("Library"), row.get("Table")): row for row in before_rows or []}
    lines += ["", "Points a table before this index (the replaced report's budget: fit design and held-out points) "
              "and now. Points fit are every index point, and the validation bisects index points again and holds out "
              "points between them.", "",
              "| Library | Table | Points fit | Runs fit | Core s fit | Validation points | Validation runs | "
              "Validation core s | Before, points fit | Before, validation points | Validation at index points | "
              "Validation between index points |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    tables = sorted({(library, key) for library, _, key in costs}, key=lambda item: (item[0], str(item[1])))
    totals = {}
    for library, key in tables:
        constraint = bisect.constraints(grids_spec(grids, library))[key[0]]
        label = table_label(constraint, key[1], key[2])
        cells = []
        for stage in ("fit", "validation"):
            entries = costs.get((library, stage, key), [])
            runs, seconds = sum(one["runs"] for one in entries), sum(one["seconds"] for one in entries)
            cells += [str(len(entries)), f"{runs:.0f}", f"{seconds:.1f}"]
            total = totals.setdefault(library, [0.0, 0.0])
            total[0] += runs
            total[1] += seconds
        row = old.get((library, label), {})
        cells += [row.get("Points fit", ""), row.get("Validation points", "")]
        held = costs.get((library, "validation", key), [])
        if constraint.two_axis:
            related, constrained = grids_index(grids, library)
            on = sum(1 for one in held if one["point"].related_slew in related
                     and one["point"].constrained_slew in constrained)
            cells += [str(on), str(len(held) - on)]
        else:
            cells += ["", str(len(held))]
        lines.append(f"| {library} | {label} | " + " | ".join(cells) + " |")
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
        lines += ["Before this index, the replaced report's budget gives sums per table only. Its mean core seconds "
                  "a point of the fit design, over the tables of each kind (least, median, largest):", ""]
        for (library, kind), means in sorted(before.items()):
            lines.append(f"- {library} {kind}: {min(means):.2f}, {float(np.median(means)):.2f}, {max(means):.2f} "
                         f"({len(means)} tables)")
        lines.append("")
    return lines


# SIZE OF THE LARGEST CELL
SIZE_LIMIT = liberty.SIZE_LIMIT
SCAN_PINS = ("SCD", "SCE")  # sdfrtp_1's inputs beyond dfrtp_1's, each with setup and hold on both edges
GROUP = re.compile(r'([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*\{|\}')


def blocks(text):
    """Every group of a Liberty text as (kind, name, start, end, parent), from the start of its first line to
    just past the line of its closing brace; parent is the position of the enclosing group in the list."""
    found, stack = [], []
    for match in GROUP.finditer(text):
        if match.group(0) == "}":
            if not stack:
                raise StudyError(f"an unopened brace at character {match.start()}")
            number = stack.pop()
            end = text.find("\n", match.end())
            kind, name, start, _, parent = found[number]
            found[number] = (kind, name, start, len(text) if end < 0 else end + 1, parent)
        else:
            start = text.rfind("\n", 0, match.start()) + 1
            found.append((match.group(1), match.group(2).strip().strip('"'), start, None,
                          stack[-1] if stack else None))
            stack.append(len(found) - 1)
    if stack or not found:
        raise StudyError("the Liberty text has an unclosed group or none")
    return found


def size_projection(path, kit_states):
    """sdfrtp_1's per-cell file projected from a dfrtp_1 per-cell file of the same library and index.

    sdfrtp_1 has dfrtp_1's groups, two more input pins (each as big as D without its timing groups), setup and
    hold on both edges of each (four timing groups of two two-axis tables, each as big as dfrtp_1's mean) and
    kit_states leakage states. Returns the sizes in bytes and the parts.
    """
    text = Path(path).read_text()
    found = blocks(text)
    tables = [end - start for kind, name, start, end, parent in found
              if kind in liberty.CONSTRAINT_TABLES and "index_2" in text[start:end]]
    timings = [number for number, (kind, _, _, _, _) in enumerate(found) if kind == "timing"
               and any(one[4] == number and one[0] in liberty.CONSTRAINT_TABLES and "index_2" in text[one[2]:one[3]]
                       for one in found)]
    if not tables or not timings:
        raise StudyError(f"{path}: no two-axis constraint table")

    def own(number):
        kind, name, start, end, _ = found[number]
        inner = sum(one[3] - one[2] for one in found if one[4] == number and one[0] in ("timing",))
        inner += sum(one[3] - one[2] for one in found if one[4] == number and one[0] in liberty.CONSTRAINT_TABLES)
        return end - start - inner

    wrapper = float(np.mean([own(number) for number in timings]))
    pins = [number for number, one in enumerate(found) if one[0] == "pin" and one[1] == "D"]
    leakage = [one[3] - one[2] for one in found if one[0] == "leakage_power"]
    if len(pins) != 1 or not leakage:
        raise StudyError(f"{path}: no pin D or no leakage_power group")
    table = float(np.mean(tables))
    parts = {"file": len(text.encode()), "two-axis table": table, "timing group": wrapper,
             "input pin": own(pins[0]), "leakage group": float(np.mean(leakage)), "leakage groups": len(leakage),
             "kit states": kit_states}
    extra = (len(SCAN_PINS) * (2 * wrapper + 4 * table) + len(SCAN_PINS) * parts["input pin"]
             + (kit_states - len(leakage)) * parts["leakage group"])
    parts["projected"] = parts["file"] + extra
    return parts


def size_lines(rows):
    lines = ["## Size of sdfrtp_1", "",
             "sdfrtp_1, the largest cell of the first release, writes 17 constraint tables (14 two-axis, 3 pulse "
             "width). Its per-cell file is projected from the written dfrtp_1 file of each library at the written "
             "index: dfrtp_1's groups, the two scan inputs SCD and SCE (each as big as D without its timing groups), "
             "setup and hold on both edges of each (eight more two-axis tables of dfrtp_1's mean size, in four "
             "timing groups), and the kit's number of leakage states for sdfrtp_1, each as big as dfrtp_1's mean. A "
             f"per-cell file must stay under {SIZE_LIMIT / 1000:g} KB (1 KB is 1,000 bytes here).", "",
             "| Library | dfrtp_1 file | Its size, KB | Two-axis table, bytes | Leakage states, dfrtp_1 / sdfrtp_1 | "
             "sdfrtp_1 projected, KB | Under the limit |", "|---|---|---|---|---|---|---|"]
    for library, path, parts in rows:
        lines.append(f"| {library} | {path} | {parts['file'] / 1000:.1f} | {parts['two-axis table']:.0f} | "
                     f"{parts['leakage groups']} / {parts['kit states']} | {parts['projected'] / 1000:.1f} | "
                     f"{'yes' if parts['projected'] < SIZE_LIMIT else 'no'} |")
    return lines + [""]


def sizes(corner, folder):
    """size_projection of each library's dfrtp_1 per-cell file in folder, named as the samples are."""
    rows = []
    for library in LIBRARIES:
        path = Path(folder) / f"{kit.library_name(library)}__{corner}__{CELL}.lib"
        if not path.is_file():
            raise StudyError(f"no dfrtp_1 per-cell file {path} to project sdfrtp_1's size from")
        try:
            cell, _ = kitref.kit_cell(library, corner, "sdfrtp_1")
        except kitref.KitRefError as error:
            raise StudyError(f"no kit sdfrtp_1 to count leakage states in: {error}") from None
        rows.append((library, str(path), size_projection(path, len(cell.find("leakage_power")))))
    return (rows,)


def grids_index(grids, library):
    for name, entry in grids.items():
        if name[0] == library and entry["constraint"].two_axis:
            return entry["index"]
    raise StudyError(f"no two-axis table of {library}")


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
    parser.add_argument("--cells", type=Path, default=Path("liberty/samples"),
                        help="folder of the dfrtp_1 per-cell files, named as the samples, that sdfrtp_1's size is "
                             "projected from")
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
    fine = full_grid(arguments.corner, arguments.jobs, arguments.build, bisect.FINE, "study_fine", dense=False)
    for name, entry in grids.items():
        entry["spec"] = characterise.plan_cell(name[0], arguments.corner, CELL, characterise.read_grid()).spec
    results = study(grids)
    settings = setting_differences(grids, fine)
    coarse = setting_differences(grids, fine, refined=False)
    moved = previous_differences(grids, previous)
    costs = None
    if not arguments.no_budget:
        costs = (*budget(arguments.corner, arguments.jobs, arguments.build), previous_costs(previous),
                 previous["budget"])
    search = search_index(grids)
    projected = sizes(arguments.corner, arguments.cells)
    text = report(arguments.corner, grids, results, stamp, version, (settings, coarse), (previous["run"], moved),
                  costs, search, projected)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    return verdict(grids, results, settings, moved, costs, search)


def index_misses(grids, search):
    """Misses of the written index: another index than the search's, or a table past 3 ps between its points."""
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    misses = []
    final = search[-1]
    if final[5] is not None or abs(final[2]) > INDEX_BOUND:
        misses.append(f"the index search ended at {final[2] * 1e12:+.2f} ps with no level left to insert")
    for name in two_axis:
        related, constrained = grids[name]["index"]
        if len(related) != len(final[0]) or len(constrained) != len(final[1]) or not all(
                math.isclose(a, b, rel_tol=1e-6) for a, b in zip(related + constrained, final[0] + final[1])):
            misses.append(f"{name}: the grid spec's index is not the one the search ends at")
        every = off_index_errors(grids[name], related, constrained)
        every.update(off_index_errors(grids[name], related, constrained,
                                      points=plan.constraint_study_between(related, constrained)))
        where, error = _worst(every)
        if abs(error) > BOUND:
            misses.append(f"{name}: the written index misses 3 ps between its points, {error * 1e12:+.2f} ps at "
                          f"{_where_text(where)} ps")
    return misses


def verdict(grids, results, settings, moved, costs, search=None):
    """Exit status of the study: 1 where a gate of the study is missed, with each miss printed."""
    pulses = [name for name, entry in grids.items() if not entry["constraint"].two_axis]
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    if not pulses or not two_axis:
        raise StudyError("the study judged no pulse-width table or no two-axis table")
    misses = index_misses(grids, search_index(grids) if search is None else search)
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
