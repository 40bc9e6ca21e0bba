import importlib
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from hasmir import ParameterError, prim
from hasmir.checks.centroid import check
from hasmir.pdk import kit_root, layers
from hasmir.prim.resistor import GAP, LENGTH, WIDTH, order

PORTS = ["R0A", "R0B", "R1A", "R1B", "SUB"]

# rppd in the kit's tt model: 260 Ohm/sq over w + 12 nm, and 35 Ohm um / w for each contact head
SHEET = 260.0
WIDTH_GROWTH = 0.012
HEAD = 35.0


def centre(slots, index):
    places = [i for i, slot in enumerate(slots) if slot == index]
    return sum(places) / len(places)


@pytest.fixture(scope="module")
def pair():
    return prim.resistor()


@pytest.mark.parametrize("counts", [(4, 4), (2, 6), (1, 2), (2, 2, 4), (10, 18), (3, 2, 2)])
def test_every_resistor_is_centred_on_the_middle(counts):
    slots = order(counts)
    assert [slots.count(index) for index in range(len(counts))] == list(counts)
    middle = (len(slots) - 1) / 2
    assert all(centre(slots, index) == middle for index in range(len(counts)))


def test_one_to_one_of_eight_is_abbaabba():
    assert "".join("AB"[slot] for slot in order((4, 4))) == "ABBAABBA"


def test_ports_and_subcircuit(pair):
    assert pair.name == "resistor_rppd_1_1_s8_d1"
    assert list(pair.ports) == PORTS
    assert pair.netlist().splitlines()[0] == f".subckt {pair.name} {' '.join(PORTS)}"
    assert pair.ports["SUB"].layer == layers.METAL1
    assert all(pair.ports[name].layer == layers.METAL2 for name in PORTS[:-1])
    labels = {label.text: label.origin for label in pair.cell.labels}
    for name, port in pair.ports.items():
        x0, y0, x1, y1 = port.rect
        assert x0 <= labels[name][0] <= x1 and y0 <= labels[name][1] <= y1


def test_each_resistor_is_a_series_chain_of_equal_segments(pair):
    devices = sorted(pair.devices, key=lambda device: device.origin[0])
    assert {device.device for device in devices} == {"rppd"}
    assert {tuple(sorted(device.params.items())) for device in devices} == {(("b", "0"), ("l", "45.6u"), ("w", "0.5u"))}
    assert [device.group for device in devices] == ["dummy", "R0", "R1", "R1", "R0", "R0", "R1", "R1", "R0", "dummy"]
    assert devices[0].nets == devices[-1].nets == ("SUB", "SUB", "SUB")
    for index in range(2):
        chain = [device for device in pair.devices if device.group == f"R{index}"]
        assert chain[0].nets[0] == f"R{index}A" and chain[-1].nets[1] == f"R{index}B"
        assert all(first.nets[1] == second.nets[0] for first, second in zip(chain, chain[1:]))
        assert all(device.nets[2] == "SUB" for device in chain)


def test_segments_are_one_straight_kit_cell_at_one_pitch(pair):
    references = sorted(pair.cell.references, key=lambda reference: reference.origin[0])
    assert len({reference.cell.name for reference in references}) == 1
    assert [reference.origin[0] for reference in references] == pytest.approx([i * (WIDTH + GAP) for i in range(10)])


def test_centroid_check_passes_with_dummies_left_out(pair, tmp_path):
    pair.write(tmp_path / pair.name)
    report = check(tmp_path / f"{pair.name}.gds")
    assert report.passed, report.text()
    assert [(group.kind, group.name, group.count) for group in report.groups] == [("res", "R0A/R0B", 4),
                                                                                  ("res", "R1A/R1B", 4)]
    assert [finger.ports for finger in report.dummies] == [("SUB", "SUB")] * 2


def test_side_by_side_segments_fail_by_two_pitches(tmp_path, monkeypatch):
    # R0 on slots 1 and 2, R1 on 3 and 4: the centroids are two segment pitches apart.
    module = importlib.import_module("hasmir.prim.resistor")
    monkeypatch.setattr(module, "order", lambda counts: [0, 0, 1, 1])
    module.resistor(segments=4).write(tmp_path / "aabb")
    report = check(tmp_path / "aabb.gds")
    [offset] = report.offsets
    assert (offset.kind, offset.first, offset.second) == ("res", "R0A/R0B", "R1A/R1B")
    assert offset.dx == pytest.approx(2 * (WIDTH + GAP), abs=1e-9) and offset.dy == 0


def test_odd_count_sits_in_the_middle_and_passes(tmp_path):
    resistor = prim.resistor(ratio="1:2", segments=3, dummies=0, w=1.0, l=10.0)
    assert resistor.name == "resistor_rppd_1_2_s3_w1_l10"
    assert [device.group for device in sorted(resistor.devices, key=lambda d: d.origin[0])] == ["R1", "R0", "R1"]
    resistor.write(tmp_path / resistor.name)
    report = check(tmp_path / f"{resistor.name}.gds")
    assert report.passed, report.text()
    assert not report.dummies


def ngspice(folder, text):
    kit = kit_root()
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "run.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.parent)))


def test_resistance_at_tt_is_the_hand_value(pair, tmp_path):
    segment = SHEET * LENGTH / (WIDTH + WIDTH_GROWTH) + 2 * HEAD / WIDTH
    deck = f"""* both resistors at 1 V
.lib cornerRES.lib res_typ
{pair.netlist()}
V0 a0 0 1
V1 a1 0 1
X1 a0 0 a1 0 0 {pair.name}
.control
op
let r0 = -1 / i(v0)
let r1 = -1 / i(v1)
echo "r0 = $&r0"
echo "r1 = $&r1"
.endc
.end
"""
    result = ngspice(tmp_path, deck)
    assert result.returncode == 0, result.stdout[-2000:]
    values = [float(value) for value in re.findall(r"^r[01] = (\S+)$", result.stdout, re.M)]
    assert values == pytest.approx([4 * segment] * 2, rel=1e-4)
    assert 4 * segment == pytest.approx(93185, abs=1)


@pytest.mark.parametrize("arguments, words", [
    ({"dev": "rhigh"}, "unknown device 'rhigh'"),
    ({"ratio": "1:2"}, "whole multiple of 3"),
    ({"ratio": "1:1", "segments": 6}, "can't be placed in common centroid"),
    ({"ratio": "1:1:1", "segments": 3}, "can't be placed in common centroid"),
    ({"ratio": "1:x"}, "whole numbers"),
    ({"ratio": "4"}, "two or more resistors"),
    ({"ratio": "1:0"}, "two or more resistors"),
    ({"segments": 8.0}, "segments must be"),
    ({"dummies": -1}, "dummies"),
    ({"w": 0.495}, "w must be"),
    ({"l": 10.002}, "l must be"),
    ({"kit": "nokit"}, "unknown kit"),
])
def test_bad_parameters_raise_before_drawing(arguments, words):
    with pytest.raises(ParameterError, match=words):
        prim.resistor(**arguments)


def run(args, cwd):
    return subprocess.run([sys.executable, "-m", "hasmir.cli", *args], cwd=cwd, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT),
                               "HASMIR_CACHE": os.environ["HASMIR_CACHE"]})


@pytest.mark.parametrize("args, words", [
    (["--dev", "rhigh"], "unknown device 'rhigh'"),
    (["--ratio", "1:1", "--segments", "6"], "can't be placed in common centroid"),
    (["--ratio", "1:2", "--segments", "8"], "whole multiple of 3"),
    (["--segments", "eight"], "invalid int"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
])
def test_cli_bad_parameters_stop_with_one_message_and_write_nothing(tmp_path, args, words):
    result = run(["prim", "resistor", *args, "-o", "out/x.gds"], tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert list(tmp_path.iterdir()) == []


def test_cli_defaults_build_the_library_cell(tmp_path, pair):
    result = run(["prim", "resistor", "--dev", "rppd", "--ratio", "1:1", "--segments", "8"], tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "spice", "lef"):
        assert (tmp_path / "build" / f"{pair.name}.{suffix}").is_file()
    assert (tmp_path / "build" / f"{pair.name}.spice").read_text().endswith(pair.netlist())
