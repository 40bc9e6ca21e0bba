import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_control
from hasmir import ParameterError
from hasmir.cell import state_node
from hasmir.cell.state_node import PORTS, RPPD_OHM_PER_UM

KIT_DEVICES = {"npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

sys.path.insert(0, str(ROOT / "benches"))
import clamp_decks  # noqa: E402


def test_ports_and_subcircuit_header():
    text = state_node().netlist()
    assert text.splitlines()[0] == f".subckt frcnn_state {' '.join(PORTS)}"
    assert text.rstrip().endswith(".ends frcnn_state")


def test_every_device_is_a_kit_device():
    for device in state_node().devices:
        assert device.device in KIT_DEVICES, device.name
    for line in state_node().netlist().splitlines()[1:-1]:
        assert line.startswith("X"), line
        assert " m=" not in line


def test_rx_segments_add_up_to_the_planned_leak_resistor():
    lengths = [float(device.params["l"].rstrip("e-6")) for device in state_node().devices if device.group == "rx"]
    assert len(lengths) == 8
    assert sum(lengths) * RPPD_OHM_PER_UM == pytest.approx(233e3, rel=1e-4)


def test_both_clamps_hang_on_x():
    nets = {device.name: device.nets for device in state_node().devices}
    assert nets["QU5"][0] == "X"      # upper steering collector sinks from X
    assert nets["QL7"][2] == "X"      # lower follower's emitter sources into X
    assert nets["ML1"][1] == "X"      # the lower clamp senses X on a gate, which draws no current


@pytest.mark.parametrize("sizes, words", [
    ({"cx_ff": -1.0}, "cx_ff must be positive"),
    ({"upper_sense_units": 0}, "upper_sense_units must be positive"),
    ({"upper_sense_units": 2.5}, "must be a whole number"),
    ({"rx_segments": "8"}, "rx_segments must be positive"),
    ({"tail_widht": 1.0}, "unknown state node size tail_widht"),
])
def test_bad_sizes_stop_with_one_message(sizes, words):
    with pytest.raises(ParameterError, match=words):
        state_node(**sizes)


def test_unknown_kit_stops():
    with pytest.raises(ParameterError, match="unknown kit 'nokit'"):
        state_node(kit="nokit")


def test_cli_writes_the_schematic(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hasmir.cli", "cell", "state-node", "-o", str(tmp_path / "s.spice")],
                            cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "s.spice").read_text().splitlines()[1].startswith(".subckt frcnn_state X")


def test_cli_with_nokit_writes_nothing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hasmir.cli", "cell", "state-node", "--kit", "nokit",
                             "-o", str(tmp_path / "s.spice")],
                            cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_clamp_decks_are_up_to_date():
    assert clamp_decks.main(["--check"]) == 0


def test_every_hbt_of_the_state_node_has_a_vce_probe():
    probed = {(device, collector, emitter) for devices in clamp_decks.HBTS.values()
              for device, collector, emitter in devices}
    found = set()
    for device in state_node(upper_sense_devices=2).devices:
        if device.device == "npn13G2":
            collector, _, emitter, _ = device.nets
            found.add((re.sub(r"[AB]$", "", device.name), collector, emitter))
    assert found == probed


def test_vce_probe_check_sees_a_missing_device(monkeypatch):
    monkeypatch.setitem(clamp_decks.HBTS, "lower", clamp_decks.HBTS["lower"][:-1])
    with pytest.raises(AssertionError):
        test_every_hbt_of_the_state_node_has_a_vce_probe()


def test_stale_deck_is_reported(tmp_path, monkeypatch, capsys):
    for name in clamp_decks.DECKS:
        (tmp_path / name).write_text((clamp_decks.HERE / name).read_text())
    (tmp_path / "clamp.sp").write_text("* clamp\n")
    monkeypatch.setattr(clamp_decks, "HERE", tmp_path)
    assert clamp_decks.main(["--check"]) == 1
    assert "clamp.sp" in capsys.readouterr().err


def control_figures(values, tmp_path, form="short"):
    """The deck's own arithmetic, run in ngspice on measured values that the test chooses."""
    text = clamp_decks.deck(form)
    control = text[text.index(".control"):text.index(".endc")].splitlines()[1:]
    lines = []
    for line in control:
        if line.startswith("tran "):
            continue
        if line.startswith("let vq_"):
            continue
        if line.startswith("meas tran "):
            name = line.split()[2]
            lines.append(f"let {name} = {values.get(name, values['default'])}")
            continue
        lines.append(line)
    result, pairs = run_control(lines, tmp_path)
    return result, {name: float(value) for name, value in pairs}


def quiet_values(**changes):
    # both clamps at rest, Iunit 1.5 uA, X at its levels
    values = {"default": 1.0, "ilp050": -0.75e-6, "ilp090": -1.35e-6, "ilp097": -1.455e-6,
              "ilm090": 1.35e-6, "ilm097": 1.455e-6, "ilp100": -1.5e-6, "ilp102": -1.53e-6,
              "ilm100": 1.5e-6, "ilm102": 1.53e-6,
              "b7p000p": 1.5 + 1.01 * 0.35, "b7p090p": 1.5 + 1.0 * 0.35,
              "b7p000m": 1.5 - 1.0 * 0.35, "b7p090m": 1.5 - 1.0 * 0.35,
              "ipu": -40e-6, "ipl": -10e-6, "icll": 20e-6, "ramp_ns": 1e-9,
              "endb7p000p": 1.85, "endb7p000m": 1.15}
    values.update(changes)
    return values


def test_peak_is_the_larger_of_either_sign(tmp_path):
    _, up = control_figures(quiet_values(b7p000p=1.5 + 1.04 * 0.35, b7p000m=1.5 - 1.02 * 0.35), tmp_path)
    _, down = control_figures(quiet_values(b7p000p=1.5 + 1.02 * 0.35, b7p000m=1.5 - 1.04 * 0.35), tmp_path)
    assert up["peak_abs_x"] == pytest.approx(1.04, abs=1e-6)
    assert down["peak_abs_x"] == pytest.approx(1.04, abs=1e-6)


def test_leak_is_the_clamp_current_over_iunit_in_either_order(tmp_path):
    # the upper clamp sinks 15 nA more than Rx at x = 0.9, then the lower clamp sources 30 nA at x = -0.9
    _, upper = control_figures(quiet_values(ilp090=-1.35e-6 - 15e-9), tmp_path)
    _, lower = control_figures(quiet_values(ilp090=-1.35e-6 - 15e-9, ilm090=1.35e-6 + 30e-9), tmp_path)
    assert upper["leak_upper_090_pct"] == pytest.approx(1.0, rel=1e-3)
    assert upper["leak_090_pct"] == pytest.approx(1.0, rel=1e-3)
    assert lower["leak_lower_090_pct"] == pytest.approx(2.0, rel=1e-3)
    assert lower["leak_090_pct"] == pytest.approx(2.0, rel=1e-3)
    assert upper["iunit_ua"] == pytest.approx(1.5, rel=1e-6)


def test_supply_counts_both_rails_and_the_vbl_line(tmp_path):
    _, figures = control_figures(quiet_values(), tmp_path)
    assert figures["idd_upper_ua"] == pytest.approx(40.0)
    assert figures["idd_lower_ua"] == pytest.approx(10.0 + clamp_decks.VBL_CURRENT_UA - 20.0)


def test_largest_vce_over_devices_in_either_order(tmp_path):
    _, high_upper = control_figures(quiet_values(default=0.8, vce_lp090_QU5=1.31, vce_lm090_QL7=1.2), tmp_path)
    _, high_lower = control_figures(quiet_values(default=0.8, vce_lp090_QU5=1.2, vce_lm090_QL7=1.31), tmp_path)
    assert high_upper["vce_max_v"] == pytest.approx(1.31)
    assert high_lower["vce_max_v"] == pytest.approx(1.31)
    assert high_upper["vce_upper_max_v"] == pytest.approx(1.31)
    assert high_lower["vce_lower_max_v"] == pytest.approx(1.31)


def test_a_missing_measurement_gives_no_figure(tmp_path):
    result, figures = control_figures(quiet_values(ilp090="nosuchvector"), tmp_path)
    assert "leak_upper_090_pct" not in figures
    assert "leak_090_pct" not in figures


def test_full_form_gives_each_excess_its_own_peak(tmp_path):
    rest = {f"b{excess}{start}{sign}": (1.5 + 0.35 if sign == "p" else 1.5 - 0.35)
            for excess in (1, 3, 5, 7) for start in ("p000", "p090") for sign in "pm"}
    values = quiet_values(**rest)
    values.update(b5p090m=1.5 - 1.03 * 0.35, b7p000p=1.5 + 1.06 * 0.35)
    _, figures = control_figures(values, tmp_path, form="full")
    assert figures["peak_abs_x_e5"] == pytest.approx(1.03, abs=1e-6)
    assert figures["peak_abs_x_e7"] == pytest.approx(1.06, abs=1e-6)
    assert figures["peak_abs_x_e1"] == pytest.approx(1.0, abs=1e-6)
    assert figures["peak_abs_x"] == pytest.approx(1.06, abs=1e-6)
