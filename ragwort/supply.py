"""Current capacity of the supply paths drawn in a GDS, hop by hop against the kit's technology LEF.

Paths through the same cuts or the same stretch of metal add their currents there.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
TECH_LEF = KIT / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LAYER_PROPERTIES = KIT / "libs.tech/klayout/tech/sky130A.lyp"

# cross-sections at least every 10 nm along a wire
SAMPLE_UM = 0.01
SAMPLE_CHUNK = 256


class SupplyError(RuntimeError):
    """A file, layer or path that the check can't use."""


# kit figures

def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise SupplyError(f"can't read {what} {path}: {err}") from err


def read_tech_lef(path=TECH_LEF):
    """The LEF's layer stack in order, [(name, type)], and each layer's average DC limit."""
    path = Path(path)
    text = re.sub(r"#[^\n]*", "", _read(path, "the technology LEF"))

    stack = []
    limits = {}
    for block in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", text, re.M | re.S):
        name, body = block.group(1), block.group(2)
        kind = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
        if not kind:
            raise SupplyError(f"{path}: layer {name} has no TYPE")
        stack.append((name, kind.group(1)))
        if "DCCURRENTDENSITY" not in body:
            continue
        figure = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body, re.M)
        if not figure:
            raise SupplyError(f"{path}: layer {name} has a DCCURRENTDENSITY that isn't one average figure")
        limits[name] = float(figure.group(1))
    if not stack:
        raise SupplyError(f"{path}: no LAYER blocks")
    return stack, limits


def read_layer_numbers(path=LAYER_PROPERTIES):
    """GDS (layer, datatype) for each 'name.purpose' in the kit's KLayout layer properties."""
    path = Path(path)
    text = _read(path, "the layer properties")
    numbers = {}
    for m in re.finditer(r"<name>\s*(\w+)\.(\w+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        numbers[f"{m.group(1)}.{m.group(2)}"] = (int(m.group(3)), int(m.group(4)))
    if not numbers:
        raise SupplyError(f"{path}: no layer names")
    return numbers


@dataclass
class Technology:
    stack: list
    limits: dict
    numbers: dict

    @classmethod
    def read(cls, tech_lef=TECH_LEF, layer_properties=LAYER_PROPERTIES):
        stack, limits = read_tech_lef(tech_lef)
        return cls(stack, limits, read_layer_numbers(layer_properties))

    def kind(self, name):
        for layer, kind in self.stack:
            if layer == name:
                return kind
        raise SupplyError(f"unknown layer {name} (the technology LEF has "
                          f"{', '.join(layer for layer, _ in self.stack)})")

    def limit(self, name):
        self.kind(name)
        if name not in self.limits:
            raise SupplyError(f"the technology LEF gives no average current limit for {name}")
        return self.limits[name]

    def metals_of(self, cut):
        """The routing layers below and above a cut layer."""
        if self.kind(cut) != "CUT":
            raise SupplyError(f"{cut} is not a cut layer")
        names = [layer for layer, _ in self.stack]
        index = names.index(cut)
        below = [layer for layer, kind in self.stack[:index] if kind == "ROUTING"]
        above = [layer for layer, kind in self.stack[index + 1:] if kind == "ROUTING"]
        if not below or not above:
            raise SupplyError(f"{cut} does not join two routing layers")
        return below[-1], above[0]

    def gds(self, name, purpose):
        key = f"{name}.{purpose}"
        if key not in self.numbers:
            raise SupplyError(f"the layer properties have no {key}")
        return self.numbers[key]


# geometry

class Geometry:
    """The flattened top cell, merged layer by layer on demand."""

    def __init__(self, gds, technology):
        self.technology = technology
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except Exception as err:
            raise SupplyError(f"can't read {gds}: {err}") from err
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise SupplyError(f"{gds} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.top.flatten(-1, True)
        self.dbu = self.layout.dbu
        self._polygons = {}
        self._regions = {}

    def _index(self, layer, datatype):
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        if name not in self._regions:
            index = self._index(*self.technology.gds(name, "drawing"))
            region = db.Region() if index is None else db.Region(self.top.shapes(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def polygons(self, name):
        if name not in self._polygons:
            self._polygons[name] = [(poly.bbox(), poly) for poly in self.region(name).each()]
        return self._polygons[name]

    def point(self, xy):
        if not (isinstance(xy, (list, tuple)) and len(xy) == 2
                and all(isinstance(v, (int, float)) for v in xy)):
            raise SupplyError(f"{xy!r} is not a point [x, y] in um")
        return db.Point(round(xy[0] / self.dbu), round(xy[1] / self.dbu))

    def polygon_at(self, name, xy):
        """(index, polygon) of the merged shape of a layer that holds a point."""
        point = self.point(xy)
        for index, (box, poly) in enumerate(self.polygons(name)):
            if box.contains(point) and poly.inside(point):
                return index, poly
        raise SupplyError(f"no {name} at ({xy[0]}, {xy[1]})")

    def cuts_within(self, cut, lower, upper):
        cuts = self.region(cut)
        return cuts.inside(db.Region(lower)).inside(db.Region(upper)).count()

    def labels(self, name):
        """Text strings and positions on a metal's label, pin and drawing layers."""
        found = []
        for purpose in ("label", "pin", "drawing"):
            try:
                numbers = self.technology.gds(name, purpose)
            except SupplyError:
                continue
            index = self._index(*numbers)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append((text.string, db.Point(text.x, text.y)))
        return found

    def narrowest(self, poly, start, end):
        """Narrowest width in um across an axis-aligned segment, through its own piece of metal."""
        (x0, y0), (x1, y1) = start, end
        if x0 != x1 and y0 != y1:
            raise SupplyError(f"({x0}, {y0}) to ({x1}, {y1}) is not axis-aligned")
        if x0 == x1 and y0 == y1:
            raise SupplyError(f"({x0}, {y0}) to ({x1}, {y1}) has no length")
        along_x = y0 == y1
        scale = 1 / self.dbu

        # edges in (along, across) coordinates, in database units
        edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in poly.each_edge()], dtype=float)
        if not along_x:
            edges = edges[:, [1, 0, 3, 2]]
        a, b = sorted((x0, x1) if along_x else (y0, y1))
        a, b = a * scale, b * scale
        across = (y0 if along_x else x0) * scale

        # every stretch between the polygon's corners, and a fine grid for any slanted edge
        corners = np.unique(np.concatenate([edges[:, 0], edges[:, 2]]))
        breaks = np.unique(np.concatenate([[a, b], corners[(corners > a) & (corners < b)]]))
        count = max(1, math.ceil((b - a) / (SAMPLE_UM * scale)))
        grid = a + (np.arange(count) + 0.5) * (b - a) / count
        samples = np.concatenate([(breaks[:-1] + breaks[1:]) / 2, grid])

        spanning = edges[:, 0] != edges[:, 2]
        ex0, ey0, ex1, ey1 = edges[spanning].T
        narrowest = math.inf
        for first in range(0, len(samples), SAMPLE_CHUNK):
            s = samples[first:first + SAMPLE_CHUNK, None]
            crossing = ((ex0 <= s) & (s < ex1)) | ((ex1 <= s) & (s < ex0))
            with np.errstate(invalid="ignore", divide="ignore"):
                hit = ey0 + (s - ex0) * (ey1 - ey0) / (ex1 - ex0)
            hit = np.sort(np.where(crossing, hit, np.nan), axis=1)
            if hit.shape[1] % 2:
                hit = np.concatenate([hit, np.full((len(hit), 1), np.nan)], axis=1)
            low, high = hit[:, 0::2], hit[:, 1::2]
            inside = (low <= across) & (across <= high)
            missing = ~inside.any(axis=1)
            if missing.any():
                where = s[np.argmax(missing), 0] / scale
                at = (where, y0) if along_x else (x0, where)
                raise SupplyError(f"the segment leaves the metal near ({at[0]:.3f}, {at[1]:.3f})")
            widths = np.where(inside, high - low, np.inf).min(axis=1)
            narrowest = min(narrowest, widths.min())
        return narrowest / scale


# paths

@dataclass
class HopResult:
    net: str
    label: str
    what: str
    unit: str = ""
    amount: float = math.nan
    capacity_ma: float = math.nan
    current_ma: float = 0.0
    paths: int = 0
    broken: str = ""
    error: str = ""

    @property
    def passed(self):
        return not self.error and not self.broken and self.capacity_ma >= self.current_ma

    def line(self):
        if self.error:
            return f"{self.net:8s} {self.label:6s} {self.what:44s} ERROR {self.error}"
        if self.unit == "cuts":
            amount = f"{self.amount:.0f} cut{'' if self.amount == 1 else 's'}"
        else:
            amount = f"{self.amount:.3f} um"
        verdict = "pass" if self.passed else "FAIL"
        note = f" ({self.broken})" if self.broken else ""
        return (f"{self.net:8s} {self.label:6s} {self.what:44s} {amount:>10s} "
                f"{self.capacity_ma:7.3f} mA {self.current_ma:7.3f} mA {self.paths:3d} paths  {verdict}{note}")


def read_paths(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SupplyError(f"can't read the path file {path}: {err}") from err
    return validate_paths(data.get("path"), path)


def validate_paths(paths, source="the paths"):
    if not isinstance(paths, list) or not paths:
        raise SupplyError(f"{source}: no [[path]] entries")
    for number, entry in enumerate(paths, 1):
        unknown = set(entry) - {"net", "current_ma", "hops", "column"}
        if unknown:
            raise SupplyError(f"{source}: path {number} has unknown keys {sorted(unknown)}")
        if not isinstance(entry.get("net"), str) or not entry["net"]:
            raise SupplyError(f"{source}: path {number} has no net")
        current = entry.get("current_ma")
        if not isinstance(current, (int, float)) or not current > 0:
            raise SupplyError(f"{source}: path {number} ({entry['net']}) has no positive current_ma")
        hops = entry.get("hops")
        if not isinstance(hops, list) or not hops:
            raise SupplyError(f"{source}: path {number} ({entry['net']}) has no hops")
        for index, hop in enumerate(hops, 1):
            where = f"{source}: path {number} ({entry['net']}) hop {index}"
            if not isinstance(hop, dict):
                raise SupplyError(f"{where} is not a table")
            if "via" in hop:
                allowed = {"via", "at", "share"}
            elif "layer" in hop:
                allowed = {"layer", "from", "to", "share"}
            else:
                raise SupplyError(f"{where} has neither via nor layer")
            if set(hop) - allowed or len(set(hop) - {"share"}) != len(allowed) - 1:
                raise SupplyError(f"{where} needs exactly the keys {sorted(allowed)} (share optional)")
            share = hop.get("share", 1)
            if not isinstance(share, (int, float)) or not 0 < share <= 1:
                raise SupplyError(f"{where} has a share outside (0, 1]")
    return paths


def describe(hop):
    def point(xy):
        return f"({xy[0]}, {xy[1]})" if isinstance(xy, list) and len(xy) == 2 else repr(xy)

    if "via" in hop:
        return f"{hop['via']} at {point(hop.get('at'))}"
    return f"{hop['layer']} {point(hop.get('from'))} to {point(hop.get('to'))}"


@dataclass
class Measure:
    """What a hop's metal can carry at the LEF's limit, and the shapes it touches."""
    unit: str
    amount: float
    capacity_ma: float
    shapes: dict
    identity: tuple


def measure_hop(geometry, hop):
    technology = geometry.technology
    if "via" in hop:
        cut = hop["via"]
        limit = technology.limit(cut)
        lower_name, upper_name = technology.metals_of(cut)
        lower_index, lower = geometry.polygon_at(lower_name, hop["at"])
        upper_index, upper = geometry.polygon_at(upper_name, hop["at"])
        amount = geometry.cuts_within(cut, lower, upper)
        shapes = {(lower_name, lower_index): lower, (upper_name, upper_index): upper}
        # every point on the same pair of shapes is the same set of cuts
        return Measure("cuts", amount, amount * limit, shapes, (cut, lower_index, upper_index))

    name = hop["layer"]
    start, end = hop["from"], hop["to"]
    if technology.kind(name) != "ROUTING":
        raise SupplyError(f"{name} is not a routing layer")
    limit = technology.limit(name)
    index, poly = geometry.polygon_at(name, start)
    end_index, _ = geometry.polygon_at(name, end)
    if end_index != index:
        raise SupplyError(f"({end[0]}, {end[1]}) is on another {name} shape than ({start[0]}, {start[1]})")
    amount = geometry.narrowest(poly, start, end)
    ends = tuple(sorted((tuple(start), tuple(end))))
    return Measure("um", amount, amount * limit, {(name, index): poly}, (name, index, ends))


def judge(geometry, paths, derate=1.0):
    """One result for every distinct hop, carrying the summed currents of the paths through it."""
    measured = {}
    results = {}

    def result_for(entry, label, hop):
        what = describe(hop)
        if what not in measured:
            try:
                measured[what] = measure_hop(geometry, hop)
            except SupplyError as err:
                measured[what] = err
        measure = measured[what]
        key = ("error", what) if isinstance(measure, SupplyError) else measure.identity
        if key not in results:
            result = HopResult(entry["net"], label, what)
            if isinstance(measure, SupplyError):
                result.error = str(measure)
            else:
                result.unit, result.amount = measure.unit, measure.amount
                result.capacity_ma = measure.capacity_ma * derate
            results[key] = result
        result = results[key]
        if result.net != entry["net"] and not result.error:
            result.error = f"shared by nets {result.net} and {entry['net']}"
        result.current_ma += entry["current_ma"] * hop.get("share", 1)
        result.paths += 1
        return result, None if isinstance(measure, SupplyError) else measure.shapes

    for number, entry in enumerate(paths, 1):
        hops = [result_for(entry, f"{number}.{index}", hop) for index, hop in enumerate(entry["hops"], 1)]

        # the first hop holds the net's label
        first, shapes = hops[0]
        if shapes is not None:
            held = any(text == entry["net"] and poly.inside(point)
                       for (name, _), poly in shapes.items() for text, point in geometry.labels(name))
            if not held:
                first.error = f"the path does not start on a shape labelled {entry['net']}"

        # each hop shares a shape with the one before
        for (_, before), (result, after) in zip(hops, hops[1:]):
            if before is not None and after is not None and not set(before) & set(after):
                result.broken = "not joined to the hop before"
    return list(results.values())


def check(gds, paths, tech_lef=TECH_LEF, layer_properties=LAYER_PROPERTIES, derate=1.0):
    """Results for a path file, or for a list of paths in its form, against the limits times derate."""
    technology = Technology.read(tech_lef, layer_properties)
    if isinstance(paths, (str, os.PathLike)):
        paths = read_paths(paths)
    else:
        paths = validate_paths(paths)
    if not 0 < derate <= 1:
        raise SupplyError(f"a derating of {derate} is outside (0, 1]")
    return judge(Geometry(gds, technology), paths, derate)


def report(results):
    for result in results:
        print(result.line())
    failed = sum(not result.passed for result in results)
    print(f"supply: {len(results) - failed} of {len(results)} hops pass")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ragwort.supply",
                                     description="Current capacity of a drawn block's supply paths.")
    parser.add_argument("gds")
    parser.add_argument("paths", help="TOML file of [[path]] entries")
    parser.add_argument("--tech-lef", default=TECH_LEF)
    parser.add_argument("--layer-properties", default=LAYER_PROPERTIES)
    parser.add_argument("--derate", type=float, default=1.0, help="fraction of the LEF's limits")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.paths, args.tech_lef, args.layer_properties, args.derate)
    except SupplyError as err:
        print(f"supply: {err}", file=sys.stderr)
        return 1
    return 1 if report(results) else 0


if __name__ == "__main__":
    sys.exit(main())
