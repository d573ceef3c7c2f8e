import argparse
import datetime
import multiprocessing
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import deck as decks
from . import fit, kit, plan, runner, sample, validate

LIBRARIES = ("hdll", "hd")
ENERGIES = ("rise_energy", "fall_energy")
REPORT = Path("reports/basis_study.md")


class StudyError(Exception):
    pass


# SWEEP

def sweep(library, corner, cell, jobs):
    """Every point of the 13 by 13 grid, simulated."""
    header = kit.read_header(library, corner)
    slews, loads = plan.delay_grid(*kit.kit_index(library, corner, cell))
    points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    figures = sample.arc_samples(library, corner, cell, [(slews[i], loads[j]) for i, j in points], jobs=jobs)
    if len(figures) != len(points):
        raise StudyError(f"{library}: {len(figures)} samples came back for {len(points)} points")
    tables = {}
    for name in fit.TABLES + ENERGIES:
        table = np.full((len(slews), len(loads)), np.nan)
        for (i, j), row in zip(points, figures):
            table[i, j] = row[name]
        if not np.all(np.isfinite(table)):
            raise StudyError(f"{library}: {name} has points that did not measure")
        tables[name] = table
    return {"header": header, "slews": np.array(slews), "loads": np.array(loads), "tables": tables}


# JUDGING

def judge(data, table, basis, fits):
    """Fit one table on the fit points; worst error ratio over every other point and over the check points."""
    slews, loads, values = data["slews"], data["loads"], data["tables"][table]
    n_slews, n_loads = values.shape
    unseen = [(i, j) for i in range(n_slews) for j in range(n_loads) if (i, j) not in set(fits)]
    checks = plan.check_points(n_slews, n_loads)

    def at(points):
        rows, columns = [i for i, _ in points], [j for _, j in points]
        return slews[rows], loads[columns], values[rows, columns]

    model = fit.fit_table(table, *at(fits), data["header"], basis)
    unseen_slews, unseen_loads, unseen_values = at(unseen)
    where, worst_unseen = fit.worst(fit.error_ratio(model(unseen_slews, unseen_loads), unseen_values))
    check_slews, check_loads, check_values = at(checks)
    _, worst_check = fit.worst(fit.error_ratio(model(check_slews, check_loads), check_values))
    return {"model": model, "worst": worst_unseen, "where": unseen[where], "check": worst_check}


def judge_energy(data, table, form):
    """Worst absolute error of one energy form over the unseen points of the kit index and over the check points."""
    kit_slews, kit_loads = data["slews"][::2], data["loads"][::2]
    values = data["tables"][table][::2, ::2]
    fits = plan.energy_fit_points(len(kit_slews), len(kit_loads))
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


def study(sweeps):
    designs = {"base": plan.base_fit_points(13, 13), "adopted": plan.fit_points(13, 13)}
    results = {}
    for design, fits in designs.items():
        for name in sorted(fit.BASES, key=lambda key: fit.BASES[key].size):
            for library, data in sweeps.items():
                for table in fit.TABLES:
                    results[design, name, library, table] = judge(data, table, name, fits)
    energy = {(form, library, table): judge_energy(data, table, form)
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


def report(corner, cell, sweeps, designs, results, energy, stamp, version):
    base, adopted = designs["base"], designs["adopted"]
    checks = plan.check_points(13, 13)
    energy_checks = plan.energy_check_points(7, 7)
    energy_runs = len(energy_checks)
    winner = smallest_passing(results, "adopted")
    winner_base = smallest_passing(results, "base")
    header_hdll, header_hd = sweeps["hdll"]["header"], sweeps["hd"]["header"]
    base_worst = max(entry["worst"] for (design, name, *_), entry in results.items()
                     if design == "base" and name == fit.ADOPTED)
    adopted_worst = max(entry["worst"] for (design, name, *_), entry in results.items()
                        if design == "adopted" and name == fit.ADOPTED)
    lines = [
        f"Generated by `python -m shelfchar.study` on {stamp} with {version}, {cell} A to Y at {corner}.",
        "",
        f"# Delay basis study for {cell}",
        "",
        "## Design",
        "",
        f"We swept the whole 13 by 13 grid of {cell} A to Y in both libraries through the project's own sampler, "
        "fitted each candidate basis on a sparse set of grid points, and judged it at every grid point that the fit "
        "did not see. The grid is the kit's 7 by 7 index with the geometric mean inserted in every interval. "
        "Grid indices below are (slew, load), with 0 the smallest.",
        "",
        f"- Base design, {len(base)} fit points: {_points(base)}.",
        f"- Adopted design, {len(adopted)} fit points: the 5 by 5 lattice on levels 0, 3, 6, 9 and 12, which holds "
        "the base design, less the two check points that lie on it.",
        f"- Check points, simulated for validation only: {_points(checks)}.",
        f"- Energy is fitted on the kit index at {_points(plan.energy_fit_points(7, 7))} (even delay grid points, "
        f"so no extra runs) and checked at {_points(energy_checks)}.",
        "",
        "The base design is the plan's. The product uses the 23-point lattice, which holds it, because the base "
        "design leaves little margin for cells and corners not yet studied. In this run the adopted basis comes to "
        f"{base_worst:.2f} of the bound on the base design and {adopted_worst:.2f} on the lattice, at 11 more runs "
        "an arc and side state.",
        "",
        "The bound is 5% or 2 ps, whichever is larger, at every grid point that the fit did not see, on each of the "
        "eight tables. A figure below is the worst error divided by its bound, so anything above 1.00 misses it "
        f"(shown bold). Thresholds and derate come from each library's header (derate {header_hdll.slew_derate:g} "
        f"in hdll and {header_hd.slew_derate:g} in hd).",
        "",
        "| Runs per library | Fit | Check | Energy check | Total |",
        "|---|---|---|---|---|",
        f"| adopted design | {len(adopted)} | {len(checks)} | {energy_runs} | {len(adopted) + len(checks) + energy_runs} |",
        f"| base design | {len(base)} | {len(checks)} | {energy_runs} | {len(base) + len(checks) + energy_runs} |",
        "| full sweep (this study) | 169 | | | 169 |",
        "",
        "## Candidate bases",
        "",
    ]
    columns = [(library, table) for library in LIBRARIES for table in fit.TABLES]
    lines += [
        "| Basis | Parameters | Design | " + " | ".join(f"{library} {table}" for library, table in columns) + " |",
        "|---|---|---|" + "---|" * len(columns),
    ]
    for name in sorted(fit.BASES, key=lambda key: fit.BASES[key].size):
        for design in ("base", "adopted"):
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
        "- ramp: the adopted form below.",
        "",
        f"With the adopted design the smallest basis that meets the bound on all eight tables is "
        f"{winner or 'none'}, and with the base design it is {winner_base or 'none'}. "
        + (f"The code adopts {fit.ADOPTED}." if winner == fit.ADOPTED else
           f"The code adopts {fit.ADOPTED}, which this run does not confirm."),
        "",
        "## Adopted basis",
        "",
        "    t(s, C) = intrinsic + load * C + ramp * s + slow * H(s, C)",
        "",
        "H is the change of a crossing time once the input ramp outlasts the step response of a velocity-saturated "
        "driver whose current grows with the ramp. For a crossing at the share f of the output swing it is "
        "-(max(0, sqrt(s) - sqrt(2 f ratio (c_ramp + C))))^2, which takes the crossing from the step law to the "
        "slow-input law sqrt(s (c_ramp + C)) past the hinge. A delay has one crossing (f = 0.5). A transition is "
        "the difference of its two crossings (f = 0.2 and 0.8 here), so its H is the difference of two hinges. "
        "The same form serves delay and transition with their own coefficients. c_ramp and ratio are found by "
        "nested one-dimensional searches on a log scale and the four coefficients by weighted least squares, with "
        "weights 1 / max(0.05 |t|, 2 ps).",
        "",
        "| Term | Physical reading |",
        "|---|---|",
    ]
    for term, reading in fit.BASES[fit.ADOPTED].reading.items():
        lines.append(f"| {term} | {reading} |")
    lines += [
        "",
        "R_eq and C_int are read from the step law (the fit at zero slew), R_eq = load / 0.69 and "
        "C_int = intrinsic / load for a delay. A transition fit reads R_eq with ln 4 divided by the derate in "
        "place of 0.69.",
        "",
        "| Library | Table | Worst, adopted design | At | Worst at check points | Worst, base design | At | R_eq (ohm) | C_int (fF) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for library, table in columns:
        grown = results["adopted", fit.ADOPTED, library, table]
        small = results["base", fit.ADOPTED, library, table]
        model = grown["model"]
        lines.append(f"| {library} | {table} | {_ratio(grown['worst'])} | {grown['where']} | {grown['check']:.2f} | "
                     f"{_ratio(small['worst'])} | {small['where']} | {model.r_eq:.0f} | {model.c_int * 1e15:.2f} |")
    step_checks = [results["adopted", "step", library, table]["check"] for library, table in columns]
    lines += [
        "",
        f"Without its slope terms (the step basis) the fit misses the bound at the check points of every table, "
        f"by {min(step_checks):.1f} to {max(step_checks):.1f} times.",
        "",
    ]
    lines += energy_section(sweeps, results, energy)
    lines += [
        "",
        "## Notes",
        "",
    ]
    lines += notes(results, energy)
    return "\n".join(lines) + "\n"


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
    fitted = len(plan.energy_fit_points(7, 7))
    lines = [
        "## Energy",
        "",
        f"Internal energy is fitted per output edge on the kit's 7 by 7 index at the {fitted} energy fit points "
        f"and judged at the other {7 * 7 - fitted} points of that index, which include the "
        f"{len(plan.energy_check_points(7, 7))} check points. The bound is {bound:g} fJ per edge, absolute, the "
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


def notes(results, energy):
    found = []
    for library in LIBRARIES:
        for table in fit.TABLES:
            entry = results["adopted", fit.ADOPTED, library, table]
            if entry["worst"] > 1.0:
                found.append(f"- The adopted basis misses the bound on {library} {table} "
                             f"({entry['worst']:.2f} of the bound at {entry['where']}).")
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
                found.append(f"- The adopted energy form misses the bound on {library} {table} "
                             f"({entry['unseen'] * 1e15:.2f} fJ at {entry['unseen_where']}).")
    hidden = sorted({form for (form, library, table), entry in energy.items()
                     if entry["unseen"] > validate.ENERGY_BOUND >= entry["check"]})
    if hidden:
        found.append(f"- The four energy check points do not see every miss. Some forms ({', '.join(hidden)}) miss "
                     "the bound between them and pass at all four.")
    found.append("- The time step of the sampler was not varied in this run.")
    found.append("- The logarithm in the short-circuit term is the shape that followed this sweep, and only its "
                 "two limits have a physical reading. The energy forms were judged on this one cell.")
    return found


# BUDGET

def _load_seconds(test_bench, first, folder):
    from .session import Session

    started = time.process_time()
    with Session(folder) as session:
        session.load(test_bench.base(first))
    return time.process_time() - started


def budget(library, corner, cell, designs, build):
    """Runs and core seconds of the sparse design against the full sweep, from the cached sample times."""
    header = kit.read_header(library, corner)
    test_bench = sample.bench(library, corner, cell, header)
    slews, loads = plan.delay_grid(*kit.kit_index(library, corner, cell))
    seconds = {}
    for i in range(len(slews)):
        for j in range(len(loads)):
            one = sample.arc_sample(test_bench, header, "A", "Y", "negative_unate", (), slews[i], loads[j])
            stored = runner.cache_seconds(decks.key(test_bench, one), Path(build) / "cache")
            if stored is None:
                raise StudyError(f"{library}: the cache holds no run time for grid point ({i}, {j})")
            seconds[i, j] = stored
    sparse = set(designs["adopted"]) | set(plan.check_points(len(slews), len(loads)))
    sparse |= {(2 * i, 2 * j) for i, j in plan.energy_check_points(7, 7)}
    first = sample.arc_sample(test_bench, header, "A", "Y", "negative_unate", (), slews[0], loads[0])
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as pool:
        load = pool.apply(_load_seconds, (test_bench, first, Path(build) / "run" / f"budget_{library}"))
    return {"sparse_runs": len(sparse), "sparse_seconds": sum(seconds[point] for point in sparse),
            "full_runs": len(seconds), "full_seconds": sum(seconds.values()), "load_seconds": load}


def budget_text(budgets):
    lines = ["One run gives all six tables of the arc (cell_rise, cell_fall, rise_transition, fall_transition, "
             "rise_power and fall_power), so every table of a library costs the same runs. Core seconds are the "
             "process time of each run, from the cache, and one model load is added for each session.",
             "",
             "| Library | Sparse runs | Sparse core s | Full runs | Full core s | Model load s |",
             "|---|---|---|---|---|---|"]
    for library, entry in budgets.items():
        lines.append(f"| {library} | {entry['sparse_runs']} | {entry['sparse_seconds'] + entry['load_seconds']:.1f} "
                     f"| {entry['full_runs']} | {entry['full_seconds'] + entry['load_seconds']:.1f} "
                     f"| {entry['load_seconds']:.1f} |")
    return "\n".join(lines)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shelfchar.study")
    parser.add_argument("--build", default=os.environ.get("SHELFCHAR_BUILD", "build"))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cell", default="inv_8")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--output", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    # the sample cache and run folders live under the runner's build root
    os.environ["SHELFCHAR_BUILD"] = arguments.build
    runner.BUILD = Path(arguments.build)

    version = runner.ngspice_version()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    workers = 2 if arguments.jobs > 1 else 1
    with ThreadPoolExecutor(workers) as pool:
        futures = {library: pool.submit(sweep, library, arguments.corner, arguments.cell, 1)
                   for library in LIBRARIES}
        sweeps = {library: future.result() for library, future in futures.items()}
    for library, data in sweeps.items():
        if data["tables"]["cell_rise"].shape != (13, 13):
            raise StudyError(f"{library}: the study needs a 13 by 13 grid, got {data['tables']['cell_rise'].shape}")

    designs, results, energy = study(sweeps)
    text = report(arguments.corner, arguments.cell, sweeps, designs, results, energy, stamp, version)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    misses = [f"{library} {table}" for library in LIBRARIES for table in fit.TABLES
              if results["adopted", fit.ADOPTED, library, table]["worst"] > 1.0]
    misses += [f"{library} {table}" for library in LIBRARIES for table in ENERGIES
               if energy[fit.ENERGY_ADOPTED, library, table]["unseen"] > validate.ENERGY_BOUND]
    print(f"wrote {arguments.output}")
    budgets = {library: budget(library, arguments.corner, arguments.cell, designs, arguments.build)
               for library in LIBRARIES}
    print(budget_text(budgets))
    if misses:
        print(f"the adopted fits miss the bound on {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
