import cocotb
from cocotb.triggers import ReadOnly, Timer

REFERENCE_PS = 6400
HALF_PS = REFERENCE_PS // 2
DRIVE_PS = REFERENCE_PS - 400       # plant results and register port set up before the edge
DIVCLK_HIGH_CYCLES = 8              # the retimed d16 falls as the divider enters state 0
# The logic's divclk counts change a flop delay after divclk, while divstate
# changes with it. The bench drives divclk that much later than divstate, which
# puts the same gap into a simulation without delays. sg13g2_dfrbp_1 clock to Q,
# slow liberty (1.08 V, 125 C), 0.17 ns clock slope, 39 fF.
COUNT_DELAY_PS = 450

PIN_NAMES = ("band", "code", "hold", "inj_en", "pw", "div_rst", "div_arm", "swallow", "analog_en",
             "tdc_dither")


def value(handle):
    """An int from a signal, or None while any bit is unknown."""
    reading = handle.value
    return int(reading) if reading.is_resolvable else None


class PlantDriver:
    """Closes the logic around one plant, one reference cycle a call."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.divclk_pending = []        # (ps from reset, level) on the divclk pin
        self.divider_changes = []       # (ps from reset, level) of the divider state's own edges
        self.next_sample = {}
        self.writes = []
        self.write_phase = 0
        self.standby_at_ps = None
        self.standby_level = 0
        self.observers = []
        self.last = {}
        self.pins = {}

    # STIMULUS
    def write(self, address, data):
        self.writes.append((address, data))

    def set_standby(self, level, at_ps=1234):
        self.standby_at_ps = at_ps
        self.standby_level = level

    # ONE REFERENCE CYCLE
    async def step(self):
        dut = self.dut
        running = self.plant.reference_running
        if running:
            dut.refclk.value = 1
        await ReadOnly()

        pins = {name: value(getattr(dut, name)) for name in PIN_NAMES}
        clk78 = value(dut.power.clk78_free)
        if any(level is None for level in pins.values()) or clk78 is None:
            raise AssertionError(f"unknown logic output in cycle {self.cycle}: {pins}")
        pins["even"] = 1 - value(dut.clk78)
        self.pins = pins
        self.last = {
            "lock": value(dut.lock), "loss_of_lock": value(dut.loss_of_lock),
            "out_of_range": value(dut.out_of_range), "state": value(dut.control.state),
            "total": value(dut.counter.total), "odd_next": clk78 == 0,
        }
        result = self.plant.step(pins)
        self.result = result
        for observer in self.observers:
            observer(self)

        # divclk edges, late by the count delay, some falling in the next cycle
        base = self.cycle * REFERENCE_PS
        for edge_s in result["divclk_edges"]:
            rise = base + min(max(int(round(edge_s * 1e12)), 1), REFERENCE_PS - 1)
            fall = rise + int(round(DIVCLK_HIGH_CYCLES / result["fnat_hz"] * 1e12))
            self.divider_changes += [(rise, 1), (fall, 0)]
            self.divclk_pending += [(rise + COUNT_DELAY_PS, 1), (fall + COUNT_DELAY_PS, 0)]
        end = base + REFERENCE_PS
        events = [(at - base, "divclk", level) for at, level in self.divclk_pending if at < end]
        self.divclk_pending = [(at, level) for at, level in self.divclk_pending if at >= end]
        self.describe_sample(end)

        if running:
            events.append((HALF_PS, "refclk", 0))
        events.append((DRIVE_PS, "inputs", None))
        if self.standby_at_ps is not None:
            events.append((self.standby_at_ps, "standby", self.standby_level))
            self.standby_at_ps = None
        events.sort(key=lambda event: event[0])

        now = 0
        for at, what, level in events:
            await Timer(max(at - now, 1), unit="ps")
            now = max(at, now + 1)
            if what == "inputs":
                self.drive_inputs(result)
            else:
                getattr(dut, what).value = level
        await Timer(REFERENCE_PS - now, unit="ps")
        self.cycle += 1

    def describe_sample(self, at):
        """Time from the divider's last rise and fall to the refclk edge at the given time."""
        self.divider_changes = [(time, level) for time, level in self.divider_changes
                                if time > at - 2 * REFERENCE_PS]
        sample = {}
        for level, name in ((1, "after_rise_ps"), (0, "after_fall_ps")):
            before = [at - time for time, edge in self.divider_changes if edge == level and time <= at]
            sample[name] = min(before) if before else None
        self.next_sample = sample

    def drive_inputs(self, result):
        dut = self.dut
        dut.capa.value = result["capa"]
        dut.capb.value = result["capb"]
        dut.endet.value = result["endet"]
        dut.lock_phase.value = result["lock_phase"]
        dut.divstate.value = result["divstate"]

        # one register write a logic cycle, held across exactly one rising clk78 edge
        if self.write_phase:
            dut.reg_write.value = 0
            self.write_phase = 0
        elif self.writes and self.last["odd_next"]:
            address, data = self.writes.pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = data
            dut.reg_write.value = 1
            self.write_phase = 1

    async def run(self, cycles, until=None):
        """Steps up to cycles reference cycles; returns the cycle count when until() held, else None."""
        for count in range(cycles):
            await self.step()
            if until is not None and until(self):
                return count + 1
        return None

    async def read(self, address):
        """A register through the port: address set, two logic cycles, data read."""
        self.dut.reg_address.value = address
        await self.run(4)
        return value(self.dut.reg_read_data)

    async def reset(self, cycles=8):
        dut = self.dut
        for name in ("standby", "reg_write", "endet", "lock_phase", "divclk"):
            getattr(dut, name).value = 0
        dut.reg_address.value = 0x1f
        dut.reg_write_data.value = 0
        dut.divstate.value = 0
        dut.capa.value = 0
        dut.capb.value = 0
        dut.refclk.value = 0
        dut.rst_n.value = 1
        await Timer(1, unit="ps")
        dut.rst_n.value = 0
        await Timer(REFERENCE_PS, unit="ps")
        for _ in range(cycles):
            dut.refclk.value = 1
            await Timer(HALF_PS, unit="ps")
            dut.refclk.value = 0
            await Timer(HALF_PS, unit="ps")
        dut.rst_n.value = 1
        await Timer(REFERENCE_PS - 1, unit="ps")
        self.cycle = 0
        self.divclk_pending = []
        self.divider_changes = []
