import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from aalu import injfit, model, tdc

PERIOD = 1 / 2.5e9
BAND = 32
CODE = 31          # 1.5 V on the test DAC, where band 32 runs exactly at 16 fref


def sine(alpha):
    """Sine and cosine terms of a restoring step alpha T / (4 pi) sin(4 pi e / T)."""
    return [[alpha * PERIOD / (4 * math.pi), 0.0]] * 4, [[0.0, 0.0]] * 4


def measured(advance, sines, cosines, count=96):
    """Phase-transfer points of a fitted transfer, evenly over the fold."""
    errors = [-PERIOD / 4 + k * PERIOD / 2 / count for k in range(count)]
    return errors, [model.net_step(e, PERIOD, advance, sines, cosines) for e in errors]


def synthetic(alpha=0.8, **changes):
    """A hand-made parameter set: band 32 at 1.5 V is exactly 2.5 GHz, bands 1.5% apart.

    Its phase-transfer points lie on its own fit unless they are given.
    """
    rows = []
    for band in range(64):
        middle = 2.5e9 * 1.015 ** (band - BAND)
        rows.append([middle * 0.985, middle, middle * 1.015])
    values = dict(
        corner="tt", ring_vtunes=[1.0, 1.5, 2.0], ring_table_hz=rows,
        dac_vtune=[1.0 + code / 62 for code in range(64)], dac_pole_hz=3.4e6, tdc_stage_s=41e-12,
        pulse_width_s=[60e-12, 120e-12, 170e-12, 220e-12], advance_s=[0.0] * 4,
        transfer_sin=sine(alpha)[0], transfer_cos=sine(alpha)[1], alpha=[alpha] * 4, fit_rms_s=[1e-12] * 4,
        point_period_s=[PERIOD] * 4, point_errors_s=None, point_steps_s=None, tau_s=100e-12,
        law_rms=0.4, track_pw=0, injection_delay_s=0.5e-9,
        window_lag_s=0.175e-9, window_a_extra_s=0.0, window_b_extra_s=0.0, release_s=1.2e-9,
        ring_jitter_s=0.0, source="hand-made for tests",
    )
    values.update(changes)
    points = [measured(*terms) for terms in zip(values["advance_s"], values["transfer_sin"], values["transfer_cos"])]
    for name, index in (("point_errors_s", 0), ("point_steps_s", 1)):
        if values[name] is None:
            values[name] = [point[index] for point in points]
    return model.CornerParams(**values)


def pins(**changes):
    values = {"band": BAND, "code": CODE, "hold": 0, "inj_en": 1, "pw": 0, "div_rst": 0, "div_arm": 0,
              "swallow": 0, "analog_en": 1, "even": 0, "tdc_dither": 0}
    values.update(changes)
    return values


def framed(cycle, **changes):
    """Pins of a cycle counted from an odd one, the dither word stepped once a frame."""
    return pins(even=cycle % 2, tdc_dither=model.frame_code(cycle), **changes)


def settled(params, **options):
    plant = model.Plant(params, **options)
    plant.vtune = params.dac_vtune[CODE]
    return plant


def run(plant, cycles, **changes):
    outputs = []
    for cycle in range(cycles):
        outputs.append(plant.step(framed(cycle, **changes)))
    return outputs


# PHASE TRANSFER

def test_net_step_known_answer_and_sign():
    # advance positive for a late ring, and a cosine term shifts the null
    reach = 0.8 * PERIOD / (4 * math.pi)
    sines, cosines = [reach, 0.0], [0.0, 0.0]
    assert model.net_step(PERIOD / 8, PERIOD, 0.0, sines, cosines) == pytest.approx(reach)
    assert model.net_step(-PERIOD / 8, PERIOD, 0.0, sines, cosines) == pytest.approx(-reach)
    assert model.net_step(0.0, PERIOD, 3e-12, sines, [2e-12, 0.0]) == pytest.approx(5e-12)
    assert model.net_step(PERIOD / 8, PERIOD, 0.0, [0.0, 4e-12], cosines) == pytest.approx(0.0, abs=1e-20)


def test_step_repeats_every_half_period():
    for error in (-90e-12, 13e-12, 150e-12):
        first = model.net_step(error, PERIOD, 20e-12, [25e-12, 3e-12], [-4e-12, 1e-12])
        second = model.net_step(error + PERIOD / 2, PERIOD, 20e-12, [25e-12, 3e-12], [-4e-12, 1e-12])
        assert second == pytest.approx(first, abs=1e-18)


def test_lock_margin_and_slope_known_answer():
    params = synthetic(advance_s=[20e-12] * 4)
    reach = 0.8 * PERIOD / (4 * math.pi)
    margin, slope = params.lock_window(0, PERIOD)
    assert margin == pytest.approx(reach - 20e-12, rel=1e-3)
    assert slope == pytest.approx(0.8 * math.sqrt(1 - (20e-12 / reach) ** 2), rel=1e-2)
    retard = synthetic(advance_s=[-20e-12] * 4)
    assert retard.lock_window(0, PERIOD)[0] == pytest.approx(margin, rel=1e-3)
    assert synthetic(advance_s=[30e-12] * 4).lock_window(0, PERIOD) == (pytest.approx(reach - 30e-12, rel=1e-3), 0.0)


def test_width_law_does_not_scale_the_measured_transfer():
    for tau in (1e-12, 100e-12):
        params = synthetic(alpha=0.3, tau_s=tau)
        assert params.step(PERIOD / 8, PERIOD, 2) == pytest.approx(0.3 * PERIOD / (4 * math.pi), rel=1e-3)


def sawtooth(slope, count=24, rise=140e-12):
    """Points of a sawtooth that rises at slope through zero over rise and falls over the rest of the fold."""
    errors = [-PERIOD / 4 + (k + 0.5) * PERIOD / 2 / count for k in range(count)]
    fall = PERIOD / 2 - rise
    steps = [slope * e if abs(e) <= rise / 2 else slope * rise / 2 * (1 - 2 * (abs(e) - rise / 2) / fall)
             * (1 if e > 0 else -1) for e in errors]
    return errors, steps


def sawtooth_params(slope, **changes):
    errors, steps = sawtooth(slope, **changes)
    fit = injfit.fit_transfer(errors, steps, PERIOD)
    return synthetic(advance_s=[fit["c"]] * 4, transfer_sin=[fit["sin"]] * 4, transfer_cos=[fit["cos"]] * 4,
                     point_errors_s=[errors] * 4, point_steps_s=[steps] * 4), fit


def test_rising_costs_pool_violators():
    assert model.rising_costs([1.0, 3.0, 2.0, 4.0]) == [0.0, 0.0, 0.0, 0.5, 0.5]
    assert model.rising_costs([4.0, 2.0]) == [0.0, 0.0, 2.0]
    assert model.rising_costs([2.0, 4.0]) == [0.0, 0.0, 0.0]


def test_split_fold_gives_a_rising_and_a_falling_arc():
    errors, steps = sawtooth(1.2)
    rising, falling = model.split_fold(errors, steps, PERIOD / 2)
    assert rising[0][1] < 0 < rising[-1][1]
    assert max(v for _, v in rising + falling) == max(steps) and min(v for _, v in rising + falling) == min(steps)
    assert all(b[0] > a[0] and b[1] >= a[1] for a, b in zip(rising, rising[1:]))
    assert all(b[0] > a[0] and b[1] <= a[1] for a, b in zip(falling, falling[1:]))
    assert len(rising) + len(falling) == len(errors)


def test_stray_point_in_the_fold_leaves_one_null():
    errors, steps = sawtooth(1.2)
    stray = list(steps)
    fall = min(range(len(errors)), key=lambda k: abs(errors[k] - 88e-12))
    stray[fall] = -stray[fall]
    table = model.transfer_table(errors, stray, PERIOD)
    rising = [k for k in range(len(table)) if table[k] < 0 <= table[(k + 1) % len(table)]]
    assert len(rising) == 1
    assert model.transfer_window(lambda e: model.table_step(table, e, PERIOD), PERIOD)[1] == pytest.approx(1.2, rel=0.02)


@pytest.mark.parametrize("slope", [1.2, 0.6])
def test_transfer_takes_the_points_slope_at_the_null_and_their_window(slope):
    params, fit = sawtooth_params(slope)
    errors, steps = sawtooth(slope)
    fit_margin, fit_slope = model.transfer_window(lambda e: params.fit_step(e, PERIOD, 0), PERIOD)
    # the two-harmonic fit misses the sawtooth's slope, which the check needs to see
    assert abs(fit_slope / slope - 1) > 0.15
    margin, model_slope = params.lock_window(0, PERIOD)
    assert model_slope == pytest.approx(slope, rel=0.02)
    assert margin == pytest.approx(min(max(steps), -min(steps)), abs=0.05e-12)
    assert params.bench_window(0) == (pytest.approx(max(steps)), pytest.approx(slope, rel=0.02))
    assert abs(fit_margin - max(steps)) > 1e-12
    assert model.stable_error(params, PERIOD, 0) == pytest.approx(0.0, abs=0.2e-12)


def test_transfer_follows_a_smooth_curve():
    errors, steps = measured(10e-12, [40e-12, 5e-12], [0.0, -6e-12], count=24)
    table = model.transfer_table(errors, steps, PERIOD)
    for error in (-93e-12, -41e-12, 3e-12, 58e-12, 97e-12):
        expected = model.net_step(error, PERIOD, 10e-12, [40e-12, 5e-12], [0.0, -6e-12])
        assert model.table_step(table, error, PERIOD) == pytest.approx(expected, abs=1.5e-12)


def bent(count=12):
    """Uneven points of a transfer that bends through its null, rising 0.9 to 1.5 in slope, then folds."""
    errors = [-PERIOD / 4 + (k + 0.3 + 0.4 * (k % 3 == 1)) * PERIOD / 2 / count for k in range(count)]
    rise = 120e-12

    def step(e):
        if abs(e + 10e-12) <= rise / 2:
            x = e + 10e-12
            return 1.2 * x + 2.5e9 * x * x - 6e-12
        top = 1.2 * rise / 2 + 2.5e9 * (rise / 2) ** 2 - 6e-12
        bottom = -1.2 * rise / 2 + 2.5e9 * (rise / 2) ** 2 - 6e-12
        reach = (e + 10e-12 - rise / 2) % (PERIOD / 2) / (PERIOD / 2 - rise)
        return top + (bottom - top) * reach
    return errors, [step(e) for e in errors]


@pytest.mark.parametrize("count", [12, 9])
def test_transfer_keeps_the_five_point_slope_at_the_null(count):
    errors, steps = bent(count)
    fit = injfit.fit_transfer(errors, steps, PERIOD)
    params = synthetic(advance_s=[fit["c"]] * 4, transfer_sin=[fit["sin"]] * 4, transfer_cos=[fit["cos"]] * 4,
                       point_errors_s=[errors] * 4, point_steps_s=[steps] * 4)
    _, bench_slope = params.bench_window(0)
    _, model_slope = params.lock_window(0, PERIOD)
    assert abs(model_slope / bench_slope - 1) <= 0.03
    # the table alone, without the bench's slope, takes the parabola's own at its null
    table = model.transfer_table(errors, steps, PERIOD)
    _, table_slope = model.transfer_window(lambda e: model.table_step(table, e, PERIOD), PERIOD)
    assert abs(table_slope / bench_slope - 1) <= 0.03


def test_transfer_is_monotone_between_neighbouring_points():
    errors, steps = bent()
    table = model.transfer_table(errors, steps, PERIOD)
    rising, falling = model.split_fold(errors, steps, PERIOD / 2)
    for arc, sign in ((rising, 1), (falling, -1)):
        for (start, low), (stop, high) in zip(arc, arc[1:]):
            grid = np.linspace(start, stop, 41)
            values = [model.table_step(table, e, PERIOD) for e in grid]
            assert all(sign * (b - a) >= -1e-15 for a, b in zip(values, values[1:]))
            assert min(low, high) - 1e-15 <= min(values) and max(values) <= max(low, high) + 1e-15


def test_transfer_follows_a_given_null_slope():
    errors, steps = bent()
    for slope in (1.0, 1.4):
        table = model.transfer_table(errors, steps, PERIOD, null_slope=slope)
        _, found = model.transfer_window(lambda e: model.table_step(table, e, PERIOD), PERIOD)
        assert found == pytest.approx(slope, rel=0.01)


def test_monotone_values_pool_violators_either_way():
    assert model.monotone_values([1.0, 3.0, 2.0, 4.0]) == [1.0, 2.5, 2.5, 4.0]
    assert model.monotone_values([4.0, 2.0, 3.0, 1.0], rising=False) == [4.0, 2.5, 2.5, 1.0]
    assert model.monotone_values([2.0, 1.0]) == [1.5, 1.5]


def test_code_that_never_switched_steps_nothing():
    assert model.transfer_table([], [], PERIOD) == [0.0] * model.TABLE_POINTS


def test_transfer_advances_a_late_ring_and_retards_an_early_one():
    params, _ = sawtooth_params(1.2)
    assert params.step(5e-12, PERIOD, 0) == pytest.approx(6e-12, rel=0.02)
    assert params.step(-5e-12, PERIOD, 0) == pytest.approx(-6e-12, rel=0.02)
    # the same fraction of a slower ring's period gives the same step
    assert params.step(5.5e-12, PERIOD * 1.1, 0) == pytest.approx(params.step(5e-12, PERIOD, 0), rel=1e-3)


def test_transfer_does_not_depend_on_the_order_of_the_points():
    params, _ = sawtooth_params(1.2)
    errors, steps = params.point_errors_s[0], params.point_steps_s[0]
    reverse = dataclasses.replace(params, point_errors_s=[errors[::-1]] * 4, point_steps_s=[steps[::-1]] * 4)
    for error in (-80e-12, -3e-12, 4e-12, 60e-12):
        assert reverse.step(error, PERIOD, 0) == pytest.approx(params.step(error, PERIOD, 0), abs=1e-18)


@pytest.mark.parametrize("changes", [
    {"point_errors_s": [[]] * 4, "point_steps_s": [[]] * 4},
    {"point_steps_s": [[0.0] * 95] * 4},
    {"point_errors_s": [[float("nan")] * 96] * 4},
    {"point_steps_s": [["fast"] * 96] * 4},
    {"point_errors_s": [[-PERIOD / 4 + k * 1e-12 for k in range(7)]] * 4, "point_steps_s": [[0.0] * 7] * 4},
    {"point_errors_s": [[PERIOD / 3] * 96] * 4},
    {"point_period_s": [0.0] * 4},
    {"point_errors_s": [[0.0] * 96] * 3},
])
def test_missing_or_garbled_points_fail(changes):
    with pytest.raises(model.ParameterError):
        synthetic(**changes).check()


def test_points_file_without_points_fails(tmp_path):
    path = tmp_path / "model_tt.json"
    synthetic().to_json(path)
    data = json.loads(path.read_text())
    del data["point_steps_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.CornerParams.from_json(path)


def test_advance_locks_a_slow_ring_and_not_a_fast_one():
    params = synthetic(advance_s=[20e-12] * 4)
    period, error = model.locked_error(params, BAND, CODE, fnat_scale=1 / 1.003)
    drift = 16 * period - model.REFERENCE_S
    assert drift > 0
    assert params.step(error, period, 0) == pytest.approx(drift, abs=1e-16)
    with pytest.raises(model.ParameterError):
        model.locked_error(params, BAND, CODE, fnat_scale=1.003)


def test_phase_step_response_decays_by_the_fraction():
    params = synthetic(alpha=0.5)
    delays = model.phase_step_response(params, BAND, CODE, 1e-12, 6)
    moved = [d - delays[0] for d in delays]
    # a late reference shortens the delay first, then each injection removes half of the rest
    assert moved[1] == pytest.approx(-1e-12)
    assert moved[2] == pytest.approx(-0.5e-12, rel=0.01)
    assert moved[3] == pytest.approx(-0.25e-12, rel=0.02)
    assert model.phase_step_response(params, BAND, CODE, -1e-12, 3)[1] - delays[0] == pytest.approx(1e-12)


def test_linear_step_of_a_sine_transfer():
    # the response departs from the linear one by alpha (1 - sin y / y) of the step, y = 4 pi x / T
    assert 30e-12 <= model.linear_step(synthetic(alpha=0.5), BAND, CODE) <= 40e-12
    assert 20e-12 <= model.linear_step(synthetic(alpha=0.9), BAND, CODE) <= 30e-12


def test_agreement_known_answer_both_orders():
    first = [100e-12, 90e-12, 95e-12, 97.5e-12]
    second = [300e-12, 290e-12, 294e-12, 297.5e-12]
    assert model.agreement_pct(first, second, 10e-12) == pytest.approx(10.0)
    assert model.agreement_pct(second, first, 10e-12) == pytest.approx(10.0)
    assert model.agreement_pct(first, second, -10e-12) == pytest.approx(10.0)


def test_agreement_refuses_bad_input():
    with pytest.raises(ValueError):
        model.agreement_pct([0.0, 1.0], [0.0], 1e-12)
    with pytest.raises(ValueError):
        model.agreement_pct([0.0, float("nan")], [0.0, 1.0], 1e-12)
    with pytest.raises(ValueError):
        model.agreement_pct([0.0, 1.0], [0.0, 1.0], 0.0)


# PLANT

def test_ring_on_target_with_no_step_keeps_its_phase():
    plant = settled(synthetic(), start_phase_s=123e-12)
    errors = [out["phase_error_s"] for out in run(plant, 50, inj_en=0)]
    assert max(errors) - min(errors) < 1e-15
    assert errors[0] == pytest.approx(model.wrap(123e-12 - 0.5e-9, PERIOD))

    plant = settled(synthetic(), start_phase_s=0.5e-9)
    outputs = run(plant, 50)
    assert all(abs(out["net_step_s"]) < 1e-18 for out in outputs)
    assert all(abs(out["phase_error_s"]) < 1e-15 for out in outputs)


@pytest.mark.parametrize("scale, drift", [(1.001, -6.4e-12), (0.999, 6.4e-12)])
def test_free_ring_drifts_by_its_frequency_error(scale, drift):
    plant = settled(synthetic(), fnat_scale=scale)
    errors = [out["phase_error_s"] for out in run(plant, 80, inj_en=0)]
    steps = [model.wrap(b - a, PERIOD / scale) for a, b in zip(errors, errors[1:])]
    expected = 16 / (2.5e9 * scale) - model.REFERENCE_S
    assert expected == pytest.approx(drift, rel=0.002)
    assert all(step == pytest.approx(expected, abs=1e-16) for step in steps)


def test_half_period_fold_gives_two_lock_points():
    params = synthetic(advance_s=[5e-12] * 4)
    locks, phases = [], []
    for start in (0.5e-9 + 30e-12, 0.5e-9 + 230e-12):
        plant = settled(params, start_phase_s=start)
        out = run(plant, 200)[-1]
        locks.append(out["phase_error_s"])
        phases.append(out["lock_phase"])
        assert abs(out["net_step_s"]) < 1e-15
    assert abs(model.wrap(locks[1] - locks[0], PERIOD)) == pytest.approx(200e-12, abs=0.1e-12)
    assert sorted(phases) == [0, 1]


def test_slip_is_flagged_outside_the_lock_window_only():
    params = synthetic(advance_s=[5e-12] * 4)
    locked = run(settled(params, start_phase_s=0.5e-9), 100)
    assert not any(out["slipped"] for out in locked)
    drifting = run(settled(params, fnat_scale=1.02), 100)
    assert sum(out["slipped"] for out in drifting) > 10


def test_unstable_point_is_the_steepest_fall_in_either_order():
    table = [1.0, -1.0, -2.0, 2.0, 3.0, -3.0, -4.0, 4.0]
    assert model.unstable_fraction(table) == pytest.approx(-0.25 + 4.5 / 16)
    assert model.unstable_fraction(table[4:] + table[:4]) == pytest.approx(-0.25 + 0.5 / 16)
    assert model.unstable_fraction([1.0, 2.0, 3.0, 2.5]) == pytest.approx(-0.25 + 2 / 8)


def test_points_margin_is_the_nearer_edge_either_way():
    errors = [-PERIOD / 4 + k * PERIOD / 2 / 10 for k in range(10)]
    steps = [-70e-12, -40e-12, -10e-12, 10e-12, 30e-12, 50e-12, 20e-12, -20e-12, -50e-12, -60e-12]
    for sign in (1, -1):
        params = synthetic(point_errors_s=[errors] * 4, point_steps_s=[[sign * v for v in steps]] * 4)
        assert params.bench_window(0)[0] == pytest.approx(50e-12)


def test_slip_is_flagged_where_the_fold_falls_through_zero():
    # rises from -40 ps at -70 ps to +100 ps at +70 ps, then falls back, so the falling zero
    # lies at +112.9 ps and -87.1 ps rather than a quarter period from the null at -30 ps
    errors = [-PERIOD / 4 + k * PERIOD / 2 / 40 for k in range(40)]
    steps = [(-40e-12 + (e + 70e-12)) if abs(e) <= 70e-12
             else 100e-12 - 140e-12 * ((e if e > 0 else e + PERIOD / 2) - 70e-12) / 60e-12 for e in errors]
    params = synthetic(point_errors_s=[errors] * 4, point_steps_s=[steps] * 4)
    assert model.unstable_fraction(params.tables()[0]) * PERIOD == pytest.approx(112.9e-12 - PERIOD / 2, abs=0.3e-12)
    outputs = run(settled(params, fnat_scale=0.9995), 300, inj_en=0)
    flagged = [out["phase_error_s"] for out in outputs if out["slipped"]]
    assert len(flagged) >= 4
    for error in flagged:
        past = min((model.wrap(error - fold, PERIOD) for fold in (112.9e-12, -87.1e-12)), key=abs)
        assert 0 <= past < 3.5e-12


def aligned_plant(params, cycles=40):
    plant = settled(params, start_phase_s=0.5e-9)
    run(plant, 4, div_rst=1, div_arm=1)
    run(plant, cycles, div_arm=1)
    return plant


def captures(plant, frames, **changes):
    """capa and capb of frames from a locked, aligned plant, the odd cycles checked to leave them."""
    capa, capb = [], []
    for cycle in range(2 * frames):
        out = plant.step(framed(cycle, div_arm=1, **changes))
        if cycle % 2:
            capa.append(out["capa"])
            capb.append(out["capb"])
        elif capa:
            assert (out["capa"], out["capb"]) == (capa[-1], capb[-1])
    return capa, capb


def test_tdc_counts_each_window_at_its_frame_code():
    params = synthetic(window_a_extra_s=13e-12, window_b_extra_s=-7e-12)
    lengths_a, lengths_b = tdc.window_counts(*captures(aligned_plant(params), 200))
    ring = tdc.GatedRing(phase=model.TDC_PHASE)
    for frame, (count_a, count_b) in enumerate(zip(lengths_a, lengths_b), start=1):
        stage = ring.stage(params.tdc_stage_s, tdc.dither_code(frame))
        assert count_a == math.floor((2 * PERIOD + 13e-12) / stage + model.TDC_PHASE)
        assert count_b == math.floor((2 * PERIOD - 7e-12) / stage + model.TDC_PHASE)
    # 813 ps over 41 ps reads floor(19.83 + 0.6) at code 0 and floor(17.24 + 0.6) at code 31
    assert (lengths_a[31], lengths_a[30]) == (20, 17)


@pytest.mark.parametrize("fraction", [0.5, -0.25])
def test_d_follows_the_dither(fraction):
    # equal windows read D = 0 in every frame
    params = synthetic()
    assert tdc.correlate(*captures(aligned_plant(params), 64)) == [0] * 63

    # A longer by a fraction of a stage, one frame cycle of 32 codes
    params = synthetic(window_a_extra_s=fraction * 41e-12)
    d = tdc.correlate(*captures(aligned_plant(params), 33))
    assert np.mean(d) == pytest.approx(fraction, abs=0.1)
    assert set(d) == {math.floor(fraction), math.floor(fraction) + 1}


def test_a_window_across_a_reference_edge_keeps_its_length(monkeypatch):
    lengths = []
    window = tdc.GatedRing.window

    def measured_window(ring, length, *rest):
        lengths.append(length)
        return window(ring, length, *rest)

    monkeypatch.setattr(tdc.GatedRing, "window", measured_window)

    # a free ring 1.3% fast slides its windows through every place in the cycle
    params = synthetic(window_a_extra_s=13e-12, window_b_extra_s=13e-12)
    plant = settled(params, fnat_scale=1.013)
    run(plant, 4, div_rst=1)
    run(plant, 600, inj_en=0)
    period = PERIOD / 1.013
    assert len(lengths) > 500
    assert lengths == pytest.approx([2 * period + 13e-12] * len(lengths), abs=1e-15)


def test_endet_high_with_the_injection_inside_a_and_low_after_three_swallows():
    plant = aligned_plant(synthetic())
    assert all(out["endet"] for out in run(plant, 20, div_arm=1)[1::2])
    for _ in range(3):
        run(plant, 1, div_arm=1, swallow=1)
        run(plant, 1, div_arm=1)
    assert not any(out["endet"] for out in run(plant, 20, div_arm=1)[1::2])


def test_window_a_sees_the_injection_step():
    # an advance of 10 ps shortens A by 10 ps and leaves B, so D reads about -10 ps in counts
    params = synthetic(advance_s=[10e-12] * 4, alpha=0.8)
    plant = aligned_plant(params)
    plant.fnat_scale = 1 / (1 + 10e-12 / model.REFERENCE_S)
    capa, capb = [], []
    for cycle in range(800):
        out = plant.step(framed(cycle, div_arm=1))
        if cycle > 100 and cycle % 2:
            capa.append(out["capa"])
            capb.append(out["capb"])
    assert out["net_step_s"] == pytest.approx(10e-12, rel=0.01)
    d = np.mean(tdc.correlate(capa, capb))
    assert d == pytest.approx(-10e-12 / params.tdc_stage_s, abs=0.05)


def injection_lead(plant, cycles=400, **changes):
    """Time from the opening of window A's ring interval to the even injection, once the ring has locked."""
    outputs = run(plant, cycles, div_arm=1, **changes)
    lengths = []
    capa, capb = [], []
    for cycle in range(200):
        out = plant.step(framed(cycle, div_arm=1, **changes))
        if cycle % 2:
            capa.append(out["capa"])
            capb.append(out["capb"])
            lengths.append(out["endet"])
    return outputs[-1], lengths, np.mean(tdc.correlate(capa, capb))


@pytest.mark.parametrize("shift", [0.0, 0.5])
def test_windows_hold_the_injection_at_either_lock_point(shift):
    # a slow ring locks where each injection advances it by 10 ps, and window A must see that step
    params = synthetic(advance_s=[10e-12] * 4, alpha=0.8)
    plant = settled(params, start_phase_s=0.5e-9 + shift * PERIOD)
    plant.fnat_scale = 1 / (1 + 10e-12 / model.REFERENCE_S)
    run(plant, 40)
    run(plant, 4, div_rst=1, div_arm=1)
    last, endets, d = injection_lead(plant)
    assert all(endets)
    assert last["net_step_s"] == pytest.approx(10e-12, rel=0.01)
    assert d == pytest.approx(-10e-12 / params.tdc_stage_s, abs=0.05)


def test_the_two_lock_points_give_the_two_lock_phases_and_one_window_place():
    params = synthetic(advance_s=[5e-12] * 4)
    places, phases = [], []
    for shift in (0.0, 0.5):
        plant = settled(params, start_phase_s=0.5e-9 + 30e-12 + shift * PERIOD)
        run(plant, 100)
        run(plant, 4, div_rst=1, div_arm=1)
        outputs = run(plant, 100, div_arm=1)
        phases.append(outputs[-1]["lock_phase"])
        places.append(outputs[-1]["window_position"])
    assert sorted(phases) == [0, 1]
    # the injection and the period that its step takes lie inside the two periods of A
    assert 0 < places[0] <= 1
    assert places[0] == pytest.approx(places[1], abs=1e-6)


def test_lock_phase_is_sampled_at_every_injection():
    params = synthetic(advance_s=[5e-12] * 4)
    plant = settled(params, start_phase_s=0.5e-9)
    run(plant, 100)
    before = plant.step(pins(even=0))["lock_phase"]
    plant.shift_ring_phase(PERIOD / 2)
    assert plant.step(pins(even=0))["lock_phase"] == 1 - before


def test_swallow_moves_divclk_by_one_ring_period():
    plant = aligned_plant(synthetic())
    before = run(plant, 2, div_arm=1)[-1]["divclk_edges"]
    plant.step(pins(swallow=1, div_arm=1))
    after = run(plant, 2, div_arm=1, swallow=1)[-1]["divclk_edges"]
    assert len(before) == len(after) == 1
    assert after[0] - before[0] == pytest.approx(PERIOD, abs=1e-15)


def test_divstate_is_gray_coded():
    assert [model.gray(k) for k in range(5)] == [0, 1, 3, 2, 6]
    plant = aligned_plant(synthetic())
    states = [out["divstate"] for out in run(plant, 4, div_arm=1)]
    assert all(0 <= state < 16 for state in states)


def test_standby_holds_vtune_and_the_tdc_phase():
    plant = aligned_plant(synthetic())
    run(plant, 40, code=50, div_arm=1)
    held = plant.vtune
    capture = plant.capa
    outputs = run(plant, 20, code=50, hold=1, analog_en=0)
    assert all(out["divclk_edges"] == [] for out in outputs)
    assert plant.vtune == held and plant.capa == capture
    out = plant.step(pins(code=50, hold=1))
    assert out["fnat_hz"] > 0


def test_forced_divider_state_takes_the_next_power_up_only():
    low, high = model.Plant(synthetic(), seed=5), model.Plant(synthetic(), seed=5)
    low.divider_state, high.divider_state = 3, 11
    for plant in (low, high):
        run(plant, 2, analog_en=0)
        assert plant.divider_state in (3, 11)
        run(plant, 1)
        assert plant.divider_state is None
    # a forced state takes no random draw, so both plants go on alike
    assert low._random.getstate() == high._random.getstate()
    assert low._state != high._state


def test_ring_phase_shift_moves_the_next_edge_both_ways():
    plant = settled(synthetic())
    edge = plant._edge
    plant.shift_ring_phase(30e-12)
    assert plant._edge == pytest.approx(edge + 30e-12)
    plant.shift_ring_phase(-50e-12)
    assert plant._edge == pytest.approx(edge - 20e-12)


def test_filter_settles_with_its_pole():
    params = synthetic()
    plant = settled(params)
    plant.vtune = params.dac_vtune[0]
    plant.step(pins(code=63, inj_en=0))
    tau = 1 / (2 * math.pi * params.dac_pole_hz)
    expected = params.dac_vtune[63] + (params.dac_vtune[0] - params.dac_vtune[63]) * math.exp(-model.REFERENCE_S / tau)
    assert plant.vtune == pytest.approx(expected)


def test_stopped_reference_injects_nothing_but_divclk_runs():
    plant = aligned_plant(synthetic(advance_s=[20e-12] * 4))
    plant.reference_running = False
    outputs = run(plant, 4, div_arm=1)
    assert all(out["net_step_s"] == 0 for out in outputs)
    assert all(len(out["divclk_edges"]) == 1 for out in outputs)


def test_missing_pin_fails():
    plant = settled(synthetic())
    values = pins()
    del values["even"]
    with pytest.raises(model.ParameterError):
        plant.step(values)


def test_dither_pin_out_of_range_or_missing_fails():
    plant = settled(synthetic())
    for code in (32, -1):
        with pytest.raises(model.ParameterError):
            plant.step(pins(tdc_dither=code))
    values = pins()
    del values["tdc_dither"]
    with pytest.raises(model.ParameterError):
        plant.step(values)


# PARAMETER FILES

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_tt.json"
    synthetic().to_json(path)
    assert "generated" in json.loads(path.read_text())["comment"]
    assert model.CornerParams.from_json(path) == synthetic()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.CornerParams.from_json(tmp_path / "model_nokit.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"tdc_stage_s"', '"tdc_stage"'),
    lambda text: text.replace('"tau_s": 1e-10', '"tau_s": "fast"'),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "model_tt.json"
    synthetic().to_json(path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(model.ParameterError):
        model.CornerParams.from_json(path)


def test_short_ring_table_fails():
    with pytest.raises(model.ParameterError):
        synthetic(ring_table_hz=synthetic().ring_table_hz[:63]).check()


# NOISE ESTIMATE

def test_dac_transfer_moves_onto_the_bias_block_ends():
    bench = [1.10 + 0.017 * code + 0.002 * (code % 2) for code in range(64)]
    moved = model.dac_on_bias(bench, 1.00, 2.00)
    assert moved[0] == pytest.approx(1.00) and moved[-1] == pytest.approx(2.00)
    # the code steps keep their shape, scaled by the ratio of the spans
    scale = 1.00 / (bench[-1] - bench[0])
    assert moved[1] - moved[0] == pytest.approx((bench[1] - bench[0]) * scale)
    assert moved[2] - moved[1] == pytest.approx((bench[2] - bench[1]) * scale)
    with pytest.raises(model.ParameterError):
        model.dac_on_bias(bench, 2.00, 1.00)
    with pytest.raises(model.ParameterError):
        model.dac_on_bias(bench[::-1], 1.00, 2.00)


def test_reference_alters_set_the_ring_and_buffer_sources_only():
    lines = model.reference_alters({"ring": 90.3e-6, "buf": 110.5e-6, "pg": 95e-6})
    assert lines == ["alter iring dc = 9.0300e-05", "alter ibuf dc = 1.1050e-04"]
    assert model.reference_alters(None) == []
    with pytest.raises(ValueError):
        model.reference_alters({"ring": 1e-3})


def test_injection_transfers_at_the_band_edges():
    ring, reference = model.injection_transfers(np.array([1e3, 1 / (2 * model.REFERENCE_S)]), 0.5)
    assert ring[0] < 1e-6 and reference[0] == pytest.approx(1.0, rel=1e-3)
    assert ring[1] == pytest.approx(4 / 1.5 ** 2)
    assert reference[1] == pytest.approx(0.25 / 1.5 ** 2)


def test_reference_noise_meets_its_point_and_floor():
    assert model.reference_noise(np.array(100e3)) == pytest.approx(-130.0, abs=0.05)
    assert model.reference_noise(np.array(50e6)) == pytest.approx(-150.0, abs=0.05)
    assert model.reference_noise(np.array(10e3)) == pytest.approx(-110.0, abs=0.05)


def test_ring_timing_noise_of_white_sources():
    phases = np.linspace(0, 1, 32, endpoint=False)
    sensitivity = np.full(32, 2e-12 / 2e-15)
    frequencies = np.geomspace(1e4, 1e9, 51)
    densities = np.full((8, 51), 1e-22)
    f = np.array([1e5, 1e6])
    result = model.ring_timing_noise(f, phases, sensitivity, frequencies, densities)
    expected = 4 * (1e3) ** 2 * 1e-22 / (2 * np.pi * f) ** 2
    assert result == pytest.approx(expected)


def test_kick_responses_find_a_known_shift_of_either_sign():
    period = 400e-12
    time = np.arange(0, 30e-9, 1e-12)
    kicks = model.kick_times(period, 4e-9)[:4]
    shifts = np.array([1.5e-12, -0.7e-12, 0.3e-12, 2.0e-12])
    delay = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        delay[time > kick + model.KICK_WIDTH] += shift
    ring = np.sin(2 * np.pi * (time - delay) / period)
    phases, found = model.kick_responses(time, ring, kicks, period)
    assert found == pytest.approx(shifts, abs=0.02e-12)
    expected = [((k + model.KICK_WIDTH / 2) / period) % 1.0 for k in kicks]
    assert phases == pytest.approx(expected, abs=0.01)


def test_phase_average_weights_uneven_samples():
    phases = np.array([0.0, 0.1, 0.2, 0.5])
    assert model.phase_average(phases, np.ones(4)) == pytest.approx(1.0)
    # a ramp sampled unevenly still averages to its mean
    phases = np.array([0.05, 0.1, 0.3, 0.35, 0.8])
    values = np.sin(2 * np.pi * phases) + 2
    assert model.phase_average(phases, values) == pytest.approx(2.0, abs=0.15)
    assert model.phase_average(phases[::-1], values[::-1]) == pytest.approx(model.phase_average(phases, values))


def test_track_shift_read_from_rtl_and_missing_fails(tmp_path):
    path = tmp_path / "tracking.sv"
    path.write_text("module tracking #(parameter int TRACK_SHIFT   = 9) ();\nendmodule\n")
    assert model.track_shift(path) == 9
    path.write_text("module tracking ();\nendmodule\n")
    with pytest.raises(model.ParameterError):
        model.track_shift(path)


def test_track_bandwidth_known_answer():
    params = synthetic(dac_vtune=[1.0 + code * 0.0157 for code in range(64)])
    # 2^-7 code a count, 15.7 mV a code, 75 MHz/V, 6.4 ns / 2.5 GHz a hertz, 41 ps a count
    gain = 2 ** -7 * 0.0157 * 75e6 * 6.4e-9 / (2.5e9 * 41e-12)
    expected = gain / (2 * math.pi) * 78.125e6
    assert model.track_bandwidth(params, BAND, CODE, 7) == pytest.approx(expected, rel=1e-3)
    assert model.track_bandwidth(params, BAND, CODE, 8) == pytest.approx(expected / 2, rel=1e-3)


def test_noisy_ring_keeps_every_edge():
    # edges that the noise moves across a reference edge are neither lost nor counted twice
    plant = aligned_plant(synthetic(advance_s=[5e-12] * 4, ring_jitter_s=3e-12))
    times = []
    for cycle, out in enumerate(run(plant, 2000, div_arm=1)):
        assert not out["slipped"]
        times += [cycle * model.REFERENCE_S + edge for edge in out["divclk_edges"]]
    spacing = np.diff(times)
    assert np.all(np.abs(spacing - model.REFERENCE_S) < 50e-12)


def test_jitter_estimate_needs_a_steady_lock():
    params = synthetic(dac_vtune=[1.0 + code * 0.0157 for code in range(64)])
    isf = {"phases": np.linspace(0, 1, 32, endpoint=False), "sensitivity": np.full(32, 1e3)}
    frequencies = np.geomspace(1e4, 1e9, 51)
    noise = (frequencies, np.full((8, 51), 1e-22))
    dac = (frequencies, np.full(51, 1e-14))
    small = model.rj_estimate(params, isf, noise, dac, BAND, CODE, slope=0.5)
    large = model.rj_estimate(params, isf, noise, dac, BAND, CODE, slope=1.0)
    # a stronger pull removes more of the ring's own noise
    assert large["rms"]["ring"] < small["rms"]["ring"]
    assert small["rms"]["total"] ** 2 == pytest.approx(sum(small["rms"][name] ** 2 for name in
                                                           ("ring", "reference", "dac", "tdc")))
    for slope in (0.0, 2.0, 2.17):
        with pytest.raises(model.ParameterError):
            model.rj_estimate(params, isf, noise, dac, BAND, CODE, slope=slope)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_generated_transfer_follows_the_bench_at_the_null(corner):
    params = model.CornerParams.from_json(Path(__file__).parent / "cases" / f"model_{corner}.json")
    margin, slope = params.lock_window()
    bench_margin, bench_slope = params.bench_window()
    assert bench_slope > 0
    assert abs(slope / bench_slope - 1) <= 0.03
    assert abs(margin - bench_margin) <= 1e-12


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_generated_parameter_set_locks_at_its_null(corner):
    path = Path(__file__).parent / "cases" / f"model_{corner}.json"
    params = model.CornerParams.from_json(path)
    band, code = params.null()
    plant = model.Plant(params, seed=5)
    plant.vtune = params.dac_vtune[code]
    outputs = []
    for cycle in range(400):
        outputs.append(plant.step({"band": band, "code": code, "hold": 0, "inj_en": 1, "pw": params.track_pw,
                                   "div_rst": int(cycle < 4), "div_arm": 1, "swallow": 0, "analog_en": 1,
                                   "even": cycle % 2, "tdc_dither": model.frame_code(cycle)}))
    settled = outputs[100:]
    assert not any(out["slipped"] for out in settled)
    assert all(out["endet"] for out in settled[1::2])
    assert abs(settled[-1]["fnat_hz"] - 2.5e9) < 0.002 * 2.5e9
