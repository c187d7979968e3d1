import numpy as np

from .errors import TrimError


def box_tc_ppm(temp_c, values):
    """Box TC in ppm/C: (max - min) / (mean x (Tmax - Tmin)) x 1e6 over the given temperatures."""
    temp_c = np.asarray(temp_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temp_c.shape != values.shape or temp_c.ndim != 1 or temp_c.size < 2:
        raise TrimError("box TC needs two or more temperatures, each with one value")
    if not (np.all(np.isfinite(temp_c)) and np.all(np.isfinite(values))):
        raise TrimError("box TC needs finite temperatures and values")

    span_c = temp_c.max() - temp_c.min()
    mean = values.mean()
    if span_c <= 0 or mean == 0:
        raise TrimError("box TC needs a temperature span and a non-zero mean")
    return (values.max() - values.min()) / (abs(mean) * span_c) * 1e6


def tc_step_ppm(temp_c, before, after):
    """TC moved by one code step: the box TC of the difference of two curves, over the mean of the first."""
    temp_c = np.asarray(temp_c, dtype=float)
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.shape != temp_c.shape:
        raise TrimError("a code step needs both curves at the same temperatures")
    difference = after - before
    if not np.all(np.isfinite(difference)):
        raise TrimError("a code step needs finite values")

    span_c = temp_c.max() - temp_c.min()
    mean = before.mean()
    if span_c <= 0 or mean == 0:
        raise TrimError("a code step needs a temperature span and a non-zero mean")
    return (difference.max() - difference.min()) / (abs(mean) * span_c) * 1e6


def value_at(temp_c, values, temperature):
    """A curve read at one temperature inside its sweep, by straight-line interpolation."""
    temp_c = np.asarray(temp_c, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(temp_c)
    temp_c, values = temp_c[order], values[order]
    if temp_c.size < 2 or np.any(np.diff(temp_c) <= 0):
        raise TrimError("reading a curve needs two or more distinct temperatures")
    if not temp_c[0] <= temperature <= temp_c[-1]:
        raise TrimError(f"{temperature} C lies outside the sweep from {temp_c[0]} to {temp_c[-1]} C")
    return float(np.interp(temperature, temp_c, values))
