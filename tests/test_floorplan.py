# ==============================================================================
#  test_floorplan.py   slice pitches against the array bitcell
# ==============================================================================

from pathlib import Path

import pytest

from rhomemtile.build import CELLS, SLICE_CELLS
from rhomemtile.cells.bitcells import (gc4t_bitcell, gc4t_bitcell_odd, gc4t_dummy_column, gc4t_dummy_column_odd,
                                       gc4t_dummy_corner, gc4t_dummy_row)
from rhomemtile.description import Cell
from rhomemtile.floorplan import SLICES, FloorplanError, check_slice, pitches, slice_pitch

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def _stand_in(kit, width, height):
    cell = Cell("stand_in", kit)
    cell.box("met1", 0, 0, width, height, net="VDD")
    cell.anchors["size"] = (width, height)
    return cell


def test_pitches_come_from_the_array_bitcell(kit):
    width, height = gc4t_bitcell(kit).anchors["size"]
    assert pitches(kit) == {"row": height, "column": width}


def test_every_array_variant_has_the_core_pitch(kit):
    for maker in (gc4t_bitcell_odd, gc4t_dummy_row, gc4t_dummy_column, gc4t_dummy_column_odd, gc4t_dummy_corner):
        assert maker(kit).anchors["size"] == pytest.approx(gc4t_bitcell(kit).anchors["size"]), maker.__name__


@pytest.mark.parametrize("kind", sorted(SLICES))
def test_slice_at_its_pitch_passes(kit, kind):
    dimension, wanted = slice_pitch(kit, kind)
    size = (wanted, 7.0) if dimension == "width" else (7.0, wanted)
    assert check_slice(kit, kind, _stand_in(kit, *size)) == pytest.approx(wanted)


@pytest.mark.parametrize("kind", ["wwl_driver", "sense_trim"])
@pytest.mark.parametrize("step", [-1, 1])
def test_slice_one_grid_off_its_pitch_fails(kit, kind, step):
    dimension, wanted = slice_pitch(kit, kind)
    off = wanted + step * kit.GRID
    size = (off, 7.0) if dimension == "width" else (7.0, off)
    with pytest.raises(FloorplanError, match=f"must be {wanted:.3f} um in {dimension}"):
        check_slice(kit, kind, _stand_in(kit, *size))


def test_mux_takes_two_columns(kit):
    column = pitches(kit)["column"]
    assert slice_pitch(kit, "column_mux2") == ("width", pytest.approx(2 * column))
    with pytest.raises(FloorplanError):
        check_slice(kit, "column_mux2", _stand_in(kit, column, 7.0))


def test_unknown_kind_and_missing_size_fail(kit):
    with pytest.raises(FloorplanError, match="not a slice kind"):
        slice_pitch(kit, "nokind")
    cell = _stand_in(kit, 1.0, 1.0)
    del cell.anchors["size"]
    with pytest.raises(FloorplanError, match="no size"):
        check_slice(kit, "rwl_driver", cell)


# ------------------------------------------------------------------------------
#  Every built slice kind at its pitch
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(SLICES))
def test_built_slice_meets_its_pitch(kit, kind):
    if kind not in CELLS:
        pending = PENDING.read_text()
        assert f"gc_{kit.NAME}:drc:{kind} " in pending, f"{kind} is neither built nor pending"
        return
    assert kind in SLICE_CELLS, f"{kind} is built but has no slice"
    check_slice(kit, kind, SLICE_CELLS[kind](kit))


def test_signed_off_periphery_is_four_slices_and_two_caps(kit):
    for kind, maker in SLICE_CELLS.items():
        whole = CELLS[kind](kit)
        piece = maker(kit)
        slices = [key for key in whole.anchors if key.startswith("s") and key.endswith("_size")]
        assert len(slices) == 4, kind

        # row slices stack upwards, column slices to the right
        along = 1 if SLICES[kind][0] == "height" else 0
        caps = whole.anchors["size"][along] - 4 * piece.anchors["size"][along]
        assert whole.anchors["size"][1 - along] == pytest.approx(piece.anchors["size"][1 - along]), kind
        assert caps > 0, kind
