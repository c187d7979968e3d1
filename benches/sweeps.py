"""Whole-circuit temperature sweeps at chosen trim codes, for the command benches."""

import os
import subprocess
import sys
from pathlib import Path

import numpy

from glovtrim import TrimError

ROOT = Path(__file__).resolve().parent.parent
TEMP_START, TEMP_STOP, TEMP_STEP = -40, 125, 5
PROBES = "v(vref) v(xglov.xopen.na) v(xglov.ne2) v(xglov.n3)"


def deck(runs, sweep=None):
    """One ngspice run: a temperature sweep for each (a2, a3) code pair, each written to its own file."""
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"save {PROBES}"]
    for name, (a2_code, a3_code) in runs:
        control += [f"alterparam a2code = {a2_code}", f"alterparam a3code = {a3_code}", "reset",
                    f"dc temp {sweep or f'{TEMP_START} {TEMP_STOP} {TEMP_STEP}'}",
                    f"wrdata {name}.dat {PROBES}"]
    return "\n".join([
        "GLOV trim sweep",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'fixture.spi'}",
        f".include {ROOT / 'benches' / 'started.spi'}",
        "vsrc vsrc 0 dc {vdd}",
        # KLU gives the same sweeps within 2 nV in three quarters of the time
        ".option klu",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def simulate(work, label, runs, sweep=None, points=None):
    path = work / f"{label}.sp"
    path.write_text(deck(runs, sweep))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, timeout=1800)
    (work / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower() and "no error" not in result.stdout.lower():
        raise TrimError(f"ngspice failed in {label}; see {label}.log")
    sweeps = {}
    for name, _codes in runs:
        data = numpy.loadtxt(work / f"{name}.dat", skiprows=1, ndmin=2)
        expected = points or (TEMP_STOP - TEMP_START) // TEMP_STEP + 1
        if data.ndim != 2 or data.shape[0] != expected:
            raise TrimError(f"sweep {name} has {data.shape[0] if data.ndim == 2 else 0} points, not {expected}")
        temp, vref, v1, v2, v3 = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
        if numpy.any(numpy.abs(vref - 1.0) > 0.15) or numpy.any(v1 - v2 < 0.01):
            raise TrimError(f"sweep {name} is not the started circuit (VREF {vref.min():.3f} to {vref.max():.3f} V)")
        sweeps[name] = {"temp": temp, "vref": vref, "v1": v1, "v2": v2, "v3": v3}
    return sweeps


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(main, name):
    """Run a command bench; a failed simulation or fit ends it with a non-zero exit."""
    try:
        main()
    except (TrimError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
