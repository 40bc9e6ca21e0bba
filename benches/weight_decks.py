"""Writes the weight deck (weight.sp) for frcnn_cell.

    python3 benches/weight_decks.py          # rewrites the deck beside this file
    python3 benches/weight_decks.py --check  # exits 1 if the committed deck differs
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cell_bench import VMID, VFS, bias, instance, rails, units_of, write_decks, z_lines  # noqa: E402
from hasmir.cell.frcnn import CENTRE, WEIGHTS  # noqa: E402
from hasmir.cell.predistorter import MODULATION  # noqa: E402
from hasmir.cell.weight import DIRECTIONS  # noqa: E402

RISE = 1e-9
START = 200e-9          # bench power-up
SETTLE = 200e-9         # after a change of magnitude
HOLD = 100e-9           # one input level
READ = 2e-9             # before the end of a level
STEP = 1e-9
LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)
GAIN_LEVELS = (1, 3)    # indices of -0.5 and 0.5, clear of the clamps

# A corner and an edge neighbour of each kind, the centre weights and z
SHORT = ("A00", "A10", "A11", "B11", "B21", "Z")


def largest(name):
    return 4.0 if name in CENTRE else 2.0


def magnitudes(name):
    return (1.0, largest(name), 0.125)


def phases():
    """Sign and magnitude index of each phase, with the time its levels start."""
    result = []
    time = 0.0
    for index in range(3):
        for sign in (1, -1):
            time += START if not result else (SETTLE if sign > 0 else HOLD)
            result.append((sign, index, time))
            time += len(LEVELS) * HOLD
    return result, time


def read_times():
    """Read time of each phase and level."""
    table, _ = phases()
    return [[start + (k + 1) * HOLD - READ for k in range(len(LEVELS))] for _, _, start in table]


def input_source(name):
    """The forced input: X of the sender through LOAD, and U of every cell."""
    table, stop = phases()
    points = [(0.0, 0.0), (RISE, VMID + LEVELS[0] * VFS)]
    for _, _, start in table:
        points.append((start - HOLD / 2, VMID + LEVELS[0] * VFS))
        for k, level in enumerate(LEVELS):
            points.append((start + k * HOLD, VMID + level * VFS))
            points.append((start + (k + 1) * HOLD - 1e-9, VMID + level * VFS))
    points = sorted(set(points))
    return f"V{name} {name} 0 pwl(" + " ".join(f"{t:.4g} {v:.5g}" for t, v in points) + ")"


def sign_source(name):
    """SG of a weight: high in the positive phases."""
    table, _ = phases()
    points = [(0.0, "0"), (RISE, "{vdd}")]
    for sign, _, start in table:
        level = "{vdd}" if sign > 0 else "0"
        before = points[-1][1]
        if level != before:
            points.append((start - HOLD + 1e-9, before))
            points.append((start - HOLD + 2e-9, level))
    return f"VSG{name} sg_{name.lower()} 0 pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")"


def scale_source(name, stem):
    """Replica voltage of a tail line: abs(w) VFS / m / units, stepped through the magnitudes."""
    table, _ = phases()
    values = [magnitude * VFS / MODULATION / units_of(name) for magnitude in magnitudes(name)]
    points = [(0.0, 0.0), (RISE, values[0])]
    for _, index, start in table:
        if values[index] != points[-1][1]:
            points.append((start - SETTLE + 1e-9, points[-1][1]))
            points.append((start - SETTLE + 2e-9, values[index]))
    text = " ".join(f"{t:.4g} {v:.6g}" for t, v in points)
    return f"VRw{name.lower()}{stem} vw{name.lower()}{stem} 0 pwl({text})"


def cell_bias(stem, on):
    """Bias lines of one cell with the weights in on stepped through their schedule, and shared sign lines."""
    lines = bias({name: 1.0 for name in on}, stem=stem, ramp=True)
    lines = [line for line in lines if not line.startswith(("VSG", "BVw"))]
    lines += [scale_source(name, stem) for name in on]
    return lines


def cell(stem, x, xin="vmid", load="0", neighbours=None, z=("zpz", "znz")):
    """One frcnn_cell on its own bias lines and the shared sign lines."""
    line = instance(stem, x=x, xin=xin, load=load, u="xin",
                    own=(f"yp{stem}", f"yn{stem}", f"up{stem}", f"un{stem}"), neighbours=neighbours, z=z)
    shared = {f"sg_{name.lower()}{stem}": f"sg_{name.lower()}" for name in WEIGHTS}
    return " ".join(shared.get(word, word) for word in line.split())


def receiver_ports(name):
    """The receiver's ports that carry the sender's lines for weight name."""
    kind, position = name[0], name[1:]
    if kind == "Z" or position == "11":
        return {}
    direction = DIRECTIONS[position]
    if kind == "A":
        return {f"YP_{direction}": "yps", f"YN_{direction}": "yns"}
    return {f"UP_{direction}": "ups", f"UN_{direction}": "uns"}


def stem_of(name):
    return name.lower()


def deck(names=WEIGHTS):
    covered = "every weight" if names == WEIGHTS else ", ".join(names)
    title = f"* weight: {covered} at +-1, +-its largest and +-1/8 against the forced input, on minus off"
    lines = [title, "* written by benches/weight_decks.py; do not edit", ""]
    lines += ["* supplies and lines ramp up from zero, which starts every device in a known state"]
    lines += rails(ramp=True)
    lines.append(input_source("xin"))
    lines += [sign_source(name) for name in WEIGHTS]
    lines.append("")

    # sender: X forced through LOAD, its own A11 and B11 on as the ninth load of its lines
    lines.append("* sender")
    lines += cell_bias("s", ("A11", "B11"))
    lines.append(cell("s", "xs", xin="xin", load="vdd"))
    lines.append("")

    # fixed +1 lines of z, with the z receiver's tail line
    lines.append("* z lines")
    lines += z_lines("z")
    lines.append("")

    for name in names:
        stem = stem_of(name)
        lines.append(f"* receiver of {name}")
        lines += cell_bias(stem, (name,))
        x = "xin" if name == "A11" else "vmid"
        lines.append(f"VX{stem} x{stem} {x} 0")
        lines.append(cell(stem, f"x{stem}", neighbours=receiver_ports(name)))
        lines.append("")

    # references with every weight off, one at VMID and one on the forced input for A11
    for stem, x in (("off", "vmid"), ("offx", "xin")):
        lines.append(f"* reference {stem}")
        lines += cell_bias(stem, ())
        lines.append(f"VX{stem} x{stem} {x} 0")
        lines.append(cell(stem, f"x{stem}"))
        lines.append("")

    lines += control(names)
    lines += [".end", ""]
    return "\n".join(lines)


def chained(result, terms):
    """The largest of terms, through a new name at each step, so that one missing term leaves result undefined."""
    lines = [f"let {result}_0 = {terms[0]}"]
    for index, term in enumerate(terms[1:], start=1):
        lines.append(f"let {result}_{index} = max({result}_{index - 1}, {term})")
    lines.append(f"let {result} = {result}_{len(terms) - 1}")
    return lines


def control(names):
    table, stop = phases()
    times = read_times()
    lines = [".control", f"tran {STEP} {stop:.4g} uic"]

    # readings
    for p, row in enumerate(times):
        for k, time in enumerate(row):
            lines.append(f"meas tran vs_{p}_{k} find v(xs) at={time:.4g}")
            lines.append(f"meas tran vi_{p}_{k} find v(xin) at={time:.4g}")
            for stem in [stem_of(name) for name in names] + ["off", "offx"]:
                lines.append(f"meas tran i{stem}_{p}_{k} find i(vx{stem}) at={time:.4g}")

    # Iunit from the reference on the input, between -0.5 and 0.5 of the first phase
    low, high = GAIN_LEVELS
    lines.append(f"let iunit = (ioffx_0_{low} - ioffx_0_{high})/((vi_0_{high} - vi_0_{low})/{VFS})")
    lines.append("let iunit_ua = iunit*1e6")
    lines.append('echo "iunit_ua = $&iunit_ua"')

    errors = []
    for name in names:
        stem = stem_of(name)
        reference = "offx" if name == "A11" else "off"
        for p, (sign, index, _) in enumerate(table):
            value = sign * magnitudes(name)[index]
            case = f"{stem}_{p}"
            for k in range(len(LEVELS)):
                if name == "Z":
                    level = "1"
                elif name[0] == "A" and name != "A11":
                    level = f"(vs_{p}_{k} - {VMID})/{VFS}"
                else:
                    level = f"(vi_{p}_{k} - {VMID})/{VFS}"
                lines.append(f"let x_{case}_{k} = {level}")
                lines.append(f"let t_{case}_{k} = (i{stem}_{p}_{k} - i{reference}_{p}_{k})/iunit")
                lines.append(f"let e_{case}_{k} = 100*abs(t_{case}_{k} - {value:g}*x_{case}_{k})/{abs(value):g}")
            lines += chained(f"error_{case}", [f"e_{case}_{k}" for k in range(len(LEVELS))])
            errors.append(f"error_{case}")
            if name == "Z":
                slope = f"t_{case}_2"
            else:
                slope = f"(t_{case}_{high} - t_{case}_{low})/(x_{case}_{high} - x_{case}_{low})"
            lines.append(f"let gain_{case} = 100*({slope}/{value:g} - 1)")
            lines.append(f'echo "gain_pct = $&gain_{case}"')
            lines.append(f'echo "error_pct_fs_{case} = $&error_{case}"')

    lines += chained("error_pct_fs", errors)
    lines.append('echo "error_pct_fs = $&error_pct_fs"')
    lines.append(".endc")
    return lines


DECKS = {"weight.sp": lambda: deck(SHORT), "weight_full.sp": deck}


def main(argv):
    return write_decks(DECKS, argv, "weight_decks.py", HERE)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
