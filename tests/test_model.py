import subprocess
from pathlib import Path

import numpy as np
import pytest

from glovmodel import (Diode, Drift, Leak, ModelError, Parameters, Path as LadderPath, fit_diode, fit_drift,
                       fit_leak, fit_path, package, read_sweep)
from glovmodel.network import code_bits, leak_shape
from glovmodel.params import DIODES, DRIFTS, LEAKS, PATHS

ROOT = Path(__file__).resolve().parents[1]
PROBES = ["v(na)", "v(ne2)", "v(n3)"]

# A W3p40L3p40 pair at tt, as the array bench fits it
KNOWN = Diode(is_a=1.8e-17, n=1.0086, xti=5.59, eg=1.1102, nt=4.4e-5, re=36.0, ret=3.2e-3)
CURRENTS = np.array([6e-6, 8e-6, 10e-6, 12e-6, 14e-6])
TEMPS = np.arange(-40.0, 126.0, 15.0)


def diode_sweep(diode):
    current = np.repeat(CURRENTS, TEMPS.size)
    temp = np.tile(TEMPS, CURRENTS.size)
    return current, temp, diode.vbe(current, temp)


# Diode law

def test_diode_fit_recovers_known_law():
    fitted, residue = fit_diode(*diode_sweep(KNOWN))
    assert residue < 1e-9
    assert fitted.is_a == pytest.approx(KNOWN.is_a, rel=1e-3)
    assert fitted.n == pytest.approx(KNOWN.n, abs=1e-6)
    assert fitted.xti == pytest.approx(KNOWN.xti, abs=1e-4)
    assert fitted.eg == pytest.approx(KNOWN.eg, abs=1e-6)
    assert fitted.re == pytest.approx(KNOWN.re, abs=0.01)


def test_diode_fit_sees_twice_the_saturation_current():
    double = Diode(2 * KNOWN.is_a, KNOWN.n, KNOWN.xti, KNOWN.eg, KNOWN.nt, KNOWN.re, KNOWN.ret)
    fitted, _ = fit_diode(*diode_sweep(double))
    assert fitted.is_a / KNOWN.is_a == pytest.approx(2.0, rel=1e-3)


def test_vbe_falls_with_temperature_and_rises_with_current():
    # About -1.6 mV/C at 10 uA, and VT ln 2 for twice the current at 27 C
    slope = (KNOWN.vbe(10e-6, 125.0) - KNOWN.vbe(10e-6, -40.0)) / 165.0
    assert -1.9e-3 < slope < -1.3e-3
    doubled = KNOWN.vbe(20e-6, 27.0) - KNOWN.vbe(10e-6, 27.0)
    assert doubled == pytest.approx(KNOWN.n * 0.025865 * np.log(2), rel=0.02)


def test_diode_current_inverts_the_law():
    current = np.array([7e-6, 9.5e-6, 12.5e-6])
    temp = np.array([-40.0, 27.0, 125.0])
    assert KNOWN.current(KNOWN.vbe(current, temp), temp) == pytest.approx(current, rel=1e-9)


def test_diode_fit_refuses_one_current():
    current, temp, vbe = diode_sweep(KNOWN)
    keep = current == 10e-6
    with pytest.raises(ModelError, match="three currents"):
        fit_diode(current[keep], temp[keep], vbe[keep])


# Drifts, paths and leaks

def test_drift_fit_recovers_known_terms_in_both_orders_of_supply():
    known = Drift(2.5e-4, -1.2e-6, 3.0e-9, 0.0, 4.0e-4, -2.0e-6)
    temp = np.tile(TEMPS, 3)
    for supplies in ((1.62, 1.8, 1.98), (1.98, 1.8, 1.62)):
        vdd = np.repeat(supplies, TEMPS.size)
        fitted, residue = fit_drift(temp, known.at(temp, vdd), vdd, order=3)
        assert residue < 1e-15
        for name in ("c0", "c1", "c2", "d0", "d1"):
            assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-6, abs=1e-18)


def ladder(bit_four_units=16):
    step = 7.8e3
    bits = tuple(Drift(units * step, units * step * 5.1e-4, units * step * 1.2e-6)
                 for units in (1, 2, 4, 8, bit_four_units))
    leak = tuple(40.0 * sum(code_bits(code)) + 3.0 * code for code in range(32))
    return LadderPath(Drift(2.4e6, 1.2e3, 2.9), bits, leak, 0.97)


def path_table(path):
    codes = np.repeat(np.arange(32), TEMPS.size)
    temp = np.tile(TEMPS, 32)
    return codes, temp, np.array([path.resistance(code, t) for code, t in zip(codes, temp)])


def test_path_fit_recovers_bits_and_leak():
    known = ladder()
    fitted, residue = fit_path(*path_table(known))
    assert residue < 1e-3
    for bit in range(5):
        assert fitted.bits[bit].c0 == pytest.approx(known.bits[bit].c0, rel=1e-6)
    assert fitted.leak_eg == pytest.approx(0.97, abs=1e-3)
    assert fitted.leak == pytest.approx(known.leak, abs=0.05)


def test_path_fit_sees_an_eighteen_unit_segment():
    fitted, _ = fit_path(*path_table(ladder(bit_four_units=18)))
    assert fitted.bits[4].c0 / fitted.bits[0].c0 == pytest.approx(18.0, rel=1e-6)


def test_path_fit_refuses_a_missing_code():
    codes, temp, ohm = path_table(ladder())
    keep = codes != 17
    with pytest.raises(ModelError, match="every code"):
        fit_path(codes[keep], temp[keep], ohm[keep])


def test_leak_fit_recovers_current_and_activation():
    known = Leak(5.0e-9, 1.09)
    fitted, residue = fit_leak(TEMPS, known.at(TEMPS))
    assert residue < 1e-15
    assert fitted.current == pytest.approx(5.0e-9, rel=1e-4)
    assert fitted.eg == pytest.approx(1.09, abs=1e-3)
    assert leak_shape(125.0, 1.09) == pytest.approx(1.0)


# Records

def test_record_reads_whole_sweep(cases):
    sweep = read_sweep(cases / "model_record.dat", PROBES, points=4)
    assert sweep["sweep"][0] == -40.0
    assert sweep["v(ne2)"][1] == pytest.approx(0.773183906)


@pytest.mark.parametrize("name, message", [
    ("model_record_text.dat", "not a number"),
    ("model_record_short.dat", "values"),
    ("model_record_nan.dat", "not finite"),
    ("model_record_swapped.dat", "does not name"),
    ("model_record_missing.dat", "cannot read"),
])
def test_garbled_record_fails(cases, name, message):
    with pytest.raises(ModelError, match=message):
        read_sweep(cases / name, PROBES, points=4)


def test_record_with_too_few_points_fails(cases):
    with pytest.raises(ModelError, match="5 expected"):
        read_sweep(cases / "model_record.dat", PROBES, points=5)


# The package and the SystemVerilog model

def parameters():
    diodes = {name: KNOWN for name in DIODES}
    drifts = {name: Drift(1.0) for name in DRIFTS}
    paths = {name: ladder() for name in PATHS}
    leaks = {name: Leak(1e-9, 1.1) for name in LEAKS}
    return Parameters(diodes, drifts, paths, leaks)


def test_package_names_every_parameter():
    text = package(parameters(), "a test")
    assert text.startswith("// Generated by glovmodel.params from a test")
    for name in DIODES:
        assert f"localparam real {name}_IS = 1.8" in text
    for name in DRIFTS:
        assert f"localparam real {name}_C0 = 1.0" in text
    assert "localparam int PATH_A3_COPY = 3;" in text
    assert "      150: return 1.248000000000e+05;" in text  # A2 copy, bit 4 at 27 C: 16 units of 7.8 kOhm


def test_parameters_refuse_a_missing_group():
    complete = parameters()
    with pytest.raises(ValueError):
        Parameters({"D1": KNOWN}, complete.drifts, complete.paths, complete.leaks)


def test_model_compiles_in_icarus(tmp_path):
    (tmp_path / "glov_params.sv").write_text(package(parameters(), "a test"))
    result = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", "glov_params.sv",
                             str(ROOT / "model" / "glov_model.sv"), str(ROOT / "model" / "glov_model_tb.sv")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "pairs.txt").write_text("16 16\nnot codes\n")
    run = subprocess.run(["vvp", "-n", "model.vvp", "+pairs=pairs.txt", "+out=out.csv", "+vdd=1.8"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
