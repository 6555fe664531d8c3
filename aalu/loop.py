"""Closed loop from the corner's fitted null: the transistor deck or its behavioural reference."""

from pathlib import Path

import numpy as np

from aalu import cosim, fits, measure, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "loop.sp"
PRESET_DECK = ROOT / "benches" / "loop_preset.sp"
BEHAVIOURAL_DECK = ROOT / "benches" / "loop_behavioural.sp"

FREF = 156.25e6
TREF = 1 / FREF
F0 = 16 * FREF
T0 = 1 / F0

INJECT_AFTER = 1        # logic cycles of free running before the first injection
START = 22e-9           # the ring runs and the first injection comes before this
CYCLES = 16             # reference cycles simulated after START
SETTLED = 8             # cycles judged for drift, spur and power
# Each injection advances the ring by a fixed 20 to 25 ps on top of its phase
# pull, so the ring holds lock only while it runs about 0.3% slow. The run
# therefore starts that far below the null.
CODE_OFFSET = -6
PULSE_WIDTH = 0         # the narrowest pulse pulls hardest on this ring

# First reference edge. In the recorded runs the free-running ring met its
# first injection 122 to 155 degrees from the phase it locked at.
TREF_START = "1.5n"

COLUMNS = (["v(ref)", "v(refclk)", "ring", "v(vtune)", "codeval", "corr", "v(en_a)", "v(en_b)",
            "v(injrep)", "v(endet)", "v(clk78)", "i(vvdda)", "i(vvddd)"]
           + [f"v(capa{k})" for k in range(10)] + [f"v(capb{k})" for k in range(10)])


class LoopError(RuntimeError):
    pass


def waveforms(path):
    time, data = spice.read_wrdata(path)
    if data.shape[1] != len(COLUMNS):
        raise LoopError(f"{path}: {data.shape[1]} columns, expected {len(COLUMNS)}")
    return time, {name: data[:, index] for index, name in enumerate(COLUMNS)}


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def pulses(time, signal, level):
    """(rise, fall) pairs of a logic signal."""
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return pairs


def phase_error_deg(ring_edges, first_injection, reference_edge, locked_delay):
    """Phase error of the free-running ring at the first injection against its locked phase."""
    free = ring_edges[ring_edges < first_injection]
    if free.size < 4:
        raise LoopError("fewer than four free-running ring edges before the first injection")
    period = np.mean(np.diff(free[-3:]))
    ahead = np.ceil((reference_edge - free[-1]) / period)
    free_delay = free[-1] + ahead * period - reference_edge
    return 360.0 * wrap(free_delay - locked_delay, T0) / T0


def capture_margin(time, wave, vddd, after):
    """Least time from the last capture change to the clk78 rising edge that samples it."""
    changes = []
    for k in range(10):
        for name in (f"v(capa{k})", f"v(capb{k})"):
            changes.extend(measure.crossings(time, wave[name], vddd / 2, rising=True))
            changes.extend(measure.crossings(time, wave[name], vddd / 2, rising=False))
    changes = np.sort(np.asarray(changes))
    samples = measure.crossings(time, wave["v(clk78)"], vddd / 2, rising=True)
    samples = samples[samples > after]
    margins = []
    for sample in samples:
        before = changes[changes < sample]
        if before.size:
            margins.append(sample - before[-1])
    if not margins:
        raise LoopError("no capture change before a logic clock edge")
    return min(margins)


def analyse(time, wave, vdd, vddd, expected_sign):
    figures = {}
    ref_edges = measure.crossings(time, wave["v(ref)"], vddd / 2, rising=True)
    ring_edges = measure.crossings(time, wave["ring"], 0.0, rising=True)
    injections = measure.crossings(time, wave["v(injrep)"], vddd / 2, rising=True)
    # a glitch on injrep while the supplies ramp is no injection
    injections = injections[injections > ref_edges[0]]
    if injections.size < SETTLED + 2:
        raise LoopError(f"only {injections.size} injections in the run")

    # lock
    delays = measure.ref_to_ring_delays(ref_edges, ring_edges, ratio=16)
    figures["lock_drift_ps"] = measure.lock_drift(delays, last=SETTLED) * 1e12
    figures["locked_delay_ps"] = delays[-1] * 1e12
    first_reference = ref_edges[ref_edges < injections[0]][-1]
    figures["initial_phase_error_deg"] = abs(
        phase_error_deg(ring_edges, injections[0], first_reference, delays[-1] % T0))

    # spur and power over the settled cycles
    settle = time[-1] - SETTLED * TREF
    figures["spur_dbc"] = measure.spur_dbc(time, wave["ring"], FREF, F0, cycles=SETTLED)
    window = time >= settle
    supply = -(vdd * wave["i(vvdda)"] + vddd * wave["i(vvddd)"])
    energy = np.sum(0.5 * (supply[window][1:] + supply[window][:-1]) * np.diff(time[window]))
    figures["analog_power_mw"] = energy / (time[window][-1] - time[window][0]) * 1e3

    # windows against the injection
    positions, lengths_a, lengths_b = [], [], []
    for rise, fall in pulses(time, wave["v(en_a)"], vddd / 2):
        inside = injections[(injections > rise) & (injections < fall)]
        lengths_a.append(fall - rise)
        if inside.size:
            positions.append(inside[0] - rise)
    for rise, fall in pulses(time, wave["v(en_b)"], vddd / 2):
        lengths_b.append(fall - rise)
    if not positions:
        raise LoopError("no injection fell inside window A")
    figures["injection_in_a_ps"] = float(np.median(positions)) * 1e12
    figures["window_a_ps"] = float(np.median(lengths_a)) * 1e12
    figures["window_b_ps"] = float(np.median(lengths_b)) * 1e12
    figures["capture_margin_ns"] = capture_margin(time, wave, vddd, time[0] + 4 * TREF) * 1e9

    # tracking correction: a fast ring lengthens window A, so D must come out positive
    late = time >= time[-1] - 2 * SETTLED * TREF
    figures["d_mean"] = float(np.mean(wave["corr"][late]))
    code = wave["codeval"]
    figures["code_move"] = float(np.mean(code[late]) - code[time >= 4 * TREF][0])
    figures["tracking_sign"] = float(np.sign(figures["d_mean"]) * expected_sign)
    return figures


def dac_point(folder, corner, code):
    """Operating point of the bias and DAC at one code: the DAC output and its mirror gate."""
    operating = spice.run(folder, PRESET_DECK, params={"code": code}, corner=corner)
    for name in ("dac_out", "dac_gate"):
        if name not in operating:
            raise LoopError(f"{folder}: the preset deck printed no {name}")
    return operating


def run(corner, workdir, emit, behavioural=False):
    workdir = Path(workdir)
    entry = spice.corners()[corner]
    vdd, vddd = entry["vdd"], entry.get("params", {}).get("vddd", 1.2)

    null = fits.ring_null(corner, workdir / "null", processes=1)
    for name in ("band", "vtune", "code", "kvco"):
        emit(f"null_{name}", null[name])

    # the DAC's own transfer at this corner turns the null's vtune into a code
    if behavioural:
        low, high = fits.VTUNE_LOW, fits.VTUNE_HIGH
    else:
        low, high = (dac_point(workdir / f"dac{code}", corner, code)["dac_out"] for code in (0, 63))
    null_code = 63 * (null["vtune"] - low) / (high - low)
    emit("null_dac_code", null_code)

    # the run starts in the track gear, as a loop that has already acquired
    code = int(min(63, max(0, round(null_code) + CODE_OFFSET)))
    params = {"tstop": f"{START + CYCLES * TREF:.4e}", "tref": TREF_START}
    if behavioural:
        vtune = low + code * (high - low) / 63
    else:
        operating = dac_point(workdir / "preset", corner, code)
        vtune = operating["dac_out"]
        params["dac_gate"] = f"{operating['dac_gate']:.4f}"
    params["vtune0"] = f"{vtune:.4f}"
    expected_sign = 1.0 if null["kvco"] * (vtune - null["vtune"]) > 0 else -1.0
    # The bias and the DAC mirror settle over several hundred ns after the
    # supply step, so the hold switch stays open and vtune stays at its preset.
    presets = {"band": null["band"], "code": code, "pw": PULSE_WIDTH, "track_after": 1, "hold": 1,
               "inject_after": INJECT_AFTER, "release_cycles": INJECT_AFTER}
    deck_folder = workdir / "deck"
    cosim.run_loop(deck_folder, BEHAVIOURAL_DECK if behavioural else DECK, presets=presets, params=params,
                   corner=corner, behavioural=behavioural, timeout=3000)

    time, wave = waveforms(deck_folder / "loop.txt")
    figures = analyse(time, wave, vdd, vddd, expected_sign)
    for name, value in figures.items():
        emit(name, value)
    return figures
