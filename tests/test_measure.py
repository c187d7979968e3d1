import numpy as np
import pytest

from glovtrim import TrimError
from glovtrim.boxtc import tc_step_ppm, value_at

TEMPERATURES = np.arange(-40.0, 126.0, 5.0)


def test_step_of_known_slope():
    base = np.full_like(TEMPERATURES, 1.0)
    stepped = base + 3.6e-6 * (TEMPERATURES - 27.0)
    assert tc_step_ppm(TEMPERATURES, base, stepped) == pytest.approx(3.6, rel=1e-9)


def test_step_sign_and_order():
    base = 1.0 + 1e-6 * (TEMPERATURES - 27.0)
    up = base + 2e-6 * (TEMPERATURES - 27.0)
    down = base - 2e-6 * (TEMPERATURES - 27.0)
    assert tc_step_ppm(TEMPERATURES, base, up) == pytest.approx(2.0, rel=1e-3)
    assert tc_step_ppm(TEMPERATURES, base, down) == pytest.approx(2.0, rel=1e-3)
    assert tc_step_ppm(TEMPERATURES, up, base) == pytest.approx(2.0, rel=1e-2)


def test_flat_offset_moves_no_tc():
    base = 1.0 + 1e-7 * (TEMPERATURES - 40.0) ** 2
    assert tc_step_ppm(TEMPERATURES, base, base + 1e-3) == pytest.approx(0.0, abs=1e-9)


def test_step_refuses_mismatched_curves():
    with pytest.raises(TrimError):
        tc_step_ppm(TEMPERATURES, TEMPERATURES * 0 + 1, np.ones(3))
    with pytest.raises(TrimError):
        tc_step_ppm(TEMPERATURES, TEMPERATURES * 0 + 1, TEMPERATURES * np.nan)


def test_value_between_points():
    line = 1.0 + 1e-4 * TEMPERATURES
    assert value_at(TEMPERATURES, line, 27.0) == pytest.approx(1.0027, rel=1e-12)
    assert value_at(TEMPERATURES[::-1], line[::-1], 27.0) == pytest.approx(1.0027, rel=1e-12)


def test_value_outside_sweep_refused():
    with pytest.raises(TrimError):
        value_at(TEMPERATURES, TEMPERATURES, 150.0)
    with pytest.raises(TrimError):
        value_at([27.0, 27.0], [1.0, 1.0], 27.0)
