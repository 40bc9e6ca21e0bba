"""Closed guard rings of ptap or nwell, drawn around a clear box."""

from ..component import Drawing
from ..errors import ParameterError
from ..pdk import KIT, check_kit, layers, rules

RING_TYPES = ("ptap", "nwell")
ACTIV_WIDTH = 0.40


def check_type(kind):
    if kind not in RING_TYPES:
        raise ParameterError(f"unknown ring type {kind!r}: use one of {', '.join(RING_TYPES)}")
    return kind


def implant_margin(kind):
    """From the clear box to the ring's Activ, which the implant or well covers."""
    return rules.PSD_ENCLOSE_ACTIV if kind == "ptap" else rules.NWELL_ENCLOSE_NTAP


def width(kind):
    """Outer edge of the ring beyond the clear box."""
    return 2 * implant_margin(kind) + ACTIV_WIDTH


def draw_ring(drawing, kind, x0, y0, x1, y1):
    """Draw a ring whose inner implant edge is the box (x0, y0, x1, y1).

    Returns the Metal1 rectangles of the bottom and top sides, where ports go.
    """
    check_type(kind)
    margin = implant_margin(kind)
    outer = width(kind)
    ax0, ay0, ax1, ay1 = x0 - ACTIV_WIDTH - margin, y0 - ACTIV_WIDTH - margin, x1 + ACTIV_WIDTH + margin, y1 + ACTIV_WIDTH + margin
    w = ACTIV_WIDTH
    sides = [
        (ax0, ay0, ax1, ay0 + w),          # bottom
        (ax0, ay1 - w, ax1, ay1),          # top
        (ax0, ay0 + w, ax0 + w, ay1 - w),  # left
        (ax1 - w, ay0 + w, ax1, ay1 - w),  # right
    ]
    implant = layers.PSD if kind == "ptap" else layers.NWELL
    drawing_box = (x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    for side in sides:
        drawing.rect(layers.ACTIV, *side)
        drawing.rect(layers.METAL1, *side)
    _implant_frame(drawing, implant, drawing_box, (x0, y0, x1, y1))

    pitch = rules.CONT_SIZE + rules.CONT_SPACE
    half = rules.CONT_SIZE / 2
    for (sx0, sy0, sx1, sy1), along_x in zip(sides, (True, True, False, False)):
        if along_x:
            cy = (sy0 + sy1) / 2
            count = int((sx1 - sx0 - 2 * rules.ACTIV_ENCLOSE_CONT - rules.CONT_SIZE) // pitch) + 1
            start = (sx0 + sx1) / 2 - (count - 1) * pitch / 2
            for i in range(count):
                cx = start + i * pitch
                drawing.rect(layers.CONT, cx - half, cy - half, cx + half, cy + half)
        else:
            cx = (sx0 + sx1) / 2
            # Keep clear of the corner cuts of the top and bottom sides.
            low, high = sy0 + rules.CONT_SPACE - rules.ACTIV_ENCLOSE_CONT + 0.01, sy1 - rules.CONT_SPACE + rules.ACTIV_ENCLOSE_CONT - 0.01
            count = int((high - low - rules.CONT_SIZE) // pitch) + 1
            if count < 1:
                continue
            start = (low + high) / 2 - (count - 1) * pitch / 2
            for i in range(count):
                cy = start + i * pitch
                drawing.rect(layers.CONT, cx - half, cy - half, cx + half, cy + half)
    return sides[0], sides[1]


def _implant_frame(drawing, layer, outer, inner):
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    drawing.rect(layer, ox0, oy0, ox1, iy0)
    drawing.rect(layer, ox0, iy1, ox1, oy1)
    drawing.rect(layer, ox0, iy0, ix0, iy1)
    drawing.rect(layer, ix1, iy0, ox1, iy1)


def ring(kind="ptap", around=(10.0, 10.0), kit=KIT, name=None):
    """A lone guard ring around a clear box of around = (W, H) um, with the port RING."""
    check_kit(kit)
    check_type(kind)
    w, h = around
    if not (w > 0 and h > 0):
        raise ParameterError(f"the ring needs a clear box of positive size, not {w} by {h} um")
    name = name or f"ring_{kind}_{_size_tag(w)}x{_size_tag(h)}"
    drawing = Drawing(name)
    bottom, _ = draw_ring(drawing, kind, 0.0, 0.0, w, h)
    drawing.port("RING", layers.METAL1, bottom, direction="inout")
    return drawing.component(name, [])


def _size_tag(value):
    return f"{value:g}".replace(".", "p")
