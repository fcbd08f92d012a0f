# =============================================================================
# test_negotiate.py: routing plan by negotiated congestion
# =============================================================================

import pytest

from bulksense import rules
from bulksense.cells.recipe import Port, Recipe
from bulksense.solver import checker
from bulksense.solver import grid as G
from bulksense.solver import layout
from bulksense.solver import netlist as N
from bulksense.solver import place as P
from bulksense.solver import route as R
from bulksense.solver.negotiate import plan, price_of, unsettled
from bulksense.writers import gds

# -----------------------------------------------------------------------------
# Small graphs for the maze
# -----------------------------------------------------------------------------

def element(kind, first, second):
    direction = "h" if first[2] == second[2] else "v"
    return R.Element((first[0] + direction, first[1], first[2]), kind, (first, second), (first, second), ())


def terminal(net, name, member):
    return R.Group(net, ("col", name, 0), (member,), (0,))


def job_of(groups, pin=False):
    return R.Job(groups[0].net, tuple(groups), pin, 0, 4)


# two equal ways from a to c, over b or over d
WAYS = [element("edge", ("M1", 0, 0), ("M1", 1, 0)),
        element("edge", ("M1", 1, 0), ("M1", 2, 0)),
        element("edge", ("M1", 0, 0), ("M1", 0, 1)),
        element("edge", ("M1", 0, 1), ("M1", 2, 0))]


@pytest.mark.parametrize("priced, kept", [({0, 1}, {2, 3}), ({2, 3}, {0, 1})])
def test_maze_takes_the_way_without_a_price(priced, kept):
    groups = [terminal("N", "a", ("M1", 0, 0)), terminal("N", "c", ("M1", 2, 0))]
    job = job_of(groups)
    path = R.maze(WAYS, range(len(WAYS)), job, R.supply_of(job),
                  price=lambda number: 5.0 if number in priced else 0.0)
    assert path == kept


def test_maze_never_joins_two_pads_through_the_pin():
    found = WAYS[:2] + [R.Element(("pin", 0), "pin", (("pin",), ("M1", 0, 0)), (("M1", 0, 0),), ()),
                        R.Element(("pin", 2), "pin", (("pin",), ("M1", 2, 0)), (("M1", 2, 0),), ())]
    groups = [terminal("N", "a", ("M1", 0, 0)), terminal("N", "c", ("M1", 2, 0))]
    job = job_of(groups, pin=True)
    path = R.maze(found, range(len(found)), job, R.supply_of(job))
    assert {0, 1} <= path
    assert len(path & {2, 3}) == 1


def test_maze_with_a_terminal_out_of_reach():
    groups = [terminal("N", "a", ("M1", 0, 0)), terminal("N", "e", ("M1", 4, 4))]
    job = job_of(groups)
    assert R.maze(WAYS, range(len(WAYS)), job, R.supply_of(job), whole=True) is None
    assert R.maze(WAYS, range(len(WAYS)), job, R.supply_of(job)) == set()


def via(i, j):
    return R.Element(("via", i, j, "h"), "via", (("M1", i, j), ("M2", i, j)),
                     (("M1", i, j), ("M2", i, j)), ())


# Terminal A on M1 (0, 0), B on M1 (2, 0): up one row on Metal1, over two
# Metal2 edges, and down again.
LADDER = [element("edge", ("M1", 0, 0), ("M1", 0, 1)),
          via(0, 1),
          element("edge", ("M2", 0, 1), ("M2", 1, 1)),
          element("edge", ("M2", 1, 1), ("M2", 2, 1)),
          via(2, 1),
          element("edge", ("M1", 2, 1), ("M1", 2, 0))]


def ladder_job(last=("M1", 2, 0)):
    return job_of([terminal("N", "a", ("M1", 0, 0)), terminal("N", "b", last)])


def test_maze_path_puts_a_wire_under_every_pad():
    job = ladder_job()
    assert R.maze(LADDER, range(len(LADDER)), job, R.supply_of(job), whole=True) == set(range(6))


def test_maze_refuses_a_via_on_a_bare_pad():
    # the via stands on terminal A's node with no Metal1 wire there
    found = [via(0, 0)] + LADDER[2:4] + [via(2, 1), LADDER[5]]
    found[1] = element("edge", ("M2", 0, 0), ("M2", 1, 1))
    job = ladder_job()
    assert R.maze(found, range(len(found)), job, R.supply_of(job), whole=True) is None


@pytest.mark.parametrize("fixed, reached", [({}, False), ({("M2", 1, 1): "N"}, True)])
def test_maze_refuses_one_metal2_edge_between_pads(fixed, reached):
    # down at M2 (1, 1) after one edge, unless a fixed shape of the net is there
    found = LADDER[:3] + [via(1, 1), element("edge", ("M1", 1, 1), ("M1", 1, 0))]
    job = ladder_job(("M1", 1, 0))
    path = R.maze(found, range(len(found)), job, R.supply_of(job), whole=True, fixed=fixed)
    assert (path == set(range(5))) if reached else path is None


@pytest.mark.parametrize("runs_of, reached", [(None, True), ({}, False)])
def test_maze_keeps_clear_of_its_own_pairs(runs_of, reached):
    # the two Metal1 edges of the ladder may not stand together
    job = ladder_job()
    path = R.maze(LADDER, range(len(LADDER)), job, R.supply_of(job), {0: [5], 5: [0]},
                  whole=True, runs_of=runs_of)
    assert (path is not None) == reached


def test_maze_fills_no_window_with_its_own_edges():
    found = [element("edge", ("M1", index, 0), ("M1", index + 1, 0)) for index in range(3)]
    job = job_of([terminal("N", "a", ("M1", 0, 0)), terminal("N", "d", ("M1", 3, 0))])
    window = (0, 1, 2)
    assert R.maze(found, range(3), job, R.supply_of(job), whole=True, runs_of={}) == {0, 1, 2}
    runs_of = {number: [window] for number in window}
    assert R.maze(found, range(3), job, R.supply_of(job), whole=True, runs_of=runs_of) is None


# -----------------------------------------------------------------------------
# Runs beside a rail
# -----------------------------------------------------------------------------

RAIL = R.Fixed("VDD", "Metal1", (0, 3560, 5000, 4000))


def row_edges(ends, gap):
    top = RAIL.rect[1] - gap
    return [R.Element(("M1h", index, 7), "edge", (("M1", index, 7), ("M1", index + 1, 7)),
                      (("M1", index, 7), ("M1", index + 1, 7)), (("Metal1", (left, top - 160, right, top)),))
            for index, (left, right) in enumerate(ends)]


@pytest.mark.parametrize("ends, windows", [
    ([(0, 500), (500, 1000)], []),
    ([(0, 500), (500, 1005)], [(0, 1)]),
])
@pytest.mark.parametrize("turned", [False, True])
def test_run_beside_a_rail_takes_a_window_past_the_run(ends, windows, turned):
    found = row_edges(ends, 215)
    if turned:
        found = found[::-1]
        windows = [tuple(len(found) - 1 - number for number in window) for window in windows]
    assert R.wide_runs(found, [RAIL]) == windows


def test_run_at_the_wide_space_takes_no_window():
    assert R.wide_runs(row_edges([(0, 500), (500, 1005)], 220), [RAIL]) == []
    narrow = R.Fixed("VDD", "Metal1", (0, 3700, 5000, 4000))
    assert R.wide_runs(row_edges([(0, 500), (500, 1005)], 215), [narrow]) == []


def test_rail_rows_hold_three_edge_windows(cases):
    board, _jobs = board_of(cases, sites=6)
    rows = {board.found[number].key[2] for window in board.rules.runs for number in window}
    assert rows == {0, len(G.ROWS) - 1}
    assert {len(window) for window in board.rules.runs} == {3}


# -----------------------------------------------------------------------------
# Price and settling
# -----------------------------------------------------------------------------

def test_price_by_hand():
    # an edge (cost 2) with history 2, held by one other net, in the first
    # round: (2 + 2) * (1 + 1) - 2
    assert price_of(2, 0.0, 0, 1.0) == 0.0
    assert price_of(2, 2.0, 1, 1.0) == 6.0
    assert price_of(2, 0.0, 2, 1.2) > price_of(2, 0.0, 1, 1.2)


NETS = {"one": "A", "two": "B", "three": "A"}


def test_window_filled_by_one_net_is_shared():
    routes = {"one": {1, 2}, "three": {3}, "two": {4}}
    prints = {name: set(numbers) for name, numbers in routes.items()}
    assert unsettled(routes, prints, NETS, {}, [(1, 2, 3)]) == {1, 2, 3}
    assert unsettled(routes, prints, NETS, {}, [(1, 2, 4)]) == set()


@pytest.mark.parametrize("first, second", [("one", "two"), ("two", "one")])
def test_footprint_of_another_net_is_shared(first, second):
    routes = {first: {1, 2}, second: {7}}
    prints = {first: {1, 2, 3}, second: {2, 7}}
    assert unsettled(routes, prints, NETS, {}) == {2}


def test_same_net_shares_only_drawn_elements():
    routes = {"one": {1, 2}, "three": {3, 4}}
    prints = {"one": {1, 2, 3}, "three": {2, 3, 4}}
    assert unsettled(routes, prints, NETS, {}) == set()
    routes["three"].add(2)
    assert unsettled(routes, prints, NETS, {}) == {2}


def test_pair_kept_apart_in_one_route_is_shared():
    routes = {"one": {1, 2}}
    assert unsettled(routes, {"one": {1, 2}}, NETS, {1: [2], 2: [1]}) == {1, 2}
    assert unsettled(routes, {"one": {1, 2}}, NETS, {1: [5], 5: [1]}) == set()


def test_route_of_an_unknown_job_fails():
    with pytest.raises(KeyError):
        unsettled({"four": {1}, "one": {2}}, {"four": {1}, "one": {2}}, NETS, {})


# -----------------------------------------------------------------------------
# Plan of a placed cell
# -----------------------------------------------------------------------------

def board_of(cases, sites=3, name="inverter", ports=("A", "Y", "VDD", "VSS")):
    netlist = N.read(cases / f"{name}.cdl", name, list(ports))
    grid = G.make_grid(sites * rules.SITE_WIDTH, 0, island=False)
    placement = P.place(netlist, grid, fixed_nets=("VDD", "VSS"))
    problem, _drawn = layout.problem(netlist, placement, ("VDD", "VSS"))
    return R.prepared(problem)


# the inverter's plan settles in its third round
SETTLES = 3


def test_inverter_plan_settles(cases):
    board, jobs = board_of(cases)
    routes, rounds = plan(board, jobs)
    assert rounds == SETTLES
    assert sorted(routes) == sorted(job.name for job in jobs)
    assert unsettled(routes, {name: board.footprint(numbers) for name, numbers in routes.items()},
                     {job.name: job.net for job in jobs}, board.apart_of) == set()


def test_reservations_keep_a_planned_way(cases):
    # local_stack has three VDD joins
    board, jobs = board_of(cases, 9, "local_stack", ("A", "B", "C", "Y", "VDD", "VSS"))
    routes, _rounds = plan(board, jobs)
    board.reserve(routes, {job.name: job.net for job in jobs})
    first, second = [job for job in jobs if job.net == "VDD"][:2]
    number = next(number for number in sorted(routes[first.name]) if board.found[number].kind == "edge")
    other = next(job for job in jobs if job.net != "VDD")
    assert board.free_for(number, "VDD", job=first.name)
    assert not board.free_for(number, "VDD", job=second.name)
    assert not board.free_for(number, other.net, job=other.name)
    board.unreserve()
    assert board.free_for(number, "VDD", job=second.name)


def test_plan_one_round_short_is_not_settled(cases):
    board, jobs = board_of(cases)
    assert plan(board, jobs, rounds=SETTLES - 1) == (None, SETTLES - 1)
    assert plan(board, jobs, rounds=SETTLES)[1] == SETTLES


# -----------------------------------------------------------------------------
# A net on one shared column
# -----------------------------------------------------------------------------

def test_net_on_one_shared_column_takes_no_contact(cases, tmp_path):
    # at 9 sites the local windows put MN0 and MN1 on one S1 column
    ports = [Port(name, "INOUT") for name in ("A", "B", "C", "Y")]
    ports += [Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]
    recipe = Recipe(name="local_stack", ports=ports, nets=["S1", "S2"], island=False,
                    schematic=str(cases / "local_stack.cdl"), stated_sites=9)
    path = gds.write(recipe, tmp_path)
    nets = {net for _box, net in recipe.solution().routed}
    assert "S1" not in nets and "S2" in nets
    report, = checker.check_file(path)
    assert report.violations == []
