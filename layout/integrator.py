# Integration node: MC and the three PMOS switches in a row below C0 and C_hold
import pya

POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
NWELL = (31, 0)
PSD = (14, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))


def place(layout, top, name, params, x, y, mirror=False):
    device = layout.create_cell(name, "SG13_dev", params)
    rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, x, y)))


def gate_contact(layout, top, x0, x1):
    # contacted poly pad below the channel
    centre = (x0 + x1) / 2
    box(layout, top, POLY, x0, -0.43, x1, -0.1)
    box(layout, top, CONT, centre - 0.08, -0.36, centre + 0.08, -0.2)
    pad = (centre - 0.18, -0.46, centre + 0.18, -0.1)
    box(layout, top, METAL1, *pad)
    return pad


def label(layout, top, name, x0, y0, x1, y1):
    box(layout, top, METAL1_PIN, x0, y0, x1, y1)
    text = pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2))
    top.shapes(layout.layer(*METAL1_TEXT)).insert(text)


def draw(layout):
    top = layout.create_cell("integrator")
    stack = {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}
    plate_stack = {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}

    # devices: MC on the substrate, then P0, S0 and P1 (mirrored) in one n-well
    place(layout, top, "ptap1", {"w": "0.78u", "l": "0.78u"}, -1.4, 0)
    place(layout, top, "nmos", {"w": "1u", "l": "2u", "ng": 1}, 0, 0)
    place(layout, top, "pmos", {"w": "0.3u", "l": "1u", "ng": 1}, 3.4, 0)
    place(layout, top, "pmos", {"w": "0.15u", "l": "1u", "ng": 1}, 5.5, 0)
    place(layout, top, "pmos", {"w": "0.15u", "l": "2u", "ng": 1}, 10.4, 0, mirror=True)
    place(layout, top, "ntap1", {"w": "1u", "l": "1u"}, 10.9, -0.3)
    box(layout, top, NWELL, 3.0, -0.6, 12.2, 1.0)
    box(layout, top, PSD, 3.22, -0.225, 10.58, 0.525)

    # gates
    vcas = gate_contact(layout, top, 0.34, 2.34)
    pre_b = gate_contact(layout, top, 3.74, 4.74)
    smp_b = gate_contact(layout, top, 5.87, 6.87)
    hrst_b = gate_contact(layout, top, 8.03, 10.03)

    # capacitors, bottom plates joined on Metal5
    place(layout, top, "cmim", {"w": "6.4u", "l": "6.4u"}, -1.4, 3.4)
    place(layout, top, "cmim", {"w": "4.6u", "l": "4.6u"}, 6.2, 3.4)
    box(layout, top, METAL5, 5.5, 2.8, 5.7, 8.6)
    box(layout, top, METAL5, -2.0, 1.8, -0.55, 2.8)

    # N0: MC drain, P0 drain, S0 source, up to the top plate of C0
    box(layout, top, METAL1, 2.45, 1.0, 2.61, 1.55)
    box(layout, top, METAL1, 4.85, 0.3, 5.01, 1.55)
    box(layout, top, METAL1, 5.57, 0.28, 5.73, 1.55)
    n0 = (2.45, 1.25, 5.73, 1.55)
    box(layout, top, METAL1, *n0)
    place(layout, top, "via_stack", stack, 4.13, 2.2)
    box(layout, top, METAL1, 3.98, 1.55, 4.28, 1.9)
    box(layout, top, TOP_METAL1, 3.31, 1.38, 4.95, 3.6)

    # N1: S0 drain, P1 drain, up to the top plate of C_hold
    box(layout, top, METAL1, 7.01, 0.28, 7.17, 1.55)
    box(layout, top, METAL1, 7.73, 0.28, 7.89, 1.55)
    n1 = (7.01, 1.25, 7.89, 1.55)
    box(layout, top, METAL1, *n1)
    place(layout, top, "via_stack", stack, 7.43, 2.2)
    box(layout, top, METAL1, 7.28, 1.55, 7.58, 1.9)
    box(layout, top, TOP_METAL1, 6.61, 1.38, 8.25, 4.0)

    # VSS: substrate tie up to the capacitor bottom plates
    place(layout, top, "via_stack", plate_stack, -1.0, 2.2)
    vss = (-1.26, 0.09, -0.76, 1.9)
    box(layout, top, METAL1, *vss)

    # VDD rail: P0 and P1 sources and the n-well tie
    vdd = (3.4, -1.1, 11.82, -0.8)
    box(layout, top, METAL1, *vdd)
    box(layout, top, METAL1, 3.47, -0.8, 3.63, 0.0)
    box(layout, top, METAL1, 10.17, -0.8, 10.33, 0.02)
    box(layout, top, METAL1, 10.98, -0.8, 11.82, -0.27)

    # COL: MC source
    box(layout, top, METAL1, 0.07, -0.7, 0.23, 0.0)
    col = (-0.1, -1.1, 0.4, -0.7)
    box(layout, top, METAL1, *col)

    # ports
    for name, shape in [("COL", col), ("N1", n1), ("VCAS", vcas), ("PRE_B", pre_b), ("SMP_B", smp_b),
                        ("HRST_B", hrst_b), ("VDD", vdd), ("VSS", vss), ("N0", n0)]:
        label(layout, top, name, *shape)
    return top
