import pytest

from sizing.mim_area import NetlistError, area, read, report, subcircuits

NETLIST = """
.subckt leaf A B copies=1
xc A B sky130_fd_pr__cap_mim_m3_1 w=2 l=3 m={4*copies} mult={4*copies}  $ 24 um2
xm A B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
.ends leaf
.subckt top A B copies=1
* two leaves and a plate split over two lines
xl1 A B leaf copies={copies}
xl2 A B leaf copies={copies}
xp A B sky130_fd_pr__cap_mim_m3_1
+ w=10 l=5 m={copies} mult={copies}
.ends top
"""


def test_own_subcircuits_and_multiples_are_counted():
    cells = subcircuits(NETLIST)
    assert area("leaf", cells) == pytest.approx(24)
    assert area("top", cells) == pytest.approx(2 * 24 + 50)


def test_missing_subcircuit_or_size_fails():
    cells = subcircuits(NETLIST)
    with pytest.raises(NetlistError):
        area("nothing", cells)
    with pytest.raises(NetlistError):
        area("top", subcircuits(NETLIST.replace("w=10 l=5", "w=10")))
    with pytest.raises(NetlistError):
        area("top", subcircuits(NETLIST.replace("m={4*copies}", "m={4*width}")))


def test_m_on_an_own_subcircuit_fails():
    with pytest.raises(NetlistError):
        area("top", subcircuits(NETLIST.replace("xl2 A B leaf copies={copies}", "xl2 A B leaf m=2")))


def test_project_column_within_its_budget():
    figures = report(read("spice"))
    assert figures["column_um2"] == pytest.approx(sum(figures[f"{block}_um2"] for block in ("ota", "cds", "comparator", "column_bias")))
    # cin and cf, 63 trim units with as many complements, and the half-LSB unit
    assert figures["cds_um2"] == pytest.approx(5 * 6.92 ** 2 + 127, rel=1e-6)
    assert figures["column_um2"] <= 1500
