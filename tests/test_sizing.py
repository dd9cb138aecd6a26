# ==============================================================================
#  test_sizing.py   hand sizing of the gain cells
# ==============================================================================

import pytest

from rhomemtile.kits import get_kit
from rhomemtile.sizing import cell_figures, corner_figures, retention_estimate_ms, size_cells

SIZED_KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit_name", SIZED_KITS)
def test_sizes_respect_minima_and_grid(kit_name):
    kit = get_kit(kit_name)
    sizes = size_cells(kit_name)
    assert set(sizes) == {"PW", "PB", "PF", "PR"}
    for size in sizes.values():
        assert size["w"] >= kit.W_MIN
        assert size["l"] >= kit.L_MIN
        for value in size.values():
            assert abs(value / kit.GRID - round(value / kit.GRID)) < 1e-6


@pytest.mark.parametrize("kit_name", SIZED_KITS)
def test_write_stack_is_one_size(kit_name):
    sizes = size_cells(kit_name)
    assert sizes["PW"] == sizes["PB"]


@pytest.mark.parametrize("name", ["nokit", "", "SKY130", None])
def test_unknown_kit_fails(name):
    with pytest.raises(ValueError):
        size_cells(name)


@pytest.mark.parametrize("kit_name", SIZED_KITS)
def test_unknown_corner_fails(kit_name):
    with pytest.raises(ValueError):
        cell_figures(kit_name, "xx")


def test_estimate_matches_hand_value():
    assert retention_estimate_ms(2.0, 0.3, 1.0) == pytest.approx(0.6, rel=1e-9)
    assert retention_estimate_ms(1.0, 0.5, 0.25) == pytest.approx(2.0, rel=1e-9)


def test_estimate_rejects_zero_leakage():
    with pytest.raises(ValueError):
        retention_estimate_ms(1.0, 0.5, 0.0)


@pytest.mark.parametrize("kit_name, corner", [("sky130", "ff"), ("sg13g2", "tt"), ("sg13g2", "ff")])
def test_figures_use_the_equation(kit_name, corner):
    row = cell_figures(kit_name, corner)
    assert row["swing_v"] == pytest.approx(row["vdd_v"] / 2 - row["v_zero_v"], abs=1e-4)
    expected = row["c_sn_4t_ff"] * row["swing_v"] / row["i_leak_4t_pa"]
    assert row["t_ret_4t_ms"] == pytest.approx(expected, rel=1e-3)


def test_vneg_tracks_supply():
    assert cell_figures("sky130", "ff")["vneg_v"] == pytest.approx(-0.38)
    assert cell_figures("sky130", "ss")["vneg_v"] == pytest.approx(-0.62)


def test_sg13g2_vneg_stays_within_the_oxide_limit():
    for row in corner_figures("sg13g2"):
        assert row["vneg_v"] == pytest.approx(row["vdd_v"] - 1.55, abs=1e-4)
    assert cell_figures("sg13g2", "ss")["vneg_v"] == pytest.approx(-0.47)


@pytest.mark.parametrize("kit_name", SIZED_KITS)
def test_4t_outlasts_2t_at_every_corner(kit_name):
    rows = corner_figures(kit_name)
    assert [row["corner"] for row in rows] == ["tt", "ss", "ff", "sf", "fs"]
    for row in rows:
        assert row["t_ret_4t_ms"] > row["t_ret_2t_ms"]
        assert row["c_sn_4t_ff"] > row["c_sn_2t_ff"]
