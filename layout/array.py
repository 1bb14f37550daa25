from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "array.gds"

# kit gds layers, from the kit's klayout layer properties
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

ROWS = 64

# row pitch: the 2 um unit, its bottom plate 0.14 around it (capm.3), plates 1.2 apart (capm.2b),
# and 1.34 from a unit to the next plate (magic capm.11) give 3.48 um
UNIT = 2.0
PLATE_MARGIN = 0.14  # capm.3
PITCH = 3.5

# devices
CUT = 0.17  # licon.1, ct.1
CONTACT_TO_GATE = 0.345  # contact centre to gate edge, so contact li clears the gate's pad li by 0.17 (li.3)
DIFF_END = 0.5  # diffusion past the outer gates, contact 0.07 inside its end (licon.5)
ISLAND_GAP = 0.5  # difftap.3 is 0.27; 0.5 keeps via1 pads and met2 straps of neighbours apart
WELL_GAP = 0.6  # nwell 0.18 around pdiff (difftap.8) and 0.34 from ndiff (difftap.9)
WELL_MARGIN = 0.18  # difftap.8
GATE_EXTENSION = 0.13  # poly.8
IMPLANT_MARGIN = 0.125  # nsd.5a, psd.5a
PAD = 0.33  # poly and li around a licon, 0.08 on every side (licon.8a, li.5)
NPC_MARGIN = 0.1  # licon.15
TAP_SIZE = 0.41  # licon and 0.12 of tap around it (licon.7)
CONTACT_PAD = 0.32  # met1 around a mcon and a via1, 0.085 (via.5a)
VIA1_SIZE = 0.15  # via.1a
VIA2_SIZE = 0.2  # via2.1a
VIA2_PAD = 0.37  # met2 0.085 around a via2 (via2.4, m2.5)
VIA3_SIZE = 0.2  # via3.1
M1_TRACK = 0.23  # met1 0.03 around a mcon (m1.4)
LI_TRACK = 0.17  # li.1

# bit lines 0.6 um wide, 47 ohm over 64 rows at 0.125 ohm a square
STRAP = 0.6
LINE_WIDTH = 0.5  # met4 0.065 around the contact (m4.3)
CONTACT_MET4 = 0.33  # magic grows a unit's via3 to 0.32 and asks met4 0.005 around it
ARM = 0.5  # met3 arm from the via2 to the bottom plate
TIE_OFFSET = 0.34  # dummy's via3 0.14 off its unit (capm.5) with 0.1 to spare
VIA2_OFFSET = 0.4  # via2 beside the BOT via1, not stacked on it
PLATE_OFFSET = 1.4  # via2 0.9 from the unit (magic capm.8 asks 0.1), room for the dummy's via3

# heights within a row
Y_QB = 0.35  # met1 track of QB, under the diffusion
Y_Q = 0.85  # li track of Q
Y_DIFF = 1.6  # centre of every diffusion and its contacts
Y_UP = 2.1  # met1 of IN, and of BOT right of the pass device
Y_WL = 2.55  # met1 of WL
Y_TAP = 2.55  # well and substrate taps of the 6T cell
Y_IDLE_TAP = 2.45  # substrate tap of the and gate, 0.17 below the INB pad's li (li.3)
Y_INB = 3.0  # met1 of INB
Y_UNIT = 1.75  # centre of the unit capacitor

WIDTH = {"access": 0.42, "pull_down": 0.84, "pull_up": 0.42, "pass": 0.84, "idle": 0.42, "zero": 1.5}


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=texttype[0], texttype=texttype[1]))


def island(cell, x, y, width, lengths, pads):
    """One diffusion with gates of the given lengths; returns contact and gate centres along x."""
    contacts = [x + DIFF_END - CONTACT_TO_GATE]
    gates = []
    left = x + DIFF_END
    for index, length in enumerate(lengths):
        gates.append(left + length / 2)
        left += length
        if index < len(lengths) - 1:
            contacts.append(left + CONTACT_TO_GATE)
            left += 2 * CONTACT_TO_GATE
    contacts.append(left + CONTACT_TO_GATE)
    right = left + DIFF_END
    rect(cell, DIFF, x, y - width / 2, right, y + width / 2)

    # source and drain contacts
    for contact in contacts:
        square(cell, LICON, contact, y, CUT)
        square(cell, LI, contact, y, PAD)

    # gates, each with its poly contact up or down at the height given
    for gate, length, pad in zip(gates, lengths, pads):
        top = y + width / 2 + GATE_EXTENSION
        bottom = y - width / 2 - GATE_EXTENSION
        rect(cell, POLY, gate - length / 2, min(bottom, pad), gate + length / 2, max(top, pad))
        square(cell, POLY, gate, pad, max(PAD, length))
        square(cell, LICON, gate, pad, CUT)
        square(cell, NPC, gate, pad, CUT + 2 * NPC_MARGIN)
        square(cell, LI, gate, pad, PAD)
    return contacts, gates, right


def to_met1(cell, x, y):
    square(cell, LI, x, y, PAD)
    square(cell, MCON, x, y, CUT)
    square(cell, MET1, x, y, CONTACT_PAD)


def to_strap(cell, x, y):
    to_met1(cell, x, y)
    square(cell, VIA1, x, y, VIA1_SIZE)


def li_wire(cell, x0, y0, x1, y1):
    rect(cell, LI, x0 - LI_TRACK / 2, y0 - LI_TRACK / 2, x1 + LI_TRACK / 2, y1 + LI_TRACK / 2)


def met1_wire(cell, x0, y0, x1, y1):
    rect(cell, MET1, x0 - M1_TRACK / 2, y0 - M1_TRACK / 2, x1 + M1_TRACK / 2, y1 + M1_TRACK / 2)


def tap(cell, x, y, implant):
    square(cell, TAP, x, y, TAP_SIZE)
    square(cell, LICON, x, y, CUT)
    square(cell, LI, x, y, PAD)
    square(cell, implant, x, y, TAP_SIZE + 2 * IMPLANT_MARGIN)


def implant(cell, layer, x0, x1, y, width):
    rect(cell, layer, x0 - IMPLANT_MARGIN, y - width / 2 - IMPLANT_MARGIN,
         x1 + IMPLANT_MARGIN, y + width / 2 + IMPLANT_MARGIN)


def core(cell, y0):
    """The 6T cell and the and gate of one row; returns the x of every column strap and of the BOT exit."""
    y = y0 + Y_DIFF
    qb_pad, q_pad, wl_pad, inb_pad = y0 + Y_QB, y0 + Y_Q, y0 + Y_WL, y0 + Y_INB

    # nmos of the 6T cell: access, pull-downs, access
    x = 0.6
    access_q, access_q_gate, right = island(cell, x, y, WIDTH["access"], [0.15], [wl_pad])
    start_n = x
    pull_down, pull_down_gates, right = island(cell, right + ISLAND_GAP, y, WIDTH["pull_down"], [0.15, 0.15],
                                               [qb_pad, q_pad])
    access_qb, access_qb_gate, right = island(cell, right + ISLAND_GAP, y, WIDTH["access"], [0.15], [wl_pad])
    implant(cell, NSDM, start_n, right, y, WIDTH["pull_down"])

    # pmos in the well: pull-ups, then the and gate's pass device
    start_p = right + WELL_GAP
    pull_up, pull_up_gates, right = island(cell, start_p, y, WIDTH["pull_up"], [0.3, 0.3], [qb_pad, q_pad])
    passing, passing_gate, right = island(cell, right + ISLAND_GAP, y, WIDTH["pass"], [0.15], [qb_pad])
    implant(cell, PSDM, start_p, right, y, WIDTH["pass"])
    rect(cell, NWELL, start_p - WELL_MARGIN, y0, right + WELL_MARGIN, y0 + PITCH)

    # nmos of the and gate: idle, then zero
    start_n = right + WELL_GAP
    idle, idle_gate, right = island(cell, start_n, y, WIDTH["idle"], [0.15], [inb_pad])
    start_zero = right + ISLAND_GAP
    zero, zero_gate, right = island(cell, start_zero, y, WIDTH["zero"], [0.15], [qb_pad])
    implant(cell, NSDM, start_n, start_zero, y, WIDTH["idle"])
    implant(cell, NSDM, start_zero, right, y, WIDTH["zero"])

    # Q on li under the diffusion
    for contact in (access_q[1], pull_down[0], pull_up[0]):
        li_wire(cell, contact, q_pad, contact, y)
    li_wire(cell, access_q[1], q_pad, pull_up_gates[1], q_pad)

    # QB on met1 under the diffusion
    for contact in (pull_down[2], access_qb[0], pull_up[2]):
        to_met1(cell, contact, y)
        met1_wire(cell, contact, qb_pad, contact, y)
    for gate in (pull_down_gates[0], pull_up_gates[0], passing_gate[0], zero_gate[0]):
        to_met1(cell, gate, qb_pad)
    met1_wire(cell, pull_down_gates[0], qb_pad, zero_gate[0], qb_pad)

    # supplies and bit lines reach their straps through via1
    for contact in (access_q[0], pull_down[1], access_qb[1], pull_up[1], zero[0]):
        to_strap(cell, contact, y)
    li_wire(cell, idle[1], y, zero[0], y)

    # taps above the supply contacts; the and gate has its own, since the well stops the 6T cell's (LU.2)
    for contact, height, kind in ((pull_down[1], Y_TAP, PSDM), (pull_up[1], Y_TAP, NSDM),
                                  (idle[1], Y_IDLE_TAP, PSDM)):
        li_wire(cell, contact, y, contact, y0 + height)
        tap(cell, contact, y0 + height, kind)

    # row inputs from the left edge
    for gate in (access_q_gate[0], access_qb_gate[0]):
        to_met1(cell, gate, wl_pad)
    met1_wire(cell, 0, wl_pad, access_qb_gate[0], wl_pad)
    to_met1(cell, idle_gate[0], inb_pad)
    met1_wire(cell, 0, inb_pad, idle_gate[0], inb_pad)
    li_wire(cell, passing[0], y, passing[0], y0 + Y_UP)
    to_met1(cell, passing[0], y0 + Y_UP)
    met1_wire(cell, 0, y0 + Y_UP, passing[0], y0 + Y_UP)

    # BOT joins pass, idle and zero, and leaves on met1 above the diffusion
    li_wire(cell, passing[1], y, idle[0], y)
    for contact in (idle[0], zero[1]):
        li_wire(cell, contact, y, contact, y0 + Y_UP)
        to_met1(cell, contact, y0 + Y_UP)
    exit_x = right + ISLAND_GAP
    met1_wire(cell, idle[0], y0 + Y_UP, exit_x, y0 + Y_UP)

    straps = {"BL": access_q[0], "VSS": pull_down[1], "BLB": access_qb[1], "VDD": pull_up[1], "VSS_GATE": zero[0]}
    return straps, exit_x


def unit(cell, y0, exit_x, dummy, side=UNIT):
    """One MIM unit with its bottom-plate exit at exit_x and its met4 strap over its row; a dummy has both plates
    tied and no met4 to LINE."""
    y = y0 + Y_UP
    via2_x = exit_x + VIA2_OFFSET
    # a smaller unit keeps the full unit's centre, so that its strip lines up with the others' in a column
    centre = (exit_x + PLATE_OFFSET + UNIT / 2, y0 + Y_UNIT)
    left = centre[0] - side / 2

    # via2 onto a met3 arm of the bottom plate
    square(cell, VIA2, via2_x, y, VIA2_SIZE)
    rect(cell, MET2, exit_x - VIA2_PAD / 2, y - VIA2_PAD / 2, via2_x + VIA2_PAD / 2, y + VIA2_PAD / 2)
    rect(cell, MET3, via2_x - VIA2_PAD / 2, y - ARM / 2, left, y + ARM / 2)
    rect(cell, CAPM, left, centre[1] - side / 2, left + side, centre[1] + side / 2)
    rect(cell, MET3, left - PLATE_MARGIN, centre[1] - side / 2 - PLATE_MARGIN,
         left + side + PLATE_MARGIN, centre[1] + side / 2 + PLATE_MARGIN)

    # the top plate's one contact, at its centre
    square(cell, VIA3, centre[0], centre[1], VIA3_SIZE)
    if dummy:
        # a via3 on the arm ties the top plate to the bottom plate
        tie = left - TIE_OFFSET
        square(cell, VIA3, tie, y, VIA3_SIZE)
        rect(cell, MET4, tie - CONTACT_MET4 / 2, centre[1] - CONTACT_MET4 / 2,
             centre[0] + CONTACT_MET4 / 2, y + CONTACT_MET4 / 2)
    else:
        square(cell, VIA1, exit_x, y, VIA1_SIZE)
        square(cell, MET1, exit_x, y, CONTACT_PAD)
        # strap over the unit's own row
        rect(cell, MET4, centre[0] - LINE_WIDTH / 2, y0, centre[0] + LINE_WIDTH / 2, y0 + PITCH)
    return centre


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("array")

    centres = []
    for row in range(ROWS):
        y0 = row * PITCH
        straps, exit_x = core(top, y0)
        centres.append(unit(top, y0, exit_x, dummy=False))

    # end dummies, both plates on VSS through a met2 arm to the right-hand VSS strap
    for y0 in (-PITCH, ROWS * PITCH):
        unit(top, y0, exit_x, dummy=True)
        rect(top, MET2, straps["VSS_GATE"], y0 + Y_UP - VIA2_PAD / 2, exit_x, y0 + Y_UP + VIA2_PAD / 2)

    # column straps in met2 over the cores
    top_y = ROWS * PITCH
    for name in ("BL", "BLB", "VDD"):
        rect(top, MET2, straps[name] - STRAP / 2, 0, straps[name] + STRAP / 2, top_y)
    rect(top, MET2, straps["VSS"] - STRAP / 2, 0, straps["VSS"] + STRAP / 2, top_y + PITCH)
    rect(top, MET2, straps["VSS_GATE"] - STRAP / 2, -PITCH, straps["VSS_GATE"] + STRAP / 2, top_y + PITCH)

    # both VSS straps joined in the far dummy's row, clear of the other straps' ends
    tie_y = top_y + Y_UP
    rect(top, MET2, straps["VSS"] - STRAP / 2, tie_y - VIA2_PAD / 2, straps["VSS_GATE"], tie_y + VIA2_PAD / 2)

    # LINE is the units' strips, abutting over the column
    x = centres[0][0]

    # ports in the order of the array subcircuit, then the probed bottom plates
    label(top, MET4, "LINE", x, centres[0][1])
    for name in ("BL", "BLB", "VDD", "VSS"):
        label(top, MET2, name, straps[name], 0.2)
    for name, height in (("IN", Y_UP), ("INB", Y_INB), ("WL", Y_WL)):
        for row in range(ROWS):
            label(top, MET1, f"{name}{row}", 0.1, row * PITCH + height)
    # named as the extracted netlist names them, so that a probe finds them with or without an lvs match
    for row in (1, 32, 62, 63):
        label(top, MET3, f"xcell{row}_bot", exit_x + VIA2_OFFSET, row * PITCH + Y_UP)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)


if __name__ == "__main__":
    main()
