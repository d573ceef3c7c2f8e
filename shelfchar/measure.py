import numpy as np

SETTLED_SHARE = 0.01  # of the supply, at the end of a phase


class MeasureError(Exception):
    pass


def crossings(time, wave, level, direction):
    """Times at which wave crosses level going up (direction 1) or down (-1), by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("a waveform needs at least two points and one time per value")
    above = (wave - level) * direction
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossing(time, wave, level, direction, start, stop, what):
    """The first crossing in [start, stop]; a crossing that never happens is an error."""
    found = crossings(time, wave, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        sense = "rising" if direction > 0 else "falling"
        raise MeasureError(f"{what} never crosses {level:.4g} V {sense} between {start:.4g} s and {stop:.4g} s")
    return float(found[0])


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
    input_time = crossing(time, input_wave, input_level, sense_in, start, stop, f"{what} input {request['pin']}")
    output_time = crossing(time, output_wave, output_level, sense_out, start, stop, f"{what} output {request['output']}")
    first, second = (lower, upper) if rising_out else (upper, lower)
    slew_start = crossing(time, output_wave, first, sense_out, start, stop, f"{what} output {request['output']}")
    slew_stop = crossing(time, output_wave, second, sense_out, slew_start, stop, f"{what} output {request['output']}")

    # settling
    rail = vdd if rising_out else 0.0
    final = float(np.interp(stop, time, output_wave))
    if abs(final - rail) > SETTLED_SHARE * vdd:
        raise MeasureError(f"{what} output {request['output']} has not settled by {stop:.4g} s ({final:.4g} V)")

    # supply energy less leakage and the load's charge
    power = sum(-vdd * vectors[f"vsup_{name.lower()}#branch"] for name in request["supplies"])
    tail = stop - 0.05 * (stop - start)
    leakage = mean_over(time, power, tail, stop)
    energy = integral(time, power, start, stop) - leakage * (stop - start)
    if rising_out:
        energy -= request["load"] * vdd ** 2

    # charge into the switching input
    charge = -integral(time, vectors[f"vin_{request['pin'].lower()}#branch"], start, stop)

    return {
        "delay": output_time - input_time,
        "transition": abs(slew_stop - slew_start) / request["slew_derate"],
        "energy": energy,
        "input_charge": charge,
        "leakage_after": leakage,
    }


def arc(vectors, request, what):
    return [edge(vectors, request, step, f"{what} edge {number}") for number, step in enumerate(request["edges"])]


def dc_power(vectors, request, what):
    """Supply power at a DC operating point, VPWR and the wells."""
    total = 0.0
    for name, volts in request["supplies"].items():
        key = f"vsup_{name.lower()}#branch"
        if key not in vectors or len(vectors[key]) != 1:
            raise MeasureError(f"{what}: no operating point current for {name}")
        total += -volts * float(vectors[key][0])
    return {"power": total}


MEASURES = {"arc": arc, "dc": dc_power}


def measure(vectors, request, what):
    kind = request.get("type")
    if kind not in MEASURES:
        raise MeasureError(f"{what}: unknown measurement {kind!r}")
    return MEASURES[kind](vectors, request, what)
