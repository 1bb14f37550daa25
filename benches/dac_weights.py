import os
import sys
from pathlib import Path

from model.table import MeasureError, read_table
from model.weights import weights

GROUP_NAMES = {64: "64", 32: "32", 16: "16", 8: "8", 4: "4", 2: "2", 1: "1", 0.5: "half"}


def errors(measured):
    """Measured minus nominal weight of each group, keyed by its nominal weight."""
    return {nominal: weight - nominal for nominal, weight in measured.items()}


def ratio_errors(measured):
    """Each group's and the half unit's weight against its binary share of the DAC's own mean unit, in counts.

    The mean unit is the weight of the 127 units over 127, so the cells' unit cancels and only the DAC's
    matching with itself is left.
    """
    groups = [nominal for nominal in measured if nominal >= 1]
    units = sum(groups)
    if not groups or 0.5 not in measured:
        raise MeasureError("the groups and the half unit are needed for the ratio")
    mean = sum(measured[nominal] for nominal in groups) / units
    if not mean > 0:
        raise MeasureError("the dac does not move the line")
    return {nominal: weight / mean - nominal for nominal, weight in measured.items()}


def worst(found):
    """The largest error in size, with its sign."""
    if not found:
        raise MeasureError("no group was measured")
    return max(found.values(), key=abs)


def main(argv=()):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    measured, unit = weights(read_table(folder / "dac_weights.txt"), vdd)
    if list(argv) == ["ratio"]:
        found = ratio_errors(measured)
        for nominal in sorted(found, reverse=True):
            print(f"group{GROUP_NAMES[nominal]}_ratio_error_counts = {found[nominal]:.4f}")
        print(f"max_error_counts = {abs(worst(found)):.4f}")
        return
    if argv:
        raise MeasureError(f"unknown arguments {' '.join(argv)}")
    found = errors(measured)
    print(f"cell_unit_mv = {unit * 1000:.4f}")
    for nominal in sorted(measured, reverse=True):
        print(f"group{GROUP_NAMES[nominal]}_weight_counts = {measured[nominal]:.4f}")
    print(f"group64_error_counts = {found[64]:.4f}")
    print(f"max_error_counts = {abs(worst(found)):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        sys.exit(1)
