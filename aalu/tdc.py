STAGES = 7
STEPS = 2 * STAGES
MODULUS = 8 * STEPS
WIDTH = 10
INVALID = 127  # rtl/tdc_decode.sv gives this for a stage pattern no ring state has


def _ring_states():
    """Stage patterns in ring order, index 0 right after stage 0 rises.

    Stage k is driven by stage k-1 and stage 0 by stage 6. In a held state
    exactly one stage still equals its input, and that stage switches next.
    """
    levels = [1, 1, 0, 1, 0, 1, 0]
    states = []
    for _ in range(STEPS):
        states.append(sum(level << stage for stage, level in enumerate(levels)))
        pending = next(stage for stage in range(STAGES) if levels[stage] == levels[stage - 1])
        levels[pending] ^= 1
    return states


PATTERNS = _ring_states()
INDEX = {pattern: index for index, pattern in enumerate(PATTERNS)}


class CaptureError(ValueError):
    pass


def raw_value(capture):
    """A capture as a 10-bit integer, from an int or from ten bits listed bit 0 first."""
    if capture is None:
        raise CaptureError("missing capture")
    if isinstance(capture, bool):
        raise CaptureError("a capture is not a truth value")
    if isinstance(capture, int):
        if not 0 <= capture < 1 << WIDTH:
            raise CaptureError(f"capture {capture} is not {WIDTH} bits wide")
        return capture
    bits = list(capture)
    if len(bits) != WIDTH:
        raise CaptureError(f"capture has {len(bits)} bits, not {WIDTH}")
    value = 0
    for position, bit in enumerate(bits):
        if bit is None or bit not in (0, 1):
            raise CaptureError(f"bit {position} is {bit!r}, not 0 or 1")
        value |= int(bit) << position
    return value


def phase_index(capture):
    """Phase index 0 to 13 from the seven held stage levels."""
    pattern = raw_value(capture) & ((1 << STAGES) - 1)
    if pattern not in INDEX:
        raise CaptureError(f"stage pattern {pattern:07b} (stage 6 first) is no ring state")
    return INDEX[pattern]


def decode(capture):
    """Count 0 to 111: 14 times the counter plus the phase index."""
    raw = raw_value(capture)
    counter = raw >> STAGES
    return (STEPS * counter + phase_index(raw)) % MODULUS


def encode(count):
    """The capture that decodes to count (for benches and tests)."""
    if not 0 <= count < MODULUS:
        raise CaptureError(f"count {count} is outside 0 to {MODULUS - 1}")
    counter, index = divmod(count, STEPS)
    return counter << STAGES | PATTERNS[index]


def wrap(value):
    """A difference modulo 112 as a signed value from -56 to 55."""
    return (value + MODULUS // 2) % MODULUS - MODULUS // 2


def _decoded(captures, name):
    if captures is None:
        raise CaptureError(f"missing {name}")
    return [decode(capture) for capture in captures]


def _paired(capa, capb):
    counts_a = _decoded(capa, "capa")
    counts_b = _decoded(capb, "capb")
    if len(counts_a) != len(counts_b):
        raise CaptureError(f"{len(counts_a)} A captures against {len(counts_b)} B captures")
    if len(counts_a) < 2:
        raise CaptureError("at least two frames are needed")
    return counts_a, counts_b


def window_counts(capa, capb):
    """Window A and B lengths in stage delays, for frames 1 onwards.

    Window A of frame k runs from the state held at the end of B of frame
    k-1, and window B from the state held at the end of A of frame k.
    """
    counts_a, counts_b = _paired(capa, capb)
    lengths_a = []
    lengths_b = []
    for frame in range(1, len(counts_a)):
        lengths_a.append((counts_a[frame] - counts_b[frame - 1]) % MODULUS)
        lengths_b.append((counts_b[frame] - counts_a[frame]) % MODULUS)
    return lengths_a, lengths_b


def correlate(capa, capb):
    """D(k) = 2 capA(k) - capB(k-1) - capB(k), wrapped, for frames 1 onwards."""
    counts_a, counts_b = _paired(capa, capb)
    return [wrap(2 * counts_a[frame] - counts_b[frame - 1] - counts_b[frame])
            for frame in range(1, len(counts_a))]


# BENCH

BENCH_WINDOWS = {
    "wa0": 800, "wb0": 800,
    "wa1": 800, "wb1": 800,
    "wa2": 820, "wb2": 850,
    "wa3": 900, "wb3": 800,
}
BENCH_FRAMES = 4


def bench(corner=None, workdir=None):
    """Run the TDC testbench and turn its captures into gain, offset and timing figures."""
    import numpy as np

    from aalu import spice

    workdir = workdir or spice.ROOT / "build" / "tdc" / (corner or spice.corner_name())
    params = {name: f"{length}p" for name, length in BENCH_WINDOWS.items()}
    figures = spice.run(workdir, "benches/tdc.sp", params=params, corner=corner)

    capa = [int(round(figures[f"rawa_{frame}"])) for frame in range(BENCH_FRAMES)]
    capb = [int(round(figures[f"rawb_{frame}"])) for frame in range(BENCH_FRAMES)]
    lengths_a, lengths_b = window_counts(capa, capb)
    widths = [BENCH_WINDOWS[f"wa{frame}"] for frame in range(1, BENCH_FRAMES)]
    widths += [BENCH_WINDOWS[f"wb{frame}"] for frame in range(1, BENCH_FRAMES)]
    counts = lengths_a + lengths_b
    is_b = [0] * len(lengths_a) + [1] * len(lengths_b)

    # counts = gain * width + offset + step * is_b
    design = np.column_stack([widths, np.ones(len(widths)), is_b])
    gain, intercept, b_step = np.linalg.lstsq(design, np.array(counts, float), rcond=None)[0]

    supply = spice.corners()[corner or spice.corner_name()].get("params", {}).get("vddd", 1.2)
    time, columns = spice.read_wrdata(workdir / "tdc_wave.txt")
    en_a, en_b, clock_a, clock_b = columns[:, 0], columns[:, 1], columns[:, 3], columns[:, 4]
    word_a, word_b = columns[:, 5], columns[:, 6]
    level = supply / 2

    def crossings(wave, rising):
        above = wave > level
        edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
        return time[edges + 1]

    def settle(word, after, before):
        window = (time > after) & (time < before)
        changes = np.flatnonzero(np.diff(word[window]) != 0)
        return time[window][changes[-1] + 1] - after if len(changes) else float("nan")

    stages = [columns[:, 2]] + [columns[:, column] for column in range(11, 17)]
    run = columns[:, 7]
    steps = []
    for start, stop in zip(crossings(run, True), crossings(run, False)):
        edges = np.sort(np.concatenate([crossings(stage, rising) for stage in stages for rising in (True, False)]))
        edges = edges[(edges > start + 100e-12) & (edges < stop)]
        steps.extend(np.diff(edges))

    close_a = crossings(en_a, False)
    close_b = crossings(en_b, False)
    clock_a_edges = crossings(clock_a, True)
    clock_b_edges = crossings(clock_b, True)
    frame = 1
    result = {
        "stage_delay_ps": np.mean(steps) * 1e12 if steps else float("nan"),
        "fitted_gain_counts_per_ps": gain,
        "fitted_offset_b_minus_a_counts": b_step,
        "intercept_counts": intercept,
        "lengths_a": lengths_a,
        "lengths_b": lengths_b,
        "capa": capa,
        "capb": capb,
        "clock_after_close_a_ps": (clock_a_edges[clock_a_edges > close_a[frame]][0] - close_a[frame]) * 1e12,
        "clock_after_close_b_ps": (clock_b_edges[clock_b_edges > close_b[frame]][0] - close_b[frame]) * 1e12,
        "capture_after_close_a_ps": settle(word_a, close_a[frame], close_a[frame] + 3e-9) * 1e12,
        "capture_after_close_b_ps": settle(word_b, close_b[frame], close_b[frame] + 3e-9) * 1e12,
        "enable_a_cap_ff": abs(figures["enable_charge_a"]) / supply * 1e15,
        "enable_b_cap_ff": abs(figures["enable_charge_b"]) / supply * 1e15,
        "power_mw": figures["supply_current"] * supply * 1e3,
    }
    return result


if __name__ == "__main__":
    import sys

    for name, value in bench(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{name} = {value}" if not isinstance(value, list) else f"{name}: {value}")
