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


def replaced(behavioural):
    """Leaf cells that the named behavioural stand-ins replace (the divider takes its cells)."""
    return {cell for cell in leaf_cells()
            if cell in behavioural or (cell.startswith("div") and "divider" in behavioural)}


def without_subckts(text, names):
    """The netlist text with the top-level subcircuits of the given names taken out."""
    names = {n.lower() for n in names}
    kept = []
    dropping = None
    for line in text.splitlines():
        words = line.split()
        if dropping is None and len(words) > 1 and words[0].lower() == ".subckt" \
                and words[1].lower() in names:
            dropping = words[1].lower()
            continue
        if dropping is not None:
            if words and words[0].lower() == ".ends":
                dropping = None
            continue
        kept.append(line)
    if dropping is not None:
        raise ValueError(f"subcircuit {dropping} has no .ends")
    return "\n".join(kept)


def cells_text(behavioural=()):
    """SPICE lines that bring in every block, the named ones as behavioural stand-ins.

    Under the sign-off tool the leaves come from SIGNOFF_NETLIST, and a cell
    with a stand-in is taken out of that file's text, so every other cell
    stays as the sign-off gave it (the drawn block's extraction among them).
    The levels above the leaves (divider, pll) are always the project's own
    files.
    """
    behavioural = set(behavioural)
    unknown = {name for name in behavioural if not (BEHAVIOURAL / f"{name}.spice").exists()}
    if unknown:
        raise ValueError(f"no behavioural stand-in for {', '.join(sorted(unknown))}")
    lines = []
    signoff_cells = os.environ.get("SIGNOFF_NETLIST")
    gone = replaced(behavioural)
    if signoff_cells and not gone:
        lines.append(f".include {signoff_cells}")
    elif signoff_cells:
        lines.append(f"* {signoff_cells} without {', '.join(sorted(gone))}")
        lines.append(without_subckts(Path(signoff_cells).read_text(), gone))
    else:
        for cell in leaf_cells():
            if cell not in gone:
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


# the drawn oscillator block, whole or in the parts that some benches hold apart

RING_NETS = {"vring": "vring", "outp": "outp", "outn": "outn", "xring_ap": "ap", "xring_an": "an"}


def _texts(cells_text):
    texts = [cells_text]
    for m in re.finditer(r"^\.include\s+(\S+)", cells_text, re.M | re.I):
        path = Path(m.group(1).strip("\"'"))
        if path.exists():
            texts.append(path.read_text())
    return texts


def _definitions(cells_text):
    found = {}
    for text in _texts(cells_text):
        for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b", text.replace("\n+", " "),
                             re.M | re.S | re.I):
            found.setdefault(m.group(1).lower(), (m.group(2).split(), m.group(3).splitlines()))
    return found


def _element(line):
    words = line.split(";")[0].split()
    if not words or words[0].startswith("*"):
        return None
    kind = words[0][0].lower()
    if kind == "x":
        end = next((k for k, w in enumerate(words) if "=" in w), len(words))
        return words[0], words[1:end - 1], words[end - 1:]
    if kind in "cr":
        return words[0], words[1:3], words[3:]
    raise ValueError(f"element kind {kind!r} is not handled: {line.strip()}")


def flatten(cells_text, name):
    """Ports and elements of a subcircuit with every subcircuit of the cells expanded.

    Kit devices stay as they are. Inner nets and elements are named as
    Magic names them in an extraction (x1/n becomes x1_n), so a schematic
    and an extracted netlist of one cell give the same net names. Each
    element is (name, nets, rest), rest being the model and parameters or
    the value.
    """
    definitions = _definitions(cells_text)
    if name.lower() not in definitions:
        raise ValueError(f"subcircuit {name} not found in the cells")

    def expand(body, mapping, prefix):
        out = []
        for line in body:
            element = _element(line)
            if element is None:
                continue
            label, nets, rest = element
            nets = [mapping.get(n, n if n == "0" else prefix + n) for n in nets]
            inner = definitions.get(rest[0].lower()) if label[0] in "xX" else None
            if inner is not None:
                sub_ports, sub_body = inner
                if len(sub_ports) != len(nets):
                    raise ValueError(f"{prefix}{label}: {len(nets)} nets for {len(sub_ports)} ports")
                out += expand(sub_body, dict(zip(sub_ports, nets)), f"{prefix}{label}_")
            else:
                out.append((prefix + label, nets, rest))
        return out

    ports, body = definitions[name.lower()]
    return ports, expand(body, {p: p for p in ports}, "")


def _is_fet(element):
    return element[0][0] in "xX" and "fet" in element[2][0]


def vco_open(cells_text):
    """The drawn block with its ring supply opened into two ports.

    The mirror's output devices drive the port vmir, and the ring's supply is
    the port vring, so a bench can hold the converter's output at a source
    and read its current, or park the ring. Otherwise every device and
    capacitance is the block's own.
    """
    ports, elements = flatten(cells_text, "vco")
    lines = [f".subckt vco_open {' '.join(ports)} vmir vring"]
    mirror = 0
    for label, nets, rest in elements:
        if _is_fet((label, nets, rest)) and nets[1] == "dmir" and "vring" in (nets[0], nets[2]):
            nets = ["vmir" if n == "vring" else n for n in nets]
            mirror += 1
        lines.append(" ".join([label, *nets, *rest]))
    if not mirror:
        raise ValueError("no mirror output device drives vring in the block")
    return "\n".join(lines + [".ends vco_open"]) + "\n"


def ring_probe(cells_text):
    """The block's ring alone, with its inner stage nodes as ports, and its transistors.

    Elements whose nets are all ring nets or vss make the ring; a
    capacitance from a ring net to any other net goes to vss. Returns the
    subcircuit text, its port order and, for every transistor, its name,
    model and the ring nets of its drain and source (None for vss).
    """
    _, elements = flatten(cells_text, "vco")
    ports = ["vring", "outp", "outn", "vss", "an", "ap"]
    lines, devices = [f".subckt ring_probe {' '.join(ports)}"], []
    for label, nets, rest in elements:
        ring = [n in RING_NETS for n in nets]
        if all(r or n == "vss" for r, n in zip(ring, nets)) and any(ring):
            nets = [RING_NETS.get(n, n) for n in nets]
            if _is_fet((label, nets, rest)):
                devices.append({"path": label.lower(), "model": rest[0].lower(),
                                "drain": None if nets[0] == "vss" else nets[0],
                                "source": None if nets[2] == "vss" else nets[2]})
        elif label[0] in "cC" and any(ring):
            nets = [RING_NETS.get(n, "vss") for n in nets]
        else:
            continue
        lines.append(" ".join([label, *nets, *rest]))
    if not devices:
        raise ValueError("no ring devices in the block")
    return "\n".join(lines + [".ends ring_probe"]) + "\n", ports, devices
