"""Global sample with 1, 2, 4, 8 and 16 real rows selected, and with one row and the lumped other rows selected.

Each case is one frame from an operating point inside the global sample: the rows named selected share the
column load while C2 is sampled, the other rows stay deselected on the bus, and the first row is then read
alone. The printed shift is its dark read at the bus, COL at SHS less COL at SHR, against the one-row case.
The deck holds the pixel, col_load, column_bias and array_bias, the bus capacitor of the array bench and cin on
a node held at VREF, as with the stage in reset; there is no CDS stage and no other column.

    python3 rows.py --corner tt
    python3 rows.py --corner ss_hot --pixel old_pixel.spice --bus 38
"""

import argparse
import re
import subprocess
import tempfile
from pathlib import Path

from kit import ROOT, header

ROWS = 1024
BRIGHT = 1.6e-15
FULL_SWING = 0.6


def bus_side():
    text = (ROOT / "benches" / "array.spice").read_text()
    return float(re.search(r"^\.param bus_side=([0-9.]+)", text, re.M)[1])


def deck(corner, pixel, bus, real, lumped_selected, charge=0.0):
    spice = ROOT / "spice"
    lines = [f"* global sample, {real} real rows", header(corner), ".option method=gear gmin=1e-14",
             f".include {pixel}"]
    lines += [f".include {spice / name}.spice" for name in ("col_load", "column_bias", "array_bias")]
    lines += [
        "vvdda vdda 0 {vdd}", "vbsup bsup 0 {vdd + 1}", "ibias bsup ibias_pin 10u",
        "xbias vdda 0 ibias_pin vbn vbnc vref vtl vtm vth array_bias",
        "xcolumn_bias vdda 0 vbn vbnc pc_en pc ib_ota 0 ib_cmp column_bias",
        "vib_ota ib_ota 0 1.5",
        "xload vdda 0 col vbn vbnc col_load",
        "xcin col inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=4 mult=4",
        "rinn inn vref 10k",
        f"xbus col 0 sky130_fd_pr__cap_mim_m3_1 w={bus} l={bus}",
        "vrst rst_s 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 4.2u 0 4.21u {vdd})", "rrst rst_s rst 1k",
        "vpc pc_s 0 pwl(0 0 10n 0 20n {vdd} 4.1u {vdd} 4.11u 0)", "rpc pc_s pc_en 1k",
        "vs1 s1_s 0 pwl(0 0 4u 0 4.01u {vdd})", "rs1 s1_s s1_n 1k",
        "vs2n s2n_s 0 pwl(0 0 2u 0 2.01u {vdd} 6.8u {vdd} 6.81u 0)", "rs2n s2n_s s2_n 1k",
        "vs2 s2_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 6.8u 0 6.81u {vdd})", "rs2 s2_s s2 1k",
        "vrs rs_s 0 pwl(0 0 4.2u 0 4.21u {vdd} 5u {vdd} 5.01u 0 9.9u 0 9.91u {vdd})", "rrs rs_s rs_n 1k",
        "vother_s2n other_s2n_s 0 pwl(0 0 2u 0 2.01u {vdd})", "rother_s2n other_s2n_s other_s2_n 1k",
        "vother_s2 other_s2_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)", "rother_s2 other_s2_s other_s2 1k",
        "vselected selected_s 0 pwl(0 0 4.2u 0 4.21u {vdd})", "rselected selected_s selected 1k",
        "vdeselected deselected_s 0 {vdd}", "rdeselected deselected_s deselected 1k",
        f"ipd fd 0 pwl(0 0 2.2u 0 2.21u {charge / 1e-6} 3.2u {charge / 1e-6} 3.21u 0)",
        "xrow vdda 0 fd rst s1_n s2_n s2 pc rs_n col pixel",
    ]
    for row in range(1, real):
        lines.append(f"xother{row} vdda 0 fd{row} rst s1_n other_s2_n other_s2 pc selected col pixel")
    rest = "selected" if lumped_selected else "deselected"
    lines.append(f"xrows vdda 0 fd_rows rst s1_n other_s2_n other_s2 pc {rest} col pixel copies={ROWS - real}")
    lines += [".control", "set num_threads=1", "save v(col) v(fd) v(xrow.sample) v(xrow.c2)", "tran 5n 10u 0 20n"]
    for name, node, time in (("col_shr", "v(col)", 6.7), ("col_shs", "v(col)", 9.85), ("c2_shr", "v(xrow.c2)", 6.7),
                             ("c2_shs", "v(xrow.c2)", 9.85), ("fd_rst", "v(fd)", 2.1), ("fd_sig", "v(fd)", 3.9),
                             ("sf1_rst", "v(xrow.sample)", 2.1), ("sf1_sig", "v(xrow.sample)", 3.9), ("col_sample", "v(col)", 1.9)):
        lines.append(f"meas tran {name} find {node} at={time}u")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text):
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "rows.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "rows.sp"], cwd=work, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M))
    if len(found) < 9:
        raise SystemExit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: float(value) for name, value in found.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pixel", default=str(ROOT / "spice" / "pixel.spice"))
    parser.add_argument("--bus", type=float, default=bus_side())
    args = parser.parse_args()
    pixel = Path(args.pixel).resolve()

    bright = run(deck(args.corner, pixel, args.bus, 1, False, BRIGHT))
    gsf1 = (bright["sf1_sig"] - bright["sf1_rst"]) / (bright["fd_sig"] - bright["fd_rst"])
    gsf2 = (bright["col_shs"] - bright["col_shr"]) / (bright["c2_shs"] - bright["c2_shr"])
    full_scale = 0.5 * gsf1 * gsf2 * FULL_SWING
    print(f"{args.corner}: full scale at the bus {full_scale * 1e3:.1f} mV (Gsf1 {gsf1:.3f}, Gsf2 {gsf2:.3f})")

    cases = [(real, False) for real in (1, 2, 4, 8, 16)] + [(1, True)]
    reference = None
    for real, lumped in cases:
        value = run(deck(args.corner, pixel, args.bus, real, lumped))
        dark = value["col_shs"] - value["col_shr"]
        reference = dark if reference is None else reference
        label = f"1 + {ROWS - 1} lumped" if lumped else f"{real} real"
        shift = dark - reference
        print(f"{label:>16}: dark read {dark * 1e3:7.3f} mV, shift {shift * 1e3:7.3f} mV, "
              f"{shift / full_scale * 100:6.3f} % of FS, COL {value['col_sample']:.3f} V in the sample, "
              f"{value['col_shr']:.3f} V at SHR")


if __name__ == "__main__":
    main()
