# ==============================================================================
#  column_slice.py   shared geometry of the slices below the core
# ==============================================================================

from types import SimpleNamespace

from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.primitives.array import stack
from rhomemtile.primitives.tap import tap_strip
from rhomemtile.primitives.via import via_stack

# ------------------------------------------------------------------------------
#  Sizes derived from the rules
# ------------------------------------------------------------------------------

def geometry(kit, width):
    """Sizes shared by every column slice of `width` um, in um."""
    rule = kit.RULES
    grid = kit.GRID
    g = SimpleNamespace(kit=kit, rule=rule, grid=grid, width=width)
    g.tap = rule["tap.height"]
    g.grow = rule["implant.enclose.diff"]
    g.licon = rule["licon.size"]

    # gate contact: poly pad long across the gate, interconnect pad along the row
    g.pad_x = snap_up(g.licon / 2 + rule["poly.enclose.licon"], grid)
    g.pad_y = snap_up(g.licon / 2 + rule["poly.enclose.licon.end"], grid)
    g.li_y = snap_up(max(g.licon, rule["li.width"], rule["mcon.size"] + 2 * rule["li.enclose.mcon"]) / 2, grid)
    g.li_x = snap_up(max(g.licon / 2 + rule["li.enclose.licon.end"],
                         rule["mcon.size"] / 2 + rule["li.enclose.mcon.end"],
                         rule["li.area"] / (2 * g.li_y) / 2), grid)

    # metal 1 jogs hold an mcon or a via 1 across their height
    g.jog = snap_up(max(rule["met1.width"], rule["mcon.size"] + 2 * rule["met1.enclose.mcon"],
                        rule["via1.size"] + 2 * rule["met1.enclose.via1"]) / 2, grid)
    g.jog_end = snap_up(max(rule["mcon.size"] / 2 + rule["met1.enclose.mcon.end"],
                            rule["via1.size"] / 2 + rule["met1.enclose.via1.end"]), grid)
    g.jog_pitch = snap_up(2 * g.jog + rule["met1.space"], grid)

    # metal 2 tracks wide enough for a via 1 inside them
    g.track = snap_up(max(rule["met2.width"], rule["via1.size"] + 2 * rule["met2.enclose.via1"]) / 2, grid)
    g.track_end = snap_up(rule["via1.size"] / 2 + rule["met2.enclose.via1.end"], grid)

    # diffusion to the tap strips, implants and gates included
    g.to_ptap = snap_up(max(rule["diff.space"], g.grow + rule["implant.space.ndiff"],
                            g.grow + rule["implant.space.gate"]), grid)
    g.to_ntap = snap_up(max(rule["diff.space"], g.grow + max(rule["implant.enclose.diff"],
                                                             rule["implant.enclose.gate"])), grid)
    g.edge = snap_up(rule["diff.space"] / 2, grid)
    g.strip_li = snap_up(max(rule["li.width"], g.licon) / 2, grid)
    return g


def bit_line_tracks(kit):
    """WBL and RBL metal 2 tracks of the array bitcell, (x1, x2) in um."""
    pins = {pin.name: pin.box for pin in gc4t_bitcell(kit).pins}
    return {name: (pins[name][0], pins[name][2]) for name in ("WBL", "RBL")}


# ------------------------------------------------------------------------------
#  Gate contact rows
# ------------------------------------------------------------------------------

def first_row(g, kind, li_reach, met1_reach=None):
    """Offset of the first gate contact row from the diffusion edge, clear of the node contacts.

    li_reach and met1_reach are how far the node interconnect and metal 1
    run past the diffusion edge.
    """
    rule = g.rule
    space = rule["polylicon.space.pdiff" if kind == "pmos" else "polylicon.space.diff"]
    offset = max(space + g.licon / 2, rule["poly.space.diff"] + g.pad_y, li_reach + rule["li.space"] + g.li_y)
    if met1_reach is not None:
        offset = max(offset, met1_reach + rule["met1.space"] + g.jog)
    return snap_up(offset, g.grid)


def stack_reach(kit, width):
    """How far the interconnect and metal 1 of a node's via stack, centred on a strip of `width`, pass its edge."""
    stack = via_stack(kit, "li", "met2", "node", vertical=True)
    reach = {layer: max(shape.box[3] for shape in stack.shapes if shape.layer == layer) - width / 2
             for layer in ("li", "met1")}
    return reach["li"], reach["met1"]


def contact_rows(g, start, rows, direction):
    """y of each contact row, moving away from the strip from `start` in `direction` (+1 or -1).

    rows are (net, pad x list); rows whose pads face each other across less
    than the poly space keep the poly pads apart.
    """
    rule = g.rule
    found = []
    y = start
    for index, (_, pads) in enumerate(rows):
        if index:
            pitch = g.jog_pitch
            before = rows[index - 1][1]
            close = any(abs(a - b) < 2 * g.pad_x + rule["poly.space"] - 1e-9 for a in pads for b in before)
            if close:
                pitch = max(pitch, 2 * g.pad_y + rule["poly.space"])
            near = any(abs(a - b) < 2 * g.li_x + rule["li.space"] - 1e-9 for a in pads for b in before)
            if near:
                pitch = max(pitch, 2 * g.li_y + rule["li.space"])
            y = snap(y + direction * snap_up(pitch, g.grid), g.grid)
        found.append(y)
    return found


def strip_clearance(g):
    """Least distance from a gate contact row to the edge of a tap strip that runs beside it."""
    rule = g.rule
    strip_li_low = g.tap / 2 - g.strip_li
    licon_low = g.tap / 2 - g.licon / 2
    return snap_up(max(rule["poly.space.tap"] + g.pad_y, rule["polylicon.space.diff"] + g.licon / 2,
                       g.li_y + rule["li.space"] - strip_li_low, g.licon / 2 + rule["licon.space"] - licon_low),
                   g.grid)


def gate_pad(cell, g, x, y, net):
    """Poly pad, contact, interconnect and mcon of one gate at (x, y)."""
    half = g.licon / 2
    cell.box("poly", x - g.pad_x, y - g.pad_y, x + g.pad_x, y + g.pad_y, net=net)
    cell.box("licon", x - half, y - half, x + half, y + half, net=net)
    cell.box("li", x - g.li_x, y - g.li_y, x + g.li_x, y + g.li_y, net=net)
    mcon(cell, g, x, y, net)


def mcon(cell, g, x, y, net):
    half = g.rule["mcon.size"] / 2
    cell.box("mcon", x - half, y - half, x + half, y + half, net=net)


def via1(cell, g, x, y, net):
    """A via 1 with its metal 2 pad, on a metal 1 jog that is drawn apart."""
    half = g.rule["via1.size"] / 2
    cell.box("via1", x - half, y - half, x + half, y + half, net=net)
    cell.box("met2", x - g.track, y - g.track_end, x + g.track, y + g.track_end, net=net)


def jog(cell, g, x1, x2, y, net):
    """Horizontal metal 1 from x1 to x2 at y, long enough to hold a cut at either end."""
    low, high = min(x1, x2), max(x1, x2)
    cell.box("met1", low - g.jog_end, y - g.jog, high + g.jog_end, y + g.jog, net=net)


def track(cell, g, x, y1, y2, net):
    """Vertical metal 2 at x from y1 to y2, long enough to hold a via at either end."""
    low, high = min(y1, y2), max(y1, y2)
    cell.box("met2", x - g.track, low - g.track_end, x + g.track, high + g.track_end, net=net)


# ------------------------------------------------------------------------------
#  Tap strips and implants
# ------------------------------------------------------------------------------

def strip(cell, g, kind, y, net, rail, x1=0.0, x2=None):
    """A horizontal tap strip from x1 to x2 at y, its interconnect run end to end, no implant."""
    x2 = g.width if x2 is None else x2
    piece = tap_strip(g.kit, kind, x2 - x1, net, rail=rail)
    for shape in piece.shapes:
        if shape.layer not in ("psdm", "nsdm"):
            bx1, by1, bx2, by2 = shape.box
            cell.box(shape.layer, x1 + bx1, y + by1, x1 + bx2, y + by2, net=shape.net)
    middle = y + g.tap / 2
    cell.box("li", x1, middle - g.strip_li, x2, middle + g.strip_li, net=net)


def bands(cell, g, edges, first="psdm", x1=0.0, x2=None, y_low=None, y_high=None):
    """Implant bands alternating from `first` between the y values of `edges`, cut to y_low and y_high."""
    x2 = g.width if x2 is None else x2
    y_low = edges[0] if y_low is None else y_low
    y_high = edges[-1] if y_high is None else y_high
    layer = first
    for low, high in zip(edges, edges[1:]):
        low, high = max(low, y_low), min(high, y_high)
        if high > low and x2 > x1:
            cell.box(layer, x1, low, x2, high)
        layer = "nsdm" if layer == "psdm" else "psdm"


def side_margin(piece, layer, width):
    """Least distance from a side edge of `piece` to a shape on `layer`."""
    boxes = [shape.box for shape in piece.shapes if shape.layer == layer]
    if not boxes:
        return None
    return min(min(box[0] for box in boxes), min(width - box[2] for box in boxes))


# ------------------------------------------------------------------------------
#  End caps
# ------------------------------------------------------------------------------

def ring_cap(kit, name, piece, plan):
    """The left end of a row of slices, a vertical p tap and a vertical n tap in its n-well.

    The p tap joins the two outer p strips and the n tap the two n strips,
    which closes one ring round the NMOS and one round the PMOS of the row.
    plan holds g, the y of the strips (p_low, p_high, n_low, n_high), the
    n-well (well_low, well_high), the implant band edges and the metal 1
    lines that run on through the cap.
    """
    g = plan.g
    rule = g.rule
    grid = g.grid
    tap = g.tap
    slice_width = piece.anchors["size"][0]
    height = piece.anchors["size"][1]

    # the n tap keeps the slice's devices and wiring at their spacings
    gaps = [g.grow]
    for layer, space in (("diff", rule["diff.space"]), ("poly", rule["poly.space.tap"]),
                         ("li", rule["li.space"]), ("licon", rule["licon.space"])):
        margin = side_margin(piece, layer, slice_width)
        if margin is not None:
            gaps.append(space - margin)
    diffusion = side_margin(piece, "diff", slice_width)
    if diffusion is not None:
        gaps.append(2 * g.grow - diffusion)
    p_left = g.edge
    n_left = snap_up(p_left + tap + rule["nwell.space.ptap"] + rule["nwell.enclose.ntap"], grid)
    width = snap_up(n_left + tap + max(gaps), grid)
    cell = Cell(name, kit)

    # vertical taps
    p_bottom, p_top = plan.p_low, plan.p_high + tap
    n_bottom, n_top = plan.n_low, plan.n_high + tap
    cell.box("tap", p_left, p_bottom, p_left + tap, p_top, net="GND")
    cell.box("tap", n_left, n_bottom, n_left + tap, n_top, net=plan.n_net)
    for left, bottom, top, net in ((p_left, p_bottom, p_top, "GND"), (n_left, n_bottom, n_top, plan.n_net)):
        middle = left + tap / 2
        cell.box("li", middle - g.strip_li, bottom + tap / 2, middle + g.strip_li, top - tap / 2, net=net)
        side = tap_strip(kit, "p", top - bottom - 2 * tap, net, rail=False)
        for shape in side.shapes:
            if shape.layer == "licon":
                x1, y1, x2, y2 = shape.box
                cell.box("licon", left + y1, bottom + tap + x1, left + y2, bottom + tap + x2, net=net)

    # horizontal strips on to the vertical taps
    for y in (plan.p_low, plan.p_high):
        cell.box("tap", p_left, y, width, y + tap, net="GND")
        cell.box("li", p_left + tap / 2 - g.strip_li, y + tap / 2 - g.strip_li, width, y + tap / 2 + g.strip_li,
                 net="GND")
    for y in getattr(plan, "n_rows", (plan.n_low, plan.n_high)):
        cell.box("tap", n_left, y, width, y + tap, net=plan.n_net)
        cell.box("li", n_left + tap / 2 - g.strip_li, y + tap / 2 - g.strip_li, width, y + tap / 2 + g.strip_li,
                 net=plan.n_net)

    # n-well and implants, n+ round the vertical n tap
    cell.box("nwell", n_left - rule["nwell.enclose.ntap"], plan.well_low, width, plan.well_high)
    split = snap(p_left + tap + g.grow, grid)
    low, high = n_bottom - g.grow, n_top + g.grow
    right = n_left + tap + g.grow
    cell.box("psdm", 0, 0, split, height)
    bands(cell, g, plan.band_edges, x1=split, x2=width, y_low=0, y_high=low)
    bands(cell, g, plan.band_edges, x1=split, x2=width, y_low=high, y_high=height)
    bands(cell, g, plan.band_edges, x1=right, x2=width, y_low=low, y_high=high)
    cell.box("nsdm", split, low, right, high)

    # metal 1 lines out to the edge
    for y1, y2, net in plan.lines:
        cell.box("met1", 0, y1, width, y2, net=net)

    cell.box("boundary", 0, 0, width, height)
    cell.anchors["size"] = (width, height)
    return cell


def column_row(kit, name, piece, low, shared, indexed, ports, count):
    """`count` slices side by side, none mirrored as the core's columns, between `low` and its mirror image.

    shared nets run across the row, and each net in indexed takes the
    slice's index.
    """
    high = mirrored(kit, low, f"{name}_cap_right")
    rails = {net: net for net in shared}

    def nets(index):
        return {**rails, **{net: f"{net}{index}" for net in indexed}}

    return stack(kit, name, piece, count, low, high, nets=nets, direction="horizontal", ports=ports,
                 cap_nets=(rails, rails), mirror=False)


def mirrored(kit, cell, name):
    """`cell` mirrored about its vertical centre line, as the right end of a row."""
    flipped = Cell(name, kit)
    width = cell.anchors["size"][0]
    flipped.place(cell, width, 0, mirror_y=True)
    flipped.anchors = {"size": cell.anchors["size"]}
    return flipped


def check_fit(name, kit, found, room):
    if found > room + 1e-9:
        raise DescriptionError(f"{name}: needs {found:.3f} um across the column, which is {room:.3f} um "
                               f"wide on {kit.TITLE}")
