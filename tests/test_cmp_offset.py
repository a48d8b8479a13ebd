import pytest

from measure.cmp_offset import figures, printed
from measure.common import MeasureError


def search(side, threshold_mv, steps=6):
    """The deck's bisection over -2 to +2 mV against a comparator that decides 1 above threshold_mv."""
    bottom, top, lines = -2.0, 2.0, []
    for trial in range(1, steps + 1):
        middle = (bottom + top) / 2
        above = middle > threshold_mv
        lines += [f"{side}_trial{trial}_mv = {middle}", f"{side}_trial{trial}_decision = {int(above)}"]
        if above:
            top = middle
        else:
            bottom = middle
    return lines


def held(case, reads):
    return [f"held_{case}_input_mv = 0.1"] + [f"held_{case}_read{k}_decision = {read}" for k, read in enumerate(reads)]


def log(high=0.3, low=0.3, above=(1,) * 7, below=(0,) * 7):
    lines = search("high", high) + search("low", low) + held("above", above) + held("below", below)
    return printed("\n".join(["decision            =  1.8e+00", *lines]))


def test_threshold_found_within_the_bisection_step():
    result = figures(log(high=0.83, low=0.83))
    assert result["threshold_high_mv"] == pytest.approx(0.83, abs=0.04)
    assert result["offset_mv"] == pytest.approx(0.83, abs=0.04)
    assert result["resolution_mv"] == pytest.approx(4 / 64)
    assert result["flips"] == 0


def test_a_negative_threshold_is_an_offset_of_its_size():
    result = figures(log(high=-0.83, low=-0.83))
    assert result["threshold_low_mv"] == pytest.approx(-0.83, abs=0.04)
    assert result["offset_mv"] == pytest.approx(0.83, abs=0.04)


@pytest.mark.parametrize("high, low", [(0.1, -0.6), (-0.6, 0.1)])
def test_the_worse_side_sets_the_offset(high, low):
    result = figures(log(high=high, low=low))
    assert result["offset_mv"] == pytest.approx(0.6, abs=0.04)
    assert result["hysteresis_mv"] == pytest.approx(0.7, abs=0.07)


def test_held_reads_that_change_are_counted():
    assert figures(log(above=(1, 1, 0, 1, 1, 1, 1)))["flips"] == 2
    assert figures(log(below=(0, 0, 0, 0, 0, 0, 1)))["flips"] == 1


def test_a_threshold_outside_the_search_fails():
    with pytest.raises(MeasureError):
        figures(log(high=2.5))
    with pytest.raises(MeasureError):
        figures(log(low=-2.5))


def test_decisions_against_the_input_fail():
    found = log()
    found["high_trial1_decision"] = 1.0 - found["high_trial1_decision"]
    with pytest.raises(MeasureError):
        figures(found)


def test_missing_or_garbled_lines_fail():
    found = log()
    del found["low_trial3_decision"]
    with pytest.raises(MeasureError):
        figures(found)
    found = log()
    found["held_above_read2_decision"] = 0.5
    with pytest.raises(MeasureError):
        figures(found)
    found = log()
    for name in [name for name in found if name.startswith("held_below_read")]:
        del found[name]
    with pytest.raises(MeasureError):
        figures(found)
    with pytest.raises(MeasureError):
        figures(printed("nothing was printed"))
