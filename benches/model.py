import os
import re
import sys
from pathlib import Path

from model import column
from model.blocks import BlockError, Corner
from model.runs import Runs, spread, together
from model.table import MeasureError

DIES = 1000
SEED = 1
OFFSET_SEEDS = range(1, 31)
UNIT_SEED = 1
# mismatch coefficients of cap_mim_m3_1 in %·µm: the sign-off library's, which every simulation uses, and
# the older model file's, whose yield is reported beside the judged one
SIGNOFF_MIM = ("sky130A/libs.tech/combined/continuous/models_global.spice", r"sw_mm_cmim\s*=\s*([\d.eE+-]+)", 100)
OLDER_MIM = ("sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice",
             r"AGAUSS\(0,1\.0,1\)\*0\.01\*([\d.]+)\*", 1)


def kit_coefficient(kit, entry):
    path, pattern, scale = entry
    found = re.search(pattern, (Path(kit) / path).read_text())
    if not found:
        raise BlockError(f"no MIM mismatch coefficient in {path}")
    return float(found.group(1)) * scale


def parameters(runs):
    corner = runs.corner
    # the longest runs first
    blocks = together([(runs.droop_mv_per_ns,), (runs.coupling_units,), (runs.line,), (runs.weights,),
                       (runs.units, UNIT_SEED), (runs.noise_mv,)]
                      + [(runs.input_offset_mv, seed) for seed in OFFSET_SEEDS])
    droop, coupling, line, (group_units, half_units, step_mv), (unit_sigma, half_sigma), noise = blocks[:6]
    levels, capacitance, follow, reference_ff, unit_ff = line
    offset_mean, offset_sigma = spread(blocks[6:])
    return column.Parameters(
        corner=corner.name,
        vdd=corner.vdd,
        kelvin=corner.kelvin,
        unit_ff=unit_ff,
        unit_sigma=unit_sigma,
        half_sigma=half_sigma,
        step_mv=step_mv,
        line_levels_mv=levels,
        line_ff=capacitance,
        reference_follow=follow,
        reference_ff=reference_ff,
        group_units=group_units,
        half_units=half_units,
        coupling_units=coupling,
        offset_mean_mv=offset_mean,
        offset_sigma_mv=offset_sigma,
        noise_mv=noise,
        droop_full_mv_per_ns=droop[0],
        droop_empty_mv_per_ns=droop[1],
    ).check()


def main():
    corner = Corner()
    found = parameters(Runs(corner))
    column.save(found, corner.folder / "parameters.json")
    kit = Path(os.environ["PDK_ROOT"])
    older_sigma = found.unit_sigma * kit_coefficient(kit, OLDER_MIM) / kit_coefficient(kit, SIGNOFF_MIM)
    print(f"unit_ff = {found.unit_ff:.4f}")
    print(f"cell_ff = {found.cell_ff:.4f}")
    print(f"unit_sigma_pct = {100 * found.unit_sigma:.4f}")
    print(f"total_ff = {found.total_ff:.2f}")
    print(f"reference_ff = {found.reference_ff:.2f}")
    print(f"step_mv = {found.step_mv:.4f}")
    print(f"model_step_mv = {float(column.line_mv(found, 1.0)):.4f}")
    print(f"count_mv = {found.count_mv:.4f}")
    print(f"half_units = {found.half_units:.4f}")
    print(f"offset_sigma_mv = {found.offset_sigma_mv:.4f}")
    print("comparator noise is an estimate from .noise of the preamplifier, drawn at each decision; "
          "the latch's noise is not included")
    print(f"comparator_noise_mv = {found.noise_mv:.4f}")
    print(f"sampled noise is kT/C of the line and the reference at {found.kelvin:.2f} K, drawn once a conversion")
    print(f"sampled_noise_mv = {found.sampled_noise_mv:.4f}")
    for name, value in column.margin_terms(found).items():
        print(f"{name} = {value:.4f}")
    print(f"yield_pct = {column.yield_pct(found, DIES, SEED):.1f}")
    print(f"older_mim_sigma_pct = {100 * older_sigma:.4f}")
    print(f"yield_older_mim_pct = {column.yield_pct(found, DIES, SEED, older_sigma):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, MeasureError, column.ParameterError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
