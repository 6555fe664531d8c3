"""Phase noise by source from a model bench run, and the model's phase transfer of a stored set."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LABELS = {"ring": "ring (ISF and .noise)", "reference": "reference x16", "dac": "DAC and filter",
          "tdc": "TDC through the track gear", "total": "total"}


def phase_noise(data_json, target):
    data = json.loads(Path(data_json).read_text())
    f = np.array(data["f"])
    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for name, label in LABELS.items():
        if name not in data["dbc"]:
            raise KeyError(f"{data_json}: no {name} curve")
        values = np.array(data["dbc"][name])
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        rms = data["rms_ps"][name]
        axis.semilogx(f, values, label=f"{label}, {rms:.2f} ps", **style)
    axis.set_xlim(f[0], f[-1])
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset from 2.5 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Estimated phase noise by source, model, {data['corner']}")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)


def transfer(params_json, target):
    from aalu import model

    params = model.CornerParams.from_json(params_json)
    pw = params.track_pw
    period = params.point_period_s[pw]
    if not params.point_errors_s[pw]:
        raise ValueError(f"{params_json}: the track code has no phase-transfer points")
    grid = np.linspace(-period / 4, period / 4, 801)
    figure, axis = plt.subplots(figsize=(5.4, 3.6), dpi=100)
    axis.plot(np.array(params.point_errors_s[pw]) * 1e12, np.array(params.point_steps_s[pw]) * 1e12, "o",
              markersize=4, label="bench points")
    axis.plot(grid * 1e12, [params.fit_step(e, period, pw) * 1e12 for e in grid], "--", linewidth=0.8,
              label="two-harmonic fit")
    margin, slope = params.lock_window(pw, period)
    axis.plot(grid * 1e12, [params.step(e, period, pw) * 1e12 for e in grid], linewidth=1.4,
              label=f"model, margin {margin * 1e12:.1f} ps, slope {slope:.2f}")
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.set_xlabel("phase error before the injection (ps, ring late positive)")
    axis.set_ylabel("net step (ps, advance positive)")
    axis.set_title(f"Model phase transfer, {params.corner}, pw {pw}, from the schematic bench", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="phase_noise.json of a model bench run, or a parameter set with --transfer")
    parser.add_argument("target", nargs="?", default=str(ROOT / "doc" / "plots" / "phase_noise_tt.png"))
    parser.add_argument("--transfer", action="store_true", help="draw the track code's phase transfer of a set")
    args = parser.parse_args(argv)
    if args.transfer:
        transfer(args.data, args.target)
    else:
        phase_noise(args.data, args.target)


if __name__ == "__main__":
    main()
