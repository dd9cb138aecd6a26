# ==============================================================================
#  test_rwl_driver_study.py   read word-line driver study runner
# ==============================================================================

import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import rwl_driver_study as study
from conftest import stand_in_cell
from rhomemtile.cells.bitcells import gc4t_bitcell
from rhomemtile.sizing import rwl_driver as sizing

CASES = Path(__file__).resolve().parent / "cases"
VRWL = 1.6825

# ------------------------------------------------------------------------------
#  Stand-in cell and column
# ------------------------------------------------------------------------------

def cell_text(kit):
    return stand_in_cell(kit, [("GND", "RBL", 6.56e-16), ("RBL", "RWL", 1.2e-16), ("WWLP", "sn", 2e-17)])


def column_text(kit):
    return study.column_netlist(kit, None, "schematic")


def render(kit, state="read", corner="sf", vdd=1.2, temp=-40):
    return study.deck(kit, cell_text(kit), column_text(kit), corner, vdd, temp, VRWL, state)


def pwl_points(text, source):
    """(time in s, level) pairs of one PWL source of a rendered deck, continuation lines included."""
    match = re.search(rf"^{source}\s+\S+\s+0 pwl\((.*?)\)$", text, re.M | re.S)
    fields = match.group(1).replace("\n+", " ").split()
    times = [float(value.rstrip("n")) * 1e-9 for value in fields[::2]]
    return list(zip(times, fields[1::2]))


# ------------------------------------------------------------------------------
#  Rendering
# ------------------------------------------------------------------------------

def test_deck_fields_filled(kit):
    text = render(kit)
    assert "{{" not in text and "}}" not in text
    assert "set num_threads=1" in text and ".option seed=1" in text
    assert ".ic" not in text and "uic" not in text
    assert re.search(r"^xcolumn sel0 sel1 sel2 sel3 rwl0 rwl1 rwl2 rwl3 wwl vdd vdd vdd vdd vdd vdd vdd vdd vrwl vss "
                     r"rwl_driver$", text, re.M)
    assert re.search(r"^stop after \d+$", text, re.M)
    assert re.search(r"^tran 0\.0010n \S+ 0 0\.0050n$", text, re.M)


def test_row_is_a_chain_of_cells_on_the_track(kit):
    text = render(kit)
    segment = f"{study.segment_ohm(kit):.4f}"
    resistors = re.findall(r"^rseg(\d+) (\S+) (\S+) (\S+)$", text, re.M)
    assert len(resistors) == sizing.ROW_CELLS
    assert resistors[0][1:] == ("rwl0", "rwlc0", segment)
    assert all(r[1:] == (f"rwlc{int(r[0]) - 1}", f"rwlc{r[0]}", segment) for r in resistors[1:])
    cells = re.findall(r"^xcell(\d+) (.*)$", text, re.M)
    assert len(cells) == sizing.ROW_CELLS
    for index, nets in cells:
        assert nets == f"wbl wwl rbl{index} rwlc{index} vnw 0 vdd gc4t_bitcell"


def test_every_rbl_has_its_load_and_pre_discharge(kit):
    text = render(kit)
    rest = f"{study.rbl_rest_ff(kit, cell_text(kit)):.2f}f"
    for index in range(sizing.ROW_CELLS):
        assert re.search(rf"^crbl{index} rbl{index} 0 {rest}$", text, re.M)
        assert re.search(rf"^Xpre{index} rbl{index} pc 0 0 {kit.NMOS} ", text, re.M)
    assert "vrbl0" not in text


def test_rbl_rest_counts_fifteen_cells_the_route_and_the_devices(kit):
    wiring = 0.656 + 0.12
    expected = 15 * wiring + 16 * wiring * 1.25 + study.RBL_DEVICES_FF[kit.NAME]
    assert study.rbl_rest_ff(kit, cell_text(kit)) == pytest.approx(expected)


def test_write_then_select(kit):
    text = render(kit)
    vneg = f"{kit.vneg(1.2):.4f}"
    assert re.search(rf"^\.param vneg={vneg}$", text, re.M)
    wwl = pwl_points(text, "vwwl")
    low = [time for time, level in wwl if level == "{vneg}"]
    assert low[-1] - low[0] == pytest.approx(2e-9 - 20e-12)
    wbl = pwl_points(text, "vwbl")
    assert [level for time, level in wbl if low[0] <= time <= low[-1]] == []
    assert [level for time, level in wbl if time < low[0]][-1] == "0"

    select = pwl_points(text, "vsel0")
    rise = next(time for time, level in select if level == "{vdd}")
    assert rise > low[-1]
    pc = pwl_points(text, "vpc")
    assert pc[-1] == (pytest.approx(rise - 100e-12 - 0.5e-9, abs=1e-13), "0")
    assert pc[-2][1] == "{vdd}"


def test_only_row_zero_is_selected(kit):
    text = render(kit)
    assert re.findall(r"^v(sel\d) \S+ 0 pwl", text, re.M) == ["sel0"]
    assert len(re.findall(r"^vsel[123] sel[123] 0 0$", text, re.M)) == 3


def test_cells_have_their_own_well_source(kit):
    text = render(kit)
    assert re.search(r"^vnw\s+vnw\s+0 \{vdd\}$", text, re.M)
    assert re.search(r"^vrwl\s+vrwl\s+0 \{vrwl\}$", text, re.M)


def test_oxide_pairs_cover_column_and_cells(kit):
    text = render(kit)
    assert "vecmax(abs(v(xcolumn.a0) - v(vrwl)))" in text
    assert "vecmax(abs(v(xcell17.sn) - v(vnw)))" in text
    assert "vecmax(abs(v(xcolumn.d0) - v(rwl0)))" in text


def test_own_ground_renames_only_the_column_port():
    text = ".subckt rwl_driver A GND\nX0 a GND GND GND nmos\nX1 a GNDX b#GND GND nmos\n.ends\n" \
           ".subckt other GND\nX0 GND GND GND GND nmos\n.ends\n"
    renamed = study.own_ground(text)
    assert ".subckt rwl_driver A VSSD" in renamed
    assert "X0 a VSSD VSSD VSSD nmos" in renamed and "GNDX b#GND VSSD" in renamed
    assert ".subckt other GND\nX0 GND GND GND GND" in renamed


def test_column_with_other_ports_fails(kit):
    text = column_text(kit).replace(" RWL3 WWLE0", " RWLX WWLE0", 1)
    with pytest.raises(study.column.StudyError, match="ports"):
        study.deck(kit, cell_text(kit), text, "tt", 1.2, 27, VRWL)


def test_missing_netlists_fail(kit, tmp_path):
    with pytest.raises(study.column.StudyError, match="run signoff"):
        study.column_netlist(kit, tmp_path, "extracted")
    with pytest.raises(study.column.StudyError, match="no rwl_driver netlist source"):
        study.column_netlist(kit, tmp_path, "drawn")


# ------------------------------------------------------------------------------
#  Operating points and the level shifter
# ------------------------------------------------------------------------------

def test_latch_nodes_take_the_side_that_drives_the_taper(kit):
    assert study.latch_nodes(kit, column_text(kit)) == [(f"xcolumn.a{row}", f"xcolumn.b{row}") for row in range(4)]


def test_column_without_a_level_shifter_fails(kit):
    text = "\n".join(line for line in column_text(kit).splitlines() if not line.startswith("Xp12"))
    with pytest.raises(study.column.StudyError, match="3 cross-coupled pairs"):
        study.latch_nodes(kit, text)


def op_deck(kit, state):
    return study.op_deck(kit, cell_text(kit), column_text(kit), "sf", 1.2, -40, VRWL, state)


def test_hold_deck_is_an_operating_point_with_every_select_low(kit):
    text = op_deck(kit, "hold")
    assert "\nop\n" in text and "\ntran " not in text
    assert len(re.findall(r"^vsel\d sel\d 0 0$", text, re.M)) == 4
    assert "-i(vrwl) * 1e9 / 4" in text and "v(xcolumn.b3)" in text


def test_junction_points_differ_only_in_the_rail(kit):
    reference, selected = op_deck(kit, "junction_ref"), op_deck(kit, "junction_on")
    assert re.search(r"^\.param vrwl=1\.2000$", reference, re.M)
    assert re.search(rf"^\.param vrwl={VRWL:.4f}$", selected, re.M)
    for text in (reference, selected):
        assert re.search(r"^vsel0 sel0 0 \{vdd\}$", text, re.M)
        assert re.search(rf"^vwbl wbl 0 pwl\(0 {VRWL:.4f}\)$", text, re.M)
        assert re.search(r"^vwwl wwl 0 pwl\(0 0\)$", text, re.M)
        assert len(re.findall(r"^vrbl\d+ rbl\d+ 0 0$", text, re.M)) == sizing.ROW_CELLS
    strip = lambda text: re.sub(r"(?m)^(\.param vrwl=|\*.*VRWL).*$", "", text.split(".control")[0])
    assert strip(reference) == strip(selected)


def test_unknown_operating_point_fails(kit):
    with pytest.raises(study.column.StudyError, match="no operating point state"):
        op_deck(kit, "release")


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

OUTPUTS = {"hold_vrwl_na": "hold", "well_ref_na": "junction_ref", "well_on_na": "junction_on"}


def outputs():
    texts = {state: (CASES / f"rwl_driver_{state}_stdout.txt").read_text()
             for state in ("tran", "hold", "junction_ref", "junction_on")}
    return texts


def fake_ngspice(texts, log=""):
    def run(kit, text, folder, cells=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text(log)
        for name, state in OUTPUTS.items():
            if f"let {name} " in text:
                return texts[state]
        return texts["tran"]
    return run


def test_figures_parsed(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(outputs()))
    figures = study.run(kit, cell_text(kit), column_text(kit), tmp_path, "sf", 1.2, -40, VRWL)
    assert figures["drop_mv"] == pytest.approx(7.21)
    assert figures["junction_na"] == pytest.approx(1.162631e-2 + 2.88305e-3)
    assert figures["rwl_cell17_v"] == pytest.approx(1.6808)
    assert figures["vrwl_v"] == VRWL


ALL_FIGURES = study.FIGURES + study.HOLD + study.JUNCTION_REF + study.JUNCTION_ON


def state_of(name):
    for state, names in (("tran", study.FIGURES), ("hold", study.HOLD), ("junction_ref", study.JUNCTION_REF),
                         ("junction_on", study.JUNCTION_ON)):
        if name in names:
            return state


@pytest.mark.parametrize("name", ALL_FIGURES)
def test_a_missing_figure_fails(monkeypatch, tmp_path, kit, name):
    texts = outputs()
    state = state_of(name)
    texts[state] = "\n".join(line for line in texts[state].splitlines() if not line.startswith(f"{name} ="))
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(texts))
    with pytest.raises(study.column.StudyError, match=name):
        study.run(kit, cell_text(kit), column_text(kit), tmp_path, "sf", 1.2, -40, VRWL)


@pytest.mark.parametrize("garbled", ["drop_mv = 7.2.1", "drop_mv = nan", "drop_mv = inf"])
def test_a_garbled_figure_fails(monkeypatch, tmp_path, kit, garbled):
    texts = outputs()
    texts["tran"] = re.sub(r"(?m)^drop_mv = .*$", garbled, texts["tran"])
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(texts))
    with pytest.raises(study.column.StudyError, match="drop_mv"):
        study.run(kit, cell_text(kit), column_text(kit), tmp_path, "sf", 1.2, -40, VRWL)


def test_transient_cut_short_fails(monkeypatch, tmp_path, kit):
    texts = outputs()
    texts["tran"] = texts["tran"].replace("end_s = 5.810000e-08", "end_s = 5.809000e-08")
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(texts))
    with pytest.raises(study.column.StudyError, match="ended"):
        study.run(kit, cell_text(kit), column_text(kit), tmp_path, "sf", 1.2, -40, VRWL)


def test_operating_point_on_the_transient_fallback_fails(monkeypatch, tmp_path, kit):
    log = "Warning: source stepping failed\nTransient op finished successfully\n"
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(outputs(), log))
    with pytest.raises(study.column.StudyError, match="transient fallback"):
        study.run(kit, cell_text(kit), column_text(kit), tmp_path, "sf", 1.2, -40, VRWL)


# ------------------------------------------------------------------------------
#  Limits
# ------------------------------------------------------------------------------

def hold(high=VRWL, low=0.0, rwl=0.0):
    return {"latch_high_min_v": high, "latch_low_max_v": low, "rwl_hold_max_v": rwl}


def test_hold_just_inside_each_limit_passes():
    study.check_hold(hold(VRWL - 0.099, 0.099, 0.049), VRWL, "point")


@pytest.mark.parametrize("figures, match", [(hold(high=VRWL - 0.101), "level shifter"),
                                            (hold(low=0.101), "level shifter"),
                                            (hold(rwl=0.051), "RWL is at")])
def test_hold_just_past_each_limit_fails(figures, match):
    with pytest.raises(study.column.StudyError, match=match):
        study.check_hold(figures, VRWL, "point")


def rows(*values, name="oxide_v"):
    return [{"corner": "tt", "temp": index, name: value} for index, value in enumerate(values)]


def test_driver_oxide_covers_the_column_alone(kit):
    text = column_text(kit)
    pairs = study.driver_pairs(text, study.column_nets(text))
    assert pairs and all("xcell" not in node for pair in pairs for node in pair)
    assert ("xcolumn.d0", "vrwl") in pairs and ("xcolumn.selb0", "xcolumn.mb0") in pairs
    deck = render(kit)
    assert "let driver_oxide_v = 0" in deck and "if gate_v > driver_oxide_v" in deck


def test_oxide_just_past_the_limit_fails(kit):
    row, within = study.oxide_verdict(kit, rows(1.0, kit.OXIDE_LIMIT + 0.001))
    assert not within and row["temp"] == 1
    _, within = study.oxide_verdict(kit, rows(kit.OXIDE_LIMIT, 1.0))
    assert within


def test_worst_picks_the_same_row_in_either_order():
    assert study.worst(rows(1.70, 1.75), "oxide_v")["oxide_v"] == 1.75
    assert study.worst(rows(1.75, 1.70), "oxide_v")["oxide_v"] == 1.75
    assert study.worst(rows(0.2, -0.1, name="undershoot_v"), "undershoot_v", min)["undershoot_v"] == -0.1
    assert study.worst(rows(-0.1, 0.2, name="undershoot_v"), "undershoot_v", min)["undershoot_v"] == -0.1
    with pytest.raises(study.column.StudyError, match="no rows"):
        study.worst([], "oxide_v")


def test_summary_names_the_point_of_each_worst():
    row = {name: 1.0 for name, _ in study.WORST}
    text = study.summary([{**row, "corner": "ss", "temp": -40}, {**row, "drop_mv": 9.0, "corner": "sf", "temp": 85}])
    assert "worst drop_mv = 9 at sf 85 C" in text and "worst oxide_v = 1 at ss -40 C" in text


# ------------------------------------------------------------------------------
#  Row wire
# ------------------------------------------------------------------------------

def test_track_matches_the_drawn_bitcell(kit):
    cell = gc4t_bitcell(kit)
    boxes = [shape.box for shape in cell.shapes if shape.layer == "met1" and shape.net == "RWL"]
    length, width, _ = study.RWL_TRACK[kit.NAME]
    assert len(boxes) == 1
    x1, y1, x2, y2 = boxes[0]
    assert (x2 - x1, y2 - y1) == (pytest.approx(length), pytest.approx(width))
    assert x2 - x1 == pytest.approx(cell.anchors["size"][0])


def test_segment_values(sky130, sg13g2):
    assert study.segment_ohm(sky130) == pytest.approx(1.266, abs=1e-3)
    assert study.segment_ohm(sg13g2) == pytest.approx(1.804, abs=1e-3)


# ------------------------------------------------------------------------------
#  Hand estimates
# ------------------------------------------------------------------------------

def test_pr_junction_takes_the_terminal_on_rwl():
    text = (CASES / "rwl_driver_pr_cell.spice").read_text()
    assert study.pr_junction(text) == (0.3, 2.5, 0.84)
    swapped = text.replace("X0 RWL sn RBL VDD", "X0 RBL sn RWL VDD")
    assert study.pr_junction(swapped) == (0.2, 2.1, 0.84)


def test_pr_junction_reads_unit_suffixes():
    text = (CASES / "rwl_driver_pr_cell.spice").read_text().replace(
        "ad=0.3 pd=2.5 as=0.2 ps=2.1 w=0.84", "ad=0.2856p pd=2.36u as=55.5f ps=0.74u w=0.84u")
    assert study.pr_junction(text) == pytest.approx((0.2856, 2.36, 0.84))
    with pytest.raises(study.column.StudyError, match="not understood"):
        study.pr_junction(text.replace("ad=0.2856p", "ad=0.2856x"))


def test_bsim4_junction_at_its_nominal_temperature():
    card = study.BSIM4_JUNCTION
    thermal = study.BOLTZMANN_EV * (card["tnom"] + study.KELVIN)
    saturation = 0.2 * 1e-12 * card["jss"] + 1.5 * 1e-6 * card["jsws"]
    assert study.bsim4_junction_a(0.2, 1.5, card["tnom"], 0.3) == pytest.approx(
        saturation * math.expm1(0.3 / (card["njs"] * thermal)))
    assert study.bsim4_junction_a(0.2, 1.5, card["tnom"], 0.0) == 0.0


def test_bsim4_junction_falls_steeply_with_temperature():
    hot, cold = (study.bsim4_junction_a(0.2226, 1.37, temp, 0.3) for temp in (85, -40))
    assert 1e4 < hot / cold < 1e8


def test_juncap_junction_against_the_single_device_run():
    # sg13_lv_pmos of the extracted PR, both junctions at 0.05 V forward, fs
    # at 85 C: 9.34e-13 A into the well from ngspice, so 4.67e-13 A each.
    assert study.juncap_junction_a(0.2856, 2.36 - 0.84, 0.84, 85, 0.05) == pytest.approx(4.67e-13, rel=0.1)
    assert study.juncap_junction_a(0.2856, 2.36 - 0.84, 0.84, 85, 0.0) == pytest.approx(0.0, abs=1e-24)


def test_junction_of_an_unknown_kit_fails():
    with pytest.raises(study.column.StudyError, match="nokit"):
        study.junction_a(SimpleNamespace(NAME="nokit"), 0.2, 2.0, 0.84, 27, 0.3)


def test_hand_junction_catches_a_factor_of_two(sky130):
    figures = {"forward_v": 0.48, "junction_na": 0.0}
    figures.update({f"rwl_cell{index}_v": 1.68 for index in range(sizing.ROW_CELLS)})
    text = (CASES / "rwl_driver_pr_cell.spice").read_text()
    hand = study.hand_junction(sky130, text, figures, 1.2, -40)["hand_na"]
    figures["junction_na"] = 2 * hand
    assert study.hand_junction(sky130, text, figures, 1.2, -40)["ratio"] == pytest.approx(2.0)
    figures.update({f"rwl_cell{index}_v": 1.1 for index in range(sizing.ROW_CELLS)})
    with pytest.raises(study.column.StudyError, match="not forward"):
        study.hand_junction(sky130, text, figures, 1.2, -40)


HAND_OUT = {"probe": "i_column_ua = 2.0e+03\nc_column_ff = 4.0e+01",
            "pair": "i_out_ua = 2.2e+03\nc_row_ff = 2.7e+01",
            "step": "step_near_ps = 2.4e+01\nstep_far_ps = 2.5e+01"}


def fake_hand(outputs):
    def run(kit, text, folder, cells=None):
        if "let i_column_ua" in text:
            return outputs["probe"]
        return outputs["step"] if "\ntran " in text else outputs["pair"]
    return run


@pytest.mark.parametrize("part, stdout", [("probe", "i_column_ua = -2.0e+03\nc_column_ff = 4.0e+01"),
                                          ("probe", "i_column_ua = 2.0e+03"),
                                          ("pair", "i_out_ua = 2.2e+03\nc_row_ff = 0"),
                                          ("step", "step_near_ps = 2.4e+01")])
def test_hand_rise_rejects_bad_figures(monkeypatch, tmp_path, kit, part, stdout):
    monkeypatch.setattr(study.column, "ngspice", fake_hand({**HAND_OUT, part: stdout}))
    with pytest.raises(study.column.StudyError):
        study.hand_rise(kit, cell_text(kit), column_text(kit), tmp_path, "sf", 1.2, -40, VRWL)


def test_hand_rise_is_two_time_constants(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", fake_hand(HAND_OUT))
    hand = study.hand_rise(kit, cell_text(kit), column_text(kit), tmp_path, "sf", 1.2, -40, VRWL)
    assert hand["r_on_ohm"] == pytest.approx(VRWL / 2 / 2e-3)
    assert hand["hand_near_ps"] == pytest.approx(2.2 * hand["r_on_ohm"] * 40e-3)
    elmore = study.segment_ohm(kit) * 27 / 18 * 18 * 19 / 2 * 1e-3
    assert hand["hand_far_ps"] == pytest.approx(hand["hand_near_ps"] + 2.2 * elmore)
    assert hand["step_near_ratio"] == pytest.approx(24 / (2.2 * VRWL / 2 / 2.2e-3 * 27e-3))


def test_probe_holds_the_selected_output_at_half_swing(kit):
    text = op_deck(kit, "probe")
    assert re.search(rf"^vprobe rwl0 0 dc {VRWL / 2:.4f} ac 1$", text, re.M)
    assert re.search(r"^vsel0 sel0 0 \{vdd\}$", text, re.M)
    assert "\nop\n" in text and "\nac lin 1 1meg 1meg\n" in text


def test_step_deck_drives_the_gate_into_the_wired_row(kit):
    text = study.step_deck(kit, cell_text(kit), "sf", 1.2, -40, VRWL)
    assert re.search(r"^vd d 0 pwl\(", text, re.M) and not re.search(r"^vrow ", text, re.M)
    assert len(re.findall(r"^rseg\d+ ", text, re.M)) == sizing.ROW_CELLS
    assert re.search(r"^xcell17 vdd vdd 0 rwlc17 ", text, re.M)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_unknown_kit_fails(capsys):
    assert study.main(["--kit", "nokit", "--schematic"]) == 1
    assert "'nokit'" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    assert study.main(["--kit", "sky130", "--schematic", "--signoff", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no extracted gc4t_bitcell" in capsys.readouterr().err
