import os
import re
import sys
from pathlib import Path

from model.netlist import NetlistError, capacitors, cards
from model.table import MeasureError

LINE = "line"
# switching nets of a row, by their port names in the extracted netlist
ROW_NETS = {"in": re.compile(r"in(\d+)$"), "inb": re.compile(r"inb(\d+)$"), "wl": re.compile(r"wl(\d+)$")}


def read_netlist(text):
    """Parasitic capacitors between pairs of nets, and the bottom-plate nets of the MIM units on the line."""
    try:
        coupling, mims = capacitors(cards(text))
    except NetlistError as error:
        raise MeasureError(str(error)) from None
    plates = {bottom for top, bottom in mims if top == LINE}
    if not plates:
        raise MeasureError("no MIM unit has its top plate on the line")
    return coupling, plates


def line_figures(coupling, plates):
    """Line to ground and quiet nets in fF, the worst row's coupling to its switching nets other than its own
    plate in aF, and the mean wiring from the line to a unit's own plate outside the MIM in aF. The worst row
    adds the worst IN, INB and WL of any rows, which bounds every row from above."""
    to_line = {}
    for (first, second), farads in coupling.items():
        if first == LINE and second != LINE:
            to_line[second] = to_line.get(second, 0.0) + farads
        elif second == LINE and first != LINE:
            to_line[first] = to_line.get(first, 0.0) + farads
    worst = {name: 0.0 for name in ROW_NETS}
    quiet = 0.0
    plate_wiring = []
    for net, farads in to_line.items():
        kinds = [name for name, pattern in ROW_NETS.items() if pattern.match(net)]
        if kinds:
            worst[kinds[0]] = max(worst[kinds[0]], farads)
        elif net in plates:
            plate_wiring.append(farads)
        else:
            quiet += farads
    plate_mean = sum(plate_wiring) / len(plates)
    row_coupling = sum(worst.values())
    return quiet * 1e15, row_coupling * 1e18, plate_mean * 1e18


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    coupling, plates = read_netlist(netlist.read_text())
    quiet_ff, row_af, plate_af = line_figures(coupling, plates)
    print(f"plates = {len(plates)}")
    print(f"line_quiet_ff = {quiet_ff:.4g}")
    print(f"row_coupling_af = {row_af:.4g}")
    print(f"plate_wiring_af = {plate_af:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
