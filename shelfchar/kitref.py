import argparse
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shelfchar import kit, leftout, liberty

FLOOR = 1e-12  # seconds, smaller kit values are not compared

# Our index is written to five digits, so the kit's last hdll load (0.711374 pF) lies just past
# ours (0.71137 pF). A kit point that close to an end is taken at the end, never extrapolated.
SLACK = 5e-5  # relative to the end value

CLASSES = {
    "delay": ("cell_rise", "cell_fall"),
    "transition": ("rise_transition", "fall_transition"),
    "constraint": ("rise_constraint", "fall_constraint"),
}
CLASS_OF = {table: name for name, tables in CLASSES.items() for table in tables}
OVERALL = ("delay", "transition")  # the classes the sky130 reference check judges
TABLES = liberty.DELAY_TABLES + liberty.CONSTRAINT_TABLES


class KitRefError(Exception):
    pass


# KIT CELL

def _cell_start(name):
    return re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)')


class _Braces:
    """Brace depth of Liberty text fed line by line, skipping strings and comments."""

    def __init__(self):
        self.depth = 0
        self.opened = False
        self.comment = False
        self.string = False

    def feed(self, line):
        """Length of the line up to the brace that closes the group, or None while it is open."""
        position = 0
        while position < len(line):
            character = line[position]
            if self.comment:
                if line.startswith("*/", position):
                    self.comment = False
                    position += 1
            elif self.string:
                if character == "\\":
                    position += 1
                elif character == '"':
                    self.string = False
            elif line.startswith("/*", position):
                self.comment = True
                position += 1
            elif character == '"':
                self.string = True
            elif character == "{":
                self.depth += 1
                self.opened = True
            elif character == "}":
                self.depth -= 1
                if self.depth < 0:
                    raise KitRefError("unmatched '}'")
                if self.depth == 0:
                    return position + 1
            position += 1
        return None


def read_kit_cell(path, name):
    """The cell group of one cell, cut out of a Liberty file without parsing the rest."""
    start = _cell_start(name)
    lines = []
    braces = _Braces()
    try:
        with kit._open(path) as source:
            for line in source:
                if not lines:
                    if not start.match(line):
                        continue
                end = braces.feed(line)
                if end is not None:
                    lines.append(line[:end] + "\n")
                    break
                lines.append(line)
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise KitRefError(f"{path}: {error}") from None
    except KitRefError as error:
        raise KitRefError(f"{path}: cell {name}: {error}") from None
    if not lines:
        raise KitRefError(f"{path}: no cell {name}")
    if not braces.opened or braces.depth:
        raise KitRefError(f"{path}: cell {name} is not closed by the end of the file")

    try:
        return liberty.parse("".join(lines))
    except liberty.LibertyError as error:
        raise KitRefError(f"{path}: cell {name}: {error}") from None


def kit_cell(library, corner, name, root=None):
    """The kit's cell group and the header of the file it came from."""
    try:
        header = kit.read_header(library, corner, root)
    except kit.KitError as error:
        raise KitRefError(str(error)) from None
    return read_kit_cell(header.path, kit.cell_name(library, name)), header


def constraint_index(library, corner, name, root=None):
    """Related and constrained transitions (seconds) of the kit's first two-axis constraint table of a cell."""
    cell, header = kit_cell(library, corner, name, root)
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            for kind in liberty.CONSTRAINT_TABLES:
                for group in timing.find(kind):
                    try:
                        related, constrained = liberty.read_index(group, header)
                    except liberty.LibertyError as error:
                        raise KitRefError(f"{header.path}: {name}: {error}") from None
                    if constrained is not None:
                        return list(related), list(constrained)
    raise KitRefError(f"{header.path}: {name} has no two-axis constraint table")


# INTERPOLATION

def _place(axis, value, name, extrapolate=False):
    """Interval and fraction of a value on an index, allowing the rounding of its ends.

    With extrapolate, a value outside the index takes the end interval and a fraction outside 0 to 1,
    as OpenSTA reads a table past its index.
    """
    low, high = axis[0], axis[-1]
    if not extrapolate and value < low:
        if low - value > SLACK * abs(low):
            raise KitRefError(f"{name} {value:.6g} is below our index, which starts at {low:.6g}")
        value = low
    elif not extrapolate and value > high:
        if value - high > SLACK * abs(high):
            raise KitRefError(f"{name} {value:.6g} is above our index, which ends at {high:.6g}")
        value = high
    if len(axis) == 1:
        return 0, 0.0
    interval = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    return interval, (value - axis[interval]) / (axis[interval + 1] - axis[interval])


def interpolate(table, index_1, index_2=None, extrapolate=False):
    """Bilinear value of a table (linear for one index) at a point inside its index, or anywhere with
    extrapolate."""
    row, across = _place(table.index_1, index_1, "index_1", extrapolate)
    if table.index_2 is None:
        if index_2 is not None:
            raise KitRefError("a point with index_2 on a table without one")
        if len(table.index_1) == 1:
            return float(table.values[0])
        return float((1 - across) * table.values[row] + across * table.values[row + 1])
    if index_2 is None:
        raise KitRefError("a point without index_2 on a table with one")

    column, down = _place(table.index_2, index_2, "index_2", extrapolate)
    values = table.values
    if len(table.index_1) == 1:
        values = np.vstack([values, values])
    if len(table.index_2) == 1:
        values = np.hstack([values, values])
    return float((1 - across) * (1 - down) * values[row, column]
                 + across * (1 - down) * values[row + 1, column]
                 + (1 - across) * down * values[row, column + 1]
                 + across * down * values[row + 1, column + 1])


# PAIRING

@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    when: str | None = None

    def describe(self):
        text = f"{self.related_pin}->{self.pin} {self.timing_type}"
        return text if self.when is None else f"{text} when {self.when}"


@dataclass
class Pair:
    arc: Arc
    ours: liberty.Group
    kit: list  # kit timing groups, several only when the kit splits the arc by when
    slowest_of: tuple = ()  # when conditions of those groups, empty for a single group


def _arc(pin, timing):
    related = timing.attributes.get("related_pin")
    if related is None:
        return None
    return Arc(pin.name, related, timing.attributes.get("timing_type", "combinational"),
               timing.attributes.get("when"))


def _timings(cell, strict):
    found = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            arc = _arc(pin, timing)
            if arc is None:
                # the kit's bus muxes time a whole bus with related_bus_pins
                if strict:
                    raise KitRefError(f"line {timing.line}: timing group of pin {pin.name} has no related_pin")
                continue
            found.setdefault(arc, []).append(timing)
    return found


def pair_timings(ours, theirs):
    """Every timing group of our cell with its kit partner or partners."""
    mine, kits = _timings(ours, True), _timings(theirs, False)
    if not mine:
        raise KitRefError(f"{ours.name} has no timing group")
    pairs = []
    for arc, groups in mine.items():
        if len(groups) > 1:
            raise KitRefError(f"{ours.name}: {len(groups)} timing groups for {arc.describe()}")
        found = kits.get(arc, [])
        slowest_of = ()
        if not found and arc.when is None:
            found = [group for other, candidates in kits.items()
                     if (other.pin, other.related_pin, other.timing_type)
                     == (arc.pin, arc.related_pin, arc.timing_type)
                     for group in candidates]
            slowest_of = tuple(group.attributes["when"] for group in found)
        if not found:
            raise KitRefError(f"{ours.name}: the kit has no timing group for {arc.describe()}")
        if not slowest_of and len(found) > 1:
            # the kit splits a non-unate arc into one group per sense
            sense = groups[0].attributes.get("timing_sense")
            found = [group for group in found if group.attributes.get("timing_sense") == sense] or found
        if not slowest_of and len(found) > 1:
            raise KitRefError(f"{theirs.name}: {len(found)} timing groups for {arc.describe()}")
        pairs.append(Pair(arc, groups[0], found, slowest_of))
    return pairs


def _slowest(tables, where):
    first = tables[0]
    for other in tables[1:]:
        same = (np.array_equal(other.index_1, first.index_1)
                and (other.index_2 is None) == (first.index_2 is None)
                and (first.index_2 is None or np.array_equal(other.index_2, first.index_2)))
        if not same:
            raise KitRefError(f"{where}: the when groups have different indices")
    return liberty.Table(first.index_1, np.max([table.values for table in tables], axis=0), first.index_2)


# COMPARISON

@dataclass(frozen=True)
class Point:
    cell: str
    arc: Arc
    table: str
    row: int  # position in the kit's table
    column: int
    index_1: float  # seconds
    index_2: float | None  # farads, or seconds for a constraint
    ours: float
    kit: float

    @property
    def kind(self):
        return CLASS_OF[self.table]

    @property
    def compared(self):
        return abs(self.kit) >= FLOOR

    @property
    def error(self):
        if not self.compared:
            raise KitRefError(f"{self.describe()}: kit value is below the floor")
        return (self.ours - self.kit) / abs(self.kit)

    @property
    def place(self):
        return (self.cell, self.arc.pin, self.arc.related_pin, self.arc.timing_type, self.arc.when or "",
                self.table, self.row, self.column)

    def describe(self):
        where = f"{self.index_1 / 1e-12:.4g} ps"
        if self.index_2 is not None:
            scale, unit = (1e-12, "ps") if self.kind == "constraint" else (1e-15, "fF")
            where += f", {self.index_2 / scale:.4g} {unit}"
        return f"{self.cell} {self.arc.describe()} {self.table} at {where}"


@dataclass
class CellResult:
    cell: str
    points: list = field(default_factory=list)  # every kit grid point, compared or not
    slowest_of: list = field(default_factory=list)  # (arc, when conditions) compared with the slowest kit group
    one_sided: list = field(default_factory=list)  # (arc, table, side) constraint tables only one side holds

    def summary(self):
        return pool([self])


def compare_cells(ours, our_header, theirs, kit_header, left_out=()):
    """Our table at every grid point of each paired kit table. left_out holds (pin, timing_type, table) of the
    tables that our file leaves out because signoff/pending lists them; only the kit has those."""
    result = CellResult(ours.name)
    for pair in pair_timings(ours, theirs):
        arc = pair.arc
        if pair.slowest_of:
            result.slowest_of.append((arc, pair.slowest_of))
        for kind in TABLES:
            mine = pair.ours.find(kind)
            found = [group.find(kind) for group in pair.kit]
            where = f"{ours.name} {arc.describe()} {kind}"
            if len(mine) > 1 or any(len(tables) > 1 for tables in found):
                raise KitRefError(f"{where}: more than one {kind} table in a timing group")
            # the kit's flops split an arc by when into rise groups and fall groups
            held = [tables[0] for tables in found if tables]
            if not mine and not held:
                continue
            if not mine or not held:
                side = "ours" if mine else "kit"
                listed = side == "kit" and (arc.pin, arc.timing_type, kind) in left_out
                if kind in liberty.CONSTRAINT_TABLES or listed:
                    result.one_sided.append((arc, kind, side))
                    continue
                raise KitRefError(f"{where}: only {side} has this table")

            try:
                table = liberty.read_table(mine[0], our_header)
            except liberty.LibertyError as error:
                raise KitRefError(f"{ours.name}: {error}") from None
            try:
                tables = [liberty.read_table(group, kit_header) for group in held]
            except liberty.LibertyError as error:
                raise KitRefError(f"{theirs.name} in the kit: {error}") from None
            reference = _slowest(tables, where)
            for row, column, index_1, index_2, value, kit_value in _at_kit_points(table, reference, where):
                result.points.append(Point(ours.name, arc, kind, row, column, index_1, index_2, value, kit_value))
    if not result.points:
        raise KitRefError(f"{ours.name}: no table was paired with the kit")
    return result


def read_own_file(path, library, corner, model_section=""):
    """Cell group and header of a per-cell Liberty file of ours."""
    path = Path(path)
    try:
        top = liberty.parse(path.read_text())
        header = kit.header_from_group(top, library, corner, path, model_section)
    except OSError as error:
        raise KitRefError(f"{path}: {error.strerror}") from None
    except (liberty.LibertyError, kit.KitError, UnicodeDecodeError) as error:
        raise KitRefError(f"{path}: {error}") from None
    cells = top.find("cell")
    if len(cells) != 1:
        raise KitRefError(f"{path}: expected one cell, found {len(cells)}")
    return cells[0], header


def _own_and_kit(path, library, corner, root):
    """Our cell and header from a per-cell file, with the kit's cell of the same name and its header."""
    try:
        kit_header = kit.read_header(library, corner, root)
    except kit.KitError as error:
        raise KitRefError(str(error)) from None
    ours, header = read_own_file(path, library, corner, kit_header.model_section)
    if not ours.name.startswith(f"{kit_header.library}__"):
        raise KitRefError(f"{path}: {ours.name} is not a {kit_header.library} cell")
    theirs = read_kit_cell(kit_header.path, ours.name)
    return ours, header, theirs, kit_header


def compare_file(path, library, corner, root=None, left_out=None):
    """compare_cells on a per-cell file; left_out defaults to the tables of the cell that signoff/pending lists."""
    ours, header, theirs, kit_header = _own_and_kit(path, library, corner, root)
    if left_out is None:
        try:
            left_out = {(row.pin, row.timing_type, row.table) for row in leftout.listed() if row.cell == ours.name}
        except leftout.LeftOutError as error:
            raise KitRefError(str(error)) from None
    try:
        return compare_cells(ours, header, theirs, kit_header, left_out)
    except KitRefError as error:
        raise KitRefError(f"{path}: {error}") from None


# SUMMARIES

def worst(points):
    """The point with the largest absolute error, ties going to the first place in sorted order."""
    return min(points, key=lambda point: (-abs(point.error), point.place))


def summarise(points):
    points = list(points)
    compared = [point for point in points if point.compared]
    summary = {"points": len(compared), "not_compared": len(points) - len(compared),
               "median_abs": None, "median_signed": None, "worst": None}
    if compared:
        summary["median_abs"] = statistics.median(abs(point.error) for point in compared)
        summary["median_signed"] = statistics.median(point.error for point in compared)
        summary["worst"] = worst(compared)
    return summary


def pool(results):
    """Summary per class and over delay and transition together, from the points of several cells."""
    results = list(results)
    if not results:
        raise KitRefError("no cells to pool")
    points = [point for result in results for point in result.points]
    pooled = {kind: summarise(point for point in points if point.kind == kind)
              for kind in CLASSES if any(point.kind == kind for point in points)}
    pooled["overall"] = summarise(point for point in points if point.kind in OVERALL)
    return pooled


# CONSTRAINT TABLES

CONSTRAINT_TYPES = (
    "setup_rising", "hold_rising", "recovery_rising", "removal_rising",
    "setup_falling", "hold_falling", "recovery_falling", "removal_falling",
    "min_pulse_width",
)
RAMP_FLOOR = 0.01  # relative to the ramp time
PULSE_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}  # edge that starts the pulse


@dataclass(frozen=True)
class ConstraintRow:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str | None  # None only for a one-sided group without tables
    row: int | None = None  # position in the kit's table
    column: int | None = None
    related: float | None = None  # related pin transition, seconds
    constrained: float | None = None  # constrained pin transition, seconds, None for a pulse width
    ours: float | None = None  # seconds
    kit: float | None = None
    ramp_floor: bool = False  # kit pulse width within RAMP_FLOOR of the full ramp time
    missing_from: str | None = None  # "ours" or "kit" for a table only one side holds

    @property
    def difference(self):
        if self.ours is None or self.kit is None:
            return None
        return self.ours - self.kit


def _constraint_groups(cell, where):
    found = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            timing_type = timing.attributes.get("timing_type")
            if timing_type not in CONSTRAINT_TYPES:
                continue
            related = timing.attributes.get("related_pin")
            if related is None:
                raise KitRefError(f"{where}: line {timing.line}: {timing_type} group of pin {pin.name} "
                                  f"has no related_pin")
            key = (pin.name, related, timing_type)
            if key in found:
                raise KitRefError(f"{where}: two {timing_type} groups of pin {pin.name} related to {related}")
            found[key] = timing
    return found


def _constraint_order(key):
    pin, related, timing_type = key
    return pin, CONSTRAINT_TYPES.index(timing_type), related


def _constraint_table(timing, kind, where):
    if timing is None:
        return None
    found = timing.find(kind)
    if len(found) > 1:
        raise KitRefError(f"{where}: more than one {kind} table in a timing group")
    return found[0] if found else None


def _read_constraint(group, header, where):
    try:
        return liberty.read_table(group, header)
    except liberty.LibertyError as error:
        raise KitRefError(f"{where}: {error}") from None


def _at_kit_points(table, reference, where):
    """(row, column, index_1, index_2, ours, kit) at every entry of the kit's table, ours interpolated there."""
    if (reference.index_2 is None) != (table.index_2 is None):
        raise KitRefError(f"{where}: ours and the kit's table differ in dimensions")
    for position, kit_value in np.ndenumerate(reference.values):
        row = position[0]
        column = position[1] if len(position) > 1 else 0
        index_1 = float(reference.index_1[row])
        index_2 = None if reference.index_2 is None else float(reference.index_2[column])
        try:
            value = interpolate(table, index_1, index_2)
        except KitRefError as error:
            raise KitRefError(f"{where}: {error}") from None
        yield row, column, index_1, index_2, value, float(kit_value)


def _on_ramp_floor(kit_header, timing_type, kind, transition, kit_value):
    """A kit pulse width within RAMP_FLOOR of the full ramp time of its transition."""
    if timing_type != "min_pulse_width":
        return False
    ramp = kit_header.ramp(transition, PULSE_EDGES[kind])
    return abs(kit_value - ramp) <= RAMP_FLOOR * ramp


def constraint_rows(ours, our_header, theirs, kit_header):
    """Our constraint at each grid point of the kit's constraint tables, and the tables one side lacks."""
    mine = _constraint_groups(ours, ours.name)
    kits = _constraint_groups(theirs, f"{theirs.name} in the kit")
    rows = []
    for key in sorted(mine.keys() | kits.keys(), key=_constraint_order):
        pin, related, timing_type = key
        label = (ours.name, pin, related, timing_type)
        before = len(rows)
        for kind in liberty.CONSTRAINT_TABLES:
            where = f"{ours.name} {related}->{pin} {timing_type} {kind}"
            our_group = _constraint_table(mine.get(key), kind, where)
            kit_group = _constraint_table(kits.get(key), kind, where)
            if our_group is None and kit_group is None:
                continue
            if our_group is None or kit_group is None:
                rows.append(ConstraintRow(*label, kind, missing_from="ours" if our_group is None else "kit"))
                continue

            table = _read_constraint(our_group, our_header, ours.name)
            reference = _read_constraint(kit_group, kit_header, f"{theirs.name} in the kit")
            for row, column, index_1, index_2, value, kit_value in _at_kit_points(table, reference, where):
                floor = _on_ramp_floor(kit_header, timing_type, kind, index_1, kit_value)
                rows.append(ConstraintRow(*label, kind, row, column, index_1, index_2, value, kit_value, floor))

        if len(rows) == before and not (key in mine and key in kits):
            rows.append(ConstraintRow(*label, None, missing_from="ours" if key in kits else "kit"))
    return rows


def constraint_file(path, library, corner, root=None):
    ours, header, theirs, kit_header = _own_and_kit(path, library, corner, root)
    try:
        return constraint_rows(ours, header, theirs, kit_header)
    except KitRefError as error:
        raise KitRefError(f"{path}: {error}") from None


def _picoseconds(value, signed=False):
    if value is None:
        return ""
    text = f"{value / 1e-12:{'+' if signed else ''}.1f}"
    return "0.0" if text in ("+0.0", "-0.0") else text


def _transition(value):
    return "" if value is None else f"{value / 1e-12:.4g}"


def _count(number, one, several, start=False):
    if number == 0:
        return f"{'No' if start else 'no'} {one}"
    return f"{number} {one if number == 1 else several}"


def _note(row):
    if row.missing_from == "kit":
        return "not in the kit"
    if row.missing_from == "ours":
        return "not in our file"
    return "on the kit's ramp floor" if row.ramp_floor else ""


def constraint_report(rows, library):
    """Markdown note on one library's constraint rows, one table per cell."""
    try:
        name = kit.library_name(library)
    except kit.KitError as error:
        raise KitRefError(str(error)) from None
    rows = list(rows)
    compared = [row for row in rows if row.missing_from is None]
    one_sided = len(rows) - len(compared)
    floors = sum(row.ramp_floor for row in compared)

    lines = [f"## Constraint tables of {name} against the kit", "",
             "We compare our setup, hold, recovery, removal and minimum pulse width tables with the kit's "
             "shipped tables at the kit's own grid points. Our value at each point is interpolated from our "
             "table at the kit's related and constrained pin transitions, and the difference is ours minus "
             "the kit's, in picoseconds rounded to 0.1 ps. A positive difference means that we ask for the "
             "larger margin. "
             f"A kit pulse width within {RAMP_FLOOR * 100:g} % of the full rail-to-rail ramp time of its "
             "transition is marked as on the ramp floor, because there the kit's value follows the input "
             "ramp and tells little about the cell.", ""]
    if compared:
        differences = [row.difference for row in compared]
        lines.append(f"We compared {len(compared)} points, and the differences range from "
                     f"{_picoseconds(min(differences), True)} ps to {_picoseconds(max(differences), True)} ps. "
                     f"{_count(floors, 'kit value lies', 'kit values lie', True)} on the ramp floor, and "
                     f"{_count(one_sided, 'table is', 'tables are')} held by one side only.")
    elif rows:
        lines.append(f"No table is held by both sides, and {_count(one_sided, 'table is', 'tables are')} "
                     "held by one side only.")
    else:
        lines.append("Neither side has a constraint table.")

    for cell in dict.fromkeys(row.cell for row in rows):
        lines += ["", f"### {cell}", "",
                  "| Pin | Timing type | Related pin | Table | Related transition (ps) "
                  "| Constrained transition (ps) | Ours (ps) | Kit (ps) | Ours minus kit (ps) | Note |",
                  "|---|---|---|---|---:|---:|---:|---:|---:|---|"]
        for row in rows:
            if row.cell != cell:
                continue
            cells = (row.pin, row.timing_type, row.related_pin, row.table or "", _transition(row.related),
                     _transition(row.constrained), _picoseconds(row.ours), _picoseconds(row.kit),
                     _picoseconds(row.difference, True), _note(row))
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def _share(value):
    return "none compared" if value is None else f"{value * 100:.2f} %"


def _lines(summary, label):
    text = f"{label:<11} median {_share(summary['median_abs'])}"
    if summary["points"]:
        text += f", signed {_share(summary['median_signed'])}"
    text += f" ({summary['points']} points"
    if summary["not_compared"]:
        text += f", {summary['not_compared']} under {FLOOR / 1e-12:g} ps not compared"
    text += ")"
    lines = [text]
    if summary["worst"] is not None:
        point = summary["worst"]
        lines.append(f"{'':<11} worst {point.error * 100:+.2f} % at {point.describe()} "
                     f"(ours {point.ours / 1e-12:.4g} ps, kit {point.kit / 1e-12:.4g} ps)")
    return lines


def report(summary, indent="  "):
    lines = _lines(summary["overall"], "overall")
    for kind in CLASSES:
        if kind in summary:
            lines += _lines(summary[kind], kind)
    return [indent + line for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shelfchar.kitref",
                                     description="Compare per-cell Liberty tables with the kit's shipped tables.")
    parser.add_argument("--library", required=True, help="hd, hdll or a full library name")
    parser.add_argument("--corner", required=True)
    parser.add_argument("files", nargs="+", metavar="FILE")
    options = parser.parse_args(argv)

    results = []
    for path in options.files:
        try:
            result = compare_file(path, options.library, options.corner)
        except (KitRefError, kit.KitError) as error:
            print(f"kitref: {error}", file=sys.stderr)
            return 2
        results.append(result)
        print(f"{path}: {result.cell}")
        print("\n".join(report(result.summary())))
        for arc, whens in result.slowest_of:
            print(f"  {arc.describe()} is compared with the slowest of the kit's {len(whens)} when groups")
        for arc, table, side in result.one_sided:
            holder = "our file" if side == "ours" else "the kit"
            print(f"  {arc.describe()} {table} is only in {holder} and not compared")

    print(f"pooled over {len(results)} file{'s' if len(results) > 1 else ''}:")
    print("\n".join(report(pool(results))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
