import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from hasmir.pdk import kit_root

KIT = kit_root()
VIEWS = ["mirror_hvn_1_2_2_cc_d1", "mirror_hvp_1_2_2_cc_d1"]


def ngspice(folder, text):
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PDK=KIT.name, PDK_ROOT=str(KIT.parent)))
    return result


def figures(stdout):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def run_bench(folder, widths=None, deck_edit=None):
    """The mirror deck on the schematics; widths maps (cell, branch) to a unit width in um."""
    schematics = ""
    for view in VIEWS:
        text = (ROOT / "views/prims" / f"{view}.spice").read_text()
        for (cell, branch), width in (widths or {}).items():
            if cell == view:
                text = re.sub(rf"^(XM{branch}_\d .*) w=2u", rf"\1 w={width}u", text, flags=re.M)
        schematics += text
    deck = (ROOT / "benches/mirror.sp").read_text().replace("{vdd}", "3.3")
    if deck_edit:
        deck = deck_edit(deck)
    title, body = deck.split("\n", 1)
    result = ngspice(folder, f"{title}\n.lib cornerMOShv.lib mos_tt\n{schematics}\n{body}")
    return result, figures(result.stdout)


def test_equal_units_at_equal_drain_voltage_give_no_error(tmp_path):
    result, found = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert len(found["ratio_error_pct"]) == 2
    assert max(found["ratio_error_pct"]) < 0.01


@pytest.mark.parametrize("wide, narrow", [(1, 2), (2, 1)])
def test_a_wider_branch_reads_its_width_ratio_and_the_larger_one_is_judged(tmp_path, wide, narrow):
    # Units 5 % and 2 % wider carry 5 % and 2 % more current in strong inversion at W = 2 um.
    view = "mirror_hvn_1_2_2_cc_d1"
    result, found = run_bench(tmp_path, {(view, wide): 2.1, (view, narrow): 2.04})
    assert result.returncode == 0, result.stdout[-2000:]
    assert found[f"hvn_error_d{wide}_pct"][0] == pytest.approx(5.0, abs=0.5)
    assert found[f"hvn_error_d{narrow}_pct"][0] == pytest.approx(2.0, abs=0.3)
    assert found["ratio_error_pct"][0] == pytest.approx(found[f"hvn_error_d{wide}_pct"][0])


def test_a_pmos_branch_narrower_reads_negative_and_is_judged_by_size(tmp_path):
    view = "mirror_hvp_1_2_2_cc_d1"
    result, found = run_bench(tmp_path, {(view, 2): 1.9})
    assert result.returncode == 0, result.stdout[-2000:]
    assert found["hvp_error_d2_pct"][0] == pytest.approx(-5.0, abs=0.5)
    assert found["ratio_error_pct"][1] == pytest.approx(-found["hvp_error_d2_pct"][0])


def test_output_above_the_input_drain_matches_one_unit_alone(tmp_path):
    # Hold D1 0.3 V above the input's drain, then compare with one unit whose Vds alone rises by 0.3 V.
    bench = tmp_path / "bench"
    bench.mkdir()
    result, found = run_bench(bench, deck_edit=lambda deck: deck.replace("VN1 fn1 n1 0", "VN1 fn1 n1 -0.3"))
    assert result.returncode == 0, result.stdout[-2000:]
    error = found["hvn_error_d1_pct"][0]
    vgs = found["hvn_vgs_v"][0]

    single = tmp_path / "single"
    single.mkdir()
    deck = (f"* one hv NMOS unit at the mirror's gate voltage\n.lib cornerMOShv.lib mos_tt\n"
            f"VG g 0 {vgs}\nVD d 0 {vgs}\nXM d g 0 0 sg13_hv_nmos w=2u l=2u ng=1\n"
            f".control\ndc vd {vgs} {vgs + 0.3} 0.3\nlet change = 100 * (i(vd)[1] / i(vd)[0] - 1)\n"
            "echo \"change_pct = $&change\"\n.endc\n.end\n")
    alone = ngspice(single, deck)
    change = figures(alone.stdout)["change_pct"][0]
    assert change > 0.1
    assert error == pytest.approx(change, rel=0.1)


def test_a_missing_output_source_prints_no_figure(tmp_path):
    result, found = run_bench(tmp_path, deck_edit=lambda deck: deck.replace("VN2 fn2 n2 0\n", ""))
    assert "ratio_error_pct" not in found or len(found["ratio_error_pct"]) < 2
