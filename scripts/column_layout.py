#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

# write driver and generator widths in um (spice/wdrv.sp, spice/nbl.sp), every length 0.15
# the cell is drawn in bitcell() for its own sizes (spice/cell8t.sp): every device 0.42 wide, pull-down 0.3 long
WIDTH = {
    "XDBP": 0.84, "XDBN": 0.42,
    "XLAP": 0.84, "XLBP": 0.84, "XLAN": 0.84, "XLBN": 0.84,
    "XLIP": 2.0, "XLIN": 0.42, "XLOP": 0.84, "XLON": 1.0,
    "XHAP": 0.84, "XHBP": 0.84, "XHAN": 0.84, "XHBN": 0.84,
    "XHIP": 2.0, "XHIN": 0.42, "XHOP": 0.84, "XHON": 1.0,
    "XIAP": 1.26, "XIAN": 1.68, "XCL": 2.0,
    "XIBP": 2.52, "XIBN": 0.42, "XKP": 1.0, "XKN": 1.0,
}
MIM_SIDE = 1.4

# periphery slots left to right: nfet below the channel, pfet above, each (name, source, gate, drain)
SLOTS = [
    "tap",
    (("XDBN", "VSS", "D", "DB"), ("XDBP", "VDDP", "D", "DB")),
    (("XLBN", "VSS", "DB", "SLM"), ("XLBP", "VDDP", "DB", "SLN")),
    (("XLAN", "SLM", "WEN", "SLN"), ("XLAP", "VDDP", "WEN", "SLN")),
    (("XLIN", "VSS", "SLN", "SL"), ("XLIP", "VDDP", "SLN", "SL")),
    (("XLON", "NEG", "SL", "WBL"), ("XLOP", "VDDP", "SL", "WBL")),
    "array",
    (("XHON", "NEG", "SH", "WBLB"), ("XHOP", "VDDP", "SH", "WBLB")),
    (("XCL", "VSS", "BSTN", "NEG"), None),
    (("XHIN", "VSS", "SHN", "SH"), ("XHIP", "VDDP", "SHN", "SH")),
    (("XHBN", "VSS", "D", "SHM"), ("XHBP", "VDDP", "D", "SHN")),
    (("XHAN", "SHM", "WEN", "SHN"), ("XHAP", "VDDP", "WEN", "SHN")),
    "tap",
    (("XIAN", "VSS", "BST", "BSTN"), ("XIAP", "VDDP", "BST", "BSTN")),
    (("XIBN", "VSS", "BSTN", "KICK"), ("XIBP", "VDDP", "BSTN", "KICK")),
    (("XKN", "VSS", "KICK", "PLATE"), ("XKP", "VDDP", "KICK", "PLATE")),
    "tap",
]

# channel tracks from the nfets up, nets on one track side by side; the bitlines take the top one to stay short
TRACKS = [("BST",), ("WEN",), ("D",), ("PLATE",), ("DB", "BSTN"), ("SLN", "SHN"), ("SL", "SH"), ("WBL", "WBLB", "KICK")]
INPUTS = ["D", "WEN", "BST"]

# gds layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16)}

GRID = 0.005
ROWS = 16
CELL_PITCH = 4.45
SLOT_PITCH = 1.14
ARRAY_SLOT = 4.6
TAP_SLOT = 1.0
TRACK_PITCH = 0.46

# rail centres below the nfets (from the diffusion edge) and above the pfets
N_RAILS = {"NEG": -0.8, "VSS": -1.6}
P_RAILS = {"VDDP": -0.8}
BRIDGE = (-0.42, -0.25)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, layer, text, x0, y0, x1, y1):
    pin = PIN[layer]
    rect(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=pin[0], texttype=pin[1]))


def via_stack(cell, x, y):
    square(cell, MCON, x, y, 0.17)
    square(cell, MET1, x, y, 0.32)
    square(cell, VIA, x, y, 0.15)


def licon_column(width):
    count = max(1, int((width - 0.37) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = snap((width - span) / 2)
    return [start + 0.085 + index * 0.34 for index in range(count)], start, start + span


# bit cell, centred on x, main row starting at y

def bitcell(cell, x, y, row):
    def at(layer, x0, y0, x1, y1):
        rect(cell, layer, x + x0, y + y0, x + x1, y + y1)

    def contact(cx, cy):
        at(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        at(LI, cx - 0.085, cy - 0.175, cx + 0.085, cy + 0.175)

    def poly_contact(cx, cy):
        at(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        at(POLY, cx - 0.135, cy - 0.175, cx + 0.135, cy + 0.175)
        at(LI, cx - 0.085, cy - 0.175, cx + 0.085, cy + 0.175)
        at(NPC, cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)

    def stack(cx, cy):
        via_stack(cell, x + cx, y + cy)

    # main row: WBL, pass gate, Q, pull-down, VSS, pull-down, QB, pass gate, WBLB
    at(DIFF, -1.265, 0, 1.265, 0.42)
    at(NSDM, -1.39, -0.125, 1.39, 0.545)
    for cx in (-1.12, -0.635, 0, 0.635, 1.12):
        contact(cx, 0.21)
    for cx in (-1.12, 0, 1.12):
        stack(cx, 0.21)
    for cx in (-1.12, 1.12):
        at(MET2, cx - 0.13, 0.05, cx + 0.13, 0.37)

    # pull-up row and the well tap above it
    at(DIFF, -0.78, 1.46, 0.78, 1.88)
    at(PSDM, -0.905, 1.335, 0.905, 2.005)
    at(TAP, -0.205, 2.15, 0.205, 2.57)
    at(NSDM, -0.33, 2.025, 0.33, 2.695)
    at(NWELL, -0.96, 1.28, 0.96, 2.75)
    for cx in (-0.635, 0.635):
        contact(cx, 1.67)
    at(LICON, -0.085, 1.585, 0.085, 1.755)
    at(LICON, -0.085, 2.275, 0.085, 2.445)
    at(LI, -0.085, 1.495, 0.085, 2.535)
    at(MCON, -0.085, 2.275, 0.085, 2.445)
    at(MET1, -2.76, 2.2, 0.16, 2.52)
    at(VIA, -2.675, 2.285, -2.525, 2.435)

    # inverter gates, mirrored
    for side in (-1, 1):
        at(POLY, side * 0.145, -0.13, side * 0.445, 1.36)
        at(POLY, side * 0.22, 1.36, side * 0.37, 2.01)

    # the Q gate continues down to the read driver
    at(POLY, 0.145, -0.2, 0.445, -0.13)
    at(POLY, 0.22, -1.38, 0.37, -0.2)

    # cross-coupling in li: Q to the right gate low, QB to the left gate high
    at(LICON, 0.21, 0.62, 0.38, 0.79)
    at(LI, 0.21, 0.53, 0.38, 0.88)
    at(LI, -0.72, 0.62, 0.38, 0.79)
    at(LI, -0.72, 0.035, -0.55, 1.845)
    at(LICON, -0.38, 1.05, -0.21, 1.22)
    at(LI, -0.38, 0.96, -0.21, 1.31)
    at(LI, -0.38, 1.05, 0.72, 1.22)
    at(LI, 0.55, 0.035, 0.72, 1.845)
    at(NPC, -0.48, 0.52, 0.48, 1.32)

    # pass gates to the write word line
    for side in (-1, 1):
        at(POLY, side * 0.825, -0.31, side * 0.975, 0.55)
        poly_contact(side * 0.9, -0.31)
        square(cell, MCON, x + side * 0.9, y - 0.31, 0.17)
    at(MET1, -2.8, -0.44, 2.8, -0.18)
    label(cell, MET1, f"WWL{row}", x - 2.8, y - 0.44, x - 2.5, y - 0.18)

    # read port: VSS, read driver on Q, RN, read access, RBL, with the substrate tap on the left
    at(DIFF, -0.145, -1.25, 1.1, -0.83)
    at(NSDM, -0.27, -1.375, 1.225, -0.705)
    at(TAP, -0.825, -1.25, -0.415, -0.83)
    at(PSDM, -0.95, -1.375, -0.29, -0.705)
    for cx in (0, 0.515, 0.955):
        contact(cx, -1.04)
    at(LICON, -0.705, -1.125, -0.535, -0.955)
    at(LI, -0.785, -1.125, 0.085, -0.955)
    stack(0, -1.04)
    at(MCON, 0.87, -1.125, 1.04, -0.955)
    at(MET1, 0.795, -1.2, 2.76, -0.88)
    at(VIA, 2.525, -1.115, 2.675, -0.965)
    at(POLY, 0.66, -1.565, 0.81, -0.7)
    poly_contact(0.735, -1.565)
    square(cell, MCON, x + 0.735, y - 1.565, 0.17)
    at(MET1, -2.8, -1.695, 2.8, -1.435)
    label(cell, MET1, f"RWL{row}", x - 2.8, y - 1.695, x - 2.5, y - 1.435)


# write driver and generator

def device(cell, x0, side, top, width, source, gate, drain, pins, bridges):
    """One finger, gate contact on the channel side over the source; adds its pins and bridge ends."""
    sign, base = (1, 0.0) if side == "n" else (-1, top)
    rails = N_RAILS if side == "n" else P_RAILS

    def at(layer, x_0, y_0, x_1, y_1):
        rect(cell, layer, x_0, base + sign * y_0, x_1, base + sign * y_1)

    source_x, drain_x = x0 - 0.255, x0 + 0.255
    gate_y = width + 0.33
    at(DIFF, x0 - 0.435, 0, x0 + 0.435, width)
    at(POLY, x0 - 0.075, -0.13, x0 + 0.075, gate_y + 0.175)
    at(POLY, source_x - 0.135, gate_y - 0.175, x0 + 0.075, gate_y + 0.175)
    at(LICON, source_x - 0.085, gate_y - 0.085, source_x + 0.085, gate_y + 0.085)
    at(LI, source_x - 0.085, gate_y - 0.175, source_x + 0.085, gate_y + 0.175)
    at(NPC, source_x - 0.185, gate_y - 0.185, source_x + 0.185, gate_y + 0.185)
    pins.append((source_x, base + sign * gate_y, gate))

    centres, low, high = licon_column(width)
    for cx, net in ((source_x, source), (drain_x, drain)):
        for cy in centres:
            at(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        bottom, upper = low - 0.08, high + 0.08
        if net in rails:
            bottom = rails[net] - 0.135
            at(MCON, cx - 0.085, rails[net] - 0.085, cx + 0.085, rails[net] + 0.085)
        elif net in ("SLM", "SHM"):
            bottom = BRIDGE[0]
            bridges.setdefault(net, []).append(cx)
        else:
            upper = gate_y + 0.175
            pins.append((cx, base + sign * gate_y, net))
        at(LI, cx - 0.085, bottom, cx + 0.085, upper)


def tap(cell, x, side, top):
    sign, base = (1, 0.0) if side == "n" else (-1, top)
    rail = N_RAILS["VSS"] if side == "n" else P_RAILS["VDDP"]

    def at(layer, x_0, y_0, x_1, y_1):
        rect(cell, layer, x_0, base + sign * y_0, x_1, base + sign * y_1)

    at(TAP, x - 0.205, 0, x + 0.205, 0.42)
    at(PSDM if side == "n" else NSDM, x - 0.33, -0.125, x + 0.33, 0.545)
    at(LICON, x - 0.085, 0.125, x + 0.085, 0.295)
    at(LI, x - 0.085, rail - 0.135, x + 0.085, 0.375)
    at(MCON, x - 0.085, rail - 0.085, x + 0.085, rail + 0.085)


def capacitor(cell, x, y):
    """MIM with its top plate taken to the NEG rail and its bottom plate up to the PLATE track."""
    right, bottom = x - 0.36, y
    left, upper = right - MIM_SIDE, bottom + MIM_SIDE
    rect(cell, CAPM, left, bottom, right, upper)
    rect(cell, MET3, left - 0.14, bottom - 0.14, right + 0.14, upper + 0.14)
    rect(cell, MET4, left, bottom, right, upper)
    centre_x, centre_y = (left + right) / 2, (bottom + upper) / 2
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square(cell, VIA3, centre_x + dx, centre_y + dy, 0.2)

    # bottom plate tab and via2 well clear of the capm edge
    plate_x = x - 0.56
    rect(cell, MET3, plate_x - 0.2, upper, plate_x + 0.2, upper + 0.74)
    square(cell, VIA2, plate_x, upper + 0.54, 0.2)
    square(cell, MET2, plate_x, upper + 0.54, 0.37)

    # top plate out to a separate met3 island, 1.34 um from capm for Magic
    neg_x = x + 1.45
    rect(cell, MET4, right - 0.1, bottom + 0.3, neg_x + 0.25, bottom + 0.9)
    rect(cell, MET3, neg_x - 0.25, bottom - 0.1, neg_x + 0.25, bottom + 1.0)
    square(cell, VIA3, neg_x, bottom + 0.6, 0.2)
    square(cell, VIA2, neg_x, bottom + 0.1, 0.2)
    square(cell, MET2, neg_x, bottom + 0.1, 0.37)
    return (plate_x, upper + 0.54), (neg_x, bottom + 0.1)


def periphery(cell, array_lines):
    """Draws the driver and generator; returns the array's centre x, the top of the rows and the track ys."""
    n_widths = [WIDTH[slot[0][0]] for slot in SLOTS if isinstance(slot, tuple)]
    p_widths = [WIDTH[slot[1][0]] for slot in SLOTS if isinstance(slot, tuple) and slot[1]]
    channel = max(n_widths) + 0.33 + 0.46
    track_y = {net: channel + index * TRACK_PITCH for index, nets in enumerate(TRACKS) for net in nets}
    top = channel + len(TRACKS) * TRACK_PITCH + 0.33 + max(p_widths)
    n_height, p_height = max(n_widths), max(p_widths)

    pins, bridges = [], {}
    x, runs, neg_span = 0.0, [], []
    for slot in SLOTS:
        if slot == "array":
            centre = x + ARRAY_SLOT / 2
            tap(cell, x + 0.5, "n", top)
            tap(cell, x + 0.5, "p", top)
            x += ARRAY_SLOT
        elif slot == "tap":
            tap(cell, x + TAP_SLOT / 2, "n", top)
            tap(cell, x + TAP_SLOT / 2, "p", top)
            x += TAP_SLOT
        else:
            x0 = x + SLOT_PITCH / 2
            nfet, pfet = slot
            device(cell, x0, "n", top, WIDTH[nfet[0]], *nfet[1:], pins, bridges)
            if "NEG" in nfet:
                neg_span += [x, x + SLOT_PITCH]
            if pfet:
                device(cell, x0, "p", top, WIDTH[pfet[0]], *pfet[1:], pins, bridges)
            if runs and abs(runs[-1][1] - x) < 1e-6:
                runs[-1][1] = x + SLOT_PITCH
            else:
                runs.append([x, x + SLOT_PITCH])
            x += SLOT_PITCH
    width = x

    # implants and well
    for start, end in runs:
        rect(cell, NSDM, start, -0.125, end, n_height + 0.125)
        rect(cell, PSDM, start, top + 0.125, end, top - p_height - 0.125)
    rect(cell, NWELL, 0, top + 0.6, width, top - p_height - 0.18)

    # rails
    vss_y, neg_y = N_RAILS["VSS"], N_RAILS["NEG"]
    rect(cell, MET1, 0, vss_y - 0.2, width, vss_y + 0.2)
    rect(cell, MET1, min(neg_span), neg_y - 0.2, max(neg_span), neg_y + 0.2)
    rail = top - P_RAILS["VDDP"]
    rect(cell, MET1, 0, rail - 0.2, width, rail + 0.2)
    label(cell, MET1, "VDDP", 0, rail - 0.2, 0.4, rail + 0.2)
    label(cell, MET1, "VSS", 0, vss_y - 0.2, 0.4, vss_y + 0.2)
    label(cell, MET1, "NEG", min(neg_span), neg_y - 0.2, min(neg_span) + 0.4, neg_y + 0.2)

    # the series node of each nand, in li under the nfets
    for net, ends in bridges.items():
        rect(cell, LI, min(ends) - 0.085, BRIDGE[0], max(ends) + 0.085, BRIDGE[1])

    # capacitor
    plate, neg = capacitor(cell, centre, 0.3)
    plate = (round(plate[0], 3), plate[1])
    rect(cell, MET2, neg[0] - 0.14, neg[1], neg[0] + 0.14, N_RAILS["NEG"] - 0.16)
    square(cell, VIA, neg[0], N_RAILS["NEG"], 0.15)
    pins.append((plate[0], plate[1], "PLATE"))

    # channel: one met2 drop a pin column, one met1 track a net
    columns = {}
    for px, py, net in pins:
        columns.setdefault(round(px, 3), []).append((py, net))
    spans = {net: [centre + dx] for net, dx in array_lines.items()}
    for px, column in columns.items():
        nets = {net for _, net in column}
        assert len(nets) == 1, f"pins of {nets} share x = {px}"
        net = nets.pop()
        ys = [py for py, _ in column] + [track_y[net]]
        rect(cell, MET2, px - 0.14, min(ys) - 0.16, px + 0.14, max(ys) + 0.16)
        for py, _ in column:
            if (px, py) != plate:
                via_stack(cell, px, py)
        square(cell, VIA, px, track_y[net], 0.15)
        spans.setdefault(net, []).append(px)
    for nets in TRACKS:
        ends = sorted((0 if net in INPUTS else min(spans[net]) - 0.16, max(spans[net]) + 0.16) for net in nets)
        assert all(left[1] + 0.14 <= right[0] for left, right in zip(ends, ends[1:])), f"{nets} overlap"
        for net in nets:
            ty = track_y[net]
            left = 0 if net in INPUTS else min(spans[net]) - 0.16
            rect(cell, MET1, left, ty - 0.16, max(spans[net]) + 0.16, ty + 0.16)
            if net in INPUTS:
                label(cell, MET1, net, 0, ty - 0.16, 0.4, ty + 0.16)
    return centre, top, track_y


def column():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("column")
    centre, top, track_y = periphery(cell, {"WBL": -1.12, "WBLB": 1.12})

    # sixteen cells in one orientation, row 0 nearest the driver
    base = top + 3.0
    for row in range(ROWS):
        bitcell(cell, centre, base + row * CELL_PITCH, row)
    high = base + (ROWS - 1) * CELL_PITCH + 2.75
    low = base - 1.75

    # bitlines and supplies in met2 over the array
    lines = {"VDD": (-2.6, low), "WBL": (-1.12, track_y["WBL"] - 0.16), "VSS": (0, N_RAILS["VSS"] - 0.16),
             "WBLB": (1.12, track_y["WBLB"] - 0.16), "RBL": (2.6, low)}
    for net, (dx, bottom) in lines.items():
        half = 0.07 if net in ("WBL", "WBLB") else 0.14
        rect(cell, MET2, centre + dx - half, bottom, centre + dx + half, high)
        label(cell, MET2, net, centre + dx - 0.14, high - 0.4, centre + dx + 0.14, high)
    for net in ("WBL", "WBLB"):
        square(cell, VIA, centre + lines[net][0], track_y[net], 0.15)
        rect(cell, MET2, centre + lines[net][0] - 0.13, track_y[net] - 0.16, centre + lines[net][0] + 0.13,
             track_y[net] + 0.16)
    square(cell, VIA, centre, N_RAILS["VSS"], 0.15)
    return lib


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    column().write_gds(target)
