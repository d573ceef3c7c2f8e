import pytest

from shelfchar import characterise, runner, sample

CORNER = "tt_025C_1v80"
FJ = 1e-15


def plan(base, library="hd"):
    return characterise.plan_cell(library, CORNER, base, characterise.read_grid())


def pin_roles(job):
    _, planned = job.build([[{"settle": 1e-10}]] * 2 * len(job.spec.arcs))
    return [role for role, _ in planned if role[0] == "pin"]


def test_each_input_of_a21oi_is_sampled_in_every_state_that_leaves_y_still():
    job = plan("a21oi_2")
    roles = pin_roles(job)
    slews = job.pin_slews()
    for pin, states in (("A1", 3), ("A2", 3), ("B1", 1)):
        assert len([role for role in roles if role[1] == pin]) == states * len(slews)
    # a combinational cell's capacitance comes from its arc samples, so no pin sample is taken for it
    assert all("capacitance" not in purposes for purposes in slews.values())


def test_an_inverter_has_no_pin_samples():
    job = plan("inv_8")
    assert pin_roles(job) == []


def test_a_flip_flop_keeps_its_capacitance_samples():
    job = plan("dfrtp_1", "hdll")
    assert any("capacitance" in purposes for purposes in job.pin_slews().values())


@pytest.fixture(scope="module")
def gate_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("gate")
    job = plan("a21oi_2")
    slews, loads = job.axes["delay"]
    spec, bench, header = job.spec, job.bench, job.header
    samples = [sample.pin_sample(bench, header, spec, "A1", state, slews[0], loads[0], 1e-9)
               for state in spec.pin_states("A1")]
    samples.append(sample.pin_sample(bench, header, spec, "B1", spec.pin_states("B1")[0], slews[0], loads[0], 1e-9))
    return job, runner.run_bench(bench, samples, root / "session", root / "cache"), root


@pytest.mark.spice
def test_a_still_input_draws_energy_on_its_fall_and_returns_it_on_its_rise(gate_runs):
    """Own decks of the review (each instance on supplies of its own, 0.5 ps steps) gave hd A1 at 10 ps -6.25 fJ
    rising and +6.68 fJ falling as the mean over its three states, and B1 -2.49 and +2.49 fJ."""
    _, figures, _ = gate_runs
    for found in figures:
        assert [edge["input"] for edge in found] == ["rise", "fall"]
    a1 = figures[:3]
    rise = sum(found[0]["energy"] for found in a1) / 3
    fall = sum(found[1]["energy"] for found in a1) / 3
    assert rise == pytest.approx(-6.25 * FJ, abs=0.2 * FJ) and fall == pytest.approx(6.68 * FJ, abs=0.2 * FJ)
    b1 = figures[3]
    assert b1[0]["energy"] == pytest.approx(-2.49 * FJ, abs=0.2 * FJ)
    assert b1[1]["energy"] == pytest.approx(2.49 * FJ, abs=0.2 * FJ)


@pytest.mark.spice
def test_an_input_state_that_moves_y_is_refused(gate_runs, tmp_path):
    job, _, _ = gate_runs
    slews, loads = job.axes["delay"]
    # with A2=1 and B1=0, A1 switches Y
    wrong = sample.pin_sample(job.bench, job.header, job.spec, "A1", ((("A2", 1), ("B1", 0)), None), slews[0],
                              loads[0], 1e-9)
    with pytest.raises(runner.RunError, match="does not leave it still"):
        runner.run_bench(job.bench, [wrong], tmp_path / "run", tmp_path / "cache")
