from . import kitref, liberty

TRANSITION_TABLES = ("rise_transition", "fall_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# A table read back in SI units carries float rounding, so an entry or a max_capacitance written exactly
# at the limit reads back a few parts in 1e16 past it. The rule and the check both allow for that.
SLACK = 1e-9  # relative to the output's max_transition


class LimitError(Exception):
    pass


def corners(index, limit):
    """Zero, the limit and the index points between them: where a bilinear table read up to the limit can peak."""
    return sorted({0.0, float(limit), *(float(point) for point in index if point < limit)})


def _value(table, slew, load):
    return kitref.interpolate(table, slew, load, extrapolate=True)


def _time(value):
    return f"{value / 1e-12:.6g} ps"


def _load(value):
    return f"{value / 1e-15:.6g} fF"


# WRITER RULE

def table_crossing(table, limit, slew_limit, where="table"):
    """Largest load, at most the table's last, up to which the table stays at or below limit for every
    related transition up to slew_limit."""
    if table.index_2 is None:
        raise LimitError(f"{where} has no load index")
    loads = sorted({0.0, *(float(load) for load in table.index_2)})
    first = loads.index(float(table.index_2[0]))
    least = loads[-1]
    bound = limit * (1 + SLACK)
    for slew in corners(table.index_1, slew_limit):
        values = [_value(table, slew, load) for load in loads]
        below = max(values[:first + 1])
        if below > bound:
            raise LimitError(f"{where} reaches {_time(below)} at {_time(slew)} by the first load "
                             f"{_load(loads[first])}, past {_time(limit)}, so no max_capacitance can be given")
        for position in range(first, len(loads) - 1):
            low, high = values[position], values[position + 1]
            if high > bound:
                start, end = loads[position], loads[position + 1]
                least = min(least, start + max(limit - low, 0.0) * (end - start) / (high - low))
                break
    return least


def max_capacitance(pin, pins, header):
    """max_capacitance of an output pin from its transition tables as they will be written, rounded down to the
    file's digits. pins holds the cell's pins by name."""
    if pin.max_transition is None:
        raise LimitError(f"output {pin.name} has no max_transition")
    limit = liberty.written(pin.max_transition, header.time_unit)
    least = None
    for timing in pin.timings:
        related = pins.get(timing.related_pin)
        if related is None or related.max_transition is None:
            raise LimitError(f"{timing.timing_type} arc of {pin.name} from {timing.related_pin}, "
                             "which is no pin with a max_transition")
        slew_limit = liberty.written(related.max_transition, header.time_unit)
        for kind in TRANSITION_TABLES:
            if kind not in timing.tables:
                continue
            table = liberty.written_table(kind, timing.tables[kind], header)
            where = f"{kind} of {timing.related_pin} to {pin.name} ({timing.timing_type})"
            crossing = table_crossing(table, limit, slew_limit, where)
            least = crossing if least is None else min(least, crossing)
    if least is None:
        raise LimitError(f"output {pin.name} has no transition table")
    if not least > 0:
        raise LimitError(f"output {pin.name} reaches its max_transition at zero load")
    unit = header.capacitive_load_unit
    return liberty.quantity(repr(liberty.number_below(liberty.in_units(least, unit))), unit)


# CHECK OF A WRITTEN FILE

def _limit(pin, name, unit, where):
    if name not in pin.attributes:
        raise LimitError(f"{where}: pin {pin.name} has no {name}")
    try:
        value = liberty.quantity(pin.attributes[name], unit, f"{where}: pin {pin.name} {name}")
    except liberty.LibertyError as error:
        raise LimitError(str(error)) from None
    if not value > 0:
        raise LimitError(f"{where}: pin {pin.name} has {name} {pin.attributes[name]}, which is not positive")
    return value


def _template(group, templates, where):
    """The table's axes are read by its template's variables, as OpenSTA reads them."""
    template = templates.get(group.name)
    if template is None:
        raise LimitError(f"{where}: line {group.line}: {group.kind} names template {group.name}, "
                         "which the file does not declare as an lu_table_template")
    variables = tuple(template.attributes.get(f"variable_{axis}") for axis in (1, 2, 3))
    if variables != (*DELAY_VARIABLES, None):
        raise LimitError(f"{where}: line {group.line}: {group.kind} has template {group.name} on "
                         f"{', '.join(str(name) for name in variables if name)}, not {', '.join(DELAY_VARIABLES)}")


def check_cell(cell, header, templates, where="file"):
    """Fail a cell in which a load up to an output's max_capacitance and a related transition up to the related
    pin's max_transition give a transition above the output's max_transition."""
    where = f"{where}: cell {cell.name}"
    pins = {pin.name: pin for pin in cell.find("pin")}
    outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
    if not outputs:
        raise LimitError(f"{where} has no output pin")
    for pin in outputs:
        limit = _limit(pin, "max_transition", header.time_unit, where)
        most = _limit(pin, "max_capacitance", header.capacitive_load_unit, where)
        timings = pin.find("timing")
        if not timings:
            raise LimitError(f"{where}: output {pin.name} has no timing group")
        for timing in timings:
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LimitError(f"{where}: line {timing.line}: timing group of {pin.name} has no related_pin")
            if related not in pins:
                raise LimitError(f"{where}: line {timing.line}: related_pin {related} of {pin.name} is no pin "
                                 "of the cell")
            slew_limit = _limit(pins[related], "max_transition", header.time_unit, where)
            groups = [group for group in timing.groups if group.kind in TRANSITION_TABLES]
            if not groups:
                raise LimitError(f"{where}: line {timing.line}: timing group of {pin.name} from {related} "
                                 "has no transition table")
            for group in groups:
                _template(group, templates, where)
                try:
                    table = liberty.read_table(group, header)
                except liberty.LibertyError as error:
                    raise LimitError(f"{where}: {error}") from None
                if table.dimensions != 2:
                    raise LimitError(f"{where}: line {group.line}: {group.kind} has no load index")
                value, slew, load = max((_value(table, slew, load), slew, load)
                                        for slew in corners(table.index_1, slew_limit)
                                        for load in corners(table.index_2, most))
                if value > limit * (1 + SLACK):
                    raise LimitError(f"{where}: {group.kind} of {related} to {pin.name} reaches {_time(value)} at "
                                     f"{_time(slew)} and {_load(load)}, past max_transition {_time(limit)} within "
                                     f"max_capacitance {_load(most)}")


def check_library(top, header, where="file"):
    """Every cell of a parsed Liberty file against its own output limits."""
    templates = {group.name: group for group in top.find("lu_table_template")}
    cells = top.find("cell")
    if not cells:
        raise LimitError(f"{where} has no cell")
    for cell in cells:
        check_cell(cell, header, templates, where)
