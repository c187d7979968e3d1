"""GLOV TC trim fit.

VREF = k (V1 + A2 V_NL + A3 V_PTAT) with V_NL = V3 - V1 and V_PTAT = V1 - V2.
The fit finds the A2 and A3 that make VREF flattest over temperature in the
least-squares sense (the V_GO extraction fit of "Low temperature coefficient
bandgap voltage reference generator", section 5.6.3), turns them into the two
5-bit ladder codes and predicts the trimmed box TC.

Tables are CSV with a header line. Lines that start with # are comments, and
columns are found by name, so their order is free and extra columns are
ignored. The path follows the columns present:

    temp_c, v1, v2, v3          diode path, A2 and A3 fitted on V1, V_NL, V_PTAT
    temp_c, v1, v2, v3, vref    diode path on VREF at the default codes, which
                                also sees errors outside the diode voltages
    temp_c, vref, vref_a2, vref_a3
                                VREF-only path, with vref_a2 (vref_a3) measured
                                with the A2 (A3) code moved by +step from its default

The ladder table is TOML:

    k = 0.907                   # VREF / (V1 + A2 V_NL + A3 V_PTAT)

    [a2]
    default = 16                # code of the untrimmed part
    values = [-4.87, ..., -3.38]  # A2 at codes 0 to 31, all 32, monotonic

    [a3]
    default = 16
    values = [8.37, ..., 9.18]

Without a vref column the untrimmed TC is that of k (V1 + A2 V_NL + A3 V_PTAT)
at the default codes. A code's margin is the distance in LSB of the fitted
real-valued code from the nearer of codes 0 and 31, negative within half an
LSB beyond an end. A fit that needs a code outside 0 to 31 is refused.
"""

from .boxtc import box_tc_ppm
from .errors import TrimError
from .fit import Trim, fit_diodes, fit_table, fit_vref, flatten
from .ladder import Ladder, Ladders, load_ladders
from .table import Table, read_table

__all__ = [
    "Ladder", "Ladders", "Table", "Trim", "TrimError",
    "box_tc_ppm", "fit_diodes", "fit_table", "fit_vref", "flatten",
    "load_ladders", "read_table",
]
