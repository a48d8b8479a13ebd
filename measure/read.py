"""Figures of the read bench: the row's error against the ideal chain, supply currents, dark offset, trim code.

(OUT - VREF) should equal Gcol x C1/(C1+C2) x Gsf2 x Gsf1 x (Vsignal - Vreset) with Gcol = -Cin/Cf = -4.
The supply current over a row is the column's own and its share of array_bias; that over the global sample
is the column's own with its 1024 rows while PC_EN is high.
The follower gains come from the same run: Gsf1 from SF1's output against FD while both track, Gsf2 from
the bus against SF2's gate between SHR and SHS. Full scale is the ideal output for 0.6 V of FD swing.
"""

import os
import sys

from .common import MeasureError, emit, log_values

GCOL = -4.0
SHARE = 0.5
FULL_SWING = 0.6
COLUMNS = 1024

RAW = ["fd_rst_b", "fd_sig_b", "sf1_rst_b", "sf1_sig_b", "fd_rst_d", "fd_sig_d", "g2_shr_b", "g2_shs_b",
       "col_shr_b", "col_shs_b", "out_shs_b", "vref_shs_b", "out_shs_d", "vref_shs_d", "idda_row", "idda_bias", "idda_global", "cal_read", "out_desel", "vref_desel",
       *[f"trim{k}" for k in range(6)]]


def gain(output_change, input_change, name):
    if abs(input_change) < 1e-3:
        raise MeasureError(f"{name}: the input moved only {input_change * 1e3:.3g} mV, too little for a gain")
    return output_change / input_change


def ideal(gsf1, gsf2, swing):
    return GCOL * SHARE * gsf2 * gsf1 * swing


def figures(raw, vdd):
    if raw["cal_read"] > vdd / 2:
        raise MeasureError("CAL is still high in the read rows, so the calibration never finished")
    gsf1 = gain(raw["sf1_sig_b"] - raw["sf1_rst_b"], raw["fd_sig_b"] - raw["fd_rst_b"], "Gsf1")
    gsf2 = gain(raw["col_shs_b"] - raw["col_shr_b"], raw["g2_shs_b"] - raw["g2_shr_b"], "Gsf2")
    full_scale = abs(ideal(gsf1, gsf2, FULL_SWING))
    errors = {}
    for frame in ("d", "b"):
        swing = raw[f"fd_sig_{frame}"] - raw[f"fd_rst_{frame}"]
        output = raw[f"out_shs_{frame}"] - raw[f"vref_shs_{frame}"]
        errors[frame] = abs(output - ideal(gsf1, gsf2, swing)) / full_scale * 100
    dark = raw["out_shs_d"] - raw["vref_shs_d"]
    deselected = raw["out_desel"] - raw["vref_desel"]
    return {
        "error_pct": max(errors.values()),
        "error_dark_pct": errors["d"],
        "error_bright_pct": errors["b"],
        "gsf1": gsf1,
        "gsf2": gsf2,
        "fs_v": full_scale,
        "bright_swing_v": raw["fd_rst_b"] - raw["fd_sig_b"],
        "dark_offset_mv": dark / GCOL * 1e3,
        # the column's offset left by the trim, from a deselected row, and the pixel's own part of the dark read
        "trimmed_offset_mv": deselected / GCOL * 1e3,
        "pixel_offset_mv": (dark - deselected) / GCOL * 1e3,
        # the column's own supply and its share of array_bias
        "idd_row_ua": (abs(raw["idda_row"]) + abs(raw["idda_bias"]) / COLUMNS) * 1e6,
        # the column's own supply with its 1024 rows while PC_EN is high in the global sample
        "idd_global_ma": abs(raw["idda_global"]) * 1e3,
        "trim_code": sum(1 << k for k in range(6) if raw[f"trim{k}"] > vdd / 2),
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
        sys.exit(f"read: {error}")
