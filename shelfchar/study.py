import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, kit, plan, runner, sample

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


def judge_energy(data, table):
    kit_slews, kit_loads = data["slews"][::2], data["loads"][::2]
    values = data["tables"][table][::2, ::2]
    fits = plan.energy_fit_points(len(kit_slews), len(kit_loads))
    checks = plan.energy_check_points(len(kit_slews), len(kit_loads))
    unseen = [(i, j) for i in range(len(kit_slews)) for j in range(len(kit_loads)) if (i, j) not in set(fits)]

    def at(points):
        rows, columns = [i for i, _ in points], [j for _, j in points]
        return kit_slews[rows], kit_loads[columns], values[rows, columns]

    model = fit.fit_energy(*at(fits))
    found = {"model": model}
    for name, points in (("check", checks), ("unseen", unseen)):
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
    energy = {(library, table): judge_energy(data, table) for library, data in sweeps.items() for table in ENERGIES}
    return designs, results, energy


def smallest_passing(results, design):
    for name in sorted(fit.BASES, key=lambda key: fit.BASES[key].size):
        if all(results[design, name, library, table]["worst"] <= 1.0
               for library in LIBRARIES for table in fit.TABLES):
            return name
    return None


# REPORT

def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"ngspice -v did not run ({error})") from None
    found = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not found:
        raise StudyError("ngspice -v printed no version")
    return f"ngspice-{found.group(1)}"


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
        "The base design is the plan's. We grew it because in an earlier full sweep of both libraries, run with a "
        "maximum time step at which halving the step moved no hdll figure by more than 0.2%, the adopted basis on "
        "the base design reached 1.002 of the bound, just past it (hdll rise_transition at (12, 10)). Adding the "
        "four points halfway between the centre and the edge midpoints (16 points) gave 1.02 there, and the "
        "23-point design 0.94. The 23-point design is the one that the product uses.",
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
        "## Energy",
        "",
        "Internal energy is fitted as e0 + e_s s + e_c C + e_sc s C on the kit index. The errors are absolute, "
        "with the share of the measured value at the same point.",
        "",
        "| Library | Table | Range (fJ) | Worst at check points (fJ) | Share | Worst over all unseen points (fJ) | Share | At |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for library in LIBRARIES:
        for table in ENERGIES:
            found = energy[library, table]
            values = sweeps[library]["tables"][table][::2, ::2] * 1e15
            lines.append(f"| {library} | {table} | {values.min():.1f} to {values.max():.1f} | "
                         f"{found['check'] * 1e15:.2f} | {found['check_share']:.0%} | {found['unseen'] * 1e15:.2f} | "
                         f"{found['unseen_share']:.0%} | {found['unseen_where']} |")
    lines += [
        "",
        "## Notes",
        "",
    ]
    lines += notes(results, energy)
    return "\n".join(lines) + "\n"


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
    found.append("- The time step of the sampler was not varied in this run.")
    found.append("- The energy bound is not set here. The bilinear form does not follow the saturating load "
                 "dependence of the measured energy, which the errors above show.")
    return found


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

    version = ngspice_version()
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
    print(f"wrote {arguments.output}")
    if misses:
        print(f"basis {fit.ADOPTED} misses the bound on {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
