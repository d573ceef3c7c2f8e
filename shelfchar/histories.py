import tomllib
from pathlib import Path

from . import bisect

PATH = Path(__file__).resolve().parent.parent / "grids" / "histories.toml"
SAME_BOUND = 0.5e-12  # seconds: one history may be dropped only where the other stays closer at every study point
WRITTEN = {"both": bisect.HISTORIES, "brief": (bisect.BRIEF,), "long": (bisect.LONG,)}
KEYS = {"library", "cell", "kind", "points", "largest_ps", "written"}


class HistoryError(Exception):
    pass


def read(path=None):
    """Histories bisected for each (library, cell, kind) that the study decided; a kind it has not seen takes both.

    A kind is bisected from one history only where the study found the two closer than SAME_BOUND at every one of
    its points, so a row that drops a history without such a finding is refused.
    """
    path = Path(path or PATH)
    try:
        document = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HistoryError(f"{path}: cannot read the history decisions ({error})") from None
    rows = document.get("kind")
    if not isinstance(rows, list) or set(document) != {"kind"}:
        raise HistoryError(f"{path}: expected only [[kind]] rows")
    found = {}
    for number, row in enumerate(rows, 1):
        where = f"{path}: row {number}"
        if not isinstance(row, dict) or set(row) != KEYS:
            raise HistoryError(f"{where}: a row holds exactly {', '.join(sorted(KEYS))}")
        key = (row["library"], row["cell"], row["kind"])
        if not all(isinstance(value, str) and value for value in key):
            raise HistoryError(f"{where}: library, cell and kind must be names")
        if key in found:
            raise HistoryError(f"{where}: a second row for {' '.join(key)}")
        if row["written"] not in WRITTEN:
            raise HistoryError(f"{where}: written must be one of {', '.join(WRITTEN)}, not {row['written']!r}")
        points, largest = row["points"], row["largest_ps"]
        if not (isinstance(points, int) and not isinstance(points, bool) and points > 0):
            raise HistoryError(f"{where}: points must be a positive count of study points")
        if not (isinstance(largest, (int, float)) and not isinstance(largest, bool) and largest >= 0):
            raise HistoryError(f"{where}: largest_ps must be a difference in ps")
        if row["written"] != "both" and largest * 1e-12 >= SAME_BOUND:
            raise HistoryError(f"{where}: {' '.join(key)} drops a history whose study points differ by up to "
                               f"{largest:g} ps, not less than {SAME_BOUND * 1e12:g} ps")
        found[key] = WRITTEN[row["written"]]
    return found


def bisected(decisions, library, cell, kind, spec):
    """Histories a kind of constraint of the cell is bisected from (kind: a session part, such as recovery or
    pulse_RESET_B): those of the study's decision, and the history after a clear for a latch, which the study does
    not decide."""
    return decisions.get((library, cell, kind), bisect.HISTORIES) + bisect.further_histories(spec)
