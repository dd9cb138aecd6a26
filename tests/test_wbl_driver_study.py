# ==============================================================================
#  test_wbl_driver_study.py   write bit-line driver study runner
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wbl_driver_study as study
from conftest import stand_in_cell
from rhomemtile.kits import model_library
from rhomemtile.sizing import wbl_driver as sizing

CASES = Path(__file__).resolve().parent / "cases"
StudyError = study.column.StudyError

# ------------------------------------------------------------------------------
#  Stand-in cell, slice and driver row
# ------------------------------------------------------------------------------

def cell_text(kit):
    return stand_in_cell(kit, [("GND", "WBL", 4e-17), ("WBL", "WWL", 1.7e-16), ("GND", "RBL", 5e-17)])


def predischarge_text(kit):
    text = (CASES / f"rbl_predischarge_{kit.NAME}.spice").read_text()
    return text.replace(".ends", "Cw0 GND WBL0 2e-16\nCw1 PC WBL0 6e-17\n.ends")


def driver_text(kit):
    return study.driver_netlist(kit, None, "schematic")


def netlists(kit, driver=None, predischarge=None, cell=None):
    return study.Netlists(cell or cell_text(kit), driver or driver_text(kit), predischarge or predischarge_text(kit))


def render(kit, stored=0, **changes):
    return study.deck(kit, netlists(kit, **changes), "ss", 1.08, -40, stored)


def pwl_points(text, source):
    """(time in s, level) pairs of one PWL source of a rendered deck, continuation lines included."""
    match = re.search(rf"^{source}\s+\S+\s+0 pwl\((.*?)\)$", text, re.M | re.S)
    fields = match.group(1).replace("\n+", " ").split()
    times = [float(value.rstrip("n")) * 1e-9 for value in fields[::2]]
    return list(zip(times, fields[1::2]))


def level_at(points, time):
    """The level a PWL holds at `time`, away from its edges."""
    return [level for at, level in points if at <= time][-1]


# ------------------------------------------------------------------------------
#  Rendering
# ------------------------------------------------------------------------------

def test_deck_fields_filled(kit):
    text = render(kit)
    assert "{{" not in text and "}}" not in text
    assert "set num_threads=1" in text and ".option seed=1" in text
    assert ".ic" not in text and "uic" not in text
    assert re.search(r"^xcolumn d0 0 0 0 wbl0 wbl1 wbl2 wbl3 0 0 0 0 we vdd vss wbl_driver$", text, re.M)
    assert re.search(r"^stop after \d+$", text, re.M)
    assert re.search(r"^tran 0\.0010n \S+ 0 0\.0050n$", text, re.M)


def test_column_is_a_chain_of_cells_on_the_track(kit):
    text = render(kit)
    segment = f"{study.segment_ohm(kit):.4f}"
    resistors = re.findall(r"^rseg(\d+) (\S+) (\S+) (\S+)$", text, re.M)
    assert len(resistors) == sizing.COLUMN_CELLS == 18
    assert resistors[0][1:] == ("wbl0", "wblc0", segment)
    assert all(r[1:] == (f"wblc{int(r[0]) - 1}", f"wblc{r[0]}", segment) for r in resistors[1:])
    cells = re.findall(r"^xcell(\d+) (.*)$", text, re.M)
    assert [nets for _, nets in cells] == [f"wblc{index} wwl 0 0 vdd 0 vdd gc4t_bitcell" for index in range(18)]


def test_segment_from_the_track(sky130, sg13g2):
    assert study.segment_ohm(sky130) == pytest.approx(2.535 / 0.280 * 0.125)
    assert study.segment_ohm(sg13g2) == pytest.approx(2.635 / 0.200 * 0.088)


def test_slice_carries_wbl0_with_its_rbls_on_ground(kit):
    text = render(kit)
    assert re.search(r"^xpredischarge 0 0 0 0 wbl0 0 0 0 vdd 0 rbl_predischarge$", text, re.M)


@pytest.mark.parametrize("stored", [0, 1])
def test_cells_written_then_four_edges_with_wwl_idle(kit, stored):
    text = render(kit, stored)
    times = study.timing()
    data, enable, wwl = (pwl_points(text, name) for name in ("vd", "vwe", "vwwl"))

    low = [time for time, level in wwl if level == "{vneg}"]
    assert len(low) == 2 and level_at(enable, low[0]) == "{vdd}"
    assert level_at(data, low[0]) == ("{vdd}" if stored else "0")
    assert wwl[-1][1] == "{vdd}" and wwl[-1][0] < times["we_start"]

    # D and WE before and after each measured edge
    expected = {"we_start": (("{vdd}", "0"), ("{vdd}", "{vdd}")), "data_fall": (("{vdd}", "{vdd}"), ("0", "{vdd}")),
                "data_rise": (("0", "{vdd}"), ("{vdd}", "{vdd}")), "we_release": (("{vdd}", "{vdd}"), ("{vdd}", "0"))}
    for name, (before, after) in expected.items():
        assert (level_at(data, times[name] - 1e-12), level_at(enable, times[name] - 1e-12)) == before
        assert (level_at(data, times[name] + 21e-12), level_at(enable, times[name] + 21e-12)) == after
    assert times["stop"] - times["we_release"] == pytest.approx(study.EDGE_SPACING)


def test_measures_stay_inside_their_edge(kit):
    text = render(kit)
    times = study.timing()
    for name, source, into, out in study.EDGES:
        lines = re.findall(rf"^meas tran {name}_\w+ when v\((\S+)\)=\S+ (\w+)=1 from=(\S+) to=(\S+)$", text, re.M)
        assert len(lines) == 4
        assert lines[0][:2] == (source, into)
        assert {line[:2] for line in lines[1:]} == {("wblc17", out)}
        for line in lines:
            assert (float(line[2]), float(line[3])) == pytest.approx((times[name], times[name] + study.EDGE_SPACING))


def test_ninety_percent_levels_follow_the_direction(kit):
    text = render(kit)
    assert "meas tran data_rise_90 when v(wblc17)=0.9720 rise=1" in text
    assert "meas tran data_fall_90 when v(wblc17)=0.1080 fall=1" in text
    assert "meas tran we_start_90 when v(wblc17)=0.9720 rise=1" in text
    assert "meas tran we_release_90 when v(wblc17)=0.1080 fall=1" in text


def test_oxide_probe_is_the_driver_over_the_measured_edges(kit):
    text = render(kit)
    probes = re.findall(r"^let gate_v = (.*)$", text, re.M)
    assert probes and all(probe.startswith("vecmax(measured * abs(") for probe in probes)
    assert "vecmax(measured * abs(v(xcolumn.wblb0) - v(wbl0)))" in probes
    assert not any("xcell" in probe for probe in probes)
    assert re.search(rf"^let measured = time ge {study.timing()['we_start']:.12e}$", text, re.M)


def test_state_read_at_the_first_edge(kit):
    text = render(kit)
    at = f"{study.timing()['we_start']:.12e}"
    assert len(re.findall(rf"^meas tran sn\d+ find v\(xcell\d+\.sn\) at={at}$", text, re.M)) == 18
    assert f"meas tran inner_far_v find v(xcell17.bn) at={at}" in text


# ------------------------------------------------------------------------------
#  Ports and netlists
# ------------------------------------------------------------------------------

def test_driver_wiring_follows_the_sizing_ports():
    nets = study.driver_wiring()
    assert list(nets) == [port if port != "GND" else "VSSD" for port in sizing.row_ports()]
    assert nets["D0"] == "d0" and nets["WBL0"] == "wbl0" and nets["D3"] == "0" and nets["SO2"] == "0"


def test_driver_ports_in_another_order_are_wired_by_name(kit):
    ports = " ".join(sizing.row_ports()).replace("GND", "VSSD")
    shuffled = ports.split()[::-1]
    driver = driver_text(kit).replace(ports, " ".join(shuffled), 1)
    text = render(kit, driver=driver)
    nets = study.driver_wiring()
    assert re.search(rf"^xcolumn {' '.join(nets[port] for port in shuffled)} wbl_driver$", text, re.M)


@pytest.mark.parametrize("change", [("SO3 ", ""), (" WE ", " WEN "), ("VSSD\n", "VSSD VNEG\n"), ("D0 D1", "D1 D1")])
def test_driver_with_other_ports_fails(kit, change):
    driver = driver_text(kit).replace(*change, 1)
    with pytest.raises(StudyError, match="wbl_driver has ports"):
        render(kit, driver=driver)


def test_hierarchical_driver_fails(kit):
    driver = driver_text(kit).replace(".ends", "Xslice D0 WBL0 WE VDD VSSD wbl_driver_slice\n.ends")
    with pytest.raises(StudyError, match="flat netlist"):
        render(kit, driver=driver)


@pytest.mark.parametrize("change", [("WBL0 WBL1", "WBL1"), ("PC GND", "PC VDD GND")])
def test_predischarge_with_other_ports_fails(kit, change):
    with pytest.raises(StudyError, match="rbl_predischarge has ports"):
        render(kit, predischarge=predischarge_text(kit).replace(*change, 1))


def test_own_ground_renames_only_the_driver():
    text = ".subckt wbl_driver D0 GND\nX0 a D0 GND GND nmos\n.ends\n.subckt other GND\nX0 GND GND GND GND nmos\n.ends\n"
    renamed = study.own_ground(text)
    assert ".subckt wbl_driver D0 VSSD\nX0 a D0 VSSD VSSD nmos" in renamed
    assert ".subckt other GND\nX0 GND GND GND GND" in renamed


def test_missing_netlists_fail(kit, tmp_path, monkeypatch):
    with pytest.raises(StudyError, match="no wbl_driver netlist; run signoff"):
        study.driver_netlist(kit, tmp_path, "extracted")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(StudyError, match="no wbl_driver netlist; run make"):
        study.driver_netlist(kit, tmp_path, "built")
    with pytest.raises(StudyError, match="no wbl_driver netlist source"):
        study.driver_netlist(kit, tmp_path, "drawn")


def test_extracted_driver_is_read_from_signoff(kit, tmp_path):
    netlists_folder = tmp_path / f"gc_{kit.NAME}" / "netlists"
    netlists_folder.mkdir(parents=True)
    (netlists_folder / "wbl_driver.spice").write_text(sizing.schematic(kit))
    assert ".subckt wbl_driver" in study.driver_netlist(kit, tmp_path, "extracted")
    assert " VSSD" in study.driver_netlist(kit, tmp_path, "extracted").splitlines()[0]


def signoff_with(kit, folder, names):
    netlists_folder = folder / f"gc_{kit.NAME}" / "netlists"
    netlists_folder.mkdir(parents=True)
    texts = {"gc4t_bitcell": cell_text(kit), "rbl_predischarge": predischarge_text(kit)}
    for name in names:
        (netlists_folder / f"{name}.spice").write_text(texts[name])


@pytest.mark.parametrize("present, message", [((), "no extracted gc4t_bitcell"),
                                              (("gc4t_bitcell",), "no rbl_predischarge netlist")])
def test_study_without_its_load_fails(kit, tmp_path, capsys, present, message):
    signoff_with(kit, tmp_path, present)
    argv = ["--kit", kit.NAME, "--schematic", "--signoff", str(tmp_path), "--out", str(tmp_path / "out")]
    assert study.main(argv) == 1
    assert message in capsys.readouterr().err


def test_unknown_kit_fails(capsys):
    assert study.main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_write_device_is_the_one_on_wbl(kit):
    terminals, model, _, inner = study.write_device(cell_text(kit))
    assert terminals == ("bn", "WWL", "WBL", "VDD") and model == kit.PMOS and inner == "bn"
    two = cell_text(kit).replace("X1 GND sn bn", "X1 WBL sn bn")
    with pytest.raises(StudyError, match="2 devices on WBL"):
        study.write_device(two)
    none = cell_text(kit).replace("X3 bn WWL WBL", "X3 bn WWL WWL")
    with pytest.raises(StudyError, match="0 devices on WBL"):
        study.write_device(none)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def stdout(**changes):
    values = {"end_s": study.timing()["stop"], "steps": 6123, "sn_low_v": 0.46, "sn_high_v": 0.47,
              "inner_far_v": 0.64, "under_v": 0.038, "over_v": 0.022, "oxide_v": 1.28}
    for index, (name, *_) in enumerate(study.EDGES):
        values.update({f"{name}_half_ps": 300.0 + index, f"{name}_90_ps": 600.0 + index,
                       f"{name}_edge_ps": 500.0 + index})
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


def run_with(monkeypatch, tmp_path, kit, text, stored=0, vdd=1.08):
    monkeypatch.setattr(study.column, "ngspice", lambda *args: text)
    return study.run(kit, netlists(kit), tmp_path, "ss", vdd, -40, stored)


def test_figures_parsed(monkeypatch, tmp_path, kit):
    figures = run_with(monkeypatch, tmp_path, kit, stdout())
    assert figures["data_rise_half_ps"] == 302.0 and figures["we_release_90_ps"] == 603.0
    assert figures["data_half_ps"] == 302.0 and figures["data_half_edge"] == "data_rise"
    assert figures["we_90_ps"] == 603.0 and figures["we_90_edge"] == "we_release"


@pytest.mark.parametrize("name", study.FIGURES)
def test_a_missing_figure_fails(monkeypatch, tmp_path, kit, name):
    with pytest.raises(StudyError, match=name):
        run_with(monkeypatch, tmp_path, kit, stdout(**{name: None}))


@pytest.mark.parametrize("garbled", ["1.2.3", "nan", "inf"])
def test_a_garbled_figure_fails(monkeypatch, tmp_path, kit, garbled):
    with pytest.raises(StudyError, match="data_rise_90_ps"):
        run_with(monkeypatch, tmp_path, kit, stdout(data_rise_90_ps=garbled))


def test_an_unparsed_line_leaves_its_figure_missing(monkeypatch, tmp_path, kit):
    text = stdout().replace("we_start_half_ps = 300.0", "we_start_half_ps = 300.0 ps")
    with pytest.raises(StudyError, match="no figure we_start_half_ps"):
        run_with(monkeypatch, tmp_path, kit, text)


def test_transient_cut_short_fails(monkeypatch, tmp_path, kit):
    with pytest.raises(StudyError, match="transient ended"):
        run_with(monkeypatch, tmp_path, kit, stdout(end_s=study.timing()["stop"] * 0.99))


def test_failed_measure_fails(kit, tmp_path, monkeypatch):
    log = "Error: measure  we_start_10  when(WHEN) : out of interval\n"

    def failing(kit, text, folder, cells=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        raise StudyError(f"{folder}: ngspice exited with 0\n{log}")

    monkeypatch.setattr(study.column, "ngspice", failing)
    with pytest.raises(StudyError, match="out of interval"):
        study.run(kit, netlists(kit), tmp_path, "ss", 1.08, -40)


@pytest.mark.parametrize("stored, name, offset, holds", [
    (0, "sn_high_v", -1e-4, True), (0, "sn_high_v", +1e-4, False),
    (1, "sn_low_v", +1e-4, True), (1, "sn_low_v", -1e-4, False)])
def test_state_just_either_side_of_its_level(monkeypatch, tmp_path, kit, stored, name, offset, holds):
    level = study.STATE_LEVEL * 1.08 + offset
    changes = {"sn_low_v": level, "sn_high_v": level}
    if holds:
        assert run_with(monkeypatch, tmp_path, kit, stdout(**changes), stored)["steps"] == 6123
    else:
        with pytest.raises(StudyError, match=f"do not all hold '{stored}'"):
            run_with(monkeypatch, tmp_path, kit, stdout(**changes), stored)


@pytest.mark.parametrize("rise, fall, edge", [(410.0, 400.0, "data_rise"), (400.0, 410.0, "data_fall")])
def test_slowest_data_edge_in_both_orders(rise, fall, edge):
    figures = {name: 1.0 for names in study.SLOWEST.values() for name in names}
    figures.update(data_rise_half_ps=rise, data_fall_half_ps=fall)
    found = study.slowest(figures)
    assert found["data_half_ps"] == 410.0 and found["data_half_edge"] == edge


@pytest.mark.parametrize("start, release, edge", [(210.0, 200.0, "we_start"), (200.0, 210.0, "we_release")])
def test_slowest_enable_edge_in_both_orders(start, release, edge):
    figures = {name: 1.0 for names in study.SLOWEST.values() for name in names}
    figures.update(we_start_90_ps=start, we_release_90_ps=release)
    found = study.slowest(figures)
    assert found["we_90_ps"] == 210.0 and found["we_90_edge"] == edge


@pytest.mark.parametrize("first, second", [(1113.0, 610.0), (610.0, 1113.0)])
def test_summary_takes_the_worst_point_in_both_orders(first, second):
    rows = []
    for corner, value in (("ss", first), ("sf", second)):
        row = {"corner": corner, "temp": -40, "oxide_v": 1.3}
        row.update({name: value for name in study.SLOWEST})
        row.update({name.replace("_ps", "_edge"): "data_rise" for name in study.SLOWEST})
        rows.append(row)
    text = study.summary(rows)
    corner = "ss" if first > second else "sf"
    assert f"worst data_half_ps = 1113 at {corner} -40 C, data_rise" in text


# ------------------------------------------------------------------------------
#  Hand estimate
# ------------------------------------------------------------------------------

STAGES = {"pull_data": {"i_on_ua": 7.3, "c_driver_ff": 0.9, "c_cell_devices_ff": 4.4},
          "pull_rest": {"i_on_ua": 7.3, "c_driver_ff": 1.8, "c_cell_devices_ff": 4.4},
          "pull_down": {"i_on_ua": -30.6, "c_driver_ff": 1.6, "c_cell_devices_ff": 4.4}}
WIRING = {"c_cells_wiring_ff": 11.1, "c_slice_wiring_ff": 0.3}


def edge_figures():
    figures = {}
    for name, *_ in study.EDGES:
        figures.update({f"{name}_half_ps": 1000.0, f"{name}_edge_ps": 2000.0})
    return figures


def test_each_edge_takes_its_own_stage():
    edges = study.estimate(1.08, edge_figures(), STAGES, WIRING)
    assert {name: edge["stage"] for name, edge in edges.items()} == {
        "we_start": "pull_data", "data_rise": "pull_data", "data_fall": "pull_down", "we_release": "pull_rest"}
    rise = edges["data_rise"]
    assert rise["r_on_ohm"] == pytest.approx(0.54 / 7.3e-6)
    assert rise["c_ff"] == pytest.approx(0.9 + 4.4 + 11.1 + 0.3)
    assert rise["hand_half_ps"] == pytest.approx(rise["r_on_ohm"] * rise["c_ff"] * 1e-3)
    assert rise["hand_edge_ps"] == pytest.approx(2.2 * rise["hand_half_ps"])
    assert edges["data_fall"]["r_on_ohm"] == pytest.approx(0.54 / 30.6e-6)
    assert all("half_ratio" not in edge for edge in edges.values())
    assert edges["data_rise"]["opposite_edge_ratio"] == pytest.approx(2000.0 / edges["data_fall"]["hand_edge_ps"])


def test_swapped_stage_moves_only_its_edges():
    stronger = {name: dict(values) for name, values in STAGES.items()}
    stronger["pull_data"]["i_on_ua"] *= 2
    before = study.estimate(1.08, edge_figures(), STAGES, WIRING)
    after = study.estimate(1.08, edge_figures(), stronger, WIRING)
    assert after["data_rise"]["edge_ratio"] == pytest.approx(2 * before["data_rise"]["edge_ratio"])
    assert after["we_start"]["edge_ratio"] == pytest.approx(2 * before["we_start"]["edge_ratio"])
    for name in ("data_fall", "we_release"):
        assert after[name]["edge_ratio"] == pytest.approx(before[name]["edge_ratio"])


@pytest.mark.parametrize("value, outside", [(0.72 - 1e-6, True), (0.72, False), (1.40, False), (1.40 + 1e-6, True)])
def test_band_just_either_side_of_its_limits(value, outside):
    edges = {"we_start": {"edge_ratio": value, "opposite_edge_ratio": 5.0}}
    assert bool(study.outside_band(edges)) == outside


def test_band_catches_a_factor_of_two():
    low, high = study.HAND_BAND
    assert high / low < 2
    for ratio in (low, (low + high) / 2, high):
        assert study.outside_band({"data_rise": {"edge_ratio": ratio * 2}})
        assert study.outside_band({"data_rise": {"edge_ratio": ratio / 2}})


def test_probe_deck_holds_wbl_and_the_cells_apart(kit):
    text = study.probe_deck(kit, netlists(kit), "ss", 1.08, -40, "pull_down", 0.64)
    assert "vprobe wbl0 0 dc 0.5400 ac 1" in text and "vcells wblcells 0 dc 0.5400 ac 1" in text
    assert "vd d0 0 0.00" in text and "vwe we 0 1.08" in text and "vinner inner 0 0.6400" in text
    devices = re.findall(r"^xpw\d+ (.*)$", text, re.M)
    assert len(devices) == 18
    assert set(devices) == {f"inner vdd wblcells vdd {kit.PMOS} w=0.42 l=0.15"}
    assert re.search(r"^xcolumn d0 0 0 0 wbl0 ", text, re.M)


def fake_probe(currents):
    def run(kit, text, folder, cells=None):
        stage = re.search(r"^\* WBL output current and load .*, (\w+)$", text, re.M).group(1)
        return f"i_on_ua = {currents[stage]}\nc_driver_ff = 1.2\nc_cell_devices_ff = 4.4\n"
    return run


def test_hand_current_with_the_wrong_sign_fails(kit, tmp_path, monkeypatch):
    figures = dict(edge_figures(), inner_far_v=0.64)
    monkeypatch.setattr(study.column, "ngspice", fake_probe({"pull_data": 7.3, "pull_rest": -7.3, "pull_down": 30.6}))
    with pytest.raises(StudyError, match="pull_down: output current 30.6 uA has the wrong sign"):
        study.hand(kit, netlists(kit), tmp_path, "ss", 1.08, -40, figures)
    monkeypatch.setattr(study.column, "ngspice", fake_probe({"pull_data": 7.3, "pull_rest": -7.3, "pull_down": -30.6}))
    found = study.hand(kit, netlists(kit), tmp_path, "ss", 1.08, -40, figures)
    assert found["c_slice_wiring_ff"] == pytest.approx(0.26)
    assert found["c_cells_wiring_ff"] == pytest.approx(18 * 0.21)


def test_hand_needs_the_slice_wiring(kit, tmp_path, monkeypatch):
    figures = dict(edge_figures(), inner_far_v=0.64)
    monkeypatch.setattr(study.column, "ngspice", fake_probe({"pull_data": 7.3, "pull_rest": -7.3, "pull_down": -30.6}))
    bare = (CASES / f"rbl_predischarge_{kit.NAME}.spice").read_text()
    with pytest.raises(study.BenchError, match="no wiring capacitance on WBL0"):
        study.hand(kit, netlists(kit, predischarge=bare), tmp_path, "ss", 1.08, -40, figures)


def test_probe_on_the_kit_models(kit, tmp_path):
    model_library(kit)
    length = sizing.SIZES[kit.NAME]["pd"][1]
    cell = cell_text(kit).replace("w=0.42 l=0.15", kit.device_sizes(0.42, length))
    stages = {}
    for stage in ("pull_data", "pull_down"):
        text = study.probe_deck(kit, netlists(kit, cell=cell), "tt", 1.2, 27, stage, 0.5)
        stages[stage] = study.column.parse(study.column.ngspice(kit, text, tmp_path / stage, driver_text(kit)),
                                           study.PROBE)
    assert stages["pull_data"]["i_on_ua"] > 1 and stages["pull_down"]["i_on_ua"] < -1
    for values in stages.values():
        assert 0.1 < values["c_driver_ff"] < 10 and 0.1 < values["c_cell_devices_ff"] < 20


# ------------------------------------------------------------------------------
#  Retention at the rest level
# ------------------------------------------------------------------------------

def source_line(text, name):
    return re.search(rf"^{name}\s+\S+\s+0 pwl\(.*\)$", text, re.M).group(0)


def test_opposite_hold_is_the_retention_bench(kit):
    text = study.retention_deck(kit, "fs", 1.2, 85, "opposite")
    assert source_line(text, "vwbl_one").endswith(" 0)") and source_line(text, "vwbl_zero").endswith(" {vdd})")
    assert ".include cells.spice" in text and ".temp 85" in text and ".param vdd=1.2" in text
    assert text.splitlines()[0].startswith("* Retention")
    assert "wbl_one2t" not in text and "wbl_zero2t" not in text


@pytest.mark.parametrize("hold, data, level, kept", [("vdd", "one", "{vdd}", "0"), ("ground", "zero", "0", "{vdd}")])
def test_rest_hold_moves_only_the_4t_group(kit, hold, data, level, kept):
    text = study.retention_deck(kit, "tt", 1.2, 85, hold)
    assert source_line(text, f"vwbl_{data}").endswith(f" {level})")
    assert source_line(text, f"vwbl_{data}2t").endswith(f" {kept})")
    assert len(re.findall(rf"^x2t_{data}\d+ wbl_{data}2t ", text, re.M)) == 4
    assert len(re.findall(rf"^x4t_{data}\d+ wbl_{data} ", text, re.M)) == 4
    other = "zero" if data == "one" else "one"
    assert f"wbl_{other}2t" not in text


def test_unknown_hold_fails(kit):
    with pytest.raises(StudyError, match="no hold 'float'"):
        study.retention_deck(kit, "tt", 1.2, 85, "float")


def test_retention_deck_without_its_source_fails(kit, monkeypatch):
    monkeypatch.setattr(study, "retention_bench", lambda kit, cells: "* title\nvdd vdd 0 1.2\n.end\n")
    with pytest.raises(StudyError, match="no vwbl_one source"):
        study.retention_deck(kit, "tt", 1.2, 85, "vdd")


def test_rest_retention_without_extracted_cells_fails(kit, tmp_path):
    with pytest.raises(StudyError, match="no extracted gc4t_bitcell"):
        study.rest_retention(kit, tmp_path, tmp_path / "out", "tt", 1.2, 85)
