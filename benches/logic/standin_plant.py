import math
import random

from aalu import tdc

REFERENCE_S = 6.4e-9
TARGET_HZ = 2.5e9

# Stand-in parameter sets written by hand for the logic bench, not fitted to any
# block simulation. Band ends follow the ring sweep at each corner, the fixed
# step and pull leave the 8 ps lock margin of the plan, and the TDC stage spans
# the measured 20 to 41 ps.
STANDIN_CORNERS = {
    "tt": {
        "band_low_hz": 1.760e9, "band_high_hz": 3.697e9, "fine_span": 0.040,
        "fixed_step_s": 12e-12, "pull_s": 25e-12, "tdc_stage_s": 30e-12, "tdc_jitter": 0.25,
        "dac_pole_hz": 3.5e6, "release_position": 4.3,
    },
    "ss": {
        "band_low_hz": 1.409e9, "band_high_hz": 2.896e9, "fine_span": 0.036,
        "fixed_step_s": 14e-12, "pull_s": 26e-12, "tdc_stage_s": 41e-12, "tdc_jitter": 0.25,
        "dac_pole_hz": 2.6e6, "release_position": 4.6,
    },
    "ff": {
        "band_low_hz": 2.169e9, "band_high_hz": 4.564e9, "fine_span": 0.045,
        "fixed_step_s": 10e-12, "pull_s": 22e-12, "tdc_stage_s": 22e-12, "tdc_jitter": 0.25,
        "dac_pole_hz": 4.4e6, "release_position": 4.1,
    },
}

RESET_STATE = 7
DIVCLK_STATE = 8
WINDOW_CYCLES = 2
B_AFTER_A = 8


def gray(value):
    return value ^ (value >> 1)


class StandinPlant:
    """Edge-by-edge stand-in for the ring, injection, DAC, divider, enable and TDC."""

    REFERENCE_S = REFERENCE_S

    def __init__(self, params, seed=1, fnat_scale=1.0, start_phase_s=0.0):
        self.params = dict(params)
        self.random = random.Random(seed)
        self.fnat_scale = fnat_scale
        self.reference_running = True
        self.divider_state = None
        self.vtune = 1.5
        self.ring_on = True
        self.phase = start_phase_s * TARGET_HZ   # ring cycles ahead of 16 fref
        self.position = RESET_STATE + 0.5        # divider count in ring cycles
        self.divider_held = True
        self.waiting_release = False
        self.last_swallow = 0
        self.tdc_phase = 0.0
        self.capa = tdc.encode(0)
        self.capb = tdc.encode(0)
        self.endet = 0
        self.lock_phase = 0
        self.lock_index = self._lock_index()
        self.window_position = float("nan")

    # RING
    def fnat_hz(self, band):
        p = self.params
        band_hz = p["band_low_hz"] * (p["band_high_hz"] / p["band_low_hz"]) ** (band / 63)
        return band_hz * (1 + p["fine_span"] * (self.vtune - 1.5)) * self.fnat_scale

    def shift_ring_phase(self, seconds):
        self.phase += seconds * TARGET_HZ
        self.position += seconds * TARGET_HZ

    def _lock_index(self):
        return math.floor(2 * (self.phase + 0.25))

    def _net_step_s(self, pw):
        p = self.params
        error = (self.phase + 0.25) % 0.5 - 0.25
        fixed = p["fixed_step_s"] * (1 + 0.25 * pw)
        pull = p["pull_s"] * (1 - 0.1 * pw)
        return fixed - pull * math.sin(4 * math.pi * error), error

    # ONE REFERENCE CYCLE
    def step(self, pins):
        p = self.params
        analog = bool(pins["analog_en"])

        if analog and not pins["hold"]:
            target = 1.0 + pins["code"] / 63
            alpha = 1 - math.exp(-2 * math.pi * p["dac_pole_hz"] * REFERENCE_S)
            self.vtune += (target - self.vtune) * alpha

        if not analog:
            self.ring_on = False
            return self._result(0.0, [], 0.0, 0.0, 0)

        if not self.ring_on:
            self.ring_on = True
            self.phase = self.random.random()
            start = self.divider_state if self.divider_state is not None else self.random.randrange(16)
            self.position = start + self.random.random()
            self.divider_state = None

        fnat = self.fnat_hz(pins["band"])
        period = 1 / fnat
        injected = self.reference_running and bool(pins["inj_en"])

        # divider reset and its release
        if pins["div_rst"]:
            self.divider_held = True
            self.waiting_release = False
            self.position = RESET_STATE + 0.5
        elif self.divider_held:
            if not pins["div_arm"]:
                self.divider_held = False
                self.position = RESET_STATE + (self.phase % 1.0)
            else:
                self.waiting_release = True

        # the divider counts from the first ring edge after the releasing injection
        if self.waiting_release and injected:
            self.divider_held = False
            self.waiting_release = False
            self.position = RESET_STATE + (self.phase % 1.0)

        if pins["swallow"] and not self.last_swallow and not self.divider_held:
            self.position -= 1.0
        self.last_swallow = pins["swallow"]

        # injection at the start of the cycle
        step_s, error = 0.0, 0.0
        if injected:
            step_s, error = self._net_step_s(pins["pw"])
            self.phase += step_s * fnat

        # windows and captures in the even cycle
        running = not self.divider_held
        position_in_a = (self.position - RESET_STATE + p["release_position"]) % 16.0
        if running and pins["even"] and self.reference_running:
            inside_a = injected and position_in_a < WINDOW_CYCLES
            inside_b = injected and B_AFTER_A <= position_in_a < B_AFTER_A + WINDOW_CYCLES
            length_a = WINDOW_CYCLES * period - (step_s if inside_a else 0.0)
            length_b = WINDOW_CYCLES * period - (step_s if inside_b else 0.0)
            stage = p["tdc_stage_s"]
            self.tdc_phase += length_a / stage + self.random.gauss(0, p["tdc_jitter"])
            self.capa = tdc.encode(math.floor(self.tdc_phase) % tdc.MODULUS)
            self.tdc_phase += length_b / stage + self.random.gauss(0, p["tdc_jitter"])
            self.capb = tdc.encode(math.floor(self.tdc_phase) % tdc.MODULUS)
            self.tdc_phase %= tdc.MODULUS
            if injected:
                self.endet = int(position_in_a < WINDOW_CYCLES)
                self.lock_phase = self._lock_index() % 2
                self.window_position = position_in_a

        # free run to the next reference edge
        cycles = fnat * REFERENCE_S
        self.phase += cycles - 16
        edges = []
        if running:
            before = self.position + (step_s * fnat if injected else 0.0)
            ahead = (DIVCLK_STATE - before) % 16.0
            while ahead < cycles:
                edges.append(ahead * period)
                ahead += 16.0
            self.position = before + cycles
            self.position %= 16.0 * 1024

        index = self._lock_index()
        slipped = int(index != self.lock_index)
        self.lock_index = index
        return self._result(fnat, edges, error * period, step_s, slipped)

    def _result(self, fnat, edges, error_s, step_s, slipped):
        state = int(self.position) % 16 if not self.divider_held else RESET_STATE
        return {
            "capa": self.capa, "capb": self.capb, "endet": self.endet,
            "lock_phase": self.lock_phase, "divstate": gray(state), "divclk_edges": edges,
            "fnat_hz": fnat, "vtune": self.vtune, "phase_error_s": error_s,
            "net_step_s": step_s, "slipped": slipped, "window_position": self.window_position,
        }
