"""Predistorter: turns a voltage about VMID into the line pair that the weights of the neighbours read."""

from .state_node import hv_nmos, npn, rppd

MODULATION = 0.6          # m at x = 1
VFS = 0.35
VT_27C = 0.02585


def rd_kohm(i0_ua):
    """RD from VFS = m I0 RD / 2 + 2 VT atanh(m), at 27 C."""
    from math import atanh

    return 2 * (VFS - 2 * VT_27C * atanh(MODULATION)) / (MODULATION * i0_ua * 1e-6) / 1e3


def predistorter(prefix, input_net, out_p, out_n, sizes):
    """npn pair with split tails and RD between its emitters, collectors on diodes from VPD.

    The input side's collector feeds the diode whose emitter is out_n, so out_p rises with the input.
    """
    group = f"pd_{prefix.lower()}"
    e_in, e_ref = f"{prefix.lower()}_ein", f"{prefix.lower()}_eref"
    devices = []
    for index in range(sizes.predistorter_devices):
        letter = chr(65 + index)
        devices.append(npn(f"Q{prefix}I{letter}", out_n, input_net, e_in, group))
        devices.append(npn(f"Q{prefix}R{letter}", out_p, "VMID", e_ref, group))
    devices += [
        npn(f"Q{prefix}DN", "VPD", "VPD", out_n, group),
        npn(f"Q{prefix}DP", "VPD", "VPD", out_p, group),
    ]

    # tail halves of I0 / 2, unit devices on VBI0
    for half, node in (("I", e_in), ("R", e_ref)):
        for unit in range(sizes.predistorter_tail_units):
            devices.append(hv_nmos(f"M{prefix}T{half}{unit + 1}", node, "VBI0", "VSS", group,
                                   sizes.predistorter_unit_width, sizes.predistorter_unit_length))

    segments = sizes.rd_segments
    nodes = [e_in] + [f"{prefix.lower()}_rd{i}" for i in range(1, segments)] + [e_ref]
    for index in range(segments):
        devices.append(rppd(f"R{prefix}D{index + 1}", nodes[index], nodes[index + 1], sizes.rd_kohm / segments, group))
    return devices
