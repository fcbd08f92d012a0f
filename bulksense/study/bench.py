# =============================================================================
# bench.py: corners, decks and ngspice runs of the strike benches
# =============================================================================

import argparse
import os
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bulksense import kit
from bulksense.characterise.measure import MeasureError
from bulksense.characterise.run import batch, environment
from bulksense.study import profiles, search, waves

# reset held at power-up, then the island settles before any strike
RESET_END   = 1.0e-9
STRIKE_AT   = 3.0e-9
RAMP        = 20e-12

# largest time step outside the strike's own breakpoints
MAX_STEP    = 10e-12

# the flag must rise within this time of the strike
FLAG_WINDOW = 10e-9


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name:    str
    vdd:     float
    temp:    float
    header:  Path
    netlist: Path
    folder:  Path


def corner_from_environment(environ=None):
    """The corner that signoff runs this bench at, from its SIGNOFF_ variables."""
    environ = os.environ if environ is None else environ
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environ.get(key):
            raise BenchError(f"{key} is not set; run the bench through signoff")
        values[key] = environ[key]
    try:
        vdd, temp = float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {values['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                         f"{values['SIGNOFF_TEMP']!r} is not a number") from None
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"{key} {values[key]} does not exist")
    return Corner(values["SIGNOFF_CORNER"], vdd, temp, Path(values["SIGNOFF_HEADER"]),
                  Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]))


def reset_source(corner, schedule=()):
    """RESET_N low from 0 until RESET_END, then low again for each (start, stop)."""
    vdd = corner.vdd
    points = [(0.0, 0.0), (RESET_END, 0.0), (RESET_END + RAMP, vdd)]
    for start, stop in schedule:
        points += [(start, vdd), (start + RAMP, 0.0), (stop, 0.0), (stop + RAMP, vdd)]
    return "pwl(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def deck(corner, title, body, vectors, stop):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        *body,
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata out.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Runner:
    """ngspice runs of one bench, one thread each, with their CPU time."""

    def __init__(self, corner, workers=None, ngspice="ngspice", pdk_root=None):
        if shutil.which(ngspice) is None:
            raise BenchError(f"{ngspice} is not on the PATH")
        found = kit.find_kit(pdk_root=pdk_root, needs=["spiceinit"])
        self.spiceinit = found.path("spiceinit")
        self.env = environment(found.root.parent)
        self.corner = corner
        self.ngspice = ngspice
        self.workers = workers or len(os.sched_getaffinity(0))
        self.seconds = 0.0
        self.count = 0
        self.started = 0
        self.lock = threading.Lock()

    def run(self, name, text, vectors, stop):
        # numbered, so two runs that happen to share a name never share a folder
        with self.lock:
            self.started += 1
            number = self.started
        folder = self.corner.folder / "runs" / f"{number:04d}_{name}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(self.spiceinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(text)
        _, problem, seconds = batch("deck.sp", folder, self.env, self.ngspice)
        with self.lock:
            self.seconds += seconds
            self.count += 1
        if problem:
            raise BenchError(f"{name}: {problem}")
        return waves.read(folder / "out.txt", vectors, stop)

    def map(self, function, items):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, items))

    def core_minutes(self):
        return self.seconds / 60.0


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(name, build, nominal, mismatch, argv=None):
    """Run one bench at the corner signoff gives; build(runner) makes its structure."""
    parser = argparse.ArgumentParser(prog=f"python -m bulksense.study.{name}")
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args(argv)

    def print_line(text):
        print(text, flush=True)

    try:
        runner = Runner(corner_from_environment())
        (mismatch if args.mismatch else nominal)(build(runner), print_line)
    except (BenchError, MeasureError, search.SearchError, profiles.ProfileError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print_line(f"ngspice runs: {runner.count}")
    print_line(f"core_minutes = {runner.core_minutes():.2f}")
    return 0
