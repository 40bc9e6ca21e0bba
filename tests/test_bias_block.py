import sys

import pytest

from conftest import ROOT, run_control

sys.path.insert(0, str(ROOT / "benches"))
import bias_decks  # noqa: E402
from hasmir.cell.bias import PORTS, bias_block  # noqa: E402
from hasmir.errors import ParameterError  # noqa: E402

KIT_DEVICES = {"npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def test_bias_deck_is_up_to_date():
    assert bias_decks.main(["--check"]) == 0


def test_stale_bias_deck_is_reported(tmp_path, monkeypatch, capsys):
    (tmp_path / "bias_lines.sp").write_text("* bias_lines\n")
    monkeypatch.setattr(bias_decks, "HERE", tmp_path)
    assert bias_decks.main(["--check"]) == 1
    assert "bias_lines.sp" in capsys.readouterr().err


def test_block_holds_kit_devices_only():
    block = bias_block()
    assert {device.device for device in block.devices} <= KIT_DEVICES
    assert block.ports == list(PORTS)


@pytest.mark.parametrize("code", [0, 17, "8"])
def test_code_outside_the_neighbour_range_is_refused(code):
    with pytest.raises(ParameterError):
        bias_block(code=code)


def test_code_sets_the_weight_mirror():
    devices = {device.name: device for device in bias_block(code=3).devices}
    assert devices["MW3"].params["ng"] == "3" and devices["MW2"].params["ng"] == "8"


def figures(values, tmp_path):
    """The deck's own arithmetic on readings that the test chooses."""
    text = bias_decks.deck()
    control = text[text.index(".control"):text.index(".endc")].splitlines()[1:]
    lines = []
    for line in control:
        if line.startswith("tran "):
            continue
        if line.startswith("meas tran "):
            name = line.split()[2]
            if name in values:
                lines.append(f"let {name} = {values[name]}")
            continue
        lines.append(line)
    result, pairs = run_control(lines, tmp_path)
    return result, dict(pairs)


def readings(scale, iunit=1.5e-6):
    """Collector currents that give scale, split evenly about 1.2 uA a side."""
    swing = scale * iunit / 2
    return {"iu": iunit, "rx_top": 1.85, "i0_unit": 2.5e-6, "w_unit": 1.29e-6,
            "plus_p": 1.2e-6 + swing, "plus_n": 1.2e-6 - swing, "minus_p": 1.2e-6 - swing, "minus_n": 1.2e-6 + swing}


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_scale_deviation_either_side_of_the_limit(tmp_path, ratio, passes):
    _, pairs = figures(readings(bias_decks.REFERENCE_SCALE * ratio), tmp_path)
    assert float(pairs["scale"]) == pytest.approx(bias_decks.REFERENCE_SCALE * ratio, rel=1e-5)
    assert (float(pairs["scale_dev_pct"]) <= 1) == passes


def test_units_and_vfs_are_read_in_their_units(tmp_path):
    _, pairs = figures(readings(1.0), tmp_path)
    assert float(pairs["iunit_ua"]) == pytest.approx(1.5)
    assert float(pairs["vfs_mv"]) == pytest.approx(350.0)
    assert float(pairs["i0_unit_ua"]) == pytest.approx(2.5)


def test_missing_reading_fails(tmp_path):
    values = readings(1.0)
    del values["minus_n"]
    _, pairs = figures(values, tmp_path)
    assert "scale" not in pairs or not pairs["scale"].strip()


def test_amplifier_swings_are_read_in_millivolts(tmp_path):
    values = dict(readings(1.0), core_pp=2e-3, rx_pp=3e-6, rd_pp=0.0)
    _, pairs = figures(values, tmp_path)
    assert float(pairs["core_swing_mv"]) == pytest.approx(2.0)
    assert float(pairs["rx_swing_mv"]) == pytest.approx(3e-3)
    assert float(pairs["rd_swing_mv"]) == 0


def test_missing_swing_fails(tmp_path):
    values = dict(readings(1.0), core_pp=2e-3, rd_pp=0.0)
    _, pairs = figures(values, tmp_path)
    assert "rx_swing_mv" not in pairs or not pairs["rx_swing_mv"].strip()


def test_bench_reads_before_its_last_step_and_fine_enough_for_a_ring():
    assert bias_decks.READ < bias_decks.STOP
    # the fastest loop's unity-gain frequency in the loop study is under 6 MHz
    assert bias_decks.STEP <= 1 / 6e6 / 50


def test_ptat_step_is_read_in_millivolts(tmp_path):
    values = dict(readings(1.0), vfs_node=0.352, vrd_node=0.3161)
    _, pairs = figures(values, tmp_path)
    assert float(pairs["ptat_step_mv"]) == pytest.approx(35.9)


def test_missing_node_leaves_the_ptat_step_undefined(tmp_path):
    values = dict(readings(1.0), vfs_node=0.352)
    _, pairs = figures(values, tmp_path)
    assert "ptat_step_mv" not in pairs or not pairs["ptat_step_mv"].strip()
