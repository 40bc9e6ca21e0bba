"""Summing stage: cascodes on SP and SN, cascoded hv PMOS mirrors, and the hv NMOS mirror that sinks I_SP."""

from .state_node import hv_nmos, hv_pmos


def summing(sizes):
    """SN's mirror sources I_SN into X; SP's mirror feeds the NMOS mirror that sinks I_SP from X."""
    devices = []
    wc, lc = sizes.cascode_width, sizes.cascode_length
    wp, lp = sizes.pmos_mirror_width, sizes.pmos_mirror_length
    wpc, lpc = sizes.pmos_cascode_width, sizes.pmos_cascode_length
    wn, ln = sizes.nmos_mirror_width, sizes.nmos_mirror_length
    wnc, lnc = sizes.nmos_cascode_width, sizes.nmos_cascode_length
    for side, out in (("P", "nm_in"), ("N", "X")):
        node = f"s{side.lower()}"
        devices += [
            hv_nmos(f"MC{side}", f"{node}_up", "VCN", f"S{side}", "summing", wc, lc),
            hv_pmos(f"MP{side}1", f"{node}_p1", f"{node}_up", "VDD", "summing", wp, lp),
            hv_pmos(f"MP{side}3", f"{node}_up", "VCP", f"{node}_p1", "summing", wpc, lpc),
            hv_pmos(f"MP{side}2", f"{node}_p2", f"{node}_up", "VDD", "summing", wp, lp),
            hv_pmos(f"MP{side}4", out, "VCP", f"{node}_p2", "summing", wpc, lpc),
        ]
    devices += [
        hv_nmos("MNM1", "nm_1", "nm_in", "VSS", "summing", wn, ln),
        hv_nmos("MNM3", "nm_in", "VCM", "nm_1", "summing", wnc, lnc),
        hv_nmos("MNM2", "nm_2", "nm_in", "VSS", "summing", wn, ln),
        hv_nmos("MNM4", "X", "VCM", "nm_2", "summing", wnc, lnc),
    ]

    # One predistorter tail unit on each of SP and SN keeps the cascodes biased when a side carries
    # little weight current, so that a small weight settles.
    for side in "PN":
        devices.append(hv_nmos(f"MK{side}", f"S{side}", "VBI0", "VSS", "summing",
                               sizes.predistorter_unit_width, sizes.predistorter_unit_length))
    return devices
