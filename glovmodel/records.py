import math
from pathlib import Path

import numpy as np

from .errors import ModelError


def read_sweep(path, names, points=None):
    """One ngspice wrdata file (wr_singlescale, wr_vecnames) as {name: array}, refused unless whole.

    The header must name the sweep first and then exactly the vectors asked for, in that order. Every
    line must hold one finite number a column, and the sweep must hold the expected number of points.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise ModelError(f"{path}: empty record")

    header = lines[0].split()
    wanted = [name.lower() for name in names]
    if len(header) != len(wanted) + 1 or [name.lower() for name in header[1:]] != wanted:
        raise ModelError(f"{path}: header {' '.join(header)!r} does not name {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise ModelError(f"{path}: line {number} has {len(cells)} values, {len(header)} expected")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise ModelError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)

    if points is not None and len(rows) != points:
        raise ModelError(f"{path}: {len(rows)} points, {points} expected")
    if not rows:
        raise ModelError(f"{path}: no points")
    table = np.array(rows)
    sweep = {"sweep": table[:, 0]}
    for index, name in enumerate(names, start=1):
        sweep[name] = table[:, index]
    return sweep
