"""GLOV model parameters from block simulations.

The model bench simulates the PNP array with forced emitter currents, the core with its R1 strings and
the summing amplifier, and the summing network with both ladders at every code. This package reads those
records, fits the diode law of each group, the drifts over temperature and supply of the core and the
summing stage, and each ladder path's parts, and writes them as the glov_params SystemVerilog package.
"""

from .diode import Diode, fit_diode
from .drift import Drift, fit_drift
from .errors import ModelError
from .network import Leak, Path, fit_leak, fit_path
from .params import Parameters, package
from .records import read_sweep

__all__ = ["Diode", "Drift", "Leak", "ModelError", "Parameters", "Path", "fit_diode", "fit_drift", "fit_leak", "fit_path",
           "package", "read_sweep"]
