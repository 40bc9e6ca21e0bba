"""The hasmir command."""

import argparse
import sys
from pathlib import Path

from .errors import ParameterError
from .pdk import KIT


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"hasmir: error: {message}\n")


def _output(args, component):
    stem = Path(args.output) if args.output else Path("build") / component.name
    written = component.write(stem)
    if isinstance(written, Path) and written.suffix == ".spice":
        print(written)
        return
    for suffix in (".gds", ".spice", ".lef"):
        print(written.with_suffix(suffix))


def _hbt_pair(args):
    from .prim import hbt_pair
    return hbt_pair(emitters=args.emitters, pattern=args.pattern, ring=args.ring, kit=args.kit, dummies=args.dummies)


def _mirror(args):
    from .prim import mirror
    return mirror(dev=args.dev, ratio=args.ratio, centroid=args.centroid, dummies=args.dummies, w=args.w, l=args.l,
                  kit=args.kit)


def _ring(args):
    from .prim import ring
    return ring(kind=args.type, around=tuple(args.around), kit=args.kit)


def _resistor(args):
    from .prim import resistor
    return resistor(dev=args.dev, ratio=args.ratio, segments=args.segments, dummies=args.dummies, w=args.w, l=args.l,
                    kit=args.kit)


def _sign_switch(args):
    from .prim import sign_switch
    return sign_switch(w=args.w, l=args.l, kit=args.kit)


def _cmim_array(args):
    from .prim import cmim_array
    return cmim_array(units=args.units, pattern=args.pattern, kit=args.kit)


def _state_node(args):
    from .cell import state_node
    return state_node(kit=args.kit)


def _frcnn(args):
    from .cell.frcnn import frcnn_cell
    return frcnn_cell(weights=args.weights, kit=args.kit)


def _bias(args):
    from .cell.bias import bias_block
    return bias_block(kit=args.kit, code=args.code)


def _centroid(args):
    try:
        from .checks.centroid import check
        report = check(args.gds)
    except Exception as error:
        # A check that cannot run has to fail, so we stop here with one line rather than a traceback.
        print(f"hasmir: error: centroid check did not run: {error}", file=sys.stderr)
        return 1
    print(report.text())
    return 0 if report.passed else 1


def _model(args):
    from .model import ModelError, cases
    try:
        text, status = cases.report(args.case)
        if args.basin:
            text += "\n" + cases.basin_report(args.case, args.basin)
    except ModelError as error:
        print(f"hasmir: error: {error}", file=sys.stderr)
        return 2
    print(text)
    return status


def _ring_check(args):
    try:
        from .checks.ring import check
        report = check(args.gds, args.netlist)
    except Exception as error:
        print(f"hasmir: error: ring check did not run: {error}", file=sys.stderr)
        return 1
    print(report.text())
    return 0 if report.passed else 1


def parser():
    top = Parser(prog="hasmir", description="IHP SG13G2 matched primitives and the full-range CNN cell")
    groups = top.add_subparsers(dest="group", required=True, parser_class=Parser)
    prim = groups.add_parser("prim", help="draw a primitive")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=Parser)

    pair = kinds.add_parser("hbt-pair", help="matched npn13G2 pair")
    pair.add_argument("--emitters", type=int, default=4)
    pair.add_argument("--pattern", default="ABBA")
    pair.add_argument("--ring", default="ptap", help="ptap or nwell")
    pair.add_argument("--dummies", type=int, default=0, help="dummy devices at each end")
    pair.set_defaults(make=_hbt_pair)

    mirror = kinds.add_parser("mirror", help="current mirror of equal hv MOS unit fingers")
    mirror.add_argument("--dev", default="sg13_hv_nmos", help="sg13_hv_nmos or sg13_hv_pmos")
    mirror.add_argument("--ratio", default="1:2:2", help="units per branch, input first")
    mirror.add_argument("--centroid", action="store_true", help="place every branch on one centroid")
    mirror.add_argument("--dummies", type=int, default=0, help="dummy units at each end")
    mirror.add_argument("--w", type=float, default=2.0, help="unit width in um")
    mirror.add_argument("--l", type=float, default=2.0, help="unit length in um")
    mirror.set_defaults(make=_mirror)

    ring = kinds.add_parser("ring", help="closed guard ring")
    ring.add_argument("--type", default="ptap", help="ptap or nwell")
    ring.add_argument("--around", type=float, nargs=2, metavar=("W", "H"), default=(10.0, 10.0))
    ring.set_defaults(make=_ring)

    resistor = kinds.add_parser("resistor", help="matched resistors of equal rppd segments on one centroid")
    resistor.add_argument("--dev", default="rppd", help="rppd")
    resistor.add_argument("--ratio", default="1:1", help="segments per resistor, in proportion")
    resistor.add_argument("--segments", type=int, default=8, help="segments of all the resistors together")
    resistor.add_argument("--dummies", type=int, default=1, help="dummy segments at each end")
    resistor.add_argument("--w", type=float, default=0.5, help="segment width in um")
    resistor.add_argument("--l", type=float, default=45.6, help="segment length in um")
    resistor.add_argument("--kit", default=KIT)
    resistor.add_argument("-o", "--output", help="FILE.gds; the .spice and .lef go beside it")
    resistor.set_defaults(make=_resistor)

    switch = kinds.add_parser("sign-switch", help="four hv NMOS that send a pair's collectors to SP and SN")
    switch.add_argument("--w", type=float, default=2.0, help="finger width in um")
    switch.add_argument("--l", type=float, default=0.45, help="finger length in um")
    switch.add_argument("--kit", default=KIT)
    switch.add_argument("-o", "--output", help="FILE.gds; the .spice and .lef go beside it")
    switch.set_defaults(make=_sign_switch)

    mim = kinds.add_parser("cmim-array", help="binary groups of equal cap_cmim units on one centroid, in a dummy ring")
    mim.add_argument("--units", type=int, default=16, help="4 or 16")
    mim.add_argument("--pattern", default="spiral", help="spiral, or rows (not on one centroid)")
    mim.add_argument("--kit", default=KIT)
    mim.add_argument("-o", "--output", help="FILE.gds; the .spice and .lef go beside it")
    mim.set_defaults(make=_cmim_array)

    cell = groups.add_parser("cell", help="write a cell or one of its sub-blocks")
    cells = cell.add_subparsers(dest="kind", required=True, parser_class=Parser)
    state = cells.add_parser("state-node", help="state node of the frcnn cell: Cx, Rx, LOAD switch and both clamps")
    state.set_defaults(make=_state_node)
    frcnn = cells.add_parser("frcnn", help="the whole frcnn cell at schematic level")
    frcnn.add_argument("--weights", default="3x3", help="template size; 3x3 is built")
    frcnn.set_defaults(make=_frcnn)
    bias = cells.add_parser("bias", help="the bias block: reference, Iunit, VBI0 and one weight line at a fixed code")
    bias.add_argument("--code", type=int, default=8, help="the weight line's code in eighths, 1 to 16")
    bias.set_defaults(make=_bias)

    model = groups.add_parser("model", help="settle a template case in the reference model")
    model.add_argument("case", metavar="CASE.toml")
    model.add_argument("--basin", type=int, metavar="N", help="also settle the 2 cells from an N by N start grid")
    model.set_defaults(run=_model)

    check = groups.add_parser("check", help="check a finished layout")
    checks = check.add_subparsers(dest="kind", required=True, parser_class=Parser)
    centroid = checks.add_parser("centroid", help="every group of matched fingers on one centroid")
    centroid.add_argument("gds", metavar="FILE.gds")
    centroid.set_defaults(run=_centroid)
    enclosed = checks.add_parser("ring", help="every HBT pair alone inside a closed ring of its own")
    enclosed.add_argument("gds", metavar="FILE.gds")
    enclosed.add_argument("netlist", metavar="NETLIST", help="the SPICE schematic")
    enclosed.set_defaults(run=_ring_check)

    for one in (pair, mirror, ring):
        one.add_argument("--kit", default=KIT)
        one.add_argument("-o", "--output", help="FILE.gds; the .spice and .lef go beside it")
    for one in (state, frcnn, bias):
        one.add_argument("--kit", default=KIT)
        one.add_argument("-o", "--output", help="FILE.spice; a schematic has no layout yet")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if hasattr(args, "run"):
        return args.run(args)
    try:
        component = args.make(args)
    except ParameterError as error:
        print(f"hasmir: error: {error}", file=sys.stderr)
        return 2
    _output(args, component)
    return 0


if __name__ == "__main__":
    sys.exit(main())
