from dataclasses import dataclass

import numpy as np

from .boxtc import box_tc_ppm
from .errors import TrimError
from .ladder import TOP_CODE

DIODES = ("v1", "v2", "v3")
VREF = "vref"
VREF_STEPS = ("vref", "vref_a2", "vref_a3")


@dataclass(frozen=True)
class Trim:
    a2_code: int
    a3_code: int
    a2: float
    a3: float
    a2_margin_lsb: float
    a3_margin_lsb: float
    tc_untrimmed_ppm: float
    tc_pred_ppm: float


def flatten(curve, bases):
    """Least squares over temperature: curve + sum(x_j basis_j) = c. Returns x and c."""
    design = np.column_stack([np.ones_like(curve)] + [-basis for basis in bases])
    solution, _, rank, _ = np.linalg.lstsq(design, curve, rcond=None)
    if rank < design.shape[1]:
        raise TrimError("the basis curves are not independent over temperature, no fit")
    return solution[1:], solution[0]


def fit_table(table, ladders, step=8):
    """Pick the path from the columns present and fit."""
    if table.has(*DIODES):
        names = DIODES + ((VREF,) if table.has(VREF) else ())
        sweep = table.columns(*names)
        return fit_diodes(
            sweep["temp_c"], sweep["v1"], sweep["v2"], sweep["v3"], ladders, sweep.get(VREF)
        )
    if table.has(*VREF_STEPS):
        sweep = table.columns(*VREF_STEPS)
        return fit_vref(
            sweep["temp_c"], sweep["vref"], sweep["vref_a2"], sweep["vref_a3"], ladders, step
        )

    missing = [name for name in DIODES if not table.has(name)]
    missing_vref = [name for name in VREF_STEPS if not table.has(name)]
    raise TrimError(
        f"{table.path}: neither the diode columns (missing {', '.join(missing)}) "
        f"nor the VREF columns (missing {', '.join(missing_vref)})"
    )


def fit_diodes(temp_c, v1, v2, v3, ladders, vref=None):
    """Diode path. With vref (at the default codes) we fit code offsets on VREF itself."""
    k, a2_ladder, a3_ladder = ladders.k, ladders.a2, ladders.a3
    a2_default = a2_ladder.value(a2_ladder.default)
    a3_default = a3_ladder.value(a3_ladder.default)
    v_nl = v3 - v1
    v_ptat = v1 - v2

    if vref is None:
        (a2, a3), _ = flatten(v1, [v_nl, v_ptat])
        untrimmed = k * (v1 + a2_default * v_nl + a3_default * v_ptat)
    else:
        (delta_a2, delta_a3), _ = flatten(vref, [k * v_nl, k * v_ptat])
        a2 = a2_default + delta_a2
        a3 = a3_default + delta_a3
        untrimmed = vref

    a2_real = a2_ladder.real_code(a2)
    a3_real = a3_ladder.real_code(a3)
    a2_code = a2_ladder.nearest_code(a2_real)
    a3_code = a3_ladder.nearest_code(a3_real)

    trimmed = (
        untrimmed
        + k * (a2_ladder.value(a2_code) - a2_default) * v_nl
        + k * (a3_ladder.value(a3_code) - a3_default) * v_ptat
    )
    return Trim(
        a2_code, a3_code, float(a2), float(a3),
        a2_ladder.margin_lsb(a2_real), a3_ladder.margin_lsb(a3_real),
        box_tc_ppm(temp_c, untrimmed), box_tc_ppm(temp_c, trimmed),
    )


def vref_coefficients(temp_c, vref, vref_a2, vref_a3, ladders, step=8):
    """VREF-only path up to the coefficients: the fitted A2 and A3 and both basis curves per unit of each.

    Each measured difference is divided by the coefficient step that the ladder table gives for the
    code move, since the ladders are linear in conductance, not in code.
    """
    bases = []
    for ladder, moved in ((ladders.a2, vref_a2), (ladders.a3, vref_a3)):
        if step == 0 or not 0 <= ladder.default + step <= TOP_CODE:
            raise TrimError(
                f"step {step} from the {ladder.name} default code {ladder.default} "
                f"leaves the codes 0 to {TOP_CODE}"
            )
        moved_by = ladder.value(ladder.default + step) - ladder.value(ladder.default)
        bases.append((moved - vref) / moved_by)

    (a2_offset, a3_offset), _ = flatten(vref, bases)
    a2 = ladders.a2.value(ladders.a2.default) + a2_offset
    a3 = ladders.a3.value(ladders.a3.default) + a3_offset
    return float(a2), float(a3), bases[0], bases[1]


def fit_vref(temp_c, vref, vref_a2, vref_a3, ladders, step=8):
    """VREF-only path. vref_a2 and vref_a3 have one code moved by step from its default."""
    a2_ladder, a3_ladder = ladders.a2, ladders.a3
    a2, a3, a2_basis, a3_basis = vref_coefficients(temp_c, vref, vref_a2, vref_a3, ladders, step)
    a2_real = a2_ladder.real_code(a2)
    a3_real = a3_ladder.real_code(a3)
    a2_code = a2_ladder.nearest_code(a2_real)
    a3_code = a3_ladder.nearest_code(a3_real)

    trimmed = (
        vref
        + (a2_ladder.value(a2_code) - a2_ladder.value(a2_ladder.default)) * a2_basis
        + (a3_ladder.value(a3_code) - a3_ladder.value(a3_ladder.default)) * a3_basis
    )
    return Trim(
        a2_code, a3_code, a2, a3,
        a2_ladder.margin_lsb(a2_real), a3_ladder.margin_lsb(a3_real),
        box_tc_ppm(temp_c, vref), box_tc_ppm(temp_c, trimmed),
    )
