"""Closed loop from the corner's fitted null: the transistor deck or its behavioural reference."""

from pathlib import Path

import numpy as np

from aalu import cosim, fits, measure, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "loop.sp"
WARM_DECK = ROOT / "benches" / "loop_warm.sp"
BEHAVIOURAL_DECK = ROOT / "benches" / "loop_behavioural.sp"

FREF = 156.25e6
TREF = 1 / FREF
F0 = 16 * FREF
T0 = 1 / F0

CYCLES = 32             # reference cycles simulated
SETTLED = 8             # cycles judged for drift, spur and power
CODE_OFFSET = 2         # codes above the null, so the tracking correction has a known sign
MIN_PHASE_ERROR = 90.0  # degrees of the ring cycle at the first injection

COLUMNS = (["v(ref)", "v(refclk)", "ring", "v(vtune)", "codeval", "corr", "v(en_a)", "v(en_b)",
            "v(injrep)", "v(endet)", "v(clk78)", "i(vvdda)", "i(vvddd)"]
           + [f"v(capa{k})" for k in range(10)] + [f"v(capb{k})" for k in range(10)])


class LoopError(RuntimeError):
    pass


def last_point(raw):
    """Node voltages at the last point of an ASCII rawfile."""
    lines = Path(raw).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError as error:
        raise LoopError(f"{raw}: not an ASCII rawfile") from error
    names = [line.split()[1] for line in lines[start + 1:values]]
    kinds = [line.split()[2] for line in lines[start + 1:values]]
    numbers = []
    for line in lines[values + 1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            numbers = [fields[1]]
        elif len(fields) == 1:
            numbers.append(fields[0])
    if len(numbers) != len(names):
        raise LoopError(f"{raw}: last point has {len(numbers)} of {len(names)} values")
    voltages = {}
    for name, value, kind in zip(names, numbers, kinds):
        if kind == "voltage":
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            voltages[name] = float(value)
    return voltages


def nodeset_text(voltages, forced=()):
    """.nodeset lines for every circuit node, so the operating point keeps the warm-up's latch states."""
    skip = {"vdda", "vddd", "en", "refsource", "ref", "logic_rst_n", *forced}
    lines = [f".nodeset v({name})={value:.5g}" for name, value in sorted(voltages.items())
             if "#" not in name and name not in skip and not name.startswith("l_")]
    return "\n".join(lines) + "\n"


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
    figures["analog_power_mw"] = np.trapz(supply[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3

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


def run(corner, workdir, emit, behavioural=False):
    workdir = Path(workdir)
    entry = spice.corners()[corner]
    vdd, vddd = entry["vdd"], entry.get("params", {}).get("vddd", 1.2)

    null = fits.ring_null(corner, workdir / "null", processes=1)
    for name in ("band", "vtune", "code", "kvco"):
        emit(f"null_{name}", null[name])

    code = min(63, null["code"] + CODE_OFFSET)
    vtune = fits.VTUNE_LOW + code * fits.DAC_LSB
    expected_sign = 1.0 if null["kvco"] * (vtune - null["vtune"]) > 0 else -1.0
    presets = {"band": null["band"], "code": code, "pw": 3, "release_cycles": 1}
    params = {"vtune0": f"{vtune:.4f}", "tstop": f"{CYCLES * TREF:.4e}", "tref": "1.5n"}
    deck_folder = workdir / "deck"
    if behavioural:
        cosim.run_loop(deck_folder, BEHAVIOURAL_DECK, presets=presets, params=params, corner=corner,
                       behavioural=True, timeout=2400)
    else:
        # latch states from a supply ramp, then the loop from its operating point
        warm_params = dict(params, tstop="6n", supply_start=0)
        cosim.run_loop(workdir / "warm", WARM_DECK, presets=presets, params=warm_params, corner=corner,
                       behavioural=False, timeout=600)
        deck_folder.mkdir(parents=True, exist_ok=True)
        (deck_folder / "nodeset.spice").write_text(
            nodeset_text(last_point(workdir / "warm" / "warm.raw"), forced=("vtune", "xdac.vdac", "s0p", "s0n")))
        cosim.run_loop(deck_folder, DECK, presets=presets, params=params, corner=corner,
                       behavioural=False, timeout=2400)

    time, wave = waveforms(deck_folder / "loop.txt")
    figures = analyse(time, wave, vdd, vddd, expected_sign)
    for name, value in figures.items():
        emit(name, value)
    if figures["initial_phase_error_deg"] < MIN_PHASE_ERROR:
        raise LoopError(f"initial phase error {figures['initial_phase_error_deg']:.0f} degrees is under "
                        f"{MIN_PHASE_ERROR:.0f}; move tref")
    return figures
