import functools
import re
from pathlib import Path

import pytest

from shelfchar import kit, liberty

CASES = Path(__file__).parent / "cases"
SAMPLES = Path(__file__).parent.parent / "liberty" / "samples"
CHECKS = ("pg_pin", "clock", "max_transition")
PG_PIN_FIELDS = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")

# samples that miss a kit convention, by file and check, with the reason; none today
KNOWN_MISSES = {}


# READING

def read_cell(path, name):
    """Parse one cell group of a Liberty file, plain or gzip, without parsing the rest."""
    start = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)')
    lines = []
    first = 0
    depth = 0
    opened = False
    with kit._open(path) as source:
        for number, line in enumerate(source, 1):
            if not lines:
                if not start.match(line):
                    continue
                first = number
            lines.append(line)
            bare = re.sub(r'"(?:[^"\\]|\\.)*"', "", line)
            depth += bare.count("{") - bare.count("}")
            opened = opened or depth > 0
            if opened and depth <= 0:
                break
    if not lines:
        raise liberty.LibertyError(f"{path}: no cell {name}")
    if depth > 0 or not opened:
        raise liberty.LibertyError(f"{path}: cell {name} is not closed")
    try:
        group = liberty.parse("".join(lines))
    except liberty.LibertyError as error:
        raise liberty.LibertyError(f"{path}: cell {name} at line {first}, counted from there: {error}") from None
    return group


@functools.lru_cache(maxsize=None)
def shipped_cell(library, corner, cell):
    return read_cell(kit.find_liberty(library, corner), kit.cell_name(library, cell))


def sample_parts(path):
    parts = path.stem.split("__")
    if len(parts) != 3:
        raise ValueError(f"{path.name} is not named <library>__<corner>__<cell>.lib")
    return parts


# COMPARISON

def _is_clock(pin):
    value = pin.attributes.get("clock", "false")
    if value not in ("true", "false"):
        raise liberty.LibertyError(f"line {pin.line}: pin {pin.name} has clock {value!r}")
    return value == "true"


def differences(shipped, ours):
    """Where our cell departs from the kit's conventions, as messages by check."""
    for group in (shipped, ours):
        if group.kind != "cell":
            raise liberty.LibertyError(f"line {group.line}: expected a cell group, found {group.kind}")
    if not shipped.find("pg_pin") or not shipped.find("pin"):
        raise liberty.LibertyError(f"kit cell {shipped.name} has no pg_pin or no pin to compare with")

    found = {check: [] for check in CHECKS}
    our_pg_pins = {group.name: group for group in ours.find("pg_pin")}
    our_pins = {group.name: group for group in ours.find("pin")}

    # pg_pin attributes
    for theirs in shipped.find("pg_pin"):
        mine = our_pg_pins.get(theirs.name)
        if mine is None:
            found["pg_pin"].append(f"pg_pin {theirs.name} is missing")
            continue
        for name in PG_PIN_FIELDS:
            if theirs.attributes.get(name) != mine.attributes.get(name):
                found["pg_pin"].append(f"pg_pin {theirs.name} {name}: kit {theirs.attributes.get(name)!r}, "
                                       f"ours {mine.attributes.get(name)!r}")

    # clock pins
    kit_clocks = {pin.name for pin in shipped.find("pin") if _is_clock(pin)}
    our_clocks = {pin.name for pin in ours.find("pin") if _is_clock(pin)}
    for name in sorted(kit_clocks - our_clocks):
        found["clock"].append(f"pin {name} is a clock in the kit and not in ours")
    for name in sorted(our_clocks - kit_clocks):
        found["clock"].append(f"pin {name} is a clock in ours and not in the kit")

    # max_transition
    for theirs in shipped.find("pin"):
        if "max_transition" not in theirs.attributes:
            continue
        mine = our_pins.get(theirs.name)
        if mine is None:
            found["max_transition"].append(f"pin {theirs.name} is missing")
        elif "max_transition" not in mine.attributes:
            found["max_transition"].append(f"pin {theirs.name} has no max_transition")
    return found


# COMMITTED SAMPLES

def sample_cases():
    cases = []
    for path in sorted(SAMPLES.glob("*.lib")):
        for check in CHECKS:
            reason = KNOWN_MISSES.get((path.name, check))
            marks = [pytest.mark.xfail(raises=AssertionError, strict=True, reason=reason)] if reason else []
            cases.append(pytest.param(path, check, marks=marks, id=f"{path.stem}-{check}"))
    return cases


def test_samples_are_found():
    assert sorted(SAMPLES.glob("*.lib"))


@pytest.mark.parametrize("path, check", sample_cases())
def test_sample_follows_kit(path, check):
    library, corner, cell = sample_parts(path)
    ours = read_cell(path, kit.cell_name(library, cell))
    assert differences(shipped_cell(library, corner, cell), ours)[check] == []


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_written_pg_pins_follow_kit(library):
    header = kit.read_header(library, "tt_025C_1v80")
    name = kit.cell_name(library, "inv_8")
    pins = [liberty.Pin("A", "input"), liberty.Pin("Y", "output", function="!A")]
    text = liberty.write_library(header, [liberty.Cell(name, 11.2608, pins)])
    ours = liberty.parse(text).group("cell", name)
    assert differences(shipped_cell(library, "tt_025C_1v80", "inv_8"), ours)["pg_pin"] == []


# COMPARISON CASES

CASE_CELL = "demo__dfxtp_1"


def compare_case(name):
    return differences(read_cell(CASES / "conventions_kit.lib", CASE_CELL),
                       read_cell(CASES / f"conventions_{name}.lib", CASE_CELL))


def test_matching_pair_passes():
    assert compare_case("match") == {check: [] for check in CHECKS}


def test_missing_related_bias_pin_fails():
    found = compare_case("no_bias")
    assert found["pg_pin"] == ["pg_pin VPWR related_bias_pin: kit 'VPB', ours None"]
    assert found["clock"] == found["max_transition"] == []


def test_differing_clock_fails():
    found = compare_case("clock")
    assert found["clock"] == ["pin CLK is a clock in the kit and not in ours"]
    assert found["pg_pin"] == found["max_transition"] == []


def test_missing_output_max_transition_fails():
    found = compare_case("output_transition")
    assert found["max_transition"] == ["pin Q has no max_transition"]
    assert found["pg_pin"] == found["clock"] == []


def test_garbled_file_fails():
    with pytest.raises(liberty.LibertyError, match="conventions_garbled.lib"):
        compare_case("garbled")
    with pytest.raises(liberty.LibertyError, match="conventions_garbled.lib"):
        differences(read_cell(CASES / "conventions_garbled.lib", CASE_CELL),
                    read_cell(CASES / "conventions_match.lib", CASE_CELL))


def test_absent_or_open_cell_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no cell demo__inv_1"):
        read_cell(CASES / "conventions_kit.lib", "demo__inv_1")
    cut = tmp_path / "cut.lib"
    text = (CASES / "conventions_match.lib").read_text()
    cut.write_text(text[:text.index('pin ("Q")')])
    with pytest.raises(liberty.LibertyError, match="not closed"):
        read_cell(cut, CASE_CELL)


def test_kit_cell_without_pins_fails():
    bare = liberty.parse('cell ("demo__dfxtp_1") { area : 20.0192; }')
    with pytest.raises(liberty.LibertyError, match="no pg_pin"):
        differences(bare, read_cell(CASES / "conventions_match.lib", CASE_CELL))
