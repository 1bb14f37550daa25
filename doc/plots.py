import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.codes import search_windows  # noqa: E402
from benches.make_stimulus import PATTERN_SET_ORDER, VALID_PHASE, pattern_counts, trial_phase, trial_residues  # noqa: E402
from benches.model import DIES, OLDER_MIM, SEED, SIGNOFF_MIM, kit_coefficient  # noqa: E402
from model import column  # noqa: E402
from model.blocks import figures  # noqa: E402
from model.table import MeasureError, read_table, rising_edges  # noqa: E402

DOC = ROOT / "doc"
SIZE = (6.4, 3.6)
DPI = 100
# the conversion drawn, count 32, whose trials both keep and return groups
PLOTTED_PATTERN = 3


def trial_codes(count):
    """Code that each trial puts on the DAC, bit 6 first, from the residue that it leaves."""
    return [round(count + 0.5 - residue) for residue in trial_residues(count)]


def conversion(run, out=DOC / "conversion.png", pattern=PLOTTED_PATTERN):
    """LINE - REF and CMP over one conversion of the pattern-set run, from the CLK rise that drives the rows to
    VALID, each trial labelled with the code that it tries."""
    found = sorted(run.glob("spec/pattern_set/*/line.txt"))
    if len(found) != 1:
        raise SystemExit(f"{len(found)} pattern-set waveforms under {run}, not one")
    corner, _, clock_mhz = found[0].parent.name.partition("_clock_mhz_")
    table = read_table(found[0])
    time = table["time"]
    vdd = float(np.max(table["v(clk)"]))
    valid = rising_edges(time, table["v(valid)"], vdd / 2)
    if len(valid) != 1 + len(PATTERN_SET_ORDER):
        raise MeasureError(f"{found[0]} holds {len(valid)} VALID pulses, not {1 + len(PATTERN_SET_ORDER)}")
    valid_rise = valid[1 + PATTERN_SET_ORDER.index(pattern)]
    start, _ = search_windows(table, vdd, [valid_rise])[0]
    clock = rising_edges(time, table["v(clk)"], vdd / 2)
    valid_edge = int(np.searchsorted(clock, valid_rise)) - 1
    inside = (time >= start) & (time <= valid_rise)
    time_ns = 1e9 * time
    figure, (line, decision) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=[3, 1])
    line.plot(time_ns[inside], 1e3 * (table["v(xcolumn.line)"] - table["v(xcolumn.ref)"])[inside], lw=1)
    line.axhline(0, color="grey", lw=0.5)
    # headroom for the trial labels
    line.margins(y=0.15)
    count = pattern_counts()[pattern]
    for index, code in enumerate(trial_codes(count)):
        applied = 1e9 * clock[valid_edge - VALID_PHASE + trial_phase(index)]
        for axes in (line, decision):
            axes.axvline(applied, color="grey", lw=0.5, ls=":")
        line.text(applied, 0.97, f" {code}", transform=line.get_xaxis_transform(), va="top", fontsize=7)
    line.set_ylabel("LINE - REF (mV)")
    line.set_title(f"pattern {pattern}, count {count}, {corner} at {float(clock_mhz):g} MHz, each trial by its code", fontsize=9)
    decision.plot(time_ns[inside], table["v(cmp_l)"][inside], lw=1, color="tab:red")
    decision.set_ylabel("CMP (V)")
    decision.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def model_codes(run, kit):
    """Code minus count over the model's draws, with the sign-off library's mismatch and the older figure's."""
    parameters = column.load(next(run.glob("spec/model/*/parameters.json")))
    older = parameters.unit_sigma * kit_coefficient(kit, OLDER_MIM) / kit_coefficient(kit, SIGNOFF_MIM)
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for panel, sigma, title in zip(panels, (parameters.unit_sigma, older), ("sign-off library", "older model file")):
        codes = column.convert(parameters, column.draw(parameters, DIES, SEED, sigma))
        errors = codes - column.COUNTS[None, :]
        for error in np.unique(errors):
            share = (errors == error).mean(axis=0)
            shown = share > 0
            panel.scatter(column.COUNTS[shown], np.full(shown.sum(), error), s=4 + 40 * share[shown], lw=0)
        exact = 100 * np.all(errors == 0, axis=1).mean()
        panel.set_title(f"{title}, {100 * sigma:.2f} % a unit\n{exact:.1f} % of draws exact", fontsize=8)
        panel.set_xlabel("count")
    panels[0].set_ylabel("code - count")
    panels[0].set_yticks([-1, 0, 1])
    figure.tight_layout()
    figure.savefig(DOC / "model_codes.png", dpi=DPI)


def offset_histogram(run):
    """Residual offset of the model run's fixed-seed offset samples."""
    residuals = [figures(log.read_text())["residual_mv"] for log in sorted(run.glob("spec/model/*/offset_*/run.log"))]
    if not residuals:
        raise SystemExit(f"no offset samples under {run}")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(residuals, bins=12)
    axes.set_xlabel("residual offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(residuals)} samples, sigma {np.std(residuals, ddof=1):.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "offset.png", dpi=DPI)


def main():
    runs = Path(sys.argv[1])
    conversion(runs / "pattern_set")
    model_codes(runs / "model", Path(os.environ["PDK_ROOT"]))
    offset_histogram(runs / "model")


if __name__ == "__main__":
    main()
