import re
import subprocess
import sys
import tomllib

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
    probed = {device for devices in clamp_decks.HBTS.values() for device in devices}
    found = set()
    for device in state_node(upper_sense_devices=2).devices:
        if device.device == "npn13G2":
            collector, base, emitter, _ = device.nets
            found.add((re.sub(r"[AB]$", "", device.name), collector, base, emitter))
    assert found == probed


def test_vbe_probe_is_the_lower_follower_on_x():
    device, _, base, emitter = clamp_decks.lower_follower()
    nets = {part.name: part.nets for part in state_node().devices}
    assert nets[device][1:3] == (base, emitter) == ("dl2", "X")
    assert f"let vbe_lm050_{device} = v(xlm050.{base})-v(xlm050n)" in clamp_decks.deck("short")


def test_vbe_probe_follows_the_hbt_table(monkeypatch):
    monkeypatch.setitem(clamp_decks.HBTS, "lower", [("QL1", "dl1", "cl1", "sl"), ("QL8", "VPL", "dl3", "X")])
    assert "let vbe_lm050_QL8 = v(xlm050.dl3)-v(xlm050n)" in clamp_decks.deck("short")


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
        if line.startswith(("let vq_", "let vbe_")):
            continue
        if line.startswith("meas tran "):
            name = line.split()[2]
            lines.append(f"let {name} = {values.get(name, values['default'])}")
            continue
        lines.append(line)
    result, pairs = run_control(lines, tmp_path)
    return result, {name: float(value) for name, value in pairs}


def quiet_values(**changes):
    # both clamps at rest, Iunit 1.5 uA, X at its levels, every excess settled at abs(x) = 1
    values = {"default": 1.0, "iu": 1.5e-6, "ilp050": -0.75e-6, "ilp090": -1.35e-6, "ilp097": -1.455e-6,
              "ilm050": 0.75e-6, "ilm090": 1.35e-6, "ilm097": 1.455e-6, "ilp100": -1.5e-6, "ilp102": -1.53e-6,
              "ilm100": 1.5e-6, "ilm102": 1.53e-6,
              "b7p000p": 1.5 + 1.01 * 0.35, "b7p090p": 1.5 + 1.0 * 0.35,
              "b7p000m": 1.5 - 1.0 * 0.35, "b7p090m": 1.5 - 1.0 * 0.35,
              "ipu": -40e-6, "ipl": -10e-6, "ibl": -20e-6, "ramp_ns": 1e-9}
    for excess in (1, 3, 5, 7):
        if excess < 7:
            values[f"b{excess}p000p"] = 1.5 + 0.35
            values[f"b{excess}p000m"] = 1.5 - 0.35
        for when in ("end", "low", "high"):
            values[f"{when}b{excess}p000p"] = 1.5 + 0.35
            values[f"{when}b{excess}p000m"] = 1.5 - 0.35
    values.update(changes)
    return values


def stem_of(case):
    excess, sign = case.split("_")
    return f"b{excess[1:]}p000{'p' if sign == 'up' else 'm'}"


def settled_at(levels):
    """Flat ends for the x = 0 instances, with abs(x) by case name, e.g. {"e3_down": 0.97}."""
    values = {}
    for case, level in levels.items():
        for when in ("end", "low", "high"):
            values[f"{when}{stem_of(case)}"] = 1.5 + (level if case.endswith("_up") else -level) * 0.35
    return quiet_values(**values)


def row(name):
    rows = tomllib.loads((ROOT / "signoff/frcnn_cell.toml").read_text())["spec"]
    (found,) = [entry for entry in rows if entry["name"] == name]
    return found


def misses(name, figures):
    entry = row(name)
    value = figures[entry["figure"].split(".", 1)[1]]
    return value < entry.get("min", float("-inf")) or value > entry.get("max", float("inf"))


def test_peak_is_the_larger_of_either_sign(tmp_path):
    _, up = control_figures(quiet_values(b7p000p=1.5 + 1.04 * 0.35, b7p000m=1.5 - 1.02 * 0.35), tmp_path)
    _, down = control_figures(quiet_values(b7p000p=1.5 + 1.02 * 0.35, b7p000m=1.5 - 1.04 * 0.35), tmp_path)
    _, small = control_figures(quiet_values(b1p000m=1.5 - 1.03 * 0.35), tmp_path)
    assert up["peak_abs_x"] == pytest.approx(1.04, abs=1e-6)
    assert down["peak_abs_x"] == pytest.approx(1.04, abs=1e-6)
    assert small["peak_abs_x"] == pytest.approx(1.03, abs=1e-6)
    assert small["peak_abs_x_e1"] == pytest.approx(1.03, abs=1e-6)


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
    assert figures["idd_lower_ua"] == pytest.approx(30.0)


def test_a_missing_vbl_read_gives_no_supply(tmp_path):
    _, figures = control_figures(quiet_values(ibl="nosuchvector"), tmp_path)
    assert figures["idd_upper_ua"] == pytest.approx(40.0)
    assert "idd_lower_ua" not in figures and "idd_ua" not in figures


def test_both_benches_place_vbl_alike():
    import cell_bench

    def reference(lines):
        return sorted(line.split(" ", 1)[1] for line in lines if line.startswith(("XRBs ", "XQBs ")))

    clamp = clamp_decks.deck("short").splitlines()
    cell = cell_bench.shared_lines(stem="s")
    assert reference(clamp) == reference(cell) != []
    for lines in (clamp, cell):
        (feed,) = [line for line in lines if line.startswith("IBLs ")]
        assert feed.startswith("IBLs vdd vbls_ref ")
        assert feed.rstrip(")").split()[-1] == f"{cell_bench.VBL_REFERENCE_UA:g}u"
        assert [line for line in lines if re.fullmatch(r"E\w+ vbls 0 vbls_ref 0 1", line)]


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


def test_a_missing_peak_gives_no_peak(tmp_path):
    _, figures = control_figures(quiet_values(b1p000p="nosuchvector"), tmp_path)
    assert "peak_abs_x" not in figures and "peak_abs_x_e1" not in figures
    assert "peak_abs_x_e7" in figures


def test_a_missing_vce_gives_no_vce(tmp_path):
    _, figures = control_figures(quiet_values(default=0.8, vce_lp090_QU5="nosuchvector"), tmp_path)
    assert "vce_upper_max_v" not in figures and "vce_max_v" not in figures
    assert figures["vce_lower_max_v"] == pytest.approx(0.8)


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


def test_settled_level_is_abs_x_for_each_excess_and_sign(tmp_path):
    _, figures = control_figures(settled_at({"e1_up": 0.98, "e1_down": 0.99, "e5_down": 1.02}), tmp_path)
    assert figures["settled_abs_x_e1_up"] == pytest.approx(0.98, abs=1e-6)
    assert figures["settled_abs_x_e1_down"] == pytest.approx(0.99, abs=1e-6)
    assert figures["settled_abs_x_e5_down"] == pytest.approx(1.02, abs=1e-6)
    assert figures["settled_abs_x_e7_up"] == pytest.approx(1.0, abs=1e-6)
    for name in ("clamp_level", "clamp_level_top", "clamp_level_fine"):
        assert not misses(name, figures)


@pytest.mark.parametrize("low, high", [("e1_up", "e7_down"), ("e7_down", "e1_up")])
def test_settled_least_and_largest_in_either_order(tmp_path, low, high):
    _, figures = control_figures(settled_at({low: 0.96, high: 1.04}), tmp_path)
    assert figures["settled_abs_x_min"] == pytest.approx(0.96, abs=1e-6)
    assert figures["settled_abs_x_max"] == pytest.approx(1.04, abs=1e-6)


def test_settled_level_just_past_each_limit(tmp_path):
    _, low = control_figures(settled_at({"e3_down": 0.9499}), tmp_path)
    _, fine = control_figures(settled_at({"e1_up": 0.9699}), tmp_path)
    _, high = control_figures(settled_at({"e5_up": 1.0501}), tmp_path)
    assert misses("clamp_level", low) and misses("clamp_level_fine", low)
    assert not misses("clamp_level", fine) and misses("clamp_level_fine", fine)
    assert misses("clamp_level_top", high) and not misses("clamp_level", high)


@pytest.mark.parametrize("case", ["e3_up", "e7_down"])
def test_a_ringing_window_counts_at_both_ends(tmp_path, case):
    # X swings from abs(x) 0.94 to 1.06 over the window and ends at 1.0
    stem = stem_of(case)
    inner, outer = (0.94, 1.06) if case.endswith("_up") else (-0.94, -1.06)
    low, high = sorted((1.5 + inner * 0.35, 1.5 + outer * 0.35))
    _, figures = control_figures(quiet_values(**{f"low{stem}": low, f"high{stem}": high}), tmp_path)
    assert figures[f"settled_abs_x_{case}"] == pytest.approx(1.0, abs=1e-6)
    assert figures[f"settled_swing_x_{case}"] == pytest.approx(0.12, abs=1e-6)
    assert figures["settled_abs_x_min"] == pytest.approx(0.94, abs=1e-6)
    assert figures["settled_abs_x_max"] == pytest.approx(1.06, abs=1e-6)


@pytest.mark.parametrize("ringing, quiet", [("e3_up", "e7_down"), ("e7_down", "e3_up")])
def test_swing_is_the_largest_over_the_cases_in_either_order(tmp_path, ringing, quiet):
    changes = {}
    for case, swing in ((ringing, 0.02), (quiet, 0.01)):
        stem = stem_of(case)
        middle = 1.5 + (1 if case.endswith("_up") else -1) * 0.35
        changes[f"low{stem}"] = middle - swing / 2 * 0.35
        changes[f"high{stem}"] = middle + swing / 2 * 0.35
    _, figures = control_figures(quiet_values(**changes), tmp_path)
    assert figures["settled_swing_x"] == pytest.approx(0.02, abs=1e-6)
    assert figures[f"settled_swing_x_{quiet}"] == pytest.approx(0.01, abs=1e-6)


def test_a_missing_settled_read_gives_no_level(tmp_path):
    _, end = control_figures(quiet_values(endb1p000m="nosuchvector"), tmp_path)
    _, low = control_figures(quiet_values(lowb5p000p="nosuchvector"), tmp_path)
    _, high = control_figures(quiet_values(highb3p000m="nosuchvector"), tmp_path)
    assert "settled_abs_x_e1_down" not in end
    assert end["settled_abs_x_e1_up"] == pytest.approx(1.0, abs=1e-6)
    for name in ("settled_abs_x_min", "settled_swing_x", "settled_swing_x_e5_up"):
        assert name not in low
    assert low["settled_abs_x_max"] == pytest.approx(1.0, abs=1e-6)
    for name in ("settled_abs_x_min", "settled_swing_x", "settled_swing_x_e3_down"):
        assert name not in high


def test_full_form_settles_every_excess_too(tmp_path):
    _, figures = control_figures(settled_at({"e3_up": 0.97, "e7_down": 1.03}), tmp_path, form="full")
    assert figures["settled_abs_x_min"] == pytest.approx(0.97, abs=1e-6)
    assert figures["settled_abs_x_max"] == pytest.approx(1.03, abs=1e-6)


def test_mismatch_form_reads_no_settled_level(tmp_path):
    assert "settled_abs_x" not in clamp_decks.deck("mc")


def test_iunit_comes_from_the_replica_and_the_old_read_is_reported(tmp_path):
    # Rx's replica passes 1.6 uA, and the upper clamp sinks 8 nA at x = 0.5
    _, figures = control_figures(quiet_values(iu=1.6e-6, ilp050=-0.8e-6 - 8e-9, ilp090=-1.44e-6, ilm050=0.8e-6,
                                              ilm090=1.44e-6 + 16e-9), tmp_path)
    assert figures["iunit_ua"] == pytest.approx(1.6, rel=1e-6)
    assert figures["iunit_x050_ua"] == pytest.approx(1.616, rel=1e-6)
    assert figures["leak_upper_050_pct"] == pytest.approx(0.5, rel=1e-4)
    assert figures["leak_upper_090_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["leak_lower_090_pct"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("upper_na, lower_na", [(3.0, 7.65), (7.65, 3.0)])
def test_leak_at_half_scale_is_the_larger_clamp_in_either_order(tmp_path, upper_na, lower_na):
    # 7.65 nA is 0.51 % of Iunit, just past the row's 0.5 %
    _, figures = control_figures(quiet_values(ilp050=-0.75e-6 - upper_na * 1e-9, ilm050=0.75e-6 + lower_na * 1e-9),
                                 tmp_path)
    assert figures["leak_upper_050_pct"] == pytest.approx(upper_na / 15, rel=1e-4)
    assert figures["leak_lower_050_pct"] == pytest.approx(lower_na / 15, rel=1e-4)
    assert figures["leak_050_pct"] == pytest.approx(0.51, rel=1e-4)
    assert misses("clamp_leak_050", figures)


def test_leak_at_half_scale_just_inside_the_limit(tmp_path):
    _, figures = control_figures(quiet_values(ilm050=0.75e-6 + 7.35e-9), tmp_path)
    assert figures["leak_050_pct"] == pytest.approx(0.49, rel=1e-4)
    assert not misses("clamp_leak_050", figures)


def test_a_missing_replica_or_half_scale_read_gives_no_leak(tmp_path):
    _, replica = control_figures(quiet_values(iu="nosuchvector"), tmp_path)
    _, lower = control_figures(quiet_values(ilm050="nosuchvector"), tmp_path)
    for name in ("iunit_ua", "leak_050_pct", "leak_090_pct", "leak_097_pct", "clamp_upper_100_ua"):
        assert name not in replica
    assert "iunit_x050_ua" in replica
    assert "leak_lower_050_pct" not in lower and "leak_050_pct" not in lower
    assert "leak_upper_050_pct" in lower


def test_supply_just_past_the_budget(tmp_path):
    # 40 uA upper and 26.1 uA lower: 10.1 uA from VPL and 16 uA from the VBL buffer
    _, over = control_figures(quiet_values(ipu=-40e-6, ipl=-10.1e-6, ibl=-16e-6), tmp_path)
    _, under = control_figures(quiet_values(ipu=-40e-6, ipl=-9.9e-6, ibl=-16e-6), tmp_path)
    assert over["idd_ua"] == pytest.approx(66.1, rel=1e-6)
    assert misses("clamp_supply", over) and not misses("clamp_supply", under)
