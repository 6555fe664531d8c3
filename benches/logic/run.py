import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.logic import plants

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "relock_logic"


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reset_test(workdir, sources=RTL):
    image = workdir / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                    str(ROOT / "benches" / "logic" / "reset_test.sv"), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^reset_unknowns = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise BenchError(f"reset test gave no count:\n{done.stdout}\n{done.stderr}")
    return int(found.group(1))


def bench(workdir, cases=None, sources=RTL):
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=list(sources), hdl_toplevel=TOP, build_dir=workdir / "sim",
                 timescale=("1ps", "1ps"), always=True, log_file=workdir / "build.log")
    environment = {"LOGIC_RESULTS": str(results), "PYTHONPATH": str(ROOT)}
    if cases:
        environment["LOGIC_CASES"] = ",".join(cases)
    runner.test(test_module="benches.logic.cases", hdl_toplevel=TOP, build_dir=workdir / "sim",
                test_dir=workdir, extra_env=environment, log_file=workdir / "bench.log")
    if not results.exists():
        raise BenchError(f"the bench wrote no results; see {workdir / 'bench.log'}")
    report = json.loads(results.read_text())
    if not report.get("cases"):
        raise BenchError("the bench ran no case")
    return report


def worst(report, figure, prefix=""):
    values = [results[figure] for name, results in report["cases"].items()
              if name.startswith(prefix) and figure in results]
    return max(values) if values else None


def lock_figures(corner, workdir):
    """Worst cold-start and wake-up lock times at one corner, for the model bench."""
    names = [f"cold_{corner}_fast", f"cold_{corner}_slow", f"wake_{corner}_plus_1pct", f"wake_{corner}_minus_1pct"]
    report = bench(Path(workdir), names)
    missed = [name for name in names if report["cases"].get(name, {}).get("result") != "pass"]
    return {"cold_lock_us": worst(report, "cold_lock_us", "cold_"),
            "wake_lock_us": worst(report, "wake_lock_us", "wake_"), "missed": missed, "report": report}


def summary(report):
    lines = [f"plant: {report['plant']}"]
    misses = 0
    for name, results in report["cases"].items():
        outcome = results.get("result", "miss")
        misses += outcome != "pass"
        figures = " ".join(f"{key}={value:.3f}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in results.items() if key not in ("result", "note"))
        note = f"  ({results['note']})" if "note" in results else ""
        lines.append(f"case {name}: {outcome} {figures}{note}")
    return misses, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench closed around the plant, and the reset test")
    parser.add_argument("--cases", help="comma-separated case names (default every case)")
    parser.add_argument("--corner", help="only the cold starts and wake-ups at this corner")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case misses")
    arguments = parser.parse_args(argv)

    workdir = Path(arguments.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}", file=sys.stderr)
            return 2

    cases = arguments.cases.split(",") if arguments.cases else None
    if arguments.corner:
        cases = [f"cold_{arguments.corner}_fast", f"cold_{arguments.corner}_slow",
                 f"wake_{arguments.corner}_plus_1pct", f"wake_{arguments.corner}_minus_1pct"]

    started = time.time()
    try:
        unknowns = reset_test(workdir)
        report = bench(workdir, cases)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2

    misses, lines = summary(report)
    for line in lines:
        print(line)
    for figure, prefix in (("cold_lock_us", "cold_"), ("wake_lock_us", "wake_")):
        value = worst(report, figure, prefix)
        if value is not None:
            print(f"{figure} = {value:.3f}")
    print(f"failures = {misses}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 1 if arguments.strict and misses else 0


if __name__ == "__main__":
    sys.exit(main())
