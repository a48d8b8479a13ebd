import subprocess
import sys

import pytest

sys.path.insert(0, "layout")
from copies import with_copies  # noqa: E402

NETLIST = """* tcell, extracted by Magic
.subckt tcell GND A B
X0 A B sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 A B GND GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 A B 3e-17
.ends tcell
"""


def test_every_element_scales():
    text = with_copies(NETLIST)
    assert ".subckt tcell GND A B copies=1" in text
    assert text.count("m={copies} mult={copies}") == 2
    assert "Cw0 A B 3e-17 m={copies}" in text


def test_scaled_capacitor_simulates_twice(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("m check\nv1 a 0 dc 0 ac 1\n.subckt pair a copies=1\nc1 a 0 1p m={copies}\n.ends\n"
                    "x1 a pair copies=2\n.control\nac lin 1 1meg 1meg\nlet c = -imag(i(v1)) / (2 * pi * 1e6)\n"
                    "echo \"cap = $&c\"\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    value = [line for line in out.splitlines() if line.startswith("cap =")][0].split("=")[1]
    assert float(value) == pytest.approx(2e-12, rel=1e-3)


def test_unknown_lines_fail():
    with pytest.raises(ValueError):
        with_copies(NETLIST.replace("Cw0 A B 3e-17", "R0 A B 1k"))
    with pytest.raises(ValueError):
        with_copies(with_copies(NETLIST))
    with pytest.raises(ValueError):
        with_copies("")


def test_fixed_width_resistor_is_written_as_its_scalable_body():
    text = with_copies(NETLIST.replace("X0 A B sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                                       "X0 A B GND sky130_fd_pr__res_high_po_0p35 l=10.825"))
    assert "X0 A B GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}" in text
    assert "_0p35" not in text
    assert "sky130_fd_pr__res_high_po w=5.73 l=2" in with_copies(
        NETLIST.replace("sky130_fd_pr__cap_mim_m3_1 l=1 w=1", "GND sky130_fd_pr__res_high_po_5p73 l=2"))
