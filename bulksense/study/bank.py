# =============================================================================
# bank.py: normal-operation bench of the fifty-inverter bank
# =============================================================================

import sys

from bulksense.study import bench, island, profiles, search, waves
from bulksense.study.bench import FLAG_WINDOW, RESET_END, STRIKE_AT

STRUCTURE = "normal_bank50"
SIZE      = 50

# switching: 20 ps edges at the fastest and at a slow period, s
EDGE      = 20e-12
RATES     = (("fast", 4e-9, 3), ("slow", 20e-9, 2))     # name, period, periods

# droop is read once the island has settled after the power-up reset
SETTLED   = RESET_END + 1.0e-9

# strike on one bank output, at this many times its SET threshold
STRIKE_FACTOR = 2.0
BRACKET   = (30e-6, 3e-3)
TOLERANCE = 0.01
RUNS      = search.runs_needed(*BRACKET, TOLERANCE)
SET_WINDOW = 1.5e-9
STRUCK    = "xdut.y1"

VECTORS   = ["v(flag_out)", "v(bulk)", f"v({STRUCK})"]


def body(corner, junction_ff, source, strike=None):
    lines = [f"vdd vdd 0 {corner.vdd:.6g}",
             f"vin in 0 {source}",
             f"vreset reset_n 0 {bench.reset_source(corner)}",
             f"xdut in reset_n flag_out bulk vdd 0 {STRUCTURE}",
             f"cjunction bulk 0 {junction_ff:.6g}f"]
    if strike:
        profile, peak = strike
        lines.append(f"istrike bulk {STRUCK} {profiles.pwl(profile, peak, STRIKE_AT)}")
    return lines


def pulse(corner, period):
    """Input low before STRIKE_AT, then a square wave, so the first edge drops every output."""
    high = period / 2 - EDGE
    return f"pulse(0 {corner.vdd:.6g} {STRIKE_AT:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {period:.6g})"


class Bank:
    def __init__(self, runner, junctions):
        self.runner = runner
        self.corner = runner.corner
        self.junctions = junctions      # (low, high) fF

    def simulate(self, name, lines, stop):
        text = bench.deck(self.corner, f"{STRUCTURE} {name}", lines, VECTORS, stop)
        return self.runner.run(name, text, VECTORS, stop)

    def switching(self, rate):
        """False flag (bool) and droop (V) over one switching run, with the low junction."""
        name, period, count = rate
        low, _ = self.junctions
        stop = STRIKE_AT + count * period
        wave = self.simulate(f"switch_{name}", body(self.corner, low, pulse(self.corner, period)), stop)
        flagged = not waves.stays_low(wave, "v(flag_out)", self.corner.vdd, SETTLED)
        return flagged, waves.droop(wave, "v(bulk)", self.corner.vdd, SETTLED)

    def set_seen(self, profile, peak):
        _, high = self.junctions
        stop = STRIKE_AT + SET_WINDOW
        wave = self.simulate(f"set_{profile.name}_{peak * 1e6:.2f}ua",
                             body(self.corner, high, f"{self.corner.vdd:.6g}", (profile, peak)), stop)
        return waves.set_seen(wave, f"v({STRUCK})", self.corner.vdd, False, STRIKE_AT)

    def strike(self, profile, peak):
        _, high = self.junctions
        stop = STRIKE_AT + FLAG_WINDOW
        wave = self.simulate(f"flag_{profile.name}_{peak * 1e6:.2f}ua",
                             body(self.corner, high, f"{self.corner.vdd:.6g}", (profile, peak)), stop)
        return waves.flag_time(wave, "v(flag_out)", self.corner.vdd, STRIKE_AT, FLAG_WINDOW)


def switching_figures(bank, print_line):
    outcomes = bank.runner.map(bank.switching, RATES)
    for (name, period, _), (flagged, droop) in zip(RATES, outcomes):
        print_line(f"{name} ({period * 1e9:g} ns period): "
                   f"{'flag raised' if flagged else 'no flag'}, droop {droop * 1e3:.1f} mV")
    print_line(f"false_flags = {sum(flagged for flagged, _ in outcomes)}")
    print_line(f"well_droop_mv = {max(droop for _, droop in outcomes) * 1e3:.2f}")


def nominal(bank, print_line):
    switching_figures(bank, print_line)
    profile = profiles.DEXP
    threshold = search.search(lambda peak: bank.set_seen(profile, peak), *BRACKET, RUNS,
                              TOLERANCE).threshold
    print_line(f"set_threshold_ua_{profile.name} = {threshold * 1e6:.2f}")
    flagged = bank.strike(profile, STRIKE_FACTOR * threshold)
    if flagged is None:
        print_line(f"strike_flag_ns: no value, no flag within {FLAG_WINDOW * 1e9:g} ns")
    else:
        print_line(f"strike_flag_ns = {flagged * 1e9:.3f}")


def main(argv=None):
    return bench.main("bank", lambda runner: Bank(runner, island.junction(SIZE)), nominal,
                      switching_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
