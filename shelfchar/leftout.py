from pathlib import Path

from . import pending

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


class LeftOutError(Exception):
    pass


def _read(path, parse):
    """Rows of the pending list that parse takes. A list that is missing or cannot be read is an error, never an
    empty list."""
    path = Path(path or PENDING)
    try:
        text = path.read_text()
    except (OSError, ValueError) as error:
        raise LeftOutError(f"the pending list {path} cannot be read: {error}") from None
    try:
        return parse(pending.rows(text))
    except pending.PendingError as error:
        raise LeftOutError(f"{path}: {error}") from None


def listed(path=None):
    """Table rows of the pending list."""
    return _read(path, pending.table_rows)


def listed_pins(path=None):
    """Pin rows of the pending list: inputs that have no internal_power group of their own in the written files."""
    return _read(path, pending.pin_rows)


def leave_out(cell, rows):
    """Drop every listed table of a built cell from its timing group, and the group once it is empty.

    A row that names a pin, timing group or table the cell does not have is stale or misspelt, and is an error.
    """
    pins = {pin.name: pin for pin in cell.pins}
    left = []
    for row in rows:
        if row.cell != cell.name:
            continue
        pin = pins.get(row.pin)
        if pin is None:
            raise LeftOutError(f"{row.key}: {cell.name} has no pin {row.pin}")
        timings = [timing for timing in pin.timings if timing.timing_type == row.timing_type]
        if len(timings) != 1:
            raise LeftOutError(f"{row.key}: pin {row.pin} of {cell.name} has {len(timings)} {row.timing_type} "
                               "timing groups, expected one")
        timing = timings[0]
        if row.table not in timing.tables:
            raise LeftOutError(f"{row.key}: the {row.timing_type} group of {row.pin} has no {row.table}, "
                               "so the row is stale or misspelt")
        del timing.tables[row.table]
        if not timing.tables:
            pin.timings.remove(timing)
        left.append(row)
    return left


def apply(result, path=None):
    """Leave the listed tables out of a built cell before it is written, and print and record each."""
    left = leave_out(result.cell, listed(path))
    for row in left:
        print(f"shelfchar: {row.cell} {row.pin} {row.timing_type} {row.table} is left out, as listed: {row.reason}")
    result.record["left_out"] = [{"pin": row.pin, "timing_type": row.timing_type, "table": row.table,
                                  "reason": row.reason} for row in left]
    return left
