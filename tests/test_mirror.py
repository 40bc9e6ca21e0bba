import pytest

from hasmir import ParameterError, prim
from hasmir.pdk import layers
from hasmir.prim.mirror import order


def centre(slots, branch):
    places = [i for i, slot in enumerate(slots) if slot == branch]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [(1, 2, 2), (2, 4, 4), (3, 2), (2, 2), (1, 4, 4, 2), (5, 2, 2, 4)])
def test_centroid_order_puts_every_branch_on_the_middle(counts):
    slots = order(counts, centroid=True)
    assert [slots.count(branch) for branch in range(len(counts))] == list(counts)
    middle = (len(slots) - 1) / 2
    assert all(centre(slots, branch) == middle for branch in range(len(counts)))


def test_one_two_two_is_interdigitated_with_the_input_in_the_middle():
    assert order((1, 2, 2), centroid=True) == [2, 1, 0, 1, 2]


def test_without_centroid_the_branches_are_dealt_in_turn():
    slots = order((1, 2, 2), centroid=False)
    assert slots == [0, 1, 2, 1, 2]
    assert centre(slots, 1) != centre(slots, 2)


@pytest.fixture(scope="module")
def mirrors():
    return {dev: prim.mirror(dev=dev, ratio="1:2:2", centroid=True, dummies=1)
            for dev in ("sg13_hv_nmos", "sg13_hv_pmos")}


def test_ports_and_subcircuit(mirrors):
    for mirror in mirrors.values():
        assert list(mirror.ports) == ["D0", "D1", "D2", "G", "S", "B"]
        assert mirror.netlist().splitlines()[0] == f".subckt {mirror.name} D0 D1 D2 G S B"
        assert mirror.ports["B"].layer == layers.METAL1
        assert all(mirror.ports[name].layer == layers.METAL2 for name in ("D0", "D1", "D2", "G", "S"))


def test_units_are_equal_and_dummies_sit_at_both_ends(mirrors):
    for dev, mirror in mirrors.items():
        devices = sorted(mirror.devices, key=lambda device: device.origin[0])
        assert {device.device for device in devices} == {dev}
        assert {tuple(sorted(device.params.items())) for device in devices} == {(("l", "2u"), ("ng", "1"), ("w", "2u"))}
        assert [device.group for device in devices] == ["dummy", "D2", "D1", "D0", "D1", "D2", "dummy"]
        assert devices[0].nets == devices[-1].nets == ("S", "S", "S", "B")
        assert all(device.nets == (device.group, "G", "S", "B") for device in devices[1:-1])


def test_pmos_row_sits_in_one_nwell_and_nmos_row_in_none(mirrors):
    assert mirrors["sg13_hv_pmos"].cell.get_polygons(layer=layers.NWELL[0], datatype=layers.NWELL[1], depth=0)
    assert not mirrors["sg13_hv_nmos"].cell.get_polygons(layer=layers.NWELL[0], datatype=layers.NWELL[1])


def test_names_follow_the_parameters():
    assert prim.mirror(ratio="2:2", centroid=False, dummies=0).name == "mirror_hvn_2_2"
    assert prim.mirror(dev="sg13_hv_pmos", ratio="1:2", centroid=True, dummies=2).name == "mirror_hvp_1_2_cc_d2"


@pytest.mark.parametrize("arguments, words", [
    ({"ratio": "2:1:1", "centroid": True}, "common centroid"),
    ({"ratio": "1:1", "centroid": False, "dev": "sg13_lv_nmos"}, "unknown device"),
    ({"kit": "nokit"}, "unknown kit"),
])
def test_bad_parameters_raise_before_drawing(arguments, words):
    with pytest.raises(ParameterError, match=words):
        prim.mirror(**arguments)


def test_centroid_check_passes_both_mirrors(mirrors, tmp_path):
    from hasmir.checks.centroid import check
    for mirror in mirrors.values():
        mirror.write(tmp_path / mirror.name)
        report = check(tmp_path / f"{mirror.name}.gds")
        assert report.passed, report.text()
        assert [group.name for group in report.groups] == ["D0/G/S", "D1/G/S", "D2/G/S"]
        assert len(report.dummies) == 2


def test_centroid_check_gives_the_hand_offset_of_a_dealt_mirror(tmp_path):
    # Dealt in turn, D0 sits on slot 1, D1 on slots 2 and 4, D2 on 3 and 5: D0 to D2 is three unit pitches.
    from hasmir.checks.centroid import check
    from hasmir.prim.mirror import UNIT_GAP
    mirror = prim.mirror(ratio="1:2:2", centroid=False, dummies=1)
    mirror.write(tmp_path / mirror.name)
    report = check(tmp_path / f"{mirror.name}.gds")
    assert not report.passed
    pitch = 2.68 + UNIT_GAP
    [offset] = report.offsets
    assert (offset.first, offset.second) == ("D0/G/S", "D2/G/S")
    assert offset.dx == pytest.approx(3 * pitch) and offset.dy == 0
