import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import weights as weight_fit
from model.blocks import BENCHES, BlockError, assemble, figures, need, simulate, with_mismatch
from model.column import GROUPS
from model.netlist import NetlistError, between, capacitors, subcircuit
from model.table import MeasureError, read_table

LEVEL = re.compile(r"^level (\S+) mv = (\S+) ff, follow (\S+)$", re.M)
UNIT = re.compile(r"^unit (\w+) (\d) (\d+) = (\S+)$", re.M)
HALF = re.compile(r"^half (\w+) = (\S+)$", re.M)
DACS = 2
# Block runs go side by side, one ngspice a worker. The planted model fault reruns the model bench after every
# other item, so its runs in series would hold the whole CI for their sum.
WORKERS = min(4, os.cpu_count() or 1)


def unit_capacitors(log, drawn=True):
    """Relative sigma of a unit capacitor and of a half unit, from the dac_units listing.

    Drawn units that are all alike mean that the mismatch switch did not work, and fail.
    """
    units = [float(match[3]) for match in UNIT.findall(log)]
    halves = [float(match[1]) for match in HALF.findall(log)]
    if len(units) != DACS * sum(GROUPS) or len(halves) != DACS:
        raise BlockError(f"dac_units listed {len(units)} units and {len(halves)} half units")
    units = np.array(units)
    if not np.all(units > 0) or not np.all(np.array(halves) > 0):
        raise BlockError("dac_units listed a unit that is not positive")
    if drawn and not np.ptp(units) > 0:
        raise BlockError(f"dac_units listed {len(units)} identical units: the mismatch switch did not work")
    mean = units.mean()
    sigma = units.std(ddof=1) / mean
    # the kit draws a capacitor's error with a sigma inverse to the square root of its area, and so of its value
    half_sigma = sigma * math.sqrt(mean / np.mean(halves))
    return sigma, half_sigma


def strap_ff(netlist):
    """A 64-group unit's capacitance to the line outside its MIM, in fF, from the dac in the blocks' netlist.

    A drawn dac gives the strap over each plate and its wiring; a schematic dac has none.
    """
    try:
        coupling, mims = capacitors(subcircuit(netlist, "dac"))
    except NetlistError as error:
        raise BlockError(f"the netlist's dac: {error}") from None
    units = sum(1 for top, bottom in mims if (top, bottom) == ("line", "plate6"))
    if units != GROUPS[0]:
        raise BlockError(f"the netlist's dac has {units} units on plate6, not {GROUPS[0]}")
    return between(coupling, "line", "plate6") * 1e15 / units


def line_tables(log):
    """Line levels in mV, the line's capacitance in fF and the reference's follow, the reference's capacitance
    at its stored level in fF, and a unit capacitor at the corner in fF, from line_capacitance."""
    rows = [tuple(float(value) for value in match) for match in LEVEL.findall(log)]
    if len(rows) < 3:
        raise BlockError(f"line_capacitance listed {len(rows)} levels")
    levels, capacitance, follow = (tuple(column) for column in zip(*rows))
    if not all(later > earlier for earlier, later in zip(levels, levels[1:])) or not levels[0] < 0 < levels[-1]:
        raise BlockError("line_capacitance levels do not rise through the stored level")
    found = figures(log)
    reference = need(found, "stored_reference_ff", "line_capacitance")
    unit = need(found, "unit_capacitor_ff", "line_capacitance")
    if not reference > 0 or not unit > 0:
        raise BlockError(f"line_capacitance gave the reference {reference} fF and a unit {unit} fF")
    return levels, capacitance, follow, reference, unit


def droop_rates(found):
    """Line minus reference drift in mV a nanosecond, signed, with all rows of weight 1 and with all of 0."""
    count_mv, window_ns = need(found, "count_mv", "droop"), need(found, "window_ns", "droop")
    if not count_mv > 0 or not window_ns > 0:
        raise BlockError(f"droop printed a count of {count_mv} mV and a window of {window_ns} ns")
    scale = count_mv / window_ns
    return need(found, "signed_full_counts", "droop") * scale, need(found, "signed_empty_counts", "droop") * scale


def spread(values):
    """Mean and sigma of fixed-seed mismatch samples; samples that are all alike mean that the mismatch
    switch did not work, and fail."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BlockError("a spread needs two finite values or more")
    if not np.ptp(values) > 0:
        raise BlockError(f"{values.size} identical samples: the mismatch switch did not work")
    return float(values.mean()), float(values.std(ddof=1))


class Runs:
    """The block runs that set the model's parameters at one corner."""

    def __init__(self, corner):
        self.corner = corner

    def run(self, name, deck, header=None):
        return simulate(name, assemble(BENCHES / deck, self.corner, header), self.corner)

    def units(self, seed=None):
        """Unit capacitors, with mismatch from a fixed seed, or nominal without one."""
        header = None if seed is None else with_mismatch(self.corner.header, seed)
        folder, _ = self.run("dac_units", "dac_units.sp", header)
        return unit_capacitors((folder / "run.log").read_text(), drawn=seed is not None)

    def weights(self):
        """DAC groups 64 to 1 and the half unit in cell units, and the line's step for one cell unit in mV."""
        folder, _ = self.run("dac_weights", "dac_weights.sp")
        try:
            measured, unit_volts = weight_fit.weights(read_table(folder / "dac_weights.txt"), self.corner.vdd)
        except MeasureError as error:
            raise BlockError(f"dac_weights: {error}") from None
        return tuple(measured[size] for size in GROUPS), measured[0.5], 1e3 * unit_volts

    def line(self):
        """The line tables, and a dac unit's capacitance to the line in fF, its capacitor and its strap."""
        folder, _ = self.run("line_capacitance", "line_capacitance.sp")
        levels, capacitance, follow, reference, unit = line_tables((folder / "run.log").read_text())
        return levels, capacitance, follow, reference, unit + strap_ff(self.corner.netlist.read_text())

    def coupling_units(self):
        """Line shift that one driven zero-weight row makes, in cell units."""
        found = self.run("zero_rows", "zero_rows.sp")[1]
        return need(found, "signed_shift_counts", "zero_rows") / need(found, "driven_rows", "zero_rows")

    def droop_mv_per_ns(self):
        return droop_rates(self.run("droop", "droop.sp")[1])

    def noise_mv(self):
        """The preamplifier's input noise, an estimate from .noise without kT/C or the latch."""
        return need(self.run("noise", "noise.sp")[1], "input_noise_uv", "noise") / 1e3

    def input_offset_mv(self, seed):
        """The comparator's input offset in one fixed-seed sample.

        The offset bench's residual is the line's rise over the stored level at which decisions turn high,
        so the input offset that the comparator adds to the line is its negative.
        """
        header = with_mismatch(self.corner.header, seed)
        return -need(self.run(f"offset_{seed}", "offset.sp", header)[1], "residual_mv", "offset")


def together(calls):
    """Results of (function, argument, ...) tuples, run side by side, in the order given."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(*call) for call in calls]
        return [future.result() for future in futures]
