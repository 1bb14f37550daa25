import ast
import json
import math
import os
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from model import column
from model.blocks import BlockError, Corner, expand, figures, kelvin, with_mismatch
from model.runs import DACS, droop_rates, line_tables, spread, strap_ff, together, unit_capacitors

LEVELS = (-700.0, -350.0, 0.0, 350.0)
# a cell of 10 fF swung by 1.8 V onto 2250 fF moves the line by 8 mV, the measured step
NOMINAL = column.Parameters(
    corner="tt", vdd=1.8, kelvin=300.0, unit_ff=10.0, unit_sigma=0.0021, half_sigma=0.003, step_mv=8.0,
    line_levels_mv=LEVELS, line_ff=(2250.0,) * 4, reference_follow=(0.0,) * 4, reference_ff=2250.0,
    group_units=(64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0), half_units=0.5, coupling_units=0.0,
    offset_mean_mv=0.0, offset_sigma_mv=0.6, noise_mv=0.25, droop_full_mv_per_ns=0.0, droop_empty_mv_per_ns=0.0,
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
    # with C_total flat, one cell unit of charge moves the line by VDD Cu / C_total, one step
    assert NOMINAL.total_ff == pytest.approx(2250.0)
    assert NOMINAL.cell_ff == pytest.approx(10.0)
    assert column.line_mv(NOMINAL, 1.0) == pytest.approx(8.0)
    assert column.line_minus_reference_mv(NOMINAL, 2.0, 0.5, 0.0, 0.0) == pytest.approx(16.5)
    assert column.line_minus_reference_mv(NOMINAL, -2.0, 0.0, 0.25, 0.0) == pytest.approx(-15.75)
    assert column.line_minus_reference_mv(NOMINAL, 0.0, 0.0, 0.0, -0.5) == pytest.approx(-0.5)


def test_line_moves_inversely_to_its_capacitance():
    doubled = replace(NOMINAL, line_ff=(4500.0,) * 4)
    assert column.line_mv(doubled, -63.5) == pytest.approx(-254.0)
    assert column.line_mv(NOMINAL, -63.5) == pytest.approx(-508.0)


def test_cell_unit_from_the_dac_unit_and_the_64_group():
    # a 64 group that weighs 64.64 cells makes a cell 1 % smaller than a dac unit
    heavy = replace(NOMINAL, group_units=(64.64, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0))
    assert heavy.cell_ff == pytest.approx(10.0 / 1.01)
    assert column.line_mv(heavy, 1.0) == pytest.approx(8.0 / 1.01)


def test_line_capacitance_that_falls_below_the_stored_level():
    # C is 2250 fF at and above the stored level and 1125 fF below -350 mV, 1687.5 fF on average between;
    # a cell unit is 10 fF x 1800 mV
    stepped = replace(NOMINAL, line_ff=(1125.0, 1125.0, 2250.0, 2250.0))
    charge_units = -350.0 * 1687.5 / 18000.0
    assert column.line_mv(stepped, charge_units) == pytest.approx(-350.0)
    assert column.line_mv(stepped, 10.0) == pytest.approx(80.0)
    # a further 1125 fF x 100 mV below -350 mV
    assert column.line_mv(stepped, charge_units - 100.0 * 1125.0 / 18000.0) == pytest.approx(-450.0)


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


@pytest.mark.parametrize("change", [
    {"kelvin": 0.0}, {"reference_ff": 0.0}, {"unit_ff": -10.0}, {"noise_mv": -0.1}, {"step_mv": 0.0},
    {"droop_full_mv_per_ns": float("nan")}, {"droop_empty_mv_per_ns": float("inf")},
    {"group_units": (32.0, 64.0, 16.0, 8.0, 4.0, 2.0, 1.0)}, {"line_ff": (2250.0, 0.0, 2250.0, 2250.0)},
])
def test_parameter_check_refuses_a_broken_set(change):
    with pytest.raises(column.ParameterError):
        replace(NOMINAL, **change).check()


def test_parameter_check_passes_the_nominal_set():
    assert NOMINAL.check() is NOMINAL


def test_shared_line_of_the_pattern_set():
    assert column.shared_mv(NOMINAL, 64, 64, 0.0) == pytest.approx(0.5 * 8.0)
    assert column.shared_mv(NOMINAL, 0, 0, 0.0) == pytest.approx(-63.5 * 8.0)
    assert column.shared_line_mv(NOMINAL, 32, 64) == pytest.approx(-31.5 * 8.0)


def test_coupling_counts_driven_rows_of_weight_zero_only():
    coupled = replace(NOMINAL, coupling_units=0.001)
    # 64 driven rows of weight 0, then 32, then none
    assert column.shared_mv(coupled, 0, 64, 0.0) - column.shared_mv(coupled, 0, 0, 0.0) == pytest.approx(0.512)
    assert column.shared_mv(coupled, 32, 64, 0.0) - column.shared_mv(NOMINAL, 32, 64, 0.0) == pytest.approx(0.256)
    assert column.shared_mv(coupled, 64, 64, 0.0) == pytest.approx(column.shared_mv(NOMINAL, 64, 64, 0.0))


def test_coupling_of_zero_rows_moves_the_low_counts_only():
    # count N couples 0.011 (64 - N) units, half a count or more up to count 18
    found = codes(replace(NOMINAL, coupling_units=0.011))
    assert np.array_equal(found, column.COUNTS + (column.COUNTS <= 18))
    # coupling the other way lowers the same counts
    found = codes(replace(NOMINAL, coupling_units=-0.011))
    assert np.array_equal(found[1:], column.COUNTS[1:] - (column.COUNTS[1:] <= 18))


@pytest.mark.parametrize("full, empty", [(0.01, -0.02), (-0.02, 0.01)])
def test_droop_takes_each_count_share_of_the_full_and_empty_lines(full, empty):
    drooping = replace(NOMINAL, droop_full_mv_per_ns=full, droop_empty_mv_per_ns=empty)
    assert column.droop_mv(drooping, 64, 100.0) == pytest.approx(100.0 * full)
    assert column.droop_mv(drooping, 0, 100.0) == pytest.approx(100.0 * empty)
    assert column.droop_mv(drooping, 16, 100.0) == pytest.approx(75.0 * empty + 25.0 * full)
    assert column.shared_mv(drooping, 64, 64, 100.0) == pytest.approx(4.0 + 100.0 * full)


@pytest.mark.parametrize("full, empty, low, high", [(0.6, 0.0, 0, 65), (0.0, 0.6, 1, 64)])
def test_droop_of_its_own_sign_moves_its_own_end_of_the_counts(full, empty, low, high):
    # 0.6 count at the last decision lifts a last trial that sits half a count above the line
    last_ns = column.decision_ns(column.BITS - 1)
    drooping = replace(NOMINAL, droop_full_mv_per_ns=full * 8.0 / last_ns, droop_empty_mv_per_ns=empty * 8.0 / last_ns)
    found = codes(drooping)
    assert (found[0], found[32], found[64]) == (low, 32, high)


def test_margin_terms_in_counts():
    changed = replace(NOMINAL, group_units=(64.2, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0), coupling_units=0.001,
                      droop_full_mv_per_ns=0.002, droop_empty_mv_per_ns=-0.004)
    terms = column.margin_terms(changed)
    assert terms["capacitor_mismatch_sigma_counts"] == pytest.approx(0.0021 * math.sqrt(129))
    assert terms["offset_sigma_counts"] == pytest.approx(0.075)
    assert terms["comparator_noise_sigma_counts"] == pytest.approx(0.25 / 8.0)
    assert terms["sampled_noise_sigma_counts"] == pytest.approx(0.0606773 / 8.0, rel=1e-4)
    assert terms["gain_difference_counts"] == pytest.approx(0.2)
    assert terms["coupling_counts"] == pytest.approx(0.064)
    last_ns = (2.5 + 6) * 6.25
    assert terms["droop_full_counts"] == pytest.approx(0.002 * last_ns / 8.0)
    assert terms["droop_empty_counts"] == pytest.approx(-0.004 * last_ns / 8.0)


def test_sampled_noise_is_kt_over_c_of_line_and_reference():
    # 1.380649e-23 J/K x 300 K x (1 / 2250 fF + 1 / 2250 fF), in mV
    assert NOMINAL.sampled_noise_mv == pytest.approx(0.0606773, rel=1e-5)
    assert replace(NOMINAL, reference_ff=1e9).sampled_noise_mv == pytest.approx(0.0606773 / math.sqrt(2), rel=1e-4)
    assert replace(NOMINAL, kelvin=1200.0).sampled_noise_mv == pytest.approx(2 * 0.0606773, rel=1e-5)


def test_draw_takes_kt_over_c_once_a_conversion_and_noise_at_each_decision():
    drawn = column.draw(replace(NOMINAL, noise_mv=0.3), 4000, 2)
    assert drawn.sampled_noise_mv.shape == (4000, column.ROWS + 1)
    assert drawn.noise_mv.shape == (4000, column.ROWS + 1, column.BITS)
    assert np.std(drawn.sampled_noise_mv) == pytest.approx(0.0606773, rel=0.02)
    assert np.std(drawn.noise_mv) == pytest.approx(0.3, rel=0.02)


@pytest.mark.parametrize("sampled_mv, code", [(4.8, 11), (-4.8, 9), (3.2, 10)])
def test_sampled_noise_holds_through_every_decision_of_its_conversion(sampled_mv, code):
    sample = column.nominal(NOMINAL)
    sample.sampled_noise_mv[0, 10] = sampled_mv
    found = column.convert(NOMINAL, sample)[0]
    assert found[10] == code
    assert np.array_equal(np.delete(found, 10), np.delete(column.COUNTS, 10))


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
    sigma, half_sigma = unit_capacitors(listing(units, [5e-15, 5e-15]))
    assert sigma == pytest.approx(0.01, rel=0.01)
    # a half unit has half the area, so its error is sqrt(2) larger
    assert half_sigma == pytest.approx(0.01 * math.sqrt(2), rel=0.01)


def test_identical_drawn_units_fail():
    alike = listing(np.full(DACS * 127, 9.245e-15), [4.62e-15, 4.62e-15])
    with pytest.raises(BlockError, match="mismatch switch"):
        unit_capacitors(alike)
    # units without a draw are alike by design
    assert unit_capacitors(alike, drawn=False) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_unit_capacitors_with_a_unit_missing_fails():
    with pytest.raises(BlockError):
        unit_capacitors(listing(np.full(DACS * 127 - 1, 9e-15), [5e-15, 5e-15]))
    with pytest.raises(BlockError):
        unit_capacitors(listing(np.full(DACS * 127, 9e-15), [5e-15]))


@pytest.mark.parametrize("full, empty", [(0.02, -0.05), (-0.05, 0.02)])
def test_droop_rates_keep_each_line_and_its_sign(full, empty):
    found = {"signed_full_counts": full, "signed_empty_counts": empty, "window_ns": 100.0, "count_mv": 8.0}
    assert droop_rates(found) == pytest.approx((full * 8.0 / 100.0, empty * 8.0 / 100.0))


@pytest.mark.parametrize("found", [
    {"signed_full_counts": 0.01, "signed_empty_counts": 0.02, "count_mv": 8.0},
    {"signed_full_counts": 0.01, "count_mv": 8.0, "window_ns": 100.0},
    {"signed_full_counts": 0.01, "signed_empty_counts": 0.02, "count_mv": 8.0, "window_ns": 0.0},
])
def test_droop_rates_with_a_figure_missing_or_broken_fail(found):
    with pytest.raises(BlockError):
        droop_rates(found)


LINE_LOG = """Note: no compatibility mode
stored_reference_ff = 2136.55
unit_capacitor_ff = 9.585
level -50 mv = 1990.5 ff, follow 0.01
level 0 mv = 2009.42 ff, follow 0.038896
level 50 mv = 1991.39 ff, follow 0.0403606
"""


def test_line_tables_known_answer():
    levels, capacitance, follow, reference, unit = line_tables(LINE_LOG)
    assert levels == (-50.0, 0.0, 50.0)
    assert capacitance == (1990.5, 2009.42, 1991.39)
    assert follow == (0.01, 0.038896, 0.0403606)
    assert reference == 2136.55 and unit == 9.585


@pytest.mark.parametrize("log", [
    "\n".join(LINE_LOG.split("\n")[:5]),
    LINE_LOG.replace("level 50", "level -60"),
    LINE_LOG.replace("level -50", "level 10").replace("level 0 ", "level 20 "),
    LINE_LOG.replace("stored_reference_ff = 2136.55\n", ""),
    LINE_LOG.replace("unit_capacitor_ff = 9.585", "unit_capacitor_ff = 0"),
    LINE_LOG.replace("2136.55", "unread"),
])
def test_line_tables_short_missing_or_out_of_order_fails(log):
    with pytest.raises(BlockError):
        line_tables(log)


def dac_netlist(strap_cards, units=64):
    unit_cards = [f"X{index} LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2" for index in range(units)]
    return "\n".join([".subckt array LINE", "C9 LINE plate6 1p", ".ends",
                      ".subckt dac LINE REF DB6 VDD VSS"] + unit_cards + strap_cards + [".ends"])


def test_strap_known_answer():
    # 21.76 fF over 64 units is 0.34 fF a unit, and another block's coupling is not read
    assert strap_ff(dac_netlist(["C0 LINE plate6 20f", "C1 plate6 LINE 1.76f", "C2 LINE plate5 5f"])) == \
        pytest.approx(0.34)


def test_schematic_dac_has_no_strap():
    assert strap_ff(dac_netlist([])) == 0.0


@pytest.mark.parametrize("netlist", [
    dac_netlist(["C0 LINE plate6 20f"], units=63),
    dac_netlist(["C0 LINE plate6 twenty"]),
    dac_netlist([]).replace(".subckt dac", ".subckt dac_old"),
])
def test_strap_of_a_broken_dac_fails(netlist):
    with pytest.raises(BlockError):
        strap_ff(netlist)


def test_spread_known_answer_and_too_few_values():
    assert spread([1.0, 3.0]) == pytest.approx((2.0, math.sqrt(2)))
    assert spread([3.0, 1.0]) == pytest.approx((2.0, math.sqrt(2)))
    with pytest.raises(BlockError):
        spread([1.0])
    with pytest.raises(BlockError):
        spread([1.0, float("nan")])


def test_identical_offsets_fail():
    with pytest.raises(BlockError, match="mismatch switch"):
        spread([-0.67] * 30)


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


@pytest.mark.parametrize("line, expected", [(".temp 27", 300.15), (".temp -40", 233.15), (".TEMP 100 ", 373.15)])
def test_corner_temperature_known_answer(line, expected):
    assert kelvin(HEADER.replace(".temp 27", line)) == pytest.approx(expected)


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".temp 27", ".temp cold"),
    HEADER + ".temp 100\n",
])
def test_corner_temperature_missing_or_garbled_fails(header):
    with pytest.raises(BlockError):
        kelvin(header)


def test_pattern_rows_of_the_pattern_table():
    from benches.agreement import pattern_rows

    assert [pattern_rows(pattern) for pattern in range(7)] == [(0, 0), (1, 64), (1, 64), (32, 64), (63, 64),
                                                               (64, 64), (0, 64)]


def transistor_line(pattern, step_mv=8.0):
    """Readings of a column whose line moves one step for each cell unit, as the nominal model says."""
    from benches.agreement import pattern_rows

    ones, _ = pattern_rows(pattern)
    line_mv = step_mv * (ones + 0.5 - 64)
    return {"line_stored_mv": 1300.0, "line_shared_mv": 1300.0 + line_mv, "stored_mv": 0.1,
            "shared_mv": 0.1 + line_mv, "stored_delay_ns": 6.0, "share_delay_ns": 11.0}


@pytest.mark.parametrize("moved_mv, error", [(4.0, 0.0), (3.2, 0.1), (4.8, -0.1)])
def test_agreement_error_is_model_minus_transistors_on_the_line(moved_mv, error):
    from benches.agreement import error_counts

    found = {"line_stored_mv": 1300.0, "line_shared_mv": 1300.0 + moved_mv}
    assert error_counts(NOMINAL, 5, found) == pytest.approx(error)
    # counts of the line's own step, not of LINE - REF
    following = replace(NOMINAL, reference_follow=(0.5,) * 4)
    assert error_counts(following, 5, found) == pytest.approx(error)


@pytest.mark.parametrize("moved_mv, error", [(4.0, 0.0), (3.2, 0.1), (4.8, -0.1)])
def test_agreement_difference_error_is_model_minus_transistors_in_counts(moved_mv, error):
    from benches.agreement import difference_error_counts

    found = {"stored_mv": 0.5, "shared_mv": 0.5 + moved_mv, "stored_delay_ns": 5.0, "share_delay_ns": 11.0}
    assert difference_error_counts(NOMINAL, 5, found) == pytest.approx(error)


def test_agreement_fails_a_model_with_twice_the_line_capacitance():
    from benches.agreement import error_counts, largest

    readings = [transistor_line(pattern) for pattern in range(7)]
    right = [error_counts(NOMINAL, pattern, found) for pattern, found in enumerate(readings)]
    assert largest(right) == pytest.approx(0.0, abs=1e-9)
    # the specification's limit is 0.25 count; pattern 0 moves the line 63.5 steps, half as far in the model
    doubled = replace(NOMINAL, line_ff=(4500.0,) * 4)
    wrong = [error_counts(doubled, pattern, found) for pattern, found in enumerate(readings)]
    assert largest(wrong) == pytest.approx(31.75)
    assert largest(wrong) > 0.25
    halved = replace(NOMINAL, line_ff=(1125.0,) * 4, line_levels_mv=(-1100.0, -350.0, 0.0, 350.0))
    assert largest([error_counts(halved, pattern, found) for pattern, found in enumerate(readings)]) > 0.25


@pytest.mark.parametrize("errors, worst", [([0.1, -0.3, 0.2], 0.3), ([-0.1, 0.3, -0.2], 0.3), ([0.0], 0.0)])
def test_largest_error_either_way(errors, worst):
    from benches.agreement import largest

    assert largest(errors) == pytest.approx(worst)


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")], [float("nan"), 0.1]])
def test_largest_of_no_pattern_or_an_unread_one_fails(errors):
    from benches.agreement import largest

    with pytest.raises(BlockError):
        largest(errors)


@pytest.mark.parametrize("missing", ["line_stored_mv", "line_shared_mv"])
def test_agreement_without_a_line_reading_fails(missing):
    from benches.agreement import error_counts

    found = transistor_line(5)
    del found[missing]
    with pytest.raises(BlockError):
        error_counts(NOMINAL, 5, found)


def test_agreement_without_a_reading_fails():
    from benches.agreement import difference_error_counts

    with pytest.raises(BlockError):
        difference_error_counts(NOMINAL, 5, {"stored_mv": 0.5, "shared_mv": 4.5, "share_delay_ns": 11.0})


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


class FakeRuns:
    """Block results as the model bench's runs give them, with the offsets given."""

    def __init__(self, offsets):
        self.corner = type("corner", (), {"name": "tt", "vdd": 1.8, "kelvin": 300.0})()
        self.offsets = offsets

    def droop_mv_per_ns(self):
        return 0.001, -0.002

    def coupling_units(self):
        return -0.0001

    def line(self):
        return LEVELS, (2250.0,) * 4, (0.0,) * 4, 2250.0, 10.0

    def weights(self):
        return (64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0), 0.5, 8.0

    def units(self, seed):
        return 0.0021, 0.003

    def noise_mv(self):
        return 0.25

    def input_offset_mv(self, seed):
        return self.offsets[seed - 1]


def test_model_bench_takes_its_parameters_from_the_block_runs():
    from benches.model import OFFSET_SEEDS, parameters

    offsets = [0.1 * (seed % 3) for seed in OFFSET_SEEDS]
    found = parameters(FakeRuns(offsets))
    assert found.offset_mean_mv == pytest.approx(np.mean(offsets))
    assert found.offset_sigma_mv == pytest.approx(np.std(offsets, ddof=1))
    assert (found.droop_full_mv_per_ns, found.droop_empty_mv_per_ns) == (0.001, -0.002)
    assert (found.reference_ff, found.unit_ff, found.kelvin) == (2250.0, 10.0, 300.0)


def test_model_bench_fails_on_identical_offsets():
    from benches.model import OFFSET_SEEDS, parameters

    with pytest.raises(BlockError, match="mismatch switch"):
        parameters(FakeRuns([-0.6] * len(OFFSET_SEEDS)))


def test_model_bench_outside_signoff_fails_with_a_message():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "benches.model"], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parent.parent, env=environment)
    assert result.returncode != 0
    assert result.stderr.startswith("model: ") and "yield_pct" not in result.stdout


def test_model_imports_nothing_from_the_benches():
    for path in sorted((Path(__file__).resolve().parent.parent / "model").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            else:
                continue
            assert not [name for name in names if name.split(".")[0] == "benches"], f"{path.name} imports {names}"
