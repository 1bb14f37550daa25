import re

import numpy as np

from model.table import MeasureError, rising_edges

# control, nominal weight in counts, and whether the plate falls when the control rises
GROUPS = {
    "v(db6)": (64, True),
    "v(db5)": (32, True),
    "v(db4)": (16, True),
    "v(db3)": (8, True),
    "v(db2)": (4, True),
    "v(db1)": (2, True),
    "v(db0)": (1, True),
    "v(halfb)": (0.5, True),
}
CELLS = "v(x)"
LINE = "v(line)"
STORE = "v(store)"

# edges closer than this are one event
SAME_EVENT_S = 0.5e-9
# the line is read this long before the next event
READ_BEFORE_S = 0.3e-9
# a level is settled when the line moved less than this share of a count in the last nanosecond
SETTLED_COUNTS = 0.01
SETTLE_WINDOW_S = 1e-9


def edges(time, signal, threshold):
    """(time, +1 or -1) of each crossing of threshold, +1 for a rise."""
    found = [(float(at), 1) for at in rising_edges(time, signal, threshold)]
    found += [(float(at), -1) for at in rising_edges(time, -signal, -threshold)]
    return sorted(found)


def cell_columns(table):
    return sorted(name for name in table if re.fullmatch(r"v\(in\d+\)", name))


def events(table, vdd):
    """Events in time order, each a time and the plate moves {control: +1 up or -1 down} made at it."""
    time = table["time"]
    threshold = vdd / 2
    found = []
    for name in list(GROUPS) + [CELLS]:
        if name not in table:
            raise MeasureError(f"no column {name}")
        inverting = GROUPS[name][1] if name in GROUPS else False
        for at, direction in edges(time, table[name], threshold):
            found.append((at, name, -direction if inverting else direction))
    for at, _ in edges(time, table[STORE], threshold):
        found.append((at, STORE, 0))
    found.sort()
    merged = []
    for at, name, move in found:
        if merged and at - merged[-1][0] < SAME_EVENT_S:
            if name in merged[-1][1]:
                raise MeasureError(f"{name} crosses twice near {at * 1e9:.2f} ns")
            merged[-1][1][name] = move
        else:
            merged.append((at, {name: move}))
    return merged


def level(table, at, count_volts=None):
    """The line at time at, checked to be settled once the count is known."""
    time, line = table["time"], table[LINE]
    if at - SETTLE_WINDOW_S < time[0] or at > time[-1]:
        raise MeasureError(f"no line level at {at * 1e9:.2f} ns")
    value = float(np.interp(at, time, line))
    if count_volts is not None:
        earlier = float(np.interp(at - SETTLE_WINDOW_S, time, line))
        if abs(value - earlier) > SETTLED_COUNTS * count_volts:
            raise MeasureError(
                f"the line still moves {abs(value - earlier) / count_volts:.3f} count a nanosecond at {at * 1e9:.2f} ns"
            )
    return value


def floating_steps(table, vdd):
    """Each step on the floating line: its plate moves and its start and end times for reading the line."""
    found = events(table, vdd)
    time, store = table["time"], table[STORE]
    steps = []
    for index, (at, moves) in enumerate(found):
        if STORE in moves:
            continue
        end = found[index + 1][0] if index + 1 < len(found) else time[-1] + READ_BEFORE_S
        start_at, end_at = at - READ_BEFORE_S, end - READ_BEFORE_S
        inside = (time >= start_at) & (time <= end_at)
        if np.interp(start_at, time, store) < vdd / 2 and not np.any(store[inside] > vdd / 2):
            steps.append((moves, start_at, end_at))
    return steps


def cell_count(table, vdd, steps):
    """How many cell inputs follow every move of the cells' control."""
    names = cell_columns(table)
    if not names:
        raise MeasureError("no cell input was recorded")
    for moves, start_at, end_at in steps:
        if CELLS not in moves:
            continue
        for name in names:
            before = int(np.interp(start_at, table["time"], table[name]) > vdd / 2)
            after = int(np.interp(end_at, table["time"], table[name]) > vdd / 2)
            if after - before != moves[CELLS]:
                raise MeasureError(f"{name} does not follow the cells' control near {start_at * 1e9:.2f} ns")
    return len(names)


def fit_charges(table, steps):
    """Line volts moved by one plate rise of each control, by least squares over the floating steps."""
    controls = list(GROUPS) + [CELLS]
    moves = np.zeros((len(steps), len(controls)))
    rise = np.zeros(len(steps))
    for row, (plate_moves, start_at, end_at) in enumerate(steps):
        for name, move in plate_moves.items():
            moves[row, controls.index(name)] = move
        rise[row] = level(table, end_at) - level(table, start_at)
    missing = [name for column, name in enumerate(controls) if not np.any(moves[:, column])]
    if missing:
        raise MeasureError("never switched on the floating line: " + " ".join(missing))
    if np.linalg.matrix_rank(moves) < len(controls):
        raise MeasureError("the floating steps do not separate every group")
    charges, *_ = np.linalg.lstsq(moves, rise, rcond=None)
    return dict(zip(controls, charges))


def weights(table, vdd):
    """Measured weight in counts of each group, keyed by its nominal weight, and the cell unit in volts."""
    for name in (LINE, STORE):
        if name not in table:
            raise MeasureError(f"no column {name}")
    steps = floating_steps(table, vdd)
    if not steps:
        raise MeasureError("no step on the floating line")
    cells = cell_count(table, vdd, steps)
    charges = fit_charges(table, steps)
    unit = charges[CELLS] / cells
    if not unit > 0:
        raise MeasureError("the cells do not raise the line")
    for _, start_at, end_at in steps:
        level(table, start_at, unit)
        level(table, end_at, unit)
    return {GROUPS[name][0]: charges[name] / unit for name in GROUPS}, unit
