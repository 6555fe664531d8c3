import numpy as np
import pytest

from aalu import enable
from aalu.measure import crossings

PS = 1e-12
NS = 1e-9
PERIOD = 400 * PS
SUPPLY = 1.2


def square(t, edges, start_high=False):
    """CMOS level that toggles at each edge time, with 20 ps ramps."""
    level = np.full_like(t, float(start_high))
    for k, edge in enumerate(edges):
        ramp = np.clip((t - edge) / (20 * PS) + 0.5, 0, 1)
        level = level + (ramp if (k % 2 == 0) != start_high else -ramp)
    return SUPPLY * level


# GRAY CODE

def test_gray_round_trip_and_known_word():
    for state in range(16):
        assert enable.gray_to_binary(enable.binary_to_gray(state)) == state
    assert enable.gray_to_binary([0, 0, 1, 1]) == 8     # 1100 enters state 8
    assert enable.gray_to_binary([0, 0, 1, 0]) == 7     # 0100
    assert enable.binary_to_gray(15) == [0, 0, 0, 1]


def test_neighbouring_states_differ_in_one_bit():
    for state in range(16):
        first, second = enable.binary_to_gray(state), enable.binary_to_gray((state + 1) % 16)
        assert sum(a != b for a, b in zip(first, second)) == 1


def test_garbled_bit_fails():
    with pytest.raises(ValueError):
        enable.gray_to_binary([0, 2, 1, 0])


# TRUE COUNT

def test_true_state_counts_from_divclk():
    rises = [10 * NS, 10 * NS + 16 * PERIOD]
    assert enable.true_state(9 * NS, rises, PERIOD) is None
    assert enable.true_state(10 * NS + 0.5 * PERIOD, rises, PERIOD) == 8
    assert enable.true_state(10 * NS + 3.5 * PERIOD, rises, PERIOD) == 11
    assert enable.true_state(10 * NS + 8.2 * PERIOD, rises, PERIOD) == 0
    assert enable.true_state(10 * NS + 16.2 * PERIOD, rises, PERIOD) == 8


def test_missing_divclk_rise_fails():
    with pytest.raises(enable.EnableError):
        enable.true_state(10 * NS + 17 * PERIOD, [10 * NS], PERIOD)


def test_state_distance_wraps():
    assert enable.state_distance(15, 0) == 1
    assert enable.state_distance(0, 15) == 1
    assert enable.state_distance(3, 5) == 2
    assert enable.state_distance(5, 3) == 2
    assert enable.state_distance(0, 8) == 8


def test_gray_errors_allow_one_state_either_way():
    rises = [10 * NS]
    at = 10 * NS + 4.5 * PERIOD                      # state 12
    reads = [(at, 12), (at, 11), (at, 13), (at, 14), (at, 10), (9 * NS, 3)]
    errors, offsets = enable.gray_errors(reads, rises, PERIOD)
    assert [state for _, state, _ in errors] == [14, 10]
    assert all(expected == 12 for _, _, expected in errors)
    assert len(offsets) == 5                          # the read before divclk is not scored
    assert offsets[0] == pytest.approx(4.5 * PERIOD)


# SAMPLED CODES

def test_sampled_codes_read_each_edge():
    t = np.linspace(0, 12 * NS, 24001)
    clock = square(t, [2 * NS, 2.6 * NS, 5 * NS, 5.6 * NS])
    # state 5 (gray 0111) until 4 ns, then 6 (0101): bit 1 falls
    bits = [square(t, []) + SUPPLY, square(t, [4 * NS], start_high=True), square(t, []) + SUPPLY, square(t, [])]
    reads = enable.sampled_codes(t, clock, bits, SUPPLY, read_delay=1 * NS)
    assert [state for _, state in reads] == [5, 6]
    assert reads[0][0] == pytest.approx(2 * NS, abs=1 * PS)


def test_garbled_read_fails():
    t = np.linspace(0, 6 * NS, 6001)
    clock = square(t, [2 * NS, 2.6 * NS])
    half = np.full_like(t, SUPPLY / 2)
    with pytest.raises(enable.EnableError):
        enable.sampled_codes(t, clock, [half, half, half, half], SUPPLY, read_delay=1 * NS)


def test_unresolved_level_is_none_but_a_missing_time_fails():
    t = np.linspace(0, 2 * NS, 2001)
    ramp = SUPPLY * t / t[-1]
    assert enable.level_or_none(t, ramp, 0.1 * NS, SUPPLY) == 0
    assert enable.level_or_none(t, ramp, 1.0 * NS, SUPPLY) is None
    assert enable.level_or_none(t, ramp, 1.9 * NS, SUPPLY) == 1
    with pytest.raises(enable.EnableError):
        enable.level_or_none(t, ramp, 3 * NS, SUPPLY)


def test_read_after_the_end_fails():
    t = np.linspace(0, 2.9 * NS, 2901)
    clock = square(t, [2 * NS, 2.6 * NS])
    low = np.zeros_like(t)
    with pytest.raises(enable.EnableError):
        enable.sampled_codes(t, clock, [low] * 4, SUPPLY, read_delay=1 * NS)


# LOCK PHASE SWEEP

def sweep(flip_low, flip_high, step=12.5 * PS):
    phases = np.arange(0, PERIOD, step)
    levels = [int(flip_low <= phase < flip_high) for phase in phases]
    return phases, levels


def test_flips_of_a_sweep():
    phases, levels = sweep(112.5 * PS, 312.5 * PS)
    flips = enable.flip_phases(phases, levels, PERIOD)
    assert flips == pytest.approx([106.25 * PS, 306.25 * PS])
    inverted = [1 - level for level in levels]
    assert enable.flip_phases(phases, inverted, PERIOD) == pytest.approx(flips)


def test_flip_across_the_wrap():
    phases, levels = sweep(0.0, 200 * PS)
    flips = enable.flip_phases(phases, levels, PERIOD)
    assert flips == pytest.approx([193.75 * PS, 393.75 * PS])


def test_ring_phases_from_the_last_rise():
    rises = 15 * PS + np.arange(10) * PERIOD
    events = [15 * PS + 2 * PERIOD + 90 * PS, 15 * PS + 5 * PERIOD + 310 * PS]
    assert enable.ring_phases(events, rises, PERIOD) == pytest.approx([90 * PS, 310 * PS])
    with pytest.raises(enable.EnableError):
        enable.ring_phases([10 * PS], rises, PERIOD)


def sampled_sweep(delay, step=12.5 * PS):
    """Ring phase at the injrep fall and the sign of the ring a delay later (high after a rising crossing)."""
    phases = np.arange(0, PERIOD, step) + 3 * PS
    levels = [int(np.mod(phase + delay, PERIOD) < PERIOD / 2) for phase in phases]
    return phases, levels


@pytest.mark.parametrize("delay", [70 * PS, 130 * PS])
def test_sample_delay_recovered_from_the_sweep(delay):
    phases, levels = sampled_sweep(delay)
    delays = enable.sample_delays(enable.flip_phases(phases, levels, PERIOD), PERIOD)
    assert len(delays) == 2
    assert delays == pytest.approx([delay, delay], abs=6.3 * PS)


def test_lock_margins_modulo_half_a_period():
    margins = enable.lock_margins({0: -20 * PS, 1: 10 * PS, 2: 170 * PS}, [80 * PS], PERIOD)
    assert margins[0] == pytest.approx(100 * PS)
    assert margins[1] == pytest.approx(70 * PS)
    assert margins[2] == pytest.approx(90 * PS)


def test_lock_margin_takes_the_nearer_sample_in_either_order():
    points = {0: 40 * PS}
    assert enable.lock_margins(points, [75 * PS, 150 * PS], PERIOD)[0] == pytest.approx(35 * PS)
    assert enable.lock_margins(points, [150 * PS, 75 * PS], PERIOD)[0] == pytest.approx(35 * PS)


def test_constant_lock_phase_fails():
    with pytest.raises(enable.EnableError):
        enable.lock_margins({0: 0.0}, [], PERIOD)


# RUNT COMPARISON

def test_mismatched_edges():
    clean = {True: np.array([1, 5, 9]) * NS, False: np.array([3, 7]) * NS}
    same = {True: clean[True] + 50 * PS, False: clean[False] - 30 * PS}
    assert enable.mismatched_edges(clean, same) == (0, pytest.approx(50 * PS))
    stepped = {True: clean[True] + PERIOD, False: clean[False]}
    assert enable.mismatched_edges(clean, stepped)[0] == 6
    extra = {True: np.array([1, 5, 9, 11]) * NS, False: clean[False]}
    assert enable.mismatched_edges(clean, extra)[0] == 1
    assert enable.mismatched_edges(extra, clean)[0] == 1
    flipped = {True: clean[False], False: clean[True]}
    assert enable.mismatched_edges(clean, flipped)[0] == 10


def test_largest_gap_round_the_period():
    span = 6.4 * NS
    offsets = np.arange(128) * 50 * PS
    assert enable.largest_gap(offsets, span) == pytest.approx(50 * PS)
    assert enable.largest_gap(np.delete(offsets, 7), span) == pytest.approx(100 * PS)
    assert enable.largest_gap(offsets[1:], span) == pytest.approx(100 * PS)


# STIMULUS

def test_ring_clock_crossings_and_runt():
    points = enable.ring_points(4 * NS)
    t, v = np.array(points).T
    rising = crossings(t, v, 0.0, rising=True)
    assert rising[:3] == pytest.approx([15 * PS, 415 * PS, 815 * PS])
    runt = enable.ring_points(4 * NS, runt_crossings=[2.215 * NS])
    t, v = np.array(runt).T
    flat = (t >= 2.135 * NS) & (t <= 2.215 * NS)
    assert np.all(v[flat] == 0)
    assert np.interp(2.11 * NS, t, v) > 0.1
    assert np.interp(2.23 * NS, t, v) < -0.1
    assert np.interp(2.175 * NS, t, v) == 0


def test_ring_clock_hop_delays_every_later_crossing_by_half_a_period():
    t, v = np.array(enable.ring_points(4 * NS, hop=1.0 * NS)).T
    rising = crossings(t, v, 0.0, rising=True)
    falling = crossings(t, v, 0.0, rising=False)
    assert rising[:4] == pytest.approx([15 * PS, 415 * PS, 815 * PS, 1415 * PS])
    assert falling[2:4] == pytest.approx([1215 * PS, 1615 * PS])
    assert np.min(np.diff(np.sort(np.concatenate([rising, falling])))) == pytest.approx(200 * PS)


def test_shortest_half_of_a_clock_with_a_runt():
    t = np.linspace(0, 4 * NS, 40001)
    clock = np.sin(2 * np.pi * t / PERIOD)
    assert enable.shortest_half(t, clock, 0.5 * NS) == pytest.approx(200 * PS, abs=0.5 * PS)
    clock[(t > 2.05 * NS) & (t < 2.09 * NS)] *= -1
    assert enable.shortest_half(t, clock, 0.5 * NS) < 50 * PS
    with pytest.raises(enable.EnableError):
        enable.shortest_half(t, clock, 3.9 * NS)


def test_stimulus_places_every_sample_and_sweep_phase():
    table = enable.cases()
    text = enable.samplers(table["fall"]["samples"])
    assert text.count("sg13g2_dfrbp_1") == 4 and text.count("0 enable_sampler\n") == enable.BANKS
    offsets = np.mod(np.array(table["fall"]["samples"]) - enable.SAMPLE_START, 6.4 * NS)
    assert enable.largest_gap(offsets, 6.4 * NS) == pytest.approx(200 * PS)
    both = np.concatenate([offsets, np.mod(np.array(table["rise"]["samples"]) - enable.SAMPLE_START
                                           - PERIOD / 2, 6.4 * NS)])
    assert enable.largest_gap(both, 6.4 * NS) == pytest.approx(100 * PS)
    assert "dfrbp" not in enable.samplers([])
    sweep = np.mod(table["sweep"]["injections"][1:], PERIOD)
    assert np.sort(sweep) == pytest.approx(np.arange(enable.SWEEP_POINTS) * 12.5 * PS, abs=0.01 * PS)
    assert table["rise"]["tinj"] - table["fall"]["tinj"] == pytest.approx(PERIOD / 2)


def test_pwl_rejects_time_going_back():
    with pytest.raises(ValueError):
        enable.pwl("v1", "a", "0", [(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)])


def test_missing_or_short_waves_fail(tmp_path):
    with pytest.raises(enable.EnableError):
        enable.load(tmp_path)
    np.savetxt(tmp_path / "waves.txt", np.ones((4, 6)))
    with pytest.raises(enable.EnableError):
        enable.load(tmp_path)


def test_header_without_vddd_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* nokit\n.param vdd=2.5\n")
    with pytest.raises(enable.EnableError):
        enable.supply_of(tmp_path)
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=2.5\n.param vddd=1.2\n")
    assert enable.supply_of(tmp_path) == 1.2


def test_fine_samples_straddle_each_change():
    changes = [k * PERIOD + 150 * PS for k in range(16)]
    times = enable.fine_samples(6 * NS, changes)
    assert len(times) == 32
    for bank in range(enable.BANKS):
        assert min(np.diff(times[bank::enable.BANKS])) > enable.READ_DELAY + 150 * PS
    enable.samplers(times)
    offsets = sorted(np.mod(np.array(times) - 6 * NS, 6.4 * NS))
    assert offsets[:4] == pytest.approx([142 * PS, 158 * PS, 542 * PS, 558 * PS])
    with pytest.raises(ValueError):
        enable.samplers([1 * NS, 1.1 * NS, 1.2 * NS, 1.3 * NS, 1.4 * NS])


def test_state_changes_group_the_bit_edges():
    t = np.linspace(0, 20 * NS, 40001)
    rises = [2 * NS, 2 * NS + 6.4 * NS, 2 * NS + 12.8 * NS]
    # bit 0 toggles 250 ps after every second ring period, bit 1 30 ps later on the others
    bit0 = square(t, [2 * NS + k * 2 * PERIOD + 250 * PS for k in range(22)])
    bit1 = square(t, [2 * NS + (2 * k + 1) * PERIOD + 280 * PS for k in range(22)])
    changes = enable.state_changes(t, [bit0, bit1], rises, SUPPLY)
    assert len(changes) == 16
    assert changes[0] == pytest.approx(250 * PS, abs=1 * PS)
    assert changes[1] == pytest.approx(PERIOD + 280 * PS, abs=1 * PS)


def test_state_changes_keep_close_changes_of_two_bits():
    t = np.linspace(0, 20 * NS, 40001)
    rises = [2 * NS, 2 * NS + 6.4 * NS, 2 * NS + 12.8 * NS]
    bit0 = square(t, [2 * NS + k * 2 * PERIOD + 250 * PS for k in range(22)])
    # bit 3 toggles once a divider cycle, 15 ps after a bit 0 edge
    bit3 = square(t, [2 * NS + k * 8 * PERIOD + 265 * PS for k in range(6)])
    changes = enable.state_changes(t, [bit0, bit3], rises, SUPPLY)
    assert len(changes) == 10
    assert changes[:2] == pytest.approx([250 * PS, 265 * PS], abs=1 * PS)


# RETIMING MARGIN

def test_retime_margin_against_the_sampling_sense():
    t = np.linspace(0, 8 * NS, 16001)
    ring = np.sin(2 * np.pi * t / PERIOD)                # rises through zero at multiples of 400 ps
    phase = np.mod(t, 2 * PERIOD)
    bit = np.where((phase >= 130 * PS) & (phase < PERIOD + 130 * PS), 0.2, -0.2)   # 130 ps after each rise
    assert enable.retime_margin(t, bit, ring, True, 1 * NS) == pytest.approx(130 * PS, abs=2 * PS)
    # against the falling crossings the change lies 70 ps before the next one
    assert enable.retime_margin(t, bit, ring, False, 1 * NS) == pytest.approx(70 * PS, abs=2 * PS)


def test_retime_margin_with_no_change_fails():
    t = np.linspace(0, 4 * NS, 8001)
    ring = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(enable.EnableError):
        enable.retime_margin(t, np.full_like(t, 0.2), ring, True, 1 * NS)


def sweep_results(delay, unresolved=0):
    """Sweep results with the ring rising every 400 ps from 15 ps and the sample a delay after each fall."""
    table = enable.cases(["sweep"])
    count = len(table["sweep"]["injections"])
    falls = 20 * NS + np.arange(count) * (2 * PERIOD + 12.5 * PS) + 1 * PS
    rises = 15 * PS + np.arange(int(falls[-1] / PERIOD) + 2) * PERIOD
    levels = [int(np.mod(fall + delay - 15 * PS, PERIOD) < PERIOD / 2) for fall in falls]
    for k in range(unresolved):
        levels[3 + 2 * k] = None
    sweep = {"injrep_falls": falls, "ring_rises": rises, "phase_reads": levels,
             "offsets": [], "errors": [], "skew": None, "retime": {}, "slip": 1}
    return {"sweep": sweep}, table


def test_summary_margin_of_each_code():
    results, table = sweep_results(80 * PS)
    figures = enable.summarise(results, table, "tt")
    assert figures["lock_phase_sample0_ps"] == pytest.approx(80, abs=6.3)
    assert figures["slip_sweep"] == 1
    expected = {code: min(abs(80 - point) % 200, 200 - abs(80 - point) % 200)
                for code, point in enable.LOCK_POINTS_PS["tt"].items()}
    for code, margin in expected.items():
        assert figures[f"lock_phase_margin_pw{code}_ps"] == pytest.approx(margin, abs=6.3)
    assert figures["lock_phase_margin_ps"] == pytest.approx(min(expected.values()), abs=6.3)


def test_summary_fails_on_many_unresolved_reads_or_an_unknown_corner():
    results, table = sweep_results(80 * PS, unresolved=enable.UNRESOLVED_MAX)
    assert enable.summarise(results, table, "tt")["lock_phase_unresolved"] == enable.UNRESOLVED_MAX
    results, table = sweep_results(80 * PS, unresolved=enable.UNRESOLVED_MAX + 1)
    with pytest.raises(enable.EnableError):
        enable.summarise(results, table, "tt")
    results, table = sweep_results(80 * PS)
    with pytest.raises(enable.EnableError):
        enable.summarise(results, table, "nokit")


def test_runt_case_without_its_clean_case_fails():
    table = enable.cases(["fall_runt"])
    runt = {"offsets": [], "errors": [], "skew": None, "retime": {}, "phase_reads": [0] * 5}
    with pytest.raises(enable.EnableError):
        enable.summarise({"fall_runt": runt}, table, "tt")


# WINDOW PLACEMENT

def test_lock_crossing_is_the_last_before_the_sample():
    ring_edges = np.arange(30) * PERIOD / 2 + 22 * PS
    fall = 10 * PERIOD / 2 + 22 * PS - 30 * PS          # a crossing 30 ps after the fall
    assert enable.lock_crossing(ring_edges, fall) == pytest.approx(fall + 30 * PS)
    fall = 10 * PERIOD / 2 + 22 * PS - 150 * PS         # 150 ps after: the one before serves
    assert enable.lock_crossing(ring_edges, fall) == pytest.approx(fall - 50 * PS)
    with pytest.raises(enable.EnableError):
        enable.lock_crossing(ring_edges, -1 * NS)


def test_window_interval_takes_the_crossings_ahead_of_its_edges():
    ring_edges = np.arange(60) * PERIOD / 2
    fall = 10 * NS
    # window edges 95 ps after the crossings 200 ps before and 600 ps after the fall,
    # and the B window eight periods later
    rises = [fall - 200 * PS + 95 * PS, fall + 8 * PERIOD - 200 * PS + 95 * PS]
    falls = [fall + 600 * PS + 95 * PS, fall + 8 * PERIOD + 600 * PS + 95 * PS]
    start, end = enable.window_interval(ring_edges, rises, falls, fall)
    assert start == pytest.approx(fall - 200 * PS) and end == pytest.approx(fall + 600 * PS)
    with pytest.raises(enable.EnableError):
        enable.window_interval(ring_edges, [], falls, fall)
    with pytest.raises(enable.EnableError):
        enable.window_interval(ring_edges, rises[:1], [], fall)


def test_switch_times_of_a_code():
    close, release, width, point = enable.switch_times("tt", 0, 23.7 * PS)
    assert release == pytest.approx((21 - 23.7) * PS)
    assert close == pytest.approx((21 - 23.7 - 115) * PS)
    assert width == pytest.approx((115 - 21 + 26) * PS)
    assert point == pytest.approx(23.7 * PS)
    # a lock crossing after the sample is taken half a period earlier
    assert enable.switch_times("ss", 3, 141.8 * PS)[3] == pytest.approx(-58.2 * PS)


def bench_placement():
    return {"point": 0.0, "width": 120 * PS, "start": -200 * PS, "end": 600 * PS,
            "arrival": 0.0, "taken": 200 * PS, "previous": -200 * PS,
            "sample": 250 * PS, "slot_fall": 400 * PS, "early": 90 * PS, "opened": -120 * PS}


def test_code_margins_known_answer():
    margins = enable.code_margins("tt", bench_placement())
    assert sorted(margins) == [0, 1, 2]
    pw0 = margins[0]
    assert pw0["close"] == pytest.approx((200 + 21 - 23.7 - 115) * PS)
    assert pw0["settled"] == pytest.approx((600 - 21 + 23.7 - 400) * PS)
    # the bench's pulse is 120 ps wide against 120 ps for pw 0, and its lock crossing 23.7 ps earlier
    assert pw0["release_setup"] == pytest.approx((200 + 23.7) * PS)
    assert pw0["release_hold"] == pytest.approx((200 - 23.7) * PS)
    assert pw0["endet_late"] == pytest.approx((400 - 250 + 23.7) * PS)
    assert pw0["endet_early"] == pytest.approx((250 - 23.7) * PS)
    # the early sample moves with the injection, the window's rise with the ring
    assert pw0["endet_open"] == pytest.approx((90 - 23.7 + 120) * PS)
    assert pw0["endet_next"] == pytest.approx((-120 + 400 - 90 + 23.7) * PS)
    assert pw0["release"] == pytest.approx((200 + 21 - 23.7) * PS)
    # a wider code closes the switch earlier
    assert margins[2]["close"] < margins[1]["close"] < pw0["close"]
    with pytest.raises(enable.EnableError):
        enable.code_margins("nokit", bench_placement())


def test_placement_figures_take_the_worse_lock_point_in_either_order():
    early = dict(bench_placement(), start=-190 * PS)
    late = dict(bench_placement(), start=-230 * PS)

    def result(placed):
        rows = [{key: placed[key] for key in ("point", "width", "start", "end", "sample", "slot_fall",
                                              "early", "opened")}] * 2
        release = {key: placed[key] for key in ("arrival", "taken", "previous")}
        return {"placements": rows, "release": dict(release, delay=150 * PS), "parity": 0, "even_margin": 2 * NS}

    for first, second in ((early, late), (late, early)):
        figures = enable.placement_figures({"fall": result(first), "rise": result(second)}, "tt")
        assert figures["close_margin_pw0_ps"] == pytest.approx(200 + 21 - 23.7 - 115 - 10, abs=0.01)
        assert figures["close_margin_ps"] == pytest.approx(200 + 21 + 10.6 - 184 - 10, abs=0.01)
        assert figures["window_parity_errors"] == 0
        assert figures["fall_release_margin_ps"] != figures["rise_release_margin_ps"]
        assert min(figures["fall_release_margin_ps"], figures["rise_release_margin_ps"]) \
            == pytest.approx(figures["release_margin_ps"])


def test_window_that_moves_between_injections_fails():
    rows = [dict(bench_placement()), dict(bench_placement(), start=-600 * PS)]
    rows = [{key: row[key] for key in ("point", "width", "start", "end", "sample", "slot_fall", "early", "opened")}
            for row in rows]
    result = {"placements": rows, "release": {"arrival": 0, "taken": 0, "previous": 0, "delay": 0}}
    with pytest.raises(enable.EnableError):
        enable.case_placement(result, "fall")
    with pytest.raises(enable.EnableError):
        enable.case_placement({"placements": [], "release": {}}, "fall")


def test_window_parity_counts_missing_and_extra_windows():
    t = np.linspace(0, 40 * NS, 40001)
    falls = [10 * NS, 16.4 * NS, 22.8 * NS, 29.2 * NS]
    opens = [10.3 * NS, 11.1 * NS, 22.8 * NS + 300 * PS, 23.6 * NS]    # windows at the first and third
    en_a = square(t, opens)
    assert enable.window_parity(t, en_a, falls, [True, False, True, False], SUPPLY) == 0
    assert enable.window_parity(t, en_a, falls, [False, True, False, True], SUPPLY) == 4
    assert enable.window_parity(t, en_a, falls, [True, False, True, True], SUPPLY) == 1


def test_clock_sample_margin_is_the_nearest_data_edge():
    t = np.linspace(0, 20 * NS, 20001)
    clock = square(t, [5 * NS, 6 * NS, 11.4 * NS, 12.4 * NS])
    data = square(t, [7 * NS, 13.4 * NS])
    assert enable.clock_sample_margin(t, clock, data, 1 * NS, SUPPLY) == pytest.approx(2 * NS, abs=5 * PS)
    data = square(t, [4.7 * NS, 13.4 * NS])
    assert enable.clock_sample_margin(t, clock, data, 1 * NS, SUPPLY) == pytest.approx(0.3 * NS, abs=5 * PS)
    with pytest.raises(enable.EnableError):
        enable.clock_sample_margin(t, clock, data, 15 * NS, SUPPLY)


def test_wider_bench_pulse_keeps_its_end():
    case = dict(enable.cases(["fall"])["fall"])
    ends = []
    for width in (150 * PS, 192 * PS):
        case["width"] = width
        text = enable.stimulus(case)
        rows = text[text.index("vinj"):].split("\n+")
        words = " ".join(rows).replace("vinj injsrc 0 pwl(", "").split(")")[0].split()
        times = [float(word) for word in words[0::2]]
        levels = [word for word in words[1::2]]
        rises = [times[k] for k in range(1, len(times)) if levels[k] == "{1*vddd}" and levels[k - 1] == "{0*vddd}"]
        falls = [times[k] for k in range(1, len(times)) if levels[k] == "{0*vddd}" and levels[k - 1] == "{1*vddd}"]
        first = [k for k, rise in enumerate(rises) if rise > enable.TRST][0]
        assert falls[first] - rises[first] == pytest.approx(width, abs=0.1 * PS)
        ends.append(falls[first])
    assert ends[0] == pytest.approx(ends[1], abs=0.1 * PS)
