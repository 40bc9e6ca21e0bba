"""A cell drawn as a netlist of kit devices, before it has a layout."""

from pathlib import Path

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

    def nets(self):
        return sorted({net for device in self.devices for net in device.nets})

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, stem):
        path = Path(stem).with_suffix(".spice")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {self.name}, written by the hasmir generator; do not edit\n" + self.netlist())
        return path
