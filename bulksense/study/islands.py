# =============================================================================
# islands.py: largest island one sensor can watch
# =============================================================================

import argparse
import dataclasses
import sys

from bulksense.characterise.measure import MeasureError
from bulksense.study import bench, island, profiles, search, structures
from bulksense.study.bench import BenchError
from bulksense.study.chain import Chain, Position

# monitored inverters per island, smallest first
SIZES   = (2, 4, 6, 8, 10)
PROFILE = profiles.P50


def last_off(length):
    """The last inverter of the chain, struck with the input that turns its PMOS off."""
    return Position(0 if length % 2 == 0 else 1, length)


def size_flagged(runner, length):
    chain = Chain(runner, island.junction(length), length, f"strike_chain{length}")
    _, high = chain.junctions
    position = last_off(length)
    threshold = chain.set_threshold(position, PROFILE, high).threshold
    seen, flagged, _ = chain.flag(position, PROFILE, threshold, high)
    return threshold, seen, flagged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulksense.study.islands")
    parser.parse_args(argv)
    try:
        corner = bench.corner_from_environment()
        netlist = corner.folder / "islands.spice"
        text = corner.netlist.read_text()
        for length in SIZES:
            if length != 10:
                text += "\n" + "\n".join(structures.chain(length)[1]) + "\n"
        netlist.write_text(text)
        runner = bench.Runner(dataclasses.replace(corner, netlist=netlist))
        outcomes = runner.map(lambda length: size_flagged(runner, length), SIZES)
    except (BenchError, MeasureError, search.SearchError, profiles.ProfileError) as error:
        print(f"islands: {error}", file=sys.stderr)
        return 1

    for length, (threshold, seen, flagged) in zip(SIZES, outcomes):
        state = "flagged" if flagged is not None else "not flagged"
        print(f"{length} inverters: {PROFILE.name} at {threshold * 1e6:.1f} uA, "
              f"{'SET' if seen else 'no SET'}, {state}", flush=True)

    # the rule holds up to the first size that is missed
    largest = 0
    for length, (_, _, flagged) in zip(SIZES, outcomes):
        if flagged is None:
            break
        largest = length
    print(f"largest_island = {largest}")
    print(f"ngspice runs: {runner.count}")
    print(f"core_minutes = {runner.core_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
