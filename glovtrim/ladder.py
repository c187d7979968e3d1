import math
import tomllib
from dataclasses import dataclass

import numpy as np

from .errors import TrimError

CODES = 32
TOP_CODE = CODES - 1


@dataclass(frozen=True)
class Ladder:
    name: str
    default: int
    values: tuple[float, ...]

    def value(self, code):
        return self.values[code]

    def real_code(self, coefficient):
        """Code as a real number, linear between codes and beyond both ends."""
        values = np.array(self.values)
        if values[-1] < values[0]:
            values, coefficient = -values, -coefficient
        if coefficient < values[0]:
            return (coefficient - values[0]) / (values[1] - values[0])
        if coefficient > values[-1]:
            return TOP_CODE + (coefficient - values[-1]) / (values[-1] - values[-2])
        return float(np.interp(coefficient, values, np.arange(CODES)))

    def nearest_code(self, real_code):
        """Nearest whole code. A code off the ladder is refused, never clipped."""
        code = math.floor(real_code + 0.5)
        if not 0 <= code <= TOP_CODE:
            raise TrimError(
                f"{self.name} needs code {real_code:.2f}, outside the ladder's codes 0 to {TOP_CODE} "
                f"({self.values[0]:g} to {self.values[-1]:g})"
            )
        return code

    def margin_lsb(self, real_code):
        return float(min(real_code, TOP_CODE - real_code))


@dataclass(frozen=True)
class Ladders:
    k: float
    a2: Ladder
    a3: Ladder


def load_ladders(path):
    """Read a ladder table (the format is in the package's docstring)."""
    try:
        with open(path, "rb") as file:
            document = tomllib.load(file)
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path}: not a TOML file ({error})") from None

    k = document.get("k")
    if not _is_number(k) or not k > 0:
        raise TrimError(f"{path}: k must be a positive number")
    return Ladders(float(k), _ladder(path, document, "a2"), _ladder(path, document, "a3"))


def _ladder(path, document, name):
    table = document.get(name)
    if not isinstance(table, dict):
        raise TrimError(f"{path}: no ladder {name}")

    default = table.get("default")
    if isinstance(default, bool) or not isinstance(default, int) or not 0 <= default <= TOP_CODE:
        raise TrimError(f"{path}: ladder {name} needs a default code from 0 to {TOP_CODE}")

    values = table.get("values")
    if not isinstance(values, list) or len(values) != CODES:
        count = len(values) if isinstance(values, list) else 0
        raise TrimError(f"{path}: ladder {name} lists {count} codes, {CODES} needed")
    for code, value in enumerate(values):
        if not _is_number(value):
            raise TrimError(f"{path}: ladder {name} code {code} is not a finite number")

    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise TrimError(f"{path}: ladder {name} is not monotonic over its codes")
    return Ladder(name.upper(), default, tuple(float(value) for value in values))


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
