"""Reference: a current-mode bandgap core that gives VFS and, under it, VFS less a PTAT step of VT ln 4."""

from ..state_node import hv_nmos, npn, rppd
from .amplifier import amplifier, hv_pmos


def resistor_string(stem, top, bottom, kohm, segments, group):
    nodes = [top] + [f"{stem.lower()}_{i}" for i in range(1, segments)] + [bottom]
    return [rppd(f"{stem}{i + 1}", nodes[i], nodes[i + 1], kohm / segments, group) for i in range(segments)]


def bias_line(sizes):
    """VBP for the amplifiers and the start-up pull-up, from a PMOS diode on rppd, which has no off state."""
    return [hv_pmos("MB1", "vbp", "vbp", "VDD", "bias", *sizes.bias_unit)] + resistor_string(
        "RB", "vbp", "VSS", sizes.bias_kohm, sizes.bias_segments, "bias")


def core(sizes):
    """Delta-Vbe pair of 1 and N npn13G2 with rppd R2 across each side; every core PMOS carries VBG / R2."""
    group = "core"
    unit = sizes.core_pmos
    # The core amplifier drives the gates of every core PMOS, so it needs the larger Miller capacitor to settle.
    devices = amplifier("A0", "cb", "ca", "vg0", sizes, sizes.core_compensation_ff)
    devices += [
        hv_pmos("MC1", "ca", "vg0", "VDD", group, *unit),
        hv_pmos("MC2", "cb", "vg0", "VDD", group, *unit),
        npn("QC1", "ca", "ca", "VSS", group),
    ]
    devices += [npn(f"QCN{i + 1}", "cc", "cc", "VSS", group) for i in range(sizes.core_ratio)]
    devices += resistor_string("RC1", "cb", "cc", sizes.unit_kohm * sizes.r1_units, sizes.r1_units, group)
    devices += resistor_string("RC2A", "ca", "VSS", sizes.r2_kohm, sizes.r2_segments, group)
    devices += resistor_string("RC2B", "cb", "VSS", sizes.r2_kohm, sizes.r2_segments, group)
    return devices


def start_up(sizes):
    """While the core carries nothing, MS1 pulls the core PMOS gates down; a copy of the core current turns it off."""
    group = "startup"
    return [
        hv_pmos("MS2", "sk", "vg0", "VDD", group, *sizes.core_pmos),
        hv_nmos("MS3", "sk", "sk", "VSS", group, *sizes.startup_sense),
        hv_nmos("MS4", "ss", "sk", "VSS", group, 4 * sizes.startup_sense[0], sizes.startup_sense[1], 4),
        hv_pmos("MS5", "ss", "vbp", "VDD", group, *sizes.bias_unit),
        hv_nmos("MS1", "vg0", "ss", "VSS", group, *sizes.startup_switch),
    ]


def levels(sizes):
    """VFS on R3 from copies of the core current; VRD sits under it by R_S times the PTAT current of QC1.

    QL3 copies QC1, whose current is the core's Delta Vbe over R1, so VFS - VRD = (R_S / R1) Delta Vbe. The
    kit's npn13G2 gives a Delta Vbe about 2.4 % above VT ln 8 at 27 C, so R_S is trimmed from 2/3 of R1 to
    19.62 kOhm to make the step VT ln 4 = 2 VT atanh(0.6), the predistorter's term, at 27 C.
    """
    group = "levels"
    copies = sizes.vfs_copies
    devices = [hv_pmos("ML1", "vfs", "vg0", "VDD", group, copies * sizes.core_pmos[0], sizes.core_pmos[1], copies),
               npn("QL3", "vrd", "ca", "VSS", group)]
    devices += resistor_string("RL3", "vfs", "VSS", sizes.r3_kohm, sizes.r3_segments, group)
    devices += resistor_string("RLS", "vfs", "vrd", sizes.rs_kohm, sizes.rs_segments, group)
    return devices


def reference(sizes):
    return bias_line(sizes) + core(sizes) + start_up(sizes) + levels(sizes)
