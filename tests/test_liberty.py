import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from shelfchar import kit, liberty, limits, merge, readcheck

CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"
ROUNDING = 5e-5  # worst relative error of a five-digit number


def log_grid(index):
    index = np.asarray(index)
    grid = np.empty(2 * len(index) - 1)
    grid[0::2] = index
    grid[1::2] = np.sqrt(index[:-1] * index[1:])
    return grid


def surface(slews, loads, offset, per_load, per_slew):
    """A smooth made-up table in which every entry differs after rounding."""
    slew, load = np.meshgrid(slews, loads, indexing="ij")
    values = offset + per_load * load + per_slew * slew + 0.1 * np.sqrt(slew * load * per_load * per_slew)
    seen = set()
    for position, value in np.ndenumerate(values):
        while liberty.number(value) in seen:
            value *= 1.0002
        seen.add(liberty.number(value))
        values[position] = value
    return values


def inverter(library, name="inv_8"):
    slews, loads = kit.kit_index(library, CORNER, "inv_8")
    slews13, loads13 = log_grid(slews), log_grid(loads)
    delays = {
        "cell_rise": surface(slews13, loads13, 21e-12, 2.9e3, 0.21),
        "cell_fall": surface(slews13, loads13, 12e-12, 1.3e3, 0.13),
        "rise_transition": surface(slews13, loads13, 11e-12, 4.1e3, 0.07),
        "fall_transition": surface(slews13, loads13, 5e-12, 1.7e3, 0.05),
    }
    energy_rise = surface(slews, loads, 0.05e-12, 1.6, 12e-6)
    energy_fall = -surface(slews, loads, 0.014e-12, 0.03, 9e-6)
    output = liberty.Pin(
        "Y", "output", function="!A", max_transition=1.5e-9,
        timings=[liberty.Timing("A", "combinational", "negative_unate",
                                {kind: liberty.Table(slews13, values, loads13)
                                 for kind, values in delays.items()})],
        internal_power=[liberty.InternalPower(
            "A", liberty.Table(slews, energy_rise, loads), liberty.Table(slews, energy_fall, loads))])
    data = liberty.Pin("A", "input", capacitance=17.895e-15, rise_capacitance=19.011e-15,
                       fall_capacitance=16.779e-15, max_transition=1.5e-9)
    output.max_capacitance = limits.max_capacitance(output, {"A": data, "Y": output}, kit.read_header(library, CORNER))
    return liberty.Cell(
        kit.cell_name(library, name), kit.cell_area(library, "inv_8"), [data, output],
        leakage=[liberty.Leakage(1.8247e-12, "A"), liberty.Leakage(3.9149e-12, "!A")],
        cell_leakage_power=2.86982e-12)


def flip_flop(library):
    slews = np.array([0.01, 0.5, 1.5]) * 1e-9
    loads = np.array([0.5, 10.0, 100.0]) * 1e-15
    delay = liberty.Table(slews, surface(slews, loads, 300e-12, 3e3, 0.1), loads)
    constraint = liberty.Table(slews, surface(slews, slews, -40e-12, 0.3, 0.2), slews)
    width = liberty.Table(slews, np.array([0.3, 0.4, 0.6]) * 1e-9)
    clock_energy = liberty.Table(slews, np.array([2.1, 2.3, 2.9]) * 1e-15)
    pins = [
        liberty.Pin("CLK", "input", capacitance=1.8e-15, clock=True,
                    timings=[liberty.Timing("CLK", "min_pulse_width", tables={
                        "rise_constraint": width, "fall_constraint": width})],
                    internal_power=[liberty.InternalPower(None, clock_energy, clock_energy)]),
        liberty.Pin("D", "input", capacitance=2.0e-15, timings=[
            liberty.Timing("CLK", "setup_rising", tables={
                "rise_constraint": constraint, "fall_constraint": constraint}),
            liberty.Timing("CLK", "hold_rising", tables={
                "rise_constraint": constraint, "fall_constraint": constraint})]),
        liberty.Pin("RESET_B", "input", capacitance=3.6e-15, timings=[
            liberty.Timing("CLK", "recovery_rising", tables={"rise_constraint": constraint}),
            liberty.Timing("CLK", "removal_rising", tables={"rise_constraint": constraint})]),
        liberty.Pin("Q", "output", function="IQ", timings=[
            liberty.Timing("CLK", "rising_edge", "non_unate",
                           {kind: delay for kind in liberty.DELAY_TABLES}),
            liberty.Timing("RESET_B", "clear", "positive_unate",
                           {"cell_fall": delay, "fall_transition": delay})]),
    ]
    return liberty.Cell(
        kit.cell_name(library, "dfrtp_1"), kit.cell_area(library, "dfrtp_1"), pins,
        leakage=[liberty.Leakage(9.1e-12, "RESET_B&CLK&D&Q"), liberty.Leakage(8.7e-12, "!RESET_B&!CLK&!D&!Q")],
        cell_leakage_power=8.9e-12,
        sequential=liberty.Sequential("ff", ("IQ", "IQ_N"), {
            "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}))


def write(path, text):
    path.write_text(text)
    return path


def assert_close(read, written):
    read, written = np.asarray(read, dtype=float), np.asarray(written, dtype=float)
    assert read.shape == written.shape
    assert np.all(np.abs(read - written) <= ROUNDING * np.abs(written))


# ROUND TRIP

@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_round_trip(library):
    header = kit.read_header(library, CORNER)
    cell = inverter(library)
    text = liberty.write_library(header, [cell], generator="pytest round trip")
    assert text.startswith("/* Generated by pytest round trip */\n")

    group = liberty.parse(text)
    assert header.differences(kit.header_from_group(group, library, CORNER, "written", "tt")) == []
    found = group.group("cell", cell.name)
    assert float(found.attribute("area")) == cell.area
    assert_close(float(found.attribute("cell_leakage_power")) * header.leakage_power_unit,
                 cell.cell_leakage_power)
    leakage = {item.attribute("when"): float(item.attribute("value")) * header.leakage_power_unit
               for item in found.find("leakage_power")}
    assert set(leakage) == {"A", "!A"}
    for item in cell.leakage:
        assert_close(leakage[item.when], item.value)
    assert {pg_pin.name: pg_pin.attributes for pg_pin in found.find("pg_pin")} == {
        "VPWR": {"pg_type": "primary_power", "related_bias_pin": "VPB", "voltage_name": "VPWR"},
        "VGND": {"pg_type": "primary_ground", "related_bias_pin": "VNB", "voltage_name": "VGND"},
        "VPB": {"pg_type": "nwell", "physical_connection": "device_layer", "voltage_name": "VPB"},
        "VNB": {"pg_type": "pwell", "physical_connection": "device_layer", "voltage_name": "VNB"}}

    data = found.group("pin", "A")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert_close(float(data.attribute(name)) * header.capacitive_load_unit, getattr(cell.pins[0], name))
    assert data.attribute("related_power_pin") == "VPWR"
    assert data.attribute("related_ground_pin") == "VGND"

    output = found.group("pin", "Y")
    assert output.attribute("function") == "!A"
    timing = output.group("timing")
    assert timing.attribute("timing_sense") == "negative_unate"
    written = cell.pins[1].timings[0].tables
    for kind in liberty.DELAY_TABLES:
        table = liberty.read_table(timing.group(kind), header)
        assert table.values.shape == (13, 13)
        assert len(np.unique(table.values)) == 169
        assert_close(table.index_1, written[kind].index_1)
        assert_close(table.index_2, written[kind].index_2)
        assert_close(table.values, written[kind].values)
    power = output.group("internal_power")
    for kind in liberty.POWER_TABLES:
        table = liberty.read_table(power.group(kind), header)
        expected = getattr(cell.pins[1].internal_power[0], kind)
        assert table.values.shape == (7, 7)
        assert len(np.unique(table.values)) == 49
        assert_close(table.index_1, expected.index_1)
        assert_close(table.index_2, expected.index_2)
        assert_close(table.values, expected.values)


def test_numbers_have_five_digits():
    text = liberty.write_library(kit.read_header("hdll", CORNER), [inverter("hdll")])
    body = text[text.index("cell ("):]
    body = re.sub(r"area : [0-9.]+;", "", body)
    for token in re.findall(r"-?[0-9][0-9.]*(?:e[-+][0-9]+)?", body):
        mantissa = token.lstrip("-").split("e")[0].replace(".", "").lstrip("0")
        assert len(mantissa) <= 5, token
    assert liberty.number(0.012345678) == "0.012346"
    assert liberty.number(-0.0) == "0"


def test_sequential_round_trip():
    header = kit.read_header("hd", CORNER)
    cell = flip_flop("hd")
    group = liberty.parse(liberty.write_library(header, [cell])).group("cell", cell.name)
    flop = group.group("ff", None)
    assert flop.args == ["IQ", "IQ_N"]
    assert flop.attributes == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    clock = group.group("pin", "CLK")
    assert clock.attribute("clock") == "true"
    width = liberty.read_table(clock.group("timing").group("rise_constraint"), header)
    assert width.index_2 is None
    assert_close(width.values, [0.3e-9, 0.4e-9, 0.6e-9])
    energy = liberty.read_table(clock.group("internal_power").group("rise_power"), header)
    assert_close(energy.values, [2.1e-15, 2.3e-15, 2.9e-15])
    setup = group.group("pin", "D").find("timing")[0]
    assert setup.attribute("timing_type") == "setup_rising"
    assert_close(liberty.read_table(setup.group("fall_constraint"), header).index_2, [1e-11, 5e-10, 1.5e-9])


# OPENSTA AND YOSYS

@pytest.fixture(params=["hd", "hdll"])
def written(request, tmp_path):
    library = request.param
    header = kit.read_header(library, CORNER)
    cells = [inverter(library), flip_flop(library)]
    paths = [write(tmp_path / f"{cell.name}.lib", liberty.write_library(header, [cell], generator="pytest"))
             for cell in cells]
    merged = write(tmp_path / f"{header.name}.lib", merge.merge(paths, header, generator="pytest merge"))
    return library, header, cells, paths, merged


def test_opensta_reads_without_warning(written):
    _, _, _, paths, merged = written
    for path in paths + [merged]:
        assert readcheck.check_file(path) == []


def test_opensta_delay_matches_table(written, tmp_path):
    library, header, cells, paths, _ = written
    cell = cells[0]
    tables = cell.pins[1].timings[0].tables
    row, column = 4, 6
    slew = liberty.number(tables["cell_fall"].index_1[row] / header.time_unit)
    load = liberty.number(tables["cell_fall"].index_2[column] / header.capacitive_load_unit)
    netlist = write(tmp_path / "top.v", (
        "module top (a, y);\n  input a;\n  output y;\n"
        f"  {cell.name} u1 (.A(a), .Y(y));\nendmodule\n"))
    script = write(tmp_path / "delay.tcl", "\n".join([
        f"read_liberty {paths[0]}",
        f"read_verilog {netlist}",
        "link_design top",
        "create_clock -name clock -period 10",
        "set_input_delay 0 -clock clock [get_ports a]",
        "set_output_delay 0 -clock clock [get_ports y]",
        f"set_input_transition {slew} [get_ports a]",
        f"set_load {load} [get_ports y]",
        "report_checks -digits 6 -rise_from [get_ports a]",
        "report_checks -digits 6 -fall_from [get_ports a]",
        ""]))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    delays = [float(line.split()[0]) for line in result.stdout.splitlines() if "u1/Y" in line]
    for reported, kind in zip(delays, ("cell_fall", "cell_rise"), strict=True):
        expected = float(liberty.number(tables[kind].values[row, column] / header.time_unit))
        assert reported == pytest.approx(expected, abs=1.5e-6)


def yosys_import(path):
    assert shutil.which("yosys") is not None, "yosys is not on the PATH"
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^(ERROR|Warning)", output, re.MULTILINE), output
    match = re.search(r"Imported (\d+) cell types", output)
    assert match, output
    return int(match.group(1))


def test_yosys_reads(written):
    _, _, _, paths, merged = written
    for path in paths:
        assert yosys_import(path) == 1
    assert yosys_import(merged) == 2


# MERGE

def test_merged_header_agrees_with_shipped(written):
    library, header, cells, _, merged = written
    text = merged.read_text()
    assert text.startswith("/* Generated by pytest merge */\n")
    group = liberty.parse(text)
    assert group.name == f"{kit.LIBRARIES[library]}__{CORNER}"
    assert [cell.name for cell in group.find("cell")] == [cell.name for cell in cells]

    shipped = kit.read_header(library, CORNER)
    ours = kit.header_from_group(group, library, CORNER, merged, "tt")
    assert ours.name == shipped.name
    for name in kit.UNIT_FIELDS + ("energy_unit",):
        assert getattr(ours, name) == getattr(shipped, name), name
    assert ours.unit_statements == shipped.unit_statements
    for name in kit.THRESHOLDS + ("slew_derate", "nom_process", "nom_voltage", "nom_temperature"):
        assert getattr(ours, name) == getattr(shipped, name), name
    assert ours.default_operating_conditions == shipped.default_operating_conditions
    assert ours.operating_conditions == shipped.operating_conditions
    assert set(ours.voltage_map) == {"VPWR", "VGND", "VPB", "VNB"}
    for supply, volts in ours.voltage_map.items():
        assert volts == shipped.voltage_map[supply]
    assert group.attribute("delay_model") == "table_lookup"
    assert group.attribute("driver_model") == "ramp"

    templates = {item.name for item in group.find("lu_table_template") + group.find("power_lut_template")}
    assert templates == {"delay_13x13", "energy_7x7", "delay_3x3", "constraint_3x3",
                         "input_energy_3", "related_slew_3"}
    assert_templates_fit(group)


def test_merged_cells_match_per_cell_files(written):
    _, header, _, paths, merged = written
    group = liberty.parse(merged.read_text())
    for path in paths:
        single = liberty.parse(path.read_text()).find("cell")[0]
        text = path.read_text()
        assert text[single.span[0]:single.span[1]] in merged.read_text()
        assert group.group("cell", single.name).attributes == single.attributes


def test_merge_refuses_disagreeing_header(written, tmp_path):
    library, header, cells, paths, _ = written
    other = dataclasses.replace(header, slew_derate=header.slew_derate + 0.05)
    odd = write(tmp_path / "odd.lib", liberty.write_library(other, [inverter(library, "inv_4")]))
    with pytest.raises(liberty.LibertyError, match="slew_derate") as error:
        merge.merge([paths[0], odd], header)
    assert "odd.lib" in str(error.value)


def test_merge_refuses_other_library(tmp_path):
    hd = kit.read_header("hd", CORNER)
    hdll = kit.read_header("hdll", CORNER)
    path = write(tmp_path / "hd_inv.lib", liberty.write_library(hd, [inverter("hd")]))
    with pytest.raises(liberty.LibertyError, match="slew_derate"):
        merge.merge([path], hdll)


def test_merge_refuses_duplicate_and_missing(written, tmp_path):
    _, header, _, paths, _ = written
    with pytest.raises(liberty.LibertyError, match="already"):
        merge.merge([paths[0], paths[0]], header)
    with pytest.raises(liberty.LibertyError, match="absent.lib"):
        merge.merge([paths[0], tmp_path / "absent.lib"], header)
    with pytest.raises(liberty.LibertyError, match="nothing"):
        merge.merge([], header)


def test_merge_refuses_garbled_file(written):
    _, header, _, paths, _ = written
    text = paths[0].read_text()
    cut = text[:text.rindex("}")]
    with pytest.raises(liberty.LibertyError, match="not closed"):
        merge.merge([paths[1], cut], header)


# TEMPLATES

def assert_templates_fit(library):
    """Each template carries the points 1 to n of its shape, and every table names the template of its shape."""
    declared = {}
    for group in library.find("lu_table_template") + library.find("power_lut_template"):
        variables = [group.attributes[key] for key in ("variable_1", "variable_2") if key in group.attributes]
        sizes = [int(size) for size in group.name.rsplit("_", 1)[1].split("x")]
        assert len(sizes) == len(variables), group.name
        for axis, size in enumerate(sizes, 1):
            assert liberty.index_values(group, f"index_{axis}") == list(range(1, size + 1)), group.name
        assert liberty.index_values(group, f"index_{len(sizes) + 1}") is None
        assert group.name not in declared
        declared[group.name] = (group.kind, variables, sizes)

    used = set()
    for cell in library.find("cell"):
        for table in liberty.tables(cell):
            kind, variables, sizes = declared[table.name]
            assert (kind == "power_lut_template") == (table.kind in liberty.POWER_TABLES)
            indices = [liberty.index_values(table, f"index_{axis}") for axis in (1, 2)]
            assert [len(index) for index in indices if index is not None] == sizes
            used.add(table.name)
    assert used == set(declared)


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_templates_carry_index_of_their_shape(library):
    header = kit.read_header(library, CORNER)
    group = liberty.parse(liberty.write_library(header, [inverter(library), flip_flop(library)]))
    assert_templates_fit(group)

    templates = {item.name: item for item in group.find("lu_table_template") + group.find("power_lut_template")}
    assert templates["delay_13x13"].attributes == {
        "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}
    assert templates["energy_7x7"].kind == "power_lut_template"
    assert templates["input_energy_3"].attributes == {"variable_1": "input_transition_time"}
    assert templates["related_slew_3"].attributes == {"variable_1": "related_pin_transition"}
    assert templates["constraint_3x3"].attributes == {
        "variable_1": "related_pin_transition", "variable_2": "constrained_pin_transition"}


def test_template_index_written_with_the_kit_points():
    text = liberty.write_library(kit.read_header("hdll", CORNER), [inverter("hdll")])
    start = text.index('  power_lut_template ("energy_7x7") {')
    assert text[start:text.index("}", start) + 1] == "\n".join([
        '  power_lut_template ("energy_7x7") {',
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '    index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "  }"])


def test_merge_of_equal_shapes_keeps_one_template_each(tmp_path):
    header = kit.read_header("hdll", CORNER)
    paths = [write(tmp_path / f"{name}.lib", liberty.write_library(header, [inverter("hdll", name)]))
             for name in ("inv_8", "inv_4")]
    group = liberty.parse(merge.merge(paths, header))
    assert [cell.name for cell in group.find("cell")] == ["sky130_fd_sc_hdll__inv_8", "sky130_fd_sc_hdll__inv_4"]
    assert [item.name for item in group.find("lu_table_template")] == ["delay_13x13"]
    assert [item.name for item in group.find("power_lut_template")] == ["energy_7x7"]
    assert_templates_fit(group)


@pytest.fixture
def pair(tmp_path):
    header = kit.read_header("hdll", CORNER)
    first = write(tmp_path / "inv_8.lib", liberty.write_library(header, [inverter("hdll")]))
    second = liberty.write_library(header, [inverter("hdll", "inv_4")])
    return header, first, second


TEMPLATE_INDEX = '    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");\n'


def test_merge_refuses_template_with_other_index(pair):
    header, first, second = pair
    assert second.count(TEMPLATE_INDEX) == 1
    odd = second.replace(TEMPLATE_INDEX, TEMPLATE_INDEX.replace(" 13", " 14"))
    with pytest.raises(liberty.LibertyError, match="template delay_13x13 differs from an earlier file"):
        merge.merge([first, odd], header)


def test_merge_refuses_template_with_other_variables(pair):
    header, first, second = pair
    variables = ("    variable_1 : input_net_transition;\n"
                 "    variable_2 : total_output_net_capacitance;\n")
    assert second.count(variables) == 1
    swapped = ("    variable_1 : total_output_net_capacitance;\n"
               "    variable_2 : input_net_transition;\n")
    odd = second.replace(variables, swapped)
    with pytest.raises(liberty.LibertyError, match="template delay_13x13 differs"):
        merge.merge([first, odd], header)


def test_merge_refuses_template_without_index(pair):
    header, first, second = pair
    with pytest.raises(liberty.LibertyError, match="template delay_13x13 has no index_1"):
        merge.merge([first, second.replace(TEMPLATE_INDEX, "")], header)
    old = (CASES / "merge_template_without_index.lib").read_text()
    with pytest.raises(liberty.LibertyError, match="template delay_template has no index_1"):
        merge.merge([old], header)


def test_merge_refuses_table_off_its_template(pair):
    header, first, second = pair
    with pytest.raises(liberty.LibertyError, match="names template delay_7x7, which the file does not declare"):
        merge.merge([first, second.replace('cell_fall ("delay_13x13")', 'cell_fall ("delay_7x7")')], header)
    shrunk = second.replace(TEMPLATE_INDEX, TEMPLATE_INDEX.replace(", 13", ""))
    shrunk = shrunk.replace('"delay_13x13"', '"delay_12x13"')
    with pytest.raises(liberty.LibertyError, match="13 points in index_1, template delay_12x13 has 12"):
        merge.merge([first, shrunk], header)


# FILE SIZE

def test_inv_8_file_is_small(tmp_path):
    for library in ("hd", "hdll"):
        header = kit.read_header(library, CORNER)
        path = write(tmp_path / f"{library}.lib", liberty.write_library(header, [inverter(library)]))
        assert liberty.check_size(path) < 50_000


def test_check_size_limit(tmp_path):
    path = write(tmp_path / "sized.lib", "x" * 49_999)
    assert liberty.check_size(path) == 49_999
    path.write_text("x" * 50_000)
    with pytest.raises(liberty.LibertyError, match="50000"):
        liberty.check_size(path)
    assert liberty.check_size(path, limit=50_001) == 50_000
    with pytest.raises(liberty.LibertyError):
        liberty.check_size(tmp_path / "absent.lib")


# PARSER

def test_parser_features():
    text = """/* leading comment */
library (demo) {
    time_unit : "1ns" ; /* trailing comment */
    bus_naming_style : "%s[%d]";
    tree_note : balanced_tree
    capacitive_load_unit (1, pf);
    define (driver_model, library, string);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    cell ("a b")
    {
        table ("t") {
            values ("1, 2, \\
3", \\
                "4, 5, 6");
        }
    }
}
"""
    group = liberty.parse(text)
    assert group.kind == "library" and group.name == "demo"
    assert group.attributes == {"time_unit": "1ns", "bus_naming_style": "%s[%d]",
                                "tree_note": "balanced_tree"}
    assert group.complex("capacitive_load_unit") == [["1", "pf"]]
    assert group.complex("voltage_map") == [["VPWR", "1.8"], ["VGND", "0"]]
    table = group.group("cell", "a b").group("table", "t")
    assert table.complex("values") == [["1, 2, 3", "4, 5, 6"]]
    assert table.line == 12


def test_garbled_row_fails():
    group = liberty.parse((CASES / "liberty_garbled_row.lib").read_text())
    table = group.group("cell").group("pin").group("timing").group("cell_rise")
    with pytest.raises(liberty.LibertyError, match="row 3 has 2 values"):
        liberty.read_table(table, kit.read_header("hd", CORNER))


def test_garbled_number_fails():
    group = liberty.parse((CASES / "liberty_garbled_number.lib").read_text())
    table = group.group("cell").group("pin").group("timing").group("cell_rise")
    with pytest.raises(liberty.LibertyError, match="'0.O58' is not a number"):
        liberty.read_table(table, kit.read_header("hd", CORNER))


def test_wrong_row_count_fails():
    text = 'cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2"); }'
    with pytest.raises(liberty.LibertyError, match="1 rows"):
        liberty.read_table(liberty.parse(text), kit.read_header("hd", CORNER))


def test_unbalanced_brace_fails():
    with pytest.raises(liberty.LibertyError, match="line 1: library group is not closed"):
        liberty.parse((CASES / "liberty_unbalanced.lib").read_text())
    with pytest.raises(liberty.LibertyError, match="line 4: unmatched"):
        liberty.parse("library (x) {\n    area : 1;\n}\n}\n")


def test_unparsed_line_fails():
    with pytest.raises(liberty.LibertyError, match="line 3"):
        liberty.parse("library (x) {\n    area : 1;\n    stray words here\n}\n")
    with pytest.raises(liberty.LibertyError, match="line 2"):
        liberty.parse('library (x) {\n    name : "open\n}\n')
    with pytest.raises(liberty.LibertyError, match="line 2"):
        liberty.parse("library (x) {\n    area : 1; \\ 2\n}\n")


# DATA CHECKS

def test_table_checks():
    with pytest.raises(liberty.LibertyError, match="shape"):
        liberty.Table([1, 2, 3], np.zeros((3, 2)), [1, 2, 3])
    with pytest.raises(liberty.LibertyError, match="finite"):
        liberty.Table([1, 2], [1.0, float("nan")])
    with pytest.raises(liberty.LibertyError, match="increasing"):
        liberty.Table([2, 1], [1.0, 2.0])


def test_writer_refusals():
    header = kit.read_header("hdll", CORNER)
    cell = inverter("hdll")
    with pytest.raises(liberty.LibertyError, match="twice"):
        liberty.write_library(header, [cell, cell])
    with pytest.raises(liberty.LibertyError, match="no cells"):
        liberty.write_library(header, [])
    cell.pins[1].timings[0].tables["cell_late"] = cell.pins[1].timings[0].tables["cell_rise"]
    with pytest.raises(liberty.LibertyError, match="cell_late"):
        liberty.write_library(header, [cell])
    other = inverter("hdll")
    other.pg_pins = [liberty.PgPin("KAPWR", "primary_power"), liberty.PgPin("VGND", "primary_ground")]
    with pytest.raises(liberty.LibertyError, match="KAPWR"):
        liberty.write_library(header, [other])
    other.pg_pins = [liberty.PgPin("VPWR", "primary_power", related_bias_pin="VPB"),
                     liberty.PgPin("VGND", "primary_ground")]
    with pytest.raises(liberty.LibertyError, match="related_bias_pin VPB"):
        liberty.write_library(header, [other])
