import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.make_stimulus import (CYCLES_PER_CONVERSION, EVERY_COUNT_CHUNK, GROUPS, PATTERN_SET_ORDER, ROWS,
                                   SUPPLY_EDGE_NS, SUPPLY_STEP_MV, SUPPLY_STEPS, VALID_PHASE, hard_counts,
                                   pattern_set_counts, supply_step_periods, trial_phase)
from model.table import MeasureError, read_table, rising_edges

VALID_TO_START_CYCLES = 14
# the search, from the CLK rise that drives the rows (phase 5) to the one that registers bit 0 (phase 13)
SEARCH_PHASES = (5, 13)
# patterns whose driven rows 1 and 62 hold a weight of 0, and those rows' bottom plates
ZERO_WEIGHT_PATTERNS = (1, 2, 6)
BOTTOM_PLATES = ("v(xcolumn.xarray.xcell1_bot)", "v(xcolumn.xarray.xcell62_bot)")
CODE_BITS = 7
# a step of the analog supply is read within this of its plan, and so is the sum of all its moves
SUPPLY_TOLERANCE_MV = 1
# bit 6 is decided in phase 6, and each later bit a cycle after it
DECISION_PHASE = 6
# a trial has settled once LINE stays within this of its level when the preamplifier is released
SETTLE_BAND_COUNTS = 0.1
# LINE off the line of its decided trials by more than this voids the margins, which rest on that line
FIT_TOLERANCE_COUNTS = 0.5
TRIAL_NETS = ("v(clk)", "v(xcolumn.line)", "v(xcolumn.outp)", "v(xcolumn.outn)", "v(xcolumn.xcomparator.strobe)")


def codes_at_valid(table, vdd):
    """The code read at the middle of each VALID pulse, bit 6 first in weight."""
    time, valid = table["time"], table["v(valid)"]
    threshold = vdd / 2
    rises = rising_edges(time, valid, threshold)
    falls = rising_edges(time, -valid, -threshold)
    codes = []
    for rise in rises:
        after = falls[falls > rise]
        if not len(after):
            break
        middle = (rise + after[0]) / 2
        code = 0
        for bit in range(CODE_BITS):
            level = np.interp(middle, time, table[f"v(code{bit})"])
            code |= int(level > threshold) << bit
        codes.append(code)
    return codes, rises


def count_errors(codes, expected):
    """Wrong codes, where a missing code counts as wrong and an extra code too."""
    wrong = sum(got != want for got, want in zip(codes, expected))
    return wrong + abs(len(codes) - len(expected))


def conversion_window(table, vdd, valid_rises):
    """Start and end of the whole conversions whose codes come out at valid_rises, in clock cycles of CLK."""
    clock = rising_edges(table["time"], table["v(clk)"], vdd / 2)
    if len(clock) < 3 or not len(valid_rises):
        raise MeasureError("the clock or VALID never rises")
    period = float(np.median(np.diff(clock)))
    start = valid_rises[0] - VALID_TO_START_CYCLES * period
    stop = start + CYCLES_PER_CONVERSION * len(valid_rises) * period
    if start < table["time"][0] or stop > table["time"][-1]:
        raise MeasureError("the conversions run outside the recorded window")
    return start, stop


def conversion_energy(table, vdd, window, conversions, supply="i(vanalog)"):
    """Energy per conversion in J, from the charge that the supply gives over the window."""
    start, stop = window
    time, current = table["time"], table[supply]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(grid, time, current)
    charge = float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(grid)))
    return vdd * charge / conversions


def falling_edges_within(table, name, vdd, window):
    """How many times the signal falls through vdd/2 inside the window."""
    falls = rising_edges(table["time"], -table[name], -vdd / 2)
    return int(np.sum((falls > window[0]) & (falls < window[1])))


def supply_steps(table, vdd, planned):
    """Each planned step of the analog supply in mV, read across the CLK rise that starts it. planned holds
    (CLK rise counted from 0, sign) pairs; a step that is missing, of the wrong size or sign, or an extra move
    of the supply fails the run."""
    if "v(vdd_analog)" not in table:
        raise MeasureError("the run recorded no analog supply")
    time, supply = table["time"], table["v(vdd_analog)"]
    clock = rising_edges(time, table["v(clk)"], vdd / 2)
    edge = SUPPLY_EDGE_NS * 1e-9
    steps = []
    for start, sign in planned:
        if start >= len(clock) or clock[start] + 2 * edge > time[-1]:
            raise MeasureError(f"the run ends before the supply step at CLK rise {start}")
        before = np.interp(clock[start] - edge, time, supply)
        after = np.interp(clock[start] + 2 * edge, time, supply)
        step = 1000 * (after - before)
        if abs(step - sign * SUPPLY_STEP_MV) > SUPPLY_TOLERANCE_MV:
            raise MeasureError(f"the analog supply moved {step:.2f} mV at CLK rise {start}, not {sign * SUPPLY_STEP_MV} mV")
        steps.append(step)
    moved = 1000 * float(np.sum(np.abs(np.diff(supply))))
    if abs(moved - SUPPLY_STEP_MV * len(planned)) > SUPPLY_TOLERANCE_MV:
        raise MeasureError(f"the analog supply moved {moved:.2f} mV in all, not {SUPPLY_STEP_MV * len(planned)} mV")
    return steps


def search_windows(table, vdd, valid_rises):
    """Start and end of each conversion's search, counted in CLK rises back from the rise that raised its VALID."""
    clock = rising_edges(table["time"], table["v(clk)"], vdd / 2)
    windows = []
    for rise in valid_rises:
        valid_edge = int(np.searchsorted(clock, rise)) - 1
        first, last = (valid_edge - VALID_PHASE + phase for phase in SEARCH_PHASES)
        if first < 0:
            raise MeasureError(f"VALID at {rise * 1e9:.2f} ns comes before a whole search")
        windows.append((clock[first], clock[last]))
    return windows


def plate_extremes(table, windows, names=BOTTOM_PLATES):
    """Lowest and highest of the named plates within the windows, in mV."""
    time = table["time"]
    lows, highs = [], []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        for name in names:
            if name not in table:
                raise MeasureError(f"the run recorded no {name}")
            lows.append(float(np.min(table[name][inside])))
            highs.append(float(np.max(table[name][inside])))
    return 1000 * min(lows), 1000 * max(highs)


def pattern_set_plates(table, vdd, valid_rises):
    """Bottom-plate extremes over the searches of the zero-weight patterns, the conversions after the count of 27
    in PATTERN_SET_ORDER."""
    windows = search_windows(table, vdd, valid_rises)
    chosen = [windows[1 + PATTERN_SET_ORDER.index(pattern)] for pattern in ZERO_WEIGHT_PATTERNS]
    return plate_extremes(table, chosen)


def decided_residues(count, code):
    """Line residue in counts at each trial, bits 6 to 0, with the half count added, for the rows of count and the
    decisions that code holds. For the right code they are make_stimulus.trial_residues(count)."""
    residues, kept = [], 0
    for bit in range(GROUPS - 1, -1, -1):
        residues.append(count + 0.5 - kept - 2 ** bit)
        kept += code & 2 ** bit
    return residues


def decision_cycles(trials, vdd, valid_rises):
    """For each conversion, the CLK rise, CLK fall and next CLK rise of each decision cycle, bits 6 to 0, counted
    back from the CLK rise that raised its VALID."""
    missing = [name for name in TRIAL_NETS if name not in trials]
    if missing:
        raise MeasureError("the run recorded no " + " ".join(missing))
    time, clock = trials["time"], trials["v(clk)"]
    rises = rising_edges(time, clock, vdd / 2)
    falls = rising_edges(time, -clock, -vdd / 2)
    conversions = []
    for valid in valid_rises:
        edge = int(np.searchsorted(rises, valid)) - 1
        first = edge - VALID_PHASE + DECISION_PHASE
        if first < 0 or first + GROUPS >= len(rises):
            raise MeasureError(f"VALID at {valid * 1e9:.2f} ns has no whole search in the recorded clock")
        cycles = []
        for rise, following in zip(rises[first:first + GROUPS], rises[first + 1:first + GROUPS + 1]):
            fall = falls[(falls > rise) & (falls < following)]
            if len(fall) != 1:
                raise MeasureError(f"CLK falls {len(fall)} times in the cycle from {rise * 1e9:.2f} ns")
            cycles.append((rise, fall[0], following))
        conversions.append(cycles)
    return conversions


def line_step(trials, cycles, residues):
    """A count in V, fitted to LINE at the CLK fall of each decision cycle against the residue that the cycle
    decides, with each conversion's own stored level."""
    time, line = trials["time"], trials["v(xcolumn.line)"]
    levels = [np.interp([fall for _, fall, _ in conversion], time, line) for conversion in cycles]
    centred = [(np.array(residue) - np.mean(residue), level - np.mean(level)) for residue, level in zip(residues, levels)]
    spread = sum(float(np.sum(residue ** 2)) for residue, _ in centred)
    step = sum(float(np.sum(residue * level)) for residue, level in centred) / spread
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"LINE moves {step * 1000:.3f} mV a count with the trials")
    worst = max(float(np.max(np.abs(level - step * residue))) for residue, level in centred) / step
    if worst > FIT_TOLERANCE_COUNTS:
        raise MeasureError(f"LINE lies {worst:.2f} counts off its decided trials")
    return step


def line_settle(trials, cycles, step):
    """Latest time after the CLK rise that applies a trial at which LINE comes within SETTLE_BAND_COUNTS of its
    level at the CLK fall, in s.

    The CLK fall releases the preamplifier from its equaliser, and LINE is judged up to it. After it the
    preamplifier outputs and the latch kick LINE by up to a quarter of a count through the input pair, which
    is the comparator's load and not the trial's settling. The bit 6 trial is applied in phase 5, a cycle
    before its decision, so only the trials that a CLK rise applies in their own decision cycle are timed."""
    time, line = trials["time"], trials["v(xcolumn.line)"]
    band = SETTLE_BAND_COUNTS * step
    latest = []
    for conversion in cycles:
        for trial, (rise, fall, _) in enumerate(conversion):
            if trial_phase(trial) != DECISION_PHASE + trial:
                continue
            inside = (time > rise) & (time < fall)
            grid = np.concatenate(([rise], time[inside], [fall]))
            outside = np.abs(np.interp(grid, time, line) - np.interp(fall, time, line)) - band
            # every trial moves LINE by at least a count, so a line already settled at the rise is not the column's
            if outside[0] <= 0:
                raise MeasureError(f"LINE does not move in the trial applied at {rise * 1e9:.2f} ns")
            last = int(np.nonzero(outside > 0)[0][-1])
            share = outside[last] / (outside[last] - outside[last + 1])
            latest.append(grid[last] + share * (grid[last + 1] - grid[last]) - rise)
    if not latest:
        raise MeasureError("no trial is applied in its own decision cycle")
    return max(latest)


def strobe_difference(trials, vdd, cycles, residues):
    """Smallest OUTP - OUTN in mV, taken with the sign of the residue, at the latch strobe of each trial that
    leaves half a count; a difference of the wrong sign reads negative."""
    time = trials["time"]
    difference = trials["v(xcolumn.outp)"] - trials["v(xcolumn.outn)"]
    # The difference is read as STROBE rises through VDD/2. It is largest there, and the latch's kickback
    # lowers it by 3 to 4 mV in the next 50 ps at ss_cold and 176 MHz.
    strobes = rising_edges(time, trials["v(xcolumn.xcomparator.strobe)"], vdd / 2)
    found = []
    for conversion, residue in zip(cycles, residues):
        for (rise, _, following), level in zip(conversion, residue):
            if abs(level) != 0.5:
                continue
            within = strobes[(strobes > rise) & (strobes < following)]
            if len(within) != 1:
                raise MeasureError(f"STROBE rises {len(within)} times in the cycle from {rise * 1e9:.2f} ns")
            found.append(np.sign(level) * float(np.interp(within[0], time, difference)))
    if not found:
        raise MeasureError("no trial leaves half a count")
    return 1000 * min(found)


def trial_margins(trials, vdd, valid_rises, counts, codes):
    """Line settling in s, strobe difference in mV and the count in V, over the conversions of counts read as codes."""
    if not len(counts) == len(codes) == len(valid_rises):
        raise MeasureError(f"{len(codes)} codes and {len(valid_rises)} VALID pulses read, not {len(counts)}")
    residues = [decided_residues(count, code) for count, code in zip(counts, codes)]
    cycles = decision_cycles(trials, vdd, valid_rises)
    step = line_step(trials, cycles, residues)
    return line_settle(trials, cycles, step), strobe_difference(trials, vdd, cycles, residues), step


def whole_parameter(deck, name, stop):
    """The whole number that signoff set last for name in the run's deck, from 0 to stop - 1; the last .param wins."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", Path(deck).read_text())
    if not found:
        raise MeasureError(f"{deck} sets no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{deck} sets {name} to {found[-1]}") from None
    whole = int(value)
    if whole != value or not 0 <= whole < stop:
        raise MeasureError(f"{name} {found[-1]} is outside 0 to {stop - 1}")
    return whole


def expected_codes(bench, folder, root):
    if bench == "pattern_set":
        return pattern_set_counts()
    if bench == "random":
        path = root / "benches" / "rows" / "random_expected.txt"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        lines = [line for line in path.read_text().split("\n") if not line.startswith("*")]
        try:
            return [int(word) for line in lines for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path} holds a code that is not a whole number") from None
    if bench == "write_hold":
        return [0, 32]
    if bench == "hard_counts":
        return hard_counts()
    if bench == "supply_step":
        return [count for count, _ in SUPPLY_STEPS]
    if bench == "every_count":
        first = whole_parameter(folder / "run.sp", "first", ROWS + 1)
        return list(range(first, min(first + EVERY_COUNT_CHUNK, ROWS + 1)))
    raise MeasureError(f"no expected codes for bench {bench}")


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m benches.codes BENCH")
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path(__file__).resolve().parent.parent
    table = read_table(folder / "codes.txt")
    expected = expected_codes(bench, folder, root)
    codes, rises = codes_at_valid(table, vdd)
    print("codes read: " + " ".join(map(str, codes)) + "; expected: " + " ".join(map(str, expected)))
    if bench == "pattern_set":
        # each code is checked against its own count, so a missing or extra code fails the run
        if len(codes) != len(expected) or len(rises) != len(expected):
            raise MeasureError(f"{len(codes)} codes and {len(rises)} VALID pulses read, not {len(expected)}")
        lowest, highest = pattern_set_plates(table, vdd, rises)
        print(f"lowest_bottom_mv = {lowest:.3f}")
        print(f"highest_bottom_mv = {highest:.3f}")
    if bench == "supply_step":
        steps = supply_steps(table, vdd, supply_step_periods())
        print("analog supply steps read: " + " ".join(f"{step:+.2f}" for step in steps) + " mV")
        print(f"supply_steps = {len(steps)}")
    print(f"errors = {count_errors(codes, expected)}")
    if bench == "random":
        window = conversion_window(table, vdd, rises)
        print(f"energy_pj = {conversion_energy(table, vdd, window, len(rises)) * 1e12:.4f}")
        print(f"store_pulses = {falling_edges_within(table, 'v(store_l)', vdd, window)}")
    if bench == "hard_counts":
        settle, difference, step = trial_margins(read_table(folder / "trials.txt"), vdd, rises, expected, codes)
        print(f"line step read: {step * 1000:.3f} mV a count")
        print(f"line_settle_ns = {settle * 1e9:.3f}")
        print(f"strobe_difference_mv = {difference:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError) as error:
        print(f"codes: {error}", file=sys.stderr)
        sys.exit(1)
