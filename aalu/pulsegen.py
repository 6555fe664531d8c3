"""Pulse generator testbench: switch conduction, gate width, release pushing and supply current."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from aalu import measure, spice

DECK = spice.ROOT / "benches" / "pulsegen.sp"
BIAS_DECK = spice.ROOT / "benches" / "pulsegen_bias.sp"
OP_DECK = spice.ROOT / "benches" / "pulsegen_op.sp"
CODES = (0, 1, 2, 3)

RIPPLE = 0.01                # peak, V
RIPPLE_FREQUENCY = 20e6
RIPPLE_PHASE = 60            # degrees at t = 0, so the ripple is near its peak at both pulses of a run
PERIOD = 6.4e-9
FIRST_EDGE = 0.3e-9          # first reference edge at the source
EDGE_TIME = 50e-12

# The train runs at the narrowest code, whose width depends most on the drive levels.
# inj_en falls and rises again while refclk is high, so every pulse must stay whole.
TRAIN_CODE = 0
TRAIN_PULSES = 12
GAP_CYCLES = 2
AFTER_GAP = 1
SETTLED = 2                  # pulses left out of the spread
PUSHING_CODES = (0, 3)
ENABLE_DELAY = 2.4e-9        # after the reference edge, while refclk is high
PULSE_DONE = 1.6e-9          # every pulse has released this long after its reference edge
SMOOTHING = 8e-12            # the longest time step
GRID_STEP = 0.5e-12
RELEASE_DROP = 0.9           # V below vdda, near where the switch stops conducting
MIN_PEAK = 10e-6             # A; below it the switch current is the solver's ringing
CODE_TSTOP = FIRST_EDGE + PERIOD + PULSE_DONE   # two pulses
STANDBY_TSTOP = FIRST_EDGE + PERIOD + 0.2e-9

# With the solver's plain options the bench's operating point ends in NaN inside an
# HBT's self-heating node at some corners. The bias block therefore starts from its own
# operating point, and each run tries these sets in order. Which set succeeds changes
# with small edits, so the count of runs that needed more than the first is a figure.
SOLVER_OPTIONS = (
    "rshunt=1e12",
    "rshunt=1e12 vntol=1e-5 abstol=1e-10 gmin=1e-11",
    "vntol=1e-5 abstol=1e-10 gmin=1e-11",
    "vntol=1e-5 abstol=1e-10",
    "vntol=1e-6 abstol=1e-11",
)

# A crossing is a corner of the locked limits with some of its conditions moved.
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot": ("ff", {"temp": 125, "vdd": 2.375, "vddd": 1.14}),
}

HEADER_LINES = {
    "temp": r"^\.temp\s+\S+",
    "vdd": r"^\.param\s+vdd\s*=\s*\S+",
    "vddd": r"^\.param\s+vddd\s*=\s*\S+",
}
HEADER_TEXT = {
    "temp": ".temp {}",
    "vdd": ".param vdd={}",
    "vddd": ".param vddd={}",
}


# CORNER HEADER

def header_with(text, overrides):
    """The kit header with its temperature or supplies replaced; every key must be present."""
    for key, value in (overrides or {}).items():
        if key not in HEADER_LINES:
            raise ValueError(f"cannot override {key!r}; only {sorted(HEADER_LINES)}")
        pattern = re.compile(HEADER_LINES[key], re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"the header holds no single line for {key!r}")
        text = pattern.sub(HEADER_TEXT[key].format(float(value)), text)
    return text


def header_value(text, key):
    match = re.search(HEADER_LINES[key], text, re.MULTILINE)
    if not match:
        raise ValueError(f"the header holds no line for {key!r}")
    return float(match.group(0).split("=")[-1].split()[-1])


# MEASUREMENTS

def reference_edges(t, source, supply):
    """Rising edges of the reference source at half its swing."""
    return measure.crossings(t, source, supply / 2, rising=True)


def gate_cycles(t, gate, supply, edges):
    """Fall and rise of the switch gate through half the supply in each reference cycle, or None.

    A cycle whose gate falls below half the supply and does not come back before the
    next reference edge holds a broken pulse, which is an error.
    """
    t = np.asarray(t, dtype=float)
    level = np.asarray(gate, dtype=float) - np.asarray(supply, dtype=float) / 2
    falls = measure.crossings(t, level, 0.0, rising=False)
    rises = measure.crossings(t, level, 0.0, rising=True)
    bounds = list(edges) + [t[-1]]
    cycles = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        down = falls[(falls > start) & (falls <= stop)]
        up = rises[(rises > start) & (rises <= stop)]
        if down.size == 0 and up.size == 0:
            cycles.append(None)
            continue
        if down.size != 1 or up.size != 1 or up[0] <= down[0]:
            raise ValueError(f"a broken gate pulse in the cycle from {start * 1e9:.3f} ns")
        cycles.append((float(down[0]), float(up[0])))
    return cycles


def window_widths(t, gate, supply, edges):
    """Width of the gate pulse in each reference cycle, or None where the cycle has none."""
    return [None if cycle is None else cycle[1] - cycle[0] for cycle in gate_cycles(t, gate, supply, edges)]


def edge_times(t, gate, supply, edges):
    """Mean 20-80 % fall and rise times of the switch gate over the pulses."""
    t = np.asarray(t, dtype=float)
    gate = np.asarray(gate, dtype=float)
    supply = np.asarray(supply, dtype=float)
    low = gate - 0.2 * supply
    high = gate - 0.8 * supply
    falls, rises = [], []
    for edge in edges:
        start_fall = measure.crossings(t, high, 0.0, rising=False)
        start_fall = start_fall[start_fall > edge]
        if start_fall.size == 0:
            continue
        end_fall = measure.crossings(t, low, 0.0, rising=False)
        end_fall = end_fall[end_fall > start_fall[0]]
        start_rise = measure.crossings(t, low, 0.0, rising=True)
        start_rise = start_rise[start_rise > start_fall[0]]
        if end_fall.size == 0 or start_rise.size == 0:
            continue
        end_rise = measure.crossings(t, high, 0.0, rising=True)
        end_rise = end_rise[end_rise > start_rise[0]]
        if end_rise.size == 0:
            continue
        falls.append(end_fall[0] - start_fall[0])
        rises.append(end_rise[0] - start_rise[0])
    if not falls:
        raise ValueError("the switch gate never swings from 80 % to 20 % of the supply and back")
    return float(np.mean(falls)), float(np.mean(rises))


def replica_lags(t, replica, supply_digital, on, off):
    """Delay of the replica's rising and falling edges after the switch turns on and releases."""
    t = np.asarray(t, dtype=float)
    rises = measure.crossings(t, replica, supply_digital / 2, rising=True)
    falls = measure.crossings(t, replica, supply_digital / 2, rising=False)
    if rises.size == 0 or falls.size == 0:
        raise ValueError("the replica never switches")
    lag_on = [rises[np.argmin(np.abs(rises - time))] - time for time in on]
    lag_off = [falls[np.argmin(np.abs(falls - time))] - time for time in off]
    return float(np.mean(lag_on)), float(np.mean(lag_off))


def ripple_phase(times, phase=RIPPLE_PHASE, frequency=RIPPLE_FREQUENCY):
    """sin of the ripple phase at the given times."""
    times = np.asarray(times, dtype=float)
    return np.sin(2 * np.pi * frequency * times + np.radians(phase))


def pushing(shift, phase):
    """Edge movement for the full ripple amplitude, from the shift between the two ripple signs.

    shift holds half the difference of an edge's time between the runs with positive and
    negative ripple, and phase the sine of the ripple at that edge. The slope through the
    origin is the movement for one peak of ripple.
    """
    shift = np.asarray(shift, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if shift.shape != phase.shape or shift.size == 0:
        raise ValueError("shift and phase must be non-empty and of one length")
    weight = float(np.sum(phase * phase))
    if weight < 0.5:
        raise ValueError("the ripple is near zero at every edge, so the pushing is unknown")
    return float(np.sum(shift * phase) / weight)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def mean_over_cycles(t, value, edges):
    """Mean of value between the first and the last reference edge of the run."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(edges) < 2:
        raise ValueError("need two reference edges to average over whole cycles")
    window = (t >= edges[0]) & (t <= edges[-1])
    span = t[window]
    return float(np.trapezoid(value[window], span) / (span[-1] - span[0]))


def smoothed(t, value, span=SMOOTHING, step=GRID_STEP):
    """value on a uniform grid, averaged over a centred window of the given span.

    The switch's side currents ring from one time step to the next under trap, and their
    half difference keeps some of it. A symmetric window removes the ringing and leaves the
    half-height crossings of a pulse longer than the window where they were.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    grid = np.arange(t[0], t[-1], step)
    points = max(1, int(round(span / step)) | 1)
    kernel = np.ones(points) / points
    return grid, np.convolve(np.interp(grid, t, value), kernel, mode="same")


def cycle_pulses(t, current, edges):
    """Switch-on, release and peak of the conduction pulse in each reference cycle, or None.

    A cycle holds a pulse when its smoothed current rises above a tenth of the largest
    peak in the run, and the pulse's edges are the crossings of half its own peak. A pulse
    cut off by the end of its cycle is an error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 1:
        raise ValueError("no reference edge in the run")
    t, current = smoothed(t, current)
    largest = float(np.max(current))
    if not np.isfinite(largest) or largest < MIN_PEAK:
        raise ValueError("the switch never conducts")
    bounds = list(edges) + [t[-1]]
    pulses = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window = (t >= start) & (t <= stop)
        if np.count_nonzero(window) < 3:
            raise ValueError(f"the cycle from {start * 1e9:.3f} ns holds too few samples")
        top = float(np.max(current[window]))
        if top < 0.1 * largest:
            pulses.append(None)
            continue
        inside = current[window]
        rise = measure.crossings(t[window], inside, top / 2, rising=True)
        fall = measure.crossings(t[window], inside, top / 2, rising=False)
        cut = max(inside[0], inside[-1]) >= top / 2
        if cut or rise.size == 0 or fall.size == 0 or fall[-1] <= rise[0]:
            raise ValueError(f"a broken conduction pulse in the cycle from {start * 1e9:.3f} ns")
        pulses.append((float(rise[0]), float(fall[-1]), top))
    return pulses


def check_pattern(pulses, expected):
    """Fail unless the cycles that hold a pulse are exactly the expected ones."""
    found = [pulse is not None for pulse in pulses]
    if len(found) != len(expected):
        raise ValueError(f"{len(found)} reference cycles in the run, {len(expected)} expected")
    wrong = [index for index, (got, want) in enumerate(zip(found, expected)) if got != want]
    if wrong:
        raise ValueError(f"the pulses do not follow inj_en in cycles {wrong}")


def spread(widths, skip=SETTLED):
    """Largest less smallest width after the first skip pulses."""
    widths = np.asarray(widths, dtype=float)[skip:]
    if widths.size < 2 or not np.all(np.isfinite(widths)):
        raise ValueError("need two finite widths after the settling pulses")
    return float(widths.max() - widths.min())


def train_pattern(pulses=TRAIN_PULSES, gap=GAP_CYCLES, after=AFTER_GAP):
    """Which reference cycles of the train run hold a pulse."""
    return [True] * pulses + [False] * gap + [True] * after


def enable_points(high, pulses=TRAIN_PULSES, gap=GAP_CYCLES, period=PERIOD, first=FIRST_EDGE,
                  delay=ENABLE_DELAY, edge=EDGE_TIME):
    """Time and level pairs of inj_en: low after the last pulse of the train, high after the gap."""
    down = first + (pulses - 1) * period + delay
    up = down + gap * period
    return [(0.0, high), (down, high), (down + edge, 0.0), (up, 0.0), (up + edge, high)]


def pwl_source(name, node, points):
    """A pwl voltage source through the given time and level pairs."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("pwl times must increase")
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")\n"


# SIMULATION

def load(folder):
    """Columns of the bench's wrdata file, by name."""
    path = Path(folder) / "pulsegen.txt"
    if not path.exists():
        raise FileNotFoundError(f"{path}: the bench wrote no waveform")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 16:
        raise ValueError(f"{path}: expected 8 traces, found {data.shape}")
    names = ("gate", "replica", "conduction", "vdda", "idda", "ibias", "iddd", "source")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    columns["t"] = data[:, 0]
    return columns


def nodeset_text(figures):
    """.nodeset lines for the bias block, from the bias deck's printed node voltages."""
    nodes = {name: value for name, value in figures.items()
             if name.startswith("xbias.") and "#" not in name}
    if len(nodes) < 5:
        raise ValueError(f"the bias operating point printed {len(nodes)} nodes")
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    return "\n".join(lines) + "\n"


def bias_guess(workdir, corner, header):
    figures = spice.run(Path(workdir) / "bias_op", BIAS_DECK, corner=corner, extra={"header.spice": header})
    return nodeset_text(figures)


def code_sources(code, vddd):
    return (f"Vpw0 pw0 0 {vddd * (code & 1):.6g}\n"
            f"Vpw1 pw1 0 {vddd * (code >> 1):.6g}\n")


def operating_point_failed(error, folder):
    """True when a run stopped at its operating point."""
    log = Path(folder) / "ngspice.log"
    text = log.read_text() if log.exists() else ""
    return "Transient solution failed" in text or "timestep too small" in str(error)


def simulate(folder, corner, header, nodeset, code, vddd, enable, params, fallbacks=None):
    """One bench run with the first set of solver options that finds its operating point.

    fallbacks, a list, gets one entry for a run that needed more than the first set.
    """
    params = dict(params, first_edge=f"{FIRST_EDGE * 1e9:g}n")
    for index, options in enumerate(SOLVER_OPTIONS):
        extra = {"header.spice": header, "nodeset.spice": nodeset,
                 "options.spice": f".options {options}\n",
                 "codes.spice": code_sources(code, vddd),
                 "enable.spice": pwl_source("Vinj", "inj_en", enable)}
        try:
            spice.run(folder, DECK, params=params, corner=corner, extra=extra)
        except spice.SpiceError as error:
            if not operating_point_failed(error, folder):
                raise
            continue
        if index and fallbacks is not None:
            fallbacks.append(Path(folder).name)
        return load(folder)
    raise spice.SpiceError(f"{folder}: no operating point with any of {SOLVER_OPTIONS}")


def train_run(workdir, corner, header, nodeset, vddd, fallbacks=None):
    tstop = FIRST_EDGE + (len(train_pattern()) - 1) * PERIOD + PULSE_DONE
    return simulate(Path(workdir) / "train", corner, header, nodeset, TRAIN_CODE, vddd,
                    enable_points(vddd), {"ripple": 0, "tstop": f"{tstop * 1e9:.4g}n"}, fallbacks)


def code_run(workdir, corner, header, nodeset, vddd, code, sign=0, fallbacks=None):
    name = {1: "plus", -1: "minus", 0: "flat"}[sign]
    params = {"ripple": sign * RIPPLE, "fripple": RIPPLE_FREQUENCY, "ripple_phase": RIPPLE_PHASE,
              "tstop": f"{CODE_TSTOP * 1e9:.4g}n"}
    return simulate(Path(workdir) / f"pw{code}_{name}", corner, header, nodeset, code, vddd,
                    [(0.0, vddd)], params, fallbacks)


def train_figures(wave, vddd):
    """Width of each pulse of the train, its spread, and the first pulse and the one after the gap."""
    edges = reference_edges(wave["t"], wave["source"], vddd)
    pulses = cycle_pulses(wave["t"], wave["conduction"], edges)
    check_pattern(pulses, train_pattern())
    gates = window_widths(wave["t"], wave["gate"], wave["vdda"], edges)
    if [width is not None for width in gates] != train_pattern():
        raise ValueError("the switch gate does not follow the conduction pulses")
    widths = np.array([pulse[1] - pulse[0] for pulse in pulses if pulse])
    gates = np.array([width for width in gates if width is not None])
    settled = float(np.mean(widths[SETTLED:TRAIN_PULSES]))

    figures = {}
    for index, width in enumerate(widths):
        figures[f"pw_pulse_ps_{index + 1}"] = width * 1e12
    figures[f"pw_spread_ps_{TRAIN_CODE}"] = spread(widths[:TRAIN_PULSES]) * 1e12
    figures[f"gate_spread_ps_{TRAIN_CODE}"] = spread(gates[:TRAIN_PULSES]) * 1e12
    figures[f"pw_first_ps_{TRAIN_CODE}"] = (widths[0] - settled) * 1e12
    figures[f"pw_after_gap_ps_{TRAIN_CODE}"] = widths[TRAIN_PULSES] * 1e12
    figures[f"pw_gap_step_ps_{TRAIN_CODE}"] = (widths[TRAIN_PULSES] - settled) * 1e12

    # inj_en moved while refclk was high, and exactly the pulses after the gap followed
    figures["enable_pulses"] = len(widths) - TRAIN_PULSES
    figures["enable_width_ps"] = float(np.mean(gates[TRAIN_PULSES:])) * 1e12
    return figures


def gate_releases(wave, vddd, drop=RELEASE_DROP):
    """Time in each cycle where the switch gate rises through vdda less drop after its pulse."""
    t = wave["t"]
    edges = reference_edges(t, wave["source"], vddd)
    level = np.asarray(wave["gate"], dtype=float) - (np.asarray(wave["vdda"], dtype=float) - drop)
    falls = measure.crossings(t, level, 0.0, rising=False)
    rises = measure.crossings(t, level, 0.0, rising=True)
    bounds = list(edges) + [t[-1]]
    releases = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        down = falls[(falls > start) & (falls <= stop)]
        if down.size == 0:
            continue
        up = rises[(rises > down[0]) & (rises <= stop)]
        if up.size == 0:
            raise ValueError(f"the switch gate stays low after {down[0] * 1e9:.3f} ns")
        releases.append(float(up[0]))
    return np.array(releases)


def release_pushing(plus, minus, vddd, on="gate"):
    """Release movement for the full ripple from the runs with either ripple sign.

    on="gate" takes the switch gate rising through vdda less RELEASE_DROP, where the
    switch stops conducting, and on="conduction" the half-peak release of the switch
    current. Every pulse counts, because a pulse that differs from the others for any
    reason other than the ripple differs alike in both runs.
    """
    releases = []
    for wave in (plus, minus):
        if on == "gate":
            releases.append(list(gate_releases(wave, vddd)))
        elif on == "conduction":
            edges = reference_edges(wave["t"], wave["source"], vddd)
            releases.append([pulse[1] for pulse in cycle_pulses(wave["t"], wave["conduction"], edges)
                             if pulse is not None])
        else:
            raise ValueError(f"unknown release {on!r}")
    count = min(len(release) for release in releases)
    if count == 0 or count != max(len(release) for release in releases):
        raise ValueError("the two ripple runs hold different numbers of pulses")
    off_p, off_m = (np.array(release[:count]) for release in releases)
    release = (off_p + off_m) / 2
    shift = (off_p - off_m) / 2
    return pushing(shift, ripple_phase(release))


def pulse_figures(wave, vddd):
    """Reference edge, conduction and gate edges and peak of every cycle that holds a pulse."""
    edges = reference_edges(wave["t"], wave["source"], vddd)
    pulses = cycle_pulses(wave["t"], wave["conduction"], edges)
    gates = gate_cycles(wave["t"], wave["gate"], wave["vdda"], edges)
    if [pulse is None for pulse in pulses] != [gate is None for gate in gates]:
        raise ValueError("the switch gate does not follow the conduction pulses")
    rows = [(edge,) + pulse + gate for edge, pulse, gate in zip(edges, pulses, gates) if pulse]
    if not rows:
        raise ValueError("no whole pulse in the run")
    return tuple(np.array(column) for column in zip(*rows))


def characterise(corner, workdir, overrides=None):
    """Figures of the pulse generator at a corner, or at a crossing given as overrides."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = Path(workdir)
    header = header_with(spice.header_text(corner), overrides)
    vddd = header_value(header, "vddd")
    nodeset = bias_guess(workdir, corner, header)
    fallbacks = []

    # TRAIN WITH A GAP
    train = train_run(workdir, corner, header, nodeset, vddd, fallbacks)
    figures = train_figures(train, vddd)

    # EACH CODE
    # The train gives the figures of its own code. The codes in PUSHING_CODES run once
    # with each ripple sign, and their figures are the mean of the two runs.
    lags_on, lags_off, currents, pushes = [], [], [], []
    for code in CODES:
        if code == TRAIN_CODE:
            waves = (train,)
        else:
            waves = tuple(code_run(workdir, corner, header, nodeset, vddd, code, sign, fallbacks)
                          for sign in ((1, -1) if code in PUSHING_CODES else (0,)))
        if code in PUSHING_CODES:
            ripple = waves
            if code == TRAIN_CODE:
                ripple = tuple(code_run(workdir, corner, header, nodeset, vddd, code, sign, fallbacks)
                               for sign in (1, -1))
            push = release_pushing(*ripple, vddd) * 1e12
            figures[f"pushing_ps_{code}"] = push
            figures[f"pushing_conduction_ps_{code}"] = release_pushing(*ripple, vddd, on="conduction") * 1e12
            pushes.append(push)
        tables = [pulse_figures(wave, vddd) for wave in waves]
        starts, on, off, peak, down, up = (np.concatenate([table[column][1:] for table in tables])
                                           for column in range(6))
        wave = waves[0]
        idda = np.mean([mean_over_cycles(w["t"], w["idda"] + w["ibias"],
                                         reference_edges(w["t"], w["source"], vddd)) for w in waves]) * 1e3
        lag_on, lag_off = replica_lags(wave["t"], wave["replica"], vddd, tables[0][1][1:], tables[0][2][1:])
        figures[f"pw_width_ps_{code}"] = float(np.mean(off - on)) * 1e12
        figures[f"gate_width_ps_{code}"] = float(np.mean(up - down)) * 1e12
        figures[f"delay_ps_{code}"] = float(np.mean(on - starts)) * 1e12
        figures[f"peak_ma_{code}"] = float(np.mean(peak)) * 1e3
        figures[f"injrep_on_ps_{code}"] = lag_on * 1e12
        figures[f"injrep_off_ps_{code}"] = lag_off * 1e12
        figures[f"idda_ma_{code}"] = idda
        figures[f"iddd_ma_{code}"] = mean_over_cycles(wave["t"], wave["iddd"],
                                                      reference_edges(wave["t"], wave["source"], vddd)) * 1e3
        figures[f"gate_low_v_{code}"] = float(np.min(wave["gate"]))
        lags_on.append(lag_on)
        lags_off.append(lag_off)
        currents.append(idda)
        if code == CODES[-1]:
            fall, rise = edge_times(wave["t"], wave["gate"], wave["vdda"],
                                    reference_edges(wave["t"], wave["source"], vddd))
            figures["gate_fall_ps_120"] = fall * 1e12
            figures["gate_rise_ps_120"] = rise * 1e12
    figures["pushing_ps"] = abs(worst(pushes))
    figures["injrep_on_ps"] = worst(lags_on) * 1e12
    figures["injrep_off_ps"] = worst(lags_off) * 1e12
    figures["idda_ma"] = worst(currents)

    # STANDBY
    standby = simulate(workdir / "standby", corner, header, nodeset, TRAIN_CODE, vddd, [(0.0, vddd)],
                       {"running": 0, "ripple": 0, "tstop": f"{STANDBY_TSTOP * 1e9:g}n"}, fallbacks)
    edges = reference_edges(standby["t"], standby["source"], vddd)
    total = standby["idda"] + standby["ibias"] + standby["iddd"]
    figures["standby_ua"] = mean_over_cycles(standby["t"], total, edges) * 1e6
    figures["standby_gate_min_v"] = float(np.min(standby["gate"]))

    figures["solver_fallbacks"] = len(fallbacks)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (used.ru_utime + used.ru_stime) - (started.ru_utime + started.ru_stime)
    return figures


def operating_point(corner, workdir, overrides=None):
    """The block and the bias block at their operating point with the solver's plain options."""
    header = header_with(spice.header_text(corner), overrides)
    figures = spice.run(Path(workdir) / "op", OP_DECK, corner=corner, extra={"header.spice": header})
    for name in ("op_idda_ma", "op_inj_b_v"):
        if name not in figures:
            raise ValueError(f"the operating point printed no {name}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name(),
                        help="a corner of the locked limits or a crossing: " + ", ".join(CROSSINGS))
    parser.add_argument("--workdir", help="run folder, build/pulsegen/CORNER by default")
    parser.add_argument("--op", action="store_true", help="only the plain operating point")
    args = parser.parse_args(argv)
    corner, overrides = CROSSINGS.get(args.corner, (args.corner, None))
    if corner not in spice.corners():
        parser.error(f"unknown corner {args.corner}")
    workdir = Path(args.workdir or spice.ROOT / "build" / "pulsegen" / args.corner)
    if args.op:
        figures = operating_point(corner, workdir, overrides)
    else:
        figures = characterise(corner, workdir, overrides)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
