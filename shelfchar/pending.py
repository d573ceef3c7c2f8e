import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, liberty

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[^\s:]+){1,2}$")
ACCURACY_CHECKS = ("arcs", "reference")
TABLE_PREFIX = "shelfchar:arc:"  # then CELL/PIN/TIMING_TYPE/TABLE, one table left out of the written files


class PendingError(Exception):
    pass


def rows(text):
    """(key, reason) of every row; a row without a key and a reason is an error."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"line {number} is not a key and a reason: {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


ROUGH_FIGURES = ("energy", "capacitance", "leakage")  # arcs items that signoff compares within a factor


def accuracy_rows(found):
    """Rows that name an accuracy check, which may never stand on the list.

    A delay, slew or kit median row is one. An arcs item of energy, capacitance
    or leakage of one named cell is none when its reason says that signoff
    itself cannot serve (a reason that starts with tool:), because those
    figures are held to the project's own bounds by its own checks.
    """
    hits = []
    for key, reason in found:
        name, check, item = (key.split(":") + ["", ""])[:3]
        if name == "shelfchar" and check == "accuracy":
            hits.append((key, reason))
        elif check in ACCURACY_CHECKS:
            parts = item.split("/")
            rough = (check == "arcs" and len(parts) >= 3 and "*" not in item and parts[2] in ROUGH_FIGURES
                     and reason.startswith("tool:"))
            if not rough:
                hits.append((key, reason))
    return hits


def _full_cell(key, cell):
    """A row's cell, which must be the kit's full name of a cell of one of the libraries."""
    if "__" not in cell or cell.split("__")[0] not in kit.LIBRARIES.values():
        raise PendingError(f"{key}: {cell} is not the full name of a cell of {' or '.join(kit.LIBRARIES.values())}")
    return cell


# TABLES LEFT OUT
@dataclass(frozen=True)
class TableRow:
    key: str
    cell: str  # full name, which names the library
    pin: str
    timing_type: str
    table: str
    reason: str


def table_rows(found):
    """Rows that name one timing table of one cell. Other items under shelfchar:arc: are findings."""
    tables = []
    for key, reason in found:
        if not key.startswith(TABLE_PREFIX):
            continue
        parts = key[len(TABLE_PREFIX):].split("/")
        names_cell = "__" in parts[0] and parts[0].split("__")[0] in kit.LIBRARIES.values()
        if len(parts) != 4 and not names_cell:
            continue
        if len(parts) != 4:
            raise PendingError(f"{key}: a row that names a cell names exactly one pin, timing type and table "
                               "(CELL/PIN/TIMING_TYPE/TABLE), so it would leave nothing out")
        cell, pin, timing_type, table = parts
        if "*" in key or not all(parts):
            raise PendingError(f"{key}: a table row names exactly one cell, pin, timing type and table")
        _full_cell(key, cell)
        if table not in liberty.TIMING_TABLES:
            raise PendingError(f"{key}: {table} is not a timing table ({', '.join(liberty.TIMING_TABLES)})")
        if any(row.key == key for row in tables):
            raise PendingError(f"{key} is listed twice")
        tables.append(TableRow(key, cell, pin, timing_type, table, reason))
    return tables


# INPUT PINS WITHOUT ENERGY OF THEIR OWN
PIN_PREFIX = "shelfchar:pin_power:"  # then CELL/PIN, an input whose own internal_power the written files lack


@dataclass(frozen=True)
class PinRow:
    key: str
    cell: str  # full name, which names the library
    pin: str
    reason: str


def pin_rows(found):
    """Rows that name one input pin of one cell; a garbled row under the prefix is an error, never ignored."""
    pins = []
    for key, reason in found:
        if not key.startswith(PIN_PREFIX):
            continue
        parts = key[len(PIN_PREFIX):].split("/")
        if len(parts) != 2 or "*" in key or not all(parts):
            raise PendingError(f"{key}: a pin row names exactly one cell and one input pin (CELL/PIN)")
        cell, pin = parts
        _full_cell(key, cell)
        if any(row.key == key for row in pins):
            raise PendingError(f"{key} is listed twice")
        pins.append(PinRow(key, cell, pin, reason))
    return pins


def pin_written(cell, row):
    """Whether a parsed cell holds an internal_power group without related_pin on the pin a row names. A row that
    names no input of the cell is stale or misspelt, and is an error, never a pin that is not written."""
    found = [pin for pin in cell.find("pin", row.pin) if pin.attributes.get("direction") == "input"]
    if len(found) != 1:
        raise PendingError(f"{row.key}: {cell.name} has no input pin {row.pin}, so the row is stale or misspelt")
    return any("related_pin" not in power.attributes for power in found[0].find("internal_power"))


# FIGURES OF THE SECOND METHOD
CROSSCHECK_PREFIX = "shelfchar:crosscheck:"  # then CELL/FIGURE/RELATED_PIN/TIMING_TYPE/EDGE
CROSSCHECK_FIGURES = ("R_eq", "C_int")


def crosscheck_rows(found):
    """Rows that name one step-law figure of one arc edge, which the crosscheck reports as a listed miss.

    Returns {key: reason}; a garbled row under the prefix is an error, never ignored.
    """
    listed = {}
    for key, reason in found:
        if not key.startswith(CROSSCHECK_PREFIX):
            continue
        parts = key[len(CROSSCHECK_PREFIX):].split("/")
        if len(parts) != 5 or "*" in key or not all(parts):
            raise PendingError(f"{key}: a crosscheck row names exactly CELL/FIGURE/RELATED_PIN/TIMING_TYPE/EDGE")
        cell, figure, _, _, edge = parts
        _full_cell(key, cell)
        if figure not in CROSSCHECK_FIGURES or edge not in ("rise", "fall"):
            raise PendingError(f"{key}: the figure must be {' or '.join(CROSSCHECK_FIGURES)} and the edge rise or "
                               "fall")
        if key in listed:
            raise PendingError(f"{key} is listed twice")
        listed[key] = reason
    return listed


def written(cell, row):
    """Whether a parsed cell still holds the table a row names."""
    return any(timing.attributes.get("timing_type") == row.timing_type and timing.find(row.table)
               for pin in cell.find("pin", row.pin) for timing in pin.find("timing"))


def still_written(tables, build, pins=()):
    """(row, path) of every listed table, and of every listed pin's own internal_power, that a per-cell file of the
    build still holds.

    Every per-cell file is parsed, so a build with none, or with one that cannot be read, is an error.
    """
    paths = sorted(Path(build).glob("cells/*/*/*.lib"))
    if not paths:
        raise PendingError(f"{build} holds no per-cell Liberty file (cells/LIBRARY/CORNER/*.lib), "
                           "so the listed tables cannot be checked")
    found = []
    for path in paths:
        try:
            cells = liberty.parse(path.read_text()).find("cell")
        except (OSError, ValueError, liberty.LibertyError) as error:
            raise PendingError(f"{path}: {error}") from None
        if not cells:
            raise PendingError(f"{path} holds no cell")
        found += [(row, path) for cell in cells for row in tables if row.cell == cell.name and written(cell, row)]
        found += [(row, path) for cell in cells for row in pins if row.cell == cell.name and pin_written(cell, row)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shelfchar.pending")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    parser.add_argument("--build", default=os.environ.get("SHELFCHAR_BUILD", "build"),
                        help="build folder whose per-cell files must lack every listed table")
    options = parser.parse_args(argv)
    path = Path(options.path)
    if not path.is_file():
        print(f"pending: {path} does not exist", file=sys.stderr)
        return 1
    text = path.read_text()
    try:
        found = rows(text)
        tables = table_rows(found)
        pins = pin_rows(found)
        crosscheck_rows(found)
    except PendingError as error:
        print(f"pending: {path}: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    status = 0

    # accuracy rows
    for key, _ in accuracy_rows(found):
        print(f"pending: an accuracy check stands on the list: {key}", file=sys.stderr)
        status = 1

    # listed tables still written
    try:
        left = still_written(tables, options.build, pins)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for row, written_path in left:
        what = "the table" if isinstance(row, TableRow) else f"an internal_power group of {row.pin}'s own"
        print(f"pending: {row.key} stands on the list, but {written_path} still holds {what}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
