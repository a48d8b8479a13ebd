import numpy as np
import pytest

from measure.common import MeasureError
from measure.loop import measure

P1, P2 = 1e3, 1e7


def write_runs(folder, stem, gm0=1e-3, resistance=1e6 * np.sqrt(2) * 1e4 / 1e3):
    """An amplifier gm0 / (1 + s/P2) into R || C (pole P1), loop closed from x to y through the probe."""
    frequency = np.logspace(0, 10, 401)
    s = 2j * np.pi * frequency
    gm = gm0 / (1 + s / (2 * np.pi * P2))
    zo = resistance / (1 + s / (2 * np.pi * P1))
    zy = 1e15 * np.ones_like(s)
    for name, vp, ip in (("voltage", 1, 0), ("current", 0, 1)):
        # unknowns vx, vy, i through the probe from x to y
        matrix = np.zeros((len(s), 3, 3), complex)
        matrix[:, 0] = np.stack([-1 / zo, -gm, -np.ones_like(s)], axis=1)
        matrix[:, 1] = np.stack([np.zeros_like(s), -1 / zy, np.ones_like(s)], axis=1)
        matrix[:, 2] = np.stack([np.ones_like(s), -np.ones_like(s), np.zeros_like(s)], axis=1)
        right = np.zeros((len(s), 3), complex)
        right[:, 0], right[:, 2] = -ip, vp
        vx, vy, current = np.linalg.solve(matrix, right[..., None])[..., 0].T
        table = np.column_stack([frequency, vx.real, vx.imag, current.real, current.imag])
        np.savetxt(folder / f"{stem}_{name}.txt", table, header="frequency v(x) v(x) i(vprobe) i(vprobe)", comments="")
    return gm0 * resistance


def test_two_pole_loop_has_45_degrees_at_its_second_pole(tmp_path):
    write_runs(tmp_path, "amp")
    phase, unity, dc = measure("amp", tmp_path)
    assert phase == pytest.approx(45.0, abs=0.5)
    assert unity == pytest.approx(P2, rel=0.03)
    assert dc == pytest.approx(20 * np.log10(np.sqrt(2) * 1e4), abs=0.05)


def test_twice_the_gain_moves_the_crossover_and_margin(tmp_path):
    write_runs(tmp_path, "amp", gm0=2e-3)
    phase, unity, _ = measure("amp", tmp_path)
    assert unity > 1.3 * P2
    assert phase < 35


def test_swapped_injections_do_not_give_the_same_margin(tmp_path):
    write_runs(tmp_path, "amp")
    for name in ("voltage", "current"):
        (tmp_path / f"amp_{name}.txt").rename(tmp_path / f"swap_{'current' if name == 'voltage' else 'voltage'}.txt")
    with pytest.raises(MeasureError):
        measure("swap", tmp_path)


def test_positive_feedback_fails(tmp_path):
    write_runs(tmp_path, "amp", gm0=-1e-3)
    with pytest.raises(MeasureError):
        measure("amp", tmp_path)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure("none", tmp_path)
    write_runs(tmp_path, "amp")
    (tmp_path / "amp_current.txt").write_text("frequency v(x)\n1 2 nonsense\n")
    with pytest.raises(MeasureError):
        measure("amp", tmp_path)
