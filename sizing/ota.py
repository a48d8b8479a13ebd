"""Sizes of the ota and the cds network from the gm/ID tables at tt."""

from gmid import Device

CORNER = "tt"

# currents
IB = 2.5e-6
TAIL = 10e-6
NBIAS = 1.25e-6
SINK = 7.5e-6
BRANCH = SINK - TAIL / 2

# res_high_po body: 325 ohm/sq at tt, one head of about 345.8 ohm um / (w + 0.156)
SHEET = 325.0
HEAD = 345.8
RESISTOR_WIDTH = 0.35

# cap_mim_m3_1: 2 fF/um2 on sides grown by 0.15 um at tt
CAP_DENSITY = 2e-15
CAP_GROW = 0.15

# loads the ota sees in the amplify phase
CF = 100e-15
CIN = 400e-15
TRIM_UNITS = 65
LOAD = 1e-12


def resistor_length(ohms, width=RESISTOR_WIDTH):
    body = ohms - HEAD / (width + 0.156)
    return round(body * (width - 0.001) / SHEET - 0.247)


def cap_side(farads):
    return round((farads / CAP_DENSITY) ** 0.5 - CAP_GROW, 2)


def cap_value(side):
    return CAP_DENSITY * (side + CAP_GROW) ** 2


def row(name, device, length, gmid, current, drawn):
    point = device.at_gmid(length, gmid)
    width = current / point["id_per_um"]
    print(f"{name:14s} l={length:<4g} gm/id={gmid:<5g} {current * 1e6:5.2f} uA  table w={width:6.2f}  drawn w={drawn:<5g}"
          f" vgs={point['vgs']:.3f}  gm/gds={point['gain']:.0f}")
    return point


def main():
    nmos = Device("nfet_g5v0d10v5", CORNER)
    pmos = Device("pfet_g5v0d10v5", CORNER)

    print("ota")

    # pmos unit at l=2 and gm/id 8: the reference diode, four of them make the tail
    row("reference", pmos, 2.0, 8, IB, 4.8)
    row("tail unit", pmos, 2.0, 8, TAIL / 4, 4.8)

    # input pair near weak inversion for gm at 5 uA, l=1 to keep Cgs a small part of the INN node
    pair = row("input", pmos, 1.0, 16.5, TAIL / 2, 30)
    gm = 16.5 * TAIL / 2

    # nmos bias branch: a half pmos unit into the diode. It sits at 1.7 V of vds, about 1.3 uA.
    row("nbias source", pmos, 2.0, 8, NBIAS, 2)
    row("nbias diode", nmos, 4.0, 5, NBIAS, 0.8)

    # the sinks' thermal and flicker noise reached the input at more than the pair's own, so they run at
    # gm/id 5 and l=4: a lower gm and four times the gate area of the old gm/id 8, l=2 sink. The diode
    # rises with them, so the sinks keep about 0.58 V of vds for their 0.31 V vdsat.
    sink = row("sink", nmos, 4.0, 5, SINK, 4)
    print(f"sink gm over pair gm {5 * SINK / gm:.2f}")

    # 0.5 pF on VBN and on VBP filters the noise of the bias branches and of IB above about 1 MHz
    print(f"bias decoupling side {cap_side(0.5e-12)} um for 0.5 pF")

    # cascodes at l=2 for gm/gds, the pmos pair in their own wells so that impact-ionisation current stays in the channel
    row("nmos cascode", nmos, 2.0, 12, BRANCH, 4)
    row("mirror", pmos, 2.0, 8, BRANCH, 4.8)
    row("pmos cascode", pmos, 2.0, 12, BRANCH, 10)

    # 0.4 V under VBP for the mirror's vds, 0.5 V over VBN for the sinks' vds
    for name, volts, current in (("top resistor", 0.4, IB), ("cascode resistor", 0.5, 1.34e-6)):
        ohms = volts / current
        print(f"{name:16s} {ohms / 1e3:6.0f} kohm  w={RESISTOR_WIDTH} l={resistor_length(ohms)}")

    # loop speed in the amplify phase
    unit = cap_value(1.0)
    trim = TRIM_UNITS * unit
    cgs = 2 / 3 * pair["cgg_per_um"] * 30
    beta = CF / (CF + CIN + trim + cgs)
    load = LOAD + CF * (1 - beta)
    unity = beta * gm / load / 6.2832
    print(f"beta={beta:.3f}  loop unity={unity / 1e6:.2f} MHz  0.05 % in {7.6 / (6.2832 * unity) * 1e9:.0f} ns after slewing")

    print("cds")
    print(f"100 fF unit side {cap_side(100e-15)} um, trim unit {unit * 1e15:.2f} fF, lsb at the bus {unit * 75e-3 / CIN * 1e3:.3f} mV for 75 mV")
    print("reset switch  w=1 l=0.5, 3.4 to 5.8 kohm at 1 V (simulated), so the reset loop's switch pole is above 40 MHz")
    print("plate switches w=1 l=0.5 nmos, below 14 kohm at 1.5 V and 3.0 V ss (simulated)")


if __name__ == "__main__":
    main()
