from pathlib import Path

import pytest

from shelfchar import kit, netlist
from shelfchar.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


def devices(subckt):
    """Each device line as (name, nodes, model, parameters)."""
    found = []
    for line in subckt.lines[1:-1]:
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words[6:])
        found.append((words[0], words[1:5], words[5], parameters))
    return found


# KIT NETLISTS

def test_hd_inverter():
    subckt = netlist.read_subckt("hd", "inv_8")
    assert subckt.name == "sky130_fd_sc_hd__inv_8"
    assert subckt.ports == PORTS
    assert netlist.device_count(subckt) == 16
    found = devices(subckt)
    assert all(name.startswith("X") and model in MODELS for name, _, model, _ in found)
    assert sum(model == "sky130_fd_pr__nfet_01v8" for _, _, model, _ in found) == 8
    assert subckt.lines[0] == ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y"
    assert subckt.lines[-1] == ".ends sky130_fd_sc_hd__inv_8"


def test_hdll_inverter_from_cdl():
    subckt = netlist.read_subckt("hdll", "sky130_fd_sc_hdll__inv_8")
    assert subckt.ports == PORTS
    assert netlist.device_count(subckt) == 2
    found = {model: (name, nodes, parameters) for name, nodes, model, parameters in devices(subckt)}
    assert set(found) == MODELS
    for name, nodes, parameters in found.values():
        assert name.startswith("X")
        assert parameters["m"] == "8"
        assert {"mult", "sa", "sb", "sd"} <= set(parameters)
        assert not {"topography", "area", "perim"} & set(parameters)
    name, nodes, parameters = found["sky130_fd_pr__pfet_01v8_hvt"]
    assert nodes == ["Y", "A", "VPWR", "VPB"]
    assert (parameters["w"], parameters["l"]) == ("1.0", "0.18")
    assert (parameters["sa"], parameters["sb"], parameters["sd"]) == ("0.265", "0.265", "0.28")
    assert not any(line.startswith("+") for line in subckt.lines)


def test_both_libraries_size_in_microns():
    hd = {model: parameters for _, _, model, parameters in devices(netlist.read_subckt("hd", "inv_8"))}
    hdll = {model: parameters for _, _, model, parameters in devices(netlist.read_subckt("hdll", "inv_8"))}
    assert netlist.parse_size(hd["sky130_fd_pr__nfet_01v8"]["w"]) == pytest.approx(0.65)
    assert netlist.parse_size(hdll["sky130_fd_pr__nfet_01v8"]["w"]) == pytest.approx(0.65)
    assert netlist.parse_size(hd["sky130_fd_pr__pfet_01v8_hvt"]["w"]) == pytest.approx(1.0)


# CDL DEVICES

def test_cdl_device_converts():
    line = "MMIN1 Y A VGND VNB nfet_01v8 m=8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal " \
           "area=0.063 perim=1.14"
    assert netlist.convert_cdl_device(line) == \
        "XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28"


@pytest.mark.parametrize("width, model", [("0.36", "special_nfet_01v8"), ("0.419", "special_nfet_01v8"),
                                          ("0.42", "nfet_01v8"), ("0.65", "nfet_01v8")])
def test_narrow_cdl_nfet_takes_the_special_model(width, model):
    line = f"MI42 db clkneg M0 VNB nfet_01v8 m=1 w={width} l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28"
    assert netlist.convert_cdl_device(line).split()[5] == f"sky130_fd_pr__{model}"
    wide_pfet = f"MI43 db clkpos M0 VPB pfet_01v8_hvt m=1 w={width} l=0.18"
    assert netlist.convert_cdl_device(wide_pfet).split()[5] == "sky130_fd_pr__pfet_01v8_hvt"


def test_cdl_nfet_without_a_width_raises():
    with pytest.raises(NetlistError, match="without a width"):
        netlist.convert_cdl_device("MI42 db clkneg M0 VNB nfet_01v8 m=1 l=0.15")


def test_narrowest_width_matches_the_model_file():
    """The narrowest bin of the combined nfet_01v8 model, read from the kit."""
    import re

    from shelfchar import kit

    text = (kit.models_path().parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8 ")
    end = text.index(".ends", start)
    widths = [float(found) for found in re.findall(r"\bwmin\s*=\s*([0-9.eE+-]+)", text[start:end])]
    assert min(widths) * 1e6 == pytest.approx(netlist.NARROWEST["nfet_01v8"][0], rel=1e-6)


def test_hash_in_a_net_name_is_spelt_out():
    subckt = netlist.read_subckt("hd", "dfrtp_1")
    assert "#" not in subckt.text
    assert "a_1270_413_h" in netlist.internal_nets(subckt)
    assert not set(netlist.internal_nets(subckt)) & set(subckt.ports)


@pytest.mark.parametrize("line", [
    "MMIN1 Y A VGND VNB nfet_madeup w=0.65 l=0.15",
    "RR1 Y VGND 10k",
    "MMIN1 Y A VGND nfet_01v8 w=0.65 l=0.15",
    "MMIN1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 nominal",
    "MMIN1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 delvto=0.01",
])
def test_unknown_cdl_device_raises(line):
    with pytest.raises(NetlistError) as error:
        netlist.convert_cdl_device(line)
    assert line in str(error.value)


@pytest.mark.parametrize("library, cell, line, suffix", [
    ("hdll", "netlist_madeup_model", "MMIN1 Y A VGND VNB nfet_madeup", "cdl"),
    ("hdll", "netlist_resistor", "RR1 Y VGND 10k", "cdl"),
    ("hd", "netlist_resistor", "R0 Y VGND 10k", "spice"),
])
def test_unknown_device_in_a_netlist_raises(library, cell, line, suffix):
    with pytest.raises(NetlistError, match=line):
        netlist.read_subckt(library, cell, CASES / f"netlist_unknown_device.{suffix}")


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_missing_subcircuit_raises(library):
    with pytest.raises(NetlistError) as error:
        netlist.read_subckt(library, "nosuchcell_1")
    assert f"{kit.library_name(library)}__nosuchcell_1" in str(error.value)
    assert str(kit.netlist_path(library)) in str(error.value)


def test_unknown_library_raises():
    with pytest.raises(kit.KitError, match="nokit"):
        netlist.read_subckt("nokit", "inv_8")


def test_missing_netlist_file_raises(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.read_subckt("hdll", "inv_8", tmp_path / "absent.cdl")


def test_continuation_without_a_line_raises():
    with pytest.raises(NetlistError, match="continuation"):
        netlist.read_subckt("hdll", "netlist_orphan", CASES / "netlist_orphan_continuation.cdl")


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("1e+06u", 1.0), ("0.18", 0.18), ("10k", 1e4),
                                         ("2meg", 2e6)])
def test_parse_size(text, value):
    assert netlist.parse_size(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.0x", "w=1", "1.2.3"])
def test_garbled_size_raises(text):
    with pytest.raises(NetlistError):
        netlist.parse_size(text)
