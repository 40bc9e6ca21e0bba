"""LEF abstracts of generated components."""

from .pdk import layers


def _layer_box(cell, layer):
    found = [p for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    if not found:
        return None
    xs = [x for p in found for x, _ in p.points]
    ys = [y for p in found for _, y in p.points]
    return (min(xs), min(ys), max(xs), max(ys))


def lef(component):
    x0, y0, x1, y1 = component.bbox
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {component.name}", "  CLASS BLOCK ;", f"  ORIGIN {-x0:.3f} {-y0:.3f} ;",
             f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;", "  SYMMETRY X Y ;"]
    for port in component.ports.values():
        use = "GROUND" if port.name in ("SUB", "VSS") else "SIGNAL"
        px0, py0, px1, py1 = port.rect
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction.upper()} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layers.LEF_NAMES[port.layer]} ;",
                  f"        RECT {px0:.3f} {py0:.3f} {px1:.3f} {py1:.3f} ;", "    END", f"  END {port.name}"]
    lines.append("  OBS")
    for layer, name in layers.LEF_NAMES.items():
        box = _layer_box(component.cell, layer)
        if box:
            lines += [f"    LAYER {name} ;", "      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box)]
    lines += ["  END", f"END {component.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
