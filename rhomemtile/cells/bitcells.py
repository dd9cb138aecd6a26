# ==============================================================================
#  bitcells.py   4T and 2T all-PMOS gain cells
# ==============================================================================

import math

from rhomemtile.description import Cell, DescriptionError, snap
from rhomemtile.primitives import mos_stack, tap_strip, via_stack


def _up(value, grid):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def edge_cut(kit):
    """Least distance from a mirror edge to a contact cut, half the wider cut spacing."""
    rule = kit.RULES
    return max(rule["licon.space"], rule["mcon.space"]) / 2


def gain_cell(kit, feedback=True, sizes=None):
    """The 4T cell with feedback, or with feedback=False the 2T reference cell.

    Rows from the bottom edge: a rail (GND in the 4T cell, RWL in the 2T cell),
    PF with the SN poly contact beside it, a poly channel for the SN gates and
    the RWL line, PW and PB beside PR, a poly channel for the WWL gates under
    the WWL line, and the n-well tap under the VDD rail on the top edge.
    """
    rule = kit.RULES
    grid = kit.GRID
    if sizes is None:
        from rhomemtile.sizing import size_cells
        sizes = size_cells(kit.NAME)
    pw, pb, pf, pr = (sizes[key] for key in ("PW", "PB", "PF", "PR"))
    if feedback and pw != pb:
        raise DescriptionError("PW and PB share one diffusion stack, so they need one size")
    cell = Cell("gc4t_bitcell" if feedback else "gc2t_bitcell", kit)

    licon = rule["licon.size"]
    half = licon / 2
    li_space = rule["li.space"]
    edge = rule["diff.space"] / 2
    poly_edge = rule["poly.space"] / 2
    poly_cap = rule["poly.extend.gate"]
    pad_end = rule["poly.enclose.licon.end"]
    pad_side = rule["poly.enclose.licon"]
    to_pdiff = rule["polylicon.space.pdiff"]
    mcon = rule["mcon.size"] / 2
    line = mcon + rule["met1.enclose.mcon"]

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

    # ------------------------------------------------------------------------
    #  Vertical plan
    # ------------------------------------------------------------------------

    # bottom rail, its contact held back from the edge so it clears its mirror image
    rail_y = _up(edge_cut(kit) + mcon, grid)
    rail_top = _up(rail_y + line, grid)

    # lowest cut and poly clear of their mirror images, npc included
    npc_edge = rule["npc.space"] / 2 + rule["npc.enclose.polylicon"]
    lowest_licon = _up(max(edge_cut(kit), poly_edge + pad_end, npc_edge), grid)

    if feedback:
        low_row = _up(max(rule["nwell.enclose.pdiff"], poly_edge + poly_cap), grid)
        low_top = low_row + pf["w"]
        sn_y = snap(max(low_row + pf["w"] / 2, lowest_licon + half), grid)
        bar_bottom = _up(low_top + rule["poly.space.diff"], grid)
        bar_top = bar_bottom + rule["poly.width"]
        upper_row = _up(bar_top + rule["poly.space"] + poly_cap, grid)
        channel = snap((low_top + upper_row) / 2, grid)
    else:
        sn_y = _up(lowest_licon + half, grid)
        upper_row = _up(sn_y + half + to_pdiff, grid)
        channel = sn_y
    upper_top = upper_row + max(pw["w"], pr["w"])
    wwl_y = _up(upper_top + to_pdiff + half, grid)
    tap_bottom = _up(wwl_y + half + rule["polylicon.space.diff"], grid)
    tap_height = rule["tap.height"]
    height = _up(tap_bottom + tap_height, grid)
    vdd_y = tap_bottom + tap_height / 2

    # ------------------------------------------------------------------------
    #  Horizontal plan
    # ------------------------------------------------------------------------

    def at(stack, x0, y0, key):
        x, y = stack.anchors[key]
        return x0 + x, y0 + y

    x_write = _up(edge, grid)
    x_read = _up(x_write + write.anchors["end"][0] + rule["diff.space"], grid)
    if feedback:
        # PF under PB, its BN contact under the BN contact of the write stack
        bn_x = at(write, x_write, upper_row, "node1")[0]
        x_feed = _up(bn_x - feed.anchors["node0"][0], grid)
        sn_x = _up(x_feed + feed.anchors["end"][0] + to_pdiff + half, grid)

        # A long PF carries the SN contact under the RWL contact, so the read
        # stack moves right until the RWL interconnect clears the SN one.
        x_read = max(x_read, _up(sn_x + licon + li_space - read.anchors["node1"][0], grid))

    # width from the wider row
    right = x_read + read.anchors["end"][0] + edge
    if feedback:
        npc_end = rule["npc.enclose.polylicon"] + rule["npc.space"] / 2
        right = max(right, sn_x + half + max(pad_side + poly_edge, npc_end))

    # The tap strip rounds each of its centred cuts to the grid, so an odd
    # width brings two cuts too close; keep the width on twice the grid. The
    # read stack stays on the right edge, where the well encloses the tap.
    width = _up(right, 2 * grid)
    x_read = snap(width - read.anchors["end"][0] - edge, grid)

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
        sn_x = snap(rwl_x - licon - li_space, grid)

    # ------------------------------------------------------------------------
    #  Well, implant and tap
    # ------------------------------------------------------------------------

    # The well starts on the bottom edge so that mirrored rows share one well.
    grow = rule["nwell.enclose.pdiff"]
    left, _, right, _ = cell.bbox(["diff"])
    cell.box("nwell", min(0, left - grow), 0, max(width, right + grow), height + grow)
    cell.box("psdm", 0, 0, width, tap_bottom - rule["implant.enclose.diff"])
    cell.place(tap_strip(kit, "n", width - 2 * edge, "VDD"), edge, tap_bottom)
    cell.box("met1", 0, vdd_y - line, width, vdd_y + line, net="VDD")
    cell.pin("VDD", "met1", 0, vdd_y - line, width, vdd_y + line)

    # ------------------------------------------------------------------------
    #  WWL
    # ------------------------------------------------------------------------

    write_gates = [at(write, x_write, upper_row, f"gate{i}")[0] for i in range(2 if feedback else 1)]
    wwl_x = snap(sum(write_gates) / len(write_gates), grid)
    pad_left = min(min(write_gates) - pw["l"] / 2, wwl_x - half - pad_side)
    pad_right = max(max(write_gates) + pw["l"] / 2, wwl_x + half + pad_side)
    for gx in write_gates:
        cell.box("poly", gx - pw["l"] / 2, upper_row + pw["w"], gx + pw["l"] / 2, wwl_y, net="WWL")
    cell.box("poly", pad_left, wwl_y - half - pad_end, pad_right, wwl_y + half + pad_end, net="WWL")
    _poly_contact(cell, kit, wwl_x, wwl_y, "WWL")
    _mcon(cell, wwl_x, wwl_y, mcon, "WWL")
    cell.box("met1", 0, wwl_y - line, width, wwl_y + line, net="WWL")
    cell.pin("WWL", "met1", 0, wwl_y - line, width, wwl_y + line)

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
    _mcon(cell, rwl_x, rwl_y, mcon, "RWL")
    low, high = (rwl_y - line, rwl_y + line) if feedback else (0, rail_top)
    cell.box("met1", 0, low, width, high, net="RWL")
    cell.pin("RWL", "met1", 0, low, width, high)

    # ------------------------------------------------------------------------
    #  Bit lines on metal 2
    # ------------------------------------------------------------------------

    for stack, x0, net in ((write, x_write, "WBL"), (read, x_read, "RBL")):
        x, y = at(stack, x0, upper_row, "node0")
        cell.place(via_stack(kit, "li", "met2", net, vertical=True), x, y)
        side = half + rule["met2.enclose.via1"]
        cell.box("met2", x - side, 0, x + side, height, net=net)
        cell.pin(net, "met2", x - side, 0, x + side, height)

    # ------------------------------------------------------------------------
    #  BN and GND
    # ------------------------------------------------------------------------

    if feedback:
        cell.box("li", bn_x - half, at(feed, x_feed, low_row, "li0_bottom")[1],
                 bn_x + half, at(write, x_write, upper_row, "li1_top")[1], net="BN")
        cell.box("li", gnd_x - half, rail_y - half, gnd_x + half,
                 at(feed, x_feed, low_row, "li1_top")[1], net="GND")
        _mcon(cell, gnd_x, rail_y, mcon, "GND")
        cell.box("met1", 0, 0, width, rail_top, net="GND")
        cell.pin("GND", "met1", 0, 0, width, rail_top)

    cell.box("boundary", 0, 0, width, height)
    cell.ports = ["WBL", "WWL", "RBL", "RWL", "VDD"] + (["GND"] if feedback else [])
    cell.anchors["size"] = (width, height)
    return cell


def _mcon(cell, x, y, half, net):
    cell.box("mcon", x - half, y - half, x + half, y + half, net=net)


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


def gc2t_bitcell(kit, sizes=None):
    return gain_cell(kit, feedback=False, sizes=sizes)
