import statistics
import time
from concurrent.futures import ThreadPoolExecutor

from attempts import BENCH, FOLLOWER, TEMPERATURES, VMID, WORKERS, bias, node, peak, report, run, threshold, workspace

BASE = dict(BENCH, target=0.05)
SEEDS = range(1, 41)
MISMATCH = "hbt_typ_mismatch"


def scaled(total):
    # the loads scale inversely, which keeps the swing and the DC gain of the sense stage
    scale = (total - 2 * FOLLOWER["follower"]) / (FOLLOWER["sense"] + FOLLOWER["steer"])
    return dict(FOLLOWER, sense=scale * FOLLOWER["sense"], steer=scale * FOLLOWER["steer"], load=FOLLOWER["load"] / scale)


# lever settings: label, clamp, bench, threshold line's x (None places it for the leak target at x = 0.97)
LEVERS = [
    ("current", [(f"{total:.0f} uA in all", scaled(total * 1e-6), BASE, None) for total in (54, 66, 90)]),
    ("instances", [(f"{count} per side", dict(FOLLOWER, instances=count), BASE, None) for count in (1, 2, 4)]),
    ("VFS", [(f"VFS {vfs} V", FOLLOWER, dict(BASE, vfs=vfs), None) for vfs in (0.35, 0.5)]),
    ("threshold", [(f"line at x = {line}", FOLLOWER, BASE, line) for line in (0.97, 0.98, 0.99, 1.0)]),
    ("excess", [(f"excess {excess}", FOLLOWER, dict(BASE, excess=excess), None) for excess in (5, 7)]),
]


# measurements
def static(clamp, bench, temperature):
    # DC operating point of the driven node, where Rx takes x Iunit and the clamp the rest
    drive = node(bench, (1 + bench["excess"]) * bench["iunit"])
    analysis = f"op\nlet state = (v(x) - {VMID}) / {bench['vfs']}\nprint state"
    return run(clamp, temperature, drive, analysis, ["state"])["state"]


def ramp(clamp, bench, temperature):
    drive = node(bench, f"pwl(0 0 2u {(1 + bench['excess']) * bench['iunit']})") + f"\n.ic v(x)={VMID}"
    analysis = f"tran 1n 2u\nlet state = (v(x) - {VMID}) / {bench['vfs']}\nmeas tran peak max state"
    return run(clamp, temperature, drive, analysis, ["peak"])["peak"]


def turn_on(clamp, bench, library="hbt_typ", seed=None):
    # x at which the clamp's leak reaches the target at 27 C, from a sweep of X in steps of 0.0005 of x
    vfs = bench["vfs"]
    analysis = "\n".join([
        f"dc VX {VMID + 0.85 * vfs} {VMID + 1.1 * vfs} {0.0005 * vfs}",
        "let leak = -i(VX)",
        f"meas dc crossing when leak={bench['target'] * bench['iunit']}",
    ])
    crossing = run(clamp, 27, f"VX x 0 {VMID}", analysis, ["crossing"], library, seed)["crossing"]
    return (crossing - VMID) / vfs


def offset(clamp, bench):
    spread = [turn_on(clamp, bench, MISMATCH, seed) for seed in SEEDS]
    return turn_on(clamp, bench), statistics.mean(spread), 3 * statistics.stdev(spread)


def seed_check(clamp, bench):
    first, again, second = (turn_on(clamp, bench, MISMATCH, seed) for seed in (SEEDS[0], SEEDS[0], SEEDS[1]))
    if first != again or first == second:
        raise RuntimeError(f"seeds do not hold: {first} and {again} at seed {SEEDS[0]}, {second} at seed {SEEDS[1]}")
    return f"turn-on x at seed {SEEDS[0]}: {first:.5f} twice, at seed {SEEDS[1]}: {second:.5f}"


def loop(clamp, bench):
    # small-signal admittance of the clamp at the static point, 27 C
    state = static(clamp, bench, 27)
    analysis = "\n".join([
        "ac dec 100 1e6 1e12",
        "let admittance = mag(i(VX))",
        "meas ac g0 find admittance at=1e6",
        "let relative = admittance / g0",
        "meas ac corner when relative=0.7071",
    ])
    values = run(clamp, 27, f"VX x 0 dc {VMID + bench['vfs'] * state} ac 1", analysis, ["g0", "corner"])
    return state, values["g0"], values["corner"]


# table
HEADER = [
    f"{'':10} {'':18} {'line':>6}  {'static x':^23}  {'dynamic x':^23}  {'ramp':>6}  {'turn-on x':^22}  "
    f"{'worst':>5}  {'sum':>6}  {'bias':>5}",
    f"{'lever':10} {'setting':18} {'x':>6}  {'-40 C':>7} {'27 C':>7} {'125 C':>7}  {'-40 C':>7} {'27 C':>7} {'125 C':>7}  "
    f"{'27 C':>6}  {'nominal':>7} {'mean':>6} {'3 sig':>6}  {'C':>5}  {'x':>6}  {'uA':>5}",
]


def row(lever, setting):
    label, clamp, bench, line = setting
    line_voltage = threshold(clamp, bench) if line is None else VMID + line * bench["vfs"]
    clamp = dict(clamp, threshold=line_voltage)
    statics = [static(clamp, bench, t) for t in TEMPERATURES]
    peaks = [peak(clamp, bench, t) for t in TEMPERATURES]
    dynamics = [p - s for p, s in zip(peaks, statics)]
    nominal, mean, spread = offset(clamp, bench)
    worst = max(range(len(TEMPERATURES)), key=lambda index: peaks[index])
    return (f"{lever:10} {label:18} {(line_voltage - VMID) / bench['vfs']:6.4f}  "
            + " ".join(f"{s:7.4f}" for s in statics) + "  " + " ".join(f"{d:7.4f}" for d in dynamics)
            + f"  {ramp(clamp, bench, 27):6.4f}  {nominal:7.4f} {mean:6.4f} {spread:6.4f}"
            + f"  {TEMPERATURES[worst]:5d}  {peaks[worst] + spread:6.4f}  {bias(clamp) * 1e6:5.0f}")


def main():
    start = time.monotonic()
    show = report("levers.py")
    for line in HEADER:
        show(line)

    with workspace():
        jobs = [(lever, setting) for lever, settings in LEVERS for setting in settings]
        with ThreadPoolExecutor(WORKERS) as pool:
            previous = jobs[0][0]
            for (lever, _), line in zip(jobs, pool.map(lambda job: row(*job), jobs)):
                if lever != previous:
                    show()
                previous = lever
                show(line)

        clamp = dict(FOLLOWER, threshold=threshold(FOLLOWER, BASE))
        show()
        show(f"seeds, follower clamp at 54 uA: {seed_check(clamp, BASE)}")
        state, admittance, corner = loop(clamp, BASE)
        show(f"AC of the clamp current from X, follower clamp at 54 uA, 27 C, X held at the static x = {state:.4f}: "
             f"G0 = {admittance * 1e3:.3f} mS at 1 MHz, falls by 3 dB at {corner / 1e9:.3f} GHz")
    show(f"run time {time.monotonic() - start:.0f} s with {WORKERS} ngspice processes at most")


if __name__ == "__main__":
    main()
