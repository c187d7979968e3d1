#!/usr/bin/env python3
"""pnp_array layout: the kit's PNP unit placed as in the netlist's map, over a row of PMOS mirror fingers."""

import argparse
import math
import os

import klayout.db as db
import klayout.lay as lay

KIT_GDS = os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
UNIT = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
OUTPUT = "build/gds/pnp_array.gds"

parser = argparse.ArgumentParser()
parser.add_argument("--png", help="also write a picture of the cell to this file")
picture = parser.parse_args().png

# Array map, top row first, as in ip/pnp_array.spice
ARRAY = ["DDDDDD",
         "D2222D",
         "D2132D",
         "D2312D",
         "D2222D",
         "DDDDDD"]
EMITTER = {"1": "NA", "2": "NE2", "3": "N3"}
TRACK = {"1": 2.35, "2": 3.35, "3": 4.35}

# The kit's unit is 6.7 um wide. Abutted units leave their psdm rings 0.3 um apart, under the
# 0.38 um spacing rule, so we keep a 0.5 um gap and fill it with the VSS plate.
PITCH = 7.2

# Mirror row, left to right: dummy, M1, M2, M3, M2, M1, dummy
LEGS = "D12321D"
DRAIN = {"1": "NA", "2": "NB", "3": "N3"}
COLUMN = 18.0
MIRROR = (60.0, 16.0)
CASCODE = (30.0, 2.0)
CASCODE_Y = 62.0
JOIN = {"1": 60.2, "2": 61.2}

# Horizontal buses on metal2 (bottom edge, 0.6 high)
BUS = {"PG": -2.4, "PC": 93.6, "NB": 94.8, "N3": 96.0, "NA": 97.2, "NE2": 98.4}
VDD_BUS = (-4.5, -3.5)
ARRAY_Y = 100.0

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
          "lvtn": (125, 44), "met1_label": (68, 5), "met2_label": (69, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2)}

layout = db.Layout()
layout.dbu = 0.001
kit = db.Layout()
kit.read(KIT_GDS)
unit = layout.create_cell(UNIT)
unit.copy_tree(kit.cell(UNIT))
top = layout.create_cell("pnp_array")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1))


def cuts(name, x0, y0, x1, y1):
    """Fills a rectangle with as many centred contacts as fit."""
    size, space = CUTS[name]
    columns = max(1, math.floor((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, math.floor((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round((left + i * (size + space)) / 0.005) * 0.005
            y = round((bottom + j * (size + space)) / 0.005) * 0.005
            box(name, x, y, x + size, y + size)


def label(name, text, x, y):
    top.shapes(layer[name + "_label"]).insert(db.DText(text, x, y))


def mos(x, y, width, length, head):
    """One PMOS finger: source strip at x, gate, drain strip; gate contact above or below."""
    right = x + length + 1.0
    box("diff", x, y, right, y + width)
    box("psdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    for strip in (x, right - 0.5):
        cuts("licon", strip + 0.165, y + 0.1, strip + 0.335, y + width - 0.1)
        box("li", strip + 0.08, y + 0.02, strip + 0.42, y + width - 0.02)
        cuts("mcon", strip + 0.165, y + 0.1, strip + 0.335, y + width - 0.1)

    # gate and its contact row
    gate, centre = x + 0.5, (y - 1.0 if head < 0 else y + width + 1.0)
    box("poly", gate, min(y - 0.13, centre - 0.25), gate + length, max(y + width + 0.13, centre + 0.25))
    cuts("licon", gate + 0.1, centre - 0.085, gate + length - 0.1, centre + 0.085)
    box("npc", gate, centre - 0.185, gate + length, centre + 0.185)
    box("li", gate + 0.02, centre - 0.165, gate + length - 0.02, centre + 0.165)
    cuts("mcon", gate + 0.3, centre - 0.085, gate + length - 0.3, centre + 0.085)
    return gate + 0.2, centre, gate + length - 0.2


def strap(x0, x1, bus, cut="via1"):
    """A landing on a metal2 bus, which is drawn later from its first landing to its last."""
    y = BUS[bus]
    reach.setdefault(bus, []).extend([x0, x1])
    cuts(cut, x0 + 0.085, y + 0.1, x1 - 0.085, y + 0.5)


# PNP field
reach = {}
width = len(LEGS) * COLUMN - 1.0
array_x = round((width - 6 * PITCH + 0.5) / 2, 2)
side = 6 * PITCH - 0.5
plate = db.Region(db.DBox(array_x, ARRAY_Y, array_x + side, ARRAY_Y + side).to_itype(layout.dbu))
for row, line in enumerate(ARRAY):
    for column, group in enumerate(line):
        x, y = array_x + column * PITCH, ARRAY_Y + (5 - row) * PITCH
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))

        # base and collector rings to the VSS plate
        for ring in (0.38, 1.125):
            cuts("mcon", x + 1.5, y + ring - 0.085, x + 5.2, y + ring + 0.085)
            cuts("mcon", x + 1.5, y + 6.7 - ring - 0.085, x + 5.2, y + 6.7 - ring + 0.085)
        if group == "D":
            continue

        # emitter up to its metal3 track, which runs down to the bus
        track = x + TRACK[group]
        plate -= db.Region(db.DBox(x + 1.425, y + 1.425, x + 5.275, y + 5.275).to_itype(layout.dbu))
        box("met2", track - 0.3, y + 2.6, track + 0.3, y + 4.1)
        cuts("via1", track - 0.075, y + 2.825, track + 0.075, y + 2.975)
        cuts("via2", track - 0.1, y + 3.6, track + 0.1, y + 3.8)
        box("met3", track - 0.3, BUS[EMITTER[group]], track + 0.3, y + 4.1)
        strap(track - 0.3, track + 0.3, EMITTER[group], "via2")
top.shapes(layer["met1"]).insert(plate)

# Mirror row
for index, leg in enumerate(LEGS):
    x = index * COLUMN
    low, centre, high = mos(x, 0.0, *MIRROR, head=-1)
    cascode_x = x + MIRROR[1] - CASCODE[1]
    box("lvtn", cascode_x - 0.2, CASCODE_Y - 0.4, cascode_x + CASCODE[1] + 1.2, CASCODE_Y + CASCODE[0] + 0.4)
    cascode_low, cascode_centre, cascode_high = mos(cascode_x, CASCODE_Y, *CASCODE, head=1)
    drain = cascode_x + 0.08
    middle = x + MIRROR[1] + 0.58
    box("met1", x + 0.08, VDD_BUS[1] - 0.1, x + 0.42, MIRROR[0] - 0.02)

    # dummies: every terminal on VDD
    if leg == "D":
        box("met1", low, VDD_BUS[1] - 0.1, high, centre + 0.2)
        box("met1", middle, VDD_BUS[1] - 0.1, middle + 0.34, CASCODE_Y + CASCODE[0] - 0.02)
        box("met1", drain, VDD_BUS[1] - 0.1, drain + 0.34, cascode_centre + 0.2)
        box("met1", drain, cascode_centre - 0.2, cascode_high, cascode_centre + 0.2)
        continue

    # mirror gate to PG, cascode gate to PC, drain to its bus
    box("met1", low, BUS["PG"], high, centre + 0.2)
    strap(low, high, "PG")
    box("met1", cascode_low, cascode_centre - 0.2, cascode_high, BUS["PC"] + 0.6)
    strap(cascode_low, cascode_high, "PC")
    box("met1", middle, 0.02, middle + 0.34, CASCODE_Y + CASCODE[0] - 0.02)
    box("met1", drain, CASCODE_Y + 0.02, drain + 0.34, BUS[DRAIN[leg]] + 0.6)
    strap(drain, drain + 0.34, DRAIN[leg])

    # fingers of one leg share their cascode node
    if leg in JOIN:
        first, last = LEGS.index(leg), LEGS.rindex(leg)
        box("met2", first * COLUMN + MIRROR[1] + 0.5, JOIN[leg], last * COLUMN + MIRROR[1] + 1.0, JOIN[leg] + 0.6)
        cuts("via1", middle + 0.02, JOIN[leg] + 0.1, middle + 0.32, JOIN[leg] + 0.5)

# Well taps beside every column and the VDD bus
box("nwell", -1.0, -4.8, width + 1.0, CASCODE_Y + CASCODE[0] + 0.6)
for index in range(len(LEGS) + 1):
    x = index * COLUMN - 0.5
    box("tap", x - 0.205, -4.3, x + 0.205, CASCODE_Y + CASCODE[0])
    box("nsdm", x - 0.33, -4.425, x + 0.33, CASCODE_Y + CASCODE[0] + 0.125)
    cuts("licon", x - 0.085, -3.9, x + 0.085, CASCODE_Y + CASCODE[0] - 0.2)
    box("li", x - 0.205, -4.3, x + 0.205, CASCODE_Y + CASCODE[0])
box("tap", -0.5, -4.3, width + 0.5, -3.7)
box("nsdm", -0.625, -4.425, width + 0.625, -3.575)
cuts("licon", -0.4, -4.1, width + 0.4, -3.9)
box("li", -0.5, -4.3, width + 0.5, -3.7)
cuts("mcon", -0.4, -4.1, width + 0.4, -3.9)
box("met1", -0.5, VDD_BUS[0], width + 0.5, VDD_BUS[1])

# Buses and port labels
for name, bottom in BUS.items():
    box("met2", min(reach[name]), bottom, max(reach[name]), bottom + 0.6)
    label("met2", name, min(reach[name]) + 0.2, bottom + 0.3)
label("met1", "VDD", 1.0, -4.0)
label("met1", "VSS", array_x + 0.3, ARRAY_Y + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

# Picture of the drawn cell
if picture:
    view = lay.LayoutView()
    view.load_layout(OUTPUT)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 900, 900)
