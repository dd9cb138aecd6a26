# ==============================================================================
#  rwl_driver.py   hand sizing of the read word-line driver
# ==============================================================================

from rhomemtile.sizing.wwl_driver import table_fingers, table_sizes

# ------------------------------------------------------------------------------
#  Topology
# ------------------------------------------------------------------------------

# Two inverters in the VDD domain make selb and seld from the select. A
# cross-coupled level shifter on VRWL turns the select into a and b, a taper
# of two inverters on VRWL follows a, and the output inverter drives RWL
# between ground and VRWL.
#
# The pull-downs of the level shifter reach a and b through NMOS cascodes
# whose gates sit on VDD. Without them the select edge, coupled through the
# input inverter, took selb 0.17 V under ground while b held VRWL, past the
# 1.8 V oxide limit of SKY130 at sf and -40 C.
#
# Each side of the level shifter must stay pulled down until the other side
# has flipped, or the flipping node drags the released one under ground
# through the channel of the PMOS that it gates. On the rise nin is long, so
# selb falls after a has fallen. On the fall the second pull-down of a, gated
# by the delayed select seld, holds a until b has fallen.
#
#   name    kind    drain   gate    source  body
DEVICES = (
    ("pin",   "pmos", "selb", "sel",  "VDD",  "VDD"),
    ("nin",   "nmos", "selb", "sel",  "GND",  "GND"),
    ("pdl",   "pmos", "seld", "selb", "VDD",  "VDD"),
    ("ndl",   "nmos", "seld", "selb", "GND",  "GND"),
    ("ca",    "nmos", "a",    "VDD",  "ma",   "GND"),
    ("n1",    "nmos", "ma",   "sel",  "GND",  "GND"),
    ("cab",   "nmos", "a",    "VDD",  "mab",  "GND"),
    ("n1b",   "nmos", "mab",  "seld", "GND",  "GND"),
    ("cb",    "nmos", "b",    "VDD",  "mb",   "GND"),
    ("n2",    "nmos", "mb",   "selb", "GND",  "GND"),
    ("p1",    "pmos", "a",    "b",    "VRWL", "VRWL"),
    ("p2",    "pmos", "b",    "a",    "VRWL", "VRWL"),
    ("p3",    "pmos", "c",    "a",    "VRWL", "VRWL"),
    ("n3",    "nmos", "c",    "a",    "GND",  "GND"),
    ("p4",    "pmos", "d",    "c",    "VRWL", "VRWL"),
    ("n4",    "nmos", "d",    "c",    "GND",  "GND"),
    ("pout",  "pmos", "RWL",  "d",    "VRWL", "VRWL"),
    ("nout",  "nmos", "RWL",  "d",    "GND",  "GND"),
)

PORTS = ("sel", "RWL", "VDD", "VRWL", "GND")

# ------------------------------------------------------------------------------
#  Load
# ------------------------------------------------------------------------------

# Every cell of a row, the two dummy-column cells included, has its PR source
# on RWL, and every one of them conducts when the row holds '0'.
ROW_CELLS = 18

# ------------------------------------------------------------------------------
#  Sizes, total W and L in um, and fingers as drawn
# ------------------------------------------------------------------------------

# pout is about 24 um on SKY130, so that the row's read current drops RWL by
# about 10 mV when RBL crosses VDD/2 at sf and -40 C. L = 0.18 um there cuts
# its hold leakage at ff and 85 C. The level-shifter PMOS are long so that the
# cascoded pull-downs win at every corner.
SIZES = {
    "sky130": {
        "pin":  (0.84, 0.15, 1),
        "nin":  (0.42, 0.50, 1),
        "pdl":  (0.84, 0.15, 1),
        "ndl":  (0.42, 0.50, 1),
        "ca":   (1.30, 0.15, 1),
        "n1":   (1.30, 0.15, 1),
        "cab":  (1.30, 0.15, 1),
        "n1b":  (1.30, 0.15, 1),
        "cb":   (1.30, 0.15, 1),
        "n2":   (1.30, 0.15, 1),
        "p1":   (0.42, 0.50, 1),
        "p2":   (0.42, 0.50, 1),
        "p3":   (1.00, 0.15, 1),
        "n3":   (0.42, 0.15, 1),
        "p4":   (2.00, 0.15, 2),
        "n4":   (2.60, 0.15, 2),
        "pout": (23.40, 0.18, 18),
        "nout": (2.60, 0.15, 2),
    },
    "sg13g2": {
        "pin":  (0.60, 0.13, 1),
        "nin":  (0.30, 0.50, 1),
        "pdl":  (0.60, 0.13, 1),
        "ndl":  (0.30, 0.50, 1),
        "ca":   (1.00, 0.13, 1),
        "n1":   (1.00, 0.13, 1),
        "cab":  (1.00, 0.13, 1),
        "n1b":  (1.00, 0.13, 1),
        "cb":   (1.00, 0.13, 1),
        "n2":   (1.00, 0.13, 1),
        "p1":   (0.30, 0.50, 1),
        "p2":   (0.30, 0.50, 1),
        "p3":   (1.00, 0.13, 1),
        "n3":   (0.30, 0.13, 1),
        "p4":   (2.00, 0.13, 2),
        "n4":   (2.00, 0.13, 2),
        "pout": (12.00, 0.13, 12),
        "nout": (2.00, 0.13, 2),
    },
}


def driver_sizes(kit_name):
    return table_sizes(SIZES, kit_name)


def driver_fingers(kit_name):
    return table_fingers(SIZES, kit_name)


def column_ports(rows=4):
    """The drawn column's ports. The two write word lines of each row pass through on metal 3."""
    return [f"{name}{row}" for name in ("SEL", "RWL", "WWLE", "WWLO") for row in range(rows)] + ["VDD", "VRWL", "GND"]


def schematic(kit, rows=4):
    """Subcircuit of a driver column from the sizing table, with the ports of the drawn column."""
    sizes = SIZES[kit.NAME]
    lines = [f".subckt rwl_driver {' '.join(column_ports(rows))}"]
    rails = ("VDD", "VRWL", "GND")
    for row in range(rows):
        for name, kind, *nets in DEVICES:
            w, l, fingers = sizes[name]
            mapped = [net if net in rails else f"SEL{row}" if net == "sel" else f"RWL{row}" if net == "RWL"
                      else f"{net}{row}" for net in nets]
            model = kit.PMOS if kind == "pmos" else kit.NMOS
            lines.append(f"X{name}{row} {' '.join(mapped)} {model} {kit.device_sizes(w / fingers, l, fingers)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
