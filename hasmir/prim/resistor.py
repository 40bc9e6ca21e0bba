"""Matched rppd resistors of equal straight segments, interdigitated on one centroid."""

from math import gcd

from ..component import Device, Drawing
from ..errors import ParameterError
from ..pdk import KIT, check_kit, layers, pcells, rules
from .placement import centred_order, parse_ratio
from .ring import ACTIV_WIDTH, draw_ring, implant_margin

DEVICES = ("rppd",)
POLYRES = (128, 0)
MIN_WIDTH = 0.5     # Rppd.a
MIN_LENGTH = 0.5

# A 45.6 um segment is 23.3 kOhm at tt, so Rx of 233 kOhm is 10 segments and RD of 420 kOhm is 18, both even.
WIDTH = 0.5
LENGTH = 45.6

# Neighbours share one pSD, SalBlock and EXTBlock. Over 0.36 um the pSD would part, closer than pSD.b allows.
GAP = 0.3
TRACK = 0.4
TRACK_GAP = 0.4
MARGIN = 0.5

PAD = rules.VIA_SIZE + 2 * rules.METAL_ENCLOSE_VIA


def check(dev, ratio, segments, dummies, w, l, kit):
    check_kit(kit)
    if dev not in DEVICES:
        raise ParameterError(f"unknown device {dev!r} for a resistor: only {', '.join(DEVICES)} is drawn")
    parts = parse_ratio(ratio, "resistors", "1:1")
    if not isinstance(segments, int) or segments < 2 or segments % sum(parts):
        raise ParameterError(f"segments must be a whole multiple of {sum(parts)} to split in the ratio {ratio}, "
                             f"not {segments!r}")
    counts = tuple(part * segments // sum(parts) for part in parts)
    if sum(count % 2 for count in counts) > 1:
        raise ParameterError(f"ratio {ratio} with {segments} segments can't be placed in common centroid on one row: "
                             f"at most one resistor may have an odd number of segments, not {counts}")
    if not isinstance(dummies, int) or dummies < 0:
        raise ParameterError(f"dummies must be 0 or more, not {dummies!r}")
    for label, size, least in (("w", w, MIN_WIDTH), ("l", l, MIN_LENGTH)):
        if not size >= least or abs(round(size / rules.GRID) * rules.GRID - size) > 1e-9:
            raise ParameterError(f"{label} must be {least} um or more on the {rules.GRID} um grid, not {size}")
    return counts


def order(counts):
    """Resistor index of every segment slot, left to right, every resistor centred on the middle."""
    return centred_order(counts)


def default_name(dev, counts, segments, dummies, w, l):
    parts = _reduced(counts)
    name = f"resistor_{dev}_{'_'.join(map(str, parts))}_s{segments}" + (f"_d{dummies}" if dummies else "")
    if w != WIDTH:
        name += f"_w{_size_tag(w)}"
    if l != LENGTH:
        name += f"_l{_size_tag(l)}"
    return name


def resistor(dev: str = "rppd", ratio: str = "1:1", segments: int = 8, dummies: int = 1, w: float = WIDTH,
             l: float = LENGTH, kit: str = KIT, name: str | None = None):
    """Resistors of equal w by l um rppd segments in series, in the given ratio; ports R0A R0B R1A R1B .. SUB."""
    counts = check(dev, ratio, segments, dummies, w, l, kit)
    name = name or default_name(dev, counts, segments, dummies, w, l)
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}
    variant = pcells.Variant.of(dev, **params)
    kit_cell = pcells.cell(variant, kit)
    unit = _segment_geometry(kit_cell)

    drawing = Drawing(name)
    slots = ["dummy"] * dummies + order(counts) + ["dummy"] * dummies
    pitch = w + GAP
    xs = [i * pitch for i in range(len(slots))]
    ports = [f"R{index}{end}" for index in range(len(counts)) for end in "AB"]

    # segments in series, each chain turning at alternate ends
    devices = []
    heads = {}
    for index in range(len(counts)):
        places = [slot for slot, owner in enumerate(slots) if owner == index]
        nodes = [f"R{index}A"] + [f"r{index}_{j}" for j in range(1, len(places))] + [f"R{index}B"]
        for j, slot in enumerate(places):
            first, second = nodes[j], nodes[j + 1]
            bottom, top = (first, second) if j % 2 == 0 else (second, first)
            heads.setdefault(bottom, []).append(("bottom", slot))
            heads.setdefault(top, []).append(("top", slot))
            devices.append(Device(f"R{index}_{j + 1}", dev, f"R{index}", (first, second, "SUB"), dict(params),
                                  (xs[slot], 0.0)))
    for number, slot in enumerate(slot for slot, owner in enumerate(slots) if owner == "dummy"):
        devices.append(Device(f"RDUM{number + 1}", dev, "dummy", ("SUB", "SUB", "SUB"), dict(params), (xs[slot], 0.0)))
    for x in xs:
        drawing.place(kit_cell, x, 0.0)

    # tracks: joints nearest the heads, then one bus for each port
    active = [slot for slot, owner in enumerate(slots) if owner != "dummy"]
    span = (xs[active[0]] + unit["bottom"][0], xs[active[-1]] + unit["bottom"][2])
    joints = sorted((ends[0][0], min(slot for _, slot in ends), max(slot for _, slot in ends), net)
                    for net, ends in heads.items() if net not in ports)
    tracks = {"bottom": [], "top": []}
    for side, first, last, net in joints:
        row = next((k for k, used in enumerate(tracks[side]) if used[-1][1] < first), None)
        if row is None:
            tracks[side].append([])
            row = len(tracks[side]) - 1
        tracks[side][row].append((first, last, net))
    rows = {side: len(found) for side, found in tracks.items()}
    bus_row = {}
    for port in ports:
        side = heads[port][0][0]
        bus_row[port] = rows[side]
        rows[side] += 1

    rects = {}
    for side, found in tracks.items():
        for row, placed in enumerate(found):
            y0, y1 = _track(unit, side, row)
            for first, last, net in placed:
                left, right = xs[first] + unit["centre"] - PAD / 2, xs[last] + unit["centre"] + PAD / 2
                drawing.rect(layers.METAL2, left, y0, right, y1)
                for _, slot in heads[net]:
                    _strap(drawing, unit, side, xs[slot], y0, y1)
    for port in ports:
        side, slot = heads[port][0]
        y0, y1 = _track(unit, side, bus_row[port])
        rects[port] = drawing.rect(layers.METAL2, span[0], y0, span[1], y1)
        _strap(drawing, unit, side, xs[slot], y0, y1)

    # ptap ring as the substrate tie, dummies strapped to it at both ends
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    clear = (x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN)
    rects["SUB"], _ = draw_ring(drawing, "ptap", *clear)
    reach = implant_margin("ptap") + ACTIV_WIDTH / 2
    for slot, owner in enumerate(slots):
        if owner == "dummy":
            hx0, _, hx1, _ = unit["bottom"]
            drawing.rect(layers.METAL1, xs[slot] + hx0, clear[1] - reach, xs[slot] + hx1, unit["bottom"][3])
            drawing.rect(layers.METAL1, xs[slot] + hx0, unit["top"][1], xs[slot] + hx1, clear[3] + reach)

    for port in (*ports, "SUB"):
        drawing.port(port, layers.METAL1 if port == "SUB" else layers.METAL2, rects[port])
    return drawing.component(name, devices)


def _segment_geometry(kit_cell):
    """The PCell's PolyRes body and its two Metal1 heads, about its origin."""
    def boxes(layer):
        found = kit_cell.get_polygons(layer=layer[0], datatype=layer[1])
        return sorted((tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in found),
                      key=lambda box: (box[1], box[0]))

    body = boxes(POLYRES)
    heads = boxes(layers.METAL1)
    if len(body) != 1 or len(heads) != 2:
        raise RuntimeError(f"the kit's {kit_cell.name} is not the straight one-body rppd that the resistor expects")
    bottom, top = heads
    return {"body": body[0], "bottom": bottom, "top": top, "centre": (bottom[0] + bottom[2]) / 2}


def _track(unit, side, row):
    step = row * (TRACK + TRACK_GAP)
    if side == "bottom":
        top = unit["bottom"][1] - TRACK_GAP - step
        return top - TRACK, top
    bottom = unit["top"][3] + TRACK_GAP + step
    return bottom, bottom + TRACK


def _strap(drawing, unit, side, x, y0, y1):
    """A head's Metal1 run out to its track, with a via up to Metal2 there."""
    hx0, hy0, hx1, hy1 = unit[side]
    if side == "bottom":
        drawing.rect(layers.METAL1, x + hx0, y0, x + hx1, hy1)
    else:
        drawing.rect(layers.METAL1, x + hx0, hy0, x + hx1, y1)
    drawing.via(layers.METAL1, layers.METAL2, layers.VIA1, x + unit["centre"], (y0 + y1) / 2)


def _reduced(counts):
    common = gcd(*counts)
    return tuple(count // common for count in counts)


def _size_tag(value):
    return f"{value:g}".replace(".", "p")
