import pytest

from measure.common import MeasureError, values
from measure.crosstalk import CASES, RAW, figures

GSF1, GSF2 = 0.85, 0.9
FULL_SCALE = 4 * 0.5 * GSF2 * GSF1 * 0.6
LSB = 0.5e-3


def bench(shifts=None, lsb=LSB):
    """Raw measures of a column that reads -20 mV dark and 0.8 V bright alone, each case moved by its shift."""
    shifts = shifts or {}
    raw = {name: 0.0 for name in RAW}
    raw.update(fd_rst=2.9, fd_sig=2.3, sf1_rst=2.4, sf1_sig=2.4 - GSF1 * 0.6)
    raw.update(g2_shr=2.4, g2_shs=2.4 - 0.5 * GSF1 * 0.6, col_shr=2.0, col_shs=2.0 - GSF2 * 0.5 * GSF1 * 0.6)
    raw.update(vth_shs=0.8775, vtm_shs=0.82, vtl_shs=0.8025)
    for case in ("alone", *CASES):
        for frame, level in (("d", -0.02), ("b", 0.8)):
            raw[f"vref_{case}_{frame}"] = 1.0
            raw[f"out_{case}_{frame}"] = 1.0 + level + shifts.get((case, frame), 0.0)
    raw.update(vref_lsb_d=1.0, out_lsb_d=1.0 - 0.02 + 63 * 4 * lsb)
    return raw


def test_no_shift_reads_no_error_and_the_lsb():
    result = figures(bench())
    assert result["error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["fs_v"] == pytest.approx(FULL_SCALE)
    assert result["lsb_mv"] == pytest.approx(0.5)
    assert result["vt_span_mv"] == pytest.approx(75)


def test_a_shift_is_a_share_of_full_scale_with_either_sign():
    up = figures(bench({("bright", "b"): 0.001 * FULL_SCALE}))
    down = figures(bench({("bright", "b"): -0.001 * FULL_SCALE}))
    assert up["error_pct"] == pytest.approx(0.1, rel=1e-6)
    assert down["error_pct"] == pytest.approx(0.1, rel=1e-6)
    assert up["bright_pct"] == pytest.approx(0.1, rel=1e-6)
    assert up["dark_pct"] == pytest.approx(0, abs=1e-9)


def test_the_worst_case_and_frame_are_taken_in_either_order():
    first = figures(bench({("code0", "d"): 0.002 * FULL_SCALE, ("code63", "b"): 0.0005 * FULL_SCALE}))
    second = figures(bench({("code0", "d"): 0.0005 * FULL_SCALE, ("code63", "b"): 0.002 * FULL_SCALE}))
    assert first["error_pct"] == pytest.approx(0.2, rel=1e-6)
    assert second["error_pct"] == pytest.approx(0.2, rel=1e-6)
    assert first["code0_pct"] == pytest.approx(0.2, rel=1e-6)
    assert second["code63_pct"] == pytest.approx(0.2, rel=1e-6)


def test_a_shifted_alone_read_counts_against_every_case():
    raw = bench()
    raw["vref_alone_d"] = 1.0 + 0.003 * FULL_SCALE
    assert figures(raw)["error_pct"] == pytest.approx(0.3, rel=1e-6)


def test_a_trim_that_raises_the_output_fails():
    with pytest.raises(MeasureError):
        figures(bench(lsb=-LSB))


def test_a_frame_short_of_full_scale_fails():
    raw = bench()
    for case in ("alone", *CASES):
        raw[f"out_{case}_b"] = 1.0 + 0.1
    with pytest.raises(MeasureError):
        figures(raw)


def test_missing_and_garbled_lines_fail():
    text = "\n".join(f"{name} = {value}" for name, value in bench().items())
    assert values(text, RAW)["fd_rst"] == 2.9
    with pytest.raises(MeasureError):
        values(text.replace("out_code63_b", "out_code_63_b"), RAW)
    with pytest.raises(MeasureError):
        values(text.replace("vref_alone_d = 1.0", "vref_alone_d = nan"), RAW)
