# ==============================================================================
#  test_kits.py   kit modules and the underdrive rule
# ==============================================================================

import os

import pytest

from rhomemtile.kits import KitError, get_kit


def test_sky130_facts(sky130):
    assert sky130.PMOS == "sky130_fd_pr__pfet_01v8"
    assert sky130.NMOS == "sky130_fd_pr__nfet_01v8"
    assert sky130.OXIDE_LIMIT == 1.8
    assert os.path.isfile(sky130.MODEL_LIB), sky130.MODEL_LIB


@pytest.mark.parametrize("name", ["nokit", "", None, "SKY130"])
def test_unknown_kits_fail(name):
    with pytest.raises(KitError):
        get_kit(name)


@pytest.mark.parametrize("vdd, expected", [(1.08, -0.62), (1.20, -0.50), (1.32, -0.38)])
def test_vneg_tracks_the_supply(sky130, vdd, expected):
    assert sky130.vneg(vdd) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_word_line_swing_stays_inside_the_oxide_limit(sky130, vdd):
    swing = vdd - sky130.vneg(vdd)
    assert swing < sky130.OXIDE_LIMIT
    assert swing == pytest.approx(sky130.OXIDE_LIMIT - 0.1)


def test_vneg_margin_past_the_limit_is_caught(sky130):
    # a negative margin puts the swing just past the oxide limit
    swing = 1.32 - sky130.vneg(1.32, margin=-0.001)
    assert swing > sky130.OXIDE_LIMIT
