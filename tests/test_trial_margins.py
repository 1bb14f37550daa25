import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import codes, make_stimulus

VDD = 1.62
PERIOD = 6e-9
STEP = 8e-3
STORED = 1.0
# the line moves this long after the CLK rise that applies a trial, and VALID this long after its CLK rise
CONTROL_DELAY = 1.5e-9
VALID_DELAY = 1e-9
STROBE_DELAY = 0.7e-9
STROBE_EDGE = 0.1e-9
# the equaliser releases the preamplifier outputs a gate delay after the CLK fall
RELEASE_DELAY = 50e-12
FAST_TAU = 0.05e-9
FIRST_ZERO = 4
# the CLK rises are read 5 ps early, midway between the samples of a step
TIME_TOLERANCE_NS = 0.01
HALF_COUNT_MV = 30.0
ROOT = Path(__file__).resolve().parent.parent


def square(time, starts, width):
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = VDD
    return level


def ramp(time, start, stop):
    return np.clip((time - start) / (stop - start), 0, 1)


def hard_run(folder, values=None, taus=None, differences=None, kick_mv=1.5, swap=False, drop=(), strobe_cycles=None):
    """codes.txt and trials.txt of the hard counts read as values. Conversion k's phase 0 is at CLK rise
    FIRST_ZERO + 16k. LINE holds STORED + STEP times the decided residue, and moves CONTROL_DELAY after the CLK
    rise that applies a trial, exponentially with taus[(conversion, trial)] or FAST_TAU. From each decision
    cycle's release LINE sits kick_mv higher, and OUTP - OUTN rises linearly from 0 to reach
    differences[(conversion, trial)] (HALF_COUNT_MV a half count) with the residue's sign at the strobe's
    VDD/2 crossing, STROBE_DELAY after the fall."""
    counts = make_stimulus.hard_counts()
    values = counts if values is None else values
    taus = taus or {}
    differences = differences or {}
    conversions = len(values)
    time = np.arange(0, (FIRST_ZERO + 16 * conversions + 3) * PERIOD, 10e-12)
    rises = np.arange(0, time[-1], PERIOD)
    clock = square(time, rises, PERIOD / 2)
    valid_starts = [(FIRST_ZERO + 16 * index + make_stimulus.VALID_PHASE) * PERIOD + VALID_DELAY
                    for index in range(conversions)]
    valid = square(time, valid_starts, PERIOD)
    bits = np.zeros((7, len(time)))
    for start, value in zip(valid_starts, values):
        for bit in range(7):
            bits[bit][time >= start] = VDD * ((value >> bit) & 1)
    line = np.full_like(time, STORED)
    difference = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for index, (count, value) in enumerate(zip(counts, values)):
        zero = (FIRST_ZERO + 16 * index) * PERIOD
        residues = codes.decided_residues(count, value)
        level = 0.0
        for trial, residue in enumerate(residues):
            moved = zero + make_stimulus.trial_phase(trial) * PERIOD + CONTROL_DELAY
            tau = taus.get((index, trial), FAST_TAU)
            after = time >= moved
            line[after] = STORED + STEP * (residue + (level - residue) * np.exp(-(time[after] - moved) / tau))
            level = residue
        for trial, residue in enumerate(residues):
            rise = zero + (codes.DECISION_PHASE + trial) * PERIOD
            fall = rise + PERIOD / 2
            crossing = fall + STROBE_DELAY
            if strobe_cycles is None or trial in strobe_cycles:
                strobe += VDD * (ramp(time, crossing - STROBE_EDGE / 2, crossing + STROBE_EDGE / 2)
                                 - ramp(time, rise + PERIOD + 0.4e-9, rise + PERIOD + 0.5e-9))
            held = (time >= fall) & (time < rise + PERIOD)
            line[(time >= fall + RELEASE_DELAY) & (time < rise + PERIOD)] += kick_mv * 1e-3
            size = differences.get((index, trial), HALF_COUNT_MV if abs(residue) == 0.5 else 500.0)
            difference[held] = np.sign(residue) * size * 1e-3 * (time[held] - fall) / STROBE_DELAY
        line[time >= zero + 15 * PERIOD] = STORED
    outp, outn = 1.2 + difference / 2, 1.2 - difference / 2
    if swap:
        outp, outn = outn, outp
    columns = {"time": time, "v(clk)": clock, "v(valid)": valid} | {f"v(code{bit})": bits[bit] for bit in range(7)}
    write(folder / "codes.txt", columns)
    trials = {"time": time, "v(clk)": clock, "v(xcolumn.line)": line, "v(xcolumn.outp)": outp,
              "v(xcolumn.outn)": outn, "v(xcolumn.xcomparator.strobe)": strobe}
    write(folder / "trials.txt", {name: values for name, values in trials.items() if name not in drop})
    return folder


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments=" ")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    codes.main(["codes", "hard_counts"])
    out = capsys.readouterr().out
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def settle_time(counts_moved, tau):
    """Time after the CLK rise at which a move of counts_moved with time constant tau comes within the band of
    its level at the CLK fall, which still lacks counts_moved * exp(-(PERIOD / 2 - CONTROL_DELAY) / tau)."""
    short = counts_moved * np.exp(-(PERIOD / 2 - CONTROL_DELAY) / tau)
    return CONTROL_DELAY + tau * np.log(counts_moved / (codes.SETTLE_BAND_COUNTS + short))


def test_residues_of_the_right_code_are_the_trial_plan():
    for count in range(make_stimulus.ROWS + 1):
        assert codes.decided_residues(count, count) == make_stimulus.trial_residues(count)


def test_residues_follow_a_wrong_decision():
    # 32 read as 31: the bit 5 trial at +0.5 is rejected, and every later trial keeps its group
    assert codes.decided_residues(32, 31) == [-31.5, 0.5, 16.5, 8.5, 4.5, 2.5, 1.5]


def test_known_answer(tmp_path, monkeypatch, capsys):
    # the 4 group's trial of the fourth count settles slowest, 4 counts with 0.3 ns
    figures = run_main(hard_run(tmp_path, taus={(3, 4): 0.3e-9}), monkeypatch, capsys)
    assert figures["errors"] == 0
    assert figures["line_settle_ns"] == pytest.approx(settle_time(4, 0.3e-9) * 1e9, abs=TIME_TOLERANCE_NS)
    assert figures["strobe_difference_mv"] == pytest.approx(HALF_COUNT_MV, abs=0.05)


def test_line_step_read_from_the_run(tmp_path):
    hard_run(tmp_path)
    table = codes.read_table(tmp_path / "codes.txt")
    found, rises = codes.codes_at_valid(table, VDD)
    _, _, step = codes.trial_margins(codes.read_table(tmp_path / "trials.txt"), VDD, rises,
                                     make_stimulus.hard_counts(), found)
    assert step == pytest.approx(STEP, rel=1e-3)


def test_bit_6_trial_is_not_timed(tmp_path, monkeypatch, capsys):
    # the bit 6 trial has until the phase 6 strobe, and its slow settling in phase 5 is not the figure
    figures = run_main(hard_run(tmp_path, taus={(0, 0): 0.5e-9}), monkeypatch, capsys)
    assert figures["line_settle_ns"] == pytest.approx(settle_time(32, FAST_TAU) * 1e9, abs=TIME_TOLERANCE_NS)


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_latest_settling_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    # 8 counts with 0.25 ns settle later than 16 counts with 0.2 ns, whichever conversion holds them
    figures = run_main(hard_run(tmp_path, taus={(first, 3): 0.25e-9, (second, 2): 0.2e-9}), monkeypatch, capsys)
    assert settle_time(8, 0.25e-9) > settle_time(16, 0.2e-9) + 20e-12
    assert figures["line_settle_ns"] == pytest.approx(settle_time(8, 0.25e-9) * 1e9, abs=TIME_TOLERANCE_NS)


def half_count_trials(conversion):
    count = make_stimulus.hard_counts()[conversion]
    return [trial for trial, residue in enumerate(make_stimulus.trial_residues(count)) if abs(residue) == 0.5]


@pytest.mark.parametrize("first, second", [(23.0, 27.0), (27.0, 23.0)])
def test_smallest_difference_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    differences = {(1, half_count_trials(1)[0]): first, (5, half_count_trials(5)[-1]): second}
    figures = run_main(hard_run(tmp_path, differences=differences), monkeypatch, capsys)
    assert figures["strobe_difference_mv"] == pytest.approx(23.0, abs=0.05)


def test_difference_of_the_wrong_sign_reads_negative(tmp_path, monkeypatch, capsys):
    figures = run_main(hard_run(tmp_path, swap=True), monkeypatch, capsys)
    assert figures["strobe_difference_mv"] < -HALF_COUNT_MV + 0.1


def test_kick_after_the_release_is_not_settling(tmp_path, monkeypatch, capsys):
    # two tenths of a count after each CLK fall move neither figure
    quiet = run_main(hard_run(tmp_path, kick_mv=0.0), monkeypatch, capsys)
    kicked = run_main(hard_run(tmp_path, kick_mv=1.6), monkeypatch, capsys)
    assert kicked["line_settle_ns"] == pytest.approx(quiet["line_settle_ns"], abs=0.005)
    assert kicked["strobe_difference_mv"] == pytest.approx(quiet["strobe_difference_mv"], abs=0.05)


def test_wrong_code_keeps_the_margins_on_its_own_trials(tmp_path, monkeypatch, capsys):
    values = make_stimulus.hard_counts()
    values[0] = 31
    figures = run_main(hard_run(tmp_path, values=values), monkeypatch, capsys)
    assert figures["errors"] == 1
    assert figures["line_settle_ns"] == pytest.approx(settle_time(32, FAST_TAU) * 1e9, abs=TIME_TOLERANCE_NS)


@pytest.mark.parametrize("name", ["v(xcolumn.line)", "v(xcolumn.outp)", "v(xcolumn.xcomparator.strobe)"])
def test_missing_net_fails(tmp_path, monkeypatch, capsys, name):
    with pytest.raises(codes.MeasureError):
        run_main(hard_run(tmp_path, drop=(name,)), monkeypatch, capsys)


def test_missing_strobe_in_a_half_count_cycle_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(codes.MeasureError):
        run_main(hard_run(tmp_path, strobe_cycles=(0, 2, 3, 4, 5)), monkeypatch, capsys)


def test_still_line_fails(tmp_path, monkeypatch, capsys):
    hard_run(tmp_path)
    table = codes.read_table(tmp_path / "trials.txt")
    table["v(xcolumn.line)"] = np.full_like(table["time"], STORED)
    write(tmp_path / "trials.txt", table)
    with pytest.raises(codes.MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


def test_line_off_its_trials_fails(tmp_path):
    # the line of the hard counts judged against the decisions of another set of codes
    hard_run(tmp_path)
    table = codes.read_table(tmp_path / "codes.txt")
    _, rises = codes.codes_at_valid(table, VDD)
    wrong = list(reversed(make_stimulus.hard_counts()))
    with pytest.raises(codes.MeasureError):
        codes.trial_margins(codes.read_table(tmp_path / "trials.txt"), VDD, rises, make_stimulus.hard_counts(), wrong)


def test_garbled_trials_fail(tmp_path, monkeypatch, capsys):
    hard_run(tmp_path)
    lines = (tmp_path / "trials.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "trials.txt").write_text("\n".join(lines))
    with pytest.raises(codes.MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


def test_post_without_trials_exits_non_zero(tmp_path):
    hard_run(tmp_path)
    (tmp_path / "trials.txt").unlink()
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    done = subprocess.run([sys.executable, "-m", "benches.codes", "hard_counts"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "line_settle_ns" not in done.stdout and "strobe_difference_mv" not in done.stdout
