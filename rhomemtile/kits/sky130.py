# ==============================================================================
#  sky130.py   SkyWater SKY130 layers, rules and devices
# ==============================================================================

import os

NAME  = "sky130"
TITLE = "SKY130"

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
MODEL_LIB = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")
SPICEINIT = None

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"

# The kit's devices are subcircuits, so instances take an X prefix.
DEVICE_PREFIX = "X"

VDD_NOMINAL = 1.2
OXIDE_LIMIT = 1.8

# Room left under the oxide limit for WWL undershoot until the oxide rows measure it
VNEG_MARGIN = 0.1

W_MIN = 0.42
L_MIN = 0.15

# ------------------------------------------------------------------------------
#  GDS layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "dnwell": (64, 18),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "boundary": (235, 4),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}

# Contact cut layer between a lower and an upper conductor
CUTS = {
    ("diff", "li"): "licon",
    ("tap", "li"):  "licon",
    ("poly", "li"): "licon",
    ("li", "met1"): "mcon",
    ("met1", "met2"): "via1",
    ("met2", "met3"): "via2",
}

METAL_STACK = ["li", "met1", "met2", "met3"]

# ------------------------------------------------------------------------------
#  Design rules used by the primitives, in um
#  Named as in "SkyWater SKY130 PDK Design Rules", periphery rules. That
#  document is not under PDK_ROOT, so each value was matched against the
#  kit's Magic tech file and KLayout deck, which quote the rule names.
#  The KLayout deck numbers the dnwell width and space one lower than the
#  document and Magic do (dnwell.1, dnwell.2), and it leaves nwell.5 to Magic.
# ------------------------------------------------------------------------------

RULES = {
    # wells and diffusion
    "nwell.width":           0.84,   # nwell.1
    "nwell.space":           1.27,   # nwell.2a
    "nwell.space.other":     1.27,   # nwell.2a, whatever the nets
    "nwell.enclose.pdiff":   0.18,   # difftap.8
    "nwell.enclose.ntap":    0.18,   # difftap.10
    "diff.width.mos":        0.42,   # difftap.2
    "diff.space":            0.27,   # difftap.3
    "diff.area":             0.0,    # no diffusion area rule
    "tap.height":            0.41,   # licon.7 on both sides of one licon
    "implant.enclose.diff":  0.125,  # psd.5a, nsd.5a
    "implant.enclose.gate":  0.125,  # psd.5a, round the gate's diffusion
    "implant.space.tap":     0.125,  # nsd.5a, psdm abutting the tap's nsdm
    "implant.space.ndiff":   0.125,  # nsd.5a, the device's nsdm abutting the tap's psdm
    "implant.space.gate":    0.125,  # nsd.5a, round the gate's diffusion
    "implant.width":         0.38,   # psdm.2, nsdm.2
    "implant.space":         0.38,   # psdm.1, nsdm.1
    # poly
    "poly.width":            0.15,   # poly.1a
    "poly.space":            0.21,   # poly.2
    "poly.space.diff":       0.075,  # poly.4
    "poly.space.tap":        0.055,  # poly.5
    "diff.extend.gate":      0.25,   # poly.7
    "poly.extend.gate":      0.13,   # poly.8
    # local interconnect contact
    "licon.size":            0.17,   # licon.1
    "licon.space":           0.17,   # licon.2
    "diff.enclose.licon":    0.04,   # licon.5a
    "diff.enclose.licon.end": 0.06,  # licon.5c
    "tap.enclose.licon.end": 0.12,   # licon.7
    "poly.enclose.licon":    0.05,   # licon.8
    "poly.enclose.licon.end": 0.08,  # licon.8a
    "polylicon.space.pdiff": 0.235,  # licon.9 with psd.5a
    "licon.space.gate":      0.055,  # licon.11
    "polylicon.space.diff":  0.19,   # licon.14
    "npc.enclose.polylicon": 0.1,    # npc as Magic grows it round poly licon
    "npc.width":             0.27,   # npc.1
    "npc.space":             0.27,   # npc.2
    # local interconnect
    "li.width":              0.17,   # li.1
    "li.space":              0.17,   # li.3
    "li.enclose.licon.end":  0.08,   # li.5
    "li.area":               0.0561, # li.6
    # mcon and metal 1
    "mcon.size":             0.17,   # ct.1
    "mcon.space":            0.19,   # ct.2
    "li.enclose.mcon":       0.0,    # ct.4
    "li.enclose.mcon.end":   0.0,    # ct.4
    "met1.width":            0.14,   # m1.1
    "met1.space":            0.14,   # m1.2
    "met1.enclose.mcon":     0.03,   # m1.4
    "met1.enclose.mcon.end": 0.06,   # m1.5
    "met1.area":             0.083,  # m1.6
    # via and metal 2
    "via1.size":             0.15,   # via.1a
    "via1.space":            0.17,   # via.2
    "met1.enclose.via1":     0.055,  # via.4a
    "met1.enclose.via1.end": 0.085,  # via.5a
    "met2.width":            0.14,   # m2.1
    "met2.space":            0.14,   # m2.2
    "met2.enclose.via1":     0.055,  # m2.4
    "met2.enclose.via1.end": 0.085,  # m2.5
    "met2.area":             0.0676, # m2.6
    # via2 and metal 3
    "via2.size":             0.2,    # via2.1a
    "via2.space":            0.2,    # via2.2
    "met2.enclose.via2":     0.04,   # via2.4
    "met2.enclose.via2.end": 0.085,  # via2.5
    "met3.width":            0.3,    # m3.1
    "met3.space":            0.3,    # m3.2
    "met3.enclose.via2":     0.065,  # m3.4
    "met3.enclose.via2.end": 0.065,  # m3.4
    "met3.area":             0.24,   # m3.6
    # isolated p-well in deep n-well
    "dnwell.width":          3.0,    # dnwell.2
    "dnwell.space":          6.3,    # dnwell.3
    "dnwell.space.other":    6.3,    # dnwell.3, whatever the nets
    "nwell.enclose.dnwell":  0.4,    # nwell.5
    "nwell.overlap.dnwell":  1.03,   # nwell.6, dnwell round the nwell hole
    "nwell.space.dnwell":    4.5,    # nwell.7, on other nets
    "nwell.nbulay.inset":    0.0,    # no deep well is drawn by the deck under an n-well
    "dnwell.enclose.diff":   0.0,    # no rule, as nwell.6 governs
    "dnwell.space.ndiff":    0.0,    # no rule
    "dnwell.space.pdiff":    0.0,    # dnwell.5 only bars straddling
    "nwell.space.ndiff":     0.34,   # difftap.9
    "nwell.space.ptap":      0.13,   # difftap.11
    # latch-up
    "tap.distance":          15.0,   # LU.3
}

GRID = 0.005

# ------------------------------------------------------------------------------
#  Simulation
# ------------------------------------------------------------------------------

def model_lines(corner="tt", mismatch=False):
    """ngspice lines that load the models of one process corner."""
    section = f"{corner}_mm" if mismatch else corner
    return [f".lib {MODEL_LIB} {section}"]


def device_sizes(w, l, fingers=1):
    """Instance parameters as the kit's netlists write them."""
    text = f"w={w * fingers:.3f} l={l:.3f}"
    return text + (f" nf={fingers}" if fingers > 1 else "")


def vneg(vdd, margin=VNEG_MARGIN):
    """Underdrive rail that tracks the supply within the oxide limit."""
    return vdd - (OXIDE_LIMIT - margin)
