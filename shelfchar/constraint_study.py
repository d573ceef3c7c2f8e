import argparse
import datetime
import os
import shutil
import sys
from pathlib import Path

from . import bisect, characterise, fit, plan, runner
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


def full_grid(corner, workers, build):
    """Bisected values of every table point of dfrtp_1 in both libraries, with the traces."""
    full = [(i, j) for i in range(plan.CONSTRAINT_SIZE) for j in range(plan.CONSTRAINT_SIZE)]
    # the kit's levels first, so that later points are predicted from them
    order = plan.constraint_fit_points("kit_levels") + [point for point in full
                                                         if point not in plan.constraint_fit_points("kit_levels")]
    pulse = plan.pulse_fit_points() + plan.pulse_check_points()
    work, owners = [], []
    plans = {}
    for library in LIBRARIES:
        job, parts = _jobs(library, corner, order, pulse, {}, "study")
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
            values = {}
            for trace in traces:
                i = related.index(trace.point.related_slew)
                j = constrained.index(trace.point.constrained_slew) if constraint.two_axis else None
                values[(i, j) if constraint.two_axis else i] = trace
            grids[name] = {"constraint": constraint, "traces": values, "axes": (related, constrained)}
    return grids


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
            for form in fit.PULSE_FORMS:
                results[name, "pulse", form] = judge(entry, form, plan.pulse_fit_points())
    return results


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
    forms = {"two_axis": fit.CONSTRAINT_PREDICTOR, "pulse": fit.PULSE_PREDICTOR}
    work, owners = [], []
    for library in LIBRARIES:
        job, parts = _jobs(library, corner, None, None, forms, "fit")
        for part in parts:
            work.append((job.bench, part))
            owners.append((library, "fit"))
        pulse = plan.pulse_check_points() if fit.PULSE_ADOPTED is not None else []
        check, parts = _jobs(library, corner, plan.constraint_check_points(), pulse, {}, "validation")
        known = {}
        for name, entry in grids.items():
            if name[0] == library:
                known.update({trace.point: trace.value for trace in entry["traces"].values()})
        for part in parts:
            part.tables = tuple((key, points) for key, points in part.tables if points)
            if not part.tables:
                continue
            part.predictions = {point: known[point] for _, points in part.tables for point in points}
            key, points = part.tables[0]
            part.scans = ((key, points[0], None),)
            work.append((check.bench, part))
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
def _ps(value):
    return f"{value * 1e12:.1f}"


def report(corner, grids, results, budget_table, loads, stamp, version):
    two_axis = [name for name, entry in grids.items() if entry["constraint"].two_axis]
    pulses = [name for name, entry in grids.items() if not entry["constraint"].two_axis]
    lines = [f"<!-- generated by python -m shelfchar.constraint_study (make bench); do not edit -->",
             "# Constraint form study", "",
             f"Run {stamp}, {version}, corner {corner}, cell {CELL}, both libraries. Every point of every constraint "
             "table was bisected (5 by 5, pulse widths 5 points) with the criteria of the architecture's section "
             "Constraints by bisection, each confirmed at the tight setting. Values are the passing ends in ps. "
             "Rows are the related pin's transition, columns the constrained pin's.", ""]
    for name in two_axis + pulses:
        entry = grids[name]
        library, pin, timing_type, table, state = name
        related, constrained = entry["axes"]
        lines.append(f"### {library} {pin} {timing_type} {table} (state {state})")
        lines.append("")
        if entry["constraint"].two_axis:
            lines.append("| related \\ constrained, ps | " + " | ".join(f"{value * 1e12:.4g}" for value in constrained)
                         + " |")
            lines.append("|---" * (len(constrained) + 1) + "|")
            for i, value in enumerate(related):
                row = [_ps(entry["traces"][i, j].value) for j in range(len(constrained))]
                lines.append(f"| {value * 1e12:.4g} | " + " | ".join(row) + " |")
        else:
            lines.append("| transition, ps | " + " | ".join(f"{value * 1e12:.4g}" for value in related) + " |")
            lines.append("|---" * (len(related) + 1) + "|")
            lines.append("| width, ps | " + " | ".join(_ps(entry["traces"][i].value) for i in range(len(related)))
                         + " |")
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
    rows, pulse_form = smallest(results, {name: None for name in pulses}, "pulse", fit.PULSE_FORMS)
    lines += ["Pulse widths, fitted on the kit's three transitions and judged at the two inserted ones:", "",
              "| Form | Terms | Worst error, ps | Within 3 ps |", "|---|---|---|---|"]
    for count, worst, name in rows:
        lines.append(f"| {name} | {' '.join(fit.PULSE_FORMS[name])} | {worst * 1e12:.2f} | "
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
    lines.append(f"No pulse-width form on three fitted transitions comes within 3 ps at the two inserted ones "
                 f"(the best, {best[2]}, misses by {best[1] * 1e12:.1f} ps)." if pulse_form is None else
                 f"The smallest pulse-width form within 3 ps is {pulse_form}.")
    lines.append(f"The characteriser writes form {fit.CONSTRAINT_ADOPTED} on design {plan.CONSTRAINT_DESIGN}"
                 + (f" and pulse form {fit.PULSE_ADOPTED}." if fit.PULSE_ADOPTED else
                    ", and writes no pulse width table. The bisected pulse widths at the kit's transitions are "
                    "kept in each cell's record and reported against the kit."))
    adopted_two = [(name, results[name, plan.CONSTRAINT_DESIGN, fit.CONSTRAINT_ADOPTED]) for name in two_axis]
    pulse_shown = fit.PULSE_ADOPTED or best[2]
    adopted_pulse = [(name, results[name, "pulse", pulse_shown]) for name in pulses]
    lines += ["", f"Worst error per table of the adopted two-axis form and of pulse form {pulse_shown}, and where "
              "(grid indices):", "",
              "| Library | Table | Worst, ps | At |", "|---|---|---|---|"]
    for name, entry in adopted_two + adopted_pulse:
        library, pin, timing_type, table, state = name
        lines.append(f"| {library} | {pin} {timing_type} {table} | {entry['worst'] * 1e12:.2f} | {entry['where']} |")
    lines.append("")

    lines += ["## Budget", "",
              "What CI bisects: the fit design of every table in `make` and the four validation points of each "
              "table in the own validation, rerun here in a cache of its own so that every run is simulated and "
              "timed. Here each validation point starts from the full grid's bisected value, where CI starts "
              "from the written table's, so its runs can differ by a doubling or two. Runs count "
              "the reference runs and the confirmation stage; core seconds are the process time of the runs, "
              "without the model load of each session, given once per library below. The validation also scans one "
              "point of each kind, 17 runs at the confirmation setting each, which are not in the table.", "",
              "| Library | Table | Points fit | Runs fit | Tight runs fit | Core s fit | Validation points | "
              "Validation runs | Validation core s |", "|---|---|---|---|---|---|---|---|---|"]
    totals = {}
    for (library, key), entry in sorted(budget_table.items(), key=lambda item: (item[0][0], str(item[0][1]))):
        constraint = bisect.constraints(grids_spec(grids, library))[key[0]]
        fit_counts, checked = entry["fit"], entry["validation"]
        lines.append(f"| {library} | {constraint.pin} {constraint.timing_type} {key[1]} | {fit_counts[0]} | "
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
    if fit.PULSE_ADOPTED is not None:
        misses += [name for name, entry in grids.items() if not entry["constraint"].two_axis
                   and results[name, "pulse", fit.PULSE_ADOPTED]["worst"] > BOUND]
    if misses:
        print(f"the adopted constraint forms miss 3 ps on {misses}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
