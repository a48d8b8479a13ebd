"""Layout of the column's cds stage: the ota and cds cells, drawn for sky130A with gdstk.

python3 layout/cds_stage.py [build/gds]  writes ota.gds, cds.gds and a png of each.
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


def draw_ota(library):
    cell = library.new_cell("ota")
    return cell


def draw_cds(library):
    cell = library.new_cell("cds")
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
