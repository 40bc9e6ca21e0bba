"""The bias block of a row: reference, replica stages and the unit currents that set every weight's scale."""

from dataclasses import dataclass, fields, replace

from ...errors import ParameterError
from ...pdk import KIT, check_kit
from ..frcnn import CellSizes
from ..state_node import Sizes as StateSizes
from .lines import unit_currents
from .reference import reference

PORTS = ("VDD", "VSS", "IUNIT", "VBI0", "BW")
CODES = range(1, 17)


@dataclass(frozen=True)
class BiasSizes:
    """Device sizes of the bias block, (width, length) in um; resistors in kOhm of rppd."""

    bias_unit: tuple = (4.0, 4.0)
    bias_kohm: float = 800.0
    bias_segments: int = 8
    amplifier_input: tuple = (10.0, 2.0)
    amplifier_load: tuple = (4.0, 4.0)
    compensation_ff: float = 500.0
    core_compensation_ff: float = 2000.0
    core_pmos: tuple = (4.0, 8.0)
    core_ratio: int = 8
    unit_kohm: float = 10.0
    r1_units: int = 3
    rs_kohm: float = 19.62
    rs_segments: int = 2
    r2_kohm: float = 400.0
    r2_segments: int = 8
    vfs_copies: int = 2
    r3_kohm: float = 67.4
    r3_segments: int = 4
    startup_sense: tuple = (2.0, 4.0)
    startup_switch: tuple = (2.0, 1.0)
    follower: tuple = (10.0, 2.0)
    mirror_pmos: tuple = (2.0, 8.0)
    iunit_fingers: int = 6
    code_nmos: tuple = (2.0, 10.0)
    weight_pmos: tuple = (4.0, 8.0)
    beta_ratio: int = 3
    collector_pmos: tuple = (10.0, 1.0)
    base_pmos: tuple = (1.0, 10.0)


def bias_block(kit=KIT, name="frcnn_bias", code=8, **overrides):
    """Schematic of the bias block with its weight line at code / 8 for a neighbour weight."""
    from ..schematic import Schematic

    check_kit(kit)
    if code not in CODES:
        raise ParameterError(f"code {code!r} is not built: a neighbour weight's code runs from 1 to 16")
    unknown = sorted(set(overrides) - {field.name for field in fields(BiasSizes)})
    if unknown:
        raise ParameterError(f"unknown bias size {', '.join(unknown)}")
    sizes = replace(BiasSizes(), **overrides)
    devices = reference(sizes) + unit_currents(sizes, CellSizes(), StateSizes(), code)
    return Schematic(name, PORTS, devices)
