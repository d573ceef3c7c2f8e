import dataclasses
import functools
import itertools
import json
import math
from dataclasses import dataclass, field

from . import cells as cell_specs
from . import deck as decks
from . import sample

# CRITERION
PUSHOUT = 1.10  # clock-to-Q may grow to this share of the unpushed reference
SETTLE_BAND = 0.10  # of the supply: Q must end this close to its rail
WINDOW_DELAYS = 5  # a run's window: its last input edge plus this many reference delays
REFERENCE_SKEW = 5e-9  # the reference run's skew, on the passing side
REFERENCE_SETTLE = 2e-9  # first window of a reference run after its last edge, doubled until Q settles

# BISECTION
HALF_BRACKET = 2e-12  # either side of a prediction; 4 ps halves to the resolution in three steps
WIDE_BRACKET = (-1e-9, 2e-9)  # where there is no prediction yet
DOUBLINGS = 8  # most times a bracket that does not pass and fail is doubled
RESOLUTION = 0.5e-12  # the bracket is halved until it is at most this wide
REFORMS = 1  # times the bracket is formed again at the confirmation setting, at most
TIGHT_RELTOL_SHARE = 10  # confirmation runs at reltol over this
NORMAL_STEP = sample.STEP_MOST  # largest step of a normal constraint run; the breakpoints of every edge and
# the solver's truncation error set the steps where anything moves
TIGHT_STEP_SHARE = 4  # confirmation runs at a largest step of the normal one over this
PREAMBLE_SETTLE = 0.5e-9  # after the preamble's clock edge and after an asynchronous pin asserts

# KINDS OF CHECK
CAPTURE = "capture"  # Q takes the new value in time and settles (setup, hold, recovery, clock pulses)
KEEP = "keep"  # Q never crosses the output threshold and settles at its old value (removal)
FORCE = "force"  # Q is forced by the asynchronous pin in time and stays there (asynchronous pulse)

# HISTORIES
# Nodes that an asserted pin or a closed latch isolates keep their charge far longer than a run, so a constraint
# depends on how long its state was held. Both bounds are bisected and the larger is written.
BRIEF = "brief"  # the preamble stores or asserts the state shortly before the measured edges
LONG = "long"  # the held state's operating point, as after holding it indefinitely
HISTORIES = (BRIEF, LONG)  # the two the history study decides between
# A clear and release before the preamble can leave a latch's feedback stack node below ground (hdll dlrtp_1),
# where neither of the others puts it, so a latch with an asynchronous pin is bisected from this history as well.
CLEARED = "cleared"  # every asynchronous pin asserted from the operating point and released before the preamble
EVERY_HISTORY = (BRIEF, LONG, CLEARED)
HISTORY_WORDS = {BRIEF: "held briefly", LONG: "held long", CLEARED: "after a clear"}



class BisectError(Exception):
    pass


def passes(kind, figures, reference, vdd):
    """Whether a constraint run works, from its measured figures and the unpushed reference delay.

    figures: "delay" (seconds from the measured input edge to Q's threshold crossing toward
    the expected value, None where it never crosses), "crossings" (threshold crossings of
    Q in the window), "final" (volts at the window's end) and "expected" (0 or 1).
    """
    for name in ("delay", "crossings", "final", "expected"):
        if name not in figures:
            raise BisectError(f"run figures lack {name}")
    if not (isinstance(reference, (int, float)) and math.isfinite(reference) and reference > 0):
        raise BisectError(f"reference delay {reference!r} is not a positive time")
    settled = abs(figures["final"] - vdd * figures["expected"]) <= SETTLE_BAND * vdd
    if kind == CAPTURE:
        return figures["delay"] is not None and settled and figures["delay"] <= PUSHOUT * reference
    if kind == KEEP:
        return figures["crossings"] == 0 and settled
    if kind == FORCE:
        return figures["delay"] is not None and settled and figures["delay"] <= PUSHOUT * reference
    raise BisectError(f"unknown kind of check {kind!r}")




# CONSTRAINTS OF A CELL
@dataclass(frozen=True)
class Constraint:
    """One constraint timing group: its type, the constrained and related pins, and each table's states.

    tables maps the Liberty table (rise_constraint, fall_constraint) to the sensitising side states
    of the constrained edge; the largest value over them is written.
    """

    timing_type: str  # setup_rising, hold_rising, recovery_rising, removal_rising or min_pulse_width
    pin: str
    related_pin: str
    tables: tuple  # ((table name, (side state, ...)), ...), a side state being ((pin, level), ...)
    check: str = CAPTURE  # how a run is judged

    @property
    def two_axis(self):
        return self.timing_type != "min_pulse_width"

    @property
    def name(self):
        return f"{self.pin} {self.timing_type}" + ("" if self.pin == self.related_pin else f" {self.related_pin}")


def _edge(table):
    return "rise" if table == "rise_constraint" else "fall"


def further_histories(spec):
    """Histories bisected on top of the two the history study decides between: the one after a clear, for a
    latch with an asynchronous pin."""
    if spec.sequential is not None and spec.sequential.latch and spec.sequential.asynchronous:
        return (CLEARED,)
    return ()


def constraints(spec):
    """Every constraint of a flip-flop or latch, from its ff or latch group."""
    if spec.sequential is None:
        return []
    if spec.sequential.latch:
        return latch_constraints(spec)
    clock, active = spec.sequential.clock
    suffix = "rising" if active == "rise" else "falling"
    asynchronous = spec.sequential.asynchronous
    inactive = tuple(sorted(spec.inactive().items()))
    found = _edge_constraints(spec, clock, suffix, CAPTURE)
    # a clock pulse stores a 1 or a 0, and the master latch takes either through its own devices
    pulses = tuple(tuple(sorted({**dict(state), **dict(inactive)}.items()))
                   for value in (1, 0) for state in spec.next_states(value)[:1])
    found.append(Constraint("min_pulse_width", clock, clock,
                            (("rise_constraint", pulses), ("fall_constraint", pulses))))
    for item in asynchronous:
        # with the clock at its active level the master latch holds and must be forced as well, so a pulse
        # on an asynchronous pin is bisected at either clock level
        others = {other.pin: 1 - other.asserted for other in asynchronous if other is not item}
        data = {**dict(spec.next_states(1 - item.forced)[0]), **others}
        states = tuple(tuple(sorted({**data, clock: level}.items())) for level in (1 - _active_level(active),
                                                                                  _active_level(active)))
        asserting = "rise_constraint" if item.asserted else "fall_constraint"
        found.append(Constraint("min_pulse_width", item.pin, item.pin, ((asserting, states),), FORCE))
    return found


def _edge_constraints(spec, clock, suffix, hold_check):
    """Setup and hold of every data pin and recovery and removal of every asynchronous pin, against one edge of the
    clock pin; hold is judged by hold_check (a flip-flop captures, a latch keeps Q still)."""
    asynchronous = spec.sequential.asynchronous
    inactive = spec.inactive()
    function = cell_specs.Function(spec.sequential.next_state)
    found = []
    for pin in spec.data_inputs():
        others = [name for name in spec.data_inputs() if name != pin]
        states = []
        for levels in _levels(len(others)):
            side = dict(zip(others, levels))
            if function({**side, pin: 0}) != function({**side, pin: 1}):
                states.append(tuple(sorted({**side, **inactive}.items())))
        if not states:
            continue
        tables = (("rise_constraint", tuple(states)), ("fall_constraint", tuple(states)))
        found.append(Constraint(f"setup_{suffix}", pin, clock, tables))
        found.append(Constraint(f"hold_{suffix}", pin, clock, tables, hold_check))
    for item in asynchronous:
        # the release must let the data change the forced value
        release = "fall" if item.asserted else "rise"
        others = {other.pin: 1 - other.asserted for other in asynchronous if other is not item}
        states = tuple(tuple(sorted({**dict(state), **others}.items())) for state in spec.next_states(1 - item.forced))
        table = (("rise_constraint" if release == "rise" else "fall_constraint", states),)
        found.append(Constraint(f"recovery_{suffix}", item.pin, clock, table))
        found.append(Constraint(f"removal_{suffix}", item.pin, clock, table, KEEP))
    return found


def latch_constraints(spec):
    """Every constraint of a latch, taken against the edge that closes it.

    Setup and hold of each data pin store either value with the asynchronous pins inactive. Recovery and
    removal release an asynchronous pin with the data holding the value the release must let through. The
    enable's pulse opens the latch storing either value (a high pulse for an enable that opens on its rise), and
    an asynchronous pin's pulse forces the value of a closed latch, whose data would undo it on release if open.
    """
    sequential = spec.sequential
    enable, opening = sequential.clock
    suffix = "rising" if sequential.check_edge == "rise" else "falling"
    asynchronous = sequential.asynchronous
    inactive = tuple(sorted(spec.inactive().items()))
    closed = {enable: 1 - _active_level(opening)}
    found = _edge_constraints(spec, enable, suffix, KEEP)
    pulses = tuple(tuple(sorted({**dict(state), **dict(inactive)}.items()))
                   for value in (1, 0) for state in spec.next_states(value)[:1])
    found.append(Constraint("min_pulse_width", enable, enable,
                            (("rise_constraint" if opening == "rise" else "fall_constraint", pulses),)))
    for item in asynchronous:
        others = {other.pin: 1 - other.asserted for other in asynchronous if other is not item}
        data = {**dict(spec.next_states(1 - item.forced)[0]), **others, **closed}
        asserting = "rise_constraint" if item.asserted else "fall_constraint"
        found.append(Constraint("min_pulse_width", item.pin, item.pin, ((asserting, (tuple(sorted(data.items())),)),),
                                FORCE))
    return found


def _active_level(active):
    return 1 if active == "rise" else 0


def _levels(count):
    return list(itertools.product((0, 1), repeat=count))


# DECKS
@dataclass(frozen=True)
class Setting:
    """Solver setting of a run: the normal one, or a tight one for the confirmation stage."""

    tight: bool = False
    largest: float | None = None  # a largest step other than the tight setting's own

    def options(self):
        reltol = dict(decks.DEFAULT_OPTIONS)["reltol"]
        return (("gmin", dict(decks.DEFAULT_OPTIONS)["gmin"]),
                ("reltol", reltol / TIGHT_RELTOL_SHARE if self.tight else reltol))

    def step(self):
        if not self.tight:
            return NORMAL_STEP
        return self.largest if self.largest is not None else NORMAL_STEP / TIGHT_STEP_SHARE

    @property
    def label(self):
        if not self.tight:
            return ""
        return " tight" if self.largest is None else f" tight step {self.largest * 1e12:.4g} ps"


NORMAL, TIGHT = Setting(False), Setting(True)
FINE = Setting(True, 1e-12)  # the study confirms at this setting as well, to show the tight step is fine enough


def crossing_offset(header, ramp, edge):
    """Time from an edge's start to its input-threshold crossing."""
    share = getattr(header, f"input_threshold_pct_{edge}") / 100
    return ramp * (share if edge == "rise" else 1 - share)


@dataclass(frozen=True)
class Point:
    """One constraint table entry to bisect: the table, its side state and both transitions."""

    constraint: Constraint
    table: str
    state: tuple
    related_slew: float
    constrained_slew: float
    history: str = BRIEF

    def text(self):
        slews = f"{self.related_slew * 1e12:.4g} ps" + (
            f" by {self.constrained_slew * 1e12:.4g} ps" if self.constraint.two_axis else "")
        state = " ".join(f"{pin}={level}" for pin, level in self.state)
        held = "" if self.history == BRIEF else f" {HISTORY_WORDS[self.history]}"
        return f"{self.constraint.name} {self.table} {state} at {slews}{held}".replace("  ", " ")

    def briefly(self):
        """The same point with its state set by the preamble, whose start run also seeds the held operating point."""
        return dataclasses.replace(self, history=BRIEF)


def _pulse(timeline, pin, crossing, width, rest, ramps, threshold, supply):
    """A pulse away from rest whose two threshold crossings lie width apart, at the ramps' rates.

    A width shorter than the ramps allow gives a triangle that does not reach the far rail;
    a width of zero touches the threshold and does not cross it.
    """
    away = 1 - rest
    first, second = ("rise", "fall") if rest == 0 else ("fall", "rise")
    rate_out, rate_back = supply / ramps[first], supply / ramps[second]
    level = threshold if rest == 0 else supply - threshold  # distance from the resting rail to the threshold
    begin = crossing - level / rate_out
    end = crossing + width + level / rate_back
    peak_time = (rate_out * crossing + rate_back * (crossing + width)) / (rate_out + rate_back)
    height = level + rate_out * (peak_time - crossing)
    if height >= supply:
        top, down = crossing + (supply - level) / rate_out, crossing + width - (supply - level) / rate_back
        path = [(begin, rest), (top, away), (down, away), (end, rest)] if down > top else \
            [(begin, rest), (top, away), (end, rest)]
    else:
        share = height / supply
        path = [(begin, rest), (peak_time, share if rest == 0 else 1 - share), (end, rest)]
    timeline.path(pin, path)
    return end


def _timeline(bench, header, spec, point, levels):
    """The inputs at levels from time zero, and when the preamble may start.

    After a clear every asynchronous pin starts asserted, so the operating point is the forced state, and is
    released by a fast edge a quiet time before the preamble.
    """
    supply = sample.vdd(header)
    if point.history != CLEARED:
        return sample.Timeline(bench.inputs, supply, levels), sample.START
    items = spec.sequential.asynchronous
    if not items:
        raise BisectError(f"{point.text()}: the cell has no asynchronous pin to clear it with")
    timeline = sample.Timeline(bench.inputs, supply, {**levels, **{item.pin: item.asserted for item in items}})
    ramp = max(header.ramp(sample.PREAMBLE_SLEW, "rise" if item.asserted == 0 else "fall") for item in items)
    timeline.set({item.pin: levels[item.pin] for item in items}, sample.START, ramp)
    return timeline, sample.START + ramp + sample.QUIET


def _apart(ready, skew, lead_clock, lead_other, other_first):
    """Crossings of the clock and of the other edge, skew apart, with neither edge starting before ready.

    other_first: the other edge crosses skew before the clock (setup, recovery), else skew after it.
    """
    if other_first:
        clock_at = ready + max(lead_clock, skew + lead_other)
        return clock_at, clock_at - skew
    clock_at = ready + max(lead_clock, lead_other - skew)
    return clock_at, clock_at + skew


@dataclass
class _Prepared:
    """The edges that set a point's state before its measured edges, and what the measured edges need."""

    timeline: sample.Timeline  # from time zero until ready
    ready: float  # every preparing edge has settled
    stored: int  # the state held at ready
    captured: int  # the state the measured edges must store, where they store one
    item: object  # the asynchronous pin of the point, or None
    before: int  # Q's level at ready
    after: int = 0  # data level after the constrained edge (setup and hold)
    pulse_rest: int = 0  # level the clock pulse leaves and returns to


def _prepare(bench, header, spec, point):
    """The preamble and preparing edges of a point, which a start run simulates once."""
    constraint = point.constraint
    kind = constraint.timing_type
    if spec.sequential.latch and constraint.two_axis:
        return _prepare_latch(bench, header, spec, point)
    clock, active = spec.sequential.clock
    rest = 0 if active == "rise" else 1
    state = dict(point.state)
    function = cell_specs.Function(spec.sequential.next_state)
    edge = _edge(point.table)
    fast_rise, fast_fall = header.ramp(sample.PREAMBLE_SLEW, "rise"), header.ramp(sample.PREAMBLE_SLEW, "fall")
    item = next((item for item in spec.sequential.asynchronous if item.pin == constraint.pin), None)
    pulse = kind == "min_pulse_width"

    # stored value before the measured edges
    after = 0
    if kind.startswith(("setup", "hold")):
        after = 1 if edge == "rise" else 0
        before = 1 - after
        captured = function({**state, constraint.pin: after if kind.startswith("setup") else before})
        stored = 1 - captured
    elif item is not None:
        captured = function(state)
        stored = 1 - item.forced  # asserting the pin changes Q, so the clear is seen
    else:
        captured = function(state)
        stored = 1 - captured
    held = {pin: level for pin, level in state.items() if pin != clock} if pulse and item else {}
    levels = {**spec.loading(stored), **spec.inactive(), clock: rest, **held}

    timeline, begin = _timeline(bench, header, spec, point, levels)
    back, fast = sample._preamble(timeline, spec, header, PREAMBLE_SETTLE, begin)
    timeline.move(clock, back, fast, rest)
    ready = back + fast + sample.QUIET
    pulse_rest = rest
    if kind.startswith(("setup", "hold")):
        # the side state and the data level before the constrained edge
        timeline.set({**state, constraint.pin: 1 - after}, ready, fast)
        ready = ready + fast + sample.QUIET
    elif not pulse:
        # recovery and removal start with the asynchronous pin asserted
        timeline.set({item.pin: item.asserted, **state}, ready, fast)
        ready = ready + fast + sample.QUIET + PREAMBLE_SETTLE
    elif item is not None:
        # the clock takes its level of the state after the preamble; at its active level that edge
        # stores the value that is already stored
        moving = {pin: level for pin, level in state.items() if timeline.level[pin] != level}
        if moving:
            timeline.set(moving, ready, fast)
            ready = ready + fast + sample.QUIET
    else:
        if (point.table == "rise_constraint") != (rest == 0):
            # the clock goes to its far level while D still holds the stored value, so that the pulse
            # toward rest ends in the active edge
            timeline.move(clock, ready, fast_rise if rest == 0 else fast_fall, 1 - rest)
            ready = ready + fast + sample.QUIET
            pulse_rest = 1 - rest
        timeline.set(state, ready, fast)
        ready = ready + fast + sample.QUIET
    before_level = item.forced if item is not None and not pulse else stored
    return _Prepared(timeline, ready, stored, captured, item, before_level, after, pulse_rest)


def _prepare_latch(bench, header, spec, point):
    """A latch held open before the edge that closes it: the data at the value before the constrained edge (setup
    and hold), or the asynchronous pin asserted with the data at the value its release lets through (recovery
    and removal). The preamble opens the latch, so the output takes the data."""
    constraint = point.constraint
    kind = constraint.timing_type
    enable, opening = spec.sequential.clock
    state = dict(point.state)
    function = cell_specs.Function(spec.sequential.next_state)
    item = next((item for item in spec.sequential.asynchronous if item.pin == constraint.pin), None)
    closed = 1 - _active_level(opening)
    after = 0
    if kind.startswith(("setup", "hold")):
        after = 1 if _edge(point.table) == "rise" else 0
        data = {**state, constraint.pin: 1 - after}
        stored = function(data)
        captured = function({**state, constraint.pin: after}) if kind.startswith("setup") else stored
    else:
        if item is None:
            raise BisectError(f"{point.text()}: {constraint.pin} is no asynchronous pin of the latch")
        data = state
        stored = captured = function(data)
    timeline, begin = _timeline(bench, header, spec, point, {**data, **spec.inactive(), enable: closed})
    back, fast = sample._preamble(timeline, spec, header, PREAMBLE_SETTLE, begin)
    ready = back + sample.QUIET
    before = stored
    if item is not None:
        timeline.set({item.pin: item.asserted}, ready, fast)
        ready = ready + fast + sample.QUIET + PREAMBLE_SETTLE
        before = item.forced
    return _Prepared(timeline, ready, stored, captured, item, before, after)


def _latch_events(header, spec, point, skew, ready, prepared, value_of):
    """The closing edge and the constrained edge of a latch point: (events, measured edge, expected value).

    Setup and recovery time the output from the constrained edge, whose pushout is taken against the open
    latch's own delay; hold and removal must keep the value the latch had when it closed.
    """
    constraint = point.constraint
    kind = constraint.timing_type
    enable, opening = spec.sequential.clock
    closing = spec.sequential.check_edge
    closed = 1 - _active_level(opening)
    related = header.ramp(point.related_slew, closing)
    lead = crossing_offset(header, related, closing)
    first = kind.startswith(("setup", "recovery"))
    item = prepared.item
    if item is None:
        edge, level, expected = _edge(point.table), prepared.after, prepared.captured
    else:
        edge, level = ("rise" if item.asserted == 0 else "fall"), 1 - item.asserted
        expected = prepared.captured if first else item.forced
    constrained = header.ramp(point.constrained_slew, edge)
    clock_at, other_at = _apart(ready, skew, lead, crossing_offset(header, constrained, edge), first)
    events = [(clock_at, enable, related, closed, closing), (other_at, constraint.pin, constrained, level, edge)]
    return events, (other_at if first else clock_at), value_of(expected)


def held_nodes(bench):
    """Nodes a check run holds at the start run's voltages: the cell's internal nets and its outputs."""
    return tuple(sample.internal_nets(bench)) + tuple(pin.lower() for pin in bench.outputs)


def start_sample(bench, header, spec, point, load, setting=NORMAL):
    """The preamble and preparing edges of a point, ending where its measured edges would begin.

    Its node voltages at the end are the held state that every check run of the point starts from.
    """
    prepared = _prepare(bench, header, spec, point)
    value_of = spec.sequential.state_value(spec.pins[spec.outputs[0]].function)
    step = setting.step()
    nets = tuple(sample.internal_nets(bench))
    request = {"type": "hold", "method": sample.METHOD, "vdd": sample.vdd(header), "stop": prepared.ready,
               "nodes": list(nets), "levels": {spec.outputs[0]: value_of(prepared.before)}}
    title = f"start {start_name(bench, header, spec, point)}{setting.label} load {load:.6g}"
    return decks.Sample(title, prepared.timeline.waveforms(), tuple((pin, load) for pin in bench.outputs),
                        f"tran {step:.6g} {prepared.ready + 2 * step:.9g} 0 {step:.6g}",
                        json.dumps(request, sort_keys=True), options=setting.options(),
                        saves=nets, held=tuple((node, 0.0) for node in held_nodes(bench)))


def start_name(bench, header, spec, point):
    """What a point's start run sets: the levels and stored value at its end, and a digest of the edges that set
    them, so that points of any constraint whose preparing edges are the same share one start run."""
    prepared = _prepare(bench, header, spec, point)
    levels = " ".join(f"{pin}={level}" for pin, level in sorted(prepared.timeline.level.items()))
    digest = decks.text_digest(json.dumps(prepared.timeline.waveforms()))[:12]
    return f"{levels} stored {prepared.stored} edges {digest}"


def check_sample(bench, header, spec, point, skew, load, reference=None, setting=NORMAL, settle=None, start=None):
    """The run of one point at one skew, starting from the held state of its start run.

    start maps every node of held_nodes to its voltage at the start run's end. With reference
    (seconds) the window is fixed: the last input crossing plus five reference delays. Without it
    the run is the reference itself, whose window is the last crossing plus settle and is extended
    until Q settles.
    """
    constraint = point.constraint
    kind = constraint.timing_type
    if kind.startswith("removal") and reference is None:
        raise BisectError("removal has no reference run of its own; its window takes recovery's reference")
    if constraint.check == KEEP and reference is None:
        raise BisectError(f"{kind} keeps the output still, so it has no reference run of its own")
    nodes = held_nodes(bench)
    if start is None or set(start) != set(nodes):
        raise BisectError(f"{point.text()}: a check run needs the held voltage of every node of the cell")
    clock, active = spec.sequential.clock
    supply = sample.vdd(header)
    rest = 0 if active == "rise" else 1
    value_of = spec.sequential.state_value(spec.pins[spec.outputs[0]].function)
    edge = _edge(point.table)
    related = header.ramp(point.related_slew, active)
    constrained = header.ramp(point.constrained_slew, edge)
    prepared = _prepare(bench, header, spec, point)
    item = prepared.item
    pulse = kind == "min_pulse_width"

    timeline = sample.Timeline(bench.inputs, supply, prepared.timeline.level)
    ready = sample.START
    crossings_at = []
    events = []

    def place_pulse(pin, pulse_rest):
        """A pulse away from pulse_rest at the pin's own transition; returns its first crossing."""
        ramps = {"rise": header.ramp(point.related_slew, "rise"), "fall": header.ramp(point.related_slew, "fall")}
        first = "rise" if pulse_rest == 0 else "fall"
        crossing = ready + crossing_offset(header, ramps[first], first)
        threshold = supply * getattr(header, f"input_threshold_pct_{first}") / 100
        _pulse(timeline, pin, crossing, max(skew, 0.0), pulse_rest, ramps, threshold, supply)
        crossings_at.extend([crossing, crossing + max(skew, 0.0)])
        return crossing, first

    if spec.sequential.latch and constraint.two_axis:
        events, measured, expected = _latch_events(header, spec, point, skew, ready, prepared, value_of)
    elif kind.startswith(("setup", "hold")):
        clock_at, data_at = _apart(ready, skew, crossing_offset(header, related, active),
                                   crossing_offset(header, constrained, edge), kind.startswith("setup"))
        events = [(clock_at, clock, related, 1 - rest, active),
                  (data_at, constraint.pin, constrained, prepared.after, edge)]
        measured, expected = clock_at, value_of(prepared.captured)
    elif not pulse:
        # recovery or removal: the release of the asynchronous pin and the clock edge
        release_edge = "rise" if item.asserted == 0 else "fall"
        clock_at, release_at = _apart(ready, skew, crossing_offset(header, related, active),
                                      crossing_offset(header, constrained, release_edge),
                                      kind.startswith("recovery"))
        events = [(clock_at, clock, related, 1 - rest, active),
                  (release_at, item.pin, constrained, 1 - item.asserted, release_edge)]
        measured = clock_at
        expected = value_of(prepared.captured if kind.startswith("recovery") else item.forced)
    elif item is not None:
        measured, _ = place_pulse(item.pin, 1 - item.asserted)
        expected = value_of(item.forced)
    else:
        # a clock pulse: high (rise_constraint) captures at its first edge, low at its second
        crossing, first = place_pulse(clock, prepared.pulse_rest)
        measured = crossing if first == active else crossing + max(skew, 0.0)
        expected = value_of(prepared.captured)

    watch = ready  # Q must sit at its stored value from here
    for at, pin, ramp, level, edge_name in sorted(events):
        timeline.move(pin, at - crossing_offset(header, ramp, edge_name), ramp, level)
        crossings_at.append(at)
    window = WINDOW_DELAYS * reference if reference is not None else settle or REFERENCE_SETTLE
    stop = max(crossings_at) + window
    step = setting.step()
    request = {"type": "check" if reference is not None else "reference", "method": sample.METHOD,
               "output": spec.outputs[0], "vdd": supply, "thresholds": sample.thresholds(header), "watch": watch,
               "edge": measured, "stop": stop, "expected": expected, "before": value_of(prepared.before)}
    what = "reference" if reference is None else f"skew {skew * 1e12:.6g} ps"
    title = f"{point.text()} {what}{setting.label} load {load:.6g} from held"
    rebuild = None
    if reference is None:
        rebuild = functools.partial(_rebuild_reference, bench, header, spec, point, skew, load, setting, start=start)
    return decks.Sample(title, timeline.waveforms(), tuple((pin, load) for pin in bench.outputs),
                        f"tran {step:.6g} {stop + 2 * step:.9g} 0 {step:.6g}", json.dumps(request, sort_keys=True),
                        options=setting.options(), settle=window, rebuild=rebuild,
                        held=tuple((node, start[node]) for node in nodes), holding=True)


def _rebuild_reference(bench, header, spec, point, skew, load, setting, settle, start=None):
    return check_sample(bench, header, spec, point, skew, load, None, setting, settle, start)


def reference_point(point, spec=None):
    """The point whose reference run serves this one.

    Removal takes recovery's capture, and a latch's hold, which keeps the output still, takes setup's. A reference
    is shared by the points of one timed pin and transition, output edge and side state: a low clock pulse takes
    the high pulse that stores the same value, whose capture is at the same active edge. The transition of the
    other pin, whose edge is 5 ns away, leaves the key only where that edge comes after the measured one: a
    flip-flop's hold (the data edge follows the clock) and every latch constraint (the closing edge follows the
    data or the release, which are timed). Before a flip-flop's setup, recovery and removal the other edge comes
    first, and it stays in the key, because a 1.5 ns release of RESET_B 5 ns before the clock still moves the hd
    clock-to-Q reference by 0.2 to 0.4 ps, which the flat recovery criterion turns into 3 ps.
    """
    constraint = point.constraint
    table = point.table
    if constraint.timing_type.startswith("removal"):
        kind = constraint.timing_type.replace("removal", "recovery")
        constraint = Constraint(kind, constraint.pin, constraint.related_pin, constraint.tables, CAPTURE)
    elif constraint.timing_type.startswith("hold") and constraint.check == KEEP:
        # a latch's hold keeps the output still, so its window takes the open latch's delay from setup
        kind = constraint.timing_type.replace("hold", "setup")
        constraint = Constraint(kind, constraint.pin, constraint.related_pin, constraint.tables, CAPTURE)
    if (not constraint.two_axis and spec is not None and constraint.pin == spec.sequential.clock[0]
            and constraint.check == CAPTURE):
        # the pulse that leaves rest captures at its first edge, the same active edge the other one ends on
        table = "rise_constraint" if spec.sequential.clock[1] == "rise" else "fall_constraint"
    related, constrained = point.related_slew, point.constrained_slew
    if constraint.two_axis and spec is not None:
        if spec.sequential.latch:
            related = constrained
        elif constraint.timing_type.startswith("hold"):
            constrained = related
    return Point(constraint, table, point.state, related, constrained, point.history)


# BISECTION
@dataclass
class Trace:
    """What one bisection ran: each (skew, setting, passed), the references and the result."""

    point: Point
    runs: list = field(default_factory=list)
    references: dict = field(default_factory=dict)
    value: float | None = None
    bracket: tuple | None = None
    reforms: int = 0
    simulated: int = 0  # check runs of this point that were simulated, not read from the cache
    from_cache: int = 0
    seconds: float = 0.0  # process time of this point's own check runs
    shared: list = field(default_factory=list)  # names of the start runs and references the point used
    refined: float | None = None  # passing end narrowed further at the confirmation setting, where asked

    def record(self):
        return {"point": self.point.text(), "related": self.point.related_slew,
                "constrained": self.point.constrained_slew, "value": self.value, "bracket": list(self.bracket or ()),
                "runs": len(self.runs), "tight_runs": sum(1 for _, tight, _ in self.runs if tight),
                "references": self.references, "reforms": self.reforms, "simulated": self.simulated,
                "from_cache": self.from_cache, "seconds": round(self.seconds, 3), "shared": list(self.shared)}


def bisect(run, prediction=None, floor=None, what="point", confirm=TIGHT):
    """The smallest passing skew, to RESOLUTION, confirmed at the confirm setting.

    run(skew, setting) gives whether a run passes; floor is a skew that always fails
    (zero pulse width), which the bracket never goes below.
    Returns (passing end, failing end, reforms).
    """
    results = {}

    def judge(skew, setting):
        key = (round(skew * 1e15), setting)
        if key not in results:
            results[key] = bool(run(skew, setting))
        return results[key]

    def form(low, high, setting):
        if floor is not None and low < floor:
            low, high = floor, max(high, floor + 2 * HALF_BRACKET)
        low_passes, high_passes = judge(low, setting), judge(high, setting)
        for doubling in range(DOUBLINGS + 1):
            if high_passes and not low_passes:
                return low, high
            if low_passes and not high_passes:
                raise BisectError(f"{what}: passes at {low * 1e12:.4g} ps and fails at {high * 1e12:.4g} ps")
            if doubling == DOUBLINGS:
                break
            width = 2 * (high - low)
            if low_passes:
                if floor is not None and low <= floor:
                    raise BisectError(f"{what}: passes at the failing floor {floor * 1e12:.4g} ps")
                high, low = low, low - width
                if floor is not None:
                    low = max(low, floor)
                low_passes = judge(low, setting)
            else:
                low, high = high, high + width
                high_passes = judge(high, setting)
        raise BisectError(f"{what}: no bracket passes at one end and fails at the other after {DOUBLINGS} "
                          f"doublings ({low * 1e12:.6g} to {high * 1e12:.6g} ps)")

    def halve(low, high, setting):
        return narrow(judge, low, high, setting)

    if prediction is None:
        low, high = WIDE_BRACKET
    else:
        low, high = prediction - HALF_BRACKET, prediction + HALF_BRACKET
    low, high = halve(*form(low, high, NORMAL), NORMAL)
    if judge(high, confirm) and not judge(low, confirm):
        return high, low, 0

    # both ends of a bracket formed at the tight setting are tight runs, so one new bracket settles it
    try:
        low, high = halve(*form(low, high, confirm), confirm)
    except BisectError as error:
        raise BisectError(f"at the tight setting, {error}") from None
    return high, low, REFORMS


def narrow(run, low, high, setting, resolution=RESOLUTION):
    """Halve a bracket that fails at low and passes at high until it is at most resolution wide."""
    while high - low > resolution:
        middle = (low + high) / 2
        if run(middle, setting):
            high = middle
        else:
            low = middle
    return low, high


def scan(run, centre, half=2e-12, step=0.25e-12, setting=TIGHT):
    """Pass or fail at every step across centre +- half: the second method's look at one boundary."""
    count = int(round(2 * half / step))
    skews = [centre - half + number * step for number in range(count + 1)]
    return [(skew, bool(run(skew, setting))) for skew in skews]


def scan_boundary(results):
    """The skew halfway between the last fail and the first pass of a scan, which must change once."""
    if not results:
        raise BisectError("the scan is empty")
    flags = [passed for _, passed in results]
    changes = sum(1 for first, second in zip(flags, flags[1:]) if first != second)
    if changes != 1 or flags[0] or not flags[-1]:
        pattern = "".join("P" if flag else "F" for flag in flags)
        raise BisectError(f"the scan does not go from fail to pass once ({pattern})")
    index = flags.index(True)
    return (results[index - 1][0] + results[index][0]) / 2


# PREDICTION
NEIGHBOURS = "neighbours"  # a pulse width from the bisected transitions on either side of it
GRID = "grid"  # a two-axis point read from the bisected rectangle around it, as OpenSTA reads a table


def _around(values, value):
    """Pairs of levels around a value, nearest first: the value itself where it is a level, then the nearest
    levels strictly below and above it."""
    found = [(value, value)] if value in values else []
    below = [one for one in values if one < value]
    above = [one for one in values if one > value]
    if below and above:
        found.append((max(below), min(above)))
    return found


def grid_prediction(done, point):
    """A two-axis point read bilinearly from the nearest bisected levels around it on both axes, where all
    four corners are bisected, or None."""
    known = {(one.related_slew, one.constrained_slew): value for one, value in done}
    x, y = point.related_slew, point.constrained_slew

    def share(low, high, value):
        return 0.0 if high == low else (value - low) / (high - low)

    # A point on a bisected row and a bisected column would take a rectangle of itself, which is not bisected
    # yet, so the levels either side of it are tried as well
    for rows in _around({key[0] for key in known}, x):
        for columns in _around({key[1] for key in known}, y):
            (x0, x1), (y0, y1) = rows, columns
            if all((row, column) in known for row in rows for column in columns):
                u, v = share(x0, x1, x), share(y0, y1, y)
                return ((1 - u) * (1 - v) * known[x0, y0] + u * (1 - v) * known[x1, y0]
                        + (1 - u) * v * known[x0, y1] + u * v * known[x1, y1])
    return None


def predict(done, point, form=None):
    """Prediction of a point from the points of its table bisected so far, or None for the first.

    With as many points as the form has terms, the form's fit; before that, the nearest point's
    value, nearness taken in the logarithm of each transition. Form NEIGHBOURS interpolates a
    one-axis table linearly between the nearest bisected transitions below and above, and form GRID
    reads a two-axis table from the bisected rectangle around the point, with the predictor form where
    there is none.
    """
    from . import fit

    if not done:
        return None
    if form == GRID:
        if not point.constraint.two_axis:
            raise BisectError("grid prediction is for two-axis tables")
        found = grid_prediction(done, point)
        if found is not None:
            return found
        form = fit.CONSTRAINT_PREDICTOR
    if form == NEIGHBOURS:
        if point.constraint.two_axis:
            raise BisectError("neighbour prediction is for one-axis tables")
        below = [(one.related_slew, value) for one, value in done if one.related_slew <= point.related_slew]
        above = [(one.related_slew, value) for one, value in done if one.related_slew >= point.related_slew]
        if below and above:
            (low, low_value), (high, high_value) = max(below), min(above)
            if high == low:
                return low_value
            return low_value + (high_value - low_value) * (point.related_slew - low) / (high - low)
        form = None
    if form is not None:
        forms = fit.CONSTRAINT_FORMS if point.constraint.two_axis else fit.PULSE_FORMS
        related = [one.related_slew for one, _ in done]
        values = [value for _, value in done]
        if len(set((one.related_slew, one.constrained_slew) for one, _ in done)) >= len(forms[form]):
            constrained = [one.constrained_slew for one, _ in done] if point.constraint.two_axis else None
            try:
                fitted = fit.fit_constraint(related, constrained, values, form)
            except fit.FitError:
                fitted = None
            if fitted is not None:
                other = point.constrained_slew if point.constraint.two_axis else None
                return float(fitted(point.related_slew, other))

    def distance(one):
        return (math.log(one.related_slew / point.related_slew) ** 2
                + math.log(one.constrained_slew / point.constrained_slew) ** 2)

    return min(done, key=lambda item: distance(item[0]))[1]


# ONE POINT IN A SESSION
@dataclass
class Shared:
    """Runs that serve several points of one session: the start runs and the references.

    A start run sets a point's state once for every point that shares its preparing edges, and a
    reference serves every point of the same timed pin and transition, output edge, side state, load
    and setting. costs holds each one's simulated runs and process seconds, and users the points that
    took it, so that a point's cost can carry its share.
    """

    values: dict = field(default_factory=dict)
    costs: dict = field(default_factory=dict)
    users: dict = field(default_factory=dict)

    def get(self, runs, name, make, read):
        if name not in self.values:
            ran, seconds = runs.ran, runs.seconds
            self.values[name] = read(runs.one(make()))
            self.costs[name] = (runs.ran - ran, runs.seconds - seconds)
        return self.values[name]

    def use(self, trace, name):
        if name not in trace.shared:
            trace.shared.append(name)
            self.users[name] = self.users.get(name, 0) + 1

    def record(self):
        return {name: {"runs": self.costs[name][0], "seconds": round(self.costs[name][1], 4),
                       "users": self.users.get(name, 0)} for name in self.values}


def held_state(runs, shared, bench, header, spec, point, load, setting):
    """Node voltages a check run of the point starts from, found once a session: the end of its start run at this
    setting, or for the long history the held state's operating point, which serves every setting."""
    if point.history == LONG:
        return held_long(runs, shared, bench, header, spec, [point], load)[0]
    name = f"start {start_name(bench, header, spec, point)}{setting.label}"
    return name, shared.get(runs, name, lambda: start_sample(bench, header, spec, point, load, setting),
                            lambda figures: figures["nodes"])


def held_long(runs, shared, bench, header, spec, points, load):
    """(name, node voltages) of each point's held state after an indefinite hold.

    Every state not yet known is solved in one operating-point deck, one instance a state, each seeded by
    .nodeset from its start run's end so that it keeps the stored value. The deck is a circuit of its own, so
    the states of a session are solved together to reload the session's circuit once.
    """
    found, missing = [], {}
    for point in points:
        name = f"held long {start_name(bench, header, spec, point)}"
        found.append(name)
        if name not in shared.values and name not in missing:
            missing[name] = point
    if missing:
        states = []
        for name, point in missing.items():
            _, voltages = held_state(runs, shared, bench, header, spec, point.briefly(), load, NORMAL)
            prepared = _prepare(bench, header, spec, point)
            states.append((name, dict(prepared.timeline.level), voltages))
        ran, seconds = runs.ran, runs.seconds
        solved = runs.points(sample.held_points(bench, header, states, load))
        cost = ((runs.ran - ran) / len(states), (runs.seconds - seconds) / len(states))
        if [state["name"] for state in solved["states"]] != [name for name, _, _ in states]:
            raise BisectError("the held operating points do not answer the states asked for, in order")
        for (name, _, _), state in zip(states, solved["states"]):
            shared.values[name] = state["nodes"]
            shared.costs[name] = cost
    return [(name, shared.values[name]) for name in found]


def reference_delay(runs, shared, bench, header, spec, point, load, setting):
    """The unpushed delay that serves the point at this setting, measured once a session."""
    serving = reference_point(point, spec)
    held_name, held = held_state(runs, shared, bench, header, spec, serving, load, setting)
    name = f"reference {serving.text()}{setting.label}"
    delay = shared.get(runs, name, lambda: check_sample(bench, header, spec, serving, REFERENCE_SKEW, load, None,
                                                        setting, start=held),
                       lambda figures: figures["delay"])
    return (held_name, name), delay


def bisect_point(runs, bench, header, spec, point, load, prediction=None, shared=None, confirm=TIGHT, refine=None):
    """Bisect one point with the runner's session; returns its Trace.

    With refine (seconds) the confirmed bracket is narrowed further at the confirmation setting to that
    width, and its passing end kept as the trace's refined value; the written value stays the passing end at
    the bisection's own resolution.
    """
    shared = Shared() if shared is None else shared
    trace = Trace(point)
    vdd = sample.vdd(header)

    def run(skew, setting):
        names, delay = reference_delay(runs, shared, bench, header, spec, point, load, setting)
        held_name, held = held_state(runs, shared, bench, header, spec, point, load, setting)
        for name in (*names, held_name):
            shared.use(trace, name)
        trace.references[setting.label.strip() or "normal"] = delay
        ran, cached, seconds = runs.ran, runs.cached, runs.seconds
        figures = runs.one(check_sample(bench, header, spec, point, skew, load, delay, setting, start=held))
        trace.simulated += runs.ran - ran
        trace.from_cache += runs.cached - cached
        trace.seconds += runs.seconds - seconds
        passed = passes(point.constraint.check, figures, delay, vdd)
        trace.runs.append((skew, setting.tight, passed))
        return passed

    floor = 0.0 if point.constraint.timing_type == "min_pulse_width" else None
    value, failing, trace.reforms = bisect(run, prediction, floor, point.text(), confirm)
    trace.value, trace.bracket = value, (failing, value)
    if refine is not None:
        trace.refined = narrow(run, failing, value, confirm, refine)[1]
    return trace


def scan_point(runs, bench, header, spec, point, load, centre, shared=None):
    """The second method at one point: pass or fail every 0.25 ps across 4 ps around centre, tight."""
    shared = Shared() if shared is None else shared
    vdd = sample.vdd(header)
    _, delay = reference_delay(runs, shared, bench, header, spec, point, load, TIGHT)
    _, held = held_state(runs, shared, bench, header, spec, point, load, TIGHT)

    def run(skew, setting):
        figures = runs.one(check_sample(bench, header, spec, point, skew, load, delay, setting, start=held))
        return passes(point.constraint.check, figures, delay, vdd)

    return scan(run, centre)


@dataclass
class Job:
    """Bisections of one cell in one session: tables of points in order, and optional scans.

    tables: ((key, (Point, ...)), ...); each table's points are bisected in order and predicted
    from the ones before by form (or by the nearest point until the form is determined).
    scans: ((key, Point, centre or None), ...); a centre of None scans around the bisected value of
    that point, which must be in a table of this job.
    """

    bench: object
    header: object
    spec: object
    load: float
    tables: tuple
    part: str
    forms: dict = field(default_factory=dict)  # "two_axis" and "pulse" form names for prediction
    scans: tuple = ()
    predictions: dict = field(default_factory=dict)  # Point to a value given from outside, such as a record's
    confirm: Setting = TIGHT  # setting of the confirmation stage
    refine: float | None = None  # narrow each confirmed bracket further to this width, as the study does

    def __len__(self):
        return 11 * sum(len(points) for _, points in self.tables) + 17 * len(self.scans)

    def run(self, runs):
        traces = {}
        shared = Shared()
        longs = [point for _, points in self.tables for point in points if point.history == LONG]
        longs += [point for _, point, _ in self.scans if point.history == LONG]
        if longs:
            longs += [reference_point(point, self.spec) for point in longs]
            held_long(runs, shared, self.bench, self.header, self.spec, longs, self.load)
        for key, points in self.tables:
            done = []
            for point in points:
                form = self.forms.get("two_axis" if point.constraint.two_axis else "pulse")
                prediction = self.predictions[point] if point in self.predictions else predict(done, point, form)
                trace = bisect_point(runs, self.bench, self.header, self.spec, point, self.load, prediction, shared,
                                     self.confirm, self.refine)
                done.append((point, trace.value))
                traces.setdefault(key, []).append(trace)
        scans = []
        for key, point, centre in self.scans:
            if centre is None:
                centre = next(trace.value for trace in traces[key] if trace.point == point)
            ran, seconds = runs.ran, runs.seconds
            found = scan_point(runs, self.bench, self.header, self.spec, point, self.load, centre, shared)
            scans.append({"key": key, "point": point.text(), "centre": centre, "results": found,
                          "runs": runs.ran - ran, "seconds": runs.seconds - seconds})
        return {"traces": traces, "scans": scans, "shared": shared.record()}
