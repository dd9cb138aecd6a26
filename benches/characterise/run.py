# ==============================================================================
#  run.py   characterisation decks at every corner
# ==============================================================================

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

# corners as the retention rows run them, every one at 85 C
CORNERS = [
    ("tt", "tt", 1.20),
    ("ss", "ss", 1.08),
    ("ff", "ff", 1.32),
    ("sf", "sf", 1.20),
    ("fs", "fs", 1.20),
]

SIZES = {"wpw": 0.42, "lpw": 0.15, "wpb": 0.42, "lpb": 0.15,
         "wpf": 0.42, "lpf": 0.15, "wpr": 0.84, "lpr": 0.15}


def render(deck, process, params):
    text = (HERE / deck).read_text()
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/combined/sky130.lib.spice")
    text = re.sub(r"\.lib \S+ tt", f".lib {models} {process}", text, count=1)
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=[^ \n]+", f"{name}={value}", text, count=1)
        if not count:
            raise KeyError(f"{deck} has no parameter {name}")
    return text


def ngspice(text):
    # run in a scratch folder, because ngspice leaves a BSIM4 log in its cwd
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.cir"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder)
        if result.returncode != 0 or "Error" in result.stdout + result.stderr:
            raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return result.stdout


def run(deck, process, params):
    stdout = ngspice(render(deck, process, params))
    figures = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def corner_figures(sizes):
    rows = []
    for name, process, vdd in CORNERS:
        written = run("gain_cell_write.cir", process, {"vdd": vdd, **sizes})
        vzero = max(written["v_2t_zero"], written["v_4t_zero"])
        start = run("gain_cell_hold.cir", process,
                    {"vdd": vdd, "vzero": round(vzero, 4), "vone": vdd, **sizes})
        middle = run("gain_cell_hold.cir", process,
                     {"vdd": vdd, "vzero": vdd / 2, "vone": vdd, **sizes})
        crossing = run("gain_cell_retention.cir", process, {"vdd": vdd, **sizes})
        rows.append((name, vdd, written, start, middle, crossing))
    return rows


def device_figures():
    text = {}
    for name, process, vdd in CORNERS:
        if name in ("tt", "ff"):
            stdout = ngspice(render("pfet_leakage.cir", process, {"vdd": vdd}))
            text[name] = [line for line in stdout.splitlines() if line.startswith("w = ")]
    return text


if __name__ == "__main__":
    sizes = dict(SIZES)
    for argument in sys.argv[1:]:
        key, value = argument.split("=")
        sizes[key] = float(value)

    for name, lines in device_figures().items():
        print(f"device corner {name}")
        for line in lines:
            print(f"  {line}")

    print(" ".join(f"{key}={value}" for key, value in sizes.items()))
    for name, vdd, written, start, middle, crossing in corner_figures(sizes):
        print(f"cell corner {name} vdd {vdd}")
        for key, value in written.items():
            print(f"  write  {key:18s} {value:.4g}")
        for key, value in start.items():
            print(f"  start  {key:18s} {value:.4g}")
        for key in ("i_2t_zero_pa", "i_4t_zero_pa", "v_bn_zero", "c_sn_2t_zero_ff",
                    "c_sn_4t_zero_ff"):
            print(f"  middle {key:18s} {middle[key]:.4g}")
        for key, value in crossing.items():
            print(f"  cross  {key:18s} {value:.4g}")
