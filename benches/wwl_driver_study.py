# ==============================================================================
#  wwl_driver_study.py   write word-line driver column over ten points
# ==============================================================================

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import write_read_study as column
from rhomemtile.benches import BenchError, render, wiring_capacitance_ff
from rhomemtile.kits import get_kit
from rhomemtile.sizing.wwl_driver import HALF_ROW_CELLS, driver_sizes, edge_estimate_ps

TEMPLATE = ROOT / "benches" / "wwl_driver.cir"
DRIVER = "wwl_driver"
ROWS = 4
HALVES = ("E", "O")

# ------------------------------------------------------------------------------
#  Selects and step
# ------------------------------------------------------------------------------

# Two drivers are pulsed in turn, an even one in a mirrored slice and an odd
# one in a plain slice, and the other six hold.
TARGETS = (("e1", 1e-9), ("o2", 6e-9))
SEL_PULSE = 2e-9
SEL_EDGE  = 100e-12
TSTEP     = 1e-12
TSTOP     = 11e-9
SETTLE    = 0.5e-9

EDGES = ("fall_half_ps", "fall_90_ps", "rise_half_ps", "rise_90_ps", "fall_edge_ps", "undershoot_v",
         "overshoot_v")
FIGURES = (("end_s",) + tuple(f"{target}_{edge}" for target, _ in TARGETS for edge in EDGES)
           + ("vneg_select_na", "idle_v", "oxide_v"))
HOLD = ("hold_vdd_na", "hold_vneg_na", "hold_gnd_na")
HOLD_SHUNT = 1e14


def lines(half, row):
    return f"wwl{half.lower()}{row}", f"sel{half.lower()}{row}"


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

def column_netlist(kit_name, signoff, extracted):
    """The driver column: its extraction from the last signoff run, or the netlist the build wrote."""
    if extracted:
        path = Path(signoff) / f"gc_{kit_name}" / "netlists" / f"{DRIVER}.spice"
        hint = f"run signoff on gc_{kit_name} first"
    else:
        path = ROOT / "build" / kit_name / "spice" / f"{DRIVER}.spice"
        hint = "run make first"
    if not path.is_file():
        raise column.StudyError(f"{path}: no {DRIVER} netlist; {hint}")
    return own_ground(path.read_text())


def own_ground(text, driver=DRIVER):
    """The column netlist with its GND port renamed, because ngspice takes a node called GND as ground
    and the column's ground current would not be read apart."""
    out = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", driver]:
            inside = True
        if inside:
            line = re.sub(r"(?<![\w#])GND(?![\w#])", "VSSD", line)
        if fields[:1] == [".ends"]:
            inside = False
        out.append(line)
    return "\n".join(out) + "\n"


def column_nets(driver_text):
    """Deck net of every port of the column, in its own port order."""
    ports, _ = column.cell_devices(driver_text, DRIVER)
    wanted = {f"{name}{half}{row}": f"{name.lower()}{half.lower()}{row}"
              for name in ("SEL", "WWL") for half in HALVES for row in range(ROWS)}
    wanted.update({"VDD": "vdd", "VNEG": "vneg", "VSSD": "vss"})
    if sorted(port.upper() for port in ports) != sorted(wanted):
        raise column.StudyError(f"{DRIVER} has ports {' '.join(ports)}")
    return tuple(wanted[port.upper()] for port in ports)


def load_instances():
    """Every cell of the four rows: the even half's cells on WWLE, the odd half's on WWLO."""
    instances = []
    for row in range(ROWS):
        for half, other in (("E", "O"), ("O", "E")):
            wwl, passing = lines(half, row)[0], lines(other, row)[0]
            for index in range(HALF_ROW_CELLS[half]):
                instances.append((f"xr{row}{half.lower()}{index}", ("0", wwl, "0", "0", "vcell", "0", passing)))
    return instances


def oxide_pairs(kit, cell_text, driver_text, instances, nets):
    pairs = instance_pairs(cell_text, column.CELL, instances)
    pairs |= instance_pairs(driver_text, DRIVER, [("xcolumn", nets)])
    return sorted((gate, other) for gate, other in pairs if gate != other)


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


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def select_sources(vdd):
    sources = []
    pulsed = dict(TARGETS)
    for half in HALVES:
        for row in range(ROWS):
            _, sel = lines(half, row)
            start = pulsed.get(f"{half.lower()}{row}")
            if start is None:
                sources.append(f"v{sel} {sel} 0 0")
                continue
            fall = start + SEL_PULSE
            points = [(0, "0"), (start - SEL_EDGE / 2, "0"), (start + SEL_EDGE / 2, "{vdd}"),
                      (fall - SEL_EDGE / 2, "{vdd}"), (fall + SEL_EDGE / 2, "0")]
            sources.append(f"v{sel} {sel} 0 pwl({column.pwl(points)})")
    return "\n".join(sources)


def measures(vdd, vneg):
    swing = vdd - vneg
    half, low, high = f"{vdd / 2:.4f}", f"{vdd - 0.9 * swing:.4f}", f"{vneg + 0.9 * swing:.4f}"
    text = []
    for target, start in TARGETS:
        wwl, sel = f"wwl{target}", f"sel{target}"
        text += [f"* {target}",
                 f"meas tran {target}_sel_rise when v({sel})={half} rise=1",
                 f"meas tran {target}_sel_fall when v({sel})={half} fall=1",
                 f"meas tran {target}_fall_half when v({wwl})={half} fall=1",
                 f"meas tran {target}_fall_90 when v({wwl})={low} fall=1",
                 f"meas tran {target}_fall_10 when v({wwl})={high} fall=1",
                 f"meas tran {target}_rise_half when v({wwl})={half} rise=1",
                 f"meas tran {target}_rise_90 when v({wwl})={high} rise=1",
                 f"let {target}_fall_half_ps = ({target}_fall_half - {target}_sel_rise) * 1e12",
                 f"let {target}_fall_90_ps = ({target}_fall_90 - {target}_sel_rise) * 1e12",
                 f"let {target}_rise_half_ps = ({target}_rise_half - {target}_sel_fall) * 1e12",
                 f"let {target}_rise_90_ps = ({target}_rise_90 - {target}_sel_fall) * 1e12",
                 f"let {target}_fall_edge_ps = ({target}_fall_90 - {target}_fall_10) * 1e12",
                 f"let {target}_undershoot_v = vecmax(v(vneg) - v({wwl}))",
                 f"let {target}_overshoot_v = vecmax(v({wwl}) - v(vdd))",
                 " ".join(["print"] + [f"{target}_{edge}" for edge in EDGES])]

    # write current of the first target, and the lines that never switch
    start = TARGETS[0][1]
    fall = start + SEL_PULSE
    text += ["* VNEG current late in the first write",
             f"meas tran vneg_select_a avg i(vneg) from={column.instant(fall - SETTLE)} "
             f"to={column.instant(fall - SEL_EDGE)}",
             "let vneg_select_na = abs(vneg_select_a) * 1e9",
             "print vneg_select_na",
             "* held lines",
             "let idle_v = 0"]
    pulsed = {target for target, _ in TARGETS}
    for half in HALVES:
        for row in range(ROWS):
            if f"{half.lower()}{row}" in pulsed:
                continue
            wwl = lines(half, row)[0]
            text += [f"let line_v = vecmax(abs(v({wwl}) - v(vdd)))", "if line_v > idle_v",
                     "  let idle_v = line_v", "end"]
    text.append("print idle_v")
    return "\n".join(text)


def deck(kit, cell_text, driver_text, corner, vdd, temp, raw=None):
    """The deck of one point; with `raw` it also writes every saved vector there, in ASCII."""
    column.check_ports(cell_text)
    nets = column_nets(driver_text)
    instances = load_instances()
    pairs = oxide_pairs(kit, cell_text, driver_text, instances, nets)
    switched = {node for target, _ in TARGETS for node in (f"wwl{target}", f"sel{target}")}
    held = {lines(half, row)[0] for half in HALVES for row in range(ROWS)}
    saved = sorted({n for pair in pairs for n in pair if n != "0"} | switched | held | {"vdd", "vneg"})
    vneg = vdd - (kit.OXIDE_LIMIT - kit.VNEG_MARGIN)
    write = ""
    if raw:
        write = "\n".join(["set filetype=ascii", f"write {raw} " + " ".join(f"v({n})" for n in saved)])
    values = {
        "kit_title":    kit.TITLE,
        "corner":       corner,
        "temp":         temp,
        "vdd":          f"{vdd:.2f}",
        "models":       "\n".join(kit.model_lines(corner)),
        "oxide_limit":  kit.OXIDE_LIMIT,
        "vneg_margin":  kit.VNEG_MARGIN,
        "selects":      select_sources(vdd),
        "column":       f"xcolumn {' '.join(nets)} {DRIVER}",
        "load":         "\n".join(f"{name} {' '.join(n)} {column.CELL}" for name, n in instances),
        "saved":        " ".join(f"v({n})" for n in saved) + " i(vneg)",
        "tstep":        column.instant(TSTEP),
        "tstop":        column.instant(TSTOP),
        "measures":     measures(vdd, vneg),
        "oxide":        column.oxide_lines(pairs),
        "write":        write,
    }
    return render(TEMPLATE.read_text(), values)


def hold_deck(kit, cell_text, driver_text, corner, vdd, temp):
    """Operating point with every select at ground, each rail of the column read alone."""
    text = deck(kit, cell_text, driver_text, corner, vdd, temp)

    # Some nodes of the cells and the cascodes have no DC path in hold, and
    # without a shunt the operating point fails at ss and -40 C on SG13G2. The
    # shunt adds under 1 pA per driver.
    return text[:text.index(".control")] + "\n".join(
        [f".option rshunt={HOLD_SHUNT:g}", ".control", "set num_threads=1", "op",
         f"let hold_vdd_na = abs(i(vdd)) * 1e9 / {2 * ROWS}",
         f"let hold_vneg_na = abs(i(vneg)) * 1e9 / {2 * ROWS}",
         f"let hold_gnd_na = abs(i(vgnd)) * 1e9 / {2 * ROWS}",
         "print hold_vdd_na hold_vneg_na hold_gnd_na", ".endc", ".end"])


def run(kit, cell_text, driver_text, folder, corner, vdd, temp):
    cells = cell_text + "\n" + driver_text
    stdout = column.ngspice(kit, deck(kit, cell_text, driver_text, corner, vdd, temp), Path(folder) / "tran", cells)
    figures = column.parse(stdout, FIGURES)
    if abs(figures["end_s"] - TSTOP) > 1e-15:
        raise column.StudyError(f"{folder}: transient ended at {figures['end_s']:g} s")
    stdout = column.ngspice(kit, hold_deck(kit, cell_text, driver_text, corner, vdd, temp), Path(folder) / "hold",
                            cells)
    log = (Path(folder) / "hold" / "run.log").read_text()
    if "stepping failed" in log:
        raise column.StudyError(f"{folder}: the hold operating point needed the transient fallback")
    figures.update(column.parse(stdout, HOLD))
    return figures


# ------------------------------------------------------------------------------
#  Second calculation of oxide_v from the saved waveforms
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file by lower-case name, time included."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if not text:
        raise column.StudyError(f"{path}: no raw file")
    try:
        header, body = text.split("\nValues:\n", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
        names_block = header.split("\nVariables:\n", 1)[1].splitlines()
        names = [line.split()[1].lower() for line in names_block[:count]]
        numbers = [float(value) for value in body.split()]
    except (AttributeError, IndexError, ValueError) as error:
        raise column.StudyError(f"{path}: not an ASCII raw file ({error})") from None
    if len(numbers) != points * (count + 1):
        raise column.StudyError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    vectors = {name: numbers[index + 1::count + 1] for index, name in enumerate(names)}
    return vectors


def device_terminals(text, name, instance, nets):
    """(gate, [drain, source, body]) of every MOS of one instance, read from the netlist text afresh."""
    ports = None
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            continue
        if ports is not None and fields and fields[0].lower() == ".ends":
            break
        if ports is not None and fields and fields[0][0] in "xXmM" and len(fields) >= 6:
            mapping = dict(zip(ports, nets))

            def deck_node(net):
                deck = mapping.get(net, f"{instance}.{net}")
                return "0" if deck.lower() in ("0", "gnd!") else deck.lower()

            drain, gate, source, body = (deck_node(net) for net in fields[1:5])
            found.append((gate, [drain, source, body]))
    if ports is None or not found:
        raise column.StudyError(f"no devices of {name} in the netlist")
    return found


def scan_oxide(vectors, devices):
    """Largest gate-to-terminal voltage over every device and every time point."""
    def wave(node):
        if node == "0":
            return None
        key = f"v({node})"
        if key not in vectors:
            raise column.StudyError(f"the raw file has no {key}")
        return vectors[key]

    largest = 0.0
    for gate, others in devices:
        gate_wave = wave(gate)
        for other in others:
            if other == gate:
                continue
            other_wave = wave(other)
            if gate_wave is None:
                largest = max(largest, max(abs(value) for value in other_wave))
            elif other_wave is None:
                largest = max(largest, max(abs(value) for value in gate_wave))
            else:
                largest = max(largest, max(abs(a - b) for a, b in zip(gate_wave, other_wave)))
    return largest


def excursions(vectors, line, low, high):
    """Largest excursion of `line` below `low` and above `high`, each time point compared with its own rails."""
    try:
        waves = [vectors[f"v({node})"] for node in (line, low, high)]
    except KeyError as missing:
        raise column.StudyError(f"the raw file has no {missing.args[0]}") from None
    under = max(floor - value for value, floor, _ in zip(*waves))
    over = max(value - ceiling for value, _, ceiling in zip(*waves))
    return under, over


def oxide_check(kit, cell_text, driver_text, folder, corner, vdd, temp):
    """oxide_v, undershoot and overshoot of the deck against a scan of its saved waveforms."""
    folder = Path(folder)
    raw = "oxide.raw"
    text = deck(kit, cell_text, driver_text, corner, vdd, temp, raw=raw)
    stdout = column.ngspice(kit, text, folder, cell_text + "\n" + driver_text)
    named = [f"{target}_{edge}" for target, _ in TARGETS for edge in ("undershoot_v", "overshoot_v")]
    figures = column.parse(stdout, ("oxide_v",) + tuple(named))
    devices = device_terminals(driver_text, DRIVER, "xcolumn", column_nets(driver_text))
    for instance, nets in load_instances():
        devices += device_terminals(cell_text, column.CELL, instance, nets)
    vectors = read_raw(folder / raw)
    scanned = scan_oxide(vectors, devices)
    found = {"deck_oxide_v": figures["oxide_v"], "scanned_oxide_v": scanned,
             "difference_mv": (scanned - figures["oxide_v"]) * 1e3}
    for target, _ in TARGETS:
        under, over = excursions(vectors, f"wwl{target}", "vneg", "vdd")
        found.update({f"deck_{target}_undershoot_v": figures[f"{target}_undershoot_v"],
                      f"scanned_{target}_undershoot_v": under,
                      f"deck_{target}_overshoot_v": figures[f"{target}_overshoot_v"],
                      f"scanned_{target}_overshoot_v": over})
    return found


# ------------------------------------------------------------------------------
#  Hand estimate of the WWL fall
# ------------------------------------------------------------------------------

def hand_deck(kit, cell_text, corner, vdd, temp, half="E"):
    """Output NMOS current at half swing, and the load of one track, with gn at VDD."""
    vneg = vdd - (kit.OXIDE_LIMIT - kit.VNEG_MARGIN)
    sizes = driver_sizes(kit.NAME)
    other = "O" if half == "E" else "E"
    lines_ = [f"* WWL load and output NMOS at {kit.TITLE}, {corner}, {temp} C",
              *kit.model_lines(corner), f".temp {temp}", ".include cells.spice",
              f"vdd vdd 0 {vdd:.2f}", f"vneg vneg 0 {vneg:.4f}", f"vgn gn 0 {vdd:.2f}",
              f"vwwl wwl 0 dc {(vdd + vneg) / 2:.4f} ac 1",
              f"{kit.DEVICE_PREFIX}pout wwl gn vdd vdd {kit.PMOS} {kit.device_sizes(*sizes['pout'])}",
              f"{kit.DEVICE_PREFIX}nout wwl gn vneg vneg {kit.NMOS} {kit.device_sizes(*sizes['nout'])}"]
    lines_ += [f"xcell{index} 0 wwl 0 0 vdd 0 vdd {column.CELL}" for index in range(HALF_ROW_CELLS[half])]
    lines_ += [f"xpass{index} 0 vdd 0 0 vdd 0 wwl {column.CELL}" for index in range(HALF_ROW_CELLS[other])]
    lines_ += [".control", "set num_threads=1", "op", "let i_out_ua = -i(vwwl) * 1e6", "print i_out_ua",
               "ac lin 1 1meg 1meg", "let c_wwl_ff = abs(imag(i(vwwl))) / (2 * pi * 1e6) * 1e15",
               "print c_wwl_ff", ".endc", ".end"]
    return "\n".join(lines_)


def step_deck(kit, cell_text, corner, vdd, temp, half="E"):
    """The output pair alone into the same load, its gate stepped from VNEG to VDD in 10 ps."""
    text = hand_deck(kit, cell_text, corner, vdd, temp, half)
    vneg = vdd - (kit.OXIDE_LIMIT - kit.VNEG_MARGIN)
    swing = vdd - vneg
    body = text[:text.index(".control")]
    body = re.sub(r"(?m)^vwwl .*\n", "", body)
    body = re.sub(r"(?m)^vgn .*$", f"vgn gn 0 pwl(0 {vneg:.4f} 1n {vneg:.4f} 1.01n {vdd:.2f})", body)
    return body + "\n".join([".control", "set num_threads=1", "tran 1p 4n",
                              f"meas tran step_90 when v(wwl)={vneg + 0.9 * swing:.4f} fall=1",
                              f"meas tran step_10 when v(wwl)={vdd - 0.9 * swing:.4f} fall=1",
                              "let step_fall_ps = (step_10 - step_90) * 1e12", "print step_fall_ps",
                              ".endc", ".end"])


def hand_fall(kit, cell_text, driver_text, folder, corner, vdd, temp, extracted):
    """2.2 R C for the fall of WWLE1 from 10% to 90%, R from the output NMOS at half swing.

    C is the small-signal load of the cells and the output pair, plus the
    extracted wiring of WWLE1 in the column when the column is extracted.
    """
    vneg = vdd - (kit.OXIDE_LIMIT - kit.VNEG_MARGIN)
    stdout = column.ngspice(kit, hand_deck(kit, cell_text, corner, vdd, temp), folder, cell_text)
    values = column.parse(stdout, ("i_out_ua", "c_wwl_ff"))
    if not values["i_out_ua"] > 0 or not values["c_wwl_ff"] > 0:
        raise column.StudyError(f"{folder}: current {values['i_out_ua']} uA and load {values['c_wwl_ff']} fF "
                                "must be positive")
    wiring = wiring_capacitance_ff(driver_text, DRIVER, "WWLE1") if extracted else 0.0
    load = values["c_wwl_ff"] + wiring
    resistance = (vdd - vneg) / 2 / (values["i_out_ua"] * 1e-6)
    stepped = column.parse(column.ngspice(kit, step_deck(kit, cell_text, corner, vdd, temp),
                                          Path(folder).with_name(Path(folder).name + "_step"), cell_text),
                           ("step_fall_ps",))["step_fall_ps"]
    return {"i_out_ua": values["i_out_ua"], "c_devices_cells_ff": values["c_wwl_ff"],
            "c_driver_wiring_ff": wiring, "c_wwl_ff": load, "r_on_ohm": resistance,
            "hand_ps": edge_estimate_ps(resistance, load),
            "stepped_ps": stepped, "stepped_ratio": stepped / edge_estimate_ps(resistance, values["c_wwl_ff"])}


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def table(rows):
    lines_ = ["| corner | temp (°C) | VDD (V) | line | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | "
              "rise 90% (ps) | undershoot (mV) | overshoot (mV) | held lines (mV) | oxide_v (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for target, _ in TARGETS:
            lines_.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | WWL{target.upper()} | "
                          f"{row[target + '_fall_half_ps']:.1f} | {row[target + '_fall_90_ps']:.1f} | "
                          f"{row[target + '_rise_half_ps']:.1f} | {row[target + '_rise_90_ps']:.1f} | "
                          f"{row[target + '_undershoot_v'] * 1e3:.1f} | {row[target + '_overshoot_v'] * 1e3:.1f} | "
                          f"{row['idle_v'] * 1e3:.1f} | {row['oxide_v']:.3f} |")
    return "\n".join(lines_)


def current_table(rows):
    lines_ = ["| corner | temp (°C) | VDD (V) | I(VNEG) write (nA) | hold VDD (nA) | hold VNEG (nA) | hold GND (nA) |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines_.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {row['vneg_select_na']:.3g} | "
                      f"{row['hold_vdd_na']:.3g} | {row['hold_vneg_na']:.3g} | {row['hold_gnd_na']:.3g} |")
    return "\n".join(lines_)


def main(argv):
    parser = argparse.ArgumentParser(prog="wwl_driver_study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "wwl_driver"))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--point", action="append", metavar="CORNER:TEMP[:VDD]")
    parser.add_argument("--hand", metavar="CORNER:TEMP", help="hand RC estimate of the WWLE1 fall")
    parser.add_argument("--oxide-check", metavar="CORNER:TEMP",
                        help="oxide_v of the deck against a scan of its saved waveforms")
    parser.add_argument("--extracted", action="store_true",
                        help="the extracted column of the last signoff run, not the built netlist")
    args = parser.parse_args(argv)

    kit = get_kit(args.kit)
    out = Path(args.out) / kit.NAME / ("extracted" if args.extracted else "schematic")
    points = [(corner, vdd, temp) for corner, vdd in column.CORNERS for temp in column.TEMPERATURES]
    run_name = f"python3 benches/wwl_driver_study.py {' '.join(argv)} at {column.commit()}"
    try:
        if args.point:
            points = [column.parse_point(point) for point in args.point]
        cell_text = column.cell_netlist(kit.NAME, args.signoff).read_text()
        driver_text = column_netlist(kit.NAME, args.signoff, args.extracted)
        if args.oxide_check:
            corner, vdd, temp = column.parse_point(args.oxide_check)
            folder = out / f"oxide_{column.point_name(corner, temp, vdd)}"
            print(f"run: {run_name}")
            print(json.dumps(oxide_check(kit, cell_text, driver_text, folder, corner, vdd, temp), indent=1))
            return 0
        if args.hand:
            corner, vdd, temp = column.parse_point(args.hand)
            folder = out / f"hand_{column.point_name(corner, temp, vdd)}"
            figures = run(kit, cell_text, driver_text, folder / "run", corner, vdd, temp)
            hand = hand_fall(kit, cell_text, driver_text, folder / "hand", corner, vdd, temp, args.extracted)
            hand.update(simulated_ps=figures["e1_fall_edge_ps"], ratio=figures["e1_fall_edge_ps"] / hand["hand_ps"])
            print(f"run: {run_name}")
            print(json.dumps(hand, indent=1))
            return 0
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda point: run(kit, cell_text, driver_text, out / column.point_name(
                point[0], point[2], point[1]), *point), points))
    except (column.StudyError, BenchError) as error:
        print(f"wwl_driver_study: {error}", file=sys.stderr)
        return 1

    rows = column.saved_rows(out, run_name, points, found)
    print(f"run: {run_name}")
    print(table(rows))
    print()
    print(current_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
