import functools
import json
from dataclasses import dataclass

from . import cells as cell_specs
from . import deck as decks
from . import kit, netlist

START = 50e-12  # first edge, after the operating point
STEP_SHARE = 20  # time steps per input ramp
SETTLE_STEPS = 500  # time steps per settle window
STEP_LEAST, STEP_MOST = 2e-12, 20e-12
PREAMBLE_SLEW = 10e-12  # slew index of edges that only set up a state
QUIET = 0.3e-9  # between a data or preamble edge and the next clock edge
PIN_SETTLE = 1e-9  # after an input edge that leaves every output still
PROBE_SETTLE = 1e-9  # first window of a drive probe, doubled until the output settles
SETTLE_MARGIN = 1.5  # on the settle time that the drive probes measured
SETTLE_FLOOR = 0.1e-9
HOLD = 2e-9  # a stored state is held this long before its node voltages are read
METHOD = 2  # of the measurement, in every request, so that a change of method misses the cache


def bench(library, corner, cell, header=None):
    header = header or kit.read_header(library, corner)
    spec = cell_specs.read_cell(cell) if isinstance(cell, str) else cell
    subckt = netlist.read_subckt(library, spec.base)
    missing = [port for port in subckt.ports if port not in spec.pins and port not in cell_specs.SUPPLY_PORTS]
    if missing:
        raise cell_specs.CellError(f"{subckt.name}: ports {', '.join(missing)} are not in the cell description")
    supplies = []
    for port in subckt.ports:
        if port in cell_specs.SUPPLY_PORTS:
            if port not in header.voltage_map:
                raise kit.KitError(f"{header.path}: voltage_map has no {port}")
            supplies.append((port, header.voltage_map[port]))
    return decks.Bench(
        library=kit.library_name(library),
        corner=corner,
        cell=subckt.name,
        ports=subckt.ports,
        subckt=subckt.text,
        netlist_digest=decks.text_digest(subckt.text),
        models=str(kit.models_path()),
        section=header.model_section,
        temperature=header.operating_conditions.temperature,
        supplies=tuple(supplies),
        inputs=tuple(spec.inputs),
        outputs=tuple(spec.outputs),
    )


def thresholds(header):
    names = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    return {f"{name}_{edge}": getattr(header, f"{name}_{edge}") for name in names for edge in ("rise", "fall")}


def vdd(header):
    return header.voltage_map["VPWR"]


def _step(ramp, settle=0.0):
    return min(max(ramp / STEP_SHARE, settle / SETTLE_STEPS, STEP_LEAST), STEP_MOST)


def _flip(edge):
    return "fall" if edge == "rise" else "rise"


# DRIVE
@dataclass(frozen=True)
class Drive:
    """Settle time of the cell's outputs, measured by the drive probes at two loads."""

    loads: tuple  # farads, the lightest and heaviest probe
    settles: tuple  # seconds from the probe's input edge until the output stays within its band

    def settle(self, load):
        (low, high), (light, heavy) = self.loads, self.settles
        if high <= low:
            raise ValueError(f"drive probe loads must rise, got {low} and {high}")
        estimate = light + (heavy - light) * (load - low) / (high - low)
        return SETTLE_MARGIN * max(estimate, light, 0.0) + SETTLE_FLOOR

    def record(self):
        return {"loads": list(self.loads), "settles": list(self.settles)}


def probe_drive(loads, figures):
    """Drive from probe figures: one list of measured edges per probe, at loads[0] or loads[1] alternately."""
    settles = {load: 0.0 for load in loads}
    for number, edges in enumerate(figures):
        load = loads[number % 2]
        # an edge that never came (a label that the cell does not bear out, under validation) sets no settle time
        settles[load] = max([settles[load]] + [edge["settle"] for edge in edges
                                                if "settle" in edge and not edge.get("never")])
    if not all(settle > 0 for settle in settles.values()):
        raise ValueError("a drive probe measured no settle time")
    return Drive(tuple(loads), tuple(settles[load] for load in loads))


# TIMELINE
class Timeline:
    """Piecewise-linear input waveforms built from moves between levels."""

    def __init__(self, inputs, supply, levels):
        missing = set(inputs) - set(levels)
        if missing:
            raise cell_specs.CellError(f"no starting level for {', '.join(sorted(missing))}")
        self.inputs, self.supply = tuple(inputs), supply
        self.level = {pin: levels[pin] for pin in inputs}
        self.points = {pin: [0.0, supply * levels[pin]] for pin in inputs}

    def move(self, pin, start, ramp, level):
        """Ramp pin to level from start; a pin already there does not move."""
        if self.level[pin] == level:
            return
        if start <= self.points[pin][-2]:
            raise cell_specs.CellError(f"{pin} is moved at {start:.4g} s, before its last point")
        self.points[pin] += [start, self.supply * self.level[pin], start + ramp, self.supply * level]
        self.level[pin] = level

    def path(self, pin, points):
        """Piecewise-linear moves through (time, share of the supply) points; the pin ends at a rail."""
        for time, share in points:
            if time <= self.points[pin][-2]:
                raise cell_specs.CellError(f"{pin} is moved at {time:.4g} s, before its last point")
            self.points[pin] += [time, self.supply * share]
        last = points[-1][1]
        if last not in (0, 1):
            raise cell_specs.CellError(f"{pin} ends a path at {last} of the supply, not at a rail")
        self.level[pin] = last

    def set(self, levels, start, ramp):
        for pin, level in levels.items():
            self.move(pin, start, ramp, level)

    def waveforms(self):
        return tuple((pin, tuple(self.points[pin])) for pin in self.inputs)


def _loads(bench, output, load, others=None):
    return tuple((pin, load if pin == output else (others or {}).get(pin, load)) for pin in bench.outputs)


def _request(kind, header, bench, pin, output, load, edges):
    return {
        "type": kind, "method": METHOD, "pin": pin, "output": output, "vdd": vdd(header), "thresholds": thresholds(header),
        "slew_derate": header.slew_derate, "load": load,
        "supplies": [name for name, volts in bench.supplies if volts > 0], "edges": edges,
    }


def _sample(title, timeline, loads, request, stop, ramp, settle, rebuild, quiet=False):
    step = _step(ramp, 0.0 if quiet else settle)
    return decks.Sample(title, timeline.waveforms(), loads, f"tran {step:.6g} {stop + 2 * step:.9g} 0 {step:.6g}",
                        json.dumps(request, sort_keys=True), settle=settle, rebuild=rebuild)


def _state_text(side):
    return " ".join(f"{pin}={level}" for pin, level in side)


# COMBINATIONAL ARC
ARC_EDGES = ("rise", "fall")  # related-pin edges, each in a run of its own


def arc_sample(bench, header, related, output, sense, side, slew, load, settle, loads=None):
    """The related pin rises in one run and falls in a second; the output answers each edge by the arc's sense.

    Each run starts from the operating point of the level before its edge. A node between two transistors that
    are both off keeps its charge for microseconds after an edge, so a second edge in the same run would start
    from a history that the settle window sets.
    """
    return decks.chain([arc_edge_sample(bench, header, related, output, sense, side, edge, slew, load, settle, loads)
                        for edge in ARC_EDGES])


def arc_edge_sample(bench, header, related, output, sense, side, edge, slew, load, settle, loads=None):
    """One edge of the related pin from the operating point of its starting level."""
    answers = {"positive_unate": {"rise": "rise", "fall": "fall"}, "negative_unate": {"rise": "fall", "fall": "rise"}}
    if sense not in answers:
        raise cell_specs.CellError(f"{bench.cell}: {sense} arcs ({related} to {output}) are not built yet")
    if edge not in ARC_EDGES:
        raise cell_specs.CellError(f"{bench.cell}: an input edge is rise or fall, not {edge!r}")
    ramp = header.ramp(slew, edge)
    level = 1 if edge == "rise" else 0
    timeline = Timeline(bench.inputs, vdd(header), {**dict(side), related: 1 - level})
    stop = START + ramp + settle
    timeline.move(related, START, ramp, level)
    edges = [{"input": edge, "output": answers[sense][edge], "start": START, "stop": stop}]
    request = _request("arc", header, bench, related, output, load, edges)
    title = f"arc {related} {edge} to {output} {_state_text(side)} slew {slew:.6g} load {load:.6g}".replace("  ", " ")
    rebuild = functools.partial(arc_edge_sample, bench, header, related, output, sense, side, edge, slew, load,
                                loads=loads)
    return _sample(title, timeline, _loads(bench, output, load, loads), request, stop, ramp, settle, rebuild)


# FLIP-FLOP
def _preamble(timeline, spec, header, settle, at=START):
    """One active clock edge from at that stores what the levels load; returns when the state is settled."""
    clock, active = spec.sequential.clock
    ramp = header.ramp(PREAMBLE_SLEW, active)
    timeline.move(clock, at, ramp, 1 if active == "rise" else 0)
    return at + ramp + settle, ramp


def enter(timeline, spec, levels, start, ramp):
    """Move the inputs to levels from start; returns when the last move ends.

    An ff takes every move at once. A latch that closes does so before its data moves, and one that opens does so
    after, a quiet time apart, so that no data edge races the enable.
    """
    if not spec.sequential.latch:
        timeline.set(levels, start, ramp)
        return start + ramp
    enable, _ = spec.sequential.clock
    others = {pin: level for pin, level in levels.items() if pin != enable}
    if enable not in levels or timeline.level[enable] == levels[enable]:
        timeline.set(others, start, ramp)
        return start + ramp
    if spec.transparent(timeline.level):
        first, second = {enable: levels[enable]}, others
    else:
        first, second = others, {enable: levels[enable]}
    if not any(timeline.level[pin] != level for pin, level in first.items()):
        timeline.set(second, start, ramp)
        return start + ramp
    timeline.set(first, start, ramp)
    later = start + ramp + QUIET
    if not any(timeline.level[pin] != level for pin, level in second.items()):
        return start + ramp
    timeline.set(second, later, ramp)
    return later + ramp


def _start_levels(spec, stored):
    clock, active = spec.sequential.clock
    return {**spec.loading(stored), **spec.inactive(), clock: 0 if active == "rise" else 1}


def edge_sample(bench, header, spec, arc, pair, slew, load, settle):
    """Two active clock edges: the output rises under the first state of the pair and falls under the second.

    A preamble clocks in the value that holds the output low, so both measured edges must move it.
    """
    clock, active = spec.sequential.clock
    value = spec.sequential.state_value(spec.pins[arc.pin].function)
    stored = 0 if value(0) == 0 else 1
    rest = 0 if active == "rise" else 1
    ramp = header.ramp(slew, active)
    timeline = Timeline(bench.inputs, vdd(header), _start_levels(spec, stored))
    back, fast = _preamble(timeline, spec, header, settle)

    edges, end = [], back
    for output, state in zip(("rise", "fall"), pair):
        timeline.move(clock, end, fast, rest)
        data = end + fast + QUIET
        timeline.set(dict(state), data, fast)
        start = data + fast + QUIET
        timeline.move(clock, start, ramp, 1 - rest)
        end = start + ramp + settle
        edges.append({"input": active, "output": output, "start": start, "stop": end})
    request = _request("arc", header, bench, clock, arc.pin, load, edges)
    title = (f"{arc.timing_type} {clock} to {arc.pin} {_state_text(pair[0])} then {_state_text(pair[1])} "
             f"slew {slew:.6g} load {load:.6g}")
    rebuild = functools.partial(edge_sample, bench, header, spec, arc, pair, slew, load)
    return _sample(title, timeline, _loads(bench, arc.pin, load), request, end, ramp, settle, rebuild)


def asynchronous_sample(bench, header, spec, arc, side, slew, load, settle):
    """The asynchronous pin asserts against a stored value that it must change."""
    item = next(item for item in spec.sequential.asynchronous if item.pin == arc.related_pin)
    forced = {"clear": 0, "preset": 1}[arc.timing_type]
    value = spec.sequential.state_value(spec.pins[arc.pin].function)
    stored = 1 - forced
    edge = "rise" if item.asserted else "fall"
    ramp = header.ramp(slew, edge)
    timeline = Timeline(bench.inputs, vdd(header), _start_levels(spec, stored))
    back, fast = _preamble(timeline, spec, header, settle)

    start = enter(timeline, spec, dict(side), back, fast) + QUIET
    timeline.move(item.pin, start, ramp, item.asserted)
    stop = start + ramp + settle

    edges = [{"input": edge, "output": "rise" if value(forced) else "fall", "start": start, "stop": stop}]
    if spec.releases(item.pin, dict(side)):
        # an open latch takes its data again when the pin releases
        release = _flip(edge)
        back_ramp = header.ramp(slew, release)
        timeline.move(item.pin, stop, back_ramp, 1 - item.asserted)
        edges.append({"input": release, "output": _flip(edges[0]["output"]), "start": stop,
                      "stop": stop + back_ramp + settle})
        stop = edges[-1]["stop"]
    request = _request("arc", header, bench, item.pin, arc.pin, load, edges)
    title = f"{arc.timing_type} {item.pin} to {arc.pin} {_state_text(side)} slew {slew:.6g} load {load:.6g}"
    rebuild = functools.partial(asynchronous_sample, bench, header, spec, arc, side, slew, load)
    return _sample(title, timeline, _loads(bench, arc.pin, load), request, stop, ramp, settle, rebuild)


def pin_sample(bench, header, spec, pin, state, slew, load, settle):
    """The pin toggles away from its resting level and back while every output stays.

    A flip-flop or latch first stores its value by a preamble; a combinational cell starts from its operating
    point with the pin low, so the rise comes first and the fall PIN_SETTLE after it, as in a sequential cell.
    """
    side, stored = state
    ramps = {edge: header.ramp(slew, edge) for edge in ("rise", "fall")}
    if spec.sequential is None:
        resting = 0
        timeline = Timeline(bench.inputs, vdd(header), {**dict(side), pin: resting})
        first_start = START
        levels = {output: cell_specs.Function(spec.pins[output].function)({**dict(side), pin: resting})
                  for output in spec.outputs}
        title = f"pin {pin} {_state_text(side)} slew {slew:.6g}"
    else:
        clock, active = spec.sequential.clock
        asynchronous = {item.pin: item for item in spec.sequential.asynchronous}
        if pin == clock:
            resting = 0 if active == "rise" else 1
        elif pin in asynchronous:
            resting = 1 - asynchronous[pin].asserted
        else:
            resting = 0
        timeline = Timeline(bench.inputs, vdd(header), _start_levels(spec, stored))
        back, fast = _preamble(timeline, spec, header, settle)
        first_start = enter(timeline, spec, {**dict(side), pin: resting}, back, fast) + QUIET
        value = spec.sequential.state_value
        levels = {output: value(spec.pins[output].function)(stored) for output in spec.outputs}
        title = f"pin {pin} {_state_text(side)} stored {stored} slew {slew:.6g}"
    first, second = ("rise", "fall") if resting == 0 else ("fall", "rise")
    timeline.move(pin, first_start, ramps[first], 1 - resting)
    first_end = first_start + ramps[first] + PIN_SETTLE
    timeline.move(pin, first_end, ramps[second], resting)
    second_end = first_end + ramps[second] + PIN_SETTLE

    edges = [{"input": first, "start": first_start, "stop": first_end},
             {"input": second, "start": first_end, "stop": second_end}]
    request = {**_request("still", header, bench, pin, None, load, edges), "levels": levels}
    rebuild = functools.partial(pin_sample, bench, header, spec, pin, state, slew, load)
    return _sample(title, timeline, _loads(bench, None, load), request, second_end, min(ramps.values()), settle,
                   rebuild, quiet=True)


# LEAKAGE
def leakage_sample(bench, header, levels, load):
    supply = vdd(header)
    waveforms = tuple((pin, (0, supply if levels[pin] else 0)) for pin in bench.inputs)
    request = {"type": "dc", "supplies": {name: volts for name, volts in bench.supplies if volts > 0}}
    state = " ".join(f"{pin}={level}" for pin, level in levels.items())
    return decks.Sample(f"leakage {state}", waveforms, tuple((pin, load) for pin in bench.outputs), "op",
                        json.dumps(request, sort_keys=True), options=(("gmin", 1e-15), ("reltol", 1e-3)))


def internal_nets(bench):
    """Vector names of the cell's internal nets inside the instance XDUT."""
    found = []
    for line in bench.subckt.splitlines()[1:-1]:
        for net in line.split()[1:5]:
            name = f"xdut.{net.lower()}"
            if net not in bench.ports and name not in found:
                found.append(name)
    return found


def held_sample(bench, header, spec, levels, stored, load, settle):
    """A stored state entered by the preamble and held, with every node's voltage at the end.

    The leakage itself comes from an operating point that starts from these
    voltages, because a transient average of a few picoamperes is lost in the
    solver's own error.
    """
    timeline = Timeline(bench.inputs, vdd(header), _start_levels(spec, stored))
    back, fast = _preamble(timeline, spec, header, settle)
    stop = enter(timeline, spec, dict(levels), back, fast) + HOLD
    value = spec.sequential.state_value
    nets = internal_nets(bench)
    request = {"type": "hold", "method": METHOD, "vdd": vdd(header), "stop": stop, "nodes": nets,
               "levels": {output: value(spec.pins[output].function)(stored) for output in spec.outputs}}
    title = f"held {_state_text(sorted(levels.items()))} stored {stored}"
    rebuild = functools.partial(held_sample, bench, header, spec, levels, stored, load)
    return decks.Sample(title, timeline.waveforms(), _loads(bench, None, load),
                        f"tran {fast / 10:.6g} {stop:.9g} 0 {HOLD / 100:.6g}", json.dumps(request, sort_keys=True),
                        settle=settle, rebuild=rebuild, saves=tuple(nets))


@dataclass(frozen=True)
class OperatingPoints:
    """One deck that holds every stored state as its own instance, each started from its held voltages."""

    title: str
    lines: tuple
    names: tuple  # vectors to read
    request: dict = None

    @property
    def text(self):
        return "\n".join(self.lines) + "\n"


def operating_points(bench, header, states, load):
    """states: (when, levels, voltages of the outputs and internal nets) per stored state."""
    supply = vdd(header)
    request = {"type": "operating_points", "method": METHOD, "vdd": supply,
               "supplies": {name: volts for name, volts in bench.supplies if volts > 0},
               "states": [{"when": when, "levels": voltages_levels(voltages, bench, supply)}
                          for when, _, voltages in states]}
    lines, names = _state_instances(bench, header, states, load, "leakage operating points", request)
    supplies = [name for name, volts in bench.supplies if volts > 0]
    for number in range(len(states)):
        names += [f"v.x{number}.vsup_{port.lower()}#branch" for port in supplies]
        names += [f"x{number}.{pin.lower()}" for pin in bench.outputs]
    return OperatingPoints(f"leakage operating points of {len(states)} states", tuple(lines), tuple(names), request)


def held_points(bench, header, states, load):
    """Node voltages of held states after an indefinite hold, each started from the voltages its start run ended
    at. states: (name, levels, voltages of the outputs and internal nets) per state."""
    supply = vdd(header)
    request = {"type": "held_points", "method": METHOD, "vdd": supply,
               "states": [{"name": name, "levels": voltages_levels(voltages, bench, supply), "nodes": sorted(voltages)}
                          for name, _, voltages in states]}
    lines, names = _state_instances(bench, header, states, load, "held operating points", request)
    for number, (_, _, voltages) in enumerate(states):
        names += [f"x{number}.{node}" for node in sorted(voltages)]
    return OperatingPoints(f"held operating points of {len(states)} states", tuple(lines), tuple(names), request)


def _state_instances(bench, header, states, load, what, request):
    """Deck lines with one instance of the cell a state, its inputs at their levels and every node seeded."""
    supply = vdd(header)
    lines = [f"* shelfchar {bench.library} {bench.corner} {bench.cell} {what}",
             f"* models {decks.models_digest(bench.models, bench.section)} netlist {bench.netlist_digest}",
             f'.lib "{bench.models}" {bench.section}', f".temp {decks.number(bench.temperature)}",
             *bench.subckt.rstrip("\n").splitlines()]
    # the request is part of the text, so the cache key follows a change of measurement
    lines.append(f"* measure {json.dumps(request, sort_keys=True)}")
    names = []
    for number, (when, levels, voltages) in enumerate(states):
        lines.append(f".subckt state{number}")
        lines += [f"Vsup_{port} {port.lower()} 0 {decks.number(volts)}" for port, volts in bench.supplies]
        lines += [f"Vin_{pin} {pin.lower()} 0 {decks.number(supply * levels[pin])}" for pin in bench.inputs]
        lines += [f"Cload_{pin} {pin.lower()} 0 {decks.number(load)}" for pin in bench.outputs]
        lines += [f"XDUT {' '.join(port.lower() for port in bench.ports)} {bench.cell}", ".ends", f"x{number} state{number}"]
        lines += [f".nodeset v(x{number}.{node})={decks.number(volts)}" for node, volts in voltages.items()]
    lines.append(".end")
    return lines, names


def voltages_levels(voltages, bench, supply):
    """Output levels the held state reached, for the operating point to keep."""
    return {pin: int(voltages[pin.lower()] > supply / 2) for pin in bench.outputs}


# FIGURES
def edge_figures(figures):
    """Liberty names of the measured edges of an arc or pin sample; an edge that never came has a delay and a
    transition of None."""
    named = {}
    for edge in figures:
        if "output" in edge:
            out = edge["output"]
            named.update({f"cell_{out}": edge["delay"], f"{out}_transition": edge["transition"],
                          f"{out}_energy": edge["energy"], "settle": max(named.get("settle", 0.0), edge["settle"])})
        else:
            named[f"{edge['input']}_energy"] = edge["energy"]
        named[f"{edge['input']}_input_charge"] = edge["input_charge"]
    return named
