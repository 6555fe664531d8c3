"""Closed loop from the corner's fitted null: the transistor deck or its behavioural reference."""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

from aalu import cosim, fits, injfit, measure, model, spice, tdc

ROOT = spice.ROOT
DECK = ROOT / "benches" / "loop.sp"

FREF = 156.25e6
TREF = 1 / FREF
RATIO = 16
F0 = RATIO * FREF
T0 = 1 / F0

# The bias block, the DAC and the pulse generator come up with the supplies, and
# the other blocks wake after LEAD_IN, once the bias lines, the DAC's mirror gate,
# vtune and the pulse generator's held driver gates have settled (bias outputs
# within 0.5% after 206 to 272 ns at the three corners). The reference
# and the logic start REFERENCE_LEAD cycles before the wake, so the logic loads
# the code and closes the hold switch about 100 ns before the ring runs, and its
# first injection comes INJECT_AFTER logic cycles after its reset. The divider's
# reset falls RELEASE_AFTER logic cycles later, because the enable generator loads
# its clock select from the lock phase that the injections sample while the
# reset is high. The reset moves on a falling reference edge, about 3 ns from
# the injections on either side.
LEAD_IN = 300e-9
TRAMP = 1e-9
MAX_STEP = "1n"         # the quiet lead-in takes long steps, the running ring limits its own
REFERENCE_LEAD = 22
INJECT_AFTER = 11
RELEASE_AFTER = 1
START = 20e-9           # after the wake, the ring runs and the first injection comes before this
SETTLED = 8             # cycles judged for drift, spur and power
# The reference steps late by STEP_S at the reference edge STEP_EDGE after the
# wake, once the lock point has settled from the first injection, and the
# ring's response over RESPONSE_CYCLES is compared with the model's from the
# corner's own phase transfer. The judged SETTLED cycles start RINGING_CYCLES
# after the response, because a track width whose slope is near 1.5 (ff) leaves
# half the error with its sign changed at each injection.
# 15 ps keeps the error inside the transfer's linear part at every corner (a
# quarter of the lock margin or less), and is still seven times the lock drift
# limit, so the delta-sigma dither does not swamp it.
STEP_S = 15e-12
STEP_EDGE = 7
RESPONSE_CYCLES = 3
RINGING_CYCLES = 2
# The hold switch is open while the logic is in reset and closes three logic
# cycles after it.
HOLD_OPEN = 0

# First reference edge after the wake at each corner, for a first injection about
# 90 degrees from the lock point (halfway between the two phases at which the
# injection can lock). 1.566 ns at tt and 1.4 ns at ss and ff gave -11, -62 and
# -59 degrees, and 0.9 degrees a ps moves them.
TREF_START = {"tt": 1.654e-9, "ss": 1.431e-9, "ff": 1.435e-9}

# The ring in the deck carries loads that the ring fit leaves out (the enable
# generator's clock inputs, the pulse generator's rest level on inj_b), so a
# short run with no injection measures its own free-running period at the
# fitted null's code, and the tracking runs are placed from the difference.
FREE_RUN = 12e-9
FREE_CODES = (12, 51)
BAND_MOVES = 2

# The uic start now and then stops at its first time points (a VBIC device's
# temperature limiter gets NaN, or the step falls below its minimum) for one
# vtune preset and not for its neighbours, so a deck that stops is run again
# with the supplies ramped from another level or over another time.
START_SETTINGS = ({}, {"tramp": "2e-09"}, {"supply_floor": "0.8"}, {"tramp": "5e-10"})

# D reads about zero at the null, so two short runs show D's sign and the
# code's move, one started TRACKING_PULL of the lock margin fast of the lock
# window's centre and one as far slow. Their steps per injection, read from the ring's own periods
# over their last NULL_CYCLES, also place the locked ring's null, from which the
# main run starts. The divider's release comes two reference cycles after the
# first injection, so the runs last two cycles longer for it.
TRACKING_PULL = 0.75
TRACKING_CYCLES = 6
NULL_CYCLES = 3

# The ring keeps speeding up after the wake while vtune holds still (0.28% from
# 15 to 105 ns at ss), so the tracking runs' null, read 26 to 46 ns after the
# wake, runs fast by the judged cycles. The main run therefore starts slow of
# it by SPEED_UP, the step per injection that the main run started at the
# tracking runs' null gained by its judged cycles at each corner.
SPEED_UP = {"tt": 0.5e-12, "ss": 10.6e-12, "ff": 1.1e-12}

# Pretune leaves the ring within 0.2% of 16 fref and D reads zero for a net step
# within one TDC count, so the spur is judged where the tracking loop can leave
# the ring as well as at its null: two more runs start OFF_NULL fast and slow of
# the main run's start, as long as the main run with no reference step and with
# the logic tracking, and the bench's spur is the worst of the three.
OFF_NULL = 0.003
OFF_NULL_SIDES = {"fast": 1.0, "slow": -1.0}
OFF_NULL_SETTLED_CODES = 0.5

BLOCKS_VDDA = ["bias", "ring", "buf", "pg", "div", "en", "dac"]
BLOCKS_VDDD = ["bias", "refrx", "ring", "buf", "pg", "div", "en", "tdc", "dac"]

COLUMNS = (["v(ref)", "v(refclk)", "ring", "v(vtune)", "codeval", "corr", "v(en_a)", "v(en_b)",
            "v(injrep)", "v(endet)", "v(clk78)", "v(hold)", "i(vvdda)", "i(vvddd)", "i(vvlane)"]
           + [f"i(va_{name})" for name in BLOCKS_VDDA] + [f"i(vd_{name})" for name in BLOCKS_VDDD]
           + [f"v(capa{k})" for k in range(10)] + [f"v(capb{k})" for k in range(10)]
           + ["v(rst)", "v(slip)", "v(lock_phase)"])


class LoopError(RuntimeError):
    pass


def waveforms(path):
    """Columns of a loop run by name. ngspice now and then writes one time point twice,
    so the last row of a repeated time is kept, and a time that runs back is an error."""
    time, data = spice.read_wrdata(path)
    if data.shape[1] != len(COLUMNS):
        raise LoopError(f"{path}: {data.shape[1]} columns, expected {len(COLUMNS)}")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise LoopError(f"{path}: time runs back at {time[1:][steps < 0][0]:.6e} s")
    keep = np.append(steps > 0, True)
    return time[keep], {name: data[keep, index] for index, name in enumerate(COLUMNS)}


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


def release_margins(time, wave, vddd, after):
    """Time from the divider reset's last fall to the injection before it and to the one after it.

    The enable generator loads its clock select from the lock phase only while the reset is
    high, so the reset must fall after an injection has been sampled and well before the
    injection that releases the divider.
    """
    falls = measure.crossings(time, wave["v(rst)"], vddd / 2, rising=False)
    falls = falls[falls > after]
    if falls.size == 0:
        raise LoopError("the divider reset never falls after the wake")
    release = falls[-1]
    injections = measure.crossings(time, wave["v(injrep)"], vddd / 2, rising=True)
    before, later = injections[injections < release], injections[injections > release]
    if before.size == 0 or later.size == 0:
        raise LoopError("no injection on both sides of the divider's release")
    return {"release_after_injection_ns": (release - before[-1]) * 1e9,
            "release_before_injection_ns": (later[0] - release) * 1e9}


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
    """The corner's phase-transfer points in the model's step(error, period, pw) form.

    The step follows the curve that the model draws through the bench's own points
    (model.transfer_table), because the two-harmonic fit misses the slope of a near
    sawtooth and would lock the model ring on a slope of up to twice the bench's.
    """

    def __init__(self, fit):
        if len(fit.get("errors", ())) < 5 or len(fit["errors"]) != len(fit.get("advances", ())):
            raise LoopError("the phase-transfer fit holds too few points for the model's curve")
        self.period = fit["period"]
        self.table = model.transfer_table(list(fit["errors"]), list(fit["advances"]), self.period)

    def step(self, error_s, period_s=None, pw=None):
        return model.table_step(self.table, error_s, self.period)


def step_timing(first_edge):
    """Time of the stepped reference edge and the run's end, from the first reference edge after the wake.

    The step comes STEP_EDGE edges after the first, and the run holds the response, the
    ringing cycles and SETTLED judged cycles after it.
    """
    if STEP_EDGE < 3:
        raise LoopError(f"a step at edge {STEP_EDGE} leaves no cycles before it to take the trend from")
    step_at = first_edge + STEP_EDGE * TREF
    return step_at, first_edge + (STEP_EDGE + RESPONSE_CYCLES + RINGING_CYCLES + SETTLED) * TREF


def model_response(fit, period_s, step_s, cycles):
    """Delays of the model ring at period_s, locked through the fitted transfer, after a reference step."""
    transfer = TransferStep(fit)
    drift = RATIO * period_s - TREF
    locked = model.stable_error(transfer, period_s, None, drift)
    if locked is None:
        raise LoopError(f"the model ring drifts {drift * 1e12:.1f} ps a cycle, outside its lock window")
    return model.step_response(transfer.step, period_s, locked, step_s, cycles)


def holds_correction(time, wave, vddd, ref_edges, delays, step_at):
    """Whether the ring edge of the stepped reference edge's delay comes after its own injection's release."""
    index = int(np.searchsorted(ref_edges, step_at - TREF / 2))
    if index >= delays.size:
        raise LoopError("the run holds no delay at the stepped reference edge")
    releases = measure.crossings(time, wave["v(injrep)"], vddd / 2, rising=False)
    releases = releases[releases > ref_edges[index]]
    if releases.size == 0:
        raise LoopError("no injection follows the stepped reference edge")
    return bool(ref_edges[index] + delays[index] > releases[0])


def step_agreement(time, wave, ref_edges, delays, step):
    """Transistor and model responses to the reference step and the largest difference in % of the step.

    Where the ring edge of each delay comes after the release of its own injection
    (step["corrected"]), the delay already holds that injection's correction, and the
    model's entry for the moved ring before the injection is left out. Where it comes
    before, the model's entries are taken as they are. The delay's drift (the lock
    point following the ring's own speed-up) is taken out of the transistor response.
    It is the slope of a line through the delays after the response, because the two
    cycles before the step still hold the last of the start's ringing at tt. The model ring runs at the period that the
    transistor ring's own step per injection before the reference step gives.
    """
    index = int(np.searchsorted(ref_edges, step["at"] - TREF / 2))
    if index < 3 or index + RESPONSE_CYCLES + 3 > delays.size:
        raise LoopError("the run holds no whole response to the reference step")
    after = delays[index + RESPONSE_CYCLES:]
    trend = float(np.polyfit(np.arange(after.size), after, 1)[0])
    transistor = delays[index - 1:index + RESPONSE_CYCLES] - trend * np.arange(RESPONSE_CYCLES + 1)
    period = T0 - step["ring_step"] / RATIO
    modelled = model_response(step["fit"], period, step["size"], RESPONSE_CYCLES + 2)
    modelled = [modelled[0]] + modelled[2:] if step["corrected"] else modelled[:-1]
    return {
        "agreement_pct": model.agreement_pct(modelled, transistor, step["size"]),
        "step_ps": step["size"] * 1e12,
        "step_edge": float(index),
        "step_trend_ps": float(trend) * 1e12,
        "step_response_ps": [float(d - transistor[0]) * 1e12 for d in transistor],
        "model_response_ps": [float(d - modelled[0]) * 1e12 for d in modelled],
    }


def analyse(time, wave, vdd, vddd, expected_sign, wake, step=None):
    """Figures of a loop run whose ring wakes at wake."""
    figures = {}
    logic_start = wake + START
    # the phase buffers' outputs sit near zero in standby, so only edges after the wake count
    ref_edges = measure.crossings(time, wave["v(ref)"], vddd / 2, rising=True)
    ref_edges = ref_edges[ref_edges > wake]
    if ref_edges.size < 2:
        raise LoopError("fewer than two reference edges after the wake")
    ring_edges = measure.crossings(time, wave["ring"], 0.0, rising=True)
    ring_edges = ring_edges[ring_edges > wake]
    injections = measure.crossings(time, wave["v(injrep)"], vddd / 2, rising=True)
    injections = injections[injections > wake]
    if injections.size < SETTLED + 2:
        raise LoopError(f"only {injections.size} injections in the run")

    # lock
    delays = measure.ref_to_ring_delays(ref_edges, ring_edges, ratio=RATIO)
    figures["lock_drift_ps"] = measure.lock_drift(delays, last=SETTLED) * 1e12
    if step is not None:
        before = (ring_edges > step["at"] - 2 * TREF) & (ring_edges < step["at"])
        held = (injections > step["at"] - 2 * TREF) & (injections < step["at"])
        step = dict(step, ring_step=injection_step(ring_edges[before], injections[held]),
                    corrected=holds_correction(time, wave, vddd, ref_edges, delays, step["at"]))
        figures["step_before_ps"] = step["ring_step"] * 1e12
        figures["step_delay_corrected"] = float(step["corrected"])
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
    judged = time[-1] - SETTLED * TREF
    figures.update(lock_point(ring_edges[ring_edges > judged], injections[injections > judged]))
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

    figures.update(tracking(time, wave, wake, expected_sign))
    figures["hold_open_share"] = float(np.mean(wave["v(hold)"][time >= logic_start] > vddd / 2))
    figures["slip_end"] = float(wave["v(slip)"][-1] > vddd / 2)
    figures["lock_phase_end"] = float(wave["v(lock_phase)"][-1] > vddd / 2)

    # windows against the injection
    misses = []
    for part in (lambda: release_margins(time, wave, vddd, wake),
                 lambda: window_share(time, wave, ring_edges, injections, vddd, logic_start),
                 lambda: {"capture_margin_ns": capture_margin(time, wave, vddd, logic_start) * 1e9},
                 lambda: window_check(time, wave, vddd, logic_start)):
        try:
            figures.update(part())
        except LoopError as error:
            misses.append(str(error))
    return figures, misses


def window_share(time, wave, ring_edges, injections, vddd, after):
    """Where the injection falls against window A, and how much of its step A holds.

    A and B each last two ring periods, but the enable generator times them
    from ring edges a few hundred ps earlier, so an injection inside the en_a
    pulse can still fall outside the ring interval that A measures. The step of
    each injection is read from the ring period that holds it (and the next),
    against the run's median period, and A - B over that step is the share of
    the correction that D sees (1 for all of it, 0 for none).
    """
    windows_a = [(rise, fall) for rise, fall in pulses(time, wave["v(en_a)"], vddd / 2) if rise > after]
    windows_b = [(rise, fall) for rise, fall in pulses(time, wave["v(en_b)"], vddd / 2) if rise > after]
    if not windows_a or not windows_b:
        raise LoopError("no window A or B after the first injections")
    injections = injections[injections > after]
    if injections.size == 0:
        raise LoopError("no injection after the first logic frames")
    positions = []
    for rise, _ in windows_a:
        nearest = injections[np.argmin(np.abs(injections - rise))]
        positions.append(nearest - rise)
    differences = []
    for rise, fall in windows_a:
        later = [b_fall - b_rise for b_rise, b_fall in windows_b if b_rise > fall]
        if later:
            differences.append((fall - rise) - later[0])
    if not differences:
        raise LoopError("no window B follows a window A")
    step = injection_step(ring_edges, injections)
    difference = float(np.median(differences))
    figures = {
        "injection_in_a_ps": float(np.median(positions)) * 1e12,
        "window_a_ps": float(np.median([fall - rise for rise, fall in windows_a])) * 1e12,
        "window_b_ps": float(np.median([fall - rise for rise, fall in windows_b])) * 1e12,
        "window_difference_ps": difference * 1e12,
        "correction_step_ps": step * 1e12,
    }
    # below 10 ps the share is lost in the windows' own spread
    if abs(step) >= 10e-12:
        figures["correction_share"] = difference / step
    return figures


def injection_step(ring_edges, injections):
    """Median lengthening of the two ring periods that hold each injection, against the median period.

    A ring running fast of the reference comes out positive. In lock the 16 periods of a
    reference cycle add up to that cycle, so the step is 16 times the ring's own period
    error, and the null is where it is zero.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.size < 4:
        raise LoopError(f"only {ring_edges.size} ring edges to read the step from")
    periods = np.diff(ring_edges)
    usual = float(np.median(periods))
    steps = []
    for moment in np.asarray(injections, dtype=float):
        index = int(np.searchsorted(ring_edges, moment)) - 1
        if 0 <= index and index + 2 < ring_edges.size:
            steps.append(periods[index] + periods[index + 1] - 2 * usual)
    if not steps:
        raise LoopError("no injection inside the ring's edges")
    return float(np.median(steps))


def lock_point(ring_edges, injections):
    """Delay from each injection to the next rising ring edge, its median, and which of the two lock points it is.

    The injection acts alike on both halves of the ring cycle, so the ring can lock with
    its rising edge either soon after the injection (lock point 0) or half a period later
    (lock point 1).
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    delays = []
    for moment in np.asarray(injections, dtype=float):
        later = ring_edges[ring_edges > moment]
        if later.size:
            delays.append(later[0] - moment)
    if not delays:
        raise LoopError("no ring edge follows an injection")
    delay = float(np.median(delays)) % T0
    return {"lock_point": float(delay >= T0 / 2), "lock_point_delay_ps": delay * 1e12}


def locked_null(points):
    """Code at which the step per injection is zero, by a line through (code, step) points of two runs.

    A higher code runs the ring faster and lengthens the step, so the slope must be positive.
    """
    if len(points) != 2:
        raise LoopError(f"the null needs two runs, got {len(points)}")
    (code_a, step_a), (code_b, step_b) = points
    if not all(np.isfinite([code_a, step_a, code_b, step_b])):
        raise LoopError("a run gave no step or code")
    if code_a == code_b:
        raise LoopError("the two runs ran at the same code")
    slope = (step_b - step_a) / (code_b - code_a)
    if slope <= 0:
        raise LoopError(f"the step falls by {-slope * 1e12:.2f} ps a code as the code rises")
    return code_a - step_a / slope, slope


def late_step(time, wave, vddd, wake, cycles=NULL_CYCLES):
    """Step per injection from the ring's median period, lock point, mean code and delay change over the last cycles.

    In lock the 16 periods of a reference cycle add up to that cycle, so a ring whose
    other periods run at the median needs TREF - 16 times the median from each
    injection. Unlike the lengthening of the periods that hold an injection, this
    holds for a run that has not locked as well, so both tracking runs give a
    point for the null. drift_ps is the largest cycle-to-cycle change of the
    reference-to-ring delay over the same cycles, a few ps in lock.
    """
    after = max(time[-1] - cycles * TREF, wake)
    ring_edges = measure.crossings(time, wave["ring"], 0.0, rising=True)
    ring_edges = ring_edges[ring_edges > wake]
    late_edges = ring_edges[ring_edges > after]
    if late_edges.size < 2 * RATIO:
        raise LoopError(f"only {late_edges.size} ring edges in the last {cycles} cycles")
    injections = measure.crossings(time, wave["v(injrep)"], vddd / 2, rising=True)
    injections = injections[injections > after]
    ref_edges = measure.crossings(time, wave["v(ref)"], vddd / 2, rising=True)
    ref_edges = ref_edges[ref_edges > wake]
    delays = measure.ref_to_ring_delays(ref_edges, ring_edges, ratio=RATIO)
    figures = {"step_ps": (TREF - RATIO * float(np.median(np.diff(late_edges)))) * 1e12,
               "code": mean_over(time, wave["codeval"], time >= after),
               "drift_ps": measure.lock_drift(delays, last=cycles - 1) * 1e12}
    figures.update(lock_point(late_edges, injections))
    return figures


def tracking_run(time, wave, vddd, wake):
    """Figures of a tracking run (its late step and lock point, D and the code's move, the window share) and misses.

    D must take the sign of the ring's own error, which the step per injection gives,
    and so must A - B from the en_a and en_b pulses (window_sign 1). A run whose enable
    generator gives no whole A and B windows has no window figures, and the reason is
    returned as a miss.
    """
    figures = late_step(time, wave, vddd, wake)
    expected = float(np.sign(figures["step_ps"]))
    figures.update(tracking(time, wave, wake, expected))
    ring_edges = measure.crossings(time, wave["ring"], 0.0, rising=True)
    injections = measure.crossings(time, wave["v(injrep)"], vddd / 2, rising=True)
    misses = []
    try:
        figures.update(window_share(time, wave, ring_edges[ring_edges > wake], injections[injections > wake],
                                    vddd, wake + START))
        figures["window_sign"] = float(np.sign(figures["window_difference_ps"])) * expected
    except LoopError as error:
        misses.append(str(error))
    try:
        figures.update(window_check(time, wave, vddd, wake + START))
    except LoopError as error:
        misses.append(str(error))
    return figures, misses


def tracking(time, wave, wake, expected_sign):
    """D's mean and sign over the logic frames after the first injections, and the code's move.

    A ring that runs fast lengthens window A, so D must come out positive, and
    the code must then fall.
    """
    running = time >= wake + START
    if not np.any(running):
        raise LoopError("the run ends before the logic frames")
    late = time >= time[-1] - SETTLED * TREF
    code = wave["codeval"]
    d_mean = mean_over(time, wave["corr"], running)
    code_move = float(np.mean(code[late]) - code[running][0])
    return {
        "d_mean": d_mean,
        "code_move": code_move,
        "d_sign": float(np.sign(d_mean) * expected_sign),
        "code_towards_null": float(-np.sign(code_move) * expected_sign),
    }


def off_null_run(time, wave, vddd, wake):
    """Spur, step per injection, lock and tracking figures of a run started off the null, over its judged cycles.

    code_late_move is the change of the mean code from the first half of the judged
    cycles to the second, near zero once the code has settled.
    """
    figures = late_step(time, wave, vddd, wake, cycles=SETTLED)
    figures["spur_dbc"] = measure.spur_dbc(time, wave["ring"], FREF, F0, cycles=SETTLED)
    figures.update(tracking(time, wave, wake, float(np.sign(figures["step_ps"]))))
    start = time[-1] - SETTLED * TREF
    middle = time[-1] - SETTLED * TREF / 2
    figures["code_late_move"] = (mean_over(time, wave["codeval"], time >= middle)
                                 - mean_over(time, wave["codeval"], (time >= start) & (time <= middle)))
    return figures


def worst_spur(spurs):
    """The run with the highest spur and its level, from a mapping of run name to dBc."""
    if not spurs:
        raise LoopError("no run gave a spur")
    for name, value in spurs.items():
        if value is None or not np.isfinite(value):
            raise LoopError(f"run {name} gave no spur")
    name = max(spurs, key=lambda key: spurs[key])
    return name, float(spurs[name])


def dac_point(folder, corner, code):
    """Operating point of the bias and DAC at one code: the DAC output and its mirror gate."""
    return fits.preset_point(folder, corner, code)


def null_preset(corner, workdir, emit):
    """Band and DAC code of the corner's null, from its ring fit and the DAC's own transfer."""
    workdir = Path(workdir)
    bias = fits.block_bias(corner, workdir)
    currents = bias["currents"]
    for name, value in currents.items():
        emit(f"bias_{name}_ua", value * 1e6)
    null = fits.ring_null(corner, workdir / "null", processes=1, currents=currents)
    for name in ("band", "vtune", "code", "kvco"):
        emit(f"null_{name}", null[name])
    volts_per_code = (bias["dac_high"] - bias["dac_low"]) / 63
    null_code = (null["vtune"] - bias["dac_low"]) / volts_per_code
    emit("null_dac_code", null_code)
    return null, null_code, volts_per_code, currents


def run(corner, workdir, emit, processes=2, tracking=True):
    workdir = Path(workdir)
    entry = spice.corners()[corner]
    vdd, vddd = entry["vdd"], entry.get("params", {}).get("vddd", 1.2)
    null, null_code, volts_per_code, currents = null_preset(corner, workdir, emit)
    kvco = null["kvco"]

    wake = LEAD_IN + TRAMP
    first_edge = wake + TREF_START[corner]
    tref = first_edge - REFERENCE_LEAD * TREF
    step_at, tstop = step_timing(first_edge)
    params = {"tstop": f"{tstop:.4e}", "tref": f"{tref:.4e}", "twake": f"{LEAD_IN:.4e}",
              "tramp": f"{TRAMP:.4e}", "trst": f"{tref + TREF / 2:.4e}", "tmax": MAX_STEP,
              "step_size": f"{STEP_S:.4e}", "step_at": f"{step_at:.6e}"}
    short = dict(params, tstop=f"{wake + START + TRACKING_CYCLES * TREF:.4e}", step_size="0")
    presets = {"band": null["band"], "track_after": 0, "hold": HOLD_OPEN,
               "inject_after": INJECT_AFTER, "release_cycles": INJECT_AFTER + RELEASE_AFTER}

    # phase transfer beside the free run
    fitted = start_code(null_code, 0.0, kvco, volts_per_code)
    free_params = dict(params, vtune0=f"{preset_vtune(workdir / 'preset_free', corner, fitted):.4f}")

    def free_null(folder):
        period = free_period(corner, folder, dict(presets, pw=0, code=fitted), free_params)
        return period, fitted + (F0 - 1 / period) / (kvco * volts_per_code)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        transfer_job = pool.submit(injfit.phase_transfer, corner, workdir / "injection", processes=1,
                                   null=null, currents=currents)
        free_job = pool.submit(free_null, workdir / "free")
        transfer, (period, free_code) = transfer_job.result(), free_job.result()
    pulse_width = int(transfer["track_code"])
    presets["pw"] = pulse_width
    for name in ("track_code", "lock_margin_ps", "lock_slope", "c_ps"):
        emit(f"transfer_{name}", transfer[name])
    emit("free_period_ps", period * 1e12)
    emit("free_null_code", free_code)

    # The deck's ring can sit a band away from the ring fit's, and a tracking
    # run placed near an end of the DAC does not start, so the band moves
    # until the deck's own null has room on both sides, as the band search
    # would place it.
    for attempt in range(BAND_MOVES):
        if FREE_CODES[0] <= free_code <= FREE_CODES[1]:
            break
        presets["band"] += 1 if free_code > FREE_CODES[1] else -1
        period, free_code = free_null(workdir / f"free_band{presets['band']}")
        emit("free_band", presets["band"])
        emit("free_period_ps", period * 1e12)
        emit("free_null_code", free_code)
    emit("cpu_fits_s", injfit.cpu_seconds())

    # The tracking runs place the locked ring's null and show D's sign. Without
    # them the main run starts from the free run's null.
    if tracking:
        # tracking runs on either side of the lock window's centre
        centre = -transfer["c_ps"] * 1e-12
        pull = TRACKING_PULL * transfer["lock_margin_ps"] * 1e-12
        sides = {"fast": start_code(free_code, centre + pull, kvco, volts_per_code),
                 "slow": start_code(free_code, centre - pull, kvco, volts_per_code)}
        for side, code in sides.items():
            emit(f"tracking_{side}_start_code", code)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(processes, 2))) as pool:
            jobs = {side: pool.submit(run_code, workdir / f"tracking_{side}", corner, presets, short, code)
                    for side, code in sides.items()}
            for job in jobs.values():
                job.result()
        points = []
        for side in sides:
            time, wave = waveforms(workdir / f"tracking_{side}" / "loop.txt")
            figures, misses = tracking_run(time, wave, vddd, wake)
            points.append((figures["code"], figures["step_ps"] * 1e-12))
            for name, value in figures.items():
                emit(f"tracking_{side}_{name}", value)
            for miss in misses:
                print(f"tracking_{side}: no window figures: {miss}", file=sys.stderr)
        locked, step_per_code = locked_null(points)
        emit("locked_null_code", locked)
        emit("step_per_code_ps", step_per_code * 1e12)
        emit("cpu_tracking_s", injfit.cpu_seconds())
        target = locked - SPEED_UP[corner] / step_per_code
    else:
        locked = target = free_code

    # main run from the null
    if not -0.5 <= target < 63.5:
        raise LoopError(f"the start at code {target:.1f} lies outside the DAC")
    code = int(round(target))
    if tracking:
        emit("speed_up_ps", SPEED_UP[corner] * 1e12)
    off_codes = {side: start_code(target, sign * OFF_NULL * TREF, kvco, volts_per_code)
                 for side, sign in OFF_NULL_SIDES.items()}
    for side, off_code in off_codes.items():
        emit(f"off_null_{side}_planned_code", off_code)
    off_params = dict(params, step_size="0")

    # The main run starts in lock at the null, so its logic runs the track gear
    # from the first injection, as the product's does once locked. The runs off
    # the null stand for the ring that pretune leaves, in the acquire gear.
    locked_presets = dict(presets, track_after=presets["inject_after"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        main_job = pool.submit(run_code, workdir / "deck", corner, locked_presets, params, code)
        off_jobs = {side: pool.submit(run_code, workdir / f"off_null_{side}", corner, presets, off_params, off_code)
                    for side, off_code in off_codes.items()}
        setting, code = main_job.result()
        off_runs = {}
        for side, job in off_jobs.items():
            try:
                off_runs[side] = job.result()
            except LoopError as error:
                print(f"off_null_{side}: the run did not complete: {error}", file=sys.stderr)
    emit("start_code", code)
    emit("start_offset_codes", code - target)
    time, wave = waveforms(workdir / "deck" / "loop.txt")
    fit = transfer["codes"][pulse_width]["fit"]
    step = {"at": step_at, "size": STEP_S, "fit": fit}
    figures, misses = analyse(time, wave, vdd, vddd, float(np.sign(code - locked)), wake=wake, step=step)
    figures["start_setting"] = float(setting)
    figures["spur_null_dbc"] = figures.pop("spur_dbc")
    for name, value in figures.items():
        emit(name, value)
    for miss in misses:
        print(f"main run: no window figures: {miss}", file=sys.stderr)

    # runs off the null
    spurs = {"null": figures["spur_null_dbc"]}
    for side in OFF_NULL_SIDES:
        if side not in off_runs:
            spurs[f"off_null_{side}"] = None
            continue
        try:
            off_time, off_wave = waveforms(workdir / f"off_null_{side}" / "loop.txt")
            off = off_null_run(off_time, off_wave, vddd, wake)
        except LoopError as error:
            print(f"off_null_{side}: no figures: {error}", file=sys.stderr)
            spurs[f"off_null_{side}"] = None
            continue
        off["start_code"] = float(off_runs[side][1])
        for name, value in off.items():
            emit(f"off_null_{side}_{name}", value)
        spurs[f"off_null_{side}"] = off["spur_dbc"]
        if abs(off["code_late_move"]) > OFF_NULL_SETTLED_CODES:
            print(f"off_null_{side}: the code still moves by {off['code_late_move']:.2f} over the judged cycles",
                  file=sys.stderr)
    try:
        worst, figures["spur_dbc"] = worst_spur(spurs)
        emit("spur_dbc", figures["spur_dbc"])
        print(f"spur_dbc is from the run {worst}", file=sys.stderr)
    except LoopError as error:
        print(f"spur_dbc: not printed, {error}", file=sys.stderr)
    emit("cpu_main_s", injfit.cpu_seconds())
    return figures


def preset_vtune(folder, corner, code):
    """vtune preset of a run: the code's DAC output at the corner."""
    return dac_point(folder, corner, code)["dac_out"]


def run_code(workdir, corner, presets, params, code, timeout=7200):
    """Run the loop deck from one code, with vtune preset to its DAC output.

    Return the start setting that ran and the code it ran from. The DAC holds
    vtune from the hold switch's closing on, so the supply step's coupling onto
    the filter has decayed through the filter's pole before the ring wakes.
    """
    failures = []
    for start in neighbour_codes(code):
        vtune = preset_vtune(Path(workdir).parent / f"preset_{Path(workdir).name}_{start}", corner, start)
        try:
            setting = run_deck(workdir, dict(presets, code=start), dict(params, vtune0=f"{vtune:.4f}"),
                               corner, timeout)
            return setting, start
        except LoopError as error:
            failures.append(str(error))
    raise LoopError("; ".join(failures))


def neighbour_codes(code):
    """The code and then its neighbours inside the DAC, because the uic start that stops
    at every setting for one vtune preset passes for the next."""
    return [start for start in (code, code + 1, code - 1) if 0 <= start <= 63]


def run_deck(workdir, presets, params, corner, timeout):
    """Run the loop deck, trying the start settings in order; return the one that ran."""
    failures = []
    for index, setting in enumerate(START_SETTINGS):
        try:
            cosim.run_loop(workdir, DECK, presets=presets, params=dict(params, **setting), corner=corner,
                           behavioural=False, timeout=timeout)
            return index
        except spice.SpiceError as error:
            failures.append(f"[{setting or 'plain'}] {error}")
    raise LoopError(f"{workdir}: no start setting completed: " + "; ".join(failures))


def free_period(corner, workdir, presets, params):
    """The deck's free-running ring period at the preset code, from a short run with no injection."""
    wake = LEAD_IN + TRAMP
    short = dict(params, tstop=f"{wake + FREE_RUN:.4e}", step_size="0")
    run_deck(workdir, dict(presets, inj_en=0), short, corner, timeout=1800)
    time, wave = waveforms(Path(workdir) / "loop.txt")
    return settled_period(time, wave, wake + FREE_RUN / 2)


def settled_period(time, wave, after):
    """Mean ring period from the rising crossings after a time."""
    edges = measure.crossings(time, wave["ring"], 0.0, rising=True)
    edges = edges[edges > after]
    if edges.size < 8:
        raise LoopError(f"only {edges.size} ring edges in the free run")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def start_code(null_code, correction_s, kvco, volts_per_code):
    """DAC code whose ring needs correction_s from each injection, clamped to the DAC."""
    offset = correction_s / TREF * F0 / (kvco * volts_per_code)
    return int(min(63, max(0, round(null_code + offset))))
