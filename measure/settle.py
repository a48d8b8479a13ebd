"""Settling of the CDS output: OUT at SHS of a 5 us row against the same row with the reset phase before SHR
and the amplify phase both lengthened by 20 us, after the same preceding row.

A constant error frozen at SHR would stand in a reference taken from the same row held longer, so the
reference is a second run in which nothing is cut short.
"""

from .common import MeasureError, post

FULL_SWING = 0.6
RAW = ["out_row", "vref_row", "out_long", "vref_long", "fd_rst", "fd_sig"]


def figures(raw):
    swing = raw["fd_rst"] - raw["fd_sig"]
    if swing < 0.95 * FULL_SWING:
        raise MeasureError(f"the FD swing is {swing:.3g} V, short of a full-scale signal ({FULL_SWING} V)")
    settled = raw["out_long"] - raw["vref_long"]
    if abs(settled) < 0.1:
        raise MeasureError(f"the settled output is {settled * 1e3:.3g} mV from VREF, not a full-scale read")
    full_scale = abs(settled) * FULL_SWING / swing
    error = (raw["out_row"] - raw["vref_row"]) - settled
    return {"error_pct": abs(error) / full_scale * 100, "error_mv": error * 1e3, "fs_v": full_scale}


if __name__ == "__main__":
    post("settle", figures, RAW)
