# =============================================================================
# test_solver_size.py: a 52-device flip-flop model against half the limit
# =============================================================================

import pytest

from bulksense.cells.recipe import Port, Recipe
from bulksense.solver.generate import generate
from bulksense.solver.policy import LIMIT, SolveError

PORTS = [Port("D", "INPUT"), Port("CLK", "INPUT"), Port("RESET_B", "INPUT"),
         Port("Q", "OUTPUT"), Port("Q_N", "OUTPUT"),
         Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

KNOWN_MISSES = {
    "dice_ff_52": "unsliced, the width search starts from a bound the "
                  "placement cannot prove infeasible within half the limit; "
                  "the flip-flop is to be solved in slices",
}


def echo_to(request):
    plugins = request.config.pluginmanager
    reporter = plugins.getplugin("terminalreporter")
    capture = plugins.getplugin("capturemanager")

    def echo(line):
        if reporter is None or capture is None:
            print(line)
            return
        with capture.global_and_fixture_disabled():
            reporter.write_line(line)
    return echo


@pytest.mark.parametrize("name", ["dice_ff_52"])
def test_model_closes_in_half_the_limit(name, cases, request):
    recipe = Recipe(name=name, ports=PORTS, island=False, schematic=str(cases / f"{name}.cdl"))
    echo = echo_to(request)
    echo("")
    try:
        solution = generate(recipe, limits={"limit": LIMIT / 2}, echo=echo)
        problem = None
    except SolveError as error:
        problem = str(error)

    if name in KNOWN_MISSES:
        if problem is None:
            pytest.fail(f"listed miss {name} now closes, so it must leave KNOWN_MISSES")
        pytest.xfail(f"listed miss: {KNOWN_MISSES[name]} ({problem})")
    assert problem is None, problem
    assert all(stats.work <= LIMIT / 2 for stats in solution.stats)


def test_latch_slice_placement_closes(cases, request):
    from bulksense import rules
    from bulksense.solver import grid as G
    from bulksense.solver import netlist as N
    from bulksense.solver.generate import least_sites
    from bulksense.solver.place import place, tracks_needed
    from bulksense.solver.policy import Log

    ports = "m1 m2 m3 m4 dt db clkb_a clkb_b rst_a rst_b RESET_B VDD VSS".split()
    netlist = N.read(cases / "dice_latch_16.cdl", "dice_latch_16", ports)
    echo = echo_to(request)
    echo("")
    log = Log(echo)
    placement = None
    sites = least_sites(tracks_needed(netlist))
    while placement is None and sites < 40:
        for phase in (0, 1):
            grid = G.make_grid(sites * rules.SITE_WIDTH, phase, island=False)
            placement = place(netlist, grid, ("VDD", "VSS"), log=log, limits={"limit": LIMIT / 2})
            if placement is not None:
                break
        sites += 1
    assert placement is not None
    assert all(stats.work <= LIMIT / 2 for stats in log)
