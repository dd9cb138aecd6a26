# ==============================================================================
#  wbl_driver.py   write bit-line driver slices at the column pitch
# ==============================================================================

from types import SimpleNamespace

from rhomemtile.cells.column_slice import (bands, bit_line_tracks, check_fit, column_row, contact_rows, first_row,
                                           gate_pad, geometry, jog, ring_cap, strip, strip_clearance, track, via1)
from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.floorplan import slice_pitch
from rhomemtile.primitives.mos import mos_stack
from rhomemtile.primitives.via import via_stack
from rhomemtile.sizing.wbl_driver import SIZES, row_ports

SLICE_PORTS = ("D", "WBL", "SO", "WE", "VDD", "GND")
SLICES      = 4

# Both strips run from WBL on the left to wblb or VDD on the right, so their
# gates line up: wblb, D, WE.
GATES = ("wblb", "D", "WE")
STRIPS = {
    #         nodes                          names
    "nmos": (("WBL", "GND", "m", "wblb"),    ("nout", "nd", "nwe")),
    "pmos": (("WBL", "VDD", "wblb", "VDD"),  ("pout", "pd", "pwe")),
}


# ------------------------------------------------------------------------------
#  Plan of the slice
# ------------------------------------------------------------------------------

def _strip_size(kit, kind):
    sizes = SIZES[kit.NAME]
    found = {(sizes[name][0], sizes[name][1]) for name in STRIPS[kind][1]}
    if len(found) != 1 or any(sizes[name][2] != 1 for name in STRIPS[kind][1]):
        raise DescriptionError(f"wbl_driver: the {kind} devices share one strip and need one W and L "
                               f"in one finger, not {sorted(found)}")
    return found.pop()


def _plan(kit):
    """Positions shared by the slice and its end caps, in um from the slice's lower left corner."""
    width = slice_pitch(kit, "wbl_driver")[1]
    g = geometry(kit, width)
    rule, grid, tap = g.rule, g.grid, g.tap
    plan = SimpleNamespace(g=g, width=width)

    # devices
    plan.devices = {}
    for kind, (nodes, names) in STRIPS.items():
        w, l = _strip_size(kit, kind)
        plan.devices[kind] = mos_stack(kit, kind, w, l, list(GATES), list(nodes), list(names),
                                       "GND" if kind == "nmos" else "VDD", implant=False,
                                       name=f"wbl_driver_{kind}")
    nmos, pmos = plan.devices["nmos"], plan.devices["pmos"]
    length = max(nmos.anchors["end"][0], pmos.anchors["end"][0])
    plan.x = snap(width - g.edge - length, grid)

    def gate_x(index):
        return snap(plan.x + nmos.anchors[f"gate{index}"][0], grid)

    def node_x(index):
        return snap(plan.x + nmos.anchors[f"node{index}"][0], grid)

    plan.gate_x = [gate_x(index) for index in range(len(GATES))]
    plan.node_x = [node_x(index) for index in range(len(GATES) + 1)]
    pitch = plan.gate_x[1] - plan.gate_x[0]

    # metal 2 tracks: WBL and the sense output on the bitcell's tracks, D
    # right of WBL, wblb over the NMOS wblb node
    tracks = bit_line_tracks(kit)
    plan.wbl = tracks["WBL"]
    plan.so = tracks["RBL"]
    plan.wbl_x = snap((plan.wbl[0] + plan.wbl[1]) / 2, grid)
    plan.d_x = snap_up(plan.wbl[1] + rule["met2.space"] + g.track, grid)
    plan.wblb_x = plan.node_x[3]
    check_fit("wbl_driver", kit, plan.d_x + g.track + rule["met2.space"], plan.so[0])
    check_fit("wbl_driver", kit, plan.so[1] + rule["met2.space"] + g.track, plan.wblb_x)
    if plan.x < g.edge - 1e-9:
        raise DescriptionError(f"wbl_driver: the strips need {length + 2 * g.edge:.3f} um, the column is "
                               f"{width:.3f} um wide on {kit.TITLE}")
    if pitch - g.pad_x - min(_strip_size(kit, kind)[1] for kind in STRIPS) / 2 < rule["poly.space"] - 1e-9:
        raise DescriptionError(f"wbl_driver: a gate contact is closer than poly.space to the next gate on "
                               f"{kit.TITLE}")

    # NMOS strip and its contact rows above it: wblb, D, WE
    wn = nmos.anchors["end"][1]
    plan.p_low = g.edge
    plan.n_y = snap_up(plan.p_low + tap + g.to_ptap, grid)
    reach = max(nmos.anchors[f"li{index}_top"][1] for index in range(len(GATES) + 1)) - wn
    plan.row_wblb, plan.row_d, plan.row_we = contact_rows(
        g, snap(plan.n_y + wn + first_row(g, "nmos", reach), grid),
        [(net, [x]) for net, x in zip(GATES, plan.gate_x)], +1)

    # lower n tap of the PMOS ring, over which WE crosses on metal 1
    clear = strip_clearance(g)
    plan.n_low = snap_up(max(plan.n_y + wn + rule["nwell.space.ndiff"] + rule["nwell.enclose.ntap"],
                             plan.row_we + clear), grid)

    # PMOS contact rows below its strip: WE, D, wblb
    wp = pmos.anchors["end"][1]
    below = -min(pmos.anchors[f"li{index}_bottom"][1] for index in range(len(GATES) + 1))
    plan.prow_we, plan.prow_d, plan.prow_wblb = contact_rows(
        g, snap_up(plan.n_low + tap + clear, grid),
        [(net, [x]) for net, x in reversed(list(zip(GATES, plan.gate_x)))], +1)
    plan.p_y = snap_up(plan.prow_wblb + first_row(g, "pmos", below), grid)

    # upper n tap, n-well, upper p tap
    plan.n_high = snap_up(plan.p_y + wp + g.to_ntap, grid)
    plan.well_low = snap(plan.n_low - rule["nwell.enclose.ntap"], grid)
    plan.well_high = snap_up(plan.n_high + tap + rule["nwell.enclose.ntap"], grid)
    plan.p_high = snap_up(plan.well_high + rule["nwell.space.ptap"], grid)
    plan.height = snap_up(plan.p_high + tap + g.edge, grid)
    plan.n_net = "VDD"

    # node contact heights, implant bands and metal 1 lines
    plan.n_mid = snap(plan.n_y + wn / 2, grid)
    plan.p_mid = snap(plan.p_y + wp / 2, grid)
    plan.band_edges = [0.0, snap(plan.p_low + tap + g.grow, grid), snap(plan.n_low + tap + g.grow, grid),
                       snap(plan.n_high - g.grow, grid), snap(plan.n_high + tap + g.grow, grid), plan.height]
    rail = snap_up(max(rule["mcon.size"] / 2 + rule["met1.enclose.mcon"], rule["met1.width"] / 2), grid)
    low_rail = snap(plan.p_low + tap / 2, grid)
    vdd_rail = snap(plan.n_high + tap / 2, grid)
    high_rail = snap(plan.p_high + tap / 2, grid)
    plan.lines = [(low_rail - rail, low_rail + rail, "GND"), (plan.row_we - g.jog, plan.row_we + g.jog, "WE"),
                  (vdd_rail - rail, vdd_rail + rail, "VDD"), (high_rail - rail, high_rail + rail, "GND")]
    return plan


# ------------------------------------------------------------------------------
#  Slice
# ------------------------------------------------------------------------------

def wbl_driver_slice(kit):
    """One column: WBL = WE and D, through a NAND and an inverter, between a p ring and an n ring."""
    plan = _plan(kit)
    g = plan.g
    rule, grid, tap = g.rule, g.grid, g.tap
    width, height = plan.width, plan.height
    cell = Cell("wbl_driver_slice", kit)

    # rings, n-well and implants
    strip(cell, g, "p", plan.p_low, "GND", rail=True)
    strip(cell, g, "n", plan.n_low, "VDD", rail=False)
    strip(cell, g, "n", plan.n_high, "VDD", rail=True)
    strip(cell, g, "p", plan.p_high, "GND", rail=True)
    cell.box("nwell", 0, plan.well_low, width, plan.well_high)
    bands(cell, g, plan.band_edges)

    # devices
    nmos, pmos = plan.devices["nmos"], plan.devices["pmos"]
    cell.place(nmos, plan.x, plan.n_y)
    cell.place(pmos, plan.x, plan.p_y)
    n_top = plan.n_y + nmos.anchors["end"][1]
    p_bottom = plan.p_y

    # gates out to their contact rows
    rows = {"nmos": (plan.row_wblb, plan.row_d, plan.row_we), "pmos": (plan.prow_wblb, plan.prow_d, plan.prow_we)}
    lengths = {kind: _strip_size(kit, kind)[1] for kind in STRIPS}
    for kind, edge in (("nmos", n_top), ("pmos", p_bottom)):
        half = lengths[kind] / 2
        for gx, net, y in zip(plan.gate_x, GATES, rows[kind]):
            cell.box("poly", gx - half, min(edge, y), gx + half, max(edge, y), net=net)
            gate_pad(cell, g, gx, y, net)
        if rule["npc.enclose.polylicon"] > 0:
            grow = g.licon / 2 + rule["npc.enclose.polylicon"]
            ys = rows[kind]
            cell.box("npc", min(plan.gate_x) - grow, min(ys) - grow, max(plan.gate_x) + grow, max(ys) + grow)

    # rails from the source nodes
    node_li = g.licon / 2
    x = plan.node_x[1]
    cell.box("li", x - node_li, plan.p_low + tap / 2, x + node_li, plan.n_y + nmos.anchors["li1_bottom"][1],
             net="GND")
    for index in (1, 3):
        x = plan.node_x[index]
        cell.box("li", x - node_li, plan.p_y + pmos.anchors[f"li{index}_top"][1], x + node_li,
                 plan.n_high + tap / 2, net="VDD")

    # WBL: both drains on interconnect out to the track
    x = plan.node_x[0]
    for mid in (plan.n_mid, plan.p_mid):
        cell.box("li", plan.wbl_x - g.strip_li, mid - g.strip_li, x, mid + g.strip_li, net="WBL")
        cell.place(via_stack(kit, "li", "met2", "WBL", vertical=True), plan.wbl_x, mid)
    x1, x2 = plan.wbl
    cell.box("met2", x1, plan.n_mid - g.track_end, x2, height, net="WBL")

    # wblb: the NAND's output on a metal 2 track, out to the inverter's gates
    cell.place(via_stack(kit, "li", "met2", "wblb", vertical=True), plan.wblb_x, plan.n_mid)
    cell.place(via_stack(kit, "li", "met1", "wblb", vertical=True), plan.node_x[2], plan.p_mid)
    jog(cell, g, plan.node_x[2], plan.wblb_x, plan.p_mid, "wblb")
    via1(cell, g, plan.wblb_x, plan.p_mid, "wblb")
    track(cell, g, plan.wblb_x, plan.n_mid, plan.p_mid, "wblb")
    for y in (plan.row_wblb, plan.prow_wblb):
        jog(cell, g, plan.gate_x[0], plan.wblb_x, y, "wblb")
        via1(cell, g, plan.wblb_x, y, "wblb")

    # D up from the bottom edge to both D gates
    track(cell, g, plan.d_x, g.track_end, plan.prow_d, "D")
    for y in (plan.row_d, plan.prow_d):
        jog(cell, g, plan.d_x, plan.gate_x[1], y, "D")
        via1(cell, g, plan.d_x, y, "D")

    # WE line across the slice, and up to the PMOS gate
    y1, y2, _ = plan.lines[1]
    cell.box("met1", 0, y1, width, y2, net="WE")
    jog(cell, g, plan.gate_x[2], plan.gate_x[2], plan.prow_we, "WE")
    cell.box("met1", plan.gate_x[2] - g.jog, plan.row_we, plan.gate_x[2] + g.jog, plan.prow_we, net="WE")

    # the sense output passes through
    x1, x2 = plan.so
    cell.box("met2", x1, 0, x2, height, net="SO")

    # pins
    cell.pin("D", "met2", plan.d_x - g.track, 0, plan.d_x + g.track, 2 * g.track)
    x1, x2 = plan.wbl
    cell.pin("WBL", "met2", x1, height - (x2 - x1), x2, height)
    x1, x2 = plan.so
    cell.pin("SO", "met2", x1, height - (x2 - x1), x2, height)
    for (y1, y2, net), name in zip(plan.lines[:3], ("GND", "WE", "VDD")):
        cell.box("met1", 0, y1, width, y2, net=net)
        cell.pin(name, "met1", 0, y1, width, y2)
    y1, y2, _ = plan.lines[3]
    cell.box("met1", 0, y1, width, y2, net="GND")

    cell.box("boundary", 0, 0, width, height)
    cell.ports = list(SLICE_PORTS)
    cell.anchors["size"] = (width, height)
    return cell


# ------------------------------------------------------------------------------
#  Signed-off row of four slices
# ------------------------------------------------------------------------------

def wbl_driver_cap(kit):
    return ring_cap(kit, "wbl_driver_cap", wbl_driver_slice(kit), _plan(kit))


def wbl_driver(kit, count=SLICES):
    """`count` slices side by side between the left cap and its mirror image."""
    return column_row(kit, "wbl_driver", wbl_driver_slice(kit), wbl_driver_cap(kit), ("WE", "VDD", "GND"),
                      ("D", "WBL", "SO"), row_ports(count), count)
