# ==============================================================================
#  read_path.py   read rails, sense inverter and trim per kit
# ==============================================================================

from rhomemtile.kits import KITS

# ------------------------------------------------------------------------------
#  Read word-line rail
# ------------------------------------------------------------------------------

# VRWL is the source level at which a replica of PR, its gate at gate_v, its
# drain at drain_v and its n-well at VDD, carries current_ua. The rail follows
# the PMOS threshold, so it rises at the cold slow-PMOS points, where the aged
# '0' needs the drive, and falls at the hot fast-PMOS points, where a boost would
# turn PR on under an aged '1'. It never rises above the oxide limit less the
# VNEG margin. Chosen by the write and read path study.
REPLICA = {
    #           gate_v  drain_v  current_ua
    "sky130": (0.80,   0.40,    6.0),
    "sg13g2": (0.70,   0.40,    4.0),
}

# ------------------------------------------------------------------------------
#  Sense inverter and trim, W and L in um
# ------------------------------------------------------------------------------

# Each trim bit switches 1, 2 or 4 unit pairs, a leg with its gate on RBL in
# series with a switch on the code bit, in parallel with the pull-down.
SENSE = {
    "sky130": {
        "pull_up":      (0.42, 0.30),
        "pull_down":    (0.42, 0.15),
        "leg":          (0.42, 0.15),
        "switch":       (0.42, 0.15),
        "predischarge": (0.84, 0.15),
    },
    "sg13g2": {
        "pull_up":      (0.30, 0.26),
        "pull_down":    (0.30, 0.13),
        "leg":          (0.30, 0.13),
        "switch":       (0.30, 0.13),
        "predischarge": (0.60, 0.13),
    },
}

TRIM_WEIGHTS = (1, 2, 4)
MID_CODE     = 0b100
LOAD_FF      = 2.0


def replica_rule(kit_name):
    if kit_name not in KITS:
        raise ValueError(f"no kit {kit_name}")
    return REPLICA[kit_name]


def sense_sizes(kit_name):
    if kit_name not in KITS:
        raise ValueError(f"no kit {kit_name}")
    return dict(SENSE[kit_name])
