# ==============================================================================
#  test_checks_taps.py   tap ring check on drawn cells of both kits
# ==============================================================================

import subprocess
import sys
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from rhomemtile.checks.taps import TapRingError, check_cell, check_gds, read_top
from rhomemtile.description import Cell, draw, snap, write_gds
from rhomemtile.kits import KitError
from rhomemtile.primitives import mos_stack, tap_ring

# ------------------------------------------------------------------------------
#  Test layouts
# ------------------------------------------------------------------------------

def grown(box, by):
    x1, y1, x2, y2 = box
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def add_stack(cell, kit, kind, dx=0.0, prefix=""):
    """Place a two-gate stack and return the box of its diffusion and poly."""
    body = "VDD" if kind == "pmos" else "VSS"
    stack = mos_stack(kit, kind, 0.42, kit.L_MIN, ["A", "B"], ["X", "Y", "Z"], ["M1", "M2"], body)
    cell.place(stack, dx, 0.0, prefix=prefix)
    x1, y1, x2, y2 = stack.bbox(["diff", "poly"])
    return (x1 + dx, y1, x2 + dx, y2)


def add_ring(cell, kit, tap, box, margin=0.0):
    """Place a tap ring round `box` and return the ring's outer box."""
    ring = tap_ring(kit, tap, grown(box, margin), "VDD" if tap == "n" else "VSS")
    cell.place(ring)
    return (*ring.anchors["outer"], *ring.anchors["outer_top"])


def well_over(cell, kit, outer):
    cell.box("nwell", *grown(outer, kit.RULES["nwell.enclose.ntap"]))


def well_round(cell, kit, outer):
    """An nwell under the ring alone, leaving its inside as substrate."""
    grow = kit.RULES["nwell.enclose.ntap"]
    x1, y1, x2, y2 = grown(outer, grow)
    inner = kit.RULES["tap.height"] + grow
    cell.box("nwell", x1, y1, x2, y1 + 2 * inner)
    cell.box("nwell", x1, y2 - 2 * inner, x2, y2)
    cell.box("nwell", x1, y1, x1 + 2 * inner, y2)
    cell.box("nwell", x2 - 2 * inner, y1, x2, y2)


def ringed(kit, kind, name="ringed"):
    """A stack in a closed ring of its own tap type, and the ring's outer box."""
    cell = Cell(name, kit)
    box = add_stack(cell, kit, kind)
    if kind == "pmos":
        outer = add_ring(cell, kit, "n", box)
        well_over(cell, kit, outer)
    else:
        outer = add_ring(cell, kit, "p", box)
    return cell, outer


def write_with_gap(cell, outer, path):
    """Write the cell with a slit of one grid step cut across the left side of its ring."""
    kit = cell.kit
    layout, top = draw(cell)
    left, bottom, _, top_edge = outer
    middle = snap((bottom + top_edge) / 2, kit.GRID)
    step = kit.GRID
    slit = kdb.DBox(left - step, middle, left + kit.RULES["tap.height"] + step, middle + step)
    index = layout.layer(*kit.LAYERS["tap"])
    taps = kdb.Region(top.shapes(index)) - kdb.Region(slit.to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(taps)
    layout.write(str(path))


def gate_name(cell, kind, prefix=""):
    x, y = cell.anchors[f"{prefix}gate0"]
    return f"{kind} gate at ({x:.3f}, {y:.3f})"


def findings(path, kit):
    with pytest.raises(TapRingError) as failure:
        check_gds(path, kit.NAME)
    return failure.value.findings


# ------------------------------------------------------------------------------
#  Closed rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_closed_ring_of_own_type_passes(kit, kind, tmp_path):
    cell, _ = ringed(kit, kind)
    write_gds(cell, tmp_path / "ringed.gds")
    assert check_gds(tmp_path / "ringed.gds", kit.NAME) == ("ringed", 1)


def test_ring_inside_hierarchy_passes(kit, tmp_path):
    cell, _ = ringed(kit, "nmos", name="leaf")
    layout, leaf = draw(cell)
    parent = layout.create_cell("parent")
    parent.insert(kdb.CellInstArray(leaf.cell_index(), kdb.Trans(kdb.Point(5000, 3000))))
    layout.write(str(tmp_path / "parent.gds"))
    assert check_gds(tmp_path / "parent.gds", kit.NAME) == ("parent", 1)


# ------------------------------------------------------------------------------
#  Open, wrong and absent rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ring_with_one_step_gap_fails(kit, kind, tmp_path):
    cell, outer = ringed(kit, kind)
    write_with_gap(cell, outer, tmp_path / "gap.gds")
    assert findings(tmp_path / "gap.gds", kit) == [f"missing tap ring: ringed {gate_name(cell, kind)}"]


def test_wrong_tap_type_fails_nmos(kit, tmp_path):
    cell = Cell("wrong", kit)
    box = add_stack(cell, kit, "nmos")
    outer = add_ring(cell, kit, "n", box, margin=1.0)
    well_round(cell, kit, outer)
    write_gds(cell, tmp_path / "wrong.gds")
    assert findings(tmp_path / "wrong.gds", kit) == [f"missing tap ring: wrong {gate_name(cell, 'nmos')}"]


def test_wrong_tap_type_fails_pmos(kit, tmp_path):
    cell = Cell("wrong", kit)
    box = add_stack(cell, kit, "pmos")
    cell.box("nwell", *grown(box, kit.RULES["nwell.enclose.pdiff"]))
    add_ring(cell, kit, "p", box, margin=1.0)
    write_gds(cell, tmp_path / "wrong.gds")
    assert findings(tmp_path / "wrong.gds", kit) == [f"missing tap ring: wrong {gate_name(cell, 'pmos')}"]


@pytest.mark.parametrize("enclosed", ["left", "right"])
def test_unringed_one_of_two_is_named(kit, enclosed, tmp_path):
    cell = Cell("pair", kit)
    boxes = {"left": add_stack(cell, kit, "nmos", prefix="left_")}
    boxes["right"] = add_stack(cell, kit, "nmos", dx=boxes["left"][2] + 3.0, prefix="right_")
    add_ring(cell, kit, "p", boxes[enclosed])
    write_gds(cell, tmp_path / "pair.gds")

    bare = "right" if enclosed == "left" else "left"
    found = findings(tmp_path / "pair.gds", kit)
    assert found == [f"missing tap ring: pair {gate_name(cell, 'nmos', bare + '_')}"]
    assert gate_name(cell, "nmos", enclosed + "_") not in found[0]


def test_pmos_outside_nwell_is_untyped(kit, tmp_path):
    cell = Cell("bare", kit)
    box = add_stack(cell, kit, "pmos")
    add_ring(cell, kit, "p", box)
    write_gds(cell, tmp_path / "bare.gds")
    [line] = findings(tmp_path / "bare.gds", kit)
    assert line.startswith("unknown device type: bare gate at ")


def test_cell_without_devices_fails(kit, tmp_path):
    cell = Cell("empty_ring", kit)
    add_ring(cell, kit, "p", (0.0, 0.0, 2.0, 1.0))
    write_gds(cell, tmp_path / "empty.gds")
    assert findings(tmp_path / "empty.gds", kit) == ["no device in empty_ring"]


# ------------------------------------------------------------------------------
#  Files and kits
# ------------------------------------------------------------------------------

def test_garbage_file_fails(kit, tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    [line] = findings(path, kit)
    assert line.startswith(f"cannot read {path}")


def test_missing_file_fails(kit, tmp_path):
    path = tmp_path / "absent.gds"
    assert findings(path, kit) == [f"cannot read {path}: no such file"]


def test_file_without_top_cell_fails(kit, tmp_path):
    kdb.Layout().write(str(tmp_path / "blank.gds"))
    assert findings(tmp_path / "blank.gds", kit) == [f"no top cell in {tmp_path / 'blank.gds'}"]


def test_file_with_two_top_cells_fails(kit, tmp_path):
    first, _ = ringed(kit, "nmos", name="first")
    second, _ = ringed(kit, "nmos", name="second")
    layout, _ = draw(first)
    draw(second, layout)
    layout.write(str(tmp_path / "two.gds"))
    [line] = findings(tmp_path / "two.gds", kit)
    assert line.startswith("2 top cells") and "(first, second)" in line


def test_unknown_kit_fails(sky130, tmp_path):
    cell, _ = ringed(sky130, "nmos")
    write_gds(cell, tmp_path / "ringed.gds")
    with pytest.raises(KitError, match="'nokit'"):
        check_gds(tmp_path / "ringed.gds", "nokit")


def test_kit_without_needed_layer_fails(kit, tmp_path):
    cell, _ = ringed(kit, "nmos")
    write_gds(cell, tmp_path / "ringed.gds")
    layout, top = read_top(tmp_path / "ringed.gds")
    layers = {role: layer for role, layer in kit.LAYERS.items() if role != "psdm"}
    with pytest.raises(KitError, match="'psdm'"):
        check_cell(layout, top, SimpleNamespace(NAME="partial", LAYERS=layers))


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def run(*words):
    return subprocess.run([sys.executable, "-m", "rhomemtile.checks.taps", *words],
                          capture_output=True, text=True)


def test_command_checks_every_file(kit, tmp_path):
    good, _ = ringed(kit, "pmos", name="good")
    write_gds(good, tmp_path / "good.gds")
    bad, outer = ringed(kit, "nmos", name="bad")
    write_with_gap(bad, outer, tmp_path / "bad.gds")

    result = run("--kit", kit.NAME, str(tmp_path / "bad.gds"), str(tmp_path / "good.gds"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"missing tap ring: bad {gate_name(bad, 'nmos')}",
        "tap rings: good ok (1 device regions)",
    ]


def test_command_passes_good_files(kit, tmp_path):
    good, _ = ringed(kit, "nmos", name="good")
    write_gds(good, tmp_path / "good.gds")
    result = run("--kit", kit.NAME, str(tmp_path / "good.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "tap rings: good ok (1 device regions)\n"


def test_command_unknown_kit_is_one_line(tmp_path):
    result = run("--kit", "nokit", str(tmp_path / "any.gds"))
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "'nokit'" in result.stderr
    assert "Traceback" not in result.stderr
