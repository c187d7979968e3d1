import math
from dataclasses import dataclass

import numpy as np

from .errors import ModelError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REF = 300.15
I_REF = 10e-6
MIN_POINTS = 10


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


@dataclass(frozen=True)
class Diode:
    """V_BE = N VT ln(I / IS(T)) + NT dT VT ln(I / I_REF) + (RE + RET dT) I, dT from 27 C.

    IS(T) = IS (T / T_REF)^(XTI / N) exp((T / T_REF - 1) EG / (N VT)) is the SPICE diode law. NT
    lets the slope in ln I drift with temperature and RE takes the emitter and high-injection drop.
    """
    is_a: float
    n: float
    xti: float
    eg: float
    nt: float
    re: float
    ret: float

    def vbe(self, current, temp_c):
        current = np.asarray(current, dtype=float)
        temp_k = np.asarray(temp_c, dtype=float) + KELVIN
        vt = thermal_voltage(temp_c)
        delta = temp_k - T_REF
        saturation = (self.is_a * (temp_k / T_REF) ** (self.xti / self.n)
                      * np.exp((temp_k / T_REF - 1) * self.eg / (self.n * vt)))
        return (self.n * vt * np.log(current / saturation) + self.nt * delta * vt * np.log(current / I_REF)
                + (self.re + self.ret * delta) * current)

    def current(self, vbe, temp_c):
        """The current at which the group shows vbe, by Newton steps on ln I."""
        vbe = np.asarray(vbe, dtype=float)
        temp_c = np.broadcast_to(np.asarray(temp_c, dtype=float), vbe.shape)
        vt = thermal_voltage(temp_c)
        delta = temp_c + KELVIN - T_REF
        log_current = np.full(vbe.shape, math.log(I_REF))
        for _ in range(50):
            current = np.exp(log_current)
            error = self.vbe(current, temp_c) - vbe
            slope = (self.n + self.nt * delta) * vt + (self.re + self.ret * delta) * current
            log_current = log_current - error / slope
            if np.all(np.abs(error) < 1e-12):
                return np.exp(log_current)
        raise ModelError("the diode law does not reach the measured V_BE")


def fit_diode(current, temp_c, vbe):
    """Least squares of the Diode law on forced-current sweeps; linear in V0, EG, XTI, N, NT, RE, RET."""
    current = np.asarray(current, dtype=float)
    temp_c = np.asarray(temp_c, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    if not (current.shape == temp_c.shape == vbe.shape) or current.ndim != 1:
        raise ModelError("a diode fit needs one current and one temperature for every V_BE")
    if current.size < MIN_POINTS:
        raise ModelError(f"a diode fit needs {MIN_POINTS} points or more, not {current.size}")
    if np.any(current <= 0) or not np.all(np.isfinite(vbe)):
        raise ModelError("a diode fit needs positive currents and finite voltages")
    if np.unique(current).size < 3 or np.unique(temp_c).size < 3:
        raise ModelError("a diode fit needs three currents and three temperatures or more")

    temp_k = temp_c + KELVIN
    vt = thermal_voltage(temp_c)
    delta = temp_k - T_REF
    log_current = np.log(current / I_REF)
    design = np.column_stack([temp_k / T_REF, 1 - temp_k / T_REF, -vt * np.log(temp_k / T_REF),
                              vt * log_current, vt * log_current * delta, current, current * delta])
    solution, _, rank, _ = np.linalg.lstsq(design, vbe, rcond=None)
    if rank < design.shape[1]:
        raise ModelError("the diode sweeps do not separate the law's terms")
    v0, eg, xti, n, nt, re, ret = (float(value) for value in solution)
    if not n > 0:
        raise ModelError(f"the diode fit gives an ideality of {n:g}")
    vt_ref = BOLTZMANN * T_REF / CHARGE
    diode = Diode(I_REF * math.exp(-v0 / (n * vt_ref)), n, xti, eg, nt, re, ret)
    return diode, float(np.max(np.abs(vbe - design @ solution)))
