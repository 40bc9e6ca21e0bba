"""Matched npn13G2 pair: one Nx=1 instance per emitter, placed in a pattern."""

from ..component import Device, Drawing
from ..errors import ParameterError
from ..pdk import KIT, check_kit, layers, pcells, rules
from . import ring as rings

PORTS = {"ptap": ("CA", "CB", "BA", "BB", "EA", "EB", "SUB"),
         "nwell": ("CA", "CB", "BA", "BB", "EA", "EB", "RING", "SUB")}
PARAMS = {"Nx": "1", "le": "0.9u", "we": "0.07u"}

# npn13G2 PCell geometry about its origin, as the kit draws it for Nx=1
BOX = (-3.35, -3.33, 3.35, 3.78)
COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
BASE = (-0.975, -1.26, 0.975, -1.02)

PITCH = BOX[2] - BOX[0]
BUS = 0.6
GAP = 0.4
STUB = 0.5


def check(emitters, pattern, ring, kit, dummies):
    check_kit(kit)
    rings.check_type(ring)
    if not isinstance(emitters, int) or emitters < 2 or emitters % 2:
        raise ParameterError(f"emitters must be an even number of 2 or more, not {emitters!r}")
    if not isinstance(dummies, int) or dummies < 0:
        raise ParameterError(f"dummies must be 0 or more, not {dummies!r}")
    pattern = (pattern or "").upper()
    if len(pattern) != emitters or set(pattern) - {"A", "B"}:
        raise ParameterError(f"pattern {pattern!r} must have {emitters} letters, each A or B")
    if pattern.count("A") != pattern.count("B"):
        raise ParameterError(f"pattern {pattern!r} must hold as many A as B")
    return pattern


def default_name(emitters, pattern, ring, dummies):
    name = f"hbt_pair_e{emitters}_{pattern.lower()}_{ring}"
    return name + (f"_d{dummies}" if dummies else "")


def hbt_pair(emitters: int = 4, pattern: str = "ABBA", ring: str = "ptap", kit: str = KIT, dummies: int = 0,
             name: str | None = None):
    """Matched npn13G2 pair in a guard ring; ports CA CB BA BB EA EB SUB, and RING for an nwell ring."""
    pattern = check(emitters, pattern, ring, kit, dummies)
    name = name or default_name(emitters, pattern, ring, dummies)
    variant = pcells.Variant.of("npn13G2", **PARAMS)
    kit_cell = pcells.cell(variant, kit)

    drawing = Drawing(name)
    slots = ["D"] * dummies + list(pattern) + ["D"] * dummies
    xs = [i * PITCH for i in range(len(slots))]

    # buses, from the devices outward: collectors above, bases below, emitters outermost on Metal3
    y_ca = BOX[3] + GAP
    y_cb = y_ca + BUS + GAP
    y_ea = y_cb + BUS + GAP
    y_ba = BOX[1] - GAP - BUS
    y_bb = y_ba - GAP - BUS
    y_eb = y_bb - GAP - BUS
    left, right = xs[0] + BOX[0], xs[-1] + BOX[2]
    bus = {
        "CA": (layers.METAL2, y_ca), "CB": (layers.METAL2, y_cb), "EA": (layers.METAL3, y_ea),
        "BA": (layers.METAL2, y_ba), "BB": (layers.METAL2, y_bb), "EB": (layers.METAL3, y_eb),
    }
    rects = {net: drawing.rect(layer, left, y, right, y + BUS) for net, (layer, y) in bus.items()}
    clear = (left - GAP, y_eb - GAP, right + GAP, y_ea + BUS + GAP)

    devices = []
    count = {"A": 0, "B": 0, "D": 0}
    for index, (x, slot) in enumerate(zip(xs, slots)):
        drawing.place(kit_cell, x, 0.0)
        count[slot] += 1
        if slot == "D":
            devices.append(Device(f"QD{count[slot]}", "npn13G2", "dummy", ("SUB",) * 4, dict(PARAMS), (x, 0.0)))
            _tie_dummy(drawing, x, clear, to_left=index < dummies)
            continue
        devices.append(Device(f"Q{slot}{count[slot]}", "npn13G2", slot, (f"C{slot}", f"B{slot}", f"E{slot}", "SUB"),
                              dict(PARAMS), (x, 0.0)))
        _collector_and_base(drawing, x, bus[f"C{slot}"][1], bus[f"B{slot}"][1])
        _emitter(drawing, x, bus[f"E{slot}"][1])

    # The inner ptap ring is the substrate tie and the SUB port, so a ptap pair has no RING port.
    # An nwell ring goes around it as a net of its own.
    _, rects["SUB"] = rings.draw_ring(drawing, "ptap", *clear)
    if ring == "nwell":
        grow = rings.width("ptap") + rules.WELL_GAP
        rects["RING"], _ = rings.draw_ring(drawing, "nwell", clear[0] - grow, clear[1] - grow, clear[2] + grow, clear[3] + grow)

    for port in PORTS[ring]:
        layer = layers.METAL1 if port in ("RING", "SUB") else bus[port][0]
        drawing.port(port, layer, rects[port])
    return drawing.component(name, devices)


def _collector_and_base(drawing, x, y_c, y_b):
    drawing.rect(layers.METAL1, x - STUB / 2, COLLECTOR[1], x + STUB / 2, y_c + BUS)
    drawing.via(layers.METAL1, layers.METAL2, layers.VIA1, x, y_c + BUS / 2)
    drawing.rect(layers.METAL1, x - STUB / 2, y_b, x + STUB / 2, BASE[3])
    drawing.via(layers.METAL1, layers.METAL2, layers.VIA1, x, y_b + BUS / 2)


def _emitter(drawing, x, y_e):
    drawing.via(layers.METAL2, layers.METAL3, layers.VIA2, x, 0.0, across=2, up=2)
    drawing.rect(layers.METAL3, x - BUS / 2, 0.0, x + BUS / 2, y_e + BUS if y_e > 0 else y_e)


def _tie_dummy(drawing, x, clear, to_left):
    """Collector, base and emitter of a dummy run to the substrate ring on Metal1."""
    reach = rings.implant_margin("ptap") + rings.ACTIV_WIDTH / 2
    drawing.rect(layers.METAL1, x - STUB / 2, COLLECTOR[1], x + STUB / 2, clear[3] + reach)
    drawing.rect(layers.METAL1, x - STUB / 2, clear[1] - reach, x + STUB / 2, BASE[3])
    edge = clear[0] - reach if to_left else clear[2] + reach
    drawing.rect(layers.METAL1, x, -0.3, edge, 0.3)
