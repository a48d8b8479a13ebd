"""Sizes of col_load, column_bias and array_bias from the gm/ID tables at tt."""

from gmid import Device

CORNER = "tt"
IBIAS = 10e-6
COLUMNS = 1024

# every NMOS mirror copy is built from one unit stack, so ratios are counts of identical units
UNIT = 1.25e-6
LOAD_UNITS = 8
OTA_UNITS = 2
COMPARATOR_UNITS = 2
MASTER_UNITS = 320

# array_bias's PMOS unit at 2.5 uA; four of them take the 10 uA reference
PMOS_UNIT = 2.5e-6
MASTER_PMOS_UNITS = 160
VREF_UNITS = 400
LADDER_UNITS = 100
VTL_UNITS = 400

PC_LOAD_CURRENT = 1e-6
PC_LOAD_WIDTH = 1.4
PC_LOAD_LENGTH = 8.0
PC_FOLLOWER_UNITS = 16

# res_high_po body: 325 ohm/sq at tt, one head of about 345.8 ohm um / (w + 0.156)
SHEET = 325.0
HEAD = 345.8
CAP_DENSITY = 2e-15
CAP_GROW = 0.15


def round_width(width, step=0.01):
    return round(round(width / step) * step, 2)


def resistor_length(ohms, width):
    body = ohms - HEAD / (width + 0.156)
    return round(body * width / SHEET - 0.247, 2)


def cap_side(farads):
    return round((farads / CAP_DENSITY) ** 0.5 - CAP_GROW, 2)


def sizes():
    nmos = Device("nfet_g5v0d10v5", CORNER)
    pmos = Device("pfet_g5v0d10v5", CORNER)
    result = {}

    # mirror unit at L = 2 for matching, gm/ID 12 keeps vdsat near 0.15 V for the bus's 0.5 V compliance
    mirror = nmos.at_gmid(2.0, 12)
    result["mirror"] = (round_width(UNIT / mirror["id_per_um"], 0.05), 2.0, mirror["vgs"])

    # cascode unit at L = 1 and gm/ID 13; the bus load takes two at L = 0.5 (an eighth of the gate), because
    # every column's cascode kicks VBNC at the row start
    cascode = nmos.at_gmid(1.0, 13)
    result["cascode"] = (round_width(UNIT / cascode["id_per_um"], 0.05), 1.0, cascode["vgs"])

    # master: 320 units at 400 uA, so VBN holds about 0.2 ohm x 1024 columns' row-start kicks; VBNC sits 0.45 V
    # above VBN through the lift resistor
    master_current = MASTER_UNITS * UNIT
    result["master_gm_ms"] = 12 * master_current * 1e3
    result["master_lift"] = (1.41, resistor_length(0.45 / master_current, 1.41), 0.45 / master_current)

    # array_bias's PMOS unit at L = 2 and gm/ID 8
    pmos_unit = pmos.at_gmid(2.0, 8)
    result["pmos_unit"] = (round_width(PMOS_UNIT / pmos_unit["id_per_um"], 0.05), 2.0, pmos_unit["vgs"])

    # VREF: a 1 mA diode at gm/ID 11, about 90 ohm, near 0.94 V; each unit is sized at L = 4 and built at twice
    # the width and length for less 1/f noise
    vref_current = VREF_UNITS * PMOS_UNIT
    vref = nmos.at_gmid(4.0, 11)
    result["vref_diode_unit"] = (round_width(2 * PMOS_UNIT / vref["id_per_um"], 0.1), 8.0, vref["vgs"])
    result["vref_ohm"] = 1 / (11 * vref_current)

    # trim ladder: 250 uA through two legs of 37.5 mV, into a 1.25 mA diode at gm/ID 20 (40 ohm)
    ladder_current = LADDER_UNITS * PMOS_UNIT
    leg = 0.0375 / ladder_current
    result["ladder_leg"] = (5.73, resistor_length(leg, 5.73), leg)
    ladder = nmos.at_gmid(1.0, 20)
    diode_current = (LADDER_UNITS + VTL_UNITS) * PMOS_UNIT
    result["ladder_diode_unit"] = (round_width(PMOS_UNIT / ladder["id_per_um"], 0.05), 1.0, ladder["vgs"])
    result["ladder_ohm"] = 1 / (20 * diode_current)

    # decoupling of the shared lines: 500 pF each, a 5 pF unit repeated 100 times
    result["decoupling_unit_side"] = cap_side(5e-12)

    # pc driver: a native follower of sixteen replica units; the replica load is 8 % wider than the pixel's,
    # whose drain sits near 2 V against the replica's 1.15 V
    pc_load = nmos.at_gmid(4.0, 5.5)
    result["pc_load"] = (PC_LOAD_WIDTH, PC_LOAD_LENGTH, pc_load["vgs"])
    result["pc_replica"] = (round_width(PC_LOAD_WIDTH * UNIT / PC_LOAD_CURRENT * 1.08), PC_LOAD_LENGTH, None)
    result["pc_follower_ua"] = PC_FOLLOWER_UNITS * UNIT * 1e6

    array_current = 2 * IBIAS + master_current
    array_current += vref_current + (LADDER_UNITS + VTL_UNITS) * PMOS_UNIT
    result["array_bias_ma"] = array_current * 1e3
    result["array_bias_share_ua"] = array_current / COLUMNS * 1e6
    return result


if __name__ == "__main__":
    for name, value in sizes().items():
        if isinstance(value, tuple):
            width, length, extra = value
            note = f"  ({extra:.3g})" if extra is not None else ""
            print(f"{name:20s} w={width} l={length}{note}")
        else:
            print(f"{name:20s} {value:.3g}")
