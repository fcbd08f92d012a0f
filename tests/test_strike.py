# =============================================================================
# test_strike.py: strike structures, island junction and bench set-up
# =============================================================================

import pytest

from bulksense.study import bench, chain, island, structures
from bulksense.study.bench import BenchError

def instances(lines, cell):
    return [line for line in lines if line.startswith("X") and line.split()[-1] == cell]


# -----------------------------------------------------------------------------
# Structures
# -----------------------------------------------------------------------------

def test_chain_holds_the_island_parts():
    _, lines = structures.chain(10)
    assert len(instances(lines, "bl_inv_1")) == 10
    assert len(instances(lines, "bl_wellcap")) == 5
    assert len(instances(lines, "bl_tapmon")) == 2
    assert len(instances(lines, "bl_pbbics")) == 1
    assert len(instances(lines, "sg13g2_buf_1")) == 1
    # the load inverter reads the last output from outside the island
    assert instances(lines, "sg13g2_inv_1") == ["XL OUT A10 VDD VSS sg13g2_inv_1"]


def test_bank_loads_every_output():
    _, lines = structures.bank(50)
    assert len(instances(lines, "bl_inv_1")) == 50
    assert len(instances(lines, "sg13g2_inv_1")) == 50
    assert len(instances(lines, "bl_wellcap")) == 25


def test_odd_island_rounds_capacitors_up():
    assert island.wellcaps(9) == 5
    assert island.wellcaps(10) == 5


def test_committed_structures_equal_the_generator(root):
    for kind, count in (("chain", 10), ("bank", 50)):
        name, lines = getattr(structures, kind)(count)
        committed = (root / "benches" / "strike" / f"{name}.cdl").read_text()
        assert committed == "\n".join(lines) + "\n"


def test_generator_refuses_no_cells(tmp_path):
    assert structures.main(["--out", str(tmp_path), "--chain", "0"]) == 1
    assert not list(tmp_path.iterdir())


# -----------------------------------------------------------------------------
# Island junction
# -----------------------------------------------------------------------------

def test_island_nwell_by_hand():
    area, perimeter = island.nwell(10)
    width = 10 * 1.44 + 5 * 1.92 + 2 * 0.96 + 0.48
    assert area == pytest.approx(width * 2.42)
    assert perimeter == pytest.approx(2 * (width + 2.42))


def test_island_junction_low_below_high():
    low, high = island.junction(10)
    assert 0 < low < high
    assert island.junction(50)[0] > high


# -----------------------------------------------------------------------------
# Positions
# -----------------------------------------------------------------------------

def test_every_off_pmos_is_struck_once():
    found = chain.positions(10)
    assert len(found) == 10
    assert sorted(position.index for position in found) == list(range(1, 11))
    # input low: even outputs are low, so their PMOS devices are off
    assert {p.index for p in found if p.level == 0} == {2, 4, 6, 8, 10}


def test_chain_output_rest_level():
    assert chain.output_high(1, 10)
    assert not chain.output_high(0, 10)
    assert chain.output_high(0, 9)


# -----------------------------------------------------------------------------
# Bench set-up
# -----------------------------------------------------------------------------

def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_corner_from_signoff(tmp_path):
    corner = bench.corner_from_environment(environment(tmp_path))
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 1.2, 25.0)


def test_corner_without_a_variable_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bench.corner_from_environment(environment(tmp_path, SIGNOFF_HEADER=None))


def test_corner_with_a_garbled_supply_fails(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        bench.corner_from_environment(environment(tmp_path, SIGNOFF_VDD="1.2V"))


def test_corner_with_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        bench.corner_from_environment(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none")))


def test_reset_source_holds_power_up_reset():
    corner = bench.Corner("tt", 1.2, 25, None, None, None)
    text = bench.reset_source(corner, [(13e-9, 14e-9)])
    points = [float(value) for value in text[4:-1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels[:2] == [0.0, 0.0] and levels[2] == 1.2
    assert times == sorted(times)
    assert levels[-1] == 1.2


def test_run_with_a_missing_netlist_fails(tmp_path):
    corner = bench.Corner("tt", 1.2, 25, tmp_path / "header.spice", tmp_path / "missing.spice", tmp_path)
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    runner = bench.Runner(corner)
    text = bench.deck(corner, "missing netlist", ["vdd vdd 0 1.2", "r1 vdd 0 1k"], ["v(vdd)"], 1e-10)
    with pytest.raises(BenchError):
        runner.run("missing", text, ["v(vdd)"], 1e-10)


def test_island_size_strikes_the_last_off_pmos():
    from bulksense.study import islands
    assert islands.last_off(10) == chain.Position(0, 10)
    assert islands.last_off(9) == chain.Position(1, 9)
    for length in islands.SIZES:
        position = islands.last_off(length)
        assert not chain.output_high(position.level, length)
