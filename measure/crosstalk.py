"""Figures of the crosstalk bench: one column's reads with the other columns at their extremes, against its reads alone.

Each read is OUT - VREF at SHS, in a dark and a full-scale frame. Full scale is the ideal output for 0.6 V of FD
swing, from the follower gains of the column alone, as in the read bench. The LSB comes from the dark read alone
at code 0 against code 63, since a set bit lowers OUT.
"""

from .common import MeasureError, post
from .read import FULL_SWING, GCOL, gain, ideal

CASES = ("dark", "bright", "code0", "code63")
FRAMES = ("d", "b")
CODE_SPAN = 63

RAW = [f"{kind}_{case}_{frame}" for case in ("alone", *CASES) for frame in FRAMES for kind in ("out", "vref")]
RAW += ["fd_rst", "fd_sig", "sf1_rst", "sf1_sig", "g2_shr", "g2_shs", "col_shr", "col_shs",
        "vth_shs", "vtm_shs", "vtl_shs", "out_lsb_d", "vref_lsb_d"]


def read(raw, case, frame):
    return raw[f"out_{case}_{frame}"] - raw[f"vref_{case}_{frame}"]


def figures(raw):
    gsf1 = gain(raw["sf1_sig"] - raw["sf1_rst"], raw["fd_sig"] - raw["fd_rst"], "Gsf1")
    gsf2 = gain(raw["col_shs"] - raw["col_shr"], raw["g2_shs"] - raw["g2_shr"], "Gsf2")
    full_scale = abs(ideal(gsf1, gsf2, FULL_SWING))
    bright = abs(read(raw, "alone", "b") - read(raw, "alone", "d"))
    if bright < 0.5 * full_scale:
        raise MeasureError(f"the full-scale frame moved OUT by {bright * 1e3:.3g} mV, not a full-scale read")
    errors = {}
    for case in CASES:
        errors[case] = max(abs(read(raw, case, frame) - read(raw, "alone", frame)) for frame in FRAMES)
    lsb = (read(raw, "lsb", "d") - read(raw, "alone", "d")) / (CODE_SPAN * abs(GCOL))
    if lsb <= 0:
        raise MeasureError(f"code 63 did not read below code 0 ({lsb * 1e3:.3g} mV a code)")
    result = {"error_pct": max(errors.values()) / full_scale * 100}
    result |= {f"{case}_pct": error / full_scale * 100 for case, error in errors.items()}
    result |= {
        "fs_v": full_scale,
        "lsb_mv": lsb * 1e3,
        "vref_v": raw["vref_alone_b"],
        "vt_span_mv": (raw["vth_shs"] - raw["vtl_shs"]) * 1e3,
        "vtm_v": raw["vtm_shs"],
    }
    return result


if __name__ == "__main__":
    post("crosstalk", figures, RAW)
