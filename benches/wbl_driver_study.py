# ==============================================================================
#  wbl_driver_study.py   write bit-line driver column over ten points
# ==============================================================================

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import write_read_study as column
from rwl_driver_study import worst
from wwl_driver_study import own_ground as ground_renamed
from rhomemtile.benches import GAP, WRITE_PULSE, BenchError, render, wiring_capacitance_ff, write_pulse_times
from rhomemtile.benches import retention_deck as retention_bench
from rhomemtile.cells.bitcells import gc2t_bitcell, gc4t_bitcell
from rhomemtile.kits import get_kit
from rhomemtile.retention import RetentionError, read_run, run_figures
from rhomemtile.sizing.wbl_driver import COLUMN_CELLS, row_ports, schematic
from rhomemtile.sizing.wwl_driver import edge_estimate_ps

TEMPLATE = ROOT / "benches" / "wbl_driver.cir"
DRIVER = "wbl_driver"
PREDISCHARGE = column.PREDISCHARGE
SLICES = 4
FAR = COLUMN_CELLS - 1

# ------------------------------------------------------------------------------
#  Column wire
# ------------------------------------------------------------------------------

# Metal-2 WBL track of gc4t_bitcell ("Floorplan and Pitches", Section 2): row
# pitch and track width in um, and the typical sheet resistance in ohm per
# square. SKY130 takes 0.125 ohm/sq from the Magic extraction style of
# sky130A.tech (resist allm2), and SG13G2, whose metal 2 of the drawing code
# is Metal3, 0.088 ohm/sq from Metal3 RPSQ in parasitics/itf/sg13g2_typ.itf.
WBL_TRACK = {
    #          length  width  sheet
    "sky130": (2.535,  0.280, 0.125),
    "sg13g2": (2.635,  0.200, 0.088),
}

# ------------------------------------------------------------------------------
#  Timing and step
# ------------------------------------------------------------------------------

WRITE_FALL   = 1e-9
INPUT_EDGE   = 20e-12
EDGE_SPACING = 5e-9
TSTEP        = 1e-12
TMAX         = 5e-12
SPARE_STEPS  = 5000

# The measured edges in order, each with its input, the input's direction and
# the direction of WBL.
#
#   name          input  input   WBL
EDGES = (
    ("we_start",   "we", "rise", "rise"),
    ("data_fall",  "d0", "fall", "fall"),
    ("data_rise",  "d0", "rise", "rise"),
    ("we_release", "we", "fall", "fall"),
)
INPUTS = {name: source for name, source, *_ in EDGES}
LEVELS = {"rise": (0.1, 0.5, 0.9), "fall": (0.9, 0.5, 0.1)}

EDGE_FIGURES = tuple(f"{name}_{kind}" for name, *_ in EDGES for kind in ("half_ps", "90_ps", "edge_ps"))
FIGURES = ("end_s", "steps", "sn_low_v", "sn_high_v", "inner_far_v") + EDGE_FIGURES + ("under_v", "over_v", "oxide_v")

# Worst of the data edges and of the write-enable edges
SLOWEST = {
    "data_half_ps": ("data_rise_half_ps", "data_fall_half_ps"),
    "data_90_ps":   ("data_rise_90_ps", "data_fall_90_ps"),
    "we_half_ps":   ("we_start_half_ps", "we_release_half_ps"),
    "we_90_ps":     ("we_start_90_ps", "we_release_90_ps"),
}
WORST = tuple((name, max) for name in SLOWEST) + (("oxide_v", max),)

# A written '0' leaves SN well above ground, up to 0.54 VDD at sf and -40 C
# on SKY130, because WWL couples into SN as it returns to VDD. A '1' leaves it
# at VDD or above. Three quarters of VDD tells them apart.
STATE_LEVEL = 0.75

# ------------------------------------------------------------------------------
#  Output stage for the hand estimate
# ------------------------------------------------------------------------------

# D and WE as fractions of VDD, and the sign of the current into WBL held at
# VDD/2: pout pulls up with D and WE high, and nout pulls down with either
# low, to the data or to the rest level.
STAGES = {
    "pull_data": (1, 1, +1),
    "pull_rest": (1, 0, -1),
    "pull_down": (0, 1, -1),
}
EDGE_STAGE = {"we_start": "pull_data", "data_rise": "pull_data", "data_fall": "pull_down",
              "we_release": "pull_rest"}

PROBE = ("i_on_ua", "c_driver_ff", "c_cell_devices_ff")

# Simulated over hand estimate. The band spans less than a factor of 2
# (1.40 / 0.72), so an estimate off by 2 falls outside it, and so does one
# taken from the opposite stage wherever the two stages differ by 2.
HAND_BAND = (0.72, 1.40)
CHECKED_RATIOS = ("edge_ratio",)
OPPOSITE = {"we_start": "we_release", "we_release": "we_start", "data_rise": "data_fall", "data_fall": "data_rise"}


@dataclass(frozen=True)
class Netlists:
    cell: str
    driver: str
    predischarge: str

    def included(self):
        return "\n".join((self.cell, self.driver, self.predischarge))


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

def driver_netlist(kit, signoff, source):
    """The driver row: 'schematic' from the sizing, 'built' by make, 'extracted' by signoff."""
    return own_ground(column.source_netlist(kit, signoff, source, DRIVER, schematic, ROOT))


def own_ground(text):
    return ground_renamed(text, DRIVER)


def load_netlists(kit, signoff, source):
    cell = column.cell_netlist(kit.NAME, signoff).read_text()
    predischarge = column.drawn_netlist(kit.NAME, PREDISCHARGE, signoff)
    return Netlists(cell, driver_netlist(kit, signoff, source), predischarge)


def driver_wiring():
    """Bench net of every port of the driver row, the renamed ground included."""
    nets = {"D0": "d0", "WBL0": "wbl0", "WE": "we", "VDD": "vdd", "VSSD": "vss"}
    for slot in range(1, SLICES):
        nets.update({f"D{slot}": "0", f"WBL{slot}": f"wbl{slot}"})
    for slot in range(SLICES):
        nets[f"SO{slot}"] = "0"
    ports = [port if port != "GND" else "VSSD" for port in row_ports(SLICES)]
    return column.port_nets(DRIVER, nets, ports)


def predischarge_wiring():
    """The slice of column 0 with every RBL on ground and PC on VDD, as through a write."""
    nets = {"PC": "vdd", "GND": "0"}
    for slot in range(SLICES):
        nets.update({f"RBL{slot}": "0", f"WBL{slot}": "wbl0" if slot == 0 else "0"})
    return nets


def driver_nets(kit, driver_text):
    return column.subcircuit_nets(kit, driver_text, DRIVER, driver_wiring())


def cell_wbl(index):
    return f"wblc{index}"


def load_instances():
    """The cells of column 0 on their own points of the WBL track, WWL idle at VDD, RWL and RBL on ground."""
    return [(f"xcell{index}", (cell_wbl(index), "wwl", "0", "0", "vdd", "0", "vdd")) for index in range(COLUMN_CELLS)]


def segment_ohm(kit):
    length, width, sheet = WBL_TRACK[kit.NAME]
    return sheet * length / width


def storage_node(cell_text):
    terminals, _, _ = column.pr_device(cell_text)
    return terminals[1]


def write_device(cell_text):
    """Terminals, model, parameters and inner net of the one device of the cell on WBL."""
    _, devices = column.cell_devices(cell_text)
    found = [(name, terminals, model) for name, terminals, model in devices if "WBL" in terminals[::2]]
    if len(found) != 1:
        raise column.StudyError(f"{column.CELL}: {len(found)} devices on WBL, expected one")
    name, terminals, model = found[0]
    line = next(line for line in cell_text.splitlines() if line.split()[:1] == [name])
    inner = terminals[2] if terminals[0] == "WBL" else terminals[0]
    return terminals, model, " ".join(line.split()[6:]), inner


def driver_pairs(driver_text, nets):
    """Gate and other terminal of every MOS of the driver row."""
    pairs = column.instance_pairs(driver_text, DRIVER, [("xcolumn", nets)])
    return sorted((gate, other) for gate, other in pairs if gate != other)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def timing():
    times = write_pulse_times("write", WRITE_FALL, WRITE_PULSE)
    times["enable"] = WRITE_FALL - GAP / 4
    times["rest"] = times["write_high"] + GAP / 2
    times["clear"] = times["rest"] + GAP / 4
    start = times["rest"] + EDGE_SPACING
    for index, (name, *_) in enumerate(EDGES):
        times[name] = start + index * EDGE_SPACING
    times["stop"] = start + len(EDGES) * EDGE_SPACING
    return times


def step(times, name, before, after):
    return [(times[name], before), (times[name] + INPUT_EDGE, after)]


def sources(times, stored):
    """PWL points of D, WE and WWL: the write of the cells, then the four measured edges."""
    level = "{vdd}" if stored else "0"
    data = [(0, level), *step(times, "clear", level, "{vdd}"), *step(times, "data_fall", "{vdd}", "0"),
            *step(times, "data_rise", "0", "{vdd}")]
    enable = [(0, "0"), *step(times, "enable", "0", "{vdd}"), *step(times, "rest", "{vdd}", "0"),
              *step(times, "we_start", "0", "{vdd}"), *step(times, "we_release", "{vdd}", "0")]
    wwl = [(0, "{vdd}"), *column.pulse_points(times, "write")]
    return {"data": column.pwl(data), "enable": column.pwl(enable), "wwl": column.pwl(wwl)}


def state_lines(cell_text, at):
    node = storage_node(cell_text)
    inner = write_device(cell_text)[3]
    lines = [f"meas tran sn{index} find v(xcell{index}.{node}) at={at}" for index in range(COLUMN_CELLS)]
    lines += ["let sn_low_v = sn0", "let sn_high_v = sn0"]
    for index in range(1, COLUMN_CELLS):
        lines += [f"if sn{index} < sn_low_v", f"  let sn_low_v = sn{index}", "end",
                  f"if sn{index} > sn_high_v", f"  let sn_high_v = sn{index}", "end"]
    lines += [f"meas tran inner_far_v find v(xcell{FAR}.{inner}) at={at}", "print sn_low_v sn_high_v inner_far_v"]
    return "\n".join(lines)


def measures(vdd, times):
    """Input at VDD/2 to the far cell's WBL at 10%, 50% and 90% of its swing, for every edge."""
    far = cell_wbl(FAR)
    text = []
    for name, source, into, out in EDGES:
        start, end = column.exact(times[name]), column.exact(times[name] + EDGE_SPACING)
        window = f"from={start} to={end}"
        first, half, last = (f"{fraction * vdd:.4f}" for fraction in LEVELS[out])
        text += [f"* {name}",
                 f"meas tran {name}_in when v({source})={vdd / 2:.4f} {into}=1 {window}",
                 f"meas tran {name}_10 when v({far})={first} {out}=1 {window}",
                 f"meas tran {name}_50 when v({far})={half} {out}=1 {window}",
                 f"meas tran {name}_90 when v({far})={last} {out}=1 {window}",
                 f"let {name}_half_ps = ({name}_50 - {name}_in) * 1e12",
                 f"let {name}_90_ps = ({name}_90 - {name}_in) * 1e12",
                 f"let {name}_edge_ps = ({name}_90 - {name}_10) * 1e12",
                 f"print {name}_half_ps {name}_90_ps {name}_edge_ps",
                 ""]
    text += ["* Excursions past the rails",
             f"let under_v = -vecmin(v({far}) * measured)",
             f"let over_v = vecmax(v({far}) * measured) - {vdd:.4f}",
             "print under_v over_v"]
    return "\n".join(text)


def oxide_lines(pairs):
    """The oxide probe of the other studies, over the measured edges only."""
    lines = column.oxide_lines(pairs).splitlines()
    return "\n".join(line.replace("vecmax(abs(", "vecmax(measured * abs(") for line in lines)


def deck(kit, netlists, corner, vdd, temp, stored=0):
    column.check_ports(netlists.cell)
    nets = driver_nets(kit, netlists.driver)
    slice_nets = column.subcircuit_nets(kit, netlists.predischarge, PREDISCHARGE, predischarge_wiring())
    pairs = driver_pairs(netlists.driver, nets)
    times = timing()
    segment = segment_ohm(kit)
    length, width, sheet = WBL_TRACK[kit.NAME]

    wire = [f"rseg0 wbl0 {cell_wbl(0)} {segment:.4f}"]
    wire += [f"rseg{index} {cell_wbl(index - 1)} {cell_wbl(index)} {segment:.4f}"
             for index in range(1, COLUMN_CELLS)]
    node, inner = storage_node(netlists.cell), write_device(netlists.cell)[3]
    watched = {"d0", "we", "wbl0", cell_wbl(FAR), f"xcell{FAR}.{inner}"}
    watched |= {f"xcell{index}.{node}" for index in range(COLUMN_CELLS)}
    saved = sorted({n for pair in pairs for n in pair if n != "0"} | watched)
    values = {
        "kit_title":    kit.TITLE,
        "corner":       corner,
        "temp":         temp,
        "vdd":          f"{vdd:.2f}",
        "vneg":         f"{kit.vneg(vdd):.4f}",
        "stored":       stored,
        "models":       "\n".join(kit.model_lines(corner)),
        "driver":       f"xcolumn {' '.join(nets)} {DRIVER}",
        "predischarge": f"xpredischarge {' '.join(slice_nets)} {PREDISCHARGE}",
        "segment_note": f"{length:.3f} um of {width:.3f} um metal 2 at {sheet:.3f} ohm/sq",
        "wire":         "\n".join(wire),
        "cells":        "\n".join(f"{name} {' '.join(n)} {column.CELL}" for name, n in load_instances()),
        "saved":        " ".join(f"v({n})" for n in saved),
        "step_bound":   2 * math.ceil(times["stop"] / TMAX) + SPARE_STEPS,
        "tstep":        column.instant(TSTEP),
        "tstop":        column.exact(times["stop"]),
        "tmax":         column.instant(TMAX),
        "state":        state_lines(netlists.cell, column.exact(times[EDGES[0][0]])),
        "measures":     measures(vdd, times),
        "measured":     column.exact(times[EDGES[0][0]]),
        "oxide":        oxide_lines(pairs),
    }
    values.update(sources(times, stored))
    return render(TEMPLATE.read_text(), values)


# ------------------------------------------------------------------------------
#  One point
# ------------------------------------------------------------------------------

def check_state(figures, vdd, stored, folder):
    """Every cell must hold the written bit when the first measured edge starts."""
    level = STATE_LEVEL * vdd
    held = figures["sn_low_v"] > level if stored else figures["sn_high_v"] < level
    if not held:
        raise column.StudyError(f"{folder}: the cells do not all hold '{stored}' (SN {figures['sn_low_v']:.3f} V "
                                f"to {figures['sn_high_v']:.3f} V)")


def slowest(figures):
    """The worst data and write-enable delays, each with the edge that sets it."""
    found = {}
    for name, parts in SLOWEST.items():
        part = max(parts, key=lambda key: figures[key])
        found[name] = figures[part]
        found[name.replace("_ps", "_edge")] = part.rsplit("_", 2)[0]
    return found


def run(kit, netlists, folder, corner, vdd, temp, stored=0):
    folder = Path(folder)
    stdout = column.ngspice(kit, deck(kit, netlists, corner, vdd, temp, stored), folder / "tran",
                            netlists.included())
    figures = column.parse(stdout, FIGURES)
    if not math.isclose(figures["end_s"], timing()["stop"], rel_tol=1e-9):
        raise column.StudyError(f"{folder}: transient ended at {figures['end_s']:g} s")
    check_state(figures, vdd, stored, folder)
    figures.update(slowest(figures))
    return figures


def point(kit, netlists, out, corner, vdd, temp, stored=0):
    return run(kit, netlists, Path(out) / column.point_name(corner, temp, vdd), corner, vdd, temp, stored)


# ------------------------------------------------------------------------------
#  Hand estimate
# ------------------------------------------------------------------------------

def probe_deck(kit, netlists, corner, vdd, temp, stage, inner_v):
    """Output current with WBL held at VDD/2, and by AC the capacitance of the driver and of the cells' devices.

    The cells' write devices sit on a node of their own, with the inner node
    at its level in the bench, so their junction and overlap capacitance is
    read apart from the driver's.
    """
    data, enable, _ = STAGES[stage]
    nets = driver_nets(kit, netlists.driver)
    terminals, model, parameters, inner = write_device(netlists.cell)
    mapping = {"WBL": "wblcells", "WWL": "vdd", "VDD": "vdd", "WWLP": "vdd", "GND": "0", "RBL": "0", "RWL": "0",
               inner: "inner"}
    lines = [f"* WBL output current and load at {kit.TITLE}, {corner}, {temp} C, {stage}",
             *kit.model_lines(corner), f".temp {temp}", ".include cells.spice",
             f"vdd vdd 0 {vdd:.2f}", "vgnd vss 0 0",
             f"vd d0 0 {data * vdd:.2f}", f"vwe we 0 {enable * vdd:.2f}",
             f"vprobe wbl0 0 dc {vdd / 2:.4f} ac 1",
             f"xcolumn {' '.join(nets)} {DRIVER}",
             f"vcells wblcells 0 dc {vdd / 2:.4f} ac 1", f"vinner inner 0 {inner_v:.4f}"]
    lines += [f"xpw{index} {' '.join(mapping.get(net, '0') for net in terminals)} {model} {parameters}"
              for index in range(COLUMN_CELLS)]
    lines += [".control", "set num_threads=1", "op", "let i_on_ua = i(vprobe) * 1e6", "print i_on_ua",
              "ac lin 1 1meg 1meg",
              "let c_driver_ff = abs(imag(i(vprobe))) / (2 * pi * 1e6) * 1e15",
              "let c_cell_devices_ff = abs(imag(i(vcells))) / (2 * pi * 1e6) * 1e15",
              "print c_driver_ff c_cell_devices_ff", ".endc", ".end"]
    return "\n".join(lines)


def wiring_ff(netlists):
    return {"c_cells_wiring_ff": COLUMN_CELLS * wiring_capacitance_ff(netlists.cell, column.CELL, "WBL"),
            "c_slice_wiring_ff": wiring_capacitance_ff(netlists.predischarge, PREDISCHARGE, "WBL0")}


def estimate(vdd, figures, stages, wiring):
    """R C to VDD/2 and 2.2 R C from 10% to 90% for every edge, R from the current of its stage at VDD/2."""
    edges = {}
    for name, *_ in EDGES:
        stage = stages[EDGE_STAGE[name]]
        resistance = (vdd / 2) / (abs(stage["i_on_ua"]) * 1e-6)
        capacitance = stage["c_driver_ff"] + stage["c_cell_devices_ff"] + sum(wiring.values())
        hand_half = resistance * capacitance * 1e-3
        hand_edge = edge_estimate_ps(resistance, capacitance)
        edges[name] = {"stage": EDGE_STAGE[name], "r_on_ohm": resistance, "c_ff": capacitance,
                       "hand_half_ps": hand_half, "hand_edge_ps": hand_edge,
                       "half_ps": figures[f"{name}_half_ps"], "edge_ps": figures[f"{name}_edge_ps"],
                       "edge_ratio": figures[f"{name}_edge_ps"] / hand_edge}
    for name, edge in edges.items():
        edge["opposite_edge_ratio"] = edge["edge_ps"] / edges[OPPOSITE[name]]["hand_edge_ps"]
    return edges


def outside_band(edges, band=HAND_BAND):
    """Every ratio of the estimate that lies outside the band, as (edge, ratio name, value)."""
    low, high = band
    return [(name, key, edge[key]) for name, edge in edges.items() for key in CHECKED_RATIOS
            if key in edge and not low <= edge[key] <= high]


def hand(kit, netlists, folder, corner, vdd, temp, figures):
    folder = Path(folder)
    stages = {}
    for stage, (_, _, sign) in STAGES.items():
        stdout = column.ngspice(kit, probe_deck(kit, netlists, corner, vdd, temp, stage, figures["inner_far_v"]),
                                folder / stage, netlists.driver)
        values = column.parse(stdout, PROBE)
        if not values["i_on_ua"] * sign > 0:
            raise column.StudyError(f"{folder / stage}: output current {values['i_on_ua']:g} uA has the wrong sign")
        if not (values["c_driver_ff"] > 0 and values["c_cell_devices_ff"] > 0):
            raise column.StudyError(f"{folder / stage}: a capacitance is not positive")
        stages[stage] = values
    wiring = wiring_ff(netlists)
    return {"stages": stages, **wiring, "edges": estimate(vdd, figures, stages, wiring)}


# ------------------------------------------------------------------------------
#  Retention at the rest level
# ------------------------------------------------------------------------------

# The retention bench holds every WBL opposite its stored bit. A WBL that
# rests at VDD leaves that worst case to the 4T '0' cells alone, and one that
# rests at ground to the 4T '1' cells. The 2T cells keep the opposite level,
# so that the run still stops at their crossing.
#
#   hold        4T cells whose WBL moves   level in hold
HOLDS = {
    "opposite": (None,                      None),
    "vdd":      ("one",                     "{vdd}"),
    "ground":   ("zero",                    "0"),
}


def retention_deck(kit, corner, vdd, temp, hold):
    """The retention bench of signoff as built, with the WBL of one 4T group moved to `hold`'s level."""
    if hold not in HOLDS:
        raise column.StudyError(f"no hold '{hold}': the holds are {', '.join(HOLDS)}")
    text = retention_bench(kit, {"4t": gc4t_bitcell(kit), "2t": gc2t_bitcell(kit)})
    data, level = HOLDS[hold]
    if data is not None:
        source = re.search(rf"^vwbl_{data}\s+wbl_{data}\s+0\s+pwl\((.*\s)(\S+)\)$", text, re.M)
        if source is None:
            raise column.StudyError(f"the retention deck has no vwbl_{data} source")
        moved = f"vwbl_{data} wbl_{data} 0 pwl({source.group(1)}{level})"
        kept = f"vwbl_{data}2t wbl_{data}2t 0 pwl({source.group(1)}{source.group(2)})"
        text = text.replace(source.group(0), f"{moved}\n{kept}")
        text, count = re.subn(rf"^(x2t_{data}\d+ )wbl_{data} ", rf"\1wbl_{data}2t ", text, flags=re.M)
        if count == 0:
            raise column.StudyError(f"the retention deck has no 2T cell on wbl_{data}")
    title, rest = text.split("\n", 1)
    setup = [*kit.model_lines(corner), f".temp {temp}", f".param vdd={vdd}", ".include cells.spice"]
    return "\n".join([title, *setup, rest])


def rest_retention(kit, signoff, out, corner, vdd, temp):
    """t_ret_4t_ms and t_ret_2t_ms of both holds at one point, on the extracted cells of the last signoff run."""
    cells = []
    for name in ("gc4t_bitcell", "gc2t_bitcell"):
        path = Path(signoff) / f"gc_{kit.NAME}" / "netlists" / f"{name}.spice"
        if not path.is_file():
            raise column.StudyError(f"{path}: no extracted {name}; run signoff on gc_{kit.NAME} first")
        cells.append(path.read_text())
    found = {}
    for hold in HOLDS:
        folder = Path(out) / f"rest_{column.point_name(corner, temp, vdd)}" / hold
        column.ngspice(kit, retention_deck(kit, corner, vdd, temp, hold), folder, "\n".join(cells))
        try:
            found[hold] = run_figures(read_run(folder))
        except RetentionError as error:
            raise column.StudyError(str(error)) from None
    return found


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def point_lines(row):
    lines = [f"point {row['corner']} {row['temp']} C {row['vdd']:.2f} V"]
    for name in EDGE_FIGURES + tuple(SLOWEST) + ("under_v", "over_v", "oxide_v"):
        lines.append(f"{name} = {row[name]:.4g}")
    return "\n".join(lines)


def table(rows):
    lines = ["| corner | temp (°C) | VDD (V) | data rise VDD/2 (ps) | data rise 90% (ps) | data fall VDD/2 (ps) | "
             "data fall 90% (ps) | WE start VDD/2 (ps) | WE start 90% (ps) | release VDD/2 (ps) | release 90% (ps) | "
             "under ground (mV) | over VDD (mV) | driver oxide_v (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        delays = " | ".join(f"{row[f'{name}_{kind}']:.1f}" for name in ("data_rise", "data_fall", "we_start",
                                                                      "we_release") for kind in ("half_ps", "90_ps"))
        lines.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {delays} | {row['under_v'] * 1e3:.1f} | "
                     f"{row['over_v'] * 1e3:.1f} | {row['oxide_v']:.3f} |")
    return "\n".join(lines)


def summary(rows):
    lines = []
    for name, pick in WORST:
        row = worst(rows, name, pick)
        by = f", {row[name.replace('_ps', '_edge')]}" if name in SLOWEST else ""
        lines.append(f"worst {name} = {row[name]:.4g} at {row['corner']} {row['temp']} C{by}")
    return "\n".join(lines)


def main(argv):
    parser = column.cell_parser("wbl_driver_study", ROOT / "build" / "study" / "wbl_driver", "row")
    parser.add_argument("--stored", type=int, choices=(0, 1), default=0, help="bit written into every cell first")
    parser.add_argument("--hand", metavar="CORNER:TEMP", help="hand RC estimate of the four edges at one point")
    parser.add_argument("--rest", metavar="CORNER:TEMP[:VDD]", action="append",
                        help="retention with WBL opposite the data, at VDD and at ground, at one point")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
    except ValueError as error:
        print(f"wbl_driver_study: {error}", file=sys.stderr)
        return 1
    source_name = column.source_name(args)
    out = Path(args.out) / kit.NAME / source_name / f"cells_{args.stored}"
    points = [(corner, vdd, temp) for corner, vdd in column.CORNERS for temp in column.TEMPERATURES]
    run_name = f"python3 benches/wbl_driver_study.py {' '.join(argv)} at {column.commit()}"
    try:
        if args.point:
            points = [column.parse_point(text) for text in args.point]
        if args.rest:
            print(f"run: {run_name}")
            print("| corner | temp (°C) | VDD (V) | hold | t_ret_4t_ms | t_ret_2t_ms | lower limit |")
            print("|---|---|---|---|---|---|---|")
            for text in args.rest:
                corner, vdd, temp = column.parse_point(text)
                found = rest_retention(kit, args.signoff, out, corner, vdd, temp)
                for hold in HOLDS:
                    row = found[hold]
                    print(f"| {corner} | {temp} | {vdd:.2f} | {hold} | {row['t_ret_4t_ms']:.4g} | "
                          f"{row['t_ret_2t_ms']:.4g} | {'yes' if row['lower_limit'] else 'no'} |")
            return 0
        netlists = load_netlists(kit, args.signoff, source_name)
        if args.hand:
            corner, vdd, temp = column.parse_point(args.hand)
            folder = out / f"hand_{column.point_name(corner, temp, vdd)}"
            figures = run(kit, netlists, folder, corner, vdd, temp, args.stored)
            found = hand(kit, netlists, folder / "hand", corner, vdd, temp, figures)
            (folder / "hand.json").write_text(json.dumps(found, indent=1))
            print(f"run: {run_name}")
            print(json.dumps(found, indent=1))
            misses = outside_band(found["edges"])
            for name, key, value in misses:
                print(f"{name} {key} = {value:.3f}, outside {HAND_BAND[0]} to {HAND_BAND[1]}")
            return 1 if misses else 0
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda p: point(kit, netlists, out, *p, args.stored), points))
    except (column.StudyError, BenchError) as error:
        print(f"wbl_driver_study: {error}", file=sys.stderr)
        return 1

    rows = column.saved_rows(out, run_name, points, found)
    print(f"run: {run_name}")
    for row in rows:
        print(point_lines(row))
        print()
    print(table(rows))
    print()
    print(summary(rows))
    print(f"\nlargest driver oxide_v {worst(rows, 'oxide_v')['oxide_v']:.3f} V, limit {kit.OXIDE_LIMIT} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
