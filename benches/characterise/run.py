# ==============================================================================
#  run.py   characterisation decks at every corner
# ==============================================================================

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from rhomemtile.benches import simulator_environment
from rhomemtile.kits import KitError, get_kit, model_library
from rhomemtile.sizing.gain_cell import SIZES, retention_estimate_ms

# corners as the retention rows run them, every one at 85 C
CORNERS = [
    ("tt", "tt", 1.20),
    ("ss", "ss", 1.08),
    ("ff", "ff", 1.32),
    ("sf", "sf", 1.20),
    ("fs", "fs", 1.20),
]

# ------------------------------------------------------------------------------
#  Kit setups
# ------------------------------------------------------------------------------

# The first pulse width writes the levels that the hold and retention runs start from.
SETUPS = {
    "sky130": {
        "widths":  "0.42 0.55 0.70 1.00",
        "lengths": "0.15 0.20 0.30 0.50",
        "pulses":  ["10n"],
        "stop":    "5m",
        "cold":    None,
        "read":    False,
        "gate":    None,
        "hand":    False,
    },
    "sg13g2": {
        "widths":  "0.15 0.20 0.30 0.42 0.84",
        "lengths": "0.13 0.15 0.20 0.30 0.50",
        "pulses":  ["2n", "10n"],
        "stop":    "20m",
        "cold":    ("ss", "ss", 1.08, -40),
        "read":    True,
        "gate":    ("0.15 0.30 0.84", "0.13 0.50 1.00"),
        "hand":    True,
    },
}


def deck_sizes(kit_name):
    return {f"{axis}{name.lower()}": size[axis]
            for name, size in SIZES[kit_name].items() for axis in ("w", "l")}


# ------------------------------------------------------------------------------
#  Simulator
# ------------------------------------------------------------------------------

def render(deck, kit, process, params, temp=None, sweep=None):
    text = (HERE / deck).read_text()
    models = "\n".join(kit.model_lines(process))
    text = re.sub(r"^\.lib \S+ tt$", lambda _: models, text, count=1, flags=re.M)
    device = HERE / f"pmos_{kit.NAME}.cir"
    text = text.replace(".include pmos_sky130.cir", f".include {device}")
    if temp is not None:
        text = re.sub(r"^\.temp \S+$", f".temp {temp}", text, count=1, flags=re.M)
    for axis, values in (sweep or {}).items():
        text = re.sub(rf"^(\s*)foreach {axis} .*$", rf"\1foreach {axis} {values}", text,
                      count=1, flags=re.M)
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=[^ \n]+", f"{name}={value}", text, count=1)
        if not count:
            raise KeyError(f"{deck} has no parameter {name}")
    return text


def ngspice(text, kit):
    # run in a scratch folder, because ngspice leaves a BSIM4 log in its cwd
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.cir"
        deck.write_text(text)
        environment = simulator_environment(kit, folder)

        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder, env=environment)
        # a level pair that does not cross by the stop time fails its measure, which is a result
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if "Error" in line and "out of interval" not in line]
        if result.returncode != 0 or errors:
            raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return result.stdout


def run(deck, kit, process, params, temp=None):
    stdout = ngspice(render(deck, kit, process, params, temp), kit)
    figures = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def write_figures(kit, process, vdd, sizes, temp=None):
    setup = SETUPS[kit.NAME]
    rail = {"vdd": vdd, "oxide": kit.OXIDE_LIMIT, "margin": kit.VNEG_MARGIN}
    first, *others = setup["pulses"]
    written = run("gain_cell_write.cir", kit, process, {**rail, "pulse": first, **sizes}, temp)
    for pulse in others:
        extra = run("gain_cell_write.cir", kit, process, {**rail, "pulse": pulse, **sizes}, temp)
        written.update({f"{key}_{pulse}": value for key, value in extra.items()})
    return written


def read_figures(kit, process, vdd, written, sizes, temp=None):
    vzero = max(written["v_2t_zero"], written["v_4t_zero"])
    vone = min(written["v_2t_one"], written["v_4t_one"])
    return run("pr_read.cir", kit, process,
               {"vdd": vdd, "vzero": round(vzero, 4), "vone": round(vone, 4),
                "wpr": sizes["wpr"], "lpr": sizes["lpr"]}, temp)


def corner_figures(kit, sizes):
    setup = SETUPS[kit.NAME]
    rail = {"oxide": kit.OXIDE_LIMIT, "margin": kit.VNEG_MARGIN, "pulse": setup["pulses"][0],
            "stop": setup["stop"]}
    rows = []
    for name, process, vdd in CORNERS:
        written = write_figures(kit, process, vdd, sizes)
        vzero = max(written["v_2t_zero"], written["v_4t_zero"])
        start = run("gain_cell_hold.cir", kit, process,
                    {"vdd": vdd, "vzero": round(vzero, 4), "vone": vdd, **sizes})
        middle = run("gain_cell_hold.cir", kit, process,
                     {"vdd": vdd, "vzero": vdd / 2, "vone": vdd, **sizes})
        crossing = run("gain_cell_retention.cir", kit, process, {"vdd": vdd, **rail, **sizes})
        read = {}
        if setup["read"]:
            read = read_figures(kit, process, vdd, written, sizes)
        rows.append((name, vdd, written, start, middle, crossing, read))
    return rows


def hand_figures(vdd, written, start, middle):
    """C dV / I retention of both cells, as the sizing module works it out.

    A cell whose '0' is pulled down at both levels has no estimate.
    """
    swing = vdd / 2 - max(written["v_2t_zero"], written["v_4t_zero"])
    figures = {}
    for cell in ("2t", "4t"):
        capacitance = min(start[f"c_sn_{cell}_zero_ff"], middle[f"c_sn_{cell}_zero_ff"])
        leakage = max(start[f"i_{cell}_zero_pa"], middle[f"i_{cell}_zero_pa"])
        figures[f"t_ret_{cell}_ms"] = (retention_estimate_ms(capacitance, swing, leakage)
                                       if leakage > 0 else None)
    return figures


def cold_figures(kit, sizes):
    name, process, vdd, temp = SETUPS[kit.NAME]["cold"]
    written = write_figures(kit, process, vdd, sizes, temp)
    read = read_figures(kit, process, vdd, written, sizes, temp)
    return name, vdd, temp, written, read


def device_figures(kit, deck, widths, lengths):
    sweep = {"w": widths, "l": lengths}
    text = {}
    for name, process, vdd in CORNERS:
        if name in ("tt", "ff"):
            stdout = ngspice(render(deck, kit, process, {"vdd": vdd}, sweep=sweep), kit)
            text[name] = [line for line in stdout.splitlines() if line.startswith("w = ")]
    return text


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="characterisation decks at every corner")
    parser.add_argument("--kit", default="sky130", choices=sorted(SETUPS))
    parser.add_argument("sizes", nargs="*", metavar="NAME=VALUE",
                        help="device size in um, such as wpr=0.84")
    arguments = parser.parse_args(argv)
    kit = get_kit(arguments.kit)
    try:
        model_library(kit)
    except KitError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    sizes = deck_sizes(arguments.kit)
    for argument in arguments.sizes:
        key, value = argument.split("=")
        if key not in sizes:
            parser.error(f"unknown size '{key}': the sizes are {', '.join(sizes)}")
        sizes[key] = float(value)

    setup = SETUPS[kit.NAME]
    for name, lines in device_figures(kit, "pfet_leakage.cir", setup["widths"],
                                      setup["lengths"]).items():
        print(f"device corner {name}")
        for line in lines:
            print(f"  {line}")
    if setup["gate"]:
        for name, lines in device_figures(kit, "pfet_gate.cir", *setup["gate"]).items():
            print(f"gate corner {name}")
            for line in lines:
                print(f"  {line}")

    print(" ".join(f"{key}={value}" for key, value in sizes.items()))
    for name, vdd, written, start, middle, crossing, read in corner_figures(kit, sizes):
        print(f"cell corner {name} vdd {vdd}")
        for key, value in written.items():
            print(f"  write  {key:18s} {value:.4g}")
        for key, value in start.items():
            print(f"  start  {key:18s} {value:.4g}")
        for key in ("i_2t_zero_pa", "i_4t_zero_pa", "v_bn_zero", "c_sn_2t_zero_ff",
                    "c_sn_4t_zero_ff"):
            print(f"  middle {key:18s} {middle[key]:.4g}")
        for key, value in crossing.items():
            shown = f"{value:.4g}" if value else f"above {setup['stop']}s"
            print(f"  cross  {key:18s} {shown}")
        for key, value in read.items():
            print(f"  read   {key:18s} {value:.4g}")
        if setup["hand"]:
            for key, value in hand_figures(vdd, written, start, middle).items():
                shown = f"{value:.4g}" if value is not None else "none"
                print(f"  hand   {key:18s} {shown}")

    if setup["cold"]:
        name, vdd, temp, written, read = cold_figures(kit, sizes)
        print(f"cell corner {name} vdd {vdd} temp {temp}")
        for key, value in written.items():
            print(f"  write  {key:18s} {value:.4g}")
        for key, value in read.items():
            print(f"  read   {key:18s} {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
