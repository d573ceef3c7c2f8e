import functools
import gzip
import math
import os
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from shelfchar import liberty

LIBRARIES = {"hdll": "sky130_fd_sc_hdll", "hd": "sky130_fd_sc_hd"}

THRESHOLDS = liberty.THRESHOLDS

UNIT_FIELDS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
)

# base unit of each field, matched without regard to case (pf, ff)
_BASES = {
    "time_unit": "s",
    "voltage_unit": "v",
    "current_unit": "a",
    "leakage_power_unit": "w",
    "pulling_resistance_unit": "ohm",
    "capacitive_load_unit": "f",
}
_PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_CELL_START = re.compile(r"^\s*cell\s*\(")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float  # volts
    temperature: float  # degrees Celsius
    tree_type: str


@dataclass(frozen=True)
class Header:
    library: str
    corner: str
    path: str
    name: str
    time_unit: float
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    capacitive_load_unit: float
    pulling_resistance_unit: float
    energy_unit: float
    unit_statements: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate: float
    default_operating_conditions: str
    operating_conditions: OperatingConditions
    voltage_map: dict = field(hash=False)  # supply name to volts, in file order
    nom_process: float
    nom_voltage: float  # volts
    nom_temperature: float
    model_section: str

    def slew_fraction(self, edge):
        if edge not in ("rise", "fall"):
            raise KitError(f"edge must be rise or fall, not {edge!r}")
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
        return (upper - lower) / 100

    def ramp(self, slew_index, edge):
        return slew_index * self.slew_derate / self.slew_fraction(edge)

    def transition(self, measured):
        return measured / self.slew_derate

    def differences(self, other):
        """Names of the fields in which another file's header disagrees with this one."""
        found = []
        if other.name != self.name:
            found.append("name")
        for name in UNIT_FIELDS + THRESHOLDS + ("slew_derate", "nom_process", "nom_voltage", "nom_temperature"):
            if not _close(getattr(self, name), getattr(other, name)):
                found.append(name)
        if other.unit_statements != self.unit_statements:
            found.append("unit statements")
        if other.default_operating_conditions != self.default_operating_conditions:
            found.append("default_operating_conditions")
        mine, theirs = self.operating_conditions, other.operating_conditions
        if (mine.name, mine.tree_type) != (theirs.name, theirs.tree_type) or not all(
                _close(getattr(mine, name), getattr(theirs, name))
                for name in ("process", "voltage", "temperature")):
            found.append("operating_conditions")
        for supply, volts in other.voltage_map.items():
            if supply not in self.voltage_map or not _close(volts, self.voltage_map[supply]):
                found.append(f"voltage_map {supply}")
        return found


def _close(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-15)


# KIT LAYOUT

def library_name(library):
    if library in LIBRARIES:
        return LIBRARIES[library]
    if library in LIBRARIES.values():
        return library
    known = ", ".join(f"{short} ({full})" for short, full in LIBRARIES.items())
    raise KitError(f"unknown library {library!r}, known libraries are {known}")


def pdk_root(root=None):
    if root is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK root {path} does not exist")
    return path


def _reference(library, root):
    full = library_name(library)
    if full == LIBRARIES["hdll"]:
        return full, pdk_root(root) / full
    return full, pdk_root(root) / "sky130A" / "libs.ref" / full


def _existing(path, what):
    if not path.is_file():
        raise KitError(f"{what} {path} does not exist")
    return path


def models_path(root=None):
    return _existing(pdk_root(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice",
                     "model file")


def netlist_path(library, root=None):
    full, base = _reference(library, root)
    if full == LIBRARIES["hdll"]:
        return _existing(base / "cdl" / f"{full}.cdl", "netlist")
    return _existing(base / "spice" / f"{full}.spice", "netlist")


def lef_path(library, root=None):
    full, base = _reference(library, root)
    if full == LIBRARIES["hdll"]:
        return _existing(base / "lef" / f"{full}_merged.lef", "LEF")
    # the other LEF beside it holds only the ef decap and fill cells
    return _existing(base / "lef" / f"{full}.lef", "LEF")


def liberty_files(library, root=None):
    full, base = _reference(library, root)
    if full == LIBRARIES["hdll"]:
        folder, suffix = base / "nldm", ".lib.gz"
    else:
        folder, suffix = base / "lib", ".lib"
    if not folder.is_dir():
        raise KitError(f"Liberty folder {folder} does not exist")
    prefix = f"{full}__"
    return {path.name[len(prefix):-len(suffix)]: path
            for path in sorted(folder.iterdir())
            if path.name.startswith(prefix) and path.name.endswith(suffix)}


@functools.lru_cache(maxsize=None)
def model_sections(root=None):
    path = models_path(root)
    sections = set()
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".lib":
                sections.add(words[1])
    return frozenset(sections)


def find_liberty(library, corner, root=None):
    files = liberty_files(library, root)
    if corner in files:
        return files[corner]
    candidates = [name for name in files if name.startswith(corner + "_")]
    if len(candidates) > 1:
        raise KitError(f"corner {corner!r} matches several {library_name(library)} files: {', '.join(candidates)}")
    if not candidates:
        raise KitError(f"no {library_name(library)} Liberty for corner {corner!r}, "
                       f"corners shipped: {', '.join(files) or 'none'}")
    return files[candidates[0]]


def corner_name(library, path):
    prefix = f"{library_name(library)}__"
    name = Path(path).name
    return name[len(prefix):name.index(".lib")]


def _open(path):
    if str(path).endswith(".gz"):
        return gzip.open(path, "rt")
    return open(path)


# HEADER

def _number(group, name, where):
    value = group.attributes.get(name)
    if value is None:
        raise KitError(f"{where}: {name} is missing")
    try:
        return liberty.to_number(value)
    except liberty.LibertyError:
        raise KitError(f"{where}: {name} {value!r} is not a number") from None


def _text(group, name, where):
    value = group.attributes.get(name)
    if value is None:
        raise KitError(f"{where}: {name} is missing")
    return value


def _unit(field_name, text, where):
    base = _BASES[field_name]
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    if match and match.group(2).lower().endswith(base):
        prefix = match.group(2)[:-len(base)]
        if prefix in _PREFIXES:
            try:
                scale = float(Decimal(match.group(1)))
            except InvalidOperation:
                scale = None
            if scale is not None and scale > 0:
                return scale * _PREFIXES[prefix]
    raise KitError(f"{where}: {field_name} {text!r} is not a unit this reader understands")


def header_from_group(group, library, corner, path, model_section):
    where = str(path)
    if group.kind != "library":
        raise KitError(f"{where}: top group is {group.kind}, not library")

    units = {}
    statements = []
    for name in UNIT_FIELDS[:-1]:
        text = _text(group, name, where)
        units[name] = _unit(name, text, where)
        statements.append(f'{name} : "{text}";')
    capacitance = group.complex("capacitive_load_unit")
    if len(capacitance) != 1 or len(capacitance[0]) != 2:
        raise KitError(f"{where}: capacitive_load_unit is missing or malformed")
    scale, unit = capacitance[0]
    units["capacitive_load_unit"] = _unit("capacitive_load_unit", f"{scale}{unit}", where)
    statements.append(f'capacitive_load_unit ({scale}, "{unit}");')

    values = {name: _number(group, name, where) for name in THRESHOLDS}
    for name in ("nom_process", "nom_temperature"):
        values[name] = _number(group, name, where)
    values["nom_voltage"] = _number(group, "nom_voltage", where) * units["voltage_unit"]
    values["slew_derate"] = _number(group, "slew_derate_from_library", where)
    if values["slew_derate"] <= 0:
        raise KitError(f"{where}: slew_derate_from_library must be positive")
    for edge in ("rise", "fall"):
        if values[f"slew_upper_threshold_pct_{edge}"] <= values[f"slew_lower_threshold_pct_{edge}"]:
            raise KitError(f"{where}: slew thresholds ({edge}) are not increasing")

    default = _text(group, "default_operating_conditions", where)
    try:
        conditions = group.group("operating_conditions", default)
    except liberty.LibertyError:
        raise KitError(f"{where}: operating_conditions ({default}) is missing") from None
    inner = f"{where}: operating_conditions"
    operating = OperatingConditions(
        name=default,
        process=_number(conditions, "process", inner),
        voltage=_number(conditions, "voltage", inner) * units["voltage_unit"],
        temperature=_number(conditions, "temperature", inner),
        tree_type=_text(conditions, "tree_type", inner),
    )

    voltage_map = {}
    for args in group.complex("voltage_map"):
        if len(args) != 2:
            raise KitError(f"{where}: voltage_map {args} is malformed")
        try:
            voltage_map[args[0]] = liberty.to_number(args[1]) * units["voltage_unit"]
        except liberty.LibertyError:
            raise KitError(f"{where}: voltage_map {args[0]} {args[1]!r} is not a number") from None
    if not voltage_map:
        raise KitError(f"{where}: voltage_map is missing")

    return Header(
        library=library_name(library),
        corner=corner,
        path=where,
        name=group.name,
        energy_unit=units["voltage_unit"] * units["capacitive_load_unit"],
        unit_statements=tuple(statements),
        default_operating_conditions=default,
        operating_conditions=operating,
        voltage_map=voltage_map,
        model_section=model_section,
        **units,
        **values,
    )


@functools.lru_cache(maxsize=None)
def _read_header(library, corner, root):
    path = find_liberty(library, corner, root)
    found = corner_name(library, path)
    section = found.split("_")[0]
    if section not in model_sections(root):
        raise KitError(f"{path}: model section {section!r} is not defined in {models_path(root)}")

    lines = []
    with _open(path) as source:
        for line in source:
            if _CELL_START.match(line):
                break
            lines.append(line)
        else:
            raise KitError(f"{path}: no cell group found")
    # the cut leaves the library group open
    try:
        group = liberty.parse("".join(lines) + "}\n")
    except liberty.LibertyError as error:
        raise KitError(f"{path}: {error}") from None
    return header_from_group(group, library, found, path, section)


def read_header(library, corner, root=None):
    return _read_header(library_name(library), corner, None if root is None else str(root))


# CELLS

def cell_name(library, cell):
    full = library_name(library)
    return cell if cell.startswith(f"{full}__") else f"{full}__{cell}"


@functools.lru_cache(maxsize=None)
def _kit_index(library, corner, cell, root):
    header = _read_header(library, corner, root)
    name = cell_name(library, cell)
    start = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)')
    table = re.compile(r"^\s*(cell_rise|cell_fall)\s*\(")

    lines = []
    state = "search"
    with _open(header.path) as source:
        for line in source:
            if state == "search":
                if start.match(line):
                    state = "cell"
            elif state == "cell":
                if _CELL_START.match(line):
                    raise KitError(f"{header.path}: {name} has no cell_rise or cell_fall table")
                if table.match(line):
                    state = "table"
                    lines.append(line)
            else:
                lines.append(line)
                if line.strip() == "}":
                    break
    if state == "search":
        raise KitError(f"{header.path}: no cell {name}")
    if state == "cell":
        raise KitError(f"{header.path}: {name} has no cell_rise or cell_fall table")

    try:
        group = liberty.parse("".join(lines))
        slews, loads = liberty.read_index(group, header)
    except liberty.LibertyError as error:
        raise KitError(f"{header.path}: {name}: {error}") from None
    if loads is None:
        raise KitError(f"{header.path}: {name} {group.kind} has no index_2")
    return tuple(slews), tuple(loads)


def kit_index(library, corner, cell, root=None):
    slews, loads = _kit_index(library_name(library), corner, cell, None if root is None else str(root))
    return list(slews), list(loads)


def cell_area(library, cell, root=None):
    path = lef_path(library, root)
    name = cell_name(library, cell)
    inside = False
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if words[:2] == ["MACRO", name]:
                inside = True
            elif inside and words[:2] == ["END", name]:
                break
            elif inside and words[:1] == ["SIZE"]:
                if len(words) < 4 or words[2] != "BY":
                    raise KitError(f"{path}: {name} has a malformed SIZE line")
                try:
                    return float(Decimal(words[1]) * Decimal(words[3]))
                except InvalidOperation:
                    raise KitError(f"{path}: {name} SIZE {words[1]} BY {words[3]} is not a number") from None
    if inside:
        raise KitError(f"{path}: {name} has no SIZE")
    raise KitError(f"{path}: no MACRO {name}")
