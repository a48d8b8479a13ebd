import numpy as np
import pytest

from measure import linearity, settle, trim
from measure.common import MeasureError


def trim_raw(offset_bus=0.002, lsb=0.0005, kept=True, residual_bus=0.0003):
    """Bus-referred value = -(OUT - VREF) / 4; a set bit adds one LSB to it."""
    first = -0.5 * lsb + offset_bus
    second = first + (16 if kept else -16) * lsb
    out = lambda bus: 1.0 - 4 * bus
    raw = dict(out_first=out(first), vref_first=1.0, out_second=out(second), vref_second=1.0, bit5=3.3 if kept else 0.0,
               out_trimmed=out(residual_bus), vref_trimmed=1.0, cal_check=0.0,
               vref_early=1.0, vref_late=1.0002, vtm_early=0.8005, vtm_late=0.8)
    raw.update({f"trim{k}": 3.3 * ((0b100110 >> k) & 1) for k in range(6)})
    return raw


@pytest.mark.parametrize("kept", [True, False])
def test_trim_lsb_offsets_and_code(kept):
    result = trim.figures(trim_raw(kept=kept), 3.3)
    assert result["lsb_mv"] == pytest.approx(0.5, rel=1e-6)
    assert result["offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert result["offset_raw_mv"] == pytest.approx(2.0 - 0.25, rel=1e-6)
    assert result["code"] == 0b100110
    assert result["ref_drift_mv"] == pytest.approx(0.5, rel=1e-6)


def test_reference_drift_takes_the_worse_of_either_reference():
    raw = dict(trim_raw(), vref_early=1.0, vref_late=0.9993, vtm_early=0.8, vtm_late=0.8001)
    assert trim.figures(raw, 3.3)["ref_drift_mv"] == pytest.approx(0.7, rel=1e-6)


def test_trim_offset_is_a_magnitude_and_a_wrong_step_fails():
    assert trim.figures(trim_raw(residual_bus=-0.0008), 3.3)["offset_mv"] == pytest.approx(0.8, rel=1e-6)
    raw = trim_raw(kept=True)
    raw["bit5"] = 0.0
    with pytest.raises(MeasureError):
        trim.figures(raw, 3.3)
    raw = trim_raw()
    raw["cal_check"] = 3.3
    with pytest.raises(MeasureError):
        trim.figures(raw, 3.3)


def test_settle_error_against_the_lengthened_run():
    raw = dict(out_row=1.0 + 0.9 - 0.0018, vref_row=1.0, out_long=1.9, vref_long=1.0, fd_rst=2.9, fd_sig=2.3)
    result = settle.figures(raw)
    assert result["error_pct"] == pytest.approx(0.2, rel=1e-6)
    assert result["error_mv"] == pytest.approx(-1.8, rel=1e-6)
    other = dict(raw, out_row=1.9 + 0.0018)
    assert settle.figures(other)["error_pct"] == pytest.approx(0.2, rel=1e-6)


def test_settle_refuses_a_signal_short_of_full_scale():
    with pytest.raises(MeasureError):
        settle.figures(dict(out_row=1.8, vref_row=1.0, out_long=1.8, vref_long=1.0, fd_rst=2.9, fd_sig=2.4))


def test_settle_refuses_a_small_signal():
    with pytest.raises(MeasureError):
        settle.figures(dict(out_row=1.05, vref_row=1.0, out_long=1.05, vref_long=1.0, fd_rst=2.9, fd_sig=2.85))


def test_linearity_of_a_line_and_of_a_bent_curve():
    swing = np.linspace(0, 0.6, 7)
    assert linearity.figures(swing, 1.5 * swing)["deviation_pct"] == pytest.approx(0, abs=1e-9)
    bent = 1.5 * swing - 0.5 * swing ** 2
    result = linearity.figures(swing, bent)
    fit = np.polyval(np.polyfit(swing, bent, 1), swing)
    assert result["deviation_pct"] == pytest.approx(np.max(np.abs(bent - fit)) / abs(np.polyfit(swing, bent, 1)[0] * 0.6) * 100)
    assert result["deviation_pct"] > 1


def test_linearity_order_and_sign_do_not_matter():
    swing = np.linspace(0, 0.6, 7)
    bent = 1.5 * swing - 0.5 * swing ** 2
    forward = linearity.figures(swing, bent)["deviation_pct"]
    assert linearity.figures(swing[::-1], bent[::-1])["deviation_pct"] == pytest.approx(forward)
    assert linearity.figures(swing, -bent)["deviation_pct"] == pytest.approx(forward)


def test_linearity_refuses_a_short_range():
    with pytest.raises(MeasureError):
        linearity.figures(np.linspace(0, 0.3, 7), np.linspace(0, 0.45, 7))
