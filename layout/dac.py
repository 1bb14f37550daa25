import math

import gdstk

# the script's folder comes first on the path, so this is layout/array.py and not the standard array module
from array import (CONTACT_PAD, LINE_WIDTH, MET1, MET2, MET4, NSDM, NWELL, PITCH, PLATE_OFFSET, PSDM, ROOT,
                   UNIT, VIA1, VIA1_SIZE, VIA2_OFFSET, VIA2_PAD, WELL_MARGIN, Y_UP, implant, island, label,
                   li_wire, met1_wire, rect, square, tap, to_met1, to_strap, unit)

GDS = ROOT / "build" / "gds" / "dac.gds"

VIA4 = (71, 44)
MET5 = (72, 20)

# units by column and row, row 15 at the top: the groups 6 to 0 and the half unit h on LINE, V and S for
# REF's units on VDD and VSS; every net is point-symmetric about the centre
PLACEMENT = [
    "V6VV6V5VV3V4VV5V6VV6V",
    "S6VS6V5SV3S4SS5S6SS6S",
    "V6SV6S5VS3V4VV5V6VV6V",
    "V6VV6V5VV3V4VV5V6VV6V",
    "S6VS6V5SV2S4SS5S6SS6S",
    "V6SV6S5VS2V4VV5V6VV6V",
    "S6VS6V5SV1S4VS5V6SV6S",
    "V6VV6V5VV0V4SV5S6VS6V",
    "V6SV6S5VS4VhVV5V6VV6V",
    "S6VS6V5SV4S1VS5V6SV6S",
    "V6VV6V5VV4V2SV5S6VS6V",
    "S6SS6S5SS4S2VS5V6SV6S",
    "V6VV6V5VV4V3VV5V6VV6V",
    "V6VV6V5VV4V3SV5S6VS6V",
    "S6SS6S5SS4S3VS5V6SV6S",
    "V6VV6V5VV4V3VV5V6VV6V",
]
NETS = {"6": "plate6", "5": "plate5", "4": "plate4", "3": "plate3", "2": "plate2", "1": "plate1", "0": "plate0",
        "h": "plate_half", "V": "VDD", "S": "VSS"}
# the order of the buses from the array down, and of a column's nets over its track slots
ORDER = ["plate6", "plate5", "plate4", "plate3", "plate2", "plate1", "plate0", "plate_half", "VDD", "VSS"]
ROWS = len(PLACEMENT)
COLUMNS = len(PLACEMENT[0])

# a MIM stands 1.34 from the next column's arm (magic capm.11), which asks 4.53; 5 makes room for five tracks
X_PITCH = 5.0
HALF = 1.37  # side of the half unit, as in the schematic

# met1 tracks from each column's exits, between the exit and its MIM or left of the exit
TRACK = 0.26  # via1 0.055 inside (via.4a)
SLOTS = (1.05, 0.6, -0.45, -0.9, -1.35)  # 0.19 apart and off the exit's met1 (m1.2), 0.12 off a MIM (capm.10)
VIA_END = 0.16  # metal 0.085 past a via1 at a wire's end (via.5a, m2.5)
# Risers from the inverters run only under the MIM columns, since a riser and a track on the same x would
# short between their buses.
WINDOW = (1.6, 3.2)

# buses below the bottom dummies
BUS = 0.6
BUS_PITCH = 1.0
Y_BUS = -PITCH - 0.7

# plate inverters below the buses: pmos over nmos, both gates on one li input between the wells
GATE = 0.15
Y_OUT = Y_BUS - (len(ORDER) - 1) * BUS_PITCH - 1.0  # met1 strap of the pmos drains
Y_PMOS = Y_OUT - 1.65  # centre of every pmos, up to 2.5 wide
Y_GATE = Y_PMOS - 1.85  # li of the input, between the wells
Y_NMOS = Y_GATE - 1.45  # centre of every nmos, up to 2 wide
Y_DRAIN = Y_NMOS - 1.4  # met1 strap of the nmos drains
WELL_BOTTOM = Y_PMOS - 1.5  # 0.25 under the widest pmos (difftap.8), 0.8 over the widest nmos (difftap.9)
RAIL = 0.4  # met2 supply rails along the devices
TAP_OFFSET = 0.7  # tap left of its device, clear of the device's implant
VSS_OFFSET = 1.3  # VSS riser, left of the VDD riser on the well tap

# net, input, column of the first device, pmos and nmos as finger width and fingers
INVERTERS = [
    ("plate6", "DB6", 2, (2, 10), (2, 2)),
    ("plate5", "DB5", 5, (2, 5), (2, 2)),
    ("plate3", "DB3", 7, (2.5, 1), (1, 1)),
    ("plate0", "DB0", 9, (0.84, 1), (0.42, 1)),
    ("plate_half", "HALFB", 11, (0.84, 1), (0.42, 1)),
    ("plate2", "DB2", 13, (1.25, 1), (0.5, 1)),
    ("plate1", "DB1", 15, (0.84, 1), (0.42, 1)),
    ("plate4", "DB4", 17, (2.5, 2), (2, 1)),
]

# LINE and REF above the array
TOP = ROWS * PITCH
JOG = 0.4  # m4.1 asks 0.3
SPINE_OFFSET = 1.5  # from a column's spine to its way up through the gap on its right
VIA4_SIZE = 0.8  # via4.1
VIA4_MET4 = 1.2  # met4 0.19 around a via4 (via4.4)
MET5_WIDTH = 1.6  # m5.1, and 0.31 around a via4 (m5.3)
Y_VIA4 = TOP + PITCH + 0.8  # LINE's via4, over the top dummy row
Y_REF = Y_VIA4 + 1.3  # REF's met4 bus, 0.45 over the via4 pads (m4.2)
Y_LINE = Y_VIA4 + 3.0  # LINE's met5 bus


def bus_y(net):
    return Y_BUS - ORDER.index(net) * BUS_PITCH


def window(x):
    """The first x at or right of x in a column's window."""
    column = math.ceil((x - WINDOW[1]) / X_PITCH)
    return max(x, column * X_PITCH + WINDOW[0])


def riser(cell, x, y, net, reach):
    """met1 from y up to the net's bus, with its via1; reach collects the x that each bus must span."""
    reach.setdefault(net, []).append(x)
    top = bus_y(net)
    rect(cell, MET1, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, top + VIA_END)
    square(cell, VIA1, x, top, VIA1_SIZE)


def jog(cell, exit_x, y, track_x):
    """met2 from a unit's pad to its track, with the via1 down to it."""
    rect(cell, MET2, min(exit_x - VIA2_PAD / 2, track_x - VIA_END), y - VIA2_PAD / 2,
         max(exit_x + VIA2_OFFSET + VIA2_PAD / 2, track_x + VIA_END), y + VIA2_PAD / 2)
    square(cell, VIA1, track_x, y, VIA1_SIZE)


def inverter(cell, x, net, name, pmos, nmos, reach):
    """One plate inverter from x; returns the right end of its pmos and the x of its output riser."""
    p_contacts, p_gates, p_right = island(cell, x, Y_PMOS, pmos[0], [GATE] * pmos[1], [Y_GATE] * pmos[1])
    n_contacts, _, n_right = island(cell, x, Y_NMOS, nmos[0], [GATE] * nmos[1], [Y_GATE] * nmos[1])
    implant(cell, PSDM, x, p_right, Y_PMOS, pmos[0])
    implant(cell, NSDM, x, n_right, Y_NMOS, nmos[0])
    out = window(max(p_right, n_right) + 0.4)

    # sources to the rails, drains to the output
    for contacts, y, strap in ((p_contacts, Y_PMOS, Y_OUT), (n_contacts, Y_NMOS, Y_DRAIN)):
        for index, contact in enumerate(contacts):
            if index % 2 == 0:
                to_strap(cell, contact, y)
            else:
                to_met1(cell, contact, y)
                met1_wire(cell, contact, y, contact, strap)
        met1_wire(cell, contacts[1], strap, out, strap)
    riser(cell, out, Y_DRAIN, net, reach)

    # input on both gates
    li_wire(cell, p_gates[0], Y_GATE, p_gates[-1], Y_GATE)
    to_met1(cell, p_gates[0], Y_GATE)
    label(cell, MET1, name, p_gates[0], Y_GATE)

    # taps and supply risers
    tap(cell, x - TAP_OFFSET, Y_PMOS, NSDM)
    to_strap(cell, x - TAP_OFFSET, Y_PMOS)
    riser(cell, x - TAP_OFFSET, Y_PMOS, "VDD", reach)
    tap(cell, x - TAP_OFFSET, Y_NMOS, PSDM)
    to_strap(cell, x - TAP_OFFSET, Y_NMOS)
    square(cell, VIA1, x - VSS_OFFSET, Y_NMOS, VIA1_SIZE)
    square(cell, MET1, x - VSS_OFFSET, Y_NMOS, CONTACT_PAD)
    riser(cell, x - VSS_OFFSET, Y_NMOS, "VSS", reach)
    return p_right, out


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("dac")

    # live units and the dummy ring
    nets = {}
    for row, line in enumerate(reversed(PLACEMENT)):
        for column, key in enumerate(line):
            nets[column, row] = NETS[key]
    units = dict(nets)
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            if (column, row) not in nets:
                units[column, row] = None
                # the side columns' dummies reach VSS through a track of their own
                if column in (-1, COLUMNS):
                    nets[column, row] = "VSS"

    # track slots by column
    slots = {}
    for column in range(-1, COLUMNS + 1):
        column_nets = sorted({net for (c, _), net in nets.items() if c == column}, key=ORDER.index)
        for index, net in enumerate(column_nets):
            slots[column, net] = column * X_PITCH + SLOTS[index]
    for (column, row), net in units.items():
        side = HALF if net == "plate_half" else UNIT
        unit(top, row * PITCH, column * X_PITCH, dummy=net is None, side=side)

    # jogs, and tracks from each net's top unit down to its bus
    tracks = {}
    for (column, row), net in nets.items():
        jog(top, column * X_PITCH, row * PITCH + Y_UP, slots[column, net])
        tracks[column, net] = max(tracks.get((column, net), -PITCH), row * PITCH + Y_UP)
    for (column, net), height in tracks.items():
        x = slots[column, net]
        rect(top, MET1, x - TRACK / 2, bus_y(net) - VIA_END, x + TRACK / 2, height + VIA_END)
        square(top, VIA1, x, bus_y(net), VIA1_SIZE)

    # dummy rows joined in met2
    left = -X_PITCH - VIA2_PAD / 2
    right = COLUMNS * X_PITCH + VIA2_OFFSET + VIA2_PAD / 2
    for y in (-PITCH + Y_UP, TOP + Y_UP):
        rect(top, MET2, left, y - VIA2_PAD / 2, right, y + VIA2_PAD / 2)

    # plate inverters, rails and well
    reach = {}
    for column, net in tracks:
        reach.setdefault(net, []).append(slots[column, net])
    placed = []
    for net, name, column, pmos, nmos in INVERTERS:
        x = column * X_PITCH + WINDOW[0] + VSS_OFFSET
        placed.append((x,) + inverter(top, x, net, name, pmos, nmos, reach))
    start = placed[0][0] - VSS_OFFSET - VIA_END
    end = max(out for _, _, out in placed) + VIA_END
    for y in (Y_PMOS, Y_NMOS):
        rect(top, MET2, start, y - RAIL / 2, end, y + RAIL / 2)
    rect(top, NWELL, placed[0][0] - TAP_OFFSET - 0.5, WELL_BOTTOM,
         max(p_right for _, p_right, _ in placed) + WELL_MARGIN, Y_PMOS + 1.25 + WELL_MARGIN)

    # Buses, labelled so that the extracted netlist names the plate nets. Each spans only its own tracks and
    # risers, since a plate's wiring adds to the charge that its inverter moves and to the time it takes.
    for net in ORDER:
        y = bus_y(net)
        rect(top, MET2, min(reach[net]) - VIA_END, y - BUS / 2, max(reach[net]) + VIA_END, y + BUS / 2)
        label(top, MET2, net, min(reach[net]), y)

    line = [column for column in range(COLUMNS) if nets[column, 0].startswith("plate")]

    # LINE and REF run over their own units only, never over another group's plate wiring (tracks, jogs, buses,
    # inverters). Each spine leaves its column above the last live row through the gap on its right, where no
    # track runs, since a spine run straight up would short to the top dummy's tie. LINE goes up to met5 there
    # and crosses REF's met4 bus.
    for column in range(COLUMNS):
        spine = column * X_PITCH + PLATE_OFFSET + UNIT / 2
        x = spine + SPINE_OFFSET
        rect(top, MET4, spine - LINE_WIDTH / 2, TOP, x + LINE_WIDTH / 2, TOP + JOG)
        if column in line:
            rect(top, MET4, x - LINE_WIDTH / 2, TOP, x + LINE_WIDTH / 2, Y_VIA4)
            square(top, MET4, x, Y_VIA4, VIA4_MET4)
            square(top, VIA4, x, Y_VIA4, VIA4_SIZE)
            rect(top, MET5, x - MET5_WIDTH / 2, Y_VIA4 - MET5_WIDTH / 2, x + MET5_WIDTH / 2,
                 Y_LINE + MET5_WIDTH / 2)
        else:
            rect(top, MET4, x - LINE_WIDTH / 2, TOP, x + LINE_WIDTH / 2, Y_REF + LINE_WIDTH / 2)
    ref = [column * X_PITCH + PLATE_OFFSET + UNIT / 2 + SPINE_OFFSET for column in (0, COLUMNS - 1)]
    rect(top, MET4, ref[0] - LINE_WIDTH / 2, Y_REF - LINE_WIDTH / 2, ref[1] + LINE_WIDTH / 2,
         Y_REF + LINE_WIDTH / 2)
    ends = [column * X_PITCH + PLATE_OFFSET + UNIT / 2 + SPINE_OFFSET for column in (line[0], line[-1])]
    rect(top, MET5, ends[0] - MET5_WIDTH / 2, Y_LINE - MET5_WIDTH / 2, ends[1] + MET5_WIDTH / 2,
         Y_LINE + MET5_WIDTH / 2)
    label(top, MET4, "LINE", ends[0], TOP + PITCH / 2)
    label(top, MET4, "REF", ref[0], Y_REF)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)


if __name__ == "__main__":
    main()
