"""The datasheet's timing diagram, and its noise contributions from the noise bench's printout at each corner.

    python3 -m measure.datasheet_figures timing doc/timing.png
    python3 -m measure.datasheet_figures noise doc/noise.png CORNER=FOLDER ...
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .common import MeasureError, values  # noqa: E402

# edges in us, each line starting low (0) or high (1); the global sample, then one row read
GLOBAL = {
    "PC_EN": (0, [0.0, 4.1]),
    "RST": (1, [1.0, 4.2]),
    "S1_N": (1, [0.0, 4.0]),
    "S2_N, every row": (1, [0.0, 2.0]),
    "RS_N, every row": (1, [0.0, 4.2]),
    "transfer (FD)": (0, [2.2, 3.2]),
    "PH_RST": (1, []),
    "PH_AMP": (0, []),
}
ROW = {
    "RS_N, this row": (1, [0.0, 4.9]),
    "S2_N, this row": (1, [1.8]),
    "PH_RST": (1, [1.7, 5.0]),
    "PH_AMP": (0, [1.8, 4.9]),
    "CMP_AZ_L (calibration)": (1, [1.5, 5.0]),
    "CMP_LATCH_L (calibration)": (0, [4.85, 5.0]),
    "SHS (next stage)": (0, [4.85, 4.87]),
}
MARKS = {"global": [(1.0, "RST falls"), (2.0, "C2 holds reset"), (4.0, "C1 holds signal")],
         "row": [(1.7, "SHR"), (1.8, "share"), (4.85, "SHS")]}
TERMS = ("pixel", "bus", "ota", "reset_switch", "vref", "vt", "output")


def trace(start, edges, end):
    time, level = [0.0], [start]
    for edge in edges:
        time += [edge, edge + 0.01]
        level += [level[-1], 1 - level[-1]]
    time.append(end)
    level.append(level[-1])
    return time, level


def timing(target):
    figure, panels = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100)
    for panel, (title, lines, span, marks) in zip(panels, (("global sample", GLOBAL, 5.0, MARKS["global"]),
                                                          ("row read", ROW, 5.0, MARKS["row"]))):
        names = list(lines)
        for index, name in enumerate(names):
            start, edges = lines[name]
            time, level = trace(start, edges, span)
            base = len(names) - index - 1
            panel.axhline(base, color="0.9", linewidth=0.6)
            panel.plot(time, [base + 0.6 * value for value in level], color="tab:blue", linewidth=1.2)
        for time, label in marks:
            panel.axvline(time, color="0.6", linestyle=":", linewidth=0.8)
            panel.text(time, len(names) - 0.2, label, fontsize=6.5, rotation=90, va="bottom", ha="right")
        panel.set_yticks([len(names) - index - 0.7 for index in range(len(names))])
        panel.set_yticklabels(names, fontsize=7)
        panel.set_xlim(0, span)
        panel.set_xlabel(f"{title}, time (us)", fontsize=8)
        panel.tick_params(axis="x", labelsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def noise(target, runs):
    parts = {}
    for corner, folder in runs:
        path = Path(folder) / "post.log"
        if not path.exists():
            raise MeasureError(f"{path} is missing")
        parts[corner] = values(path.read_text(), [f"{term}_uv" for term in TERMS] + ["total_uv"])
    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    width = 0.8 / len(parts)
    for index, (corner, found) in enumerate(parts.items()):
        axis.bar([k + index * width for k in range(len(TERMS))], [found[f"{term}_uv"] for term in TERMS], width,
                 label=f"{corner}, total {found['total_uv']:.0f} uV")
    axis.set_xticks([k + 0.4 - width / 2 for k in range(len(TERMS))])
    axis.set_xticklabels([term.replace("_", " ") for term in TERMS], fontsize=8)
    axis.set_ylabel("uV rms at the bus", fontsize=8)
    axis.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(arguments):
    if len(arguments) >= 2 and arguments[0] == "timing":
        timing(arguments[1])
    elif len(arguments) >= 3 and arguments[0] == "noise":
        runs = [argument.split("=", 1) for argument in arguments[2:]]
        if not all(len(run) == 2 for run in runs):
            raise MeasureError("give each noise run as CORNER=FOLDER")
        noise(arguments[1], runs)
    else:
        raise MeasureError("usage: timing TARGET | noise TARGET CORNER=FOLDER ...")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"datasheet_figures: {error}")
