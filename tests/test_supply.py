import json

import klayout.db as db
import pytest

from layout_copy import ROOT, build_layout
from ragwort import supply, vco_supply

NUMBERS = supply.read_layer_numbers()


# a path's current in the small layouts below: 1 cut of 0.48 mA is short of it, 3 x 3 cuts are not
CURRENT_MA = 3.3


# the committed layout's supply paths at 125 C, and the planted faults that must fail them

SINGLE_CUT = ROOT / "tests/faults/vco_ring_supply_single_cut.patch"
THIN_COLUMN = ROOT / "tests/faults/vco_ring_column_one_cut.patch"


def judge_block(gds):
    """{case: results} for the lock current against the derated limits and band 7, code 31 against the limits."""
    currents = vco_supply.read_currents()
    return {case: supply.check(gds, vco_supply.paths(currents[case]), derate=derate)
            for case, derate in vco_supply.CASES.items()}


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    return build_layout(tmp_path_factory.mktemp("committed"))


@pytest.fixture(scope="module")
def committed(block_gds):
    return judge_block(block_gds)


def test_the_drawn_block_carries_its_supply_currents_at_125c(committed):
    for case, results in committed.items():
        assert results
        missed = [result.line() for result in results if not result.passed]
        assert not missed, case + "\n" + "\n".join(missed)


def test_every_column_of_the_ring_and_mirror_has_its_path():
    currents = vco_supply.read_currents()["band7_code31"]
    columns = [path["column"] for path in vco_supply.paths(currents)]
    assert sum("ring nfet source" in column for column in columns) == 16
    assert sum("ring pfet source" in column for column in columns) == 16
    # ten output drain columns and fourteen source columns, each on two straps
    assert sum("mirror drain" in column for column in columns) == 20
    assert sum("mirror source" in column for column in columns) == 28
    assert sum("mirror diode drain" in column for column in columns) == 2
    # band 7 turns on all eleven units of the converter
    assert sum("converter unit" in column for column in columns) == 11


def test_paths_through_one_shape_add_their_currents(committed):
    currents = vco_supply.read_currents()["band7_code31"]
    [pin] = [result for result in committed["band7_code31"]
             if result.what == "met4 (-3.0, 143.6) to (2.0, 143.6)"]
    assert pin.current_ma == pytest.approx(currents["i_vss_ma"])
    assert pin.paths == 17


def test_a_single_cut_on_the_ring_supply_fails(tmp_path):
    results = judge_block(build_layout(tmp_path, SINGLE_CUT))
    for case, judged in results.items():
        missed = [result for result in judged if not result.passed]
        assert [(m.net, m.what) for m in missed] == [("vring", "via2 at (49.9, 148.0)")], \
            case + "\n" + "\n".join(result.line() for result in judged)
        assert missed[0].amount == 1


def test_one_column_thinned_to_one_cut_fails(tmp_path):
    results = judge_block(build_layout(tmp_path, THIN_COLUMN))
    for case, judged in results.items():
        missed = [result for result in judged if not result.passed]
        assert [(m.net, m.what, m.amount) for m in missed] == [("vss", "via at (43.16, 144.85)", 1)], \
            case + "\n" + "\n".join(result.line() for result in judged)


# small layouts

def write_gds(path, boxes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, box in boxes:
        top.shapes(layout.layer(*NUMBERS[f"{name}.drawing"])).insert(db.DBox(*box))
    for name, text, (x, y) in labels:
        top.shapes(layout.layer(*NUMBERS[f"{name}.label"])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def cut_array(x, y, count, pitch=0.4, size=0.2):
    """A count by count array of via2 cuts centred on (x, y)."""
    offset = (count - 1) * pitch / 2
    boxes = []
    for i in range(count):
        for j in range(count):
            cx, cy = x - offset + i * pitch, y - offset + j * pitch
            boxes.append(("via2", (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)))
    return boxes


def write_paths(path, hops, net="vring", current_ma=CURRENT_MA):
    lines = ["[[path]]", f"net = {json.dumps(net)}", f"current_ma = {current_ma}", "hops = ["]
    for hop in hops:
        fields = ", ".join(f"{key} = {json.dumps(value)}" for key, value in hop.items())
        lines.append(f"  {{{fields}}},")
    lines.append("]")
    path.write_text("\n".join(lines) + "\n")
    return path


# a labelled met3 pad over a met2 strap
PAD = [("met3", (0, 0, 2, 2)), ("met2", (0, 0, 10, 2))]
PIN = [("met3", "vring", (1, 1))]
VIA_HOP = {"via": "via2", "at": [1.0, 1.0]}


def run(tmp_path, boxes, hops, labels=PIN, **options):
    gds = write_gds(tmp_path / "case.gds", boxes, labels)
    paths = write_paths(tmp_path / "paths.toml", hops)
    return supply.check(gds, paths, **options)


# kit figures

def test_the_kit_limits_and_stack():
    stack, limits = supply.read_tech_lef()
    for name, figure in {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49,
                         "met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}.items():
        assert limits[name] == figure
    assert "li1" not in limits
    technology = supply.Technology.read()
    assert technology.metals_of("mcon") == ("li1", "met1")
    assert technology.metals_of("via") == ("met1", "met2")
    assert technology.metals_of("via3") == ("met3", "met4")


def test_the_kit_layer_numbers():
    assert NUMBERS["met2.drawing"] == (69, 20)
    assert NUMBERS["via2.drawing"] == (69, 44)
    assert NUMBERS["met3.label"] == (70, 5)
    assert NUMBERS["met3.pin"] == (70, 16)


# via hops

def test_an_array_of_cuts_passes(tmp_path):
    [hop] = run(tmp_path, PAD + cut_array(1, 1, 3), [VIA_HOP])
    assert (hop.amount, hop.error) == (9, "")
    assert hop.capacity_ma == pytest.approx(9 * 0.48)
    assert hop.passed


def test_a_single_cut_at_the_same_current_fails(tmp_path):
    [hop] = run(tmp_path, PAD + cut_array(1, 1, 1), [VIA_HOP])
    assert (hop.amount, hop.error) == (1, "")
    assert not hop.passed


def test_a_share_of_the_current_is_judged(tmp_path):
    [hop] = run(tmp_path, PAD + cut_array(1, 1, 1), [VIA_HOP | {"share": 0.1}])
    assert hop.current_ma == pytest.approx(0.33)
    assert hop.passed


def test_cuts_outside_either_metal_shape_do_not_count(tmp_path):
    # four cuts on the pad, one on the strap alone and one on a second pad off the strap
    boxes = PAD + [("met3", (4, 0, 5, 2)), ("met3", (0, 4, 2, 6))] + cut_array(1, 1, 2)
    boxes += cut_array(1, 5, 1)
    boxes += [("via2", (8.9, 0.9, 9.1, 1.1))]
    [hop] = run(tmp_path, boxes, [VIA_HOP])
    assert hop.amount == 4


def test_two_paths_through_one_array_add_their_currents(tmp_path):
    # 2 x 2 cuts carry 1.92 mA: each path's 1.5 mA alone would pass
    gds = write_gds(tmp_path / "case.gds", PAD + cut_array(1, 1, 2), PIN)
    paths = [{"net": "vring", "current_ma": 1.5, "hops": [VIA_HOP]},
             {"net": "vring", "current_ma": 1.5, "hops": [{"via": "via2", "at": [0.8, 0.8]}]}]
    [hop] = supply.check(gds, paths)
    assert (hop.paths, hop.current_ma) == (2, pytest.approx(3.0))
    assert not hop.passed


def test_the_limits_are_derated(tmp_path):
    gds = write_gds(tmp_path / "case.gds", PAD + cut_array(1, 1, 3), PIN)
    paths = [{"net": "vring", "current_ma": CURRENT_MA, "hops": [VIA_HOP]}]
    [hop] = supply.check(gds, paths, derate=0.37)
    assert hop.capacity_ma == pytest.approx(9 * 0.48 * 0.37)
    assert not hop.passed
    with pytest.raises(supply.SupplyError, match="derating"):
        supply.check(gds, paths, derate=1.5)


# wire hops

def test_a_strap_that_narrows_midway_fails(tmp_path):
    boxes = PAD + [("met2", (10, 0.8, 15, 1.2)), ("met2", (15, 0, 20, 2))] + cut_array(1, 1, 3)
    hops = [VIA_HOP, {"layer": "met2", "from": [1.0, 1.0], "to": [19.0, 1.0]}]
    via, wire = run(tmp_path, boxes, hops)
    assert via.passed
    assert wire.amount == pytest.approx(0.4)
    assert not wire.passed


def test_a_strap_wide_enough_passes(tmp_path):
    hops = [VIA_HOP, {"layer": "met2", "from": [1.0, 1.0], "to": [9.0, 1.0]}]
    via, wire = run(tmp_path, PAD + cut_array(1, 1, 3), hops)
    assert wire.amount == pytest.approx(2.0)
    assert via.passed and wire.passed


def test_the_width_is_the_piece_through_the_path(tmp_path):
    # two 2 um straps joined at the far end, so every cut line crosses both
    boxes = PAD + [("met2", (0, 3, 10, 5)), ("met2", (9, 0, 10, 5))] + cut_array(1, 1, 3)
    hops = [VIA_HOP, {"layer": "met2", "from": [1.0, 1.0], "to": [8.0, 1.0]}]
    _, wire = run(tmp_path, boxes, hops)
    assert wire.amount == pytest.approx(2.0)


def test_a_vertical_strap_with_a_notch(tmp_path):
    boxes = [("met3", (0, 0, 2, 2)), ("met2", (0, 0, 2, 2)), ("met2", (0, 2, 1.0, 6)),
             ("met2", (0.3, 6, 1.0, 6.2)), ("met2", (0, 6.2, 1.0, 12))] + cut_array(1, 1, 3)
    hops = [VIA_HOP, {"layer": "met2", "from": [0.5, 1.0], "to": [0.5, 11.0]}]
    _, wire = run(tmp_path, boxes, hops)
    assert wire.amount == pytest.approx(0.7)


def test_a_wire_that_leaves_its_metal_errors(tmp_path):
    boxes = PAD + [("met2", (0, 3, 10, 5)), ("met2", (9, 0, 10, 5))] + cut_array(1, 1, 3)
    hops = [VIA_HOP, {"layer": "met2", "from": [1.0, 1.0], "to": [1.0, 4.0]}]
    _, wire = run(tmp_path, boxes, hops)
    assert "leaves the metal" in wire.error
    assert not wire.passed


def test_a_slanted_wire_errors(tmp_path):
    hops = [VIA_HOP, {"layer": "met2", "from": [1.0, 1.0], "to": [9.0, 1.5]}]
    _, wire = run(tmp_path, PAD + cut_array(1, 1, 3), hops)
    assert "axis-aligned" in wire.error


# the chain

def test_a_broken_chain_fails(tmp_path):
    boxes = PAD + [("met2", (0, 4, 10, 6))] + cut_array(1, 1, 3)
    hops = [VIA_HOP, {"layer": "met2", "from": [1.0, 5.0], "to": [9.0, 5.0]}]
    via, wire = run(tmp_path, boxes, hops)
    assert via.passed
    assert wire.capacity_ma > wire.current_ma
    assert wire.broken
    assert not wire.passed


def test_a_point_on_no_metal_errors(tmp_path):
    hops = [VIA_HOP, {"via": "via2", "at": [30.0, 30.0]}]
    via, lost = run(tmp_path, PAD + cut_array(1, 1, 3), hops)
    assert "no met2 at" in lost.error
    assert not lost.passed


def test_a_path_that_starts_off_the_label_errors(tmp_path):
    boxes = PAD + [("met3", (5, 0, 7, 2))] + cut_array(1, 1, 3)
    [hop] = run(tmp_path, boxes, [VIA_HOP], labels=[("met3", "vring", (6, 1))])
    assert "labelled vring" in hop.error
    assert not hop.passed


def test_another_net_label_is_not_the_pin(tmp_path):
    [hop] = run(tmp_path, PAD + cut_array(1, 1, 3), [VIA_HOP], labels=[("met3", "vss", (1, 1))])
    assert "labelled vring" in hop.error


def test_a_pin_layer_label_counts(tmp_path):
    gds = write_gds(tmp_path / "case.gds", PAD + cut_array(1, 1, 3))
    layout = db.Layout()
    layout.read(str(gds))
    pin = layout.layer(*NUMBERS["met3.pin"])
    layout.top_cell().shapes(pin).insert(db.DText("vring", db.DTrans(db.DVector(1, 1))))
    layout.write(str(gds))
    [hop] = supply.check(gds, write_paths(tmp_path / "paths.toml", [VIA_HOP]))
    assert hop.passed


# what the check can't judge

def test_a_missing_lef_figure_errors(tmp_path):
    text = supply.TECH_LEF.read_text()
    start = text.index("LAYER via2\n")
    end = text.index("END via2", start)
    block = text[start:end]
    figure = next(line for line in block.splitlines() if "DCCURRENTDENSITY" in line)
    lef = tmp_path / "no_via2.tlef"
    lef.write_text(text[:start] + block.replace(figure + "\n", "") + text[end:])
    [hop] = run(tmp_path, PAD + cut_array(1, 1, 3), [VIA_HOP], tech_lef=lef)
    assert "no average current limit for via2" in hop.error
    assert not hop.passed


def test_li1_has_no_figure_and_errors(tmp_path):
    boxes = [("li1", (0, 0, 10, 2))]
    [hop] = run(tmp_path, boxes, [{"layer": "li1", "from": [1.0, 1.0], "to": [9.0, 1.0]}],
                labels=[("li1", "vring", (1, 1))])
    assert "no average current limit for li1" in hop.error


def test_an_unknown_layer_errors(tmp_path):
    [hop] = run(tmp_path, PAD + cut_array(1, 1, 3), [{"via": "via9", "at": [1.0, 1.0]}])
    assert "unknown layer via9" in hop.error


def test_an_empty_chain_errors(tmp_path):
    gds = write_gds(tmp_path / "case.gds", PAD, PIN)
    with pytest.raises(supply.SupplyError, match="no hops"):
        supply.check(gds, write_paths(tmp_path / "paths.toml", []))


def test_an_unreadable_file_errors(tmp_path):
    paths = write_paths(tmp_path / "paths.toml", [VIA_HOP])
    (tmp_path / "broken.gds").write_bytes(b"not a stream file")
    with pytest.raises(supply.SupplyError):
        supply.check(tmp_path / "broken.gds", paths)
    with pytest.raises(supply.SupplyError):
        supply.check(tmp_path / "absent.gds", paths)
    gds = write_gds(tmp_path / "case.gds", PAD, PIN)
    (tmp_path / "bad.toml").write_text("[[path]\n")
    with pytest.raises(supply.SupplyError):
        supply.check(gds, tmp_path / "bad.toml")
    with pytest.raises(supply.SupplyError):
        supply.check(gds, paths, tech_lef=tmp_path / "absent.tlef")


def test_a_hop_with_a_misspelt_key_errors(tmp_path):
    gds = write_gds(tmp_path / "case.gds", PAD, PIN)
    paths = write_paths(tmp_path / "paths.toml", [VIA_HOP | {"shares": 0.5}])
    with pytest.raises(supply.SupplyError, match="keys"):
        supply.check(gds, paths)


# command line

def test_the_command_line_exits_1_on_a_failure(tmp_path, capsys):
    gds = write_gds(tmp_path / "case.gds", PAD + cut_array(1, 1, 1), PIN)
    paths = write_paths(tmp_path / "paths.toml", [VIA_HOP])
    assert supply.main([str(gds), str(paths)]) == 1
    out = capsys.readouterr().out
    assert "via2 at (1.0, 1.0)" in out and "1 cut " in out and "FAIL" in out


def test_the_command_line_exits_0_when_every_hop_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "case.gds", PAD + cut_array(1, 1, 3), PIN)
    paths = write_paths(tmp_path / "paths.toml", [VIA_HOP])
    assert supply.main([str(gds), str(paths)]) == 0
    assert "1 of 1 hops pass" in capsys.readouterr().out


def test_the_command_line_exits_1_on_an_error(tmp_path, capsys):
    paths = write_paths(tmp_path / "paths.toml", [VIA_HOP])
    assert supply.main([str(tmp_path / "absent.gds"), str(paths)]) == 1
    assert "can't read" in capsys.readouterr().err


# the column currents

def test_columns_carry_their_devices_currents():
    for currents in vco_supply.read_currents().values():
        halves = currents["half_stages"]
        for device in ("n", "p"):
            columns = sum(current for k, half in enumerate(halves)
                          for _, current in vco_supply.ring_columns(half, device, k))
            devices = sum(half[f"{device}_main_ma"] + half[f"{device}_latch_ma"] for half in halves)
            assert columns == pytest.approx(devices)
        mirror = currents["i_ring_ma"] + currents["i_mirror_diode_ma"]
        assert sum(c for _, c in vco_supply.mirror_columns(currents, "vdd")) == pytest.approx(mirror)
        assert sum(c for _, c in vco_supply.mirror_columns(currents, "vring")) == pytest.approx(currents["i_ring_ma"])
        assert sum(c for _, c in vco_supply.mirror_columns(currents, "dmir")) == pytest.approx(
            currents["i_mirror_diode_ma"])


def test_a_current_file_without_a_figure_fails(tmp_path):
    data = json.loads(vco_supply.CURRENTS.read_text())
    del data["lock_800mhz"]["half_stages"][2]["n_latch_ma"]
    path = tmp_path / "currents.json"
    path.write_text(json.dumps(data))
    with pytest.raises(vco_supply.CurrentsError, match="half stage 2 has no positive n_latch_ma"):
        vco_supply.read_currents(path)


# each half stage's gates, left to right, as the paths share their fingers out
MAIN_GATES = ("ap", "outn", "outp", "an")
LATCH_GATES = ("outp", "ap", "an", "outn")
NFET_GATE_X = [1.14 + 0.48 * finger for finger in range(6)]
PFET_GATE_X = [0.865 + 0.59 * finger for finger in range(6)]
NFET_GATE_Y, PFET_GATE_Y = 148.0, 166.0


def gate_nets(gds):
    """A probe of the net on each poly point, through every layer up to met4 and its labels."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    chain = ["poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    layers = {name: l2n.make_layer(layout.find_layer(*NUMBERS[f"{name}.drawing"]), name) for name in chain}
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in ("met1", "met2", "met3", "met4"):
        for purpose in ("label", "pin"):
            index = layout.find_layer(*NUMBERS[f"{name}.{purpose}"])
            if index is not None:
                l2n.connect(layers[name], l2n.make_text_layer(index, f"{name}.{purpose}"))
    l2n.extract_netlist()

    def probe(x, y):
        net = l2n.probe_net(layers["poly"], db.DPoint(x, y))
        assert net is not None, f"no poly at ({x}, {y})"
        return net.expanded_name()
    return probe


def test_the_ring_fingers_are_where_the_paths_share_them(block_gds):
    probe = gate_nets(block_gds)
    for k in range(4):
        fingers = vco_supply.LEFT_FINGERS if k < 2 else vco_supply.LEFT_FINGERS[::-1]
        expected = [MAIN_GATES[k] if kind == "main" else LATCH_GATES[k] for kind in fingers]
        x0 = vco_supply.RING_X0 + k * vco_supply.HALF_PITCH
        assert [probe(x0 + dx, NFET_GATE_Y) for dx in NFET_GATE_X] == expected, f"nfet of half stage {k}"
        assert [probe(x0 + dx, PFET_GATE_Y) for dx in PFET_GATE_X] == expected, f"pfet of half stage {k}"
