"""The model bench: block runs for the model's parameters, the model in Icarus and the transistors at five levels.

Each block run is an ngspice deck of model/ or benches/ composed with signoff's header and netlist of the
corner. The parameters go to params.txt in the run folder, the model runs model/levels_tb.sv at the five
floating-diffusion levels of the transistor run, and the worst difference at OUT is the figure error_mv.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import cmp_offset, noise
from measure.common import MeasureError, emit, values

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PIXEL_FRAMES = 4
CDS_ROWS = 6
LEVELS = 5
MID_CODE = 31.5
CODE = 32
BUS = 4e-12


def compose(deck, netlist_path, header_path, params=None):
    """The deck with the corner's header and netlist, its own includes of listed cells dropped, others inlined."""
    listed = set(name.lower() for name in SUBCKT.findall(Path(netlist_path).read_text()))
    if not listed:
        raise MeasureError(f"{netlist_path} defines no subcircuit")

    def inline(path, seen):
        text = []
        for line in path.read_text().splitlines()[1 if not seen else 0:]:
            match = INCLUDE.match(line)
            if not match:
                text.append(line)
                continue
            target = (path.parent / match[1]).resolve()
            if not target.exists():
                raise MeasureError(f"{path} includes {match[1]}, which is missing")
            defined = set(name.lower() for name in SUBCKT.findall(target.read_text()))
            if defined and defined <= listed:
                continue
            if target not in seen:
                text.extend(inline(target, seen | {target}))
        return text

    deck = Path(deck)
    title = deck.read_text().splitlines()[0]
    lines = [title, f".include {header_path}", f".include {netlist_path}"]
    lines += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    lines += inline(deck, set())
    return "\n".join(lines) + "\n"


def simulate(name, deck, params=None):
    """Runs one composed deck in its own folder; the printed values and the folder."""
    header, netlist, base = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and base):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    work = Path(base) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(compose(ROOT / deck, netlist, header, params))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"the {name} run failed; see {work / 'run.log'}")
    return result.stdout, work


def quadratic(x, y, centre):
    """Value, slope and curvature of a least-squares parabola about the centre."""
    curvature, slope, value = np.polyfit(np.asarray(x) - centre, np.asarray(y), 2)
    return float(value), float(slope), float(curvature)


def pixel_parameters(found):
    frames = range(PIXEL_FRAMES)
    get = lambda name: np.array([found[f"{name}{k}"] for k in frames])
    fd_rst, fd_sig, v1, v2, vb = get("fd_rst"), get("fd_sig"), get("v1_"), get("v2_"), get("vb")
    col_shr, col_shs, col_idle, settled = get("col_shr"), get("col_shs"), get("col_idle"), get("settled")
    if np.ptp(fd_sig) < 0.3:
        raise MeasureError(f"the pixel frames span only {np.ptp(fd_sig):.3g} V at the floating diffusion")
    result = {}
    centre = float(np.mean(fd_rst))
    out, gain, curvature = quadratic(fd_sig, v1, centre)
    result |= {"sf1_in_v": centre, "sf1_out_v": out, "sf1_gain": gain, "sf1_curvature": curvature}
    sf1 = lambda gate: out + gain * (gate - centre) + curvature * (gate - centre) ** 2
    result["s2_open_mv"] = float(np.mean(v2 - sf1(fd_rst))) * 1e3
    share, step = np.polyfit(v1 - v2, vb - v2, 1)
    result |= {"share": float(share), "share_step_mv": float(step) * 1e3}
    centre = float(np.mean(v2))
    out, gain, curvature = quadratic(np.concatenate([v2, vb]), np.concatenate([col_shr, col_shs]), centre)
    result |= {"sf2_in_v": centre, "sf2_out_v": out, "sf2_gain": gain, "sf2_curvature": curvature}
    # the brightest frame's time to settle within 1 % of its step after S2 closes, as one time constant
    last = PIXEL_FRAMES - 1
    since = settled[last] - (10 * last + 6.8) * 1e-6
    if not 0 < since < 3e-6:
        raise MeasureError(f"the bus settles {since * 1e9:.3g} ns after S2 closes")
    result["bus_tau_ns"] = since / math.log(100) * 1e9
    result["col_idle_v"] = float(np.mean(col_idle))
    return result


def cds_parameters(found):
    rows = range(1, CDS_ROWS + 1)
    out = {k: found[f"out{k}"] - found[f"vref{k}"] for k in rows}
    step = {k: found[f"col_shs{k}"] - found[f"col_shr{k}"] for k in rows}
    if abs(step[3]) < 0.2:
        raise MeasureError(f"the largest bus step is only {step[3]:.3g} V")
    gcol = float(np.polyfit([step[1], step[2], step[3]], [out[1], out[2], out[3]], 1)[0])
    if not -5 < gcol < -3:
        raise MeasureError(f"the stage's gain is {gcol:.3g}, not near -4")
    bus = lambda k: (out[k] - gcol * step[k]) / -gcol * 1e3
    lsb = (bus(4) - bus(5)) / 63
    return {"vref_v": found["vref1"], "gcol": gcol, "lsb_mv": lsb, "offset_mv": bus(1) + lsb * (CODE - MID_CODE),
            "half_mv": bus(6) - bus(1)}


def comparator_parameters(text):
    trials = {side: [] for side in cmp_offset.SIDES}
    found = cmp_offset.printed(text)
    for name, value in found.items():
        match = cmp_offset.TRIAL.match(name)
        if match and match[3] == "mv":
            side, index = match[1], match[2]
            trials[side].append((value, cmp_offset.decision(name, found[f"{side}_trial{index}_decision"])))
    thresholds = [cmp_offset.threshold(trials[side], side)[0] for side in cmp_offset.SIDES]
    return {"cmp_offset_mv": float(np.mean(thresholds))}


def decision_noise(work, text):
    """Each decision's noise at the bus: the read estimate's column terms, with the bus as the load alone.

    The row is deselected in calibration, so the pixel drops out and the load alone holds the bus, whose kT/C
    at SHR and SHS stands for the bus term; the comparator takes OUT itself, so the next stage's sampling drops
    out too. The comparator's own noise is not in the estimate.
    """
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    spectra = {name: noise.read_spectrum(work / f"{name}_psd.txt") for name in noise.SPECTRA}
    parts = noise.contributions(spectra, float(temp), values(text, ["gsf2"])["gsf2"])
    bus = 2 * noise.BOLTZMANN * (float(temp) + 273.15) / BUS
    variance = bus + sum(parts[name] for name in ("ota", "reset_switch", "vref", "vt"))
    return {"noise_uv": math.sqrt(variance) * 1e6}


def run_model(params, levels, work):
    """OUT of the model at each level, from Icarus."""
    (work / "params.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in params.items()))
    (work / "levels.txt").write_text("".join(f"{reset:.9g} {signal:.9g}\n" for reset, signal in levels))
    binary = work / "levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/column_model.sv"),
                    str(ROOT / "model/levels_tb.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={work / 'params.txt'}",
                             f"+levels={work / 'levels.txt'}"], capture_output=True, text=True)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model run failed; see {work / 'model.log'}")
    return [values(result.stdout, [f"out{k}"])[f"out{k}"] for k in range(len(levels))]


def figures(model_out, transistor_out):
    if len(model_out) != len(transistor_out) or len(model_out) < LEVELS:
        raise MeasureError(f"{len(model_out)} model levels against {len(transistor_out)} transistor levels")
    errors = [(model - transistor) * 1e3 for model, transistor in zip(model_out, transistor_out)]
    result = {f"level{k}_error_mv": error for k, error in enumerate(errors)}
    result["error_mv"] = max(abs(error) for error in errors)
    return result


def main():
    params = {}
    text, _ = simulate("pixel", "model/pixel.sp")
    names = [f"{name}{k}" for k in range(PIXEL_FRAMES)
             for name in ("fd_rst", "fd_sig", "v1_", "v2_", "vb", "col_shr", "col_shs", "col_idle", "settled")]
    params |= pixel_parameters(values(text, names))

    level = float(np.mean([values(text, [f"col_shr{k}"])[f"col_shr{k}"] for k in range(PIXEL_FRAMES)]))
    text, _ = simulate("cds", "model/cds.sp", {"col_level": level})
    names = [f"{name}{k}" for k in range(1, CDS_ROWS + 1) for name in ("col_shr", "col_shs", "out", "vref")]
    params |= cds_parameters(values(text, names))

    text, _ = simulate("comparator", "benches/cmp_offset.sp")
    params |= comparator_parameters(text)

    text, work = simulate("noise", "benches/noise.sp")
    params |= decision_noise(work, text)

    text, work = simulate("levels", "model/levels.sp")
    names = [f"{name}{k}" for k in range(LEVELS) for name in ("fd_rst", "fd_sig", "out")]
    found = values(text, names)
    levels = [(found[f"fd_rst{k}"], found[f"fd_sig{k}"]) for k in range(LEVELS)]
    transistor_out = [found[f"out{k}"] for k in range(LEVELS)]

    model_out = run_model(params, levels, Path(os.environ["SIGNOFF_DIR"]))
    for name, value in figures(model_out, transistor_out).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError) as error:
        sys.exit(f"model: {error}")
