import shutil
import subprocess
from pathlib import Path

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


# GARBLED CAPTURES

@pytest.mark.parametrize("raw", [0b000_0000000, 0b000_1111111, 0b011_0110110, 0b000_0101111])
def test_no_ring_state_raises(raw):
    with pytest.raises(tdc.CaptureError):
        tdc.decode(raw)


@pytest.mark.parametrize("capture", [1024, -1, [1] * 9, [0] * 11, None, [0, 1, 2, 0, 0, 0, 0, 0, 0, 0],
                                     [1, 1, 0, 1, 0, 1, 0, 0, None, 0], True])
def test_wrong_width_or_missing_raises(capture):
    with pytest.raises(tdc.CaptureError):
        tdc.decode(capture)


def test_invalid_pattern_count():
    assert 128 - len(tdc.PATTERNS) == 114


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

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_rtl_decode_matches_python(tmp_path):
    bench = tmp_path / "bench.sv"
    bench.write_text("""module bench;
  logic [9:0] raw;
  logic [6:0] count;
  tdc_decode dut (.raw(raw), .count(count));
  initial begin
    for (int value = 0; value < 1024; value++) begin
      raw = value[9:0];
      #1 $display("%0d %0d", value, count);
    end
    $finish;
  end
endmodule
""")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "rtl" / "tdc_decode.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    results = dict(tuple(map(int, line.split())) for line in output.splitlines() if line[:1].isdigit())
    assert len(results) == 1024
    for raw, count in results.items():
        try:
            expected = tdc.decode(raw)
        except tdc.CaptureError:
            expected = tdc.INVALID
        assert count == expected, f"raw {raw:010b}"
