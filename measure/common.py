"""Reading what a bench wrote, and printing figures as 'name = number'."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?$")


class MeasureError(Exception):
    """An input is missing or garbled, so no figure can be given."""


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def values(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    result = {name: found[name.lower()] for name in names}
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"not finite: {', '.join(bad)}")
    return result


def log_values(names, log="run.log"):
    path = folder() / log
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    return values(path.read_text(errors="replace"), names)


def table(path, columns, least_rows, what):
    """The numbers of a wrdata file with vector names: one header line, then rows of this many columns."""
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[1] != columns or len(data) < least_rows or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} is not {what}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise")
    return data


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def post(bench, figures, names):
    """A bench's post step: the figures of what its deck printed, or an exit naming what was missing."""
    try:
        for name, value in figures(log_values(names)).items():
            emit(name, value)
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
