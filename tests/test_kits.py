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


def test_sg13g2_facts(sg13g2):
    assert sg13g2.PMOS == "sg13_lv_pmos"
    assert sg13g2.NMOS == "sg13_lv_nmos"
    assert sg13g2.OXIDE_LIMIT == 1.65
    assert (sg13g2.W_MIN, sg13g2.L_MIN, sg13g2.GRID) == (0.15, 0.13, 0.005)
    assert os.path.isfile(sg13g2.MODEL_LIB), sg13g2.MODEL_LIB


def test_sg13g2_metals_move_up_one(sg13g2):
    layers = sg13g2.LAYERS
    assert (layers["licon"], layers["li"], layers["mcon"], layers["met1"]) == ((6, 0), (8, 0), (19, 0), (10, 0))
    assert (layers["via1"], layers["met2"]) == ((29, 0), (30, 0))
    assert layers["diff"] == layers["tap"] == (1, 0)
    assert layers["npc"] is None and layers["nsdm"] is None
    for role in sg13g2.PINS:
        number = sg13g2.LAYERS[role][0]
        assert sg13g2.PINS[role] == (number, 2)
        assert sg13g2.LABELS[role] == (number, 25)


def test_kits_share_their_tables(sky130, sg13g2):
    assert set(sky130.RULES) == set(sg13g2.RULES)
    assert set(sky130.LAYERS) == set(sg13g2.LAYERS)
    assert set(sky130.LABELS) == set(sg13g2.LABELS) == set(sky130.PINS) == set(sg13g2.PINS)
    assert sky130.CUTS == sg13g2.CUTS
    assert sky130.METAL_STACK == sg13g2.METAL_STACK


def test_rules_sit_on_the_grid(kit):
    for key, value in kit.RULES.items():
        if key.endswith(".area"):
            continue
        assert abs(value / kit.GRID - round(value / kit.GRID)) < 1e-6, key


def test_sg13g2_sizes_in_microns(sg13g2):
    assert sg13g2.device_sizes(0.42, 0.13) == "w=0.420u l=0.130u"
    assert sg13g2.device_sizes(0.42, 0.13, fingers=2) == "w=0.840u l=0.130u ng=2"


@pytest.mark.parametrize("name", ["nokit", "", None, "SKY130"])
def test_unknown_kits_fail(name):
    with pytest.raises(KitError):
        get_kit(name)


@pytest.mark.parametrize("vdd, expected", [(1.08, -0.62), (1.20, -0.50), (1.32, -0.38)])
def test_vneg_tracks_the_supply(sky130, vdd, expected):
    assert sky130.vneg(vdd) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vdd, expected", [(1.08, -0.47), (1.20, -0.35), (1.32, -0.23)])
def test_sg13g2_vneg_tracks_the_supply(sg13g2, vdd, expected):
    assert sg13g2.vneg(vdd) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_word_line_swing_stays_inside_the_oxide_limit(kit, vdd):
    swing = vdd - kit.vneg(vdd)
    assert swing < kit.OXIDE_LIMIT
    assert swing == pytest.approx(kit.OXIDE_LIMIT - 0.1)


def test_vneg_margin_past_the_limit_is_caught(sky130):
    # a negative margin puts the swing just past the oxide limit
    swing = 1.32 - sky130.vneg(1.32, margin=-0.001)
    assert swing > sky130.OXIDE_LIMIT
