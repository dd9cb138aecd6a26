# ==============================================================================
#  core.py   bitcell core inside its ring of dummy cells
# ==============================================================================

from rhomemtile.cells.bitcells import (gc4t_bitcell, gc4t_bitcell_odd, gc4t_dummy_column, gc4t_dummy_column_odd,
                                       gc4t_dummy_corner, gc4t_dummy_row)
from rhomemtile.primitives import array


def core_nets(rows, cols):
    """Ports of a core: bit lines per column, then both half-row WWLs and RWL per row."""
    return ([f"WBL{col}" for col in range(cols)] + [f"RBL{col}" for col in range(cols)]
            + [f"WWLE{row}" for row in range(rows)] + [f"WWLO{row}" for row in range(rows)]
            + [f"RWL{row}" for row in range(rows)] + ["VDD", "GND"])


def gc_core(kit, rows, cols, sizes=None, name=None):
    """rows x cols 4T cells, even columns on WWLE and odd ones on WWLO, in a dummy ring.

    The dummy rows tie their word lines to the rails. The dummy columns
    connect to the word lines like the core's cells, with WBL on VDD and
    RBL on GND.
    """
    cells = {maker.__name__: maker(kit, sizes) for maker in
             (gc4t_bitcell, gc4t_bitcell_odd, gc4t_dummy_row, gc4t_dummy_column, gc4t_dummy_column_odd,
              gc4t_dummy_corner)}

    def pick(row, col):
        edge_row = row in (-1, rows)
        edge_col = col in (-1, cols)
        odd = col % 2 == 1
        rails = {"VDD": "VDD", "GND": "GND"}
        bits = {"WBL": f"WBL{col}", "RBL": f"RBL{col}"}
        words = {"WWL": f"WWLO{row}" if odd else f"WWLE{row}",
                 "WWLP": f"WWLE{row}" if odd else f"WWLO{row}",
                 "RWL": f"RWL{row}"}
        if edge_row and edge_col:
            return cells["gc4t_dummy_corner"], rails
        if edge_row:
            return cells["gc4t_dummy_row"], {**rails, **bits}
        if edge_col:
            return cells["gc4t_dummy_column_odd" if odd else "gc4t_dummy_column"], {**rails, **words}
        return cells["gc4t_bitcell_odd" if odd else "gc4t_bitcell"], {**rails, **bits, **words}

    return array(kit, name or f"gc_core_{rows}x{cols}", pick, rows, cols, ring=True,
                 ports=core_nets(rows, cols))


def gc_core_4x4(kit, sizes=None):
    return gc_core(kit, 4, 4, sizes)
