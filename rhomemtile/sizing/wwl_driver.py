# ==============================================================================
#  wwl_driver.py   hand sizing of the write word-line driver
# ==============================================================================

from rhomemtile.kits import KITS

# ------------------------------------------------------------------------------
#  Topology
# ------------------------------------------------------------------------------

# An inverter in the VDD domain makes selb, the complement of the select. The
# output inverter between VDD and VNEG is driven by gn, which must go down to
# VNEG to turn the output NMOS off and which also gives the output PMOS its
# whole VDD - VNEG of drive. gn comes from an inverter between VDD and VNEG
# driven by selb. In hold selb is at VDD, its NMOS holds gn at VNEG and its
# PMOS is off, so nothing conducts. In a write selb is at ground, its PMOS
# pulls gn up, and its NMOS, with only |VNEG| on its gate, is long and narrow
# so that it loses. That NMOS then conducts until the write ends, which is the
# select-state current printed by the driver study.
#
# The NMOS of the VNEG inverter and of the output sit in the isolated p-well
# at VNEG, and the NMOS of the select inverter in the substrate at ground.
#
#   name     kind    drain   gate    source  body
DEVICES = (
    ("pin",    "pmos", "selb", "sel",  "VDD",  "VDD"),
    ("nin",    "nmos", "selb", "sel",  "GND",  "GND"),
    ("pshift", "pmos", "gn",   "selb", "VDD",  "VDD"),
    ("nshift", "nmos", "gn",   "selb", "VNEG", "VNEG"),
    ("pout",   "pmos", "WWL",  "gn",   "VDD",  "VDD"),
    ("nout",   "nmos", "WWL",  "gn",   "VNEG", "VNEG"),
)

PORTS = ("sel", "WWL", "VDD", "VNEG", "GND")

# ------------------------------------------------------------------------------
#  Load
# ------------------------------------------------------------------------------

# A half row of the 16x16 array: 8 cells, each with the gates of PW and PB on WWL
HALF_ROW_CELLS = 8

# ------------------------------------------------------------------------------
#  Sizes, W and L in um
# ------------------------------------------------------------------------------

# The VNEG inverter is ratioed, its PMOS against an NMOS with |VNEG| on its
# gate, at sf and 85 C where that NMOS is strongest. The output pair is sized
# for a WWL edge near 0.1 ns into the half row.
SIZES = {
    "sky130": {
        "pin":    (1.00, 0.15),
        "nin":    (0.50, 0.15),
        "pshift": (2.00, 0.15),
        "nshift": (0.42, 0.50),
        "pout":   (2.00, 0.15),
        "nout":   (1.00, 0.15),
    },
    "sg13g2": {
        "pin":    (0.80, 0.13),
        "nin":    (0.40, 0.13),
        "pshift": (1.60, 0.13),
        "nshift": (0.30, 0.50),
        "pout":   (1.60, 0.13),
        "nout":   (0.80, 0.13),
    },
}


def driver_sizes(kit_name):
    if kit_name not in KITS:
        raise ValueError(f"no kit {kit_name}")
    return dict(SIZES[kit_name])


def edge_estimate_ps(resistance_ohm, load_ff):
    """Time for an RC edge to go from 10% to 90% of its swing, 2.2 RC (ln 9)."""
    if resistance_ohm <= 0 or load_ff <= 0:
        raise ValueError("resistance and load must be positive")
    return 2.2 * resistance_ohm * load_ff * 1e-3
