# StrongARM comparator: PMOS row over an NMOS row, gates in the channel between them
import pya

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

# rows and channels
# outp and outn, and INP and INN, sit side by side between VSS tracks, so that each of a pair
# sees the same neighbours; CLK and clkb stay off them.
N_TOP = -8.8
TOP_TRACKS = [2.3, 2.8, 3.3, 3.8]
MID = {"VSS": -1.2, "INP": -1.7, "INN": -2.25, "VSS_2": -2.75, "clkb": -3.25, "CLK": -3.75, "VSS_3": -4.25,
       "outp": -4.75, "outn": -5.25, "VSS_4": -5.75, "setb": -6.25, "resetb": -6.75, "q": -7.25, "qb": -7.75}
BOTTOM_TRACKS = [-10.6, -11.1, -11.6]
VDD_RAIL = (4.35, 5.35)
VSS_RAIL = (-12.7, -11.9)
LEFT, RIGHT = -9.4, 19.0

# the core's right half, mirrored about x = 0 for the left half
# name: (kind, w, l, x of the active's left edge, left net, right net, gate net)
CORE_RIGHT = {
    "M2b": ("pmos", "1.5u", "0.13u", 0.755, "tail", "p2", "INN"),
    "M1b": ("pmos", "1.5u", "0.13u", 1.915, "tail", "p1", "INP"),
    "MQ2": ("pmos", "1u", "0.5u", 3.075, "tail", "p2", "VSS"),
    "M4": ("pmos", "1.5u", "0.13u", 5.155, "p2", "outp", "outn"),
    "MIP1": ("pmos", "0.25u", "0.13u", 6.865, "VDD", "setb", "outp"),
    "MNT": ("nmos", "0.3u", "2u", -1.34, "VSS", "ntail", "CLK"),
    "MN2": ("nmos", "1u", "0.13u", 1.915, "ntail", "p2", "INN"),
    "MR2": ("nmos", "0.2u", "0.13u", 2.94, "VSS", "outp", "clkb"),
    "M6": ("nmos", "1u", "0.13u", 5.155, "VSS", "outp", "outn"),
    "MIN1": ("nmos", "0.15u", "0.13u", 6.865, "VSS", "setb", "outp"),
}
MIRROR_NAMES = {"M2b": "M2a", "M1b": "M1a", "MQ2": "MQ1", "M4": "M3", "MIP1": "MIP2", "MN2": "MN1",
                "MR2": "MR1", "M6": "M5", "MIN1": "MIN2"}
MIRROR_NETS = {"p1": "p2", "p2": "p1", "outp": "outn", "outn": "outp", "setb": "resetb",
               "INP": "INN", "INN": "INP"}

# hold latch, clock inverter and driver, PMOS over NMOS in columns, and the tail switch MT at the
# far end: in the middle of the input pair its gate line coupled clkb more into INN than into INP.
LOGIC = {
    "MCKP": ("pmos", "0.6u", "0.13u", 8.635, "VDD", "clkb", "CLK"),
    "MCKN": ("nmos", "0.3u", "0.13u", 8.635, "VSS", "clkb", "CLK"),
    "MA1": ("pmos", "0.5u", "0.13u", 10.345, "VDD", "q", "setb"),
    "MA3": ("nmos", "0.5u", "0.13u", 10.345, "q", "qa", "setb"),
    "MA2": ("pmos", "0.5u", "0.13u", 11.505, "q", "VDD", "qb"),
    "MA4": ("nmos", "0.5u", "0.13u", 11.505, "qa", "VSS", "qb"),
    "MB1": ("pmos", "0.5u", "0.13u", 13.215, "VDD", "qb", "resetb"),
    "MB3": ("nmos", "0.5u", "0.13u", 13.215, "qb", "qba", "resetb"),
    "MB2": ("pmos", "0.5u", "0.13u", 14.375, "qb", "VDD", "q"),
    "MB4": ("nmos", "0.5u", "0.13u", 14.375, "qba", "VSS", "q"),
    "MOP": ("pmos", "1u", "0.13u", 16.085, "VDD", "OUT", "qb"),
    "MT": ("pmos", "1.5u", "0.13u", 17.795, "VDD", "tail_2", "clkb"),
    "MON": ("nmos", "0.5u", "0.13u", 16.085, "VSS", "OUT", "qb"),
}

# source and drain trunks, (track, net) above the PMOS row and below the NMOS row
TOP_NETS = {"tail": 0, "tail_2": 3, "outn": 0, "outp": 0, "resetb": 0, "setb": 0, "q": 0, "OUT": 0,
            "p1": 1, "clkb": 1, "qb": 1, "p2": 2}
BOTTOM_NETS = {"ntail": 0, "resetb": 0, "setb": 0, "q": 0, "OUT": 0,
               "p1": 1, "p2": 1, "clkb": 1, "qb": 1, "outn": 2, "outp": 2}

# vertical Metal2 links from the top channel to the bottom one
LINKS = {"p1": -4.705, "p2": 4.705, "outn": -6.415, "outp": 6.415, "resetb": -8.185, "setb": 8.185,
         "clkb": 9.895, "q": 12.765, "qb": 15.635, "OUT": 17.345}
VSS_LINKS = [-4.1, 4.1]


def box(top, layer, x0, y0, x1, y1):
    top.shapes(top.layout().layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via1(top, x, y, pad=(0.105, 0.145)):
    box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL1, x - pad[0], y - pad[1], x + pad[0], y + pad[1])
    box(top, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(top, x, y):
    box(top, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box(top, METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def metal2(top, x, y0, y1):
    box(top, METAL2, x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)


def label(top, name, shape, layers):
    box(top, layers[0], *shape)
    x, y = (shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2
    top.shapes(top.layout().layer(*layers[1])).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def place(top, kind, w, l, x0):
    """Place a MOS, PMOS on the row at y = 0 and NMOS flipped below N_TOP; return its strip and gate x."""
    layout = top.layout()
    device = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": 1})
    if kind == "pmos":
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x0, 0)))
    else:
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DTrans.M0, x0, N_TOP)))
    strips = sorted((s.dbox for s in device.shapes(layout.layer(*METAL1)).each()), key=lambda b: b.left)
    gate = device.dbbox_per_layer(layout.layer(*GATPOLY))
    return x0 + strips[0].center().x, x0 + strips[-1].center().x, x0 + gate.center().x, strips[0]


def row_y(kind, y):
    return y if kind == "pmos" else N_TOP - y


def gate_pad(top, kind, x, length):
    # poly pad 0.32 um off the active, clear of the strips' Metal1
    half = max(0.15, length / 2)
    box(top, GATPOLY, x - length / 2, row_y(kind, -0.1), x + length / 2, row_y(kind, -0.35))
    box(top, GATPOLY, x - half, row_y(kind, -0.32), x + half, row_y(kind, -0.62))
    box(top, CONT, x - 0.08, row_y(kind, -0.39), x + 0.08, row_y(kind, -0.55))
    box(top, METAL1, x - 0.155, row_y(kind, -0.315), x + 0.155, row_y(kind, -0.625))
    y = row_y(kind, -0.47)
    via1(top, x, y)
    return y


def draw(layout):
    top = layout.create_cell("comparator")

    devices = dict(CORE_RIGHT)
    for name, (kind, w, l, x0, left, right, gate) in CORE_RIGHT.items():
        if name in MIRROR_NAMES:
            # the input pair's halves keep their nets (ABBA), the other devices take their twin's
            width = 0.87 if float(w[:-1]) < 0.3 else 0.68 + float(l[:-1])
            nets = {} if name in ("M1b", "M2b") else MIRROR_NETS
            devices[MIRROR_NAMES[name]] = (kind, w, l, -x0 - width, nets.get(right, right),
                                           nets.get(left, left), nets.get(gate, gate))
    devices.update(LOGIC)

    top_trunks, bottom_trunks, mid_trunks = {}, {}, {}
    gate_ends = {}

    # devices, source and drain taps
    for name, (kind, w, l, x0, left, right, gate) in devices.items():
        x_left, x_right, x_gate, strip = place(top, kind, w, l, x0)
        strip_end = strip.top - 0.145 if strip.height() >= 0.29 else strip.center().y
        for x, net in ((x_left, left), (x_right, right)):
            if kind == "pmos" and net == "VDD":
                box(top, METAL1, x - 0.08, strip.top - 0.1, x + 0.08, VDD_RAIL[0] + 0.1)
            elif kind == "nmos" and net == "VSS":
                box(top, METAL1, x - 0.08, row_y(kind, strip.top - 0.1), x + 0.08, VSS_RAIL[1] - 0.1)
            elif net in ("qa", "qba"):
                pass
            else:
                # short strips get a larger pad for the Metal1 minimum area
                y = row_y(kind, strip_end)
                via1(top, x, y, (0.105, 0.145) if strip.height() >= 0.5 else (0.13, 0.175))
                trunks, tracks, table = ((top_trunks, TOP_TRACKS, TOP_NETS) if kind == "pmos"
                                         else (bottom_trunks, BOTTOM_TRACKS, BOTTOM_NETS))
                track = tracks[table[net]]
                metal2(top, x, y, track)
                via2(top, x, track)
                trunks.setdefault(net, []).append(x)
        gate_ends.setdefault((round(x_gate, 3), gate), []).append(gate_pad(top, kind, x_gate, float(l[:-1])))

    # series nodes of the NAND latch, joined on Metal1 at the strip ends
    for left_name, right_name in (("MA3", "MA4"), ("MB3", "MB4")):
        x0 = devices[left_name][3] + 0.58
        x1 = devices[right_name][3] + 0.23
        box(top, METAL1, x0, N_TOP - 0.5, x1, N_TOP - 0.34)

    # gates: one Metal2 line per column down or up to its net's trunk
    for (x, net), ends in gate_ends.items():
        track = MID[net]
        metal2(top, x, min(ends + [track]), max(ends + [track]))
        via2(top, x, track)
        mid_trunks.setdefault(net, []).append(x)

    # links between the channels
    for net, x in LINKS.items():
        top_track = TOP_TRACKS[TOP_NETS[net]]
        bottom_track = BOTTOM_TRACKS[BOTTOM_NETS[net]]
        metal2(top, x, TOP_TRACKS[2] if net in ("p1", "p2") else top_track, bottom_track)
        via2(top, x, top_track)
        via2(top, x, bottom_track)
        top_trunks[net].append(x)
        bottom_trunks[net].append(x)
        if net in MID:
            via2(top, x, MID[net])
            mid_trunks[net].append(x)

    # MQ1 and MQ2 gates down to the VSS rail
    y_rail = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
    for x in VSS_LINKS:
        metal2(top, x, MID["VSS"], y_rail)
        via1(top, x, y_rail)
        for net in ("VSS", "VSS_2", "VSS_3", "VSS_4"):
            via2(top, x, MID[net])
            mid_trunks.setdefault(net, []).append(x)

    # shields and dummy ends that keep the pairs alike: VSS over the core's gate columns,
    # INN as long as INP, and tail on both sides of the p1 and p2 tracks
    core = max(mid_trunks["outp"] + mid_trunks["outn"])
    for net in ("VSS_2", "VSS_3", "VSS_4"):
        mid_trunks[net] += [-core, core]
    mid_trunks["INN"].append(-max(mid_trunks["INP"]))
    for net in ("CLK", "clkb"):
        mid_trunks[net].append(-max(mid_trunks["CLK"]))
    mid_trunks["setb"].append(min(mid_trunks["resetb"]))
    p_end = max(top_trunks["p2"])
    top_trunks["tail"] += [-p_end, p_end]
    for x in (-0.905, 0.905):
        metal2(top, x, TOP_TRACKS[0], TOP_TRACKS[3])
        via2(top, x, TOP_TRACKS[3])
        top_trunks["tail_2"].append(x)
    top_trunks["tail_2"] += [-p_end, p_end]

    for trunks, y_of in ((top_trunks, lambda net: TOP_TRACKS[TOP_NETS[net]]),
                         (bottom_trunks, lambda net: BOTTOM_TRACKS[BOTTOM_NETS[net]]),
                         (mid_trunks, lambda net: MID[net])):
        for net, xs in trunks.items():
            y = y_of(net)
            shape = (min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
            box(top, METAL3, *shape)

    # n-well with its ties under the VDD rail, substrate ties under the VSS rail
    box(top, NWELL, LEFT, -0.31, RIGHT, VDD_RAIL[1] + 0.25)
    for x in (-7.0, -3.5, 0.0, 3.5, 7.0, 10.5, 14.0):
        tie = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x, VDD_RAIL[0])))
    vdd = (LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    box(top, METAL1, *vdd)
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{RIGHT - LEFT:.2f}u", "l": "0.6u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(LEFT, VSS_RAIL[0] + 0.1)))
    vss = (LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    box(top, METAL1, *vss)

    # ports and probed nets
    metal1 = (METAL1_PIN, METAL1_TEXT)
    metal3 = (METAL3_PIN, METAL3_TEXT)
    label(top, "VDD", vdd, metal1)
    label(top, "VSS", vss, metal1)
    x_out = LINKS["OUT"]
    label(top, "OUT", (x_out - 0.1, TOP_TRACKS[0] - 0.1, x_out + 0.145, TOP_TRACKS[0] + 0.1), metal3)
    for net in ("INP", "INN", "CLK", "outp", "outn"):
        xs = mid_trunks[net]
        label(top, net, (min(xs) - 0.145, MID[net] - 0.1, max(xs) + 0.145, MID[net] + 0.1), metal3)
    return top
