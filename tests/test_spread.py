import pytest

from measure.common import MeasureError
from measure.spread import collect, spread


def write(folder, index, text):
    run = folder / f"tt_sample_{index}"
    run.mkdir()
    (run / "post.log").write_text(text)


def test_known_spread_and_the_worst_in_either_order(tmp_path):
    for index, value in enumerate([1.0, -3.0, 2.0, 0.0], start=1):
        write(tmp_path, index, f"dark_offset_mv = {value}\nother = 5\n")
    result = spread(collect(tmp_path, ["dark_offset_mv"]), "dark_offset_mv")
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx((14 / 3) ** 0.5)
    assert result["worst"] == -3.0
    assert spread([{"x": 3.0}, {"x": -1.0}], "x")["worst"] == 3.0
    assert spread([{"x": -1.0}, {"x": 3.0}], "x")["worst"] == 3.0


def test_too_few_samples_or_a_missing_figure_fail(tmp_path):
    write(tmp_path, 1, "dark_offset_mv = 1\n")
    with pytest.raises(MeasureError):
        collect(tmp_path, ["dark_offset_mv"])
    write(tmp_path, 2, "dark_offset = 1\n")
    with pytest.raises(MeasureError):
        collect(tmp_path, ["dark_offset_mv"])
