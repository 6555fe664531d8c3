import math
from pathlib import Path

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


def _reconciled():
    """Phase index and counter carry for every stage pattern the ring can leave.

    Bit 0 is the counter clock, which follows stage 0 with hysteresis, so it
    can still be low after stages 1 onwards show that stage 0 has risen, or
    still high after they show that it has fallen. Stages 1 to 6 fix the
    index except in the two pairs that differ in stage 0 alone (13 and 0,
    6 and 7), where the clock decides. A clock still low in a state where
    stage 0 is high means that the counter has not yet counted that rise.
    """
    table = {}
    for index, pattern in enumerate(PATTERNS):
        for clock in (0, 1):
            seen = (pattern & ~1) | clock
            if seen != pattern and seen in INDEX:
                continue
            table[seen] = (index, int(pattern & 1 and not clock))
    return table


RECONCILED = _reconciled()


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


def reconcile(capture):
    """Phase index 0 to 13 and the counter carry (0 or 1) of a capture."""
    pattern = raw_value(capture) & ((1 << STAGES) - 1)
    if pattern not in RECONCILED:
        raise CaptureError(f"stage pattern {pattern:07b} (stage 6 first) is no ring state")
    return RECONCILED[pattern]


def phase_index(capture):
    """Phase index 0 to 13 from the held stage levels and the counter clock."""
    return reconcile(capture)[0]


def decode(capture):
    """Count 0 to 111: 14 times the counter, carry included, plus the phase index."""
    raw = raw_value(capture)
    index, carry = reconcile(raw)
    return (STEPS * ((raw >> STAGES) + carry) + index) % MODULUS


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


# GATED RING

class GatedRing:
    """The gated ring as the model runs it: its phase, in counts, carries from one window to the next.

    A window adds its length plus offset_s, over the stage delay, to the
    phase, and the capture is the count the phase has reached.
    """

    def __init__(self, phase=0.0, offset_s=0.0):
        if phase is None or offset_s is None or phase != phase or offset_s != offset_s:
            raise CaptureError("the ring needs a phase and an offset")
        self.phase = float(phase) % MODULUS
        self.offset_s = float(offset_s)

    def window(self, opened, closed, stage_s):
        """Run the ring from opened to closed (s) and return the capture."""
        if not stage_s > 0 or not closed >= opened:
            raise CaptureError(f"no window from {opened!r} to {closed!r} at a stage of {stage_s!r}")
        self.phase = (self.phase + (closed - opened + self.offset_s) / stage_s) % MODULUS
        return encode(math.floor(self.phase) % MODULUS)


def _ring_misses(lengths, counts, first, stage_s, offset):
    """Start phase with which a ring of this offset reproduces most counts, and its misses."""
    import numpy as np

    advance = np.cumsum(lengths + offset) / stage_s
    reached = counts + MODULUS * np.round((first + advance - counts) / MODULUS)
    lower = reached - advance
    edges = np.concatenate([lower, lower + 1])
    steps = np.concatenate([np.ones_like(lower), -np.ones_like(lower)])
    order = np.lexsort((steps, edges))
    peak = int(np.argmax(np.cumsum(steps[order])))
    phase = (edges[order][peak] + edges[order][min(peak + 1, len(edges) - 1)]) / 2
    phase = min(max(phase, first), first + 1 - 1e-9)
    return phase, int(np.sum(np.floor(phase + advance) % MODULUS != counts))


def fit_ring(windows, captures, stage_s, start):
    """Window offset and start phase with which GatedRing reproduces most captures.

    windows holds (opened, closed) pairs in order, captures the capture after
    each, and start the capture held before the first. The offset is searched
    over one stage delay either way, then refined twice around the best.
    Returns the offset (s), the start phase (counts) and the captures missed.
    """
    import numpy as np

    if windows is None or captures is None or start is None:
        raise CaptureError("missing windows or captures")
    if len(windows) != len(captures) or len(windows) < 2:
        raise CaptureError(f"{len(windows)} windows against {len(captures)} captures")
    if not stage_s or not stage_s > 0:
        raise CaptureError(f"stage delay {stage_s!r}")
    lengths = np.array([closed - opened for opened, closed in windows], dtype=float)
    counts = np.array([decode(capture) for capture in captures], dtype=float)
    first = decode(start)
    centre, span = 0.0, stage_s
    for _ in range(3):
        trials = [(offset, *_ring_misses(lengths, counts, first, stage_s, offset))
                  for offset in np.linspace(centre - span, centre + span, 401)]
        fewest = min(missed for _, _, missed in trials)

        # the middle of the longest run of best offsets, so that rounding keeps the fit
        runs, run = [], []
        for trial in trials:
            if trial[2] == fewest:
                run.append(trial)
            elif run:
                runs.append(run)
                run = []
        runs.append(run)
        best = max(runs, key=len)
        centre, phase, _ = best[len(best) // 2]
        span /= 100
    ring = GatedRing(phase, centre)
    missed = sum(decode(ring.window(opened, closed, stage_s)) != count for (opened, closed), count in zip(windows, counts))
    return float(centre), float(phase), int(missed)


# RAW FILES

def read_raw(path):
    """Vectors of an ngspice binary raw file (real data), by lower-case name."""
    import numpy as np

    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise CaptureError(f"{path} is no binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    if "complex" in fields.get("flags", ""):
        raise CaptureError(f"{path} holds complex data")
    count = int(fields["no. variables"])
    points = int(fields["no. points"])
    if len(names) != count:
        raise CaptureError(f"{path} names {len(names)} of {count} vectors")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size < count * points:
        raise CaptureError(f"{path} is cut short")
    data = data[:count * points].reshape(points, count)
    return {name: data[:, column] for column, name in enumerate(names)}


# BENCH

FRAME = 12.8e-9                     # two reference cycles
WINDOW = 800e-12                    # two ring periods, B and A at the null
A_TO_B = 3.2e-9                     # B opens eight ring periods after A
B_TO_ODD_EDGE = 2.8e-9              # B closes 3.6 ns after the even edge, the logic samples at 6.4 ns
START = 0.5e-9
EDGE = 30e-12
NOMINAL_STAGE = {"tt": 66.0e-12, "ss": 92.6e-12, "ff": 48.8e-12}
FRAMES_PER_STEP = 64
OFFSETS = [(step - 8) / 8 for step in range(17)]      # A - B in counts
LEAD_FRAMES = 2
SETTLED = 0.5e-9                    # from a window closing until its stop has settled


def plan(processes, offsets=OFFSETS):
    """A - B offsets of each run, in order, each run from its own start."""
    runs = max(1, min(2, int(processes)))
    size = math.ceil(len(offsets) / runs)
    return [list(offsets[run * size:(run + 1) * size]) for run in range(runs)]


def run_lengths(offsets, stage):
    """A window lengths of one run: the lead-in frames, then 64 frames at each offset."""
    lengths = [WINDOW] * LEAD_FRAMES
    for offset in offsets:
        lengths += [WINDOW + offset * stage] * FRAMES_PER_STEP
    return lengths


def windows_text(lengths_a, frame=FRAME):
    """PWL sources srca and srcb: A of the given lengths, B of 800 ps eight ring periods after each A."""
    def pulse(name, node, opens):
        points = ["0 0"]
        for start, length in opens:
            points.append(f"{start:.6e} 0 {start + EDGE:.6e} {{vddd}} "
                          f"{start + length:.6e} {{vddd}} {start + length + EDGE:.6e} 0")
        return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")\n"

    starts = [START + index * frame for index in range(len(lengths_a))]
    text = pulse("vsrca", "srca", list(zip(starts, lengths_a)))
    text += pulse("vsrcb", "srcb", [(start + A_TO_B, WINDOW) for start in starts])
    return text


SAVED = (["v(en_a)", "v(en_b)"] + [f"v(a{bit})" for bit in range(WIDTH)] + [f"v(b{bit})" for bit in range(WIDTH)]
         + ["i(vsupply)", "i(vsensea)", "i(vsenseb)", "v(xtdc.en)"]
         + [f"v(xtdc.r{stage})" for stage in range(STAGES)])


def run_text(stop, largest_step):
    return (".control\n"
            f"save {' '.join(SAVED)}\n"
            f"tran 1p {stop:.6e} 0 {largest_step:.6e}\n"
            "set filetype=binary\n"
            "write tdc.raw\n"
            ".endc\n")


def _crossings(time, wave, level, rising):
    import numpy as np

    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frames_from_raw(vectors, supply, frames):
    """Per frame: A and B lengths at en_a/en_b, raw captures and their margin to the odd edge.

    The odd edge is taken 2.8 ns after B closes, as in the loop, and every
    frame must last past it.
    """
    import numpy as np

    time = vectors["time"]
    level = supply / 2
    opens_a = _crossings(time, vectors["v(en_a)"], level, True)
    closes_a = _crossings(time, vectors["v(en_a)"], level, False)
    opens_b = _crossings(time, vectors["v(en_b)"], level, True)
    closes_b = _crossings(time, vectors["v(en_b)"], level, False)
    for name, edges in (("A opening", opens_a), ("A closing", closes_a), ("B opening", opens_b), ("B closing", closes_b)):
        if len(edges) != frames:
            raise CaptureError(f"{len(edges)} {name} edges in {frames} frames")

    bits = {side: [vectors[f"v({side}{bit})"] for bit in range(WIDTH)] for side in "ab"}
    changes = np.sort(np.concatenate([_crossings(time, wave, level, rising)
                                      for side in "ab" for wave in bits[side] for rising in (True, False)]))
    odd = closes_b + B_TO_ODD_EDGE
    ends = np.append(opens_a[1:], time[-1])
    if np.any(ends < odd):
        frame = int(np.flatnonzero(ends < odd)[0])
        raise CaptureError(f"frame {frame} ends {(odd[frame] - ends[frame]) * 1e12:.0f} ps before its odd edge")
    samples = np.searchsorted(time, odd)
    words = {side: sum((bits[side][bit][samples] > level).astype(int) << bit for bit in range(WIDTH)) for side in "ab"}
    last = np.searchsorted(changes, odd) - 1
    result = []
    for frame in range(frames):
        latest = changes[last[frame]] if last[frame] >= 0 else -np.inf
        result.append({
            "length_a": closes_a[frame] - opens_a[frame],
            "length_b": closes_b[frame] - opens_b[frame],
            "opens_a": opens_a[frame],
            "closes_a": closes_a[frame],
            "opens_b": opens_b[frame],
            "closes_b": closes_b[frame],
            "capa": int(words["a"][frame]),
            "capb": int(words["b"][frame]),
            "ready": odd[frame] - max(latest, opens_a[frame]),
        })
    return result


def stage_spacings(time, ring, enable, level, settle=100e-12):
    """Spacing of successive stage edges while the ring runs, from settle after each start."""
    import numpy as np

    starts = _crossings(time, enable, level, True)
    stops = _crossings(time, enable, level, False)
    edges = np.sort(np.concatenate([_crossings(time, wave, level, rising) for wave in ring for rising in (True, False)]))
    spacings = []
    for start in starts:
        later = stops[stops > start]
        if not len(later):
            continue
        inside = edges[(edges > start + settle) & (edges < later[0])]
        spacings.extend(np.diff(inside))
    if not spacings:
        raise CaptureError("no stage edges while the ring runs")
    return np.array(spacings)


def edge_slope(time, ring, supply):
    """Median slope of the ring's full edges from 20% to 80% of the supply (V/s)."""
    import numpy as np

    slopes = []
    for wave in ring:
        for rising in (True, False):
            low = _crossings(time, wave, 0.2 * supply, rising)
            high = _crossings(time, wave, 0.8 * supply, rising)
            first, second = (low, high) if rising else (high, low)
            for start in first:
                later = second[second > start]
                if len(later) and later[0] - start < 1e-9:
                    slopes.append(0.6 * supply / (later[0] - start))
    if not slopes:
        raise CaptureError("no full ring edge")
    return float(np.median(slopes))


def hold_drift(time, ring, windows, supply, stage, settled=SETTLED):
    """Largest move of a ring node held mid-swing, in counts, over every hold between windows.

    windows holds the (opened, closed) times of every window at the TDC
    inputs, so a hold runs from settled after one window closes to the next
    opening, before the enable chain can restart the ring. A node between a
    tenth and nine tenths of the supply is in flight, and its move is taken
    in counts at the median slope of the ring's edges.
    """
    import numpy as np

    slope = edge_slope(time, ring, supply)
    worst = 0.0
    holds = 0
    for (_, closed), (opened, _) in zip(windows, windows[1:]):
        if opened - closed < 2 * settled:
            continue
        first = np.searchsorted(time, closed + settled)
        last = np.searchsorted(time, opened) - 1
        for wave in ring:
            held = wave[first]
            if 0.1 * supply < held < 0.9 * supply:
                worst = max(worst, abs(wave[last] - held) / slope / stage)
                holds += 1
    if not holds:
        raise CaptureError("no hold keeps a node in flight")
    return worst, holds


def capture_sequence(frames):
    """Windows in time order with the capture after each, and the capture held before the first."""
    windows, captures = [], []
    for frame in frames[1:]:
        windows += [(frame["opens_a"], frame["closes_a"]), (frame["opens_b"], frame["closes_b"])]
        captures += [frame["capa"], frame["capb"]]
    return windows, captures, frames[0]["capb"]


def write_case(corner, workdir, path, first=LEAD_FRAMES, frames=12):
    """Store a short capture sequence of run 0 of a finished sweep as a known answer for GatedRing."""
    import numpy as np

    from aalu import spice

    supply = spice.corners()[corner].get("params", {}).get("vddd", 1.2)
    vectors = read_raw(Path(workdir) / "run0" / "tdc.raw")
    ring = [vectors[f"v(xtdc.r{stage})"] for stage in range(STAGES)]
    stage = float(np.mean(stage_spacings(vectors["time"], ring, vectors["v(xtdc.en)"], supply / 2)))
    every = frames_from_raw(vectors, supply, LEAD_FRAMES + FRAMES_PER_STEP * len(plan(2)[0]))
    windows, captures, start = capture_sequence(every[first - 1:first + frames])
    offset, phase, missed = fit_ring(windows, captures, stage, start)
    lines = [f"# generated by aalu.tdc.write_case from the tdc bench at {corner} (schematic), run 0, "
             f"frames {first} to {first + frames - 1}",
             "# windows at the 50% crossings of en_a and en_b (s), then the raw capture after each",
             f"stage_s {stage:.6e}",
             f"offset_s {offset:.6e}",
             f"phase {phase:.6f}",
             f"start {start}",
             f"missed {missed}"]
    for (side, (opened, closed)), capture in zip(zip("ab" * frames, windows), captures):
        lines.append(f"{side} {opened:.9e} {closed:.9e} {capture}")
    Path(path).write_text("\n".join(lines) + "\n")
    return offset, phase, missed


def read_case(path):
    """A stored capture sequence: its figures, windows, captures and start capture."""
    figures, windows, captures = {}, [], []
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        if parts[0] in ("a", "b"):
            if len(parts) != 4:
                raise CaptureError(f"{path}: window line {line!r}")
            windows.append((float(parts[1]), float(parts[2])))
            captures.append(int(parts[3]))
        elif len(parts) == 2:
            figures[parts[0]] = float(parts[1])
        else:
            raise CaptureError(f"{path}: line {line!r}")
    for name in ("stage_s", "offset_s", "phase", "start"):
        if name not in figures:
            raise CaptureError(f"{path}: no {name}")
    if not windows:
        raise CaptureError(f"{path}: no windows")
    return figures, windows, captures, int(figures["start"])


def hold_run(corner=None, workdir=None, frames=12, hold=11e-9):
    """Windows stepped by a third of a count with the hold after B stretched; return the largest drift."""
    import numpy as np

    from aalu import spice

    corner = corner or spice.corner_name()
    workdir = Path(workdir or spice.ROOT / "build" / "tdc_hold" / corner)
    supply = spice.corners()[corner].get("params", {}).get("vddd", 1.2)
    stage = NOMINAL_STAGE[corner]
    frame = A_TO_B + WINDOW + hold
    lengths = [WINDOW + (index % 6 - 3) / 3 * stage for index in range(frames)]
    stop = START + frames * frame
    spice.run(workdir, "benches/tdc.sp", corner=corner,
              extra={"windows.spice": windows_text(lengths, frame), "run.spice": run_text(stop, LARGEST_STEP)})
    vectors = read_raw(workdir / "tdc.raw")
    ring = [vectors[f"v(xtdc.r{index})"] for index in range(STAGES)]
    measured = float(np.mean(stage_spacings(vectors["time"], ring, vectors["v(xtdc.en)"], supply / 2)))
    frames = frames_from_raw(vectors, supply, len(lengths))
    windows = capture_sequence(frames)[0]
    drift, holds = hold_drift(vectors["time"], ring, windows, supply, measured)
    return {"tdc_hold_drift_counts": drift, "tdc_holds": holds, "tdc_hold_ns": hold * 1e9, "tdc_stage_ps": measured * 1e12}


def _one_run(folder, corner, lengths, stage):
    from aalu import spice

    stop = START + len(lengths) * FRAME
    spice.run(folder, "benches/tdc.sp", corner=corner,
              extra={"windows.spice": windows_text(lengths), "run.spice": run_text(stop, LARGEST_STEP)})
    return read_raw(Path(folder) / "tdc.raw")


# The ring's edges set their own time steps. Through the hold only leakage
# moves a node, and 1 ns steps follow it, so the limit is kept loose to
# hold the sweep's CPU time down.
LARGEST_STEP = 1e-9


def characterise(corner=None, workdir=None, processes=2, offsets=OFFSETS):
    """Step A against B by an eighth of a count every 64 frames over two counts; return the TDC figures."""
    import resource
    from concurrent.futures import ThreadPoolExecutor

    from aalu import spice

    corner = corner or spice.corner_name()
    workdir = Path(workdir or spice.ROOT / "build" / "tdc" / corner)
    stage = NOMINAL_STAGE[corner]
    shares = plan(processes, offsets)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        list(pool.map(lambda run: _one_run(workdir / f"run{run}", corner, run_lengths(shares[run], stage), stage),
                      range(len(shares))))
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = analyse(corner, workdir, processes, offsets)
    figures["cpu_s"] = spent.ru_utime + spent.ru_stime - before.ru_utime - before.ru_stime
    return figures


def step_errors(offsets, d, lengths_a, lengths_b, stage):
    """Mean of D over each step against A - B from the windows, both in counts.

    offsets names the step of every frame (None for a lead-in frame), d
    holds D of every frame (None where it has none), and the windows are
    measured at en_a and en_b.
    """
    import numpy as np

    if not (len(offsets) == len(d) == len(lengths_a) == len(lengths_b)):
        raise CaptureError("steps, D and window lengths differ in length")
    if not stage or not stage > 0:
        raise CaptureError(f"stage delay {stage!r}")
    steps = []
    for offset in dict.fromkeys(offset for offset in offsets if offset is not None):
        frames = [index for index, value in enumerate(offsets) if value == offset]
        values = [d[index] for index in frames]
        if len(frames) < 2 or any(value is None for value in values):
            raise CaptureError(f"step {offset} has {len(frames)} frames or a frame without D")
        measured = float(np.mean([lengths_a[index] - lengths_b[index] for index in frames])) / stage
        steps.append((offset, measured, float(np.mean(values))))
    if len(steps) < 2:
        raise CaptureError("a sweep needs at least two steps")
    return steps


def ideal_sweep(stage_s, phase=0.37, offset_s=0.0, offsets=OFFSETS):
    """Error of the 64-frame mean of D at each step, for the bench's windows through GatedRing."""
    ring = GatedRing(phase, offset_s)
    start = 0.0
    before = decode(ring.window(start, start + WINDOW, stage_s))
    errors = []
    for offset in offsets:
        total = 0
        for _ in range(FRAMES_PER_STEP):
            start += FRAME
            count_a = decode(ring.window(start, start + WINDOW + offset * stage_s, stage_s))
            count_b = decode(ring.window(start + A_TO_B, start + A_TO_B + WINDOW, stage_s))
            total += wrap(2 * count_a - before - count_b)
            before = count_b
        errors.append((offset, total / FRAMES_PER_STEP - offset))
    return errors


def analyse(corner, workdir, processes=2, offsets=OFFSETS):
    """TDC figures from the raw files of a finished sweep."""
    import numpy as np

    from aalu import spice

    workdir = Path(workdir)
    supply = spice.corners()[corner].get("params", {}).get("vddd", 1.2)
    level = supply / 2
    shares = plan(processes, offsets)

    frame_steps, d, lengths_a, lengths_b, readies, spacings, loads, powers, drifts = [], [], [], [], [], [], [], [], []
    invalid = 0
    runs = []
    for run, share in enumerate(shares):
        vectors = read_raw(workdir / f"run{run}" / "tdc.raw")
        time = vectors["time"]
        ring = [vectors[f"v(xtdc.r{stage})"] for stage in range(STAGES)]
        frames = frames_from_raw(vectors, supply, LEAD_FRAMES + FRAMES_PER_STEP * len(share))
        runs.append((vectors, frames))
        readies.extend(frame["ready"] for frame in frames[1:])
        spacings.extend(stage_spacings(time, ring, vectors["v(xtdc.en)"], level))

        counts = []
        for frame in frames:
            try:
                counts.append((decode(frame["capa"]), decode(frame["capb"])))
            except CaptureError:
                invalid += 1
                counts.append(None)
        for index, frame in enumerate(frames):
            step = index - LEAD_FRAMES
            frame_steps.append(share[step // FRAMES_PER_STEP] if step >= 0 else None)
            lengths_a.append(frame["length_a"])
            lengths_b.append(frame["length_b"])
            if index == 0 or counts[index] is None or counts[index - 1] is None:
                d.append(None)
            else:
                d.append(wrap(2 * counts[index][0] - counts[index - 1][1] - counts[index][1]))

        inside = (time >= frames[0]["opens_a"]) & (time < frames[-1]["opens_a"])
        powers.append(-np.trapezoid(vectors["i(vsupply)"][inside], time[inside]) * supply
                      / (frames[-1]["opens_a"] - frames[0]["opens_a"]))

        # enable load, bench wire included
        for side in "ab":
            opens = _crossings(time, vectors[f"v(en_{side})"], level, True)[-1]
            inside = (time > opens - 0.2e-9) & (time < opens + 0.3e-9)
            loads.append(abs(np.trapezoid(vectors[f"i(vsense{side})"][inside], time[inside])) / supply)

    stage = float(np.mean(spacings))
    for vectors, frames in runs:
        ring = [vectors[f"v(xtdc.r{index})"] for index in range(STAGES)]
        drifts.append(hold_drift(vectors["time"], ring, capture_sequence(frames)[0], supply, stage))

    fits = []
    for (_, frames), share in zip(runs, shares):
        windows, captures, start = capture_sequence(frames)
        for step in range(len(share)):
            first = 2 * (LEAD_FRAMES + FRAMES_PER_STEP * step - 1)
            last = first + 2 * FRAMES_PER_STEP
            before = captures[first - 1] if first else start
            fits.append(fit_ring(windows[first:last], captures[first:last], stage, before))

    steps = step_errors(frame_steps, d, lengths_a, lengths_b, stage)
    measured = np.array([step[1] for step in steps])
    means = np.array([step[2] for step in steps])
    gain = float(np.polyfit(measured, means, 1)[0])

    # the same windows through the model's ring, from the phase fitted to each run's first step
    offset = float(np.median([fit[0] for fit in fits]))
    model_d = []
    first_step = 0
    for (_, frames), share in zip(runs, shares):
        lead = sum(frame["length_a"] + frame["length_b"] + 2 * offset for frame in frames[1:LEAD_FRAMES])
        ring = GatedRing(fits[first_step][1] - lead / stage, offset)
        counts = [(decode(ring.window(frame["opens_a"], frame["closes_a"], stage)),
                   decode(ring.window(frame["opens_b"], frame["closes_b"], stage))) for frame in frames[1:]]
        # counts start at frame 1, so D starts at frame 2
        model_d += [None, None] + [wrap(2 * counts[index][0] - counts[index - 1][1] - counts[index][1])
                                   for index in range(1, len(counts))]
        first_step += len(share)
    model_steps = step_errors(frame_steps, model_d, lengths_a, lengths_b, stage)
    model_error = max(abs(step[2] - step[1]) for step in model_steps)
    return {
        "tdc_step_error_counts": float(np.max(np.abs(means - measured))),
        "tdc_offset_counts": float(np.mean(means - measured)),
        "tdc_gain": gain,
        "tdc_invalid_captures": invalid,
        "tdc_ready_ns": min(readies) * 1e9,
        "tdc_stage_ps": stage * 1e12,
        "tdc_steps": len(steps),
        "tdc_frames": sum(len(frames) for _, frames in runs),
        "tdc_hold_drift_counts": max(drift for drift, _ in drifts),
        "tdc_window_offset_ps": float(np.median([offset for offset, _, _ in fits])) * 1e12,
        "tdc_model_misses": sum(missed for _, _, missed in fits),
        "tdc_model_windows": 2 * FRAMES_PER_STEP * len(fits),
        "tdc_model_step_error_counts": model_error,
        "tdc_power_mw": float(np.mean(powers)) * 1e3,
        "tdc_enable_load_ff": max(loads) * 1e15,
    }


if __name__ == "__main__":
    import sys

    for name, value in characterise(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{name} = {value}")
