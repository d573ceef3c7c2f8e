import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit

DEVICE_MODELS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt",
                 "special_nfet_01v8", "special_pfet_01v8_hvt"}
# The hdll CDL gives its pass devices as nfet_01v8 at 0.36 um, below the narrowest bin of the combined
# models, and ngspice finds no model for them. The hd netlist gives the same devices as
# special_nfet_01v8, whose bins start at 0.36 um, so a narrower CDL device takes that model.
NARROWEST = {"nfet_01v8": (0.42, "special_nfet_01v8")}  # microns
KEPT_PARAMETERS = ("w", "l", "m", "mult", "sa", "sb", "sd", "nf", "ad", "as", "pd", "ps")
DROPPED_PARAMETERS = ("topography", "area", "perim")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    lines: tuple[str, ...]  # ngspice form, .subckt to .ends
    source: Path

    @property
    def text(self):
        return "\n".join(self.lines) + "\n"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@lru_cache(maxsize=8)
def _subckts(path):
    found = {}
    current = None
    for line in _logical_lines(Path(path).read_text()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1], tuple(words[2:]), [])
        elif head == ".ends" and current:
            found[current[0]] = (current[1], tuple(current[2]))
            current = None
        elif current is not None and not line.startswith("*"):
            current[2].append(line)
    return found


# CDL TO NGSPICE
def convert_cdl_device(line):
    """One CDL transistor as an instance of the kit's sky130_fd_pr subcircuit; sizes stay in microns."""
    words = line.split()
    name, nodes, model, rest = words[0], words[1:5], words[5] if len(words) > 5 else "", words[6:]
    if not name[0] in "Mm" or len(nodes) < 4 or model not in DEVICE_MODELS:
        raise NetlistError(f"unknown device: {line}")
    kept = []
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        if key.lower() in DROPPED_PARAMETERS:
            continue
        if key.lower() not in KEPT_PARAMETERS:
            raise NetlistError(f"unknown parameter {key!r} in: {line}")
        kept.append(f"{key}={value}")
    if model in NARROWEST:
        width = next((word.partition("=")[2] for word in rest if word.lower().startswith("w=")), None)
        if width is None:
            raise NetlistError(f"device without a width: {line}")
        least, other = NARROWEST[model]
        if parse_size(width) < least:
            model = other
    return " ".join(["X" + name[1:], *nodes, "sky130_fd_pr__" + model, *kept])


def _check_spice_device(line):
    words = line.split()
    if words[0][0] not in "Xx" or len(words) < 6 or not words[5].startswith("sky130_fd_pr__") \
            or words[5][len("sky130_fd_pr__"):] not in DEVICE_MODELS:
        raise NetlistError(f"unknown device: {line}")
    return line


def read_subckt(library, cell, path=None):
    """The cell's subcircuit in ngspice form; cell is the base name (inv_8) or the full name."""
    full = kit.library_name(library)
    name = cell if cell.startswith(full + "__") else f"{full}__{cell}"
    path = Path(path) if path else kit.netlist_path(library)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    found = _subckts(str(path))
    if name not in found:
        raise NetlistError(f"no subcircuit {name} in {path}")
    ports, body = found[name]
    cdl = path.suffix.lower() == ".cdl"
    devices = []
    for line in body:
        if line.startswith("*"):
            continue
        device = convert_cdl_device(line) if cdl else _check_spice_device(line)
        # Magic names internal nets with a trailing # (a_1270_413#), which ngspice reads as the mark of a
        # branch current once such a net is saved or given a nodeset, so the # is spelt _h.
        words = device.split()
        devices.append(" ".join([words[0], *(word.replace("#", "_h") for word in words[1:5]), *words[5:]]))
    if not devices:
        raise NetlistError(f"subcircuit {name} in {path} has no devices")
    lines = (f".subckt {name} {' '.join(ports)}", *devices, f".ends {name}")
    return Subckt(name, ports, lines, path)


def internal_nets(subckt):
    """Nets of the subcircuit that are not its ports, in order of first use."""
    found = []
    for line in subckt.lines[1:-1]:
        for net in line.split()[1:5]:
            if net not in subckt.ports and net not in found:
                found.append(net)
    return found


def device_count(subckt):
    return len(subckt.lines) - 2


def parse_size(value):
    """A SPICE number with an optional scale suffix (650000u, 0.65)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not match:
        raise NetlistError(f"not a number: {value}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suffix = match[2].lower()
    if suffix not in scale:
        raise NetlistError(f"unknown scale {match[2]!r} in {value}")
    try:
        return float(match[1]) * scale[suffix]
    except ValueError:
        raise NetlistError(f"not a number: {value}") from None
