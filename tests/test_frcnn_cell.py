import subprocess
import sys
from collections import Counter

import pytest

from conftest import ROOT
from hasmir import ParameterError
from hasmir.cell.frcnn import WEIGHTS, frcnn_cell, ports
from hasmir.cell.predistorter import rd_kohm

KIT_DEVICES = {"npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


@pytest.fixture(scope="module")
def cell():
    return frcnn_cell()


def test_ports_follow_the_plan(cell):
    names = cell.ports
    assert names[:14] == ["VDD", "VSS", "VPD", "VMID", "VCLH", "VCLL", "X", "XIN", "LOAD", "U", "YP", "YN", "UP", "UN"]
    for line in ("YP", "YN", "UP", "UN"):
        assert {name for name in names if name.startswith(line + "_")} == {
            f"{line}_{d}" for d in ("N", "NE", "E", "SE", "S", "SW", "W", "NW")}
    assert [name for name in names if name.startswith("BW_")] == [f"BW_{w}" for w in WEIGHTS]
    assert [name for name in names if name.startswith("SG_")] == [f"SG_{w}" for w in WEIGHTS]
    assert names[-6:] == ["VBI0", "VCN", "VCP", "VCM", "VBCL", "VBL"]
    assert len(WEIGHTS) == 19 and len(set(names)) == len(names) == len(ports())


def test_every_device_is_a_kit_device_and_every_port_is_used(cell):
    assert {device.device for device in cell.devices} <= KIT_DEVICES
    used = {net for device in cell.devices for net in device.nets}
    assert set(cell.ports) <= used


def test_each_weight_has_a_pair_its_units_and_a_sign_switch(cell):
    for name in WEIGHTS:
        own = [device for device in cell.devices if device.group == name.lower()]
        kinds = Counter(device.device for device in own)
        units = [device for device in own if device.nets[1] == f"BW_{name}"]
        assert kinds["npn13G2"] == 2
        assert len(units) == (4 if name in ("A11", "B11", "Z") else 2)
        assert all(device.params["w"] == "2u" and device.params["l"] == "20u" for device in units)
        switches = [device for device in own if device.nets[1] in (f"SG_{name}", f"w{name.lower()}_sgb")
                    and device.nets[2] in ("SP", "SN")]
        assert len(switches) == 4


def test_weights_read_the_lines_of_their_sender(cell):
    bases = {device.name: device.nets[1] for device in cell.devices if device.device == "npn13G2"}
    assert (bases["QA11P"], bases["QA11N"]) == ("YP", "YN")
    assert (bases["QA01P"], bases["QA01N"]) == ("YP_N", "YN_N")
    assert (bases["QB22P"], bases["QB22N"]) == ("UP_SE", "UN_SE")
    assert (bases["QZP"], bases["QZN"]) == ("ZP", "ZN")


def test_sign_line_high_sends_the_p_side_to_sn(cell):
    nets = {device.name: device.nets for device in cell.devices}
    assert nets["MA10S2"][:3] == ("wa10_cp", "SG_A10", "SN")
    assert nets["MA10S1"][:3] == ("wa10_cn", "SG_A10", "SP")


def test_rd_follows_the_predistorter_equation():
    # VFS = m I0 RD / 2 + 2 VT atanh(m): 0.35 = 0.6 * 2.5 uA * RD / 2 + 0.0358 gives about 419 kOhm.
    assert rd_kohm(2.5) == pytest.approx(419.0, rel=0.005)
    assert rd_kohm(10.0) == pytest.approx(rd_kohm(2.5) / 4)


def test_the_clamp_rails_are_vpd(cell):
    used = {net for device in cell.devices for net in device.nets}
    assert "VPU" not in used and "VPL" not in used


@pytest.mark.parametrize("arguments, words", [({"weights": "5x5"}, "3x3"), ({"kit": "nokit"}, "unknown kit"),
                                              ({"i0_ua": -1.0}, "positive"), ({"centre_units": 2.5}, "whole number"),
                                              ({"colour": 1}, "unknown cell size")])
def test_bad_parameters_stop_with_one_message(arguments, words):
    with pytest.raises(ParameterError, match=words):
        frcnn_cell(**arguments)


@pytest.mark.parametrize("words, args", [("3x3", ["--weights", "2x2"]), ("nokit", ["--kit", "nokit"])])
def test_cli_refuses_and_writes_nothing(tmp_path, words, args):
    result = subprocess.run([sys.executable, "-m", "hasmir.cli", "cell", "frcnn", *args, "-o", "out/frcnn_cell"],
                            cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)})
    assert result.returncode == 2 and words in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_cli_writes_the_schematic(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hasmir.cli", "cell", "frcnn", "--weights", "3x3", "-o",
                             str(tmp_path / "frcnn_cell")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "frcnn_cell.spice").read_text().splitlines()[1].startswith(".subckt frcnn_cell VDD VSS")


def test_summing_stage_keeps_each_side_alive_and_sizes_its_cascodes_apart(cell):
    devices = {device.name: device for device in cell.devices if device.group == "summing"}
    predistorter_unit = next(device for device in cell.devices if device.name == "MPYTI1")
    for side in "PN":
        assert devices[f"MK{side}"].nets[:3] == (f"S{side}", "VBI0", "VSS")
        assert devices[f"MK{side}"].params == predistorter_unit.params
    assert devices["MNM4"].nets[:3] == ("X", "VCM", "nm_2")
    assert devices["MNM4"].params["l"] != devices["MNM2"].params["l"]
    assert devices["MPN4"].params["w"] != devices["MPN2"].params["w"]
