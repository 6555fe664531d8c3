import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aalu import tdc

ROOT = Path(__file__).resolve().parent.parent


def bits(value):
    return [(value >> position) & 1 for position in range(10)]


# PHASE INDEX

def test_index_zero_is_just_after_stage0_rises():
    assert tdc.phase_index(0b0101011) == 0
    assert tdc.phase_index(0b0101010) == 13


def test_each_step_flips_exactly_one_stage():
    for index, pattern in enumerate(tdc.PATTERNS):
        following = tdc.PATTERNS[(index + 1) % 14]
        flipped = pattern ^ following
        assert bin(flipped).count("1") == 1
        stage = flipped.bit_length() - 1
        assert stage == (index + 1) % 7


def test_stage0_rises_only_into_index_zero():
    for index, pattern in enumerate(tdc.PATTERNS):
        previous = tdc.PATTERNS[index - 1]
        rises = not previous & 1 and pattern & 1
        assert bool(rises) == (index == 0)


def test_fourteen_distinct_patterns():
    assert len(set(tdc.PATTERNS)) == 14


# COUNT

@pytest.mark.parametrize("raw, count", [
    (0b000_0101011, 0),
    (0b000_0101010, 13),
    (0b001_0101011, 14),
    (0b010_0100101, 31),
    (0b111_0101010, 111),
    (0b101_1010100, 77),
])
def test_decode_known_values(raw, count):
    assert tdc.decode(raw) == count
    assert tdc.decode(bits(raw)) == count
    assert tdc.encode(count) == raw


def test_decode_round_trip():
    assert [tdc.decode(tdc.encode(count)) for count in range(112)] == list(range(112))


# RECONCILED COUNTER

def test_clock_still_low_after_stage0_rose_carries_the_counter():
    # index 1 with the clock low: the rise into index 0 is not yet counted
    assert tdc.decode(0b010_0101000) == 3 * 14 + 1
    assert tdc.decode(0b010_0101001) == 2 * 14 + 1
    assert tdc.decode(0b010_0010100) == 3 * 14 + 5


def test_clock_still_high_after_stage0_fell_does_not_carry():
    assert tdc.decode(0b010_1010111) == 2 * 14 + 8
    assert tdc.decode(0b010_1010110) == 2 * 14 + 8
    assert tdc.decode(0b010_1101011) == 2 * 14 + 12


def test_the_clock_decides_the_pairs_that_differ_in_stage0_alone():
    assert tdc.decode(0b011_0101011) == 3 * 14 + 0
    assert tdc.decode(0b011_0101010) == 3 * 14 + 13
    assert tdc.decode(0b011_1010101) == 3 * 14 + 6
    assert tdc.decode(0b011_1010100) == 3 * 14 + 7


def test_carry_wraps_the_counter():
    assert tdc.decode(0b111_0100100) == 3
    assert tdc.decode(0b111_0100101) == 7 * 14 + 3


def test_twenty_four_patterns_decode():
    valid = [pattern for pattern in range(128) if pattern in tdc.RECONCILED]
    assert len(valid) == 24
    assert set(tdc.PATTERNS) <= set(valid)


@pytest.mark.parametrize("lag", [0.0, 0.4, 1.5, 2.9])
def test_a_lagging_clock_never_tears_the_count(lag):
    # the clock rises lag counts after stage 0 and falls lag counts after it, and the counter counts its rises
    for step in range(2 * tdc.MODULUS * 10):
        phase = step / 10 + 0.05
        index = math.floor(phase) % 14
        since = (phase - lag) % 14
        clock = int(since < 7)
        rises = math.floor((phase - lag) / 14)
        raw = (rises % 8) << 7 | (tdc.PATTERNS[index] & ~1) | clock
        error = tdc.wrap(tdc.decode(raw) - math.floor(phase))
        assert error in (0, -1), f"phase {phase}"
        assert error == 0 or index in (0, 7)


# GARBLED CAPTURES

@pytest.mark.parametrize("raw", [0b000_0000000, 0b000_1111111, 0b011_0110110, 0b000_0101111, 0b000_1010001])
def test_no_ring_state_raises(raw):
    with pytest.raises(tdc.CaptureError):
        tdc.decode(raw)


@pytest.mark.parametrize("capture", [1024, -1, [1] * 9, [0] * 11, None, [0, 1, 2, 0, 0, 0, 0, 0, 0, 0],
                                     [1, 1, 0, 1, 0, 1, 0, 0, None, 0], True])
def test_wrong_width_or_missing_raises(capture):
    with pytest.raises(tdc.CaptureError):
        tdc.decode(capture)


# WINDOWS AND CORRELATOR

def frames(counts_a, counts_b):
    return [tdc.encode(count) for count in counts_a], [tdc.encode(count) for count in counts_b]


def test_window_counts_take_b_of_previous_frame():
    capa, capb = frames([10, 94], [53, 19])
    lengths_a, lengths_b = tdc.window_counts(capa, capb)
    assert lengths_a == [41]
    assert lengths_b == [37]


def test_window_counts_wrap():
    capa, capb = frames([100, 30], [105, 70])
    assert tdc.window_counts(capa, capb) == ([(30 - 105) % 112], [40])


def test_correlate_sign_and_scale():
    # A 3 counts longer than B in every frame
    start_a = [0]
    start_b = []
    position = 0
    lengths_a = [45, 45, 45]
    lengths_b = [42, 42, 42]
    for frame in range(3):
        position += lengths_b[frame]
        start_b.append(position % 112)
        if frame < 2:
            position += lengths_a[frame + 1]
            start_a.append(position % 112)
    capa, capb = frames(start_a, start_b)
    assert tdc.correlate(capa, capb) == [3, 3]


def test_correlate_both_signs():
    capa, capb = frames([0, 87], [42, 20])
    assert tdc.window_counts(capa, capb) == ([45], [45])
    assert tdc.correlate(capa, capb) == [0]
    capa, capb = frames([0, 87], [40, 20])
    assert tdc.correlate(capa, capb) == [2]
    capa, capb = frames([0, 83], [40, 20])
    assert tdc.correlate(capa, capb) == [-6]


def test_correlate_equals_a_minus_b():
    capa, capb = frames([5, 60, 3, 100], [50, 101, 44, 30])
    lengths_a, lengths_b = tdc.window_counts(capa, capb)
    expected = [tdc.wrap(a - b) for a, b in zip(lengths_a, lengths_b)]
    assert tdc.correlate(capa, capb) == expected
    assert expected == [tdc.wrap(10 - 41), tdc.wrap(14 - 41), tdc.wrap(56 - 42)]


def test_wrap_range():
    assert tdc.wrap(55) == 55
    assert tdc.wrap(56) == -56
    assert tdc.wrap(-57) == 55
    assert tdc.wrap(112 + 3) == 3


def test_frame_lists_must_match():
    capa, capb = frames([0, 10, 20], [5, 15])
    with pytest.raises(tdc.CaptureError):
        tdc.window_counts(capa, capb)
    with pytest.raises(tdc.CaptureError):
        tdc.correlate(capa, None)
    with pytest.raises(tdc.CaptureError):
        tdc.correlate([tdc.encode(0)], [tdc.encode(1)])


def test_garbled_frame_raises_in_correlator():
    capa, capb = frames([0, 10], [5, 15])
    capb[1] = 0b000_0000000
    with pytest.raises(tdc.CaptureError):
        tdc.correlate(capa, capb)


# RTL AGAINST PYTHON

RTL_BENCH = """module bench;
  logic [9:0] raw;
  logic [6:0] count;
  integer file, status, value;
  tdc_decode dut (.raw(raw), .count(count));
  initial begin
    file = $fopen("captures.txt", "r");
    while (!$feof(file)) begin
      status = $fscanf(file, "%d\\n", value);
      if (status == 1) begin
        raw = value[9:0];
        #1 $display("%0d %0d", value, count);
      end
    end
    $finish;
  end
endmodule
"""


def rtl_counts(tmp_path, captures):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "bench.sv").write_text(RTL_BENCH)
    (tmp_path / "captures.txt").write_text("".join(f"{capture}\n" for capture in captures))
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tmp_path / "bench.sv"), str(ROOT / "rtl" / "tdc_decode.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    counts = [tuple(map(int, line.split())) for line in output.splitlines() if line[:1].isdigit()]
    assert [raw for raw, _ in counts] == list(captures)
    return [count for _, count in counts]


def python_counts(captures):
    counts = []
    for capture in captures:
        try:
            counts.append(tdc.decode(capture))
        except tdc.CaptureError:
            counts.append(tdc.INVALID)
    return counts


def test_rtl_decode_matches_python_on_every_capture(tmp_path):
    captures = list(range(1024))
    assert rtl_counts(tmp_path, captures) == python_counts(captures)


def test_rtl_decode_matches_python_on_the_transistor_captures(tmp_path):
    _, _, captures, start = tdc.read_case(CASE)
    captures = [start] + captures
    counts = rtl_counts(tmp_path, captures)
    assert counts == python_counts(captures)
    assert tdc.INVALID not in counts


# GATED RING

CASE = ROOT / "tests" / "cases" / "tdc_tt.txt"


def test_ring_carries_its_residue():
    ring = tdc.GatedRing(phase=0.5)
    assert tdc.decode(ring.window(0.0, 1.3e-9, 1e-9)) == 1
    assert tdc.decode(ring.window(5e-9, 6.3e-9, 1e-9)) == 3
    assert ring.phase == pytest.approx(3.1)


def test_ring_scales_with_the_stage_delay():
    assert tdc.decode(tdc.GatedRing().window(0.0, 800e-12, 40e-12)) == 20
    assert tdc.decode(tdc.GatedRing().window(0.0, 800e-12, 20e-12)) == 40
    assert tdc.decode(tdc.GatedRing(offset_s=20e-12).window(0.0, 800e-12, 40e-12)) == 20
    assert tdc.decode(tdc.GatedRing(offset_s=40e-12).window(0.0, 800e-12, 40e-12)) == 21


def test_ring_wraps_at_the_modulus():
    ring = tdc.GatedRing(phase=110.5)
    assert tdc.decode(ring.window(0.0, 2e-9, 1e-9)) == 0
    assert ring.phase == pytest.approx(0.5)


@pytest.mark.parametrize("opened, closed, stage", [(1e-9, 0.5e-9, 40e-12), (0.0, 1e-9, 0.0), (0.0, 1e-9, None)])
def test_ring_rejects_a_window_it_cannot_run(opened, closed, stage):
    with pytest.raises((tdc.CaptureError, TypeError)):
        tdc.GatedRing().window(opened, closed, stage)


def test_ring_needs_a_phase():
    with pytest.raises(tdc.CaptureError):
        tdc.GatedRing(phase=None)
    with pytest.raises(tdc.CaptureError):
        tdc.GatedRing(phase=float("nan"))


def test_ring_counts_as_the_transistor_tdc_did():
    figures, windows, captures, _ = tdc.read_case(CASE)
    ring = tdc.GatedRing(figures["phase"], figures["offset_s"])
    counts = [tdc.decode(ring.window(opened, closed, figures["stage_s"])) for opened, closed in windows]
    assert counts == [tdc.decode(capture) for capture in captures]
    assert len(windows) >= 20


def test_a_ring_that_drops_its_residue_misses_the_transistor_counts():
    figures, windows, captures, start = tdc.read_case(CASE)
    count = tdc.decode(start)
    dropped = []
    for opened, closed in windows:
        count = (count + math.floor((closed - opened + figures["offset_s"]) / figures["stage_s"])) % tdc.MODULUS
        dropped.append(count)
    assert dropped != [tdc.decode(capture) for capture in captures]


def test_a_ring_at_twice_the_stage_delay_misses_the_transistor_counts():
    figures, windows, captures, _ = tdc.read_case(CASE)
    ring = tdc.GatedRing(figures["phase"], figures["offset_s"])
    counts = [tdc.decode(ring.window(opened, closed, 2 * figures["stage_s"])) for opened, closed in windows]
    assert counts != [tdc.decode(capture) for capture in captures]


def test_fit_finds_the_ring_that_made_the_captures():
    ring = tdc.GatedRing(phase=37.4213, offset_s=11.37e-12)
    windows = [(index * 6.4e-9, index * 6.4e-9 + 800e-12 + (index % 5) * 7.13e-12) for index in range(40)]
    captures = [ring.window(opened, closed, 50e-12) for opened, closed in windows]
    offset, phase, missed = tdc.fit_ring(windows, captures, 50e-12, tdc.encode(37))
    assert missed == 0
    assert offset == pytest.approx(11.37e-12, abs=3e-12)
    assert math.floor(phase) == 37


def test_fit_counts_a_torn_capture_as_missed():
    ring = tdc.GatedRing(phase=5.5)
    windows = [(index * 6.4e-9, index * 6.4e-9 + 800e-12 + (index % 3) * 9e-12) for index in range(30)]
    captures = [ring.window(opened, closed, 50e-12) for opened, closed in windows]
    captures[12] = tdc.encode((tdc.decode(captures[12]) + 14) % tdc.MODULUS)
    assert tdc.fit_ring(windows, captures, 50e-12, tdc.encode(5))[2] == 1


def test_fit_with_missing_input_raises():
    with pytest.raises(tdc.CaptureError):
        tdc.fit_ring(None, [tdc.encode(0)], 50e-12, tdc.encode(0))
    with pytest.raises(tdc.CaptureError):
        tdc.fit_ring([(0.0, 1e-9)] * 3, [tdc.encode(0)] * 2, 50e-12, tdc.encode(0))
    with pytest.raises(tdc.CaptureError):
        tdc.fit_ring([(0.0, 1e-9)] * 3, [tdc.encode(0)] * 3, 0.0, tdc.encode(0))


def test_case_without_figures_raises(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("stage_s 5e-11\noffset_s 0\nphase 3.5\na 0 8e-10 5\n")
    with pytest.raises(tdc.CaptureError):
        tdc.read_case(path)
    path.write_text("stage_s 5e-11\noffset_s 0\nphase 3.5\nstart 3\na 0 8e-10\n")
    with pytest.raises(tdc.CaptureError):
        tdc.read_case(path)


# STEP ERRORS

def test_step_errors_compare_the_mean_of_d_with_the_windows():
    offsets = [None, 0.5, 0.5, -0.25, -0.25]
    d = [None, 1, 0, 0, -1]
    lengths_a = [800e-12, 820e-12, 820e-12, 790e-12, 790e-12]
    lengths_b = [800e-12] * 5
    steps = tdc.step_errors(offsets, d, lengths_a, lengths_b, 40e-12)
    assert steps == [(0.5, pytest.approx(0.5), 0.5), (-0.25, pytest.approx(-0.25), -0.5)]


def test_step_errors_swap_of_a_and_b_changes_the_sign():
    offsets = [None, 1.0, 1.0, -1.0, -1.0]
    steps = tdc.step_errors(offsets, [None, 1, 1, -1, -1], [0, 840e-12, 840e-12, 800e-12, 800e-12],
                            [0, 800e-12, 800e-12, 840e-12, 840e-12], 40e-12)
    assert [step[1] for step in steps] == [pytest.approx(1.0), pytest.approx(-1.0)]


@pytest.mark.parametrize("d", [[None, 1, None, 0, 0], [None, 1]])
def test_step_errors_with_a_missing_d_raise(d):
    with pytest.raises(tdc.CaptureError):
        tdc.step_errors([None, 0.5, 0.5, 0.0, 0.0], d, [800e-12] * 5, [800e-12] * 5, 40e-12)


def test_step_errors_need_two_steps():
    with pytest.raises(tdc.CaptureError):
        tdc.step_errors([None, 0.5, 0.5], [None, 0, 1], [800e-12] * 3, [800e-12] * 3, 40e-12)


# FRAMES FROM A WAVEFORM

def synthetic_frames(changes, supply=1.2, lengths_a=None):
    """Waveforms of frames with given capture bit changes (s after B closes), one dict a frame."""
    step = 2e-12
    lengths = lengths_a or [tdc.WINDOW] * len(changes)
    starts = [tdc.START + index * tdc.FRAME for index in range(len(changes))]
    time = np.arange(0, starts[-1] + tdc.FRAME, step)
    vectors = {"time": time}

    def pulse(opens, widths):
        wave = np.zeros_like(time)
        for start, width in zip(opens, widths):
            wave[(time >= start) & (time < start + width)] = supply
        return wave

    opens_b = [start + tdc.A_TO_B for start in starts]
    vectors["v(en_a)"] = pulse(starts, lengths)
    vectors["v(en_b)"] = pulse(opens_b, [tdc.WINDOW] * len(starts))
    for side in "ab":
        for bit in range(tdc.WIDTH):
            vectors[f"v({side}{bit})"] = np.zeros_like(time)
    for frame, opens in enumerate(opens_b):
        closes_b = opens + tdc.WINDOW
        for (side, bit), delay in changes[frame].items():
            wave = vectors[f"v({side}{bit})"]
            wave[time >= closes_b + delay] = supply - wave[time >= closes_b + delay]
    return vectors


def test_ready_is_taken_from_the_last_change():
    vectors = synthetic_frames([{("b", 3): 300e-12, ("a", 8): 100e-12}, {("a", 2): 500e-12, ("b", 9): 200e-12}])
    frames = tdc.frames_from_raw(vectors, 1.2, 2)
    assert frames[0]["ready"] == pytest.approx(2.8e-9 - 300e-12, abs=3e-12)
    assert frames[1]["ready"] == pytest.approx(2.8e-9 - 500e-12, abs=3e-12)
    assert frames[0]["capb"] == 1 << 3 and frames[0]["capa"] == 1 << 8
    assert frames[1]["capa"] == (1 << 8) | (1 << 2)
    assert frames[1]["capb"] == (1 << 3) | (1 << 9)


def test_window_lengths_come_from_the_enables():
    frames = tdc.frames_from_raw(synthetic_frames([{}, {}], lengths_a=[760e-12, 840e-12]), 1.2, 2)
    assert frames[0]["length_a"] == pytest.approx(760e-12, abs=3e-12)
    assert frames[1]["length_a"] == pytest.approx(840e-12, abs=3e-12)
    assert frames[1]["length_b"] == pytest.approx(tdc.WINDOW, abs=3e-12)
    assert frames[1]["opens_b"] - frames[1]["opens_a"] == pytest.approx(tdc.A_TO_B, abs=3e-12)


def test_a_missing_window_raises():
    vectors = synthetic_frames([{}, {}])
    with pytest.raises(tdc.CaptureError):
        tdc.frames_from_raw(vectors, 1.2, 3)
    vectors["v(en_b)"][:] = 0
    with pytest.raises(tdc.CaptureError):
        tdc.frames_from_raw(vectors, 1.2, 2)


def test_a_frame_with_no_change_is_ready_from_its_opening():
    frames = tdc.frames_from_raw(synthetic_frames([{}, {}]), 1.2, 2)
    expected = tdc.A_TO_B + tdc.WINDOW + tdc.B_TO_ODD_EDGE
    assert frames[0]["ready"] == pytest.approx(expected, abs=3e-12)


def test_a_change_after_the_odd_edge_is_not_counted():
    vectors = synthetic_frames([{("b", 4): 2.85e-9, ("a", 1): 0.2e-9}, {}, {}])
    frames = tdc.frames_from_raw(vectors, 1.2, 3)
    assert frames[0]["ready"] == pytest.approx(2.8e-9 - 0.2e-9, abs=3e-12)


def test_a_frame_shorter_than_the_odd_edge_raises():
    vectors = synthetic_frames([{}, {}])
    cut = vectors["time"] < vectors["time"][-1] - tdc.FRAME + tdc.A_TO_B + tdc.WINDOW + 2e-9
    with pytest.raises(tdc.CaptureError):
        tdc.frames_from_raw({name: wave[cut] for name, wave in vectors.items()}, 1.2, 2)


# HOLD

def held_ring(drift, hold=8.8e-9, supply=1.2, edge=60e-12):
    """One node stopped mid-edge at 0.55 V that moves by drift over the hold, and six at the rails."""
    step = 1e-12
    time = np.arange(0, 1e-9 + hold + 1e-9, step)
    closed, opened = 0.5e-9, 0.5e-9 + hold
    rising = np.clip((time - (closed - 0.55 / 1.2 * edge)) / edge, 0, 1) * supply
    wave = np.where(time < closed, rising, 0.55)
    inside = (time >= closed) & (time < opened)
    wave[inside] += drift * (time[inside] - closed) / hold
    wave[time >= opened] = wave[inside][-1]
    ring = [wave] + [np.full_like(time, level) for level in (0.0, supply, 0.0, supply, 0.0, supply)]
    # one full edge on another node gives the slope, 0.6 of the supply in 0.6 of the edge
    ring[1] = np.clip((time - 0.1e-9) / edge, 0, 1) * supply
    return time, ring, [(0.0, closed), (opened, opened + 0.8e-9)]


def test_hold_drift_in_counts():
    time, ring, windows = held_ring(0.010)
    drift, holds = tdc.hold_drift(time, ring, windows, 1.2, 50e-12)
    # 10 mV at 20 mV/ps is 0.5 ps, a hundredth of a 50 ps count, less the part before the stop settles
    settled = (8.8e-9 - tdc.SETTLED) / 8.8e-9
    assert holds == 1
    assert drift == pytest.approx(0.01 * settled, rel=0.02)
    assert tdc.hold_drift(*held_ring(0.020)[:3], 1.2, 50e-12)[0] == pytest.approx(0.02 * settled, rel=0.02)
    assert tdc.hold_drift(*held_ring(-0.020)[:3], 1.2, 50e-12)[0] == pytest.approx(0.02 * settled, rel=0.02)
    assert tdc.hold_drift(*held_ring(0.010)[:3], 1.2, 25e-12)[0] == pytest.approx(0.02 * settled, rel=0.02)


def test_hold_with_every_node_at_a_rail_raises():
    time, ring, windows = held_ring(0.0)
    ring[0] = np.zeros_like(time)
    with pytest.raises(tdc.CaptureError):
        tdc.hold_drift(time, ring, windows, 1.2, 50e-12)


# RAW FILES

def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    return path.write_bytes(blob + np.array(rows, dtype="<f8").tobytes())


def test_raw_file_round_trip(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(en_a)", "V(B3)"], [[0, 1, 2], [1e-12, 3, 4]])
    vectors = tdc.read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(en_a)", "v(b3)"]
    assert list(vectors["v(b3)"]) == [2, 4]
    assert list(vectors["time"]) == [0, 1e-12]


def test_cut_or_foreign_raw_file_raises(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(x)"], [[0, 1], [1, 2]])
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-8])
    with pytest.raises(tdc.CaptureError):
        tdc.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(tdc.CaptureError):
        tdc.read_raw(tmp_path / "text.raw")


# BENCH INPUTS

def test_windows_follow_the_frames():
    text = tdc.windows_text([760e-12, 840e-12])
    source_a, source_b = text.strip().split("\nvsrcb")
    assert source_a.startswith("vsrca srca 0 pwl(")
    second = tdc.START + tdc.FRAME
    for time in (tdc.START, tdc.START + 760e-12, second, second + 840e-12):
        assert f"{time:.6e}" in source_a
    for time in (tdc.START + tdc.A_TO_B, tdc.START + tdc.A_TO_B + tdc.WINDOW, second + tdc.A_TO_B):
        assert f"{time:.6e}" in source_b
    assert f"{second:.6e}" not in source_b


def test_run_lengths_step_a_against_b():
    lengths = tdc.run_lengths([-1.0, 0.125], 40e-12)
    assert len(lengths) == tdc.LEAD_FRAMES + 2 * tdc.FRAMES_PER_STEP
    assert lengths[:tdc.LEAD_FRAMES] == [tdc.WINDOW] * tdc.LEAD_FRAMES
    assert lengths[tdc.LEAD_FRAMES] == pytest.approx(760e-12)
    assert lengths[-1] == pytest.approx(805e-12)


def test_sweep_is_seventeen_eighth_count_steps_over_two_runs():
    assert len(tdc.OFFSETS) == 17
    assert np.allclose(np.diff(tdc.OFFSETS), 0.125)
    assert tdc.OFFSETS[0] == -1 and tdc.OFFSETS[-1] == 1
    runs = tdc.plan(2)
    assert [len(run) for run in runs] == [9, 8]
    assert runs[0] + runs[1] == tdc.OFFSETS
    assert tdc.plan(1) == [tdc.OFFSETS]


def test_tdc_ports_are_the_interface():
    text = (ROOT / "spice" / "tdc.spice").read_text()
    start = text.index(".subckt tdc en_a")
    line = text[start:text.index("\n\n", start)].replace("\n+", " ")
    ports = line.split()[2:]
    expected = ["en_a", "en_b"] + [f"capa{bit}" for bit in range(10)] + [f"capb{bit}" for bit in range(10)] + ["vddd", "vss"]
    assert ports == expected


def test_no_stage_drives_a_ring_node_but_its_own():
    text = (ROOT / "spice" / "tdc.spice").read_text()
    body = text[text.index(".subckt tdc en_a"):]
    for stage in range(tdc.STAGES):
        drivers = [line for line in body.splitlines() if line.startswith("x") and f" r{stage} " in f" {line} "
                   and "tdc_stage" not in line and not line.split()[1] == f"r{stage}"]
        assert all(line.split()[-1] in ("tdc_tap", "tdc_clock") for line in drivers), drivers


def test_stage_spacing_while_running_only():
    step = 1e-12
    time = np.arange(0, 3e-9, step)
    enable = np.where((time > 0.5e-9) & (time < 1.5e-9), 1.2, 0.0)
    ring = []
    for stage in range(7):
        # stage k toggles every 14 stage delays of 40 ps, offset by k delays, only while enabled
        phase = np.floor((time - 0.5e-9 - stage * 40e-12) / 280e-12)
        wave = np.where(phase % 2 == 0, 1.2, 0.0)
        wave[(time <= 0.5e-9) | (time >= 1.5e-9)] = wave[np.searchsorted(time, 0.5e-9)]
        ring.append(wave)
    spacings = tdc.stage_spacings(time, ring, enable, 0.6)
    assert np.mean(spacings) == pytest.approx(40e-12, rel=0.02)
    with pytest.raises(tdc.CaptureError):
        tdc.stage_spacings(time, ring, np.zeros_like(time), 0.6)


# MEAN OF D WITH CONSTANT WINDOWS

def test_ideal_ring_follows_the_steps_at_a_well_spread_rotation():
    errors = tdc.ideal_sweep(39.6e-12)
    assert len(errors) == 17
    assert max(abs(error) for _, error in errors) < 0.1


def test_ideal_ring_locks_where_a_plus_b_is_nearly_whole():
    # at 55.4 ps the step of -0.875 count leaves A + B 0.006 count from a whole count
    errors = dict(tdc.ideal_sweep(55.4e-12))
    assert abs(errors[-0.875]) > 0.25
    assert abs(errors[0.0]) < 0.1
