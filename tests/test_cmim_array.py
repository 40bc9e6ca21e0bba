import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT
from hasmir import ParameterError, prim
from hasmir.pdk import layers, pcells
from hasmir.prim.cmim_array import assign, group_sizes, plan, spiral

PORTS = ["TOP0", "TOP1", "TOP2", "TOP3", "BOT", "SUB"]

# 6 um units, 0.68 um between columns and 6.04 um channels between rows
PITCH_X = 6.68
PITCH_Y = 12.04


def grid(groups, side):
    """Rows from the top, as the array is drawn."""
    return [[groups[(column, row)] for column in range(side)] for row in reversed(range(side))]


@pytest.fixture(scope="module")
def arrays():
    return {(units, pattern): prim.cmim_array(units=units, pattern=pattern)
            for units, pattern in ((16, "spiral"), (4, "spiral"), (16, "rows"))}


def test_groups_are_binary_up_to_half_the_array():
    assert group_sizes(16) == [2, 2, 4, 8]
    assert group_sizes(4) == [2, 2]


def test_spiral_starts_at_the_centre_and_visits_every_place_once():
    places = spiral(4)
    assert places[:4] == [(1, 1), (2, 1), (2, 2), (1, 2)]
    assert sorted(places) == [(column, row) for column in range(4) for row in range(4)]


def test_sixteen_units_take_the_spiral_with_the_smallest_groups_in_the_middle():
    assert grid(assign(4, "spiral"), 4) == [[3, 3, 3, 3],
                                            [2, 1, 0, 2],
                                            [2, 0, 1, 2],
                                            [3, 3, 3, 3]]
    assert grid(assign(2, "spiral"), 2) == [[1, 0], [0, 1]]


@pytest.mark.parametrize("side", [2, 4])
def test_every_spiral_group_has_the_array_centre_as_its_centroid(side):
    groups = assign(side, "spiral")
    for group, size in enumerate(group_sizes(side * side)):
        places = [place for place, found in groups.items() if found == group]
        assert len(places) == size
        # Twice the coordinate sum over the count is the centre, side - 1, in whole numbers.
        assert 2 * sum(column for column, _ in places) == size * (side - 1)
        assert 2 * sum(row for _, row in places) == size * (side - 1)


def test_rows_pattern_deals_the_groups_row_by_row():
    assert grid(assign(4, "rows"), 4) == [[3, 3, 3, 3], [3, 3, 3, 3], [2, 2, 2, 2], [0, 0, 1, 1]]


@pytest.mark.parametrize("side, pattern", [(4, "spiral"), (2, "spiral"), (4, "rows"), (2, "rows")])
def test_each_half_channel_carries_one_group(side, pattern):
    groups = assign(side, pattern)
    channels = plan(groups, side)
    held = {}
    for (row, half, group), k in channels.items():
        assert k in (row, row + 1)
        held.setdefault((k, half), set()).add(group)
    assert all(len(found) == 1 for found in held.values())
    needed = {(row, half, groups[(column, row)]) for (column, row) in groups for half in (0, 1)
              if (column < side // 2) == (half == 0)}
    assert set(channels) == needed


def test_sixteen_unit_plan_is_point_symmetric():
    channels = plan(assign(4, "spiral"), 4)
    assert channels == {(0, 0, 3): 0, (0, 1, 3): 0, (1, 0, 0): 1, (1, 0, 2): 2, (1, 1, 1): 1, (1, 1, 2): 2,
                        (2, 0, 1): 3, (2, 0, 2): 2, (2, 1, 0): 3, (2, 1, 2): 2, (3, 0, 3): 4, (3, 1, 3): 4}
    for (row, half, group), k in channels.items():
        assert channels[(3 - row, 1 - half, group)] == 4 - k


def test_ports_and_subcircuit(arrays):
    array = arrays[(16, "spiral")]
    assert list(array.ports) == PORTS
    assert array.netlist().splitlines()[0] == f".subckt cmim_array_u16_spiral {' '.join(PORTS)}"
    assert all(array.ports[name].layer == layers.TOPMETAL1 for name in PORTS[:4])
    assert array.ports["BOT"].layer == layers.METAL5
    assert array.ports["SUB"].layer == layers.METAL1
    assert list(arrays[(4, "spiral")].ports) == ["TOP0", "TOP1", "BOT", "SUB"]


def test_units_are_equal_and_a_ring_of_dummies_ties_both_plates_to_bot(arrays):
    array = arrays[(16, "spiral")]
    assert {device.device for device in array.devices} == {"cap_cmim"}
    assert {tuple(sorted(device.params.items())) for device in array.devices} == {(("l", "6u"), ("w", "6u"))}
    dummies = [device for device in array.devices if device.group == "dummy"]
    assert len(dummies) == 20
    assert all(device.nets == ("BOT", "BOT") for device in dummies)
    edge = 5 * PITCH_X
    assert all(device.origin[0] in (0, pytest.approx(edge)) or device.origin[1] in (0, pytest.approx(5 * PITCH_Y))
               for device in dummies)
    for group, size in enumerate([2, 2, 4, 8]):
        members = [device for device in array.devices if device.group == f"TOP{group}"]
        assert len(members) == size
        assert all(device.nets == (f"TOP{group}", "BOT") for device in members)


def test_inside_each_channel_the_bottom_plate_is_only_the_middle_strap(arrays):
    array = arrays[(16, "spiral")]
    metal5 = [polygon for polygon in array.cell.polygons if (polygon.layer, polygon.datatype) == layers.METAL5]
    for k in range(5):
        # between the Metal5 edges of slot rows k and k + 1, 0.6 um beyond their MIMs
        band = gdstk.rectangle((-1.86, k * PITCH_Y + 6.6), (41.26, (k + 1) * PITCH_Y - 0.6))
        found = gdstk.boolean(metal5, band, "and")
        assert len(found) == 1
        (x0, _), (x1, _) = found[0].bounding_box()
        assert (x0 + x1) / 2 == pytest.approx(19.7) and x1 - x0 == pytest.approx(1.0)


def test_names_follow_the_parameters(arrays):
    assert arrays[(16, "spiral")].name == "cmim_array_u16_spiral"
    assert arrays[(4, "spiral")].name == "cmim_array_u4_spiral"
    assert arrays[(16, "rows")].name == "cmim_array_u16_rows"


@pytest.mark.parametrize("arguments, words", [
    ({"units": 8}, "units must be 4 or 16"),
    ({"units": 64}, "units must be 4 or 16"),
    ({"units": 0}, "units must be 4 or 16"),
    ({"units": 16.0}, "units must be 4 or 16"),
    ({"units": True}, "units must be 4 or 16"),
    ({"pattern": "ring"}, "unknown pattern 'ring'"),
    ({"pattern": "SPIRAL"}, "unknown pattern"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
])
def test_bad_parameters_raise_before_drawing(monkeypatch, arguments, words):
    monkeypatch.setattr(pcells, "make", lambda *args, **kwargs: pytest.fail("the PCells were made"))
    with pytest.raises(ParameterError, match=words):
        prim.cmim_array(**arguments)


BAD = [
    (["--units", "8"], "units must be 4 or 16"),
    (["--units", "four"], "invalid int"),
    (["--pattern", "ring"], "unknown pattern 'ring'"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("args, words", BAD, ids=[" ".join(args) for args, _ in BAD])
def test_command_stops_with_one_message_and_writes_nothing(tmp_path, args, words):
    result = subprocess.run([sys.executable, "-m", "hasmir.cli", "prim", "cmim-array", *args, "-o", "out/x.gds"],
                            cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT)})
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert list(tmp_path.iterdir()) == []


def test_lef_pins_sit_on_their_metal(arrays):
    from hasmir.lef import lef
    text = lef(arrays[(16, "spiral")])
    for name, metal in (("TOP0", "TopMetal1"), ("BOT", "Metal5"), ("SUB", "Metal1")):
        assert f"  PIN {name}\n" in text
        assert f"LAYER {metal} ;" in text.split(f"  PIN {name}\n")[1].split("END")[0]
    obs = text.split("  OBS\n")[1]
    assert "LAYER Metal5 ;" in obs and "LAYER TopMetal1 ;" in obs


@pytest.mark.parametrize("key, names, dummies", [
    ((16, "spiral"), ["TOP0/BOT", "TOP1/BOT", "TOP2/BOT", "TOP3/BOT"], 20),
    ((4, "spiral"), ["TOP0/BOT", "TOP1/BOT"], 12),
])
def test_centroid_check_passes_the_spiral_arrays(arrays, tmp_path, key, names, dummies):
    from hasmir.checks.centroid import check
    array = arrays[key]
    array.write(tmp_path / array.name)
    report = check(tmp_path / f"{array.name}.gds")
    assert report.passed, report.text()
    assert [group.name for group in report.groups] == names
    assert len(report.dummies) == dummies


def test_centroid_check_gives_the_hand_offset_of_the_rows_array(arrays, tmp_path):
    # TOP0 sits on the first two units of the bottom row, TOP3 on the top two rows:
    # one column pitch apart in x and two and a half row pitches in y.
    from hasmir.checks.centroid import check
    array = arrays[(16, "rows")]
    array.write(tmp_path / array.name)
    report = check(tmp_path / f"{array.name}.gds")
    assert not report.passed
    [offset] = report.offsets
    assert (offset.first, offset.second) == ("TOP0/BOT", "TOP3/BOT")
    assert offset.dx == pytest.approx(PITCH_X) and offset.dy == pytest.approx(2.5 * PITCH_Y)
