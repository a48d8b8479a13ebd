"""Over-exposure: the over-exposed pixel must read bright, and the full-scale frame after it must read as before.

Full scale is |OUT - VREF| for 0.6 V of floating-diffusion swing, scaled from the first full-scale frame. Image lag
is the change of the full-scale read after an over-exposed frame, in % of full scale.
"""

from .common import MeasureError, post

FULL_SWING = 0.6
RAW = ["fd_rst0", "fd_sig0", "out0", "vref0", "fd_rst_over", "fd_sig_over", "out_over", "vref_over", "out_after",
       "vref_after", "fd_sig_ground", "out_ground", "vref_ground", "out_after_ground", "vref_after_ground"]


def figures(raw):
    swing = raw["fd_rst0"] - raw["fd_sig0"]
    if swing < 0.5 * FULL_SWING:
        raise MeasureError(f"the reference frame swings {swing:.3g} V, not near full scale")
    reference = raw["out0"] - raw["vref0"]
    if reference < 0.1:
        raise MeasureError(f"the reference frame reads {reference * 1e3:.3g} mV above VREF, not a bright read")
    full_scale = reference * FULL_SWING / swing
    return {
        "over_swing_v": raw["fd_rst_over"] - raw["fd_sig_over"],
        "fd_ground_v": raw["fd_sig_ground"],
        "bright_over_pct": (raw["out_over"] - raw["vref_over"]) / full_scale * 100,
        "bright_ground_pct": (raw["out_ground"] - raw["vref_ground"]) / full_scale * 100,
        "lag_over_pct": abs(raw["out_after"] - raw["vref_after"] - reference) / full_scale * 100,
        "lag_ground_pct": abs(raw["out_after_ground"] - raw["vref_after_ground"] - reference) / full_scale * 100,
    }


if __name__ == "__main__":
    post("overexposure", figures, RAW)
