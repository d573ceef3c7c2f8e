import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as cell_specs
from . import characterise, datasheet, kit, liberty, pending, plan, runner, sample
from . import deck as decks
from .session import ERROR_PATTERNS, INIT_COMMANDS

STEP_RAMP = 1e-12  # seconds, sharpest input edge of the step runs
# R and C_int of hd dfrtp_1 and a21oi_2 move by less than 0.1% between 1000 and 10 000 steps a window
STEP_POINTS = 1000  # largest time steps per settle window of a step run
STEP_LEAST = 0.1e-12  # seconds, least largest time step
STEP_BUDGET = decks.STEP_COUNT_LIMIT // 2  # largest time steps of one step run, at most
# A node between two off devices relaxes by subthreshold conduction with a time constant near C nVt / I,
# tens of microseconds at 1 pA, so states are held for a millisecond. In hd dfrtp_1 (CLK&!D&RESET_B&Q) the
# supply power is 178 pW at 200 ns, 44 pW at 1 us and 16 pW at 100 us.
LEAKAGE_HOLD = 1e-3  # seconds each state is held
LEAKAGE_WINDOW = 0.1  # share of the hold that is averaged
LEAKAGE_DRIFT = 0.02  # most the mean may differ from that of the window before it
LEAKAGE_RAMP = 100e-12
# Leakage currents sit near 1 pA, the default abstol, so abstol is set a thousand times lower
LEAKAGE_OPTIONS = (("gmin", 1e-15), ("reltol", 1e-3), ("abstol", 1e-15))
SWITCHED_SHARE = 0.5  # of the supply, the least an output must move over an edge window
HELD_SHARE = 0.1  # of the supply, the most an output may sit away from its level at the end of a hold
PROCESSES = os.cpu_count() or 1  # ngspice runs at once


@dataclasses.dataclass(frozen=True)
class Tolerance:
    relative: float  # share of the second value
    floor: float = 0.0  # least bound, in the figure's unit


TOLERANCES = {
    "r_eq": Tolerance(0.20),
    "c_int": Tolerance(0.30),
    "energy": Tolerance(0.10, 2e-15),
    "leakage": Tolerance(0.10),
}

METHODS = {
    "r_eq": "two step-input runs (1 ps ramp) at the two largest kit loads C1 and C2 give "
            "R = (t(C2) - t(C1)) / (ln 2 (C2 - C1)), with both delays measured by ngspice. Every side state of a "
            "combinational arc is run, but only the first side state of a clock-to-output, clear or preset arc, "
            "to keep the run time down. Each window lasts the settle time of the record's drive probes at its "
            "load. Compared with R_eq of the cell_rise or cell_fall fit.",
    "c_int": "an unloaded step-input run gives C_int = t(0) / (ln 2 R), with R from the step pair. On a "
             "clock-to-output or clear arc t(0) also holds the internal stages ahead of the output driver, as "
             "in the fit. Compared with C_int of the same fit.",
    "energy": "the characterisation deck of every side state at the middle point of the energy table, run again "
              "in ngspice batch mode. ngspice integrates the VPWR and VPB supply charge over each edge window "
              "(meas integ), and on a rising output C VDD (v_end - v_start) is taken off, with the output read "
              "at both ends of the window (meas find at). The mean over the side states is compared with the "
              "written rise_power or fall_power value. On an arc whose related pin has energy of its own the pin's "
              "written energy of the same input edge and slew is added first, so the sum is checked against edges "
              "that switch the output. Each input with energy of its own is checked at the middle slew of its own "
              "table against the mean of its pin samples, whose edges leave every output still.",
    "leakage": "a transient that walks through every leakage state and holds each for 1 ms, with the supply "
               "current averaged by ngspice over the last 100 us (gmin 1e-15 S, abstol 1e-15 A). A flip-flop "
               "state is entered by clocking its stored value in with one active clock edge before its input "
               "levels are set. The hold is long because a node between two off devices relaxes for tens of "
               "microseconds, and a state whose mean still moves by more than 2% from the 100 us before is "
               "refused. Compared with the written leakage_power value of the state.",
}


PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


class CrosscheckError(Exception):
    pass


KNOWN_ERRORS = (CrosscheckError, datasheet.DatasheetError, kit.KitError, cell_specs.CellError, decks.DeckError,
                liberty.LibertyError)


# COMPARISON
def compare(figure, where, characterised, second, tolerance):
    """One check: the characterised value against the second one, bound max(relative |second|, floor)."""
    for name, value in (("characterised", characterised), ("second", second)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrosscheckError(f"{figure} {where}: {name} value {value!r} is not a finite number")
    if not (tolerance.relative >= 0 and tolerance.floor >= 0 and (tolerance.relative > 0 or tolerance.floor > 0)):
        raise CrosscheckError(f"{figure}: tolerance {tolerance} allows nothing")
    bound = max(tolerance.relative * abs(second), tolerance.floor)
    difference = characterised - second
    return {"figure": figure, "where": where, "characterised": float(characterised), "second": float(second),
            "difference": float(difference), "tolerance": float(bound), "relative": tolerance.relative,
            "floor": tolerance.floor, "passed": bool(abs(difference) <= bound)}


# STEP LAW
def step_resistance(delays, loads, factor):
    """R of a step pair: the delay slope over the load, over the step law factor."""
    (first, second), (low, high) = delays, loads
    if not high > low:
        raise CrosscheckError(f"step pair loads must rise, got {low} and {high}")
    resistance = (second - first) / (factor * (high - low))
    if not (math.isfinite(resistance) and resistance > 0):
        raise CrosscheckError(f"step pair gives R = {resistance} ohm from delays {first} and {second} s")
    return resistance


def step_capacitance(unloaded, resistance, factor):
    """C_int from the unloaded step delay and the step pair's R."""
    if not (math.isfinite(unloaded) and unloaded > 0):
        raise CrosscheckError(f"unloaded step delay {unloaded} s is not positive")
    return unloaded / (factor * resistance)


def edge_energy(charges, volts, load, vdd, moved, rising):
    """Energy of one edge from the charge of each supply, in the ngspice sign, less the load's share.

    ngspice gives a source that delivers current a negative branch current. moved is the output's
    v_end - v_start over the window.
    """
    energy = sum(-volts[name] * charge for name, charge in charges.items())
    if rising:
        energy -= load * vdd * moved
    return energy


def state_power(currents, volts):
    return sum(-volts[name] * current for name, current in currents.items())


# NGSPICE BATCH
RESULT = re.compile(r"^(\w+)\s+=\s+(\S+)")


def parse_results(text, names):
    """Values of the named measurements in ngspice output; each must appear exactly once as a number."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise CrosscheckError(f"measurement {name} appears twice")
            try:
                found[name] = float(match[2])
            except ValueError:
                raise CrosscheckError(f"measurement {name} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CrosscheckError(f"ngspice gave no value for {', '.join(missing)}")
    return found


def run_deck(folder, lines, names):
    """Run one deck with ngspice -b in folder and return the named measurements."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT_COMMANDS) + "\n")
    path = folder / "deck.sp"
    path.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise CrosscheckError(f"ngspice did not start: {error}") from None
    (folder / "ngspice.log").write_text(done.stdout + "\n" + done.stderr)
    errors = [line for line in done.stderr.splitlines() if ERROR_PATTERNS.search(line)]
    if done.returncode != 0 or errors:
        detail = " | ".join(errors[:5] or done.stderr.splitlines()[-5:])
        raise CrosscheckError(f"ngspice -b {path} failed (status {done.returncode}): {detail}")
    try:
        return parse_results(done.stdout, names)
    except CrosscheckError as error:
        raise CrosscheckError(f"{path}: {error}") from None


def _control(lines):
    return "\n".join([".control", *lines, "quit", ".endc"])


def _crossing(vector, level, direction, after):
    return f"{vector} val={decks.number(level)} {direction}=1 td={decks.number(after)}"


def _delay_meas(name, request, edge):
    vdd, thresholds = request["vdd"], request["thresholds"]
    level_in = vdd * thresholds[f"input_threshold_pct_{edge['input']}"] / 100
    level_out = vdd * thresholds[f"output_threshold_pct_{edge['output']}"] / 100
    trigger = _crossing(f"v({request['pin'].lower()})", level_in, edge["input"], edge["start"])
    target = _crossing(f"v({request['output'].lower()})", level_out, edge["output"], edge["start"])
    return f"meas tran {name} trig {trigger} targ {target}"


# CELL SET-UP
@dataclasses.dataclass
class CellSetup:
    library: str
    corner: str
    base: str
    build: Path
    header: object
    spec: object
    bench: object
    record: dict
    record_path: Path
    liberty_path: Path
    drive: object  # sample.Drive of the record


def set_up(library, corner, base, build):
    build = Path(build)
    header = kit.read_header(library, corner)
    spec = cell_specs.read_cell(base)
    path = datasheet.record_path(build, library, corner, base)
    try:
        record = datasheet.read_record(path, datasheet.output_shares(header))
        drive = datasheet.read_drive(record, str(path))
    except datasheet.DatasheetError as error:
        raise CrosscheckError(str(error)) from None
    liberty_path = characterise.cell_folder(build, library, corner) / f"{base}.lib"
    if not liberty_path.is_file():
        raise CrosscheckError(f"no Liberty file {liberty_path}")
    for arc in spec.arcs:
        if arc.timing_type == "combinational" and arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise CrosscheckError(f"{base}: arc {arc.related_pin} to {arc.pin} is {arc.timing_sense}, "
                                  "which the step runs cannot drive")
    return CellSetup(library, corner, base, build, header, spec, sample.bench(library, corner, spec, header),
                     record, path, liberty_path, drive)


def is_edge_arc(arc):
    return arc.timing_type in datasheet.EDGE_ARCS


def record_side(arc, state):
    """A side state as the record writes it."""
    if is_edge_arc(arc):
        return {"rise": dict(state[0]), "fall": dict(state[1])}
    return dict(state)


def record_fits(setup, arc, state):
    """Fits of an arc in one side state, from the record entry that matches the cell description in full."""
    wanted = (arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, record_side(arc, state))
    for entry in setup.record["arcs"]:
        found = (entry["related_pin"], entry["pin"], entry["timing_type"], entry["timing_sense"], entry["side_state"])
        if found == wanted:
            return entry["fits"]
    raise CrosscheckError(f"{setup.record_path}: no fits for {arc.timing_sense} {arc.timing_type} arc "
                          f"{arc.related_pin} to {arc.pin} {record_side(arc, state)}")


def record_fit(setup, arc, state, table):
    fits = record_fits(setup, arc, state)
    if table not in fits:
        raise CrosscheckError(f"{setup.record_path}: arc {arc.related_pin} to {arc.pin} {record_side(arc, state)} "
                              f"has no {table} fit, but its samples make that edge")
    return fits[table]


def step_states(arc):
    """Side states that the step runs check: every one of a combinational arc, the first of any other."""
    return arc.side_states if arc.timing_type == "combinational" else arc.side_states[:1]


def arc_where(arc, state, edge):
    kind = "" if arc.timing_type == "combinational" else f" {arc.timing_type}"
    if is_edge_arc(arc):
        state = state[0] if edge == "rise" else state[1]
    levels = "".join(f" {pin}={level}" for pin, level in state)
    return f"{arc.related_pin} to {arc.pin}{kind}{levels}, {edge}"


def characterised_sample(setup, one):
    """The sample as the characterisation last ran it: a window that its cache marks as too short is doubled."""
    return runner.cached_tries(setup.bench, one, setup.build / "cache")[0]


# R_EQ AND C_INT
def step_sample(setup, arc, state, load):
    """The arc's own sample with a 1 ps input ramp and a largest time step fine enough for it."""
    header = setup.header
    slew = STEP_RAMP * min(header.slew_fraction("rise"), header.slew_fraction("fall")) / header.slew_derate
    one = characterise.render(setup.bench, header, setup.spec, arc, state, slew, load, setup.drive.settle(load))
    parts = []
    for part in one.parts:
        stop = part.request["edges"][-1]["stop"]
        most = max(STEP_LEAST, part.settle / STEP_POINTS, stop / STEP_BUDGET)
        parts.append(dataclasses.replace(part, analysis=f"tran {decks.number(most / 10)} "
                                         f"{decks.number(stop + 2 * most)} 0 {decks.number(most)}"))
    return decks.chain(parts)


def sample_edges(one):
    """Measured edges of every run of a sample, in order."""
    return [edge for part in one.parts for edge in part.request["edges"]]


def step_loads(setup):
    _, loads = kit.kit_index(setup.library, setup.corner, setup.base)
    return (0.0, loads[-2], loads[-1])


def step_control(setup):
    """Runs of every checked arc state at no load and at the two largest kit loads, with their measurements.

    Returns the control lines, the measurement names and the first sample.
    """
    control, names, first = [], [], None
    for number, arc in enumerate(setup.spec.arcs):
        for state, side in enumerate(step_states(arc)):
            for position, load in enumerate(step_loads(setup)):
                one = step_sample(setup, arc, side, load)
                first = first or one
                edge_number = 0
                for part in one.parts:
                    control += setup.bench.commands(part)
                    for edge in part.request["edges"]:
                        name = f"d{number}_{state}_{position}_{edge_number}"
                        control.append(_delay_meas(name, part.request, edge))
                        names.append(name)
                        edge_number += 1
                    control.append("destroy all")
    return control, names, first


def step_deck(setup):
    control, names, first = step_control(setup)
    return setup.bench.lines(first, _control(control)), names


def step_figures(setup, number, state, values):
    """R and C_int of each output edge of an arc in one side state, with the delays used."""
    factor = {edge: -math.log(1 - share) for edge, share in datasheet.output_shares(setup.header).items()}
    loads = step_loads(setup)
    arc = setup.spec.arcs[number]
    edges = sample_edges(step_sample(setup, arc, arc.side_states[state], 0.0))
    figures = {}
    for edge_number, edge in enumerate(edge["output"] for edge in edges):
        names = [f"d{number}_{state}_{position}_{edge_number}" for position in range(len(loads))]
        missing = [name for name in names if name not in values]
        if missing:
            raise CrosscheckError(f"no step delay {', '.join(missing)}")
        delays = [values[name] for name in names]
        resistance = step_resistance(delays[1:], loads[1:], factor[edge])
        figures[edge] = {
            "r_eq": resistance, "c_int": step_capacitance(delays[0], resistance, factor[edge]),
            "step_delays": dict(zip(("unloaded", "c1", "c2"), delays)),
            "step_loads": dict(zip(("unloaded", "c1", "c2"), loads))}
    return figures


def step_checks(setup, number, state, values):
    arc = setup.spec.arcs[number]
    side = arc.side_states[state]
    record_fits(setup, arc, side)
    checks = []
    for edge, found in step_figures(setup, number, state, values).items():
        entry = record_fit(setup, arc, side, f"cell_{edge}")
        runs = {"step_delays": found["step_delays"], "step_loads": found["step_loads"]}
        for figure in ("r_eq", "c_int"):
            checks.append({**compare(figure, arc_where(arc, side, edge), entry[figure], found[figure],
                                     TOLERANCES[figure]), **runs,
                           "arc": {"related_pin": arc.related_pin, "timing_type": arc.timing_type, "edge": edge}})
    return checks


def listed_key(cell_name, check):
    """The pending row that would list a step-law check, or None for a figure no row can list."""
    arc = check.get("arc")
    if arc is None:
        return None
    return (f"{pending.CROSSCHECK_PREFIX}{cell_name}/{datasheet.NAMES[check['figure']]}/{arc['related_pin']}/"
            f"{arc['timing_type']}/{arc['edge']}")


def apply_listed(cell_name, checks, listed):
    """Mark the checks that signoff/pending lists. A listed check that misses does not fail the cell; a listed
    check that passes does, because its row is stale. Returns whether the cell passes."""
    keys = set()
    for check in checks:
        key = listed_key(cell_name, check)
        if key is None or key not in listed:
            continue
        keys.add(key)
        check["listed"] = listed[key]
        if check["passed"]:
            check["stale"] = True
    stale = [key for key in listed if key.startswith(f"{pending.CROSSCHECK_PREFIX}{cell_name}/") and key not in keys]
    if stale:
        raise CrosscheckError(f"{', '.join(stale)}: signoff/pending lists a check that this run did not make")
    return all((check["passed"] or "listed" in check) and not check.get("stale") for check in checks)


# WRITTEN ENERGY
def liberty_cell(setup):
    try:
        top = liberty.parse(setup.liberty_path.read_text())
        return top.group("cell", setup.bench.cell)
    except liberty.LibertyError as error:
        raise CrosscheckError(f"{setup.liberty_path}: {error}") from None


def _power_group(setup, pin, related):
    try:
        groups = [group for group in liberty_cell(setup).group("pin", pin).find("internal_power")
                  if group.attributes.get("related_pin") == related]
    except liberty.LibertyError as error:
        raise CrosscheckError(f"{setup.liberty_path}: {error}") from None
    label = f"related to {related}" if related else "without related_pin"
    if len(groups) != 1:
        raise CrosscheckError(f"{setup.liberty_path}: {len(groups)} internal_power groups of pin {pin} {label}, "
                              "expected one")
    return groups[0]


def _power_tables(setup, group, edges):
    found = {}
    for edge in edges:
        tables = group.find(f"{edge}_power")
        if len(tables) != 1:
            raise CrosscheckError(f"{setup.liberty_path}: internal_power of line {group.line} has "
                                  f"{len(tables)} {edge}_power tables, expected one")
        try:
            found[edge] = liberty.read_table(tables[0], setup.header)
        except liberty.LibertyError as error:
            raise CrosscheckError(f"{setup.liberty_path}: {error}") from None
    return found


def energy_tables(setup, arc, edges):
    """Written energy of the output edges an arc makes."""
    return _power_tables(setup, _power_group(setup, arc.pin, arc.related_pin), edges)


def pin_tables(setup, pin):
    """Written energy of an input pin's own edges, 1-D over its transition."""
    tables = _power_tables(setup, _power_group(setup, pin, None), ("rise", "fall"))
    if any(table.dimensions != 1 for table in tables.values()):
        raise CrosscheckError(f"{setup.liberty_path}: energy of input pin {pin} is not a table over its transition")
    return tables


def exact_index(written, candidates, name):
    """The simulated index value that a written (rounded) index value stands for."""
    best = min(candidates, key=lambda value: abs(value - written))
    if not math.isclose(best, written, rel_tol=1e-4):
        raise CrosscheckError(f"{name} {written:.6g} of the written table matches no simulated index value")
    return best


def energy_point(setup, tables):
    """Slew, load and written values at the middle of an arc's energy tables."""
    kit_slews, kit_loads = kit.kit_index(setup.library, setup.corner, setup.base)
    grid_slews, grid_loads = plan.delay_grid(kit_slews, kit_loads)
    first = next(iter(tables.values()))
    if first.dimensions != 2:
        raise CrosscheckError(f"{setup.liberty_path}: an arc's energy table has one index, expected two")
    row, column = len(first.index_1) // 2, len(first.index_2) // 2
    for table in tables.values():
        if list(table.index_1) != list(first.index_1) or list(table.index_2) != list(first.index_2):
            raise CrosscheckError(f"{setup.liberty_path}: rise_power and fall_power have different indices")
    slew = exact_index(first.index_1[row], set(kit_slews) | set(grid_slews), "slew")
    load = exact_index(first.index_2[column], set(kit_loads) | set(grid_loads), "load")
    return slew, load, {edge: float(table.values[row, column]) for edge, table in tables.items()}


def value_at(table, slew, where):
    """Value of a 1-D table at a slew that its index holds."""
    for position, written in enumerate(table.index_1):
        if math.isclose(written, slew, rel_tol=1e-4):
            return float(table.values[position])
    raise CrosscheckError(f"{where}: slew {slew:.6g} s is not in its index")


# SIMULATED ENERGY
def _energy_meas(control, prefix, request, start, stop, output=None):
    names = []
    for supply in request["supplies"]:
        name = f"q{prefix}_{supply.lower()}"
        control.append(f"meas tran {name} integ i(vsup_{supply.lower()}) from={decks.number(start)} "
                       f"to={decks.number(stop)}")
        names.append(name)
    if output is not None:
        for end, time in (("a", start), ("b", stop)):
            name = f"v{prefix}_{end}"
            control.append(f"meas tran {name} find v({output.lower()}) at={decks.number(time)}")
            names.append(name)
    return names


def energy_control(setup, points, pin_slew=None):
    """The characterisation samples of every arc and side state at its point, with their measurements.

    points holds (arc, slew, load) per arc. With pin_slew the pin samples of every input at that slew
    follow. Returns the control lines, the measurement names, the windows as (arc number or pin, prefix,
    edge, request) and the first sample.
    """
    runs = []
    for number, (arc, slew, load) in enumerate(points):
        for state, side in enumerate(arc.side_states):
            one = characterise.render(setup.bench, setup.header, setup.spec, arc, side, slew, load,
                                      setup.drive.settle(load))
            runs.append((number, f"{number}_{state}", one))
    if pin_slew is not None:
        _, kit_loads = kit.kit_index(setup.library, setup.corner, setup.base)
        load = kit_loads[0]
        for pin in setup.spec.inputs:
            for state, side in enumerate(setup.spec.pin_states(pin)):
                one = sample.pin_sample(setup.bench, setup.header, setup.spec, pin, side, pin_slew, load,
                                        setup.drive.settle(load))
                runs.append((pin, f"p{pin.lower()}_{state}", one))

    control, names, windows = [], [], []
    for owner, label, one in runs:
        one = characterised_sample(setup, one)
        edge_number = 0
        for part in one.parts:
            control += setup.bench.commands(part)
            request = part.request
            for edge in request["edges"]:
                prefix = f"{label}_{edge_number}"
                names += _energy_meas(control, prefix, request, edge["start"], edge["stop"], request.get("output"))
                windows.append((owner, prefix, edge, request))
                edge_number += 1
            control.append("destroy all")
    return control, names, windows, runs[0][2]


def arc_energies(values, windows, volts, number):
    """Energy per output edge of one arc, the mean over its side states as in the written table."""
    energies = {}
    for arc_number, prefix, edge, request in windows:
        if arc_number != number:
            continue
        rising = edge["output"] == "rise"
        moved = values[f"v{prefix}_b"] - values[f"v{prefix}_a"]
        if (moved if rising else -moved) < SWITCHED_SHARE * request["vdd"]:
            raise CrosscheckError(f"arc {number}: output {request['output']} moved {moved:.3g} V over the "
                                  f"{edge['output']} window from {edge['start']:.4g} s, so that edge did not switch it")
        charges = {name: values[f"q{prefix}_{name.lower()}"] for name in request["supplies"]}
        energies.setdefault(edge["output"], []).append(
            edge_energy(charges, volts, request["load"], request["vdd"], moved, rising))
    if not energies:
        raise CrosscheckError(f"arc {number}: no energy window")
    return {edge: sum(found) / len(found) for edge, found in energies.items()}


def pin_energies(values, windows, volts, pin):
    """Energy per input edge of a pin, the mean over its states as in the written table."""
    energies = {}
    for name, prefix, edge, request in windows:
        if name != pin:
            continue
        charges = {supply: values[f"q{prefix}_{supply.lower()}"] for supply in request["supplies"]}
        energies.setdefault(edge["input"], []).append(edge_energy(charges, volts, 0.0, request["vdd"], 0.0, False))
    if set(energies) != {"rise", "fall"}:
        raise CrosscheckError(f"pin {pin}: no energy window for one of its edges")
    return {edge: sum(found) / len(found) for edge, found in energies.items()}


# LEAKAGE
def leakage_sample(setup):
    """Inputs walk through every leakage state and hold each one.

    A flip-flop state is entered by one active clock edge that stores its value, after which its input
    levels are set. Each window is (when, start, stop, output levels).
    """
    spec, bench = setup.spec, setup.bench
    states = spec.leakage_states()
    entries = [leakage_entry(spec, stored) for _, _, stored in states]
    timeline = sample.Timeline(bench.inputs, sample.vdd(setup.header), {**states[0][1], **(entries[0] or {})})
    time, windows = sample.START, []
    for (when, levels, stored), entry in zip(states, entries):
        if entry is not None:
            clock, active = spec.sequential.clock
            timeline.set(entry, time, LEAKAGE_RAMP)
            time += LEAKAGE_RAMP + sample.QUIET
            timeline.move(clock, time, LEAKAGE_RAMP, 1 if active == "rise" else 0)
            time += LEAKAGE_RAMP + sample.QUIET
        timeline.set(levels, time, LEAKAGE_RAMP)
        time += LEAKAGE_RAMP + LEAKAGE_HOLD
        windows.append((when, time - LEAKAGE_WINDOW * LEAKAGE_HOLD, time, output_levels(spec, levels, stored)))
    _, kit_loads = kit.kit_index(setup.library, setup.corner, setup.base)
    analysis = f"tran {decks.number(LEAKAGE_RAMP / 10)} {decks.number(time)} 0 {decks.number(LEAKAGE_HOLD / 100)}"
    request = {"type": "crosscheck_leakage", "states": [when for when, _, _ in states]}
    one = decks.Sample("leakage walk", timeline.waveforms(), tuple((pin, kit_loads[0]) for pin in bench.outputs),
                       analysis, json.dumps(request, sort_keys=True), options=LEAKAGE_OPTIONS)
    return one, windows


def leakage_entry(spec, stored):
    """Levels that let one active clock edge store a value, or None for a cell without state."""
    if stored is None:
        return None
    clock, active = spec.sequential.clock
    return {**spec.loading(stored), **spec.inactive(), clock: 0 if active == "rise" else 1}


def output_levels(spec, levels, stored):
    if stored is None:
        return {name: cell_specs.Function(spec.pins[name].function)(levels) for name in spec.outputs}
    return {name: spec.sequential.state_value(spec.pins[name].function)(stored) for name in spec.outputs}


def leakage_control(setup):
    """The leakage walk with its measurements: control lines, names, windows, supplies and the sample."""
    one, windows = leakage_sample(setup)
    supplies = [name for name, volts in setup.bench.supplies if volts > 0]
    control, names = setup.bench.commands(one), []
    for number, (_, start, stop, levels) in enumerate(windows):
        earlier = start - (stop - start)
        for supply in supplies:
            for name, first, last in ((f"l{number}_{supply.lower()}", start, stop),
                                      (f"m{number}_{supply.lower()}", earlier, start)):
                control.append(f"meas tran {name} avg i(vsup_{supply.lower()}) from={decks.number(first)} "
                               f"to={decks.number(last)}")
                names.append(name)
        for output in levels:
            name = f"o{number}_{output.lower()}"
            control.append(f"meas tran {name} find v({output.lower()}) at={decks.number(stop)}")
            names.append(name)
    return control, names, windows, supplies, one


def held_levels(values, windows, vdd):
    """Refuse a walk in which an output does not sit at its level at the end of a hold."""
    for number, (when, _, stop, levels) in enumerate(windows):
        for output, level in levels.items():
            found = values[f"o{number}_{output.lower()}"]
            if abs(found - vdd * level) > HELD_SHARE * vdd:
                raise CrosscheckError(f"leakage walk: {output} sits at {found:.3g} V at {stop:.4g} s in state "
                                      f"{when}, not at its level {level}")


def held_power(values, number, supplies, volts, when):
    """Supply power over the last window of a hold, refused while it still drifts."""
    last = state_power({supply: values[f"l{number}_{supply.lower()}"] for supply in supplies}, volts)
    before = state_power({supply: values[f"m{number}_{supply.lower()}"] for supply in supplies}, volts)
    if abs(before - last) > LEAKAGE_DRIFT * abs(last):
        raise CrosscheckError(f"leakage walk: the supply power of state {when} still drifts at the end of its "
                              f"hold ({before:.4g} W, then {last:.4g} W)")
    return last


def written_leakage(setup):
    cell = liberty_cell(setup)
    found = {}
    for group in cell.find("leakage_power"):
        when = group.attributes.get("when")
        try:
            value = liberty.to_number(group.attribute("value"), f"{setup.liberty_path} leakage_power {when}")
        except liberty.LibertyError as error:
            raise CrosscheckError(str(error)) from None
        if when is None or when in found:
            raise CrosscheckError(f"{setup.liberty_path}: leakage_power without a state or twice for {when}")
        found[when] = value * setup.header.leakage_power_unit
    return found


# ONE CELL
def energy_checks(setup, points, written, values, windows, volts):
    """Arc energy at its point, checked with its related pin's own energy added where the pin has one."""
    checks = []
    for number, (arc, slew, load) in enumerate(points):
        second = arc_energies(values, windows, volts, number)
        if set(second) != set(written[number]):
            raise CrosscheckError(f"arc {arc.related_pin} to {arc.pin}: the samples make {sorted(second)} edges, "
                                  f"the written energy has {sorted(written[number])}")
        point = f"slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        edges = setup.spec.input_edges(arc)
        kind = "" if arc.timing_type == "combinational" else f" {arc.timing_type}"
        tables = pin_tables(setup, arc.related_pin) if edges else None
        for edge in ("rise", "fall"):
            if edge not in second:
                continue
            characterised, what = written[number][edge], f"{edge}_power"
            if edges:
                where = f"{setup.liberty_path} pin {arc.related_pin} {edges[edge]}_power"
                characterised += value_at(tables[edges[edge]], slew, where)
                what += f" plus {arc.related_pin} {edges[edge]}_power"
            checks.append(compare("energy", f"{arc.related_pin} to {arc.pin}{kind}, {what} at {point}",
                                  characterised, second[edge], TOLERANCES["energy"]))
    return checks


def pin_checks(setup, slew, values, windows, volts):
    """Each input's own energy at one slew, for every input with states that leave the outputs still."""
    checks = []
    for pin in (pin for pin in setup.spec.inputs if setup.spec.pin_states(pin)):
        second = pin_energies(values, windows, volts, pin)
        tables = pin_tables(setup, pin)
        for edge in ("rise", "fall"):
            written = value_at(tables[edge], slew, f"{setup.liberty_path} pin {pin} {edge}_power")
            checks.append(compare("energy", f"pin {pin}, {edge}_power at slew {slew * 1e9:.4g} ns", written,
                                  second[edge], TOLERANCES["energy"]))
    return checks


def output_edges(setup, arc):
    """Output edges that the samples of an arc make."""
    return [edge["output"] for edge in sample_edges(step_sample(setup, arc, arc.side_states[0], 0.0))]


@dataclasses.dataclass
class Prepared:
    """The deck of one cell, and what turns its measurements into checks."""

    setup: CellSetup
    folder: Path
    lines: list
    names: list
    points: list  # (arc, slew, load) of each arc's energy check
    written_energy: list  # written values at each point, per output edge
    pin_slew: float | None  # of the input pin energy checks, None where no input has energy of its own
    windows: list  # of the energy runs
    leakage_windows: list
    written_leakage: dict
    supplies: list  # with a voltage, in the leakage walk

    def finish(self, values):
        """Checks from the measurements of the deck."""
        setup, spec = self.setup, self.setup.spec
        volts = dict(setup.bench.supplies)
        checks = []
        for number, arc in enumerate(spec.arcs):
            for state in range(len(step_states(arc))):
                checks += step_checks(setup, number, state, values)
        checks += energy_checks(setup, self.points, self.written_energy, values, self.windows, volts)
        if self.pin_slew is not None:
            checks += pin_checks(setup, self.pin_slew, values, self.windows, volts)
        held_levels(values, self.leakage_windows, sample.vdd(setup.header))
        for number, (when, _, _, _) in enumerate(self.leakage_windows):
            power = held_power(values, number, self.supplies, volts, when)
            checks.append(compare("leakage", f"state {when}", self.written_leakage[when], power,
                                  TOLERANCES["leakage"]))
        return checks


def prepare(library, corner, base, build):
    """One deck of every run that a cell's checks need.

    Loading the models takes about 10 s of every ngspice run, longer than most checks, so a cell's runs
    share one deck. The leakage walk comes last because its abstol stays set for any later run.
    """
    setup = set_up(library, corner, base, build)
    folder = setup.build / "run" / "crosscheck" / kit.library_name(library) / corner / base
    spec = setup.spec

    # energy points
    points, written_energy = [], []
    for arc in spec.arcs:
        slew, load, energy = energy_point(setup, energy_tables(setup, arc, output_edges(setup, arc)))
        points.append((arc, slew, load))
        written_energy.append(energy)
    pin_slew = None
    own = [pin for pin in spec.inputs if spec.pin_states(pin)]
    if own:
        index = pin_tables(setup, own[0])["rise"].index_1
        kit_slews, _ = kit.kit_index(library, corner, base)
        pin_slew = exact_index(index[len(index) // 2], kit_slews, "slew")

    # leakage states
    written = written_leakage(setup)
    leak_control, leak_names, leak_windows, supplies, _ = leakage_control(setup)
    for when, _, _, _ in leak_windows:
        if when not in written:
            raise CrosscheckError(f"{setup.liberty_path}: no leakage_power for state {when}")

    step, step_names, first = step_control(setup)
    energy, energy_names, windows, _ = energy_control(setup, points, pin_slew)
    lines = setup.bench.lines(first, _control(step + energy + leak_control))
    return Prepared(setup, folder, lines, step_names + energy_names + leak_names, points, written_energy, pin_slew,
                    windows, leak_windows, written, supplies)


def check_cell(library, corner, base, build):
    """Every check of one cell, as a list of compared figures."""
    prepared = prepare(library, corner, base, build)
    return prepared.finish(run_deck(prepared.folder, prepared.lines, prepared.names))


def report_base(library, corner, base, build, run):
    path = datasheet.record_path(build, library, corner, base)
    return {"command": "shelfchar crosscheck", "run": run, "library": kit.library_name(library), "corner": corner,
            "cell": kit.cell_name(library, base), "record": path.relative_to(Path(build)).as_posix(),
            "record_sha256": datasheet.digest(path) if path.is_file() else ""}


def write_report(report, build, library, corner, base):
    path = datasheet.report_path(build, library, corner, base)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    return path


def cell(library, corner, base, build, run, checks_of=None):
    """Check one cell and write its report and datasheet; returns (passed, report path, datasheet path, checks).

    checks_of gives the checks when they are run elsewhere. A check that cannot run leaves a report
    that holds its error, so a report of an earlier passing run never stays beside the record.
    """
    report = report_base(library, corner, base, build, run)
    try:
        checks = checks_of() if checks_of else check_cell(library, corner, base, build)
    except Exception as error:
        write_report({**report, "error": f"{type(error).__name__}: {error}", "passed": False},
                     build, library, corner, base)
        try:
            datasheet.write(library, corner, base, build)
        except datasheet.DatasheetError:
            pass  # the record itself is unusable, which the error below already says
        if isinstance(error, KNOWN_ERRORS):
            raise CrosscheckError(f"{kit.cell_name(library, base)}: {error}") from None
        raise
    if not checks:
        raise CrosscheckError(f"{kit.cell_name(library, base)}: no figure was checked")
    passed = apply_listed(kit.cell_name(library, base), checks, listed_rows())
    report.update({"tolerances": {name: dataclasses.asdict(value) for name, value in TOLERANCES.items()},
                   "methods": METHODS, "checks": checks, "passed": passed})
    path = write_report(report, build, library, corner, base)
    try:
        sheet = datasheet.write(library, corner, base, build)
    except datasheet.DatasheetError as error:
        raise CrosscheckError(str(error)) from None
    return passed, path, sheet, checks


def _deferred(library, corner, base, build, pool):
    """The deck of one cell started on the pool, and a function that waits for it and gives the checks."""
    try:
        prepared = prepare(library, corner, base, build)
    except Exception as error:
        failure = error

        def fail():
            raise failure
        return fail
    job = pool.submit(run_deck, prepared.folder, prepared.lines, prepared.names)
    return lambda: prepared.finish(job.result())


def listed_rows(path=None):
    """Crosscheck rows of signoff/pending; a list that cannot be read is an error, never an empty list."""
    path = Path(path or PENDING)
    try:
        return pending.crosscheck_rows(pending.rows(path.read_text()))
    except (OSError, ValueError, pending.PendingError) as error:
        raise CrosscheckError(f"the pending list {path}: {error}") from None


# COMMAND
def _line(check):
    scale, unit = datasheet.UNITS[check["figure"]]
    verdict = "pass" if check["passed"] else "FAIL"
    if "listed" in check:
        verdict = "FAIL (listed but passes, remove the row)" if check.get("stale") else "MISS (listed)"
    return (f"{verdict} {datasheet.NAMES[check['figure']]} {check['where']}: characterised "
            f"{check['characterised'] / scale:.4g} {unit}, second {check['second'] / scale:.4g} {unit}, "
            f"difference {check['difference'] / scale:.3g} {unit}, tolerance {check['tolerance'] / scale:.3g} {unit}")


def cli(cells, corner, build, run, stream=None):
    """Exit status: 0 when every check passed, 1 when a value misses its tolerance, 2 when a check cannot run.

    The decks of every cell share one pool, and each cell's lines are printed in order once its deck is done.
    """
    stream = stream or sys.stdout
    if not cells:
        print("shelfchar: crosscheck cannot run: no library or no cell given", file=stream)
        return 2
    status = 0
    with ThreadPoolExecutor(PROCESSES) as pool:
        deferred = [(library, base, _deferred(library, corner, base, build, pool)) for library, base in cells]
        for library, base, checks_of in deferred:
            try:
                passed, path, sheet, checks = cell(library, corner, base, build, run, checks_of)
            except CrosscheckError as error:
                print(f"shelfchar: crosscheck cannot run: {error}", file=stream, flush=True)
                status = 2
                continue
            for check in checks:
                print(f"shelfchar: {kit.cell_name(library, base)} {_line(check)}", file=stream)
            print(f"shelfchar: wrote {path} and {sheet}", file=stream, flush=True)
            if not passed and status == 0:
                status = 1
    return status
