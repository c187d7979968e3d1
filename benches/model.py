#!/usr/bin/env python3
"""GLOV model bench: block parameters at the corner, the real-number model in Icarus, and the whole circuit beside it."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glovmodel import ModelError, Parameters, fit_diode, fit_drift, fit_leak, fit_path, package, read_sweep  # noqa: E402
from glovtrim import TrimError, box_tc_ppm, load_ladders  # noqa: E402
from glovtrim.boxtc import tc_step_ppm, value_at  # noqa: E402
from glovtrim.fit import fit_vref, vref_coefficients  # noqa: E402
from glovtrim.ladder import TOP_CODE  # noqa: E402
from sweeps import print_figures, run_bench, simulate  # noqa: E402

TEMPS = numpy.arange(-40, 126, 5, dtype=float)
BLOCK_TEMPS = numpy.arange(-40, 126, 15, dtype=float)
BLOCK_SWEEP = "-40 125 15"
FORCED_UA = (6, 8, 10, 12, 14)
SUPPLIES = (1.62, 1.8, 1.98)
SETPOINTS = (1.0, 0.95)
DEFAULT = 16
STEP = 8
LADDERS = ROOT / "ip" / "ladders.toml"
MODEL = ROOT / "model"

# About 1/23, the network's feedback factor, so the summing amplifier sits where it does in GLOV
FEEDBACK = 0.0435

CORE_PROBES = ["v(na)", "v(nb)", "v(ne2)", "v(n3)", "v(tapa)", "v(tapb)", "v(foot)", "v(inn)", "v(vref)",
               "i(vsa)", "i(vsb)", "i(vsc)", "i(vse)"]
ARRAY_PROBES = ["v(na)", "v(ne2)", "v(n3)"]
NETWORK_PROBES = ["i(vx3)", "i(vx2)", "i(vg3)", "i(vg2)", "i(vsf)", "i(vsg)", "i(vm3)", "i(vm2)"]


def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def control(probes, runs):
    """A control block: for each (label, alterparams) one temperature sweep written to label.dat."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"save {' '.join(probes)}"]
    for label, values in runs:
        lines += [f"alterparam {name} = {value}" for name, value in values.items()]
        lines += ["reset", f"dc temp {BLOCK_SWEEP}", f"wrdata {label}.dat {' '.join(probes)}"]
    return lines + [".endc", ".end", ""]


def ngspice(work, label, lines):
    path = work / f"{label}.sp"
    path.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, timeout=1800)
    (work / f"{label}.log").write_text(result.stdout + result.stderr)
    text = result.stdout.lower()
    if result.returncode != 0 or ("error" in text and "no error" not in text):
        raise ModelError(f"ngspice failed in {label}; see {label}.log")


# PNP array with its legs off and each group's emitter current forced

def array_parameters(work):
    lines = ["GLOV model bench, PNP array", *header(), ".param forced=10u",
             "vdd vdd 0 {vdd}",
             "xarray vdd 0 vdd vdd na nb ne2 n3 pnp_array",
             "vnb nb 0 0.75",
             "i1 0 na {forced}", "i2 0 ne2 {forced}", "i3 0 n3 {forced}"]
    runs = [(f"array_{level}u", {"forced": f"{level}u"}) for level in FORCED_UA]
    ngspice(work, "array", lines + control(ARRAY_PROBES, runs))

    current, temp, voltage = [], [], {probe: [] for probe in ARRAY_PROBES}
    for (label, _), level in zip(runs, FORCED_UA):
        sweep = read_sweep(work / f"{label}.dat", ARRAY_PROBES, BLOCK_TEMPS.size)
        current += [level * 1e-6] * BLOCK_TEMPS.size
        temp += list(sweep["sweep"])
        for probe in ARRAY_PROBES:
            voltage[probe] += list(sweep[probe])
    diodes, residues = {}, {}
    for group, probe in zip(("D1", "D2", "D3"), ARRAY_PROBES):
        diodes[group], residues[group] = fit_diode(numpy.array(current), numpy.array(temp), numpy.array(voltage[probe]))
    return diodes, residues


# Core, R1 strings, array and summing amplifier, with an ideal feedback in place of the network

def core_records(work, supplies):
    lines = ["GLOV model bench, core and summing amplifier", *header(), ".param supply=1.8 setpoint=1.0",
             "vdd vdd 0 {supply}",
             "xcore vdd 0 tapa tapb nb_core ne2_core pg pc nbias a1o a1o pup pupb ptat_core",
             "vsc nb nb_core 0", "vse ne2_core ne2 0",
             "xztc 0 na_string nb_string tapa tapb foot ztc_gen",
             "vsa na na_string 0", "vsb nb nb_string 0",
             "xarray vdd 0 pg pc na nb ne2 n3 pnp_array",
             "xamp vdd 0 nbias tapa inn vref vref pup pupb sum_amp",
             f"binn inn 0 v = v(tapa) + {FEEDBACK}*(v(vref) - {{setpoint}})",
             "cload vref 0 10p", "rload vref 0 19meg"]
    runs = []
    for supply in supplies:
        for setpoint in SETPOINTS:
            runs.append((f"core_{supply:.2f}_{setpoint:.2f}", {"supply": supply, "setpoint": setpoint}))
    ngspice(work, "core", lines + control(CORE_PROBES, runs))
    records = {}
    for label, values in runs:
        sweep = read_sweep(work / f"{label}.dat", CORE_PROBES, BLOCK_TEMPS.size)
        if numpy.any(sweep["v(na)"] - sweep["v(ne2)"] < 0.01) or numpy.any(numpy.abs(sweep["v(vref)"] - 1) > 0.2):
            raise ModelError(f"{label} is not the started core")
        records[(values["supply"], values["setpoint"])] = sweep
    return records


def core_parameters(records, diodes):
    nominal = [records[key] for key in sorted(records) if key[1] == SETPOINTS[0]]
    lowered = [records[key] for key in sorted(records) if key[1] == SETPOINTS[1]]
    supplies = numpy.concatenate([numpy.full(BLOCK_TEMPS.size, key[0]) for key in sorted(records) if key[1] == SETPOINTS[0]])

    def joined(name, sweeps=nominal):
        return numpy.concatenate([sweep[name] for sweep in sweeps])

    temp = joined("sweep")
    na, nb, ne2, n3 = joined("v(na)"), joined("v(nb)"), joined("v(ne2)"), joined("v(n3)")
    tapa, tapb, foot = joined("v(tapa)"), joined("v(tapb)"), joined("v(foot)")
    string_a, string_b, core_nb, r0_current = joined("i(vsa)"), joined("i(vsb)"), joined("i(vsc)"), joined("i(vse)")
    mirror_2 = string_b + core_nb

    drifts, residues = {}, {}
    passive = {"R_TOP": (na - tapa) / string_a, "R_MID": (tapa - foot) / string_a, "R_BOTTOM": foot / string_a,
               "R_STRING_B": nb / string_b, "BETA_B": tapb / nb, "R0": (nb - ne2) / r0_current}
    for name, values in passive.items():
        drifts[name], residues[name] = fit_drift(temp, values, order=2)
    active = {"VOS_CORE": tapa - tapb,
              "MIRROR_1": (diodes["D1"].current(na, temp) + string_a) / mirror_2,
              "MIRROR_3": diodes["D3"].current(n3, temp) / mirror_2}

    # Summing amplifier: offset at VREF = 1 V and the loss of gain from two set points
    vos_nominal = joined("v(inn)") - tapa
    vos_lowered = joined("v(inn)", lowered) - joined("v(tapa)", lowered)
    vref_nominal, vref_lowered = joined("v(vref)"), joined("v(vref)", lowered)
    inverse_gain = -(vos_lowered - vos_nominal) / (vref_lowered - vref_nominal)
    active["INVERSE_GAIN"] = inverse_gain
    active["VOS_SUM"] = vos_nominal + (vref_nominal - 1.0) * inverse_gain
    for name, values in active.items():
        drifts[name], residues[name] = fit_drift(temp, values, supplies, order=3)
    residues["D2_AT_CORE"] = float(numpy.max(numpy.abs(diodes["D2"].vbe(r0_current, temp) - ne2)))
    return drifts, residues


# Summing network with both ladders at every code, its ports held where GLOV holds them

def pwl(values):
    return "pwl(temper, " + ", ".join(f"{temp:g}, {value:.9g}" for temp, value in zip(BLOCK_TEMPS, values)) + ")"


def network_parameters(work, operating):
    codes = [f".param a2code={DEFAULT} a3code={DEFAULT}"]
    for ladder in ("a2", "a3"):
        for bit in range(5):
            codes.append(f".param {ladder}b{bit}={{floor({ladder}code/{1 << bit})-2*floor({ladder}code/{2 << bit})}}")
            codes.append(f"b{ladder}_{bit} {ladder}_{bit} 0 v={{{ladder}b{bit}}}*v(vdd)")
    lines = ["GLOV model bench, summing network and ladders", *header(),
             f".include {ROOT / 'benches' / 'wells.spi'}",
             "vdd vdd 0 {vdd}", *codes,
             f"bne2 ne2_drive 0 v = {pwl(operating['v(ne2)'])}",
             f"bn3 n3_drive 0 v = {pwl(operating['v(n3)'])}",
             "vm3 ne2_drive ne2 0", "vm2 n3_drive n3 0",
             f"binn inn 0 v = {pwl(operating['v(inn)'])}",
             f"bfoot foot_drive 0 v = {pwl(operating['v(foot)'])}",
             "vref vref_drive 0 1.0",
             "vsf vref_drive vref 0", "vsg foot foot_drive 0",
             "xnet 0 inn vref x2_net g2_net x3_net g3_net foot sum_net",
             "vx2 x2 x2_net 0", "vg2 g2_net g2 0", "vx3 x3 x3_net 0", "vg3 g3_net g3 0",
             "xlad3 vdd 0 a3_0 a3_1 a3_2 a3_3 a3_4 ne2 x3 g3 trim_ladder_a3",
             "xlad2 vdd 0 a2_0 a2_1 a2_2 a2_3 a2_4 n3 x2 g2 trim_ladder_a2",
             "xwells 0 n3 x2 ne2 x3 ladder_wells"]
    runs = [(f"net_a3_{code:02d}", {"a2code": DEFAULT, "a3code": code}) for code in range(32)]
    runs += [(f"net_a2_{code:02d}", {"a2code": code, "a3code": DEFAULT}) for code in range(32)]
    ngspice(work, "network", lines + control(NETWORK_PROBES, runs))

    v_ne2, v_n3, v_inn, v_foot = (operating[name] for name in ("v(ne2)", "v(n3)", "v(inn)", "v(foot)"))
    samples = {name: ([], [], []) for name in ("A2_MAIN", "A2_COPY", "A3_MAIN", "A3_COPY")}
    feedback, foot, wells = ([], []), ([], []), {"A2": ([], []), "A3": ([], [])}
    for label, values in runs:
        sweep = read_sweep(work / f"{label}.dat", NETWORK_PROBES, BLOCK_TEMPS.size)
        ladder = label.split("_")[1]
        code = values[f"{ladder}code"]
        if ladder == "a3":
            main, copy = (v_ne2 - v_inn) / sweep["i(vx3)"], v_inn / sweep["i(vg3)"]
        else:
            main, copy = (v_n3 - v_inn) / sweep["i(vx2)"], v_inn / sweep["i(vg2)"]
        for name, values_ohm in ((f"{ladder.upper()}_MAIN", main), (f"{ladder.upper()}_COPY", copy)):
            samples[name][0].extend([code] * BLOCK_TEMPS.size)
            samples[name][1].extend(BLOCK_TEMPS)
            samples[name][2].extend(values_ohm)
        feedback[0].extend(BLOCK_TEMPS), feedback[1].extend((1.0 - v_inn) / sweep["i(vsf)"])
        foot[0].extend(BLOCK_TEMPS), foot[1].extend((v_inn - v_foot) / sweep["i(vsg)"])
        drain = sweep["i(vm3)"] - sweep["i(vx3)"] if ladder == "a3" else sweep["i(vm2)"] - sweep["i(vx2)"]
        wells[ladder.upper()][0].extend(BLOCK_TEMPS), wells[ladder.upper()][1].extend(drain)

    paths, residues = {}, {}
    for name, (code, temp, ohm) in samples.items():
        paths[name], residues[name] = fit_path(code, temp, ohm)
    drifts = {}
    drifts["R_F"], residues["R_F"] = fit_drift(numpy.array(feedback[0]), numpy.array(feedback[1]), order=2)
    drifts["R_G"], residues["R_G"] = fit_drift(numpy.array(foot[0]), numpy.array(foot[1]), order=2)
    leaks = {}
    for ladder, (temp, current) in wells.items():
        leaks[f"WELL_{ladder}"], residues[f"WELL_{ladder}"] = fit_leak(numpy.array(temp), numpy.array(current))
    return paths, drifts, leaks, residues


# Real-number model in Icarus

def run_model(work, pairs, vdd, label):
    pairs_file = work / f"{label}_pairs.txt"
    pairs_file.write_text("".join(f"{a2} {a3}\n" for a2, a3 in pairs))
    compiled = work / "glov_model.vvp"
    if not compiled.exists():
        result = subprocess.run(["iverilog", "-g2012", "-o", compiled.name, "glov_params.sv",
                                 str(MODEL / "glov_model.sv"), str(MODEL / "glov_model_tb.sv")],
                                cwd=work, capture_output=True, text=True, timeout=300)
        (work / "iverilog.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError("iverilog failed; see iverilog.log")
    result = subprocess.run(["vvp", "-n", compiled.name, f"+pairs={pairs_file.name}", f"+out={label}.csv",
                             f"+vdd={vdd}"], cwd=work, capture_output=True, text=True, timeout=1200)
    (work / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise ModelError(f"the model run {label} failed; see {label}.log")

    table = numpy.genfromtxt(work / f"{label}.csv", delimiter=",", names=True)
    curves = {}
    for a2, a3 in pairs:
        rows = table[(table["a2_code"] == a2) & (table["a3_code"] == a3)]
        if rows.size != TEMPS.size or not numpy.allclose(rows["temp_c"], TEMPS) \
                or not numpy.all(numpy.isfinite(rows["vref"])):
            raise ModelError(f"{label}.csv lacks a whole sweep at codes {a2}/{a3}")
        curves[(a2, a3)] = rows["vref"]
    return curves


def trimmed_codes(curves, ladders):
    """The product's VREF-only fit on the model's curves, at the end code where it lies beyond a ladder."""
    default, a2_moved, a3_moved = curves[(DEFAULT, DEFAULT)], curves[(DEFAULT + STEP, DEFAULT)], \
        curves[(DEFAULT, DEFAULT + STEP)]
    a2, a3, _, _ = vref_coefficients(TEMPS, default, a2_moved, a3_moved, ladders, STEP)
    a2_real, a3_real = ladders.a2.real_code(a2), ladders.a3.real_code(a3)
    if all(-0.5 <= real < TOP_CODE + 0.5 for real in (a2_real, a3_real)):
        trim = fit_vref(TEMPS, default, a2_moved, a3_moved, ladders, STEP)
        return trim.a2_code, trim.a3_code, trim.tc_pred_ppm
    print(f"model fit beyond the ladders (A2 code {a2_real:.2f}, A3 code {a3_real:.2f})", file=sys.stderr)
    return min(max(round(a2_real), 0), TOP_CODE), min(max(round(a3_real), 0), TOP_CODE), float("nan")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", action="store_true", help="the code steps only, without the whole circuit")
    arguments = parser.parse_args()
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sampled = os.environ.get("SIGNOFF_SEED", "") != ""

    # Block parameters
    diodes, diode_residues = array_parameters(work)
    supplies = sorted(set(SUPPLIES) | {round(vdd, 3)})
    records = core_records(work, supplies)
    drifts, core_residues = core_parameters(records, diodes)
    operating = records[(round(vdd, 3), SETPOINTS[0])]
    paths, network_drifts, leaks, network_residues = network_parameters(work, operating)
    drifts.update(network_drifts)
    origin = f"the model bench at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}"
    (work / "glov_params.sv").write_text(package(Parameters(diodes, drifts, paths, leaks), origin))
    residues = {**diode_residues, **core_residues, **network_residues}
    (work / "residues.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in residues.items()))

    # Model over both ladders, and its trim
    scans = [(DEFAULT, code) for code in range(32)] + [(code, DEFAULT) for code in range(32) if code != DEFAULT]
    curves = run_model(work, scans, vdd, "model_scans")
    figures = {}
    for ladder in ("a2", "a3"):
        steps = []
        for code in range(TOP_CODE):
            low, high = ((code, DEFAULT), (code + 1, DEFAULT)) if ladder == "a2" else \
                ((DEFAULT, code), (DEFAULT, code + 1))
            steps.append(tc_step_ppm(TEMPS, curves[low], curves[high]))
        figures[f"{ladder}_max_step_ppm"] = max(steps)
    figures["max_step_ppm"] = max(figures["a2_max_step_ppm"], figures["a3_max_step_ppm"])
    if arguments.steps:
        print_figures(figures)
        return

    ladders = load_ladders(LADDERS)
    a2_code, a3_code, _ = trimmed_codes(curves, ladders)
    if (a2_code, a3_code) not in curves:
        curves.update(run_model(work, [(a2_code, a3_code)], vdd, "model_trimmed"))
    trimmed = curves[(a2_code, a3_code)]
    figures.update({"a2_code": a2_code, "a3_code": a3_code, "tc_mc_ppm": box_tc_ppm(TEMPS, trimmed),
                    "vref27_v": value_at(TEMPS, trimmed, 27.0)})
    columns = {"temp_c": TEMPS, "vref_model_untrimmed": curves[(DEFAULT, DEFAULT)], "vref_model_trimmed": trimmed}

    # Whole circuit at the same codes
    # Only the nominal runs take it. The rows that compare model and transistors are judged there, and a
    # sampled run gives the model's own trimmed TC, which is the record too long for transistors in CI.
    if not sampled:
        circuit = simulate(work, "circuit", [("circuit_trimmed", (a2_code, a3_code)),
                                             ("circuit_default", (DEFAULT, DEFAULT))])
        measured = circuit["circuit_trimmed"]["vref"]
        columns["vref_circuit_trimmed"] = measured
        columns["vref_circuit_untrimmed"] = circuit["circuit_default"]["vref"]
        figures["err_mv"] = float(numpy.max(numpy.abs(trimmed - measured))) * 1e3
        figures["tc_err_ppm"] = abs(box_tc_ppm(TEMPS, trimmed) - box_tc_ppm(TEMPS, measured))
        figures["err_default_mv"] = float(numpy.max(numpy.abs(curves[(DEFAULT, DEFAULT)]
                                                              - circuit["circuit_default"]["vref"]))) * 1e3
        figures["circuit_tc_ppm"] = box_tc_ppm(TEMPS, measured)

    names = list(columns)
    rows = ["# written by benches/model.py at corner " + os.environ.get("SIGNOFF_CORNER", "unknown"), ",".join(names)]
    rows += [",".join(f"{value:.9g}" for value in row) for row in zip(*(columns[name] for name in names))]
    (work / "model_curves.csv").write_text("\n".join(rows) + "\n")
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "model")
