"""Hierarchical names of the circuit's nets, read from the SPICE sources."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
GROUND = {"0", "gnd"}


class NetlistError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def _lines(path):
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        line = re.sub(r"(\s\$\s.*|;.*)$", "", line).strip()
        if line and not line.startswith("*"):
            yield line


def read(path):
    """Subcircuits of one file and of the files it includes, by lower-case name."""
    path = Path(path)
    found, inside = {}, None
    for line in _lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith(".inc"):
            found |= read(path.parent / words[1].strip("'\""))
        elif keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            inside = Subcircuit(words[1].lower(), [port.lower() for port in ports], [])
        elif keyword == ".ends":
            found[inside.name] = inside
            inside = None
        elif inside and keyword[0] == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            inside.instances.append(Instance(keyword, nodes[:-1], nodes[-1], parameters))
    return found


def instance_line(deck, model):
    """Nodes of the one instance of model in a bench deck."""
    found = [line.split() for line in _lines(deck) if line.split()[0].lower().startswith("x")
             and line.split()[-1].lower() == model]
    if len(found) != 1:
        raise NetlistError(f"{deck}: expected one instance of {model}, found {len(found)}")
    return found[0][0].lower(), [node.lower() for node in found[0][1:-1]]


def vector(net):
    """The wrdata vector name of a net, or None for ground."""
    return None if net in GROUND else f"v({net})"


class Scope:
    """Maps a net inside a chain of instances to its name at the top of the bench."""

    def __init__(self, deck, top="swale_pa", folder=CIRCUIT):
        self.cells = read(Path(folder) / f"{top}.spice")
        self.top = top
        self.path, self.nodes = instance_line(deck, top)

    def cell(self, name):
        if name not in self.cells:
            raise NetlistError(f"no subcircuit {name} under {self.top}")
        return self.cells[name]

    def child(self, name):
        """The instance of a block inside the top cell, by its model name."""
        found = [instance for instance in self.cell(self.top).instances if instance.model == name]
        if len(found) != 1:
            raise NetlistError(f"{self.top} holds {len(found)} instances of {name}")
        return found[0]

    def net(self, block, net):
        """Top-level name of a net of one block of the top cell."""
        instance = self.child(block)
        ports = self.cell(block).ports
        if net in ports:
            upper = instance.nodes[ports.index(net)]
            top_ports = self.cell(self.top).ports
            if upper in top_ports:
                return self.nodes[top_ports.index(upper)]
            return f"{self.path}.{upper}"
        return f"{self.path}.{instance.name}.{net}"

    def devices(self, block, model):
        """(instance name, top-level terminal nets) of every instance of a kit device in a block."""
        return [(instance.name, [self.net(block, node) for node in instance.nodes])
                for instance in self.cell(block).instances if instance.model == model]
