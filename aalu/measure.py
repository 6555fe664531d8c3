import numpy as np


def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples and value {v.size}")
    if t.size < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("samples hold NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, v


def crossings(t, v, level, rising=True):
    """Linearly interpolated times where v crosses level in the given sense."""
    t, v = _samples(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def _edges(edges, name, minimum=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if edges.size < minimum:
        raise ValueError(f"{name} holds {edges.size} edges, fewer than {minimum}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return edges


# LOOP DELAYS

def ref_to_ring_delays(ref_edges, ring_edges, ratio=16):
    """Delay from each reference edge to its ring edge, counting `ratio` ring edges a cycle.

    The first reference edge pairs with the first ring edge after it, and every later one
    with the ring edge `ratio` edges on. The count is never re-aligned, so a cycle slip
    shows as a step of one ring period in the delays.
    """
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, not {ratio}")
    ref = _edges(ref_edges, "ref_edges")
    ring = _edges(ring_edges, "ring_edges")
    start = int(np.searchsorted(ring, ref[0], side="right"))
    if start >= ring.size:
        raise ValueError("no ring edge follows the first reference edge")
    index = start + int(ratio) * np.arange(ref.size)
    usable = index < ring.size
    return ring[index[usable]] - ref[usable]


def lock_drift(delays, last=8):
    """Largest cycle-to-cycle change of the delay over the last `last` reference cycles."""
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive integer, not {last}")
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < last + 1:
        raise ValueError(f"need {last + 1} delays, got {delays.size}")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold NaN or infinity")
    return float(np.max(np.abs(np.diff(delays[-(last + 1):]))))


# PERIOD DIFFERENCE

def period_difference(ring_edges, injection_times, periods=2, offset=8):
    """Window A minus window B for each injection, in seconds.

    Window A starts on the last ring edge at or before the injection (edge a) and ends
    `periods` edges later, so the injection falls in its first period. Window B runs from
    edge a + offset to edge a + offset + periods. A positive result means the injection
    lengthened the ring periods around it.
    """
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive integer, not {periods}")
    if int(offset) != offset or offset < periods:
        raise ValueError(f"offset must be an integer of at least periods, not {offset}")
    ring = _edges(ring_edges, "ring_edges", minimum=offset + periods + 1)
    injections = _edges(injection_times, "injection_times")
    first = np.searchsorted(ring, injections, side="right") - 1
    if np.any(first < 0):
        raise ValueError("an injection comes before the first ring edge")
    if np.any(first + offset + periods >= ring.size):
        raise ValueError("too few ring edges after the last injection for window B")
    window_a = ring[first + periods] - ring[first]
    window_b = ring[first + offset + periods] - ring[first + offset]
    return window_a - window_b


# SPURS

SAMPLES_PER_CARRIER = 16


def spur_levels(t, v, fref=156.25e6, f0=2.5e9, cycles=None):
    """Level of every spur at f0 + k fref (k nonzero, 0 < f < 2 f0) in dBc, keyed by k.

    The last `cycles` whole reference cycles (all of them by default) are resampled
    uniformly and transformed with no window. The carrier must sit on the reference grid,
    so a ring that is not locked gives leakage, not spurs.
    """
    t, v = _samples(t, v)
    ratio = f0 / fref
    harmonic = int(round(ratio))
    if harmonic < 2 or abs(ratio - harmonic) > 1e-9 * ratio:
        raise ValueError(f"f0 / fref = {ratio:g} is not an integer of at least 2")
    available = int(np.floor((t[-1] - t[0]) * fref * (1 + 1e-9)))
    if cycles is None:
        cycles = available
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles}")
    if cycles > available:
        raise ValueError(f"the waveform holds {available} reference cycles, fewer than {cycles}")
    if np.median(np.diff(t)) > 1 / (4 * f0):
        raise ValueError("the waveform is sampled too coarsely for the carrier")

    # uniform grid over the last whole cycles
    per_cycle = harmonic * SAMPLES_PER_CARRIER
    count = int(cycles) * per_cycle
    start = t[-1] - cycles / fref
    grid = start + np.arange(count) / (per_cycle * fref)
    uniform = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean()))

    carrier_bin = harmonic * int(cycles)
    carrier = spectrum[carrier_bin]
    if carrier == 0:
        raise ValueError("no carrier at f0")
    levels = {}
    for k in range(-harmonic + 1, harmonic):
        if k == 0:
            continue
        amplitude = spectrum[carrier_bin + k * int(cycles)]
        levels[k] = 20 * np.log10(max(amplitude, 1e-300) / carrier)
    return levels


def spur_dbc(t, v, fref=156.25e6, f0=2.5e9, cycles=None):
    """Largest spur at f0 plus or minus a multiple of fref, in dBc."""
    return float(max(spur_levels(t, v, fref, f0, cycles).values()))


# JITTER

def dj_pp(ring_edges, period=None):
    """Peak-to-peak deviation of the edges from the best-fit uniform grid, in seconds.

    With a period given only the grid's offset is free, so a frequency error adds a ramp.
    Without one the period is fitted too. Consecutive edges must lie 0.5 to 1.5 periods apart.
    """
    edges = _edges(ring_edges, "ring_edges", minimum=3)
    index = np.arange(edges.size)
    if period is None:
        slope, intercept = np.polyfit(index, edges, 1)
        residual = edges - (slope * index + intercept)
        period = slope
    else:
        if not np.isfinite(period) or period <= 0:
            raise ValueError(f"period must be positive, not {period}")
        residual = edges - period * index
    steps = np.diff(edges) / period
    if np.any((steps < 0.5) | (steps > 1.5)):
        raise ValueError("an edge is missing or doubled")
    return float(residual.max() - residual.min())
