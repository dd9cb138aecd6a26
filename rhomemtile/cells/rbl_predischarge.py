# ==============================================================================
#  rbl_predischarge.py   read bit-line pre-discharge slices at the column pitch
# ==============================================================================

from types import SimpleNamespace

from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.cells.column_slice import column_row
from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.floorplan import slice_pitch
from rhomemtile.primitives.mos import mos_stack
from rhomemtile.primitives.tap import tap_strip
from rhomemtile.primitives.via import via_stack
from rhomemtile.sizing.read_path import sense_sizes

SLICE_PORTS = ("RBL", "WBL", "PC", "GND")
SLICES      = 4
FINGERS     = 2


# ------------------------------------------------------------------------------
#  Plan of the slice
# ------------------------------------------------------------------------------

def _plan(kit):
    """Positions shared by the slice and its end caps, in um from the slice's lower left corner."""
    rule = kit.RULES
    grid = kit.GRID
    plan = SimpleNamespace(kit=kit, rule=rule, grid=grid)
    plan.width = slice_pitch(kit, "rbl_predischarge")[1]
    w, l = sense_sizes(kit.NAME)["predischarge"]
    plan.w = snap(w / FINGERS, grid)
    plan.l = l
    if plan.w < kit.W_MIN:
        raise DescriptionError(f"rbl_predischarge: W = {w} um in {FINGERS} fingers is below the least "
                               f"finger width of {kit.W_MIN} um")

    # RBL and WBL tracks of the array bitcell
    pins = {pin.name: pin.box for pin in gc4t_bitcell(kit).pins}
    rbl, wbl = pins["RBL"], pins["WBL"]
    plan.rbl_x = snap((rbl[0] + rbl[2]) / 2, grid)
    plan.rbl_half = snap((rbl[2] - rbl[0]) / 2, grid)
    plan.wbl = (wbl[0], wbl[2])

    # two fingers with the drain between them
    plan.device = mos_stack(kit, "nmos", plan.w, l, ["PC"] * FINGERS, ["GND", "RBL", "GND"],
                            [f"npd{index}" for index in range(FINGERS)], "GND", implant=False,
                            name="rbl_predischarge_device")
    plan.x = snap(plan.rbl_x - plan.device.anchors["node1"][0], grid)
    length = plan.device.anchors["end"][0]

    # gate contact left of the diffusion
    plan.licon = rule["licon.size"] / 2
    plan.pad_x = snap(plan.x - rule["polylicon.space.diff"] - plan.licon, grid)
    plan.pad_half_x = plan.licon + rule["poly.enclose.licon.end"]
    plan.pad_half_y = plan.licon + rule["poly.enclose.licon"]
    if plan.pad_x - plan.pad_half_x < rule["poly.space"] / 2 - 1e-9 or \
            plan.x + length > plan.width - rule["diff.space"] / 2 + 1e-9:
        raise DescriptionError(f"rbl_predischarge: the device and its gate contact do not fit in a column of "
                               f"{plan.width} um on {kit.TITLE}")

    # tap to diffusion, with the tap's implant clear of the gates at the diffusion edge
    grow = rule["implant.enclose.diff"]
    to_tap = max(rule["diff.space"], grow + rule["implant.space.ndiff"], grow + rule["implant.space.gate"])
    bar_gap = rule["poly.space.diff"]
    bar_bottom = -bar_gap - rule["poly.width"]
    below = snap_up(max(to_tap, -bar_bottom + rule["poly.space.tap"]), grid)

    # The gate contact sits as low as its spacing to the tap allows and must
    # still reach the poly bar under the diffusion.
    pad_y = max(bar_bottom + plan.pad_half_y,
                -below + rule["polylicon.space.pdiff"] + plan.licon,
                -below + rule["poly.space.tap"] + plan.pad_half_y)
    if pad_y - plan.pad_half_y > -bar_gap + 1e-9:
        below = snap_up(below + pad_y - plan.pad_half_y + bar_gap, grid)
        pad_y = -bar_gap + plan.pad_half_y

    # heights
    plan.tap = rule["tap.height"]
    plan.low_tap = snap_up(rule["diff.space"] / 2, grid)
    plan.y = snap(plan.low_tap + plan.tap + below, grid)
    plan.pad_y = snap(plan.y + pad_y, grid)
    plan.bar_y = (snap(plan.y + bar_bottom, grid), snap(plan.y - bar_gap, grid))
    plan.high_tap = snap_up(plan.y + plan.w + to_tap, grid)
    plan.height = snap_up(plan.high_tap + plan.tap + rule["nwell.space.ptap"], grid)
    plan.grow = grow

    # GND line over the upper tap, PC line over the lower one
    plan.rail = snap_up(max(rule["met1.width"] / 2, rule["mcon.size"] / 2 + rule["met1.enclose.mcon"]), grid)
    plan.gnd_y = snap(plan.high_tap + plan.tap / 2, grid)
    plan.pc_y = snap(plan.low_tap + plan.tap / 2, grid)
    plan.li_half = snap_up(max(rule["li.width"], rule["licon.size"], rule["mcon.size"] + 2 * rule["li.enclose.mcon"])
                           / 2, grid)
    plan.psdm_low = min(0.0, snap(plan.low_tap - grow, grid))
    return plan


# ------------------------------------------------------------------------------
#  Slice
# ------------------------------------------------------------------------------

def _strip(cell, plan, y, rail):
    """A p-tap strip across the slice, its interconnect run edge to edge and its implant left out."""
    strip = tap_strip(plan.kit, "p", plan.width, "GND", rail=rail)
    for shape in strip.shapes:
        if shape.layer not in ("psdm", "nsdm"):
            x1, y1, x2, y2 = shape.box
            cell.box(shape.layer, x1, y + y1, x2, y + y2, net=shape.net)
    middle = y + plan.tap / 2
    cell.box("li", 0, middle - plan.li_half, plan.width, middle + plan.li_half, net="GND")


def rbl_predischarge_slice(kit):
    """One column: an NMOS of two fingers from RBL to GND under PC, between two p-tap strips."""
    plan = _plan(kit)
    rule = kit.RULES
    grid = kit.GRID
    width, height = plan.width, plan.height
    cell = Cell("rbl_predischarge_slice", kit)

    # tap strips and implants
    _strip(cell, plan, plan.low_tap, rail=False)
    _strip(cell, plan, plan.high_tap, rail=True)
    cell.box("psdm", 0, plan.psdm_low, width, plan.low_tap + plan.tap + plan.grow)
    cell.box("psdm", 0, plan.high_tap - plan.grow, width, height)
    cell.box("nsdm", 0, plan.low_tap + plan.tap + plan.grow, width, plan.high_tap - plan.grow)

    # device
    device = plan.device
    cell.place(device, plan.x, plan.y)

    # gates down to a poly bar, which runs left to the gate contact
    gates = [snap(plan.x + device.anchors[f"gate{index}"][0], grid) for index in range(FINGERS)]
    low, high = plan.bar_y
    for gx in gates:
        cell.box("poly", gx - plan.l / 2, low, gx + plan.l / 2, plan.y, net="PC")
    cell.box("poly", plan.pad_x, low, gates[-1] + plan.l / 2, high, net="PC")
    x, y = plan.pad_x, plan.pad_y
    cell.box("poly", x - plan.pad_half_x, y - plan.pad_half_y, x + plan.pad_half_x, y + plan.pad_half_y, net="PC")
    cell.box("licon", x - plan.licon, y - plan.licon, x + plan.licon, y + plan.licon, net="PC")
    grow = plan.licon + rule["npc.enclose.polylicon"]
    cell.box("npc", x - grow, y - grow, x + grow, y + grow)
    cell.place(via_stack(kit, "li", "met1", "PC", vertical=True), x, y)
    half = snap_up(max(rule["met1.width"], rule["mcon.size"] + 2 * rule["met1.enclose.mcon"]) / 2, grid)
    cell.box("met1", x - half, plan.pc_y, x + half, y, net="PC")

    # sources up to the upper tap
    for index in (0, 2):
        nx = snap(plan.x + device.anchors[f"node{index}"][0], grid)
        top = plan.y + device.anchors[f"li{index}_top"][1]
        cell.box("li", nx - plan.licon, top, nx + plan.licon, plan.gnd_y, net="GND")

    # drain up to RBL, which runs through the slice on metal 2
    cell.place(via_stack(kit, "li", "met2", "RBL", vertical=True), plan.rbl_x, snap(plan.y + plan.w / 2, grid))
    x1, x2 = plan.rbl_x - plan.rbl_half, plan.rbl_x + plan.rbl_half
    cell.box("met2", x1, 0, x2, height, net="RBL")
    cell.pin("RBL", "met2", x1, height - 2 * plan.rbl_half, x2, height)

    # WBL passes through to the write driver below
    x1, x2 = plan.wbl
    cell.box("met2", x1, 0, x2, height, net="WBL")
    cell.pin("WBL", "met2", x1, height - (x2 - x1), x2, height)

    # GND and PC lines
    cell.box("met1", 0, plan.gnd_y - plan.rail, width, height, net="GND")
    cell.pin("GND", "met1", 0, plan.gnd_y - plan.rail, width, plan.gnd_y + plan.rail)
    cell.box("met1", 0, plan.pc_y - plan.rail, width, plan.pc_y + plan.rail, net="PC")
    cell.pin("PC", "met1", 0, plan.pc_y - plan.rail, width, plan.pc_y + plan.rail)

    cell.box("boundary", 0, 0, width, height)
    cell.ports = list(SLICE_PORTS)
    cell.anchors["size"] = (width, height)
    return cell


# ------------------------------------------------------------------------------
#  End caps
# ------------------------------------------------------------------------------

def _cap_gap(plan):
    """Gap from the cap's inner edge to its tap strip, clear of the slice's shapes at either side edge."""
    rule = plan.rule
    piece = rbl_predischarge_slice(plan.kit)
    width = plan.width

    def margin(layer):
        boxes = [s.box for s in piece.shapes if s.layer == layer]
        return min(min(box[0] for box in boxes), min(width - box[2] for box in boxes))

    gates = [(gx - plan.l / 2, gx + plan.l / 2) for gx in
             (plan.x + plan.device.anchors[f"gate{index}"][0] for index in range(FINGERS))]
    gate = min(min(left for left, _ in gates), min(width - right for _, right in gates))
    poly_contacts = [s.box for s in piece.shapes if s.layer == "licon" and s.net == "PC"]
    contact = min(min(box[0] for box in poly_contacts), min(width - box[2] for box in poly_contacts))
    diffusion = margin("diff")
    gap = max(plan.grow,
              rule["diff.space"] - diffusion,
              plan.grow + rule["implant.space.ndiff"] - diffusion,
              plan.grow + rule["implant.space.gate"] - gate,
              rule["poly.space.tap"] - margin("poly"),
              rule["polylicon.space.pdiff"] - contact)
    return snap_up(gap, plan.grid)


def rbl_predischarge_cap(kit):
    """The left end: a vertical p-tap strip that closes the ring of the two horizontal strips."""
    plan = _plan(kit)
    rule = kit.RULES
    grid = kit.GRID
    tap = plan.tap
    left = snap_up(rule["diff.space"] / 2, grid)
    width = snap_up(left + tap + _cap_gap(plan), grid)
    height = plan.height
    bottom, top = plan.low_tap, plan.high_tap + tap
    cell = Cell("rbl_predischarge_cap", kit)

    # tap strips and their implant
    cell.box("tap", left, bottom, left + tap, top, net="GND")
    for y in (plan.low_tap, plan.high_tap):
        cell.box("tap", left, y, width, y + tap, net="GND")
        middle = y + tap / 2
        cell.box("li", left + tap / 2 - plan.li_half, middle - plan.li_half, width, middle + plan.li_half,
                 net="GND")
    cell.box("li", left + tap / 2 - plan.li_half, plan.pc_y, left + tap / 2 + plan.li_half, plan.gnd_y, net="GND")
    cell.box("psdm", left - plan.grow, plan.psdm_low, left + tap + plan.grow, height)
    cell.box("psdm", left - plan.grow, plan.psdm_low, width, plan.low_tap + tap + plan.grow)
    cell.box("psdm", left - plan.grow, plan.high_tap - plan.grow, width, height)

    # Contacts only between the horizontal strips, whose own rows are in the
    # slices. No metal 1 here, since the PC line crosses the strip.
    side = tap_strip(kit, "p", plan.high_tap - bottom - tap, "GND", rail=False)
    for shape in side.shapes:
        if shape.layer == "licon":
            x1, y1, x2, y2 = shape.box
            cell.box("licon", left + y1, bottom + tap + x1, left + y2, bottom + tap + x2, net="GND")

    # GND and PC lines out to the edge
    cell.box("met1", 0, plan.gnd_y - plan.rail, width, height, net="GND")
    cell.box("met1", 0, plan.pc_y - plan.rail, width, plan.pc_y + plan.rail, net="PC")

    cell.box("boundary", 0, 0, width, height)
    cell.anchors["size"] = (width, height)
    return cell


# ------------------------------------------------------------------------------
#  Signed-off row of four slices
# ------------------------------------------------------------------------------

def rbl_predischarge_ports(count=SLICES):
    return [f"{name}{index}" for name in ("RBL", "WBL") for index in range(count)] + ["PC", "GND"]


def rbl_predischarge(kit, count=SLICES):
    """`count` slices side by side between the left cap and its mirror image."""
    return column_row(kit, "rbl_predischarge", rbl_predischarge_slice(kit), rbl_predischarge_cap(kit),
                      ("PC", "GND"), ("RBL", "WBL"), rbl_predischarge_ports(count), count)
