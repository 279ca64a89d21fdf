"""The drawn block's supply paths, one for every source and drain column of the ring and its mirror."""

import argparse
import json
import sys
from pathlib import Path

from ragwort import supply

ROOT = Path(__file__).resolve().parent.parent
CURRENTS = ROOT / "tests/cases/vco_currents_ff_hot.json"

# Black's law from the technology LEF's 90 C to 125 C, Ea 0.7 eV and n 2
DERATE_125C = 0.37

# the lock current against the derated limits, band 7 at code 31 against the limits as given
CASES = {"lock_800mhz": DERATE_125C, "band7_code31": 1.0}

# placement in layout/vco.tcl, um in the top cell
RING_X0 = 30.98
HALF_PITCH = 4.68
MIRROR_X0 = 61.6
MIRROR_HALF = 19.8
MIRROR_COLUMN = 1.29

# ring half stages: nfet source columns on the vss band, pfet source columns on the vring rail.
# The left-hand half has its four main fingers left of its two latch fingers; a right-hand
# half (k = 2, 3) is drawn as its mirror image.
NFET_COLUMNS = (0.9, 1.86, 2.82, 3.78)
PFET_COLUMNS = (0.57, 1.75, 2.93, 4.11)
LEFT_FINGERS = ("main",) * 4 + ("latch",) * 2
COLUMN_FINGERS = ((0,), (1, 2), (3, 4), (5,))
NFET_VIA_Y, NFET_MCON_Y = 144.85, 147.0
PFET_VIA_Y, PFET_MCON_Y = 173.35, 166.0

# ring supplies
VSS_PIN_X = -3.0
VSS_Y = 143.6
CONVERTER_VSS_X = 2.0
RING_VSS_VIA3_LEFT = 30.5
RING_VSS_VIA3 = (39.5, 143.6)
RING_VSS_VIA2 = (39.0, 143.5)
RING_VSS_BAND_Y = 143.5
RING_VSS_FEED_X = 38.6
MIRROR_VRING_PIN = (61.0, 147.5)
RING_VRING_VIA = (49.9, 148.0)
RING_VRING_RAIL_Y = 174.0

# mirror: per half, columns 0 and 14 hold the dummies' outer sides, fingers 0 and 13 are
# the dummies, and the diode takes the drain column 8 of the first half and 6 of the second
MIRROR_FINGERS = 14
MIRROR_DIODE_COLUMNS = (8, 6)
MIRROR_VRING_STRAPS_Y = (140.4, 148.4)
MIRROR_VDD_STRAPS_Y = (166.4, 168.9)
MIRROR_VDD_PIN = (71.5, 177.0)
MIRROR_VDD_VIA3 = (71.5, 168.6)
MIRROR_VDD_VIA3_TOP = 171.8
MIRROR_VDD_VIA2_DY = -0.2
MIRROR_VDD_FEED_X = 71.5
MIRROR_MCON_Y = 145.0

# dmir: the diode's drains down the gate bars to the mirror's pin, over the channel to the
# converter's pin and along its bus to every unit that the band turns on
DMIR_PIN = (62.17, 110.0)
DMIR_STRAP_Y = 118.85
DMIR_GATE_X = (63.95, 83.75)
DMIR_BAR_Y = 119.91
DMIR_TRACK_Y = 98.8
CONVERTER_PIN = (58.95, 95.8)
CONVERTER_BUS_Y = 92.1
UNIT_X0 = 17.6
UNIT_PITCH = 14.4
UNIT_DROP_Y = 62.0
# units 0 to 3 follow en, 4 band bit 0, 5 and 6 bit 1, 7 to 10 bit 2
UNIT_BITS = (None,) * 4 + (0,) + (1,) * 2 + (2,) * 4


class CurrentsError(RuntimeError):
    """A current file that the paths can't be built from."""


def read_currents(path=CURRENTS):
    """{case: figures} from the current deck's file, every figure present and positive."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise CurrentsError(f"can't read {path}: {err}") from err
    cases = {}
    for case in ("lock_800mhz", "band7_code31"):
        entry = data.get(case)
        if not isinstance(entry, dict):
            raise CurrentsError(f"{path}: no {case}")
        if entry.get("band") not in range(8):
            raise CurrentsError(f"{path}: {case} has no band 0 to 7")
        for key in ("i_vss_ma", "i_vdd_ma", "i_ring_ma", "i_mirror_diode_ma"):
            if not _positive(entry.get(key)):
                raise CurrentsError(f"{path}: {case} has no positive {key}")
        halves = entry.get("half_stages")
        if not isinstance(halves, list) or len(halves) != 4:
            raise CurrentsError(f"{path}: {case} needs four half_stages")
        for k, half in enumerate(halves):
            for key in ("n_main_ma", "n_latch_ma", "p_main_ma", "p_latch_ma"):
                if not _positive(half.get(key)):
                    raise CurrentsError(f"{path}: {case} half stage {k} has no positive {key}")
        cases[case] = entry
    return cases


def _positive(value):
    return isinstance(value, (int, float)) and value > 0


def _rail(layer, y, feed, targets, target):
    """Segments of a rail at y from its feed out to one column, split at every column on the way."""
    side = [x for x in targets if (x - feed) * (target - feed) > 0 and abs(x - feed) <= abs(target - feed)]
    stops = sorted(side, key=lambda x: abs(x - feed))
    hops = []
    start = feed
    for stop in stops:
        hops.append({"layer": layer, "from": [round(start, 3), y], "to": [round(stop, 3), y]})
        start = stop
    return hops


def _path(net, current_ma, hops, column):
    return {"net": net, "current_ma": current_ma, "hops": hops, "column": column}


def ring_columns(half, device, k):
    """[(x, mA)] of one half stage's source columns of its nfet or pfet."""
    fingers = LEFT_FINGERS if k < 2 else LEFT_FINGERS[::-1]
    main = half[f"{device}_main_ma"] / fingers.count("main")
    latch = half[f"{device}_latch_ma"] / fingers.count("latch")
    share = {"main": main, "latch": latch}
    offsets = NFET_COLUMNS if device == "n" else PFET_COLUMNS
    x0 = RING_X0 + k * HALF_PITCH
    return [(round(x0 + dx, 3), sum(share[fingers[f]] for f in adjacent))
            for dx, adjacent in zip(offsets, COLUMN_FINGERS)]


def mirror_fingers(currents):
    """Each half's finger currents, left to right, the dummies at zero."""
    diode = currents["i_mirror_diode_ma"] / 4
    out = currents["i_ring_ma"] / 20
    halves = []
    for column in MIRROR_DIODE_COLUMNS:
        fingers = [out] * MIRROR_FINGERS
        fingers[0] = fingers[-1] = 0.0
        fingers[column - 1] = fingers[column] = diode
        halves.append(fingers)
    return halves


def mirror_columns(currents, kind):
    """[(x, mA)] of the mirror's source ('vdd'), output drain ('vring') or diode drain ('dmir') columns."""
    columns = []
    for h, fingers in enumerate(mirror_fingers(currents)):
        for c in range(MIRROR_FINGERS + 1):
            net = "vdd" if c % 2 else "dmir" if c == MIRROR_DIODE_COLUMNS[h] else "vring"
            # the outer columns touch only a dummy and carry nothing
            current = (fingers[c - 1] if c > 0 else 0.0) + (fingers[c] if c < MIRROR_FINGERS else 0.0)
            if net == kind and current > 0:
                columns.append((round(MIRROR_X0 + MIRROR_HALF * h + 0.57 + MIRROR_COLUMN * c, 3), current))
    return columns


def paths(currents):
    """Every supply path of the block for one case's currents, as ragwort.supply takes them."""
    found = []

    # ring vss: the block's pin along met4, down to the ring's source band, out to each column
    nfet = [column for k, half in enumerate(currents["half_stages"]) for column in ring_columns(half, "n", k)]
    nfet_x = [x for x, _ in nfet]
    for x, current in nfet:
        hops = [
            {"layer": "met4", "from": [VSS_PIN_X, VSS_Y], "to": [CONVERTER_VSS_X, VSS_Y]},
            {"layer": "met4", "from": [CONVERTER_VSS_X, VSS_Y], "to": [RING_VSS_VIA3_LEFT, VSS_Y]},
            {"via": "via3", "at": list(RING_VSS_VIA3)},
            {"via": "via2", "at": list(RING_VSS_VIA2)},
            *_rail("met2", RING_VSS_BAND_Y, RING_VSS_FEED_X, nfet_x, x),
            {"via": "via", "at": [x, NFET_VIA_Y]},
            {"layer": "met1", "from": [x, NFET_VIA_Y], "to": [x, NFET_VIA_Y + 1.0]},
            {"via": "mcon", "at": [x, NFET_MCON_Y]},
        ]
        found.append(_path("vss", current, hops, f"ring nfet source at x = {x}"))

    # converter's return: the rest of the block's vss current
    converter = currents["i_vss_ma"] - sum(current for _, current in nfet)
    if converter <= 0:
        raise CurrentsError(f"the ring's nfets take {sum(c for _, c in nfet):.3f} mA of "
                            f"{currents['i_vss_ma']:.3f} mA of vss")
    found.append(_path("vss", converter, [
        {"layer": "met4", "from": [VSS_PIN_X, VSS_Y], "to": [CONVERTER_VSS_X, VSS_Y]},
        {"layer": "met4", "from": [CONVERTER_VSS_X, VSS_Y], "to": [CONVERTER_VSS_X, 95.0]},
        {"via": "via3", "at": [CONVERTER_VSS_X, 95.0]},
        {"via": "via2", "at": [CONVERTER_VSS_X, 95.0]},
        {"layer": "met2", "from": [CONVERTER_VSS_X, 95.0], "to": [CONVERTER_VSS_X, 3.0]},
    ], "converter return"))

    # vring: mirror's pin over met4 to the ring, up its strap, along the top rail to each column
    pfet = [column for k, half in enumerate(currents["half_stages"]) for column in ring_columns(half, "p", k)]
    pfet_x = [x for x, _ in pfet]
    for x, current in pfet:
        hops = [
            {"via": "via3", "at": list(MIRROR_VRING_PIN)},
            {"layer": "met4", "from": list(MIRROR_VRING_PIN), "to": [RING_VRING_VIA[0], MIRROR_VRING_PIN[1]]},
            {"via": "via3", "at": list(RING_VRING_VIA)},
            {"via": "via2", "at": list(RING_VRING_VIA)},
            {"layer": "met2", "from": list(RING_VRING_VIA), "to": [RING_VRING_VIA[0], RING_VRING_RAIL_Y]},
            *_rail("met2", RING_VRING_RAIL_Y, RING_VRING_VIA[0], pfet_x, x),
            {"via": "via", "at": [x, PFET_VIA_Y]},
            {"layer": "met1", "from": [x, PFET_VIA_Y], "to": [x, PFET_VIA_Y - 1.0]},
            {"via": "mcon", "at": [x, PFET_MCON_Y]},
        ]
        found.append(_path("vring", current, hops, f"ring pfet source at x = {x}"))

    # vring: each output drain column of the mirror into both straps, half a column each
    drains = mirror_columns(currents, "vring")
    drain_x = [x for x, _ in drains]
    for x, current in drains:
        for strap, y in enumerate(MIRROR_VRING_STRAPS_Y):
            hops = [
                {"via": "via2", "at": [MIRROR_VRING_PIN[0], y], "share": 0.5},
                *[hop | {"share": 0.5} for hop in _rail("met2", y, MIRROR_VRING_PIN[0], drain_x, x)],
                {"via": "via", "at": [x, y], "share": 0.5},
                {"layer": "met1", "from": [x, y], "to": [x, y - 1.5 if strap == 0 else y + 1.5], "share": 0.5},
                {"via": "mcon", "at": [x, MIRROR_MCON_Y], "share": 0.5},
            ]
            found.append(_path("vring", current, hops, f"mirror drain at x = {x}, strap {strap}"))

    # vdd: the pin down onto both source straps, out to each source column and down it
    sources = mirror_columns(currents, "vdd")
    source_x = [x for x, _ in sources]
    for x, current in sources:
        for strap, y in enumerate(MIRROR_VDD_STRAPS_Y):
            hops = [
                {"layer": "met4", "from": list(MIRROR_VDD_PIN), "to": [MIRROR_VDD_PIN[0], MIRROR_VDD_VIA3_TOP], "share": 0.5},
                {"via": "via3", "at": list(MIRROR_VDD_VIA3), "share": 0.5},
                {"via": "via2", "at": [MIRROR_VDD_FEED_X, y + MIRROR_VDD_VIA2_DY], "share": 0.5},
                *[hop | {"share": 0.5} for hop in _rail("met2", y, MIRROR_VDD_FEED_X, source_x, x)],
                {"via": "via", "at": [x, y], "share": 0.5},
            ]
            if strap == 0:
                hops += [
                    {"layer": "met1", "from": [x, y], "to": [x, y - 2.0]},
                    {"via": "mcon", "at": [x, MIRROR_MCON_Y]},
                ]
            found.append(_path("vdd", current, hops, f"mirror source at x = {x}, strap {strap}"))

    # dmir: each diode drain column to the mirror's pin
    for h, (x, current) in enumerate(mirror_columns(currents, "dmir")):
        hops = [
            {"layer": "met3", "from": list(DMIR_PIN), "to": [DMIR_PIN[0], round(DMIR_STRAP_Y - 0.4, 3)]},
            {"via": "via2", "at": [DMIR_PIN[0], DMIR_STRAP_Y]},
            *_rail("met2", DMIR_STRAP_Y, DMIR_PIN[0], DMIR_GATE_X, DMIR_GATE_X[h]),
            {"via": "via", "at": [DMIR_GATE_X[h], DMIR_STRAP_Y]},
            {"layer": "met1", "from": [DMIR_GATE_X[h], DMIR_STRAP_Y], "to": [DMIR_GATE_X[h], DMIR_BAR_Y]},
            {"layer": "met1", "from": [DMIR_GATE_X[h], DMIR_BAR_Y], "to": [x, DMIR_BAR_Y]},
            {"layer": "met1", "from": [x, DMIR_BAR_Y], "to": [x, DMIR_BAR_Y + 0.8]},
            {"via": "mcon", "at": [x, MIRROR_MCON_Y]},
        ]
        found.append(_path("dmir", current, hops, f"mirror diode drain at x = {x}"))

    # dmir: the mirror's pin to each unit of the converter that the band turns on
    band = currents["band"]
    units = [k for k, bit in enumerate(UNIT_BITS) if bit is None or band >> bit & 1]
    unit_x = [round(UNIT_X0 + UNIT_PITCH * k, 3) for k in units]
    diode = currents["i_mirror_diode_ma"]
    for x in unit_x:
        hops = [
            {"via": "via3", "at": list(DMIR_PIN)},
            {"layer": "met4", "from": list(DMIR_PIN), "to": [DMIR_PIN[0], DMIR_TRACK_Y]},
            {"via": "via3", "at": [DMIR_PIN[0], DMIR_TRACK_Y]},
            {"layer": "met3", "from": [DMIR_PIN[0], DMIR_TRACK_Y], "to": [CONVERTER_PIN[0], DMIR_TRACK_Y]},
            {"via": "via3", "at": [CONVERTER_PIN[0], DMIR_TRACK_Y]},
            {"layer": "met4", "from": [CONVERTER_PIN[0], DMIR_TRACK_Y], "to": list(CONVERTER_PIN)},
            {"via": "via3", "at": list(CONVERTER_PIN)},
            {"via": "via2", "at": list(CONVERTER_PIN)},
            {"layer": "met2", "from": list(CONVERTER_PIN), "to": [CONVERTER_PIN[0], CONVERTER_BUS_Y]},
            {"via": "via2", "at": [CONVERTER_PIN[0], CONVERTER_BUS_Y]},
            *_rail("met3", CONVERTER_BUS_Y, CONVERTER_PIN[0], unit_x, x),
            {"via": "via2", "at": [x, CONVERTER_BUS_Y]},
            {"layer": "met2", "from": [x, CONVERTER_BUS_Y], "to": [x, UNIT_DROP_Y]},
        ]
        found.append(_path("dmir", diode / len(units), hops, f"converter unit at x = {x}"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ragwort.vco_supply",
                                     description="Every supply hop of the drawn block at 125 C.")
    parser.add_argument("gds")
    parser.add_argument("--currents", default=CURRENTS)
    args = parser.parse_args(argv)
    failed = 0
    try:
        currents = read_currents(args.currents)
        for case, derate in CASES.items():
            print(f"{case}: limits times {derate}")
            failed += supply.report(supply.check(args.gds, paths(currents[case]), derate=derate))
    except (CurrentsError, supply.SupplyError) as err:
        print(f"supply: {err}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
