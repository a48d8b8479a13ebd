"""Deviation of the CDS output from a straight-line fit over the floating-diffusion swing."""

import sys

import numpy as np

from .common import MeasureError, emit, log_values

FULL_SWING = 0.6
FRAMES = 7


def figures(swing, output):
    swing, output = np.asarray(swing, float), np.asarray(output, float)
    if len(swing) != len(output) or len(swing) < 3:
        raise MeasureError("needs three or more frames, each with its swing and output")
    if swing.max() < 0.95 * FULL_SWING or swing.min() > 0.05 * FULL_SWING:
        raise MeasureError(f"the frames span {swing.min():.3g} to {swing.max():.3g} V, not 0 to {FULL_SWING} V")
    slope, intercept = np.polyfit(swing, output, 1)
    full_scale = abs(slope * FULL_SWING)
    if full_scale < 0.1:
        raise MeasureError(f"full scale is only {full_scale * 1e3:.3g} mV: the chain does not amplify")
    deviation = output - (slope * swing + intercept)
    return {"deviation_pct": float(np.max(np.abs(deviation)) / full_scale * 100), "slope": float(slope), "fs_v": float(full_scale)}


def main():
    names = [f"{part}{frame}" for frame in range(FRAMES) for part in ("fd_rst", "fd_sig", "out", "vref")]
    raw = log_values(names)
    swing = [raw[f"fd_rst{frame}"] - raw[f"fd_sig{frame}"] for frame in range(FRAMES)]
    output = [raw[f"out{frame}"] - raw[f"vref{frame}"] for frame in range(FRAMES)]
    for name, value in figures(swing, output).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"linearity: {error}")
