import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.I)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED = re.compile(r"^\.option seed=\d+", re.M)
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.I | re.M)
MISMATCH_OFF = ".param MC_MM_SWITCH=0"
# ngspice reports these and still exits 0
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|undefined parameter|"
                     r"no such vector|measure .* failed|cannot compute", re.I | re.M)


class BlockError(Exception):
    pass


class Corner:
    """What signoff gives a command bench: the corner's header, the blocks' netlist and a folder to work in."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.header = Path(environment["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except (KeyError, OSError, ValueError) as error:
            raise BlockError(f"not run by signoff as a command bench: {error}") from None
        self.kelvin = kelvin(self.header)
        self.defined = set(name.lower() for name in SUBCIRCUIT.findall(self.netlist.read_text()))
        if not self.defined:
            raise BlockError(f"{self.netlist} defines no subcircuit")


def kelvin(header):
    """The corner's temperature in kelvin, from the header's .temp line."""
    found = TEMPERATURE.findall(header)
    if len(found) != 1:
        raise BlockError(f"the header sets its temperature {len(found)} times, not once")
    try:
        celsius = float(found[0])
    except ValueError:
        raise BlockError(f"the header's temperature {found[0]} is not a number") from None
    return celsius + 273.15


def with_mismatch(header, seed):
    """The corner's header with device mismatch drawn from a fixed seed."""
    if MISMATCH_OFF not in header or not SEED.search(header):
        raise BlockError("the header has no mismatch switch or seed to set")
    header = header.replace(MISMATCH_OFF, ".param MC_MM_SWITCH=1")
    return SEED.sub(f".option seed={seed}", header, count=1)


def expand(deck, defined):
    """The deck's lines with its includes read in, less the files whose blocks the netlist already holds."""
    lines = []
    for line in Path(deck).read_text().split("\n"):
        found = INCLUDE.match(line)
        if not found:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        path = (Path(deck).parent / found.group(1)).resolve()
        if not path.is_file():
            raise BlockError(f"{deck} includes {path}, which is missing")
        names = set(name.lower() for name in SUBCIRCUIT.findall(path.read_text()))
        if names and names <= defined:
            continue
        lines += expand(path, defined)
    return lines


def assemble(deck, corner, header=None, parameters=None):
    """A deck that runs on its own: title, header, the blocks' netlist, then the deck's body."""
    title, *body = expand(deck, corner.defined)
    extra = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([title, header or corner.header, *extra, f".include {corner.netlist}", *body]) + "\n"


def simulate(name, text, corner):
    """Run one deck in a folder of its own and return its folder and the figures that it printed."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = FAILURE.search(log)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise BlockError(f"{name} failed ({reason}), see {folder / 'run.log'}")
    return folder, figures(log)


def figures(log):
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, name, where):
    if name not in found:
        raise BlockError(f"{where} printed no {name}")
    return found[name]
