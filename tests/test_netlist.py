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
    assert "vdd_pump" in rails and "vdd_converter" in rails


def test_figures_reads_printed_values_and_fails_on_missing():
    log = "f_mhz = 812.5\nnoise line\nduty_pct = 49.1\n"
    assert figures(log, ["f_mhz", "duty_pct"]) == {"f_mhz": 812.5, "duty_pct": 49.1}
    with pytest.raises(SpiceError):
        figures(log, ["power_mw"])
