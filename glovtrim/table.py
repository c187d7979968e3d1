import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import TrimError

TEMPERATURE = "temp_c"
MIN_POINTS = 5
MIN_SPAN_C = 100.0
LOWEST_C = -55.0
HIGHEST_C = 150.0


@dataclass
class Table:
    path: str
    names: list[str]
    rows: list[tuple[int, list[str]]]

    def has(self, *names):
        return all(name in self.names for name in names)

    def columns(self, *names):
        """Temperature and the named columns as arrays, sorted by temperature."""
        for name in (TEMPERATURE, *names):
            if name not in self.names:
                raise TrimError(f"{self.path}: no column {name}")

        temperatures = [self._temperature(line, cells) for line, cells in self.rows]
        _refuse_repeats(self.path, temperatures, [line for line, _ in self.rows])

        if len(temperatures) < MIN_POINTS:
            raise TrimError(
                f"{self.path}: {len(temperatures)} temperature points, at least {MIN_POINTS} needed"
            )
        outside = [value for value in temperatures if not LOWEST_C <= value <= HIGHEST_C]
        if outside:
            raise TrimError(
                f"{self.path}: temperature {outside[0]:g} in column {TEMPERATURE} lies outside "
                f"{LOWEST_C:g} to {HIGHEST_C:g} C (a column in kelvin?)"
            )
        span = max(temperatures) - min(temperatures)
        if span < MIN_SPAN_C:
            raise TrimError(
                f"{self.path}: temperatures span {span:g} C, at least {MIN_SPAN_C:g} C needed"
            )

        order = np.argsort(temperatures)
        sweep = {TEMPERATURE: np.array(temperatures)[order]}
        for name in names:
            index = self.names.index(name)
            values = [self._number(line, cells[index], name) for line, cells in self.rows]
            sweep[name] = np.array(values)[order]
        return sweep

    def _temperature(self, line, cells):
        text = cells[self.names.index(TEMPERATURE)]
        if not text.strip():
            raise TrimError(f"{self.path}: line {line}: missing temperature")
        return self._number(line, text, TEMPERATURE)

    def _number(self, line, text, name):
        if not text.strip():
            raise TrimError(f"{self.path}: line {line}: empty cell in column {name}")
        try:
            value = float(text)
        except ValueError:
            raise TrimError(
                f"{self.path}: line {line}: unreadable number {text.strip()!r} in column {name}"
            ) from None
        if not math.isfinite(value):
            raise TrimError(
                f"{self.path}: line {line}: {text.strip()!r} in column {name} is not a finite number"
            )
        return value


def _refuse_repeats(path, temperatures, lines):
    first_line = {}
    for temperature, line in zip(temperatures, lines):
        if temperature in first_line:
            raise TrimError(
                f"{path}: temperature {temperature:g} C repeated on lines "
                f"{first_line[temperature]} and {line}"
            )
        first_line[temperature] = line


def read_table(path):
    """Read a CSV table with a header line. Lines that start with # are comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None

    numbered = [
        (number, line)
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not numbered:
        raise TrimError(f"{path}: no header line")

    parsed = csv.reader(line for _, line in numbered)
    records = [(number, cells) for (number, _), cells in zip(numbered, parsed)]

    header_line, header = records[0]
    names = [name.strip() for name in header]
    for name in names:
        if not name or names.count(name) > 1:
            raise TrimError(f"{path}: line {header_line}: empty or repeated column name {name!r}")

    rows = records[1:]
    for line, cells in rows:
        if len(cells) != len(names):
            raise TrimError(
                f"{path}: line {line}: {len(cells)} cells, the header has {len(names)}"
            )
    return Table(str(path), names, rows)
