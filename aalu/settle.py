"""Start testbench of the bias block and the DAC: settling after a supply step and after wake-up."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aalu import spice

BENCHES = spice.ROOT / "benches"
SETTLED_DECK = BENCHES / "bias_settled.sp"
START_DECK = BENCHES / "bias_start.sp"
WAKE_DECK = BENCHES / "bias_wake.sp"
FIXTURE = BENCHES / "bias_loads.sp"
ALONE_DECK = BENCHES / "dac_wake.sp"

OUTPUTS = ("ring", "buf", "pg", "div", "en", "dac")
TRACES = tuple(f"i_{name}" for name in OUTPUTS) + ("vtune", "vdac", "core_g", "ctat_g", "pgate")
ALONE_TRACES = ("vdac", "pgate")
CODES = (0, 32, 63)

BIAS_TOLERANCE = 0.005     # relative, every bias output
DAC_TOLERANCE = 1e-3       # volts on vtune or the DAC's own output
EARLY = 30e-9              # error window after the supply step starts here
START_STOP = 1e-6
WAKE_AT = 20e-9
WAKE_STOP = 0.8e-6
ALONE_STOP = 0.6e-6
FINAL_WINDOW = 200e-9     # the DAC-alone run must end flat over this span
FINAL_FLATNESS = 1e-4     # volts, a tenth of the DAC tolerance


class SettleError(RuntimeError):
    pass


class NotSettled(SettleError):
    pass


# MEASUREMENT

def settle_time(time, values, final, tolerance, start=0.0):
    """Time after start from which values stay within tolerance of final (absolute units).

    The last sample outside the band and the next one are interpolated to the
    band's edge. A trace that ends outside the band raises SettleError.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise SettleError("no usable trace")
    if not tolerance > 0:
        raise SettleError(f"tolerance {tolerance!r}")
    keep = time >= start
    time, error = time[keep], np.abs(values[keep] - final)
    if time.size < 2:
        raise SettleError("the trace ends before the start")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise NotSettled(f"still {error[-1]:.3g} from its settled value at the end of the run")
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1)
    return crossing - start


def largest_error(time, values, final, start):
    """Largest of |values / final - 1| from start on, in percent."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not final or not np.isfinite(final):
        raise SettleError(f"settled value {final!r}")
    keep = time >= start
    if not np.any(keep) or not np.all(np.isfinite(values[keep])):
        raise SettleError("no usable samples after the start")
    return float(np.max(np.abs(values[keep] / final - 1)) * 100)


def final_value(time, values, window=FINAL_WINDOW, flatness=FINAL_FLATNESS):
    """Mean of values over the last window of the run, which must stay within flatness."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise SettleError("no usable trace")
    keep = time >= time[-1] - window
    if np.count_nonzero(keep) < 5 or time[-1] - time[0] < 2 * window:
        raise SettleError("the run is too short for a settled value")
    tail = values[keep]
    if np.ptp(tail) > flatness:
        raise NotSettled(f"still moving by {np.ptp(tail):.3g} over the last {window * 1e9:.0f} ns")
    return float(np.mean(tail))


def load(path, traces=TRACES):
    """Columns of a run's wrdata file, by name."""
    path = Path(path)
    if not path.exists():
        raise SettleError(f"{path}: the run wrote no waveform")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(traces) or data.shape[0] < 10:
        raise SettleError(f"{path}: expected {len(traces)} traces, found shape {data.shape}")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(traces)}
    columns["t"] = data[:, 0]
    return columns


def settled_currents(figures):
    """Settled output currents in amperes, from the operating point's figures in uA."""
    missing = [name for name in OUTPUTS if f"{name}_ua" not in figures]
    if missing:
        raise SettleError(f"the operating point printed no {', '.join(missing)}")
    currents = {name: figures[f"{name}_ua"] * 1e-6 for name in OUTPUTS}
    for name, value in currents.items():
        if not 10e-6 < value < 1e-3:
            raise SettleError(f"settled {name} current {value:.3g} A")
    return currents


def pair_mean(values):
    """Mean of each sample and the one before it.

    The trapezoidal rule can leave a step-to-step ringing on a current that
    flows through a node with no capacitance of its own. It alternates sign
    every time step, so the mean of neighbours removes it and keeps anything
    slower than a few steps.
    """
    values = np.asarray(values, dtype=float)
    return np.concatenate((values[:1], 0.5 * (values[1:] + values[:-1])))


def settle_or_inf(*args, **kwargs):
    """settle_time, or infinity for a trace still outside its band at the end of the run."""
    try:
        return settle_time(*args, **kwargs)
    except NotSettled:
        return math.inf


def start_figures(wave, currents, vtune):
    """Settling of every output and of vtune after the supply step at t = 0."""
    figures = {}
    for name, final in currents.items():
        trace = pair_mean(wave[f"i_{name}"])
        figures[f"settle_ns_{name}"] = settle_or_inf(wave["t"], trace, final, BIAS_TOLERANCE * final) * 1e9
        figures[f"error_after_30ns_pct_{name}"] = largest_error(wave["t"], trace, final, EARLY)
    figures["dac_settle_ns"] = settle_or_inf(wave["t"], pair_mean(wave["vtune"]), vtune, DAC_TOLERANCE) * 1e9
    return figures


def wake_figures(wave, currents, vdac, wake_at):
    """Settling of every output and of the DAC's own output after en rises at wake_at."""
    figures = {}
    for name, final in currents.items():
        trace = pair_mean(wave[f"i_{name}"])
        figures[f"wake_settle_ns_{name}"] = settle_or_inf(
            wave["t"], trace, final, BIAS_TOLERANCE * final, start=wake_at) * 1e9
    figures["dac_wake_settle_ns"] = settle_or_inf(wave["t"], pair_mean(wave["vdac"]), vdac, DAC_TOLERANCE, start=wake_at) * 1e9
    return figures


def alone_figures(wave, wake_at):
    """Settling of the DAC's own output fed by the stand-in bias source, against the run's final value."""
    vdac = pair_mean(wave["vdac"])
    final = final_value(wave["t"], vdac)
    settling = settle_or_inf(wave["t"], vdac, final, DAC_TOLERANCE, start=wake_at)
    return {"dac_alone_wake_ns": settling * 1e9, "dac_alone_vdac_v": final}


def worst(figures, prefix):
    """Largest figure whose name starts with prefix, as (value, name)."""
    chosen = [(value, name) for name, value in figures.items() if name.startswith(prefix)]
    if not chosen:
        raise SettleError(f"no figure named {prefix}*")
    return max(chosen)


# SIMULATION

def run_code(corner, workdir, code, cells=None):
    """Operating point, supply-step start and wake-up of the bias and DAC, and the DAC's own wake-up, at one code.

    Returns the operating point and the figures of each run, with a run that
    stopped given as its error text instead.
    """
    fixture = {"bias_loads.sp": FIXTURE.read_text()}
    if cells is not None:
        fixture["cells.spice"] = cells
    workdir = Path(workdir)
    settled = spice.run(workdir / "settled", SETTLED_DECK, params={"code": code}, corner=corner, extra=fixture)
    for name in ("vtune_v", "standby_uw", "enabled_uw"):
        if name not in settled:
            raise SettleError(f"{workdir}: the operating point printed no {name}")
    currents = settled_currents(settled)
    vtune = settled["vtune_v"]

    runs = {}
    params = {"code": code, "vtune0": f"{vtune:.5f}", "tstop": START_STOP}
    try:
        spice.run(workdir / "start", START_DECK, params=params, corner=corner, extra=fixture)
        runs["start"] = start_figures(load(workdir / "start" / "start.txt"), currents, vtune)
    except spice.SpiceError as error:
        runs["start"] = str(error)

    # with the hold switch open the DAC's own output settles to the vtune of the operating point
    params = {"code": code, "vtune0": f"{vtune:.5f}", "tstop": WAKE_STOP, "twake": WAKE_AT}
    try:
        spice.run(workdir / "wake", WAKE_DECK, params=params, corner=corner, extra=fixture)
        runs["wake"] = wake_figures(load(workdir / "wake" / "wake.txt"), currents, vtune, WAKE_AT)
    except spice.SpiceError as error:
        runs["wake"] = str(error)

    # the DAC alone, fed by a stand-in for the bias output that steps with en
    params = {"code": code, "tstop": ALONE_STOP, "twake": WAKE_AT}
    try:
        spice.run(workdir / "alone", ALONE_DECK, params=params, corner=corner,
                  extra={"cells.spice": cells} if cells is not None else None)
        runs["alone"] = alone_figures(load(workdir / "alone" / "dac_wake.txt", ALONE_TRACES), WAKE_AT)
    except (spice.SpiceError, SettleError) as error:
        runs["alone"] = str(error)
    return settled, runs


def characterise(corner, workdir, processes=2, cells=None, report=print):
    """Settling figures at one corner; cells replaces the project's subcircuits when a variant is tried.

    A run that stops leaves its figures out, counts in failed_runs and is
    reported, and the figures taken over all codes are then left out too.
    """
    workdir = Path(workdir)
    with ThreadPoolExecutor(max_workers=processes) as pool:
        jobs = {code: pool.submit(run_code, corner, workdir / f"code{code}", code, cells) for code in CODES}
        results = {code: job.result() for code, job in jobs.items()}

    figures = {}
    settled = results[CODES[0]][0]
    for name in OUTPUTS:
        figures[f"{name}_ua"] = settled[f"{name}_ua"]
    for name in ("enabled_uw", "standby_uw", "dac_enabled_uw", "dac_standby_uw"):
        figures[name] = settled[name]

    # bias figures are the worst over the three codes, DAC figures are given by code
    merged = {}
    failed = 0
    for code, (_, runs) in results.items():
        for kind, result in runs.items():
            if isinstance(result, str):
                failed += 1
                report(f"{kind} run at code {code} stopped: {result}")
                continue
            for name, value in result.items():
                target = figures if name.startswith("dac_") else merged
                target[f"{name}_code{code}"] = value
    figures["failed_runs"] = failed
    if failed:
        figures.update(merged)
        return figures
    for name in OUTPUTS:
        for prefix in ("settle_ns", "error_after_30ns_pct", "wake_settle_ns"):
            figures[f"{prefix}_{name}"] = worst(merged, f"{prefix}_{name}_code")[0]
    for prefix in ("settle_ns", "error_after_30ns_pct", "wake_settle_ns"):
        figures[prefix] = worst(figures, f"{prefix}_")[0]
    figures["dac_settle_ns"] = worst(figures, "dac_settle_ns_code")[0]
    figures["dac_wake_settle_ns"] = worst(figures, "dac_wake_settle_ns_code")[0]
    figures["dac_alone_wake_ns"] = worst(figures, "dac_alone_wake_ns_code")[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--workdir", help="run folder, build/settle/CORNER by default")
    parser.add_argument("--processes", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.corner not in spice.corners():
        parser.error(f"unknown corner {args.corner}")
    workdir = Path(args.workdir or spice.ROOT / "build" / "settle" / args.corner)
    figures = characterise(args.corner, workdir, processes=args.processes)
    # an output still moving at the end of its run prints as inf, which no reader takes for a figure
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    good = figures["failed_runs"] == 0 and all(math.isfinite(value) for value in figures.values())
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
