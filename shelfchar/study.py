import argparse
import datetime
import multiprocessing
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dataclasses import dataclass

import numpy as np

from . import characterise, fit, plan, runner, sample, validate
from . import deck as decks

LIBRARIES = ("hdll", "hd")
ENERGIES = ("rise_energy", "fall_energy")
REPORT = Path("reports/basis_study.md")


class StudyError(Exception):
    pass


# SWEEP

@dataclass(frozen=True)
class Subject:
    cell: str
    related: str
    pin: str
    timing_type: str

    @property
    def title(self):
        return f"{self.cell} {self.related} to {self.pin}"


# inv_8 is the main study; the others are one arc of each new kind, in its slowest side state
SUBJECTS = (
    Subject("inv_8", "A", "Y", "combinational"),
    Subject("a21oi_2", "B1", "Y", "combinational"),
    Subject("a21oi_2", "A1", "Y", "combinational"),
    Subject("dfrtp_1", "CLK", "Q", "rising_edge"),
    Subject("dfrtp_1", "RESET_B", "Q", "clear"),
    Subject("dfstp_2", "SET_B", "Q", "preset"),
    Subject("dlrtp_1", "D", "Q", "combinational"),
    Subject("dlrtp_1", "GATE", "Q", "rising_edge"),
)


def _arc_number(job, subject):
    for number, arc in enumerate(job.spec.arcs):
        if (arc.related_pin, arc.pin, arc.timing_type) == (subject.related, subject.pin, subject.timing_type):
            return number
    raise StudyError(f"{subject.cell} has no {subject.timing_type} arc from {subject.related} to {subject.pin}")


def _run(job, items, tag, build):
    folder = Path(build) / "run" / f"study_{job.bench.cell}_{tag}"
    return runner.run_bench(job.bench, characterise.SweepPlan(job, items), folder, Path(build) / "cache")


def slowest_state(job, number, tag, build):
    """The side state with the largest delays summed over the middle and the heaviest corner of the grid."""
    arc = job.spec.arcs[number]
    if len(arc.side_states) == 1:
        return 0
    slews, loads = job.axes["delay"]
    corners = [(slews[len(slews) // 2], loads[len(loads) // 2]), (slews[-1], loads[-1])]
    items = [(number, state, slew, load) for state in range(len(arc.side_states)) for slew, load in corners]
    run = _run(job, items, f"{tag}_states", build)
    totals = {}
    for (_, state, _, _), figures in zip(run["roles"], run["figures"]):
        totals[state] = totals.get(state, 0.0) + sum(edge["delay"] for edge in figures if "delay" in edge)
    return max(sorted(totals), key=lambda state: totals[state])


def sweep(library, corner, subject, build):
    """Every point of the 13 by 13 grid of one arc in its slowest side state, simulated."""
    job = characterise.plan_cell(library, corner, subject.cell, characterise.read_grid())
    header = job.header
    number = _arc_number(job, subject)
    tag = f"{library}_{subject.related}_{subject.timing_type}"
    state = slowest_state(job, number, tag, build)
    slews, loads = job.axes["delay"]
    points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    run = _run(job, [(number, state, slews[i], loads[j]) for i, j in points], tag, build)
    figures = [sample.edge_figures(found) for found in run["figures"]]
    if len(figures) != len(points):
        raise StudyError(f"{library}: {len(figures)} samples came back for {len(points)} points")
    tables = {}
    for name in fit.TABLES + ENERGIES:
        if name not in figures[0]:
            continue
        table = np.full((len(slews), len(loads)), np.nan)
        for (i, j), row in zip(points, figures):
            table[i, j] = row[name]
        if not np.all(np.isfinite(table)):
            raise StudyError(f"{library}: {name} has points that did not measure")
        tables[name] = table
    return {"header": header, "slews": np.array(slews), "loads": np.array(loads), "tables": tables,
            "state": job.spec.arcs[number].side_states[state], "job": job, "drive": run["context"],
            "items": [(number, state, slews[i], loads[j]) for i, j in points]}


# JUDGING

def judge(data, table, basis, fits, written=False):
    """Fit one table on the fit points; worst error ratio over every other point and over the check points.

    With written the table is filled as the characteriser fills it, with the fit's residuals at the samples added
    back where the fit points fill a lattice."""
    slews, loads, values = data["slews"], data["loads"], data["tables"][table]
    n_slews, n_loads = values.shape
    unseen = [(i, j) for i in range(n_slews) for j in range(n_loads) if (i, j) not in set(fits)]
    checks = plan.check_points(n_slews, n_loads)

    def at(points):
        rows, columns = [i for i, _ in points], [j for _, j in points]
        return slews[rows], loads[columns], values[rows, columns]

    model = (characterise.delay_fit if written else fit.fit_table)(table, *at(fits), data["header"], basis)
    unseen_slews, unseen_loads, unseen_values = at(unseen)
    where, worst_unseen = fit.worst(fit.error_ratio(model(unseen_slews, unseen_loads), unseen_values))
    check_slews, check_loads, check_values = at(checks)
    _, worst_check = fit.worst(fit.error_ratio(model(check_slews, check_loads), check_values))
    return {"model": model, "worst": worst_unseen, "where": unseen[where], "check": worst_check}


def judge_energy(data, table, form, dense=False):
    """Worst absolute error of one energy form over the unseen points of the kit index and over the check points."""
    kit_slews, kit_loads = data["slews"][::2], data["loads"][::2]
    values = data["tables"][table][::2, ::2]
    fits = plan.energy_fit_points(len(kit_slews), len(kit_loads), dense)
    checks = plan.energy_check_points(len(kit_slews), len(kit_loads))
    unseen = [(i, j) for i in range(len(kit_slews)) for j in range(len(kit_loads)) if (i, j) not in set(fits)]

    def at(points):
        rows, columns = [i for i, _ in points], [j for _, j in points]
        return kit_slews[rows], kit_loads[columns], values[rows, columns]

    model = fit.fit_energy(*at(fits), form=form)
    found = {"model": model}
    for name, points in (("check", checks), ("unseen", unseen), ("fit", fits)):
        point_slews, point_loads, measured = at(points)
        error = np.abs(model(point_slews, point_loads) - measured)
        where, largest = fit.worst(error)
        found[name] = largest
        found[f"{name}_share"] = largest / abs(measured[where])
        found[f"{name}_where"] = points[where]
    return found


def designs_for(timing_type):
    return {"base": plan.base_fit_points(13, 13), "lattice 5": plan.fit_points(13, 13, 5),
            "adopted": plan.fit_points(13, 13, plan.LATTICE[timing_type])}


def study(sweeps, timing_type="combinational"):
    designs = designs_for(timing_type)
    results = {}
    for design, fits in designs.items():
        for name in sorted(fit.BASES, key=lambda key: fit.BASES[key].size):
            for library, data in sweeps.items():
                for table in fit.TABLES:
                    results[design, name, library, table] = judge(data, table, name, fits)
    for library, data in sweeps.items():
        for table in fit.TABLES:
            results["written", fit.ADOPTED, library, table] = judge(data, table, fit.ADOPTED, designs["adopted"], True)
    energy = {(form, library, table): judge_energy(data, table, form, True)
              for form in _by_size(fit.ENERGY_FORMS) for library, data in sweeps.items() for table in ENERGIES}
    return designs, results, energy


def _by_size(forms):
    return sorted(forms, key=lambda key: forms[key].size)


def smallest_passing(results, design):
    for name in sorted(fit.BASES, key=lambda key: fit.BASES[key].size):
        if all(results[design, name, library, table]["worst"] <= 1.0
               for library in LIBRARIES for table in fit.TABLES):
            return name
    return None


def smallest_passing_energy(energy):
    """Smallest energy form within the bound at every unseen point, ties in the order of fit.ENERGY_FORMS."""
    for form in _by_size(fit.ENERGY_FORMS):
        if all(energy[form, library, table]["unseen"] <= validate.ENERGY_BOUND
               for library in LIBRARIES for table in ENERGIES):
            return form
    return None


# REPORT

def _ratio(value):
    return f"**{value:.2f}**" if value > 1.0 else f"{value:.2f}"


def _points(points):
    return ", ".join(f"({i}, {j})" for i, j in points)


def report(corner, cell, sweeps, designs, results, energy, stamp, version, others=()):
    base, adopted = designs["base"], designs["adopted"]
    checks = plan.check_points(13, 13)
    energy_checks = plan.energy_check_points(7, 7)
    energy_runs = len(energy_checks)
    winner = smallest_passing(results, "adopted")
    winner_base = smallest_passing(results, "base")
    header_hdll, header_hd = sweeps["hdll"]["header"], sweeps["hd"]["header"]
    worst = {design: max(entry["worst"] for (found, name, *_), entry in results.items()
                         if found == design and name == fit.ADOPTED) for design in (*designs, "written")}
    lines = [
        f"Generated by `python -m shelfchar.study` on {stamp} with {version}, at {corner}.",
        "",
        "# Delay basis study",
        "",
        "## Design",
        "",
        f"We swept the whole 13 by 13 grid of {cell} A to Y in both libraries through the project's own sampler, "
        "fitted each candidate basis on a sparse set of grid points, and judged it at every grid point that the fit "
        "did not see. The grid is the kit's 7 by 7 index with the geometric mean inserted in every interval. "
        "Grid indices below are (slew, load), with 0 the smallest. One arc of every other kind is studied the same "
        "way further down.",
        "",
        f"- Base design, {len(base)} fit points: {_points(base)}.",
        f"- 5 by 5 lattice, {len(designs['lattice 5'])} fit points: levels 0, 3, 6, 9 and 12, which holds the base "
        "design, less the two check points that lie on it. Clock-to-output arcs use it.",
        f"- 7 by 7 lattice, {len(plan.fit_points(13, 13, 7))} fit points: every other level (0, 2, ... 12). "
        "Combinational, clear and preset arcs use it.",
        f"- Check points, simulated for validation only: {_points(checks)}.",
        f"- Energy is fitted on every point of the kit index (the even delay grid points) but its check points, "
        f"{_points(energy_checks)}.",
        "",
        f"The adopted basis comes to {worst['base']:.2f} of the bound on the base design, {worst['lattice 5']:.2f} "
        f"on the 5 by 5 lattice and {worst['adopted']:.2f} on the {cell} design in this run. A table is written from "
        "the basis with its residuals at the samples added back where the design fills a lattice (every 7 by 7 "
        "design), read between them bilinearly in log slew and log load, so it takes each sample's own value. "
        f"The tables so written come to {worst['written']:.2f} on the {cell} design.",
        "",
        "The bound is 5% or 2 ps, whichever is larger, at every grid point that the fit did not see, on each table. "
        "A figure below is the worst error divided by its bound, so anything above 1.00 misses it "
        f"(shown bold). Thresholds and derate come from each library's header (derate {header_hdll.slew_derate:g} "
        f"in hdll and {header_hd.slew_derate:g} in hd).",
        "",
        "| Runs per library and side state | Fit | Check | Energy only | Total |",
        "|---|---|---|---|---|",
    ]
    for design in designs:
        fits = set(designs[design])
        extra = len({(2 * i, 2 * j) for i in range(7) for j in range(7)} - fits - set(checks))
        lines.append(f"| {design} | {len(fits)} | {len(checks)} | {extra} | {len(fits) + len(checks) + extra} |")
    lines += [
        "| full sweep (this study) | 169 | | | 169 |",
        "",
        f"## Candidate bases on {cell}",
        "",
    ]
    columns = [(library, table) for library in LIBRARIES for table in fit.TABLES]
    lines += [
        "| Basis | Parameters | Design | " + " | ".join(f"{library} {table}" for library, table in columns) + " |",
        "|---|---|---|" + "---|" * len(columns),
    ]
    for name in sorted(fit.BASES, key=lambda key: fit.BASES[key].size):
        for design in designs:
            cells = " | ".join(_ratio(results[design, name, library, table]["worst"]) for library, table in columns)
            lines.append(f"| {name} | {fit.BASES[name].size} | {design} | {cells} |")
    lines += [
        "",
        "The bases, from the smallest:",
        "",
        "- step: 0.69 R_eq (C_int + C) alone, with no slope term. It is the basis that the planted fault leaves.",
        "- linear: the step law plus a term linear in the slew.",
        "- sqrt: 0.69 R_eq (C_int + C), a linear slew term and sqrt(s (C_int + C)), with C_int searched.",
        "- ramp_tied: the ramp response below with its intercept tied to C_int.",
        "- ramp: the step law, a linear slew term and the slow-input hinge H(s, C).",
        "- staged: the adopted form below.",
        "",
        f"With the {cell} design the smallest basis that meets the bound on all eight tables is "
        f"{winner or 'none'}, and with the base design it is {winner_base or 'none'}. The other arc kinds below "
        "decide between bases that pass here.",
        "",
        "## Adopted basis",
        "",
        "    t(s, C) = intrinsic + load * C + ramp * s + slow * H(s, C) + internal * H(s_internal, C)",
        "              + share * s c_ramp / (C + c_ramp)",
        "",
        "H is the change of a crossing time once the input ramp outlasts the step response of a velocity-saturated "
        "driver whose current grows with the ramp. For a crossing at the share f of the output swing it is "
        "-(max(0, sqrt(s) - sqrt(2 f ratio (c_ramp + C))))^2, which takes the crossing from the step law to the "
        "slow-input law sqrt(s (c_ramp + C)) past the hinge. A delay has one crossing (f = 0.5). A transition is "
        "the difference of its two crossings (f = 0.2 and 0.8 here), so its H is the difference of two hinges.",
        "",
        "A cell with a stage before its output driver (the flip-flop's clock-to-Q and clear paths) drives that "
        "driver's gate with a ramp of its own even when the input is a step. The driver answers it with the same "
        "hinge at s_internal, which bends the load dependence at light loads: the delay rises steeply with the "
        "first femtofarads and settles to the slope 0.69 R_eq only at heavier loads. A light output node also "
        "follows the input through the gain region, which the share term carries and which fades as the load "
        "takes over. For a one-stage cell both terms tend to zero.",
        "",
        "The same form serves delay and transition with their own coefficients. c_ramp, ratio and s_internal are "
        f"found together on a {fit.JOINT_POINTS} by {fit.JOINT_POINTS} by {fit.JOINT_POINTS} grid on a log scale "
        "and refined by a Nelder-Mead search from its best point. The six coefficients come from weighted least "
        "squares, with weights 1 / max(0.05 |t|, 2 ps).",
        "",
        "| Term | Physical reading |",
        "|---|---|",
    ]
    for term, reading in fit.BASES[fit.ADOPTED].reading.items():
        lines.append(f"| {term} | {reading} |")
    lines += [
        "",
        "R_eq is read from the slope of the step law (the fit at zero slew) between 1 and 2 pF, where the gate "
        "node's own ramp no longer shows, and C_int from the unloaded step delay, C_int = t(0, 0) / (0.69 R_eq). "
        "For a one-stage cell that is intrinsic / load. A transition fit reads R_eq with ln 4 divided by the "
        "derate in place of 0.69.",
        "",
        f"| Library | Table | Worst, {cell} design | At | Worst at check points | Written, {cell} design | At | "
        "Worst, base design | At | R_eq (ohm) | C_int (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for library, table in columns:
        grown = results["adopted", fit.ADOPTED, library, table]
        written = results["written", fit.ADOPTED, library, table]
        small = results["base", fit.ADOPTED, library, table]
        model = grown["model"]
        lines.append(f"| {library} | {table} | {_ratio(grown['worst'])} | {grown['where']} | {grown['check']:.2f} | "
                     f"{_ratio(written['worst'])} | {written['where']} | "
                     f"{_ratio(small['worst'])} | {small['where']} | {model.r_eq:.0f} | {model.c_int * 1e15:.2f} |")
    step_checks = [results["adopted", "step", library, table]["check"] for library, table in columns]
    lines += [
        "",
        f"Without its slope terms (the step basis) the fit misses the bound at the check points of every table, "
        f"by {min(step_checks):.1f} to {max(step_checks):.1f} times.",
        "",
    ]
    lines += others_section(others)
    lines += energy_section(sweeps, results, energy)
    lines += [
        "",
        "## Notes",
        "",
    ]
    lines += notes(results, energy, others)
    return "\n".join(lines) + "\n"


OTHER_BASES = ("ramp", "staged")


def study_other(subject, sweeps):
    """Every candidate basis on the subject's own design and the adopted one on the 5 by 5 lattice too."""
    designs = designs_for(subject.timing_type)
    results = {}
    for library, data in sweeps.items():
        for table in fit.TABLES:
            if table not in data["tables"]:
                continue
            for name in OTHER_BASES:
                results["adopted", name, library, table] = judge(data, table, name, designs["adopted"])
            results["lattice 5", fit.ADOPTED, library, table] = judge(data, table, fit.ADOPTED, designs["lattice 5"])
            results["written", fit.ADOPTED, library, table] = judge(data, table, fit.ADOPTED, designs["adopted"], True)
        for table in ENERGIES:
            if table in data["tables"]:
                results["energy", library, table] = judge_energy(data, table, fit.ENERGY_ADOPTED, True)
    return results


def others_section(others):
    if not others:
        return []
    lines = [
        "## Other arc kinds",
        "",
        "Each arc below was swept over the whole grid in its slowest side state (the largest delay summed over the "
        "middle and the heaviest corner of the grid) and judged as above at every grid point that its design does "
        f"not fit. Its design is the lattice that its class uses ({', '.join(f'{kind} {levels} by {levels}' for kind, levels in plan.LATTICE.items())}). "
        "Written is the table as the characteriser writes it from the staged basis, with its residuals at the "
        "samples added back where the design fills a lattice. The last columns give the adopted basis on the 5 by 5 "
        "lattice, and the energy form's worst error at the unseen kit points, in fJ.",
        "",
        "| Arc | State | Library | Table | " + " | ".join(f"{name}" for name in OTHER_BASES)
        + " | At (staged) | Check points (staged) | Written | At (written) | staged on 5 by 5 | R_eq (ohm) | C_int (fF) |",
        "|---|---|---|---|" + "---|" * len(OTHER_BASES) + "---|---|---|---|---|---|---|",
    ]
    for subject, sweeps, results in others:
        for library, data in sweeps.items():
            state = _state_text(data["state"])
            for table in fit.TABLES:
                if table not in data["tables"]:
                    continue
                found = [results["adopted", name, library, table] for name in OTHER_BASES]
                adopted = results["adopted", fit.ADOPTED, library, table]
                written = results["written", fit.ADOPTED, library, table]
                small = results["lattice 5", fit.ADOPTED, library, table]
                lines.append(f"| {subject.title} ({subject.timing_type}) | {state} | {library} | {table} | "
                             + " | ".join(_ratio(entry["worst"]) for entry in found)
                             + f" | {adopted['where']} | {adopted['check']:.2f} | {_ratio(written['worst'])} | "
                             f"{written['where']} | {_ratio(small['worst'])} | "
                             f"{adopted['model'].r_eq:.0f} | {adopted['model'].c_int * 1e15:.2f} |")
            for table in ENERGIES:
                if ("energy", library, table) in results:
                    entry = results["energy", library, table]
                    job = data["job"]
                    whole = " (whole)" if job.spec.input_edges(job.spec.arcs[_arc_number(job, subject)]) else ""
                    lines.append(f"| {subject.title} ({subject.timing_type}) | {state} | {library} | {table}{whole} "
                                 f"| | | {entry['unseen_where']} | {entry['check'] * 1e15:.2f} fJ | | | "
                                 f"{_fj(entry['unseen'])} fJ | | |")
    lines += [
        "",
        "The energy of an arc whose related pin has energy of its own (marked whole) is judged here as the whole "
        "supply energy of the edge, which the characteriser does not write. Its written table is fitted net of the "
        "related pin's own "
        "energy at each fit point, and that net table is judged only by the held-out validation, because this "
        "sweep runs no pin samples.",
        "",
    ]
    return lines


def _state_text(state):
    if state and isinstance(state[0][0], tuple):
        return " then ".join(" ".join(f"{pin}={level}" for pin, level in part) for part in state)
    return " ".join(f"{pin}={level}" for pin, level in state) or "none"


def _fj(value):
    return f"**{value * 1e15:.2f}**" if value > validate.ENERGY_BOUND else f"{value * 1e15:.2f}"


FORM_TEXT = {
    "bilinear": "e0 + e_s s + e_c C + e_sc s C, the plan's form.",
    "crossover_bare": "the adopted form with c_out held at zero.",
    "load_share": "internal + ramp s + coupling C / (C + c_out), a load share that does not see the slew.",
    "coupling": "internal + ramp s + coupling a, the coupling crossover with a short-circuit term linear in the ramp.",
    "crossover_rational": "internal + coupling a + short_circuit s (1 - a), the short circuit cut off by the same "
                          "crossover, which is s^2 / (s + tau).",
    "crossover_log": "the adopted form below.",
}


def energy_section(sweeps, results, energy):
    bound = validate.ENERGY_BOUND * 1e15
    forms = _by_size(fit.ENERGY_FORMS)
    winner = smallest_passing_energy(energy)
    columns = [(library, table) for library in LIBRARIES for table in ENERGIES]
    fitted = len(plan.energy_fit_points(7, 7, True))
    lines = [
        "## Energy",
        "",
        f"Internal energy is fitted per output edge on the kit's 7 by 7 index at the {fitted} energy fit points "
        f"and judged at the other {7 * 7 - fitted} points of that index, "
        "which are its check points. The bound is {bound:g} fJ per edge, absolute, the "
        "same as in the own validation. Every form is fitted by weighted least squares with weights "
        f"1 / max(0.05 |E|, {fit.ENERGY_FLOOR * 1e15:g} fJ), and its searched parameters by nested "
        "one-dimensional searches on a log scale, as for the delay.",
        "",
        "A figure below is the worst error in fJ over the unseen points (bold past the bound), with the worst over "
        "the check points in parentheses.",
        "",
        "| Form | Parameters | " + " | ".join(f"{library} {table}" for library, table in columns) + " |",
        "|---|---|" + "---|" * len(columns),
    ]
    for form in forms:
        cells = " | ".join(f"{_fj(energy[form, library, table]['unseen'])} "
                           f"({energy[form, library, table]['check'] * 1e15:.2f})" for library, table in columns)
        lines.append(f"| {form} | {fit.ENERGY_FORMS[form].size} | {cells} |")
    lines += ["", "The forms, from the smallest, with a = tau / (tau + s) and tau = r_out (C + c_out):", ""]
    lines += [f"- {form}: {FORM_TEXT[form]}" for form in forms]
    lines += [
        "",
        f"The smallest form that meets the bound at every unseen point, in both libraries and on both edges, is "
        f"{winner or 'none'}. "
        + (f"The code adopts {fit.ENERGY_ADOPTED}." if winner == fit.ENERGY_ADOPTED else
           f"The code adopts {fit.ENERGY_ADOPTED}, which this run does not confirm."),
        "",
        "## Adopted energy form",
        "",
        "    E(s, C) = internal + coupling * a + short_circuit * s ln(1 + s / tau)",
        "    a = tau / (tau + s),  tau = r_out (C + c_out)",
        "",
        "The input edge couples charge into the output node through the gate-to-drain and gate-to-source "
        "capacitance of the switching devices. If the output is fast compared with the ramp, the holding device "
        "passes that charge, from ground for a rising output and back into VPWR for a falling output, which is why "
        "a falling output can show negative energy. If the output is slow, the node takes the charge up and the "
        "switching device settles it later. The share a is the part of the coupling charge still on a node of time "
        "constant tau at the end of a ramp of length s, taken in the rational form of (tau / s)(1 - exp(-s / tau)). "
        "The short circuit follows the same time constant. It fades as s^2 / tau while the output lags the ramp and "
        "grows a little faster than linearly once the output keeps up. r_out and c_out are searched, and the three "
        "coefficients are solved for at each step of the search.",
        "",
        "| Term | Physical reading |",
        "|---|---|",
    ]
    lines += [f"| {term} | {reading} |" for term, reading in fit.ENERGY_FORMS[fit.ENERGY_ADOPTED].reading.items()]
    lines += [
        "",
        "The holding device of a rising output is the pull-down, so its R_eq is read from the cell_fall fit, and "
        "the other way round.",
        "",
        "| Library | Table | Range (fJ) | Worst unseen (fJ) | Share | At | Worst at check points (fJ) | "
        "Worst at fit points (fJ) | r_out (ohm) | R_eq of the holding device (ohm) | c_out (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for library, table in columns:
        found = energy[fit.ENERGY_ADOPTED, library, table]
        parameters = found["model"].parameters
        values = sweeps[library]["tables"][table][::2, ::2] * 1e15
        holding = "cell_fall" if table == "rise_energy" else "cell_rise"
        r_eq = results["adopted", fit.ADOPTED, library, holding]["model"].r_eq
        lines.append(f"| {library} | {table} | {values.min():.1f} to {values.max():.1f} | {_fj(found['unseen'])} | "
                     f"{found['unseen_share']:.0%} | {found['unseen_where']} | {found['check'] * 1e15:.2f} | "
                     f"{_fj(found['fit'])} | {parameters['r_out']:.0f} | {r_eq:.0f} | {parameters['c_out'] * 1e15:.2f} |")
    return lines


def notes(results, energy, others=()):
    found = []
    for library in LIBRARIES:
        for table in fit.TABLES:
            entry = results["adopted", fit.ADOPTED, library, table]
            written = results["written", fit.ADOPTED, library, table]
            if entry["worst"] > 1.0:
                found.append(f"- The adopted basis alone misses the bound on inv_8 {library} {table} "
                             f"({entry['worst']:.2f} of the bound at {entry['where']}), and the table written from "
                             f"it comes to {written['worst']:.2f}.")
    for subject, sweeps, found_results in others:
        for library, data in sweeps.items():
            for table in fit.TABLES:
                entry = found_results.get(("adopted", fit.ADOPTED, library, table))
                written = found_results.get(("written", fit.ADOPTED, library, table))
                if entry is not None and entry["worst"] > 1.0:
                    found.append(f"- The adopted basis alone misses the bound on {subject.title} {library} {table} "
                                 f"({entry['worst']:.2f} of the bound at {entry['where']}, "
                                 f"{entry['check']:.2f} at the check points), and the table written from it comes "
                                 f"to {written['worst']:.2f} at {written['where']}.")
    hidden = [(library, table) for library in LIBRARIES for table in fit.TABLES for name in fit.BASES
              if results["adopted", name, library, table]["worst"] > 1.0
              and results["adopted", name, library, table]["check"] <= 1.0]
    if hidden:
        listed = ", ".join(sorted({f"{library} {table}" for library, table in hidden}))
        found.append(f"- The six check points do not see every miss. Some bases miss the bound between them and "
                     f"pass at all six ({listed}), so the check points alone cannot prove the bound.")
    for library in LIBRARIES:
        for table in ENERGIES:
            entry = energy[fit.ENERGY_ADOPTED, library, table]
            if entry["unseen"] > validate.ENERGY_BOUND:
                found.append(f"- The adopted energy form misses the bound on inv_8 {library} {table} "
                             f"({entry['unseen'] * 1e15:.2f} fJ at {entry['unseen_where']}).")
    for subject, sweeps, found_results in others:
        for library in sweeps:
            for table in ENERGIES:
                entry = found_results.get(("energy", library, table))
                if subject.timing_type != "combinational":
                    continue
                if entry is not None and entry["unseen"] > validate.ENERGY_BOUND:
                    found.append(f"- The adopted energy form misses the bound on {subject.title} {library} {table} "
                                 f"({entry['unseen'] * 1e15:.2f} fJ at {entry['unseen_where']}, "
                                 f"{entry['check'] * 1e15:.2f} fJ at the check points).")
    hidden = sorted({form for (form, library, table), entry in energy.items()
                     if entry["unseen"] > validate.ENERGY_BOUND >= entry["check"]})
    if hidden:
        found.append(f"- The four energy check points do not see every miss. Some forms ({', '.join(hidden)}) miss "
                     "the bound between them and pass at all four.")
    found.append("- The largest time step of the sampler (a twentieth of the input ramp, at least 2 ps and at "
                 "most 20 ps, or a five-hundredth of the settle window) was not varied in this run.")
    found.append("- The logarithm in the short-circuit term is the shape that followed the inv_8 sweep, and only "
                 "its two limits have a physical reading.")
    return found


# BUDGET

def budget(subject, data, build):
    """Runs and core seconds of the sparse design against the full sweep, from the cached sample times."""
    job = data["job"]
    seconds = {}
    for (number, state, slew, load) in data["items"]:
        one = characterise.render(job.bench, job.header, job.spec, job.spec.arcs[number],
                                  job.spec.arcs[number].side_states[state], slew, load, data["drive"].settle(load))
        seconds[slew, load] = _settled_seconds(job.bench, one, build)
    slews, loads = job.axes["delay"]
    sparse = set(plan.fit_points(13, 13, plan.LATTICE[subject.timing_type])) | set(plan.check_points(13, 13))
    sparse |= {(2 * i, 2 * j) for i in range(7) for j in range(7)}
    sparse_seconds = sum(seconds[slews[i], loads[j]] for i, j in sparse)
    return {"sparse_runs": len(sparse), "sparse_seconds": sparse_seconds,
            "full_runs": len(seconds), "full_seconds": sum(seconds.values())}


def _settled_seconds(bench, one, build):
    """Process seconds of a sample and of every shorter window that was tried first."""
    _, figures, seconds = runner.cached_tries(bench, one, Path(build) / "cache")
    if figures is None or not seconds or None in seconds:
        raise StudyError(f"the cache holds no settled run with its time for {one.title}")
    return float(sum(seconds))


def _load_seconds(test_bench, first, folder):
    from .session import Session

    started = time.process_time()
    with Session(folder) as session:
        session.load(test_bench.base(first))
        session.run(test_bench.commands(first), runner.names_for(test_bench, first))
    return time.process_time() - started


def model_load(library, corner, build):
    """Core seconds of a session's model load and first run, once per library."""
    job = characterise.plan_cell(library, corner, "inv_8", characterise.read_grid())
    first = job.probes()[0]
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as pool:
        return pool.apply(_load_seconds, (job.bench, first, Path(build) / "run" / f"budget_{library}"))


def budget_text(budgets, loads):
    lines = ["One run gives every table of the arc in that side state, so every table of a library costs the same "
             "runs. Core seconds are the process time of each run, from the cache, with every shorter window "
             "that was tried first, and one model load for each session.",
             "",
             "| Arc | Library | Sparse runs | Sparse core s | Full runs | Full core s | Model load s |",
             "|---|---|---|---|---|---|---|"]
    for (subject, library), entry in budgets.items():
        lines.append(f"| {subject.title} ({subject.timing_type}) | {library} | {entry['sparse_runs']} | "
                     f"{entry['sparse_seconds'] + loads[library]:.1f} | {entry['full_runs']} | "
                     f"{entry['full_seconds'] + loads[library]:.1f} | {loads[library]:.1f} |")
    return "\n".join(lines)


def sample_seconds(library, corner, base, build):
    """Sum, median and largest process seconds of a cell's characterisation samples, from the cache."""
    job = characterise.plan_cell(library, corner, base, characterise.read_grid())
    probes = []
    for one in job.probes():
        probes.append(_cached_figures(job.bench, one, build))
    _, planned = job.build(probes)
    seconds = [_settled_seconds(job.bench, one, build) for _, one in planned]
    return {"samples": len(seconds), "sum": float(np.sum(seconds)), "median": float(np.median(seconds)),
            "largest": float(np.max(seconds))}


def _cached_figures(bench, one, build):
    _, figures, _ = runner.cached_tries(bench, one, Path(build) / "cache")
    if figures is None:
        raise StudyError(f"the cache holds no figures for {one.title}, run make first")
    return figures


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shelfchar.study")
    parser.add_argument("--build", default=os.environ.get("SHELFCHAR_BUILD", "build"))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--output", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    # the sample cache and run folders live under the runner's build root
    os.environ["SHELFCHAR_BUILD"] = arguments.build
    runner.BUILD = Path(arguments.build)

    version = runner.ngspice_version()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    work = [(subject, library) for subject in SUBJECTS for library in LIBRARIES]
    context = multiprocessing.get_context("spawn")
    with context.Pool(max(1, arguments.jobs), maxtasksperchild=1) as pool:
        handles = {key: pool.apply_async(sweep, (key[1], arguments.corner, key[0], arguments.build)) for key in work}
        sweeps = {key: handle.get() for key, handle in handles.items()}
    for (subject, library), data in sweeps.items():
        shape = next(iter(data["tables"].values())).shape
        if shape != (13, 13):
            raise StudyError(f"{subject.title} {library}: the study needs a 13 by 13 grid, got {shape}")

    main_subject = SUBJECTS[0]
    main_sweeps = {library: sweeps[main_subject, library] for library in LIBRARIES}
    designs, results, energy = study(main_sweeps, main_subject.timing_type)
    others = []
    for subject in SUBJECTS[1:]:
        found = {library: sweeps[subject, library] for library in LIBRARIES}
        others.append((subject, found, study_other(subject, found)))
    text = report(arguments.corner, main_subject.cell, main_sweeps, designs, results, energy, stamp, version, others)

    loads = {library: model_load(library, arguments.corner, arguments.build) for library in LIBRARIES}
    budgets = {(subject, library): budget(subject, sweeps[subject, library], arguments.build) for subject, library in work}
    seconds = {}
    for library in LIBRARIES:
        for base in ("inv_8", "a21oi_2", "dfrtp_1", "dfstp_2", "dlrtp_1"):
            seconds[library, base] = sample_seconds(library, arguments.corner, base, arguments.build)
    lines = ["", "## Budget", "", budget_text(budgets, loads), "",
             "Characterisation samples of each cell (every arc, pin and leakage run of `make`), from the cache:", "",
             "| Library | Cell | Samples | Sum of core s | Median core s | Largest core s |", "|---|---|---|---|---|---|"]
    for (library, base), entry in seconds.items():
        lines.append(f"| {library} | {base} | {entry['samples']} | {entry['sum']:.1f} | {entry['median']:.3f} | "
                     f"{entry['largest']:.2f} |")
    text += "\n".join(lines) + "\n"
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    print("\n".join(lines))

    # the gate is on the tables as written
    misses = [f"inv_8 {library} {table}" for library in LIBRARIES for table in fit.TABLES
              if results["written", fit.ADOPTED, library, table]["worst"] > 1.0]
    misses += [f"inv_8 {library} {table}" for library in LIBRARIES for table in ENERGIES
               if energy[fit.ENERGY_ADOPTED, library, table]["unseen"] > validate.ENERGY_BOUND]
    for subject, found, found_results in others:
        misses += [f"{subject.title} {key[2]} {key[3]}" for key, entry in found_results.items()
                   if key[0] == "written" and key[1] == fit.ADOPTED and entry["worst"] > 1.0]
    if misses:
        print(f"the written tables miss the bound on {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
