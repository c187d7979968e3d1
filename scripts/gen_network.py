#!/usr/bin/env python3
"""Types out the summing network and the two trim ladders of GLOV as SPICE subcircuits.

These blocks are long runs of identical res_high_po units, so we keep their values here and
let this script write ip/sum_net.spice, ip/trim_ladder_a2.spice, ip/trim_ladder_a3.spice,
their fringe estimate ip/fringe.spice and the ladder table ip/ladders.toml.
"""

import argparse
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# res_high_po at w = 0.35 um, tt, 27 C: R = SLOPE * l + HEAD (kOhm, l in um)
SLOPE_KOHM_PER_UM = 0.99494
HEAD_KOHM = 0.963
WIDTH_UM = 0.35

# Ladder units at w = 1.41 um, tt, 27 C, same form as above
# The units are wide because a step's main segment and its copy don't track. Their mismatch moves
# the V1 weight with the code and leaves a TC error that the fit can't see. A 7.8 kOhm unit has
# about 120 Ohm of sigma at 0.35 um and under 30 Ohm at 1.41 um.
LADDER_WIDTH_UM = 1.41
LADDER_SLOPE_KOHM_PER_UM = 0.23031
LADDER_HEAD_KOHM = 0.278

# Main unit of every ratioed resistor
UNIT_LENGTH_UM = 500.0

# Network values (MOhm) at the ladders' middle code
BETA = 0.625
FOOT_TAP = 7 / 16
RF = 18.4
R2_MID = 2.4836
R3_MID = 4.00
K = 0.8909

# Ladder units (kOhm): one A3 step and one A2 step
# The fitted A2 codes of 20 mismatch samples spread over about 12 steps at tt, and the skewed corners
# move them up, so the A2 step is 32 kOhm rather than 28 and R3_MID puts the nominal code at tt near 16.
A3_STEP_KOHM = 7.8
A2_STEP_KOHM = 32.0
MIDDLE_CODE = 15.5

# Main switch of each ladder (width in um, closed resistance in kOhm at tt, 27 C)
# The A2 switches are narrow because their drain and source junctions leak into the well at 125 C, and
# at w = 24 that leakage took the TC step out of the A2 carry from 15 to 16. Their 0.17 kOhm is then
# added to the first unit of each segment and taken off R3, so a closed switch weighs what it should.
# At w = 4 the on-resistance still rose enough at ss, -40 C to push the A2 carries past 5 ppm/C.
MAIN_SWITCH = {"a3": (24, 0.0), "a2": (8, 0.165)}

# Lead capacitor across Rf (um of MIM side)
CF_SIDE_UM = 22

# Ladder driver supply: filter of 20 main units and 20 pF, ramp pulse of 4 units and 5 pF
GATE_FILTER_UNITS = 20
GATE_CAP_SIDE_UM = 100
PULSE_UNITS = 4
PULSE_CAP_SIDE_UM = 50

# Fringe of a poly body over field, which neither the kit's model nor the extraction gives (aF per um of edge)
FRINGE_AF_PER_UM = 55.27


def kohm(length):
    return SLOPE_KOHM_PER_UM * length + HEAD_KOHM


def length_for(kilohms):
    return (kilohms - HEAD_KOHM) / SLOPE_KOHM_PER_UM


# Where each generated cell sits in glov_open, and the net that each of its ports meets there
PLACES = {
    "sum_net": ("xnet", {"VSS": "VSS", "INN": "INN", "VREF": "VREF", "X2": "X2", "G2": "G2", "X3": "X3", "G3": "G3",
                         "FOOT": "FOOT"}),
    "trim_ladder_a3": ("xlad3", {"VSS": "VSS", "VDD": "VDD", "MA": "NE2_LADDER", "MB": "X3", "GA": "G3"}),
    "trim_ladder_a2": ("xlad2", {"VSS": "VSS", "VDD": "VDD", "MA": "N3_LADDER", "MB": "X2", "GA": "G2"}),
}
FRINGE = {cell: [] for cell in PLACES}


def fringe(cell, name, top, bottom, length, width=WIDTH_UM):
    """Perimeter capacitance estimate of one unit, half at each end, as seen from glov_open."""
    instance, ports = PLACES[cell]
    half = f"{FRINGE_AF_PER_UM * (length + width) / 1000:.4g}f"
    for end, node in (("a", top), ("b", bottom)):
        if node == "VSS":
            continue
        FRINGE[cell].append(f"c{instance}_{name}{end} {ports.get(node, instance + '.' + node)} VSS {half}")


def unit(cell, name, top, bottom, length, reason=None, width=WIDTH_UM):
    """One res_high_po unit, its fringe estimate kept apart for ip/fringe.spice."""
    fringe(cell, name, top, bottom, length, width)
    line = f"x{name} {top} {bottom} VSS sky130_fd_pr__res_high_po w={width} l={length:g}"
    return [line + (f"  $ {reason}" if reason else "")]


def finger(width):
    return f"ad={0.29 * width:.3g} as={0.29 * width:.3g} pd={2 * (width + 0.29):.3g} ps={2 * (width + 0.29):.3g}"


def string(cell, prefix, start, end, megohms, reason):
    """A run of main units with one shorter trim piece, from start to end."""
    total = megohms * 1000.0
    unit_kohm = kohm(UNIT_LENGTH_UM)
    count = int(total // unit_kohm)
    rest = total - count * unit_kohm
    if rest < 2 * HEAD_KOHM + 10:
        count -= 1
        rest += unit_kohm
    lines = []
    nodes = [start] + [f"{prefix}_{index}" for index in range(1, count + 1)] + [end]
    for index in range(count):
        lines += unit(cell, f"{prefix}{index}", nodes[index], nodes[index + 1], UNIT_LENGTH_UM, reason)
    lines += unit(cell, f"{prefix}{count}", nodes[count], nodes[count + 1], round(length_for(rest), 2),
                  f"rest of {megohms:.3f} MOhm")
    return lines


def sum_net():
    a3_ladder = MIDDLE_CODE * A3_STEP_KOHM / 1000.0
    a2_ladder = MIDDLE_CODE * A2_STEP_KOHM / 1000.0
    r2_fixed = R2_MID - a3_ladder
    r3_fixed = R3_MID - a2_ladder
    r3_string = r3_fixed - 5 * MAIN_SWITCH["a2"][1] / 1000.0
    comp = (1 - BETA) / BETA
    rg_fixed = RF / (K / BETA - 1)
    rg_tapped = rg_fixed * (BETA - FOOT_TAP) / BETA
    out = [
        "* GLOV summing network",
        "* Generated by scripts/gen_network.py; edit the script, not this file.",
        ".subckt sum_net VSS INN VREF X2 G2 X3 G3 FOOT",
        "",
        "* Rf, gain to VREF",
        *string("sum_net", "rf", "VREF", "INN", RF, "0.5 MOhm unit, ratio match"),
        "",
        "* R2, V_PTAT weight above the A3 ladder",
        *string("sum_net", "r2", "X3", "INN", r2_fixed, "0.5 MOhm unit, ratio match"),
        "",
        "* R3, V_NL weight above the A2 ladder",
        *string("sum_net", "r3", "X2", "INN", r3_string, "0.5 MOhm unit, ratio match"),
        "",
        "* Rg copies of R2 and R3",
        "* Each copy is R2 or R3 scaled by beta/(1 - beta), so a code step moves w1 with w2 or w3",
        "* and k = beta (1 + Rf/Rg) never moves.",
        *string("sum_net", "g3", "INN", "G3", r2_fixed / comp, f"R2 times {BETA / (1 - BETA):.3g}"),
        *string("sum_net", "g2", "INN", "G2", r3_fixed / comp, f"R3 times {BETA / (1 - BETA):.3g}"),
        "",
        "* Rg, sets k",
        "* Its foot sits on the NA string's tap at 7/16 rather than on VSS. It then sees 3/10 of INN's",
        "* voltage and is 3/10 as long, which shortens its distributed RC, the network's slowest mode,",
        "* about elevenfold.",
        *string("sum_net", "rg", "INN", "FOOT", rg_tapped, "0.5 MOhm unit, ratio match"),
        "",
        "* Lead capacitor across Rf",
        f"xcf VREF INN sky130_fd_pr__cap_mim_m3_1 w={CF_SIDE_UM:g} l={CF_SIDE_UM:g}  $ cancels the input-pair pole at INN",
        ".ends sum_net",
        "",
    ]
    return "\n".join(out)


def trim_ladder(name, step_kohm):
    """One 5-bit ladder with its compensating copy, lengths written in, since a drawn cell has no parameters."""
    main_length, copy_length = (round(length, 2) for length in ladder_lengths(step_kohm))
    switch_width, switch_kohm = MAIN_SWITCH[name]
    first_length = round(main_length + switch_kohm / LADDER_SLOPE_KOHM_PER_UM, 2)
    out = [
        f"* GLOV trim ladder {name.upper()}",
        "* Generated by scripts/gen_network.py; edit the script, not this file.",
        "* Code bit high puts its segment in series. MA is the diode end, MB the network end.",
        "* GA is the top of the compensating copy, which ends at VSS.",
        f".subckt trim_ladder_{name} VDD VSS B0 B1 B2 B3 B4 MA MB GA",
        "",
    ]
    main_nodes = ["MA"] + [f"m{4 - bit}" for bit in range(4)] + ["MB"]
    comp_nodes = ["GA"] + [f"c{4 - bit}" for bit in range(4)] + ["VSS"]
    for bit in range(5):
        weight = 2 ** (4 - bit)
        msb_first = 4 - bit
        top, bottom = main_nodes[bit], main_nodes[bit + 1]
        ctop, cbottom = comp_nodes[bit], comp_nodes[bit + 1]
        out.append(f"* bit {msb_first}, {weight} units")
        inner = [top] + [f"m{msb_first}_{index}" for index in range(1, weight)] + [bottom]
        for index in range(weight):
            out += unit(f"trim_ladder_{name}", f"m{msb_first}_{index}", inner[index], inner[index + 1],
                        first_length if index == 0 else main_length,
                        f"{step_kohm:g} kOhm step" if index == 0 else None, LADDER_WIDTH_UM)
        inner = [ctop] + [f"c{msb_first}_{index}" for index in range(1, weight)] + [cbottom]
        for index in range(weight):
            out += unit(f"trim_ladder_{name}", f"c{msb_first}_{index}", inner[index], inner[index + 1], copy_length,
                        f"step times {BETA / (1 - BETA):.3g}" if index == 0 else None, LADDER_WIDTH_UM)
        reason = "0.25 kOhm at 0.84 V, ss -40 C" if switch_kohm == 0 else "low junction leakage"
        out.append(f"xs{msb_first} {top} en{msb_first} {bottom} MB sky130_fd_pr__nfet_01v8_lvt w={switch_width} l=0.15 "
                   f"{finger(switch_width)}  $ {reason}")
        out.append(f"xt{msb_first} {ctop} en{msb_first} {cbottom} VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 "
                   f"{finger(4)}  $ source near VSS")
        out.append(f"xp{msb_first} en{msb_first} B{msb_first} VGATE VGATE sky130_fd_pr__pfet_01v8 w=1 l=1 {finger(1)}  "
                   "$ static driver, long for low leakage from VGATE")
        out.append(f"xn{msb_first} en{msb_first} B{msb_first} VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 {finger(0.5)}  "
                   "$ static driver, long for low leakage from VGATE")
        out.append("")
    out += gate_supply(name)
    out += ["* Isolated p-well of the switches",
            "* The ladder's current flows from the diode end MA to MB, so MB is its lowest node. The well",
            "* sits on MB and its deep n-well on MA, so every junction is reverse biased by no more than the",
            "* ladder's drop, and what leaks stays inside the ladder. With the well on MA, the junctions",
            "* below it were forward biased by up to about 80 mV, and their current at 125 C reached INN.",
            "* The well's own junctions are left out of this netlist, since the extraction gives the deep",
            "* n-well no device. benches/wells.spi holds them with the drawn areas for every bench.",
            "",
            f".ends trim_ladder_{name}", ""]
    return "\n".join(out)


def gate_supply(name):
    """Filtered supply of the switch drivers, shorted to VDD while the supply ramps."""
    cell = f"trim_ladder_{name}"
    out = ["* Driver supply",
           "* A closed switch's gate couples VDD ripple into the ladder, and the summing loop has little",
           "* gain left at 10 kHz to remove it. The drivers draw only leakage, so they run from VGATE, a",
           "* 0.8 kHz low-pass of VDD. The switch across it is on while the ramp's pulse on PORC lasts,",
           "* so the codes are in place when the core starts.",
           *series(cell, "rgate", "VDD", "VGATE", GATE_FILTER_UNITS, "gate supply filter"),
           f"xcgate VGATE VSS sky130_fd_pr__cap_mim_m3_1 w={GATE_CAP_SIDE_UM:g} l={GATE_CAP_SIDE_UM:g}  $ 20 pF",
           f"xbgate VGATE PORB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 {finger(2)}  $ bypass during the ramp",
           "",
           "* Ramp pulse",
           f"xcpor VDD PORC sky130_fd_pr__cap_mim_m3_1 w={PULSE_CAP_SIDE_UM:g} l={PULSE_CAP_SIDE_UM:g}  $ 5 pF",
           *series(cell, "rpor", "PORC", "VSS", PULSE_UNITS, "pulse ends near 18 us at ss, -40 C"),
           f"xpi PORB PORC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 {finger(1)}  $ long, little crossbar current",
           f"xni PORB PORC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 {finger(1)}  $ long, little crossbar current",
           ""]
    return out


def series(cell, prefix, start, end, count, reason):
    """count main units in series from start to end."""
    nodes = [start] + [f"{prefix}_{index}" for index in range(1, count)] + [end]
    lines = []
    for index in range(count):
        lines += unit(cell, f"{prefix}{index}", nodes[index], nodes[index + 1], UNIT_LENGTH_UM,
                      reason if index == 0 else None)
    return lines


def ladder_lengths(step_kohm):
    """Unit lengths of a ladder whose step is step_kohm, and of its 1.67 times copy."""
    comp = step_kohm * BETA / (1 - BETA)
    return ((kilohms - LADDER_HEAD_KOHM) / LADDER_SLOPE_KOHM_PER_UM for kilohms in (step_kohm, comp))


def ladders_toml():
    """Nominal A2 and A3 at each code, from the network values above, for the trim fit."""
    rg_fixed = RF / (K / BETA - 1)
    k = BETA * (1 + RF / rg_fixed)
    r2_fixed = R2_MID - MIDDLE_CODE * A3_STEP_KOHM / 1000.0
    r3_fixed = R3_MID - MIDDLE_CODE * A2_STEP_KOHM / 1000.0
    a3 = [RF / (r2_fixed + code * A3_STEP_KOHM / 1000.0) / k for code in range(32)]
    a2 = [-RF / (r3_fixed + code * A2_STEP_KOHM / 1000.0) / k for code in range(32)]
    out = ["# Generated by scripts/gen_network.py from the nominal network; edit the script, not this file.",
           f"k = {k:.6f}", ""]
    for name, values in (("a2", a2), ("a3", a3)):
        out += [f"[{name}]", "default = 16", "values = ["]
        out += [f"    {value:.6f}," for value in values]
        out += ["]", ""]
    return "\n".join(out)


def fringe_file():
    """The fringe of every generated unit, for glov_open to include.

    The estimate lives outside the cells, since LVS refuses ideal capacitors in a drawn cell.
    Inner nets are named through the instance (xnet.rf_1), so the layout labels each of them
    with its schematic name, and the extracted cells keep those names.
    """
    out = ["* GLOV resistor fringe estimate of the generated cells, included inside glov_open",
           "* Generated by scripts/gen_network.py; edit the script, not this file.",
           f"* Magic's perimeter figure for poly over field, {FRINGE_AF_PER_UM:g} aF per um of edge, half at each end of a unit.", ""]
    for cell, lines in FRINGE.items():
        out += [f"* {cell}", *lines, ""]
    return "\n".join(out)


def main():
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args()
    (ROOT / "ip" / "sum_net.spice").write_text(sum_net())
    for name, step in (("a3", A3_STEP_KOHM), ("a2", A2_STEP_KOHM)):
        (ROOT / "ip" / f"trim_ladder_{name}.spice").write_text(trim_ladder(name, step))
    (ROOT / "ip" / "ladders.toml").write_text(ladders_toml())
    (ROOT / "ip" / "fringe.spice").write_text(fringe_file())


if __name__ == "__main__":
    main()
