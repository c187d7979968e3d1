from dataclasses import dataclass

import numpy as np

from .errors import ModelError

T_NOMINAL_C = 27.0
VDD_NOMINAL = 1.8


@dataclass(frozen=True)
class Drift:
    """value = c0 + c1 dT + c2 dT^2 + c3 dT^3 + (VDD - 1.8) (d0 + d1 dT), dT = T - 27 C."""
    c0: float
    c1: float = 0.0
    c2: float = 0.0
    c3: float = 0.0
    d0: float = 0.0
    d1: float = 0.0

    def at(self, temp_c, vdd=VDD_NOMINAL):
        delta = np.asarray(temp_c, dtype=float) - T_NOMINAL_C
        supply = np.asarray(vdd, dtype=float) - VDD_NOMINAL
        return (self.c0 + delta * (self.c1 + delta * (self.c2 + delta * self.c3))
                + supply * (self.d0 + self.d1 * delta))


def fit_drift(temp_c, values, vdd=None, order=2):
    """Least squares of a Drift over temperature, and over the supply where vdd spans more than one value."""
    temp_c = np.asarray(temp_c, dtype=float)
    values = np.asarray(values, dtype=float)
    vdd = np.full(temp_c.shape, VDD_NOMINAL) if vdd is None else np.asarray(vdd, dtype=float)
    if not (temp_c.shape == values.shape == vdd.shape) or temp_c.ndim != 1:
        raise ModelError("a drift fit needs a temperature and a supply for every value")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(temp_c))):
        raise ModelError("a drift fit needs finite values")
    if not 0 <= order <= 3 or np.unique(temp_c).size <= order + 1:
        raise ModelError(f"a drift fit of order {order} needs more than {order + 1} temperatures")

    delta = temp_c - T_NOMINAL_C
    columns = [delta ** power for power in range(order + 1)]
    supplied = np.unique(vdd).size > 1
    if supplied:
        columns += [vdd - VDD_NOMINAL, (vdd - VDD_NOMINAL) * delta]
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise ModelError("the sweeps do not separate the drift's terms")
    coefficients = list(solution[:order + 1]) + [0.0] * (3 - order)
    supply = list(solution[order + 1:]) if supplied else [0.0, 0.0]
    drift = Drift(*(float(value) for value in coefficients + supply))
    return drift, float(np.max(np.abs(values - design @ solution)))
