"""Enable generator cases: window placement at both lock points, Gray state, lock phase, runt ring clock and operating point."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aalu import spice
from aalu.measure import crossings

PS = 1e-12
NS = 1e-9

PERIOD = 400 * PS            # bench ring clock
STATES = 16
REFERENCE = STATES * PERIOD
EDGE = 30 * PS               # ring clock input edge, end to end
SWING = 0.2                  # half the input difference, as the pulse sources of benches/enable.sp
TRST = 3.0 * NS             # the priming pulse's lock phase has reached the held select, 1 ns before the release
INJECTION_WIDTH = 120 * PS   # flat top, plus 30 ps edges
# injrep of the track code at the corner, at vddd/2, from the pulse generator testbench; the
# bench's pulses end where the 120 ps pulse ends and start earlier or later
INJREP_WIDTH = {"tt": 120 * PS, "ss": 192 * PS, "ff": 91 * PS}
CROSSING_AFTER_INJECTION = 215 * PS   # input crossing that the lock cases place after each injection start
RUNT = 80 * PS

# STATE SAMPLERS
BANKS = 2
SAMPLES = 32
SAMPLE_STEP = 600 * PS       # gcd with the divider period is 200 ps, so 32 samples cover it in 200 ps steps
SAMPLE_START = 8 * NS
READ_DELAY = 1.0 * NS        # a bank clocks every 1.2 ns or more
FINE = (-8 * PS, 8 * PS)     # around each state change

# LOCK PHASE SWEEP
SWEEP_START = 12 * NS
SWEEP_SPACING = 800 * PS
SWEEP_POINTS = 32
SWEEP_STEP = PERIOD / SWEEP_POINTS

# LOCK POINTS
# Crossing of ph0-ph4 after the injrep fall at the lock point of each width code, in ps:
# the null of the phase transfer plus the injrep lead on the switch release plus the phase
# buffer, from the phase-transfer testbench through the pulse generator at the corner's
# 2.5 GHz null (schematic). A code with no null has no lock point.
LOCK_POINTS_PS = {
    "tt": {0: 23.7, 1: 9.9, 2: -10.6},               # pw 3 has no null
    "ss": {0: 6.6, 1: -14.9, 2: -34.1, 3: 141.8},
    "ff": {1: 36.6, 2: 14.3, 3: 6.0},                 # pw 0 does not switch the gate
}
UNRESOLVED_MAX = 4           # sweep reads left resolving at the next pulse

# SWITCH TIMING
# Conduction width of each code and the switch release after the injrep fall, from the
# pulse generator testbench at the corner (schematic). The release lag is the worst code's.
CONDUCTION_PS = {
    "tt": {0: 115, 1: 151, 2: 184, 3: 215},
    "ss": {0: 167, 1: 208, 2: 250, 3: 284},
    "ff": {0: 68, 1: 103, 2: 134, 3: 163},
}
INJREP_LAG_PS = {"tt": (-26, -21), "ss": (-34, -9), "ff": (-22, -34)}   # rise, fall less the switch's
STEP_SETTLE = 400 * PS       # the injection's step completes this long after the switch releases
# A lock crossing later than this after the injrep fall is met after the lock-phase
# sample, so the selected clock falls at the crossing half a period earlier.
SAMPLE_NOMINAL = 100 * PS
PRIME_LEAD = 2.0 * NS        # a pulse before the reset falls sets the lock phase, as the injections before the release do

TOLERANCE = PERIOD / 2       # an edge moved this far by a runt is a mis-step
COMPARED = ("divclk", "en_a", "en_b", "endet", "lock_phase",
            "divstate0", "divstate1", "divstate2", "divstate3")

WAVES = ["ring", "injrep", "divclk", "en_a", "en_b", "endet", "lock_phase",
         "divstate0", "divstate1", "divstate2", "divstate3"] \
    + [f"smp{bank}" for bank in range(BANKS)] \
    + [f"q{bank}{bit}" for bank in range(BANKS) for bit in range(4)] + ["idd"] \
    + [f"g{bit}" for bit in range(4)] \
    + ["window", "slot", "phase_clock", "detect_clock", "run", "select", "clk78", "run_slave", "gate", "d2",
       "slip"]

# Gray bits ahead of their retiming latches, and whether that latch samples on the rising ring edge
RETIMED = {0: False, 1: False, 2: True, 3: True}


class EnableError(RuntimeError):
    pass


# STIMULUS

def ring_points(stop, runt_crossings=(), hop=None):
    """PWL points of the half input difference: rising crossings at 15 ps plus multiples of the period.

    Each crossing listed in runt_crossings is replaced by a runt: the input goes to zero 80 ps early,
    stays there, and finishes its edge on time. Every crossing after hop comes half a period late,
    as where the ring hops to its other lock point.
    """
    runts = [float(time) for time in runt_crossings]
    points = [(0.0, -SWING)]
    count = int(stop / (PERIOD / 2)) + 1
    for k in range(count):
        crossing = EDGE / 2 + k * PERIOD / 2
        if hop is not None and crossing > hop:
            crossing += PERIOD / 2
        old, new = (-SWING, SWING) if k % 2 == 0 else (SWING, -SWING)
        if any(abs(crossing - runt) < 1 * PS for runt in runts):
            points += [(crossing - RUNT - EDGE / 2, old), (crossing - RUNT, 0.0),
                       (crossing, 0.0), (crossing + EDGE / 2, new)]
        else:
            points += [(crossing - EDGE / 2, old), (crossing + EDGE / 2, new)]
    return increasing([(time, value) for time, value in points if time <= stop])


def increasing(points, name="pwl"):
    """Points with repeated times dropped; a time that goes back is an error."""
    kept = []
    for time, value in points:
        if kept and time <= kept[-1][0]:
            if time < kept[-1][0] - 1e-15:
                raise ValueError(f"{name}: time {time:.4e} goes back")
            continue
        kept.append((time, value))
    return kept


def pulse_points(starts, width, edge, level):
    points = [(0.0, 0.0)]
    for start in sorted(starts):
        points += [(start, 0.0), (start + edge, level), (start + edge + width, level),
                   (start + 2 * edge + width, 0.0)]
    return points


def pwl(name, plus, minus, points, level=None):
    """A PWL source; level turns values into multiples of vddd. Repeated times are dropped."""
    kept = increasing(points, name)
    words = [f"{time:.6e} {value:.4f}" if level is None else f"{time:.6e} {{{value / level:.0f}*vddd}}"
             for time, value in kept]
    rows = [" ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
    return f"{name} {plus} {minus} pwl(" + "\n+ ".join(rows) + ")\n"


def coarse_samples(shift):
    return [SAMPLE_START + shift + k * SAMPLE_STEP for k in range(SAMPLES)]


def fine_samples(first_rise, changes):
    """Sample times at each offset of FINE around each state change.

    Every divider period takes one offset at every second change, so the two banks each get
    two changes' time to settle.
    """
    times = []
    for index, offset in enumerate(FINE):
        for half in (0, 1):
            period = 2 * index + half
            times += [first_rise + period * REFERENCE + change + offset
                      for number, change in enumerate(changes) if number % 2 == half]
    return sorted(times)


def samplers(times):
    """Sample clock sources and flop banks, taking the times in turn; 0 V on their nodes for no times."""
    lines = []
    if not times:
        for bank in range(BANKS):
            lines.append(f"vsmp{bank} smp{bank} 0 0\n")
            lines += [f"vq{bank}{bit} q{bank}{bit} 0 0\n" for bit in range(4)]
        lines += [f"xls{bit} ls{bit} divstate{bit} vddd vddd 0 sg13g2_nand2_1\n" for bit in range(4)]
        return "".join(lines)
    times = sorted(times)
    if any(np.min(np.diff(times[bank::BANKS])) < READ_DELAY + 150 * PS for bank in range(BANKS)):
        raise ValueError("samples too close for a bank to settle")
    lines.append(".subckt enable_sampler clk s0 s1 s2 s3 q0 q1 q2 q3 vddd vss\n")
    lines += [f"xf{bit} q{bit} qb{bit} clk s{bit} vddd vddd vss sg13g2_dfrbp_1\n" for bit in range(4)]
    lines.append(".ends enable_sampler\n")
    for bank in range(BANKS):
        starts = [time - 25 * PS for k, time in enumerate(times) if k % BANKS == bank]
        points = pulse_points(starts, 500 * PS, 50 * PS, 1.0)
        lines.append(pwl(f"vsmp{bank}", f"smpsrc{bank}", "0", points, 1.0))
        lines.append(f"xbs{bank} smp{bank} smpsrc{bank} vddd 0 sg13g2_buf_4\n")
        lines.append(f"xsa{bank} smp{bank} divstate0 divstate1 divstate2 divstate3 "
                     f"q{bank}0 q{bank}1 q{bank}2 q{bank}3 vddd 0 enable_sampler\n")
    return "".join(lines)


def stimulus(case):
    """Sources for one case: the ring clock inputs, injrep and clk78."""
    stop = case["tstop"]
    # the input common mode ramps with the supplies, so the stand-in pair never starts saturated
    lines = ["vmid mid 0 pwl(0 0 1n {vdd-0.25})\n"]
    points = ring_points(stop, case.get("runts", ()), case.get("hop"))
    lines.append(pwl("vinp", "inp", "mid", points))
    lines.append(pwl("vinn", "inn", "mid", [(time, -value) for time, value in points]))
    pulses = np.array(list(case["injections"]) + ([case["prime"]] if "prime" in case else []))
    flat = case.get("width", INJECTION_WIDTH + EDGE) - EDGE
    pulses = pulses + INJECTION_WIDTH - flat
    lines.append(pwl("vinj", "injsrc", "0", pulse_points(pulses, flat, EDGE, 1.0), 1.0))
    if case["clk78"] == "high":
        lines.append("vclk clksrc 0 {vddd}\n")
    else:
        lines.append("vclk clksrc 0 pulse(0 {vddd} %.6e 50p 50p 6.35n 12.8n)\n" % case["clk78"])
    return "".join(lines)


def cases(names=None):
    """The lock points clean and with runts, and the lock phase sweep; the clean ones take state samples."""
    table = {}
    # the rise case's samples fall halfway between the fall case's in the divider cycle
    for name, start, shift in (("fall", 4.0 * NS, 0.0), ("rise", 4.2 * NS, 100 * PS)):
        injections = [start + k * REFERENCE for k in range(5)]
        stop = start + 4 * REFERENCE + 1.6 * NS
        base = {"injections": injections, "prime": start - PRIME_LEAD, "clk78": start + 7 * NS, "tstop": stop,
                "tinj": start}
        table[name] = dict(base, samples=coarse_samples(shift))
        table[name + "_runt"] = dict(base, runts=[time + CROSSING_AFTER_INJECTION for time in injections],
                                     samples=[])
        if name == "fall":
            # the ring moves to the other lock point between the second and third injection
            table["hop"] = dict(base, hop=start + REFERENCE + 2.0 * NS, samples=[])
    sweep = [SWEEP_START + k * (SWEEP_SPACING + SWEEP_STEP) for k in range(SWEEP_POINTS)]
    # the fine samples are placed once the fall case has given the state changes
    table["sweep"] = {"injections": [4.0 * NS] + sweep, "prime": 4.0 * NS - PRIME_LEAD, "clk78": "high",
                      "samples": [], "sweep": True,
                      "tstop": sweep[-1] + SWEEP_SPACING, "tinj": 4.0 * NS}
    return {name: table[name] for name in (names or table)}


# MEASUREMENT

def gray_to_binary(bits):
    """State of a Gray word given as bits, least significant first."""
    value = 0
    state = 0
    for bit in reversed(list(bits)):
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
        value ^= bit
        state = (state << 1) | value
    return state


def binary_to_gray(state):
    return [((state ^ (state >> 1)) >> bit) & 1 for bit in range(4)]


def level_at(time, value, when, supply):
    """Logic level of a CMOS node at a time; a node between 20 and 80 % of the supply is garbled."""
    if not time[0] <= when <= time[-1]:
        raise EnableError(f"no waveform at {when * 1e9:.3f} ns")
    level = float(np.interp(when, time, value))
    if 0.2 * supply < level < 0.8 * supply:
        raise EnableError(f"node at {level:.3f} V of {supply:.2f} V at {when * 1e9:.3f} ns")
    return int(level > supply / 2)


def level_or_none(time, value, when, supply):
    """Logic level of a CMOS node at a time, or None while it is between 20 and 80 % of the supply."""
    try:
        return level_at(time, value, when, supply)
    except EnableError:
        if not time[0] <= when <= time[-1]:
            raise
        return None


def sampled_codes(time, clock, bits, supply, read_delay=READ_DELAY):
    """(sample time, state) for each rising clock edge of one bank, read read_delay later."""
    reads = []
    for edge in crossings(time, clock, supply / 2, rising=True):
        if edge + read_delay > time[-1]:
            raise EnableError(f"sample at {edge * 1e9:.3f} ns has no read before the end")
        levels = [level_at(time, bit, edge + read_delay, supply) for bit in bits]
        reads.append((float(edge), gray_to_binary(levels)))
    return reads


def true_state(when, divclk_rises, period, entered=8):
    """State held at a time, counted in ring periods from the last divclk rise, or None before the first."""
    rises = np.asarray(divclk_rises, dtype=float)
    earlier = rises[rises <= when]
    if earlier.size == 0:
        return None
    cycles = (when - earlier[-1]) / period
    if cycles >= STATES + 0.5:
        raise EnableError(f"no divclk rise in the {STATES} periods before {when * 1e9:.3f} ns")
    return (entered + int(np.floor(cycles))) % STATES


def state_distance(first, second):
    step = abs(first - second) % STATES
    return min(step, STATES - step)


def gray_errors(reads, divclk_rises, period):
    """Reads more than one state from the count, reads scored, and the offsets of the scored reads."""
    errors, offsets = [], []
    for when, state in reads:
        expected = true_state(when, divclk_rises, period)
        if expected is None:
            continue
        earlier = np.asarray(divclk_rises)[np.asarray(divclk_rises) <= when][-1]
        offsets.append(when - earlier)
        if state_distance(state, expected) > 1:
            errors.append((when, state, expected))
    return errors, offsets


def largest_gap(offsets, span):
    """Largest step between sorted offsets taken round a circle of length span."""
    points = np.sort(np.mod(np.asarray(offsets, dtype=float), span))
    if points.size == 0:
        raise ValueError("no offsets")
    gaps = np.diff(np.concatenate([points, [points[0] + span]]))
    return float(gaps.max())


def flip_phases(phases, levels, period):
    """Phases where a level read at sorted phases round one period changes, midway between the two reads."""
    order = np.argsort(np.mod(phases, period))
    phase = np.mod(np.asarray(phases, dtype=float)[order], period)
    level = np.asarray(levels)[order]
    flips = []
    for k in range(phase.size):
        after = (k + 1) % phase.size
        if level[k] != level[after]:
            end = phase[after] + (period if after == 0 else 0.0)
            flips.append(float(np.mod((phase[k] + end) / 2, period)))
    return sorted(flips)


def ring_phases(events, ring_rises, period):
    """Time from the last rising ring crossing to each event, modulo the period."""
    rises = np.asarray(ring_rises, dtype=float)
    phases = []
    for when in events:
        earlier = rises[rises <= when]
        if earlier.size == 0:
            raise EnableError(f"no ring crossing before {when * 1e9:.3f} ns")
        phases.append(float(np.mod(when - earlier[-1], period)))
    return np.array(phases)


def sample_delays(flips, period):
    """Sample instants after the injrep fall implied by flips in ring phase at the fall.

    A flip at phase p means that a ring crossing lies exactly at the sample, which is
    period - p after the fall for a rising crossing, so modulo half a period.
    """
    return [float(np.mod(-flip, period / 2)) for flip in flips]


def lock_margins(lock_points, delays, period):
    """Least distance of each lock point (crossing after the injrep fall) to a sample instant.

    Both are taken modulo half a period, because the two lock points of a code and the two
    senses of crossing repeat every half period.
    """
    if not delays:
        raise EnableError("the lock phase never changes over the sweep")
    half = period / 2
    return {code: min(circular_distance(point, delay, half) for delay in delays)
            for code, point in lock_points.items()}


def circular_distance(first, second, period):
    step = abs(first - second) % period
    return min(step, period - step)


def edges(time, value, supply, start):
    rising = crossings(time, value, supply / 2, rising=True)
    falling = crossings(time, value, supply / 2, rising=False)
    return {True: rising[rising >= start], False: falling[falling >= start]}


def retime_margin(time, bit, ring, rising, start):
    """Least time from a change of a CML bit to the ring crossings of the retiming sense either side of it."""
    changes = np.sort(np.concatenate([crossings(time, bit, 0.0, rising=True),
                                      crossings(time, bit, 0.0, rising=False)]))
    edges = crossings(time, ring, 0.0, rising=rising)
    margins = []
    for change in changes[changes >= start]:
        before, after = edges[edges <= change], edges[edges > change]
        if before.size and after.size:
            margins.append(min(change - before[-1], after[0] - change))
    if not margins:
        raise EnableError("no change of the bit between two retiming edges")
    return float(min(margins))


# WINDOW PLACEMENT

def both_crossings(time, value, level=0.0):
    return np.sort(np.concatenate([crossings(time, value, level, rising=True),
                                   crossings(time, value, level, rising=False)]))


def last_before(times, when, what="crossing"):
    earlier = np.asarray(times)[np.asarray(times) < when]
    if earlier.size == 0:
        raise EnableError(f"no {what} before {when * 1e9:.3f} ns")
    return float(earlier[-1])


def first_after(times, when, what="crossing"):
    later = np.asarray(times)[np.asarray(times) > when]
    if later.size == 0:
        raise EnableError(f"no {what} after {when * 1e9:.3f} ns")
    return float(later[0])


def lock_crossing(ring_edges, fall, lead=SAMPLE_NOMINAL):
    """Ring crossing at which the selected clock falls: the last one before the lock-phase sample."""
    return last_before(ring_edges, fall + lead, "ring crossing")


def window_interval(ring_edges, window_rises, window_falls, fall):
    """Ring crossings that time the window pulse nearest the injection (rise nearest 100 ps before the fall).

    The window's CML edge follows its ring crossing by less than half a period, so that
    crossing is the last one before the edge.
    """
    rises = np.asarray(window_rises)
    if rises.size == 0:
        raise EnableError("no window edge")
    rise = float(rises[np.argmin(np.abs(rises - (fall - 100 * PS)))])
    close = first_after(window_falls, rise, "window fall")
    return last_before(ring_edges, rise, "ring crossing"), last_before(ring_edges, close, "ring crossing")


def switch_times(corner, code, lock_point):
    """Switch closing and release of a code relative to its lock crossing, and the injrep width.

    The lock point is the ring crossing after the injrep fall. The selected clock falls at
    it when it comes before the lock-phase sample, and half a period earlier otherwise.
    """
    rise_lag, fall_lag = (lag * PS for lag in INJREP_LAG_PS[corner])
    point = lock_point if lock_point < SAMPLE_NOMINAL else lock_point - PERIOD / 2
    release = -fall_lag - point
    width = CONDUCTION_PS[corner][code] * PS
    return release - width, release, width + fall_lag - rise_lag, point


def code_margins(corner, placement):
    """Margins of every code with a lock point from one lock point case's placement, all in seconds.

    placement holds, relative to the bench's own lock crossing: start and end (the ring
    crossings of A), arrival, taken and previous (the release's input and the selected
    clock's rising crossings either side of it), sample and slot_fall (endet's late sample),
    early and opened (endet's early sample and the rise of A's CML window before it), plus the
    bench's own lock point (point) and injrep width (width).
    """
    points = LOCK_POINTS_PS.get(corner)
    if not points:
        raise EnableError(f"no lock points for corner {corner}")
    margins = {}
    for code, lock_point in sorted(points.items()):
        close, release, width, point = switch_times(corner, code, lock_point * PS)
        shift = placement["point"] - point
        arrival = placement["arrival"] + shift + placement["width"] - width
        sample = placement["sample"] + shift
        early = placement["early"] + shift
        margins[code] = {
            "release": release - placement["start"],
            "close": close - placement["start"],
            "settled": placement["end"] - (release + STEP_SETTLE),
            "release_setup": placement["taken"] - arrival,
            "release_hold": arrival - placement["previous"],
            "endet_late": placement["slot_fall"] - sample,
            "endet_early": sample - (placement["slot_fall"] - PERIOD),
            "endet_open": early - placement["opened"],
            "endet_next": placement["opened"] + PERIOD - early,
        }
    return margins


def window_parity(time, window, falls, even, supply):
    """Injections whose window is present when odd or missing when even; one that the run ends in is left out."""
    opens = crossings(time, window, supply / 2, rising=True)
    errors = 0
    for fall, marked in zip(falls, even):
        if fall + 1.5 * NS > time[-1]:
            continue
        present = bool(np.any((opens > fall - 1.0 * NS) & (opens < fall + 1.5 * NS)))
        errors += int(present != marked)
    return errors


def mismatched_edges(clean, runt, tolerance=TOLERANCE):
    """Edges of either run with no edge of the same sense in the other within tolerance, and the largest shift."""
    missing, shift = 0, 0.0
    for sense in (True, False):
        first, second = np.asarray(clean[sense]), np.asarray(runt[sense])
        for own, other in ((first, second), (second, first)):
            for when in own:
                nearest = np.min(np.abs(other - when)) if other.size else np.inf
                if nearest > tolerance:
                    missing += 1
                else:
                    shift = max(shift, float(nearest))
    return missing, shift


# RUNS

def load(folder):
    path = Path(folder) / "waves.txt"
    if not path.exists():
        raise EnableError(f"{folder}: no waves.txt")
    time, columns = spice.read_wrdata(path)
    if columns.shape[1] != len(WAVES):
        raise EnableError(f"{folder}: waves.txt has {columns.shape[1]} columns, not {len(WAVES)}")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], {name: columns[keep, k] for k, name in enumerate(WAVES)}


def supply_of(folder):
    text = (Path(folder) / "header.spice").read_text()
    for line in text.splitlines():
        if line.replace(" ", "").startswith(".paramvddd="):
            return float(line.split("=", 1)[1])
    raise EnableError(f"{folder}: the header sets no vddd")


def simulate(workdir, name, case, corner):
    folder = Path(workdir) / name
    params = {"trst": f"{TRST * 1e9:.3f}n", "tstop": f"{case['tstop'] * 1e9:.4f}n"}
    spice.run(folder, spice.ROOT / "benches" / "enable_cases.sp", params=params, corner=corner,
              extra={"stimulus.spice": stimulus(case), "samplers.spice": samplers(case["samples"])},
              timeout=900)
    return folder


def ring_period(time, ring):
    rising = crossings(time, ring, 0.0, rising=True)
    if rising.size < 10:
        raise EnableError("the ring clock has fewer than 10 rising crossings")
    return float(np.median(np.diff(rising)))


def case_figures(folder, case):
    """Gray reads, lock phase reads and edges of one run."""
    time, wave = load(folder)
    supply = supply_of(folder)
    period = ring_period(time, wave["ring"])
    if abs(period - PERIOD) > 2 * PS:
        raise EnableError(f"{folder}: ring period {period / PS:.1f} ps")
    divclk_rises = crossings(time, wave["divclk"], supply / 2, rising=True)
    reads = []
    if case["samples"]:
        for bank in range(BANKS):
            bits = [wave[f"q{bank}{bit}"] for bit in range(4)]
            reads += sampled_codes(time, wave[f"smp{bank}"], bits, supply)
    if len(reads) != len(case["samples"]):
        raise EnableError(f"{folder}: {len(reads)} samples read, {len(case['samples'])} placed")
    errors, offsets = gray_errors(reads, divclk_rises, period)
    changes = state_changes(time, [wave[f"divstate{bit}"] for bit in range(4)], divclk_rises, supply)

    starts = np.asarray(case["injections"])
    # the priming pulse comes before the reset falls
    injrep_rises = crossings(time, wave["injrep"], supply / 2, rising=True)
    injrep_falls = crossings(time, wave["injrep"], supply / 2, rising=False)
    injrep_rises, injrep_falls = injrep_rises[injrep_rises > TRST], injrep_falls[injrep_falls > TRST]
    if injrep_rises.size != starts.size or injrep_falls.size != starts.size:
        raise EnableError(f"{folder}: {injrep_rises.size} injrep pulses, {starts.size} placed")
    # each read is taken just before the next pulse, or at the end
    reads_at = list(starts[1:] - 50 * PS) + [case["tstop"] - 50 * PS]
    # A sweep sample that lands on a ring crossing can take longer than the pulse spacing
    # to resolve, so there an unresolved read is kept as None and counted.
    read = level_or_none if case.get("sweep") else level_at
    phase_reads = [read(time, wave["lock_phase"], when, supply) for when in reads_at]

    # window A around the injections after the release
    placements, inside, endet, parity, even_margin = [], [], [], None, None
    if not case.get("sweep") and "hop" not in case:
        placements = [placement(time, wave, injrep_rises, injrep_falls, pulse, supply)
                      for pulse in range(1, starts.size)]
        open_a = crossings(time, wave["en_a"], supply / 2, rising=True)
        if case["clk78"] != "high":
            for pulse in (2, 4):
                if pulse < starts.size:
                    nearest = open_a[np.argmin(np.abs(open_a - injrep_rises[pulse]))] if open_a.size else np.nan
                    inside.append(float(injrep_rises[pulse] - nearest))
                    endet.append(level_at(time, wave["endet"], reads_at[pulse], supply))
            even = [pulse % 2 == 0 for pulse in range(1, starts.size)]
            parity = window_parity(time, wave["en_a"], injrep_falls[1:], even, supply) \
                + window_parity(time, wave["en_b"], injrep_falls[1:] + STATES * PERIOD / 2, even, supply)
            even_margin = clock_sample_margin(time, wave["divclk"], wave["clk78"], starts[1], supply)

    # state 3 rise against divclk rise
    state3 = crossings(time, wave["divstate3"], supply / 2, rising=True)
    skews = [float(np.min(np.abs(state3 - rise))) for rise in divclk_rises if state3.size]
    settle = starts[0] + 1.0 * NS
    window = (time >= case["tstop"] - 2 * REFERENCE) & (time <= case["tstop"])
    integrate = getattr(np, "trapezoid", None) or np.trapz
    current = -float(integrate(wave["idd"][window], time[window]) / (time[window][-1] - time[window][0]))
    retime = {bit: retime_margin(time, wave[f"g{bit}"], wave["select"], rising, settle)
              for bit, rising in RETIMED.items()} if case["samples"] and not case.get("sweep") else {}
    return {
        "retime": retime,
        "reads": reads, "errors": errors, "offsets": offsets, "phase_reads": phase_reads,
        "injrep_rises": injrep_rises, "injrep_falls": injrep_falls,
        "ring_rises": crossings(time, wave["ring"], 0.0, rising=True),
        "edges": {name: edges(time, wave[name], supply, settle) for name in COMPARED},
        "skew": max(skews) if skews else None, "current": current,
        "divclk_rises": divclk_rises, "changes": changes, "inj_in_a": inside, "endet": endet,
        "placements": placements, "release": release_timing(time, wave, injrep_rises[0], injrep_falls[0]),
        "parity": parity, "even_margin": even_margin,
        "slip": level_at(time, wave["slip"], case["tstop"] - 50 * PS, supply),
        "shortest": shortest_half(time, wave["select"], settle),
    }


def shortest_half(time, clock, start):
    """Shortest time between two crossings of a CML clock after start."""
    ticks = both_crossings(time, clock)
    ticks = ticks[ticks > start]
    if ticks.size < 3:
        raise EnableError("the selected clock has fewer than three crossings")
    return float(np.min(np.diff(ticks)))


def placement(time, wave, rises, falls, pulse, supply):
    """Window A, endet's sample and slot around one injection, relative to its lock crossing."""
    ring_edges = both_crossings(time, wave["ring"])
    fall = float(falls[pulse])
    lock = lock_crossing(ring_edges, fall)
    start, end = window_interval(ring_edges, crossings(time, wave["window"], 0.0, rising=True),
                                 crossings(time, wave["window"], 0.0, rising=False), fall)
    sample = first_after(crossings(time, wave["detect_clock"], 0.0, rising=False), fall, "endet sample")
    slot_fall = first_after(crossings(time, wave["slot"], 0.0, rising=False), fall - 200 * PS, "slot fall")
    early = first_after(crossings(time, wave["phase_clock"], 0.0, rising=False), fall, "early endet sample")
    opened = last_before(crossings(time, wave["window"], 0.0, rising=True), early, "window rise")
    return {"point": lock - fall, "width": fall - float(rises[pulse]),
            "start": start - lock, "end": end - lock, "sample": sample - lock, "slot_fall": slot_fall - lock,
            "early": early - lock, "opened": opened - lock}


def release_timing(time, wave, rise, fall):
    """The release's input crossing against the selected clock's rising crossings, relative to the lock crossing."""
    ring_edges = both_crossings(time, wave["ring"])
    lock = lock_crossing(ring_edges, fall)
    arrival = first_after(crossings(time, wave["run"], 0.0, rising=True), rise, "release")
    if arrival - rise > PERIOD:
        raise EnableError(f"the release reaches its sample {(arrival - rise) / PS:.0f} ps after injrep")
    clock = crossings(time, wave["select"], 0.0, rising=True)
    return {"arrival": arrival - lock, "taken": first_after(clock, arrival, "clock edge") - lock,
            "previous": last_before(clock, arrival, "clock edge") - lock, "delay": arrival - rise}


def clock_sample_margin(time, clock, data, start, supply):
    """Least time between a rising clock edge after start and an edge of the data."""
    ticks = crossings(time, clock, supply / 2, rising=True)
    ticks = ticks[ticks > start]
    changes = np.concatenate([crossings(time, data, supply / 2, rising=True),
                              crossings(time, data, supply / 2, rising=False)])
    if ticks.size == 0 or changes.size == 0:
        raise EnableError("no clock or data edge for the even-cycle sample")
    return float(min(np.min(np.abs(changes - tick)) for tick in ticks))


def characterise(corner, workdir, jobs=2, names=None, rerun=True):
    """Figures of the cases; with rerun False the waveforms of an earlier run are read again."""
    table = cases(names)
    for case in table.values():
        case["width"] = INJREP_WIDTH[corner]
    first = [name for name in ("fall", "rise") if name in table]
    rest = sorted((name for name in table if name not in first), key=lambda name: name != "sweep")
    results = {}

    def one(name):
        folder = simulate(workdir, name, table[name], corner) if rerun else Path(workdir) / name
        return name, case_figures(folder, table[name])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results.update(pool.map(one, first))
        if "sweep" in table:
            if "fall" not in results:
                raise EnableError("the sweep's fine samples need the fall case")
            rises = results["fall"]["divclk_rises"]
            table["sweep"]["samples"] = fine_samples(rises[rises > 5 * NS][0],
                                                     results["fall"]["changes"])
        results.update(pool.map(one, rest))
    return summarise(results, table, corner)


def state_changes(time, bits, divclk_rises, supply):
    """Offsets of the state bit edges after the last divclk rise, one per change of each bit."""
    rises = np.asarray(divclk_rises)
    changes = []
    for bit in bits:
        offsets = []
        for sense in (True, False):
            for edge in crossings(time, bit, supply / 2, rising=sense):
                earlier = rises[rises <= edge + PERIOD / 2]
                if earlier.size and edge - earlier[-1] < REFERENCE - PERIOD / 2:
                    offsets.append(float(edge - earlier[-1]))
        # The same change seen in later divider cycles lies within a few ps.
        groups = []
        for offset in np.sort(np.mod(offsets, REFERENCE)):
            if groups and offset - groups[-1][-1] < PERIOD / 4:
                groups[-1].append(offset)
            else:
                groups.append([offset])
        changes += [float(np.median(group)) for group in groups]
    return sorted(changes)


def lock_level(result):
    """Lock phase after the even injections (the third and fifth pulse), which must agree."""
    first, second = result["phase_reads"][2], result["phase_reads"][4]
    if first != second:
        raise EnableError(f"lock phase read {first} and then {second} at one lock point")
    return first


MARGINS = ("release", "close", "settled", "release_setup", "release_hold", "endet_late", "endet_early",
           "endet_open", "endet_next")
PLACEMENT_SPREAD = 5 * PS    # the windows after one release must sit alike at every injection


def case_placement(result, name):
    """Median placement of one lock point case, with the release of its first pulse."""
    rows = result["placements"]
    if not rows:
        raise EnableError(f"{name}: no injection after the release")
    placed = {}
    for key in ("point", "width", "start", "end", "sample", "slot_fall", "early", "opened"):
        values = np.array([row[key] for row in rows])
        if key in ("start", "end", "slot_fall", "opened") and np.ptp(values) > PLACEMENT_SPREAD:
            raise EnableError(f"{name}: window {key} moves by {np.ptp(values) / PS:.0f} ps between injections")
        placed[key] = float(np.median(values))
    placed.update({key: result["release"][key] for key in ("arrival", "taken", "previous")})
    return placed


def placement_figures(results, corner):
    """A's ring interval, the release and endet at both lock points, and the margins of every code."""
    figures = {}
    worst = {key: [] for key in MARGINS}
    for name in ("fall", "rise"):
        if name not in results:
            continue
        placed = case_placement(results[name], name)
        for key in ("start", "end", "arrival", "taken", "sample", "slot_fall", "early", "opened"):
            figures[f"{name}_{key}_ps"] = placed[key] / PS
        figures[f"{name}_release_delay_ps"] = results[name]["release"]["delay"] / PS
        for code, margins in code_margins(corner, placed).items():
            for key, value in margins.items():
                worst[key].append(value)
                label = f"{key}_margin_pw{code}_ps"
                figures[label] = min(figures.get(label, np.inf), value / PS)
                label = f"{name}_{key}_margin_ps"
                figures[label] = min(figures.get(label, np.inf), value / PS)
        if results[name]["parity"] is not None:
            figures["window_parity_errors"] = figures.get("window_parity_errors", 0) + results[name]["parity"]
            margin = results[name]["even_margin"] / PS
            figures["even_sample_margin_ps"] = min(figures.get("even_sample_margin_ps", np.inf), margin)
    for key, values in worst.items():
        if values:
            figures[f"{key}_margin_ps"] = min(values) / PS
    return figures


def summarise(results, table, corner):
    figures = {}
    clean = [name for name in ("fall", "rise", "sweep") if name in results]
    offsets = [offset for name in clean for offset in results[name]["offsets"]]
    figures["gray_errors"] = sum(len(results[name]["errors"]) for name in clean)
    figures["gray_offsets"] = len(offsets)
    figures["gray_largest_step_ps"] = largest_gap(offsets, REFERENCE) / PS if offsets else float("nan")
    skews = [results[name]["skew"] for name in clean if results[name]["skew"] is not None]
    if skews:
        figures["divclk_to_divstate3_ps"] = max(skews) / PS
    for bit in RETIMED:
        margins = [results[name]["retime"][bit] for name in clean if results[name]["retime"]]
        if margins:
            figures[f"retime_margin{bit}_ps"] = min(margins) / PS
    if "fall" in results:
        figures["state_changes"] = len(results["fall"]["changes"])
    for name in ("fall", "rise"):
        if name in results:
            figures[f"lock_phase_{name}"] = lock_level(results[name])
            figures[f"inj_in_a_{name}_ps"] = results[name]["inj_in_a"][-1] / PS
            figures[f"endet_{name}"] = min(results[name]["endet"])
    for name in ("fall", "rise", "sweep", "hop"):
        if name in results:
            figures[f"slip_{name}"] = results[name]["slip"]
    if "hop" in results:
        reads = results["hop"]["phase_reads"]
        figures["lock_phase_hop_before"], figures["lock_phase_hop_after"] = reads[1], reads[-1]
    shortest = [result["shortest"] for result in results.values() if "shortest" in result]
    if shortest:
        figures["select_shortest_half_ps"] = min(shortest) / PS
    if "fall" in results and "rise" in results:
        figures["lock_phase_differs"] = int(figures["lock_phase_fall"] != figures["lock_phase_rise"])
    figures.update(placement_figures(results, corner))
    if "sweep" in results:
        sweep, case = results["sweep"], table["sweep"]
        falls = np.asarray(sweep["injrep_falls"])
        if falls.size != len(case["injections"]):
            raise EnableError(f"sweep: {falls.size} injrep falls, {len(case['injections'])} pulses placed")
        phases = ring_phases(falls[1:], sweep["ring_rises"], PERIOD)
        levels = sweep["phase_reads"][1:]
        resolved = [k for k, level in enumerate(levels) if level is not None]
        figures["lock_phase_unresolved"] = len(levels) - len(resolved)
        if len(levels) - len(resolved) > UNRESOLVED_MAX:
            raise EnableError(f"sweep: {len(levels) - len(resolved)} lock phase reads unresolved")
        flips = flip_phases(phases[resolved], [levels[k] for k in resolved], PERIOD)
        delays = sample_delays(flips, PERIOD)
        figures["lock_phase_flips"] = len(flips)
        for k, delay in enumerate(delays):
            figures[f"lock_phase_sample{k}_ps"] = delay / PS
        points = LOCK_POINTS_PS.get(corner)
        if not points:
            raise EnableError(f"no lock points for corner {corner}")
        margins = lock_margins({code: point * PS for code, point in points.items()}, delays, PERIOD)
        for code, margin in sorted(margins.items()):
            figures[f"lock_phase_margin_pw{code}_ps"] = margin / PS
        figures["lock_phase_margin_ps"] = min(margins.values()) / PS
    runt_errors, runt_shift, runt_gray = 0, 0.0, 0
    for name in ("fall", "rise"):
        if name + "_runt" in results and name not in results:
            raise EnableError(f"{name}_runt needs the clean {name} case to compare with")
        if name in results and name + "_runt" in results:
            runt = results[name + "_runt"]
            for signal in COMPARED:
                missing, shift = mismatched_edges(results[name]["edges"][signal], runt["edges"][signal])
                runt_errors += missing
                runt_shift = max(runt_shift, shift)
            runt_gray += len(runt["errors"])
            if lock_level(runt) != lock_level(results[name]):
                runt_errors += 1
    if any(name.endswith("_runt") for name in results):
        figures["runt_errors"] = runt_errors + runt_gray
        figures["runt_gray_errors"] = runt_gray
        figures["runt_largest_shift_ps"] = runt_shift / PS
    if "fall" in results:
        figures["current_ma"] = results["fall"]["current"] * 1e3
    return figures


# OPERATING POINT

OP_OPTIONS = {
    "plain": "",
    "ibias": ".nodeset v(ibias)=1.0\n",
    "gmin": ".option gminsteps=100\n",
    "source": ".option srcsteps=100\n",
}


def operating_point(corner, workdir, options="plain", timeout=600):
    """Whether the enable generator alone reaches its plain operating point; its figures when it does."""
    folder = Path(workdir) / f"op_{options}"
    params = {}
    try:
        figures = spice.run(folder, spice.ROOT / "benches" / "enable_op.sp", params=params, corner=corner,
                            extra={"options.spice": OP_OPTIONS[options]}, timeout=timeout)
    except spice.SpiceError as error:
        return {"op_converged": 0}, str(error)
    if "op_vdda_ma" not in figures:
        return {"op_converged": 0}, "no operating point printed"
    return dict(figures, op_converged=1), ""


def standby(corner, workdir):
    """Supply currents with en low after the supplies have ramped."""
    figures = spice.run(Path(workdir) / "standby", spice.ROOT / "benches" / "enable_off.sp", corner=corner)
    for name in ("off_vdda_ua", "off_vddd_ua"):
        if name not in figures:
            raise EnableError(f"the standby run printed no {name}")
    return {name: figures[name] for name in ("off_vdda_ua", "off_vddd_ua")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--workdir", help="run folder, build/enable/CORNER by default")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--read", action="store_true", help="read the waveforms of an earlier run again")
    parser.add_argument("--standby", action="store_true", help="only the supply currents with en low")
    parser.add_argument("--cases", nargs="*", help="some of: " + ", ".join(cases()))
    parser.add_argument("--op", nargs="*", help="operating point only, with these option sets: "
                        + ", ".join(OP_OPTIONS))
    args = parser.parse_args(argv)
    if args.corner not in spice.corners():
        parser.error(f"unknown corner {args.corner}")
    workdir = Path(args.workdir or spice.ROOT / "build" / "enable" / args.corner)
    if args.standby:
        for name, value in standby(args.corner, workdir).items():
            print(f"{name} = {value:.6g}")
        return 0
    if args.op is not None:
        for options in args.op or ["plain"]:
            figures, reason = operating_point(args.corner, workdir, options)
            print(f"op_{options}_converged = {figures['op_converged']}")
            if reason:
                print(f"* {reason}")
            for name, value in figures.items():
                if name != "op_converged":
                    print(f"{name} = {value:.6g}")
        return 0
    figures = characterise(args.corner, workdir, args.jobs, args.cases, rerun=not args.read)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
