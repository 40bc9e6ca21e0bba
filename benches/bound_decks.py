"""Bound deck of frcnn_cell (bound.sp), one instance for every case of tests/cases driven each way;
with --check, exits 1 if the committed deck differs."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cell_bench import (CELL, RISE, VFS, VMID, instance, quiet_line, rails, shared_lines, tail_line,  # noqa: E402
                        units_of, write_decks)
from hasmir.cell.frcnn import CENTRE, WEIGHTS, ports  # noqa: E402
from hasmir.cell.predistorter import MODULATION, predistorter  # noqa: E402
from hasmir.cell.weight import DIRECTIONS  # noqa: E402
from hasmir.component import subcircuit  # noqa: E402
from hasmir.model.cases import load  # noqa: E402
from hasmir.model.core import ModelError  # noqa: E402

CASES = HERE.parent / "tests" / "cases"
DIRECTIONS_OF_DRIVE = {"up": 1, "down": -1}
RELEASE = 300e-9        # the slowest tail line, a quarter of a weight per unit, settles by then
FALL = 50e-12
SPAN = 50e-9            # the slowest case peaks 38 ns after the release (two_cell, slow)
STEP = 20e-12
LARGEST_STEP = 1e-9
BREAK = 100e-12         # a breakpoint every 100 ps from the release


class CaseError(ValueError):
    """A case that the bench can't program into the cell."""


def weights_of(case):
    """Signed weight of every weight name that the case's template sets, in the cell's order."""
    template = case.template
    values = {}
    for name in WEIGHTS:
        if name == "Z":
            values[name] = float(template.z)
        else:
            kernel = template.a if name[0] == "A" else template.b
            values[name] = float(kernel[int(name[1]), int(name[2])])
    return {name: value for name, value in values.items() if value}


def checked(path):
    """The case of path and its weights, or CaseError naming the case."""
    try:
        case = load(path)
    except ModelError as error:
        raise CaseError(str(error)) from None
    for name, value in weights_of(case).items():
        largest = 4.0 if name in CENTRE else 2.0
        if abs(value) > largest:
            kind = "a centre weight or z" if name in CENTRE else "a neighbour weight"
            raise CaseError(f"{path}: case {case.name} sets {name} = {value:g}, past the cell's +-{largest:g} "
                            f"for {kind}")
    return case


def cases(folder=None):
    folder = Path(folder or CASES)
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise CaseError(f"{folder}: no case files")
    result, names = [], {}
    for path in paths:
        case = checked(path)
        # the name goes into the deck's net names
        if not re.fullmatch(r"[a-z][a-z0-9_]*", case.name):
            raise CaseError(f"{path}: case name {case.name!r} must be lower-case letters, digits and underscores")
        if case.name in names:
            raise CaseError(f"{path}: case {case.name} is also the name of {names[case.name].name}")
        names[case.name] = path
        result.append(case)
    return result


def level_name(value):
    """Tail line of one unit at value units of weight."""
    return "bw_u" + f"{value:g}".replace(".", "p")


def unit_levels(all_cases):
    """Weight per tail unit of every weight that some case sets, smallest first."""
    return sorted({abs(value) / units_of(name) for case in all_cases for name, value in weights_of(case).items()})


def sender():
    """A predistorter of the cell's own kind, whose input holds its lines at one state."""
    ports_ = ["IN", "P", "N", "VBI0", "VMID", "VPD", "VSS"]
    return subcircuit("sender", ports_, predistorter("S", "IN", "P", "N", CELL)).rstrip("\n").splitlines()


def state_net(sign):
    return "vclh" if sign > 0 else "vcll"


def instance_lines(case, direction):
    """Senders and the cell of one case, every neighbour and input term pushing towards direction."""
    drive = DIRECTIONS_OF_DRIVE[direction]
    stem = f"{case.name}_{direction}"
    weights = weights_of(case)
    lines, neighbours = [], {}
    for name, value in weights.items():
        if name == "Z":
            nets = (f"zp_{stem}", f"zn_{stem}")
            lines.append(f"XSZ_{stem} vclh {nets[0]} {nets[1]} vbi0 vmid vpd 0 sender")
            continue
        position = name[1:]
        if position == "11":
            continue
        kind, side = ("Y" if name[0] == "A" else "U"), DIRECTIONS[position]
        pair = (f"{kind}P_{side}", f"{kind}N_{side}")
        nets = tuple(f"{port.lower()}_{stem}" for port in pair)
        neighbours.update(zip(pair, nets))
        lines.append(f"XS{name}_{stem} {state_net(drive * value)} {nets[0]} {nets[1]} vbi0 vmid vpd 0 sender")

    # Each cell has a quiet line of its own for its off neighbour ports. One line shared by every cell
    # took about 300 ns to pull their bases down after the power-up, and VCN with them.
    quiet = f"cn_e_{stem}"
    lines += quiet_line(quiet, f"_{stem}", ramp=True)
    off = {f"{line}_{side}": quiet for line in ("YP", "YN", "UP", "UN") for side in DIRECTIONS.values()}
    u = state_net(drive * weights["B11"]) if "B11" in weights else "vmid"
    z = (f"zp_{stem}", f"zn_{stem}") if "Z" in weights else (quiet, quiet)
    line = instance(x=f"x_{stem}", xin="vmid", load="load", u=u,
                    own=(f"yp_{stem}", f"yn_{stem}", f"up_{stem}", f"un_{stem}"), neighbours=off | neighbours, z=z)
    nets = dict(zip(ports(), line.split()[1:-1]))
    for name in WEIGHTS:
        value = weights.get(name, 0.0)
        nets[f"BW_{name}"] = level_name(abs(value) / units_of(name)) if value else "0"
        nets[f"SG_{name}"] = "vdd" if value >= 0 else "0"
    lines.append(f"XCELL_{stem} " + " ".join(nets[port] for port in ports()) + " frcnn_cell")
    return lines


def described(case):
    terms = [f"{name} = {value:+g}" for name, value in weights_of(case).items()]
    return f"* {case.name}: " + ", ".join(terms)


def deck(folder=None):
    all_cases = cases(folder)
    stems = [f"{case.name}_{direction}" for case in all_cases for direction in DIRECTIONS_OF_DRIVE]
    lines = ["* bound: frcnn_cell state bound for every template of tests/cases, driven up and down from x = 0",
             "* written by benches/bound_decks.py; do not edit", ""]
    lines += ["* rails and lines ramp up from zero"] + rails(ramp=True)
    lines += [f"VLOAD load 0 pwl(0 0 {RISE} {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + FALL:.6g} 0)", ""]

    lines += ["* Steps of about 25 ps resolved the first lower clamp's oscillation near 1 GHz at its bound,",
              "* which the solver's own step control did not. The corners of VSTEP, one every 100 ps from",
              "* the release, hold the step there, while the power-up runs at up to 1 ns.",
              ".options klu",
              f"VSTEP step 0 pulse(0 1 {RELEASE:.6g} {BREAK:.6g} {BREAK:.6g} {BREAK:.6g} {4 * BREAK:.6g})",
              "RSTEP step 0 1k", ""]

    # Every line reaches the cells through an ideal buffer, so the cells share one reference for each
    # line, and one tail line for each current per unit.
    lines.append("* bias lines of every cell")
    lines += shared_lines(ramp=True)
    for value in unit_levels(all_cases):
        gate = level_name(value)
        lines += tail_line(gate[3:], gate, value / MODULATION, ramp=True)
    lines.append("")

    lines.append("* a neighbour, or the z lines, held at x = +1 (IN at VCLH) or -1 (VCLL)")
    lines += sender()
    lines.append("")

    for case in all_cases:
        lines.append(described(case))
        for direction in DIRECTIONS_OF_DRIVE:
            lines += instance_lines(case, direction)
        lines.append("")

    lines += control(stems)
    lines += [".end", ""]
    return "\n".join(lines)


def control(stems):
    stop = RELEASE + SPAN
    return [
        ".control",
        f"tran {STEP:.6g} {stop:.6g} 0 {LARGEST_STEP:.6g} uic",
        "let worst = 0",
        f"foreach case {' '.join(stems)}",
        # a reading that fails leaves its names undefined, and with them every later worst
        "unlet top bottom peak next",
        f"meas tran top max v(x_$case) from={RELEASE:.6g}",
        f"meas tran bottom min v(x_$case) from={RELEASE:.6g}",
        f"let peak = max(top - {VMID}, {VMID} - bottom)/{VFS}",
        'echo "peak_abs_x_$case = $&peak"',
        "let next = max(worst, peak)",
        "unlet worst",
        "let worst = next",
        "end",
        'echo "peak_abs_x = $&worst"',
        ".endc",
    ]


DECKS = {"bound.sp": deck}


def main(argv):
    try:
        return write_decks(DECKS, argv, "bound_decks.py", HERE)
    except CaseError as error:
        print(f"bound deck not written: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
