"""Command benches that signoff runs at each corner: model and loop."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

from aalu import spice

ROOT = spice.ROOT


def run_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / spice.corner_name())
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def emit(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# MODEL BENCH
def model():
    from aalu import fits

    corner = spice.corner_name()
    folder = run_folder("ring_table")
    table = fits.ring_table(corner, folder, processes=2)
    fits.write_table(table, folder / "ring_table.csv")
    emit("fnat_low_ghz", fits.fnat_low(table) / 1e9)
    emit("fnat_high_ghz", fits.fnat_high(table) / 1e9)
    emit("band_overlap", fits.band_overlap(table))
    emit("cpu_s", cpu_seconds())


# LOOP BENCH
def loop():
    from aalu import loop as closed_loop

    closed_loop.run(spice.corner_name(), run_folder("loop"), emit)
    emit("cpu_s", cpu_seconds())


def behavioural():
    from aalu import loop as closed_loop

    closed_loop.run(spice.corner_name(), run_folder("loop_behavioural"), emit, behavioural=True)
    emit("cpu_s", cpu_seconds())


BENCHES = {"model": model, "loop": loop, "behavioural": behavioural}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    start = time.time()
    try:
        BENCHES[args.bench]()
    except spice.SpiceError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    print(f"wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
