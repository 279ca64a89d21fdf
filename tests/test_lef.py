import re

import pytest

from layout_copy import build_layout

# the block's pins as the architecture's drawn-block paragraph gives them
PINS = {
    "vdd": ("POWER", "INOUT"),
    "vss": ("GROUND", "INOUT"),
    "vctl": ("ANALOG", "INPUT"),
    "ipump": ("ANALOG", "OUTPUT"),
    "band0": ("SIGNAL", "INPUT"),
    "band1": ("SIGNAL", "INPUT"),
    "band2": ("SIGNAL", "INPUT"),
    "en": ("SIGNAL", "INPUT"),
    "outp": ("SIGNAL", "OUTPUT"),
    "outn": ("SIGNAL", "OUTPUT"),
}


def read_pins(text):
    """{pin: (use, direction)} from a LEF macro; a pin without exactly one of each fails."""
    pins = {}
    for block in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = block.group(1), block.group(2)
        header = body.split("PORT")[0]
        uses = re.findall(r"^\s*USE\s+(\w+)\s*;", header, re.M)
        directions = re.findall(r"^\s*DIRECTION\s+(\w+)\s*;", header, re.M)
        assert len(uses) == 1 and len(directions) == 1, f"pin {name}: USE {uses}, DIRECTION {directions}"
        assert name not in pins, f"pin {name} twice"
        pins[name] = (uses[0], directions[0])
    assert len(pins) == len(re.findall(r"^\s*PIN\s", text, re.M)), "a PIN block that doesn't parse"
    return pins


@pytest.fixture(scope="module")
def lef(tmp_path_factory):
    gds = build_layout(tmp_path_factory.mktemp("lef"))
    return (gds.parent / "vco.lef").read_text()


def test_every_pin_carries_its_use_and_direction(lef):
    assert read_pins(lef) == PINS


def test_a_pin_without_a_use_fails():
    text = "MACRO vco\n  PIN vdd\n    DIRECTION INOUT ;\n    PORT\n    END\n  END vdd\nEND vco\n"
    with pytest.raises(AssertionError, match="pin vdd"):
        read_pins(text)
