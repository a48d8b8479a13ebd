import pytest

from measure.common import MeasureError
from measure.couplings import main, report

NETLIST = """* cds, extracted by Magic
.subckt cds GND COL INN OUT PH_RST PH_AMP_N
X0 INN COL sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 INN OUT 1e-16
Cw1 OUT INN 2e-16
Cw2 INN PH_RST 5e-17
Cw3 PH_AMP_N INN 8e-17
Cw4 INN COL 4e-16
Cw5 OUT PH_RST 9e-15
.ends cds
.subckt other INN OUT
Cw0 INN OUT 1e-12
.ends other
"""

GROUPS = [("out", ["OUT"]), ("col", ["COL"]), ("clock", ["PH_RST", "PH_AMP_N"])]


def test_sums_both_orders_and_keeps_to_the_cell():
    figures = report(NETLIST, "cds", "INN", GROUPS)
    assert figures["inn_out_ff"] == pytest.approx(0.3)
    assert figures["inn_col_ff"] == pytest.approx(0.4)
    assert figures["inn_total_ff"] == pytest.approx(0.83)


def test_worst_clock_in_either_order():
    assert report(NETLIST, "cds", "INN", GROUPS)["inn_clock_ff"] == pytest.approx(0.08)
    swapped = NETLIST.replace("5e-17", "X").replace("8e-17", "5e-17").replace("X", "8e-17")
    figures = report(swapped, "cds", "INN", [("clock", ["PH_AMP_N", "PH_RST"])])
    assert figures["inn_clock_ff"] == pytest.approx(0.08)
    assert figures["inn_ph_rst_ff"] == pytest.approx(0.08)
    assert figures["inn_ph_amp_n_ff"] == pytest.approx(0.05)


def test_missing_cell_net_or_garbled_line_fails():
    with pytest.raises(MeasureError):
        report(NETLIST, "ota", "INN", GROUPS)
    with pytest.raises(MeasureError):
        report(NETLIST, "cds", "INN", [("clock", ["PH_RST_N"])])
    with pytest.raises(MeasureError):
        report(NETLIST.replace("Cw2 INN PH_RST 5e-17", "Cw2 INN PH_RST five"), "cds", "INN", GROUPS)
    with pytest.raises(MeasureError):
        report(NETLIST, "cds", "VTM", [("out", ["OUT"])])


def test_needs_the_netlist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        main(["cds", "INN", "out=OUT"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError):
        main(["cds", "INN", "out=OUT"])


def test_imbalance_of_unit_plates_either_side():
    # out 0.3 fF against col 0.4 fF over four units: 0.3 - 0.1
    figures = report(NETLIST, "cds", "INN", [("imbalance", ("OUT", "COL", 4.0))])
    assert figures["inn_imbalance_ff"] == pytest.approx(0.2)
    heavier = NETLIST.replace("Cw4 INN COL 4e-16", "Cw4 INN COL 2e-15")
    assert report(heavier, "cds", "INN", [("imbalance", ("OUT", "COL", 4.0))])["inn_imbalance_ff"] == pytest.approx(0.2)


def test_imbalance_argument_is_read(monkeypatch, tmp_path, capsys):
    path = tmp_path / "cds.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    main(["cds", "INN", "imbalance=OUT-COL/4", "out=OUT"])
    printed = capsys.readouterr().out
    assert "inn_imbalance_ff = 0.2" in printed
    assert "inn_out_ff = 0.3" in printed
    with pytest.raises(MeasureError):
        main(["cds", "INN", "imbalance=OUT-COL/0"])
    with pytest.raises(MeasureError):
        main(["cds", "INN", "imbalance=OUT-VTM/4"])
