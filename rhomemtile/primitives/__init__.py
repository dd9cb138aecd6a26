# ==============================================================================
#  __init__.py   layout primitives
# ==============================================================================

from rhomemtile.primitives.array import array, stack, tile
from rhomemtile.primitives.mos import mos_stack, contact_rows
from rhomemtile.primitives.tap import tap_strip, tap_ring
from rhomemtile.primitives.via import via_stack
