# ==============================================================================
#  tap.py   well and substrate taps, tap rings
# ==============================================================================

import math

from rhomemtile.description import Cell, DescriptionError

CUTS = ("licon", "mcon")


def _spread(kit, start, stop, size, space, margin):
    """Centres of as many cuts of `size` as fit between start and stop, on the grid at one pitch."""
    grid = kit.GRID

    # in grid steps, so that every cut moves with the row
    first = math.ceil((start + margin + size / 2) / grid - 1e-6)
    last = math.floor((stop - margin - size / 2) / grid + 1e-6)
    if last < first:
        return []
    pitch = math.ceil((size + space) / grid - 1e-6)
    count = (last - first) // pitch + 1
    first += (last - first - (count - 1) * pitch) // 2
    return [round((first + i * pitch) * grid, 6) for i in range(count)]


def tap_strip(kit, kind, length, net, rail=True, height=None, name="tap_strip"):
    """A contacted tap strip along x from 0 to `length`, bottom edge at y = 0.

    kind "n" is an n+ tap for an n-well, "p" a p+ tap for the substrate. With
    `rail` the strip carries a metal 1 rail of its own net over its contacts.
    `height` may raise the strip above the kit's least tap height.
    """
    rule = kit.RULES
    if kind not in ("n", "p"):
        raise DescriptionError(f"{name}: tap kind must be 'n' or 'p', not '{kind}'")
    height = max(rule["tap.height"], height or 0.0)
    size = rule["licon.size"]
    end = rule["tap.enclose.licon.end"]
    licons = _spread(kit, 0, length, size, rule["licon.space"], end)
    if not licons:
        raise DescriptionError(f"{name}: a tap of length {length} cannot hold a contact")

    cell = Cell(name, kit)
    cell.box("tap", 0, 0, length, height, net=net)
    grow = rule["implant.enclose.diff"]
    cell.box("nsdm" if kind == "n" else "psdm", -grow, -grow, length + grow, height + grow)

    middle = height / 2
    for cx in licons:
        cell.box("licon", cx - size / 2, middle - size / 2, cx + size / 2, middle + size / 2, net=net)
    li_end = rule["li.enclose.licon.end"]
    mcon = rule["mcon.size"]
    li_half = max(size, mcon + 2 * rule["li.enclose.mcon"]) / 2 if rail else size / 2
    cell.box("li", licons[0] - size / 2 - li_end, middle - li_half,
             licons[-1] + size / 2 + li_end, middle + li_half, net=net)

    if rail:
        margin = max(0.0, rule["li.enclose.mcon.end"] - li_end)
        mcons = _spread(kit, licons[0] - size / 2, licons[-1] + size / 2, mcon,
                        rule["mcon.space"], margin)
        for cx in mcons:
            cell.box("mcon", cx - mcon / 2, middle - mcon / 2, cx + mcon / 2, middle + mcon / 2, net=net)
        half = max(mcon / 2 + rule["met1.enclose.mcon"], rule["met1.width"] / 2)
        cell.box("met1", 0, middle - half, length, middle + half, net=net)
    cell.anchors["middle"] = (length / 2, middle)
    return cell


def tap_ring(kit, kind, box, net, name="tap_ring"):
    """A closed ring of tap around `box` (x1, y1, x2, y2), clear of it by the diffusion spacing."""
    rule = kit.RULES
    height = rule["tap.height"]
    gap = rule["diff.space"]
    x1, y1, x2, y2 = box
    left, right = x1 - gap - height, x2 + gap + height
    bottom, top = y1 - gap - height, y2 + gap + height

    ring = Cell(name, kit)
    horizontal = tap_strip(kit, kind, right - left, net, rail=True, name=name)
    ring.place(horizontal, left, bottom)
    ring.place(horizontal, left, top - height)
    side = top - bottom - 2 * height
    vertical = tap_strip(kit, kind, side, net, rail=True, name=name)

    # The end strips carry cut rows across the corners, within the cut spacing
    # of a side strip's end cuts on SG13G2, so the side cuts are spread again
    # clear of those rows.
    vertical.shapes = [s for s in vertical.shapes if s.layer not in CUTS]
    for cut in CUTS:
        size = rule[f"{cut}.size"]
        space = rule[f"{cut}.space"]
        margin = max(rule["tap.enclose.licon.end"], space - (height - size) / 2)
        for cx in _spread(kit, 0, side, size, space, margin):
            vertical.box(cut, cx - size / 2, (height - size) / 2, cx + size / 2, (height + size) / 2, net=net)
    for shape in vertical.shapes:
        bx1, by1, bx2, by2 = shape.box
        for x0 in (left, right - height):
            ring.box(shape.layer, x0 + by1, bottom + height + bx1, x0 + by2, bottom + height + bx2, net=shape.net)

    # interconnect and metal run on into the corners, so each is one closed loop
    mcon = rule["mcon.size"]
    widths = {"li": max(rule["licon.size"], mcon + 2 * rule["li.enclose.mcon"]),
              "met1": max(mcon + 2 * rule["met1.enclose.mcon"], rule["met1.width"])}
    for layer, width in widths.items():
        half = width / 2
        for x0 in (left, right - height):
            middle = x0 + height / 2
            ring.box(layer, middle - half, bottom + height / 2 - half, middle + half, top - height / 2 + half, net=net)
        for y0 in (bottom, top - height):
            middle = y0 + height / 2
            ring.box(layer, left + height / 2 - half, middle - half, right - height / 2 + half, middle + half, net=net)
    ring.anchors["outer"] = (left, bottom)
    ring.anchors["outer_top"] = (right, top)
    return ring
