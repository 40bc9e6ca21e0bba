"""Writes the bias block's lines deck (bias_lines.sp).

    python3 benches/bias_decks.py          # rewrites the deck beside this file
    python3 benches/bias_decks.py --check  # exits 1 if the committed deck differs
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cell_bench import VMID, VPD, rppd_string, write_decks  # noqa: E402
from hasmir.cell.bias import PORTS  # noqa: E402
from hasmir.cell.frcnn import CellSizes  # noqa: E402
from hasmir.cell.predistorter import MODULATION, VFS, predistorter  # noqa: E402
from hasmir.cell.state_node import Sizes  # noqa: E402

CELL = CellSizes()
STATE = Sizes()
CODE = 8                # the block's weight line, a neighbour weight of 1
# a at tt and 27 C from the bias_lines run after the PTAT step's trim; the row holds the drift from this value.
REFERENCE_SCALE = 1.0284
RISE = 10e-6            # VDD ramp
READ = 24e-6
STOP = 25e-6
# The fastest of the block's loops crosses unity under 6 MHz (loop study), so a ring spans over 80 steps.
STEP = 2e-9
DECKS = ("bias_lines.sp",)


def fragment():
    """A predistorter of the cell's kind on IN and one neighbour weight pair on its lines, tails from the block."""
    lines = [".subckt fragment IN VBI0 BW VMID VPD VCLH VSS"]
    for device in predistorter("P", "IN", "yp", "yn", CELL):
        lines.append(device.spice())
    lines += [
        "XQWP cp yp we VSS npn13G2 Nx=1 le=0.9u we=0.07u",
        "XQWN cn yn we VSS npn13G2 Nx=1 le=0.9u we=0.07u",
    ]
    for unit in range(CELL.neighbour_units):
        lines.append(f"XMWT{unit + 1} we BW VSS VSS sg13_hv_nmos w={CELL.unit_width:g}u l={CELL.unit_length:g}u ng=1")
    lines += ["VCP VCLH cp 0", "VCN VCLH cn 0", ".ends fragment"]
    return lines


def deck():
    lines = ["* bias_lines: Iunit, the predistorter and weight units, and the scale a on a replica fragment",
             "* written by benches/bias_decks.py; do not edit", "",
             "* Gear integration and 10 GOhm from every node to ground keep the solver on the ramp.",
             ".options method=gear rshunt=1e10 klu", ""]
    lines += fragment()
    lines += ["", "* supplies and the fragment's ideal rails ramp up together from zero"]
    for name, value in (("vdd", "{vdd}"), ("vmid", VMID), ("vpd", VPD), ("vclh", round(VMID + VFS, 3))):
        lines.append(f"V{name.upper()} {name} 0 pwl(0 0 {RISE:g} {value})")
    lines.append("")
    nets = {"VDD": "vdd", "VSS": "0", "IUNIT": "iunit", "VBI0": "vbi0", "BW": "bw"}
    lines.append("XBIAS " + " ".join(nets[port] for port in PORTS) + " frcnn_bias")
    lines += ["", "* Iunit into a replica of Rx on VMID, so that its top is x = +1 and its mirror image x = -1"]
    lines += rppd_string("RRX", "iunit", "rxb", STATE.rx_kohm, STATE.rx_segments)
    lines += ["VIU rxb vmid 0",
              "* mirror image through 100 ns of low-pass, which keeps the ramp's steps off the fragment",
              "BMINUS xmf 0 V = 2 * v(vmid) - v(iunit)", "RMINUS xmf xminus 10k", "CMINUS xminus 0 10p", ""]
    lines += ["* one fragment at each end of the range",
              "XPLUS iunit vbi0 bw vmid vpd vclh 0 fragment",
              "XMINUS xminus vbi0 bw vmid vpd vclh 0 fragment", ""]
    lines += ["* unit probes on the lines",
              f"XMI0 i0d vbi0 0 0 sg13_hv_nmos w={CELL.predistorter_unit_width:g}u "
              f"l={CELL.predistorter_unit_length:g}u ng=1",
              "VI0 vmid i0d 0",
              f"XMW wd bw 0 0 sg13_hv_nmos w={CELL.unit_width:g}u l={CELL.unit_length:g}u ng=1",
              "VW vmid wd 0", ""]
    lines += [".control", f"tran {STEP:g} {STOP:g} 0 {STEP:g} uic"]
    for name, probe in (("iu", "i(viu)"), ("rx_top", "v(iunit)"), ("i0_unit", "i(vi0)"),
                        ("w_unit", "i(vw)"), ("plus_p", "i(v.xplus.vcp)"), ("plus_n", "i(v.xplus.vcn)"),
                        ("minus_p", "i(v.xminus.vcp)"), ("minus_n", "i(v.xminus.vcn)"),
                        ("vfs_node", "v(xbias.vfs)"), ("vrd_node", "v(xbias.vrd)")):
        lines.append(f"meas tran {name} find {probe} at={READ:g}")
    for name, net in (("core", "vg0"), ("rx", "x_g"), ("rd", "d_g")):
        lines.append(f"meas tran {name}_pp pp v(xbias.{net}) from={READ - 4e-6:g} to={READ:g}")
    lines += [
        "",
        "let iunit_ua = iu * 1e6",
        'echo "iunit_ua = $&iunit_ua"',
        f"let vfs_mv = (rx_top - {VMID}) * 1e3",
        'echo "vfs_mv = $&vfs_mv"',
        "let i0_unit_ua = i0_unit * 1e6",
        'echo "i0_unit_ua = $&i0_unit_ua"',
        "let w_unit_ua = w_unit * 1e6",
        'echo "w_unit_ua = $&w_unit_ua"',
        "let ptat_step_mv = (vfs_node - vrd_node) * 1e3",
        'echo "ptat_step_mv = $&ptat_step_mv"',
        "* swing of each amplifier's output over the 4 us before the reading",
        "let core_swing_mv = core_pp * 1e3",
        'echo "core_swing_mv = $&core_swing_mv"',
        "let rx_swing_mv = rx_pp * 1e3",
        'echo "rx_swing_mv = $&rx_swing_mv"',
        "let rd_swing_mv = rd_pp * 1e3",
        'echo "rd_swing_mv = $&rd_swing_mv"',
        "* collector currents flow from VCLH into the pair; the differential swing over 2 Iunit",
        "let scale = ((plus_p - plus_n) - (minus_p - minus_n)) / (2 * iu)",
        'echo "scale = $&scale"',
        f"let scale_dev_pct = 100 * abs(scale / {REFERENCE_SCALE:g} - 1)",
        'echo "scale_dev_pct = $&scale_dev_pct"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    return write_decks({name: deck for name in DECKS}, sys.argv if argv is None else argv, "bias_decks.py", HERE)


if __name__ == "__main__":
    sys.exit(main())
