"""Array of equal cap_cmim units in binary groups on one centroid, inside a ring of dummy units."""

import math
from itertools import product

from ..component import Device, Drawing
from ..errors import ParameterError
from ..pdk import KIT, check_kit, layers, pcells
from .ring import draw_ring

MIM = (36, 0)
PATTERNS = ("spiral", "rows")
SIDES = {4: 2, 16: 4}
PARAMS = {"w": "6u", "l": "6u"}

TM1_WIDTH = 1.64            # TM1.a
TM1_SPACE = 1.64            # TM1.b
MIM_SPACE = 0.6             # MIM.b
TM1_TO_MIM = 0.6            # MIM.e
TOPVIA1 = 0.42              # TV1.a
TM1_ENCLOSE_TOPVIA1 = 0.42  # TV1.d

# A track keeps GAP from the Metal5 on either side of its channel, which takes its coupling to BOT
# to a third of what it would have beside the strips.
GAP = 1.6

# Metal5 group buses beside the array, joined by TopMetal1 above it. The innermost bus and the
# lowest join are the largest group's, held off the bottom plate like the tracks.
BUS = 1.0
BUS_GAP = 1.0
BUS_TO_BOTTOM = 5.0
JOIN_TO_BOTTOM = 4.0
STRAP = 1.0
PORT = 1.0
MARGIN = 1.0
EVEN = 0.01

# dummy tie past the MIM
DUMMY_VIA = TM1_TO_MIM + TM1_ENCLOSE_TOPVIA1 + TOPVIA1 / 2
DUMMY_REACH = DUMMY_VIA + TOPVIA1 / 2 + TM1_ENCLOSE_TOPVIA1


def check(units, pattern, kit):
    check_kit(kit)
    if isinstance(units, bool) or not isinstance(units, int) or units not in SIDES:
        raise ParameterError(f"units must be 4 or 16 (a 2 by 2 or 4 by 4 grid), not {units!r}")
    if pattern not in PATTERNS:
        raise ParameterError(f"unknown pattern {pattern!r}: use one of {', '.join(PATTERNS)}")
    return SIDES[units]


def group_sizes(units):
    """Units per group: 2, 2, 4, ... up to half of the array."""
    sizes = [2]
    while sum(sizes) < units:
        sizes.append(sum(sizes))
    return sizes


def spiral(side):
    """Grid places (column, row) from the centre outward, turning left after each run."""
    x = y = side // 2 - 1
    found = [(x, y)]
    run, turn = 1, 0
    steps = ((1, 0), (0, 1), (-1, 0), (0, -1))
    while len(found) < side * side:
        for _ in range(2):
            dx, dy = steps[turn % 4]
            for _ in range(run):
                x, y = x + dx, y + dy
                if 0 <= x < side and 0 <= y < side:
                    found.append((x, y))
            turn += 1
        run += 1
    return found


def assign(side, pattern):
    """Group of every grid place (column, row)."""
    sizes = group_sizes(side * side)
    groups = {}
    group, filled = 0, 0
    if pattern == "rows":
        for row in range(side):
            for column in range(side):
                groups[(column, row)] = group
                filled += 1
                if filled == sizes[group]:
                    group, filled = group + 1, 0
        return groups

    # spiral, in point pairs
    for column, row in spiral(side):
        if (column, row) in groups:
            continue
        groups[(column, row)] = groups[(side - 1 - column, side - 1 - row)] = group
        filled += 2
        if filled == sizes[group]:
            group, filled = group + 1, 0
    return groups


def plan(groups, side):
    """Channel of each group in each half row: k = row for the channel below it, row + 1 above.

    Every half channel carries one track, so no two groups may meet in it. Of the plans that
    work, we take the one closest to point symmetry.
    """
    choices = []
    for row in range(side):
        for half in (0, 1):
            found = {groups[(column, row)] for column in _columns(side, half)}
            choices += [(row, half, group) for group in sorted(found)]

    best = None
    for ups in product((0, 1), repeat=len(choices)):
        chosen = dict(zip(choices, ups))
        tracks = {}
        for (row, half, group), up in chosen.items():
            tracks.setdefault((row + up, half), set()).add(group)
        if any(len(found) > 1 for found in tracks.values()):
            continue
        lopsided = sum(chosen.get((side - 1 - row, 1 - half, group)) != 1 - up
                       for (row, half, group), up in chosen.items())
        if best is None or lopsided < best[0]:
            best = (lopsided, chosen)
    if best is None:
        raise RuntimeError(f"no channel plan for the {side} by {side} grid")
    return {(row, half, group): row + up for (row, half, group), up in best[1].items()}


def _columns(side, half):
    return range(side // 2) if half == 0 else range(side // 2, side)


def default_name(units, pattern):
    return f"cmim_array_u{units}_{pattern}"


def cmim_array(units: int = 16, pattern: str = "spiral", kit: str = KIT, name: str | None = None):
    """Binary groups of 6 by 6 um cap_cmim units in a dummy ring; ports TOP0 .. TOPk, BOT, SUB."""
    side = check(units, pattern, kit)
    name = name or default_name(units, pattern)
    groups = assign(side, pattern)
    channels = plan(groups, side)
    count = len(group_sizes(units))
    tops = [f"TOP{group}" for group in range(count)]

    variant = pcells.Variant.of("cap_cmim", **PARAMS)
    kit_cell = pcells.cell(variant, kit)
    unit = _unit_geometry(kit_cell)
    drawing = Drawing(name)

    # pitches
    mim_w, mim_l = unit["mim"][2], unit["mim"][3]
    enclose = unit["metal5"][2] - mim_w
    inset = min(unit["plate"][0], mim_w - unit["plate"][2])
    column_gap = max(MIM_SPACE, _even(TM1_SPACE - 2 * inset))
    channel = _even(TM1_WIDTH + 2 * (GAP + enclose))
    pitch_x, pitch_y = mim_w + column_gap, mim_l + channel
    slots = side + 2
    half = TM1_WIDTH / 2

    def track_y(k):
        return k * pitch_y + mim_l + channel / 2

    def column_x(i):
        return i * pitch_x + mim_w / 2

    # units and their tabs
    devices = []
    made = {}
    for j in range(slots):
        for i in range(slots):
            x, y = i * pitch_x, j * pitch_y
            drawing.place(kit_cell, x, y)
            if i in (0, slots - 1) or j in (0, slots - 1):
                made["dummy"] = made.get("dummy", 0) + 1
                devices.append(Device(f"CDUM{made['dummy']}", "cap_cmim", "dummy", ("BOT", "BOT"), dict(PARAMS), (x, y)))
                _tie_dummy(drawing, unit, i, j, slots, x, y)
                continue
            column, row = i - 1, j - 1
            group = groups[(column, row)]
            made[group] = made.get(group, 0) + 1
            devices.append(Device(f"C{group}_{made[group]}", "cap_cmim", tops[group], (tops[group], "BOT"),
                                  dict(PARAMS), (x, y)))
            k = channels[(row, 0 if column < side // 2 else 1, group)]
            cx = column_x(i)
            if k == row:
                drawing.rect(layers.TOPMETAL1, cx - half, track_y(k) - half, cx + half, y + unit["plate"][1] + half)
            else:
                drawing.rect(layers.TOPMETAL1, cx - half, y + unit["plate"][3] - half, cx + half, track_y(k) + half)

    # bottom plate strips and straps
    left, right = -DUMMY_REACH, slots * pitch_x - column_gap + DUMMY_REACH
    bottom, top = -DUMMY_REACH, slots * pitch_y - channel + DUMMY_REACH
    for j in range(slots):
        y = j * pitch_y
        drawing.rect(layers.METAL5, left, bottom if j == 0 else y - enclose,
                     right, top if j == slots - 1 else y + mim_l + enclose)
    middle = (left + right) / 2
    for k in range(slots - 1):
        drawing.rect(layers.METAL5, middle - STRAP / 2, k * pitch_y + mim_l, middle + STRAP / 2, (k + 1) * pitch_y)

    # buses, largest group innermost
    order = list(reversed(range(count)))
    bus_x = {}
    for rank, group in enumerate(order):
        step = rank * (BUS + BUS_GAP)
        bus_x[group] = (left - BUS_TO_BOTTOM - BUS - step, right + BUS_TO_BOTTOM + step)
    reach = TOPVIA1 / 2 + TM1_ENCLOSE_TOPVIA1

    # Every track runs the whole half channel, so that all tracks load BOT alike.
    lowest = {group: [] for group in range(count)}
    for (row, side_half, group), k in channels.items():
        y = track_y(k)
        lowest[group].append(y - half)
        if side_half == 0:
            outer = bus_x[group][0] + BUS / 2
            drawing.rect(layers.TOPMETAL1, outer - reach, y - half, column_x(side // 2) + half, y + half)
        else:
            outer = bus_x[group][1] + BUS / 2
            drawing.rect(layers.TOPMETAL1, column_x(side // 2 + 1) - half, y - half, outer + reach, y + half)
        _topvia1(drawing, outer, y)

    # nested joins above the array
    ports = {}
    for rank, group in enumerate(order):
        y = top + JOIN_TO_BOTTOM + rank * (TM1_WIDTH + TM1_SPACE) + half
        low = min(lowest[group], default=y - half)
        for x in bus_x[group]:
            drawing.rect(layers.METAL5, x, low, x + BUS, y + half)
            _topvia1(drawing, x + BUS / 2, y)
        ports[tops[group]] = drawing.rect(layers.TOPMETAL1, bus_x[group][0] + BUS / 2 - reach, y - half,
                                          bus_x[group][1] + BUS / 2 + reach, y + half)
    ports["BOT"] = (left, bottom, right, bottom + PORT)

    # The ring's contacts are centred on each side, so the box keeps its sides' middles on the grid.
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    clear = (-_even(MARGIN - x0), -_even(MARGIN - y0), _even(x1 + MARGIN), _even(y1 + MARGIN))
    ports["SUB"], _ = draw_ring(drawing, "ptap", *clear)

    for port in (*tops, "BOT", "SUB"):
        layer = layers.METAL1 if port == "SUB" else layers.METAL5 if port == "BOT" else layers.TOPMETAL1
        drawing.port(port, layer, ports[port])
    return drawing.component(name, devices)


def _even(value):
    """Up to a whole 0.01 um, so that half of it stays on the grid."""
    return math.ceil(round(value / EVEN, 6)) * EVEN


def _unit_geometry(kit_cell):
    """Boxes of the PCell's MIM, top plate and bottom plate, about its origin."""
    def boxes(layer):
        found = kit_cell.get_polygons(layer=layer[0], datatype=layer[1])
        return [tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in found]

    mim, plate, metal5 = boxes(MIM), boxes(layers.TOPMETAL1), boxes(layers.METAL5)
    if len(mim) != 1 or len(plate) != 1 or len(metal5) != 1 or mim[0][:2] != (0.0, 0.0):
        raise RuntimeError(f"the kit's {kit_cell.name} is not the one-plate MIM that the array expects")
    return {"mim": mim[0], "plate": plate[0], "metal5": metal5[0]}


def _topvia1(drawing, x, y):
    drawing.rect(layers.TOPVIA1, x - TOPVIA1 / 2, y - TOPVIA1 / 2, x + TOPVIA1 / 2, y + TOPVIA1 / 2)


def _tie_dummy(drawing, unit, i, j, slots, x, y):
    """A dummy's top plate runs outward past its MIM and drops to the bottom plate."""
    mim_w, mim_l = unit["mim"][2], unit["mim"][3]
    px0, py0, px1, py1 = unit["plate"]
    half = TM1_WIDTH / 2
    cx, cy = x + mim_w / 2, y + mim_l / 2
    if i == 0:
        drawing.rect(layers.TOPMETAL1, x - DUMMY_REACH, cy - half, x + px0 + half, cy + half)
        _topvia1(drawing, x - DUMMY_VIA, cy)
    elif i == slots - 1:
        drawing.rect(layers.TOPMETAL1, x + px1 - half, cy - half, x + mim_w + DUMMY_REACH, cy + half)
        _topvia1(drawing, x + mim_w + DUMMY_VIA, cy)
    elif j == 0:
        drawing.rect(layers.TOPMETAL1, cx - half, y - DUMMY_REACH, cx + half, y + py0 + half)
        _topvia1(drawing, cx, y - DUMMY_VIA)
    else:
        drawing.rect(layers.TOPMETAL1, cx - half, y + py1 - half, cx + half, y + mim_l + DUMMY_REACH)
        _topvia1(drawing, cx, y + mim_l + DUMMY_VIA)
