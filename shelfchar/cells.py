import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")


class CellError(Exception):
    pass


# LIBERTY FUNCTIONS
_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!'&*|+^()])")


def _tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise CellError(f"cannot read function {text!r} at {text[position:]!r}")
        found.append(match[1])
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return found


class Function:
    """A Liberty function string, evaluated over named inputs."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise CellError(f"cannot read function {text!r}: {self._tokens[self._position]!r} is left over")
        self.inputs = sorted({token for token in self._tokens if token[0].isalpha() or token[0] == "_"})

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise CellError(f"function {self.text!r} ends early")
        self._position += 1
        return token

    # Liberty applies inversion first, then XOR, then AND, then OR
    def _or(self):
        terms = [self._and()]
        while self._peek() in ("|", "+"):
            self._take()
            terms.append(self._and())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        terms = [self._xor()]
        while self._peek() in ("&", "*") or (self._peek() is not None and self._peek() not in ("|", "+", "^", ")", "'")):
            if self._peek() in ("&", "*"):
                self._take()
            terms.append(self._xor())
        return ("and", terms) if len(terms) > 1 else terms[0]

    def _xor(self):
        terms = [self._unary()]
        while self._peek() == "^":
            self._take()
            terms.append(self._unary())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def _unary(self):
        token = self._take()
        if token == "!":
            node = ("not", [self._unary()])
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise CellError(f"function {self.text!r} has an unclosed parenthesis")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif token.isdigit():
            raise CellError(f"function {self.text!r}: {token!r} is not a constant")
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise CellError(f"function {self.text!r}: unexpected {token!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", [node])
        return node

    def __call__(self, values):
        def walk(node):
            kind, payload = node
            if kind == "pin":
                if payload not in values:
                    raise CellError(f"function {self.text!r} needs a value for {payload}")
                return int(bool(values[payload]))
            if kind == "const":
                return payload
            if kind == "not":
                return 1 - walk(payload[0])
            results = [walk(item) for item in payload]
            if kind == "and":
                return int(all(results))
            if kind == "or":
                return int(any(results))
            return sum(results) % 2
        return walk(self._tree)


# CELL DESCRIPTIONS
@dataclass(frozen=True)
class PinSpec:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False


@dataclass(frozen=True)
class ArcSpec:
    """One timing arc and its sensitising side states.

    A combinational, clear or preset arc has one state per entry, a tuple of
    (pin, level) for the other inputs. An edge arc (rising_edge, falling_edge)
    has one pair per entry: the states in which the edge makes the output rise
    and fall.
    """

    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    side_states: tuple


@dataclass(frozen=True)
class Asynchronous:
    pin: str
    asserted: int  # level at which the pin forces the state
    forced: int  # stored value while it is asserted
    kind: str  # clear or preset


@dataclass(frozen=True)
class Sequential:
    """An ff group, or a latch group read the same way: a latch's enable stands as clocked_on and its data_in as
    next_state, so that the clock is the enable pin and its active edge the one that opens the latch."""

    kind: str  # ff or latch
    names: tuple  # stored value and its complement (IQ, IQ_N)
    clocked_on: str  # the ff's clocked_on, or the latch's enable
    next_state: str  # the ff's next_state, or the latch's data_in
    clear: str | None = None
    preset: str | None = None

    @property
    def latch(self):
        return self.kind == "latch"

    @property
    def attributes(self):
        """Liberty attributes in the kit's order."""
        names = {"clocked_on": "enable", "next_state": "data_in"} if self.latch else {}
        found = {}
        for name in ("clear", "clocked_on", "next_state", "preset"):
            if getattr(self, name) is not None:
                found[names.get(name, name)] = getattr(self, name)
        return dict(sorted(found.items()))

    @property
    def clock(self):
        """Clock pin and its active edge: the ff's capturing edge, or the edge that opens the latch."""
        pin, level = _literal(self.clocked_on, "enable" if self.latch else "clocked_on")
        return pin, "rise" if level else "fall"

    @property
    def check_edge(self):
        """Edge of the clock pin that setup, hold, recovery and removal are taken against: the ff's capturing
        edge, or the edge that closes the latch."""
        _, active = self.clock
        if not self.latch:
            return active
        return "fall" if active == "rise" else "rise"

    @property
    def asynchronous(self):
        found = []
        for kind, forced in (("clear", 0), ("preset", 1)):
            text = getattr(self, kind)
            if text is not None:
                pin, level = _literal(text, kind)
                found.append(Asynchronous(pin, level, forced, kind))
        return found

    def state_value(self, output_function):
        """Output level as a function of the stored value (IQ or IQ_N)."""
        function = Function(output_function)
        if set(function.inputs) - set(self.names) or not function.inputs:
            raise CellError(f"output function {output_function!r} must name only {' or '.join(self.names)}")
        stored, inverted = self.names
        return lambda value: function({stored: value, inverted: 1 - value})


def _literal(text, what):
    """Pin and asserted level of a single literal (CLK, !RESET_B)."""
    function = Function(text)
    if len(function.inputs) != 1:
        raise CellError(f"{what} {text!r} must name exactly one pin")
    pin = function.inputs[0]
    high, low = function({pin: 1}), function({pin: 0})
    if high == low:
        raise CellError(f"{what} {text!r} does not depend on {pin}")
    return pin, high


@dataclass
class CellSpec:
    base: str
    pins: dict
    arcs: list = field(default_factory=list)
    sequential: Sequential | None = None

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "output"]

    def leakage_states(self):
        """Every input combination (and stored value), as (when string, levels, stored value or None).

        An open latch holds nothing of its own: its stored value is the one its data gives.
        """
        states = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, levels))
            if self.sequential is None:
                states.append((_when(values), values, None))
                continue
            for stored in (0, 1):
                forced = [item for item in self.sequential.asynchronous if values[item.pin] == item.asserted]
                if any(item.forced != stored for item in forced):
                    continue
                if not forced and self.transparent(values) and self.follows(values) != stored:
                    continue
                outputs = {name: self.sequential.state_value(self.pins[name].function)(stored) for name in self.outputs}
                states.append((_when({**values, **outputs}), values, stored))
        return states

    # SEQUENTIAL STATES
    def data_inputs(self):
        """Inputs other than the clock and the asynchronous pins."""
        clock, _ = self.sequential.clock
        others = {clock} | {item.pin for item in self.sequential.asynchronous}
        return [name for name in self.inputs if name not in others]

    def inactive(self):
        return {item.pin: 1 - item.asserted for item in self.sequential.asynchronous}

    def transparent(self, levels):
        """Whether the levels hold a latch open (its enable at the active level); never for an ff."""
        if not self.sequential.latch:
            return False
        enable, active = self.sequential.clock
        return levels.get(enable) == (1 if active == "rise" else 0)

    def follows(self, levels):
        """The value an open latch takes from the data levels."""
        return Function(self.sequential.next_state)({pin: levels[pin] for pin in self.data_inputs()})

    def moves_output(self, levels, stored):
        """Whether levels with no asynchronous pin asserted would change the stored value of an open latch."""
        return self.transparent(levels) and self.follows(levels) != stored

    def loading(self, value):
        """Data levels that clock the stored value in, the first such assignment."""
        found = self.next_states(value)
        if not found:
            raise CellError(f"{self.base}: no data inputs give next_state {value}")
        return dict(found[0])

    def next_states(self, value):
        data = self.data_inputs()
        function = Function(self.sequential.next_state)
        found = []
        for levels in itertools.product((0, 1), repeat=len(data)):
            side = dict(zip(data, levels))
            if function(side) == value:
                found.append(tuple(sorted(side.items())))
        return found

    def pin_states(self, pin):
        """States in which pin toggles and every output stays, as (side levels, stored value); a combinational
        cell stores nothing, so its stored value is None, and a pin whose every edge moves an output has none."""
        if self.sequential is None:
            others = [name for name in self.inputs if name != pin]
            functions = [Function(self.pins[name].function) for name in self.outputs]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if all(function({**side, pin: 0}) == function({**side, pin: 1}) for function in functions):
                    states.append((tuple(sorted(side.items())), None))
            return states
        clock, _ = self.sequential.clock
        asynchronous = {item.pin: item for item in self.sequential.asynchronous}
        others = [name for name in self.inputs if name != pin and name not in asynchronous]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            if pin in asynchronous:
                side = {**side, **self._other_inactive(pin)}
                # the release must leave the forced value in place, which an open latch whose data differs does not
                if self.moves_output(side, asynchronous[pin].forced):
                    continue
                states.append((tuple(sorted(side.items())), asynchronous[pin].forced))
                continue
            side.update(self.inactive())
            for stored in (0, 1):
                if pin == clock and Function(self.sequential.next_state)(side) != stored:
                    continue
                # an open latch passes a data pin's edges to the output
                if self.transparent(side):
                    continue
                states.append((tuple(sorted(side.items())), stored))
        return states

    def input_edges(self, arc):
        """Edge of the related pin that makes each output edge of an arc whose energy is written less that pin's
        own energy; None where the pin has no energy of its own (every edge of it moves an output). A data arc
        makes each output edge from the edge its sense gives."""
        if not self.pin_states(arc.related_pin):
            return None
        if arc.timing_type == "combinational":
            if arc.timing_sense == "positive_unate":
                return {"rise": "rise", "fall": "fall"}
            if arc.timing_sense == "negative_unate":
                return {"rise": "fall", "fall": "rise"}
            # each side state would take off the energy of another input edge
            raise CellError(f"{self.base}: the energy of the {arc.timing_sense} arc {arc.related_pin} to {arc.pin}, "
                            "whose pin has energy of its own, is not built yet")
        if arc.timing_type in ("rising_edge", "falling_edge"):
            _, active = self.sequential.clock
            return {"rise": active, "fall": active}
        if arc.timing_type in ("clear", "preset"):
            item = next(item for item in self.sequential.asynchronous if item.pin == arc.related_pin)
            asserting, releasing = ("rise", "fall") if item.asserted else ("fall", "rise")
            forced = self.sequential.state_value(self.pins[arc.pin].function)(item.forced)
            # the output edge away from the forced value comes only from a release through an open latch
            return {"rise": asserting, "fall": releasing} if forced else {"rise": releasing, "fall": asserting}
        return None

    def releases(self, pin, side):
        """Whether releasing an asynchronous pin in a side state lets an open latch take its data, which differs
        from the forced value, so that the output moves back."""
        item = next(item for item in self.sequential.asynchronous if item.pin == pin)
        return self.moves_output(side, item.forced)

    def _other_inactive(self, pin):
        return {name: level for name, level in self.inactive().items() if name != pin}


def _when(values):
    return "&".join(name if level else f"!{name}" for name, level in values.items())


def combinational_arcs(pins):
    """Every input to output arc of a function, its unateness and its sensitising side states."""
    arcs = []
    inputs = [name for name, pin in pins.items() if pin.direction == "input"]
    for output in (pin for pin in pins.values() if pin.direction == "output" and pin.function):
        function = Function(output.function)
        unknown = set(function.inputs) - set(inputs)
        if unknown:
            raise CellError(f"function of {output.name} names pins that are not inputs: {', '.join(sorted(unknown))}")
        for related in function.inputs:
            others = [name for name in function.inputs if name != related]
            states, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = function({**side, related: 0}), function({**side, related: 1})
                if low != high:
                    states.append(tuple(sorted(side.items())))
                    senses.add("positive_unate" if high > low else "negative_unate")
            if not states:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append(ArcSpec(related, output.name, "combinational", sense, tuple(states)))
    return arcs


def sequential_arcs(pins, sequential):
    """Clock-to-output, clear and preset arcs of a flip-flop."""
    spec = CellSpec("", pins, [], sequential)
    clock, edge = sequential.clock
    timing, data = SEQUENTIAL_KEYS[sequential.kind]
    if clock not in spec.inputs:
        raise CellError(f"{timing} names {clock}, which is not an input")
    for item in sequential.asynchronous:
        if item.pin not in spec.inputs or item.pin == clock:
            raise CellError(f"{item.kind} names {item.pin}, which is not a data input")
    unknown = set(Function(sequential.next_state).inputs) - set(spec.data_inputs())
    if unknown:
        raise CellError(f"{data} names pins that are not data inputs: {', '.join(sorted(unknown))}")
    rising, falling = spec.next_states(1), spec.next_states(0)
    if not rising or not falling:
        raise CellError(f"{data} {sequential.next_state!r} is constant")
    count = max(len(rising), len(falling))
    pairs = tuple((rising[number % len(rising)], falling[number % len(falling)]) for number in range(count))
    inactive = tuple(sorted(spec.inactive().items()))
    pairs = tuple((tuple(sorted(dict(rise + inactive).items())), tuple(sorted(dict(fall + inactive).items())))
                  for rise, fall in pairs)

    arcs = []
    for output in spec.outputs:
        value = sequential.state_value(pins[output].function)
        inverted = value(1) == 0
        if sequential.latch:
            arcs += _latch_data_arcs(spec, output, inverted)
        timing_type = "rising_edge" if edge == "rise" else "falling_edge"
        arc_pairs = tuple((fall, rise) for rise, fall in pairs) if inverted else pairs
        arcs.append(ArcSpec(clock, output, timing_type, "non_unate", arc_pairs))
        for item in sequential.asynchronous:
            others = [name for name in spec.inputs if name != item.pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if any(side.get(other.pin) == other.asserted for other in sequential.asynchronous if other is not item):
                    continue
                # the pin must change what is stored, which an open latch takes from its data
                if spec.moves_output(side, 1 - item.forced):
                    continue
                states.append(tuple(sorted(side.items())))
            # a state whose release lets an open latch take its data again comes first, so that the first state
            # makes both output edges
            states.sort(key=lambda state: not spec.releases(item.pin, dict(state)))
            # the output follows the forced value, so asserting the pin moves it one way only
            moves_to = value(item.forced)
            sense = "positive_unate" if moves_to == item.asserted else "negative_unate"
            arcs.append(ArcSpec(item.pin, output, item.kind, sense, tuple(states)))
    return arcs


def _latch_data_arcs(spec, output, inverted):
    """Data to output arcs of an open latch, one per data input, in every state that sensitises it."""
    sequential = spec.sequential
    enable, active = sequential.clock
    open_level = {enable: 1 if active == "rise" else 0, **spec.inactive()}
    function = Function(sequential.next_state)
    data = spec.data_inputs()
    arcs = []
    for related in data:
        others = [name for name in data if name != related]
        states, senses = [], set()
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = function({**side, related: 0}), function({**side, related: 1})
            if low == high:
                continue
            states.append(tuple(sorted({**side, **open_level}.items())))
            senses.add("positive_unate" if (high > low) != inverted else "negative_unate")
        if states:
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append(ArcSpec(related, output, "combinational", sense, tuple(states)))
    return arcs


def read_cell(base, folder=None):
    path = Path(folder or CELLS) / f"{base}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    pins = {}
    for name, entry in data.get("pins", {}).items():
        direction = entry.get("direction")
        if direction not in ("input", "output"):
            raise CellError(f"{path}: pin {name} needs direction input or output")
        clock = entry.get("clock", False)
        if not isinstance(clock, bool) or (clock and direction != "input"):
            raise CellError(f"{path}: pin {name} has a clock flag that is not true or false on an input")
        pins[name] = PinSpec(name, direction, entry.get("function"), clock)
    if not pins:
        raise CellError(f"{path}: no pins")
    kinds = [kind for kind in ("ff", "latch") if kind in data]
    if not kinds:
        if any(pin.clock for pin in pins.values()):
            raise CellError(f"{path}: a clock pin needs an ff group")
        return CellSpec(base, pins, combinational_arcs(pins))
    if len(kinds) > 1:
        raise CellError(f"{path}: a cell has an ff group or a latch group, not both")
    sequential = read_sequential(data[kinds[0]], path, kinds[0])
    # the kit marks a latch's enable as a clock too
    clock, _ = sequential.clock
    if clock not in pins:
        raise CellError(f"{path}: {SEQUENTIAL_KEYS[sequential.kind][0]} names {clock}, which is not an input")
    if not pins[clock].clock:
        raise CellError(f"{path}: the clock {clock} needs clock = true")
    if any(pin.clock and name != clock for name, pin in pins.items()):
        raise CellError(f"{path}: only the clock {clock} may have clock = true")
    try:
        arcs = sequential_arcs(pins, sequential)
    except CellError as error:
        raise CellError(f"{path}: {error}") from None
    return CellSpec(base, pins, arcs, sequential)


SEQUENTIAL_KEYS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}


def read_sequential(entry, path, kind="ff"):
    if kind not in SEQUENTIAL_KEYS:
        raise CellError(f"{path}: [{kind}] is not a sequential group")
    if not isinstance(entry, dict):
        raise CellError(f"{path}: [{kind}] is not a table")
    timing, data = SEQUENTIAL_KEYS[kind]
    unknown = set(entry) - {"names", timing, data, "clear", "preset"}
    if unknown:
        raise CellError(f"{path}: [{kind}] has unknown keys {', '.join(sorted(unknown))}")
    names = entry.get("names")
    if not (isinstance(names, list) and len(names) == 2 and all(isinstance(name, str) for name in names)):
        raise CellError(f"{path}: [{kind}] names must be two state names")
    for key in (timing, data):
        if not isinstance(entry.get(key), str):
            raise CellError(f"{path}: [{kind}] needs {key}")
    for key in ("clear", "preset"):
        if key in entry and not isinstance(entry[key], str):
            raise CellError(f"{path}: [{kind}] {key} must be a string")
    try:
        sequential = Sequential(kind, tuple(names), entry[timing], entry[data], entry.get("clear"),
                                entry.get("preset"))
        sequential.clock
        sequential.asynchronous
    except CellError as error:
        raise CellError(f"{path}: {error}") from None
    return sequential


def read_list(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no cell list {path}")
    names = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    return [name for name in names if name]


SAMPLE_LIBRARIES = ("hdll", "hd")


def read_sample(path):
    """A fixed sample: (library, cell) pairs, one "library cell" a line, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no sample list {path}")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in SAMPLE_LIBRARIES:
            raise CellError(f"{path} line {number}: expected a library ({' or '.join(SAMPLE_LIBRARIES)}) and a "
                            f"cell, found {line.strip()!r}")
        if tuple(words) in pairs:
            raise CellError(f"{path} line {number}: {words[1]} of {words[0]} is listed twice")
        pairs.append(tuple(words))
    if not pairs:
        raise CellError(f"{path} names no cell")
    return pairs
