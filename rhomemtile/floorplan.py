# ==============================================================================
#  floorplan.py   core pitches and the pitch of each slice
# ==============================================================================

from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.description import DescriptionError

# ------------------------------------------------------------------------------
#  Slice kinds
# ------------------------------------------------------------------------------

# kind: (dimension drawn at the pitch, pitch, pitches per slice)
SLICES = {
    "row_decoder":      ("height", "row",    1),
    "wwl_driver":       ("height", "row",    1),
    "rwl_driver":       ("height", "row",    1),
    "rbl_predischarge": ("width",  "column", 1),
    "sense_trim":       ("width",  "column", 1),
    "wbl_driver":       ("width",  "column", 1),
    "column_mux2":      ("width",  "column", 2),
}


class FloorplanError(DescriptionError):
    pass


def pitches(kit, sizes=None):
    """Row and column pitch of the core, from the array bitcell."""
    width, height = gc4t_bitcell(kit, sizes).anchors["size"]
    return {"row": height, "column": width}


def slice_pitch(kit, kind, sizes=None):
    """The dimension that a slice of `kind` must have, and its value in um."""
    if kind not in SLICES:
        raise FloorplanError(f"'{kind}' is not a slice kind: the kinds are {', '.join(sorted(SLICES))}")
    dimension, pitch, count = SLICES[kind]
    return dimension, round(count * pitches(kit, sizes)[pitch], 6)


def check_slice(kit, kind, cell, sizes=None):
    """Fail unless `cell` is exactly as high (row slices) or wide (column slices) as its pitch."""
    dimension, wanted = slice_pitch(kit, kind, sizes)
    size = cell.anchors.get("size")
    if size is None:
        raise FloorplanError(f"{cell.name}: no size, so its pitch cannot be checked")
    found = size[1] if dimension == "height" else size[0]
    if abs(found - wanted) > kit.GRID / 2:
        raise FloorplanError(f"{cell.name}: a {kind} slice must be {wanted:.3f} um in {dimension} on "
                             f"{kit.TITLE}, and it is {found:.3f} um")
    return found
