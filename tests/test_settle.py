import numpy as np
import pytest

from aalu import settle

NS = 1e-9


def relaxing(t, start, final, tau, t0=0.0):
    """A first-order approach from start to final beginning at t0."""
    return np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))


# SETTLE TIME

def test_settle_time_of_a_first_order_step():
    t = np.linspace(0, 1000 * NS, 20001)
    trace = relaxing(t, 0.0, 1.0, 40 * NS)
    # within 0.5 % after ln(200) time constants
    expected = 40 * NS * np.log(200)
    assert settle.settle_time(t, trace, 1.0, 0.005) == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_from_start():
    t = np.linspace(0, 1000 * NS, 20001)
    trace = relaxing(t, 2.0, 1.0, 20 * NS, t0=100 * NS)
    expected = 20 * NS * np.log(1 / 0.01)
    assert settle.settle_time(t, trace, 1.0, 0.01, start=100 * NS) == pytest.approx(expected, rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    t = np.linspace(0, 1000 * NS, 10001)
    trace = np.ones_like(t)
    trace[(t > 300 * NS) & (t < 310 * NS)] = 1.02      # a late glitch, after an early settle
    assert settle.settle_time(t, trace, 1.0, 0.005) == pytest.approx(310 * NS, abs=0.2 * NS)


def test_settle_time_is_symmetric_in_sign():
    t = np.linspace(0, 1000 * NS, 20001)
    above = relaxing(t, 1.5, 1.0, 30 * NS)
    below = relaxing(t, 0.5, 1.0, 30 * NS)
    assert settle.settle_time(t, above, 1.0, 0.005) == pytest.approx(settle.settle_time(t, below, 1.0, 0.005))


def test_settle_time_of_a_trace_that_never_settles_fails():
    t = np.linspace(0, 1000 * NS, 1001)
    trace = relaxing(t, 0.0, 1.0, 400 * NS)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, trace, 1.0, 0.005)


def test_an_unsettled_trace_reads_as_infinite_but_garbage_still_fails():
    t = np.linspace(0, 1000 * NS, 1001)
    assert settle.settle_or_inf(t, relaxing(t, 0.0, 1.0, 400 * NS), 1.0, 0.005) == np.inf
    with pytest.raises(settle.SettleError):
        settle.settle_or_inf(t, np.full_like(t, np.nan), 1.0, 0.005)


def test_settle_time_rejects_garbled_input():
    t = np.linspace(0, 100 * NS, 101)
    trace = np.ones_like(t)
    trace[50] = np.nan
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, trace, 1.0, 0.005)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, np.ones(7), 1.0, 0.005)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, np.ones_like(t), 1.0, 0.0)


def test_pair_mean_removes_step_to_step_ringing_only():
    t = np.linspace(0, 100 * NS, 1001)
    ringing = 1.0 + 0.01 * (-1.0) ** np.arange(t.size)
    assert np.allclose(settle.pair_mean(ringing)[1:], 1.0)
    slow = np.sin(2 * np.pi * t / (50 * NS))
    assert np.max(abs(settle.pair_mean(slow)[1:] - slow[1:])) < 0.01


# LARGEST ERROR

def test_largest_error_after_the_window_start():
    t = np.linspace(0, 100 * NS, 1001)
    trace = np.full_like(t, 100e-6)
    trace[t < 30 * NS] = 50e-6                   # ignored, before the window
    trace[np.argmin(abs(t - 40 * NS))] = 103e-6
    trace[np.argmin(abs(t - 60 * NS))] = 98e-6
    assert settle.largest_error(t, trace, 100e-6, 30 * NS) == pytest.approx(3.0)


def test_largest_error_picks_the_worst_in_either_order():
    t = np.linspace(0, 100 * NS, 1001)
    for first, second in ((103e-6, 96e-6), (96e-6, 103e-6)):
        trace = np.full_like(t, 100e-6)
        trace[400] = first
        trace[600] = second
        assert settle.largest_error(t, trace, 100e-6, 30 * NS) == pytest.approx(4.0)


def test_largest_error_needs_a_settled_value():
    t = np.linspace(0, 100 * NS, 101)
    with pytest.raises(settle.SettleError):
        settle.largest_error(t, np.ones_like(t), 0.0, 30 * NS)


# WORST OF SEVERAL

def test_worst_in_both_orders():
    assert settle.worst({"settle_ns_ring": 12.0, "settle_ns_buf": 30.0}, "settle_ns_") == (30.0, "settle_ns_buf")
    assert settle.worst({"settle_ns_buf": 30.0, "settle_ns_ring": 12.0}, "settle_ns_") == (30.0, "settle_ns_buf")
    with pytest.raises(settle.SettleError):
        settle.worst({"settle_ns_ring": 1.0}, "dac_settle_ns")


# FIGURES FROM WAVES

def wave(t, currents, vtune, vdac):
    columns = {f"i_{name}": np.full_like(t, value) for name, value in currents.items()}
    columns.update(t=t, vtune=vtune, vdac=vdac, core_g=np.zeros_like(t), ctat_g=np.zeros_like(t),
                   pgate=np.zeros_like(t))
    return columns


def test_start_figures_read_each_output_and_vtune():
    t = np.linspace(0, 1000 * NS, 20001)
    currents = {name: 100e-6 for name in settle.OUTPUTS}
    columns = wave(t, currents, relaxing(t, 1.0, 1.5, 50 * NS), np.zeros_like(t))
    columns["i_ring"] = 100e-6 * relaxing(t, 0.8, 1.0, 10 * NS)
    figures = settle.start_figures(columns, currents, 1.5)
    assert figures["settle_ns_ring"] == pytest.approx(10 * np.log(0.2 / 0.005), rel=1e-3)
    assert figures["settle_ns_buf"] == 0.0
    assert figures["error_after_30ns_pct_ring"] == pytest.approx(20 * np.exp(-3), rel=1e-2)
    assert figures["dac_settle_ns"] == pytest.approx(50 * np.log(0.5 / 1e-3), rel=1e-3)


def test_start_figures_catch_an_output_of_the_wrong_sign():
    t = np.linspace(0, 1000 * NS, 2001)
    currents = {name: 100e-6 for name in settle.OUTPUTS}
    columns = wave(t, currents, np.full_like(t, 1.5), np.zeros_like(t))
    columns["i_div"] = -columns["i_div"]
    figures = settle.start_figures(columns, currents, 1.5)
    assert figures["settle_ns_div"] == np.inf
    assert figures["error_after_30ns_pct_div"] == pytest.approx(200.0)
    assert figures["settle_ns_ring"] == 0.0


def test_wake_figures_count_from_wake_up():
    t = np.linspace(0, 1000 * NS, 20001)
    currents = {name: 100e-6 for name in settle.OUTPUTS}
    vdac = relaxing(t, 0.0, 1.2, 20 * NS, t0=20 * NS)
    columns = wave(t, currents, np.full_like(t, 1.2), vdac)
    figures = settle.wake_figures(columns, currents, 1.2, 20 * NS)
    assert figures["dac_wake_settle_ns"] == pytest.approx(20 * np.log(1.2 / 1e-3), rel=1e-3)
    assert figures["wake_settle_ns_ring"] == 0.0


# FILES AND FIGURES

def test_load_reads_every_trace(tmp_path):
    t = np.linspace(0, 1e-6, 50)
    data = np.column_stack([col for index in range(len(settle.TRACES)) for col in (t, t * 0 + index)])
    path = tmp_path / "start.txt"
    np.savetxt(path, data)
    columns = settle.load(path)
    assert columns["vtune"][0] == settle.TRACES.index("vtune")
    assert columns["i_ring"][0] == 0
    assert np.allclose(columns["t"], t)


def test_load_fails_on_missing_or_short_files(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.load(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    np.savetxt(path, np.ones((50, 4)))
    with pytest.raises(settle.SettleError):
        settle.load(path)


def test_settled_currents_need_every_output():
    figures = {f"{name}_ua": 99.9 for name in settle.OUTPUTS}
    assert settle.settled_currents(figures)["ring"] == pytest.approx(99.9e-6)
    del figures["div_ua"]
    with pytest.raises(settle.SettleError):
        settle.settled_currents(figures)
    with pytest.raises(settle.SettleError):
        settle.settled_currents({f"{name}_ua": 0.0 for name in settle.OUTPUTS})


# DAC ALONE

def test_final_value_is_the_mean_of_a_flat_tail():
    t = np.linspace(0, 1000 * NS, 5001)
    trace = 1.5 + 20e-6 * (-1.0) ** np.arange(t.size)
    trace[t < 300 * NS] = 0.0
    assert settle.final_value(t, trace) == pytest.approx(1.5, abs=1e-6)


def test_final_value_of_a_trace_still_moving_fails():
    t = np.linspace(0, 1000 * NS, 5001)
    ramp = 1.5 + 1e-3 * t / t[-1]            # 0.2 mV over the last 200 ns
    with pytest.raises(settle.NotSettled):
        settle.final_value(t, ramp)
    with pytest.raises(settle.SettleError):
        settle.final_value(t[:50], np.ones(50))
    garbled = np.full_like(t, 1.5)
    garbled[-3] = np.nan
    with pytest.raises(settle.SettleError):
        settle.final_value(t, garbled)


def test_alone_figures_from_below_and_above():
    t = np.linspace(0, 1000 * NS, 20001)
    for start in (0.0, 2.4):
        columns = {"t": t, "vdac": relaxing(t, start, 1.2, 20 * NS, t0=20 * NS), "pgate": np.zeros_like(t)}
        figures = settle.alone_figures(columns, 20 * NS)
        assert figures["dac_alone_wake_ns"] == pytest.approx(20 * np.log(1.2 / 1e-3), rel=1e-3)
        assert figures["dac_alone_vdac_v"] == pytest.approx(1.2, abs=1e-6)


def test_alone_figures_of_an_output_that_never_settles_fail():
    t = np.linspace(0, 1000 * NS, 20001)
    columns = {"t": t, "vdac": relaxing(t, 0.0, 1.2, 300 * NS, t0=20 * NS), "pgate": np.zeros_like(t)}
    with pytest.raises(settle.SettleError):
        settle.alone_figures(columns, 20 * NS)


def test_load_reads_the_alone_traces_and_rejects_the_start_layout(tmp_path):
    t = np.linspace(0, 1e-6, 50)
    path = tmp_path / "dac_wake.txt"
    np.savetxt(path, np.column_stack([t, t * 0 + 1.5, t, t * 0 + 1.7]))
    columns = settle.load(path, settle.ALONE_TRACES)
    assert columns["vdac"][0] == 1.5 and columns["pgate"][0] == 1.7
    with pytest.raises(settle.SettleError):
        settle.load(path)
