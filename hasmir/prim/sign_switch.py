"""Sign switch: four hv NMOS that send a pair's collectors to SP and SN straight or crossed."""

from ..component import Device, Drawing, snap
from ..errors import ParameterError
from ..pdk import KIT, check_kit, layers, pcells, rules
from ..pdk.rules import GRID
from .ring import draw_ring, implant_margin

PORTS = ("CA", "CB", "SP", "SN", "SG", "SGB", "VSS")
DEVICE = "sg13_hv_nmos"

# collector, gate and summing node of each switch
SWITCHES = {
    "A": ("CA", "SG", "SP"),
    "B": ("CB", "SG", "SN"),
    "C": ("CA", "SGB", "SN"),
    "D": ("CB", "SGB", "SP"),
}
# One row of fingers on shared diffusion, point-symmetric about its middle.
ORDER = "ACBDDBCA"
STRAIGHT, CROSSED = "SG", "SGB"

# Two um fingers leave room for the four Metal2 buses over the channel.
W, L = 2.0, 0.45
MIN_L, MAX_SIZE = 0.45, 10.0

# Metal2 buses over the channel, one via pad wide
BUS = rules.VIA_SIZE + 2 * rules.METAL_ENCLOSE_VIA
BUS_PITCH = BUS + 0.21      # M2.b
MIN_W = round(4 * BUS_PITCH, 3)

# Gate contacts sit 0.23 um off the Activ (Cnt.e asks 0.14), so that the Metal1 gate bus over them
# keeps M1.b from the ends of the strips.
CONT_OFF = 0.23
POLY_ENCLOSE_CONT = 0.07
M1_ENCLOSE_CONT = 0.05

# ring Activ at TGO.b from the thick oxide
RING_GAP = 0.27 - implant_margin("ptap")


def strip_nets(order):
    """Net of every diffusion strip, left to right, with each finger sharing its strips with its neighbours."""
    nets = ["SP"]
    for letter in order:
        collector, _, summing = SWITCHES[letter]
        if nets[-1] not in (collector, summing):
            raise RuntimeError(f"finger order {order!r} can't share diffusion: {letter} does not reach {nets[-1]}")
        nets.append(summing if nets[-1] == collector else collector)
    return nets


def check(w, l, kit):
    check_kit(kit)
    for label, size, low in (("w", w, MIN_W), ("l", l, MIN_L)):
        if isinstance(size, bool) or not isinstance(size, (int, float)):
            raise ParameterError(f"{label} must be a number of um, not {size!r}")
        if not low <= size <= MAX_SIZE or abs(round(size / GRID) * GRID - size) > 1e-9:
            raise ParameterError(f"{label} must be {low} um to {MAX_SIZE} um on the {GRID} um grid, not {size}")


def default_name(w, l):
    if (w, l) == (W, L):
        return "sign_switch"
    return f"sign_switch_w{w:g}_l{l:g}".replace(".", "p")


def sign_switch(w: float = W, l: float = L, kit: str = KIT, name: str | None = None):
    """Sign switch of eight w by l um hv NMOS fingers, two a switch; ports CA CB SP SN SG SGB VSS."""
    check(w, l, kit)
    name = name or default_name(w, l)
    variant = pcells.Variant.of(DEVICE, w=f"{round(len(ORDER) * w, 6):g}u", l=f"{l:g}u", ng=str(len(ORDER)))
    kit_cell = pcells.cell(variant, kit)
    row = _row_geometry(kit_cell)
    nets = strip_nets(ORDER)

    drawing = Drawing(name)
    drawing.place(kit_cell, 0.0, 0.0)
    centres = [snap((x0 + x1) / 2) for x0, _, x1, _ in row["strips"]]
    left, right = centres[0] - BUS / 2, centres[-1] + BUS / 2
    rects = {}

    # summing and collector buses over the channel
    _, bottom, _, top = row["activ"]
    for index, net in enumerate(("SP", "CA", "CB", "SN")):
        y = snap(bottom + (top - bottom) * (2 * index + 1) / 8)
        rects[net] = drawing.rect(layers.METAL2, left, y - BUS / 2, right, y + BUS / 2)
        for x, strip_net in zip(centres, nets):
            if strip_net == net:
                drawing.via(layers.METAL1, layers.METAL2, layers.VIA1, x, y)

    # gate buses, straight below the row and crossed above
    rects[STRAIGHT] = _gate_bus(drawing, row, STRAIGHT, left, right, below=True)
    rects[CROSSED] = _gate_bus(drawing, row, CROSSED, left, right, below=False)

    devices = []
    made = {}
    for (gx0, _, gx1, _), letter in zip(row["gates"], ORDER):
        made[letter] = made.get(letter, 0) + 1
        collector, gate, summing = SWITCHES[letter]
        group = "/".join((collector, gate, summing))
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}
        devices.append(Device(f"M{letter}{made[letter]}", DEVICE, group, (summing, gate, collector, "VSS"), params,
                              (snap((gx0 + gx1) / 2), snap((bottom + top) / 2))))

    # substrate tie
    ox0, oy0, ox1, oy1 = row["oxide"]
    rects["VSS"], _ = draw_ring(drawing, "ptap", ox0 - RING_GAP, oy0 - RING_GAP, ox1 + RING_GAP, oy1 + RING_GAP)

    for port in PORTS:
        layer = layers.METAL2 if port in ("CA", "CB", "SP", "SN") else layers.METAL1
        drawing.port(port, layer, rects[port])
    return drawing.component(name, devices)


def _row_geometry(kit_cell):
    """Boxes of the PCell's Activ, gates, Metal1 strips and oxide, left to right."""
    def boxes(layer):
        found = kit_cell.get_polygons(layer=layer[0], datatype=layer[1])
        return sorted(tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in found)

    activ = max(boxes(layers.ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = boxes(layers.GATPOLY)
    strips = boxes(layers.METAL1)
    oxide = boxes(layers.THICKGATEOX)
    if len(gates) != len(ORDER) or len(strips) != len(ORDER) + 1 or len(oxide) != 1:
        raise RuntimeError(f"the kit's {kit_cell.name} is not the {len(ORDER)}-finger row that the sign switch expects")
    return {"activ": activ, "gates": gates, "strips": strips, "oxide": oxide[0]}


def _gate_bus(drawing, row, net, left, right, below):
    """Poly contacts on the gates of one net and the Metal1 bus over them."""
    _, bottom, _, top = row["activ"]
    if below:
        near = bottom - CONT_OFF
        far = near - rules.CONT_SIZE
    else:
        near = top + CONT_OFF
        far = near + rules.CONT_SIZE
    edge = bottom if below else top
    outward = -1 if below else 1
    for (gx0, _, gx1, _), letter in zip(row["gates"], ORDER):
        if SWITCHES[letter][1] != net:
            continue
        centre = snap((gx0 + gx1) / 2)
        drawing.rect(layers.GATPOLY, gx0, edge, gx1, far + outward * POLY_ENCLOSE_CONT)
        drawing.rect(layers.CONT, centre - rules.CONT_SIZE / 2, near, centre + rules.CONT_SIZE / 2, far)
    return drawing.rect(layers.METAL1, left, near - outward * M1_ENCLOSE_CONT, right, far + outward * M1_ENCLOSE_CONT)
