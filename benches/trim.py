#!/usr/bin/env python3
"""GLOV trim bench: fit the codes from VREF alone, apply them and measure the trimmed part."""

import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glovtrim import TrimError, box_tc_ppm, fit_table, load_ladders, read_table  # noqa: E402
from glovtrim.boxtc import tc_step_ppm, value_at  # noqa: E402
from glovtrim.fit import vref_coefficients  # noqa: E402
from glovtrim.ladder import TOP_CODE  # noqa: E402
from sweeps import print_figures, run_bench, simulate  # noqa: E402

DEFAULT_CODES = (16, 16)
STEP = 8
LADDERS = ROOT / "ip" / "ladders.toml"


def write_table(path, columns):
    names = list(columns)
    lines = ["# temperature sweep written by the GLOV trim bench", ",".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(",".join(f"{value:.9g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    ladders = load_ladders(LADDERS)
    a2_default, a3_default = DEFAULT_CODES

    # Untrimmed part and one move of each ladder
    first = simulate(work, "fit", [("default", (a2_default, a3_default)),
                                   ("a2_moved", (a2_default + STEP, a3_default)),
                                   ("a3_moved", (a2_default, a3_default + STEP))])
    temp = first["default"]["temp"]
    table = work / "vref_table.csv"
    write_table(table, {"temp_c": temp, "vref": first["default"]["vref"],
                        "vref_a2": first["a2_moved"]["vref"], "vref_a3": first["a3_moved"]["vref"]})
    # A die whose fit lies beyond a ladder is still measured, at that ladder's end code, and its
    # negative margin is printed, since the span rows need the figure.
    a2, a3, _, _ = vref_coefficients(temp, first["default"]["vref"], first["a2_moved"]["vref"],
                                     first["a3_moved"]["vref"], ladders, STEP)
    a2_real, a3_real = ladders.a2.real_code(a2), ladders.a3.real_code(a3)
    if all(-0.5 <= real < TOP_CODE + 0.5 for real in (a2_real, a3_real)):
        trim = fit_table(read_table(table), ladders, step=STEP)
        a2_code, a3_code = trim.a2_code, trim.a3_code
        a2_margin, a3_margin = trim.a2_margin_lsb, trim.a3_margin_lsb
        tc_pred = trim.tc_pred_ppm
    else:
        a2_code = min(max(round(a2_real), 0), TOP_CODE)
        a3_code = min(max(round(a3_real), 0), TOP_CODE)
        a2_margin, a3_margin = ladders.a2.margin_lsb(a2_real), ladders.a3.margin_lsb(a3_real)
        tc_pred = float("nan")
        print(f"fit beyond the ladders (A2 code {a2_real:.2f}, A3 code {a3_real:.2f}); measured at the end "
              f"codes {a2_code} and {a3_code}", file=sys.stderr)

    # One point at the default codes shows that the second run is the same die
    again = simulate(work, "again", [("default_again", (a2_default, a3_default))], sweep="25 25 1", points=1)

    # Trimmed part and one code step of each ladder
    second = simulate(work, "check", [("trimmed", (a2_code, a3_code)),
                                      ("a2_step", (a2_code + 1 if a2_code < 31 else a2_code - 1, a3_code)),
                                      ("a3_step", (a2_code, a3_code + 1 if a3_code < 31 else a3_code - 1))])
    drift = abs(again["default_again"]["vref"][0] - value_at(temp, first["default"]["vref"], 25.0))
    if drift > 1e-6:
        raise TrimError(f"the second run is not the same die: VREF moved {drift * 1e6:.1f} uV at the default codes")

    trimmed = second["trimmed"]["vref"]
    write_table(work / "trimmed.csv", {"temp_c": temp, "vref_default": first["default"]["vref"],
                                       "vref_trimmed": trimmed})
    figures = {
        "a2_code": a2_code,
        "a3_code": a3_code,
        "a2": ladders.a2.value(a2_code),
        "a3": ladders.a3.value(a3_code),
        "a2_margin_lsb": a2_margin,
        "a3_margin_lsb": a3_margin,
        "tc_untrimmed_ppm": box_tc_ppm(temp, first["default"]["vref"]),
        "tc_ppm": box_tc_ppm(temp, trimmed),
        "vref27_v": value_at(temp, trimmed, 27.0),
        "vref27_untrimmed_v": value_at(temp, first["default"]["vref"], 27.0),
        "a2_lsb_ppm": tc_step_ppm(temp, trimmed, second["a2_step"]["vref"]),
        "a3_lsb_ppm": tc_step_ppm(temp, trimmed, second["a3_step"]["vref"]),
    }
    if tc_pred == tc_pred:
        figures["tc_pred_ppm"] = tc_pred
        figures["tc_pred_err_ppm"] = abs(figures["tc_ppm"] - tc_pred)
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "trim")
