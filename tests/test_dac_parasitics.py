from pathlib import Path

import pytest

from benches import dac_parasitics
from model.netlist import NetlistError

CASE = Path(__file__).parent / "cases" / "dac_parasitics.spice"


def test_known_netlist():
    straps, reference, line_supplies, line_ref = dac_parasitics.strap_figures(CASE.read_text())
    # two 64-group units share 0.68 fF, and the other subcircuit's 9 fF is not read
    assert straps["64"] == pytest.approx(0.34)
    assert straps["32"] == pytest.approx(0.34)
    assert straps["16"] == pytest.approx(0.34)
    assert straps["4"] == pytest.approx(0.35)
    assert straps["2"] == pytest.approx(0.30)
    assert straps["half"] == pytest.approx(0.25)
    assert reference == pytest.approx({"vdd": 0.35, "vss": 0.3})
    assert line_supplies == pytest.approx(25.0)
    assert line_ref == pytest.approx(1.5)


def test_spread_in_both_orders(tmp_path, monkeypatch, capsys):
    swapped = CASE.read_text().replace("plate2 0.35f", "plate2 LOW").replace("plate1 0.30f", "plate1 0.35f")
    for index, text in enumerate((CASE.read_text(), swapped.replace("plate2 LOW", "plate2 0.30f"))):
        path = tmp_path / f"dac{index}.spice"
        path.write_text(text)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
        dac_parasitics.main()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["strap_spread_ff"]) == pytest.approx(0.05, abs=1e-4)


def test_group_without_units_fails():
    text = CASE.read_text().replace("X6 LINE plate1", "X6 LINE plate0")
    with pytest.raises(NetlistError, match="2 group"):
        dac_parasitics.strap_figures(text)


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        dac_parasitics.strap_figures(CASE.read_text().replace(".subckt dac", ".subckt dac_old"))


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="not a capacitance"):
        dac_parasitics.strap_figures(CASE.read_text().replace("C1 plate5 LINE 0.34f", "C1 plate5 LINE big"))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(OSError):
        dac_parasitics.main()
