"""Common-centroid check of matched fingers in a finished layout."""

from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

from ..pdk import layers

KINDS = ("mos", "npn", "mim", "res")

DRAWN = {
    "activ": layers.ACTIV,
    "activ_mask": (1, 20),
    "gatpoly": layers.GATPOLY,
    "cont": layers.CONT,
    "nsd": layers.NSD,
    "nsd_block": (7, 21),
    "psd": layers.PSD,
    "res_mark": (24, 0),
    "trans": (26, 0),
    "ind": (27, 0),
    "ind_pin": (27, 2),
    "salblock": (28, 0),
    "nbulay": (32, 0),
    "emwind": (33, 0),
    "substrate": (40, 0),
    "thickgateox": layers.THICKGATEOX,
    "pwell_block": (46, 21),
    "esd_mark": (99, 30),
    "diode_mark": (99, 31),
    "extblock": (111, 0),
    "polyres": (128, 0),
    "emwihv": (156, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
    "metal1": layers.METAL1,
    "via1": layers.VIA1,
    "metal2": layers.METAL2,
    "via2": layers.VIA2,
    "metal3": layers.METAL3,
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
STACK = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1")
LABELLED = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")
LABEL_DATATYPES = (0, layers.PIN_DATATYPE, layers.LABEL_DATATYPE)

CONNECTIONS = (
    ("diffusion", "cont"), ("poly", "cont"), ("base", "cont"), ("collector", "cont"),
    ("cont", "metal1"), ("emwind", "metal1"),
    *zip(STACK, STACK[1:]),
    ("mim", "vmim"), ("vmim", "topmetal1"),
)


class CheckError(Exception):
    """The layout could not be read or holds nothing the check can judge."""


@dataclass(frozen=True)
class Finger:
    kind: str
    center: tuple
    nets: tuple
    ports: tuple
    problem: str = ""

    @property
    def dummy(self):
        return not self.problem and None not in self.nets and len(set(self.nets)) == 1

    def fault(self):
        if self.problem:
            return self.problem
        return "a terminal reaches no labelled port" if None in self.ports else ""

    def group(self):
        if self.kind == "mos":
            gate, first, second = self.ports
            first, second = sorted((first, second))
            return f"{first}/{gate}/{second}"
        return "/".join(self.ports)


@dataclass
class Group:
    kind: str
    name: str
    count: int = 0
    sum_x: int = 0
    sum_y: int = 0

    def add(self, finger):
        self.count += 1
        self.sum_x += finger.center[0]
        self.sum_y += finger.center[1]

    def agrees(self, other):
        return (self.sum_x * other.count == other.sum_x * self.count
                and self.sum_y * other.count == other.sum_y * self.count)

    def centroid(self):
        """In half database units, exact."""
        return Fraction(self.sum_x, self.count), Fraction(self.sum_y, self.count)


@dataclass(frozen=True)
class Offset:
    kind: str
    first: str
    second: str
    dx: float
    dy: float


@dataclass
class Report:
    path: Path
    dbu: Fraction = Fraction(1, 1000)
    groups: list = field(default_factory=list)
    offsets: list = field(default_factory=list)
    dummies: list = field(default_factory=list)
    unassigned: list = field(default_factory=list)
    passed: bool = False
    message: str = ""

    def um(self, half_units):
        return float(half_units * self.dbu / 2)

    def where(self, finger):
        return f"{_um(self.um(finger.center[0]))} {_um(self.um(finger.center[1]))}"

    def lines(self):
        out = []
        for group in self.groups:
            x, y = group.centroid()
            out.append(f"{group.kind} {group.name} fingers {group.count} centroid {_um(self.um(x))} {_um(self.um(y))} um")
        for finger in self.dummies:
            out.append(f"{finger.kind} dummy at {self.where(finger)} um, all terminals on {finger.ports[0] or 'one net'}")
        for finger in self.unassigned:
            out.append(f"{finger.kind} unassigned at {self.where(finger)} um: {finger.fault()}")
        out.append(("PASS: " if self.passed else "FAIL: ") + self.message)
        return out

    def text(self):
        return "\n".join(self.lines())


def _um(value):
    text = f"{value:.4f}"
    # Below 0.05 nm four decimals would show a real offset as zero beside a failing verdict, so we print more.
    if value and float(text) == 0:
        text = f"{value:.3g}"
    return text


def check(path):
    report = Report(Path(path))
    try:
        layout, top, labels = _read(report.path)
        report.dbu = Fraction(layout.dbu).limit_denominator(10 ** 9)
        fingers = Extraction(layout, top).fingers(labels)
    except CheckError as error:
        report.message = str(error)
        return report
    _judge(report, fingers)
    return report


def _read(path):
    if not path.exists():
        raise CheckError(f"{path}: no such file")
    if not path.is_file():
        raise CheckError(f"{path}: not a file")
    with path.open("rb") as stream:
        head = stream.read(4)

    # KLayout reads OASIS, DXF and CIF as readily as GDS, so we look for the GDS header record first.
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {str(error).splitlines()[0]}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: needs one top cell, found {len(tops)} ({names})")
    top = tops[0]

    # Only the top cell's own labels are ports, so we take them before flattening brings in the kit cells' text.
    labels = []
    for name in LABELLED:
        number = DRAWN[name][0]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text_string.strip()
                if text:
                    labels.append((name, text, db.Point(shape.text.x, shape.text.y)))
    top.flatten(True)
    return layout, top, labels


def _inside(polygon):
    """A point strictly inside the polygon, in database units as a DPoint."""
    # The box centre of an L or U shape can fall outside it; a trapezoid's vertex mean cannot.
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


def _center(polygon):
    box = polygon.bbox()
    return (box.left + box.right, box.bottom + box.top)


class Extraction:
    """Flat regions of one layout and the nets that join them."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name, spec in DRAWN.items():
            index = layout.find_layer(*spec)
            self.regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name].merge()

        # derived regions, npn terminals as the kit's LVS derives them for npn13G2
        activ, gatpoly, trans = self.regions["activ"], self.regions["gatpoly"], self.regions["trans"]
        emwind, nsd_block, activ_mask = self.regions["emwind"], self.regions["nsd_block"], self.regions["activ_mask"]
        self.regions["gate"] = gatpoly & activ
        # Activ inside TRANS belongs to the npn; kept in the MOS diffusion it would join collector and base.
        self.regions["diffusion"] = activ - gatpoly - trans
        self.regions["base"] = (nsd_block & trans) - emwind - activ_mask
        self.regions["collector"] = (activ & trans).not_overlapping(emwind + nsd_block + activ_mask)

        # rppd bodies as the kit's LVS derives them; poly under a resistor marker is no wire
        excluded = db.Region()
        for name in ("activ", "pwell_block", "nsd_block", "nbulay", "thickgateox", "trans", "emwind", "emwihv",
                     "activ_mask", "diode_mark", "esd_mark", "ind", "ind_pin", "substrate"):
            excluded += self.regions[name]
        marked = (self.regions["polyres"] & self.regions["extblock"]).interacting(gatpoly) - excluded
        self.regions["rppd"] = ((marked & self.regions["psd"] & self.regions["salblock"])
                                - nsd_block - self.regions["nsd"])
        self.regions["poly"] = gatpoly - self.regions["polyres"] - self.regions["res_mark"]

        # connectivity
        for name in dict.fromkeys(name for pair in CONNECTIONS for name in pair):
            self.l2n.register(self.regions[name], name)
            self.l2n.connect(self.regions[name])
        for lower, upper in CONNECTIONS:
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()

    def net(self, layer, point):
        net = self.l2n.probe_net(self.regions[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def ports(self, labels):
        names = {}
        for layer, text, point in labels:
            net = self.net(layer, db.DPoint(point))
            if net is not None:
                names.setdefault(net, set()).add(text)
        return {net: "+".join(sorted(texts)) for net, texts in names.items()}

    def fingers(self, labels):
        ports = self.ports(labels)
        if not ports:
            raise CheckError("no labelled ports: no port label sits on its metal")
        found = []
        for kind, terminals in (("mos", self._mos()), ("npn", self._npn()), ("mim", self._mim())):
            for polygon, nets, problem in terminals:
                found.append(Finger(kind, _center(polygon), nets, tuple(ports.get(net) for net in nets), problem))
        found += _chains(list(self._res()), ports)
        if not found:
            raise CheckError("no device fingers: no MOS gate, npn13G2 emitter, MIM unit or rppd segment in the layout")
        return found

    def _pieces(self, name, polygon):
        return list(self.regions[name].interacting(db.Region(polygon)).each())

    def _mos(self):
        for gate in self.regions["gate"].each():
            gate_net = self.net("poly", _inside(gate))
            sides = self._pieces("diffusion", gate)
            if len(sides) != 2:
                yield gate, (gate_net, None, None), f"gate with {len(sides)} diffusion sides, not 2"
                continue
            yield gate, (gate_net, *(self.net("diffusion", _inside(side)) for side in sides)), ""

    def _npn(self):
        for emitter in self.regions["emwind"].each():
            emitter_net = self.net("emwind", _inside(emitter))
            devices = self._pieces("trans", emitter)
            if len(devices) != 1:
                yield emitter, (None, None, emitter_net), "emitter window outside any TRANS"
                continue
            terminals, problem = [], ""
            for name in ("collector", "base"):
                nets = {self.net(name, _inside(piece)) for piece in self._pieces(name, devices[0])}
                if len(nets) == 1 and None not in nets:
                    terminals.append(nets.pop())
                else:
                    terminals.append(None)
                    problem = problem or f"no single {name} contact in its TRANS"
            yield emitter, (*terminals, emitter_net), problem

    def _mim(self):
        for unit in self.regions["mim"].each():
            point = _inside(unit)
            bottom = self.net("metal5", point)
            problem = "" if bottom is not None else "no Metal5 under the MIM"
            yield unit, (self.net("mim", point), bottom), problem

    def _res(self):
        for body in self.regions["rppd"].each():
            heads = sorted(self._pieces("poly", body), key=lambda head: (head.bbox().bottom, head.bbox().left))
            if len(heads) != 2:
                yield body, (None, None), f"rppd body with {len(heads)} contact heads, not 2"
                continue
            yield body, tuple(self.net("poly", _inside(head)) for head in heads), ""


def _chains(segments, ports):
    """rppd segments as fingers, each grouped by the labelled ports at the ends of its series chain."""
    fingers = []
    chained = []
    for polygon, nets, problem in segments:
        finger = Finger("res", _center(polygon), nets, tuple(ports.get(net) for net in nets), problem)
        if problem or finger.dummy:
            fingers.append(finger)
        else:
            chained.append((polygon, nets))

    # Segments that share a net with no port are in series.
    chain = list(range(len(chained)))

    def root(index):
        while chain[index] != index:
            chain[index] = chain[chain[index]]
            index = chain[index]
        return index

    first_on = {}
    for index, (_, nets) in enumerate(chained):
        for net in nets:
            if net in ports:
                continue
            if net in first_on:
                chain[root(index)] = root(first_on[net])
            else:
                first_on[net] = index
    ends = {}
    for index, (_, nets) in enumerate(chained):
        ends.setdefault(root(index), set()).update(ports[net] for net in nets if net in ports)

    for index, (polygon, nets) in enumerate(chained):
        names = tuple(sorted(ends[root(index)]))
        if len(names) == 2:
            fingers.append(Finger("res", _center(polygon), nets, names))
        else:
            problem = f"its series chain reaches {len(names)} labelled port(s), not 2"
            fingers.append(Finger("res", _center(polygon), nets, (None, None), problem))
    return fingers


def _judge(report, fingers):
    groups = {}
    for finger in fingers:
        if finger.dummy:
            report.dummies.append(finger)
        elif finger.fault():
            report.unassigned.append(finger)
        else:
            key = (finger.kind, finger.group())
            groups.setdefault(key, Group(*key)).add(finger)
    report.groups = [groups[key] for key in sorted(groups, key=lambda key: (KINDS.index(key[0]), key[1]))]

    problems = []
    if report.unassigned:
        problems.append(f"{len(report.unassigned)} finger(s) cannot be assigned to a group")
    for kind in KINDS:
        members = [group for group in report.groups if group.kind == kind]
        if not members:
            continue
        if len(members) < 2:
            problems.append(f"nothing to compare: one {kind} group only ({members[0].name})")
            continue
        if all(first.agrees(second) for first, second in combinations(members, 2)):
            continue
        worst = max(combinations(members, 2), key=lambda pair: _distance(*pair))
        (x1, y1), (x2, y2) = worst[0].centroid(), worst[1].centroid()
        offset = Offset(kind, worst[0].name, worst[1].name, report.um(abs(x1 - x2)), report.um(abs(y1 - y2)))
        report.offsets.append(offset)
        problems.append(f"{kind} centroid offset {_um(offset.dx)} um in x, {_um(offset.dy)} um in y "
                        f"between {offset.first} and {offset.second}")
    if not report.groups and not problems:
        problems.append("nothing to compare: every finger is a dummy")

    report.passed = not problems
    kinds = ", ".join(dict.fromkeys(group.kind for group in report.groups))
    report.message = "; ".join(problems) or f"group centroids agree ({kinds})"


def _distance(first, second):
    (x1, y1), (x2, y2) = first.centroid(), second.centroid()
    return (x1 - x2) ** 2 + (y1 - y2) ** 2
