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
    text = make_stimulus.agreement_rows()
    assert ".param weight0={(pattern==0)+(pattern==1)+(pattern==3)+(pattern==4)+(pattern==5)}" in text
    assert ".param weight63={(pattern==0)+(pattern==2)+(pattern==5)}" in text
    assert "driven5={(pattern==1)+(pattern==2)+(pattern==3)+(pattern==4)+(pattern==5)+(pattern==6)}" in text


def test_committed_stimulus_is_current():
    for name, text in (("pattern_set_rows.inc", make_stimulus.pattern_set_rows()), ("random_rows.inc", make_stimulus.random_rows()),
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


def weights_of(pattern):
    return [int(bool(make_stimulus.PATTERNS[pattern][0](row))) for row in range(make_stimulus.ROWS)]


def test_pattern_set_order_and_counts():
    order = make_stimulus.PATTERN_SET_ORDER
    assert sorted(order) == list(range(7))
    counts = make_stimulus.pattern_set_counts()
    assert counts == [27, 0, 32, 1, 63, 0, 64, 1]
    # each count follows a distant one
    assert min(abs(after - before) for before, after in zip(counts, counts[1:])) >= 27


def test_pattern_set_writes_leave_each_pattern_s_weights():
    writes = make_stimulus.pattern_set_writes()
    assert len(writes) == 2 + 7
    held = [None] * make_stimulus.ROWS
    flips = []
    for level, rows, flipped in writes:
        flips.append(flipped)
        held = [level if selected else weight for weight, selected in zip(held, rows)]
        if len(flips) == 2:
            assert held == make_stimulus.first_weights()
        if len(flips) > 2:
            assert held == weights_of(make_stimulus.PATTERN_SET_ORDER[len(flips) - 3])
    assert flips == [37, 27, 37, 32, 31, 62, 63, 64, 63]


def test_pattern_set_writes_one_way_each():
    # all ones are written over the all-zero pattern, and all zeros but row 63 over the all-one pattern
    writes = make_stimulus.pattern_set_writes()
    levels = [level for level, _, _ in writes]
    assert levels == [0, 1, 1, 0, 0, 1, 0, 1, 0]
    assert sum(writes[7][1]) == 64 and writes[8][1][63] == 0 and sum(writes[8][1]) == 63


def test_zero_weight_rows_of_the_plate_patterns_are_driven():
    for pattern in (1, 2, 6):
        weights, drives = make_stimulus.PATTERNS[pattern]
        for row in (1, 62):
            assert not weights(row) and drives(row)


def test_write_cycles_known_answer():
    # 6 ns for 64 cells is one 6.25 ns period at 160 MHz and two at 320 MHz, 3 ns for 32 cells one either way
    assert make_stimulus.write_cycles(64, 160) == 1
    assert make_stimulus.write_cycles(64, 320) == 2
    assert make_stimulus.write_cycles(32, 320) == 1
    assert make_stimulus.write_cycles(0, 320) == 1
    assert make_stimulus.grant_cycles(64, 320) == 3


def test_a_faster_clock_never_shortens_a_full_write():
    for flips in (63, 64):
        slow = make_stimulus.write_cycles(flips, 160) * 1000 / 160
        fast = make_stimulus.write_cycles(flips, 320) * 1000 / 320
        assert fast >= slow >= make_stimulus.write_ns(flips)


def test_word_lines_open_long_enough_for_each_write():
    for clock_mhz in (160, 176, 320):
        for flips in range(make_stimulus.ROWS + 1):
            pulse = make_stimulus.write_pulse_ns(make_stimulus.grant_cycles(flips, clock_mhz), clock_mhz)
            assert pulse >= make_stimulus.write_ns(flips)


def test_pattern_set_schedule_known_answer():
    slow = make_stimulus.pattern_set_schedule(160)
    # two writes of two-cycle grants in the first storage, which still ends at its sixteenth cycle
    assert (slow["grant0"], slow["release0"], slow["grant1"], slow["release1"]) == (4, 6, 9, 11)
    assert [slow[f"zero{index}"] for index in range(8)] == [13, 32, 51, 70, 89, 108, 127, 146]
    assert slow["finish"] == 161.5
    fast = make_stimulus.pattern_set_schedule(320)
    # the writes of 37, 62, 63, 64 and 63 cells take a cycle more at 320 MHz
    assert [fast[f"cycles{index}"] for index in range(9)] == [2, 1, 2, 1, 1, 2, 2, 2, 2]
    assert fast["finish"] == 166.5


def test_pattern_set_data_holds_across_each_grant():
    for clock_mhz in (160, 320):
        schedule = make_stimulus.pattern_set_schedule(clock_mhz)
        for index in range(9):
            # D and WSEL change before WE rises, and the next change comes 1.5 periods after the release at least
            assert schedule[f"data{index}"] < schedule[f"grant{index}"] - 0.75
            if index < 8:
                assert schedule[f"data{index + 1}"] >= schedule[f"release{index}"] + 1.5
        # the first storage's phase 12 comes at CLK rise 13, so grants that end by then leave it sixteen cycles
        assert schedule["release1"] <= make_stimulus.FIRST_PHASE_ZERO


def test_pattern_set_rows_carry_the_schedule():
    text = make_stimulus.pattern_set_rows()
    assert ".param cycles7={max(1, ceil(6*clock_mhz/1000))}" in text
    assert ".param release7={grant7+cycles7+1}" in text
    assert text.count("\nvx") == make_stimulus.ROWS and text.count("\nvwsel") == make_stimulus.ROWS
    assert "{t0+(grant1-0.75)*period}" in text and "{t0+(release8-0.25)*period+edge} {vdd*0})" in text


def test_first_pattern_write_is_requested_during_the_count_of_27():
    text = make_stimulus.pattern_set_rows()
    we = next(line for line in text.splitlines() if line.startswith("vwe "))
    d = next(line for line in text.splitlines() if line.startswith("vd "))
    # WE rises in phase 7 and falls only before the release of the first pattern's write
    assert "{t0+(zero0+7.25)*period+edge} {vdd*1} {t0+(release2-0.25)*period}" in we
    assert "(grant2-0.75)" not in we
    # D toggles four times under it and is back at the write's level before the grant
    assert d.count("(zero0+") == 8
    assert "{t0+(zero0+11.25)*period+edge} {vdd*1}" in d
    assert make_stimulus.pattern_set_writes()[2][0] == 1
