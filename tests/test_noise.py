import math

import pytest

from measure import noise
from measure.common import MeasureError

ZERO = {name: 0.0 for name in noise.RAW}


def test_kt_over_c_alone_at_27_c():
    kt = 1.380649e-23 * 300.15
    parts = noise.contributions(ZERO, 27.0)
    assert math.sqrt(parts["pixel"]) == pytest.approx(math.sqrt(2 * kt / 100e-15) / 2)
    assert math.sqrt(parts["output"]) == pytest.approx(math.sqrt(kt / 1e-12) / 4)
    total = noise.figures(ZERO, 27.0)["total_uv"]
    assert total == pytest.approx(math.sqrt(sum(parts.values())) * 1e6)
    assert 150 < total < 300


def test_weights_of_each_phase():
    one = dict(ZERO, n_out_amp_v2=16e-8)
    assert noise.figures(one, -273.15)["amplify_uv"] == pytest.approx(100, rel=1e-9)
    one = dict(ZERO, n_col_v2=1e-8)
    assert noise.figures(one, -273.15)["bus_uv"] == pytest.approx(math.sqrt(2) * 100, rel=1e-9)
    one = dict(ZERO, n_vref_v2=16e-8)
    assert noise.figures(one, -273.15)["vref_uv"] == pytest.approx(math.sqrt(41) * 100, rel=1e-9)


def test_hotter_is_noisier():
    assert noise.figures(ZERO, 85)["total_uv"] > noise.figures(ZERO, -20)["total_uv"]


def test_negative_or_missing_noise_fails():
    with pytest.raises(MeasureError):
        noise.figures(dict(ZERO, n_inn_rst_v2=-1e-9), 27)
    with pytest.raises(MeasureError):
        noise.figures(dict(ZERO, n_c1_v2=float("nan")), 27)
