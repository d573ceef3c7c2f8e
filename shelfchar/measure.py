import numpy as np

SETTLED_SHARE = 0.01  # of the supply, at the end of a phase
STILL_SHARE = 0.1  # of the supply, the most an output may move while it is meant to stay


class MeasureError(Exception):
    pass


class WindowError(MeasureError):
    """The output had not finished its edge when the window closed; a longer window may cure it."""


def crossings(time, wave, level, direction):
    """Times at which wave crosses level going up (direction 1) or down (-1), by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("a waveform needs at least two points and one time per value")
    above = (wave - level) * direction
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossing(time, wave, level, direction, start, stop, what, error=MeasureError):
    """The first crossing in [start, stop]; a crossing that never happens is an error."""
    found = crossings(time, wave, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        sense = "rising" if direction > 0 else "falling"
        raise error(f"{what} never crosses {level:.4g} V {sense} between {start:.4g} s and {stop:.4g} s")
    return float(found[0])


def settle_time(time, wave, rail, band, start, stop):
    """Time from start until the wave stays within band of rail up to stop."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= start) & (time <= stop)
    away = np.nonzero(inside & (np.abs(wave - rail) > band))[0]
    if away.size == 0:
        return 0.0
    last = away[-1]
    if last + 1 >= time.size:
        return float(time[last] - start)
    return float(time[last + 1] - start)


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def mean_over(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def edge(vectors, request, step, what):
    """Delay, transition, energy and input charge of one input edge of an arc sample."""
    time = vectors["time"]
    vdd = request["vdd"]
    thresholds = request["thresholds"]
    rising_in = step["input"] == "rise"
    rising_out = step["output"] == "rise"
    input_wave = vectors[request["pin"].lower()]
    output_wave = vectors[request["output"].lower()]
    start, stop = step["start"], step["stop"]

    # crossings
    input_level = vdd * thresholds[f"input_threshold_pct_{step['input']}"] / 100
    output_level = vdd * thresholds[f"output_threshold_pct_{step['output']}"] / 100
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{step['output']}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{step['output']}"] / 100
    sense_in, sense_out = (1 if rising_in else -1), (1 if rising_out else -1)
    output_name = f"{what} output {request['output']}"
    input_time = crossing(time, input_wave, input_level, sense_in, start, stop, f"{what} input {request['pin']}")
    if never_came(time, output_wave, vdd, rising_out, output_level, sense_out, input_time, stop):
        return absent(vectors, request, step)
    output_time = crossing(time, output_wave, output_level, sense_out, start, stop, output_name, WindowError)
    first, second = (lower, upper) if rising_out else (upper, lower)
    slew_start = crossing(time, output_wave, first, sense_out, start, stop, output_name, WindowError)
    slew_stop = crossing(time, output_wave, second, sense_out, slew_start, stop, output_name, WindowError)

    # settling
    rail = vdd if rising_out else 0.0
    final = float(np.interp(stop, time, output_wave))
    if abs(final - rail) > SETTLED_SHARE * vdd:
        raise WindowError(f"{output_name} has not settled by {stop:.4g} s ({final:.4g} V)")

    # supply energy less the charge that went into the load
    energy, leakage = window_energy(vectors, request, start, stop)
    if rising_out:
        moved = float(np.interp(stop, time, output_wave) - np.interp(start, time, output_wave))
        energy -= request["load"] * vdd * moved

    # charge into the switching input
    charge = -integral(time, vectors[f"vin_{request['pin'].lower()}#branch"], start, stop)

    return {
        "input": step["input"],
        "output": step["output"],
        "delay": output_time - input_time,
        "transition": abs(slew_stop - slew_start) / request["slew_derate"],
        "energy": energy,
        "input_charge": charge,
        "leakage_after": leakage,
        "settle": settle_time(time, output_wave, rail, SETTLED_SHARE * vdd, start, stop),
    }


def never_came(time, wave, vdd, rising, level, sense, after, stop):
    """Whether an output edge never came: from the input crossing to the window's end the output neither crossed
    its threshold nor left its starting rail by more than STILL_SHARE of the supply. The window is sized from the
    cell's own drive, so an edge that has not begun by its end is not late but absent; an edge that began and did
    not finish is a window too short."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= after) & (time <= stop)
    if not np.any(inside):
        return False
    found = crossings(time, wave, level, sense)
    if np.any((found >= after) & (found <= stop)):
        return False
    rail = 0.0 if rising else vdd
    return float(np.max(np.abs(wave[inside] - rail))) <= STILL_SHARE * vdd


def absent(vectors, request, step):
    """Figures of an edge whose output never came: no delay or transition, the rest measured as usual."""
    energy, leakage = window_energy(vectors, request, step["start"], step["stop"])
    charge = -integral(vectors["time"], vectors[f"vin_{request['pin'].lower()}#branch"], step["start"], step["stop"])
    return {"input": step["input"], "output": step["output"], "delay": None, "transition": None, "energy": energy,
            "input_charge": charge, "leakage_after": leakage, "settle": 0.0, "never": True}


def window_energy(vectors, request, start, stop):
    """Supply energy over a window, and the supply power at its end.

    The power at the end is reported but not taken off as leakage. The window closes once the output is
    within 1% of its rail, where the load is still charging, so that power is no leakage. The true leakage
    of these cells (below 100 pW) over a window of at most 50 ns is below 0.01 fJ, which is left in.
    """
    time = vectors["time"]
    power = sum(-request["vdd"] * vectors[f"vsup_{name.lower()}#branch"] for name in request["supplies"])
    tail = stop - 0.05 * (stop - start)
    return integral(time, power, start, stop), mean_over(time, power, tail, stop)


def still(vectors, request, what):
    """Energy and input charge of each edge of a pin that must leave every output where it was.

    An output stays where it never reaches the threshold of an edge away from its level and ends the window
    within STILL_SHARE of that level. A pulse short of the threshold is no edge: the input couples through the gate
    to drain capacitance, which at the fastest input and the smallest load lifts a combinational output by some
    tenths of a volt.
    """
    time = vectors["time"]
    vdd = request["vdd"]
    found = []
    for number, step in enumerate(request["edges"]):
        start, stop = step["start"], step["stop"]
        inside = (time >= start) & (time <= stop)
        for output, level in request["levels"].items():
            wave = vectors[output.lower()][inside]
            if not wave.size:
                raise MeasureError(f"{what} edge {number}: no time step of output {output} in its window")
            away = "fall" if level else "rise"
            threshold = vdd * request["thresholds"][f"output_threshold_pct_{away}"] / 100
            reached = np.any(wave <= threshold) if level else np.any(wave >= threshold)
            final = float(np.interp(stop, time, vectors[output.lower()]))
            if reached or abs(final - vdd * level) > STILL_SHARE * vdd:
                moved = float(np.max(np.abs(wave - vdd * level)))
                raise MeasureError(f"{what} edge {number}: output {output} moved {moved:.3g} V from its stored "
                                   f"level {level} and ended at {final:.3g} V, so the pin does not leave it still")
        energy, leakage = window_energy(vectors, request, start, stop)
        charge = -integral(time, vectors[f"vin_{request['pin'].lower()}#branch"], start, stop)
        found.append({"input": step["input"], "energy": energy, "input_charge": charge, "leakage_after": leakage})
    return found


def hold(vectors, request, what):
    """Voltages of every node at the end of a held state, with the outputs at their stored levels."""
    time = vectors["time"]
    vdd = request["vdd"]
    for output, level in request["levels"].items():
        final = float(np.interp(request["stop"], time, vectors[output.lower()]))
        if abs(final - vdd * level) > SETTLED_SHARE * vdd:
            raise MeasureError(f"{what}: output {output} sits at {final:.4g} V, not at its stored level {level}")
    nodes = {name: float(np.interp(request["stop"], time, vectors[name])) for name in request["nodes"]}
    nodes.update({output.lower(): float(np.interp(request["stop"], time, vectors[output.lower()]))
                  for output in request["levels"]})
    return {"nodes": nodes}


def operating_points(vectors, request, what):
    """Supply power of every state of an operating-point deck, which must keep its outputs' levels."""
    vdd = request["vdd"]
    found = []
    for number, state in enumerate(request["states"]):
        for output, level in state["levels"].items():
            key = f"x{number}.{output.lower()}"
            if key not in vectors or len(vectors[key]) != 1:
                raise MeasureError(f"{what}: no operating point voltage for {output} of state {state['when']}")
            volts = float(vectors[key][0])
            if abs(volts - vdd * level) > STILL_SHARE * vdd:
                raise MeasureError(f"{what}: state {state['when']} lost its stored level, {output} sits at "
                                   f"{volts:.4g} V in the operating point")
        total = supply_power(vectors, request["supplies"], f"v.x{number}.", f"{what} state {state['when']}")
        found.append({"when": state["when"], "power": total})
    return found


def held_points(vectors, request, what):
    """Node voltages of every state of a held operating-point deck, which must keep its outputs' levels."""
    vdd = request["vdd"]
    found = []
    for number, state in enumerate(request["states"]):
        nodes = {}
        for node in state["nodes"]:
            key = f"x{number}.{node}"
            if key not in vectors or len(vectors[key]) != 1:
                raise MeasureError(f"{what}: no operating point voltage for {node} of {state['name']}")
            nodes[node] = float(vectors[key][0])
        for output, level in state["levels"].items():
            volts = nodes.get(output.lower())
            if volts is None or abs(volts - vdd * level) > STILL_SHARE * vdd:
                raise MeasureError(f"{what}: {state['name']} lost its stored level, {output} sits at {volts} V in "
                                   "the operating point")
        found.append({"name": state["name"], "nodes": nodes})
    return {"states": found}


def supply_power(vectors, supplies, prefix, what):
    """Power delivered by the named supplies at an operating point."""
    total = 0.0
    for name, volts in supplies.items():
        key = f"{prefix}vsup_{name.lower()}#branch"
        if key not in vectors or len(vectors[key]) != 1:
            raise MeasureError(f"{what}: no operating point current for {name}")
        total += -volts * float(vectors[key][0])
    return total


def arc(vectors, request, what):
    return [edge(vectors, request, step, f"{what} edge {number}") for number, step in enumerate(request["edges"])]


def dc_power(vectors, request, what):
    """Supply power at a DC operating point, VPWR and the wells."""
    return {"power": supply_power(vectors, request["supplies"], "", what)}


def check(vectors, request, what):
    """Figures of one constraint run; a run that ends before its window closes is an error.

    "delay" is from the measured input edge to Q's threshold crossing toward the expected
    value (None where it never crosses), "crossings" counts Q's threshold crossings from the
    watch time to the window's end, and "final" is Q at that end.
    """
    time = np.asarray(vectors["time"], float)
    wave = np.asarray(vectors[request["output"].lower()], float)
    vdd, expected = request["vdd"], request["expected"]
    start, stop, edge = request["watch"], request["stop"], request["edge"]
    if time.size < 2 or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{what}: the run ends at {time[-1]:.4g} s, before its window closes at {stop:.4g} s")
    before = float(np.interp(start, time, wave))
    if abs(before - vdd * request["before"]) > STILL_SHARE * vdd:
        raise MeasureError(f"{what}: Q sits at {before:.4g} V when the measured edges begin, not at "
                           f"{request['before']}, so the preamble did not set the state")
    toward = "rise" if expected else "fall"
    level = vdd * request["thresholds"][f"output_threshold_pct_{toward}"] / 100
    up, down = crossings(time, wave, level, 1), crossings(time, wave, level, -1)
    up, down = up[(up >= start) & (up <= stop)], down[(down >= start) & (down <= stop)]
    found = up if expected else down
    return {"delay": float(found[0] - edge) if found.size else None, "crossings": int(up.size + down.size),
            "final": float(np.interp(stop, time, wave)), "expected": expected}


def reference(vectors, request, what):
    """Delay of a constraint's reference run; Q must cross and settle within 1% of its rail, else the window
    is too short."""
    figures = check(vectors, request, what)
    vdd = request["vdd"]
    if figures["delay"] is None or abs(figures["final"] - vdd * figures["expected"]) > SETTLED_SHARE * vdd:
        raise WindowError(f"{what}: Q has not reached and settled at {figures['expected']} by {request['stop']:.4g} s")
    if figures["delay"] <= 0:
        raise MeasureError(f"{what}: Q crossed before the measured edge, so the reference delay is not positive")
    return figures


MEASURES = {"arc": arc, "dc": dc_power, "still": still, "hold": hold, "operating_points": operating_points,
            "held_points": held_points, "check": check, "reference": reference}


def measure(vectors, request, what):
    kind = request.get("type")
    if kind not in MEASURES:
        raise MeasureError(f"{what}: unknown measurement {kind!r}")
    return MEASURES[kind](vectors, request, what)
