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
def model(processes=2):
    from aalu import model as loop_model
    from benches.logic import run as logic_bench

    corner = spice.corner_name()
    folder = run_folder("model")
    try:
        params, _, _ = loop_model.run_bench(corner, folder, emit, processes=processes)
    except (loop_model.ParameterError, ValueError) as error:
        # The simulations ran but a fit could not be made. The figures printed
        # so far stand, and the rows of the missing ones fail.
        print(f"model bench stopped after the fits it printed: {error}", file=sys.stderr)
        emit("cpu_s", cpu_seconds())
        return

    # lock times from the RTL closed around the model just fitted
    params_file = folder / f"model_{corner}.json"
    params.to_json(params_file)
    os.environ["LOGIC_PARAMS"] = str(params_file)
    os.environ["LOGIC_PLANT"] = "model"
    locks = logic_bench.lock_figures(corner, folder / "logic")
    # A case that never locked leaves its figure out, so the row fails.
    for name, prefix in (("cold_lock_us", "cold_"), ("wake_lock_us", "wake_")):
        missed = [case for case in locks["missed"] if case.startswith(prefix)]
        if missed or locks[name] is None:
            print(f"{name}: not printed, cases missed: {', '.join(missed) or 'every case'}", file=sys.stderr)
        else:
            emit(name, locks[name])
    if locks["missed"]:
        print(f"lock cases missed: {', '.join(locks['missed'])}", file=sys.stderr)
    emit("lock_cases_missed", len(locks["missed"]))
    emit("cpu_s", cpu_seconds())


# LOOP BENCH
def loop(processes=3, tracking=True):
    from aalu import loop as closed_loop

    closed_loop.run(spice.corner_name(), run_folder("loop"), emit, processes=processes, tracking=tracking)
    emit("cpu_s", cpu_seconds())


def behavioural(processes=1):
    from aalu import cosim

    figures = cosim.run_loop(run_folder("loop_behavioural"), ROOT / "benches" / "loop_behavioural.sp",
                             cosim.BEHAVIOURAL_PRESETS, cosim.behavioural_params(), corner=spice.corner_name())
    for name, value in figures.items():
        emit(name, value)
    emit("cpu_s", cpu_seconds())


BENCHES = {"model": model, "loop": loop, "behavioural": behavioural}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--processes", type=int, help="ngspice runs at once (model 2, loop 3)")
    parser.add_argument("--free-null", action="store_true",
                        help="loop bench: no tracking runs, the main run from the free run's null")
    args = parser.parse_args(argv)
    if args.free_null and args.bench != "loop":
        parser.error("--free-null is an option of the loop bench")
    options = {"tracking": False} if args.free_null else {}
    if args.processes is not None:
        options["processes"] = args.processes
    start = time.time()
    try:
        BENCHES[args.bench](**options)
    except spice.SpiceError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"bench stopped: {error}", file=sys.stderr)
        return 1
    print(f"wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
