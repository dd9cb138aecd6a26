# ==============================================================================
#  benches.py   renders the ngspice testbenches of one kit
# ==============================================================================

import math
import os
import re
import shutil
from pathlib import Path

TEMPLATES = Path(__file__).resolve().parent.parent / "benches"

# ------------------------------------------------------------------------------
#  Write pulse shared by every bench
# ------------------------------------------------------------------------------

WRITE_PULSE = 2e-9
WRITE_EDGE  = 20e-12

# ------------------------------------------------------------------------------
#  Retention bench
# ------------------------------------------------------------------------------

CELLS_PER_GROUP = 4
RETENTION_TSTEP = 10e-12
RETENTION_TMAX  = 5e-6
RETENTION_BOUND = 1.0

# steps allowed for the write phase on top of the hold
WRITE_PHASE_STEPS = 10000

# first pulse, gap between events, bit line edge
FIRST_PULSE = 1e-9
GAP         = 2e-9
WBL_EDGE    = 20e-12


class BenchError(ValueError):
    pass


def render(text, values):
    """Fill every {{name}} of a template, and fail on any name left unfilled."""
    def fill(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"template names '{name}', which has no value")
        return str(values[name])

    rendered = re.sub(r"\{\{(\w+)\}\}", fill, text)
    if "{{" in rendered or "}}" in rendered:
        raise BenchError("template has a malformed {{...}} field")
    return rendered


def seconds(value):
    """A time for a deck, in seconds with enough digits for 1 fs."""
    return f"{value:.6g}"


def write_pulse_times(name, fall, pulse, edge=WRITE_EDGE):
    """One WWL pulse that is `pulse` wide between the VDD/2 crossings of its edges."""
    return {f"{name}_fall": fall, f"{name}_low": fall + edge,
            f"{name}_rise": fall + pulse, f"{name}_high": fall + pulse + edge}


def write_timing(pulse=WRITE_PULSE, edge=WRITE_EDGE):
    """Event times of a write of the opposite data, then of the data, and the hold start.

    The first pulse has the one write pulse width and the second `pulse`.
    """
    times = write_pulse_times("first", FIRST_PULSE, WRITE_PULSE, edge)
    times["swap"] = times["first_high"] + GAP
    times["swap_end"] = times["swap"] + WBL_EDGE
    times.update(write_pulse_times("second", times["swap_end"] + GAP, pulse, edge))
    times["hold"] = times["second_high"] + GAP
    times["hold_end"] = times["hold"] + WBL_EDGE
    return times


def wiring_capacitance_ff(netlist_text, cell, net):
    """Extracted wiring capacitance in fF from `net` to every other net of one cell."""
    total = 0.0
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].lower().startswith("c") \
                and net.lower() in (field.lower() for field in fields[1:3]):
            total += float(fields[3]) * 1e15
    if total == 0:
        raise BenchError(f"no wiring capacitance on {net} of {cell}")
    return total


def simulator_environment(kit, folder):
    """Environment for ngspice in `folder`, with the kit's own set-up file beside the deck.

    A kit's set-up file finds its OSDI models through PDK_ROOT and PDK.
    """
    variables = dict(os.environ)
    if kit.SPICEINIT:
        shutil.copy(kit.SPICEINIT, Path(folder) / ".spiceinit")
        variables.update(PDK_ROOT=kit.PDK_ROOT, PDK=Path(kit.KIT_ROOT).name)
    return variables


def _instance(name, cell, nets):
    missing = [port for port in cell.ports if port not in nets]
    if missing:
        raise BenchError(f"{cell.name}: no bench net for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in cell.ports)} {cell.name}"


def _fold(function, nodes):
    """Nested two-argument max() or min() over node voltages, as B sources take it."""
    terms = [f"v({node})" for node in nodes]
    while len(terms) > 1:
        pairs = zip(terms[::2], terms[1::2] + [None])
        terms = [f"{function}({a}, {b})" if b else a for a, b in pairs]
    return terms[0]


def retention_deck(kit, cells):
    """The retention deck of one kit; `cells` maps '4t' and '2t' to cell descriptions."""
    template = (TEMPLATES / "retention.cir").read_text()
    timing = write_timing()

    instances = []
    groups = {}
    for kind in ("4t", "2t"):
        cell = cells[kind]
        for data in ("zero", "one"):
            nets = {"WBL": f"wbl_{data}", "WWL": "wwl", "RBL": "0", "RWL": "0", "VDD": "vdd", "GND": "0",
                    "WWLP": "vdd"}
            names = [f"x{kind}_{data}{index}" for index in range(CELLS_PER_GROUP)]
            instances += [_instance(name, cell, nets) for name in names]
            groups[kind, data] = [f"{name}.sn" for name in names]

    margins = [f"{_fold('max', groups[kind, 'zero'])}\n+   - {_fold('min', groups[kind, 'one'])}"
               for kind in ("4t", "2t")]
    marker = (f"bcrossed crossed 0 v = time < {seconds(timing['hold_end'])} ? -1 : min(\n"
              f"+ {margins[0]},\n+ {margins[1]})")
    saved = " ".join(f"v({node})" for nodes in groups.values() for node in nodes)

    values = {name: seconds(value) for name, value in timing.items()}
    values.update({
        "kit_title":   kit.TITLE,
        "oxide_limit": kit.OXIDE_LIMIT,
        "vneg_margin": kit.VNEG_MARGIN,
        "instances":   "\n".join(instances),
        "marker":      marker,
        "saved":       saved,
        "tstep":       seconds(RETENTION_TSTEP),
        "tmax":        seconds(RETENTION_TMAX),
        "tstop":       seconds(RETENTION_BOUND),
        "step_bound":  math.ceil(RETENTION_BOUND / RETENTION_TMAX) + WRITE_PHASE_STEPS,
    })
    return render(template, values)
