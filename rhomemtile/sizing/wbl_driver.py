# ==============================================================================
#  wbl_driver.py   hand sizing of the write bit-line driver
# ==============================================================================

from rhomemtile.sizing.wwl_driver import row_schematic, table_fingers, table_sizes

# ------------------------------------------------------------------------------
#  Topology
# ------------------------------------------------------------------------------

# A NAND of WE and D makes wblb, and an inverter drives WBL from it. While
# WE is asserted WBL follows D. Between writes WE is low and WBL rests at
# ground, because the extracted cells hold far longer with WBL at ground than
# at VDD in the retention bench, on both kits.
#
#   name   kind    drain   gate   source  body
DEVICES = (
    ("pwe",  "pmos", "wblb", "WE",   "VDD",  "VDD"),
    ("pd",   "pmos", "wblb", "D",    "VDD",  "VDD"),
    ("nwe",  "nmos", "wblb", "WE",   "m",    "GND"),
    ("nd",   "nmos", "m",    "D",    "GND",  "GND"),
    ("pout", "pmos", "WBL",  "wblb", "VDD",  "VDD"),
    ("nout", "nmos", "WBL",  "wblb", "GND",  "GND"),
)

PORTS = ("D", "WE", "WBL", "VDD", "GND")

# ------------------------------------------------------------------------------
#  Load
# ------------------------------------------------------------------------------

# Every cell of a column, the two dummy-row cells included, has the drain of
# PW on WBL.
COLUMN_CELLS = 18

# ------------------------------------------------------------------------------
#  Sizes, total W and L in um, and fingers as drawn
# ------------------------------------------------------------------------------

# The NMOS share one diffusion strip and the PMOS another, so each strip has
# one W. On SKY130 the pfet_01v8 is the weak side at ss and -40 C, so the
# PMOS strip is three times as wide there.
SIZES = {
    "sky130": {
        "pwe":  (3.00, 0.15, 1),
        "pd":   (3.00, 0.15, 1),
        "nwe":  (1.00, 0.15, 1),
        "nd":   (1.00, 0.15, 1),
        "pout": (3.00, 0.15, 1),
        "nout": (1.00, 0.15, 1),
    },
    "sg13g2": {
        "pwe":  (1.00, 0.13, 1),
        "pd":   (1.00, 0.13, 1),
        "nwe":  (1.00, 0.13, 1),
        "nd":   (1.00, 0.13, 1),
        "pout": (1.00, 0.13, 1),
        "nout": (1.00, 0.13, 1),
    },
}


def driver_sizes(kit_name):
    return table_sizes(SIZES, kit_name)


def driver_fingers(kit_name):
    return table_fingers(SIZES, kit_name)


def row_ports(columns=4):
    """The drawn row's ports. The sense outputs pass through on the RBL track."""
    return [f"{name}{column}" for name in ("D", "WBL", "SO") for column in range(columns)] + ["WE", "VDD", "GND"]


def schematic(kit, columns=4):
    """Subcircuit of a driver row from the sizing table, with the ports of the drawn row."""
    return row_schematic(kit, "wbl_driver", DEVICES, SIZES[kit.NAME], row_ports(columns), ("WE", "VDD", "GND"),
                         columns)
