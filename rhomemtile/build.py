# ==============================================================================
#  build.py   writes the GDS and netlists of every cell
# ==============================================================================

from pathlib import Path

from rhomemtile.cells.bitcells import gc2t_bitcell, gc4t_bitcell
from rhomemtile.description import netlist, write_gds
from rhomemtile.kits import get_kit

CELLS = {
    "gc4t_bitcell": gc4t_bitcell,
    "gc2t_bitcell": gc2t_bitcell,
}


def build(kit_name, out="build", cells=None):
    kit = get_kit(kit_name)
    root = Path(out) / kit.NAME
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "spice").mkdir(parents=True, exist_ok=True)
    written = []
    for name in cells or CELLS:
        cell = CELLS[name](kit)
        write_gds(cell, root / "gds" / f"{name}.gds")
        text = f"* {name}, written by rhomemtile from its cell description\n" + netlist(cell)
        (root / "spice" / f"{name}.spice").write_text(text)
        written.append(cell)
    return written
