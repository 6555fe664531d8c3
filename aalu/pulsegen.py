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
CODES = (0, 1, 2, 3)

RIPPLE = 0.01                # peak, V
RIPPLE_FREQUENCY = 20e6
RIPPLE_PHASE = 7.9          # degrees at t = 0, so the ripple peaks midway between the second and third pulse
TSTOP = 15.6e-9
EDGE_TSTOP = 9e-9
STANDBY_TSTOP = 8e-9
ENABLE_ON = 2.4e-9           # inj_en rises and falls while refclk is high, after that cycle's pulse
ENABLE_OFF = 8.8e-9
ENABLE_TSTOP = 15.6e-9
SETTLED = 1                  # pulses left out while the coupled gates settle
NOMINAL_SWITCH = (120, 24)   # width in um and fingers of the ring's stage-0 switch
LARGE_SWITCH = (200, 40)

# The operating point of the whole bench is hard to find at some corners, and which
# tolerances find it changes with small edits, so each run tries these in order.
SOLVER_OPTIONS = (
    "vntol=1e-5 abstol=1e-10 gmin=1e-11",
    "vntol=1e-5 abstol=1e-10",
    "vntol=1e-6 abstol=1e-11",
    "vntol=1e-5 abstol=1e-10 gminsteps=50",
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


def conduction_pulses(t, current, edges):
    """Switch-on and release time and peak of the pulse after each reference edge.

    Each pulse is looked for between its reference edge and the next, and its edges are
    the crossings of half its own peak. A window whose current never rises above a tenth
    of the largest peak in the run holds no pulse, which is an error.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 1:
        raise ValueError("no reference edge in the run")
    largest = float(np.max(current))
    if not np.isfinite(largest) or largest <= 0:
        raise ValueError("the switch never conducts")
    bounds = list(edges) + [t[-1]]
    on, off, peak = [], [], []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        window = (t >= start) & (t <= stop)
        if np.count_nonzero(window) < 3:
            continue
        top = float(np.max(current[window]))
        whole_cycle = index < len(edges) - 1
        if top < 0.1 * largest:
            if whole_cycle:
                raise ValueError(f"no conduction pulse after the edge at {start * 1e9:.3f} ns")
            continue
        rise = measure.crossings(t[window], current[window], top / 2, rising=True)
        fall = measure.crossings(t[window], current[window], top / 2, rising=False)
        if rise.size == 0 or fall.size == 0 or fall[-1] <= rise[0]:
            continue
        on.append(rise[0])
        off.append(fall[-1])
        peak.append(top)
    if not on:
        raise ValueError("no whole conduction pulse in the run")
    return np.array(on), np.array(off), np.array(peak)


def gate_pulses(t, gate, supply, edges):
    """Times where the switch gate falls below and rises above half the supply, per pulse."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(gate, dtype=float) - np.asarray(supply, dtype=float) / 2
    falls = measure.crossings(t, level, 0.0, rising=False)
    rises = measure.crossings(t, level, 0.0, rising=True)
    down, up = [], []
    for edge in edges:
        after = falls[falls > edge]
        if after.size == 0:
            continue
        later = rises[rises > after[0]]
        if later.size == 0:
            continue
        down.append(after[0])
        up.append(later[0])
    if not down:
        raise ValueError("the switch gate never crosses half the supply")
    return np.array(down), np.array(up)


def window_widths(t, gate, supply, edges):
    """Width of the gate pulse in each reference cycle, or None where the cycle has none.

    A cycle whose gate falls below half the supply and does not come back before the
    next reference edge holds a broken pulse, which is an error.
    """
    t = np.asarray(t, dtype=float)
    level = np.asarray(gate, dtype=float) - np.asarray(supply, dtype=float) / 2
    falls = measure.crossings(t, level, 0.0, rising=False)
    rises = measure.crossings(t, level, 0.0, rising=True)
    bounds = list(edges) + [t[-1]]
    widths = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        down = falls[(falls > start) & (falls <= stop)]
        up = rises[(rises > start) & (rises <= stop)]
        if down.size == 0 and up.size == 0:
            widths.append(None)
            continue
        if down.size != 1 or up.size != 1 or up[0] <= down[0]:
            raise ValueError(f"a broken gate pulse in the cycle from {start * 1e9:.3f} ns")
        widths.append(float(up[0] - down[0]))
    return widths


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


def simulate(folder, corner, header, params, nodeset, options):
    extra = {"header.spice": header, "nodeset.spice": nodeset,
             "options.spice": f".options method=trap {options}\n"}
    spice.run(folder, DECK, params=params, corner=corner, extra=extra)
    return load(folder)


def other_failure(error, folder):
    """True when a run failed for a reason other than its operating point."""
    log = Path(folder) / "ngspice.log"
    text = log.read_text() if log.exists() else ""
    return "Transient solution failed" not in text and "timestep too small" not in str(error)


def simulate_runs(runs, corner, header, nodeset):
    """Run several benches with the first set of solver options that solves them all.

    The runs of one pushing measurement share their options, so the two ripple signs are
    solved alike. An error other than a missing operating point is raised at once.
    """
    for options in SOLVER_OPTIONS:
        waves = []
        for folder, params in runs:
            try:
                waves.append(simulate(folder, corner, header, params, nodeset, options))
            except spice.SpiceError as error:
                if other_failure(error, folder):
                    raise
                break
        if len(waves) == len(runs):
            return waves
    raise spice.SpiceError(f"{runs[0][0]}: no operating point with any of {SOLVER_OPTIONS}")


def code_params(code, sign, switch=NOMINAL_SWITCH):
    return {
        "pw": code,
        "ripple": sign * RIPPLE,
        "fripple": RIPPLE_FREQUENCY,
        "ripple_phase": RIPPLE_PHASE,
        "switch_w": f"{switch[0]}u",
        "switch_ng": switch[1],
        "tstop": f"{(TSTOP if sign else EDGE_TSTOP) * 1e9:g}n",
    }


def code_folder(workdir, code, sign, switch=NOMINAL_SWITCH):
    name = "plus" if sign > 0 else "minus" if sign < 0 else "flat"
    return Path(workdir) / f"pw{code}_{name}_{switch[0]}"


def pulse_figures(wave, vddd):
    edges = reference_edges(wave["t"], wave["source"], vddd)
    on, off, peak = conduction_pulses(wave["t"], wave["conduction"], edges)
    down, up = gate_pulses(wave["t"], wave["gate"], wave["vdda"], edges)
    return edges, on, off, peak, down, up


def characterise(corner, workdir, overrides=None):
    """Figures of the pulse generator at a corner, or at a crossing given as overrides."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = Path(workdir)
    header = header_with(spice.header_text(corner), overrides)
    vddd = header_value(header, "vddd")
    nodeset = bias_guess(workdir, corner, header)

    figures = {}
    pushes, currents = [], []
    for code in CODES:
        plus, minus = simulate_runs(
            [(code_folder(workdir, code, sign), code_params(code, sign)) for sign in (+1, -1)],
            corner, header, nodeset)
        edges, on_p, off_p, peak_p, down_p, up_p = pulse_figures(plus, vddd)
        _, on_m, off_m, _, down_m, up_m = pulse_figures(minus, vddd)
        count = min(off_p.size, off_m.size)
        if count <= SETTLED + 1:
            raise ValueError(f"pw {code}: only {count} pulses, too few to fit the pushing")
        release = (off_p[SETTLED:count] + off_m[SETTLED:count]) / 2
        shift = (off_p[SETTLED:count] - off_m[SETTLED:count]) / 2
        push = pushing(shift, ripple_phase(release)) * 1e12
        lag_on, lag_off = replica_lags(plus["t"], plus["replica"], vddd, on_p[SETTLED:], off_p[SETTLED:])
        idda = np.mean([mean_over_cycles(w["t"], w["idda"] + w["ibias"], reference_edges(w["t"], w["source"], vddd))
                        for w in (plus, minus)]) * 1e3
        iddd = mean_over_cycles(plus["t"], plus["iddd"], edges) * 1e3
        figures[f"pw_width_ps_{code}"] = float(np.mean(off_p[SETTLED:] - on_p[SETTLED:])) * 1e12
        figures[f"gate_width_ps_{code}"] = float(np.mean(up_p[SETTLED:] - down_p[SETTLED:])) * 1e12
        figures[f"delay_ps_{code}"] = float(np.mean(on_p[SETTLED:] - edges[SETTLED:SETTLED + on_p[SETTLED:].size])) * 1e12
        figures[f"peak_ma_{code}"] = float(np.mean(peak_p[SETTLED:])) * 1e3
        figures[f"pushing_ps_{code}"] = push
        figures[f"injrep_on_ps_{code}"] = lag_on * 1e12
        figures[f"injrep_off_ps_{code}"] = lag_off * 1e12
        figures[f"idda_ma_{code}"] = idda
        figures[f"iddd_ma_{code}"] = iddd
        pushes.append(push)
        currents.append(idda)
    figures["pushing_ps"] = abs(worst(pushes))
    figures["idda_ma"] = worst(currents)

    for switch, wave in ((NOMINAL_SWITCH, plus), (LARGE_SWITCH, None)):
        if wave is None:
            folder = code_folder(workdir, CODES[-1], 0, switch)
            wave, = simulate_runs([(folder, code_params(CODES[-1], 0, switch))], corner, header, nodeset)
        edges = reference_edges(wave["t"], wave["source"], vddd)
        fall, rise = edge_times(wave["t"], wave["gate"], wave["vdda"], edges[SETTLED:])
        figures[f"gate_fall_ps_{switch[0]}"] = fall * 1e12
        figures[f"gate_rise_ps_{switch[0]}"] = rise * 1e12

    toggled, = simulate_runs([(workdir / "enable", {
        "pw": CODES[0], "ripple": 0, "inject": 0, "inj_on": f"{ENABLE_ON * 1e9:g}n",
        "inj_off": f"{ENABLE_OFF * 1e9:g}n", "tstop": f"{ENABLE_TSTOP * 1e9:g}n"})], corner, header, nodeset)
    edges = reference_edges(toggled["t"], toggled["source"], vddd)
    widths = window_widths(toggled["t"], toggled["gate"], toggled["vdda"], edges)
    whole = [width for width in widths if width is not None]
    figures["enable_pulses"] = len(whole)
    figures["enable_width_ps"] = float(np.mean(whole)) * 1e12 if whole else 0.0

    standby, = simulate_runs([(workdir / "standby", {
        "running": 0, "ripple": 0, "tstop": f"{STANDBY_TSTOP * 1e9:g}n"})], corner, header, nodeset)
    edges = reference_edges(standby["t"], standby["source"], vddd)
    total = standby["idda"] + standby["ibias"] + standby["iddd"]
    figures["standby_ua"] = mean_over_cycles(standby["t"], total, edges) * 1e6
    figures["standby_gate_min_v"] = float(np.min(standby["gate"]))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (used.ru_utime + used.ru_stime) - (started.ru_utime + started.ru_stime)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name(),
                        help="a corner of the locked limits or a crossing: " + ", ".join(CROSSINGS))
    parser.add_argument("--workdir", help="run folder, build/pulsegen/CORNER by default")
    args = parser.parse_args(argv)
    corner, overrides = CROSSINGS.get(args.corner, (args.corner, None))
    if corner not in spice.corners():
        parser.error(f"unknown corner {args.corner}")
    workdir = Path(args.workdir or spice.ROOT / "build" / "pulsegen" / args.corner)
    figures = characterise(corner, workdir, overrides)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
