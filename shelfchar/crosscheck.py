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
from . import characterise, datasheet, kit, liberty, plan, sample
from . import deck as decks
from .session import ERROR_PATTERNS, INIT_COMMANDS

STEP_RAMP = 1e-12  # seconds, sharpest input edge of the step runs
STEP_POINTS = 1e4  # time points per settle window of a step run
STEP_LEAST = 0.1e-12  # seconds, least maximum time step
LEAKAGE_HOLD = 200e-9  # seconds each input state is held
LEAKAGE_WINDOW = 0.1  # share of the hold that is averaged
LEAKAGE_RAMP = 100e-12
# Leakage currents sit near 1 pA, the default abstol, so abstol is set a thousand times lower
LEAKAGE_OPTIONS = (("gmin", 1e-15), ("reltol", 1e-3), ("abstol", 1e-15))
TAIL_SHARE = 0.05  # end of an energy window taken as leakage, as in the characterisation
PROCESSES = 3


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
            "R = (t(C2) - t(C1)) / (ln 2 (C2 - C1)), with both delays measured by ngspice. "
            "Compared with R_eq of the cell_rise or cell_fall fit.",
    "c_int": "an unloaded step-input run gives C_int = t(0) / (ln 2 R), with R from the step pair. "
             "Compared with C_int of the same fit.",
    "energy": "the characterisation deck of the middle point of the energy table, run alone in ngspice batch "
              "mode. ngspice integrates the supply charge over each edge window (meas integ), and the mean "
              "supply power over the last 5% of the window times its length is taken off as leakage, as is "
              "C VDD^2 on a rising output. Compared with the written rise_power or fall_power value there.",
    "leakage": "a transient that enters each input state with an edge and holds it for 200 ns, with the "
               "supply current averaged by ngspice over the last 20 ns (gmin 1e-15 S, abstol 1e-15 A). "
               "Compared with the written leakage_power value of the state, which comes from an operating point.",
}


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


def edge_energy(charges, tail_currents, volts, window, load, vdd, rising):
    """Energy of one edge from the charge and tail current of each supply, in the ngspice sign.

    ngspice gives a source that delivers current a negative branch current.
    """
    energy = 0.0
    for name, charge in charges.items():
        energy += -volts[name] * (charge - tail_currents[name] * window)
    if rising:
        energy -= load * vdd ** 2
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


def set_up(library, corner, base, build):
    build = Path(build)
    header = kit.read_header(library, corner)
    spec = cell_specs.read_cell(base)
    path = datasheet.record_path(build, library, corner, base)
    try:
        record = datasheet.read_record(path, datasheet.output_shares(header))
    except datasheet.DatasheetError as error:
        raise CrosscheckError(str(error)) from None
    liberty_path = characterise.cell_folder(build, library, corner) / f"{base}.lib"
    if not liberty_path.is_file():
        raise CrosscheckError(f"no Liberty file {liberty_path}")
    for arc in spec.arcs:
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise CrosscheckError(f"{base}: arc {arc.related_pin} to {arc.pin} is {arc.timing_sense}, "
                                  "which the step runs cannot drive")
    return CellSetup(library, corner, base, build, header, spec, sample.bench(library, corner, spec, header),
                     record, path, liberty_path)


def record_fits(setup, arc, side):
    for entry in setup.record["arcs"]:
        if (entry["related_pin"], entry["pin"], entry["side_state"]) == (arc.related_pin, arc.pin, dict(side)):
            return entry["fits"]
    raise CrosscheckError(f"{setup.record_path}: no fits for arc {arc.related_pin} to {arc.pin} {dict(side)}")


def arc_where(arc, side, edge):
    state = "".join(f" {pin}={level}" for pin, level in side)
    return f"{arc.related_pin} to {arc.pin}{state}, {edge}"


def answered(sense):
    """Output edge that answers the first (rising) and second (falling) input edge of an arc sample."""
    return {"positive_unate": ("rise", "fall"), "negative_unate": ("fall", "rise")}[sense]


# R_EQ AND C_INT
def step_sample(setup, arc, side, load):
    header = setup.header
    slew = STEP_RAMP * min(header.slew_fraction("rise"), header.slew_fraction("fall")) / header.slew_derate
    one = sample.arc_sample(setup.bench, header, arc.related_pin, arc.pin, arc.timing_sense, side, slew, load)
    settle = sample.SETTLE_FIXED + sample.SETTLE_PER_FARAD * load
    most = max(STEP_LEAST, settle / STEP_POINTS)
    stop = one.request["edges"][-1]["stop"] + 2 * most
    return dataclasses.replace(one, analysis=f"tran {decks.number(most / 10)} {decks.number(stop)} 0 "
                                             f"{decks.number(most)}")


def step_loads(setup):
    _, loads = kit.kit_index(setup.library, setup.corner, setup.base)
    return (0.0, loads[-2], loads[-1])


def step_deck(setup):
    """One deck with every arc and side state at no load and at the two largest kit loads."""
    control, names, first = [], [], None
    loads = step_loads(setup)
    for number, arc in enumerate(setup.spec.arcs):
        for state, side in enumerate(arc.side_states):
            for position, load in enumerate(loads):
                one = step_sample(setup, arc, side, load)
                first = first or one
                control += setup.bench.commands(one)
                for edge_number, edge in enumerate(one.request["edges"]):
                    name = f"d{number}_{state}_{position}_{edge_number}"
                    control.append(_delay_meas(name, one.request, edge))
                    names.append(name)
                control.append("destroy all")
    return setup.bench.lines(first, _control(control)), names


def step_figures(setup, values):
    """R and C_int of every arc, side state and output edge from the step runs, with the delays used."""
    factor = {edge: -math.log(1 - share) for edge, share in datasheet.output_shares(setup.header).items()}
    loads = step_loads(setup)
    figures = {}
    for number, arc in enumerate(setup.spec.arcs):
        for state, side in enumerate(arc.side_states):
            for edge_number, edge in enumerate(answered(arc.timing_sense)):
                delays = [values[f"d{number}_{state}_{position}_{edge_number}"] for position in range(len(loads))]
                resistance = step_resistance(delays[1:], loads[1:], factor[edge])
                figures[(number, state, edge)] = {
                    "r_eq": resistance, "c_int": step_capacitance(delays[0], resistance, factor[edge]),
                    "step_delays": dict(zip(("unloaded", "c1", "c2"), delays)),
                    "step_loads": dict(zip(("unloaded", "c1", "c2"), loads))}
    return figures


def step_checks(setup, values):
    checks = []
    for (number, state, edge), found in step_figures(setup, values).items():
        arc = setup.spec.arcs[number]
        side = arc.side_states[state]
        entry = record_fits(setup, arc, side)[f"cell_{edge}"]
        where = arc_where(arc, side, edge)
        runs = {"step_delays": found["step_delays"], "step_loads": found["step_loads"]}
        for figure in ("r_eq", "c_int"):
            checks.append({**compare(figure, where, entry[figure], found[figure], TOLERANCES[figure]), **runs})
    return checks


# ENERGY
def liberty_cell(setup):
    try:
        top = liberty.parse(setup.liberty_path.read_text())
        return top.group("cell", setup.bench.cell)
    except liberty.LibertyError as error:
        raise CrosscheckError(f"{setup.liberty_path}: {error}") from None


def energy_tables(setup, arc):
    cell = liberty_cell(setup)
    try:
        groups = [group for group in cell.group("pin", arc.pin).find("internal_power")
                  if group.attributes.get("related_pin") == arc.related_pin]
        if len(groups) != 1:
            raise CrosscheckError(f"{setup.liberty_path}: {len(groups)} internal_power groups of pin {arc.pin} "
                                  f"related to {arc.related_pin}, expected one")
        return {edge: liberty.read_table(groups[0].group(f"{edge}_power"), setup.header) for edge in ("rise", "fall")}
    except liberty.LibertyError as error:
        raise CrosscheckError(f"{setup.liberty_path}: {error}") from None


def exact_index(written, candidates, name):
    """The simulated index value that a written (rounded) index value stands for."""
    best = min(candidates, key=lambda value: abs(value - written))
    if not math.isclose(best, written, rel_tol=1e-4):
        raise CrosscheckError(f"{name} {written:.6g} of the written table matches no simulated index value")
    return best


def energy_point(setup, tables):
    kit_slews, kit_loads = kit.kit_index(setup.library, setup.corner, setup.base)
    grid_slews, grid_loads = plan.delay_grid(kit_slews, kit_loads)
    rise = tables["rise"]
    row, column = len(rise.index_1) // 2, len(rise.index_2) // 2
    for table in tables.values():
        if list(table.index_1) != list(rise.index_1) or list(table.index_2) != list(rise.index_2):
            raise CrosscheckError(f"{setup.liberty_path}: rise_power and fall_power have different indices")
    slew = exact_index(rise.index_1[row], set(kit_slews) | set(grid_slews), "slew")
    load = exact_index(rise.index_2[column], set(kit_loads) | set(grid_loads), "load")
    return slew, load, {edge: float(table.values[row, column]) for edge, table in tables.items()}


def energy_deck(setup, points):
    """The characterisation samples of every arc and side state at its point, with ngspice measurements.

    points holds (arc, slew, load) per arc.
    """
    control, names, windows, first = [], [], [], None
    for number, (arc, slew, load) in enumerate(points):
        for state, side in enumerate(arc.side_states):
            one = sample.arc_sample(setup.bench, setup.header, arc.related_pin, arc.pin, arc.timing_sense, side,
                                    slew, load)
            first = first or one
            control += setup.bench.commands(one)
            request = one.request
            for edge_number, edge in enumerate(request["edges"]):
                start, stop = edge["start"], edge["stop"]
                tail = stop - TAIL_SHARE * (stop - start)
                prefix = f"{number}_{state}_{edge_number}"
                for supply in request["supplies"]:
                    node = f"i(vsup_{supply.lower()})"
                    charge, current = f"q{prefix}_{supply.lower()}", f"i{prefix}_{supply.lower()}"
                    control.append(f"meas tran {charge} integ {node} from={decks.number(start)} "
                                   f"to={decks.number(stop)}")
                    control.append(f"meas tran {current} avg {node} from={decks.number(tail)} "
                                   f"to={decks.number(stop)}")
                    names += [charge, current]
                windows.append((number, prefix, edge, request))
            control.append("destroy all")
    return setup.bench.lines(first, _control(control)), names, windows


def arc_energies(values, windows, volts, number):
    """Energy per output edge of one arc, the mean over its side states as in the written table."""
    energies = {"rise": [], "fall": []}
    for arc_number, prefix, edge, request in windows:
        if arc_number != number:
            continue
        charges = {name: values[f"q{prefix}_{name.lower()}"] for name in request["supplies"]}
        tails = {name: values[f"i{prefix}_{name.lower()}"] for name in request["supplies"]}
        energies[edge["output"]].append(edge_energy(charges, tails, volts, edge["stop"] - edge["start"],
                                                    request["load"], request["vdd"], edge["output"] == "rise"))
    if not energies["rise"] or not energies["fall"]:
        raise CrosscheckError(f"arc {number}: no energy window for one of the output edges")
    return {edge: sum(found) / len(found) for edge, found in energies.items()}


# LEAKAGE
def leakage_sample(setup):
    """Inputs walk through every leakage state, entering each with an edge and holding it."""
    states = setup.spec.leakage_states()
    supply = sample.vdd(setup.header)
    waveforms = []
    for pin in setup.bench.inputs:
        previous = states[-1][1][pin]
        points = [0.0, supply * previous]
        for number, (_, levels) in enumerate(states):
            start = number * LEAKAGE_HOLD + sample.START
            points += [start, supply * previous, start + LEAKAGE_RAMP, supply * levels[pin]]
            previous = levels[pin]
        waveforms.append((pin, tuple(points)))
    _, kit_loads = kit.kit_index(setup.library, setup.corner, setup.base)
    stop = len(states) * LEAKAGE_HOLD + sample.START
    analysis = f"tran {decks.number(LEAKAGE_RAMP / 10)} {decks.number(stop)} 0 {decks.number(LEAKAGE_HOLD / 100)}"
    windows = []
    for number, (when, _) in enumerate(states):
        end = (number + 1) * LEAKAGE_HOLD + sample.START
        windows.append((when, end - LEAKAGE_WINDOW * LEAKAGE_HOLD, end))
    request = {"type": "crosscheck_leakage", "states": [when for when, _ in states]}
    one = decks.Sample("leakage walk", tuple(waveforms), tuple((pin, kit_loads[0]) for pin in setup.bench.outputs),
                       analysis, json.dumps(request, sort_keys=True), options=LEAKAGE_OPTIONS)
    return one, windows


def leakage_deck(setup):
    one, windows = leakage_sample(setup)
    supplies = [name for name, volts in setup.bench.supplies if volts > 0]
    control, names = [setup.bench.option_command(one), one.analysis], []
    for number, (_, start, stop) in enumerate(windows):
        for supply in supplies:
            name = f"l{number}_{supply.lower()}"
            control.append(f"meas tran {name} avg i(vsup_{supply.lower()}) from={decks.number(start)} "
                           f"to={decks.number(stop)}")
            names.append(name)
    return setup.bench.lines(one, _control(control)), names, windows, supplies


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
def check_cell(library, corner, base, build):
    """Every check of one cell, as a list of compared figures."""
    setup = set_up(library, corner, base, build)
    folder = setup.build / "run" / "crosscheck" / kit.library_name(library) / corner / base
    volts = dict(setup.bench.supplies)

    # decks
    step_lines, step_names = step_deck(setup)
    points, written_energy = [], []
    for arc in setup.spec.arcs:
        slew, load, energy = energy_point(setup, energy_tables(setup, arc))
        points.append((arc, slew, load))
        written_energy.append(energy)
    energy_lines, energy_names, windows = energy_deck(setup, points)
    leak_lines, leak_names, leak_windows, leak_supplies = leakage_deck(setup)
    written = written_leakage(setup)

    with ThreadPoolExecutor(PROCESSES) as pool:
        jobs = {"step": pool.submit(run_deck, folder / "step", step_lines, step_names),
                "energy": pool.submit(run_deck, folder / "energy", energy_lines, energy_names),
                "leakage": pool.submit(run_deck, folder / "leakage", leak_lines, leak_names)}
        values = {name: job.result() for name, job in jobs.items()}

    # comparisons
    checks = step_checks(setup, values["step"])
    for number, ((arc, slew, load), table) in enumerate(zip(points, written_energy)):
        second = arc_energies(values["energy"], windows, volts, number)
        point = f"slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        for edge in ("rise", "fall"):
            checks.append(compare("energy", f"{arc.related_pin} to {arc.pin}, {edge}_power at {point}",
                                  table[edge], second[edge], TOLERANCES["energy"]))
    for number, (when, _, _) in enumerate(leak_windows):
        if when not in written:
            raise CrosscheckError(f"{setup.liberty_path}: no leakage_power for state {when}")
        currents = {supply: values["leakage"][f"l{number}_{supply.lower()}"] for supply in leak_supplies}
        checks.append(compare("leakage", f"state {when}", written[when], state_power(currents, volts),
                              TOLERANCES["leakage"]))
    return checks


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


def cell(library, corner, base, build, run):
    """Check one cell and write its report and datasheet; returns (passed, report path, datasheet path, checks).

    A check that cannot run leaves a report that holds its error, so a report
    of an earlier passing run never stays beside the record.
    """
    report = report_base(library, corner, base, build, run)
    try:
        checks = check_cell(library, corner, base, build)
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
    passed = all(check["passed"] for check in checks)
    report.update({"tolerances": {name: dataclasses.asdict(value) for name, value in TOLERANCES.items()},
                   "methods": METHODS, "checks": checks, "passed": passed})
    path = write_report(report, build, library, corner, base)
    try:
        sheet = datasheet.write(library, corner, base, build)
    except datasheet.DatasheetError as error:
        raise CrosscheckError(str(error)) from None
    return passed, path, sheet, checks


# COMMAND
def _line(check):
    scale, unit = datasheet.UNITS[check["figure"]]
    verdict = "pass" if check["passed"] else "FAIL"
    return (f"{verdict} {datasheet.NAMES[check['figure']]} {check['where']}: characterised "
            f"{check['characterised'] / scale:.4g} {unit}, second {check['second'] / scale:.4g} {unit}, "
            f"difference {check['difference'] / scale:.3g} {unit}, tolerance {check['tolerance'] / scale:.3g} {unit}")


def cli(libraries, corner, bases, build, run, stream=None):
    """Exit status: 0 when every check passed, 1 when a value misses its tolerance, 2 when a check cannot run."""
    stream = stream or sys.stdout
    if not libraries or not bases:
        print("shelfchar: crosscheck cannot run: no library or no cell given", file=stream)
        return 2
    status = 0
    for library in libraries:
        for base in bases:
            try:
                passed, path, sheet, checks = cell(library, corner, base, build, run)
            except CrosscheckError as error:
                print(f"shelfchar: crosscheck cannot run: {error}", file=stream)
                status = 2
                continue
            for check in checks:
                print(f"shelfchar: {kit.cell_name(library, base)} {_line(check)}", file=stream)
            print(f"shelfchar: wrote {path} and {sheet}", file=stream)
            if not passed and status == 0:
                status = 1
    return status
