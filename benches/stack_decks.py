"""Writes the stack decks (stack.sp, stack_full.sp): DC headroom of a sender and two receivers of frcnn_cell.

    python3 benches/stack_decks.py          # rewrites both decks beside this file
    python3 benches/stack_decks.py --check  # exits 1 if a committed deck differs
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cell_bench import VFS, VMID, bias, instance, rails, write_decks, z_lines  # noqa: E402
from hasmir.cell.frcnn import WEIGHTS, frcnn_cell, ports  # noqa: E402

BVCEO = 1.4
RISE = 1e-9
POWER_UP = 1.5e-6        # bias lines charge from nothing; VBI0 is the slowest
HOLD = 80e-9            # one state of the staircase
SLEW = 20e-9            # X moves from one state to the next
WINDOW = 10e-9          # read at the end of each state
STEP = 50e-12
LARGEST_STEP = 1e-9

# Receiver a holds A11 at 4 and two neighbour weights at 2 on the sender's lines, receiver b holds
# B11 and z at 4; each is a template of S = 8.
RECEIVERS = {
    "a": {"A11": 4.0, "A12": -2.0, "B12": 2.0},
    "b": {"B11": -4.0, "Z": 4.0},
}
SENDER = "s"
SIDE = "E"              # the sender sits east of both receivers

FIGURES = ("vce_max_v", "vce_margin_v", "stack_vce_min_v", "stack_vbc_max_v", "stack_tail_margin_v",
           "stack_cascode_margin_v", "stack_mirror_margin_v")
LEVELS = {"short": (-1.05, 0.0, 1.05), "full": (-1.05, -0.5, 0.0, 0.5, 1.05)}

# summing stage and clamp tails by device name
CLAMP_TAILS = ("MU1", "MU5", "ML0", "ML3")
CASCODES = ("MCP", "MCN", "MPP3", "MPP4", "MPN3", "MPN4", "MNM3", "MNM4")
MIRRORS = ("MPP1", "MPP2", "MPN1", "MPN2", "MNM1", "MNM2")


def states(form):
    """(sender x, receiver x) in the order of the staircase."""
    return [(sender, receiver) for sender in LEVELS[form] for receiver in LEVELS[form]]


def staircase(form, role):
    """PWL of the forced X of the sender or of a receiver through every state."""
    values = [VMID + VFS * (pair[0] if role == "sender" else pair[1]) for pair in states(form)]
    points = [(0.0, 0.0), (RISE, values[0])]
    for index, value in enumerate(values[1:], start=1):
        start = POWER_UP + index * HOLD
        points += [(start, values[index - 1]), (start + SLEW, value)]
    return "pwl(" + " ".join(f"{time:.4g} {value:.6g}" for time, value in points) + ")"


def stop_time(form):
    return POWER_UP + len(states(form)) * HOLD


def cell_nets(line):
    """Port name to outer net of one instance line from cell_bench.instance."""
    return dict(zip(ports(), line.split()[1:-1]))


def hbts():
    """npn13G2 of frcnn_cell by (collector, base, emitter); parallel devices share one probe."""
    found = {}
    for device in frcnn_cell().devices:
        if device.device == "npn13G2":
            found.setdefault(device.nets[:3], device.name)
    return [(name, *nets) for nets, name in found.items()]


def mos_probes(weights):
    """(kind, device name, drain, source, polarity) of every tail, cascode and mirror device that carries current."""
    devices = {device.name: device for device in frcnn_cell().devices}
    probes = []
    seen = set()
    for name, device in devices.items():
        # units of one tail share their nets, so the first stands for all
        if not device.device.startswith("sg13_hv_") or device.nets in seen:
            continue
        seen.add(device.nets)
        drain, _, source, _ = device.nets
        polarity = "p" if device.device == "sg13_hv_pmos" else "n"
        if name in CASCODES + MIRRORS:
            # the summing stage of a cell with every weight off carries no current
            if weights:
                probes.append(("cascode" if name in CASCODES else "mirror", name, drain, source, polarity))
        elif name in CLAMP_TAILS or name.startswith(("MPYT", "MPUT")):
            probes.append(("tail", name, drain, source, polarity))
        elif name[:-1].endswith("T") and name[1:-2] in weights:
            probes.append(("tail", name, drain, source, polarity))
    return probes


def probe_net(nets, stem, net):
    if net in nets:
        return "0" if nets[net] == "0" else f"v({nets[net]})"
    return f"v(xcell{stem}.{net})"


def model_vector(stem, name, polarity):
    model = "sg13_hv_pmos" if polarity == "p" else "sg13_hv_nmos"
    return f"@n.xcell{stem}.x{name.lower()}.n{model}[vdss]"


def cell_lines(stem, weights):
    """One cell on its own bias lines, X and U forced, the receivers reading the sender's lines."""
    own = (f"yp{stem}", f"yn{stem}", f"up{stem}", f"un{stem}")
    neighbours = {}
    if stem != SENDER:
        neighbours = {f"{line}_{SIDE}": f"{line.lower()}{SENDER}" for line in ("YP", "YN", "UP", "UN")}
    lines = bias(weights, stem, ramp=True)
    if "Z" in weights:
        lines += z_lines(stem)
    lines.append(instance(stem, x=f"x{stem}", xin="vmid", load="0", u=f"x{stem}", own=own, neighbours=neighbours,
                          z=(f"zp{stem}", f"zn{stem}")))
    return lines


def deck(form):
    title = {"short": "* stack: Vce, Vbc and Vds margins of a sender and two receivers of frcnn_cell over x",
             "full": "* stack_full: the stack bench over five levels of x on each side"}[form]
    lines = [title, "* written by benches/stack_decks.py; do not edit", ""]
    lines += ["* supplies and lines ramp up from zero, which starts every device in a known state"]
    lines += rails(ramp=True)
    lines.append("")

    cells = {SENDER: {}, **RECEIVERS}
    for stem, weights in cells.items():
        role = "sender" if stem == SENDER else "receiver"
        program = ", ".join(f"{name} = {value:+g}" for name, value in weights.items())
        lines.append(f"* {role} {stem}" + (f": {program}" if program else ""))
        lines.append(f"VX{stem} x{stem} 0 {staircase(form, role)}")
        lines += cell_lines(stem, weights)
        lines.append("")

    saves = ["save all"]
    control = []

    # read only at the end of each state, after the power-up
    control += [
        f"let phase = (time - {POWER_UP:.4g}) / {HOLD:.4g}",
        f"let settled = (phase - floor(phase) ge {(HOLD - WINDOW) / HOLD:.4g})"
        f" * (time ge {POWER_UP + HOLD - WINDOW:.4g})",
        "let outside = 100 * (1 - settled)",
    ]
    groups = {"vce": [], "vcemin": [], "vbc": [], "tail": [], "cascode": [], "mirror": []}
    for stem, weights in cells.items():
        nets = cell_nets(next(line for line in lines if line.startswith(f"XCELL{stem} ")))
        for name, collector, base, emitter in hbts():
            c, b, e = (probe_net(nets, stem, net) for net in (collector, base, emitter))
            control.append(f"let vce_{stem}_{name} = vecmax({c} - {e} - outside)")
            groups["vce"].append(f"vce_{stem}_{name}")

            # The pair of a weight that is off has a floating emitter and carries nothing, so only its
            # largest Vce is read.
            if name[1:-1] in WEIGHTS and name[1:-1] not in weights:
                continue
            control.append(f"let vcemin_{stem}_{name} = vecmin({c} - {e} + outside)")
            control.append(f"let vbc_{stem}_{name} = vecmax({b} - {c} - outside)")
            groups["vcemin"].append(f"vcemin_{stem}_{name}")
            groups["vbc"].append(f"vbc_{stem}_{name}")
        for kind, name, drain, source, polarity in mos_probes(weights):
            d, s = probe_net(nets, stem, drain), probe_net(nets, stem, source)
            vds = f"{d} - {s}" if polarity == "n" else f"{s} - {d}"
            vector = model_vector(stem, name, polarity)
            saves.append(vector)
            control.append(f"let margin_{stem}_{name} = vecmin({vds} - {vector} + outside)")
            groups[kind].append(f"margin_{stem}_{name}")

    # A device whose value is missing keeps a start of 1000 V on the worst side, which fails its row.
    control.append("")
    for kind, names in groups.items():
        pick, start = ("vecmax", 1000) if kind in ("vce", "vbc") else ("vecmin", -1000)
        control.append(f"let all_{kind} = {start} + 0 * vector({len(names)})")
        for index, name in enumerate(names):
            control.append(f"let all_{kind}[{index}] = {name}")
        control.append(f"let worst_{kind} = {pick}(all_{kind})")
        control += [f'echo "{name} = $&{name}"' for name in names]

    control += [
        "let vce_max_v = worst_vce",
        f"let vce_margin_v = {BVCEO} - vce_max_v",
        "let stack_vce_min_v = worst_vcemin",
        "let stack_vbc_max_v = worst_vbc",
        "let stack_tail_margin_v = worst_tail",
        "let stack_cascode_margin_v = worst_cascode",
        "let stack_mirror_margin_v = worst_mirror",
    ]
    for figure in FIGURES:
        control.append(f'echo "{figure} = $&{figure}"')

    lines += [".control", " ".join(saves), f"tran {STEP:.4g} {stop_time(form):.4g} 0 {LARGEST_STEP:.4g} uic"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"stack.sp": "short", "stack_full.sp": "full"}


def main(argv):
    decks = {name: (lambda form=form: deck(form)) for name, form in DECKS.items()}
    return write_decks(decks, argv, "stack_decks.py", HERE)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
