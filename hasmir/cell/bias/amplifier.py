"""Two-stage hv CMOS amplifier with a PMOS input pair, so that its inputs can sit at 0.3 V to 0.8 V."""

from ...component import Device
from ..state_node import CMIM_FF_PER_UM2, hv_nmos


def hv_pmos(name, d, g, s, group, width, length, fingers=1):
    return Device(name, "sg13_hv_pmos", group, (d, g, s, "VDD"),
                  {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})


def cmim(name, top, bottom, femtofarad, group):
    side = (femtofarad / CMIM_FF_PER_UM2) ** 0.5
    return Device(name, "cap_cmim", group, (top, bottom), {"w": f"{side:.3f}e-6", "l": f"{side:.3f}e-6"})


def amplifier(prefix, plus, minus, out, sizes, compensation_ff=None):
    """out rises with plus - minus; tails and the second stage's load run on the bias line VBP."""
    group = prefix.lower()
    tail, left, right = f"{group}_s", f"{group}_l", f"{group}_r"
    width, length = sizes.amplifier_input
    return [
        hv_pmos(f"M{prefix}T", tail, "vbp", "VDD", group, *sizes.bias_unit),
        hv_pmos(f"M{prefix}1", left, minus, tail, group, width, length),
        hv_pmos(f"M{prefix}2", right, plus, tail, group, width, length),
        hv_nmos(f"M{prefix}3", left, left, "VSS", group, *sizes.amplifier_load),
        hv_nmos(f"M{prefix}4", right, left, "VSS", group, *sizes.amplifier_load),

        # second stage at twice the tail current, its NMOS at the load's current density
        hv_nmos(f"M{prefix}5", out, right, "VSS", group, 4 * sizes.amplifier_load[0], sizes.amplifier_load[1], 4),
        hv_pmos(f"M{prefix}6", out, "vbp", "VDD", group, 2 * sizes.bias_unit[0], sizes.bias_unit[1], 2),
        cmim(f"C{prefix}", out, right, compensation_ff or sizes.compensation_ff, group),
    ]
