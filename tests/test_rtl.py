import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aalu import cosim, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

BENCH = r"""
`timescale 1ns/1ps
module rtl_bench;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // CAPTURE ENCODER
  // Builds the TDC capture of a count: odd stages read inverted, and the
  // front moves from stage 0 to stage 6 in each half of the gated-ring cycle.
  function automatic logic [9:0] encode(input int value);
    int index = value % 14;
    logic [6:0] stages;
    for (int k = 0; k < 7; k++) begin
      if (index < 7)
        stages[k] = (k <= index) ? (k % 2 == 0) : (k % 2 == 1);
      else
        stages[k] = (k <= index - 7) ? (k % 2 == 1) : (k % 2 == 0);
    end
    return {3'(value / 14), stages};
  endfunction

  logic clk = 0;
  always #6.4 clk = ~clk;

  // CORRELATOR
  logic              corr_rst_n = 1, slow = 0;
  logic [9:0]        capa = '0, capb = '0;
  logic signed [6:0] d;
  logic              d_valid, dump;
  logic signed [10:0] sum;

  correlator #(.DUMP_LOG2(4)) correlate (
    .clk(clk), .rst_n(corr_rst_n), .slow(slow), .admit(1'b1), .capa(capa), .capb(capb),
    .d(d), .d_valid(d_valid), .length(), .sum(sum), .dump(dump)
  );

  task automatic capture(input int a, input int b);
    capa = encode(a);
    capb = encode(b);
    @(posedge clk);
    #1;
  endtask

  task automatic frame(input int b_prev, input int a, input int b, input int expected);
    capture(0, b_prev);
    capture(a, b);
    check(d_valid && d == expected,
          $sformatf("correlator B(k-1)=%0d A=%0d B=%0d gave D=%0d, expected %0d",
                    b_prev, a, b, d, expected));
  endtask

  // INTEGRATOR
  logic              trk_rst_n = 1, track = 0, load = 0;
  logic [17:0]       preset = '0;
  logic signed [6:0] trk_d = '0;
  logic              trk_valid = 0, trk_dump = 0;
  logic signed [10:0] trk_sum = '0;
  logic [17:0]       value;
  logic              out_of_range;

  tracking #(.FRACTION(12), .ACQUIRE_SHIFT(2), .TRACK_SHIFT(7), .SUM_WIDTH(11)) integrate (
    .clk(clk), .rst_n(trk_rst_n), .track(track), .load(load), .preset(preset),
    .d(trk_d), .d_valid(trk_valid), .sum(trk_sum), .dump(trk_dump),
    .value(value), .out_of_range(out_of_range)
  );

  task automatic step_integrator(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // MODULATOR
  logic        dsm_rst_n = 1;
  logic [17:0] dsm_value = '0;
  logic [5:0]  code;

  dsm #(.FRACTION(12)) modulate (.clk(clk), .rst_n(dsm_rst_n), .value(dsm_value), .code(code), .accumulator());

  task automatic mean_code(input int whole, input int fraction);
    longint total = 0;
    dsm_value = {6'(whole), 12'(fraction)};
    @(posedge clk);
    #1;
    for (int k = 0; k < 4096; k++) begin
      total += code;
      @(posedge clk);
      #1;
    end
    check(total == whole * 4096 + fraction,
          $sformatf("dsm %0d + %0d/4096 summed to %0d over 4096 cycles", whole, fraction, total));
  endtask

  // every reset sees a falling edge
  initial begin
    #1;
    corr_rst_n = 0;
    trk_rst_n  = 0;
    dsm_rst_n  = 0;
  end

  initial begin
    // correlator: window lengths in both orders, wrap and dump
    #20 corr_rst_n = 1;
    frame(10, 50, 88, 2);
    frame(10, 48, 88, -2);
    frame(100, 29, 69, 1);
    frame(100, 28, 69, -1);
    frame(5, 65, 67, -54);
    frame(5, 7, 67, 54);
    frame(30, 30, 30, 0);

    // a garbled capture drops the frame
    capture(0, 30);
    capa = 10'b0001111111;
    @(posedge clk);
    #1;
    check(!d_valid && d == 0, "garbled capture gave a D");
    capture(30, 30);
    capture(30, 30);

    slow = 1;
    begin
      int base, dumps;
      base = 30;
      dumps = 0;
      for (int k = 0; k < 40; k++) begin
        // lengths 41 and 38 give D = +3 every frame
        capture((base + 41) % 112, (base + 79) % 112);
        base = (base + 79) % 112;
        // the first frame still holds the D registered before the slow gear
        if (dump) begin
          dumps++;
          check(sum == (dumps == 1 ? 45 : 48), $sformatf("dump %0d summed %0d", dumps, sum));
        end
      end
      check(dumps == 2, $sformatf("%0d dumps in 40 frames, expected 2", dumps));
    end

    // integrator: acquire gear moves one code per cycle for D = -4
    preset = {6'd32, 12'd0};
    load = 1;
    #20 trk_rst_n = 1;
    step_integrator(1);
    load = 0;
    trk_d = -4;
    trk_valid = 1;
    step_integrator(5);
    check(value == {6'd37, 12'd0}, $sformatf("acquire gear reached %0d, expected 37.0", value));
    trk_d = 4;
    step_integrator(2);
    check(value == {6'd35, 12'd0}, $sformatf("acquire gear fell to %0d, expected 35.0", value));

    // saturation at both DAC ends
    trk_d = -50;
    step_integrator(10);
    check(value == {6'd63, 12'd0} && out_of_range, "integrator did not stop at code 63");
    trk_d = 2;
    step_integrator(1);
    check(value == {6'd62, 12'd2048} && !out_of_range, "integrator did not leave code 63");
    trk_d = 50;
    step_integrator(10);
    check(value == 0 && out_of_range, "integrator did not stop at code 0");

    // track gear moves only on a dump, 1/128 code per LSB of the sum
    load = 1;
    step_integrator(1);
    load = 0;
    track = 1;
    trk_valid = 1;
    trk_d = -50;
    trk_sum = -64;
    step_integrator(4);
    check(value == {6'd32, 12'd0}, "track gear moved without a dump");
    trk_dump = 1;
    step_integrator(1);
    trk_dump = 0;
    check(value == {6'd32, 12'd2048}, $sformatf("track gear gave %0d, expected 32.5", value));
    trk_sum = 128;
    trk_dump = 1;
    step_integrator(1);
    trk_dump = 0;
    check(value == {6'd31, 12'd2048}, $sformatf("track gear gave %0d, expected 31.5", value));

    // modulator mean over 2^12 cycles
    #20 dsm_rst_n = 1;
    mean_code(20, 1443);
    mean_code(0, 1);
    mean_code(62, 4095);
    mean_code(63, 0);
    mean_code(7, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
"""


def run_bench(tmp_path, sources, text, top="rtl_bench", options=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the RTL bench")
    bench = tmp_path / "bench.sv"
    bench.write_text(text)
    image = tmp_path / "bench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", *options, "-s", top, "-o", str(image), str(bench), *map(str, sources)],
        check=True, capture_output=True, text=True,
    )
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    return done.stdout


def test_rtl_bench(tmp_path):
    log = run_bench(tmp_path, RTL, BENCH)
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert " 0 failed" in log


def test_bench_catches_a_swapped_sign(tmp_path):
    # the acquire step with its sign flipped must fail the bench
    broken = tmp_path / "tracking.sv"
    text = (ROOT / "rtl" / "tracking.sv").read_text()
    assert "step   = -(STEP_WIDTH'(d)" in text
    broken.write_text(text.replace("step   = -(STEP_WIDTH'(d)", "step   = (STEP_WIDTH'(d)"))
    sources = [path for path in RTL if path.name != "tracking.sv"] + [broken]
    log = run_bench(tmp_path, sources, BENCH)
    assert any(line.startswith("FAIL") for line in log.splitlines())


# DECK DRIVER
# relock_logic and the register driver in their cosim wrapper, with still
# captures of count 17 (D zero), endet high and the lock phase low. Events are
# counted in clk78 rising edges after reset.
DRIVER_BENCH = r"""
`timescale 1ps/1ps
module driver_bench;

  parameter int INJECT_EDGE  = 12;
  parameter int RELEASE_EDGE = 12;
  parameter int TRACK_EDGE   = 0;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  logic [0:30] in = '0;
  logic [0:31] out;

  loop_cosim wrapper (.in(in), .out(out));

  logic refclk = 0;
  always #3200 refclk = ~refclk;
  always @(refclk) in[0] = refclk;

  initial begin
    in[8] = 1'b1;
    for (int k = 0; k < 10; k++) begin
      in[10 + k] = 10'b0010100101 >> k & 1'b1;
      in[20 + k] = 10'b0010100101 >> k & 1'b1;
    end
    #2000 in[1] = 1'b1;
  end

  // OUTPUTS
  logic [5:0] band, code;
  logic [1:0] pw;
  logic       clk78, inj_en, hold, div_rst, div_arm, track, lock, read_back;

  always_comb begin
    clk78 = out[0];
    for (int k = 0; k < 6; k++) begin
      band[k] = out[1 + k];
      code[k] = out[7 + k];
    end
    pw        = {out[14], out[13]};
    inj_en    = out[15];
    hold      = out[16];
    div_rst   = out[17];
    div_arm   = out[18];
    track     = out[28];
    lock      = out[29];
    read_back = out[31];
  end

  // EDGE RECORD
  int edge_count = 0, inject_edge = 0, release_edge = 0, track_edge = 0, hold_edge = 0, code_edge = 0;
  int code_sum = 0, injection_drops = 0, release_rises = 0, lock_edges = 0;
  bit released_high = 0, hold_early = 0;

  always @(posedge clk78) begin
    #1000;
    edge_count++;
    if (code != 0 && code_edge == 0)
      code_edge = edge_count;
    if (!hold && hold_edge == 0)
      hold_edge = edge_count;
    if (!hold && code == 0)
      hold_early = 1;
    if (inj_en && inject_edge == 0)
      inject_edge = edge_count;
    if (!inj_en && inject_edge != 0)
      injection_drops++;
    if (div_rst && release_edge != 0)
      release_rises++;
    if (lock)
      lock_edges++;
    if (track && track_edge == 0)
      track_edge = edge_count;
    if (edge_count > 8 && edge_count <= 16)
      code_sum += code;
  end

  initial begin
    #1500;
    if (!hold)
      hold_early = 1;
  end

  always @(negedge div_rst) begin
    released_high = clk78;
    release_edge  = edge_count;
  end

  initial begin
    #1200000;
    check(!hold_early && hold_edge == 5 && code_edge == 4,
          $sformatf("hold closed at edge %0d with the code out at %0d, expected 5 and 4", hold_edge, code_edge));
    check(band == 40 && pw == 2 && div_arm, $sformatf("band %0d and pw %0d, expected 40 and 2", band, pw));
    check(code_sum == 8 * 31 + 4, $sformatf("code summed %0d over 8 cycles, expected 252", code_sum));
    check(read_back, "the start values did not read back through the register port");
    check(inject_edge == INJECT_EDGE, $sformatf("injection from edge %0d, expected %0d", inject_edge, INJECT_EDGE));
    check(release_edge == RELEASE_EDGE && released_high,
          $sformatf("divider released in cycle %0d with clk78 %0b", release_edge, released_high));
    check(injection_drops == 0 && release_rises == 0,
          $sformatf("injection dropped %0d times and the divider reset %0d times", injection_drops, release_rises));
    check(track_edge == TRACK_EDGE, $sformatf("track gear at edge %0d, expected %0d", track_edge, TRACK_EDGE));
    check(lock_edges == 0, "lock flagged in manual mode");
    check(wrapper.logic_top.state == 4'd9, $sformatf("sequencer state %0d, expected manual", wrapper.logic_top.state));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
"""


def run_driver_bench(tmp_path, presets, sources=None, options=()):
    (tmp_path / "presets.svh").write_text(cosim.presets_text(presets))
    sources = sources or [cosim.WRAPPER, cosim.DRIVER, *RTL]
    return run_bench(tmp_path, sources, DRIVER_BENCH, top="driver_bench",
                     options=["-I", str(tmp_path), *options])


# the loop bench's start: injection and divider release together in cycle 11
DRIVER_PRESETS = {"band": 40, "code": 31.5, "pw": 2, "inject_after": 11, "release_cycles": 11}


def test_driver_writes_land(tmp_path):
    log = run_driver_bench(tmp_path, DRIVER_PRESETS)
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert "10 passed, 0 failed" in log


def test_driver_sets_the_track_gear(tmp_path):
    log = run_driver_bench(tmp_path, dict(DRIVER_PRESETS, track_after=30),
                           options=["-Pdriver_bench.TRACK_EDGE=31"])
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert "10 passed, 0 failed" in log


def test_driver_bench_catches_a_lost_write(tmp_path):
    # a register block that drops BAND writes must fail the readback and the band
    text = (ROOT / "rtl" / "regs.sv").read_text()
    old = "BAND:           band <= write_data[5:0];"
    assert old in text
    broken = tmp_path / "regs.sv"
    broken.write_text(text.replace(old, "BAND:           ;"))
    sources = [cosim.WRAPPER, cosim.DRIVER, *(path for path in RTL if path.name != "regs.sv"), broken]
    log = run_driver_bench(tmp_path, DRIVER_PRESETS, sources)
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert any("read back" in line for line in failures)
    assert any("band 0 " in line for line in failures)


def test_driver_bench_catches_the_hold_closed_in_reset(tmp_path):
    text = (ROOT / "rtl" / "relock_logic.sv").read_text()
    assert text.count(" || !reset_seen;") == 2
    broken = tmp_path / "relock_logic.sv"
    broken.write_text(text.replace(" || !reset_seen;", ";"))
    sources = [cosim.WRAPPER, cosim.DRIVER, *(path for path in RTL if path.name != "relock_logic.sv"), broken]
    log = run_driver_bench(tmp_path, DRIVER_PRESETS, sources)
    assert any(line.startswith("FAIL hold closed") for line in log.splitlines())


def test_logic_runs_in_ngspice(tmp_path):
    lines = cosim.build(tmp_path, DRIVER_PRESETS)
    figures = spice.run(tmp_path, ROOT / "benches" / "cosim" / "logic_cosim.sp",
                        extra={"logic.spice": "\n".join(lines) + "\n"})
    edge = 1e-9 + 6.4e-9            # first clk78 edge after the reset at 2 ns
    period = 12.8e-9
    assert figures["clk78_mhz"] == pytest.approx(78.125, abs=0.01)
    assert figures["band_start"] == pytest.approx(40, abs=0.01)
    assert figures["pw_start"] == pytest.approx(2, abs=0.01)
    assert figures["code_mean"] == pytest.approx(31.5, abs=0.05)
    assert figures["read_back_level"] == pytest.approx(1.2, abs=0.01)
    assert figures["hold_close"] == pytest.approx(edge + 4 * period, abs=0.2e-9)
    assert figures["inject_start"] == pytest.approx(edge + 11 * period, abs=0.2e-9)
    # the divider reset falls inside the odd cycle, while clk78 is high
    assert figures["release"] == pytest.approx(edge + 11 * period + 3.2e-9, abs=0.2e-9)
    assert figures["release_clk"] == pytest.approx(1.2, abs=0.01)
    # manual mode to the end, in the acquire gear, with D zero
    assert figures["lock_level"] == pytest.approx(0, abs=0.01)
    assert figures["track_level"] == pytest.approx(0, abs=0.01)
    assert figures["code_end"] == pytest.approx(31.5, abs=0.05)


def test_loop_gain_known_answer():
    gain = cosim.loop_gain(100e6)
    assert gain["lsb_per_code"] == pytest.approx(0.2032, rel=1e-3)
    assert gain["acquire_hz"] == pytest.approx(631.6e3, rel=1e-3)
    assert gain["track_hz"] == pytest.approx(19.74e3, rel=1e-3)
    assert cosim.loop_gain(200e6)["lsb_per_code"] == pytest.approx(2 * gain["lsb_per_code"])
    assert cosim.loop_gain(100e6, stage=40e-12)["lsb_per_code"] == pytest.approx(gain["lsb_per_code"] / 2)
    assert cosim.gear_shifts(100e6) == {"acquire_shift": 2, "track_shift": 7}
    assert cosim.gear_shifts(400e6) == {"acquire_shift": 4, "track_shift": 9}
    with pytest.raises(cosim.CosimError):
        cosim.loop_gain(-100e6)


def test_presets_reject_bad_values():
    assert "16'd31744" in cosim.presets_text({"code": 31.0})
    assert "16'd32256" in cosim.presets_text({"code": 31.5})
    assert "16'd64512" in cosim.presets_text({"code": 70})
    assert "16'd0;" in cosim.presets_text({"code": -2})
    with pytest.raises(cosim.CosimError):
        cosim.presets_text({"band": 64})
    with pytest.raises(cosim.CosimError):
        cosim.presets_text({"bands": 3})
    # a control step inside the start-value writes would hold them back
    with pytest.raises(cosim.CosimError):
        cosim.presets_text({"inject_after": 2})


def test_behavioural_loop_locks(tmp_path):
    figures = cosim.run_loop(tmp_path, ROOT / "benches" / "loop_behavioural.sp",
                             cosim.BEHAVIOURAL_PRESETS, cosim.behavioural_params(), fixture=False)
    assert figures["initial_phase_error_deg"] >= 90
    # the preset ring is fast, so window A comes out longer and the code falls
    assert figures["correction_first_ps"] > 20
    assert abs(figures["correction_end_ps"]) < 4
    assert figures["code_end"] < cosim.BEHAVIOURAL_PRESETS["code"] - 5
    assert abs(figures["drift_ps_per_cycle"]) < 0.5
    assert figures["lock_time_us"] < 1.0


# FREQUENCY COUNTER
# A divider of 400 ps ring periods gives divstate on each ring edge and divclk
# a count delay later, as the count flops see it. refclk moves 5 ps against the
# divider each cycle, so 1300 samples cover every divider state and both gaps.
# Reset falls before the first ring edge with the divider in state 0, so a
# sample must read exactly the ring edges before it plus 8.
COUNTER_BENCH = r"""
`timescale 1ps/1ps
module counter_bench;

  parameter int RING_PS = 400;
  parameter int COUNT_DELAY_PS = 450;
  parameter int REFCLK_PS = 6405;
  parameter int SAMPLES = 1300;
  parameter int GARBLE = 0;           // 1 drives the binary state, 2 the Gray state with bits reversed

  logic        clk = 0, refclk = 0, rst_n = 1, divider_clock = 0, divclk = 0;
  logic [3:0]  position = 0, divstate = 0;
  logic        start = 0, long_window = 0, done;
  logic [12:0] count;
  logic [13:0] total;

  freq_counter counter (.*);

  // DIVIDER
  int     ring_edges = 0;
  longint rise_at = -1000000, fall_at = -1000000;

  function automatic logic [3:0] coded(input logic [3:0] state);
    logic [3:0] gray;
    gray = state ^ (state >> 1);
    case (GARBLE)
      1: return state;
      2: return {gray[0], gray[1], gray[2], gray[3]};
      default: return gray;
    endcase
  endfunction

  initial forever begin
    #(RING_PS);
    position = position + 1'b1;
    ring_edges++;
    divstate = coded(position);
    if (position == 8) rise_at = $time;
    if (position == 0) fall_at = $time;
    divider_clock = position[3];
  end

  always @(divider_clock) divclk <= #(COUNT_DELAY_PS) divider_clock;

  // REFERENCE
  initial begin
    #1 rst_n = 0;
    #100 rst_n = 1;
    #903;
    forever begin
      refclk = 1;
      #(REFCLK_PS / 2) refclk = 0;
      #(REFCLK_PS - REFCLK_PS / 2);
    end
  end

  always @(posedge refclk) clk <= ~clk;

  // SAMPLES
  // The total after an edge holds the sample of the edge before.
  int truth[$];
  bit in_rise_gap[$], in_fall_gap[$];
  int samples = 0, wrong = 0, rise_gap = 0, fall_gap = 0;

  always @(posedge refclk) begin
    truth.push_back(ring_edges + 8);
    in_rise_gap.push_back($time - rise_at < COUNT_DELAY_PS);
    in_fall_gap.push_back($time - fall_at < COUNT_DELAY_PS);
    #1;
    if (truth.size() == 2 && samples < SAMPLES) begin
      int expected;
      expected = truth.pop_front();
      rise_gap += in_rise_gap.pop_front();
      fall_gap += in_fall_gap.pop_front();
      samples++;
      if (total !== 14'(expected)) begin
        wrong++;
        if (wrong <= 4)
          $display("WRONG total %0d, expected %0d", total, 14'(expected));
      end
    end else if (truth.size() == 2) begin
      void'(truth.pop_front());
      void'(in_rise_gap.pop_front());
      void'(in_fall_gap.pop_front());
    end
  end

  initial begin
    wait (samples == SAMPLES);
    $display("counter samples=%0d wrong=%0d rise_gap=%0d fall_gap=%0d", samples, wrong, rise_gap, fall_gap);

    // windows of 16 and 128 logic cycles
    for (int window = 0; window < 2; window++) begin
      long_window = window;
      @(posedge clk) #2 start = 1;
      @(posedge clk) #2 start = 0;
      @(posedge done) #1;
      $display("window %0d count=%0d", window, count);
    end
    $finish;
  end

  initial begin
    #(64'(REFCLK_PS) * (SAMPLES + 400));
    $display("counter bench timed out");
    $finish;
  end

endmodule
"""


def counter_figures(log):
    """Samples, wrong samples, gap samples and window counts from the counter bench's log."""
    found = re.search(r"^counter samples=(\d+) wrong=(\d+) rise_gap=(\d+) fall_gap=(\d+)$", log, re.M)
    windows = dict(re.findall(r"^window (\d) count=(\d+)$", log, re.M))
    if not found or set(windows) != {"0", "1"}:
        raise ValueError(f"counter bench log has no figures:\n{log}")
    samples, wrong, rise_gap, fall_gap = map(int, found.groups())
    return {"samples": samples, "wrong": wrong, "rise_gap": rise_gap, "fall_gap": fall_gap,
            "short": int(windows["0"]), "long": int(windows["1"])}


def run_counter(tmp_path, source=None, garble=0):
    counter = source or ROOT / "rtl" / "freq_counter.sv"
    log = run_bench(tmp_path, [counter], COUNTER_BENCH, top="counter_bench",
                    options=[f"-Pcounter_bench.GARBLE={garble}"])
    return counter_figures(log)


def test_counter_reads_every_sample_phase(tmp_path):
    figures = run_counter(tmp_path)
    assert figures["samples"] == 1300
    assert figures["wrong"] == 0
    # 450 ps of each gap at 5 ps a sample
    assert figures["rise_gap"] == 90 and figures["fall_gap"] == 90
    # 32 and 256 reference cycles of 6405 ps hold 512.4 and 4099.2 ring cycles
    assert figures["short"] in (512, 513)
    assert figures["long"] in (4099, 4100)


COUNTER_FAULTS = {
    "rise count only": ("assign read_rise = phase[3] ^ phase[2];", "assign read_rise = 1'b1;"),
    "fall word 16 off": ("gray_to_binary(settled[13:4]) + 10'(!phase[3])", "gray_to_binary(settled[13:4])"),
    "halves swapped": ("assign read_rise = phase[3] ^ phase[2];", "assign read_rise = !(phase[3] ^ phase[2]);"),
}


@pytest.mark.parametrize("fault", sorted(COUNTER_FAULTS))
def test_counter_bench_catches_a_fault(tmp_path, fault):
    old, new = COUNTER_FAULTS[fault]
    text = (ROOT / "rtl" / "freq_counter.sv").read_text()
    assert old in text
    broken = tmp_path / "freq_counter.sv"
    broken.write_text(text.replace(old, new))
    assert run_counter(tmp_path, broken)["wrong"] > 0


@pytest.mark.parametrize("garble", [1, 2])
def test_counter_bench_catches_a_garbled_state(tmp_path, garble):
    assert run_counter(tmp_path, garble=garble)["wrong"] > 0


def test_counter_figures_need_every_line():
    good = "counter samples=5 wrong=0 rise_gap=1 fall_gap=2\nwindow 0 count=512\nwindow 1 count=4099\n"
    assert counter_figures(good)["long"] == 4099
    with pytest.raises(ValueError):
        counter_figures(good.replace("window 1 count=4099\n", ""))
    with pytest.raises(ValueError):
        counter_figures(good.replace("wrong=0", "wrong=x"))
    with pytest.raises(ValueError):
        counter_figures("")


# YOSYS
def yosys_read(tmp_path, sources, top):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is needed to read the RTL")
    script = (f"read_slang {' '.join(map(str, sources))} --top {top}; "
              f"hierarchy -check -top {top}; proc; check -assert")
    # a short TMPDIR, because the ABC step of Yosys can hang on a long one
    return subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, TMPDIR="/tmp"))


@pytest.mark.parametrize("top", ["relock_logic"])
def test_yosys_reads_every_file(tmp_path, top):
    done = yosys_read(tmp_path, RTL, top)
    assert done.returncode == 0, done.stdout + done.stderr


def test_yosys_read_fails_on_a_broken_file(tmp_path):
    broken = tmp_path / "freq_counter.sv"
    broken.write_text((ROOT / "rtl" / "freq_counter.sv").read_text().replace("endmodule", ""))
    sources = [path for path in RTL if path.name != "freq_counter.sv"] + [broken]
    assert yosys_read(tmp_path, sources, "relock_logic").returncode != 0
