import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from hasmir import prim
from hasmir.pdk import kit_root

KIT = kit_root()
SIZES = [2, 2, 4, 8]


def unit_ff(l=6.0):
    """cap_cmim at tt: 1.5 fF/um2 of area and 0.04 fF/um of edge, on a 6 um wide unit."""
    return 1.5 * 6.0 * l + 0.04 * 2 * (6.0 + l)


@pytest.fixture(scope="module")
def schematic():
    return prim.cmim_array(units=16, pattern="spiral").netlist()


def figures(stdout):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return {name: values[0] for name, values in found.items()}


def run_bench(folder, schematic, lengths=None, deck_edit=None):
    """The cmim deck on the schematic at tt; lengths maps a group to its units' l in um."""
    for group, length in (lengths or {}).items():
        schematic = re.sub(rf"^(XC{group}_\d+ .*) l=6u", rf"\1 l={length}u", schematic, flags=re.M)
    deck = (ROOT / "benches/cmim.sp").read_text()
    if deck_edit:
        deck = deck_edit(deck)
    title, body = deck.split("\n", 1)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "run.sp").write_text(f"{title}\n.lib cornerCAP.lib cap_typ\n{schematic}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PDK=KIT.name, PDK_ROOT=str(KIT.parent)))
    return result, figures(result.stdout)


def test_equal_units_read_their_count_and_no_error(tmp_path, schematic):
    result, found = run_bench(tmp_path, schematic)
    assert result.returncode == 0, result.stdout[-2000:]
    for group, size in enumerate(SIZES):
        assert found[f"top{group}_ff"] == pytest.approx(size * unit_ff(), rel=1e-3)
        assert found[f"top{group}_load_ff"] == pytest.approx(found[f"top{group}_ff"], rel=1e-6)
    assert found["ratio_error_pct"] < 0.01


@pytest.mark.parametrize("wide, narrow", [(2, 3), (3, 2)])
def test_larger_groups_read_their_excess_and_the_larger_one_is_judged(tmp_path, schematic, wide, narrow):
    # Units 5 % and 2 % longer, with their edges, hold 4.96 % and 1.98 % more.
    result, found = run_bench(tmp_path, schematic, {wide: 6.3, narrow: 6.12})
    assert result.returncode == 0, result.stdout[-2000:]
    assert found[f"top{wide}_error_pct"] == pytest.approx(100 * (unit_ff(6.3) / unit_ff() - 1), abs=0.01)
    assert found[f"top{narrow}_error_pct"] == pytest.approx(100 * (unit_ff(6.12) / unit_ff() - 1), abs=0.01)
    assert found["ratio_error_pct"] == pytest.approx(found[f"top{wide}_error_pct"])


@pytest.mark.parametrize("length, passes", [(6.05, True), (6.07, False)])
def test_the_msb_group_just_inside_and_just_past_the_row_limit(tmp_path, schematic, length, passes):
    result, found = run_bench(tmp_path, schematic, {3: length})
    assert result.returncode == 0, result.stdout[-2000:]
    expected = 100 * (unit_ff(length) / unit_ff() - 1)
    assert found["ratio_error_pct"] == pytest.approx(expected, abs=0.005)
    assert (found["ratio_error_pct"] <= 1.0) == passes


def test_a_larger_reference_reads_negative_and_is_judged_by_size(tmp_path, schematic):
    result, found = run_bench(tmp_path, schematic, {0: 6.3})
    assert result.returncode == 0, result.stdout[-2000:]
    expected = 100 * (unit_ff() / unit_ff(6.3) - 1)
    assert expected < -4.5
    for group in (1, 2, 3):
        assert found[f"top{group}_error_pct"] == pytest.approx(expected, abs=0.01)
    assert found["ratio_error_pct"] == pytest.approx(-expected, abs=0.01)


def test_a_missing_bottom_plate_source_prints_no_figure(tmp_path, schematic):
    result, found = run_bench(tmp_path, schematic, deck_edit=lambda deck: deck.replace("VB2 b2 0 0\n", ""))
    assert "top0_ff" in found
    assert "top2_ff" not in found
    assert "ratio_error_pct" not in found
