"""Writes the clamp decks (clamp.sp, clamp_full.sp, clamp_mc.sp) for the frcnn_state cell.

    python3 benches/clamp_decks.py          # rewrites the three decks beside this file
    python3 benches/clamp_decks.py --check  # exits 1 if a committed deck differs
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cell_bench import VBL_OFFSET_KOHM, VBL_REFERENCE_UA, write_decks  # noqa: E402
from hasmir.cell.state_node import RPPD_OHM_PER_UM, Sizes  # noqa: E402

SIZES = Sizes()
VMID = 1.5
VFS = 0.35
VPD = round(VMID + 0.72, 3)
RISE = 1e-9
RELEASE = 40e-9
STEP = 10e-12
SETTLED = 20e-9   # power-up of the bench is over, Vce is read from here on

# Run length after the release. At excess 1 and the slow corner, x reaches the bound about 25 ns after the
# release and the lower clamp rings for about 5 ns more. Settled x is read over the last WINDOW of the run.
# The mismatch form reads peaks only.
SPANS = {"short": 35e-9, "full": 35e-9, "mc": 25e-9}
WINDOW = 5e-9

# Bias references of the bench, as the bias block will make them
TAIL_REFERENCE_UA = 10
TAIL_REFERENCE_UNITS = 10

# HBTs of frcnn_state by collector, base and emitter net. Every probe of a clamp device goes through this table.
HBTS = {
    "upper": [("QU1", "cu1", "X", "eu"), ("QU2", "cu2", "VCLH", "eu"), ("QU5", "X", "cu2", "su"),
              ("QU6", "pu", "cu1", "su")],
    "lower": [("QL1", "dl1", "cl1", "sl1"), ("QL2", "dl2", "cl2", "sl2"), ("QL7", "VPL", "dl2", "X")],
}
LEAK_LEVELS = (0.5, 0.9, 0.97, 1.0, 1.02, -0.5, -0.9, -0.97, -1.0, -1.02)


def bound_cases(form):
    """(excess, start, sign) of each bound instance. The short form runs every excess from x = 0 only."""
    cases = [(excess, start, sign) for excess in (1, 3, 5, 7) for start in (0.0, 0.9) for sign in (1, -1)]
    if form == "short":
        return [case for case in cases if case[1] == 0.0 or case[0] == 7]
    if form == "mc":
        return [case for case in cases if case[1] == 0.0 and case[0] in (3, 5, 7)]
    return cases


def lower_follower():
    """The lower clamp's HBT that sources into X."""
    (device,) = [device for device in HBTS["lower"] if device[3] == "X"]
    return device


def fold(function, names):
    """One expression over every name, so that a missing vector leaves the result undefined."""
    expression = names[0]
    for name in names[1:]:
        expression = f"{function}({expression}, {name})"
    return expression


def largest(result, names):
    """Control lines that set result to the largest of names, or leave it undefined if one is missing."""
    lines = [f"let {result}_all = vector({len(names)})"]
    lines += [f"let {result}_all[{index}] = {name}" for index, name in enumerate(names)]
    guard = " + ".join(f"{name}*0" for name in names)
    return lines + [f"let {result} = vecmax({result}_all) + {guard}", echo(result)]


def name_of(value):
    return f"{value:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")


def instance(stem, x_net, load, xin):
    """One frcnn_state with its own rails and VBL reference, so that its currents can be read apart."""
    offset_um = VBL_OFFSET_KOHM * 1000 / RPPD_OHM_PER_UM
    return [
        # tail line from a diode-connected reference of tail units; the first 6 ns charge the line fast
        f"IBCL{stem} vdd vbcl{stem} pwl(0 0 {RISE} {30 * TAIL_REFERENCE_UA}u {6 * RISE:.3g} {30 * TAIL_REFERENCE_UA}u "
        f"{7 * RISE:.3g} {TAIL_REFERENCE_UA}u)",
        f"XMB{stem} vbcl{stem} vbcl{stem} 0 0 sg13_hv_nmos w={TAIL_REFERENCE_UNITS * SIZES.tail_width:g}u "
        f"l={SIZES.tail_length:g}u ng={TAIL_REFERENCE_UNITS}",
        f"VPU{stem} vpu{stem} 0 pwl(0 0 {RISE} {VPD})",
        f"VPL{stem} vpl{stem} 0 pwl(0 0 {RISE} {VPD})",
        f"IBL{stem} vdd vbl{stem}_ref pwl(0 0 {RISE} {VBL_REFERENCE_UA}u)",
        f"XRB{stem} vbl{stem}_ref vbm{stem} 0 rppd w=0.5e-6 l={offset_um:.3f}e-6 b=0",
        f"XQB{stem} vbm{stem} vbm{stem} vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u",
        # VBL is buffered as in the cell bench, because the gain pair's 20 uA would starve a 3 uA diode
        f"EBL{stem} vbl{stem} 0 vbl{stem}_ref 0 1",
        f"X{stem} {x_net} vmid vclh vcll {xin} {load} vbcl{stem} vbl{stem} vpu{stem} vpl{stem} vdd 0 frcnn_state",
    ]


def replica_lines(stem, bottom):
    """A replica of Rx from rr{stem} to bottom, its current read in VS{stem}."""
    segments = SIZES.rx_segments
    segment_um = SIZES.rx_kohm / segments * 1000 / RPPD_OHM_PER_UM
    nodes = [f"rr{stem}"] + [f"rr{stem}_{i}" for i in range(1, segments)] + [f"rs{stem}"]
    lines = [f"XRR{stem}_{i} {nodes[i]} {nodes[i + 1]} 0 rppd w=0.5e-6 l={segment_um:.3f}e-6 b=0"
             for i in range(segments)]
    lines.append(f"VS{stem} rs{stem} {bottom} 0")
    return lines


def drive_lines(stem, x_net, units):
    """Drive of units times Iunit into X from t = RELEASE, with Iunit read off a replica of Rx at the same corner."""
    lines = [f"VR{stem} rr{stem} 0 pwl(0 0 {RELEASE} 0 {RELEASE + 10e-12} {abs(units) * VFS:.4g})"]
    lines += replica_lines(stem, "0")
    if units > 0:
        lines.append(f"F{stem} 0 {x_net} VS{stem} 1")
    else:
        lines.append(f"F{stem} {x_net} 0 VS{stem} 1")
    return lines


def probe(net, stem, x_net):
    """Voltage of a state node net in instance stem."""
    if net == "X":
        return f"v({x_net})"
    if net in ("VPU", "VPL"):
        return f"v({net.lower()}{stem})"
    if net == "VCLH":
        return "v(vclh)"
    return f"v(x{stem}.{net})"


def vce_lines(stem, x_net):
    lines = []
    for devices in HBTS.values():
        for device, collector, _, emitter in devices:
            lines.append(f"let vq_{stem}_{device} = {probe(collector, stem, x_net)}-{probe(emitter, stem, x_net)}")
            lines.append(f"meas tran vce_{stem}_{device} max vq_{stem}_{device} from={SETTLED}")
    return lines


def echo(name):
    return f'echo "{name} = $&{name}"'


def deck(form):
    title = {"short": "* clamp: frcnn_state clamps at excess 1 to 7 from x = 0 and 7 from 0.9, leak, supply and Vce",
             "full": "* clamp_full: frcnn_state clamps at excess 1, 3, 5 and 7 from x = 0 and 0.9, leak, supply and Vce",
             "mc": "* clamp_mc: frcnn_state clamps at excess 3, 5 and 7 from x = 0, for ranges of 4, 6 and 8"}[form]
    span = SPANS[form]
    window = f"from={RELEASE + span - WINDOW:.4g} to={RELEASE + span:.4g}"
    lines = [title, "* written by benches/clamp_decks.py; do not edit", ""]
    lines += [
        "* supplies and lines ramp up from zero, which starts every device in a known state",
        f"VDD vdd 0 pwl(0 0 {RISE} {{vdd}})",
        f"VMID vmid 0 pwl(0 0 {RISE} {VMID})",
        f"VCLH vclh 0 pwl(0 0 {RISE} {VMID + VFS:.4g})",
        f"VCLL vcll 0 pwl(0 0 {RISE} {VMID - VFS:.4g})",
        f"VLOAD load 0 pwl(0 0 {RISE} {{vdd}} {RELEASE} {{vdd}} {RELEASE + 50e-12} 0)",
        "VOFF off 0 0",
        "",
    ]
    measures = []
    bounds = []
    settled = []

    for excess, start, sign in bound_cases(form):
        stem = f"b{excess}{name_of(start)}{'p' if sign > 0 else 'm'}"
        lines.append(f"* excess {excess} from x = {start}, {'upward' if sign > 0 else 'downward'}")
        lines.append(f"VXIN{stem} xin{stem} 0 pwl(0 0 {RISE} {VMID + VFS * start:.4g})")
        lines += drive_lines(stem, f"x{stem}n", sign * (1 + excess))
        lines += instance(stem, f"x{stem}n", "load", f"xin{stem}")
        lines.append("")
        kind = "max" if sign > 0 else "min"
        measures.append(f"meas tran {stem} {kind} v(x{stem}n) from={RELEASE}")
        if start == 0.0 and form != "mc":
            # The lower clamp can ring for good, so the least and largest abs(x) come from the whole window.
            case = f"e{excess}_{'up' if sign > 0 else 'down'}"
            sense = "" if sign > 0 else "-"
            measures += [
                f"meas tran end{stem} find v(x{stem}n) at={RELEASE + span:.4g}",
                f"meas tran low{stem} min v(x{stem}n) {window}",
                f"meas tran high{stem} max v(x{stem}n) {window}",
                f"let settled_abs_x_{case} = {sense}(end{stem}-{VMID})/{VFS}",
                echo(f"settled_abs_x_{case}"),
                f"let settled_swing_x_{case} = (high{stem}-low{stem})/{VFS}",
                echo(f"settled_swing_x_{case}"),
            ]
            if sign > 0:
                settled.append((f"(low{stem}-{VMID})/{VFS}", f"(high{stem}-{VMID})/{VFS}", f"settled_swing_x_{case}"))
            else:
                settled.append((f"({VMID}-high{stem})/{VFS}", f"({VMID}-low{stem})/{VFS}", f"settled_swing_x_{case}"))
        if start == 0.0 and excess == 7 and sign > 0:
            # x from 0.25 to 0.5, well before either clamp acts
            measures.append(f"meas tran ramp_ns trig v(x{stem}n) val={VMID + 0.25 * VFS:.5g} rise=1 "
                            f"targ v(x{stem}n) val={VMID + 0.5 * VFS:.5g} rise=1")
            measures.append("let ramp_x_per_ns = 0.25/(ramp_ns*1e9)")
            measures.append(echo("ramp_x_per_ns"))
        bounds.append((stem, sign))
        measures += vce_lines(stem, f"x{stem}n")

    # Held instances are read as an average over the window at the end, because trap integration makes
    # their source currents alternate by a few nA from step to step and jump at the release's breakpoint.
    leaks = []
    if form != "mc":
        lines.append("* replica of Rx at x = 1, whose current is Iunit")
        lines.append(f"VRu rru 0 pwl(0 0 {RISE} {VMID + VFS:.4g})")
        lines += replica_lines("u", "vmid")
        lines.append("")
        measures.append(f"meas tran iu avg i(VSu) {window}")

        for level in LEAK_LEVELS:
            stem = f"l{name_of(level)}"
            lines.append(f"* X held at x = {level}")
            lines.append(f"VX{stem} x{stem}n 0 pwl(0 0 {RISE} {VMID + VFS * level:.4g})")
            lines += instance(stem, f"x{stem}n", "off", "vmid")
            lines.append("")
            measures.append(f"meas tran i{stem} avg i(VX{stem}) {window}")
            measures += vce_lines(stem, f"x{stem}n")
            leaks.append((stem, level))

        # Vbe of the lower follower and of the VBL diode at x = -0.5, for the leak's hand check
        stem = f"l{name_of(-0.5)}"
        device, _, base, emitter = lower_follower()
        measures += [
            f"let vbe_{stem}_{device} = {probe(base, stem, f'x{stem}n')}-{probe(emitter, stem, f'x{stem}n')}",
            f"meas tran follower_vbe_m050_v avg vbe_{stem}_{device} {window}",
            f"let vbe_{stem}_diode = v(vbm{stem})-v(vcll)",
            f"meas tran vbl_diode_vbe_m050_v avg vbe_{stem}_diode {window}",
        ]

        # supply instance; the lower clamp also draws its gain pair's current from the VBL buffer
        lines.append("* supply instance at x = 0")
        lines.append(f"VXs xsn 0 pwl(0 0 {RISE} {VMID})")
        lines += instance("s", "xsn", "off", "vmid")
        lines.append("")
        measures += [
            f"meas tran ipu avg i(VPUs) {window}",
            f"meas tran ipl avg i(VPLs) {window}",
            f"meas tran ibl avg i(EBLs) {window}",
        ]

    lines += [".control", f"tran {STEP} {RELEASE + span:.4g} uic"]
    lines += measures
    # Each largest value adds a sum of its readings times zero, so that a missing reading leaves it undefined.
    for index, (stem, sign) in enumerate(bounds):
        lines.append(f"let peak_{index} = {'' if sign > 0 else '-'}({stem}-{VMID})/{VFS}")
    lines += largest("peak_abs_x", [f"peak_{index}" for index in range(len(bounds))])
    excesses = sorted({excess for excess, _, _ in bound_cases(form)})
    if len(excesses) > 1:
        for excess in excesses:
            picks = [f"peak_{index}" for index, (excess_of, _, _) in enumerate(bound_cases(form)) if excess_of == excess]
            lines += largest(f"peak_abs_x_e{excess}", picks)
    if settled:
        lines.append(f"let settled_abs_x_min = {fold('min', [least for least, _, _ in settled])}")
        lines.append(f"let settled_abs_x_max = {fold('max', [largest for _, largest, _ in settled])}")
        lines.append(f"let settled_swing_x = {fold('max', [swing for _, _, swing in settled])}")
        lines += [echo("settled_abs_x_min"), echo("settled_abs_x_max"), echo("settled_swing_x")]
    vces = [line.split()[2] for line in measures if line.startswith("meas tran vce_")]

    for clamp, devices in HBTS.items():
        names = [name for name in vces if any(name.endswith(f"_{device}") for device, _, _, _ in devices)]
        lines += largest(f"vce_{clamp}_max_v", names)
    lines.append("let vce_max_v = max(vce_upper_max_v, vce_lower_max_v)")
    lines.append(echo("vce_max_v"))

    if leaks:
        # Iunit is VFS over the replica of Rx. Rx's current at x = 0.5 over 0.5 also holds the upper leak there.
        lines.append("let iunit = iu")
        lines.append("let iunit_ua = iunit*1e6")
        lines.append(f"let iunit_x050_ua = -il{name_of(0.5)}/0.5*1e6")
        lines += [echo("iunit_ua"), echo("iunit_x050_ua")]
        for stem, level in leaks:
            clamp = "upper" if level > 0 else "lower"
            tag = f"{abs(level):.2f}".replace(".", "")
            sink = f"-i{stem}" if level > 0 else f"i{stem}"
            if abs(level) < 1:
                lines.append(f"let leak_{clamp}_{tag}_pct = 100*abs(({sink}-{abs(level)}*iunit)/iunit)")
                lines.append(echo(f"leak_{clamp}_{tag}_pct"))
            else:
                lines.append(f"let clamp_{clamp}_{tag}_ua = ({sink}-{abs(level)}*iunit)*1e6")
                lines.append(echo(f"clamp_{clamp}_{tag}_ua"))
        for tag in ("050", "090", "097"):
            lines.append(f"let leak_{tag}_pct = max(leak_upper_{tag}_pct, leak_lower_{tag}_pct)")
            lines.append(echo(f"leak_{tag}_pct"))
        lines.append("let idd_upper_ua = -ipu*1e6")
        lines.append("let idd_lower_ua = -(ipl + ibl)*1e6")
        lines += [echo("idd_upper_ua"), echo("idd_lower_ua")]
        lines.append("let idd_ua = idd_upper_ua + idd_lower_ua")
        lines.append(echo("idd_ua"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"clamp.sp": "short", "clamp_full.sp": "full", "clamp_mc.sp": "mc"}


def main(argv):
    decks = {name: (lambda form=form: deck(form)) for name, form in DECKS.items()}
    return write_decks(decks, argv, "clamp_decks.py", HERE)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
