# ==============================================================================
#  column_mux2_study.py   column mux and read latch row over ten points
# ==============================================================================

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import write_read_study as column
from rwl_driver_study import worst
from wwl_driver_study import own_ground as ground_renamed
from rhomemtile.benches import BenchError, render, wiring_capacitance_ff
from rhomemtile.kits import get_kit
from rhomemtile.sizing.column_mux2 import mux_fingers, mux_sizes, row_ports, schematic
from rhomemtile.sizing.read_path import TRIM_WEIGHTS
from rhomemtile.sizing.wwl_driver import edge_estimate_ps

TEMPLATE = ROOT / "benches" / "column_mux2.cir"
CELL = "column_mux2"
PAIRS = 4
COLUMNS = ("soe", "soo")

# ------------------------------------------------------------------------------
#  Loads
# ------------------------------------------------------------------------------

# Q leaves the macro to the read data register, whose input is about 2 fF in
# a small standard cell, over a route of the order of 20 um at about
# 0.15 fF/um. The wire inside the row comes with the extracted netlist only.
Q_LOAD_FF = 5.0

# The sense_trim slices abut the mux row, so each sense output reaches its
# mux input over at most a pair width of metal.
SO_ROUTE_FF = 1.0

# ------------------------------------------------------------------------------
#  Timing and step
# ------------------------------------------------------------------------------

EDGE          = 100e-12
EVENT_SPACING = 20e-9
EVENT_LEAD    = 0.5e-9
RE_FALL       = 20e-9
WINDOW_START  = 0.5e-9
SETTLE        = 10e-9
END_GUARD     = 10e-12
TSTEP         = 1e-12
TMAX          = 19e-12
SPARE_STEPS   = 5000

# ngspice can stop with "Timestep too small" when a run of steps at TMAX ends
# a float rounding short of a breakpoint, as it did with TMAX at 20 ps and a
# stop at 140 ns. TMAX is therefore an odd value, and a run that stops so is
# repeated once with TMAX times RETRY_SCALE.
RETRY_SCALE = 0.93

# Every select edge and every data edge of the delay run changes Q. The pairs
# start with opposite data, so each event moves Q up in two pairs and down in
# the other two. The events are far apart because on SKY130 at ss and -40 C
# the transmission gates pass a rising level in about 7 ns.
EVENTS = ("select", "select", "data", "select", "data", "select")
EDGE_EVENT = 2

# The selected input moves at RE_FALL + offset. Eleven steps over 20 ns
# resolve 9.8 ps.
OFFSET_LEAST    = -16e-9
OFFSET_BOUND    = 4e-9
BISECTION_STEPS = 11

# The held bit must survive its input swinging 50 ps after the hold time, CS
# toggling and the write data toggling, for 1 us.
HOLD_GUARD    = 50e-12
RETAIN        = 1e-6
TOGGLE_PERIOD = 50e-9

# The retain run keeps the short step of the other runs. With the bit latched
# just after its hold time the latch resolves slowly, and at sf and -40 C on
# SKY130 a step of 97 ps let a held '0' resolve to '1' that holds with 19 ps.
TMAX_RETAIN   = TMAX

# A Q that stays within 0.1 VDD of its rail has not changed, and a held bit
# must stay there, that is 0.4 VDD on its side of VDD/2.
CHANGE_LIMIT = 0.1

VALUES = (("one", 1), ("zero", 0))
DELAYS = ("select_rise_ps", "select_fall_ps", "data_rise_ps", "data_fall_ps")
LATCH = ("re_fall",) + tuple(f"{name}_{pair}" for pair in range(PAIRS) for name in ("so", "q_max", "q_min", "q_end"))
RETAIN_FIGURES = ("re_fall",) + tuple(f"{name}_{pair}" for pair in range(PAIRS) for name in ("so", "q_max", "q_min"))
PROBE = ("i_rise_ua", "i_fall_ua", "c_rise_ff", "c_fall_ff")
PAIR = ("i_rise_ua", "i_fall_ua", "c_rise_ff", "c_fall_ff", "step_rise_ps", "step_fall_ps")


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

def row_netlist(kit, signoff, source, root=ROOT):
    """The mux row: 'schematic' from the sizing, 'built' by make, 'extracted' by signoff."""
    return case_checked(own_ground(column.source_netlist(kit, signoff, source, CELL, schematic, root)))


def own_ground(text):
    return ground_renamed(text, CELL)


def case_checked(text):
    """The row unchanged, or an error if an inner net differs from a port only in case.

    ngspice folds case, so such a net would be the port itself, as the
    output inverter's input once was Q in the schematic.
    """
    ports = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", CELL]:
            inside = True
            ports = {port.lower(): port for port in fields[2:]}
        elif inside and fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0][0] in "xXmMcCrR":
            end = 5 if fields[0][0] in "xXmM" else 3
            clashes = [net for net in fields[1:end] if net.lower() in ports and net != ports[net.lower()]]
            if clashes:
                raise column.StudyError(f"{CELL}: net {clashes[0]} differs from the port "
                                        f"{ports[clashes[0].lower()]} only in case")
    return text


def row_nets(kit, text):
    """Deck net of every port of the row, matched by name."""
    wanted = {}
    for port in row_ports(PAIRS):
        if port.startswith(("SOE", "SOO", "Q")):
            wanted[port] = port.lower()
        elif port.startswith("D"):
            wanted[port] = "d"
        else:
            wanted[port] = {"CS": "cs", "RE": "re", "VDD": "vdd", "GND": "vss"}[port]
    wanted["VSSD"] = wanted.pop("GND")
    return column.subcircuit_nets(kit, text, CELL, wanted)


def q_wire_ff(text, source):
    """Extracted wiring on Q0, or None for the schematic."""
    if source == "schematic":
        return None
    return wiring_capacitance_ff(text, CELL, "Q0")


# ------------------------------------------------------------------------------
#  Sense inverters
# ------------------------------------------------------------------------------

def sense_input(output):
    return output.replace("so", "rb", 1)


def sense_devices(kit, output, buffered=False):
    """The read path's trimmed sense inverter driving one sense output, as (name, nets, model, W, L).

    With `buffered` the inverter drives two inverters in series, the first of
    the mux's own sizes and the second twice as wide, and the second drives
    the sense output.
    """
    devices = []
    node = f"sx_{output}" if buffered else output
    for name, nets, model, w, l in column.sense_devices(kit)[1:]:
        mapped = {"out": node, "rbl": sense_input(output)}
        mapped.update({f"leg{bit}": f"leg{bit}_{output}" for bit in range(len(TRIM_WEIGHTS))})
        devices.append((f"{name}_{output}", tuple(mapped.get(net, net) for net in nets), model, w, l))
    if buffered:
        sizes = mux_sizes(kit.NAME)
        for stage, (into, out, scale) in enumerate(((node, f"sb_{output}", 1), (f"sb_{output}", output, 2))):
            for kind, device, supply in (("pmos", "pout", "vdd"), ("nmos", "nout", "0")):
                w, l = sizes[device]
                model = kit.PMOS if kind == "pmos" else kit.NMOS
                devices.append((f"buffer{stage}_{kind}_{output}", (out, into, supply, supply), model, scale * w, l))
    return devices


def sense_outputs():
    return [f"{name}{pair}" for pair in range(PAIRS) for name in COLUMNS]


def sense_pairs(kit, buffered=False):
    pairs = set()
    for output in sense_outputs():
        for _, (drain, gate, source, body), _, _, _ in sense_devices(kit, output, buffered):
            pairs.update((column.node(gate), column.node(other)) for other in (drain, source, body))
    return pairs


def oxide_pairs(kit, text, nets, buffered=False):
    pairs = column.instance_pairs(text, CELL, [("xrow", nets)]) | sense_pairs(kit, buffered)
    return sorted((gate, other) for gate, other in pairs if gate != other)


# ------------------------------------------------------------------------------
#  Stimulus
# ------------------------------------------------------------------------------

def first_level(pair):
    return pair % 2


def selected(cs, soe, soo):
    return soo if cs else soe


def delay_states(pair):
    """(CS, SOE, SOO) of one pair before the first event and after each."""
    cs, soe, soo = 0, first_level(pair), 1 - first_level(pair)
    states = [(cs, soe, soo)]
    for kind in EVENTS:
        if kind == "select":
            cs ^= 1
        else:
            soe, soo = soo, soe
        states.append((cs, soe, soo))
    return states


def event_time(index):
    return EVENT_SPACING * (index + 1)


def level(bit):
    return "{vdd}" if bit else "0"


def logic_pwl(initial, changes, edge=EDGE):
    """PWL points of a logic waveform that starts at `initial` and takes each (time, bit) of `changes`."""
    points = [(0, level(initial))]
    now = initial
    for time, bit in changes:
        if bit == now:
            continue
        points += [(time - edge / 2, level(now)), (time + edge / 2, level(bit))]
        now = bit
    return column.pwl(points)


def delay_stimulus():
    """Sense levels of every output and CS through the delay run."""
    levels = {}
    for pair in range(PAIRS):
        states = delay_states(pair)
        for position, name in ((1, "soe"), (2, "soo")):
            levels[f"{name}{pair}"] = (states[0][position], [(event_time(index), state[position])
                                                             for index, state in enumerate(states[1:])])
    cs = (0, [(event_time(index), state[0]) for index, state in enumerate(delay_states(0)[1:])])
    return levels, cs, (1, [])


def latch_stimulus(offsets):
    """Even column selected, RE falling, and each selected output moving to the other level at RE_FALL + its
    offset."""
    levels = {}
    for pair in range(PAIRS):
        start = first_level(pair)
        levels[f"soe{pair}"] = (start, [(RE_FALL + offsets[pair], 1 - start)])
        levels[f"soo{pair}"] = (1 - start, [])
    return levels, (0, []), (1, [(RE_FALL, 0)])


def retain_stimulus(offsets):
    """Each selected output swings at RE_FALL + its offset, the unselected one stays at the held level,
    and CS toggles, so that y alternates between the wrong and the held level."""
    levels = {}
    for pair in range(PAIRS):
        start = first_level(pair)
        levels[f"soe{pair}"] = (start, [(RE_FALL + offsets[pair], 1 - start)])
        levels[f"soo{pair}"] = (start, [])
    toggles = [(RE_FALL + TOGGLE_PERIOD * (index + 0.5), (index + 1) % 2)
               for index in range(int(RETAIN / TOGGLE_PERIOD) - 1)]
    return levels, (0, toggles), (1, [(RE_FALL, 0)])


def data_toggles():
    return (0, [(RE_FALL + TOGGLE_PERIOD * (index + 0.25), (index + 1) % 2)
                for index in range(int(RETAIN / TOGGLE_PERIOD) - 1)])


def inverted(levels):
    """The levels of the sense inputs, the complement of the outputs."""
    return {output: (1 - start, [(time, 1 - bit) for time, bit in changes])
            for output, (start, changes) in levels.items()}


# ------------------------------------------------------------------------------
#  Measures
# ------------------------------------------------------------------------------

def direction(before, after):
    if before == after:
        raise column.StudyError("an event that does not move its signal")
    return "rise" if after > before else "fall"


def delay_events():
    """(name, trigger net, trigger direction, Q net, Q direction, event index) of every delay measure."""
    found = []
    for pair in range(PAIRS):
        states = delay_states(pair)
        for index, kind in enumerate(EVENTS):
            before, after = states[index], states[index + 1]
            if kind == "select":
                trigger, edge = "cs", direction(before[0], after[0])
            else:
                name = "soo" if after[0] else "soe"
                position = 2 if after[0] else 1
                trigger, edge = f"{name}{pair}", direction(before[position], after[position])
            found.append((f"{kind}{index}_{pair}", trigger, edge, f"q{pair}",
                          direction(selected(*before), selected(*after)), index))
    return found


def edge_directions():
    """Q direction of every pair at the edge event."""
    return {pair: direction(selected(*delay_states(pair)[EDGE_EVENT]), selected(*delay_states(pair)[EDGE_EVENT + 1]))
            for pair in range(PAIRS)}


def delay_measures(vdd):
    half, low, high = f"{vdd / 2:.4f}", f"{0.1 * vdd:.4f}", f"{0.9 * vdd:.4f}"
    lines = []
    for name, trigger, edge, q, edge_q, index in delay_events():
        start = column.instant(event_time(index) - EVENT_LEAD)
        lines.append(f"meas tran {name} trig v({trigger}) val={half} {edge}=1 td={start} "
                     f"targ v({q}) val={half} {edge_q}=1 td={start}")
    lines += ["", "* Q edge at the first data event"]
    start = column.instant(event_time(EDGE_EVENT) - EVENT_LEAD)
    for pair, edge in edge_directions().items():
        first, last = (low, high) if edge == "rise" else (high, low)
        lines.append(f"meas tran edge_{pair} trig v(q{pair}) val={first} {edge}=1 td={start} "
                     f"targ v(q{pair}) val={last} {edge}=1 td={start}")
    return "\n".join(lines)


def latch_measures(vdd, stop, window_start=WINDOW_START):
    half = f"{vdd / 2:.4f}"
    lines = [f"meas tran re_fall when v(re)={half} fall=1"]
    for pair in range(PAIRS):
        lines += [f"meas tran so_{pair} when v(soe{pair})={half} cross=1 td={column.instant(WINDOW_START)}",
                  f"meas tran q_max_{pair} max v(q{pair}) from={column.exact(window_start)} to={column.exact(stop)}",
                  f"meas tran q_min_{pair} min v(q{pair}) from={column.exact(window_start)} to={column.exact(stop)}"]
    return lines


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def probe_stimulus():
    """Every level held as it is after the edge event."""
    levels = {}
    for pair in range(PAIRS):
        cs, soe, soo = delay_states(pair)[EDGE_EVENT + 1]
        levels.update({f"soe{pair}": (soe, []), f"soo{pair}": (soo, [])})
    return levels, (cs, []), (1, [])


def stimulus(run, offsets=None):
    """Sense levels, CS, RE and the write data of one run, its stop time and its largest step."""
    data = (0, [])
    if run == "delay":
        levels, cs, re = delay_stimulus()
        stop, tmax = event_time(len(EVENTS)), TMAX
    elif run == "latch":
        levels, cs, re = latch_stimulus(offsets)
        stop, tmax = RE_FALL + OFFSET_BOUND + SETTLE, TMAX
    elif run == "retain":
        levels, cs, re = retain_stimulus(offsets)
        data = data_toggles()
        stop, tmax = RE_FALL + RETAIN, TMAX_RETAIN
    elif run == "probe":
        levels, cs, re = probe_stimulus()
        stop, tmax = event_time(len(EVENTS)), TMAX
    else:
        raise column.StudyError(f"no {CELL} run {run}")
    return levels, cs, re, data, stop, tmax


def deck(kit, text, corner, vdd, temp, run, offsets=None, tmax_scale=1.0, buffered=False):
    """The deck of one run: 'delay', 'latch' or 'retain' with one input offset per pair, or the circuit of
    the 'probe' operating point."""
    nets = row_nets(kit, text)
    levels, cs, re, data, stop, tmax = stimulus(run, offsets)
    tmax *= tmax_scale
    inputs = inverted(levels)

    sense = []
    for output in sense_outputs():
        sense += [f"* {output.upper()}"] + [column.device_line(kit, *device)
                                             for device in sense_devices(kit, output, buffered)]
    pairs = oxide_pairs(kit, text, nets, buffered) if run == "delay" else []
    watched = {"cs", "re"} | {f"q{pair}" for pair in range(PAIRS)} | set(sense_outputs())
    saved = sorted({node for pair in pairs for node in pair if node != "0"} | watched)

    if run == "delay":
        measures = [delay_measures(vdd), "", "* Gate oxide", "let oxide_v = 0", column.oxide_lines(pairs),
                    "print oxide_v"]
        names = [event[0] for event in delay_events()] + [f"edge_{pair}" for pair in range(PAIRS)]
    elif run == "latch":
        measures = latch_measures(vdd, stop)
        measures += [f"meas tran q_end_{pair} find v(q{pair}) at={column.exact(stop - END_GUARD)}"
                     for pair in range(PAIRS)]
        names = LATCH
    elif run == "retain":
        measures = latch_measures(vdd, stop, RE_FALL + EDGE)
        names = RETAIN_FIGURES
    else:
        measures, names = [], ["end_s"]
    measures.append("print " + " ".join(names))

    values = {
        "kit_title":    kit.TITLE,
        "corner":       corner,
        "temp":         temp,
        "vdd":          f"{vdd:.2f}",
        "run":          run,
        "models":       "\n".join(kit.model_lines(corner)),
        "trim":         "\n".join(f"v{name} {name} 0 {value}" for name, value in column.trim_levels(column.TRIM_CODE,
                                                                                                   vdd).items()),
        "cs":           logic_pwl(*cs),
        "re":           logic_pwl(*re),
        "data":         logic_pwl(*data),
        "edge_ps":      f"{EDGE * 1e12:.0f}",
        "sense_inputs": "\n".join(f"v{sense_input(output)} {sense_input(output)} 0 pwl({logic_pwl(*inputs[output])})"
                                  for output in sense_outputs()),
        "sense":        "\n".join(sense),
        "routes":       "\n".join(f"croute_{output} {output} 0 {SO_ROUTE_FF:g}f" for output in sense_outputs()),
        "row":          f"xrow {' '.join(nets)} {CELL}",
        "q_load_ff":    f"{Q_LOAD_FF:g}",
        "q_load_note":  "the read data register and its route at the macro edge",
        "loads":        "\n".join(f"cq{pair} q{pair} 0 {Q_LOAD_FF:g}f" for pair in range(PAIRS)),
        "saved":        " ".join(f"v({node})" for node in saved),
        "step_bound":   2 * math.ceil(stop / tmax) + SPARE_STEPS,
        "tstep":        column.instant(TSTEP),
        "tstop":        column.exact(stop),
        "tmax":         column.instant(tmax),
        "measures":     "\n".join(measures),
    }
    return render(TEMPLATE.read_text(), values)


def stop_of(run):
    return stimulus(run, {pair: 0.0 for pair in range(PAIRS)})[4]


def probe_deck(kit, text, corner, vdd, temp, buffered=False):
    """Operating point after the edge event with one rising and one falling Q held at VDD/2, for the
    output devices' on-current and the load on Q by AC."""
    full = deck(kit, text, corner, vdd, temp, "probe", buffered=buffered)
    states = {pair: delay_states(pair)[EDGE_EVENT + 1] for pair in range(PAIRS)}
    rising, falling = [next(pair for pair in range(PAIRS) if selected(*states[pair]) == bit) for bit in (1, 0)]
    lines = [full[:full.index(".control")].rstrip(), "", "* Q held at half swing",
             f"vprobe_rise q{rising} 0 dc {vdd / 2:.4f} ac 1", f"vprobe_fall q{falling} 0 dc {vdd / 2:.4f} ac 1",
             "", ".control", "set num_threads=1", "op",
             "let i_rise_ua = i(vprobe_rise) * 1e6", "let i_fall_ua = -i(vprobe_fall) * 1e6",
             "print i_rise_ua i_fall_ua", "ac lin 1 1meg 1meg",
             "let c_rise_ff = abs(imag(i(vprobe_rise))) / (2 * pi * 1e6) * 1e15",
             "let c_fall_ff = abs(imag(i(vprobe_fall))) / (2 * pi * 1e6) * 1e15",
             "print c_rise_ff c_fall_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n", rising, falling


def pair_deck(kit, corner, vdd, temp):
    """The output pair of the sizing alone into Q_LOAD_FF: held at VDD/2 for its on-currents and load, and
    its gate stepped in 10 ps for its edges."""
    sizes, fingers = mux_sizes(kit.NAME), mux_fingers(kit.NAME)

    def device(name, drain, gate):
        w, l = sizes[name]
        model = kit.PMOS if name == "pout" else kit.NMOS
        supply, body = ("vdd", "vdd") if name == "pout" else ("0", "0")
        return (f"{kit.DEVICE_PREFIX}{name}_{drain} {drain} {gate} {supply} {body} {model} "
                f"{kit.device_sizes(w / fingers[name], l, fingers[name])}")

    half, low, high = f"{vdd / 2:.4f}", f"{0.1 * vdd:.4f}", f"{0.9 * vdd:.4f}"
    lines = [f"* Output pair of {CELL} alone at {kit.TITLE}, {corner}, {temp} C, {vdd:.2f} V",
             *kit.model_lines(corner), ".option seed=1", f".temp {temp}", f"vdd vdd 0 {vdd:.2f}", "",
             "* Held at half swing", "vgr gr 0 0", f"vgf gf 0 {vdd:.2f}",
             f"vqr qr 0 dc {half} ac 1", f"vqf qf 0 dc {half} ac 1"]
    lines += [device(name, q, gate) for q, gate in (("qr", "gr"), ("qf", "gf")) for name in ("pout", "nout")]
    lines += [f"cqr qr 0 {Q_LOAD_FF:g}f", f"cqf qf 0 {Q_LOAD_FF:g}f", "",
              "* Gate stepped down, then up", f"vgs gs 0 pwl(0 {vdd:.2f} 1n {vdd:.2f} 1.01n 0 3n 0 3.01n {vdd:.2f})"]
    lines += [device(name, "qs", "gs") for name in ("pout", "nout")]
    lines += [f"cqs qs 0 {Q_LOAD_FF:g}f", "",
              ".control", "set num_threads=1", "op",
              "let i_rise_ua = i(vqr) * 1e6", "let i_fall_ua = -i(vqf) * 1e6", "print i_rise_ua i_fall_ua",
              "ac lin 1 1meg 1meg",
              "let c_rise_ff = abs(imag(i(vqr))) / (2 * pi * 1e6) * 1e15",
              "let c_fall_ff = abs(imag(i(vqf))) / (2 * pi * 1e6) * 1e15", "print c_rise_ff c_fall_ff",
              "tran 1p 5n",
              f"meas tran rise_10 when v(qs)={low} rise=1", f"meas tran rise_90 when v(qs)={high} rise=1",
              f"meas tran fall_90 when v(qs)={high} fall=1", f"meas tran fall_10 when v(qs)={low} fall=1",
              "let step_rise_ps = (rise_90 - rise_10) * 1e12", "let step_fall_ps = (fall_10 - fall_90) * 1e12",
              "print step_rise_ps step_fall_ps", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def simulate(kit, text, folder, corner, vdd, temp, run, required, **options):
    try:
        stdout = column.ngspice(kit, deck(kit, text, corner, vdd, temp, run, **options), folder, text)
    except column.StudyError:
        if "Timestep too small" not in (Path(folder) / "run.log").read_text():
            raise
        folder = Path(folder) / "retry"
        stdout = column.ngspice(kit, deck(kit, text, corner, vdd, temp, run, tmax_scale=RETRY_SCALE, **options),
                                folder, text)
    figures = column.parse(stdout, ("end_s",) + tuple(required))
    if not math.isclose(figures["end_s"], stop_of(run), rel_tol=1e-9):
        raise column.StudyError(f"{folder}: transient ended at {figures['end_s']:g} s")
    return figures


def delay_figures(figures):
    """Worst select-to-Q and data-to-Q delay in each Q direction, and the Q edges in ps."""
    found = {name: [] for name in DELAYS}
    for name, _, _, _, edge_q, index in delay_events():
        value = figures[name]
        if not 0 < value < EVENT_SPACING - EVENT_LEAD:
            raise column.StudyError(f"{name} = {value:g} s: Q did not follow its event")
        kind = "select" if EVENTS[index] == "select" else "data"
        found[f"{kind}_{edge_q}_ps"].append(value * 1e12)
    result = {name: max(values) for name, values in found.items()}
    for edge in ("rise", "fall"):
        values = [figures[f"edge_{pair}"] * 1e12 for pair, found_edge in edge_directions().items()
                  if found_edge == edge]
        if not all(value > 0 for value in values):
            raise column.StudyError(f"a Q {edge} edge of {values} ps")
        result[f"q_{edge}_ps"] = max(values)
    result["oxide_v"] = figures["oxide_v"]
    return result


def excursion(figures, pair, held, vdd):
    """Largest move of Q in one pair away from the rail of the held bit, in V."""
    return vdd - figures[f"q_min_{pair}"] if held else figures[f"q_max_{pair}"]


def value_pairs(bit):
    """Pairs whose selected input starts at `bit`."""
    return [pair for pair in range(PAIRS) if first_level(pair) == bit]


def input_delay(figures, pair):
    return figures[f"so_{pair}"] - figures["re_fall"]


def held(figures, pair, vdd):
    """Q of a pair stayed within the limit of the rail of its first level after its input moved."""
    return excursion(figures, pair, first_level(pair), vdd) < CHANGE_LIMIT * vdd


def taken(figures, pair, vdd):
    """Q of a pair ended within the limit of the rail of its input's new level."""
    return abs(figures[f"q_end_{pair}"] - (1 - first_level(pair)) * vdd) < CHANGE_LIMIT * vdd


# Each pair carries one search, so that one run advances all four: the pairs
# that start at '0' give the hold of '0' and the setup of '1', and those that
# start at '1' the hold of '1' and the setup of '0'.
SEARCHES = (
    #  figure           pair  passes  passing late
    ("hold_zero_ps",    0,    held,   True),
    ("hold_one_ps",     1,    held,   True),
    ("setup_one_ps",    2,    taken,  False),
    ("setup_zero_ps",   3,    taken,  False),
)


def bisect_together(trial, searches, least=OFFSET_LEAST, bound=OFFSET_BOUND, steps=BISECTION_STEPS):
    """Bisect every search at once over a fixed number of steps.

    searches maps a name to whether it passes late (with the input moving after
    RE) or early. trial takes an offset per name and returns whether each passed.
    Every search must fail at one end of the range and pass at the other,
    otherwise its figure is not resolved. Returns the passing offset nearest the
    failing side for each name.
    """
    early = trial({name: least for name in searches})
    late = trial({name: bound for name in searches})
    for name, passing_late in searches.items():
        if (early[name], late[name]) != (not passing_late, passing_late):
            raise column.StudyError(f"{name} not resolved: passes {early[name]} at {least * 1e12:+.0f} ps and "
                                    f"{late[name]} at {bound * 1e12:+.0f} ps")
    ends = {name: (bound, least) if passing_late else (least, bound) for name, passing_late in searches.items()}
    for _ in range(steps):
        middles = {name: (passing + failing) / 2 for name, (passing, failing) in ends.items()}
        passed = trial(middles)
        ends = {name: (middles[name], failing) if passed[name] else (passing, middles[name])
                for name, (passing, failing) in ends.items()}
    return {name: passing for name, (passing, _) in ends.items()}


def latch_figures(kit, text, folder, corner, vdd, temp, buffered=False):
    """Hold and setup time of each bit in ps, from the input's VDD/2 crossing to RE's, and the stimulus
    offset of each hold boundary in s."""
    runs, passed_in = {}, {}
    pairs = {name: pair for name, pair, _, _ in SEARCHES}
    checks = {name: check for name, _, check, _ in SEARCHES}

    # Each figure is read from the last run in which its search passed, because
    # near a setup boundary the capture is marginal and a run with other
    # offsets in the other pairs takes other time steps.
    def trial(offsets):
        by_pair = {pairs[name]: offset for name, offset in offsets.items()}
        key = tuple(round(by_pair[pair] * 1e15) for pair in range(PAIRS))
        if key not in runs:
            run_folder = Path(folder) / f"latch_{len(runs):02d}"
            runs[key] = simulate(kit, text, run_folder, corner, vdd, temp, "latch", LATCH, offsets=by_pair,
                                 buffered=buffered)
            (run_folder / "offsets_ps").write_text(" ".join(f"{by_pair[pair] * 1e12:+.1f}"
                                                            for pair in range(PAIRS)) + "\n")
        figures = runs[key]
        passed = {name: checks[name](figures, pairs[name], vdd) for name in offsets}
        passed_in.update({name: figures for name, ok in passed.items() if ok})
        return passed

    passing = bisect_together(trial, {name: late for name, _, _, late in SEARCHES})
    result = {}
    for name, pair, _, late in SEARCHES:
        delay = input_delay(passed_in[name], pair) * 1e12
        result[name] = delay if late else -delay
    result["latch_runs"] = len(runs)
    return result, {first_level(pair): passing[name] for name, pair, _, late in SEARCHES if late}


def retain_figures(figures, vdd):
    """Largest excursion of Q in mV for each held bit over the 1 us, and whether every bit held."""
    result = {}
    for name, bit in VALUES:
        largest = max(excursion(figures, pair, bit, vdd) for pair in value_pairs(bit))
        result[f"retain_{name}_mv"] = largest * 1e3
        result[f"held_{name}"] = largest < CHANGE_LIMIT * vdd
    return result


def hand_figures(kit, text, folder, corner, vdd, temp, figures, buffered=False):
    """Q edges against 2.2 R C, R from the on-current at half swing and C from the load on Q by AC, in the
    row and for the output pair alone."""
    deck_text, rising, falling = probe_deck(kit, text, corner, vdd, temp, buffered)
    probe = column.parse(column.ngspice(kit, deck_text, Path(folder) / "probe", text), PROBE)
    pair = column.parse(column.ngspice(kit, pair_deck(kit, corner, vdd, temp), Path(folder) / "pair"), PAIR)
    for name, value in (*probe.items(), *pair.items()):
        if not value > 0:
            raise column.StudyError(f"{folder}: {name} = {value:g} must be positive")
    result = {}
    for edge, index in (("rise", rising), ("fall", falling)):
        hand = edge_estimate_ps(vdd / 2 / (probe[f"i_{edge}_ua"] * 1e-6), probe[f"c_{edge}_ff"])
        alone = edge_estimate_ps(vdd / 2 / (pair[f"i_{edge}_ua"] * 1e-6), pair[f"c_{edge}_ff"])
        result.update({f"c_q_{edge}_ff": probe[f"c_{edge}_ff"], f"hand_{edge}_ps": hand,
                       f"row_{edge}_ratio": figures[f"edge_{index}"] * 1e12 / hand,
                       f"pair_{edge}_ratio": pair[f"step_{edge}_ps"] / alone})
    return result


def point(kit, text, source, out, corner, vdd, temp, buffered=False):
    folder = Path(out) / column.point_name(corner, temp, vdd)
    delay = simulate(kit, text, folder / "delay", corner, vdd, temp, "delay",
                     [event[0] for event in delay_events()] + [f"edge_{pair}" for pair in range(PAIRS)]
                     + ["oxide_v"], buffered=buffered)
    figures = delay_figures(delay)
    latched, offsets = latch_figures(kit, text, folder, corner, vdd, temp, buffered)
    figures.update(latched)
    swing = {pair: offsets[first_level(pair)] + HOLD_GUARD for pair in range(PAIRS)}
    figures.update(retain_figures(simulate(kit, text, folder / "retain", corner, vdd, temp, "retain",
                                           RETAIN_FIGURES, offsets=swing, buffered=buffered), vdd))
    figures.update(hand_figures(kit, text, folder / "hand", corner, vdd, temp, delay, buffered))
    wire = q_wire_ff(text, source)
    if wire is not None:
        figures["q_wire_ff"] = wire
    return figures


# ------------------------------------------------------------------------------
#  Worst values and report
# ------------------------------------------------------------------------------

WORST = ("select_rise_ps", "select_fall_ps", "data_rise_ps", "data_fall_ps", "hold_one_ps", "hold_zero_ps",
         "setup_one_ps", "setup_zero_ps", "retain_one_mv", "retain_zero_mv", "oxide_v")
SHOWN = DELAYS + ("q_rise_ps", "q_fall_ps", "hold_one_ps", "hold_zero_ps", "setup_one_ps", "setup_zero_ps",
                  "retain_one_mv", "held_one", "retain_zero_mv", "held_zero", "oxide_v", "c_q_rise_ff",
                  "c_q_fall_ff", "hand_rise_ps", "row_rise_ratio", "pair_rise_ratio", "hand_fall_ps",
                  "row_fall_ratio", "pair_fall_ratio", "q_wire_ff")


def held_verdict(rows):
    """Rows in which a bit did not hold."""
    return [row for row in rows if not (row["held_one"] and row["held_zero"])]


def summary(rows):
    lines = []
    for name in WORST:
        row = worst(rows, name)
        lines.append(f"worst {name} = {row[name]:.4g} at {row['corner']} {row['temp']} C {row['vdd']:.2f} V")
    return "\n".join(lines)


def report(row):
    lines = [f"{row['corner']} {row['temp']} C {row['vdd']:.2f} V"]
    for name in SHOWN:
        if name not in row:
            continue
        value = row[name]
        lines.append(f"  {name} = {value if isinstance(value, bool) else f'{value:.4g}'}")
    return "\n".join(lines)


def table(rows):
    lines = ["| corner | temp (°C) | VDD (V) | select rise (ps) | select fall (ps) | data rise (ps) | "
             "data fall (ps) | hold '1' (ps) | hold '0' (ps) | setup '1' (ps) | setup '0' (ps) | "
             "retain '1' (mV) | retain '0' (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['temp']} | {row['vdd']:.2f} | {row['select_rise_ps']:.1f} | "
                     f"{row['select_fall_ps']:.1f} | {row['data_rise_ps']:.1f} | {row['data_fall_ps']:.1f} | "
                     f"{row['hold_one_ps']:.1f} | {row['hold_zero_ps']:.1f} | {row['setup_one_ps']:.1f} | "
                     f"{row['setup_zero_ps']:.1f} | {row['retain_one_mv']:.2f} | {row['retain_zero_mv']:.2f} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = column.cell_parser("column_mux2_study", ROOT / "build" / "study" / "column_mux2", "row")
    parser.add_argument("--buffered", action="store_true",
                        help="each sense inverter drives its output through two inverters")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
    except ValueError as error:
        print(f"column_mux2_study: {error}", file=sys.stderr)
        return 1
    source_name = column.source_name(args)
    out = Path(args.out) / kit.NAME / (source_name + ("_buffered" if args.buffered else ""))
    points = [(corner, vdd, temp) for corner, vdd in column.CORNERS for temp in column.TEMPERATURES]
    run_name = f"python3 benches/column_mux2_study.py {' '.join(argv)} at {column.commit()}"
    try:
        if args.point:
            points = [column.parse_point(text) for text in args.point]
        text = row_netlist(kit, args.signoff, source_name)
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda p: point(kit, text, source_name, out, *p, args.buffered), points))
    except (column.StudyError, BenchError) as error:
        print(f"column_mux2_study: {error}", file=sys.stderr)
        return 1

    rows = column.saved_rows(out, run_name, points, found)
    print(f"run: {run_name}")
    for row in rows:
        print(report(row))
    print()
    print(table(rows))
    print()
    print(summary(rows))
    failed = held_verdict(rows)
    for row in failed:
        print(f"not held at {row['corner']} {row['temp']} C {row['vdd']:.2f} V")
    print(f"\nheld bits: {'every point' if not failed else f'{len(failed)} points failed'}, within "
          f"{CHANGE_LIMIT:g} VDD of the rail for {RETAIN * 1e6:g} us")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
