"""Split the supply bench's current by part of frcnn_cell, from a deck that signoff sim left."""

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hasmir.cell.frcnn import frcnn_cell  # noqa: E402
from tau_supply_decks import SUPPLY_FROM, SUPPLY_STATES, SUPPLY_STOP  # noqa: E402

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "cap_cmim")
SUPPLIES = ("VDD", "VPD", "VBL")
NETS = SUPPLIES + ("VSS", "X", "SP", "SN")
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
WINDOW = f"from={SUPPLY_FROM:.6g} to={SUPPLY_STOP:.6g}"


def part(device):
    """The part of the cell that a device of the generator belongs to."""
    group, name = device.group, device.name
    if group in ("rx", "cx"):
        return "state node"
    if group == "load":
        return "LOAD switch" if name in ("MLN", "MLP") else "LOAD inverter"
    if group in ("upper", "lower"):
        return f"{group} clamp"
    if group.startswith("pd_"):
        return f"predistorter {group[3:].upper()}"
    if group == "summing":
        if name.startswith("MK"):
            return "keep-alive units"
        if name in ("MPP1", "MPN1"):
            return "PMOS mirror inputs"
        if name in ("MPP2", "MPN2"):
            return "PMOS mirror outputs"
        if name in ("MNM1", "MNM2"):
            return "NMOS mirror"
        return "summing cascodes"
    if name.startswith("Q"):
        return "weight pairs"
    role = name[1 + len(group)]
    return {"T": "weight tails", "S": "sign switches", "I": "sign inverters"}[role]


def probed_cell(text, parts):
    """The frcnn_cell subcircuit with a 0 V source in each device's connection to every net of NETS."""
    start = text.index(".subckt frcnn_cell ")
    end = text.index(".ends frcnn_cell", start)
    lines = text[start:end].splitlines()
    out, probes, mos = [lines[0]], [], []
    for line in lines[1:]:
        if line.startswith("+"):
            raise SystemExit("continued device line in frcnn_cell; the probe script reads one device a line")
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        model = next(index for index, word in enumerate(words) if word in MODELS)
        name = words[0][1:]
        if name not in parts:
            raise SystemExit(f"device {words[0]} of the deck is not in the generator's frcnn_cell; run make cells")
        for net in sorted(set(words[1:model]) & set(NETS)):
            node = f"{net}_{words[0]}".lower()
            source = f"VP{net}_{words[0]}".lower()
            out.append(f"{source} {net} {node} 0")
            words[1:model] = [node if word == net else word for word in words[1:model]]
            probes.append((source, net, name))
        if words[model].startswith("sg13_hv") and not parts[name].startswith(("sign", "LOAD")):
            mos.append((words[0].lower(), words[model]))
        out.append(" ".join(words))
    return text[:start] + "\n".join(out) + "\n" + text[end:], probes, mos


def control(probes, mos, references):
    """Lines of the probed deck's control block, after the bench's own tran."""
    lines = []
    for state in SUPPLY_STATES:
        cell = f"xcell{state[0]}"
        paths = " ".join(f"v.{cell}.{source}" for source, _, _ in probes)
        lines += [f"foreach probe {paths}",
                  f"  meas tran current avg i($probe) {WINDOW}",
                  '  echo "i $probe = $&current"',
                  "end"]
        paths = " ".join(f"n.{cell}.{device}.n{model}" for device, model in mos)
        lines += [f"foreach device {paths}",
                  "  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])",
                  f"  meas tran least min margin {WINDOW}",
                  "  let drain = abs(@{$device}[vds])",
                  f"  meas tran vds avg drain {WINDOW}",
                  '  echo "sat $device = $&least $&vds"',
                  "end"]
    lines += [f"foreach probe {' '.join(references)}",
              f"  meas tran current avg i($probe) {WINDOW}",
              '  echo "ref $probe = $&current"',
              "end"]
    return lines


def saves(mos):
    names = []
    for state in SUPPLY_STATES:
        for device, model in mos:
            names += [f"@n.xcell{state[0]}.{device}.n{model}[{item}]" for item in ("vds", "vdss")]
    return "save all " + " ".join(names)


def write(run, out):
    """Copy the bench's deck from the run folder into out with the probes added."""
    parts = {device.name: part(device) for device in frcnn_cell().devices}
    cells, probes, mos = probed_cell((run / "cells.spice").read_text(), parts)
    deck = (run / "run.sp").read_text()
    references = [line.split()[0].lower() for line in deck.splitlines() if re.match(r"VS\S+ \S+ 0 0$", line)]
    head, tail = deck.split(".control\n", 1)
    body, rest = tail.split(".endc\n", 1)
    deck = head + ".control\nset num_threads=1\n" + saves(mos) + "\n" + body + "\n".join(control(probes, mos, references))
    deck += "\n.endc\n" + rest
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(deck)
    (out / ".spiceinit").write_text(SPICEINIT.read_text() + "set num_threads=1\n")
    (out / "probes.txt").write_text("".join(f"{s} {n} {d} {parts[d]}\n" for s, n, d in probes))


def rows(current, parts):
    """The split of one state's supply current, in uA, from each probe's current into its device."""
    def total(nets, *names, devices=None):
        return sum(value for (net, device), value in current.items()
                   if net in nets and (parts[device] in names or device in (devices or ())))

    inputs = total(("VDD",), "PMOS mirror inputs")
    split = [
        ("weight tails, twice through the PMOS mirrors", 2 * total(("SP", "SN"), "sign switches")),
        ("keep-alive units, twice through the PMOS mirrors", 2 * total(("SP", "SN"), "keep-alive units")),
        ("PMOS mirror outputs less inputs", total(("VDD",), "PMOS mirror outputs") - inputs),
        ("upper clamp", total(("VPD",), "upper clamp")),
        ("lower clamp loads RL1, RL2", total(("VPD",), devices=("RL1", "RL2"))),
        ("lower clamp follower QL7", total(("VPD",), devices=("QL7",))),
        ("lower clamp gain pair, VBL", total(("VBL",), "lower clamp")),
        ("predistorter PY", total(("VPD",), "predistorter PY")),
        ("predistorter PU", total(("VPD",), "predistorter PU")),
        ("inverters, LOAD switch, cascode wells", total(("VDD",), "sign inverters", "LOAD inverter", "LOAD switch",
                                                        "summing cascodes")),
    ]
    supply = total(SUPPLIES, *set(parts.values()))
    split.append(("anything else", supply - sum(value for _, value in split)))
    return split, supply


def tightest(margins, count=6):
    """The count devices of least saturation margin, from (device, margin, vds) rows."""
    return sorted(margins, key=lambda row: float(row[1]))[:count]


def read(out):
    """Bench figures, probe currents in uA by state letter and (net, device), and each device's part."""
    probes = {}
    for line in (out / "probes.txt").read_text().splitlines():
        source, net, device, name = line.split(" ", 3)
        probes[source] = (net, device, name)
    parts = {device: name for net, device, name in probes.values()}
    log = (out / "run.log").read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    current = defaultdict(dict)
    for cell, source, value in re.findall(r"^i v\.xcell(\w)\.(\S+) = (\S+)$", log, re.M):
        net, device, _ = probes[source]
        current[cell][(net, device)] = float(value) * 1e6
    letters = sorted(state[0] for state in SUPPLY_STATES)
    if sorted(current) != letters or any(len(current[letter]) != len(probes) for letter in letters):
        raise SystemExit(f"probe currents missing from {out / 'run.log'}")
    return figures, current, parts, log


def report(out):
    """Print the split from the probed run's log."""
    figures, current, parts, log = read(out)
    states = list(SUPPLY_STATES)
    split = {state: rows(current[state[0]], parts) for state in states}
    print(f"{'part, uA':50s}" + "".join(f"{state:>10s}" for state in states))
    for index, (name, _) in enumerate(split[states[0]][0]):
        print(f"{name:50s}" + "".join(f"{split[state][0][index][1]:10.3f}" for state in states))
    print(f"{'probes on VDD, VPD and VBL':50s}" + "".join(f"{split[state][1]:10.3f}" for state in states))
    print(f"{'bench idd':50s}" + "".join(f"{float(figures[f'idd_{state}_ua']):10.3f}" for state in states))
    print(f"{'x':50s}" + "".join(f"{float(figures[f'x_{state}']):10.4f}" for state in states))
    print(f"{'swing of x':50s}" + "".join(f"{float(figures[f'swing_{state}']):10.4f}" for state in states))

    print("\ncurrent into X from each device, uA")
    for device in ("MPN4", "MNM4", "QU5", "QL7", "RX1"):
        print(f"  {device:48s}" + "".join(f"{current[state[0]][('X', device)]:10.3f}" for state in states))
    print("sinks to VSS, uA")
    for name in ("weight tails", "keep-alive units", "NMOS mirror", "upper clamp", "lower clamp"):
        sinks = [-sum(v for (net, d), v in current[state[0]].items() if net == "VSS" and parts[d] == name)
                 for state in states]
        print(f"  {name:48s}" + "".join(f"{value:10.3f}" for value in sinks))

    print("\nbench references, uA")
    for source, value in re.findall(r"^ref (\S+) = (\S+)$", log, re.M):
        print(f"  {source:48s}{float(value) * 1e6:10.3f}")
    print("\nsaturation margin abs(vds) - abs(vdss), least over the window, V, and mean abs(vds), V")
    for state in states:
        margins = re.findall(rf"^sat n\.xcell{state[0]}\.x(\w+)\.\S+ = (\S+) (\S+)$", log, re.M)
        print(f"  {state}: " + ", ".join(f"{device} {float(least):.3f} ({float(vds):.3f})"
                                         for device, least, vds in tightest(margins)))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a run folder of the supply bench, with run.sp and cells.spice")
    parser.add_argument("out", type=Path, help="folder for the probed deck and its log")
    parser.add_argument("--report-only", action="store_true", help="read the log already in out")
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
