import numpy as np
import pytest

from aalu import injfit

PERIOD = 400e-12


def sine_transfer(errors, c, alpha, lock=0.0):
    """Net step c + r(e), with r a sine of slope alpha at its zero, restoring about lock."""
    amplitude = alpha * PERIOD / (4 * np.pi)
    return c + amplitude * np.sin(4 * np.pi * (np.asarray(errors) - lock) / PERIOD)


def spread_errors(count=24, seed=3):
    return np.random.default_rng(seed).uniform(-PERIOD / 2, PERIOD / 2, count)


# NET STEP FIT

def test_fit_recovers_fixed_step_and_restoring_sine():
    errors = spread_errors()
    fit = injfit.fit_transfer(errors, sine_transfer(errors, 12e-12, 0.8, lock=30e-12), PERIOD)
    figures = injfit.transfer_figures(fit)
    r_max = 0.8 * PERIOD / (4 * np.pi)
    assert fit["c"] == pytest.approx(12e-12, abs=1e-15)
    assert fit["rms"] < 1e-15
    assert figures["alpha"] == pytest.approx(0.8, rel=0.05)
    assert figures["r_max"] == pytest.approx(r_max, rel=1e-4)
    assert figures["lock_margin"] == pytest.approx(r_max - 12e-12, rel=1e-4)
    assert figures["lock_slope"] == pytest.approx(0.8 * np.sqrt(1 - (12e-12 / r_max) ** 2), rel=0.05)


def test_stable_null_is_on_the_rising_side():
    # With s = c + A sin(x), the null where s rises lies at x = -asin(c / A).
    errors = spread_errors()
    fit = injfit.fit_transfer(errors, sine_transfer(errors, 10e-12, 0.9), PERIOD)
    amplitude = 0.9 * PERIOD / (4 * np.pi)
    expected = -np.arcsin(10e-12 / amplitude) * PERIOD / (4 * np.pi)
    assert injfit.transfer_figures(fit)["lock_error"] == pytest.approx(expected, abs=0.2e-12)


def test_retarding_fixed_step_keeps_its_sign():
    errors = spread_errors()
    fit = injfit.fit_transfer(errors, sine_transfer(errors, -15e-12, 0.9), PERIOD)
    figures = injfit.transfer_figures(fit)
    assert fit["c"] == pytest.approx(-15e-12, abs=1e-15)
    assert figures["lock_margin"] == pytest.approx(0.9 * PERIOD / (4 * np.pi) - 15e-12, rel=1e-4)


def test_slope_is_taken_at_the_stable_null_when_the_two_differ():
    # A second harmonic makes the two nulls unequal; the stable one is where s rises.
    def transfer(e):
        x = 4 * np.pi * np.asarray(e) / PERIOD
        return 5e-12 + 20e-12 * np.sin(x) + 6e-12 * np.sin(2 * x)

    errors = spread_errors(40)
    fit = injfit.fit_transfer(errors, transfer(errors), PERIOD)
    grid = np.linspace(-PERIOD / 4, PERIOD / 4, 200001)
    values = transfer(grid)
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    falling = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    step = grid[1] - grid[0]
    stable = (values[rising[0] + 1] - values[rising[0]]) / step
    unstable = -(values[falling[0] + 1] - values[falling[0]]) / step
    assert abs(stable - unstable) > 0.1
    assert injfit.transfer_figures(fit)["lock_slope"] == pytest.approx(stable, rel=0.05)


def test_slope_of_a_sawtooth_is_read_from_the_points():
    # A full reset gives s = e - e0 folded, slope 1, which a short Fourier series misses.
    errors = spread_errors(24)
    advances = injfit.wrap(errors - 20e-12, PERIOD / 2)
    fit = injfit.fit_transfer(errors, advances, PERIOD)
    assert injfit.transfer_figures(fit)["lock_slope"] == pytest.approx(1.0, abs=0.02)


def test_no_lock_when_the_fixed_step_beats_the_pull():
    errors = spread_errors()
    fit = injfit.fit_transfer(errors, sine_transfer(errors, 30e-12, 0.6), PERIOD)
    figures = injfit.transfer_figures(fit)
    assert figures["lock_margin"] == pytest.approx(0.6 * PERIOD / (4 * np.pi) - 30e-12, rel=1e-3)
    assert figures["lock_margin"] < 0
    assert figures["lock_slope"] == 0.0


def test_fit_rejects_bad_input():
    errors = spread_errors()
    steps = sine_transfer(errors, 5e-12, 0.5)
    with pytest.raises(ValueError):
        injfit.fit_transfer(errors[:6], steps[:6], PERIOD)
    with pytest.raises(ValueError):
        injfit.fit_transfer(errors, steps[:-1], PERIOD)
    garbled = steps.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        injfit.fit_transfer(errors, garbled, PERIOD)
    with pytest.raises(ValueError):
        injfit.fit_transfer(np.full(12, 20e-12), np.zeros(12), PERIOD)
    with pytest.raises(ValueError):
        injfit.fit_transfer(errors, steps, 0.0)


# PHASE STEPS FROM WAVEFORMS

def ring_with_injections(shifts, errors, width=80e-12, gap=2.0e-9):
    """A sine ring whose crossings jump by -shift at each release, and an inj_b gate on 2.5 V."""
    dt = 1e-12
    t = np.arange(0, 3e-9 + gap * len(shifts), dt)
    offset = np.zeros_like(t)
    gate = np.full_like(t, 2.5)
    phase = 0.0
    widths = np.broadcast_to(width, (len(shifts),))
    for k, (shift, error) in enumerate(zip(shifts, errors)):
        # place the release so the free-running crossing comes error after it
        nominal = 2.4e-9 + k * gap
        crossing = phase + PERIOD * np.ceil((nominal - phase) / PERIOD)
        release = crossing - error
        gate[(t >= release - widths[k]) & (t < release)] = 0.0
        offset[t >= release] -= shift
        phase -= shift
    ring = np.sin(2 * np.pi * (t - offset) / PERIOD)
    return t, ring, gate, np.full_like(t, 2.5)


def test_points_read_the_error_and_the_advance_with_their_signs():
    shifts = [20e-12, -8e-12, 35e-12]
    errors = [50e-12, -70e-12, 10e-12]
    t, ring, gate, supply = ring_with_injections(shifts, errors)
    found, advances, widths, periods = injfit.injection_points(t, ring, gate, supply)
    assert found == pytest.approx(errors, abs=1e-12)
    assert advances == pytest.approx(shifts, abs=0.5e-12)
    assert widths == pytest.approx([80e-12] * 3, abs=2e-12)
    assert periods == pytest.approx([PERIOD] * 3, rel=1e-3)


def test_a_drifting_width_fails_the_code():
    count = 10
    shifts = np.full(count, 10e-12)
    errors = np.linspace(-80e-12, 80e-12, count)
    t, ring, gate, supply = ring_with_injections(shifts, errors, width=np.linspace(110e-12, 60e-12, count))
    with pytest.raises(ValueError, match=r"runs from 1(09|10) to (59|60) ps"):
        injfit.analyse(t, ring, gate, supply)


def test_points_fail_without_an_injection():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        injfit.injection_points(t, np.sin(2 * np.pi * t / PERIOD), np.full_like(t, 2.5), np.full_like(t, 2.5))


def test_odd_widths_are_dropped():
    errors, advances, widths = injfit.common_width([1, 2, 3, 4], [5, 6, 7, 8], [98e-12, 60e-12, 61e-12, 59e-12])
    assert list(errors) == [2, 3, 4]
    assert list(advances) == [6, 7, 8]
    with pytest.raises(ValueError):
        injfit.common_width([], [], [])


# TRACK CODE

def code_figures(margin, slope, c, rms=1.0):
    return {"lock_margin_ps": margin, "lock_slope": slope, "c_ps": c, "fit_rms_ps": rms}


def test_track_code_takes_the_least_fixed_step_among_passing_codes():
    first = {0: code_figures(9, 0.6, 12), 1: code_figures(15, 0.7, -6), 2: code_figures(20, 0.4, 1)}
    assert injfit.track_code(first) == 1
    second = {0: code_figures(15, 0.7, -6), 1: code_figures(9, 0.6, 12), 2: code_figures(20, 0.4, 1)}
    assert injfit.track_code(second) == 0


def test_track_code_skips_an_unstable_slope():
    figures = {0: code_figures(9, 0.6, 12), 1: code_figures(40, 2.3, 2)}
    assert injfit.track_code(figures) == 0


def test_track_code_skips_a_slope_over_the_bound_in_both_orders():
    first = {0: code_figures(30, 1.6, 1), 1: code_figures(20, 1.4, 9)}
    assert injfit.track_code(first) == 1
    second = {0: code_figures(20, 1.4, 9), 1: code_figures(30, 1.6, 1)}
    assert injfit.track_code(second) == 0


def test_track_code_falls_back_to_the_nearest_miss():
    first = {0: code_figures(6, 0.45, 20), 1: code_figures(7, 0.3, 15)}
    assert injfit.track_code(first) == 0
    second = {0: code_figures(7, 0.3, 15), 1: code_figures(6, 0.45, 20)}
    assert injfit.track_code(second) == 1


def test_track_code_falls_back_to_the_slope_nearest_its_bound():
    # every slope a little over the bound, as at ff with the bias block's 110 uA
    first = {1: code_figures(98, 1.567, -9), 2: code_figures(88, 1.503, -20), 3: code_figures(60, 1.592, -55)}
    assert injfit.track_code(first) == 2
    second = {3: code_figures(60, 1.592, -55), 2: code_figures(88, 1.503, -20), 1: code_figures(98, 1.567, -9)}
    assert injfit.track_code(second) == 2


def test_track_code_fallback_breaks_a_tie_on_the_fixed_step():
    first = {0: code_figures(5, 0.8, 12), 1: code_figures(5, 1.0, -3)}
    assert injfit.track_code(first) == 1
    second = {0: code_figures(5, 1.0, -3), 1: code_figures(5, 0.8, 12)}
    assert injfit.track_code(second) == 0


# WIDTH LAW

def test_exponential_law_recovers_tau():
    widths = np.array([50e-12, 90e-12, 140e-12, 200e-12])
    alphas = 1 - np.exp(-widths / 60e-12)
    law = injfit.fit_width_law(widths, alphas, PERIOD)
    assert law["exponential"]["tau"] == pytest.approx(60e-12, rel=0.01)
    assert law["exponential"]["rms"] < 1e-3
    assert law["best"] in ("exponential", "offset", "amplitude")


def test_width_law_rejects_bad_input():
    with pytest.raises(ValueError):
        injfit.fit_width_law([50e-12], [0.5], PERIOD)
    with pytest.raises(ValueError):
        injfit.fit_width_law([50e-12, 0.0], [0.5, 0.6], PERIOD)


# REFERENCE

def test_reference_intervals_are_seeded_and_bounded():
    edges = injfit.reference_edges(30e-9)
    intervals = np.diff(edges)
    assert np.all(intervals <= 5 * PERIOD)
    assert np.all(intervals >= 4.5 * PERIOD)
    assert np.ptp(intervals) > PERIOD / 4
    assert np.array_equal(edges, injfit.reference_edges(30e-9))
    text = injfit.pulse_source("Vref", "src", edges[:2], 0, 1.2, 1e-9, 50e-12)
    assert text.startswith("Vref src 0 PWL(")
    assert text.count("\n+ ") == 1 + 4 * 2 + 1


def test_gate_source_is_low_for_the_width():
    text = injfit.pulse_source("Vgate", "gate_src", [2e-9], 2.5, 0, 100e-12, 40e-12)
    points = [line.split()[1:] for line in text.splitlines()[1:-1]]
    times = [float(t) for t, _ in points]
    levels = [float(v) for _, v in points]
    assert levels == [2.5, 2.5, 0.0, 0.0, 2.5]
    assert times[3] - times[1] == pytest.approx(100e-12)
    assert times[2] - times[1] == pytest.approx(40e-12)


# CORNER RESULT

def fake_code(margin, slope, c, width, alpha):
    figures = code_figures(margin, slope, c)
    figures.update({"width_ps": width, "alpha": alpha, "period_ps": 400.0, "r_max_ps": margin + abs(c),
                    "points": 14, "ring_ma": 5.9})
    return figures


@pytest.mark.parametrize("miss", [injfit.NoInjection("1 usable injections"),
                                  injfit.UnsteadyWidth("only 6 pulses within 10% of the median width")])
def test_a_code_that_misses_is_listed_and_skipped(monkeypatch, tmp_path, miss):
    results = {0: None, 1: fake_code(30, 1.0, 6, 100, 0.9), 2: fake_code(50, 1.3, -20, 150, 1.1)}

    def code_transfer(workdir, code, corner, band, vtune, driver, currents=None):
        if results[code] is None:
            raise miss
        return results[code]

    monkeypatch.setattr(injfit, "code_transfer", code_transfer)
    result = injfit.phase_transfer("tt", tmp_path, 1, (0, 1, 2), {"band": 35, "vtune": 1.4})
    assert result["missed"] == {0: str(miss)}
    assert result["track_code"] == 1
    assert result["lock_margin_ps"] == 30
    assert injfit.figures(result)["missed_pw0"] == 1


def test_a_width_that_drifts_over_the_train_is_refused():
    period = 400e-12
    errors = np.linspace(-0.2, 0.2, 14) * period
    widths = np.array([67, 62, 52, 44, 38, 34, 31, 29, 27, 28, 30, 27, 30, 28]) * 1e-12
    kept = injfit.common_width(errors, errors * 0.5, widths)[0]
    assert kept.size < 1 + 2 * injfit.HARMONICS + 3


def test_no_code_injecting_fails(monkeypatch, tmp_path):
    def code_transfer(workdir, code, corner, band, vtune, driver, currents=None):
        raise injfit.NoInjection("the switch gate never fell through vdda/2")

    monkeypatch.setattr(injfit, "code_transfer", code_transfer)
    with pytest.raises(ValueError):
        injfit.phase_transfer("tt", tmp_path, 1, (0, 1), {"band": 35, "vtune": 1.4})
