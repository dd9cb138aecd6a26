# ==============================================================================
#  test_wwl_driver.py   write word-line driver sizing and study
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wwl_driver_study as study
from conftest import stand_in_cell
from rhomemtile.cells.wwl_driver import wwl_driver as draw_driver
from rhomemtile.checks.taps import check_gds
from rhomemtile.description import write_gds
from rhomemtile.sizing import wwl_driver

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

def test_every_device_has_a_size(kit):
    sizes = wwl_driver.driver_sizes(kit.NAME)
    assert set(sizes) == {device[0] for device in wwl_driver.DEVICES}
    assert all(w >= kit.W_MIN and l >= kit.L_MIN for w, l in sizes.values())


def test_output_nmos_gate_swings_to_vneg():
    devices = {device[0]: device for device in wwl_driver.DEVICES}
    assert devices["nout"][3] == "gn" and devices["nout"][4] == "VNEG"
    assert devices["nshift"][4] == "VNEG" and devices["pshift"][4] == "VDD"
    for name, kind, drain, gate, source, body in wwl_driver.DEVICES:
        if kind == "nmos" and source == "VNEG":
            assert body == "VNEG"


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        wwl_driver.driver_sizes("nokit")


def test_edge_estimate():
    assert wwl_driver.edge_estimate_ps(1000, 10) == pytest.approx(22.0)
    with pytest.raises(ValueError):
        wwl_driver.edge_estimate_ps(1000, -1)
    with pytest.raises(ValueError):
        wwl_driver.edge_estimate_ps(0, 10)


# ------------------------------------------------------------------------------
#  Study deck and figures
# ------------------------------------------------------------------------------

def cell_text(kit):
    return stand_in_cell(kit, [("WWLP", "sn", 2e-17)])


GOOD = """
end_s = 8.000000000000e-09
fall_half_ps = 2.0e+02
fall_90_ps = 2.5e+02
rise_half_ps = 2.8e+02
rise_90_ps = 3.2e+02
fall_edge_ps = 4.0e+01
undershoot_v = 2.0e-02
overshoot_v = 6.0e-02
vneg_select_na = 1.5e+02
vneg_hold_na = 1.0e+00
oxide_v = 1.81
"""


def test_deck_fields_filled(kit):
    text = study.deck(kit, cell_text(kit), "ss", 1.08, -40)
    assert "{{" not in text and "}}" not in text
    assert text.count(" gc4t_bitcell\n") + text.endswith(" gc4t_bitcell") >= 7
    assert "set num_threads=1" in text
    assert "let gate_v = vecmax(abs(v(gn) - v(vneg)))" in text


def test_half_row_ties_passing_word_line_to_vdd(kit):
    text = study.deck(kit, cell_text(kit), "tt", 1.2, 85)
    loads = re.findall(r"^xcell\d+ (.*)$", text, re.M)
    assert len(loads) == wwl_driver.HALF_ROW_CELLS
    assert set(loads) == {"0 wwl 0 0 vdd 0 vdd gc4t_bitcell"}


def test_hand_deck_ties_passing_word_line_to_vdd(kit):
    text = study.hand_deck(kit, cell_text(kit), "tt", 1.2, 85)
    assert set(re.findall(r"^xcell\d+ (.*)$", text, re.M)) == {"0 wwl 0 0 vdd 0 vdd gc4t_bitcell"}


@pytest.mark.parametrize("ports", ["WBL WWL RBL RWL VDD GND", "WBL WWL RBL RWL VDD WWLP GND"])
def test_cell_with_other_ports_fails(kit, ports):
    text = cell_text(kit).replace("WBL WWL RBL RWL VDD GND WWLP", ports)
    with pytest.raises(study.column.StudyError, match="ports"):
        study.deck(kit, text, "tt", 1.2, 85)


def test_figures_parsed_and_missing_fails(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", lambda *args: GOOD)
    figures = study.run(kit, cell_text(kit), tmp_path, "tt", 1.2, 85)
    assert figures["oxide_v"] == pytest.approx(1.81)
    for name in study.FIGURES:
        stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"{name} ="))
        monkeypatch.setattr(study.column, "ngspice", lambda *args, text=stdout: text)
        with pytest.raises(study.column.StudyError, match=name):
            study.run(kit, cell_text(kit), tmp_path, "tt", 1.2, 85)


def test_transient_cut_short_fails(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", lambda *args: GOOD.replace("8.000000000000e-09", "5e-09"))
    with pytest.raises(study.column.StudyError, match="ended"):
        study.run(kit, cell_text(kit), tmp_path, "tt", 1.2, 85)


# ------------------------------------------------------------------------------
#  Hand estimate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stdout", ["i_out_ua = -3.4e+02\nc_wwl_ff = 1.0e+01",
                                    "i_out_ua = 3.4e+02\nc_wwl_ff = 0",
                                    "c_wwl_ff = 1.0e+01"])
def test_hand_estimate_rejects_bad_figures(monkeypatch, tmp_path, kit, stdout):
    monkeypatch.setattr(study.column, "ngspice", lambda *args: stdout)
    with pytest.raises(study.column.StudyError):
        study.hand_fall(kit, cell_text(kit), tmp_path, "tt", 1.2, 85)


def test_hand_estimate_is_two_time_constants(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", lambda *args: "i_out_ua = 3.4e+02\nc_wwl_ff = 1.0e+01")
    hand = study.hand_fall(kit, cell_text(kit), tmp_path, "tt", 1.2, 85)
    swing = kit.OXIDE_LIMIT - kit.VNEG_MARGIN
    assert hand["r_on_ohm"] == pytest.approx(swing / 2 / 340e-6)
    assert hand["hand_ps"] == pytest.approx(2.2 * hand["r_on_ohm"] * 10e-3)


# ------------------------------------------------------------------------------
#  Extracted driver in the study
# ------------------------------------------------------------------------------

DRIVER = """.subckt wwl_driver sel WWL VDD VNEG GND
X0 WWL gn VNEG VNEG {nmos} w=1 l=0.15
X1 WWL gn VDD VDD {pmos} w=2 l=0.15
.ends
"""


def test_extracted_driver_is_instantiated(kit):
    driver = DRIVER.format(nmos=kit.NMOS, pmos=kit.PMOS)
    text = study.deck(kit, cell_text(kit), "tt", 1.2, 85, driver)
    assert "xdriver sel wwl vdd vneg 0 wwl_driver" in text
    assert "let gate_v = vecmax(abs(v(xdriver.gn) - v(vneg)))" in text


def test_extracted_driver_with_wrong_ports_fails(kit):
    driver = DRIVER.format(nmos=kit.NMOS, pmos=kit.PMOS).replace("sel WWL VDD VNEG GND", "WWL sel VDD VNEG GND")
    with pytest.raises(study.column.StudyError, match="ports"):
        study.deck(kit, cell_text(kit), "tt", 1.2, 85, driver)


# ------------------------------------------------------------------------------
#  Drawn driver
# ------------------------------------------------------------------------------

def test_drawn_driver_matches_its_sizing(kit):
    cell = draw_driver(kit)
    sizes = wwl_driver.driver_sizes(kit.NAME)
    drawn = {device.name: device for device in cell.devices}
    assert set(drawn) == set(sizes)
    for name, kind, drain, gate, source, body in wwl_driver.DEVICES:
        device = drawn[name]
        assert (device.kind, device.drain, device.gate, device.source, device.body) == (kind, drain, gate, source, body)
        assert (device.w, device.l) == sizes[name]
    assert cell.ports == ["sel", "WWL", "VDD", "VNEG", "GND"]
    assert {pin.name for pin in cell.pins} == set(cell.ports)


def test_drawn_driver_passes_the_tap_ring_check(kit, tmp_path):
    path = tmp_path / "wwl_driver.gds"
    write_gds(draw_driver(kit), path)
    assert check_gds(path, kit.NAME) == ("wwl_driver", 6)


def test_isolated_devices_sit_over_the_deep_well(kit):
    cell = draw_driver(kit)
    deep = [shape.box for shape in cell.shapes if shape.layer == "dnwell"]
    assert len(deep) == 1
    x1, y1, x2, y2 = deep[0]
    gates = [shape for shape in cell.shapes if shape.layer == "poly" and shape.net in ("gn", "selb")]
    inside = {shape.net for shape in gates if x1 < shape.box[0] and shape.box[2] < x2}
    assert inside == {"gn", "selb"}



# ------------------------------------------------------------------------------
#  Hold current by operating point
# ------------------------------------------------------------------------------

def test_hold_operating_point_deck(monkeypatch, tmp_path, kit):
    decks = []
    monkeypatch.setattr(study.column, "ngspice",
                        lambda kit, text, *args: decks.append(text) or "hold_op_na = 7.9")
    assert study.hold_current_na(kit, cell_text(kit), tmp_path, "tt", 1.2, 85) == pytest.approx(7.9)
    assert "\nop\n" in decks[0] and "tran " not in decks[0]


@pytest.mark.parametrize("stdout", ["", "hold_op_na = nan", "hold_op_na = lots"])
def test_hold_operating_point_garbled_fails(monkeypatch, tmp_path, kit, stdout):
    monkeypatch.setattr(study.column, "ngspice", lambda *args: stdout)
    with pytest.raises(study.column.StudyError):
        study.hold_current_na(kit, cell_text(kit), tmp_path, "tt", 1.2, 85)
