# ==============================================================================
#  retention.py   retention times from the retention bench waveforms
# ==============================================================================

import math
import os
import re
import sys
from bisect import bisect_left
from dataclasses import dataclass
from heapq import merge
from pathlib import Path


class RetentionError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Bench files and cells
# ------------------------------------------------------------------------------

DATA_FILE       = "retention.dat"
HOLD_FILE       = "retention.hold"
HOLD_KEYS       = ("hold_start_s", "stop_s")

CELL_TYPES      = ("4t", "2t")
LEVELS          = ("zero", "one")
CELLS_PER_GROUP = 4

# wrdata prints nine significant digits, so the last time may miss stop_s by
# a rounding step; a run ending earlier than this was cut short.
STOP_TOLERANCE  = 1e-6

COLUMN = re.compile(r"v\(x(4t|2t)_(zero|one)(\d+)\.sn\)")


@dataclass
class Run:
    folder:       Path
    times:        list
    cells:        dict     # (cell type, level) -> value lists of its cells
    hold_start_s: float
    stop_s:       float


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------

def _lines(path):
    """Numbered non-blank lines of a text file, split on whitespace."""
    try:
        with open(path, encoding="ascii") as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if fields:
                    yield number, line, fields
    except OSError as error:
        raise RetentionError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RetentionError(f"{path}: is not an ASCII text file") from None


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise RetentionError(f"{path}: line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RetentionError(f"{path}: line {number}: value '{text}' is not finite")
    return value


def _header(path, names):
    if names[0] != "time":
        raise RetentionError(f"{path}: first column is '{names[0]}', expected 'time'")

    # sort columns into groups
    groups = {(cell_type, level): [] for cell_type in CELL_TYPES for level in LEVELS}
    seen = set()
    for column, name in enumerate(names[1:], 1):
        match = COLUMN.fullmatch(name)
        if match is None:
            raise RetentionError(f"{path}: unknown column '{name}'")
        if name in seen:
            raise RetentionError(f"{path}: column '{name}' appears twice")
        seen.add(name)
        groups[match.group(1), match.group(2)].append(column)

    # four cells per group
    for (cell_type, level), columns in groups.items():
        if len(columns) != CELLS_PER_GROUP:
            raise RetentionError(f"{path}: {len(columns)} {cell_type.upper()} cells written "
                                 f"'{LEVELS.index(level)}', expected {CELLS_PER_GROUP}")
    return groups


def read_waveforms(path):
    """Times and {(cell type, level): value lists} from a wrdata file."""
    groups = None
    columns = None
    for number, line, fields in _lines(path):
        if columns is None:
            groups = _header(path, fields)
            columns = [[] for _ in fields]
            continue

        if len(fields) != len(columns):
            raise RetentionError(f"{path}: line {number} holds {len(fields)} values, "
                                 f"the header names {len(columns)}")
        for column, text in zip(columns, fields):
            column.append(_number(path, number, text))

        # time must rise
        times = columns[0]
        if len(times) > 1 and times[-1] <= times[-2]:
            raise RetentionError(f"{path}: line {number}: time {times[-1]:g} s does not "
                                 f"follow {times[-2]:g} s")

    if columns is None:
        raise RetentionError(f"{path}: file is empty")
    if not columns[0]:
        raise RetentionError(f"{path}: header but no data")
    cells = {key: [columns[i] for i in indices] for key, indices in groups.items()}
    return columns[0], cells


def read_hold(path):
    """hold_start_s and stop_s from the deck's echo lines."""
    values = {}
    for number, line, _ in _lines(path):
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise RetentionError(f"{path}: line {number} is not 'name = value'")
        if name not in HOLD_KEYS:
            raise RetentionError(f"{path}: line {number}: unknown key '{name}'")
        if name in values:
            raise RetentionError(f"{path}: line {number}: '{name}' is given twice")
        values[name] = _number(path, number, text.strip())

    # required keys
    for key in HOLD_KEYS:
        if key not in values:
            raise RetentionError(f"{path}: no '{key}' line")
    if not 0 <= values["hold_start_s"] < values["stop_s"]:
        raise RetentionError(f"{path}: hold_start_s = {values['hold_start_s']:g} s must lie "
                             f"from 0 up to stop_s = {values['stop_s']:g} s")
    return values


def read_run(folder):
    """One bench run: both files of a run folder, checked against each other."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RetentionError(f"{folder}: no such run folder")

    times, cells = read_waveforms(folder / DATA_FILE)
    hold = read_hold(folder / HOLD_FILE)

    # hold start inside the data
    if not times[0] <= hold["hold_start_s"] < times[-1]:
        raise RetentionError(f"{folder / HOLD_FILE}: hold_start_s = {hold['hold_start_s']:g} s "
                             f"lies outside the data, {times[0]:g} s to {times[-1]:g} s")
    return Run(folder, times, cells, hold["hold_start_s"], hold["stop_s"])


# ------------------------------------------------------------------------------
#  Level crossing
# ------------------------------------------------------------------------------

def crossing(times, zeros, ones, start):
    """Earliest time from `start` at which the highest '0' meets the lowest '1', or None."""
    first = bisect_left(times, start)
    previous = None
    for i in range(first, len(times)):
        gap = max(values[i] for values in zeros) - min(values[i] for values in ones)
        if gap >= 0:
            if previous is None:
                return times[i]
            time, earlier_gap = previous
            return times[i] - (times[i] - time) * gap / (gap - earlier_gap)
        previous = times[i], gap
    return None


def hold_time_s(times, zeros, ones, start):
    """Time from `start` to the crossing, 0 for levels met at the first hold point, or None."""
    time = crossing(times, zeros, ones, start)
    if time is None:
        return None

    # Levels already met at the first hold point mean a failed write. Report
    # zero, not the gap from start to that point, which would give a failed
    # 2T write a tiny figure and a large ratio.
    if time == times[bisect_left(times, start)]:
        return 0.0
    return time - start


def extremes(run, cell_type):
    """Highest '0' and lowest '1' of one cell type at every time point."""
    highest_zero = [max(values) for values in zip(*run.cells[cell_type, "zero"])]
    lowest_one = [min(values) for values in zip(*run.cells[cell_type, "one"])]
    return highest_zero, lowest_one


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def _figures(hold_times, bound_s, source):
    """Retention in ms of both types and their ratio, and whether the 4T is a lower limit."""
    if hold_times["2t"] is None:
        raise RetentionError(f"{source}: the 2T levels did not meet within "
                             f"{bound_s * 1e3:g} ms of hold start")
    if hold_times["2t"] == 0:
        raise RetentionError(f"{source}: the 2T levels met at hold start, the 2T write failed")

    lower_limit = hold_times["4t"] is None
    t_4t_ms = (bound_s if lower_limit else hold_times["4t"]) * 1e3
    t_2t_ms = hold_times["2t"] * 1e3
    return t_4t_ms, t_2t_ms, t_4t_ms / t_2t_ms, lower_limit


def run_figures(run):
    """t_ret_4t_ms, t_ret_2t_ms, ratio_4t_2t and lower_limit of one run."""
    # crossing of each cell type
    hold_times = {}
    for cell_type in CELL_TYPES:
        zeros, ones = run.cells[cell_type, "zero"], run.cells[cell_type, "one"]
        hold_times[cell_type] = hold_time_s(run.times, zeros, ones, run.hold_start_s)

    # A lower limit only stands for a run that reached the bound.
    if hold_times["4t"] is None and run.times[-1] < run.stop_s * (1 - STOP_TOLERANCE):
        raise RetentionError(f"{run.folder}: data ends at {run.times[-1]:g} s, before "
                             f"stop_s = {run.stop_s:g} s, with the 4T levels apart")

    bound_s = run.times[-1] - run.hold_start_s
    t_4t_ms, t_2t_ms, ratio, lower_limit = _figures(hold_times, bound_s, run.folder)
    return {
        "t_ret_4t_ms": t_4t_ms,
        "t_ret_2t_ms": t_2t_ms,
        "ratio_4t_2t": ratio,
        "lower_limit": lower_limit,
    }


# ------------------------------------------------------------------------------
#  Envelope over runs
# ------------------------------------------------------------------------------

def _resample(times, values, grid):
    """Linear interpolation of `values` onto a sorted grid inside the span of `times`."""
    resampled = []
    j = 0
    for t in grid:
        while times[j + 1] < t:
            j += 1
        t0, t1 = times[j], times[j + 1]
        v0, v1 = values[j], values[j + 1]
        resampled.append(v1 - (v1 - v0) * (t1 - t) / (t1 - t0))
    return resampled


def envelope_curves(runs, cell_type):
    """Grid in s from hold start and E0, E1: the highest '0' and lowest '1' over all runs."""
    if not runs:
        raise RetentionError("no runs for the envelope")

    # union of time points in the common span
    relative = [[t - run.hold_start_s for t in run.times] for run in runs]
    span = min(times[-1] for times in relative)
    grid = []
    for t in merge(*relative):
        if 0 <= t <= span and (not grid or t > grid[-1]):
            grid.append(t)

    # worst level over runs at each point
    highest_zero = [-math.inf] * len(grid)
    lowest_one = [math.inf] * len(grid)
    for run, times in zip(runs, relative):
        zero, one = extremes(run, cell_type)
        highest_zero = list(map(max, highest_zero, _resample(times, zero, grid)))
        lowest_one = list(map(min, lowest_one, _resample(times, one, grid)))
    return grid, highest_zero, lowest_one


def envelope_figures(runs):
    """Envelope retention of both types over runs that each pass on their own."""
    if not runs:
        raise RetentionError("no runs for the envelope")

    # each run must pass on its own
    for run in runs:
        run_figures(run)

    # The envelope meets no later than any run, so the common span suffices.
    span_s = min(run.times[-1] - run.hold_start_s for run in runs)
    hold_times = {}
    for cell_type in CELL_TYPES:
        grid, highest_zero, lowest_one = envelope_curves(runs, cell_type)
        hold_times[cell_type] = hold_time_s(grid, [highest_zero], [lowest_one], 0.0)

    t_4t_ms, t_2t_ms, ratio, lower_limit = _figures(hold_times, span_s, "envelope")
    return {
        "envelope_4t_ms":       t_4t_ms,
        "envelope_2t_ms":       t_2t_ms,
        "envelope_ratio_4t_2t": ratio,
        "envelope_runs":        len(runs),
        "lower_limit":          lower_limit,
    }


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

USAGE = "usage: python3 -m rhomemtile.retention [FOLDER] | envelope FOLDER [FOLDER ...]"


def _report(figures, note):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items() if name != "lower_limit"]
    if figures["lower_limit"]:
        lines.append(note)
    return lines


def main(argv):
    # arguments
    envelope = argv[:1] == ["envelope"]
    folders = argv[1:] if envelope else argv or [os.environ.get("SIGNOFF_DIR") or "."]
    if not folders or (not envelope and len(folders) > 1):
        print(f"retention: {USAGE}", file=sys.stderr)
        return 2

    # figures
    try:
        if envelope:
            figures = envelope_figures([read_run(folder) for folder in folders])
            lines = _report(figures, "envelope_4t_ms and envelope_ratio_4t_2t are lower limits, "
                                     "the 4T envelope levels had not met at the end of the common span")
        else:
            figures = run_figures(read_run(folders[0]))
            lines = _report(figures, "t_ret_4t_ms and ratio_4t_2t are lower limits, "
                                     "the 4T levels had not met when the run ended")
    except RetentionError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
