import re
from dataclasses import dataclass, field
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

import numpy as np

DIGITS = 5  # significant digits of every cell number
INDENT = "  "  # a level; four spaces came to a fifth of a latch file, past the size limit

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TIMING_TABLES = DELAY_TABLES + CONSTRAINT_TABLES
POWER_TABLES = ("rise_power", "fall_power")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

# template stem by variable set; the name adds the index sizes, as in delay_13x13
TEMPLATES = {
    ("input_net_transition", "total_output_net_capacitance"): "delay",
    ("input_net_transition",): "slew",
    ("input_transition_time", "total_output_net_capacitance"): "energy",
    ("input_transition_time",): "input_energy",
    ("related_pin_transition", "constrained_pin_transition"): "constraint",
    ("related_pin_transition",): "related_slew",
}
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

# name, pg_type, related_bias_pin, physical_connection, as the kit writes them
DEFAULT_PG_PINS = (
    ("VPWR", "primary_power", "VPB", None),
    ("VGND", "primary_ground", "VNB", None),
    ("VPB", "nwell", None, "device_layer"),
    ("VNB", "pwell", None, "device_layer"),
)


class LibertyError(Exception):
    pass


# DATA CLASSES

@dataclass
class Table:
    index_1: np.ndarray
    values: np.ndarray
    index_2: np.ndarray | None = None

    def __post_init__(self):
        self.index_1 = _axis(self.index_1, "index_1")
        if self.index_2 is not None:
            self.index_2 = _axis(self.index_2, "index_2")
        shape = (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != shape:
            raise LibertyError(f"table values have shape {self.values.shape}, index gives {shape}")
        if not np.all(np.isfinite(self.values)):
            raise LibertyError("table values are not all finite")

    @property
    def dimensions(self):
        return 1 if self.index_2 is None else 2


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    tables: dict = field(default_factory=dict)


@dataclass
class InternalPower:
    related_pin: str | None = None
    rise_power: Table | None = None
    fall_power: Table | None = None
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: list = field(default_factory=list)
    internal_power: list = field(default_factory=list)
    extra: dict = field(default_factory=dict)  # written as given, in library units


@dataclass
class Leakage:
    value: float
    when: str | None = None


@dataclass
class Sequential:
    kind: str  # ff or latch
    names: tuple
    attributes: dict = field(default_factory=dict)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str | None = None
    related_bias_pin: str | None = None
    physical_connection: str | None = None

    @property
    def supply(self):
        return self.voltage_name or self.name


@dataclass
class Cell:
    name: str
    area: float  # square microns, as in the LEF
    pins: list
    leakage: list = field(default_factory=list)
    cell_leakage_power: float | None = None
    sequential: Sequential | None = None
    pg_pins: list | None = None

    def power_pins(self):
        if self.pg_pins is None:
            return [PgPin(name, pg_type, related_bias_pin=bias, physical_connection=connection)
                    for name, pg_type, bias, connection in DEFAULT_PG_PINS]
        return list(self.pg_pins)


def _axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) == 0:
        raise LibertyError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(axis)):
        raise LibertyError(f"{name} is not all finite")
    if np.any(np.diff(axis) <= 0):
        raise LibertyError(f"{name} is not strictly increasing")
    return axis


# PARSER

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex_attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int = 0
    span: tuple = (0, 0)  # character offsets of the group in the parsed text

    @property
    def name(self):
        return self.args[0] if self.args else None

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def group(self, kind, name=None):
        found = self.find(kind, name)
        label = kind if name is None else f"{kind} ({name})"
        if len(found) != 1:
            raise LibertyError(f"line {self.line}: {self.kind} has {len(found)} {label} groups, expected one")
        return found[0]

    def complex(self, name):
        return [args for key, args in self.complex_attributes if key == name]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"line {self.line}: {self.kind} {self.name or ''} has no {name}")
        return self.attributes[name]


_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)


def _tokens(text):
    line = 1
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(f"line {line}: comment is not closed")
            if text[position] == '"':
                raise LibertyError(f"line {line}: string is not closed")
            raise LibertyError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "newline":
            yield "newline", value, line, position
        elif kind == "string":
            body = value[1:-1]
            body = re.sub(r"\\[ \t\r]*\n", "", body)
            yield "string", body, line, position
        elif kind in ("punct", "word"):
            yield kind, value, line, position
        line += value.count("\n")
        position = match.end()
    yield "end", "", line, position


class _Parser:
    def __init__(self, text):
        self.tokens = list(_tokens(text))
        self.index = 0

    def peek(self, skip_newlines=True):
        index = self.index
        while skip_newlines and self.tokens[index][0] == "newline":
            index += 1
        return self.tokens[index]

    def take(self, skip_newlines=True):
        while skip_newlines and self.tokens[self.index][0] == "newline":
            self.index += 1
        token = self.tokens[self.index]
        if token[0] != "end":
            self.index += 1
        return token

    def statements(self, parent):
        while True:
            kind, value, line, position = self.take()
            if kind == "end":
                if parent is not None:
                    raise LibertyError(f"line {parent.line}: {parent.kind} group is not closed "
                                       f"by the end of the text at line {line}")
                return
            if kind == "punct" and value == "}":
                if parent is None:
                    raise LibertyError(f"line {line}: unmatched '}}'")
                parent.span = (parent.span[0], position + 1)
                return
            if kind != "word":
                raise LibertyError(f"line {line}: unexpected {value!r}")
            self.statement(parent, value, line, position)

    def statement(self, parent, name, line, position):
        kind, value, _, _ = self.take(skip_newlines=False)
        if kind == "punct" and value == "(":
            args = self.arguments(name, line)
            kind, value, _, _ = self.peek()
            if kind == "punct" and value == "{":
                self.take()
                group = Group(name, args, line=line, span=(position, position))
                self.statements(group)
                (self.top if parent is None else parent.groups).append(group)
                return
            if parent is None:
                raise LibertyError(f"line {line}: {name} is outside any group")
            if kind == "punct" and value == ";":
                self.take()
            parent.complex_attributes.append((name, args))
            return

        if not (kind == "punct" and value == ":"):
            raise LibertyError(f"line {line}: cannot parse statement {name!r}")
        if parent is None:
            raise LibertyError(f"line {line}: {name} is outside any group")
        words = []
        while True:
            kind, value, _, _ = self.peek(skip_newlines=False)
            if kind in ("word", "string"):
                words.append(value)
                self.take(skip_newlines=False)
            elif kind == "punct" and value == ";":
                self.take(skip_newlines=False)
                break
            elif kind in ("newline", "end") or (kind == "punct" and value == "}"):
                break
            else:
                raise LibertyError(f"line {line}: unexpected {value!r} in {name}")
        if not words:
            raise LibertyError(f"line {line}: {name} has no value")
        if name in parent.attributes:
            raise LibertyError(f"line {line}: {name} is given twice")
        parent.attributes[name] = " ".join(words)

    def arguments(self, name, line):
        args = []
        words = []
        while True:
            kind, value, token_line, _ = self.take()
            if kind in ("word", "string"):
                words.append(value)
            elif kind == "punct" and value in ",)":
                if words:
                    args.append(" ".join(words))
                elif value == "," or args:
                    raise LibertyError(f"line {token_line}: empty argument in {name}")
                words = []
                if value == ")":
                    return args
            elif kind == "end":
                raise LibertyError(f"line {line}: {name} ( is not closed")
            else:
                raise LibertyError(f"line {token_line}: unexpected {value!r} in {name}")


def parse(text):
    parser = _Parser(text)
    parser.top = []
    parser.statements(None)
    if len(parser.top) != 1:
        raise LibertyError(f"expected one top-level group, found {len(parser.top)}")
    return parser.top[0]


_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def to_number(text, where="value"):
    if not _NUMBER.fullmatch(text.strip()):
        raise LibertyError(f"{where}: {text.strip()!r} is not a number")
    return float(text)


def numbers(text, where="list"):
    return [to_number(item, where) for item in text.split(",")]


def index_values(group, name):
    found = group.complex(name)
    if not found:
        return None
    if len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"line {group.line}: {group.kind} has a malformed {name}")
    return numbers(found[0][0], f"line {group.line}: {group.kind} {name}")


def tables(group):
    """Every table group below group, at any depth."""
    for child in group.groups:
        if child.kind in TIMING_TABLES + POWER_TABLES:
            yield child
        else:
            yield from tables(child)


def _scale(value, unit):
    # decimal product, so that 0.01 ns reads back as exactly 1e-11 s
    return float(Decimal(repr(value)) * Decimal(repr(unit)))


def table_units(kind, header):
    if kind in DELAY_TABLES:
        return header.time_unit, header.time_unit, header.capacitive_load_unit
    if kind in CONSTRAINT_TABLES:
        return header.time_unit, header.time_unit, header.time_unit
    if kind in POWER_TABLES:
        return header.energy_unit, header.time_unit, header.capacitive_load_unit
    raise LibertyError(f"{kind} is not a table this reader knows")


def read_index(group, header):
    _, unit_1, unit_2 = table_units(group.kind, header)
    index_1 = index_values(group, "index_1")
    index_2 = index_values(group, "index_2")
    if index_1 is None:
        raise LibertyError(f"line {group.line}: {group.kind} has no index_1")
    index_1 = [_scale(value, unit_1) for value in index_1]
    if index_2 is not None:
        index_2 = [_scale(value, unit_2) for value in index_2]
    return index_1, index_2


def read_table(group, header):
    value_unit = table_units(group.kind, header)[0]
    index_1, index_2 = read_index(group, header)
    rows = group.complex("values")
    if len(rows) != 1:
        raise LibertyError(f"line {group.line}: {group.kind} has {len(rows)} values statements")
    where = f"line {group.line}: {group.kind} values"
    rows = [numbers(row, where) for row in rows[0]]
    if index_2 is None:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise LibertyError(f"{where}: expected one row of {len(index_1)}")
        values = rows[0]
    else:
        if len(rows) != len(index_1):
            raise LibertyError(f"{where}: {len(rows)} rows, index_1 has {len(index_1)}")
        for position, row in enumerate(rows, 1):
            if len(row) != len(index_2):
                raise LibertyError(f"{where}: row {position} has {len(row)} values, index_2 has {len(index_2)}")
        values = rows
    try:
        return Table(index_1, np.asarray(values) * value_unit, index_2)
    except LibertyError as error:
        raise LibertyError(f"line {group.line}: {group.kind}: {error}") from None


def quantity(text, unit, where="value"):
    """A number of the file in SI units, scaled as the tables are."""
    return _scale(to_number(text, where), unit)


def in_units(value, unit):
    """A quantity in library units, by decimal division, so that a number read from the file divides back to
    exactly the number written."""
    return float(Decimal(repr(float(value))) / Decimal(repr(unit)))


# WRITER

def number(value, digits=DIGITS):
    text = f"{float(value):.{digits}g}"
    return "0" if text == "-0" else text


def number_below(value, digits=DIGITS):
    """The largest number of that many significant digits at or below a positive value."""
    exact = Decimal(repr(float(value)))
    if not exact > 0:
        raise LibertyError(f"{value!r} is not a positive number")
    step = Decimal(1).scaleb(exact.adjusted() - digits + 1)
    return float(exact.quantize(step, rounding=ROUND_FLOOR))


def written(value, unit):
    """A quantity as it reads back from the file."""
    return quantity(number(value / unit), unit)


def written_table(kind, table, header):
    """A table as it reads back from the file, every number rounded as the writer rounds it."""
    value_unit, unit_1, unit_2 = table_units(kind, header)
    index_1 = [written(value, unit_1) for value in table.index_1]
    index_2 = None if table.index_2 is None else [written(value, unit_2) for value in table.index_2]
    values = [to_number(number(value / value_unit)) for value in table.values.ravel()]
    return Table(index_1, np.reshape(values, table.values.shape) * value_unit, index_2)


def _exact(value):
    return number(value, 12)


def _quote(text):
    return f'"{text}"'


@dataclass(frozen=True)
class Template:
    group: str
    variables: tuple
    indices: tuple  # one tuple of numbers per variable

    def lines(self, name):
        lines = [f"{self.group} ({_quote(name)}) {{"]
        for position, variable in enumerate(self.variables, 1):
            lines.append(f"{INDENT}variable_{position} : {variable};")
        for position, index in enumerate(self.indices, 1):
            row = ", ".join(number(value) for value in index)
            lines.append(f"{INDENT}index_{position} ({_quote(row)});")
        lines.append("}")
        return lines


def _template(kind, table):
    if kind in DELAY_TABLES:
        variables = ("input_net_transition", "total_output_net_capacitance")
    elif kind in CONSTRAINT_TABLES:
        variables = ("related_pin_transition", "constrained_pin_transition")
    elif kind in POWER_TABLES:
        variables = ("input_transition_time", "total_output_net_capacitance")
    else:
        raise LibertyError(f"{kind} is not a table this writer knows")
    variables = variables[:table.dimensions]
    group = "power_lut_template" if kind in POWER_TABLES else "lu_table_template"
    sizes = [len(table.index_1)] + ([] if table.index_2 is None else [len(table.index_2)])

    # The template index holds the point numbers 1 to n, as the kit's templates do: every
    # table carries its own index, and ABC asserts only that the sizes agree.
    name = TEMPLATES[variables] + "_" + "x".join(str(size) for size in sizes)
    indices = tuple(tuple(float(point) for point in range(1, size + 1)) for size in sizes)
    return name, Template(group, variables, indices)


class _Writer:
    def __init__(self, header):
        self.header = header
        self.lines = []
        self.templates = {}
        self.supplies = set()

    def put(self, depth, text):
        self.lines.append(INDENT * depth + text)

    def simple(self, depth, name, value):
        self.put(depth, f"{name} : {value};")

    def table(self, depth, kind, table):
        name, template = _template(kind, table)
        self.templates[name] = template
        value_unit, unit_1, unit_2 = table_units(kind, self.header)
        self.put(depth, f"{kind} ({_quote(name)}) {{")
        row = ", ".join(number(value / unit_1) for value in table.index_1)
        self.put(depth + 1, f"index_1 ({_quote(row)});")
        if table.index_2 is None:
            row = ", ".join(number(value / value_unit) for value in table.values)
            self.put(depth + 1, f"values ({_quote(row)});")
        else:
            row = ", ".join(number(value / unit_2) for value in table.index_2)
            self.put(depth + 1, f"index_2 ({_quote(row)});")
            rows = [_quote(", ".join(number(value / value_unit) for value in values))
                    for values in table.values]
            self.put(depth + 1, "values (" + rows[0] + (", \\" if len(rows) > 1 else ");"))
            for position, text in enumerate(rows[1:], 2):
                self.put(depth + 2, text + (", \\" if position < len(rows) else ");"))
        self.put(depth, "}")

    def cell(self, cell):
        header = self.header
        self.put(1, f"cell ({_quote(cell.name)}) {{")
        self.simple(2, "area", _exact(cell.area))
        if cell.cell_leakage_power is not None:
            self.simple(2, "cell_leakage_power", number(cell.cell_leakage_power / header.leakage_power_unit))
        for leakage in cell.leakage:
            self.put(2, "leakage_power () {")
            self.simple(3, "value", number(leakage.value / header.leakage_power_unit))
            if leakage.when is not None:
                self.simple(3, "when", _quote(leakage.when))
            self.put(2, "}")

        power_pins = cell.power_pins()
        primary = {pg_pin.pg_type: pg_pin.name for pg_pin in power_pins}
        for pg_type in ("primary_power", "primary_ground"):
            if pg_type not in primary:
                raise LibertyError(f"{cell.name} has no {pg_type} pg_pin")
        power_names = {pg_pin.name for pg_pin in power_pins}
        for pg_pin in power_pins:
            if pg_pin.related_bias_pin is not None and pg_pin.related_bias_pin not in power_names:
                raise LibertyError(f"{cell.name}: related_bias_pin {pg_pin.related_bias_pin} "
                                   f"of {pg_pin.name} is not a pg_pin of the cell")
            self.supplies.add(pg_pin.supply)
            self.put(2, f"pg_pin ({_quote(pg_pin.name)}) {{")
            self.simple(3, "pg_type", _quote(pg_pin.pg_type))
            if pg_pin.related_bias_pin is not None:
                self.simple(3, "related_bias_pin", _quote(pg_pin.related_bias_pin))
            if pg_pin.physical_connection is not None:
                self.simple(3, "physical_connection", _quote(pg_pin.physical_connection))
            self.simple(3, "voltage_name", _quote(pg_pin.supply))
            self.put(2, "}")

        if cell.sequential is not None:
            sequential = cell.sequential
            names = ", ".join(_quote(name) for name in sequential.names)
            self.put(2, f"{sequential.kind} ({names}) {{")
            for name, value in sequential.attributes.items():
                self.simple(3, name, _quote(value))
            self.put(2, "}")

        for pin in cell.pins:
            self.pin(pin, primary["primary_power"], primary["primary_ground"])
        self.put(1, "}")

    def pin(self, pin, power, ground):
        header = self.header
        self.put(2, f"pin ({_quote(pin.name)}) {{")
        self.simple(3, "direction", _quote(pin.direction))
        if pin.function is not None:
            self.simple(3, "function", _quote(pin.function))
        if pin.clock:
            self.simple(3, "clock", '"true"')
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            value = getattr(pin, name)
            if value is not None:
                self.simple(3, name, number(value / header.capacitive_load_unit))
        if pin.max_transition is not None:
            self.simple(3, "max_transition", number(pin.max_transition / header.time_unit))
        self.simple(3, "related_power_pin", _quote(power))
        self.simple(3, "related_ground_pin", _quote(ground))
        for name, value in pin.extra.items():
            if isinstance(value, bool):
                value = _quote("true" if value else "false")
            elif isinstance(value, (int, float)):
                value = number(value)
            else:
                value = _quote(value)
            self.simple(3, name, value)

        for power_group in pin.internal_power:
            self.put(3, "internal_power () {")
            if power_group.related_pin is not None:
                self.simple(4, "related_pin", _quote(power_group.related_pin))
            if power_group.when is not None:
                self.simple(4, "when", _quote(power_group.when))
            for kind in POWER_TABLES:
                table = getattr(power_group, kind)
                if table is not None:
                    self.table(4, kind, table)
            self.put(3, "}")

        for timing in pin.timings:
            unknown = set(timing.tables) - set(TIMING_TABLES)
            if unknown:
                raise LibertyError(f"pin {pin.name}: unknown timing tables {sorted(unknown)}")
            self.put(3, "timing () {")
            self.simple(4, "related_pin", _quote(timing.related_pin))
            if timing.timing_sense is not None:
                self.simple(4, "timing_sense", _quote(timing.timing_sense))
            self.simple(4, "timing_type", _quote(timing.timing_type))
            for kind in TIMING_TABLES:
                if kind in timing.tables:
                    self.table(4, kind, timing.tables[kind])
            self.put(3, "}")
        self.put(2, "}")


def header_lines(header, supplies, templates, generator):
    lines = [f"/* Generated by {generator} */", f"library ({_quote(header.name)}) {{"]

    def put(text, depth=1):
        lines.append(INDENT * depth + text)

    put("define (driver_model, library, string);")
    put('technology ("cmos");')
    put('delay_model : "table_lookup";')
    for statement in header.unit_statements:
        put(statement)
    for name in THRESHOLDS:
        put(f"{name} : {_exact(getattr(header, name))};")
    put(f"slew_derate_from_library : {_exact(header.slew_derate)};")
    put(f"nom_process : {_exact(header.nom_process)};")
    put(f"nom_temperature : {_exact(header.nom_temperature)};")
    put(f"nom_voltage : {_exact(header.nom_voltage / header.voltage_unit)};")

    conditions = header.operating_conditions
    put(f"default_operating_conditions : {_quote(header.default_operating_conditions)};")
    put(f"operating_conditions ({_quote(conditions.name)}) {{")
    put(f"process : {_exact(conditions.process)};", 2)
    put(f"voltage : {_exact(conditions.voltage / header.voltage_unit)};", 2)
    put(f"temperature : {_exact(conditions.temperature)};", 2)
    put(f"tree_type : {_quote(conditions.tree_type)};", 2)
    put("}")

    unknown = set(supplies) - set(header.voltage_map)
    if unknown:
        raise LibertyError(f"supplies {sorted(unknown)} are not in the voltage_map of {header.name}")
    for name, volts in header.voltage_map.items():
        if name in supplies:
            put(f"voltage_map ({_quote(name)}, {_exact(volts / header.voltage_unit)});")
    put('driver_model : "ramp";')

    for name in sorted(templates):
        for line in templates[name].lines(name):
            put(line)
    return lines


def write_library(header, cells, generator="shelfchar"):
    if not cells:
        raise LibertyError("no cells to write")
    writer = _Writer(header)
    names = set()
    for cell in cells:
        if cell.name in names:
            raise LibertyError(f"cell {cell.name} is given twice")
        names.add(cell.name)
        writer.cell(cell)
    lines = header_lines(header, writer.supplies, writer.templates, generator)
    return "\n".join(lines + writer.lines + ["}", ""])


SIZE_LIMIT = 50_000  # bytes, a per-cell file


def check_size(path, limit=SIZE_LIMIT):
    try:
        size = Path(path).stat().st_size
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    if size >= limit:
        raise LibertyError(f"{path} is {size} bytes, limit is {limit}")
    return size
