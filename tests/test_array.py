# ==============================================================================
#  test_array.py   tiles, arrays and stacks of stand-in cells
# ==============================================================================

import re

import klayout.db as kdb
import pytest

from rhomemtile.description import Cell, DescriptionError, draw, netlist
from rhomemtile.primitives import array, stack, tile


def _leaf(kit, name="leaf", width=2.0, height=1.0):
    """A stand-in leaf with a WL and a VDD rail, a BL line, an inner node SN and a well past its edge."""
    cell = Cell(name, kit)
    cell.box("nwell", -0.1, -0.1, width + 0.1, height + 0.1)
    cell.box("met1", 0, 0.1, width, 0.2, net="WL")
    cell.box("met1", 0, height - 0.2, width, height - 0.1, net="VDD")
    cell.box("met1", width / 2 - 0.1, height / 2 - 0.025, width / 2 + 0.1, height / 2 + 0.025, net="SN")
    cell.box("met2", 0.2, 0, 0.4, height, net="BL")
    cell.device("M1", "pmos", "SN", "WL", "BL", "VDD", 0.42, 0.15)
    cell.pin("WL", "met1", 0, 0.1, width, 0.2)
    cell.pin("VDD", "met1", 0, height - 0.2, width, height - 0.1)
    cell.pin("BL", "met2", 0.2, 0, 0.4, height)
    cell.box("boundary", 0, 0, width, height)
    cell.anchors["size"] = (width, height)
    return cell


def _boxes(cell, layer, net):
    return [s.box for s in cell.shapes if s.layer == layer and s.net == net]


def _ring_pick(kit):
    core = _leaf(kit, "core")

    def pick(row, col):
        if (row, col) == (0, 0):
            return core, {"VDD": "VDD", "WL": "WL0", "BL": "BL0"}
        width = 2.0 if col == 0 else 1.0
        height = 1.0 if row == 0 else 0.5
        return _leaf(kit, "dummy", width, height), {"VDD": "VDD"}

    return pick


# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------

def test_place_mirrors_about_y_axis(sky130):
    part = Cell("part", sky130)
    part.box("met1", 0.2, 0, 0.5, 1, net="N")
    part.anchors["probe"] = (0.2, 0.5)
    whole = Cell("whole", sky130)
    whole.place(part, 2, 3, mirror_y=True, prefix="p_")
    assert whole.shapes[0].box == (1.5, 3, 1.8, 4)
    assert whole.anchors["p_probe"] == pytest.approx((1.8, 3.5))


# ------------------------------------------------------------------------------
#  Tile and array
# ------------------------------------------------------------------------------

def test_core_with_ring(kit):
    cell = array(kit, "ring", _ring_pick(kit), 1, 1)
    assert cell.anchors["size"] == pytest.approx((4.0, 2.0))
    assert sorted(dev.name for dev in cell.devices) == [f"r{i}c{j}_M1" for i in range(3) for j in range(3)]
    assert cell.ports == ["VDD", "WL0", "BL0"]
    assert [pin.name for pin in cell.pins] == cell.ports

    # the core sits in row 1, so it is mirrored
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["WL0"].box == pytest.approx((1.0, 1.3, 3.0, 1.4))
    assert pins["BL0"].box == pytest.approx((1.2, 0.5, 1.4, 1.5))
    assert pins["VDD"].box == pytest.approx((0.0, 0.3, 1.0, 0.4))


def test_odd_row_count_leaves_top_row_upright(sky130):
    leaf = _leaf(sky130)
    rows = [[(leaf, {"WL": f"WL{i}", "VDD": "VDD"})] for i in range(3)]
    cell = tile(sky130, "three", rows)
    assert cell.anchors["size"] == pytest.approx((2.0, 3.0))
    assert [box[1:4:2] for net in ("WL0", "WL1", "WL2") for box in _boxes(cell, "met1", net)] \
        == [(0.1, 0.2), (1.8, 1.9), (2.1, 2.2)]
    assert [box[1:4:2] for box in _boxes(cell, "met1", "VDD")] == [(0.8, 0.9), (1.1, 1.2), (2.8, 2.9)]


def test_inner_nets_stay_apart(sky130):
    leaf = _leaf(sky130)
    row = [(leaf, {"WL": "WL", "BL": "BL0", "VDD": "VDD"}), (leaf, {"WL": "WL", "BL": "BL1", "VDD": "VDD"})]
    cell = tile(sky130, "pair", [row], ports=["WL", "BL0", "BL1"])
    text = netlist(cell)
    assert text.splitlines()[0] == ".subckt pair WL BL0 BL1"
    assert re.search(r"^Xr0c0_M1 r0c0_SN WL BL0 VDD ", text, re.M)
    assert re.search(r"^Xr0c1_M1 r0c1_SN WL BL1 VDD ", text, re.M)
    assert len(_boxes(cell, "met1", "r0c0_SN")) == len(_boxes(cell, "met1", "r0c1_SN")) == 1
    assert len(_boxes(cell, "met1", "WL")) == 2


def test_draw_covers_tile(kit):
    cell = array(kit, "ring", _ring_pick(kit), 1, 1)
    assert sum(1 for s in cell.shapes if s.layer == "boundary") == 1
    layout, top = draw(cell)
    assert top.bbox() == kdb.Box(-100, -100, 4100, 2100)
    outline = [shape.bbox() for shape in top.shapes(layout.layer(*kit.LAYERS["boundary"])).each()]
    assert outline == [kdb.Box(0, 0, 4000, 2000)]


def test_row_height_mismatch_fails(sky130):
    row = [(_leaf(sky130), {}), (_leaf(sky130, "tall", height=1.5), {})]
    with pytest.raises(DescriptionError, match=r"tall in row 0, column 1 is 1.5 um high, the row pitch is 1 um"):
        tile(sky130, "bad", [row])


@pytest.mark.parametrize("step", [-1, 1])
@pytest.mark.parametrize("place", [0, 2])
def test_one_grid_off_the_row_pitch_fails(sky130, step, place):
    """The odd cell is named wherever it stands, one grid step off either way."""
    row = [(_leaf(sky130), {}) for _ in range(3)]
    row[place] = (_leaf(sky130, "off", height=1.0 + step * sky130.GRID), {})
    with pytest.raises(DescriptionError, match=rf"off in row 0, column {place} is .* high, the row pitch is 1 um"):
        tile(sky130, "bad", [row])


def test_column_width_mismatch_fails(sky130):
    rows = [[(_leaf(sky130), {})], [(_leaf(sky130, "wide", width=3.0), {})]]
    with pytest.raises(DescriptionError, match=r"wide in row 1, column 0 is 3 um wide, the column pitch is 2 um"):
        tile(sky130, "bad", rows)


def test_unequal_rows_fail(sky130):
    leaf = _leaf(sky130)
    with pytest.raises(DescriptionError, match="row 1 has 1 cells, row 0 has 2"):
        tile(sky130, "bad", [[(leaf, {}), (leaf, {})], [(leaf, {})]])


def test_port_without_pin_fails(sky130):
    with pytest.raises(DescriptionError, match="port SN has no pin"):
        tile(sky130, "bad", [[(_leaf(sky130), {"SN": "SN"})]])


@pytest.mark.parametrize("rows, cols", [(0, 1), (1, 0)])
def test_empty_array_fails(sky130, rows, cols):
    with pytest.raises(DescriptionError, match="at least one row"):
        array(sky130, "bad", _ring_pick(sky130), rows, cols)


# ------------------------------------------------------------------------------
#  Periphery stack
# ------------------------------------------------------------------------------

def test_vertical_stack(sky130):
    cap = _leaf(sky130, "cap", 2.0, 0.5)
    cell = stack(sky130, "column", _leaf(sky130, "slice"), 4, cap, cap, nets=lambda i: {"WL": f"WL{i}"})
    assert cell.anchors["size"] == pytest.approx((2.0, 5.0))
    assert cell.ports == ["WL0", "WL1", "WL2", "WL3"]
    assert {dev.name for dev in cell.devices} == {"capl_M1", "s0_M1", "s1_M1", "s2_M1", "s3_M1", "caph_M1"}
    assert [box[1:4:2] for i in range(4) for box in _boxes(cell, "met1", f"WL{i}")] \
        == [(0.6, 0.7), (2.3, 2.4), (2.6, 2.7), (4.3, 4.4)]
    assert [box[1:4:2] for box in _boxes(cell, "met1", "caph_WL")] == [(4.6, 4.7)]


def test_vertical_stack_refuses_wide_cap(sky130):
    cap = _leaf(sky130, "cap", 2.0, 0.5)
    wide = _leaf(sky130, "widecap", 2.5, 0.5)
    with pytest.raises(DescriptionError, match="high cap widecap is 2.5 um wide, the slice slice is 2 um wide"):
        stack(sky130, "column", _leaf(sky130, "slice"), 4, cap, wide)


def test_horizontal_stack(sg13g2):
    cap = _leaf(sg13g2, "cap", 0.5, 1.0)
    cell = stack(sg13g2, "row", _leaf(sg13g2, "slice"), 4, cap, cap, nets=lambda i: {"BL": f"BL{i}"},
                 direction="horizontal", cap_nets=({"VDD": "VDD"}, {"VDD": "VDD"}))
    assert cell.anchors["size"] == pytest.approx((9.0, 1.0))
    assert cell.ports == ["VDD", "BL0", "BL1", "BL2", "BL3"]
    assert [box[0:3:2] for i in range(4) for box in _boxes(cell, "met2", f"BL{i}")] \
        == [(0.7, 0.9), (4.1, 4.3), (4.7, 4.9), (8.1, 8.3)]
    assert {pin.name: pin.box for pin in cell.pins}["BL1"] == pytest.approx((4.1, 0.0, 4.3, 1.0))


def test_horizontal_stack_refuses_tall_cap(sky130):
    cap = _leaf(sky130, "cap", 0.5, 1.0)
    tall = _leaf(sky130, "tallcap", 0.5, 1.5)
    with pytest.raises(DescriptionError, match="low cap tallcap is 1.5 um high, the slice slice is 1 um high"):
        stack(sky130, "row", _leaf(sky130, "slice"), 4, tall, cap, direction="horizontal")


def test_horizontal_stack_unmirrored(sg13g2):
    """Column slices abut as the core's columns do, each the same way round."""
    cap = _leaf(sg13g2, "cap", 0.5, 1.0)
    cell = stack(sg13g2, "row", _leaf(sg13g2, "slice"), 4, cap, cap, nets=lambda i: {"BL": f"BL{i}"},
                 direction="horizontal", cap_nets=({"VDD": "VDD"}, {"VDD": "VDD"}), mirror=False)
    assert cell.anchors["size"] == pytest.approx((9.0, 1.0))
    assert [box[0:3:2] for i in range(4) for box in _boxes(cell, "met2", f"BL{i}")] \
        == [(0.7, 0.9), (2.7, 2.9), (4.7, 4.9), (6.7, 6.9)]
    assert {pin.name: pin.box for pin in cell.pins}["BL3"] == pytest.approx((6.7, 0.0, 6.9, 1.0))
    assert cell.anchors["s1_size"] == pytest.approx((4.5, 1.0))


def test_vertical_stack_unmirrored(sky130):
    cap = _leaf(sky130, "cap", 2.0, 0.5)
    cell = stack(sky130, "column", _leaf(sky130, "slice"), 4, cap, cap, nets=lambda i: {"WL": f"WL{i}"},
                 mirror=False)
    assert [box[1:4:2] for i in range(4) for box in _boxes(cell, "met1", f"WL{i}")] \
        == [(0.6, 0.7), (1.6, 1.7), (2.6, 2.7), (3.6, 3.7)]
    assert [box[1:4:2] for box in _boxes(cell, "met1", "caph_WL")] == [(4.6, 4.7)]
