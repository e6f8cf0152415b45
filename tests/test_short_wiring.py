import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "study" / "proxy"))
import short_wiring  # noqa: E402


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_wiring_resistors_merge_onto_the_port_names():
    out = lines_of(short_wiring.short((CASES / "wiring_small.spice").read_text()))
    assert "X0 A G Z B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15" in out
    assert "X1 Z G A B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15" in out
    assert not any(line.startswith("Rw") for line in out)


def test_capacitors_follow_their_nets_and_device_resistors_stay():
    out = lines_of(short_wiring.short((CASES / "wiring_small.spice").read_text()))
    assert "C0 A B 1.5e-16" in out
    assert "C1 A Z 2e-17" in out
    assert not any(line.startswith("C2") for line in out)     # both ends on A
    assert "R0 Z B 1e6" in out


def test_resistor_between_two_ports_fails():
    text = (CASES / "wiring_small.spice").read_text().replace("Rw5 G__1 G__2 80", "Rw5 G Z 80")
    with pytest.raises(ValueError, match="joins ports"):
        short_wiring.short(text)


def test_unknown_element_fails():
    text = (CASES / "wiring_small.spice").read_text().replace("R0 Z B 1e6", "Q0 Z B A npn")
    with pytest.raises(ValueError, match="unexpected element"):
        short_wiring.short(text)
