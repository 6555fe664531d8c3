import math
import os
from pathlib import Path

from aalu import tdc
from benches.logic import standin_plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TARGET_HZ = 2.5e9
REFERENCE_S = 6.4e-9

# REGISTER ADDRESSES
CONTROL = 0x00
STATUS = 0x01
BAND = 0x02
INTEGRATOR = 0x03
RESIDUE = 0x04
SWALLOW_OFFSET = 0x05
LOCK_PHASE = 0x06
WINDOW_OFFSET = 0x07
COUNT_GAIN = 0x08
TDC_COUNT = 0x09
PULSE_WIDTH = 0x0A
LAST_COUNT = 0x0B
D_SUM = 0x0C
MAPPED = range(0x00, 0x0D)

# CONTROL AND STATUS BITS
MANUAL = 1 << 1
MANUAL_HOLD = 1 << 3
MANUAL_FREEZE = 1 << 7
CALIBRATION_FAILED = 1 << 5


# HAND-MADE MODEL PARAMETERS
# Written by hand for the logic bench and used only until the fitted sets of
# tests/cases exist. Band ends follow the ring sweep at each corner, the fixed
# step and pull leave the 8 ps lock margin, and the TDC stage spans 22 to 41 ps.
HANDMADE = {
    "tt": {"band_low_hz": 1.760e9, "band_high_hz": 3.697e9, "fine": 0.020, "advance_s": 12e-12,
           "alpha": 0.785, "tdc_stage_s": 30e-12, "dac_pole_hz": 3.5e6, "injection_delay_s": 0.45e-9,
           "window_lag_s": 0.375e-9, "release_s": 1.25e-9},
    "ss": {"band_low_hz": 1.409e9, "band_high_hz": 2.896e9, "fine": 0.018, "advance_s": 14e-12,
           "alpha": 0.82, "tdc_stage_s": 41e-12, "dac_pole_hz": 2.6e6, "injection_delay_s": 0.6e-9,
           "window_lag_s": 0.523e-9, "release_s": 1.6e-9},
    "ff": {"band_low_hz": 2.169e9, "band_high_hz": 4.564e9, "fine": 0.022, "advance_s": 10e-12,
           "alpha": 0.70, "tdc_stage_s": 22e-12, "dac_pole_hz": 4.4e6, "injection_delay_s": 0.35e-9,
           "window_lag_s": 0.279e-9, "release_s": 1.0e-9},
}


def handmade_params(corner):
    import dataclasses

    from aalu import model

    h = HANDMADE[corner]
    ratio = (h["band_high_hz"] / h["band_low_hz"]) ** (1 / 63)
    rows = []
    for band in range(64):
        middle = h["band_low_hz"] * ratio ** band
        rows.append([middle * (1 - h["fine"]), middle, middle * (1 + h["fine"])])
    alphas = [h["alpha"] * (1 - 0.1 * code) for code in range(4)]
    reach = [alpha / (4 * math.pi * TARGET_HZ) for alpha in alphas]
    advances = [h["advance_s"] * (1 + 0.25 * code) for code in range(4)]
    period = 1 / TARGET_HZ
    errors = [period * (k / 48 - 0.25) for k in range(24)]
    steps = [[advance + step * math.sin(4 * math.pi * e / period) for e in errors]
             for advance, step in zip(advances, reach)]
    values = dict(
        corner=corner, ring_vtunes=[1.0, 1.5, 2.0], ring_table_hz=rows,
        dac_vtune=[1.0 + code / 63 for code in range(64)], dac_pole_hz=h["dac_pole_hz"],
        tdc_stage_s=h["tdc_stage_s"], pulse_width_s=[60e-12, 120e-12, 170e-12, 220e-12],
        advance_s=advances,
        transfer_sin=[[step, 0.0] for step in reach], transfer_cos=[[0.0, 0.0] for _ in reach],
        alpha=alphas, fit_rms_s=[1e-12] * 4, point_period_s=[period] * 4, point_errors_s=[errors] * 4,
        point_steps_s=steps, tau_s=100e-12, law_rms=0.4, track_pw=0,
        injection_delay_s=h["injection_delay_s"], window_lag_s=h["window_lag_s"], window_a_extra_s=0.0,
        window_b_extra_s=0.0, release_s=h["release_s"], ring_jitter_s=0.3e-12,
        source="hand-made for the logic bench",
    )
    fields = {field.name for field in dataclasses.fields(model.CornerParams)}
    missing = fields - set(values) - {"source"}
    if missing:
        raise ValueError(f"the hand-made set has no {sorted(missing)}")
    params = model.CornerParams(**{name: value for name, value in values.items() if name in fields})
    params.check()
    return params


# PLANT SETS
class ModelSet:
    """The edge-by-edge model with a corner's parameters."""

    def __init__(self, corner, params, name):
        self.corner = corner
        self.params = params
        self.name = name

    def make(self, seed=1, fnat_scale=1.0, start_phase_s=0.0):
        from aalu import model

        return model.Plant(self.params, seed=seed, fnat_scale=fnat_scale, start_phase_s=start_phase_s)

    def band_hz(self, band):
        return self.params.frequency(band, self.params.dac_vtune[32])

    def code_fraction(self):
        band = nearest_band(self)
        vtune = self.params.dac_vtune
        return (self.params.frequency(band, vtune[33]) - self.params.frequency(band, vtune[31])) / 2 / TARGET_HZ

    def advance_s(self):
        return self.params.advance_s[self.params.track_pw]

    def pulse_width(self):
        return self.params.track_pw

    def tdc_stage_s(self):
        return self.params.tdc_stage_s


class StandinSet:
    """The small stand-in plant of this bench."""

    name = "stand-in"

    def __init__(self, corner):
        self.corner = corner
        self.params = standin_plant.STANDIN_CORNERS[corner]

    def make(self, seed=1, fnat_scale=1.0, start_phase_s=0.0):
        return standin_plant.StandinPlant(self.params, seed=seed, fnat_scale=fnat_scale,
                                          start_phase_s=start_phase_s)

    def band_hz(self, band):
        p = self.params
        return p["band_low_hz"] * (p["band_high_hz"] / p["band_low_hz"]) ** (band / 63)

    def code_fraction(self):
        return self.params["fine_span"] / 63

    def advance_s(self):
        return self.params["fixed_step_s"]

    def pulse_width(self):
        return 0

    def tdc_stage_s(self):
        return self.params["tdc_stage_s"]


def choose(corner, source=None):
    """The model with the corner's fitted set where it exists, else the stand-in.

    LOGIC_PLANT picks one: auto, model, model-handmade or stand-in.
    """
    source = source or os.environ.get("LOGIC_PLANT", "auto")
    # The model bench hands over the set that it has just fitted at its corner.
    given = os.environ.get("LOGIC_PARAMS")
    fitted = Path(given) if given else CASES / f"model_{corner}.json"
    if source == "model" or (source == "auto" and fitted.exists()):
        from aalu import model

        return ModelSet(corner, model.CornerParams.from_json(fitted), "model, fitted")
    if source == "model-handmade":
        return ModelSet(corner, handmade_params(corner), "model, hand-made parameters")
    if source in ("auto", "stand-in"):
        return StandinSet(corner)
    raise ValueError(f"no plant source {source}")


# BENCH QUANTITIES
def nearest_band(plant_set):
    return min(range(64), key=lambda band: abs(math.log(plant_set.band_hz(band) / TARGET_HZ)))


def band_ratio(plant_set):
    band = nearest_band(plant_set)
    return plant_set.band_hz(band + 1) / plant_set.band_hz(band)


def scale_for(plant_set, placement):
    """fnat_scale that puts the target where a case needs it against the band grid."""
    band = nearest_band(plant_set)
    step = band_ratio(plant_set) - 1
    if placement == "fast":
        return TARGET_HZ * (1 + 0.35 * step) / plant_set.band_hz(band)
    if placement == "slow":
        return TARGET_HZ * (1 - 0.35 * step) / plant_set.band_hz(band)
    if placement == "between":
        return TARGET_HZ / (plant_set.band_hz(band) * math.sqrt(band_ratio(plant_set)))
    if placement == "impossible":
        return 1.6 * TARGET_HZ / plant_set.band_hz(0)
    raise ValueError(f"no placement {placement}")


def window_centre(plant_set):
    """Relative frequency error at the centre of the lock window (negative is slow)."""
    return -plant_set.advance_s() / REFERENCE_S


class AlignmentError(RuntimeError):
    pass


def swallow_offset(plant_set, error=0.003, cycles=1200):
    """Fewest swallows after an armed release that leave both lock points inside window A.

    Each candidate is tried on the plant at either lock point with the ring
    0.3% off on the side that the fixed step corrects, and it must give endet
    high and a D that reads the injection's step.
    endet alone is not enough, because the window lags the ring edges that
    time it, and past the closing edge D no longer sees the injection.
    """
    from aalu import model

    band = nearest_band(plant_set)
    slow = error if plant_set.advance_s() >= 0 else -error
    scale = TARGET_HZ / (plant_set.band_hz(band) * (1 + slow))
    scores = []
    for swallows in range(16):
        good = 0
        for shift in (0.0, 0.5):
            plant = plant_set.make(fnat_scale=scale)
            pins = {"band": band, "code": 32, "hold": 0, "inj_en": 1, "pw": plant_set.pulse_width(),
                    "div_rst": 1, "div_arm": 1, "swallow": 0, "analog_en": 1, "even": 0, "tdc_dither": 0}
            capa, capb, endets, steps = [], [], [], []
            for cycle in range(cycles):
                if cycle == 20 and shift:
                    plant.shift_ring_phase(shift / TARGET_HZ)
                pins["even"] = cycle % 2
                pins["tdc_dither"] = model.frame_code(cycle)
                pins["div_rst"] = int(cycle < 60)
                pins["swallow"] = int(70 <= cycle < 70 + 4 * swallows and (cycle - 70) % 4 < 2)
                out = plant.step(pins)
                if cycle >= cycles // 4 and pins["even"]:
                    capa.append(out["capa"])
                    capb.append(out["capb"])
                    endets.append(out["endet"])
                    steps.append(out["net_step_s"])
            values = tdc.correlate(capa, capb)
            measured = sum(values) / len(values)
            expected = -sum(steps) / len(steps) / plant_set.tdc_stage_s()
            good += min(endets) == 1 and abs(measured - expected) < 0.5 * abs(expected) + 0.1
        scores.append(good)
    if max(scores) == 0:
        raise AlignmentError("no swallow offset puts the injection where window A reads it")
    return scores.index(max(scores))


def register_writes(plant_set):
    """Calibration registers from the phase-step fit, the ring's fine gain and the divider's release."""
    if getattr(plant_set, "writes", None) is None:
        plant_set.writes = calibration(plant_set)
    return plant_set.writes


def calibration(plant_set):
    offset = round(window_centre(plant_set) / plant_set.code_fraction())
    gain = round(16 * (1 / 512) / plant_set.code_fraction())
    width = plant_set.pulse_width()
    return [(WINDOW_OFFSET, offset & 0xFF), (COUNT_GAIN, gain), (SWALLOW_OFFSET, swallow_offset(plant_set)),
            (PULSE_WIDTH, width | width << 2)]
