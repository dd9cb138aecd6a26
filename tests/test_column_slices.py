# ==============================================================================
#  test_column_slices.py   write driver and column mux slices below the core
# ==============================================================================

import pytest

from conftest import check_devices_match_drawing, clashes, merged_region
from rhomemtile.build import build
from rhomemtile.cells import column_mux2 as mux_cell
from rhomemtile.cells import wbl_driver as driver_cell
from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.cells.column_mux2 import column_mux2, column_mux2_cap, column_mux2_slice
from rhomemtile.cells.rbl_predischarge import rbl_predischarge_slice
from rhomemtile.cells.wbl_driver import wbl_driver, wbl_driver_cap, wbl_driver_slice
from rhomemtile.checks.taps import TapRingError, check_gds
from rhomemtile.description import Cell, DescriptionError, netlist, write_gds
from rhomemtile.floorplan import check_slice, pitches
from rhomemtile.sizing import column_mux2 as mux_sizing
from rhomemtile.sizing import wbl_driver as driver_sizing

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
CUTS = ("licon", "mcon", "via1", "via2")

CELLS = {
    #              row maker    slice maker          cap maker          kind           sizing
    "wbl_driver":  (wbl_driver, wbl_driver_slice, wbl_driver_cap, "wbl_driver", driver_sizing),
    "column_mux2": (column_mux2, column_mux2_slice, column_mux2_cap, "column_mux2", mux_sizing),
}


@pytest.fixture(params=sorted(CELLS))
def name(request):
    return request.param


def _pin(cell, net):
    return next(pin for pin in cell.pins if pin.name == net)


# ------------------------------------------------------------------------------
#  Slices
# ------------------------------------------------------------------------------

def test_slice_meets_its_pitch(kit, name):
    _, maker, cap, kind, _ = CELLS[name]
    piece = maker(kit)
    check_slice(kit, kind, piece)
    assert cap(kit).anchors["size"][1] == pytest.approx(piece.anchors["size"][1])


def test_devices_follow_the_sizing(kit, name):
    _, maker, _, _, sizing = CELLS[name]
    devices = {dev.name: dev for dev in maker(kit).devices}
    assert sorted(devices) == sorted(entry[0] for entry in sizing.DEVICES)
    for entry_name, kind, drain, gate, source, body in sizing.DEVICES:
        dev = devices[entry_name]
        w, l, _ = sizing.SIZES[kit.NAME][entry_name]
        shared = {"csb": "CSB", "reb": "REB", "f1": "f1", "f2": "f2"}
        terminals = {shared.get(net, net) for net in (drain, source)}
        assert (dev.kind, dev.w, dev.l, dev.body) == (kind, w, l, body), entry_name
        assert shared.get(gate, gate) == dev.gate, entry_name
        assert {dev.drain, dev.source} == terminals, entry_name


def test_drawing_matches_netlist(kit, name):
    row, maker, _, _, _ = CELLS[name]
    check_devices_match_drawing(maker(kit))
    check_devices_match_drawing(row(kit))


def test_shapes_sit_on_the_grid(kit, name):
    grid = kit.GRID
    for shape in CELLS[name][0](kit).shapes:
        assert all(abs(v / grid - round(v / grid)) < 1e-6 for v in shape.box), shape


# ------------------------------------------------------------------------------
#  Four slices between the caps
# ------------------------------------------------------------------------------

def test_row_has_every_port_with_a_pin(kit, name):
    row, _, _, _, sizing = CELLS[name]
    block = row(kit)
    assert block.ports == sizing.row_ports()
    assert {pin.name for pin in block.pins} == set(block.ports)
    text = netlist(block)
    assert text.splitlines()[0] == f".subckt {name} {' '.join(sizing.row_ports())}"
    assert len(block.devices) == 4 * len(sizing.DEVICES)


def test_row_keeps_nets_apart(kit, name):
    block = CELLS[name][0](kit)
    for layer in CONDUCTORS:
        shapes = [s for s in block.shapes if s.layer == layer]
        assert not clashes(shapes, shapes, kit.RULES[f"{layer}.space"]), layer


def test_cuts_keep_their_spacing_across_the_seams(kit, name):
    block = CELLS[name][0](kit)
    for cut in CUTS:
        shapes = [s for s in block.shapes if s.layer == cut]
        assert not clashes(shapes, shapes, kit.RULES[f"{cut}.space"], same_net_too=True), cut


def test_lines_run_edge_to_edge(kit, name):
    block = CELLS[name][0](kit)
    width, _ = block.anchors["size"]
    lines = {"wbl_driver": ("WE", "VDD", "GND"), "column_mux2": ("CS", "CSB", "RE", "REB", "VDD", "GND")}[name]
    for net in lines:
        region, dbu = merged_region(Cell("lines", kit, shapes=[s for s in block.shapes if s.net == net]), "met1")
        assert any(polygon.bbox().left == 0 and polygon.bbox().right == round(width / dbu)
                   for polygon in region.each()), net


def test_row_passes_the_tap_ring_check(kit, name, tmp_path):
    build(kit.NAME, out=tmp_path, cells=[name])
    found, regions = check_gds(tmp_path / kit.NAME / "gds" / f"{name}.gds", kit.NAME)
    assert found == name
    assert regions == {"wbl_driver": 8, "column_mux2": 32}[name]


def test_row_without_its_caps_fails_the_tap_ring_check(kit, name, tmp_path):
    row, _, cap, _, _ = CELLS[name]
    block = row(kit)
    left = cap(kit).anchors["size"][0]
    width, _ = block.anchors["size"]
    open_ended = Cell(name, kit, ports=block.ports, devices=block.devices, pins=block.pins,
                      shapes=[s for s in block.shapes if left <= s.box[0] and s.box[2] <= width - left])
    write_gds(open_ended, tmp_path / "open.gds")
    with pytest.raises(TapRingError, match="missing tap ring"):
        check_gds(tmp_path / "open.gds", kit.NAME)


# ------------------------------------------------------------------------------
#  Tracks shared with the core and the blocks above
# ------------------------------------------------------------------------------

def test_write_driver_takes_the_bitcell_tracks(kit):
    pins = {pin.name: pin.box for pin in gc4t_bitcell(kit).pins}
    piece = wbl_driver_slice(kit)
    height = piece.anchors["size"][1]
    for net, track in (("WBL", "WBL"), ("SO", "RBL")):
        box = _pin(piece, net).box
        assert (box[0], box[2]) == pytest.approx((pins[track][0], pins[track][2])), net
        assert box[3] == pytest.approx(height)
    predischarge = next(pin.box for pin in rbl_predischarge_slice(kit).pins if pin.name == "WBL")
    assert (predischarge[0], predischarge[2]) == pytest.approx((_pin(piece, "WBL").box[0], _pin(piece, "WBL").box[2]))


def test_mux_inputs_meet_the_write_driver_tracks(kit):
    """The mux's top edge takes both columns' sense outputs and write data where the driver leaves them."""
    column = pitches(kit)["column"]
    driver = wbl_driver_slice(kit)
    mux = column_mux2_slice(kit)
    so = _pin(driver, "SO").box
    d = _pin(driver, "D").box
    height = mux.anchors["size"][1]
    for net, offset in (("SOE", 0.0), ("SOO", column)):
        box = _pin(mux, net).box
        assert (box[0], box[2]) == pytest.approx((so[0] + offset, so[2] + offset)), net
        assert box[3] == pytest.approx(height)
    tops = sorted(s.box[0] for s in mux.shapes if s.net == "D" and s.layer == "met2" and s.box[3] == height)
    assert tops == pytest.approx([d[0], d[0] + column])


def _driver_over_mux(kit):
    """Two write driver slices on one mux slice, as the tiler places them."""
    column = pitches(kit)["column"]
    mux = column_mux2_slice(kit)
    driver = wbl_driver_slice(kit)
    whole = Cell("driver_over_mux", kit)
    whole.place(mux, 0, 0, nets={"D": "D", "SOE": "SO0", "SOO": "SO1"})
    height = mux.anchors["size"][1]
    for index in range(2):
        whole.place(driver, index * column, height, nets={"D": "D", "SO": f"SO{index}", "WBL": f"WBL{index}",
                                                          "WE": "WE"}, prefix=f"d{index}_")
    return whole, height


def test_driver_over_mux_keeps_nets_apart(kit):
    whole, height = _driver_over_mux(kit)
    for layer in CONDUCTORS:
        space = kit.RULES[f"{layer}.space"]
        near = [s for s in whole.shapes if s.layer == layer and abs(s.box[1] - height) < 2 * space or
                s.layer == layer and abs(s.box[3] - height) < 2 * space]
        assert not clashes(near, near, space), layer


def test_driver_over_mux_joins_data_and_sense_outputs(kit):
    whole, height = _driver_over_mux(kit)
    for net in ("D", "SO0", "SO1"):
        region, dbu = merged_region(Cell(net, kit, shapes=[s for s in whole.shapes if s.net == net]), "met2")
        assert any(p.bbox().bottom < round(height / dbu) < p.bbox().top for p in region.each()), net


# ------------------------------------------------------------------------------
#  Cases that must fail
# ------------------------------------------------------------------------------

def test_write_driver_strips_need_one_size(monkeypatch, sky130):
    sizes = {kit: dict(table) for kit, table in driver_sizing.SIZES.items()}
    sizes["sky130"]["nwe"] = (1.5, 0.15, 1)
    monkeypatch.setattr(driver_cell, "SIZES", sizes)
    with pytest.raises(DescriptionError, match="one W and L"):
        wbl_driver_slice(sky130)


def test_write_driver_too_wide_for_the_column_fails(monkeypatch, sky130):
    sizes = {kit: dict(table) for kit, table in driver_sizing.SIZES.items()}
    sizes["sky130"] = {name: (1.0, 0.60, 1) for name in sizes["sky130"]}
    monkeypatch.setattr(driver_cell, "SIZES", sizes)
    with pytest.raises(DescriptionError, match="wbl_driver"):
        wbl_driver_slice(sky130)


def test_mux_strips_need_one_size(monkeypatch, sg13g2):
    sizes = {kit: dict(table) for kit, table in mux_sizing.SIZES.items()}
    sizes["sg13g2"]["pq"] = (0.90, 0.13, 1)
    monkeypatch.setattr(mux_cell, "SIZES", sizes)
    with pytest.raises(DescriptionError, match="one W and L"):
        column_mux2_slice(sg13g2)


def test_mux_too_long_for_the_pair_fails(monkeypatch, sky130):
    sizes = {kit: dict(table) for kit, table in mux_sizing.SIZES.items()}
    sizes["sky130"] = {name: (w, 0.30, 1) for name, (w, _, _) in sizes["sky130"].items()}
    monkeypatch.setattr(mux_cell, "SIZES", sizes)
    with pytest.raises(DescriptionError, match="column_mux2"):
        column_mux2_slice(sky130)


def test_no_net_differs_from_another_only_in_case(kit, name):
    """SPICE ignores case, so two such nets would be one node in every simulation."""
    row, _, _, _, sizing = CELLS[name]
    for text in (netlist(row(kit)), sizing.schematic(kit)):
        nets = {net for line in text.splitlines()[1:] if line.startswith("X") for net in line.split()[1:5]}
        nets |= set(text.splitlines()[0].split()[2:])
        assert len({net.lower() for net in nets}) == len(nets), sorted(nets)
