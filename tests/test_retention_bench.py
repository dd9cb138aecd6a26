# ==============================================================================
#  test_retention_bench.py   retention deck against a hand C dV / I
# ==============================================================================

import subprocess
from types import SimpleNamespace

import pytest

from rhomemtile.benches import BenchError, render, retention_deck, write_timing
from rhomemtile.cells.bitcells import gc2t_bitcell, gc4t_bitcell
from rhomemtile.retention import read_run, run_figures

# ------------------------------------------------------------------------------
#  Stand-in cells
# ------------------------------------------------------------------------------

# Each stand-in stores on a plain capacitor. A switch writes WBL while WWL is
# below ground, and in hold a constant current charges a '0' and discharges a
# '1', because the current follows WBL, which is held opposite the bit.
STAND_INS = """
.model write_switch sw vt=0 vh=0 ron=1k roff=1e18
.subckt gc4t_bitcell WBL WWL RBL RWL VDD GND WWLP
s1 WBL sn 0 WWL write_switch
c1 sn 0 {c_4t}
e1 mid 0 VDD 0 0.5
g1 0 sn WBL mid {i_4t/(vdd/2)}
.ends
.subckt gc2t_bitcell WBL WWL RBL RWL VDD WWLP
s1 WBL sn 0 WWL write_switch
c1 sn 0 {c_2t}
e1 mid 0 VDD 0 0.5
g1 0 sn WBL mid {i_2t/(vdd/2)}
.ends
"""

VDD = 1.2
C_4T, I_4T = 1.5e-15, 0.3e-12
C_2T, I_2T = 0.8e-15, 20e-12


def hand_ms(capacitance, current):
    """Both levels move towards each other at I/C and meet after half the swing each."""
    return capacitance * (VDD / 2) / current * 1e3


@pytest.fixture
def deck(sky130):
    return retention_deck(sky130, {"4t": gc4t_bitcell(sky130), "2t": gc2t_bitcell(sky130)})


def test_crossing_matches_hand_estimate(deck, tmp_path):
    title, body = deck.split("\n", 1)
    parameters = f".param vdd={VDD} c_4t={C_4T} i_4t={I_4T} c_2t={C_2T} i_2t={I_2T}\n"
    (tmp_path / "bench.cir").write_text(f"{title}\n{parameters}{STAND_INS}{body}")
    result = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    figures = run_figures(read_run(tmp_path))
    assert figures["t_ret_4t_ms"] == pytest.approx(hand_ms(C_4T, I_4T), rel=0.01)
    assert figures["t_ret_2t_ms"] == pytest.approx(hand_ms(C_2T, I_2T), rel=0.01)
    assert figures["ratio_4t_2t"] == pytest.approx(hand_ms(C_4T, I_4T) / hand_ms(C_2T, I_2T), rel=0.02)


# ------------------------------------------------------------------------------
#  Deck contents
# ------------------------------------------------------------------------------

def test_deck_tracks_the_supply_and_bounds_the_steps(deck):
    assert ".param vneg={vdd-(1.8-0.1)}" in deck
    assert "tran 1e-11 1 0 5e-06" in deck
    assert "stop after 210000" in deck
    assert deck.count("gc4t_bitcell") == 8 and deck.count("gc2t_bitcell") == 8


def test_passing_word_line_tied_to_vdd(sky130):
    four = SimpleNamespace(name="gc4t_bitcell", ports=["WBL", "WWL", "RBL", "RWL", "VDD", "GND", "WWLP"])
    two = SimpleNamespace(name="gc2t_bitcell", ports=["WBL", "WWL", "RBL", "RWL", "VDD", "WWLP"])
    deck = retention_deck(sky130, {"4t": four, "2t": two})
    assert "\nx4t_zero0 wbl_zero wwl 0 0 vdd 0 vdd gc4t_bitcell\n" in deck
    assert "\nx2t_one3 wbl_one wwl 0 0 vdd vdd gc2t_bitcell\n" in deck


def test_hold_starts_after_both_writes():
    timing = write_timing()
    order = ["first_fall", "first_low", "first_rise", "first_high", "swap", "swap_end",
             "second_fall", "second_low", "second_rise", "second_high", "hold", "hold_end"]
    times = [timing[name] for name in order]
    assert times == sorted(times) and len(set(times)) == len(times)
    # the write pulse is measured between the VDD/2 crossings of its edges
    for name in ("first", "second"):
        falling = (timing[f"{name}_fall"] + timing[f"{name}_low"]) / 2
        rising = (timing[f"{name}_rise"] + timing[f"{name}_high"]) / 2
        assert rising - falling == pytest.approx(2e-9, abs=1e-15)


def test_template_field_without_value_fails():
    with pytest.raises(BenchError):
        render("* deck {{missing}}\n", {})
    with pytest.raises(BenchError):
        render("* deck {{broken\n", {})


def test_cell_without_a_bench_net_fails(sky130):
    cell = gc4t_bitcell(sky130)
    cell.ports.append("VNEG")
    with pytest.raises(BenchError):
        retention_deck(sky130, {"4t": cell, "2t": gc2t_bitcell(sky130)})
