import re

MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def value(word):
    """A SPICE number with an optional scale and unit F."""
    found = VALUE.match(word.lower())
    if not found:
        raise NetlistError(f"not a capacitance: {word}")
    number, scale = found.groups()
    return float(number) * SCALE.get(scale, 1.0)


def cards(text):
    """Lines of the netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """The cards of one subcircuit, without its .subckt and .ends lines."""
    inside, found = False, []
    for card in cards(text):
        words = card.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            if inside or found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
            found.append(".ends")
        elif inside:
            found.append(card)
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    return found[:-1]


def capacitors(lines):
    """Parasitic capacitance between each pair of nets, keyed by the sorted lower-case pair, and each MIM's
    top and bottom plate nets."""
    coupling = {}
    mims = []
    for card in lines:
        words = card.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor card too short: {card}")
            pair = tuple(sorted((words[1].lower(), words[2].lower())))
            coupling[pair] = coupling.get(pair, 0.0) + value(words[3])
        elif kind == "x" and any(word.lower() == MIM for word in words):
            # a MIM's top plate comes first
            if len(words) < 4:
                raise NetlistError(f"capacitor instance too short: {card}")
            mims.append((words[1].lower(), words[2].lower()))
    return coupling, mims


def between(coupling, first, second):
    """Capacitance from one net to another, in farads."""
    return coupling.get(tuple(sorted((first.lower(), second.lower()))), 0.0)
