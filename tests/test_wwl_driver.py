# ==============================================================================
#  test_wwl_driver.py   write word-line driver sizing, slices and study
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wwl_driver_study as study
from conftest import stand_in_cell
from rhomemtile.cells.wwl_driver import SLICES, wwl_driver, wwl_driver_cap, wwl_driver_ports, wwl_driver_slice
from rhomemtile.checks.taps import check_gds
from rhomemtile.description import DescriptionError, netlist, write_gds
from rhomemtile.floorplan import pitches
from rhomemtile.sizing import wwl_driver as sizing

CASES = Path(__file__).resolve().parent / "cases"

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

def test_every_device_has_a_size(kit):
    sizes = sizing.driver_sizes(kit.NAME)
    fingers = sizing.driver_fingers(kit.NAME)
    assert set(sizes) == {device[0] for device in sizing.DEVICES} == set(fingers)
    for name, (w, l) in sizes.items():
        assert w / fingers[name] >= kit.W_MIN and l >= kit.L_MIN, name


def test_level_shifter_topology():
    devices = {device[0]: device[1:] for device in sizing.DEVICES}
    assert devices["pshift"] == ("pmos", "m", "selb", "VDD", "VDD")
    assert devices["pcasc"] == ("pmos", "gn", "VNEG", "m", "VDD")
    assert devices["nshift"] == ("nmos", "gn", "selb", "VNEG", "VNEG")
    for name, (kind, drain, gate, source, body) in devices.items():
        if kind == "nmos" and source == "VNEG":
            assert body == "VNEG", name


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        sizing.driver_sizes("nokit")
    with pytest.raises(ValueError, match="nokit"):
        sizing.driver_fingers("nokit")


def test_edge_estimate():
    assert sizing.edge_estimate_ps(1000, 10) == pytest.approx(22.0)
    with pytest.raises(ValueError):
        sizing.edge_estimate_ps(1000, -1)
    with pytest.raises(ValueError):
        sizing.edge_estimate_ps(0, 10)


# ------------------------------------------------------------------------------
#  Slice, caps and the column of four
# ------------------------------------------------------------------------------

def test_slice_is_one_row_high(kit):
    piece = wwl_driver_slice(kit)
    assert piece.anchors["size"][1] == pytest.approx(pitches(kit)["row"])
    assert piece.ports == ["SELE", "SELO", "WWLE", "WWLO", "VDD", "VNEG", "GND"]
    assert wwl_driver_cap(kit).anchors["size"][0] == pytest.approx(piece.anchors["size"][0])


def test_slice_devices_add_up_to_the_sizing(kit):
    sizes = sizing.driver_sizes(kit.NAME)
    fingers = sizing.driver_fingers(kit.NAME)
    drawn = wwl_driver_slice(kit).devices
    for half in "EO":
        for name, (w, l) in sizes.items():
            parts = [d for d in drawn if re.fullmatch(rf"{name}{half}\d?", d.name)]
            assert len(parts) == fingers[name], (name, half)
            assert sum(d.w for d in parts) == pytest.approx(w), (name, half)
            assert {d.l for d in parts} == {l}, (name, half)


def test_slice_devices_keep_their_nets(kit):
    devices = {d.name: d for d in wwl_driver_slice(kit).devices}
    for half in "EO":
        gn, selb = f"gn{half}", f"selb{half}"
        assert {devices[f"pcasc{half}{i}"].gate for i in range(2)} == {"VNEG"}
        assert {devices[f"pshift{half}{i}"].gate for i in range(2)} == {selb}
        assert devices[f"nshift{half}"].gate == selb and gn in (devices[f"nshift{half}"].drain,
                                                                 devices[f"nshift{half}"].source)
        outputs = [d for name, d in devices.items() if re.fullmatch(rf"(pout|nout){half}\d?", name)]
        assert {d.gate for d in outputs} == {gn}
        assert all(f"WWL{half}" in (d.drain, d.source) for d in outputs)


def test_column_has_every_port_with_a_pin(kit):
    cell = wwl_driver(kit)
    assert cell.ports == wwl_driver_ports()
    assert {pin.name for pin in cell.pins} == set(cell.ports)
    text = netlist(cell)
    assert text.count(f" {kit.NMOS} ") + text.count(f" {kit.PMOS} ") == SLICES * len(wwl_driver_slice(kit).devices)


def test_wwl_pins_sit_on_the_bitcell_tracks(kit):
    from rhomemtile.cells.bitcells import gc4t_bitcell
    cell = wwl_driver_slice(kit)
    tracks = {"WWLE": gc4t_bitcell(kit).anchors["wwl_even"][1], "WWLO": gc4t_bitcell(kit).anchors["wwl_odd"][1]}
    for name, y in tracks.items():
        pin = next(pin for pin in cell.pins if pin.name == name)
        assert pin.layer == "met3"
        assert (pin.box[1] + pin.box[3]) / 2 == pytest.approx(y)
        assert pin.box[2] == pytest.approx(cell.anchors["size"][0])


def test_column_passes_the_tap_ring_check(kit, tmp_path):
    path = tmp_path / "wwl_driver.gds"
    write_gds(wwl_driver(kit), path)
    name, regions = check_gds(path, kit.NAME)
    assert name == "wwl_driver" and regions >= SLICES * 8


def test_isolated_devices_sit_over_the_deep_well(kit):
    cell = wwl_driver_slice(kit)
    deep = [shape.box for shape in cell.shapes if shape.layer == "dnwell"]
    assert len(deep) == 1
    x1, _, x2, _ = deep[0]
    for device in cell.devices:
        gates = [s for s in cell.shapes if s.layer == "poly" and s.net == device.gate]
        assert gates, device.name
    nmos_on_vneg = [d for d in cell.devices if d.kind == "nmos" and d.body == "VNEG"]
    assert len(nmos_on_vneg) == 2 * (1 + sizing.driver_fingers(kit.NAME)["nout"])
    diffusion = [s.box for s in cell.shapes if s.layer == "diff"]
    inside = [box for box in diffusion if x1 < box[0] and box[2] < x2]
    outside = [box for box in diffusion if box[2] <= x1 or box[0] >= x2]
    assert len(inside) + len(outside) == len(diffusion), "a diffusion straddles the deep well"


def test_a_device_too_wide_for_the_row_fails(monkeypatch, kit):
    sizes = {name: list(value) for name, value in sizing.SIZES[kit.NAME].items()}
    sizes["nout"] = (4.0, sizes["nout"][1], 1)
    monkeypatch.setitem(sizing.SIZES, kit.NAME, sizes)
    with pytest.raises(DescriptionError, match="no room for its gate contact"):
        wwl_driver_slice(kit)


def test_odd_pout_fingers_fail(monkeypatch, kit):
    sizes = dict(sizing.SIZES[kit.NAME])
    w, l, _ = sizes["pout"]
    sizes["pout"] = (w, l, 3)
    monkeypatch.setitem(sizing.SIZES, kit.NAME, sizes)
    with pytest.raises(DescriptionError, match="even number of fingers"):
        wwl_driver_slice(kit)


# ------------------------------------------------------------------------------
#  Study deck
# ------------------------------------------------------------------------------

def cell_text(kit):
    return stand_in_cell(kit, [("WWLP", "sn", 2e-17)])


def column_text(kit):
    return study.own_ground(netlist(wwl_driver(kit)))


def test_deck_fields_filled(kit):
    text = study.deck(kit, cell_text(kit), column_text(kit), "ss", 1.08, -40)
    assert "{{" not in text and "}}" not in text
    assert "set num_threads=1" in text
    assert re.search(r"^xcolumn sele0 sele1 .* vdd vneg vss wwl_driver$", text, re.M)


def test_rows_load_both_tracks(kit):
    text = study.deck(kit, cell_text(kit), column_text(kit), "tt", 1.2, 85)
    for row in range(study.ROWS):
        even = re.findall(rf"^xr{row}e\d+ (.*)$", text, re.M)
        odd = re.findall(rf"^xr{row}o\d+ (.*)$", text, re.M)
        assert len(even) == sizing.HALF_ROW_CELLS["E"] and len(odd) == sizing.HALF_ROW_CELLS["O"]
        assert set(even) == {f"0 wwle{row} 0 0 vcell 0 wwlo{row} gc4t_bitcell"}
        assert set(odd) == {f"0 wwlo{row} 0 0 vcell 0 wwle{row} gc4t_bitcell"}


def test_only_the_targets_are_pulsed(kit):
    text = study.deck(kit, cell_text(kit), column_text(kit), "tt", 1.2, 85)
    pulsed = set(re.findall(r"^v(sel\w\d) \S+ 0 pwl", text, re.M))
    assert pulsed == {f"sel{target}" for target, _ in study.TARGETS}
    assert len(re.findall(r"^vsel\w\d \S+ 0 0$", text, re.M)) == 2 * study.ROWS - len(study.TARGETS)


def test_oxide_pairs_cover_column_and_cells(kit):
    text = study.deck(kit, cell_text(kit), column_text(kit), "tt", 1.2, 85)
    assert "vecmax(abs(v(xcolumn.s1_gne) - v(vneg)))" in text
    assert "vecmax(abs(v(xr0e0.sn) - v(vcell)))" in text


def test_own_ground_renames_only_the_column_port():
    text = ".subckt wwl_driver A GND\nX0 a GND GND GND nmos w=1 l=1\nX1 a GNDX b#GND GND nmos\n.ends\n" \
           ".subckt other GND\nX0 GND GND GND GND nmos\n.ends\n"
    renamed = study.own_ground(text)
    assert ".subckt wwl_driver A VSSD" in renamed
    assert "X0 a VSSD VSSD VSSD nmos" in renamed and "GNDX b#GND VSSD" in renamed
    assert ".subckt other GND\nX0 GND GND GND GND" in renamed


def test_column_with_other_ports_fails(kit):
    text = column_text(kit).replace(" WWLO3 VDD", " WWLOX VDD", 1)
    with pytest.raises(study.column.StudyError, match="ports"):
        study.deck(kit, cell_text(kit), text, "tt", 1.2, 85)


def test_cell_with_other_ports_fails(kit):
    text = cell_text(kit).replace("WBL WWL RBL RWL VDD GND WWLP", "WBL WWL RBL RWL VDD GND")
    with pytest.raises(study.column.StudyError, match="ports"):
        study.deck(kit, text, column_text(kit), "tt", 1.2, 85)


def test_hold_deck_is_an_operating_point_per_driver(kit):
    text = study.hold_deck(kit, cell_text(kit), column_text(kit), "ff", 1.32, 85)
    assert "\nop\n" in text and "tran " not in text
    assert f"abs(i(vneg)) * 1e9 / {2 * study.ROWS}" in text
    assert ".option rshunt=1e+14" in text


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def good_stdout():
    lines = [f"end_s = {study.TSTOP:.12e}"]
    for target, _ in study.TARGETS:
        lines += [f"{target}_{edge} = 1.0e+02" for edge in study.EDGES]
    lines += ["vneg_select_na = 2.0e+02", "idle_v = 7.0e-02", "oxide_v = 1.78"]
    return "\n".join(lines)


HOLD_OUT = "hold_vdd_na = 1.3e+00\nhold_vneg_na = 1.2e+00\nhold_gnd_na = 1.0e-03"


def fake_ngspice(transient, hold, log=""):
    def run(kit, text, folder, cells=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text(log)
        return hold if "\nop\n" in text else transient
    return run


def test_figures_parsed(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(good_stdout(), HOLD_OUT))
    figures = study.run(kit, cell_text(kit), column_text(kit), tmp_path, "tt", 1.2, 85)
    assert figures["oxide_v"] == pytest.approx(1.78)
    assert figures["hold_vneg_na"] == pytest.approx(1.2)


@pytest.mark.parametrize("name", study.FIGURES + study.HOLD)
def test_a_missing_figure_fails(monkeypatch, tmp_path, kit, name):
    transient = "\n".join(line for line in good_stdout().splitlines() if not line.startswith(f"{name} ="))
    hold = "\n".join(line for line in HOLD_OUT.splitlines() if not line.startswith(f"{name} ="))
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(transient, hold))
    with pytest.raises(study.column.StudyError, match=name):
        study.run(kit, cell_text(kit), column_text(kit), tmp_path, "tt", 1.2, 85)


def test_transient_cut_short_fails(monkeypatch, tmp_path, kit):
    stdout = good_stdout().replace(f"{study.TSTOP:.12e}", "5e-09")
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(stdout, HOLD_OUT))
    with pytest.raises(study.column.StudyError, match="ended"):
        study.run(kit, cell_text(kit), column_text(kit), tmp_path, "tt", 1.2, 85)


def test_hold_on_the_transient_fallback_fails(monkeypatch, tmp_path, kit):
    log = "Warning: source stepping failed\nTransient op finished successfully\n"
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice(good_stdout(), HOLD_OUT, log))
    with pytest.raises(study.column.StudyError, match="transient fallback"):
        study.run(kit, cell_text(kit), column_text(kit), tmp_path, "tt", 1.2, 85)


# ------------------------------------------------------------------------------
#  Second calculation of oxide_v
# ------------------------------------------------------------------------------

def test_scan_reads_every_terminal_and_both_signs():
    vectors = study.read_raw(CASES / "oxide_scan_raw.txt")
    assert study.scan_oxide(vectors, [("g", ["d", "s", "b"])]) == pytest.approx(1.85)
    assert study.scan_oxide(vectors, [("g", ["s", "b"])]) == pytest.approx(1.8)


def test_scan_picks_the_largest_in_either_order():
    vectors = study.read_raw(CASES / "oxide_scan_raw.txt")
    small, large = ("b", ["s"]), ("g", ["d"])
    assert study.scan_oxide(vectors, [small, large]) == study.scan_oxide(vectors, [large, small])
    assert study.scan_oxide(vectors, [small, large]) == pytest.approx(1.85)


def test_scan_counts_ground_terminals():
    vectors = study.read_raw(CASES / "oxide_scan_raw.txt")
    assert study.scan_oxide(vectors, [("g", ["0"])]) == pytest.approx(1.3)
    assert study.scan_oxide(vectors, [("0", ["s"])]) == pytest.approx(0.5)


def test_scan_without_a_vector_fails():
    vectors = study.read_raw(CASES / "oxide_scan_raw.txt")
    with pytest.raises(study.column.StudyError, match="v\\(x\\)"):
        study.scan_oxide(vectors, [("g", ["x"])])


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(study.column.StudyError, match="no raw file"):
        study.read_raw(tmp_path / "none.raw")
    text = (CASES / "oxide_scan_raw.txt").read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\n", 3)[0])
    with pytest.raises(study.column.StudyError, match="numbers"):
        study.read_raw(tmp_path / "short.raw")
    (tmp_path / "header.raw").write_text(text.replace("No. Points:", "Points:"))
    with pytest.raises(study.column.StudyError, match="not an ASCII raw file"):
        study.read_raw(tmp_path / "header.raw")


def test_excursions_compare_each_point_with_its_own_rails():
    vectors = study.read_raw(CASES / "oxide_scan_raw.txt")
    under, over = study.excursions(vectors, "g", "s", "b")
    assert under == pytest.approx(0.1) and over == pytest.approx(0.2)
    under, over = study.excursions(vectors, "d", "g", "g")
    assert under == pytest.approx(0.1) and over == pytest.approx(1.85)
    with pytest.raises(study.column.StudyError, match="v\\(x\\)"):
        study.excursions(vectors, "x", "s", "b")


def test_device_terminals_follow_the_instance(kit):
    devices = study.device_terminals(column_text(kit), study.DRIVER, "xcolumn", study.column_nets(column_text(kit)))
    assert len(devices) == SLICES * len(wwl_driver_slice(kit).devices)
    gates = {gate for gate, _ in devices}
    assert "xcolumn.s0_gne" in gates and "sele0" in gates and "vneg" in gates
    with pytest.raises(study.column.StudyError, match="no devices"):
        study.device_terminals(column_text(kit), "nocell", "x", ())


# ------------------------------------------------------------------------------
#  Hand estimate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stdout", ["i_out_ua = -3.4e+02\nc_wwl_ff = 1.0e+01",
                                    "i_out_ua = 3.4e+02\nc_wwl_ff = 0",
                                    "c_wwl_ff = 1.0e+01"])
def test_hand_estimate_rejects_bad_figures(monkeypatch, tmp_path, kit, stdout):
    monkeypatch.setattr(study.column, "ngspice", lambda *args: stdout)
    with pytest.raises(study.column.StudyError):
        study.hand_fall(kit, cell_text(kit), column_text(kit), tmp_path, "tt", 1.2, 85, False)


def test_hand_estimate_is_two_time_constants(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice",
                        lambda *args: "i_out_ua = 3.4e+02\nc_wwl_ff = 1.0e+01\nstep_fall_ps = 5.0e+01")
    hand = study.hand_fall(kit, cell_text(kit), column_text(kit), tmp_path, "tt", 1.2, 85, False)
    swing = kit.OXIDE_LIMIT - kit.VNEG_MARGIN
    assert hand["r_on_ohm"] == pytest.approx(swing / 2 / 340e-6)
    assert hand["hand_ps"] == pytest.approx(2.2 * hand["r_on_ohm"] * 10e-3)
    assert hand["stepped_ratio"] == pytest.approx(50.0 / hand["hand_ps"])


def test_stepped_deck_drives_the_gate_and_not_the_line(kit):
    text = study.step_deck(kit, cell_text(kit), "tt", 1.2, 85)
    assert re.search(r"^vgn gn 0 pwl\(", text, re.M)
    assert not re.search(r"^vwwl ", text, re.M)
    assert "tran 1p 4n" in text and "step_fall_ps" in text


def test_hand_deck_loads_one_track(kit):
    text = study.hand_deck(kit, cell_text(kit), "tt", 1.2, 85)
    assert len(re.findall(r"^xcell\d+ 0 wwl 0 0 vdd 0 vdd ", text, re.M)) == sizing.HALF_ROW_CELLS["E"]
    assert len(re.findall(r"^xpass\d+ 0 vdd 0 0 vdd 0 wwl ", text, re.M)) == sizing.HALF_ROW_CELLS["O"]
