"""Writes the clamp decks (clamp.sp, clamp_full.sp, clamp_mc.sp) for the frcnn_state cell.

    python3 benches/clamp_decks.py          # rewrites the three decks beside this file
    python3 benches/clamp_decks.py --check  # exits 1 if a committed deck differs
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cell_bench import write_decks  # noqa: E402
from hasmir.cell.state_node import RPPD_OHM_PER_UM, Sizes  # noqa: E402

SIZES = Sizes()
VMID = 1.5
VFS = 0.35
VPD = round(VMID + 0.72, 3)
RISE = 1e-9
RELEASE = 40e-9
SPAN = 25e-9
STEP = 10e-12
SETTLED = 20e-9   # power-up of the bench is over, Vce is read from here on

# Bias references of the bench, as the bias block will make them
TAIL_REFERENCE_UA = 10
TAIL_REFERENCE_UNITS = 10
VBL_CURRENT_UA = 50
VBL_OFFSET_KOHM = 5.0

# HBTs of frcnn_state by collector and emitter net, for the Vce figures
HBTS = {
    "upper": [("QU1", "cu1", "eu"), ("QU2", "cu2", "eu"), ("QU3", "ku1", "fu1"), ("QU4", "ku2", "fu2"),
              ("QU5", "X", "su"), ("QU6", "du", "su")],
    "lower": [("QL1", "dl1", "sl"), ("QL2", "dl2", "sl"), ("QL7", "VPL", "X")],
}
LEAK_LEVELS = (0.5, 0.9, 0.97, 1.0, 1.02, -0.9, -0.97, -1.0, -1.02)


def bound_cases(form):
    excesses = (1, 3, 5, 7) if form == "full" else (7,)
    starts = (0.0, 0.9) if form in ("full", "short") else (0.0,)
    return [(excess, start, sign) for excess in excesses for start in starts for sign in (1, -1)]


def name_of(value):
    return f"{value:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")


def instance(stem, x_net, load, xin, vcll="vcll"):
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
        f"IBL{stem} vdd vbl{stem} pwl(0 0 {RISE} {VBL_CURRENT_UA}u)",
        f"XRB{stem} vbl{stem} vbm{stem} 0 rppd w=0.5e-6 l={offset_um:.3f}e-6 b=0",
        f"XQB{stem} vbm{stem} vbm{stem} {vcll} 0 npn13G2 Nx=1 le=0.9u we=0.07u",
        f"X{stem} {x_net} vmid vclh {vcll} {xin} {load} vbcl{stem} vbl{stem} vpu{stem} vpl{stem} vdd 0 frcnn_state",
    ]


def drive_lines(stem, x_net, units):
    """Drive of units times Iunit into X from t = RELEASE, with Iunit read off a replica of Rx at the same corner."""
    segments = SIZES.rx_segments
    segment_um = SIZES.rx_kohm / segments * 1000 / RPPD_OHM_PER_UM
    nodes = [f"rr{stem}"] + [f"rr{stem}_{i}" for i in range(1, segments)] + [f"rs{stem}"]
    lines = [f"VR{stem} rr{stem} 0 pwl(0 0 {RELEASE} 0 {RELEASE + 10e-12} {abs(units) * VFS:.4g})"]
    for i in range(segments):
        lines.append(f"XRR{stem}_{i} {nodes[i]} {nodes[i + 1]} 0 rppd w=0.5e-6 l={segment_um:.3f}e-6 b=0")
    lines.append(f"VS{stem} rs{stem} 0 0")
    if units > 0:
        lines.append(f"F{stem} 0 {x_net} VS{stem} 1")
    else:
        lines.append(f"F{stem} {x_net} 0 VS{stem} 1")
    return lines


def vce_lines(stem, x_net):
    lines = []
    for clamp, devices in HBTS.items():
        for device, collector, emitter in devices:
            def net(name):
                if name == "X":
                    return f"v({x_net})"
                if name in ("VPU", "VPL"):
                    return f"v({name.lower()}{stem})"
                return f"v(x{stem}.{name})"
            lines.append(f"let vq_{stem}_{device} = {net(collector)}-{net(emitter)}")
            lines.append(f"meas tran vce_{stem}_{device} max vq_{stem}_{device} from={SETTLED}")
    return lines


def deck(form):
    title = {"short": "* clamp: frcnn_state clamps at the largest excess drive, leak, supply and Vce",
             "full": "* clamp_full: frcnn_state clamps at excess 1, 3, 5 and 7 from x = 0 and 0.9, leak, supply and Vce",
             "mc": "* clamp_mc: frcnn_state clamps at the largest excess drive from x = 0"}[form]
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

    for excess, start, sign in bound_cases(form):
        stem = f"b{excess}{name_of(start)}{'p' if sign > 0 else 'm'}"
        lines.append(f"* excess {excess} from x = {start}, {'upward' if sign > 0 else 'downward'}")
        lines.append(f"VXIN{stem} xin{stem} 0 pwl(0 0 {RISE} {VMID + VFS * start:.4g})")
        lines += drive_lines(stem, f"x{stem}n", sign * (1 + excess))
        lines += instance(stem, f"x{stem}n", "load", f"xin{stem}")
        lines.append("")
        kind = "max" if sign > 0 else "min"
        measures.append(f"meas tran {stem} {kind} v(x{stem}n) from={RELEASE}")
        if start == 0.0 and excess == max(e for e, _, _ in bound_cases(form)):
            clamp = "upper" if sign > 0 else "lower"
            measures.append(f"meas tran end{stem} find v(x{stem}n) at={RELEASE + SPAN}")
            measures.append(f"let settled_{clamp}_x = (end{stem}-{VMID})/{VFS}")
            measures.append(f'echo "settled_{clamp}_x = $&settled_{clamp}_x"')
            if sign > 0:
                # x from 0.25 to 0.5, well before either clamp acts
                measures.append(f"meas tran ramp_ns trig v(x{stem}n) val={VMID + 0.25 * VFS:.5g} rise=1 "
                                f"targ v(x{stem}n) val={VMID + 0.5 * VFS:.5g} rise=1")
                measures.append("let ramp_x_per_ns = 0.25/(ramp_ns*1e9)")
                measures.append('echo "ramp_x_per_ns = $&ramp_x_per_ns"')
        bounds.append((stem, sign))
        measures += vce_lines(stem, f"x{stem}n")

    leaks = []
    if form != "mc":
        for level in LEAK_LEVELS:
            stem = f"l{name_of(level)}"
            lines.append(f"* X held at x = {level}")
            lines.append(f"VX{stem} x{stem}n 0 pwl(0 0 {RISE} {VMID + VFS * level:.4g})")
            lines += instance(stem, f"x{stem}n", "off", "vmid")
            lines.append("")
            measures.append(f"meas tran i{stem} find i(VX{stem}) at={RELEASE}")
            measures += vce_lines(stem, f"x{stem}n")
            leaks.append((stem, level))

        # the supply instance has its own VCLL, whose current is what its VBL reference does not pass on
        lines.append("* supply instance at x = 0, with VCLL of its own")
        lines.append(f"VCLLs vclls 0 pwl(0 0 {RISE} {VMID - VFS:.4g})")
        lines.append(f"VXs xsn 0 pwl(0 0 {RISE} {VMID})")
        lines += instance("s", "xsn", "off", "vmid", vcll="vclls")
        lines.append("")
        measures += [
            f"meas tran ipu find i(VPUs) at={RELEASE}",
            f"meas tran ipl find i(VPLs) at={RELEASE}",
            f"meas tran icll find i(VCLLs) at={RELEASE}",
        ]

    lines += [".control", f"tran {STEP} {RELEASE + SPAN} uic"]
    lines += measures
    lines.append(f"let peaks = vector({len(bounds)})")
    for index, (stem, sign) in enumerate(bounds):
        lines.append(f"let peaks[{index}] = {'' if sign > 0 else '-'}({stem}-{VMID})/{VFS}")
    lines.append("let peak_abs_x = vecmax(peaks)")
    lines.append('echo "peak_abs_x = $&peak_abs_x"')
    excesses = sorted({excess for excess, _, _ in bound_cases(form)})
    if len(excesses) > 1:
        for excess in excesses:
            picks = [index for index, (excess_of, _, _) in enumerate(bound_cases(form)) if excess_of == excess]
            lines.append(f"let peaks_e{excess} = vector({len(picks)})")
            for slot, index in enumerate(picks):
                lines.append(f"let peaks_e{excess}[{slot}] = peaks[{index}]")
            lines.append(f"let peak_abs_x_e{excess} = vecmax(peaks_e{excess})")
            lines.append(f'echo "peak_abs_x_e{excess} = $&peak_abs_x_e{excess}"')
    vces = [line.split()[2] for line in measures if line.startswith("meas tran vce_")]

    for clamp, devices in HBTS.items():
        names = [name for name in vces if any(name.endswith(f"_{device}") for device, _, _ in devices)]
        lines.append(f"let vce_{clamp} = vector({len(names)})")
        for index, name in enumerate(names):
            lines.append(f"let vce_{clamp}[{index}] = {name}")
        lines.append(f"let vce_{clamp}_max_v = vecmax(vce_{clamp})")
        lines.append(f'echo "vce_{clamp}_max_v = $&vce_{clamp}_max_v"')
    lines.append("let vce_max_v = max(vce_upper_max_v, vce_lower_max_v)")
    lines.append('echo "vce_max_v = $&vce_max_v"')

    if leaks:
        # Rx carries x Iunit, and Iunit is read at x = 0.5, where both clamps are off.
        lines.append("let iunit = -il" + name_of(0.5) + "/0.5")
        lines.append("let iunit_ua = iunit*1e6")
        lines.append('echo "iunit_ua = $&iunit_ua"')
        for stem, level in leaks:
            if level == 0.5:
                continue
            clamp = "upper" if level > 0 else "lower"
            tag = f"{abs(level):.2f}".replace(".", "")
            sink = f"-i{stem}" if level > 0 else f"i{stem}"
            if abs(level) < 1:
                lines.append(f"let leak_{clamp}_{tag}_pct = 100*abs(({sink}-{abs(level)}*iunit)/iunit)")
                lines.append(f'echo "leak_{clamp}_{tag}_pct = $&leak_{clamp}_{tag}_pct"')
            else:
                lines.append(f"let clamp_{clamp}_{tag}_ua = ({sink}-{abs(level)}*iunit)*1e6")
                lines.append(f'echo "clamp_{clamp}_{tag}_ua = $&clamp_{clamp}_{tag}_ua"')
        lines.append("let leak_090_pct = max(leak_upper_090_pct, leak_lower_090_pct)")
        lines.append('echo "leak_090_pct = $&leak_090_pct"')
        lines.append("let leak_097_pct = max(leak_upper_097_pct, leak_lower_097_pct)")
        lines.append('echo "leak_097_pct = $&leak_097_pct"')
        lines.append("let idd_upper_ua = -ipu*1e6")
        lines.append(f"let idd_lower_ua = (-ipl + {VBL_CURRENT_UA}e-6 - icll)*1e6")
        lines.append('echo "idd_upper_ua = $&idd_upper_ua"')
        lines.append('echo "idd_lower_ua = $&idd_lower_ua"')
        lines.append("let idd_ua = idd_upper_ua + idd_lower_ua")
        lines.append('echo "idd_ua = $&idd_ua"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"clamp.sp": "short", "clamp_full.sp": "full", "clamp_mc.sp": "mc"}


def main(argv):
    decks = {name: (lambda form=form: deck(form)) for name, form in DECKS.items()}
    return write_decks(decks, argv, "clamp_decks.py", HERE)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
