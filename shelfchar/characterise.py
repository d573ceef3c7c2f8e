import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cell_specs
from . import fit, kit, liberty, plan, runner, sample

GRIDS = Path(__file__).resolve().parent.parent / "grids"
EDGES = ("rise", "fall")


class CharacteriseError(Exception):
    pass


# GRID SPEC
def read_grid(path=None):
    path = Path(path or GRIDS / "default.toml")
    if not path.is_file():
        raise CharacteriseError(f"no grid spec {path}")
    data = tomllib.loads(path.read_text())
    for table in ("delay", "energy"):
        entry = data.get(table)
        if not isinstance(entry, dict) or entry.get("index") != "kit" or not isinstance(entry.get("insert"), bool):
            raise CharacteriseError(f"{path}: [{table}] needs index = \"kit\" and insert = true or false")
    return data


def grids(library, corner, base, grid_spec):
    kit_slews, kit_loads = kit.kit_index(library, corner, base)
    axes = {}
    for table in ("delay", "energy"):
        if grid_spec[table]["insert"]:
            axes[table] = plan.delay_grid(kit_slews, kit_loads)
        else:
            axes[table] = (list(kit_slews), list(kit_loads))
    return axes


# SAMPLE PLAN
@dataclass
class CellJob:
    library: str
    corner: str
    base: str
    header: object
    spec: object
    bench: object
    axes: dict
    samples: list = field(default_factory=list)
    roles: list = field(default_factory=list)  # one tuple per sample

    def add(self, role, one):
        self.roles.append(role)
        self.samples.append(one)


def point_set(axes):
    """Every (slew, load) that the delay and energy designs simulate, with its purpose."""
    wanted = {}
    slews, loads = axes["delay"]
    for i, j in plan.fit_points(len(slews), len(loads)):
        wanted.setdefault((slews[i], loads[j]), set()).add("delay_fit")
    for i, j in plan.check_points(len(slews), len(loads)):
        wanted.setdefault((slews[i], loads[j]), set()).add("delay_check")
    slews, loads = axes["energy"]
    for i, j in plan.energy_fit_points(len(slews), len(loads)):
        wanted.setdefault((slews[i], loads[j]), set()).add("energy_fit")
    for i, j in plan.energy_check_points(len(slews), len(loads)):
        wanted.setdefault((slews[i], loads[j]), set()).add("energy_check")
    return wanted


def capacitance_point(axes):
    """Middle slew and middle load of the energy index, which is the kit's own."""
    slews, loads = axes["energy"]
    return slews[len(slews) // 2], loads[len(loads) // 2]


def plan_cell(library, corner, base, grid_spec):
    header = kit.read_header(library, corner)
    spec = cell_specs.read_cell(base)
    test_bench = sample.bench(library, corner, spec, header)
    axes = grids(library, corner, base, grid_spec)
    job = CellJob(library, corner, base, header, spec, test_bench, axes)
    points = point_set(axes)
    points.setdefault(capacitance_point(axes), set()).add("capacitance")
    for number, arc in enumerate(spec.arcs):
        for state, side in enumerate(arc.side_states):
            for (slew, load), purposes in sorted(points.items()):
                one = sample.arc_sample(test_bench, header, arc.related_pin, arc.pin, arc.timing_sense, side, slew, load)
                job.add(("arc", number, state, slew, load, tuple(sorted(purposes))), one)
    smallest = axes["delay"][1][0]
    for when, levels in spec.leakage_states():
        job.add(("leakage", when), sample.leakage_sample(test_bench, header, levels, smallest))
    return job


# FITS AND TABLES
def arc_records(job, results):
    """Measured figures of each arc and side state, keyed by (slew, load)."""
    records = {}
    for role, figures in zip(job.roles, results):
        if role[0] != "arc":
            continue
        _, number, state, slew, load, purposes = role
        arc = job.spec.arcs[number]
        records.setdefault((number, state), {})[(slew, load)] = (
            set(purposes), sample.edge_figures(figures, arc.timing_sense))
    return records


def _fit_table(records, purpose, quantity, fitter):
    chosen = [(slew, load, named[quantity]) for (slew, load), (purposes, named) in records.items() if purpose in purposes]
    if not chosen:
        raise CharacteriseError(f"no {purpose} samples for {quantity}")
    slews, loads, values = (np.array(column) for column in zip(*chosen))
    return fitter(slews, loads, values)


def fit_arc(job, records):
    """Delay, transition and energy fits of one side state, per output edge."""
    fits = {}
    for edge in EDGES:
        for table in (f"cell_{edge}", f"{edge}_transition"):
            fits[table] = _fit_table(records, "delay_fit", table,
                                     lambda s, c, v, name=table: fit.fit_table(name, s, c, v, job.header))
        fits[f"{edge}_energy"] = _fit_table(records, "energy_fit", f"{edge}_energy", fit.fit_energy)
    return fits


def worst_state_tables(state_fits, slews, loads):
    """Per grid point the slowest side state's delay, and that state's transition."""
    grid_slews, grid_loads = np.meshgrid(np.array(slews), np.array(loads), indexing="ij")
    tables = {}
    for edge in EDGES:
        delays = np.array([fits[f"cell_{edge}"](grid_slews, grid_loads) for fits in state_fits])
        transitions = np.array([fits[f"{edge}_transition"](grid_slews, grid_loads) for fits in state_fits])
        slowest = np.argmax(delays, axis=0)
        tables[f"cell_{edge}"] = np.take_along_axis(delays, slowest[None], axis=0)[0]
        tables[f"{edge}_transition"] = np.take_along_axis(transitions, slowest[None], axis=0)[0]
    return tables


def energy_tables(state_fits, slews, loads):
    """Energy of the arc, the mean over its side states."""
    grid_slews, grid_loads = np.meshgrid(np.array(slews), np.array(loads), indexing="ij")
    return {edge: np.mean([fits[f"{edge}_energy"](grid_slews, grid_loads) for fits in state_fits], axis=0)
            for edge in EDGES}


def _table(values, slews, loads):
    return liberty.Table(list(slews), [list(map(float, row)) for row in values], list(loads))


@dataclass
class CellResult:
    cell: object  # liberty.Cell
    record: dict  # fit parameters and sample counts, for the datasheet


def build_cell(job, results):
    header, spec = job.header, job.spec
    vdd = sample.vdd(header)
    records = arc_records(job, results)
    delay_slews, delay_loads = job.axes["delay"]
    energy_slews, energy_loads = job.axes["energy"]
    cap_point = capacitance_point(job.axes)
    pins = {name: liberty.Pin(name, pin.direction, function=pin.function) for name, pin in spec.pins.items()}
    record = {"library": job.bench.library, "corner": job.corner, "cell": job.bench.cell, "arcs": [],
              "samples": len(job.samples)}

    # arcs
    charges = {}
    for number, arc in enumerate(spec.arcs):
        state_fits = [fit_arc(job, records[(number, state)]) for state in range(len(arc.side_states))]
        tables = worst_state_tables(state_fits, delay_slews, delay_loads)
        timing = liberty.Timing(arc.related_pin, arc.timing_type, arc.timing_sense,
                                {name: _table(values, delay_slews, delay_loads) for name, values in tables.items()})
        pins[arc.pin].timings.append(timing)
        energies = energy_tables(state_fits, energy_slews, energy_loads)
        pins[arc.pin].internal_power.append(liberty.InternalPower(
            related_pin=arc.related_pin,
            rise_power=_table(energies["rise"], energy_slews, energy_loads),
            fall_power=_table(energies["fall"], energy_slews, energy_loads)))
        for state, fits in enumerate(state_fits):
            record["arcs"].append({
                "related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                "side_state": dict(arc.side_states[state]),
                "fits": {name: {"basis": getattr(one, "basis", None) or one.form, **one.parameters} for name, one in fits.items()},
            })
        for state in range(len(arc.side_states)):
            purposes, named = records[(number, state)][cap_point]
            charges.setdefault(arc.related_pin, []).append((named["rise_input_charge"], named["fall_input_charge"]))

    # pin capacitance from charge over swing
    for name in spec.inputs:
        if name not in charges:
            raise CharacteriseError(f"{job.bench.cell}: no sample gives the capacitance of {name}")
        rise = float(np.mean([abs(rise) for rise, _ in charges[name]])) / vdd
        fall = float(np.mean([abs(fall) for _, fall in charges[name]])) / vdd
        pin = pins[name]
        pin.rise_capacitance, pin.fall_capacitance, pin.capacitance = rise, fall, (rise + fall) / 2
        pin.max_transition = delay_slews[-1]
    for name in spec.outputs:
        pins[name].max_capacitance = delay_loads[-1]

    # leakage per state
    leakage = [liberty.Leakage(figures["power"], role[1])
               for role, figures in zip(job.roles, results) if role[0] == "leakage"]
    if not leakage:
        raise CharacteriseError(f"{job.bench.cell}: no leakage state was simulated")
    record["leakage"] = {item.when: item.value for item in leakage}
    record["capacitance"] = {name: {"rise": pins[name].rise_capacitance, "fall": pins[name].fall_capacitance}
                             for name in spec.inputs}
    cell = liberty.Cell(job.bench.cell, kit.cell_area(job.library, job.base), list(pins.values()), leakage,
                        float(np.mean([item.value for item in leakage])))
    return CellResult(cell, record)


# OUTPUT
def cell_folder(build, library, corner):
    return Path(build) / "cells" / kit.library_name(library) / corner


def write_cell(job, result, build, generator):
    folder = cell_folder(build, job.library, job.corner)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{job.base}.lib"
    path.write_text(liberty.write_library(job.header, [result.cell], generator=generator))
    liberty.check_size(path)
    (folder / f"{job.base}.json").write_text(json.dumps(result.record, indent=1, sort_keys=True) + "\n")
    return path


def characterise(libraries, corner, bases, grid_spec, workers, build, generator):
    jobs = [plan_cell(library, corner, base, grid_spec) for library in libraries for base in bases]
    results = runner.run_jobs([(job.bench, job.samples) for job in jobs], workers=workers, root=build)
    written = []
    for job, figures in zip(jobs, results):
        written.append(write_cell(job, build_cell(job, figures), build, generator))
    return written
