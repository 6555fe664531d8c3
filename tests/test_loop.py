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


def wrdata_rows(times, first_values):
    """wrdata rows of the loop's columns: each column's time and value, the first column given."""
    rows = []
    for time, value in zip(times, first_values):
        values = [value] + [float(k) for k in range(1, len(loop.COLUMNS))]
        rows.append([item for v in values for item in (time, v)])
    return np.array(rows)


def test_waveforms_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "loop.txt"
    np.savetxt(path, wrdata_rows([0.0, 1e-9, 1e-9, 3e-9], [0.1, 0.2, 0.7, 0.4]))
    time, wave = loop.waveforms(path)
    assert time.tolist() == [0.0, 1e-9, 3e-9]
    assert wave["v(ref)"].tolist() == [0.1, 0.7, 0.4]
    assert wave[loop.COLUMNS[-1]].tolist() == [float(len(loop.COLUMNS) - 1)] * 3


def test_waveforms_rejects_a_time_that_runs_back(tmp_path):
    path = tmp_path / "loop.txt"
    np.savetxt(path, wrdata_rows([0.0, 2e-9, 1e-9], [0.1, 0.2, 0.3]))
    with pytest.raises(loop.LoopError, match="runs back"):
        loop.waveforms(path)


# REFERENCE STEP AGAINST THE MODEL

def unit_slope_fit(slope=1.0, advance=0.0, period=loop.T0):
    """A near-sawtooth transfer, advance + slope * e over the 33 points from -80 to 80 ps, folding back between."""
    errors = np.linspace(-80e-12, 80e-12, 33)
    return {"c": advance, "sin": [slope * period / (4 * np.pi)], "cos": [0.0], "period": period,
            "errors": errors.tolist(), "advances": (advance + slope * errors).tolist()}


def test_step_timing_puts_the_judged_cycles_after_the_response():
    step_at, tstop = loop.step_timing(1.5e-9)
    assert step_at == pytest.approx(1.5e-9 + loop.STEP_EDGE * loop.TREF)
    cycles_after = (tstop - step_at) / loop.TREF
    assert cycles_after == pytest.approx(loop.RESPONSE_CYCLES + loop.RINGING_CYCLES + loop.SETTLED)


def test_step_timing_refuses_a_step_without_cycles_before_it(monkeypatch):
    monkeypatch.setattr(loop, "STEP_EDGE", 2)
    with pytest.raises(loop.LoopError):
        loop.step_timing(1.5e-9)


def test_model_response_full_correction_in_one_cycle():
    step = 2e-12
    delays = loop.model_response(unit_slope_fit(1.0), loop.T0, step, 5)
    moved = [d - delays[0] for d in delays]
    assert moved[1] == pytest.approx(-step, abs=1e-15)
    for value in moved[2:]:
        assert abs(value) < 0.01 * step


def test_model_response_half_slope_halves_each_cycle():
    step = 2e-12
    moved = [d - loop.model_response(unit_slope_fit(0.5), loop.T0, step, 4)[0]
             for d in loop.model_response(unit_slope_fit(0.5), loop.T0, step, 4)]
    assert moved[1:] == pytest.approx([-step, -step / 2, -step / 4], rel=0.02)


def test_model_response_early_step_moves_the_other_way():
    moved = loop.model_response(unit_slope_fit(0.5), loop.T0, -2e-12, 3)
    assert moved[1] - moved[0] == pytest.approx(2e-12, rel=1e-3)


def test_model_response_outside_the_window_fails():
    # a 1% slow ring drifts 64 ps a cycle against at most 4 ps of correction
    with pytest.raises(loop.LoopError):
        loop.model_response(unit_slope_fit(0.1), loop.T0 * 1.01, 2e-12, 3)


def test_transfer_step_reads_the_fit():
    fit = unit_slope_fit(1.0, advance=3e-12)
    assert loop.TransferStep(fit).step(0.0) == pytest.approx(3e-12)
    assert loop.TransferStep(fit).step(1e-13) == pytest.approx(3e-12 + 1e-13, rel=1e-3)


def step_case(recovery, trend=0.0):
    """Reference edges, delays whose first stepped entry already holds one correction, and a flat vtune.

    The ring moves by the step less `recovery` of it at each injection, on top of a
    steady drift of `trend` a cycle.
    """
    step = 3e-12
    edges = 1.5e-9 + loop.TREF * np.arange(29)
    delays = 100e-12 + trend * np.arange(28)
    error = -step
    for k in range(10, 28):
        error = error * (1 - recovery)
        delays[k] += error
    time = np.linspace(0, 190e-9, 1901)
    wave = {"v(vtune)": np.full(time.size, 1.4)}
    spec = {"at": edges[10], "size": step, "fit": unit_slope_fit(1.0), "ring_step": 0.0, "corrected": True}
    return time, wave, edges, delays, spec


def test_step_agreement_matching_response():
    figures = loop.step_agreement(*step_case(1.0))
    assert figures["agreement_pct"] < 1.0
    assert figures["step_response_ps"][1] == pytest.approx(0.0, abs=0.01)


def test_step_agreement_unrecovered_response_is_a_full_miss():
    figures = loop.step_agreement(*step_case(0.0))
    assert figures["agreement_pct"] == pytest.approx(100.0, abs=1.0)
    assert figures["step_response_ps"][1] == pytest.approx(-3.0)


def test_step_agreement_takes_out_the_lock_point_drift():
    figures = loop.step_agreement(*step_case(1.0, trend=2e-12))
    assert figures["agreement_pct"] < 1.0
    assert figures["step_trend_ps"] == pytest.approx(2.0)


def test_step_agreement_ringing_before_the_step_is_no_drift():
    time, wave, edges, delays, spec = step_case(1.0)
    # the two cycles before the step differ by 4 ps, which is no drift of the lock point
    delays[7:9] += np.array([-2e-12, 2e-12])
    figures = loop.step_agreement(time, wave, edges, delays, spec)
    assert figures["step_trend_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["agreement_pct"] < 1.0


def test_step_agreement_half_recovery_against_full():
    # the model corrects fully, the ring half: 1.5 ps off on a 3 ps step
    figures = loop.step_agreement(*step_case(0.5))
    assert figures["agreement_pct"] == pytest.approx(50.0, abs=1.0)


def test_step_agreement_before_the_correction_keeps_the_moved_entry():
    # the ring edge of each delay precedes its injection, so the first stepped delay shows the whole step
    time, wave, edges, delays, spec = step_case(1.0)
    delays[11:] = delays[10:-1]
    delays[10] = 100e-12 - spec["size"]
    spec = dict(spec, corrected=False)
    figures = loop.step_agreement(time, wave, edges, delays, spec)
    assert figures["model_response_ps"][1] == pytest.approx(-3.0, abs=0.01)
    assert figures["step_response_ps"][1] == pytest.approx(-3.0, abs=0.01)
    assert figures["agreement_pct"] < 1.0
    # read as if corrected, the same delays are a whole cycle late against the model
    assert loop.step_agreement(time, wave, edges, delays, dict(spec, corrected=True))["agreement_pct"] > 90.0


def test_transfer_step_needs_the_points():
    fit = unit_slope_fit(1.0)
    with pytest.raises(loop.LoopError):
        loop.TransferStep(dict(fit, errors=fit["errors"][:3], advances=fit["advances"][:3]))


def test_step_agreement_needs_the_whole_response():
    time, wave, edges, delays, spec = step_case(1.0)
    with pytest.raises(loop.LoopError):
        loop.step_agreement(time, wave, edges, delays[:12], spec)


# TRACKING FIGURES
def tracking_wave(d_value, code_from, code_to, wake=100e-9, length=12):
    time = np.linspace(0.0, wake + loop.START + length * loop.TREF, 4001)
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    running = time >= wake + loop.START
    wave["corr"][running] = d_value
    share = np.clip((time - wake - loop.START) / (length * loop.TREF), 0.0, 1.0)
    wave["codeval"] = np.round(code_from + (code_to - code_from) * share)
    return time, wave


def test_tracking_fast_ring_with_positive_d_and_falling_code():
    time, wave = tracking_wave(1.0, 30, 26)
    figures = loop.tracking(time, wave, 100e-9, expected_sign=1.0)
    assert figures["d_mean"] == pytest.approx(1.0, abs=0.01)
    assert -4.0 < figures["code_move"] < -2.0
    assert figures["d_sign"] == 1.0
    assert figures["code_towards_null"] == 1.0


def test_tracking_wrong_signs_read_negative():
    time, wave = tracking_wave(-2.0, 26, 30)
    figures = loop.tracking(time, wave, 100e-9, expected_sign=1.0)
    assert figures["d_mean"] == pytest.approx(-2.0, abs=0.02)
    assert figures["d_sign"] == -1.0
    assert figures["code_towards_null"] == -1.0
    slow = loop.tracking(time, wave, 100e-9, expected_sign=-1.0)
    assert slow["d_sign"] == 1.0
    assert slow["code_towards_null"] == 1.0


def test_tracking_ignores_d_before_the_frames():
    time, wave = tracking_wave(0.0, 30, 30)
    wave["corr"][time < 100e-9 + loop.START] = 5.0
    figures = loop.tracking(time, wave, 100e-9, expected_sign=1.0)
    assert figures["d_mean"] == pytest.approx(0.0, abs=1e-9)
    assert figures["d_sign"] == 0.0
    assert figures["code_towards_null"] == 0.0


def test_tracking_refuses_a_run_that_ends_before_the_frames():
    time, wave = tracking_wave(1.0, 30, 26)
    with pytest.raises(loop.LoopError):
        loop.tracking(time, wave, time[-1], expected_sign=1.0)


def test_start_code_known_offsets():
    kvco, volts_per_code = 1e8, 1 / 63
    per_code = loop.TREF * kvco * volts_per_code / loop.F0   # correction of one code
    assert loop.start_code(24.0, 3 * per_code, kvco, volts_per_code) == 27
    assert loop.start_code(24.0, -2 * per_code, kvco, volts_per_code) == 22
    assert loop.start_code(62.0, 5 * per_code, kvco, volts_per_code) == 63
    assert loop.start_code(1.0, -5 * per_code, kvco, volts_per_code) == 0


# WINDOW SHARE
def share_wave(step_ps, difference_ps, injection_ps=200.0, frames=4):
    """A ring of 400 ps periods stepped late by step_ps at each injection, with A and B windows."""
    period, frame = 400e-12, 12.8e-9
    injections = np.array([k * frame + 1e-9 + injection_ps * 1e-12 for k in range(frames)])
    edges, moment = [], 0.0
    while moment < frames * frame:
        edges.append(moment)
        held = np.any((injections >= moment) & (injections < moment + period))
        moment += period + (step_ps * 1e-12 if held else 0.0)
    edges = np.array(edges)
    time = np.linspace(0.0, frames * frame, 200001)
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    for k in range(frames):
        a_rise = k * frame + 1e-9
        b_rise = a_rise + 3.2e-9
        wave["v(en_a)"][(time > a_rise) & (time < a_rise + 800e-12 + difference_ps * 1e-12)] = VDDD
        wave["v(en_b)"][(time > b_rise) & (time < b_rise + 800e-12)] = VDDD
    return time, wave, edges, injections


def test_window_share_whole_and_none():
    time, wave, edges, injections = share_wave(40.0, 40.0)
    figures = loop.window_share(time, wave, edges, injections, VDDD, after=0.0)
    assert figures["correction_step_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["window_difference_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["correction_share"] == pytest.approx(1.0, abs=0.05)
    assert figures["injection_in_a_ps"] == pytest.approx(200.0, abs=1.0)
    time, wave, edges, injections = share_wave(40.0, 0.0)
    assert loop.window_share(time, wave, edges, injections, VDDD, 0.0)["correction_share"] == \
        pytest.approx(0.0, abs=0.05)


def test_window_share_signs():
    time, wave, edges, injections = share_wave(-30.0, -15.0, injection_ps=-100.0)
    figures = loop.window_share(time, wave, edges, injections, VDDD, after=0.0)
    assert figures["correction_step_ps"] == pytest.approx(-30.0, abs=1.0)
    assert figures["correction_share"] == pytest.approx(0.5, abs=0.05)
    assert figures["injection_in_a_ps"] == pytest.approx(-100.0, abs=1.0)
    time, wave, edges, injections = share_wave(30.0, -30.0)
    assert loop.window_share(time, wave, edges, injections, VDDD, 0.0)["correction_share"] == \
        pytest.approx(-1.0, abs=0.05)


def test_window_share_skips_a_step_too_small_to_divide():
    time, wave, edges, injections = share_wave(4.0, 4.0)
    figures = loop.window_share(time, wave, edges, injections, VDDD, after=0.0)
    assert "correction_share" not in figures
    assert figures["correction_step_ps"] == pytest.approx(4.0, abs=1.0)


def test_window_share_without_windows_fails():
    time, wave, edges, injections = share_wave(40.0, 40.0)
    wave["v(en_b)"][:] = 0.0
    with pytest.raises(loop.LoopError):
        loop.window_share(time, wave, edges, injections, VDDD, after=0.0)
    time, wave, edges, injections = share_wave(40.0, 40.0)
    with pytest.raises(loop.LoopError):
        loop.window_share(time, wave, edges, injections[:0], VDDD, after=0.0)


def test_settled_period_from_the_edges_after_a_time():
    time = np.linspace(0.0, 20e-9, 400001)
    period = np.where(time < 10e-9, 380e-12, 402e-12)
    phase = np.cumsum(np.gradient(time) / period)
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    wave["ring"] = np.sin(2 * np.pi * phase)
    assert loop.settled_period(time, wave, 10.5e-9) == pytest.approx(402e-12, rel=2e-3)
    assert loop.settled_period(time, wave, 1e-9) < 395e-12


def test_settled_period_needs_edges():
    time = np.linspace(0.0, 20e-9, 20001)
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    wave["ring"] = np.sin(2 * np.pi * time / 400e-12)
    with pytest.raises(loop.LoopError):
        loop.settled_period(time, wave, 18e-9)


def test_run_deck_tries_the_start_settings_in_order(monkeypatch, tmp_path):
    seen = []

    def run_loop(workdir, deck, presets=None, params=None, corner=None, behavioural=True, timeout=0):
        seen.append(dict(params))
        if len(seen) < 3:
            raise loop.spice.SpiceError("ngspice exited 1")
        return {}

    monkeypatch.setattr(loop.cosim, "run_loop", run_loop)
    assert loop.run_deck(tmp_path, {}, {"tramp": "1e-09"}, "tt", 10) == 2
    assert seen[0]["tramp"] == "1e-09"
    assert seen[1]["tramp"] == loop.START_SETTINGS[1]["tramp"]
    assert seen[2]["supply_floor"] == loop.START_SETTINGS[2]["supply_floor"]


def test_run_deck_fails_when_no_setting_runs(monkeypatch, tmp_path):
    def run_loop(*args, **kwargs):
        raise loop.spice.SpiceError("ngspice exited 1")

    monkeypatch.setattr(loop.cosim, "run_loop", run_loop)
    with pytest.raises(loop.LoopError):
        loop.run_deck(tmp_path, {}, {}, "tt", 10)


def test_step_agreement_refuses_a_ring_outside_the_model_window():
    time, wave, edges, delays, spec = step_case(1.0)
    # a slope-0.1 fit corrects at most 3.2 ps a cycle
    spec = dict(spec, fit=unit_slope_fit(0.1), ring_step=10e-12)
    with pytest.raises(loop.LoopError):
        loop.step_agreement(time, wave, edges, delays, spec)


# STEP PER INJECTION AND THE LOCKED NULL
def test_injection_step_reads_the_lengthening_with_its_sign():
    for step_ps in (24.0, -12.0):
        _, _, edges, injections = share_wave(step_ps, 0.0)
        assert loop.injection_step(edges, injections) == pytest.approx(step_ps * 1e-12, abs=0.2e-12)


def test_injection_step_without_an_injection_inside_the_edges_fails():
    _, _, edges, injections = share_wave(10.0, 0.0)
    with pytest.raises(loop.LoopError):
        loop.injection_step(edges, injections + 1e-6)
    with pytest.raises(loop.LoopError):
        loop.injection_step(edges[:3], injections)


def test_lock_point_tells_the_two_halves_apart():
    edges = 400e-12 * np.arange(200)
    early = loop.lock_point(edges, edges[10::16] - 120e-12)
    assert early["lock_point"] == 0.0
    assert early["lock_point_delay_ps"] == pytest.approx(120.0, abs=1e-6)
    late = loop.lock_point(edges, edges[10::16] - 330e-12)
    assert late["lock_point"] == 1.0
    assert late["lock_point_delay_ps"] == pytest.approx(330.0, abs=1e-6)


def test_lock_point_needs_a_ring_edge_after_an_injection():
    with pytest.raises(loop.LoopError):
        loop.lock_point(400e-12 * np.arange(10), [5e-9])


def test_locked_null_between_two_runs_in_either_order():
    # 4 ps a code, zero step at code 30.5
    fast, slow = (34.0, 14e-12), (26.0, -18e-12)
    for points in ((fast, slow), (slow, fast)):
        code, slope = loop.locked_null(points)
        assert code == pytest.approx(30.5)
        assert slope == pytest.approx(4e-12)


def test_locked_null_outside_the_two_runs():
    code, _ = loop.locked_null([(20.0, -40e-12), (24.0, -24e-12)])
    assert code == pytest.approx(30.0)


@pytest.mark.parametrize("points", [
    [(26.0, 14e-12), (34.0, -18e-12)],      # step falls as the code rises
    [(30.0, 1e-12), (30.0, 2e-12)],
    [(30.0, float("nan")), (34.0, 2e-12)],
    [(30.0, 1e-12)],
])
def test_locked_null_refuses_bad_runs(points):
    with pytest.raises(loop.LoopError):
        loop.locked_null(points)


def ring_run(natural_ps, difference_ps, cycles=12):
    """A ring of natural_ps periods held by an injection 200 ps after each reference edge, with A and B windows.

    The period that holds each injection takes the whole step, so the ring stays locked
    and the step is TREF less 16 natural periods.
    """
    natural = natural_ps * 1e-12
    step = loop.TREF - 16 * natural
    references = 1e-9 + loop.TREF * np.arange(cycles)
    injections = references + 200e-12
    edges, moment = [], 0.05e-9
    while moment < cycles * loop.TREF + 1e-9:
        edges.append(moment)
        held = np.any((injections >= moment) & (injections < moment + natural))
        moment += natural + (step if held else 0.0)
    time = np.linspace(0.0, cycles * loop.TREF + 1e-9, 240001)
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    wave["ring"] = np.full_like(time, -0.5)
    for rise in edges:
        wave["ring"][(time >= rise) & (time < rise + natural / 2)] = 0.5
    for moment in references:
        wave["v(ref)"][(time >= moment) & (time < moment + 3.2e-9)] = VDDD
    for moment in injections:
        wave["v(injrep)"][(time >= moment) & (time < moment + 100e-12)] = VDDD
    for moment in injections[::2]:
        wave["v(en_a)"][(time > moment - 300e-12) & (time < moment + 500e-12 + difference_ps * 1e-12)] = VDDD
        wave["v(en_b)"][(time > moment + 3.0e-9) & (time < moment + 3.8e-9)] = VDDD
    return time, wave


def test_late_step_reads_the_last_cycles():
    for natural_ps, step_ps in ((398.75, 20.0), (401.0, -16.0)):
        time, wave = ring_run(natural_ps, 0.0)
        # the last four cycles run from 52.2 ns, and the code steps up at 60 ns
        wave["codeval"] = np.where(time < 60e-9, 30.0, 32.0)
        figures = loop.late_step(time, wave, VDDD, wake=0.0, cycles=4)
        assert figures["step_ps"] == pytest.approx(step_ps, abs=0.5)
        assert figures["code"] == pytest.approx(30.0 + 2.0 * (time[-1] - 60e-9) / (4 * loop.TREF), abs=0.01)
        assert figures["drift_ps"] < 0.1


def test_late_step_of_a_ring_that_slips():
    time, wave = ring_run(398.75, 0.0)
    # injections that never move the ring leave it running 0.3% fast of the reference
    wave["v(injrep)"][:] = 0.0
    wave["v(injrep)"][(time % loop.TREF) < 100e-12] = VDDD
    ring = np.sign(np.sin(2 * np.pi * time / 398.75e-12)) / 2
    wave["ring"] = ring
    figures = loop.late_step(time, wave, VDDD, wake=0.0, cycles=4)
    assert figures["step_ps"] == pytest.approx(20.0, abs=0.5)
    assert figures["drift_ps"] == pytest.approx(20.0, abs=0.5)


def test_tracking_run_window_sign_against_the_ring_error():
    for natural_ps, difference_ps, sign in ((398.75, 20.0, 1.0), (398.75, -20.0, -1.0), (401.0, -16.0, 1.0)):
        time, wave = ring_run(natural_ps, difference_ps)
        figures, misses = loop.tracking_run(time, wave, VDDD, wake=0.0)
        assert figures["window_sign"] == sign
        assert figures["window_difference_ps"] == pytest.approx(difference_ps, abs=1.0)
        assert figures["d_sign"] == 0.0
        assert misses


def test_tracking_run_without_windows_lists_the_miss():
    time, wave = ring_run(398.75, 20.0)
    wave["v(en_a)"][:] = 0.0
    figures, misses = loop.tracking_run(time, wave, VDDD, wake=0.0)
    assert "window_sign" not in figures and "correction_share" not in figures
    assert any("window" in miss for miss in misses)


def test_neighbour_codes_stay_inside_the_dac():
    assert loop.neighbour_codes(30) == [30, 31, 29]
    assert loop.neighbour_codes(0) == [0, 1]
    assert loop.neighbour_codes(63) == [63, 62]


def test_run_code_moves_to_a_neighbour_when_every_setting_stops(monkeypatch, tmp_path):
    tried = []

    def deck(workdir, presets, params, corner, timeout):
        tried.append(presets["code"])
        if presets["code"] == 40:
            raise loop.LoopError("no start setting completed")
        return 2

    monkeypatch.setattr(loop, "run_deck", deck)
    monkeypatch.setattr(loop, "preset_vtune", lambda folder, corner, code: 1.5)
    assert loop.run_code(tmp_path / "deck", "ss", {}, {}, 40) == (2, 41)
    assert tried == [40, 41]


def test_run_code_fails_when_no_neighbour_starts(monkeypatch, tmp_path):
    def deck(workdir, presets, params, corner, timeout):
        raise loop.LoopError(f"code {presets['code']} stopped")

    monkeypatch.setattr(loop, "run_deck", deck)
    monkeypatch.setattr(loop, "preset_vtune", lambda folder, corner, code: 1.5)
    with pytest.raises(loop.LoopError, match="code 63 stopped.*code 62 stopped"):
        loop.run_code(tmp_path / "deck", "ss", {}, {}, 63)


# RUNS OFF THE NULL
def sawtooth_run(step_ps, cycles=20, points_per_period=64):
    """A ring locked with a net step of step_ps at each injection: its phase is a sawtooth of that height."""
    step = step_ps * 1e-12
    natural = (loop.TREF - step) / loop.RATIO
    time = np.arange(0.0, cycles * loop.TREF, loop.T0 / points_per_period)
    injections = 1e-9 + loop.TREF * np.arange(cycles)
    held = np.searchsorted(injections, time)
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    wave["ring"] = 0.3 * np.sin(2 * np.pi * ((time - step * held) / natural + 0.25))
    for moment in injections:
        wave["v(ref)"][(time >= moment - 200e-12) & (time < moment + 3e-9)] = VDDD
        wave["v(injrep)"][(time >= moment) & (time < moment + 100e-12)] = VDDD
    wave["codeval"][:] = 30.0
    return time, wave


def test_off_null_run_spur_follows_the_step():
    # a sawtooth of s peak to peak gives about 20 log10(f0 s)
    for step_ps in (20.0, 10.0, -16.0):
        time, wave = sawtooth_run(step_ps)
        figures = loop.off_null_run(time, wave, VDDD, wake=0.0)
        assert figures["step_ps"] == pytest.approx(step_ps, abs=0.2)
        assert figures["spur_dbc"] == pytest.approx(20 * np.log10(loop.F0 * abs(step_ps) * 1e-12), abs=1.0)
        assert figures["code_late_move"] == pytest.approx(0.0, abs=1e-9)


def test_off_null_run_reads_a_code_still_moving():
    time, wave = sawtooth_run(20.0)
    judged = time[-1] - loop.SETTLED * loop.TREF
    wave["codeval"] = np.where(time < judged + loop.SETTLED * loop.TREF / 2, 30.0, 28.0)
    wave["corr"][time > 20e-9] = 1.0
    figures = loop.off_null_run(time, wave, VDDD, wake=0.0)
    assert figures["code_late_move"] == pytest.approx(-2.0, abs=0.05)
    assert figures["d_sign"] == 1.0
    assert figures["code_towards_null"] == 1.0


def test_worst_spur_takes_the_highest_in_either_order():
    spurs = {"null": -38.4, "off_null_fast": -20.4, "off_null_slow": -27.2}
    assert loop.worst_spur(spurs) == ("off_null_fast", -20.4)
    assert loop.worst_spur(dict(reversed(list(spurs.items())))) == ("off_null_fast", -20.4)
    assert loop.worst_spur({"off_null_slow": -27.2, "null": -38.4}) == ("off_null_slow", -27.2)


@pytest.mark.parametrize("spurs", [{}, {"null": -38.4, "off_null_fast": None},
                                   {"null": float("nan"), "off_null_slow": -27.2}])
def test_worst_spur_refuses_a_missing_run(spurs):
    with pytest.raises(loop.LoopError):
        loop.worst_spur(spurs)


def release_wave(release_at, injections):
    time = np.arange(0.0, 40e-9, 5e-12)
    wave = {name: np.zeros_like(time) for name in loop.COLUMNS}
    wave["v(rst)"] = np.where(time < release_at, 1.2, 0.0)
    for start in injections:
        wave["v(injrep)"][(time >= start) & (time < start + 120e-12)] = 1.2
    return time, wave


def test_release_margins_known_answer():
    time, wave = release_wave(12.0e-9, [2.0e-9, 8.4e-9, 14.8e-9, 21.2e-9])
    figures = loop.release_margins(time, wave, 1.2, 1e-9)
    assert figures["release_after_injection_ns"] == pytest.approx(3.6, abs=0.01)
    assert figures["release_before_injection_ns"] == pytest.approx(2.8, abs=0.01)


def test_release_before_any_injection_fails():
    time, wave = release_wave(5.0e-9, [8.4e-9, 14.8e-9])
    with pytest.raises(loop.LoopError, match="both sides"):
        loop.release_margins(time, wave, 1.2, 1e-9)
