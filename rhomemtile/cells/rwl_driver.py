# ==============================================================================
#  rwl_driver.py   read word-line driver slices at the row pitch
# ==============================================================================

from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.cells.wwl_driver import (_cap_tap_top, _Device, _Plan, _draw_device, _mirrored, _vertical_tap,
                                         _via1)
from rhomemtile.description import Cell, DescriptionError, snap, snap_up
from rhomemtile.primitives.array import stack
from rhomemtile.primitives.tap import tap_strip
from rhomemtile.sizing.rwl_driver import SIZES, column_ports

SLICES = 4
SLICE_PORTS = ("SEL", "RWL", "WWLE", "WWLO", "VDD", "VRWL", "GND")

# regions between tap strips: left strip, right strip, tap kind, rail, implant
REGIONS = (("vdd_left", "vdd_right", "n", "VDD", "psdm"), ("sub_left", "sub_right", "p", "GND", "nsdm"),
           ("rwl_left", "rwl_right", "n", "VRWL", "psdm"), ("out_left", "out_right", "p", "GND", "nsdm"))

# Four metal 2 slots, the lowest shared with the select on metal 3. Each
# slot holds two nets whose spans never overlap, and every pad that stands
# over a column with a landing of its own reaches a higher slot.
SLOTS = {"SEL": 0, "a": 0, "seld": 1, "b": 1, "selb": 2, "c": 2, "VDD": 3, "d": 3}


# ------------------------------------------------------------------------------
#  Devices of one slice
# ------------------------------------------------------------------------------

def _devices(kit):
    """Devices by region, in their order from left to right."""
    sizes = SIZES[kit.NAME]

    def width(name):
        w, _, fingers = sizes[name]
        return snap(w / fingers, kit.GRID)

    def length(name):
        return sizes[name][1]

    def single(name, kind, gate, net, rail, body):
        return _Device(name, kind, width(name), length(name), [gate], [rail, net], [name], body,
                       {0: ("rail",), 1: ("track", net)}, [(0, [0], gate, ("track",))])

    def folded(name, kind, gate, net, rail, body, how):
        count = sizes[name][2]
        nets = [rail if index % 2 == 0 else net for index in range(count + 1)]
        if nets[-1] != rail:
            raise DescriptionError(f"rwl_driver: {name} must have an even number of fingers")
        nodes = {index: ("rail",) if value == rail else how for index, value in enumerate(nets)}
        names = [f"{name}{index}" for index in range(count)]
        return _Device(name, kind, width(name), length(name), [gate] * count, nets, names, body, nodes,
                       [(0, list(range(count)), gate, ("track",))])

    for first, second in (("ca", "n1"), ("cab", "n1b"), ("cb", "n2")):
        if width(first) != width(second):
            raise DescriptionError(f"rwl_driver: {first} and {second} share a diffusion and must be equally wide")

    pull_a = _Device("pull_a", "nmos", width("n1"), [length("n1"), length("ca"), length("cab"), length("n1b")],
                     ["SEL", "VDD", "VDD", "seld"], ["GND", "ma", "a", "mab", "GND"], ["n1", "ca", "cab", "n1b"],
                     "GND", {0: ("rail",), 2: ("track", "a"), 4: ("rail",)},
                     [(0, [0], "SEL", ("track",)), (2, [1, 2], "VDD", ("track",)), (4, [3], "seld", ("track",))],
                     contacted=[True, True, True, True, True])
    pull_b = _Device("pull_b", "nmos", width("n2"), [length("n2"), length("cb")], ["selb", "VDD"],
                     ["GND", "mb", "b"], ["n2", "cb"], "GND", {0: ("rail",), 2: ("track", "b")},
                     [(0, [0], "selb", ("track",)), (2, [1], "VDD", ("track",))])
    return {
        "vdd": [single("pin", "pmos", "SEL", "selb", "VDD", "VDD"),
                single("pdl", "pmos", "selb", "seld", "VDD", "VDD")],
        "sub": [single("nin", "nmos", "SEL", "selb", "GND", "GND"),
                single("ndl", "nmos", "selb", "seld", "GND", "GND"),
                pull_a, pull_b,
                single("n3", "nmos", "a", "c", "GND", "GND"),
                folded("n4", "nmos", "c", "d", "GND", "GND", ("track", "d"))],
        "rwl": [single("p1", "pmos", "b", "a", "VRWL", "VRWL"),
                single("p2", "pmos", "a", "b", "VRWL", "VRWL"),
                single("p3", "pmos", "a", "c", "VRWL", "VRWL"),
                folded("p4", "pmos", "c", "d", "VRWL", "VRWL", ("track", "d")),
                folded("pout", "pmos", "d", "RWL", "VRWL", "VRWL", ("bar", "RWL"))],
        "out": [folded("nout", "nmos", "d", "RWL", "GND", "GND", ("bar", "RWL"))],
    }


# ------------------------------------------------------------------------------
#  Plan of the slice
# ------------------------------------------------------------------------------

class _RowPlan(_Plan):
    """Positions shared by the slice and its end caps."""

    def __init__(self, kit):
        super().__init__(kit)
        rule = self.rule
        grid = self.grid
        cell = gc4t_bitcell(kit)

        # RWL leaves on the bitcell's own metal 1 line
        lines = [s for s in cell.shapes if s.layer == "met1" and s.net == "RWL"]
        if not lines:
            raise DescriptionError(f"rwl_driver: gc4t_bitcell on {kit.TITLE} has no RWL line on metal 1")
        line = max(lines, key=lambda s: s.box[2] - s.box[0])
        self.rwl_line = (line.box[1], line.box[3])
        self.bars = {"RWL": (line.box[1] + line.box[3]) / 2}

        # the core's n-well reaches past its left edge
        wells = [s.box[0] for s in cell.shapes if s.layer == "nwell"]
        self.core_well = max(0.0, -min(wells)) if wells else 0.0

        # metal 2 slots from the rail up
        end = max(self.m1_via_end, self.m1_mcon_end)
        low = snap_up(max(self.rail_m1 + rule["met1.space"] + end, rule["met3.space"] / 2 + self.met3_half), grid)
        landing = max(self.m2_via_side, self.m2_via2_side, self.track)
        pitch = snap_up(2 * landing + rule["met2.space"], grid)
        self.slots = [snap(low + index * pitch, grid) for index in range(4)]
        high = self.height - max(rule["met2.space"] / 2 + landing, rule["met1.space"] / 2 + end)
        if self.slots[-1] > high + 1e-9:
            raise DescriptionError(f"rwl_driver: four metal 2 slots do not fit in a row of {self.height} um "
                                   f"on {kit.TITLE}")
        if self.slots[0] + self.met3_half + rule["met3.space"] > self.wwl["E"] - self.met3_half + 1e-9:
            raise DescriptionError("rwl_driver: the select on metal 3 reaches the even WWL track")
        self.tracks = {net: self.slots[slot] for net, slot in SLOTS.items()}
        self.selects = ("SEL",)
        self.landing_low = True
        self.stub_outward = True
        self.fill_li_area = True


# ------------------------------------------------------------------------------
#  Slice
# ------------------------------------------------------------------------------

def _layout(kit):
    """Device positions, strips and marks of one slice, without drawing them."""
    plan = _RowPlan(kit)
    rule = plan.rule
    grid = plan.grid
    groups = _devices(kit)
    devices = [plan.build(d) for key in ("vdd", "sub", "rwl", "out") for d in groups[key]]
    y0 = plan.bottom(devices)
    for device in devices:
        device.pad_y = plan.pad_y(device, y0)

    columns = []
    marks = {}
    x = 0.0

    def place(device, gap):
        nonlocal x
        left, right = plan.extent(device)
        device.x = snap_up(x + gap - left, grid)
        x = device.x + right
        columns.append(("device", device))

    def strip(kind, net, gap, rail=True):
        nonlocal x
        left = snap_up(x + gap, grid)
        columns.append(("tap", kind, net, left, rail))
        x = left + plan.tap
        return left

    def region(name, kind, net, devices, gap, rail_right=True, rail_left=True):
        marks[f"{name}_left"] = strip(kind, net, gap, rail_left)
        for index, device in enumerate(devices):
            place(device, plan.to_tap if index == 0 else plan.space)
        marks[f"{name}_right"] = strip(kind, net, plan.to_tap, rail_right)

    enclose = rule["nwell.enclose.ntap"]
    to_well = rule["nwell.space.ptap"]

    # VDD n-well with the inverters' PMOS
    marks["vdd_well_left"] = snap_up(rule["nwell.space.other"] / 2, grid)
    region("vdd", "n", "VDD", groups["vdd"], marks["vdd_well_left"] + enclose)
    marks["vdd_well_right"] = snap_up(x + enclose, grid)

    # substrate with every NMOS but the output one
    region("sub", "p", "GND", groups["sub"], marks["vdd_well_right"] + to_well - x)

    # VRWL n-well, apart from the VDD well by the rule for wells on other nets
    well = snap_up(max(x + to_well, marks["vdd_well_right"] + rule["nwell.space.other"]), grid)
    marks["rwl_well_left"] = well
    region("rwl", "n", "VRWL", groups["rwl"], well + enclose - x, rail_right=False)
    marks["rwl_well_right"] = snap_up(x + enclose, grid)

    # output NMOS beside the core, RWL crossing its strips on metal 1
    region("out", "p", "GND", groups["out"], marks["rwl_well_right"] + to_well - x, rail_right=False,
           rail_left=False)
    width = max(x + to_well + plan.core_well,
                marks["rwl_well_right"] + rule["nwell.space.other"] + plan.core_well,
                x + rule["diff.space"] / 2)
    marks["width"] = snap_up(width, grid)
    return plan, devices, columns, marks, y0


def rwl_driver_slice(kit):
    """One row of the driver column."""
    plan, devices, columns, marks, y0 = _layout(kit)
    rule = plan.rule
    grid = plan.grid
    height = plan.height
    width = marks["width"]
    cell = Cell("rwl_driver_slice", kit)

    # tap strips
    taps = []
    for column in columns:
        if column[0] == "tap":
            _, kind, net, left, rail = column
            taps.append((kind, net, rail, *_vertical_tap(cell, kit, kind, left, height, net, rail=rail)))

    # wells and implants
    cell.box("nwell", marks["vdd_well_left"], 0, marks["vdd_well_right"], height)
    cell.box("nwell", marks["rwl_well_left"], 0, marks["rwl_well_right"], height)
    apart = rule["implant.space.tap"]
    for left, right, _, _, layer in REGIONS:
        cell.box(layer, marks[left] + plan.tap + apart, 0, marks[right] - apart, height)

    # devices
    spans = {}
    bars = {}
    for device in devices:
        _draw_device(cell, plan, device, y0, spans, bars)

    # gate contacts of neighbouring devices closer than the npc space share one npc box
    cuts = sorted((s.box for s in cell.shapes if s.layer == "npc"), key=lambda box: box[0])
    for one, other in zip(cuts, cuts[1:]):
        gap = other[0] - one[2]
        low, high = max(one[1], other[1]), min(one[3], other[3])
        if 0 < gap < rule["npc.space"] and high - low >= rule["npc.width"] - 1e-9:
            cell.box("npc", one[2], low, other[0], high)

    # edge rails on the bottom edge
    pitch = rule["mcon.size"] + rule["mcon.space"]
    for left, right, _, net, _ in REGIONS:
        x1, x2 = marks[left], marks[right] + plan.tap
        cell.box("li", x1, -plan.rail_li, x2, plan.rail_li, net=net)
        cell.box("met1", x1, -plan.rail_m1, x2, plan.rail_m1, net=net)
        a = x1 + plan.tap + rule["mcon.space"]
        b = x2 - plan.tap - rule["mcon.space"]
        count = int((b - a - 2 * plan.m1_mcon_end - 2 * plan.mcon) / pitch + 1e-9) + 1
        if count < 1:
            continue
        first = snap_up((a + b) / 2 - (count - 1) * pitch / 2, grid)
        for i in range(count):
            cx = first + i * snap_up(pitch, grid)
            cell.box("mcon", cx - plan.mcon, -plan.mcon, cx + plan.mcon, plan.mcon, net=net)

    # cascode gates reach VDD on the right strip of the VDD well
    tie = marks["vdd_right"] + plan.tap / 2
    _via1(cell, plan, tie, plan.tracks["VDD"], "VDD")
    spans.setdefault("VDD", []).append(tie)

    # select on metal 3 from the left edge
    y = plan.tracks["SEL"]
    cell.box("met3", 0, y - plan.met3_half, max(spans["SEL"]) + plan.met3_half, y + plan.met3_half, net="SEL")
    cell.pin("SEL", "met3", 0, y - plan.met3_half, 2 * plan.met3_half, y + plan.met3_half)

    # metal 2 tracks, two nets to a slot
    segments = {net: (min(xs), max(xs)) for net, xs in spans.items() if net != "SEL"}
    for net, (x1, x2) in segments.items():
        y = plan.tracks[net]
        cell.box("met2", x1 - plan.m2_across, y - plan.track, x2 + plan.m2_across, y + plan.track, net=net)
    shared = sorted(SLOTS.items(), key=lambda item: item[1])
    for index, (one, slot) in enumerate(shared):
        for other, second in shared[index + 1:]:
            if second != slot:
                continue
            low, high = sorted((min(spans[name]), max(spans[name])) for name in (one, other))
            if low[1] + 2 * plan.m2_across + rule["met2.space"] > high[0] + 1e-9:
                raise DescriptionError(f"rwl_driver: the {one} and {other} tracks overlap")

    # RWL out to the right edge on the bitcell's line
    bottom, top = plan.rwl_line
    start = min(bars["RWL"]) - plan.m1_mcon_side
    cell.box("met1", start, bottom, width, top, net="RWL")
    cell.pin("RWL", "met1", width - 2 * plan.rail_m1, bottom, width, top)

    # write word lines pass through on metal 3
    for net, half in (("WWLE", "E"), ("WWLO", "O")):
        y = plan.wwl[half]
        cell.box("met3", 0, y - plan.met3_half, width, y + plan.met3_half, net=net)
        cell.pin(net, "met3", width - 2 * plan.met3_half, y - plan.met3_half, width, y + plan.met3_half)

    # rail pins on the first strip of each net
    for kind, net, rail, x1, x2 in taps:
        if rail and not any(pin.name == net for pin in cell.pins):
            middle = (x1 + x2) / 2
            cell.pin(net, "met1", middle - plan.rail_m1, 0, middle + plan.rail_m1, height)

    cell.box("boundary", 0, 0, width, height)
    cell.ports = list(SLICE_PORTS)
    cell.anchors["size"] = (width, height)
    return cell


# ------------------------------------------------------------------------------
#  End caps
# ------------------------------------------------------------------------------

def rwl_driver_cap(kit):
    """The cap below a slice's rail edge.

    It closes the tap rings and the two n-wells, and ties the ground of the
    output region to the substrate region on metal 2.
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
    strap = tap_bottom + rule["met1.space"] + plan.m1_via_end
    well = max(tap_bottom + rule["nwell.enclose.ntap"], strap + plan.m2_via_side)
    height = snap_up(well + rule["nwell.space.other"] / 2, grid)
    cell = Cell("rwl_driver_cap", kit)

    def y(depth):
        return snap(height - depth, grid)

    # the slice's strips run on down to the cap's strips
    for column in columns:
        if column[0] == "tap":
            _, kind, net, left, rail = column
            cell.box("tap", left, y(tap_bottom), left + tap, height, net=net)
            layer = "nsdm" if kind == "n" else "psdm"
            cell.box(layer, left - grow, y(tap_bottom) - grow, left + tap + grow, height)
            cell.box("li", left + tap / 2 - plan.rail_li, y(tap_bottom), left + tap / 2 + plan.rail_li, height,
                     net=net)
            if rail:
                cell.box("met1", left + tap / 2 - plan.rail_m1, y(tap_bottom), left + tap / 2 + plan.rail_m1,
                         height, net=net)

    # a strip across each region
    for left, right, kind, net, _ in REGIONS:
        x1, x2 = marks[left], marks[right] + tap
        cell.place(tap_strip(kit, kind, x2 - x1, net, rail=True), x1, y(tap_bottom))
        cell.box("li", x1, y(tap_bottom) + tap / 2 - plan.rail_li, x2, height, net=net)
        cell.box("met1", x1, y(tap_bottom) + tap / 2 - plan.rail_m1, x2, height, net=net)

    # region implants down to the cap's strips
    reach = tap_top - rule["implant.space.tap"]
    if reach > grid / 2:
        for left, right, _, _, layer in REGIONS:
            cell.box(layer, marks[left] + tap + rule["implant.space.tap"], y(reach),
                     marks[right] - rule["implant.space.tap"], height)

    # n-wells round their strips
    cell.box("nwell", marks["vdd_well_left"], y(well), marks["vdd_well_right"], height)
    cell.box("nwell", marks["rwl_well_left"], y(well), marks["rwl_well_right"], height)

    # the two ground regions joined on metal 2, since only the substrate joins them otherwise
    ties = [marks["sub_right"] + tap / 2, marks["out_left"] + tap / 2]
    for x in ties:
        cell.box("met1", x - plan.rail_m1, y(strap) - plan.m1_via_end, x + plan.rail_m1,
                 y(tap_bottom) + tap / 2, net="GND")
        _via1(cell, plan, x, y(strap), "GND")
    cell.box("met2", ties[0], y(strap) - plan.m2_via_side, ties[1], y(strap) + plan.m2_via_side, net="GND")

    cell.box("boundary", 0, 0, width, height)
    cell.anchors["size"] = (width, height)
    return cell


# ------------------------------------------------------------------------------
#  Signed-off column of four slices
# ------------------------------------------------------------------------------

def rwl_driver_ports(count=SLICES):
    return column_ports(count)


def rwl_driver(kit, count=SLICES):
    """`count` slices, mirrored in pairs, between the low cap and its mirror image."""
    piece = rwl_driver_slice(kit)
    low = rwl_driver_cap(kit)
    high = _mirrored(kit, low, "rwl_driver_cap_top")
    rails = {"VDD": "VDD", "VRWL": "VRWL", "GND": "GND"}

    def nets(index):
        return {**rails, **{port: f"{port}{index}" for port in ("SEL", "RWL", "WWLE", "WWLO")}}

    return stack(kit, "rwl_driver", piece, count, low, high, nets=nets, direction="vertical",
                 ports=rwl_driver_ports(count), cap_nets=(rails, rails))
