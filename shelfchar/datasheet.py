import hashlib
import json
import math
from pathlib import Path

from . import characterise, fit, kit, sample
from .runner import run_name

EDGES = {"rise": "pull-up", "fall": "pull-down"}
REPORT_FOLDER = "crosscheck"

# arcs by timing_type
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
EDGE_ARCS = ("rising_edge", "falling_edge")
EDGE_COUNTS = {"clear": 1, "preset": 1}  # output edges of an arc, where not both
PIN_BASIS = "pin_log"
PIN_TERMS = tuple(fit.PIN_READING)

# display scale and unit of each checked figure
UNITS = {
    "r_eq": (1e3, "kohm"),
    "c_int": (1e-15, "fF"),
    "energy": (1e-15, "fJ"),
    "leakage": (1e-12, "pW"),
}
NAMES = {"r_eq": "R_eq", "c_int": "C_int", "energy": "Internal energy", "leakage": "Leakage"}


class DatasheetError(Exception):
    pass


# PATHS
def record_path(build, library, corner, base):
    return characterise.cell_folder(build, library, corner) / f"{base}.json"


def report_path(build, library, corner, base):
    return Path(build) / "reports" / REPORT_FOLDER / kit.library_name(library) / corner / f"{base}.json"


def datasheet_path(build, library, base):
    return Path(build) / "datasheets" / kit.library_name(library) / f"{base}.md"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# RECORD
def output_shares(header):
    """Share of the output swing moved at the delay threshold, per output edge."""
    # a falling output has moved 1 - x of its swing when it crosses x of the supply
    return {"rise": header.output_threshold_pct_rise / 100, "fall": 1 - header.output_threshold_pct_fall / 100}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _field(entry, name, kind, where):
    if not isinstance(entry, dict) or name not in entry:
        raise DatasheetError(f"{where}: no {name}")
    if not isinstance(entry[name], kind) or (kind is not bool and isinstance(entry[name], bool)):
        label = "number" if isinstance(kind, tuple) else kind.__name__
        raise DatasheetError(f"{where}: {name} is not a {label}")
    return entry[name]


def fit_from_record(entry, share, where="fit"):
    """Rebuild the delay fit of one record entry."""
    basis = fit.BASES[_basis(entry, fit.BASES, where)]
    coefficients = tuple(_number(_field(entry, term, (int, float), where), f"{where} {term}") for term in basis.terms)
    searched = tuple(_number(_field(entry, term, (int, float), where), f"{where} {term}")
                     for term, _, _ in basis.searched)
    return fit.DelayFit(basis.name, (share,), coefficients, searched, -math.log(1 - share), math.nan)


def _basis(entry, known, where):
    name = _field(entry, "basis", str, where)
    if name not in known:
        raise DatasheetError(f"{where}: unknown basis {name!r}")
    return name


def _parameters(entry, names, where):
    return {name: _number(_field(entry, name, (int, float), where), f"{where} {name}") for name in names}


def _levels(side, place):
    if not isinstance(side, dict):
        raise DatasheetError(f"{place}: side state is not a table of pin levels")
    for pin, level in side.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise DatasheetError(f"{place}: side state {pin}={level!r} is not 0 or 1")
    return side


def _side_state(arc, place):
    """A dict of pin levels, or for an edge arc the states in which the edge makes the output rise and fall."""
    side = _field(arc, "side_state", dict, place)
    if arc["timing_type"] not in EDGE_ARCS:
        return _levels(side, place)
    if set(side) != set(EDGES):
        raise DatasheetError(f"{place}: side state of a {arc['timing_type']} arc needs a rise and a fall state, "
                             f"got {', '.join(sorted(map(str, side))) or 'none'}")
    for edge in EDGES:
        _levels(side[edge], f"{place} {edge} state")
    return side


def _arc_fits(arc, shares, place):
    """Delay, transition and energy fits of the edges the arc makes."""
    fits = _field(arc, "fits", dict, place)
    unknown = sorted(set(fits) - {name for edge in EDGES for name in _tables(edge)})
    if unknown:
        raise DatasheetError(f"{place}: unknown fits {', '.join(unknown)}")
    edges = [edge for edge in EDGES if any(name in fits for name in _tables(edge))]
    wanted = EDGE_COUNTS.get(arc["timing_type"], 2)
    # a release through an open latch makes the clear or preset arc's second edge in that state
    if len(edges) not in (wanted, 2 if arc.get("releases") else wanted):
        raise DatasheetError(f"{place}: fits of {len(edges)} output edges, where a {arc['timing_type']} arc "
                             f"makes {wanted}")
    for edge in edges:
        delay, transition, energy = _tables(edge)
        entry = _field(fits, delay, dict, place)
        r_eq = _number(_field(entry, "r_eq", (int, float), f"{place} {delay}"), f"{place} {delay} r_eq")
        c_int = _number(_field(entry, "c_int", (int, float), f"{place} {delay}"), f"{place} {delay} c_int")
        if r_eq <= 0:
            raise DatasheetError(f"{place} {delay}: r_eq {r_eq} ohm is not positive")
        rebuilt = fit_from_record(entry, shares[edge], f"{place} {delay}")
        for name, stored, value in (("r_eq", r_eq, rebuilt.r_eq), ("c_int", c_int, rebuilt.c_int)):
            if not math.isclose(stored, value, rel_tol=1e-9, abs_tol=1e-24):
                raise DatasheetError(f"{place} {delay}: stored {name} {stored:.6g} disagrees with its "
                                     f"parameters, which give {value:.6g}")
        entry = _field(fits, transition, dict, place)
        basis = fit.BASES[_basis(entry, fit.BASES, f"{place} {transition}")]
        _parameters(entry, basis.terms + tuple(name for name, _, _ in basis.searched), f"{place} {transition}")
        entry = _field(fits, energy, dict, place)
        form = fit.ENERGY_FORMS[_basis(entry, fit.ENERGY_FORMS, f"{place} {energy}")]
        _parameters(entry, form.terms + tuple(name for name, _, _ in form.searched), f"{place} {energy}")
    return edges


def _tables(edge):
    return f"cell_{edge}", f"{edge}_transition", f"{edge}_energy"


def arc_edges(arc):
    """Output edges of a record arc, in EDGES order."""
    return [edge for edge in EDGES if f"cell_{edge}" in arc["fits"]]


def read_drive(record, where):
    """Settle times of the drive probes, as the sample.Drive that the characterisation used."""
    drive = _field(record, "drive", dict, where)
    place = f"{where} drive"
    found = {}
    for name in ("loads", "settles"):
        values = _field(drive, name, list, place)
        if len(values) != 2:
            raise DatasheetError(f"{place}: {name} holds {len(values)} values, expected the light and heavy probe")
        found[name] = tuple(_number(value, f"{place} {name}") for value in values)
    (light, heavy), settles = found["loads"], found["settles"]
    if not 0 <= light < heavy:
        raise DatasheetError(f"{place}: loads {light:.4g} and {heavy:.4g} F do not rise from zero or more")
    if not all(settle > 0 for settle in settles):
        raise DatasheetError(f"{place}: settle times {settles} are not all positive")
    return sample.Drive(found["loads"], settles)


def _pins(record, where):
    pins = _field(record, "pins", dict, where)
    for pin, entry in pins.items():
        for edge in EDGES:
            place = f"{where} pin {pin} {edge}"
            one = _field(entry, edge, dict, f"{where} pin {pin}")
            if _field(one, "basis", str, place) != PIN_BASIS:
                raise DatasheetError(f"{place}: unknown basis {one['basis']!r}")
            if _parameters(one, PIN_TERMS, place)["tau"] <= 0:
                raise DatasheetError(f"{place}: tau {one['tau']} s is not positive")
    return pins


def read_record(path, shares):
    """The fit record of one cell, checked field by field.

    shares gives, per output edge, the share of the swing at the delay threshold.
    The stored r_eq and c_int must agree with the fit rebuilt from the stored
    parameters, so a record written by one basis and read by another fails here.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no fit record {path}")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    where = str(path)
    for name in ("library", "corner", "cell"):
        _field(record, name, str, where)
    _number(_field(record, "samples", int, where), f"{where} samples")
    read_drive(record, where)
    pins = _pins(record, where)

    # arcs
    arcs = _field(record, "arcs", list, where)
    if not arcs:
        raise DatasheetError(f"{where}: no arcs")
    for number, arc in enumerate(arcs):
        place = f"{where} arc {number}"
        for name in ("related_pin", "pin", "timing_sense", "timing_type"):
            _field(arc, name, str, place)
        if arc["timing_type"] not in TIMING_TYPES:
            raise DatasheetError(f"{place}: unknown timing_type {arc['timing_type']!r}")
        _side_state(arc, place)
        _arc_fits(arc, shares, place)
        if arc["timing_type"] != "combinational" and arc["related_pin"] not in pins:
            raise DatasheetError(f"{place}: no input pin energy of {arc['related_pin']}, which the "
                                 f"{arc['timing_type']} arc's energy is written without")

    # leakage and capacitance
    leakage = _field(record, "leakage", dict, where)
    if not leakage:
        raise DatasheetError(f"{where}: no leakage states")
    for when, value in leakage.items():
        _number(value, f"{where} leakage {when}")
    capacitance = _field(record, "capacitance", dict, where)
    if not capacitance:
        raise DatasheetError(f"{where}: no pin capacitance")
    for pin, entry in capacitance.items():
        for edge in EDGES:
            place = f"{where} capacitance {pin}"
            _number(_field(entry, edge, (int, float), place), f"{place} {edge}")
    return record


# CHECKS REPORT
def read_checks(path, record_digest):
    """The crosscheck report of this record, None when there is none, {"stale": run} when it is of another record."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    where = str(path)
    run = _field(report, "run", str, where)
    if _field(report, "record_sha256", str, where) != record_digest:
        return {"stale": run}
    if "error" in report:
        _field(report, "error", str, where)
        return report
    methods = _field(report, "methods", dict, where)
    for number, check in enumerate(_field(report, "checks", list, where)):
        place = f"{where} check {number}"
        figure = _field(check, "figure", str, place)
        if figure not in UNITS or figure not in methods:
            raise DatasheetError(f"{place}: unknown figure {figure!r}")
        _field(check, "where", str, place)
        _field(check, "passed", bool, place)
        for name in ("characterised", "second", "difference", "tolerance"):
            _number(_field(check, name, (int, float), place), f"{place} {name}")
    return report


# TEXT
def _levels_text(side):
    return ", ".join(f"{pin}={level}" for pin, level in sorted(side.items()))


def _arc_title(arc):
    title = f"{arc['related_pin']} to {arc['pin']}"
    if arc["timing_type"] != "combinational":
        title += f", {arc['timing_type'].replace('_', ' ')}"
    if arc["timing_type"] in EDGE_ARCS or not arc["side_state"]:
        return title
    return f"{title}, with {_levels_text(arc['side_state'])}"


def _figure(value, figure):
    scale, _ = UNITS[figure]
    return f"{value / scale:.4g}"


def _arc_text(arc, shares):
    lines = [f"## Arc {_arc_title(arc)}", "", f"The arc is {arc['timing_sense'].replace('_', ' ')}."]
    if arc["timing_type"] in EDGE_ARCS:
        side = arc["side_state"]
        lines[-1] += (f" {arc['pin']} rises with {_levels_text(side['rise']) or 'no side inputs'} and falls with "
                      f"{_levels_text(side['fall']) or 'no side inputs'}.")
    lines += ["", "| Output edge | Network | R_eq (kohm) | C_int (fF) | t0 (ps) | Basis |",
              "| --- | --- | --- | --- | --- | --- |"]
    for edge in arc_edges(arc):
        entry = arc["fits"][f"cell_{edge}"]
        unloaded = float(fit_from_record(entry, shares[edge]).step(0.0))
        lines.append(f"| {edge} | {EDGES[edge]} | {_figure(entry['r_eq'], 'r_eq')} | "
                     f"{_figure(entry['c_int'], 'c_int')} | {unloaded / 1e-12:.4g} | {entry['basis']} |")
    return lines + [""]


def _pins_text(pins):
    lines = ["## Input pin energy", "",
             "Each input pin listed here has its own energy table, measured on edges that leave every output "
             "still and averaged over the states of the other inputs and the stored value in which that holds. "
             "It is fitted as E = internal + "
             "short_circuit s ln(1 + s / tau), with s the input transition. The arc tables from such a pin "
             "are written without its energy of the same edge, which a power tool adds from this table.", "",
             "| Pin | Input edge | Internal (fJ) | Short circuit (fJ/ns) | tau (ps) |",
             "| --- | --- | --- | --- | --- |"]
    for pin, entry in sorted(pins.items()):
        for edge in EDGES:
            one = entry[edge]
            lines.append(f"| {pin} | {edge} | {one['internal'] / 1e-15:.4g} | {one['short_circuit'] / 1e-6:.4g} | "
                         f"{one['tau'] / 1e-12:.4g} |")
    return lines + [""]


def _checks_text(report):
    lines = ["## Checks", ""]
    if report is None:
        lines.append("No second-simulation checks have been run on this record (`shelfchar crosscheck`).")
        return lines
    if "stale" in report:
        lines.append(f"The last checks (run {report['stale']}) were made on another record and are not shown. "
                     "Run `shelfchar crosscheck` again.")
        return lines
    if "error" in report:
        lines += [f"The checks of run {report['run']} could not run, so they count as failed:", "",
                  f"    {report['error']}"]
        return lines
    lines += [f"These checks come from shelfchar crosscheck, run {report['run']}. Each figure is compared with a "
              "second simulation that does not go through the fit:", ""]
    lines += [f"- {NAMES[figure]}: {text}" for figure, text in report["methods"].items()]
    lines += ["", "| Figure | Where | Characterised | Second | Difference | Tolerance | Result |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for check in report["checks"]:
        figure = check["figure"]
        unit = UNITS[figure][1]
        lines.append(f"| {NAMES[figure]} ({unit}) | {check['where']} | {_figure(check['characterised'], figure)} | "
                     f"{_figure(check['second'], figure)} | {_figure(check['difference'], figure)} | "
                     f"{_figure(check['tolerance'], figure)} | {'pass' if check['passed'] else 'FAIL'} |")
    failed = sum(not check["passed"] for check in report["checks"])
    lines += ["", f"{failed} of {len(report['checks'])} checks miss their tolerance." if failed
              else f"All {len(report['checks'])} checks are inside their tolerance."]
    return lines


def render(record, shares, first_line, source, report=None):
    """Datasheet text of one checked record; source names the record relative to the build folder."""
    sequential = any(arc["timing_type"] != "combinational" for arc in record["arcs"])
    lines = [first_line, "", f"# {record['cell']}, {record['corner']}", ""]
    lines += [f"We characterised the cell in {record['library']} with ngspice ({record['samples']} samples) and "
              "fitted every delay table with the inverter step law t = 0.69 R_eq (C_int + C) plus slope terms. "
              "R_eq and C_int are read from the cell_rise fit for the pull-up network and from the cell_fall "
              "fit for the pull-down network, at an ideal input step, and t0 is the step delay at zero load. "
              f"The figures come from `{source}`.", ""]
    if sequential:
        lines += ["On a clock-to-output or clear arc, t0 also holds the internal stages ahead of the output "
                  "driver, so C_int = t0 / (0.69 R_eq) is an equivalent capacitance that includes those stages.",
                  ""]

    for arc in record["arcs"]:
        lines += _arc_text(arc, shares)
    if record["pins"]:
        lines += _pins_text(record["pins"])

    # leakage
    held = ("Supply power in each state, averaged at the end of a hold after the stored value was clocked in."
            if sequential else "Supply power with the inputs held, from an operating point.")
    lines += ["## Leakage", "", held, "", "| State | Leakage (pW) |", "| --- | --- |"]
    lines += [f"| {when} | {_figure(value, 'leakage')} |" for when, value in record["leakage"].items()]
    lines.append("")

    # capacitance
    lines += ["## Pin capacitance", "", "Charge into the pin over the swing, at the middle of the energy grid.", "",
              "| Pin | Rise (fF) | Fall (fF) |", "| --- | --- | --- |"]
    lines += [f"| {pin} | {entry['rise'] / 1e-15:.4g} | {entry['fall'] / 1e-15:.4g} |"
              for pin, entry in record["capacitance"].items()]
    lines.append("")

    lines += _checks_text(report)
    return "\n".join(lines) + "\n"


# OUTPUT
def write(library, corner, base, build):
    header = kit.read_header(library, corner)
    path = record_path(build, library, corner, base)
    shares = output_shares(header)
    record = read_record(path, shares)
    expected = (kit.library_name(library), corner, kit.cell_name(library, base))
    found = (record["library"], record["corner"], record["cell"])
    if found != expected:
        raise DatasheetError(f"{path}: record is for {' '.join(found)}, expected {' '.join(expected)}")
    report = read_checks(report_path(build, library, corner, base), digest(path))
    source = path.relative_to(Path(build)).as_posix()
    text = render(record, shares, f"Generated by shelfchar datasheet, run {run_name()}.", source, report)
    target = datasheet_path(build, library, base)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
