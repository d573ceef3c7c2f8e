import hashlib
import json
import math
from pathlib import Path

from . import characterise, fit, kit

EDGES = {"rise": "pull-up", "fall": "pull-down"}
REPORT_FOLDER = "crosscheck"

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
    name = _field(entry, "basis", str, where)
    if name not in fit.BASES:
        raise DatasheetError(f"{where}: unknown basis {name!r}")
    basis = fit.BASES[name]
    coefficients = tuple(_number(_field(entry, term, (int, float), where), f"{where} {term}") for term in basis.terms)
    searched = tuple(_number(_field(entry, term, (int, float), where), f"{where} {term}")
                     for term, _, _ in basis.searched)
    return fit.DelayFit(name, (share,), coefficients, searched, -math.log(1 - share), math.nan)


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

    # arcs
    arcs = _field(record, "arcs", list, where)
    if not arcs:
        raise DatasheetError(f"{where}: no arcs")
    for number, arc in enumerate(arcs):
        place = f"{where} arc {number}"
        for name in ("related_pin", "pin", "timing_sense"):
            _field(arc, name, str, place)
        side = _field(arc, "side_state", dict, place)
        for pin, level in side.items():
            if level not in (0, 1) or isinstance(level, bool):
                raise DatasheetError(f"{place}: side state {pin}={level!r} is not 0 or 1")
        fits = _field(arc, "fits", dict, place)
        for edge in EDGES:
            table = f"cell_{edge}"
            entry = _field(fits, table, dict, place)
            r_eq = _number(_field(entry, "r_eq", (int, float), f"{place} {table}"), f"{place} {table} r_eq")
            c_int = _number(_field(entry, "c_int", (int, float), f"{place} {table}"), f"{place} {table} c_int")
            if r_eq <= 0:
                raise DatasheetError(f"{place} {table}: r_eq {r_eq} ohm is not positive")
            rebuilt = fit_from_record(entry, shares[edge], f"{place} {table}")
            for name, stored, value in (("r_eq", r_eq, rebuilt.r_eq), ("c_int", c_int, rebuilt.c_int)):
                if not math.isclose(stored, value, rel_tol=1e-9, abs_tol=1e-24):
                    raise DatasheetError(f"{place} {table}: stored {name} {stored:.6g} disagrees with its "
                                         f"parameters, which give {value:.6g}")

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
            _number(_field(entry, edge, (int, float), f"{where} capacitance {pin}"), f"{where} capacitance {pin} {edge}")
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
def _edge_label(side):
    if not side:
        return ""
    return " with " + ", ".join(f"{pin}={level}" for pin, level in sorted(side.items()))


def _arc_title(arc):
    return f"{arc['related_pin']} to {arc['pin']}{_edge_label(arc['side_state'])}"


def _figure(value, figure):
    scale, _ = UNITS[figure]
    return f"{value / scale:.4g}"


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


def render(record, first_line, source, report=None):
    """Datasheet text of one record; source names the record relative to the build folder."""
    lines = [first_line, "", f"# {record['cell']}, {record['corner']}", ""]
    lines += [f"We characterised the cell in {record['library']} with ngspice ({record['samples']} samples) and "
              "fitted every delay table with the inverter step law t = 0.69 R_eq (C_int + C) plus slope terms. "
              "R_eq and C_int are read from the cell_rise fit for the pull-up network and from the cell_fall "
              f"fit for the pull-down network, at an ideal input step. The figures come from `{source}`.", ""]

    # arcs
    for arc in record["arcs"]:
        lines += [f"## Arc {_arc_title(arc)}", "",
                  f"The arc is {arc['timing_sense'].replace('_', ' ')}.", "",
                  "| Output edge | Network | R_eq (kohm) | C_int (fF) | Basis |", "| --- | --- | --- | --- | --- |"]
        for edge, network in EDGES.items():
            entry = arc["fits"][f"cell_{edge}"]
            lines.append(f"| {edge} | {network} | {_figure(entry['r_eq'], 'r_eq')} | "
                         f"{_figure(entry['c_int'], 'c_int')} | {entry['basis']} |")
        lines.append("")

    # leakage
    lines += ["## Leakage", "", "Supply power with the inputs held, from an operating point.", "",
              "| State | Leakage (pW) |", "| --- | --- |"]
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
    from .__main__ import run_name

    header = kit.read_header(library, corner)
    path = record_path(build, library, corner, base)
    record = read_record(path, output_shares(header))
    expected = (kit.library_name(library), corner, kit.cell_name(library, base))
    found = (record["library"], record["corner"], record["cell"])
    if found != expected:
        raise DatasheetError(f"{path}: record is for {' '.join(found)}, expected {' '.join(expected)}")
    report = read_checks(report_path(build, library, corner, base), digest(path))
    source = path.relative_to(Path(build)).as_posix()
    text = render(record, f"Generated by shelfchar datasheet, run {run_name()}.", source, report)
    target = datasheet_path(build, library, base)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
