"""Bench side of the frcnn cell: the bias lines that the bias block will make, from reference devices.

Each line comes from a kit reference device fed by a bench current. Currents that set a weight's scale are
made across replicas of Rx and RD at the corner, as the bias block will make them, and I0 follows the
predistorter's VT term so that m stays 0.6 over temperature.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from hasmir.cell.frcnn import CENTRE, WEIGHTS, CellSizes, ports  # noqa: E402
from hasmir.cell.predistorter import MODULATION, VFS  # noqa: E402
from hasmir.cell.state_node import RPPD_OHM_PER_UM, Sizes  # noqa: E402

CELL = CellSizes()
STATE = Sizes()
VMID = 1.5
VPD = round(VMID + 0.72, 3)
RISE = 20e-9            # supplies and references ramp gently, which the solver needs at power-up
TAIL_REFERENCE_UA = 10          # VBCL, as in the clamp decks
TAIL_REFERENCE_UNITS = 10
# VBL's diode runs near the lower follower's own current density, so that VBL follows the follower's Vbe over
# temperature. 72 kOhm would match the old 30 uA through 5 kOhm at tt and 27 C; 65 kOhm sits 21 mV lower, which
# moves the lower clamp's threshold out far enough to hold abs(x) at 0.95 at excess 1 when hot.
VBL_REFERENCE_UA = 3            # the clamp decks use the same reference
VBL_OFFSET_KOHM = 65.0
CASCODE_UA = 2.5                # SP and SN replica current
MIRROR_REFERENCE_UA = 5.0
# VCP and VCM come from a stacked pair, (width, length) in um: a diode of the cascode's length under a
# device in triode that shares its gate. The triode device adds about one Vdsat that tracks the kit's
# temperature and corner better than a narrow diode, which the 2.5 uA to 22 uA range of a side needs.
PMOS_REFERENCE = ((2.0, 1.0), (1.75, 1.0))
NMOS_REFERENCE = ((4.0, 2.0), (2.0, 4.0))
IUNIT_UA = VFS / STATE.rx_kohm * 1e3
# one for the pair's own alpha, and the state predistorter's base-current slope on X over Iunit
BASE_REPLICA_RATIO = 1 + MODULATION * CELL.i0_ua / (2 * IUNIT_UA)
VT = "(1.380649e-23*(temper+273.15)/1.602176634e-19)"


def level(value, ramp):
    """A source value, ramped up from 0 over RISE for a transient that starts from nothing."""
    return f"pwl(0 0 {RISE} {value})" if ramp else f"{value}"


def ramped(expression, ramp):
    return f"{expression} * min(time / {RISE}, 1)" if ramp else expression


def rppd_string(stem, top, bottom, kohm, segments):
    """kohm in segments of straight rppd from top to bottom."""
    length = kohm / segments * 1000 / RPPD_OHM_PER_UM
    nodes = [top] + [f"{stem}_{i}" for i in range(1, segments)] + [bottom]
    return [f"X{stem}{i} {nodes[i]} {nodes[i + 1]} 0 rppd w=0.5e-6 l={length:.3f}e-6 b=0" for i in range(segments)]


def units_of(name):
    return CELL.centre_units if name in CENTRE else CELL.neighbour_units


def rails(vdd="{vdd}", ramp=False):
    return [
        f"VDD vdd 0 {level(vdd, ramp)}",
        f"VPD vpd 0 {level(VPD, ramp)}",
        f"VMID vmid 0 {level(VMID, ramp)}",
        f"VCLH vclh 0 {level(VMID + VFS, ramp)}",
        f"VCLL vcll 0 {level(VMID - VFS, ramp)}",
    ]


def unit_current(stem, node, per_unit_scale, ramp=False):
    """per_unit_scale * VFS / Rx into node, made across a replica of Rx at the corner."""
    lines = [f"BV{stem} v{stem} 0 V = {ramped(f'{per_unit_scale * VFS:.6g}', ramp)}"]
    lines += rppd_string(f"RR{stem}", f"v{stem}", f"s{stem}", STATE.rx_kohm, STATE.rx_segments)
    lines += [f"VS{stem} s{stem} 0 0", f"F{stem} vdd {node} VS{stem} 1"]
    return lines


def buffered(stem, reference, line):
    """The bias block drives each line from its reference through a buffer; the bench's is ideal."""
    return [f"EB{stem} {line} 0 {reference} 0 1"]


def tail_line(stem, gate, per_unit_scale, ramp=False):
    """A gate line from one diode-connected tail unit fed per_unit_scale * VFS / Rx at the corner, plus base current.

    The weight pair passes alpha of its tail, and the state predistorter's input pair draws I0 m / (2 beta) a unit
    of x from X, which adds to the leak that a weight is measured against. An npn13G2 replica at Vcb = VFS, whose
    emitter carries BASE_REPLICA_RATIO times the unit's current, adds its base current to the unit, so that the
    tail tracks beta at every corner as the bias block's reference must.
    """
    reference = f"{gate}_ref"
    return unit_current(stem, reference, per_unit_scale, ramp) + [
        f"VB{stem} vmid qb{stem} 0",
        f"XQR{stem} vclh qb{stem} qe{stem} 0 npn13G2 Nx=1 le=0.9u we=0.07u",
        f"FE{stem} qe{stem} 0 VS{stem} {BASE_REPLICA_RATIO:.4g}",
        f"FB{stem} vdd {reference} VB{stem} 1",
        f"XMR{stem} {reference} {reference} 0 0 sg13_hv_nmos w={CELL.unit_width:g}u l={CELL.unit_length:g}u ng=1",
    ] + buffered(stem, reference, gate)


def cascode_reference(stem, line, polarity, ramp=False):
    """A mirror cascode line from a stacked pair on the bench's mirror reference current."""
    reference, middle = f"{line}_ref", f"{line}_mid"
    current = level(f"{MIRROR_REFERENCE_UA}u", ramp)
    if polarity == "p":
        (wd, ld), (wt, lt) = PMOS_REFERENCE
        rail, model, source = "vdd", "sg13_hv_pmos", f"I{stem} {reference} 0 {current}"
    else:
        (wd, ld), (wt, lt) = NMOS_REFERENCE
        rail, model, source = "0", "sg13_hv_nmos", f"I{stem} vdd {reference} {current}"
    return [
        source,
        f"XM{stem}T {middle} {reference} {rail} {rail} {model} w={wt:g}u l={lt:g}u ng=1",
        f"XM{stem}D {reference} {reference} {middle} {rail} {model} w={wd:g}u l={ld:g}u ng=1",
    ] + buffered(stem, reference, line)


def bias(weights, stem="", ramp=False):
    """Every bias line of one cell; weights maps a weight name to its signed value (others are off)."""
    return weight_lines(weights, stem, ramp) + shared_lines(stem, ramp)


def weight_lines(weights, stem="", ramp=False):
    """Tail and sign lines of every weight; each unit carries abs(w) Iunit / m / units."""
    lines = []
    for name in WEIGHTS:
        value = weights.get(name, 0.0)
        gate = f"bw_{name.lower()}{stem}"
        if value:
            lines += tail_line(f"w{name.lower()}{stem}", gate, abs(value) / MODULATION / units_of(name), ramp)
        else:
            lines.append(f"VW{name}{stem} {gate} 0 0")
        lines.append(f"VSG{name}{stem} sg_{name.lower()}{stem} 0 {level('{vdd}' if value >= 0 else 0, ramp)}")
    return lines


def quiet_line(net, stem="", ramp=False):
    """A quiet sender's line, a diode from VPD on half of I0, for off neighbour ports and the VCN replica."""
    return [
        f"XQC{stem} vpd vpd {net} 0 npn13G2 Nx=1 le=0.9u we=0.07u",
        f"ICE{stem} {net} 0 {level(f'{CELL.i0_ua / 2:g}u', ramp)}",
    ]


def shared_lines(stem="", ramp=False):
    """The lines that do not depend on the template: predistorter tails, clamps, VCN, VCP and VCM."""
    lines = []

    # predistorter tails: one unit carries (VFS - 2 VT atanh m) / (m RD units), across a replica of RD
    scale = f"({VFS} - 2 * {VT} * 0.693147) / ({MODULATION} * {CELL.predistorter_tail_units})"
    lines.append(f"BVI0{stem} vi0{stem} 0 V = {ramped(scale, ramp)}")
    lines += rppd_string(f"RRD{stem}", f"vi0{stem}", f"si0{stem}", CELL.rd_kohm, CELL.rd_segments)
    lines += [
        f"VSI0{stem} si0{stem} 0 0",
        f"FI0{stem} vdd vbi0{stem}_ref VSI0{stem} 1",
        f"XMRI0{stem} vbi0{stem}_ref vbi0{stem}_ref 0 0 sg13_hv_nmos w={CELL.predistorter_unit_width:g}u "
        f"l={CELL.predistorter_unit_length:g}u ng=1",
    ] + buffered(f"I0{stem}", f"vbi0{stem}_ref", f"vbi0{stem}")

    # clamp lines, as in the clamp decks
    offset_um = VBL_OFFSET_KOHM * 1000 / RPPD_OHM_PER_UM
    lines += [
        f"IBCL{stem} vdd vbcl{stem}_ref {level(f'{TAIL_REFERENCE_UA}u', ramp)}",
        f"XMB{stem} vbcl{stem}_ref vbcl{stem}_ref 0 0 sg13_hv_nmos w={TAIL_REFERENCE_UNITS * STATE.tail_width:g}u "
        f"l={STATE.tail_length:g}u ng={TAIL_REFERENCE_UNITS}",
        f"IBL{stem} vdd vbl{stem}_ref {level(f'{VBL_REFERENCE_UA:g}u', ramp)}",
        f"XRB{stem} vbl{stem}_ref vbm{stem} 0 rppd w=0.5e-6 l={offset_um:.3f}e-6 b=0",
        f"XQB{stem} vbm{stem} vbm{stem} vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u",
    ]
    lines += buffered(f"BCL{stem}", f"vbcl{stem}_ref", f"vbcl{stem}") + buffered(f"BL{stem}", f"vbl{stem}_ref", f"vbl{stem}")

    # VCN: a diode from VPD stands for a sender's line, VFS over a replica of Rx above its emitter, then
    # one diode-connected cascode on top, so that the weight pairs see Vce = VFS + Vbe
    lines += quiet_line(f"cn_e{stem}", stem, ramp)
    lines += unit_current(f"cnu{stem}", f"cn_t{stem}", 1.0, ramp)
    lines += rppd_string(f"RCN{stem}", f"cn_t{stem}", f"cn_e{stem}", STATE.rx_kohm, STATE.rx_segments)
    lines += [
        f"ECN{stem} cn_s{stem} 0 cn_t{stem} 0 1",
        f"ICN{stem} vdd vcn{stem}_ref {level(f'{CASCODE_UA}u', ramp)}",
        f"XMCN{stem} vcn{stem}_ref vcn{stem}_ref cn_s{stem} 0 sg13_hv_nmos w={CELL.cascode_width:g}u "
        f"l={CELL.cascode_length:g}u ng=1",
    ] + buffered(f"CN{stem}", f"vcn{stem}_ref", f"vcn{stem}")

    # cascode gates of the mirrors
    lines += cascode_reference(f"CP{stem}", f"vcp{stem}", "p", ramp)
    lines += cascode_reference(f"CM{stem}", f"vcm{stem}", "n", ramp)
    return lines


def instance(stem="", x="x", xin="xin", load="load", u="u", own=("yp", "yn", "up", "un"), neighbours=None,
             z=("zp", "zn")):
    """One frcnn_cell on the bias lines of stem; neighbours maps a port such as YP_E to a net (default: a quiet line)."""
    neighbours = neighbours or {}
    nets = {"VDD": "vdd", "VSS": "0", "VPD": "vpd", "VMID": "vmid", "VCLH": "vclh", "VCLL": "vcll", "X": x,
            "XIN": xin, "LOAD": load, "U": u, "YP": own[0], "YN": own[1], "UP": own[2], "UN": own[3],
            "ZP": z[0], "ZN": z[1], "VBI0": f"vbi0{stem}", "VCN": f"vcn{stem}", "VCP": f"vcp{stem}",
            "VCM": f"vcm{stem}", "VBCL": f"vbcl{stem}", "VBL": f"vbl{stem}"}
    for port in ports():
        if port.startswith("BW_"):
            nets[port] = f"bw_{port[3:].lower()}{stem}"
        elif port.startswith("SG_"):
            nets[port] = f"sg_{port[3:].lower()}{stem}"
        elif port not in nets:
            # a quiet sender's lines sit one Vbe under VPD, as the VCN replica's diode does
            nets[port] = neighbours.get(port, f"cn_e{stem}")
    return f"XCELL{stem} " + " ".join(nets[port] for port in ports()) + " frcnn_cell"


def z_lines(stem=""):
    """The fixed +1 lines ZP and ZN, from a predistorter of the cell's own kind with its input at VCLH."""
    from hasmir.cell.predistorter import predistorter

    outputs = (f"zp{stem}", f"zn{stem}")
    rename = {"VBI0": f"vbi0{stem}", "VMID": "vmid", "VPD": "vpd", "VSS": "0", "VCLH": "vclh"}
    lines = []
    for device in predistorter("ZB", "VCLH", *outputs, CELL):
        nets = [rename.get(net, net if net in outputs else f"{net}{stem}") for net in device.nets]
        words = [f"X{device.name}{stem}", *nets, device.device] + [f"{k}={v}" for k, v in device.params.items()]
        lines.append(" ".join(words))
    return lines


def write_decks(decks, argv, script, folder):
    """Write each deck (name: function giving its text) into folder; with --check, exit 1 if one differs."""
    stale = []
    for name, make in decks.items():
        path = Path(folder) / name
        text = make()
        if "--check" in argv:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print(f"decks out of date: {', '.join(stale)}; run python3 benches/{script}", file=sys.stderr)
        return 1
    return 0
