import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

ROWS = 64
BITS = 7
GROUPS = tuple(2**bit for bit in range(BITS - 1, -1, -1))
COUNTS = np.arange(ROWS + 1)
TABLES = ("line_levels_mv", "line_ff", "reference_follow")
SERIES = ("group_units",) + TABLES

# decisions from the fall of STORE, in clock periods: the 64 trial is strobed in the second period
# after the rows switch, and each later bit one period later, half a period after the rising edge
FIRST_DECISION_PERIODS = 2.5
PERIOD_NS = 6.25
BOLTZMANN = 1.380649e-23


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's column, from its block runs."""

    corner: str
    vdd: float
    # the corner's temperature, for kT/C
    kelvin: float
    # dac unit, its capacitor and strap to the line, and the relative sigma of a unit and a half unit
    unit_ff: float
    unit_sigma: float
    half_sigma: float
    # the line's move for one cell unit of charge at its stored level, measured, the unit of a count
    step_mv: float
    # the line's capacitance, and the share of the line's move that the reference follows, at line levels
    # from the stored level
    line_levels_mv: tuple
    line_ff: tuple
    reference_follow: tuple
    # the reference's capacitance at its stored level
    reference_ff: float
    # dac groups 64 to 1 and the half unit, in cell units
    group_units: tuple
    half_units: float
    # charge that a driven row of weight 0 couples onto the line, in cell units
    coupling_units: float
    # comparator input offset, one value a die, and the preamplifier's input noise, each decision
    offset_mean_mv: float
    offset_sigma_mv: float
    noise_mv: float
    # line minus reference drift while the line floats, all 64 rows of weight 1 and all of weight 0
    droop_full_mv_per_ns: float
    droop_empty_mv_per_ns: float

    @property
    def total_ff(self):
        """C_total at the stored level."""
        return float(np.interp(0.0, self.line_levels_mv, self.line_ff))

    @property
    def cell_ff(self):
        """A cell unit's capacitance to the line, from the dac unit and the 64 group's weight in cell units."""
        return self.unit_ff * GROUPS[0] / self.group_units[0]

    @property
    def count_mv(self):
        """LINE - REF for one cell unit at the stored level, the figure that turns millivolts into counts."""
        return self.step_mv * (1 - float(np.interp(0.0, self.line_levels_mv, self.reference_follow)))

    @property
    def sampled_noise_mv(self):
        """kT/C of the line and of the reference, sampled together when STORE falls, on LINE - REF."""
        return 1e3 * math.sqrt(BOLTZMANN * self.kelvin * (1 / self.total_ff + 1 / self.reference_ff) * 1e15)

    def check(self):
        for name in ("vdd", "kelvin", "unit_ff", "step_mv", "reference_ff", "half_units"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("unit_sigma", "half_sigma", "offset_sigma_mv", "noise_mv"):
            if not getattr(self, name) >= 0:
                raise ParameterError(f"{name} must not be negative, not {getattr(self, name)}")
        if len(self.group_units) != BITS:
            raise ParameterError(f"{BITS} dac groups are needed, not {len(self.group_units)}")
        for nominal, units in zip(GROUPS, self.group_units):
            if not abs(units - nominal) < 0.1 * nominal:
                raise ParameterError(f"the {nominal} group weighs {units} units")
        levels = np.asarray(self.line_levels_mv)
        if len({len(getattr(self, name)) for name in TABLES}) != 1 or len(levels) < 2:
            raise ParameterError("the line tables must be of one length, two levels or more")
        if not np.all(np.diff(levels) > 0) or not levels[0] < 0 < levels[-1]:
            raise ParameterError("the line levels must rise and hold the stored level")
        if not np.all(np.asarray(self.line_ff) > 0) or not np.all(np.abs(self.reference_follow) < 1):
            raise ParameterError("the line capacitance must be positive and the follow under one")
        for field in fields(self):
            value = getattr(self, field.name)
            numbers = value if isinstance(value, tuple) else (value,)
            if field.type is not str and not all(math.isfinite(number) for number in numbers):
                raise ParameterError(f"{field.name} is not finite")
        return self


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    names = {field.name for field in fields(Parameters)}
    if not isinstance(found, dict) or set(found) != names:
        raise ParameterError(f"{path} must hold exactly {sorted(names)}")
    try:
        values = {
            name: (tuple(float(item) for item in value) if name in SERIES
                   else value if name == "corner" else float(value))
            for name, value in found.items()
        }
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    return Parameters(**values).check()


def _from_stored_level(levels, density):
    """The integral of density over the levels, zero at the stored level."""
    levels = np.asarray(levels)
    density = np.asarray(density)
    total = np.concatenate(([0.0], np.cumsum(np.diff(levels) * (density[1:] + density[:-1]) / 2)))
    return total - np.interp(0.0, levels, total)


def line_mv(parameters, charge_units):
    """The line's move from its stored level: the integral of C_total(v) dv up to it is VDD times the cells'
    capacitance, in fF and mV."""
    charge = _from_stored_level(parameters.line_levels_mv, parameters.line_ff)
    wanted = np.asarray(charge_units) * 1e3 * parameters.vdd * parameters.cell_ff
    if np.any(wanted < charge[0]) or np.any(wanted > charge[-1]):
        raise ParameterError("a charge moves the line outside its measured levels")
    return np.interp(wanted, charge, parameters.line_levels_mv)


def reference_mv(parameters, line):
    """The reference's move, which follows the line through the preamplifier pair."""
    moved = _from_stored_level(parameters.line_levels_mv, parameters.reference_follow)
    return np.interp(line, parameters.line_levels_mv, moved)


@dataclass
class Draw:
    """Relative errors of every capacitor, the die's offset, each conversion's kT/C and each decision's noise,
    for n dies."""

    cells: np.ndarray
    groups: list
    half: np.ndarray
    offset_mv: np.ndarray
    sampled_noise_mv: np.ndarray
    noise_mv: np.ndarray


def draw(parameters, dies, seed, unit_sigma=None):
    sigma = parameters.unit_sigma if unit_sigma is None else unit_sigma
    half_sigma = parameters.half_sigma * sigma / parameters.unit_sigma if parameters.unit_sigma else 0.0
    generator = np.random.default_rng(seed)
    return Draw(
        cells=generator.normal(0, sigma, (dies, ROWS)),
        groups=[generator.normal(0, sigma, (dies, size)) for size in GROUPS],
        half=generator.normal(0, half_sigma, dies),
        offset_mv=generator.normal(parameters.offset_mean_mv, parameters.offset_sigma_mv, dies),
        sampled_noise_mv=generator.normal(0, parameters.sampled_noise_mv, (dies, ROWS + 1)),
        noise_mv=generator.normal(0, parameters.noise_mv, (dies, ROWS + 1, BITS)),
    )


def nominal(parameters, dies=1):
    """No mismatch and no noise, the offset at its mean."""
    return Draw(
        cells=np.zeros((dies, ROWS)),
        groups=[np.zeros((dies, size)) for size in GROUPS],
        half=np.zeros(dies),
        offset_mv=np.full(dies, parameters.offset_mean_mv),
        sampled_noise_mv=np.zeros((dies, ROWS + 1)),
        noise_mv=np.zeros((dies, ROWS + 1, BITS)),
    )


def decision_ns(bit_index):
    return (FIRST_DECISION_PERIODS + bit_index) * PERIOD_NS


def droop_mv(parameters, ones, at_ns):
    """Line minus reference drift since STORE fell, between the empty and the full line by the rows of weight 1.

    The droop bench holds all 64 rows at weight 1 and then all at weight 0, and the two drift by different
    amounts and may drift in opposite directions, so each count takes the share of each that its rows hold.
    """
    full = np.asarray(ones) / ROWS
    rate = (1 - full) * parameters.droop_empty_mv_per_ns + full * parameters.droop_full_mv_per_ns
    return rate * at_ns


def line_minus_reference_mv(parameters, charge_units, offset_mv, noise_mv, drift_mv):
    """V(D) - V_ref + V_os + v_n + droop(t), the line moved by the charge in cell units."""
    line = line_mv(parameters, charge_units)
    return line - reference_mv(parameters, line) + offset_mv + noise_mv + drift_mv


def convert(parameters, sample):
    """Codes of every count 0 to 64 for each die, all 64 rows driven.

    Count N holds its ones in rows 0 to N-1, and every row is driven, so 64 - N driven rows of weight 0
    couple onto the line. A row of weight 1 couples too, but the cell unit holds that charge already.
    """
    dies = sample.cells.shape[0]
    ones = np.arange(ROWS)[None, :] < COUNTS[:, None]
    cells = ones.astype(float) @ (1 + sample.cells).T
    coupled = parameters.coupling_units * (ROWS - COUNTS)[:, None]
    half = parameters.half_units * (1 + sample.half)
    group_weights = np.stack(
        [units / size * (1 + errors).sum(axis=1) for units, size, errors in
         zip(parameters.group_units, GROUPS, sample.groups)], axis=1)
    kept = np.zeros((len(COUNTS), dies, BITS), dtype=bool)
    for index in range(BITS):
        trial = kept.copy()
        trial[:, :, index] = True
        lowered = (trial * group_weights[None, :, :]).sum(axis=2)
        charge = cells + coupled + half[None, :] - lowered
        noise = sample.sampled_noise_mv.T + sample.noise_mv[:, :, index].T
        drift = droop_mv(parameters, COUNTS, decision_ns(index))[:, None]
        difference = line_minus_reference_mv(parameters, charge, sample.offset_mv[None, :], noise, drift)
        kept[:, :, index] = difference > 0
    codes = (kept * np.array(GROUPS)[None, None, :]).sum(axis=2)
    return codes.T


def yield_pct(parameters, dies, seed, unit_sigma=None):
    codes = convert(parameters, draw(parameters, dies, seed, unit_sigma))
    exact = np.all(codes == COUNTS[None, :], axis=1)
    return 100.0 * exact.mean()


def shared_charge_units(parameters, ones, driven):
    """Charge on the line once the rows, the half unit and the 64 group have switched, no mismatch."""
    coupled = parameters.coupling_units * (driven - ones)
    return ones + coupled + parameters.half_units - parameters.group_units[0]


def shared_line_mv(parameters, ones, driven):
    """The line's move from its stored level once the rows, the half unit and the 64 group have switched."""
    return float(line_mv(parameters, shared_charge_units(parameters, ones, driven)))


def shared_mv(parameters, ones, driven, delay_ns):
    """Line minus reference once the rows, the half unit and the 64 group have switched, no mismatch."""
    charge = shared_charge_units(parameters, ones, driven)
    return float(line_minus_reference_mv(parameters, charge, 0.0, 0.0, droop_mv(parameters, ones, delay_ns)))


def margin_terms(parameters):
    """Terms of the half-count margin in counts: random terms as sigmas, fixed terms signed."""
    count_mv = parameters.count_mv
    last_ns = decision_ns(BITS - 1)
    return {
        "capacitor_mismatch_sigma_counts": parameters.unit_sigma * math.sqrt(ROWS + ROWS + 1),
        "offset_sigma_counts": parameters.offset_sigma_mv / count_mv,
        "offset_mean_counts": parameters.offset_mean_mv / count_mv,
        "comparator_noise_sigma_counts": parameters.noise_mv / count_mv,
        "sampled_noise_sigma_counts": parameters.sampled_noise_mv / count_mv,
        "droop_full_counts": float(droop_mv(parameters, ROWS, last_ns)) / count_mv,
        "droop_empty_counts": float(droop_mv(parameters, 0, last_ns)) / count_mv,
        "coupling_counts": parameters.coupling_units * ROWS,
        "gain_difference_counts": parameters.group_units[0] - ROWS,
        "half_unit_error_counts": parameters.half_units - 0.5,
    }
