"""Corner model headers for runs outside the sign-off tool."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pll.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def corners():
    """The specification's corners by name."""
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def header_text(name):
    corner = corners().get(name)
    if corner is None:
        raise KeyError(f"unknown corner {name}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [f"* {name}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                      "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {kit}/continuous/parameters_fet_{process}.spice",
              f".include {kit}/continuous/parameters_res_{res}.spice",
              f".include {kit}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {kit}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def write_header(name, folder=None):
    folder = Path(folder or ROOT / "build/corners")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(header_text(name))
    return path
