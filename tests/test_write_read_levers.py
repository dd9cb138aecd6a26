# ==============================================================================
#  test_write_read_levers.py   worst figures of the lever sweeps
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import write_read_levers as levers
import write_read_study as study
from rhomemtile.kits import get_kit


def row(corner, temp, t_read, margin, vrwl=1.4):
    return {"corner": corner, "temp": temp, "t_read_ns": t_read, "one_margin_v": margin,
            "vrwl_v": vrwl, "oxide_v": 1.7, "rwl_forward_v": vrwl - 1.2, "rbl_forward_v": -0.1}


# ------------------------------------------------------------------------------
#  Slowest read and least margin
# ------------------------------------------------------------------------------

def test_slowest_read_in_both_orders():
    rows = [row("tt", 85, 3.1, 0.6), row("sf", -40, 7.2, 0.6)]
    assert levers.slowest_read(rows) == (7.2, "sf -40")
    assert levers.slowest_read(rows[::-1]) == (7.2, "sf -40")


def test_read_that_never_fell_is_slowest():
    rows = [row("ss", -40, None, 0.5), row("tt", 85, 900.0, 0.6)]
    assert levers.slowest_read(rows) == (float("inf"), "ss -40")
    assert levers.slowest_read(rows[::-1]) == (float("inf"), "ss -40")


def test_least_margin_in_both_orders():
    rows = [row("ff", 85, 2.0, -0.66), row("tt", -40, 3.0, 0.6)]
    assert levers.least_margin(rows) == (-0.66, "ff 85")
    assert levers.least_margin(rows[::-1]) == (-0.66, "ff 85")


@pytest.mark.parametrize("picker", [levers.slowest_read, levers.least_margin])
def test_no_rows_fails(picker):
    with pytest.raises(study.StudyError):
        picker([])


# ------------------------------------------------------------------------------
#  Points met
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("t_read, margin, met", [
    (10.0, 0.1, True),
    (10.01, 0.1, False),
    (9.99, 0.0, False),
    (9.99, 0.001, True),
    (None, 0.6, False),
])
def test_reads_met_at_the_limits(t_read, margin, met):
    assert levers.reads_met(row("tt", 85, t_read, margin)) is met


def test_summary_counts_and_ranges():
    rows = [row("tt", 85, 3.0, 0.6, 1.3), row("ss", -40, 12.0, 0.5, 1.6), row("ff", 85, 2.0, -0.1, 1.25)]
    figures = levers.summary(rows)
    assert figures["met"] == 1
    assert (figures["vrwl_low_v"], figures["vrwl_high_v"]) == (1.25, 1.6)
    assert figures["rwl_forward_v"] == pytest.approx(0.4)


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def test_report_tables():
    kit = get_kit("sky130")
    rows = [row("tt", 85, 3.0, 0.6), row("ss", -40, None, 0.5)]
    trips = [("as chosen", "tt", 85, [0.55, 0.53, 0.52, 0.51, 0.50, 0.49, 0.49, 0.48])]
    text = levers.report(kit, "a run", "a design", [("chosen", "as chosen", rows)], trips)
    assert "| chosen | as chosen | 1.400 to 1.400 | no fall (ss -40) | +0.500 (ss -40) | 1 of 2 |" in text
    assert "| chosen, as chosen | 3.00 | no fall |" in text
    assert "| as chosen | tt 85 | 0.5500 |" in text and "| 70 |" in text


def test_every_lever_names_a_known_field(kit):
    for lever, setting, changes in levers.LEVERS[kit.NAME]:
        design = study.default_design(kit, **changes)
        design.sense_sizes(kit)
