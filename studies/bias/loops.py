"""Loop gain of the bias block's three amplifier loops, and the block's settling after small current steps.

    python3 studies/bias/loops.py [OUTPUT]    # from the project's root
"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from cell_bench import VMID, rppd_string  # noqa: E402
from hasmir.cell.bias import bias_block  # noqa: E402
from hasmir.cell.frcnn import CellSizes  # noqa: E402
from hasmir.cell.state_node import Sizes  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 3.3),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 3.0),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 3.6),
}
TEMPS = (-40, 27, 125)
JOBS = 3

# amplifier output net of each loop and the amplifier's devices that drive it
LOOPS = {
    "core": ("vg0", ("MA05", "MA06", "CA0")),
    "rx": ("x_g", ("MAX5", "MAX6", "CAX")),
    "rd": ("d_g", ("MAD5", "MAD6", "CAD")),
}
MARGIN = 45.0

# supplies ramp from zero over RAMP; then current steps of STEP_NA, each (label, node stepped, signal read, time in us)
RAMP = 10e-6
STEP_NA = 50
STEPS = (
    ("core", "cb", "v(xbias.vfs)", 16),
    ("rx", "xt", "i(viu)", 19),
    ("rd", "dt", "i(vi0)", 22),
    ("iunit", "iunit", "v(iunit)", 25),
    ("vbi0", "vbi0", "v(vbi0)", 28),
    ("bw", "bw", "v(bw)", 31),
)
WINDOW = 3e-6
MAX_STEP = 0.2e-9
BAND = 0.05


def header(corner, temp):
    mos, res, cap, hbt, dio, vdd = CORNERS[corner]
    return [f".lib {MODELS}/cornerMOShv.lib {mos}", f".lib {MODELS}/cornerMOSlv.lib {mos}",
            f".lib {MODELS}/cornerRES.lib {res}", f".lib {MODELS}/cornerCAP.lib {cap}",
            f".lib {MODELS}/cornerHBT.lib {hbt}", f".lib {MODELS}/cornerDIO.lib {dio}",
            f".temp {temp}", f".param vdd={vdd}", ".options rshunt=1e10 klu"]


def broken(loop, sizes):
    """The block with the loop's amplifier output brought out as A and the nets it drives as B."""
    net, drivers = LOOPS[loop]
    devices = bias_block(**sizes).devices
    lines = [".subckt broken VDD VSS IUNIT VBI0 BW A B"]
    for device in devices:
        nets = device.nets
        if device.name in drivers:
            nets = tuple("A" if item == net else item for item in nets)
        else:
            nets = tuple("B" if item == net else item for item in nets)
        lines.append(" ".join([f"X{device.name}", *nets, device.device]
                              + [f"{key}={value}" for key, value in device.params.items()]))
    return lines + [".ends broken"]


def loads(stem, iunit, vbi0, bw):
    """Iunit into a replica of Rx on VMID and a probe unit on each gate line, as the bias_lines bench has them."""
    cell, state = CellSizes(), Sizes()
    lines = rppd_string(f"RRX{stem}", iunit, f"rxb{stem}", state.rx_kohm, state.rx_segments)
    return lines + [
        f"VIU{stem} rxb{stem} vmid 0",
        f"VI0{stem} vmid i0d{stem} 0",
        f"XMI0{stem} i0d{stem} {vbi0} 0 0 sg13_hv_nmos w={cell.predistorter_unit_width:g}u "
        f"l={cell.predistorter_unit_length:g}u ng=1",
        f"VW{stem} vmid wd{stem} 0",
        f"XMW{stem} wd{stem} {bw} 0 0 sg13_hv_nmos w={cell.unit_width:g}u l={cell.unit_length:g}u ng=1",
    ]


def loop_deck(loop, corner, temp, sizes, circuit=None):
    """Middlebrook's double injection on two copies of the block, one with a series voltage and one with a
    shunt current at the break, so that one AC run gives both ratios."""
    lines = [f"* {loop} loop gain at {corner}, {temp} C", "* written by studies/bias/loops.py",
             *header(corner, temp), *(circuit or broken(loop, sizes)), "",
             "VDD vdd 0 {vdd}", f"VMID vmid 0 {VMID}", ""]

    # voltage injection
    lines += ["XV vdd 0 iuv vbiv bwv av bv broken", "VINJ av bv dc 0 ac 1"] + loads("v", "iuv", "vbiv", "bwv")

    # current injection
    lines += ["XI vdd 0 iui vbii bwi ai bi broken", "VA ai mi 0", "VB mi bi 0", "IINJ 0 mi dc 0 ac 1"]
    lines += loads("i", "iui", "vbii", "bwi")

    lines += ["", ".control", "op", 'echo "vfs = $&v(xv.vfs) $&v(xi.vfs)"', "ac dec 40 100 1g",
              "let tv = -v(av) / v(bv)", "let ti = -i(va) / i(vb)", "let t = (tv * ti - 1) / (tv + ti + 2)",
              "set wr_singlescale", "wrdata loop.txt t", ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(corner, temp, sizes):
    """The whole block started by a fast supply ramp, then a small current step into each loop and each line."""
    lines = [f"* bias block start and current steps at {corner}, {temp} C", "* written by studies/bias/loops.py",
             *header(corner, temp), ".options method=gear", bias_block(**sizes).netlist(),
             f"VDD vdd 0 pwl(0 0 {RAMP:g} {{vdd}})", f"VMID vmid 0 pwl(0 0 {RAMP:g} {VMID})",
             "XBIAS vdd 0 iunit vbi0 bw frcnn_bias", *loads("", "iunit", "vbi0", "bw"), ""]
    for label, node, _, start in STEPS:
        target = node if node in ("iunit", "vbi0", "bw") else f"xbias.{node}"
        lines.append(f"I{label.upper()} 0 {target} pwl(0 0 {start}u 0 {start * 1e3 + 1}n {STEP_NA}n)")
    stop = STEPS[-1][3] * 1e-6 + WINDOW
    names = " ".join(["v(xbias.vg0)", "v(xbias.ss)"] + [signal for _, _, signal, _ in STEPS])
    lines += ["", ".control", f"tran 1n {stop:g} 0 {MAX_STEP:g} uic", "set wr_singlescale",
              f"wrdata steps.txt {names}", ".endc", ".end", ""]
    return "\n".join(lines)


def started(times, gates, switches):
    """Swing of the core's gate line over the 2 us before the first step, and the start-up switch's gate there."""
    first = STEPS[0][3] * 1e-6
    late = [(gate, switch) for t, gate, switch in zip(times, gates, switches) if first - 2e-6 <= t < first]
    if not late:
        sys.exit("no samples before the first step")
    return max(gate for gate, _ in late) - min(gate for gate, _ in late), late[-1][1]


def run(deck, output):
    folder = Path(tempfile.mkdtemp(prefix="bias_loops_"))
    try:
        # one thread a run, and no progress lines in the log
        init = Path(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
        (folder / ".spiceinit").write_text(init + "set num_threads=1\nset norefvalue\n")
        (folder / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800,
                                env=dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        path = folder / output
        if result.returncode != 0 or not path.exists():
            sys.exit(f"ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return path.read_text(), result.stdout
    finally:
        shutil.rmtree(folder)


def columns(text, width):
    """Rows of floats from wrdata output; a short, missing or garbled table fails."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            sys.exit(f"wrdata line is not numeric: {line!r}")
        if len(values) != width:
            sys.exit(f"wrdata line has {len(values)} columns, not {width}: {line!r}")
        rows.append(values)
    if len(rows) < 10:
        sys.exit(f"wrdata gave {len(rows)} rows")
    return rows


def margin(frequencies, gains):
    """Unity-gain frequency and the least phase margin over every crossing of |T| = 1 from above.

    T must be positive at the lowest frequency, which is negative feedback; a loop without a crossing fails."""
    if abs(gains[0]) <= 1 or abs(cmath.phase(gains[0])) > math.pi / 2:
        sys.exit(f"loop gain at {frequencies[0]:g} Hz is {gains[0]:.3g}, not a negative-feedback gain above 1")
    phase, phases = 0.0, []
    for gain in gains:
        step = cmath.phase(gain) - phase
        phase += step - 2 * math.pi * round(step / (2 * math.pi))
        phases.append(math.degrees(phase))
    crossings = []
    for i in range(1, len(gains)):
        above, below = abs(gains[i - 1]), abs(gains[i])
        if above >= 1 > below:
            share = math.log(above) / math.log(above / below)
            frequency = frequencies[i - 1] * (frequencies[i] / frequencies[i - 1]) ** share
            crossings.append((180 + phases[i - 1] + share * (phases[i] - phases[i - 1]), frequency))
    if not crossings:
        sys.exit("loop gain never falls through 1")
    least = min(crossings)
    return crossings[0][1], least[0]


def settling(times, values, start):
    """Change, overshoot in % of the change and time to stay within BAND of it, for the step at start."""
    before = [v for t, v in zip(times, values) if start - 0.2e-6 <= t < start]
    window = [(t, v) for t, v in zip(times, values) if start <= t <= start + WINDOW]
    tail = [v for t, v in window if t >= start + WINDOW - 0.3e-6]
    if not before or not tail:
        sys.exit(f"no samples about the step at {start:g} s")
    final = sum(tail) / len(tail)
    change = final - before[-1]
    if change == 0:
        sys.exit(f"the step at {start:g} s moved nothing")
    direction = math.copysign(1, change)
    overshoot = max(0.0, max((v - final) * direction for _, v in window)) / abs(change)
    late = [t for t, v in window if abs(v - final) > BAND * abs(change)]
    return change, 100 * overshoot, (late[-1] - start if late else 0.0)


def verdict(margins):
    """Least phase margin of the runs and whether it meets MARGIN."""
    if not margins:
        sys.exit("no loop runs")
    worst = min(margins)
    return worst, worst >= MARGIN


def loop_row(loop, corner, temp, sizes):
    text, log = run(loop_deck(loop, corner, temp, sizes), "loop.txt")
    levels = re.findall(r"^vfs = (\S+) (\S+)$", log, re.M)
    if not levels or not all(0.3 < float(level) < 0.4 for level in levels[0]):
        sys.exit(f"{loop} at {corner}, {temp} C: the core is not at its operating point ({levels})")
    rows = columns(text, 3)
    frequency, phase = margin([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])
    return f"{loop:<5} {corner:<5} {temp:>5} {20 * math.log10(abs(complex(rows[0][1], rows[0][2]))):8.1f} " \
           f"{frequency / 1e6:9.3f} {phase:7.1f}", phase


def step_rows(corner, temp, sizes):
    text, _ = run(step_deck(corner, temp, sizes), "steps.txt")
    rows = columns(text, 3 + len(STEPS))
    times = [row[0] for row in rows]
    swing, switch = started(times, [row[1] for row in rows], [row[2] for row in rows])
    out = [f"start  {corner:<5} {temp:>5} v(xbias.vg0) swing {swing * 1e3:.3f} mV, v(xbias.ss) {switch * 1e3:.1f} mV"]
    for index, (label, _, signal, start) in enumerate(STEPS):
        change, overshoot, settle = settling(times, [row[3 + index] for row in rows], start * 1e-6)
        unit, scale = ("nA", 1e9) if signal.startswith("i(") else ("mV", 1e3)
        out.append(f"{label:<6} {corner:<5} {temp:>5} {signal:<12} {change * scale:9.3f} {unit} "
                   f"{overshoot:9.1f} {settle * 1e9:9.0f}")
    return out


def main(argv, sizes=None, transient=True):
    sizes = sizes or {}
    points = [(corner, temp) for corner in CORNERS for temp in TEMPS]
    with ThreadPoolExecutor(JOBS) as pool:
        loops = list(pool.map(lambda job: loop_row(*job, sizes),
                              [(loop, *point) for loop in LOOPS for point in points]))
        steps = list(pool.map(lambda point: step_rows(*point, sizes), points)) if transient else []

    out = ["Loop gain T by double injection at each amplifier's output, the block loaded as on the bias_lines bench.",
           f"{'loop':<5} {'corner':<5} {'temp':>5} {'T0 (dB)':>8} {'UGF (MHz)':>9} {'PM (deg)':>7}"]
    out += [row for row, _ in loops]
    worst, meets = verdict([phase for _, phase in loops])
    out += [f"least phase margin {worst:.1f} deg ({'meets' if meets else 'misses'} {MARGIN:g} deg)", ""]
    out += [f"Supplies ramped from zero over {RAMP * 1e6:g} us, then current steps of {STEP_NA} nA (1 ns edge) into "
            f"each loop's held node and each line,",
            f"tran with a {MAX_STEP * 1e9:g} ns maximum step. Start: the core gate line's swing over the 2 us before "
            "the first step and the start-up switch's gate.",
            f"overshoot beyond the final change in %, settling to within {BAND * 100:g} % of the change in ns.",
            f"{'step':<6} {'corner':<5} {'temp':>5} {'read':<12} {'change':>12} {'overshoot':>9} {'settle':>9}"]
    out += [row for rows in steps for row in rows]
    text = "\n".join(out) + "\n"
    print(text, end="")
    if argv:
        Path(argv[0]).write_text(text)
    return 0 if meets else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
