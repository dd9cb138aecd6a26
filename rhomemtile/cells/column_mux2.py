# ==============================================================================
#  column_mux2.py   column mux and read latch slices at twice the column pitch
# ==============================================================================

from types import SimpleNamespace

from rhomemtile.cells.column_slice import (bands, bit_line_tracks, column_row, contact_rows, first_row, gate_pad,
                                           geometry, jog, ring_cap, stack_reach, strip, strip_clearance, track, via1)
from rhomemtile.cells.wbl_driver import _plan as wbl_plan
from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.floorplan import pitches, slice_pitch
from rhomemtile.primitives.mos import mos_stack
from rhomemtile.primitives.via import via_stack
from rhomemtile.sizing.column_mux2 import SIZES, row_ports

SLICE_PORTS = ("SOE", "SOO", "D", "Q", "CS", "RE", "VDD", "GND")
SLICES      = 4

# The complements of CS and RE run across the row like CS and RE, and the
# inverters of every slice drive them in parallel.
SHARED = ("CS", "CSB", "RE", "REB", "VDD", "GND")

# ------------------------------------------------------------------------------
#  Strips
# ------------------------------------------------------------------------------

# Four strips, bottom to top: NB, PB, PA, NA. Each piece is the same in its
# NMOS and PMOS strip but for the gates of the transmission gates and the
# rail. Pieces are (name, nodes, gates of the NMOS, gates of the PMOS,
# device names).
BLOCKS = {
    "B": (
        ("latch",  ("y", "z", "f", "RAIL", "zb"), ("RE", "REB", "zb", "z"), ("REB", "RE", "zb", "z"),
         (("nl", "nf2", "nf1", "nq"), ("pl", "pf2", "pf1", "pq"))),
        ("out",    ("RAIL", "Q"), ("zb",), ("zb",), (("nout",), ("pout",))),
    ),
    "A": (
        ("select", ("csb", "RAIL", "reb"), ("CS", "RE"), ("CS", "RE"), (("ncs", "nre"), ("pcs", "pre"))),
        ("mux",    ("SOE", "y", "SOO"), ("CSB", "CS"), ("CS", "CSB"), (("ne", "no"), ("pe", "po"))),
    ),
}

NET = {"csb": "CSB", "reb": "REB"}


def _strip_size(kit, kind):
    sizes = SIZES[kit.NAME]
    names = [name for block in BLOCKS.values() for piece in block for name in piece[4][kind == "pmos"]]
    found = {(sizes[name][0], sizes[name][1]) for name in names}
    if len(found) != 1 or any(sizes[name][2] != 1 for name in names):
        raise DescriptionError(f"column_mux2: the {kind} devices share strips and need one W and L in one "
                               f"finger, not {sorted(found)}")
    return found.pop()


def _piece(kit, kind, piece):
    name, nodes, n_gates, p_gates, names = piece
    pmos = kind == "pmos"
    rail = "VDD" if pmos else "GND"
    nets = [rail if node == "RAIL" else NET.get(node, node) for node in nodes]
    nets = ["f1" if pmos and net == "f" else "f2" if net == "f" else net for net in nets]
    w, l = _strip_size(kit, kind)
    return mos_stack(kit, kind, w, l, list(p_gates if pmos else n_gates), nets, list(names[pmos]), rail,
                     implant=False, name=f"column_mux2_{name}_{kind}")


# ------------------------------------------------------------------------------
#  Contact rows
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
#  Plan of the slice
# ------------------------------------------------------------------------------

def _plan(kit):
    width = slice_pitch(kit, "column_mux2")[1]
    column = pitches(kit)["column"]
    g = geometry(kit, width)
    rule, grid, tap = g.rule, g.grid, g.tap
    plan = SimpleNamespace(g=g, width=width)

    # tracks from the write driver above: sense outputs and write data
    tracks = bit_line_tracks(kit)
    rbl = snap((tracks["RBL"][0] + tracks["RBL"][1]) / 2, grid)
    plan.so_half = snap((tracks["RBL"][1] - tracks["RBL"][0]) / 2, grid)
    plan.soe_x, plan.soo_x = rbl, snap(rbl + column, grid)
    plan.d_x = wbl_plan(kit).d_x
    plan.d_odd_x = snap(plan.d_x + column, grid)

    # pieces and their x: in A the inverters sit at the left edge and the
    # mux right of them, in B the latch sits under the mux's y node and the
    # output inverter at the left edge
    plan.pieces = {}
    for block, pieces in BLOCKS.items():
        for piece in pieces:
            for kind in ("nmos", "pmos"):
                plan.pieces[(block, piece[0], kind)] = _piece(kit, kind, piece)

    def anchor(block, name, key):
        return plan.pieces[(block, name, "nmos")].anchors[key][0]

    space = rule["diff.space"]
    plan.x = {}
    plan.x["select"] = g.edge
    select_end = g.edge + anchor("A", "select", "end")
    soe_node = anchor("A", "mux", "node0")
    plan.x["mux"] = snap_up(max(select_end + space, plan.soe_x - soe_node), grid)
    y_x = plan.x["mux"] + anchor("A", "mux", "node1")
    plan.x["latch"] = snap(y_x - anchor("B", "latch", "node0"), grid)
    plan.x["out"] = g.edge
    if plan.x["out"] + anchor("B", "out", "end") + space > plan.x["latch"] + 1e-9 or \
            plan.x["latch"] + anchor("B", "latch", "end") > width - g.edge + 1e-9 or \
            plan.x["mux"] + anchor("A", "mux", "end") > width - g.edge + 1e-9:
        raise DescriptionError(f"column_mux2: the strips do not fit in {width:.3f} um on {kit.TITLE}")

    def node(block, name, index):
        return snap(plan.x[name] + anchor(block, name, f"node{index}"), grid)

    def gate(block, name, index):
        return snap(plan.x[name] + anchor(block, name, f"gate{index}"), grid)

    plan.node, plan.gate = node, gate

    # metal 2 verticals
    v = {}
    v["csb"] = node("A", "select", 0)
    v["reb"] = node("A", "select", 2)
    v["y"] = node("A", "mux", 1)
    v["z"] = node("B", "latch", 1)
    v["zb"] = node("B", "latch", 4)
    v["Q"] = node("B", "out", 1)
    v["RE"] = node("B", "latch", 2)
    v["CS"] = snap(v["RE"] + (gate("B", "latch", 1) - gate("B", "latch", 0)), grid)
    plan.v = v

    # contact rows of each strip, nearest the diffusion first
    latch, out, select, mux = (lambda index: gate("B", "latch", index)), gate("B", "out", 0), \
        (lambda index: gate("A", "select", index)), (lambda index: gate("A", "mux", index))
    plan.rows = {
        "NB": [("RE", [latch(0)]), ("z", [latch(3)]), ("REB", [latch(1)]), ("zb", [out, latch(2)])],
        "PB": [("REB", [latch(0)]), ("z", [latch(3)]), ("RE", [latch(1)]), ("zb", [out, latch(2)])],
        "PA": [("CS", [select(0), mux(0)]), ("RE", [select(1)]), ("CSB", [mux(1)])],
        "NA": [("CS", [select(0), mux(1)]), ("RE", [select(1)]), ("CSB", [mux(0)])],
    }
    plan.jog_to = {"z": v["z"], "zb": v["zb"]}
    plan.lines_of = ("RE", "REB", "CS", "CSB")

    # heights, bottom to top
    wn, l_n = _strip_size(kit, "nmos")
    wp, l_p = _strip_size(kit, "pmos")
    pitch = gate("B", "latch", 1) - gate("B", "latch", 0)

    def offset(kind, top):
        """First contact row from the strip's edge, clear of its node contacts and via stacks."""
        pieces = [p for key, p in plan.pieces.items() if key[2] == kind]
        w = wn if kind == "nmos" else wp
        if top:
            li = max(p.anchors[k][1] for p in pieces for k in p.anchors if k.endswith("_top")) - w
        else:
            li = -min(p.anchors[k][1] for p in pieces for k in p.anchors if k.endswith("_bottom"))
        stack_li, stack_met1 = stack_reach(kit, w)
        return first_row(g, kind, max(li, stack_li), stack_met1)

    clear = strip_clearance(g)
    y = {}
    y["p_low"] = g.edge
    y["NB"] = snap_up(y["p_low"] + tap + g.to_ptap, grid)
    rows_nb = contact_rows(g, snap(y["NB"] + wn + offset("nmos", True), grid),
                    plan.rows["NB"], +1)
    y["n_low"] = snap_up(max(y["NB"] + wn + rule["nwell.space.ndiff"] + rule["nwell.enclose.ntap"],
                             rows_nb[-1] + clear), grid)
    rows_pb_from_strip = contact_rows(g, 0.0, plan.rows["PB"], -1)
    lowest = y["n_low"] + tap + clear
    y["PB"] = snap_up(lowest - rows_pb_from_strip[-1] + offset("pmos", False), grid)
    rows_pb = [snap(y["PB"] - offset("pmos", False) + r, grid) for r in rows_pb_from_strip]
    y["n_mid"] = snap_up(y["PB"] + wp + g.to_ntap, grid)
    y["PA"] = snap_up(y["n_mid"] + tap + g.to_ntap, grid)
    rows_pa = contact_rows(g, snap(y["PA"] + wp + offset("pmos", True), grid),
                    plan.rows["PA"], +1)
    y["n_high"] = snap_up(rows_pa[-1] + clear, grid)
    rows_na_from_strip = contact_rows(g, 0.0, plan.rows["NA"], -1)
    lowest = y["n_high"] + tap + clear
    y["NA"] = snap_up(max(lowest - rows_na_from_strip[-1] + offset("nmos", False),
                          y["n_high"] + tap + rule["nwell.enclose.ntap"] + rule["nwell.space.ndiff"]), grid)
    rows_na = [snap(y["NA"] - offset("nmos", False) + r, grid) for r in rows_na_from_strip]
    y["well_low"] = snap(y["n_low"] - rule["nwell.enclose.ntap"], grid)
    y["well_high"] = snap_up(y["n_high"] + tap + rule["nwell.enclose.ntap"], grid)
    y["p_high"] = snap_up(max(y["NA"] + wn + g.to_ptap, y["well_high"] + rule["nwell.space.ptap"]), grid)
    y["height"] = snap_up(y["p_high"] + tap + g.edge, grid)
    plan.y = y
    plan.row_y = {"NB": rows_nb, "PB": rows_pb, "PA": rows_pa, "NA": rows_na}
    plan.mid = {"NB": snap(y["NB"] + wn / 2, grid), "PB": snap(y["PB"] + wp / 2, grid),
                "PA": snap(y["PA"] + wp / 2, grid), "NA": snap(y["NA"] + wn / 2, grid)}
    plan.w = {"NB": wn, "NA": wn, "PB": wp, "PA": wp}
    plan.l = {"NB": l_n, "NA": l_n, "PB": l_p, "PA": l_p}
    plan.height = y["height"]

    # ring cap inputs
    plan.p_low, plan.p_high = y["p_low"], y["p_high"]
    plan.n_low, plan.n_high = y["n_low"], y["n_high"]
    plan.n_rows = (y["n_low"], y["n_mid"], y["n_high"])
    plan.n_net = "VDD"
    plan.well_low, plan.well_high = y["well_low"], y["well_high"]
    plan.band_edges = [0.0, snap(y["p_low"] + tap + g.grow, grid), snap(y["n_low"] + tap + g.grow, grid),
                       snap(y["n_mid"] - g.grow, grid), snap(y["n_mid"] + tap + g.grow, grid),
                       snap(y["n_high"] - g.grow, grid), snap(y["p_high"] - g.grow, grid), plan.height]
    rail = snap_up(max(rule["mcon.size"] / 2 + rule["met1.enclose.mcon"], rule["met1.width"] / 2), grid)
    plan.rail = rail
    lines = [(snap(y["p_low"] + tap / 2, grid), rail, "GND"), (snap(y["n_mid"] + tap / 2, grid), rail, "VDD"),
             (snap(y["p_high"] + tap / 2, grid), rail, "GND")]
    for side in ("NB", "PB", "PA", "NA"):
        for (net, _), row in zip(plan.rows[side], plan.row_y[side]):
            if net in plan.lines_of:
                lines.append((row, g.jog, net))
    plan.lines = [(centre - half, centre + half, net) for centre, half, net in lines]

    # vertical spans of the metal 2
    def rows_of(net):
        return [row for side in plan.rows for (name, _), row in zip(plan.rows[side], plan.row_y[side])
                if name == net]

    mid = plan.mid
    plan.spans = {
        "csb": (mid["PA"], mid["NA"]),
        "reb": (min(rows_of("REB")), mid["NA"]),
        "y":   (mid["NB"], mid["NA"]),
        "z":   (mid["NB"], mid["PB"]),
        "zb":  (mid["NB"], mid["PB"]),
        "Q":   (g.track_end, mid["PB"]),
        "RE":  (min(rows_of("RE")), max(rows_of("RE"))),
        "CS":  (min(rows_of("CS")), max(rows_of("CS"))),
    }
    _check_verticals(kit, g, plan)
    return plan


def _check_verticals(kit, g, plan):
    """Metal 2 verticals and tracks at least the metal 2 space apart where they run side by side."""
    rule = g.rule
    spans = [(plan.v[net] - g.track, plan.v[net] + g.track, low - g.track_end, high + g.track_end, net)
             for net, (low, high) in plan.spans.items()]
    top = plan.height
    spans += [(plan.soe_x - plan.so_half, plan.soe_x + plan.so_half, plan.mid["PA"] - g.track_end, top, "SOE"),
              (plan.soo_x - plan.so_half, plan.soo_x + plan.so_half, plan.mid["PA"] - g.track_end, top, "SOO")]
    for index, (left, right, low, high, net) in enumerate(spans):
        for other_left, other_right, other_low, other_high, other in spans[index + 1:]:
            if other_low >= high or low >= other_high:
                continue
            gap = max(other_left - right, left - other_right)
            if gap < rule["met2.space"] - 1e-9:
                raise DescriptionError(f"column_mux2: the metal 2 of {net} and {other} are {gap:.3f} um "
                                       f"apart on {kit.TITLE}")


# ------------------------------------------------------------------------------
#  Slice
# ------------------------------------------------------------------------------

STRIPS = {
    #        block  kind    contact rows above the strip
    "NB": ("B", "nmos", True),
    "PB": ("B", "pmos", False),
    "PA": ("A", "pmos", True),
    "NA": ("A", "nmos", False),
}


def column_mux2_slice(kit):
    """One column pair: the sense output of CS's column, latched while RE is low, on Q."""
    plan = _plan(kit)
    g = plan.g
    rule, grid, tap = g.rule, g.grid, g.tap
    width, height = plan.width, plan.height
    y = plan.y
    cell = Cell("column_mux2_slice", kit)

    # rings, n-well and implants
    strip(cell, g, "p", y["p_low"], "GND", rail=True)
    strip(cell, g, "n", y["n_low"], "VDD", rail=False)
    strip(cell, g, "n", y["n_mid"], "VDD", rail=True)
    strip(cell, g, "n", y["n_high"], "VDD", rail=False)
    strip(cell, g, "p", y["p_high"], "GND", rail=True)
    cell.box("nwell", 0, y["well_low"], width, y["well_high"])
    bands(cell, g, plan.band_edges)

    # strips, rails and node contacts
    rails = {"NB": y["p_low"], "PB": y["n_mid"], "PA": y["n_mid"], "NA": y["p_high"]}
    stacked = {"B": ("y", "z", "zb", "Q"), "A": ("CSB", "REB", "y")}
    node_li = g.licon / 2
    for side, (block, kind, above) in STRIPS.items():
        for piece in BLOCKS[block]:
            device = plan.pieces[(block, piece[0], kind)]
            x0 = plan.x[piece[0]]
            cell.place(device, x0, y[side])
            nets = [dev for dev in _node_nets(device)]
            for index, net in enumerate(nets):
                nx = snap(x0 + device.anchors[f"node{index}"][0], grid)
                if net in ("GND", "VDD"):
                    rail = rails[side] + tap / 2
                    edge = y[side] + device.anchors[f"li{index}_{'top' if rail > y[side] else 'bottom'}"][1]
                    cell.box("li", nx - node_li, min(rail, edge), nx + node_li, max(rail, edge), net=net)
                elif net in stacked[block]:
                    cell.place(via_stack(kit, "li", "met2", net, vertical=True), nx, plan.mid[side])
                elif net in ("f1", "f2"):
                    _landing(cell, g, device, index, nx, y[side], net)

        # sense outputs: the mux's ends reach their tracks on interconnect
        if block == "A":
            mid = plan.mid[side]
            soe = plan.node("A", "mux", 0)
            soo = plan.node("A", "mux", 2)
            cell.box("li", min(plan.soe_x, soe) - g.strip_li, mid - g.strip_li, max(plan.soe_x, soe) + g.strip_li,
                     mid + g.strip_li, net="SOE")
            cell.place(via_stack(kit, "li", "met2", "SOE", vertical=True), plan.soe_x, mid)
            cell.box("li", soo, mid - g.strip_li, plan.soo_x, mid + g.strip_li, net="SOO")
            cell.place(via_stack(kit, "li", "met2", "SOO", vertical=True), plan.soo_x, mid)

        # gates out to their contact rows
        edge = y[side] + plan.w[side] if above else y[side]
        half = plan.l[side] / 2
        pads = []
        for (net, xs), row in zip(plan.rows[side], plan.row_y[side]):
            for x in xs:
                cell.box("poly", x - half, min(edge, row), x + half, max(edge, row), net=net)
                gate_pad(cell, g, x, row, net)
                pads.append((x, row))
            if net in plan.lines_of:
                cell.box("met1", 0, row - g.jog, width, row + g.jog, net=net)
            else:
                target = plan.jog_to[net]
                jog(cell, g, min(xs + [target]), max(xs + [target]), row, net)
                via1(cell, g, target, row, net)
        if rule["npc.enclose.polylicon"] > 0:
            grow = g.licon / 2 + rule["npc.enclose.polylicon"]
            cell.box("npc", min(p[0] for p in pads) - grow, min(p[1] for p in pads) - grow,
                     max(p[0] for p in pads) + grow, max(p[1] for p in pads) + grow)

    # metal 2 verticals and their vias onto the lines
    for net, (low, high) in plan.spans.items():
        track(cell, g, plan.v[net], low, high, NET.get(net, net))
    taps = {"REB": "reb", "CSB": "csb", "RE": "RE", "CS": "CS"}
    for side in STRIPS:
        for (net, _), row in zip(plan.rows[side], plan.row_y[side]):
            if net in taps:
                via1(cell, g, plan.v[taps[net]], row, net)

    # sense outputs from the top edge
    for net, x in (("SOE", plan.soe_x), ("SOO", plan.soo_x)):
        cell.box("met2", x - plan.so_half, plan.mid["PA"] - g.track_end, x + plan.so_half, height, net=net)
        cell.pin(net, "met2", x - plan.so_half, height - 2 * plan.so_half, x + plan.so_half, height)

    # write data: both columns' tracks join on metal 3 and leave at the bottom
    stub = snap(y["p_high"] + tap / 2, grid)
    via = via_stack(kit, "met2", "met3", "D", vertical=True)
    for x in (plan.d_x, plan.d_odd_x):
        cell.box("met2", x - g.track, stub, x + g.track, height, net="D")
        cell.place(via, x, stub)
    half3 = snap_up(max(rule["met3.width"], rule["via2.size"] + 2 * rule["met3.enclose.via2"]) / 2, grid)
    cell.box("met3", plan.d_x - half3, stub - half3, plan.d_odd_x + half3, stub + half3, net="D")
    cell.box("met3", plan.d_x - half3, 0, plan.d_x + half3, stub, net="D")
    cell.pin("D", "met3", plan.d_x - half3, 0, plan.d_x + half3, 2 * half3)

    # output
    cell.pin("Q", "met2", plan.v["Q"] - g.track, 0, plan.v["Q"] + g.track, 2 * g.track)

    # lines across the slice
    named = set()
    for y1, y2, net in plan.lines:
        cell.box("met1", 0, y1, width, y2, net=net)
        if net in SLICE_PORTS and net not in named:
            cell.pin(net, "met1", 0, y1, width, y2)
            named.add(net)

    cell.box("boundary", 0, 0, width, height)
    cell.ports = list(SLICE_PORTS)
    cell.anchors["size"] = (width, height)
    return cell


def _landing(cell, g, device, index, x, y0, net):
    """Widen the interconnect of a node that connects to nothing to its least area."""
    bottom = y0 + device.anchors[f"li{index}_bottom"][1]
    top = y0 + device.anchors[f"li{index}_top"][1]
    half = snap_up(max(g.licon, g.rule["li.area"] / (top - bottom)) / 2, g.grid)
    cell.box("li", x - half, bottom, x + half, top, net=net)


def _node_nets(device):
    """Diffusion net of each node of a strip, from its devices in order."""
    nets = [device.devices[0].source]
    for dev in device.devices:
        nets.append(dev.drain)
    return nets


# ------------------------------------------------------------------------------
#  Signed-off row of four slices
# ------------------------------------------------------------------------------

def column_mux2_cap(kit):
    return ring_cap(kit, "column_mux2_cap", column_mux2_slice(kit), _plan(kit))


def column_mux2(kit, count=SLICES):
    """`count` slices side by side between the left cap and its mirror image."""
    return column_row(kit, "column_mux2", column_mux2_slice(kit), column_mux2_cap(kit), SHARED,
                      ("SOE", "SOO", "D", "Q"), row_ports(count), count)
