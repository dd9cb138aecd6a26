# ==============================================================================
#  test_bitcells.py   4T and 2T cells against their netlists
# ==============================================================================

import pytest

from conftest import check_devices_match_drawing
from rhomemtile.cells.bitcells import (gain_cell, gc2t_bitcell, gc4t_bitcell, gc4t_bitcell_odd, gc4t_dummy_column,
                                       gc4t_dummy_column_odd, gc4t_dummy_corner, gc4t_dummy_row)
from rhomemtile.cells.core import gc_core
from rhomemtile.description import DescriptionError, netlist
from rhomemtile.sizing import size_cells


MAKERS = {maker.__name__: maker for maker in (gc4t_bitcell, gc4t_bitcell_odd, gc4t_dummy_row, gc4t_dummy_column,
                                              gc4t_dummy_column_odd, gc4t_dummy_corner, gc2t_bitcell)}


@pytest.fixture(params=sorted(MAKERS))
def bitcell(request, kit):
    return MAKERS[request.param](kit)


def _device(cell, name):
    return next(dev for dev in cell.devices if dev.name == name)


def test_drawing_matches_netlist(bitcell):
    check_devices_match_drawing(bitcell)


def test_every_port_is_labelled_on_metal(bitcell):
    labelled = {pin.name for pin in bitcell.pins}
    assert labelled == set(bitcell.ports)
    assert all(pin.layer in ("met1", "met2", "met3") for pin in bitcell.pins)


def test_4t_connections(kit):
    cell = gc4t_bitcell(kit)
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


def test_2t_is_pw_and_pr_of_the_4t(kit):
    four = gc4t_bitcell(kit)
    two = gc2t_bitcell(kit)
    assert sorted(dev.name for dev in two.devices) == ["PR", "PW"]
    for name in ("PW", "PR"):
        assert (_device(two, name).w, _device(two, name).l) == (_device(four, name).w, _device(four, name).l)
    assert {_device(two, "PW").source, _device(two, "PW").drain} == {"WBL", "SN"}


def test_sizes_reach_the_netlist(kit):
    sizes = size_cells(kit.NAME)
    text = netlist(gc4t_bitcell(kit))
    for name, size in sizes.items():
        line = next(line for line in text.splitlines() if line.startswith(f"X{name} "))
        assert line.endswith(f"{kit.PMOS} {kit.device_sizes(size['w'], size['l'])}")


def test_rails_sit_on_the_mirror_edges(bitcell):
    """Mirrored rows share the rails, so the VDD tap straddles the top edge and GND meets the bottom."""
    width, height = bitcell.anchors["size"]
    half = bitcell.kit.RULES["tap.height"] / 2
    vdd = [s.box for s in bitcell.shapes if s.layer == "met1" and s.net == "VDD"]
    assert any(b[0] <= 0 and b[2] >= width and b[1] < height < b[3] for b in vdd)
    taps = [s.box for s in bitcell.shapes if s.layer == "tap"]
    assert max(b[3] for b in taps) == pytest.approx(height + half)
    assert min(b[1] for b in taps) == pytest.approx(height - half)
    for pin in bitcell.pins:
        if pin.name in ("WBL", "RBL"):
            assert pin.box[1] == 0 and pin.box[3] == pytest.approx(height)
        else:
            assert pin.box[0] == 0 and pin.box[2] == pytest.approx(width)
    if "GND" in bitcell.ports:
        gnd = next(pin for pin in bitcell.pins if pin.name == "GND")
        assert gnd.box[1] == 0


def test_shapes_across_the_top_edge_are_their_own_mirror_image(bitcell):
    """What crosses the top edge mirrors back into itself, so it lands on the same shape of the row above."""
    _, height = bitcell.anchors["size"]
    for shape in bitcell.shapes:
        if shape.layer in OVERHANG or shape.layer == "boundary":
            continue
        _, bottom, _, top = shape.box
        if top > height + 1e-9:
            assert bottom <= 2 * height - top + 1e-9, shape


def test_cell_edges_leave_half_spacings(bitcell):
    """Shapes keep half their spacing from the side edges, so cells abut in a row."""
    width, _ = bitcell.anchors["size"]
    half = bitcell.kit.RULES["diff.space"] / 2
    for shape in bitcell.shapes:
        if shape.layer in ("diff", "tap"):
            assert shape.box[0] >= half - 1e-9 and shape.box[2] <= width - half + 1e-9


# ------------------------------------------------------------------------------
#  Long PF
# ------------------------------------------------------------------------------

# Well and implants overhang the edges to merge with the neighbours' layers.
OVERHANG = {
    "nwell": "nwell.enclose.pdiff",
    "nsdm":  "implant.enclose.diff",
    "psdm":  "implant.enclose.diff",
}


@pytest.fixture(params=[0.155, 0.37, 0.5, 1.5, 4.0])
def long_pf(request, kit):
    sizes = size_cells(kit.NAME)
    sizes["PF"] = {"w": 0.42, "l": request.param}
    return request.param, gc4t_bitcell(kit, sizes=sizes)


def _apart(box, other):
    dx = max(other[0] - box[2], box[0] - other[2], 0)
    dy = max(other[1] - box[3], box[1] - other[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def test_long_pf_matches_netlist(long_pf):
    length, cell = long_pf
    check_devices_match_drawing(cell)
    feed = _device(cell, "PF")
    assert (feed.w, feed.l) == (0.42, length)
    line = next(line for line in netlist(cell).splitlines() if line.startswith("XPF "))
    assert line.endswith(cell.kit.device_sizes(0.42, length))


def test_long_pf_inside_the_boundary(long_pf):
    _, cell = long_pf
    x1, y1, x2, y2 = next(s.box for s in cell.shapes if s.layer == "boundary")
    assert (x2 - x1, y2 - y1) == pytest.approx(cell.anchors["size"])
    straddle = cell.kit.RULES["tap.height"] / 2
    for shape in cell.shapes:
        grow = cell.kit.RULES[OVERHANG[shape.layer]] if shape.layer in OVERHANG else 0.0
        left, bottom, right, top = shape.box
        assert left >= x1 - grow - 1e-9 and bottom >= y1 - grow - 1e-9, shape
        assert right <= x2 + grow + 1e-9 and top <= y2 + straddle + grow + 1e-9, shape


def test_long_pf_keeps_nets_apart(long_pf):
    """A long PF brings the SN interconnect under the RWL contact."""
    _, cell = long_pf
    for layer in ("poly", "li"):
        space = cell.kit.RULES[f"{layer}.space"]
        shapes = [s for s in cell.shapes if s.layer == layer]
        for i, shape in enumerate(shapes):
            for other in shapes[i + 1:]:
                if shape.net != other.net:
                    assert _apart(shape.box, other.box) >= space - 1e-9, (shape, other)


def test_long_pf_tap_cuts_keep_their_spacing(long_pf):
    _, cell = long_pf
    rule = cell.kit.RULES
    for layer in ("licon", "mcon"):
        cuts = sorted(s.box[0] for s in cell.shapes if s.layer == layer and s.net == "VDD")
        gaps = [b - a - rule[f"{layer}.size"] for a, b in zip(cuts, cuts[1:])]
        assert min(gaps) >= rule[f"{layer}.space"] - 1e-9


# ------------------------------------------------------------------------------
#  Size range
# ------------------------------------------------------------------------------

RANGE = [(name, w, l) for name in ("PW", "PF", "PR") for w in (0.15, 0.3, 0.64, 1.0) for l in (0.13, 0.5)]


@pytest.fixture(params=RANGE, ids=[f"{name}-{w}-{l}" for name, w, l in RANGE])
def resized(request, kit):
    name, w, l = request.param
    sizes = size_cells(kit.NAME)
    sizes[name] = {"w": max(w, kit.W_MIN), "l": max(l, kit.L_MIN)}
    if name == "PW":
        sizes["PB"] = dict(sizes["PW"])
    return gc4t_bitcell(kit, sizes=sizes), gc2t_bitcell(kit, sizes=sizes)


def test_resized_cells_match_netlist(resized):
    for cell in resized:
        check_devices_match_drawing(cell)


def test_resized_cells_keep_nets_apart(resized):
    for cell in resized:
        for layer in ("poly", "li", "met1", "met2", "met3"):
            space = cell.kit.RULES[f"{layer}.space"]
            shapes = [s for s in cell.shapes if s.layer == layer]
            for i, shape in enumerate(shapes):
                for other in shapes[i + 1:]:
                    if shape.net != other.net:
                        assert _apart(shape.box, other.box) >= space - 1e-9, (cell.name, shape, other)


def test_shapes_sit_on_the_grid(bitcell):
    grid = bitcell.kit.GRID
    for shape in bitcell.shapes:
        assert all(abs(v / grid - round(v / grid)) < 1e-6 for v in shape.box), shape


# ------------------------------------------------------------------------------
#  Array variants
# ------------------------------------------------------------------------------

def _via2_track(cell):
    """Net of the metal 3 track under each via 2 of a cell."""
    nets = set()
    for cut in (s for s in cell.shapes if s.layer == "via2"):
        middle = (cut.box[1] + cut.box[3]) / 2
        nets |= {s.net for s in cell.shapes if s.layer == "met3" and s.box[1] < middle < s.box[3]}
    return nets


def test_even_and_odd_cells_connect_to_different_tracks(kit):
    even, odd = gc4t_bitcell(kit), gc4t_bitcell_odd(kit)
    assert even.anchors["size"] == odd.anchors["size"]
    for cell in (even, odd):
        assert _via2_track(cell) == {"WWL"}
        assert "WWLP" in cell.ports and all("WWLP" not in (d.drain, d.gate, d.source) for d in cell.devices)
    track = {name: next(pin.box for pin in cell.pins if pin.name == "WWL") for name, cell in (("even", even), ("odd", odd))}
    assert track["even"][1] < track["odd"][1]
    assert track["even"][1] == pytest.approx(even.anchors["wwl_even"][1] - (track["even"][3] - track["even"][1]) / 2)


def test_dummy_row_ties_its_word_lines(kit):
    cell = gc4t_dummy_row(kit)
    assert cell.ports == ["WBL", "RBL", "VDD", "GND"]
    assert {_device(cell, name).gate for name in ("PW", "PB")} == {"VDD"}
    assert {_device(cell, "PR").source, _device(cell, "PR").drain} == {"GND", "RBL"}
    assert _via2_track(cell) == {"VDD"}


def test_dummy_column_ties_its_bit_lines(kit):
    for maker in (gc4t_dummy_column, gc4t_dummy_column_odd):
        cell = maker(kit)
        assert cell.ports == ["WWL", "RWL", "VDD", "GND", "WWLP"]
        assert {_device(cell, "PW").source, _device(cell, "PW").drain} == {"VDD", "BN"}
        assert {_device(cell, "PR").source, _device(cell, "PR").drain} == {"RWL", "GND"}
        assert _via2_track(cell) == {"WWL"}
    assert gc4t_dummy_corner(kit).ports == ["VDD", "GND"]


@pytest.mark.parametrize("feedback, track, dummy", [(True, "third", None), (True, "odd", "row"),
                                                    (False, "odd", None), (False, "even", "column")])
def test_unknown_variants_fail(kit, feedback, track, dummy):
    with pytest.raises(DescriptionError, match="no .* cell variant"):
        gain_cell(kit, feedback=feedback, track=track, dummy=dummy)


def test_core_keeps_nets_apart(kit):
    """Rows meeting at the tap edge and at the GND edge, every variant beside and against every other."""
    core = gc_core(kit, 2, 2)
    for layer in ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"):
        space = kit.RULES[f"{layer}.space"]
        shapes = [s for s in core.shapes if s.layer == layer]
        for i, shape in enumerate(shapes):
            for other in shapes[i + 1:]:
                if shape.net != other.net:
                    assert _apart(shape.box, other.box) >= space - 1e-9, (layer, shape, other)
