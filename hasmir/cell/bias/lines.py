"""Voltage-to-current stages on replicas of Rx and RD, and the mirrors that make Iunit, VBI0 and a weight's BW."""

from ..predistorter import MODULATION
from ..state_node import hv_nmos, npn
from .amplifier import amplifier, hv_pmos
from .reference import resistor_string


def stage(prefix, level, top, drain, kohm, segments, sizes):
    """The amplifier holds the replica's top at level through an NMOS follower whose drain carries the current."""
    group = prefix.lower()
    gate = f"{group}_g"
    devices = amplifier(f"A{prefix}", level, top, gate, sizes)
    devices.append(hv_nmos(f"M{prefix}O", drain, gate, top, group, *sizes.follower))
    return devices + resistor_string(f"R{prefix}", top, "VSS", kohm, segments, group)


def mirror(name, drain, gate, fingers, unit, group):
    return hv_pmos(name, drain, gate, "VDD", group, fingers * unit[0], unit[1], fingers)


def unit_currents(sizes, cell, state, code):
    """Iunit out of IUNIT; a predistorter tail unit on VBI0; one tail unit of a neighbour weight at code on BW.

    A unit of a weight of code / 8 carries code / 8 Iunit / (m units); with m = 0.6 and two units that is
    code * 5 / 48 Iunit, made as 5/6 of Iunit and then code/8 of that.
    """
    pmos = sizes.mirror_pmos
    devices = stage("X", "vfs", "xt", "xd", state.rx_kohm, state.rx_segments, sizes)
    devices += stage("D", "vrd", "dt", "dd", cell.rd_kohm, cell.rd_segments, sizes)

    # Iunit
    steps = sizes.iunit_fingers
    devices += [mirror("MX1", "xd", "xd", steps, pmos, "x"), mirror("MX2", "IUNIT", "xd", steps, pmos, "x")]

    # predistorter tail unit, (VFS - VT ln 4) / RD scaled by 1 / (m units)
    units = cell.predistorter_tail_units
    share = round(steps / (MODULATION * units))
    devices += [
        mirror("MD1", "dd", "dd", steps, pmos, "d"),
        mirror("MD2", "VBI0", "dd", share, pmos, "d"),
        hv_nmos("MD3", "VBI0", "VBI0", "VSS", "d", cell.predistorter_unit_width, cell.predistorter_unit_length),
    ]

    # weight unit at code / 8 of 5/6 Iunit
    width, length = sizes.code_nmos
    eighths = 8
    devices += [
        mirror("MW1", "wn", "xd", round(steps / (MODULATION * cell.neighbour_units)), pmos, "w"),
        hv_nmos("MW2", "wn", "wn", "VSS", "w", eighths * width, length, eighths),
        hv_nmos("MW3", "wp", "wn", "VSS", "w", code * width, length, code),
        mirror("MW4", "wp", "wp", 1, sizes.weight_pmos, "w"),
        mirror("MW5", "BW", "wp", 1, sizes.weight_pmos, "w"),
        hv_nmos("MW6", "BW", "BW", "VSS", "w", cell.unit_width, cell.unit_length),
    ]

    # Base current of an npn13G2 whose emitter carries 3 units' worth, added to BW so that the tails track beta.
    # QW1's collector diode is wide and short and its base diode narrow and long, so that Vcb stays a few tens of
    # mV reverse at every corner and Vce about one Vbe.
    ratio = sizes.beta_ratio
    devices += [
        npn("QW1", "wc", "wb", "we", "w"),
        hv_nmos("MW7", "we", "BW", "VSS", "w", ratio * cell.unit_width, cell.unit_length, ratio),
        mirror("MW8", "wc", "wc", 1, sizes.collector_pmos, "w"),
        mirror("MW9", "wb", "wb", 1, sizes.base_pmos, "w"),
        mirror("MW10", "BW", "wb", 1, sizes.base_pmos, "w"),
    ]
    return devices
