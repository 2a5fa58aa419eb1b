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
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
PSD = (14, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

ROW_PITCH = 1.4


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))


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

    def nmos(w, l):
        return layout.create_cell("nmos", "SG13_dev", {"w": w, "l": l, "ng": 1})

    half = nmos("0.5u", "4u")
    select = nmos("1u", "0.13u")
    reset = nmos("0.15u", "0.13u")
    cascode = nmos("1u", "2u")

    # ISFET row
    roles = ["dummy", "pixel", "replica", "replica", "pixel", "dummy"]
    row = [place_turned(top, half, index * ROW_PITCH, 0.0) for index in range(len(roles))]
    middle = row[0].center().y
    gate_bottom, gate_top = row[0].bottom + 0.34, row[0].top - 0.34
    pads = [gate_beside(top, active, middle, gate_bottom, gate_top, 0.23) for active in row]
    bars = [source_drain(active) for active in row]
    for active, pad, (bottom, upper), role in zip(row, pads, bars, roles):
        if role == "replica":
            # diode: gate strip up to the drain bar
            box(top, METAL1, pad - 0.13, middle, pad + 0.13, upper[3])
            box(top, METAL1, pad - 0.13, upper[1], active.right, upper[3])
        elif role == "dummy":
            # gate, source and drain on VSS, strip runs down to the tie rail
            box(top, METAL1, pad - 0.13, -2.98, pad + 0.13, upper[3])
            box(top, METAL1, pad - 0.13, upper[1], active.right, upper[3])
            box(top, METAL1, pad - 0.13, bottom[1], active.right, bottom[3])

    pixel = [row[1], row[4]]
    replica = [row[2], row[3]]

    # replica drains and sources joined on Metal1
    box(top, METAL1, pads[2] - 0.13, bars[2][1][1], replica[1].right, bars[3][1][3])
    box(top, METAL1, replica[0].left, bars[2][0][1], replica[1].right, bars[3][0][3])

    # pixel drains (COL) and sources on Metal2 over the replica
    col_y, source_y = row[0].top + 0.14, row[0].bottom - 0.14
    for active in pixel:
        x = active.center().x
        box(top, METAL1, x - 0.2, row[0].top - 0.23, x + 0.2, col_y + 0.2)
        box(top, METAL1, x - 0.2, source_y - 0.2, x + 0.2, row[0].bottom + 0.23)
        via1(top, x, col_y)
        via1(top, x, source_y)
    left, right = pixel[0].center().x - 0.15, pixel[1].center().x + 0.15
    port(top, "COL", left, col_y - 0.105, right, col_y + 0.105, METAL2)
    box(top, METAL2, left, source_y - 0.105, right, source_y + 0.105)

    # pixel gates (PLATE) on Metal2 out to the capacitor
    plate_x = 8.4
    for index in (1, 4):
        via1(top, pads[index], middle)
    port(top, "PLATE", pads[1] - 0.15, middle - 0.105, plate_x, middle + 0.105, METAL2)

    # row select and its replica copy, sources on the tie rail
    select_y = -2.0
    mn1 = place_turned(top, select, 1.0, select_y)
    mn1r = place_turned(top, select, 3.25, select_y)
    for device, name in ((mn1, "SEL"), (mn1r, "VDD")):
        y = device.center().y
        x = gate_beside(top, device, y, y - 0.065, y + 0.065, 0.45)
        port(top, name, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        x = device.center().x
        box(top, METAL1, x - 0.25, -2.98, x + 0.25, device.bottom + 0.23)
    x = pixel[0].center().x
    box(top, METAL1, x - 0.2, mn1.top - 0.23, x + 0.2, source_y)
    x = mn1r.center().x
    box(top, METAL1, x - 0.25, mn1r.top - 0.23, x + 0.25, row[0].bottom + 0.23)

    # substrate ties along the bottom
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "13.6u", "l": "0.5u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(-0.6, -3.0))))
    port(top, "VSS", -0.6, -2.98, 13.0, -2.52)

    # replica cascode above the replica halves, diode to VCAS
    mcr = place_turned(top, cascode, 3.25, 5.5)
    y = mcr.center().y
    x = gate_beside(top, mcr, y, mcr.bottom + 0.34, mcr.top - 0.34, 0.23)
    box(top, METAL1, x - 0.13, y, x + 0.13, mcr.top - 0.07)
    port(top, "VCAS", x - 0.13, mcr.top - 0.23, mcr.right, mcr.top - 0.07)
    x = mcr.center().x
    box(top, METAL1, x - 0.25, row[0].top - 0.23, x + 0.25, mcr.bottom + 0.23)
    port(top, "VRST", x - 0.25, row[0].top + 0.2, x + 0.25, mcr.bottom)

    # floating-gate reset, source to VRST, drain to PLATE on Metal2
    mn2 = place_turned(top, reset, 7.0, 5.5)
    y = mn2.center().y
    x = gate_beside(top, mn2, y, y - 0.065, y + 0.065, 0.45)
    port(top, "RST", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    box(top, METAL1, mcr.left, 5.22, mcr.right, mcr.bottom + 0.23)
    box(top, METAL1, mcr.left, 5.22, mn2.right - 0.02, 5.42)
    box(top, METAL1, mn2.left + 0.02, 5.22, mn2.right - 0.02, mn2.bottom + 0.23)
    x = mn2.center().x
    box(top, METAL1, mn2.left, mn2.top - 0.23, mn2.right, mn2.top + 0.3)
    via1(top, x, mn2.top + 0.12)
    box(top, METAL2, x - 0.1, middle - 0.105, x + 0.1, mn2.top + 0.27)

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
    top.insert(pya.DCellInstArray(to_bottom.cell_index(), pya.DTrans(pya.DVector(mim_x + 1.0, -2.75))))
    box(top, METAL5, mim_x + 0.65, -3.06, mim_x + 1.35, mim_y - 0.5)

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


CELLS = {"pixel_replica": draw_pixel_replica, "integrator": draw_integrator, "follower": draw_follower}


def main():
    names = globals().get("cells", "").split() or list(CELLS)
    os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
    for name in names:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        if name in CELLS:
            top = CELLS[name](layout)
        else:
            import importlib
            import sys
            sys.path.insert(0, os.path.join(ROOT, "layout"))
            top = importlib.import_module(name).draw(layout)
        layout.write(os.path.join(ROOT, f"build/gds/{name}.gds"))
        picture(layout, top, os.path.join(ROOT, f"doc/layout_{name}.png"))
        print(f"drew {name}")


main()
