import numpy as np
import pytest

from aalu import pulsegen

PS = 1e-12
NS = 1e-9

HEADER = """* tt
.lib models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=2.5
.param vddd=1.2
"""


def jittered_time(stop, step, seed=3):
    """Sample times with a varying step, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def trapezoid(t, start, width, edge, low, high):
    """A pulse from low to high whose 50 % points are start and start + width."""
    rise = np.clip((t - (start - edge / 2)) / edge, 0, 1)
    fall = np.clip((t - (start + width - edge / 2)) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


# CORNER HEADER

def test_header_overrides_replace_each_line():
    text = pulsegen.header_with(HEADER, {"temp": -40, "vdd": 2.375, "vddd": 1.14})
    assert ".temp -40.0" in text
    assert ".param vdd=2.375" in text
    assert ".param vddd=1.14" in text
    assert ".temp 27" not in text and "vdd=2.5" not in text and "vddd=1.2\n" not in text


def test_supply_override_leaves_the_other_supply():
    text = pulsegen.header_with(HEADER, {"vdd": 2.375})
    assert pulsegen.header_value(text, "vdd") == 2.375
    assert pulsegen.header_value(text, "vddd") == 1.2
    text = pulsegen.header_with(HEADER, {"vddd": 1.14})
    assert pulsegen.header_value(text, "vdd") == 2.5
    assert pulsegen.header_value(text, "vddd") == 1.14


def test_header_values():
    assert pulsegen.header_value(HEADER, "temp") == 27
    assert pulsegen.header_value(HEADER, "vdd") == 2.5


def test_crossings_are_corners_with_overrides():
    assert pulsegen.CROSSINGS["ss_cold"] == ("ss", {"temp": -40})
    assert pulsegen.CROSSINGS["ff_hot"] == ("ff", {"temp": 125, "vdd": 2.375, "vddd": 1.14})


def test_unknown_override_fails():
    with pytest.raises(ValueError, match="cannot override"):
        pulsegen.header_with(HEADER, {"process": "ss"})


def test_missing_header_line_fails():
    with pytest.raises(ValueError, match="vddd"):
        pulsegen.header_with(HEADER.replace(".param vddd=1.2\n", ""), {"vddd": 1.14})
    with pytest.raises(ValueError, match="temp"):
        pulsegen.header_value("* empty\n", "temp")


# CONDUCTION PULSES

def conduction_run(widths, peak=0.2e-3, edge=30 * PS, delay=0.7 * NS):
    period = 6.4 * NS
    edges = 1 * NS + period * np.arange(len(widths))
    t = jittered_time(edges[-1] + period, 2 * PS)
    current = np.zeros_like(t)
    for start, width in zip(edges, widths):
        current += trapezoid(t, start + delay, width, edge, 0.0, peak)
    return t, current, edges


def test_conduction_edges_at_half_peak():
    t, current, edges = conduction_run([100 * PS, 150 * PS, 60 * PS])
    pulses = pulsegen.cycle_pulses(t, current, edges)
    on, off, peak = (np.array(column) for column in zip(*pulses))
    assert np.allclose(off - on, [100 * PS, 150 * PS, 60 * PS], atol=0.5 * PS)
    assert np.allclose(on, edges + 0.7 * NS, atol=0.5 * PS)
    assert np.allclose(peak, 0.2e-3, rtol=1e-3)


def test_conduction_without_current_fails():
    t, current, edges = conduction_run([100 * PS])
    with pytest.raises(ValueError, match="never conducts"):
        pulsegen.cycle_pulses(t, 0 * current, edges)


# SWITCH GATE

def gate_run(width, fall, rise, supply=2.5):
    period = 6.4 * NS
    edges = 1 * NS + period * np.arange(3)
    t = jittered_time(edges[-1] + period, 2 * PS)
    gate = np.full_like(t, supply)
    for start in edges:
        down = start + 0.7 * NS
        gate -= supply * np.clip((t - (down - fall / 1.2)) / (fall / 0.6), 0, 1)
        gate += supply * np.clip((t - (down + width - rise / 1.2)) / (rise / 0.6), 0, 1)
    return t, gate, np.full_like(t, supply), edges


def test_gate_width_at_half_supply():
    t, gate, supply, edges = gate_run(120 * PS, 60 * PS, 40 * PS)
    down, up = (np.array(column) for column in zip(*pulsegen.gate_cycles(t, gate, supply, edges)))
    assert np.allclose(up - down, 120 * PS, atol=0.5 * PS)
    assert np.allclose(down, edges + 0.7 * NS, atol=0.5 * PS)


def test_gate_edges_in_both_orders():
    t, gate, supply, edges = gate_run(200 * PS, 60 * PS, 40 * PS)
    fall, rise = pulsegen.edge_times(t, gate, supply, edges)
    assert fall == pytest.approx(60 * PS, abs=0.5 * PS)
    assert rise == pytest.approx(40 * PS, abs=0.5 * PS)
    t, gate, supply, edges = gate_run(200 * PS, 40 * PS, 60 * PS)
    fall, rise = pulsegen.edge_times(t, gate, supply, edges)
    assert fall == pytest.approx(40 * PS, abs=0.5 * PS)
    assert rise == pytest.approx(60 * PS, abs=0.5 * PS)


def test_gate_that_never_falls_fails():
    t, gate, supply, edges = gate_run(120 * PS, 60 * PS, 40 * PS)
    assert pulsegen.gate_cycles(t, supply, supply, edges) == [None, None, None]
    with pytest.raises(ValueError, match="never"):
        pulsegen.edge_times(t, supply, supply, edges)


# REPLICA

def test_replica_lags_keep_their_sign():
    t = jittered_time(10 * NS, 2 * PS)
    on = np.array([2 * NS, 8 * NS])
    off = on + 150 * PS
    replica = sum(trapezoid(t, start - 10 * PS, 150 * PS + 35 * PS, 20 * PS, 0.0, 1.2) for start in on)
    lag_on, lag_off = pulsegen.replica_lags(t, replica, 1.2, on, off)
    assert lag_on == pytest.approx(-10 * PS, abs=0.5 * PS)
    assert lag_off == pytest.approx(25 * PS, abs=0.5 * PS)


def test_flat_replica_fails():
    t = jittered_time(10 * NS, 2 * PS)
    with pytest.raises(ValueError, match="replica"):
        pulsegen.replica_lags(t, 0 * t, 1.2, [2 * NS], [2.1 * NS])


# PUSHING

def test_ripple_phase_in_degrees():
    period = 1 / pulsegen.RIPPLE_FREQUENCY
    assert pulsegen.ripple_phase([0.0], phase=90)[0] == pytest.approx(1.0)
    assert pulsegen.ripple_phase([period / 4], phase=0)[0] == pytest.approx(1.0)
    assert pulsegen.ripple_phase([period / 4], phase=180)[0] == pytest.approx(-1.0)
    releases = pulsegen.FIRST_EDGE + 1.2 * NS + pulsegen.PERIOD * np.arange(2)
    assert np.all(pulsegen.ripple_phase(releases) > 0.7)


def test_pushing_slope_and_sign():
    phase = np.array([0.7, 1.0, 0.7])
    assert pulsegen.pushing(0.4 * PS * phase, phase) == pytest.approx(0.4 * PS)
    assert pulsegen.pushing(-0.4 * PS * phase, phase) == pytest.approx(-0.4 * PS)
    assert pulsegen.pushing(0.8 * PS * phase, phase) == pytest.approx(0.8 * PS)


def test_pushing_without_ripple_fails():
    with pytest.raises(ValueError, match="near zero"):
        pulsegen.pushing([0.1 * PS, 0.1 * PS], [0.1, -0.1])
    with pytest.raises(ValueError, match="one length"):
        pulsegen.pushing([0.1 * PS], [0.5, 0.5])


def test_worst_in_both_orders():
    assert pulsegen.worst([0.2, -0.5, 0.3]) == -0.5
    assert pulsegen.worst([-0.5, 0.3, 0.2]) == -0.5
    assert pulsegen.worst([0.3, 0.6]) == 0.6
    assert pulsegen.worst([0.6, 0.3]) == 0.6
    with pytest.raises(ValueError):
        pulsegen.worst([])
    with pytest.raises(ValueError):
        pulsegen.worst([0.1, float("nan")])


# SUPPLY CURRENT

def test_mean_over_whole_cycles():
    t = jittered_time(20 * NS, 5 * PS)
    period = 6.4 * NS
    edges = 1 * NS + period * np.arange(3)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * (t - edges[0]) / period)
    assert pulsegen.mean_over_cycles(t, current, edges) == pytest.approx(1e-3, rel=1e-3)
    assert pulsegen.mean_over_cycles(t, 2 * current, edges) == pytest.approx(2e-3, rel=1e-3)


def test_mean_needs_two_edges():
    t = jittered_time(10 * NS, 5 * PS)
    with pytest.raises(ValueError, match="two reference edges"):
        pulsegen.mean_over_cycles(t, t, [1 * NS])


# BENCH OUTPUT

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pulsegen.load(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "pulsegen.txt").write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(ValueError, match="8 traces"):
        pulsegen.load(tmp_path)


def test_waveform_columns_by_name(tmp_path):
    rows = []
    for k in range(3):
        time = k * 1e-12
        values = [2.5, 0.0, 1e-4, 2.5, 1e-3, 1e-4, 5e-4, 1.2 * k]
        rows.append(" ".join(f"{time:g} {value:g}" for value in values))
    (tmp_path / "pulsegen.txt").write_text("\n".join(rows) + "\n")
    columns = pulsegen.load(tmp_path)
    assert np.allclose(columns["t"], [0, 1e-12, 2e-12])
    assert np.allclose(columns["source"], [0, 1.2, 2.4])
    assert np.allclose(columns["idda"], 1e-3)
    assert np.allclose(columns["conduction"], 1e-4)


# ENABLE LATCH

def test_window_widths_per_cycle():
    t, gate, supply, edges = gate_run(120 * PS, 60 * PS, 40 * PS)
    gate[(t > edges[0]) & (t < edges[1])] = 2.5
    widths = pulsegen.window_widths(t, gate, supply, edges)
    assert widths[0] is None
    assert widths[1] == pytest.approx(120 * PS, abs=0.5 * PS)
    assert widths[2] == pytest.approx(120 * PS, abs=0.5 * PS)


def test_broken_pulse_fails():
    t, gate, supply, edges = gate_run(120 * PS, 60 * PS, 40 * PS)
    gate[t > edges[2] + 0.75 * NS] = 0.0
    with pytest.raises(ValueError, match="broken"):
        pulsegen.window_widths(t, gate, supply, edges)


# TRAIN WITH A GAP

def train_current(widths, peak=0.2e-3, edge=30 * PS, delay=0.7 * NS, period=6.4 * NS):
    """Conduction current of a train; a width of None leaves that cycle empty."""
    edges = 1 * NS + period * np.arange(len(widths))
    t = jittered_time(edges[-1] + period, 2 * PS)
    current = np.zeros_like(t)
    for start, width in zip(edges, widths):
        if width is not None:
            current += trapezoid(t, start + delay, width, edge, 0.0, peak)
    return t, current, edges


def test_cycle_pulses_with_a_gap():
    t, current, edges = train_current([100 * PS, 140 * PS, None, None, 60 * PS])
    pulses = pulsegen.cycle_pulses(t, current, edges)
    assert pulses[2] is None and pulses[3] is None
    widths = [pulse[1] - pulse[0] for pulse in pulses if pulse]
    assert np.allclose(widths, [100 * PS, 140 * PS, 60 * PS], atol=0.5 * PS)
    assert pulses[0][0] == pytest.approx(edges[0] + 0.7 * NS, abs=0.5 * PS)


def test_cycle_pulse_cut_by_the_next_edge_fails():
    t, current, edges = train_current([100 * PS, 100 * PS])
    late = (t > edges[1] - 50 * PS) & (t < edges[1] + 0.2 * NS)
    current[late] = 0.2e-3
    with pytest.raises(ValueError, match="broken"):
        pulsegen.cycle_pulses(t, current, edges)


def test_pattern_must_match():
    pulses = [(0, 1, 1), None, (0, 1, 1)]
    pulsegen.check_pattern(pulses, [True, False, True])
    with pytest.raises(ValueError, match="cycles \\[1\\]"):
        pulsegen.check_pattern(pulses, [True, True, True])
    with pytest.raises(ValueError, match="cycles \\[0\\]"):
        pulsegen.check_pattern(pulses, [False, False, True])
    with pytest.raises(ValueError, match="expected"):
        pulsegen.check_pattern(pulses, [True, False])


def test_train_pattern():
    assert pulsegen.train_pattern(3, 2, 1) == [True, True, True, False, False, True]
    assert sum(pulsegen.train_pattern()) >= 12


def test_spread_skips_the_first_pulses_in_both_orders():
    assert pulsegen.spread([200, 150, 100, 104, 101], skip=2) == pytest.approx(4)
    assert pulsegen.spread([200, 150, 104, 100, 101], skip=2) == pytest.approx(4)
    assert pulsegen.spread([200, 150, 100, 108], skip=2) == pytest.approx(8)
    with pytest.raises(ValueError, match="two finite"):
        pulsegen.spread([100, 100, 100], skip=2)
    with pytest.raises(ValueError, match="two finite"):
        pulsegen.spread([100, 100, 100, float("nan")], skip=2)


def test_enable_falls_and_rises_while_refclk_is_high():
    points = pulsegen.enable_points(1.2, pulses=12, gap=2)
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    assert levels == [1.2, 1.2, 0.0, 0.0, 1.2]
    last_edge = pulsegen.FIRST_EDGE + 11 * pulsegen.PERIOD
    assert 0 < times[1] - last_edge < pulsegen.PERIOD / 2
    assert times[3] - times[1] == pytest.approx(2 * pulsegen.PERIOD)


def test_pwl_source_text_and_order():
    text = pulsegen.pwl_source("Vinj", "inj_en", [(0.0, 1.2), (1e-9, 1.2), (1.05e-9, 0.0)])
    assert text.startswith("Vinj inj_en 0 pwl(0 1.2 1e-09 1.2 1.05e-09 0)")
    with pytest.raises(ValueError, match="increase"):
        pulsegen.pwl_source("Vinj", "inj_en", [(0.0, 1.2), (0.0, 0.0)])


def test_code_sources():
    assert pulsegen.code_sources(1, 1.2) == "Vpw0 pw0 0 1.2\nVpw1 pw1 0 0\n"
    assert pulsegen.code_sources(2, 1.2) == "Vpw0 pw0 0 0\nVpw1 pw1 0 1.2\n"


def train_wave(widths, release_shift, supply=1.2, period=6.4 * NS):
    """A train run as load() gives it: widths per cycle (None for a gap), release moved by release_shift(t)."""
    edges = pulsegen.FIRST_EDGE + period * np.arange(len(widths))
    t = jittered_time(edges[-1] + 2.5 * NS, 2 * PS)
    current = np.zeros_like(t)
    gate = np.full_like(t, 2.5)
    source = np.zeros_like(t)
    for start, width in zip(edges, widths):
        source += trapezoid(t, start + 25 * PS, period / 2, 50 * PS, 0.0, supply)
        if width is None:
            continue
        on = start + 0.7 * NS
        width = width + release_shift(on + width)
        current += trapezoid(t, on, width, 30 * PS, 0.0, 0.2e-3)
        gate -= trapezoid(t, on - 20 * PS, width + 10 * PS, 40 * PS, 0.0, 2.5)
    return {"t": t, "gate": gate, "conduction": current, "source": source, "vdda": np.full_like(t, 2.5)}


def test_train_figures_known_answer():
    widths = [130 * PS, 120 * PS] + [100 * PS] * 9 + [104 * PS] + [None, None] + [110 * PS]
    figures = pulsegen.train_figures(train_wave(widths, lambda time: 0.0 * time), 1.2)
    assert figures["pw_pulse_ps_1"] == pytest.approx(130, abs=0.5)
    assert figures["pw_pulse_ps_13"] == pytest.approx(110, abs=0.5)
    assert figures["pw_spread_ps_0"] == pytest.approx(4, abs=0.5)
    assert figures["pw_after_gap_ps_0"] == pytest.approx(110, abs=0.5)
    assert figures["pw_gap_step_ps_0"] == pytest.approx(110 - 100.4, abs=0.5)
    assert figures["pw_first_ps_0"] == pytest.approx(130 - 100.4, abs=0.5)
    assert figures["enable_pulses"] == 1
    assert figures["enable_width_ps"] == pytest.approx(120, abs=1)


def test_train_spread_in_both_orders():
    widths = [100 * PS] * 4 + [108 * PS] + [100 * PS] * 7 + [None, None] + [100 * PS]
    assert pulsegen.train_figures(train_wave(widths, lambda time: 0.0 * time), 1.2)[
        "pw_spread_ps_0"] == pytest.approx(8, abs=0.5)
    widths = [100 * PS] * 4 + [92 * PS] + [100 * PS] * 7 + [None, None] + [100 * PS]
    assert pulsegen.train_figures(train_wave(widths, lambda time: 0.0 * time), 1.2)[
        "pw_spread_ps_0"] == pytest.approx(8, abs=0.5)


def test_train_with_a_pulse_in_the_gap_fails():
    widths = [100 * PS] * 12 + [100 * PS, None] + [100 * PS]
    with pytest.raises(ValueError, match="inj_en"):
        pulsegen.train_figures(train_wave(widths, lambda time: 0.0 * time), 1.2)


def test_train_with_a_missing_pulse_fails():
    widths = [100 * PS] * 5 + [None] + [100 * PS] * 6 + [None, None] + [100 * PS]
    with pytest.raises(ValueError, match="inj_en"):
        pulsegen.train_figures(train_wave(widths, lambda time: 0.0 * time), 1.2)


def ripple_pair(push, widths=(120 * PS, 100 * PS)):
    plus = train_wave(list(widths), lambda time: push * pulsegen.ripple_phase(time))
    minus = train_wave(list(widths), lambda time: -push * pulsegen.ripple_phase(time))
    return plus, minus


@pytest.mark.parametrize("on", ["gate", "conduction"])
def test_release_pushing_known_answer_and_sign(on):
    plus, minus = ripple_pair(0.5 * PS)
    assert pulsegen.release_pushing(plus, minus, 1.2, on) == pytest.approx(0.5 * PS, abs=0.03 * PS)
    assert pulsegen.release_pushing(minus, plus, 1.2, on) == pytest.approx(-0.5 * PS, abs=0.03 * PS)
    plus, minus = ripple_pair(1.0 * PS)
    assert pulsegen.release_pushing(plus, minus, 1.2, on) == pytest.approx(1.0 * PS, abs=0.03 * PS)


def test_gate_release_level_below_vdda():
    wave = train_wave([100 * PS, 100 * PS], lambda time: 0.0 * time)
    releases = pulsegen.gate_releases(wave, 1.2, drop=0.9)
    # the gate rises from 0 to 2.5 V over 40 ps centred 10 ps before the conduction release
    rise_mid = pulsegen.FIRST_EDGE + 0.7 * NS + 90 * PS
    expected = rise_mid - 20 * PS + 40 * PS * (2.5 - 0.9) / 2.5
    assert releases[0] == pytest.approx(expected, abs=0.5 * PS)
    assert pulsegen.gate_releases(wave, 1.2, drop=0.5)[0] > releases[0] + 5 * PS


def test_unknown_release_fails():
    plus, minus = ripple_pair(0.5 * PS)
    with pytest.raises(ValueError, match="unknown release"):
        pulsegen.release_pushing(plus, minus, 1.2, on="switch")


def test_release_pushing_with_unequal_runs_fails():
    plus, _ = ripple_pair(0.5 * PS)
    minus = train_wave([100 * PS], lambda time: 0.0 * time)
    with pytest.raises(ValueError, match="different numbers"):
        pulsegen.release_pushing(plus, minus, 1.2)


# OPERATING POINT

def test_operating_point_without_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pulsegen.spice, "run", lambda *args, **kwargs: {"op_inj_b_v": 2.5})
    monkeypatch.setattr(pulsegen.spice, "header_text", lambda corner: HEADER)
    with pytest.raises(ValueError, match="op_idda_ma"):
        pulsegen.operating_point("tt", tmp_path)


# PULSE TABLE

def test_pulse_figures_per_cycle():
    widths = [100 * PS, None, 150 * PS]
    wave = train_wave(widths, lambda time: 0.0 * time)
    starts, on, off, peak, down, up = pulsegen.pulse_figures(wave, 1.2)
    assert np.allclose(off - on, [100 * PS, 150 * PS], atol=0.5 * PS)
    assert np.allclose(on - starts, 0.7 * NS - 25 * PS, atol=0.5 * PS)
    assert np.allclose(up - down, [110 * PS, 160 * PS], atol=1 * PS)


def test_pulse_figures_with_a_gate_but_no_conduction_fails():
    wave = train_wave([100 * PS, 100 * PS], lambda time: 0.0 * time)
    second = wave["t"] > pulsegen.FIRST_EDGE + pulsegen.PERIOD
    wave["conduction"][second] = 0.0
    with pytest.raises(ValueError, match="does not follow"):
        pulsegen.pulse_figures(wave, 1.2)


# SMOOTHING

def test_smoothing_keeps_the_half_peak_edges_and_removes_ringing():
    t, current, edges = conduction_run([100 * PS, 60 * PS])
    ringing = 0.02e-3 * (-1.0) ** np.arange(t.size)
    pulses = pulsegen.cycle_pulses(t, current + ringing, edges)
    on, off, peak = (np.array(column) for column in zip(*pulses))
    assert np.allclose(off - on, [100 * PS, 60 * PS], atol=1 * PS)
    assert np.allclose(peak, 0.2e-3, rtol=0.03)
    clean = pulsegen.cycle_pulses(t, current, edges)
    assert np.allclose([pulse[1] - pulse[0] for pulse in clean], [100 * PS, 60 * PS], atol=0.2 * PS)


def test_smoothing_keeps_a_level():
    t = jittered_time(1 * NS, 2 * PS)
    grid, value = pulsegen.smoothed(t, np.full_like(t, 3.0))
    assert np.allclose(value[20:-20], 3.0)
    assert grid[1] - grid[0] == pytest.approx(pulsegen.GRID_STEP)


def test_solver_ringing_alone_is_no_pulse():
    t, current, edges = conduction_run([100 * PS])
    ringing = 0.3e-9 * (-1.0) ** np.arange(t.size)
    with pytest.raises(ValueError, match="never conducts"):
        pulsegen.cycle_pulses(t, ringing, edges)
