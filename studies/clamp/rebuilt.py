import re
import statistics
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

from attempts import ENVIRONMENT, TAU, TEMPERATURES, VMID, WORKERS, report, workspace

VDD = 3.3
VPD = 2.22
VFS = 0.35
IUNIT = 1.5e-6
RX = VFS / IUNIT
SEEDS = range(1, 41)

# Self-heating is off because the operating point of a starved clamp often failed with it on.
DEVICE = "npn13G2 Nx=1 le=0.9u we=0.07u selft=0"

DECK = """* rebuilt clamp
.lib cornerHBT.lib {hbt}
.lib cornerMOShv.lib {mos}
{options}
{netlist}
{bench}
.control
option temp={temperature}
{analysis}
.endc
.end
"""

# first rebuilt form, the other attempts change it
R1 = dict(
    upper_line=0.97, lower_line=-0.97, upper_rail=VPD, cascode_gate=VPD,
    sign_rail=1.8, sign_tail=2e-6, sign_load=250e3, sign_width=10, sign_length=2, bias=2e-6, steer_width=10,
    steer_length=1, unit=1,
    sense=26e-6, sense_load=23e3, follower=4e-6, hold=1e-6, follower_collector=30e3, steer=14e-6,
    cascode_width=4, cascode_length=0.45, idle=1.5e-6,
    lower_sense=16e-6, lower_load=25e3, stack=2e-6, lower_gain=30e-6, gain_load=15e3, gain_width=10,
    gain_length=0.45, gain_device="mos", line_drop=0.05, replica_ratio=4, lower_form="differential",
    vbe_current=2e-6, sense_rail=-0.75, lower_cascode_width=4, follower_emitter=0, sense_cap=0,
)


# netlist
class Netlist:
    def __init__(self):
        self.lines = []
        self.npn = []

    def add(self, *lines):
        self.lines += lines

    def bjt(self, name, c, b, e):
        self.npn.append((name, c, e))
        self.add(f"XQ{name} {c} {b} {e} 0 {DEVICE}")

    def nmos(self, name, d, g, s, width, length):
        self.add(f"XM{name} {d} {g} {s} 0 sg13_hv_nmos w={width}u l={length}u ng=1")

    def pmos(self, name, d, g, s, width, length):
        self.add(f"XM{name} {d} {g} {s} {s} sg13_hv_pmos w={width}u l={length}u ng=1")

    def tail(self, name, node, current, line=None, unsteered=0):
        # a steered tail mirrors its clamp's line in units of 1 um by 1 um at 1 uA, the rest is ideal
        if line:
            units = round(current / 1e-6)
            self.add(f"XM{name} {node} {line} 0 0 sg13_hv_nmos w={units * self.unit}u l={self.unit}u ng={units}")
        if unsteered:
            self.add(f"I{name} {node} 0 {unsteered}")


def sign(net, d):
    net.unit = d["unit"]
    net.add(f"VST vst 0 {d['sign_rail']}", f"VDDS vdds 0 {VDD}")
    net.nmos("S1", "ds1", "x", "es", d["sign_width"], d["sign_length"])
    net.nmos("S2", "ds2", "vmid", "es", d["sign_width"], d["sign_length"])
    net.add(f"ISIGN es 0 {d['sign_tail']}", f"RS1 vst ds1 {d['sign_load']}", f"RS2 vst ds2 {d['sign_load']}")

    # ds1 falls as x rises, so MBU takes the bias above VMID
    net.add(f"IBIAS vdds pb {d['bias']}")
    net.pmos("BU", "lbu", "ds1", "pb", d["steer_width"], d["steer_length"])
    net.pmos("BD", "lbd", "ds2", "pb", d["steer_width"], d["steer_length"])
    net.add("VBU lbu lbu_d 0", "VBD lbd lbd_d 0")
    net.tail("BLU", "lbu_d", d["bias"], "lbu")
    net.tail("BLD", "lbd_d", d["bias"], "lbd")


def upper(net, d):
    net.add(f"VPU vpu 0 {d['upper_rail']}", f"VDDU vddu 0 {VDD}", f"VCLH vclh 0 {VMID + d['upper_line'] * VFS}")

    # sense pair
    net.bjt("U1", "cu1", "x", "eu")
    net.bjt("U2", "cu2", "vclh", "eu")
    net.tail("U1", "eu", d["sense"], "lbu")
    net.add(f"RU1 vpu cu1 {d['sense_load']}", f"RU2 vpu cu2 {d['sense_load']}")

    # followers, the one that drives the X-side steering device keeps a small tail while the bias is away
    net.add(f"RU3 vpu ku1 {d['follower_collector']}", f"RU4 vpu ku2 {d['follower_collector']}")
    net.bjt("U3", "ku1", "cu1", "fu1")
    net.bjt("U4", "ku2", "cu2", "fu2")
    net.tail("U3", "fu1", d["follower"], "lbu")
    net.tail("U4", "fu2", d["follower"], "lbu", unsteered=d["hold"])

    # steering pair, the X side through the cascode
    net.bjt("U5", "kc", "fu2", "su")
    net.bjt("U6", "du", "fu1", "su")
    net.tail("U5", "su", d["steer"], "lbu")
    net.nmos("U6", "vpu", "vpu", "du", 4, 0.45)
    net.add(f"VCAS vcas 0 {d['cascode_gate']}")
    net.nmos("UC", "x", "vcas", "kc", d["cascode_width"], d["cascode_length"])

    # idle current of the cascode and its return to X, long devices from one reference
    w, l = 2, 8
    net.add(f"IIDLE pr 0 {d['idle']}")
    net.pmos("UR", "pr", "pr", "vddu", w, l)
    net.pmos("UI", "xi", "pr", "vddu", w, l)
    net.add("VRETURN xi x 0")
    net.pmos("UQ", "nr", "pr", "vddu", w, l)
    net.nmos("UN", "nr", "nr", "0", w, l)
    net.nmos("UK", "ki", "nr", "0", w, l)
    net.add("VIDLE kc ki 0")


def lower(net, d):
    net.add(f"VPL vpl 0 {VPD}", f"VDDL vddl 0 {VDD}", f"VCLL vcll 0 {VMID + d['lower_line'] * VFS}")

    # sense pair, X side on a tail that is never steered
    net.add("VBASE x xb 0")
    net.bjt("L1", "cq1", "xb", "el")
    net.bjt("L2", "cq2", "vcll", "el")
    net.add(f"IL el 0 {d['lower_sense']}")

    # cascodes whose gates ride one Vbe and one Vgs over the emitters, so each Vce stays near one Vbe
    net.add(f"ISTACK vddl g {d['stack']}")
    net.bjt("LD", "g", "g", "gs")
    net.nmos("LD", "gs", "gs", "el", 1, 0.45)
    cascode = d["lower_cascode_width"]
    net.nmos("LC1", "cl1" if d["lower_form"] == "differential" else "vpl", "g", "cq1", cascode, 0.45)
    net.nmos("LC2", "cl2", "g", "cq2", cascode, 0.45)

    # VBL sits one Vbe over VCLL, and the gain pair sees a bias that VBL's Vbe does not cancel
    net.add(f"IVBE vddl vbe {d['vbe_current']}")
    net.bjt("LV", "vbe", "vbe", "0")
    net.add(f"BVBL vblr 0 v = v(vcll) + v(vbe) + {d['line_drop']}", "VBLS vblr vbl 0")
    if d["lower_form"] == "differential":
        net.add(f"RL1 vpl cl1 {d['lower_load']}", f"RL2 vpl cl2 {d['lower_load']}")
        reference = "cl1"
    else:
        # only the reference side has a load, on a rail two Vbe over VCLL so that the gain pair's Vce holds
        swing = (d["lower_sense"] - d["stack"]) * d["lower_load"]
        net.add(f"BVSL vslr 0 v = v(vcll) + 2 * v(vbe) + {d['sense_rail']}", "VSLS vslr vsl 0",
                f"RL2 vsl cl2 {d['lower_load']}", f"BREF vref 0 v = v(vsl) - {swing / 2}")
        reference = "vref"

    # gain pair on the steered bias, loaded from VBL
    if d["gain_device"] == "mos":
        net.nmos("LG1", "dl1", reference, "sg", d["gain_width"], d["gain_length"])
        net.nmos("LG2", "dl2", "cl2", "sg", d["gain_width"], d["gain_length"])
    else:
        net.bjt("LG1", "dl1", reference, "sg")
        net.bjt("LG2", "dl2", "cl2", "sg")
    net.tail("LG", "sg", d["lower_gain"], "lbd")
    net.add(f"RL3 vbl dl1 {d['gain_load']}", f"RL4 vbl dl2 {d['gain_load']}")
    if d["sense_cap"]:
        net.add(f"CL2 cl2 0 {d['sense_cap']}")

    # follower onto X
    if d["follower_emitter"]:
        # degeneration keeps the X pole slower than the sense and gain poles when the follower carries the excess
        net.bjt("LF", "vpl", "dl2", "fx")
        net.add(f"RLF fx x {d['follower_emitter']}")
    else:
        net.bjt("LF", "vpl", "dl2", "x")

    # replica of the X-side device at 1/k of its current, whose base current k PMOS units copy into X
    k = d["replica_ratio"]
    net.add(f"IREPLICA re 0 {(d['lower_sense'] - d['stack']) / k}", "VRC vrc 0 1.5")
    net.bjt("LR", "vrc", "rb", "re")
    net.add("VRG vrg 0 2.2")
    net.nmos("LRF", "pd", "vrg", "rb", 2, 2)
    net.pmos("LRP", "pd", "pd", "vddl", 2, 8)
    for index in range(k):
        net.pmos(f"LRO{index}", "xr", "pd", "vddl", 2, 8)
    net.add("VREPLICA xr x 0")


def netlist(d):
    net = Netlist()
    net.add(f"VMID vmid 0 {VMID}")
    sign(net, d)
    upper(net, d)
    lower(net, d)
    return net


SUPPLIES = {
    "steering": ["VST", "VDDS"],
    "upper": ["VPU", "VDDU"],
    "lower": ["VPL", "VDDL", "VBLS", "VRC", "VSLS"],
}
SERIES = {"VBLS", "VSLS"}


# simulation
def run(design, temperature, bench, analysis, names, hbt="hbt_typ", mos="mos_tt", seed=None, optional=()):
    net = netlist(design)
    options = [f".option seed={seed}"] if seed is not None else []
    # The operating point sometimes fails with a starved clamp, so the run is repeated with other options. The
    # last one leaks about 0.1 nA a junction at 1 V, so it is kept for the cases where nothing else converged.
    for extra in ("", ".option gmin=1e-14", ".option method=gear rshunt=1e11", ".option gmin=1e-10"):
        deck = DECK.format(hbt=hbt, mos=mos, options="\n".join(options + [extra]), netlist="\n".join(net.lines),
                           bench=bench, temperature=temperature, analysis=analysis.format(**vce_lets(net)))
        result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, env=ENVIRONMENT)
        found = {name: re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M) for name in names}
        if all(found.values()):
            values = {name: float(match.group(1)) for name, match in found.items()}
            for name in optional:
                match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
                values[name] = float(match.group(1)) if match else float("nan")
            return values
    missing = [name for name, match in found.items() if not match]
    raise RuntimeError(f"no {missing[0]} from ngspice\n{deck}\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")


def vce_lets(net):
    lets = "\n".join(f"let vce_{name.lower()} = v({c})" + (f" - v({e})" if e != "0" else "") for name, c, e in net.npn)
    return dict(vce_lets=lets)


def npn_names(design):
    return [name.lower() for name, _, _ in netlist(design).npn]


def node(drive):
    return "\n".join([f"RX x vmid {RX}", f"CX x 0 {TAU / RX}", f"IDRIVE 0 x {drive}"])


def state(x):
    return VMID + x * VFS


def peak(design, temperature, excess, start, sign_of_x):
    # hold x at start, then step the drive past the bound
    before, after = sign_of_x * start * IUNIT, sign_of_x * (1 + excess) * IUNIT
    bench = node(f"pwl(0 {before} 0.5n {before} 0.51n {after})") + f"\n.ic v(x)={state(sign_of_x * start)}"
    names = npn_names(design)
    analysis = "\n".join([
        "tran 5p 15n",
        f"let xs = {sign_of_x} * (v(x) - {VMID}) / {VFS}",
        "meas tran peak max xs",
        "{vce_lets}",
    ] + [f"meas tran vmax_{n} max vce_{n}" for n in names])
    values = run(design, temperature, bench, analysis, ["peak"] + [f"vmax_{n}" for n in names])
    return values["peak"], {n: values[f"vmax_{n}"] for n in names}


def settled(design, temperature, excess, sign_of_x):
    drive = sign_of_x * (1 + excess) * IUNIT
    bench = node(f"pwl(0 0 0.5n 0 0.51n {drive})") + f"\n.ic v(x)={VMID}"
    analysis = "\n".join([
        "tran 0.2n 250n",
        f"let xs = {sign_of_x} * (v(x) - {VMID}) / {VFS}",
        "meas tran last find xs at=250n",
        "meas tran low min xs from=200n to=250n",
        "meas tran high max xs from=200n to=250n",
    ])
    values = run(design, temperature, bench, analysis, ["last", "low", "high"])
    return values["last"], values["high"] - values["low"]


POINTS = (-0.97, -0.9, -0.5, 0.5, 0.9, 0.97)
SUPPLY_POINTS = (-1, 0, 1)


VCE_POINTS = [round(-1.05 + 0.15 * index, 2) for index in range(15)]


def sweep(design, temperature):
    # X held by VX, no Rx, so VX reads the clamps' own current into X. Every point is an operating point of
    # its own, because DC sweeps and chains of operating points in one run fell into wrong solutions at -40 C.
    net = netlist(design)
    names = [name.lower() for name, _, _ in net.npn]
    present = {line.split()[0] for line in net.lines}
    # VBLS and VSLS sit in series after their lines, so their current is counted with the other sign
    expressions = {block: " + ".join(f"i({source})" if source in SERIES else f"(-i({source}))"
                                     for source in sources if source in present)
                   for block, sources in SUPPLIES.items()}
    expressions.update(into="i(VX)", up="i(VBU) / (i(VBU) + i(VBD))", idle="i(VRETURN) - i(VIDLE)",
                       base="i(VREPLICA) - i(VBASE)")
    voltages = {f"vce_{name}": f"v({c})" + (f" - v({e})" if e != "0" else "") for (_, c, e), name in zip(net.npn, names)}

    def point(x, values):
        analysis = "\n".join(["op"] + [f"let {key} = {value}" for key, value in values.items()]
                              + ["print " + " ".join(values)])
        return run(design, temperature, f"VX x 0 {state(x)}", analysis, list(values))

    points = dict({f"l{index}": x for index, x in enumerate(POINTS)},
                  **{f"s{index}": x for index, x in enumerate(SUPPLY_POINTS)}, r0=-0.9, r1=0.5)
    result = {}
    for label, x in points.items():
        result.update({f"{key}_{label}": value for key, value in point(x, expressions).items()})
    for x in VCE_POINTS:
        for key, value in point(x, voltages).items():
            name = "vmax_" + key[4:]
            result[name] = max(result.get(name, -9), value)
    return result


def returns(design, seed):
    # net current that each returned source leaves on X at x = 0, 27 C, with the kit's mismatch
    analysis = "\n".join([
        "op",
        "let idlenet = i(VRETURN) - i(VIDLE)",
        "let basenet = i(VREPLICA) - i(VBASE)",
        "print idlenet basenet",
    ])
    try:
        values = run(design, 27, f"VX x 0 {VMID}", analysis, ["idlenet", "basenet"],
                     hbt="hbt_typ_mismatch", mos="mos_tt_mismatch", seed=seed)
    except RuntimeError:
        # a seed whose operating point fails with every option is left out and counted
        return float("nan"), float("nan")
    return values["idlenet"], values["basenet"]


def load_test(design, temperature):
    # LOAD forces X through the transmission gate from x = -1 to +1 and back, with no drive
    lines = [
        f"RX x vmid {RX}", f"CX x 0 {TAU / RX}", f"VDDLOAD vddload 0 {VDD}", f"VLOAD load 0 {VDD}",
        f"VXIN xin 0 pwl(0 {state(-1)} 100n {state(-1)} 101n {state(1)} 300n {state(1)} 301n {state(-1)})",
        "XMLN x load xin 0 sg13_hv_nmos w=1u l=0.45u ng=1",
        "XMLP x loadb xin vddload sg13_hv_pmos w=2u l=0.45u ng=1",
        "XMIN loadb load 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
        "XMIP loadb load vddload vddload sg13_hv_pmos w=2u l=0.45u ng=1",
        f".ic v(x)={state(-1)}",
    ]
    analysis = "\n".join([
        "tran 20p 500n 0 100p",
        "let upshare = i(VBU) / (i(VBU) + i(VBD))",
        f"let xs = (v(x) - {VMID}) / {VFS}",
        "meas tran share_a find upshare at=95n",
        "meas tran share_b find upshare at=295n",
        "meas tran share_c find upshare at=495n",
        "meas tran x_b find xs at=295n",
        "meas tran x_c find xs at=495n",
        "meas tran rise when upshare=0.9 rise=1",
        "meas tran fall when upshare=0.1 fall=1",
        "meas tran cross_up when xs=0 rise=1",
        "meas tran cross_down when xs=0 fall=1",
    ])
    names = ["share_a", "share_b", "share_c", "x_b", "x_c", "cross_up", "cross_down"]
    return run(design, temperature, "\n".join(lines), analysis, names, optional=["rise", "fall"])


# attempts
R2 = dict(R1, sign_tail=4e-6, sign_load=125e3, bias=4e-6, steer_width=4, steer_length=0.5, unit=0.5,
          lower_form="reference", gain_device="npn", lower_sense=24e-6, lower_load=18e3, lower_cascode_width=1.5,
          upper_rail=2.05, sense_load=19e3)
R3 = dict(R2, line_drop=0.22, sense_rail=-0.58, follower_emitter=3e3)
ATTEMPTS = [
    ("R1", "first form: MOS sign pair into PMOS steering, 1 um tail units, hv NMOS gain pair", R1),
    ("R2", "faster sign, 0.5 um units, reference-side lower sense with npn gain pair, upper rail 2.05 V", R2),
    ("R3", "R2 with VBL 0.22 V over VCLL plus Vbe and 3 kOhm under the lower follower", R3),
]
PEAKS = [(excess, start, side) for excess in (7, 5) for start in (0, 0.9) for side in (1, -1)]
SETTLED = [(excess, side) for excess in (1, 3, 5, 7) for side in (1, -1)]


def jobs(design):
    work = [("peak", t, case) for t in TEMPERATURES for case in PEAKS]
    work += [("settled", t, case) for t in TEMPERATURES for case in SETTLED]
    work += [("sweep", t, ()) for t in TEMPERATURES] + [("load", t, ()) for t in TEMPERATURES]
    work += [("returns", 27, (seed,)) for seed in SEEDS]
    return work


def execute(design, job):
    kind, temperature, case = job
    if kind == "peak":
        return peak(design, temperature, *case)
    if kind == "settled":
        return settled(design, temperature, *case)
    if kind == "sweep":
        return sweep(design, temperature)
    if kind == "load":
        return load_test(design, temperature)
    return returns(design, *case)


def percent(current):
    return f"{100 * current / IUNIT:7.2f}"


def rows(label, design, results):
    found = dict(results)
    lines = []
    for t in TEMPERATURES:
        peaks = [found[("peak", t, case)][0] for case in PEAKS]
        settle = [found[("settled", t, case)] for case in SETTLED]
        dc = found[("sweep", t, ())]
        load = found[("load", t, ())]
        vce = {}
        for case in PEAKS:
            for name, value in found[("peak", t, case)][1].items():
                vce[name] = max(vce.get(name, -9), value)
        for key, value in dc.items():
            if key.startswith("vmax_"):
                vce[key[5:]] = max(vce[key[5:]], value)
        worst = max(vce, key=vce.get)
        supply = []
        for block in SUPPLIES:
            for index in range(len(SUPPLY_POINTS)):
                value = dc[f"{block}_s{index}"]
                if block == "lower":
                    value -= max(dc[f"into_s{index}"], 0)
                supply.append(f"{value * 1e6:5.1f}")
        lines += [
            f"{label} {t:4d} C  peak " + " ".join(f"{p:6.4f}" for p in peaks),
            f"{label} {t:4d} C  settled " + " ".join(
                f"{x:6.4f}" + ("*" if flat > 1e-3 else " ") for x, flat in settle),
            f"{label} {t:4d} C  into X " + " ".join(percent(dc[f"into_l{i}"]) for i in range(len(POINTS)))
            + "  supply " + " ".join(supply)
            + f"  largest Vce {vce[worst]:.2f} V (Q{worst.upper()})",
            f"{label} {t:4d} C  returned idle {percent(dc['idle_s1'])} base {percent(dc['base_s1'])}"
            f"  upper share at x = -1, 0, +1: " + " ".join(f"{dc[f'up_s{i}']:.4f}" for i in range(3))
            + f"  LOAD: share {load['share_a']:.4f} {load['share_b']:.4f} {load['share_c']:.4f},"
            f" 90 % {1e9 * (load['rise'] - load['cross_up']):.1f} ns and 10 % {1e9 * (load['fall'] - load['cross_down']):.1f} ns"
            f" after x crosses 0, x {load['x_b']:.3f} and {load['x_c']:.3f}",
            f"{label} {t:4d} C  Vce " + " ".join(f"Q{name.upper()} {value:.2f}" for name, value in vce.items()),
        ]
    samples = [found[("returns", 27, (seed,))] for seed in SEEDS]
    kept = [sample for sample in samples if sample[0] == sample[0]]
    spread = [3 * statistics.stdev(values) for values in zip(*kept)]
    lines.append(f"{label}   27 C  3 sigma over {len(kept)} of seeds {SEEDS[0]} to {SEEDS[-1]}: idle return {percent(spread[0])}"
                 f" base return {percent(spread[1])} (% Iunit at x = 0)")
    return lines


HEADER = [
    "peak abs(x): excess 7 from 0 (+, -), from 0.9 (+, -), excess 5 from 0 (+, -), from 0.9 (+, -)",
    "settled abs(x) at 250 ns: excess 1, 3, 5, 7, each + then -; * where x still moves by more than 0.001 over 200 ns to 250 ns",
    f"into X: clamps' current into X at x = {', '.join(str(x) for x in POINTS)}, % Iunit, Rx not included",
    "supply: steering, upper, lower at x = -1, 0, +1, uA; the lower's current into X is taken off",
    "returned: net current of each returned source into X at x = 0, % Iunit; upper share: the steered bias's part on VBU",
    "LOAD: X forced through the switch from x = -1 to +1 at 100 ns and back at 300 ns, share at 95, 295, 495 ns, nan where it never crosses",
]


def main():
    start = time.monotonic()
    show = report("rebuilt.py")
    for line in HEADER:
        show(line)
    with workspace():
        with ThreadPoolExecutor(WORKERS) as pool:
            for label, about, design in ATTEMPTS:
                work = jobs(design)
                results = list(zip(work, pool.map(lambda job: execute(design, job), work)))
                show()
                show(f"{label}: {about}")
                for line in rows(label, design, results):
                    show(line)
    show()
    show(f"run time {time.monotonic() - start:.0f} s with {WORKERS} ngspice processes at most")


if __name__ == "__main__":
    main()
