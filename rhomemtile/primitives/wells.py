# ==============================================================================
#  wells.py   guard rings and isolated p-wells
# ==============================================================================

import math

from rhomemtile.description import Cell, DescriptionError, snap
from rhomemtile.primitives.tap import tap_ring

RING_LAYERS = ("tap", "licon", "li", "mcon", "met1")


def _grown(box, by):
    x1, y1, x2, y2 = box
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def _frame(cell, layer, outer, inner, net=None):
    """Four boxes on `layer` that cover `outer` less `inner`."""
    ox1, oy1, ox2, oy2 = outer
    ix1, iy1, ix2, iy2 = inner
    cell.box(layer, ox1, oy1, ox2, iy1, net=net)
    cell.box(layer, ox1, iy2, ox2, oy2, net=net)
    cell.box(layer, ox1, iy1, ix1, iy2, net=net)
    cell.box(layer, ix2, iy1, ox2, iy2, net=net)


def _check(kit, box, roles, name):
    missing = [role for role in roles if kit.LAYERS.get(role) is None]
    if missing:
        raise DescriptionError(f"{name}: {kit.TITLE} has no {', '.join(missing)} layer to draw it")
    try:
        x1, y1, x2, y2 = box
    except (TypeError, ValueError):
        raise DescriptionError(f"{name}: box must be (x1, y1, x2, y2), not {box!r}") from None
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise DescriptionError(f"{name}: empty box ({x1}, {y1}, {x2}, {y2})")


def _well_margins(kit):
    """N-well inside and outside an n ring's tap, widened outside to the least n-well width."""
    rule = kit.RULES
    inside = rule["nwell.enclose.ntap"]
    outside = max(inside, rule["nwell.width"] - rule["tap.height"] - inside)
    return inside, outside


# ------------------------------------------------------------------------------
#  Guard ring
# ------------------------------------------------------------------------------

def guard_ring(kit, kind, box, net, clearance=None, filled=False, name="guard_ring"):
    """A closed tap ring round `box` (x1, y1, x2, y2) in um, with `net` as its port.

    The tap keeps `clearance` from the box. An n ring sits in an n-well ring
    whose hole holds the box, or with `filled` in one n-well over the box too.
    By default the hole keeps n+ diffusion in the box at the n-well spacing,
    and a filled or p ring keeps the diffusion spacing. A p ring draws no
    well and must be kept out of n-well.
    """
    rule = kit.RULES
    if kind not in ("n", "p"):
        raise DescriptionError(f"{name}: ring kind must be 'n' or 'p', not '{kind}'")
    if filled and kind == "p":
        raise DescriptionError(f"{name}: only an n ring has a well to fill")
    _check(kit, box, RING_LAYERS + (("nwell",) if kind == "n" else ()), name)
    inside, outside = _well_margins(kit)
    if clearance is None:
        open_well = kind == "n" and not filled
        clearance = inside + rule["nwell.space.ndiff"] if open_well else rule["diff.space"]
    if clearance < 0:
        raise DescriptionError(f"{name}: clearance {clearance} is negative")

    # tap_ring keeps the diffusion spacing from the box it is given
    x1, y1, x2, y2 = box
    height = rule["tap.height"]
    cell = tap_ring(kit, kind, _grown(box, clearance - rule["diff.space"]), net, name=name)
    left, bottom, right, top = (snap(value, kit.GRID) for value in _grown(box, clearance + height))

    if kind == "n":
        well = tuple(snap(value, kit.GRID) for value in _grown((left, bottom, right, top), outside))
        if filled:
            cell.box("nwell", *well)
        else:
            hole = _grown(box, clearance - inside)
            across = min(hole[2] - hole[0], hole[3] - hole[1])
            if across < rule["nwell.space"] - 1e-9:
                raise DescriptionError(f"{name}: the n-well hole is {across:.3f} um across, "
                                       f"under the n-well spacing {rule['nwell.space']}")
            if hole[0] > x1 or hole[1] > y1 or hole[2] < x2 or hole[3] < y2:
                raise DescriptionError(f"{name}: clearance {clearance} lets the n-well into the box")
            _frame(cell, "nwell", well, hole)
        cell.anchors["nwell"] = well[:2]
        cell.anchors["nwell_top"] = well[2:]

    # port and label on the bottom rail
    half = max(rule["mcon.size"] / 2 + rule["met1.enclose.mcon"], rule["met1.width"] / 2)
    middle = bottom + height / 2
    cell.pin(net, "met1", left, snap(middle - half, kit.GRID), right, snap(middle + half, kit.GRID))

    # tap_ring leaves the anchor of its last strip behind
    cell.anchors.pop("middle", None)
    cell.anchors["outer"] = (left, bottom)
    cell.anchors["outer_top"] = (right, top)
    cell.anchors["inner"] = (x1, y1)
    cell.anchors["inner_top"] = (x2, y2)
    cell.anchors["rail"] = (snap(left + height / 2, kit.GRID), snap(middle, kit.GRID))
    cell.anchors["rail_top"] = (snap(right - height / 2, kit.GRID), snap(top - height / 2, kit.GRID))
    return cell


# ------------------------------------------------------------------------------
#  Isolated p-well
# ------------------------------------------------------------------------------

def isolated_pwell(kit, box, well_net, ring_net, name="isolated_pwell"):
    """A p-well isolated from the substrate round `box`, for NMOS devices below ground.

    From the box outwards come the p-tap ring on `well_net`, the n-well ring
    with its n-tap ring on `ring_net`, and the deep n-well (nBuLay on SG13G2)
    under all of it and into the n-well ring. The box is clear for devices.
    """
    rule = kit.RULES
    _check(kit, box, RING_LAYERS + ("nwell", "dnwell"), name)
    if well_net == ring_net:
        raise DescriptionError(f"{name}: the p-well and its ring are both on {well_net}")
    height = rule["tap.height"]
    inside, outside = _well_margins(kit)

    # distances out from the box
    ptap = rule["diff.space"] + height
    hole = ptap + rule["nwell.space.ptap"]
    deep = max(hole + rule["nwell.overlap.dnwell"], ptap + rule["dnwell.enclose.diff"])
    edge = max(deep + rule["nwell.enclose.dnwell"], hole + inside + height + outside)
    spare = edge - hole - inside - height - outside
    ntap = hole + inside + kit.GRID * math.floor(spare / 2 / kit.GRID + 1e-6)

    cell = Cell(name, kit)
    well_ring = guard_ring(kit, "p", box, well_net, name=name)
    ring = guard_ring(kit, "n", box, ring_net, clearance=ntap, name=name)
    cell.place(well_ring, prefix="well_")
    cell.place(ring, prefix="ring_")
    _frame(cell, "nwell", _grown(box, edge), _grown(box, hole))
    cell.box("dnwell", *_grown(box, deep))
    for part in (well_ring, ring):
        for pin in part.pins:
            cell.pin(pin.name, pin.layer, *pin.box)

    x1, y1, x2, y2 = box
    cell.anchors["inner"] = (x1, y1)
    cell.anchors["inner_top"] = (x2, y2)
    for key, distance in (("dnwell", deep), ("outer", edge)):
        corners = [snap(value, kit.GRID) for value in _grown(box, distance)]
        cell.anchors[key] = tuple(corners[:2])
        cell.anchors[f"{key}_top"] = tuple(corners[2:])
    return cell
