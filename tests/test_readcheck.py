import subprocess
import sys
from pathlib import Path

import pytest

from shelfchar import kit, liberty, readcheck

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def good_file(tmp_path):
    header = kit.read_header("hdll", "tt_025C_1v80")
    slews = [1e-11, 1e-10, 1.5e-9]
    loads = [5e-16, 1e-14, 2e-13]
    table = liberty.Table(slews, [[1e-11, 2e-11, 9e-11], [3e-11, 4e-11, 1e-10], [2e-10, 2.2e-10, 3e-10]], loads)
    cell = liberty.Cell("sky130_fd_sc_hdll__inv_1", kit.cell_area("hdll", "inv_1"), [
        liberty.Pin("A", "input", capacitance=2e-15),
        liberty.Pin("Y", "output", function="!A", timings=[
            liberty.Timing("A", "combinational", "negative_unate",
                           {kind: table for kind in liberty.DELAY_TABLES})]),
    ])
    path = tmp_path / "inv_1.lib"
    path.write_text(liberty.write_library(header, [cell], generator="pytest"))
    return path


def test_good_file_passes(good_file):
    assert readcheck.check_file(good_file) == []
    assert readcheck.main([str(good_file)]) == 0


def test_path_with_space_passes(good_file, tmp_path):
    folder = tmp_path / "with space"
    folder.mkdir()
    path = folder / good_file.name
    path.write_text(good_file.read_text())
    assert readcheck.check_file(path) == []


def test_bare_cell_fails():
    path = CASES / "liberty_bare_cell.lib"
    problems = readcheck.check_file(path)
    assert problems and all(str(path) in problem for problem in problems)
    assert readcheck.main([str(path)]) == 1


def test_library_without_cell_fails():
    problems = readcheck.check_file(CASES / "liberty_no_cell.lib")
    assert any("no cell" in problem for problem in problems)


def test_warning_fails(capsys):
    path = CASES / "liberty_unknown_direction.lib"
    problems = readcheck.check_file(path)
    assert len(problems) == 1
    assert "Warning" in problems[0] and "line 9" in problems[0]
    assert readcheck.main([str(path)]) == 1
    assert "unknown port direction" in capsys.readouterr().out


def test_warning_fails_among_good_files(good_file):
    assert readcheck.main([str(good_file), str(CASES / "liberty_unknown_direction.lib"), str(good_file)]) == 1


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    assert readcheck.check_file(path) == [f"{path}: file does not exist"]
    assert readcheck.main([str(path)]) == 1


def test_missing_sta_fails(good_file):
    problems = readcheck.check_file(good_file, sta="sta-not-installed")
    assert problems and "not on the PATH" in problems[0]


def test_no_files_fails():
    assert readcheck.main([]) == 1


def test_command_line(good_file):
    result = subprocess.run([sys.executable, "-m", "shelfchar.readcheck", str(good_file),
                             str(CASES / "liberty_unknown_direction.lib")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "liberty_unknown_direction.lib" in result.stdout
    assert "inv_1.lib" not in result.stdout


def test_missing_script_fails(good_file, monkeypatch, tmp_path):
    monkeypatch.setattr(readcheck, "SCRIPT", tmp_path / "read_liberty.tcl")
    problems = readcheck.check_file(good_file)
    assert problems and "read_liberty.tcl is missing" in problems[0]
