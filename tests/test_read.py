import pytest

from measure.common import MeasureError, values
from measure.read import RAW, figures


def chain(swing_bright=0.5, gsf1=0.85, gsf2=0.9, offset=0.0, dark_offset=0.0, column_offset=0.0):
    """Raw measures of an exact chain: OUT - VREF = -4 x 0.5 x Gsf2 x Gsf1 x (Vsig - Vrst) + offset."""
    raw = {name: 0.0 for name in RAW}
    raw.update(fd_rst_b=2.9, fd_sig_b=2.9 - swing_bright, fd_rst_d=2.9, fd_sig_d=2.9)
    raw.update(sf1_rst_b=2.4, sf1_sig_b=2.4 - gsf1 * swing_bright)
    raw.update(g2_shr_b=2.4, g2_shs_b=2.4 - 0.5 * gsf1 * swing_bright)
    raw.update(col_shr_b=2.0, col_shs_b=2.0 - gsf2 * 0.5 * gsf1 * swing_bright)
    raw.update(vref_shs_b=1.0, out_shs_b=1.0 + 4 * 0.5 * gsf2 * gsf1 * swing_bright + offset)
    raw.update(vref_shs_d=1.0, out_shs_d=1.0 + dark_offset, idda_row=-40e-6, idda_bias=-2.048e-3, cal_read=0.0,
               out_desel=1.0 + column_offset, vref_desel=1.0, idda_global=-1.05e-3)
    raw.update(trim0=3.3, trim1=0.0, trim2=3.3, trim3=0.0, trim4=0.0, trim5=3.3)
    return raw


def test_exact_chain_reads_no_error_and_its_code():
    result = figures(chain(), 3.3)
    assert result["error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["fs_v"] == pytest.approx(4 * 0.5 * 0.9 * 0.85 * 0.6)
    assert result["gsf1"] == pytest.approx(0.85)
    assert result["idd_row_ua"] == pytest.approx(42)
    assert result["idd_global_ma"] == pytest.approx(1.05)
    assert result["trim_code"] == 0b100101


def test_an_output_offset_is_a_share_of_full_scale():
    full_scale = 4 * 0.5 * 0.9 * 0.85 * 0.6
    result = figures(chain(offset=0.01 * full_scale), 3.3)
    assert result["error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_a_wrong_sign_of_the_column_gain_is_a_large_error():
    raw = chain()
    raw["out_shs_b"] = 1.0 - (raw["out_shs_b"] - 1.0)
    assert figures(raw, 3.3)["error_pct"] > 100


def test_half_the_gain_is_caught():
    raw = chain()
    raw["out_shs_b"] = 1.0 + (raw["out_shs_b"] - 1.0) / 2
    assert figures(raw, 3.3)["error_pct"] > 30


def test_the_worst_frame_is_taken_in_either_order():
    full_scale = 4 * 0.5 * 0.9 * 0.85 * 0.6
    dark_worse = figures(chain(offset=0.005 * full_scale, dark_offset=0.015 * full_scale), 3.3)
    bright_worse = figures(chain(offset=0.015 * full_scale, dark_offset=0.005 * full_scale), 3.3)
    assert dark_worse["error_pct"] == pytest.approx(1.5, rel=1e-6)
    assert bright_worse["error_pct"] == pytest.approx(1.5, rel=1e-6)
    assert dark_worse["dark_offset_mv"] == pytest.approx(-0.015 * full_scale / 4 * 1e3)


def test_unfinished_calibration_fails():
    raw = chain()
    raw["cal_read"] = 3.3
    with pytest.raises(MeasureError):
        figures(raw, 3.3)


def test_missing_and_garbled_lines_fail():
    text = "\n".join(f"{name} = {value}" for name, value in chain().items())
    assert values(text, RAW)["fd_rst_b"] == 2.9
    with pytest.raises(MeasureError):
        values(text.replace("fd_rst_b", "fd_rest_b"), RAW)
    with pytest.raises(MeasureError):
        values(text.replace("fd_rst_b = 2.9", "fd_rst_b = 2.9.1"), RAW)
    with pytest.raises(MeasureError):
        values(text.replace("idda_global", "idda_globe"), RAW)


def test_the_dark_read_splits_into_the_column_and_the_pixel_offsets():
    result = figures(chain(dark_offset=-0.006, column_offset=-0.002), 3.3)
    assert result["trimmed_offset_mv"] == pytest.approx(0.5)
    assert result["pixel_offset_mv"] == pytest.approx(1.0)
    assert result["dark_offset_mv"] == pytest.approx(1.5)
