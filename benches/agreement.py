import math
import sys

from benches.make_stimulus import PATTERNS, ROWS, pattern_counts
from model import column
from model.blocks import BENCHES, BlockError, Corner, assemble, need, simulate
from model.runs import Runs, together
from model.table import MeasureError


def pattern_rows(pattern):
    """Rows holding a one and rows driven, by the pattern table."""
    _, drives = PATTERNS[pattern]
    return pattern_counts()[pattern], sum(1 for row in range(ROWS) if drives(row))


def line_parameters(runs, blocks):
    """The model's terms of the line voltage at this corner; mismatch, offset and noise do not move the line.

    blocks holds the results of the calls that block_calls lists, in its order.
    """
    (group_units, half_units, step_mv), line, coupling, droop = blocks
    levels, capacitance, follow, reference_ff, unit_ff = line
    return column.Parameters(
        corner=runs.corner.name, vdd=runs.corner.vdd, kelvin=runs.corner.kelvin, unit_ff=unit_ff,
        unit_sigma=0.0, half_sigma=0.0, step_mv=step_mv, line_levels_mv=levels, line_ff=capacitance,
        reference_follow=follow, reference_ff=reference_ff, group_units=group_units, half_units=half_units,
        coupling_units=coupling, offset_mean_mv=0.0, offset_sigma_mv=0.0, noise_mv=0.0,
        droop_full_mv_per_ns=droop[0], droop_empty_mv_per_ns=droop[1],
    ).check()


def block_calls(runs):
    return [(runs.weights,), (runs.line,), (runs.coupling_units,), (runs.droop_mv_per_ns,)]


def pattern_run(corner, pattern):
    text = assemble(BENCHES / "agreement.sp", corner, parameters={"pattern": pattern})
    return simulate(f"pattern_{pattern}", text, corner)[1]


def error_counts(parameters, pattern, found):
    """Model minus transistors in the shared line voltage, LINE against its stored level in counts of the
    line's step."""
    ones, driven = pattern_rows(pattern)
    moved_mv = need(found, "line_shared_mv", "agreement") - need(found, "line_stored_mv", "agreement")
    return (column.shared_line_mv(parameters, ones, driven) - moved_mv) / parameters.step_mv


def difference_error_counts(parameters, pattern, found):
    """Model minus transistors in LINE - REF from the stored level to the shared level, in counts of it."""
    ones, driven = pattern_rows(pattern)
    moved_mv = need(found, "shared_mv", "agreement") - need(found, "stored_mv", "agreement")
    elapsed_ns = need(found, "share_delay_ns", "agreement") - need(found, "stored_delay_ns", "agreement")
    predicted_mv = column.shared_mv(parameters, ones, driven, elapsed_ns)
    return (predicted_mv - moved_mv) / parameters.count_mv


def largest(errors):
    """The error farthest from zero, either way."""
    if not errors or not all(math.isfinite(error) for error in errors):
        raise BlockError(f"the agreement needs a finite error for each pattern, not {errors}")
    return max(abs(error) for error in errors)


def main():
    corner = Corner()
    runs = Runs(corner)
    patterns = range(len(PATTERNS))
    # the pattern runs are the longest, so they go first
    results = together([(pattern_run, corner, pattern) for pattern in patterns] + block_calls(runs))
    parameters = line_parameters(runs, results[len(patterns):])
    print("error_counts: LINE against its stored level, model minus transistors, in counts of the line's step")
    print("difference_error_counts: LINE - REF, model minus transistors, in counts of LINE - REF")
    line_errors, difference_errors = [], []
    for pattern, found in zip(patterns, results):
        line_errors.append(error_counts(parameters, pattern, found))
        difference_errors.append(difference_error_counts(parameters, pattern, found))
        print(f"pattern{pattern}_error_counts = {line_errors[-1]:.4f}")
        print(f"pattern{pattern}_difference_error_counts = {difference_errors[-1]:.4f}")
    print(f"max_error_counts = {largest(line_errors):.4f}")
    print(f"max_difference_error_counts = {largest(difference_errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, MeasureError, column.ParameterError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
