# Pixel and reset-level replica, ISFET halves in one row: dummy, pixel, replica, replica, pixel, dummy
import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "metal1.pin": (8, 2), "metal1.text": (8, 25),
    "via1": (19, 0), "metal2": (10, 0), "metal2.pin": (10, 2), "metal2.text": (10, 25),
    "metal5": (67, 0), "topmetal1": (126, 0),
}

ROW_PITCH = 1.4
ROTATE = pya.DTrans.R90


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def place(top, pcell, x, y):
    """Place a MOS turned by 90 degrees with its active's lower left corner at (x, y)."""
    bounds = pcell.dbbox_per_layer(top.layout().layer(*LAYERS["activ"]))
    turned = bounds.transformed(ROTATE)
    offset = pya.DVector(x - turned.left, y - turned.bottom)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(offset) * ROTATE))
    return turned.moved(offset)


def source_drain(active):
    """Metal1 bars of a turned MOS, bottom and top."""
    return (
        (active.left, active.bottom + 0.07, active.right, active.bottom + 0.23),
        (active.left, active.top - 0.23, active.right, active.top - 0.07),
    )


def gate_contact(top, active, y, gate_bottom, gate_top, distance):
    """Poly pad left of the active, joined to the gate; returns the pad's centre."""
    x = active.left - distance
    box(top, "gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(top, "gatpoly", x, max(gate_bottom, y - 0.15), active.left - 0.09, min(gate_top, y + 0.15))
    box(top, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(top, "metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    return x


def via1(top, x, y):
    box(top, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(top, "metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def port(top, name, x1, y1, x2, y2, metal="metal1"):
    box(top, metal, x1, y1, x2, y2)
    box(top, metal + ".pin", x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    top.shapes(top.layout().layer(*LAYERS[metal + ".text"])).insert(text)


def draw(layout):
    top = layout.create_cell("pixel_replica")

    def nmos(w, l):
        return layout.create_cell("nmos", "SG13_dev", {"w": w, "l": l, "ng": 1})

    half = nmos("0.5u", "4u")
    select = nmos("1u", "0.13u")
    reset = nmos("0.15u", "0.13u")
    cascode = nmos("1u", "2u")

    # ISFET row
    roles = ["dummy", "pixel", "replica", "replica", "pixel", "dummy"]
    row = [place(top, half, index * ROW_PITCH, 0.0) for index in range(len(roles))]
    middle = row[0].center().y
    gate_bottom, gate_top = row[0].bottom + 0.34, row[0].top - 0.34
    pads = [gate_contact(top, active, middle, gate_bottom, gate_top, 0.23) for active in row]
    bars = [source_drain(active) for active in row]
    for active, pad, (bottom, upper), role in zip(row, pads, bars, roles):
        if role == "replica":
            # diode: gate strip up to the drain bar
            box(top, "metal1", pad - 0.13, middle, pad + 0.13, upper[3])
            box(top, "metal1", pad - 0.13, upper[1], active.right, upper[3])
        elif role == "dummy":
            # gate, source and drain on VSS, strip runs down to the tie rail
            box(top, "metal1", pad - 0.13, -2.98, pad + 0.13, upper[3])
            box(top, "metal1", pad - 0.13, upper[1], active.right, upper[3])
            box(top, "metal1", pad - 0.13, bottom[1], active.right, bottom[3])

    pixel = [row[1], row[4]]
    replica = [row[2], row[3]]

    # replica drains and sources joined on Metal1
    box(top, "metal1", pads[2] - 0.13, bars[2][1][1], replica[1].right, bars[3][1][3])
    box(top, "metal1", replica[0].left, bars[2][0][1], replica[1].right, bars[3][0][3])

    # pixel drains (COL) and sources on Metal2 over the replica
    col_y, source_y = row[0].top + 0.14, row[0].bottom - 0.14
    for active in pixel:
        x = active.center().x
        box(top, "metal1", x - 0.2, row[0].top - 0.23, x + 0.2, col_y + 0.2)
        box(top, "metal1", x - 0.2, source_y - 0.2, x + 0.2, row[0].bottom + 0.23)
        via1(top, x, col_y)
        via1(top, x, source_y)
    left, right = pixel[0].center().x - 0.15, pixel[1].center().x + 0.15
    port(top, "COL", left, col_y - 0.105, right, col_y + 0.105, "metal2")
    box(top, "metal2", left, source_y - 0.105, right, source_y + 0.105)

    # pixel gates (PLATE) on Metal2 out to the capacitor
    plate_x = 8.4
    for index in (1, 4):
        via1(top, pads[index], middle)
    port(top, "PLATE", pads[1] - 0.15, middle - 0.105, plate_x, middle + 0.105, "metal2")

    # row select and its replica copy, sources on the tie rail
    select_y = -2.0
    mn1 = place(top, select, 1.0, select_y)
    mn1r = place(top, select, 3.25, select_y)
    for device, name in ((mn1, "SEL"), (mn1r, "VDD")):
        y = device.center().y
        x = gate_contact(top, device, y, y - 0.065, y + 0.065, 0.45)
        port(top, name, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        x = device.center().x
        box(top, "metal1", x - 0.25, -2.98, x + 0.25, device.bottom + 0.23)
    x = pixel[0].center().x
    box(top, "metal1", x - 0.2, mn1.top - 0.23, x + 0.2, source_y)
    x = mn1r.center().x
    box(top, "metal1", x - 0.25, mn1r.top - 0.23, x + 0.25, row[0].bottom + 0.23)

    # substrate ties along the bottom
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "13.6u", "l": "0.5u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(-0.6, -3.0))))
    port(top, "VSS", -0.6, -2.98, 13.0, -2.52)

    # replica cascode above the replica halves, diode to VCAS
    mcr = place(top, cascode, 3.25, 5.5)
    y = mcr.center().y
    x = gate_contact(top, mcr, y, mcr.bottom + 0.34, mcr.top - 0.34, 0.23)
    box(top, "metal1", x - 0.13, y, x + 0.13, mcr.top - 0.07)
    port(top, "VCAS", x - 0.13, mcr.top - 0.23, mcr.right, mcr.top - 0.07)
    x = mcr.center().x
    box(top, "metal1", x - 0.25, row[0].top - 0.23, x + 0.25, mcr.bottom + 0.23)
    port(top, "VRST", x - 0.25, row[0].top + 0.2, x + 0.25, mcr.bottom)

    # floating-gate reset, source to VRST, drain to PLATE on Metal2
    mn2 = place(top, reset, 7.0, 5.5)
    y = mn2.center().y
    x = gate_contact(top, mn2, y, y - 0.065, y + 0.065, 0.45)
    port(top, "RST", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    box(top, "metal1", mcr.left, 5.22, mcr.right, mcr.bottom + 0.23)
    box(top, "metal1", mcr.left, 5.22, mn2.right - 0.02, 5.42)
    box(top, "metal1", mn2.left + 0.02, 5.22, mn2.right - 0.02, mn2.bottom + 0.23)
    x = mn2.center().x
    box(top, "metal1", mn2.left, mn2.top - 0.23, mn2.right, mn2.top + 0.3)
    via1(top, x, mn2.top + 0.12)
    box(top, "metal2", x - 0.1, middle - 0.105, x + 0.1, mn2.top + 0.27)

    # floating-gate MIM, top plate up from the PLATE line, bottom plate down to the tie rail
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "5.2u", "l": "5.2u"})
    mim_x, mim_y = plate_x + 1.2, -1.9
    top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(pya.DVector(mim_x, mim_y))))
    to_top = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                                         "vn_columns": 2, "vn_rows": 2})
    top.insert(pya.DCellInstArray(to_top.cell_index(), pya.DTrans(pya.DVector(plate_x, middle))))
    box(top, "topmetal1", plate_x - 0.82, middle - 0.82, mim_x + 1.0, middle + 0.82)
    to_bottom = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                            "vn_columns": 2, "vn_rows": 2})
    top.insert(pya.DCellInstArray(to_bottom.cell_index(), pya.DTrans(pya.DVector(mim_x + 1.0, -2.75))))
    box(top, "metal5", mim_x + 0.65, -3.06, mim_x + 1.35, mim_y - 0.5)

    return top
