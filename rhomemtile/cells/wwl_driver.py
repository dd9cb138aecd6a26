# ==============================================================================
#  wwl_driver.py   write word-line driver slices at the row pitch
# ==============================================================================

from dataclasses import dataclass, field

from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.primitives.array import stack
from rhomemtile.primitives.mos import mos_stack
from rhomemtile.primitives.tap import tap_strip
from rhomemtile.sizing.wwl_driver import driver_fingers, driver_sizes

SLICE_PORTS = ("SELE", "SELO", "WWLE", "WWLO", "VDD", "VNEG", "GND")

# regions between tap strips and their implant
IMPLANTS = (("sub_left", "sub_right", "nsdm"), ("nl_left", "nr_left", "psdm"),
            ("iso_left", "iso_right", "nsdm"), ("nr_right", "nr_far", "psdm"))
SLICES = 4


# ------------------------------------------------------------------------------
#  Devices of one slice
# ------------------------------------------------------------------------------

@dataclass
class _Device:
    """One mos_stack and how its nodes and gates connect.

    nodes maps a node index to ("rail",), ("track", net) or ("climb", net).
    pads are (node index, gate indices, net, how), where how is ("track",)
    or ("vneg", side) for a VNEG line left or right of the device.
    """
    name:   str
    kind:   str
    w:      float
    l:      object
    gates:  list
    nets:   list
    names:  list
    body:   str
    nodes:  dict
    pads:   list
    contacted: list = None
    x:      float = 0.0
    stack:  object = None
    pad_y:  float = 0.0
    vneg_pads: dict = field(default_factory=dict)


def _devices(kit, half):
    """The devices of the even (half "E") or odd ("O") driver, by region."""
    sizes = driver_sizes(kit.NAME)
    fingers = driver_fingers(kit.NAME)
    sel, selb, gn, wwl = f"SEL{half}", f"selb{half}", f"gn{half}", f"WWL{half}"
    m = f"m{half}"

    def per_finger(name):
        w, _ = sizes[name]
        return snap(w / fingers[name], kit.GRID)

    if per_finger("pshift") != per_finger("pcasc") or fingers["pshift"] != fingers["pcasc"] \
            or fingers["pshift"] % 2:
        raise DescriptionError("wwl_driver: pshift and pcasc share diffusion strips of two fingers each, "
                               "all of one width")
    if fingers["pout"] % 2 or any(fingers[name] != 1 for name in ("pin", "nin", "nshift")) \
            or fingers["nout"] not in (1, 2):
        raise DescriptionError("wwl_driver: pout is drawn with an even number of fingers, nout with one or two "
                               "and the small devices with one")
    lc, ls = sizes["pcasc"][1], sizes["pshift"][1]
    low = half == "E"

    def output(name, kind, rail, body):
        """Fingers with the rail on every even node and WWL on every odd one, contacted at the left end for
        the even driver and at the right end for the odd one."""
        count = fingers[name]
        nets = [rail if index % 2 == 0 else wwl for index in range(count + 1)]
        if count == 1 and not low:
            nets.reverse()
        nodes = {index: ("rail",) if net == rail else ("climb", wwl) for index, net in enumerate(nets)}
        pad = 0 if low else count
        if nets[pad] != rail:
            pad = count - pad
        return _Device(f"{name}{half}", kind, per_finger(name), sizes[name][1], [gn] * count, nets,
                       [f"{name}{half}{index}" for index in range(count)] if count > 1 else [f"{name}{half}"],
                       body, nodes, [(pad, list(range(count)), gn, ("track",))])

    nin = _Device(f"nin{half}", "nmos", sizes["nin"][0], sizes["nin"][1], [sel], ["GND", selb], [f"nin{half}"],
                  "GND", {0: ("rail",), 1: ("track", selb)}, [(0, [0], sel, ("track",))])
    pin = _Device(f"pin{half}", "pmos", sizes["pin"][0], sizes["pin"][1], [sel], ["VDD", selb], [f"pin{half}"],
                  "VDD", {0: ("rail",), 1: ("track", selb)}, [(0, [0], sel, ("track",))])
    pstacks = []
    for strip in range(fingers["pshift"] // 2):
        one, two = 2 * strip, 2 * strip + 1
        pstacks.append(_Device(
            f"pstack{half}{strip}", "pmos", per_finger("pshift"), [lc, ls, ls, lc], ["VNEG", selb, selb, "VNEG"],
            [gn, f"{m}{one}", "VDD", f"{m}{two}", gn],
            [f"pcasc{half}{one}", f"pshift{half}{one}", f"pshift{half}{two}", f"pcasc{half}{two}"], "VDD",
            {0: ("track", gn), 2: ("rail",), 4: ("track", gn)},
            [(0, [0], "VNEG", ("vneg", "left")), (2, [1, 2], selb, ("track",)), (4, [3], "VNEG", ("vneg", "right"))],
            contacted=[True, False, True, False, True]))
    pout = output("pout", "pmos", "VDD", "VDD")
    nout = output("nout", "nmos", "VNEG", "VNEG")
    if low:
        nshift = _Device(f"nshift{half}", "nmos", sizes["nshift"][0], sizes["nshift"][1], [selb], ["VNEG", gn],
                         [f"nshift{half}"], "VNEG", {0: ("rail",), 1: ("track", gn)}, [(0, [0], selb, ("track",))])
        iso = [nshift, nout]
        right = pstacks + [pout]
    else:
        nshift = _Device(f"nshift{half}", "nmos", sizes["nshift"][0], sizes["nshift"][1], [selb], [gn, "VNEG"],
                         [f"nshift{half}"], "VNEG", {1: ("rail",), 0: ("track", gn)}, [(1, [0], selb, ("track",))])
        iso = [nout, nshift]
        right = [pout] + pstacks
    return {"substrate": [nin], "inputs": [pin], "outputs": right, "iso": iso}


# ------------------------------------------------------------------------------
#  Plan of the slice
# ------------------------------------------------------------------------------

class _Plan:
    """Positions shared by the slice and its end caps."""

    def __init__(self, kit):
        self.kit = kit
        rule = self.rule = kit.RULES
        grid = self.grid = kit.GRID
        cell = gc4t_bitcell(kit)
        self.height = cell.anchors["size"][1]
        self.wwl = {"E": cell.anchors["wwl_even"][1], "O": cell.anchors["wwl_odd"][1]}
        self.met3_half = snap_up(max(rule["met3.width"], rule["via2.size"] + 2 * rule["met3.enclose.via2"]) / 2,
                                 grid)

        # contact and via pads
        self.licon = rule["licon.size"] / 2
        self.mcon = rule["mcon.size"] / 2
        self.via1 = rule["via1.size"] / 2
        self.via2 = rule["via2.size"] / 2
        self.land_side = max(self.licon, self.mcon + rule["li.enclose.mcon"])
        self.land_end = max(self.licon, self.mcon + rule["li.enclose.mcon.end"],
                            snap_up(rule["li.area"] / (4 * self.land_side), grid))
        self.pad_half = self.licon + rule["poly.enclose.licon"]
        self.pad_end = self.licon + rule["poly.enclose.licon.end"]
        self.m1_mcon_side = self.mcon + rule["met1.enclose.mcon"]
        self.m1_mcon_end = self.mcon + rule["met1.enclose.mcon.end"]
        self.m1_via_side = self.via1 + rule["met1.enclose.via1"]
        self.m1_via_end = self.via1 + rule["met1.enclose.via1.end"]
        self.m2_via_side = self.via1 + rule["met2.enclose.via1"]
        self.m2_via_end = self.via1 + rule["met2.enclose.via1.end"]
        self.m2_via2_side = self.via2 + rule["met2.enclose.via2"]
        self.m2_via2_end = self.via2 + rule["met2.enclose.via2.end"]
        self.m2_across = snap_up(max(self.m2_via_end, rule["met2.area"] / (4 * self.m2_via_side)), grid)
        self.stub = snap_up(max(rule["met1.width"] / 2, self.m1_via_side, self.m1_mcon_side), grid)
        self.track = snap_up(rule["met2.width"] / 2, grid)
        self.rail_li = snap_up(max(rule["li.width"], 2 * self.land_side) / 2, grid)
        self.rail_m1 = snap_up(max(rule["met1.width"] / 2, self.m1_mcon_side), grid)

        # met2 tracks, kept clear of the metal 2 landings of the WWL climbs
        climb = max(self.m2_via_side, self.m2_via2_side)
        pad = max(self.m2_via_side, rule["met2.width"] / 2)
        low_limit = self.rail_m1 + rule["met1.space"] + self.m1_via_side
        high_limit = self.height - max(rule["met1.space"] / 2 + self.m1_via_side,
                                       rule["met2.space"] / 2 + pad)
        self.tracks = {}
        self.tracks["selbE"] = snap(self.wwl["E"] - climb - rule["met2.space"] - pad, grid)
        self.tracks["gn"] = snap(self.tracks["selbE"] - 2 * pad - rule["met2.space"], grid)
        self.tracks["selbO"] = snap_up(self.wwl["O"] + climb + rule["met2.space"] + rule["met2.width"] / 2, grid)
        if self.tracks["gn"] < low_limit - 1e-9 or self.tracks["selbO"] > high_limit + 1e-9:
            raise DescriptionError(f"wwl_driver: the metal 2 tracks do not fit in a row of {self.height} um "
                                   f"on {kit.TITLE}")

        # The selects come in on metal 3, clear of the selb tracks, because a
        # select beside its selb on metal 2 couples its edge into selb and
        # lifts it past VDD.
        self.tracks["SELE"] = snap_up(max(low_limit, rule["met3.space"] / 2 + self.met3_half), grid)
        self.tracks["SELO"] = snap((self.tracks["selbE"] + self.tracks["selbO"]) / 2, grid)
        self.selects = ("SELE", "SELO")

        # Landings and short stubs grow towards the row's middle, and an
        # interconnect column that reaches a track is taken as large enough.
        # A plan with more tracks than this one turns these round.
        self.landing_low = False
        self.stub_outward = False
        self.fill_li_area = False

        # tap strips
        self.tap = rule["tap.height"]
        self.to_tap = max(rule["diff.space"], rule["implant.enclose.diff"]
                          + max(rule["implant.space.ndiff"], rule["implant.space.tap"]))
        self.space = max(rule["diff.space"], rule["poly.space"], rule["li.space"], rule["met1.space"],
                         rule["licon.space"], rule["mcon.space"])
        self.vneg_half = snap_up(max(rule["met1.width"], 2 * self.m1_via_side) / 2, grid)

    # --------------------------------------------------------------------------
    #  Device geometry
    # --------------------------------------------------------------------------

    def build(self, device):
        kit = self.kit
        device.stack = mos_stack(kit, device.kind, device.w, device.l, device.gates, device.nets, device.names,
                                 device.body, contacted=device.contacted, implant=False, name=device.name)
        return device

    def bottom(self, devices):
        """Diffusion bottom of every device, clear of the edge rail and the mirrored poly."""
        rule = self.rule
        lowest = rule["poly.extend.gate"] + rule["poly.space"] / 2
        for device in devices:
            li_low = min(s.box[1] for s in device.stack.shapes if s.layer == "li")
            lowest = max(lowest, self.rail_li + rule["li.space"] - li_low)
        return snap_up(lowest, self.grid)

    def pad_y(self, device, y0):
        rule = self.rule
        li_high = max(s.box[3] for s in device.stack.shapes if s.layer == "li")
        space = rule["polylicon.space.pdiff"] if device.kind == "pmos" else rule["polylicon.space.diff"]
        y = max(y0 + device.w + space + self.licon,
                y0 + li_high + rule["li.space"] + self.land_end,
                y0 + device.w + rule["poly.space.diff"] + self.pad_end)
        y = snap_up(y, self.grid)
        top = self.height - max(self.pad_end + rule["poly.space"] / 2, self.land_end + rule["li.space"] / 2,
                                self.mcon + rule["mcon.space"] / 2, self.m1_mcon_end + rule["met1.space"] / 2)
        if y > top + 1e-9:
            raise DescriptionError(f"wwl_driver: {device.name} at W = {device.w} um leaves no room for its gate "
                                   f"contact in a row of {self.height} um")
        return y

    def extent(self, device):
        """Left and right of every drawn shape of a device, its pads included, relative to its origin."""
        stack = device.stack
        left = min(s.box[0] for s in stack.shapes)
        right = max(s.box[2] for s in stack.shapes)
        for node, _, _, how in device.pads:
            x = stack.anchors[f"node{node}"][0]
            reach = max(self.pad_half, self.land_side, self.m1_mcon_side)
            left, right = min(left, x - reach), max(right, x + reach)
        return left, right


# ------------------------------------------------------------------------------
#  Drawing helpers
# ------------------------------------------------------------------------------

def _mcon(cell, plan, x, y, net, alone=True, metal=True):
    """mcon with metal 1 over it, and an interconnect landing of the least area unless it sits on a column."""
    rule = plan.rule
    end = plan.land_end if alone else max(plan.licon, plan.mcon + rule["li.enclose.mcon.end"])
    cell.box("mcon", x - plan.mcon, y - plan.mcon, x + plan.mcon, y + plan.mcon, net=net)
    cell.box("li", x - plan.land_side, y - end, x + plan.land_side, y + end, net=net)
    if metal:
        cell.box("met1", x - plan.m1_mcon_side, y - plan.m1_mcon_end, x + plan.m1_mcon_side, y + plan.m1_mcon_end,
                 net=net)


def _via1(cell, plan, x, y, net, vertical=True, metal=True):
    """Via 1 with its metal 1 landing long in y, or in x unless `vertical`, and its metal 2 landing long in x."""
    cell.box("via1", x - plan.via1, y - plan.via1, x + plan.via1, y + plan.via1, net=net)
    if metal and vertical:
        cell.box("met1", x - plan.m1_via_side, y - plan.m1_via_end, x + plan.m1_via_side, y + plan.m1_via_end,
                 net=net)
    elif metal:
        cell.box("met1", x - plan.m1_via_end, y - plan.m1_via_side, x + plan.m1_via_end, y + plan.m1_via_side,
                 net=net)
    cell.box("met2", x - plan.m2_via_end, y - plan.m2_via_side, x + plan.m2_via_end, y + plan.m2_via_side, net=net)


def _landing(cell, plan, x, y, net):
    """mcon and via 1 stacked on a column of interconnect, metal 1 long in y and metal 2 long in x, each of
    its least area."""
    rule = plan.rule
    grid = plan.grid

    # The metal 1 grows towards the middle of the row, clear of the rail and
    # the mirrored row. Next to the top edge it lies long in x instead.
    end = max(plan.m1_via_end, plan.m1_mcon_end)
    side = plan.m1_via_side
    flat = y + end > plan.height - rule["met1.space"] / 2
    if flat:
        end = max(plan.m1_via_side, plan.m1_mcon_side)
        side = max(plan.m1_via_end, plan.m1_mcon_end)
    _mcon(cell, plan, x, y, net, alone=False, metal=not flat)
    _via1(cell, plan, x, y, net, metal=not flat)
    along = snap_up(max(2 * end, rule["met1.area"] / (2 * side)), grid)
    low, high = (y - end, y - end + along) if y < plan.height / 2 else (y + end - along, y + end)
    if plan.landing_low and y < plan.height / 2:
        low = snap_up(max(plan.rail_m1 + rule["met1.space"], y + end - along), grid)
        high = max(y + end, low + along)
    cell.box("met1", x - side, low, x + side, high, net=net)
    across = plan.m2_across
    cell.box("met2", x - across, y - plan.m2_via_side, x + across, y + plan.m2_via_side, net=net)


def _via2(cell, plan, x, y, net):
    rule = plan.rule
    cell.box("via2", x - plan.via2, y - plan.via2, x + plan.via2, y + plan.via2, net=net)
    cell.box("met2", x - plan.m2_via2_end, y - plan.m2_via2_side, x + plan.m2_via2_end, y + plan.m2_via2_side,
             net=net)
    half = plan.met3_half
    end = max(half, plan.via2 + rule["met3.enclose.via2.end"])
    cell.box("met3", x - end, y - half, x + end, y + half, net=net)


def _vertical_tap(cell, kit, kind, x, length, net, rail=True):
    """A tap strip along y from 0 to `length` with its left edge at x, interconnect run end to end."""
    strip = tap_strip(kit, kind, length, net, rail=rail)
    for shape in strip.shapes:
        x1, y1, x2, y2 = shape.box
        cell.box(shape.layer, x + y1, x1, x + y2, x2, net=shape.net)
    height = kit.RULES["tap.height"]
    lis = [s for s in strip.shapes if s.layer == "li"]
    y1, y2 = lis[0].box[1], lis[0].box[3]
    cell.box("li", x + y1, 0, x + y2, length, net=net)
    return x, x + height


# ------------------------------------------------------------------------------
#  Slice
# ------------------------------------------------------------------------------

def _layout(kit):
    """Device positions, strips and tracks of one slice, without drawing them."""
    plan = _Plan(kit)
    rule = plan.rule
    grid = plan.grid
    even = _devices(kit, "E")
    odd = _devices(kit, "O")
    devices = [plan.build(d) for group in (even, odd) for key in group for d in group[key]]
    y0 = plan.bottom(devices)
    for device in devices:
        device.pad_y = plan.pad_y(device, y0)

    columns = []
    x = 0.0

    def place(device, gap):
        nonlocal x
        left, right = plan.extent(device)
        device.x = snap_up(x + gap - left, grid)
        x = device.x + right
        columns.append(("device", device))

    def strip(kind, net, gap):
        nonlocal x
        left = snap_up(x + gap, grid)
        columns.append(("tap", kind, net, left))
        x = left + plan.tap
        return left

    def vneg_line(gap):
        nonlocal x
        middle = snap_up(x + gap + plan.vneg_half, grid)
        columns.append(("vneg", middle))
        x = middle + plan.vneg_half
        return middle

    marks = {}
    edge_gap = rule["diff.space"] / 2

    # substrate region with its p ring
    marks["sub_left"] = strip("p", "GND", edge_gap)
    place(even["substrate"][0], plan.to_tap)
    place(odd["substrate"][0], plan.space)
    marks["sub_right"] = strip("p", "GND", plan.to_tap)

    # n-well on VDD with the input PMOS and the even driver's PMOS
    well_left = x + rule["nwell.space.ptap"]
    marks["nl_left"] = strip("n", "VDD", rule["nwell.space.ptap"] + rule["nwell.enclose.ntap"])
    marks["well_left"] = snap(well_left, grid)
    place(even["inputs"][0], plan.to_tap)
    place(odd["inputs"][0], plan.space)
    marks["vneg"] = []
    for device in even["outputs"]:
        if device.name.startswith("pstack"):
            marks["vneg"].append(vneg_line(plan.space))
        elif marks["vneg"] and columns[-1][0] == "device":
            marks["vneg"].append(vneg_line(plan.space))
        place(device, plan.space)
    pdiff_left = x

    # isolated p-well: ring n-tap, hole, VNEG p-taps
    height = plan.tap
    hole_to_ptap = rule["nwell.space.ptap"]
    deep = max(rule["nwell.overlap.dnwell"], rule["dnwell.enclose.diff"] - hole_to_ptap,
               rule["nwell.nbulay.inset"])
    clear = max(rule["dnwell.space.pdiff"], plan.space / 2)
    ntap_left = snap_up(x + max(plan.to_tap, clear + deep - rule["nwell.enclose.ntap"] - height), grid)
    marks["nr_left"] = strip("n", "VDD", ntap_left - x)
    hole_left = snap(marks["nr_left"] + height + rule["nwell.enclose.ntap"], grid)
    marks["hole_left"] = hole_left
    marks["deep_left"] = snap(hole_left - deep, grid)
    if marks["deep_left"] < pdiff_left + clear - 1e-9:
        raise DescriptionError("wwl_driver: the deep well reaches the PMOS diffusion")
    marks["iso_left"] = strip("p", "VNEG", hole_left + hole_to_ptap - x)
    place(even["iso"][0], plan.to_tap)
    place(even["iso"][1], plan.space)
    place(odd["iso"][0], plan.space)
    place(odd["iso"][1], plan.space)
    marks["iso_right"] = strip("p", "VNEG", plan.to_tap)
    hole_right = snap_up(x + hole_to_ptap, grid)
    marks["hole_right"] = hole_right
    marks["deep_right"] = snap_up(hole_right + deep, grid)
    marks["nr_right"] = strip("n", "VDD", hole_right + rule["nwell.enclose.ntap"] - x)

    # the odd driver's PMOS in the ring's n-well on the right
    start = max(x + plan.to_tap, marks["deep_right"] + clear)
    place(odd["outputs"][0], start - x)
    for device in odd["outputs"][1:]:
        marks["vneg"].append(vneg_line(plan.space))
        place(device, plan.space)
    marks["vneg"].append(vneg_line(plan.space))
    marks["nr_far"] = strip("n", "VDD", plan.to_tap)
    marks["well_right"] = snap_up(x + rule["nwell.enclose.ntap"], grid)
    marks["width"] = snap_up(marks["well_right"] + rule["nwell.space.other"] / 2, grid)
    return plan, devices, columns, marks, y0


def _draw_device(cell, plan, device, y0, spans, climbs):
    """One device with its rail, track, climb and gate connections."""
    rule = plan.rule
    grid = plan.grid
    stack = device.stack
    cell.place(stack, device.x, y0)
    top = y0 + device.w
    lis = {}
    for shape in stack.shapes:
        if shape.layer == "li":
            lis[snap(shape.box[0] + shape.box[2], grid)] = shape.box

    def node_x(index):
        return snap(device.x + stack.anchors[f"node{index}"][0], grid)

    def li_bar(index):
        x = node_x(index)
        box = lis[snap(2 * (x - device.x), grid)]
        return x, box[0] + device.x, box[2] + device.x, box[1] + y0, box[3] + y0

    def reach(index, y, net):
        """Run the node's interconnect to y, beyond its diffusion if need be."""
        x, x1, x2, y1, y2 = li_bar(index)
        end = max(plan.licon, plan.mcon + rule["li.enclose.mcon.end"])
        if y - end < y1:
            cell.box("li", x1, y - end, x2, y2, net=net)
        if y + end > y2:
            cell.box("li", x1, y1, x2, y + end, net=net)

    for index, how in device.nodes.items():
        net = device.nets[index]
        x, x1, x2, y1, y2 = li_bar(index)
        if how[0] == "rail":
            cell.box("li", x1, 0, x2, y2, net=net)
        elif how[0] == "track":
            y = plan.tracks[how[1] if how[1] in plan.tracks else "gn"]
            reach(index, y, net)
            end = max(plan.licon, plan.mcon + rule["li.enclose.mcon.end"])
            low, high = min(y1, y - end), max(y2, y + end)
            if plan.fill_li_area and (high - low) * (x2 - x1) < rule["li.area"]:
                cell.box("li", x1, low, x2, snap_up(low + rule["li.area"] / (x2 - x1), grid), net=net)
            _landing(cell, plan, x, y, net)
            spans.setdefault(net, []).append(x)
        elif how[0] == "bar":
            y = plan.bars[net]
            reach(index, y, net)
            _mcon(cell, plan, x, y, net, alone=False)
            climbs.setdefault(net, []).append(x)
        elif how[0] == "climb":
            y = plan.wwl[net[-1]]
            reach(index, y, net)
            _landing(cell, plan, x, y, net)
            _via2(cell, plan, x, y, net)
            climbs.setdefault(net, []).append(x)

    # gate contacts over a source or drain column, with a poly bar to every gate they serve
    y = device.pad_y
    for index, gates, net, how in device.pads:
        x = node_x(index)
        ends = [x - plan.pad_half, x + plan.pad_half]
        for gate in gates:
            gx = snap(device.x + stack.anchors[f"gate{gate}"][0], grid)
            length = device.l[gate] if isinstance(device.l, list) else device.l
            cell.box("poly", gx - length / 2, top, gx + length / 2, y + plan.pad_end, net=net)
            ends += [gx - length / 2, gx + length / 2]
        cell.box("poly", min(ends), y - plan.pad_end, max(ends), y + plan.pad_end, net=net)
        cell.box("licon", x - plan.licon, y - plan.licon, x + plan.licon, y + plan.licon, net=net)
        grow = plan.licon + rule["npc.enclose.polylicon"]
        cell.box("npc", x - grow, y - grow, x + grow, y + grow)
        _mcon(cell, plan, x, y, net)
        if how[0] == "track":
            target = plan.tracks[net if net in plan.tracks else "gn"]
            low, high = min(y, target), max(y, target)
            end = max(plan.m1_via_end, plan.m1_mcon_end)
            short = rule["met1.area"] / (2 * plan.stub) - (high - low + 2 * end)
            if short > 0 and plan.stub_outward:
                length = rule["met1.area"] / (2 * plan.stub)
                if max(y, target) > plan.height / 2:
                    low = low - end
                    high = snap_up(low + length, grid)
                else:
                    high = high + end
                    low = snap(high - length, grid)
            elif short > 0:
                if y < plan.height / 2:
                    high = snap_up(high + short + end, grid)
                else:
                    low = snap(low - short - end, grid)
            cell.box("met1", x - plan.stub, low, x + plan.stub, high, net=net)
            upright = plan.rail_m1 + rule["met1.space"] <= target - plan.m1_via_end and \
                target + plan.m1_via_end <= plan.height - rule["met1.space"] / 2
            _via1(cell, plan, x, target, net, vertical=upright)
            across = plan.m2_across
            cell.box("met2", x - across, target - plan.m2_via_side, x + across, target + plan.m2_via_side,
                     net=net)
            if net in plan.selects:
                _via2(cell, plan, x, target, net)
            spans.setdefault(net, []).append(x)
        else:
            device.vneg_pads[how[1]] = (x, y)


def wwl_driver_slice(kit):
    """One row of the driver column: the even and odd half-row drivers side by side."""
    plan, devices, columns, marks, y0 = _layout(kit)
    rule = plan.rule
    grid = plan.grid
    height = plan.height
    width = marks["width"]
    cell = Cell("wwl_driver_slice", kit)

    # tap strips and the VNEG lines
    taps = []
    for column in columns:
        if column[0] == "tap":
            _, kind, net, left = column
            taps.append((kind, net, *_vertical_tap(cell, kit, kind, left, height, net)))
        elif column[0] == "vneg":
            middle = column[1]
            cell.box("met1", middle - plan.vneg_half, 0, middle + plan.vneg_half, height, net="VNEG")

    # wells
    nwell = kit.LAYERS.get("nwell")
    if nwell is None:
        raise DescriptionError(f"wwl_driver: {kit.TITLE} has no n-well layer")
    cell.box("nwell", marks["well_left"], 0, marks["hole_left"], height)
    cell.box("nwell", marks["hole_right"], 0, marks["well_right"], height)
    cell.box("dnwell", marks["deep_left"], 0, marks["deep_right"], height)

    # implants between the tap strips of each region
    apart = rule["implant.space.tap"]
    for left, right, layer in IMPLANTS:
        cell.box(layer, marks[left] + plan.tap + apart, 0, marks[right] - apart, height)

    # devices
    spans = {}
    climbs = {}
    for device in devices:
        _draw_device(cell, plan, device, y0, spans, climbs)

    # gate contacts of the cascodes out to their VNEG lines
    lines = sorted(marks["vneg"])
    for device in devices:
        for side, (x, y) in device.vneg_pads.items():
            target = max((v for v in lines if v < x), default=None) if side == "left" else \
                min((v for v in lines if v > x), default=None)
            if target is None:
                raise DescriptionError(f"wwl_driver: no VNEG line {side} of {device.name}")
            cell.box("met1", min(x, target), y - plan.stub, max(x, target), y + plan.stub, net="VNEG")

    # edge rails on the bottom edge, cut round the VNEG lines
    for left, right, net in (("sub_left", "sub_right", "GND"), ("nl_left", "nr_left", "VDD"),
                             ("iso_left", "iso_right", "VNEG"), ("nr_right", "nr_far", "VDD")):
        x1, x2 = marks[left], marks[right] + plan.tap
        cell.box("li", x1, -plan.rail_li, x2, plan.rail_li, net=net)
        cuts = [v for v in lines if x1 < v < x2] if net == "VDD" else []
        edges = [x1]
        for v in cuts:
            edges += [v - plan.vneg_half - rule["met1.space"], v + plan.vneg_half + rule["met1.space"]]
        edges.append(x2)
        for a, b in zip(edges[::2], edges[1::2]):
            cell.box("met1", a, -plan.rail_m1, b, plan.rail_m1, net=net)
            a = max(a, x1 + plan.tap + rule["mcon.space"])
            b = min(b, x2 - plan.tap - rule["mcon.space"])
            pitch = rule["mcon.size"] + rule["mcon.space"]
            count = int((b - a - 2 * plan.m1_mcon_end - 2 * plan.mcon) / pitch + 1e-9) + 1
            if count < 1:
                continue
            span = (count - 1) * pitch
            first = snap_up((a + b) / 2 - span / 2, grid)
            for i in range(count):
                cx = first + i * snap_up(pitch, grid)
                cell.box("mcon", cx - plan.mcon, -plan.mcon, cx + plan.mcon, plan.mcon, net=net)

    # selects on metal 3 from the left edge
    for net in plan.selects:
        y = plan.tracks[net]
        right = max(spans[net]) + plan.met3_half
        cell.box("met3", 0, y - plan.met3_half, right, y + plan.met3_half, net=net)
        cell.pin(net, "met3", 0, y - plan.met3_half, 2 * plan.met3_half, y + plan.met3_half)

    # metal 2 tracks
    segments = {
        "selbE": (min(spans["selbE"]), max(spans["selbE"])),
        "selbO": (min(spans["selbO"]), max(spans["selbO"])),
        "gnE": (min(spans["gnE"]), max(spans["gnE"])),
        "gnO": (min(spans["gnO"]), max(spans["gnO"])),
    }
    for net, (x1, x2) in segments.items():
        y = plan.tracks[net if net in plan.tracks else "gn"]
        cell.box("met2", x1 - plan.m2_across, y - plan.track, x2 + plan.m2_across, y + plan.track, net=net)
    if segments["gnE"][1] + plan.m2_across + rule["met2.space"] > segments["gnO"][0] - plan.m2_across + 1e-9:
        raise DescriptionError("wwl_driver: the even and odd gn tracks overlap")

    # WWL tracks on metal 3 out to the right edge
    for net, xs in climbs.items():
        y = plan.wwl[net[-1]]
        cell.box("met3", min(xs), y - plan.met3_half, width, y + plan.met3_half, net=net)
        cell.pin(net, "met3", width - 2 * plan.met3_half, y - plan.met3_half, width, y + plan.met3_half)

    # rail pins on the tap strips
    for kind, net, x1, x2 in taps:
        if not any(pin.name == net for pin in cell.pins):
            middle = (x1 + x2) / 2
            cell.pin(net, "met1", middle - plan.rail_m1, 0, middle + plan.rail_m1, height)

    cell.box("boundary", 0, 0, width, height)
    cell.ports = list(SLICE_PORTS)
    cell.anchors["size"] = (width, height)
    return cell


# ------------------------------------------------------------------------------
#  End caps
# ------------------------------------------------------------------------------

def _cap_tap_top(plan, y0):
    """Depth of the cap's tap strips below the slice edge, their implant clear of the gates above."""
    rule = plan.rule
    grow = rule["implant.enclose.diff"]
    gate = y0 - rule["poly.extend.gate"]
    return snap_up(max(grow, grow + rule["implant.space.gate"] - gate, grow + rule["implant.space.ndiff"] - y0,
                       rule["implant.space.tap"] + rule["implant.enclose.gate"] - gate,
                       rule["mcon.size"] + rule["mcon.space"] + plan.licon - plan.tap / 2), plan.grid)


def wwl_driver_cap(kit):
    """The cap below a slice's rail edge.

    It closes the tap rings, the n-well round the isolated p-well and the
    deep well, and on metal 2 ties the VNEG lines to the p-well ring and the
    two n-wells to each other.
    """
    plan, devices, columns, marks, y0 = _layout(kit)
    rule = plan.rule
    grid = plan.grid
    width = marks["width"]
    tap = plan.tap

    # depths below the slice edge
    grow = rule["implant.enclose.diff"]
    tap_top = _cap_tap_top(plan, y0)
    tap_bottom = tap_top + tap
    hole = tap_bottom + rule["nwell.space.ptap"]
    deep = max(hole + rule["nwell.overlap.dnwell"], tap_bottom + rule["dnwell.enclose.diff"])
    well = max(deep + rule["nwell.enclose.dnwell"], tap_bottom + rule["nwell.enclose.ntap"])
    height = snap_up(well + rule["nwell.space.other"] / 2, grid)
    cell = Cell("wwl_driver_cap", kit)

    def y(depth):
        return snap(height - depth, grid)

    # the slice's strips run on down to the cap's strips
    for column in columns:
        if column[0] == "tap":
            _, kind, net, left = column
            cell.box("tap", left, y(tap_bottom), left + tap, height, net=net)
            layer = "nsdm" if kind == "n" else "psdm"
            cell.box(layer, left - grow, y(tap_bottom) - grow, left + tap + grow, height)
            cell.box("li", left + tap / 2 - plan.rail_li, y(tap_bottom), left + tap / 2 + plan.rail_li, height,
                     net=net)
            cell.box("met1", left + tap / 2 - plan.rail_m1, y(tap_bottom), left + tap / 2 + plan.rail_m1, height,
                     net=net)

    # a strip across each region, with metal 1 only where no VNEG line crosses
    regions = (("sub_left", "sub_right", "p", "GND", True), ("nl_left", "nr_left", "n", "VDD", False),
               ("iso_left", "iso_right", "p", "VNEG", True), ("nr_right", "nr_far", "n", "VDD", False))
    for left, right, kind, net, rail in regions:
        x1, x2 = marks[left], marks[right] + tap
        cell.place(tap_strip(kit, kind, x2 - x1, net, rail=rail), x1, y(tap_bottom))
        cell.box("li", x1, y(tap_bottom) + tap / 2 - plan.rail_li, x2, height, net=net)
        if rail:
            cell.box("met1", x1, y(tap_bottom) + tap / 2 - plan.rail_m1, x2, height, net=net)

    # region implants down to the cap's strips
    reach = tap_top - rule["implant.space.tap"]
    if reach > grid / 2:
        for left, right, layer in IMPLANTS:
            cell.box(layer, marks[left] + tap + rule["implant.space.tap"], y(reach),
                     marks[right] - rule["implant.space.tap"], height)

    # n-well round the hole, deep well under it
    cell.box("nwell", marks["well_left"], y(well), marks["hole_left"], height)
    cell.box("nwell", marks["hole_right"], y(well), marks["well_right"], height)
    cell.box("nwell", marks["hole_left"], y(well), marks["hole_right"], y(hole))
    cell.box("dnwell", marks["deep_left"], y(deep), marks["deep_right"], height)

    # VNEG lines down to a metal 2 bar tied to the p-well ring
    lines = sorted(marks["vneg"])
    bar = snap(y(tap_bottom) - rule["met1.space"] - plan.m1_via_end, grid)
    tie = marks["iso_left"] + tap / 2
    for x in lines + [tie]:
        cell.box("met1", x - plan.vneg_half, bar - plan.m1_via_end, x + plan.vneg_half, height, net="VNEG")
        _via1(cell, plan, x, bar, "VNEG")
    cell.box("met2", min(lines), bar - plan.m2_via_side, max(lines), bar + plan.m2_via_side, net="VNEG")

    # VDD of the two n-wells joined on metal 2, since only the well joins them otherwise
    strap = snap(bar - 2 * plan.m2_via_side - rule["met2.space"], grid)
    ties = [marks["nr_left"] + tap / 2, marks["nr_right"] + tap / 2]
    for x in ties:
        cell.box("met1", x - plan.rail_m1, strap - plan.m1_via_end, x + plan.rail_m1, height, net="VDD")
        _via1(cell, plan, x, strap, "VDD")
    cell.box("met2", ties[0], strap - plan.m2_via_side, ties[1], strap + plan.m2_via_side, net="VDD")

    cell.box("boundary", 0, 0, width, height)
    cell.anchors["size"] = (width, height)
    return cell


def _mirrored(kit, cell, name):
    flipped = Cell(name, kit)
    height = cell.anchors["size"][1]
    flipped.place(cell, 0, height, mirror_x=True)
    flipped.pins = []
    flipped.anchors = {"size": cell.anchors["size"]}
    return flipped


# ------------------------------------------------------------------------------
#  Signed-off column of four slices
# ------------------------------------------------------------------------------

def wwl_driver_ports(count=SLICES):
    return ([f"SELE{i}" for i in range(count)] + [f"SELO{i}" for i in range(count)]
            + [f"WWLE{i}" for i in range(count)] + [f"WWLO{i}" for i in range(count)] + ["VDD", "VNEG", "GND"])


def wwl_driver(kit, count=SLICES):
    """`count` slices, mirrored in pairs, between the low cap and its mirror image."""
    piece = wwl_driver_slice(kit)
    low = wwl_driver_cap(kit)
    high = _mirrored(kit, low, "wwl_driver_cap_top")
    rails = {"VDD": "VDD", "VNEG": "VNEG", "GND": "GND"}

    def nets(index):
        return {**rails, **{port: f"{port}{index}" for port in ("SELE", "SELO", "WWLE", "WWLO")}}

    cell = stack(kit, "wwl_driver", piece, count, low, high, nets=nets, direction="vertical",
                 ports=wwl_driver_ports(count), cap_nets=(rails, rails))
    return cell
