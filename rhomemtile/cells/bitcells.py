# ==============================================================================
#  bitcells.py   4T and 2T all-PMOS gain cells
# ==============================================================================

from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.primitives import mos_stack, tap_strip, via_stack


def edge_cut(kit):
    """Least distance from a mirror edge to a contact cut, half the wider cut spacing."""
    rule = kit.RULES
    return max(rule["licon.space"], rule["mcon.space"]) / 2


VARIANTS = {
    # (dummy, track): name of the 4T variant
    (None, "even"):     "gc4t_bitcell",
    (None, "odd"):      "gc4t_bitcell_odd",
    ("row", "even"):    "gc4t_dummy_row",
    ("column", "even"): "gc4t_dummy_column",
    ("column", "odd"):  "gc4t_dummy_column_odd",
    ("corner", "even"): "gc4t_dummy_corner",
}


def gain_cell(kit, feedback=True, sizes=None, track="even", dummy=None):
    """The 4T cell with feedback, or with feedback=False the 2T reference cell.

    The cell connects to the `track` WWL track of its row and lets the
    other pass. A dummy variant ties its word lines ("row"), its bit lines
    ("column") or both ("corner") to the rails.

    Rows from the bottom edge: a rail (GND in the 4T cell, RWL in the 2T cell),
    PF with the SN poly contact beside it, a poly channel for the SN gates and
    the RWL line, PW and PB beside PR, the WWL contact, and the n-well tap
    under the VDD rail on the top edge.
    """
    rule = kit.RULES
    grid = kit.GRID
    if sizes is None:
        from rhomemtile.sizing import size_cells
        sizes = size_cells(kit.NAME)
    pw, pb, pf, pr = (sizes[key] for key in ("PW", "PB", "PF", "PR"))
    if feedback and pw != pb:
        raise DescriptionError("PW and PB share one diffusion stack, so they need one size")
    if feedback and (dummy, track) in VARIANTS:
        name = VARIANTS[dummy, track]
    elif not feedback and (dummy, track) == (None, "even"):
        name = "gc2t_bitcell"
    else:
        raise DescriptionError(f"no {'4T' if feedback else '2T'} cell variant with dummy={dummy!r}, track={track!r}")
    cell = Cell(name, kit)

    licon = rule["licon.size"]
    half = licon / 2
    li_space = rule["li.space"]
    li_end = rule["li.enclose.licon.end"]
    m1_space = rule["met1.space"]
    edge = rule["diff.space"] / 2
    poly_edge = rule["poly.space"] / 2
    poly_cap = rule["poly.extend.gate"]
    pad_end = rule["poly.enclose.licon.end"]
    pad_side = rule["poly.enclose.licon"]
    to_pdiff = rule["polylicon.space.pdiff"]
    mcon = rule["mcon.size"] / 2
    line = max(mcon + rule["met1.enclose.mcon"], rule["met1.width"] / 2)

    # interconnect round a metal 1 contact, half across and half along its line
    via_side = max(half, mcon + rule["li.enclose.mcon"])
    via_end = max(half, mcon + rule["li.enclose.mcon.end"])

    # ------------------------------------------------------------------------
    #  Devices
    # ------------------------------------------------------------------------

    if feedback:
        write = mos_stack(kit, "pmos", pw["w"], pw["l"], ["WWL", "WWL"], ["WBL", "BN", "SN"],
                          ["PW", "PB"], "VDD", implant=False)
        feed = mos_stack(kit, "pmos", pf["w"], pf["l"], ["SN"], ["BN", "GND"], ["PF"], "VDD",
                         implant=False)
    else:
        write = mos_stack(kit, "pmos", pw["w"], pw["l"], ["WWL"], ["WBL", "SN"], ["PW"], "VDD",
                          implant=False)
    read = mos_stack(kit, "pmos", pr["w"], pr["l"], ["SN"], ["RBL", "RWL"], ["PR"], "VDD",
                     implant=False)
    sn_node = 2 if feedback else 1

    # bit line contacts, their pads kept within the height of the diffusion
    wbl_via = via_stack(kit, "li", "met2", "WBL", vertical=True, reach=pw["w"])
    rbl_via = via_stack(kit, "li", "met2", "RBL", vertical=True, reach=pr["w"])
    bit_line = max(max(half, rule["via1.size"] / 2) + rule["met2.enclose.via1"], rule["met2.width"] / 2)

    # WWL contact from local interconnect up to the metal 2 jog to its track
    jog = max(rule["via1.size"] / 2 + rule["met2.enclose.via1"], rule["via2.size"] / 2 + rule["met2.enclose.via2"],
              rule["met2.width"] / 2)
    jog_end = max(rule["via1.size"] / 2 + rule["met2.enclose.via1.end"],
                  rule["via2.size"] / 2 + rule["met2.enclose.via2.end"])

    contact = via_stack(kit, "li", "met2", "WWL", vertical=True, reach=2 * (half + li_end))
    reach = {layer: contact.bbox([layer]) for layer in ("li", "met1", "met2")}
    landing = max(jog, -reach["met2"][0], reach["met2"][2])

    def extent(stack, via, layer):
        """Box round a layer of a stack and its bit line contact, in the stack's own frame."""
        x0, y0 = stack.anchors["node0"]
        boxes = [s.box for s in stack.shapes if s.layer == layer]
        boxes += [(b[0] + x0, b[1] + y0, b[2] + x0, b[3] + y0) for b in (s.box for s in via.shapes if s.layer == layer)]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    # diffusion, which a narrow stack widens round its contacts
    diff_low = min(write.bbox(["diff"])[1], read.bbox(["diff"])[1])
    diff_high = max(write.bbox(["diff"])[3], read.bbox(["diff"])[3])

    upper_li = [extent(write, wbl_via, "li"), extent(read, rbl_via, "li")]
    upper_m1 = [extent(write, wbl_via, "met1"), extent(read, rbl_via, "met1")]
    li_low = min(b[1] for b in upper_li)
    m1_low = min(b[1] for b in upper_m1)

    # ------------------------------------------------------------------------
    #  Vertical plan
    # ------------------------------------------------------------------------

    # bottom rail, its contact held back from the edge so it clears its mirror image
    rail_y = snap_up(max(edge_cut(kit) + mcon, li_space / 2 + via_end), grid)
    rail_top = snap_up(rail_y + line, grid)

    # lowest cut and poly clear of their mirror images, npc included
    npc_edge = rule["npc.space"] / 2 + rule["npc.enclose.polylicon"]
    lowest_licon = snap_up(max(edge_cut(kit), poly_edge + pad_end, npc_edge, li_space / 2 + li_end), grid)

    if feedback:
        _, feed_low, _, feed_high = feed.bbox(["diff"])
        low_row = snap_up(max(rule["nwell.enclose.pdiff"] - feed_low, poly_edge + poly_cap,
                          rule["implant.enclose.gate"]), grid)
        low_top = low_row + pf["w"]
        sn_y = snap(max(low_row + pf["w"] / 2, lowest_licon + half), grid)
        bar_bottom = snap_up(low_row + feed_high + rule["poly.space.diff"], grid)
        bar_top = bar_bottom + rule["poly.width"]

        # The channel carries the SN interconnect and the RWL contact and
        # rail; it keeps its spacings to both rows.
        channel_li = max(half, via_end)
        feed_li_top = max(s.box[3] for s in feed.shapes if s.layer == "li")
        lowest = snap_up(max(low_row + feed_li_top + li_space + channel_li, rail_top + m1_space + line), grid)
        above = snap_up(max(li_space + channel_li - li_low, line + m1_space - m1_low), grid)
        upper_row = snap_up(max(bar_top + rule["poly.space"] + poly_cap,
                            bar_top + rule["poly.space.diff"] - diff_low,
                            lowest + above), grid)
        channel = min(max(snap((low_top + upper_row) / 2, grid), lowest), snap(upper_row - above, grid))
    else:
        # row over the SN contact and the RWL contact and rail
        sn_y = snap_up(lowest_licon + half, grid)
        upper_row = snap_up(max(sn_y + half + to_pdiff - diff_low,
                            sn_y + half + li_end + li_space - li_low,
                            rail_y + via_end + li_space - li_low,
                            rail_top + m1_space - m1_low,
                            rule["implant.enclose.gate"]), grid)
        channel = sn_y
    upper_top = upper_row + max(pw["w"], pr["w"])
    diff_top = upper_row + diff_high

    # ------------------------------------------------------------------------
    #  Horizontal plan
    # ------------------------------------------------------------------------

    def at(stack, x0, y0, key):
        x, y = stack.anchors[key]
        return x0 + x, y0 + y

    # write stack off the left edge by half of each spacing
    wbl_li = extent(write, wbl_via, "li")
    wbl_m1 = extent(write, wbl_via, "met1")
    wbl_m2 = min(extent(write, wbl_via, "met2")[0], write.anchors["node0"][0] - bit_line)
    x_write = snap_up(max(edge, li_space / 2 - wbl_li[0], m1_space / 2 - wbl_m1[0],
                      rule["met2.space"] / 2 - wbl_m2), grid)
    x_read = snap_up(x_write + write.anchors["end"][0] + rule["diff.space"], grid)

    # WWL contact over the write gates, or right of WBL where a single gate
    # sits too close to it, with the read stack moved right past its metal 2
    gates = [write.anchors[f"gate{i}"][0] for i in range(2 if feedback else 1)]
    wbl_clear = write.anchors["node0"][0] + bit_line + rule["met2.space"] + landing
    wwl_offset = max(snap(sum(gates) / len(gates), grid), snap_up(wbl_clear, grid))
    x_read = max(x_read, snap_up(x_write + wwl_offset + landing + rule["met2.space"] + bit_line
                                 - read.anchors["node0"][0], grid))

    # read stack off the right edge, where the RWL contact is
    read_end = read.anchors["end"][0]
    read_margin = max(edge, read.anchors["node1"][0] + via_side + li_space / 2 - read_end)
    if feedback:
        # PF under PB, its BN contact under the BN contact of the write stack
        bn_x = at(write, x_write, upper_row, "node1")[0]
        x_feed = snap_up(bn_x - feed.anchors["node0"][0], grid)
        gnd_x = x_feed + feed.anchors["node1"][0]
        sn_x = snap_up(max(x_feed + feed.anchors["end"][0] + to_pdiff + half,
                       gnd_x + via_side + li_space + half), grid)

        # A long PF carries the SN contact under the RWL contact, so the read
        # stack moves right until the RWL interconnect clears the SN one.
        x_read = max(x_read, snap_up(sn_x + half + li_space + via_side - read.anchors["node1"][0], grid))

    # width from the wider row
    right = x_read + read_end + read_margin
    if feedback:
        npc_end = rule["npc.enclose.polylicon"] + rule["npc.space"] / 2
        right = max(right, sn_x + half + max(pad_side + poly_edge, npc_end, li_space / 2))

    # The tap strip rounds each of its centred cuts to the grid, so an odd
    # width brings two cuts too close; keep the width on twice the grid. The
    # read stack stays on the right edge, where the well encloses the tap.
    width = snap_up(right, 2 * grid)
    x_read = snap(width - read_end - read_margin, grid)

    cell.place(write, x_write, upper_row)
    cell.place(read, x_read, upper_row)
    read_gate = at(read, x_read, upper_row, "gate0")[0]
    rwl_x = at(read, x_read, upper_row, "node1")[0]
    sn_diff_x = at(write, x_write, upper_row, f"node{sn_node}")[0]
    if feedback:
        cell.place(feed, x_feed, low_row)
        feed_left, _, feed_right, _ = feed.bbox(["poly"])
        feed_left, feed_right = x_feed + feed_left, x_feed + feed_right
        gnd_x = at(feed, x_feed, low_row, "node1")[0]
    else:
        # SN contact left of the RWL contact by one local interconnect space
        sn_x = snap(rwl_x - via_side - li_space - half, grid)

    # ------------------------------------------------------------------------
    #  SN gates and contact
    # ------------------------------------------------------------------------

    gate_bottom = upper_row - poly_cap
    if feedback:
        cell.box("poly", feed_left, low_top, feed_right, bar_top, net="SN")
        cell.box("poly", feed_left, bar_bottom, read_gate + pr["l"] / 2, bar_top, net="SN")
        cell.box("poly", read_gate - pr["l"] / 2, bar_bottom, read_gate + pr["l"] / 2, gate_bottom, net="SN")
        cell.box("poly", sn_x - half - pad_side, sn_y - half - pad_end, sn_x + half + pad_side, bar_top, net="SN")
    else:
        cell.box("poly", read_gate - pr["l"] / 2, sn_y, read_gate + pr["l"] / 2, gate_bottom, net="SN")
        cell.box("poly", sn_x - half - pad_side, sn_y - half - pad_end,
                 max(sn_x + half + pad_side, read_gate + pr["l"] / 2), sn_y + half + pad_end, net="SN")
    _poly_contact(cell, kit, sn_x, sn_y, "SN")

    # storage diffusion down to the channel, across and down to the contact
    sn_li_bottom = at(write, x_write, upper_row, f"li{sn_node}_bottom")[1]
    cell.box("li", sn_diff_x - half, channel - half, sn_diff_x + half, sn_li_bottom, net="SN")
    cell.box("li", min(sn_diff_x, sn_x) - half, channel - half, max(sn_diff_x, sn_x) + half, channel + half, net="SN")
    cell.box("li", sn_x - half, sn_y - half, sn_x + half, channel + half, net="SN")

    # ------------------------------------------------------------------------
    #  RWL
    # ------------------------------------------------------------------------

    rwl_y = channel if feedback else rail_y
    rwl_li_top = at(read, x_read, upper_row, "li1_bottom")[1]
    cell.box("li", rwl_x - half, rwl_y - half, rwl_x + half, rwl_li_top, net="RWL")
    _mcon(cell, kit, rwl_x, rwl_y, "RWL")
    low, high = (rwl_y - line, rwl_y + line) if feedback else (0, rail_top)
    cell.box("met1", 0, low, width, high, net="RWL")
    cell.pin("RWL", "met1", 0, low, width, high)

    # ------------------------------------------------------------------------
    #  Bit lines on metal 2
    # ------------------------------------------------------------------------

    bit_x = {}
    for stack, x0, via, net in ((write, x_write, wbl_via, "WBL"), (read, x_read, rbl_via, "RBL")):
        bit_x[net], y = at(stack, x0, upper_row, "node0")
        cell.place(via, bit_x[net], y)

    # ------------------------------------------------------------------------
    #  BN and GND
    # ------------------------------------------------------------------------

    if feedback:
        cell.box("li", bn_x - half, at(feed, x_feed, low_row, "li0_bottom")[1],
                 bn_x + half, at(write, x_write, upper_row, "li1_top")[1], net="BN")
        cell.box("li", gnd_x - half, rail_y - half, gnd_x + half,
                 at(feed, x_feed, low_row, "li1_top")[1], net="GND")
        _mcon(cell, kit, gnd_x, rail_y, "GND")
        cell.box("met1", 0, 0, width, rail_top, net="GND")
        cell.pin("GND", "met1", 0, 0, width, rail_top)

    # ------------------------------------------------------------------------
    #  WWL contact and the two write word-line tracks
    # ------------------------------------------------------------------------

    # The contact stands over the write gates, as low as the shapes below
    # allow. Metal 3 carries both half-row tracks, so the row needs no metal 1
    # track for either.
    write_gates = [x_write + gate for gate in gates]
    wwl_x = x_write + wwl_offset
    pad_left = min(min(write_gates) - pw["l"] / 2, wwl_x - half - pad_side)
    pad_right = max(max(write_gates) + pw["l"] / 2, wwl_x + half + pad_side)
    wwl_y = snap_up(max(_clear_above(cell, "diff", wwl_x - half, wwl_x + half, to_pdiff) + half,
                        _clear_above(cell, "diff", pad_left, pad_right, rule["poly.space.diff"]) + half + pad_end,
                        _clear_above(cell, "poly", pad_left, pad_right, rule["poly.space"], skip="WWL") + half + pad_end,
                        _clear_above(cell, "licon", wwl_x - half, wwl_x + half, rule["licon.space"]) + half,
                        _clear_above(cell, "mcon", wwl_x - mcon, wwl_x + mcon, rule["mcon.space"]) + mcon,
                        *(_clear_above(cell, layer, wwl_x + box[0], wwl_x + box[2], rule[f"{layer}.space"]) - box[1]
                          for layer, box in reach.items())), grid)

    for gx in write_gates:
        cell.box("poly", gx - pw["l"] / 2, upper_row + pw["w"], gx + pw["l"] / 2, wwl_y, net="WWL")
    cell.box("poly", pad_left, wwl_y - half - pad_end, pad_right, wwl_y + half + pad_end, net="WWL")
    _poly_contact(cell, kit, wwl_x, wwl_y, "WWL")
    cell.place(contact, wwl_x, wwl_y)

    # odd track over the contact, even track one metal 3 pitch below it
    via2 = rule["via2.size"] / 2
    track_half = snap_up(max(rule["met3.width"], 2 * (via2 + rule["met3.enclose.via2"])) / 2, grid)
    tracks = {"odd": wwl_y, "even": snap(wwl_y - 2 * track_half - rule["met3.space"], grid)}
    if tracks["even"] - track_half < rule["met3.space"] / 2:
        raise DescriptionError(f"{cell.name}: no room for the even WWL track under the contact")
    for x in bit_x.values():
        if abs(x - wwl_x) < bit_line + rule["met2.space"] + landing - 1e-9:
            raise DescriptionError(f"{cell.name}: the WWL contact on metal 2 is too close to a bit line")

    # ------------------------------------------------------------------------
    #  Height
    # ------------------------------------------------------------------------

    # The n-well tap and the VDD rail straddle the top edge, so that the
    # mirrored row above shares them. Every dummy variant ties to that rail
    # through a via 1 on the edge, so its landing sets the rail's clearance.
    tap_height = rule["tap.height"]
    tie = max(line, rule["via1.size"] / 2 + rule["met1.enclose.via1"])
    tie_end = rule["via1.size"] / 2 + rule["met2.enclose.via1.end"]
    contact_top = wwl_y + max(reach["met2"][3], jog_end)
    tap_bottom = max(_clear_above(cell, "diff", 0, width, rule["diff.space"]),
                     _clear_above(cell, "poly", 0, width, rule["poly.space.tap"]),
                     wwl_y + half + rule["polylicon.space.diff"],
                     upper_top + rule["implant.enclose.gate"] + rule["implant.space.tap"],
                     diff_top + rule["implant.enclose.diff"] + rule["implant.space.tap"])
    tap_li = max(rule["licon.size"], rule["mcon.size"] + 2 * rule["li.enclose.mcon"]) / 2
    height = snap_up(max(tap_bottom + tap_height / 2,
                         _clear_above(cell, "li", 0, width, li_space) + tap_li,
                         _clear_above(cell, "licon", 0, width, rule["licon.space"]) + half,
                         _clear_above(cell, "mcon", 0, width, rule["mcon.space"]) + mcon,
                         _clear_above(cell, "met1", 0, width, m1_space) + tie,
                         _clear_above(cell, "via1", 0, width, rule["via1.space"]) + rule["via1.size"] / 2,
                         wwl_y + half + rule["npc.enclose.polylicon"] + rule["npc.space"] / 2,
                         contact_top + rule["met2.space"] + tie_end,
                         tracks["odd"] + track_half + rule["met3.space"] / 2), grid)
    tap_bottom = height - tap_height / 2

    # ------------------------------------------------------------------------
    #  Well, implant and tap
    # ------------------------------------------------------------------------

    # Well and implant overhang the side edges where the diffusion needs it.
    # The tap's n implant runs to both side edges, so that abutted columns
    # leave no gap in it.
    grow = rule["nwell.enclose.pdiff"]
    implant = rule["implant.enclose.diff"]
    ntap = rule["nwell.enclose.ntap"]
    left, _, right, _ = cell.bbox(["diff"])
    cell.box("nwell", min(0, left - grow, edge - ntap), 0, max(width, right + grow, width - edge + ntap),
             height + tap_height / 2 + ntap)
    cell.box("psdm", min(0, left - implant), 0, max(width, right + implant),
             tap_bottom - rule["implant.space.tap"])
    cell.box("nsdm", 0, tap_bottom - implant, width, height + tap_height / 2 + implant)
    cell.place(tap_strip(kit, "n", width - 2 * edge, "VDD", height=tap_height), edge, tap_bottom)
    cell.box("met1", 0, height - line, width, height + line, net="VDD")
    cell.pin("VDD", "met1", 0, height - line, width, height)

    # ------------------------------------------------------------------------
    #  Tracks and bit lines
    # ------------------------------------------------------------------------

    for name, y in tracks.items():
        net = "WWL" if name == track else "WWLP"
        cell.box("met3", 0, y - track_half, width, y + track_half, net=net)
        cell.pin(net, "met3", 0, y - track_half, width, y + track_half)
    _via2(cell, kit, wwl_x, tracks[track], "WWL")
    cell.box("met2", wwl_x - jog, min(tracks[track], wwl_y) - jog_end,
             wwl_x + jog, max(tracks[track], wwl_y) + jog_end, net="WWL")
    for net, x in bit_x.items():
        cell.box("met2", x - bit_line, 0, x + bit_line, height, net=net)
        cell.pin(net, "met2", x - bit_line, 0, x + bit_line, height)

    cell.box("boundary", 0, 0, width, height)
    cell.ports = ["WBL", "WWL", "RBL", "RWL", "VDD"] + (["GND"] if feedback else []) + ["WWLP"]
    cell.anchors["size"] = (width, height)
    cell.anchors["wwl_even"] = (0, tracks["even"])
    cell.anchors["wwl_odd"] = (0, tracks["odd"])
    cell.anchors["rwl"] = (0, rwl_y)

    # ------------------------------------------------------------------------
    #  Dummy ties
    # ------------------------------------------------------------------------

    ties = {}
    if dummy in ("row", "corner"):
        # both tracks and the WWL gates on VDD, RWL on GND
        _via2(cell, kit, wwl_x, tracks["even"], "WWL")
        _via2(cell, kit, wwl_x, tracks["odd"], "WWL")
        cell.box("met2", wwl_x - jog, tracks["even"] - jog_end, wwl_x + jog, height + tie_end, net="WWL")
        _rail_via(cell, kit, wwl_x, height, tie, "WWL")
        if dummy == "corner":
            cell.box("met1", bit_x["WBL"], height - tie, wwl_x, height + tie, net="WWL")
        cell.box("met1", rwl_x - line, 0, rwl_x + line, rwl_y, net="RWL")
        ties.update(WWL="VDD", WWLP="VDD", RWL="GND")
    if dummy in ("column", "corner"):
        # write bit line on VDD, read bit line on GND
        # The VDD landing straddles the top edge, where the mirrored row
        # repeats it. The GND via clears its mirror image across the bottom edge.
        gnd_y = snap_up(rule["via1.space"] / 2 + rule["via1.size"] / 2, grid)
        gnd_across = rule["via1.size"] / 2 + rule["met1.enclose.via1"]
        if gnd_y + gnd_across > rail_top + 1e-9:
            raise DescriptionError(f"{cell.name}: the GND rail is too narrow for the RBL tie")
        for net, y, across in (("WBL", height, tie), ("RBL", gnd_y, gnd_across)):
            _rail_via(cell, kit, bit_x[net], y, across, net)
            cell.box("met2", bit_x[net] - bit_line, y - tie_end, bit_x[net] + bit_line, y + tie_end, net=net)
        ties.update(WBL="VDD", RBL="GND")
    _rename(cell, ties)
    return cell


def _clear_above(cell, layer, x1, x2, space, skip=None):
    """Lowest bottom edge for a box over x1..x2 that clears every `layer` shape by `space`.

    Corners count as close unless the boxes are `space` apart in x.
    """
    low = 0.0
    for shape in cell.shapes:
        if shape.layer != layer or (skip is not None and shape.net == skip):
            continue
        sx1, _, sx2, sy2 = shape.box
        if sx1 < x2 + space - 1e-9 and sx2 > x1 - space + 1e-9:
            low = max(low, sy2 + space)
    return low


def _via2(cell, kit, x, y, net):
    half = kit.RULES["via2.size"] / 2
    cell.box("via2", x - half, y - half, x + half, y + half, net=net)


def _rail_via(cell, kit, x, y, across, net):
    """Via 1 from a metal 2 line down to a metal 1 rail, on a landing `across` half high."""
    rule = kit.RULES
    half = rule["via1.size"] / 2
    cell.box("via1", x - half, y - half, x + half, y + half, net=net)
    along = half + rule["met1.enclose.via1.end"]
    cell.box("met1", x - along, y - across, x + along, y + across, net=net)


def _rename(cell, ties):
    """Tie nets of a dummy variant to the rails, in its devices, shapes, pins and ports."""
    if not ties:
        return
    for dev in cell.devices:
        dev.drain, dev.gate, dev.source, dev.body = (ties.get(net, net) for net in
                                                     (dev.drain, dev.gate, dev.source, dev.body))
    for shape in cell.shapes:
        shape.net = ties.get(shape.net, shape.net)
    cell.pins = [pin for pin in cell.pins if pin.name not in ties]
    cell.ports = [port for port in cell.ports if port not in ties]


def _mcon(cell, kit, x, y, net):
    """Metal 1 contact on a vertical run of local interconnect, with its landing."""
    rule = kit.RULES
    half = rule["mcon.size"] / 2
    side = max(rule["licon.size"] / 2, half + rule["li.enclose.mcon"])
    end = max(rule["licon.size"] / 2, half + rule["li.enclose.mcon.end"])
    cell.box("mcon", x - half, y - half, x + half, y + half, net=net)
    cell.box("li", x - side, y - end, x + side, y + end, net=net)


def _poly_contact(cell, kit, x, y, net):
    rule = kit.RULES
    half = rule["licon.size"] / 2
    cell.box("licon", x - half, y - half, x + half, y + half, net=net)
    grow = half + rule["npc.enclose.polylicon"]
    cell.box("npc", x - grow, y - grow, x + grow, y + grow)
    end = rule["li.enclose.licon.end"]
    cell.box("li", x - half, y - half - end, x + half, y + half + end, net=net)


def gc4t_bitcell(kit, sizes=None):
    return gain_cell(kit, feedback=True, sizes=sizes)


def gc4t_bitcell_odd(kit, sizes=None):
    return gain_cell(kit, feedback=True, sizes=sizes, track="odd")


def gc4t_dummy_row(kit, sizes=None):
    return gain_cell(kit, feedback=True, sizes=sizes, dummy="row")


def gc4t_dummy_column(kit, sizes=None):
    return gain_cell(kit, feedback=True, sizes=sizes, dummy="column")


def gc4t_dummy_column_odd(kit, sizes=None):
    return gain_cell(kit, feedback=True, sizes=sizes, track="odd", dummy="column")


def gc4t_dummy_corner(kit, sizes=None):
    return gain_cell(kit, feedback=True, sizes=sizes, dummy="corner")


def gc2t_bitcell(kit, sizes=None):
    return gain_cell(kit, feedback=False, sizes=sizes)
