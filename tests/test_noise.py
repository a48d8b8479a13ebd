import math

import numpy as np
import pytest

from measure import noise
from measure.common import MeasureError

FREQUENCY = np.logspace(0, 10, 201)


def white(level, corner):
    """A flat density up to a corner frequency, then a steep fall."""
    return FREQUENCY, level / np.sqrt(1 + (FREQUENCY / corner) ** 4)


def test_a_wide_white_noise_sampled_twice_doubles():
    frequency, density = white(1e-8, 1e8)
    once = noise.sampled_variance(frequency, density, 1, 0, 3e-6)
    assert once == pytest.approx(1e-16 * 1e8 * np.pi / (2 * np.sqrt(2)), rel=0.03)
    assert noise.sampled_variance(frequency, density, 1, 1, 3e-6) == pytest.approx(2 * once, rel=0.01)
    assert noise.sampled_variance(frequency, density, 5, 4, 3e-6) == pytest.approx(41 * once, rel=0.01)


def test_a_slow_noise_cancels_in_cds_but_not_in_a_weighted_difference():
    frequency, density = white(1e-6, 1e3)
    once = noise.sampled_variance(frequency, density, 1, 0, 3e-6)
    assert noise.sampled_variance(frequency, density, 1, 1, 3e-6) < 1e-3 * once
    assert noise.sampled_variance(frequency, density, 5, 4, 3e-6) == pytest.approx(once, rel=0.01)


def spectra(level=0.0):
    return {name: white(level, 1e6) for name in noise.SPECTRA}


def test_kt_over_c_alone():
    kt = 1.380649e-23 * 300.15
    parts = noise.contributions(spectra(), 27.0, 1.0)
    assert math.sqrt(parts["pixel"]) == pytest.approx(math.sqrt(2 * kt / 100e-15) / 2)
    assert math.sqrt(parts["output"]) == pytest.approx(math.sqrt(kt / 1e-12) / 4)
    result = noise.figures(spectra(), 27.0, 1.0)
    assert result["total_uv"] == pytest.approx(math.sqrt(sum(parts.values())) * 1e6)
    assert noise.figures(spectra(), 85, 1.0)["total_uv"] > noise.figures(spectra(), -20, 1.0)["total_uv"]


def test_the_pixel_term_scales_with_sf2_gain_and_a_bad_gain_fails():
    full = noise.contributions(spectra(), 27.0, 1.0)["pixel"]
    assert noise.contributions(spectra(), 27.0, 0.8)["pixel"] == pytest.approx(0.64 * full)
    with pytest.raises(MeasureError):
        noise.contributions(spectra(), 27.0, 2.0)
    with pytest.raises(MeasureError):
        noise.contributions(spectra(), 27.0, -0.9)


def test_the_reset_and_signal_samples_each_count_with_their_own_band():
    wide, narrow = white(1e-7, 1e6), white(1e-7, 2e5)
    both_wide = noise.sampled_pair_variance(wide[0], wide[1], wide[1], 0.5, 0.5, 2e-6)
    assert both_wide == pytest.approx(noise.sampled_variance(*wide, 0.5, 0.5, 2e-6), rel=1e-9)
    mixed = noise.sampled_pair_variance(wide[0], narrow[1], wide[1], 0.5, 0.5, 2e-6)
    swapped = noise.sampled_pair_variance(wide[0], wide[1], narrow[1], 0.5, 0.5, 2e-6)
    once_wide = noise.sampled_variance(*wide, 0.5, 0, 2e-6)
    once_narrow = noise.sampled_variance(*narrow, 0.5, 0, 2e-6)
    assert mixed == pytest.approx(once_wide + once_narrow, rel=0.05)
    assert swapped == pytest.approx(mixed, rel=1e-9)
    assert once_narrow == pytest.approx(once_wide / 5, rel=0.05)


def test_each_spectrum_counts_with_its_weight():
    base = noise.figures(spectra(), -273.15, 1.0)
    assert base["total_uv"] == pytest.approx(0, abs=1e-9)
    one = spectra()
    one["vref"] = white(1e-7, 1e6)
    reference = noise.sampled_variance(*white(1e-7, 1e6), 4, 4, 3.15e-6)
    assert noise.figures(one, -273.15, 1.0)["vref_uv"] == pytest.approx(math.sqrt(reference) / 4 * 1e6, rel=1e-9)


def test_missing_garbled_or_negative_spectra_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "none.txt")
    path = tmp_path / "bus_psd.txt"
    path.write_text("frequency onoise_spectrum\n1 2\n2 oops\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)
    rows = "\n".join(f"{f} {-1e-9}" for f in FREQUENCY[:20])
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)
