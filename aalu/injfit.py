"""Phase correction per injection against the phase error before it, and its fit to the pulse width."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from aalu import measure, spice

DECK = spice.ROOT / "benches" / "injection_step.sp"
LANE_LOAD = spice.ROOT / "benches" / "lane_load.spice"
CODES = (0, 1, 2, 3)
LAWS = ("exponential", "offset", "amplitude", "window")

TSTOP = 28e-9
FIRST_EDGE = 2.2e-9
FIRST_EDGE_STEP = 0.1e-9     # later codes meet a different first error

START = 0.9e-9               # ring start-up after the kick
GUARD = 0.05e-9
SETTLE = 0.8e-9              # after the switch opens
MIN_CROSSINGS = 3


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


# SIMULATION

def simulate(workdir, code, corner=None, overrides=None):
    """Run the injection deck for one width code; return time, ring differential, inj_b and vdda.

    overrides sets deck parameters such as band, vtune and tref, which default to the tt null.
    """
    params = {
        "pw0": code & 1,
        "pw1": (code >> 1) & 1,
        "tstop": f"{TSTOP * 1e9:.3f}n",
        "tfirst": f"{(FIRST_EDGE + code * FIRST_EDGE_STEP) * 1e9:.3f}n",
    }
    params.update(overrides or {})
    folder = Path(workdir) / f"pw{code}"
    spice.run(folder, DECK, params=params, corner=corner,
              extra={"lane_load.spice": LANE_LOAD.read_text()})
    data = np.loadtxt(folder / "injection.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise ValueError(f"{folder}: injection.txt holds no waveform")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


# PHASE STEPS

def injection_points(t, ring, gate, supply):
    """Phase error before and phase step after each injection, with the switch gate's width.

    The error is the time from the switch release to the nearest rising crossing that the
    free-running ring would have made. The step is the shift of the crossings after the
    pulse against that free-running line. Both are folded into one ring period. The
    crossings between two injections serve as the line after the first and before the second.
    """
    crossings = measure.crossings(t, ring, 0.0, rising=True)
    half = float(np.median(supply)) / 2
    falls = measure.crossings(t, gate, half, rising=False)
    rises = measure.crossings(t, gate, half, rising=True)
    if falls.size == 0:
        raise ValueError("the switch gate never fell: no injection in the run")

    errors, steps, widths, periods = [], [], [], []
    for index, fall in enumerate(falls):
        later = rises[rises > fall]
        if later.size == 0:
            break
        release = later[0]
        following = falls[index + 1] if index + 1 < falls.size else t[-1] + GUARD
        previous = rises[rises < fall]
        settled = previous[-1] + SETTLE if previous.size else START

        before = crossings[(crossings > settled) & (crossings < fall - GUARD)]
        after = crossings[(crossings > release + SETTLE) & (crossings < following - GUARD)]
        if before.size < MIN_CROSSINGS or after.size < MIN_CROSSINGS:
            continue

        count = np.arange(before.size)
        period, start = np.polyfit(count, before, 1)
        predicted = start + period * np.round((after - start) / period)
        step = float(np.mean(wrap(after - predicted, period)))
        nearest = start + period * np.round((release - start) / period)

        errors.append(float(wrap(nearest - release, period)))
        steps.append(step)
        widths.append(release - fall)
        periods.append(period)
    return np.array(errors), np.array(steps), np.array(widths), np.array(periods)


# CORRECTION FRACTION

def fit_fraction(errors, steps, period, form="linear", grid=720):
    """Correction fraction alpha, lock phase phi0 and pause c of step = c - alpha * g(error - phi0).

    The switch shorts a differential pair, so it acts alike on both polarities and the
    correction repeats every half ring period: pass period / 2 as period. g is the error
    folded into that period (form "linear") or period / (2 pi) * sin(2 pi x / period)
    (form "sine"). c is the delay that every injection adds whatever the error, which the
    tracking loop takes as a longer period. phi0 is searched on a grid, c and alpha follow
    by least squares. Returns alpha, phi0, c and the rms residual.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.size < 3 or errors.size != steps.size:
        raise ValueError("need at least three error and step pairs of equal count")
    best = None
    for phi0 in np.linspace(-period / 2, period / 2, grid, endpoint=False):
        shifted = wrap(errors - phi0, period)
        if form == "sine":
            shifted = period / (2 * np.pi) * np.sin(2 * np.pi * shifted / period)
        elif form != "linear":
            raise ValueError(f"unknown form {form}")
        design = np.column_stack([np.ones_like(shifted), -shifted])
        if np.linalg.matrix_rank(design) < 2:
            continue
        (pause, alpha), *_ = np.linalg.lstsq(design, steps, rcond=None)
        if alpha < 0:
            continue
        residual = float(np.sqrt(np.mean((steps - design @ (pause, alpha)) ** 2)))
        if best is None or residual < best[3]:
            best = (float(alpha), float(phi0), float(pause), residual)
    if best is None:
        raise ValueError("no restoring fit: every candidate lock phase gave a negative fraction")
    return best


# WIDTH LAW

def _scan_tau(widths, alphas, model):
    taus = np.geomspace(5e-12, 5e-9, 4000)
    residuals = [np.sqrt(np.mean((alphas - model(widths, tau)) ** 2)) for tau in taus]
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

    best = None
    for tau in np.geomspace(5e-12, 5e-9, 4000):
        shape = 1 - np.exp(-widths / tau)
        amplitude = float(np.dot(shape, alphas) / np.dot(shape, shape))
        residual = float(np.sqrt(np.mean((alphas - amplitude * shape) ** 2)))
        if best is None or residual < best["rms"]:
            best = {"tau": float(tau), "amplitude": amplitude, "rms": residual}
    result["amplitude"] = best

    shape = np.abs(np.sin(2 * np.pi * widths / period))
    amplitude = float(np.dot(shape, alphas) / np.dot(shape, shape))
    result["window"] = {"amplitude": amplitude,
                        "rms": float(np.sqrt(np.mean((alphas - amplitude * shape) ** 2)))}

    result["best"] = min(LAWS, key=lambda name: result[name]["rms"])
    return result


# BENCH

def emit(name, value):
    print(f"{name} = {value:.5g}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(workdir, corner=None, codes=CODES, overrides=None):
    """Simulate every width code, fit each, then fit the width law; print and return the figures."""
    figures = {}
    widths, alphas, ring_periods = [], [], []
    forms = {"linear": 0, "sine": 1}
    for code in codes:
        t, ring, gate, supply = simulate(workdir, code, corner, overrides)
        errors, steps, gate_widths, periods = injection_points(t, ring, gate, supply)
        if errors.size < 3:
            raise ValueError(f"pw{code}: {errors.size} usable injections, fewer than 3")
        period = float(np.median(periods))
        fits = {form: fit_fraction(errors, steps, period / 2, form) for form in forms}
        form = min(fits, key=lambda name: fits[name][3])
        alpha, phi0, pause, residual = fits[form]
        width = float(np.median(gate_widths))
        figures.update({
            f"points_pw{code}": errors.size,
            f"width_ps_pw{code}": width * 1e12,
            f"alpha_pw{code}": alpha,
            f"alpha_linear_pw{code}": fits["linear"][0],
            f"lock_phase_ps_pw{code}": phi0 * 1e12,
            f"pause_ps_pw{code}": pause * 1e12,
            f"fit_rms_ps_pw{code}": residual * 1e12,
            f"fraction_form_pw{code}": forms[form],
            f"period_ps_pw{code}": period * 1e12,
        })
        for number, (error, step) in enumerate(zip(errors, steps)):
            figures[f"error_ps_pw{code}_{number}"] = error * 1e12
            figures[f"step_ps_pw{code}_{number}"] = step * 1e12
        widths.append(width)
        alphas.append(alpha)
        ring_periods.append(period)

    law = fit_width_law(widths, alphas, float(np.median(ring_periods)))
    figures.update({
        "tau_ps": law["exponential"]["tau"] * 1e12,
        "law_rms": law["exponential"]["rms"],
        "offset_tau_ps": law["offset"]["tau"] * 1e12,
        "offset_width_ps": law["offset"]["offset"] * 1e12,
        "offset_rms": law["offset"]["rms"],
        "amplitude": law["amplitude"]["amplitude"],
        "amplitude_tau_ps": law["amplitude"]["tau"] * 1e12,
        "amplitude_rms": law["amplitude"]["rms"],
        "window_amplitude": law["window"]["amplitude"],
        "window_rms": law["window"]["rms"],
        "best_law": LAWS.index(law["best"]),
        "cpu_s": cpu_seconds(),
    })
    for name, value in figures.items():
        emit(name, value)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or spice.corner_name()
    workdir = Path(args.workdir or spice.ROOT / "build" / "pulsegen" / f"injection_{corner}")
    try:
        run(workdir, corner)
    except (spice.SpiceError, ValueError) as error:
        print(f"injection fit failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
