import os
import re
import shutil
import subprocess

from conftest import ROOT
from hasmir.pdk import kit_root

KIT = kit_root()


def run_bench(tmp_path, side_b_nx):
    """The pair deck on the nwell pair's schematic, with side B's devices given Nx."""
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", tmp_path)
    schematic = (ROOT / "views/prims/hbt_pair_e4_abba_nwell.spice").read_text()
    schematic = re.sub(r"^(XQB\d .*)Nx=1", rf"\1Nx={side_b_nx}", schematic, flags=re.M)
    deck = (ROOT / "benches/pair.sp").read_text().replace("{vdd}", "3.3")
    title, body = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.lib cornerHBT.lib hbt_typ\n{schematic}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PDK=KIT.name, PDK_ROOT=str(KIT.parent)))
    found = re.findall(r"^dvbe_mv = (\S+)", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[0])


def test_equal_sides_give_no_offset(tmp_path):
    assert abs(run_bench(tmp_path, 1)) < 0.05


def test_side_b_twice_the_area_reads_plus_vt_ln2_in_mv(tmp_path):
    # Side B with twice the emitter area needs VT ln 2 less Vbe, and the bench prints A minus B.
    assert 16.5 < run_bench(tmp_path, 2) < 19.0
