# =============================================================================
# chain.py: strike bench of the ten-inverter chain
# =============================================================================

import sys
from dataclasses import dataclass

from bulksense.characterise.measure import MeasureError
from bulksense.study import bench, island, profiles, search, waves
from bulksense.study.bench import FLAG_WINDOW, STRIKE_AT

STRUCTURE = "strike_chain10"
LENGTH    = 10

PROFILES  = (profiles.DEXP, profiles.P50)
FACTORS   = (1.0, 1.5, 2.0, 4.0, 8.0)

# peak current bracket of every threshold search, A, to 1%
BRACKET   = (30e-6, 3e-3)
TOLERANCE = 0.01
RUNS      = search.runs_needed(*BRACKET, TOLERANCE)

# an SET reaches the output within this time of the strike
SET_WINDOW = 1.5e-9

# strike that every recovery and reset run starts from, in SET thresholds
RECOVERY_FACTOR = 8.0

# reset after a detection: low for 1 ns, then quiet, then a second strike
RESET_AFTER  = FLAG_WINDOW
RESET_LENGTH = 1.0e-9
QUIET        = 4.0e-9

# weakest position of the chain at tt, from the nominal bench (input level, inverter)
WEAKEST = (0, 10)

# mismatch rows: strikes at the weakest position
MISMATCH_FACTORS = (1.0, 2.0, 8.0)


@dataclass(frozen=True)
class Position:
    level: int          # chain input, 0 or 1
    index: int          # struck inverter, 1 to LENGTH

    @property
    def node(self):
        return f"xdut.a{self.index}"

    @property
    def label(self):
        return f"inverter {self.index} input {self.level}"


def positions(length=LENGTH):
    """Every inverter whose PMOS is off, at both input levels."""
    # with the input low the even outputs are low, so their PMOS devices are off
    return [Position(level, index) for level in (0, 1) for index in range(1, length + 1)
            if (index % 2 == 0) == (level == 0)]


def output_high(level, length=LENGTH):
    return (length % 2 == 1) == (level == 0)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def body(corner, level, junction_ff, strike=None, schedule=(), structure=STRUCTURE):
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd:.6g}",
             f"vin in 0 {vdd * level:.6g}",
             f"vreset reset_n 0 {bench.reset_source(corner, schedule)}",
             f"xdut in out reset_n flag_out bulk vdd 0 {structure}",
             f"cjunction bulk 0 {junction_ff:.6g}f"]
    for number, (node, profile, peak, at) in enumerate(strike or ()):
        lines.append(f"istrike{number} bulk {node} {profiles.pwl(profile, peak, at)}")
    return lines


class Chain:
    def __init__(self, runner, junctions, length=LENGTH, structure=STRUCTURE):
        self.runner = runner
        self.corner = runner.corner
        self.junctions = junctions      # (low, high) fF
        self.length = length
        self.structure = structure
        self.vectors = [f"v(xdut.a{length})", "v(flag_out)", "v(bulk)", "v(reset_n)"]

    def simulate(self, name, position, strikes, stop, junction, schedule=()):
        text = bench.deck(self.corner, f"{self.structure} {name}",
                          body(self.corner, position.level, junction, strikes, schedule,
                               self.structure), self.vectors, stop)
        return self.runner.run(name, text, self.vectors, stop)

    def name(self, kind, position, profile, peak, junction):
        return (f"{kind}_{profile.name}_l{position.level}_i{position.index}_"
                f"{peak * 1e6:.2f}ua_{junction:.1f}ff")

    # SET at the chain output
    def set_seen(self, position, profile, peak, junction):
        stop = STRIKE_AT + SET_WINDOW
        wave = self.simulate(self.name("set", position, profile, peak, junction), position,
                             [(position.node, profile, peak, STRIKE_AT)], stop, junction)
        return waves.set_seen(wave, self.vectors[0], self.corner.vdd,
                              output_high(position.level, self.length), STRIKE_AT)

    # FLAG_OUT within the window
    def flag(self, position, profile, peak, junction):
        stop = STRIKE_AT + FLAG_WINDOW
        wave = self.simulate(self.name("flag", position, profile, peak, junction), position,
                             [(position.node, profile, peak, STRIKE_AT)], stop, junction)
        seen = waves.set_seen(wave, self.vectors[0], self.corner.vdd,
                              output_high(position.level, self.length), STRIKE_AT)
        flagged = waves.flag_time(wave, "v(flag_out)", self.corner.vdd, STRIKE_AT, FLAG_WINDOW)
        return seen, flagged, wave

    def set_threshold(self, position, profile, junction):
        return search.search(lambda peak: self.set_seen(position, profile, peak, junction),
                             *BRACKET, RUNS, TOLERANCE)

    def sensitivity(self, position, profile, junction):
        return search.search(lambda peak: self.flag(position, profile, peak, junction)[1] is not None,
                             *BRACKET, RUNS, TOLERANCE)

    # recovery and reset after a detection
    def recovery(self, position, peak, junction):
        stop = STRIKE_AT + FLAG_WINDOW
        wave = self.simulate(self.name("recovery", position, profiles.DEXP, peak, junction), position,
                             [(position.node, profiles.DEXP, peak, STRIKE_AT)], stop, junction)
        return waves.recovery(wave, "v(flag_out)", "v(bulk)", self.corner.vdd)

    def reset(self, position, peak, junction):
        fall = STRIKE_AT + RESET_AFTER
        release = fall + RESET_LENGTH
        second = release + QUIET
        stop = second + FLAG_WINDOW
        strikes = [(position.node, profiles.DEXP, peak, STRIKE_AT),
                   (position.node, profiles.DEXP, peak, second)]
        wave = self.simulate(self.name("reset", position, profiles.DEXP, peak, junction), position,
                             strikes, stop, junction, [(fall, release)])
        vdd = self.corner.vdd
        cleared = waves.clear_time(wave, "v(reset_n)", "v(flag_out)", vdd)
        quiet = [(moment, value) for moment, value in zip(wave.time, wave["v(flag_out)"])
                 if release + bench.RAMP <= moment <= second]
        if not quiet or max(value for _, value in quiet) >= 0.5 * vdd:
            raise MeasureError(f"{wave.source}: FLAG_OUT rises again after the release")
        if waves.flag_time(wave, "v(flag_out)", vdd, second, FLAG_WINDOW) is None:
            raise MeasureError(f"{wave.source}: the strike after the release is not flagged")
        return cleared


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def nominal(chain, print_line):
    corner = chain.corner
    low, high = chain.junctions
    detection = corner.name in ("tt", "ss")
    every = positions(chain.length)

    # SET thresholds: the high junction takes more charge from the well, the worse case
    # for detection; the SET itself is set by the struck node
    thresholds = {}
    if detection:
        jobs = [(position, profile) for profile in PROFILES for position in every]
    else:
        jobs = [(position, profiles.DEXP) for position in every if position == Position(*WEAKEST)]
    results = chain.runner.map(lambda job: chain.set_threshold(job[0], job[1], high), jobs)
    for (position, profile), result in zip(jobs, results):
        thresholds[(position, profile.name)] = result.threshold

    weakest = {}
    for profile in (PROFILES if detection else (profiles.DEXP,)):
        found = {position: value for (position, name), value in thresholds.items()
                 if name == profile.name}
        position, value = search.least({(p.level, p.index): v for p, v in found.items()})
        weakest[profile.name] = (Position(*position), value)
        charge = value * profiles.charge_per_peak(profile)
        print_line(f"set_threshold_ua_{profile.name} = {value * 1e6:.2f}")
        print_line(f"set_threshold_fc_{profile.name} = {charge * 1e15:.2f}")
        print_line(f"weakest {profile.name}: {Position(*position).label}")

    if detection:
        # detection at every position and factor
        strikes = [(position, profile, factor) for profile in PROFILES for position in every
                   for factor in FACTORS]
        outcomes = chain.runner.map(
            lambda job: chain.flag(job[0], job[1], job[2] * thresholds[(job[0], job[1].name)], high),
            strikes)
        for profile in PROFILES:
            misses = 0
            for (position, used, factor), (seen, flagged, _) in zip(strikes, outcomes):
                if used is not profile or not seen:
                    continue
                if flagged is None:
                    misses += 1
                    print_line(f"miss: {position.label}, {factor:g} x SET, {profile.name}, {corner.name}")
            print_line(f"unflagged_sets_{profile.name} = {misses}")

        # sensitivity at the weakest position, with both junction values, the worse reported
        jobs = [(profile, junction) for profile in PROFILES for junction in (low, high)]

        def sensitivity(job):
            profile, junction = job
            try:
                return chain.sensitivity(weakest[profile.name][0], profile, junction).threshold
            except search.SearchError as error:
                print_line(f"sensitivity {profile.name} at {junction:.1f} fF: {error}")
                return None

        found = dict(zip(jobs, chain.runner.map(sensitivity, jobs)))
        for profile in PROFILES:
            values = [found[(profile, junction)] for junction in (low, high)]
            if None in values:
                continue
            worst = max(values)
            charge = worst * profiles.charge_per_peak(profile)
            print_line(f"sensitivity_ua_{profile.name} = {worst * 1e6:.2f}")
            print_line(f"sensitivity_fc_{profile.name} = {charge * 1e15:.2f}")

    # recovery and reset from a large double-exponential strike at the weakest position
    position, value = weakest[profiles.DEXP.name]
    peak = RECOVERY_FACTOR * value
    def after(job):
        label, measure = job
        try:
            return f"{label} = {measure(position, peak, high) * 1e9:.3f}"
        except MeasureError as error:
            return f"{label}: no value, {error}"

    for line in chain.runner.map(after, (("well_recovery_ns", chain.recovery),
                                         ("reset_clear_ns", chain.reset))):
        print_line(line)


def mismatch(chain, print_line):
    """One mismatch sample: the weakest position at 1, 2 and 8 times its own SET threshold."""
    _, high = chain.junctions
    position = Position(*WEAKEST)
    found = chain.runner.map(lambda profile: chain.set_threshold(position, profile, high), PROFILES)
    strikes = [(profile, factor * result.threshold) for profile, result in zip(PROFILES, found)
               for factor in MISMATCH_FACTORS]
    outcomes = chain.runner.map(lambda job: chain.flag(position, job[0], job[1], high), strikes)
    misses = 0
    for (profile, peak), (seen, flagged, _) in zip(strikes, outcomes):
        if seen and flagged is None:
            misses += 1
            print_line(f"miss: {position.label}, {peak * 1e6:.1f} uA, {profile.name}")
    for profile, result in zip(PROFILES, found):
        print_line(f"set_threshold_ua_{profile.name} = {result.threshold * 1e6:.2f}")
    print_line(f"unflagged_sets = {misses}")


def main(argv=None):
    return bench.main("chain", lambda runner: Chain(runner, island.junction(LENGTH)), nominal,
                      mismatch, argv)


if __name__ == "__main__":
    sys.exit(main())
