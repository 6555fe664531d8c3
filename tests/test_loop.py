import numpy as np
import pytest

from aalu import loop

T0 = loop.T0
VDDD = 1.2


def square(time, edges_up, edges_down):
    """Logic level that rises at edges_up and falls at edges_down."""
    level = np.zeros_like(time)
    for up, down in zip(edges_up, edges_down):
        level[(time >= up) & (time < down)] = VDDD
    return level


# PHASE ERROR

def free_ring(first, count=12, period=T0):
    return first + period * np.arange(count)


def test_phase_error_known_quarter_cycle():
    ring = free_ring(0.05e-9)
    reference = 3.0e-9
    injection = 3.1e-9
    # the free ring's next edge after the reference is 50 ps + 8 * 400 ps - 3 ns = 250 ps late
    assert loop.phase_error_deg(ring, injection, reference, 150e-12) == pytest.approx(90.0, abs=1e-6)
    assert loop.phase_error_deg(ring, injection, reference, 350e-12) == pytest.approx(-90.0, abs=1e-6)


def test_phase_error_wraps_into_half_cycle():
    ring = free_ring(0.05e-9)
    # 250 ps against 10 ps is 240 ps late, which is 160 ps early
    assert loop.phase_error_deg(ring, 3.1e-9, 3.0e-9, 10e-12) == pytest.approx(-144.0, abs=1e-6)


def test_phase_error_needs_free_edges():
    with pytest.raises(loop.LoopError):
        loop.phase_error_deg(free_ring(0.05e-9, count=3), 3.1e-9, 3.0e-9, 0.0)


def test_wrap_both_signs():
    assert loop.wrap(250e-12, T0) == pytest.approx(-150e-12)
    assert loop.wrap(-250e-12, T0) == pytest.approx(150e-12)
    assert loop.wrap(100e-12, T0) == pytest.approx(100e-12)


# WINDOWS AND CAPTURES

def test_pulses_pair_rise_with_next_fall():
    time = np.linspace(0, 10e-9, 10001)
    level = square(time, [1e-9, 5e-9], [2e-9, 5.8e-9])
    pairs = loop.pulses(time, level, VDDD / 2)
    assert len(pairs) == 2
    assert pairs[0][1] - pairs[0][0] == pytest.approx(1e-9, abs=2e-12)
    assert pairs[1][1] - pairs[1][0] == pytest.approx(0.8e-9, abs=2e-12)


def capture_wave(time, change_times, sample_times):
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    state = np.zeros_like(time)
    for change in change_times:
        state = np.where(time >= change, 1 - state, state)
    wave["v(capa3)"] = state * VDDD
    wave["v(clk78)"] = square(time, sample_times, [t + 3e-9 for t in sample_times])
    return wave


def test_capture_margin_takes_the_least_of_unequal_margins():
    time = np.linspace(0, 40e-9, 40001)
    # margins of 2.5 ns before the first sample and 1.5 ns before the second, then the other order
    for changes, least in (([5.5e-9, 22.5e-9], 1.5e-9), ([6.5e-9, 21.5e-9], 1.5e-9)):
        wave = capture_wave(time, changes, [8e-9, 24e-9])
        margin = loop.capture_margin(time, wave, VDDD, after=0.0)
        assert margin == pytest.approx(least, abs=5e-12)


def test_capture_margin_without_changes_fails():
    time = np.linspace(0, 40e-9, 4001)
    wave = capture_wave(time, [], [8e-9, 24e-9])
    with pytest.raises(loop.LoopError):
        loop.capture_margin(time, wave, VDDD, after=0.0)


def test_waveforms_rejects_a_wrong_column_count(tmp_path):
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.tile([0.0, 1.0], (4, 3)))
    with pytest.raises(loop.LoopError):
        loop.waveforms(path)
