"""The full-range CNN cell at schematic level: state node, clamps, predistorters, weights and summing stage."""

from dataclasses import dataclass, fields, replace

from ..errors import ParameterError
from ..pdk import KIT, check_kit
from .state_node import Sizes as StateSizes, lower_clamp, state_network, upper_clamp
from .predistorter import predistorter, rd_kohm
from .summing import summing
from .weight import DIRECTIONS, POSITIONS, lines, weight

WEIGHTS = [f"{kind}{position}" for kind in "AB" for position in POSITIONS] + ["Z"]
CENTRE = ("A11", "B11", "Z")


def ports():
    neighbours = [f"{line}_{direction}" for line in ("YP", "YN", "UP", "UN") for direction in DIRECTIONS.values()]
    return (["VDD", "VSS", "VPD", "VMID", "VCLH", "VCLL", "X", "XIN", "LOAD", "U", "YP", "YN", "UP", "UN"]
            + neighbours + ["ZP", "ZN"] + [f"BW_{name}" for name in WEIGHTS] + [f"SG_{name}" for name in WEIGHTS]
            + ["VBI0", "VCN", "VCP", "VCM", "VBCL", "VBL"])


@dataclass(frozen=True)
class CellSizes:
    """Sizes of the signal path; the state node keeps its own (state_node.Sizes)."""

    i0_ua: float = 10.0
    predistorter_devices: int = 2       # npn13G2 instances on each side of a predistorter's input pair
    predistorter_tail_units: int = 2    # unit devices in each tail half
    rd_segments: int = 4
    unit_width: float = 2.0             # tail unit, um
    unit_length: float = 20.0
    predistorter_unit_width: float = 10.0   # predistorter tail unit and keep-alive on VBI0, um
    predistorter_unit_length: float = 5.0
    centre_units: int = 4               # A11, B11 and Z reach 4
    neighbour_units: int = 2            # the others reach 2
    switch_width: float = 2.0           # sign switch finger
    switch_length: float = 0.45
    cascode_width: float = 32.0         # MCP and MCN on VCN
    cascode_length: float = 1.0
    pmos_mirror_width: float = 48.0
    pmos_mirror_length: float = 1.0
    pmos_cascode_width: float = 16.0
    pmos_cascode_length: float = 1.0
    nmos_mirror_width: float = 24.0
    nmos_mirror_length: float = 1.0
    nmos_cascode_width: float = 16.0
    nmos_cascode_length: float = 2.0

    @property
    def rd_kohm(self):
        return rd_kohm(self.i0_ua)


def _check(sizes):
    for field in fields(CellSizes):
        value = getattr(sizes, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ParameterError(f"cell size {field.name} must be positive, not {value!r}")
        if field.type is int and not isinstance(value, int):
            raise ParameterError(f"cell size {field.name} must be a whole number, not {value!r}")


def frcnn_cell(weights: str = "3x3", kit: str = KIT, name: str = "frcnn_cell", **overrides):
    """Schematic of the whole cell with a 3 by 3 template of A, B and z."""
    from .schematic import Schematic

    check_kit(kit)
    if weights != "3x3":
        raise ParameterError(f"weights {weights!r} is not built: the cell has a 3x3 template of A, B and z")
    unknown = sorted(set(overrides) - {field.name for field in fields(CellSizes)})
    if unknown:
        raise ParameterError(f"unknown cell size {', '.join(unknown)}")
    sizes = replace(CellSizes(), **overrides)
    _check(sizes)

    # The clamp rails are VPD in the cell.
    state = StateSizes()
    devices = state_network(state) + upper_clamp(state) + lower_clamp(state)
    devices = [_rename_rails(device) for device in devices]

    devices += predistorter("PY", "X", "YP", "YN", sizes)
    devices += predistorter("PU", "U", "UP", "UN", sizes)
    for name_ in WEIGHTS:
        kind, position = name_[0], name_[1:] or "11"
        units = sizes.centre_units if name_ in CENTRE else sizes.neighbour_units
        devices += weight(name_, *lines(kind, position), units, sizes)
    devices += summing(sizes)
    return Schematic(name, ports(), devices)


def _rename_rails(device):
    nets = tuple("VPD" if net in ("VPU", "VPL") else net for net in device.nets)
    return replace(device, nets=nets)
