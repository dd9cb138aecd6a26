# ==============================================================================
#  write_read_study.py   write and read path over ten points
# ==============================================================================

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

TEMPLATE = ROOT / "benches" / "write_read.cir"
CELL = "gc4t_bitcell"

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
TRIM_CODE   = 0b100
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
#  Sense inverter, pre-discharge and output load, W and L in um
# ------------------------------------------------------------------------------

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
LOAD_FF      = 2.0

FIGURES = ("end_s", "steps", "out_window_min_v", "rbl_window_max_v",
           "out_read_min_v", "sn_read_v", "sn_before_read_v", "sn_neighbour_v", "rwl_forward_v",
           "rbl_forward_v", "oxide_v")


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Extracted cell
# ------------------------------------------------------------------------------

def cell_netlist(kit_name, signoff=ROOT / "build" / "signoff"):
    path = Path(signoff) / f"gc_{kit_name}" / "netlists" / f"{CELL}.spice"
    if not path.is_file():
        raise StudyError(f"{path}: no extracted {CELL}; run signoff on gc_{kit_name} first")
    return path


def cell_devices(text):
    """Device terminals (drain, gate, source, body) of the cell, by its own net names."""
    devices = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", CELL]:
            inside = True
            ports = fields[2:]
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0][0] in "xXmM":
            devices.append((fields[0], tuple(fields[1:5]), fields[5]))
    if not devices:
        raise StudyError(f"no devices in {CELL}")
    return ports, devices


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
    }


# ------------------------------------------------------------------------------
#  Sense inverter
# ------------------------------------------------------------------------------

def sense_devices(kit):
    """Devices of the pre-discharge and the trimmed sense inverter, as (name, nets, model, W, L)."""
    sizes = SENSE[kit.NAME]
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


def predischarge_line(kit):
    return device_line(kit, *sense_devices(kit)[0])


def sense_lines(kit):
    devices = sense_devices(kit)[1:]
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


def oxide_pairs(kit, cell_text, instances):
    """Gate and other terminal of every MOS in the bench, as node pairs."""
    ports, devices = cell_devices(cell_text)
    pairs = set()
    for instance, nets in instances:
        mapping = dict(zip(ports, nets))
        for _, terminals, _ in devices:
            drain, gate, source, body = (mapping.get(net, f"{instance}.{net}") for net in terminals)
            for other in (drain, source, body):
                pairs.add((node(gate), node(other)))
    for _, (drain, gate, source, body), _, _, _ in sense_devices(kit):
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

def deck(kit, cell_text, corner, vdd, temp, bit, pulse, code=TRIM_CODE, vneg_margin=None,
         vrwl_boost=0.0):
    times = timing(pulse)
    instances = [("xcell", ("wbl", "wwl_cell", "rbl", "rwl", "vdd", "0"))]
    instances += [(f"xrow{row}", ("wbl", "wwl_rest", "rbl", "0", "vdd", "0")) for row in range(1, ROWS)]
    ports, _ = cell_devices(cell_text)
    if ports != ["WBL", "WWL", "RBL", "RWL", "VDD", "GND"]:
        raise StudyError(f"{CELL} has ports {' '.join(ports)}")
    pairs = oxide_pairs(kit, cell_text, instances)
    probed = {n for pair in pairs for n in pair if n != "0"}
    saved = sorted(probed | {"rwl", "rbl", "out", "vdd", "xcell.sn"})

    rbl_cell = wiring_capacitance_ff(cell_text, CELL, "RBL")
    rwl_half = times["rwl_rise"] + RWL_EDGE * (vdd / 2) / (vdd + vrwl_boost)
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
        "vneg_margin":        kit.VNEG_MARGIN if vneg_margin is None else vneg_margin,
        "vrwl_boost":         f"{vrwl_boost:g}",
        "instances":          "\n".join(f"{name} {' '.join(nets)} {CELL}" for name, nets in instances),
        "rbl_cell_ff":        f"{rbl_cell:.3f}",
        "rbl_margin_percent": f"{RBL_MARGIN * 100:.0f}",
        "rbl_route_ff":       f"{rbl_cell * ROWS * (1 + RBL_MARGIN):.2f}",
        "predischarge":       predischarge_line(kit),
        "sense":              sense_lines(kit),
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
        "oxide":              oxide_lines(pairs),
    }
    values.update(trim_levels(code, f"{vdd:.2f}"))
    values.update(sources(times, bit))
    return render(TEMPLATE.read_text(), values)


# ------------------------------------------------------------------------------
#  Simulator
# ------------------------------------------------------------------------------

def ngspice(kit, text, folder, cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.cir").write_text(text)
    if cells:
        shutil.copy(cells, folder / "cells.spice")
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


def read_figures(stdout, vdd, stop):
    """Figures of one run, with the aged '0' delay, or None when the output never fell."""
    figures = parse(stdout)
    if not math.isclose(figures["end_s"], stop, rel_tol=1e-6):
        raise StudyError(f"transient ended at {figures['end_s']:g} s, before {stop:g} s")
    fell = figures["out_read_min_v"] < vdd / 2
    if fell != ("t_read_ns" in figures):
        raise StudyError("the output fell but no crossing was measured" if fell
                         else "a crossing was measured on an output that never fell")
    figures.setdefault("t_read_ns", None)
    figures["one_margin_v"] = figures["out_window_min_v"] - vdd / 2
    return figures


def run(kit, cells, folder, corner, vdd, temp, bit, pulse, **levers):
    text = deck(kit, Path(cells).read_text(), corner, vdd, temp, bit, pulse, **levers)
    stdout = ngspice(kit, text, folder, cells)
    return read_figures(stdout, vdd, timing(pulse)["stop"])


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

def trip_deck(kit, corner, vdd, temp, code):
    lines = [f"* Sense inverter trip at {kit.TITLE}, {corner}, {temp} C, code {code:03b}",
             *kit.model_lines(corner), f".temp {temp}", f"vdd vdd 0 {vdd:.2f}", "vrbl rbl 0 0"]
    lines += [f"v{name} {name} 0 {level}" for name, level in trim_levels(code, f"{vdd:.2f}").items()]
    lines += [sense_lines(kit), ".control", "set num_threads=1",
              f"dc vrbl 0 {vdd:.2f} 1m", f"meas dc trip_v when v(out)={vdd / 2:.4f} fall=1",
              'echo "trip_v = $&trip_v"', ".endc", ".end"]
    return "\n".join(lines)


def trip(kit, folder, corner, vdd, temp, code=TRIM_CODE):
    stdout = ngspice(kit, trip_deck(kit, corner, vdd, temp, code), folder)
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


def hand_deck(kit, cell_text, corner, vdd, temp, sn, rbl, vrwl):
    """PR current into RBL at one bias, and the device capacitance of the column on RBL."""
    terminals, model, name = pr_device(cell_text)
    line = next(l for l in cell_text.splitlines() if l.split()[:1] == [name])
    parameters = " ".join(line.split()[6:])
    lines = [f"* Read current and RBL device capacitance at {kit.TITLE}, {corner}, {temp} C",
             *kit.model_lines(corner), f".temp {temp}",
             f"vdd vdd 0 {vdd:.2f}", f"vrwl rwl 0 {vrwl:.4f}", f"vsn sn 0 {sn:.4f}",
             f"vread rbl_read 0 {rbl:.4f}", f"vrbl rbl 0 dc {rbl:.4f} ac 1", "vpc pc 0 0"]
    lines += [f"v{name} {name} 0 {level}" for name, level in trim_levels(TRIM_CODE, f"{vdd:.2f}").items()]

    nets = {"RWL": "rwl", "RBL": "rbl_read", "sn": "sn", "VDD": "vdd"}
    lines.append(f"xread {' '.join(nets[t] for t in terminals)} {model} {parameters}")
    for row in range(ROWS):
        nets = {"RWL": "rwl" if row == 0 else "0", "RBL": "rbl", "sn": "sn", "VDD": "vdd"}
        lines.append(f"xpr{row} {' '.join(nets[t] for t in terminals)} {model} {parameters}")
    lines += [predischarge_line(kit), sense_lines(kit)]

    lines += [".control", "set num_threads=1", "op", "let i_read_ua = i(vread) * 1e6",
              "print i_read_ua", "ac lin 1 1meg 1meg",
              "let c_devices_ff = abs(imag(i(vrbl))) / (2 * pi * 1e6) * 1e15",
              "print c_devices_ff", ".endc", ".end"]
    return "\n".join(lines)


def hand_read(kit, cells, folder, corner, vdd, temp, figures, vrwl_boost=0.0):
    """t = C V / I for RBL to reach the level at which the output crossed.

    I is taken at half that level, once with SN at its held level before the
    read and once with SN at its level at the crossing, after RWL and RBL have
    lifted it.
    """
    text = Path(cells).read_text()
    level = figures["rbl_cross_v"]
    wiring = wiring_capacitance_ff(text, CELL, "RBL") * ROWS
    route = wiring * (1 + RBL_MARGIN)
    estimate = {"trip_v": trip(kit, Path(folder) / "trip", corner, vdd, temp), "rbl_cross_v": level,
                "c_wiring_ff": wiring, "c_route_ff": route, "t_read_ns": figures["t_read_ns"]}
    for name in ("sn_before_read_v", "sn_cross_v"):
        sn = figures[name]
        stdout = ngspice(kit, hand_deck(kit, text, corner, vdd, temp, sn, level / 2, vdd + vrwl_boost),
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

def point_name(corner, temp):
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp)}"


def study(kit, cells, out, jobs, points, levers):
    def fixed(job):
        corner, vdd, temp, bit = job
        folder = out / point_name(corner, temp) / f"read_{bit}"
        return run(kit, cells, folder, corner, vdd, temp, bit, WRITE_PULSE, **levers)

    def chain(job):
        corner, vdd, temp, bit = job
        def passes(pulse):
            folder = out / point_name(corner, temp) / f"write_{bit}_{pulse * 1e12:.0f}ps"
            return read_correct(run(kit, cells, folder, corner, vdd, temp, bit, pulse, **levers), bit)
        return bisect(passes)

    reads = [(corner, vdd, temp, bit) for corner, vdd, temp in points for bit in (0, 1)]
    with ThreadPoolExecutor(jobs) as pool:
        writes = pool.map(chain, reads)
        fixed_runs = pool.map(fixed, reads)
        writes, fixed_runs = list(writes), list(fixed_runs)

    rows = []
    for index, (corner, vdd, temp) in enumerate(points):
        zero, one = fixed_runs[2 * index], fixed_runs[2 * index + 1]
        t_write, direction = worse_write(writes[2 * index], writes[2 * index + 1])
        rows.append({
            "corner": corner, "temp": temp, "vdd": vdd,
            "t_write_ns": t_write * 1e9, "t_write_zero_ns": writes[2 * index] * 1e9,
            "t_write_one_ns": writes[2 * index + 1] * 1e9, "write_direction": direction,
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
    return rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    return head + ("-dirty" if status.strip() else "")


def table(rows):
    lines = ["| corner | temp (°C) | VDD (V) | t_write_ns | set by | t_read_ns | '1' margin (V) | "
             "'0' SN (V) | '1' SN (V) | oxide_v | RWL fwd (V) | RBL fwd (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        t_write = f"{row['t_write_ns']:.2f}"
        if row["t_write_ns"] >= PULSE_BOUND * 1e9:
            t_write = f"{PULSE_BOUND * 1e9:.0f} (bound)"
        t_read = "no fall in 1 us" if row["t_read_ns"] is None else f"{row['t_read_ns']:.2f}"
        lines.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {t_write} | "
                     f"{row['write_direction']} | {t_read} | {row['one_margin_v']:+.3f} | "
                     f"{row['sn_zero_v']:.3f} | {row['sn_one_v']:.3f} | {row['oxide_v']:.3f} | "
                     f"{row['rwl_forward_v']:+.3f} | {row['rbl_forward_v']:+.3f} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="write_read_study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "write_read"))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--point", action="append", metavar="CORNER:TEMP",
                        help="run only these points, for example ss:-40")
    parser.add_argument("--hand", metavar="CORNER:TEMP", help="hand estimate of the aged '0' read")
    parser.add_argument("--trip", action="append", metavar="CORNER:TEMP",
                        help="sense trip at every trim code")
    parser.add_argument("--vneg-margin", type=float, help="VNEG margin in V, the kit's by default")
    parser.add_argument("--vrwl-boost", type=float, default=0.0, help="VRWL - VDD in V")
    args = parser.parse_args(argv)

    kit = get_kit(args.kit)
    out = Path(args.out) / kit.NAME
    run_name = f"python3 benches/write_read_study.py {' '.join(argv)} at {commit()}"
    supplies = dict(CORNERS)
    points = [(corner, vdd, temp) for corner, vdd in CORNERS for temp in TEMPERATURES]
    if args.point:
        chosen = [tuple(point.split(":")) for point in args.point]
        points = [(corner, supplies[corner], int(temp)) for corner, temp in chosen]

    try:
        cells = cell_netlist(kit.NAME, args.signoff)
        if args.trip:
            print(f"run: {run_name}")
            for point in args.trip:
                corner, temp = point.split(":")
                vdd, temp = supplies[corner], int(temp)
                folder = out / point_name(corner, temp) / "trip"
                codes = range(2 ** len(TRIM_WEIGHTS))
                with ThreadPoolExecutor(args.jobs) as pool:
                    trips = list(pool.map(lambda code: trip(kit, folder / f"{code:03b}", corner, vdd,
                                                            temp, code), codes))
                print(f"{corner} {temp} C trip_v " + " ".join(f"{code:03b}={value:.4f}"
                                                              for code, value in zip(codes, trips)))
            return 0
        if args.hand:
            corner, temp = args.hand.split(":")
            vdd, temp = supplies[corner], int(temp)
            folder = out / point_name(corner, temp)
            figures = run(kit, cells, folder / "read_0", corner, vdd, temp, 0, WRITE_PULSE,
                          vneg_margin=args.vneg_margin, vrwl_boost=args.vrwl_boost)
            if figures["t_read_ns"] is None:
                raise StudyError(f"{corner} at {temp} C: the aged '0' never read")
            hand = hand_read(kit, cells, folder / "hand", corner, vdd, temp, figures, args.vrwl_boost)
            print(f"run: {run_name}")
            print(json.dumps(hand, indent=1))
            (folder / "hand.json").write_text(json.dumps(hand, indent=1))
            return 0
        levers = {"vneg_margin": args.vneg_margin, "vrwl_boost": args.vrwl_boost}
        rows = study(kit, cells, out, args.jobs, points, levers)
    except (StudyError, BenchError) as error:
        print(f"write_read_study: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").write_text(json.dumps({"run": run_name, "rows": rows}, indent=1))
    print(f"run: {run_name}")
    margin = kit.VNEG_MARGIN if args.vneg_margin is None else args.vneg_margin
    print(f"trim code {TRIM_CODE:03b}, VNEG margin {margin} V, VRWL = VDD + {args.vrwl_boost} V")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
