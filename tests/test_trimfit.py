import random
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import glovtrim
from glovtrim import TrimError, box_tc_ppm, fit_diodes, fit_vref
from glovtrim.__main__ import main

ROOT = Path(__file__).resolve().parents[1]

# The generated ladders put the exact A2 at code 18.3 and the exact A3 at 12.6.
A2_CODE = 18
A3_CODE = 13
A2_MARGIN = 12.7
A3_MARGIN = 12.6
A3_LSB = 0.026


def vref_at(sweep, ladders, a2_code, a3_code):
    a2 = ladders.a2.value(a2_code)
    a3 = ladders.a3.value(a3_code)
    return ladders.k * (sweep["v1"] + a2 * sweep["v_nl"] + a3 * sweep["v_ptat"])


def diode_columns(sweep):
    return {name: sweep[name] for name in ("temp_c", "v1", "v2", "v3")}


def fit_file(path, ladders_path, step=8):
    return glovtrim.fit_table(glovtrim.read_table(path), glovtrim.load_ladders(ladders_path), step)


# Diode path

def test_diode_fit_recovers_exact_coefficients(sweep, ladders, generator):
    exact_a2, exact_a3 = generator.exact_coefficients()
    trim = fit_diodes(sweep["temp_c"], sweep["v1"], sweep["v2"], sweep["v3"], ladders)

    assert trim.a2 == pytest.approx(exact_a2, rel=0.01)
    assert trim.a3 == pytest.approx(exact_a3, rel=0.01)
    assert (trim.a2_code, trim.a3_code) == (A2_CODE, A3_CODE)
    assert trim.a2_margin_lsb == pytest.approx(A2_MARGIN, abs=0.01)
    assert trim.a3_margin_lsb == pytest.approx(A3_MARGIN, abs=0.01)


def test_diode_fit_is_flat_with_fitted_coefficients(sweep):
    (a2, a3), level = glovtrim.flatten(sweep["v1"], [sweep["v_nl"], sweep["v_ptat"]])
    flat = sweep["v1"] + a2 * sweep["v_nl"] + a3 * sweep["v_ptat"]
    assert box_tc_ppm(sweep["temp_c"], flat) < 1e-3
    assert level == pytest.approx(1.125, abs=1e-6)


def test_diode_fit_predicts_tc_of_rounded_codes(sweep, ladders):
    trim = fit_diodes(sweep["temp_c"], sweep["v1"], sweep["v2"], sweep["v3"], ladders)
    trimmed = vref_at(sweep, ladders, A2_CODE, A3_CODE)
    untrimmed = vref_at(sweep, ladders, ladders.a2.default, ladders.a3.default)

    assert trim.tc_pred_ppm == pytest.approx(box_tc_ppm(sweep["temp_c"], trimmed), rel=1e-9)
    assert trim.tc_untrimmed_ppm == pytest.approx(box_tc_ppm(sweep["temp_c"], untrimmed), rel=1e-9)
    assert trim.tc_pred_ppm < trim.tc_untrimmed_ppm


def test_diode_fit_on_vref_sees_error_outside_the_diodes(sweep, ladders, write_table):
    # A PTAT error of 3 A3 LSB in VREF alone, which the diode voltages cannot show
    error = ladders.k * 3 * A3_LSB * sweep["v_ptat"]
    vref = vref_at(sweep, ladders, ladders.a2.default, ladders.a3.default) + error

    trim = fit_diodes(sweep["temp_c"], sweep["v1"], sweep["v2"], sweep["v3"], ladders, vref)
    blind = fit_diodes(sweep["temp_c"], sweep["v1"], sweep["v2"], sweep["v3"], ladders)

    assert (trim.a2_code, trim.a3_code) == (A2_CODE, 10)
    assert trim.a3 == pytest.approx(blind.a3 - 3 * A3_LSB, abs=1e-6)
    assert trim.a3_margin_lsb == pytest.approx(A3_MARGIN - 3, abs=0.01)
    assert blind.a3_code == A3_CODE

    path = write_table({**diode_columns(sweep), "vref": vref})
    from_file = fit_file(path, ROOT / "tests/cases/ladders.toml")
    assert from_file == trim
    assert from_file.tc_untrimmed_ppm == pytest.approx(box_tc_ppm(sweep["temp_c"], vref))


# VREF-only path

def vref_steps(sweep, ladders, step):
    a2, a3 = ladders.a2.default, ladders.a3.default
    return {
        "temp_c": sweep["temp_c"],
        "vref": vref_at(sweep, ladders, a2, a3),
        "vref_a2": vref_at(sweep, ladders, a2 + step, a3),
        "vref_a3": vref_at(sweep, ladders, a2, a3 + step),
    }


@pytest.mark.parametrize("step", [8, 5, -4])
def test_vref_fit_returns_known_codes(sweep, ladders, generator, step):
    columns = vref_steps(sweep, ladders, step)
    trim = fit_vref(
        columns["temp_c"], columns["vref"], columns["vref_a2"], columns["vref_a3"], ladders, step
    )

    exact_a2, exact_a3 = generator.exact_coefficients()
    assert (trim.a2_code, trim.a3_code) == (A2_CODE, A3_CODE)
    assert trim.a2 == pytest.approx(exact_a2, abs=1e-6)
    assert trim.a3 == pytest.approx(exact_a3, abs=1e-6)
    assert trim.a2_margin_lsb == pytest.approx(A2_MARGIN, abs=0.01)
    assert trim.a3_margin_lsb == pytest.approx(A3_MARGIN, abs=0.01)

    trimmed = vref_at(sweep, ladders, A2_CODE, A3_CODE)
    assert trim.tc_pred_ppm == pytest.approx(box_tc_ppm(sweep["temp_c"], trimmed), rel=1e-6)
    assert trim.tc_untrimmed_ppm == pytest.approx(box_tc_ppm(sweep["temp_c"], columns["vref"]))


def test_vref_fit_from_file_with_step(sweep, ladders, write_table):
    path = write_table(vref_steps(sweep, ladders, 5))
    trim = fit_file(path, ROOT / "tests/cases/ladders.toml", step=5)
    assert (trim.a2_code, trim.a3_code) == (A2_CODE, A3_CODE)


def test_vref_fit_refuses_a_step_off_the_ladder(sweep, ladders):
    columns = vref_steps(sweep, ladders, 8)
    with pytest.raises(TrimError, match="leaves the codes"):
        fit_vref(columns["temp_c"], columns["vref"], columns["vref_a2"], columns["vref_a3"], ladders, 16)


# One-over-R ladders, as the product's: a die's coefficient can sit anywhere on them

def real_ladders(cases):
    return glovtrim.load_ladders(cases / "ladders_real.toml")


def coefficient_at(ladder, real_code):
    """Ladder value at a real-valued code, straight between neighbours."""
    low = min(int(real_code), 30)
    return ladder.value(low) + (real_code - low) * (ladder.value(low + 1) - ladder.value(low))


def die(sweep, ladders, generator, a2_real, a3_real):
    """VREF of a die whose flattest codes are a2_real and a3_real, as a function of the applied codes."""
    exact_a2, exact_a3 = generator.exact_coefficients()
    shift_a2 = exact_a2 - coefficient_at(ladders.a2, a2_real)
    shift_a3 = exact_a3 - coefficient_at(ladders.a3, a3_real)

    def vref(a2_code, a3_code):
        a2 = ladders.a2.value(a2_code) + shift_a2
        a3 = ladders.a3.value(a3_code) + shift_a3
        return ladders.k * (sweep["v1"] + a2 * sweep["v_nl"] + a3 * sweep["v_ptat"])

    return vref


@pytest.mark.parametrize("a2_real, a3_real", [(1.2, 29.9), (3.3, 2.8), (30.3, 1.1), (16.0, 16.0)])
def test_vref_fit_on_one_over_r_ladders_finds_the_nearest_code(sweep, cases, generator, a2_real, a3_real):
    ladders = real_ladders(cases)
    vref = die(sweep, ladders, generator, a2_real, a3_real)
    trim = fit_vref(sweep["temp_c"], vref(16, 16), vref(24, 16), vref(16, 24), ladders)

    assert (trim.a2_code, trim.a3_code) == (round(a2_real), round(a3_real))
    assert trim.a2_margin_lsb == pytest.approx(min(a2_real, 31 - a2_real), abs=0.02)
    assert trim.a3_margin_lsb == pytest.approx(min(a3_real, 31 - a3_real), abs=0.02)
    measured = box_tc_ppm(sweep["temp_c"], vref(trim.a2_code, trim.a3_code))
    assert trim.tc_pred_ppm == pytest.approx(measured, abs=1e-3)


def test_code_steps_of_the_one_over_r_ladder_are_uneven(cases):
    # The case above only tests the table lookup if a linear reading of the code would miss.
    a2 = real_ladders(cases).a2
    first_step = a2.value(1) - a2.value(0)
    last_step = a2.value(31) - a2.value(30)
    assert first_step / last_step == pytest.approx(((121 + 30.5) / (121 + 0.5)) ** 2, rel=1e-3)
    assert first_step / last_step > 1.5


@pytest.mark.parametrize("a2_real, a3_real", [(-0.8, 16.0), (16.0, 31.7)])
def test_vref_fit_refuses_a_die_beyond_the_ladder(sweep, cases, generator, a2_real, a3_real):
    ladders = real_ladders(cases)
    vref = die(sweep, ladders, generator, a2_real, a3_real)
    with pytest.raises(TrimError, match="outside the ladder"):
        fit_vref(sweep["temp_c"], vref(16, 16), vref(24, 16), vref(16, 24), ladders)


def test_vref_fit_refuses_a_dead_ladder(sweep, ladders):
    columns = vref_steps(sweep, ladders, 8)
    with pytest.raises(TrimError, match="not independent"):
        fit_vref(columns["temp_c"], columns["vref"], columns["vref"], columns["vref_a3"], ladders)


# Row and column order

def test_rows_reversed_and_shuffled_give_the_same_trim(sweep, ladders, write_table):
    columns = diode_columns(sweep)
    order = list(range(len(sweep["temp_c"])))
    random.Random(11).shuffle(order)
    ladders_path = ROOT / "tests/cases/ladders.toml"

    forward = fit_file(write_table(columns, "forward.csv"), ladders_path)
    reverse = fit_file(write_table({n: v[::-1] for n, v in columns.items()}, "reverse.csv"), ladders_path)
    shuffled = fit_file(write_table({n: v[order] for n, v in columns.items()}, "shuffled.csv"), ladders_path)

    assert forward == reverse == shuffled
    assert (forward.a2_code, forward.a3_code) == (A2_CODE, A3_CODE)


def test_columns_are_found_by_name(sweep, write_table):
    columns = {name: sweep[name] for name in ("v3", "temp_c", "v2", "v1")}
    trim = fit_file(write_table(columns), ROOT / "tests/cases/ladders.toml")
    assert (trim.a2_code, trim.a3_code) == (A2_CODE, A3_CODE)


def test_unused_column_may_hold_text(cases, tmp_path):
    lines = (cases / "vbe_set.csv").read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    body = [body[0] + ",note"] + [line + ",probe 3" for line in body[1:]]
    path = tmp_path / "noted.csv"
    path.write_text("\n".join(body) + "\n")
    trim = fit_file(path, cases / "ladders.toml")
    assert (trim.a2_code, trim.a3_code) == (A2_CODE, A3_CODE)


# Ladder table

def test_ladder_real_code_on_a_falling_uneven_ladder():
    values = tuple(10.0 - code - 0.01 * code**2 for code in range(32))
    ladder = glovtrim.Ladder("A3", 16, values)
    assert ladder.real_code(values[7]) == pytest.approx(7.0)
    between = 0.25 * values[7] + 0.75 * values[8]
    assert ladder.real_code(between) == pytest.approx(7.75)
    assert ladder.nearest_code(ladder.real_code(between)) == 8
    assert ladder.real_code(values[31] - 0.5 * (values[30] - values[31])) == pytest.approx(31.5)


def test_ladder_ends_refused_not_clipped():
    ladder = glovtrim.Ladder("A2", 16, tuple(0.1 * code for code in range(32)))
    assert ladder.nearest_code(31.4) == 31
    assert ladder.margin_lsb(31.4) == pytest.approx(-0.4)
    assert ladder.margin_lsb(2.5) == pytest.approx(2.5)
    for real_code in (-0.6, 31.6):
        with pytest.raises(TrimError, match="outside the ladder"):
            ladder.nearest_code(real_code)


def ladder_toml(k="0.907", a2_values=None, a3_default="16"):
    a2_values = a2_values or [str(0.1 * code) for code in range(32)]
    a3_values = [str(8.0 + 0.026 * code) for code in range(32)]
    return (
        f"k = {k}\n[a2]\ndefault = 16\nvalues = [{', '.join(a2_values)}]\n"
        f"[a3]\ndefault = {a3_default}\nvalues = [{', '.join(a3_values)}]\n"
    )


@pytest.mark.parametrize(
    "text, message",
    [
        (ladder_toml(k="-1"), "k must be"),
        (ladder_toml().replace("k = 0.907\n", ""), "k must be"),
        (ladder_toml(a3_default="32"), "default code"),
        (ladder_toml(a2_values=["0.0"] * 32), "not monotonic"),
        (ladder_toml(a2_values=[str(0.1 * code) for code in range(31)] + ['"x"']), "not a finite"),
        ("k = [", "not a TOML"),
    ],
)
def test_ladder_table_refusals(tmp_path, text, message):
    path = tmp_path / "ladders.toml"
    path.write_text(text)
    with pytest.raises(TrimError, match=message):
        glovtrim.load_ladders(path)


# Refusals through the command line

@pytest.mark.parametrize(
    "table, ladders_file, message",
    [
        ("bad_missing_temperature.csv", "ladders.toml", "line 7: missing temperature"),
        ("bad_text_temperature.csv", "ladders.toml", "unreadable number '5O' in column temp_c"),
        ("bad_repeated_temperature.csv", "ladders.toml", "temperature 35 C repeated"),
        ("bad_text_number.csv", "ladders.toml", "unreadable number '0.7l2' in column v2"),
        ("bad_nan_number.csv", "ladders.toml", "'nan' in column v3 is not a finite number"),
        ("bad_inf_number.csv", "ladders.toml", "'inf' in column v1 is not a finite number"),
        ("bad_too_few_points.csv", "ladders.toml", "4 temperature points, at least 5"),
        ("bad_narrow_span.csv", "ladders.toml", "span 90 C, at least 100 C"),
        ("bad_missing_column.csv", "ladders.toml", "missing v3"),
        ("bad_kelvin_temperature.csv", "ladders.toml", "temperature 233.15 in column temp_c lies outside -55 to 150 C"),
        ("vbe_set.csv", "ladders_a2_beyond.toml", "A2 needs code 41.4"),
        ("vbe_set.csv", "ladders_no_a3.toml", "no ladder a3"),
        ("vbe_set.csv", "ladders_31_codes.toml", "ladder a3 lists 31 codes"),
    ],
)
def test_refusals(cases, capsys, table, ladders_file, message):
    code = main(["fit", str(cases / table), "--ladders", str(cases / ladders_file)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert message in captured.err
    assert captured.err.count("\n") == 1


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no header"),
        ("# only a comment\n", "no header"),
        ("v1,v2,v3\n0.8,0.7,0.8\n", "no column temp_c"),
        ("temp_c,v1,v2,v3\n-40,0.8,0.7\n", "3 cells, the header has 4"),
        ("temp_c,v1,v1,v3\n-40,0.8,0.7,0.8\n", "repeated column name"),
    ],
)
def test_garbled_tables_refused(tmp_path, capsys, text, message):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    code = main(["fit", str(path), "--ladders", str(ROOT / "tests/cases/ladders.toml")])
    assert code != 0
    assert message in capsys.readouterr().err


def test_missing_file_refused(tmp_path, capsys):
    code = main(["tc", str(tmp_path / "absent.csv"), "--column", "vref"])
    assert code != 0
    assert "cannot read" in capsys.readouterr().err


def test_tc_command(cases, sweep, capsys):
    assert main(["tc", str(cases / "vbe_set.csv"), "--column", "v1"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "tc_ppm"
    assert float(value) == pytest.approx(box_tc_ppm(sweep["temp_c"], sweep["v1"]), rel=1e-5)

    assert main(["tc", str(cases / "vbe_set.csv"), "--column", "vref"]) != 0
    assert "no column vref" in capsys.readouterr().err


def test_fit_command_prints_its_figures():
    run = subprocess.run(
        [sys.executable, "-m", "glovtrim", "fit", "tests/cases/vbe_set.csv",
         "--ladders", "tests/cases/ladders.toml"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == [
        "a2_code", "a3_code", "a2", "a3", "a2_margin_lsb", "a3_margin_lsb",
        "tc_untrimmed_ppm", "tc_pred_ppm",
    ]
    assert (figures["a2_code"], figures["a3_code"]) == (str(A2_CODE), str(A3_CODE))
    assert float(figures["a2"]) == pytest.approx(-3.9955, abs=1e-4)
    assert np.isfinite(float(figures["tc_pred_ppm"]))
