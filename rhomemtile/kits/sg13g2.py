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
