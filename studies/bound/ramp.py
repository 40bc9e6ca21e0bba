"""Ramp rates and settling of the bound bench's instances, from a deck that signoff sim left."""

import argparse
import os
import re
import subprocess
import sys
from bisect import bisect_left
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from bound_decks import DIRECTIONS_OF_DRIVE, RELEASE, VFS, VMID  # noqa: E402

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
NEAR_BOUND = (0.85, 0.95)
EARLY = 0.1
SLOPE_SPAN = 0.5e-9
SETTLE = 10e-9
WAVES = "x.txt"


def instances(deck):
    """The instance stems of the bench's peak loop, in its order."""
    loop = re.search(r"^foreach case (.+)$", deck, re.M)
    if not loop:
        raise SystemExit("no peak loop in the deck; is it the bound bench's?")
    return loop.group(1).split()


def direction(stem):
    """+1 for an instance driven up, -1 for one driven down."""
    return DIRECTIONS_OF_DRIVE[stem.rsplit("_", 1)[1]]


def write(run, out):
    """Copy the bench's deck from the run folder into out, writing every instance's X at the end of the run."""
    deck = (run / "run.sp").read_text()
    stems = instances(deck)
    head, tail = deck.split(".control\n", 1)
    body, rest = tail.split(".endc\n", 1)
    nets = " ".join(f"v(x_{stem})" for stem in stems)
    control = ["set num_threads=1", "set wr_singlescale", body.rstrip("\n"), f"wrdata {WAVES} {nets}"]
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(head + ".control\n" + "\n".join(control) + "\n.endc\n" + rest)
    (out / "cells.spice").write_text((run / "cells.spice").read_text())
    (out / ".spiceinit").write_text(SPICEINIT.read_text() + "set num_threads=1\n")
    (out / "instances.txt").write_text("\n".join(stems) + "\n")


def read_waves(out):
    """Time in s and each instance's x, from the copy's wrdata file."""
    stems = (out / "instances.txt").read_text().split()
    path = out / WAVES
    if not path.exists():
        raise SystemExit(f"no waveforms in {out}; did ngspice finish?")
    time, waves = [], {stem: [] for stem in stems}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 1 + len(stems):
            raise SystemExit(f"{path}:{number}: {len(words)} columns for {len(stems)} instances")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a number") from None
        time.append(values[0])
        for stem, value in zip(stems, values[1:]):
            waves[stem].append((value - VMID) / VFS)
    return time, waves


def value_at(time, x, when):
    index = min(max(bisect_left(time, when), 1), len(time) - 1)
    t0, t1 = time[index - 1], time[index]
    return x[index - 1] + (x[index] - x[index - 1]) * (when - t0) / (t1 - t0)


def crossing(time, x, level, sense, start=RELEASE):
    """First time from start at which sense * x rises through sense * level, or None."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = sense * x[index - 1], sense * x[index]
        if before < sense * level <= after:
            return time[index - 1] + (time[index] - time[index - 1]) * (sense * level - before) / (after - before)
    return None


def ramp_rate(time, x, sense):
    """x per ns between the two levels near the bound, on the instance's own side, or None."""
    low, high = (crossing(time, x, sense * level, sense) for level in NEAR_BOUND)
    if low is None or high is None:
        return None
    return sense * (NEAR_BOUND[1] - NEAR_BOUND[0]) / ((high - low) * 1e9)


def early_rate(time, x, sense):
    """x per ns where x crosses EARLY on the instance's own side, or None."""
    when = crossing(time, x, sense * EARLY, sense)
    if when is None:
        return None
    first, last = max(when - SLOPE_SPAN, RELEASE), when + SLOPE_SPAN
    return (value_at(time, x, last) - value_at(time, x, first)) / ((last - first) * 1e9)


def settling(time, x, span=SETTLE):
    """Largest less smallest x over the last span of the run."""
    tail = [value for when, value in zip(time, x) if when >= time[-1] - span]
    return max(tail) - min(tail)


def peak(time, x):
    return max(abs(value) for when, value in zip(time, x) if when >= RELEASE)


def report(out):
    time, waves = read_waves(out)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", (out / "run.log").read_text(), re.M))

    def shown(value, form):
        return format("-", f">{form.split('.')[0]}") if value is None else format(value, form)

    print(f"{'instance':26s}{'x at release':>14s}{'rate at 0.1':>13s}{'rate 0.85-0.95':>16s}"
          f"{'last 10 ns':>12s}{'peak':>9s}{'bench peak':>12s}")
    for stem, x in waves.items():
        sense = direction(stem)
        print(f"{stem:26s}{value_at(time, x, RELEASE):14.4f}{shown(early_rate(time, x, sense), '13.4f')}"
              f"{shown(ramp_rate(time, x, sense), '16.4f')}{settling(time, x):12.5f}{peak(time, x):9.4f}"
              f"{float(figures[f'peak_abs_x_{stem}']):12.4f}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a run folder of the bound bench, with run.sp and cells.spice")
    parser.add_argument("out", type=Path, help="folder for the copy, its log and its waveforms")
    parser.add_argument("--report-only", action="store_true", help="read what is already in out")
    args = parser.parse_args(argv)
    if not args.report_only:
        write(args.run, args.out)
        with open(args.out / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT,
                                    env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        if result.returncode:
            raise SystemExit(f"ngspice failed, see {args.out / 'run.log'}")
    report(args.out)


if __name__ == "__main__":
    main(sys.argv[1:])
