import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "read_liberty.tcl"
TIMEOUT = 300  # seconds per file

_PROBLEM = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)


def check_file(path, sta="sta"):
    """Read one Liberty file with OpenSTA and return the problems, an empty list if none."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: file does not exist"]
    if not SCRIPT.is_file():
        return [f"{path}: {SCRIPT.name} is missing"]
    program = shutil.which(sta)
    if program is None:
        return [f"{path}: {sta} is not on the PATH"]

    # braces keep a path with spaces as one element of the Tcl list
    environment = dict(os.environ, SHELFCHAR_LIBERTY="{" + str(path.resolve()) + "}")
    try:
        result = subprocess.run(
            [program, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
            env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return [f"{path}: {sta} did not finish in {TIMEOUT} s"]

    problems = [f"{path}: {line.strip()}"
                for line in (result.stdout + result.stderr).splitlines()
                if _PROBLEM.match(line)]
    if result.returncode != 0:
        problems.append(f"{path}: {sta} exited with status {result.returncode}")
    return problems


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: python -m shelfchar.readcheck FILE...", file=sys.stderr)
        return 1
    problems = []
    for path in paths:
        problems += check_file(path)
    for problem in problems:
        print(problem)
    if problems:
        return 1
    print(f"{len(paths)} Liberty files read by OpenSTA without warning or error")
    return 0


if __name__ == "__main__":
    sys.exit(main())
