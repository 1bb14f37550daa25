import numpy as np
import pytest

from model import weights as weight_fit
from model.table import MeasureError, read_table

VDD = 1.62
UNIT = 7.5e-3
STORED_LEVEL = 1.17
CELLS = 8
NOMINAL = {"db6": 64, "db5": 32, "db4": 16, "db3": 8, "db2": 4, "db1": 2, "db0": 1, "halfb": 0.5}
LOW = ["db5", "db4", "db3", "db2", "db1", "db0"]

# store intervals, then moves of the plates: (time, {control: new plate state}); x is the cells' input
STORE_HIGH = [(0, 10e-9), (16e-9, 20e-9), (26e-9, 30e-9)]
START = {"db6": 1, "x": 0} | {name: 0 for name in LOW + ["halfb"]}
MOVES = [
    (12e-9, {"db6": 0} | {name: 1 for name in LOW}),
    (14e-9, {"db6": 1} | {name: 0 for name in LOW}),
    (17e-9, {"db5": 1}),
    (22e-9, {"db5": 0} | {name: 1 for name in LOW[1:]}),
    (24e-9, {"db5": 1} | {name: 0 for name in LOW[1:]}),
    (27e-9, {"db5": 0, "db4": 1}),
    (32e-9, {"db4": 0} | {name: 1 for name in LOW[2:]}),
    (34e-9, {"db4": 1} | {name: 0 for name in LOW[2:]}),
    (36e-9, {"db3": 1}),
    (38e-9, {"db2": 1}),
    (40e-9, {"db1": 1}),
    (42e-9, {"db0": 1}),
    (44e-9, {"halfb": 1}),
    (46e-9, {"x": 1}),
    (48e-9, {"x": 0}),
]
STOP = 50e-9


def ramp(time, at, before, after, width=100e-12):
    share = np.clip((time - at) / width, 0, 1)
    return before + (after - before) * share


def write_run(path, weights=NOMINAL, cells=CELLS, moves=MOVES, lazy_cell=None, drift=0.0, drop=()):
    """A run whose line moves by each group's weight in units, held while stored, with controls as the deck has them."""
    time = np.arange(0, STOP, 10e-12)
    store = np.zeros_like(time)
    for rise, fall in STORE_HIGH:
        store += ramp(time, rise, 0, VDD) - ramp(time, fall, 0, VDD)
    charge = {name: weight * UNIT for name, weight in weights.items()} | {"x": cells * UNIT}
    state = dict(START)
    stored = dict(START)
    columns = {name: np.full_like(time, VDD * (1 - state[name])) for name in NOMINAL}
    columns["x"] = np.zeros_like(time)
    line = np.full_like(time, STORED_LEVEL)
    for at, changes in moves:
        held = any(rise <= at < fall for rise, fall in STORE_HIGH)
        for name, new in changes.items():
            control = new if name == "x" else 1 - new
            columns[name] = np.where(time >= at, ramp(time, at, VDD * (1 - control), VDD * control), columns[name])
            state[name] = new
        if held:
            stored = dict(state)
        else:
            offset = sum(charge[name] * (state[name] - stored[name]) for name in charge)
            line = np.where(time >= at, ramp(time, at + 100e-12, line, STORED_LEVEL + offset, 200e-12), line)
    for rise, fall in STORE_HIGH:
        line[(time >= rise) & (time < fall + 1e-9)] = STORED_LEVEL
    line = line + drift * time
    table = {"time": time, "v(line)": line, "v(store)": store}
    table |= {f"v({name})": columns[name] for name in NOMINAL}
    table["v(x)"] = columns["x"]
    for row in range(cells):
        follow = columns["x"].copy()
        if row == lazy_cell:
            follow[:] = 0
        table[f"v(in{row})"] = follow
    for name in drop:
        del table[name]
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments=" ")
    return path


def measure(path):
    return weight_fit.weights(read_table(path), VDD)


def test_nominal_weights_read_back(tmp_path):
    measured, unit = measure(write_run(tmp_path / "dac_weights.txt"))
    assert unit == pytest.approx(UNIT, rel=1e-4)
    for nominal, weight in measured.items():
        assert weight == pytest.approx(nominal, abs=1e-3)


def test_short_group_and_wide_half_read_back(tmp_path):
    # a 16 group one unit short, a 64 group 0.3 unit wide and a half unit of 0.55
    weights = NOMINAL | {"db4": 15, "db6": 64.3, "halfb": 0.55}
    measured, _ = measure(write_run(tmp_path / "dac_weights.txt", weights=weights))
    assert measured[16] == pytest.approx(15, abs=1e-3)
    assert measured[64] == pytest.approx(64.3, abs=1e-3)
    assert measured[0.5] == pytest.approx(0.55, abs=1e-3)
    assert measured[8] == pytest.approx(8, abs=1e-3)


def test_unit_divides_by_the_number_of_cells(tmp_path):
    # four cells of the same unit make half the cells' step, and the weights stay in units
    measured, unit = measure(write_run(tmp_path / "dac_weights.txt", cells=4))
    assert unit == pytest.approx(UNIT, rel=1e-4)
    assert measured[64] == pytest.approx(64, abs=1e-3)


def test_steady_drift_cancels_in_the_fit(tmp_path):
    # 2 uV a nanosecond is under the settling test and cancels between each move and its return
    measured, _ = measure(write_run(tmp_path / "dac_weights.txt", drift=2e-6 / 1e-9))
    assert measured[64] == pytest.approx(64, abs=0.02)


def test_moving_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="still moves"):
        measure(write_run(tmp_path / "dac_weights.txt", drift=100e-6 / 1e-9))


def test_group_never_switched_fails(tmp_path):
    moves = [(at, changes) for at, changes in MOVES if changes != {"halfb": 1}]
    with pytest.raises(MeasureError, match="never switched"):
        measure(write_run(tmp_path / "dac_weights.txt", moves=moves))


def test_cell_that_does_not_follow_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not follow"):
        measure(write_run(tmp_path / "dac_weights.txt", lazy_cell=3))


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column"):
        measure(write_run(tmp_path / "dac_weights.txt", drop=["v(db3)"]))
    with pytest.raises(MeasureError, match="no cell input"):
        measure(write_run(tmp_path / "dac_weights.txt", drop=[f"v(in{row})" for row in range(CELLS)]))
    for name in ("v(line)", "v(store)"):
        with pytest.raises(MeasureError, match="no column"):
            measure(write_run(tmp_path / "dac_weights.txt", drop=[name]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "dac_weights.txt")


def test_garbled_file_fails(tmp_path):
    path = write_run(tmp_path / "dac_weights.txt")
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not numbers"):
        read_table(path)
