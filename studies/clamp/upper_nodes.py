"""Node voltages and Vce of the state node's HBTs with X held at fixed states, on a clamp bench run that signoff sim left."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from clamp_decks import RISE, VFS, VMID, instance, probe  # noqa: E402

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
LEVELS = (-1.0, -0.5, 0.0, 0.9, 0.97, 1.0, 1.01, 1.02, 1.05)
NETS = ("X", "eu", "cu1", "cu2", "su", "VPU")
STOP = 30e-9
WINDOW = f"from={STOP - 5e-9:.4g} to={STOP:.4g}"
INCLUDE = ".include cells.spice"


def stem_of(level):
    return f"h{level:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")


def hbts(cells):
    """(name, collector, base, emitter) of every npn13G2 of frcnn_state in a cells file; parallel devices once."""
    found = {}
    inside = False
    for line in cells.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "frcnn_state"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 5 and words[5].lower() == "npn13g2":
            found.setdefault(tuple(words[1:4]), re.sub(r"[AB]$", "", words[0][1:]))
    if not found:
        raise SystemExit("no npn13G2 of frcnn_state in the cells file")
    return [(name, *nets) for nets, name in found.items()]


def deck(run_deck, nets, devices):
    """The bench's corner header, one instance held at each level, and an average of every net and Vce."""
    if INCLUDE not in run_deck:
        raise SystemExit(f"the run's deck has no line '{INCLUDE}'")
    header = run_deck[:run_deck.index(INCLUDE) + len(INCLUDE)]
    lines = [header, "", f"VDD vdd 0 pwl(0 0 {RISE} {{vdd}})", f"VMID vmid 0 pwl(0 0 {RISE} {VMID})",
             f"VCLH vclh 0 pwl(0 0 {RISE} {VMID + VFS:.4g})", f"VCLL vcll 0 pwl(0 0 {RISE} {VMID - VFS:.4g})",
             "VOFF off 0 0", ""]
    reads = []
    for level in LEVELS:
        stem = stem_of(level)
        x_net = f"x{stem}n"
        lines.append(f"VX{stem} {x_net} 0 pwl(0 0 {RISE} {VMID + VFS * level:.5g})")
        lines += instance(stem, x_net, "off", "vmid")
        reads.append(f"meas tran i_{stem} avg i(VX{stem}) {WINDOW}")
        for net in nets:
            reads.append(f"meas tran v_{stem}_{net.lower()} avg {probe(net, stem, x_net)} {WINDOW}")
        for name, collector, _, emitter in devices:
            reads.append(f"let q = {probe(collector, stem, x_net)}-{probe(emitter, stem, x_net)}")
            reads.append(f"meas tran vce_{stem}_{name.lower()} avg q {WINDOW}")
    reads.append(f"meas tran i_vclh avg i(VCLH) {WINDOW}")
    lines += [".control", f"tran 10p {STOP:.4g} uic", *reads, ".endc", ".end", ""]
    return "\n".join(lines)


def table(log, nets, devices):
    """Tab-separated rows, one per level; a value missing from the log stops the table."""
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s", log, re.M))
    names = [f"i_{stem_of(level)}" for level in LEVELS] + ["i_vclh"]
    for level in LEVELS:
        names += [f"v_{stem_of(level)}_{net.lower()}" for net in nets]
        names += [f"vce_{stem_of(level)}_{name.lower()}" for name, _, _, _ in devices]
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"missing from the log: {', '.join(missing[:5])}")

    rows = ["\t".join(["x", "into_X_uA", *nets, *(f"vce_{name}" for name, _, _, _ in devices)])]
    for level in LEVELS:
        stem = stem_of(level)
        cells = [f"{level:+.2f}", f"{-float(values[f'i_{stem}']) * 1e6:.3f}"]
        cells += [f"{float(values[f'v_{stem}_{net.lower()}']):.4f}" for net in nets]
        cells += [f"{float(values[f'vce_{stem}_{name.lower()}']):.4f}" for name, _, _, _ in devices]
        rows.append("\t".join(cells))
    rows.append(f"# VCLH line current over all instances: {-float(values['i_vclh']) * 1e9:.2f} nA")
    return "\n".join(rows)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a run folder of the clamp bench, with run.sp and cells.spice")
    parser.add_argument("out", type=Path, help="folder for the deck, its log and the table")
    parser.add_argument("--net", action="append", default=[], help="another net of frcnn_state to read")
    args = parser.parse_args(argv)
    nets = NETS + tuple(args.net)

    devices = hbts((args.run / "cells.spice").read_text())
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "run.sp").write_text(deck((args.run / "run.sp").read_text(), nets, devices))
    shutil.copy(args.run / "cells.spice", args.out / "cells.spice")
    # The kit's start-up file sets no thread count, and ngspice then runs two.
    (args.out / ".spiceinit").write_text(SPICEINIT.read_text() + "set num_threads=1\n")
    with open(args.out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
    if result.returncode:
        raise SystemExit(f"ngspice failed, see {args.out / 'run.log'}")

    text = table((args.out / "run.log").read_text(), nets, devices)
    (args.out / "table.tsv").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
