import gdstk
import pytest

from hasmir import ParameterError, prim
from hasmir.pdk import layers
from hasmir.prim.hbt_pair import BASE, BOX, COLLECTOR, PITCH

PORTS = {"ptap": ["CA", "CB", "BA", "BB", "EA", "EB", "SUB"],
         "nwell": ["CA", "CB", "BA", "BB", "EA", "EB", "RING", "SUB"]}


def labels(component):
    return {(label.text, label.layer, label.texttype): label.origin for label in component.cell.labels}


def test_ports_are_fixed_names_in_order(pairs):
    for ring, pair in pairs.items():
        assert list(pair.ports) == PORTS[ring]
        assert pair.netlist().splitlines()[0] == f".subckt {pair.name} {' '.join(PORTS[ring])}"


def test_ports_sit_on_their_metal_and_are_labelled_in_the_top_cell(pairs):
    expected = {"CA": layers.METAL2, "CB": layers.METAL2, "BA": layers.METAL2, "BB": layers.METAL2,
                "EA": layers.METAL3, "EB": layers.METAL3, "RING": layers.METAL1, "SUB": layers.METAL1}
    for pair in pairs.values():
        found = labels(pair)
        for name, port in pair.ports.items():
            assert port.layer == expected[name]
            origin = found[(name, *layers.label(port.layer))]
            x0, y0, x1, y1 = port.rect
            assert x0 <= origin[0] <= x1 and y0 <= origin[1] <= y1


def test_each_emitter_is_its_own_instance_in_the_pattern():
    pair = prim.hbt_pair(emitters=6, pattern="ABBAAB", ring="ptap")
    references = sorted(pair.cell.references, key=lambda ref: ref.origin[0])
    assert len(references) == 6
    assert len({ref.cell.name for ref in references}) == 1
    assert "".join(device.group for device in sorted(pair.devices, key=lambda d: d.origin[0])) == "ABBAAB"
    assert all(device.params["Nx"] == "1" for device in pair.devices)
    assert [ref.origin[0] for ref in references] == pytest.approx([i * PITCH for i in range(6)])


def test_dummies_sit_at_both_ends_with_every_terminal_on_sub():
    pair = prim.hbt_pair(emitters=4, pattern="ABBA", ring="nwell", dummies=1)
    ordered = sorted(pair.devices, key=lambda device: device.origin[0])
    assert [device.group for device in ordered] == ["dummy", "A", "B", "B", "A", "dummy"]
    assert all(device.nets == ("SUB",) * 4 for device in ordered if device.group == "dummy")


def test_same_parameters_give_the_same_ports():
    first = prim.hbt_pair(emitters=4, pattern="ABBA", ring="nwell")
    second = prim.hbt_pair(emitters=4, pattern="ABBA", ring="nwell")
    assert first.ports == second.ports


def test_ptap_pair_has_its_ring_as_sub_and_no_ring_label(pairs):
    ptap = pairs["ptap"]
    assert "RING" not in ptap.ports
    assert "RING" not in {label.text for label in ptap.cell.labels}
    assert ptap.netlist().splitlines()[0].split()[2:] == ["CA", "CB", "BA", "BB", "EA", "EB", "SUB"]


def test_outer_ring_of_the_nwell_pair_is_its_own_net(pairs):
    nwell = pairs["nwell"]
    assert nwell.ports["RING"].rect != nwell.ports["SUB"].rect
    assert nwell.ports["RING"].rect[1] < nwell.ports["SUB"].rect[1] - 1


@pytest.mark.parametrize("kwargs", [dict(emitters=4, pattern="ABAB", ring="nwell", kit="nokit"),
                                    dict(emitters=4, pattern="ABB"), dict(emitters=2, pattern="AA")])
def test_bad_parameters_raise_before_any_kit_call(kwargs, monkeypatch):
    monkeypatch.setattr("hasmir.pdk.pcells.make", lambda *a, **k: pytest.fail("PCells were made"))
    with pytest.raises(ParameterError):
        prim.hbt_pair(**kwargs)


def test_written_views_agree(tmp_path, pairs):
    pair = pairs["nwell"]
    pair.write(tmp_path / "pair.gds")
    library = gdstk.read_gds(str(tmp_path / "pair.gds"))
    assert pair.name in [cell.name for cell in library.top_level()]
    assert (tmp_path / "pair.spice").read_text().count("npn13G2") == 4


def test_kit_pcell_is_drawn_as_the_generator_expects(pairs):
    kit_cell = pairs["ptap"].cell.references[0].cell
    (x0, y0), (x1, y1) = kit_cell.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx(BOX)
    pins = [polygon.bounding_box() for polygon in kit_cell.polygons if (polygon.layer, polygon.datatype) == layers.pin(layers.METAL1)]
    boxes = [tuple(v for point in pin for v in point) for pin in pins]
    for wanted in (COLLECTOR, BASE):
        assert any(box == pytest.approx(wanted) for box in boxes), boxes
