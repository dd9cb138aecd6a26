# ==============================================================================
#  test_retention.py   retention figures from synthetic bench runs
# ==============================================================================

import pytest

from rhomemtile.retention import (
    RetentionError,
    crossing,
    envelope_curves,
    envelope_figures,
    main,
    read_run,
    run_figures,
)

# ------------------------------------------------------------------------------
#  Synthetic runs
# ------------------------------------------------------------------------------

HOLD_S = 2e-6
STEP_S = 7e-6
STOP_S = 2e-3
ZERO_V = 0.1
ONE_V  = 1.1


def time_grid(hold_s=HOLD_S, step_s=STEP_S, stop_s=STOP_S):
    times = [0.0, hold_s / 2]
    t = hold_s
    while t < stop_s:
        times.append(t)
        t += step_s
    return times + [stop_s]


def ramp(times, hold_s, level, slope):
    return [level + slope * max(0.0, t - hold_s) for t in times]


def cells(times, hold_s, retention_4t_s, retention_2t_s, worst_first=True):
    """Sixteen SN ramps whose worst '0' and worst '1' meet at the given times after hold."""
    columns = {}
    for cell_type, retention_s in (("4t", retention_4t_s), ("2t", retention_2t_s)):
        slope = (ONE_V - ZERO_V) / 2 / (retention_s or 10 * STOP_S)
        offsets = [0.0, 0.01, 0.02, 0.03]
        if not worst_first:
            offsets.reverse()
        for i, offset in enumerate(offsets):
            columns[f"{cell_type}_zero{i}"] = ramp(times, hold_s, ZERO_V - offset, slope)
            columns[f"{cell_type}_one{i}"] = ramp(times, hold_s, ONE_V + offset, -slope)
    return columns


def write_run(folder, times, columns, hold_s=HOLD_S, stop_s=STOP_S):
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time"] + [f"v(x{name}.sn)" for name in columns]
    rows = [names] + [[f"{value:.12e}" for value in row] for row in zip(times, *columns.values())]
    (folder / "retention.dat").write_text("".join(" " + "  ".join(row) + "\n" for row in rows))
    (folder / "retention.hold").write_text(f"hold_start_s = {hold_s!r}\nstop_s = {stop_s!r}\n")
    return folder


def ramp_run(folder, retention_4t_s, retention_2t_s, worst_first=True):
    times = time_grid()
    return write_run(folder, times, cells(times, HOLD_S, retention_4t_s, retention_2t_s, worst_first))


def printed(capsys, argv):
    status = main(argv)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, out


# ------------------------------------------------------------------------------
#  Crossing
# ------------------------------------------------------------------------------

def test_crossing_on_a_sample_point():
    times = [0.0, 1.0, 2.0, 3.0]
    assert crossing(times, [[0.1, 0.3, 0.5, 0.7]], [[0.9, 0.7, 0.5, 0.3]], 0.0) == 2.0


def test_crossing_between_points_is_the_line_intersection():
    zero = [0.2, 0.6]
    one = [0.9, 0.5]
    exact = (one[0] - zero[0]) / ((zero[1] - zero[0]) - (one[1] - one[0]))
    assert crossing([0.0, 1.0], [zero], [one], 0.0) == pytest.approx(exact, rel=1e-12)


def test_crossing_ignores_points_before_start():
    times = [0.0, 1.0, 2.0, 3.0]
    assert crossing(times, [[0.9, 0.1, 0.3, 0.5]], [[0.1, 0.9, 0.7, 0.5]], 1.0) == 3.0


def test_no_crossing_gives_none():
    assert crossing([0.0, 1.0], [[0.1, 0.2]], [[0.9, 0.8]], 0.0) is None


# ------------------------------------------------------------------------------
#  Figures of one run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("retention_ms, passes", [(0.4995, False), (0.5005, True)])
def test_retention_either_side_of_the_limit(tmp_path, capsys, retention_ms, passes):
    ramp_run(tmp_path, retention_ms * 1e-3, 0.05e-3)
    status, figures, _ = printed(capsys, [str(tmp_path)])
    assert status == 0
    assert figures["t_ret_4t_ms"] == pytest.approx(retention_ms, abs=1e-6)
    assert (figures["t_ret_4t_ms"] >= 0.5) == passes


@pytest.mark.parametrize("ratio, passes", [(4.99, False), (5.01, True)])
def test_ratio_either_side_of_the_limit(tmp_path, capsys, ratio, passes):
    ramp_run(tmp_path, ratio * 0.1e-3, 0.1e-3)
    status, figures, _ = printed(capsys, [str(tmp_path)])
    assert status == 0
    assert figures["ratio_4t_2t"] == pytest.approx(ratio, abs=1e-4)
    assert (figures["ratio_4t_2t"] >= 5) == passes


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_cells_set_the_figure_in_any_order(tmp_path, worst_first):
    ramp_run(tmp_path, 0.8e-3, 0.1e-3, worst_first)
    figures = run_figures(read_run(tmp_path))
    assert figures["t_ret_4t_ms"] == pytest.approx(0.8, rel=1e-6)
    assert figures["t_ret_2t_ms"] == pytest.approx(0.1, rel=1e-6)


def test_overlap_before_hold_is_ignored(tmp_path):
    times = time_grid()
    columns = cells(times, HOLD_S, 0.8e-3, 0.1e-3)
    columns["4t_zero2"][:2] = [1.2, 1.2]
    columns["2t_one1"][:2] = [0.0, 0.0]
    write_run(tmp_path, times, columns)
    figures = run_figures(read_run(tmp_path))
    assert figures["t_ret_4t_ms"] == pytest.approx(0.8, rel=1e-6)
    assert figures["t_ret_2t_ms"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("hold_s", [HOLD_S, 0.75 * HOLD_S])
def test_overlap_at_first_hold_point_gives_zero(tmp_path, capsys, hold_s):
    times = time_grid()
    columns = cells(times, HOLD_S, 0.8e-3, 0.1e-3)
    columns["4t_zero3"] = [ONE_V + 0.1] * len(times)
    write_run(tmp_path, times, columns, hold_s=hold_s)
    status, figures, _ = printed(capsys, [str(tmp_path)])
    assert status == 0
    assert figures["t_ret_4t_ms"] == 0
    assert figures["ratio_4t_2t"] == 0


def test_failed_2t_write_fails(tmp_path, capsys):
    times = time_grid()
    columns = cells(times, HOLD_S, 0.8e-3, 0.1e-3)
    columns["2t_one0"] = [ZERO_V] * len(times)
    write_run(tmp_path, times, columns)
    with pytest.raises(RetentionError, match="2T write failed"):
        run_figures(read_run(tmp_path))
    assert main([str(tmp_path)]) == 1


def test_4t_without_crossing_is_a_lower_limit(tmp_path, capsys):
    ramp_run(tmp_path, None, 0.1e-3)
    status, figures, out = printed(capsys, [str(tmp_path)])
    assert status == 0
    assert figures["t_ret_4t_ms"] == pytest.approx((STOP_S - HOLD_S) * 1e3, rel=1e-9)
    assert figures["ratio_4t_2t"] == pytest.approx(figures["t_ret_4t_ms"] / 0.1, rel=1e-5)
    assert "lower limit" in out
    assert run_figures(read_run(tmp_path))["lower_limit"]


def test_4t_without_crossing_in_a_short_run_fails(tmp_path):
    times = time_grid()
    write_run(tmp_path, times, cells(times, HOLD_S, None, 0.1e-3), stop_s=2 * STOP_S)
    with pytest.raises(RetentionError, match="before stop_s"):
        run_figures(read_run(tmp_path))


def test_2t_without_crossing_fails(tmp_path, capsys):
    ramp_run(tmp_path, 0.8e-3, None)
    assert main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert captured.err.startswith("retention: ")


# ------------------------------------------------------------------------------
#  Envelope over runs
# ------------------------------------------------------------------------------

def slope_run(folder, hold_s, step_s, zero_slope, one_slope):
    """Run whose 4T '0' and '1' cells move at their own slopes and 2T cells meet at 50 us."""
    times = time_grid(hold_s, step_s)
    columns = cells(times, hold_s, None, 0.05e-3)
    for i in range(4):
        columns[f"4t_zero{i}"] = ramp(times, hold_s, ZERO_V - 0.01 * i, zero_slope)
        columns[f"4t_one{i}"] = ramp(times, hold_s, ONE_V + 0.01 * i, -one_slope)
    return read_run(write_run(folder, times, columns, hold_s))


@pytest.mark.parametrize("worse_first", [True, False])
def test_envelope_follows_the_worse_run(tmp_path, worse_first):
    worse = slope_run(tmp_path / "worse", HOLD_S, STEP_S, 2000, 2000)
    better = slope_run(tmp_path / "better", 3 * HOLD_S, 5e-6, 1000, 1000)
    runs = [worse, better] if worse_first else [better, worse]
    figures = envelope_figures(runs)
    assert figures["envelope_4t_ms"] == pytest.approx(0.25, rel=1e-6)
    assert figures["envelope_2t_ms"] == pytest.approx(0.05, rel=1e-6)
    assert figures["envelope_runs"] == 2
    assert not figures["lower_limit"]


@pytest.mark.parametrize("first", [0, 1])
def test_envelope_takes_each_level_from_its_worst_run(tmp_path, first):
    fast_zero = slope_run(tmp_path / "a", HOLD_S, STEP_S, 2000, 500)
    fast_one = slope_run(tmp_path / "b", 3 * HOLD_S, 5e-6, 500, 2000)
    runs = [fast_zero, fast_one][first:] + [fast_zero, fast_one][:first]
    assert run_figures(fast_zero)["t_ret_4t_ms"] == pytest.approx(0.4, rel=1e-6)
    assert envelope_figures(runs)["envelope_4t_ms"] == pytest.approx(0.25, rel=1e-6)

    grid, highest_zero, lowest_one = envelope_curves(runs, "4t")
    assert grid[0] == 0
    assert highest_zero[0] == pytest.approx(ZERO_V) and lowest_one[0] == pytest.approx(ONE_V)


def test_envelope_without_4t_crossing_is_a_lower_limit(tmp_path, capsys):
    ramp_run(tmp_path / "a", None, 0.1e-3)
    slope_run(tmp_path / "b", 3 * HOLD_S, 5e-6, 10, 10)
    status, figures, out = printed(capsys, ["envelope", str(tmp_path / "a"), str(tmp_path / "b")])
    assert status == 0
    assert figures["envelope_4t_ms"] == pytest.approx((STOP_S - 3 * HOLD_S) * 1e3, rel=1e-9)
    assert figures["envelope_runs"] == 2
    assert "lower limit" in out


def test_envelope_of_no_runs_fails(capsys):
    with pytest.raises(RetentionError):
        envelope_figures([])
    assert main(["envelope"]) != 0
    assert capsys.readouterr().out == ""


def test_envelope_fails_on_a_bad_run(tmp_path, capsys):
    ramp_run(tmp_path / "a", 0.8e-3, 0.1e-3)
    ramp_run(tmp_path / "b", 0.8e-3, None)
    assert main(["envelope", str(tmp_path / "a"), str(tmp_path / "b")]) == 1
    assert " = " not in capsys.readouterr().out


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

def rewrite(path, change):
    rows = [line.split() for line in path.read_text().splitlines()]
    change(rows)
    path.write_text("".join(" ".join(row) + "\n" for row in rows))


def set_field(line, column, text):
    def change(rows):
        rows[line][column] = text
    return lambda folder: rewrite(folder / "retention.dat", change)


def drop_column(column):
    def change(rows):
        for row in rows:
            del row[column]
    return lambda folder: rewrite(folder / "retention.dat", change)


def short_row(folder):
    rewrite(folder / "retention.dat", lambda rows: rows[5].pop())


def write(name, text):
    return lambda folder: (folder / name).write_text(text)


def header_only(folder):
    path = folder / "retention.dat"
    path.write_text(path.read_text().splitlines()[0] + "\n")


DAMAGE = {
    "missing data":        lambda folder: (folder / "retention.dat").unlink(),
    "missing hold":        lambda folder: (folder / "retention.hold").unlink(),
    "empty data":          write("retention.dat", ""),
    "empty hold":          write("retention.hold", ""),
    "header only":         header_only,
    "not a number":        set_field(3, 2, "0.5x"),
    "nan":                 set_field(3, 2, "nan"),
    "infinite":            set_field(3, 2, "inf"),
    "short row":           short_row,
    "time backwards":      set_field(4, 0, "1e-7"),
    "repeated time":       set_field(4, 0, "2e-6"),
    "unknown column":      set_field(0, 1, "v(x4t_zero0.bn)"),
    "duplicate column":    set_field(0, 2, "v(x4t_zero0.sn)"),
    "first not time":      set_field(0, 0, "t"),
    "three cells":         drop_column(3),
    "missing hold key":    write("retention.hold", f"stop_s = {STOP_S}\n"),
    "unparsed hold line":  write("retention.hold", f"hold_start_s {HOLD_S}\nstop_s = {STOP_S}\n"),
    "bad hold value":      write("retention.hold", f"hold_start_s = soon\nstop_s = {STOP_S}\n"),
    "hold after data":     write("retention.hold", f"hold_start_s = {STOP_S}\nstop_s = {2 * STOP_S}\n"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_run_fails(tmp_path, capsys, damage):
    ramp_run(tmp_path, 0.8e-3, 0.1e-3)
    DAMAGE[damage](tmp_path)
    with pytest.raises(RetentionError):
        run_figures(read_run(tmp_path))
    assert main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("retention: ") and captured.err.count("\n") == 1


def test_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(RetentionError):
        read_run(tmp_path / "absent")
    assert main([str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().err.startswith("retention: ")


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_main_reads_the_folder_given(tmp_path, capsys):
    ramp_run(tmp_path, 0.8e-3, 0.1e-3)
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "t_ret_4t_ms = 0.8",
        "t_ret_2t_ms = 0.1",
        "ratio_4t_2t = 8",
    ]


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    ramp_run(tmp_path, 0.6e-3, 0.1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, _ = printed(capsys, [])
    assert status == 0
    assert figures == pytest.approx({"t_ret_4t_ms": 0.6, "t_ret_2t_ms": 0.1, "ratio_4t_2t": 6})
