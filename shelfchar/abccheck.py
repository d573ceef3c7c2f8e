import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty

TIMEOUT = 120  # seconds per file
MINIMUM_CLASSES = 3  # ABC maps with no library of fewer cell classes

# ABC OUTPUT
_SUMMARY = re.compile(
    r'Library "(?P<name>[^"]*)" from "(?P<path>.*)" has (?P<cells>\d+) cells '
    r"\((?P<skipped>\d+) skipped: (?P<sequential>\d+) seq; (?P<tristate>\d+) tri-state; "
    r"(?P<no_function>\d+) no func; (?P<dont_use>\d+) dont_use; \d+ with 2 outputs; \d+ with 3\+ outputs\)\."
    r"\s+Time =\s+[0-9.]+ sec")
_REFUSAL = re.compile(r"Library with only (?P<classes>\d+) cell classes cannot be used\.")
_ERROR = re.compile(r"\b(error|failed|cannot|assertion|aborted|not found|segmentation fault)\b", re.IGNORECASE)
_WARNING = re.compile(r"warning", re.IGNORECASE)


def _problem(text):
    if _ERROR.search(text):
        return f"error: {text}"
    if _WARNING.search(text):
        return f"warning: {text}"
    return f"unparsed line: {text}"


@dataclass
class Result:
    path: Path
    problems: list = field(default_factory=list)
    cells: int | None = None
    skipped: int | None = None
    refusal: str | None = None

    def lines(self):
        if self.problems:
            return [f"{self.path}: {problem}" for problem in self.problems]
        line = f"{self.path}: read by ABC, {self.cells} cells, {self.skipped} skipped"
        if self.refusal is not None:
            line += f"; tolerated, ABC refuses it for mapping: {self.refusal}"
        return [line]


def command(path):
    # No -v: in read_lib it turns verbose output off, and with it the summary line that shows the read.
    # ABC splits its command line on spaces, so the path goes in double quotes.
    return f'read_lib "{path}"'


def _cell_count(path, result):
    try:
        library = liberty.parse(path.read_text())
    except (OSError, liberty.LibertyError) as error:
        result.problems.append(f"cannot be parsed: {error}")
        return None, None
    if library.kind != "library":
        result.problems.append(f"top group is {library.kind}, not library")
    return library.name, len(library.find("cell"))


def _read_output(result, path, stdout, stderr, finished):
    echo = f'======== ABC command line "{command(path)}"'
    echoes = 0
    summaries = []
    for line in stdout.splitlines():
        text = line.strip()
        if not text:
            continue
        if text == echo:
            echoes += 1
        elif _SUMMARY.fullmatch(text):
            summaries.append(_SUMMARY.fullmatch(text))
        else:
            result.problems.append(_problem(text))

    refusals = []
    for line in stderr.splitlines():
        text = line.strip()
        if not text:
            continue
        if _REFUSAL.fullmatch(text):
            refusals.append(_REFUSAL.fullmatch(text))
        else:
            result.problems.append(_problem(text))

    # a crash loses what ABC had buffered, so only a finished run must show its echo and summary
    if finished and echoes != 1:
        result.problems.append(f"ABC echoed the read_lib command {echoes} times, expected once")
    if finished and len(summaries) != 1:
        result.problems.append(f"ABC printed {len(summaries)} library summaries, expected one")
    if len(refusals) > 1:
        result.problems.append(f"ABC refused the library {len(refusals)} times")
    return summaries[0] if len(summaries) == 1 else None, refusals[0] if len(refusals) == 1 else None


def check_file(path, abc="yosys-abc"):
    """Read one Liberty file with ABC's read_lib and return its Result."""
    path = Path(path)
    result = Result(path)
    if not path.is_file():
        result.problems.append("file does not exist")
        return result
    if '"' in str(path):
        result.problems.append("a path with a double quote cannot be given to ABC")
        return result
    program = shutil.which(abc)
    if program is None:
        result.problems.append(f"{abc} is not on the PATH")
        return result
    name, count = _cell_count(path, result)

    try:
        run = subprocess.run([program, "-c", command(path)], stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        result.problems.append(f"{abc} did not finish in {TIMEOUT} s")
        return result
    if run.returncode < 0:
        try:
            cause = signal.Signals(-run.returncode).name
        except ValueError:
            cause = f"signal {-run.returncode}"
        result.problems.append(f"{abc} was killed by {cause}")
    elif run.returncode > 0:
        result.problems.append(f"{abc} exited with status {run.returncode}")

    summary, refusal = _read_output(result, path, run.stdout, run.stderr, run.returncode == 0)
    if summary is not None:
        result.cells = int(summary["cells"])
        result.skipped = int(summary["skipped"])
        parts = sum(int(summary[key]) for key in ("sequential", "tristate", "no_function", "dont_use"))
        if parts != result.skipped:
            result.problems.append(f"ABC skipped {result.skipped} cells but lists {parts} by cause")
        if summary["path"] != str(path):
            result.problems.append(f"ABC read {summary['path']}, not this file")
        if name is not None and summary["name"] != name:
            result.problems.append(f"ABC read library {summary['name']}, the file holds {name}")
        if count is not None and result.cells + result.skipped != count:
            result.problems.append(f"ABC read {result.cells} cells and skipped {result.skipped}, "
                                   f"the file holds {count}")
    if refusal is not None:
        classes = int(refusal["classes"])
        if classes >= MINIMUM_CLASSES:
            result.problems.append(f"ABC refused a library of {classes} cell classes: {refusal.group()}")
        else:
            result.refusal = refusal.group()
    return result


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: python -m shelfchar.abccheck FILE...", file=sys.stderr)
        return 1
    results = [check_file(path) for path in paths]
    for result in results:
        for line in result.lines():
            print(line)

    failed = sum(1 for result in results if result.problems)
    if failed:
        print(f"{failed} of {len(results)} Liberty files failed the ABC read")
        return 1
    refused = sum(1 for result in results if result.refusal is not None)
    print(f"{len(results)} Liberty files read by ABC, {refused} of them tolerated although ABC refuses "
          f"them for mapping with fewer than {MINIMUM_CLASSES} cell classes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
