"""Corner model headers for runs outside the sign-off tool."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pll.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
# a typical die at the two ends of the supply and temperature ranges, for the
# logic's case of a drift since calibration (make params)
CROSSINGS = {
    "tt_cold_1v89": {"name": "tt_cold_1v89", "process": "tt", "vdd": 1.89, "temp": -40},
    "tt_hot_1v71": {"name": "tt_hot_1v71", "process": "tt", "vdd": 1.71, "temp": 125},
    # the blocks' crossings of process, supply, temperature and passives (make pump)
    "ss_cold_1v71": {"name": "ss_cold_1v71", "process": "ss", "vdd": 1.71, "temp": -40},
    "ff_hot_1v71": {"name": "ff_hot_1v71", "process": "ff", "vdd": 1.71, "temp": 125},
    "ss_hot_rc_low": {"name": "ss_hot_rc_low", "process": "ss", "vdd": 1.71, "temp": 125,
                      "res": "low", "cap": "low"},
    "ff_cold_rc_high": {"name": "ff_cold_rc_high", "process": "ff", "vdd": 1.89, "temp": -40,
                        "res": "high", "cap": "high"},
}
# a corner of the specification taken to 125 C, where the DAC leaks most (hold bench)
HOT = {"tt_hot": "tt", "ff_hot": "ff_cold"}


def corners():
    """The specification's corners by name."""
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def settings(name):
    """A corner of the specification, or one of the project's crossings."""
    table = corners()
    if name in HOT:
        return dict(table[HOT[name]], name=name, temp=125)
    corner = table.get(name) or CROSSINGS.get(name)
    if corner is None:
        raise KeyError(f"unknown corner {name}")
    return corner


def header_text(name):
    corner = settings(name)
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
