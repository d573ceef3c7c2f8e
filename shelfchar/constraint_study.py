import argparse
import datetime
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import bisect, characterise, fit, kitref, liberty, plan, runner
from .study import model_load

LIBRARIES = ("hdll", "hd")
CELL = "dfrtp_1"
REPORT = Path("reports/constraint_study.md")
BOUND = 3e-12  # seconds, the constraint class bound of the specification


class StudyError(Exception):
    pass


def _jobs(library, corner, design, pulse, forms, build_tag):
    job = characterise.plan_cell(library, corner, CELL, characterise.read_grid())
    return job, characterise.constraint_jobs(job, design=design, pulse=pulse, forms=forms, tag=build_tag)


# points between the 5 by 5 grid points, on the grid with a log midpoint inserted again in each interval:
# the middle of each diagonal cell and of the two far corner cells
BETWEEN = ((1, 1), (3, 3), (5, 5), (7, 7), (1, 7), (7, 1))


def study_pulse_index(job):
    """The pulse index with a log midpoint in each interval: every other point is held out of it."""
    return plan.insert_midpoints(job.axes["pulse"], "pulse")


def full_grid(corner, workers, build):
    """Bisected values of every table point of dfrtp_1 in both libraries, with the traces.

    Two-axis tables are bisected on their 5 by 5 grid and pulse widths on the pulse index with a log
    midpoint in each interval.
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
                                             forms={"pulse": bisect.NEIGHBOURS}, tag="study")
        plans[library] = job
        for part in parts:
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


# BUDGET
def budget(corner, workers, build, grids):
    """Runs and core seconds per table of the CI plan, in a cache of its own.

    The fit design runs as in `make`. The validation points run as the own validation runs them, with one
    scan a kind, but each is predicted by the full grid's bisected value where CI takes the written table's.
    """
    root = Path(build) / "constraint_budget"
    shutil.rmtree(root, ignore_errors=True)
    work, owners = [], []
    for library in LIBRARIES:
        job, parts = _jobs(library, corner, None, None, None, "fit")
        for part in parts:
            work.append((job.bench, part))
            owners.append((library, "fit"))
        checks = plan.pulse_check_transitions(job.axes["pulse"], job.axes["pulse_kit"])
        _, parts = _jobs(library, corner, plan.constraint_check_points(), [], {}, "validation")
        known = {}
        for name, entry in grids.items():
            if name[0] == library:
                known.update({trace.point: trace.value for trace in entry["traces"].values()})
        pulses = []
        for number, constraint in enumerate(bisect.constraints(job.spec)):
            if not constraint.two_axis:
                pulses += [((number, table, index), tuple(bisect.Point(constraint, table, state, transition, transition)
                                                          for transition in checks))
                           for table, states in constraint.tables for index, state in enumerate(states)]
        parts.append(bisect.Job(job.bench, job.header, job.spec, job.axes["delay"][1][0], tuple(pulses),
                                "validation_pulse"))
        for part in parts:
            part.tables = tuple((key, points) for key, points in part.tables if points)
            if not part.tables:
                continue
            part.predictions = {point: known[point] for _, points in part.tables for point in points}
            key, points = part.tables[0]
            part.scans = ((key, points[0], None),)
            work.append((job.bench, part))
            owners.append((library, "validation"))
    results = runner.run_jobs(work, workers=workers, root=root)
    table = {}
    for (library, stage), result in zip(owners, results):
        for key, traces in result["traces"].items():
            entry = table.setdefault((library, key), {"fit": [0, 0, 0, 0.0], "validation": [0, 0, 0, 0.0]})
            for trace in traces:
                counts = entry[stage]
                counts[0] += 1
                counts[1] += trace.simulated
                counts[2] += sum(1 for _, tight, _ in trace.runs if tight)
                counts[3] += trace.seconds
    loads = {}
    for library in LIBRARIES:
        loads[library] = model_load(library, corner, root)
    return table, loads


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


def _ps(value):
    return f"{value * 1e12:.1f}"


def report(corner, grids, results, budget_table, loads, stamp, version):
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    pulses = [name for name, entry in grids.items() if not entry["constraint"].two_axis]
    lines = [f"<!-- generated by python -m shelfchar.constraint_study (make bench); do not edit -->",
             "# Constraint form study", "",
             f"Run {stamp}, {version}, corner {corner}, cell {CELL}, both libraries. Every point of every two-axis "
             "constraint table was bisected (5 by 5), and each pulse width at every point of the adopted pulse "
             "index and at the log midpoint of each of its intervals, with the criteria of the architecture's "
             "section Constraints by bisection, each confirmed at the tight setting. Values are the passing ends in "
             "ps. Rows of a two-axis table are the related pin's transition, columns the constrained pin's.", ""]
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
            row = [_ps(entry["traces"][i, j].value) for j in range(len(constrained))]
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
                         + " | ".join(_ps(grids[name]["traces"][position].value) for name in pulses) + " |")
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
        every = ", ".join(f"{item[0] * 1e12:+.1f}" for item in sorted(errors, key=lambda item: (item[1], item[2])))
        lines.append(f"| {library} | {_label(grids, name)} | {abs(error) * 1e12:.2f} | "
                     f"{related * 1e12:.4g} by {constrained * 1e12:.4g} | {every} |")
    lines += ["", f"The worst is {worst_between[0] * 1e12:+.1f} ps, {worst_between[1]} {worst_between[2]} at "
              f"{worst_between[3] * 1e12:.4g} ps by {worst_between[4] * 1e12:.4g} ps, against the class's 3 ps.", ""]

    lines += ["## Budget", "",
              "What `make` bisects, of which CI bisects the hdll rows: the fit design of every two-axis table and "
              "every index point of each pulse width in the characterisation, and the held-out points in the own "
              "validation (four a two-axis table, two a pulse width), rerun here in a cache of its own so that every "
              "run is simulated and timed. Here each validation point starts from the full grid's bisected value, "
              "where `make` starts from the written table's, so its runs can differ by a doubling or two. Runs count "
              "the reference runs and the confirmation stage; core seconds are the process time of the runs, "
              "without the model load of each session, given once per library below. The validation also scans one "
              "point of each kind, 17 runs at the confirmation setting each, which are not in the table.", "",
              "| Library | Table | Points fit | Runs fit | Tight runs fit | Core s fit | Validation points | "
              "Validation runs | Validation core s |", "|---|---|---|---|---|---|---|---|---|"]
    totals = {}
    for (library, key), entry in sorted(budget_table.items(), key=lambda item: (item[0][0], str(item[0][1]))):
        constraint = bisect.constraints(grids_spec(grids, library))[key[0]]
        fit_counts, checked = entry["fit"], entry["validation"]
        lines.append(f"| {library} | {table_label(constraint, key[1], key[2])} | {fit_counts[0]} | "
                     f"{fit_counts[1]} | {fit_counts[2]} | {fit_counts[3]:.1f} | {checked[0]} | {checked[1]} | "
                     f"{checked[3]:.1f} |")
        total = totals.setdefault(library, [0, 0.0])
        total[0] += fit_counts[1] + checked[1]
        total[1] += fit_counts[3] + checked[3]
    lines.append("")
    for library, (count, seconds) in totals.items():
        lines.append(f"- {library}: {count} runs and {seconds:.0f} core seconds in all, and a model load of "
                     f"{loads[library]:.1f} s for each of the sessions.")
    lines.append("")
    return "\n".join(lines)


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
    parser.add_argument("--no-budget", action="store_true", help="skip the budget rerun")
    arguments = parser.parse_args(argv)
    os.environ["SHELFCHAR_BUILD"] = arguments.build
    runner.BUILD = Path(arguments.build)

    version = runner.ngspice_version()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    grids = full_grid(arguments.corner, arguments.jobs, arguments.build)
    for name, entry in grids.items():
        entry["spec"] = characterise.plan_cell(name[0], arguments.corner, CELL, characterise.read_grid()).spec
    results = study(grids)
    budget_table, loads = ({}, {}) if arguments.no_budget else budget(arguments.corner, arguments.jobs,
                                                                        arguments.build, grids)
    text = report(arguments.corner, grids, results, budget_table, loads, stamp, version)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    misses = [name for name, entry in grids.items() if entry["constraint"].two_axis
              and results[name, plan.CONSTRAINT_DESIGN, fit.CONSTRAINT_ADOPTED]["worst"] > BOUND]
    misses += [name for name, entry in grids.items() if not entry["constraint"].two_axis
               and results[name, "index", adopted_index_name()]["worst"] > BOUND]
    if misses:
        print(f"the adopted constraint forms miss 3 ps on {misses}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
