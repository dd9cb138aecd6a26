# ==============================================================================
#  wbl_driver.py   hand sizing of the write bit-line driver
# ==============================================================================

from rhomemtile.sizing.wwl_driver import table_fingers, table_sizes

# ------------------------------------------------------------------------------
#  Topology
# ------------------------------------------------------------------------------

# An inverter makes db from the write data D, and a NAND of WE and db drives
# WBL. While WE is asserted WBL follows D. Between writes WE is low and WBL
# rests at VDD, the level at which WWL also rests, so PW of an unselected
# cell holding '1' sees no drain to source voltage. A held '0' keeps BN near
# ground through PF, whatever WBL does.
#
#   name   kind    drain   gate   source  body
DEVICES = (
    ("pin",  "pmos", "db",   "D",   "VDD",  "VDD"),
    ("nin",  "nmos", "db",   "D",   "GND",  "GND"),
    ("pwe",  "pmos", "WBL",  "WE",  "VDD",  "VDD"),
    ("pd",   "pmos", "WBL",  "db",  "VDD",  "VDD"),
    ("nwe",  "nmos", "m",    "WE",  "GND",  "GND"),
    ("nd",   "nmos", "WBL",  "db",  "m",    "GND"),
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
# one W. On SKY130 a 1 um pfet_01v8 carried about a quarter of the current of
# the series pull-down at ss and -40 C, and WBL rose to 90% in 2.8 ns, so
# the PMOS strip is three times as wide there. On SG13G2 the two pulls
# differ by about 10% at 1 um.
SIZES = {
    "sky130": {
        "pin": (3.00, 0.15, 1),
        "nin": (1.00, 0.15, 1),
        "pwe": (3.00, 0.15, 1),
        "pd":  (3.00, 0.15, 1),
        "nwe": (1.00, 0.15, 1),
        "nd":  (1.00, 0.15, 1),
    },
    "sg13g2": {
        "pin": (1.00, 0.13, 1),
        "nin": (1.00, 0.13, 1),
        "pwe": (1.00, 0.13, 1),
        "pd":  (1.00, 0.13, 1),
        "nwe": (1.00, 0.13, 1),
        "nd":  (1.00, 0.13, 1),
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
    sizes = SIZES[kit.NAME]
    lines = [f".subckt wbl_driver {' '.join(row_ports(columns))}"]
    rails = ("WE", "VDD", "GND")
    for column in range(columns):
        for name, kind, *nets in DEVICES:
            w, l, fingers = sizes[name]
            mapped = [net if net in rails else f"{net}{column}" for net in nets]
            model = kit.PMOS if kind == "pmos" else kit.NMOS
            lines.append(f"X{name}{column} {' '.join(mapped)} {model} {kit.device_sizes(w / fingers, l, fingers)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
