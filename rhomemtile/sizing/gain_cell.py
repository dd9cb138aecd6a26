# ==============================================================================
#  gain_cell.py   hand sizing of the 2T and 4T gain cells
# ==============================================================================

from rhomemtile.kits import KITS, get_kit

# ------------------------------------------------------------------------------
#  SKY130 sizes, in um
# ------------------------------------------------------------------------------

# PW and PB share one diffusion stack, so they must be drawn at one size.
SKY130_SIZES = {
    "PW": {"w": 0.42, "l": 0.15},
    "PB": {"w": 0.42, "l": 0.15},
    "PF": {"w": 0.42, "l": 0.15},
    "PR": {"w": 0.84, "l": 0.15},
}

# ------------------------------------------------------------------------------
#  SKY130 measured constants
# ------------------------------------------------------------------------------

# Source and drain extension past the gate, contacted (licon.11 + licon.1 + licon.5c)
DIFFUSION_EXTENSION = 0.285

# pfet_01v8, W 0.42 um, drain at 0.1 V, gate, source and well at VDD, 85 C.
# From benches/characterise/pfet_leakage.cir at tt (1.20 V) and ff (1.32 V).
OFF_CURRENT_TT_PA = {0.15: 275.3, 0.20: 30.89, 0.30: 2.034, 0.50: 0.3049}
OFF_CURRENT_FF_PA = {0.15: 1826.0, 0.20: 129.9, 0.30: 5.225, 0.50: 0.3249}

# One contacted p+ diffusion of W 0.42 um reverse biased to the well, 85 C.
# The model gives the same figure at tt and ff. From pfet_leakage.cir.
JUNCTION_LEAKAGE_PA = 0.2687

# Gate capacitance at the '0' hold bias, 85 C, ff. From gain_cell_hold.cir.
GATE_CAPACITANCE_PR_FF = 0.489
GATE_CAPACITANCE_PF_FF = 0.224

# Hold figures of the chosen sizes at 85 C, per corner.
#   vdd      supply of the corner, V
#   zero     written '0' after WWL returns to VDD, worse of 2T and 4T, V
#            (benches/characterise/gain_cell_write.cir, 10 ns write)
#   c_2t     SN capacitance, smaller of the values at zero and VDD/2, fF
#   c_4t     the same for the 4T cell, fF
#   i_2t     leakage into a held '0', larger of the values at zero and VDD/2, pA
#   i_4t     the same for the 4T cell, pA
#            (benches/characterise/gain_cell_hold.cir, WBL at VDD)
SKY130_HOLD = {
    #        vdd    zero    c_2t    c_4t    i_2t     i_4t
    "tt": (1.20, 0.1274, 0.6988, 0.8912, 269.0,  0.2692),
    "ss": (1.08, 0.1043, 0.7020, 0.8993, 34.33,  0.2687),
    "ff": (1.32, 0.1512, 0.6997, 0.8846, 1737.0, 0.2700),
    "sf": (1.20, 0.2570, 0.7353, 0.9484, 10.01,  0.2686),
    "fs": (1.20, 0.1108, 0.6750, 0.8500, 3283.0, 0.2714),
}

CORNERS = tuple(SKY130_HOLD)

# ------------------------------------------------------------------------------
#  SG13G2 sizes, in um
# ------------------------------------------------------------------------------

# PW and PB share one diffusion stack, so they must be drawn at one size.
SG13G2_SIZES = {
    "PW": {"w": 0.15, "l": 0.20},
    "PB": {"w": 0.15, "l": 0.20},
    "PF": {"w": 0.15, "l": 0.13},
    "PR": {"w": 0.84, "l": 0.50},
}

# ------------------------------------------------------------------------------
#  SG13G2 measured constants
# ------------------------------------------------------------------------------

# Source and drain extension past the gate, contacted (Cnt.f + Cnt.a + Cnt.c)
SG13G2_DIFFUSION_EXTENSION = 0.34

# sg13_lv_pmos, W 0.15 um, drain at 0.1 V, gate, source and well at VDD, 85 C.
# From benches/characterise/pfet_leakage.cir at tt (1.20 V) and ff (1.32 V).
SG13G2_OFF_CURRENT_TT_PA = {0.13: 38.52, 0.15: 46.06, 0.20: 42.02, 0.30: 26.45, 0.50: 13.92}
SG13G2_OFF_CURRENT_FF_PA = {0.13: 657.1, 0.15: 596.0, 0.20: 421.6, 0.30: 236.5, 0.50: 120.1}

# One contacted p+ diffusion of W 0.15 um reverse biased to the well, 85 C.
# The model grows it with W alone, so AD and PD do not change it. From pfet_leakage.cir.
SG13G2_JUNCTION_LEAKAGE_PA = {"tt": 0.7155, "ff": 0.8589}

# Gate current of PR (0.84 / 0.50) with SN at 1.2 V, RWL and RBL at ground, 85 C.
# It does not change with L. From pfet_gate.cir.
SG13G2_GATE_CURRENT_PR_PA = {"tt": 2.170, "ff": 7.640}

# Gate capacitance at the '0' hold bias, 85 C, ff. From gain_cell_hold.cir.
SG13G2_GATE_CAPACITANCE_PR_FF = 1.421
SG13G2_GATE_CAPACITANCE_PF_FF = 0.149

# Hold figures of the chosen sizes at 85 C, per corner, in the columns of
# SKY130_HOLD. The '0' is written by the 2 ns pulse of the benches.
SG13G2_HOLD = {
    #        vdd    zero    c_2t    c_4t    i_2t     i_4t
    "tt": (1.20, 0.2628, 1.487,  1.600,  40.35,  0.4922),
    "ss": (1.08, 0.2094, 1.479,  1.605,  4.708,  0.5076),
    "ff": (1.32, 0.3057, 1.495,  1.586,  404.1,  0.1337),
    "sf": (1.20, 0.2257, 1.500,  1.595,  130.0,  0.4805),
    "fs": (1.20, 0.2947, 1.475,  1.599,  13.76,  0.4959),
}

# ------------------------------------------------------------------------------
#  Tables of each kit
# ------------------------------------------------------------------------------

SIZES = {"sky130": SKY130_SIZES, "sg13g2": SG13G2_SIZES}
HOLD  = {"sky130": SKY130_HOLD, "sg13g2": SG13G2_HOLD}

# ------------------------------------------------------------------------------
#  Equations
# ------------------------------------------------------------------------------


def retention_estimate_ms(capacitance_ff, swing_v, leakage_pa):
    """Time for a constant leakage to move the storage node by the swing."""
    if leakage_pa <= 0:
        raise ValueError("leakage must be positive")
    return capacitance_ff * 1e-15 * swing_v / (leakage_pa * 1e-12) * 1e3


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


# ------------------------------------------------------------------------------
#  Kit lookup
# ------------------------------------------------------------------------------


def _check_kit(kit_name):
    sized = ", ".join(sorted(SIZES))
    if isinstance(kit_name, str) and kit_name in SIZES:
        return get_kit(kit_name)
    if isinstance(kit_name, str) and kit_name in KITS:
        raise ValueError(f"no gain-cell sizing for kit '{kit_name}' yet, only for {sized}")
    raise ValueError(f"unknown kit '{kit_name}': sizing exists for {sized}")


def size_cells(kit_name):
    kit = _check_kit(kit_name)
    sizes = {name: dict(size) for name, size in SIZES[kit_name].items()}

    for name, size in sizes.items():
        if size["w"] < kit.W_MIN or size["l"] < kit.L_MIN:
            raise ValueError(f"{name} is below the {kit.TITLE} minimum device size")
        if not (on_grid(size["w"], kit.GRID) and on_grid(size["l"], kit.GRID)):
            raise ValueError(f"{name} is off the {kit.GRID} um grid")
    return sizes


def cell_figures(kit_name, corner="ff"):
    """SN capacitance, leakage and C dV / I retention at 85 C for one corner.

    The swing runs from the written '0' to VDD/2, because the '1' settles
    above mid-supply and the '0' decides the crossing.
    """
    kit = _check_kit(kit_name)
    if kit_name not in HOLD:
        raise ValueError(f"no hold figures for kit '{kit_name}' yet")
    hold = HOLD[kit_name]
    if corner not in hold:
        raise ValueError(f"unknown corner '{corner}': the corners are {', '.join(hold)}")
    vdd, zero, c_2t, c_4t, i_2t, i_4t = hold[corner]
    swing = vdd / 2 - zero
    t_2t = retention_estimate_ms(c_2t, swing, i_2t)
    t_4t = retention_estimate_ms(c_4t, swing, i_4t)

    return {
        "corner":        corner,
        "temp_c":        85,
        "vdd_v":         vdd,
        "vneg_v":        round(kit.vneg(vdd), 4),
        "v_zero_v":      zero,
        "swing_v":       round(swing, 4),
        "c_sn_2t_ff":    c_2t,
        "c_sn_4t_ff":    c_4t,
        "i_leak_2t_pa":  i_2t,
        "i_leak_4t_pa":  i_4t,
        "t_ret_2t_ms":   t_2t,
        "t_ret_4t_ms":   t_4t,
        "ratio_4t_2t":   t_4t / t_2t,
    }


def corner_figures(kit_name):
    _check_kit(kit_name)
    if kit_name not in HOLD:
        raise ValueError(f"no hold figures for kit '{kit_name}' yet")
    return [cell_figures(kit_name, corner) for corner in HOLD[kit_name]]
