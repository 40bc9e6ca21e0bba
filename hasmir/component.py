"""Component: a generated layout with its ports, devices and views."""

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .lef import lef
from .pdk import layers, rules
from .pdk.rules import GRID


def snap(value):
    return round(round(value / GRID) * GRID, 6)


@dataclass(frozen=True)
class Port:
    name: str
    net: str
    layer: tuple
    rect: tuple
    direction: str = "inout"


@dataclass
class Device:
    """One kit device instance. nets follow the kit model's terminal order."""

    name: str
    device: str
    group: str
    nets: tuple
    params: dict = field(default_factory=dict)
    origin: tuple = (0.0, 0.0)

    def spice(self):
        words = [f"X{self.name}", *self.nets, self.device]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


def subcircuit(name, ports, devices):
    """SPICE subcircuit text of kit devices, ports in the given order."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device.spice() for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


class Component:
    def __init__(self, name, cell, library, ports, devices):
        self.name = name
        self.cell = cell
        self.library = library
        self.ports = {port.name: port for port in ports}
        self.devices = list(devices)

    @property
    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def netlist(self):
        return subcircuit(self.name, self.ports, self.devices)

    def write(self, stem):
        stem = Path(stem)
        if stem.suffix == ".gds":
            stem = stem.with_suffix("")
        stem.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(stem.with_suffix(".gds")))
        header = f"* {self.name}, written by the hasmir generator; do not edit\n"
        stem.with_suffix(".spice").write_text(header + self.netlist())
        stem.with_suffix(".lef").write_text(lef(self))
        return stem


class Drawing:
    """A gdstk cell being drawn, with the helpers the generators share."""

    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.ports = []
        self.kit_cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def place(self, kit_cell, x, y):
        if kit_cell.name not in self.kit_cells:
            self.kit_cells[kit_cell.name] = kit_cell
            self.library.add(kit_cell)
        self.cell.add(gdstk.Reference(kit_cell, (snap(x), snap(y))))

    def port(self, name, layer, rect, net=None, direction="inout"):
        rect = self.rect(layers.pin(layer), *rect)
        x, y = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
        self.cell.add(gdstk.Label(name, (x, y), layer=layers.label(layer)[0], texttype=layers.label(layer)[1]))
        self.ports.append(Port(name, net or name, layer, rect, direction))

    def via(self, lower, upper, cut, x, y, across=1, up=1):
        """Vias centred on (x, y), with metal around them on both layers."""
        pitch = rules.VIA_SIZE + rules.VIA_SPACE
        width = (across - 1) * pitch + rules.VIA_SIZE
        height = (up - 1) * pitch + rules.VIA_SIZE
        x0, y0 = x - width / 2, y - height / 2
        for i in range(across):
            for j in range(up):
                self.rect(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + rules.VIA_SIZE, y0 + j * pitch + rules.VIA_SIZE)
        margin = rules.METAL_ENCLOSE_VIA
        for layer in (lower, upper):
            self.rect(layer, x0 - margin, y0 - margin, x0 + width + margin, y0 + height + margin)

    def component(self, name, devices):
        return Component(name, self.cell, self.library, self.ports, devices)
