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


@dataclass(frozen=True)
class ArcSpec:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    side_states: tuple  # each a tuple of (pin, level) for the other inputs


@dataclass
class CellSpec:
    base: str
    pins: dict
    arcs: list = field(default_factory=list)

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "output"]

    def leakage_states(self):
        """Every input combination, as (when string, levels)."""
        states = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, levels))
            when = "&".join(name if level else f"!{name}" for name, level in values.items())
            states.append((when, values))
        return states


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
        pins[name] = PinSpec(name, direction, entry.get("function"))
    if not pins:
        raise CellError(f"{path}: no pins")
    return CellSpec(base, pins, combinational_arcs(pins))


def read_list(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no cell list {path}")
    names = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    return [name for name in names if name]
