"""DC currents on X of a reference frcnn_cell (every weight off) at the slow corner, X forced over x.

    python3 studies/weight/reference_dc.py [OUTPUT]    # from the project's root, after `make cells`
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from cell_bench import STATE, VFS, VMID, bias, instance, rails, rppd_string  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
SLOW = [f".lib {MODELS}/cornerMOShv.lib mos_ss", f".lib {MODELS}/cornerMOSlv.lib mos_ss",
        f".lib {MODELS}/cornerRES.lib res_wcs", f".lib {MODELS}/cornerCAP.lib cap_wcs",
        f".lib {MODELS}/cornerHBT.lib hbt_wcs", f".lib {MODELS}/cornerDIO.lib dio_ss",
        ".temp 125", ".param vdd=3.0"]
LEVELS = (-0.5, -0.1, 0.1, 0.5)


def deck():
    lines = ["* reference frcnn_cell at DC, X forced", "* written by studies/weight/reference_dc.py", *SLOW,
             ".options rshunt=1e10",
             f".include {ROOT}/views/cells/frcnn_cell.spice"]
    lines += rails() + bias({}, stem="off")
    lines += [f"VX xoff 0 {VMID}", f"VU u 0 {VMID}", instance("off", x="xoff", xin="vmid", load="0", u="u")]

    # Rx replica at the same corner, with X across it
    lines += ["ER xr 0 xoff 0 1"] + rppd_string("RR", "xr", "rs", STATE.rx_kohm, STATE.rx_segments)
    lines += ["VRS rs vmid 0", ".control", f"foreach level {' '.join(f'{v:g}' for v in LEVELS)}",
              f"  alter VX dc = {VMID} + $level*{VFS}", "  op",
              "  let base = @q.xcelloff.xqpyia.qnpn13g2[ib] + @q.xcelloff.xqpyib.qnpn13g2[ib]",
              "  let follower = -@q.xcelloff.xql7.qnpn13g2[ie]",
              '  echo "level $level ix $&i(vx) irx $&i(vrs) base $&base follower $&follower"',
              "end", ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    folder = Path(tempfile.mkdtemp(prefix="reference_dc_"))
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "reference.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2"), timeout=600)
    rows = re.findall(r"^level (\S+) ix (\S+) irx (\S+) base (\S+) follower (\S+)$", result.stdout, re.M)
    if len(rows) != len(LEVELS):
        sys.exit(f"ngspice gave {len(rows)} of {len(LEVELS)} levels\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    shutil.rmtree(folder)

    out = ["slow corner (ss, wcs, 3.0 V, 125 C), currents in nA: the Rx replica's current from X to VMID, what the",
           "rest of the cell draws from X, the base current of the state predistorter's input pair, and what the",
           "lower clamp's follower sources into X",
           f"{'x':>6} {'Rx':>9} {'rest':>10} {'PY base':>9} {'follower':>9}"]
    for level, ix, irx, base, follower in rows:
        ix, irx, base, follower = (float(v) * 1e9 for v in (ix, irx, base, follower))
        out.append(f"{float(level):6.2f} {irx:9.2f} {-ix - irx:10.2f} {base:9.2f} {follower:9.3f}")
    text = "\n".join(out) + "\n"
    print(text, end="")
    if argv:
        Path(argv[0]).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
