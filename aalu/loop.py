"""Closed loop from the corner's fitted null: the transistor deck or its behavioural reference."""

from pathlib import Path

import numpy as np

from aalu import cosim, fits, injfit, measure, model, spice, tdc

ROOT = spice.ROOT
DECK = ROOT / "benches" / "loop.sp"
PRESET_DECK = ROOT / "benches" / "loop_preset.sp"

FREF = 156.25e6
TREF = 1 / FREF
RATIO = 16
F0 = RATIO * FREF
T0 = 1 / F0

INJECT_AFTER = 1        # logic cycles of free running before the first injection
START = 22e-9           # the ring runs and the first injection comes before this
CYCLES = 17             # reference cycles simulated after START
SETTLED = 8             # cycles judged for drift, spur and power
# The reference steps late by STEP_S before the settled cycles, and the ring's
# response over RESPONSE_CYCLES is compared with the model's from the corner's
# own phase transfer. 15 ps keeps the error inside the transfer's linear part at
# every corner (a quarter of the lock margin or less), and is still seven times
# the lock drift limit, so the delta-sigma dither does not swamp it.
STEP_S = 15e-12
RESPONSE_CYCLES = 3
# The DAC's mirror gate still takes about 300 ns to settle after the supply step,
# and a run that closed the hold after three logic cycles lost lock, so the hold
# stays open for the whole run (hold_cycles is there for the day it can close).
HOLD_OPEN = 1

# First reference edge at each corner. At tt, 1.4 ns put the free-running ring
# 38 degrees from the phase it locked at, so the edge is 124 ps later for about
# 150 degrees. ss and ff have no recorded run with this start yet.
TREF_START = {"tt": 1.52e-9, "ss": 1.4e-9, "ff": 1.4e-9}
COUPLING_RUN = 10e-9    # the supply step has coupled onto vtune well within this

BLOCKS_VDDA = ["bias", "ring", "buf", "pg", "div", "en", "dac"]
BLOCKS_VDDD = ["bias", "refrx", "ring", "buf", "pg", "div", "en", "tdc", "dac"]

COLUMNS = (["v(ref)", "v(refclk)", "ring", "v(vtune)", "codeval", "corr", "v(en_a)", "v(en_b)",
            "v(injrep)", "v(endet)", "v(clk78)", "v(hold)", "i(vvdda)", "i(vvddd)", "i(vvlane)"]
           + [f"i(va_{name})" for name in BLOCKS_VDDA] + [f"i(vd_{name})" for name in BLOCKS_VDDD]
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


def mean_over(time, signal, window):
    """Time average of a signal over the samples where window is true."""
    t, v = time[window], signal[window]
    if t.size < 2:
        raise LoopError("too few samples to average")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def captures_at(time, wave, vddd, samples):
    """capa and capb as integers at each sample time."""
    words = {"a": [], "b": []}
    for side in words:
        bits = [np.interp(samples, time, wave[f"v(cap{side}{k})"]) > vddd / 2 for k in range(10)]
        for index in range(len(samples)):
            words[side].append(sum(int(bits[k][index]) << k for k in range(10)))
    return words["a"], words["b"]


def window_check(time, wave, vddd, after):
    """D from the TDC captures against D from the window lengths on en_a and en_b.

    Each logic clock edge samples the captures of the A and B windows that
    closed before it. The stage delay is the least-squares ratio of the
    measured window lengths to their counts.
    """
    samples = measure.crossings(time, wave["v(clk78)"], vddd / 2, rising=True)
    samples = samples[samples > after]
    windows_a = pulses(time, wave["v(en_a)"], vddd / 2)
    windows_b = pulses(time, wave["v(en_b)"], vddd / 2)
    frames = []
    for sample in samples:
        closed_a = [fall - rise for rise, fall in windows_a if fall < sample]
        closed_b = [fall - rise for rise, fall in windows_b if fall < sample]
        if closed_a and closed_b:
            frames.append((sample, closed_a[-1], closed_b[-1]))
    if len(frames) < 3:
        raise LoopError(f"only {len(frames)} frames with both windows closed")
    capa, capb = captures_at(time, wave, vddd, np.array([frame[0] for frame in frames]))
    try:
        counts_a, counts_b = tdc.window_counts(capa, capb)
        d_tdc = np.array(tdc.correlate(capa, capb), dtype=float)
    except tdc.CaptureError as error:
        raise LoopError(f"a TDC capture in the loop is no ring state: {error}") from error
    length_a = np.array([frame[1] for frame in frames])
    length_b = np.array([frame[2] for frame in frames])
    counts = np.concatenate([counts_a, counts_b]).astype(float)
    lengths = np.concatenate([length_a[1:], length_b[1:]])
    if not np.any(counts):
        raise LoopError("every TDC window count is zero")
    stage = float(np.dot(lengths, counts) / np.dot(counts, counts))
    d_windows = (2 * length_a[1:] - length_b[:-1] - length_b[1:]) / stage
    return {
        "tdc_stage_ps": stage * 1e12,
        "d_error_counts": float(np.max(np.abs(d_tdc - d_windows))),
        "d_frames": len(d_tdc),
    }


class TransferStep:
    """The corner's phase-transfer fit in the model's step(error, period, pw) form."""

    def __init__(self, fit):
        self.fit = fit

    def step(self, error_s, period_s=None, pw=None):
        return float(injfit.transfer_curve(self.fit, [error_s])[0][0])


def step_edge(tref, tstop):
    """Index and time of the first stepped reference edge, so that the response ends before the settled cycles."""
    edges = int(np.floor((tstop - tref) / TREF)) + 1
    # the last edge has no ring edge 16 periods on, so the delays stop one short
    index = edges - 1 - SETTLED - RESPONSE_CYCLES
    if index < 2:
        raise LoopError(f"a run of {tstop * 1e9:.1f} ns leaves no room for the phase step")
    return index, tref + index * TREF


def model_response(fit, period_s, step_s, cycles):
    """Delays of the model ring at period_s, locked through the fitted transfer, after a reference step."""
    transfer = TransferStep(fit)
    drift = RATIO * period_s - TREF
    locked = model.stable_error(transfer, period_s, None, drift)
    if locked is None:
        raise LoopError(f"the model ring drifts {drift * 1e12:.1f} ps a cycle, outside its lock window")
    return model.step_response(transfer.step, period_s, locked, step_s, cycles)


def step_agreement(time, wave, ref_edges, delays, step):
    """Transistor and model responses to the reference step and the largest difference in % of the step.

    Each delay runs to the ring edge just after the next reference edge, so it already
    holds the correction of its own injection. The model's entry for the moved ring
    before that injection is therefore left out. The delay's drift over the two
    cycles before the step (the lock point still following the bias) is taken out
    of the transistor response.
    """
    index = int(np.searchsorted(ref_edges, step["at"] - TREF / 2))
    if index < 3 or index + RESPONSE_CYCLES > delays.size:
        raise LoopError("the run holds no whole response to the reference step")
    trend = (delays[index - 1] - delays[index - 3]) / 2
    transistor = delays[index - 1:index + RESPONSE_CYCLES] - trend * np.arange(RESPONSE_CYCLES + 1)
    before = (time >= ref_edges[index - 1] - 2 * TREF) & (time < ref_edges[index - 1])
    vtune = mean_over(time, wave["v(vtune)"], before)
    period = 1.0 / (F0 + step["kvco"] * (vtune - step["null_vtune"]))
    modelled = model_response(step["fit"], period, step["size"], RESPONSE_CYCLES + 2)
    modelled = [modelled[0]] + modelled[2:]
    return {
        "agreement_pct": model.agreement_pct(modelled, transistor, step["size"]),
        "step_ps": step["size"] * 1e12,
        "step_edge": float(index),
        "step_trend_ps": float(trend) * 1e12,
        "step_response_ps": [float(d - transistor[0]) * 1e12 for d in transistor],
        "model_response_ps": [float(d - modelled[0]) * 1e12 for d in modelled],
    }


def analyse(time, wave, vdd, vddd, expected_sign, logic_start, step=None):
    figures = {}
    ref_edges = measure.crossings(time, wave["v(ref)"], vddd / 2, rising=True)
    ring_edges = measure.crossings(time, wave["ring"], 0.0, rising=True)
    injections = measure.crossings(time, wave["v(injrep)"], vddd / 2, rising=True)
    injections = injections[injections > ref_edges[0]]
    if injections.size < SETTLED + 2:
        raise LoopError(f"only {injections.size} injections in the run")

    # lock
    delays = measure.ref_to_ring_delays(ref_edges, ring_edges, ratio=RATIO)
    figures["lock_drift_ps"] = measure.lock_drift(delays, last=SETTLED) * 1e12
    if step is not None:
        agreement = step_agreement(time, wave, ref_edges, delays, step)
        figures["agreement_pct"] = agreement["agreement_pct"]
        figures["step_ps"] = agreement["step_ps"]
        figures["step_edge"] = agreement["step_edge"]
        figures["step_trend_ps"] = agreement["step_trend_ps"]
        for k, (t, m) in enumerate(zip(agreement["step_response_ps"], agreement["model_response_ps"])):
            figures[f"step_response_{k}_ps"] = t
            figures[f"model_response_{k}_ps"] = m
    figures["locked_delay_ps"] = delays[-1] * 1e12
    first_reference = ref_edges[ref_edges < injections[0]][-1]
    figures["initial_phase_error_deg"] = abs(
        phase_error_deg(ring_edges, injections[0], first_reference, delays[-1] % T0))

    # spur and power over the settled cycles
    window = time >= time[-1] - SETTLED * TREF
    figures["spur_dbc"] = measure.spur_dbc(time, wave["ring"], FREF, F0, cycles=SETTLED)
    total = 0.0
    for name in BLOCKS_VDDA:
        power = vdd * mean_over(time, wave[f"i(va_{name})"], window) * 1e3
        figures[f"power_{name}_vdda_mw"] = power
        total += power
    for name in BLOCKS_VDDD:
        power = vddd * mean_over(time, wave[f"i(vd_{name})"], window) * 1e3
        figures[f"power_{name}_vddd_mw"] = power
        total += power
    figures["analog_power_mw"] = -vdd * mean_over(time, wave["i(vvdda)"], window) * 1e3 \
        - vddd * mean_over(time, wave["i(vvddd)"], window) * 1e3
    figures["lane_power_mw"] = -vdd * mean_over(time, wave["i(vvlane)"], window) * 1e3
    if abs(total - figures["analog_power_mw"]) > 0.01 * figures["analog_power_mw"]:
        raise LoopError(f"block powers add to {total:.2f} mW against {figures['analog_power_mw']:.2f} mW")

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
    figures["capture_margin_ns"] = capture_margin(time, wave, vddd, logic_start) * 1e9
    figures.update(window_check(time, wave, vddd, logic_start))

    # tracking: a fast ring lengthens window A, so D must come out positive
    running = time >= logic_start
    late = time >= time[-1] - SETTLED * TREF
    figures["d_mean"] = float(np.mean(wave["corr"][late]))
    figures["d_first"] = float(np.mean(wave["corr"][running & (time < logic_start + 2 * TREF)]))
    code = wave["codeval"]
    figures["code_move"] = float(np.mean(code[late]) - code[running][0])
    figures["tracking_sign"] = float(np.sign(figures["d_first"]) * expected_sign)
    hold_high = wave["v(hold)"][running] > vddd / 2
    figures["hold_open_share"] = float(np.mean(hold_high))
    return figures


def dac_point(folder, corner, code):
    """Operating point of the bias and DAC at one code: the DAC output and its mirror gate."""
    operating = spice.run(folder, PRESET_DECK, params={"code": code}, corner=corner)
    for name in ("dac_out", "dac_gate"):
        if name not in operating:
            raise LoopError(f"{folder}: the preset deck printed no {name}")
    return operating


def null_preset(corner, workdir, emit):
    """Band and DAC code of the corner's null, from its ring fit and the DAC's own transfer."""
    null = fits.ring_null(corner, workdir / "null", processes=1)
    for name in ("band", "vtune", "code", "kvco"):
        emit(f"null_{name}", null[name])
    low, high = (dac_point(workdir / f"dac{code}", corner, code)["dac_out"] for code in (0, 63))
    volts_per_code = (high - low) / 63
    null_code = (null["vtune"] - low) / volts_per_code
    emit("null_dac_code", null_code)
    return null, null_code, volts_per_code


def coupling_offset(corner, workdir, presets, params):
    """vtune's move away from its preset through the supply step, from a short run with the hold open."""
    short = dict(params, tstop=f"{COUPLING_RUN:.4e}")
    held = dict(presets, hold=1, hold_cycles=0, inj_en=0)
    cosim.run_loop(workdir, DECK, presets=held, params=short, corner=corner, behavioural=False, timeout=900)
    time, wave = waveforms(Path(workdir) / "loop.txt")
    late = time >= COUPLING_RUN - 2e-9
    return mean_over(time, wave["v(vtune)"], late) - float(params["vtune0"])


def run(corner, workdir, emit):
    workdir = Path(workdir)
    entry = spice.corners()[corner]
    vdd, vddd = entry["vdd"], entry.get("params", {}).get("vddd", 1.2)
    null, null_code, volts_per_code = null_preset(corner, workdir, emit)

    # the track width comes from the phase transfer at this corner's null
    transfer = injfit.phase_transfer(corner, workdir / "injection", processes=2, null=null)
    pulse_width = int(transfer["track_code"])
    for name in ("track_code", "lock_margin_ps", "lock_slope", "c_ps"):
        emit(f"transfer_{name}", transfer[name])

    # The run starts where the calibration leaves the ring: at the lock window's
    # centre on the side that the fixed step corrects, so the injection does only
    # its fixed step and D reads it. The acquire gear then walks the code to the null.
    centre = -transfer["c_ps"] * 1e-12 / TREF
    offset = centre * F0 / (null["kvco"] * volts_per_code)
    code = int(min(63, max(0, round(null_code + offset))))
    emit("start_offset_codes", code - null_code)
    operating = dac_point(workdir / "preset", corner, code)
    vtune = operating["dac_out"]
    tstop = START + CYCLES * TREF
    tref = TREF_START[corner]
    _, step_at = step_edge(tref, tstop)
    params = {"tstop": f"{tstop:.4e}", "tref": f"{tref:.4e}",
              "vtune0": f"{vtune:.4f}", "dac_gate": f"{operating['dac_gate']:.4f}",
              "step_size": f"{STEP_S:.4e}", "step_at": f"{step_at:.6e}"}
    # a ring that runs fast lengthens window A, so D comes out positive
    expected_sign = 1.0 if null["kvco"] * (vtune - null["vtune"]) > 0 else -1.0
    presets = {"band": null["band"], "code": code, "pw": pulse_width, "track_after": 0, "hold": HOLD_OPEN,
               "inject_after": INJECT_AFTER, "release_cycles": INJECT_AFTER}
    # The supply step couples some 50 mV onto the filter capacitor, so the preset
    # is moved by the coupling that a short run measures, and vtune sits at the
    # code's DAC output once the supplies are up.
    coupling = coupling_offset(corner, workdir / "coupling", presets, params)
    emit("vtune_coupling_mv", coupling * 1e3)
    params["vtune0"] = f"{vtune - coupling:.4f}"
    deck_folder = workdir / "deck"
    cosim.run_loop(deck_folder, DECK, presets=presets, params=params, corner=corner,
                   behavioural=False, timeout=4500)

    time, wave = waveforms(deck_folder / "loop.txt")
    fit = transfer["codes"][pulse_width]["fit"]
    step = {"at": step_at, "size": STEP_S, "fit": fit, "kvco": null["kvco"], "null_vtune": null["vtune"]}
    figures = analyse(time, wave, vdd, vddd, expected_sign, logic_start=time[0] + 4 * TREF, step=step)
    for name, value in figures.items():
        emit(name, value)
    return figures
