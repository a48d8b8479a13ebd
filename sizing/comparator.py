"""Sizes of the comparator, its preamplifier, the level shifters and the logic buffer."""

import argparse

from gmid import Device

MIM_DENSITY = 2.0e-15  # F per um2, after the 0.15 um edge growth
MIM_GROWTH = 0.15


def mim(side):
    return MIM_DENSITY * (side + MIM_GROWTH) ** 2


def snap(width, step):
    return max(0.42, round(round(width / step) * step, 2))


def main(corner):
    pfet = Device("pfet_g5v0d10v5", corner)
    nfet = Device("nfet_g5v0d10v5", corner)
    rows = []

    # bias diode and tails: 2.5 uA from IB, moderate inversion, l = 1 um to match the two tails
    tail_current = 2.5e-6
    diode = pfet.width(1.0, 10, tail_current)
    rows.append(("xm_diode, xm_tail, xm_second_tail", snap(diode, 0.5), 1.0, "2.5 uA at gm/id 10"))

    # input pairs: half the tail each, gm/id 14 keeps Vsg near 1.1 V so the tail has headroom at 3.0 V
    pair = pfet.width(1.0, 14, tail_current / 2)
    pair_point = pfet.at_gmid(1.0, 14)
    rows.append(("xm_ref, xm_in, xm_second_pre, xm_second_hold", snap(pair, 0.1), 1.0,
                 f"1.25 uA at gm/id 14, vgs {pair_point['vgs']:.2f} V"))

    # mirror loads: long for output resistance, which sets the preamp gain
    load = nfet.width(2.0, 10, tail_current / 2)
    load_point = nfet.at_gmid(2.0, 10)
    rows.append(("xm_diode_n, xm_load, xm_second_diode, xm_second_load", snap(load, 0.5), 2.0,
                 f"1.25 uA at gm/id 10, gm/gds {load_point['gain']:.0f}"))

    gm = 14 * tail_current / 2
    gain = 1 / (1 / pair_point["gain"] + 1 / load_point["gain"])
    rows.append(("preamp gain estimate", round(gain), "", "gm/gds of pair and load in parallel"))

    # front stage: the same pair and tail; each load is four diode units of 0.42/4 at gm/id near 8 and three
    # cross-coupled units, so only one unit's conductance is left
    unit = tail_current / 2 / 7
    front_gain = 14 * tail_current / 2 / (8 * (4 - 3) * unit)
    rows.append(("xm_front_diode_*, xm_front_cross_*", "1.68 / 1.26", 4.0,
                 f"{unit * 1e9:.0f} nA a unit, front gain about {front_gain:.0f}"))
    rows.append(("xm_rest_source, xm_rest_diode", "0.42 / 0.42", "1 / 4", "REST near vref for the front gates"))

    # input capacitor: an uncancelled 0.4 fC of switch charge must stay near 2 mV
    input_cap = mim(10)
    rows.append(("xc_in, xc_ref, xc_mid, xc_mid_ref, xc_mirror", "10 x 10", "", f"{input_cap * 1e15:.0f} fF each"))
    hold_cap = mim(7)
    rows.append(("xc_hold, xc_balance", "7 x 7", "", f"{hold_cap * 1e15:.0f} fF each"))

    # auto-zero loop: one pole at the preamp output, loaded by the three capacitors
    load_cap = input_cap + 2 * hold_cap
    unity = gm / (2 * 3.14159 * load_cap)
    rows.append(("auto-zero unity gain estimate", f"{unity / 1e6:.1f} MHz", "", "gm / (2 pi C)"))

    # plate delay: a 1:5 / l x1.5 copy of the diode charges 53 fF to about 1.3 V
    ramp_current = tail_current * (0.42 / 1.5) / (snap(diode, 0.5) / 1.0)
    ramp_cap = mim(5)
    rows.append(("xm_ramp_source", 0.42, 1.5, f"about {ramp_current * 1e9:.0f} nA"))
    rows.append(("xc_ramp", "5 x 5", "", f"{ramp_cap * 1e15:.0f} fF, {ramp_cap * 1.3 / ramp_current * 1e9:.0f} ns to 1.3 V"))

    # lvl_up: 1.62 V on a 5 V nmos must overpower a 0.42/1 pmos with the full VDDA on its gate
    strong = nfet.at_gmid(0.5, 8)
    rows.append(("lvl_up xm_pull_set, xm_pull_clear", 2.0, 0.5, f"vgs {strong['vgs']:.2f} V at gm/id 8 on 1.62 V of drive"))
    rows.append(("lvl_up xm_hold_set, xm_hold_clear", 0.42, 1.0, "weak keepers"))
    rows.append(("lvl_up xm_drive_p / xm_drive_n", "2 / 1", 0.5, "100 fF of switch gates"))
    rows.append(("lvl_down xm_input_p / xm_input_n", "2 / 0.42", 0.5, "5 V gates take VDDA"))
    rows.append(("dbuf first / second", "0.84, 0.42 / 1.68, 0.84", 0.15, "1.8 V logic"))

    print(f"corner {corner}")
    for name, width, length, reason in rows:
        print(f"{name:55s} w={width!s:>24s} l={length!s:>4s}  {reason}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    main(parser.parse_args().corner)
