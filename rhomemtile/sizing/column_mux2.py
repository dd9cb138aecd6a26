# ==============================================================================
#  column_mux2.py   hand sizing of the 2:1 column mux and read latch
# ==============================================================================

from rhomemtile.sizing.wwl_driver import row_schematic, table_fingers, table_sizes

# ------------------------------------------------------------------------------
#  Topology
# ------------------------------------------------------------------------------

# Two transmission gates pass the sense output of the even (SOE) or the odd
# column (SOO) to y, the odd one while CS is asserted. A transmission gate
# passes y to z while RE is asserted, and z drives the inverter zb. When RE
# falls the input gate opens and a clocked inverter from zb closes the loop,
# so z holds the read bit however the sense output drifts afterwards. The
# output inverter drives Q, which equals the selected sense output.
#
# The sense outputs are logic levels, and the transmission gates pass full
# swings. No RBL level reaches this cell.
#
#   name   kind    drain   gate   source  body
DEVICES = (
    ("pcs",  "pmos", "csb",  "CS",   "VDD",  "VDD"),
    ("ncs",  "nmos", "csb",  "CS",   "GND",  "GND"),
    ("pre",  "pmos", "reb",  "RE",   "VDD",  "VDD"),
    ("nre",  "nmos", "reb",  "RE",   "GND",  "GND"),
    ("ne",   "nmos", "y",    "csb",  "SOE",  "GND"),
    ("pe",   "pmos", "y",    "CS",   "SOE",  "VDD"),
    ("no",   "nmos", "y",    "CS",   "SOO",  "GND"),
    ("po",   "pmos", "y",    "csb",  "SOO",  "VDD"),
    ("nl",   "nmos", "z",    "RE",   "y",    "GND"),
    ("pl",   "pmos", "z",    "reb",  "y",    "VDD"),
    ("pq",   "pmos", "zb",   "z",    "VDD",  "VDD"),
    ("nq",   "nmos", "zb",   "z",    "GND",  "GND"),
    ("pf1",  "pmos", "f1",   "zb",   "VDD",  "VDD"),
    ("pf2",  "pmos", "z",    "RE",   "f1",   "VDD"),
    ("nf2",  "nmos", "z",    "reb",  "f2",   "GND"),
    ("nf1",  "nmos", "f2",   "zb",   "GND",  "GND"),
    ("pout", "pmos", "Q",    "zb",   "VDD",  "VDD"),
    ("nout", "nmos", "Q",    "zb",   "GND",  "GND"),
)

PORTS = ("SOE", "SOO", "CS", "RE", "Q", "VDD", "GND")

# ------------------------------------------------------------------------------
#  Sizes, total W and L in um, and fingers as drawn
# ------------------------------------------------------------------------------

# Every NMOS of a slice has one W and every PMOS another, because they share
# diffusion strips. Nothing here fights: the feedback is open while the input
# gate conducts. On SKY130 the extracted row at the least widths took 5.2 ns
# from CS to Q at ss and -40 C, where the pfet_01v8 has little overdrive at
# 1.08 V, so both widths are doubled there.
SIZES = {
    "sky130": {name: ((1.68 if kind == "pmos" else 0.84), 0.15, 1) for name, kind, *_ in DEVICES},
    "sg13g2": {name: ((0.60 if kind == "pmos" else 0.30), 0.13, 1) for name, kind, *_ in DEVICES},
}


def mux_sizes(kit_name):
    return table_sizes(SIZES, kit_name)


def mux_fingers(kit_name):
    return table_fingers(SIZES, kit_name)


def row_ports(pairs=4):
    """The drawn row's ports. The write data of each pair passes through to both write drivers."""
    return [f"{name}{pair}" for name in ("SOE", "SOO", "D", "Q") for pair in range(pairs)] + \
           ["CS", "RE", "VDD", "GND"]


def schematic(kit, pairs=4):
    """Subcircuit of a mux row from the sizing table, with the ports of the drawn row."""
    return row_schematic(kit, "column_mux2", DEVICES, SIZES[kit.NAME], row_ports(pairs), ("CS", "RE", "VDD", "GND"), pairs)
