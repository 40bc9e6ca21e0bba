"""Guard ring check: every matched HBT pair alone inside a closed ring of its own."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..pdk import layers
from .centroid import DRAWN, LABEL_DATATYPES, CheckError, Extraction, _read, _um

PAIR_PREFIX = "hbt_pair_"
RING_PORT = "RING"
IMPLANTS = {"nwell": ("NWell", layers.NWELL), "ptap": ("pSD", layers.PSD)}


@dataclass(frozen=True)
class Ring:
    polygon: db.Polygon
    hole: db.Polygon | None
    kind: str
    found_by: str


@dataclass
class Pair:
    cell: str
    origin: db.Vector
    devices: list
    labels: list
    ring: Ring | None = None
    implant_closed: bool = False
    inside: int = 0
    others: int = 0
    problems: list = field(default_factory=list)


@dataclass
class Report:
    gds: Path
    netlist: Path
    dbu: float = 0.001
    pairs: list = field(default_factory=list)
    in_netlist: int | None = None
    in_layout: int | None = None
    passed: bool = False
    message: str = ""

    def where(self, pair):
        return f"{pair.cell} at {_um(pair.origin.x * self.dbu)} {_um(pair.origin.y * self.dbu)} um"

    def describe(self, pair):
        ring, count = pair.ring, len(pair.devices)
        if ring is None:
            return f"{self.where(pair)}: no ring found, devices {count}"
        implant = IMPLANTS[ring.kind][0] if ring.kind else "well or implant"
        return (f"{self.where(pair)}: {ring.kind or 'unknown'} ring by {ring.found_by}, "
                f"closed {_yes(ring.hole is not None)}, {implant} closed {_yes(pair.implant_closed)}, "
                f"devices inside {pair.inside} of {count}, others inside {pair.others}")

    def lines(self):
        out = [self.describe(pair) for pair in self.pairs]
        if self.in_netlist is not None and self.in_layout is not None:
            none = self.in_netlist == self.in_layout == 0
            out.append(f"{'no pair' if none else 'pairs'}: {self.in_netlist} in netlist, {self.in_layout} in layout")
        out.append(("PASS: " if self.passed else "FAIL: ") + self.message)
        return out

    def text(self):
        return "\n".join(self.lines())


def _yes(value):
    return "yes" if value else "no"


def check(gds_path: str | Path, netlist_path: str | Path) -> Report:
    """Each pair's own ring in the layout, and the pairs counted against the netlist."""
    report = Report(Path(gds_path), Path(netlist_path))
    try:
        layout, top, _ = _read(report.gds)
        report.dbu = layout.dbu
        report.in_netlist = pairs_in_netlist(report.netlist, top.name)
        report.pairs = placements(report.gds)
        report.in_layout = len(report.pairs)
        if report.pairs:
            rings = Rings(layout, top)
            for pair in report.pairs:
                rings.judge(pair, report.pairs)
    except CheckError as error:
        report.message = str(error)
        return report

    problems = [f"{report.where(pair)}: {problem}" for pair in report.pairs for problem in pair.problems]
    if report.in_netlist != report.in_layout:
        problems.append(f"pair count differs: {report.in_netlist} in netlist, {report.in_layout} in layout")
    report.passed = not problems
    if problems:
        report.message = "; ".join(problems)
    elif report.pairs:
        count = len(report.pairs)
        report.message = f"every pair alone inside its own closed ring ({count} pair{'s' if count > 1 else ''})"
    else:
        report.message = "no pair in netlist or layout"
    return report


# netlist

def pairs_in_netlist(path, top):
    """Pairs under the subcircuit named like the layout's top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text netlist") from None
    subcircuits = _subcircuits(text, path)
    if top.lower() not in subcircuits:
        raise CheckError(f"{path}: no .subckt {top}, the layout's top cell")
    return _count(top.lower(), subcircuits, ())


def _cards(text, path):
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise CheckError(f"{path}: line {number} continues nothing")
            cards[-1][1] += " " + line[1:]
            continue
        cards.append([number, line])
    return cards


def _subcircuits(text, path):
    """Names of the subcircuits that each subcircuit instantiates, all in lower case."""
    subcircuits = {}
    current = None
    for number, card in _cards(text, path):
        words = re.sub(r"\s*=\s*", "=", card).split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise CheckError(f"{path}: line {number}: .subckt inside .subckt {current}")
            if len(words) < 2 or "=" in words[1]:
                raise CheckError(f"{path}: line {number}: .subckt without a name")
            current = words[1].lower()
            if current in subcircuits:
                raise CheckError(f"{path}: line {number}: second .subckt {words[1]}")
            subcircuits[current] = []
        elif head == ".ends":
            if current is None or (len(words) > 1 and words[1].lower() != current):
                raise CheckError(f"{path}: line {number}: {card} closes no open .subckt")
            current = None
        elif head == ".end":
            break
        elif head.startswith("."):
            continue
        elif head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise CheckError(f"{path}: line {number}: instance {words[0]} names no subcircuit")
            if current is not None:
                subcircuits[current].append(names[-1].lower())
        elif not head[0].isalpha():
            raise CheckError(f"{path}: line {number} is not a SPICE card: {card[:40]!r}")
    if current is not None:
        raise CheckError(f"{path}: .subckt {current} has no .ends")
    if not subcircuits:
        raise CheckError(f"{path}: no .subckt")
    return subcircuits


def _count(name, subcircuits, above):
    if name.startswith(PAIR_PREFIX):
        return 1
    if name in above:
        raise CheckError(f"subcircuit {name} instantiates itself")
    return sum(_count(child, subcircuits, (*above, name))
               for child in subcircuits[name] if child.startswith(PAIR_PREFIX) or child in subcircuits)


# layout

def placements(path):
    """Every placed pair cell with its emitters and RING labels, in top cell coordinates."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    found = []

    def visit(cell, trans):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for each in instance.cell_inst.each_cplx_trans():
                if child.name.startswith(PAIR_PREFIX):
                    found.append((child, trans * each))
                else:
                    visit(child, trans * each)

    if top.name.startswith(PAIR_PREFIX):
        found.append((top, db.ICplxTrans()))
    else:
        visit(top, db.ICplxTrans())
    return [Pair(cell.name, trans.disp, _emitters(layout, cell, trans), _ring_labels(layout, cell, trans))
            for cell, trans in found]


def _placed(layout, cell, spec, trans):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans).merged()


def _emitters(layout, cell, trans):
    emitters = _placed(layout, cell, DRAWN["emwind"], trans).inside(_placed(layout, cell, DRAWN["trans"], trans))
    return [polygon.bbox().center() for polygon in emitters.each()]


def _ring_labels(layout, cell, trans):
    points = []
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(DRAWN["metal1"][0], datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string.strip() == RING_PORT:
                points.append(trans * db.Point(shape.text.x, shape.text.y))
    return points


def _holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def _best_hole(polygon, devices):
    """The hole that holds the most devices, the smaller of two that hold as many."""
    holes = _holes(polygon)
    if not holes:
        return None
    return max(holes, key=lambda hole: (sum(hole.inside(device) for device in devices), -hole.area()))


def _distance(polygon, point):
    if polygon.inside(point):
        return 0
    return min(edge.euclidian_distance(point) for edge in polygon.each_edge())


class Rings:
    """Diffusion, implants and nets of the flat layout."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.extraction = Extraction(layout, top)
        regions = self.extraction.regions
        self.diffusion = regions["diffusion"]
        self.implants = {kind: _placed(layout, top, spec, db.ICplxTrans()) for kind, (_, spec) in IMPLANTS.items()}
        self.tie = ((regions["activ"] & self.implants["ptap"]) - self.implants["nwell"] - regions["trans"]).merged()

    def judge(self, pair, pairs):
        count = len(pair.devices)
        if not count:
            pair.problems.append("no npn13G2 emitter in the pair")
            return

        # find the ring
        if pair.labels:
            polygons = [self.follow(point) for point in pair.labels]
            if any(polygon is None for polygon in polygons):
                pair.problems.append("RING label reaches no diffusion")
                return
            if len(set(polygons)) > 1:
                pair.problems.append(f"RING labels reach {len(set(polygons))} different rings")
                return
            polygon = polygons[0]
            pair.ring = Ring(polygon, _best_hole(polygon, pair.devices), self.kind(polygon), "RING port")
        else:
            pair.ring = self.tie_ring(pair.devices)
            if pair.ring is None:
                pair.problems.append(f"no closed substrate-tie ring holds all {count} devices")
                return
        ring = pair.ring

        if ring.kind:
            pair.implant_closed = self.implant_closed(ring)
        if ring.hole is not None:
            pair.inside = sum(ring.hole.inside(device) for device in pair.devices)
            others = [device for other in pairs if other is not pair for device in other.devices]
            pair.others = sum(ring.hole.inside(device) for device in others)

        if ring.hole is None:
            pair.problems.append("ring open")
        if not ring.kind:
            pair.problems.append("ring diffusion is neither an NWell tap nor a pSD tap")
        elif not pair.implant_closed:
            pair.problems.append(f"{IMPLANTS[ring.kind][0]} of the ring open")
        if ring.hole is not None and pair.inside < count:
            pair.problems.append(f"{count - pair.inside} of {count} devices outside the ring")
        if pair.others:
            pair.problems.append(f"{pair.others} devices of other pairs inside the ring")

    def follow(self, point):
        """The diffusion polygon nearest the label, among its Metal1 net and what lies under it."""
        l2n = self.extraction.l2n
        candidates = db.Region()
        net = l2n.probe_net(self.extraction.regions["metal1"], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is not None:
            candidates += l2n.shapes_of_net(net, self.diffusion, True)
        candidates += self.diffusion.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        candidates.merge()
        if candidates.is_empty():
            return None
        return min(candidates.each(), key=lambda polygon: _distance(polygon, point))

    def tie_ring(self, devices):
        best = None
        for polygon in self.tie.each():
            for hole in _holes(polygon):
                if all(hole.inside(device) for device in devices) and (best is None or hole.area() < best.hole.area()):
                    best = Ring(polygon, hole, "ptap", "substrate tie")
        return best

    def kind(self, polygon):
        shape = db.Region(polygon)
        in_well = not (shape & self.implants["nwell"]).is_empty()
        under_psd = not (shape & self.implants["ptap"]).is_empty()
        if in_well != under_psd:
            return "nwell" if in_well else "ptap"
        return ""

    def implant_closed(self, ring):
        """The well or implant over the ring has a hole of its own, inside the ring's."""
        for piece in self.implants[ring.kind].interacting(db.Region(ring.polygon)).each():
            for hole in _holes(piece):
                if ring.hole is None or (db.Region(hole) - db.Region(ring.hole)).is_empty():
                    return True
        return False
