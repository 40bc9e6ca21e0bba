import random
import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT
from hasmir import prim
from hasmir.checks.centroid import check
from hasmir.cli import main
from hasmir.prim.hbt_pair import PITCH

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
MIM, VMIM, METAL5, TOPMETAL1 = (36, 0), (129, 0), (67, 0), (126, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def write(tmp_path, cell, name="layout"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def mos(tmp_path, fingers, labelled=("S", "G", "D1", "D2", "D3"), name="mos"):
    """fingers: (x, source, gate, drain); every net runs up on Metal1 to its own Metal2 bus."""
    cell = gdstk.Cell(name)
    nets = list(dict.fromkeys(net for _, *terminals in fingers for net in terminals))
    bus = {net: 3.0 + i for i, net in enumerate(nets)}
    for x, source, gate, drain in fingers:
        box(cell, ACTIV, x - 0.6, 0, x + 0.6, 1.2)
        box(cell, GATPOLY, x - 0.1, -0.2, x + 0.1, 2.0)
        box(cell, GATPOLY, x - 0.2, 1.6, x + 0.2, 2.0)
        for net, strap, bottom in ((source, x - 0.4, 0.5), (gate, x, 1.7), (drain, x + 0.4, 0.5)):
            box(cell, CONT, strap - 0.08, bottom + 0.02, strap + 0.08, bottom + 0.18)
            box(cell, METAL1, strap - 0.1, bottom, strap + 0.1, bus[net] + 0.3)
            box(cell, VIA1, strap - 0.095, bus[net] + 0.055, strap + 0.095, bus[net] + 0.245)
    left, right = min(f[0] for f in fingers) - 1, max(f[0] for f in fingers) + 1
    for net, y in bus.items():
        box(cell, METAL2, left, y, right, y + 0.3)
        if net in labelled:
            label(cell, METAL2, net, left + 0.1, y + 0.15)
    return write(tmp_path, cell, name)


def abba(d2_shift=0.0, d3_shift=0.0):
    """D1 outside, D2 next, D3 in the middle: all at x = 5 until a shift moves one finger."""
    return [(0, "S", "G", "D1"), (2, "S", "G", "D2"), (4, "S", "G", "D3"),
            (6, "S", "G", "D3"), (8 + d2_shift, "S", "G", "D2"), (10, "S", "G", "D1")]


def test_centred_fingers_pass(tmp_path):
    report = check(mos(tmp_path, abba()))
    assert report.passed, report.text()
    assert [(g.name, g.count) for g in report.groups] == [("D1/G/S", 2), ("D2/G/S", 2), ("D3/G/S", 2)]
    assert report.text().splitlines()[-1].startswith("PASS")


def test_one_grid_step_off_fails_with_the_hand_offset(tmp_path):
    # one of the two D2 fingers moves 0.005 um, so the D2 centroid moves 0.005 / 2
    report = check(mos(tmp_path, abba(d2_shift=0.005)))
    assert not report.passed
    [offset] = report.offsets
    assert (offset.first, offset.second) == ("D1/G/S", "D2/G/S")
    assert offset.dx == pytest.approx(0.0025, abs=1e-9) and offset.dy == 0
    assert "centroid offset 0.0025 um in x, 0.0000 um in y between D1/G/S and D2/G/S" in report.message


@pytest.mark.parametrize("d2, d3, pair, worst", [(0.02, 0.01, ("D1/G/S", "D2/G/S"), 0.01),
                                                 (0.01, 0.02, ("D1/G/S", "D3/G/S"), 0.01)])
def test_worst_pair_is_named_in_either_order(tmp_path, d2, d3, pair, worst):
    fingers = abba(d2_shift=d2)
    fingers[3] = (6 + d3, "S", "G", "D3")
    [offset] = check(mos(tmp_path, fingers)).offsets
    assert (offset.first, offset.second) == pair
    assert offset.dx == pytest.approx(worst, abs=1e-9)


def test_one_group_has_nothing_to_compare(tmp_path):
    report = check(mos(tmp_path, [(0, "S", "G", "D1"), (2, "S", "G", "D1")]))
    assert not report.passed and "nothing to compare" in report.message


def test_dummy_is_left_out_and_unlabelled_terminal_fails(tmp_path):
    report = check(mos(tmp_path, [(-2, "S", "S", "S"), *abba()]))
    assert report.passed and len(report.dummies) == 1
    report = check(mos(tmp_path, [(-2, "S", "G", "X"), *abba()]))
    assert not report.passed and len(report.unassigned) == 1
    assert "reaches no labelled port" in report.text()


def test_unreadable_or_empty_layouts_fail(tmp_path):
    good = mos(tmp_path, abba())
    (tmp_path / "noise.gds").write_bytes(random.Random(1).randbytes(4000))
    (tmp_path / "cut.gds").write_bytes(good.read_bytes()[:300])
    unlabelled = mos(tmp_path, abba(), labelled=(), name="unlabelled")
    bare = gdstk.Cell("bare")
    box(bare, METAL2, 0, 0, 5, 0.3)
    label(bare, METAL2, "S", 1, 0.15)
    expected = {tmp_path / "noise.gds": "not a GDS", tmp_path / "cut.gds": "unreadable GDS",
                unlabelled: "no labelled ports", write(tmp_path, bare, "bare"): "no device fingers"}
    for path, words in expected.items():
        report = check(path)
        assert not report.passed and words in report.message, (path.name, report.message)
        assert main(["check", "centroid", str(path)]) == 1


def run(*args):
    return subprocess.run([sys.executable, "-m", "hasmir.cli", *args], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT)})


def test_cli_exit_codes(tmp_path):
    missing = run("check", "centroid", str(tmp_path / "none.gds"))
    assert missing.returncode == 1 and "no such file" in missing.stdout and not missing.stderr

    passing = run("check", "centroid", str(mos(tmp_path, abba())))
    assert passing.returncode == 0, passing.stdout
    assert passing.stdout.splitlines()[0] == "mos D1/G/S fingers 2 centroid 5.0000 0.6000 um"

    failing = run("check", "centroid", str(mos(tmp_path, abba(d2_shift=0.005), name="off")))
    assert failing.returncode == 1
    assert failing.stdout.splitlines()[-1].startswith("FAIL: mos centroid offset 0.0025 um in x")


def test_hbt_pair_passes_with_its_dummies_left_out(tmp_path):
    prim.hbt_pair(emitters=4, pattern="ABBA", ring="nwell", dummies=1).write(tmp_path / "p")
    report = check(tmp_path / "p.gds")
    assert report.passed, report.text()
    assert [(g.kind, g.name, g.count) for g in report.groups] == [("npn", "CA/BA/EA", 2), ("npn", "CB/BB/EB", 2)]
    assert [finger.ports for finger in report.dummies] == [("SUB",) * 3] * 2


def test_hbt_pair_side_by_side_fails_by_two_pitches(tmp_path):
    # A at slots 0 and 1, B at 2 and 3: centroids 0.5 and 2.5 pitches
    prim.hbt_pair(emitters=4, pattern="AABB", ring="ptap").write(tmp_path / "q")
    [offset] = check(tmp_path / "q.gds").offsets
    assert (offset.kind, offset.first, offset.second) == ("npn", "CA/BA/EA", "CB/BB/EB")
    assert offset.dx == pytest.approx(2 * PITCH, abs=1e-9) and offset.dy == 0


@pytest.mark.parametrize("pattern, dx", [("ABBA", 0.0), ("AABB", 2 * 3.0)])
def test_mim_units(tmp_path, pattern, dx):
    """Units 3 um apart on one Metal5 bottom plate; A tops go up to TA, B tops down to TB."""
    cell = gdstk.Cell("mim")
    box(cell, METAL5, -2, -2, 11, 2)
    label(cell, METAL5, "BOT", 0, 0)
    for i, letter in enumerate(pattern):
        x = 3.0 * i
        box(cell, MIM, x - 1, -1, x + 1, 1)
        box(cell, VMIM, x - 0.5, -0.5, x + 0.5, 0.5)
        bottom, top = (-0.8, 4.5) if letter == "A" else (-4.5, 0.8)
        box(cell, TOPMETAL1, x - 0.8, bottom, x + 0.8, top)
    for name, y in (("TA", 4), ("TB", -5)):
        box(cell, TOPMETAL1, -2, y, 11, y + 1)
        label(cell, TOPMETAL1, name, 0, y + 0.5)
    report = check(write(tmp_path, cell))
    assert [(g.kind, g.name, g.count) for g in report.groups] == [("mim", "TA/BOT", 2), ("mim", "TB/BOT", 2)]
    assert report.passed == (dx == 0)
    assert [offset.dx for offset in report.offsets] == ([pytest.approx(dx)] if dx else [])


POLYRES, EXTBLOCK, SALBLOCK, PSD, NSD, VIA2, METAL3 = (128, 0), (111, 0), (28, 0), (14, 0), (7, 0), (29, 0), (30, 0)
BAR = 10.0


def rppd(tmp_path, bars, labelled=("R0A", "R0B", "R1A", "R1B", "R2A", "R2B", "SUB"), name="res", nsd=False):
    """bars: (x, bottom net, top net) of 0.5 by 10 um bodies; a net of None leaves that head off.

    Each net runs on Metal1 to a Metal2 bus of its own below or above the bars, and a net on both sides is joined
    by Metal3 on the left.
    """
    cell = gdstk.Cell(name)
    buses = {}
    for _, bottom, top in bars:
        for side, net in (("bottom", bottom), ("top", top)):
            if net is not None and (side, net) not in buses:
                count = sum(1 for key in buses if key[0] == side)
                buses[(side, net)] = -2.0 - count if side == "bottom" else BAR + 1.7 + count
    both = [net for side, net in buses if side == "bottom" and ("top", net) in buses]
    left = min(bar[0] for bar in bars) - 1.0 - 0.6 * len(both)
    right = max(bar[0] for bar in bars) + 1.5

    for x, bottom, top in bars:
        box(cell, POLYRES, x, 0, x + 0.5, BAR)
        box(cell, GATPOLY, x, -0.43 if bottom else 0, x + 0.5, BAR + 0.43 if top else BAR)
        box(cell, EXTBLOCK, x - 0.2, 0, x + 0.7, BAR)
        box(cell, SALBLOCK, x - 0.2, 0, x + 0.7, BAR)
        box(cell, PSD, x - 0.18, -0.61, x + 0.68, BAR + 0.61)
        if nsd:
            box(cell, NSD, x - 0.2, 0, x + 0.7, BAR)
        for side, net in (("bottom", bottom), ("top", top)):
            if net is None:
                continue
            y = buses[(side, net)]
            head = -0.36 if side == "bottom" else BAR + 0.2
            box(cell, CONT, x + 0.17, head, x + 0.33, head + 0.16)
            box(cell, METAL1, x + 0.15, min(y, head - 0.05), x + 0.35, max(y + 0.3, head + 0.21))
            box(cell, VIA1, x + 0.155, y + 0.055, x + 0.345, y + 0.245)
    for (side, net), y in buses.items():
        box(cell, METAL2, left, y, right, y + 0.3)
        if net in labelled and (side == "bottom" or net not in both):
            label(cell, METAL2, net, right - 0.5, y + 0.15)
    for index, net in enumerate(both):
        x = left + 0.6 * index
        box(cell, METAL3, x, buses[("bottom", net)], x + 0.3, buses[("top", net)] + 0.3)
        for y in (buses[("bottom", net)], buses[("top", net)]):
            box(cell, VIA2, x + 0.055, y + 0.055, x + 0.245, y + 0.245)
    return write(tmp_path, cell, name)


def chains(pattern, pitch=1.0, shifts=None):
    """One series chain for each letter, A from R0A to R0B and so on, the bars at one pitch."""
    bars = []
    for letter in dict.fromkeys(pattern):
        index = "ABC".index(letter)
        places = [i for i, found in enumerate(pattern) if found == letter]
        nodes = [f"R{index}A"] + [f"r{index}_{j}" for j in range(1, len(places))] + [f"R{index}B"]
        for j, place in enumerate(places):
            bottom, top = (nodes[j], nodes[j + 1]) if j % 2 == 0 else (nodes[j + 1], nodes[j])
            bars.append((place * pitch + (shifts or {}).get(place, 0.0), bottom, top))
    return bars


def test_interdigitated_resistor_chains_pass(tmp_path):
    report = check(rppd(tmp_path, [(-1.0, "SUB", "SUB"), *chains("ABBAABBA"), (8.0, "SUB", "SUB")]))
    assert report.passed, report.text()
    assert [(g.kind, g.name, g.count) for g in report.groups] == [("res", "R0A/R0B", 4), ("res", "R1A/R1B", 4)]
    assert report.text().splitlines()[0] == "res R0A/R0B fingers 4 centroid 3.7500 5.0000 um"
    assert [finger.ports for finger in report.dummies] == [("SUB", "SUB")] * 2
    assert report.message == "group centroids agree (res)"


def test_side_by_side_chains_fail_by_two_pitches(tmp_path):
    # A on bars 0 and 1, B on 2 and 3: centroids 0.5 and 2.5 pitches of 1 um
    report = check(rppd(tmp_path, chains("AABB")))
    [offset] = report.offsets
    assert (offset.kind, offset.first, offset.second) == ("res", "R0A/R0B", "R1A/R1B")
    assert offset.dx == pytest.approx(2.0, abs=1e-9) and offset.dy == 0
    assert "res centroid offset 2.0000 um in x" in report.message


def test_one_grid_step_off_fails(tmp_path):
    report = check(rppd(tmp_path, chains("ABBA", shifts={3: 0.005})))
    assert not report.passed
    [offset] = report.offsets
    assert offset.dx == pytest.approx(0.0025, abs=1e-9)


@pytest.mark.parametrize("shifts, pair, worst", [({4: 0.02, 3: 0.01}, ("R0A/R0B", "R1A/R1B"), 0.01),
                                                 ({4: 0.01, 3: 0.02}, ("R0A/R0B", "R2A/R2B"), 0.01)])
def test_worst_resistor_pair_is_named_in_either_order(tmp_path, shifts, pair, worst):
    # C in the middle, B next, A outside; each shift moves one of two bars
    [offset] = check(rppd(tmp_path, chains("ABCCBA", shifts=shifts))).offsets
    assert (offset.first, offset.second) == pair
    assert offset.dx == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("bars, words", [
    ([(0, "R0A", "x"), (1, "R1A", "R1B"), (2, "R1A", "R1B"), (3, "R0A", "R0B")], "reaches 1 labelled port"),
    ([(0, "y", "x"), (1, "R1A", "R1B"), (2, "R1A", "R1B"), (3, "R0A", "R0B")], "reaches 0 labelled port"),
    ([(0, "R0A", "x"), (1, "R1A", "R1B"), (2, "R1A", "R1B"), (3, "R0B", "x"), (4, "R2A", "x")],
     "reaches 3 labelled port"),
    ([(0, "R0A", None), (1, "R1A", "R1B"), (2, "R1A", "R1B"), (3, "R0A", "R0B")], "1 contact heads, not 2"),
])
def test_open_branched_or_headless_segment_cannot_be_assigned(tmp_path, bars, words):
    report = check(rppd(tmp_path, bars))
    assert not report.passed and len(report.unassigned) >= 1
    assert words in report.text()
    assert "cannot be assigned" in report.message


def test_body_under_nsd_is_no_rppd(tmp_path):
    report = check(rppd(tmp_path, chains("ABBA"), nsd=True))
    assert not report.passed and "no device fingers" in report.message
