import dataclasses
import hashlib
import json
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from string import Template

TEMPLATE_FOLDER = Path(__file__).parent / "decks"
DEFAULT_OPTIONS = (("gmin", 1e-12), ("reltol", 1e-3))
OUTPUT_FILE = "sample.txt"
STEP_COUNT_LIMIT = 200_000  # transient window over its largest step
HOLD_RELEASE = 1e-12  # a held node is let go from here
HOLD_CONDUCTANCE = 1.0  # siemens, of the pull that holds a node at its held voltage


class DeckError(Exception):
    pass


@lru_cache(maxsize=None)
def template(name):
    path = TEMPLATE_FOLDER / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"no deck template {path.name}")
    return Template(path.read_text())


@lru_cache(maxsize=None)
def models_digest(path, section):
    """SHA-256 over the model file and every file that its section includes."""
    path = Path(path)
    digest = hashlib.sha256()
    seen = set()

    def add(file, wanted=None):
        if file in seen:
            return
        seen.add(file)
        if not file.is_file():
            raise DeckError(f"model file {file} does not exist")
        text = file.read_text(errors="replace")
        digest.update(str(file.name).encode())
        digest.update(text.encode())
        lines = text.splitlines()
        if wanted:
            match = re.search(rf"^\.lib\s+{re.escape(wanted)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
            if not match:
                raise DeckError(f"model file {file} has no section {wanted}")
            lines = match[1].splitlines()
        for line in lines:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".include":
                add((file.parent / words[1].strip("\"'")).resolve())
            elif len(words) >= 3 and words[0].lower() == ".lib":
                add((file.parent / words[1].strip("\"'")).resolve(), words[2])

    add(path.resolve(), section)
    return digest.hexdigest()


def text_digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def number(value):
    return f"{value:.9g}"


@dataclass(frozen=True)
class Sample:
    """One simulation: input waveforms, loads, options, one analysis and the figures to measure."""

    title: str
    inputs: tuple  # ((pin, (t0, v0, t1, v1, ...)), ...)
    loads: tuple  # ((pin, farads), ...)
    analysis: str
    measure: str  # JSON
    options: tuple = DEFAULT_OPTIONS
    saves: tuple = field(default=())
    settle: float = 0.0  # seconds each output is given to settle after an edge
    rebuild: object = field(default=None, compare=False)  # settle -> the same sample with that window
    held: tuple = ()  # ((node, volts), ...) pulled to these voltages for the operating point
    holding: bool = False  # whether the pulls act; a run that sets the state itself carries them idle
    then: object = field(default=None, compare=False)  # a further run of the same point from its own operating
    # point, whose measured edges follow this one's

    @property
    def parts(self):
        """This run and every run that follows it, in order."""
        found, part = [], self
        while part is not None:
            found.append(part)
            part = part.then
        return found

    @property
    def request(self):
        return json.loads(self.measure)


def chain(parts):
    """The runs as one sample, each followed by the next."""
    chained = None
    for part in reversed(parts):
        chained = dataclasses.replace(part, then=chained)
    return chained


def check_steps(analysis, title, limit=STEP_COUNT_LIMIT):
    """Refuse a transient whose window over its largest step passes the limit."""
    words = analysis.split()
    if not words or words[0].lower() != "tran":
        return
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise DeckError(f"deck {title!r}: cannot read the transient {analysis!r}") from None
    if len(values) != 4 or values[3] <= 0 or values[1] <= 0:
        raise DeckError(f"deck {title!r}: the transient {analysis!r} needs a stop time and a largest step")
    count = values[1] / values[3]
    if count > limit:
        raise DeckError(f"deck {title!r}: the transient runs {count:.3g} largest steps, the limit is {limit}")


@dataclass(frozen=True)
class Bench:
    """What stays fixed over one cell's session: models, corner, netlist and supplies."""

    library: str
    corner: str
    cell: str  # full name
    ports: tuple
    subckt: str
    netlist_digest: str
    models: str
    section: str
    temperature: float
    supplies: tuple  # ((port, volts), ...)
    inputs: tuple
    outputs: tuple

    def lines(self, sample, control):
        """Deck lines of the sample with the given control block."""
        if {pin for pin, _ in sample.inputs} != set(self.inputs):
            raise DeckError(f"{sample.title}: every input of {self.cell} needs a waveform")
        inputs = []
        for pin, points in sample.inputs:
            if len(points) < 2 or len(points) % 2:
                raise DeckError(f"{sample.title}: waveform of {pin} is not time, value pairs")
            times = points[0::2]
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise DeckError(f"{sample.title}: waveform of {pin} has times out of order")
            inputs.append(f"Vin_{pin} {pin.lower()} 0 pwl({' '.join(number(value) for value in points)})")
        inputs += held_lines(sample)
        loads = [f"Cload_{pin} {pin.lower()} 0 {number(farads)}" for pin, farads in sample.loads]
        supplies = [f"Vsup_{port} {port.lower()} 0 {number(volts)}" for port, volts in self.supplies]
        saves = self.save_names(sample)
        text = template("cell").substitute(
            title=f"{self.library} {self.corner} {self.cell} {sample.title}",
            models_digest=models_digest(self.models, self.section),
            netlist_digest=self.netlist_digest,
            measure=sample.measure,
            models=self.models,
            section=self.section,
            temperature=number(self.temperature),
            subckt=self.subckt.rstrip("\n"),
            nodes=" ".join(port.lower() for port in self.ports),
            cell=self.cell,
            supplies="\n".join(supplies),
            inputs="\n".join(inputs),
            loads="\n".join(loads) or "* none",
            saves=" ".join(saves),
            control=control,
        )
        return text.splitlines()

    def option_command(self, sample):
        return "option " + " ".join(f"{key}={number(value)}" for key, value in sample.options)

    def deck(self, sample):
        """The sample as one complete batch deck, which is also its cache key's text."""
        check_steps(sample.analysis, sample.title)
        names = " ".join(vector_names(self, sample))
        control = "\n".join([".control", self.option_command(sample), sample.analysis,
                             "set wr_singlescale", "set wr_vecnames", f"wrdata {OUTPUT_FILE} {names}", "quit", ".endc"])
        return "\n".join(self.lines(sample, control)) + "\n"

    def base(self, sample):
        """Circuit lines for the session, without control; later samples reach it by alter."""
        return self.lines(sample, "")

    def save_names(self, sample):
        saves = [pin.lower() for pin in (*self.inputs, *self.outputs)]
        saves += [f"i(vsup_{port.lower()})" for port, _ in self.supplies]
        saves += [f"i(vin_{pin.lower()})" for pin in self.inputs]
        return saves + list(sample.saves)

    def commands(self, sample):
        check_steps(sample.analysis, sample.title)
        commands = [self.option_command(sample)]
        if sample.saves:
            # the session's circuit came from another sample, whose .save line did not name these vectors
            commands.append("save time " + " ".join(self.save_names(sample)))
        for pin, points in sample.inputs:
            commands.append(f"alter @vin_{pin.lower()}[pwl] = [ {' '.join(number(value) for value in points)} ]")
        for pin, farads in sample.loads:
            commands.append(f"alter cload_{pin.lower()} = {number(farads)}")
        for position, (_, volts) in enumerate(sample.held):
            commands.append(f"alter vheld_{position} = {number(volts)}")
        if sample.held:
            commands.append(f"alter @vrelease[pwl] = [ {' '.join(number(value) for value in release(sample))} ]")
        commands.append(sample.analysis)
        return commands

    def circuit(self, sample):
        """What a session's loaded circuit must have in common with a sample for alter to reach it."""
        return tuple(node for node, _ in sample.held)


# HELD STATE
# A run can start from a held state instead of simulating the edges that set it. Each listed node is pulled to
# its held voltage through HOLD_CONDUCTANCE while the operating point is solved, and the pull is let go within
# the first picoseconds. After that its current is exactly zero, so the cell's own netlist is all that moves.
def release(sample):
    level = 1 if sample.holding else 0
    return (0.0, level, HOLD_RELEASE, level, 2 * HOLD_RELEASE, 0)


def held_lines(sample):
    if not sample.held:
        return []
    lines = [f"Vrelease release 0 pwl({' '.join(number(value) for value in release(sample))})"]
    for position, (node, volts) in enumerate(sample.held):
        lines.append(f"Vheld_{position} held_{position} 0 {number(volts)}")
        lines.append(f"Bheld_{position} {node} 0 I={number(HOLD_CONDUCTANCE)}*v(release)*(v({node})-v(held_{position}))")
    return lines


def vector_names(bench, sample):
    names = [pin.lower() for pin in (*bench.inputs, *bench.outputs)]
    names += [f"vsup_{port.lower()}#branch" for port, _ in bench.supplies]
    names += [f"vin_{pin.lower()}#branch" for pin in bench.inputs]
    return names + [name for name in sample.saves]


def key(bench, sample):
    return text_digest(bench.deck(sample))
