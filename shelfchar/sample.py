import json

from . import cells as cell_specs
from . import deck as decks
from . import kit, netlist, runner

START = 50e-12  # first edge, after the operating point
SETTLE_FIXED = 2e-9
SETTLE_PER_FARAD = 5e4  # seconds per farad of load, a 10 kohm driver held for five time constants
STEP_SHARE = 20  # time steps per input ramp
STEP_LEAST, STEP_MOST = 0.1e-12, 20e-12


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


def _step(ramp):
    return min(max(ramp / STEP_SHARE, STEP_LEAST), STEP_MOST)


def arc_sample(bench, header, related, output, sense, side, slew, load, loads=None):
    """Related pin rises then falls; the output answers each edge by the arc's sense."""
    supply = vdd(header)
    rise, fall = header.ramp(slew, "rise"), header.ramp(slew, "fall")
    settle = SETTLE_FIXED + SETTLE_PER_FARAD * load
    first_end = START + rise + settle
    second_end = first_end + fall + settle
    waveforms = []
    for pin in bench.inputs:
        if pin == related:
            points = (0, 0, START, 0, START + rise, supply, first_end, supply, first_end + fall, 0)
        else:
            level = supply if dict(side)[pin] else 0
            points = (0, level)
        waveforms.append((pin, points))
    answers = {"positive_unate": ("rise", "fall"), "negative_unate": ("fall", "rise")}
    if sense not in answers:
        raise cell_specs.CellError(f"{bench.cell}: {sense} arcs ({related} to {output}) are not built yet")
    answer = answers[sense]
    request = {
        "type": "arc",
        "pin": related,
        "output": output,
        "vdd": supply,
        "thresholds": thresholds(header),
        "slew_derate": header.slew_derate,
        "load": load,
        "supplies": [name for name, volts in bench.supplies if volts > 0],
        "edges": [
            {"input": "rise", "output": answer[0], "start": START, "stop": first_end},
            {"input": "fall", "output": answer[1], "start": first_end, "stop": second_end},
        ],
    }
    step = _step(min(rise, fall))
    state = " ".join(f"{pin}={level}" for pin, level in side)
    title = f"arc {related} to {output} {state} slew {slew:.6g} load {load:.6g}".replace("  ", " ")
    loads = tuple((pin, load if pin == output else (loads or {}).get(pin, load)) for pin in bench.outputs)
    return decks.Sample(title, tuple(waveforms), loads, f"tran {step:.6g} {second_end + 2 * step:.9g} 0 {step:.6g}",
                        json.dumps(request, sort_keys=True))


def leakage_sample(bench, header, levels, load):
    supply = vdd(header)
    waveforms = tuple((pin, (0, supply if levels[pin] else 0)) for pin in bench.inputs)
    request = {"type": "dc", "supplies": {name: volts for name, volts in bench.supplies if volts > 0}}
    state = " ".join(f"{pin}={level}" for pin, level in levels.items())
    return decks.Sample(f"leakage {state}", waveforms, tuple((pin, load) for pin in bench.outputs), "op",
                        json.dumps(request, sort_keys=True), options=(("gmin", 1e-15), ("reltol", 1e-3)))


def edge_figures(figures, sense):
    """Map the two measured edges of an arc sample to Liberty names."""
    first, second = figures
    rising, falling = (first, second) if sense == "positive_unate" else (second, first)
    return {
        "cell_rise": rising["delay"], "rise_transition": rising["transition"], "rise_energy": rising["energy"],
        "cell_fall": falling["delay"], "fall_transition": falling["transition"], "fall_energy": falling["energy"],
        "rise_input_charge": first["input_charge"], "fall_input_charge": second["input_charge"],
    }


def arc_samples(library, corner, cell, points, jobs=1, arc=None):
    """Figures of one arc (the cell's first by default) at (slew, load) points, through the cache."""
    header = kit.read_header(library, corner)
    spec = cell_specs.read_cell(cell)
    arc = arc or spec.arcs[0]
    test_bench = bench(library, corner, spec, header)
    side = arc.side_states[0]
    samples = [arc_sample(test_bench, header, arc.related_pin, arc.pin, arc.timing_sense, side, slew, load)
               for slew, load in points]
    results = runner.run_jobs([(test_bench, samples)], workers=jobs)[0]
    return [{"slew": slew, "load": load, **edge_figures(figures, arc.timing_sense)}
            for (slew, load), figures in zip(points, results)]
