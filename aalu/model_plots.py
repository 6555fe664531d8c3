"""Phase noise by source from a model bench run."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="phase_noise.json of a model bench run")
    parser.add_argument("target", nargs="?", default=str(ROOT / "doc" / "plots" / "phase_noise_tt.png"))
    args = parser.parse_args(argv)
    phase_noise(args.data, args.target)


if __name__ == "__main__":
    main()
