# ==============================================================================
#  test_primitives.py   primitives against their own netlists
# ==============================================================================

import math
import re
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from conftest import check_devices_match_drawing, drawn_gates, shapes_at
from rhomemtile.description import Cell, DescriptionError, draw, netlist
from rhomemtile.kits import KitError, get_kit
from rhomemtile.primitives import mos_stack, tap_ring, tap_strip, via_stack
from rhomemtile.primitives.wells import guard_ring, isolated_pwell


def _with_ports(cell, ports):
    cell.ports = list(ports)
    return cell


# ------------------------------------------------------------------------------
#  MOS stack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.84, 0.15), (0.5, 0.35)])
def test_stack_drawing_matches_netlist(kit, w, l):
    stack = mos_stack(kit, "pmos", w, l, ["G1", "G2", "G3"], ["A", "B", "C", "D"],
                      ["M1", "M2", "M3"], "VDD")
    check_devices_match_drawing(stack)

    text = netlist(_with_ports(stack, ["A", "D", "G1", "G2", "G3", "VDD"]))
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 3
    for line in lines:
        assert line.endswith(f"{kit.PMOS} {kit.device_sizes(w, l)}")
    assert re.search(r"^XM2 C G2 B VDD ", text, re.M)


def test_stack_shares_uncontacted_diffusion(kit):
    stack = mos_stack(kit, "pmos", 0.42, 0.15, ["G1", "G2"], ["A", "B", "C"], ["M1", "M2"], "VDD",
                      contacted=[True, False, True])
    gates = drawn_gates(stack)
    assert len(gates) == 2
    gap = gates[1][0] - gates[0][2]
    assert gap == pytest.approx(kit.RULES["poly.space"])
    assert not any(s.layer == "licon" and s.net == "B" for s in stack.shapes)


def test_stack_contacts_grow_with_width(kit):
    narrow = mos_stack(kit, "pmos", 0.42, 0.15, ["G"], ["A", "B"], ["M"], "VDD")
    wide = mos_stack(kit, "pmos", 1.2, 0.15, ["G"], ["A", "B"], ["M"], "VDD")
    count = lambda cell: sum(1 for s in cell.shapes if s.layer == "licon" and s.net == "A")
    assert count(narrow) == 1
    assert count(wide) == 3


def test_stack_takes_a_length_per_gate(kit):
    lengths = [kit.L_MIN + 0.05, kit.L_MIN, kit.L_MIN + 0.03]
    stack = mos_stack(kit, "pmos", 0.84, lengths, ["G1", "G2", "G3"], ["A", "B", "C", "D"],
                      ["M1", "M2", "M3"], "VDD")
    check_devices_match_drawing(stack)
    assert [d.l for d in stack.devices] == lengths
    assert [round(g[2] - g[0], 4) for g in drawn_gates(stack)] == [round(l, 4) for l in lengths]
    uniform = mos_stack(kit, "pmos", 0.84, kit.L_MIN, ["G1", "G2", "G3"], ["A", "B", "C", "D"],
                        ["M1", "M2", "M3"], "VDD")
    extra = sum(lengths) - 3 * kit.L_MIN
    assert stack.anchors["end"][0] == pytest.approx(uniform.anchors["end"][0] + extra)


@pytest.mark.parametrize("lengths", [[0.15], [0.15, 0.15, 0.15], [0.15, 0.10]])
def test_stack_refuses_lengths_that_do_not_fit_its_gates(sky130, lengths):
    with pytest.raises(DescriptionError):
        mos_stack(sky130, "pmos", 0.42, lengths, ["G1", "G2"], ["A", "B", "C"], ["M1", "M2"], "VDD")


@pytest.mark.parametrize("w, l", [(-0.42, 0.15), (0.42, -0.15)])
def test_stack_refuses_bad_sizes(kit, w, l):
    with pytest.raises(DescriptionError):
        mos_stack(kit, "pmos", w, l, ["G"], ["A", "B"], ["M"], "VDD")


@pytest.mark.parametrize("narrower, shorter", [(1, 0), (0, 1)])
def test_stack_refuses_sizes_under_the_minimum(kit, narrower, shorter):
    w = kit.W_MIN - narrower * kit.GRID
    l = kit.L_MIN - shorter * kit.GRID
    with pytest.raises(DescriptionError):
        mos_stack(kit, "pmos", w, l, ["G"], ["A", "B"], ["M"], "VDD")


def test_stack_refuses_wrong_node_count(sky130):
    with pytest.raises(DescriptionError, match="need 3 nodes"):
        mos_stack(sky130, "pmos", 0.42, 0.15, ["G1", "G2"], ["A", "B"], ["M1", "M2"], "VDD")


def test_stack_refuses_unknown_kind(sky130):
    with pytest.raises(DescriptionError, match="kind"):
        mos_stack(sky130, "jfet", 0.42, 0.15, ["G"], ["A", "B"], ["M"], "VDD")


@pytest.mark.parametrize("w", [0.15, 0.2, 0.295])
def test_narrow_stack_widens_round_its_contacts(sg13g2, w):
    rule = sg13g2.RULES
    stack = mos_stack(sg13g2, "pmos", w, 0.13, ["G1", "G2"], ["A", "B", "C"], ["M1", "M2"], "VDD")
    check_devices_match_drawing(stack)
    assert [g[3] - g[1] for g in drawn_gates(stack)] == pytest.approx([w, w])

    poly = [s.box for s in stack.shapes if s.layer == "poly"]
    flares = [s.box for s in stack.shapes if s.layer == "diff"][1:]
    assert len(flares) == 3
    for box in flares:
        assert box[3] - box[1] == pytest.approx(rule["licon.size"] + 2 * rule["diff.enclose.licon.end"])
        gap = min(max(p[0] - box[2], box[0] - p[2]) for p in poly)
        assert gap >= rule["poly.space.diff"] - 1e-9


def test_short_narrow_stack_meets_the_diffusion_area(sg13g2):
    stack = mos_stack(sg13g2, "pmos", 0.15, 0.13, ["G"], ["A", "B"], ["M"], "VDD")
    length, width = stack.anchors["end"]
    assert length * width >= sg13g2.RULES["diff.area"] - 1e-9


# ------------------------------------------------------------------------------
#  Taps and vias
# ------------------------------------------------------------------------------

def test_tap_strip_is_contacted_on_one_net(kit):
    strip = tap_strip(kit, "n", 2.0, "VDD")
    contacts = [s for s in strip.shapes if s.layer == "licon"]
    assert len(contacts) >= 4
    assert {s.net for s in strip.shapes if s.net is not None} == {"VDD"}
    assert any(s.layer == "nsdm" for s in strip.shapes) == (kit.LAYERS["nsdm"] is not None)
    assert not strip.devices


def test_tap_strip_rail_lands_on_its_interconnect(kit):
    rule = kit.RULES
    strip = tap_strip(kit, "n", 2.0, "VDD")
    li = next(s.box for s in strip.shapes if s.layer == "li")
    for x1, y1, x2, y2 in (s.box for s in strip.shapes if s.layer == "mcon"):
        assert y1 - li[1] >= rule["li.enclose.mcon"] - 1e-9 and li[3] - y2 >= rule["li.enclose.mcon"] - 1e-9
        assert x1 - li[0] >= rule["li.enclose.mcon.end"] - 1e-9 and li[2] - x2 >= rule["li.enclose.mcon.end"] - 1e-9


def test_tap_strip_grows_to_a_given_height(kit):
    strip = tap_strip(kit, "n", 2.0, "VDD", height=1.0)
    tap = next(s.box for s in strip.shapes if s.layer == "tap")
    assert tap[3] - tap[1] == pytest.approx(1.0)


# every length from 1 um up in grid steps, which takes in every rounding case
def _lengths(kit):
    return [round(1.0 + step * kit.GRID, 6) for step in range(400)]


def _centres(cell, layer):
    return sorted(int(round((s.box[0] + s.box[2]) / 2 * 1000)) for s in cell.shapes if s.layer == layer)


def test_tap_strip_cuts_keep_one_pitch_on_the_grid(kit):
    rule = kit.RULES
    grid = int(round(kit.GRID * 1000))
    for length in _lengths(kit):
        strip = tap_strip(kit, "n", length, "VDD")
        for cut in ("licon", "mcon"):
            centres = _centres(strip, cut)
            pitches = {after - before for before, after in zip(centres, centres[1:])}
            least = int(round((rule[f"{cut}.size"] + rule[f"{cut}.space"]) * 1000))
            assert len(pitches) <= 1 and all(pitch >= least for pitch in pitches), (length, cut, sorted(pitches))
            assert all(centre % grid == 0 for centre in centres), (length, cut, centres)
            assert abs(centres[0] + centres[-1] - round(length * 1000)) <= grid, (length, cut, centres)

        # ends of the rows
        half = rule["licon.size"] / 2
        end = rule["tap.enclose.licon.end"]
        licons = _centres(strip, "licon")
        assert licons[0] / 1000 - half >= end - 1e-9 and length - licons[-1] / 1000 - half >= end - 1e-9, length
        li = next(s.box for s in strip.shapes if s.layer == "li")
        half = rule["mcon.size"] / 2
        end = rule["li.enclose.mcon.end"]
        mcons = _centres(strip, "mcon")
        assert mcons[0] / 1000 - half - li[0] >= end - 1e-9 and li[2] - mcons[-1] / 1000 - half >= end - 1e-9, length


def test_tap_strip_refuses_bad_input(sky130):
    with pytest.raises(DescriptionError):
        tap_strip(sky130, "x", 2.0, "VDD")
    with pytest.raises(DescriptionError):
        tap_strip(sky130, "n", 0.2, "VDD")


def test_tap_ring_closes_around_box(sky130):
    ring = tap_ring(sky130, "p", (0, 0, 3, 2), "GND")
    taps = [s.box for s in ring.shapes if s.layer == "tap"]
    left = min(b[0] for b in taps)
    right = max(b[2] for b in taps)
    bottom = min(b[1] for b in taps)
    top = max(b[3] for b in taps)
    assert left < 0 and right > 3 and bottom < 0 and top > 2
    inside = [b for b in taps if b[0] < 1.5 < b[2] and b[1] < 1.0 < b[3]]
    assert not inside


@pytest.mark.parametrize("layer", ["tap", "met1"])
def test_tap_ring_is_one_closed_loop(kit, layer):
    ring = tap_ring(kit, "p", (0, 0, 3, 2), "GND")
    region = kdb.Region()
    for shape in ring.shapes:
        if shape.layer == layer:
            region.insert(kdb.Box(*(int(round(v * 1000)) for v in shape.box)))
    merged = list(region.each_merged())
    assert len(merged) == 1
    assert merged[0].holes() == 1


def _gap(one, other):
    """Euclidean distance between two boxes."""
    dx = max(0.0, other[0] - one[2], one[0] - other[2])
    dy = max(0.0, other[1] - one[3], one[1] - other[3])
    return math.hypot(dx, dy)


# On SG13G2 the side strips of rings round these boxes reach the end rows' cuts.
@pytest.mark.parametrize("box", [(0.0, 0.0, 3.0, 3.0), (0.0, 0.0, 2.0, 2.6)])
def test_bare_tap_ring_is_clean_at_its_corners(kit, box):
    rule = kit.RULES
    ring = tap_ring(kit, "p", box, "GND")
    for cut in ("licon", "mcon"):
        cuts = [tuple(round(value, 4) for value in s.box) for s in ring.shapes if s.layer == cut]
        space = rule[f"{cut}.space"]
        assert len(cuts) > 8
        for index, one in enumerate(cuts):
            for other in cuts[index + 1:]:
                assert _gap(one, other) >= space - 1e-6, (cut, one, other)

    # interconnect closes round the corners
    region = kdb.Region()
    for shape in ring.shapes:
        if shape.layer == "li":
            region.insert(kdb.Box(*(int(round(v * 1000)) for v in shape.box)))
    merged = list(region.each_merged())
    assert len(merged) == 1 and merged[0].holes() == 1


@pytest.mark.parametrize("reach", [None, 0.15, 0.42])
def test_via_stack_pads_meet_area(kit, reach):
    stack = via_stack(kit, "li", "met2", "N", vertical=True, reach=reach)
    rules = kit.RULES
    for layer, area in (("li", rules["li.area"]), ("met1", rules["met1.area"]), ("met2", rules["met2.area"])):
        boxes = [s.box for s in stack.shapes if s.layer == layer]
        assert boxes
        assert max((b[2] - b[0]) * (b[3] - b[1]) for b in boxes) >= area - 1e-9
    with pytest.raises(DescriptionError):
        via_stack(kit, "met2", "li", "N")


def test_via_stack_pads_keep_to_their_reach(sg13g2):
    rules = sg13g2.RULES
    stack = via_stack(sg13g2, "li", "met2", "N", vertical=True, reach=0.42)
    for shape in stack.shapes:
        x1, y1, x2, y2 = shape.box
        assert y2 - y1 <= 0.42 + 1e-9, shape
    for cut, metal in (("mcon", "li"), ("mcon", "met1"), ("via1", "met1"), ("via1", "met2")):
        size = rules[f"{cut}.size"]
        end = rules[f"{metal}.enclose.{cut}.end"]
        pads = [s.box for s in stack.shapes if s.layer == metal]
        assert any(min(b[2] - b[0], b[3] - b[1]) >= size + 2 * rules[f"{metal}.enclose.{cut}"] - 1e-9
                   and max(b[2] - b[0], b[3] - b[1]) >= size + 2 * end - 1e-9 for b in pads)


# ------------------------------------------------------------------------------
#  Description and kits
# ------------------------------------------------------------------------------

def test_unknown_kit_fails_clearly():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")


def test_description_refuses_bad_parts(sky130):
    cell = Cell("probe", sky130)
    with pytest.raises(DescriptionError):
        cell.box("nolayer", 0, 0, 1, 1)
    with pytest.raises(DescriptionError):
        cell.box("met1", 0, 0, 0, 1)
    with pytest.raises(DescriptionError):
        cell.device("M1", "pmos", "D", "G", "S", "B", -0.42, 0.15)
    with pytest.raises(DescriptionError):
        cell.pin("A", "poly", 0, 0, 1, 1)
    with pytest.raises(DescriptionError):
        netlist(cell)
    cell.device("M1", "pmos", "D", "G", "S", "B", 0.42, 0.15)
    with pytest.raises(DescriptionError, match="twice"):
        cell.device("M1", "pmos", "D", "G", "S", "B", 0.42, 0.15)


def test_roles_a_kit_lacks_draw_nothing(sg13g2):
    cell = Cell("probe", sg13g2)
    cell.box("npc", 0, 0, 1, 1)
    cell.box("nsdm", 0, 0, 1, 1)
    assert not cell.shapes
    with pytest.raises(DescriptionError):
        cell.box("npc", 0, 0, 0, 1)


def test_roles_on_one_layer_merge(sg13g2):
    cell = Cell("probe", sg13g2)
    cell.box("diff", 0, 0, 1, 0.5)
    cell.box("tap", 0, 0.5, 1, 1)
    layout, top = draw(cell)
    active = list(top.shapes(layout.layer(*sg13g2.LAYERS["diff"])).each())
    assert len(active) == 1
    assert active[0].bbox() == kdb.Box(0, 0, 1000, 1000)


def test_place_mirrors_about_x_axis(sky130):
    part = Cell("part", sky130)
    part.box("met1", 0, 0.2, 1, 0.5, net="N")
    whole = Cell("whole", sky130)
    whole.place(part, 2, 3, mirror_x=True, nets={"N": "M"})
    assert whole.shapes[0].box == (2, 2.5, 3, 2.8)
    assert whole.shapes[0].net == "M"


# ------------------------------------------------------------------------------
#  Guard rings and isolated p-wells
# ------------------------------------------------------------------------------

BOX = (0.0, 0.0, 3.0, 3.0)


def _nm(value):
    return int(round(value * 1000))


def _region(cell, layer):
    region = kdb.Region()
    for shape in cell.shapes:
        if shape.layer == layer:
            region.insert(kdb.Box(*(_nm(v) for v in shape.box)))
    return region.merged()


def _box(box):
    return kdb.Region(kdb.Box(*(_nm(v) for v in box)))


def _hole(region):
    """The one hole of a region that must be one closed ring."""
    polygons = list(region.each_merged())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    return kdb.Region(kdb.Polygon(list(polygons[0].each_point_hole(0))))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_guard_ring_closes_round_its_box(kit, kind):
    ring = guard_ring(kit, kind, BOX, "VDD" if kind == "n" else "VSS")
    taps = _region(ring, "tap")
    assert (_box(BOX) - _hole(taps)).is_empty()
    assert (_box(BOX) & taps).is_empty()
    _hole(_region(ring, "met1"))
    assert (ring.anchors["inner"], ring.anchors["inner_top"]) == (BOX[:2], BOX[2:])
    assert _box((*ring.anchors["outer"], *ring.anchors["outer_top"])).bbox() == taps.bbox()


@pytest.mark.parametrize("filled", [False, True])
def test_n_guard_ring_sits_in_nwell(kit, filled):
    rule = kit.RULES
    ring = guard_ring(kit, "n", BOX, "VDD", filled=filled)
    taps = _region(ring, "tap")
    nwell = _region(ring, "nwell")
    assert (taps - nwell).is_empty()
    assert nwell.enclosing_check(taps, _nm(rule["nwell.enclose.ntap"])).is_empty()
    assert nwell.width_check(_nm(rule["nwell.width"])).is_empty()
    if filled:
        assert (_box(BOX) - nwell).is_empty()
    else:
        assert (_box(BOX) & nwell).is_empty()
        assert _box(BOX).separation_check(nwell, _nm(rule["nwell.space.ndiff"])).is_empty()


def test_p_guard_ring_draws_no_well(kit):
    ring = guard_ring(kit, "p", BOX, "VSS")
    assert not any(s.layer == "nwell" for s in ring.shapes)
    taps = _region(ring, "tap")
    assert _hole(taps).bbox() == _box(BOX).sized(_nm(kit.RULES["diff.space"])).bbox()


def test_guard_ring_writes_its_net_as_a_port(kit):
    ring = guard_ring(kit, "p", BOX, "VSS")
    assert ring.ports == ["VSS"]
    assert netlist(ring).startswith(".subckt guard_ring VSS\n")
    assert {s.net for s in ring.shapes if s.net is not None} == {"VSS"}
    for pin in ring.pins:
        x1, y1, x2, y2 = pin.box
        assert pin.layer == "met1" and shapes_at(ring, "met1", (x1 + x2) / 2, (y1 + y2) / 2) == {"VSS"}
    for key in ("rail", "rail_top"):
        assert shapes_at(ring, "met1", *ring.anchors[key]) == {"VSS"}


def test_guard_ring_keeps_cuts_apart_at_its_corners(sg13g2):
    rule = sg13g2.RULES
    ring = guard_ring(sg13g2, "p", BOX, "VSS")
    for cut in ("licon", "mcon"):
        cuts = _region(ring, cut)
        assert cuts.count() > 4
        assert cuts.space_check(_nm(rule[f"{cut}.space"])).is_empty()
    assert _region(ring, "li").space_check(_nm(rule["li.space"])).is_empty()


def test_isolated_pwell_draws_the_layers_of_its_kit(kit):
    cell = isolated_pwell(kit, BOX, "VNEG", "VDD")
    layout, top = draw(cell)
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not top.shapes(index).is_empty()}
    roles = ("dnwell", "nwell", "tap", "nsdm", "psdm", "licon", "li", "mcon", "met1")
    assert {kit.LAYERS[role] for role in roles if kit.LAYERS[role] is not None} <= drawn
    assert kit.LAYERS["dnwell"] == {"sky130": (64, 18), "sg13g2": (32, 0)}[kit.NAME]


def test_isolated_pwell_keeps_the_well_rules(kit):
    rule = kit.RULES
    cell = isolated_pwell(kit, BOX, "VNEG", "VDD")
    taps = _region(cell, "tap")
    nwell = _region(cell, "nwell")
    deep = _region(cell, "dnwell")
    hole = _hole(nwell)
    inner_taps = taps & hole
    ring_taps = taps & nwell
    assert (taps - inner_taps - ring_taps).is_empty()
    _hole(inner_taps)
    _hole(ring_taps)

    # the box is clear and inside every ring
    assert (_box(BOX) - _hole(inner_taps)).is_empty()
    assert (_box(BOX) & (taps + nwell)).is_empty()

    # deep n-well and n-well ring
    assert deep.count() == 1
    assert deep.width_check(_nm(rule["dnwell.width"])).is_empty()
    assert (hole - deep).is_empty()
    assert deep.enclosing_check(hole, _nm(rule["nwell.overlap.dnwell"])).is_empty()
    assert (nwell & deep).width_check(_nm(rule["nwell.overlap.dnwell"])).is_empty()
    assert (deep - nwell - hole).is_empty()
    assert (nwell + hole).enclosing_check(deep, _nm(rule["nwell.enclose.dnwell"])).is_empty()
    assert deep.enclosing_check(inner_taps, _nm(rule["dnwell.enclose.diff"])).is_empty()
    assert inner_taps.separation_check(nwell, _nm(rule["nwell.space.ptap"])).is_empty()
    assert nwell.enclosing_check(ring_taps, _nm(rule["nwell.enclose.ntap"])).is_empty()
    assert nwell.width_check(_nm(rule["nwell.width"])).is_empty()

    assert (cell.anchors["inner"], cell.anchors["inner_top"]) == (BOX[:2], BOX[2:])
    assert _box((*cell.anchors["outer"], *cell.anchors["outer_top"])).bbox() == nwell.bbox()
    assert _box((*cell.anchors["dnwell"], *cell.anchors["dnwell_top"])).bbox() == deep.bbox()


def test_isolated_pwell_rings_carry_their_nets(kit):
    cell = isolated_pwell(kit, BOX, "VNEG", "VDD")
    nwell = _region(cell, "nwell")
    for shape in cell.shapes:
        if shape.layer in ("tap", "licon", "li", "mcon", "met1"):
            in_ring = (_box(shape.box) - nwell).is_empty()
            assert shape.net == ("VDD" if in_ring else "VNEG"), shape
    assert cell.ports == ["VNEG", "VDD"]
    assert netlist(cell).startswith(".subckt isolated_pwell VNEG VDD\n")
    for pin in cell.pins:
        x1, y1, x2, y2 = pin.box
        assert shapes_at(cell, "met1", (x1 + x2) / 2, (y1 + y2) / 2) == {pin.name}
    for prefix, net in (("well_", "VNEG"), ("ring_", "VDD")):
        for key in ("rail", "rail_top"):
            assert shapes_at(cell, "met1", *cell.anchors[prefix + key]) == {net}


@pytest.mark.parametrize("box", [(1, 1, 1, 2), (1, 1, 2, 1), (2, 0, 1, 1), (0, 0, 1), None])
def test_wells_refuse_empty_boxes(kit, box):
    with pytest.raises(DescriptionError):
        guard_ring(kit, "p", box, "VSS")
    with pytest.raises(DescriptionError):
        guard_ring(kit, "n", box, "VDD")
    with pytest.raises(DescriptionError):
        isolated_pwell(kit, box, "VNEG", "VDD")


def test_wells_refuse_bad_input(kit):
    with pytest.raises(DescriptionError, match="kind"):
        guard_ring(kit, "x", BOX, "VSS")
    with pytest.raises(DescriptionError):
        guard_ring(kit, "p", BOX, "VSS", filled=True)
    with pytest.raises(DescriptionError):
        guard_ring(kit, "n", BOX, "VDD", clearance=-0.1)
    with pytest.raises(DescriptionError, match="both on"):
        isolated_pwell(kit, BOX, "VDD", "VDD")


@pytest.mark.parametrize("role", ["dnwell", "nwell"])
def test_wells_need_their_layers(kit, role):
    lacking = SimpleNamespace(**vars(kit))
    lacking.LAYERS = dict(kit.LAYERS, **{role: None})
    with pytest.raises(DescriptionError, match=role):
        isolated_pwell(lacking, BOX, "VNEG", "VDD")
    guard_ring(lacking, "p", BOX, "VSS")
    if role == "nwell":
        with pytest.raises(DescriptionError, match="nwell"):
            guard_ring(lacking, "n", BOX, "VDD")
