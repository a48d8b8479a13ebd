import math
import shutil
import subprocess

import numpy as np
import pytest

from measure.common import MeasureError
from model import bench, population


def pixel_record(share=0.5, step_mv=1.0, tau_ns=100.0):
    sf1 = lambda gate: 2.4 + 0.87 * (gate - 2.85) + 0.01 * (gate - 2.85) ** 2
    sf2 = lambda gate: 1.55 + 0.84 * (gate - 2.39)
    found = {}
    for k, swing in enumerate((0.0, 0.2, 0.4, 0.6)):
        fd_rst, fd_sig = 2.85, 2.85 - swing
        v1, v2 = sf1(fd_sig), sf1(fd_rst) + 0.002
        vb = share * v1 + (1 - share) * v2 + step_mv * 1e-3
        found |= {f"fd_rst{k}": fd_rst, f"fd_sig{k}": fd_sig, f"v1_{k}": v1, f"v2_{k}": v2, f"vb{k}": vb,
                  f"col_shr{k}": sf2(v2), f"col_shs{k}": sf2(vb), f"col_idle{k}": 0.3,
                  f"settled{k}": (10 * k + 6.8) * 1e-6 + tau_ns * 1e-9 * math.log(100)}
    return found


def test_pixel_parameters_recover_a_known_pixel():
    result = bench.pixel_parameters(pixel_record(share=0.45, step_mv=1.5))
    assert result["sf1_gain"] == pytest.approx(0.87, abs=1e-6)
    assert result["sf1_curvature"] == pytest.approx(0.01, abs=1e-6)
    assert result["s2_open_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["share"] == pytest.approx(0.45, abs=1e-6)
    assert result["share_step_mv"] == pytest.approx(1.5, abs=1e-6)
    assert result["sf2_gain"] == pytest.approx(0.84, abs=1e-6)
    assert result["bus_tau_ns"] == pytest.approx(100.0, rel=1e-6)


def test_pixel_parameters_refuse_frames_without_swing_or_settling():
    record = pixel_record()
    for k in range(4):
        record[f"fd_sig{k}"] = 2.85
    with pytest.raises(MeasureError):
        bench.pixel_parameters(record)
    record = pixel_record()
    record["settled3"] = 0.0
    with pytest.raises(MeasureError):
        bench.pixel_parameters(record)


def cds_record(gcol=-3.99, offset_mv=0.8, lsb_mv=0.52, half_mv=0.26):
    rows = {1: (0.0, 32, 0), 2: (-0.12, 32, 0), 3: (-0.24, 32, 0), 4: (0.0, 0, 0), 5: (0.0, 63, 0), 6: (0.0, 32, 1)}
    found = {}
    for k, (step, code, cal) in rows.items():
        at_bus = offset_mv - lsb_mv * (code - 31.5) + cal * half_mv
        found |= {f"col_shr{k}": 1.55, f"col_shs{k}": 1.55 + step, f"vref{k}": 0.94,
                  f"out{k}": 0.94 + gcol * step - gcol * at_bus * 1e-3}
    return found


def test_cds_parameters_recover_gain_offset_lsb_and_half_unit():
    result = bench.cds_parameters(cds_record())
    assert result["gcol"] == pytest.approx(-3.99, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(0.8, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(0.52, abs=1e-9)
    assert result["half_mv"] == pytest.approx(0.26, abs=1e-9)
    assert result["vref_v"] == pytest.approx(0.94)


def test_cds_parameters_keep_the_sign_of_the_offset():
    assert bench.cds_parameters(cds_record(offset_mv=-1.2))["offset_mv"] == pytest.approx(-1.2, abs=1e-9)


def test_cds_parameters_refuse_a_stage_that_does_not_invert_by_four():
    with pytest.raises(MeasureError):
        bench.cds_parameters(cds_record(gcol=-2.0))
    with pytest.raises(MeasureError):
        bench.cds_parameters(cds_record(gcol=3.99))


def test_error_is_the_worst_level_in_either_order():
    result = bench.figures([1.0, 1.2, 1.4, 1.6, 1.8], [1.001, 1.2, 1.397, 1.6, 1.8])
    assert result["error_mv"] == pytest.approx(3.0)
    assert result["level0_error_mv"] == pytest.approx(-1.0)
    result = bench.figures([1.0, 1.2, 1.397, 1.6, 1.8], [1.0, 1.201, 1.4, 1.6, 1.8])
    assert result["error_mv"] == pytest.approx(3.0)


def test_error_needs_five_matching_levels():
    with pytest.raises(MeasureError):
        bench.figures([1.0, 1.2, 1.4, 1.6], [1.0, 1.2, 1.4, 1.6])
    with pytest.raises(MeasureError):
        bench.figures([1.0] * 5, [1.0] * 6)


def test_compose_drops_listed_cells_and_inlines_the_rest(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel a b\n.ends pixel\n")
    (tmp_path / "pixel.spice").write_text(".subckt pixel a b\nr1 a b 1k\n.ends pixel\n")
    (tmp_path / "wrapper.spice").write_text(".include pixel.spice\n.subckt top a\nxp a 0 pixel\n.ends top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include wrapper.spice\nxtop n top\n.end\n")
    text = bench.compose(deck, netlist, tmp_path / "header.spice", {"level": 1.5})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".subckt top a" in text and "r1 a b 1k" not in text
    assert ".param level=1.5" in text
    deck.write_text("* title\n.include missing.spice\n.end\n")
    with pytest.raises(MeasureError):
        bench.compose(deck, netlist, tmp_path / "header.spice")


def test_population_samples_must_all_be_there_in_order():
    text = "\n".join(f"sample {k} untrimmed_mv 0.5 cmp_mv 0.01 code 31 trimmed_mv 0.1" for k in range(3))
    assert population.samples(text, 3).shape == (3, 4)
    with pytest.raises(MeasureError):
        population.samples(text, 4)
    with pytest.raises(MeasureError):
        population.samples(text.replace("sample 1 ", "sample 2 "), 3)
    with pytest.raises(MeasureError):
        population.samples(text.replace("code 31", "code x"), 3)


def test_population_figures_take_the_worst_magnitude_in_either_order():
    rows = np.array([[0, 0, 31, 0.1], [0, 0, 30, -0.4], [0, 0, 33, 0.2]])
    columns = np.array([[0, 0, 31, 0.2], [0, 0, 31, -0.9]])
    result = population.population_figures(rows, columns, lsb_mv=0.5)
    assert result["trimmed_worst_of_200_mv"] == pytest.approx(0.4)
    assert result["worst_of_1024_mv"] == pytest.approx(0.9)
    assert result["beyond_half_lsb_of_1024"] == 1
    assert (result["codes_min"], result["codes_max"]) == (30, 33)
    result = population.population_figures(rows[::-1], columns[::-1], lsb_mv=0.5)
    assert result["worst_of_1024_mv"] == pytest.approx(0.9)


def test_ramp_deviation_of_a_bent_line():
    swing = np.linspace(0, 0.6, 61)
    output = 1.5 * swing + 0.01 * np.sin(swing / 0.6 * np.pi)
    result, _ = population.ramp_figures(swing, output)
    assert result["ramp_fs_v"] == pytest.approx(0.9, rel=0.01)
    assert 0.5 < result["ramp_deviation_pct"] < 1.0


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# test parameters\n" + "".join(f"{name} = {value}\n" for name, value in {
        "vref_v": 1.0, "sf1_in_v": 2.85, "sf1_out_v": 2.4, "sf1_gain": 0.87, "sf1_curvature": 0.0,
        "s2_open_mv": 0.0, "share": 0.5, "share_step_mv": 0.0, "sf2_in_v": 2.4, "sf2_out_v": 1.55,
        "sf2_gain": 0.84, "sf2_curvature": 0.0, "bus_tau_ns": 100, "col_idle_v": 0.3, "gcol": -4.0,
        "offset_mv": 0.0, "lsb_mv": 0.5, "half_mv": 0.25, "cmp_offset_mv": 0.0, "noise_uv": 0.0}.items()))
    return path


def model_levels(tmp_path, params, levels):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    (tmp_path / "levels.txt").write_text("".join(f"{reset} {signal}\n" for reset, signal in levels))
    binary = tmp_path / "levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench.ROOT / "model/column_model.sv"),
                    str(bench.ROOT / "model/levels_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+levels={tmp_path / 'levels.txt'}"],
                          capture_output=True, text=True)


def test_model_reads_like_its_equation(tmp_path, params):
    # 0.1 V of swing: 0.087 V on C1, half of it at SF2's gate, 0.84 of that on the bus, -4 at OUT; code 32 lowers
    # OUT by half an LSB at the bus, 1 mV at OUT; the same frame twice gives the same answer
    result = model_levels(tmp_path, params, [(2.85, 2.75), (2.85, 2.85), (2.85, 2.75)])
    outs = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("out")]
    expected = 1.0 + 4 * 0.84 * 0.5 * 0.087 - 4 * 0.25e-3
    assert outs[0] == pytest.approx(expected, abs=2e-6)
    assert outs[1] == pytest.approx(1.0 - 4 * 0.25e-3, abs=2e-6)
    assert outs[2] == pytest.approx(outs[0], abs=1e-9)


def test_model_refuses_a_missing_or_garbled_parameter(tmp_path, params):
    text = params.read_text()
    params.write_text(text.replace("gcol = -4.0\n", ""))
    assert "lacks" in model_levels(tmp_path, params, [(2.85, 2.75)]).stdout
    params.write_text(text.replace("gcol = -4.0", "gcol -4.0"))
    assert "unreadable" in model_levels(tmp_path, params, [(2.85, 2.75)]).stdout
