#!/usr/bin/env python3
"""Drawn core: the PNP array with its mirror legs, the summing network and both trim ladders, one GDS a cell."""

import argparse
import math
import os
import subprocess
from collections import defaultdict

import klayout.db as db
import klayout.lay as lay

KIT = os.environ["PDK_ROOT"] + "/sky130A"
KIT_GDS = KIT + "/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
UNIT = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
OUTPUT = "build/gds/{cell}.gds"
DEVICES = "build/gds/devices"

parser = argparse.ArgumentParser()
parser.add_argument("--png", help="also write a picture of the whole core to this file")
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
          "lvtn": (125, 44), "dnwell": (64, 18), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20),
          "met1_label": (68, 5), "met2_label": (69, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}


def start(name):
    """A fresh layout whose top cell the drawing helpers below draw into."""
    global layout, top, layer
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = {key: layout.layer(*number) for key, number in LAYERS.items()}


def finish():
    path = OUTPUT.format(cell=top.name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


start("pnp_array")
kit = db.Layout()
kit.read(KIT_GDS)
unit = layout.create_cell(UNIT)
unit.copy_tree(kit.cell(UNIT))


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

finish()


# Kit devices from Magic's own generators
def generate(devices):
    """Draws each device once with the kit's Tcl generators and returns its GDS path by name."""
    os.makedirs(DEVICES, exist_ok=True)
    script = ["crashbackups stop", "cellname create scratch", "load scratch"]
    for name, (kind, parameters) in devices.items():
        script += ["set before [cellname list allcells]",
                   f"magic::gencell sky130::{kind} {name} {parameters}",
                   "foreach cell [cellname list allcells] { if {[lsearch $before $cell] < 0} { set made $cell } }",
                   "load $made",
                   f"gds write {DEVICES}/{name}.gds",
                   "load scratch"]
    script.append("quit -noprompt")
    with open(DEVICES + "/generate.tcl", "w") as handle:
        handle.write("\n".join(script) + "\n")
    for name in devices:
        if os.path.exists(f"{DEVICES}/{name}.gds"):
            os.remove(f"{DEVICES}/{name}.gds")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", KIT + "/libs.tech/magic/sky130A.magicrc",
                          DEVICES + "/generate.tcl"], capture_output=True, text=True, timeout=600)
    missing = [name for name in devices if not os.path.exists(f"{DEVICES}/{name}.gds")]
    if run.returncode or missing:
        raise SystemExit(f"Magic did not draw {missing or 'every device'}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")


def device_cell(name):
    """A generated device, copied into the current layout the first time that it is asked for."""
    cell = layout.cell(name)
    if cell is None:
        device = db.Layout()
        device.read(f"{DEVICES}/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(device.top_cell())
    return cell


def place(name, x, y):
    """One instance of a generated device, centred at x, y."""
    cell = device_cell(name)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def pads(name, x, y, kind="met1"):
    """The metal rectangles of a placed device, sorted left to right and bottom to top."""
    cell = layout.cell(name)
    shapes = cell.begin_shapes_rec(layer[kind])
    found = []
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()).moved(x, y))
        shapes.next()
    return sorted(found, key=lambda piece: (round(piece.left, 3), round(piece.bottom, 3)))


def via(name, x, y):
    """One cut centred at x, y."""
    size = CUTS[name][0] / 2
    box(name, x - size, y - size, x + size, y + size)


def parse(path):
    """Ports and device lines of a generated subcircuit."""
    ports, devices = [], []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if line.lower().startswith(".subckt"):
                ports = line.split()[2:]
            elif line[:1] and line[0] in "xX":
                words = line.split()
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=") for word in words if "=" in word)
                devices.append({"name": words[0][1:], "nodes": nodes[:-1], "model": nodes[-1], "values": values})
    return ports, devices


def chains(resistors, ports):
    """Series strings of units, each from one port to another, in the netlist's order."""
    touching = defaultdict(list)
    for unit in resistors:
        for node in unit["nodes"][:2]:
            touching[node].append(unit)
    strings, seen = [], set()
    for first in resistors:
        if first["name"] in seen or not any(node in ports for node in first["nodes"][:2]):
            continue
        node = first["nodes"][0] if first["nodes"][0] in ports else first["nodes"][1]
        string, unit = [], first
        while unit is not None:
            seen.add(unit["name"])
            ahead = unit["nodes"][1] if unit["nodes"][0] == node else unit["nodes"][0]
            string.append((unit, node, ahead))
            node = ahead
            following = [other for other in touching[node] if other["name"] not in seen]
            unit = following[0] if node not in ports and following else None
        strings.append(string)
    if len(seen) != len(resistors):
        raise SystemExit("a resistor unit is on no string between two ports")
    return strings


def spread(strings):
    """Interleaves the strings over one row, each string's units evenly over the whole row."""
    total = sum(len(string) for string in strings)
    slots = sorted(((k + 0.5) * total / len(string), order, k)
                   for order, string in enumerate(strings) for k in range(len(string)))
    return {(order, k): column for column, (_, order, k) in enumerate(slots)}


def tracks(spans, gap):
    """Puts each net's span on the first track that is free there, nearest the field first."""
    ends, chosen = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + gap < low:
                ends[index], chosen[net] = high, index
                break
        else:
            chosen[net] = len(ends)
            ends.append(high)
    return chosen


# Resistor rows
# A res_high_po unit from the generator has 2.08 um of head at each end of its body. Units
# sit at the generator's own array pitch, under one psdm and rpm cover, since separate units
# leave their implants closer than the spacing rules allow.
HEAD = 2.08
POLY_SPACE = 0.48
RES_PITCH = 0.35 + POLY_SPACE
TRACK_PITCH = 0.6
STUB = 0.16


def res_name(prefix, width, length):
    name = f"{prefix}_res_{length:g}" if width == 0.35 else f"{prefix}_res_{width:g}_{length:g}"
    return name.replace(".", "p")


def res_device(width, length):
    """Generator call of one unit; the kit has one generator a width."""
    return f"sky130_fd_pr__res_high_po_{width:.2f}".replace(".", "p"), f"w {width:g} l {length:g} guard 0"


def res_kinds(prefix, resistors):
    units = {(float(unit["values"]["w"]), float(unit["values"]["l"])) for unit in resistors}
    return {res_name(prefix, width, length): res_device(width, length) for width, length in sorted(units)}


def resistor_row(prefix, units, columns, y0, dummies, width=0.35, x0=0.0):
    """Draws units (name, length, column) bottom-aligned at y0 and returns each unit's x and end pads.

    Columns sit at the pitch of the row's width from x0. Dummies are full-length units tied to
    themselves by metal1 over the body; their ends are returned under None so that the caller
    ties them to VSS.
    """
    pitch = width + POLY_SPACE
    tallest = max(length for _, length, _ in units)
    ends = {}
    for name, length, column in units + [(None, tallest, column) for column in dummies]:
        x = x0 + column * pitch
        cell = res_name(prefix, width, length)
        place(cell, x, y0 + HEAD + length / 2)
        bottom, upper = sorted(pads(cell, x, y0 + HEAD + length / 2), key=lambda piece: piece.bottom)
        if name is None:
            box("met1", x - 0.125, bottom.bottom, x + 0.125, upper.top)
        ends.setdefault(name, []).append((x, bottom, upper))
    margin = 1.5 + (width - 0.35) / 2
    left, right = x0 + min(columns) * pitch - margin, x0 + max(columns) * pitch + margin
    box("psdm", left + 0.35, y0 - 0.11, right - 0.35, y0 + 2 * HEAD + tallest + 0.11)
    box("rpm", left, y0 - 0.2, right, y0 + 2 * HEAD + tallest + 0.2)
    return ends, y0 + 2 * HEAD + tallest


def channel(connections, below, edge, extra=None, gap=2 * RES_PITCH - 0.01):
    """Joins the pads of each net along metal2 tracks beside an edge.

    connections: net -> list of (x, pad); below: tracks under the edge (else above);
    extra: net -> x where a later via lands on the net's track.
    Returns each net's track height.
    """
    extra = extra or {}
    spans = {}
    for net in set(connections) | set(extra):
        xs = [x for x, _ in connections.get(net, [])] + extra.get(net, [])
        spans[net] = (min(xs), max(xs))
    heights = {}
    for net, index in tracks(spans, gap).items():
        y = edge - 1.2 - index * TRACK_PITCH if below else edge + 1.2 + index * TRACK_PITCH
        heights[net] = y
        low, high = spans[net]
        box("met2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)
        label("met2", net, low, y)
        for x, pad in connections.get(net, []):
            via("via1", x, y)
            stub(x, y, pad, STUB)
    return heights


def stub(x, y, pad, half):
    """Metal1 from a via at height y to a pad above or below it."""
    if pad.center().y > y:
        box("met1", x - half, y - 0.16, x + half, min(pad.top, pad.bottom + 0.5))
    else:
        box("met1", x - half, max(pad.bottom, pad.top - 0.5), x + half, y + 0.16)


def tap_row(x0, x1, y):
    """A substrate tap strip on metal1, centred at height y."""
    box("tap", x0, y - 0.205, x1, y + 0.205)
    box("psdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    cuts("licon", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085)
    box("li", x0, y - 0.205, x1, y + 0.205)
    cuts("mcon", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085)
    box("met1", x0, y - 0.2, x1, y + 0.2)


# Summing network
# Every unit of R2, R3, Rf, Rg and the copies stands in one row, each string spread evenly
# over the row, with two dummies at each end. A string runs up one unit and down the next,
# so its joints alternate between the channels under and over the row. Each string is turned
# so that its INN end lands under the row, where INN runs to the lead capacitor on the left,
# away from the ladders and their gate lines.
SUM_DUMMIES = 2


def draw_sum_net():
    ports, devices = parse("ip/sum_net.spice")
    resistors = [device for device in devices if device["model"].endswith("res_high_po")]
    capacitors = [device for device in devices if "cap_mim" in device["model"]]
    strings = chains(resistors, ports)
    columns = spread(strings)
    count = len(columns)

    generate(res_kinds("sum_net", resistors))
    start("sum_net")

    units, sides = [], {}
    for order, string in enumerate(strings):
        first = (len(string) % 2) if string[-1][2] == "INN" else 0
        for k, (unit, node_in, node_out) in enumerate(string):
            column = columns[(order, k)] + SUM_DUMMIES
            units.append((unit["name"], float(unit["values"]["l"]), column))
            sides[unit["name"]] = ((first + k) % 2, node_in, node_out)
    dummies = list(range(SUM_DUMMIES)) + list(range(count + SUM_DUMMIES, count + 2 * SUM_DUMMIES))
    ends, height = resistor_row("sum_net", units, [column for _, _, column in units] + dummies, 0.0, dummies)

    # joints and ports in the two channels
    below, above = defaultdict(list), defaultdict(list)
    for name, (side, node_in, node_out) in sides.items():
        x, bottom, upper = ends[name][0]
        (below if side == 0 else above)[node_in].append((x, bottom if side == 0 else upper))
        (above if side == 0 else below)[node_out].append((x, upper if side == 0 else bottom))
    for x, bottom, _ in ends[None]:
        below["VSS"].append((x, bottom))
    if set(below) & set(above):
        raise SystemExit(f"nets on both sides of the summing row: {sorted(set(below) & set(above))}")

    # lead capacitor left of the row: INN on its bottom plate, VREF on its top plate
    cap = capacitors[0]
    side = float(cap["values"]["w"])
    generate({"sum_net_cap": ("sky130_fd_pr__cap_mim_m3_1", f"w {side:g} l {float(cap['values']['l']):g}")})
    frame = device_cell("sum_net_cap").dbbox()
    cap_x, cap_y = -3.0 - frame.right, 3.0 - frame.bottom
    place("sum_net_cap", cap_x, cap_y)
    plate = max(pads("sum_net_cap", cap_x, cap_y, "met4"), key=lambda piece: piece.area())
    vref_x = plate.left - 2.4
    top_node, bottom_node = cap["nodes"][0], cap["nodes"][1]
    low = channel(below, True, 0.0, {bottom_node: [cap_x]} if bottom_node in below else {})
    high = channel(above, False, height, {top_node: [vref_x]} if top_node in above else {})
    if bottom_node not in low or top_node not in high:
        raise SystemExit("the lead capacitor's plates are not on the channels that the script expects")
    box("met3", cap_x - 1.0, low[bottom_node] - 0.3, cap_x + 1.0, cap_y + frame.bottom + 0.5)
    via("via2", cap_x, low[bottom_node])
    box("met4", vref_x - 0.5, cap_y - 0.5, plate.left + 0.5, cap_y + 0.5)
    via("via3", vref_x, cap_y)
    box("met3", vref_x - 0.4, cap_y - 0.5, vref_x + 0.4, high[top_node] + 0.3)
    via("via2", vref_x, high[top_node])

    # substrate tap under the left dummies, tied to the VSS track
    tap_y = min(low.values()) - 1.2
    tap_row(-0.4, (SUM_DUMMIES - 1) * RES_PITCH + 0.4, tap_y)
    box("met1", -STUB, tap_y - 0.2, STUB, low["VSS"] + STUB)
    finish()


draw_sum_net()


# Trim ladders
# The main and copy strings stand in two rows of equal units, the copy row right of the main
# row. The gate supply's filter and the ramp pulse's resistor stand in a field of their own
# right of them. Switches, drivers and the pulse devices form one row left of the strings, and
# both capacitors stand over that row. Drains, sources and well ties reach up to the tracks
# under the resistor rows, and gates reach down to a second channel under the devices, where
# the code pins come in. A net that has both a gate and a strip crosses between the two
# channels on a link of its own between the NMOS devices and the PMOS devices.
LADDER_DUMMIES = 2
DEVICE_GAP = 0.4
WELL_GAP = 2.0
LINK_PITCH = 0.7
CROSSING_PITCH = 1.0
DROP_PITCH = 1.4
TRIM_PORTS = ("MA", "MB", "GA")

# Net of the n-well ring around the switches' deep n-well
DEEP_WELL = "MA"


def mos(model, values):
    """Generator call of one MOS of the netlist: one finger, gate contact at the bottom, guard ring."""
    return (model, f"w {float(values['w']):g} l {float(values['l']):g} nf 1 guard 1 topc 0 botc 1")


def terminals(name, x, y):
    """Left strip, right strip and gate pad on metal1 of a placed MOS, and its guard ring's left side on li."""
    pieces = pads(name, x, y)
    strips = sorted(sorted(pieces, key=lambda piece: piece.height())[-2:], key=lambda piece: piece.left)
    gate = min(pieces, key=lambda piece: piece.height())
    ring = min(pads(name, x, y, "li"), key=lambda piece: (round(piece.left, 3), -piece.height()))
    return strips[0], strips[1], gate, ring


def zigzag(string, ends, below, above):
    """Puts each joint of a string on the channel under or over its row, alternating unit by unit."""
    for k, (unit, node_in, node_out) in enumerate(string):
        x, bottom, upper = ends[unit["name"]][0]
        (below if k % 2 == 0 else above)[node_in].append((x, bottom if k % 2 == 0 else upper))
        (above if k % 2 == 0 else below)[node_out].append((x, upper if k % 2 == 0 else bottom))


def draw_ladder(cell):
    ports, devices = parse(f"ip/{cell}.spice")
    if DEEP_WELL not in ports:
        raise SystemExit(f"{cell} has no port {DEEP_WELL} for its deep n-well")
    resistors = [device for device in devices if device["model"].endswith("res_high_po")]
    transistors = [device for device in devices if "fet" in device["model"]]
    capacitors = [device for device in devices if "cap_mim" in device["model"]]
    strings = chains(resistors, ports)
    trims = [string for string in strings if any(node in TRIM_PORTS for unit in string for node in unit[1:])]
    filters = [string for string in strings if string not in trims]
    kinds = {}
    for device in transistors:
        kinds.setdefault(f"{cell}_{device['model'][13:]}_{device['values']['w']}_{device['values']['l']}"
                         .replace(".", "p"), mos(device["model"], device["values"]))
    sides = sorted({(float(device["values"]["w"]), float(device["values"]["l"])) for device in capacitors})
    for w, l in sides:
        # The generator stops at 30 um a side unless its limits are raised with the size.
        kinds[f"{cell}_cap_{w:g}_{l:g}".replace(".", "p")] = (
            "sky130_fd_pr__cap_mim_m3_1", f"w {w:g} l {l:g} wmax {max(w, 30):g} lmax {max(l, 30):g}")
    generate({**res_kinds(cell, resistors), **kinds})
    start(cell)

    # trim rows, one a string, each string zigzagging from its first port
    below, above, dummy_ends, height, x0 = defaultdict(list), defaultdict(list), [], 0.0, 0.0
    for string in trims:
        width = float(string[0][0]["values"]["w"])
        units = [(unit["name"], float(unit["values"]["l"]), LADDER_DUMMIES + k) for k, (unit, _, _) in enumerate(string)]
        dummies = list(range(LADDER_DUMMIES))
        dummies += [LADDER_DUMMIES + len(string) + k for k in range(LADDER_DUMMIES)]
        ends, top_edge = resistor_row(cell, units, [c for _, _, c in units] + dummies, 0.0, dummies, width, x0)
        height = max(height, top_edge)
        zigzag(string, ends, below, above)
        dummy_ends += ends[None]
        x0 += (len(string) + 2 * LADDER_DUMMIES + 1) * (width + POLY_SPACE)
    for x, bottom, upper in dummy_ends:
        below["VSS"].append((x, bottom))
        above["VSS"].append((x, upper))

    # filter field: its strings side by side in one row, their joints over the row on tracks of their own
    x0 += 3 * RES_PITCH
    filter_above, units = defaultdict(list), []
    for unit, _, _ in (piece for string in filters for piece in string):
        units.append((unit["name"], float(unit["values"]["l"]), LADDER_DUMMIES + len(units)))
    dummies = list(range(LADDER_DUMMIES))
    dummies += [LADDER_DUMMIES + len(units) + k for k in range(LADDER_DUMMIES)]
    ends, filter_height = resistor_row(cell, units, [c for _, _, c in units] + dummies, 0.0, dummies, x0=x0)
    for string in filters:
        zigzag(string, ends, below, filter_above)
    for x, bottom, _ in ends[None]:
        below["VSS"].append((x, bottom))
    if set(filter_above) & (set(below) | set(above)):
        raise SystemExit(f"a filter string ends over its row: {sorted(set(filter_above) & (set(below) | set(above)))}")
    channel(filter_above, False, filter_height, gap=0.6)
    cap_nets = {node for device in capacitors for node in device["nodes"][:2]}

    # device row, right to left: PMOS by well, gate links, NMOS on the substrate, well switches
    pmos = [device for device in transistors if "pfet" in device["model"]]
    wells = sorted({device["nodes"][3] for device in pmos}, key=lambda net: net != "VDD")
    switches = [device for device in transistors if "nfet" in device["model"] and device["nodes"][3] != "VSS"]
    nmos = [device for device in transistors if "nfet" in device["model"] and device["nodes"][3] == "VSS"]
    name_of = {device["name"]: f"{cell}_{device['model'][13:]}_{device['values']['w']}_{device['values']['l']}"
               .replace(".", "p") for device in transistors}
    size = {device["name"]: device_cell(name_of[device["name"]]).dbbox() for device in transistors}
    strip_nets = {net for device in transistors for net in (device["nodes"][0], device["nodes"][2], device["nodes"][3])}
    upper_nets = strip_nets | cap_nets | set(below) | {DEEP_WELL}
    gates = sorted({device["nodes"][1] for device in transistors} & (upper_nets | set(above)))
    both = sorted((set(above) & (upper_nets | set(gates))) - {"VSS"})
    x = -1.2 - len(both) * CROSSING_PITCH - 1.0
    slots, groups = [], [[device for device in pmos if device["nodes"][3] == net] for net in wells]
    for group in groups + [None, nmos, switches]:
        if group is None:
            x -= 1.0
            links = {}
            for net in gates:
                links[net] = x
                x -= LINK_PITCH
            x -= 1.0
            continue
        if group is switches:
            x -= 6.0
        for device in group:
            frame = size[device["name"]]
            slots.append((device, x - frame.right))
            x -= frame.width() + DEVICE_GAP
        x -= WELL_GAP if group in groups else 0.0
    inside = [(device, place_x) for device, place_x in slots if device in switches]

    # capacitors stacked over the device row, largest at the bottom, each plate reaching the
    # tracks on a metal3 column left of the row; a lower capacitor's columns sit nearer the row
    # so that no plate strap crosses another capacitor's column
    row_left = min(place_x + size[device["name"]].left for device, place_x in slots)
    stack = sorted(capacitors, key=lambda device: -float(device["values"]["w"]))
    cap_points = defaultdict(list)
    for index, device in enumerate(stack):
        device["columns"] = (row_left - 2.0 - 2 * index * DROP_PITCH, row_left - 2.0 - (2 * index + 1) * DROP_PITCH)
        cap_points[device["nodes"][1]].append(device["columns"][0])
        cap_points[device["nodes"][0]].append(device["columns"][1])
    well_left = min(place_x + size[device["name"]].left for device, place_x in inside) - 1.8
    well_right = max(place_x + size[device["name"]].right for device, place_x in inside) + 1.8
    tie_x = well_left + 0.315

    # upper channel: rows' joints and ports, device strips, well ties and capacitor plates
    devices_up = defaultdict(list)
    for device, place_x in slots:
        left, right, _, ring = terminals(name_of[device["name"]], place_x, 0.0)
        devices_up[device["nodes"][0]].append(left.center().x)
        devices_up[device["nodes"][2]].append(right.center().x)
        devices_up[device["nodes"][3]].append(ring.center().x)
    devices_up[DEEP_WELL].append(tie_x)
    for net, place_x in links.items():
        devices_up[net].append(place_x)
    for net, xs in cap_points.items():
        devices_up[net] += xs
    crossings = {net: -1.2 - index * CROSSING_PITCH for index, net in enumerate(both)}
    for net, link_x in crossings.items():
        devices_up[net].append(link_x)
    low = channel(below, True, 0.0, devices_up, gap=0.6)
    high = channel(above, False, height, {net: [link_x] for net, link_x in crossings.items()}, gap=0.6)
    for net, link_x in crossings.items():
        box("met3", link_x - 0.3, low[net] - 0.3, link_x + 0.3, high[net] + 0.3)
        via("via2", link_x, low[net])
        via("via2", link_x, high[net])
    y = max(high.values()) + 3.0
    for device in stack:
        top_node, bottom_node = device["nodes"][0], device["nodes"][1]
        bottom_x, top_x = device["columns"]
        name = f"{cell}_cap_{float(device['values']['w']):g}_{float(device['values']['l']):g}".replace(".", "p")
        frame = device_cell(name).dbbox()
        place_x, place_y = row_left + 1.0 - frame.left, y - frame.bottom
        place(name, place_x, place_y)
        lower = max(pads(name, place_x, place_y, "met3"), key=lambda piece: piece.area())
        upper = max(pads(name, place_x, place_y, "met4"), key=lambda piece: piece.area())
        strap_y = lower.bottom + 1.0
        box("met3", bottom_x - 0.4, low[bottom_node] - 0.3, bottom_x + 0.4, strap_y + 1.0)
        box("met3", bottom_x - 0.4, strap_y, lower.left + 1.0, strap_y + 1.0)
        via("via2", bottom_x, low[bottom_node])
        box("met4", top_x - 0.5, place_y - 0.5, upper.left + 0.5, place_y + 0.5)
        via("via3", top_x, place_y)
        box("met3", top_x - 0.4, low[top_node] - 0.3, top_x + 0.4, place_y + 0.5)
        via("via2", top_x, low[top_node])
        y = place_y + frame.top + 4.0

    # devices hang from the lowest track, their strips and well ties up, their gates down
    device_top = min(low.values()) - 1.5
    lower_points = defaultdict(list)
    for device, place_x in slots:
        name = name_of[device["name"]]
        place_y = device_top - size[device["name"]].top
        device["at"] = (place_x, place_y)
        place(name, place_x, place_y)
        left, right, gate, ring = terminals(name, place_x, place_y)
        for strip, net in ((left, device["nodes"][0]), (right, device["nodes"][2])):
            via("via1", strip.center().x, low[net])
            stub(strip.center().x, low[net], strip, 0.13)
        cuts("mcon", ring.left, ring.bottom + 0.3, ring.right, ring.top - 0.3)
        box("met1", ring.center().x - 0.13, ring.bottom + 0.2, ring.center().x + 0.13, ring.top - 0.2)
        via("via1", ring.center().x, low[device["nodes"][3]])
        stub(ring.center().x, low[device["nodes"][3]], ring, 0.13)
        lower_points[device["nodes"][1]].append((gate.center().x, gate))
    lowest = min(device["at"][1] + size[device["name"]].bottom for device, _ in slots)
    bottom_tracks = channel(lower_points, True, lowest, {net: [place_x] for net, place_x in links.items()}, gap=0.6)
    for net, place_x in links.items():
        via("via1", place_x, low[net])
        box("met1", place_x - 0.13, bottom_tracks[net] - 0.16, place_x + 0.13, low[net] + 0.16)
        via("via1", place_x, bottom_tracks[net])

    # isolated p-well: deep n-well under the switches, its n-well ring on DEEP_WELL
    deep = db.DBox(well_left, min(device["at"][1] + size[device["name"]].bottom for device, _ in inside) - 1.8,
                   well_right, max(device["at"][1] + size[device["name"]].top for device, _ in inside) + 1.8)
    box("dnwell", deep.left, deep.bottom, deep.right, deep.top)
    ring_region = db.Region(deep.enlarged(0.4, 0.4).to_itype(layout.dbu)) - \
        db.Region(deep.enlarged(-1.03, -1.03).to_itype(layout.dbu))
    top.shapes(layer["nwell"]).insert(ring_region)
    box("tap", tie_x - 0.205, deep.bottom + 0.3, tie_x + 0.205, deep.top - 0.3)
    box("nsdm", tie_x - 0.33, deep.bottom + 0.175, tie_x + 0.33, deep.top - 0.175)
    cuts("licon", tie_x - 0.085, deep.bottom + 0.4, tie_x + 0.085, deep.top - 0.4)
    box("li", tie_x - 0.205, deep.bottom + 0.3, tie_x + 0.205, deep.top - 0.3)
    cuts("mcon", tie_x - 0.085, deep.bottom + 0.4, tie_x + 0.085, deep.top - 0.4)
    box("met1", tie_x - 0.13, deep.bottom + 0.3, tie_x + 0.13, low[DEEP_WELL] + 0.16)
    via("via1", tie_x, low[DEEP_WELL])

    # one n-well for the PMOS devices of each body net
    for group in groups:
        frames = [size[device["name"]].moved(*device["at"]) for device in group]
        box("nwell", min(f.left for f in frames), min(f.bottom for f in frames),
            max(f.right for f in frames), max(f.top for f in frames))
    finish()


draw_ladder("trim_ladder_a2")
draw_ladder("trim_ladder_a3")

# Picture of the whole core: the cells side by side, bottom-aligned
if picture:
    whole = db.Layout()
    whole.dbu = 0.001
    core = whole.create_cell("glov_core")
    x = 0.0
    for name in ("sum_net", "pnp_array", "trim_ladder_a2", "trim_ladder_a3"):
        part = db.Layout()
        part.read(OUTPUT.format(cell=name))
        cell = whole.create_cell(name)
        cell.copy_tree(part.top_cell())
        frame = cell.dbbox()
        core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - frame.left, -frame.bottom)))
        x += frame.width() + 30.0
    whole.write("build/gds/glov_core.gds")
    view = lay.LayoutView()
    view.load_layout("build/gds/glov_core.gds")
    view.load_layer_props(KIT + "/libs.tech/klayout/tech/sky130A.lyp")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1400, 800)
