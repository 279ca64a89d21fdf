"""ngspice's ASCII raw files."""

from pathlib import Path

import numpy as np

from ragwort.spice import SpiceError


def read_ascii(path):
    """Variable names and values of an ASCII raw file (one plot, real data)."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
    except (StopIteration, ValueError) as err:
        raise SpiceError(f"{path}: not an ASCII raw file") from err
    names = [lines[start + k].split()[1] for k in range(nvars)]
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if words:
            numbers.append(float(words[-1]))
    if len(numbers) != nvars * npoints:
        raise SpiceError(f"{path}: {len(numbers)} values for {nvars} x {npoints}")
    data = np.array(numbers).reshape(npoints, nvars)
    return names, data
