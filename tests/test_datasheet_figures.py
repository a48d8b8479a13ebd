import pytest

from measure import datasheet_figures
from measure.common import MeasureError


def test_trace_toggles_at_each_edge():
    time, level = datasheet_figures.trace(1, [1.0, 4.2], 5.0)
    assert level[0] == 1 and level[-1] == 1
    assert min(level) == 0
    assert time[-1] == 5.0


def test_noise_figure_needs_every_term(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "post.log").write_text("total_uv = 349\npixel_uv = 197\n")
    with pytest.raises(MeasureError):
        datasheet_figures.noise(tmp_path / "noise.png", [("tt", folder)])
    with pytest.raises(MeasureError):
        datasheet_figures.noise(tmp_path / "noise.png", [("tt", tmp_path / "missing")])


def test_noise_figure_is_drawn(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "post.log").write_text("".join(f"{term}_uv = 100\n" for term in datasheet_figures.TERMS) + "total_uv = 265\n")
    datasheet_figures.noise(tmp_path / "noise.png", [("tt", folder)])
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_arguments_are_checked():
    with pytest.raises(MeasureError):
        datasheet_figures.main(["noise", "x.png", "tt"])
    with pytest.raises(MeasureError):
        datasheet_figures.main([])
