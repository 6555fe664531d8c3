import math
import shutil
import subprocess
from pathlib import Path

import pytest

from aalu import tdc
from benches.logic import cases, plants, run, standin_plant

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "logic_correlator_sign.patch"


def pins(**changes):
    values = {"band": 30, "code": 32, "hold": 0, "inj_en": 0, "pw": 0, "div_rst": 0, "div_arm": 0,
              "swallow": 0, "analog_en": 1, "even": 0}
    values.update(changes)
    return values


def standin(**changes):
    params = dict(standin_plant.STANDIN_CORNERS["tt"], tdc_jitter=0.0)
    params.update(changes)
    return standin_plant.StandinPlant(params)


# STAND-IN PLANT

def test_divclk_edges_come_every_sixteen_ring_cycles_with_gray_states():
    plant = standin()
    edges, states = [], []
    for cycle in range(200):
        out = plant.step(pins(hold=1))
        edges += [cycle * plant.REFERENCE_S + edge for edge in out["divclk_edges"]]
        states.append(out["divstate"])
    spacing = (edges[-1] - edges[0]) / (len(edges) - 1)
    assert spacing * out["fnat_hz"] == pytest.approx(16, abs=1e-6)
    gray = {standin_plant.gray(value) for value in range(16)}
    assert set(states) <= gray
    assert standin_plant.gray(7) == 0b0100 and standin_plant.gray(8) == 0b1100


def locked_d(scale, cycles=400):
    plant = standin(fixed_step_s=0.0)
    plant.fnat_scale = scale
    plant.step(pins(div_rst=1, div_arm=1, inj_en=1))
    capa, capb = [], []
    for cycle in range(cycles):
        out = plant.step(pins(div_arm=1, inj_en=1, swallow=int(cycle in (2, 6, 10, 14)), even=cycle % 2))
        if cycle > cycles // 2 and cycle % 2:
            capa.append(out["capa"])
            capb.append(out["capb"])
    assert out["endet"] == 1
    values = tdc.correlate(capa, capb)
    return sum(values) / len(values), plant


def test_d_reads_the_net_step_with_its_sign():
    # a ring slow by 0.2 % needs 12.8 ps of advance a cycle, 0.43 counts of 30 ps off window A
    slow, plant = locked_d(1 / 1.002 * 2.5e9 / plant_fnat())
    fast, _ = locked_d(1 / 0.998 * 2.5e9 / plant_fnat())
    assert slow == pytest.approx(-12.8 / 30, abs=0.1)
    assert fast == pytest.approx(12.8 / 30, abs=0.1)


def plant_fnat():
    return standin().fnat_hz(30)


# CALIBRATION REGISTERS

def test_register_values_known_answer():
    chosen = plants.choose("tt", "stand-in")
    writes = dict(plants.register_writes(chosen))
    # 12 ps over 6.4 ns is 0.1875 % slow, 2.95 codes of 0.0635 %
    assert writes[plants.WINDOW_OFFSET] == (-3) & 0xFF
    assert writes[plants.COUNT_GAIN] == 49
    assert writes[plants.SWALLOW_OFFSET] == 4


def test_window_offset_follows_the_sign_of_the_fixed_step():
    chosen = plants.choose("tt", "stand-in")
    chosen.params = dict(chosen.params, fixed_step_s=-24e-12)
    assert dict(plants.register_writes(chosen))[plants.WINDOW_OFFSET] == 6


def test_swallow_offset_keeps_both_lock_points_in_window_a():
    # 0.3 % slow at tt the lock points sit 0.98 and 0.48 of a ring period past an edge, so the
    # stand-in injects 5.28 and 4.78 periods into A after the release
    chosen = plants.choose("tt", "stand-in")
    assert plants.swallow_offset(chosen) == 4
    chosen.params = dict(chosen.params, release_position=1.9)
    assert plants.swallow_offset(chosen) == 1


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_fitted_model_holds_both_lock_points_in_a_without_a_swallow(corner):
    # the model's windows follow the lock phase, so no swallow is needed at either lock point
    assert plants.swallow_offset(plants.choose(corner, "model")) == 0


class Blind:
    """A plant whose window A never holds the injection."""

    def __init__(self, plant):
        self.plant = plant

    def shift_ring_phase(self, seconds):
        self.plant.shift_ring_phase(seconds)

    def step(self, pins):
        return dict(self.plant.step(pins), endet=0)


def test_swallow_offset_fails_when_endet_never_rises():
    chosen = plants.choose("tt", "stand-in")
    make = chosen.make
    chosen.make = lambda **options: Blind(make(**options))
    with pytest.raises(plants.AlignmentError):
        plants.swallow_offset(chosen)


def test_placements_straddle_the_target():
    chosen = plants.choose("tt", "stand-in")
    band = plants.nearest_band(chosen)
    fast = chosen.band_hz(band) * plants.scale_for(chosen, "fast")
    slow = chosen.band_hz(band) * plants.scale_for(chosen, "slow")
    assert slow < plants.TARGET_HZ < fast
    assert chosen.band_hz(0) * plants.scale_for(chosen, "impossible") > 1.5 * plants.TARGET_HZ


def test_unknown_plant_source_fails():
    with pytest.raises(ValueError):
        plants.choose("tt", "nokit")


# REFCLK SWEEP
def sweep(wrong_at=None, error=16, cycles=40):
    # ring at 16 + 1/64 cycles a reference cycle, totals near the 14-bit wrap
    samples = []
    for index in range(cycles):
        elapsed = index * (16 + 1 / 64)
        total = (16370 + math.floor(elapsed)) % (1 << 14)
        described = {"after_rise_ps": 5000, "after_fall_ps": 1800}
        if index == wrong_at:
            total = (total - error) % (1 << 14)
            described = {"after_rise_ps": 100, "after_fall_ps": 3300}
        samples.append((total, elapsed, described))
    return samples


def test_sweep_counts_a_sample_sixteen_off_in_either_place():
    for place in (0, 39):
        judged = cases.sweep_errors(sweep(place), 450)
        assert judged["wrong_counts"] == 1 and judged["wrong_in_gap"] == 1
        assert 15.5 < judged["worst_error_cycles"] < 16.5
        assert judged["samples_in_rise_gap"] == 1 and judged["samples_in_fall_gap"] == 0
    assert cases.sweep_errors(sweep(20, error=-16), 450)["wrong_counts"] == 1
    # two wrong samples of unequal error, in both orders
    for first, second in ((16, 3), (3, 16)):
        samples = sweep(10, error=first)
        total, elapsed, described = samples[30]
        samples[30] = ((total - second) % (1 << 14), elapsed, described)
        judged = cases.sweep_errors(samples, 450)
        assert judged["wrong_counts"] == 2 and 15.5 < judged["worst_error_cycles"] < 16.5


def test_sweep_takes_one_cycle_as_quantisation_and_two_as_wrong():
    assert cases.sweep_errors(sweep(), 450)["wrong_counts"] == 0
    assert cases.sweep_errors(sweep(20, error=1), 450)["wrong_counts"] == 0
    assert cases.sweep_errors(sweep(20, error=2), 450)["wrong_counts"] == 1
    assert cases.sweep_errors(sweep(20, error=0), 450)["worst_error_cycles"] < 1


def test_sweep_tells_the_fall_gap_from_the_rise_gap():
    samples = sweep()
    total, elapsed, _ = samples[5]
    samples[5] = (total, elapsed, {"after_rise_ps": 3300, "after_fall_ps": 450})
    judged = cases.sweep_errors(samples, 450)
    assert judged["samples_in_fall_gap"] == 1 and judged["samples_in_rise_gap"] == 0


def test_sweep_with_a_missing_total_or_too_few_samples_fails():
    samples = sweep()
    samples[7] = (None, samples[7][1], samples[7][2])
    with pytest.raises(ValueError):
        cases.sweep_errors(samples, 450)
    with pytest.raises(ValueError):
        cases.sweep_errors(sweep()[:2], 450)


def test_a_corner_whose_set_does_not_load_is_named_and_still_fails(monkeypatch):
    original = plants.choose

    def choose(corner):
        if corner == "ff":
            raise ValueError("nokit set")
        return original(corner, "stand-in")

    monkeypatch.setattr(cases, "SETS", {})
    monkeypatch.setattr(cases.plants, "choose", choose)
    names = cases.plant_names()
    assert names["tt"] == "stand-in" and names["ff"] == "none: nokit set"
    with pytest.raises(ValueError):
        cases.plant_set("ff")


# REPORT

def test_summary_counts_every_miss_and_a_missing_result():
    report = {"plant": "stand-in", "cases": {
        "a": {"result": "pass", "cold_lock_us": 14.2},
        "b": {"result": "miss", "note": "no lock"},
        "c": {},
    }}
    misses, lines = run.summary(report)
    assert misses == 2
    assert "case a: pass cold_lock_us=14.200" in lines
    assert any(line.startswith("case b: miss") and "no lock" in line for line in lines)


# RESET TEST

def needs_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic tests")


def test_reset_leaves_no_output_unknown(tmp_path):
    needs_icarus()
    assert run.reset_test(tmp_path) == 0


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    needs_icarus()
    sources = []
    for source in run.RTL:
        if source.name == "sequencer.sv":
            text = source.read_text()
            reset_line = "      lock               <= 1'b0;\n      loss_of_lock       <= 1'b0;\n"
            assert reset_line in text
            broken = tmp_path / source.name
            broken.write_text(text.replace(reset_line, "      loss_of_lock       <= 1'b0;\n", 1))
            sources.append(broken)
        else:
            sources.append(source)
    assert run.reset_test(tmp_path, sources) > 0


def test_reset_test_with_a_missing_source_fails(tmp_path):
    needs_icarus()
    with pytest.raises(subprocess.CalledProcessError):
        run.reset_test(tmp_path, [path for path in run.RTL if path.name != "regs.sv"])


# CLOSED LOOP

def test_cold_start_locks_and_the_planted_fault_is_caught(tmp_path, monkeypatch):
    needs_icarus()
    monkeypatch.setenv("LOGIC_PLANT", "stand-in")
    report = run.bench(tmp_path / "good", ["cold_tt_fast"])
    case = report["cases"]["cold_tt_fast"]
    assert case["result"] == "pass", case
    assert 5 < case["cold_lock_us"] < 60

    broken = tmp_path / "fault"
    shutil.copytree(ROOT / "rtl", broken / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=broken, check=True)
    sources = sorted((broken / "rtl").glob("*.sv"))
    report = run.bench(tmp_path / "bad", ["cold_tt_slow"], sources)
    assert report["cases"]["cold_tt_slow"]["result"] == "miss"


def test_bench_with_no_matching_case_fails(tmp_path, monkeypatch):
    needs_icarus()
    monkeypatch.setenv("LOGIC_PLANT", "stand-in")
    with pytest.raises(run.BenchError):
        run.bench(tmp_path, ["nokit"])


# LOCK DETECTOR

LOCK_BENCH = r"""
`timescale 1ns/1ps
module lock_bench;

  logic              clk = 0, rst_n = 1, enable = 0, clear = 0, frame = 0, endet = 1, phase = 0;
  logic signed [6:0] d = 0;
  logic              slip, locked, mean_high;
  logic signed [11:0] sum;

  lock_detect detect (
    .clk(clk), .rst_n(rst_n), .enable(enable), .clear(clear), .frame(frame), .d(d), .endet(endet),
    .lock_phase(phase), .learned_phase(1'b0), .tdc_count(7'd27), .slip(slip), .locked(locked),
    .mean_high(mean_high), .sum(sum)
  );

  always #6.4 clk = ~clk;

  // Feeds 32 frames whose D sums to total, then one cycle with no frame for the flag.
  task automatic frames(input int total, input string name);
    int base, extra;
    base = total / 32;
    extra = total - 32 * base;
    for (int k = 0; k < 32; k++) begin
      d = 7'(base + (k >= 32 - (extra < 0 ? -extra : extra) ? (extra < 0 ? -1 : 1) : 0));
      @(posedge clk);
      #1;
    end
    frame = 0;
    @(posedge clk);
    #1;
    frame = 1;
    $display("%s sum=%0d locked=%0d high=%0d", name, sum, locked, mean_high);
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    enable = 1;
    frame = 1;
    frames(-22, "over");
    frames(-20, "under");
    frames(-43, "edge");
    frames(-44, "exit");
    frames(21, "positive");
    endet = 0;
    @(posedge clk);
    #1;
    @(posedge clk);
    #1;
    $display("endet slip=%0d locked=%0d", slip, locked);
    endet = 1;
    frames(0, "after");
    phase = 1;
    @(posedge clk);
    #1;
    @(posedge clk);
    #1;
    $display("phase slip=%0d locked=%0d", slip, locked);
    $finish;
  end

endmodule
"""


def test_lock_thresholds_known_answer(tmp_path):
    # 27 counts a window: enter under 13/16 of it (21), exit over 26/16 of it (43)
    needs_icarus()
    bench = tmp_path / "lock_bench.sv"
    bench.write_text(LOCK_BENCH)
    image = tmp_path / "lock.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "lock_bench", str(bench),
                    str(ROOT / "rtl" / "lock_detect.sv")], check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60).stdout
    lines = {line.split()[0]: line for line in log.splitlines() if line and line.split()[0].isalpha()}
    assert "sum=-22 locked=0 high=0" in lines["over"]
    assert "sum=-20 locked=1 high=0" in lines["under"]
    assert "sum=-43 locked=1 high=0" in lines["edge"]
    assert "sum=-44 locked=0 high=1" in lines["exit"]
    assert "sum=21 locked=1 high=0" in lines["positive"]
    assert "slip=1 locked=0" in lines["endet"]
    assert "locked=1" in lines["after"]
    assert "slip=1 locked=0" in lines["phase"]
