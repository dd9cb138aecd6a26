# ==============================================================================
#  test_rbl_predischarge.py   pre-discharge slices, caps and seam with the core
# ==============================================================================

import pytest

from conftest import check_devices_match_drawing, clashes, merged_region
from rhomemtile.build import build
from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.cells.core import gc_core_4x4
from rhomemtile.cells.rbl_predischarge import (FINGERS, SLICES, rbl_predischarge, rbl_predischarge_cap,
                                               rbl_predischarge_ports, rbl_predischarge_slice)
from rhomemtile.checks.taps import TapRingError, check_gds
from rhomemtile.description import Cell, DescriptionError, draw, netlist, write_gds
from rhomemtile.floorplan import check_slice, pitches
from rhomemtile.sizing import read_path

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
CUTS = ("licon", "mcon", "via1", "via2")


@pytest.fixture
def block(kit):
    return rbl_predischarge(kit)


def core_with_predischarge(kit):
    """gc_core_4x4 with the four-slice block under its four core columns, top edge on the core's bottom edge."""
    core = gc_core_4x4(kit)
    below = rbl_predischarge(kit)
    column = pitches(kit)["column"]
    cap = rbl_predischarge_cap(kit).anchors["size"][0]
    whole = Cell("gc_core_4x4_predischarge", kit)
    whole.place(core, 0, 0)
    whole.place(below, column - cap, -below.anchors["size"][1])
    whole.ports = list(dict.fromkeys(core.ports + below.ports))
    return whole, core, below


# ------------------------------------------------------------------------------
#  Slice and sizes
# ------------------------------------------------------------------------------

def test_slice_is_one_column_wide(kit):
    piece = rbl_predischarge_slice(kit)
    assert check_slice(kit, "rbl_predischarge", piece) == pytest.approx(pitches(kit)["column"])
    assert piece.ports == ["RBL", "WBL", "PC", "GND"]
    assert rbl_predischarge_cap(kit).anchors["size"][1] == pytest.approx(piece.anchors["size"][1])


def test_devices_add_up_to_the_sizing(kit):
    w, l = read_path.sense_sizes(kit.NAME)["predischarge"]
    devices = rbl_predischarge_slice(kit).devices
    assert len(devices) == FINGERS
    assert sum(d.w for d in devices) == pytest.approx(w)
    assert {d.l for d in devices} == {l}
    for device in devices:
        assert device.kind == "nmos" and device.gate == "PC" and device.body == "GND"
        assert {device.drain, device.source} == {"RBL", "GND"}


def test_drawing_matches_netlist(kit, block):
    check_devices_match_drawing(rbl_predischarge_slice(kit))
    check_devices_match_drawing(block)


def test_shapes_sit_on_the_grid(kit, block):
    grid = kit.GRID
    for shape in block.shapes:
        assert all(abs(v / grid - round(v / grid)) < 1e-6 for v in shape.box), shape


@pytest.mark.parametrize("size", [(0.5, 0.15), (0.84, 1.2)], ids=["narrow", "long"])
def test_a_device_that_does_not_fit_fails(monkeypatch, sky130, size):
    sizes = {kit: dict(table) for kit, table in read_path.SENSE.items()}
    sizes["sky130"]["predischarge"] = size
    monkeypatch.setattr(read_path, "SENSE", sizes)
    with pytest.raises(DescriptionError, match="rbl_predischarge"):
        rbl_predischarge_slice(sky130)


# ------------------------------------------------------------------------------
#  Four slices between the caps
# ------------------------------------------------------------------------------

def test_block_has_every_port_with_a_pin(kit, block):
    assert block.ports == rbl_predischarge_ports() == ["RBL0", "RBL1", "RBL2", "RBL3", "WBL0", "WBL1", "WBL2", "WBL3",
                                                       "PC", "GND"]
    assert {pin.name for pin in block.pins} == set(block.ports)
    layers = {pin.name: pin.layer for pin in block.pins}
    assert layers == {**{f"{net}{index}": "met2" for net in ("RBL", "WBL") for index in range(4)},
                      "PC": "met1", "GND": "met1"}
    text = netlist(block)
    assert text.splitlines()[0] == ".subckt rbl_predischarge RBL0 RBL1 RBL2 RBL3 WBL0 WBL1 WBL2 WBL3 PC GND"
    assert text.count(f" {kit.NMOS} ") == SLICES * FINGERS


def test_rbl_pins_sit_on_the_bitcell_track_at_the_top_edge(kit, block):
    track = next(pin.box for pin in gc4t_bitcell(kit).pins if pin.name == "RBL")
    column = pitches(kit)["column"]
    cap = rbl_predischarge_cap(kit).anchors["size"][0]
    height = block.anchors["size"][1]
    for index in range(SLICES):
        pin = next(pin.box for pin in block.pins if pin.name == f"RBL{index}")
        left = cap + index * column
        assert (pin[0], pin[2]) == pytest.approx((left + track[0], left + track[2]))
        assert pin[3] == pytest.approx(height)


def test_lines_run_edge_to_edge(kit, block):
    width, _ = block.anchors["size"]
    for net in ("PC", "GND"):
        region, dbu = merged_region(Cell("lines", kit, shapes=[s for s in block.shapes if s.net == net]), "met1")
        assert any(polygon.bbox().left == 0 and polygon.bbox().right == round(width / dbu)
                   for polygon in region.each()), net


def test_block_keeps_nets_apart(kit, block):
    for layer in CONDUCTORS:
        shapes = [s for s in block.shapes if s.layer == layer]
        assert not clashes(shapes, shapes, kit.RULES[f"{layer}.space"]), layer


def test_cuts_keep_their_spacing_across_the_seams(kit, block):
    """Cuts of one net too, where the strips of two slices or a slice and a cap meet."""
    for cut in CUTS:
        shapes = [s for s in block.shapes if s.layer == cut]
        assert not clashes(shapes, shapes, kit.RULES[f"{cut}.space"], same_net_too=True), cut


def test_diffusion_keeps_its_spacing(kit, block):
    tap = kit.RULES["diff.space"]
    region, dbu = merged_region(block, "diff")
    if kit.LAYERS["tap"] != kit.LAYERS["diff"]:
        region = (region + merged_region(block, "tap")[0]).merged()
    assert region.space_check(round(tap / dbu)).is_empty()


def test_block_passes_the_tap_ring_check(kit, tmp_path):
    build(kit.NAME, out=tmp_path, cells=["rbl_predischarge"])
    name, regions = check_gds(tmp_path / kit.NAME / "gds" / "rbl_predischarge.gds", kit.NAME)
    assert name == "rbl_predischarge" and regions == SLICES


def test_block_without_its_caps_fails_the_tap_ring_check(kit, tmp_path):
    block = rbl_predischarge(kit)
    cap = rbl_predischarge_cap(kit).anchors["size"][0]
    width, _ = block.anchors["size"]
    open_ended = Cell("rbl_predischarge", kit, ports=block.ports, devices=block.devices, pins=block.pins,
                      shapes=[s for s in block.shapes if cap <= s.box[0] and s.box[2] <= width - cap])
    write_gds(open_ended, tmp_path / "open.gds")
    with pytest.raises(TapRingError, match="missing tap ring"):
        check_gds(tmp_path / "open.gds", kit.NAME)


# ------------------------------------------------------------------------------
#  Seam with the core
# ------------------------------------------------------------------------------

def test_seam_with_the_core_keeps_nets_apart(kit):
    """Every shape of the block against the core's shapes within reach of its top edge."""
    whole, core, _ = core_with_predischarge(kit)
    above, below = whole.shapes[:len(core.shapes)], whole.shapes[len(core.shapes):]
    for layer in CONDUCTORS:
        space = kit.RULES[f"{layer}.space"]
        near = [s for s in above if s.layer == layer and s.box[1] < 2 * space]
        lower = [s for s in below if s.layer == layer]
        assert not clashes(lower, near, space), layer


def test_seam_joins_rbl_and_gnd(kit):
    """RBL on metal 2 and GND on metal 1 run on across the seam as one shape each."""
    whole, _, _ = core_with_predischarge(kit)
    lines = [(f"{name}{index}", "met2") for name in ("RBL", "WBL") for index in range(SLICES)]
    for net, layer in lines + [("GND", "met1")]:
        region, _ = merged_region(Cell(net, kit, shapes=[s for s in whole.shapes if s.net == net]), layer)
        assert any(polygon.bbox().bottom < 0 < polygon.bbox().top for polygon in region.each()), net


def test_seam_keeps_wells_and_implants_apart(kit):
    whole, _, _ = core_with_predischarge(kit)
    rule = kit.RULES
    nwell, dbu = merged_region(whole, "nwell")
    psdm, _ = merged_region(whole, "psdm")
    diff, _ = merged_region(whole, "diff")
    tap = merged_region(whole, "tap")[0] if kit.LAYERS["tap"] != kit.LAYERS["diff"] else diff.not_overlapping(
        merged_region(whole, "poly")[0])
    substrate_taps = (tap & psdm) - nwell
    devices = diff.overlapping(merged_region(whole, "poly")[0]) - nwell

    # p-taps and NMOS clear of the core's n-well, implants apart or merged
    assert nwell.separation_check(substrate_taps, round(rule["nwell.space.ptap"] / dbu)).is_empty()
    assert nwell.separation_check(devices, round(rule["nwell.space.ndiff"] / dbu)).is_empty()
    assert psdm.space_check(round(rule["implant.space"] / dbu)).is_empty()
    if kit.LAYERS["nsdm"] is not None:
        nsdm, _ = merged_region(whole, "nsdm")
        assert (nsdm & psdm).is_empty()
        assert nsdm.space_check(round(rule["implant.space"] / dbu)).is_empty()
