import sys

import pytest

from conftest import ROOT, run_control

sys.path.insert(0, str(ROOT / "benches"))
import bound_decks  # noqa: E402
from hasmir.cell.frcnn import ports  # noqa: E402

VMID, VFS = 1.5, 0.35
CCD = """name = "{name}"
boundary = -1.0

[template]
a = [[0, 0, 0], [1, 2, {east}], [0, 0, 0]]
z = {z}

[[pattern]]
initial = [-1, 1]
"""


def write_case(folder, file_name="wide.toml", name="wide", east=-1, z=0.0):
    folder.mkdir(exist_ok=True)
    path = folder / file_name
    path.write_text(CCD.format(name=name, east=east, z=z))
    return path


def cell_nets(text, stem):
    line = next(line for line in text.splitlines() if line.startswith(f"XCELL_{stem} "))
    return dict(zip(ports(), line.split()[1:-1]))


def sender_input(text, name, stem):
    return next(line for line in text.splitlines() if line.startswith(f"XS{name}_{stem} ")).split()[1]


# decks

def test_bound_deck_is_up_to_date():
    assert bound_decks.main(["--check"]) == 0


def test_stale_deck_is_reported(tmp_path, monkeypatch, capsys):
    (tmp_path / "bound.sp").write_text("* bound\n")
    monkeypatch.setattr(bound_decks, "HERE", tmp_path)
    assert bound_decks.main(["--check"]) == 1
    assert "bound.sp" in capsys.readouterr().err


def test_every_case_has_its_two_instances():
    text = bound_decks.deck()
    loop = next(line for line in text.splitlines() if line.startswith("foreach case ")).split()[2:]
    paths = sorted((ROOT / "tests" / "cases").glob("*.toml"))
    assert len(paths) >= 6
    for path in paths:
        name = bound_decks.load(path).name
        for direction in ("up", "down"):
            stem = f"{name}_{direction}"
            nets = cell_nets(text, stem)
            assert (nets["X"], nets["XIN"], nets["LOAD"]) == (f"x_{stem}", "vmid", "load")
            assert stem in loop
    assert len(loop) == 2 * len(paths)


def test_weights_are_programmed_from_power_up_with_their_signs():
    text = bound_decks.deck()
    nets = cell_nets(text, "ccd_row8_up")
    assert (nets["BW_A10"], nets["SG_A10"]) == ("bw_u0p5", "vdd")
    assert (nets["BW_A12"], nets["SG_A12"]) == ("bw_u0p5", "0")
    assert (nets["BW_A11"], nets["SG_A11"]) == ("bw_u0p5", "vdd")
    assert (nets["BW_A01"], nets["BW_Z"]) == ("0", "0")
    low = cell_nets(text, "drive_limit_low_down")
    assert (low["BW_Z"], low["SG_Z"], low["ZP"]) == ("bw_u1", "0", "zp_drive_limit_low_down")
    assert sender_input(text, "Z", "drive_limit_low_down") == "vclh"
    # a unit at 0.5 of a weight carries 0.5 Iunit / m
    reference = next(line for line in text.splitlines() if line.startswith("BVu0p5 "))
    assert f"{0.5 / 0.6 * VFS:.6g}" in reference


def test_neighbours_push_the_same_way_as_the_direction():
    text = bound_decks.deck()
    for direction, high, low in (("up", "vclh", "vcll"), ("down", "vcll", "vclh")):
        stem = f"ccd_row8_{direction}"
        nets = cell_nets(text, stem)
        # A10 = +1 reads the west neighbour, A12 = -1 the east one
        assert (nets["YP_W"], nets["YN_W"]) == (f"yp_w_{stem}", f"yn_w_{stem}")
        assert (nets["YP_E"], nets["YN_E"]) == (f"yp_e_{stem}", f"yn_e_{stem}")
        assert nets["YP_N"] == f"cn_e_{stem}"
        assert sender_input(text, "A10", stem) == high
        assert sender_input(text, "A12", stem) == low


def test_every_cell_has_a_quiet_line_of_its_own():
    text = bound_decks.deck()
    for line in text.splitlines():
        if line.startswith("XCELL_"):
            stem = line.split()[0][len("XCELL_"):]
            assert "cn_e" not in line.split()
            assert f"ICE_{stem} cn_e_{stem} 0 " in text and f"XQC_{stem} vpd vpd cn_e_{stem} 0 " in text


def test_an_input_weight_drives_u_and_the_neighbour_input_lines(tmp_path):
    folder = tmp_path / "cases"
    write_case(folder)
    path = folder / "wide.toml"
    path.write_text(path.read_text().replace("z = 0.0", "b = [[0, 0, 0], [0, -3, 0], [0, 1.5, 0]]"))
    text = bound_decks.deck(folder)
    up, down = cell_nets(text, "wide_up"), cell_nets(text, "wide_down")
    assert (up["U"], down["U"]) == ("vcll", "vclh")
    assert (up["UP_S"], up["UN_S"]) == ("up_s_wide_up", "un_s_wide_up")
    assert sender_input(text, "B21", "wide_up") == "vclh"
    assert (up["BW_B11"], up["SG_B11"], up["BW_B21"]) == ("bw_u0p75", "0", "bw_u0p75")


# cases the bench refuses

@pytest.mark.parametrize("east, z, allowed", [(-2, 4.0, True), (-2.01, 0.0, False), (-1, 4.01, False),
                                              (-1, -4.01, False)])
def test_a_template_past_the_cells_range_stops_the_generator(tmp_path, monkeypatch, capsys, east, z, allowed):
    write_case(tmp_path / "cases", east=east, z=z)
    monkeypatch.setattr(bound_decks, "CASES", tmp_path / "cases")
    monkeypatch.setattr(bound_decks, "HERE", tmp_path)
    assert bound_decks.main([]) == (0 if allowed else 1)
    err = capsys.readouterr().err
    if allowed:
        assert err == ""
    else:
        assert len(err.strip().splitlines()) == 1
        assert "case wide sets" in err and ("A12" in err or "Z = " in err)
        assert not (tmp_path / "bound.sp").exists()


def test_a_centre_weight_past_4_names_the_case(tmp_path):
    path = write_case(tmp_path / "cases")
    path.write_text(path.read_text().replace("[1, 2, -1]", "[1, -4.5, -1]"))
    with pytest.raises(bound_decks.CaseError, match=r"case wide sets A11 = -4.5, past the cell's \+-4"):
        bound_decks.deck(tmp_path / "cases")


def test_a_garbled_case_file_stops_the_generator(tmp_path, monkeypatch, capsys):
    write_case(tmp_path / "cases")
    (tmp_path / "cases" / "broken.toml").write_text("name = [\n")
    monkeypatch.setattr(bound_decks, "CASES", tmp_path / "cases")
    monkeypatch.setattr(bound_decks, "HERE", tmp_path)
    assert bound_decks.main([]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "broken.toml" in err[0]


def test_a_case_without_a_template_stops_the_generator(tmp_path):
    path = write_case(tmp_path / "cases")
    path.write_text("name = \"bare\"\n\n[[pattern]]\ninitial = [0]\n")
    with pytest.raises(bound_decks.CaseError, match="wide.toml: the case has no template"):
        bound_decks.deck(tmp_path / "cases")


@pytest.mark.parametrize("second, message", [("wide", "also the name of wide.toml"),
                                             ("Wide row", "must be lower-case letters")])
def test_a_case_name_that_the_deck_can_not_use_stops_the_generator(tmp_path, second, message):
    write_case(tmp_path / "cases")
    write_case(tmp_path / "cases", file_name="xwide.toml", name=second)
    with pytest.raises(bound_decks.CaseError, match=message):
        bound_decks.deck(tmp_path / "cases")


def test_a_missing_case_file_or_folder_stops_the_generator(tmp_path, monkeypatch, capsys):
    with pytest.raises(bound_decks.CaseError, match="no such case file"):
        bound_decks.checked(tmp_path / "gone.toml")
    monkeypatch.setattr(bound_decks, "CASES", tmp_path / "empty")
    assert bound_decks.main(["--check"]) == 1
    assert "no case files" in capsys.readouterr().err


# peak arithmetic on chosen values

def peaks(readings, tmp_path, stems=("first_up", "first_down", "second_up", "second_down")):
    """The deck's control lines, with each instance's readings of top and bottom (in x) given."""
    lines = []
    for stem in stems:
        for reading, x in zip(("top", "bottom"), readings.get(stem, (0.0, 0.0))):
            if x is not None:
                lines.append(f"let {reading}_{stem} = {VMID + x * VFS}")
    for line in bound_decks.control(list(stems))[1:-1]:
        if line.startswith("tran "):
            continue
        if line.startswith("meas tran "):
            reading = line.split()[2]
            line = f"let {reading} = {reading}_$case"
        lines.append(line)
    result, pairs = run_control(lines, tmp_path)
    return result, {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("up, down", [(1.04, -1.07), (1.07, -1.04)])
def test_each_instance_reads_its_larger_bound_in_either_order(tmp_path, up, down):
    _, figures = peaks({"first_up": (up, -0.01), "first_down": (0.01, down)}, tmp_path)
    assert figures["peak_abs_x_first_up"] == pytest.approx(up, abs=1e-6)
    assert figures["peak_abs_x_first_down"] == pytest.approx(-down, abs=1e-6)
    assert figures["peak_abs_x"] == pytest.approx(1.07, abs=1e-6)


def test_an_instance_driven_down_that_ends_at_the_upper_bound_reads_its_top(tmp_path):
    _, figures = peaks({"first_down": (1.06, -0.02)}, tmp_path)
    assert figures["peak_abs_x_first_down"] == pytest.approx(1.06, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.051, 1.02), (1.02, 1.051)])
def test_the_bound_is_the_largest_over_the_cases_in_either_order(tmp_path, first, second):
    readings = {"first_up": (first, 0.0), "first_down": (0.0, -1.0), "second_up": (second, 0.0),
                "second_down": (0.0, -1.01)}
    _, figures = peaks(readings, tmp_path)
    assert figures["peak_abs_x"] == pytest.approx(1.051, abs=1e-6)
    assert figures["peak_abs_x_second_down"] == pytest.approx(1.01, abs=1e-6)


@pytest.mark.parametrize("missing", ["first_up", "second_down"])
def test_a_missing_reading_gives_no_bound(tmp_path, missing):
    readings = {stem: (1.0, -1.0) for stem in ("first_up", "first_down", "second_up", "second_down")}
    readings[missing] = (None, -1.0)
    result, figures = peaks(readings, tmp_path)
    assert f"peak_abs_x_{missing}" not in figures
    assert "peak_abs_x" not in figures
    assert len(figures) == 3, result.stdout
