import gdstk
import pytest

from hasmir import ParameterError, prim
from hasmir.pdk import layers


def merged(component, layer):
    polygons = [p for p in component.cell.polygons if (p.layer, p.datatype) == layer]
    return gdstk.boolean(polygons, [], "or")


@pytest.mark.parametrize("kind, implant", [("ptap", layers.PSD), ("nwell", layers.NWELL)])
def test_lone_ring_is_one_closed_ring_on_each_layer(kind, implant):
    ring = prim.ring(kind=kind, around=(6.0, 4.0))
    for layer in (layers.ACTIV, layers.METAL1, implant):
        pieces = merged(ring, layer)
        assert len(pieces) == 1, layer
        (x0, y0), (x1, y1) = pieces[0].bounding_box()
        # A closed frame covers less than its box: the clear box is left open inside it.
        assert pieces[0].area() < (x1 - x0) * (y1 - y0) - 6.0 * 4.0 + 1e-6
        assert not gdstk.inside([(3.0, 2.0)], pieces[0])[0]


def test_clear_box_holds_no_ring_shape():
    ring = prim.ring(kind="nwell", around=(6.0, 4.0))
    for polygon in ring.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert x1 <= 0 or x0 >= 6.0 or y1 <= 0 or y0 >= 4.0 or (x0 < 0 and x1 > 6.0 and y0 < 0 and y1 > 4.0), polygon


def test_ring_port():
    ring = prim.ring(kind="ptap", around=(6.0, 4.0))
    assert list(ring.ports) == ["RING"]
    assert ring.ports["RING"].layer == layers.METAL1


def test_unknown_ring_type():
    with pytest.raises(ParameterError, match="unknown ring type"):
        prim.ring(kind="deepnwell")
