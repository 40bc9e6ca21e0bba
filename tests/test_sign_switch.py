import importlib
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from hasmir import ParameterError, prim
from hasmir.checks.centroid import check as centroid
from hasmir.pdk import layers

generator = importlib.import_module("hasmir.prim.sign_switch")

PORTS = ["CA", "CB", "SP", "SN", "SG", "SGB", "VSS"]
NETS = {
    "CA/SG/SP": ("SP", "SG", "CA", "VSS"),
    "CB/SG/SN": ("SN", "SG", "CB", "VSS"),
    "CA/SGB/SN": ("SN", "SGB", "CA", "VSS"),
    "CB/SGB/SP": ("SP", "SGB", "CB", "VSS"),
}


@pytest.fixture(scope="module")
def switch():
    return prim.sign_switch()


def test_ports_in_order_on_their_metal_and_labelled(switch):
    assert switch.name == "sign_switch"
    assert list(switch.ports) == PORTS
    assert switch.netlist().splitlines()[0] == ".subckt sign_switch CA CB SP SN SG SGB VSS"
    labels = {(label.text, label.layer, label.texttype): label.origin for label in switch.cell.labels}
    for name, port in switch.ports.items():
        assert port.layer == (layers.METAL2 if name in ("CA", "CB", "SP", "SN") else layers.METAL1)
        x, y = labels[(name, *layers.label(port.layer))]
        x0, y0, x1, y1 = port.rect
        assert x0 <= x <= x1 and y0 <= y <= y1


def test_four_switches_of_two_equal_fingers(switch):
    groups = {}
    for device in switch.devices:
        groups.setdefault(device.group, []).append(device)
    assert sorted(groups) == sorted(NETS)
    assert all(len(fingers) == 2 for fingers in groups.values())
    assert {device.device for device in switch.devices} == {"sg13_hv_nmos"}
    assert {tuple(sorted(device.params.items())) for device in switch.devices} == {
        (("l", "0.45u"), ("ng", "1"), ("w", "2u"))}


def test_straight_on_sg_and_crossed_on_sgb(switch):
    for device in switch.devices:
        assert device.nets == NETS[device.group]
    on = {gate: {(device.nets[2], device.nets[0]) for device in switch.devices if device.nets[1] == gate}
          for gate in ("SG", "SGB")}
    assert on == {"SG": {("CA", "SP"), ("CB", "SN")}, "SGB": {("CA", "SN"), ("CB", "SP")}}


def test_fingers_share_diffusion_and_sit_point_symmetric():
    assert generator.strip_nets(generator.ORDER) == ["SP", "CA", "SN", "CB", "SP", "CB", "SN", "CA", "SP"]
    assert generator.ORDER == generator.ORDER[::-1]
    with pytest.raises(RuntimeError, match="can't share diffusion"):
        generator.strip_nets("AB")


def test_metal2_buses_fit_over_the_channel(switch):
    buses = sorted(switch.ports[name].rect for name in ("CA", "CB", "SP", "SN"))
    bottom, top = 0.0, 2.0
    assert buses[0][1] >= bottom and buses[-1][3] <= top
    assert min(upper[1] - lower[3] for lower, upper in zip(buses, buses[1:])) == pytest.approx(0.21)


def test_centroid_check_passes_on_the_written_gds(switch, tmp_path):
    switch.write(tmp_path / switch.name)
    report = centroid(tmp_path / f"{switch.name}.gds")
    assert report.passed, report.text()
    assert {group.name: group.count for group in report.groups} == {name: 2 for name in NETS}
    assert not report.dummies and not report.unassigned


def test_centroid_check_gives_the_hand_offset_of_a_repeated_order(monkeypatch, tmp_path):
    # In ACBDACBD the A fingers sit on slots 0 and 4 and the D fingers on 3 and 7: three finger pitches apart.
    monkeypatch.setattr(generator, "ORDER", "ACBDACBD")
    switch = prim.sign_switch(name="sign_switch_repeated")
    switch.write(tmp_path / switch.name)
    report = centroid(tmp_path / f"{switch.name}.gds")
    assert not report.passed
    pitch = 0.45 + 2 * 0.11 + 0.16
    [offset] = report.offsets
    assert (offset.first, offset.second) == ("CA/SG/SP", "CB/SGB/SP")
    assert offset.dx == pytest.approx(3 * pitch) and offset.dy == 0


def test_sizes_go_into_the_name_and_every_finger():
    switch = prim.sign_switch(w=3.0, l=0.6)
    assert switch.name == "sign_switch_w3_l0p6"
    assert {(device.params["w"], device.params["l"]) for device in switch.devices} == {("3u", "0.6u")}
    xs = sorted(device.origin[0] for device in switch.devices)
    assert [b - a for a, b in zip(xs, xs[1:])] == pytest.approx([0.6 + 2 * 0.11 + 0.16] * 7)


def test_every_switch_centres_on_the_row_middle(switch):
    xs = sorted(device.origin[0] for device in switch.devices)
    assert len(set(xs)) == 8
    for name in NETS:
        pair = [device.origin[0] for device in switch.devices if device.group == name]
        assert sum(pair) / 2 == pytest.approx((xs[0] + xs[-1]) / 2)


@pytest.mark.parametrize("arguments, words", [
    ({"w": 1.995}, "w must be 2.0 um to 10.0 um"),
    ({"w": 10.005}, "w must be 2.0 um to 10.0 um"),
    ({"w": 2.002}, "on the 0.005 um grid"),
    ({"w": float("nan")}, "w must be"),
    ({"l": 0.445}, "l must be 0.45 um to 10.0 um"),
    ({"l": 10.005}, "l must be 0.45 um to 10.0 um"),
    ({"l": "0.45"}, "l must be a number"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
])
def test_bad_parameters_raise_before_drawing(arguments, words):
    with pytest.raises(ParameterError, match=words):
        prim.sign_switch(**arguments)


def run(args, cwd):
    env = {"PATH": os.environ["PATH"], "PYTHONPATH": str(ROOT), "HASMIR_CACHE": os.environ["HASMIR_CACHE"]}
    return subprocess.run([sys.executable, "-m", "hasmir.cli", "prim", "sign-switch", *args], cwd=cwd,
                          capture_output=True, text=True, env=env)


@pytest.mark.parametrize("args, words", [
    (["--w", "1.9"], "w must be"),
    (["--l", "0.4"], "l must be"),
    (["--w", "2.001"], "grid"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--w", "two"], "invalid float"),
])
def test_cli_stops_with_one_message_and_writes_nothing(tmp_path, args, words):
    result = run([*args, "-o", "out/x.gds"], tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert list(tmp_path.iterdir()) == []


def test_cli_writes_the_three_views(tmp_path):
    result = run(["-o", "s/switch.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert {path.name for path in (tmp_path / "s").iterdir()} == {"switch.gds", "switch.spice", "switch.lef"}
    assert ".subckt sign_switch CA CB SP SN SG SGB VSS" in (tmp_path / "s" / "switch.spice").read_text()
