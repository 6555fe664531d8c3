"""Datasheet plots: ring tuning curves and the lock transient."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aalu import loop, measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"


def tuning_curves(table_csv, corner, target):
    lines = Path(table_csv).read_text().splitlines()
    header = lines[0].split(",")
    vtunes = [float(name[2:]) for name in header[1:]]
    rows = [line.split(",") for line in lines[1:]]
    bands = np.array([int(row[0]) for row in rows])

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for index, vtune in enumerate(vtunes):
        values = np.array([float(row[index + 1]) if row[index + 1] else np.nan for row in rows])
        axis.plot(bands, values / 1e9, marker=".", linewidth=0.8, label=f"vtune {vtune:g} V")
    axis.axhspan(2.3, 2.7, color="0.9", zorder=0)
    axis.set_xlabel("band code")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.set_title(f"Ring tuning, schematic, {corner}")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def lock_transient(loop_txt, corner, target):
    time, wave = loop.waveforms(loop_txt)
    level = 0.5 * np.max(wave["v(refclk)"])
    # the reference starts before the ring wakes, and the phase buffers sit near zero until then
    wake = loop.LEAD_IN + loop.TRAMP
    ref_edges = measure.crossings(time, wave["v(ref)"], level)
    ring_edges = measure.crossings(time, wave["ring"], 0.0)
    ref_edges, ring_edges = ref_edges[ref_edges > wake], ring_edges[ring_edges > wake]
    delays = measure.ref_to_ring_delays(ref_edges, ring_edges, ratio=16)
    cycles = ref_edges[:delays.size]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(cycles * 1e9, delays * 1e12, marker=".", linewidth=0.8)
    top.set_ylabel("ref to ph0 delay (ps)")
    top.set_title(f"Closed loop on transistors, schematic, {corner}")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, wave["v(vtune)"], linewidth=0.8)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="ring_table.csv of a ring sweep")
    parser.add_argument("--loop", help="loop.txt of a closed-loop run")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    if args.table:
        tuning_curves(args.table, args.corner, OUT / f"tuning_{args.corner}.png")
    if args.loop:
        lock_transient(args.loop, args.corner, OUT / f"lock_{args.corner}.png")


if __name__ == "__main__":
    main()
