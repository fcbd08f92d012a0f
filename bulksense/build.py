# =============================================================================
# build.py: write GDS, LEF and solve log of the library cells
# =============================================================================

import argparse
import sys
from pathlib import Path

from bulksense.cells import RECIPES
from bulksense.solver import solvelog
from bulksense.solver.generate import GenerateError
from bulksense.solver.grid import GridError
from bulksense.solver.layout import LayoutError
from bulksense.solver.netlist import NetlistError
from bulksense.solver.policy import SolveError, observed
from bulksense.writers import gds, lef

STOPS = (SolveError, GenerateError, NetlistError, GridError, LayoutError)


def parser():
    parser = argparse.ArgumentParser(prog="python -m bulksense.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="views/lef")
    parser.add_argument("--log", default=None,
                        help=f"solve log of this run (default: {solvelog.NAME} beside the GDS)")
    parser.add_argument("--conflicts", type=int, default=None,
                        help="conflicts allowed per solve, to try the stop path")
    return parser


def echo(line):
    print(f"build: {line}")


def main(argv=None):
    args = parser().parse_args(argv)

    names = args.cells or list(RECIPES)
    unknown = [name for name in names if name not in RECIPES]
    if unknown:
        print(f"build: unknown cells {unknown}; known: {sorted(RECIPES)}", file=sys.stderr)
        return 2

    limits = {} if args.conflicts is None else {"conflicts": args.conflicts}
    path = Path(args.log) if args.log else Path(args.gds) / solvelog.NAME
    with solvelog.Writer(path, echo) as log, observed(log.solve):
        for name in names:
            recipe = RECIPES[name]
            log.begin(name)
            try:
                recipe.solve(limits)
                written = gds.write(recipe, args.gds)
                lef.write(recipe, written, args.lef)
            except STOPS as error:
                print(f"build: {error}", file=sys.stderr)
                log.stop(error)
                print(f"build: solve log {path}")
                return 1
            seconds = log.end()
            print(f"build: {name} in {seconds:.2f} s, "
                  f"{recipe.sites} sites ({recipe.width / 1000:g} um)")
    print(f"build: solve log {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
