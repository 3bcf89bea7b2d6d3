# Step rule tests

import math
from types import SimpleNamespace

import pytest

from opvar.steps import StepError, mc_rule, nldm_rule, recorded_steps

PS = 1e-12


# Monte Carlo rule
def test_mc_sigma_just_past_limit_fails():
    passed, figures = mc_rule(0.02 * 1.0101, 0.02, 400 * PS, 400 * PS)
    assert not passed
    assert not figures["sigma_over_mean"].passed
    assert figures["sigma_over_mean"].value == pytest.approx(0.0101)
    assert figures["mean_period"].passed


def test_mc_sigma_just_inside_limit_passes():
    passed, figures = mc_rule(0.02 * 0.9901, 0.02, 400 * PS, 400 * PS)
    assert passed
    assert figures["sigma_over_mean"].value == pytest.approx(0.0099)


def test_mc_mean_just_past_limit_fails():
    passed, figures = mc_rule(0.02, 0.02, 400 * PS * 1.0031, 400 * PS)
    assert not passed
    assert not figures["mean_period"].passed
    assert figures["sigma_over_mean"].passed


def test_mc_mean_just_inside_limit_passes_in_both_directions():
    assert mc_rule(0.02, 0.02, 400 * PS * 1.0029, 400 * PS)[0]
    assert mc_rule(0.02, 0.02, 400 * PS * 0.9971, 400 * PS)[0]
    assert not mc_rule(0.02, 0.02, 400 * PS * 0.9969, 400 * PS)[0]


def test_mc_non_finite_input_fails():
    for arguments in ((math.nan, 0.02, 400 * PS, 400 * PS),
                      (0.02, 0.02, 400 * PS, math.nan),
                      (0.02, 0.0, 400 * PS, 400 * PS),
                      (0.02, 0.02, math.inf, 400 * PS)):
        passed, figures = mc_rule(*arguments)
        assert not passed
        assert any(math.isnan(figure.value) for figure in figures.values())


# NLDM rule
def test_nldm_absolute_limit_where_relative_is_smaller():
    # 0.1 % of 50 ps is 0.05 ps, so the 0.1 ps floor applies
    assert not nldm_rule([50.11 * PS], [50.0 * PS])[0]
    assert nldm_rule([50.09 * PS], [50.0 * PS])[0]
    assert not nldm_rule([49.89 * PS], [50.0 * PS])[0]


def test_nldm_relative_limit_where_absolute_is_smaller():
    # 0.1 % of 500 ps is 0.5 ps, larger than the floor
    assert nldm_rule([500.3 * PS], [500.0 * PS])[0]
    assert nldm_rule([500.49 * PS], [500.0 * PS])[0]
    assert not nldm_rule([500.51 * PS], [500.0 * PS])[0]


def test_nldm_negative_delay_uses_its_magnitude():
    assert nldm_rule([-500.49 * PS], [-500.0 * PS])[0]
    assert not nldm_rule([-2.11 * PS], [-2.0 * PS])[0]


def test_nldm_worst_picked_in_both_orders():
    small = 50.0 * PS
    large = 500.0 * PS
    values_half = [small, large]
    # 0.08 ps on 50 ps is 0.8 of its limit, 0.45 ps on 500 ps is 0.9
    values_h = [small + 0.08 * PS, large + 0.45 * PS]
    passed, worst = nldm_rule(values_h, values_half)
    assert passed and worst.name == "1"
    assert worst.ratio == pytest.approx(0.9)
    passed, worst = nldm_rule(values_h[::-1], values_half[::-1])
    assert passed and worst.name == "0"
    assert worst.ratio == pytest.approx(0.9)


def test_nldm_one_failing_point_among_many_fails():
    values_half = {f"load {index}": (100 + 10 * index) * PS for index in range(7)}
    values_h = dict(values_half)
    values_h["load 3"] = values_half["load 3"] + 0.2 * PS
    passed, worst = nldm_rule(values_h, values_half)
    assert not passed
    assert worst.name == "load 3"
    assert worst.change == pytest.approx(0.2 * PS)
    assert worst.limit == pytest.approx(0.13 * PS)


def test_nldm_nan_fails_and_is_worst():
    passed, worst = nldm_rule([100 * PS, math.nan, 200 * PS * 1.01], [100 * PS, 150 * PS, 200 * PS])
    assert not passed
    assert worst.name == "1"
    assert not worst.passed


def test_nldm_empty_or_garbled_input_fails():
    with pytest.raises(StepError):
        nldm_rule([], [])
    with pytest.raises(StepError):
        nldm_rule({}, {})
    with pytest.raises(StepError):
        nldm_rule([1 * PS, 2 * PS], [1 * PS])
    with pytest.raises(StepError):
        nldm_rule({"a": 1 * PS}, {"b": 1 * PS})
    with pytest.raises(StepError):
        nldm_rule({"a": 1 * PS}, [1 * PS])


# Configured steps
def test_recorded_steps_in_seconds():
    kit = SimpleNamespace(name="nokit", steps={"mc_ps": 2.0, "nldm_ps": 0.5})
    assert recorded_steps(kit) == {"mc_ps": pytest.approx(2e-12), "nldm_ps": pytest.approx(0.5e-12)}


@pytest.mark.parametrize("steps", [{}, {"mc_ps": 2.0}, {"nldm_ps": 0.5}])
def test_missing_recorded_step_fails(steps):
    with pytest.raises(StepError, match="run make steps"):
        recorded_steps(SimpleNamespace(name="nokit", steps=steps))


# Method choice

def choice(passed=True, points=1000):
    from opvar.steps import Choice
    return Choice(5.0, passed, points, [])


@pytest.mark.parametrize("gear_points, trap_points, expected", [(1000, 700, "trap"), (700, 1000, "gear"),
                                                                (1000, 1000, "gear")])
def test_method_by_cost_in_both_orders(gear_points, trap_points, expected):
    from opvar.steps import choose_method

    choices = {"gear": (choice(points=gear_points), choice(points=100)),
               "trap": (choice(points=trap_points), choice(points=100))}
    assert choose_method(choices) == expected
    assert choose_method(dict(reversed(list(choices.items())))) == expected


@pytest.mark.parametrize("failing", ["mc", "nldm"])
def test_method_failing_a_rule_loses_despite_its_cost(failing):
    from opvar.steps import choose_method

    cheap = (choice(passed=failing != "mc", points=10), choice(passed=failing != "nldm", points=10))
    dear = (choice(points=1000), choice(points=1000))
    assert choose_method({"trap": cheap, "gear": dear}) == "gear"
    assert choose_method({"gear": cheap, "trap": dear}) == "trap"


def test_no_passing_or_unknown_method_fails():
    from opvar.steps import choose_method

    with pytest.raises(StepError, match="no method passes"):
        choose_method({"gear": (choice(False), choice()), "trap": (choice(), choice(False))})
    with pytest.raises(StepError, match="unknown integration methods euler"):
        choose_method({"euler": (choice(), choice())})
    with pytest.raises(StepError, match="no method"):
        choose_method({})


@pytest.mark.parametrize("record", [{}, {"points": None}, {"points": "1200"}, {"points": 1}, {"points": True},
                                    None])
def test_missing_timepoints_fail(record):
    from opvar.steps import points_of

    assert points_of([{"points": 1200}, {"points": 800}], "set") == 2000
    with pytest.raises(StepError, match="set: a run has no timepoint count"):
        points_of([{"points": 1200}, record], "set")


def test_steps_csv_names_the_method(tmp_path):
    from opvar.steps import write_csv

    path = tmp_path / "steps.csv"
    write_csv(path, "nokit", [("mc", "inv", 1e-3, "trap", 5.0, 2.5, "chosen_step_ps", 5.0, "", True),
                              ("method", "", 1e-3, "trap", "", "", "chosen_method", "trap", "", True)])
    lines = path.read_text().splitlines()
    assert lines[1] == "rule,stage,reltol,method,step_ps,half_step_ps,figure,value,limit,passed"
    assert lines[2:] == ["mc,inv,0.001,trap,5,2.5,chosen_step_ps,5,,yes", "method,,0.001,trap,,,chosen_method,trap,,yes"]


# Error control of the ring kinds

def trial(reltol, *spreads_ps, step=True):
    from opvar.steps import Trial

    return Trial(reltol, step, tuple((f"group {k}", spread * PS) for k, spread in enumerate(spreads_ps)))


@pytest.mark.parametrize("spreads, expected", [
    ((0.049, 0.02), 1e-3),
    ((0.051, 0.02), 1e-4),
    ((0.02, 0.049), 1e-3),
    ((0.02, 0.051), 1e-4),
])
def test_reltol_with_the_lap_figure_just_inside_and_outside(spreads, expected):
    from opvar.steps import choose_reltol

    print(f"reltol 1e-3 laps {spreads} ps, reltol 1e-4 laps 0.009 ps: expect {expected:g}")
    assert choose_reltol([trial(1e-3, *spreads), trial(1e-4, 0.009)]) == expected


def test_reltol_takes_the_loosest_passing_candidate_in_both_orders_of_the_figures():
    from opvar.steps import choose_reltol

    assert choose_reltol([trial(1e-3, 0.051), trial(3e-4, 0.049), trial(1e-4, 0.009)]) == 3e-4
    assert choose_reltol([trial(1e-3, 0.049), trial(3e-4, 0.051), trial(1e-4, 0.009)]) == 1e-3
    assert choose_reltol([trial(1e-3, 0.051), trial(3e-4, 0.051), trial(1e-4, 0.049)]) == 1e-4


def test_reltol_needs_the_step_rule_too():
    from opvar.steps import choose_reltol

    assert choose_reltol([trial(1e-3, 0.01, step=False), trial(1e-4, 0.009)]) == 1e-4
    assert choose_reltol([trial(1e-3, 0.01, step=False), trial(1e-4, 0.009, step=False)]) is None
    assert choose_reltol([trial(1e-3, 0.051), trial(1e-4, 0.052)]) is None


def test_reltol_without_lap_figures_is_not_chosen():
    from opvar.steps import choose_reltol

    assert choose_reltol([trial(1e-3), trial(1e-4, 0.009)]) == 1e-4


@pytest.mark.parametrize("trials", [
    [],
    [trial(1e-4, 0.01), trial(1e-3, 0.01)],
    [trial(1e-3, 0.01), trial(1e-3, 0.01)],
    [trial(0.0, 0.01)],
    [trial(1e-3, math.nan)],
    [trial(1e-3, -0.01)],
])
def test_reltol_choice_fails_on_garbled_trials(trials):
    from opvar.steps import choose_reltol

    with pytest.raises(StepError):
        choose_reltol(trials)


def test_steps_rows_of_an_older_layout_or_a_garbled_file(tmp_path):
    from opvar.steps import read_rows, write_csv

    path = tmp_path / "steps.csv"
    path.write_text("# generated\nrule,method,step_ps,half_step_ps,figure,value,limit,passed\nmc,trap,5,2.5,x,1,,\n")
    assert read_rows(path) == []
    write_csv(path, "nokit", [("ring", "nor", 1e-4, "trap", 5.0, 2.5, "chosen_reltol", 1e-4, "", True)])
    assert read_rows(path) == [("ring", "nor", "0.0001", "trap", "5", "2.5", "chosen_reltol", "0.0001", "", "yes")]
    path.write_text(path.read_text() + "ring,nor,0.0001\n")
    with pytest.raises(StepError, match="line 3 has 3 fields"):
        read_rows(path)
    path.write_text("# generated\nrule,stage\n")
    with pytest.raises(StepError, match="header"):
        read_rows(path)
    assert read_rows(tmp_path / "missing.csv") == []


def test_configured_reltol_must_equal_the_recorded_choice():
    from opvar.steps import config_problems

    kit = SimpleNamespace(name="nokit", stages=[SimpleNamespace(name="inv"), SimpleNamespace(name="nor")],
                          ring_reltol={"inv": 1e-3, "nor": 3e-4})
    row = lambda stage, value, figure="chosen_reltol", passed="yes": (  # noqa: E731
        "ring", stage, value, "trap", "5", "2.5", figure, value, "", passed)
    assert config_problems(kit, [row("inv", "0.001"), row("nor", "0.0003")]) == []
    problems = config_problems(kit, [row("inv", "0.001"), row("nor", "0.0001")])
    assert len(problems) == 1 and "ring_reltol is 0.0003, steps.csv chose 0.0001" in problems[0]
    problems = config_problems(kit, [row("inv", "0.001")])
    assert problems == ["nokit nor: steps.csv records no choice of reltol"]
    problems = config_problems(kit, [row("inv", "0.001"), row("nor", "", "chosen_reltol (no candidate passes)", "no")])
    assert len(problems) == 1 and "no reltol candidate passed" in problems[0]
    with pytest.raises(StepError, match="two chosen_reltol rows"):
        config_problems(kit, [row("inv", "0.001"), row("inv", "0.001"), row("nor", "0.0003")])
    with pytest.raises(StepError, match="is not a number"):
        config_problems(kit, [row("inv", "x"), row("nor", "0.0003")])


def test_ring_groups_judge_the_nominal_rings_first():
    from opvar.kits import load_kit
    from opvar.steps import ring_groups

    kit = load_kit("ihp")
    groups = ring_groups(kit, "inv", 2.5e-12)
    print([(name, len(decks)) for name, decks in groups])
    assert [name for name, _ in groups] == ["nominal", "direct_7", "direct_7_half_step", "pool", "process",
                                            "direct_19"]
    assert [len(decks) for _, decks in groups] == [5, 101, 100, 100, 21, 101]
    assert [deck.meta["length"] for deck in groups[0][1]] == [7, 13, 19, 29, 59]
    assert all(deck.meta["step"] == 2.5e-12 and deck.name.endswith("-step2p5p") for deck in groups[2][1])


def test_chosen_study_decks_are_the_monte_carlo_decks():
    from dataclasses import replace

    from opvar import montecarlo
    from opvar.kits import load_kit
    from opvar.ring_measure import RingMeasure
    from opvar.spice.pool import deck_key
    from opvar.steps import RELTOL_CANDIDATES, ring_groups

    print("the study's decks at each kind's chosen reltol carry the keys of the Monte Carlo plan")
    for name in ("sky130", "ihp"):
        kit = load_kit(name)
        for stage in kit.stages:
            # Set the candidate as the study does, on a kit that has no choice for the stage
            candidate = [value for value in RELTOL_CANDIDATES if value == kit.ring_reltol[stage.name]]
            assert len(candidate) == 1, f"{name} {stage.name}: the configured reltol is not a candidate"
            bare = replace(kit, ring_reltol={key: value for key, value in kit.ring_reltol.items() if key != stage.name})
            chosen = replace(bare, ring_reltol={**bare.ring_reltol, stage.name: candidate[0]})
            measure = RingMeasure(kit)
            study = {deck_key(deck, chosen, measure) for group, decks in ring_groups(chosen, stage.name, 2.5e-12)
                     if group != "direct_7_half_step" for deck in decks}
            plan = {deck_key(deck, kit, measure) for _, _, deck in montecarlo.planned_decks(kit, stage.name)}
            assert study == plan, f"{name} {stage.name}"
