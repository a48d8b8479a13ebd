"""Spread of a bench's figures over the mismatch samples of one `signoff sim --samples N` run.

Each sample's folder holds the post step's output (post.log) with its figures as 'name = number'. The mean, the
standard deviation and the worst magnitude of each named figure are printed, with the sample count.
"""

import math
import sys
from pathlib import Path

from .common import MeasureError, values


def collect(folder, names):
    runs = sorted(Path(folder).glob("*_sample_*/post.log"))
    if len(runs) < 2:
        raise MeasureError(f"{folder} holds {len(runs)} sample runs, too few for a spread")
    return [values(run.read_text(errors="replace"), names) for run in runs]


def spread(samples, name):
    data = [sample[name] for sample in samples]
    mean = sum(data) / len(data)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in data) / (len(data) - 1))
    return {"mean": mean, "sigma": sigma, "worst": max(data, key=abs)}


def main(arguments):
    if len(arguments) < 2:
        raise MeasureError("usage: python3 -m measure.spread RUN_FOLDER FIGURE [FIGURE ...]")
    folder, names = arguments[0], arguments[1:]
    samples = collect(folder, names)
    print(f"samples = {len(samples)}")
    for name in names:
        for statistic, value in spread(samples, name).items():
            print(f"{name}_{statistic} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"spread: {error}")
