# ==============================================================================
#  test_rwl_driver.py   read word-line driver sizing, slices and column
# ==============================================================================

import re

import pytest

from rhomemtile.cells import rwl_driver as layout
from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.cells.rwl_driver import SLICES, rwl_driver, rwl_driver_cap, rwl_driver_ports, rwl_driver_slice
from rhomemtile.checks.taps import check_gds
from rhomemtile.description import DescriptionError, netlist, write_gds
from rhomemtile.floorplan import pitches
from rhomemtile.sizing import rwl_driver as sizing

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

def test_every_device_has_a_size(kit):
    sizes = sizing.driver_sizes(kit.NAME)
    fingers = sizing.driver_fingers(kit.NAME)
    assert set(sizes) == {device[0] for device in sizing.DEVICES} == set(fingers)
    for name, (w, l) in sizes.items():
        assert w / fingers[name] >= kit.W_MIN and l >= kit.L_MIN, name


def test_every_pmos_on_vrwl_but_the_input_inverters():
    for name, kind, drain, gate, source, body in sizing.DEVICES:
        if kind == "pmos":
            assert body == source, name
            assert (body == "VDD") == (name in ("pin", "pdl")), name
        else:
            assert body == "GND", name


def test_cascodes_hold_the_pull_downs_off_the_level_shifter():
    devices = {device[0]: device[1:] for device in sizing.DEVICES}
    for cascode, pull, node in (("ca", "n1", "ma"), ("cab", "n1b", "mab"), ("cb", "n2", "mb")):
        assert devices[cascode][2] == "VDD"
        assert devices[cascode][3] == node and devices[pull][1] == node
    assert devices["n1"][2] == "sel" and devices["n1b"][2] == "seld" and devices["n2"][2] == "selb"


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        sizing.driver_sizes("nokit")
    with pytest.raises(ValueError, match="nokit"):
        sizing.driver_fingers("nokit")


def test_schematic_has_the_column_ports(kit):
    text = sizing.schematic(kit)
    first = text.splitlines()[0].split()
    assert first[:2] == [".subckt", "rwl_driver"] and first[2:] == sizing.column_ports()
    assert text.count(f" {kit.NMOS} ") + text.count(f" {kit.PMOS} ") == SLICES * len(sizing.DEVICES)


# ------------------------------------------------------------------------------
#  Slice, caps and the column of four
# ------------------------------------------------------------------------------

def test_slice_is_one_row_high(kit):
    piece = rwl_driver_slice(kit)
    assert piece.anchors["size"][1] == pytest.approx(pitches(kit)["row"])
    assert piece.ports == list(layout.SLICE_PORTS)
    assert rwl_driver_cap(kit).anchors["size"][0] == pytest.approx(piece.anchors["size"][0])


def test_slice_devices_add_up_to_the_sizing(kit):
    sizes = sizing.driver_sizes(kit.NAME)
    fingers = sizing.driver_fingers(kit.NAME)
    drawn = rwl_driver_slice(kit).devices
    for name, (w, l) in sizes.items():
        parts = [d for d in drawn if re.fullmatch(rf"{name}\d*", d.name) and (fingers[name] > 1 or d.name == name)]
        assert len(parts) == fingers[name], name
        assert sum(d.w for d in parts) == pytest.approx(w), name
        assert {d.l for d in parts} == {l}, name


def test_slice_keeps_the_schematic_nets(kit):
    ports = {"sel": "SEL"}
    wanted = {}
    for name, kind, drain, gate, source, body in sizing.DEVICES:
        wanted[name] = (kind, ports.get(gate, gate), frozenset(ports.get(n, n) for n in (drain, source)), body)
    fingers = sizing.driver_fingers(kit.NAME)
    folded = [name for name, count in fingers.items() if count > 1]
    for device in rwl_driver_slice(kit).devices:
        name = device.name
        if name not in wanted:
            name = next(base for base in folded if re.fullmatch(rf"{base}\d+", device.name))
        drawn = (device.kind, device.gate, frozenset((device.drain, device.source)), device.body)
        assert drawn == wanted[name], device.name


def test_column_has_every_port_with_a_pin(kit):
    cell = rwl_driver(kit)
    assert cell.ports == rwl_driver_ports() == sizing.column_ports()
    assert {pin.name for pin in cell.pins} == set(cell.ports)
    text = netlist(cell)
    assert text.count(f" {kit.NMOS} ") + text.count(f" {kit.PMOS} ") == SLICES * len(rwl_driver_slice(kit).devices)


def test_rwl_leaves_on_the_bitcell_line(kit):
    cell = rwl_driver_slice(kit)
    width = cell.anchors["size"][0]
    line = max((s for s in gc4t_bitcell(kit).shapes if s.layer == "met1" and s.net == "RWL"),
               key=lambda s: s.box[2] - s.box[0])
    pin = next(pin for pin in cell.pins if pin.name == "RWL")
    assert pin.layer == "met1" and pin.box[2] == pytest.approx(width)
    assert (pin.box[1], pin.box[3]) == pytest.approx((line.box[1], line.box[3]))
    bars = [s.box for s in cell.shapes if s.layer == "met1" and s.net == "RWL" and s.box[2] == pytest.approx(width)]
    contacts = [s.box for s in cell.shapes if s.layer == "mcon" and s.net == "RWL"]
    outputs = [d for d in cell.devices if "RWL" in (d.drain, d.source)]
    assert len(bars) == 1 and len(outputs) == sum(sizing.driver_fingers(kit.NAME)[n] for n in ("pout", "nout"))
    assert len(contacts) >= len(outputs) // 2
    assert all(bars[0][0] <= box[0] and box[2] <= width for box in contacts)


def test_write_word_lines_pass_through_on_their_tracks(kit):
    cell = rwl_driver_slice(kit)
    width = cell.anchors["size"][0]
    tracks = {"WWLE": gc4t_bitcell(kit).anchors["wwl_even"][1], "WWLO": gc4t_bitcell(kit).anchors["wwl_odd"][1]}
    for name, y in tracks.items():
        lines = [s.box for s in cell.shapes if s.layer == "met3" and s.net == name]
        assert len(lines) == 1, name
        x1, y1, x2, y2 = lines[0]
        assert (x1, x2) == pytest.approx((0.0, width)) and (y1 + y2) / 2 == pytest.approx(y)
    devices_on = {net for d in cell.devices for net in (d.drain, d.gate, d.source, d.body)}
    assert not devices_on & set(tracks)


def test_wells_keep_their_spacing(kit):
    cell = rwl_driver_slice(kit)
    rule = kit.RULES
    width = cell.anchors["size"][0]
    wells = sorted(s.box for s in cell.shapes if s.layer == "nwell")
    assert len(wells) == 2
    assert wells[1][0] - wells[0][2] >= rule["nwell.space.other"] - 1e-9
    assert wells[0][0] >= rule["nwell.space.other"] / 2 - 1e-9
    core = layout._RowPlan(kit).core_well
    assert width + core - wells[1][2] >= rule["nwell.space.other"] - 1e-9


def test_column_passes_the_tap_ring_check(kit, tmp_path):
    path = tmp_path / "rwl_driver.gds"
    write_gds(rwl_driver(kit), path)
    name, regions = check_gds(path, kit.NAME)
    assert name == "rwl_driver" and regions >= SLICES * 14


def test_two_nets_overlapping_in_one_slot_fail(monkeypatch, kit):
    slots = dict(layout.SLOTS)
    slots["b"] = slots["a"]
    monkeypatch.setattr(layout, "SLOTS", slots)
    with pytest.raises(DescriptionError, match="tracks overlap"):
        rwl_driver_slice(kit)


def test_odd_output_fingers_fail(monkeypatch, kit):
    sizes = dict(sizing.SIZES[kit.NAME])
    w, l, _ = sizes["pout"]
    sizes["pout"] = (w, l, 3)
    monkeypatch.setitem(sizing.SIZES, kit.NAME, sizes)
    with pytest.raises(DescriptionError, match="even number of fingers"):
        rwl_driver_slice(kit)


def test_unequal_cascode_and_pull_down_fail(monkeypatch, kit):
    sizes = dict(sizing.SIZES[kit.NAME])
    w, l, fingers = sizes["cb"]
    sizes["cb"] = (w + 0.2, l, fingers)
    monkeypatch.setitem(sizing.SIZES, kit.NAME, sizes)
    with pytest.raises(DescriptionError, match="equally wide"):
        rwl_driver_slice(kit)


# ------------------------------------------------------------------------------
#  Seam with the core
# ------------------------------------------------------------------------------

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")


def _gap(box, other):
    dx = max(other[0] - box[2], box[0] - other[2], 0)
    dy = max(other[1] - box[3], box[1] - other[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def core_with_driver(kit):
    """gc_core_4x4 with the driver column left of it, slice k beside row k of the tile.

    Row 0 is a dummy row, whose RWL sits on GND and whose WWL tracks sit on
    VDD, so slice 0's lines take those names and slice k's lines the names
    of active row k - 1.
    """
    from rhomemtile.cells.core import gc_core_4x4
    from rhomemtile.description import Cell

    core = gc_core_4x4(kit)
    column = rwl_driver(kit)
    cap = rwl_driver_cap(kit).anchors["size"][1]
    width = column.anchors["size"][0]
    nets = {"RWL0": "GND", "WWLE0": "VDD", "WWLO0": "VDD"}
    for row in range(1, SLICES):
        nets.update({f"{name}{row}": f"{name}{row - 1}" for name in ("RWL", "WWLE", "WWLO")})
    for row in range(SLICES):
        nets[f"SEL{row}"] = f"SEL{row}"
    whole = Cell("gc_core_4x4_rwl_driver", kit)
    whole.place(core, 0, 0)
    whole.place(column, -width, -cap, nets=nets)
    return whole, len(core.shapes)


def test_seam_with_the_core_keeps_nets_apart(kit):
    whole, count = core_with_driver(kit)
    core, driver = whole.shapes[:count], whole.shapes[count:]
    for layer in CONDUCTORS:
        space = kit.RULES[f"{layer}.space"]
        near = [s for s in core if s.layer == layer and s.box[0] < 2 * space]
        edge = [s for s in driver if s.layer == layer and s.box[2] > -2 * space]
        clashes = [(s, o) for s in edge for o in near if s.net != o.net and _gap(s.box, o.box) < space - 1e-9]
        assert not clashes, (layer, clashes[:3])


def test_seam_joins_the_word_lines(kit):
    whole, count = core_with_driver(kit)
    core, driver = whole.shapes[:count], whole.shapes[count:]
    for net, layer in [(f"RWL{row}", "met1") for row in range(SLICES - 1)] + \
            [(f"{name}{row}", "met3") for name in ("WWLE", "WWLO") for row in range(SLICES - 1)]:
        left = [s.box for s in driver if s.layer == layer and s.net == net and s.box[2] == pytest.approx(0.0)]
        right = [s.box for s in core if s.layer == layer and s.net == net and s.box[0] == pytest.approx(0.0)]
        assert left and right, net
        assert any(a[1] == pytest.approx(b[1]) and a[3] == pytest.approx(b[3]) for a in left for b in right), net


def test_seam_keeps_the_wells_apart(kit):
    whole, count = core_with_driver(kit)
    rule = kit.RULES
    core = [s.box for s in whole.shapes[:count] if s.layer == "nwell"]
    driver = [s.box for s in whole.shapes[count:] if s.layer == "nwell"]
    nearest = min(_gap(box, other) for box in driver for other in core)
    assert nearest >= rule["nwell.space.other"] - 1e-9
