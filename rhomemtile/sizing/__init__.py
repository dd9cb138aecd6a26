# ==============================================================================
#  __init__.py   hand sizing of the bitcells
# ==============================================================================

from rhomemtile.sizing.gain_cell import (
    cell_figures,
    corner_figures,
    retention_estimate_ms,
    size_cells,
)

__all__ = ["cell_figures", "corner_figures", "retention_estimate_ms", "size_cells"]
