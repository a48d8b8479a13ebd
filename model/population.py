"""The offset population through the power-up calibration in the model, and the signal ramp through the model.

    python3 -m model.population PARAMS --offset-sigma-mv S --cmp-sigma-mv C --out FOLDER

writes FOLDER/population.txt (each sample), FOLDER/ramp.txt (the transfer curve), prints the figures and draws
doc/offset_histogram.png and doc/transfer.png.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, emit

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = re.compile(r"^sample (\d+) untrimmed_mv (\S+) cmp_mv (\S+) code (\d+) trimmed_mv (\S+)$")
POPULATION = 200
COLUMNS = 1024
FULL_SWING = 0.6
RAMP_STEPS = 61


def simulate(bench, sources, arguments, work):
    binary = work / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"{bench} failed: {(result.stdout + result.stderr)[-400:]}")
    return result.stdout


def samples(text, expected):
    """Rows of (untrimmed, comparator, code, trimmed) for each sample, in order."""
    rows = [SAMPLE.match(line) for line in text.splitlines() if line.startswith("sample ")]
    if len(rows) != expected or not all(rows):
        raise MeasureError(f"{len(rows)} readable samples of {expected}")
    if [int(row[1]) for row in rows] != list(range(expected)):
        raise MeasureError("the samples are out of order")
    return np.array([[float(row[2]), float(row[3]), float(row[4]), float(row[5])] for row in rows])


def population_figures(population, columns, lsb_mv):
    trimmed, worst = population[:, 3], np.abs(columns[:, 3])
    return {"trimmed_sigma_mv": float(np.std(trimmed)), "trimmed_mean_mv": float(np.mean(trimmed)),
            "trimmed_worst_of_200_mv": float(np.max(np.abs(trimmed))), "worst_of_1024_mv": float(np.max(worst)),
            "beyond_half_lsb_of_1024": float(np.sum(worst > lsb_mv / 2)),
            "codes_min": float(np.min(population[:, 2])), "codes_max": float(np.max(population[:, 2]))}


def ramp_figures(swing, output):
    slope, intercept = np.polyfit(swing, output, 1)
    full_scale = abs(slope * FULL_SWING)
    deviation = output - (slope * swing + intercept)
    return {"ramp_fs_v": float(full_scale), "ramp_deviation_pct": float(np.max(np.abs(deviation)) / full_scale * 100)}, deviation


def parameter(path, name):
    match = re.search(rf"^{name} = (\S+)", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{path} has no {name}")
    return float(match[1])


def plots(population, swing, output, deviation, full_scale, lsb_mv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 2.8), dpi=100)
    left.hist(population[:, 0], bins=24, color="0.75", label="before trim")
    left.hist(population[:, 3], bins=24, color="tab:blue", label="after trim")
    for edge in (-lsb_mv / 2, lsb_mv / 2):
        left.axvline(edge, color="0.3", linestyle=":", linewidth=1)
    left.set_xlabel("offset at the bus (mV)")
    left.set_ylabel("columns of 200")
    left.legend(fontsize=7, frameon=False)
    codes = population[:, 2].astype(int)
    span = np.arange(codes.min() - 1, codes.max() + 2)
    right.bar(span, [np.sum(codes == code) for code in span], color="tab:blue")
    right.set_xlabel("trim code")
    right.set_ylabel("columns of 200")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/offset_histogram.png")
    plt.close(figure)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.0), dpi=100, sharex=True)
    top.plot(swing, output, color="tab:blue")
    top.set_ylabel("OUT - VREF (V)")
    bottom.plot(swing, deviation / full_scale * 100, color="tab:blue")
    bottom.set_ylabel("from a line (% of FS)")
    bottom.set_xlabel("floating-diffusion swing (V)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/transfer.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--offset-sigma-mv", type=float, required=True)
    parser.add_argument("--cmp-sigma-mv", type=float, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    work = arguments.out
    work.mkdir(parents=True, exist_ok=True)
    common = [f"+model_params={Path(arguments.params).resolve()}", f"+offset_sigma_mv={arguments.offset_sigma_mv}",
              f"+cmp_sigma_mv={arguments.cmp_sigma_mv}"]
    sources = ["model/column_model.sv", "rtl/col_cal.sv", "model/population_tb.sv"]

    text = simulate("population", sources, common + [f"+samples={POPULATION}", "+seed=1", "+model_seed=1"], work)
    (work / "population.txt").write_text(text)
    population = samples(text, POPULATION)
    text = simulate("population", sources, common + [f"+samples={COLUMNS}", "+seed=2", "+model_seed=2"], work)
    (work / "columns.txt").write_text(text)
    columns = samples(text, COLUMNS)
    lsb_mv = parameter(arguments.params, "lsb_mv")

    reset = parameter(arguments.params, "sf1_in_v")
    swing = np.linspace(0, FULL_SWING, RAMP_STEPS)
    (work / "ramp_levels.txt").write_text("".join(f"{reset:.9g} {reset - step:.9g}\n" for step in swing))
    text = simulate("ramp", ["model/column_model.sv", "model/levels_tb.sv"],
                    [f"+model_params={Path(arguments.params).resolve()}", f"+levels={work / 'ramp_levels.txt'}"], work)
    (work / "ramp.txt").write_text(text)
    found = dict(re.findall(r"^out(\d+) = (\S+)$", text, re.MULTILINE))
    if len(found) != RAMP_STEPS:
        raise MeasureError(f"{len(found)} ramp levels of {RAMP_STEPS}")
    vref = parameter(arguments.params, "vref_v")
    output = np.array([float(found[str(k)]) for k in range(RAMP_STEPS)]) - vref

    result = population_figures(population, columns, lsb_mv)
    ramp, deviation = ramp_figures(swing, output)
    for name, value in (result | ramp).items():
        emit(name, value)
    plots(population, swing, output, deviation, ramp["ramp_fs_v"], lsb_mv)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError) as error:
        sys.exit(f"population: {error}")
