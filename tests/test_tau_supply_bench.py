import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_control

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tau_supply_decks as decks  # noqa: E402
from hasmir.cell.frcnn import WEIGHTS, ports  # noqa: E402


def run(deck, tmp_path):
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def control(text):
    return text[text.index(".control"):]


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


# decks

def test_decks_are_up_to_date():
    assert decks.main(["--check"]) == 0


def test_stale_deck_is_reported(tmp_path, monkeypatch, capsys):
    for name in decks.DECKS:
        (tmp_path / name).write_text((decks.HERE / name).read_text())
    (tmp_path / "supply.sp").write_text("* old\n")
    monkeypatch.setattr(decks, "HERE", tmp_path)
    assert decks.main(["--check"]) == 1
    assert "supply.sp" in capsys.readouterr().err


def test_missing_deck_is_reported(tmp_path, monkeypatch):
    (tmp_path / "supply.sp").write_text((decks.HERE / "supply.sp").read_text())
    monkeypatch.setattr(decks, "HERE", tmp_path)
    assert decks.main(["--check"]) == 1


def test_tau_deck_programs_z_alone_and_holds_x_at_vmid():
    text = decks.tau_deck()
    for name in WEIGHTS:
        if name != "Z":
            assert f"VW{name} bw_{name.lower()} 0 0" in text
    assert "VWZ " not in text
    assert f"{0.5 / 0.6 / 4 * 0.35:.6g}" in line_of(text, "BVwz ")
    words = line_of(text, "XCELL ").split()[1:]
    nets = dict(zip(ports(), words))
    assert (nets["XIN"], nets["LOAD"], nets["X"]) == ("vmid", "load", "x")
    assert f"{decks.RELEASE:.6g} {{vdd}} {decks.RELEASE + decks.FALL:.6g} 0" in line_of(text, "VLOAD ")


@pytest.mark.parametrize("span", [8, 6, 4])
def test_supply_programming_is_the_range_towards_each_bound(span):
    for sign in (1, -1):
        weights = decks.programming(sign, span)
        assert sum(abs(value) for value in weights.values()) == span
        assert weights["A11"] > 0 and weights["Z"] * sign > 0


def test_supply_row_reads_s8_under_the_bare_names():
    cases = {case: (stem, sign, span) for case, stem, sign, span in decks.supply_cases()}
    assert cases["plus"] == ("p", 1, 8) and cases["minus"] == ("m", -1, 8)
    assert cases["minus_s4"] == ("m4", -1, 4)


def test_z_lines_of_two_cells_share_only_the_rails():
    from cell_bench import z_lines

    def nets(stem):
        models = {"npn13G2", "sg13_hv_nmos", "rppd"}
        return {word for line in z_lines(stem) for word in line.split()[1:] if "=" not in word and word not in models}

    shared = nets("p") & nets("m")
    assert shared <= {"vclh", "vmid", "vpd", "0"}
    assert {"zpp", "znp"} <= nets("p")


def test_supply_cells_have_rails_of_their_own():
    text = decks.supply_deck()
    for stem in "pm":
        nets = dict(zip(ports(), line_of(text, f"XCELL{stem} ").split()[1:]))
        assert (nets["VDD"], nets["VPD"], nets["VBL"]) == (f"vdd{stem}", f"vpd{stem}", f"cellbl{stem}")
        assert nets["VSS"] == "0" and nets["VMID"] == "vmid"
    assert "VPDp vpd vpdp 0" in text and "VBLp vblp cellblp 0" in text


# tau arithmetic on an RC of known time constant

def rc_deck(tau_ns=30.0, cx_ff=150.0, rx_kohm=233.0, rest_ua=0.75):
    text = decks.tau_deck()
    charge = line_of(text, "VXC ")
    farads = tau_ns * 1e-9 / (rx_kohm * 1e3)
    release = decks.RELEASE
    return "\n".join([
        "* RC of known time constant",
        f"VS s 0 pwl(0 1.5 {release:.6g} 1.5 {release + 1e-12:.6g} 1.675)",
        f"R1 s x {rx_kohm}k",
        f"C1 x 0 {farads:.6g}",
        "VM m 0 1.5",
        charge,
        f"R2 xc m {rx_kohm}k",
        f"C2 xc 0 {cx_ff}f",
        f"I2 0 xc {rest_ua}u",
        control(text).replace(f"tran {decks.TAU_STEP:.6g}", "tran 0.1n"),
    ])


def test_tau_of_a_known_rc(tmp_path):
    figures = run(rc_deck(), tmp_path)
    assert figures["tau_ns"] == pytest.approx(30.0, rel=0.01)
    assert figures["settled_x"] == pytest.approx(0.5, abs=1e-3)
    assert figures["start_x"] == pytest.approx(0.0, abs=1e-6)


def test_charge_run_reads_cx_and_rx(tmp_path):
    figures = run(rc_deck(cx_ff=140.0, rx_kohm=250.0), tmp_path)
    assert figures["cx_ff"] == pytest.approx(140.0, rel=0.02)
    assert figures["rx_kohm"] == pytest.approx(250.0, rel=0.02)
    assert figures["rxcx_ns"] == pytest.approx(35.0, rel=0.03)


def test_a_step_that_never_crosses_gives_no_tau(tmp_path):
    deck = rc_deck().replace("1.675)", "1.5)")
    assert "tau_ns" not in run(deck, tmp_path)


# supply arithmetic on chosen values

def supply_figures(values, tmp_path):
    lines = []
    for line in control(decks.supply_deck()).splitlines()[1:]:
        if line.startswith(("tran ", ".end")):
            continue
        if line.startswith("meas tran "):
            name = line.split()[2]
            lines.append(f"let {name} = {values.get(name, values['default'])}")
            continue
        lines.append(line)
    _, pairs = run_control(lines, tmp_path)
    return {name: float(value) for name, value in pairs}


def quiet(**changes):
    values = {"default": 0.0, "x_plus_v": 1.85, "x_minus_v": 1.15, "vdd_plus_i": -40e-6, "vpd_plus_i": 100e-6,
              "vbl_plus_i": 20e-6, "vdd_minus_i": -40e-6, "vpd_minus_i": 100e-6, "vbl_minus_i": 20e-6}
    values.update(changes)
    return values


def test_supply_adds_the_three_rails(tmp_path):
    figures = supply_figures(quiet(), tmp_path)
    assert figures["vdd_plus_ua"] == pytest.approx(40.0)
    assert figures["vpd_plus_ua"] == pytest.approx(100.0)
    assert figures["idd_plus_ua"] == pytest.approx(160.0)
    assert figures["x_minus"] == pytest.approx(-1.0)


@pytest.mark.parametrize("plus, minus", [(110e-6, 100e-6), (100e-6, 110e-6)])
def test_supply_is_the_larger_state_in_either_order(tmp_path, plus, minus):
    figures = supply_figures(quiet(vpd_plus_i=plus, vpd_minus_i=minus), tmp_path)
    assert figures["idd_ua"] == pytest.approx(170.0)


@pytest.mark.parametrize("plus, minus", [(110e-6, 100e-6), (100e-6, 110e-6)])
def test_each_range_takes_its_larger_state(tmp_path, plus, minus):
    figures = supply_figures(quiet(vpd_plus_s4_i=plus, vpd_minus_s4_i=minus), tmp_path)
    assert figures["idd_s4_ua"] == pytest.approx(110.0)
    assert figures["idd_s6_ua"] == pytest.approx(0.0)
    assert figures["idd_ua"] == pytest.approx(160.0)


def test_a_missing_current_gives_no_supply(tmp_path):
    figures = supply_figures(quiet(vpd_minus_i="nosuchvector", vbl_plus_s6_i="nosuchvector"), tmp_path)
    assert "idd_minus_ua" not in figures
    assert "idd_ua" not in figures
    assert "idd_s6_ua" not in figures and "idd_s4_ua" in figures
