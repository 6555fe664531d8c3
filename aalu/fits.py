"""Ring frequency table, band overlap and tuning null from the ring sweep bench."""

import argparse
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aalu import spice

SWEEP_DECK = spice.ROOT / "benches" / "ring_sweep.sp"
LANE_LOAD = spice.ROOT / "benches" / "lane_load.spice"
PRESET_DECK = spice.ROOT / "benches" / "loop_preset.sp"
BIAS_OUTPUTS = ("ring", "buf", "pg")

VTUNE_LOW = 1.0
VTUNE_HIGH = 2.0
DAC_LSB = 1.0 / 63

# rough period at typical, band 0 and band 63, used only to size the sweep segments
PERIOD_BAND0 = 1 / 1.70e9
PERIOD_BAND63 = 1 / 3.70e9
CORNER_SLOWDOWN = {"tt": 1.0, "ss": 1.35, "ff": 0.85}

STARTUP = 0.9e-9      # from the initial imbalance
SETTLE = 0.6e-9       # after each vtune step
MEASURED_PERIODS = 2
EDGE = 50e-12
STEPS_PER_PERIOD = 50


def period_estimate(band, corner):
    slowdown = CORNER_SLOWDOWN.get(corner, 1.4)
    return slowdown * (PERIOD_BAND0 + (PERIOD_BAND63 - PERIOD_BAND0) * band / 63)


def _staircase(times_levels):
    """PWL text through (time, level) steps, each step with an EDGE-long ramp."""
    points = []
    for index, (start, level) in enumerate(times_levels):
        if index == 0:
            points.append((0.0, level))
        else:
            previous = times_levels[index - 1][1]
            points.append((start, previous))
            points.append((start + EDGE, level))
    return " ".join(f"{t:.4e} {v}" for t, v in points)


def sweep_files(bands, vtunes, corner):
    """measure.spice: for each band a reset, a transient through the vtune steps and one measure a step."""
    lines = []
    segments = []
    for band in bands:
        period = period_estimate(band, corner)
        length = SETTLE + 1.1 * (MEASURED_PERIODS + 1.5) * period
        first = STARTUP + length - SETTLE
        starts = [0.0] + [first + i * length for i in range(len(vtunes) - 1)]
        stop = first + (len(vtunes) - 1) * length
        tmax = period / STEPS_PER_PERIOD
        lines.append(f"alterparam band = {band}")
        lines.append("reset")
        lines.append(f"alter @vtune[pwl] = [ {_staircase(list(zip(starts, vtunes)))} ]")
        lines.append(f"tran {tmax:.4e} {stop:.4e} 0 {tmax:.4e}")
        lines.append("let dring = v(s0p)-v(s0n)")
        for index, (start, vtune) in enumerate(zip(starts, vtunes)):
            td = start + (STARTUP if index == 0 else SETTLE)
            end = (starts[index + 1] if index + 1 < len(starts) else stop)
            name = f"b{band}v{index}"
            lines.append(
                f"meas tran tp{name} trig dring val=0 rise=1 td={td:.4e} "
                f"targ dring val=0 rise={MEASURED_PERIODS + 1} td={td:.4e}")
            lines.append(f"meas tran te{name} when dring=0 rise={MEASURED_PERIODS + 1} td={td:.4e}")
            lines.append(f'echo "period_{name} = $&tp{name}"')
            lines.append(f'echo "end_{name} = $&te{name}"')
            segments.append((band, vtune, name, td, end))
        lines.append("destroy all")
    return "\n".join(lines) + "\n", segments


def _run_chunk(workdir, bands, vtunes, corner, dvdd, currents=None):
    measure, segments = sweep_files(bands, vtunes, corner)
    extra = {"measure.spice": measure, "lane_load.spice": LANE_LOAD.read_text()}
    params = dict(bias_params(currents), dvdd=dvdd, band=bands[0], vtune=vtunes[0])
    target = spice.prepare(workdir, SWEEP_DECK, params=params, corner=corner, extra=extra)

    # spice.run takes a failed measure's error line as fatal, but here one failed point must only read as None.
    env = dict(os.environ, PDK_ROOT=str(spice.KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", target.name], cwd=target.parent, env=env, timeout=3600,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (target.parent / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise spice.SpiceError(f"{target.parent}: ngspice exited {done.returncode}; see ngspice.log")
    figures = spice.parse_figures(done.stdout)

    # A failed measure prints nothing or an old value, so each period is checked against its own segment.
    result = {}
    for band, vtune, name, td, end in segments:
        period = figures.get(f"period_{name}")
        finish = figures.get(f"end_{name}")
        if period is None or finish is None or period <= 0 or not (td < finish <= end):
            result[(band, vtune)] = None
        else:
            result[(band, vtune)] = MEASURED_PERIODS / period
    return result


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bias_params(currents):
    """Deck parameters for the tail references: 100 uA each, or the bias block's own outputs."""
    params = {}
    for name, value in (currents or {}).items():
        if name not in ("ring", "buf", "pg"):
            raise ValueError(f"no bias output {name}")
        if not 50e-6 <= value <= 200e-6:
            raise ValueError(f"bias output {name} of {value * 1e6:.1f} uA is outside 50 to 200 uA")
        params[f"i{name}"] = f"{value:.4e}"
    return params


def preset_point(folder, corner, code):
    """Operating point of the bias block and the DAC at one code: DAC output, mirror gate and bias outputs."""
    figures = spice.run(folder, PRESET_DECK, params={"code": code}, corner=corner)
    names = ["dac_out", "dac_gate"] + [f"bias_{name}" for name in BIAS_OUTPUTS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SpiceError(f"{folder}: the preset deck printed no {', '.join(missing)}")
    return figures


def block_bias(corner, workdir):
    """The bias block's outputs for the ring, the buffers and the pulse generator, and the DAC's two end points.

    Both operating points have the bias block and the DAC in place, so the tail
    references follow the sheet resistance of the corner (about 90 uA at ss and
    110 uA at ff) as they do in the closed loop.
    """
    low, high = (preset_point(Path(workdir) / f"dac{code}", corner, code) for code in (0, 63))
    return {"currents": {name: low[f"bias_{name}"] for name in BIAS_OUTPUTS},
            "dac_low": low["dac_out"], "dac_high": high["dac_out"], "low": low, "high": high}


def sweep(corner, workdir, bands, vtunes, processes=4, dvdd=0.0, currents=None):
    """Free-running frequency {(band, vtune): Hz}, the bands dealt out over processes.

    currents gives the ring's and the buffers' tail references in A, where they come
    from the bias block rather than 100 uA sources.
    """
    workdir = Path(workdir)
    bands = list(bands)
    count = max(1, min(processes, len(bands)))
    chunks = [bands[i::count] for i in range(count)]
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = [pool.submit(_run_chunk, workdir / f"part{i}", chunk, tuple(vtunes), corner, dvdd, currents)
                for i, chunk in enumerate(chunks)]
        results = [job.result() for job in jobs]
    merged = {}
    for part in results:
        merged.update(part)
    return merged


def ring_table(corner, workdir, bands=range(64), vtunes=(1.0, 1.5, 2.0), processes=4, currents=None):
    """Frequency table {band: {vtune: Hz}} at a corner. A point whose measure failed is None."""
    measured = sweep(corner, workdir, bands, vtunes, processes, currents=currents)
    table = {}
    for (band, vtune), frequency in measured.items():
        table.setdefault(band, {})[vtune] = frequency
    return table


def _valid(row):
    return {v: f for v, f in row.items() if f is not None}


def fine_range(table):
    """Fine range of each band as a fraction of its mid frequency, positive when vtune raises f."""
    ranges = {}
    for band, row in sorted(table.items()):
        row = _valid(row)
        if len(row) < 2:
            continue
        low, high = min(row), max(row)
        middle = sorted(row)[len(row) // 2]
        ranges[band] = (row[high] - row[low]) / row[middle]
    return ranges


def band_steps(table):
    """Step between adjacent bands at the middle vtune, as a fraction of the lower band's frequency."""
    steps = {}
    bands = sorted(table)
    for lower, upper in zip(bands, bands[1:]):
        a, b = _valid(table[lower]), _valid(table[upper])
        common = sorted(set(a) & set(b))
        if not common:
            continue
        middle = common[len(common) // 2]
        steps[lower] = (b[middle] - a[middle]) / a[middle]
    return steps


def band_reversals(table):
    """Adjacent band pairs whose step at the middle vtune does not raise the frequency."""
    return {band: step for band, step in sorted(band_steps(table).items()) if not step > 0}


def band_overlap(table):
    """Least overlap of adjacent bands' fine ranges, as a fraction of the local band step."""
    least = None
    bands = sorted(table)
    for lower, upper in zip(bands, bands[1:]):
        if upper != lower + 1:
            continue
        a, b = _valid(table[lower]), _valid(table[upper])
        common = sorted(set(a) & set(b))
        if len(a) < 2 or len(b) < 2 or not common:
            return None
        middle = common[len(common) // 2]
        step = b[middle] - a[middle]
        if step <= 0:
            return -1.0
        overlap = (max(a.values()) - min(b.values())) / step
        least = overlap if least is None else min(least, overlap)
    return least


def fnat_low(table):
    return min(f for row in table.values() for f in row.values() if f is not None)


def fnat_high(table):
    return max(f for row in table.values() for f in row.values() if f is not None)


def _vtune_for(row, f_target):
    """vtune at which a band's piecewise-linear curve reaches f_target, or None outside its range."""
    row = _valid(row)
    vtunes = sorted(row)
    for left, right in zip(vtunes, vtunes[1:]):
        fl, fr = row[left], row[right]
        if min(fl, fr) <= f_target <= max(fl, fr) and fr != fl:
            return left + (f_target - fl) * (right - left) / (fr - fl)
    return None


def _slope_at(row, vtune):
    row = _valid(row)
    vtunes = sorted(row)
    for left, right in zip(vtunes, vtunes[1:]):
        if left <= vtune <= right:
            return (row[right] - row[left]) / (right - left)
    return None


def null_from_table(table, f_target=2.5e9):
    """Band and vtune that reach f_target with vtune nearest the middle of its range."""
    middle = 0.5 * (VTUNE_LOW + VTUNE_HIGH)
    best = None
    for band, row in table.items():
        vtune = _vtune_for(row, f_target)
        if vtune is None:
            continue
        if best is None or abs(vtune - middle) < abs(best[1] - middle):
            best = (band, vtune)
    if best is None:
        return None
    band, vtune = best
    code = round((vtune - VTUNE_LOW) / DAC_LSB)
    return {"band": band, "vtune": vtune, "code": code, "kvco": _slope_at(table[band], vtune)}


def ring_null(corner, workdir, f_target=2.5e9, processes=4, currents=None):
    """Null for f_target: a binary band search at mid vtune, then a fine sweep of the bands around it."""
    workdir = Path(workdir)
    low, high = 0, 63
    step = 0
    while high - low > 1:
        band = (low + high) // 2
        frequency = sweep(corner, workdir / f"search{step}", [band], [1.5], processes=1,
                          currents=currents)[(band, 1.5)]
        if frequency is None:
            raise spice.SpiceError(f"{workdir}: band {band} did not oscillate")
        if frequency < f_target:
            low = band
        else:
            high = band
        step += 1
    bands = range(max(0, low - 1), min(63, high + 1) + 1)
    table = ring_table(corner, workdir / "fine", bands, vtunes=(1.0, 1.25, 1.5, 1.75, 2.0),
                       processes=processes, currents=currents)
    null = null_from_table(table, f_target)
    if null is None:
        raise spice.SpiceError(f"{workdir}: no band reaches {f_target:.4g} Hz")
    return null


def supply_pushing(corner, workdir, band=32, vtune=1.5, delta=0.05):
    """Relative frequency change per volt of vdda at one band, from two runs at vdd -/+ delta."""
    workdir = Path(workdir)
    low = sweep(corner, workdir / "low", [band], [vtune], processes=1, dvdd=-delta)[(band, vtune)]
    high = sweep(corner, workdir / "high", [band], [vtune], processes=1, dvdd=delta)[(band, vtune)]
    return (high - low) / (0.5 * (high + low)) / (2 * delta)


def ring_free(corner, workdir, **params):
    """One free-running point of benches/ring_free.sp (band, vtune, dvdd, tstop, tmeas) as its figures."""
    deck = spice.ROOT / "benches" / "ring_free.sp"
    return spice.run(workdir, deck, params=params, corner=corner,
                     extra={"lane_load.spice": LANE_LOAD.read_text()})


def write_table(table, path):
    """The frequency table as CSV, one row a band and one column a vtune."""
    vtunes = sorted({v for row in table.values() for v in row})
    lines = ["band," + ",".join(f"f_{v:g}" for v in vtunes)]
    for band, row in sorted(table.items()):
        cells = ["" if row.get(v) is None else f"{row[v]:.6e}" for v in vtunes]
        lines.append(f"{band}," + ",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "ring"))
    parser.add_argument("--processes", type=int, default=4)
    parser.add_argument("--target", type=float, default=2.5e9)
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero when a band step does not raise the frequency")
    args = parser.parse_args()

    workdir = Path(args.workdir) / args.corner
    wall = time.time()
    table = ring_table(args.corner, workdir / "table", processes=args.processes)
    cpu = _children_cpu()
    write_table(table, workdir / "ring_table.csv")
    missing = sum(1 for row in table.values() for f in row.values() if f is None)
    ranges = fine_range(table)
    steps = band_steps(table)
    print(f"fnat_low_ghz = {fnat_low(table) / 1e9:.4f}")
    print(f"fnat_high_ghz = {fnat_high(table) / 1e9:.4f}")
    overlap = band_overlap(table)
    if overlap is not None:
        print(f"band_overlap = {overlap:.4f}")
    print(f"fine_range_min = {min(ranges.values()):.5f}")
    print(f"fine_range_max = {max(ranges.values()):.5f}")
    print(f"band_step_max = {max(steps.values()):.5f}")
    reversals = band_reversals(table)
    print(f"band_reversals = {len(reversals)}")
    for band, step in reversals.items():
        print(f"band code not monotonic: band {band} to {band + 1} steps {100 * step:+.3f} %")
    print(f"missing_points = {missing}")
    print(f"sweep_cpu_s = {cpu:.1f}")
    print(f"sweep_wall_s = {time.time() - wall:.1f}")
    null = null_from_table(table, args.target)
    if null is not None:
        print(f"null_band = {null['band']}")
        print(f"null_vtune = {null['vtune']:.4f}")
        print(f"null_code = {null['code']}")
        print(f"kvco_hz_per_v = {null['kvco']:.4e}")
    if args.strict and (reversals or missing):
        sys.exit(1)


if __name__ == "__main__":
    main()
