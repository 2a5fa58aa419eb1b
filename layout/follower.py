# Source follower: sink MS and follower MF side by side, the 15 fF filter MIM above them
import pya

POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))


def place(layout, top, name, params, x, y):
    device = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def gate_contact(layout, top, centre):
    # contacted poly pad below the channel, 1 um of the gate wide
    box(layout, top, POLY, centre - 0.5, -0.43, centre + 0.5, -0.1)
    box(layout, top, CONT, centre - 0.08, -0.36, centre + 0.08, -0.2)
    pad = (centre - 0.18, -0.46, centre + 0.18, -0.1)
    box(layout, top, METAL1, *pad)
    return pad


def label(layout, top, name, x0, y0, x1, y1):
    box(layout, top, METAL1_PIN, x0, y0, x1, y1)
    text = pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2))
    top.shapes(layout.layer(*METAL1_TEXT)).insert(text)


def draw(layout):
    top = layout.create_cell("follower")

    # substrate tie, MS (source left, drain right), MF (source left, drain right)
    place(layout, top, "ptap1", {"w": "0.78u", "l": "8u"}, -1.4, 0)
    place(layout, top, "nmos", {"w": "8u", "l": "10u", "ng": 1}, 0, 0)
    place(layout, top, "nmos", {"w": "8u", "l": "1u", "ng": 1}, 11.4, 0)

    # gates
    vbn = gate_contact(layout, top, 5.34)
    gate_in = gate_contact(layout, top, 12.24)

    # filter capacitor, bottom plate on VSS, top plate on OUT
    place(layout, top, "cmim", {"w": "3.2u", "l": "3.2u"}, 5.5, 10.0)
    place(layout, top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
          4.6, 8.7)
    box(layout, top, METAL5, 4.25, 8.4, 5.3, 9.8)
    place(layout, top, "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
          11.04, 11.6)
    box(layout, top, TOP_METAL1, 8.0, 10.7, 10.5, 12.5)

    # VSS: tie and MS source, strap over to the bottom plate
    box(layout, top, METAL1, -1.26, 7.8, -0.76, 9.0)
    box(layout, top, METAL1, 0.07, 7.9, 0.23, 9.0)
    vss = (-1.26, 8.4, 4.95, 9.0)
    box(layout, top, METAL1, *vss)

    # OUT: MS drain and MF source, up to the top plate
    out = (10.45, 0.0, 11.63, 11.91)
    box(layout, top, METAL1, *out)

    # VDD: MF drain
    vdd = (12.85, 3.0, 13.01, 5.0)

    for name, shape in [("IN", gate_in), ("OUT", out), ("VBN", vbn), ("VDD", vdd), ("VSS", vss)]:
        label(layout, top, name, *shape)
    return top
