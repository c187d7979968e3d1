"""Supply rejection at 10 kHz at every pair of ladder codes, in four ngspice runs side by side."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glovtrim import TrimError  # noqa: E402
from sweeps import print_figures, run_bench  # noqa: E402

GROUPS = 4
CODES = 32


def deck(first, last):
    body = ["set num_threads=1", "save v(vref)", "let runs = 0", "let started = 0",
            f"let a2 = {first}", f"while a2 lt {last}", "  let a3 = 0", f"  while a3 lt {CODES}",
            "    alterparam a2code = $&a2", "    alterparam a3code = $&a3", "    reset", "    op",
            "    if abs(v(vref) - 1) lt 0.1", "      let started = started + 1", "    end",
            "    ac lin 1 10k 10k", "    let gain = vdb(vref)", "    echo gain $&a2 $&a3 $&gain", "    let runs = runs + 1",
            "    let a3 = a3 + 1", "  end", "  let a2 = a2 + 1", "end", "echo counted $&runs $&started"]
    return "\n".join([
        "GLOV supply rejection over ladder codes",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'fixture.spi'}",
        f".include {ROOT / 'benches' / 'started.spi'}",
        "vsrc vsrc 0 dc {vdd} ac 1",
        ".control", *body, ".endc", ".end", ""])


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    step = CODES // GROUPS
    runs = []
    for group in range(GROUPS):
        path = work / f"codes_{group}.sp"
        path.write_text(deck(group * step, (group + 1) * step))
        # The solver's notes go to stderr, apart from the figures, so that no line is split
        log = open(work / f"codes_{group}.log", "w")
        notes = open(work / f"codes_{group}.err", "w")
        runs.append((subprocess.Popen(["ngspice", "-b", path.name], cwd=work, stdout=log, stderr=notes), log, notes))
    gains = {}
    for group, (process, log, notes) in enumerate(runs):
        process.wait(timeout=3600)
        log.close()
        notes.close()
        text = (work / f"codes_{group}.log").read_text()
        counted = [line.split() for line in text.splitlines() if line.startswith("counted ")]
        if process.returncode != 0 or not counted or [int(float(value)) for value in counted[-1][1:]] != [step * CODES] * 2:
            raise TrimError(f"run {group} did not cover its {step * CODES} code pairs on the started circuit; see codes_{group}.log")
        for line in text.splitlines():
            if line.startswith("gain "):
                fields = line.split()
                if len(fields) != 4:
                    raise TrimError(f"unreadable line in codes_{group}.log: {line}")
                _, a2, a3, gain = fields
                gains[(int(float(a2)), int(float(a3)))] = float(gain)
    if len(gains) != CODES * CODES:
        raise TrimError(f"{len(gains)} code pairs read, not {CODES * CODES}")

    worst = max(gains, key=gains.get)
    with open(work / "psrr_codes.txt", "w") as table:
        table.write("# supply rejection at 10 kHz (dB) at every code pair, rows A2 code, columns A3 code\n")
        for a2 in range(CODES):
            table.write(" ".join(f"{-gains[(a2, a3)]:.2f}" for a3 in range(CODES)) + "\n")
    print_figures({"psrr10k_worst_db": -gains[worst], "psrr10k_best_db": -min(gains.values()),
                   "worst_a2_code": worst[0], "worst_a3_code": worst[1],
                   "psrr10k_default_db": -gains[(16, 16)]})


if __name__ == "__main__":
    run_bench(main, "psrr_codes")
