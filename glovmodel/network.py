from dataclasses import dataclass

import numpy as np

from .diode import BOLTZMANN, CHARGE, KELVIN
from .drift import T_NOMINAL_C, Drift
from .errors import ModelError

BITS = 5
CODES = 1 << BITS
T_HOT = 125.0 + KELVIN
LEAK_XTI = 3.0
LEAK_EG_RANGE = (0.5, 1.5)


def code_bits(code):
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def leak_shape(temp_c, eg):
    """Junction saturation current over temperature, 1 at 125 C."""
    temp_k = np.asarray(temp_c, dtype=float) + KELVIN
    return (temp_k / T_HOT) ** LEAK_XTI * np.exp(eg * CHARGE / BOLTZMANN * (1 / T_HOT - 1 / temp_k))


@dataclass(frozen=True)
class Path:
    """A ladder path's resistance between its ports.

    The resistors give a base with every switch closed, plus each open bit's own part, each drifting as
    c0 + c1 dT + c2 dT^2. The switches' junctions, a few tens of millivolts reverse-biased, act as
    conductances into the ladder's well that grow as a junction's saturation current does. They take
    leak[code] ohms off the path at 125 C, in a pattern that is not linear in the bits.
    """
    base: Drift
    bits: tuple
    leak: tuple
    leak_eg: float

    def resistance(self, code, temp_c):
        total = self.base.at(temp_c)
        for bit, high in enumerate(code_bits(code)):
            if high:
                total = total + self.bits[bit].at(temp_c)
        return total - self.leak[int(code)] * leak_shape(temp_c, self.leak_eg)


def _solve(codes, temp_c, resistance, eg):
    delta = temp_c - T_NOMINAL_C
    rows = np.array([[1] + code_bits(code) for code in codes], dtype=float)
    columns = [rows[:, part] * delta ** power for part in range(BITS + 1) for power in range(3)]
    shape = leak_shape(temp_c, eg)
    columns += [-(codes == code).astype(float) * shape for code in range(CODES)]
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, resistance, rcond=None)
    if rank < design.shape[1]:
        raise ModelError("the path's codes and temperatures do not separate its parts")
    return solution, float(np.max(np.abs(resistance - design @ solution)))


def fit_path(codes, temp_c, resistance):
    """Least squares of a Path over every code and temperature; returns it and the largest residue in ohms.

    The parts and leaks are linear in the fit, and the leak's activation energy is searched for.
    """
    codes = np.asarray(codes, dtype=int)
    temp_c = np.asarray(temp_c, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if not (codes.shape == temp_c.shape == resistance.shape) or codes.ndim != 1:
        raise ModelError("a path fit needs a code and a temperature for every resistance")
    if set(np.unique(codes)) != set(range(CODES)):
        raise ModelError(f"a path fit needs every code from 0 to {CODES - 1}")
    if np.unique(temp_c).size < 5:
        raise ModelError("a path fit needs five temperatures or more")
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise ModelError("a path fit needs positive finite resistances")

    eg = golden_search(lambda trial: _solve(codes, temp_c, resistance, trial)[1], *LEAK_EG_RANGE)
    solution, residue = _solve(codes, temp_c, resistance, eg)
    parts = [Drift(*(float(value) for value in solution[3 * part:3 * part + 3])) for part in range(BITS + 1)]
    leak = tuple(float(value) for value in solution[3 * (BITS + 1):])
    return Path(parts[0], tuple(parts[1:]), leak, eg), residue


@dataclass(frozen=True)
class Leak:
    """A junction's reverse current out of a node: current at 125 C times leak_shape."""
    current: float
    eg: float

    def at(self, temp_c):
        return self.current * leak_shape(temp_c, self.eg)


def fit_leak(temp_c, current):
    """Least squares of a Leak over temperature; returns it and the largest residue in amperes."""
    temp_c = np.asarray(temp_c, dtype=float)
    current = np.asarray(current, dtype=float)
    if temp_c.shape != current.shape or temp_c.ndim != 1 or np.unique(temp_c).size < 5:
        raise ModelError("a leak fit needs five temperatures or more, each with a current")
    if not np.all(np.isfinite(current)):
        raise ModelError("a leak fit needs finite currents")

    def solve(eg):
        shape = leak_shape(temp_c, eg)
        amplitude = float(shape @ current / (shape @ shape))
        return amplitude, float(np.max(np.abs(current - amplitude * shape)))

    eg = golden_search(lambda trial: solve(trial)[1], *LEAK_EG_RANGE)
    amplitude, residue = solve(eg)
    return Leak(amplitude, eg), residue


def golden_search(score, low, high, steps=40):
    """The argument in low to high at which score is least, for a score with one minimum there."""
    golden = (np.sqrt(5) - 1) / 2
    inner = [high - golden * (high - low), low + golden * (high - low)]
    scores = [score(value) for value in inner]
    for _ in range(steps):
        if scores[0] < scores[1]:
            high, inner[1], scores[1] = inner[1], inner[0], scores[0]
            inner[0] = high - golden * (high - low)
            scores[0] = score(inner[0])
        else:
            low, inner[0], scores[0] = inner[0], inner[1], scores[1]
            inner[1] = low + golden * (high - low)
            scores[1] = score(inner[1])
    return float((low + high) / 2)
