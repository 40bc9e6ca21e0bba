import math
import random
import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT
from hasmir import prim
from hasmir.checks.centroid import CheckError
from hasmir.checks.ring import check, pairs_in_netlist
from hasmir.cli import main
from hasmir.component import Drawing
from hasmir.pdk import layers
from hasmir.prim.ring import ACTIV_WIDTH, draw_ring

STEP = 0.005
GAP = 2.0
OWN_RING = (layers.ACTIV, layers.CONT, layers.PSD, layers.NWELL)


@pytest.fixture(scope="module")
def library(pairs):
    nwell_d1 = prim.hbt_pair(emitters=4, pattern="ABBA", ring="nwell", dummies=1)
    return {**pairs, "nwell_d1": nwell_d1}


def write(tmp_path, top):
    """The top cell and every cell under it, as one GDS."""
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(top, *{cell.name: cell for cell in top.dependencies(True)}.values())
    path = tmp_path / f"{top.name}.gds"
    out.write_gds(str(path))
    return path


def netlist(tmp_path, top, pair, count):
    """The pair's subcircuit and a top subcircuit of count instances of it."""
    lines = [pair.netlist(), f".subckt {top}"]
    for i in range(1, count + 1):
        lines.append(f"X{i} " + " ".join(f"{port}{i}" for port in pair.ports) + f" {pair.name}")
    lines.append(f".ends {top}")
    path = tmp_path / f"{top}_{count}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def own_netlist(tmp_path, pair):
    path = tmp_path / f"{pair.name}.spice"
    path.write_text(pair.netlist())
    return path


def copy(component, name=None):
    return component.cell.copy(name or component.name, deep_copy=True)


def row(*cells, name="two_pairs"):
    """Pairs side by side, GAP apart."""
    top = gdstk.Cell(name)
    x = 0.0
    for cell in cells:
        (x0, _), (x1, _) = cell.bounding_box()
        top.add(gdstk.Reference(cell, (x - x0, 0.0)))
        x += x1 - x0 + GAP
    return top


def outer_activ_x(cell):
    return min(polygon.bounding_box()[0][0] for polygon in cell.polygons
               if (polygon.layer, polygon.datatype) == layers.ACTIV)


def cut(cell, layer, x0, x1, y=0.0):
    """A slot one grid step high through every shape of the layer between x0 and x1."""
    slot = gdstk.rectangle((x0, y), (x1, y + STEP))
    for shape in [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]:
        cell.remove(shape)
        cell.add(*gdstk.boolean(shape, slot, "not", layer=layer[0], datatype=layer[1]))


def drop_ring_port(cell):
    cell.remove(*[label for label in cell.labels if label.text == "RING"])


def drop_own_rings(cell):
    drop_ring_port(cell)
    cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in OWN_RING])


def run(*args):
    return subprocess.run([sys.executable, "-m", "hasmir.cli", *args], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT)})


# library pairs

@pytest.mark.parametrize("kind, found_by, devices", [("ptap", "ptap ring by substrate tie", 4),
                                                     ("nwell", "nwell ring by RING port", 4),
                                                     ("nwell_d1", "nwell ring by RING port", 6)])
def test_library_pairs_pass_with_their_own_netlists(tmp_path, library, kind, found_by, devices):
    stem = library[kind].write(tmp_path / kind)
    report = check(stem.with_suffix(".gds"), stem.with_suffix(".spice"))
    assert report.passed, report.text()
    [line, count, verdict] = report.lines()
    assert found_by in line and "closed yes" in line
    assert line.endswith(f"devices inside {devices} of {devices}, others inside 0")
    assert count == "pairs: 1 in netlist, 1 in layout"
    assert verdict == "PASS: every pair alone inside its own closed ring (1 pair)"


def test_mirror_passes_with_no_pair(tmp_path):
    stem = prim.mirror().write(tmp_path / "mirror")
    report = check(stem.with_suffix(".gds"), stem.with_suffix(".spice"))
    assert report.passed
    assert report.lines() == ["no pair: 0 in netlist, 0 in layout", "PASS: no pair in netlist or layout"]


# closure, one grid step either side

@pytest.mark.parametrize("left, closed", [(STEP, True), (0.0, False)])
def test_nwell_ring_one_grid_step_open_fails_and_one_step_short_passes(tmp_path, library, left, closed):
    cell = copy(library["nwell"])
    x0 = outer_activ_x(cell)
    for layer in (layers.ACTIV, layers.METAL1):
        cut(cell, layer, x0 - 0.1, x0 + ACTIV_WIDTH - left)
    report = check(write(tmp_path, cell), own_netlist(tmp_path, library["nwell"]))
    assert report.passed == closed, report.text()
    assert (f"closed {'yes' if closed else 'no'}, NWell closed yes") in report.text()
    if not closed:
        assert report.message.endswith(": ring open")


# A ptap pair's ring is found by geometry, and a ring whose pSD is open is no candidate.
@pytest.mark.parametrize("kind, layer, words", [("nwell", layers.NWELL, "NWell of the ring open"),
                                                ("ptap", layers.PSD, "no closed substrate-tie ring holds all 4 devices")])
def test_well_or_implant_cut_by_one_grid_step_fails(tmp_path, library, kind, layer, words):
    cell = copy(library[kind])
    x0 = outer_activ_x(cell)
    cut(cell, layer, x0 - 1.0, x0 + ACTIV_WIDTH + 0.35)
    report = check(write(tmp_path, cell), own_netlist(tmp_path, library[kind]))
    assert not report.passed and report.message.endswith(words), report.text()


def test_ptap_pair_finds_its_substrate_tie_by_geometry(tmp_path, library):
    cell = copy(library["ptap"])
    gds = write(tmp_path, cell)
    spice = own_netlist(tmp_path, library["ptap"])
    report = check(gds, spice)
    assert report.passed, report.text()
    assert "ptap ring by substrate tie, closed yes, pSD closed yes, devices inside 4 of 4" in report.text()

    x0 = outer_activ_x(cell)
    cut(cell, layers.PSD, x0 - 1.0, x0 + ACTIV_WIDTH + 0.35)
    report = check(write(tmp_path, cell), spice)
    assert not report.passed
    assert report.message.endswith("no closed substrate-tie ring holds all 4 devices")


# two pairs

@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_two_placed_pairs_pass(tmp_path, library, kind):
    top = row(library[kind].cell, library[kind].cell)
    report = check(write(tmp_path, top), netlist(tmp_path, top.name, library[kind], 2))
    assert report.passed, report.text()
    assert report.lines()[-2:] == ["pairs: 2 in netlist, 2 in layout",
                                   "PASS: every pair alone inside its own closed ring (2 pairs)"]


def test_joined_ring_nets_take_the_ring_nearest_each_label(tmp_path, library):
    pair = library["nwell"]
    top = row(pair.cell, pair.cell)
    x0, y0, x1, _ = pair.ports["RING"].rect
    xs = [reference.origin[0] + (x0 + x1) / 2 for reference in top.references]

    # One Metal1 strap below the row joins both RING sides, so one net holds both rings.
    metal = {"layer": layers.METAL1[0], "datatype": layers.METAL1[1]}
    top.add(gdstk.rectangle((xs[0], y0 - 1.5), (xs[1] + 0.5, y0 - 1.0), **metal))
    for x in xs:
        top.add(gdstk.rectangle((x, y0 - 1.5), (x + 0.5, y0 + 0.2), **metal))
    report = check(write(tmp_path, top), netlist(tmp_path, top.name, pair, 2))
    assert report.passed, report.text()


def test_two_pairs_sharing_one_ring_fail(tmp_path, library):
    pair = library["ptap"]
    bare = copy(pair, pair.name + "_bare")
    drop_own_rings(bare)
    drawing = Drawing("shared")
    drawing.cell.add(*row(bare, bare).references)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    draw_ring(drawing, "ptap", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    report = check(write(tmp_path, drawing.cell), netlist(tmp_path, "shared", pair, 2))
    assert not report.passed
    for line in report.lines()[:2]:
        assert line.endswith("ptap ring by substrate tie, closed yes, pSD closed yes, devices inside 4 of 4, others inside 4")
    assert report.message.count("4 devices of other pairs inside the ring") == 2


def test_own_ring_is_the_smallest_around_the_pair(tmp_path, library):
    own = copy(library["ptap"], "hbt_pair_own")
    drawing = Drawing("ringed_twice")
    drawing.cell.add(*row(own, own).references)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    draw_ring(drawing, "ptap", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    report = check(write(tmp_path, drawing.cell), netlist(tmp_path, "ringed_twice", library["ptap"], 2))
    assert report.passed, report.text()


def test_ring_of_the_neighbouring_pair_fails(tmp_path, library):
    pair = library["nwell"]
    first, second = copy(pair, pair.name + "_1"), copy(pair, pair.name + "_2")
    top = row(first, second)
    offset = top.references[1].origin[0] - top.references[0].origin[0]
    [label] = [label for label in first.labels if label.text == "RING"]
    label.origin = (label.origin[0] + offset, label.origin[1])
    report = check(write(tmp_path, top), netlist(tmp_path, top.name, pair, 2))
    assert not report.passed
    first_line, second_line = report.lines()[:2]
    assert first_line.endswith("devices inside 0 of 4, others inside 4")
    assert second_line.endswith("devices inside 4 of 4, others inside 0")
    assert "4 of 4 devices outside the ring; " in report.message
    assert "4 devices of other pairs inside the ring" in report.message


def test_ring_label_off_any_diffusion_fails(tmp_path, library):
    cell = copy(library["nwell"])
    [label] = [label for label in cell.labels if label.text == "RING"]
    label.origin = (label.origin[0], label.origin[1] - 5.0)
    report = check(write(tmp_path, cell), own_netlist(tmp_path, library["nwell"]))
    assert not report.passed and report.message.endswith("RING label reaches no diffusion")


def test_placements_at_depth_with_their_transformation(tmp_path, library):
    pair = library["nwell"]
    block = gdstk.Cell("block")
    width = pair.bbox[2] - pair.bbox[0]
    block.add(gdstk.Reference(pair.cell, (0.0, 0.0)))
    block.add(gdstk.Reference(pair.cell, (width + 20.0, 0.0), rotation=math.pi / 2, x_reflection=True))
    top = gdstk.Cell("top_block")
    top.add(gdstk.Reference(block, (100.0, -50.0)))
    spice = tmp_path / "top_block.spice"
    spice.write_text(pair.netlist() + "\n".join([
        ".subckt block",
        *(f"X{i} " + " ".join(f"{port}{i}" for port in pair.ports) + f" {pair.name}" for i in (1, 2)),
        ".ends block",
        ".subckt top_block",
        "Xblock block",
        ".ends top_block"]) + "\n")
    report = check(write(tmp_path, top), spice)
    assert report.passed, report.text()
    assert any(line.startswith(f"{pair.name} at 100.0000 -50.0000 um") for line in report.lines())


# counts

@pytest.mark.parametrize("in_netlist, in_layout", [(2, 1), (1, 2)])
def test_pair_counts_differ_in_either_order(tmp_path, library, in_netlist, in_layout):
    pair = library["nwell"]
    top = row(*[pair.cell] * in_layout, name="pairs")
    report = check(write(tmp_path, top), netlist(tmp_path, "pairs", pair, in_netlist))
    assert not report.passed
    assert f"pairs: {in_netlist} in netlist, {in_layout} in layout" in report.lines()
    assert report.message == f"pair count differs: {in_netlist} in netlist, {in_layout} in layout"


def test_netlist_pairs_counted_through_defined_subcircuits(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text("* two blocks of two pairs and one loose pair\n"
                    ".subckt top a b\nXb1 a b half\nXb2 a\n+ b half\nXp a b HBT_PAIR_E2_AB_PTAP\nXq a b npn13G2\n.ends\n"
                    ".subckt half a b\nX1 a b hbt_pair_e4_abba_nwell\nX2 a b hbt_pair_e4_abba_nwell m = 1\n.ends half\n")
    assert pairs_in_netlist(path, "top") == 5
    assert pairs_in_netlist(path, "half") == 2
    path.write_text(".subckt top a\nX1 a half\n.ends\n.subckt half a\nX1 a top\n.ends\n")
    with pytest.raises(CheckError, match="subcircuit top instantiates itself"):
        pairs_in_netlist(path, "top")


# unreadable inputs

def garbled_inputs(tmp_path, pair):
    stem = pair.write(tmp_path / "good")
    gds, spice = stem.with_suffix(".gds"), stem.with_suffix(".spice")
    (tmp_path / "noise.gds").write_bytes(random.Random(1).randbytes(4000))
    (tmp_path / "cut.gds").write_bytes(gds.read_bytes()[:300])
    (tmp_path / "noise.spice").write_bytes(random.Random(2).randbytes(4000))
    text = spice.read_text()
    (tmp_path / "cut.spice").write_text(text[:text.index(".ends")])
    (tmp_path / "line.spice").write_text(text.replace("XQB1", "#QB1"))
    (tmp_path / "other.spice").write_text(text.replace(pair.name, "something_else"))
    (tmp_path / "empty.spice").write_text("* nothing here\n")
    return {
        (tmp_path / "none.gds", spice): "none.gds: no such file",
        (tmp_path / "noise.gds", spice): "not a GDS",
        (tmp_path / "cut.gds", spice): "unreadable GDS",
        (gds, tmp_path / "none.spice"): "none.spice: no such file",
        (gds, tmp_path / "noise.spice"): "not a text netlist",
        (gds, tmp_path / "cut.spice"): "has no .ends",
        (gds, tmp_path / "line.spice"): "is not a SPICE card",
        (gds, tmp_path / "other.spice"): f"no .subckt {pair.name}",
        (gds, tmp_path / "empty.spice"): "no .subckt",
    }


def test_missing_or_garbled_inputs_fail(tmp_path, library):
    for (gds, spice), words in garbled_inputs(tmp_path, library["nwell"]).items():
        report = check(gds, spice)
        assert not report.passed and words in report.message, (gds.name, spice.name, report.message)
        assert report.lines()[-1].startswith("FAIL: ")
        assert main(["check", "ring", str(gds), str(spice)]) == 1


def test_pair_cell_without_emitters_fails(tmp_path):
    cell = gdstk.Cell("hbt_pair_empty")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=layers.METAL1[0]))
    spice = tmp_path / "empty.spice"
    spice.write_text(".subckt hbt_pair_empty\n.ends\n")
    report = check(write(tmp_path, cell), spice)
    assert not report.passed and report.message.endswith("no npn13G2 emitter in the pair")


def test_cli_exit_codes(tmp_path, library):
    stem = library["ptap"].write(tmp_path / "p")
    passing = run("check", "ring", str(stem.with_suffix(".gds")), str(stem.with_suffix(".spice")))
    assert passing.returncode == 0 and passing.stdout.splitlines()[-1].startswith("PASS: "), passing.stdout

    missing = run("check", "ring", str(tmp_path / "none.gds"), str(stem.with_suffix(".spice")))
    assert missing.returncode == 1 and not missing.stderr
    assert missing.stdout.strip().endswith("none.gds: no such file")

    top = row(library["ptap"].cell, library["ptap"].cell)
    counted = run("check", "ring", str(write(tmp_path, top)), str(netlist(tmp_path, top.name, library["ptap"], 1)))
    assert counted.returncode == 1 and not counted.stderr
    assert counted.stdout.splitlines()[-1] == "FAIL: pair count differs: 1 in netlist, 2 in layout"
