# ==============================================================================
#  build.py   writes the GDS and netlists of every cell
# ==============================================================================

from pathlib import Path

from rhomemtile.benches import retention_deck
from rhomemtile.cells.bitcells import (gc2t_bitcell, gc4t_bitcell, gc4t_bitcell_odd, gc4t_dummy_column,
                                      gc4t_dummy_column_odd, gc4t_dummy_corner, gc4t_dummy_row)
from rhomemtile.cells.column_mux2 import column_mux2, column_mux2_slice
from rhomemtile.cells.core import gc_core_4x4
from rhomemtile.cells.rbl_predischarge import rbl_predischarge, rbl_predischarge_slice
from rhomemtile.cells.rwl_driver import rwl_driver, rwl_driver_slice
from rhomemtile.cells.wbl_driver import wbl_driver, wbl_driver_slice
from rhomemtile.cells.wwl_driver import wwl_driver, wwl_driver_slice
from rhomemtile.description import netlist, write_gds
from rhomemtile.kits import get_kit

BITCELLS = {
    "gc4t_bitcell":          gc4t_bitcell,
    "gc4t_bitcell_odd":      gc4t_bitcell_odd,
    "gc4t_dummy_row":        gc4t_dummy_row,
    "gc4t_dummy_column":     gc4t_dummy_column,
    "gc4t_dummy_column_odd": gc4t_dummy_column_odd,
    "gc4t_dummy_corner":     gc4t_dummy_corner,
    "gc2t_bitcell":          gc2t_bitcell,
    "gc_core_4x4":           gc_core_4x4,
}

# Cells with tap rings, which `make check-taps` checks
PERIPHERY = {
    "wwl_driver":       wwl_driver,
    "rwl_driver":       rwl_driver,
    "rbl_predischarge": rbl_predischarge,
    "wbl_driver":       wbl_driver,
    "column_mux2":      column_mux2,
}

CELLS = {**BITCELLS, **PERIPHERY}

# One slice of each periphery cell, as the tiler places it at the core's pitch
SLICE_CELLS = {
    "wwl_driver":       wwl_driver_slice,
    "rwl_driver":       rwl_driver_slice,
    "rbl_predischarge": rbl_predischarge_slice,
    "wbl_driver":       wbl_driver_slice,
    "column_mux2":      column_mux2_slice,
}


def build(kit_name, out="build", cells=None, sizes=None):
    kit = get_kit(kit_name)
    root = Path(out) / kit.NAME

    # describe everything before the first file is written
    described = [BITCELLS[name](kit, sizes=sizes) if name in BITCELLS else CELLS[name](kit)
                 for name in cells or CELLS]
    deck = retention_deck(kit, {"4t": gc4t_bitcell(kit, sizes), "2t": gc2t_bitcell(kit, sizes)})

    for folder in ("gds", "spice", "benches"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for cell in described:
        write_gds(cell, root / "gds" / f"{cell.name}.gds")
        text = f"* {cell.name}, written by rhomemtile from its cell description\n" + netlist(cell)
        (root / "spice" / f"{cell.name}.spice").write_text(text)
    (root / "benches" / "retention.cir").write_text(deck)
    return described
