import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sequencer.inc"
LIMITS = ROOT / "signoff" / "dulmac.limits.toml"

# the Liberty corners' processes in the limits file's corners
PROCESSES = {"slow": "ss", "fast": "ff"}

NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


class FigureError(Exception):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{what}: {len(found)} definitions in place of one")
    return float(found[0])


def factor_of_clock_to_q(name, text):
    return one_match(
        rf"^\.param\s+{name}\s*=\s*\{{\s*{NUMBER}\s*\*\s*logic_clock_to_q_ns\s*\}}\s*$",
        text,
        f"{name} as a factor of logic_clock_to_q_ns",
    )


def bench_figures(text):
    """The factors of the corner's clock-to-Q that give sequencer_output_ns, cmp_setup_ns and storage_output_ns."""
    return (
        factor_of_clock_to_q("sequencer_output_ns", text),
        factor_of_clock_to_q("cmp_setup_ns", text),
        factor_of_clock_to_q("storage_output_ns", text),
    )


def clock_to_q(limits, role):
    """logic_clock_to_q_ns of the one limits corner whose process is the role's Liberty process."""
    process = PROCESSES[role]
    corners = [corner for corner in limits.get("corner", []) if corner.get("process") == process]
    if len(corners) != 1:
        raise FigureError(f"{len(corners)} corners of process {process} in place of one")
    value = corners[0].get("params", {}).get("logic_clock_to_q_ns")
    if not isinstance(value, (int, float)) or value <= 0:
        raise FigureError(f"corner {corners[0].get('name')} has no positive logic_clock_to_q_ns")
    return float(value)


def figures(bench_text, limits_text):
    output, setup, storage = bench_figures(bench_text)
    limits = tomllib.loads(limits_text)
    return {
        "output_factor": output,
        "cmp_setup_factor": setup,
        "storage_output_factor": storage,
        "clock_to_q_slow_ns": clock_to_q(limits, "slow"),
        "clock_to_q_fast_ns": clock_to_q(limits, "fast"),
    }


def main():
    try:
        values = figures(BENCH.read_text(), LIMITS.read_text())
    except (OSError, FigureError, tomllib.TOMLDecodeError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{name} {value!r}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
