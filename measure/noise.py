"""Read noise at the bus, an estimate: integrated .noise of each phase with its CDS weight, plus kT/C.

ngspice has no periodic noise analysis, so each phase is a .noise run with the switches in their DC state,
integrated over the whole band, and the sampled capacitors add kT/C. Where a switch's own thermal noise is
also in a .noise run, kT/C counts it twice, which errs high.
"""

import math
import os
import sys

from .common import MeasureError, emit, log_values

BOLTZMANN = 1.380649e-23
C1 = C2 = 100e-15
CIN, CF, CTRIM, CNEXT = 400e-15, 100e-15, 65 * 2.65e-15, 1e-12
RAW = ["n_c1_v2", "n_col_v2", "n_inn_rst_v2", "n_out_amp_v2", "n_vref_v2", "n_vtm_v2"]


def contributions(raw, temp_c):
    bad = [name for name, value in raw.items() if not value >= 0]
    if bad:
        raise MeasureError(f"negative or undefined integrated noise: {', '.join(bad)}")
    kt = BOLTZMANN * (temp_c + 273.15)
    gain = CIN / CF
    inn = CIN + CF + CTRIM
    return {
        # (V1 - V2) / 2 at SF2's gate; SF2's gain is taken as 1, which errs high
        "pixel": 2 * (raw["n_c1_v2"] + kt / C1) / 4,
        # the bus is sampled at SHR and at SHS
        "bus": 2 * raw["n_col_v2"],
        # the charge frozen on INN at SHR reaches OUT through Cf, so the bus sees it times (Cin+Cf+Ctrim)/Cin
        "reset": (raw["n_inn_rst_v2"] + kt / inn) * (inn / CIN) ** 2,
        "amplify": raw["n_out_amp_v2"] / gain ** 2,
        "output": kt / CNEXT / gain ** 2,
        # OUT carries 5 VREF(SHS) - 4 VREF(SHR); the trim's bottom plates move from VTM to VTH or VTL
        "vref": (25 + 16) * raw["n_vref_v2"] / gain ** 2,
        "vt": 2 * (CTRIM / CF) ** 2 * raw["n_vtm_v2"] / gain ** 2,
    }


def figures(raw, temp_c):
    parts = contributions(raw, temp_c)
    result = {"total_uv": math.sqrt(sum(parts.values())) * 1e6}
    result |= {f"{name}_uv": math.sqrt(value) * 1e6 for name, value in parts.items()}
    return result


def main():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    for name, value in figures(log_values(RAW), float(temp)).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
