import numpy as np
import pytest

from glovtrim import TrimError, box_tc_ppm

TEMPERATURES = -40.0 + 16.5 * np.arange(11)


def test_line_of_known_slope():
    rising = 1.0 + 20e-6 * (TEMPERATURES - 42.5)
    assert box_tc_ppm(TEMPERATURES, rising) == pytest.approx(20.0, rel=1e-9)


def test_falling_line_same_magnitude():
    falling = 1.0 - 20e-6 * (TEMPERATURES - 42.5)
    assert box_tc_ppm(TEMPERATURES, falling) == pytest.approx(20.0, rel=1e-9)


def test_parabola_of_known_span():
    # span 1e-7 x 82.5^2 V, mean 1 + 1e-7 x 2722.5 V
    bowl = 1.0 + 1e-7 * (TEMPERATURES - 42.5) ** 2
    expected = 6.80625e-4 / (1.00027225 * 165.0) * 1e6
    assert box_tc_ppm(TEMPERATURES, bowl) == pytest.approx(expected, rel=1e-9)

    cap = 1.0 - 1e-7 * (TEMPERATURES - 42.5) ** 2
    expected = 6.80625e-4 / (0.99972775 * 165.0) * 1e6
    assert box_tc_ppm(TEMPERATURES, cap) == pytest.approx(expected, rel=1e-9)


def test_maximum_before_minimum_and_after():
    temperatures = np.array([-40.0, 0.0, 40.0, 80.0, 125.0])
    values = np.array([1.0, 1.002, 1.0, 0.999, 1.0])
    expected = 0.003 / (1.0002 * 165.0) * 1e6
    assert box_tc_ppm(temperatures, values) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temperatures, values[::-1]) == pytest.approx(expected, rel=1e-9)


def test_row_order_does_not_matter():
    values = 1.0 + 1e-7 * (TEMPERATURES - 10.0) ** 2
    order = np.random.default_rng(5).permutation(TEMPERATURES.size)
    assert box_tc_ppm(TEMPERATURES[order], values[order]) == box_tc_ppm(TEMPERATURES, values)


def test_span_is_the_table_span_not_that_of_the_extremes():
    temperatures = np.array([-40.0, 0.0, 50.0, 100.0, 125.0])
    values = np.array([1.0, 1.001, 1.0, 1.0, 1.0])
    assert box_tc_ppm(temperatures, values) == pytest.approx(0.001 / (1.0002 * 165.0) * 1e6)


@pytest.mark.parametrize(
    "temperatures, values",
    [
        ([-40.0, 125.0], [1.0]),
        ([27.0], [1.0]),
        ([-40.0, 125.0], [1.0, float("nan")]),
        ([27.0, 27.0], [1.0, 1.1]),
        ([-40.0, 125.0], [0.0, 0.0]),
    ],
)
def test_refuses_what_has_no_box_tc(temperatures, values):
    with pytest.raises(TrimError):
        box_tc_ppm(temperatures, values)
