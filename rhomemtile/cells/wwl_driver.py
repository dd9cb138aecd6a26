# ==============================================================================
#  wwl_driver.py   write word-line driver to the negative rail
# ==============================================================================

from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.primitives.mos import mos_stack
from rhomemtile.primitives.via import via_stack
from rhomemtile.primitives.wells import guard_ring, isolated_pwell
from rhomemtile.sizing.wwl_driver import DEVICES, PORTS, driver_sizes

# Regions from left to right, each in its own ring
REGIONS = (
    ("substrate", ("nin",)),
    ("nwell",     ("pin", "pshift", "pout")),
    ("isolated",  ("nshift", "nout")),
)

# Horizontal signal tracks on metal 2, from the device row upwards
TRACKS = ("sel", "selb", "gn", "WWL")

# Rails that the sources of each region run down to
RAILS = {"substrate": "GND", "nwell": "VDD", "isolated": "VNEG"}

DEVICE_GAP = 1.0
REGION_GAP = 1.0
MARGIN     = 0.6


def wwl_driver(kit, sizes=None):
    """The driver of one half-row WWL, its devices in three rings on one row.

    Sources run down on metal 1 to the rail of their ring, and drains and
    gates run up on metal 1 to horizontal metal 2 tracks, one per signal.
    Each gate reaches its contact over its own source, so the gate and drain
    columns of a device keep the metal 1 spacing.
    """
    rule = kit.RULES
    grid = kit.GRID
    sizes = sizes or driver_sizes(kit.NAME)
    devices = {name: (kind, drain, gate, source, body) for name, kind, drain, gate, source, body in DEVICES}
    if set(sizes) != set(devices):
        raise DescriptionError("wwl_driver: sizes must name every device once")
    cell = Cell("wwl_driver", kit)

    licon = rule["licon.size"]
    half = licon / 2
    mcon = rule["mcon.size"] / 2
    pad_side = rule["poly.enclose.licon"]
    pad_end = rule["poly.enclose.licon.end"]
    li_end = rule["li.enclose.licon.end"]
    m1_end = rule["met1.enclose.mcon.end"]
    via = rule["via1.size"] / 2
    stub = snap_up(max(via + rule["met1.enclose.via1"], mcon + rule["met1.enclose.mcon"],
                   rule["met1.width"] / 2), grid)
    track = snap_up(max(via + rule["met2.enclose.via1"], rule["met2.width"] / 2), grid)
    track_end = snap_up(via + rule["met2.enclose.via1.end"], grid)
    via_end = snap_up(via + rule["met1.enclose.via1.end"], grid)

    # ------------------------------------------------------------------------
    #  Devices on one row, diffusion bottoms at y = 0
    # ------------------------------------------------------------------------

    widest = max(w for w, _ in sizes.values())
    # The gate contacts sit over the sources, so their interconnect keeps the
    # spacing, with 0.05 um to spare, from the source interconnect below.
    pad_y = snap_up(widest + max(rule["polylicon.space.pdiff"], rule["polylicon.space.diff"],
                                 rule["li.space"] + li_end + 0.05) + half + pad_end, grid)
    first_track = snap_up(pad_y + half + pad_end + rule["met1.space"] + 2 * stub, grid)
    pitch = snap_up(2 * max(track, track_end) + rule["met2.space"] + 2 * grid, grid)
    tracks = {net: first_track + index * pitch for index, net in enumerate(TRACKS)}
    top = snap_up(tracks[TRACKS[-1]] + max(via_end, track_end) + MARGIN, grid)
    bottom = -MARGIN

    placed = {}
    boxes = {}
    x = 0.0
    for region, names in REGIONS:
        start = x
        for name in names:
            kind, drain, gate, source, body = devices[name]
            w, l = sizes[name]
            stack = mos_stack(kit, kind, w, l, [gate], [source, drain], [name], body)
            stack_left = min(s.box[0] for s in stack.shapes)
            x0 = snap_up(x + MARGIN - stack_left if x == start else x, grid)
            placed[name] = (stack, x0)
            x = x0 + stack.anchors["end"][0] + DEVICE_GAP
        right = x - DEVICE_GAP + MARGIN + rule["implant.enclose.diff"]
        boxes[region] = (snap(start, grid), bottom, snap_up(right, grid), top)
        x = right

    # ------------------------------------------------------------------------
    #  Rings, placed apart and the devices moved with them
    # ------------------------------------------------------------------------

    extents = {}
    previous = None
    ring_cells = {}
    for region, names in REGIONS:
        x1, y1, x2, y2 = boxes[region]
        if region == "isolated":
            ring = isolated_pwell(kit, (0, y1, x2 - x1, y2), RAILS[region], "VDD", name="wwl_driver")
        elif region == "nwell":
            ring = guard_ring(kit, "n", (0, y1, x2 - x1, y2), "VDD", filled=True, name="wwl_driver")
        else:
            ring = guard_ring(kit, "p", (0, y1, x2 - x1, y2), "GND", name="wwl_driver")
        ring_left, _, ring_right, _ = ring.bbox()
        if previous is None:
            offset = -ring_left
        else:
            gap = REGION_GAP
            if region == "isolated":
                gap = max(gap, rule["nwell.space.dnwell"])
            offset = snap_up(previous + gap - ring_left, grid)
        move = offset - x1
        ring_cells[region] = (ring, offset)
        extents[region] = (offset + ring_left, offset + ring_right)
        for name in names:
            stack, x0 = placed[name]
            placed[name] = (stack, snap(x0 + move, grid))
        boxes[region] = (snap(x1 + move, grid), y1, snap(x2 + move, grid), y2)
        previous = offset + ring_right

    # rings
    for region, (ring, offset) in ring_cells.items():
        cell.place(ring, offset, 0, prefix=f"{region}_")

    # devices
    for name, (stack, x0) in placed.items():
        cell.place(stack, x0, 0)

    # ------------------------------------------------------------------------
    #  Terminals
    # ------------------------------------------------------------------------

    def via1(x, y, net):
        cell.box("via1", x - via, y - via, x + via, y + via, net=net)
        cell.box("met1", x - stub, y - via_end, x + stub, y + via_end, net=net)

    # Each contact to metal 1 gets a landing of its own, widened to the least
    # area, because on SG13G2 the cut is wider than the diffusion contact.
    land_side = max(half, mcon + rule["li.enclose.mcon"])
    land_end = max(half, mcon + rule["li.enclose.mcon.end"], rule["li.area"] / (4 * land_side))

    def mcon_at(x, y, net):
        cell.box("mcon", x - mcon, y - mcon, x + mcon, y + mcon, net=net)
        cell.box("li", x - land_side, y - land_end, x + land_side, y + land_end, net=net)

    spans = {net: [] for net in TRACKS}
    for region, names in REGIONS:
        ring, offset = ring_cells[region]
        rail_y = ring.anchors["well_rail" if region == "isolated" else "rail"][1]
        for name in names:
            stack, x0 = placed[name]
            kind, drain, gate, source, body = devices[name]
            w, l = sizes[name]
            rows = sorted({snap((shape.box[1] + shape.box[3]) / 2, grid) for shape in stack.shapes
                           if shape.layer == "licon" and shape.net == source})

            # p+ implant over the gate as well as the diffusion
            if kind == "pmos":
                grow = max(rule["implant.enclose.diff"], rule["implant.enclose.gate"])
                end = x0 + stack.anchors["end"][0]
                cell.box("psdm", x0 - grow, -grow, end + grow, w + grow)
            source_x = snap(x0 + stack.anchors["node0"][0], grid)
            drain_x = snap(x0 + stack.anchors["node1"][0], grid)
            gate_x = snap(x0 + stack.anchors["gate0"][0], grid)

            # source down to the ring rail
            mcon_at(source_x, rows[0], source)
            cell.box("met1", source_x - stub, rail_y, source_x + stub, rows[0] + mcon + m1_end, net=source)

            # drain up to its track
            mcon_at(drain_x, rows[-1], drain)
            cell.box("met1", drain_x - stub, rows[-1] - mcon - m1_end, drain_x + stub,
                     tracks[drain] + via_end, net=drain)
            via1(drain_x, tracks[drain], drain)
            spans[drain].append(drain_x)

            # gate up, over to a contact above the source, and up to its track
            cell.box("poly", gate_x - l / 2, w, gate_x + l / 2, pad_y + half + pad_end, net=gate)
            cell.box("poly", source_x - half - pad_side, pad_y - half - pad_end, gate_x + l / 2,
                     pad_y + half + pad_end, net=gate)
            cell.box("licon", source_x - half, pad_y - half, source_x + half, pad_y + half, net=gate)
            grow = half + rule["npc.enclose.polylicon"]
            cell.box("npc", source_x - grow, pad_y - grow, source_x + grow, pad_y + grow)
            mcon_at(source_x, pad_y, gate)
            cell.box("met1", source_x - stub, pad_y - mcon - m1_end, source_x + stub,
                     tracks[gate] + via_end, net=gate)
            via1(source_x, tracks[gate], gate)
            spans[gate].append(source_x)

    # ------------------------------------------------------------------------
    #  Signal tracks and pins
    # ------------------------------------------------------------------------

    for net in TRACKS:
        xs = spans[net]
        if not xs:
            raise DescriptionError(f"wwl_driver: no terminal on {net}")
        y = tracks[net]
        left = min(xs) - track_end
        right = max(xs) + track_end
        if net == "sel":
            left = min(left, extents["substrate"][0])
        if net == "WWL":
            right = max(right, extents["isolated"][1])
        cell.box("met2", left, y - track, right, y + track, net=net)
        if net in ("sel", "WWL"):
            cell.pin(net, "met2", left, y - track, right, y + track)

    # ------------------------------------------------------------------------
    #  VDD across the two n rings, and the rail pins
    # ------------------------------------------------------------------------

    nwell_ring, nwell_offset = ring_cells["nwell"]
    iso_ring, iso_offset = ring_cells["isolated"]
    strap_y = snap(boxes["nwell"][1] / 2, grid)
    strap = via_stack(kit, "met1", "met2", "VDD", vertical=True)
    from_x = nwell_offset + nwell_ring.anchors["rail_top"][0]
    to_x = iso_offset + iso_ring.anchors["ring_rail"][0]
    cell.place(strap, from_x, strap_y)
    cell.place(strap, to_x, strap_y)
    cell.box("met2", from_x - track, strap_y - track, to_x + track, strap_y + track, net="VDD")

    for region, net in (("substrate", "GND"), ("nwell", "VDD"), ("isolated", "VNEG")):
        ring, offset = ring_cells[region]
        pins = [pin for pin in ring.pins if pin.name == net]
        if not pins:
            raise DescriptionError(f"wwl_driver: the {region} ring has no {net} rail")
        x1, y1, x2, y2 = pins[0].box
        cell.pin(net, pins[0].layer, x1 + offset, y1, x2 + offset, y2)

    left, low, right, high = cell.bbox()
    cell.box("boundary", left, low, right, high)
    cell.ports = list(PORTS)
    cell.anchors["size"] = (right - left, high - low)
    return cell
