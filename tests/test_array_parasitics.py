from pathlib import Path

import pytest

from benches.array_parasitics import line_figures, read_netlist
from model.netlist import value
from model.table import MeasureError

CASE = Path(__file__).parent / "cases" / "array_parasitics.spice"


def figures(text):
    return line_figures(*read_netlist(text))


def test_known_netlist():
    quiet, row, plate = figures(CASE.read_text())
    # ground, VDD and BL: 40 + 9.5 + 10 + 0.5 fF
    assert quiet == pytest.approx(60.0)
    # worst IN 5 aF, worst INB 3 aF, worst WL 4 aF
    assert row == pytest.approx(12.0)
    # plate wiring 6, 0 and 2 aF over three units
    assert plate == pytest.approx(8.0 / 3)


def test_worst_row_in_either_order():
    text = CASE.read_text()
    swapped = text.replace("C3 IN0 LINE 2a", "C3 IN0 LINE 5a").replace("C4 LINE IN1 5e-18", "C4 LINE IN1 2e-18")
    assert figures(swapped)[1] == pytest.approx(figures(text)[1])


def test_values():
    assert value("2.5f") == pytest.approx(2.5e-15)
    assert value("2.5fF") == pytest.approx(2.5e-15)
    assert value("3e-18") == pytest.approx(3e-18)
    assert value("1meg") == pytest.approx(1e6)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        figures(CASE.read_text().replace("C0 LINE VSS 40f", "C0 LINE VSS forty"))


def test_no_unit_on_the_line_fails():
    text = "\n".join(line for line in CASE.read_text().split("\n") if "cap_mim" not in line and not line.startswith("+"))
    with pytest.raises(MeasureError):
        figures(text)


def test_short_card_fails():
    with pytest.raises(MeasureError):
        figures(CASE.read_text().replace("C0 LINE VSS 40f", "C0 LINE VSS"))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    from benches import array_parasitics
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(OSError):
        array_parasitics.main()
