import json
import multiprocessing
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bisect
from . import cells as cell_specs
from . import fit, kit, kitref, liberty, limits, plan, runner, sample
from . import histories, leftout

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
    for table in ("delay", "energy", "constraint"):
        entry = data.get(table)
        if not isinstance(entry, dict) or entry.get("index") != "kit" or not isinstance(entry.get("insert"), bool):
            raise CharacteriseError(f"{path}: [{table}] needs index = \"kit\" and insert = true or false")
    entry = data.get("pulse")
    step = entry.get("step") if isinstance(entry, dict) else None
    if (entry is None or entry.get("index") != "kit" or isinstance(step, bool) or not isinstance(step, (int, float))
            or not 1 < step <= 2):
        raise CharacteriseError(f"{path}: [pulse] needs index = \"kit\" and a step ratio above 1 and at most 2")
    for axis in ("related", "constrained"):
        levels = data["constraint"].get(axis, [])
        if (not isinstance(levels, list) or isinstance(levels, bool)
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in levels)):
            raise CharacteriseError(f"{path}: [constraint] {axis} must be a list of inserted levels in ps")
        if levels and not data["constraint"]["insert"]:
            raise CharacteriseError(f"{path}: [constraint] {axis} levels need insert = true")
    unknown = set(data["constraint"]) - {"index", "insert", "related", "constrained", "given_for"}
    if unknown:
        raise CharacteriseError(f"{path}: [constraint] has unknown keys {', '.join(sorted(unknown))}")
    given_for = data["constraint"].get("given_for")
    if (data["constraint"].get("related") or data["constraint"].get("constrained")) and not (
            isinstance(given_for, list) and len(given_for) == 3
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                    for value in given_for) and sorted(given_for) == given_for):
        raise CharacteriseError(f"{path}: [constraint] levels need given_for, the three kit transitions (ps) they "
                                "are given for")
    return data


def grids(library, corner, base, grid_spec, constraints=False):
    kit_slews, kit_loads = kit.kit_index(library, corner, base)
    axes = {}
    for table in ("delay", "energy"):
        if grid_spec[table]["insert"]:
            axes[table] = plan.delay_grid(kit_slews, kit_loads)
        else:
            axes[table] = (list(kit_slews), list(kit_loads))
    if not constraints:
        return axes
    kit_related, kit_constrained = kitref.constraint_index(library, corner, base)
    related, constrained = kit_related, kit_constrained
    entry = grid_spec["constraint"]
    if entry["insert"]:
        try:
            given_for = [value * 1e-12 for value in entry.get("given_for", [])]
            inserted = {}
            for axis, kit_axis in (("related", kit_related), ("constrained", kit_constrained)):
                levels = [value * 1e-12 for value in entry.get(axis, [])]
                if levels and not _same_levels(given_for, kit_axis):
                    levels = plan.carry_levels(levels, given_for, kit_axis, axis)
                inserted[axis] = levels
            related = plan.constraint_axis(kit_related, inserted["related"], "related")
            constrained = plan.constraint_axis(kit_constrained, inserted["constrained"], "constrained")
        except plan.PlanError as error:
            raise CharacteriseError(f"grid spec [constraint]: {error}") from None
    axes["constraint"] = (list(related), list(constrained))
    axes["constraint_kit"] = (list(kit_related), list(kit_constrained))
    axes["pulse"] = plan.pulse_index(kit_related, grid_spec["pulse"]["step"])
    axes["pulse_kit"] = list(kit_related)
    return axes


def _same_levels(first, second):
    return len(first) == len(second) and all(abs(a - b) <= 1e-6 * b for a, b in zip(first, second))


# SAMPLES OF ONE ARC STATE
def render(bench, header, spec, arc, state, slew, load, settle):
    """The sample of one arc in one side state (a pair of states for an edge arc)."""
    if arc.timing_type == "combinational":
        return sample.arc_sample(bench, header, arc.related_pin, arc.pin, arc.timing_sense, state, slew, load, settle)
    if arc.timing_type in ("rising_edge", "falling_edge"):
        return sample.edge_sample(bench, header, spec, arc, state, slew, load, settle)
    if arc.timing_type in ("clear", "preset"):
        return sample.asynchronous_sample(bench, header, spec, arc, state, slew, load, settle)
    raise CharacteriseError(f"{bench.cell}: {arc.timing_type} arcs are not built yet")


def drive_probes(bench, header, spec, slew, loads):
    """Every delay arc in its first state at the smallest slew, at the lightest and the heaviest load."""
    return [render(bench, header, spec, arc, arc.side_states[0], slew, load, sample.PROBE_SETTLE)
            for arc in spec.arcs for load in loads]


# SAMPLE PLAN
@dataclass
class CellPlan:
    library: str
    corner: str
    base: str
    header: object
    spec: object
    bench: object
    axes: dict

    def __len__(self):
        runs = sum(len(arc.side_states) * (len(point_set(self.axes, plan.LATTICE[arc.timing_type])) + 1)
                   for arc in self.spec.arcs)
        pins = sum(len(self.spec.pin_states(pin)) for pin in self.spec.inputs)
        return runs + pins * len(self.pin_slews()) + len(self.spec.leakage_states())

    def probe_loads(self):
        loads = self.axes["delay"][1]
        return loads[0], loads[-1]

    def probes(self):
        return drive_probes(self.bench, self.header, self.spec, self.axes["delay"][0][0], self.probe_loads())

    def pin_slews(self):
        """Energy slews of the pin samples, with their purposes."""
        slews = self.axes["energy"][0]
        wanted = {}
        for index in plan.pin_fit_points(len(slews)):
            wanted.setdefault(slews[index], set()).add("energy_fit")
        for index in plan.pin_check_points(len(slews)):
            wanted.setdefault(slews[index], set()).add("energy_check")
        for i, _ in plan.energy_check_points(len(slews), len(self.axes["energy"][1])):
            wanted.setdefault(slews[i], set()).add("arc_check")
        if self.spec.sequential is not None:
            # a combinational cell's capacitance comes from its arc samples
            wanted.setdefault(capacitance_point(self.axes)[0], set()).add("capacitance")
        return wanted

    def build(self, probe_figures):
        drive = sample.probe_drive(self.probe_loads(), probe_figures)
        bench, header, spec = self.bench, self.header, self.spec
        planned = []
        for number, arc in enumerate(spec.arcs):
            points = point_set(self.axes, plan.LATTICE[arc.timing_type])
            if spec.sequential is None:
                points.setdefault(capacitance_point(self.axes), set()).add("capacitance")
            for state, side in enumerate(arc.side_states):
                for (slew, load), purposes in sorted(points.items()):
                    one = render(bench, header, spec, arc, side, slew, load, drive.settle(load))
                    planned.append((("arc", number, state, slew, load, tuple(sorted(purposes))), one))
        smallest = self.axes["delay"][1][0]
        # every input with states that leave the outputs still, which an inverter's input has none of
        for pin in spec.inputs:
            for state, side in enumerate(spec.pin_states(pin)):
                for slew, purposes in sorted(self.pin_slews().items()):
                    one = sample.pin_sample(bench, header, spec, pin, side, slew, smallest, drive.settle(smallest))
                    planned.append((("pin", pin, state, slew, tuple(sorted(purposes))), one))
        for when, levels, stored in spec.leakage_states():
            if stored is None:
                planned.append((("leakage", when), sample.leakage_sample(bench, header, levels, smallest)))
            else:
                one = sample.held_sample(bench, header, spec, levels, stored, smallest, drive.settle(smallest))
                planned.append((("held", when), one))
        return drive, planned

    def finish(self, found):
        """The operating points of every stored state, started from the voltages its held run ended at."""
        held = {role[1]: figures["nodes"] for role, figures in found if role[0] == "held"}
        if not held:
            return []
        states = [(when, levels, held[when]) for when, levels, stored in self.spec.leakage_states()]
        deck = sample.operating_points(self.bench, self.header, states, self.axes["delay"][1][0])
        return [(("leakage_points",), deck)]


@dataclass
class SweepPlan:
    """Arcs of one cell at chosen (arc, state, slew, load) points, with the cell's own drive probes."""

    cell: CellPlan
    items: list  # (arc number, state number, slew, load)

    def __len__(self):
        return len(self.items)

    def probes(self):
        return self.cell.probes()

    def build(self, probe_figures):
        drive = sample.probe_drive(self.cell.probe_loads(), probe_figures)
        job = self.cell
        planned = []
        for number, state, slew, load in self.items:
            arc = job.spec.arcs[number]
            one = render(job.bench, job.header, job.spec, arc, arc.side_states[state], slew, load, drive.settle(load))
            planned.append(((number, state, slew, load), one))
        return drive, planned


# CONSTRAINT JOBS
PARTS = (("setup", "setup_"), ("hold", "hold_"), ("recovery", "recovery_"), ("removal", "removal_"),
         ("pulse", "min_pulse_width"))


def constraint_part(timing_type):
    for part, prefix in PARTS:
        if timing_type.startswith(prefix):
            return part
    raise CharacteriseError(f"{timing_type} is not a constraint this characteriser bisects")


def session_part(timing_type, pin):
    """The session a constraint is bisected in: one per kind, and pulse widths one per pulsed pin."""
    part = constraint_part(timing_type)
    return f"{part}_{pin}" if part == "pulse" else part


def constraint_points(job, constraint, table, state, indices, history=bisect.BRIEF):
    """Points of one constraint table: (i, j) grid pairs, or positions on the pulse index of a pulse width."""
    if constraint.two_axis:
        related, constrained = job.axes["constraint"]
        return tuple(bisect.Point(constraint, table, state, related[i], constrained[j], history) for i, j in indices)
    transitions = job.axes["pulse"]
    return tuple(bisect.Point(constraint, table, state, transitions[i], transitions[i], history) for i in indices)


def constraint_histories(job, constraint, decisions=None):
    """Histories a constraint of the cell is bisected from: both, unless the history study dropped one, and for a
    latch the history after a clear as well."""
    decisions = histories.read() if decisions is None else decisions
    return histories.bisected(decisions, job.bench.library, job.base,
                              session_part(constraint.timing_type, constraint.pin), job.spec)


def constraint_jobs(job, design=None, pulse=None, forms=None, tag=None, decisions=None, only=None):
    """Bisection jobs of one cell, one session per kind of constraint and history.

    design gives the grid pairs of the two-axis tables and pulse the positions on the pulse index (by
    default every point of each, coarse to fine); tag goes in front of each job's part, so that other runs
    of the same cell get folders of their own. decisions are the history study's (by default the committed
    ones), and only takes one history in place of them, as the form study does. The held-long points of a kind
    run in a session of their own, which solves their held states once.
    """
    if "pulse" not in job.axes:
        return []
    design = two_axis_order(job) if design is None else design
    pulse = plan.pulse_order(job.axes["pulse"], job.axes["pulse_kit"]) if pulse is None else pulse
    forms = forms if forms is not None else {"two_axis": bisect.GRID, "pulse": bisect.NEIGHBOURS}
    decisions = histories.read() if decisions is None else decisions
    groups = {}
    for number, constraint in enumerate(bisect.constraints(job.spec)):
        kind = session_part(constraint.timing_type, constraint.pin)
        for history in (only,) if only else constraint_histories(job, constraint, decisions):
            part = kind if history == bisect.BRIEF else f"{kind}_{history}"
            for table, states in constraint.tables:
                for index, state in enumerate(states):
                    points = constraint_points(job, constraint, table, state,
                                               design if constraint.two_axis else pulse, history)
                    if points:
                        groups.setdefault(part, []).append(((number, table, index, history), points))
    return [bisect.Job(job.bench, job.header, job.spec, job.axes["delay"][1][0], tuple(tables),
                       f"{tag}_{part}" if tag else part, forms)
            for part, tables in groups.items()]


def two_axis_order(job):
    return plan.constraint_order(*job.axes["constraint"], *job.axes["constraint_kit"])


def constraint_traces(runs):
    """Traces of every bisected point, keyed by (constraint number, table, state number)."""
    found = {}
    for run in runs:
        for key, traces in run["traces"].items():
            found.setdefault(key, []).extend(traces)
    return found


def constraint_timings(job, traces, record, decisions=None, only=None):
    """Constraint timing groups, per constrained pin, from the bisected two-axis tables and pulse widths; the
    largest state and history is written."""
    related, constrained = job.axes["constraint"]
    decisions = histories.read() if decisions is None else decisions
    timings = {}
    for number, constraint in enumerate(bisect.constraints(job.spec)):
        tables = {}
        bisected = (only,) if only else constraint_histories(job, constraint, decisions)
        for table, states in constraint.tables:
            per_state = []
            for (index, state), history in ((one, history) for one in enumerate(states) for history in bisected):
                found = traces.get((number, table, index, history))
                if not found:
                    raise CharacteriseError(f"{job.bench.cell}: {constraint.name} {table} was not bisected "
                                            f"{bisect.HISTORY_WORDS[history]}")
                x = [trace.point.related_slew for trace in found]
                values = [trace.value for trace in found]
                entry = {"timing_type": constraint.timing_type, "pin": constraint.pin,
                         "related_pin": constraint.related_pin, "table": table, "side_state": dict(state),
                         "history": history, "points": [trace.record() for trace in found]}
                record.append(entry)
                if constraint.two_axis:
                    y = [trace.point.constrained_slew for trace in found]
                    per_state.append(two_axis_values(job, x, y, values, constraint, table))
                else:
                    per_state.append(pulse_widths(job, x, values, constraint, table))
                entry["form"] = "bisected"
            values = np.max(np.array(per_state), axis=0)
            if constraint.two_axis:
                tables[table] = _table(values, related, constrained)
            else:
                tables[table] = _table(values, job.axes["pulse"])
        timing = liberty.Timing(constraint.related_pin, constraint.timing_type, None, tables)
        timings.setdefault(constraint.pin, []).append(timing)
    return timings


def two_axis_values(job, related_slews, constrained_slews, values, constraint, table):
    """A two-axis table's values on its index: every point bisected once."""
    related, constrained = job.axes["constraint"]
    by_point = dict(zip(zip(related_slews, constrained_slews), values))
    wanted = {(x, y) for x in related for y in constrained}
    if len(by_point) != len(values) or set(by_point) != wanted:
        raise CharacteriseError(f"{job.bench.cell}: {constraint.name} {table} was bisected at {len(by_point)} "
                                f"distinct points, not at the {len(wanted)} of its index")
    return np.array([[by_point[x, y] for y in constrained] for x in related])


def pulse_widths(job, transitions, values, constraint, table):
    """A pulse-width table's values in index order: every point of the pulse index bisected once."""
    by_transition = dict(zip(transitions, values))
    index = job.axes["pulse"]
    if len(by_transition) != len(transitions) or sorted(by_transition) != sorted(index):
        raise CharacteriseError(f"{job.bench.cell}: {constraint.name} {table} was bisected at "
                                f"{len(by_transition)} distinct transitions, not at the {len(index)} of its index")
    return np.array([by_transition[transition] for transition in index])


def point_set(axes, levels=5):
    """Every (slew, load) that the delay and energy designs simulate, with its purpose."""
    wanted = {}
    slews, loads = axes["delay"]
    for i, j in plan.fit_points(len(slews), len(loads), levels):
        wanted.setdefault((slews[i], loads[j]), set()).add("delay_fit")
    for i, j in plan.check_points(len(slews), len(loads)):
        wanted.setdefault((slews[i], loads[j]), set()).add("delay_check")
    # Energy is fitted on every kit point but its check points. The 7 by 7 delay lattice holds them all on the
    # default grid; a 5 by 5 arc pays 36 runs more, because the 9-point design missed 2 fJ between its points.
    slews, loads = axes["energy"]
    for i, j in plan.energy_fit_points(len(slews), len(loads), dense=True):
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
    axes = grids(library, corner, base, grid_spec, constraints=spec.sequential is not None)
    return CellPlan(library, corner, base, header, spec, test_bench, axes)


# FITS AND TABLES
def arc_records(run):
    """Measured figures of each arc and side state, keyed by (slew, load)."""
    records = {}
    for role, figures in zip(run["roles"], run["figures"]):
        if role[0] != "arc":
            continue
        _, number, state, slew, load, purposes = role
        if any(edge.get("never") for edge in figures):
            raise CharacteriseError(f"arc {number} in side state {state} at {slew:.4g} s and {load:.4g} F: an "
                                    "output edge that the arc must make never came")
        records.setdefault((number, state), {})[(slew, load)] = (set(purposes), sample.edge_figures(figures))
    return records


def pin_records(run):
    """Mean over the pin's states of each input edge's energy and charge, keyed by pin and slew."""
    found = {}
    for role, figures in zip(run["roles"], run["figures"]):
        if role[0] != "pin":
            continue
        _, pin, _, slew, purposes = role
        entry = found.setdefault(pin, {}).setdefault(slew, (set(purposes), []))
        entry[1].append(sample.edge_figures(figures))
    return {pin: {slew: (purposes, {name: float(np.mean([one[name] for one in states])) for name in states[0]})
                  for slew, (purposes, states) in by_slew.items()}
            for pin, by_slew in found.items()}


def _fit_table(records, purpose, quantity, fitter):
    chosen = [(slew, load, named[quantity]) for (slew, load), (purposes, named) in records.items()
              if purpose in purposes]
    if not chosen:
        raise CharacteriseError(f"no {purpose} samples for {quantity}")
    slews, loads, values = (np.array(column) for column in zip(*chosen))
    return fitter(slews, loads, values)


def arc_edges(records):
    """Output edges that an arc's samples measured."""
    first = next(iter(records.values()))[1]
    return [edge for edge in EDGES if f"cell_{edge}" in first]


def fit_arc(job, records, pin_energy=None, input_edges=None):
    """Delay, transition and energy fits of one side state, per output edge.

    With pin_energy (the related pin's mean energy per input edge, keyed by slew)
    the energy is fitted net of the pin's own energy of the same edge and slew,
    which is how the table is written.
    """
    fits = {}
    for edge in arc_edges(records):
        for table in (f"cell_{edge}", f"{edge}_transition"):
            fits[table] = _fit_table(records, "delay_fit", table,
                                     lambda s, c, v, name=table: delay_fit(name, s, c, v, job.header))
        net = records
        if pin_energy is not None:
            net = {}
            # only slews with pin samples serve, which on the dense lattice leaves out some kit levels
            for (slew, load), (purposes, named) in records.items():
                if "energy_fit" in purposes and slew in pin_energy:
                    named = {**named, f"{edge}_energy": named[f"{edge}_energy"]
                             - pin_energy[slew][f"{input_edges[edge]}_energy"]}
                    net[(slew, load)] = (purposes, named)
        fits[f"{edge}_energy"] = _fit_table(net, "energy_fit", f"{edge}_energy", fit.fit_energy)
    return fits


def delay_fit(table, slews, loads, values, header, basis=fit.ADOPTED):
    """The basis fit of a delay or transition table, with its residuals at the samples added back where they fill
    a lattice (every 7 by 7 design). The 5 by 5 design leaves out two check points and keeps the basis fit."""
    base = fit.fit_table(table, slews, loads, values, header, basis)
    if fit.is_lattice(list(slews), list(loads)):
        return fit.on_lattice(base, slews, loads, values)
    return base


def fit_pin(by_slew):
    """Energy fit per input edge of a pin, on the mean over its states."""
    fits = {}
    for edge in EDGES:
        chosen = [(slew, named[f"{edge}_energy"]) for slew, (purposes, named) in by_slew.items()
                  if "energy_fit" in purposes]
        if not chosen:
            raise CharacteriseError(f"no energy_fit samples for the {edge} edge of a pin")
        slews, values = (np.array(column) for column in zip(*chosen))
        fits[edge] = fit.fit_pin_energy(slews, values)
    return fits


MARGIN = 0.25  # share of the delay bound within which a side state counts as the slowest


def preferred_states(state_records, edge):
    """Order of the records of states that make an edge, most often the slowest at the delay samples first, ties
    in the given order. A state counts at a sample point where its simulated delay is the largest, the first of
    equal ones."""
    points = set.intersection(*({point for point, (purposes, _) in records.items() if "delay_fit" in purposes}
                                for records in state_records)) if state_records else set()
    if not points:
        raise CharacteriseError(f"no delay sample of the {edge} edge is shared by its side states")
    counts = [0] * len(state_records)
    for point in points:
        counts[int(np.argmax([records[point][1][f"cell_{edge}"] for records in state_records]))] += 1
    return sorted(range(len(state_records)), key=lambda number: (-counts[number], number))


def written_state_tables(state_fits, state_records, slews, loads):
    """Delay and transition tables of an arc with one or more side states, and the state written at each point.

    At each grid point the written state is the first in the preferred order (preferred_states) whose fitted
    delay lies within MARGIN of the bound (5% or 2 ps) of the largest fitted delay there, and both its delay and
    its transition are written. States whose delays differ by less than the fit's own error therefore do not
    trade places along the table, while one that is clearly slower is still written.
    Returns (tables, {edge: array of state numbers, by slew and load}).
    """
    grid_slews, grid_loads = np.meshgrid(np.array(slews), np.array(loads), indexing="ij")
    tables, written = {}, {}
    for edge in EDGES:
        # an edge that only some states make (a release through an open latch) is theirs alone
        making = [number for number, fits in enumerate(state_fits) if f"cell_{edge}" in fits]
        if not making:
            continue
        order = [making[place] for place in preferred_states([state_records[number] for number in making], edge)]
        delays = np.array([state_fits[number][f"cell_{edge}"](grid_slews, grid_loads) for number in order])
        transitions = np.array([state_fits[number][f"{edge}_transition"](grid_slews, grid_loads)
                                for number in order])
        top = delays.max(axis=0)
        within = delays >= top - MARGIN * np.maximum(fit.RELATIVE * np.abs(top), fit.DELAY_FLOOR)
        first = np.argmax(within, axis=0)  # the top state is always within, so some entry is true
        tables[f"cell_{edge}"] = np.take_along_axis(delays, first[None], axis=0)[0]
        tables[f"{edge}_transition"] = np.take_along_axis(transitions, first[None], axis=0)[0]
        written[edge] = np.array(order)[first]
    return tables, written


def arc_index(state_fits, state_records, slews, loads):
    """The delay index of one timing group: the grid's, with the log midpoints that plan.refine_index inserts
    where the written tables, read between index points, miss the fits. Returns the slews, the loads and the
    worst share of the delay bound left between points."""
    def evaluate(points_1, points_2):
        return written_state_tables(state_fits, state_records, points_1, points_2)[0]
    try:
        return plan.refine_index(list(slews), list(loads), evaluate, fit.error_ratio)
    except plan.PlanError as error:
        raise CharacteriseError(f"index between points: {error}") from None


def energy_tables(state_fits, slews, loads):
    """Energy of the arc, the mean over the side states that make each edge."""
    grid_slews, grid_loads = np.meshgrid(np.array(slews), np.array(loads), indexing="ij")
    return {edge: np.mean([fits[f"{edge}_energy"](grid_slews, grid_loads) for fits in state_fits
                           if f"{edge}_energy" in fits], axis=0)
            for edge in EDGES if any(f"{edge}_energy" in fits for fits in state_fits)}


def _table(values, slews, loads=None):
    if loads is None:
        return liberty.Table(list(slews), [float(value) for value in values])
    return liberty.Table(list(slews), [list(map(float, row)) for row in values], list(loads))


def _fit_record(one):
    name = getattr(one, "basis", None) or getattr(one, "form", None) or "pin_log"
    return {"basis": name, **one.parameters}


@dataclass
class CellResult:
    cell: object  # liberty.Cell
    record: dict  # fit parameters and sample counts, for the datasheet


def build_cell(job, run, constraint_runs=()):
    header, spec = job.header, job.spec
    vdd = sample.vdd(header)
    records = arc_records(run)
    pins_measured = pin_records(run)
    delay_slews, delay_loads = job.axes["delay"]
    energy_slews, energy_loads = job.axes["energy"]
    cap_point = capacitance_point(job.axes)
    pins = {name: liberty.Pin(name, pin.direction, function=pin.function, clock=pin.clock)
            for name, pin in spec.pins.items()}
    record = {"library": job.bench.library, "corner": job.corner, "cell": job.bench.cell, "arcs": [],
              "samples": len(run["figures"]) + len(run["probes"]), "drive": run["context"].record(), "pins": {},
              "written": [], "index": []}

    # input pin energy
    pin_fits = {}
    for name, by_slew in sorted(pins_measured.items()):
        pin_fits[name] = fit_pin(by_slew)
        pins[name].internal_power.append(liberty.InternalPower(
            rise_power=_table(pin_fits[name]["rise"](energy_slews), energy_slews),
            fall_power=_table(pin_fits[name]["fall"](energy_slews), energy_slews)))
        record["pins"][name] = {edge: _fit_record(one) for edge, one in pin_fits[name].items()}

    # arcs
    charges = {}
    for number, arc in enumerate(spec.arcs):
        input_edges = spec.input_edges(arc)
        pin_energy = None
        if input_edges is not None:
            pin_energy = {slew: named for slew, (_, named) in pins_measured[arc.related_pin].items()}
        state_fits = [fit_arc(job, records[(number, state)], pin_energy, input_edges)
                      for state in range(len(arc.side_states))]
        state_records = [records[(number, state)] for state in range(len(arc.side_states))]
        arc_slews, arc_loads, left = arc_index(state_fits, state_records, delay_slews, delay_loads)
        tables, written = written_state_tables(state_fits, state_records, arc_slews, arc_loads)
        record["index"].append({"related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
                                "inserted_slews": [float(value) for value in arc_slews if value not in delay_slews],
                                "inserted_loads": [float(value) for value in arc_loads if value not in delay_loads],
                                "between_share": left})
        if len(arc.side_states) > 1:
            record["written"] += [{"related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
                                   "edge": edge, "slews": list(map(float, arc_slews)),
                                   "loads": list(map(float, arc_loads)), "states": states.tolist()}
                                  for edge, states in written.items()]
        timing = liberty.Timing(arc.related_pin, arc.timing_type, arc.timing_sense,
                                {name: _table(values, arc_slews, arc_loads) for name, values in tables.items()})
        pins[arc.pin].timings.append(timing)
        energies = energy_tables(state_fits, energy_slews, energy_loads)
        pins[arc.pin].internal_power.append(liberty.InternalPower(
            related_pin=arc.related_pin,
            **{f"{edge}_power": _table(values, energy_slews, energy_loads) for edge, values in energies.items()}))
        for state, fits in enumerate(state_fits):
            side = arc.side_states[state]
            if arc.timing_type in ("rising_edge", "falling_edge"):
                side = {"rise": dict(side[0]), "fall": dict(side[1])}
            else:
                side = dict(side)
            entry = {
                "related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
                "timing_sense": arc.timing_sense, "side_state": side,
                "fits": {name: _fit_record(one) for name, one in fits.items()},
            }
            if arc.timing_type in ("clear", "preset") and spec.releases(arc.related_pin, side):
                entry["releases"] = True
            record["arcs"].append(entry)
        if spec.sequential is None:
            for state in range(len(arc.side_states)):
                _, named = records[(number, state)][cap_point]
                charges.setdefault(arc.related_pin, []).append((named["rise_input_charge"],
                                                                named["fall_input_charge"]))
    if spec.sequential is not None:
        for name, by_slew in pins_measured.items():
            _, named = by_slew[cap_point[0]]
            charges[name] = [(named["rise_input_charge"], named["fall_input_charge"])]

    # pin capacitance from charge over swing
    for name in spec.inputs:
        if name not in charges:
            raise CharacteriseError(f"{job.bench.cell}: no sample gives the capacitance of {name}")
        rise = float(np.mean([abs(rise) for rise, _ in charges[name]])) / vdd
        fall = float(np.mean([abs(fall) for _, fall in charges[name]])) / vdd
        pin = pins[name]
        pin.rise_capacitance, pin.fall_capacitance, pin.capacitance = rise, fall, (rise + fall) / 2
        pin.max_transition = delay_slews[-1]

    # output limits
    for name in spec.outputs:
        pins[name].max_transition = delay_slews[-1]
        try:
            pins[name].max_capacitance = limits.max_capacitance(pins[name], pins, header)
        except limits.LimitError as error:
            raise CharacteriseError(f"{job.bench.cell}: {error}") from None

    # leakage per state
    leakage = [liberty.Leakage(figures["power"], role[1])
               for role, figures in zip(run["roles"], run["figures"]) if role[0] == "leakage"]
    for role, figures in zip(run["roles"], run["figures"]):
        if role[0] == "leakage_points":
            leakage += [liberty.Leakage(state["power"], state["when"]) for state in figures]
    if not leakage:
        raise CharacteriseError(f"{job.bench.cell}: no leakage state was simulated")
    record["leakage"] = {item.when: item.value for item in leakage}
    record["capacitance"] = {name: {"rise": pins[name].rise_capacitance, "fall": pins[name].fall_capacitance}
                             for name in spec.inputs}
    # constraints
    if constraint_runs:
        record["constraints"] = []
        for name, timings in constraint_timings(job, constraint_traces(constraint_runs), record["constraints"]).items():
            pins[name].timings.extend(timings)

    sequential = None
    if spec.sequential is not None:
        sequential = liberty.Sequential(spec.sequential.kind, spec.sequential.names, spec.sequential.attributes)
    cell = liberty.Cell(job.bench.cell, kit.cell_area(job.library, job.base), list(pins.values()), leakage,
                        float(np.mean([item.value for item in leakage])), sequential)
    return CellResult(cell, record)


# OUTPUT
def cell_folder(build, library, corner):
    return Path(build) / "cells" / kit.library_name(library) / corner


def write_cell(job, result, build, generator):
    folder = cell_folder(build, job.library, job.corner)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{job.base}.lib"
    leftout.apply(result)
    path.write_text(liberty.write_library(job.header, [result.cell], generator=generator))
    liberty.check_size(path)
    (folder / f"{job.base}.json").write_text(json.dumps(result.record, indent=1, sort_keys=True) + "\n")
    netlists = netlist_folder(build, job.library)
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / f"{job.base}.sp").write_text(f"* {job.bench.cell} as shelfchar simulates it\n{job.bench.subckt}")
    return path


def netlist_folder(build, library):
    """Where the simulated subcircuit of each cell is written, for signoff to run the same circuit."""
    return Path(build) / "netlists" / kit.library_name(library)


def characterise(cells, corner, grid_spec, workers, build, generator):
    """cells: (library, base) pairs."""
    jobs = [plan_cell(library, corner, base, grid_spec) for library, base in cells]
    work = [(job.bench, job) for job in jobs]
    owners = []
    for number, job in enumerate(jobs):
        for part in constraint_jobs(job):
            work.append((job.bench, part))
            owners.append(number)
    done = runner.run_jobs(work, workers=workers, root=build)
    runs, extra = done[:len(jobs)], done[len(jobs):]
    constraint_runs = [[one for owner, one in zip(owners, extra) if owner == number] for number in range(len(jobs))]

    # the fits take seconds a table, so the cells are fitted side by side
    context = multiprocessing.get_context("spawn")
    with context.Pool(max(1, min(workers or 1, len(jobs)))) as pool:
        results = pool.starmap(build_cell, zip(jobs, runs, constraint_runs))
    return [write_cell(job, result, build, generator) for job, result in zip(jobs, results)]
