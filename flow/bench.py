import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from flow.figures import BENCH, LIMITS, FigureError, figures as read_figures

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "sequencer" / "base"
# controls of the trial path, held to sequencer_output_ns, and of storage, held to storage_output_ns
TRIAL_CONTROLS = ["EN", "HALF", "STROBE_EN"] + [f"DAC[{bit}]" for bit in range(7)]
STORAGE_CONTROLS = ["STORE", "WIN"]
CONTROLS = TRIAL_CONTROLS + STORAGE_CONTROLS
RESET_PORT = "RST_N"

# corners timed one at a time: the flow's Liberty variable and the kit's extraction rules
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# sections of the corner report, as flow/corner.tcl heads them
SECTIONS = ["check_setup", "worst setup", "worst hold", "electrical", "controls", "comparator", "setup", "hold",
            "netlist"]

# the flow's counts in 6_finish.rpt
FINISH_COUNTS = [
    "setup violation count",
    "hold violation count",
    "max slew violation count",
    "max cap violation count",
    "max fanout violation count",
]

# rounding of the reports' four digits
TOLERANCE_NS = 2e-4


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise ReportError(f"{what}: {word!r} is not a number") from None


def count(word, what):
    if not re.fullmatch(r"\d+", word):
        raise ReportError(f"{what}: {word!r} is not a count")
    return int(word)


def one_line(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines in place of one")
    return found[0]


def drc_violations(report, log):
    """Entries of 5_route_drc.rpt, which must agree with the router's last count in 5_2_route.log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not entries:
        raise ReportError("5_route_drc.rpt holds text but no violation entries")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not counts:
        raise ReportError("5_2_route.log has no count of routing violations")
    last = count(counts[-1], "routing violations in 5_2_route.log")
    if last != entries:
        raise ReportError(f"5_route_drc.rpt has {entries} violations, 5_2_route.log {last}")
    return entries


def antenna_violations(log):
    """Nets of the last antenna check in 5_2_route.log, the check that wrote drt_antennas.log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log)
    if not counts:
        raise ReportError("5_2_route.log has no antenna check")
    return count(counts[-1], "antenna violations in 5_2_route.log")


def finish_violations(text):
    """Setup, hold, slew, capacitance and fanout violations of the flow's two-corner timing in 6_finish.rpt."""
    return sum(count(one_line(rf"^{name} (\S+)\s*$", text, name), name) for name in FINISH_COUNTS)


def sections(text):
    """The corner report's sections by heading, each heading once and in order."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() in SECTIONS]
    names = [lines[index].strip() for index in starts]
    if names != SECTIONS:
        raise ReportError(f"corner report has sections {names}, not {SECTIONS}")
    ends = starts[1:] + [len(lines)]
    return {name: "\n".join(lines[start + 1 : end]) for name, start, end in zip(names, starts, ends)}


def worst_slack(text, kind):
    """The slack of report_worst_slack -max or -min."""
    return number(one_line(rf"^worst slack {kind} (\S+)\s*$", text, f"worst slack {kind}"), f"worst {kind} slack")


def electrical_violations(text):
    """Pins over a slew, capacitance or fanout limit in report_check_types -violators."""
    return len(re.findall(r"\(VIOLATED\)", text))


def control_delays(text):
    """Clock-to-output of each control port from the endpoint table, with its slack checked against its limit."""
    delays = {}
    for name, required, actual, slack in re.findall(
        r"^(\S+) \(output\)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE
    ):
        required, actual, slack = (number(word, name) for word in (required, actual, slack))
        if abs(required - actual - slack) > TOLERANCE_NS:
            raise ReportError(f"{name}: slack {slack} is not the limit {required} less the delay {actual}")
        if name in delays:
            raise ReportError(f"{name} is listed twice")
        delays[name] = (actual, required)
    missing = [name for name in CONTROLS if name not in delays]
    if missing:
        raise ReportError(f"no clock-to-output of {', '.join(missing)}")
    return delays


def worst_control(delays, names):
    """Of the named ports, the one with the least slack to its limit, its delay and its limit."""
    name = min(names, key=lambda port: delays[port][1] - delays[port][0])
    return name, *delays[name]


NETLIST_PORT = re.compile(r"port (\S+) (input|output) (\S+)")
NETLIST_PIN = re.compile(r"pin (\S+) (\S+) (\S+) (input|output) (\S+) (register|logic)")


def reset_register_pins(text, port=RESET_PORT):
    """Register pins that the port reaches in the netlist section, through logic cells and never through a register.

    Each line is 'port NAME DIRECTION NET' or 'pin INSTANCE CELL PIN DIRECTION NET KIND', KIND being register or
    logic.
    """
    starts = []
    loads = {}
    drives = {}
    kinds = {}
    for line in text.split("\n"):
        line = line.strip()
        if not line:
            continue
        found = NETLIST_PORT.fullmatch(line)
        if found:
            name, direction, net = found.groups()
            if name == port:
                if direction != "input":
                    raise ReportError(f"netlist: {port} is an {direction}")
                starts.append(net)
            continue
        found = NETLIST_PIN.fullmatch(line)
        if not found:
            raise ReportError(f"netlist: line cannot be read: {line!r}")
        instance, cell, pin, direction, net, kind = found.groups()
        if kinds.setdefault(instance, (cell, kind)) != (cell, kind):
            raise ReportError(f"netlist: {instance} is listed as two cells")
        if direction == "input":
            loads.setdefault(net, []).append(f"{instance}/{pin}")
        else:
            drives.setdefault(instance, []).append(net)
    if len(starts) != 1:
        raise ReportError(f"netlist: {len(starts)} ports {port} in place of one")
    reached = set()
    seen = set(starts)
    nets = list(starts)
    while nets:
        for load in loads.get(nets.pop(), []):
            instance = load.rsplit("/", 1)[0]
            if kinds[instance][1] == "register":
                reached.add(load)
                continue
            for net in drives.get(instance, []):
                if net not in seen:
                    seen.add(net)
                    nets.append(net)
    return sorted(reached)


def path_slack(text):
    """The slack of one reported path, whose sign must agree with MET or VIOLATED."""
    value, verdict = one_line(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", text, "path slack")
    slack = number(value, "path slack")
    if (slack < 0) != (verdict == "VIOLATED"):
        raise ReportError(f"slack {slack} is marked {verdict}")
    return slack


def run_flow(work, log):
    """The flow script, with its wall and CPU time in seconds."""
    work.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(
            [str(ROOT / "flow" / "run.sh")], env={**os.environ, "FLOW_WORK": str(work)},
            stdout=output, stderr=subprocess.STDOUT,
        )
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode:
        raise ReportError(f"the flow failed with exit code {done.returncode}, see {log}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return wall, cpu


def flow_variable(work, name):
    """A variable of the flow's configuration, as the flow's make reads it."""
    done = subprocess.run(
        ["make", "-s", "-C", os.environ["FLOW_HOME"], "--no-print-directory",
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"print-{name}"],
        capture_output=True, text=True,
    )
    if done.returncode:
        raise ReportError(f"the flow's make cannot read {name}: {done.stderr.strip()}")
    value = one_line(rf"^{name}: (.+)$", done.stdout, f"the flow's {name}").split()
    if len(value) != 1:
        raise ReportError(f"the flow's {name} is not one file")
    return value[0]


def time_corner(work, corner):
    """flow/corner.tcl at one corner, and its report's sections."""
    variable, rules = CORNERS[corner]
    timing = work / "timing"
    timing.mkdir(parents=True, exist_ok=True)
    report = timing / f"{corner}.rpt"
    report.unlink(missing_ok=True)
    env = {
        **os.environ,
        "DULMAC_ROOT": str(ROOT),
        "FLOW_RESULTS": str(work / "results" / DESIGN),
        "CORNER_LIBERTY": flow_variable(work, variable),
        "CORNER_RULES": str(Path(os.environ["PDK_ROOT"]) / RULES.format(rules)),
        "CORNER_REPORT": str(report),
        "CORNER_SPEF": str(timing / f"{corner}.spef"),
    }
    log = timing / f"{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "corner.tcl")],
            env=env, stdout=output, stderr=subprocess.STDOUT,
        )
    if done.returncode:
        raise ReportError(f"timing at the {corner} corner failed, see {log}")
    parts = sections(read_report(report))
    if parts["check_setup"].strip():
        raise ReportError(f"check_setup at the {corner} corner: {parts['check_setup'].strip()}")
    return parts


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    try:
        given = read_figures(BENCH.read_text(), LIMITS.read_text())
        wall, cpu = run_flow(work, work / "flow.log")
        reports = work / "reports" / DESIGN
        logs = work / "logs" / DESIGN
        # violations of the flow's reports
        # The router's entries in 5_route_drc.rpt, the last antenna check in 5_2_route.log, which also wrote
        # drt_antennas.log, and the setup, hold, slew, capacitance and fanout counts in 6_finish.rpt.
        route_log = read_report(logs / "5_2_route.log")
        read_report(reports / "drt_antennas.log")
        violations = (
            drc_violations(read_report(reports / "5_route_drc.rpt"), route_log)
            + antenna_violations(route_log)
            + finish_violations(read_report(reports / "6_finish.rpt"))
        )
        figures = {}
        summary = [f"flow: {wall:.0f} s of wall time, {cpu:.0f} s of CPU time"]
        reset_pins = {}
        for corner in CORNERS:
            parts = time_corner(work, corner)
            # Each corner's own slew, capacitance and fanout violators count as well as the flow's.
            violations += electrical_violations(parts["electrical"])
            figures[f"setup_slack_{corner}_ns"] = worst_slack(parts["worst setup"], "max")
            figures[f"hold_slack_{corner}_ns"] = worst_slack(parts["worst hold"], "min")
            delays = control_delays(parts["controls"])
            comparator = path_slack(parts["comparator"])
            cmp_setup_ns = given["cmp_setup_factor"] * given[f"clock_to_q_{corner}_ns"]
            reset_pins[corner] = reset_register_pins(parts["netlist"])
            for kind, names in (("trial", TRIAL_CONTROLS), ("storage", STORAGE_CONTROLS)):
                port, delay, limit = worst_control(delays, names)
                summary.append(
                    f"{corner}: {kind} controls, worst clock-to-output {delay:.3f} ns at {port},"
                    f" limit {limit:.3f} ns, slack {limit - delay:.3f} ns"
                )
            summary.append(
                f"{corner}: CMP path slack {comparator:.3f} ns with cmp_setup_ns {cmp_setup_ns:.3f} ns,"
                f" smallest cmp_setup_ns {cmp_setup_ns - comparator:.3f} ns"
            )
        if reset_pins["slow"] != reset_pins["fast"]:
            raise ReportError("the two corners' netlists differ in the pins that RST_N reaches")
        summary.append(f"{RESET_PORT} reaches {', '.join(reset_pins['slow']) or 'no register pin'}")
    except (ReportError, FigureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    (work / "timing" / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']}")
    print(f"reset_register_pins = {len(reset_pins['slow'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
