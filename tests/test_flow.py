from pathlib import Path

import pytest

from flow import bench, figures
from flow.bench import ReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def corner_sections(text=None):
    return bench.sections(case("corner.rpt") if text is None else text)


def test_known_flow_counts():
    assert bench.drc_violations(case("route_drc.rpt"), case("route.log")) == 2
    # the last antenna check, after the repair
    assert bench.antenna_violations(case("route.log")) == 1
    # slew 1, fanout 0, capacitance 2, setup 5, hold 0
    assert bench.finish_violations(case("finish.rpt")) == 8


def test_known_corner_figures():
    parts = corner_sections()
    assert bench.worst_slack(parts["worst setup"], "max") == pytest.approx(-0.042)
    assert bench.worst_slack(parts["worst hold"], "min") == pytest.approx(0.1375)
    assert bench.electrical_violations(parts["electrical"]) == 0
    delays = bench.control_delays(parts["controls"])
    assert bench.worst_control(delays, bench.TRIAL_CONTROLS) == ("DAC[6]", 1.26, 1.295)
    assert bench.worst_control(delays, bench.STORAGE_CONTROLS) == ("STORE", 1.19, 3.08)
    assert bench.path_slack(parts["comparator"]) == pytest.approx(-0.042)


def test_worst_control_in_either_order():
    controls = corner_sections()["controls"]
    lines = controls.split("\n")
    rows = [line for line in lines if "(output)" in line]
    others = [line for line in lines if "(output)" not in line]
    reversed_table = "\n".join(others + rows[::-1])
    assert bench.worst_control(bench.control_delays(reversed_table), bench.TRIAL_CONTROLS) == ("DAC[6]", 1.26, 1.295)
    assert bench.worst_control(bench.control_delays(reversed_table), bench.STORAGE_CONTROLS) == ("STORE", 1.19, 3.08)
    # the least slack moved to the last row of the first order
    moved = controls.replace("1.2950    1.1500    0.1450", "1.2950    1.2700    0.0250")
    assert bench.worst_control(bench.control_delays(moved), bench.TRIAL_CONTROLS) == ("STROBE_EN", 1.27, 1.295)
    moved = controls.replace("3.0800    1.1800    1.9000", "3.0800    1.2000    1.8800")
    assert bench.worst_control(bench.control_delays(moved), bench.STORAGE_CONTROLS) == ("WIN", 1.2, 3.08)


def test_worst_control_is_the_least_slack_not_the_longest_delay():
    delays = bench.control_delays(corner_sections()["controls"])
    # STORE's delay is the longest, but its limit is larger
    delays["STORE"] = (1.28, 3.08)
    assert bench.worst_control(delays, bench.CONTROLS) == ("DAC[6]", 1.26, 1.295)
    delays["STORE"] = (3.07, 3.08)
    assert bench.worst_control(delays, bench.CONTROLS) == ("STORE", 3.07, 3.08)


def test_known_reset_register_pins():
    netlist = corner_sections()["netlist"]
    # the first synchroniser flop through a hold buffer, the second directly; reset_n is behind a register
    assert bench.reset_register_pins(netlist) == [
        "reset_sync\\[0\\]$_DFF_PN0_/RESET_B",
        "reset_sync\\[1\\]$_DFF_PN0_/RESET_B",
    ]


def test_reset_register_pins_without_the_synchroniser():
    netlist = corner_sections()["netlist"]
    # RST_N in place of reset_n reaches STORE's reset pin, and DAC[0]'s data pin through the nand2
    unsynchronised = netlist.replace(" input reset_n ", " input RST_N ")
    assert len(bench.reset_register_pins(unsynchronised)) == 5
    assert "DAC\\[0\\]$_DFF_P_/D" in bench.reset_register_pins(unsynchronised)
    assert "STORE$_DFF_PN0_/RESET_B" in bench.reset_register_pins(unsynchronised)
    # no register reached
    cut = netlist.replace("RESET_B input net1", "RESET_B input one").replace("RESET_B input RST_N", "RESET_B input one")
    assert bench.reset_register_pins(cut) == []


@pytest.mark.parametrize(
    "old, new",
    [
        ("port RST_N input RST_N\n", ""),
        ("port RST_N input RST_N\n", "port RST_N input RST_N\nport RST_N input net1\n"),
        ("port RST_N input RST_N", "port RST_N output RST_N"),
        ("pin hold1 sky130_fd_sc_hd__dlygate4sd3_1 A input RST_N logic", "pin hold1 A input RST_N logic"),
        ("D input reset_sync\\[0\\] register", "D inout reset_sync\\[0\\] register"),
        ("D input _12_ register", "D input _12_ logic"),
        ("pin tie sky130_fd_sc_hd__conb_1 HI output one logic", "pin tie sky130_fd_sc_hd__conb_1 HI output one"),
    ],
)
def test_garbled_netlist_fails(old, new):
    netlist = corner_sections()["netlist"]
    assert old in netlist
    with pytest.raises(ReportError, match="netlist"):
        bench.reset_register_pins(netlist.replace(old, new, 1))


def test_missing_netlist_section_fails():
    text = case("corner.rpt")
    with pytest.raises(ReportError, match="sections"):
        bench.sections(text[: text.index("netlist\n")])


def test_electrical_violators_counted():
    text = case("corner.rpt").replace(
        "electrical\n",
        "electrical\nmax slew\n\nPin                                    Limit    Slew   Slack\n"
        "output3/X                             1.5000  1.6200 -0.1200 (VIOLATED)\n",
    )
    assert bench.electrical_violations(corner_sections(text)["electrical"]) == 1


def test_sign_error_caught():
    controls = corner_sections()["controls"]
    with pytest.raises(ReportError, match="slack"):
        bench.control_delays(controls.replace("1.2600    0.0350", "1.2600   -0.0350"))
    comparator = corner_sections()["comparator"]
    with pytest.raises(ReportError, match="marked"):
        bench.path_slack(comparator.replace("-0.0420   slack (VIOLATED)", "0.0420   slack (VIOLATED)"))
    with pytest.raises(ReportError, match="not a count"):
        bench.finish_violations(case("finish.rpt").replace("setup violation count 5", "setup violation count -5"))
    parts = corner_sections()
    assert bench.worst_slack(parts["worst setup"], "max") < 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        bench.read_report(tmp_path / "6_finish.rpt")


@pytest.mark.parametrize(
    "old, new",
    [
        ("worst slack max -0.0420", "worst slack max n/a"),
        ("worst slack max -0.0420\n", ""),
        ("controls\n", "endpoints\n"),
        ("STORE (output)", "STORE_L (output)"),
        ("-0.0420   slack (VIOLATED)\n\nsetup", "\nsetup"),
    ],
)
def test_garbled_corner_report_fails(old, new):
    text = case("corner.rpt")
    assert old in text
    garbled = text.replace(old, new, 1)
    with pytest.raises(ReportError):
        parts = bench.sections(garbled)
        bench.worst_slack(parts["worst setup"], "max")
        bench.control_delays(parts["controls"])
        bench.path_slack(parts["comparator"])


def test_garbled_flow_reports_fail():
    with pytest.raises(ReportError, match="no violation entries"):
        bench.drc_violations("routing finished\n", case("route.log"))
    with pytest.raises(ReportError, match="5_2_route.log"):
        bench.drc_violations(case("route_drc.rpt"), case("route.log").replace("violations = 2.", "violations = 3."))
    with pytest.raises(ReportError, match="no count"):
        bench.drc_violations("", "")
    with pytest.raises(ReportError, match="no antenna check"):
        bench.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(ReportError, match="in place of one"):
        bench.finish_violations(case("finish.rpt").replace("hold violation count 0\n", ""))
    with pytest.raises(ReportError, match="in place of one"):
        bench.finish_violations(case("finish.rpt") + "max cap violation count 0\n")


STORAGE = ".param storage_output_ns={4.4*logic_clock_to_q_ns}\n"


def test_figures_read_once():
    text = (".param cmp_setup_ns={0.8*logic_clock_to_q_ns}\n.param sequencer_output_ns={1.85*logic_clock_to_q_ns}\n"
            + STORAGE)
    assert figures.bench_figures(text) == (1.85, 0.8, 4.4)
    limits = (
        '[[corner]]\nname = "slow"\nprocess = "ss"\nparams = {logic_clock_to_q_ns = 0.7}\n'
        '[[corner]]\nname = "fast"\nprocess = "ff"\nparams = {logic_clock_to_q_ns = 0.22}\n'
    )
    values = figures.figures(text, limits)
    assert values["clock_to_q_slow_ns"] == 0.7 and values["clock_to_q_fast_ns"] == 0.22
    assert values["cmp_setup_factor"] == 0.8
    assert values["storage_output_factor"] == 4.4


def test_missing_figure_fails():
    with pytest.raises(figures.FigureError, match="cmp_setup_ns"):
        figures.bench_figures(".param sequencer_output_ns={1.85*logic_clock_to_q_ns}\n" + STORAGE)
    with pytest.raises(figures.FigureError, match="factor"):
        figures.bench_figures(
            ".param cmp_setup_ns={0.8*logic_clock_to_q_ns}\n.param sequencer_output_ns = 1.3\n" + STORAGE)
    with pytest.raises(figures.FigureError, match="cmp_setup_ns"):
        figures.bench_figures(
            ".param cmp_setup_ns = 0.15\n.param sequencer_output_ns={1.85*logic_clock_to_q_ns}\n" + STORAGE)
    with pytest.raises(figures.FigureError, match="storage_output_ns"):
        figures.bench_figures(
            ".param cmp_setup_ns={0.8*logic_clock_to_q_ns}\n.param sequencer_output_ns={1.85*logic_clock_to_q_ns}\n"
            ".param storage_output_ns=3.125\n")
    with pytest.raises(figures.FigureError, match="process ff"):
        figures.figures(
            ".param cmp_setup_ns={0.8*logic_clock_to_q_ns}\n.param sequencer_output_ns={1.85*logic_clock_to_q_ns}\n"
            + STORAGE,
            '[[corner]]\nname = "slow"\nprocess = "ss"\nparams = {logic_clock_to_q_ns = 0.7}\n',
        )
