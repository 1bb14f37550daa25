import numpy as np
import pytest

from benches import codes, make_stimulus

VDD = 1.8
PERIOD = 6.25e-9


def square(time, starts, width):
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = VDD
    return level


def write_run(path, values, start=20e-9, supply_ma=1.0, store_falls=None, supply=None):
    """A run of len(values) conversions: CLK, VALID in phase 14, CODE from that edge on, a constant supply current,
    and the analog supply from supply(time) if given."""
    conversions = len(values)
    time = np.arange(0, start + (16 * conversions + 4) * PERIOD, 10e-12)
    clock = square(time, np.arange(0, time[-1], PERIOD), PERIOD / 2)
    valid_starts = [start + (16 * index + 14) * PERIOD for index in range(conversions)]
    valid = square(time, valid_starts, PERIOD)
    bits = np.zeros((7, len(time)))
    for valid_start, value in zip(valid_starts, values):
        for bit in range(7):
            bits[bit][time >= valid_start] = VDD * ((value >> bit) & 1)
    if store_falls is None:
        store_falls = [start + (16 * index + 4) * PERIOD for index in range(conversions)]
    store = np.full_like(time, VDD)
    for fall in store_falls:
        store[(time >= fall) & (time < fall + 3 * PERIOD)] = 0
    current = np.full_like(time, -supply_ma * 1e-3)
    columns = {"time": time, "v(clk)": clock, "v(valid)": valid, "v(store_l)": store, "i(vanalog)": current}
    columns |= {f"v(code{bit})": bits[bit] for bit in range(7)}
    if supply is not None:
        columns["v(vdd_analog)"] = supply(time)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments=" ")
    return path


def test_codes_read_at_valid(tmp_path):
    table = codes.read_table(write_run(tmp_path / "codes.txt", [27, 64, 1, 0]))
    found, rises = codes.codes_at_valid(table, VDD)
    assert found == [27, 64, 1, 0]
    assert len(rises) == 4


def test_bit_order_is_caught(tmp_path):
    # 1 read with its bits reversed would be 64, and 6 would be 48
    table = codes.read_table(write_run(tmp_path / "codes.txt", [1, 6]))
    found, _ = codes.codes_at_valid(table, VDD)
    assert found == [1, 6]
    assert codes.count_errors(found, [64, 48]) == 2


def test_errors_count_wrong_missing_and_extra():
    assert codes.count_errors([27, 32], [27, 32]) == 0
    assert codes.count_errors([27, 31], [27, 32]) == 1
    assert codes.count_errors([27], [27, 32]) == 1
    assert codes.count_errors([27, 32, 5], [27, 32]) == 1


def test_energy_known_answer(tmp_path):
    # 1 mA for 16 cycles of 6.25 ns at 1.8 V is 180 pJ a conversion
    table = codes.read_table(write_run(tmp_path / "codes.txt", [3, 5, 7], supply_ma=1.0))
    _, rises = codes.codes_at_valid(table, VDD)
    window = codes.conversion_window(table, VDD, rises)
    assert window[1] - window[0] == pytest.approx(48 * PERIOD, rel=1e-3)
    energy = codes.conversion_energy(table, VDD, window, len(rises))
    assert energy == pytest.approx(180e-12, rel=0.01)


def test_energy_sign_follows_the_supply(tmp_path):
    table = codes.read_table(write_run(tmp_path / "codes.txt", [3, 5], supply_ma=-0.5))
    _, rises = codes.codes_at_valid(table, VDD)
    window = codes.conversion_window(table, VDD, rises)
    assert codes.conversion_energy(table, VDD, window, len(rises)) == pytest.approx(-90e-12, rel=0.01)


def test_store_pulses_in_window(tmp_path):
    table = codes.read_table(write_run(tmp_path / "codes.txt", [0] * 10))
    _, rises = codes.codes_at_valid(table, VDD)
    window = codes.conversion_window(table, VDD, rises)
    assert codes.falling_edges_within(table, "v(store_l)", VDD, window) == 10


def test_store_pulses_twice_as_often_are_counted(tmp_path):
    falls = [20e-9 + (8 * index + 4) * PERIOD for index in range(8)]
    table = codes.read_table(write_run(tmp_path / "codes.txt", [0] * 4, store_falls=falls))
    _, rises = codes.codes_at_valid(table, VDD)
    window = codes.conversion_window(table, VDD, rises)
    assert codes.falling_edges_within(table, "v(store_l)", VDD, window) == 8


def test_parameter_taken_from_the_last_param(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param first=2\n.param clock_mhz=160\nx1 a b c\n.param first=4\n")
    assert codes.whole_parameter(deck, "first", 65) == 4


@pytest.mark.parametrize("text", [".param first=65\n", ".param clock_mhz=160\n", ".param first=3.5\n",
                                  ".param first=three\n"])
def test_parameter_outside_its_range_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(codes.MeasureError):
        codes.whole_parameter(deck, "first", 65)


def test_missing_file_fails(tmp_path):
    with pytest.raises(codes.MeasureError):
        codes.read_table(tmp_path / "codes.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" time v(valid)\n 0 0\n 1e-9 nonsense\n")
    with pytest.raises(codes.MeasureError):
        codes.read_table(path)
    path.write_text(" time v(valid)\n 0 0 1\n 1e-9 0\n")
    with pytest.raises(codes.MeasureError):
        codes.read_table(path)
    path.write_text("0 0\n1e-9 0\n")
    with pytest.raises(codes.MeasureError):
        codes.read_table(path)


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(codes.MeasureError):
        codes.main(["codes", "write_hold"])


def test_main_prints_errors(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "codes.txt", [0, 31])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    codes.main(["codes", "write_hold"])
    assert "errors = 1" in capsys.readouterr().out


def test_parameter_written_as_a_real_number(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param first=13.0\n")
    assert codes.whole_parameter(deck, "first", 65) == 13


def test_every_count_chunk_from_first(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param first=0\n.param first=52\n")
    assert codes.expected_codes("every_count", tmp_path, tmp_path) == list(range(52, 65))
    deck.write_text(".param first=13\n")
    assert codes.expected_codes("every_count", tmp_path, tmp_path) == list(range(13, 26))


@pytest.mark.parametrize("text", [".param first=65\n", ".param first=-1\n", ".param first=x\n", ".param pattern=1\n"])
def test_every_count_without_a_valid_first_fails(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(codes.MeasureError):
        codes.expected_codes("every_count", tmp_path, tmp_path)


def test_random_expected_from_the_rows_folder(tmp_path):
    rows = tmp_path / "benches" / "rows"
    rows.mkdir(parents=True)
    (rows / "random_expected.txt").write_text(make_stimulus.random_expected())
    _, _, counts = make_stimulus.random_set()
    assert codes.expected_codes("random", tmp_path, tmp_path) == counts


def test_random_without_its_expected_codes_fails(tmp_path):
    with pytest.raises(codes.MeasureError, match="missing"):
        codes.expected_codes("random", tmp_path, tmp_path)
    rows = tmp_path / "benches" / "rows"
    rows.mkdir(parents=True)
    (rows / "random_expected.txt").write_text("17 13 x 19\n")
    with pytest.raises(codes.MeasureError, match="whole number"):
        codes.expected_codes("random", tmp_path, tmp_path)


def test_hard_counts_expected_in_order(tmp_path):
    assert codes.expected_codes("hard_counts", tmp_path, tmp_path)[:2] == [32, 16]


def stepped_supply(steps, first_rise=0.0, step_mv=30.0):
    """VDD with a 1 ns ramp of step_mv times sign from each (CLK rise, sign), the rises PERIOD apart from first_rise."""
    def supply(time):
        level = np.full_like(time, VDD)
        for rise, sign in steps:
            start = first_rise + rise * PERIOD
            level += sign * step_mv * 1e-3 * np.clip((time - start) / 1e-9, 0, 1)
        return level
    return supply


def supply_table(steps, step_mv=30.0, rises=12):
    """CLK low until 2 ns and then PERIOD apart, and the analog supply stepped at the given rises."""
    time = np.arange(0, 2e-9 + rises * PERIOD, 10e-12)
    clock = square(time, 2e-9 + np.arange(rises) * PERIOD, PERIOD / 2)
    return {"time": time, "v(clk)": clock, "v(vdd_analog)": stepped_supply(steps, 2e-9, step_mv)(time)}


def test_supply_steps_known_answer():
    steps = codes.supply_steps(supply_table([(3, 1), (8, -1)]), VDD, [(3, 1), (8, -1)])
    assert steps == pytest.approx([30.0, -30.0], abs=0.01)


def test_supply_step_of_the_wrong_sign_fails():
    with pytest.raises(codes.MeasureError):
        codes.supply_steps(supply_table([(3, 1), (8, -1)]), VDD, [(3, -1), (8, 1)])


def test_supply_step_of_half_the_size_fails():
    with pytest.raises(codes.MeasureError):
        codes.supply_steps(supply_table([(3, 1), (8, -1)], step_mv=15.0), VDD, [(3, 1), (8, -1)])


def test_supply_step_a_cycle_late_fails():
    with pytest.raises(codes.MeasureError):
        codes.supply_steps(supply_table([(4, 1), (8, -1)]), VDD, [(3, 1), (8, -1)])


def test_supply_moving_outside_its_plan_fails():
    with pytest.raises(codes.MeasureError):
        codes.supply_steps(supply_table([(3, 1), (5, -1), (6, 1), (8, -1)]), VDD, [(3, 1), (8, -1)])


def test_supply_step_after_the_run_ends_fails():
    with pytest.raises(codes.MeasureError):
        codes.supply_steps(supply_table([(3, 1)], rises=12), VDD, [(3, 1), (11, -1)])


def test_run_without_the_supply_fails():
    table = supply_table([(3, 1)])
    del table["v(vdd_analog)"]
    with pytest.raises(codes.MeasureError):
        codes.supply_steps(table, VDD, [(3, 1)])


def test_supply_step_codes_expected_in_order(tmp_path):
    assert codes.expected_codes("supply_step", tmp_path, tmp_path) == [47, 32, 23, 40]


def test_main_reads_supply_steps_and_errors(tmp_path, monkeypatch, capsys):
    # write_run's clock is high at time 0, so its first rise that counts is one period in
    supply = stepped_supply(make_stimulus.supply_step_periods(), first_rise=PERIOD)
    write_run(tmp_path / "codes.txt", [47, 32, 23, 41], start=40e-9, supply=supply)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    codes.main(["codes", "supply_step"])
    out = capsys.readouterr().out
    assert "supply_steps = 4" in out and "errors = 1" in out


def test_main_fails_when_the_supply_stands_still(tmp_path, monkeypatch):
    write_run(tmp_path / "codes.txt", [47, 32, 23, 40], start=40e-9, supply=stepped_supply([]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(codes.MeasureError):
        codes.main(["codes", "supply_step"])


SET_DELAY = 1.2e-9
SET_ZERO = 13
SET_SPACING = 19


def set_run(path, values, dips=(), valid_falls=True):
    """A pattern-set run: CLK from 0, conversion k's phase 0 at CLK rise 13 + 19k, VALID and CODE SET_DELAY
    after its phase 14 rise, and both probed plates at 2 mV. dips holds (plate, conversion, phase, mV), a dip
    of that plate half a period after the CLK rise of that phase."""
    rises = [(SET_ZERO + SET_SPACING * index + 14) * PERIOD + SET_DELAY for index in range(len(values))]
    time = np.arange(0, rises[-1] + 1.5 * PERIOD, 50e-12)
    clock = square(time, np.arange(0, time[-1], PERIOD), PERIOD / 2)
    valid = square(time, rises, PERIOD if valid_falls else 10 * PERIOD)
    bits = np.zeros((7, len(time)))
    for rise, value in zip(rises, values):
        for bit in range(7):
            bits[bit][time >= rise] = VDD * ((value >> bit) & 1)
    plates = {name: np.full_like(time, 2e-3) for name in codes.BOTTOM_PLATES}
    for plate, conversion, phase, millivolts in dips:
        middle = (SET_ZERO + SET_SPACING * conversion + phase + 0.5) * PERIOD
        plates[codes.BOTTOM_PLATES[plate]][np.abs(time - middle) < 0.2e-9] = millivolts * 1e-3
    columns = {"time": time, "v(clk)": clock, "v(valid)": valid} | {f"v(code{bit})": bits[bit] for bit in range(7)}
    columns |= plates
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments=" ")
    return path


def set_main(tmp_path, monkeypatch, capsys, values, **options):
    set_run(tmp_path / "codes.txt", values, **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    codes.main(["codes", "pattern_set"])
    return capsys.readouterr().out


def printed(out, name):
    return float(next(line.split("=")[1] for line in out.splitlines() if line.startswith(name + " =")))


def position(pattern):
    return 1 + make_stimulus.PATTERN_SET_ORDER.index(pattern)


def test_pattern_set_expected_in_order(tmp_path):
    assert codes.expected_codes("pattern_set", tmp_path, tmp_path) == [27, 0, 32, 1, 63, 0, 64, 1]


def test_pattern_set_known_answer(tmp_path, monkeypatch, capsys):
    out = set_main(tmp_path, monkeypatch, capsys, [27, 0, 32, 1, 63, 0, 64, 1])
    assert "errors = 0" in out
    assert printed(out, "lowest_bottom_mv") == pytest.approx(2.0)
    assert printed(out, "highest_bottom_mv") == pytest.approx(2.0)


def test_pattern_set_one_wrong_code(tmp_path, monkeypatch, capsys):
    out = set_main(tmp_path, monkeypatch, capsys, [27, 0, 32, 1, 62, 0, 64, 1])
    assert "errors = 1" in out


@pytest.mark.parametrize("values", [[27, 0, 32, 1, 63, 0, 64], [27, 0, 32, 1, 63, 0, 64, 1, 1]])
def test_pattern_set_missing_or_extra_code_fails(tmp_path, monkeypatch, capsys, values):
    with pytest.raises(codes.MeasureError):
        set_main(tmp_path, monkeypatch, capsys, values)


def test_pattern_set_last_valid_that_never_falls_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(codes.MeasureError):
        set_main(tmp_path, monkeypatch, capsys, [27, 0, 32, 1, 63, 0, 64, 1], valid_falls=False)


def test_search_windows_from_the_valid_edge(tmp_path):
    table = codes.read_table(set_run(tmp_path / "codes.txt", [27, 0]))
    _, rises = codes.codes_at_valid(table, VDD)
    windows = codes.search_windows(table, VDD, rises)
    # phase 5 to phase 13 of each conversion, at CLK rises 18 to 26 and 37 to 45
    assert windows[0] == pytest.approx((18 * PERIOD, 26 * PERIOD), abs=0.05e-9)
    assert windows[1] == pytest.approx((37 * PERIOD, 45 * PERIOD), abs=0.05e-9)


@pytest.mark.parametrize("plate", [0, 1])
@pytest.mark.parametrize("pattern", [1, 2, 6])
def test_low_and_high_plates_within_the_zero_weight_searches(tmp_path, monkeypatch, capsys, plate, pattern):
    # at the first and the last cycle of the search, so that a window one cycle off misses one of them
    dips = [(plate, position(pattern), 5, -15), (1 - plate, position(pattern), 12, 17)]
    out = set_main(tmp_path, monkeypatch, capsys, [27, 0, 32, 1, 63, 0, 64, 1], dips=dips)
    assert printed(out, "lowest_bottom_mv") == pytest.approx(-15)
    assert printed(out, "highest_bottom_mv") == pytest.approx(17)


def test_plates_in_both_orders_over_the_searches(tmp_path, monkeypatch, capsys):
    values = [27, 0, 32, 1, 63, 0, 64, 1]
    early = [(0, position(1), 6, -12), (0, position(6), 6, -7)]
    late = [(0, position(1), 6, -7), (0, position(6), 6, -12)]
    assert printed(set_main(tmp_path, monkeypatch, capsys, values, dips=early), "lowest_bottom_mv") == pytest.approx(-12)
    assert printed(set_main(tmp_path, monkeypatch, capsys, values, dips=late), "lowest_bottom_mv") == pytest.approx(-12)


@pytest.mark.parametrize("conversion, phase", [(0, 8), (position(0), 8), (position(3), 8), (position(4), 8),
                                               (position(5), 8), (position(1), 3), (position(1), 14)])
def test_plates_outside_the_zero_weight_searches_do_not_count(tmp_path, monkeypatch, capsys, conversion, phase):
    dips = [(0, conversion, phase, -40), (1, conversion, phase, 40)]
    out = set_main(tmp_path, monkeypatch, capsys, [27, 0, 32, 1, 63, 0, 64, 1], dips=dips)
    assert printed(out, "lowest_bottom_mv") == pytest.approx(2.0)
    assert printed(out, "highest_bottom_mv") == pytest.approx(2.0)


def test_run_without_a_plate_fails(tmp_path):
    table = codes.read_table(set_run(tmp_path / "codes.txt", [27, 0, 32, 1, 63, 0, 64, 1]))
    del table[codes.BOTTOM_PLATES[1]]
    _, rises = codes.codes_at_valid(table, VDD)
    with pytest.raises(codes.MeasureError):
        codes.pattern_set_plates(table, VDD, rises)


def test_plate_window_after_the_run_fails(tmp_path):
    table = codes.read_table(set_run(tmp_path / "codes.txt", [27, 0]))
    with pytest.raises(codes.MeasureError):
        codes.plate_extremes(table, [(table["time"][-1] + 1e-9, table["time"][-1] + 5e-9)])
