# ==============================================================================
#  wwl_driver_study.py   write word-line driver over ten points
# ==============================================================================

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import write_read_study as column
from rhomemtile.benches import BenchError, render, wiring_capacitance_ff
from rhomemtile.kits import get_kit
from rhomemtile.sizing.wwl_driver import DEVICES, HALF_ROW_CELLS, driver_sizes, edge_estimate_ps

TEMPLATE = ROOT / "benches" / "wwl_driver.cir"

# ------------------------------------------------------------------------------
#  Select and step
# ------------------------------------------------------------------------------

SEL_RISE   = 1e-9
SEL_PULSE  = 2e-9
SEL_EDGE   = 100e-12
TSTEP      = 1e-12
TSTOP      = 8e-9
SETTLE     = 0.5e-9

FIGURES = ("end_s", "fall_half_ps", "fall_90_ps", "rise_half_ps", "rise_90_ps", "fall_edge_ps", "undershoot_v",
           "overshoot_v", "vneg_select_na", "vneg_hold_na", "oxide_v")

NETS = {"VDD": "vdd", "VNEG": "vneg", "GND": "0", "WWL": "wwl"}


def net(name):
    return NETS.get(name, name)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def driver_devices(kit):
    """(name, (drain, gate, source, body), model, W, L) of the schematic driver."""
    sizes = driver_sizes(kit.NAME)
    devices = []
    for name, kind, drain, gate, source, body in DEVICES:
        model = kit.PMOS if kind == "pmos" else kit.NMOS
        devices.append((name, tuple(net(n) for n in (drain, gate, source, body)), model, *sizes[name]))
    return devices


def driver_lines(kit):
    return "\n".join(f"{kit.DEVICE_PREFIX}{name} {' '.join(nets)} {model} {kit.device_sizes(w, l)}"
                     for name, nets, model, w, l in driver_devices(kit))


DRIVER = "wwl_driver"
DRIVER_NETS = ("sel", "wwl", "vdd", "vneg", "0")


def instance_pairs(cell_text, name, instances):
    """Gate and other terminal of every MOS in instances of one extracted cell."""
    ports, devices = column.cell_devices(cell_text, name)
    pairs = set()
    for instance, nets in instances:
        mapping = dict(zip(ports, nets))
        for _, terminals, _ in devices:
            drain, gate, source, body = (mapping.get(n, f"{instance}.{n}") for n in terminals)
            pairs.update((column.node(gate), column.node(other)) for other in (drain, source, body))
    return pairs


def oxide_pairs(kit, cell_text, instances, driver_text=None):
    pairs = instance_pairs(cell_text, column.CELL, instances)
    if driver_text:
        pairs |= instance_pairs(driver_text, DRIVER, [("xdriver", DRIVER_NETS)])
    else:
        for _, (drain, gate, source, body), _, _, _ in driver_devices(kit):
            pairs.update((gate, other) for other in (drain, source, body))
    return sorted((gate, other) for gate, other in pairs if gate != other)


def deck(kit, cell_text, corner, vdd, temp, driver_text=None):
    """The deck with the schematic driver, or with the extracted one when its netlist is given."""
    column.check_ports(cell_text)
    if driver_text:
        driver_ports, _ = column.cell_devices(driver_text, DRIVER)
        if [port.lower() for port in driver_ports] != ["sel", "wwl", "vdd", "vneg", "gnd"]:
            raise column.StudyError(f"{DRIVER} has ports {' '.join(driver_ports)}")
    instances = [(f"xcell{index}", ("0", "wwl", "0", "0", "vdd", "0", "vdd")) for index in range(HALF_ROW_CELLS)]
    pairs = oxide_pairs(kit, cell_text, instances, driver_text)
    saved = sorted({n for pair in pairs for n in pair if n != "0"} | {"sel", "wwl", "vdd", "vneg"})

    vneg = vdd - (kit.OXIDE_LIMIT - kit.VNEG_MARGIN)
    swing = vdd - vneg
    fall = SEL_RISE + SEL_PULSE
    sel = [(0, "0"), (SEL_RISE - SEL_EDGE / 2, "0"), (SEL_RISE + SEL_EDGE / 2, "{vdd}"),
           (fall - SEL_EDGE / 2, "{vdd}"), (fall + SEL_EDGE / 2, "0")]
    values = {
        "kit_title":    kit.TITLE,
        "corner":       corner,
        "temp":         temp,
        "vdd":          f"{vdd:.2f}",
        "models":       "\n".join(kit.model_lines(corner)),
        "oxide_limit":  kit.OXIDE_LIMIT,
        "vneg_margin":  kit.VNEG_MARGIN,
        "sel":          column.pwl(sel),
        "driver":       f"xdriver {' '.join(DRIVER_NETS)} {DRIVER}" if driver_text else driver_lines(kit),
        "load":         "\n".join(f"{name} {' '.join(nets)} {column.CELL}" for name, nets in instances),
        "saved":        " ".join(f"v({n})" for n in saved) + " i(vneg)",
        "tstep":        column.instant(TSTEP),
        "tstop":        column.instant(TSTOP),
        "half":         f"{vdd / 2:.4f}",
        "fall_90":      f"{vdd - 0.9 * swing:.4f}",
        "rise_90":      f"{vneg + 0.9 * swing:.4f}",
        "select_from":  column.instant(fall - SETTLE),
        "select_to":    column.instant(fall - SEL_EDGE),
        "hold_from":    column.instant(TSTOP - SETTLE),
        "oxide":        column.oxide_lines(pairs),
    }
    return render(TEMPLATE.read_text(), values)


def run(kit, cell_text, folder, corner, vdd, temp, driver_text=None):
    cells = cell_text + ("\n" + driver_text if driver_text else "")
    stdout = column.ngspice(kit, deck(kit, cell_text, corner, vdd, temp, driver_text), folder, cells)
    figures = column.parse(stdout, FIGURES)
    if abs(figures["end_s"] - TSTOP) > 1e-15:
        raise column.StudyError(f"{folder}: transient ended at {figures['end_s']:g} s")
    return figures


# ------------------------------------------------------------------------------
#  Hand estimate of the WWL fall
# ------------------------------------------------------------------------------

def hand_deck(kit, cell_text, corner, vdd, temp):
    """Output NMOS current at half swing, and the WWL capacitance, with gn at VDD."""
    vneg = vdd - (kit.OXIDE_LIMIT - kit.VNEG_MARGIN)
    sizes = driver_sizes(kit.NAME)
    lines = [f"* WWL load and output NMOS at {kit.TITLE}, {corner}, {temp} C",
             *kit.model_lines(corner), f".temp {temp}", ".include cells.spice",
             f"vdd vdd 0 {vdd:.2f}", f"vneg vneg 0 {vneg:.4f}", f"vgn gn 0 {vdd:.2f}",
             f"vwwl wwl 0 dc {(vdd + vneg) / 2:.4f} ac 1",
             f"{kit.DEVICE_PREFIX}pout wwl gn vdd vdd {kit.PMOS} {kit.device_sizes(*sizes['pout'])}",
             f"{kit.DEVICE_PREFIX}nout wwl gn vneg vneg {kit.NMOS} {kit.device_sizes(*sizes['nout'])}"]
    lines += [f"xcell{index} 0 wwl 0 0 vdd 0 vdd {column.CELL}" for index in range(HALF_ROW_CELLS)]
    lines += [".control", "set num_threads=1", "op", "let i_out_ua = -i(vwwl) * 1e6", "print i_out_ua",
              "ac lin 1 1meg 1meg", "let c_wwl_ff = abs(imag(i(vwwl))) / (2 * pi * 1e6) * 1e15",
              "print c_wwl_ff", ".endc", ".end"]
    return "\n".join(lines)


def hand_fall(kit, cell_text, folder, corner, vdd, temp, driver_text=None):
    """2.2 R C for the WWL fall from 10% to 90%, R from the output NMOS at half swing.

    C is the small-signal load of the cells and the output pair, plus the
    extracted WWL wiring of the driver when its netlist is given.
    """
    vneg = vdd - (kit.OXIDE_LIMIT - kit.VNEG_MARGIN)
    stdout = column.ngspice(kit, hand_deck(kit, cell_text, corner, vdd, temp), folder, cell_text)
    values = column.parse(stdout, ("i_out_ua", "c_wwl_ff"))
    if not values["i_out_ua"] > 0 or not values["c_wwl_ff"] > 0:
        raise column.StudyError(f"{folder}: current {values['i_out_ua']} uA and load {values['c_wwl_ff']} fF must be positive")
    wiring = wiring_capacitance_ff(driver_text, DRIVER, "WWL") if driver_text else 0.0
    load = values["c_wwl_ff"] + wiring
    resistance = (vdd - vneg) / 2 / (values["i_out_ua"] * 1e-6)
    return {"i_out_ua": values["i_out_ua"], "c_devices_cells_ff": values["c_wwl_ff"],
            "c_driver_wiring_ff": wiring, "c_wwl_ff": load, "r_on_ohm": resistance,
            "hand_ps": edge_estimate_ps(resistance, load)}


# ------------------------------------------------------------------------------
#  Hold current by operating point
# ------------------------------------------------------------------------------

def hold_current_na(kit, cell_text, folder, corner, vdd, temp, driver_text=None):
    """VNEG current with the select at ground, from an operating point of the same deck."""
    text = deck(kit, cell_text, corner, vdd, temp, driver_text)
    text = text[:text.index(".control")] + "\n".join(
        [".control", "set num_threads=1", "op", "let hold_op_na = abs(i(vneg)) * 1e9",
         "print hold_op_na", ".endc", ".end"])
    cells = cell_text + ("\n" + driver_text if driver_text else "")
    return column.parse(column.ngspice(kit, text, folder, cells), ("hold_op_na",))["hold_op_na"]


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def table(rows):
    lines = ["| corner | temp (°C) | VDD (V) | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | "
             "rise 90% (ps) | undershoot (mV) | overshoot (mV) | I(VNEG) select (nA) | "
             "I(VNEG) hold (nA) | oxide_v |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {row['fall_half_ps']:.1f} | "
                     f"{row['fall_90_ps']:.1f} | {row['rise_half_ps']:.1f} | {row['rise_90_ps']:.1f} | "
                     f"{row['undershoot_v'] * 1e3:.1f} | {row['overshoot_v'] * 1e3:.1f} | "
                     f"{row['vneg_select_na']:.3g} | {row['vneg_hold_na']:.3g} | {row['oxide_v']:.3f} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="wwl_driver_study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "wwl_driver"))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--point", action="append", metavar="CORNER:TEMP[:VDD]")
    parser.add_argument("--hand", metavar="CORNER:TEMP", help="hand RC estimate of the WWL fall")
    parser.add_argument("--hold", metavar="CORNER:TEMP",
                        help="hold current by operating point against the transient")
    parser.add_argument("--extracted", action="store_true",
                        help="the extracted driver of the last signoff run, not the schematic")
    args = parser.parse_args(argv)

    kit = get_kit(args.kit)
    out = Path(args.out) / kit.NAME
    points = [(corner, vdd, temp) for corner, vdd in column.CORNERS for temp in column.TEMPERATURES]
    run_name = f"python3 benches/wwl_driver_study.py {' '.join(argv)} at {column.commit()}"
    try:
        if args.point:
            points = [column.parse_point(point) for point in args.point]
        cell_text = column.cell_netlist(kit.NAME, args.signoff).read_text()
        driver_text = None
        if args.extracted:
            path = Path(args.signoff) / f"gc_{kit.NAME}" / "netlists" / f"{DRIVER}.spice"
            if not path.is_file():
                raise column.StudyError(f"{path}: no extracted {DRIVER}; run signoff on gc_{kit.NAME} first")
            driver_text = path.read_text()
            out = out / "extracted"
        if args.hold:
            corner, vdd, temp = column.parse_point(args.hold)
            folder = out / f"hold_{column.point_name(corner, temp, vdd)}"
            figures = run(kit, cell_text, folder / "run", corner, vdd, temp, driver_text)
            operating = hold_current_na(kit, cell_text, folder / "op", corner, vdd, temp, driver_text)
            print(f"run: {run_name}")
            print(json.dumps({"hold_op_na": operating, "hold_transient_na": figures["vneg_hold_na"],
                              "ratio": figures["vneg_hold_na"] / operating}, indent=1))
            return 0
        if args.hand:
            corner, vdd, temp = column.parse_point(args.hand)
            folder = out / f"hand_{column.point_name(corner, temp, vdd)}"
            figures = run(kit, cell_text, folder / "run", corner, vdd, temp, driver_text)
            hand = hand_fall(kit, cell_text, folder / "hand", corner, vdd, temp, driver_text)
            hand.update(simulated_ps=figures["fall_edge_ps"], ratio=figures["fall_edge_ps"] / hand["hand_ps"])
            print(f"run: {run_name}")
            print(json.dumps(hand, indent=1))
            return 0
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda point: run(kit, cell_text, out / column.point_name(
                point[0], point[2], point[1]), *point, driver_text), points))
    except (column.StudyError, BenchError) as error:
        print(f"wwl_driver_study: {error}", file=sys.stderr)
        return 1

    rows = [{"corner": corner, "vdd": vdd, "temp": temp, **figures}
            for (corner, vdd, temp), figures in zip(points, found)]
    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").write_text(json.dumps({"run": run_name, "rows": rows}, indent=1))
    print(f"run: {run_name}")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
