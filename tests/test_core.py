# ==============================================================================
#  test_core.py   bitcell core with its dummy ring
# ==============================================================================

from collections import Counter

import pytest

from conftest import check_devices_match_drawing
from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.cells.core import core_nets, gc_core, gc_core_4x4
from rhomemtile.description import netlist


@pytest.fixture
def core(kit):
    return gc_core_4x4(kit)


def _gates(cell):
    return Counter(dev.gate for dev in cell.devices)


def test_core_is_six_pitches_square(core):
    width, height = gc4t_bitcell(core.kit).anchors["size"]
    assert core.anchors["size"] == pytest.approx((6 * width, 6 * height))
    assert len(core.devices) == 36 * 4
    assert core.ports == core_nets(4, 4)
    assert {pin.name for pin in core.pins} == set(core.ports)


def test_half_rows_take_alternate_columns(core):
    """Each half-row WWL drives two core cells and one dummy column, PW and PB in each."""
    gates = _gates(core)
    for row in range(4):
        assert gates[f"WWLE{row}"] == gates[f"WWLO{row}"] == 6
        even = {dev.name.split("_")[0] for dev in core.devices if dev.gate == f"WWLE{row}"}
        odd = {dev.name.split("_")[0] for dev in core.devices if dev.gate == f"WWLO{row}"}
        tile_row = row + 1
        assert even == {f"r{tile_row}c{col}" for col in (1, 3, 5)}
        assert odd == {f"r{tile_row}c{col}" for col in (0, 2, 4)}


def test_dummy_ring_ties(core):
    by_cell = {}
    for dev in core.devices:
        by_cell.setdefault(dev.name.split("_")[0], {})[dev.name.split("_", 1)[1]] = dev

    # dummy rows: WWL gates on VDD, PR on its bit line and GND
    for tile_row in (0, 5):
        for col in range(1, 5):
            devices = by_cell[f"r{tile_row}c{col}"]
            assert devices["PW"].gate == devices["PB"].gate == "VDD"
            assert {devices["PR"].source, devices["PR"].drain} == {"GND", f"RBL{col - 1}"}

    # dummy columns: bit lines on the rails, word lines of their row
    for tile_row in range(1, 5):
        for col in (0, 5):
            devices = by_cell[f"r{tile_row}c{col}"]
            assert "VDD" in (devices["PW"].source, devices["PW"].drain)
            assert {devices["PR"].source, devices["PR"].drain} == {"GND", f"RWL{tile_row - 1}"}


def test_inner_nets_stay_per_cell(core):
    storage = [net for net in {dev.gate for dev in core.devices if dev.name.endswith("_PR")}]
    assert len(storage) == 36 and all(net.endswith("_SN") for net in storage)


def test_core_drawing_matches_netlist(core):
    check_devices_match_drawing(core)
    assert netlist(core).count("\nX") == 144


def test_odd_row_count_and_single_cell(kit):
    single = gc_core(kit, 1, 1)
    assert len(single.devices) == 9 * 4
    assert single.ports == ["WBL0", "RBL0", "WWLE0", "WWLO0", "RWL0", "VDD", "GND"]
    odd = gc_core(kit, 3, 2)
    width, height = gc4t_bitcell(kit).anchors["size"]
    assert odd.anchors["size"] == pytest.approx((4 * width, 5 * height))
