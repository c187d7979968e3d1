import importlib.util
from pathlib import Path

import numpy as np
import pytest

import glovtrim

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def ladders():
    return glovtrim.load_ladders(CASES / "ladders.toml")


@pytest.fixture(scope="session")
def sweep():
    """The generated V_BE set with V_NL and V_PTAT beside it."""
    columns = glovtrim.read_table(CASES / "vbe_set.csv").columns("v1", "v2", "v3")
    columns["v_nl"] = columns["v3"] - columns["v1"]
    columns["v_ptat"] = columns["v1"] - columns["v2"]
    return columns


@pytest.fixture
def write_table(tmp_path):
    def write(columns, name="table.csv"):
        names = list(columns)
        rows = zip(*(np.asarray(columns[column]) for column in names))
        lines = [",".join(names)] + [",".join(repr(float(value)) for value in row) for row in rows]
        path = tmp_path / name
        path.write_text("\n".join(lines) + "\n")
        return path

    return write
