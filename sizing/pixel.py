"""Sizes of the pixel from the gm/ID tables at tt."""

import numpy as np

from gmid import Device

CORNER = "tt"
PC_CURRENT = 1e-6
BUS_CURRENT = 10e-6
CAP_DENSITY = 2e-15
CAP_GROW = 0.15
S1_KICK_RATIO = 1.4
C2_EXTRA = 3.4e-15


def gmid_at(device, length, id_per_um):
    """gm/ID at a current density, read on the strong-inversion side of the peak."""
    rows = device._curve(length)
    density = rows["id"] / 10.0
    ratio = rows["gm"] / rows["id"]
    useful = density > 1e-9
    order = np.argsort(density[useful])
    return float(np.interp(np.log(id_per_um), np.log(density[useful][order]), ratio[useful][order]))



def cap_side(farads):
    return round((farads / CAP_DENSITY) ** 0.5 - CAP_GROW, 2)


def sizes():
    native = Device("nfet_05v0_nvt", CORNER)
    nmos = Device("nfet_g5v0d10v5", CORNER)
    result = {}

    # reset: narrowest native at the shortest length, its overlap sets the kick on FD when RST falls
    result["reset"] = (0.42, 0.9, None)

    # SF1: wide and short, so 1 uA sits in weak inversion and the drop stays near 0.5 V at ss_cold
    width, length = 4.0, 0.9
    result["follower1"] = (width, length, gmid_at(native, length, PC_CURRENT / width))

    # PC load: its drain noise reaches C1 in the ratio of its gm to SF1's, so gm/ID 5.5, sized at L = 4 and
    # built at twice the width and length for less 1/f noise
    width = round(2 * nmos.width(4.0, 5.5, PC_CURRENT) / 0.2) * 0.2
    result["pc_load"] = (round(width, 1), 8.0, 5.5)

    # S1 at the narrowest allowed width: only the 0.5 um bin keeps overdrive at the bright end
    result["s1"] = (1.0, 0.5, None)

    # S1 opens into SF1, which cannot sink its charge, so C1 takes 1.4 to 1.6 times the kick per
    # micron that S2 puts on C2. S2 and its dummy are widened by the low end of that ratio, which
    # balances the dark read at ss_cold against ff_cold.
    result["s2"] = (round(1.0 * S1_KICK_RATIO, 2), 0.5, None)
    result["s2_dummy"] = result["s2"]

    # an always-off copy of the dummy on C2 balances the dummy's overlap and junction on C1
    result["c2_balance"] = result["s2"]

    # SF2: the 1023 deselected rows sit on the bus with their channels on, so SF2 is the smallest native, which
    # also holds the least channel charge for 10 uA (it goes as L^2 over the overdrive)
    width, length = 0.42, 0.9
    result["follower2"] = (width, length, gmid_at(native, length, BUS_CURRENT / width))

    # row select: the smallest PMOS, whose drain the deselected rows also put on the bus; at Vsg = VDDA it
    # drops about 0.27 V at 10 uA, which SF2's drain can spare
    result["row_select"] = (0.42, 0.5, None)

    # cancel device: its gate overlap from C1 to the bus matches the gate charge that SF2 gains between the
    # global sample, with every row sharing the load, and its read; found by simulation (sizing/rows.py)
    result["cancel"] = (0.6, 0.5, None)

    result["hold_cap_side"] = cap_side(100e-15)
    # C2 carries what C1 alone sees (the cancel device, S1's drain), so the two share equally
    result["c2_side"] = cap_side(100e-15 + C2_EXTRA)
    return result


if __name__ == "__main__":
    for name, value in sizes().items():
        if isinstance(value, tuple):
            width, length, gmid = value
            note = f"  gm/id {gmid:.1f}" if gmid is not None else ""
            print(f"{name:12s} w={width} l={length}{note}")
        else:
            print(f"{name:12s} {value}")
