"""Running ngspice decks and reading what they write."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SpiceError(RuntimeError):
    """A simulation that failed or left output that can't be read."""


def corner_header(corner_name=None):
    """Path of the corner's model header.

    Under the sign-off tool the header comes from SIGNOFF_HEADER. Elsewhere
    the corner is written from the kit's files in the same form.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return Path(header)
    from ragwort.corners import write_header
    return write_header(corner_name or os.environ.get("SIGNOFF_CORNER", "tt"))


def run(deck_text, folder, name):
    """Write deck_text to folder/name.sp and run it in batch mode.

    Returns the log text and the CPU seconds that ngspice used. A non-zero
    exit, an error line or a missing output fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    check_log(text, proc.returncode, deck)
    return text, cpu


def check_log(text, returncode, deck):
    """Fail on a non-zero exit or on an error line in an ngspice log."""
    if returncode != 0:
        raise SpiceError(f"ngspice exited {returncode} on {deck}")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|simulation interrupted|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if bad:
        raise SpiceError(f"{deck}: {bad[0].strip()}")


def read_wrdata(path, names):
    """Columns written by `wrdata` for the given vector names, with their time."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: too short or not finite")
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], t):
            raise SpiceError(f"{path}: vectors do not share one time axis")
    result = {"time": t}
    for k, name in enumerate(names):
        result[name] = data[:, 2 * k + 1]
    return result


def figures(log_text, names):
    """Values of `name = number` lines that a deck printed, all required."""
    found = {}
    for line in log_text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SpiceError(f"deck printed no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def kit_cells(names):
    """The kit's standard-cell subcircuits named, as SPICE text."""
    text = CELL_LIBRARY.read_text()
    blocks = []
    for name in names:
        m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise SpiceError(f"kit cell {name} not found in {CELL_LIBRARY}")
        blocks.append(m.group(0))
    return "\n".join(blocks) + "\n"
