"""A cell drawn as a netlist of kit devices, before it has a layout."""

from pathlib import Path

from ..component import subcircuit
from ..errors import ParameterError


class Schematic:
    def __init__(self, name, ports, devices):
        names = [device.name for device in devices]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ParameterError(f"{name}: device names used twice: {', '.join(repeated)}")
        self.name = name
        self.ports = list(ports)
        self.devices = list(devices)

    def netlist(self):
        return subcircuit(self.name, self.ports, self.devices)

    def write(self, stem):
        path = Path(stem)
        path = path.with_suffix(".spice") if path.suffix in ("", ".spice", ".sp") else path.with_name(path.name + ".spice")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {self.name}, written by the hasmir generator; do not edit\n" + self.netlist())
        return path
