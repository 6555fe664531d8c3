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
    on, off, peak = pulsegen.conduction_pulses(t, current, edges)
    assert np.allclose(off - on, [100 * PS, 150 * PS, 60 * PS], atol=0.5 * PS)
    assert np.allclose(on, edges + 0.7 * NS, atol=0.5 * PS)
    assert np.allclose(peak, 0.2e-3, rtol=1e-3)


def test_conduction_missing_pulse_fails():
    t, current, edges = conduction_run([100 * PS, 100 * PS, 100 * PS])
    current[(t > edges[1]) & (t < edges[2])] = 0.0
    with pytest.raises(ValueError, match="no conduction pulse"):
        pulsegen.conduction_pulses(t, current, edges)


def test_conduction_without_current_fails():
    t, current, edges = conduction_run([100 * PS])
    with pytest.raises(ValueError, match="never conducts"):
        pulsegen.conduction_pulses(t, 0 * current, edges)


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
    down, up = pulsegen.gate_pulses(t, gate, supply, edges)
    assert np.allclose(up - down, 120 * PS, atol=0.5 * PS)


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
    with pytest.raises(ValueError, match="never"):
        pulsegen.gate_pulses(t, supply, supply, edges)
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
    peak = (90 - pulsegen.RIPPLE_PHASE) / 360 * period
    assert 8.2e-9 < peak < 14.6e-9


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
