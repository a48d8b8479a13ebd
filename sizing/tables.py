"""gm/ID tables of the kit's devices, generated in ngspice at one corner.

Each device is swept in Vgs at a fixed Vds and source-bulk voltage, W = 10 um, for the lengths the blocks use.
The tables go to build/tables/CORNER/DEVICE.csv and are build outputs.
"""

import argparse
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from kit import ROOT, header

WIDTH = 10.0

# name: (polarity, lengths in um, vds, vsb, highest |vgs|)
DEVICES = {
    "nfet_05v0_nvt": ("n", [0.9, 1.0, 2.0, 4.0], 1.0, 1.5, 3.0),
    "nfet_g5v0d10v5": ("n", [0.5, 1.0, 2.0, 4.0], 1.0, 0.0, 3.0),
    "pfet_g5v0d10v5": ("p", [0.5, 1.0, 2.0, 4.0], 1.0, 0.0, 3.0),
    "nfet_01v8": ("n", [0.15, 0.5, 1.0], 0.9, 0.0, 1.8),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0], 0.9, 0.0, 1.8),
}
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "vth"]


def deck(device, length, corner):
    polarity, _, vds, vsb, top = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    area = 0.29 * WIDTH
    probe = f"@m.xm.msky130_fd_pr__{device}"
    return "\n".join([
        f"* gm/id table {device} l={length}",
        header(corner),
        f"vd d 0 {sign * (vds + vsb)}",
        "vg g 0 0",
        f"vs s 0 {sign * vsb}",
        f"xm d g s 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(g) v(s) {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]",
        f"dc vg {sign * vsb} {sign * (top + vsb)} {sign * 0.01}",
        f"let vgs = abs(v(g) - v(s))",
        f"wrdata table.txt vgs {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]",
        ".endc",
        ".end",
    ])


def generate(corner, devices=None):
    folder = ROOT / "build" / "tables" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices or DEVICES:
        rows = []
        for length in DEVICES[device][1]:
            with tempfile.TemporaryDirectory() as work:
                (Path(work) / "table.sp").write_text(deck(device, length, corner))
                done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=work, capture_output=True, text=True)
                path = Path(work) / "table.txt"
                if done.returncode or not path.exists():
                    raise RuntimeError(f"ngspice failed on {device} l={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
                data = np.loadtxt(path, skiprows=1)
            block = np.column_stack([np.full(len(data), length), np.abs(data[:, 1:])])
            rows.append(block)
        table = np.vstack(rows)
        np.savetxt(folder / f"{device}.csv", table, delimiter=",", header="l," + ",".join(COLUMNS), comments="")
    return folder


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("devices", nargs="*")
    arguments = parser.parse_args()
    print(generate(arguments.corner, arguments.devices))
