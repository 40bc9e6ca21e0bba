"""Current mirror of equal hv MOS unit fingers, with every branch on one centroid."""

from ..component import Device, Drawing
from ..errors import ParameterError
from ..pdk import KIT, check_kit, layers, pcells, rules
from . import ring as rings
from .placement import centred_order, parse_ratio

DEVICES = {"sg13_hv_nmos": ("hvn", "ptap"), "sg13_hv_pmos": ("hvp", "nwell")}
MIN_SIZE = 0.5

UNIT_GAP = 0.8      # pSD.b between the PMOS units' own pSD asks 0.67 here
BUS = 0.5
BUS_GAP = 0.4
MARGIN = 0.5

# gate contact below the channel
CONT_BELOW = 0.2    # Cnt.e asks 0.14 from Activ
POLY_ENCLOSE_CONT = 0.07
M1_ENCLOSE_CONT = 0.05
STRIP = 0.16


def check(dev, ratio, centroid, dummies, w, l, kit):
    check_kit(kit)
    if dev not in DEVICES:
        raise ParameterError(f"unknown device {dev!r} for a mirror: use one of {', '.join(DEVICES)}")
    counts = parse_ratio(ratio, "branches", "1:2:2")
    if centroid and sum(count % 2 for count in counts) > 1:
        raise ParameterError(f"ratio {ratio!r} can't be placed in common centroid on one row: "
                             "at most one branch may have an odd number of units")
    if not isinstance(dummies, int) or dummies < 0:
        raise ParameterError(f"dummies must be 0 or more, not {dummies!r}")
    for label, size in (("w", w), ("l", l)):
        if not size >= MIN_SIZE or abs(round(size / rules.GRID) * rules.GRID - size) > 1e-9:
            raise ParameterError(f"{label} must be {MIN_SIZE} um or more on the {rules.GRID} um grid, not {size}")
    return counts


def order(counts, centroid):
    """Branch index of every unit slot, left to right."""
    if not centroid:
        remaining = list(counts)
        slots = []
        while any(remaining):
            for branch, left in enumerate(remaining):
                if left:
                    slots.append(branch)
                    remaining[branch] -= 1
        return slots

    return centred_order(counts)


def default_name(dev, counts, centroid, dummies):
    name = f"mirror_{DEVICES[dev][0]}_{'_'.join(map(str, counts))}"
    return name + ("_cc" if centroid else "") + (f"_d{dummies}" if dummies else "")


def mirror(dev: str = "sg13_hv_nmos", ratio: str = "1:2:2", centroid: bool = True, dummies: int = 1,
           w: float = 2.0, l: float = 2.0, kit: str = KIT, name: str | None = None):
    """Mirror of equal w by l um unit fingers in the given branch ratio; ports D0 .. Dn, G, S, B."""
    counts = check(dev, ratio, centroid, dummies, w, l, kit)
    name = name or default_name(dev, counts, centroid, dummies)
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}
    variant = pcells.Variant.of(dev, **params)
    kit_cell = pcells.cell(variant, kit)
    unit = _unit_geometry(kit_cell)

    drawing = Drawing(name)
    slots = ["dummy"] * dummies + order(counts, centroid) + ["dummy"] * dummies
    pitch = unit["activ"][2] - unit["activ"][0] + UNIT_GAP
    xs = [i * pitch for i in range(len(slots))]
    drains = [f"D{branch}" for branch in range(len(counts))]
    ports = (*drains, "G", "S", "B")

    # buses: gate below the row, source then drains above it
    activ_top = unit["activ"][3]
    y_gate = unit["gate"][1] - CONT_BELOW - rules.CONT_SIZE - 0.4 - BUS
    y_bus = {"S": activ_top + MARGIN}
    for index, drain in enumerate(drains):
        y_bus[drain] = y_bus["S"] + (index + 1) * (BUS + BUS_GAP)
    y_bus["G"] = y_gate
    left, right = xs[0] + unit["activ"][0], xs[-1] + unit["activ"][2]
    rects = {net: drawing.rect(layers.METAL2, left, y, right, y + BUS) for net, y in y_bus.items()}

    devices = []
    made = {}
    for x, slot in zip(xs, slots):
        drawing.place(kit_cell, x, 0.0)
        made[slot] = made.get(slot, 0) + 1
        if slot == "dummy":
            devices.append(Device(f"MDUM{made[slot]}", dev, "dummy", ("S", "S", "S", "B"), dict(params), (x, 0.0)))
            _gate_contact(drawing, unit, x, None)
            _strip_to_bus(drawing, unit["source"], x, activ_top, y_bus["S"])
            _strip_to_bus(drawing, unit["drain"], x, activ_top, y_bus["S"])
            _gate_to_source(drawing, unit, x)
            continue
        drain = drains[slot]
        devices.append(Device(f"M{slot}_{made[slot]}", dev, drain, (drain, "G", "S", "B"), dict(params), (x, 0.0)))
        _gate_contact(drawing, unit, x, y_gate)
        _strip_to_bus(drawing, unit["source"], x, activ_top, y_bus["S"])
        _strip_to_bus(drawing, unit["drain"], x, activ_top, y_bus[drain])

    # one thick-oxide region over the row; a PMOS row sits in one NWell
    boxes = [(x + unit["oxide"][0], unit["oxide"][1], x + unit["oxide"][2], unit["oxide"][3]) for x in xs]
    drawing.rect(layers.THICKGATEOX, min(b[0] for b in boxes), min(b[1] for b in boxes),
                 max(b[2] for b in boxes), max(b[3] for b in boxes))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    clear = (x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN)
    kind = DEVICES[dev][1]
    if kind == "nwell":
        drawing.rect(layers.NWELL, *clear)
    rects["B"], _ = rings.draw_ring(drawing, kind, *clear)

    for port in ports:
        drawing.port(port, layers.METAL1 if port == "B" else layers.METAL2, rects[port])
    return drawing.component(name, devices)


def _unit_geometry(kit_cell):
    """Bounding boxes of the PCell's Activ, gate, both Metal1 strips and oxide, about its origin."""
    def boxes(layer):
        found = kit_cell.get_polygons(layer=layer[0], datatype=layer[1])
        return sorted(tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in found)

    activ = max(boxes(layers.ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gate = boxes(layers.GATPOLY)
    strips = boxes(layers.METAL1)
    oxide = boxes(layers.THICKGATEOX)
    if len(gate) != 1 or len(strips) != 2 or len(oxide) != 1:
        raise RuntimeError(f"the kit's {kit_cell.name} is not the one-finger device that the mirror expects")
    return {"activ": activ, "gate": gate[0], "source": strips[0], "drain": strips[1], "oxide": oxide[0]}


def _gate_contact(drawing, unit, x, y_gate):
    gx0, gy0, gx1, _ = unit["gate"]
    centre = x + (gx0 + gx1) / 2
    top = unit["activ"][1] - CONT_BELOW
    bottom = top - rules.CONT_SIZE
    drawing.rect(layers.GATPOLY, x + gx0, bottom - POLY_ENCLOSE_CONT, x + gx1, gy0 + 0.01)
    drawing.rect(layers.CONT, centre - rules.CONT_SIZE / 2, bottom, centre + rules.CONT_SIZE / 2, top)
    half = rules.CONT_SIZE / 2 + M1_ENCLOSE_CONT
    pad_bottom = bottom - M1_ENCLOSE_CONT
    if y_gate is not None:
        via_y = y_gate + BUS / 2
        drawing.rect(layers.METAL1, centre - half, via_y, centre + half, top + M1_ENCLOSE_CONT)
        drawing.via(layers.METAL1, layers.METAL2, layers.VIA1, centre, via_y)
    else:
        drawing.rect(layers.METAL1, centre - half, pad_bottom, centre + half, top + M1_ENCLOSE_CONT)


def _gate_to_source(drawing, unit, x):
    """A dummy's gate pad joined to its source strip on Metal1."""
    sx0, _, sx1, _ = unit["source"]
    gx0, _, gx1, _ = unit["gate"]
    top = unit["activ"][1] - CONT_BELOW + M1_ENCLOSE_CONT
    bottom = top - rules.CONT_SIZE - 2 * M1_ENCLOSE_CONT
    drawing.rect(layers.METAL1, x + sx0, bottom, x + (gx0 + gx1) / 2, top)
    drawing.rect(layers.METAL1, x + sx0, bottom, x + sx1, unit["activ"][1] + 0.01)


def _strip_to_bus(drawing, strip, x, top, y_bus):
    sx0, _, sx1, _ = strip
    centre = x + (sx0 + sx1) / 2
    drawing.rect(layers.METAL1, x + sx0, top - 0.01, x + sx1, y_bus + BUS)
    drawing.via(layers.METAL1, layers.METAL2, layers.VIA1, centre, y_bus + BUS / 2)
