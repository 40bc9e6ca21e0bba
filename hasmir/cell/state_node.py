"""State node of the full-range CNN cell: Cx, Rx to VMID, the LOAD switch and the two clamps."""

from dataclasses import dataclass, fields, replace

from ..component import Device
from ..errors import ParameterError
from ..pdk import KIT, check_kit

PORTS = ("X", "VMID", "VCLH", "VCLL", "XIN", "LOAD", "VBCL", "VBL", "VPU", "VPL", "VDD", "VSS")

NPN = {"Nx": "1", "le": "0.9u", "we": "0.07u"}
RPPD_WIDTH = 0.5            # um
RPPD_OHM_PER_UM = 510.6     # rppd at 0.5 um with no bend, res_typ at 27 C
CMIM_FF_PER_UM2 = 1.5


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the state node. Currents are in tail units of VBCL (1 uA each at nominal)."""

    rx_kohm: float = 233.0
    rx_segments: int = 8
    cx_ff: float = 70.0
    tail_width: float = 1.0      # um per unit
    tail_length: float = 1.0
    upper_sense_units: int = 30
    upper_steer_units: int = 14
    upper_sense_devices: int = 1     # npn13G2 instances on each side of the sense pair
    upper_load_kohm: float = 20.0
    upper_load_skew: float = 1.0     # X-side load over reference-side load, sets the threshold offset
    upper_common_kohm: float = 4.5   # common load above both sense loads, carries the dump current as well
    lower_sense_units: int = 30
    lower_load_kohm: float = 10.0
    lower_gain_units: int = 20
    lower_gain_kohm: float = 15.0
    lower_gain_degeneration_kohm: float = 3.0
    lower_load_skew: float = 1.0
    lower_input_width: float = 20.0
    lower_input_length: float = 0.5
    lower_input_fingers: int = 4
    switch_width: float = 1.0
    switch_length: float = 0.45


def check(sizes):
    for field in fields(Sizes):
        value = getattr(sizes, field.name)
        if not isinstance(value, (int, float)) or value <= 0:
            raise ParameterError(f"state node size {field.name} must be positive, not {value!r}")
    for name in ("rx_segments", "upper_sense_units", "upper_steer_units", "upper_sense_devices",
                 "lower_sense_units", "lower_gain_units", "lower_input_fingers"):
        if not isinstance(getattr(sizes, name), int):
            raise ParameterError(f"state node size {name} must be a whole number")


def rppd(name, a, b, kohm, group):
    length = kohm * 1000 / RPPD_OHM_PER_UM
    return Device(name, "rppd", group, (a, b, "VSS"), {"w": f"{RPPD_WIDTH}e-6", "l": f"{length:.3f}e-6", "b": "0"})


def npn(name, c, b, e, group):
    return Device(name, "npn13G2", group, (c, b, e, "VSS"), dict(NPN))


def hv_nmos(name, d, g, s, group, width, length, fingers=1):
    return Device(name, "sg13_hv_nmos", group, (d, g, s, "VSS"),
                  {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})


def hv_pmos(name, d, g, s, group, width, length):
    return Device(name, "sg13_hv_pmos", group, (d, g, s, "VDD"), {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})


def tail(name, node, units, sizes, group):
    return hv_nmos(name, node, "VBCL", "VSS", group, units * sizes.tail_width, sizes.tail_length, units)


def state_network(sizes):
    devices = []
    step = sizes.rx_kohm / sizes.rx_segments
    nodes = ["X"] + [f"rx{i}" for i in range(1, sizes.rx_segments)] + ["VMID"]
    for i in range(sizes.rx_segments):
        devices.append(rppd(f"RX{i + 1}", nodes[i], nodes[i + 1], step, "rx"))
    side = (sizes.cx_ff / CMIM_FF_PER_UM2) ** 0.5
    devices.append(Device("CX", "cap_cmim", "cx", ("X", "VSS"), {"w": f"{side:.3f}e-6", "l": f"{side:.3f}e-6"}))

    # LOAD switch, a transmission gate with its own inverter
    w, l = sizes.switch_width, sizes.switch_length
    devices += [
        hv_nmos("MLN", "X", "LOAD", "XIN", "load", w, l),
        hv_pmos("MLP", "X", "loadb", "XIN", "load", 2 * w, l),
        hv_nmos("MIN", "loadb", "LOAD", "VSS", "load", w, l),
        hv_pmos("MIP", "loadb", "LOAD", "VDD", "load", 2 * w, l),
    ]
    return devices


def upper_clamp(sizes):
    """Sinks the excess from X above VCLH: sense pair straight into a steering pair with its collector on X."""
    devices = []
    for i in range(sizes.upper_sense_devices):
        devices.append(npn(f"QU1{chr(65 + i)}", "cu1", "X", "eu", "upper"))
        devices.append(npn(f"QU2{chr(65 + i)}", "cu2", "VCLH", "eu", "upper"))
    devices += [
        tail("MU1", "eu", sizes.upper_sense_units, sizes, "upper"),
        # While the dump side conducts, the common load holds cu2 low enough that QU5's collector junction
        # does not open onto X near x = -1.
        rppd("RU3", "VPU", "pu", sizes.upper_common_kohm, "upper"),
        rppd("RU1", "pu", "cu1", sizes.upper_load_kohm * sizes.upper_load_skew, "upper"),
        rppd("RU2", "pu", "cu2", sizes.upper_load_kohm, "upper"),
        # The steering bases sit on the sense outputs with no follower, so that QU5's emitter stays one Vbe
        # under cu2 and its Vce under BVCEO when cold.
        npn("QU5", "X", "cu2", "su", "upper"),
        npn("QU6", "pu", "cu1", "su", "upper"),
        tail("MU5", "su", sizes.upper_steer_units, sizes, "upper"),
    ]
    return devices


def lower_clamp(sizes):
    """Sources into X below VCLL: hv NMOS sense pair, npn gain pair loaded from VBL, follower onto X."""
    w, l, n = sizes.lower_input_width, sizes.lower_input_length, sizes.lower_input_fingers
    return [
        # hv NMOS inputs draw no current from X, and their drain-source voltage has no BVCEO limit.
        hv_nmos("ML1", "cl1", "X", "el", "lower", w, l, n),
        hv_nmos("ML2", "cl2", "VCLL", "el", "lower", w, l, n),
        tail("ML0", "el", sizes.lower_sense_units, sizes, "lower"),
        rppd("RL1", "VPL", "cl1", sizes.lower_load_kohm, "lower"),
        rppd("RL2", "VPL", "cl2", sizes.lower_load_kohm, "lower"),
        # The 10 kOhm sense loads and the gain pair's degeneration hold the loop's DC gain under 5 when cold, where it
        # settles. With 20 kOhm loads and no degeneration the loop held x in a limit cycle near 1 GHz.
        npn("QL1", "dl1", "cl1", "sl1", "lower"),
        npn("QL2", "dl2", "cl2", "sl2", "lower"),
        rppd("RL5", "sl1", "sl", sizes.lower_gain_degeneration_kohm, "lower"),
        rppd("RL6", "sl2", "sl", sizes.lower_gain_degeneration_kohm, "lower"),
        tail("ML3", "sl", sizes.lower_gain_units, sizes, "lower"),
        # VBL sits about one Vbe over VCLL, so the follower's turn-on tracks its Vbe over temperature.
        rppd("RL3", "VBL", "dl1", sizes.lower_gain_kohm * sizes.lower_load_skew, "lower"),
        rppd("RL4", "VBL", "dl2", sizes.lower_gain_kohm, "lower"),
        npn("QL7", "VPL", "dl2", "X", "lower"),
    ]


def state_node(kit=KIT, name="frcnn_state", **overrides):
    """Schematic of the state node: Cx, Rx to VMID, the LOAD switch and both clamps."""
    from .schematic import Schematic

    check_kit(kit)
    unknown = sorted(set(overrides) - {field.name for field in fields(Sizes)})
    if unknown:
        raise ParameterError(f"unknown state node size {', '.join(unknown)}")
    sizes = replace(Sizes(), **overrides)
    check(sizes)
    devices = state_network(sizes) + upper_clamp(sizes) + lower_clamp(sizes)
    return Schematic(name, PORTS, devices)
