"""Writes the weight decks (weight.sp, weight_full.sp) for frcnn_cell.

    python3 benches/weight_decks.py          # rewrites both decks beside this file
    python3 benches/weight_decks.py --check  # exits 1 if a committed deck differs
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cell_bench import RISE, VMID, VFS, bias, instance, rails, units_of, write_decks, z_lines  # noqa: E402
from hasmir.cell.frcnn import CENTRE, WEIGHTS  # noqa: E402
from hasmir.cell.predistorter import MODULATION  # noqa: E402
from hasmir.cell.weight import DIRECTIONS  # noqa: E402

START = 1000e-9         # bench power-up: a tail line at 1/8 settles with a time constant near 100 ns
BOOST_UA = 1.0          # extra current into each tail reference during power-up
BOOST_HOLD = 100e-9
BOOST_END = 300e-9
IUNIT_LEVELS = (-0.5, 0.5)   # X of the reference during power-up, for Iunit
SETTLE = 150e-9         # after a change of sign or a rise of magnitude
FALL_SETTLE = 600e-9    # after a fall to 1/8, which a tail line follows with a time constant near 100 ns
HOLD = 60e-9            # one input level
EDGE = 1e-9             # input and sign edges; slower ones let the solver take steps it can't finish
SIGN_EDGE = 1e-9
SCALE_EDGE = 40e-9      # a tail line's change of magnitude
READ = 2e-9             # before the end of a level
STEP = 1e-9
LARGEST_STEP = 5e-9
POWER_UP_STEPS = 150e-9  # steps of at most 1 ns while the rails and lines rise
LEVELS = (-1.0, 0.0, 1.0)
GAIN_LEVELS = (0, 2)    # the gain is read between -1 and 1

# (sign, magnitude index, loaded) of each phase. The tail lines rise within each sign, and the sign changes
# once, after the lines have fallen back to 1/8, so that little current is switched.
ORDER = ((1, 0, False), (1, 1, False), (1, 2, False), (1, 2, True), (-1, 0, False), (-1, 1, False), (-1, 2, False))

# A neighbour on the sender's lines and a centre weight on the cell's own U lines
SHORT = ("A10", "B11")

# S = 8: the weight under test at its largest with others on in its receiver and in the reference. The
# receiver's X sits at VMID, so A11 adds common-mode current only and B11 follows the input.
LOADED = "A10"
BACKGROUND = {"B11": 4.0, "A11": 2.0}


def largest(name):
    return 4.0 if name in CENTRE else 2.0


def magnitudes(name):
    """Magnitude of each magnitude index, smallest first."""
    return (0.125, 1.0, largest(name))


def phases(loaded=True):
    """(sign, magnitude index, loaded, start of the first level, time its lines change) of each phase, and the
    stop time; without the loaded phase if loaded is false."""
    result = []
    time = START
    for sign, index, case in ORDER if loaded else [phase for phase in ORDER if not phase[2]]:
        gap = FALL_SETTLE if result and index < result[-1][1] and index == 0 else SETTLE
        if result:
            time += gap
        result.append((sign, index, case, time, time - gap + EDGE))
        time += len(LEVELS) * HOLD
    return result, time


def read_times(loaded=True):
    """Read time of each phase and level."""
    table, _ = phases(loaded)
    return [[start + (k + 1) * HOLD - READ for k in range(len(LEVELS))] for _, _, _, start, _ in table]


def iunit_times():
    """Read times of the reference's two X levels during power-up."""
    first = START - len(IUNIT_LEVELS) * HOLD
    return [first + (k + 1) * HOLD - READ for k in range(len(IUNIT_LEVELS))]


def step_bounds():
    """A source whose corners, one every nanosecond, bound the time step during power-up."""
    times = [k * 1e-9 for k in range(int(round(POWER_UP_STEPS * 1e9)) + 1)]
    return pwl("VSTEP", "step 0", [(t, 0.0) for t in times]) + "\nRSTEP step 0 1k"


def pwl(name, nodes, points, digits=5):
    text = " ".join(f"{t:.6g} {v:.{digits}g}" if isinstance(v, float) else f"{t:.6g} {v}" for t, v in points)
    return f"{name} {nodes} pwl({text})"


def input_source(name, loaded=True):
    """The forced input: X of the sender through LOAD, and U of every cell."""
    table, _ = phases(loaded)
    points = [(0.0, 0.0), (RISE, VMID + LEVELS[0] * VFS)]
    for _, _, _, start, _ in table:
        previous = points[-1][1]
        for k, level in enumerate(LEVELS):
            points.append((start + k * HOLD - HOLD / 2 if k == 0 else start + k * HOLD, previous))
            points.append((points[-1][0] + EDGE, VMID + level * VFS))
            previous = VMID + level * VFS
    return pwl(f"V{name}", f"{name} 0", points)


def reference_x():
    """X of the reference: VMID, with two levels for Iunit during power-up."""
    first = START - len(IUNIT_LEVELS) * HOLD
    points = [(0.0, 0.0), (RISE, VMID)]
    previous = VMID
    for k, level in enumerate(IUNIT_LEVELS):
        points += [(first + k * HOLD, previous), (first + k * HOLD + EDGE, VMID + level * VFS)]
        previous = VMID + level * VFS
    points += [(START, previous), (START + EDGE, VMID)]
    return pwl("VXoff_ref", "xoff_ref 0", points)


def sign_source(name, loaded=True):
    """SG of a weight: high in the positive phases."""
    table, _ = phases(loaded)
    points = [(0.0, "0"), (RISE, "{vdd}")]
    for sign, _, _, start, _ in table:
        level = "{vdd}" if sign > 0 else "0"
        before = points[-1][1]
        if level != before:
            points.append((start - HOLD + EDGE, before))
            points.append((start - HOLD + EDGE + SIGN_EDGE, level))
    return pwl(f"VSG{name}", f"sg_{name.lower()} 0", points)


def schedule(name, background=False, loaded=True):
    """Magnitude of weight name in each phase: its own schedule, or on only in the loaded phase as background."""
    table, _ = phases(loaded)
    if background:
        return [BACKGROUND[name] if phase[2] else 0.0 for phase in table]
    return [magnitudes(name)[phase[1]] for phase in table]


def scale_source(name, stem, values, loaded=True):
    """Replica voltage of a tail line, abs(w) VFS / m / units, stepped at the change time of each phase that moves it."""
    table, _ = phases(loaded)
    volts = [value * VFS / MODULATION / units_of(name) for value in values]
    points = [(0.0, 0.0), (RISE, volts[0])]
    for (*_, change), value in zip(table, volts):
        if value != points[-1][1]:
            points.append((change, points[-1][1]))
            points.append((change + SCALE_EDGE, value))
    return pwl(f"VRw{name.lower()}{stem}", f"vw{name.lower()}{stem} 0", points, digits=6)


def boost(name, stem):
    """Extra current into a tail reference at power-up, gone by BOOST_END, so that a line at 1/8 charges in time."""
    node = f"bw_{name.lower()}{stem}_ref"
    points = [(0.0, 0.0), (RISE, BOOST_UA * 1e-6), (BOOST_HOLD, BOOST_UA * 1e-6), (BOOST_END, 0.0)]
    return pwl(f"IBOOST{name.lower()}{stem}", f"vdd {node}", points)


def connected(line, on, off):
    """A background weight's line buffer, following its reference from on to off and at 0 V otherwise."""
    name, gate, _, reference, *_ = line.split()
    ramps = [f"min(max((time - {time:.6g})/{SCALE_EDGE:g}, 0), 1)" for time in (on, off)]
    return f"B{name[1:]} {gate} 0 V = v({reference}) * ({ramps[0]} - {ramps[1]})"


def cell_bias(stem, own, background=(), loaded=True):
    """Bias lines of one cell: the weights in own on their schedule, those in background on only when loaded.

    A background weight's reference carries its current throughout, since a reference without current leaves
    its gate node undefined, and its buffer holds the line at 0 V outside the loaded phase.
    """
    background = background if loaded else ()
    lines = bias({name: 1.0 for name in own} | {name: BACKGROUND[name] for name in background}, stem=stem, ramp=True)
    stepped = tuple(f"BVw{name.lower()}{stem} " for name in own)
    lines = [line for line in lines if not line.startswith(("VSG",) + stepped)]
    if background:
        table, _ = phases(loaded)
        phase = [p for p, entry in enumerate(table) if entry[2]][0]
        on, off = table[phase][4], table[phase + 1][4]
        buffers = tuple(f"EBw{name.lower()}{stem} " for name in background)
        lines = [connected(line, on, off) if line.startswith(buffers) else line for line in lines]
    lines += [scale_source(name, stem, schedule(name, loaded=loaded), loaded) for name in own]
    lines += [boost(name, stem) for name in own]
    return lines


def cell(stem, x, xin="vmid", load="0", neighbours=None, z=None, flipped=None):
    """One frcnn_cell on its own bias lines, ZP and ZN on its quiet line unless given.

    Only the weight under test (flipped) follows the shared sign schedule. Every other sign line sits on
    VDD, since flipping the switches of an off pair, whose emitter floats, stalls the solver, and the off
    weights of every cell then match those of the reference.
    """
    z = z or (f"cn_e{stem}", f"cn_e{stem}")
    line = instance(stem, x=x, xin=xin, load=load, u="xin",
                    own=(f"yp{stem}", f"yn{stem}", f"up{stem}", f"un{stem}"), neighbours=neighbours, z=z)
    signs = {f"sg_{name.lower()}{stem}": f"sg_{name.lower()}" if name == flipped else "vdd" for name in WEIGHTS}
    return " ".join(signs.get(word, word) for word in line.split())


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


def deck(names=WEIGHTS, loaded=True):
    if loaded and LOADED not in names:
        raise ValueError(f"the loaded case needs {LOADED} among the receivers")
    covered = "every weight" if names == WEIGHTS else ", ".join(names)
    title = f"* weight: {covered} at +-1/8, +-1 and +-its largest against the forced input, on minus off"
    lines = [title, "* written by benches/weight_decks.py; do not edit", ""]
    lines += ["* The emitters of the off pairs float. Gear integration and 10 GOhm from every node to ground",
              "* keep the solver on them; the shunt carries under 0.4 nA.", ".options method=gear rshunt=1e10 klu", step_bounds(), ""]
    lines += ["* supplies and lines ramp up from zero, which starts every device in a known state"]
    lines += rails(ramp=True)
    lines.append(input_source("xin", loaded))
    lines += [sign_source(name, loaded) for name in names]
    lines.append("")

    # sender: X forced through LOAD, its own A11 and B11 on as the ninth load of its lines
    lines.append("* sender")
    lines += cell_bias("s", ("A11", "B11"), loaded=loaded)
    lines.append(cell("s", "xs", xin="xin", load="vdd"))
    lines.append("")

    # fixed +1 lines of z, with the z receiver's tail line
    lines.append("* z lines")
    lines += z_lines("z")
    lines.append("")

    for name in names:
        stem = stem_of(name)
        lines.append(f"* receiver of {name}")
        lines += cell_bias(stem, (name,), tuple(BACKGROUND) if name == LOADED else (), loaded)
        x = "xin" if name == "A11" else "vmid"
        lines.append(f"VX{stem} x{stem} {x} 0")
        z = ("zpz", "znz") if name == "Z" else None
        lines.append(cell(stem, f"x{stem}", neighbours=receiver_ports(name), z=z, flipped=name))
        lines.append("")

    # references: the background weights on in the loaded phase, X stepped for Iunit at power-up
    lines.append("* reference off")
    lines += cell_bias("off", (), tuple(BACKGROUND), loaded)
    lines.append(reference_x())
    lines.append("VXoff xoff xoff_ref 0")
    lines.append(cell("off", "xoff"))
    lines.append("")
    if "A11" in names:
        lines.append("* reference offx, on the forced input for A11")
        lines += cell_bias("offx", (), loaded=loaded)
        lines.append("VXoffx xoffx xin 0")
        lines.append(cell("offx", "xoffx"))
        lines.append("")

    lines += control(names, loaded)
    lines += [".end", ""]
    return "\n".join(lines)


def chained(result, terms):
    """The largest of terms, through a new name at each step, so that one missing term leaves result undefined."""
    lines = [f"let {result}_0 = {terms[0]}"]
    for index, term in enumerate(terms[1:], start=1):
        lines.append(f"let {result}_{index} = max({result}_{index - 1}, {term})")
    lines.append(f"let {result} = {result}_{len(terms) - 1}")
    return lines


def control(names, loaded=True):
    table, stop = phases(loaded)
    times = read_times(loaded)
    lines = [".control", f"tran {STEP} {stop:.6g} 0 {LARGEST_STEP} uic"]
    references = ["off"] + (["offx"] if "A11" in names else [])

    # readings
    for k, time in enumerate(iunit_times()):
        lines.append(f"meas tran vr_{k} find v(xoff) at={time:.6g}")
        lines.append(f"meas tran ir_{k} find i(vxoff) at={time:.6g}")
    for p, row in enumerate(times):
        read = [LOADED] if table[p][2] else names
        for k, time in enumerate(row):
            lines.append(f"meas tran vs_{p}_{k} find v(xs) at={time:.6g}")
            lines.append(f"meas tran vi_{p}_{k} find v(xin) at={time:.6g}")
            for stem in [stem_of(name) for name in read] + references:
                lines.append(f"meas tran i{stem}_{p}_{k} find i(vx{stem}) at={time:.6g}")

    # Iunit: the reference's leak between its two X levels at power-up, with every weight off
    lines.append(f"let iunit = (ir_0 - ir_1)/((vr_1 - vr_0)/{VFS})")
    lines.append("let iunit_ua = iunit*1e6")
    lines.append('echo "iunit_ua = $&iunit_ua"')

    low, high = GAIN_LEVELS
    errors, gains = [], []
    for p, (sign, index, case, _, _) in enumerate(table):
        for name in [LOADED] if case else names:
            stem = stem_of(name)
            reference = "offx" if name == "A11" else "off"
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
            lines.append(f"let g_{case} = abs(gain_{case})")
            gains.append(f"g_{case}")
            lines.append(f'echo "gain_pct_{case} = $&gain_{case}"')
            lines.append(f'echo "error_pct_fs_{case} = $&error_{case}"')

    lines += chained("error_pct_fs", errors)
    lines.append('echo "error_pct_fs = $&error_pct_fs"')
    lines += chained("gain_pct", gains)
    lines.append('echo "gain_pct = $&gain_pct"')
    lines.append(".endc")
    return lines


DECKS = {"weight.sp": lambda: deck(SHORT, loaded=False), "weight_full.sp": deck}


def main(argv):
    return write_decks(DECKS, argv, "weight_decks.py", HERE)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
