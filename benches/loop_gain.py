import math
import os
import sys

import numpy

FILE_NAME = "loop_gain.txt"


def read_return_ratio(path):
    """Rows of frequency in Hz and the real and imaginary parts of the return ratio.

    The return ratio is signed so that it is positive and real at low frequency when the
    feedback is negative.
    """
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] < 3:
        raise ValueError(f"{path}: expected rows of frequency, real and imaginary part")
    if not numpy.all(numpy.isfinite(table[:, :3])):
        raise ValueError(f"{path}: values that are not finite")
    frequency = table[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def phase_margin(frequency, ratio):
    """Return (phase margin in degrees, unity-gain frequency in Hz) at the first fall through one."""
    magnitude = numpy.abs(ratio)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is at or below unity at the lowest frequency")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    if abs(phase[0]) > 90:
        raise ValueError("the return ratio starts near 180 degrees, so the feedback is positive")

    below = numpy.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to unity in the swept range")
    upper = below[0]
    lower = upper - 1

    # interpolate on log frequency and log magnitude
    position = (0 - math.log10(magnitude[lower])) / (
        math.log10(magnitude[upper]) - math.log10(magnitude[lower]))
    log_unity = math.log10(frequency[lower]) + position * (
        math.log10(frequency[upper]) - math.log10(frequency[lower]))
    unity_phase = phase[lower] + position * (phase[upper] - phase[lower])
    return 180.0 + unity_phase, 10 ** log_unity


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, FILE_NAME)
    try:
        frequency, ratio = read_return_ratio(path)
        margin, unity = phase_margin(frequency, ratio)
    except (OSError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
