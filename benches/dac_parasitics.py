import os
import sys
from pathlib import Path

from model.netlist import NetlistError, between, capacitors, subcircuit

LINE = "line"
REF = "ref"
# plate nets by group, as the layout labels them
PLATES = {"64": "plate6", "32": "plate5", "16": "plate4", "8": "plate3", "4": "plate2", "2": "plate1",
          "1": "plate0", "half": "plate_half"}
SUPPLIES = ("vdd", "vss")


def units_on(mims, top, bottom):
    return sum(1 for pair in mims if pair == (top, bottom))


def strap_figures(text):
    """Per unit of each group, the capacitance from LINE to the group's plate net outside the MIMs, and per
    unit of REF on each supply the capacitance from REF to that supply, both in fF; then LINE to the supplies
    and to REF in fF."""
    coupling, mims = capacitors(subcircuit(text, "dac"))
    straps = {}
    for group, plate in PLATES.items():
        units = units_on(mims, LINE, plate)
        if units == 0:
            raise NetlistError(f"no unit of the {group} group on {plate}")
        straps[group] = between(coupling, LINE, plate) * 1e15 / units
    reference = {}
    for supply in SUPPLIES:
        units = units_on(mims, REF, supply)
        if units == 0:
            raise NetlistError(f"no unit of REF on {supply}")
        reference[supply] = between(coupling, REF, supply) * 1e15 / units
    line_supplies = sum(between(coupling, LINE, supply) for supply in SUPPLIES) * 1e15
    return straps, reference, line_supplies, between(coupling, LINE, REF) * 1e15


def main():
    straps, reference, line_supplies, line_ref = strap_figures(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    for group, farads in straps.items():
        print(f"strap{group}_ff = {farads:.4f}")
    full = [straps[group] for group in PLATES if group != "half"]
    print(f"strap_spread_ff = {max(full) - min(full):.4f}")
    for supply, farads in reference.items():
        print(f"ref_{supply}_ff = {farads:.4f}")
    print(f"line_supplies_ff = {line_supplies:.4g}")
    print(f"line_ref_ff = {line_ref:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, KeyError, OSError) as error:
        print(f"dac_parasitics: {error}", file=sys.stderr)
        sys.exit(1)
