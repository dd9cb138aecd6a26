# ==============================================================================
#  write_read_study.py   write and read path over ten points
# ==============================================================================

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rhomemtile.benches import (
    GAP,
    WBL_EDGE,
    WRITE_EDGE,
    WRITE_PULSE,
    BenchError,
    render,
    simulator_environment,
    wiring_capacitance_ff,
    write_pulse_times,
    write_timing,
)
from rhomemtile.kits import get_kit
from rhomemtile.sizing import read_path, rwl_driver, wbl_driver
from rhomemtile.sizing.read_path import LOAD_FF, MID_CODE, TRIM_WEIGHTS
from rhomemtile.sizing.rwl_driver import ROW_CELLS

TEMPLATE = ROOT / "benches" / "write_read.cir"
CELL = "gc4t_bitcell"
PORTS = ["WBL", "WWL", "RBL", "RWL", "VDD", "GND", "WWLP"]
DRIVER = "rwl_driver"
PREDISCHARGE = "rbl_predischarge"
WBL_DRIVER = "wbl_driver"

# ------------------------------------------------------------------------------
#  Points
# ------------------------------------------------------------------------------

CORNERS = (
    ("tt", 1.20),
    ("ss", 1.08),
    ("ff", 1.32),
    ("sf", 1.20),
    ("fs", 1.20),
)
TEMPERATURES = (-40, 85)

# ------------------------------------------------------------------------------
#  Limits and bisection
# ------------------------------------------------------------------------------

WRITE_LIMIT     = 2e-9
READ_WINDOW     = 10e-9
READ_BOUND      = 1e-6
HOLD            = 0.5e-3
PULSE_LEAST     = 0.1e-9
PULSE_BOUND     = 8e-9
BISECTION_STEPS = 6

# ------------------------------------------------------------------------------
#  Column, drivers and step control
# ------------------------------------------------------------------------------

ROWS        = 16
TRIM_CODE   = MID_CODE
PC_EDGE     = 20e-12
RWL_EDGE    = 100e-12
PC_TO_RWL   = 0.5e-9

TSTEP       = 10e-12
TMAX        = 5e-6
PACE_PERIOD = 100e-12
PACE_EDGE   = 40e-12
PACE_READ   = 15e-9

# steps allowed per pacing breakpoint, and for the read tail and the edges
STEPS_PER_PACE = 10
SPARE_STEPS    = 20000

RBL_MARGIN = 0.25

# ------------------------------------------------------------------------------
#  Drawn read word-line driver and pre-discharge
# ------------------------------------------------------------------------------

DRIVER_ROWS       = 4
SLICE_COLUMNS     = 4
SELECT_EDGE       = 100e-12
LOAD_RBL_FRACTION = 0.25

FIGURES = ("end_s", "steps", "out_window_min_v", "rbl_window_max_v",
           "out_read_min_v", "sn_read_v", "sn_before_read_v", "sn_neighbour_v", "rwl_forward_v",
           "rbl_forward_v", "oxide_v")
DRIVEN_FIGURES = FIGURES + ("t_driver_ns", "idle_rwl_v")
WBL_FIGURES = ("t_wbl_ns", "wbl_lag_v", "wbl_under_v", "wbl_over_v")


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Design under study
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """The rails and sizes of one attempt; sizes are (W, L) in um."""
    vneg_margin: float
    vrwl: str = "vdd"
    boost: float = 0.0
    replica: tuple = None
    pr: tuple = None
    sense: tuple = ()
    code: int = MID_CODE
    route_scale: float = 1.0

    def sense_sizes(self, kit):
        sizes = read_path.sense_sizes(kit.NAME)
        for name, size in self.sense:
            if name not in sizes:
                raise StudyError(f"no sense device {name}")
            sizes[name] = size
        return sizes

    def ceiling(self, kit):
        return kit.OXIDE_LIMIT - self.vneg_margin

    def describe(self, kit):
        if self.vrwl == "replica":
            rail = ("VRWL from the replica PR (gate {0:g} V, drain {1:g} V, {2:g} uA), "
                    "at most {3:.2f} V").format(*self.replica, self.ceiling(kit))
        elif self.vrwl == "boost":
            rail = f"VRWL = VDD + {self.boost:g} V"
        else:
            rail = "VRWL = VDD"
        pr = "PR as drawn" if self.pr is None else f"PR W {self.pr[0]:g} um L {self.pr[1]:g} um"
        sense = ", ".join(f"{name} {w:g}/{l:g}" for name, (w, l) in self.sense_sizes(kit).items())
        route = "" if self.route_scale == 1 else f", crbl_route times {self.route_scale:g}"
        return (f"VNEG margin {self.vneg_margin:g} V, {rail}, {pr}, trim code {self.code:03b}, "
                f"sense W/L (um) {sense}{route}")


def default_design(kit, **changes):
    """The chosen design of the kit (rhomemtile.sizing.read_path), with any lever changed."""
    chosen = Design(vneg_margin=kit.VNEG_MARGIN, vrwl="replica", replica=read_path.replica_rule(kit.NAME),
                    code=TRIM_CODE)
    return replace(chosen, **changes)


# ------------------------------------------------------------------------------
#  Extracted cell
# ------------------------------------------------------------------------------

def cell_netlist(kit_name, signoff=ROOT / "build" / "signoff"):
    path = Path(signoff) / f"gc_{kit_name}" / "netlists" / f"{CELL}.spice"
    if not path.is_file():
        raise StudyError(f"{path}: no extracted {CELL}; run signoff on gc_{kit_name} first")
    return path


def cell_devices(text, name=CELL):
    """Device terminals (drain, gate, source, body) of a cell, by its own net names."""
    devices = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
            ports = fields[2:]
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0][0] in "xXmM":
            devices.append((fields[0], tuple(fields[1:5]), fields[5]))
    if not devices:
        raise StudyError(f"no devices in {name}")
    return ports, devices


def check_ports(text):
    """Fail unless the cell has exactly the ports the benches wire, in their order."""
    ports, _ = cell_devices(text)
    if ports != PORTS:
        raise StudyError(f"{CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")


# ------------------------------------------------------------------------------
#  Drawn row
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DrawnRow:
    """Netlists of the driver column and the pre-discharge, and the load of every other RBL in fF."""
    driver: str
    predischarge: str
    load_ff: float = None


@dataclass(frozen=True)
class DrawnWbl:
    """Netlists of the write bit-line driver row and of the pre-discharge that WBL runs through."""
    driver: str
    predischarge: str


def drawn_netlist(kit_name, name, signoff=ROOT / "build" / "signoff", path=None):
    """The netlist given, or the extraction of the last signoff run."""
    hint = ""
    if path is None:
        path = Path(signoff) / f"gc_{kit_name}" / "netlists" / f"{name}.spice"
        hint = f"; run signoff on gc_{kit_name} with --only lvs,pex first"
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no {name} netlist{hint}")
    return path.read_text()


def cell_parser(prog, out, what):
    """Options shared by the studies of one drawn periphery cell; `what` names the cell in the help."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=str(out))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--point", action="append", metavar="CORNER:TEMP[:VDD]")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--extracted", action="store_true",
                        help=f"the extracted {what} of the last signoff run, not the built netlist")
    source.add_argument("--schematic", action="store_true", help=f"the {what} written from the sizing table")
    return parser


def source_name(args):
    return "extracted" if args.extracted else "schematic" if args.schematic else "built"


def saved_rows(out, run_name, points, found):
    """One row per point with its figures, written to figures.json under `out` with the run's name."""
    rows = [{"corner": corner, "vdd": vdd, "temp": temp, **figures}
            for (corner, vdd, temp), figures in zip(points, found)]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").write_text(json.dumps({"run": run_name, "rows": rows}, indent=1))
    return rows


def source_netlist(kit, signoff, source, name, schematic, root=ROOT):
    """A periphery cell's netlist: 'schematic' from its sizing, 'built' by make, 'extracted' by signoff."""
    if source == "schematic":
        return schematic(kit)
    if source == "extracted":
        path = Path(signoff) / f"gc_{kit.NAME}" / "netlists" / f"{name}.spice"
        hint = f"run signoff on gc_{kit.NAME} first"
    elif source == "built":
        path = Path(root) / "build" / kit.NAME / "spice" / f"{name}.spice"
        hint = "run make first"
    else:
        raise StudyError(f"no {name} netlist source {source}")
    if not path.is_file():
        raise StudyError(f"{path}: no {name} netlist; {hint}")
    return path.read_text()


def subcircuit_nets(kit, text, name, wanted):
    """Deck net of every port of a flat subcircuit of kit devices, in its own port order."""
    ports, devices = cell_devices(text, name)
    if sorted(ports) != sorted(wanted):
        raise StudyError(f"{name} has ports {' '.join(ports)}, expected {' '.join(wanted)}")
    foreign = [device for device, _, model in devices if model not in (kit.PMOS, kit.NMOS)]
    if foreign:
        raise StudyError(f"{name}: {' '.join(foreign[:5])} not a {kit.TITLE} MOS, and a flat netlist "
                         f"is expected")
    return tuple(wanted[port] for port in ports)


def rbl_net(column):
    return "rbl" if column == 0 else f"rbl{column}"


def driver_nets():
    """Deck net of every port of the driver column, as the sizing module lists them.

    The write word lines that pass through the column follow the column's
    rows: the even track of row 0 is the WWL of the cell under test, the
    even tracks of rows 1 to 3 are the WWL of the other rows, and every odd
    track is the passing track at VDD.
    """
    nets = {"VDD": "vdd", "VRWL": "vrwl", "GND": "0"}
    for row in range(DRIVER_ROWS):
        nets.update({f"SEL{row}": f"sel{row}", f"RWL{row}": "rwl" if row == 0 else f"rwl{row}",
                     f"WWLE{row}": "wwl_cell" if row == 0 else "wwl_rest", f"WWLO{row}": "vdd"})
    ports = rwl_driver.column_ports(DRIVER_ROWS)
    return port_nets(DRIVER, nets, ports)


def port_nets(name, nets, ports):
    """`nets` in the order of `ports`, failing on a port that has no bench net."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise StudyError(f"{name}: no bench net for port {', '.join(unknown)}")
    return {port: nets[port] for port in ports}


def predischarge_instances():
    """Four-column slices for every column of the row, the spare slices on ground.

    Each column's WBL passes through its slice on the way to the write
    driver below, so the slice carries the column's own WBL.
    """
    instances = []
    for index in range(math.ceil(ROW_CELLS / SLICE_COLUMNS)):
        nets = {"PC": "pc", "GND": "0"}
        for slot in range(SLICE_COLUMNS):
            column = index * SLICE_COLUMNS + slot
            spare = column >= ROW_CELLS
            nets[f"RBL{slot}"] = "0" if spare else rbl_net(column)
            nets[f"WBL{slot}"] = "0" if spare else "wbl" if column == 0 else "wbl_row"
        instances.append((f"xpredischarge{index}", nets))
    return instances


def wbl_driver_nets():
    """Deck net of every port of the WBL driver row, as the sizing module lists them.

    Column 0 drives WBL of the column under test, and its sense output
    passes through on SO0. The other columns have D on ground, so their WBL
    stays at ground, and it is left open.
    """
    nets = {"D0": "wbl_data", "WBL0": "wbl", "SO0": "out", "WE": "we", "VDD": "vdd", "GND": "0"}
    for slot in range(1, SLICE_COLUMNS):
        nets.update({f"D{slot}": "0", f"WBL{slot}": f"wbl_open{slot}", f"SO{slot}": "0"})
    ports = wbl_driver.row_ports(SLICE_COLUMNS)
    return port_nets(WBL_DRIVER, nets, ports)


def column_predischarge_nets():
    """One pre-discharge slice for the column alone, the other slots on ground."""
    nets = {"PC": "pc", "GND": "0", "RBL0": "rbl", "WBL0": "wbl"}
    for slot in range(1, SLICE_COLUMNS):
        nets.update({f"RBL{slot}": "0", f"WBL{slot}": "0"})
    return nets


def wbl_subcircuits(kit, wbl, drawn):
    """(text, name, instances) of the WBL driver row, and of the column's own slice without a drawn row."""
    placed = [(wbl.driver, WBL_DRIVER, [("xwbl_driver", subcircuit_nets(kit, wbl.driver, WBL_DRIVER,
                                                                         wbl_driver_nets()))])]
    if drawn is None:
        nets = subcircuit_nets(kit, wbl.predischarge, PREDISCHARGE, column_predischarge_nets())
        placed.append((wbl.predischarge, PREDISCHARGE, [("xpredischarge0", nets)]))
    return placed


def row_instances():
    """The other cells of row 0, each on its own RBL."""
    return [(f"xcolumn{column}", ("wbl_row", "wwl_cell", rbl_net(column), "rwl", "vdd", "0", "vdd"))
            for column in range(1, ROW_CELLS)]


def placed_subcircuits(kit, drawn):
    """(text, name, instances) of the driver column and the pre-discharge slices."""
    driver = [("xdriver", subcircuit_nets(kit, drawn.driver, DRIVER, driver_nets()))]
    slices = [(name, subcircuit_nets(kit, drawn.predischarge, PREDISCHARGE, nets))
              for name, nets in predischarge_instances()]
    return [(drawn.driver, DRIVER, driver), (drawn.predischarge, PREDISCHARGE, slices)]


def load_deck(kit, cell_text, corner, vdd, temp, design):
    """Small-signal capacitance on RBL of the other rows of the column and of the sense input."""
    sizes = design.sense_sizes(kit)
    terminals, model, parameters = pr_line(cell_text)
    lines = [f"* RBL load of the other rows and the sense input at {kit.TITLE}, {corner}, {temp} C",
             *kit.model_lines(corner), f".temp {temp}", f"vdd vdd 0 {vdd:.2f}", "vsn sn 0 0",
             f"vrbl rbl 0 dc {vdd * LOAD_RBL_FRACTION:.4f} ac 1"]
    lines += [f"v{name} {name} 0 {level}" for name, level in trim_levels(design.code, f"{vdd:.2f}").items()]
    nets = {"RWL": "0", "RBL": "rbl", "sn": "sn", "VDD": "vdd"}
    lines += [f"xpr{row} {' '.join(nets[t] for t in terminals)} {model} {parameters}" for row in range(1, ROWS)]
    lines += [sense_lines(kit, sizes), ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
              "let c_devices_ff = abs(imag(i(vrbl))) / (2 * pi * 1e6) * 1e15", "print c_devices_ff",
              ".endc", ".end"]
    return "\n".join(lines)


def row_load(kit, cell_text, folder, corner, vdd, temp, design):
    """Capacitor in fF that brings the RBL of a column with one cell to the total of the study's RBL.

    The other rows' PR are taken with SN at ground, as cells holding '0', and
    RBL at a quarter of VDD, about half its level when the output falls.
    """
    stdout = ngspice(kit, load_deck(kit, cell_text, corner, vdd, temp, design), folder)
    devices = parse(stdout, ("c_devices_ff",))["c_devices_ff"]
    wiring = wiring_capacitance_ff(cell_text, CELL, "RBL")
    return wiring * (ROWS - 1) + wiring * ROWS * (1 + RBL_MARGIN) * design.route_scale + devices


# ------------------------------------------------------------------------------
#  Timing
# ------------------------------------------------------------------------------

def timing(pulse):
    times = write_timing(pulse)

    times["rwl_rise"] = times["hold_end"] + HOLD
    times["rwl_high"] = times["rwl_rise"] + RWL_EDGE
    times["pc_low"] = times["rwl_rise"] - PC_TO_RWL
    times["pc_fall"] = times["pc_low"] - PC_EDGE

    times["restore_end"] = times["pc_fall"] - GAP
    times["restore"] = times["restore_end"] - WBL_EDGE
    times.update(write_pulse_times("refresh", times["restore"] - GAP - WRITE_PULSE - WRITE_EDGE,
                                   WRITE_PULSE))
    times["refresh_wbl_end"] = times["refresh_fall"] - GAP
    times["refresh_wbl"] = times["refresh_wbl_end"] - WBL_EDGE
    times["stop"] = times["rwl_rise"] + READ_BOUND
    return times


def instant(value):
    """A time for a deck in ns, because a 0.5 ms hold leaves 6 digits of seconds no resolution."""
    return f"{value * 1e9:.4f}n"


def exact(value):
    return f"{value:.12e}"


def pwl(points):
    pairs = [f"{instant(time)} {level}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4))


def pulse_points(times, name):
    return [(times[f"{name}_fall"], "{vdd}"), (times[f"{name}_low"], "{vneg}"),
            (times[f"{name}_rise"], "{vneg}"), (times[f"{name}_high"], "{vdd}")]


def sources(times, bit):
    """PWL points of WWL, WBL, PC and RWL for an aged '0' (bit 0) or '1' (bit 1)."""
    data, opposite = ("0", "{vdd}") if bit == 0 else ("{vdd}", "0")
    wwl_cell = [(0, "{vdd}")] + pulse_points(times, "first") + pulse_points(times, "second")
    wwl_rest = list(wwl_cell)
    wbl = [(0, opposite), (times["swap"], opposite), (times["swap_end"], data),
           (times["hold"], data), (times["hold_end"], opposite)]
    if bit == 0:
        wwl_rest += pulse_points(times, "refresh")
        wbl += [(times["refresh_wbl"], opposite), (times["refresh_wbl_end"], "0"),
                (times["restore"], "0"), (times["restore_end"], opposite)]
    return {
        "wwl_cell": pwl(wwl_cell),
        "wwl_rest": pwl(wwl_rest),
        "wbl":      pwl(wbl),
        "pc":       pwl([(0, "{vdd}"), (times["pc_fall"], "{vdd}"), (times["pc_low"], "0")]),
        "rwl":      pwl([(0, "0"), (times["rwl_rise"], "0"), (times["rwl_high"], "{vrwl}")]),
        "select":   pwl([(0, "0"), (times["rwl_rise"], "0"), (times["rwl_rise"] + SELECT_EDGE, "{vdd}")]),
        "wbl_row":  pwl([(0, "0"), (times["hold"], "0"), (times["hold_end"], "{vdd}")]),
    }


def write_enable(times, bit):
    """WE of the drawn WBL driver: asserted around every write and wherever WBL is held at VDD.

    An aged '0' holds WBL at VDD through the hold and at ground for the
    rewrite, so WE stays asserted and D carries the levels. An aged '1'
    holds WBL at ground, which is the driver's rest level, so WE falls once
    the hold has started.
    """
    points = [(0, "{vdd}")]
    if bit == 1:
        time = times["hold_end"] + GAP / 2
        points += [(time, "{vdd}"), (time + WBL_EDGE, "0")]
    return pwl(points)


def wbl_lines(wbl_points, enable, nets):
    return "\n".join(["* Drawn WBL driver row, column 0 on WBL, D from the data and WE around the writes",
                      f"vwbl_data wbl_data 0 pwl({wbl_points})",
                      f"vwe we 0 pwl({enable})",
                      instance_line("xwbl_driver", nets, WBL_DRIVER)])


# ------------------------------------------------------------------------------
#  Sense inverter
# ------------------------------------------------------------------------------

def sense_devices(kit, sizes=None):
    """Devices of the pre-discharge and the trimmed sense inverter, as (name, nets, model, W, L)."""
    sizes = sizes or read_path.sense_sizes(kit.NAME)
    devices = [
        ("predischarge", ("rbl", "pc", "0", "0"), kit.NMOS, *sizes["predischarge"]),
        ("sense_up", ("out", "rbl", "vdd", "vdd"), kit.PMOS, *sizes["pull_up"]),
        ("sense_down", ("out", "rbl", "0", "0"), kit.NMOS, *sizes["pull_down"]),
    ]
    for bit, weight in enumerate(TRIM_WEIGHTS):
        for unit in range(weight):
            devices.append((f"trim{bit}_switch{unit}", ("out", f"trim{bit}", f"leg{bit}", "0"),
                            kit.NMOS, *sizes["switch"]))
            devices.append((f"trim{bit}_leg{unit}", (f"leg{bit}", "rbl", "0", "0"),
                            kit.NMOS, *sizes["leg"]))
    return devices


def device_line(kit, name, nets, model, w, l):
    return f"{kit.DEVICE_PREFIX}{name} {' '.join(nets)} {model} {kit.device_sizes(w, l)}"


def predischarge_line(kit, sizes=None):
    return device_line(kit, *sense_devices(kit, sizes)[0])


def sense_lines(kit, sizes=None):
    devices = sense_devices(kit, sizes)[1:]
    lines = ["* Main inverter", *(device_line(kit, *device) for device in devices[:2])]
    for bit, weight in enumerate(TRIM_WEIGHTS):
        lines += ["", f"* Trim bit {bit}, {weight} unit legs"]
        lines += [device_line(kit, *device) for device in devices if device[0].startswith(f"trim{bit}_")]
    lines += ["", "* Output load", f"cload out 0 {LOAD_FF:g}f"]
    return "\n".join(lines)


def trim_levels(code, vdd):
    return {f"trim{bit}": (f"{vdd}" if code >> bit & 1 else "0") for bit in range(len(TRIM_WEIGHTS))}


# ------------------------------------------------------------------------------
#  Gate oxide probes
# ------------------------------------------------------------------------------

def node(net):
    return "0" if net in ("0", "gnd", "GND") else net.lower()


def instance_pairs(text, name, instances):
    """Gate and other terminal of every MOS in the instances of one subcircuit."""
    ports, devices = cell_devices(text, name)
    pairs = set()
    for instance, nets in instances:
        mapping = dict(zip(ports, nets))
        for _, terminals, _ in devices:
            drain, gate, source, body = (mapping.get(net, f"{instance}.{net}") for net in terminals)
            for other in (drain, source, body):
                pairs.add((node(gate), node(other)))
    return pairs


def oxide_pairs(kit, cell_text, instances, sizes=None, subcircuits=(), predischarge=True):
    """Gate and other terminal of every MOS in the bench, as node pairs.

    subcircuits holds (text, name, instances) of the drawn cells, whose
    pre-discharge then replaces the bench's own device.
    """
    pairs = instance_pairs(cell_text, CELL, instances)
    for text, name, placed in subcircuits:
        pairs |= instance_pairs(text, name, placed)
    for name, (drain, gate, source, body), _, _, _ in sense_devices(kit, sizes):
        if name == "predischarge" and not predischarge:
            continue
        for other in (drain, source, body):
            pairs.add((node(gate), node(other)))
    return sorted((gate, other) for gate, other in pairs if gate != other)


def oxide_lines(pairs):
    lines = []
    for gate, other in pairs:
        difference = " - ".join(f"v({n})" if n != "0" else "0" for n in (gate, other))
        lines += [f"let gate_v = vecmax(abs({difference}))",
                  "if gate_v > oxide_v",
                  "  let oxide_v = gate_v",
                  "end"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def instance_line(name, nets, cell):
    return f"{name} {' '.join(nets)} {cell}"


def driven_lines(drawn, times, subcircuits):
    """Read word line, rest of row 0 and pre-discharge of a bench on the drawn cells."""
    points = sources(times, 0)
    (_, _, driver), (_, _, slices) = subcircuits
    word_line = ["* Drawn driver column, row 0 selected and rows 1 to 3 held by it",
                 "vrail vrwl 0 {vrwl}",
                 f"vsel0 sel0 0 pwl({points['select']})",
                 *(f"vsel{select} sel{select} 0 0" for select in range(1, DRIVER_ROWS)),
                 instance_line(*driver[0], DRIVER)]

    rest = ["", "* " + "-" * 78, "*  Rest of row 0, one cell per column on its own RBL", "* " + "-" * 78, "",
            "* Every other cell of the row is written '0' with the column, so every PR",
            "* on RWL conducts in the read. crbl1 and the rest stand for the other rows,",
            "* the route and the sense input of the column under test.",
            f"vwbl_row wbl_row 0 pwl({points['wbl_row']})", ""]
    rest += [instance_line(name, nets, CELL) for name, nets in row_instances()]
    rest += [""] + [f"crbl{column} {rbl_net(column)} 0 {drawn.load_ff:.2f}f" for column in range(1, ROW_CELLS)]

    predischarge = ["* Drawn pre-discharge, four columns to an instance, spare slices on ground"]
    predischarge += [instance_line(name, nets, PREDISCHARGE) for name, nets in slices]
    return "\n".join(word_line), "\n".join(rest) + "\n", "\n".join(predischarge)


def idle_lines():
    lines = []
    for select in range(1, DRIVER_ROWS):
        lines += [f"  let line_v = vecmax(abs(v(rwl{select})))", "  if line_v > idle_rwl_v",
                  "    let idle_rwl_v = line_v", "  end"]
    return "\n".join(lines)


def deck(kit, cell_text, corner, vdd, temp, bit, pulse, design=None, vrwl=None, drawn=None, wbl=None):
    """One run's deck; vrwl is the rail in V, and only a rule on VDD may leave it out.

    With drawn, a DrawnRow, RWL comes from the drawn driver column with the
    whole of row 0 on it, and RBL is pre-discharged by the drawn cell. With
    wbl, a DrawnWbl, WBL comes from the drawn WBL driver through the drawn
    pre-discharge slice.
    """
    design = design or default_design(kit)
    if vrwl is None:
        if design.vrwl == "replica":
            raise StudyError("the replica rail is found by rail() before the deck")
        vrwl = vdd + (design.boost if design.vrwl == "boost" else 0.0)
    if drawn is not None and drawn.load_ff is None:
        raise StudyError("the load of the other RBLs is found by row_load() before the deck")
    sizes = design.sense_sizes(kit)
    times = timing(pulse)
    instances = [("xcell", ("wbl", "wwl_cell", "rbl", "rwl", "vdd", "0", "vdd"))]
    instances += [(f"xrow{row}", ("wbl", "wwl_rest", "rbl", "0", "vdd", "0", "vdd")) for row in range(1, ROWS)]
    check_ports(cell_text)
    subcircuits = placed_subcircuits(kit, drawn) if drawn is not None else []
    written = wbl_subcircuits(kit, wbl, drawn) if wbl is not None else []
    cells = instances + (row_instances() if drawn is not None else [])
    pairs = oxide_pairs(kit, cell_text, cells, sizes, subcircuits + written,
                        predischarge=drawn is None and wbl is None)
    probed = {n for pair in pairs for n in pair if n != "0"}
    saved = {"rwl", "rbl", "out", "vdd", "xcell.sn"}
    if drawn is not None:
        saved |= {f"rwl{select}" for select in range(1, DRIVER_ROWS)} | {"sel0"}
    if wbl is not None:
        saved |= {"wbl", "wbl_data", "we"}
    saved = sorted(probed | saved)

    rbl_cell = wiring_capacitance_ff(cell_text, CELL, "RBL")
    rwl_half = times["rwl_rise"] + RWL_EDGE * (vdd / 2) / vrwl
    if drawn is None:
        word_line = f"vrwl rwl 0 pwl({sources(times, bit)['rwl']})"
        rest, predischarge = "", predischarge_line(kit, sizes)
    else:
        word_line, rest, predischarge = driven_lines(drawn, times, subcircuits)
    points = sources(times, bit)
    write_bit_line = f"vwbl wbl 0 pwl({points['wbl']})"
    if wbl is not None:
        write_bit_line = wbl_lines(points["wbl"], write_enable(times, bit), written[0][2][0][1])
        if drawn is None:
            predischarge = "\n".join(["* Drawn pre-discharge slice, the column on its first slot, the others on ground",
                                      instance_line(*written[1][2][0], PREDISCHARGE)])
    write_start = times["first_fall"] - 0.1e-9
    read_start = times["refresh_wbl"] - 0.1e-9
    period = PACE_PERIOD
    write_count = math.ceil((times["hold_end"] + GAP - write_start) / period)
    read_count = math.ceil((times["rwl_rise"] + PACE_READ - read_start) / period)

    values = {
        "kit_title":          kit.TITLE,
        "corner":             corner,
        "temp":               temp,
        "vdd":                f"{vdd:.2f}",
        "bit":                bit,
        "models":             "\n".join(kit.model_lines(corner)),
        "oxide_limit":        kit.OXIDE_LIMIT,
        "vneg_margin":        f"{design.vneg_margin:g}",
        "vrwl":               f"{vrwl:.4f}",
        "instances":          "\n".join(f"{name} {' '.join(nets)} {CELL}" for name, nets in instances),
        "read_word_line":     word_line,
        "row":                rest,
        "rbl_cell_ff":        f"{rbl_cell:.3f}",
        "rbl_margin_percent": f"{RBL_MARGIN * 100:.0f}",
        "rbl_route_ff":       f"{rbl_cell * ROWS * (1 + RBL_MARGIN) * design.route_scale:.2f}",
        "predischarge":       predischarge,
        "sense":              sense_lines(kit, sizes),
        "pace_step_ps":       f"{PACE_EDGE * 1e12:.0f}",
        "pace_edge":          instant(PACE_EDGE),
        "pace_width":         instant(PACE_PERIOD - 2 * PACE_EDGE - 10e-12),
        "pace_period":        instant(period),
        "pace_write_start":   instant(write_start),
        "pace_write_count":   write_count,
        "pace_read_start":    instant(read_start),
        "pace_read_count":    read_count,
        "saved":              " ".join(f"v({n})" for n in saved),
        "step_bound":         math.ceil(times["stop"] / TMAX)
                              + STEPS_PER_PACE * 2 * (write_count + read_count) + SPARE_STEPS,
        "tstep":              instant(TSTEP),
        "tstop":              exact(times["stop"]),
        "tmax":               instant(TMAX),
        "half":               f"{vdd / 2:.4f}",
        "rwl_half":           exact(rwl_half),
        "window_end":         exact(rwl_half + READ_WINDOW),
        "pc_fall":            exact(times["pc_fall"]),
        "driven":             int(drawn is not None),
        "read_from":          exact(times["pc_low"]),
        "select_half":        exact(times["rwl_rise"] + SELECT_EDGE / 2),
        "read_window":        exact(READ_WINDOW),
        "idle_rows":          idle_lines() if drawn is not None else "",
        "write_bit_line":     write_bit_line,
        "wbl_driven":         int(wbl is not None),
        "swap_from":          exact(times["swap"]),
        "pulse_start":        exact(times["second_fall"]),
        "data_level":         f"{vdd:.2f}" if bit else "0",
        "oxide":              oxide_lines(pairs),
    }
    values.update(trim_levels(design.code, f"{vdd:.2f}"))
    values.update(points)
    return render(TEMPLATE.read_text(), values)


# ------------------------------------------------------------------------------
#  Simulator
# ------------------------------------------------------------------------------

def ngspice(kit, text, folder, cells=None):
    """Run one deck in its own folder; cells is the text of the netlist it includes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.cir").write_text(text)
    if cells:
        (folder / "cells.spice").write_text(cells)
    result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, capture_output=True,
                            text=True, env=simulator_environment(kit, folder))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|failed", line, re.I) and "stepping failed" not in line]

    # ngspice falls back to a transient operating point when gmin and source
    # stepping fail, which decides the run only if that fallback succeeds.
    if "stepping failed" in output and "Transient op finished successfully" not in output:
        errors.append("operating point not found")
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or output[-1000:]
        raise StudyError(f"{folder}: ngspice exited with {result.returncode}\n{detail}")
    return result.stdout


def parse(stdout, required=FIGURES):
    """Every `name = value` line; a required figure that is missing or not a number fails."""
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"figure {match.group(1)} is not a number: {match.group(2)}")
        figures[match.group(1)] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise StudyError(f"no figure {', '.join(missing)}")
    return figures


def read_figures(stdout, vdd, stop, required=FIGURES):
    """Figures of one run, with the aged '0' delay, or None when the output never fell."""
    figures = parse(stdout, required)
    if not math.isclose(figures["end_s"], stop, rel_tol=1e-6):
        raise StudyError(f"transient ended at {figures['end_s']:g} s, before {stop:g} s")
    fell = figures["out_read_min_v"] < vdd / 2
    if fell != ("t_read_ns" in figures):
        raise StudyError("the output fell but no crossing was measured" if fell
                         else "a crossing was measured on an output that never fell")
    figures.setdefault("t_read_ns", None)
    figures["one_margin_v"] = figures["out_window_min_v"] - vdd / 2
    return figures


def run(kit, cell_text, folder, corner, vdd, temp, bit, pulse, design=None, vrwl=None, drawn=None, wbl=None):
    text = deck(kit, cell_text, corner, vdd, temp, bit, pulse, design, vrwl, drawn, wbl)
    included = [cell_text]
    required = FIGURES if drawn is None else DRIVEN_FIGURES
    if drawn is not None:
        included += [drawn.driver, drawn.predischarge]
    if wbl is not None:
        included += [wbl.driver] + ([wbl.predischarge] if drawn is None else [])
        required += WBL_FIGURES
    stdout = ngspice(kit, text, folder, "\n".join(included))
    figures = read_figures(stdout, vdd, timing(pulse)["stop"], required)
    if drawn is not None and (figures["t_read_ns"] is None) != ("rwl_drop_v" not in figures):
        raise StudyError("the RWL drop at the output crossing was not measured with the crossing")
    return figures


def read_correct(figures, bit):
    """An aged '0' falls inside the window, and an aged '1' stays above VDD/2 through it."""
    if bit == 0:
        return figures["t_read_ns"] is not None and figures["t_read_ns"] <= READ_WINDOW * 1e9
    return figures["one_margin_v"] > 0


# ------------------------------------------------------------------------------
#  Write time
# ------------------------------------------------------------------------------

def bisect(passes, least=PULSE_LEAST, bound=PULSE_BOUND, steps=BISECTION_STEPS):
    """Shortest passing pulse to within (bound - least) / 2**steps, or the bound itself."""
    if not passes(bound):
        return bound
    low, high = least, bound
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def worse_write(zero_over_one, one_over_zero):
    """The longer of the two write times and the direction that sets it."""
    if one_over_zero > zero_over_one:
        return one_over_zero, "'1' over '0'"
    return zero_over_one, "'0' over '1'"


# ------------------------------------------------------------------------------
#  Trip point
# ------------------------------------------------------------------------------

def trip_deck(kit, corner, vdd, temp, code, sizes=None):
    lines = [f"* Sense inverter trip at {kit.TITLE}, {corner}, {temp} C, code {code:03b}",
             *kit.model_lines(corner), f".temp {temp}", f"vdd vdd 0 {vdd:.2f}", "vrbl rbl 0 0"]
    lines += [f"v{name} {name} 0 {level}" for name, level in trim_levels(code, f"{vdd:.2f}").items()]
    lines += [sense_lines(kit, sizes), ".control", "set num_threads=1",
              f"dc vrbl 0 {vdd:.2f} 1m", f"meas dc trip_v when v(out)={vdd / 2:.4f} fall=1",
              'echo "trip_v = $&trip_v"', ".endc", ".end"]
    return "\n".join(lines)


def trip(kit, folder, corner, vdd, temp, code=TRIM_CODE, sizes=None):
    stdout = ngspice(kit, trip_deck(kit, corner, vdd, temp, code, sizes), folder)
    return parse(stdout, ("trip_v",))["trip_v"]


# ------------------------------------------------------------------------------
#  Hand estimate of one read
# ------------------------------------------------------------------------------

def pr_device(cell_text):
    _, devices = cell_devices(cell_text)
    for name, terminals, model in devices:
        if set(terminals[::2]) == {"RWL", "RBL"}:
            return terminals, model, name
    raise StudyError(f"no read device between RWL and RBL in {CELL}")


def pr_line(cell_text):
    """Terminals, model and instance parameters of PR."""
    terminals, model, name = pr_device(cell_text)
    line = next(l for l in cell_text.splitlines() if l.split()[:1] == [name])
    return terminals, model, " ".join(line.split()[6:])


SCALE = {"": 1.0, "u": 1.0, "p": 1.0, "f": 1e-3}


def resize_pr(cell_text, w, l):
    """The cell with PR at W and L (um), its diffusion areas and perimeters scaled with W.

    Only the device changes; the extracted wiring stays as drawn. sky130 writes
    sizes in um and areas in um^2, sg13g2 writes u, p and f suffixes.
    """
    _, _, name = pr_device(cell_text)
    lines = cell_text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.split()[:1] == [name])
    fields = lines[index].split()
    values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)

    def number(text):
        match = re.fullmatch(r"([0-9.eE+-]+)([a-z]?)", text)
        if not match or match.group(2) not in SCALE:
            raise StudyError(f"{name}: size {text} not understood")
        return float(match.group(1)) * SCALE[match.group(2)], match.group(2)

    old_w, unit = number(values["w"])
    changed = {"w": w, "l": l}
    for key in ("ad", "as"):
        area, _ = number(values[key])
        changed[key] = area * w / old_w
    for key in ("pd", "ps"):
        perimeter, _ = number(values[key])
        changed[key] = perimeter + 2 * (w - old_w)
    area_unit = "p" if unit == "u" else ""
    units = {"w": unit, "l": unit, "pd": unit, "ps": unit, "ad": area_unit, "as": area_unit}
    out = fields[:6]
    for field in fields[6:]:
        key = field.split("=", 1)[0]
        out.append(f"{key}={changed[key]:.4g}{units[key]}" if key in changed else field)
    lines[index] = " ".join(out)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Read word-line rail
# ------------------------------------------------------------------------------

def replica_deck(kit, cell_text, corner, vdd, temp, replica, ceiling):
    """Source level at which a replica of PR carries the reference current."""
    gate_v, drain_v, current_ua = replica
    terminals, model, parameters = pr_line(cell_text)
    nets = {"RWL": "rwl", "RBL": "rbl", "sn": "sn", "VDD": "vdd"}
    lines = [f"* Replica read device at {kit.TITLE}, {corner}, {temp} C",
             *kit.model_lines(corner), f".temp {temp}",
             f"vdd vdd 0 {vdd:.2f}", f"vsn sn 0 {gate_v:.4f}", f"vrbl rbl 0 {drain_v:.4f}",
             "vrwl rwl 0 0", f"xreplica {' '.join(nets[t] for t in terminals)} {model} {parameters}",
             ".control", "set num_threads=1", f"dc vrwl {drain_v:.4f} {ceiling:.4f} 1m",
             "let i_ua = i(vrbl) * 1e6",
             f"if vecmax(i_ua) < {current_ua:g}",
             f"  let vrwl_v = {ceiling:.4f}", "  let clamped = 1",
             "else",
             f"  meas dc vrwl_v when i_ua={current_ua:g} rise=1", "  let clamped = 0",
             "end",
             'echo "vrwl_v = $&vrwl_v"', 'echo "clamped = $&clamped"', ".endc", ".end"]
    return "\n".join(lines)


def rail(kit, cell_text, folder, corner, vdd, temp, design):
    """VRWL in V at one point, and whether the replica rule met its ceiling."""
    if design.vrwl == "vdd":
        return vdd, False
    if design.vrwl == "boost":
        return vdd + design.boost, False
    if design.vrwl != "replica":
        raise StudyError(f"no VRWL rule {design.vrwl}")
    ceiling = design.ceiling(kit)
    stdout = ngspice(kit, replica_deck(kit, cell_text, corner, vdd, temp, design.replica, ceiling),
                     folder)
    figures = parse(stdout, ("vrwl_v", "clamped"))
    if not figures["vrwl_v"] <= ceiling + 1e-6:
        raise StudyError(f"replica rail {figures['vrwl_v']:g} V above its ceiling {ceiling:g} V")
    return figures["vrwl_v"], figures["clamped"] == 1


# ------------------------------------------------------------------------------
#  Hand estimate of one read
# ------------------------------------------------------------------------------

def hand_deck(kit, cell_text, corner, vdd, temp, sn, rbl, vrwl, design=None):
    """PR current into RBL at one bias, and the device capacitance of the column on RBL."""
    design = design or default_design(kit)
    sizes = design.sense_sizes(kit)
    terminals, model, parameters = pr_line(cell_text)
    lines = [f"* Read current and RBL device capacitance at {kit.TITLE}, {corner}, {temp} C",
             *kit.model_lines(corner), f".temp {temp}",
             f"vdd vdd 0 {vdd:.2f}", f"vrwl rwl 0 {vrwl:.4f}", f"vsn sn 0 {sn:.4f}",
             f"vread rbl_read 0 {rbl:.4f}", f"vrbl rbl 0 dc {rbl:.4f} ac 1", "vpc pc 0 0"]
    lines += [f"v{name} {name} 0 {level}" for name, level in trim_levels(design.code, f"{vdd:.2f}").items()]

    nets = {"RWL": "rwl", "RBL": "rbl_read", "sn": "sn", "VDD": "vdd"}
    lines.append(f"xread {' '.join(nets[t] for t in terminals)} {model} {parameters}")
    for row in range(ROWS):
        nets = {"RWL": "rwl" if row == 0 else "0", "RBL": "rbl", "sn": "sn", "VDD": "vdd"}
        lines.append(f"xpr{row} {' '.join(nets[t] for t in terminals)} {model} {parameters}")
    lines += [predischarge_line(kit, sizes), sense_lines(kit, sizes)]

    lines += [".control", "set num_threads=1", "op", "let i_read_ua = i(vread) * 1e6",
              "print i_read_ua", "ac lin 1 1meg 1meg",
              "let c_devices_ff = abs(imag(i(vrbl))) / (2 * pi * 1e6) * 1e15",
              "print c_devices_ff", ".endc", ".end"]
    return "\n".join(lines)


def hand_read(kit, text, folder, corner, vdd, temp, figures, design, vrwl):
    """t = C V / I for RBL to reach the level at which the output crossed.

    I is taken at half that level, once with SN at its held level before the
    read and once with SN at its level at the crossing, after RWL and RBL have
    lifted it.
    """
    level = figures["rbl_cross_v"]
    wiring = wiring_capacitance_ff(text, CELL, "RBL") * ROWS
    route = wiring * (1 + RBL_MARGIN) * design.route_scale
    estimate = {"trip_v": trip(kit, Path(folder) / "trip", corner, vdd, temp, design.code,
                               design.sense_sizes(kit)),
                "rbl_cross_v": level, "vrwl_v": vrwl,
                "c_wiring_ff": wiring, "c_route_ff": route, "t_read_ns": figures["t_read_ns"]}
    for name in ("sn_before_read_v", "sn_cross_v"):
        sn = figures[name]
        stdout = ngspice(kit, hand_deck(kit, text, corner, vdd, temp, sn, level / 2, vrwl, design),
                         Path(folder) / name)
        values = parse(stdout, ("i_read_ua", "c_devices_ff"))
        capacitance = wiring + route + values["c_devices_ff"]
        hand_ns = capacitance * 1e-15 * level / (values["i_read_ua"] * 1e-6) * 1e9
        estimate[name] = {"sn_v": sn, "i_read_ua": values["i_read_ua"],
                          "c_devices_ff": values["c_devices_ff"], "c_rbl_ff": capacitance,
                          "hand_ns": hand_ns, "ratio": figures["t_read_ns"] / hand_ns}
    return estimate


# ------------------------------------------------------------------------------
#  Study
# ------------------------------------------------------------------------------

def point_name(corner, temp, vdd=None):
    name = f"{corner}_{'m' if temp < 0 else ''}{abs(temp)}"
    return name if vdd is None or vdd == dict(CORNERS)[corner] else f"{name}_{vdd:.2f}v"


def study(kit, cell_text, out, jobs, points, design, writes=True, drawn=None, wbl=None):
    """Rows of figures at the points; without writes, only the reads after the one pulse.

    With drawn, a DrawnRow, every run reads through the drawn driver and
    pre-discharge, and the load of the other RBLs is found at each point.
    """
    rails = {}
    with ThreadPoolExecutor(jobs) as pool:
        found = pool.map(lambda point: rail(kit, cell_text,
                                            out / point_name(point[0], point[2], point[1]) / "rail",
                                            *point, design), points)
        for point, value in zip(points, found):
            rails[point] = value

    rows_drawn = {point: None for point in points}
    if drawn is not None:
        with ThreadPoolExecutor(jobs) as pool:
            loads = pool.map(lambda point: row_load(kit, cell_text,
                                                    out / point_name(point[0], point[2], point[1]) / "load",
                                                    *point, design), points)
            for point, load in zip(points, loads):
                rows_drawn[point] = replace(drawn, load_ff=load)

    def fixed(job):
        corner, vdd, temp, bit = job
        folder = out / point_name(corner, temp, vdd) / f"read_{bit}"
        return run(kit, cell_text, folder, corner, vdd, temp, bit, WRITE_PULSE, design,
                   rails[corner, vdd, temp][0], rows_drawn[corner, vdd, temp], wbl)

    def chain(job):
        corner, vdd, temp, bit = job
        def passes(pulse):
            folder = out / point_name(corner, temp, vdd) / f"write_{bit}_{pulse * 1e12:.0f}ps"
            figures = run(kit, cell_text, folder, corner, vdd, temp, bit, pulse, design,
                          rails[corner, vdd, temp][0], rows_drawn[corner, vdd, temp], wbl)
            return read_correct(figures, bit)
        return bisect(passes)

    reads = [(corner, vdd, temp, bit) for corner, vdd, temp in points for bit in (0, 1)]
    with ThreadPoolExecutor(jobs) as pool:
        write_times = pool.map(chain, reads) if writes else [None] * len(reads)
        fixed_runs = pool.map(fixed, reads)
        write_times, fixed_runs = list(write_times), list(fixed_runs)

    rows = []
    for index, (corner, vdd, temp) in enumerate(points):
        zero, one = fixed_runs[2 * index], fixed_runs[2 * index + 1]
        row = {"corner": corner, "temp": temp, "vdd": vdd,
               "vrwl_v": rails[corner, vdd, temp][0], "vrwl_clamped": rails[corner, vdd, temp][1],
               "t_write_ns": None, "t_write_zero_ns": None, "t_write_one_ns": None,
               "write_direction": None}
        if writes:
            t_write, direction = worse_write(write_times[2 * index], write_times[2 * index + 1])
            row.update({"t_write_ns": t_write * 1e9, "t_write_zero_ns": write_times[2 * index] * 1e9,
                        "t_write_one_ns": write_times[2 * index + 1] * 1e9,
                        "write_direction": direction})
        row.update({
            "t_read_ns": zero["t_read_ns"], "one_margin_v": one["one_margin_v"],
            "one_rbl_max_v": one["rbl_window_max_v"],
            "sn_zero_v": zero["sn_before_read_v"], "sn_zero_read_v": zero["sn_read_v"],
            "sn_one_v": one["sn_before_read_v"], "sn_one_read_v": one["sn_read_v"],
            "sn_neighbour_v": zero["sn_neighbour_v"], "rbl_cross_v": zero.get("rbl_cross_v"),
            "oxide_v": max(zero["oxide_v"], one["oxide_v"]),
            "rwl_forward_v": max(zero["rwl_forward_v"], one["rwl_forward_v"]),
            "rbl_forward_v": max(zero["rbl_forward_v"], one["rbl_forward_v"]),
            "zero": zero, "one": one,
        })
        if drawn is not None:
            row.update({
                "row_load_ff": rows_drawn[corner, vdd, temp].load_ff,
                "t_driver_ns": zero["t_driver_ns"], "rwl_drop_v": zero.get("rwl_drop_v"),
                "idle_rwl_v": max(zero["idle_rwl_v"], one["idle_rwl_v"]),
            })
        if wbl is not None:
            row.update({"t_wbl_fall_ns": zero["t_wbl_ns"], "t_wbl_rise_ns": one["t_wbl_ns"],
                        **{name: max(zero[name], one[name]) for name in WBL_FIGURES[1:]}})
        rows.append(row)
    return rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    return head + ("-dirty" if status.strip() else "")


def table(rows):
    lines = ["| corner | temp (°C) | VDD (V) | VRWL (V) | t_write_ns | set by | t_read_ns | "
             "'1' margin (V) | '0' SN (V) | '1' SN (V) | oxide_v | RWL fwd (V) | RBL fwd (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["t_write_ns"] is None:
            t_write, direction = "not run", "-"
        elif row["t_write_ns"] >= PULSE_BOUND * 1e9:
            t_write, direction = f"{PULSE_BOUND * 1e9:.0f} (bound)", row["write_direction"]
        else:
            t_write, direction = f"{row['t_write_ns']:.2f}", row["write_direction"]
        t_read = "no fall in 1 us" if row["t_read_ns"] is None else f"{row['t_read_ns']:.2f}"
        vrwl = f"{row['vrwl_v']:.3f}" + (" (ceiling)" if row["vrwl_clamped"] else "")
        lines.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {vrwl} | {t_write} | "
                     f"{direction} | {t_read} | {row['one_margin_v']:+.3f} | "
                     f"{row['sn_zero_v']:.3f} | {row['sn_one_v']:.3f} | {row['oxide_v']:.3f} | "
                     f"{row['rwl_forward_v']:+.3f} | {row['rbl_forward_v']:+.3f} |")
    return "\n".join(lines)


def drawn_table(rows):
    lines = ["| corner | temp (°C) | VDD (V) | VRWL (V) | t_read_ns | t_driver_ns | '1' margin (V) | "
             "oxide_v | RWL fwd (V) | RBL fwd (V) | RWL drop (V) | idle RWL (V) | RBL load (fF) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        t_read = "no fall in 1 us" if row["t_read_ns"] is None else f"{row['t_read_ns']:.2f}"
        drop = "-" if row["rwl_drop_v"] is None else f"{row['rwl_drop_v']:.3f}"
        vrwl = f"{row['vrwl_v']:.3f}" + (" (ceiling)" if row["vrwl_clamped"] else "")
        lines.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {vrwl} | {t_read} | "
                     f"{row['t_driver_ns']:.3f} | {row['one_margin_v']:+.3f} | {row['oxide_v']:.3f} | "
                     f"{row['rwl_forward_v']:+.3f} | {row['rbl_forward_v']:+.3f} | {drop} | "
                     f"{row['idle_rwl_v']:.3f} | {row['row_load_ff']:.2f} |")
    return "\n".join(lines)


def wbl_table(rows):
    lines = ["| corner | temp (°C) | VDD (V) | t_write_ns | WBL fall (ns) | WBL rise (ns) | WBL lag at the pulse (V) | "
             "WBL under ground (V) | WBL over VDD (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        t_write = "not run" if row["t_write_ns"] is None else f"{row['t_write_ns']:.2f}"
        lines.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {t_write} | "
                     f"{row['t_wbl_fall_ns']:.3f} | {row['t_wbl_rise_ns']:.3f} | {row['wbl_lag_v']:.3f} | "
                     f"{row['wbl_under_v']:.3f} | {row['wbl_over_v']:.3f} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def parse_point(text):
    """(corner, VDD, temperature) from CORNER:TEMP, or CORNER:TEMP:VDD for a crossing."""
    supplies = dict(CORNERS)
    fields = text.split(":")
    if len(fields) not in (2, 3) or fields[0] not in supplies:
        raise StudyError(f"point {text}: expected CORNER:TEMP[:VDD] with a corner of "
                         f"{', '.join(supplies)}")
    try:
        temp = int(fields[1])
        vdd = float(fields[2]) if len(fields) == 3 else supplies[fields[0]]
    except ValueError:
        raise StudyError(f"point {text}: temperature and supply must be numbers")
    return fields[0], vdd, temp


def size(text):
    try:
        w, l = (float(value) for value in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: expected W:L in um")
    if not (w > 0 and l > 0):
        raise argparse.ArgumentTypeError(f"{text}: W and L must be positive")
    return w, l


def sense_size(text):
    name, _, value = text.partition("=")
    if not name or not value:
        raise argparse.ArgumentTypeError(f"{text}: expected NAME=W:L")
    return name, size(value)


def replica_rule(text):
    try:
        gate_v, drain_v, current_ua = (float(value) for value in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: expected GATE_V:DRAIN_V:CURRENT_UA")
    if current_ua <= 0:
        raise argparse.ArgumentTypeError(f"{text}: the reference current must be positive")
    return gate_v, drain_v, current_ua


def design_from(kit, args):
    changes = {}
    if args.vneg_margin is not None:
        changes["vneg_margin"] = args.vneg_margin
    if args.vrwl_boost is not None and args.vrwl_replica is not None:
        raise StudyError("--vrwl-boost and --vrwl-replica are two rules; give one")
    if args.vrwl_boost is not None:
        changes.update(vrwl="boost", boost=args.vrwl_boost)
    if args.vrwl_replica is not None:
        changes.update(vrwl="replica", replica=args.vrwl_replica)
    if args.pr is not None:
        changes["pr"] = args.pr
    if args.sense:
        changes["sense"] = tuple(args.sense)
    if args.route_scale is not None:
        if not args.route_scale > 0:
            raise StudyError(f"--route-scale {args.route_scale}: must be positive")
        changes["route_scale"] = args.route_scale
    if args.code is not None:
        if not re.fullmatch(r"[01]{3}", args.code):
            raise StudyError(f"--code {args.code}: expected three bits")
        changes["code"] = int(args.code, 2)
    design = default_design(kit, **changes)
    design.sense_sizes(kit)
    return design


def main(argv):
    parser = argparse.ArgumentParser(prog="write_read_study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "write_read"))
    parser.add_argument("--tag", default="study", help="folder of this design under the kit's")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--point", action="append", metavar="CORNER:TEMP[:VDD]",
                        help="run only these points, for example ss:-40, or ff:85:1.08 for a crossing")
    parser.add_argument("--reads", action="store_true",
                        help="only the reads after the one write pulse, no write-time bisection")
    parser.add_argument("--hand", metavar="CORNER:TEMP", help="hand estimate of the aged '0' read")
    parser.add_argument("--trip", action="append", metavar="CORNER:TEMP",
                        help="sense trip at every trim code")
    parser.add_argument("--vneg-margin", type=float, help="VNEG margin in V, the kit's by default")
    parser.add_argument("--vrwl-boost", type=float, help="VRWL = VDD + this, in V")
    parser.add_argument("--vrwl-replica", type=replica_rule, metavar="GATE_V:DRAIN_V:CURRENT_UA",
                        help="VRWL from the replica PR")
    parser.add_argument("--pr", type=size, metavar="W:L", help="PR size in um, as drawn by default")
    parser.add_argument("--sense", type=sense_size, action="append", metavar="NAME=W:L",
                        help="size of one sense device in um")
    parser.add_argument("--code", help="trim code as three bits, 100 by default")
    parser.add_argument("--route-scale", type=float, help="crbl_route times this, 1 by default")
    parser.add_argument("--drawn", action="store_true",
                        help="read through the drawn rwl_driver and rbl_predischarge with the whole row 0")
    parser.add_argument("--driver-netlist", metavar="FILE",
                        help="rwl_driver netlist, the extraction of the last signoff run by default")
    parser.add_argument("--driver-schematic", action="store_true",
                        help="the rwl_driver of the sizing module instead of a drawn one")
    parser.add_argument("--predischarge-netlist", metavar="FILE",
                        help="rbl_predischarge netlist, the extraction of the last signoff run by default")
    parser.add_argument("--wbl-drawn", action="store_true",
                        help="write through the drawn wbl_driver and the rbl_predischarge pass-through")
    parser.add_argument("--wbl-driver-netlist", metavar="FILE",
                        help="wbl_driver netlist, the extraction of the last signoff run by default")
    parser.add_argument("--wbl-driver-schematic", action="store_true",
                        help="the wbl_driver of the sizing module instead of a drawn one")
    args = parser.parse_args(argv)

    kit = get_kit(args.kit)
    out = Path(args.out) / kit.NAME / args.tag
    run_name = f"python3 benches/write_read_study.py {' '.join(argv)} at {commit()}"
    points = [(corner, vdd, temp) for corner, vdd in CORNERS for temp in TEMPERATURES]
    try:
        if args.point:
            points = [parse_point(point) for point in args.point]
        trips = [parse_point(point) for point in args.trip or ()]
        hand = parse_point(args.hand) if args.hand else None
        drawn_options = args.driver_netlist or args.driver_schematic
        if drawn_options and not args.drawn:
            raise StudyError("the driver netlists are options of --drawn")
        if args.predischarge_netlist and not (args.drawn or args.wbl_drawn):
            raise StudyError("the pre-discharge netlist is an option of --drawn and --wbl-drawn")
        if (args.wbl_driver_netlist or args.wbl_driver_schematic) and not args.wbl_drawn:
            raise StudyError("the WBL driver netlists are options of --wbl-drawn")
        if args.driver_netlist and args.driver_schematic:
            raise StudyError("--driver-netlist and --driver-schematic are two drivers; give one")
        if args.wbl_driver_netlist and args.wbl_driver_schematic:
            raise StudyError("--wbl-driver-netlist and --wbl-driver-schematic are two drivers; give one")
        if (args.drawn or args.wbl_drawn) and (args.hand or args.trip):
            raise StudyError("--drawn and --wbl-drawn apply to the study runs, not to --hand or --trip")
    except StudyError as error:
        parser.error(str(error))

    try:
        design = design_from(kit, args)
        cell_text = cell_netlist(kit.NAME, args.signoff).read_text()
        if design.pr is not None:
            cell_text = resize_pr(cell_text, *design.pr)
        drawn, wbl, sources_used = None, None, {}
        if args.drawn:
            if args.driver_schematic:
                driver, driver_source = rwl_driver.schematic(kit), "rhomemtile.sizing.rwl_driver.schematic"
            else:
                driver = drawn_netlist(kit.NAME, DRIVER, args.signoff, args.driver_netlist)
                driver_source = args.driver_netlist or f"{args.signoff}/gc_{kit.NAME}/netlists/{DRIVER}.spice"
            sources_used[DRIVER] = driver_source
        if args.wbl_drawn:
            if args.wbl_driver_schematic:
                writer, writer_source = wbl_driver.schematic(kit), "rhomemtile.sizing.wbl_driver.schematic"
            else:
                writer = drawn_netlist(kit.NAME, WBL_DRIVER, args.signoff, args.wbl_driver_netlist)
                writer_source = (args.wbl_driver_netlist
                                 or f"{args.signoff}/gc_{kit.NAME}/netlists/{WBL_DRIVER}.spice")
            sources_used[WBL_DRIVER] = writer_source
        if args.drawn or args.wbl_drawn:
            predischarge = drawn_netlist(kit.NAME, PREDISCHARGE, args.signoff, args.predischarge_netlist)
            sources_used[PREDISCHARGE] = (args.predischarge_netlist
                                          or f"{args.signoff}/gc_{kit.NAME}/netlists/{PREDISCHARGE}.spice")
        if args.drawn:
            drawn = DrawnRow(driver, predischarge)
        if args.wbl_drawn:
            wbl = DrawnWbl(writer, predischarge)
        if args.trip:
            print(f"run: {run_name}")
            sizes = design.sense_sizes(kit)
            for corner, vdd, temp in trips:
                folder = out / point_name(corner, temp, vdd) / "trip"
                codes = range(2 ** len(TRIM_WEIGHTS))
                with ThreadPoolExecutor(args.jobs) as pool:
                    levels = list(pool.map(lambda code: trip(kit, folder / f"{code:03b}", corner, vdd,
                                                             temp, code, sizes), codes))
                print(f"{corner} {temp} C trip_v " + " ".join(f"{code:03b}={value:.4f}"
                                                              for code, value in zip(codes, levels)))
            return 0
        if hand:
            corner, vdd, temp = hand
            folder = out / point_name(corner, temp, vdd)
            vrwl, _ = rail(kit, cell_text, folder / "rail", corner, vdd, temp, design)
            figures = run(kit, cell_text, folder / "read_0", corner, vdd, temp, 0, WRITE_PULSE,
                          design, vrwl)
            if figures["t_read_ns"] is None:
                raise StudyError(f"{corner} at {temp} C: the aged '0' never read")
            hand = hand_read(kit, cell_text, folder / "hand", corner, vdd, temp, figures, design, vrwl)
            print(f"run: {run_name}")
            print(json.dumps(hand, indent=1))
            (folder / "hand.json").write_text(json.dumps(hand, indent=1))
            return 0
        rows = study(kit, cell_text, out, args.jobs, points, design, writes=not args.reads, drawn=drawn, wbl=wbl)
    except (StudyError, BenchError) as error:
        print(f"write_read_study: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    record = {"run": run_name, "design": design.describe(kit), "rows": rows}
    if sources_used:
        record["drawn"] = sources_used
    (out / "figures.json").write_text(json.dumps(record, indent=1))
    print(f"run: {run_name}")
    print(design.describe(kit))
    if drawn is not None:
        print(f"driver {sources_used[DRIVER]}, pre-discharge {sources_used[PREDISCHARGE]}")
        print(drawn_table(rows))
    if wbl is not None:
        print(f"WBL driver {sources_used[WBL_DRIVER]}, pre-discharge {sources_used[PREDISCHARGE]}")
        print(wbl_table(rows))
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
