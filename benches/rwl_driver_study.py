# ==============================================================================
#  rwl_driver_study.py   read word-line driver column over ten points
# ==============================================================================

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import write_read_study as column
from wwl_driver_study import own_ground as ground_renamed
from rhomemtile.benches import (GAP, WBL_EDGE, WRITE_PULSE, BenchError, render, wiring_capacitance_ff,
                                write_pulse_times)
from rhomemtile.kits import get_kit
from rhomemtile.sizing import read_path
from rhomemtile.sizing.rwl_driver import ROW_CELLS, column_ports, driver_fingers, driver_sizes, schematic
from rhomemtile.sizing.wwl_driver import edge_estimate_ps

TEMPLATE = ROOT / "benches" / "rwl_driver.cir"
DRIVER = "rwl_driver"
ROWS = 4
FAR = ROW_CELLS - 1

# ------------------------------------------------------------------------------
#  Row wire and column load
# ------------------------------------------------------------------------------

# Metal-1 RWL track of gc4t_bitcell: cell width and track width in um, and the
# typical sheet resistance in ohm per square. SKY130 takes 0.125 ohm/sq from
# the Magic extraction style of sky130A.tech (resist allm1), and SG13G2
# 0.110 ohm/sq from Metal1 RPSQ in parasitics/itf/sg13g2_typ.itf. One segment is
# 2.330 / 0.230 * 0.125 = 1.266 ohm on SKY130 and 3.280 / 0.200 * 0.110 =
# 1.804 ohm on SG13G2.
RWL_TRACK = {
    #          length  width  sheet
    "sky130": (2.330,  0.230, 0.125),
    "sg13g2": (3.280,  0.200, 0.110),
}

# Devices on one RBL (16 PR, pre-discharge, sense input) in fF, from the RBL
# load tables of "Write and Read Path on SKY130", Section 2.3, and "Write and
# Read Path on SG13G2", Section 2.2.
RBL_DEVICES_FF = {
    "sky130": 11.29,
    "sg13g2": 13.54,
}

# ------------------------------------------------------------------------------
#  Junction parameters of PR from the model cards
# ------------------------------------------------------------------------------

# SKY130: pshort_model.40 of sky130_fd_pr__pfet_01v8 (the bin of W 0.84 um,
# L 0.15 um) in combined/continuous/models_fet.spice, BSIM4 with diomod 1 and
# permod 1, so the gate edge is taken off the given perimeter. jsws in A/m,
# jss in A/m^2, tnom in C.
BSIM4_JUNCTION = {"jss": 2.1483e-5, "jsws": 8.04e-10, "njs": 1.3632, "xtis": 5.2, "tnom": 30.0}

# SG13G2: sg13g2_lv_pmos_psp in ngspice/models/sg13g2_moslv_parm.lib, JUNCAP2
# with swjuncap 3, so the gate edge is taken off the given perimeter, per
# bottom (bot), STI edge (sti) and gate edge (gat). Its forward current at
# these biases is the SRH current of the gate edge, whose xjungat of 91 um
# gives a depletion width of about 0.35 mm, so the estimate takes the SRH
# terms as well as the ideal ones. The corner factors on cjor (0.92 to 1.08) are left
# out.
#
#            idsatr      csrh   cjor        vbir    p       phig    xjun
JUNCAP_JUNCTION = {
    "bot": (2.6746e-8,  100.0, 0.00086306,  0.7686, 0.3618, 1.204,  None),
    "sti": (1.1115e-15, 1e-4,  3.1915e-11,  1.7036, 0.2548, 0.8186, 6.292e-8),
    "gat": (0.0,        1e-4,  2.7474e-11,  1.399,  0.6475, 1.65,   9.105e-5),
}
JUNCAP_TRJ           = 21.0
JUNCAP_VBI_LOW       = 0.05
SILICON_PERMITTIVITY = 8.8541878176e-12 * 11.8
BOLTZMANN_EV         = 8.617087e-5
KELVIN               = 273.15

# ------------------------------------------------------------------------------
#  Timing and step
# ------------------------------------------------------------------------------

# The select stays up for 40 ns, because the slowest crossing of the write
# and read path study reads in about 32 ns and the drop is taken when the
# far cell's RBL crosses VDD/2.
WRITE_FALL  = 1e-9
SEL_START   = 8e-9
SEL_EDGE    = 100e-12
SEL_PULSE   = 40e-9
PC_LEAD     = 0.5e-9
PC_EDGE     = 20e-12
TAIL        = 10e-9
TSTEP       = 1e-12
TMAX        = 5e-12
SPARE_STEPS = 5000

# Operating points only: a shunt at every node, as in the wwl_driver study,
# and an absolute tolerance far below the junction current at -40 C.
OP_SHUNT  = 1e14
OP_ABSTOL = 1e-16

# Hold state, in V from the rails
LATCH_MARGIN   = 0.1
RWL_HOLD_LIMIT = 0.05

FIGURES = ("end_s", "steps", "delay_half_ps", "delay_90_ps", "rise_near_ps", "rise_far_ps", "rbl_cross_ns",
           "drop_mv", "overshoot_v", "undershoot_v", "forward_tran_v", "idle_v", "oxide_v", "driver_oxide_v")
HOLD = ("hold_vrwl_na", "latch_high_min_v", "latch_low_max_v", "rwl_hold_max_v")
JUNCTION_REF = ("well_ref_na",)
JUNCTION_ON = ("well_on_na", "forward_v") + tuple(f"rwl_cell{index}_v" for index in range(ROW_CELLS))
OPERATING_POINTS = (("hold", HOLD), ("junction_ref", JUNCTION_REF), ("junction_on", JUNCTION_ON))
PROBE = ("i_column_ua", "c_column_ff")
SELECTED = ("junction_ref", "junction_on", "probe")


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

def column_netlist(kit, signoff, source):
    """The driver column: 'schematic' from the sizing, 'built' by make, 'extracted' by signoff."""
    return own_ground(column.source_netlist(kit, signoff, source, DRIVER, schematic, ROOT))


def own_ground(text):
    return ground_renamed(text, DRIVER)


def column_nets(driver_text):
    """Deck net of every port of the column, in its own port order."""
    ports, _ = column.cell_devices(driver_text, DRIVER)
    wanted = {port: port.lower() for port in column_ports(ROWS) if port != "GND"}
    wanted.update({"VRWL": "vrwl", "VDD": "vdd", "VSSD": "vss"})

    # The write word lines only pass through. Row 0's even track is the
    # row's WWL and its odd track the cells' passing track, both idle at VDD
    # but for the write.
    for port in wanted:
        if port.startswith(("WWLE", "WWLO")):
            wanted[port] = "wwl" if port == "WWLE0" else "vdd"
    if sorted(port.upper() for port in ports) != sorted(wanted):
        raise column.StudyError(f"{DRIVER} has ports {' '.join(ports)}")
    return tuple(wanted[port.upper()] for port in ports)


def cell_rwl(index):
    return f"rwlc{index}"


def load_instances():
    """The cells of row 0, each on its own RBL and its own point of the RWL track."""
    return [(f"xcell{index}", ("wbl", "wwl", f"rbl{index}", cell_rwl(index), "vnw", "0", "vdd"))
            for index in range(ROW_CELLS)]


def segment_ohm(kit):
    length, width, sheet = RWL_TRACK[kit.NAME]
    return sheet * length / width


def rbl_rest_ff(kit, cell_text):
    """Capacitance of the rest of one column on RBL: 15 cells' wiring, the route and the devices."""
    wiring = wiring_capacitance_ff(cell_text, column.CELL, "RBL")
    route = wiring * column.ROWS * (1 + column.RBL_MARGIN)
    return (column.ROWS - 1) * wiring + route + RBL_DEVICES_FF[kit.NAME]


# ------------------------------------------------------------------------------
#  Device pairs and level-shifter nodes
# ------------------------------------------------------------------------------

def instance_pairs(cell_text, name, instances):
    """Gate and other terminal of every MOS in instances of one cell."""
    ports, devices = column.cell_devices(cell_text, name)
    pairs = set()
    for instance, nets in instances:
        mapping = dict(zip(ports, nets))
        for _, terminals, _ in devices:
            drain, gate, source, body = (mapping.get(n, f"{instance}.{n}") for n in terminals)
            pairs.update((column.node(gate), column.node(other)) for other in (drain, source, body))
    return pairs


def oxide_pairs(cell_text, driver_text, nets):
    pairs = instance_pairs(cell_text, column.CELL, load_instances())
    pairs |= instance_pairs(driver_text, DRIVER, [("xcolumn", nets)])
    return sorted((gate, other) for gate, other in pairs if gate != other)


def driver_pairs(driver_text, nets):
    """Gate and other terminal of every MOS of the driver column alone."""
    pairs = instance_pairs(driver_text, DRIVER, [("xcolumn", nets)])
    return sorted((gate, other) for gate, other in pairs if gate != other)


def latch_nodes(kit, driver_text):
    """(high, low) deck nodes of every cross-coupled PMOS pair on VRWL, high as it is in hold.

    The hold side is the one that also gates an NMOS (the first taper stage),
    because in hold it sits at VRWL and keeps RWL at ground.
    """
    _, devices = column.cell_devices(driver_text, DRIVER)
    loads = {}
    nmos_gates = set()
    for _, (drain, gate, source, _), model in devices:
        if model == kit.NMOS:
            nmos_gates.add(gate)
        elif model == kit.PMOS and "VRWL" in (drain, source):
            other = source if drain == "VRWL" else drain
            if other != "VRWL":
                loads.setdefault(other, set()).add(gate)
    pairs = set()
    for one, gates in loads.items():
        for other in gates:
            if other in loads and one in loads[other] and one != other:
                pairs.add(frozenset((one, other)))
    found = []
    for pair in sorted(pairs, key=sorted):
        one, other = sorted(pair)
        high = [net for net in (one, other) if net in nmos_gates]
        if len(high) != 1:
            raise column.StudyError(f"level shifter {one} {other}: cannot tell its hold side")
        low = other if high[0] == one else one
        found.append((f"xcolumn.{high[0]}".lower(), f"xcolumn.{low}".lower()))
    if len(found) != ROWS:
        raise column.StudyError(f"{DRIVER}: {len(found)} cross-coupled pairs on VRWL, expected {ROWS}")
    return found


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def timing():
    times = write_pulse_times("write", WRITE_FALL, WRITE_PULSE)
    times["wbl_fall"] = WRITE_FALL - GAP / 4
    times["hold"] = times["write_high"] + GAP
    times["select"] = SEL_START
    times["pc_low"] = SEL_START - PC_LEAD
    times["pc_fall"] = times["pc_low"] - PC_EDGE
    times["release"] = SEL_START + SEL_PULSE
    times["stop"] = times["release"] + SEL_EDGE + TAIL
    return times


def sources(times, state="read", level=None):
    """PWL points of WWL, WBL and PC; the selected points open the write path with WBL at `level`."""
    if state in SELECTED:
        return {"wwl": "0 0", "wbl": f"0 {level:.4f}", "pc": "0 0"}
    write = [(0, "{vdd}"), (times["write_fall"], "{vdd}"), (times["write_low"], "{vneg}"),
             (times["write_rise"], "{vneg}"), (times["write_high"], "{vdd}")]
    wbl = [(0, "{vdd}"), (times["wbl_fall"], "{vdd}"), (times["wbl_fall"] + WBL_EDGE, "0"),
           (times["hold"], "0"), (times["hold"] + WBL_EDGE, "{vdd}")]
    pc = [(0, "{vdd}"), (times["pc_fall"], "{vdd}"), (times["pc_low"], "0")]
    return {"wwl": column.pwl(write), "wbl": column.pwl(wbl), "pc": column.pwl(pc)}


def select_sources(times, state):
    """Row 0's select pulsed for the read or held high for a selected point, and every other select low."""
    lines_ = []
    for row in range(ROWS):
        if row == 0 and state == "read":
            points = [(0, "0"), (times["select"], "0"), (times["select"] + SEL_EDGE, "{vdd}"),
                      (times["release"], "{vdd}"), (times["release"] + SEL_EDGE, "0")]
            lines_.append(f"vsel{row} sel{row} 0 pwl({column.pwl(points)})")
        elif row == 0 and state in SELECTED:
            lines_.append(f"vsel{row} sel{row} 0 {{vdd}}")
        else:
            lines_.append(f"vsel{row} sel{row} 0 0")
    return "\n".join(lines_)


def measures(vdd, vrwl, times):
    half, low, high = f"{vdd / 2:.4f}", f"{0.1 * vrwl:.4f}", f"{0.9 * vrwl:.4f}"
    far, rbl = cell_rwl(FAR), f"rbl{FAR}"
    release, stop = column.exact(times["release"]), column.exact(times["stop"])
    text = [f"meas tran sel_rise when v(sel0)={half} rise=1",
            f"meas tran near_10 when v(rwl0)={low} rise=1",
            f"meas tran near_90 when v(rwl0)={high} rise=1",
            f"meas tran far_half when v({far})={half} rise=1",
            f"meas tran far_10 when v({far})={low} rise=1",
            f"meas tran far_90 when v({far})={high} rise=1",
            f"meas tran rbl_cross when v({rbl})={half} rise=1",
            f"meas tran far_at_cross find v({far}) at=rbl_cross",
            "let delay_half_ps = (far_half - sel_rise) * 1e12",
            "let delay_90_ps = (far_90 - sel_rise) * 1e12",
            "let rise_near_ps = (near_90 - near_10) * 1e12",
            "let rise_far_ps = (far_90 - far_10) * 1e12",
            "let rbl_cross_ns = (rbl_cross - sel_rise) * 1e9",
            f"let drop_mv = ({vrwl:.4f} - far_at_cross) * 1e3",
            "print delay_half_ps delay_90_ps rise_near_ps rise_far_ps rbl_cross_ns drop_mv",
            "",
            "* Excursions past the rails while selected and after the release",
            f"meas tran near_max max v(rwl0) from={column.exact(times['select'])} to={stop}",
            f"meas tran far_max max v({far}) from={column.exact(times['select'])} to={stop}",
            f"meas tran near_min min v(rwl0) from={release} to={stop}",
            f"meas tran far_min min v({far}) from={release} to={stop}",
            f"let overshoot_v = near_max - {vrwl:.4f}",
            f"if far_max - {vrwl:.4f} > overshoot_v",
            f"  let overshoot_v = far_max - {vrwl:.4f}",
            "end",
            "let undershoot_v = -near_min",
            "if -far_min > undershoot_v",
            "  let undershoot_v = -far_min",
            "end",
            f"let forward_tran_v = near_max - {vdd:.4f}",
            "if far_max > near_max",
            f"  let forward_tran_v = far_max - {vdd:.4f}",
            "end",
            "print overshoot_v undershoot_v forward_tran_v",
            "",
            "* Rows held at ground",
            "let idle_v = 0"]
    for row in range(1, ROWS):
        text += [f"let line_v = vecmax(abs(v(rwl{row})))", "if line_v > idle_v", "  let idle_v = line_v", "end"]
    text.append("print idle_v")
    return "\n".join(text)


def deck(kit, cell_text, driver_text, corner, vdd, temp, vrwl, state="read"):
    """The deck of one point in one state: the read transient, or the circuit of an operating point."""
    column.check_ports(cell_text)
    nets = column_nets(driver_text)
    instances = load_instances()
    pairs = oxide_pairs(cell_text, driver_text, nets)
    times = timing()
    rest = rbl_rest_ff(kit, cell_text)
    segment = segment_ohm(kit)
    sizes = read_path.sense_sizes(kit.NAME)

    wire = [f"rseg0 rwl0 {cell_rwl(0)} {segment:.4f}"]
    wire += [f"rseg{index} {cell_rwl(index - 1)} {cell_rwl(index)} {segment:.4f}" for index in range(1, ROW_CELLS)]
    loads = []
    for index in range(ROW_CELLS):
        loads.append(f"crbl{index} rbl{index} 0 {rest:.2f}f")
        loads.append(column.device_line(kit, f"pre{index}", (f"rbl{index}", "pc", "0", "0"), kit.NMOS,
                                        *sizes["predischarge"]))
    ties = []
    if state in SELECTED:
        ties += ["* RBLs held at ground"] + [f"vrbl{index} rbl{index} 0 0" for index in range(ROW_CELLS)]
    if state == "probe":
        ties += ["", "* Driver output held at half swing", f"vprobe rwl0 0 dc {vrwl / 2:.4f} ac 1"]

    watched = {"sel0", "rwl0", cell_rwl(FAR), f"rbl{FAR}", "vdd", "vrwl"} | {f"rwl{row}" for row in range(ROWS)}
    saved = sorted({n for pair in pairs for n in pair if n != "0"} | watched)
    length, width, sheet = RWL_TRACK[kit.NAME]
    values = {
        "kit_title":    kit.TITLE,
        "corner":       corner,
        "temp":         temp,
        "vdd":          f"{vdd:.2f}",
        "vneg":         f"{kit.vneg(vdd):.4f}",
        "vrwl":         f"{vdd if state == 'junction_ref' else vrwl:.4f}",
        "models":       "\n".join(kit.model_lines(corner)),
        "selects":      select_sources(times, state),
        "column":       f"xcolumn {' '.join(nets)} {DRIVER}",
        "segment_note": f"{length:.3f} um of {width:.3f} um metal 1 at {sheet:.3f} ohm/sq",
        "wire":         "\n".join(wire),
        "cells":        "\n".join(f"{name} {' '.join(n)} {column.CELL}" for name, n in instances),
        "rbl_rest_ff":  f"{rest:.2f}",
        "rbl_note":     "which count the cell's own PR and the pre-discharge twice",
        "rbl_loads":    "\n".join(loads),
        "rbl_ties":     "\n".join(ties),
        "saved":        " ".join(f"v({n})" for n in saved),
        "step_bound":   2 * math.ceil(times["stop"] / TMAX) + SPARE_STEPS,
        "tstep":        column.instant(TSTEP),
        "tstop":        column.exact(times["stop"]),
        "tmax":         column.instant(TMAX),
        "measures":     measures(vdd, vrwl, times),
        "oxide":        column.oxide_lines(pairs),
        "driver_oxide": column.oxide_lines(driver_pairs(driver_text, nets)).replace("oxide_v", "driver_oxide_v"),
    }
    values.update(sources(times, state, vrwl))
    return render(TEMPLATE.read_text(), values)


def op_deck(kit, cell_text, driver_text, corner, vdd, temp, vrwl, state):
    """Operating point in hold, or with row 0 selected and every RBL at ground.

    With row 0 selected the write path is open with WBL at VRWL, so that SN
    sits at VRWL and PR carries no channel current, whose impact-ionisation
    current would flow into the n-well as well. The junction current is the
    n-well current with the rail at VRWL less that with the rail at VDD, where
    the PR sources on RWL are at zero bias and every other junction is as
    before. The probe point holds the driver output at half swing, for the
    output PMOS current and the load on RWL0.
    """
    text = deck(kit, cell_text, driver_text, corner, vdd, temp, vrwl, state)
    head = [f".option rshunt={OP_SHUNT:g} abstol={OP_ABSTOL:g}", ".control", "set num_threads=1", "op"]
    if state == "hold":
        lines_ = ["let hold_vrwl_na = -i(vrwl) * 1e9 / 4", "let rwl_hold_max_v = vecmax(abs(v(rwl0)))"]
        for row in range(1, ROWS):
            lines_ += [f"if abs(v(rwl{row})) > rwl_hold_max_v", f"  let rwl_hold_max_v = abs(v(rwl{row}))", "end"]
        latches = latch_nodes(kit, driver_text)
        lines_.append(f"let latch_high_min_v = v({latches[0][0]})")
        lines_.append(f"let latch_low_max_v = v({latches[0][1]})")
        for high, low in latches[1:]:
            lines_ += [f"if v({high}) < latch_high_min_v", f"  let latch_high_min_v = v({high})", "end",
                       f"if v({low}) > latch_low_max_v", f"  let latch_low_max_v = v({low})", "end"]
        lines_.append("print " + " ".join(HOLD))
    elif state == "junction_ref":
        lines_ = ["let well_ref_na = i(vnw) * 1e9", "print " + " ".join(JUNCTION_REF)]
    elif state == "junction_on":
        lines_ = ["let well_on_na = i(vnw) * 1e9", f"let forward_v = v({cell_rwl(0)}) - v(vnw)"]
        for index in range(ROW_CELLS):
            node = cell_rwl(index)
            lines_ += [f"let rwl_cell{index}_v = v({node})", f"if v({node}) - v(vnw) > forward_v",
                       f"  let forward_v = v({node}) - v(vnw)", "end"]
        lines_.append("print " + " ".join(JUNCTION_ON))
    elif state == "probe":
        lines_ = ["let i_column_ua = i(vprobe) * 1e6", "print i_column_ua", "ac lin 1 1meg 1meg",
                  "let c_column_ff = abs(imag(i(vprobe))) / (2 * pi * 1e6) * 1e15", "print c_column_ff"]
    else:
        raise column.StudyError(f"no operating point state {state}")
    return text[:text.index(".control")] + "\n".join(head + lines_ + [".endc", ".end"])


# ------------------------------------------------------------------------------
#  One point
# ------------------------------------------------------------------------------

def check_hold(figures, vrwl, folder):
    """The level shifter must hold its side on VRWL high and the other low, with every RWL at ground."""
    if figures["latch_high_min_v"] < vrwl - LATCH_MARGIN or figures["latch_low_max_v"] > LATCH_MARGIN:
        raise column.StudyError(f"{folder}: level shifter not in hold ({figures['latch_high_min_v']:.3f} V, "
                                f"{figures['latch_low_max_v']:.3f} V)")
    if figures["rwl_hold_max_v"] > RWL_HOLD_LIMIT:
        raise column.StudyError(f"{folder}: an RWL is at {figures['rwl_hold_max_v']:.3f} V in hold")


def run(kit, cell_text, driver_text, folder, corner, vdd, temp, vrwl):
    folder = Path(folder)
    cells = cell_text + "\n" + driver_text
    stdout = column.ngspice(kit, deck(kit, cell_text, driver_text, corner, vdd, temp, vrwl), folder / "tran",
                            cells)
    figures = column.parse(stdout, FIGURES)
    if not math.isclose(figures["end_s"], timing()["stop"], rel_tol=1e-9):
        raise column.StudyError(f"{folder}: transient ended at {figures['end_s']:g} s")

    for state, names in OPERATING_POINTS:
        stdout = column.ngspice(kit, op_deck(kit, cell_text, driver_text, corner, vdd, temp, vrwl, state),
                                folder / state, cells)
        if "stepping failed" in (folder / state / "run.log").read_text():
            raise column.StudyError(f"{folder}: the {state} operating point needed the transient fallback")
        figures.update(column.parse(stdout, names))
    check_hold(figures, vrwl, folder)
    figures["junction_na"] = figures["well_on_na"] - figures["well_ref_na"]
    figures["vrwl_v"] = vrwl
    return figures


def point(kit, cell_text, driver_text, out, corner, vdd, temp):
    folder = Path(out) / column.point_name(corner, temp, vdd)
    vrwl, _ = column.rail(kit, cell_text, folder / "rail", corner, vdd, temp, column.default_design(kit))
    return run(kit, cell_text, driver_text, folder, corner, vdd, temp, vrwl)


# ------------------------------------------------------------------------------
#  Limits and worst values
# ------------------------------------------------------------------------------

WORST = (("delay_half_ps", max), ("delay_90_ps", max), ("drop_mv", max), ("overshoot_v", max),
         ("undershoot_v", max), ("oxide_v", max), ("hold_vrwl_na", max), ("forward_v", max), ("junction_na", max))


def worst(rows, name, pick=max):
    """The row with the worst value of one figure, by `pick`."""
    if not rows:
        raise column.StudyError(f"no rows for {name}")
    return pick(rows, key=lambda row: row[name])


def oxide_verdict(kit, rows):
    """The row of the largest oxide_v, and whether it is within the kit's limit."""
    row = worst(rows, "oxide_v")
    return row, row["oxide_v"] <= kit.OXIDE_LIMIT


def summary(rows):
    lines_ = []
    for name, pick in WORST:
        row = worst(rows, name, pick)
        lines_.append(f"worst {name} = {row[name]:.4g} at {row['corner']} {row['temp']} C")
    return "\n".join(lines_)


# ------------------------------------------------------------------------------
#  Hand estimates
# ------------------------------------------------------------------------------

def pr_junction(cell_text):
    """Area in um^2, perimeter and width in um of the PR terminal on RWL, from the extracted cell."""
    terminals, _, parameters = column.pr_line(cell_text)
    values = dict(field.split("=", 1) for field in parameters.split() if "=" in field)
    side = "d" if terminals[0] == "RWL" else "s"

    def number(key):
        match = re.fullmatch(r"([0-9.eE+-]+)([a-z]?)", values.get(key, ""))
        if not match or match.group(2) not in column.SCALE:
            raise column.StudyError(f"PR: {key} = {values.get(key)} not understood")
        return float(match.group(1)) * column.SCALE[match.group(2)]

    return number(f"a{side}"), number(f"p{side}"), number("w")


def band_gap_drop(kelvin):
    return 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)


def bsim4_junction_a(area_um2, side_um, temp, bias):
    """Current of one BSIM4 junction (diomod 1) at forward bias in V and temp in C."""
    card = BSIM4_JUNCTION
    kelvin, nominal = temp + KELVIN, card["tnom"] + KELVIN
    thermal = BOLTZMANN_EV * kelvin
    exponent = ((1.16 - band_gap_drop(nominal)) / (BOLTZMANN_EV * nominal)
                - (1.16 - band_gap_drop(kelvin)) / thermal + card["xtis"] * math.log(kelvin / nominal)) / card["njs"]
    saturation = (area_um2 * 1e-12 * card["jss"] + side_um * 1e-6 * card["jsws"]) * math.exp(exponent)
    return saturation * math.expm1(bias / (card["njs"] * thermal))


def juncap_junction_a(area_um2, side_um, gate_um, temp, bias):
    """Ideal and SRH current of one JUNCAP2 junction at forward bias in V and temp in C."""
    kelvin, reference = temp + KELVIN, JUNCAP_TRJ + KELVIN
    thermal, thermal_reference = BOLTZMANN_EV * kelvin, BOLTZMANN_EV * reference
    ratio = kelvin / reference
    parts = {}
    for name, (_, _, cjor, vbir, _, phig, xjun) in JUNCAP_JUNCTION.items():
        factor = ratio ** 1.5 * math.exp(0.5 * ((phig - band_gap_drop(reference)) / thermal_reference
                                                - (phig - band_gap_drop(kelvin)) / thermal))
        built_in = vbir * ratio - 2 * thermal * math.log(factor)
        built_in += thermal * math.log1p(math.exp((JUNCAP_VBI_LOW - built_in) / thermal))
        depletion = SILICON_PERMITTIVITY / cjor * (xjun if xjun else 1.0)
        parts[name] = (factor, built_in, depletion)

    half = math.exp(bias / (2 * thermal))
    two_psi = 2 * thermal * math.log(2 + 1 / half + math.sqrt((1 / half + 1) * (1 / half + 3)))
    limit = min(built_in for _, built_in, _ in parts.values()) - two_psi
    junction_v = 0.5 * (bias + limit - math.sqrt((bias - limit) ** 2 + 4 * thermal ** 2))

    sizes = {"bot": area_um2 * 1e-12, "sti": side_um * 1e-6, "gat": gate_um * 1e-6}
    total = 0.0
    for name, (idsatr, csrh, _, vbir, grading, _, _) in JUNCAP_JUNCTION.items():
        factor, built_in, depletion = parts[name]
        step = 1 - math.sqrt(1 - two_psi / (built_in - junction_v))
        width = step + (step * step * math.log(step) / (1 - step) + step) * (1 - 2 * grading)
        depth = depletion * ((built_in - junction_v) / vbir) ** grading
        ideal = idsatr * factor * factor * (half * half - 1)
        srh = csrh * factor * (half - 1) * depth * width
        total += (ideal + srh) * sizes[name]
    return total


def junction_a(kit, area_um2, perimeter_um, width_um, temp, bias):
    """Forward current of one PR junction on RWL, the gate edge taken off the perimeter."""
    side = max(perimeter_um - width_um, 0.0)
    if kit.NAME == "sky130":
        return bsim4_junction_a(area_um2, side, temp, bias)
    if kit.NAME == "sg13g2":
        return juncap_junction_a(area_um2, side, width_um, temp, bias)
    raise column.StudyError(f"no junction parameters for kit {kit.NAME}")


def hand_junction(kit, cell_text, figures, vdd, temp):
    """Forward current in nA of the row's PR junctions, each at its own RWL level from the selected point."""
    area, perimeter, width = pr_junction(cell_text)
    total = sum(junction_a(kit, area, perimeter, width, temp, figures[f"rwl_cell{index}_v"] - vdd)
                for index in range(ROW_CELLS))
    if not total > 0:
        raise column.StudyError(f"hand junction current {total:g} A at {figures['forward_v']:+.3f} V is not forward")
    return {"area_um2": area, "perimeter_um": perimeter, "width_um": width, "forward_v": figures["forward_v"],
            "hand_na": total * 1e9, "simulated_na": figures["junction_na"],
            "ratio": figures["junction_na"] / (total * 1e9)}


def hand_deck(kit, cell_text, corner, vdd, temp, vrwl):
    """Output PMOS current at half swing, and the load of the row with the output pair, by AC."""
    sizes = driver_sizes(kit.NAME)
    fingers = driver_fingers(kit.NAME)
    pout = kit.device_sizes(sizes["pout"][0] / fingers["pout"], sizes["pout"][1], fingers["pout"])
    nout = kit.device_sizes(sizes["nout"][0] / fingers["nout"], sizes["nout"][1], fingers["nout"])
    lines_ = [f"* RWL load and output PMOS at {kit.TITLE}, {corner}, {temp} C",
              *kit.model_lines(corner), f".temp {temp}", ".include cells.spice",
              f"vdd vdd 0 {vdd:.2f}", f"vrwl vrwl 0 {vrwl:.4f}", "vd d 0 0", "vprobe vrwl src 0",
              f"vrow row 0 dc {vrwl / 2:.4f} ac 1",
              f"{kit.DEVICE_PREFIX}pout row d src vrwl {kit.PMOS} {pout}",
              f"{kit.DEVICE_PREFIX}nout row d 0 0 {kit.NMOS} {nout}"]
    lines_ += [f"xcell{index} vdd vdd 0 row vdd 0 vdd {column.CELL}" for index in range(ROW_CELLS)]
    lines_ += [".control", "set num_threads=1", "op", "let i_out_ua = i(vprobe) * 1e6", "print i_out_ua",
               "ac lin 1 1meg 1meg", "let c_row_ff = abs(imag(i(vrow))) / (2 * pi * 1e6) * 1e15",
               "print c_row_ff", ".endc", ".end"]
    return "\n".join(lines_)


def step_deck(kit, cell_text, corner, vdd, temp, vrwl):
    """The output pair alone into the row and its wire, its gate stepped from VRWL to ground in 10 ps."""
    text = hand_deck(kit, cell_text, corner, vdd, temp, vrwl)
    body = text[:text.index(".control")]
    body = re.sub(r"(?m)^vrow .*\n", "", body)
    body = re.sub(r"(?m)^vd .*$", f"vd d 0 pwl(0 {vrwl:.4f} 1n {vrwl:.4f} 1.01n 0)", body)
    segment = segment_ohm(kit)
    body = re.sub(r"(?m)^xcell(\d+) vdd vdd 0 row ", lambda m: f"xcell{m.group(1)} vdd vdd 0 {cell_rwl(int(m.group(1)))} ",
                  body)
    wire = [f"rseg0 row {cell_rwl(0)} {segment:.4f}"]
    wire += [f"rseg{index} {cell_rwl(index - 1)} {cell_rwl(index)} {segment:.4f}" for index in range(1, ROW_CELLS)]
    far = cell_rwl(FAR)
    return body + "\n".join(wire + [".control", "set num_threads=1", "tran 1p 3n",
                                    f"meas tran near_10 when v(row)={0.1 * vrwl:.4f} rise=1",
                                    f"meas tran near_90 when v(row)={0.9 * vrwl:.4f} rise=1",
                                    f"meas tran far_10 when v({far})={0.1 * vrwl:.4f} rise=1",
                                    f"meas tran far_90 when v({far})={0.9 * vrwl:.4f} rise=1",
                                    "let step_near_ps = (near_90 - near_10) * 1e12",
                                    "let step_far_ps = (far_90 - far_10) * 1e12",
                                    "print step_near_ps step_far_ps", ".endc", ".end"])


def hand_rise(kit, cell_text, driver_text, folder, corner, vdd, temp, vrwl):
    """2.2 R C for the RWL rise from 10% to 90% at the driver output, and at the far end with the
    Elmore sum of the track segments added.

    R and C come from the column itself, selected with its output held at half
    swing, so C holds the row, the output drains and any extracted wiring. The
    stepped output pair checks the estimate on the pair alone, without the
    gate edge that the taper gives in the column.
    """
    folder = Path(folder)
    cells = cell_text + "\n" + driver_text
    stdout = column.ngspice(kit, op_deck(kit, cell_text, driver_text, corner, vdd, temp, vrwl, "probe"),
                            folder / "column", cells)
    probe = column.parse(stdout, PROBE)
    stdout = column.ngspice(kit, hand_deck(kit, cell_text, corner, vdd, temp, vrwl), folder / "pair", cell_text)
    pair = column.parse(stdout, ("i_out_ua", "c_row_ff"))
    for name, value in (*probe.items(), *pair.items()):
        if not value > 0:
            raise column.StudyError(f"{folder}: {name} = {value:g} must be positive")
    stepped = column.parse(column.ngspice(kit, step_deck(kit, cell_text, corner, vdd, temp, vrwl),
                                          folder / "step", cell_text), ("step_near_ps", "step_far_ps"))

    elmore = segment_ohm(kit) * pair["c_row_ff"] / ROW_CELLS * ROW_CELLS * (ROW_CELLS + 1) / 2 * 1e-3
    resistance = (vrwl / 2) / (probe["i_column_ua"] * 1e-6)
    near = edge_estimate_ps(resistance, probe["c_column_ff"])
    pair_resistance = (vrwl / 2) / (pair["i_out_ua"] * 1e-6)
    pair_near = edge_estimate_ps(pair_resistance, pair["c_row_ff"])
    return {"i_column_ua": probe["i_column_ua"], "r_on_ohm": resistance, "c_column_ff": probe["c_column_ff"],
            "wire_ohm": segment_ohm(kit) * ROW_CELLS, "hand_near_ps": near, "hand_far_ps": near + 2.2 * elmore,
            "i_pair_ua": pair["i_out_ua"], "c_pair_ff": pair["c_row_ff"], "pair_near_ps": pair_near,
            "pair_far_ps": pair_near + 2.2 * elmore, "step_near_ps": stepped["step_near_ps"],
            "step_far_ps": stepped["step_far_ps"], "step_near_ratio": stepped["step_near_ps"] / pair_near,
            "step_far_ratio": stepped["step_far_ps"] / (pair_near + 2.2 * elmore)}


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def table(rows):
    lines_ = ["| corner | temp (°C) | VDD (V) | VRWL (V) | delay VDD/2 (ps) | delay 90% (ps) | rise far (ps) | "
              "drop (mV) | RBL at VDD/2 (ns) | overshoot (mV) | undershoot (mV) | held rows (mV) | oxide_v (V) | "
              "driver oxide_v (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines_.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {row['vrwl_v']:.3f} | "
                      f"{row['delay_half_ps']:.1f} | {row['delay_90_ps']:.1f} | {row['rise_far_ps']:.1f} | "
                      f"{row['drop_mv']:.2f} | {row['rbl_cross_ns']:.2f} | {row['overshoot_v'] * 1e3:.1f} | "
                      f"{row['undershoot_v'] * 1e3:.1f} | {row['idle_v'] * 1e3:.1f} | {row['oxide_v']:.3f} | "
                      f"{row['driver_oxide_v']:.3f} |")
    return "\n".join(lines_)


def current_table(rows):
    lines_ = ["| corner | temp (°C) | VDD (V) | hold VRWL per driver (nA) | V(RWL) - VDD (V) | junction, row (nA) |",
              "|---|---|---|---|---|---|"]
    for row in rows:
        lines_.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {row['hold_vrwl_na']:.4g} | "
                      f"{row['forward_v']:+.3f} | {row['junction_na']:.4g} |")
    return "\n".join(lines_)


def main(argv):
    parser = column.cell_parser("rwl_driver_study", ROOT / "build" / "study" / "rwl_driver", "column")
    parser.add_argument("--hand", metavar="CORNER:TEMP", help="hand RC estimate of the rise and hand diode estimate")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
    except ValueError as error:
        print(f"rwl_driver_study: {error}", file=sys.stderr)
        return 1
    source_name = column.source_name(args)
    out = Path(args.out) / kit.NAME / source_name
    points = [(corner, vdd, temp) for corner, vdd in column.CORNERS for temp in column.TEMPERATURES]
    run_name = f"python3 benches/rwl_driver_study.py {' '.join(argv)} at {column.commit()}"
    try:
        if args.point:
            points = [column.parse_point(text) for text in args.point]
        cell_text = column.cell_netlist(kit.NAME, args.signoff).read_text()
        driver_text = column_netlist(kit, args.signoff, source_name)
        if args.hand:
            corner, vdd, temp = column.parse_point(args.hand)
            folder = out / f"hand_{column.point_name(corner, temp, vdd)}"
            figures = point(kit, cell_text, driver_text, folder, corner, vdd, temp)
            vrwl = figures["vrwl_v"]
            rise = hand_rise(kit, cell_text, driver_text, folder / "hand", corner, vdd, temp, vrwl)
            rise.update(column_near_ps=figures["rise_near_ps"], column_far_ps=figures["rise_far_ps"],
                        column_near_ratio=figures["rise_near_ps"] / rise["hand_near_ps"],
                        column_far_ratio=figures["rise_far_ps"] / rise["hand_far_ps"])
            junction = hand_junction(kit, cell_text, figures, vdd, temp)
            print(f"run: {run_name}")
            print(json.dumps({"vrwl_v": vrwl, "rise": rise, "junction": junction}, indent=1))
            return 0
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda p: point(kit, cell_text, driver_text, out, *p), points))
    except (column.StudyError, BenchError) as error:
        print(f"rwl_driver_study: {error}", file=sys.stderr)
        return 1

    rows = column.saved_rows(out, run_name, points, found)
    print(f"run: {run_name}")
    print(table(rows))
    print()
    print(current_table(rows))
    print()
    print(summary(rows))
    row, within = oxide_verdict(kit, rows)
    print(f"\noxide_v {row['oxide_v']:.3f} V at {row['corner']} {row['temp']} C, "
          f"{'within' if within else 'over'} the {kit.OXIDE_LIMIT} V limit")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
