import pytest

from measure.array import RAW, READS, figures
from measure.common import MeasureError, values

GSF1 = 0.85
GSF2 = 0.8
FULL_SCALE = 4 * 0.5 * GSF2 * GSF1 * 0.6


def frames(**shifts):
    """Raw measures of an array run: every dark read at VREF - 10 mV, every bright read at VREF + 0.6 V,
    then each named read moved by the given share of full scale."""
    raw = {name: 0.0 for name in RAW}
    raw.update(fd_rst=2.9, fd_sig=2.4, sf1_rst=2.4, sf1_sig=2.4 - GSF1 * 0.5)
    raw.update(g2_shr=2.4, g2_shs=2.2, col_shr=1.6, col_shs=1.6 - GSF2 * 0.2)
    raw.update(pc_reset_one=1.17, pc_signal_one=1.17, pc_reset_all=1.17, pc_signal_all=1.1705,
               pc_reset_alone=1.17, pc_signal_alone=1.17)
    for read in READS:
        level = 0.6 if "bright" in read or read == "mixed_two" else -0.01
        raw[f"vref_{read}"] = 0.95
        raw[f"out_{read}"] = 0.95 + level + shifts.get(read, 0.0) / 100 * FULL_SCALE
    return raw


def test_equal_reads_give_zero_and_the_full_scale():
    result = figures(frames())
    assert result["global_sample_pct"] == pytest.approx(0, abs=1e-9)
    assert result["pc_line_pct"] == pytest.approx(0, abs=1e-9)
    assert result["isolation_pct"] == pytest.approx(0, abs=1e-9)
    assert result["fs_v"] == pytest.approx(FULL_SCALE)
    assert result["dark_offset_mv"] == pytest.approx(2.5)
    assert result["pc_move_mv"] == pytest.approx(0.5)


def test_each_figure_reads_its_own_pair():
    result = figures(frames(all_dark=0.3, alone_bright=-0.2, mixed_two=0.1))
    assert result["global_sample_pct"] == pytest.approx(0.3)
    assert result["pc_line_pct"] == pytest.approx(0.2)
    # the mixed frame's first row is compared with the dark frame, which moved by 0.3
    assert result["isolation_pct"] == pytest.approx(0.3)


def test_a_shift_either_way_counts_as_its_size():
    assert figures(frames(one_dark=0.4))["global_sample_pct"] == pytest.approx(0.4)
    assert figures(frames(one_dark=-0.4))["global_sample_pct"] == pytest.approx(0.4)


def test_the_worst_case_is_taken_in_either_order():
    assert figures(frames(alone_dark=0.1, alone_bright=0.2))["pc_line_pct"] == pytest.approx(0.2)
    assert figures(frames(alone_dark=0.2, alone_bright=0.1))["pc_line_pct"] == pytest.approx(0.2)
    assert figures(frames(mixed=0.1, mixed_two=-0.15))["isolation_pct"] == pytest.approx(0.15)
    assert figures(frames(mixed=-0.15, mixed_two=0.1))["isolation_pct"] == pytest.approx(0.15)


def test_halved_follower_gain_doubles_the_share():
    raw = frames(all_dark=0.3)
    raw["col_shs"] = 1.6 - GSF2 * 0.1
    assert figures(raw)["global_sample_pct"] == pytest.approx(0.6)


def test_frames_out_of_order_fail():
    raw = frames()
    raw["out_mixed_two"], raw["out_mixed"] = raw["out_mixed"], raw["out_mixed_two"]
    with pytest.raises(MeasureError):
        figures(raw)


def test_a_still_floating_diffusion_fails():
    raw = frames()
    raw["fd_sig"] = raw["fd_rst"]
    with pytest.raises(MeasureError):
        figures(raw)


def test_missing_and_garbled_lines_fail():
    text = "\n".join(f"{name} = {value}" for name, value in frames().items())
    assert values(text, RAW)["out_mixed"] == pytest.approx(0.94)
    with pytest.raises(MeasureError):
        values(text.replace("out_alone_dark", "out_alone_drak"), RAW)
    with pytest.raises(MeasureError):
        values(text.replace("vref_mixed = 0.95", "vref_mixed = nan"), RAW)
