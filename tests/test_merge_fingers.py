import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)
CASE = (ROOT / "tests/cases/magic_fingers.spice").read_text()


def test_parallel_fingers_in_either_order_become_one_device():
    text, (devices, before, after) = merge_fingers.merge(CASE)
    assert (devices, before, after) == (7, 4, 2)
    merged = [line for line in text.splitlines() if line.startswith("XM")]
    one = next(line for line in merged if "w=1 " in line)
    # X0 and X1, drain a in both after X1 is turned round: a side 0.29 + 0.29, b side 0.58 + 0.29
    assert one.split()[1:5] == ["a", "g", "b", "vss"]
    fields = dict(w.split("=") for w in one.split()[6:])
    assert fields["m"] == "2"
    assert fields["mult"] == "2"
    assert float(fields["ad"]) == pytest.approx(0.29)
    assert float(fields["as"]) == pytest.approx(0.435)
    assert float(fields["pd"]) == pytest.approx(2.58)
    assert float(fields["ps"]) == pytest.approx(3.87)
    # another width stays apart, with no m
    assert any("w=2 " in line and " m=" not in line and "mult" not in line for line in merged)


def test_a_device_on_one_net_goes_and_the_rest_stays():
    text, _ = merge_fingers.merge(CASE)
    assert "vdd vdd vdd vdd" not in text
    for kept in ("X4 a vss sky130_fd_pr__res_high_po_0p69 l=24.4", "C0 a b 1.5f", "C1 g vss 0.2f", ".ends"):
        assert kept in text


def test_a_device_with_m_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends\n")


def test_an_unparsed_number_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt c a b g\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=1x2 w=1 l=0.15\n.ends\n")


def test_a_device_with_mult_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2\n.ends\n")


def test_every_multiple_device_in_the_schematics_carries_mult():
    """mult = m on every kit device written with m > 1 (the mim capacitor has no mult)."""
    import re
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for line in path.read_text().splitlines():
            m = re.search(r"\sm=(\d+)\b", line.split(";")[0])
            if m and int(m.group(1)) > 1 and "cap_mim" not in line:
                assert f"mult={m.group(1)}" in line, f"{path.name}: {line}"
