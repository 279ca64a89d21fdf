"""Netlists that the command benches build around the blocks."""

import os
import re
import tomllib
from pathlib import Path

from ragwort.spice import ROOT, kit_cells

CONFIG = ROOT / "signoff/pll.toml"
BEHAVIOURAL = ROOT / "benches/behav"
DRIVER = "sky130_fd_sc_hd__inv_2"


def leaf_cells():
    """The leaf blocks that the sign-off configuration lists."""
    with open(CONFIG, "rb") as f:
        return list(tomllib.load(f)["library"]["cells"])


def cells_text(behavioural=()):
    """SPICE lines that bring in every block, the named ones as behavioural stand-ins.

    Under the sign-off tool the leaves come from SIGNOFF_NETLIST. The levels
    above the leaves (divider, pll) are always the project's own files.
    """
    behavioural = set(behavioural)
    unknown = {name for name in behavioural if not (BEHAVIOURAL / f"{name}.spice").exists()}
    if unknown:
        raise ValueError(f"no behavioural stand-in for {', '.join(sorted(unknown))}")
    lines = []
    signoff_cells = os.environ.get("SIGNOFF_NETLIST")
    if signoff_cells and not behavioural:
        lines.append(f".include {signoff_cells}")
    else:
        for cell in leaf_cells():
            if cell in behavioural or (cell.startswith("div") and "divider" in behavioural):
                continue
            lines.append(f".include {ROOT / 'spice' / cell}.spice")
    if behavioural:
        lines.append(f".include {BEHAVIOURAL / 'bridges.spice'}")
        lines += [f".include {BEHAVIOURAL / name}.spice" for name in sorted(behavioural)]
    if "divider" not in behavioural:
        lines.append(f".include {ROOT / 'spice/divider.spice'}")
    return "\n".join(lines) + "\n"


def split_supplies(subckt_text, name, new_name):
    """Copy of a parent subcircuit whose instances each get their own vdd port.

    The copy lets a bench read every block's supply current from its own
    source; the circuit is otherwise the same.
    """
    m = re.search(rf"^\.subckt {name} (.*?)^\.ends", subckt_text, re.M | re.S)
    if not m:
        raise ValueError(f"subcircuit {name} not found")
    body = m.group(1).replace("\n+", " ").splitlines()
    ports = body[0].split()
    instances = []
    rails = []
    for line in body[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if "vdd" in words[1:-1]:
            rail = f"vdd_{words[0][1:]}"
            words = [words[0]] + [rail if w == "vdd" else w for w in words[1:-1]] + [words[-1]]
            rails.append(rail)
        instances.append(" ".join(words))
    text = f".subckt {new_name} {' '.join(ports + rails)}\n" + "\n".join(instances) + f"\n.ends {new_name}\n"
    return text, ports, rails


def pll_probe():
    """The top level with split supplies, its ports and its supply rails."""
    return split_supplies((ROOT / "spice/pll.spice").read_text(), "pll", "pll_probe")


def driver_cells(extra=()):
    return kit_cells([DRIVER, "sky130_fd_sc_hd__inv_1", *extra])


def driven(pin, source_node):
    """A kit inverter that drives pin from source_node, so each control edge is real."""
    return f"xdrv_{pin} {source_node} 0 0 vdd vdd {pin} {DRIVER}"
