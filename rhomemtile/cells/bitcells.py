# ==============================================================================
#  bitcells.py   4T and 2T all-PMOS gain cells
# ==============================================================================

import math

from rhomemtile.description import Cell, snap
from rhomemtile.primitives import mos_stack, tap_strip, via_stack


def _up(value, grid):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def gain_cell(kit, feedback=True, sizes=None):
    """The 4T cell with feedback, or with feedback=False the 2T reference cell.

    Rows from the bottom: GND rail, PF, SN poly channel with the RWL line, PW/PB
    beside PR, WWL poly channel with the WWL line, n-well tap under the VDD rail.
    Word lines and rails run on metal 1 across the cell, bit lines on metal 2
    through it, so rows tile by mirroring about the rails.
    """
    rule = kit.RULES
    grid = kit.GRID
    if sizes is None:
        from rhomemtile.sizing import size_cells
        sizes = size_cells(kit.NAME)
    pw, pb, pf, pr = (sizes[key] for key in ("PW", "PB", "PF", "PR"))
    name = "gc4t_bitcell" if feedback else "gc2t_bitcell"
    cell = Cell(name, kit)

    licon = rule["licon.size"]
    diff_space = rule["diff.space"]
    edge = diff_space / 2
    poly_cap = rule["poly.extend.gate"]
    pad_end = rule["poly.enclose.licon.end"]
    pad_side = rule["poly.enclose.licon"]
    polylicon_to_pdiff = rule["polylicon.space.pdiff"]
    npc_grow = rule["npc.enclose.polylicon"]

    # devices
    if feedback:
        write = mos_stack(kit, "pmos", pw["w"], pw["l"], ["WWL", "WWL"], ["WBL", "BN", "SN"],
                          ["PW", "PB"], "VDD", implant=False) if pw == pb else None
        if write is None:
            raise ValueError("the shared write stack needs PW and PB of one size")
        feed = mos_stack(kit, "pmos", pf["w"], pf["l"], ["SN"], ["BN", "GND"], ["PF"], "VDD",
                         implant=False)
    else:
        write = mos_stack(kit, "pmos", pw["w"], pw["l"], ["WWL"], ["WBL", "SN"], ["PW"], "VDD",
                          implant=False)
        feed = None
    read = mos_stack(kit, "pmos", pr["w"], pr["l"], ["SN"], ["RBL", "RWL"], ["PR"], "VDD",
                     implant=False)

    # vertical plan
    rail = licon + 2 * rule["met1.enclose.mcon"]
    # GND contact held back from the edge, clear of its mirror image
    gnd_rail = _up(edge_cut(kit) + licon + rule["met1.enclose.mcon"], grid)
    low_row = _up(gnd_rail + rule["li.space"], grid) if feedback else None
    if feedback:
        low_top = low_row + pf["w"]
        bar_bottom = low_top + rule["poly.space.diff"]
    else:
        bar_bottom = _up(edge + 0.2, grid)
    bar_top = bar_bottom + rule["poly.width"]
    upper_row = _up(bar_top + rule["poly.space"] + poly_cap, grid)
    upper_top = upper_row + max(pw["w"], pr["w"])
    wwl_licon = _up(upper_top + polylicon_to_pdiff, grid)
    tap_bottom = _up(wwl_licon + licon + rule["polylicon.space.diff"], grid)
    tap_height = rule["tap.height"]
    height = _up(tap_bottom + tap_height, grid)

    # horizontal plan
    x_write = _up(edge, grid)
    write_length = write.anchors["end"][0]
    x_read = _up(x_write + write_length + diff_space, grid)
    read_length = read.anchors["end"][0]
    width = _up(x_read + read_length + edge, grid)

    cell.place(write, x_write, upper_row)
    cell.place(read, x_read, upper_row)
    if feedback:
        # PF sits under PB with its BN contact under the BN contact of the write stack
        x_feed = _up(x_write + write.anchors["node1"][0] - feed.anchors["node0"][0], grid)
        cell.place(feed, x_feed, low_row)

    # wells, implant and tap
    # The well reaches the rail edge so that mirrored rows share one well.
    grow = rule["nwell.enclose.pdiff"]
    left, _, right, _ = cell.bbox(["diff", "tap"])
    cell.box("nwell", min(0, left - grow), 0, max(width, right + grow), height + grow)
    implant = rule["implant.enclose.diff"]
    cell.box("psdm", 0, 0 if feedback else bar_bottom - implant, width, tap_bottom - implant)
    cell.place(tap_strip(kit, "n", width - 2 * edge, "VDD"), edge, tap_bottom)
    cell.box("met1", 0, tap_bottom + tap_height / 2 - rail / 2, width, tap_bottom + tap_height / 2 + rail / 2, net="VDD")

    # WWL poly bar over the write gates, contact between them
    write_gates = [x_write + write.anchors[f"gate{i}"][0] for i in range(2 if feedback else 1)]
    wwl_x = snap(sum(write_gates) / len(write_gates), grid)
    pad_bottom = wwl_licon - pad_end
    pad_top = wwl_licon + licon + pad_end
    for gx in write_gates:
        cell.box("poly", gx - pw["l"] / 2, upper_row + pw["w"], gx + pw["l"] / 2, pad_bottom, net="WWL")
    cell.box("poly", min(write_gates) - pw["l"] / 2, pad_bottom,
             max(max(write_gates) + pw["l"] / 2, wwl_x + licon / 2 + pad_side), pad_top, net="WWL")
    cell.box("poly", min(min(write_gates) - pw["l"] / 2, wwl_x - licon / 2 - pad_side), pad_bottom,
             max(write_gates) + pw["l"] / 2, pad_top, net="WWL")
    _poly_contact(cell, kit, wwl_x, wwl_licon + licon / 2, "WWL")

    # WWL line over the contact
    line = rail / 2
    wwl_y = wwl_licon + licon / 2
    cell.box("mcon", wwl_x - licon / 2, wwl_y - licon / 2, wwl_x + licon / 2, wwl_y + licon / 2, net="WWL")
    cell.box("met1", 0, wwl_y - line, width, wwl_y + line, net="WWL")
    cell.pin("WWL", "met1", 0, wwl_y - line, width, wwl_y + line)

    # SN poly bar joining the storage gates, contact beside PF
    read_gate = x_read + read.anchors["gate0"][0]
    bar_left = read_gate - pr["l"] / 2
    if feedback:
        feed_gate = x_feed + feed.anchors["gate0"][0]
        bar_left = feed_gate - pf["l"] / 2
        cell.box("poly", feed_gate - pf["l"] / 2, low_top, feed_gate + pf["l"] / 2, bar_bottom, net="SN")
        feed_end = x_feed + feed.anchors["end"][0]
        sn_x = _up(feed_end + polylicon_to_pdiff + licon / 2, grid)
        sn_y = snap(low_row + pf["w"] / 2, grid)
    else:
        sn_x = snap((x_write + write_length + x_read) / 2 - 0.3, grid)
        sn_y = None
    cell.box("poly", read_gate - pr["l"] / 2, bar_bottom, read_gate + pr["l"] / 2, upper_row - poly_cap, net="SN")

    if feedback:
        cell.box("poly", bar_left, bar_bottom, read_gate + pr["l"] / 2, bar_top, net="SN")
        cell.box("poly", sn_x - licon / 2 - pad_side, sn_y - licon / 2 - pad_end,
                 sn_x + licon / 2 + pad_side, bar_top, net="SN")
        _poly_contact(cell, kit, sn_x, sn_y, "SN")
    else:
        sn_y = snap((bar_bottom + bar_top) / 2, grid)
        cell.box("poly", read_gate - pr["l"] / 2 - 0.4, sn_y - licon / 2 - pad_end,
                 read_gate + pr["l"] / 2, sn_y + licon / 2 + pad_end, net="SN")
        sn_x = snap(read_gate - pr["l"] / 2 - 0.4 + pad_side + licon / 2, grid)
        _poly_contact(cell, kit, sn_x, sn_y, "SN")

    # SN local interconnect from the storage diffusion to the poly contact
    sn_node = "node2" if feedback else "node1"
    sn_diff_x = x_write + write.anchors[sn_node][0]
    sn_li_bottom = upper_row + write.anchors[f"li{sn_node[-1]}_bottom"][1]
    run_bottom = bar_bottom + 0.1 if feedback else sn_y - licon / 2
    run_top = run_bottom + rule["li.width"]
    cell.box("li", sn_diff_x - licon / 2, run_bottom, sn_diff_x + licon / 2, sn_li_bottom, net="SN")
    cell.box("li", min(sn_diff_x, sn_x) - licon / 2, run_bottom, max(sn_diff_x, sn_x) + licon / 2, run_top, net="SN")
    cell.box("li", sn_x - licon / 2, min(sn_y - licon / 2, run_bottom), sn_x + licon / 2, run_top, net="SN")

    # RWL line through the poly channel
    rwl_x = x_read + read.anchors["node1"][0]
    rwl_y = snap(bar_bottom + 0.1 + rule["li.width"] / 2, grid) if feedback else snap(upper_row - 0.5, grid)
    cell.box("li", rwl_x - licon / 2, rwl_y - licon / 2, rwl_x + licon / 2,
             upper_row + read.anchors["li1_bottom"][1], net="RWL")
    cell.box("mcon", rwl_x - licon / 2, rwl_y - licon / 2, rwl_x + licon / 2, rwl_y + licon / 2, net="RWL")
    cell.box("met1", 0, rwl_y - line, width, rwl_y + line, net="RWL")
    cell.pin("RWL", "met1", 0, rwl_y - line, width, rwl_y + line)

    # bit lines on metal 2
    for stack, x0, node, net in ((write, x_write, "node0", "WBL"), (read, x_read, "node0", "RBL")):
        bx, by = x0 + stack.anchors[node][0], upper_row + stack.anchors[node][1]
        cell.place(via_stack(kit, "li", "met2", net, vertical=True), bx, by)
        half = licon / 2 + rule["met2.enclose.via1"]
        cell.box("met2", bx - half, 0, bx + half, height, net=net)
        cell.pin(net, "met2", bx - half, 0, bx + half, height)

    # BN and GND
    if feedback:
        bn_x = x_write + write.anchors["node1"][0]
        cell.box("li", bn_x - licon / 2, low_row + feed.anchors["li0_bottom"][1], bn_x + licon / 2,
                 upper_row + write.anchors["li1_top"][1], net="BN")
        gnd_x = x_feed + feed.anchors["node1"][0]
        gnd_y = gnd_rail - rule["met1.enclose.mcon"] - licon / 2
        cell.box("li", gnd_x - licon / 2, gnd_y - licon / 2, gnd_x + licon / 2,
                 low_row + feed.anchors["li1_top"][1], net="GND")
        cell.box("mcon", gnd_x - licon / 2, gnd_y - licon / 2, gnd_x + licon / 2, gnd_y + licon / 2, net="GND")
        cell.box("met1", 0, 0, width, gnd_rail, net="GND")
        cell.pin("GND", "met1", 0, 0, width, gnd_rail)

    # VDD rail over the tap
    vdd_y = tap_bottom + tap_height / 2
    cell.pin("VDD", "met1", 0, vdd_y - line, width, vdd_y + line)

    cell.box("boundary", 0, 0, width, height)
    cell.ports = ["WBL", "WWL", "RBL", "RWL", "VDD"] + (["GND"] if feedback else [])
    cell.anchors["size"] = (width, height)
    return cell


def edge_cut(kit):
    """Least distance from a rail edge to a contact cut, half the wider cut spacing."""
    rule = kit.RULES
    return max(rule["licon.space"], rule["mcon.space"]) / 2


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
