import pytest

from ragwort import netlist
from ragwort.spice import SpiceError, figures

PARENT = """.subckt top a b vdd vss
+ c
xone a n1 vdd vss blocka
* wire estimates
xtwo n1 b vss blockb
xthree n1 c vdd vss blocka
.ends top
"""


def test_split_supplies_gives_each_block_its_rail():
    text, ports, rails = netlist.split_supplies(PARENT, "top", "top_probe")
    assert ports == ["a", "b", "vdd", "vss", "c"]
    assert rails == ["vdd_one", "vdd_three"]
    assert "xone a n1 vdd_one vss blocka" in text
    assert "xtwo n1 b vss blockb" in text
    assert text.startswith(".subckt top_probe a b vdd vss c vdd_one vdd_three")


def test_split_supplies_needs_the_subcircuit():
    with pytest.raises(ValueError):
        netlist.split_supplies(PARENT, "other", "x")


def test_pll_parent_instantiates_every_leaf():
    _, ports, rails = netlist.pll_probe()
    assert "ref" in ports and "clk_out" in ports
    assert "vdd_pump" in rails and "vdd_vco" in rails


def test_figures_reads_printed_values_and_fails_on_missing():
    log = "f_mhz = 812.5\nnoise line\nduty_pct = 49.1\n"
    assert figures(log, ["f_mhz", "duty_pct"]) == {"f_mhz": 812.5, "duty_pct": 49.1}
    with pytest.raises(SpiceError):
        figures(log, ["power_mw"])


# the drawn block, whole and in parts

VCO = f".include {netlist.ROOT / 'spice/vco.spice'}\n"


def test_flatten_names_inner_nets_as_magic_does():
    ports, elements = netlist.flatten(VCO, "vco")
    assert ports == ["vctl", "band0", "band1", "band2", "en", "ipump", "outp", "outn", "vdd", "vss"]
    by_name = {label: nets for label, nets, _ in elements}
    # stage a of the ring drives its inner nodes, which Magic calls xring_ap and xring_an
    assert by_name["xring_xa_xmn1"] == ["xring_an", "outn", "vss", "vss"]
    assert by_name["xconv_xu0_xmnp"] == ["ipump", "vctl", "xconv_xu0_sp", "xconv_xu0_sp"]
    assert all(not rest[0].startswith("vco_") for _, _, rest in elements)


def test_flatten_needs_the_subcircuit():
    with pytest.raises(ValueError):
        netlist.flatten("* no cells here\n", "vco")


def test_vco_open_moves_only_the_mirror_output_to_vmir():
    text = netlist.vco_open(VCO)
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_open vctl band0 band1 band2 en ipump outp outn vdd vss vmir vring"
    moved = [line for line in lines[1:] if " vmir " in line]
    assert [line.split()[0] for line in moved] == ["xbias_xmo"]
    assert sum(" vring " in line for line in lines[1:]) == 8


def test_ring_probe_maps_each_device_to_ring_nets():
    text, ports, devices = netlist.ring_probe(VCO)
    assert ports == ["vring", "outp", "outn", "vss", "an", "ap"]
    assert text.startswith(".subckt ring_probe vring outp outn vss an ap")
    by_path = {d["path"]: d for d in devices}
    assert len(devices) == 16
    # stage a drives an and ap from outn and outp, stage b drives outp and outn
    assert (by_path["xring_xa_xmn1"]["drain"], by_path["xring_xa_xmn1"]["source"]) == ("an", None)
    assert (by_path["xring_xb_xmp1"]["drain"], by_path["xring_xb_xmp1"]["source"]) == ("outn", "vring")
    assert (by_path["xring_xb_xmp2"]["drain"], by_path["xring_xb_xmp2"]["source"]) == ("outp", "vring")


def test_ring_probe_without_a_ring_raises():
    with pytest.raises(ValueError):
        netlist.ring_probe(".subckt vco a vss\nr1 a vss 1k\n.ends\n")


# the sign-off's cells with behavioural stand-ins

SIGNOFF_CELLS = """* the cells
* vco, extracted
.subckt vco vctl band0 band1 band2 en ipump outp outn vdd vss
x1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco
.subckt pfd ref fb rst up upb dn dnb late vdd vss
x2 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pfd
.subckt divcell fin fout foutb modb_in modb_out prog rst rstb vdd vss
x3 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends divcell
"""


def test_stand_in_keeps_the_signoff_cells_of_the_others(tmp_path, monkeypatch):
    given = tmp_path / "cells.spice"
    given.write_text(SIGNOFF_CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    text = netlist.cells_text(["pfd"])
    assert ".subckt vco " in text and "x1 a b c d" in text
    assert ".subckt divcell " in text
    assert "x2 a b c d" not in text
    assert "benches/behav/pfd.spice" in text
    assert "spice/vco.spice" not in text and "spice/pfd.spice" not in text


def test_divider_stand_in_takes_its_cells_out(tmp_path, monkeypatch):
    given = tmp_path / "cells.spice"
    given.write_text(SIGNOFF_CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    text = netlist.cells_text(["divider"])
    assert "x3 a b c d" not in text and "x1 a b c d" in text
    assert "spice/divider.spice" not in text


def test_without_stand_ins_the_signoff_file_is_included(tmp_path, monkeypatch):
    given = tmp_path / "cells.spice"
    given.write_text(SIGNOFF_CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    assert f".include {given}" in netlist.cells_text()


def test_unclosed_subckt_is_refused():
    with pytest.raises(ValueError):
        netlist.without_subckts(".subckt pfd a b\nx1 a b\n", {"pfd"})
