# ==============================================================================
#  wwl_driver.py   hand sizing of the write word-line driver
# ==============================================================================

from rhomemtile.kits import KITS

# ------------------------------------------------------------------------------
#  Topology
# ------------------------------------------------------------------------------

# An inverter in the VDD domain makes selb, the complement of the select. The
# output inverter between VDD and VNEG is driven by gn, which swings from VNEG
# to VDD. gn is pulled up by pshift, gated by selb, through the cascode pcasc,
# whose gate sits on VNEG, and pulled down by nshift, also gated by selb. In
# hold selb is at VDD, nshift holds gn at VNEG and pshift is off. In a write
# selb is at ground, pshift wins against nshift, which has only |VNEG| on its
# gate, and that ratioed current flows until the write ends.
#
# pcasc keeps the selb edge off gn, because the gate of pshift couples into
# the node between the two PMOS and not into gn. nshift is short and narrow,
# so that its channel charge, dumped into gn as selb falls, stays small. A
# long ratioed NMOS in its place took gn 140 mV under VNEG at sf and -40 C on
# SKY130, past the oxide margin. pshift is long because in hold it carries
# VDD - VNEG, where a pfet_01v8 at L = 0.15 um leaks tens of nA per um at ff
# and 85 C. L = 0.18 um is a bin edge of the model, and the kit's ngspice mode
# gives it more leakage than the default mode.
#
#   name     kind    drain   gate    source  body
DEVICES = (
    ("pin",    "pmos", "selb", "sel",  "VDD",  "VDD"),
    ("nin",    "nmos", "selb", "sel",  "GND",  "GND"),
    ("pshift", "pmos", "m",    "selb", "VDD",  "VDD"),
    ("pcasc",  "pmos", "gn",   "VNEG", "m",    "VDD"),
    ("nshift", "nmos", "gn",   "selb", "VNEG", "VNEG"),
    ("pout",   "pmos", "WWL",  "gn",   "VDD",  "VDD"),
    ("nout",   "nmos", "WWL",  "gn",   "VNEG", "VNEG"),
)

PORTS = ("sel", "WWL", "VDD", "VNEG", "GND")

# ------------------------------------------------------------------------------
#  Load
# ------------------------------------------------------------------------------

# A half row of the 16x16 array holds 8 cells with the gates of PW and PB on
# its WWL. The two dummy-column cells sit on the even half. Each track also
# passes over the cells of the other half, which connect to no device.
HALF_ROW_CELLS = {"E": 10, "O": 8}

# ------------------------------------------------------------------------------
#  Sizes, total W and L in um, and fingers as drawn
# ------------------------------------------------------------------------------

# pshift and pcasc share diffusion strips of two fingers each, so they have
# the same W per finger.
SIZES = {
    "sky130": {
        "pin":    (1.00, 0.15, 1),
        "nin":    (0.42, 0.15, 1),
        "pshift": (6.00, 0.18, 4),
        "pcasc":  (6.00, 0.15, 4),
        "nshift": (0.42, 0.15, 1),
        "pout":   (6.00, 0.15, 4),
        "nout":   (1.50, 0.15, 1),
    },
    "sg13g2": {
        "pin":    (0.30, 0.13, 1),
        "nin":    (0.30, 0.13, 1),
        "pshift": (2.40, 0.18, 2),
        "pcasc":  (2.40, 0.13, 2),
        "nshift": (0.30, 0.13, 1),
        "pout":   (6.40, 0.13, 4),
        "nout":   (2.40, 0.13, 2),
    },
}


def table_sizes(table, kit_name):
    """Total W and L of every device of a sizing table, as the schematic has them."""
    if kit_name not in KITS:
        raise ValueError(f"no kit {kit_name}")
    return {name: (w, l) for name, (w, l, _) in table[kit_name].items()}


def table_fingers(table, kit_name):
    if kit_name not in KITS:
        raise ValueError(f"no kit {kit_name}")
    return {name: fingers for name, (_, _, fingers) in table[kit_name].items()}


def row_schematic(kit, name, devices, sizes, ports, shared, count):
    """Subcircuit of `count` slices from a sizing table, every net but the shared ones taking the slice index."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for index in range(count):
        for device, kind, *nets in devices:
            w, l, fingers = sizes[device]
            mapped = [net if net in shared else f"{net}{index}" for net in nets]
            model = kit.PMOS if kind == "pmos" else kit.NMOS
            lines.append(f"X{device}{index} {' '.join(mapped)} {model} {kit.device_sizes(w / fingers, l, fingers)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def driver_sizes(kit_name):
    return table_sizes(SIZES, kit_name)


def driver_fingers(kit_name):
    return table_fingers(SIZES, kit_name)


def edge_estimate_ps(resistance_ohm, load_ff):
    """Time for an RC edge to go from 10% to 90% of its swing, 2.2 RC (ln 9)."""
    if resistance_ohm <= 0 or load_ff <= 0:
        raise ValueError("resistance and load must be positive")
    return 2.2 * resistance_ohm * load_ff * 1e-3
