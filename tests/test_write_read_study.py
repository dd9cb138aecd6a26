# ==============================================================================
#  test_write_read_study.py   write and read study runner
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import write_read_study as study
from conftest import stand_in_cell
from rhomemtile.benches import wiring_capacitance_ff
from rhomemtile.kits import model_library
from rhomemtile.sizing import read_path, rwl_driver, wbl_driver

# ------------------------------------------------------------------------------
#  Stand-in extracted cell
# ------------------------------------------------------------------------------

RESOLUTION = (study.PULSE_BOUND - study.PULSE_LEAST) / 2 ** study.BISECTION_STEPS


def cell_text(kit):
    return stand_in_cell(kit, [("GND", "RBL", 5e-17), ("RBL", "RWL", 1.5e-16), ("RWL", "sn", 7e-17),
                               ("WWLP", "sn", 2e-17)])


# ------------------------------------------------------------------------------
#  Bisection
# ------------------------------------------------------------------------------

class Threshold:
    def __init__(self, threshold):
        self.threshold = threshold
        self.calls = 0

    def __call__(self, pulse):
        self.calls += 1
        return pulse >= self.threshold


@pytest.mark.parametrize("threshold", [1.5e-9, 2e-9 - 1e-12, 2e-9 + 1e-12, 5.3e-9])
def test_bisection_lands_just_past_threshold(threshold):
    passes = Threshold(threshold)
    found = study.bisect(passes)
    assert threshold <= found <= threshold + RESOLUTION
    assert passes.calls == study.BISECTION_STEPS + 1


def test_bisection_either_side_of_limit():
    below = study.bisect(Threshold(study.WRITE_LIMIT - RESOLUTION))
    above = study.bisect(Threshold(study.WRITE_LIMIT + RESOLUTION / 2))
    assert below <= study.WRITE_LIMIT < above


def test_bisection_prints_bound_when_nothing_passes():
    passes = Threshold(study.PULSE_BOUND + 1e-12)
    assert study.bisect(passes) == study.PULSE_BOUND
    assert passes.calls == 1


def test_bisection_when_every_pulse_passes():
    assert study.bisect(Threshold(0)) == pytest.approx(study.PULSE_LEAST + RESOLUTION)


# ------------------------------------------------------------------------------
#  Worse write direction
# ------------------------------------------------------------------------------

def test_worse_write_in_both_orders():
    assert study.worse_write(1.2e-9, 3.4e-9) == (3.4e-9, "'1' over '0'")
    assert study.worse_write(3.4e-9, 1.2e-9) == (3.4e-9, "'0' over '1'")


# ------------------------------------------------------------------------------
#  Printed figures
# ------------------------------------------------------------------------------

STOP = 5.0101108e-4

GOOD = """
end_s = 5.010110800000e-04
steps = 7.409000000000e+03
out_window_min_v = 2.791389000000e-01
rbl_window_max_v = 6.565099000000e-01
out_read_min_v = 2.802146000000e-05
sn_read_v = 3.980374000000e-01
sn_before_read_v = 3.765836000000e-01
sn_neighbour_v = 2.61e-01
t_read_ns = 9.270000000000e+00
rbl_cross_v = 6.33e-01
sn_cross_v = 5.918967000000e-01
rwl_forward_v = 0.000000000000e+00
rbl_forward_v = -4.178438647380e-01
oxide_v = 1.700000000000e+00
"""


def test_parse_reads_every_figure():
    figures = study.read_figures(GOOD, 1.2, STOP)
    assert figures["t_read_ns"] == pytest.approx(9.27)
    assert figures["one_margin_v"] == pytest.approx(0.2791389 - 0.6)
    assert study.read_correct(figures, 0)
    assert not study.read_correct(figures, 1)


@pytest.mark.parametrize("name", study.FIGURES)
def test_missing_figure_fails(name):
    stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(study.StudyError, match=name):
        study.read_figures(stdout, 1.2, STOP)


@pytest.mark.parametrize("value", ["1.2.3", "nan", "failed"])
def test_garbled_figure_fails(value):
    stdout = GOOD.replace("oxide_v = 1.700000000000e+00", f"oxide_v = {value}")
    with pytest.raises(study.StudyError, match="oxide_v"):
        study.read_figures(stdout, 1.2, STOP)


def test_output_that_fell_without_crossing_fails():
    stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith("t_read_ns"))
    with pytest.raises(study.StudyError, match="no crossing"):
        study.read_figures(stdout, 1.2, STOP)


def test_output_that_never_fell_has_no_delay():
    stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith("t_read_ns"))
    stdout = stdout.replace("out_read_min_v = 2.802146000000e-05", "out_read_min_v = 1.19")
    figures = study.read_figures(stdout, 1.2, STOP)
    assert figures["t_read_ns"] is None
    assert not study.read_correct(figures, 0)


def test_transient_cut_short_fails():
    with pytest.raises(study.StudyError, match="ended"):
        study.read_figures(GOOD, 1.2, STOP * 2)


def test_missing_extracted_cell_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no extracted gc4t_bitcell"):
        study.cell_netlist("sky130", tmp_path)


# ------------------------------------------------------------------------------
#  Timing
# ------------------------------------------------------------------------------

def test_pulse_width_and_hold():
    times = study.timing(1.3e-9)
    edge = study.WRITE_EDGE
    middle_fall = (times["second_fall"] + times["second_low"]) / 2
    middle_rise = (times["second_rise"] + times["second_high"]) / 2
    assert middle_rise - middle_fall == pytest.approx(1.3e-9)
    assert times["second_low"] - times["second_fall"] == pytest.approx(edge)
    assert times["rwl_rise"] - times["hold_end"] == pytest.approx(study.HOLD)
    events = [times[name] for name in ("hold_end", "refresh_wbl", "refresh_fall", "refresh_high",
                                       "restore_end", "pc_fall", "pc_low", "rwl_rise")]
    assert events == sorted(events)


# ------------------------------------------------------------------------------
#  Rendered deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bit", [0, 1])
def test_deck_fields_filled(kit, bit):
    text = study.deck(kit, cell_text(kit), "ss", 1.08, -40, bit, 2e-9, vrwl=1.5)
    assert "{{" not in text and "}}" not in text
    assert text.startswith("* Write and read")
    assert len(re.findall(r"^x(cell|row\d+) ", text, re.M)) == study.ROWS
    assert "set num_threads=1" in text
    assert "tran 0.0100n" in text and " 5000.0000n" in text
    cell = text[text.index("vwwl_cell "):text.index("vwwl_rest ")]
    rest = text[text.index("vwwl_rest "):text.index("vwbl ")]
    assert cell.count("{vneg}") == 4
    assert rest.count("{vneg}") == (6 if bit == 0 else 4)


def test_passing_word_line_tied_to_vdd(kit):
    text = study.deck(kit, cell_text(kit), "tt", 1.2, 85, 0, 2e-9, vrwl=1.4)
    assert "\nxcell wbl wwl_cell rbl rwl vdd 0 vdd gc4t_bitcell\n" in text
    rows = re.findall(r"^xrow\d+ (.*)$", text, re.M)
    assert set(rows) == {"wbl wwl_rest rbl 0 vdd 0 vdd gc4t_bitcell"}


@pytest.mark.parametrize("ports", ["WBL WWL RBL RWL VDD GND", "WBL WWL WWLP RBL RWL VDD GND",
                                   "WBL WWL RBL RWL VDD GND WWLP VNEG"])
def test_cell_with_other_ports_fails(kit, ports):
    text = cell_text(kit).replace("WBL WWL RBL RWL VDD GND WWLP", ports)
    with pytest.raises(study.StudyError, match="ports"):
        study.deck(kit, text, "tt", 1.2, 85, 0, 2e-9, vrwl=1.4)


def test_trim_legs_binary(kit):
    text = study.deck(kit, cell_text(kit), "tt", 1.2, 85, 0, 2e-9, vrwl=1.4)
    for bit, weight in enumerate(study.TRIM_WEIGHTS):
        legs = re.findall(rf"^{kit.DEVICE_PREFIX}trim{bit}_leg\d+ .*$", text, re.M)
        switches = re.findall(rf"^{kit.DEVICE_PREFIX}trim{bit}_switch\d+ .*$", text, re.M)
        assert len(legs) == len(switches) == 2 ** bit == weight
        assert len({line.split(" ", 1)[1] for line in legs}) == 1
    assert study.TRIM_WEIGHTS == (1, 2, 4)


def test_trim_code_levels():
    levels = study.trim_levels(0b100, "1.20")
    assert levels == {"trim0": "0", "trim1": "0", "trim2": "1.20"}


def test_oxide_probe_covers_every_device(kit):
    text = study.deck(kit, cell_text(kit), "tt", 1.2, 85, 0, 2e-9, vrwl=1.4)
    assert "let gate_v = vecmax(abs(v(xcell.sn) - v(rwl)))" in text
    assert "let gate_v = vecmax(abs(v(rbl) - v(vdd)))" in text
    assert "let gate_v = vecmax(abs(v(trim2) - 0))" in text


# ------------------------------------------------------------------------------
#  Trip point on the kit models
# ------------------------------------------------------------------------------

def test_trip_falls_with_code(kit, tmp_path):
    model_library(kit)
    trips = {code: study.trip(kit, tmp_path / f"{code:03b}", "tt", 1.2, 27, code)
             for code in (0b000, 0b001, 0b010, 0b100, 0b111)}
    steps = [trips[0] - trips[code] for code in (0b001, 0b010, 0b100)]
    assert trips[0b000] > trips[0b100] > trips[0b111]
    assert 0 < steps[0] < steps[1] < steps[2]


# ------------------------------------------------------------------------------
#  Design levers
# ------------------------------------------------------------------------------

def test_chosen_design_needs_its_replica_rail(kit):
    with pytest.raises(study.StudyError, match="replica"):
        study.deck(kit, cell_text(kit), "tt", 1.2, 85, 0, 2e-9)


@pytest.mark.parametrize("rule, vrwl", [("vdd", 1.2), ("boost", 1.45)])
def test_rail_on_vdd_rules(kit, rule, vrwl):
    design = study.default_design(kit, vrwl=rule, boost=0.25)
    assert study.rail(kit, cell_text(kit), None, "tt", 1.2, 85, design) == (pytest.approx(vrwl), False)
    text = study.deck(kit, cell_text(kit), "tt", 1.2, 85, 0, 2e-9, design)
    assert f".param vrwl={vrwl:.4f}" in text


def test_rail_rule_unknown_fails(kit):
    design = study.default_design(kit, vrwl="fixed")
    with pytest.raises(study.StudyError, match="no VRWL rule"):
        study.rail(kit, cell_text(kit), None, "tt", 1.2, 85, design)


def test_sense_override_and_unknown_device(kit):
    design = study.default_design(kit, sense=(("pull_down", (2.0, 0.15)),))
    assert design.sense_sizes(kit)["pull_down"] == (2.0, 0.15)
    assert design.sense_sizes(kit)["leg"] == read_path.sense_sizes(kit.NAME)["leg"]
    with pytest.raises(study.StudyError, match="no sense device"):
        study.default_design(kit, sense=(("pull_sideways", (1, 1)),)).sense_sizes(kit)


def test_route_scale_moves_the_route_capacitor(kit):
    design = study.default_design(kit, vrwl="vdd")
    text = study.deck(kit, cell_text(kit), "tt", 1.2, 85, 0, 2e-9, design)
    double = study.deck(kit, cell_text(kit), "tt", 1.2, 85, 0, 2e-9,
                        study.default_design(kit, vrwl="vdd", route_scale=2.0))
    route = float(re.search(r"^crbl_route rbl 0 (\S+)f", text, re.M).group(1))
    assert float(re.search(r"^crbl_route rbl 0 (\S+)f", double, re.M).group(1)) == pytest.approx(2 * route, rel=1e-3)


@pytest.mark.parametrize("text, expected", [("ss:-40", ("ss", 1.08, -40)),
                                            ("ff:85:1.08", ("ff", 1.08, 85))])
def test_point_parsed(text, expected):
    assert study.parse_point(text) == expected


@pytest.mark.parametrize("text", ["zz:85", "ss", "ss:cold", "ff:85:high", "ss:-40:1:2", ""])
def test_garbled_point_fails(text):
    with pytest.raises(study.StudyError):
        study.parse_point(text)


@pytest.mark.parametrize("argv, message", [
    (["--vrwl-boost", "0.2", "--vrwl-replica", "0.7:0.4:4"], "two rules"),
    (["--code", "12"], "three bits"),
    (["--code", "1000"], "three bits"),
    (["--route-scale", "0"], "positive"),
    (["--sense", "pull_sideways=1:1"], "no sense device"),
])
def test_bad_levers_fail(kit, argv, message, capsys):
    assert study.main(["--kit", kit.NAME, "--signoff", "/nonexistent", *argv]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--pr", "0.84"], ["--pr", "0:0.15"], ["--sense", "leg"],
                                  ["--vrwl-replica", "0.7:0.4"], ["--vrwl-replica", "0.7:0.4:0"]])
def test_garbled_lever_values_fail(kit, argv):
    with pytest.raises(SystemExit):
        study.main(["--kit", kit.NAME, *argv])


# ------------------------------------------------------------------------------
#  PR resize
# ------------------------------------------------------------------------------

EXTRACTED = {
    "sky130": "X0 RWL sn RBL VDD sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15",
    "sg13g2": "X3 RWL sn RBL VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.5u pre_layout=0",
}


def extracted_cell(kit):
    body = "\n".join(line for line in cell_text(kit).splitlines() if not line.startswith("X0 "))
    return body.replace(".subckt gc4t_bitcell WBL WWL RBL RWL VDD GND WWLP",
                        ".subckt gc4t_bitcell WBL WWL RBL RWL VDD GND WWLP\n" + EXTRACTED[kit.NAME])


def test_resize_pr_scales_diffusion(kit):
    text = study.resize_pr(extracted_cell(kit), 1.26, 0.30)
    terminals, model, parameters = study.pr_line(text)
    values = dict(field.split("=") for field in parameters.split())
    unit, area = ("u", "p") if kit.NAME == "sg13g2" else ("", "")
    assert values["w"] == f"1.26{unit}" and values["l"] == f"0.3{unit}"
    assert values["ad"] == f"{(0.2226 if not unit else 0.2856) * 1.5:.4g}{area}"
    assert values["pd"] == f"{(2.21 if not unit else 2.36) + 0.84:.4g}{unit}"
    assert terminals == ("RWL", "sn", "RBL", "VDD")
    assert study.resize_pr(extracted_cell(kit), 0.84, 0.15 if not unit else 0.5).count("\n") == text.count("\n")


def test_resize_pr_garbled_size_fails(kit):
    text = extracted_cell(kit).replace("w=0.84", "w=0.84x")
    with pytest.raises(study.StudyError, match="not understood"):
        study.resize_pr(text, 1.0, 0.15)


def test_cell_without_pr_fails(kit):
    text = "\n".join(line for line in extracted_cell(kit).splitlines() if "RBL VDD" not in line or "RWL" not in line)
    with pytest.raises(study.StudyError, match="no read device"):
        study.resize_pr(text, 1.0, 0.15)


# ------------------------------------------------------------------------------
#  Replica rail on the kit models
# ------------------------------------------------------------------------------

def replica_current_ua(kit, folder, vrwl, replica):
    """PR current at the rail found, by an operating point of its own."""
    gate_v, drain_v, _ = replica
    terminals, model, parameters = study.pr_line(extracted_cell(kit))
    nets = {"RWL": "rwl", "RBL": "rbl", "sn": "sn", "VDD": "vdd"}
    deck = "\n".join([f"* Replica current check", *kit.model_lines("tt"), ".temp 27",
                      "vdd vdd 0 1.2", f"vsn sn 0 {gate_v}", f"vrbl rbl 0 {drain_v}",
                      f"vrwl rwl 0 {vrwl:.6f}",
                      f"xcheck {' '.join(nets[t] for t in terminals)} {model} {parameters}",
                      ".control", "op", 'echo "i_ua = $&i(vrbl)"', ".endc", ".end"])
    stdout = study.ngspice(kit, deck, folder)
    return study.parse(stdout, ("i_ua",))["i_ua"] * 1e6


def test_replica_rail_carries_its_current(kit, tmp_path):
    model_library(kit)
    replica = (0.7, 0.4, 4.0)
    design = study.default_design(kit, replica=replica)
    vrwl, clamped = study.rail(kit, extracted_cell(kit), tmp_path / "rail", "tt", 1.2, 27, design)
    assert not clamped and 1.2 < vrwl < design.ceiling(kit)
    assert replica_current_ua(kit, tmp_path / "check", vrwl, replica) == pytest.approx(4.0, rel=0.01)
    lower, _ = study.rail(kit, extracted_cell(kit), tmp_path / "lower", "tt", 1.2, 27,
                          study.default_design(kit, replica=(0.7, 0.4, 2.0)))
    assert lower < vrwl


def test_replica_rail_stops_at_its_ceiling(kit, tmp_path):
    model_library(kit)
    design = study.default_design(kit, replica=(0.7, 0.4, 1e4))
    vrwl, clamped = study.rail(kit, extracted_cell(kit), tmp_path, "tt", 1.2, 27, design)
    assert clamped and vrwl == pytest.approx(kit.OXIDE_LIMIT - kit.VNEG_MARGIN)


def test_replica_rail_above_ceiling_fails(kit, tmp_path, monkeypatch):
    design = study.default_design(kit)
    monkeypatch.setattr(study, "ngspice", lambda *args: f"vrwl_v = {design.ceiling(kit) + 0.01}\nclamped = 0")
    with pytest.raises(study.StudyError, match="above its ceiling"):
        study.rail(kit, extracted_cell(kit), tmp_path, "tt", 1.2, 27, design)


def test_replica_rail_missing_figure_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ngspice", lambda *args: "clamped = 0")
    with pytest.raises(study.StudyError, match="vrwl_v"):
        study.rail(kit, extracted_cell(kit), tmp_path, "tt", 1.2, 27, study.default_design(kit))


# ------------------------------------------------------------------------------
#  Chosen read path
# ------------------------------------------------------------------------------

def test_chosen_design_follows_the_sizing_module(kit):
    design = study.default_design(kit)
    assert design.vrwl == "replica"
    assert design.replica == read_path.replica_rule(kit.NAME)
    assert design.sense_sizes(kit) == read_path.sense_sizes(kit.NAME)
    assert design.vneg_margin == kit.VNEG_MARGIN
    assert design.ceiling(kit) < kit.OXIDE_LIMIT


@pytest.mark.parametrize("function", [read_path.replica_rule, read_path.sense_sizes])
def test_read_path_of_unknown_kit_fails(function):
    with pytest.raises(ValueError, match="nokit"):
        function("nokit")


# ------------------------------------------------------------------------------
#  Read through the drawn driver and pre-discharge
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"
LOAD_FF = 33.0


def predischarge_text(kit):
    return (CASES / f"rbl_predischarge_{kit.NAME}.spice").read_text()


def drawn_row(kit, driver=None, predischarge=None, load_ff=LOAD_FF):
    return study.DrawnRow(driver or rwl_driver.schematic(kit), predischarge or predischarge_text(kit), load_ff)


def drawn_deck(kit, bit=0, row=None):
    return study.deck(kit, cell_text(kit), "sf", 1.2, -40, bit, 2e-9, vrwl=1.68, drawn=row or drawn_row(kit))


def lines_of(text, name):
    return re.findall(rf"^{name}\S* .*$", text, re.M)


@pytest.mark.parametrize("bit", [0, 1])
def test_drawn_deck_places_driver_and_predischarge(kit, bit):
    text = drawn_deck(kit, bit)
    assert "{{" not in text and "}}" not in text
    assert "if 1 = 1" in text and "if 1 = 0" in text
    assert not lines_of(text, "vrwl ")
    assert not lines_of(text, f"{kit.DEVICE_PREFIX}predischarge")
    assert lines_of(text, "xdriver") == [
        "xdriver sel0 sel1 sel2 sel3 rwl rwl1 rwl2 rwl3 wwl_cell wwl_rest wwl_rest wwl_rest "
        "vdd vdd vdd vdd vdd vrwl 0 rwl_driver"]
    assert "\nvrail vrwl 0 {vrwl}\n" in text
    selects = lines_of(text, "vsel")
    assert selects[0].startswith("vsel0 sel0 0 pwl(") and selects[0].endswith("{vdd})")
    assert selects[1:] == [f"vsel{select} sel{select} 0 0" for select in (1, 2, 3)]

    slices = lines_of(text, "xpredischarge")
    assert len(slices) == 5
    assert slices[0] == "xpredischarge0 rbl rbl1 rbl2 rbl3 wbl wbl_row wbl_row wbl_row pc 0 rbl_predischarge"
    assert slices[-1] == "xpredischarge4 rbl16 rbl17 0 0 wbl_row wbl_row 0 0 pc 0 rbl_predischarge"


def test_drawn_deck_carries_the_whole_row(kit):
    text = drawn_deck(kit)
    row = lines_of(text, "xcolumn")
    assert len(row) + 1 == study.ROW_CELLS == 18
    assert row[0] == "xcolumn1 wbl_row wwl_cell rbl1 rwl vdd 0 vdd gc4t_bitcell"
    assert {line.split()[4] for line in row} == {"rwl"}
    assert len({line.split()[3] for line in row}) == study.ROW_CELLS - 1
    loads = lines_of(text, "crbl")
    assert loads[0].startswith("crbl_route rbl 0 ")
    assert loads[1:] == [f"crbl{column} rbl{column} 0 {LOAD_FF:.2f}f" for column in range(1, 18)]


def test_row_written_zero_with_the_column(kit):
    times = study.timing(2e-9)
    source = study.sources(times, 1)["wbl_row"]
    assert source.startswith("0.0000n 0 ")
    assert source.endswith(f"{study.instant(times['hold_end'])} {{vdd}}")
    assert times["hold"] > times["second_high"]


def test_drawn_deck_saves_and_measures_the_driver(kit):
    text = drawn_deck(kit)
    assert "trig v(sel0)" in text and "targ v(rwl)" in text
    for select in (1, 2, 3):
        assert f"vecmax(abs(v(rwl{select})))" in text
        assert f"v(rwl{select})" in re.search(r"^save (.*)$", text, re.M).group(1)


def test_driver_nets_follow_the_sizing_ports():
    nets = study.driver_nets()
    assert list(nets) == rwl_driver.column_ports(study.DRIVER_ROWS)
    assert nets["RWL0"] == "rwl" and nets["SEL0"] == "sel0" and nets["GND"] == "0"


@pytest.mark.parametrize("change", [("RWL3 ", ""), ("VRWL", "VRWLX"), ("GND\n", "GND VNEG\n"),
                                    ("SEL0 SEL1", "SEL1 SEL1")])
def test_driver_with_other_ports_fails(kit, change):
    driver = rwl_driver.schematic(kit).replace(*change, 1)
    with pytest.raises(study.StudyError, match="rwl_driver has ports"):
        drawn_deck(kit, row=drawn_row(kit, driver=driver))


@pytest.mark.parametrize("change", [("RBL3 WBL0", "WBL0"), ("WBL0 WBL1 WBL2 WBL3 ", ""),
                                    ("PC GND", "PC VDD GND"), ("RBL0", "rbl0")])
def test_predischarge_with_other_ports_fails(kit, change):
    predischarge = predischarge_text(kit).replace(*change, 1)
    with pytest.raises(study.StudyError, match="rbl_predischarge has ports"):
        drawn_deck(kit, row=drawn_row(kit, predischarge=predischarge))


def test_hierarchical_driver_fails(kit):
    driver = rwl_driver.schematic(kit).replace(".ends", "Xslice SEL0 RWL0 VDD VRWL GND rwl_driver_slice\n.ends")
    with pytest.raises(study.StudyError, match="flat netlist"):
        drawn_deck(kit, row=drawn_row(kit, driver=driver))


def test_driver_without_its_subcircuit_fails(kit):
    with pytest.raises(study.StudyError, match="no devices in rwl_driver"):
        drawn_deck(kit, row=drawn_row(kit, driver=predischarge_text(kit)))


def test_drawn_deck_needs_the_row_load(kit):
    with pytest.raises(study.StudyError, match="row_load"):
        drawn_deck(kit, row=drawn_row(kit, load_ff=None))


def test_oxide_pairs_include_driver_and_predischarge(kit):
    text = drawn_deck(kit)
    probes = set(re.findall(r"^let gate_v = vecmax\(abs\((.*)\)\)$", text, re.M))
    assert "v(xdriver.d0) - v(vrwl)" in probes
    assert "v(xdriver.d0) - v(rwl)" in probes
    assert "v(xdriver.a0) - v(xdriver.c0)" in probes
    assert "v(xdriver.selb3) - v(vdd)" in probes
    assert "v(pc) - v(rbl)" in probes and "v(pc) - v(rbl17)" in probes
    assert "v(xcolumn17.sn) - v(rwl)" in probes
    assert "v(xcell.sn) - v(rwl)" in probes


def test_oxide_pairs_without_drawn_cells_keep_the_bench_predischarge(kit):
    sizes = read_path.sense_sizes(kit.NAME)
    instances = [("xcell", ("wbl", "wwl_cell", "rbl", "rwl", "vdd", "0", "vdd"))]
    alone = study.oxide_pairs(kit, cell_text(kit), instances, sizes)
    assert ("pc", "rbl") in alone
    drawn = study.oxide_pairs(kit, cell_text(kit), instances, sizes, predischarge=False)
    assert ("pc", "rbl") not in drawn


def test_missing_drawn_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no rwl_driver netlist; run signoff on gc_sky130"):
        study.drawn_netlist("sky130", study.DRIVER, tmp_path)
    with pytest.raises(study.StudyError, match="no rbl_predischarge netlist"):
        study.drawn_netlist("sky130", study.PREDISCHARGE, tmp_path, tmp_path / "absent.spice")


def signoff_with_cell(kit, folder):
    netlists = folder / f"gc_{kit.NAME}" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "gc4t_bitcell.spice").write_text(cell_text(kit))
    return netlists


def test_study_without_drawn_netlists_fails(kit, tmp_path, capsys):
    signoff_with_cell(kit, tmp_path)
    argv = ["--kit", kit.NAME, "--signoff", str(tmp_path), "--out", str(tmp_path / "out"), "--drawn"]
    assert study.main(argv) == 1
    assert "no rwl_driver netlist" in capsys.readouterr().err
    assert study.main(argv + ["--driver-schematic"]) == 1
    assert "no rbl_predischarge netlist" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--driver-schematic"], ["--predischarge-netlist", "x.spice"],
                                  ["--drawn", "--driver-schematic", "--driver-netlist", "x.spice"],
                                  ["--drawn", "--hand", "tt:85"], ["--drawn", "--trip", "tt:85"]])
def test_drawn_options_out_of_place_fail(kit, argv):
    with pytest.raises(SystemExit):
        study.main(["--kit", kit.NAME, *argv])


DRIVEN = GOOD + "t_driver_ns = 2.235e-01\nidle_rwl_v = 4.3e-10\nrwl_drop_v = 6.96e-03\n"


def test_drawn_figures_read(kit, tmp_path, monkeypatch):
    assert study.timing(2e-9)["stop"] == pytest.approx(STOP)
    monkeypatch.setattr(study, "ngspice", lambda *args: DRIVEN)
    figures = study.run(kit, cell_text(kit), tmp_path, "sf", 1.2, -40, 0, 2e-9, vrwl=1.68, drawn=drawn_row(kit))
    assert figures["t_driver_ns"] == pytest.approx(0.2235)
    assert figures["rwl_drop_v"] == pytest.approx(0.00696)


@pytest.mark.parametrize("name", ["t_driver_ns", "idle_rwl_v", "rwl_drop_v"])
def test_drawn_figure_missing_fails(kit, tmp_path, monkeypatch, name):
    stdout = "\n".join(line for line in DRIVEN.splitlines() if not line.startswith(f"{name} ="))
    monkeypatch.setattr(study, "ngspice", lambda *args: stdout)
    with pytest.raises(study.StudyError, match="t_driver_ns|idle_rwl_v|RWL drop"):
        study.run(kit, cell_text(kit), tmp_path, "sf", 1.2, -40, 0, 2e-9, vrwl=1.68, drawn=drawn_row(kit))


def test_row_load_on_the_kit_models(kit, tmp_path):
    model_library(kit)
    design = study.default_design(kit)
    load = study.row_load(kit, extracted_cell(kit), tmp_path, "tt", 1.2, 85, design)
    wiring = wiring_capacitance_ff(extracted_cell(kit), study.CELL, "RBL")
    passive = wiring * (study.ROWS - 1) + wiring * study.ROWS * (1 + study.RBL_MARGIN)
    assert passive + 1.0 < load < passive + 30.0


def test_driver_ports_in_another_order_are_wired_by_name(kit):
    ports = rwl_driver.column_ports(study.DRIVER_ROWS)
    shuffled = ports[::-1]
    driver = rwl_driver.schematic(kit).replace(" ".join(ports), " ".join(shuffled), 1)
    text = drawn_deck(kit, row=drawn_row(kit, driver=driver))
    nets = study.driver_nets()
    assert lines_of(text, "xdriver") == [f"xdriver {' '.join(nets[port] for port in shuffled)} rwl_driver"]


# ------------------------------------------------------------------------------
#  Write through the drawn WBL driver
# ------------------------------------------------------------------------------

def wbl_row(kit, driver=None, predischarge=None):
    return study.DrawnWbl(driver or wbl_driver.schematic(kit), predischarge or predischarge_text(kit))


def wbl_deck(kit, bit=0, wbl=None, drawn=None):
    return study.deck(kit, cell_text(kit), "sf", 1.2, -40, bit, 2e-9, vrwl=1.68, drawn=drawn,
                      wbl=wbl or wbl_row(kit))


def pwl_levels(text, source):
    match = re.search(rf"^{source}\s+\S+\s+0 pwl\((.*?)\)$", text, re.M | re.S)
    fields = match.group(1).replace("\n+", " ").split()
    return [(float(value.rstrip("n")) * 1e-9, level) for value, level in zip(fields[::2], fields[1::2])]


def held(points, time):
    return [level for at, level in points if at <= time][-1]


@pytest.mark.parametrize("bit", [0, 1])
def test_wbl_deck_places_driver_and_slice(kit, bit):
    text = wbl_deck(kit, bit)
    assert "{{" not in text and "}}" not in text
    assert not lines_of(text, "vwbl ")
    assert not lines_of(text, f"{kit.DEVICE_PREFIX}predischarge")
    assert lines_of(text, "xwbl_driver") == [
        "xwbl_driver wbl_data 0 0 0 wbl wbl_open1 wbl_open2 wbl_open3 out 0 0 0 we vdd 0 wbl_driver"]
    assert lines_of(text, "xpredischarge") == ["xpredischarge0 rbl 0 0 0 wbl 0 0 0 pc 0 rbl_predischarge"]
    points = study.sources(study.timing(2e-9), bit)["wbl"]
    assert f"vwbl_data wbl_data 0 pwl({points})" in text
    assert text.count("if 1 = 1") == 1 and text.count("if 0 = 1") == 1
    assert "meas tran t_wbl_s trig v(wbl_data)" in text


def test_default_deck_keeps_the_ideal_wbl_source(kit):
    text = study.deck(kit, cell_text(kit), "sf", 1.2, -40, 0, 2e-9, vrwl=1.68)
    points = study.sources(study.timing(2e-9), 0)["wbl"]
    assert f"\nvwbl wbl 0 pwl({points})\n" in text
    assert not lines_of(text, "xwbl_driver") and not lines_of(text, "xpredischarge")
    assert text.count("if 0 = 1") == 2


def test_wbl_with_the_drawn_row_shares_its_slices(kit):
    text = wbl_deck(kit, drawn=drawn_row(kit))
    slices = lines_of(text, "xpredischarge")
    assert len(slices) == 5
    assert slices[0] == "xpredischarge0 rbl rbl1 rbl2 rbl3 wbl wbl_row wbl_row wbl_row pc 0 rbl_predischarge"
    assert len(lines_of(text, "xwbl_driver")) == 1 and len(lines_of(text, "xdriver")) == 1


@pytest.mark.parametrize("bit", [0, 1])
def test_driver_gives_the_study_wbl_level_away_from_edges(kit, bit):
    text = wbl_deck(kit, bit)
    times = study.timing(2e-9)
    ideal = pwl_levels(study.deck(kit, cell_text(kit), "sf", 1.2, -40, bit, 2e-9, vrwl=1.68), "vwbl")
    data, enable = pwl_levels(text, "vwbl_data"), pwl_levels(text, "vwe")
    edges = sorted({time for time, _ in ideal + enable})
    probes = [(one + other) / 2 for one, other in zip(edges, edges[1:])] + [times["stop"]]
    for time in probes:
        driven = held(data, time) if held(enable, time) == "{vdd}" else "0"
        assert driven == held(ideal, time), time


@pytest.mark.parametrize("bit", [0, 1])
def test_enable_asserted_through_every_write(kit, bit):
    enable = pwl_levels(wbl_deck(kit, bit), "vwe")
    times = study.timing(2e-9)
    pulses = ("first", "second", "refresh") if bit == 0 else ("first", "second")
    for pulse in pulses:
        for time in (times[f"{pulse}_fall"] - 1e-12, times[f"{pulse}_high"] + 1e-12):
            assert held(enable, time) == "{vdd}"


def test_aged_zero_holds_wbl_at_vdd_with_enable(kit):
    text = wbl_deck(kit, 0)
    times = study.timing(2e-9)
    data, enable = pwl_levels(text, "vwbl_data"), pwl_levels(text, "vwe")
    for time in (times["hold_end"] + 1e-9, times["rwl_rise"], times["stop"]):
        assert held(enable, time) == "{vdd}" and held(data, time) == "{vdd}"
    assert held(data, times["refresh_wbl"] + study.WBL_EDGE + 1e-12) == "0"


def test_aged_one_rests_with_enable_low_in_the_hold_and_read(kit):
    enable = pwl_levels(wbl_deck(kit, 1), "vwe")
    times = study.timing(2e-9)
    assert held(enable, times["hold_end"] + 1e-12) == "{vdd}"
    assert held(enable, times["hold_end"] + 1.5e-9) == "0"
    assert held(enable, times["pc_fall"]) == "0" and held(enable, times["stop"]) == "0"


def test_wbl_driver_ports_in_another_order_are_wired_by_name(kit):
    ports = wbl_driver.row_ports()
    shuffled = ports[::-1]
    driver = wbl_driver.schematic(kit).replace(" ".join(ports), " ".join(shuffled), 1)
    text = wbl_deck(kit, wbl=wbl_row(kit, driver=driver))
    nets = study.wbl_driver_nets()
    assert lines_of(text, "xwbl_driver") == [f"xwbl_driver {' '.join(nets[port] for port in shuffled)} wbl_driver"]


@pytest.mark.parametrize("change", [("SO3 ", ""), (" WE ", " WEN "), ("D0 D1", "D1 D1")])
def test_wbl_driver_with_other_ports_fails(kit, change):
    driver = wbl_driver.schematic(kit).replace(*change, 1)
    with pytest.raises(study.StudyError, match="wbl_driver has ports"):
        wbl_deck(kit, wbl=wbl_row(kit, driver=driver))


def test_oxide_pairs_include_the_wbl_driver(kit):
    probes = set(re.findall(r"^let gate_v = vecmax\(abs\((.*)\)\)$", wbl_deck(kit), re.M))
    assert "v(xwbl_driver.wblb0) - v(wbl)" in probes
    assert "v(we) - v(xwbl_driver.m0)" in probes
    assert "v(pc) - v(rbl)" in probes


def test_study_without_wbl_netlists_fails(kit, tmp_path, capsys):
    signoff_with_cell(kit, tmp_path)
    argv = ["--kit", kit.NAME, "--signoff", str(tmp_path), "--out", str(tmp_path / "out"), "--wbl-drawn"]
    assert study.main(argv) == 1
    assert "no wbl_driver netlist" in capsys.readouterr().err
    assert study.main(argv + ["--wbl-driver-schematic"]) == 1
    assert "no rbl_predischarge netlist" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--wbl-driver-schematic"], ["--wbl-driver-netlist", "x.spice"],
                                  ["--wbl-drawn", "--wbl-driver-schematic", "--wbl-driver-netlist", "x.spice"],
                                  ["--wbl-drawn", "--hand", "tt:85"], ["--wbl-drawn", "--trip", "tt:85"]])
def test_wbl_options_out_of_place_fail(kit, argv):
    with pytest.raises(SystemExit):
        study.main(["--kit", kit.NAME, *argv])


WRITTEN = GOOD + "t_wbl_ns = 1.008e+00\nwbl_lag_v = 1.58e-01\nwbl_under_v = 3.2e-01\nwbl_over_v = 3.16e-01\n"


def test_wbl_figures_read(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ngspice", lambda *args: WRITTEN)
    figures = study.run(kit, cell_text(kit), tmp_path, "sf", 1.2, -40, 1, 2e-9, vrwl=1.68, wbl=wbl_row(kit))
    assert figures["t_wbl_ns"] == pytest.approx(1.008) and figures["wbl_lag_v"] == pytest.approx(0.158)


@pytest.mark.parametrize("name", study.WBL_FIGURES)
def test_wbl_figure_missing_fails(kit, tmp_path, monkeypatch, name):
    stdout = "\n".join(line for line in WRITTEN.splitlines() if not line.startswith(f"{name} ="))
    monkeypatch.setattr(study, "ngspice", lambda *args: stdout)
    with pytest.raises(study.StudyError, match=name):
        study.run(kit, cell_text(kit), tmp_path, "sf", 1.2, -40, 1, 2e-9, vrwl=1.68, wbl=wbl_row(kit))
