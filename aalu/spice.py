"""ngspice runs at a corner, with the kit header and the project's subcircuits."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "aalu_relock.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# subcircuit files in the order they are concatenated
BLOCKS = ["bias", "refrx", "ring", "phasebuf", "pulsegen", "divider", "enable", "tdc", "dac"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    pass


def corners():
    """Corner table of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header_text(corner=None):
    """The kit header of a corner: signoff's own file when a signoff run hands one over."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and corner in (None, os.environ.get("SIGNOFF_CORNER")):
        return Path(given).read_text()

    entry = corners()[corner or corner_name()]
    process = entry.get("process", "tt")
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    lines = [
        f"* {entry['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cells_text():
    """The block subcircuits: signoff's netlist when handed over, else spice/*.spice."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    parts = []
    for name in BLOCKS:
        path = ROOT / "spice" / f"{name}.spice"
        if path.exists():
            parts.append(f"* {name}\n" + path.read_text())
    return "\n".join(parts) + "\n"


def spiceinit_text():
    lines = [f"osdi '{OSDI}/{name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append("set num_threads=1")
    lines.append("set ngbehavior=hsa")
    return "\n".join(lines) + "\n"


def prepare(workdir, deck, params=None, corner=None, extra=None):
    """Lay out a run folder: .spiceinit, header.spice, cells.spice, params.spice and the deck."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    (workdir / "header.spice").write_text(header_text(corner))
    (workdir / "cells.spice").write_text(cells_text())
    (workdir / "stdcell.spice").write_text(f".include {STDCELL}\n")

    lines = []
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    (workdir / "params.spice").write_text("\n".join(lines) + "\n")

    for name, text in (extra or {}).items():
        (workdir / name).write_text(text)

    deck = Path(deck) if not isinstance(deck, str) or "\n" not in deck else deck
    target = workdir / "deck.sp"
    if isinstance(deck, Path):
        shutil.copyfile(deck if deck.is_absolute() else ROOT / deck, target)
    else:
        target.write_text(deck)
    return target


def run(workdir, deck, params=None, corner=None, extra=None, timeout=1800):
    """Run one deck in batch mode; return the figures it printed as 'name = value'."""
    target = prepare(workdir, deck, params, corner, extra)
    workdir = target.parent
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, timeout=timeout,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{workdir}: ngspice timed out after {timeout} s") from error
    log = done.stdout
    (workdir / "ngspice.log").write_text(log)
    (workdir / "ngspice.err").write_text(done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{workdir}: ngspice exited {done.returncode}; see ngspice.log")
    # gmin stepping recovers from a singular matrix, so only aborts count
    fatal = [line for line in (log + done.stderr).splitlines()
             if re.search(r"(?i)^\s*error\b|could not find|unknown subckt|timestep too small|simulation\(s\) aborted", line)]
    if fatal:
        raise SpiceError(f"{workdir}: {fatal[0].strip()}")
    return parse_figures(log)


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def read_wrdata(path):
    """Columns of an ngspice wrdata file (x, y pairs), as numpy arrays without the repeated x."""
    import numpy as np

    data = np.loadtxt(path)
    if data.ndim == 1:
        data = data[None, :]
    time = data[:, 0]
    return time, data[:, 1::2]
