import numpy as np

from benches import make_stimulus


def test_pattern_set_counts():
    # the pattern table of the architecture: counts 0, 1, 1, 32, 63, 64 and 0
    assert make_stimulus.pattern_counts() == [0, 1, 1, 32, 63, 64, 0]


def test_first_count_uses_every_group():
    weights = make_stimulus.first_weights()
    assert sum(weights) == 27
    assert weights[0] == 1 and weights[63] == 0


def test_random_counts_follow_weights_and_inputs():
    weights, inputs, counts = make_stimulus.random_set()
    assert counts == [int(np.sum(weights & row)) for row in inputs]
    assert len(counts) == make_stimulus.RANDOM_CONVERSIONS
    assert len(set(counts)) >= 3


def test_pattern_parameters_select_the_rows():
    text = make_stimulus.pattern_rows()
    assert ".param weight0={(pattern==0)+(pattern==1)+(pattern==3)+(pattern==4)+(pattern==5)}" in text
    assert ".param weight63={(pattern==0)+(pattern==2)+(pattern==5)}" in text
    assert "driven5={(pattern==1)+(pattern==2)+(pattern==3)+(pattern==4)+(pattern==5)+(pattern==6)}" in text


def test_committed_stimulus_is_current():
    for name, text in (("pattern_rows.inc", make_stimulus.pattern_rows()), ("random_rows.inc", make_stimulus.random_rows()),
                       ("hold_rows.inc", make_stimulus.hold_rows())):
        assert (make_stimulus.HERE / name).read_text() == text


def test_committed_expected_codes_are_current():
    _, _, counts = make_stimulus.random_set()
    assert (make_stimulus.HERE / "random_expected.txt").read_text().split() == [str(count) for count in counts]


def test_trial_residues_of_forty():
    # the worked case: the 16 group returns while the 8 group falls with half a count left
    assert make_stimulus.trial_residues(40) == [-23.5, 8.5, -7.5, 0.5, -3.5, -1.5, -0.5]


def test_last_residue_gives_the_count():
    for count in range(65):
        residues = make_stimulus.trial_residues(count)
        assert abs(residues[-1]) == 0.5
        code = sum(2 ** (6 - index) for index, residue in enumerate(residues) if residue > 0)
        assert code == count


def test_hard_counts_hold_the_worked_cases():
    counts = make_stimulus.hard_counts()
    assert counts[0] == 32 and {8, 40, 16, 47}.issubset(counts)
    assert 48 not in counts and 63 not in counts and 0 not in counts
    assert make_stimulus.hardness(32) > make_stimulus.hardness(16) > make_stimulus.hardness(8)


def test_spread_rows_drive_the_count():
    for count in (0, 1, 27, 40, 64):
        assert sum(make_stimulus.spread_rows(count)) == count
    assert make_stimulus.spread_rows(1) == [1] + [0] * 63


def test_committed_count_stimulus_is_current():
    for name, text in (("hard_rows.inc", make_stimulus.hard_rows()), ("every_count_rows.inc", make_stimulus.every_count_rows()),
                       ("agreement_rows.inc", make_stimulus.agreement_rows())):
        assert (make_stimulus.HERE / name).read_text() == text


def test_half_count_trial_of_the_worked_cases():
    # 32 is left half a count by its second trial, 40 by its fourth, 63 and 64 by the first
    assert [make_stimulus.half_count_trial(count) for count in (32, 40, 47, 23, 63, 64)] == [1, 3, 2, 3, 0, 0]


def test_trial_phase_follows_the_schedule():
    # the 64 group falls in phase 5 and is strobed in phase 6; bit 0's trial comes in phase 12
    assert [make_stimulus.trial_phase(index) for index in range(7)] == [5, 7, 8, 9, 10, 11, 12]


def test_each_supply_step_pushes_its_half_count_toward_the_wrong_decision():
    counts = [count for count, _ in make_stimulus.SUPPLY_STEPS]
    assert {32, 40}.issubset(counts)
    for count, sign in make_stimulus.SUPPLY_STEPS:
        residues = make_stimulus.trial_residues(count)
        assert residues[make_stimulus.half_count_trial(count)] == -0.5 * sign


def test_supply_steps_alternate_and_stay_above_the_corner_supply():
    signs = [sign for _, sign in make_stimulus.SUPPLY_STEPS]
    assert signs == [1, -1, 1, -1]
    levels = np.cumsum(signs) * make_stimulus.SUPPLY_STEP_MV
    assert levels.min() == 0 and levels.max() == make_stimulus.SUPPLY_STEP_MV


def test_supply_step_periods_known_answer():
    # 47 at its third trial (phase 8), 32 at its second (phase 7), 23 and 40 at their fourth (phase 9)
    assert make_stimulus.supply_step_periods() == [(21, 1), (36, -1), (54, 1), (70, -1)]


def test_supply_plan_rises_then_returns():
    plan = make_stimulus.supply_plan()
    assert plan.startswith("vsupply_plan supply_plan 0 pwl(0 {vdd} {t0+21*period} {vdd+0} {t0+21*period+1n} {vdd+0.03} ")
    assert plan.endswith("{t0+70*period} {vdd+0.03} {t0+70*period+1n} {vdd+0})")


def test_committed_supply_step_stimulus_is_current():
    assert (make_stimulus.HERE / "supply_step_rows.inc").read_text() == make_stimulus.supply_step_rows()
    assert make_stimulus.supply_step_rows().count("vx") == make_stimulus.ROWS
