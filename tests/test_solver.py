# =============================================================================
# test_solver.py: solve policy, netlist reading, grid and placement
# =============================================================================

import copy
import dataclasses

import pytest
from ortools.sat.python import cp_model

from bulksense import build, rules
from bulksense.cells import RECIPES
from bulksense.cells.recipe import Port, Recipe
from bulksense.solver import grid as G
from bulksense.solver import netlist as N
from bulksense.solver import place as P
from bulksense.solver.generate import WIDEST, least_sites
from bulksense.solver.policy import LIMIT, Log, SolveError, solve

INVERTER = """\
.SUBCKT inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""
PORTS = ["A", "Y", "VDD", "VSS"]

PAIR = """\
.SUBCKT pair A B Y Z VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Z B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Z Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""
PAIR_PORTS = ["A", "B", "Y", "Z", "VDD", "VSS"]


def netlist_of(tmp_path, text, ports=PORTS, name="inv", ranges=()):
    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    return N.read(path, name, ports, ranges=ranges)


def pigeons(count):
    """count + 1 pigeons in count holes, as clauses: unsatisfiable, and
    proven only by search, because presolve sees no cardinality in them."""
    model = cp_model.CpModel()
    sits = [[model.NewBoolVar(f"p{p}h{h}") for h in range(count)] for p in range(count + 1)]
    for row in sits:
        model.AddBoolOr(row)
    for hole in range(count):
        for first in range(count + 1):
            for second in range(first + 1, count + 1):
                model.AddBoolOr([sits[first][hole].Not(), sits[second][hole].Not()])
    return model


# -----------------------------------------------------------------------------
# Solve policy
# -----------------------------------------------------------------------------

def test_unsatisfiable_model_takes_the_infeasible_path():
    model = cp_model.CpModel()
    x = model.NewBoolVar("x")
    y = model.NewBoolVar("y")
    model.Add(x + y == 3)
    log = Log()
    _solver, stats = solve(model, "tiny", "place", log=log)
    assert stats.status == "INFEASIBLE"
    assert log == [stats]


def test_conflict_limit_stops_with_cell_and_size():
    with pytest.raises(SolveError, match=r"pigeons: route .*UNKNOWN \(\d+ variables, \d+ constraints"):
        solve(pigeons(7), "pigeons", "route", conflicts=1)


def test_pigeons_close_within_the_limit():
    _solver, stats = solve(pigeons(7), "pigeons", "route")
    assert stats.status == "INFEASIBLE"
    assert stats.conflicts > 1


def test_build_stops_on_one_conflict(tmp_path, capsys, monkeypatch, cases):
    # the latch slice's placement needs a search, which one conflict cuts short
    ports = "m1 m2 m3 m4 dt db clkb_a clkb_b rst_a rst_b RESET_B VDD VSS".split()
    recipe = Recipe(name="dice_latch_16", ports=[Port(name, "INOUT") for name in ports],
                    island=False, schematic=str(cases / "dice_latch_16.cdl"))
    monkeypatch.setitem(build.RECIPES, "dice_latch_16", recipe)
    status = build.main(["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"),
                         "--conflicts", "1", "dice_latch_16"])
    assert status == 1
    message = capsys.readouterr().err
    assert "dice_latch_16" in message and "UNKNOWN" in message and "variables" in message
    assert not (tmp_path / "gds" / "dice_latch_16.gds").exists()


def test_solves_repeat(tmp_path):
    first = copy.deepcopy(RECIPES["bl_inv_1"])
    second = copy.deepcopy(RECIPES["bl_inv_1"])
    lines = [[stats.line() for stats in recipe.solve().stats] for recipe in (first, second)]
    assert lines[0] == lines[1]


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_inverter_netlist_reads(tmp_path):
    netlist = netlist_of(tmp_path, INVERTER)
    assert [(d.kind, d.width, d.length, d.fingers) for d in netlist.devices] == [
        ("nmos", 740, 130, 1), ("pmos", 1120, 130, 1)]


def test_dangling_net_fails(tmp_path):
    text = INVERTER.replace("MP0 Y A VDD", "MP0 Z A VDD")
    with pytest.raises(N.NetlistError, match="net Z is dangling"):
        netlist_of(tmp_path, text)


def test_unknown_device_type_fails(tmp_path):
    text = INVERTER.replace("sg13_lv_pmos", "sg13_hv_pmos")
    with pytest.raises(N.NetlistError, match="unknown device type 'sg13_hv_pmos'"):
        netlist_of(tmp_path, text)


def test_subcircuit_instance_fails(tmp_path):
    text = INVERTER.replace(".ENDS", "XI0 A Y VDD VSS other\n.ENDS")
    with pytest.raises(N.NetlistError, match="unknown device type 'other'"):
        netlist_of(tmp_path, text)


def test_width_off_grid_fails(tmp_path):
    text = INVERTER.replace("w=740.00n", "w=742.00n")
    with pytest.raises(N.NetlistError, match="not on the 5 nm grid"):
        netlist_of(tmp_path, text)


def test_garbled_width_fails(tmp_path):
    text = INVERTER.replace("w=740.00n", "w=7x0n")
    with pytest.raises(N.NetlistError, match="cannot read the length"):
        netlist_of(tmp_path, text)


def test_ports_must_match_recipe(tmp_path):
    with pytest.raises(N.NetlistError, match="differ from the recipe"):
        netlist_of(tmp_path, INVERTER, ["Y", "A", "VDD", "VSS"])


def test_fingers_split_width(tmp_path):
    text = INVERTER.replace("w=740.00n l=130.00n ng=1", "w=1.48u l=130.00n ng=2")
    device = netlist_of(tmp_path, text).devices[0]
    assert (device.fingers, device.finger_width) == (2, 740)
    assert device.diffusions() == ["VSS", "Y", "VSS"]


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

def test_tracks_are_symmetric_and_keep_off_the_sides():
    for width in (960, 1440, 1920):
        for phase in (0, 1):
            xs = G.tracks(width, phase)
            assert [width - x for x in reversed(xs)] == list(xs)
            keep = rules.SIDE_KEEPOUT["Metal1"] + G.M1_WIDTH // 2
            assert xs[0] >= keep and xs[-1] <= width - keep
            assert all(b - a == G.PITCH for a, b in zip(xs, xs[1:]))


def test_track_pitch_follows_the_rule_table():
    assert G.PITCH == rules.nm("M1.a") + rules.nm("M1.b")


def test_rows_keep_the_pitch_between_anchors():
    ys = G.rows([510, 1700, 3270])
    assert ys == (510, 850, 1190, 1700, 2040, 2380, 2720, 3270)
    assert all(b - a >= G.PITCH for a, b in zip(ys, ys[1:]))
    # a row just under a pitch short of the next anchor is left out
    assert G.rows([0, 2 * G.PITCH - 5]) == (0, 2 * G.PITCH - 5)
    assert G.rows([0, 2 * G.PITCH]) == (0, G.PITCH, 2 * G.PITCH)


def test_device_rows_refuse_wide_fingers():
    assert G.activ_rows("nmos", 740) == (rules.NMOS_BOTTOM, rules.NMOS_BOTTOM + 740)
    widest = rules.NMOS_HIGHEST - rules.NMOS_LOWEST
    assert G.activ_rows("nmos", widest)[0] == rules.NMOS_LOWEST
    with pytest.raises(G.GridError, match="NMOS finger"):
        G.activ_rows("nmos", widest + 5)
    widest = rules.PMOS_HIGHEST - rules.PMOS_BOTTOM
    assert G.activ_rows("pmos", widest)[1] == rules.PMOS_HIGHEST
    with pytest.raises(G.GridError, match="PMOS finger"):
        G.activ_rows("pmos", widest + 5)


def test_long_gate_takes_more_tracks():
    contacted = 2 * G.PITCH - 2 * max(G.COLUMN_CLEAR, rules.nm("Cnt.f") + G.CONT // 2)
    assert G.finger_tracks(contacted) == 2
    assert G.finger_tracks(contacted + 5) == 4


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def test_inverter_needs_three_tracks(tmp_path):
    netlist = netlist_of(tmp_path, INVERTER)
    assert P.tracks_needed(netlist) == 3
    assert least_sites(3) == 3


def test_tracks_needed_takes_the_busier_row(tmp_path):
    # a second NMOS trail needs a break, so the NMOS row sets the width
    text = INVERTER.replace(".SUBCKT inv A Y VDD VSS", ".SUBCKT inv A Y VDD VSS B C W Q Z").replace(
        ".ENDS", "MN1 Z B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
                 "MN2 Q C W VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS")
    wide_n = netlist_of(tmp_path, text, PORTS + ["B", "C", "W", "Q", "Z"])
    swapped = [N.split(dataclasses.replace(d, kind="pmos" if d.kind == "nmos" else "nmos"), WIDEST)
               for d in wide_n.devices]
    wide_p = N.Netlist("inv", wide_n.ports, swapped)
    assert P.tracks_needed(wide_n) == P.tracks_needed(wide_p) == 9


def test_tracks_needed_takes_the_gate_columns(tmp_path):
    # one device per row, on different gates: two gate columns
    text = INVERTER.replace("MP0 Y A VDD", "MP0 Y B VDD").replace(
        ".SUBCKT inv A Y VDD VSS", ".SUBCKT inv A Y VDD VSS B")
    netlist = netlist_of(tmp_path, text, PORTS + ["B"])
    assert P.tracks_needed(netlist) == 5


def test_trails_count_odd_nets():
    def device(name, source, drain):
        return N.Device(name, "nmos", drain, "G", source, "VSS", 740, 130, 1)
    chain = [device("a", "n0", "n1"), device("b", "n1", "n2"), device("c", "n2", "n3")]
    assert P.trails(chain) == 1
    assert P.trails(chain + [device("d", "n1", "n4")]) == 2
    assert P.trails([device("a", "n0", "n1"), device("b", "n2", "n3")]) == 2


def test_inverter_shares_its_gate_column(tmp_path):
    netlist = netlist_of(tmp_path, INVERTER)
    grid = G.make_grid(1440, 0, island=False)
    placement = P.place(netlist, grid, fixed_nets=("VDD", "VSS"))
    nmos, pmos = netlist.devices
    assert placement.gates(nmos) == placement.gates(pmos)
    drains = [track for device in (nmos, pmos)
              for track, net in placement.columns(device) if net == "Y"]
    assert drains[0] == drains[1]


def test_too_narrow_grid_is_proven(tmp_path):
    netlist = netlist_of(tmp_path, INVERTER)
    log = Log()
    assert P.place(netlist, G.make_grid(960, 0, island=False), log=log) is None
    assert all(stats.status == "INFEASIBLE" for stats in log)


def test_gate_columns_hold_one_net(tmp_path):
    netlist = netlist_of(tmp_path, PAIR, PAIR_PORTS, "pair")
    grid = G.make_grid(least_sites(P.tracks_needed(netlist)) * rules.SITE_WIDTH + 960, 0, island=False)
    placement = P.place(netlist, grid, fixed_nets=("VDD", "VSS"), limits={"limit": LIMIT / 2})
    nets = {}
    for device in netlist.devices:
        for track in placement.gates(device):
            nets.setdefault(track, set()).add(device.gate)
    assert all(len(held) == 1 for held in nets.values())


def test_unreachable_terminal_is_a_proof(tmp_path):
    # Metal1 of another net over the whole gate row leaves no poly contact
    from bulksense.solver import layout, route
    netlist = netlist_of(tmp_path, INVERTER)
    grid = G.make_grid(1440, 0, island=False)
    placement = P.place(netlist, grid, fixed_nets=("VDD", "VSS"))
    problem, _drawn = layout.problem(netlist, placement, ("VDD", "VSS"))
    problem.fixed.append(route.Fixed("VSS", "Metal1", (0, rules.GATE_ROW - 100, 1440, rules.GATE_ROW + 100)))
    log = Log()
    assert route.route(problem, log=log, cell="inv") is None
    assert log[-1].status == "INFEASIBLE" and "gate 1 has no room for a contact" in log[-1].case


def test_finger_too_wide_fails_the_build(tmp_path, capsys, monkeypatch):
    recipe = copy.deepcopy(RECIPES["bl_inv_1"])
    text = (recipe.schematic_path.read_text()
            .replace("w=740.00n", f"w={rules.NMOS_HIGHEST - rules.NMOS_LOWEST + 5}n"))
    recipe.schematic = str(tmp_path / "bl_inv_1.cdl")
    (tmp_path / "bl_inv_1.cdl").write_text(text)
    monkeypatch.setitem(build.RECIPES, "bl_inv_1", recipe)
    status = build.main(["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), "bl_inv_1"])
    assert status == 1
    assert "w=965 nm does not split into fingers of at most 960 nm" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Stated width and crossing count
# -----------------------------------------------------------------------------

def test_stated_width_below_the_bound_is_refused():
    from bulksense.solver.generate import GenerateError, generate
    recipe = copy.deepcopy(RECIPES["bl_inv_1"])
    recipe.stated_sites = 2
    with pytest.raises(GenerateError, match="stated width of 2 sites is below the proven lower bound of 3 sites"):
        generate(recipe)


def test_stated_width_logs_the_bound():
    from bulksense.solver.generate import generate
    recipe = copy.deepcopy(RECIPES["bl_inv_1"])
    recipe.stated_sites = 4
    solution = generate(recipe)
    assert solution.width == 4 * rules.SITE_WIDTH
    first = solution.stats[0]
    assert first.status == "INFEASIBLE" and first.case.startswith("2 sites (lower bound")


def crossing_case(nets):
    from bulksense.solver import route as R
    grid = G.make_grid(8 * rules.SITE_WIDTH, 0, island=False)
    found = R.elements(grid)
    rules_found = R.conflicts(found, [])
    jobs = []
    for index in range(nets):
        net = f"n{index}"
        groups = (R.Group(net, ("gate", 1), (), (1,)), R.Group(net, ("gate", 5), (), (5,)))
        jobs.append(R.Job(net, groups, False, 0, 6))
    problem = R.Problem(grid, [job.net for job in jobs], [], [], set())
    return R.crossing_shortfall(problem, found, rules_found, jobs), grid


def test_crossing_count_takes_as_many_nets_as_rows():
    from bulksense.solver import route as R
    _none, grid = crossing_case(0)
    rows = len(grid.ys) + R.m2_capacity(grid.ys, range(len(grid.ys)))
    assert rows == 13
    shortfall, _grid = crossing_case(rows)
    assert shortfall is None


def test_crossing_count_refuses_one_net_more():
    shortfall, _grid = crossing_case(14)
    cut, nets, rows = shortfall
    # the gates' poly contacts may stand one track toward each other
    assert (cut, len(nets), rows) == (2, 14, 13)


def test_crossed_cut_is_a_logged_proof():
    from bulksense.solver import route as R
    from bulksense.solver.policy import Log
    grid = G.make_grid(8 * rules.SITE_WIDTH, 0, island=False)
    groups, nets = [], []
    for index in range(14):
        net = f"n{index}"
        nets.append(net)
        groups += [R.Group(net, ("gate", 1), (), (1,)), R.Group(net, ("gate", 5), (), (5,))]
    problem = R.Problem(grid, nets, groups, [], set())
    log = Log()
    assert R.route(problem, log=log, cell="crossing") is None
    assert log[-1].status == "INFEASIBLE"
    assert "crossing count: 14 nets cross between tracks 2 and 3, 13 rows free" in log[-1].case


def test_gate_and_drain_a_track_apart_need_no_crossing():
    from bulksense.solver import route as R
    gate = R.Group("D", ("gate", 1), (), (1,))
    drain = R.Group("D", ("col", "N", 2), (), (2,))
    assert R.reach(gate) == (0, 2) and R.reach(drain) == (2, 2)
    _none, grid = crossing_case(0)
    found = R.elements(grid)
    problem = R.Problem(grid, ["D", "E"], [], [], set())
    jobs = [R.Job("D", (gate, drain), False, 0, 4)]
    assert R.crossing_shortfall(problem, found, R.conflicts(found, []), jobs) is None
    # fourteen nets with columns on either side of a cut do cross it
    jobs = [R.Job(f"e{index}", (R.Group(f"e{index}", ("col", "N", 2), (), (2,)),
                                R.Group(f"e{index}", ("col", "P", 4), (), (4,))), False, 0, 6)
            for index in range(14)]
    cut, nets, rows = R.crossing_shortfall(problem, found, R.conflicts(found, []), jobs)
    assert (cut, len(nets), rows) == (2, 14, 13)


def test_metal2_rows_keep_their_pitch():
    from bulksense.solver import route as R
    ys = G.ROWS
    # adjacent rows stand 0.34 um apart, under the Metal2 pitch of 0.41 um
    assert R.m2_capacity(ys, [1, 2]) == 1
    assert R.m2_capacity(ys, [2, 1]) == 1
    assert R.m2_capacity(ys, [0, 2]) == 2
    assert R.m2_capacity(ys, []) == 0


# -----------------------------------------------------------------------------
# Sensor
# -----------------------------------------------------------------------------

def test_sensor_cdl_reads_as_committed():
    recipe = RECIPES["bl_pbbics"]
    netlist = N.read(recipe.schematic_path, recipe.name, recipe.port_names, widest=WIDEST)
    assert len(netlist.devices) == 28
    split = {device.name: device.fingers for device in netlist.devices if device.fingers > 1}
    assert split == {"XM1": 2, "XM2": 2, "XM7": 2, "XM9": 2, "XM18": 2, "XM19": 2}
    assert sum(device.fingers for device in netlist.devices) == 34


def test_sensor_places_at_its_stated_width():
    recipe = RECIPES["bl_pbbics"]
    netlist = N.read(recipe.schematic_path, recipe.name, recipe.port_names, widest=WIDEST)
    assert least_sites(P.tracks_needed(netlist)) == 79
    grid = G.make_grid(recipe.stated_sites * rules.SITE_WIDTH, 0, island=False)
    log = Log()
    placement = P.place(netlist, grid, fixed_nets=("VDD", "VSS"), log=log, limits={"limit": LIMIT / 2},
                        local=True)
    assert placement is not None
    assert all(stats.work <= LIMIT / 2 for stats in log)
    necked = sorted(device.name for device in netlist.devices if P.is_necked(device))
    assert necked == ["XM17", "XM24", "XM5"]


def test_missing_schematic_fails_the_build(tmp_path, capsys, monkeypatch):
    recipe = copy.deepcopy(RECIPES["bl_inv_1"])
    recipe.schematic = str(tmp_path / "nothing.cdl")
    monkeypatch.setitem(build.RECIPES, "bl_inv_1", recipe)
    status = build.main(["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), "bl_inv_1"])
    assert status == 1
    assert "no such CDL file" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Range list
# -----------------------------------------------------------------------------

def pair_with(tmp_path, ranges):
    return netlist_of(tmp_path, PAIR, PAIR_PORTS, "pair", ranges)


@pytest.mark.parametrize("first, second", [(["MN0", "MP0"], ["MN1", "MP1"]),
                                           (["MN1", "MP1"], ["MN0", "MP0"])])
def test_ranges_stand_left_to_right(tmp_path, first, second):
    netlist = pair_with(tmp_path, [first, second])
    grid = G.make_grid(least_sites(P.tracks_needed(netlist)) * rules.SITE_WIDTH + 960, 0, island=False)
    placement = P.place(netlist, grid, fixed_nets=("VDD", "VSS"), limits={"limit": LIMIT / 2})
    assert placement is not None
    last = max(placement.columns(netlist.device(name))[-1][0] for name in first)
    start = min(placement.columns(netlist.device(name))[0][0] for name in second)
    assert last <= start


@pytest.mark.parametrize("ranges, message", [
    ([["MN0", "MP0", "MN9"], ["MN1", "MP1"]], "range 0 names MN9, which is not a device"),
    ([["MN0", "MP0", "MN1"], ["MN1", "MP1"]], "MN1 is in range 0 and range 1"),
    ([["MN0", "MP0"], ["MN1"]], "MP1 in no range"),
    ([["MN0", "MP0"], []], "non-empty lists of device names"),
    ("MN0 MP0 MN1 MP1", "non-empty lists of device names"),
    ([["MN0", "MP0"], ["MN1", 7]], "non-empty lists of device names"),
])
def test_garbled_range_list_fails(tmp_path, ranges, message):
    with pytest.raises(N.NetlistError, match=message):
        pair_with(tmp_path, ranges)


# -----------------------------------------------------------------------------
# Local nets
# -----------------------------------------------------------------------------

STACK_PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]


def case_netlist(cases, name):
    return N.read(cases / f"{name}.cdl", name, STACK_PORTS)


@pytest.mark.parametrize("net, devices, slack", [
    ("S1", ["MN0", "MN1"], 0),
    ("S2", ["MN2", "MN3", "MN4"], 2),
    ("Y", [], 0),
    ("A", [], 0),
    ("VSS", [], 0),
])
def test_local_nets_and_their_slack(cases, net, devices, slack):
    netlist = case_netlist(cases, "local_stack")
    found, found_slack = P.local_devices(netlist, net)
    assert sorted(device.name for device in found) == devices
    assert found_slack == slack


def test_net_in_both_rows_is_not_local(cases):
    netlist = case_netlist(cases, "local_pass")
    assert P.local_devices(netlist, "X") == ([], 0)


def test_local_net_devices_stand_side_by_side(cases):
    netlist = case_netlist(cases, "local_stack")
    grid = G.make_grid(least_sites(P.tracks_needed(netlist)) * rules.SITE_WIDTH + 960, 0, island=False)
    placement = P.place(netlist, grid, fixed_nets=("VDD", "VSS"), limits={"limit": LIMIT / 2}, local=True)
    assert placement is not None
    for net in ("S1", "S2"):
        devices, slack = P.local_devices(netlist, net)
        columns = [column for device in devices for column, _net in placement.columns(device)]
        spans = sum(P.span_of(device) for device in devices)
        assert max(columns) - min(columns) <= spans + 2 * slack


def test_local_windows_only_when_asked(cases):
    netlist = case_netlist(cases, "local_stack")
    grid = G.make_grid(least_sites(P.tracks_needed(netlist)) * rules.SITE_WIDTH + 960, 0, island=False)
    names = []
    for local in (False, True):
        model = P.build(netlist, grid, ("VDD", "VSS"), local=local)[0]
        names.append({variable.name for variable in model.Proto().variables})
    assert sorted(names[1] - names[0]) == ["window_S1", "window_S2"]
