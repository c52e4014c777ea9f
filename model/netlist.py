# ============================================================================
# netlist.py - capacitors and devices of a simulated netlist
# ============================================================================
import re
from dataclasses import dataclass, field
from pathlib import Path

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    """A netlist or model card that cannot give the capacitance asked for."""


@dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: dict = field(default_factory=dict)


@dataclass
class MimCard:
    """The kit's MIM capacitance per area (F/um2) and edge bias (um) at one corner."""
    area_f_per_um2: float
    edge_um: float

    def capacitance(self, width_um, length_um):
        return self.area_f_per_um2 * (width_um + self.edge_um) * (length_um + self.edge_um)


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if match is None:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# ---------------------------------------------------------------------------
# Subcircuits
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{subcircuit: [Instance]} of every X and C element inside a .subckt."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is None or keyword.startswith("."):
            continue
        elif keyword[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{current}: capacitor line '{line}' has no value")
            found[current].append(Instance(keyword, (words[1].lower(), words[2].lower()), "c",
                                           {"value": spice_number(words[3])}))
        elif keyword[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = spice_number(value)
            if len(plain) < 2:
                raise NetlistError(f"{current}: instance line '{line}' names no model")
            found[current].append(Instance(keyword, tuple(node.lower() for node in plain[:-1]),
                                           plain[-1].lower(), parameters))
    return found


def read_subcircuits(path):
    return subcircuits(Path(path).read_text())


def devices(instances, kind="fet"):
    """Instances whose model name holds kind (fet: every MOS of the kit)."""
    return [instance for instance in instances if kind in instance.model and instance.model != "c"]


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------
def capacitance(instances, node_a, node_b, card, kinds=("mim", "wire")):
    """Sum of the capacitors between two nodes of one subcircuit, either way round (F)."""
    pair = {node_a.lower(), node_b.lower()}
    total = 0.0
    for instance in instances:
        if len(instance.nodes) != 2 or set(instance.nodes) != pair:
            continue
        if instance.model in MIM_MODELS and "mim" in kinds:
            if "m" in instance.parameters or "mult" in instance.parameters:
                raise NetlistError(f"{instance.name} carries a multiplier, which the reader does not count")
            try:
                width, length = instance.parameters["w"], instance.parameters["l"]
            except KeyError as error:
                raise NetlistError(f"{instance.name} has no {error.args[0]}") from error
            if width <= 0 or length <= 0:
                raise NetlistError(f"{instance.name} has a drawn side of zero or less")
            total += card.capacitance(width, length)
        elif instance.model == "c" and "wire" in kinds:
            total += instance.parameters["value"]
    return total


# ---------------------------------------------------------------------------
# MIM card
# ---------------------------------------------------------------------------
def card_parameter(text, name, corner_factor):
    """Value of one '.param name = {a + corner_factor*b} + ...' line, without its Monte Carlo term."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.M)
    if match is None:
        raise NetlistError(f"the kit's capacitor parameters hold no {name}")
    expression = match[1].replace("corner_factor", repr(float(corner_factor)))
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise NetlistError(f"{name} = {{{match[1]}}} is not a plain expression")
    return float(eval(expression, {"__builtins__": {}}))


def mim_card(header_path):
    """The MIM card of the corner that a signoff header loads."""
    header = Path(header_path).read_text()
    include = re.search(r"^\.include\s+\"?(\S*parameters_cap_\w+\.spice)\"?", header, re.M)
    if include is None:
        raise NetlistError(f"{header_path} loads no capacitor parameters")
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)", header, re.M)
    corner_factor = spice_number(factor[1]) if factor else 1.0

    text = Path(include[1]).read_text()
    area = card_parameter(text, "sw_cap_mim_ca", corner_factor)
    edge = card_parameter(text, "sw_cap_mim_dw", corner_factor) * 1e6
    if area <= 0:
        raise NetlistError(f"MIM capacitance per area is {area}")
    return MimCard(area, edge)
