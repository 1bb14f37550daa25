import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from model import column
from model.blocks import BlockError, Corner, expand, figures, with_mismatch
from model.runs import DACS, droop_rate, line_tables, spread, together, unit_capacitors

LEVELS = (-700.0, -350.0, 0.0, 350.0)
NOMINAL = column.Parameters(
    corner="tt", vdd=1.8, unit_ff=9.245, unit_sigma=0.0021, half_sigma=0.003, step_mv=8.0,
    line_levels_mv=LEVELS, line_ff=(2000.0,) * 4, reference_follow=(0.0,) * 4, group_units=(64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0), half_units=0.5, coupling_units=0.0,
    offset_mean_mv=0.0, offset_sigma_mv=0.6, noise_mv=0.25, droop_mv_per_ns=0.0,
)


def codes(parameters):
    return column.convert(parameters, column.nominal(parameters))[0]


def test_ideal_column_gives_every_count():
    assert np.array_equal(codes(NOMINAL), column.COUNTS)


def test_sixteen_group_one_unit_short_gives_the_known_wrong_codes():
    short = replace(NOMINAL, group_units=(64.0, 32.0, 15.0, 8.0, 4.0, 2.0, 1.0))
    found = codes(short)
    wrong = np.flatnonzero(found != column.COUNTS)
    assert len(wrong) == 32
    # counts 15 to 30 and 47 to 62 keep the short group one count early, so each reads one high
    assert list(wrong) == list(range(15, 31)) + list(range(47, 63))
    assert np.array_equal(found[wrong], column.COUNTS[wrong] + 1)
    assert found[14] == 14 and found[31] == 31 and found[64] == 64


def test_offset_of_one_count_shifts_every_code_by_one():
    shifted = replace(NOMINAL, offset_mean_mv=NOMINAL.step_mv)
    assert np.array_equal(codes(shifted), column.COUNTS + 1)
    lowered = replace(NOMINAL, offset_mean_mv=-NOMINAL.step_mv)
    assert np.array_equal(codes(lowered)[1:], column.COUNTS[1:] - 1)


def test_line_voltage_reads_like_the_equation():
    # with C_total flat, one cell unit of charge moves the line by one step
    assert NOMINAL.total_ff == pytest.approx(2000.0)
    assert column.line_minus_reference_mv(NOMINAL, 2.0, 0.5, 0.0, 0.0) == pytest.approx(16.5)
    assert column.line_minus_reference_mv(NOMINAL, -2.0, 0.0, 0.25, 0.0) == pytest.approx(-15.75)
    drifting = replace(NOMINAL, droop_mv_per_ns=0.01)
    assert column.line_minus_reference_mv(drifting, 0.0, 0.0, 0.0, 50.0) == pytest.approx(0.5)


def test_line_capacitance_that_falls_below_the_stored_level():
    # C is 2000 fF at and above the stored level and 1000 fF below -350 mV, 1500 fF on average between
    stepped = replace(NOMINAL, line_ff=(1000.0, 1000.0, 2000.0, 2000.0))
    charge_units = -350.0 * 1500.0 / (8.0 * 2000.0)
    assert column.line_mv(stepped, charge_units) == pytest.approx(-350.0)
    assert column.line_mv(stepped, 10.0) == pytest.approx(80.0)
    # a further 1000 fF x 100 mV below -350 mV
    assert column.line_mv(stepped, charge_units - 100.0 * 1000.0 / 16000.0) == pytest.approx(-450.0)


def test_reference_follows_the_line():
    following = replace(NOMINAL, reference_follow=(0.0, 0.0, 0.04, 0.04))
    assert column.reference_mv(following, 100.0) == pytest.approx(4.0)
    # from -350 mV to 0 the follow rises from 0 to 0.04, 7 mV on average
    assert column.reference_mv(following, -350.0) == pytest.approx(-7.0)
    assert following.count_mv == pytest.approx(8.0 * 0.96)
    assert column.line_minus_reference_mv(following, 1.0, 0.0, 0.0, 0.0) == pytest.approx(8.0 * 0.96)


def test_charge_outside_the_measured_levels_fails():
    with pytest.raises(column.ParameterError):
        column.line_mv(NOMINAL, -100.0)


def test_shared_line_of_the_pattern_set():
    assert NOMINAL.__class__ is column.Parameters
    assert column.shared_mv(NOMINAL, 64, 64, 0.0) == pytest.approx(0.5 * 8.0)
    assert column.shared_mv(NOMINAL, 0, 0, 0.0) == pytest.approx(-63.5 * 8.0)
    coupled = replace(NOMINAL, coupling_units=0.001)
    assert column.shared_mv(coupled, 0, 64, 0.0) - column.shared_mv(coupled, 0, 0, 0.0) == pytest.approx(0.512)


def test_yield_is_full_with_sign_off_mismatch_and_falls_with_a_sixfold_one():
    assert column.yield_pct(NOMINAL, 200, 1) == 100.0
    assert column.yield_pct(NOMINAL, 200, 1, unit_sigma=0.05) < 50.0


def test_draws_repeat_with_their_seed():
    assert column.yield_pct(NOMINAL, 300, 4, unit_sigma=0.012) == column.yield_pct(NOMINAL, 300, 4, unit_sigma=0.012)


def test_margin_terms_in_counts():
    terms = column.margin_terms(replace(NOMINAL, group_units=(64.2, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0)))
    assert terms["capacitor_mismatch_sigma_counts"] == pytest.approx(0.0021 * math.sqrt(129))
    assert terms["offset_sigma_counts"] == pytest.approx(0.075)
    assert terms["gain_difference_counts"] == pytest.approx(0.2)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    column.save(NOMINAL, path)
    assert column.load(path) == NOMINAL


@pytest.mark.parametrize("change", [
    lambda found: found.pop("step_mv"),
    lambda found: found.update(step_mv="fast"),
    lambda found: found.update(step_mv=-8.0),
    lambda found: found.update(group_units=[64.0, 32.0, 16.0]),
    lambda found: found.update(group_units=[32.0, 64.0, 16.0, 8.0, 4.0, 2.0, 1.0]),
    lambda found: found.update(noise_mv=float("nan")),
    lambda found: found.update(extra=1.0),
    lambda found: found.update(line_ff=[2000.0, 2000.0]),
    lambda found: found.update(line_levels_mv=[-700.0, 350.0, 0.0, -350.0]),
    lambda found: found.update(line_levels_mv=[10.0, 20.0, 30.0, 40.0]),
    lambda found: found.update(reference_follow=[0.0, 0.0, 1.5, 0.0]),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    found = asdict(NOMINAL)
    change(found)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(found))
    with pytest.raises(column.ParameterError):
        column.load(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{ corner: tt")
    with pytest.raises(column.ParameterError):
        column.load(path)
    with pytest.raises(column.ParameterError):
        column.load(tmp_path / "missing.json")


def listing(units, halves):
    lines = [f"unit first 6 {index} = {value:.6e}" for index, value in enumerate(units)]
    return "\n".join(lines + [f"half first = {value:.6e}" for value in halves])


def test_unit_capacitors_known_answer():
    count = DACS * 127
    units = np.where(np.arange(count) % 2 == 0, 9.9e-15, 10.1e-15)
    mean_ff, sigma, half_sigma = unit_capacitors(listing(units, [5e-15, 5e-15]))
    assert mean_ff == pytest.approx(10.0)
    assert sigma == pytest.approx(0.01, rel=0.01)
    # a half unit has half the area, so its error is sqrt(2) larger
    assert half_sigma == pytest.approx(0.01 * math.sqrt(2), rel=0.01)


def test_unit_capacitors_with_a_unit_missing_fails():
    with pytest.raises(BlockError):
        unit_capacitors(listing(np.full(DACS * 127 - 1, 9e-15), [5e-15, 5e-15]))
    with pytest.raises(BlockError):
        unit_capacitors(listing(np.full(DACS * 127, 9e-15), [5e-15]))


@pytest.mark.parametrize("full, empty, worst", [(0.02, -0.05, -0.05), (-0.05, 0.02, -0.05), (0.04, 0.01, 0.04)])
def test_droop_rate_takes_the_larger_either_way(full, empty, worst):
    found = {"signed_full_counts": full, "signed_empty_counts": empty, "window_ns": 100.0, "count_mv": 8.0}
    assert droop_rate(found) == pytest.approx(worst * 8.0 / 100.0)


def test_droop_rate_without_its_window_fails():
    with pytest.raises(BlockError):
        droop_rate({"signed_full_counts": 0.01, "signed_empty_counts": 0.02, "count_mv": 8.0})


LINE_LOG = """Note: no compatibility mode
level -50 mv = 1990.5 ff, follow 0.01
level 0 mv = 2009.42 ff, follow 0.038896
level 50 mv = 1991.39 ff, follow 0.0403606
"""


def test_line_tables_known_answer():
    levels, capacitance, follow = line_tables(LINE_LOG)
    assert levels == (-50.0, 0.0, 50.0)
    assert capacitance == (1990.5, 2009.42, 1991.39)
    assert follow == (0.01, 0.038896, 0.0403606)


@pytest.mark.parametrize("log", [
    "\n".join(LINE_LOG.split("\n")[:3]),
    LINE_LOG.replace("level 50", "level -60"),
    LINE_LOG.replace("level -50", "level 10").replace("level 0 ", "level 20 "),
])
def test_line_tables_short_or_out_of_order_fails(log):
    with pytest.raises(BlockError):
        line_tables(log)


def test_spread_known_answer_and_too_few_values():
    assert spread([1.0, 3.0]) == pytest.approx((2.0, math.sqrt(2)))
    with pytest.raises(BlockError):
        spread([1.0])


def test_figures_read_printed_names_only():
    log = "Note: gmin\nstep_mv = 7.81\nline_low          =  9.01e-01\nunit first 6 1 = 9e-15\nbad = fast\n"
    assert figures(log) == {"step_mv": 7.81, "line_low": 0.901}


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp 27\n"


def test_mismatch_header_sets_switch_and_seed():
    changed = with_mismatch(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in changed and ".option seed=17" in changed
    assert "MC_MM_SWITCH=0" not in changed and "seed=1 " not in changed


def test_mismatch_header_without_its_switch_fails():
    with pytest.raises(BlockError):
        with_mismatch(HEADER.replace("MC_MM_SWITCH=0", "mismatch=0"), 17)


def test_expand_drops_blocks_that_the_netlist_holds(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dac.spice").write_text(".subckt dac a b\n.ends\n")
    (tmp_path / "cells" / "column.spice").write_text(".subckt column a\nxdac a 0 dac\n.ends\n")
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include ../cells/dac.spice\n.include ../cells/column.spice\nxcolumn a column\n")
    lines = expand(deck, {"dac"})
    assert ".subckt column a" in lines and ".subckt dac a b" not in lines
    deck.write_text("title\n.include ../cells/missing.spice\n")
    with pytest.raises(BlockError):
        expand(deck, {"dac"})


def test_corner_outside_signoff_fails():
    with pytest.raises(BlockError):
        Corner({})


def test_pattern_rows_of_the_pattern_table():
    from benches.agreement import pattern_rows

    assert [pattern_rows(pattern) for pattern in range(7)] == [(0, 0), (1, 64), (1, 64), (32, 64), (63, 64),
                                                               (64, 64), (0, 64)]


@pytest.mark.parametrize("moved_mv, error", [(4.0, 0.0), (3.2, 0.1), (4.8, -0.1)])
def test_agreement_error_is_model_minus_transistors_in_counts(moved_mv, error):
    from benches.agreement import error_counts

    found = {"stored_mv": 0.5, "shared_mv": 0.5 + moved_mv, "stored_delay_ns": 5.0, "share_delay_ns": 11.0}
    assert error_counts(NOMINAL, 5, found) == pytest.approx(error)


def test_agreement_without_a_reading_fails():
    from benches.agreement import error_counts

    with pytest.raises(BlockError):
        error_counts(NOMINAL, 5, {"stored_mv": 0.5, "shared_mv": 4.5, "share_delay_ns": 11.0})


def test_block_runs_side_by_side_keep_their_order():
    import time

    def late(value, delay):
        time.sleep(delay)
        return value

    assert together([(late, "first", 0.2), (late, "second", 0.0), (late, "third", 0.1)]) == ["first", "second", "third"]


def test_a_failed_block_run_fails_the_rest():
    def fails():
        raise BlockError("offset_3 failed")

    with pytest.raises(BlockError, match="offset_3"):
        together([(abs, -1), (fails,)])
