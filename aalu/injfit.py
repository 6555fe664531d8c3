"""Phase transfer of the injection: net step against phase error for each width code, and the width law."""

import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aalu import measure, spice

DECKS = {"pulsegen": spice.ROOT / "benches" / "phase_transfer.sp",
         "source": spice.ROOT / "benches" / "phase_transfer_gate.sp"}
LANE_LOAD = spice.ROOT / "benches" / "lane_load.spice"
CODES = (0, 1, 2, 3)
LAWS = ("exponential", "offset", "amplitude", "window")

MARGIN_MIN = 8e-12
SLOPE_MIN = 0.5
SLOPE_MAX = 1.5              # above it the noise gain passes that at the least slope
SLOPE_STABLE = 2.0           # at or above it each injection overshoots the null by more than the error

RING_PERIOD = 400e-12        # the null, 16 times 156.25 MHz
PERIODS_APART = 5
FIRST_EDGE = 1.7e-9
HIGH_TIME = 0.9e-9
EDGE = 50e-12
GATE_EDGE = 40e-12
GATE_DELAY = 0.5e-9          # where the pulse generator's own delay would put the first pulse
GATE_WIDTHS = (50e-12, 100e-12, 150e-12, 200e-12)
# The operating point of the pulse generator beside the ring fails at some corners with
# the plain settings (NaN in an HBT's self-heating node, then every stepping method), so
# each run tries these in order and keeps the first that completes.
SOLVER_OPTIONS = (
    "",
    "rshunt=1e12",
    "rshunt=1e12 vntol=1e-5 abstol=1e-10 gmin=1e-11",
    "vntol=1e-5 abstol=1e-10 gmin=1e-11",
)
TSTOP = 30e-9
TMAX = 8e-12                 # 50 steps a ring cycle
SEED = 20261

START = 0.9e-9               # ring start-up after the kick
GUARD = 0.05e-9
SETTLE = 0.45e-9             # after the switch opens
MIN_CROSSINGS = 3
WIDTH_SPREAD = 0.1
HARMONICS = 2
LOCAL_POINTS = 5
GRID = 4096


class NoInjection(ValueError):
    """Too few injections switched the gate through vdda/2 for a fit."""


class UnsteadyWidth(ValueError):
    """Too few pulses of a code hold their width for a fit."""


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


# REFERENCE

def reference_edges(tstop=TSTOP, period=RING_PERIOD, seed=SEED):
    """Rising reference edges five ring periods apart, each interval shortened by a seeded U(0, T/2)."""
    rng = np.random.default_rng(seed)
    edges = [FIRST_EDGE]
    while True:
        interval = PERIODS_APART * period - rng.uniform(0.0, period / 2)
        if edges[-1] + interval > tstop - 2 * HIGH_TIME:
            break
        edges.append(edges[-1] + interval)
    return np.array(edges)


def pulse_source(name, node, edges, rest, active, width, edge):
    """A PWL source at rest that moves to active at each edge for width, mid-ramp to mid-ramp."""
    points = [(0.0, rest)]
    for start in edges:
        points += [(start, rest), (start + edge, active), (start + width, active),
                   (start + width + edge, rest)]
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {t:.5e} {v}" for t, v in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(workdir, code, corner=None, band=35, vtune=1.48, driver="pulsegen", tstop=TSTOP, currents=None):
    """Run the phase-transfer deck for one width code; return time, ring differential, inj_b, vdda and figures.

    driver "pulsegen" drives the switch from the pulse generator on a reference through refrx,
    "source" from a rail-to-rail source of width GATE_WIDTHS[code].
    """
    edges = reference_edges(tstop)
    from aalu import fits

    params = dict(fits.bias_params(currents), band=band, vtune=f"{vtune:.4f}", tstop=f"{tstop * 1e9:.3f}n",
                  tmax=f"{TMAX * 1e12:g}p")
    extra = {"lane_load.spice": LANE_LOAD.read_text()}
    if driver == "pulsegen":
        params.update({"pw0": code & 1, "pw1": (code >> 1) & 1})
        extra["reference.spice"] = pulse_source("Vref", "src", edges, 0, "{vddd}", HIGH_TIME + EDGE, EDGE)
    elif driver == "source":
        extra["gate.spice"] = pulse_source("Vgate", "gate_src", edges + GATE_DELAY, "{vdd}", 0,
                                           GATE_WIDTHS[code], GATE_EDGE)
    else:
        raise ValueError(f"unknown driver {driver}")
    folder = Path(workdir) / f"pw{code}"
    failures = []
    for options in SOLVER_OPTIONS:
        extra["options.spice"] = f".options {options}\n" if options else "* plain settings\n"
        try:
            figures = spice.run(folder, DECKS[driver], params=params, corner=corner, extra=extra)
            break
        except spice.SpiceError as error:
            failures.append(f"[{options or 'plain'}] {error}")
    else:
        raise spice.SpiceError(f"{folder}: no solver setting completed: " + "; ".join(failures))
    data = np.loadtxt(folder / "transfer.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise ValueError(f"{folder}: transfer.txt holds no waveform")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], figures


# PHASE STEPS

def injection_points(t, ring, gate, supply, settle=SETTLE):
    """Phase error before and advance after each injection, with the switch gate's width and the period.

    The error is the time from the switch release to the nearest rising crossing that the
    free-running ring would have made, positive when the ring is late. The advance is how much
    earlier the crossings come after the pulse than that free-running line. The crossings
    between two injections serve as the line after the first and before the second.
    """
    crossings = measure.crossings(t, ring, 0.0, rising=True)
    half = float(np.median(supply)) / 2
    falls = measure.crossings(t, gate, half, rising=False)
    rises = measure.crossings(t, gate, half, rising=True)
    if falls.size == 0:
        raise NoInjection("the switch gate never fell through vdda/2")

    errors, advances, widths, periods = [], [], [], []
    for index, fall in enumerate(falls):
        later = rises[rises > fall]
        if later.size == 0:
            break
        release = later[0]
        following = falls[index + 1] if index + 1 < falls.size else t[-1] + GUARD
        previous = rises[rises < fall]
        settled = previous[-1] + settle if previous.size else START

        before = crossings[(crossings > settled) & (crossings < fall - GUARD)]
        after = crossings[(crossings > release + settle) & (crossings < following - GUARD)]
        if before.size < MIN_CROSSINGS or after.size < MIN_CROSSINGS:
            continue

        count = np.arange(before.size)
        period, start = np.polyfit(count, before, 1)
        predicted = start + period * np.round((after - start) / period)
        nearest = start + period * np.round((release - start) / period)

        errors.append(float(wrap(nearest - release, period)))
        advances.append(-float(np.mean(wrap(after - predicted, period))))
        widths.append(release - fall)
        periods.append(period)
    return np.array(errors), np.array(advances), np.array(widths), np.array(periods)


def common_width(errors, advances, widths, spread=WIDTH_SPREAD):
    """Points whose gate width is within spread of the median; the first pulse of a run can differ."""
    widths = np.asarray(widths, dtype=float)
    if widths.size == 0:
        raise ValueError("no injection points")
    keep = np.abs(widths - np.median(widths)) <= spread * np.median(widths)
    return np.asarray(errors)[keep], np.asarray(advances)[keep], widths[keep]


# NET STEP FIT

def fit_transfer(errors, advances, period, harmonics=HARMONICS):
    """Least-squares fit s(e) = c + sum of a_k sin(k x) + b_k cos(k x), x = 4 pi e / period.

    The switch acts alike on both polarities of the stage, so the step repeats every half
    ring period. c is the mean of s over every phase, the fixed step. Returns c, the
    coefficient pairs, the folded points and the rms misfit.
    """
    errors = np.asarray(errors, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if errors.shape != advances.shape or errors.ndim != 1:
        raise ValueError("errors and advances must be one-dimensional and of equal count")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(advances))):
        raise ValueError("errors and advances hold NaN or infinity")
    if not period > 0:
        raise ValueError("period must be positive")
    unknowns = 1 + 2 * harmonics
    if errors.size < unknowns + 3:
        raise ValueError(f"{errors.size} points for {unknowns} unknowns; need {unknowns + 3}")

    x = 4 * np.pi * errors / period
    columns = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        columns += [np.sin(k * x), np.cos(k * x)]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < unknowns:
        raise ValueError("the phase errors do not spread over the half period")
    solution, *_ = np.linalg.lstsq(design, advances, rcond=None)
    residual = advances - design @ solution
    return {
        "c": float(solution[0]),
        "sin": [float(v) for v in solution[1::2]],
        "cos": [float(v) for v in solution[2::2]],
        "period": float(period),
        "errors": wrap(errors, period / 2).tolist(),
        "advances": advances.tolist(),
        "rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def transfer_curve(fit, errors):
    """Net step s and its slope ds/de of a fit at the given errors."""
    x = 4 * np.pi * np.asarray(errors, dtype=float) / fit["period"]
    scale = 4 * np.pi / fit["period"]
    step = np.full_like(x, fit["c"])
    slope = np.zeros_like(x)
    for k, (a, b) in enumerate(zip(fit["sin"], fit["cos"]), start=1):
        step += a * np.sin(k * x) + b * np.cos(k * x)
        slope += k * scale * (a * np.cos(k * x) - b * np.sin(k * x))
    return step, slope


def local_slope(fit, error, level=0.0, count=LOCAL_POINTS):
    """Slope at error of a parabola through the `count` measured points nearest to it.

    A strong injection gives a near sawtooth, which a short Fourier series follows in
    level but not in slope, so slopes are read from the points themselves.
    """
    fold = fit["period"] / 2
    distance = wrap(np.asarray(fit["errors"]) - error, fold)
    nearest = np.argsort(np.abs(distance))[:count]
    _, slope, _ = np.polyfit(distance[nearest], np.asarray(fit["advances"])[nearest] - level, 2)
    return float(slope)


def _rising_zeros(values, grid):
    """Positions of the rising zero crossings of a periodic sampled curve."""
    following = np.roll(values, -1)
    index = np.nonzero((values < 0) & (following >= 0))[0]
    weight = -values[index] / (following[index] - values[index])
    return grid[index] + weight * (grid[1] - grid[0])


def transfer_figures(fit):
    """Lock margin, slope at the null, largest restoring step and correction fraction of a fit.

    An advance s moves the ring's crossing earlier, so the error after an injection is e - s
    and a null is stable where ds/de is positive. The margin is the distance from zero to the
    nearer edge of the window [min s, max s], which is the largest restoring step less |c|.
    The correction fraction alpha is the slope where the restoring part s - c rises through zero.
    """
    period = fit["period"]
    grid = np.linspace(-period / 4, period / 4, GRID, endpoint=False)
    step, _ = transfer_curve(fit, grid)
    restoring = step - fit["c"]
    margin = float(min(step.max(), -step.min()))
    nulls = _rising_zeros(step, grid) if margin > 0 else np.array([])
    centres = _rising_zeros(restoring, grid)
    slopes = [local_slope(fit, e) for e in nulls]
    return {
        "c": fit["c"],
        "r_max": float(-restoring.min() if fit["c"] >= 0 else restoring.max()),
        "lock_margin": margin,
        "lock_slope": max(0.0, min(slopes, default=0.0)),
        "lock_error": float(nulls[0]) if nulls.size else None,
        "alpha": min((local_slope(fit, e, fit["c"]) for e in centres), default=0.0),
        "window": (float(step.min()), float(step.max())),
    }


def track_code(per_code):
    """The code that meets margin and the slope bounds with the least |c|, else the one nearest to meeting them."""
    passing = [code for code, f in per_code.items()
               if f["lock_margin_ps"] >= MARGIN_MIN * 1e12 and SLOPE_MIN <= f["lock_slope"] <= SLOPE_MAX]
    if passing:
        return min(passing, key=lambda code: abs(per_code[code]["c_ps"]))

    # how near a code comes to passing, 1 where a figure passes, then the least |c|
    def score(code):
        f = per_code[code]
        slope = f["lock_slope"]
        if slope >= SLOPE_STABLE:
            reach = 0.0
        elif slope > SLOPE_MAX:
            reach = SLOPE_MAX / slope
        else:
            reach = min(1.0, slope / SLOPE_MIN)
        return min(1.0, f["lock_margin_ps"] / (MARGIN_MIN * 1e12), reach), -abs(f["c_ps"])
    return max(per_code, key=score)


# WIDTH LAW

def _scan_tau(widths, alphas, model):
    taus = np.geomspace(0.5e-12, 5e-9, 4000)
    residuals = np.sqrt(np.mean((alphas - model(widths[None, :], taus[:, None])) ** 2, axis=1))
    index = int(np.argmin(residuals))
    return float(taus[index]), float(residuals[index])


def fit_width_law(widths, alphas, period):
    """Fits of alpha against width.

    exponential:  1 - exp(-w / tau), tau = R_switch * C_node
    offset:       1 - exp(-(w - w0) / tau)
    amplitude:    A * (1 - exp(-w / tau))
    window:       A * |sin(2 pi w / period)|
    The window form holds where the switch only attenuates the stage: the correction is then
    the ring's sensitivity averaged over the pulse, which repeats every half period, so a
    pulse of half a period corrects nothing.
    Returns a dict of parameters and residuals per form, and the form with the least residual.
    """
    widths = np.asarray(widths, dtype=float)
    alphas = np.asarray(alphas, dtype=float)
    if widths.size < 2 or widths.size != alphas.size:
        raise ValueError("need at least two width and fraction pairs of equal count")
    if np.any(widths <= 0):
        raise ValueError("widths must be positive")

    result = {}
    tau, residual = _scan_tau(widths, alphas, lambda w, tau: 1 - np.exp(-w / tau))
    result["exponential"] = {"tau": tau, "rms": residual}

    best = None
    for offset in np.linspace(-0.5, 0.9, 141) * widths.min():
        tau, residual = _scan_tau(widths, alphas,
                                  lambda w, tau, offset=offset: 1 - np.exp(-(w - offset) / tau))
        if best is None or residual < best["rms"]:
            best = {"tau": tau, "offset": float(offset), "rms": residual}
    result["offset"] = best

    taus = np.geomspace(0.5e-12, 5e-9, 4000)
    shapes = 1 - np.exp(-widths[None, :] / taus[:, None])
    amplitudes = shapes @ alphas / np.sum(shapes * shapes, axis=1)
    residuals = np.sqrt(np.mean((alphas - amplitudes[:, None] * shapes) ** 2, axis=1))
    index = int(np.argmin(residuals))
    result["amplitude"] = {"tau": float(taus[index]), "amplitude": float(amplitudes[index]),
                           "rms": float(residuals[index])}

    shape = np.abs(np.sin(2 * np.pi * widths / period))
    amplitude = float(np.dot(shape, alphas) / np.dot(shape, shape))
    result["window"] = {"amplitude": amplitude,
                        "rms": float(np.sqrt(np.mean((alphas - amplitude * shape) ** 2)))}

    result["best"] = min(LAWS, key=lambda name: result[name]["rms"])
    return result


# BENCH

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def code_transfer(workdir, code, corner, band, vtune, driver, currents=None):
    """Simulate and fit one width code."""
    t, ring, gate, supply, figures = simulate(workdir, code, corner, band, vtune, driver, currents=currents)
    if "ring_ma" not in figures:
        raise ValueError(f"pw{code}: the deck printed no ring current")
    result = analyse(t, ring, gate, supply)
    result["ring_ma"] = figures["ring_ma"]
    return result


def analyse(t, ring, gate, supply):
    """Figures of one width code from its waveforms, in ps, with the points for the plot."""
    errors, advances, widths, periods = injection_points(t, ring, gate, supply)
    if errors.size < 1 + 2 * HARMONICS + 3:
        raise NoInjection(f"{errors.size} usable injections")
    first, last = widths[0], widths[-1]
    errors, advances, widths = common_width(errors, advances, widths)
    if errors.size < 1 + 2 * HARMONICS + 3:
        raise UnsteadyWidth(f"only {errors.size} pulses within {WIDTH_SPREAD:.0%} of the median width; "
                         f"the gate width runs from {first * 1e12:.0f} to {last * 1e12:.0f} ps")
    period = float(np.median(periods))
    fit = fit_transfer(errors, advances, period)
    result = transfer_figures(fit)
    return {
        "width_ps": float(np.median(widths)) * 1e12,
        "c_ps": result["c"] * 1e12,
        "r_max_ps": result["r_max"] * 1e12,
        "lock_margin_ps": result["lock_margin"] * 1e12,
        "lock_slope": result["lock_slope"],
        "alpha": result["alpha"],
        "fit_rms_ps": fit["rms"] * 1e12,
        "points": int(errors.size),
        "period_ps": period * 1e12,
        "fit": {name: value.tolist() if isinstance(value, np.ndarray) else value
                for name, value in fit.items()},
        "errors_ps": [e * 1e12 for e in fit["errors"]],
        "advances_ps": [a * 1e12 for a in advances],
    }


def phase_transfer(corner, workdir, processes=2, codes=None, null=None, driver="pulsegen", currents=None):
    """Net step against phase error at every width code of a corner, the track code and the width law.

    null is the corner's ring null as fits.null_from_table gives it (band and vtune); without
    it the null is searched first. currents gives the tail references as fits.sweep takes them.
    """
    from aalu import fits

    workdir = Path(workdir)
    codes = tuple(CODES if codes is None else codes)
    if not codes:
        raise ValueError("no width codes")
    if null is None:
        null = fits.ring_null(corner, workdir / "null", processes=processes, currents=currents)

    # A code whose pulse never switches the gate, or whose width does not hold over the
    # train, is kept as a miss, and the track code is chosen from the others.
    with ThreadPoolExecutor(max_workers=max(1, min(processes, len(codes)))) as pool:
        jobs = {code: pool.submit(code_transfer, workdir, code, corner, null["band"], null["vtune"], driver,
                                  currents)
                for code in codes}
        per_code, missed = {}, {}
        for code, job in jobs.items():
            try:
                per_code[code] = job.result()
            except (NoInjection, UnsteadyWidth) as error:
                missed[code] = str(error)
    if not per_code:
        raise NoInjection(f"no width code injected: {missed}")

    chosen = track_code(per_code)
    period = float(np.median([f["period_ps"] for f in per_code.values()])) * 1e-12
    result = {
        "corner": corner,
        "driver": driver,
        "band": int(null["band"]),
        "vtune": float(null["vtune"]),
        "codes": per_code,
        "missed": missed,
        "track_code": chosen,
        "lock_margin_ps": per_code[chosen]["lock_margin_ps"],
        "lock_slope": per_code[chosen]["lock_slope"],
        "c_ps": per_code[chosen]["c_ps"],
    }
    if len(per_code) >= 2:
        law = fit_width_law([f["width_ps"] * 1e-12 for f in per_code.values()],
                            [f["alpha"] for f in per_code.values()], period)
        result["law"] = {
            "tau_ps": law["exponential"]["tau"] * 1e12,
            "rms": law["exponential"]["rms"],
            "offset_tau_ps": law["offset"]["tau"] * 1e12,
            "offset_width_ps": law["offset"]["offset"] * 1e12,
            "offset_rms": law["offset"]["rms"],
            "amplitude": law["amplitude"]["amplitude"],
            "amplitude_tau_ps": law["amplitude"]["tau"] * 1e12,
            "amplitude_rms": law["amplitude"]["rms"],
            "window_amplitude": law["window"]["amplitude"],
            "window_rms": law["window"]["rms"],
            "best": law["best"],
        }
    result["cpu_s"] = cpu_seconds()
    (workdir / "transfer.json").write_text(json.dumps(result, indent=1, default=str))
    return result


def figures(result):
    """Flat name and value pairs of a phase_transfer result, as the benches print them."""
    flat = {
        "lock_margin_ps": result["lock_margin_ps"],
        "lock_slope": result["lock_slope"],
        "track_code": result["track_code"],
        "track_c_ps": result["c_ps"],
    }
    for code, f in result["codes"].items():
        for name in ("width_ps", "c_ps", "r_max_ps", "lock_margin_ps", "lock_slope", "alpha",
                     "fit_rms_ps", "points", "ring_ma"):
            flat[f"{name}_pw{code}"] = f[name]
    for code in result.get("missed", {}):
        flat[f"missed_pw{code}"] = 1
    for name, value in result.get("law", {}).items():
        if name != "best":
            flat[f"law_{name}"] = value
    if "law" in result:
        flat["law_best"] = LAWS.index(result["law"]["best"])
    return flat


# PLOT

def plot(result, target):
    """Net step against phase error, the points of each code joined and its Fourier fit dashed."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.4, 3.6), dpi=100)
    for code, f in sorted(result["codes"].items(), key=lambda item: int(item[0])):
        fit = f["fit"]
        grid = np.linspace(-fit["period"] / 4, fit["period"] / 4, 400)
        step, _ = transfer_curve(fit, grid)
        order = np.argsort(f["errors_ps"])
        line, = axis.plot(np.array(f["errors_ps"])[order], np.array(f["advances_ps"])[order], ".-",
                          linewidth=0.8, markersize=5, label=f"pw {code}, {f['width_ps']:.0f} ps")
        axis.plot(grid * 1e12, step * 1e12, "--", color=line.get_color(), linewidth=0.6)
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.set_xlabel("phase error before the injection (ps, ring late positive)")
    axis.set_ylabel("net step (ps, advance positive)")
    source = "pulse generator" if result.get("driver", "pulsegen") == "pulsegen" else "rail-to-rail gate"
    axis.set_title(f"Phase transfer, schematic, {result['corner']}, band {result['band']}, {source}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--processes", type=int, default=2)
    parser.add_argument("--codes", default=None, help="comma-separated width codes")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vtune", type=float, default=None)
    parser.add_argument("--driver", choices=sorted(DECKS), default="pulsegen")
    parser.add_argument("--plot", default=None, help="draw the plot to this file")
    parser.add_argument("--result", default=None, help="plot this transfer.json instead of running")
    args = parser.parse_args(argv)
    if args.result:
        if not args.plot:
            parser.error("--result needs --plot")
        plot(json.loads(Path(args.result).read_text()), args.plot)
        return 0
    corner = args.corner or spice.corner_name()
    workdir = Path(args.workdir or spice.ROOT / "build" / "injection" / f"transfer_{corner}")
    codes = None if args.codes is None else [int(code) for code in args.codes.split(",")]
    null = None
    if args.band is not None and args.vtune is not None:
        null = {"band": args.band, "vtune": args.vtune}
    try:
        result = phase_transfer(corner, workdir, args.processes, codes, null, args.driver)
    except (spice.SpiceError, ValueError) as error:
        print(f"phase transfer failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.5g}", flush=True)
    print(f"cpu_s = {result['cpu_s']:.1f}")
    if args.plot:
        plot(result, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
