"""Read noise at the bus, an estimate: .noise spectra of each phase weighted by their CDS sampling, plus kT/C.

ngspice has no periodic noise analysis, so each phase is a .noise run with the switches in their DC state. A
noise that reaches OUT as a x n(t2) - b x n(t1) has the variance of its spectrum S(f) weighted by
a^2 + b^2 - 2ab cos(2 pi f (t2 - t1)), which cancels what is slow against the sample spacing. The sampled
capacitors add kT/C. Where a switch's own thermal noise is also in a .noise run, kT/C counts it twice, which
errs high.
"""

import math
import os
import sys

import numpy as np

from .common import MeasureError, emit, folder, log_values, table

BOLTZMANN = 1.380649e-23
C1 = C2 = 100e-15
SHARE = C1 / (C1 + C2)
CIN, CF, CTRIM, CNEXT = 400e-15, 100e-15, 65 * 2.65e-15, 1e-12
CINN = CIN + CF + CTRIM
# sample spacings: C2 at 2.0 us and C1 at 4.0 us of the global sample; SHR at 1.7 us and SHS at 4.85 us of the row
T_PIXEL = 2.0e-6
T_ROW = 3.15e-6
SPECTRA = ("pixel_reset", "pixel_signal", "bus", "reset", "amplify", "vref", "vtm")


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from a wrdata file of onoise_spectrum."""
    data = table(path, 2, 10, "frequency and onoise_spectrum")
    if np.any(data[:, 1] < 0):
        raise MeasureError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1]


def sampled_variance(frequency, density, a, b, spacing):
    """Variance of a x n(t + spacing) - b x n(t) for a noise of this one-sided density."""
    power = density ** 2
    low, high = frequency[:-1], frequency[1:]
    width = high - low
    middle = (power[:-1] + power[1:]) / 2
    # the cosine averaged over each interval, so that a coarse log grid does not alias it
    cosine = (np.sin(2 * np.pi * high * spacing) - np.sin(2 * np.pi * low * spacing)) / (2 * np.pi * spacing * width)
    return float(np.sum(middle * width * (a * a + b * b - 2 * a * b * cosine)))


def sampled_pair_variance(frequency, first, second, a, b, spacing):
    """Variance of a x n2(t + spacing) - b x n1(t), where n1 and n2 are one noise seen through two filters.

    The cross term takes the two filters in phase, which holds where the samples correlate (below 1 / spacing).
    """
    if len(first) != len(second):
        raise MeasureError("the two spectra were run at different frequencies")
    low, high = frequency[:-1], frequency[1:]
    width = high - low
    mean = lambda density: (density[:-1] + density[1:]) / 2
    cosine = (np.sin(2 * np.pi * high * spacing) - np.sin(2 * np.pi * low * spacing)) / (2 * np.pi * spacing * width)
    power = a * a * mean(second ** 2) + b * b * mean(first ** 2) - 2 * a * b * mean(first * second) * cosine
    return float(np.sum(power * width))


def contributions(spectra, temp_c, gsf2):
    if not 0.3 < gsf2 < 1.2:
        raise MeasureError(f"SF2's gain of {gsf2:.3g} is not a follower's")
    kt = BOLTZMANN * (temp_c + 273.15)
    gain = CIN / CF
    refer = CINN / CIN
    beta = CF / CINN
    ota_reset = sampled_variance(*spectra["reset"], 1, 1, T_ROW) / 2
    ota_amplify = sampled_variance(*spectra["amplify"], beta, beta, T_ROW) / 2
    return {
        # mode 1: C1/(C1+C2) x (V1 - V2) at SF2's gate, the reset level sampled by SF1 on C1 + C2 and the
        # signal on C1 alone, kT/C of each sample, then SF2's own gain to the bus
        "pixel": (sampled_pair_variance(spectra["pixel_reset"][0], spectra["pixel_reset"][1], spectra["pixel_signal"][1],
                                        SHARE, SHARE, T_PIXEL) + SHARE ** 2 * (kt / C1 + kt / C2)) * gsf2 ** 2,
        "bus": sampled_variance(*spectra["bus"], 1, 1, T_ROW),
        # the OTA's input noise at SHS less that frozen on INN at SHR, with each phase's own band
        "ota": (ota_reset + ota_amplify) * refer ** 2,
        "reset_switch": kt / CINN * refer ** 2,
        "output": kt / CNEXT / gain ** 2,
        # OUT carries 5 VREF(SHS) - 4 VREF(SHR) and the next stage reads it against VREF at SHS; the trim plates
        # leave VTM at SHR for VTH or VTL at SHS
        "vref": sampled_variance(*spectra["vref"], 4, 4, T_ROW) / gain ** 2,
        "vt": sampled_variance(*spectra["vtm"], CTRIM / CF, CTRIM / CF, T_ROW) / gain ** 2,
    }


def figures(spectra, temp_c, gsf2):
    parts = contributions(spectra, temp_c, gsf2)
    result = {"total_uv": math.sqrt(sum(parts.values())) * 1e6}
    result |= {f"{name}_uv": math.sqrt(value) * 1e6 for name, value in parts.items()}
    return result


def main():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    spectra = {name: read_spectrum(folder() / f"{name}_psd.txt") for name in SPECTRA}
    gsf2 = log_values(["gsf2"])["gsf2"]
    for name, value in figures(spectra, float(temp), gsf2).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
