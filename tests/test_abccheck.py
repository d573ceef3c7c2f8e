import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shelfchar import abccheck, kit, liberty, merge

CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"
REFUSAL = "Library with only {} cell classes cannot be used."

SLEWS = [1e-11, 1e-10, 1.5e-9]
LOADS = [5e-16, 1e-14, 2e-13]
DELAY = [[1e-11, 2e-11, 9e-11], [3e-11, 4e-11, 1e-10], [2e-10, 2.2e-10, 3e-10]]

# the output of a good read, as ABC prints it, for a fake yosys-abc given -c 'read_lib "PATH"'
ECHO = 'echo "======== ABC command line \\"$2\\""'
SUMMARY = ('path=${2#read_lib \\"}; path=${path%\\"}\n'
           'echo "Library \\"sky130_fd_sc_hdll__tt_025C_1v80\\" from \\"$path\\" has 1 cells '
           '(0 skipped: 0 seq; 0 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  '
           'Time =     0.00 sec"')
GOOD = f"{ECHO}\n{SUMMARY}\n"


def gate(library, base, function, inputs):
    table = liberty.Table(SLEWS, DELAY, LOADS)
    pins = [liberty.Pin(name, "input", capacitance=2e-15) for name in inputs]
    pins.append(liberty.Pin("Y" if function.startswith("!") else "X", "output", function=function, timings=[
        liberty.Timing(name, "combinational", "negative_unate" if function.startswith("!") else "positive_unate",
                       {kind: table for kind in liberty.DELAY_TABLES})
        for name in inputs]))
    return liberty.Cell(kit.cell_name(library, base), kit.cell_area(library, base), pins)


GATES = {
    "inv_1": ("!A", ["A"]),
    "buf_1": ("A", ["A"]),
    "nand2_1": ("!(A&B)", ["A", "B"]),
}


def written(path, library, bases):
    header = kit.read_header(library, CORNER)
    cells = [gate(library, base, *GATES[base]) for base in bases]
    path.write_text(liberty.write_library(header, cells, generator="pytest"))
    return path


@pytest.fixture
def good_file(tmp_path):
    return written(tmp_path / "inv_1.lib", "hdll", ["inv_1"])


@pytest.fixture
def fake_abc(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(body):
        script = folder / "yosys-abc"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return script
    return install


# REAL ABC

def real_abc():
    program = shutil.which("yosys-abc")
    assert program is not None, "yosys-abc is not on the PATH"
    assert not Path(program).read_bytes().startswith(b"#!"), f"{program} is a script, not ABC"


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_three_cell_classes_read_plainly(library, tmp_path):
    real_abc()
    path = written(tmp_path / "three.lib", library, ["inv_1", "buf_1", "nand2_1"])
    result = abccheck.check_file(path)
    assert result.problems == []
    assert (result.cells, result.skipped, result.refusal) == (3, 0, None)
    assert result.lines() == [f"{path}: read by ABC, 3 cells, 0 skipped"]


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_two_cell_classes_tolerated_and_said(library, tmp_path):
    real_abc()
    path = written(tmp_path / "two.lib", library, ["inv_1", "buf_1"])
    result = abccheck.check_file(path)
    assert result.problems == []
    assert result.refusal == REFUSAL.format(2)
    assert "tolerated" in result.lines()[0] and REFUSAL.format(2) in result.lines()[0]


def test_merged_per_cell_files_read(tmp_path):
    real_abc()
    header = kit.read_header("hdll", CORNER)
    paths = [written(tmp_path / f"{base}.lib", "hdll", [base]) for base in ("inv_1", "nand2_1")]
    merged = tmp_path / "merged.lib"
    merged.write_text(merge.merge(paths, header))
    for path in paths:
        assert abccheck.check_file(path).refusal == REFUSAL.format(1)
    result = abccheck.check_file(merged)
    assert result.problems == [] and result.cells == 2
    assert result.refusal == REFUSAL.format(2)


def test_template_without_index_crashes_abc():
    real_abc()
    result = abccheck.check_file(CASES / "merge_template_without_index.lib")
    assert result.problems[0] == "yosys-abc was killed by SIGSEGV"


# FAILURES

def test_missing_tool_fails(good_file, tmp_path, monkeypatch):
    problems = abccheck.check_file(good_file, abc="yosys-abc-not-installed").problems
    assert problems == ["yosys-abc-not-installed is not on the PATH"]
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert abccheck.check_file(good_file).problems == ["yosys-abc is not on the PATH"]
    assert abccheck.main([str(good_file)]) == 1


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.lib"
    assert abccheck.check_file(path).problems == ["file does not exist"]
    assert abccheck.main([str(path)]) == 1
    assert f"{path}: file does not exist" in capsys.readouterr().out


def test_no_files_fails():
    assert abccheck.main([]) == 1


def test_fake_good_read_passes(good_file, fake_abc):
    fake_abc(GOOD)
    result = abccheck.check_file(good_file)
    assert result.problems == [] and result.refusal is None


def test_crash_fails(good_file, fake_abc):
    fake_abc(f"{ECHO}\nkill -SEGV $$\n")
    assert abccheck.check_file(good_file).problems == ["yosys-abc was killed by SIGSEGV"]
    fake_abc("exit 139\n")
    assert abccheck.check_file(good_file).problems == ["yosys-abc exited with status 139"]


def test_non_zero_status_fails_after_good_output(good_file, fake_abc):
    fake_abc(GOOD + "exit 1\n")
    assert abccheck.check_file(good_file).problems == ["yosys-abc exited with status 1"]


@pytest.mark.parametrize("line, stream", [
    ('Reading SCL library from file \\"x.lib\\" has failed.', 2),
    ('Cannot open input file \\"x.lib\\".', 2),
    ("Template cannot be found in the template library", 1),
    ("ERROR: something else", 1),
])
def test_error_line_fails(good_file, fake_abc, line, stream):
    fake_abc(GOOD + f'echo "{line}" >&{stream}\n')
    problems = abccheck.check_file(good_file).problems
    assert len(problems) == 1 and problems[0].startswith("error: ")


def test_warning_line_fails(good_file, fake_abc):
    fake_abc(GOOD + 'echo "Warning: Detected 1 multi-output cells."\n')
    assert abccheck.check_file(good_file).problems == ["warning: Warning: Detected 1 multi-output cells."]


def test_refusal_tolerated_and_said(good_file, fake_abc, capsys):
    fake_abc(GOOD + f'echo "{REFUSAL.format(1)}" >&2\n')
    result = abccheck.check_file(good_file)
    assert result.problems == [] and result.refusal == REFUSAL.format(1)
    assert abccheck.main([str(good_file)]) == 0
    out = capsys.readouterr().out
    assert f"{good_file}: read by ABC, 1 cells, 0 skipped; tolerated, ABC refuses it for mapping: " \
           f"{REFUSAL.format(1)}" in out
    assert "1 of them tolerated" in out


@pytest.mark.parametrize("classes, tolerated", [(2, True), (3, False)])
def test_refusal_just_past_the_class_limit(good_file, fake_abc, classes, tolerated):
    fake_abc(GOOD + f'echo "{REFUSAL.format(classes)}" >&2\n')
    assert (abccheck.check_file(good_file).problems == []) == tolerated


def test_refusal_on_stdout_fails(good_file, fake_abc):
    fake_abc(GOOD + f'echo "{REFUSAL.format(1)}"\n')
    assert abccheck.check_file(good_file).problems == [f"error: {REFUSAL.format(1)}"]


@pytest.mark.parametrize("body, problem", [
    ("", "ABC printed 0 library summaries, expected one"),
    (f"{ECHO}\n", "ABC printed 0 library summaries, expected one"),
    (f"{SUMMARY}\n", "ABC echoed the read_lib command 0 times, expected once"),
    (GOOD + f"{SUMMARY}\n", "ABC printed 2 library summaries, expected one"),
    (f"{ECHO}\n" + SUMMARY.replace("has 1 cells", "has one cells") + "\n",
     "ABC printed 0 library summaries, expected one"),
    (GOOD + "echo 'Library read.'\n", "unparsed line: Library read."),
    (GOOD.replace("has 1 cells (0 skipped", "has 0 cells (0 skipped"), "ABC read 0 cells and skipped 0, the file holds 1"),
    (GOOD.replace("(0 skipped: 0 seq", "(1 skipped: 0 seq"), "ABC skipped 1 cells but lists 0 by cause"),
    (GOOD.replace("tt_025C_1v80\\\" from", "ff_100C_1v95\\\" from"), "ABC read library sky130_fd_sc_hdll__ff_100C"),
    (GOOD.replace('from \\"$path\\"', 'from \\"other.lib\\"'), "ABC read other.lib, not this file"),
])
def test_garbled_output_fails(good_file, fake_abc, body, problem):
    fake_abc(body)
    problems = abccheck.check_file(good_file).problems
    assert problems and any(item.startswith(problem) for item in problems), problems


def test_garbled_liberty_fails(tmp_path, fake_abc):
    fake_abc(GOOD)
    path = tmp_path / "cut.lib"
    path.write_text((CASES / "liberty_unbalanced.lib").read_text())
    problems = abccheck.check_file(path).problems
    assert problems[0].startswith("cannot be parsed: ")


def test_bare_cell_fails(fake_abc):
    fake_abc(GOOD)
    problems = abccheck.check_file(CASES / "liberty_bare_cell.lib").problems
    assert "top group is cell, not library" in problems


@pytest.mark.parametrize("seconds, passed", [(0.2, True), (1.3, False)])
def test_time_limit(good_file, fake_abc, monkeypatch, seconds, passed):
    monkeypatch.setattr(abccheck, "TIMEOUT", 1)
    fake_abc(f"sleep {seconds}\n" + GOOD)
    problems = abccheck.check_file(good_file).problems
    assert problems == ([] if passed else ["yosys-abc did not finish in 1 s"])


def test_path_with_quote_fails(tmp_path, fake_abc):
    fake_abc(GOOD)
    path = written(tmp_path / 'in"side.lib', "hdll", ["inv_1"])
    assert abccheck.check_file(path).problems == ["a path with a double quote cannot be given to ABC"]


def test_path_with_space_passes(tmp_path):
    real_abc()
    folder = tmp_path / "with space"
    folder.mkdir()
    path = written(folder / "three cells.lib", "hdll", ["inv_1", "buf_1", "nand2_1"])
    assert abccheck.check_file(path).problems == []


def test_command_line(good_file, tmp_path):
    real_abc()
    absent = tmp_path / "absent.lib"
    result = subprocess.run([sys.executable, "-m", "shelfchar.abccheck", str(good_file), str(absent)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert f"{good_file}: read by ABC, 1 cells, 0 skipped; tolerated" in result.stdout
    assert f"{absent}: file does not exist" in result.stdout
    assert "1 of 2 Liberty files failed the ABC read" in result.stdout
