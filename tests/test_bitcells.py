# ==============================================================================
#  test_bitcells.py   4T and 2T cells against their netlists
# ==============================================================================

import pytest

from conftest import check_devices_match_drawing
from rhomemtile.cells.bitcells import gc2t_bitcell, gc4t_bitcell
from rhomemtile.description import netlist
from rhomemtile.sizing import size_cells


@pytest.fixture(params=["gc4t_bitcell", "gc2t_bitcell"])
def bitcell(request, sky130):
    maker = {"gc4t_bitcell": gc4t_bitcell, "gc2t_bitcell": gc2t_bitcell}[request.param]
    return maker(sky130)


def _device(cell, name):
    return next(dev for dev in cell.devices if dev.name == name)


def test_drawing_matches_netlist(bitcell):
    check_devices_match_drawing(bitcell)


def test_every_port_is_labelled_on_metal(bitcell):
    labelled = {pin.name for pin in bitcell.pins}
    assert labelled == set(bitcell.ports)
    assert all(pin.layer in ("met1", "met2") for pin in bitcell.pins)


def test_4t_connections(sky130):
    cell = gc4t_bitcell(sky130)
    expected = {
        "PW": ("WWL", {"WBL", "BN"}),
        "PB": ("WWL", {"BN", "SN"}),
        "PF": ("SN", {"BN", "GND"}),
        "PR": ("SN", {"RWL", "RBL"}),
    }
    for name, (gate, channel) in expected.items():
        dev = _device(cell, name)
        assert dev.kind == "pmos" and dev.body == "VDD"
        assert dev.gate == gate and {dev.source, dev.drain} == channel


def test_2t_is_pw_and_pr_of_the_4t(sky130):
    four = gc4t_bitcell(sky130)
    two = gc2t_bitcell(sky130)
    assert sorted(dev.name for dev in two.devices) == ["PR", "PW"]
    for name in ("PW", "PR"):
        assert (_device(two, name).w, _device(two, name).l) == (_device(four, name).w, _device(four, name).l)
    assert {_device(two, "PW").source, _device(two, "PW").drain} == {"WBL", "SN"}


def test_sizes_reach_the_netlist(sky130):
    sizes = size_cells("sky130")
    text = netlist(gc4t_bitcell(sky130))
    for name, size in sizes.items():
        line = next(line for line in text.splitlines() if line.startswith(f"X{name} "))
        assert f"w={size['w']:.3f}" in line and f"l={size['l']:.3f}" in line


def test_rails_sit_on_the_mirror_edges(bitcell):
    """Mirrored rows share the rails, so VDD must touch the top edge and GND the bottom."""
    width, height = bitcell.anchors["size"]
    vdd = [s.box for s in bitcell.shapes if s.layer == "met1" and s.net == "VDD"]
    assert any(b[0] <= 0 and b[2] >= width for b in vdd)
    taps = [s.box for s in bitcell.shapes if s.layer == "tap"]
    assert max(b[3] for b in taps) == pytest.approx(height)
    for pin in bitcell.pins:
        if pin.name in ("WBL", "RBL"):
            assert pin.box[1] == 0 and pin.box[3] == pytest.approx(height)
        else:
            assert pin.box[0] == 0 and pin.box[2] == pytest.approx(width)
    if "GND" in bitcell.ports:
        gnd = next(pin for pin in bitcell.pins if pin.name == "GND")
        assert gnd.box[1] == 0


def test_cell_edges_leave_half_spacings(bitcell, sky130):
    """Shapes keep half their spacing from the side edges, so cells abut in a row."""
    width, _ = bitcell.anchors["size"]
    half = sky130.RULES["diff.space"] / 2
    for shape in bitcell.shapes:
        if shape.layer in ("diff", "tap"):
            assert shape.box[0] >= half - 1e-9 and shape.box[2] <= width - half + 1e-9
