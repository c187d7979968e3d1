#!/usr/bin/env python3
"""GLOV ladder bench: every code of each ladder, with the TC step and the VREF(27 C) step to the next code."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glovtrim.boxtc import tc_step_ppm  # noqa: E402
from sweeps import print_figures, run_bench, simulate  # noqa: E402

DEFAULT_CODE = 16
SPAN = "-40 125 55"


def code_runs(ladder):
    runs = []
    for code in range(32):
        codes = (code, DEFAULT_CODE) if ladder == "a2" else (DEFAULT_CODE, code)
        runs.append((f"{ladder}_{code:02d}", codes))
    return runs


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    record = [f"# written by benches/codes.py (make ladder-codes) at corner {corner}, drawn cells extracted",
              "# TC step over -40 to 125 C and VREF(27 C) step from each code to the next, other ladder at 16",
              "ladder code tc_step_ppm vref27_step_mv"]
    figures = {}
    for ladder in ("a2", "a3"):
        runs = code_runs(ladder)
        ends = simulate(work, f"{ladder}_span", runs, sweep=SPAN, points=4)
        room = simulate(work, f"{ladder}_room", [(f"{name}_27", codes) for name, codes in runs],
                        sweep="27 27 1", points=1)
        steps, jumps = [], []
        for code in range(31):
            low, high = runs[code][0], runs[code + 1][0]
            temp = ends[low]["temp"]
            steps.append(tc_step_ppm(temp, ends[low]["vref"], ends[high]["vref"]))
            jumps.append(abs(room[f"{high}_27"]["vref"][0] - room[f"{low}_27"]["vref"][0]) * 1e3)
            record.append(f"{ladder} {code:2d}->{code + 1:2d} {steps[-1]:.3f} {jumps[-1]:.3f}")
        figures[f"{ladder}_max_step_ppm"] = max(steps)
        figures[f"{ladder}_min_step_ppm"] = min(steps)
        figures[f"{ladder}_max_vref_step_mv"] = max(jumps)
    figures["max_step_ppm"] = max(figures["a2_max_step_ppm"], figures["a3_max_step_ppm"])

    (work / "codes.txt").write_text("\n".join(record) + "\n")
    print("\n".join(record), file=sys.stderr)
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "ladder")
