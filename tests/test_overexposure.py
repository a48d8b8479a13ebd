import pytest

from measure.common import MeasureError
from measure.overexposure import RAW, figures


def frames(lag=0.0, over=3.0):
    raw = {name: 0.0 for name in RAW}
    raw.update(fd_rst0=2.9, fd_sig0=2.3, out0=1.9, vref0=1.0, fd_rst_over=2.9, fd_sig_over=1.4, out_over=over,
               vref_over=1.0, out_after=1.9 + lag, vref_after=1.0, fd_sig_ground=0.1, out_ground=over,
               vref_ground=1.0, out_after_ground=1.9 - lag, vref_after_ground=1.0)
    return raw


def test_a_saturated_pixel_reads_bright_and_lag_is_a_share_of_full_scale():
    result = figures(frames(lag=0.009))
    assert result["bright_over_pct"] == pytest.approx(200 / 0.9)
    assert result["lag_over_pct"] == pytest.approx(1.0)
    assert result["lag_ground_pct"] == pytest.approx(1.0)
    assert result["over_swing_v"] == pytest.approx(1.5)


def test_an_over_exposed_pixel_reading_dark_shows_as_a_low_figure():
    assert figures(frames(over=1.0))["bright_over_pct"] == pytest.approx(0.0)


def test_a_dark_reference_frame_fails():
    raw = frames()
    raw["out0"] = 1.0
    with pytest.raises(MeasureError):
        figures(raw)
    raw = frames()
    raw["fd_sig0"] = 2.8
    with pytest.raises(MeasureError):
        figures(raw)
