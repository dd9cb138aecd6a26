# ==============================================================================
#  write_read_levers.py   one-lever sweeps of the read path
# ==============================================================================

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import write_read_study as study
from rhomemtile.benches import BenchError
from rhomemtile.kits import get_kit

# ------------------------------------------------------------------------------
#  Settings, each one lever away from the chosen design
# ------------------------------------------------------------------------------

LEVERS = {
    "sky130": [
        ("VRWL rule",   "VDD",                    {"vrwl": "vdd"}),
        ("VRWL rule",   "VDD + 0.2 V",            {"vrwl": "boost", "boost": 0.2}),
        ("VRWL rule",   "VDD + 0.4 V",            {"vrwl": "boost", "boost": 0.4}),
        ("VRWL rule",   "replica 0.7 V, 4 uA",    {"replica": (0.70, 0.40, 4.0)}),
        ("VRWL rule",   "replica 0.9 V, 8 uA",    {"replica": (0.90, 0.40, 8.0)}),
        ("VNEG margin", "0.05 V",                 {"vneg_margin": 0.05}),
        ("VNEG margin", "0.02 V",                 {"vneg_margin": 0.02}),
        ("PR",          "W 0.42 um",              {"pr": (0.42, 0.15)}),
        ("PR",          "W 1.26 um",              {"pr": (1.26, 0.15)}),
        ("PR",          "L 0.30 um",              {"pr": (0.84, 0.30)}),
        ("sense",       "pull-down and legs wide", {"sense": (("pull_down", (2.0, 0.15)),
                                                             ("leg", (1.0, 0.15)),
                                                             ("switch", (1.0, 0.15)))}),
        ("sense",       "pull-up L 1.0 um",       {"sense": (("pull_up", (0.42, 1.0)),)}),
        ("trim code",   "000",                    {"code": 0b000}),
        ("trim code",   "111",                    {"code": 0b111}),
    ],
    "sg13g2": [
        ("VRWL rule",   "VDD",                    {"vrwl": "vdd"}),
        ("VRWL rule",   "VDD + 0.2 V",            {"vrwl": "boost", "boost": 0.2}),
        ("VRWL rule",   "VDD + 0.4 V",            {"vrwl": "boost", "boost": 0.4}),
        ("VRWL rule",   "replica 0.6 V, 3 uA",    {"replica": (0.60, 0.40, 3.0)}),
        ("VRWL rule",   "replica 0.8 V, 6 uA",    {"replica": (0.80, 0.40, 6.0)}),
        ("VNEG margin", "0.05 V",                 {"vneg_margin": 0.05}),
        ("VNEG margin", "0.02 V",                 {"vneg_margin": 0.02}),
        ("PR",          "L 0.13 um",              {"pr": (0.84, 0.13)}),
        ("PR",          "L 0.30 um",              {"pr": (0.84, 0.30)}),
        ("PR",          "W 1.26 um",              {"pr": (1.26, 0.50)}),
        ("sense",       "pull-down and legs wide", {"sense": (("pull_down", (1.5, 0.13)),
                                                             ("leg", (0.75, 0.13)),
                                                             ("switch", (0.75, 0.13)))}),
        ("sense",       "pull-up L 1.0 um",       {"sense": (("pull_up", (0.30, 1.0)),)}),
        ("trim code",   "000",                    {"code": 0b000}),
        ("trim code",   "111",                    {"code": 0b111}),
    ],
}

# Trip of every code at three points, for the drawn legs and for legs of twice the width
TRIP_POINTS = (("tt", 1.20, 85), ("ss", 1.08, -40), ("fs", 1.20, -40))
LEG_SCALE   = 2.0

READ_LIMIT_NS = study.READ_WINDOW * 1e9

# ------------------------------------------------------------------------------
#  Worst figures of one setting
# ------------------------------------------------------------------------------

def point_label(row):
    return f"{row['corner']} {row['temp']}"


def slowest_read(rows):
    """The longest aged '0' read and its point; a read that never fell is the slowest."""
    if not rows:
        raise study.StudyError("no rows")
    slowest = None
    for row in rows:
        delay = float("inf") if row["t_read_ns"] is None else row["t_read_ns"]
        if slowest is None or delay > slowest[0]:
            slowest = (delay, point_label(row))
    return slowest


def least_margin(rows):
    """The least aged-'1' output margin and its point."""
    if not rows:
        raise study.StudyError("no rows")
    least = min(rows, key=lambda row: row["one_margin_v"])
    return least["one_margin_v"], point_label(least)


def reads_met(row):
    return (row["t_read_ns"] is not None and row["t_read_ns"] <= READ_LIMIT_NS
            and row["one_margin_v"] > 0)


def summary(rows):
    delay, delay_point = slowest_read(rows)
    margin, margin_point = least_margin(rows)
    return {
        "vrwl_low_v": min(row["vrwl_v"] for row in rows),
        "vrwl_high_v": max(row["vrwl_v"] for row in rows),
        "slowest_read_ns": delay, "slowest_point": delay_point,
        "least_margin_v": margin, "margin_point": margin_point,
        "met": sum(reads_met(row) for row in rows),
        "oxide_v": max(row["oxide_v"] for row in rows),
        "rwl_forward_v": max(row["rwl_forward_v"] for row in rows),
        "rbl_forward_v": max(row["rbl_forward_v"] for row in rows),
    }


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def read_text(delay):
    return "no fall" if delay is None or delay == float("inf") else f"{delay:.2f}"


def report(kit, run_name, chosen, results, trips):
    points = [point_label(row) for row in results[0][2]]
    lines = [f"# Write and Read Path Levers on {kit.TITLE}", "",
             f"This report is generated by `benches/write_read_levers.py` from the run `{run_name}`. "
             "Do not edit it by hand.", "",
             f"Each setting moves one lever of the chosen design ({chosen}). "
             "Every setting reads an aged '0' among 15 rewritten neighbours and an aged '1' after the "
             "one 2 ns write and the 0.5 ms hold, at every corner at -40 °C and 85 °C, on the column "
             "of the write and read path study. The write time is not bisected here.", "",
             "## 1 Summary", "",
             "The worst figures of each setting are given in the table below. A point meets the reads "
             f"when the aged '0' reads within {READ_LIMIT_NS:.0f} ns and the aged '1' output stays "
             "above VDD/2 through the window.", "",
             "| lever | setting | VRWL (V) | slowest t_read_ns | least '1' margin (V) | points met | "
             "oxide_v | RWL fwd (V) | RBL fwd (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for lever, setting, rows in results:
        figures = summary(rows)
        lines.append(f"| {lever} | {setting} | {figures['vrwl_low_v']:.3f} to {figures['vrwl_high_v']:.3f} | "
                     f"{read_text(figures['slowest_read_ns'])} ({figures['slowest_point']}) | "
                     f"{figures['least_margin_v']:+.3f} ({figures['margin_point']}) | "
                     f"{figures['met']} of {len(rows)} | {figures['oxide_v']:.3f} | "
                     f"{figures['rwl_forward_v']:+.3f} | {figures['rbl_forward_v']:+.3f} |")

    lines += ["", "## 2 Read delay", "",
              "The aged '0' read delay t_read_ns of each setting at each point is given in the table below.",
              "", "| setting | " + " | ".join(points) + " |", "|---|" + "---|" * len(points)]
    for lever, setting, rows in results:
        lines.append(f"| {lever}, {setting} | " + " | ".join(read_text(row["t_read_ns"]) for row in rows) + " |")

    lines += ["", "## 3 Aged '1' margin", "",
              "The least sense output inside the read window of the aged '1', less VDD/2, is given in "
              "volts in the table below.", "",
              "| setting | " + " | ".join(points) + " |", "|---|" + "---|" * len(points)]
    for lever, setting, rows in results:
        lines.append(f"| {lever}, {setting} | " + " | ".join(f"{row['one_margin_v']:+.3f}" for row in rows) + " |")

    lines += ["", "## 4 Trim range", "",
              "The DC trip of the sense inverter, where its output crosses VDD/2, is given in volts at "
              f"every code in the table below, for the legs as chosen and for legs {LEG_SCALE:g} times "
              "as wide. The span is the trip at 000 less the trip at 111.", "",
              "| legs | point | " + " | ".join(f"{code:03b}" for code in range(8)) + " | span (mV) |",
              "|---|---|" + "---|" * 9]
    for legs, corner, temp, levels in trips:
        lines.append(f"| {legs} | {corner} {temp} | " + " | ".join(f"{value:.4f}" for value in levels)
                     + f" | {(levels[0] - levels[-1]) * 1e3:.0f} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="write_read_levers")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "write_read_levers"))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--report", help="markdown report to write")
    parser.add_argument("--run-name", help="name of the run for the report")
    args = parser.parse_args(argv)

    kit = get_kit(args.kit)
    out = Path(args.out) / kit.NAME
    points = [(corner, vdd, temp) for corner, vdd in study.CORNERS for temp in study.TEMPERATURES]
    run_name = args.run_name or f"python3 benches/write_read_levers.py {' '.join(argv)} at {study.commit()}"
    chosen = study.default_design(kit)
    settings = [("chosen", "as chosen", {})] + LEVERS[kit.NAME]

    try:
        cell_text = study.cell_netlist(kit.NAME, args.signoff).read_text()

        def sweep(index):
            lever, setting, changes = settings[index]
            design = study.default_design(kit, **changes)
            text = study.resize_pr(cell_text, *design.pr) if design.pr else cell_text
            return study.study(kit, text, out / f"setting{index:02d}", 1, points, design, writes=False)

        with ThreadPoolExecutor(args.jobs) as pool:
            swept = list(pool.map(sweep, range(len(settings))))

            def trip_row(job):
                legs, (corner, vdd, temp) = job
                sizes = chosen.sense_sizes(kit)
                if legs != "as chosen":
                    for name in ("leg", "switch"):
                        width, length = sizes[name]
                        sizes[name] = (width * LEG_SCALE, length)
                folder = out / "trip" / legs.replace(" ", "_") / study.point_name(corner, temp)
                levels = [study.trip(kit, folder / f"{code:03b}", corner, vdd, temp, code, sizes)
                          for code in range(8)]
                return legs, corner, temp, levels

            jobs = [(legs, point) for legs in ("as chosen", f"{LEG_SCALE:g} x wide")
                    for point in TRIP_POINTS]
            trips = list(pool.map(trip_row, jobs))
    except (study.StudyError, BenchError) as error:
        print(f"write_read_levers: {error}", file=sys.stderr)
        return 1

    results = [(lever, setting, rows) for (lever, setting, _), rows in zip(settings, swept)]
    out.mkdir(parents=True, exist_ok=True)
    (out / "levers.json").write_text(json.dumps({"run": run_name, "results": results, "trips": trips},
                                                indent=1))
    text = report(kit, run_name, chosen.describe(kit), results, trips)
    if args.report:
        Path(args.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
