"""The calibration logic's Icarus benches, each compiled and run in its own folder, and the count it ends with.

The bench around the model runs on a copy of the parameter file with the decision noise set to zero, written
into the run folder, so that every answer it checks is exact.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .common import LINE, MeasureError, emit

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "bench": (["rtl/col_cal.sv", "model/column_model.sv", "benches/col_cal_bench.sv"], "failures"),
    "reset": (["rtl/col_cal.sv", "benches/col_cal_reset.sv"], "unknown_outputs"),
}


def count(text, name):
    """The count that a bench prints once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines of '{name} = N' in the bench's output, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise MeasureError(f"garbled line: {lines[0]!r}")
    return int(match[1])


def quiet_parameters(source, target):
    """A copy of the model's parameter file with noise_uv = 0."""
    if not source.is_file():
        raise MeasureError(f"no parameter file {source}")
    lines = source.read_text().splitlines()
    noise = [k for k, line in enumerate(lines) if re.match(r"\s*noise_uv\s*=", line)]
    if len(noise) != 1:
        raise MeasureError(f"{source} sets noise_uv {len(noise)} times, not once")
    lines[noise[0]] = "noise_uv = 0  # set to zero for the logic bench"
    target.write_text("\n".join(lines) + "\n")


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{command[0]}: {error}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise MeasureError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def measure(which, folder, params=None):
    """Compile and run one bench in folder; returns its printout and its count."""
    sources, name = BENCHES[which]
    folder.mkdir(parents=True, exist_ok=True)
    binary = f"col_cal_{which}.vvp"
    run(["iverilog", "-g2012", "-o", binary, *[str(ROOT / source) for source in sources]], folder, "compile.log")
    arguments = []
    if which == "bench":
        quiet_parameters(Path(params).resolve(), folder / "params_quiet.txt")
        arguments = ["+model_params=params_quiet.txt"]
    output = run(["vvp", "-n", binary, *arguments], folder, f"{which}.log")
    return output, count(output, name)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic")
    parser.add_argument("which", choices=sorted(BENCHES))
    parser.add_argument("--params", default="model/params_tt.txt", help="the model's parameter file")
    parser.add_argument("--folder", help="where to compile and run; $SIGNOFF_DIR by default")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"logic_{arguments.which}")
    output, value = measure(arguments.which, folder, arguments.params)
    for line in output.splitlines():
        if not LINE.match(line) and "$finish called" not in line:
            print(line)
    emit(BENCHES[arguments.which][1], value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")
