# ==============================================================================
#  retention_study.py   retention over corners and mismatch, with report
# ==============================================================================

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rhomemtile.benches import BenchError, wiring_capacitance_ff
from rhomemtile.kits import get_kit
from rhomemtile.retention import (
    RetentionError,
    envelope_curves,
    envelope_figures,
    extremes,
    read_run,
    run_figures,
)
from rhomemtile.sizing.gain_cell import HOLD

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FOLDER = re.compile(r"(tt|ss|ff|sf|fs)_temp_85(?:_sample_(\d+))?")

# Second simulation of the step control: the same runs with a TMAX 100 times finer
FINE_TMAX = 5e-8

# The hand estimate takes the pre-layout constants of the kit's sizing note at
# this corner: SN capacitance of the devices at the written '0', and the
# leakage into a held '0'.
HAND_CORNER = "ff"


# ------------------------------------------------------------------------------
#  Runs of the signoff simulation
# ------------------------------------------------------------------------------

def collect(runs_dir):
    """Corner runs and mismatch samples, keyed by corner and by sample number."""
    corners, samples = {}, {}
    for folder in sorted(Path(runs_dir).iterdir()):
        match = FOLDER.fullmatch(folder.name)
        if not match:
            continue
        run = read_run(folder)
        if match.group(2):
            samples[int(match.group(2))] = run
        else:
            corners[match.group(1)] = run
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise RetentionError(f"{runs_dir}: no run at {', '.join(missing)}")
    if not samples:
        raise RetentionError(f"{runs_dir}: no mismatch samples")
    return corners, [samples[number] for number in sorted(samples)]


def levels(run, cell_type):
    """Highest '0' and lowest '1' at hold start, and the level where they meet."""
    zero, one = extremes(run, cell_type)
    start = next(i for i, t in enumerate(run.times) if t >= run.hold_start_s)
    return zero[start], one[start], zero[-1]


# ------------------------------------------------------------------------------
#  Second simulation with a finer TMAX
# ------------------------------------------------------------------------------

def fine_run(run, out):
    # signoff keeps the simulator set-up, the OSDI models among it, beside the runs
    spiceinit = run.folder.parent.parent.parent / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RetentionError(f"{spiceinit}: no simulator set-up beside the runs")
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, out / ".spiceinit")
    shutil.copy(run.folder / "cells.spice", out / "cells.spice")
    deck = (run.folder / "run.sp").read_text()
    deck, tran = re.subn(r"^tran (\S+) (\S+) 0 \S+$", rf"tran \1 \2 0 {FINE_TMAX:g}", deck, flags=re.M)
    deck, stop = re.subn(r"^stop after \d+$", f"stop after {math.ceil(1 / FINE_TMAX) + 10000}",
                         deck, flags=re.M)
    if tran != 1 or stop != 1:
        raise RetentionError(f"{run.folder / 'run.sp'}: no tran or step bound line to refine")
    (out / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RetentionError(f"{out}: ngspice exited with {result.returncode}")
    return run_figures(read_run(out))


# ------------------------------------------------------------------------------
#  Hand estimate
# ------------------------------------------------------------------------------

def hand_estimate(kit, run):
    _, _, _, device, _, leakage = HOLD[kit.NAME][HAND_CORNER]
    zero, one, meet = levels(run, "4t")
    wiring = wiring_capacitance_ff((run.folder / "cells.spice").read_text(), "gc4t_bitcell", "sn")
    capacitance = device + wiring
    hand_ms = capacitance * 1e-15 * (meet - zero) / (leakage * 1e-12) * 1e3
    return {"zero": zero, "meet": meet, "device": device, "wiring": wiring,
            "capacitance": capacitance, "leakage": leakage, "hand_ms": hand_ms}


# ------------------------------------------------------------------------------
#  Plot
# ------------------------------------------------------------------------------

def plot(corners, samples, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), dpi=100)
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:orange", "tab:green")))
    for axis, cell_type in zip(axes, ("4t", "2t")):
        for corner, run in corners.items():
            zero, one = extremes(run, cell_type)
            times = [(t - run.hold_start_s) * 1e3 for t in run.times]
            shown = [i for i, t in enumerate(times) if t > 1e-6]
            axis.plot([times[i] for i in shown], [zero[i] for i in shown], color=colours[corner],
                      linewidth=1, label=corner)
            axis.plot([times[i] for i in shown], [one[i] for i in shown], color=colours[corner],
                      linewidth=1)
        grid, highest_zero, lowest_one = envelope_curves(samples, cell_type)
        shown = [i for i, t in enumerate(grid) if t > 1e-9]
        axis.plot([grid[i] * 1e3 for i in shown], [highest_zero[i] for i in shown], "k--",
                  linewidth=1, label="tt mismatch envelope")
        axis.plot([grid[i] * 1e3 for i in shown], [lowest_one[i] for i in shown], "k--", linewidth=1)
        axis.set_xscale("log")
        axis.set_xlabel("time from hold start (ms)")
        axis.set_ylabel("SN (V)")
        axis.set_title(f"{cell_type.upper()} cell, highest '0' and lowest '1'")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def report(kit, corners, samples, fine, hand, run_name, plot_name):
    vdd = {corner: HOLD[kit.NAME][corner][0] for corner in CORNERS}
    figures = {corner: run_figures(run) for corner, run in corners.items()}
    sample_figures = [run_figures(run) for run in samples]
    envelope = envelope_figures(samples)
    lines = []
    add = lines.append

    add(f"# Retention Study on {kit.TITLE}")
    add("")
    add(f"This report is generated by `benches/retention_study.py` from the run `{run_name}`. "
        "Do not edit it by hand.")
    add("")
    add("## 1 Bench")
    add("")
    add("The retention bench (`benches/retention.cir`, rendered per kit) writes four 4T and four 2T "
        "extracted cells '0' and four of each '1' through the write path, each over the opposite data, "
        f"with the one write pulse width of 2 ns and VNEG = VDD - ({kit.OXIDE_LIMIT} V - {kit.VNEG_MARGIN} V). In hold WWL is at "
        "VDD, RWL and RBL at ground and every WBL opposite its stored bit. Retention is the time from hold "
        "start to the earliest meeting of the highest '0' and the lowest '1' of one cell type. "
        "Every run is at 85 °C with the corner supply, TMAX 5 us, and stops at the crossing.")
    add("")
    add("## 2 Corners")
    add("")
    add("The figures of the five process corners are given in the table below. The levels are the "
        "highest '0' and the lowest '1' at hold start and the level at which they meet.")
    add("")
    add("| corner | VDD (V) | t_ret 4T (ms) | t_ret 2T (ms) | 4T / 2T | 4T '0' (V) | 4T '1' (V) | 4T meet (V) | 2T '0' (V) | 2T '1' (V) |")
    add("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        row = figures[corner]
        zero4, one4, meet4 = levels(corners[corner], "4t")
        zero2, one2, _ = levels(corners[corner], "2t")
        add(f"| {corner} | {vdd[corner]:.2f} | {row['t_ret_4t_ms']:.3f} | {row['t_ret_2t_ms']:.4g} | "
            f"{row['ratio_4t_2t']:.1f} | {zero4:.3f} | {one4:.3f} | {meet4:.3f} | {zero2:.3f} | {one2:.3f} |")
    worst = min(CORNERS, key=lambda corner: figures[corner]["t_ret_4t_ms"])
    lowest_ratio = min(CORNERS, key=lambda corner: figures[corner]["ratio_4t_2t"])
    add("")
    add(f"The shortest 4T retention is {figures[worst]['t_ret_4t_ms']:.3f} ms at {worst}, against the "
        f"0.5 ms of retention_85c and the 2 ms of the stretch row. The lowest ratio is "
        f"{figures[lowest_ratio]['ratio_4t_2t']:.1f} at {lowest_ratio}, against the 5 of retention_ratio.")
    add("")
    add(f"![Decay of the highest '0' and lowest '1' at 85 °C]({plot_name})")
    add("")

    add("## 3 Mismatch")
    add("")
    count = len(samples)
    bound = [number for number, row in enumerate(sample_figures, 1) if row["lower_limit"]]
    met = [row for row in sample_figures if not row["lower_limit"]]
    add(f"Mismatch is run as {count} fixed-seed samples at tt, 1.20 V and 85 °C (seeds 1 to {count}). "
        "The spread of the per-run figures and the envelope estimate are given in the table below. "
        "The envelope is the earliest meeting of the highest '0' of any sample and the lowest '1' of "
        "any sample, which is never later than the shortest single run.")
    if bound:
        add("")
        add(f"The mean and sigma of the 4T figures and of the ratio leave out the {len(bound)} samples "
            "whose 4T levels never met, because their figure is a lower limit.")
    add("")
    add("| figure | least | mean | greatest | sigma | envelope |")
    add("|---|---|---|---|---|---|")
    for name, envelope_name in (("t_ret_4t_ms", "envelope_4t_ms"), ("t_ret_2t_ms", "envelope_2t_ms"),
                                ("ratio_4t_2t", "envelope_ratio_4t_2t")):
        values = [row[name] for row in sample_figures]
        spread = [row[name] for row in (sample_figures if name == "t_ret_2t_ms" else met)]
        add(f"| {name} | {min(values):.4g} | {statistics.mean(spread):.4g} | {max(values):.4g} | "
            f"{statistics.stdev(spread):.3g} | {envelope[envelope_name]:.4g} |")
    add("")
    if bound:
        add(f"The 4T levels of {len(bound)} of the {count} samples (seed "
            f"{', '.join(str(number) for number in bound)}) never met, so those runs reached the 1 s "
            "bound and print it as a lower limit. The last column gives how far apart the lowest '1' "
            "and the highest '0' lie at the end of such a run, and the level between them. A gap of a "
            "few millivolts cannot be read, so the bound says nothing of how long the data could be "
            "sensed.")
        add("")
    add("The per-run figures of every sample are listed in the table below.")
    add("")
    add("| seed | t_ret 4T (ms) | t_ret 2T (ms) | 4T / 2T | 4T levels at the end |")
    add("|---|---|---|---|---|")
    for number, (run, row) in enumerate(zip(samples, sample_figures), 1):
        end = "met"
        if row["lower_limit"]:
            zero, one = extremes(run, "4t")
            end = f"{(one[-1] - zero[-1]) * 1e3:.1f} mV apart at {(one[-1] + zero[-1]) / 2:.3f} V"
        add(f"| {number} | {row['t_ret_4t_ms']:.3f} | {row['t_ret_2t_ms']:.4g} | "
            f"{row['ratio_4t_2t']:.1f} | {end} |")
    add("")

    add("## 4 Checks")
    add("")
    add(f"The step control was checked by a second simulation of each corner run with TMAX "
        f"{FINE_TMAX * 1e9:.0f} ns instead of 5 us, on the same deck and extracted cells. The results "
        "are given in the table below.")
    add("")
    add("| corner | t_ret 4T, 5 us (ms) | t_ret 4T, fine (ms) | t_ret 2T, 5 us (ms) | t_ret 2T, fine (ms) |")
    add("|---|---|---|---|---|")
    for corner in CORNERS:
        add(f"| {corner} | {figures[corner]['t_ret_4t_ms']:.4f} | {fine[corner]['t_ret_4t_ms']:.4f} | "
            f"{figures[corner]['t_ret_2t_ms']:.5g} | {fine[corner]['t_ret_2t_ms']:.5g} |")
    add("")
    ratio = figures[HAND_CORNER]["t_ret_4t_ms"] / hand["hand_ms"]
    add(f"The 4T crossing at {HAND_CORNER} was compared with a hand estimate t = C ΔV / I. C is the "
        f"device capacitance of SN at the written '0' from the sizing note ({hand['device']:.3f} fF) "
        f"plus the extracted wiring capacitance of SN ({hand['wiring']:.3f} fF), {hand['capacitance']:.3f} fF "
        f"in all. I is the leakage into a held '0' from the sizing note "
        f"({hand['leakage']:.3f} pA). ΔV runs from the '0' at hold start ({hand['zero']:.3f} V) to the "
        f"level where the levels meet ({hand['meet']:.3f} V). The estimate is {hand['hand_ms']:.3f} ms "
        f"against {figures[HAND_CORNER]['t_ret_4t_ms']:.3f} ms simulated, a ratio of {ratio:.2f}.")
    add("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="retention_study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--runs", required=True, help="spec/retention folder of a signoff sim run")
    parser.add_argument("--fine", required=True, help="work folder of the fine TMAX runs")
    parser.add_argument("--report", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    kit = get_kit(args.kit)
    try:
        corners, samples = collect(args.runs)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = pool.map(lambda corner: fine_run(corners[corner], Path(args.fine) / corner), CORNERS)
            fine = dict(zip(CORNERS, results))
        hand = hand_estimate(kit, corners[HAND_CORNER])
        text = report(kit, corners, samples, fine, hand, args.run_name, Path(args.plot).name)
    except (RetentionError, BenchError) as error:
        print(f"retention_study: {error}", file=sys.stderr)
        return 1

    Path(args.report).write_text(text)
    plot(corners, samples, args.plot, f"{kit.TITLE} retention at 85 °C, {args.run_name}")
    print(f"wrote {args.report} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
