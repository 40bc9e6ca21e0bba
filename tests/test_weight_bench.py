import sys

import pytest

from conftest import ROOT, run_control

sys.path.insert(0, str(ROOT / "benches"))
import weight_decks  # noqa: E402
from hasmir.cell.frcnn import ports  # noqa: E402
from hasmir.cell.weight import DIRECTIONS  # noqa: E402

IUNIT = 1.5e-6
NAMES = weight_decks.SHORT


def test_weight_decks_are_up_to_date():
    assert weight_decks.main(["--check"]) == 0


def test_stale_deck_is_reported(tmp_path, monkeypatch, capsys):
    for name in weight_decks.DECKS:
        (tmp_path / name).write_text((weight_decks.HERE / name).read_text())
    (tmp_path / "weight.sp").write_text("* weight\n")
    monkeypatch.setattr(weight_decks, "HERE", tmp_path)
    assert weight_decks.main(["--check"]) == 1
    assert "weight.sp" in capsys.readouterr().err


def test_every_receiver_reads_the_lines_of_its_position():
    text = weight_decks.deck()
    for name in weight_decks.WEIGHTS:
        line = next(line for line in text.splitlines() if line.startswith(f"XCELL{name.lower()} "))
        nets = dict(zip(ports(), line.split()[1:]))
        sender = {port: net for port, net in nets.items() if net in ("yps", "yns", "ups", "uns")}
        kind, position = name[0], name[1:]
        if name in ("A11", "B11", "Z"):
            assert sender == {}
        else:
            line_p, line_n = (f"{'Y' if kind == 'A' else 'U'}{side}_{DIRECTIONS[position]}" for side in "PN")
            assert sender == {line_p: f"{'y' if kind == 'A' else 'u'}ps", line_n: f"{'y' if kind == 'A' else 'u'}ns"}
        assert nets[f"BW_{name}"] == f"bw_{name.lower()}{name.lower()}"


def ideal_values(iunit=IUNIT, names=NAMES, loaded=True):
    """Readings of a perfect bench: each weight gives a x Iunit on top of its reference."""
    table, _ = weight_decks.phases(loaded)
    values = {}
    for k, level in enumerate(weight_decks.IUNIT_LEVELS):
        values[f"vr_{k}"] = weight_decks.VMID + level * weight_decks.VFS
        values[f"ir_{k}"] = 0.2e-6 - level * iunit
    for p, (sign, index, loaded, _, _) in enumerate(table):
        for k, level in enumerate(weight_decks.LEVELS):
            voltage = weight_decks.VMID + level * weight_decks.VFS
            values[f"vs_{p}_{k}"] = voltage
            values[f"vi_{p}_{k}"] = voltage
            values[f"ioff_{p}_{k}"] = (0.9e-6 if loaded else 0.2e-6) + 0.1e-6 * level
            values[f"ioffx_{p}_{k}"] = 0.2e-6 - level * iunit
            for name in [weight_decks.LOADED] if loaded else names:
                value = sign * weight_decks.magnitudes(name)[index]
                reference = values[f"ioffx_{p}_{k}"] if name == "A11" else values[f"ioff_{p}_{k}"]
                drive = 1.0 if name == "Z" else level
                values[f"i{name.lower()}_{p}_{k}"] = reference + value * drive * iunit
    return values


def control_figures(values, tmp_path, names=NAMES, loaded=True):
    """The deck's own arithmetic, run in ngspice on readings that the test chooses."""
    text = weight_decks.deck(names, loaded)
    control = text[text.index(".control"):text.index(".endc")].splitlines()[1:]
    lines = []
    for line in control:
        if line.startswith("tran "):
            continue
        if line.startswith("meas tran "):
            name = line.split()[2]
            lines.append(f"let {name} = {values[name]}")
            continue
        lines.append(line)
    result, pairs = run_control(lines, tmp_path)
    gains = [float(value) for name, value in pairs if name.startswith("gain_pct_")]
    return result, {name: float(value) for name, value in pairs}, gains


def test_a_perfect_weight_reads_no_error(tmp_path):
    _, figures, gains = control_figures(ideal_values(), tmp_path)
    assert figures["iunit_ua"] == pytest.approx(1.5, rel=1e-6)
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-6)
    assert len(gains) == len(NAMES) * 6 + 1
    assert max(abs(gain) for gain in gains) == pytest.approx(0.0, abs=1e-6)


def test_weights_are_normalised_by_the_measured_iunit(tmp_path):
    _, figures, _ = control_figures(ideal_values(iunit=1.65e-6), tmp_path)
    assert figures["iunit_ua"] == pytest.approx(1.65, rel=1e-6)
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_error_is_the_worst_case_in_either_order(tmp_path, first, second):
    # A10 at +1, x = 1, and B11 at -4, x = -1, each off by a share of its own full scale
    values = ideal_values()
    values["ia10_1_2"] += first / 100 * IUNIT
    values["ib11_6_0"] += second / 100 * 4 * IUNIT
    _, figures, _ = control_figures(values, tmp_path)
    assert figures["error_pct_fs"] == pytest.approx(2.0, rel=1e-4)
    assert figures["error_pct_fs_a10_1"] == pytest.approx(first, rel=1e-4)
    assert figures["error_pct_fs_b11_6"] == pytest.approx(second, rel=1e-4)


def test_error_at_an_eighth_is_in_its_own_full_scale(tmp_path):
    values = ideal_values()
    values["ia10_4_1"] += 0.01 * 0.125 * IUNIT
    _, figures, _ = control_figures(values, tmp_path)
    assert figures["error_pct_fs_a10_4"] == pytest.approx(1.0, rel=1e-4)


def test_the_loaded_case_is_read_against_the_loaded_reference(tmp_path):
    # A10 at +2 with z and B11 on in its cell and in the reference; 4 % of 2 units off at x = 0.5
    values = ideal_values()
    values["ia10_3_2"] += 0.04 * 2 * IUNIT
    _, figures, _ = control_figures(values, tmp_path)
    assert figures["error_pct_fs_a10_3"] == pytest.approx(4.0, rel=1e-4)
    assert figures["error_pct_fs"] == pytest.approx(4.0, rel=1e-4)


def test_gain_keeps_its_sign_for_a_negative_weight(tmp_path):
    # B11 at -4 reads 3 % more than design between x = -1 and 1, A10 at +2 reads 3 % less
    values = ideal_values()
    for k, level in ((0, -1.0), (2, 1.0)):
        values[f"ib11_6_{k}"] = values[f"ioff_6_{k}"] - 4 * 1.03 * level * IUNIT
        values[f"ia10_2_{k}"] = values[f"ioff_2_{k}"] + 2 * 0.97 * level * IUNIT
    _, figures, gains = control_figures(values, tmp_path)
    assert max(gains) == pytest.approx(3.0, rel=1e-4)
    assert min(gains) == pytest.approx(-3.0, rel=1e-4)
    assert figures["gain_pct"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("first, second", [(2.0, -4.0), (-4.0, 2.0)])
def test_the_mismatch_figure_is_the_largest_gain_deviation_of_either_sign(tmp_path, first, second):
    values = ideal_values()
    for name, phase, deviation in (("a10", 1, first), ("b11", 2, second)):
        value = weight_decks.magnitudes(name.upper())[weight_decks.phases()[0][phase][1]]
        for k, level in ((0, -1.0), (2, 1.0)):
            values[f"i{name}_{phase}_{k}"] = values[f"ioff_{phase}_{k}"] + value * (1 + deviation / 100) * level * IUNIT
    _, figures, _ = control_figures(values, tmp_path)
    assert figures["gain_pct"] == pytest.approx(4.0, rel=1e-4)


def test_a_missing_reading_gives_no_figure(tmp_path):
    values = ideal_values()
    values["ia10_2_1"] = "nosuchvector"
    _, figures, _ = control_figures(values, tmp_path)
    assert "error_pct_fs_a10_2" not in figures
    assert "error_pct_fs" not in figures
    assert "error_pct_fs_b11_2" in figures


def test_the_loaded_case_is_a_template_of_eight():
    assert weight_decks.largest(weight_decks.LOADED) + sum(weight_decks.BACKGROUND.values()) == 8


def test_the_sign_changes_once_and_the_lines_rise_before_it():
    table, _ = weight_decks.phases()
    signs = [phase[0] for phase in table]
    assert sum(a != b for a, b in zip(signs, signs[1:])) == 1
    for name in weight_decks.WEIGHTS:
        rising = [value for value, phase in zip(weight_decks.schedule(name), table) if phase[0] > 0]
        assert rising == sorted(rising)
    assert weight_decks.BOOST_END < min(weight_decks.iunit_times()) < table[0][3]


def test_a_deck_without_the_loaded_weight_is_refused():
    with pytest.raises(ValueError, match="loaded"):
        weight_decks.deck(("B21", "Z"))


def test_the_configured_deck_leaves_the_loaded_case_to_the_full_deck():
    short = weight_decks.DECKS["weight.sp"]()
    assert "BBwb11" not in short and "error_pct_fs_a10_6" not in short
    assert "BBwb11a10" in weight_decks.DECKS["weight_full.sp"]()


def test_the_configured_deck_reads_a_perfect_weight_as_perfect_and_a_wrong_one_as_wrong(tmp_path):
    _, figures, gains = control_figures(ideal_values(loaded=False), tmp_path, loaded=False)
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-6)
    assert len(gains) == len(NAMES) * 6
    values = ideal_values(loaded=False)
    values["ia10_5_2"] += 0.031 * 2 * IUNIT
    _, figures, _ = control_figures(values, tmp_path, loaded=False)
    assert figures["error_pct_fs"] == pytest.approx(3.1, rel=1e-4)
