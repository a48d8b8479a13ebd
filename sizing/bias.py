"""Sizes of col_load and bias from the gm/ID tables at tt."""

from gmid import Device

CORNER = "tt"
IBIAS = 10e-6

# every NMOS mirror copy is built from one unit stack, so ratios are counts of identical instances
UNIT = 1.25e-6
LOAD_UNITS = 8
OTA_UNITS = 2
COMPARATOR_UNITS = 2
REFERENCE_UNITS = 1

# PMOS mirror unit, half the NMOS unit, so the PC replica can run at 0.625 uA
PMOS_UNIT = UNIT / 2
PMOS_REFERENCE_UNITS = 2
VREF_UNITS = 4
LADDER_UNITS = 4
PC_UNITS = 0.5

PC_LOAD_CURRENT = 1e-6
PC_LOAD_WIDTH = 1.4
PC_LOAD_LENGTH = 8.0

# res_high_po body: 325 ohm/sq at tt, one head of about 345.8 ohm um / (w + 0.156)
SHEET = 325.0
HEAD = 345.8
RESISTOR_WIDTH = 0.69
CAP_DENSITY = 2e-15
CAP_GROW = 0.15


def round_width(width, step=0.01):
    return round(round(width / step) * step, 2)


def resistor_length(ohms, width=RESISTOR_WIDTH):
    body = ohms - HEAD / (width + 0.156)
    return round(body * width / SHEET - 0.247, 1)


def cap_side(farads):
    return round((farads / CAP_DENSITY) ** 0.5 - CAP_GROW, 2)


def diffusion(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def sizes():
    nmos = Device("nfet_g5v0d10v5", CORNER)
    pmos = Device("pfet_g5v0d10v5", CORNER)
    result = {}

    # mirror unit at L = 2 for matching and 900 gm/gds, gm/ID 12 keeps vdsat near 0.15 V for the 0.5 V compliance
    mirror = nmos.at_gmid(2.0, 12)
    result["mirror"] = (round_width(UNIT / mirror["id_per_um"], 0.05), 2.0, mirror["vgs"])

    # cascode unit at L = 1 and gm/ID 13, low vdsat on top of the mirror device
    cascode = nmos.at_gmid(1.0, 13)
    result["cascode"] = (round_width(UNIT / cascode["id_per_um"], 0.05), 1.0, cascode["vgs"])

    # cascode bias: I x R lifts VBNC above VBN so the mirror drain sits near 0.3 V (body effect on the cascode adds about 0.1 V)
    result["cascode_resistor"] = (RESISTOR_WIDTH, resistor_length(40e3), 40e3)

    # IBIAS and VBNC are separate ports, so a short leg sits between them
    result["pin_resistor"] = (RESISTOR_WIDTH, resistor_length(10e3), 10e3)

    # PMOS mirror at L = 4 and gm/ID 8 for matching, Vsg about 1.25 V leaves 1.7 V for the outputs
    pmos_unit = pmos.at_gmid(4.0, 8)
    result["pmos_unit"] = (round_width(PMOS_UNIT / pmos_unit["id_per_um"], 0.05), 4.0, pmos_unit["vgs"])

    # VREF diode: 2.5 uA at gm/ID 10.9 gives about 0.94 V and gm near 27 uS; sized at L = 4 and built at
    # twice the width and length for less 1/f noise
    vref_current = VREF_UNITS * PMOS_UNIT
    vref = nmos.at_gmid(4.0, 10.9)
    result["vref_diode"] = (round_width(2 * vref_current / vref["id_per_um"], 0.1), 8.0, vref["vgs"])

    # VREF decoupling: 7.5 pF, 0.3 us against the diode, so a row-start kick is gone by SHR
    result["vref_cap_side"] = cap_side(7.5e-12)
    result["vref_tau_ns"] = 7.5e-12 / (11 * vref_current) * 1e9

    # mirror gate filter: the reference branch's noise is mirrored with a gain of two into VREF, so the
    # PMOS outputs take their gate through 190 kohm and 4 pF (0.76 us); the cap is small because the
    # 1.25 uA reference must slew it at power-up.
    result["gate_filter"] = (0.35, resistor_length(190e3, 0.35), 190e3)
    result["gate_cap_side"] = cap_side(4e-12)

    # ladder: 2.5 uA, two 15 kohm legs give 75 mV; its diode at gm/ID 20 makes 20 kohm against the taps
    # 15 pF, so the common mode recovers from the bus step at a row start in about 0.4 us; VTL sits near 0.76 V
    ladder_current = LADDER_UNITS * PMOS_UNIT
    ladder = nmos.at_gmid(1.0, 20)
    result["ladder_diode"] = (round_width(ladder_current / ladder["id_per_um"], 0.05), 1.0, ladder["vgs"])
    leg = 0.075 / 2 / ladder_current
    result["ladder_leg"] = (RESISTOR_WIDTH, resistor_length(leg), leg)

    # PC replica: always on at half a PMOS unit, at the load's length; its width is set for 1.0 uA in the
    # load at tt (the narrow replica and the load's higher drain make the plain ratio about 20 % high).
    # its 5 pF holds the line's charge sharing at PC_EN to about 0.4 % and filters the mirror noise.
    replica_current = PC_UNITS * PMOS_UNIT
    pc_load = nmos.at_gmid(4.0, 5.5)
    result["pc_load"] = (PC_LOAD_WIDTH, PC_LOAD_LENGTH, pc_load["vgs"])
    result["pc_source"] = (round_width(result["pmos_unit"][0] * PC_UNITS, 0.05), 4.0, None)
    result["pc_replica"] = (0.55, PC_LOAD_LENGTH, PC_LOAD_WIDTH * replica_current / PC_LOAD_CURRENT)
    result["pc_cap_side"] = cap_side(5e-12)

    # comparator gate switch in the mirror sources: wide, so its 2.5 uA drops about 1 mV
    result["comparator_switch"] = (10.0, 0.5, None)

    result["decoupling_side"] = cap_side(5e-12)
    result["supply_ua"] = (PMOS_REFERENCE_UNITS + VREF_UNITS + LADDER_UNITS + PC_UNITS) * PMOS_UNIT * 1e6
    return result


if __name__ == "__main__":
    for name, value in sizes().items():
        if isinstance(value, tuple):
            width, length, extra = value
            note = f"  ({extra:.3g})" if extra is not None else ""
            print(f"{name:20s} w={width} l={length}{note}")
        else:
            print(f"{name:20s} {value:.3g}")
