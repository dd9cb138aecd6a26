# ==============================================================================
#  conftest.py   shared fixtures and layout probes
# ==============================================================================

import klayout.db as kdb
import pytest

from rhomemtile.description import draw
from rhomemtile.kits import get_kit

# ------------------------------------------------------------------------------
#  Stand-in extracted 4T cell
# ------------------------------------------------------------------------------

STAND_IN_CELL = """* gc4t_bitcell, stand-in
.subckt gc4t_bitcell WBL WWL RBL RWL VDD GND WWLP
X0 RWL sn RBL VDD {pmos} w=0.84 l=0.15
X1 GND sn bn VDD {pmos} w=0.42 l=0.15
X2 sn WWL bn VDD {pmos} w=0.42 l=0.15
X3 bn WWL WBL VDD {pmos} w=0.42 l=0.15
{wiring}.ends gc4t_bitcell
"""


def stand_in_cell(kit, wiring):
    """The stand-in cell with wiring capacitors given as (net, net, farads)."""
    lines = "".join(f"Cw{index} {one} {other} {value}\n" for index, (one, other, value) in enumerate(wiring))
    return STAND_IN_CELL.format(pmos=kit.PMOS, wiring=lines)


@pytest.fixture
def sky130():
    return get_kit("sky130")


@pytest.fixture
def sg13g2():
    return get_kit("sg13g2")


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return get_kit(request.param)


def drawn_gates(cell):
    """Gate rectangles (x1, y1, x2, y2) in um found by poly AND diff in the drawn layout."""
    layout, top = draw(cell)
    kit = cell.kit
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"])))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    gates = []
    for polygon in (poly & diff).each_merged():
        box = polygon.bbox()
        gates.append(tuple(round(v * layout.dbu, 4) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(gates)


def shapes_at(cell, layer, x, y):
    """Nets of the shapes on `layer` that contain the point (x, y)."""
    return {s.net for s in cell.shapes
            if s.layer == layer and s.box[0] <= x <= s.box[2] and s.box[1] <= y <= s.box[3]}


def gate_terminals(cell, gate):
    """Nets of the poly over a gate and of the nearest contacts left and right of it."""
    x1, y1, x2, y2 = gate
    middle = (y1 + y2) / 2
    poly_nets = shapes_at(cell, "poly", (x1 + x2) / 2, middle)
    contacts = [s for s in cell.shapes
                if s.layer == "licon" and s.box[1] < y2 and s.box[3] > y1 and s.net is not None]
    left = [s for s in contacts if s.box[2] <= x1]
    right = [s for s in contacts if s.box[0] >= x2]
    left_net = max(left, key=lambda s: s.box[2]).net if left else None
    right_net = min(right, key=lambda s: s.box[0]).net if right else None
    return poly_nets, left_net, right_net


def check_devices_match_drawing(cell):
    """Every drawn gate is a netlisted device with the same W, L and nets, and no more."""
    gates = drawn_gates(cell)
    assert len(gates) == len(cell.devices), f"{len(gates)} drawn gates, {len(cell.devices)} devices"
    unmatched = list(cell.devices)
    for gate in gates:
        x1, y1, x2, y2 = gate
        length, width = round(x2 - x1, 4), round(y2 - y1, 4)
        poly_nets, left, right = gate_terminals(cell, gate)
        found = None
        for dev in unmatched:
            same_size = abs(dev.w - width) < 1e-6 and abs(dev.l - length) < 1e-6
            same_nets = poly_nets == {dev.gate} and {left, right} == {dev.source, dev.drain}
            if same_size and same_nets:
                found = dev
                break
        assert found is not None, f"gate at {gate} (W={width}, L={length}, nets {poly_nets} {left} {right}) has no device"
        unmatched.remove(found)


# ------------------------------------------------------------------------------
#  Spacing probes
# ------------------------------------------------------------------------------

def apart(box, other):
    dx = max(other[0] - box[2], box[0] - other[2], 0)
    dy = max(other[1] - box[3], box[1] - other[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def clashes(shapes, others, rule, same_net_too=False):
    """Pairs of shapes, one from each list, of different nets closer than `rule` or touching.

    With `same_net_too` shapes of one net that do not touch must keep the
    rule as well, as cuts must.
    """
    found = []
    for shape in shapes:
        for other in others:
            if shape is other:
                continue
            distance = apart(shape.box, other.box)
            if shape.net != other.net and distance < rule - 1e-9:
                found.append((shape, other))
            elif same_net_too and 0 < distance < rule - 1e-9:
                found.append((shape, other))
    return found


def merged_region(cell, layer):
    layout, top = draw(cell)
    gds = cell.kit.LAYERS[layer]
    if gds is None:
        return kdb.Region(), layout.dbu
    return kdb.Region(top.begin_shapes_rec(layout.layer(*gds))).merged(), layout.dbu
