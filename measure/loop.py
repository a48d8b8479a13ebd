"""Loop gain and phase margin by Tian's two injections.

The deck breaks the loop with `vprobe x y ac 1` and `iprobe 0 x ac 0` (x on the driving side), runs an AC
analysis with the voltage injected and one with the current injected, and writes `wrdata NAME_voltage.txt
v(x) i(vprobe)` and `NAME_current.txt` likewise. The loop gain is positive at DC for negative feedback.
"""

import sys

import numpy as np

from .common import MeasureError, emit, folder, table


def read(path):
    """Frequency, v(x) and i(vprobe) as complex arrays from a wrdata file with vector names."""
    data = table(path, 5, 3, "frequency, v(x) and i(vprobe) as complex pairs")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_gain(voltage, current):
    """T(f) from the two runs: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii))."""
    frequency, vv, iv = voltage
    other, vi, ii = current
    if len(frequency) != len(other) or not np.allclose(frequency, other):
        raise MeasureError("the two injections were run at different frequencies")
    return frequency, -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))


def margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency, DC gain in dB) at the first fall through unity."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so there is no crossover")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency: the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the loop gain stays above unity over the whole sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    where = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + angle, where, 20 * np.log10(magnitude[0])


def measure(stem, where=None):
    where = where or folder()
    frequency, gain = loop_gain(read(where / f"{stem}_voltage.txt"), read(where / f"{stem}_current.txt"))
    return margin(frequency, gain)


def main(arguments):
    if not arguments:
        raise MeasureError("name the loops as STEM=FIGURE")
    for argument in arguments:
        stem, _, figure = argument.partition("=")
        if not figure:
            raise MeasureError(f"{argument}: write STEM=FIGURE")
        phase, unity, dc = measure(stem)
        emit(figure, phase)
        emit(f"ugf_{stem}_mhz", unity / 1e6)
        emit(f"dc_{stem}_db", dc)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"loop: {error}")
