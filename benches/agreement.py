import sys

from benches.codes import MeasureError
from benches.make_stimulus import PATTERNS, ROWS, pattern_counts
from model import column
from model.blocks import BENCHES, BlockError, Corner, assemble, need, simulate
from model.runs import Runs, together


def pattern_rows(pattern):
    """Rows holding a one and rows driven, by the pattern table."""
    _, drives = PATTERNS[pattern]
    return pattern_counts()[pattern], sum(1 for row in range(ROWS) if drives(row))


def line_parameters(runs, blocks):
    """The model's terms of the line voltage at this corner; offset and noise do not move the line.

    blocks holds the results of the calls that block_calls lists, in its order.
    """
    (group_units, half_units, step_mv), (levels, capacitance, follow), (unit_ff, _, _), coupling, droop = blocks
    return column.Parameters(
        corner=runs.corner.name, vdd=runs.corner.vdd, unit_ff=unit_ff, unit_sigma=0.0, half_sigma=0.0,
        step_mv=step_mv, line_levels_mv=levels, line_ff=capacitance, reference_follow=follow,
        group_units=group_units, half_units=half_units, coupling_units=coupling,
        offset_mean_mv=0.0, offset_sigma_mv=0.0, noise_mv=0.0, droop_mv_per_ns=droop,
    ).check()


def block_calls(runs):
    return [(runs.weights,), (runs.line,), (runs.units,), (runs.coupling_units,), (runs.droop_mv_per_ns,)]


def pattern_run(corner, pattern):
    text = assemble(BENCHES / "agreement.sp", corner, parameters={"pattern": pattern})
    return simulate(f"pattern_{pattern}", text, corner)[1]


def error_counts(parameters, pattern, found):
    """Model minus transistors in the line's move from its stored level to the shared level, in counts."""
    ones, driven = pattern_rows(pattern)
    moved_mv = need(found, "shared_mv", "agreement") - need(found, "stored_mv", "agreement")
    elapsed_ns = need(found, "share_delay_ns", "agreement") - need(found, "stored_delay_ns", "agreement")
    predicted_mv = column.shared_mv(parameters, ones, driven, elapsed_ns)
    return (predicted_mv - moved_mv) / parameters.count_mv


def main():
    corner = Corner()
    runs = Runs(corner)
    patterns = range(len(PATTERNS))
    # the pattern runs are the longest, so they go first
    results = together([(pattern_run, corner, pattern) for pattern in patterns] + block_calls(runs))
    parameters = line_parameters(runs, results[len(patterns):])
    worst = 0.0
    for pattern, found in zip(patterns, results):
        error = error_counts(parameters, pattern, found)
        print(f"pattern{pattern}_error_counts = {error:.4f}")
        worst = max(worst, abs(error))
    print(f"max_error_counts = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, MeasureError, column.ParameterError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
