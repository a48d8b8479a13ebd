"""Figures of the trim bench: offset after the power-up trim, offset before it, and the LSB, at the bus.

The first decision row runs with code 32 and the half-LSB unit, within one LSB of no trim, so its output
gives the untrimmed offset. The second decision row differs from it by 16 codes (bit 4 set, bit 5 kept or
cleared), which gives the LSB. The deselected row after calibration, with CAL low, gives the trimmed offset.
A reference still settling at the first decision shows as a drift of VREF or VTM between that decision's SHR
and the checked row's.
"""

import os
import sys

from .common import MeasureError, emit, log_values

GCOL = -4.0
RAW = ["out_first", "vref_first", "out_second", "vref_second", "bit5", "out_trimmed", "vref_trimmed", "cal_check",
       "vref_early", "vref_late", "vtm_early", "vtm_late", *[f"trim{k}" for k in range(6)]]


def figures(raw, vdd):
    if raw["cal_check"] > vdd / 2:
        raise MeasureError("CAL is still high in the checked row, so the calibration never finished")
    first = (raw["out_first"] - raw["vref_first"]) / GCOL
    second = (raw["out_second"] - raw["vref_second"]) / GCOL
    # code 32 + 16 if bit 5 was kept, else 16: a set bit lowers OUT, so the bus-referred value rises
    step = 16 if raw["bit5"] > vdd / 2 else -16
    lsb = (second - first) / step
    if lsb <= 0:
        raise MeasureError(f"the trim moved the output the wrong way between the first two decisions ({lsb * 1e3:.3g} mV a code)")
    return {
        "offset_mv": abs(raw["out_trimmed"] - raw["vref_trimmed"]) / abs(GCOL) * 1e3,
        "offset_raw_mv": first * 1e3,
        "lsb_mv": lsb * 1e3,
        "code": sum(1 << k for k in range(6) if raw[f"trim{k}"] > vdd / 2),
        # how far VREF and VTM still moved between the first decision and the checked row
        "ref_drift_mv": max(abs(raw["vref_late"] - raw["vref_early"]), abs(raw["vtm_late"] - raw["vtm_early"])) * 1e3,
    }


def main():
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD is not set")
    for name, value in figures(log_values(RAW), float(vdd)).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim: {error}")
