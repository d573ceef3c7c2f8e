import math

import numpy as np
import pytest

from shelfchar import fit, plan

SLEWS, LOADS = plan.delay_grid(
    [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9],
    [0.5e-15, 1.6768e-15, 5.6236e-15, 18.8597e-15, 63.2492e-15, 212.118e-15, 711.374e-15],
)
DELAY = {"intrinsic": 6.0e-12, "load": 700.0, "ramp": 0.3, "slow": 0.35, "c_ramp": 5e-15, "ratio": 2500.0}
TRANSITION = {"intrinsic": 3.0e-12, "load": 1600.0, "ramp": 0.03, "slow": 1.2, "c_ramp": 3e-15, "ratio": 4000.0}


def points(pairs):
    return np.array([SLEWS[i] for i, _ in pairs]), np.array([LOADS[j] for _, j in pairs])


def made(basis, crossings, truth, slews, loads):
    searched = [truth[name] for name, _, _ in fit.BASES[basis].searched]
    coefficients = [truth[name] for name in fit.BASES[basis].terms]
    return fit.BASES[basis].columns(slews, loads, crossings, *searched) @ np.array(coefficients)


def every_point():
    return points([(i, j) for i in range(13) for j in range(13)])


# SYNTHETIC RECOVERY

def test_delay_fit_recovers_its_basis():
    slews, loads = points(plan.base_fit_points(13, 13))
    model = fit.fit_delay(slews, loads, made("ramp", (0.5,), DELAY, slews, loads))
    assert model.r_eq == pytest.approx(700.0 / math.log(2.0), rel=1e-3)
    assert model.c_int == pytest.approx(6.0e-12 / 700.0, rel=1e-3)
    assert model.parameters["c_ramp"] == pytest.approx(5e-15, rel=1e-2)
    assert model.parameters["ratio"] == pytest.approx(2500.0, rel=1e-2)
    every_slew, every_load = every_point()
    truth = made("ramp", (0.5,), DELAY, every_slew, every_load)
    assert np.max(fit.error_ratio(model(every_slew, every_load), truth)) < 0.01


def test_transition_fit_recovers_its_basis():
    slews, loads = points(plan.base_fit_points(13, 13))
    model = fit.fit_transition(slews, loads, made("ramp", (0.2, 0.8), TRANSITION, slews, loads), derate=0.75)
    assert model.r_eq == pytest.approx(1600.0 * 0.75 / math.log(4.0), rel=1e-3)
    assert model.c_int == pytest.approx(3.0e-12 / 1600.0, rel=1e-3)
    every_slew, every_load = every_point()
    truth = made("ramp", (0.2, 0.8), TRANSITION, every_slew, every_load)
    assert np.max(fit.error_ratio(model(every_slew, every_load), truth)) < 0.01


def test_sqrt_basis_recovers_c_int():
    truth = {"load": 900.0, "ramp": -0.1, "sqrt": 2e-5, "c_ramp": 8e-15}
    slews, loads = points(plan.base_fit_points(13, 13))
    model = fit.fit_delay(slews, loads, made("sqrt", (0.5,), truth, slews, loads), basis="sqrt")
    assert model.c_int == pytest.approx(8e-15, rel=1e-2)
    assert model.r_eq == pytest.approx(900.0 / math.log(2.0), rel=1e-3)


def test_fit_is_vectorised():
    slews, loads = points(plan.base_fit_points(13, 13))
    model = fit.fit_delay(slews, loads, made("ramp", (0.5,), DELAY, slews, loads))
    table = model(np.array(SLEWS)[:, None], np.array(LOADS)[None, :])
    assert table.shape == (13, 13)
    assert table[12, 0] == pytest.approx(float(model(SLEWS[12], LOADS[0])))


def test_step_basis_fails_on_ramp_data():
    # without the slope terms the check points must miss the bound
    slews, loads = points(plan.fit_points(13, 13))
    model = fit.fit_delay(slews, loads, made("ramp", (0.5,), DELAY, slews, loads), basis="step")
    check_slews, check_loads = points(plan.check_points(13, 13))
    truth = made("ramp", (0.5,), DELAY, check_slews, check_loads)
    assert fit.worst(fit.error_ratio(model(check_slews, check_loads), truth))[1] > 1.0


def test_every_basis_names_a_reading_for_every_parameter():
    assert fit.ADOPTED in fit.BASES
    for basis in fit.BASES.values():
        names = basis.terms + tuple(name for name, _, _ in basis.searched)
        assert set(basis.reading) == set(names)


# REFUSED INPUT

@pytest.mark.parametrize("basis, size", [("ramp", 6), ("staged", 9)])
def test_too_few_samples(basis, size):
    slews, loads = points(plan.base_fit_points(13, 13)[:size - 1])
    with pytest.raises(fit.FitError, match=f"cannot fit {size}"):
        fit.fit_delay(slews, loads, made("ramp", (0.5,), DELAY, slews, loads), basis=basis)
    enough_slews, enough_loads = points(plan.base_fit_points(13, 13)[:size])
    fit.fit_delay(enough_slews, enough_loads, made("ramp", (0.5,), DELAY, enough_slews, enough_loads), basis=basis)


# STAGED BASIS

STAGED = {**DELAY, "internal": 0.3, "share": 0.05, "s_internal": 80e-12}


def test_staged_basis_recovers_a_gate_node_ramp():
    slews, loads = points(plan.fit_points(13, 13))
    model = fit.fit_delay(slews, loads, made("staged", (0.5,), STAGED, slews, loads))
    every_slew, every_load = every_point()
    truth = made("staged", (0.5,), STAGED, every_slew, every_load)
    assert np.max(fit.error_ratio(model(every_slew, every_load), truth)) < 0.05
    # the load slope reads at heavy loads, where the gate node's ramp no longer shows
    assert model.r_eq == pytest.approx(700.0 / math.log(2.0), rel=1e-2)


def test_ramp_basis_misses_what_the_staged_one_fits():
    slews, loads = points(plan.fit_points(13, 13))
    values = made("staged", (0.5,), STAGED, slews, loads)
    check_slews, check_loads = every_point()
    truth = made("staged", (0.5,), STAGED, check_slews, check_loads)
    ramp = fit.fit_delay(slews, loads, values, basis="ramp")
    staged = fit.fit_delay(slews, loads, values, basis="staged")
    assert np.max(fit.error_ratio(staged(check_slews, check_loads), truth)) < \
        np.max(fit.error_ratio(ramp(check_slews, check_loads), truth))


def test_joint_search_is_repeatable():
    slews, loads = points(plan.fit_points(13, 13))
    values = made("staged", (0.5,), STAGED, slews, loads)
    first = fit.fit_delay(slews, loads, values)
    second = fit.fit_delay(slews, loads, values)
    assert first.searched == second.searched and first.coefficients == second.coefficients


def test_batch_residuals_agree_with_lstsq():
    slews, loads = points(plan.fit_points(13, 13))
    values = made("staged", (0.5,), STAGED, slews, loads) * (1 + 0.01 * np.sin(np.arange(len(slews))))
    weight = fit.weights(values, fit.DELAY_FLOOR)
    basis = fit.BASES["staged"]
    grid = [(3e-15, 1000.0, 50e-12), (5e-15, 2500.0, 80e-12)]
    batch = fit._batch_residuals(np.stack([basis.columns(slews, loads, (0.5,), *point) for point in grid]),
                                 values, weight)
    single = [fit._weighted_solve(basis.columns(slews, loads, (0.5,), *point), values, weight)[1] for point in grid]
    assert batch == pytest.approx(single, rel=1e-4, abs=1e-12)


# PIN ENERGY

def test_pin_energy_fit_recovers_its_form():
    slews = np.array(SLEWS[::2])
    truth = 4e-15 + 6e-6 * slews * np.log1p(slews / 2e-10)
    model = fit.fit_pin_energy(slews[[0, 2, 3, 6]], truth[[0, 2, 3, 6]])
    assert model(slews) == pytest.approx(truth, rel=1e-3, abs=1e-18)
    assert model.parameters["tau"] == pytest.approx(2e-10, rel=1e-2)


@pytest.mark.parametrize("slews, values", [
    ([1e-11, 1e-11, 2e-11], [1e-15, 1e-15, 2e-15]),
    ([1e-11, 2e-11], [1e-15, 2e-15]),
    ([1e-11, 2e-11, 3e-11], [1e-15, float("nan"), 2e-15]),
])
def test_pin_energy_refuses_too_little_or_garbled_input(slews, values):
    with pytest.raises(fit.FitError):
        fit.fit_pin_energy(slews, values)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "slow"])
def test_non_finite_values(bad):
    slews, loads = points(plan.base_fit_points(13, 13))
    values = list(made("ramp", (0.5,), DELAY, slews, loads))
    values[3] = bad
    with pytest.raises(fit.FitError):
        fit.fit_delay(slews, loads, values)
    with pytest.raises(fit.FitError):
        fit.fit_energy(slews, loads, values)


def test_mismatched_and_negative_samples():
    slews, loads = points(plan.base_fit_points(13, 13))
    values = made("ramp", (0.5,), DELAY, slews, loads)
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.fit_delay(slews[:-1], loads, values)
    with pytest.raises(fit.FitError, match="negative"):
        fit.fit_delay(-slews, loads, values)
    with pytest.raises(fit.FitError, match="unknown basis"):
        fit.fit_delay(slews, loads, values, basis="nobasis")
    with pytest.raises(fit.FitError, match="share"):
        fit.fit_transition(slews, loads, values, lower=20, upper=80)
    with pytest.raises(fit.FitError, match="rise"):
        fit.fit_transition(slews, loads, values, lower=0.8, upper=0.2)


# ERROR MEASURE

@pytest.mark.parametrize("predicted, passes", [(104.9e-12, True), (105.1e-12, False)])
def test_relative_bound(predicted, passes):
    ratio = fit.error_ratio([predicted], [100e-12])[0]
    assert (ratio <= 1.0) == passes


@pytest.mark.parametrize("predicted, passes", [(11.9e-12, True), (12.1e-12, False), (8.1e-12, True), (7.9e-12, False)])
def test_absolute_floor(predicted, passes):
    ratio = fit.error_ratio([predicted], [10e-12])[0]
    assert (ratio <= 1.0) == passes


def test_worst_in_both_orders():
    assert fit.worst([0.5, 1.2]) == (1, 1.2)
    assert fit.worst([1.2, 0.5]) == (0, 1.2)


@pytest.mark.parametrize("predicted, measured", [
    ([1e-12, float("nan")], [1e-12, 1e-12]),
    ([1e-12], [1e-12, 2e-12]),
    (["late"], [1e-12]),
])
def test_error_ratio_refuses_garbled_input(predicted, measured):
    with pytest.raises(fit.FitError):
        fit.error_ratio(predicted, measured)


def test_worst_refuses_nothing_to_judge():
    with pytest.raises(fit.FitError):
        fit.worst([])


# ENERGY

ENERGY = {"internal": 40e-15, "coupling": 9e-15, "short_circuit": 2e-6, "r_out": 900.0, "c_out": 3e-15}
KIT_SLEWS, KIT_LOADS = np.array(SLEWS[::2]), np.array(LOADS[::2])


def kit_points(pairs):
    return KIT_SLEWS[[i for i, _ in pairs]], KIT_LOADS[[j for _, j in pairs]]


def energy_made(form, truth, slews, loads):
    chosen = fit.ENERGY_FORMS[form]
    searched = [truth[name] for name, _, _ in chosen.searched]
    return chosen.columns(slews, loads, *searched) @ np.array([truth[name] for name in chosen.terms])


def test_energy_fit_recovers_its_form():
    slews, loads = kit_points(plan.energy_fit_points(7, 7))
    model = fit.fit_energy(slews, loads, energy_made("crossover_log", ENERGY, slews, loads))
    assert model.form == fit.ENERGY_ADOPTED == "crossover_log"
    for name, value in ENERGY.items():
        assert model.parameters[name] == pytest.approx(value, rel=1e-2), name
    every_slew, every_load = kit_points([(i, j) for i in range(7) for j in range(7)])
    truth = energy_made("crossover_log", ENERGY, every_slew, every_load)
    assert np.max(np.abs(model(every_slew, every_load) - truth)) < 0.01e-15


def test_energy_fit_recovers_a_falling_edge():
    falling = {**ENERGY, "internal": -24e-15, "coupling": 11e-15, "r_out": 1800.0}
    slews, loads = kit_points(plan.energy_fit_points(7, 7))
    model = fit.fit_energy(slews, loads, energy_made("crossover_log", falling, slews, loads))
    assert model.parameters["r_out"] == pytest.approx(1800.0, rel=1e-2)
    assert model.parameters["internal"] == pytest.approx(-24e-15, rel=1e-2)


def test_energy_fit_is_vectorised():
    slews, loads = kit_points(plan.energy_fit_points(7, 7))
    model = fit.fit_energy(slews, loads, energy_made("crossover_log", ENERGY, slews, loads))
    table = model(KIT_SLEWS[:, None], KIT_LOADS[None, :])
    assert table.shape == (7, 7)
    assert table[5, 1] == pytest.approx(float(model(KIT_SLEWS[5], KIT_LOADS[1])))
    assert np.isfinite(float(model(0.0, 0.0)))


def test_energy_fit_recovers_bilinear():
    slews, loads = kit_points(plan.energy_fit_points(7, 7))
    truth = (4.2e-14, 7e-6, 9e-3, -1.3e7)
    values = truth[0] + truth[1] * slews + truth[2] * loads + truth[3] * slews * loads
    model = fit.fit_energy(slews, loads, values, form="bilinear")
    for found, expected in zip(model.coefficients, truth):
        assert found == pytest.approx(expected, rel=1e-6)
    assert model.parameters == dict(zip(("e0", "e_s", "e_c", "e_sc"), model.coefficients))


def test_every_energy_form_names_a_reading_for_every_parameter():
    assert fit.ENERGY_ADOPTED in fit.ENERGY_FORMS and "bilinear" in fit.ENERGY_FORMS
    for form in fit.ENERGY_FORMS.values():
        names = form.terms + tuple(name for name, _, _ in form.searched)
        assert set(form.reading) == set(names)


def test_energy_fit_too_few_samples():
    pairs = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
    slews, loads = kit_points(pairs[:4])
    with pytest.raises(fit.FitError, match="cannot fit 5"):
        fit.fit_energy(slews, loads, energy_made("crossover_log", ENERGY, slews, loads))
    five_slews, five_loads = kit_points(pairs)
    fit.fit_energy(five_slews, five_loads, energy_made("crossover_log", ENERGY, five_slews, five_loads))


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_energy_fit_needs_three_levels_on_each_axis(axis):
    lattice = [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)]
    two = [(i, j) for i, j in lattice if (i if axis == "slews" else j) != 3]
    slews, loads = kit_points(two)
    with pytest.raises(fit.FitError, match=f"3 distinct {axis}"):
        fit.fit_energy(slews, loads, energy_made("crossover_log", ENERGY, slews, loads))
    three_slews, three_loads = kit_points(lattice)
    fit.fit_energy(three_slews, three_loads, energy_made("crossover_log", ENERGY, three_slews, three_loads))


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "high"])
def test_energy_fit_refuses_non_finite_input(bad):
    slews, loads = kit_points(plan.energy_fit_points(7, 7))
    values = list(energy_made("crossover_log", ENERGY, slews, loads))
    for arrays in ((slews, loads, values[:3] + [bad] + values[4:]),
                   (np.array(list(slews[:3]) + [bad] + list(slews[4:]), dtype=object), loads, values),
                   (slews, np.array(list(loads[:3]) + [bad] + list(loads[4:]), dtype=object), values)):
        with pytest.raises(fit.FitError):
            fit.fit_energy(*arrays)


def test_energy_fit_refuses_unknown_form_and_bare_zero_load():
    slews, loads = kit_points(plan.energy_fit_points(7, 7))
    values = energy_made("crossover_log", ENERGY, slews, loads)
    with pytest.raises(fit.FitError, match="unknown energy form"):
        fit.fit_energy(slews, loads, values, form="nobasis")
    zero_loads = np.where(loads == loads.min(), 0.0, loads)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_energy(np.where(slews == slews.min(), 0.0, slews), zero_loads, values, form="crossover_bare")
    fit.fit_energy(slews, zero_loads, values)


# LIBERTY TABLES

def header(output=50.0, lower=20.0, upper=80.0, derate=0.75):
    from types import SimpleNamespace
    fields = {"slew_derate": derate}
    for edge in ("rise", "fall"):
        fields[f"output_threshold_pct_{edge}"] = output
        fields[f"slew_lower_threshold_pct_{edge}"] = lower
        fields[f"slew_upper_threshold_pct_{edge}"] = upper
    return SimpleNamespace(**fields)


def test_table_fit_reads_header_thresholds():
    slews, loads = points(plan.base_fit_points(13, 13))
    delay = made("ramp", (0.5,), DELAY, slews, loads)
    assert fit.fit_table("cell_fall", slews, loads, delay, header()).crossings == (0.5,)
    assert fit.fit_table("cell_fall", slews, loads, delay, header(output=40.0)).crossings == pytest.approx((0.6,))
    assert fit.fit_table("cell_rise", slews, loads, delay, header(output=40.0)).crossings == pytest.approx((0.4,))
    transition = made("ramp", (0.2, 0.8), TRANSITION, slews, loads)
    falling = fit.fit_table("fall_transition", slews, loads, transition, header(lower=30.0, upper=70.0))
    assert falling.crossings == pytest.approx((0.3, 0.7))
    rising = fit.fit_table("rise_transition", slews, loads, transition, header())
    assert rising.r_eq == pytest.approx(1600.0 * 0.75 / math.log(4.0), rel=1e-3)


def test_table_fit_refuses_unknown_table():
    slews, loads = points(plan.base_fit_points(13, 13))
    with pytest.raises(fit.FitError, match="unknown table"):
        fit.fit_table("rise_power", slews, loads, made("ramp", (0.5,), DELAY, slews, loads), header())


# STUDY SELECTION

def selection(passing, worst=1.0):
    from shelfchar import study
    return {(design, name, library, table): {"worst": worst if name in passing else worst + 0.001}
            for design in ("base", "adopted") for name in fit.BASES
            for library in study.LIBRARIES for table in fit.TABLES}


@pytest.mark.parametrize("passing, chosen", [
    ((), None),
    (("ramp",), "ramp"),
    (("ramp", "sqrt"), "sqrt"),
    (("sqrt", "ramp"), "sqrt"),
])
def test_smallest_passing_basis(passing, chosen):
    from shelfchar import study
    assert study.smallest_passing(selection(passing), "adopted") == chosen


def study_table(bumped=None):
    """A 13 by 13 cell_rise table of a one-stage cell, with one sample raised by 10%."""
    from shelfchar import kit
    slews = np.geomspace(10e-12, 1.5e-9, 13)
    loads = np.geomspace(0.5e-15, 100e-15, 13)
    values = 20e-12 + 5e3 * loads[None, :] + 0.3 * slews[:, None]
    if bumped is not None:
        values[bumped] *= 1.1
    return {"slews": slews, "loads": loads, "tables": {"cell_rise": values},
            "header": kit.read_header("hd", "tt_025C_1v80")}


def test_study_judges_the_written_table_with_its_lattice_residuals():
    from shelfchar import study
    lattice = plan.fit_points(13, 13, 7)
    bumped = (4, 6)
    assert bumped in lattice
    data = study_table(bumped)
    plain = study.judge(data, "cell_rise", fit.ADOPTED, lattice)
    written = study.judge(data, "cell_rise", fit.ADOPTED, lattice, written=True)
    assert isinstance(written["model"], fit.LatticeFit) and isinstance(plain["model"], fit.DelayFit)
    slew, load = data["slews"][bumped[0]], data["loads"][bumped[1]]
    assert float(written["model"](slew, load)) == pytest.approx(data["tables"]["cell_rise"][bumped], rel=1e-9)
    assert float(plain["model"](slew, load)) != pytest.approx(data["tables"]["cell_rise"][bumped], rel=1e-3)
    # the written table is filled from the basis judged, not always from the adopted one
    assert study.judge(data, "cell_rise", "ramp", lattice, written=True)["model"].basis == "ramp"
    # the 5 by 5 design leaves out two check points, so it is no lattice and its table is the basis fit
    small = study.judge(data, "cell_rise", fit.ADOPTED, plan.fit_points(13, 13, 5), written=True)
    assert isinstance(small["model"], fit.DelayFit)


def energy_selection(passing, worst=2e-15):
    from shelfchar import study
    return {(form, library, table): {"unseen": worst if form in passing else worst * 1.001}
            for form in fit.ENERGY_FORMS for library in study.LIBRARIES for table in study.ENERGIES}


@pytest.mark.parametrize("passing, chosen", [
    ((), None),
    (("crossover_log",), "crossover_log"),
    (("crossover_log", "bilinear"), "bilinear"),
    (("bilinear", "crossover_log"), "bilinear"),
    (("crossover_rational", "crossover_log"), "crossover_rational"),
])
def test_smallest_passing_energy_form(passing, chosen):
    from shelfchar import study
    assert study.smallest_passing_energy(energy_selection(passing)) == chosen


def test_one_energy_table_just_past_the_bound_fails_the_form():
    from shelfchar import study
    results = energy_selection(("crossover_log",))
    assert study.smallest_passing_energy(results) == "crossover_log"
    results["crossover_log", "hd", "fall_energy"]["unseen"] = 2.002e-15
    assert study.smallest_passing_energy(results) is None


def test_one_table_just_past_the_bound_fails_the_basis():
    from shelfchar import study
    results = selection(("ramp",))
    results["adopted", "ramp", "hd", "fall_transition"]["worst"] = 1.001
    assert study.smallest_passing(results, "adopted") is None


# LATTICE RESIDUALS
class _Linear:
    """A stand-in basis fit, linear in slew and load, with its own step readings."""

    basis = "staged"
    r_eq, c_int, parameters = 1000.0, 1e-15, {"r_eq": 1000.0}

    def __call__(self, slews, loads):
        return 1e-11 + 0.1 * np.asarray(slews, float) + 1e3 * np.asarray(loads, float)

    def step(self, loads):
        return self(np.zeros_like(np.asarray(loads, float)), loads)


LATTICE_SLEWS = (1e-11, 1e-10, 1e-9)
LATTICE_LOADS = (1e-15, 1e-14, 1e-13)
# residuals in ps, every corner of every cell different
LATTICE_RESIDUALS = ((1.0, -2.0, 3.5), (0.5, 4.0, -1.5), (-3.0, 2.5, 6.0))


def _lattice():
    slews, loads = np.meshgrid(np.array(LATTICE_SLEWS), np.array(LATTICE_LOADS), indexing="ij")
    base = _Linear()
    values = base(slews, loads) + np.array(LATTICE_RESIDUALS) * 1e-12
    return base, slews.ravel(), loads.ravel(), values.ravel()


def test_lattice_fit_takes_each_sample():
    base, slews, loads, values = _lattice()
    found = fit.on_lattice(base, slews, loads, values)
    assert np.allclose(found(slews, loads), values, rtol=0, atol=1e-18)


@pytest.mark.parametrize("slew, load", [(10 ** -10.5, 10 ** -14.25), (10 ** -9.3, 10 ** -13.6), (1e-10, 10 ** -13.5),
                                        (10 ** -9.5, 1e-14)])
def test_lattice_fit_reads_residuals_bilinearly_in_the_logarithms(slew, load):
    """Off the lattice in both axes, in the last interval of each, and on a level of one axis only."""
    base, slews, loads, values = _lattice()
    found = fit.on_lattice(base, slews, loads, values)
    x, y = math.log10(slew) + 11, math.log10(load) + 15  # lattice level numbers
    row, column = min(int(x), 1), min(int(y), 1)
    across, down = x - row, y - column
    r = np.array(LATTICE_RESIDUALS)
    expected = ((1 - across) * (1 - down) * r[row, column] + across * (1 - down) * r[row + 1, column]
                + (1 - across) * down * r[row, column + 1] + across * down * r[row + 1, column + 1]) * 1e-12
    assert found(np.array([slew]), np.array([load]))[0] == pytest.approx(base(slew, load) + expected, abs=1e-18)


def test_lattice_fit_holds_the_edge_residual_outside():
    base, slews, loads, values = _lattice()
    found = fit.on_lattice(base, slews, loads, values)
    assert found(np.array([1e-8]), np.array([1e-12]))[0] == pytest.approx(base(1e-8, 1e-12) + 6e-12, abs=1e-18)
    assert found(np.array([1e-12]), np.array([1e-16]))[0] == pytest.approx(base(1e-12, 1e-16) + 1e-12, abs=1e-18)


def test_lattice_fit_keeps_the_basis_readings():
    base, slews, loads, values = _lattice()
    found = fit.on_lattice(base, slews, loads, values)
    assert (found.r_eq, found.c_int, found.parameters, found.basis) == (base.r_eq, base.c_int, base.parameters,
                                                                       "staged")
    assert np.allclose(found.step(np.array([0.0, 1e-15])), base.step(np.array([0.0, 1e-15])))


@pytest.mark.parametrize("cut", ["hole", "twice", "nan", "one_level", "length"])
def test_samples_that_fill_no_lattice_fail(cut):
    base, slews, loads, values = _lattice()
    if cut == "hole":
        slews, loads, values = slews[1:], loads[1:], values[1:]
    elif cut == "twice":
        slews, loads = np.append(slews[:-1], slews[0]), np.append(loads[:-1], loads[0])
    elif cut == "nan":
        values = np.where(np.arange(len(values)) == 4, np.nan, values)
    elif cut == "one_level":
        slews, loads, values = slews[:3], loads[:3], values[:3]
    else:
        values = values[:-1]
    assert cut in ("nan", "length") or not fit.is_lattice(list(slews), list(loads))
    with pytest.raises(fit.FitError):
        fit.on_lattice(base, slews, loads, values)
