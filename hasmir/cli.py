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


def _ring(args):
    from .prim import ring
    return ring(kind=args.type, around=tuple(args.around), kit=args.kit)


def _state_node(args):
    from .cell import state_node
    return state_node(kit=args.kit)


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

    ring = kinds.add_parser("ring", help="closed guard ring")
    ring.add_argument("--type", default="ptap", help="ptap or nwell")
    ring.add_argument("--around", type=float, nargs=2, metavar=("W", "H"), default=(10.0, 10.0))
    ring.set_defaults(make=_ring)

    cell = groups.add_parser("cell", help="write a cell or one of its sub-blocks")
    cells = cell.add_subparsers(dest="kind", required=True, parser_class=Parser)
    state = cells.add_parser("state-node", help="state node of the frcnn cell: Cx, Rx, LOAD switch and both clamps")
    state.set_defaults(make=_state_node)

    for one in (pair, ring):
        one.add_argument("--kit", default=KIT)
        one.add_argument("-o", "--output", help="FILE.gds; the .spice and .lef go beside it")
    state.add_argument("--kit", default=KIT)
    state.add_argument("-o", "--output", help="FILE.spice; a schematic has no layout yet")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        component = args.make(args)
    except ParameterError as error:
        print(f"hasmir: error: {error}", file=sys.stderr)
        return 2
    _output(args, component)
    return 0


if __name__ == "__main__":
    sys.exit(main())
