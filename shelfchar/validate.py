import hashlib
import json
import math
import statistics
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import bisect
from . import cells as cell_specs
from . import characterise, fit, histories, kit, kitref, leftout, liberty, limits, plan, runner, sample

DELAY_SHARE = 0.05  # of the simulated value
DELAY_FLOOR = 2e-12  # seconds
ENERGY_BOUND = 2e-15  # joules per edge
CONSTRAINT_BOUND = 3e-12  # seconds, setup, hold, recovery, removal and pulse width
SCAN_BOUND = 0.5e-12  # seconds, the scanned boundary from the bisected passing end
BINS = 10  # histogram bins up to the bound, one more for misses

CLASSES = {
    "delay": ("cell_rise", "cell_fall"),
    "transition": ("rise_transition", "fall_transition"),
    "energy": ("rise_power", "fall_power"),
    "constraint": ("rise_constraint", "fall_constraint"),
}
CLASS_OF = {table: name for name, tables in CLASSES.items() for table in tables}
TITLES = {"delay": "Delay", "transition": "Transition", "energy": "Internal energy",
          "constraint": "Setup, hold, recovery, removal and pulse width"}
UNITS = {"delay": ("ps", 1e-12), "transition": ("ps", 1e-12), "energy": ("fJ", 1e-15), "constraint": ("ps", 1e-12)}
SENSES = ("positive_unate", "negative_unate")
ARC_CLASSES = {"combinational": "combinational", "rising_edge": "clock-to-output", "falling_edge": "clock-to-output",
               "clear": "clear", "preset": "preset", "input_pin": "input pin",
               **{kind: "constraint" for kind in ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
                                                  "recovery_rising", "recovery_falling", "removal_rising",
                                                  "removal_falling", "min_pulse_width")}}
# a latch's arcs are classes of their own: its data arc is open-latch timing, not a gate's
LATCH_CLASSES = {**{kind: f"latch {name}" for kind, name in ARC_CLASSES.items()},
                 "combinational": "latch data-to-output", "rising_edge": "latch enable-to-output",
                 "falling_edge": "latch enable-to-output", "input_pin": "input pin"}
CONSTRAINT_TYPES = tuple(kind for kind, name in ARC_CLASSES.items() if name == "constraint")


def arc_class(timing_type, group=None):
    """Arc class of a timing type, in a cell whose sequential group is group (ff, latch or None)."""
    return (LATCH_CLASSES if group == "latch" else ARC_CLASSES)[timing_type]


def class_order():
    """Every arc class, in report order."""
    return list(dict.fromkeys([*ARC_CLASSES.values(), *LATCH_CLASSES.values()]))
EDGE_TYPES = ("rising_edge", "falling_edge")
ASYNCHRONOUS_TYPES = ("clear", "preset")
RELEASE_LIST = cell_specs.CELLS / "release1.list"


class ValidationError(Exception):
    pass


# ERROR RATIOS
def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValidationError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValidationError(f"{what} is not finite")
    return value


def delay_ratio(table, simulated):
    """Error of a delay or transition entry over max(5 % of the simulated value, 2 ps)."""
    table, simulated = _finite(table, "table value"), _finite(simulated, "simulated value")
    return abs(table - simulated) / max(DELAY_SHARE * abs(simulated), DELAY_FLOOR)


def energy_ratio(table, simulated):
    table, simulated = _finite(table, "table value"), _finite(simulated, "simulated value")
    return abs(table - simulated) / ENERGY_BOUND


def constraint_ratio(table, simulated):
    table, simulated = _finite(table, "table value"), _finite(simulated, "simulated value")
    return abs(table - simulated) / CONSTRAINT_BOUND


def error_ratio(table_name, table, simulated):
    if table_name not in CLASS_OF:
        raise ValidationError(f"{table_name} is not a table this validation checks")
    judge = {"energy": energy_ratio, "constraint": constraint_ratio}.get(CLASS_OF[table_name], delay_ratio)
    return judge(table, simulated)


@dataclass(frozen=True)
class Point:
    cell: str
    table: str
    related: str
    pin: str
    row: int
    column: int
    slew: float  # seconds, as written in the file
    load: float  # farads, as written in the file
    value: float  # table entry
    simulated: float | None  # None where the output edge that the file claims never came
    timing_type: str = "combinational"  # of the arc, or input_pin for an input pin's own energy
    group: str | None = None  # the cell's sequential group (ff or latch), None for a combinational cell
    note: str = ""  # why there is no simulated value
    between: bool = False  # held out between index points

    @property
    def kind(self):
        return CLASS_OF[self.table]

    @property
    def arc_class(self):
        return arc_class(self.timing_type, self.group)

    @property
    def error(self):
        """The distance from the simulation; unbounded where the claimed edge never came."""
        return math.inf if self.simulated is None else abs(self.value - self.simulated)

    @property
    def ratio(self):
        if self.simulated is None:
            _finite(self.value, "table value")
            return math.inf
        return error_ratio(self.table, self.value, self.simulated)

    @property
    def place(self):
        return self.cell, self.table, self.related, self.pin, self.timing_type, self.row, self.column

    def describe(self):
        unit, scale = UNITS[self.kind]
        simulated = None if self.simulated is None else self.simulated / scale
        common = {"cell": self.cell, "table": self.table, "related_pin": self.related, "pin": self.pin,
                  "timing_type": self.timing_type, "group": self.group, "row": self.row, "column": self.column}
        if self.between:
            common["between"] = True
        if self.note:
            common["note"] = self.note
        if self.kind == "constraint":
            return {**common, "related_ps": self.slew / 1e-12, "constrained_ps": self.load / 1e-12, "unit": unit,
                    "table_value": self.value / scale, "simulated": simulated, "error": self.error / scale,
                    "ratio": self.ratio}
        return {**common, "slew_ps": self.slew / 1e-12, "load_ff": self.load / 1e-15, "unit": unit,
                "table_value": self.value / scale, "simulated": simulated, "error": self.error / scale,
                "ratio": self.ratio}


def worst(points, by="ratio"):
    """The point with the largest ratio (or error); a tie goes to the first place in sorted order."""
    points = list(points)
    if not points:
        raise ValidationError("no points to judge")
    return min(points, key=lambda point: (-getattr(point, by), point.place))


def histogram(ratios):
    """Counts per tenth of the bound, and a last bin for ratios above 1."""
    counts = [0] * (BINS + 1)
    for ratio in ratios:
        # an edge that never came is a miss beyond every bound
        ratio = math.inf if ratio == math.inf else _finite(ratio, "error ratio")
        if ratio < 0:
            raise ValidationError(f"error ratio {ratio} is negative")
        counts[BINS if ratio > 1 else min(int(ratio * BINS), BINS - 1)] += 1
    return counts


def summarise(points):
    points = list(points)
    if not points:
        raise ValidationError("no points to summarise")
    kinds = {point.kind for point in points}
    if len(kinds) != 1:
        raise ValidationError(f"points of several classes ({', '.join(sorted(kinds))}) in one summary")
    unit, scale = UNITS[kinds.pop()]
    slowest, largest = worst(points), worst(points, "error")
    return {
        "points": len(points),
        "passed": slowest.ratio <= 1,
        "misses": sum(point.ratio > 1 for point in points),
        "unit": unit,
        "worst_ratio": slowest.ratio,
        "worst_error": slowest.error / scale,
        "worst_at": slowest.describe(),
        "largest_error": largest.error / scale,
        "largest_at": largest.describe(),
        "median_ratio": statistics.median(point.ratio for point in points),
        "median_error": statistics.median(point.error for point in points) / scale,
    }


def verdict(summaries):
    """A cell passes only when it has classes and every one of them passes."""
    if not summaries:
        raise ValidationError("a cell with no checked class has no verdict")
    return all(summary["passed"] for summary in summaries.values())


def judge_cell(points):
    points = list(points)
    if not points:
        raise ValidationError("a cell with no checked point has no verdict")
    summaries = {kind: summarise([point for point in points if point.kind == kind])
                 for kind in CLASSES if any(point.kind == kind for point in points)}
    return {"passed": verdict(summaries), "classes": summaries,
            "points": [point.describe() for point in sorted(points, key=lambda point: point.place)]}


# WHAT THE FILE CLAIMS
@dataclass(frozen=True)
class Probe:
    """One simulation the file's claims need: an arc in one side state, or an input pin's own edges."""

    related: str
    pin: str | None
    timing_type: str  # of the arc, or input_pin
    sense: str | None
    side: tuple
    slew: float
    load: float


@dataclass(frozen=True)
class Entry:
    table: str
    related: str
    pin: str
    row: int
    column: int
    slew: float
    load: float
    value: float
    probes: tuple  # one per side state
    timing_type: str = "combinational"
    less: tuple = ()  # input pin probes whose mean energy the entry is written without
    input_edge: str | None = None  # edge of the related pin whose energy is taken off
    expected: tuple | None = None  # output edges that a clear or preset label makes, which its tables are held to
    case: str = ""  # the arc probe or pin energy case at this point, if it is one
    written: int | None = None  # side state whose delay and transition the record says the table writes here
    between: bool = False  # held out between index points, the table read there as OpenSTA reads it


@dataclass(frozen=True)
class ConstraintEntry:
    """A constraint table entry at a held-out point, with one bisection point per side state."""

    table: str
    related: str
    pin: str
    timing_type: str
    row: int
    column: int
    related_slew: float
    constrained_slew: float
    value: float
    points: tuple  # bisect.Point per side state and history
    probe: object = None  # the ProbeCase at this point, whose own bisection the table is also held to


# PROBE CASES
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "constraint_probe_cases.toml"
CASE_KEYS = {"name", "library", "cell", "pin", "timing_type", "table", "related_ps", "constrained_ps", "probe_ps"}


@dataclass(frozen=True)
class ProbeCase:
    """A constraint point where an independent probe found a written table optimistic, with the probe's value."""

    name: str
    library: str
    cell: str
    pin: str
    timing_type: str
    table: str
    related: float  # seconds
    constrained: float
    probe: float


def _case_rows(path, keys, what):
    """Numbered [[case]] rows of a probe-case file, each with exactly the keys, a library of this characteriser
    and a described cell."""
    try:
        rows = tomllib.loads(path.read_text()).get("case")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValidationError(f"{path}: cannot read the {what} ({error})") from None
    if not isinstance(rows, list) or not rows:
        raise ValidationError(f"{path}: no [[case]] rows")
    for number, row in enumerate(rows, 1):
        if not isinstance(row, dict) or set(row) != keys:
            raise ValidationError(f"{path}: case {number} must hold exactly {', '.join(sorted(keys))}")
        if row["library"] not in {kit.library_name(library) for library in ("hdll", "hd")}:
            raise ValidationError(f"{path}: case {number} names no library of this characteriser "
                                  f"({row['library']!r})")
        if not (cell_specs.CELLS / f"{row['cell']}.toml").is_file():
            raise ValidationError(f"{path}: case {number} names no described cell ({row['cell']!r})")
        yield number, row


def read_cases(path=None):
    path = Path(path or CASES)
    found = []
    for number, row in _case_rows(path, CASE_KEYS, "probe cases"):
        try:
            times = [float(row[key]) * 1e-12 for key in ("related_ps", "constrained_ps", "probe_ps")]
        except (TypeError, ValueError):
            raise ValidationError(f"{path}: case {number} has a time that is not a number") from None
        if not all(math.isfinite(value) for value in times) or min(times[:2]) <= 0:
            raise ValidationError(f"{path}: case {number} needs positive transitions and a finite value")
        found.append(ProbeCase(str(row["name"]), row["library"], row["cell"], row["pin"], row["timing_type"],
                               row["table"], *times))
    return found


ARC_CASES = CASES.parent / "arc_probe_cases.toml"
ARC_CASE_KEYS = {"name", "library", "cell", "related_pin", "pin", "timing_type", "table", "slew_ps", "load_ff"}


@dataclass(frozen=True)
class ArcCase:
    """A delay-table point where an independent probe found a written table apart from the simulation."""

    name: str
    library: str
    cell: str
    related: str
    pin: str
    timing_type: str
    table: str
    slew: float  # seconds
    load: float  # farads


def read_arc_cases(path=None):
    path = Path(path or ARC_CASES)
    found = []
    for number, row in _case_rows(path, ARC_CASE_KEYS, "arc probe cases"):
        try:
            slew, load = float(row["slew_ps"]) * 1e-12, float(row["load_ff"]) * 1e-15
        except (TypeError, ValueError):
            raise ValidationError(f"{path}: case {number} has a transition or load that is not a number") from None
        if not (math.isfinite(slew) and math.isfinite(load)) or min(slew, load) <= 0:
            raise ValidationError(f"{path}: case {number} needs a positive transition and load")
        if row["table"] not in liberty.DELAY_TABLES:
            raise ValidationError(f"{path}: case {number} names no delay or transition table ({row['table']!r})")
        found.append(ArcCase(str(row["name"]), row["library"], row["cell"], str(row["related_pin"]),
                             str(row["pin"]), str(row["timing_type"]), row["table"], slew, load))
    return found


PIN_CASES = CASES.parent / "pin_energy_cases.toml"
PIN_CASE_KEYS = {"name", "library", "cell", "pin", "table", "slew_ps"}


@dataclass(frozen=True)
class PinCase:
    """An input pin's own energy at one transition, where a direct run found the written file apart from it."""

    name: str
    library: str
    cell: str
    pin: str
    table: str  # rise_power or fall_power of the pin's internal_power group without related_pin
    slew: float  # seconds


def read_pin_cases(path=None):
    path = Path(path or PIN_CASES)
    found = []
    for number, row in _case_rows(path, PIN_CASE_KEYS, "pin energy cases"):
        try:
            slew = float(row["slew_ps"]) * 1e-12
        except (TypeError, ValueError):
            raise ValidationError(f"{path}: case {number} has a transition that is not a number") from None
        if not math.isfinite(slew) or slew <= 0:
            raise ValidationError(f"{path}: case {number} needs a positive transition")
        if row["table"] not in liberty.POWER_TABLES:
            raise ValidationError(f"{path}: case {number} names no energy table ({row['table']!r})")
        found.append(PinCase(str(row["name"]), row["library"], row["cell"], str(row["pin"]), row["table"], slew))
    return found


@dataclass
class CellFile:
    library: str  # full name
    corner: str
    base: str
    path: Path
    digest: str
    header: object
    spec: object
    entries: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    arcs: dict = field(default_factory=dict)  # (related, pin, timing_type) to the arc as the file claims it
    smallest_load: float | None = None  # of the delay tables, where input pin samples load the outputs
    constraints: list = field(default_factory=list)
    decisions: dict = field(default_factory=dict)  # the history study's, for the histories each kind is bisected from
    cases: list = field(default_factory=list)  # probe cases of this cell
    arc_cases: list = field(default_factory=list)  # arc probe cases of this cell
    pin_cases: list = field(default_factory=list)  # pin energy cases of this cell
    unchecked: list = field(default_factory=list)  # what the file leaves out and signoff/pending lists
    pulse_kit: list | None = None  # the kit's related constraint transitions, read at the first constraint table
    constrained_kit: list | None = None  # and its constrained ones
    _numbers: dict = field(default_factory=dict, repr=False)

    def _probe(self, probe):
        if probe not in self._numbers:
            self._numbers[probe] = len(self.probes)
            self.probes.append(probe)
        return self._numbers[probe]

    def arc_probes(self, arc, slew, load):
        return tuple(self._probe(Probe(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, side, slew, load))
                     for side in arc.side_states)

    def pin_probes(self, pin, slew):
        load = self.smallest_load
        return tuple(self._probe(Probe(pin, None, "input_pin", None, state, slew, load))
                     for state in self.spec.pin_states(pin))

    def add(self, kind, arc, table, row, column, less=(), input_edge=None, expected=None):
        slew, load = float(table.index_1[row]), float(table.index_2[column])
        self.entries.append(Entry(kind, arc.related_pin, arc.pin, row, column, slew, load,
                                  float(table.values[row, column]), self.arc_probes(arc, slew, load),
                                  arc.timing_type, less, input_edge, expected))

    def add_case(self, kind, arc, table, case, expected=None):
        """An arc probe case: the table on an index point within one part in 1e6, else read between points as
        OpenSTA reads it."""
        index_1, index_2 = [float(value) for value in table.index_1], [float(value) for value in table.index_2]
        on = [[number for number, value in enumerate(index) if abs(value - wanted) <= 1e-6 * wanted]
              for index, wanted in ((index_1, case.slew), (index_2, case.load))]
        if on[0] and on[1]:
            row, column = on[0][0], on[1][0]
            slew, load, value = index_1[row], index_2[column], float(table.values[row, column])
        else:
            if not (index_1[0] <= case.slew <= index_1[-1] and index_2[0] <= case.load <= index_2[-1]):
                raise liberty.LibertyError(f"probe case {case.name}: the point lies outside the table's index")
            slew, load = case.slew, case.load
            value = kitref.interpolate(table, slew, load)
            row = on[0][0] if on[0] else max(0, int(np.searchsorted(index_1, slew)) - 1)
            column = on[1][0] if on[1] else max(0, int(np.searchsorted(index_2, load)) - 1)
        self.entries.append(Entry(kind, arc.related_pin, arc.pin, row, column, slew, load, value,
                                  self.arc_probes(arc, slew, load), arc.timing_type, expected=expected,
                                  case=case.name))

    def add_constraint(self, table, related, pin, kind, row, column, related_slew, constrained_slew, value, model,
                       states, probe=None):
        bisected = histories.bisected(self.decisions, self.library, self.base,
                                      characterise.session_part(kind, pin), self.spec)
        points = tuple(bisect.Point(model, table, state, related_slew, constrained_slew, history)
                       for state in states for history in bisected)
        self.constraints.append(ConstraintEntry(table, related, pin, kind, row, column, related_slew,
                                                constrained_slew, value, points, probe))

    def add_between(self, kind, arc, table, row, column, expected=None):
        """The table read as OpenSTA reads it at the log centre of an interval pair of its index."""
        slew, load = plan.log_centre(table.index_1, table.index_2, row, column)
        self.entries.append(Entry(kind, arc.related_pin, arc.pin, row, column, slew, load,
                                  kitref.interpolate(table, slew, load), self.arc_probes(arc, slew, load),
                                  arc.timing_type, expected=expected, between=True))

    def add_pin(self, kind, pin, table, row):
        slew = float(table.index_1[row])
        self.entries.append(Entry(kind, pin, pin, row, 0, slew, 0.0, float(table.values[row]),
                                  self.pin_probes(pin, slew), "input_pin"))

    def add_pin_case(self, kind, pin, table, case):
        """A pin energy case: the table read linearly at the case's transition, as OpenSTA reads it."""
        index_1 = [float(value) for value in table.index_1]
        if not index_1[0] * (1 - 1e-6) <= case.slew <= index_1[-1] * (1 + 1e-6):
            raise liberty.LibertyError(f"pin energy case {case.name}: the transition lies outside the table's index")
        slew = min(max(case.slew, index_1[0]), index_1[-1])
        row = min(max(int(np.searchsorted(index_1, slew, side="right")) - 1, 0), len(index_1) - 1)
        self.entries.append(Entry(kind, pin, pin, row, 0, slew, 0.0, kitref.interpolate(table, slew),
                                  self.pin_probes(pin, slew), "input_pin", case=case.name))


def file_digest(path=None, data=None):
    return hashlib.sha256(Path(path).read_bytes() if data is None else data).hexdigest()


def read_cell_file(path, library, corner, base, header=None):
    path = Path(path)
    header = header or kit.read_header(library, corner)
    full = kit.library_name(library)
    if not path.is_file():
        raise ValidationError(f"{full} {base}: no per-cell file {path}")
    data = path.read_bytes()
    try:
        top = liberty.parse(data.decode())
        theirs = kit.header_from_group(top, full, corner, path, header.model_section)
    except (liberty.LibertyError, kit.KitError, UnicodeDecodeError) as error:
        raise ValidationError(f"{path}: {error}") from None
    differences = header.differences(theirs)
    if differences:
        raise ValidationError(f"{path}: header disagrees with the kit in {', '.join(differences)}")

    name = kit.cell_name(full, base)
    found = top.find("cell")
    if [cell.name for cell in found] != [name]:
        raise ValidationError(f"{path}: expected the one cell {name}, found {[cell.name for cell in found]}")
    cell = found[0]
    for kind in ("bus", "bundle", "statetable"):
        if cell.find(kind):
            raise ValidationError(f"{path}: {kind} groups are not checked by this validation")
    try:
        cell_file = _claims(cell, full, corner, base, header)
    except (liberty.LibertyError, cell_specs.CellError, plan.PlanError, leftout.LeftOutError,
            histories.HistoryError) as error:
        raise ValidationError(f"{path}: {error}") from None
    try:
        limits.check_library(top, header, str(path))
    except limits.LimitError as error:
        raise ValidationError(str(error)) from None
    cell_file.path, cell_file.digest = path, file_digest(data=data)
    return cell_file


def _spec(cell, base):
    """The cell as its pin groups and ff group describe it."""
    pins = {}
    for group in cell.find("pin"):
        direction = group.attribute("direction")
        if direction not in ("input", "output"):
            raise liberty.LibertyError(f"line {group.line}: pin {group.name} has direction {direction!r}")
        if group.name in pins:
            raise liberty.LibertyError(f"line {group.line}: pin {group.name} is given twice")
        clock = group.attributes.get("clock", "false")
        if clock not in ("true", "false"):
            raise liberty.LibertyError(f"line {group.line}: pin {group.name} has clock {clock!r}")
        pins[group.name] = cell_specs.PinSpec(group.name, direction, group.attributes.get("function"), clock == "true")
    found = {kind: cell.find(kind) for kind in cell_specs.SEQUENTIAL_KEYS if cell.find(kind)}
    if not found:
        return cell_specs.CellSpec(base, pins, cell_specs.combinational_arcs(pins))
    if len(found) != 1:
        raise liberty.LibertyError(f"line {cell.line}: the cell has both an ff group and a latch group")
    kind, groups = next(iter(found.items()))
    if len(groups) != 1 or len(groups[0].args) != 2:
        raise liberty.LibertyError(f"line {cell.line}: the cell needs one {kind} group with two state names")
    group = groups[0]
    timing, data = cell_specs.SEQUENTIAL_KEYS[kind]
    unknown = set(group.attributes) - {timing, data, "clear", "preset"}
    if unknown:
        raise liberty.LibertyError(f"line {group.line}: {kind} attributes {sorted(unknown)} are not checked")
    sequential = cell_specs.Sequential(kind, tuple(group.args), group.attribute(timing), group.attribute(data),
                                       group.attributes.get("clear"), group.attributes.get("preset"))
    return cell_specs.CellSpec(base, pins, cell_specs.sequential_arcs(pins, sequential), sequential)


def _claimed_arc(spec, arcs, timing, pin):
    """The arc of a timing group as the file claims it, checked against the cell's function."""
    related = timing.attribute("related_pin")
    kind = timing.attribute("timing_type")
    sense = timing.attributes.get("timing_sense")
    if kind in ASYNCHRONOUS_TYPES and spec.sequential is not None:
        # A clear or preset claim is simulated as claimed on any asynchronous pin, so a label that the
        # function does not support shows as an output edge that never comes, at the table's values.
        known = {item.pin: item for item in spec.sequential.asynchronous}
        if related not in known:
            raise liberty.LibertyError(f"line {timing.line}: {kind} from {related}, which is no clear or preset pin")
        model = next(arc for arc in spec.arcs if arc.related_pin == related and arc.pin == pin.name)
        return cell_specs.ArcSpec(related, pin.name, kind, sense, model.side_states)
    if kind not in ("combinational", *EDGE_TYPES):
        raise liberty.LibertyError(f"line {timing.line}: timing_type {kind} is not one this validation knows")
    arc = arcs.get((related, pin.name, kind))
    if arc is None:
        function = pin.attributes.get("function")
        raise liberty.LibertyError(f"line {timing.line}: pin {pin.name} (function {function!r}) "
                                   f"has no {kind} arc from {related}")
    if sense != arc.timing_sense:
        raise liberty.LibertyError(f"line {timing.line}: timing_sense {sense} disagrees with the function, "
                                   f"which gives {arc.timing_sense}")
    if kind == "combinational" and arc.timing_sense not in SENSES:
        raise liberty.LibertyError(f"line {timing.line}: a {arc.timing_sense} arc cannot be simulated")
    return arc


def claimed_edges(spec, arc):
    """Output edges an arc claims to make, and the related pin's edge for each: an edge of the related pin where
    the arc's energy is written less that pin's own energy, else None."""
    if arc.timing_type == "combinational":
        return spec.input_edges(arc) or {"rise": None, "fall": None}
    if arc.timing_type in EDGE_TYPES:
        _, active = spec.sequential.clock
        return {"rise": active, "fall": active}
    item = next(item for item in spec.sequential.asynchronous if item.pin == arc.related_pin)
    edge = "rise" if item.asserted else "fall"
    forced = 0 if arc.timing_type == "clear" else 1
    value = spec.sequential.state_value(spec.pins[arc.pin].function)
    claimed = {"rise" if value(forced) else "fall": edge}
    if any(spec.moves_output(dict(side), forced) for side in arc.side_states):
        # an open latch takes its data again as the pin releases
        claimed["fall" if value(forced) else "rise"] = "fall" if edge == "rise" else "rise"
    return claimed


def _claims(cell, library, corner, base, header):
    spec = _spec(cell, base)
    claims = CellFile(library, corner, base, None, "", header, spec, decisions=histories.read(),
                      cases=[case for case in read_cases() if (case.library, case.cell) == (library, base)],
                      arc_cases=[case for case in read_arc_cases() if (case.library, case.cell) == (library, base)],
                      pin_cases=[case for case in read_pin_cases() if (case.library, case.cell) == (library, base)])
    arcs = {(arc.related_pin, arc.pin, arc.timing_type): arc for arc in spec.arcs}
    groups = {group.name: group for group in cell.find("pin")}
    listed = {(row.pin, row.timing_type, row.table) for row in leftout.listed() if row.cell == cell.name}

    # constraints
    claimed = set()
    for group in groups.values():
        for timing in group.find("timing"):
            if timing.attributes.get("timing_type") in CONSTRAINT_TYPES:
                claimed.add(_claim_constraint(claims, spec, timing, group, header, listed))
    missing = [constraint.name for constraint in bisect.constraints(spec)
               if (constraint.timing_type, constraint.pin, constraint.related_pin) not in claimed
               and not all((constraint.pin, constraint.timing_type, table) in listed for table, _ in constraint.tables)]
    if missing:
        raise liberty.LibertyError(f"the cell has no timing group for {', '.join(missing)}")
    attached = {entry.probe for entry in claims.constraints if entry.probe is not None}
    for case in claims.cases:
        if case in attached:
            continue
        if (case.pin, case.timing_type, case.table) not in listed:
            raise liberty.LibertyError(f"probe case {case.name}: the file has no {case.pin} {case.timing_type} "
                                       f"{case.table} to hold to it")
        claims.unchecked.append(f"probe case {case.name} is not checked: its table is left out and listed in "
                                "signoff/pending")

    # delay and transition
    timed = {}
    for group in groups.values():
        for timing in group.find("timing"):
            if timing.attributes.get("timing_type") in CONSTRAINT_TYPES:
                continue
            arc = _claimed_arc(spec, arcs, timing, group)
            if (arc.related_pin, arc.pin) in timed:
                raise liberty.LibertyError(f"line {timing.line}: a second timing group from {arc.related_pin}")
            timed[(arc.related_pin, arc.pin)] = arc
            edges = claimed_edges(spec, arc)
            expected = None
            if arc.timing_type in ASYNCHRONOUS_TYPES:
                # every edge the group holds is simulated as the label claims it, so a table of an edge the label
                # cannot make, or a label the cell does not bear out, is a miss of the arc and not an error
                expected = tuple(edges)
                edges = _held_edges(timing, liberty.DELAY_TABLES, ("cell", "transition"))
            kinds = tuple(f"{name}_{edge}" if name == "cell" else f"{edge}_{name}"
                          for edge in edges for name in ("cell", "transition"))
            for kind in kinds:
                if (group.name, arc.timing_type, kind) in listed:
                    claims.unchecked.append(f"{arc.related_pin} to {group.name} {arc.timing_type} {kind} is not "
                                            "checked: it is left out and listed in signoff/pending")
            kinds = tuple(kind for kind in kinds if (group.name, arc.timing_type, kind) not in listed)
            tables = _tables(timing, kinds, header, liberty.DELAY_TABLES)
            checks = grid_check_points(tables, kit.kit_index(library, corner, base), timing.line) if tables else []
            between = between_points(tables, checks) if tables else []
            for kind, table in tables.items():
                claims.smallest_load = float(table.index_2[0])
                for row, column in checks:
                    claims.add(kind, arc, table, row, column, expected=expected)
                for row, column in between:
                    claims.add_between(kind, arc, table, row, column, expected)
                for case in claims.arc_cases:
                    # held to the group of its pins whatever label the file gives it, which the simulation judges
                    if (case.related, case.pin, case.table) == (arc.related_pin, arc.pin, kind):
                        claims.add_case(kind, arc, table, case, expected)
    held = {entry.case for entry in claims.entries if entry.case}
    for case in claims.arc_cases:
        if case.name in held:
            continue
        if (case.pin, case.timing_type, case.table) not in listed:
            raise liberty.LibertyError(f"arc probe case {case.name}: the file has no {case.related} to {case.pin} "
                                       f"{case.timing_type} {case.table} to hold to it")
        claims.unchecked.append(f"arc probe case {case.name} is not checked: its table is left out and listed in "
                                "signoff/pending")

    # internal energy of the arcs, less the related pin's own energy
    powered = set()
    for group in groups.values():
        for power in group.find("internal_power"):
            if "when" in power.attributes:
                raise liberty.LibertyError(f"line {power.line}: internal_power with a when condition is not checked")
            related = power.attributes.get("related_pin")
            if related is None:
                continue
            arc = timed.get((related, group.name))
            if arc is None:
                raise liberty.LibertyError(f"line {power.line}: internal_power of {group.name} from {related}, "
                                           "which has no timing group")
            if (related, group.name) in powered:
                raise liberty.LibertyError(f"line {power.line}: a second internal_power group from {related}")
            powered.add((related, group.name))
            edges = claimed_edges(spec, arc)
            expected = None
            if arc.timing_type in ASYNCHRONOUS_TYPES:
                expected, asserting = tuple(edges), next(iter(edges.values()))
                edges = {edge: edges.get(edge, asserting)
                         for edge in _held_edges(power, liberty.POWER_TABLES, ("power",))}
            kinds = tuple(f"{edge}_power" for edge in edges)
            for kind, table in _tables(power, kinds, header, liberty.POWER_TABLES).items():
                edge = kind.split("_")[0]
                for row, column in plan.energy_check_points(len(table.index_1), len(table.index_2)):
                    less = ()
                    if edges[edge] is not None:
                        less = claims.pin_probes(related, float(table.index_1[row]))
                    claims.add(kind, arc, table, row, column, less, edges[edge], expected)

    # input pin energy
    pinned = set()
    for group in groups.values():
        for power in group.find("internal_power"):
            if "related_pin" in power.attributes:
                continue
            if spec.pins[group.name].direction != "input":
                raise liberty.LibertyError(f"line {power.line}: internal_power without related_pin on {group.name}")
            if not spec.pin_states(group.name):
                raise liberty.LibertyError(f"line {power.line}: internal_power without related_pin on {group.name}, "
                                           "every edge of which moves an output, so no edge of it is its own")
            if group.name in pinned:
                raise liberty.LibertyError(f"line {power.line}: a second internal_power group on {group.name}")
            pinned.add(group.name)
            for kind, table in _tables(power, liberty.POWER_TABLES, header, liberty.POWER_TABLES, 1).items():
                for row in plan.pin_check_points(len(table.index_1)):
                    claims.add_pin(kind, group.name, table, row)
                for case in claims.pin_cases:
                    if (case.pin, case.table) == (group.name, kind):
                        claims.add_pin_case(kind, group.name, table, case)
    held = {entry.case for entry in claims.entries if entry.case}
    listed_pins = {row.pin for row in leftout.listed_pins() if row.cell == cell.name}
    for case in claims.pin_cases:
        if case.name in held:
            continue
        if case.pin not in listed_pins:
            raise liberty.LibertyError(f"pin energy case {case.name}: the file has no {case.table} of {case.pin}'s "
                                       "own internal_power to hold to it")
        claims.unchecked.append(f"pin energy case {case.name} is not checked: {case.pin} has no energy of its own "
                                "in the file, as signoff/pending lists")

    # coverage
    for arc in spec.arcs:
        if not any((arc.related_pin, arc.pin) == key for key in timed):
            raise liberty.LibertyError(f"the function of {arc.pin} depends on {arc.related_pin}, "
                                       "but there is no timing group")
        if (arc.related_pin, arc.pin) not in powered:
            raise liberty.LibertyError(f"the function of {arc.pin} depends on {arc.related_pin}, "
                                       "but there is no internal_power group")
    for name in spec.inputs:
        if name not in pinned and spec.pin_states(name):
            raise liberty.LibertyError(f"input {name} has no internal_power group of its own, though an edge of it "
                                       "can leave every output still")
    if not claims.entries:
        raise liberty.LibertyError(f"cell {cell.name} has no arc to check")
    claims.arcs = {(arc.related_pin, arc.pin, arc.timing_type): arc for arc in timed.values()}
    return claims


def grid_check_points(tables, kit_index, line):
    """Positions, in the index of a timing group's delay and transition tables, of the check points of the grid
    that the characterisation samples (the kit's index with a log midpoint in each interval). A written index
    holds every grid point, and may hold more where points were inserted between them; its tables share it."""
    first = next(iter(tables.values()))
    for table in tables.values():
        if list(table.index_1) != list(first.index_1) or list(table.index_2) != list(first.index_2):
            raise liberty.LibertyError(f"line {line}: the delay and transition tables of a timing group have "
                                       "different indices")
    grid = plan.delay_grid(*kit_index)
    places = []
    for written, axis, name in ((first.index_1, grid[0], "index_1"), (first.index_2, grid[1], "index_2")):
        found = []
        for value in axis:
            at = [number for number, point in enumerate(written) if math.isclose(point, value, rel_tol=1e-4)]
            if len(at) != 1:
                raise liberty.LibertyError(f"line {line}: {name} does not hold the grid point {value:.5g} once")
            found.append(at[0])
        places.append(found)
    return [(places[0][i], places[1][j]) for i, j in plan.check_points(len(grid[0]), len(grid[1]))]


def between_points(tables, checks):
    """Interval pairs of a timing group's index held out between index points: the one above each check point in
    both axes (below it at the last point), and for each table the pair where it bends most (plan.bend_interval).
    Each is simulated at its log centre and the tables are read there as OpenSTA reads them."""
    first = next(iter(tables.values()))
    last_row, last_column = len(first.index_1) - 2, len(first.index_2) - 2
    found = [(min(row, last_row), min(column, last_column)) for row, column in checks]
    for table in tables.values():
        found.append(plan.bend_interval(table.index_1, table.index_2, table.values,
                                        lambda read, value: fit.error_ratio(read, value, DELAY_SHARE, DELAY_FLOOR)))
    return sorted(set(found))


def _held_edges(group, allowed, names):
    """Output edges whose tables a timing or internal_power group holds, each with every table of that edge."""
    edges = {}
    for edge in ("rise", "fall"):
        kinds = [f"{name}_{edge}" if name == "cell" else f"{edge}_{name}" for name in names]
        present = [kind for kind in kinds if group.find(kind)]
        if present and len(present) != len(kinds):
            missing = sorted(set(kinds) - set(present))
            raise liberty.LibertyError(f"line {group.line}: {group.kind} has {', '.join(present)} but no "
                                       f"{', '.join(missing)}")
        if present:
            edges[edge] = None
    if not edges:
        raise liberty.LibertyError(f"line {group.line}: {group.kind} holds no {' or '.join(allowed)} table")
    return edges


def _claim_constraint(claims, spec, timing, pin, header, listed=()):
    """Checked entries of a constraint group, simulated by the criterion of the type the file claims.

    A table that signoff/pending lists for the group may be absent, because the characteriser leaves it out.
    """
    related = timing.attribute("related_pin")
    kind = timing.attribute("timing_type")
    if spec.sequential is None:
        raise liberty.LibertyError(f"line {timing.line}: {kind} on a cell with no ff group")
    model = next((constraint for constraint in bisect.constraints(spec)
                  if (constraint.timing_type, constraint.pin, constraint.related_pin) == (kind, pin.name, related)),
                 None)
    if model is None:
        raise liberty.LibertyError(f"line {timing.line}: {kind} of {pin.name} from {related} is not a constraint "
                                   "of this cell's function")
    states = dict(model.tables)
    for table in timing.groups:
        if table.kind not in liberty.CONSTRAINT_TABLES:
            raise liberty.LibertyError(f"line {table.line}: {table.kind} in a {kind} group is not checked")
        if table.kind not in states:
            raise liberty.LibertyError(f"line {table.line}: {table.kind} is an edge that {kind} of {pin.name} "
                                       "does not have")
    wanted = tuple(name for name in states if (pin.name, kind, name) not in listed or timing.find(name))
    for name, table in _tables(timing, wanted, header, liberty.CONSTRAINT_TABLES, 2 if model.two_axis else 1).items():
        if model.two_axis:
            for row, column, related_slew, constrained_slew, value in two_axis_checks(
                    claims, table, f"line {timing.line}: {name}"):
                claims.add_constraint(name, related, pin.name, kind, row, column, related_slew, constrained_slew,
                                      value, model, states[name])
            for case in claims.cases:
                if (case.library, case.cell, case.pin, case.timing_type, case.table) != (
                        claims.library, claims.base, pin.name, kind, name):
                    continue
                index_1, index_2 = [float(one) for one in table.index_1], [float(one) for one in table.index_2]
                try:
                    value = kitref.interpolate(table, case.related, case.constrained)
                except kitref.KitRefError as error:
                    raise liberty.LibertyError(f"line {timing.line}: {name}: probe case {case.name}: {error}") from None
                row = min(max(int(np.searchsorted(index_1, case.related)) - 1, 0), len(index_1) - 2)
                column = min(max(int(np.searchsorted(index_2, case.constrained)) - 1, 0), len(index_2) - 2)
                claims.add_constraint(name, related, pin.name, kind, row, column, case.related, case.constrained,
                                      value, model, states[name], case)
        else:
            where = f"line {timing.line}: {name}"
            for transition in pulse_checks(claims, table, where):
                row, value = pulse_at(table, transition, where)
                claims.add_constraint(name, related, pin.name, kind, row, 0, transition, transition, value, model,
                                      states[name])
            for case in claims.cases:
                if (case.library, case.cell, case.pin, case.timing_type, case.table) != (
                        claims.library, claims.base, pin.name, kind, name):
                    continue
                if case.constrained != case.related:
                    raise liberty.LibertyError(f"{where}: probe case {case.name} gives a pulse width two transitions")
                index = [float(one) for one in table.index_1]
                try:
                    value = kitref.interpolate(table, case.related)
                except kitref.KitRefError as error:
                    raise liberty.LibertyError(f"{where}: probe case {case.name}: {error}") from None
                row = min(max(int(np.searchsorted(index, case.related)) - 1, 0), len(index) - 2)
                claims.add_constraint(name, related, pin.name, kind, row, 0, case.related, case.related, value,
                                      model, states[name], case)
    return kind, pin.name, related


def kit_transitions(claims, where):
    try:
        if claims.pulse_kit is None:
            claims.pulse_kit, claims.constrained_kit = kitref.constraint_index(claims.library, claims.corner,
                                                                               claims.base)
        return claims.pulse_kit, claims.constrained_kit
    except (kitref.KitRefError, kit.KitError) as error:
        raise liberty.LibertyError(f"{where}: no kit constraint transitions: {error}") from None


def two_axis_checks(claims, table, where):
    """Checked entries of one two-axis table, placed by the index it was written on, which must hold the kit's
    transitions and their log midpoints: the four points where the log midpoints of the kit's intervals meet, and
    two points between index points in both axes (in the bend below the kit's second transition and in the last
    interval). Each is (row, column, related transition, constrained transition, the table read there); a point
    between index points carries the interval's row and column."""
    kit_related, kit_constrained = kit_transitions(claims, where)
    index_1, index_2 = [float(value) for value in table.index_1], [float(value) for value in table.index_2]
    try:
        points = plan.constraint_held_out(index_1, index_2, kit_related, kit_constrained)
    except plan.PlanError as error:
        raise liberty.LibertyError(f"{where}: no held-out points: {error}") from None
    found = []
    for related_slew, constrained_slew, on_index in points:
        if on_index:
            row, column = index_1.index(related_slew), index_2.index(constrained_slew)
            found.append((row, column, related_slew, constrained_slew, float(table.values[row, column])))
            continue
        try:
            value = kitref.interpolate(table, related_slew, constrained_slew)
        except kitref.KitRefError as error:
            raise liberty.LibertyError(f"{where}: {error}") from None
        found.append((int(np.searchsorted(index_1, related_slew)) - 1,
                      int(np.searchsorted(index_2, constrained_slew)) - 1, related_slew, constrained_slew, value))
    return found


def pulse_checks(claims, table, where):
    """Held-out transitions of one pulse-width table, placed by the index it was written on, which is the
    pulse index it was characterised with, so that they lie on no point of it."""
    kit_related, _ = kit_transitions(claims, where)
    try:
        return plan.pulse_check_transitions(table.index_1, kit_related)
    except plan.PlanError as error:
        raise liberty.LibertyError(f"{where}: no held-out pulse-width transitions: {error}") from None


def pulse_at(table, transition, where):
    """A one-axis table read as OpenSTA reads it, between two of its points: the interval and the value."""
    index = [float(value) for value in table.index_1]
    if any(abs(point - transition) <= 1e-6 * transition for point in index):
        raise liberty.LibertyError(f"{where}: the held-out transition {transition * 1e12:.4g} ps is a point of "
                                   "the table, so it checks nothing between points")
    if not index[0] < transition < index[-1]:
        raise liberty.LibertyError(f"{where}: the held-out transition {transition * 1e12:.4g} ps lies outside "
                                   f"the table's index ({index[0] * 1e12:.4g} to {index[-1] * 1e12:.4g} ps)")
    try:
        value = kitref.interpolate(table, transition)
    except kitref.KitRefError as error:
        raise liberty.LibertyError(f"{where}: {error}") from None
    return int(np.searchsorted(index, transition)) - 1, value


def _tables(group, kinds, header, allowed, dimensions=2):
    for inner in group.groups:
        if inner.kind not in allowed:
            raise liberty.LibertyError(f"line {inner.line}: {inner.kind} in {group.kind} is not checked")
        if inner.kind not in kinds:
            raise liberty.LibertyError(f"line {inner.line}: {inner.kind} in {group.kind} is an edge the arc "
                                       "does not make")
    tables = {}
    for kind in kinds:
        found = group.find(kind)
        if len(found) != 1:
            raise liberty.LibertyError(f"line {group.line}: {group.kind} has {len(found)} {kind} tables, expected one")
        table = liberty.read_table(found[0], header)
        if table.dimensions != dimensions:
            raise liberty.LibertyError(f"line {found[0].line}: {kind} has {table.dimensions} indices, "
                                       f"expected {dimensions}")
        tables[kind] = table
    return tables


# SIMULATION
@dataclass
class ValidationPlan:
    """Samples of one cell file's probes, with windows from the cell's own drive."""

    cell_file: object
    bench: object

    def __len__(self):
        return len(self.cell_file.probes)

    def probe_loads(self):
        loads = sorted({probe.load for probe in self.cell_file.probes if probe.timing_type != "input_pin"})
        return loads[0], max(loads[-1], loads[0] * 2)

    def probes(self):
        cell_file = self.cell_file
        slew = min(probe.slew for probe in cell_file.probes)
        return characterise.drive_probes(self.bench, cell_file.header, cell_file.spec, slew, self.probe_loads())

    def build(self, probe_figures):
        drive = sample.probe_drive(self.probe_loads(), probe_figures)
        cell_file = self.cell_file
        header, spec = cell_file.header, cell_file.spec
        planned = []
        for number, probe in enumerate(cell_file.probes):
            settle = drive.settle(probe.load)
            if probe.timing_type == "input_pin":
                one = sample.pin_sample(self.bench, header, spec, probe.related, probe.side, probe.slew, probe.load,
                                        settle)
            else:
                arc = cell_file.arcs[(probe.related, probe.pin, probe.timing_type)]
                one = characterise.render(self.bench, header, spec, arc, probe.side, probe.slew, probe.load, settle)
            planned.append((number, one))
        return drive, planned


def record_predictions(cell_file):
    """First-bracket centre of every held-out constraint point, from the characterisation record beside the file.

    A two-axis point takes the record's bisected grid read as the table is read; a pulse width takes the
    record's bisected widths on either side of its transition.
    The table under test is never the prediction, so a file whose labels are wrong still starts each bisection
    where a correct file would, and its runs are the ones a clean build already made.
    """
    if not cell_file.constraints:
        return {}
    path = Path(cell_file.path).with_suffix(".json")
    try:
        record = json.loads(path.read_text())
        entries = record["constraints"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValidationError(f"{cell_file.base}: no characterisation record of its constraints in {path} "
                              f"({error})") from None
    predictions = {}
    for entry in cell_file.constraints:
        for point in entry.points:
            found = [one for one in entries if isinstance(one, dict)
                     and (one.get("timing_type"), one.get("pin"), one.get("related_pin"), one.get("table"))
                     == (point.constraint.timing_type, point.constraint.pin, point.constraint.related_pin, point.table)
                     and one.get("side_state") == dict(point.state)
                     and one.get("history", bisect.BRIEF) == point.history]
            if len(found) != 1:
                raise ValidationError(f"{path}: {len(found)} records of {point.text()}, expected one")
            predictions[point] = record_value(found[0], point, path)
    return predictions


def record_written(cell_file):
    """Each delay and transition entry of an arc with several side states, with the state that the
    characterisation record beside the file says is written at its point: on an index point that state, between
    points the state of all four corners where they agree, else none (judged against the slowest state)."""
    wanted = [entry for entry in cell_file.entries if entry.table in liberty.DELAY_TABLES and len(entry.probes) > 1]
    if not wanted:
        return cell_file
    path = Path(cell_file.path).with_suffix(".json")
    try:
        rows = json.loads(path.read_text())["written"]
        found = {(row["related_pin"], row["pin"], row["edge"]):
                 ([float(value) for value in row["slews"]], [float(value) for value in row["loads"]],
                  np.array(row["states"], dtype=int)) for row in rows}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValidationError(f"{cell_file.base}: no record of the written side states in {path} "
                              f"({error})") from None
    entries = []
    for entry in cell_file.entries:
        if entry in wanted:
            edge = "rise" if "rise" in entry.table else "fall"
            # keyed by pins and edge, not by the label, which is what the file claims and the simulation judges
            key = (entry.related, entry.pin, edge)
            if key not in found:
                raise ValidationError(f"{path}: no written side states of {entry.related} to {entry.pin} {edge}")
            slews, loads, states = found[key]
            if states.shape != (len(slews), len(loads)) or states.min() < 0 or states.max() >= len(entry.probes):
                raise ValidationError(f"{path}: the written side states of {entry.related} to {entry.pin} {edge} "
                                      "do not fit its index and states")
            rows, columns = _near(slews, entry.slew), _near(loads, entry.load)
            chosen = {int(states[row, column]) for row in rows for column in columns}
            entry = replace(entry, written=chosen.pop() if len(chosen) == 1 else None)
        entries.append(entry)
    cell_file.entries = entries
    return cell_file


def _near(index, value):
    """The index point that a written (five-digit) value stands for, or the two points around a value between."""
    on = [number for number, point in enumerate(index) if math.isclose(point, value, rel_tol=1e-4)]
    if on:
        return on[:1]
    place = int(np.searchsorted(index, value))
    if not 0 < place < len(index):
        raise ValidationError(f"{value:.6g} lies outside the recorded index")
    return [place - 1, place]


def record_value(entry, point, path):
    try:
        done = [(bisect.Point(point.constraint, point.table, point.state, float(one["related"]),
                              float(one["constrained"]), point.history), float(one["value"]))
                for one in entry["points"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ValidationError(f"{path}: garbled bisected point of {point.text()} ({error})") from None
    if not done:
        raise ValidationError(f"{path}: no bisected point of {point.text()}")
    if not point.constraint.two_axis:
        return bisect.predict(done, point, bisect.NEIGHBOURS)
    related = sorted({one.related_slew for one, _ in done})
    constrained = sorted({one.constrained_slew for one, _ in done})
    known = {(one.related_slew, one.constrained_slew): value for one, value in done}
    if len(known) != len(done) or len(known) != len(related) * len(constrained):
        raise ValidationError(f"{path}: the record of {point.text()} does not hold every point of its index")
    grid = np.array([[known[x, y] for y in constrained] for x in related])
    try:
        return kitref.interpolate(liberty.Table(related, grid, constrained), point.related_slew,
                                  point.constrained_slew)
    except (kitref.KitRefError, liberty.LibertyError) as error:
        raise ValidationError(f"{path}: the record of {point.text()} gives no prediction ({error})") from None


def constraint_jobs(cell_file, test_bench, predictions=None):
    """The bisection jobs of a file's held-out constraint entries: one session for the cell a history, with one
    scan for each kind of constraint (and each pulsed pin) in the first.

    Each point's first bracket is centred on the characterisation record's value there. The first point of
    each kind is also scanned around its bisected passing end, as a second method. One session a history pays
    the model load once, where a session a kind paid it six times for a flip-flop.
    """
    predictions = record_predictions(cell_file) if predictions is None else predictions
    if not cell_file.constraints:
        return []
    found = []
    for history in bisect.EVERY_HISTORY:
        groups = {}
        for number, entry in enumerate(cell_file.constraints):
            points = tuple(point for point in entry.points if point.history == history)
            if points:
                groups.setdefault(characterise.session_part(entry.timing_type, entry.pin), []).append(
                    ((number, history), points))
        if not groups:
            continue
        tables = tuple(table for one in groups.values() for table in one)
        scans = () if found else tuple((one[0][0], one[0][1][0], None) for one in groups.values())
        part = "check_constraints" if history == bisect.BRIEF else f"check_constraints_{history}"
        found.append(bisect.Job(test_bench, cell_file.header, cell_file.spec, cell_file.smallest_load, tables, part,
                                predictions={point: predictions[point] for _, points in tables for point in points},
                                scans=scans))
    return found


def simulate_files(cell_files, build, jobs):
    """Edge figures of every probe, one run_jobs job per cell file, and the constraint bisections."""
    work, owners = [], []
    for number, cell_file in enumerate(cell_files):
        test_bench = sample.bench(cell_file.library, cell_file.corner, cell_file.spec, cell_file.header)
        work.append((test_bench, ValidationPlan(cell_file, test_bench)))
        owners.append((number, "arcs"))
        for job in constraint_jobs(cell_file, test_bench):
            work.append((test_bench, job))
            owners.append((number, "constraints"))
    runs = runner.run_jobs(work, workers=jobs, root=build)
    found = []
    for number in range(len(cell_files)):
        arcs = next(run for (owner, kind), run in zip(owners, runs) if owner == number and kind == "arcs")
        figures = [sample.edge_figures(one) for one in arcs["figures"]]
        traces, scans = {}, []
        for (owner, kind), run in zip(owners, runs):
            if owner == number and kind == "constraints":
                for key, found_traces in run["traces"].items():
                    traces.setdefault(key[0], []).extend(found_traces)
                scans += run["scans"]
        found.append({"figures": figures, "traces": traces, "scans": scans})
    return found


def simulated_value(table, states, less=(), input_edge=None, written=None):
    """Slowest side state for a delay, and for energy the mean over the states less the mean energy of the
    related pin's own edge. A transition is that of the written state (figures of one of the states) where its
    delay lies within the delay bound of the slowest, else that of the slowest state."""
    if not states:
        raise ValidationError(f"{table}: no side state was simulated")
    if written is not None and not any(written is state for state in states):
        raise ValidationError(f"{table}: the written state is not one of the states that make the edge")
    edge = "rise" if "rise" in table else "fall"
    try:
        if table in liberty.POWER_TABLES:
            value = statistics.fmean(_finite(state[f"{edge}_energy"], f"{edge}_energy") for state in states)
            if less:
                value -= statistics.fmean(_finite(state[f"{input_edge}_energy"], f"{input_edge}_energy")
                                          for state in less)
            return value
        delays = [_finite(state[f"cell_{edge}"], f"cell_{edge}") for state in states]
        slowest = delays.index(max(delays))
        if written is not None and table.endswith("_transition"):
            own = _finite(written[f"cell_{edge}"], f"cell_{edge}")
            if error_ratio(f"cell_{edge}", own, delays[slowest]) <= 1.0:
                return _finite(written[table], table)
        return _finite(states[slowest][table], table)
    except KeyError as error:
        raise ValidationError(f"{table}: the simulation gave no {error.args[0]}") from None


def compare_constraints(cell_file, traces):
    """Points of the constraint entries: the table value against the largest bisected state."""
    points = []
    for number, entry in enumerate(cell_file.constraints):
        found = traces.get(number)
        if not found or len(found) != len(entry.points):
            raise ValidationError(f"{cell_file.library} {cell_file.base}: {entry.pin} {entry.timing_type} "
                                  f"{entry.table} was not bisected in every state")
        simulated = max(_finite(trace.value, "bisected value") for trace in found)
        points.append(Point(cell_file.base, entry.table, entry.related, entry.pin, entry.row, entry.column,
                            entry.related_slew, entry.constrained_slew, entry.value, simulated, entry.timing_type,
                            cell_file.spec.sequential.kind))
        if entry.probe is not None:
            points.append(Point(cell_file.base, entry.table, entry.related, entry.pin, entry.row, entry.column,
                                entry.related_slew, entry.constrained_slew, entry.value, entry.probe.probe,
                                entry.timing_type, cell_file.spec.sequential.kind,
                                f"probe case {entry.probe.name}: the probe's own bisection"))
    return points


def scan_verdicts(scans, traces=None):
    """Each scan's boundary against its bisected passing end; a scan that does not change once misses."""
    found = []
    for scan in scans:
        entry = {"point": scan["point"], "centre_ps": scan["centre"] / 1e-12,
                 "pattern": "".join("P" if passed else "F" for _, passed in scan["results"])}
        try:
            boundary = bisect.scan_boundary(scan["results"])
        except bisect.BisectError as error:
            entry.update({"passed": False, "reason": str(error)})
        else:
            distance = abs(boundary - scan["centre"])
            entry.update({"boundary_ps": boundary / 1e-12, "distance_ps": distance / 1e-12,
                          "passed": distance <= SCAN_BOUND})
        found.append(entry)
    return found


def compare(cell_file, figures):
    if len(figures) != len(cell_file.probes):
        raise ValidationError(f"{cell_file.library} {cell_file.base}: {len(figures)} results "
                              f"for {len(cell_file.probes)} simulations")
    group = cell_file.spec.sequential.kind if cell_file.spec.sequential is not None else None
    points = []
    for entry in cell_file.entries:
        states = [figures[number] for number in entry.probes]
        simulated, note = None, claimed_miss(entry, states)
        if not note:
            written = None if entry.written is None else states[entry.written]
            simulated = simulated_value(entry.table, making_states(entry, states),
                                        [figures[number] for number in entry.less], entry.input_edge, written)
            if entry.case:
                note = f"{'pin energy' if entry.timing_type == 'input_pin' else 'arc probe'} case {entry.case}"
        points.append(Point(cell_file.base, entry.table, entry.related, entry.pin, entry.row, entry.column,
                            entry.slew, entry.load, entry.value, simulated, entry.timing_type, group, note,
                            entry.between))
    return points


def making_states(entry, states):
    """The side states whose figures judge an entry: every state, except that a clear or preset edge which only
    some states make (a release through an open latch) is judged on those."""
    if entry.expected is None:
        return states
    edge = "rise" if "rise" in entry.table else "fall"
    return [state for state in states if f"cell_{edge}" in state]


def claimed_miss(entry, states):
    """Why a clear or preset entry has no simulated value, or an empty string where it has one.

    The label says which output edge asserting the pin makes. Where that edge never came in a side state, or the
    table is of the other edge, the entry misses with its table value beside the reason.
    """
    if entry.expected is None:
        return ""
    if not states:
        raise ValidationError(f"{entry.table}: no side state was simulated")
    for expected in entry.expected:
        made = [state[f"cell_{expected}"] for state in states if f"cell_{expected}" in state]
        if not made or any(value is None for value in made):
            return f"the {expected} of {entry.pin} that {entry.timing_type} from {entry.related} claims never came"
    edge = "rise" if "rise" in entry.table else "fall"
    if edge not in entry.expected:
        return (f"{entry.timing_type} from {entry.related} makes {entry.pin} {' and '.join(entry.expected)}, so a "
                f"{edge} table has no edge to hold")
    return ""


# VERDICTS
def verdict_path(build, library, corner):
    return Path(build) / "reports" / f"validation_{kit.library_name(library)}_{corner}.json"


def write_verdicts(build, library, corner, run, verdicts):
    path = verdict_path(build, library, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    document = {
        "library": kit.library_name(library), "corner": corner, "run": run,
        "bounds": {"delay_share": DELAY_SHARE, "delay_floor_ps": DELAY_FLOOR / 1e-12,
                   "energy_fj": ENERGY_BOUND / 1e-15, "constraint_ps": CONSTRAINT_BOUND / 1e-12},
        "cells": verdicts,
    }
    path.write_text(json.dumps(document, indent=1, sort_keys=True) + "\n")
    return path


def read_verdicts(build, library, corner):
    full = kit.library_name(library)
    path = verdict_path(build, library, corner)
    if not path.is_file():
        raise ValidationError(f"no validation verdicts {path}, run validate first")
    try:
        document = json.loads(path.read_text())
    except (ValueError, OSError) as error:
        raise ValidationError(f"{path}: {error}") from None
    if not isinstance(document, dict) or document.get("library") != full or document.get("corner") != corner:
        raise ValidationError(f"{path}: not the verdicts of {full} at {corner}")
    verdicts = document.get("cells")
    if not isinstance(verdicts, dict) or not verdicts:
        raise ValidationError(f"{path}: no cell verdicts")
    folder = characterise.cell_folder(build, full, corner)
    for base, one in verdicts.items():
        if not isinstance(one, dict) or not isinstance(one.get("passed"), bool) or not isinstance(one.get("digest"), str):
            raise ValidationError(f"{path}: the verdict of {base} is garbled")
        # a verdict holds only for the file it was made from
        cell_path = folder / f"{base}.lib"
        if not cell_path.is_file() or file_digest(cell_path) != one["digest"]:
            raise ValidationError(f"{path}: {base} has changed or gone since it was validated, run validate again")
    return verdicts


# REPORT
def _share(value):
    return "never came" if value == math.inf else f"{value:.2f}"


def _quantity(value, unit):
    return "none" if value == math.inf else f"{value:.3g} {unit}"


def _where(described):
    if "related_ps" in described:
        return (f"{described['cell']} {described['pin']} {described['timing_type']} {described['table']} at "
                f"{described['related_ps']:.4g} ps {described['related_pin']}, {described['constrained_ps']:.4g} ps "
                f"{described['pin']}")
    if described.get("timing_type") == "input_pin":
        return f"{described['cell']} {described['pin']} {described['table']} at {described['slew_ps']:.4g} ps"
    where = (f"{described['cell']} {described['related_pin']} to {described['pin']} {described['timing_type']} "
             f"{described['table']} at {described['slew_ps']:.4g} ps, {described['load_ff']:.4g} fF")
    if described.get("note"):
        unit = described.get("unit", "")
        where += f" ({described['note']}; the table gives {described['table_value']:.4g} {unit})"
    return where


def _bin_label(number):
    if number == BINS:
        return "above 1.0"
    return f"{number / BINS:.1f} to {(number + 1) / BINS:.1f}"


def _class_row(title, points, unit):
    slowest = min(points, key=lambda point: (-point["ratio"], _order(point)))
    misses = sum(point["ratio"] > 1 for point in points)
    return (f"| {title} | {len(points)} | {misses} | {_share(slowest['ratio'])} | "
            f"{_quantity(slowest['error'], unit)} | {_where(slowest)} | "
            f"{_share(statistics.median(point['ratio'] for point in points))} | "
            f"{_quantity(statistics.median(point['error'] for point in points), unit)} |")


def _histogram_lines(title, points):
    counts = histogram(point["ratio"] for point in points)
    lines = [f"{title} ({len(points)} points):", "", "```"]
    lines += [f"{_bin_label(number):>10}  {count:4d}  {'#' * count}".rstrip() for number, count in enumerate(counts)]
    return lines + ["```", ""]


def _percent(value):
    return "none compared" if value is None else f"{value * 100:.1f}%"


def report_text(library, corner, run, verdicts, others):
    full = kit.library_name(library)
    every = [point for one in verdicts.values() for point in one["points"]]
    pooled = {kind: [point for point in every if CLASS_OF[point["table"]] == kind] for kind in CLASSES}
    def class_of(point):
        return arc_class(point["timing_type"], point.get("group"))

    arc_classes = [name for name in class_order() if any(class_of(point) == name for point in every)]
    lines = [
        f"Generated by python -m shelfchar validate, run {run}.",
        "",
        f"# Accuracy of {full} at {corner}",
        "",
        "We read every per-cell Liberty file back, simulate the cell again at the check points of each table "
        "and compare the table entry with the simulation. The check points come from the sample plan, and the fit "
        "of a delay, transition or energy table never uses its own check points. Each point is simulated at the index values as written in the "
        "file, in every side state that the cell's function sensitises, with the timing type and edges that the "
        "file claims. A delay entry is compared with the slowest state. Where an arc has several side states, the "
        "characterisation record beside the file names the state whose delay and transition each index point "
        "writes, and a transition entry is compared with that state's transition where its delay lies within the "
        "delay bound of the slowest, and otherwise, or between index points whose written states differ, with the "
        "slowest state's. An energy entry is compared with the mean over the states. An input pin's own energy "
        "is the mean over the states that leave every output still, and an arc's energy is compared less the "
        "related pin's own energy of the edge that makes it at that slew, as it is written; an input whose every "
        "edge moves an output, as an inverter's, has no energy of its own. A constraint entry (setup, hold, recovery, removal or pulse width) at a check point is "
        "bisected again with the criterion of the timing type that the file claims, in every sensitising state "
        "and from every history of the state before its edges that the characterisation bisects (held briefly by "
        "a preamble, held long from the operating point, and for the latch after a clear and release of RESET_B "
        "before the preamble), and compared with the largest. A latch's setup and recovery take their pushout on D to Q and "
        "RESET_B to Q and must hold after GATE closes, and its hold and removal must keep Q still. A clear or "
        "preset group is simulated as its label claims: an output edge that the label claims and that never comes "
        "is a miss of that arc with the table value beside it, and so is a table of an edge the label cannot make. A two-axis table (setup, hold, recovery, removal) is bisected again "
        "at the four index points where the log midpoints of the kit's intervals meet, which the characterisation "
        "bisected too, so these check what the file claims there, and is held out at two points between index "
        "points in both axes, in the bend below the kit's second transition and in the last interval, where the "
        "table is read by bilinear interpolation as OpenSTA reads it. A pulse width is held out between two points "
        "of its index, read by linear interpolation. Each probe case of tests/cases/constraint_probe_cases.toml, a "
        "point where an independent probe found a table optimistic, is bisected the same way, and the table read "
        "there is held both to that bisection and to the probe's own value. Each arc probe case of "
        "tests/cases/arc_probe_cases.toml is simulated in every side state and judged as a check point, with the "
        "table read there as OpenSTA reads it, and so is each pin energy case of tests/cases/pin_energy_cases.toml "
        "against the mean over the states that leave every output still.",
        "",
        "| Class | Tables | Bound per point |",
        "|---|---|---|",
    ]
    relative = (f"{DELAY_SHARE * 100:g} % of the simulated value or {DELAY_FLOOR / 1e-12:g} ps, "
                "whichever is larger")
    bounds = {"delay": relative, "transition": relative, "energy": f"{ENERGY_BOUND / 1e-15:g} fJ per edge",
              "constraint": f"{CONSTRAINT_BOUND / 1e-12:g} ps"}
    for kind, tables in CLASSES.items():
        lines.append(f"| {TITLES[kind]} | {', '.join(tables)} | {bounds[kind]} |")
    lines += [
        "",
        "The share of the bound is the error at a point divided by the bound at that point, "
        "so a point passes at a share of 1 or less.",
        "",
        "## Results",
        "",
        "| Class | Points | Misses | Worst share | Error at worst share | Point | Median share | Median error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    largest = []
    for kind in CLASSES:
        points = pooled[kind]
        if not points:
            lines.append(f"| {TITLES[kind]} | 0 | | | | | | |")
            continue
        unit = UNITS[kind][0]
        lines.append(_class_row(TITLES[kind], points, unit))
        biggest = min(points, key=lambda point: (-point["error"], _order(point)))
        largest.append(f"- {TITLES[kind]}: {_quantity(biggest['error'], unit)} "
                       f"(share {_share(biggest['ratio'])}) at {_where(biggest)}.")
    if largest:
        lines += ["", "The largest absolute error of each class, which can sit at another point than the worst share:", ""]
        lines += largest

    lines += ["", "## Results by arc class", "",
              "| Arc class | Class | Points | Misses | Worst share | Error at worst share | Point | Median share | "
              "Median error |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name in arc_classes:
        for kind in CLASSES:
            points = [point for point in pooled[kind] if class_of(point) == name]
            if points:
                lines.append(f"| {name} " + _class_row(TITLES[kind], points, UNITS[kind][0]))

    lines += ["", "## Between index points", "",
              "The delay and transition points held out between index points, which the results above include: in "
              "each timing group the log centre of the interval pair above each check point in both axes (below it "
              "at the last index point) and of the interval pair where a quadratic read of each table through three "
              "index points an axis departs most from the bilinear one. The table is read there as OpenSTA reads it.",
              "",
              "| Class | Points | Misses | Worst share | Error at worst share | Point | Median share | Median error |",
              "|---|---|---|---|---|---|---|---|"]
    for kind in ("delay", "transition"):
        points = [point for point in pooled[kind] if point.get("between")]
        lines.append(_class_row(TITLES[kind], points, UNITS[kind][0]) if points
                     else f"| {TITLES[kind]} | 0 | | | | | | |")

    lines += ["", "## Cells", "",
              "| Cell | " + " | ".join(f"{TITLES[kind]} worst share" for kind in CLASSES)
              + " | Verdict | Kit median | Kit delay | Kit transition |",
              "|---|" + "---|" * len(CLASSES) + "---|---|---|---|"]
    for base in sorted(verdicts):
        one = verdicts[base]
        shares = [_share(one["classes"][kind]["worst_ratio"]) if kind in one["classes"] else "not checked"
                  for kind in CLASSES]
        medians = one.get("kit", {})
        kit_cells = [_percent(medians.get(name, {}).get("median_abs")) if medians else "not compared"
                     for name in ("overall", "delay", "transition")]
        lines.append(f"| {base} | " + " | ".join(shares) + f" | {'pass' if one['passed'] else 'miss'} | "
                     + " | ".join(kit_cells) + " |")
    for base in sorted(verdicts):
        if verdicts[base].get("kit_error"):
            lines += ["", f"The kit comparison of {base}, which misses, was not made: {verdicts[base]['kit_error']}"]
    lines += ["", "A cell with a miss in any class is left out of the merged library. The kit median is the median "
              "of |ours - kit| / |kit| over every grid point of the kit's delay and transition tables of the cell, "
              "with our table read there by bilinear interpolation. The shipped tables come from extracted "
              "layout and ours from the plain netlist, so ours are expected to be faster.", ""]
    if others:
        lines.append("The other cells of the release list were not validated in this run: "
                     + ", ".join(f"{base} ({reason})" for base, reason in others) + ".")
    else:
        lines.append("Every cell of the release list was validated in this run.")

    lines += ["", "## Error histograms", "",
              "Count of check points per tenth of the bound, as a share of the bound.", ""]
    for kind in CLASSES:
        lines += _histogram_lines(TITLES[kind], pooled[kind])
    lines += ["By arc class, over every figure class:", ""]
    for name in arc_classes:
        lines += _histogram_lines(name[0].upper() + name[1:],
                                  [point for point in every if class_of(point) == name])

    scans = [(base, scan) for base, one in sorted(verdicts.items()) for scan in one.get("scans", [])]
    if scans:
        lines += ["## Second method for constraints", "",
                  "At the first held-out point of each kind of constraint (the pulse widths of each pin counting as "
                  "one kind) the skew was scanned in 0.25 ps steps across 4 ps around the bisected passing end, at the "
                  "confirmation setting. The boundary is halfway between the last failing and the first passing "
                  f"skew, and must lie within {SCAN_BOUND / 1e-12:g} ps of the bisected end.", "",
                  "| Cell | Point | Bisected, ps | Scanned boundary, ps | Distance, ps | Pattern | Verdict |",
                  "|---|---|---|---|---|---|---|"]
        for base, scan in scans:
            boundary = f"{scan['boundary_ps']:.2f}" if "boundary_ps" in scan else "none"
            distance = f"{scan['distance_ps']:.2f}" if "distance_ps" in scan else scan.get("reason", "")
            lines.append(f"| {base} | {scan['point']} | {scan['centre_ps']:.2f} | {boundary} | {distance} | "
                         f"`{scan['pattern']}` | {'pass' if scan['passed'] else 'miss'} |")
        lines.append("")
    lines += [
        "## Not checked",
        "",
        "- Table entries away from the check points and the points between index points above, including the "
        "fit points.",
        "- Leakage power, pin capacitance, area and the values of max_transition and max_capacitance. A file is "
        "validated only if every transition table of an output stays within its max_transition up to its "
        "max_capacitance.",
        "- Energy per side state. The table holds the mean over the states and only the mean is compared.",
        "- Constraint entries away from the checked points, which are six points of each two-axis table (four "
        "on its index and two between index points) and two transitions between the index points of each pulse "
        "width.",
        "- Non-unate combinational arcs and internal_power with a when condition. A file that holds any of them "
        "fails the run.",
        f"- Corners other than {corner}.",
        "",
    ]
    return "\n".join(lines)


def _order(described):
    return (described["cell"], described["table"], described["related_pin"], described["pin"],
            described.get("timing_type", ""), described["row"], described["column"])


def _others(bases):
    """Cells of the release list outside this run, with the reason."""
    found = []
    for base in cell_specs.read_list(RELEASE_LIST):
        if base in bases:
            continue
        described = (cell_specs.CELLS / f"{base}.toml").is_file()
        found.append((base, "not in this run" if described else "no cell description yet"))
    return found


def report_path(reports_folder, library, corner):
    return Path(reports_folder) / f"accuracy_{kit.library_name(library)}_{corner}.md"


# RUN
def validate_files(cell_files, simulate):
    """Verdict of each cell file, from the simulate function's figures."""
    results = simulate(cell_files)
    if len(results) != len(cell_files):
        raise ValidationError(f"{len(results)} simulation results for {len(cell_files)} cell files")
    verdicts = []
    for cell_file, result in zip(cell_files, results):
        if isinstance(result, dict):
            points = compare(cell_file, result["figures"]) + compare_constraints(cell_file, result["traces"])
            kinds = {characterise.session_part(entry.timing_type, entry.pin) for entry in cell_file.constraints}
            if len(result["scans"]) != len(kinds):
                raise ValidationError(f"{cell_file.library} {cell_file.base}: {len(result['scans'])} scans for "
                                      f"{len(kinds)} sessions of constraints")
            scans = scan_verdicts(result["scans"])
        else:
            if cell_file.constraints:
                raise ValidationError(f"{cell_file.base}: constraint entries were not simulated")
            points, scans = compare(cell_file, result), []
        one = judge_cell(points)
        if scans:
            one["scans"] = scans
            one["passed"] = one["passed"] and all(scan["passed"] for scan in scans)
        one["digest"] = cell_file.digest
        verdicts.append(one)
    return verdicts


def cases_outside(validated):
    """Probe cases of cells that this run does not validate, which are therefore not checked."""
    return [f"{kind} {case.name} is not checked: {case.library} {case.cell} is not validated in this run"
            for kind, cases in (("probe case", read_cases()), ("arc probe case", read_arc_cases()),
                                ("pin energy case", read_pin_cases()))
            for case in cases if (case.library, case.cell) not in validated]


def kit_medians(cell_file):
    """Median error of the file's delay and transition tables against the kit's, per class and overall."""
    try:
        summary = kitref.compare_file(cell_file.path, cell_file.library, cell_file.corner).summary()
    except (kitref.KitRefError, kit.KitError, liberty.LibertyError) as error:
        raise ValidationError(f"{cell_file.path}: no comparison with the kit: {error}") from None
    return {name: {"median_abs": entry["median_abs"], "median_signed": entry["median_signed"],
                   "points": entry["points"]} for name, entry in summary.items()}


def kit_constraints(cell_file):
    """Our constraint tables beside the kit's at its own grid points."""
    try:
        return kitref.constraint_file(cell_file.path, cell_file.library, cell_file.corner)
    except (kitref.KitRefError, kit.KitError, liberty.LibertyError, OSError) as error:
        raise ValidationError(f"{cell_file.path}: no constraint comparison with the kit: {error}") from None


def main(cells, corner, build, jobs, reports_folder, run, simulate=None, compare_kit=True):
    """cells: (library, base) pairs."""
    if not cells:
        raise ValidationError("no cells to validate")
    if simulate is None:
        def simulate(cell_files):
            return simulate_files(cell_files, build, jobs)

    # every file is read before any simulation starts
    libraries = list(dict.fromkeys(library for library, _ in cells))
    cell_files = []
    for library in libraries:
        header = kit.read_header(library, corner)
        folder = characterise.cell_folder(build, library, corner)
        cell_files += [read_cell_file(folder / f"{base}.lib", library, corner, base, header)
                       for one, base in cells if one == library]
    cell_files = [record_written(cell_file) for cell_file in cell_files]
    for cell_file in cell_files:
        for line in cell_file.unchecked:
            print(f"shelfchar: {cell_file.library} {cell_file.base}: {line}")
    for line in cases_outside({(cell_file.library, cell_file.base) for cell_file in cell_files}):
        print(f"shelfchar: {line}")
    verdicts = validate_files(cell_files, simulate)
    if compare_kit:
        for cell_file, one in zip(cell_files, verdicts):
            try:
                one["kit"] = kit_medians(cell_file)
            except ValidationError as error:
                # a file that already misses may claim an arc the kit has no partner for (a wrong label); the
                # miss stands and the comparison is reported as not made
                if one["passed"]:
                    raise
                one["kit"], one["kit_error"] = {}, str(error)

    missed = []
    for library in libraries:
        others = _others([base for one, base in cells if one == library])
        full = kit.library_name(library)
        mine = {cell_file.base: one for cell_file, one in zip(cell_files, verdicts) if cell_file.library == full}
        print(f"shelfchar: wrote {write_verdicts(build, full, corner, run, mine)}")
        path = report_path(reports_folder, full, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = report_text(full, corner, run, mine, others)
        rows = []
        if compare_kit:
            for cell_file in cell_files:
                if cell_file.library == full and cell_file.spec.sequential is not None:
                    rows += kit_constraints(cell_file)
        if rows:
            text += "\n" + kitref.constraint_report(rows, full)
        path.write_text(text)
        print(f"shelfchar: wrote {path}")
        for base, one in sorted(mine.items()):
            for scan in one.get("scans", []):
                if not scan["passed"]:
                    line = f"{full} {base}: the scan at {scan['point']} misses the bisected end"
                    print(f"shelfchar: {line}")
                    missed.append(line)
            for kind, summary in one["classes"].items():
                if not summary["passed"]:
                    line = (f"{full} {base}: {kind} misses its bound, share {_share(summary['worst_ratio'])} "
                            f"at {_where(summary['worst_at'])}")
                    print(f"shelfchar: {line}")
                    missed.append(line)
    return missed
