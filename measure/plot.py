"""Plot of a read run: OUT and VREF, the bus, and the trim code as col_cal sets it."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def code(bits, vdd):
    return sum((bits[:, k] > vdd / 2).astype(int) << k for k in range(6))


def main(folder, target):
    path = Path(folder) / "read_wave.txt"
    if not path.exists():
        sys.exit(f"plot: {path} is missing")
    data = np.loadtxt(path, skiprows=1)
    time, out, col, vref, bits = data[:, 0] * 1e6, data[:, 1], data[:, 2], data[:, 3], data[:, 4:10]
    vdd = float(np.max(bits)) if np.max(bits) > 1 else 3.3
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time, out, label="OUT")
    axes[0].plot(time, vref, label="VREF")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=8)
    axes[1].plot(time, col, color="tab:green")
    axes[1].set_ylabel("COL (V)")
    axes[2].step(time, code(bits, vdd), where="post", color="tab:red")
    axes[2].set_ylabel("trim code")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m measure.plot RUN_FOLDER PNG")
    main(*sys.argv[1:])
