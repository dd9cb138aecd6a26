# ==============================================================================
#  test_primitives.py   primitives against their own netlists
# ==============================================================================

import re

import pytest

from conftest import check_devices_match_drawing, drawn_gates
from rhomemtile.description import Cell, DescriptionError, netlist
from rhomemtile.kits import KitError, get_kit
from rhomemtile.primitives import mos_stack, tap_ring, tap_strip, via_stack


def _with_ports(cell, ports):
    cell.ports = list(ports)
    return cell


# ------------------------------------------------------------------------------
#  MOS stack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.84, 0.15), (0.5, 0.35)])
def test_stack_drawing_matches_netlist(sky130, w, l):
    stack = mos_stack(sky130, "pmos", w, l, ["G1", "G2", "G3"], ["A", "B", "C", "D"],
                      ["M1", "M2", "M3"], "VDD")
    check_devices_match_drawing(stack)

    text = netlist(_with_ports(stack, ["A", "D", "G1", "G2", "G3", "VDD"]))
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 3
    for line in lines:
        assert f"w={w:.3f}" in line and f"l={l:.3f}" in line
        assert "sky130_fd_pr__pfet_01v8" in line
    assert re.search(r"^XM2 C G2 B VDD ", text, re.M)


def test_stack_shares_uncontacted_diffusion(sky130):
    stack = mos_stack(sky130, "pmos", 0.42, 0.15, ["G1", "G2"], ["A", "B", "C"], ["M1", "M2"], "VDD",
                      contacted=[True, False, True])
    gates = drawn_gates(stack)
    assert len(gates) == 2
    gap = gates[1][0] - gates[0][2]
    assert gap == pytest.approx(sky130.RULES["poly.space"])
    assert not any(s.layer == "licon" and s.net == "B" for s in stack.shapes)


def test_stack_contacts_grow_with_width(sky130):
    narrow = mos_stack(sky130, "pmos", 0.42, 0.15, ["G"], ["A", "B"], ["M"], "VDD")
    wide = mos_stack(sky130, "pmos", 1.2, 0.15, ["G"], ["A", "B"], ["M"], "VDD")
    count = lambda cell: sum(1 for s in cell.shapes if s.layer == "licon" and s.net == "A")
    assert count(narrow) == 1
    assert count(wide) == 3


@pytest.mark.parametrize("w, l", [(-0.42, 0.15), (0.42, -0.15), (0.41, 0.15), (0.42, 0.14)])
def test_stack_refuses_bad_sizes(sky130, w, l):
    with pytest.raises(DescriptionError):
        mos_stack(sky130, "pmos", w, l, ["G"], ["A", "B"], ["M"], "VDD")


def test_stack_refuses_wrong_node_count(sky130):
    with pytest.raises(DescriptionError, match="need 3 nodes"):
        mos_stack(sky130, "pmos", 0.42, 0.15, ["G1", "G2"], ["A", "B"], ["M1", "M2"], "VDD")


def test_stack_refuses_unknown_kind(sky130):
    with pytest.raises(DescriptionError, match="kind"):
        mos_stack(sky130, "jfet", 0.42, 0.15, ["G"], ["A", "B"], ["M"], "VDD")


# ------------------------------------------------------------------------------
#  Taps and vias
# ------------------------------------------------------------------------------

def test_tap_strip_is_contacted_on_one_net(sky130):
    strip = tap_strip(sky130, "n", 2.0, "VDD")
    contacts = [s for s in strip.shapes if s.layer == "licon"]
    assert len(contacts) >= 4
    assert {s.net for s in strip.shapes if s.net is not None} == {"VDD"}
    assert any(s.layer == "nsdm" for s in strip.shapes)
    assert not strip.devices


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
def test_tap_ring_is_one_closed_loop(sky130, layer):
    import klayout.db as kdb
    ring = tap_ring(sky130, "p", (0, 0, 3, 2), "GND")
    region = kdb.Region()
    for shape in ring.shapes:
        if shape.layer == layer:
            region.insert(kdb.Box(*(int(round(v * 1000)) for v in shape.box)))
    merged = list(region.each_merged())
    assert len(merged) == 1
    assert merged[0].holes() == 1


def test_via_stack_pads_meet_area(sky130):
    stack = via_stack(sky130, "li", "met2", "N")
    rules = sky130.RULES
    for layer, area in (("li", rules["li.area"]), ("met1", rules["met1.area"]), ("met2", rules["met2.area"])):
        boxes = [s.box for s in stack.shapes if s.layer == layer]
        assert boxes
        assert max((b[2] - b[0]) * (b[3] - b[1]) for b in boxes) >= area - 1e-9
    with pytest.raises(DescriptionError):
        via_stack(sky130, "met2", "li", "N")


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


def test_place_mirrors_about_x_axis(sky130):
    part = Cell("part", sky130)
    part.box("met1", 0, 0.2, 1, 0.5, net="N")
    whole = Cell("whole", sky130)
    whole.place(part, 2, 3, mirror_x=True, nets={"N": "M"})
    assert whole.shapes[0].box == (2, 2.5, 3, 2.8)
    assert whole.shapes[0].net == "M"
