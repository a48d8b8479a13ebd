"""Figures of the array bench, each the change of a read in % of full scale.

global_sample_pct: the dark read with every row selected in the global sample against only the read row selected.
pc_line_pct: the worst of the dark and bright reads with the other rows' PC gates on the line against off it,
one row selected in both.
isolation_pct: the worst of two rows read in turn, each holding its own frame, against each read with both rows
holding the same frame.
Full scale is Gcol x C1/(C1+C2) x Gsf2 x Gsf1 x 0.6 V, the followers' gains from the bright frame with every row
selected, as in the read bench.
"""

from .common import MeasureError, post
from .read import FULL_SWING, GCOL, gain, ideal

READS = ["one_dark", "all_dark", "one_bright", "all_bright", "all_bright_two", "mixed", "mixed_two",
         "alone_dark", "alone_bright"]
GAINS = ["fd_rst", "fd_sig", "sf1_rst", "sf1_sig", "g2_shr", "g2_shs", "col_shr", "col_shs"]
LEVELS = ["pc_reset_one", "pc_signal_one", "pc_reset_all", "pc_signal_all", "pc_reset_alone", "pc_signal_alone"]
RAW = [f"{kind}_{read}" for read in READS for kind in ("out", "vref")] + GAINS + LEVELS


def figures(raw):
    gsf1 = gain(raw["sf1_sig"] - raw["sf1_rst"], raw["fd_sig"] - raw["fd_rst"], "Gsf1")
    gsf2 = gain(raw["col_shs"] - raw["col_shr"], raw["g2_shs"] - raw["g2_shr"], "Gsf2")
    full_scale = abs(ideal(gsf1, gsf2, FULL_SWING))
    read = {name: raw[f"out_{name}"] - raw[f"vref_{name}"] for name in READS}
    if read["all_bright"] < 0.3 * full_scale or read["mixed_two"] < 0.3 * full_scale:
        raise MeasureError("a bright read is not above VREF by a third of full scale, so the frames are not as planned")

    def share(first, second):
        return abs(read[first] - read[second]) / full_scale * 100

    pc_moves = [raw[f"pc_signal_{case}"] - raw[f"pc_reset_{case}"] for case in ("one", "all", "alone")]
    return {
        "global_sample_pct": share("all_dark", "one_dark"),
        "pc_line_pct": max(share("one_dark", "alone_dark"), share("one_bright", "alone_bright")),
        "isolation_pct": max(share("mixed", "all_dark"), share("mixed_two", "all_bright_two")),
        "fs_v": full_scale,
        "gsf1": gsf1,
        "gsf2": gsf2,
        "dark_offset_mv": read["all_dark"] / GCOL * 1e3,
        "pc_v": raw["pc_reset_all"],
        "pc_move_mv": max(abs(move) for move in pc_moves) * 1e3,
    }


if __name__ == "__main__":
    post("array", figures, RAW)
