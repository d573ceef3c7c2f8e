import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize, minimize_scalar

RELATIVE = 0.05  # share of the value allowed as error
DELAY_FLOOR = 2e-12  # seconds, least error allowed on a delay or transition
ENERGY_FLOOR = 1e-15  # joules, least error assumed in the energy weights
SEARCH_POINTS = 41  # coarse grid of each one-dimensional search
JOINT_POINTS = 17  # coarse grid per parameter of a joint search
STEP_PROBE = 1e-12  # farads, second load at which the step law is read


class FitError(ValueError):
    pass


# ERROR MEASURE

def error_ratio(predicted, measured, relative=RELATIVE, floor=DELAY_FLOOR):
    """Error over its bound max(relative * |measured|, floor), so 1.0 sits exactly on the bound."""
    predicted, measured = _finite(predicted, "predicted"), _finite(measured, "measured")
    if predicted.shape != measured.shape:
        raise FitError(f"predicted {predicted.shape} and measured {measured.shape} differ in shape")
    if not (relative >= 0 and floor > 0):
        raise FitError(f"bound needs relative >= 0 and floor > 0, got {relative} and {floor}")
    return np.abs(predicted - measured) / np.maximum(relative * np.abs(measured), floor)


def worst(ratios):
    """Position and value of the largest error ratio."""
    ratios = _finite(ratios, "error ratios").ravel()
    if ratios.size == 0:
        raise FitError("no error ratios to judge")
    index = int(np.argmax(ratios))
    return index, float(ratios[index])


def weights(values, floor, relative=RELATIVE):
    return 1.0 / np.maximum(relative * np.abs(values), floor)


# RAMP RESPONSE

def hinge(slews, position):
    """Zero up to the hinge, then (sqrt(s) - sqrt(position))**2."""
    return np.maximum(0.0, np.sqrt(slews) - np.sqrt(position)) ** 2


def slow_input(slews, loads, c_ramp, ratio, crossings):
    """Change of a crossing time when the input ramp outlasts the step response.

    A velocity-saturated driver whose current grows with the ramp crosses the
    share f of the output swing at the step law while the ramp ends first, and
    at the slow-input law, a square root of slew times load, once the ramp lasts
    past the crossing.  The change is a hinge at a slew of 2 f ratio (c_ramp + C).
    A delay has one crossing; a transition is the difference of two.
    """
    total = c_ramp + loads
    if len(crossings) == 1:
        return -hinge(slews, 2 * crossings[0] * ratio * total)
    early, late = crossings
    return hinge(slews, 2 * early * ratio * total) - hinge(slews, 2 * late * ratio * total)


# CANDIDATE BASES

def _step_columns(slews, loads, crossings):
    return np.column_stack([np.ones_like(slews), loads])


def _linear_columns(slews, loads, crossings):
    return np.column_stack([np.ones_like(slews), loads, slews])


def _sqrt_columns(slews, loads, crossings, c_ramp):
    total = c_ramp + loads
    return np.column_stack([total, slews, np.sqrt(slews * total)])


def _ramp_tied_columns(slews, loads, crossings, c_ramp, ratio):
    return np.column_stack([c_ramp + loads, slews, slow_input(slews, loads, c_ramp, ratio, crossings)])


def _ramp_columns(slews, loads, crossings, c_ramp, ratio):
    return np.column_stack([np.ones_like(slews), loads, slews, slow_input(slews, loads, c_ramp, ratio, crossings)])


def _staged_columns(slews, loads, crossings, c_ramp, ratio, internal):
    return np.column_stack([np.ones_like(slews), loads, slews, slow_input(slews, loads, c_ramp, ratio, crossings),
                            slow_input(np.full_like(slews, internal), loads, c_ramp, ratio, crossings),
                            slews * c_ramp / (loads + c_ramp)])


@dataclass(frozen=True)
class Basis:
    name: str
    columns: object  # (slews, loads, crossings, *searched) -> design matrix
    terms: tuple  # linear coefficients, one per column
    searched: tuple  # nonlinear parameters as (name, low, high), each found on a log scale
    reading: dict  # physical reading of every parameter
    joint: bool = False  # searched together on a coarse grid and refined, not one inside the other

    @property
    def size(self):
        return len(self.terms) + len(self.searched)


C_RAMP = ("c_ramp", 1e-17, 1e-11)  # farads
RATIO = ("ratio", 1.0, 1e7)  # seconds of slew per farad
INTERNAL = ("s_internal", 1e-13, 3e-9)  # seconds

READING = {
    "intrinsic": "step delay of the unloaded cell, 0.69 R_eq C_int",
    "load": "0.69 R_eq, the load slope of the step delay",
    "load_tied": "0.69 R_eq, with the step delay 0.69 R_eq (C_int + C)",
    "ramp": "offset between the switching threshold and the 50% point, linear in the input ramp",
    "sqrt": "slow-input law of a velocity-saturated driver, sqrt(s (C_int + C))",
    "slow": "scale of the slow-input law sqrt(s (c_ramp + C)) that takes over past the hinge",
    "c_int": "C_int, inside the step law and the slow-input law",
    "c_ramp": "capacitance that the driver discharges under a slow ramp",
    "ratio": "slew per farad at which the ramp starts to outlast the step response",
    "internal": "the output driver's answer to the ramp of its own gate node, which an earlier stage gives at every "
                "input slew, the slow-input law of the same driver at the ramp s_internal",
    "share": "input-limited part of the response, s c_ramp / (C + c_ramp): a light output node follows the input "
             "through the gain region, and the share falls as the load takes over",
    "s_internal": "transition of the output driver's gate node when the input is a step (zero for a one-stage cell)",
}

BASES = {
    "step": Basis("step", _step_columns, ("intrinsic", "load"), (),
                  {name: READING[name] for name in ("intrinsic", "load")}),
    "linear": Basis("linear", _linear_columns, ("intrinsic", "load", "ramp"), (),
                    {name: READING[name] for name in ("intrinsic", "load", "ramp")}),
    "sqrt": Basis("sqrt", _sqrt_columns, ("load", "ramp", "sqrt"), (C_RAMP,),
                  {"load": READING["load_tied"], "ramp": READING["ramp"], "sqrt": READING["sqrt"],
                   "c_ramp": READING["c_int"]}),
    "ramp_tied": Basis("ramp_tied", _ramp_tied_columns, ("load", "ramp", "slow"), (C_RAMP, RATIO),
                       {"load": READING["load_tied"], "ramp": READING["ramp"], "slow": READING["slow"],
                        "c_ramp": READING["c_int"], "ratio": READING["ratio"]}),
    "ramp": Basis("ramp", _ramp_columns, ("intrinsic", "load", "ramp", "slow"), (C_RAMP, RATIO),
                  {name: READING[name] for name in ("intrinsic", "load", "ramp", "slow", "c_ramp", "ratio")}),
    "staged": Basis("staged", _staged_columns, ("intrinsic", "load", "ramp", "slow", "internal", "share"),
                    (C_RAMP, RATIO, INTERNAL),
                    {name: READING[name] for name in ("intrinsic", "load", "ramp", "slow", "internal", "share",
                                                      "c_ramp", "ratio", "s_internal")}, joint=True),
}
ADOPTED = "staged"


# ENERGY FORMS

def absorbed(slews, loads, r_out, c_out):
    """Share of the coupling charge left on the output node at the end of the ramp.

    tau / (tau + s) is the rational form of (tau / s)(1 - exp(-s / tau)), the exact share for a node of time
    constant tau fed for the length of the ramp.
    """
    tau = r_out * (loads + c_out)
    return tau / (tau + slews)


def short_circuit(slews, loads, r_out, c_out):
    """s ln(1 + s / tau), with tau = r_out (C + c_out) the output time constant."""
    return slews * np.log1p(slews / (r_out * (loads + c_out)))


def _bilinear_columns(slews, loads):
    return np.column_stack([np.ones_like(slews), slews, loads, slews * loads])


def _load_share_columns(slews, loads, c_out):
    return np.column_stack([np.ones_like(slews), slews, loads / (loads + c_out)])


def _coupling_columns(slews, loads, r_out, c_out):
    return np.column_stack([np.ones_like(slews), slews, absorbed(slews, loads, r_out, c_out)])


def _crossover_rational_columns(slews, loads, r_out, c_out):
    share = absorbed(slews, loads, r_out, c_out)
    return np.column_stack([np.ones_like(slews), share, slews * (1.0 - share)])


def _crossover_log_columns(slews, loads, r_out, c_out):
    return np.column_stack([np.ones_like(slews), absorbed(slews, loads, r_out, c_out),
                            short_circuit(slews, loads, r_out, c_out)])


def _crossover_bare_columns(slews, loads, r_out):
    return _crossover_log_columns(slews, loads, r_out, 0.0)


@dataclass(frozen=True)
class EnergyForm:
    name: str
    columns: object  # (slews, loads, *searched) -> design matrix
    terms: tuple
    searched: tuple  # (name, low, high), each found on a log scale
    reading: dict

    @property
    def size(self):
        return len(self.terms) + len(self.searched)


R_OUT = ("r_out", 10.0, 1e7)  # ohms
C_OUT = ("c_out", 1e-17, 1e-11)  # farads
ENERGY_LEVELS = 3  # least distinct slews and loads in an energy fit

ENERGY_READING = {
    "e0": "energy at zero slew and zero load",
    "e_s": "slope in slew, the short-circuit energy of an unloaded output",
    "e_c": "slope in load",
    "e_sc": "change of the slew slope with load",
    "internal": "energy of the capacitance switched inside the cell when the holding device passes all of the "
                "coupling charge",
    "ramp": "short-circuit energy of an unloaded output, linear in the ramp (Veendrick)",
    "coupling": "gate-to-drain and gate-to-source charge of the switching devices, times V(VPWR), that the output "
                "node takes up when it is slow against the ramp instead of the holding device passing it to or "
                "from VPWR",
    "load_coupling": "coupling charge taken up by the output node, saturating in the load alone",
    "short_circuit": "short-circuit energy, s^2 / (r_out (C + c_out)) while the output is slow against the ramp "
                     "and close to s ln(s / (r_out (C + c_out))) once it is fast",
    "cutoff": "short-circuit energy, linear in the ramp and cut off as s (1 - share) once the output is slow",
    "r_out": "effective resistance at the output node during the ramp, which with C + c_out gives the output "
             "time constant that the ramp is compared with",
    "c_out": "capacitance of the output node besides the load",
}


def _energy_form(name, columns, terms, searched, readings=None):
    readings = readings or {}
    names = terms + tuple(parameter for parameter, _, _ in searched)
    return EnergyForm(name, columns, terms, searched,
                      {parameter: ENERGY_READING[readings.get(parameter, parameter)] for parameter in names})


ENERGY_FORMS = {
    "bilinear": _energy_form("bilinear", _bilinear_columns, ("e0", "e_s", "e_c", "e_sc"), ()),
    "crossover_bare": _energy_form("crossover_bare", _crossover_bare_columns,
                                   ("internal", "coupling", "short_circuit"), (R_OUT,)),
    "load_share": _energy_form("load_share", _load_share_columns, ("internal", "ramp", "coupling"), (C_OUT,),
                               {"coupling": "load_coupling"}),
    "coupling": _energy_form("coupling", _coupling_columns, ("internal", "ramp", "coupling"), (R_OUT, C_OUT)),
    "crossover_rational": _energy_form("crossover_rational", _crossover_rational_columns,
                                       ("internal", "coupling", "short_circuit"), (R_OUT, C_OUT),
                                       {"short_circuit": "cutoff"}),
    "crossover_log": _energy_form("crossover_log", _crossover_log_columns,
                                  ("internal", "coupling", "short_circuit"), (R_OUT, C_OUT)),
}
ENERGY_ADOPTED = "crossover_log"


# FITTED MODELS

@dataclass(frozen=True)
class DelayFit:
    basis: str
    crossings: tuple  # shares of the output swing at the measured crossings
    coefficients: tuple
    searched: tuple
    factor: float  # step law over R C, ln 2 for a delay at 50%
    residual: float  # weighted sum of squares at the fit points

    def __call__(self, slews, loads):
        slews, loads = np.broadcast_arrays(np.asarray(slews, float), np.asarray(loads, float))
        matrix = BASES[self.basis].columns(slews.ravel(), loads.ravel(), self.crossings, *self.searched)
        return (matrix @ np.asarray(self.coefficients)).reshape(slews.shape)

    def step(self, loads):
        """Response to an ideal input step."""
        loads = np.asarray(loads, float)
        return self(np.zeros_like(loads), loads)

    @property
    def r_eq(self):
        return self._step_line()[1] / self.factor

    @property
    def c_int(self):
        intercept, slope = self._step_line()
        return intercept / slope

    def _step_line(self):
        # The slope is read between two heavy loads, where a gate node's own ramp no longer shows,
        # and the intercept is the unloaded step delay, as the step runs of the crosscheck read them.
        unloaded, first, second = self.step(np.array([0.0, STEP_PROBE, 2 * STEP_PROBE]))
        return float(unloaded), float((second - first) / STEP_PROBE)

    @property
    def parameters(self):
        basis = BASES[self.basis]
        names = basis.terms + tuple(name for name, _, _ in basis.searched)
        return {"r_eq": self.r_eq, "c_int": self.c_int,
                **dict(zip(names, self.coefficients + self.searched))}


@dataclass(frozen=True)
class LatticeFit:
    """A delay or transition fit with its residuals at a full lattice of samples added back.

    The residual of each sample is read between lattice levels bilinearly in the logarithms of slew and load,
    the axes on which the grid's levels are spaced, so a table takes each sample's own value and the basis gives
    the shape between them. Past the lattice the residual of its edge holds. The step law and its readings (R_eq,
    C_int) are the basis fit's alone.
    """

    fit: DelayFit
    slews: tuple  # lattice levels, rising
    loads: tuple
    residuals: tuple  # seconds, a row per slew level

    def __call__(self, slews, loads):
        slews, loads = np.broadcast_arrays(np.asarray(slews, float), np.asarray(loads, float))
        return self.fit(slews, loads) + self.correction(slews, loads)

    def correction(self, slews, loads):
        residuals = np.asarray(self.residuals, float)
        row, across = _log_place(self.slews, slews)
        column, down = _log_place(self.loads, loads)
        return ((1 - across) * (1 - down) * residuals[row, column] + across * (1 - down) * residuals[row + 1, column]
                + (1 - across) * down * residuals[row, column + 1] + across * down * residuals[row + 1, column + 1])

    def step(self, loads):
        return self.fit.step(loads)

    @property
    def basis(self):
        return self.fit.basis

    @property
    def r_eq(self):
        return self.fit.r_eq

    @property
    def c_int(self):
        return self.fit.c_int

    @property
    def parameters(self):
        return self.fit.parameters


def _log_place(levels, values):
    """Interval of each value among rising levels and its share across it, on a log scale, held at the ends."""
    logged = np.log(np.asarray(levels, float))
    values = np.log(np.clip(np.asarray(values, float), levels[0], levels[-1]))
    place = np.clip(np.searchsorted(logged, values, side="right") - 1, 0, len(logged) - 2)
    return place, (values - logged[place]) / (logged[place + 1] - logged[place])


def on_lattice(base, slews, loads, values):
    """The base fit with its residuals at the samples, which must fill a lattice of at least two levels an axis,
    each point once."""
    slews, loads, values = (_finite(column, name) for column, name in
                            ((slews, "slews"), (loads, "loads"), (values, "values")))
    if not slews.shape == loads.shape == values.shape or slews.ndim != 1:
        raise FitError("slews, loads and values must be one-dimensional and of one length")
    slew_levels, load_levels = sorted(set(slews.tolist())), sorted(set(loads.tolist()))
    if min(len(slew_levels), len(load_levels)) < 2 or min(slew_levels[0], load_levels[0]) <= 0:
        raise FitError("a lattice needs two positive levels on each axis")
    if not is_lattice(slews.tolist(), loads.tolist()):
        raise FitError(f"{len(values)} samples do not fill a lattice of {len(slew_levels)} by {len(load_levels)} "
                       "levels once")
    residuals = np.zeros((len(slew_levels), len(load_levels)))
    found = values - base(slews, loads)
    for slew, load, residual in zip(slews, loads, found):
        residuals[slew_levels.index(slew), load_levels.index(load)] = residual
    return LatticeFit(base, tuple(slew_levels), tuple(load_levels), tuple(map(tuple, residuals.tolist())))


def is_lattice(slews, loads):
    """Whether (slew, load) pairs fill a lattice of at least two levels an axis, each point once."""
    pairs = list(zip(slews, loads))
    levels = len(set(slews)), len(set(loads))
    return min(levels) >= 2 and len(set(pairs)) == len(pairs) == levels[0] * levels[1]


@dataclass(frozen=True)
class EnergyFit:
    coefficients: tuple  # one per term of the form
    residual: float  # weighted sum of squares at the fit points
    form: str = "bilinear"
    searched: tuple = ()

    def __call__(self, slews, loads):
        slews, loads = np.broadcast_arrays(np.asarray(slews, float), np.asarray(loads, float))
        matrix = ENERGY_FORMS[self.form].columns(slews.ravel(), loads.ravel(), *self.searched)
        return (matrix @ np.asarray(self.coefficients)).reshape(slews.shape)

    @property
    def parameters(self):
        form = ENERGY_FORMS[self.form]
        names = form.terms + tuple(name for name, _, _ in form.searched)
        return dict(zip(names, self.coefficients + self.searched))


# FITTING

def fit_delay(slews, loads, values, basis=ADOPTED, threshold=0.5):
    """Delay table fit; threshold is the share of the output swing at the output crossing."""
    _share(threshold, "threshold")
    return fit_basis(basis, slews, loads, values, (threshold,), -math.log(1.0 - threshold))


def fit_transition(slews, loads, values, basis=ADOPTED, lower=0.2, upper=0.8, derate=1.0):
    """Transition table fit; lower and upper are the slew thresholds as shares of the swing.

    The r_eq of a transition fit is read from the step law ln((1 - lower) / (1 - upper)) R C / derate.
    """
    _share(lower, "lower")
    _share(upper, "upper")
    if not lower < upper:
        raise FitError(f"slew thresholds must rise, got {lower} and {upper}")
    if not (isinstance(derate, (int, float)) and derate > 0):
        raise FitError(f"derate must be positive, got {derate!r}")
    factor = math.log((1.0 - lower) / (1.0 - upper)) / derate
    return fit_basis(basis, slews, loads, values, (lower, upper), factor)


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def fit_table(table, slews, loads, values, header, basis=ADOPTED):
    """Fit one Liberty table with the thresholds and derate of the library header."""
    if table not in TABLES:
        raise FitError(f"unknown table {table}, known: {', '.join(TABLES)}")
    edge = "rise" if "rise" in table else "fall"

    def share(percent):
        # a falling output has moved 1 - x of its swing when it crosses x of the supply
        return percent / 100 if edge == "rise" else 1.0 - percent / 100

    if table.startswith("cell_"):
        return fit_delay(slews, loads, values, basis, share(getattr(header, f"output_threshold_pct_{edge}")))
    shares = sorted(share(getattr(header, f"slew_{level}_threshold_pct_{edge}")) for level in ("lower", "upper"))
    return fit_transition(slews, loads, values, basis, *shares, derate=header.slew_derate)


def fit_basis(name, slews, loads, values, crossings, factor):
    if name not in BASES:
        raise FitError(f"unknown basis {name}, known: {', '.join(BASES)}")
    basis = BASES[name]
    slews, loads, values = _samples(slews, loads, values, basis.size)
    weight = weights(values, DELAY_FLOOR)

    def solve(*searched):
        return _weighted_solve(basis.columns(slews, loads, crossings, *searched), values, weight)

    if basis.joint:
        def costs(points):
            matrices = np.stack([basis.columns(slews, loads, crossings, *point) for point in points])
            return _batch_residuals(matrices, values, weight)
        searched = _joint_search(lambda *point: solve(*point)[1], basis.searched, costs)
    else:
        searched = _search(lambda *point: solve(*point)[1], basis.searched)
    coefficients, residual = solve(*searched)
    if not np.all(np.isfinite(coefficients)):
        raise FitError(f"basis {name} gave coefficients that are not finite")
    return DelayFit(name, tuple(crossings), tuple(float(c) for c in coefficients),
                    tuple(float(s) for s in searched), factor, residual)


def fit_energy(slews, loads, values, floor=ENERGY_FLOOR, form=ENERGY_ADOPTED):
    """Internal energy fit of one output edge, searched parameters first, then weighted least squares."""
    if form not in ENERGY_FORMS:
        raise FitError(f"unknown energy form {form}, known: {', '.join(ENERGY_FORMS)}")
    chosen = ENERGY_FORMS[form]
    slews, loads, values = _samples(slews, loads, values, chosen.size)
    for axis, name in ((slews, "slews"), (loads, "loads")):
        if len(np.unique(axis)) < ENERGY_LEVELS:
            raise FitError(f"energy samples need at least {ENERGY_LEVELS} distinct {name}, "
                           f"got {len(np.unique(axis))}")
    weight = weights(values, floor)

    def solve(*searched, rank=None):
        with np.errstate(divide="ignore", invalid="ignore"):
            matrix = chosen.columns(slews, loads, *searched)
        if not np.all(np.isfinite(matrix)):
            raise FitError(f"energy form {form} is not finite at these samples (a zero load needs c_out)")
        return _weighted_solve(matrix, values, weight, rank)

    searched = _search(lambda *point: solve(*point)[1], chosen.searched)
    coefficients, residual = solve(*searched, rank=len(chosen.terms))
    if not np.all(np.isfinite(coefficients)):
        raise FitError(f"energy form {form} gave coefficients that are not finite")
    return EnergyFit(tuple(float(c) for c in coefficients), residual, form, tuple(float(s) for s in searched))


@dataclass(frozen=True)
class PinEnergyFit:
    """Energy of an input edge that leaves every output still, as a function of its slew."""

    coefficients: tuple  # internal, short_circuit
    tau: float  # seconds
    residual: float

    def __call__(self, slews):
        slews = np.asarray(slews, float)
        internal, short = self.coefficients
        return internal + short * slews * np.log1p(slews / self.tau)

    @property
    def parameters(self):
        return {"internal": self.coefficients[0], "short_circuit": self.coefficients[1], "tau": self.tau}


PIN_READING = {
    "internal": "energy of the capacitance switched inside the cell by the edge",
    "short_circuit": "short-circuit energy of the input stages, s ln(1 + s / tau)",
    "tau": "time constant of the first internal node, against which the ramp is compared",
}
TAU = ("tau", 1e-13, 1e-8)  # seconds
PIN_LEVELS = 3  # least distinct slews in a pin energy fit


def fit_pin_energy(slews, values, floor=ENERGY_FLOOR):
    """internal + short_circuit s ln(1 + s / tau), tau by a one-dimensional search."""
    slews, _, values = _samples(slews, np.zeros_like(np.asarray(slews, float)), values, 3)
    if len(np.unique(slews)) < PIN_LEVELS:
        raise FitError(f"pin energy samples need at least {PIN_LEVELS} distinct slews, got {len(np.unique(slews))}")
    weight = weights(values, floor)

    def solve(tau):
        matrix = np.column_stack([np.ones_like(slews), slews * np.log1p(slews / tau)])
        return _weighted_solve(matrix, values, weight, rank=2)

    (tau,) = _search(lambda tau: solve(tau)[1], (TAU,))
    coefficients, residual = solve(tau)
    return PinEnergyFit(tuple(float(c) for c in coefficients), float(tau), residual)


def _weighted_solve(matrix, values, weight, rank=None):
    # Columns in seconds, farads and their products differ by many decades.
    # Each is scaled to unit size first, because lstsq would otherwise cut a
    # small but real singular value and return a wrong fit without warning.
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    weighted = matrix / scale * weight[:, None]
    solution, _, found, _ = np.linalg.lstsq(weighted, values * weight, rcond=None)
    if rank is not None and found < rank:
        raise FitError(f"samples span rank {found} of {rank}, spread them over both axes")
    residual = weighted @ solution - values * weight
    return solution / scale, float(residual @ residual)


# ONE-DIMENSIONAL SEARCHES

def _search(cost, ranges):
    """Nested one-dimensional searches on a log scale, the last parameter innermost.

    Each search takes the best of a coarse grid and refines it with a bounded
    scalar minimisation between its neighbours.
    """
    if not ranges:
        return ()
    (_, low, high), rest = ranges[0], ranges[1:]

    def profile(logged):
        inner = _search(lambda *point: cost(math.exp(logged), *point), rest)
        return cost(math.exp(logged), *inner), inner

    grid = np.linspace(math.log(low), math.log(high), SEARCH_POINTS)
    costs = [profile(point)[0] for point in grid]
    best = int(np.argmin(costs))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = minimize_scalar(lambda logged: profile(logged)[0], bounds=(left, right), method="bounded",
                            options={"xatol": 1e-4})
    chosen = found.x if found.fun <= costs[best] else grid[best]
    return (math.exp(chosen),) + profile(chosen)[1]


def _batch_residuals(matrices, values, weight):
    """Weighted residual sums of many design matrices at once, from their normal equations.

    Only the coarse grid uses this. The point it picks is refined and solved again by lstsq.
    """
    scale = np.max(np.abs(matrices), axis=1, keepdims=True)
    scale[scale == 0] = 1.0
    weighted = matrices / scale * weight[None, :, None]
    target = values * weight
    normal = np.einsum("npi,npj->nij", weighted, weighted)
    right = np.einsum("npi,p->ni", weighted, target)
    normal += np.eye(normal.shape[1])[None] * 1e-12 * np.trace(normal, axis1=1, axis2=2)[:, None, None]
    solution = np.linalg.solve(normal, right[..., None])[..., 0]
    residual = np.einsum("npi,ni->np", weighted, solution) - target
    found = np.einsum("np,np->n", residual, residual)
    return np.where(np.isfinite(found), found, np.inf)


def _joint_search(cost, ranges, costs=None):
    """Best point of a coarse grid over every parameter on a log scale, refined by Nelder-Mead from there."""
    grids = [np.linspace(math.log(low), math.log(high), JOINT_POINTS) for _, low, high in ranges]
    mesh = np.meshgrid(*grids, indexing="ij")
    points = np.column_stack([axis.ravel() for axis in mesh])
    if costs is None:
        costs = np.array([cost(*np.exp(point)) for point in points])
    else:
        costs = np.concatenate([costs(np.exp(part)) for part in np.array_split(points, max(1, len(points) // 2000))])
    start = points[int(np.argmin(costs))]
    lows = np.array([math.log(low) for _, low, _ in ranges])
    highs = np.array([math.log(high) for _, _, high in ranges])

    def bounded(logged):
        return cost(*np.exp(np.clip(logged, lows, highs)))

    found = minimize(bounded, start, method="Nelder-Mead", options={"xatol": 1e-3, "fatol": 1e-6, "maxiter": 400})
    chosen = found.x if found.fun <= costs.min() else start
    return tuple(float(value) for value in np.exp(np.clip(chosen, lows, highs)))


# INPUT GUARDS

def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name}: not numbers ({error})") from None
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: contains a value that is not finite")
    return array


def _samples(slews, loads, values, parameters):
    slews, loads, values = (_finite(array, name).ravel() for array, name in
                            ((slews, "slews"), (loads, "loads"), (values, "values")))
    if not len(slews) == len(loads) == len(values):
        raise FitError(f"slews, loads and values differ in length ({len(slews)}, {len(loads)}, {len(values)})")
    if len(values) < parameters:
        raise FitError(f"{len(values)} samples cannot fit {parameters} parameters")
    if np.any(slews < 0) or np.any(loads < 0):
        raise FitError("slews and loads must not be negative")
    return slews, loads, values


def _share(value, name):
    if not (isinstance(value, (int, float)) and 0 < value < 1):
        raise FitError(f"{name} must be a share of the swing between 0 and 1, got {value!r}")


# CONSTRAINT FORMS
# A constraint table is a smooth surface in the related pin's transition x and the constrained pin's
# transition y (seconds). Each form is linear in its coefficients; the candidates may bend along either
# axis through the square root or the logarithm of a transition. The form study in `make bench` judges
# them on a full bisected grid and the adopted one is named below.
CONSTRAINT_SLEW_UNIT = 1e-9  # seconds: transitions are scaled to this before the terms are formed
CONSTRAINT_LOG_FLOOR = 1e-12  # seconds, added inside each logarithm


def _u(values):
    return np.asarray(values, float) / CONSTRAINT_SLEW_UNIT


def _log(values):
    return np.log(_u(values) + CONSTRAINT_LOG_FLOOR / CONSTRAINT_SLEW_UNIT)


CONSTRAINT_TERMS = {
    "1": lambda x, y: np.ones_like(_u(x)),
    "x": lambda x, y: _u(x), "y": lambda x, y: _u(y), "xy": lambda x, y: _u(x) * _u(y),
    "rx": lambda x, y: np.sqrt(_u(x)), "ry": lambda x, y: np.sqrt(_u(y)),
    "rxry": lambda x, y: np.sqrt(_u(x) * _u(y)), "rxy": lambda x, y: np.sqrt(_u(x)) * _u(y),
    "xry": lambda x, y: _u(x) * np.sqrt(_u(y)),
    "lx": lambda x, y: _log(x), "ly": lambda x, y: _log(y), "lxly": lambda x, y: _log(x) * _log(y),
    "lxy": lambda x, y: _log(x) * _u(y), "xly": lambda x, y: _u(x) * _log(y),
    "xx": lambda x, y: _u(x) ** 2, "yy": lambda x, y: _u(y) ** 2, "x32": lambda x, y: _u(x) ** 1.5,
}

CONSTRAINT_FORMS = {
    "bilinear": ("1", "x", "y", "xy"),
    "root_clock": ("1", "rx", "y", "rxy"),
    "log_clock": ("1", "lx", "y", "lxy"),
    "root_both": ("1", "rx", "ry", "rxry"),
    "log_both": ("1", "lx", "ly", "lxly"),
    "root_quadratic_clock": ("1", "rx", "x", "y", "rxy", "xy"),
    "root_quadratic_both": ("1", "rx", "x", "ry", "y", "rxry"),
    "root_biquadratic": ("1", "rx", "x", "ry", "y", "rxry", "xry", "rxy", "xy"),
    "quadratic": ("1", "x", "y", "xy", "xx", "yy"),
}
# A separable form takes the constraint as a value at each grid level of either transition plus a smooth
# coupling, because a data path delay less a clock path delay is close to a sum of two one-axis curves whose
# bends fall between the kit's levels. It is evaluated at grid levels only.
SEPARABLE_FORMS = {
    "levels": (),
    "levels_coupled_1": ("xy",),
    "levels_coupled_2": ("xry", "rxy"),
    "levels_coupled_3": ("xy", "xry", "rxy"),
    "levels_coupled_4": ("xy", "rxry", "xry", "rxy"),
}
CONSTRAINT_ADOPTED = "levels_coupled_4"  # by the form study, see doc/method.md
CONSTRAINT_PREDICTOR = "root_quadratic_both"  # only centres the first bracket of a point

# Pulse-width forms on the kit's three transitions, kept for the study: none met 3 ps, so pulse widths are
# bisected at every point of a dense index instead.
PULSE_FORMS = {
    "linear": ("1", "x"),
    "root": ("1", "rx", "x"),
    "log": ("1", "lx", "x"),
    "quadratic": ("1", "x", "xx"),
    "power": ("1", "x", "x32"),
}


@dataclass
class ConstraintFit:
    form: str
    terms: tuple
    coefficients: np.ndarray

    def __call__(self, related, constrained=None):
        related = np.asarray(related, float)
        constrained = related if constrained is None else np.asarray(constrained, float)
        columns = [CONSTRAINT_TERMS[term](related, constrained) for term in self.terms]
        return sum(coefficient * column for coefficient, column in zip(self.coefficients, columns))

    @property
    def parameters(self):
        return {term: float(value) for term, value in zip(self.terms, self.coefficients)}


@dataclass
class SeparableFit:
    form: str
    levels: tuple  # (related levels, constrained levels), seconds
    terms: tuple
    coefficients: np.ndarray  # constant, related levels 1.., constrained levels 1.., coupling terms

    def _index(self, values, axis):
        values = np.asarray(values, float)
        levels = np.asarray(self.levels[axis])
        index = np.abs(values[..., None] - levels).argmin(axis=-1)
        if not np.allclose(levels[index], values, rtol=1e-6, atol=0):
            raise FitError(f"form {self.form} is known at the grid levels only")
        return index

    def __call__(self, related, constrained):
        related, constrained = np.asarray(related, float), np.asarray(constrained, float)
        i, j = self._index(related, 0), self._index(constrained, 1)
        count_i, count_j = len(self.levels[0]), len(self.levels[1])
        main_i = np.concatenate(([0.0], self.coefficients[1:count_i]))
        main_j = np.concatenate(([0.0], self.coefficients[count_i:count_i + count_j - 1]))
        coupling = self.coefficients[count_i + count_j - 1:]
        value = self.coefficients[0] + main_i[i] + main_j[j]
        for coefficient, term in zip(coupling, self.terms):
            value = value + coefficient * CONSTRAINT_TERMS[term](related, constrained)
        return value

    @property
    def parameters(self):
        names = (["constant"] + [f"related_{number}" for number in range(1, len(self.levels[0]))]
                 + [f"constrained_{number}" for number in range(1, len(self.levels[1]))] + list(self.terms))
        return {name: float(value) for name, value in zip(names, self.coefficients)}


def _fit_separable(related, constrained, values, form, levels):
    if levels is None:
        raise FitError(f"form {form} needs the grid levels of both transitions")
    terms = SEPARABLE_FORMS[form]
    shell = SeparableFit(form, tuple(tuple(float(v) for v in axis) for axis in levels), terms, np.zeros(1))
    i, j = shell._index(related, 0), shell._index(constrained, 1)
    count_i, count_j = len(levels[0]), len(levels[1])
    columns = [np.ones_like(related)]
    columns += [(i == number).astype(float) for number in range(1, count_i)]
    columns += [(j == number).astype(float) for number in range(1, count_j)]
    columns += [CONSTRAINT_TERMS[term](related, constrained) for term in terms]
    matrix = np.column_stack(columns)
    if len(set(zip(i.tolist(), j.tolist()))) < matrix.shape[1]:
        raise FitError(f"form {form} has {matrix.shape[1]} terms and fewer distinct points")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"form {form} is not determined by these points (rank {rank} of {matrix.shape[1]}): "
                       "every level of both transitions needs a point")
    shell.coefficients = coefficients
    return shell


def fit_constraint(related, constrained, values, form, forms=None, levels=None):
    """Least squares of a constraint form through bisected points; fewer distinct points than terms is an error.

    constrained is None for a one-axis (pulse width) table.
    """
    if constrained is not None and form in SEPARABLE_FORMS and forms is None:
        related = _finite(related, "related transitions").ravel()
        constrained = _finite(constrained, "constrained transitions").ravel()
        values = _finite(values, "constraint values").ravel()
        if not (related.size == constrained.size == values.size):
            raise FitError("constraint points and values differ in number")
        return _fit_separable(related, constrained, values, form, levels)
    forms = forms or (PULSE_FORMS if constrained is None else CONSTRAINT_FORMS)
    if form not in forms:
        raise FitError(f"unknown constraint form {form!r}")
    terms = forms[form]
    related = _finite(related, "related transitions").ravel()
    values = _finite(values, "constraint values").ravel()
    other = related if constrained is None else _finite(constrained, "constrained transitions").ravel()
    if not (related.size == other.size == values.size):
        raise FitError("constraint points and values differ in number")
    if np.any(related <= 0) or np.any(other <= 0):
        raise FitError("constraint transitions must be positive")
    distinct = len(set(zip(related.tolist(), other.tolist())))
    if distinct < len(terms):
        raise FitError(f"form {form} has {len(terms)} terms and only {distinct} distinct points")
    matrix = np.column_stack([CONSTRAINT_TERMS[term](related, other) for term in terms])
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise FitError(f"form {form} is not determined by these points (rank {rank} of {len(terms)})")
    return ConstraintFit(form, terms, coefficients)
