# ==============================================================================
#  test_studies.py   retention study and PF sweep scripts
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from rhomemtile.benches import BenchError, wiring_capacitance_ff
from rhomemtile.kits import get_kit
from rhomemtile.retention import RetentionError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def script(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = script("retention_study")
sweep = script("pf_sweep")

CELLS = """\
* The cells of bench retention
.subckt gc2t_bitcell WBL WWL RBL RWL VDD WWLP
Cw0 sn VDD 5e-16
.ends gc2t_bitcell
.subckt gc4t_bitcell WBL WWL RBL RWL VDD GND WWLP
X0 RWL sn RBL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cw0 GND sn 1e-16
Cw1 RBL RWL 4e-16
Cw2 sn VDD 2.5e-16
Cw3 WWLP sn 5e-17
.ends gc4t_bitcell
"""


# ------------------------------------------------------------------------------
#  Wiring capacitance of SN
# ------------------------------------------------------------------------------

def test_wiring_capacitance_counts_sn_in_either_terminal():
    assert wiring_capacitance_ff(CELLS, "gc4t_bitcell", "sn") == pytest.approx(0.4)
    assert wiring_capacitance_ff(CELLS, "gc2t_bitcell", "SN") == pytest.approx(0.5)


def test_wiring_capacitance_of_a_missing_net_fails():
    with pytest.raises(BenchError):
        wiring_capacitance_ff(CELLS, "gc4t_bitcell", "bn")
    with pytest.raises(BenchError):
        wiring_capacitance_ff(CELLS, "gc6t_bitcell", "sn")


# ------------------------------------------------------------------------------
#  Run folders
# ------------------------------------------------------------------------------

def test_runs_without_every_corner_fail(tmp_path):
    with pytest.raises(RetentionError):
        study.collect(tmp_path)


def corner_run(tmp_path, deck, spiceinit=True):
    run = tmp_path / "sim" / "spec" / "retention" / "tt_temp_85"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(CELLS)
    (run / "run.sp").write_text(deck)
    if spiceinit:
        (tmp_path / "sim" / "spice").mkdir()
        (tmp_path / "sim" / "spice" / ".spiceinit").write_text("set num_threads=1\n")

    class Run:
        folder = run

    return Run


def test_fine_run_needs_the_tran_and_bound_lines(tmp_path):
    run = corner_run(tmp_path, "* deck\n.control\ntran 1e-11 1 0 5e-06\n.endc\n.end\n")
    with pytest.raises(RetentionError, match="step bound"):
        study.fine_run(run, tmp_path / "fine")


def test_fine_run_needs_the_simulator_set_up(tmp_path):
    deck = "* deck\n.control\nstop after 210000\ntran 1e-11 1 0 5e-06\n.endc\n.end\n"
    run = corner_run(tmp_path, deck, spiceinit=False)
    with pytest.raises(RetentionError, match="set-up"):
        study.fine_run(run, tmp_path / "fine")


# ------------------------------------------------------------------------------
#  Length of largest retention loss
# ------------------------------------------------------------------------------

def point(length, t_ff, ratio_sf):
    figures = {corner: {"t_ret_4t_ms": 4.0, "ratio_4t_2t": 100.0} for corner in sweep.CORNERS}
    figures["ff"] = {"t_ret_4t_ms": t_ff, "ratio_4t_2t": 1000.0}
    figures["sf"] = {"t_ret_4t_ms": 4.0, "ratio_4t_2t": ratio_sf}
    return {"length": length, "width": 2.33, "height": 3.065, "figures": figures}


@pytest.mark.parametrize("reverse", [False, True])
def test_sweep_picks_the_largest_loss_in_either_order(reverse):
    points = [point(0.15, 4.0, 30.0), point(1.0, 0.4, 20.0), point(4.0, 0.6, 25.0)]
    if reverse:
        points.reverse()
    text, length = sweep.report(get_kit("sky130"), points, "test run")
    assert length == 1.0
    assert "cut by a factor of 10.00" in text
    assert "| 1.00 | 2.330 x 3.065 | 0.400 | 0.400 (ff) | 1000.0 | 20.0 | sf |" in text


def test_sweep_without_a_loss_says_so():
    points = [point(0.13, 2.0, 30.0), point(0.15, 2.1, 30.0), point(4.0, 4.0, 40.0)]
    text, length = sweep.report(get_kit("sg13g2"), points, "test run")
    assert length == 0.15
    assert "No longer PF loses retention at ff" in text
    assert "largest loss" not in text


@pytest.mark.parametrize("kit, drawn", [("sky130", 0.15), ("sg13g2", 0.13)])
def test_sweep_starts_at_the_drawn_length(kit, drawn):
    lengths = sweep.sweep_lengths(kit)
    assert lengths[0] == drawn
    assert list(lengths) == sorted(set(lengths))
