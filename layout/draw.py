# Beakion core cells on SG13G2, drawn with the kit's PCells (library SG13_dev)
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/draw.py -rd cells="follower integrator"
#
# Each cell is written to build/gds/CELL.gds, with a picture in doc/layout_CELL.png.
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ACTIVE = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
NWELL = (31, 0)
PSD = (14, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
METAL1_PIN, METAL1_TEXT = PIN[METAL1], TEXT[METAL1]
METAL3_PIN, METAL3_TEXT = PIN[METAL3], TEXT[METAL3]

ROW_PITCH = 1.4


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(top, name, params, x, y, mirror=False):
    device = top.layout().create_cell(name, "SG13_dev", params)
    rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, x, y)))


def place_turned(top, pcell, x, y):
    """A MOS turned by 90 degrees with its active's lower left corner at (x, y); returns the active."""
    bounds = pcell.dbbox_per_layer(top.layout().layer(*ACTIVE)).transformed(pya.DTrans.R90)
    offset = pya.DVector(x - bounds.left, y - bounds.bottom)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(offset) * pya.DTrans.R90))
    return bounds.moved(offset)


def source_drain(active):
    """Metal1 bars of a turned MOS, bottom and top."""
    return (
        (active.left, active.bottom + 0.07, active.right, active.bottom + 0.23),
        (active.left, active.top - 0.23, active.right, active.top - 0.07),
    )


def gate_below(top, x0, x1):
    """Contacted poly pad below an upright channel from x0 to x1; returns its Metal1 pad."""
    centre = (x0 + x1) / 2
    box(top, POLY, x0, -0.43, x1, -0.1)
    box(top, CONT, centre - 0.08, -0.36, centre + 0.08, -0.2)
    pad = (centre - 0.18, -0.46, centre + 0.18, -0.1)
    box(top, METAL1, *pad)
    return pad


def gate_beside(top, active, y, gate_bottom, gate_top, distance):
    """Poly pad left of a turned MOS, joined to its gate; returns the pad's centre."""
    x = active.left - distance
    box(top, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(top, POLY, x, max(gate_bottom, y - 0.15), active.left - 0.09, min(gate_top, y + 0.15))
    box(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(top, METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    return x


def via1(top, x, y):
    box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(top, METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def port(top, name, x0, y0, x1, y1, metal=METAL1):
    """Metal, pin and name text of a port in the top cell."""
    box(top, metal, x0, y0, x1, y1)
    box(top, PIN[metal], x0, y0, x1, y1)
    text = pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2))
    top.shapes(top.layout().layer(*TEXT[metal])).insert(text)


def draw_follower(layout):
    top = layout.create_cell("follower")

    # substrate tie, MS (source left, drain right), MF (source left, drain right)
    place(top, "ptap1", {"w": "0.78u", "l": "8u"}, -1.4, 0)
    place(top, "nmos", {"w": "8u", "l": "10u", "ng": 1}, 0, 0)
    place(top, "nmos", {"w": "8u", "l": "1u", "ng": 1}, 11.4, 0)

    # gates
    vbn = gate_below(top, 4.84, 5.84)
    gate_in = gate_below(top, 11.74, 12.74)

    # filter capacitor, bottom plate on VSS, top plate on OUT
    place(top, "cmim", {"w": "3.2u", "l": "3.2u"}, 5.5, 10.0)
    place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
          4.6, 8.7)
    box(top, METAL5, 4.25, 8.4, 5.3, 9.8)
    place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
          11.04, 11.6)
    box(top, TOP_METAL1, 8.0, 10.7, 10.5, 12.5)

    # VSS: tie and MS source, strap over to the bottom plate
    box(top, METAL1, -1.26, 7.8, -0.76, 9.0)
    box(top, METAL1, 0.07, 7.9, 0.23, 9.0)
    vss = (-1.26, 8.4, 4.95, 9.0)
    box(top, METAL1, *vss)

    # OUT: MS drain and MF source, up to the top plate
    out = (10.45, 0.0, 11.63, 11.91)
    box(top, METAL1, *out)

    # VDD: MF drain
    vdd = (12.85, 3.0, 13.01, 5.0)

    for name, shape in [("IN", gate_in), ("OUT", out), ("VBN", vbn), ("VDD", vdd), ("VSS", vss)]:
        port(top, name, *shape)
    return top


def draw_integrator(layout):
    top = layout.create_cell("integrator")
    stack = {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}
    plate_stack = {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}

    # devices: MC on the substrate, then P0, S0 and P1 (mirrored) in one n-well
    place(top, "ptap1", {"w": "0.78u", "l": "0.78u"}, -1.4, 0)
    place(top, "nmos", {"w": "1u", "l": "2u", "ng": 1}, 0, 0)
    place(top, "pmos", {"w": "0.3u", "l": "1u", "ng": 1}, 3.4, 0)
    place(top, "pmos", {"w": "0.15u", "l": "1u", "ng": 1}, 5.5, 0)
    place(top, "pmos", {"w": "0.15u", "l": "2u", "ng": 1}, 10.4, 0, mirror=True)
    place(top, "ntap1", {"w": "1u", "l": "1u"}, 10.9, -0.3)
    box(top, NWELL, 3.0, -0.6, 12.2, 1.0)
    box(top, PSD, 3.22, -0.225, 10.58, 0.525)

    # gates
    vcas = gate_below(top, 0.34, 2.34)
    pre_b = gate_below(top, 3.74, 4.74)
    smp_b = gate_below(top, 5.87, 6.87)
    hrst_b = gate_below(top, 8.03, 10.03)

    # capacitors, bottom plates joined on Metal5
    place(top, "cmim", {"w": "6.4u", "l": "6.4u"}, -1.4, 3.4)
    place(top, "cmim", {"w": "4.6u", "l": "4.6u"}, 6.2, 3.4)
    box(top, METAL5, 5.5, 2.8, 5.7, 8.6)
    box(top, METAL5, -2.0, 1.8, -0.55, 2.8)

    # N0: MC drain, P0 drain, S0 source, up to the top plate of C0
    box(top, METAL1, 2.45, 1.0, 2.61, 1.55)
    box(top, METAL1, 4.85, 0.3, 5.01, 1.55)
    box(top, METAL1, 5.57, 0.28, 5.73, 1.55)
    n0 = (2.45, 1.25, 5.73, 1.55)
    box(top, METAL1, *n0)
    place(top, "via_stack", stack, 4.13, 2.2)
    box(top, METAL1, 3.98, 1.55, 4.28, 1.9)
    box(top, TOP_METAL1, 3.31, 1.38, 4.95, 3.6)

    # N1: S0 drain, P1 drain, up to the top plate of C_hold
    box(top, METAL1, 7.01, 0.28, 7.17, 1.55)
    box(top, METAL1, 7.73, 0.28, 7.89, 1.55)
    n1 = (7.01, 1.25, 7.89, 1.55)
    box(top, METAL1, *n1)
    place(top, "via_stack", stack, 7.43, 2.2)
    box(top, METAL1, 7.28, 1.55, 7.58, 1.9)
    box(top, TOP_METAL1, 6.61, 1.38, 8.25, 4.0)

    # VSS: substrate tie up to the capacitor bottom plates
    place(top, "via_stack", plate_stack, -1.0, 2.2)
    vss = (-1.26, 0.09, -0.76, 1.9)
    box(top, METAL1, *vss)

    # VDD rail: P0 and P1 sources and the n-well tie
    vdd = (3.4, -1.1, 11.82, -0.8)
    box(top, METAL1, *vdd)
    box(top, METAL1, 3.47, -0.8, 3.63, 0.0)
    box(top, METAL1, 10.17, -0.8, 10.33, 0.02)
    box(top, METAL1, 10.98, -0.8, 11.82, -0.27)

    # COL: MC source
    box(top, METAL1, 0.07, -0.7, 0.23, 0.0)
    col = (-0.1, -1.1, 0.4, -0.7)
    box(top, METAL1, *col)

    # ports
    for name, shape in [("COL", col), ("N1", n1), ("VCAS", vcas), ("PRE_B", pre_b), ("SMP_B", smp_b),
                        ("HRST_B", hrst_b), ("VDD", vdd), ("VSS", vss), ("N0", n0)]:
        port(top, name, *shape)
    return top


def draw_pixel_replica(layout):
    top = layout.create_cell("pixel_replica")

    def pcell(kind, w, l):
        return layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": 1})

    def upright(kind, w, l, x, y):
        """An unturned MOS at (x, y): its active, left and right Metal1 strips and gate span."""
        device = pcell(kind, f"{w}u", f"{l}u")
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
        strip_x = l + 0.45
        active = pya.DBox(x, y, x + l + 0.68, y + w)
        return active, (x + 0.07, x + 0.23), (x + strip_x, x + strip_x + 0.16), (x + 0.34, x + 0.34 + l)

    def pad_below(active, gate, centre=None):
        """Contacted poly pad under an unturned gate; returns the Metal1 pad."""
        c = (gate[0] + gate[1]) / 2 if centre is None else centre
        y = active.bottom
        box(top, POLY, max(gate[0], c - 0.5), y - 0.53, min(gate[1], c + 0.5), y - 0.1)
        box(top, POLY, c - 0.15, y - 0.53, c + 0.15, y - 0.1)
        box(top, CONT, c - 0.08, y - 0.46, c + 0.08, y - 0.3)
        pad = (c - 0.18, y - 0.56, c + 0.18, y - 0.2)
        box(top, METAL1, *pad)
        return pad

    def via2_at(x, y):
        box(top, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(top, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box(top, METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3_at(x, y):
        box(top, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(top, METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box(top, METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    half = pcell("nmos", "2u", "1u")
    select = pcell("nmos", "1u", "0.13u")
    reset = pcell("nmos", "0.15u", "0.13u")

    # ISFET row, 2u/1u halves
    pitch = 2.9
    roles = ["dummy", "pixel", "replica", "replica", "pixel", "dummy"]
    row = [place_turned(top, half, index * pitch, 0.0) for index in range(len(roles))]
    middle = row[0].center().y
    gate_bottom, gate_top = row[0].bottom + 0.34, row[0].top - 0.34
    bars = [source_drain(active) for active in row]
    pads = {}
    for index, (active, role) in enumerate(zip(row, roles)):
        if index == 2:
            continue
        # the inner replica pad sits clear of its own drain bar, so VRST can rise beside it
        distance = 0.35 if index == 3 else 0.23
        pads[index] = gate_beside(top, active, middle, gate_bottom, gate_top, distance)
    for index in (0, 5):
        # dummy: gate, source and drain on VSS, strip down to the tie rail
        pad, (bottom, upper), active = pads[index], bars[index], row[index]
        box(top, METAL1, pad - 0.13, -3.58, pad + 0.13, upper[3])
        box(top, METAL1, pad - 0.13, upper[1], active.right, upper[3])
        box(top, METAL1, pad - 0.13, bottom[1], active.right, bottom[3])

    pixel = [row[1], row[4]]
    replica = [row[2], row[3]]

    # replica gates joined in poly across the gap; VRST rises on Metal1 from the inner pad
    box(top, POLY, replica[0].right + 0.05, middle - 0.15, pads[3], middle + 0.15)
    vrst_x, vrst_y = pads[3], 2.62
    box(top, METAL1, vrst_x - 0.13, middle, vrst_x + 0.13, vrst_y + 0.15)
    via1(top, vrst_x, vrst_y)

    # replica sources joined on Metal1 (srcr)
    box(top, METAL1, replica[0].left, bars[2][0][1], replica[1].right, bars[3][0][3])

    # pixel drains (COL) on Metal3, replica drains (dr) on Metal2, both above the row
    col_y, source_y = row[0].top + 0.14, row[0].bottom - 0.14
    for active in pixel + replica:
        x = active.center().x
        box(top, METAL1, x - 0.2, row[0].top - 0.23, x + 0.2, col_y + 0.2)
        via1(top, x, col_y)
    for active in pixel:
        x = active.center().x
        box(top, METAL2, x - 0.2, col_y - 0.2, x + 0.2, col_y + 0.2)
        via2_at(x, col_y)
    left, right = pixel[0].center().x - 0.15, pixel[1].center().x + 0.15
    port(top, "COL", left, col_y - 0.105, right, col_y + 0.105, METAL3)
    dr_x = 4.65
    box(top, METAL2, dr_x - 0.15, col_y - 0.105, replica[1].center().x + 0.15, col_y + 0.105)

    # pixel sources (src) on Metal2 below the row
    for active in pixel:
        x = active.center().x
        box(top, METAL1, x - 0.2, source_y - 0.2, x + 0.2, row[0].bottom + 0.23)
        via1(top, x, source_y)
    box(top, METAL2, pixel[0].center().x - 0.15, source_y - 0.105, pixel[1].center().x + 0.15,
        source_y + 0.105)

    # pixel gates (PLATE) on Metal2 out to the capacitor
    plate_x = 18.0
    for index in (1, 4):
        via1(top, pads[index], middle)
    port(top, "PLATE", pads[1] - 0.15, middle - 0.105, plate_x, middle + 0.105, METAL2)

    # row select and its replica copy, sources on the floor line
    select_y, floor_y = -2.0, -2.45
    mn1 = place_turned(top, select, pixel[0].center().x - 0.5, select_y)
    mn1r = place_turned(top, select, replica[0].right - 0.5, select_y)
    y = mn1.center().y
    sel_x = gate_beside(top, mn1, y, y - 0.065, y + 0.065, 0.45)
    vdd_gate_x = gate_beside(top, mn1r, y, y - 0.065, y + 0.065, 0.45)
    for x, name in ((sel_x, "SEL"), (vdd_gate_x, "VDD")):
        port(top, name, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    via1(top, vdd_gate_x, y)
    via2_at(vdd_gate_x, y)
    via3_at(vdd_gate_x, y)
    for device in (mn1, mn1r):
        x = device.center().x
        box(top, METAL1, x - 0.25, floor_y - 0.15, x + 0.25, device.bottom + 0.23)
        via1(top, x, floor_y)
    x = pixel[0].center().x
    box(top, METAL1, x - 0.2, mn1.top - 0.23, x + 0.2, source_y)
    x = mn1r.center().x
    box(top, METAL1, x - 0.25, mn1r.top - 0.23, x + 0.25, row[0].bottom + 0.23)
    floor_x = 17.1
    box(top, METAL2, mn1.center().x - 0.15, floor_y - 0.105, floor_x + 0.1, floor_y + 0.105)
    via2_at(floor_x, floor_y)

    # substrate ties along the bottom, VSS up the left edge on Metal2
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "22.4u", "l": "0.5u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(-1.3, -3.6))))
    port(top, "VSS", -1.3, -3.58, 21.1, -3.12)
    vss_x = -1.0
    via1(top, vss_x, -3.35)
    box(top, METAL2, vss_x - 0.1, -3.35, vss_x + 0.1, 20.62)

    # replica cascode, diode to VCAS, source on dr
    mcr, mcr_left, mcr_right, mcr_gate = upright("nmos", 1, 2, 4.5, 3.0)
    gate = pad_below(mcr, mcr_gate)
    box(top, METAL1, gate[0], gate[1], mcr_right[1], gate[3])
    box(top, METAL1, mcr_right[0], gate[1], mcr_right[1], mcr.top + 0.6)
    port(top, "VCAS", mcr_right[0], mcr.bottom, mcr_right[1], mcr.top)
    via1(top, dr_x, 3.5)
    box(top, METAL2, dr_x - 0.1, col_y, dr_x + 0.1, 3.5)

    # level shift MSH, long and narrow, gate on VCAS, from VDD to VRST
    msh_y = 8.0
    msh, msh_left, msh_right, msh_gate = upright("nmos", 0.3, 26, 0.0, msh_y)
    gate = pad_below(msh, msh_gate, 10.34)
    vcas_x = (gate[0] + gate[2]) / 2
    box(top, METAL1, mcr_right[0], mcr.top + 0.4, vcas_x + 0.18, mcr.top + 0.6)
    box(top, METAL1, vcas_x - 0.18, mcr.top + 0.4, vcas_x + 0.18, gate[3])
    msh_vrst_x = (msh_right[0] + msh_right[1]) / 2
    via1(top, msh_vrst_x, msh_y + 0.15)
    box(top, METAL2, msh_vrst_x - 0.1, vrst_y, msh_vrst_x + 0.1, msh_y + 0.15)

    # floating-gate reset, source to VRST, drain to PLATE on Metal3
    mn2 = place_turned(top, reset, 13.4, 3.2)
    y = mn2.center().y
    x = gate_beside(top, mn2, y, y - 0.065, y + 0.065, 0.45)
    port(top, "RST", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    x = mn2.center().x
    box(top, METAL1, x - 0.15, vrst_y - 0.15, x + 0.15, mn2.bottom + 0.23)
    via1(top, x, vrst_y)
    box(top, METAL1, mn2.left, mn2.top - 0.23, mn2.right, mn2.top + 0.3)
    box(top, METAL1, x - 0.15, mn2.top, x + 0.15, mn2.top + 0.3)
    via1(top, x, mn2.top + 0.12)
    via2_at(x, mn2.top + 0.12)
    via2_at(x, middle)
    box(top, METAL3, x - 0.1, middle, x + 0.1, mn2.top + 0.12)

    # MN0G, a diode of ISFET halves' density that sets MSH's current, from VRST to the floor
    mng, mng_left, mng_right, mng_gate = upright("nmos", 4, 1, 15.0, 3.0)
    gate = pad_below(mng, mng_gate)
    box(top, METAL1, gate[0], gate[1], mng_right[1], gate[3])
    box(top, METAL1, mng_right[0], gate[1], mng_right[1], mng.bottom)
    vrst_end = (gate[0] + gate[2]) / 2
    via1(top, vrst_end, vrst_y)
    port(top, "VRST", vrst_x - 0.15, vrst_y - 0.105, msh_vrst_x + 0.1, vrst_y + 0.105, METAL2)
    box(top, METAL1, mng_left[0], mng.top, mng_left[1], mng.top + 0.45)
    box(top, METAL1, mng_left[0], mng.top + 0.25, floor_x + 0.2, mng.top + 0.45)
    via1(top, floor_x, mng.top + 0.35)
    via2_at(floor_x, mng.top + 0.35)

    # floor sink and its bias diode, sources on VSS
    sink_y = 10.0
    mnb, mnb_left, mnb_right, mnb_gate = upright("nmos", 1, 2, 1.0, sink_y)
    mnk, mnk_left, mnk_right, mnk_gate = upright("nmos", 3, 2, 5.0, sink_y)
    nb_pad = pad_below(mnb, mnb_gate)
    sink_pad = pad_below(mnk, mnk_gate)
    box(top, METAL1, nb_pad[0], nb_pad[1], sink_pad[2], nb_pad[3])
    box(top, METAL1, mnb_right[0], nb_pad[1], mnb_right[1], mnb.top + 0.6)
    vss_y = 10.5
    for strip in (mnb_left, mnk_left):
        via1(top, (strip[0] + strip[1]) / 2, vss_y)
    box(top, METAL2, vss_x, vss_y - 0.1, (mnk_left[0] + mnk_left[1]) / 2, vss_y + 0.1)
    floor_line = 12.8
    x = (mnk_right[0] + mnk_right[1]) / 2
    via1(top, x, floor_line)
    box(top, METAL2, x, floor_line - 0.1, floor_x, floor_line + 0.1)
    via2_at(floor_x, floor_line)
    box(top, METAL3, floor_x - 0.1, floor_y, floor_x + 0.1, floor_line)
    nb_line = 11.45
    x = (mnb_right[0] + mnb_right[1]) / 2
    via1(top, x, nb_line)

    # PMOS diode stack of the floor and the sink's bias source, in one n-well on VDD
    stack_y = 15.0
    stack = [upright("pmos", 4.5, 0.5, x, stack_y) for x in (9.0, 11.4, 13.8)]
    for active, left_strip, right_strip, gate_span in stack:
        pad = pad_below(active, gate_span)
        box(top, METAL1, pad[0], pad[1], right_strip[1], pad[3])
        box(top, METAL1, right_strip[0], pad[1], right_strip[1], active.bottom)
    for (active, _, right_strip, _), (_, next_left, _, _) in zip(stack, stack[1:]):
        box(top, METAL1, right_strip[0], active.top, next_left[1], active.top + 0.36)
        box(top, METAL1, right_strip[0], active.top - 0.1, right_strip[1], active.top + 0.36)
        box(top, METAL1, next_left[0], active.top - 0.1, next_left[1], active.top + 0.36)
    active, _, right_strip, _ = stack[2]
    x = (right_strip[0] + right_strip[1]) / 2
    via1(top, x, active.bottom + 1.0)
    box(top, METAL2, x - 0.1, floor_line, x + 0.1, active.bottom + 1.0)
    bias_y = 21.0
    mpb, mpb_left, mpb_right, mpb_gate = upright("pmos", 0.15, 20, 0.0, bias_y)
    bias_pad = pad_below(pya.DBox(mpb.left, mpb.bottom + 0.02, mpb.right, mpb.top), mpb_gate, 1.5)
    via1(top, 1.5, (bias_pad[1] + bias_pad[3]) / 2)
    box(top, METAL2, vss_x - 0.1, 20.52, 1.5, 20.72)
    x = (mpb_right[0] + mpb_right[1]) / 2
    via1(top, x, bias_y + 0.15)
    box(top, METAL2, x - 0.1, nb_line - 0.1, x + 0.1, bias_y + 0.15)
    box(top, METAL2, (mnb_right[0] + mnb_right[1]) / 2 - 0.1, nb_line - 0.1, x + 0.1, nb_line + 0.1)
    box(top, NWELL, -0.6, 14.0, 21.2, 21.9)
    tie = layout.create_cell("ntap1", "SG13_dev", {"w": "2u", "l": "0.6u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(17.0, 17.0))))

    # VDD rail: the stack's top, MPB, MSH, the n-well tie and, on Metal4, the replica's select copy
    rail = (-1.3, 22.2, 21.1, 22.7)
    port(top, "VDD", *rail)
    box(top, METAL1, msh_left[0], msh.top - 0.1, msh_left[1], rail[1])
    active, left_strip, _, _ = stack[0]
    box(top, METAL1, left_strip[0], active.top - 0.1, left_strip[1], rail[1])
    box(top, METAL1, 17.0, 17.0, 17.6, rail[1])
    via1(top, vdd_gate_x, 22.45)
    via2_at(vdd_gate_x, 22.45)
    via3_at(vdd_gate_x, 22.45)
    box(top, METAL4, vdd_gate_x - 0.1, select_y, vdd_gate_x + 0.1, 22.45)

    # floating-gate MIM, top plate up from the PLATE line, bottom plate down to the tie rail
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "5.2u", "l": "5.2u"})
    mim_x, mim_y = plate_x + 1.2, -1.9
    top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(pya.DVector(mim_x, mim_y))))
    to_top = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                                         "vn_columns": 2, "vn_rows": 2})
    top.insert(pya.DCellInstArray(to_top.cell_index(), pya.DTrans(pya.DVector(plate_x, middle))))
    box(top, TOP_METAL1, plate_x - 0.82, middle - 0.82, mim_x + 1.0, middle + 0.82)
    to_bottom = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                            "vn_columns": 2, "vn_rows": 2})
    top.insert(pya.DCellInstArray(to_bottom.cell_index(), pya.DTrans(pya.DVector(mim_x + 1.0, -3.35))))
    box(top, METAL5, mim_x + 0.65, -3.66, mim_x + 1.35, mim_y - 0.5)

    return top


# comparator: two mirrored device columns about x = 0, logic row under the VSS rail
MIRROR = {"p1": "p2", "p2": "p1", "outp": "outn", "outn": "outp", "INP": "INN", "INN": "INP"}

# Core column left of the axis, top to bottom: name, kind, w, l, upper strip, lower strip, gate,
# gate contact end, space above. The right column is its mirror with MIRROR applied, so the input
# pair comes out as a cross-quad (M2b over M1a on the left, M1b over M2a on the right).
COLUMN = [
    ("MT", "pmos", 0.75, 0.13, "VDD", "tail", "clkb", "outer", 0.0),
    ("M2b", "pmos", 1.5, 0.13, "tail", "p2", "INN", "outer", 0.21),
    ("M1a", "pmos", 1.5, 0.13, "p1", "tail", "INP", "outer", 0.65),
    ("MQ1", "pmos", 1.0, 0.5, "tail", "p1", "VSS", "outer", 0.21),
    ("M3", "pmos", 1.5, 0.13, "p1", "outn", "outp", "inner", 0.21),
    ("M5", "nmos", 1.0, 0.13, "outn", "VSS", "outp", "inner", 0.7),
    ("MN1", "nmos", 1.0, 0.13, "p1", "ntail", "INP", "outer", 0.21),
]
GAP = 0.65                  # active edge to the axis
P_INNER, P_OUTER = 0.85, 1.4
OUT_VIA = 1.4
P_STUB = 0.32
GATE_LINE, GATE_LINE_HALF = 0.31, 0.155
M1_WIDE_SPACE = 0.22        # Metal1 beside a line wider than 0.3 um over more than 1 um
VSS_LANE = 1.99
LANES = {"inner": 2.9, "outer": 3.35, "clkb": 3.8}
EDGE = 5.25
VDD_LINK = 5.1
SHIELD = 0.25
OUT_TURN = 4.35

# Logic columns left to right, NMOS over PMOS on one gate, with the clock inverter split in two
# halves at the ends, away from the latch's q and qb tracks and alike for outp and outn:
# N strips (left, right), P strips (left, right), gate, side of the N-P drain join or None
LOGIC = [
    ("MCKN", "MCKP", 0.15, 0.3, ("clkb", "VSS"), ("clkb", "VDD"), "CLK", "left"),
    ("MIN2", "MIP2", 0.15, 0.25, ("VSS", "resetb"), ("VDD", "resetb"), "outn", "right"),
    ("MON", "MOP", 0.5, 1.0, ("VSS", "OUT"), ("VDD", "OUT"), "qb", "right"),
    ("MB3", "MB1", 0.5, 0.5, ("qb", "qba"), ("qb", "VDD"), "resetb", "left"),
    ("MB4", "MB2", 0.5, 0.5, ("qba", "VSS"), ("VDD", "qb"), "q", None),
    ("MA4", "MA2", 0.5, 0.5, ("VSS", "qa"), ("q", "VDD"), "qb", None),
    ("MA3", "MA1", 0.5, 0.5, ("qa", "q"), ("VDD", "q"), "setb", "right"),
    ("MIN1", "MIP1", 0.15, 0.25, ("setb", "VSS"), ("setb", "VDD"), "outp", "left"),
    ("MCKN", "MCKP", 0.15, 0.3, ("VSS", "clkb"), ("VDD", "clkb"), "CLK", "right"),
]
LOGIC_PITCH = 1.1


def wire(top, layer, x0, y0, x1, y1, half=0.1):
    box(top, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via1_bar(top, x, y, upright=False):
    a, b = (0.105, 0.145) if upright else (0.145, 0.105)
    box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL1, x - a, y - b, x + a, y + b)
    a, b = (0.1, 0.145) if upright else (0.145, 0.1)
    box(top, METAL2, x - a, y - b, x + a, y + b)


def via2(top, x, y, upright=False):
    a, b = (0.1, 0.145) if upright else (0.145, 0.1)
    box(top, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL2, x - a, y - b, x + a, y + b)
    box(top, METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via3(top, x, y):
    box(top, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    box(top, METAL4, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def stack(top, x, y):
    via1_bar(top, x, y)
    via2(top, x, y)
    box(top, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label_on(top, name, shape, layers):
    box(top, layers[0], *shape)
    x, y = (shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2
    top.shapes(top.layout().layer(*layers[1])).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def mos(top, kind, w, l, trans):
    """Place a MOS; return its active, its Metal1 strips sorted by x then y, and its gate poly."""
    layout = top.layout()
    device = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    top.insert(pya.DCellInstArray(device.cell_index(), trans))
    active = trans * device.dbbox_per_layer(layout.layer(*ACTIVE))
    gate = trans * device.dbbox_per_layer(layout.layer(*POLY))
    strips = {(b.left, b.bottom, b.right, b.top) for b in
              (trans * s.dbox for s in device.shapes(layout.layer(*METAL1)).each())}
    return active, [pya.DBox(*s) for s in sorted(strips)], gate


def turned(top, kind, w, l, side, inner, y0):
    """A MOS with horizontal strips, active from |x| = inner outwards and its bottom at y0."""
    if side < 0:
        trans = pya.DTrans(pya.DTrans.R90, pya.DVector(-inner, y0))
    else:
        trans = pya.DTrans(pya.DTrans.M45, pya.DVector(inner, y0))
    active, strips, gate = mos(top, kind, w, l, trans)
    strips.sort(key=lambda b: b.bottom)
    return active, strips[0], strips[-1], gate


def side_contact(top, active, gate, outward):
    """Contacted poly pad beyond the left (outward < 0) or right end of a turned gate."""
    edge = active.right if outward > 0 else active.left
    x = edge + outward * 0.34
    y = gate.center().y
    half = max(0.15, gate.height() / 2)
    box(top, POLY, edge, gate.bottom, x + outward * 0.15, gate.top)
    box(top, POLY, x - 0.15, y - half, x + 0.15, y + half)
    box(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(top, METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    return x, y


def span(*boxes):
    """Metal1 fill over the common x range of strips, between their outer y edges."""
    x0 = max(b.left for b in boxes)
    x1 = min(b.right for b in boxes)
    return x0, min(b.bottom for b in boxes), x1, max(b.top for b in boxes)


def draw_comparator(layout):
    top = layout.create_cell("comparator")

    # core columns
    rows = {}
    y = 0.0
    for name, kind, w, l, upper, lower, gate_net, end, space in COLUMN:
        y -= space + l + 0.68
        for side in (-1, 1):
            active, bottom, upper_strip, gate = turned(top, kind, w, l, side, GAP, y)
            outward = side if end == "outer" else -side
            pad = side_contact(top, active, gate, outward)
            rows[name, side] = (active, bottom, upper_strip, pad)

    def row(name, side):
        return rows[name, side]

    # resets beside M5 and M6
    for side in (-1, 1):
        m5 = row("M5", side)[0]
        active, bottom, upper_strip, gate = turned(top, "nmos", 0.2, 0.13, side, 2.25, m5.bottom - 0.03)
        pad = side_contact(top, active, gate, side)
        rows["MR", side] = (active, bottom, upper_strip, pad)

    # tail switch of the NMOS pair on the axis
    y_mn = row("MN1", -1)[0].bottom
    mnt_top = y_mn - 0.3
    trans = pya.DTrans(pya.DTrans.R90, pya.DVector(0.15, mnt_top - 2.68))
    mnt, mnt_strips, mnt_gate = mos(top, "nmos", 0.3, 2.0, trans)
    mnt_strips.sort(key=lambda b: b.bottom)
    clk_pads = [side_contact(top, mnt, mnt_gate, side) for side in (-1, 1)]

    y_top = row("MT", -1)[0].top
    vdd_rail = (y_top + 0.5, y_top + 2.3)
    vss_rail = (mnt.bottom - 1.2, mnt.bottom - 0.4)

    for side in (-1, 1):
        s = side

        def net(name):
            return MIRROR.get(name, name) if s > 0 else name

        mt, m2b, m1a, mq, m3, m5, mn, mr = (row(n, s) for n in ("MT", "M2b", "M1a", "MQ1", "M3", "M5", "MN1", "MR"))

        # VDD to the rail, tail and p node joins, output node plate
        strip = mt[2]
        box(top, METAL1, strip.left, strip.bottom, strip.right, vdd_rail[0] + 0.1)
        x0, y0, x1, y1 = span(mt[1], m2b[2])
        box(top, METAL1, 0, y0, s * mt[0].width() + s * GAP, y1)
        x0, y0, x1, y1 = span(m1a[1], mq[2])
        box(top, METAL1, 0, y0, s * (mq[0].width() + GAP), y1)
        box(top, METAL1, *span(mq[1], m3[2]))

        # The output plate is wider than 0.3 um and runs beside the cross-coupled gate line for over
        # 1 um, so its inner edge stops 0.22 um from that line (M1.e). The strips still reach the active.
        x0, y0, x1, y1 = span(m3[1], m5[2])
        clear = GATE_LINE + GATE_LINE_HALF + M1_WIDE_SPACE
        if s > 0:
            x0 = max(x0, clear)
        else:
            x1 = min(x1, -clear)
        box(top, METAL1, x0, y0, x1, y1)

        # M5 and its reset share VSS and the output node
        for a, b in ((m5[1], mr[1]), (m5[2], mr[2])):
            box(top, METAL1, min(a.left, b.left, a.right, b.right), min(a.bottom, b.bottom),
                max(a.left, b.left, a.right, b.right), max(a.top, b.top))

        # ntail bar to the axis
        strip = mn[1]
        box(top, METAL1, 0, strip.bottom, s * (mn[0].width() + GAP), strip.top)

        # p-node crossing between the M2b and M1a rows
        y_upper = m2b[0].bottom
        y_lower = m1a[0].top
        x_far = s * P_OUTER
        box(top, METAL1, x_far - 0.145, y_upper - 0.145, x_far + 0.145, m2b[1].top)
        stack(top, x_far, y_upper)
        box(top, METAL3, x_far - 0.2, y_upper - 0.2, x_far + 0.2, y_upper + 0.2)
        x_near = -s * P_INNER
        x_own = s * P_INNER
        box(top, METAL1, x_own - 0.145, m1a[2].bottom, x_own + 0.145, y_lower + 0.145)
        via1_bar(top, x_own, y_lower)
        if net("p2") == "p2":
            # the left half's p2 crosses in Metal3, p1 passes under it in Metal2
            wire(top, METAL3, x_far, y_upper, x_near, y_upper)
            wire(top, METAL3, x_near, y_upper, x_near, y_lower)
            via2(top, x_near, y_lower)
        else:
            wire(top, METAL2, x_far, y_upper, x_near, y_upper)
            wire(top, METAL2, x_near, y_upper, x_near, y_lower)

        # p node down to the charge path, M3 and MN1
        y_p = (span(mq[1], m3[2])[1] + span(mq[1], m3[2])[3]) / 2
        y_n = mn[2].center().y
        wire(top, METAL2, x_own, y_lower, x_own, y_n)
        via1_bar(top, x_own, y_p)
        via1_bar(top, x_own, y_n)

        # cross-coupled gates: a Metal1 line beside the axis, reached by the other half's output
        x_line = s * GATE_LINE
        wire(top, METAL1, x_line, m3[3][1], x_line, m5[3][1], GATE_LINE_HALF)
        y_plate = (m3[0].bottom + m5[0].top) / 2
        y_out = y_plate + (0.25 if s < 0 else -0.25)
        stack(top, s * OUT_VIA, y_out)
        wire(top, METAL3, s * OUT_VIA, y_out, -x_line, y_out)
        stack(top, -x_line, y_out)

        # The output leaves the core in Metal4 and turns down outside the lanes. A grounded Metal3
        # plate lies between it and the inner input lane where they cross, to keep each decision
        # from coupling into the opposite input.
        x_turn = s * OUT_TURN
        via3(top, s * OUT_VIA, y_out)
        wire(top, METAL4, s * OUT_VIA, y_out, x_turn, y_out)
        box(top, METAL3, s * (VSS_LANE - 0.145), y_out - SHIELD, s * (LANES["inner"] + 0.27), y_out + SHIELD)
        via2(top, s * VSS_LANE, y_out, True)
        rows["out", s] = (x_turn, y_out)
        rows["probe", s] = (s * OUT_VIA, y_out)

        # VSS lane: charge-path gate, M5 and its reset, rail
        x_vss = s * VSS_LANE
        wire(top, METAL2, x_vss, mq[3][1], x_vss, sum(vss_rail) / 2)
        via1_bar(top, x_vss, mq[3][1], True)
        via1_bar(top, x_vss, (m5[1].bottom + m5[1].top) / 2, True)
        via1_bar(top, x_vss, sum(vss_rail) / 2, True)

        # input and clkb lanes beside the column
        x_inner, x_outer, x_clkb = (s * LANES[k] for k in ("inner", "outer", "clkb"))
        # The inputs cross over the VDD rail between two VDD shields, so that each has the rail
        # below it and the other input and a shield beside it.
        y_rail = sum(vdd_rail) / 2
        y_cross = {"INP": y_rail + 0.225, "INN": y_rail - 0.225}
        inner_net, outer_net = net("INP"), net("INN")
        for x_gate, y_gate, x_lane in ((m1a[3][0], m1a[3][1], x_inner), (mn[3][0], mn[3][1], x_inner),
                                       (m2b[3][0], m2b[3][1], x_outer), (mt[3][0], mt[3][1], x_clkb),
                                       (mr[3][0], mr[3][1], x_clkb)):
            wire(top, METAL1, x_gate, y_gate, x_lane, y_gate, 0.155)
            via1_bar(top, x_lane, y_gate, True)
        wire(top, METAL2, x_inner, y_cross["INP"], x_inner, mn[3][1])
        wire(top, METAL2, x_outer, y_cross["INP"], x_outer, m2b[3][1])
        via2(top, x_inner, y_cross[inner_net], True)
        via2(top, x_outer, y_cross[outer_net], True)
        wire(top, METAL3, x_inner, y_cross[inner_net], -x_outer, y_cross[inner_net])
        rows["cross", inner_net] = (min(x_inner, -x_outer), y_cross[inner_net], max(x_inner, -x_outer))
        rows["clkb", s] = (x_clkb, mt[3][1])

    # shields of the input crossing
    for y in (sum(vdd_rail) / 2 - 0.675, sum(vdd_rail) / 2 + 0.675):
        wire(top, METAL3, -4.0, y, 4.0, y)
        for x in (-4.0, 4.0):
            stack(top, x, y)

    # the tail line on the axis
    upper = span(row("MT", -1)[1], row("M2b", -1)[2])
    lower = span(row("M1a", -1)[1], row("MQ1", -1)[2])
    box(top, METAL1, -0.1, lower[1], 0.1, upper[3])

    # p1 crosses the tail line in Metal2 and p2 in Metal3, so p2 gets a Metal2 stub over the
    # tail bar below to balance their loads
    y_stub = (lower[1] + lower[3]) / 2
    wire(top, METAL2, P_STUB, y_stub, P_INNER, y_stub)

    # NMOS tail switch: ntail above, VSS below, CLK pads joined in Metal2
    box(top, METAL1, -0.15, mnt_strips[-1].bottom, 0.15, row("MN1", -1)[1].top)
    box(top, METAL1, -0.15, vss_rail[1] - 0.1, 0.15, mnt_strips[0].top)
    y_clk = clk_pads[0][1]
    for x, _ in clk_pads:
        via1_bar(top, x, y_clk)
    wire(top, METAL2, clk_pads[0][0], y_clk, clk_pads[1][0], y_clk)
    for x, _ in clk_pads:
        via2(top, x, y_clk)

    # logic row under the VSS rail
    y_clkb = vss_rail[0] - 0.4
    y_n = y_clkb - 0.9
    y_1 = y_n - 0.35
    y_pad = y_1 - 0.52
    y_2 = y_pad - 0.52
    y_p = y_2 - 0.35
    vdd_low = (y_p - 2.3, y_p - 1.5)
    points = {}
    p_actives = []
    for index, (n_name, p_name, w_n, w_p, n_nets, p_nets, gate_net, join) in enumerate(LOGIC):
        centre = (index - 4) * LOGIC_PITCH
        shapes = []
        for kind, w, y0 in (("nmos", w_n, y_n), ("pmos", w_p, y_p - w_p)):
            probe = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": "0.13u", "ng": 1})
            width = probe.dbbox_per_layer(layout.layer(*ACTIVE)).width()
            shapes.append(mos(top, kind, w, 0.13, pya.DTrans(centre - width / 2, y0)))
        (n_active, n_strips, n_gate), (p_active, p_strips, p_gate) = shapes
        p_actives.append(p_active)
        n_strips.sort(key=lambda b: b.left)
        p_strips.sort(key=lambda b: b.left)

        # shared gate and its pad on the side away from the drain join
        x_gate = n_gate.center().x
        box(top, POLY, n_gate.left, p_gate.top, n_gate.right, n_gate.bottom)
        pad_right = join == "left" if join else p_nets[0] != "VDD"
        x_pad = x_gate + (0.185 if pad_right else -0.185)
        box(top, POLY, x_pad - 0.15, y_pad - 0.15, x_pad + 0.15, y_pad + 0.15)
        box(top, CONT, x_pad - 0.08, y_pad - 0.08, x_pad + 0.08, y_pad + 0.08)
        box(top, METAL1, x_pad - 0.155, y_pad - 0.155, x_pad + 0.155, y_pad + 0.155)
        points.setdefault(gate_net, []).append(("pad", x_pad))

        # sources to the rails, drains joined across the gap or left for the routing
        for strips, nets, is_n in ((n_strips, n_nets, True), (p_strips, p_nets, False)):
            for strip, net in zip(strips, nets):
                if net == "VSS" and is_n:
                    box(top, METAL1, strip.left, strip.bottom, strip.right, vss_rail[0] + 0.1)
                elif net == "VDD" and not is_n:
                    box(top, METAL1, strip.left, vdd_low[1] - 0.1, strip.right, strip.top)
                elif join and net == n_nets[0 if join == "left" else 1]:
                    if is_n:
                        other = p_strips[0 if join == "left" else 1]
                        box(top, METAL1, min(strip.left, other.left), other.top,
                            max(strip.right, other.right), strip.top)
                        points.setdefault(net, []).append(("join", strip.center().x))
                elif not is_n:
                    points.setdefault(net, []).append(("stub", strip.center().x))
                else:
                    points.setdefault(net, []).append(("n", strip))

    # series nodes of the NAND latch
    for net in ("qa", "qba"):
        a, b = (s for kind, s in points.pop(net))
        box(top, METAL1, a.left, a.bottom, b.right, min(a.top, b.top))

    # logic nets: (net, track)
    tracks = {"q": y_1, "qb": y_2, "resetb": y_pad, "setb": y_pad}
    for net, y in tracks.items():
        xs = []
        for kind, x in points[net]:
            if kind == "pad" and y != y_pad:
                wire(top, METAL1, x, y_pad, x, y, 0.155)
            elif kind == "stub":
                box(top, METAL1, x - 0.08, y_p, x + 0.08, y + 0.145)
            via1_bar(top, x, y, kind in ("join", "stub"))
            xs.append(x)
        wire(top, METAL2, min(xs), y, max(xs), y)

    # outputs of the latch stage in, clocks out
    for side, net in ((-1, "outn"), (1, "outp")):
        (kind, x), = points[net]
        wire(top, METAL1, x, y_pad, x, y_1, 0.155)
        stack(top, x, y_1)
        via3(top, x, y_1)
        box(top, METAL3, x - 0.2, y_1 - 0.2, x + 0.2, y_1 + 0.2)
        x_out, y_out = rows["out", side]
        wire(top, METAL4, x_out, y_out, x_out, y_1)
        wire(top, METAL4, x_out, y_1, x, y_1)
    # CLK passes under the logic row to both clock inverter halves, clear of the lines down to
    # the output inverters
    y_under = sum(vdd_low) / 2
    for (kind, x_clk), (x_pad, _) in zip(sorted(points["CLK"]), clk_pads):
        stack(top, x_clk, y_pad)
        wire(top, METAL3, x_pad, y_clk, x_pad, y_under)
        wire(top, METAL3, x_pad, y_under, x_clk, y_under)
        wire(top, METAL3, x_clk, y_under, x_clk, y_pad)
    joins = [x for kind, x in points["clkb"]]
    for x_clkb in joins:
        box(top, METAL1, x_clkb - 0.08, y_n, x_clkb + 0.08, y_clkb + 0.145)
        via1_bar(top, x_clkb, y_clkb, True)
    for side in (-1, 1):
        x_lane, y_lane = rows["clkb", side]
        wire(top, METAL2, x_lane, y_lane, x_lane, y_clkb)
    wire(top, METAL2, min(joins), y_clkb, max(joins), y_clkb)

    # wells, taps and rails
    core_p = [rows[n, s][0] for n in ("MT", "M2b", "M1a", "MQ1", "M3") for s in (-1, 1)]
    left = min(b.left for b in core_p)
    bottom = min(b.bottom for b in core_p)
    box(top, NWELL, left - 0.31, bottom - 0.31, -left + 0.31, vdd_rail[1] + 0.2)
    box(top, PSD, left - 0.3, bottom - 0.18, -left + 0.3, y_top + 0.18)
    logic_left = min(b.left for b in p_actives)
    logic_right = max(b.right for b in p_actives)
    logic_bottom = min(b.bottom for b in p_actives)
    box(top, NWELL, logic_left - 0.31, vdd_low[0] - 0.2, logic_right + 0.31, y_p + 0.31)
    box(top, PSD, logic_left - 0.18, logic_bottom - 0.3, logic_right + 0.18, y_p + 0.3)
    for rail in (vdd_rail, vdd_low):
        tie = layout.create_cell("ntap1", "SG13_dev", {"w": "2u", "l": "0.6u"})
        top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(-1.0, (rail[0] + rail[1]) / 2 - 0.3)))
        box(top, METAL1, -EDGE, rail[0], EDGE, rail[1])
        for side in (-1, 1):
            via1_bar(top, side * VDD_LINK, (rail[0] + rail[1]) / 2, True)
    for side in (-1, 1):
        wire(top, METAL2, side * VDD_LINK, sum(vdd_rail) / 2, side * VDD_LINK, sum(vdd_low) / 2)
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{2 * EDGE - 0.4:.2f}u", "l": "0.5u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(-EDGE + 0.2, sum(vss_rail) / 2 - 0.25)))
    box(top, METAL1, -EDGE, vss_rail[0], EDGE, vss_rail[1])

    # ports and probed nets
    metal1 = (METAL1_PIN, METAL1_TEXT)
    metal3 = (METAL3_PIN, METAL3_TEXT)
    label_on(top, "VDD", (-EDGE, vdd_rail[0], EDGE, vdd_rail[1]), metal1)
    label_on(top, "VSS", (-EDGE, vss_rail[0], EDGE, vss_rail[1]), metal1)
    for net in ("INP", "INN"):
        x0, y, x1 = rows["cross", net]
        label_on(top, net, (x0, y - 0.1, x1, y + 0.1), metal3)
    for side, net in ((-1, "outn"), (1, "outp")):
        x, y = rows["probe", side]
        label_on(top, net, (x - 0.1, y - 0.1, x + 0.1, y + 0.1), metal3)
    x = clk_pads[1][0]
    label_on(top, "CLK", (x - 0.1, y_pad + 0.3, x + 0.1, y_clk - 0.3), metal3)
    (kind, x_out), = points["OUT"]
    label_on(top, "OUT", (x_out - 0.08, y_2, x_out + 0.08, y_1), metal1)
    return top


# PMOS mirror units left to right, input (d) and output (r): the three output units sit at
# columns 3, 6 and 9, so both groups have their centroid on the middle column
BIAS_UNITS = "dddrddrddrddd"
BIAS_PITCH = 2.9


def draw_bias(layout):
    top = layout.create_cell("bias")

    # NMOS row, left to right: MNtie and MNref mirrored, then MNp1 and MNp2, so that the strips
    # from the left are VBN and IREF, IREF and VSS, VSS and np, np and pg
    x_tie = 3.0
    x_ref = x_tie + 1.68 + 0.5 + 8.68
    x_p1 = x_ref + 0.5
    x_p2 = x_p1 + 14.68 + 0.5
    place(top, "nmos", {"w": "1u", "l": "1u", "ng": 1}, x_tie + 1.68, 0, mirror=True)
    place(top, "nmos", {"w": "8u", "l": "8u", "ng": 1}, x_ref, 0, mirror=True)
    place(top, "nmos", {"w": "2u", "l": "14u", "ng": 1}, x_p1, 0)
    place(top, "nmos", {"w": "8u", "l": "2u", "ng": 1}, x_p2, 0)

    # VBN: gate pads of MNref, MNp1 and MNp2 down to a line under the row, and MNtie's drain
    pads = [gate_below(top, x_ref - 8.34, x_ref - 0.34), gate_below(top, x_p1 + 0.34, x_p1 + 14.34),
            gate_below(top, x_p2 + 0.34, x_p2 + 2.34)]
    for x0, y0, x1, y1 in pads:
        box(top, METAL1, x0, -0.9, x1, y0)
    vbn = (x_tie + 0.07, -0.9, pads[-1][2], -0.6)
    box(top, METAL1, x_tie + 0.07, -0.9, x_tie + 0.23, 0.5)

    # IREF: MNtie source to MNref drain
    box(top, METAL1, x_tie + 1.45, 0.3, x_ref - 8.45, 0.7)
    iref = (x_ref - 8.61, 2.0, x_ref - 8.45, 6.0)

    # np: MNp1 drain to MNp2 source
    box(top, METAL1, x_p1 + 14.45, 0.5, x_p2 + 0.23, 1.5)

    # VSS rail over the row with its substrate tie, MNref and MNp1 sources up to it
    vss = (x_tie, 8.6, x_p2 + 2.68, 9.4)
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{vss[2] - vss[0] - 0.4:.2f}u", "l": "0.5u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(vss[0] + 0.2, 8.75))))
    box(top, METAL1, x_ref - 0.23, 0.0, x_p1 + 0.23, vss[1])

    # MNtie gate on VDD
    # Its pad goes above the channel, because the VBN line runs under the row.
    x_gate = x_tie + 0.84
    box(top, POLY, x_gate - 0.5, 1.0, x_gate + 0.5, 1.6)
    box(top, CONT, x_gate - 0.08, 1.27, x_gate + 0.08, 1.43)
    box(top, METAL1, x_gate - 0.18, 1.17, x_gate + 0.18, 1.53)
    via1(top, x_gate, 1.35)

    # PMOS columns: the 1u/10u bottom device turned, its gate on the left, and the 4u/1u top device
    # upright above it, its gate on top
    long_pmos = layout.create_cell("pmos", "SG13_dev", {"w": "1u", "l": "10u", "ng": 1})
    y_long = 12.6
    columns = []
    for index, unit in enumerate(BIAS_UNITS):
        x = index * BIAS_PITCH
        lower = place_turned(top, long_pmos, x, y_long)
        x_pad = gate_beside(top, lower, lower.center().y, lower.bottom + 0.34, lower.top - 0.34, 0.45)
        via1(top, x_pad, lower.center().y)
        y_upper = lower.top + 0.5
        place(top, "pmos", {"w": "4u", "l": "1u", "ng": 1}, x, y_upper)
        upper = pya.DBox(x, y_upper, x + 1.68, y_upper + 4.0)
        y_gate = upper.top + 0.37
        box(top, POLY, x + 0.34, upper.top, x + 1.34, y_gate + 0.18)
        box(top, CONT, x + 0.76, y_gate - 0.08, x + 0.92, y_gate + 0.08)
        box(top, METAL1, x + 0.66, y_gate - 0.18, x + 1.02, y_gate + 0.18)
        via1(top, x + 0.84, y_gate)
        columns.append((unit, lower, upper, x_pad))

        # unit node, bottom drain to top source
        box(top, METAL1, x, lower.top - 0.23, x + 0.3, upper.bottom + 0.5)
        # source down to the VDD rail
        box(top, METAL1, lower.left, 11.9, lower.right, lower.bottom + 0.23)
        # input units: drain to gate
        if unit == "d":
            box(top, METAL1, x + 1.45, upper.top - 0.5, x + 1.61, y_gate + 0.18)
            box(top, METAL1, x + 0.66, y_gate - 0.18, x + 1.61, y_gate + 0.18)

    # pg: the bottom gates up to a Metal2 line over the top gates
    y_pg = columns[0][2].top + 0.37
    for unit, lower, upper, x_pad in columns:
        box(top, METAL2, x_pad - 0.1, lower.center().y, x_pad + 0.1, y_pg)
    pg_line = (columns[0][3] - 0.15, y_pg - 0.15, columns[-1][2].right - 0.5, y_pg + 0.15)
    box(top, METAL2, *pg_line)

    # pg from MNp2's drain: up the right strip, over both rails on Metal2, into the nearest gate line
    x_drain = x_p2 + 2.53
    via1(top, x_drain, 7.7)
    unit, lower, upper, x_pad = min(columns, key=lambda column: abs(column[3] - x_drain))
    y_jog = 12.25
    box(top, METAL2, x_drain - 0.1, 7.7, x_drain + 0.1, y_jog + 0.1)
    box(top, METAL2, min(x_drain, x_pad) - 0.1, y_jog - 0.1, max(x_drain, x_pad) + 0.1, y_jog + 0.1)
    box(top, METAL2, x_pad - 0.1, y_jog - 0.1, x_pad + 0.1, lower.center().y)

    # I_REP: output drains up to a rail over the array
    outputs = [upper for unit, lower, upper, x_pad in columns if unit == "r"]
    y_rep = outputs[0].top + 1.0
    for upper in outputs:
        box(top, METAL1, upper.left + 1.45, upper.top - 0.5, upper.left + 1.61, y_rep)
    i_rep = (outputs[0].left, y_rep, outputs[-1].right, y_rep + 0.5)

    # VDD rail with its n-well tie, and MNtie's gate line
    vdd = (columns[0][3] - 0.3, 10.9, columns[-1][2].right + 0.3, 11.9)
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{vdd[2] - vdd[0] - 0.4:.2f}u", "l": "1u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(vdd[0] + 0.2, vdd[1]))))
    box(top, METAL2, x_gate - 0.1, 1.35, x_gate + 0.1, 11.4)
    via1(top, x_gate, 11.4)

    # one n-well and one pSD over the array
    # The PCells' own pSD shapes leave gaps between the two devices of a column.
    left = columns[0][1].left - 0.3
    right = columns[-1][2].right + 0.3
    box(top, NWELL, vdd[0] - 0.1, vdd[1] - 0.5, vdd[2] + 0.1, columns[0][2].top + 0.9)
    box(top, PSD, left, y_long - 0.18, right, columns[0][2].top + 0.65)

    for name, shape in [("IREF", iref), ("VBN", vbn), ("I_REP", i_rep), ("VDD", vdd), ("VSS", vss)]:
        port(top, name, *shape)
    return top


def unit_columns(top, kind, lower, upper, count, pitch, y_long):
    """Self-cascode unit pairs standing as columns from x = 0: the lower device turned, its gate pad on
    the left, the upper device upright above it with its gate pad on top. Each lower device's source
    strip runs down to y_long - 0.7. Returns, for each column, its x, both actives, the lower gate's pad
    x, the upper gate's centre x and the drain strip's x range."""
    layout = top.layout()
    lower_cell = layout.create_cell(kind, "SG13_dev", {"w": f"{lower[0]}u", "l": f"{lower[1]}u", "ng": 1})
    width, length = upper
    columns = []
    for index in range(count):
        x = index * pitch
        low = place_turned(top, lower_cell, x, y_long)
        x_pad = gate_beside(top, low, low.center().y, low.bottom + 0.34, low.top - 0.34, 0.45)
        via1(top, x_pad, low.center().y)
        y_upper = low.top + 0.5
        place(top, kind, {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, y_upper)
        up = pya.DBox(x, y_upper, x + length + 0.68, y_upper + width)

        # upper gate pad on top
        y_gate = up.top + 0.37
        x_gate = x + 0.34 + length / 2
        box(top, POLY, x + 0.34, up.top, x + 0.34 + length, y_gate + 0.18)
        box(top, CONT, x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
        via1(top, x_gate, y_gate)

        # unit node, lower drain to upper source, and the lower source down to the rail
        box(top, METAL1, x, low.top - 0.23, x + 0.3, up.bottom + 0.5)
        box(top, METAL1, low.left, y_long - 0.7, low.right, low.bottom + 0.23)

        # lower gate up to the gate line on Metal2
        box(top, METAL2, x_pad - 0.1, low.center().y, x_pad + 0.1, y_gate)
        drain = (x + length + 0.45, x + length + 0.61)
        columns.append((x, low, up, x_pad, x_gate, drain))
    y_gate = columns[0][2].top + 0.37
    box(top, METAL2, columns[0][3] - 0.15, y_gate - 0.15, columns[-1][4] + 0.15, y_gate + 0.15)
    return columns, y_gate


# bias_ref columns, left to right: the ramp's unit, the input unit, then IOUT0 to IOUT63
REF_PITCH = 5.3
REF_NMOS = [  # name, length, x, nodes of the left and right strips
    ("MNR", 8, 0.88, "VBN", "VSS"),
    ("MNCc0", 1, 11.0, "nc", "pg"), ("MNCc1", 1, 13.18, "pg", "nc"), ("MNCc2", 1, 15.36, "nc", "pg"),
    ("MNCc3", 1, 17.54, "pg", "nc"), ("MNC", 8, 19.72, "nc", "VSS"), ("MNI", 8, 28.9, "VSS", "ni"),
    ("MNIc0", 1, 38.08, "ni", "IREF"), ("MNIc1", 1, 40.26, "IREF", "ni"), ("MNIc2", 1, 42.44, "ni", "IREF"),
    ("MNIc3", 1, 44.62, "IREF", "ni"),
]


def draw_bias_ref(layout):
    top = layout.create_cell("bias_ref")

    # NMOS row, all 8u wide, neighbours 0.5 um apart sharing the node between them
    strips = {}
    pads = []
    for name, length, x, left, right in REF_NMOS:
        place(top, "nmos", {"w": "8u", "l": f"{length}u", "ng": 1}, x, 0)
        strips.setdefault(left, []).append(x + 0.15)
        strips.setdefault(right, []).append(x + length + 0.53)
        pads.append(gate_below(top, x + 0.34, x + 0.34 + length))
    for (name, length, x, left, right), (_, _, x_next, left_next, _) in zip(REF_NMOS, REF_NMOS[1:]):
        if right == left_next:
            box(top, METAL1, x + length + 0.45, 0.0, x_next + 0.23, 8.0)

    # gate line under the row for IREF, MNR's gate on its own drain
    box(top, METAL1, pads[1][0], -0.9, pads[-1][2], -0.6)
    for x0, y0, x1, y1 in pads[1:]:
        box(top, METAL1, x0, -0.9, x1, y0)
    box(top, METAL1, 0.95, -0.46, pads[0][2], -0.1)
    box(top, METAL1, 0.95, -0.46, 1.11, 0.0)
    box(top, METAL1, 39.53, -0.9, 40.49, 0.0)

    # strip groups joined on Metal2 across the row
    for net, y in [("nc", 1.0), ("ni", 2.0), ("pg", 3.0), ("IREF", 4.0)]:
        xs = sorted(set(round(x, 3) for x in strips[net]))
        for x in xs:
            via1(top, x, y)
        box(top, METAL2, xs[0] - 0.15, y - 0.15, xs[-1] + 0.15, y + 0.15)
    iref = (40.11, 5.0, 40.49, 7.0)

    # VSS rail over the row with its substrate tie, the VSS strips up to it
    vss = (0.0, 8.6, 45.5, 9.4)
    place(top, "ptap1", {"w": "45.1u", "l": "0.5u"}, 0.2, 8.75)
    for x in strips["VSS"]:
        box(top, METAL1, x - 0.08, 7.9, x + 0.08, vss[1])

    # PMOS columns
    y_long = 12.6
    columns, y_pg = unit_columns(top, "pmos", (4, 4), (4, 0.5), 66, REF_PITCH, y_long)
    y_out = columns[0][2].top + 1.5
    outputs = []
    for index, (x, low, up, x_pad, x_gate, drain) in enumerate(columns):
        if index == 1:
            # input unit: drain to gate
            box(top, METAL1, drain[0], up.top - 0.5, drain[1], y_pg + 0.15)
            box(top, METAL1, x_gate, y_pg - 0.15, drain[1], y_pg + 0.15)
        else:
            box(top, METAL1, drain[0], up.top - 0.5, drain[1], y_out)
            outputs.append((drain[0] - 0.05, y_out - 0.5, drain[1] + 0.05, y_out))

    # VBN: the ramp's unit down to MNR's drain on Metal3
    x_vbn = columns[0][5][0] + 0.08
    stack(top, x_vbn, y_out - 0.3)
    stack(top, 1.03, 5.5)
    box(top, METAL3, x_vbn - 0.15, 5.5, x_vbn + 0.15, y_out - 0.3)
    box(top, METAL3, 1.03 - 0.15, 5.35, x_vbn + 0.15, 5.65)
    vbn = (0.95, 6.2, 1.11, 7.8)

    # pg from the copy's drains: up over both rails on Metal2 into the input unit's gate line
    x_pg = min(strips["pg"])
    box(top, METAL2, x_pg - 0.1, 3.0, x_pg + 0.1, 12.25 + 0.1)
    x_pad = columns[2][3]
    box(top, METAL2, x_pg - 0.1, 12.15, x_pad + 0.1, 12.35)
    box(top, METAL2, x_pad - 0.1, 12.15, x_pad + 0.1, columns[2][1].center().y)

    # VDD rail with its n-well tie, one n-well and one pSD over the array
    right = columns[-1][1].right + 0.3
    vdd = (columns[0][3] - 0.3, 10.9, right, 11.9)
    place(top, "ntap1", {"w": f"{vdd[2] - vdd[0] - 0.4:.2f}u", "l": "1u"}, vdd[0] + 0.2, vdd[1])
    box(top, NWELL, vdd[0] - 0.1, vdd[1] - 0.5, vdd[2] + 0.1, columns[0][2].top + 0.9)
    box(top, PSD, columns[0][3] - 0.3, y_long - 0.18, right, columns[0][2].top + 0.65)

    for name, shape in [("IREF", iref), ("VBN", vbn), ("VDD", vdd), ("VSS", vss)]:
        port(top, name, *shape)
    for index, shape in enumerate(outputs[1:]):
        port(top, f"IOUT{index}", *shape)
    return top


RAMP_PITCH = 3.7
RAMP_UNITS = 28


def draw_ramp_gen(layout):
    top = layout.create_cell("ramp_gen")

    def pad(x0, x1, centre, y, gate_bottom):
        """Contacted poly pad at height y under an upright gate from x0 to x1; returns its Metal1."""
        box(top, POLY, min(x0, centre - 0.15), y - 0.15, max(x1, centre + 0.15), y + 0.15)
        box(top, POLY, x0, y, x1, gate_bottom)
        box(top, CONT, centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        shape = (centre - 0.155, y - 0.155, centre + 0.155, y + 0.155)
        box(top, METAL1, *shape)
        return shape

    # ramp capacitor at the bottom, its plate's Metal5 up to the VSS rail in three via stacks
    place(top, "cmim", {"w": "63u", "l": "63u"}, 0.0, 0.0)
    for x in (5.0, 30.0, 55.0):
        box(top, METAL5, x - 0.5, 63.0, x + 0.5, 65.45)
        place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
              x, 65.1)

    # VSS rail with its substrate tie under the sink units
    vss = (-2.5, 64.6, 107.5, 65.6)
    box(top, METAL1, *vss)
    place(top, "ptap1", {"w": "109.6u", "l": "0.6u"}, -2.3, 64.8)

    # sink units and the cascode bias's unit as columns, all gates on VBN
    columns, y_vbn = unit_columns(top, "nmos", (2, 14), (8, 2), RAMP_UNITS + 1, RAMP_PITCH, 66.3)
    y_ns = columns[0][2].top + 1.5
    for x, low, up, x_pad, x_gate, drain in columns[:RAMP_UNITS]:
        box(top, METAL1, drain[0], up.top - 0.5, drain[1], y_ns + 0.5)
    box(top, METAL1, columns[0][5][0], y_ns, columns[RAMP_UNITS - 1][5][1], y_ns + 0.5)
    vbn = (20.0, y_vbn - 0.15, 30.0, y_vbn + 0.15)

    # cascode MCAS turned over the ns rail, its source strip tabbed down to the rail
    mcas = layout.create_cell("nmos", "SG13_dev", {"w": "16u", "l": "0.5u", "ng": 1})
    cascode = place_turned(top, mcas, 4.0, 92.0)
    box(top, METAL1, 5.0, y_ns + 0.5, 19.0, cascode.bottom + 0.23)
    x_vcas = gate_beside(top, cascode, cascode.bottom + 0.59, cascode.bottom + 0.34, cascode.bottom + 0.84, 0.45)
    via1(top, x_vcas, cascode.bottom + 0.59)

    # Second VSS rail over the cascode, joined to the first at the left edge. Its tie runs on to the
    # bias unit, because the upper sink devices are over 20 um from the first rail's tie (LU.b).
    box(top, METAL1, -2.5, 93.8, 105.0, 94.4)
    place(top, "ptap1", {"w": "107.1u", "l": "0.6u"}, -2.3, 93.8)
    box(top, METAL1, -2.5, 64.6, -2.0, 94.4)

    # cascode bias diode MNB, long, along the second rail; its gate pad at the drain end
    place(top, "nmos", {"w": "0.3u", "l": "40u", "ng": 1}, 24.0, 94.8)
    box(top, METAL1, 24.07, 94.4, 24.23, 95.1)
    box(top, POLY, 63.8, 95.2, 64.34, 95.9)
    box(top, CONT, 63.92, 95.62, 64.08, 95.78)
    box(top, METAL1, 63.82, 95.52, 64.61, 95.88)
    box(top, METAL1, 64.45, 94.8, 64.61, 95.88)
    via1(top, 64.0, 95.7)

    # PMOS row: reset switch, steering pair and inverter on the left, the bias mirror on the right
    y_p = 97.5
    place(top, "pmos", {"w": "8.4u", "l": "0.5u", "ng": 1}, 12.0, y_p)
    place(top, "pmos", {"w": "4u", "l": "0.13u", "ng": 1}, 13.68, y_p)
    place(top, "pmos", {"w": "2u", "l": "0.5u", "ng": 1}, 14.99, y_p)
    place(top, "pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}, 16.67, y_p)
    place(top, "nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, 16.67, y_p - 1.3)
    place(top, "pmos", {"w": "1u", "l": "4u", "ng": 1}, 96.0, y_p)
    place(top, "pmos", {"w": "1u", "l": "4u", "ng": 1}, 101.11, y_p)

    # shared strips: VRAMP, nsw, VDD between the left devices, VDD between the mirror's two
    vramp = (12.95, y_p, 13.91, y_p + 4.0)
    box(top, METAL1, *vramp)
    box(top, METAL1, 14.26, y_p, 15.22, y_p + 2.0)
    box(top, METAL1, 15.94, y_p, 16.90, y_p + 0.6)
    box(top, METAL1, 100.45, y_p, 101.34, y_p + 1.0)

    # gates
    y_pad = y_p - 0.5
    gate_bottom = y_p - 0.18
    rrst_b = pad(12.34, 12.84, 12.59, y_pad, gate_bottom)
    switch_gate = pad(14.02, 14.15, 14.085, y_pad, gate_bottom)
    dump_gate = pad(15.33, 15.83, 15.58, y_pad, gate_bottom)
    inverter_gate = pad(17.01, 17.14, 16.915, y_pad, gate_bottom)
    box(top, POLY, 17.01, y_p - 1.0, 17.14, gate_bottom)
    ramp_en = (dump_gate[0], dump_gate[1], inverter_gate[2], inverter_gate[3])
    box(top, METAL1, *ramp_en)
    mirror_left = pad(96.34, 100.34, 98.34, y_pad, gate_bottom)
    mirror_right = pad(101.45, 105.45, 103.45, y_pad, gate_bottom)

    # en_b: inverter drains, over to the switch gate on Metal2
    box(top, METAL1, 17.25, y_p - 1.3, 17.41, y_p + 0.6)
    via1_bar(top, 17.33, y_p - 1.15, True)
    via1(top, 14.085, y_pad)
    wire(top, METAL2, 14.085, y_p - 1.15, 17.33, y_p - 1.15)
    wire(top, METAL2, 14.085, y_p - 1.15, 14.085, y_pad)

    # inverter source down to the second VSS rail
    box(top, METAL1, 16.74, 94.4, 16.90, y_p - 1.0)

    # nsw: cascode drain up to the steering pair on Metal3
    stack(top, 14.74, cascode.top - 0.15)
    stack(top, 14.74, y_p + 1.0)
    wire(top, METAL3, 14.74, cascode.top - 0.15, 14.74, y_p + 1.0, 0.15)

    # pb: the bias unit's drain up to the mirror's gates and the diode's drain
    x, low, up, x_pad, x_gate, drain = columns[RAMP_UNITS]
    box(top, METAL1, drain[0], up.top - 0.5, drain[1], mirror_right[3])
    box(top, METAL1, mirror_left[0], mirror_left[1], drain[1], mirror_left[3])
    box(top, METAL1, 105.56, mirror_left[1], 105.72, y_p + 1.0)

    # vcas: MNB, the cascode's gate and the mirror's output on Metal2
    wire(top, METAL2, x_vcas, 95.7, 96.15, 95.7)
    wire(top, METAL2, x_vcas, cascode.bottom + 0.59, x_vcas, 95.7)
    via1(top, 96.15, y_p + 0.5)
    wire(top, METAL2, 96.15, 95.7, 96.15, y_p + 0.5)

    # ramp capacitor's top plate up to VRAMP on TopMetal1
    place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
          13.43, y_p + 2.5)
    box(top, TOP_METAL1, 12.61, 50.0, 14.25, y_p + 2.5 + 0.82)

    # VDD rail over the PMOS row with its n-well tie: reset source, dump and inverter sources, mirror
    vdd = (11.5, y_p + 9.0, 106.3, y_p + 10.0)
    place(top, "ntap1", {"w": f"{vdd[2] - vdd[0] - 0.4:.2f}u", "l": "1u"}, vdd[0] + 0.2, vdd[1])
    box(top, METAL1, 12.07, y_p + 8.0, 12.23, vdd[1])
    box(top, METAL1, 15.94, y_p, 16.10, vdd[1])
    box(top, METAL1, 100.45, y_p, 100.61, vdd[1])
    box(top, NWELL, 11.3, y_p - 0.5, 106.5, vdd[3] + 0.24)
    box(top, PSD, 11.82, y_p - 0.3, 105.9, y_p + 8.7)

    for name, shape in [("VRAMP", vramp), ("RRST_B", rrst_b), ("RAMP_EN", ramp_en), ("VDD", vdd), ("VSS", vss)]:
        port(top, name, *shape)
    port(top, "VBN", *vbn, metal=METAL2)
    return top


def picture(layout, cell, path):
    view = pya.LayoutView()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).set_cell_name(cell.name)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 800, 600)


CELLS = {"pixel_replica": draw_pixel_replica, "integrator": draw_integrator, "follower": draw_follower,
         "comparator": draw_comparator, "bias": draw_bias, "ramp_gen": draw_ramp_gen,
         "bias_ref": draw_bias_ref}


def main():
    names = globals().get("cells", "").split() or list(CELLS)
    os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
    for name in names:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        top = CELLS[name](layout)
        layout.write(os.path.join(ROOT, f"build/gds/{name}.gds"))
        picture(layout, top, os.path.join(ROOT, f"doc/layout_{name}.png"))
        print(f"drew {name}")


main()
