import math

import pytest

from shelfchar import plan

KIT_SLEWS = [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9]
KIT_LOADS = [0.5e-15, 1.7851e-15, 6.3732e-15, 22.754e-15, 81.236e-15, 290.03e-15, 1035.47e-15]


# GRID

def test_grid_inserts_geometric_midpoints():
    slews, loads = plan.delay_grid(KIT_SLEWS, KIT_LOADS)
    assert len(slews) == len(loads) == 13
    assert slews[::2] == KIT_SLEWS
    assert loads[::2] == KIT_LOADS
    assert slews[1] == pytest.approx(math.sqrt(KIT_SLEWS[0] * KIT_SLEWS[1]))
    assert loads[11] == pytest.approx(math.sqrt(KIT_LOADS[5] * KIT_LOADS[6]))


@pytest.mark.parametrize("index", [
    [1e-11],
    [1e-11, 1e-11, 2e-11],
    [2e-11, 1e-11],
    [0.0, 1e-11],
    [1e-11, float("nan")],
    ["fast", 1e-11],
    None,
])
def test_grid_refuses_bad_index(index):
    with pytest.raises(plan.PlanError):
        plan.delay_grid(index, KIT_LOADS)


# DELAY DESIGN

def test_design_on_default_grid():
    fits, checks = plan.fit_points(13, 13), plan.check_points(13, 13)
    base = plan.base_fit_points(13, 13)
    assert len(base) == 12 and len(fits) == 23 and len(checks) == 6
    assert set(base) <= set(fits)
    assert {(0, 0), (0, 12), (12, 0), (12, 12)} <= set(base)
    assert {(0, 6), (6, 0), (12, 6), (6, 12), (6, 6)} <= set(base)


@pytest.mark.parametrize("size", [(9, 9), (13, 13), (13, 9), (9, 15)])
def test_design_is_disjoint_and_inside(size):
    n_slews, n_loads = size
    fits, checks = plan.fit_points(n_slews, n_loads), plan.check_points(n_slews, n_loads)
    assert not set(fits) & set(checks)
    assert len(set(fits)) == len(fits) and len(set(checks)) == len(checks)
    for i, j in fits + checks:
        assert 0 <= i < n_slews and 0 <= j < n_loads


def test_checks_reach_last_interval_and_inserted_points():
    checks = plan.check_points(13, 13)
    assert any(i == 11 for i, _ in checks)
    assert any(j == 11 for _, j in checks)
    assert sum(1 for i, j in checks if i % 2 and j % 2) >= 3


def test_design_is_fixed():
    assert plan.fit_points(13, 13) == plan.fit_points(13, 13)
    assert plan.check_points(13, 13) == plan.check_points(13, 13)


@pytest.mark.parametrize("size", [(8, 13), (13, 8), (2, 2)])
def test_design_refuses_small_grid(size):
    with pytest.raises(plan.PlanError):
        plan.fit_points(*size)
    with pytest.raises(plan.PlanError):
        plan.check_points(*size)


# ENERGY DESIGN

def test_energy_design():
    fits, checks = plan.energy_fit_points(7, 7), plan.energy_check_points(7, 7)
    assert not set(fits) & set(checks)
    assert {(0, 0), (0, 6), (6, 0), (6, 6)} <= set(fits)
    for i, j in fits + checks:
        assert 0 <= i < 7 and 0 <= j < 7


def test_energy_fit_points_reuse_delay_runs():
    # kit index k is delay grid index 2 k on the default grid
    assert {(2 * i, 2 * j) for i, j in plan.energy_fit_points(7, 7)} <= set(plan.fit_points(13, 13))


@pytest.mark.parametrize("size", [(4, 7), (7, 4)])
def test_energy_design_refuses_small_grid(size):
    with pytest.raises(plan.PlanError):
        plan.energy_fit_points(*size)
    with pytest.raises(plan.PlanError):
        plan.energy_check_points(*size)


# PULSE WIDTH CHECKS
PULSE_KIT = [10e-12, 500e-12, 1500e-12]


@pytest.mark.parametrize("step", [1.2, 2.0])
def test_pulse_checks_follow_the_index_they_are_given(step):
    index = plan.pulse_index(PULSE_KIT, step)
    middle = index.index(PULSE_KIT[1])
    checks = plan.pulse_check_transitions(index, PULSE_KIT)
    assert checks == pytest.approx([math.sqrt(index[middle - 1] * index[middle]), math.sqrt(index[-2] * index[-1])])
    assert not any(math.isclose(check, point, rel_tol=1e-6) for check in checks for point in index)


@pytest.mark.parametrize("index", [
    [10e-12, 100e-12, 500e-12, 1000e-12],  # ends short of the kit's last transition
    [20e-12, 100e-12, 500e-12, 1500e-12],  # starts past the kit's first
    [10e-12, 100e-12, 450e-12, 1500e-12],  # no kit's second transition
])
def test_pulse_checks_need_every_kit_transition_on_the_index(index):
    with pytest.raises(plan.PlanError, match="is not a point of the pulse index"):
        plan.pulse_check_transitions(index, PULSE_KIT)
