# ==============================================================================
#  test_column_mux2_study.py   column mux and read latch study runner
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import column_mux2_study as study
from rhomemtile.sizing import column_mux2 as sizing

StudyError = study.column.StudyError
NETS = "soe0 soe1 soe2 soe3 soo0 soo1 soo2 soo3 d d d d q0 q1 q2 q3 cs re vdd vss"


def row_text(kit):
    return study.row_netlist(kit, None, "schematic")


def render(kit, run="delay", vdd=1.2, **options):
    return study.deck(kit, row_text(kit), "tt", vdd, 27, run, **options)


def pwl_points(text, source):
    """(time in s, level) pairs of one PWL source of a rendered deck, continuation lines included."""
    match = re.search(rf"^{source}\s+\S+\s+0 pwl\((.*?)\)$", text, re.M | re.S)
    fields = match.group(1).replace("\n+", " ").split()
    times = [float(value.rstrip("n")) * 1e-9 for value in fields[::2]]
    return list(zip(times, fields[1::2]))


def offsets(value=0.0):
    return {pair: value for pair in range(study.PAIRS)}


# ------------------------------------------------------------------------------
#  Netlists and ports
# ------------------------------------------------------------------------------

def test_deck_fields_filled(kit):
    text = render(kit)
    assert "{{" not in text and "}}" not in text
    assert "set num_threads=1" in text and ".option seed=1" in text
    assert ".ic" not in text and "uic" not in text
    assert re.search(rf"^xrow {NETS} column_mux2$", text, re.M)
    assert re.search(r"^stop after \d+$", text, re.M)
    assert re.search(r"^tran 0\.0010n 1\.4\d*e-07 0 0\.0190n$", text, re.M)


def test_ports_are_matched_by_name(kit):
    text = row_text(kit)
    header = next(line for line in text.splitlines() if line.startswith(".subckt column_mux2"))
    ports = header.split()[2:]
    shuffled = text.replace(header, " ".join([".subckt", "column_mux2", *reversed(ports)]))
    assert study.row_nets(kit, shuffled) == tuple(reversed(NETS.split()))


@pytest.mark.parametrize("old, new", [(" Q3 CS", " QX CS"), (" D3 Q0", " Q0"), (" VSSD", " VSSD VNEG")])
def test_row_with_other_ports_fails(kit, old, new):
    text = row_text(kit).replace(old, new, 1)
    with pytest.raises(StudyError, match="ports"):
        study.deck(kit, text, "tt", 1.2, 27, "delay")


def test_ground_port_is_renamed_in_the_row_only(kit):
    text = row_text(kit)
    assert " GND" not in text.split(".ends")[0]
    assert text.splitlines()[0].endswith(" VDD VSSD")


def test_inner_net_that_differs_from_a_port_in_case_fails():
    text = (".subckt column_mux2 Q0 VDD GND\nXpq0 q0 z0 VDD VDD pmos w=1 l=1\nXpout0 Q0 q0 VDD VDD pmos w=1 l=1\n"
            ".ends\n")
    with pytest.raises(StudyError, match="net q0 differs from the port Q0 only in case"):
        study.case_checked(text)
    other = ".subckt column_mux2 Q0\nXpout0 Q0 zb0 VDD VDD pmos\n.ends\n.subckt other Q0\nX0 q0 q0 q0 q0 nmos\n.ends\n"
    assert study.case_checked(other) == other


def test_schematic_output_inverter_reaches_q_through_its_own_net(kit):
    lines = row_text(kit).splitlines()
    pout = next(line for line in lines if line.startswith("Xpout2 "))
    assert pout.split()[1:3] == ["Q2", "zb2"]


def test_missing_netlists_fail(kit, tmp_path):
    with pytest.raises(StudyError, match="run signoff"):
        study.row_netlist(kit, tmp_path, "extracted")
    with pytest.raises(StudyError, match="run make"):
        study.row_netlist(kit, tmp_path, "built", root=tmp_path)
    with pytest.raises(StudyError, match="no column_mux2 netlist source"):
        study.row_netlist(kit, tmp_path, "drawn")


def test_extracted_netlist_is_read_and_its_q_wire_counted(kit, tmp_path):
    folder = tmp_path / f"gc_{kit.NAME}" / "netlists"
    folder.mkdir(parents=True)
    text = sizing.schematic(kit).replace(".ends", "Cw0 Q0 GND 1.5e-16\nCw1 VDD Q0 0.5e-16\n.ends")
    (folder / "column_mux2.spice").write_text(text)
    read = study.row_netlist(kit, tmp_path, "extracted")
    assert "Cw0 Q0 VSSD 1.5e-16" in read
    assert study.q_wire_ff(read, "extracted") == pytest.approx(0.2)
    assert study.q_wire_ff(read, "schematic") is None


def test_unknown_kit_fails():
    assert study.main(["--kit", "nokit", "--schematic"]) == 1


# ------------------------------------------------------------------------------
#  Sense inverters, loads and sources
# ------------------------------------------------------------------------------

def test_every_sense_output_is_driven_by_a_trimmed_sense_inverter(kit):
    text = render(kit)
    for output in study.sense_outputs():
        source = output.replace("so", "rb")
        assert re.search(rf"^Xsense_up_{output} {output} {source} vdd vdd {kit.PMOS} ", text, re.M)
        assert re.search(rf"^Xsense_down_{output} {output} {source} 0 0 {kit.NMOS} ", text, re.M)
        assert len(re.findall(rf"^Xtrim\d_leg\d_{output} leg\d_{output} {source} 0 0 ", text, re.M)) == 7
        assert re.search(rf"^croute_{output} {output} 0 1f$", text, re.M)
        assert re.search(rf"^v{source} {source} 0 pwl\(", text, re.M)
    assert "Xpredischarge" not in text
    assert re.search(r"^vtrim2 trim2 0 1\.2$", text, re.M) and re.search(r"^vtrim0 trim0 0 0$", text, re.M)


def test_every_q_carries_its_load(kit):
    text = render(kit)
    assert re.findall(r"^cq(\d) q(\d) 0 5f$", text, re.M) == [(str(pair), str(pair)) for pair in range(4)]


def test_sense_inputs_are_the_complement_of_the_outputs(kit):
    text = render(kit)
    assert pwl_points(text, "vrbe0")[0] == (0.0, "{vdd}")
    assert pwl_points(text, "vrbe1")[0] == (0.0, "0")
    assert pwl_points(text, "vrbo0")[0] == (0.0, "0")


def test_every_delay_event_moves_q_both_ways_in_some_pair():
    found = {(name.rstrip("0123456789_").rstrip("0123456789"), edge) for name, _, _, _, edge, _ in
             study.delay_events()}
    assert found == {("select", "rise"), ("select", "fall"), ("data", "rise"), ("data", "fall")}
    for pair in range(study.PAIRS):
        levels = [study.selected(*state) for state in study.delay_states(pair)]
        assert all(one != other for one, other in zip(levels, levels[1:]))


def test_data_events_trigger_on_the_selected_output():
    triggers = {name: trigger for name, trigger, *_ in study.delay_events()}
    assert triggers["data2_1"] == "soe1" and triggers["data4_1"] == "soo1"
    assert triggers["select0_3"] == "cs"


def test_cs_edges_sit_on_the_select_events(kit):
    text = render(kit)
    rises = [time for time, level in pwl_points(text, "vcs") if level == "{vdd}"]
    assert rises[0] == pytest.approx(20e-9 + 50e-12)
    assert len(pwl_points(text, "vcs")) == 1 + 2 * 4


def test_latch_input_moves_at_its_own_offset_after_re(kit):
    text = render(kit, "latch", offsets={0: -1e-9, 1: 0.25e-9, 2: 0.0, 3: 2e-9})
    assert pwl_points(text, "vre") == [(0.0, "{vdd}"), (pytest.approx(19.95e-9), "{vdd}"),
                                       (pytest.approx(20.05e-9), "0")]
    assert pwl_points(text, "vrbe0")[1:] == [(pytest.approx(18.95e-9), "{vdd}"), (pytest.approx(19.05e-9), "0")]
    assert pwl_points(text, "vrbe1")[1:] == [(pytest.approx(20.2e-9), "0"), (pytest.approx(20.3e-9), "{vdd}")]
    assert pwl_points(text, "vrbe3")[1][0] == pytest.approx(21.95e-9)
    assert pwl_points(text, "vcs") == [(0.0, "0")]


def test_retain_holds_the_unselected_output_at_the_held_level(kit):
    text = render(kit, "retain", offsets=offsets(0.1e-9))
    for pair in range(study.PAIRS):
        assert pwl_points(text, f"vrbo{pair}") == [(0.0, pwl_points(text, f"vrbe{pair}")[0][1])]
    cs = pwl_points(text, "vcs")
    assert len(cs) == 1 + 2 * 19 and cs[-1][0] < 20e-9 + 1e-6
    assert len(pwl_points(text, "vd")) == 1 + 2 * 19
    assert re.search(r"^tran 0\.0010n 1\.02\d*e-06 0 0\.0190n$", text, re.M)


def test_unknown_run_fails(kit):
    with pytest.raises(StudyError, match="no column_mux2 run"):
        render(kit, "write")


def test_probe_holds_one_rising_and_one_falling_q(kit):
    text, rising, falling = study.probe_deck(kit, row_text(kit), "tt", 1.2, 27)
    assert (rising, falling) == (0, 1)
    assert "vprobe_rise q0 0 dc 0.6000 ac 1" in text and "vprobe_fall q1 0 dc 0.6000 ac 1" in text
    assert "let i_fall_ua = -i(vprobe_fall) * 1e6" in text and "\ntran " not in text
    assert re.search(r"^vrbe0 rbe0 0 pwl\(0\.0000n 0\)$", text, re.M)
    assert re.search(r"^vcs cs 0 pwl\(0\.0000n 0\)$", text, re.M)


def test_pair_deck_takes_the_output_sizes(kit):
    text = study.pair_deck(kit, "tt", 1.2, 27)
    w, l = sizing.mux_sizes(kit.NAME)["pout"]
    assert f"Xpout_qs qs gs vdd vdd {kit.PMOS} {kit.device_sizes(w, l)}" in text
    assert "cqs qs 0 5f" in text and "set num_threads=1" in text


# ------------------------------------------------------------------------------
#  Delays
# ------------------------------------------------------------------------------

def delay_outputs(value=300e-12, **changes):
    figures = {name: value for name, *_ in study.delay_events()}
    figures.update({f"edge_{pair}": 100e-12 for pair in range(study.PAIRS)}, oxide_v=1.3)
    figures.update(changes)
    return figures


def test_worst_delay_is_the_largest_over_pairs_in_either_order():
    for first, second in ((400e-12, 900e-12), (900e-12, 400e-12)):
        figures = delay_outputs(select0_0=first, select0_2=second)
        assert study.delay_figures(figures)["select_rise_ps"] == pytest.approx(900)
    figures = delay_outputs(data2_1=700e-12, data2_3=500e-12)
    result = study.delay_figures(figures)
    assert result["data_fall_ps"] == pytest.approx(700) and result["data_rise_ps"] == pytest.approx(300)


@pytest.mark.parametrize("value", [0.0, -1e-12, 19.5e-9, 19.6e-9])
def test_delay_outside_its_window_fails(value):
    with pytest.raises(StudyError, match="did not follow"):
        study.delay_figures(delay_outputs(select3_2=value))


def test_delay_just_inside_its_window_passes():
    assert study.delay_figures(delay_outputs(select3_2=19.49e-9))["select_fall_ps"] == pytest.approx(19490)


def test_q_edges_take_the_pairs_of_their_direction():
    result = study.delay_figures(delay_outputs(edge_0=120e-12, edge_2=150e-12, edge_1=90e-12, edge_3=80e-12))
    assert result["q_rise_ps"] == pytest.approx(150) and result["q_fall_ps"] == pytest.approx(90)
    with pytest.raises(StudyError, match="edge"):
        study.delay_figures(delay_outputs(edge_1=-1e-12))


# ------------------------------------------------------------------------------
#  Parsing and runs
# ------------------------------------------------------------------------------

def latch_stdout(end="3.400000e-08", **changes):
    values = {"re_fall": 20.05e-9}
    for pair in range(study.PAIRS):
        start = study.first_level(pair)
        values.update({f"so_{pair}": 20.1e-9, f"q_max_{pair}": 1.2 if start else 0.01,
                       f"q_min_{pair}": 1.19 if start else 0.0, f"q_end_{pair}": 1.2 * start})
    values.update(changes)
    lines = [f"end_s = {end}", "steps = 2.0e+03"] + [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def fake_ngspice(outputs, logs=None):
    """Hands out the stdouts in turn, and writes the matching log, 'Timestep too small' for a failed one."""
    calls = []

    def run(kit, text, folder, cells=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        output = outputs[len(calls)]
        calls.append(Path(folder))
        if isinstance(output, Exception):
            (Path(folder) / "run.log").write_text((logs or {}).get(len(calls) - 1, ""))
            raise output
        (Path(folder) / "run.log").write_text("")
        return output
    run.calls = calls
    return run


def simulate(kit, folder):
    return study.simulate(kit, row_text(kit), folder, "tt", 1.2, 27, "latch", study.LATCH, offsets=offsets())


def test_latch_figures_parsed(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice([latch_stdout()]))
    figures = simulate(kit, tmp_path)
    assert figures["q_end_1"] == pytest.approx(1.2)
    assert study.input_delay(figures, 0) == pytest.approx(0.05e-9)


def test_missing_measure_fails(monkeypatch, tmp_path, kit):
    text = "\n".join(line for line in latch_stdout().splitlines() if not line.startswith("q_end_2 "))
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice([text]))
    with pytest.raises(StudyError, match="q_end_2"):
        simulate(kit, tmp_path)


@pytest.mark.parametrize("garbled", ["q_min_3 = 1.1.9", "q_min_3 = nan", "q_min_3 = 1.19 V", "q_min_3 1.19"])
def test_garbled_or_unparsed_line_fails(monkeypatch, tmp_path, kit, garbled):
    text = re.sub(r"(?m)^q_min_3 = .*$", garbled, latch_stdout())
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice([text]))
    with pytest.raises(StudyError, match="q_min_3"):
        simulate(kit, tmp_path)


def test_transient_cut_short_fails(monkeypatch, tmp_path, kit):
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice([latch_stdout(end="3.3999e-08")]))
    with pytest.raises(StudyError, match="ended"):
        simulate(kit, tmp_path)


def test_timestep_stop_is_run_once_more_with_a_smaller_step(monkeypatch, tmp_path, kit):
    stop = StudyError("ngspice exited with 1")
    fake = fake_ngspice([stop, latch_stdout()], {0: "doAnalyses: TRAN:  Timestep too small; time = 1.4e-07"})
    monkeypatch.setattr(study.column, "ngspice", fake)
    simulate(kit, tmp_path)
    assert fake.calls == [tmp_path, tmp_path / "retry"]


def test_timestep_stop_twice_fails(monkeypatch, tmp_path, kit):
    stop = StudyError("ngspice exited with 1")
    fake = fake_ngspice([stop, stop], {0: "Timestep too small", 1: "Timestep too small"})
    monkeypatch.setattr(study.column, "ngspice", fake)
    with pytest.raises(StudyError):
        simulate(kit, tmp_path)


def test_other_simulator_errors_are_not_repeated(monkeypatch, tmp_path, kit):
    fake = fake_ngspice([StudyError("ngspice exited with 1"), latch_stdout()], {0: "Error: singular matrix"})
    monkeypatch.setattr(study.column, "ngspice", fake)
    with pytest.raises(StudyError, match="exited"):
        simulate(kit, tmp_path)
    assert len(fake.calls) == 1


def test_retry_deck_takes_the_smaller_step(kit):
    text = render(kit, "latch", offsets=offsets(), tmax_scale=study.RETRY_SCALE)
    assert re.search(r"^tran 0\.0010n \S+ 0 0\.0177n$", text, re.M)


# ------------------------------------------------------------------------------
#  Latch checks and limits
# ------------------------------------------------------------------------------

def latch_figures(**changes):
    return study.column.parse(latch_stdout(**changes), study.LATCH)


def test_excursion_just_inside_the_limit_holds():
    figures = latch_figures(q_max_0=0.119, q_min_1=1.081)
    assert study.held(figures, 0, 1.2) and study.held(figures, 1, 1.2)


def test_excursion_just_past_the_limit_does_not_hold():
    figures = latch_figures(q_max_0=0.121, q_min_1=1.079)
    assert not study.held(figures, 0, 1.2) and not study.held(figures, 1, 1.2)


def test_new_level_just_inside_and_past_the_limit():
    assert study.taken(latch_figures(q_end_2=1.081), 2, 1.2)
    assert not study.taken(latch_figures(q_end_2=1.079), 2, 1.2)
    assert study.taken(latch_figures(q_end_3=0.119), 3, 1.2)
    assert not study.taken(latch_figures(q_end_3=0.121), 3, 1.2)


def retain(**changes):
    figures = latch_figures(**changes)
    return study.retain_figures(figures, 1.2)


def test_retain_takes_the_larger_excursion_of_each_bit_in_either_order():
    for first, second in ((0.005, 0.02), (0.02, 0.005)):
        result = retain(q_max_0=first, q_max_2=second)
        assert result["retain_zero_mv"] == pytest.approx(20) and result["held_zero"]
    for first, second in ((1.19, 1.17), (1.17, 1.19)):
        assert retain(q_min_1=first, q_min_3=second)["retain_one_mv"] == pytest.approx(30)


def test_retain_just_past_the_limit_fails():
    assert not retain(q_min_3=1.079)["held_one"]
    assert retain(q_min_3=1.081)["held_one"]
    assert not retain(q_max_2=0.121)["held_zero"]


# ------------------------------------------------------------------------------
#  Bisection
# ------------------------------------------------------------------------------

def threshold_trial(thresholds, late):
    runs = []

    def trial(offsets):
        runs.append(dict(offsets))
        return {name: (offset >= thresholds[name]) == late[name] for name, offset in offsets.items()}
    trial.runs = runs
    return trial


def test_bisection_finds_each_boundary_to_its_resolution():
    late = {"hold": True, "setup": False}
    thresholds = {"hold": 0.123e-9, "setup": -1.7e-9}
    trial = threshold_trial(thresholds, late)
    found = study.bisect_together(trial, late)
    step = (study.OFFSET_BOUND - study.OFFSET_LEAST) / 2 ** study.BISECTION_STEPS
    assert thresholds["hold"] <= found["hold"] < thresholds["hold"] + step
    assert thresholds["setup"] - step <= found["setup"] < thresholds["setup"]
    assert len(trial.runs) == 2 + study.BISECTION_STEPS


@pytest.mark.parametrize("threshold", [study.OFFSET_LEAST - 1e-12, study.OFFSET_BOUND + 1e-12])
def test_bisection_that_does_not_resolve_fails(threshold):
    late = {"hold": True}
    with pytest.raises(StudyError, match="hold not resolved"):
        study.bisect_together(threshold_trial({"hold": threshold}, late), late)


def test_bisection_of_a_check_that_passes_the_wrong_way_fails():
    late = {"setup": False}
    trial = threshold_trial({"setup": 0.0}, {"setup": True})
    with pytest.raises(StudyError, match="setup not resolved"):
        study.bisect_together(trial, late)


def test_each_search_has_its_own_pair_and_value():
    pairs = {name: pair for name, pair, _, _ in study.SEARCHES}
    assert [study.first_level(pairs[name]) for name in ("hold_zero_ps", "hold_one_ps")] == [0, 1]
    assert [1 - study.first_level(pairs[name]) for name in ("setup_zero_ps", "setup_one_ps")] == [0, 1]
    assert len(set(pairs.values())) == study.PAIRS


# ------------------------------------------------------------------------------
#  Hand check, worst values and verdict
# ------------------------------------------------------------------------------

def test_non_positive_probe_figure_fails(monkeypatch, tmp_path, kit):
    probe = "i_rise_ua = 20\ni_fall_ua = -3\nc_rise_ff = 6\nc_fall_ff = 6\n"
    pair = probe.replace("-3", "30") + "step_rise_ps = 200\nstep_fall_ps = 100\n"
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice([probe, pair]))
    with pytest.raises(StudyError, match="i_fall_ua"):
        study.hand_figures(kit, row_text(kit), tmp_path, "tt", 1.2, 27, delay_outputs())


def test_hand_ratio_is_the_edge_over_two_point_two_r_c(monkeypatch, tmp_path, kit):
    probe = "i_rise_ua = 20\ni_fall_ua = 40\nc_rise_ff = 6\nc_fall_ff = 5\n"
    pair = probe + "step_rise_ps = 396\nstep_fall_ps = 165\n"
    monkeypatch.setattr(study.column, "ngspice", fake_ngspice([probe, pair]))
    result = study.hand_figures(kit, row_text(kit), tmp_path, "tt", 1.2, 27,
                                delay_outputs(edge_0=198e-12, edge_1=330e-12))
    assert result["hand_rise_ps"] == pytest.approx(2.2 * 30e3 * 6e-15 * 1e12)
    assert result["row_rise_ratio"] == pytest.approx(0.5) and result["pair_rise_ratio"] == pytest.approx(1.0)
    assert result["row_fall_ratio"] == pytest.approx(2.0) and result["pair_fall_ratio"] == pytest.approx(1.0)


def rows(name, *values):
    return [{"corner": "tt", "temp": index, "vdd": 1.2, name: value} for index, value in enumerate(values)]


def test_worst_point_is_the_same_in_either_order():
    assert study.worst(rows("hold_one_ps", -20.0, 35.0), "hold_one_ps")["temp"] == 1
    assert study.worst(rows("hold_one_ps", 35.0, -20.0), "hold_one_ps")["temp"] == 0


def test_summary_names_the_point_of_each_worst():
    row = {name: 1.0 for name in study.WORST}
    text = study.summary([{**row, "corner": "ss", "temp": -40, "vdd": 1.08},
                          {**row, "setup_one_ps": 900.0, "corner": "sf", "temp": 85, "vdd": 1.2}])
    assert "worst setup_one_ps = 900 at sf 85 C 1.20 V" in text and "worst oxide_v = 1 at ss -40 C 1.08 V" in text


def test_held_verdict_lists_every_point_that_lost_a_bit():
    rows_ = [{"held_one": True, "held_zero": True}, {"held_one": True, "held_zero": False},
             {"held_one": False, "held_zero": True}]
    assert study.held_verdict(rows_) == rows_[1:]
    assert study.held_verdict(rows_[:1]) == []


def test_latch_figures_come_from_each_search_s_own_passing_run(monkeypatch, tmp_path, kit):
    thresholds = {0: 0.05e-9, 1: -0.2e-9, 2: -1.5e-9, 3: -0.3e-9}

    def simulate(kit, text, folder, corner, vdd, temp, run, required, offsets, buffered=False):
        Path(folder).mkdir(parents=True)
        values = {"re_fall": 20e-9}
        for pair, offset in offsets.items():
            start, late = study.first_level(pair), offset >= thresholds[pair]
            moved = not late
            level = (1 - start) * vdd if moved else start * vdd
            values.update({f"so_{pair}": 20e-9 + offset, f"q_max_{pair}": max(level, start * vdd),
                           f"q_min_{pair}": min(level, start * vdd), f"q_end_{pair}": level})
        return values

    monkeypatch.setattr(study, "simulate", simulate)
    result, offsets = study.latch_figures(kit, row_text(kit), tmp_path, "tt", 1.2, 27)
    step = (study.OFFSET_BOUND - study.OFFSET_LEAST) / 2 ** study.BISECTION_STEPS * 1e12
    assert 50 <= result["hold_zero_ps"] < 50 + step and -200 <= result["hold_one_ps"] < -200 + step
    assert 1500 < result["setup_one_ps"] <= 1500 + step and 300 < result["setup_zero_ps"] <= 300 + step
    assert offsets[0] == pytest.approx(result["hold_zero_ps"] * 1e-12)
    assert result["latch_runs"] == 2 + study.BISECTION_STEPS


# ------------------------------------------------------------------------------
#  Buffered sense outputs
# ------------------------------------------------------------------------------

def test_bare_sense_inverter_drives_the_output(kit):
    devices = {name: nets for name, nets, *_ in study.sense_devices(kit, "soe0")}
    assert devices["sense_up_soe0"][0] == "soe0" and not any(name.startswith("buffer") for name in devices)


def test_buffer_of_two_inverters_drives_the_output(kit):
    devices = {name: (nets, w) for name, nets, _, w, _ in study.sense_devices(kit, "soo2", buffered=True)}
    assert devices["sense_up_soo2"][0][0] == "sx_soo2"
    assert devices["buffer0_pmos_soo2"][0] == ("sb_soo2", "sx_soo2", "vdd", "vdd")
    assert devices["buffer1_nmos_soo2"][0] == ("soo2", "sb_soo2", "0", "0")
    w, _ = sizing.mux_sizes(kit.NAME)["nout"]
    assert devices["buffer0_nmos_soo2"][1] == pytest.approx(w)
    assert devices["buffer1_nmos_soo2"][1] == pytest.approx(2 * w)


def test_buffered_deck_places_and_probes_the_buffers(kit):
    text = render(kit, buffered=True)
    assert len(re.findall(r"^\S*buffer\d_(pmos|nmos)_so[eo]\d ", text, re.M)) == 4 * 8
    assert "v(sb_soe0) - v(soe0)" in text
    assert not re.search(r"^\S*buffer", render(kit), re.M)
