import re
import sys
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[^\s:]+){1,2}$")
ACCURACY_CHECKS = ("arcs", "reference")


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


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    path = Path(arguments[0] if arguments else "signoff/pending")
    if not path.is_file():
        print(f"pending: {path} does not exist", file=sys.stderr)
        return 1
    try:
        found = rows(path.read_text())
    except PendingError as error:
        print(f"pending: {path}: {error}", file=sys.stderr)
        return 1
    print(path.read_text(), end="")
    hits = accuracy_rows(found)
    for key, reason in hits:
        print(f"pending: an accuracy check stands on the list: {key}", file=sys.stderr)
    return 1 if hits else 0


if __name__ == "__main__":
    sys.exit(main())
