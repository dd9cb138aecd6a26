# ==============================================================================
#  sg13g2.py   IHP SG13G2 layers, rules and devices
# ==============================================================================

import os

NAME  = "sg13g2"
TITLE = "SG13G2"

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_ROOT   = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODEL_DIR  = os.path.join(KIT_ROOT, "libs.tech/ngspice/models")
MODEL_LIB  = os.path.join(MODEL_DIR, "cornerMOSlv.lib")
OSDI_DIR   = os.path.join(KIT_ROOT, "libs.tech/ngspice/osdi")
OSDI       = [os.path.join(OSDI_DIR, "psp103.osdi")]

# The PSP devices are compiled to OSDI, which only this set-up file loads.
SPICEINIT  = os.path.join(KIT_ROOT, "libs.tech/ngspice/.spiceinit")

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"

# The kit's devices are subcircuits, so instances take an X prefix.
DEVICE_PREFIX = "X"

VDD_NOMINAL = 1.2

# VGS of the 1.2 V devices at 125 C, "SG13G2 Process Specification", Sections 2.1 to 2.3
OXIDE_LIMIT = 1.65

# Room left under the oxide limit for WWL undershoot until the oxide rows measure it
VNEG_MARGIN = 0.1

W_MIN = 0.15
L_MIN = 0.13

# ------------------------------------------------------------------------------
#  GDS layers
# ------------------------------------------------------------------------------

# Role names follow the SKY130 stack. SG13G2 has no local interconnect, as
# Cont lands on Metal1, so every metal moves up one: li is Metal1, met1 is
# Metal2, met2 is Metal3 and met3 is Metal4. There is no npc, and n+ takes
# no drawn implant since nSD is the complement of pSD, so those roles draw
# nothing here.
# Outlines go on prBoundary 189/4, as in the kit's standard cells. The dnwell
# role is nBuLay, which isolates a p-well where an NWell ring closes over its
# edge, as the kit's decks find isoPWell.
LAYERS = {
    "nwell":    (31, 0),
    "dnwell":   (32, 0),
    "diff":     (1, 0),
    "tap":      (1, 0),
    "poly":     (5, 0),
    "licon":    (6, 0),
    "li":       (8, 0),
    "mcon":     (19, 0),
    "met1":     (10, 0),
    "via1":     (29, 0),
    "met2":     (30, 0),
    "via2":     (49, 0),
    "met3":     (50, 0),
    "nsdm":     None,
    "psdm":     (14, 0),
    "npc":      None,
    "boundary": (189, 4),
}

LABELS = {
    "li":   (8, 25),
    "met1": (10, 25),
    "met2": (30, 25),
    "met3": (50, 25),
}

PINS = {
    "li":   (8, 2),
    "met1": (10, 2),
    "met2": (30, 2),
    "met3": (50, 2),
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
#  Named as in "SG13G2 Layout Rules", Chapter 5, and its latch-up rules in
#  Section 7.2. The isolated p-well takes the nmosi rules of Section 6.5,
#  which the kit's extra DRC rules check.
# ------------------------------------------------------------------------------

RULES = {
    # wells and diffusion
    "nwell.width":           0.62,   # NW.a
    "nwell.space":           0.62,   # NW.b
    "nwell.space.other":     1.80,   # NW.b1, n-wells on different nets
    "nwell.enclose.pdiff":   0.31,   # NW.c
    "nwell.enclose.ntap":    0.24,   # NW.e
    "diff.width.mos":        0.15,   # Act.a
    "diff.space":            0.21,   # Act.b
    "diff.area":             0.122,  # Act.d
    "tap.height":            0.30,   # Cnt.c on both sides of one Cont
    "implant.enclose.diff":  0.18,   # pSD.c
    "implant.enclose.gate":  0.30,   # pSD.i
    "implant.space.tap":     0.03,   # pSD.d1, with Cnt.g1 met by the Cont inside the tap
    "implant.space.ndiff":   0.18,   # pSD.d, unrelated N+Activ in PWell
    "implant.space.gate":    0.30,   # pSD.j, NFET gate
    "implant.width":         0.31,   # pSD.a
    "implant.space":         0.31,   # pSD.b
    # poly
    "poly.width":            0.13,   # Gat.a
    "poly.space":            0.18,   # Gat.b
    "poly.space.diff":       0.07,   # Gat.d
    "poly.space.tap":        0.07,   # Gat.d
    "diff.extend.gate":      0.23,   # Act.c
    "poly.extend.gate":      0.18,   # Gat.c
    # contact
    "licon.size":            0.16,   # Cnt.a
    "licon.space":           0.18,   # Cnt.b
    "diff.enclose.licon":    0.07,   # Cnt.c
    "diff.enclose.licon.end": 0.07,  # Cnt.c
    "tap.enclose.licon.end": 0.07,   # Cnt.c
    "poly.enclose.licon":    0.07,   # Cnt.d
    "poly.enclose.licon.end": 0.07,  # Cnt.d
    "polylicon.space.pdiff": 0.14,   # Cnt.e, as pSD sets no Cont rule on GatPoly
    "licon.space.gate":      0.11,   # Cnt.f
    "polylicon.space.diff":  0.14,   # Cnt.e
    "npc.enclose.polylicon": 0.0,    # no npc layer
    "npc.width":             0.0,    # no npc layer
    "npc.space":             0.0,    # no npc layer
    # Metal1
    "li.width":              0.16,   # M1.a
    "li.space":              0.18,   # M1.b
    "li.enclose.licon.end":  0.05,   # M1.c1
    "li.area":               0.09,   # M1.d
    # Via1 and Metal2
    "mcon.size":             0.19,   # V1.a
    "mcon.space":            0.22,   # V1.b
    "li.enclose.mcon":       0.01,   # V1.c
    "li.enclose.mcon.end":   0.05,   # V1.c1
    "met1.width":            0.20,   # Mn.a
    "met1.space":            0.21,   # Mn.b
    "met1.enclose.mcon":     0.005,  # Mn.c
    "met1.enclose.mcon.end": 0.05,   # Mn.c1
    "met1.area":             0.144,  # Mn.d
    # Via2 and Metal3
    "via1.size":             0.19,   # Vn.a
    "via1.space":            0.22,   # Vn.b
    "met1.enclose.via1":     0.005,  # Vn.c
    "met1.enclose.via1.end": 0.05,   # Vn.c1
    "met2.width":            0.20,   # Mn.a
    "met2.space":            0.21,   # Mn.b
    "met2.enclose.via1":     0.005,  # Mn.c
    "met2.enclose.via1.end": 0.05,   # Mn.c1
    "met2.area":             0.144,  # Mn.d
    # Via3 and Metal4
    "via2.size":             0.19,   # V3.a
    "via2.space":            0.22,   # V3.b
    "met2.enclose.via2":     0.005,  # V3.c
    "met2.enclose.via2.end": 0.05,   # V3.c1
    "met3.width":            0.20,   # Mn.a
    "met3.space":            0.21,   # Mn.b
    "met3.enclose.via2":     0.005,  # M4.c
    "met3.enclose.via2.end": 0.05,   # M4.c1
    "met3.area":             0.144,  # M4.d
    # isolated p-well over nBuLay
    "dnwell.width":          1.00,   # NBL.a
    "dnwell.space":          1.50,   # NBL.b, same net
    "dnwell.space.other":    3.20,   # NBL.c, PWell between nBuLay on other nets
    "nwell.enclose.dnwell":  0.0,    # no rule
    "nwell.overlap.dnwell":  0.62,   # nmosi.d, NWell AND nBuLay ring width
    "nwell.space.dnwell":    2.20,   # NBL.d, on other nets
    "nwell.nbulay.inset":    1.00,   # nBuLay the deck adds under NWell, shrunk by 1.495 um and grown by 0.495 um
    "dnwell.enclose.diff":   1.24,   # nmosi.b, Activ in the isolated PWell
    "dnwell.space.ndiff":    1.00,   # NBL.e, unrelated N+Activ
    "dnwell.space.pdiff":    0.50,   # NBL.f, unrelated P+Activ
    "nwell.space.ndiff":     0.31,   # NW.d
    "nwell.space.ptap":      0.39,   # nmosi.c, which replaces NW.f in the isolated PWell
    # latch-up
    "tap.distance":          20.0,   # LU.a
}

GRID = 0.005

# ------------------------------------------------------------------------------
#  Simulation
# ------------------------------------------------------------------------------

def model_lines(corner="tt", mismatch=False):
    """ngspice lines that load the models of one process corner."""
    section = f"mos_{corner}_mismatch" if mismatch else f"mos_{corner}"
    return [f".lib {MODEL_LIB} {section}"]


def device_sizes(w, l, fingers=1):
    """Instance parameters as the kit's netlists write them."""
    text = f"w={w * fingers:.3f}u l={l:.3f}u"
    return text + (f" ng={fingers}" if fingers > 1 else "")


def vneg(vdd, margin=VNEG_MARGIN):
    """Underdrive rail that tracks the supply within the oxide limit."""
    return vdd - (OXIDE_LIMIT - margin)
