import gzip
import re

import pytest

from shelfchar import kit

CORNER = "tt_025C_1v80"


def shipped_header_text(library):
    path = kit.find_liberty(library, CORNER)
    opener = gzip.open if path.name.endswith(".gz") else open
    lines = []
    with opener(path, "rt") as source:
        for line in source:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


SMALL_CELL = """\
    cell ("{library}__inv_1") {{
        area : 3.75;
        pin ("Y") {{
            direction : "output";
            timing () {{
                related_pin : "A";
                cell_fall ("del_1_7_7") {{
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.2");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }}
            }}
        }}
    }}
}}
"""


def fake_kit(tmp_path, library, header_text, corner=CORNER, sections=("tt", "ss", "ff")):
    full = kit.LIBRARIES[library]
    text = header_text + SMALL_CELL.format(library=full)
    if library == "hdll":
        folder = tmp_path / full / "nldm"
        folder.mkdir(parents=True)
        with gzip.open(folder / f"{full}__{corner}.lib.gz", "wt") as target:
            target.write(text)
    else:
        folder = tmp_path / "sky130A" / "libs.ref" / full / "lib"
        folder.mkdir(parents=True)
        (folder / f"{full}__{corner}.lib").write_text(text)
    models = tmp_path / "sky130A" / "libs.tech" / "combined"
    models.mkdir(parents=True)
    (models / "sky130.lib.spice").write_text(
        "".join(f".lib {section}\n.endl {section}\n" for section in sections))
    return tmp_path


# LIBRARY NAMES AND ROOT

def test_library_names():
    assert kit.library_name("hdll") == "sky130_fd_sc_hdll"
    assert kit.library_name("sky130_fd_sc_hd") == "sky130_fd_sc_hd"


def test_wrong_kit_is_refused():
    with pytest.raises(kit.KitError) as error:
        kit.find_liberty("nokit", CORNER)
    assert "nokit" in str(error.value)
    assert "sky130_fd_sc_hdll" in str(error.value) and "sky130_fd_sc_hd)" in str(error.value)
    with pytest.raises(kit.KitError):
        kit.read_header("nokit", CORNER)


def test_pdk_root_unset_or_missing(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.pdk_root()


def test_kit_paths():
    assert kit.netlist_path("hd").suffix == ".spice"
    assert kit.netlist_path("hdll").suffix == ".cdl"
    assert kit.models_path().name == "sky130.lib.spice"
    assert {"tt", "ss", "ff"} <= kit.model_sections()


# CORNERS

def test_ambiguous_corner_lists_both():
    with pytest.raises(kit.KitError) as error:
        kit.find_liberty("hd", "tt")
    assert "tt_025C_1v80" in str(error.value)
    assert "tt_100C_1v80" in str(error.value)


def test_missing_corner_lists_shipped():
    with pytest.raises(kit.KitError) as error:
        kit.find_liberty("hd", "tt_999C_9v99")
    assert "tt_025C_1v80" in str(error.value) and "ss_n40C_1v60" in str(error.value)
    with pytest.raises(kit.KitError, match="tt_025C_1v80"):
        kit.find_liberty("hdll", "tt_999C_9v99")


def test_exact_name_beats_prefix():
    # ff_n40C_1v95 is also the start of ff_n40C_1v95_ccsnoise
    assert kit.find_liberty("hd", "ff_n40C_1v95").name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def test_unique_prefix_is_taken():
    assert kit.find_liberty("hdll", "tt").name == "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"


def test_model_section_must_exist(tmp_path):
    root = fake_kit(tmp_path, "hd", shipped_header_text("hd"), sections=("ss", "ff"))
    with pytest.raises(kit.KitError, match="model section 'tt'"):
        kit.read_header("hd", CORNER, root=root)


# HEADERS

@pytest.mark.parametrize("library, derate", [("hd", 1.0), ("hdll", 0.75)])
def test_real_headers(library, derate):
    header = kit.read_header(library, CORNER)
    assert header.library == kit.LIBRARIES[library]
    assert header.name == f"{kit.LIBRARIES[library]}__{CORNER}"
    assert header.slew_derate == derate
    for edge in ("rise", "fall"):
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
    assert header.time_unit == 1e-9
    assert header.voltage_unit == 1.0
    assert header.current_unit == 1e-3
    assert header.leakage_power_unit == 1e-9
    assert header.capacitive_load_unit == 1e-12
    assert header.pulling_resistance_unit == 1e3
    assert header.energy_unit == 1e-12
    assert header.operating_conditions.name == CORNER == header.default_operating_conditions
    assert header.operating_conditions.voltage == 1.8
    assert header.operating_conditions.temperature == 25
    assert header.nom_voltage == 1.8 and header.nom_temperature == 25 and header.nom_process == 1
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0
    assert header.model_section == "tt"


def test_ramp_and_transition():
    hdll = kit.read_header("hdll", CORNER)
    hd = kit.read_header("hd", CORNER)
    assert hdll.ramp(0.1e-9, "rise") == pytest.approx(0.125e-9, rel=1e-12)
    assert hdll.ramp(0.1e-9, "fall") == pytest.approx(0.125e-9, rel=1e-12)
    assert hd.ramp(0.1e-9, "rise") == pytest.approx(0.1e-9 / 0.6, rel=1e-12)
    assert round(hd.ramp(0.1e-9, "fall") * 1e9, 4) == 0.1667
    assert hdll.transition(75e-12) == pytest.approx(100e-12)
    assert hd.transition(75e-12) == pytest.approx(75e-12)
    with pytest.raises(kit.KitError):
        hd.ramp(0.1e-9, "up")


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_fake_kit_header_reads(tmp_path, library):
    root = fake_kit(tmp_path, library, shipped_header_text(library))
    header = kit.read_header(library, CORNER, root=root)
    assert header.slew_derate == kit.read_header(library, CORNER).slew_derate
    slews, loads = kit.kit_index(library, CORNER, "inv_1", root=root)
    assert slews == [1e-11, 1e-10, 1.5e-9]
    assert loads == [5e-16, 1e-14, 2e-13]


@pytest.mark.parametrize("library", ["hd", "hdll"])
@pytest.mark.parametrize("pattern, replacement, field", [
    (r"slew_derate_from_library : [0-9.]+;", "slew_derate_from_library : abc;", "slew_derate_from_library"),
    (r"nom_voltage : [0-9.]+;", "", "nom_voltage"),
    (r'time_unit : "1ns";', 'time_unit : "1xs";', "time_unit"),
    (r'leakage_power_unit : "1nW";', 'leakage_power_unit : "1nA";', "leakage_power_unit"),
    (r"slew_upper_threshold_pct_rise : +[0-9.]+;", "slew_upper_threshold_pct_rise : 8O;",
     "slew_upper_threshold_pct_rise"),
    (r"\n        voltage : [0-9.]+;", "\n        voltage : one;", "voltage"),
])
def test_garbled_header_fails(tmp_path, library, pattern, replacement, field):
    text, count = re.subn(pattern, replacement, shipped_header_text(library), count=1)
    assert count == 1
    root = fake_kit(tmp_path, library, text)
    with pytest.raises(kit.KitError) as error:
        kit.read_header(library, CORNER, root=root)
    assert field in str(error.value)
    assert kit.LIBRARIES[library] in str(error.value)


def test_unbalanced_header_fails(tmp_path):
    text = shipped_header_text("hd").replace("tree_type", "}\n    tree_type", 1)
    root = fake_kit(tmp_path, "hd", text)
    with pytest.raises(kit.KitError, match="line"):
        kit.read_header("hd", CORNER, root=root)


# CELLS

@pytest.mark.parametrize("library, area, last_load", [
    ("hd", 4.14 * 2.72, 1.03547e-12),
    ("hdll", 4.6 * 2.72, 0.711374e-12),
])
def test_inv_8_area_and_index(library, area, last_load):
    assert kit.cell_area(library, "inv_8") == pytest.approx(area, rel=1e-12)
    slews, loads = kit.kit_index(library, CORNER, "inv_8")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == 1e-11 and slews[-1] == 1.5e-9
    assert loads[0] == 5e-16
    assert loads[-1] == pytest.approx(last_load, rel=1e-9)
    assert slews == sorted(slews) and loads == sorted(loads)


def test_full_cell_name_is_accepted():
    assert kit.cell_area("hd", "sky130_fd_sc_hd__inv_8") == kit.cell_area("hd", "inv_8")


def test_missing_cell_fails():
    with pytest.raises(kit.KitError, match="no MACRO"):
        kit.cell_area("hdll", "inv_99")
    with pytest.raises(kit.KitError, match="no cell"):
        kit.kit_index("hdll", CORNER, "inv_99")


def test_missing_kit_files_fail(tmp_path):
    root = fake_kit(tmp_path, "hd", shipped_header_text("hd"))
    with pytest.raises(kit.KitError, match="LEF"):
        kit.cell_area("hd", "inv_1", root=root)
    with pytest.raises(kit.KitError, match="netlist"):
        kit.netlist_path("hd", root=root)
    with pytest.raises(kit.KitError, match="Liberty folder"):
        kit.read_header("hdll", CORNER, root=root)


def test_cell_without_delay_table_fails():
    with pytest.raises(kit.KitError, match="no cell_rise or cell_fall"):
        kit.kit_index("hd", CORNER, "conb_1")
