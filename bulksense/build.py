# =============================================================================
# build.py: write GDS, LEF and Verilog of the library cells
# =============================================================================

import argparse
import sys
import time

from bulksense.cells import RECIPES
from bulksense.writers import gds, lef, verilog


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulksense.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="views/lef")
    parser.add_argument("--verilog", default="views/verilog")
    args = parser.parse_args(argv)

    names = args.cells or list(RECIPES)
    unknown = [name for name in names if name not in RECIPES]
    if unknown:
        print(f"build: unknown cells {unknown}; known: {sorted(RECIPES)}", file=sys.stderr)
        return 2

    for name in names:
        start = time.perf_counter()
        recipe = RECIPES[name]
        path = gds.write(recipe, args.gds)
        lef.write(recipe, path, args.lef)
        if recipe.function:
            verilog.write(recipe, args.verilog)
        print(f"build: {name} in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
