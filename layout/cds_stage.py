"""Layout of the column's cds stage: the ota and cds cells, drawn for sky130A with gdstk.

python3 layout/cds_stage.py [build/gds]  writes ota.gds and cds.gds; layout/picture.py draws their pictures.
"""
import sys
from pathlib import Path

import gdstk

# layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
HVI = (75, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), M5: (72, 16)}
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: drawn metal, its pin shape and the port's name in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((snap(x0) + snap(x1)) / 2, (snap(y0) + snap(y1)) / 2),
                         layer=PIN[layer][0], texttype=PIN[layer][1]))


def cut_array(cell, layer, size, space, x0, y0, x1, y1, enclosure, enclosure_y=None):
    """As many square cuts as fit in the box after the enclosure, centred."""
    if enclosure_y is None:
        enclosure_y = enclosure
    inner_w = (x1 - x0) - 2 * enclosure
    inner_h = (y1 - y0) - 2 * enclosure_y
    nx = max(1, int((inner_w + space) // (size + space) + 1e-9))
    ny = max(1, int((inner_h + space) // (size + space) + 1e-9))
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    start_x = snap((x0 + x1 - span_x) / 2)
    start_y = snap((y0 + y1 - span_y) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            rect(cell, layer, cx, cy, cx + size, cy + size)
    return nx * ny


# cut rules: size, space, (enclosure below, enclosure above) for a box drawn on both
CUTS = {
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.2, 0.2, 0.085, 0.085),
    VIA3: (0.2, 0.2, 0.09, 0.065),
    VIA4: (0.8, 0.8, 0.19, 0.31),
}
STACK = [LI, M1, M2, M3, M4, M5]
CUT_ABOVE = {LI: MCON, M1: VIA1, M2: VIA2, M3: VIA3, M4: VIA4}


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Cuts from layer bottom up to layer top inside one box, each metal the box grown to enclose its
    cuts (li is drawn as the box itself)."""
    low = STACK.index(bottom)
    high = STACK.index(top)
    for level in range(low, high + 1):
        layer = STACK[level]
        grow = 0.0
        if level > low:
            grow = max(grow, CUTS[CUT_ABOVE[STACK[level - 1]]][3])
        if level < high:
            size, space, enclosure_below, enclosure_above = CUTS[CUT_ABOVE[layer]]
            cut_array(cell, CUT_ABOVE[layer], size, space, x0, y0, x1, y1, 0.0)
            if layer != LI:
                grow = max(grow, enclosure_below)
        rect(cell, layer, x0 - grow, y0 - grow, x1 + grow, y1 + grow)


# 5 v devices: gate extension, s/d contact region, licon and tap spacings
SD = 0.29
ENDCAP = 0.13
HEAD = 0.235
TAP_SPACE = 0.38
TAP_WIDTH = 0.29
WELL_ENCLOSURE = 0.33
HVI_ENCLOSURE = 0.185


def contact_column(cell, x0, y0, x1, y1):
    """licons down a strip of diff or tap, li over them, mcon and m1 over the li."""
    cut_array(cell, LICON, 0.17, 0.17, x0, y0, x1, y1, 0.0, 0.08)
    rect(cell, LI, x0, y0, x1, y1)
    cut_array(cell, MCON, 0.17, 0.19, x0, y0, x1, y1, 0.0, 0.06)
    return rect(cell, M1, x0 - 0.03, y0, x1 + 0.03, y1)


def mos(cell, kind, x, y, w, l, fingers):
    """Fingers side by side from (x, y): diff of height w, vertical gates of length l with a contact
    head above the diff, and a contacted s/d strip between gates. Returns the s/d m1 boxes, the gate
    head li boxes and the diff box."""
    length = fingers * l + (fingers + 1) * SD
    diff = rect(cell, DIFF, x, y, x + length, y + w)
    implant = NSDM if kind == "n" else PSDM
    rect(cell, implant, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    sd, gates = [], []
    for i in range(fingers + 1):
        x0 = x + i * (SD + l) + 0.06
        sd.append(contact_column(cell, x0, y + 0.04, x0 + 0.17, y + w - 0.04))
    head_y0 = y + w + HEAD
    for i in range(fingers):
        gx = x + SD + i * (SD + l)
        rect(cell, POLY, gx, y - ENDCAP, gx + l, head_y0 + 0.17 + 0.08)
        cut_array(cell, LICON, 0.17, 0.17, gx, head_y0, gx + l, head_y0 + 0.17, 0.08, 0.0)
        gates.append(rect(cell, LI, gx, head_y0, gx + l, head_y0 + 0.17))
    rect(cell, NPC, x + SD - 0.1, head_y0 - 0.1, x + length - SD + 0.1, head_y0 + 0.27)
    return {"sd": sd, "gates": gates, "diff": diff, "top": snap(head_y0 + 0.25)}


def ring(cell, kind, x0, y0, x1, y1):
    """Tap ring around the box (ptap for nmos, ntap in the nwell for pmos), with li and m1 all round,
    the thick-oxide marker over all and the nwell for a pmos. Returns the ring's outer box."""
    inner = (x0 - TAP_SPACE, y0 - TAP_SPACE, x1 + TAP_SPACE, y1 + TAP_SPACE)
    outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    implant = PSDM if kind == "n" else NSDM
    sides = [
        (outer[0], outer[1], inner[0], outer[3]),
        (inner[2], outer[1], outer[2], outer[3]),
        (inner[0], outer[1], inner[2], inner[1]),
        (inner[0], inner[3], inner[2], outer[3]),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
        if index < 2:
            contact_column(cell, sx0 + 0.06, sy0 + 0.06, sx1 - 0.06, sy1 - 0.06)
        else:
            cut_array(cell, LICON, 0.17, 0.17, sx0 + 0.2, sy0 + 0.06, sx1 - 0.2, sy1 - 0.06, 0.08, 0.0)
            rect(cell, LI, sx0 - 0.1, sy0 + 0.06, sx1 + 0.1, sy1 - 0.06)
            cut_array(cell, MCON, 0.17, 0.19, sx0 + 0.2, sy0 + 0.06, sx1 - 0.2, sy1 - 0.06, 0.06, 0.0)
            rect(cell, M1, sx0 - 0.1, sy0 + 0.03, sx1 + 0.1, sy1 - 0.03)
    if kind == "p":
        rect(cell, NWELL, outer[0] - WELL_ENCLOSURE, outer[1] - WELL_ENCLOSURE,
             outer[2] + WELL_ENCLOSURE, outer[3] + WELL_ENCLOSURE)
        grow = WELL_ENCLOSURE
    else:
        grow = HVI_ENCLOSURE
    rect(cell, HVI, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return tuple(snap(v) for v in outer)


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w x l with its lower-left capm corner at (x, y): m3 bottom plate 0.14 beyond the
    capm, via3 on the capm up to an m4 top plate. Returns the capm and m3 boxes."""
    capm = rect(cell, CAPM, x, y, x + w, y + l)
    plate = rect(cell, M3, x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    cut_array(cell, VIA3, 0.2, 0.2, x, y, x + w, y + l, 0.14)
    top = rect(cell, M4, x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)
    return {"capm": capm, "plate": plate, "top": top}


def resistor(cell, x, y, length):
    """One res_high_po_0p35 segment from (x, y) upwards: a contact head of 2.08 um at each end and a body
    of the given length between them. Returns the m1 boxes of the bottom and top heads. The rpm, psdm
    and npc over a group of segments are drawn by resistor_implants."""
    top = y + 2.08 + length + 2.08
    rect(cell, POLY, x, y, x + 0.35, top)
    rect(cell, POLYRES, x, y + 2.08, x + 0.35, y + 2.08 + length)
    heads = []
    for hy0, hy1 in ((y, y + 2.16), (top - 2.16, top)):
        slot_y0 = y + 0.08 if hy0 == y else top - 2.08
        rect(cell, LICON, x + 0.08, slot_y0, x + 0.27, slot_y0 + 2.0)
        rect(cell, LI, x, hy0, x + 0.35, hy1)
        cut_array(cell, MCON, 0.17, 0.19, x + 0.05, hy0 + 0.03, x + 0.3, hy1 - 0.03, 0.04, 0.06)
        heads.append(rect(cell, M1, x + 0.05, hy0 + 0.03, x + 0.3, hy1 - 0.03))
    return heads


def resistor_implants(cell, x0, y0, x1, y1):
    """rpm, psdm and npc over resistor segments whose poly spans the box."""
    rect(cell, RPM, x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    rect(cell, PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(cell, NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def via(cell, bottom, top, x, y):
    """One cut of each level from layer bottom up to layer top, centred on (x, y)."""
    half = 0.1 if STACK.index(top) > STACK.index(M2) else 0.085
    via_stack(cell, bottom, top, x - half, y - half, x + half, y + half)


def hwire(cell, layer, x0, x1, y, width=0.3):
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=0.3):
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def serpentine(cell, x, y, segments, length, pitch=0.56):
    """res_high_po_0p35 segments side by side from (x, y), joined head to head alternately at the top
    and the bottom. Returns the m1 boxes of the two free heads."""
    heads = [resistor(cell, x + i * pitch, y, length) for i in range(segments)]
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = heads[i][end], heads[i + 1][end]
        rect(cell, M1, a[0], a[1], b[2], b[3])
    return heads[0][0], heads[-1][segments % 2]


def draw_ota(library):
    cell = library.new_cell("ota")

    # nmos row: OUT mn4 F2 mn2 GND mn1 F1 mn3 D1 in one diffusion, devices abutted on their shared strips
    yn = 0.0
    mn4 = mos(cell, "n", 2.4, yn, 4, 2, 1)
    sinks = mos(cell, "n", mn4["diff"][2] - SD, yn, 4, 4, 2)
    mn3 = mos(cell, "n", sinks["diff"][2] - SD, yn, 4, 2, 1)
    out_strip, f2_strip = mn4["sd"]
    f1_strip, d1_strip = mn3["sd"]
    # one npc over the whole row: abutted devices leave slots narrower than its spacing
    head = mn4["gates"][0]
    rect(cell, NPC, mn4["diff"][0] + SD - 0.1, head[1] - 0.1, mn3["diff"][2] - SD + 0.1, head[3] + 0.1)

    # bias diode above the sinks, between the F2 and F1 drops
    mnd = mos(cell, "n", 7.3, yn + 5.2, 0.8, 4, 1)
    nring = ring(cell, "n", 2.0, yn - ENDCAP, mn3["diff"][2], yn + 6.75)

    # input pair: dummy, AA BBBB AA, dummy; F1 on the outer drains, F2 on the inner ones
    yp = nring[3] + 0.76 + TAP_WIDTH + TAP_SPACE + 0.72
    pair = mos(cell, "p", 2.4, yp, 7.5, 1, 10)
    pbox = (2.4, yp - 0.72, pair["diff"][2], yp + 8.235)
    pring = ring(cell, "p", *pbox)
    x_pair = (pbox[0] + pbox[2]) / 2

    # pmos cascodes, each in its own well on its source, 2 um from the next well
    well_pitch = 2 * WELL_ENCLOSURE + 2.0 + TAP_WIDTH + TAP_SPACE
    y7 = pbox[3] - 0.485 - 10
    mp7 = mos(cell, "p", pring[2] + well_pitch, y7, 10, 2, 1)
    ring7 = ring(cell, "p", mp7["diff"][0], y7 - ENDCAP, mp7["diff"][2], pbox[3])
    mp8 = mos(cell, "p", ring7[2] + well_pitch, y7, 10, 2, 1)
    ring(cell, "p", mp8["diff"][0], y7 - ENDCAP, mp8["diff"][2], pbox[3])

    # vdda well: mpn | dummy t1 t2 mpr | t3 t4 dummy | mp5 mp6
    yt = pring[3] + well_pitch + ENDCAP
    mpn = mos(cell, "p", 0.0, yt, 2, 2, 1)
    left = mos(cell, "p", mpn["diff"][2] + 0.6, yt, 4.8, 2, 4)
    right = mos(cell, "p", left["diff"][2] + 0.6, yt, 4.8, 2, 3)
    mirror = mos(cell, "p", right["diff"][2] + 0.6, yt, 4.8, 2, 2)
    tring = ring(cell, "p", 0.0, yt - ENDCAP, mirror["diff"][2], yt + 5.5)
    # one psdm over the row, which the 0.6 um gaps between diffusions would split too narrowly
    rect(cell, PSDM, -0.125, yt - 0.125, mirror["diff"][2] + 0.125, yt + 4.925)

    # bias resistors, rbn then rbp, with their free heads at the bottom
    yr = tring[3] + 1.0
    vbnc_head, vbn_head = serpentine(cell, -0.025, yr, 34, 10.825)
    vbp_head, ib_head = serpentine(cell, 19.015, yr, 14, 11.315)
    resistor_implants(cell, -0.025, yr, 26.645, yr + 4.16 + 11.315)
    y_top = yr + 4.16 + 11.315 + 0.2

    # capacitors: cbn over the nmos, cbp over the resistors
    cbn = mim(cell, 2.6, yn - 0.3, 11.1, 11.1)
    cbp = mim(cell, 15.5, yr + 4.0, 11.1, 11.1)

    # routing tracks
    x_vbnc, x_vbn, x_right = 0.15, 0.9, 29.55
    y_out = nring[1] - 0.5
    y_fold = nring[3] + 0.38
    y_inp, y_ib, y_inn = pring[3] + 0.9, pring[3] + 1.35, pring[3] + 1.8
    y_vbp, y_vbn = tring[3] + 0.45, tring[3] + 0.95
    x_left, x_edge = tring[0] - WELL_ENCLOSURE, x_right + 0.35

    # GND to the nmos sources; VBN and VBNC come in from the left at x_entry
    x_entry = 2.05
    strip = sinks["sd"][1]
    rect(cell, M1, strip[0], nring[1] + 0.1, strip[2], strip[1] + 0.2)
    strip = mnd["sd"][1]
    rect(cell, M1, strip[0], strip[3] - 0.2, strip[2], nring[3] - 0.1)

    # VBN: sink gates on li, the diode's gate and drain on m1
    heads = sinks["gates"]
    rect(cell, LI, heads[0][0], heads[0][1], heads[1][2], heads[1][3])
    drain = mnd["sd"][0]
    rect(cell, LI, drain[0] + 0.03, heads[0][1], drain[2] - 0.03, drain[1] + 0.3)
    gate = mnd["gates"][0]
    x = gate[0] + 0.5
    via(cell, LI, M1, x, centre(gate)[1])
    y_vbn_bar = gate[3] + 0.4
    hwire(cell, M1, x_entry - 0.15, x + 0.15, y_vbn_bar)
    rect(cell, M1, drain[0], drain[3] - 0.2, drain[2], y_vbn_bar)
    rect(cell, M1, x - 0.15, gate[1], x + 0.15, y_vbn_bar)
    via(cell, M1, M2, x_entry, y_vbn_bar)
    hwire(cell, M2, x_vbn - 0.15, x_entry + 0.15, y_vbn_bar)
    vwire(cell, M2, x_vbn, y_vbn_bar, y_vbn)

    # VBNC: cascode gates at both ends of the row
    y_vbnc_bar = head[3] + 0.35
    hwire(cell, M1, x_entry - 0.15, centre(mn3["gates"][0])[0] + 0.15, y_vbnc_bar)
    for gate in (mn4["gates"][0], mn3["gates"][0]):
        x = centre(gate)[0]
        via(cell, LI, M1, x, centre(gate)[1])
        rect(cell, M1, x - 0.15, gate[1], x + 0.15, y_vbnc_bar)
    via(cell, M1, M2, x_entry, y_vbnc_bar)
    hwire(cell, M2, x_vbnc - 0.15, x_entry + 0.15, y_vbnc_bar)
    vwire(cell, M2, x_vbnc, y_vbnc_bar - 0.15, yr + 0.5)

    # TAIL: pair sources, dummies and well
    x_tail = centre(right["sd"][1])[0]
    sd = pair["sd"]
    gates = pair["gates"]
    y_tail = yp + 3.75
    for index in (0, 1, 3, 5, 7, 9, 10):
        via(cell, M1, M2, centre(sd[index])[0], y_tail)
    hwire(cell, M2, sd[0][0], x_tail + 0.15, y_tail)
    for strip in (sd[0], sd[10]):
        rect(cell, M1, strip[0], pbox[1] - 0.5, strip[2], strip[1] + 0.2)
    for gate, strip in ((gates[0], sd[0]), (gates[9], sd[10])):
        x, y = centre(gate)
        via(cell, LI, M1, x, y)
        rect(cell, M1, min(strip[0], x - 0.145), strip[3] - 0.2, max(strip[2], x + 0.145), gate[3] + 0.06)

    # F2 from the middle of the pair, F1 from its outer drains
    for index, bottom in ((2, yp - 0.93), (4, yp - 0.44), (6, yp - 0.44), (8, yp - 0.93)):
        rect(cell, M1, sd[index][0], bottom, sd[index][2], sd[index][1] + 0.2)
    rect(cell, M1, sd[4][0], yp - 0.44, sd[6][2], yp - 0.14)
    x_f2, x_f1 = centre(f2_strip)[0], centre(f1_strip)[0]
    rect(cell, M1, sd[2][0], yp - 0.93, x_f1 + 0.185, yp - 0.63)
    via(cell, M1, M2, x_pair, yp - 0.29)
    vwire(cell, M2, x_pair, y_fold - 0.15, yp - 0.29)
    hwire(cell, M2, x_f2 - 0.15, x_pair + 0.15, y_fold)
    vwire(cell, M2, x_f2, yn + 3.4, y_fold)
    via(cell, M1, M2, x_f2, yn + 3.4)
    via(cell, M1, M2, x_f1, yp - 0.78)
    vwire(cell, M2, x_f1, yn + 3.4, yp - 0.78)
    via(cell, M1, M2, x_f1, yn + 3.4)

    # INP on the outer gate pairs, INN on the middle four; both leave on m3 to the left edge, INN above
    rect(cell, LI, gates[1][0], gates[1][1], gates[2][2], gates[2][3])
    rect(cell, LI, gates[3][0], gates[3][1], gates[6][2], gates[6][3])
    rect(cell, LI, gates[7][0], gates[7][1], gates[8][2], gates[8][3])
    y_head = centre(gates[1])[1]
    y_inp_bar = gates[1][1] + 0.57
    x_inp, x_inp_right = (gates[1][0] + gates[2][2]) / 2, (gates[7][0] + gates[8][2]) / 2
    for x in (x_inp, x_inp_right):
        via(cell, LI, M1, x, y_head)
        rect(cell, M1, x - 0.145, y_head, x + 0.145, y_inp_bar + 0.15)
    hwire(cell, M1, x_inp - 0.145, x_inp_right + 0.145, y_inp_bar)
    via(cell, M1, M3, x_inp, y_inp_bar)
    vwire(cell, M3, x_inp, y_inp_bar, y_inp + 0.15)
    pin(cell, M3, "INP", x_left, y_inp - 0.15, x_inp + 0.15, y_inp + 0.15)
    via(cell, LI, M3, x_pair, y_head)
    vwire(cell, M3, x_pair, y_head, y_inn + 0.15)
    pin(cell, M3, "INN", x_left, y_inn - 0.15, x_pair + 0.15, y_inn + 0.15)

    # VDDA to the upper sources and dummies
    for device, indices in ((mpn, (1,)), (left, (0, 1, 3)), (right, (0, 2, 3)), (mirror, (1,))):
        for index in indices:
            strip = device["sd"][index]
            rect(cell, M1, strip[0], tring[1] + 0.1, strip[2], strip[1] + 0.2)
    for gate, strip in ((left["gates"][0], left["sd"][0]), (right["gates"][2], right["sd"][3])):
        x, y = centre(gate)
        via(cell, LI, M1, x, y)
        rect(cell, M1, min(strip[0], x - 0.145), strip[3] - 0.2, max(strip[2], x + 0.145), gate[3] + 0.06)

    # TAIL from the tail units down to the pair
    for strip in (left["sd"][2], right["sd"][1]):
        via(cell, M1, M2, centre(strip)[0], yt + 2.4)
    hwire(cell, M2, centre(left["sd"][2])[0] - 0.15, x_tail + 0.15, yt + 2.4)
    vwire(cell, M2, x_tail, y_tail - 0.15, yt + 2.4)

    # VBP: mirror gates, mpr's drain, rbp and cbp
    gates = left["gates"]
    bars = [mpn["gates"][0], rect(cell, LI, gates[1][0], gates[1][1], gates[3][2], gates[3][3])]
    gates = right["gates"]
    bars.append(rect(cell, LI, gates[0][0], gates[0][1], gates[1][2], gates[1][3]))
    y_vbp_bar = gates[0][3] + 0.355
    hwire(cell, M1, centre(bars[0])[0] - 0.3, right["gates"][1][2] - 0.15, y_vbp_bar)
    for bar in bars:
        x, y = centre(bar)
        via(cell, LI, M1, x, y)
        rect(cell, M1, x - 0.145, bar[1], x + 0.145, y_vbp_bar)
    strip = left["sd"][4]
    rect(cell, M1, strip[0], strip[3] - 0.2, strip[2], y_vbp_bar)
    x, x_riser = centre(vbp_head)[0], right["gates"][1][2] - 0.3
    via(cell, M1, M2, x_riser, y_vbp_bar)
    vwire(cell, M2, x_riser, y_vbp_bar, y_vbp + 0.15)
    hwire(cell, M2, x_riser - 0.15, x + 0.15, y_vbp)
    vwire(cell, M2, x, y_vbp, yr + 2.1)
    via(cell, M1, M2, x, yr + 0.5)

    # VBNC and VBN up to rbn
    via(cell, M1, M2, x_vbnc, yr + 0.5)
    via(cell, M1, M2, centre(mpn["sd"][0])[0], yt + 1.0)
    x = centre(vbn_head)[0]
    via(cell, M1, M2, x, yr + 0.5)
    vwire(cell, M2, x, y_vbn - 0.15, yr + 0.5)
    hwire(cell, M2, x_vbn - 0.15, x + 0.15, y_vbn)

    # S5 and S6 down to the cascode wells
    y_ring = pring[3] - 0.145
    for strip in (mirror["sd"][0], mirror["sd"][2]):
        x = centre(strip)[0]
        via(cell, M1, M2, x, yt + 0.3)
        vwire(cell, M2, x, y_ring, yt + 0.3)
        via(cell, M1, M2, x, y_ring)
    for device in (mp7, mp8):
        strip = device["sd"][0]
        rect(cell, M1, strip[0], y7 - 0.6, strip[2], strip[1] + 0.2)

    # D1: mirror gates, mp7's drain and mn3's drain
    gates = mirror["gates"]
    rect(cell, LI, gates[0][0], gates[0][1], gates[1][2], gates[1][3])
    x_d1 = centre(mp7["sd"][1])[0]
    via(cell, LI, M2, x_d1, centre(gates[0])[1])
    vwire(cell, M2, x_d1, y7 + 9.0, centre(gates[0])[1])
    via(cell, M1, M2, x_d1, y7 + 9.0)
    x = centre(d1_strip)[0]
    via(cell, M1, M2, x, yn + 3.4)
    vwire(cell, M2, x, yn + 3.4, y_fold)
    hwire(cell, M2, x - 0.15, x_d1 + 0.15, y_fold)
    vwire(cell, M2, x_d1, y_fold, y7 + 0.5)
    via(cell, M1, M2, x_d1, y7 + 0.5)

    # IB: rbp down the right edge to the cascode gates
    for device in (mp7, mp8):
        x, y = centre(device["gates"][0])
        via(cell, LI, M3, x, y)
        vwire(cell, M3, x, y, y_ib)
    hwire(cell, M3, centre(mp7["gates"][0])[0] - 0.15, x_right + 0.15, y_ib)
    via(cell, M2, M3, x_right, y_ib)
    x = centre(ib_head)[0]
    via(cell, M1, M2, x, yr + 0.5)
    hwire(cell, M2, x - 0.15, x_right + 0.15, yr + 0.5)
    vwire(cell, M2, x_right, y_ib, yr + 0.65)
    pin(cell, M2, "IB", x_right - 0.15, yr - 0.5, x_edge, yr + 0.65)

    # OUT under the nmos ring and up the right edge, away from INN
    x = centre(out_strip)[0]
    via(cell, M1, M2, x, yn + 0.3)
    vwire(cell, M2, x, y_out - 0.15, yn + 0.3)
    hwire(cell, M2, x - 0.15, x_right + 0.15, y_out)
    vwire(cell, M2, x_right, y_out - 0.15, y7 + 5.0)
    x = centre(mp8["sd"][1])[0]
    hwire(cell, M2, x - 0.15, x_right + 0.15, y7 + 5.0)
    via(cell, M1, M2, x, y7 + 5.0)
    pin(cell, M2, "OUT", x_right - 0.15, y_out - 0.15, x_edge, y_out + 0.6)

    # capacitor plates; the top plates are reached from m3 islands 1.34 um clear of the capm
    for x in (10.0, 11.0, 12.0):
        via(cell, M1, M3, x, nring[1] + 0.145)
    rect(cell, M3, 9.7, nring[1], 12.3, cbn["plate"][1])
    rect(cell, M3, 0.5, y_vbn_bar - 0.5, 1.25, y_vbn_bar + 0.5)
    via(cell, M2, M3, x_vbn, y_vbn_bar)
    via_stack(cell, M3, M4, 0.8, y_vbn_bar - 0.2, 1.0, y_vbn_bar + 0.2)
    rect(cell, M4, 0.6, y_vbn_bar - 0.3, cbn["top"][0] + 0.5, y_vbn_bar + 0.3)
    for x in (23.0, 24.0, 25.0):
        via(cell, M1, M3, x, tring[3] - 0.145)
    rect(cell, M3, 22.7, tring[3] - 0.3, 25.3, cbp["plate"][1])
    x = centre(vbp_head)[0]
    rect(cell, M3, x - 0.4, yr + 1.6, x + 0.4, yr + 2.6)
    via(cell, M2, M3, x, yr + 2.1)
    via_stack(cell, M3, M4, x - 0.1, yr + 1.75, x + 0.1, yr + 1.95)
    rect(cell, M4, x - 0.3, yr + 1.6, x + 0.3, cbp["top"][1] + 0.5)

    # supplies
    pin(cell, M1, "VDDA", tring[0], tring[3] - 0.26, tring[0] + 2.0, tring[3] - 0.03)
    pin(cell, M1, "GND", nring[0], nring[1] + 0.03, nring[0] + 2.0, nring[1] + 0.26)

    # one thick-oxide marker over the cell, so that the rings' own markers need no 0.7 um spacing
    rect(cell, HVI, x_left, y_out - 0.15, x_edge, y_top)
    return cell


# cds: unit pitches and the common-centroid maps
UNIT_PITCH_X = 2.48
UNIT_PITCH_Y = 2.78
PLATE_TAB = 0.44
TRACKS = (0.08, 0.5, 0.92)
MAIN_SIDE = 6.92
MAIN_PITCH = 8.4

# trim array, top row first: uK is a unit of bit K on INN, uh the half unit, cK a complement unit of
# bit K on GND, .. a dummy tied to GND. Every bit is symmetric about the centre.
TRIM_MAP = """
.. c5 c4 c5 c3 c5 c4 c5 .. .. c5 c4 c5 c3 c5 c4 c5 ..
.. c5 c4 c5 c3 c5 c4 c5 .. .. c5 c4 c5 c3 c5 c4 c5 ..
c2 u5 u4 u5 u3 u5 u4 u5 u2 u2 u5 u4 u5 u3 u5 u4 u5 c2
c1 u5 u4 u5 u3 u5 u4 u5 u0 u1 u5 u4 u5 u3 u5 u4 u5 ..
c0 u5 u4 u5 u3 u5 u4 u5 u1 uh u5 u4 u5 u3 u5 u4 u5 c1
c2 u5 u4 u5 u3 u5 u4 u5 u2 u2 u5 u4 u5 u3 u5 u4 u5 c2
.. c5 c4 c5 c3 c5 c4 c5 .. .. c5 c4 c5 c3 c5 c4 c5 ..
.. c5 c4 c5 c3 c5 c4 c5 .. .. c5 c4 c5 c3 c5 c4 c5 ..
"""

# main capacitors in one row, cf in the middle, inside a ring of ground dummies
MAIN_MAP = "cin cin cf cin cin"

# bus under the trim array, top line first
BUS = ["PLATE5", "COMPLEMENT5", "PLATE4", "COMPLEMENT4", "PLATE3", "COMPLEMENT3", "PLATE2", "COMPLEMENT2",
       "PLATE1", "COMPLEMENT1", "PLATE0", "COMPLEMENT0", "BH"]
BUS_TOP = -1.1
BUS_PITCH = 0.4

# switch rows, heights from the diffusion's bottom edge
SWITCH_X = 3.25
SWITCH_Y = -10.63
SWITCH_PITCH = 5.8
LINE_HIGH = 1.95
LINE_LOW = 2.45
LINE_COMPLEMENT = 2.95
LINE_PLATE = 3.5
REFERENCE_LINES = {"VTL": -0.8, "VTM": -1.6, "VTH": -2.4, "PH_AMP_N": -4.0}
SHIELD_LINE = -3.2

CUT_SIDE = {MCON: 0.17, VIA1: 0.15, VIA2: 0.2, VIA3: 0.2}
VIA_PADS = {VIA1: ((M1, 0.26, 0.32), (M2, 0.26, 0.32)),
        VIA2: ((M2, 0.28, 0.37), (M3, 0.5, 0.5)),
        VIA3: ((M3, 0.5, 0.5), (M4, 0.5, 0.5))}


def single_cut(cell, layer, x, y):
    half = CUT_SIDE[layer] / 2
    return rect(cell, layer, x - half, y - half, x + half, y + half)


def padded_via(cell, layer, x, y):
    """One cut centred at (x, y) with a pad on the metal below and above it."""
    single_cut(cell, layer, x, y)
    for metal, width, height in VIA_PADS[layer]:
        rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def trim_unit(cell, x, y, track):
    """A 1 x 1 um unit whose bottom plate runs 0.44 um below the capm for its via2 down to the m2 track
    at x + track. A dummy (track None) takes a via3 there instead, which ties its top to its bottom."""
    mim(cell, x, y, 1, 1)
    rect(cell, M3, x - 0.14, y - PLATE_TAB, x + 1.14, y)
    if track is None:
        rect(cell, VIA3, x + 0.4, y - 0.35, x + 0.6, y - 0.15)
        rect(cell, M4, x + 0.335, y - 0.415, x + 0.665, y + 0.5)
    else:
        single_cut(cell, VIA2, x + track, y - 0.25)


def main_unit(cell, x, y):
    """A 6.92 um unit with bottom-plate tabs at its lower left and upper left corners for the via2s."""
    mim(cell, x, y, MAIN_SIDE, MAIN_SIDE)
    rect(cell, M3, x - 0.14, y - PLATE_TAB, x + 2.6, y)
    rect(cell, M3, x - 0.14, y + MAIN_SIDE, x + 2.6, y + MAIN_SIDE + PLATE_TAB)


def ring_piece(cell, x0, y0, x1, y1, side):
    """A dummy strip of the ring around the main capacitors, on the ring's shared m3. Its top plate is
    tied to the ring by a row of via3s on the m3 beyond its outer side."""
    mim(cell, x0, y0, x1 - x0, y1 - y0)
    if side == "down":
        cut_array(cell, VIA3, 0.2, 0.2, x0, y0 - 0.35, x1, y0 - 0.15, 0.2, 0.0)
        rect(cell, M4, x0 + 0.075, y0 - 0.415, x1 - 0.075, y0 + 0.5)
    elif side == "up":
        cut_array(cell, VIA3, 0.2, 0.2, x0, y1 + 0.15, x1, y1 + 0.35, 0.2, 0.0)
        rect(cell, M4, x0 + 0.075, y1 - 0.5, x1 - 0.075, y1 + 0.415)
    elif side == "left":
        cut_array(cell, VIA3, 0.2, 0.2, x0 - 0.35, y0, x0 - 0.15, y1, 0.0, 0.2)
        rect(cell, M4, x0 - 0.415, y0 + 0.075, x0 + 0.5, y1 - 0.075)
    else:
        cut_array(cell, VIA3, 0.2, 0.2, x1 + 0.15, y0, x1 + 0.35, y1, 0.0, 0.2)
        rect(cell, M4, x1 - 0.5, y0 + 0.075, x1 + 0.415, y1 - 0.075)


def narrow_gate_contact(cell, x, y):
    """mcon and via1 on the gate head whose li starts at height y; the m1 stays narrow so that
    s/d strips may pass beside it."""
    rect(cell, MCON, x - 0.085, y, x + 0.085, y + 0.17)
    rect(cell, M1, x - 0.13, y - 0.06, x + 0.13, y + 0.29)
    single_cut(cell, VIA1, x, y + 0.115)
    rect(cell, M2, x - 0.13, y - 0.045, x + 0.13, y + 0.275)
    return y + 0.115


def strip_tap(cell, x, y0, y, to_m3):
    """An s/d strip continued on m1 from y0 to y, and a via1 there (with a via2 on it if to_m3)."""
    rect(cell, M1, x - 0.115, min(y0, y), x + 0.115, max(y0, y))
    rect(cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    single_cut(cell, VIA1, x, y)
    if to_m3:
        rect(cell, M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        single_cut(cell, VIA2, x, y)
    else:
        rect(cell, M2, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via2_drop(cell, x, y):
    """m2 pad and via2 up to an m3 line at (x, y)."""
    rect(cell, M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    single_cut(cell, VIA2, x, y)


def plate_switches(cell, x, y, plate_riser, complement_riser, pin_y):
    """One bit's six switches on one diffusion: s/d plate, vtl, complement, vtm, plate, vth, complement,
    gates low, high, ph_amp_n, ph_amp_n, high, low. Plate leaves on m3 and complement on m2 to their
    risers; low and high run down to pins. Returns the x of each reference tap and the pins' x."""
    mos(cell, "n", x, y, 1, 0.5, 6)
    sd = [x + 0.145 + i * (SD + 0.5) for i in range(7)]
    gate = [x + SD + 0.25 + i * (SD + 0.5) for i in range(6)]
    head = y + 1 + HEAD
    for gx in gate:
        narrow_gate_contact(cell, gx, head)

    # gates
    hwire(cell, M2, gate[0] - 0.13, gate[5] + 0.13, y + LINE_LOW, 0.26)
    hwire(cell, M2, gate[1] - 0.13, gate[4] + 0.13, y + LINE_HIGH, 0.26)
    vwire(cell, M2, gate[0], pin_y, y + LINE_LOW, 0.2)
    vwire(cell, M2, gate[1], pin_y, y + LINE_HIGH, 0.2)
    vwire(cell, M2, gate[4], head, y + LINE_HIGH, 0.2)
    vwire(cell, M2, gate[5], head, y + LINE_LOW, 0.2)
    rect(cell, M2, gate[2] - 0.13, head - 0.045, gate[3] + 0.13, head + 0.275)
    vwire(cell, M2, gate[2], y + REFERENCE_LINES["PH_AMP_N"], head, 0.2)
    via2_drop(cell, gate[2], y + REFERENCE_LINES["PH_AMP_N"])

    # references below
    for i, net in ((1, "VTL"), (3, "VTM"), (5, "VTH")):
        strip_tap(cell, sd[i], y + 0.04, y + REFERENCE_LINES[net], True)

    # plate and complement above
    for i in (2, 6):
        strip_tap(cell, sd[i], y + 0.96, y + LINE_COMPLEMENT, False)
    hwire(cell, M2, min(sd[2], complement_riser) - 0.16, max(sd[6], complement_riser) + 0.16,
          y + LINE_COMPLEMENT, 0.26)
    for i in (0, 4):
        strip_tap(cell, sd[i], y + 0.96, y + LINE_PLATE, True)
    hwire(cell, M3, min(sd[0], plate_riser) - 0.25, max(sd[4], plate_riser) + 0.25, y + LINE_PLATE, 0.5)
    via2_drop(cell, plate_riser, y + LINE_PLATE)
    return {"VTL": [sd[1]], "VTM": [sd[3]], "VTH": [sd[5]], "PH_AMP_N": [gate[2]], "pins": gate[:2]}


def half_switches(cell, x, y, riser, pin_y):
    """The half unit's two switches: s/d vtm, bh, vtl, gates half_mid and half_low."""
    mos(cell, "n", x, y, 1, 0.5, 2)
    sd = [x + 0.145 + i * (SD + 0.5) for i in range(3)]
    gate = [x + SD + 0.25 + i * (SD + 0.5) for i in range(2)]
    for gx in gate:
        narrow_gate_contact(cell, gx, y + 1 + HEAD)
        vwire(cell, M2, gx, pin_y, y + 1 + HEAD, 0.2)
    strip_tap(cell, sd[0], y + 0.04, y + REFERENCE_LINES["VTM"], True)
    strip_tap(cell, sd[2], y + 0.04, y + REFERENCE_LINES["VTL"], True)
    strip_tap(cell, sd[1], y + 0.96, y + LINE_COMPLEMENT, False)
    hwire(cell, M2, min(sd[1], riser) - 0.16, max(sd[1], riser) + 0.16, y + LINE_COMPLEMENT, 0.26)
    return {"VTL": [sd[2]], "VTM": [sd[0]], "VTH": [], "PH_AMP_N": [], "pins": gate}


def reset_switch(cell, x, y):
    """Reset switch (s/d OUT, INN) and its half-width dummy (both s/d on INN) side by side, heads level.
    INN is joined below the diffusions; OUT rises on m1 past the heads. Returns the tap points."""
    mos(cell, "n", x, y, 1, 0.5, 1)
    dummy_x = x + 1.78
    mos(cell, "n", dummy_x, y + 0.5, 0.5, 0.5, 1)
    head = y + 1 + HEAD
    rst = narrow_gate_contact(cell, x + SD + 0.25, head)
    rst_n = narrow_gate_contact(cell, dummy_x + SD + 0.25, head)

    # inn below
    inn_y = y - 0.32
    for strip_x, top in ((x + 0.935, y + 0.04), (dummy_x + 0.145, y + 0.54), (dummy_x + 0.935, y + 0.54)):
        rect(cell, M1, strip_x - 0.115, inn_y, strip_x + 0.115, top)
    inn_x = dummy_x + 1.58
    hwire(cell, M1, x + 0.82, inn_x + 0.13, inn_y, 0.26)
    for layer in (VIA1, VIA2, VIA3):
        padded_via(cell, layer, inn_x, inn_y)

    # out above
    out_y = y + 2.3
    strip_tap(cell, x + 0.145, y + 0.96, out_y, False)
    return {"rst": (x + SD + 0.25, rst), "rst_n": (dummy_x + SD + 0.25, rst_n), "inn": (inn_x, inn_y),
            "out": (x + 0.145, out_y), "box": (x, inn_y - 0.16, inn_x + 0.13, out_y + 0.16)}


def slot_near(slots, x):
    """The free riser position nearest to x, taken."""
    best = min(slots, key=lambda slot: abs(slot - x))
    slots.remove(best)
    return best


def draw_cds(library):
    cell = library.new_cell("cds")

    # trim array
    rows = [line.split() for line in TRIM_MAP.strip().splitlines()][::-1]
    columns = len(rows[0])

    def plate_net(token):
        if token == "..":
            return None
        name = "PLATE" if token[0] == "u" else "COMPLEMENT"
        return "BH" if token == "uh" else name + token[1]

    tracks = []
    for column in range(columns):
        nets = []
        for row in rows:
            net = plate_net(row[column])
            if net and net not in nets:
                nets.append(net)
        slots = TRACKS if len(nets) > 2 else (TRACKS[0], TRACKS[2])
        tracks.append(dict(zip(nets, slots)))

    bus_y = {net: BUS_TOP - i * BUS_PITCH for i, net in enumerate(BUS)}
    bus_x = {net: [] for net in BUS}

    # units, and their m2 tracks down to the bus
    for column in range(columns):
        x = column * UNIT_PITCH_X
        for row, tokens in enumerate(rows):
            net = plate_net(tokens[column])
            trim_unit(cell, x, row * UNIT_PITCH_Y, tracks[column].get(net))
        for net, slot in tracks[column].items():
            top = max(r for r, tokens in enumerate(rows) if plate_net(tokens[column]) == net)
            vwire(cell, M2, x + slot, bus_y[net] - 0.16, top * UNIT_PITCH_Y - 0.065, 0.28)
            single_cut(cell, VIA1, x + slot, bus_y[net])
            bus_x[net].append(x + slot)

    # top plates: ground rows out to a spine at each side. The inn units get a grid with a line in every
    # column gap, so that each unit has the same inn metal beside it as the units next to the spine.
    width = (columns - 1) * UNIT_PITCH_X + 1
    centre = width / 2
    left_spine = (-1.4, -0.6)
    right_spine = (width + 0.6, width + 1.4)
    inn_rows = [row for row, tokens in enumerate(rows) if tokens[1][0] == "u"]
    inn_bottom = inn_rows[0] * UNIT_PITCH_Y - 0.89
    inn_top = inn_rows[-1] * UNIT_PITCH_Y + 1.89
    gaps = [column * UNIT_PITCH_X + 1.74 for column in range(columns - 1)]
    for x in gaps:
        vwire(cell, M4, x, inn_bottom, inn_top, 0.6)
    for row in range(len(rows)):
        y = row * UNIT_PITCH_Y + 0.5
        if row in inn_rows:
            hwire(cell, M4, gaps[0], gaps[-1], y, 0.4)
            hwire(cell, M4, left_spine[0], 0.5, y, 0.4)
            hwire(cell, M4, width - 0.5, right_spine[1], y, 0.4)
        elif row < inn_rows[0]:
            hwire(cell, M4, left_spine[0], right_spine[1], y, 0.4)
        else:
            hwire(cell, M4, left_spine[0], centre - 0.9, y, 0.4)
            hwire(cell, M4, centre + 0.9, right_spine[1], y, 0.4)

    # main capacitors; x0, y0, x1, y1 is the outer capm edge of their dummy ring. The gap under the
    # ring holds the inn stack's m3, 1.34 um from the capm on either side.
    top_capm = (len(rows) - 1) * UNIT_PITCH_Y + 1
    main_x = centre - MAIN_SIDE / 2 - 2 * MAIN_PITCH
    y0 = top_capm + 3.34
    main_y = y0 + 1 + PLATE_TAB + 1.34
    x0 = main_x - 1.48 - 1
    x1 = main_x + 4 * MAIN_PITCH + MAIN_SIDE + 1.48 + 1
    y1 = main_y + MAIN_SIDE + PLATE_TAB + 1.34 + 1
    for unit in range(5):
        main_unit(cell, main_x + unit * MAIN_PITCH, main_y)

    # inn bridges between the units, half a bridge at the row's ends and, under each cin, a twin of
    # the spine that enters cf, so that every unit has the same inn metal over its plate's margin
    exit_y = main_y + MAIN_SIDE / 2
    for unit, name in enumerate(MAIN_MAP.split()):
        x = main_x + unit * MAIN_PITCH
        hwire(cell, M4, x - 0.74, x + 0.075, exit_y, 0.8)
        hwire(cell, M4, x + MAIN_SIDE - 0.075, x + MAIN_SIDE + 0.74, exit_y, 0.8)
        if name == "cin":
            rect(cell, M4, x + MAIN_SIDE / 2 - 0.3, y0 + 1.3, x + MAIN_SIDE / 2 + 0.3, main_y + 0.1)

    # dummy ring on one m3 plate, its strips split where inn crosses
    for box in ((x0 - 0.44, y0 - 0.44, x1 + 0.44, y0 + 1.14), (x0 - 0.44, y1 - 1.14, x1 + 0.44, y1 + 0.44),
                (x0 - 0.44, y0 - 0.44, x0 + 1.14, y1 + 0.44), (x1 - 1.14, y0 - 0.44, x1 + 0.44, y1 + 0.44)):
        rect(cell, M3, *box)
    spine = (centre - 0.3, centre + 0.3)
    ring_piece(cell, x0, y0, spine[0] - 0.375, y0 + 1, "down")
    ring_piece(cell, spine[1] + 0.375, y0, x1, y0 + 1, "down")
    ring_piece(cell, x0, y1 - 1, x1, y1, "up")
    ring_piece(cell, x0, y0 + 2.48, x0 + 1, y1 - 2.48, "left")
    ring_piece(cell, x1 - 1, y0 + 2.48, x1, exit_y - 0.4 - 0.375, "right")
    ring_piece(cell, x1 - 1, exit_y + 0.4 + 0.375, x1, y1 - 2.48, "right")

    # inn: spine from the trim rows to cf, exit to the right over the ring's m3
    rect(cell, M4, spine[0], inn_bottom, spine[1], main_y + 1)
    rect(cell, M4, main_x + 4 * MAIN_PITCH + MAIN_SIDE - 0.075, exit_y - 0.4, x1 + 1, exit_y + 0.4)
    rect(cell, M3, x1 + 0.44, exit_y - 0.5, x1 + 1, exit_y + 0.5)
    pin(cell, M4, "INN", x1 + 0.5, exit_y - 0.4, x1 + 1, exit_y + 0.4)

    # col from the tabs of the cin units, under the ring's top strip to a pin above it
    col_y = y1 - 0.6
    cin = [unit for unit, name in enumerate(MAIN_MAP.split()) if name == "cin"]
    for unit in cin:
        x = main_x + unit * MAIN_PITCH
        for offset in (0.6, 1.3, 2.0):
            single_cut(cell, VIA2, x + offset, main_y + MAIN_SIDE + 0.25)
        rect(cell, M2, x + 0.4, main_y + MAIN_SIDE + 0.065, x + 2.2, main_y + MAIN_SIDE + 0.435)
        vwire(cell, M2, x + 1.3, main_y + MAIN_SIDE + 0.065, col_y + 0.25, 0.5)
    hwire(cell, M2, main_x + 1.05, main_x + cin[-1] * MAIN_PITCH + 1.55, col_y, 0.5)
    col_x = main_x + MAIN_PITCH + 1.3
    vwire(cell, M2, col_x, col_y, y1 + 1.69, 0.5)
    via2_drop(cell, col_x, y1 + 1.69)
    pin(cell, M3, "COL", col_x - 0.25, y1 + 1.44, col_x + 0.25, y1 + 1.94)

    # reset switch and dummy below cf, left of the spine
    reset_y = main_y - 4.18
    reset = reset_switch(cell, centre - 5.08, reset_y)
    reset_ring = ring(cell, "n", *reset["box"])
    inn_x, inn_y = reset["inn"]
    rect(cell, M4, inn_x - 0.25, inn_y - 0.25, spine[1], inn_y + 0.25)

    # ground shield under the inn spine and stub, joined to the ring's m3 and the switch's tap ring
    rect(cell, M3, inn_x + 0.55, top_capm + 1.39, spine[1] + 0.6, y0)
    for layer in (VIA1, VIA2):
        padded_via(cell, layer, reset_ring[2], y0 - 0.8)

    # out from cf's lower tab to the reset switch and a pin at the left edge
    out_y = reset["out"][1]
    cf_x = main_x + 2 * MAIN_PITCH + 0.48
    via2_drop(cell, cf_x, main_y - 0.25)
    vwire(cell, M2, cf_x, out_y, main_y - 0.25, 0.3)
    edge_x = x0 - 0.44 - 1.6
    hwire(cell, M2, edge_x - 0.14, cf_x + 0.15, out_y, 0.3)
    via2_drop(cell, edge_x, out_y)
    pin(cell, M3, "OUT", edge_x - 0.25, out_y - 0.25, edge_x + 0.25, out_y + 0.25)

    # reset clocks left, then down the left edge
    pin_y = SWITCH_Y - 2.56 - 0.67 - 0.4
    rst_x, rst_y = reset["rst"]
    rst_n_x, rst_n_y = reset["rst_n"]
    rst_n_line = rst_y + 0.5
    for name, line_x, line_y in (("PH_RST", edge_x + 1.5, rst_y), ("PH_RST_N", edge_x + 1.0, rst_n_line)):
        vwire(cell, M2, line_x, pin_y, line_y + 0.13, 0.28)
        pin(cell, M2, name, line_x - 0.14, pin_y, line_x + 0.14, pin_y + 0.5)
    hwire(cell, M2, edge_x + 1.5 - 0.14, rst_x, rst_y, 0.26)
    vwire(cell, M2, rst_n_x, rst_n_y, rst_n_line, 0.2)
    hwire(cell, M2, edge_x + 1.0 - 0.14, rst_n_x + 0.1, rst_n_line, 0.26)

    # switch rows under the bus, risers between the array's tracks
    slots = []
    for column in range(columns):
        x = column * UNIT_PITCH_X
        if len(tracks[column]) < 3:
            slots.append(x + 0.5)
        if column < columns - 1:
            slots += [x + 1.45, x + 2.03]
    taps = {net: [] for net in REFERENCE_LINES}
    risers = []
    for bit in range(6):
        x = SWITCH_X + bit * SWITCH_PITCH
        plate = slot_near(slots, x + 1.725)
        complement = slot_near(slots, x + 4.3)
        found = plate_switches(cell, x, SWITCH_Y, plate, complement, pin_y)
        risers += [(f"PLATE{bit}", plate, SWITCH_Y + LINE_PLATE),
                   (f"COMPLEMENT{bit}", complement, SWITCH_Y + LINE_COMPLEMENT)]
        for name, pin_x in zip((f"LOW{bit}", f"HIGH{bit}"), found["pins"]):
            pin(cell, M2, name, pin_x - 0.1, pin_y, pin_x + 0.1, pin_y + 0.5)
        for net in REFERENCE_LINES:
            taps[net] += found[net]
    half_x = SWITCH_X + 6 * SWITCH_PITCH
    half = slot_near(slots, half_x + 0.935)
    found = half_switches(cell, half_x, SWITCH_Y, half, pin_y)
    risers.append(("BH", half, SWITCH_Y + LINE_COMPLEMENT))
    for name, pin_x in zip(("HALF_MID", "HALF_LOW"), found["pins"]):
        pin(cell, M2, name, pin_x - 0.1, pin_y, pin_x + 0.1, pin_y + 0.5)
    for net in REFERENCE_LINES:
        taps[net] += found[net]
    for net, x, y in risers:
        vwire(cell, M2, x, y, bus_y[net] + 0.16, 0.28)
        single_cut(cell, VIA1, x, bus_y[net])
        bus_x[net].append(x)
    for net in BUS:
        hwire(cell, M1, min(bus_x[net]) - 0.16, max(bus_x[net]) + 0.16, bus_y[net], 0.26)

    # reference lines on m3 to pins at the right end
    for i, (net, height) in enumerate(REFERENCE_LINES.items()):
        stub = half_x + 2.6 + 0.6 * i
        hwire(cell, M3, min(taps[net]) - 0.25, stub + 0.25, SWITCH_Y + height, 0.5)
        via2_drop(cell, stub, SWITCH_Y + height)
        vwire(cell, M2, stub, pin_y, SWITCH_Y + height, 0.28)
        pin(cell, M2, net, stub - 0.14, pin_y, stub + 0.14, pin_y + 0.5)

    # ground: tap ring of the switches, tied to both spines, and the pin
    switch_ring = ring(cell, "n", -0.5, SWITCH_Y - 2.56, width + 0.44, SWITCH_Y + 3.66)

    # ph_amp_n runs below a grounded m3 line on the ring, so that its edges reach no reference. Next to VTH
    # it gave 4 fF, 4 pF over the array's columns.
    shield_y = SWITCH_Y + SHIELD_LINE
    hwire(cell, M3, min(taps["VTL"]) - 0.25, max(taps["VTH"]) + 0.25, shield_y, 0.5)
    ring_y = (switch_ring[1] + switch_ring[1] + TAP_WIDTH) / 2
    for bit in range(7):
        x = SWITCH_X + bit * SWITCH_PITCH - 0.385
        padded_via(cell, VIA1, x, ring_y)
        vwire(cell, M2, x, shield_y, ring_y, 0.26)
        padded_via(cell, VIA2, x, shield_y)
    for spine_x0, spine_x1 in (left_spine, right_spine):
        rect(cell, M4, spine_x0, switch_ring[3] - 0.4, spine_x1, y0 + 0.1)
        for layer in (VIA1, VIA2, VIA3):
            padded_via(cell, layer, (spine_x0 + spine_x1) / 2, switch_ring[3] - 0.145)
    ground_x = width - 0.2
    padded_via(cell, VIA1, ground_x, switch_ring[1] + 0.145)
    vwire(cell, M2, ground_x, pin_y, switch_ring[1] + 0.145, 0.28)
    pin(cell, M2, "GND", ground_x - 0.14, pin_y, ground_x + 0.14, pin_y + 0.5)
    return cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_ota, draw_cds):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        cell = draw(library)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
