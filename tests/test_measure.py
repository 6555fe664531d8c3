import math

import numpy as np
import pytest

from aalu import measure

FREF = 156.25e6
F0 = 2.5e9
T0 = 1 / F0
TREF = 1 / FREF
PS = 1e-12


def jittered_time(stop, step, seed=1):
    """Sample times with a varying step, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# CROSSINGS

def test_crossings_of_a_sine():
    t = jittered_time(4 * T0, 2 * PS)
    v = np.sin(2 * np.pi * F0 * t)
    rising = measure.crossings(t, v, 0.0, rising=True)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert len(rising) == 3 and len(falling) == 4
    assert np.allclose(rising, np.arange(1, 4) * T0, atol=0.05 * PS)
    assert np.allclose(falling, (np.arange(4) + 0.5) * T0, atol=0.05 * PS)


def test_crossings_of_a_ramp_at_a_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, v, 0.25), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, rising=False), [1.75])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, float("nan"), 2.0], [0.0, 1.0, 0.0]),
])
def test_crossings_rejects_garbled_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


# REFERENCE TO RING DELAYS

def ring_train(cycles, delay):
    ref = 1e-9 + TREF * np.arange(cycles)
    ring = ref[0] - 3 * T0 + delay + T0 * np.arange(16 * cycles + 8)
    return ref, ring


def test_delays_in_lock():
    ref, ring = ring_train(10, 120 * PS)
    delays = measure.ref_to_ring_delays(ref, ring)
    assert len(delays) == 10
    assert np.allclose(delays, 120 * PS, atol=1e-3 * PS)


@pytest.mark.parametrize("direction", [+1, -1])
def test_cycle_slip_steps_by_one_period(direction):
    ref, ring = ring_train(12, 120 * PS)
    at = 16 * 6 + 20
    if direction > 0:
        ring = np.delete(ring, at)  # one ring cycle lost
    else:
        ring = np.sort(np.append(ring, ring[at] + T0 / 2))  # one extra edge
    delays = measure.ref_to_ring_delays(ref, ring)
    assert np.allclose(delays[:6], 120 * PS, atol=1e-3 * PS)
    expected = 120 * PS + direction * T0
    assert np.allclose(delays[-4:], expected, atol=1e-3 * PS)


def test_delays_use_the_ratio():
    ref = np.arange(5) * 8e-9
    ring = 1e-10 + np.arange(60) * 1e-9
    assert np.allclose(measure.ref_to_ring_delays(ref, ring, ratio=8), 1e-10)
    assert np.allclose(measure.ref_to_ring_delays(ref, ring, ratio=7), 1e-10 - np.arange(5) * 1e-9)


@pytest.mark.parametrize("ref, ring, ratio", [
    ([], [1.0, 2.0], 16),
    ([0.0], [], 16),
    ([0.0, float("nan")], [1.0, 2.0], 16),
    ([5.0], [1.0, 2.0], 16),
    ([0.0, 1.0], [1.0, 2.0], 2.5),
    ([1.0, 0.0], [1.0, 2.0], 16),
])
def test_delays_reject_garbled_input(ref, ring, ratio):
    with pytest.raises(ValueError):
        measure.ref_to_ring_delays(ref, ring, ratio)


# LOCK DRIFT

def test_drift_picks_the_largest_change_first_or_last():
    early = [100, 140, 100] + [100, 103, 102, 102.5, 102, 101.5, 102, 101.8, 102]
    late = [100, 140, 100] + [102, 101.8, 102, 101.5, 102, 102.5, 102, 103, 100]
    assert measure.lock_drift(np.array(early) * PS) == pytest.approx(3 * PS)
    assert measure.lock_drift(np.array(late) * PS) == pytest.approx(3 * PS)


def test_drift_counts_a_negative_change():
    delays = np.array([50, 50, 50, 50, 50, 46, 46, 47, 47]) * PS
    assert measure.lock_drift(delays) == pytest.approx(4 * PS)
    assert measure.lock_drift(delays, last=2) == pytest.approx(1 * PS)


@pytest.mark.parametrize("delays", [[], [1e-12] * 8, [1e-12] * 8 + [float("nan")]])
def test_drift_rejects_too_few_or_garbled(delays):
    with pytest.raises(ValueError):
        measure.lock_drift(delays, last=8)


# PERIOD DIFFERENCE

def uniform_ring(count=40):
    return 1e-9 + T0 * np.arange(count)


@pytest.mark.parametrize("step", [+20 * PS, -20 * PS])
def test_period_difference_follows_a_phase_step(step):
    ring = uniform_ring()
    injection = ring[10] + 150 * PS
    ring[11:] += step
    difference = measure.period_difference(ring, [injection])
    assert difference == pytest.approx([step], abs=1e-3 * PS)


def test_period_difference_uses_the_edge_before_the_injection():
    ring = uniform_ring()
    ring[11] += 7 * PS
    before = measure.period_difference(ring, [ring[10] - 1 * PS])
    on_edge = measure.period_difference(ring, [ring[10]])
    assert before == pytest.approx([7 * PS], abs=1e-3 * PS)
    assert on_edge == pytest.approx([0.0], abs=1e-3 * PS)


def test_period_difference_window_b_edges():
    ring = uniform_ring()
    injection = ring[5] + 100 * PS
    ring[5 + 8 + 2] += 5 * PS  # end of window B
    assert measure.period_difference(ring, [injection]) == pytest.approx([-5 * PS], abs=1e-3 * PS)
    ring = uniform_ring()
    ring[5 + 8 + 2 + 1] += 5 * PS  # first edge past window B
    assert measure.period_difference(ring, [injection]) == pytest.approx([0.0], abs=1e-3 * PS)


def test_period_difference_per_injection():
    ring = uniform_ring(60)
    injections = [ring[3] + 50 * PS, ring[25] + 50 * PS]
    ring[26:] -= 12 * PS
    difference = measure.period_difference(ring, injections)
    assert difference == pytest.approx([0.0, -12 * PS], abs=1e-3 * PS)


@pytest.mark.parametrize("ring, injections, periods, offset", [
    (uniform_ring(), [], 2, 8),
    (uniform_ring(), [uniform_ring()[35]], 2, 8),
    (uniform_ring(), [0.0], 2, 8),
    (uniform_ring(), [float("nan")], 2, 8),
    (uniform_ring(8), [uniform_ring()[1]], 2, 8),
    (uniform_ring(), [uniform_ring()[3]], 2, 1),
])
def test_period_difference_rejects_garbled_input(ring, injections, periods, offset):
    with pytest.raises(ValueError):
        measure.period_difference(ring, injections, periods, offset)


# SPURS

def spur_time(cycles=4, step=2 * PS, start=0.0):
    return start + jittered_time(cycles * TREF + 5 * PS, step)


def test_phase_modulation_sidebands():
    beta = 0.02
    t = spur_time()
    v = np.cos(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * FREF * t))
    levels = measure.spur_levels(t, v)
    expected = 20 * math.log10(beta / 2)
    assert levels[1] == pytest.approx(expected, abs=0.3)
    assert levels[-1] == pytest.approx(expected, abs=0.3)
    assert levels[2] < expected - 30
    assert measure.spur_dbc(t, v) == pytest.approx(expected, abs=0.3)


def test_differential_output_with_an_offset_start():
    t = spur_time(start=3.7e-9)
    tone = 0.05 * np.cos(2 * np.pi * (F0 + FREF) * t)
    positive = 1.0 + 0.2 * np.cos(2 * np.pi * F0 * t) + tone
    negative = 1.0 - 0.2 * np.cos(2 * np.pi * F0 * t) - tone
    assert measure.spur_dbc(t, positive - negative) == pytest.approx(20 * math.log10(0.25), abs=0.3)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_picks_the_largest_on_either_side(upper, lower):
    t = spur_time()
    v = (np.cos(2 * np.pi * F0 * t) + upper * np.cos(2 * np.pi * (F0 + 3 * FREF) * t)
         + lower * np.cos(2 * np.pi * (F0 - 5 * FREF) * t))
    levels = measure.spur_levels(t, v)
    assert levels[3] == pytest.approx(20 * math.log10(upper), abs=0.3)
    assert levels[-5] == pytest.approx(20 * math.log10(lower), abs=0.3)
    assert measure.spur_dbc(t, v) == pytest.approx(20 * math.log10(max(upper, lower)), abs=0.3)


def test_spur_uses_the_last_cycles():
    t = spur_time(cycles=6)
    disturbance = np.where(t < 2 * TREF, 0.3 * np.cos(2 * np.pi * (F0 + FREF) * t), 0.0)
    v = np.cos(2 * np.pi * F0 * t) + 0.001 * np.cos(2 * np.pi * (F0 - FREF) * t) + disturbance
    assert measure.spur_dbc(t, v, cycles=4) == pytest.approx(-60.0, abs=0.3)
    assert measure.spur_dbc(t, v) > -30


@pytest.mark.parametrize("case", ["empty", "short", "nan", "too_many", "ratio", "coarse"])
def test_spur_rejects_garbled_input(case):
    t = spur_time(cycles=2)
    v = np.cos(2 * np.pi * F0 * t)
    arguments = {}
    if case == "empty":
        t, v = np.array([]), np.array([])
    elif case == "short":
        keep = t < 0.8 * TREF
        t, v = t[keep], v[keep]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "too_many":
        arguments["cycles"] = 3
    elif case == "ratio":
        arguments["f0"] = 2.4e9
    elif case == "coarse":
        t = np.linspace(0, 2 * TREF, 20)
        v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, **arguments)


# DETERMINISTIC JITTER

def test_dj_of_a_known_pattern():
    pattern = np.tile(np.array([1.0, -1.0, -1.0, 1.0]) * 2.5 * PS, 8)
    edges = 2e-9 + T0 * np.arange(pattern.size) + pattern
    assert measure.dj_pp(edges, T0) == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert measure.dj_pp(edges) == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_dj_with_a_given_period_keeps_a_frequency_error():
    edges = 1e-9 + (T0 + 0.1 * PS) * np.arange(33)
    assert measure.dj_pp(edges, T0) == pytest.approx(3.2 * PS, abs=1e-3 * PS)
    assert measure.dj_pp(edges) == pytest.approx(0.0, abs=1e-3 * PS)


def test_dj_of_a_single_late_edge_either_end():
    for position in (1, 30):
        edges = T0 * np.arange(32)
        edges[position] += 4 * PS
        assert measure.dj_pp(edges, T0) == pytest.approx(4 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("edges, period", [
    ([], T0),
    ([0.0, T0], T0),
    (np.delete(T0 * np.arange(10), 4), T0),
    (T0 * np.arange(10), -T0),
    (np.append(T0 * np.arange(9), float("nan")), T0),
])
def test_dj_rejects_garbled_input(edges, period):
    with pytest.raises(ValueError):
        measure.dj_pp(edges, period)
