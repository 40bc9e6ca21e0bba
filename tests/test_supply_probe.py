import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "supply"))

import probe  # noqa: E402

CELL = """* cells
.subckt frcnn_cell VDD VSS VPD VBL X SP
XMPP1 sp_p1 sp_up VDD VDD sg13_hv_pmos w=48u l=1u ng=1
XRL3 VBL dl1 VSS rppd w=0.5e-6 l=29.377e-6 b=0
XMA11S1 wa11_cn SG_A11 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
.ends frcnn_cell
"""
PARTS = {"MPP1": "PMOS mirror inputs", "RL3": "lower clamp", "MA11S1": "sign switches"}


# probed netlist

def test_each_rail_connection_gets_a_source_of_its_own():
    text, probes, mos = probe.probed_cell(CELL, PARTS)
    lines = text.splitlines()
    assert "vpvdd_xmpp1 VDD vdd_xmpp1 0" in lines
    assert "XMPP1 sp_p1 sp_up vdd_xmpp1 vdd_xmpp1 sg13_hv_pmos w=48u l=1u ng=1" in lines
    assert "XRL3 vbl_xrl3 dl1 vss_xrl3 rppd w=0.5e-6 l=29.377e-6 b=0" in lines
    assert ("vpsp_xma11s1", "SP", "MA11S1") in probes and ("vpvss_xma11s1", "VSS", "MA11S1") in probes
    assert len(probes) == 5
    assert mos == [("xmpp1", "sg13_hv_pmos")]


def test_device_unknown_to_the_generator_fails():
    with pytest.raises(SystemExit, match="XRL3"):
        probe.probed_cell(CELL, {"MPP1": "PMOS mirror inputs", "MA11S1": "sign switches"})


def test_continued_device_line_fails():
    with pytest.raises(SystemExit, match="continued"):
        probe.probed_cell(CELL.replace(" b=0\n", "\n+ b=0\n"), PARTS)


def test_generator_parts_cover_every_device():
    parts = {device.name: probe.part(device) for device in probe.frcnn_cell().devices}
    assert parts["MPP1"] == "PMOS mirror inputs" and parts["MPN2"] == "PMOS mirror outputs"
    assert parts["MZT4"] == "weight tails" and parts["MB22S3"] == "sign switches" and parts["QA00N"] == "weight pairs"
    assert parts["MKN"] == "keep-alive units" and parts["MLP"] == "LOAD switch" and parts["QL7"] == "lower clamp"


# split

def split_of(current, parts):
    rows, supply = probe.rows(current, parts)
    return dict(rows), supply


def test_split_counts_mirror_inputs_twice_and_adds_up():
    parts = {"MPP1": "PMOS mirror inputs", "MPP2": "PMOS mirror outputs", "MA11S1": "sign switches",
             "MKP": "keep-alive units", "QL7": "lower clamp", "RL3": "lower clamp", "QPYDN": "predistorter PY"}
    current = {("VDD", "MPP1"): 7.0, ("VDD", "MPP2"): 7.5, ("SP", "MA11S1"): 4.0, ("SP", "MKP"): 3.0,
               ("VPD", "QL7"): 10.0, ("VBL", "RL3"): 20.0, ("VPD", "QPYDN"): 5.0, ("VSS", "MKP"): -3.0}
    rows, supply = split_of(current, parts)
    assert rows["weight tails, twice through the PMOS mirrors"] == 8.0
    assert rows["keep-alive units, twice through the PMOS mirrors"] == 6.0
    assert rows["PMOS mirror outputs less inputs"] == 0.5
    assert rows["lower clamp follower QL7"] == 10.0 and rows["lower clamp gain pair, VBL"] == 20.0
    assert supply == 49.5
    assert rows["anything else"] == pytest.approx(0.0)


def test_current_of_no_row_lands_in_anything_else():
    parts = {"RX1": "state node", "QL7": "lower clamp"}
    rows, supply = split_of({("VPD", "RX1"): 1.25, ("VPD", "QL7"): 10.0}, parts)
    assert rows["anything else"] == 1.25 and supply == 11.25


def test_tightest_margins_in_either_order():
    low, high = ("mpn1", "0.039", "0.174"), ("mzt1", "0.143", "0.654")
    assert probe.tightest([low, high], 1) == [low]
    assert probe.tightest([high, low], 1) == [low]


# log

def write_run(folder, drop=None):
    (folder / "probes.txt").write_text("vpvdd_xmpp1 VDD MPP1 PMOS mirror inputs\nvpvss_xmkp VSS MKP keep-alive units\n")
    lines = [f"i v.xcell{letter}.{source} = 1e-06" for letter in "pm" for source in ("vpvdd_xmpp1", "vpvss_xmkp")]
    (folder / "run.log").write_text("\n".join(line for line in lines if line != drop) + "\n")


def test_log_is_read_into_microamps(tmp_path):
    write_run(tmp_path)
    _, current, parts, _ = probe.read(tmp_path)
    assert current["m"][("VSS", "MKP")] == pytest.approx(1.0)
    assert parts["MPP1"] == "PMOS mirror inputs"


def test_missing_probe_current_fails(tmp_path):
    write_run(tmp_path, drop="i v.xcellm.vpvss_xmkp = 1e-06")
    with pytest.raises(SystemExit, match="missing"):
        probe.read(tmp_path)


def test_garbled_probe_current_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("i v.xcellp.vpvdd_xmpp1 = 1e-06", "i v.xcellp.vpvdd_xmpp1 = "))
    with pytest.raises(SystemExit, match="missing"):
        probe.read(tmp_path)


# probed copy

def test_copy_runs_on_one_thread(tmp_path):
    run, out = tmp_path / "run", tmp_path / "out"
    run.mkdir()
    (run / "cells.spice").write_text(CELL)
    (run / "run.sp").write_text("* supply\nVSWA11P swa11p 0 0\n.control\ntran 1n 2u uic\n.endc\n.end\n")
    probe.write(run, out)
    spiceinit = (out / ".spiceinit").read_text()
    assert spiceinit.startswith(probe.SPICEINIT.read_text())
    assert spiceinit.endswith("set num_threads=1\n")
    assert "\nset num_threads=1\n" in (out / "run.sp").read_text()
