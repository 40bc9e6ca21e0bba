import contextlib
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
ENVIRONMENT = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
WORKERS = 3

VDD = 3.3
VMID = 1.5
TAU = 24e-9
TEMPERATURES = (-40, 27, 125)
DEVICE = "npn13G2 Nx=1 le=0.9u we=0.07u"

DECK = """* upper clamp
.lib cornerHBT.lib {library}
{options}
VDD vdd 0 {vdd}
VRAIL rail 0 {rail}
VTHRESHOLD threshold 0 {threshold}
{clamp}
{bench}
.control
option temp={temperature}
{analysis}
.endc
.end
"""

# attempts
FOLLOWER = dict(rail=2.4, sense=30e-6, load=25e3, follower=5e-6, steer=14e-6)
BENCH = dict(vfs=0.35, iunit=1.5e-6, excess=7, target=0.01)

# load that keeps the DC gain with RE/2 in each emitter, VT = 26 mV
PEAKING_LOAD = 25e3 * (1 + 15e-6 / 0.026 * 3e3 / 2)

ATTEMPTS = [
    ("A0", [
        ("30u 17k, no followers, steer 14u", dict(rail=2.0, sense=30e-6, load=17e3, steer=14e-6), BENCH),
    ]),
    ("A1", [
        (f"lead {value} fF", dict(FOLLOWER, lead=value * 1e-15), BENCH) for value in (0, 5, 10, 20)
    ]),
    ("A2", [
        ("plain", FOLLOWER, dict(BENCH, target=0.05)),
    ] + [
        (f"RE 3k, CE {value} fF", dict(FOLLOWER, load=PEAKING_LOAD, emitter_resistor=3e3, emitter_capacitor=value * 1e-15),
         dict(BENCH, target=0.05)) for value in (0, 20, 50)
    ]),
    ("A3", [
        (f"VFS {vfs}, leak {target:.0%}", FOLLOWER, dict(BENCH, vfs=vfs, target=target))
        for target in (0.01, 0.05) for vfs in (0.35, 0.5)
    ]),
    ("A4", [
        ("Iunit 1.5u, steer 14u", FOLLOWER, BENCH),
        ("Iunit 1.0u, steer 10u", dict(FOLLOWER, steer=10e-6), dict(BENCH, iunit=1.0e-6)),
    ]),
    ("A5", [
        (f"excess {excess}", FOLLOWER, dict(BENCH, excess=excess, target=0.05)) for excess in (7, 5, 3)
    ]),
    ("A6", [
        ("20u 15k twice", dict(FOLLOWER, sense=20e-6, load=15e3, gain=20e-6, gain_load=15e3), dict(BENCH, target=0.05)),
        ("30u 10k twice", dict(FOLLOWER, sense=30e-6, load=10e3, gain=30e-6, gain_load=10e3), dict(BENCH, target=0.05)),
        ("15u 17k twice, no followers, steer 12u",
         dict(rail=2.4, sense=15e-6, load=17e3, gain=15e-6, gain_load=17e3, steer=12e-6), dict(BENCH, target=0.05)),
    ]),
]


# netlist
def pair(name, plus, minus, fall, rise, tail, load, resistor=0, capacitor=0, instances=1):
    # the device on plus pulls fall down, so rise follows plus
    lines = [f"R{name}f rail {fall} {load}", f"R{name}r rail {rise} {load}"]
    if resistor:
        lines += [
            f"XQ{name}f {fall} {plus} e{name}f 0 {DEVICE}",
            f"XQ{name}r {rise} {minus} e{name}r 0 {DEVICE}",
            f"I{name}f e{name}f 0 {tail / 2}",
            f"I{name}r e{name}r 0 {tail / 2}",
            f"RE{name} e{name}f e{name}r {resistor}",
        ]
        if capacitor:
            lines.append(f"CE{name} e{name}f e{name}r {capacitor}")
    else:
        # repeated instances, so that each draws its own mismatch
        for index in range(instances):
            suffix = f"_{index}" if instances > 1 else ""
            lines += [
                f"XQ{name}f{suffix} {fall} {plus} e{name} 0 {DEVICE}",
                f"XQ{name}r{suffix} {rise} {minus} e{name} 0 {DEVICE}",
            ]
        lines.append(f"I{name} e{name} 0 {tail}")
    return lines


def netlist(clamp):
    lines = pair("1", "x", "threshold", "fall1", "rise1", clamp["sense"], clamp["load"],
                 clamp.get("emitter_resistor", 0), clamp.get("emitter_capacitor", 0), clamp.get("instances", 1))
    rise, fall = "rise1", "fall1"

    if clamp.get("gain"):
        lines += pair("2", rise, fall, "fall2", "rise2", clamp["gain"], clamp["gain_load"])
        rise, fall = "rise2", "fall2"

    if clamp.get("follower"):
        lines += [
            f"XQFr vdd {rise} buffer_rise 0 {DEVICE}", f"IFr buffer_rise 0 {clamp['follower']}",
            f"XQFf vdd {fall} buffer_fall 0 {DEVICE}", f"IFf buffer_fall 0 {clamp['follower']}",
        ]
        rise, fall = "buffer_rise", "buffer_fall"

    lines += [f"XQSx x {rise} steer 0 {DEVICE}", f"XQSr rail {fall} steer 0 {DEVICE}", f"IS steer 0 {clamp['steer']}"]

    if clamp.get("lead"):
        lines.append(f"CLEAD x rise1 {clamp['lead']}")
    return "\n".join(lines)


def bias(clamp):
    return clamp["sense"] + clamp.get("gain", 0) + 2 * clamp.get("follower", 0) + clamp["steer"]


# simulation
def run(clamp, temperature, bench, analysis, names, library="hbt_typ", seed=None):
    deck = DECK.format(library=library, options=f".option seed={seed}" if seed is not None else "",
                       vdd=VDD, rail=clamp["rail"], threshold=clamp["threshold"], clamp=netlist(clamp),
                       bench=bench, temperature=temperature, analysis=analysis)
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, env=ENVIRONMENT)
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        if not found:
            raise RuntimeError(f"no {name} from ngspice\n{deck}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        values[name] = float(found.group(1))
    return values


def simulate(clamp, temperature, bench, analysis, name):
    return run(clamp, temperature, bench, analysis, [name])[name]


def bisect(rising, low, high, steps):
    for _ in range(steps):
        middle = (low + high) / 2
        if rising(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# measurements
def leak(clamp, bench, temperature, x):
    source = f"VX x 0 {VMID + bench['vfs'] * x}"
    return simulate(clamp, temperature, source, "op\nlet leak = -i(VX)\nprint leak", "leak")


def threshold(clamp, bench):
    target = bench["target"] * bench["iunit"]
    return bisect(lambda v: target - leak(dict(clamp, threshold=v), bench, 27, 0.97),
                  VMID + 0.5 * bench["vfs"], VMID + 1.5 * bench["vfs"], 16)


def node(bench, drive):
    rx = bench["vfs"] / bench["iunit"]
    return "\n".join([f"VMID vmid 0 {VMID}", f"RX x vmid {rx}", f"CX x 0 {TAU / rx}", f"IDRIVE 0 x {drive}"])


def peak(clamp, bench, temperature):
    drive = (1 + bench["excess"]) * bench["iunit"]
    step = node(bench, f"pwl(0 0 0.5n 0 0.51n {drive})") + f"\n.ic v(x)={VMID}"
    analysis = f"tran 2p 40n\nlet state = (v(x) - {VMID}) / {bench['vfs']}\nmeas tran peak max state"
    return simulate(clamp, temperature, step, analysis, "peak")


def static(clamp, bench):
    # Rx takes x*Iunit, the clamp sinks the rest of the drive
    return bisect(lambda x: leak(clamp, bench, 27, x) - (1 + bench["excess"] - x) * bench["iunit"], 0.9, 1.5, 16)


# table
HEADER = [
    f"{'':4} {'':40} {'threshold':>9}  {'peak x':^23}  {'static':>6}  {'leak at 0.9 (% Iunit)':^23}  {'leak at 0.97 (% Iunit)':^23}  {'bias':>5}",
    f"{'':4} {'variant':40} {'x':>9}  {'-40 C':>7} {'27 C':>7} {'125 C':>7}  {'27 C':>6}  "
    f"{'-40 C':>7} {'27 C':>7} {'125 C':>7}  {'-40 C':>7} {'27 C':>7} {'125 C':>7}  {'uA':>5}",
]


def row(attempt, variant):
    label, clamp, bench = variant
    clamp = dict(clamp, threshold=threshold(clamp, bench))
    peaks = [peak(clamp, bench, t) for t in TEMPERATURES]
    leaks = [100 * leak(clamp, bench, t, x) / bench["iunit"] for x in (0.9, 0.97) for t in TEMPERATURES]
    position = (clamp["threshold"] - VMID) / bench["vfs"]
    return (f"{attempt:4} {label:40} {position:9.4f}  " + " ".join(f"{p:7.4f}" for p in peaks)
            + f"  {static(clamp, bench):6.4f}  " + " ".join(f"{v:7.3f}" for v in leaks[:3])
            + "  " + " ".join(f"{v:7.3f}" for v in leaks[3:]) + f"  {bias(clamp) * 1e6:5.0f}")


# output and working folder
def report(script):
    streams = [sys.stdout] + [open(path, "w") for path in sys.argv[1:2]]

    def show(line=""):
        for stream in streams:
            print(line, file=stream, flush=True)

    show(f"Written by {script}, run as: {shlex.join(['python3'] + sys.argv)}")
    return show


@contextlib.contextmanager
def workspace():
    # ngspice reads the kit's .spiceinit from the folder it runs in
    with tempfile.TemporaryDirectory(prefix="clamp-") as folder:
        shutil.copy(SPICEINIT, folder)
        home = os.getcwd()
        os.chdir(folder)
        try:
            yield
        finally:
            os.chdir(home)


def main():
    show = report("attempts.py")
    for line in HEADER:
        show(line)

    with workspace():
        jobs = [(attempt, variant) for attempt, variants in ATTEMPTS for variant in variants]
        with ThreadPoolExecutor(WORKERS) as pool:
            previous = jobs[0][0]
            for (attempt, _), line in zip(jobs, pool.map(lambda job: row(*job), jobs)):
                if attempt != previous:
                    show()
                previous = attempt
                show(line)


if __name__ == "__main__":
    main()
