import json
import os
import random

import cocotb

from benches.logic import adapter, plants
from benches.logic.adapter import PlantDriver, value

REFERENCE_US = 6.4e-3
COLD_LIMIT = 9375          # reference cycles, 60 us
WAKE_LIMIT = 313           # reference cycles, 2 us
HOLD_CHECK = 400           # reference cycles that must stay in lock after the flag rises
STANDBY_CYCLES = 60
HOLD_LONG = 20000          # reference cycles, 128 us in the track gear

# sequencer states
SEARCH, ALIGN, ACQUIRE, LOCKED, FAILED = 1, 4, 5, 6, 8


class Miss(Exception):
    pass


def check(condition, message):
    if not condition:
        raise Miss(message)


class Watch:
    """Records what the bench needs to judge a case from every reference cycle."""

    def __init__(self):
        self.slips_in_lock = 0
        self.first_slip = None
        self.max_code = 0
        self.states = set()
        self.previous_state = None
        self.aligned = []

    def __call__(self, driver):
        last = driver.last
        self.states.add(last["state"])
        if last["lock"] and driver.result["slipped"]:
            self.slips_in_lock += 1
            if self.first_slip is None:
                self.first_slip = (driver.cycle, driver.result["phase_error_s"] * 1e12)
        self.max_code = max(self.max_code, driver.pins["code"])

        # natural frequency as each alignment starts, that is where the placement left the ring
        if last["state"] == ALIGN and self.previous_state != ALIGN:
            self.aligned.append((driver.cycle, driver.result["fnat_hz"]))
        self.previous_state = last["state"]


SETS = {}


def plant_set(corner):
    if corner not in SETS:
        SETS[corner] = plants.choose(corner)
    return SETS[corner]


async def start(dut, corner="tt", placement="fast"):
    chosen = plant_set(corner)
    plant = chosen.make(fnat_scale=plants.scale_for(chosen, placement))
    driver = PlantDriver(dut, plant)
    driver.plant_set = chosen
    watch = Watch()
    driver.observers.append(watch)
    await driver.reset()
    for address, data in plants.register_writes(chosen):
        driver.write(address, data)
    return driver, watch


def locked(driver):
    return driver.last["lock"] == 1


async def cold_lock(driver, limit=COLD_LIMIT):
    cycles = await driver.run(limit, until=locked)
    check(cycles is not None, f"no lock within {limit} reference cycles (state {driver.last['state']})")
    return cycles * REFERENCE_US


async def stays_locked(driver, watch, cycles=HOLD_CHECK):
    before = watch.slips_in_lock
    lost = await driver.run(cycles, until=lambda d: not d.last["lock"])
    check(lost is None, f"lock fell {lost} cycles after it rose")
    if watch.slips_in_lock != before:
        cycle, error_ps = watch.first_slip
        raise Miss(f"the plant slipped while the lock flag was high (cycle {cycle}, phase error {error_ps:.1f} ps)")
    check(driver.result["endet"] == 1, "endet low in lock")


async def wake_up(driver, scale=1.0, divider_state=None, cycles=STANDBY_CYCLES):
    driver.set_standby(1)
    await driver.run(cycles)
    check(driver.pins["analog_en"] == 0, "analog blocks still on in standby")
    check(driver.last["lock"] == 0, "lock flag high in standby")
    driver.plant.fnat_scale *= scale
    if divider_state is not None:
        driver.plant.divider_state = divider_state
    driver.set_standby(0)
    lock_cycles = await driver.run(WAKE_LIMIT * 3, until=locked)
    check(lock_cycles is not None, f"no lock within {3 * WAKE_LIMIT} cycles of wake-up")
    return lock_cycles * REFERENCE_US


# CASES
async def cold(dut, corner, placement, results):
    driver, watch = await start(dut, corner, placement)
    lock_us = await cold_lock(driver)
    results["cold_lock_us"] = lock_us
    check(watch.aligned, "injection started without an alignment")
    error = watch.aligned[0][1] / plants.TARGET_HZ - 1
    results["placed_error_pct"] = 100 * error
    centre = plants.window_centre(driver.plant_set)
    check(abs(error - centre) <= 0.002 + driver.plant_set.code_fraction(),
          f"placed {100 * error:.3f} % from 16 fref, centre {100 * centre:.3f} %")
    await stays_locked(driver, watch)
    check(lock_us <= 60, f"cold lock {lock_us:.2f} us")
    return driver, watch


async def case_lock_holds(dut, results):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    start_code = driver.pins["code"]
    await stays_locked(driver, watch, HOLD_LONG)
    results["held_us"] = HOLD_LONG * REFERENCE_US
    results["code_move"] = driver.pins["code"] - start_code
    error = driver.result["fnat_hz"] / plants.TARGET_HZ - 1
    results["final_error_pct"] = 100 * error
    check(abs(error) <= 1.5 * driver.plant_set.code_fraction(),
          f"tracking left the ring {100 * error:.3f} % from 16 fref")


async def case_calibration_fails(dut, results):
    driver, watch = await start(dut, "tt", "impossible")
    await driver.run(COLD_LIMIT, until=lambda d: d.last["state"] == FAILED)
    await driver.run(20)
    status = await driver.read(plants.STATUS)
    results["status"] = status
    check(status is not None and status & plants.CALIBRATION_FAILED, "calibration-failed flag not raised")
    check(LOCKED not in watch.states, "lock reached although calibration cannot succeed")
    check(driver.last["lock"] == 0, "lock flag high")


async def case_divider_states(dut, results_by_name):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    for state in range(16):
        results = results_by_name[f"divider_state_{state:02d}"]
        try:
            wake_us = await wake_up(driver, divider_state=state)
            results["wake_lock_us"] = wake_us
            results["window_position"] = driver.result.get("window_position")
            position = driver.result.get("window_position")
            if position is not None:
                check(0.25 <= position <= 1.75, f"injection {position:.2f} ring periods into window A")
            check(driver.result["endet"] == 1, "endet low after wake-up")
            check(wake_us <= 2, f"wake lock {wake_us:.2f} us")
            results["result"] = "pass"
        except Miss as miss:
            results["result"] = "miss"
            results["note"] = str(miss)


async def case_lock_phase(dut, shifted, results):
    # Both runs are the same up to the first injection, where one moves the ring by half a period.
    driver, watch = await start(dut, "tt", "fast")
    reached = await driver.run(COLD_LIMIT, until=lambda d: d.last["state"] == ALIGN)
    check(reached is not None, "alignment never started")
    if shifted:
        driver.plant.shift_ring_phase(0.5 / driver.result["fnat_hz"])
    results["cold_lock_us"] = (reached + await cold_lock(driver) / REFERENCE_US) * REFERENCE_US
    await stays_locked(driver, watch, 100)
    phase = await driver.read(plants.LOCK_PHASE)
    results["lock_phase"] = phase
    check(phase == driver.result["lock_phase"], "stored lock phase differs from the ring's")
    return phase


async def case_hop(dut, results):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    await stays_locked(driver, watch, 100)
    before = driver.result["lock_phase"]
    driver.plant.shift_ring_phase(0.5 / plants.TARGET_HZ)
    lost = await driver.run(16, until=lambda d: not d.last["lock"])
    check(lost is not None, "a half-period hop left the lock flag high")
    check(driver.last["loss_of_lock"] == 1, "no loss of lock after the hop")
    results["hop_seen_cycles"] = lost
    relock = await driver.run(3 * WAKE_LIMIT, until=locked)
    check(relock is not None, "no relock after the hop")
    results["relock_us"] = relock * REFERENCE_US
    results["phase_before"] = before


async def case_far_side(dut, results):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    await stays_locked(driver, watch, 100)
    code = driver.pins["code"]
    watch.max_code = code
    driver.plant.fnat_scale *= 1.01
    lost = await driver.run(64, until=lambda d: not d.last["lock"])
    check(lost is not None, "lock flag stayed high with the ring 1 % fast")
    relock = await driver.run(3 * WAKE_LIMIT, until=locked)
    results["max_code_rise"] = watch.max_code - code
    check(watch.max_code <= code + 3, f"code ran from {code} up to {watch.max_code}")
    check(relock is not None, "no relock after the ring was moved 1 % fast")
    results["relock_us"] = relock * REFERENCE_US
    results["code_move"] = driver.pins["code"] - code


async def case_refclk_sweep(dut, results):
    driver, watch = await start(dut, "tt", "fast")
    band = plants.nearest_band(driver.plant_set)
    driver.write(plants.BAND, band)
    driver.write(plants.INTEGRATOR, 32 << 10)
    driver.write(plants.CONTROL, plants.MANUAL | plants.MANUAL_FREEZE)
    await driver.run(200)
    driver.write(plants.CONTROL, plants.MANUAL | plants.MANUAL_FREEZE | plants.MANUAL_HOLD)
    await driver.run(10)
    fnat = driver.result["fnat_hz"]
    driver.plant.fnat_scale *= plants.TARGET_HZ * (1 + 1 / 1024) / fnat
    await driver.run(100)

    # The total read after an edge is the sample of the edge before, which the
    # adapter described one cycle earlier still. Each sample is judged against
    # the ring cycles summed since the sweep began, so a run of samples inside
    # one gap counts sample by sample.
    described = []
    elapsed = [0.0]
    samples = []
    states = set()
    for step in range(1102):
        await driver.step()
        described.append(driver.next_sample)
        elapsed.append(elapsed[-1] + driver.result["fnat_hz"] * plants.REFERENCE_S)
        if step >= 2:
            samples.append((driver.last["total"], elapsed[-3], described[-3]))
        states.add(int(dut.counter.state.value))
    judged = sweep_errors(samples, adapter.COUNT_DELAY_PS)
    results.update(judged)
    check(len(states) == 16, f"only {len(states)} divider states sampled")
    check(judged["samples_in_rise_gap"] > 0 and judged["samples_in_fall_gap"] > 0,
          f"no sample within {adapter.COUNT_DELAY_PS} ps of both divclk edges")
    check(judged["wrong_counts"] == 0,
          f"{judged['wrong_counts']} samples erred by two ring cycles or more "
          f"(worst {judged['worst_error_cycles']:.2f}, {judged['wrong_in_gap']} of them in a gap)")


def sweep_errors(samples, gap_ps, modulus=1 << 14):
    """Judges each (total, elapsed ring cycles, sample description) of a refclk sweep.

    A sample is wrong when its total strays two ring cycles or more from the
    median offset between the totals and the elapsed cycles.
    """
    if len(samples) < 3:
        raise ValueError(f"{len(samples)} samples are too few to judge a sweep")
    first_total, first_elapsed, _ = samples[0]
    offsets = []
    for total, elapsed, _ in samples:
        if total is None:
            raise ValueError("a sampled total is unknown")
        count = (total - first_total) % modulus
        offsets.append((count - (elapsed - first_elapsed) + modulus / 2) % modulus - modulus / 2)
    centre = sorted(offsets)[len(offsets) // 2]
    judged = {"wrong_counts": 0, "wrong_in_gap": 0, "worst_error_cycles": 0.0,
              "samples_in_rise_gap": 0, "samples_in_fall_gap": 0}
    for offset, (_, _, sample) in zip(offsets, samples):
        in_gap = False
        for name, key in (("after_rise_ps", "samples_in_rise_gap"), ("after_fall_ps", "samples_in_fall_gap")):
            if sample.get(name) is not None and sample[name] <= gap_ps:
                judged[key] += 1
                in_gap = True
        error = abs(offset - centre)
        judged["worst_error_cycles"] = max(judged["worst_error_cycles"], round(error, 3))
        if error >= 2:
            judged["wrong_counts"] += 1
            judged["wrong_in_gap"] += in_gap
    return judged


async def case_wake(dut, corner, scale, results):
    driver, watch = await start(dut, corner, "fast")
    await cold_lock(driver)
    await stays_locked(driver, watch, 100)
    wake_us = await wake_up(driver, scale=scale)
    results["wake_lock_us"] = wake_us
    await stays_locked(driver, watch, 200)
    check(wake_us <= 2, f"wake lock {wake_us:.2f} us")


async def case_standby_early(dut, state, results):
    driver, watch = await start(dut, "tt", "fast")
    reached = await driver.run(COLD_LIMIT, until=lambda d: d.last["state"] == state)
    check(reached is not None, f"state {state} never reached")
    await driver.run(37)
    driver.set_standby(1, at_ps=2917)
    await driver.run(STANDBY_CYCLES)
    check(driver.pins["analog_en"] == 0, "analog blocks still on in standby")
    driver.set_standby(0, at_ps=4411)
    watch.states.clear()
    lock_cycles = await driver.run(COLD_LIMIT, until=locked)
    check(SEARCH in watch.states, "standby before the first lock did not restart the band search")
    check(lock_cycles is not None, "no lock after standby")
    results["cold_lock_us"] = lock_cycles * REFERENCE_US
    await stays_locked(driver, watch, 100)


async def case_reference_stops(dut, results):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    await stays_locked(driver, watch, 100)
    driver.plant.reference_running = False
    lost = await driver.run(200, until=lambda d: d.dut.loss_of_lock.value == 1 and d.dut.lock.value == 0)
    check(lost is not None, "stopped reference left the lock flag high")
    results["loss_after_us"] = lost * REFERENCE_US
    await driver.run(100)
    driver.plant.reference_running = True
    relock = await driver.run(3 * WAKE_LIMIT, until=locked)
    check(relock is not None, "no relock after the reference returned")
    results["relock_us"] = relock * REFERENCE_US


async def case_range(dut, direction, results):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    rate = 4e-6 * direction
    end = None
    for block in range(150):
        driver.plant.fnat_scale *= 1 + rate * 100
        end = await driver.run(100, until=lambda d: d.last["out_of_range"] == 1)
        if end is not None:
            break
    check(end is not None, "out_of_range never raised")
    await driver.run(8)
    code = driver.pins["code"]
    results["code"] = code
    check(driver.last["loss_of_lock"] == 1 and driver.last["lock"] == 0, "lock flags wrong at the DAC end")
    expected = 63 if direction < 0 else 0
    check(abs(code - expected) <= 1, f"out_of_range at code {code}")


async def case_standby_and_stop(dut, standby_first, results):
    # The standby pin and a stopped reference in either order, each ending with the reference back.
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    await stays_locked(driver, watch, 100)
    if standby_first:
        driver.set_standby(1)
        await driver.run(STANDBY_CYCLES)
        driver.plant.reference_running = False
        await driver.run(100)
        driver.plant.reference_running = True
        await driver.run(20)
    else:
        driver.plant.reference_running = False
        await driver.run(60)
        check(driver.dut.lock.value == 0, "lock flag high with the reference stopped")
        driver.set_standby(1)
        await driver.run(60)
        driver.plant.reference_running = True
        await driver.run(STANDBY_CYCLES)
    check(driver.pins["analog_en"] == 0, "analog blocks still on in standby")
    driver.set_standby(0)
    relock = await driver.run(3 * WAKE_LIMIT, until=locked)
    check(relock is not None, "no relock after standby and the stopped reference")
    results["wake_lock_us"] = relock * REFERENCE_US
    await stays_locked(driver, watch, 200)


def retained(dut):
    names = {
        "band": dut.registers.band, "integrator": dut.integrator,
        "residue": dut.modulate.accumulator, "swallow_offset": dut.registers.swallow_offset,
        "lock_phase": dut.registers.lock_phase, "codes_valid": dut.registers.codes_valid,
        "window_offset": dut.registers.window_offset, "count_gain": dut.registers.count_gain,
        "tdc_count": dut.registers.tdc_count,
    }
    return {name: value(handle) for name, handle in names.items()}


async def case_unmapped_writes(dut, results):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    driver.write(plants.CONTROL, plants.MANUAL | plants.MANUAL_FREEZE)
    await driver.run(20)
    before = retained(dut)
    generator = random.Random(7)
    for address in range(0x0D, 0x20):
        driver.write(address, 0xFFFF)
        driver.write(address, generator.randrange(1 << 16))
    await driver.run(2 * 2 * 0x13 + 10)
    after = retained(dut)
    # the modulator's accumulator steps every cycle while the clock runs
    changed = [name for name in before if before[name] != after[name] and name != "residue"]
    results["changed"] = changed
    check(not changed, f"unmapped writes changed {changed}")


async def case_standby_writes(dut, results):
    driver, watch = await start(dut, "tt", "fast")
    await cold_lock(driver)
    driver.set_standby(1)
    entered = await driver.run(8, until=lambda d: d.pins["hold"] == 1)
    check(entered is not None, "hold did not open on standby")
    before = retained(dut)
    generator = random.Random(11)
    for address in list(plants.MAPPED) * 2:
        driver.write(address, generator.randrange(1 << 16))
    await driver.run(STANDBY_CYCLES)
    after = retained(dut)
    changed = [name for name in before if before[name] != after[name]]
    results["changed"] = changed
    check(not changed, f"writes in standby changed {changed}")
    driver.writes.clear()
    driver.set_standby(0)
    relock = await driver.run(3 * WAKE_LIMIT, until=locked)
    check(relock is not None, "no relock after standby")


# RUN EVERY CASE
CORNERS = ("tt", "ss", "ff")


def plan():
    cases = []
    for corner in CORNERS:
        for placement in ("fast", "slow"):
            cases.append((f"cold_{corner}_{placement}",
                          lambda dut, r, c=corner, p=placement: cold(dut, c, p, r)))
    for corner in CORNERS:
        for sign, scale in (("plus", 1.01), ("minus", 0.99)):
            cases.append((f"wake_{corner}_{sign}_1pct",
                          lambda dut, r, c=corner, s=scale: case_wake(dut, c, s, r)))
    cases += [
        ("target_between_bands", lambda dut, r: cold(dut, "tt", "between", r)),
        ("lock_holds", case_lock_holds),
        ("calibration_fails", case_calibration_fails),
        ("lock_phase_first", lambda dut, r: case_lock_phase(dut, False, r)),
        ("lock_phase_second", lambda dut, r: case_lock_phase(dut, True, r)),
        ("forced_hop", case_hop),
        ("far_side_no_runaway", case_far_side),
        ("refclk_sweep", case_refclk_sweep),
        ("standby_mid_search", lambda dut, r: case_standby_early(dut, SEARCH, r)),
        ("standby_before_lock", lambda dut, r: case_standby_early(dut, ACQUIRE, r)),
        ("reference_stopped", case_reference_stops),
        ("standby_then_reference_stop", lambda dut, r: case_standby_and_stop(dut, True, r)),
        ("reference_stop_then_standby", lambda dut, r: case_standby_and_stop(dut, False, r)),
        ("range_top", lambda dut, r: case_range(dut, -1, r)),
        ("range_bottom", lambda dut, r: case_range(dut, 1, r)),
        ("unmapped_writes", case_unmapped_writes),
        ("standby_writes", case_standby_writes),
    ]
    return cases


def plant_names():
    # A corner whose set does not load is named with its error, and its cases miss.
    names = {}
    for corner in CORNERS:
        try:
            names[corner] = plant_set(corner).name
        except (OSError, ValueError) as error:
            names[corner] = f"none: {error}"
    return names


@cocotb.test()
async def logic_bench(dut):
    chosen = os.environ.get("LOGIC_CASES")
    report = {"plant": plant_names(), "cases": {}}
    cases = report["cases"]

    for name, body in plan():
        if chosen and name not in chosen.split(","):
            continue
        results = cases.setdefault(name, {})
        try:
            outcome = await body(dut, results)
            results["result"] = "pass"
            if name.startswith("lock_phase"):
                results["learned"] = outcome
        except Miss as miss:
            results["result"] = "miss"
            results["note"] = str(miss)
        except Exception as error:
            results["result"] = "miss"
            results["note"] = f"{type(error).__name__}: {error}"

    if not chosen or "divider_states" in chosen.split(","):
        states = {f"divider_state_{k:02d}": {} for k in range(16)}
        cases.update(states)
        try:
            await case_divider_states(dut, states)
        except Exception as miss:
            for results in states.values():
                results.setdefault("result", "miss")
                results.setdefault("note", str(miss))

    phases = [cases.get(name, {}).get("learned") for name in ("lock_phase_first", "lock_phase_second")]
    if None not in phases:
        either = cases.setdefault("either_lock_phase", {})
        either["result"] = "pass" if set(phases) == {0, 1} else "miss"
        if either["result"] == "miss":
            either["note"] = f"both starts locked at phase {phases[0]}"

    with open(os.environ.get("LOGIC_RESULTS", "logic_results.json"), "w") as handle:
        json.dump(report, handle, indent=1, default=str)
