"""Tau and supply decks of frcnn_cell; with --check, exits 1 if a committed deck differs."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from cell_bench import RISE, VFS, VMID, bias, instance, rails, write_decks, z_lines  # noqa: E402
from hasmir.cell.frcnn import ports  # noqa: E402

# tau bench
TAU_Z = 0.5
RELEASE = 800e-9            # the summing mirrors settle to 0.5 % by about 500 ns
FALL = 50e-12
SETTLE = 400e-9             # ten tau at the longest limit
TAU_STEP = 500e-12
SETTLED_FRACTION = 0.632121  # 1 - 1/e

# charge instance: X forced up and down a triangle, Cx from the difference of the two currents
CHARGE_TOP = 0.6
CHARGE_RAMP = 20e-9
CHARGE_READ = 0.3

# supply bench: the self weight and z each at half of the range S, z's sign picks the bound. The row reads
# S = 8; S = 6 and 4 are printed for the choice of range.
SUPPLY_STATES = {"plus": 1, "minus": -1}
SUPPLY_RANGES = (8, 6, 4)
SUPPLY_START = 0.5
SUPPLY_RELEASE = 500e-9
SUPPLY_FROM = 1.2e-6        # currents are averaged over the last 0.8 us, long after the state reaches its bound
SUPPLY_STOP = 2e-6
SUPPLY_STEP = 500e-12


def programming(sign: int, span: int = 8) -> dict:
    """Weights of the supply bench that hold the state at the bound of the given sign, summing to span."""
    return {"A11": span / 2, "Z": sign * span / 2}


def supply_cases():
    """(name, stem, sign, span) of each supply instance; S = 8 keeps the bare names that the row reads."""
    cases = []
    for span in SUPPLY_RANGES:
        suffix = "" if span == 8 else f"_s{span}"
        for state, sign in SUPPLY_STATES.items():
            cases.append((f"{state}{suffix}", f"{state[0]}{'' if span == 8 else span}", sign, span))
    return cases


def own_rails(line: str, vdd_net: str, vpd_net: str, vbl_net: str) -> str:
    """A cell instance line moved onto rails of its own, so that its currents can be read apart."""
    words = line.split()
    names = ports()
    words[1 + names.index("VDD")] = vdd_net
    words[1 + names.index("VPD")] = vpd_net
    words[1 + names.index("VBL")] = vbl_net
    return " ".join(words)


def tau_deck() -> str:
    """The tau deck: a step of z = 0.5 at LOAD's release, and the charge run of X."""
    lines = ["* tau: frcnn_cell time constant, z = 0.5 programmed before the release of LOAD",
             "* written by benches/tau_supply_decks.py; do not edit", ""]
    lines += ["* rails and lines ramp up from zero"] + rails(ramp=True)
    release = f"{RELEASE:.6g} {{vdd}} {RELEASE + FALL:.6g} 0"
    lines += [f"VLOAD load 0 pwl(0 0 {RISE} {{vdd}} {release})", ""]

    # step instance
    lines.append("* X held at VMID through LOAD, then released towards x = 0.5")
    lines += bias({"Z": TAU_Z}, ramp=True)
    lines += z_lines()
    lines.append(instance(x="x", xin="vmid", load="load", u="vmid"))
    lines.append("")

    # charge instance
    start = RELEASE
    top = start + CHARGE_RAMP
    end = top + CHARGE_RAMP
    high = VMID + CHARGE_TOP * VFS
    lines.append(f"* X forced from x = 0 to {CHARGE_TOP} and back, {CHARGE_RAMP * 1e9:g} ns each way")
    lines += bias({"Z": TAU_Z}, stem="c", ramp=True)
    lines += z_lines("c")
    lines.append(f"VXC xc 0 pwl(0 0 {RISE} {VMID} {start:.6g} {VMID} {top:.6g} {high:.6g} {end:.6g} {VMID})")
    lines.append(instance(stem="c", x="xc", xin="vmid", load="0", u="vmid", own=("ypc", "ync", "upc", "unc"),
                          z=("zpc", "znc")))
    lines.append("")

    stop = RELEASE + SETTLE
    rate = CHARGE_TOP * VFS / CHARGE_RAMP
    read = CHARGE_READ / CHARGE_TOP * CHARGE_RAMP
    lines += [
        ".control",
        f"tran {TAU_STEP:.6g} {stop:.6g} uic",
        f"meas tran start_v find v(x) at={RELEASE:.6g}",
        f"meas tran end_v find v(x) at={stop:.6g}",
        f"let target_v = start_v + {SETTLED_FRACTION}*(end_v - start_v)",
        f"meas tran cross_s when v(x)=$&target_v rise=1 from={RELEASE:.6g}",
        f"meas tran rest_i find i(VXC) at={start - CHARGE_RAMP / 2:.6g}",
        f"meas tran up_i find i(VXC) at={start + read:.6g}",
        f"meas tran down_i find i(VXC) at={end - read:.6g}",
        "",
        f"let tau_ns = (cross_s - {RELEASE:.6g})*1e9",
        'echo "tau_ns = $&tau_ns"',
        f"let start_x = (start_v - {VMID})/{VFS}",
        'echo "start_x = $&start_x"',
        f"let settled_x = (end_v - {VMID})/{VFS}",
        'echo "settled_x = $&settled_x"',
        # the source's current is negative while it drives X; Rx's share is equal at the two reads
        f"let cx_ff = (down_i - up_i)/(2*{rate:.6g})*1e15",
        'echo "cx_ff = $&cx_ff"',
        f"let rx_kohm = {CHARGE_READ * VFS:.6g}/(rest_i - (up_i + down_i)/2)/1e3",
        'echo "rx_kohm = $&rx_kohm"',
        "let rxcx_ns = rx_kohm*cx_ff*1e-3",
        'echo "rxcx_ns = $&rxcx_ns"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def supply_deck() -> str:
    """The supply deck: S = 8, 6 and 4 with the state at +1 and at -1."""
    lines = ["* supply: frcnn_cell supply current at S = 8, 6 and 4, states at +1 and at -1",
             "* written by benches/tau_supply_decks.py; do not edit", ""]
    lines += ["* rails and lines ramp up from zero"] + rails(ramp=True)
    release = f"{SUPPLY_RELEASE:.6g} {{vdd}} {SUPPLY_RELEASE + FALL:.6g} 0"
    lines += [f"VLOAD load 0 pwl(0 0 {RISE} {{vdd}} {release})", ""]

    for case, stem, sign, span in supply_cases():
        start = VMID + sign * SUPPLY_START * VFS
        weights = programming(sign, span)
        described = ", ".join(f"{name} = {value:+g}" for name, value in weights.items())
        lines.append(f"* S = {span}, {described}, from x = {sign * SUPPLY_START:+g} to the bound, on rails of its own")
        lines += bias(weights, stem=stem, ramp=True)
        lines += z_lines(stem)
        lines += [
            f"VXIN{stem} xin{stem} 0 pwl(0 0 {RISE} {start:.6g})",
            f"VDD{stem} vdd{stem} 0 pwl(0 0 {RISE} {{vdd}})",
            f"VPD{stem} vpd vpd{stem} 0",
            f"VBL{stem} vbl{stem} cellbl{stem} 0",
        ]
        line = instance(stem=stem, x=f"x{stem}", xin=f"xin{stem}", load="load", u="vmid",
                        own=(f"yp{stem}", f"yn{stem}", f"up{stem}", f"un{stem}"), z=(f"zp{stem}", f"zn{stem}"))
        lines.append(own_rails(line, f"vdd{stem}", f"vpd{stem}", f"cellbl{stem}"))
        lines.append("")

    lines += [".control", f"tran {SUPPLY_STEP:.6g} {SUPPLY_STOP:.6g} uic"]
    window = f"from={SUPPLY_FROM:.6g} to={SUPPLY_STOP:.6g}"
    for case, stem, _, _ in supply_cases():
        lines += [
            f"meas tran x_{case}_v avg v(x{stem}) {window}",
            f"meas tran x_{case}_top max v(x{stem}) {window}",
            f"meas tran x_{case}_bottom min v(x{stem}) {window}",
            f"meas tran vdd_{case}_i avg i(VDD{stem}) {window}",
            f"meas tran vpd_{case}_i avg i(VPD{stem}) {window}",
            f"meas tran vbl_{case}_i avg i(VBL{stem}) {window}",
        ]
    lines.append("")
    for case, _, _, _ in supply_cases():
        # a source's current is negative while it supplies; the probes on VPD and VBL pass current into the cell
        lines += [
            f"let x_{case} = (x_{case}_v - {VMID})/{VFS}",
            f'echo "x_{case} = $&x_{case}"',
            f"let swing_{case} = (x_{case}_top - x_{case}_bottom)/{VFS}",
            f'echo "swing_{case} = $&swing_{case}"',
            f"let vdd_{case}_ua = -vdd_{case}_i*1e6",
            f'echo "vdd_{case}_ua = $&vdd_{case}_ua"',
            f"let vpd_{case}_ua = vpd_{case}_i*1e6",
            f'echo "vpd_{case}_ua = $&vpd_{case}_ua"',
            f"let vbl_{case}_ua = vbl_{case}_i*1e6",
            f'echo "vbl_{case}_ua = $&vbl_{case}_ua"',
            f"let idd_{case}_ua = vdd_{case}_ua + vpd_{case}_ua + vbl_{case}_ua",
            f'echo "idd_{case}_ua = $&idd_{case}_ua"',
        ]
    for span in SUPPLY_RANGES:
        suffix = "" if span == 8 else f"_s{span}"
        lines += [f"let idd{suffix}_ua = max(idd_plus{suffix}_ua, idd_minus{suffix}_ua)", f'echo "idd{suffix}_ua = $&idd{suffix}_ua"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"tau.sp": tau_deck, "supply.sp": supply_deck}


def main(argv):
    return write_decks(DECKS, argv, "tau_supply_decks.py", HERE)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
