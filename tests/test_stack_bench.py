import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_control
from hasmir.cell.frcnn import frcnn_cell

sys.path.insert(0, str(ROOT / "benches"))
import stack_decks  # noqa: E402

def test_stack_decks_are_up_to_date():
    assert stack_decks.main(["--check"]) == 0


def test_stale_deck_is_reported(tmp_path, monkeypatch, capsys):
    for name in stack_decks.DECKS:
        (tmp_path / name).write_text((stack_decks.HERE / name).read_text())
    (tmp_path / "stack.sp").write_text("* stack\n")
    monkeypatch.setattr(stack_decks, "HERE", tmp_path)
    assert stack_decks.main(["--check"]) == 1
    assert "stack.sp" in capsys.readouterr().err


def unprobed(text, stem):
    """npn13G2 of frcnn_cell in cell stem whose Vce or Vbc the deck does not read."""
    nets = stack_decks.cell_nets(next(line for line in text.splitlines() if line.startswith(f"XCELL{stem} ")))
    weights = stack_decks.RECEIVERS.get(stem, {})
    missing = []
    for device in frcnn_cell().devices:
        if device.device != "npn13G2":
            continue
        c, b, e = (stack_decks.probe_net(nets, stem, net) for net in device.nets[:3])
        vce = re.search(rf"^let vce_{stem}_\w+ = vecmax\({re.escape(c)} - {re.escape(e)} - outside\)$", text, re.M)
        low = re.search(rf"^let vcemin_{stem}_\w+ = vecmin\({re.escape(c)} - {re.escape(e)} \+ outside\)$", text, re.M)
        vbc = re.search(rf"^let vbc_{stem}_\w+ = vecmax\({re.escape(b)} - {re.escape(c)} - outside\)$", text, re.M)
        off = device.group.upper() in stack_decks.WEIGHTS and device.group.upper() not in weights
        if not vce or not off and not (low and vbc):
            missing.append(device.name)
    return missing


@pytest.mark.parametrize("form", ["stack.sp", "stack_full.sp"])
def test_every_hbt_of_every_cell_has_a_probe(form):
    text = (stack_decks.HERE / form).read_text()
    for stem in ("s", *stack_decks.RECEIVERS):
        assert unprobed(text, stem) == []


def test_probe_check_sees_a_missing_device():
    text = (stack_decks.HERE / "stack.sp").read_text()
    assert unprobed(re.sub(r"^let vce_a_QA11P = .*\n", "", text, flags=re.M), "a") == ["QA11P"]
    assert unprobed(re.sub(r"^let vbc_b_QU5 = .*\n", "", text, flags=re.M), "b") == ["QU5"]
    assert unprobed(re.sub(r"^let vce_s_QA00N = .*\n", "", text, flags=re.M), "s") == ["QA00N"]


def test_every_programmed_tail_and_every_cascode_has_a_margin():
    text = (stack_decks.HERE / "stack.sp").read_text()
    for stem, weights in stack_decks.RECEIVERS.items():
        probed = set(re.findall(rf"^let margin_{stem}_(\w+) = ", text, re.M))
        assert set(stack_decks.CASCODES) <= probed
        assert {f"M{name}T1" for name in weights} <= probed
        assert {"MU1", "MU5", "ML0", "ML3", "MPYTI1", "MPYTR1"} <= probed
        assert not any(name.startswith("MA00T") for name in probed)


def test_saturation_vectors_name_the_kit_instance():
    # the kit's PSP instance sits inside its subcircuit under N plus the model name
    assert stack_decks.model_vector("a", "MCN", "n") == "@n.xcella.xmcn.nsg13_hv_nmos[vdss]"
    assert stack_decks.model_vector("a", "MPN1", "p") == "@n.xcella.xmpn1.nsg13_hv_pmos[vdss]"


def control_figures(values, tmp_path):
    """The deck's own arithmetic, run in ngspice on device values that the test chooses."""
    text = stack_decks.deck("short")
    control = text[text.index(".control"):text.index(".endc")].splitlines()[1:]
    lines = []
    for line in control:
        if line.startswith(("save ", "tran ", "let phase", "let settled", "let outside")):
            continue
        match = re.match(r"let ((?:vce|vcemin|vbc|margin)_\w+) = vec(?:max|min)\(", line)
        if match:
            lines.append(f"let {match[1]} = {values.get(match[1], values['default_' + match[1].split('_')[0]])}")
            continue
        lines.append(line)
    _, pairs = run_control(lines, tmp_path)
    return {name: float(value) for name, value in pairs}


def values(**changes):
    base = {"default_vce": 0.8, "default_vcemin": 0.6, "default_vbc": -0.2, "default_margin": 0.3}
    base.update(changes)
    return base


def test_largest_vce_in_either_order(tmp_path):
    first = control_figures(values(vce_s_QU5=1.41, vce_b_QPYIA=1.2), tmp_path)
    second = control_figures(values(vce_s_QU5=1.2, vce_b_QPYIA=1.41), tmp_path)
    for figures in (first, second):
        assert figures["vce_max_v"] == pytest.approx(1.41)
        assert figures["vce_margin_v"] == pytest.approx(-0.01)


def test_margin_just_past_the_stretch_limit(tmp_path):
    figures = control_figures(values(vce_a_QA11P=1.101), tmp_path)
    assert figures["vce_margin_v"] == pytest.approx(0.299)


def test_smallest_margins_in_either_order(tmp_path):
    first = control_figures(values(margin_a_MCN=-0.05, margin_b_MCP=0.01, margin_a_MPYTI1=0.02,
                                   margin_b_MA11T1=-0.01, margin_a_MNM1=0.04), tmp_path)
    second = control_figures(values(margin_a_MCN=0.01, margin_b_MCP=-0.05, margin_a_MPYTI1=-0.01,
                                    margin_b_MZT1=0.02, margin_b_MPP2=0.04), tmp_path)
    assert first["stack_cascode_margin_v"] == pytest.approx(-0.05)
    assert second["stack_cascode_margin_v"] == pytest.approx(-0.05)
    assert first["stack_tail_margin_v"] == pytest.approx(0.02)
    assert second["stack_tail_margin_v"] == pytest.approx(-0.01)
    assert first["stack_mirror_margin_v"] == pytest.approx(0.04)
    assert second["stack_mirror_margin_v"] == pytest.approx(0.04)


def test_smallest_vce_in_either_order(tmp_path):
    first = control_figures(values(vcemin_a_QPYIA=0.29, vcemin_b_QL1=0.35), tmp_path)
    second = control_figures(values(vcemin_a_QPYIA=0.35, vcemin_b_QL1=0.29), tmp_path)
    assert first["stack_vce_min_v"] == pytest.approx(0.29)
    assert second["stack_vce_min_v"] == pytest.approx(0.29)


def test_largest_vbc_in_either_order(tmp_path):
    first = control_figures(values(vbc_a_QU6=0.31, vbc_s_QL1=0.1), tmp_path)
    second = control_figures(values(vbc_a_QU6=0.1, vbc_s_QL1=0.31), tmp_path)
    assert first["stack_vbc_max_v"] == pytest.approx(0.31)
    assert second["stack_vbc_max_v"] == pytest.approx(0.31)


def test_a_missing_value_fails_its_rows(tmp_path):
    figures = control_figures(values(vce_a_QU5="nosuchvector", margin_b_MCN="nosuchvector"), tmp_path)
    assert figures["vce_max_v"] > 1.4
    assert figures["vce_margin_v"] < 0.3
    assert figures["stack_cascode_margin_v"] < -100
    assert figures["stack_tail_margin_v"] == pytest.approx(0.3)


def test_only_the_settled_ends_of_the_states_are_read(tmp_path):
    # the sender's staircase with a spike in every slew; the window must see the levels and never a spike
    text = stack_decks.deck("short")
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    window = [line for line in control if line.startswith(("let phase", "let settled", "let outside"))]
    stairs = stack_decks.staircase("short", "sender")
    deck = "\n".join([
        "* window",
        f"VX xs 0 {stairs}",
        f"VS spike 0 pulse(0 1 {stack_decks.POWER_UP + stack_decks.HOLD:.4g} 1n 1n 5n {stack_decks.HOLD:.4g})",
        "BX y 0 V = v(xs) + v(spike)",
        "R1 y 0 1k",
        ".control",
        f"tran 1n {stack_decks.stop_time('short'):.4g} 0 1n",
        *window,
        "let high = vecmax(v(y) - outside)",
        "let low = vecmin(v(y) + outside)",
        'echo "high = $&high"',
        'echo "low = $&low"',
        ".endc",
        ".end",
    ])
    (tmp_path / "window.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "window.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert figures["high"] == pytest.approx(stack_decks.VMID + 1.05 * stack_decks.VFS, abs=1e-6)
    assert figures["low"] == pytest.approx(stack_decks.VMID - 1.05 * stack_decks.VFS, abs=1e-6)


@pytest.mark.parametrize("form", ["stack.sp", "stack_full.sp"])
def test_every_figure_is_printed(form):
    text = (stack_decks.HERE / form).read_text()
    for figure in stack_decks.FIGURES:
        assert f'echo "{figure} = $&{figure}"' in text
